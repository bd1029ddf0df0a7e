library ("case_voltage_inside_tt_tt_025C_1v80_3v30") {
	nom_temperature : 25.000000;
	nom_voltage : 1.800000;
	voltage_map("VCCD",1.800000);
	voltage_map("VDDIO",3.300000);
	operating_conditions ("tt_tt_case") {
		process : 1.000000;
		temperature : 25.000000;
		voltage : 1.7999991;
	}
}
