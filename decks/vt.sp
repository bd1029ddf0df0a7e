* copadscan V-t transients: $cell $mode $edge at $corner
$models
.temp $temperature
.option klu noopiter
.include $netlist

$circuit

* Fixture of the three loads, altered between the transients
$fixture

.control
$control
.endc
.end
