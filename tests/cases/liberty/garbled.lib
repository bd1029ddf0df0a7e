library (case_garbled) {
	nom_temperature : 25.0;
	cell (case_pad) {
		pin (PAD) {
			direction inout;
		}
	}
}
