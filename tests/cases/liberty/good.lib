/* Small pad library for the reader tests.
 * Two lines of comment before the library group. */
library ("case_pad_tt") {
	define(driver_model,library,string);
	delay_model : "table_lookup";
	capacitive_load_unit(1.000000, \
	  "pf");
	nom_process : 1.000000;
	nom_temperature : 25.000000;
	nom_voltage : 1.800000;
	voltage_map("VCCD",1.800000);
	voltage_map(VDDIO, 3.3);
	voltage_map("VSSD",0.000000);
	operating_conditions ("tt_case") {
		process : 1.000000;
		temperature : 25.000000;
		voltage : 1.800000;
	}
	type (case_dm_bus) {
		base_type : array;
		bit_width : 2;
		bit_from : 1;
		bit_to : 0;
	}
	cell ("case_pad") {
		pad_cell : true;
		bus(DM) {
			bus_type : case_dm_bus;
			direction : input;
			related_power_pin : VCCD;
			pin ("DM[1]") {
				capacitance : 0.0065;
			}
			pin ("DM[0]") {
				capacitance : 0.0064;
				related_power_pin : "VDDIO";
			}
		}
		pg_pin (VDDIO) {
			pg_type : primary_power;
		}
		pin (OE_N) {
			direction : "input";
			related_power_pin : "VCCD";
		}
		pin ("OUT") {
			direction : input;
			related_power_pin : VCCD;
		}
		pin (PAD) {
			direction : "inout";
			related_power_pin : "VDDIO";
			function : "(OUT)";
			three_state : "OE_N";
			capacitance : 1.117215;
			timing () {
				related_pin : "OUT";
				timing_type : "combinational";
				timing_sense : "positive_unate";
				when : "(  !OE_N & !DM[1] & DM[0] )";
				cell_rise ("del_1_7_7") {
					index_1("0.01, 0.26");
					values("9.3, 9.5", \
					  "9.4, 9.6");
				}
			}
			timing () { /* enable arc */
				related_pin : "OE_N";
				timing_type : three_state_enable_rise;
				when : "( DM[1] & DM[0] )";
			}
			timing () {
				related_pin : "OUT";
			}
		}
	}
}
