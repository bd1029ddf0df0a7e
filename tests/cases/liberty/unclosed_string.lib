library (case_string) {
	delay_model : "table_lookup;
	nom_voltage : 1.8;
}
