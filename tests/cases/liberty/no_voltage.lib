library (case_no_voltage) {
	nom_temperature : 25;
	voltage_map(VCCD, 1.8);
	operating_conditions (tt_case) {
		process : 1;
		temperature : 25;
		voltage : 1.8;
	}
}
