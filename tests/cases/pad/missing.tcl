# Case pad spec without a pad pin
cell sky130_test__driver
receiver IN
netlist {tests/cases/netlist/driver.spice}
columns {}
observe {}
tie {}
