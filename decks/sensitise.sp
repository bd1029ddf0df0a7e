* copadscan sensitiser, $kind session: $cell at $corner
$models
.temp $temperature
.option klu
.include $netlist

$circuit

.control
$control
.endc
.end
