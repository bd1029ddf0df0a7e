I-V and clamp extractor
=======================

The third step of the flow turns each drive mode of the sensitisation into the
four I-V tables of an IBIS [Model]. For every corner and mode one ngspice
session sweeps the pad source three times, with the driver on high, on low
and released. The tables are differences of those sweeps, the driver tables
are fitted monotone, and every table is cut to at most 100 rows. The tables
have three columns, typ, min and max, from the tt, ss and ff corners.

Running the step
----------------

``bin/copadscan iv PADSPEC`` runs every drive mode in build/PAD/modes.tsv at
every corner, and ``bin/copadscan run`` runs it after the sensitiser.
``--modes sample`` runs only the modes that the pad spec's ``sample`` names,
and ``--corner tt`` one corner. ``make ibis`` runs all modes, and
``make check`` runs the sample, which for gpiov2 is DM = 110 and 100, both
with SLOW = 0. The V-t step, which doc/vt.rst describes, runs next on every
mode whose tables this step wrote and holds its waveforms to these tables.

A run of some corners rebuilds the tables from the sweeps of every corner that
build/PAD/CORNER/iv/ holds, so that the netlist fault can rerun tt alone.

Sweeps
------

All corners sweep the same pad range in 10 mV steps, from VDDIO_min - 2 V_max
to 2 V_max. With VDDIO of 3.3, 3.0 and 5.5 V that is -8 V to 11 V, 1901
points, so that the rail-referenced tables of every column cover -5.5 V to
11 V with measured points.

.. list-table::
   :header-rows: 1

   * - Sweep
     - Control setting
     - Expected pad state at VDDIO/2
   * - onhigh
     - mode, enable on, OUT = 1
     - the mode's state for OUT = 1
   * - onlow
     - mode, enable on, OUT = 0
     - the mode's state for OUT = 0
   * - disabled
     - mode, enable off, OUT = 0
     - high-Z

No control level is typed in. The mode pins, OUT and the enable (its pin and
active level are columns of modes.tsv) give a vector, every other input starts
at the sensitiser's start level, and the one row of sensitisation.tsv that
covers the vector sets the levels of its pins. That row must show the expected
state at every corner, or the step fails naming the line.

Each session loads the prepared netlist with ``ngbehavior=hsa``, which keeps
the kit's load at a few seconds, and then unsets it and sources
decks/compatibility_reset.sp. Without that reset ngspice 45 solves every sweep
point from zero with gmin stepping, and a 991-point sweep of the pad took
894 s instead of 23 s. In the run of all modes at commit c0ad40e, with eight
sessions at once on eight cores, a session of three sweeps took 151 to 203 s
at tt, 123 to 179 s at ss and 284 to 356 s at ff. The off-grid sessions at the
20 mV pitch, run again with six at once on six cores, took 101 to 111 s, 72 to
87 s and 170 to 194 s. The committed report was written by a run that found
every deck in the cache, so its step times are seconds, while its deck times
are those of the runs that made the decks.

Tables
------

Current into the pad is positive, as IBIS defines it. The pull-up and the power
clamp are referenced to the rail, so their voltage is VDDIO - V_pad.

.. list-table::
   :header-rows: 1

   * - Table
     - Voltage column
     - Range
     - Current
   * - [Pulldown]
     - V_pad
     - -V_max to 2 V_max
     - I_onlow(V) - I_disabled(V)
   * - [Pullup]
     - VDDIO - V_pad
     - -V_max to 2 V_max
     - I_onhigh(V) - I_disabled(V)
   * - [GND Clamp]
     - V_pad
     - -V_max to V_max
     - I_disabled(V), held at I_disabled(VDDIO) above the column's own VDDIO
   * - [POWER Clamp]
     - VDDIO - V_pad
     - -V_max to 0
     - I_disabled(V) - I_disabled(VDDIO)

The three columns share one voltage column, which for [GND Clamp] reaches the
largest VDDIO. Holding the typ and min columns flat above their own VDDIO keeps
the upper clamp current in [POWER Clamp] alone, so the two clamp tables add up
to the disabled sweep at every pad voltage. An open-drain mode has no
[Pullup] and an open-source mode no [Pulldown].

Monotone fit
------------

After the clamp subtraction the driver curves of gpiov2 are not monotonic, and
this is circuit behaviour, not solver noise. The driver's own current changes
when the pad's clamps conduct, so the difference of two sweeps that each carry
amperes of clamp current is not the driver alone. For DM = 110 at tt the
pull-up difference steps against its sign 153 times, by up to 0.45 mA per
10 mV step, between 1.22 V below and 5.99 V above the rail in table voltage.

The written driver tables are therefore the least-squares monotone fit of each
column's 10 mV curve (pool adjacent violators), which moves only the stretches
that violate. The step writes, per table and column, the raw steps against the
sign larger than 1 pA (count, largest step and voltage range) and the fit's
largest change to build/PAD/iv/MODE/summary.tsv. The clamp tables are counted
too but not fitted.

Reduction
---------

IBIS 4.2 allows 100 rows in an I-V table. The rows are picked by greedy
insertion over all three columns. The end points, their neighbours one step
in, 0 V and each column's VDDIO come first. A simulator extends the end
segments, so a one-step end segment keeps that extension on the local slope.
A long end chord of [POWER Clamp] would otherwise add current inside the rails
in proportion to its slope. Then the 10 mV point with the largest scaled error
is added until every error is at most a tenth of both limits below and at most
1% of the point's own current plus that tenth of the window limit, or until
100 rows are used. The last rule keeps the clamp turn-on just outside the
rails, where a tenth of 5% of the 6.45 A peak of the ff [GND Clamp] alone
would allow 32 mA.

Checks in the step
------------------

Half-rail check. At each corner the clamp-subtracted currents of the onlow and
onhigh sweeps at VDDIO/2, a grid point at every corner, must equal the drive
currents of the same corner's sensitiser vectors (VDDIO/2 over R) within 0.5%,
or the step fails. The sensitiser's run at that corner must be of the current
netlist. This compares two simulations at one point, so a factor of 2, a sign
or a pull-up referenced to the wrong rail fails.

Off-grid check. A second session per corner and mode solves the three control
settings at fresh pad voltages off the 10 mV grid. The pad voltages lie 3.7 mV
above every second grid point of each table's whole range, 20 mV apart, the
same set for every table, corner and mode, so a rail-referenced table sees
them 3.7 mV below a grid point. Each table also gets a point in the first and the last 10 mV
interval of its range and 20 points between 0 and VDDIO. A fitted stretch
therefore cannot lie between two points, as it could when each range had
only 20 points (about 0.8 V apart for gpiov2). The pad voltage is a ``pwl()``
table of a swept index, so one DC sweep visits all points, each starting from
the previous one. The written tables are compared with the unfitted
transistor difference at each point. This is the measurement that the iv
bench makes on signoff's netlist.

The pitch is 20 mV because a coarser one lost points. At a 50 mV pitch Newton
failed on the step from 0.3037 V to 0.3537 V of DM = 110 at ff in all three
settings, gmin and source stepping failed, and ngspice's transient operating
point then solved the disabled pad at 1.27 mA, where the same point reached
in 10 mV steps gives 0.35 nA. A single 40 mV step to 0.3437 V converged. The
runner fails such a run. At a 10 mV pitch the check cost as much as the three
sweeps, and the CI run on two cores took 57.7 minutes, so the pitch was set to
20 mV.

Left-out modes and columns. A column whose monotone fit moves a point by more
than either limit, or whose off-grid error passes either limit, is written as
NA in all four tables of its mode. A mode whose typ column misses is left out
whole. build/PAD/iv/modes.tsv gives the status of each mode with the measured
figures, and ``bin/copadscan check-pending`` fails unless signoff/pending names
each left-out mode as design:iv_left_out:MODE and each left-out column as
design:iv_left_out:MODE.COLUMN.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured against
     - Limit
   * - error_pct
     - the curve's peak, the largest transistor current among its points
     - 5%
   * - window_error_pct, between 0 and VDDIO
     - the mode's weakest drive current at VDDIO/2
     - 5%

Both limits are read from the spec rows iv_error and iv_window of
signoff/copadscan.limits.toml.

iv bench
--------

The signoff bench ``iv`` runs at each corner. It reads the written tables
back, prepares the netlist that signoff hands it with the reader's
substitutions, includes signoff's header after checking its temperature, VDDIO
and VCCD against the corner, and solves the off-grid points of every written
mode. It reruns no flow step and checks no hash, so tables built from another
netlist are caught by value. It prints ``monotonic_violations`` (steps against
the sign in the driver tables as read back), ``error_pct`` and
``window_error_pct`` (the worst over modes, tables and points), and a note line
for each worst point. A column that the step left out is skipped at its corner
with a note, since signoff/pending names it.

Netlist fault
-------------

The fault pulldown_length_doubled points the pad spec at a copy of the kit
netlist in which the one transistor statement of
sky130_fd_io__com_pddrvr_unit_2_5 has L = 1.2 um instead of 0.6 um. All 28
strong pull-down legs instantiate that cell. The build
(tests/faults/length_doubled.tcl) writes the copy, runs the netlist step, the
sensitiser at tt and the I-V sample at tt on it, and prints the shift of
[Pulldown] against the unpatched table. In the fault build of our signoff run
of the sample, the typ column of DM = 110 and DM = 100 moved by 55.3% of its
0.671 A peak at 11 V and by 4.1% of that peak at VDDIO/2, so the shift is found
by the gate's own measure, the largest error over the curve.
The build fails if that shift does not pass the specification's 5%.

Results
-------

The figures below are the step's own off-grid figures from the run of all
twelve modes at tt, ss and ff recorded in reports/sky130_fd_io__top_gpiov2.md,
with the 20 mV pitch. SLOW = 1 gives the same figures as
SLOW = 0 within 0.03 points of percent, so each row stands for both. The run
before the 10 mV off-grid pitch, with 20 points per table, gave 1.28, 1.78 and
0.52 for the strong pull-up's error_pct and 0.43, 0.44 and 0.45 for the open
drain's.

.. list-table::
   :header-rows: 1

   * - DM
     - Model type
     - Status
     - error_pct tt, ss, ff
     - window_error_pct tt, ss, ff
   * - 100
     - I/O_open_drain
     - written
     - 0.45, 0.56 to 0.57, 0.47
     - 0.23, 0.36 to 0.38, 0.30
   * - 101
     - I/O_open_source
     - written without min
     - 3.71, 5.77, 2.24
     - 0.22 to 0.24, 0.21 to 0.23, 0.43 to 0.44
   * - 110
     - I/O
     - written without min
     - 3.71, 5.77, 2.24
     - 0.48, 0.49, 0.49 to 0.50
   * - 010
     - I/O
     - left out
     - 46.4, 45.1, 41.4
     - 77.3 to 77.4, 72.5, 74.9
   * - 011
     - I/O
     - left out
     - 45.1, 42.1, 40.9
     - 71.7, 64.4, 71.7
   * - 111
     - I/O
     - left out
     - 46.4, 45.1, 41.4
     - 77.4, 72.5, 74.8 to 74.9

Every mode with a weak side (about 5 kOhm, 0.8 mA at most) is left out at
every corner. Above VDDIO the clamp-subtracted weak pull-down of DM = 111
falls from 0.79 mA to 0.37 mA at tt, and below ground the weak pull-up falls
by about half, so the monotone fit moves those tables by 41 to 46% of their
peaks. The ss column of the strong pull-up (DM = 101 and 110) is left out
because the fit moves it by 5.73% of its 0.105 A peak, all of it outside 0 to
VDDIO, and its off-grid error is 5.77% (at -1.0037 V of table voltage, 20.2 mA
in the table against 26.3 mA in the transistor). The 20 points per table of
the earlier check had put that error at 1.78%. The typ column of the same
table is 3.71% off at tt, the figure that an independent deck of 50 mV steps
had found. The written set is therefore the two open-drain modes with all
three columns and the four modes with a strong pull-up with typ and max.

Why the weak modes are left out
-------------------------------

The weak driver and the slow driver of gpiov2 reach the pad through one 250 Ohm
resistor, Xresd_q0 (a res250only_small) in sky130_fd_io__gpiov2_odrvr_sub, and
their currents do not add. The probe doc/probes/weak_branches.tcl shows this.
It writes a copy of the prepared netlist with a 0 V source in series with each
branch of the pad net and runs the onhigh and disabled sweeps of the built deck
of DM = 111, SLOW = 0 at tt on the copy, from -8 V to 11 V in 50 mV steps, one
ngspice session per sweep. The deck is
``build/cache/015241b31b025cf009389aaadf543bda2469d48ec51052f4f3de640863f18989/deck.sp``.
The run below was made on Mon Dec 21 01:31:21 UTC 2026 with ``tclsh
doc/probes/weak_branches.tcl OUT``, OUT being a folder outside the repository,
and its two sessions took 16.4 s and 18.0 s of CPU time.

At every point the pad current equals the sum of the branch currents on the pad
within 0.01 pA, and each branch equals the branches behind it within 1 pA. The
run's pad difference matches that of the built 10 mV sweeps at the shared
points within 124 pA between 0 and VDDIO and within 46 uA over the sweep, and
both give -0.7515 mA at -0.6 V and -0.3530 mA at -8 V. The table gives each
branch's on-high minus disabled current, into the pad.

.. list-table::
   :header-rows: 1

   * - Branch
     - Largest change
     - Largest change between 0 and VDDIO
   * - weak driver, behind com_res_weak and the shared resistor
     - -0.834 mA at -2.75 V
     - -0.689 mA at 0 V, the drive itself
   * - slow driver, behind com_res_strong_slow and the shared resistor
     - 0.475 mA at -4.80 V
     - 3.9 pA
   * - strong pull-up, 28 legs
     - -75 uA at 4.30 V
     - 0.35 pA
   * - strong pull-down, 28 legs
     - -39 uA at -0.80 V
     - 0.02 pA
   * - analog mux pull-up and pull-down
     - -2.5 uA at 4.30 V
     - 0.14 pA
   * - analog mux pass gates
     - 0.26 uA at 6.15 V
     - 0.69 pA
   * - input path: its own 250 Ohm resistor, two grounded-gate clamps, receiver
     - -31 nA at -0.80 V
     - below 0.01 pA
   * - resistors to PAD_A_ESD_0_H, PAD_A_ESD_1_H and PAD_A_NOESD_H
     - 0
     - 0

The changes of the strong legs, the analog mux and the input path lie at
isolated points, the largest where the clamps turn on. Each is at most 9.8e-4
of the branch's own current, inside ngspice's RELTOL of 1e-3, so it is solver
tolerance and not circuit behaviour. These points still move the pad difference
by up to 77 uA (at 4.30 V), about a tenth of the weak drive.

Below ground the slow driver's off pull-down FET conducts as a clamp, 16.35 mA
at -8 V in the disabled sweep. With the weak pull-up on, its current through
the shared resistor lifts the node behind it, and the slow clamp carries up to
0.475 mA less (at -4.80 V, and 0.473 mA less at -8 V). Above VDDIO the slow
driver's off pull-up FET loses up to 0.090 mA in the same way, at 8 V. The pad
difference therefore falls in size from 0.7515 mA at -0.6 V to 0.3530 mA at
-8 V, while the weak branch alone gives 0.8011 mA and 0.8261 mA there.

The weak branch does not add up within itself either. Its off pull-down FET
clamps 0.706 mA at -8 V in the disabled sweep and less than 30 pA in the
on-high sweep, where the pull-up holds their shared node high. The current of
the pull-up FETs rises monotonically with the pad voltage, from -1.532 mA at
-8 V to -0.689 mA at 0 V. The branch's difference, that current less the lost
clamp, is -0.826 mA at -8 V and -0.834 mA at -2.75 V. It steps against its sign
105 times between -8 V and -2.75 V and 73 times between 7.35 V and 11 V, by at
most 0.11 uA a step.

Between 0 and VDDIO neither clamp conducts. There the pad difference equals the
weak branch's within 3.9 pA (at 0 V) and the sum of the weak and slow branches
within 1.2 pA. A nondecreasing least-squares fit of the 50 mV curves moves the
pad difference by 0.367 mA at -0.50 V, 46.7% of its 0.787 mA peak, where the
step's fit on the 10 mV grid gives 46.4%. The same fit moves the weak branch's
difference by 5.2 uA, 0.62% of its peak. The move thus comes from the slow
driver's clamp, not from the weak driver.

An earlier probe, not made with this script, found the same cause but gave the
weak driver's own current as monotonic and about 0.83 mA at -8 V, and every
other branch as unchanged. Here 0.83 mA at -8 V is the weak branch's
difference, which is not monotonic, while the current of its pull-up is
1.532 mA there. The other branches change only at isolated points and within
RELTOL, as above.

Known weaknesses
----------------

- The subtraction assumes that the driver and the clamps add. On gpiov2 they
  do not where the clamps conduct, and the weak modes cannot be written under
  the fit rule. A table per region, or a driver current measured at an internal
  node, would be needed to model them.
- The off-grid points are 20 mV apart, so an error narrower than that can
  still lie between two of them.
- In the off-grid session ngspice's dynamic gmin stepping fails at some points
  near 0 V of the disabled pad and true gmin stepping then solves them. The
  runner accepts that sequence of messages and no other, because such a point
  is solved from zero as every sensitiser .op is.
- The clamp tables' raw steps against the sign, up to about 80 pA at ff, lie
  at the level of ngspice's current tolerance and are reported, not fitted.

Files
-----

.. list-table::
   :header-rows: 1

   * - Path
     - Contents
   * - build/PAD/CORNER/iv/MODE.sweeps.tsv
     - the three 10 mV sweeps of a corner, current into the pad
   * - build/PAD/CORNER/iv/MODE.checks.tsv
     - the off-grid session's currents at each pad voltage
   * - build/PAD/iv/MODE/TABLE.tsv
     - the reduced three-column tables
   * - build/PAD/iv/MODE/controls.tsv
     - the control levels of the three sweeps
   * - build/PAD/iv/MODE/summary.tsv, figures.tsv, offgrid.CORNER.tsv
     - raw steps and fit change, off-grid figures, each compared point
   * - build/PAD/iv/modes.tsv
     - status of every mode run
