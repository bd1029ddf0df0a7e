/* Operating conditions of the made-up pad at its tt column */
library ("sky130_test__pad_tt_tt_025C_1v80_0v20") {
	nom_temperature : 25.0;
	nom_voltage : 1.8;
	voltage_map ("VCCD", 1.8);
	voltage_map ("VDDIO", 0.2);
	operating_conditions ("tt_tt_025C_1v80_0v20") {
		process : 1.0;
		temperature : 25.0;
		voltage : 1.8;
	}
}
