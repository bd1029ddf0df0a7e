library ("case_sign_ff_ff_n40C_1v95_5v50") {
	nom_temperature : 40.000000;
	nom_voltage : 1.950000;
	voltage_map("VCCD",1.950000);
	voltage_map("VDDIO",5.500000);
	operating_conditions ("ff_ff_case") {
		process : 1.000000;
		temperature : 40.000000;
		voltage : 1.950000;
	}
}
