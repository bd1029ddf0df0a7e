/* One cell whose output bus has a timing group of its own and one in a bit. */
library ("case_bus_tt") {
	nom_temperature : 25.000000;
	nom_voltage : 1.800000;
	voltage_map(VCCD, 1.8);
	operating_conditions ("tt_case") {
		process : 1.000000;
		temperature : 25.000000;
		voltage : 1.800000;
	}
	type (case_y_bus) {
		base_type : array;
		bit_width : 2;
		bit_from : 1;
		bit_to : 0;
	}
	cell ("case_bus") {
		pin (EN) {
			direction : input;
			related_power_pin : VCCD;
		}
		pin (A) {
			direction : input;
			related_power_pin : VCCD;
		}
		bus (Y) {
			bus_type : case_y_bus;
			direction : output;
			related_power_pin : VCCD;
			timing () {
				related_pin : "EN";
				timing_type : three_state_enable;
			}
			pin ("Y[1]") {
				function : "A";
				timing () {
					related_pin : "A";
					timing_sense : positive_unate;
				}
			}
			pin ("Y[0]") {
				function : "!A";
			}
		}
	}
}
