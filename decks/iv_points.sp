* copadscan I-V off-grid points: $cell $mode at $corner
$models
.temp $temperature
.option klu noopiter
.include $netlist

$circuit

* The pad voltage is a table of the point index, so one DC sweep of the index
* visits every point and continues from the previous one.
Vindex index 0 1
Rindex index 0 1
Bpad pad_source 0 V = pwl(v(index),
$table)

.control
$control
.endc
.end
