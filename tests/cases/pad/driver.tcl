# Case pad spec around the netlist reader's driver case
cell sky130_test__driver
pad PAD
receiver IN
netlist {tests/cases/netlist/driver.spice}
columns {
    typ {process tt condition tt_tt_025C_1v80_3v30}
}
observe {IN}
tie {}
