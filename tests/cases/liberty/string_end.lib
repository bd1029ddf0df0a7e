library (case_string_end) {
	delay_model : "table
	  lookup"; 7up;
}
