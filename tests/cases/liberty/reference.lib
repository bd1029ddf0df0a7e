/* One PAD pin per cell, for the Liberty polarity reference */
library (case_reference) {
	cell (case_no_function) {
		pin (PAD) {
			direction : inout;
			three_state : "OE_N";
		}
	}
	cell (case_no_three_state) {
		pin (PAD) {
			direction : inout;
			function : "(OUT)";
		}
	}
	cell (case_two_pin_enable) {
		pin (PAD) {
			direction : inout;
			function : "(OUT)";
			three_state : "OE_N & HLD";
		}
	}
	cell (case_input_function) {
		pin (PAD) {
			direction : inout;
			function : "IN";
			three_state : "OE_N";
		}
	}
	cell (case_low_enable) {
		pin (PAD) {
			direction : inout;
			function : "(OUT)";
			three_state : "OE_N";
		}
	}
	cell (case_high_enable) {
		pin (PAD) {
			direction : inout;
			function : "!OUT";
			three_state : "!OE";
		}
	}
}
