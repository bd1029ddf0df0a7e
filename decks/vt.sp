* copadscan V-t transients: $cell $mode $edge at $corner
$models
.temp $temperature
* Sparse, not KLU: with KLU the ff sessions stopped with "Timestep too small"
* just after the fixture's release or at the edge, and with Sparse they ran.
.option sparse noopiter
.include $netlist

$circuit

* Fixture of the three loads, altered between the transients
$fixture

.control
$control
.endc
.end
