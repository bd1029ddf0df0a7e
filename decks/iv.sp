* copadscan I-V sweeps: $cell $mode at $corner
$models
.temp $temperature
.option klu noopiter
.include $netlist

$circuit

.control
$control
.endc
.end
