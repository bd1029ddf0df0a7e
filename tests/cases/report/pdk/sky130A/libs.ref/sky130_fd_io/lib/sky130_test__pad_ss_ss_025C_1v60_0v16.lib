/* Operating conditions of the made-up pad at its ss column */
library ("sky130_test__pad_ss_ss_025C_1v60_0v16") {
	nom_temperature : 25.0;
	nom_voltage : 1.6;
	voltage_map ("VCCD", 1.6);
	voltage_map ("VDDIO", 0.16);
	operating_conditions ("ss_ss_025C_1v60_0v16") {
		process : 1.0;
		temperature : 25.0;
		voltage : 1.6;
	}
}
