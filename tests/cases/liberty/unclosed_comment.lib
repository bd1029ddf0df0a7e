library (case_comment) {
	nom_temperature : 25.0;
	/* a comment that never ends
	nom_voltage : 1.8;
}
