* copadscan kit timing: $cell $mode $edge at $corner, $load
$models
.temp $temperature
* Sparse, not KLU: KLU's operating points fail on the layout extraction.
.option sparse noopiter
.include $netlist

$circuit

* Load at PAD and its starting level
$fixture

.control
$control
.endc
.end
