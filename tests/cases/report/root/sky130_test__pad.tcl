# Made-up pad spec of the report tests; only its digest is read
cell sky130_test__pad
