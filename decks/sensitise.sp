* copadscan sensitiser, $kind session: $cell at $corner
$models
.temp $temperature
* Plain Newton from zero fails on this netlist at every .op, so noopiter
* goes straight to gmin stepping, which halves the session time.
.option klu noopiter
.include $netlist

$circuit

.control
$control
.endc
.end
