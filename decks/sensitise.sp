* copadscan sensitiser, $kind session: $cell at $corner
$models
.temp $temperature
.include $netlist

$circuit

.control
$control
.endc
.end
