# Case pad spec that names its cell twice
cell sky130_test__driver
cell sky130_test__other
pad PAD
receiver IN
netlist {tests/cases/netlist/driver.spice}
columns {}
observe {}
tie {}
