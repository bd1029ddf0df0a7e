# Case pad spec that tries to run a command, which the safe reader refuses
cell sky130_test__driver
pad PAD
receiver IN
netlist [exec cat /etc/hostname]
columns {}
observe {}
tie {}
