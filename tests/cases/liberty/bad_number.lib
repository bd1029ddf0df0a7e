library (case_bad_number) {
	nom_temperature : warm;
	nom_voltage : 1.8;
	voltage_map(VCCD, 1.8);
	operating_conditions (tt_case) {
		process : 1;
		temperature : 25;
		voltage : 1.8;
	}
}
