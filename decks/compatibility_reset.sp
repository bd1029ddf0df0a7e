*ng_script
* Sourced by every deck with a DC sweep, after `unset ngbehavior`: ngspice reads
* its compatibility flags again when it sources a script, without reloading the
* circuit, so the sweep continues from each point instead of starting at zero.
