library (case_string_lines) {
	nom_temperature : 25.0;
	delay_model : "table
	  lookup";
	direction inout;
}
