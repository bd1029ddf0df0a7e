library (case_truncated) {
	nom_temperature : 25.0;
	cell (case_pad) {
		pin (PAD) {
			direction : inout;
		}
