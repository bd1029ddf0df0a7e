library (case_stray) {
	nom_temperature : 25.0;
}
}
