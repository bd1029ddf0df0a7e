* Made-up netlist of the report tests; only its digest is read
.end
