V-t extractor
=============

The fourth step of the flow gives each drive mode with written I-V tables the
second half of its IBIS [Model]: the rising and falling waveforms at three
loads, [Ramp] and C_comp. For every mode, edge and corner one ngspice session
runs three transients, one per load, with the fixture altered between them,
so that the netlist loads once. Each transient is reduced to a table of at
most 1000 rows, and the first and last rows of every table are held to the DC
solution of the mode's written I-V tables at the same fixture.

Running the step
----------------

``bin/copadscan vt PADSPEC`` runs every mode whose I-V tables were written,
at every corner, and ``bin/copadscan run`` runs it after the I-V step.
``--modes sample`` and ``--corner tt`` work as in the I-V step. A mode that
the I-V step left out is not run, and a column that the I-V step wrote as NA
is not run and is NA here too. A run of some corners rebuilds the tables from
the transients of every corner that build/PAD/CORNER/vt/ holds, so that the
swapped-waveforms fault can rerun tt alone from the cache.

Loads
-----

Each edge has three loads. The first two are the waveform fixtures of IBIS,
pulling toward opposite rails, so that the playback bench can solve for the
pull-up and pull-down coefficients over the whole edge. The third is the
[Ramp] load of the IBIS specification, a resistor alone to the rail opposite
the final state.

================ ======= ===================== ================= ================
Model type       Edge    fixture               second            ramp
================ ======= ===================== ================= ================
I/O              rising  50 pF, R_up to VSSIO  R_up to VDDIO     R_load to VSSIO
I/O              falling 50 pF, R_down to VDDIO R_down to VSSIO  R_load to VDDIO
I/O_open_drain   both    50 pF, R_down to VDDIO 2 R_down to VDDIO R_load to VDDIO
I/O_open_source  both    50 pF, R_up to VSSIO  2 R_up to VSSIO   R_load to VSSIO
================ ======= ===================== ================= ================

R_up and R_down are the sensitiser's typ strengths of the mode, 50 Ohm where
the strength is under 100 Ohm and rounded to two significant digits above.
R_load is the same resistance as the fixture. One fixture serves all three
columns, because IBIS gives each table one R_fixture. For gpiov2 every
written mode has 50 Ohm fixtures.

The edges are named by the pad. A pad rises when the driver goes from the
lower state to the higher in the order pull-down, high-Z, pull-up, so the
open-drain rising edge is the release from pull-down.

Starting point
--------------

A session first solves the final state at the load by ``.op`` and then the
starting state, each with its own OUT level and every other control from the
I-V step's vectors. The transient starts from the DC solution of the written
I-V tables at the load with the driver in its starting state, found by
bisection on the column's reduced tables. ngspice 45 has no command that sets
``.ic`` between analyses of one session, so the deck pulls the fixture node
through a behavioural source of 100 S toward a voltage source that each load
alters. Its conductance is a PWL source that is 100 S at time zero, where the
transient's operating point is solved, and 0 from 0.2 ns on, and the pad
settles to the transistor's own starting point before OUT moves. At ff that
operating point sometimes misses gmin and source stepping, and ngspice then
solves it by its own transient op. The log check takes a run where that
transient op finished, since the waveform that follows is held to the
``.op`` values and to the I-V tables like any other.

OUT rises or falls in 100 ps, starting 5 ns into the transient. Time zero of
every table is the 50% point of that ramp, and the rows before it are dropped.
The step writes, for every transient, the table solution and the transistor's
``.op`` at both ends.

Window and step
---------------

1. The pad is released from its starting voltage at 0.2 ns under the 10 ps
   step, because a lifted limit there stopped the open-drain falling edge at
   ff with "Timestep too small" in the probe, which used KLU (see Solver).
   Nothing moves after that before the edge, so the transient runs without a
   step limit until just before the ramp.
2. From there it runs at a 10 ps step until the pad is 80% of the way from its
   starting ``.op`` value to its final one, and 8 tau of the load after that,
   where tau is the load's resistance times its capacitance, but for at most
   2000 steps from the ramp's start. The loads without a capacitor have no
   such tail.
3. Truncation-error control then runs the tail (``set nostepsizelimit``, then
   ``resume``) to the window W.
4. The edge is settled when its last sample lies within 2 mV of the final
   ``.op`` value and has moved less than 0.1% of the swing in the last tenth
   of the window. W starts at 256 ns, or 8 tau of the fixture where that is
   longer, and doubles at most twice in the same session. ngspice doubles it
   while the last sample is more than 2 mV from the final ``.op`` value, and
   the step applies both parts of the test to the samples it reads back. A
   column whose edge has not settled misses.

The bound on the fine step is there for staged edges. The open-drain
DM = 100 falling edge covers about a third of its swing in 10 ns and takes 60
to 110 ns more to come 80% of the way, and a fine step to its 80% crossing
cost 6,000 to 13,000 points and 170 to 350 s per transient in the probe. The
fine step itself is needed: with the step limit lifted from the start, the
loads without a capacitor stopped at the ramp with "Timestep too small" at ff
under KLU. We have not run these two forms again with Sparse.

ngspice cannot change its maximum step inside one ``tran``, but it reads the
limit again on ``resume``, so each phase ends at a ``stop when`` condition and
the next goes on with ``resume``. Every such condition on time is written
``stop when time >``, which sets no breakpoint, so a phase ends on the first
sample past its time. A breakpoint would be worse twice over: ngspice refuses
one set before ``tran`` that lies in the past of the session's previous
transient, and after a pause on a breakpoint it restarts at a picosecond step,
from which the pad of DM = 110 rising at ff on its second load, sitting at
VDDIO, did not grow again in our runs. A mode whose fixture is over 1 kOhm
runs with a step limit of a two-thousandth of the window. No written mode of
gpiov2 is that weak.

Solver
------

The V-t decks use ngspice's Sparse 1.3 solver (``.option sparse``), where the
sensitiser and the I-V step use KLU. With KLU, the sessions of the CI sample
at ff stopped with "Timestep too small" on every edge but DM = 100 rising,
at 0.3 ns, 5.0 ns and 74 ns into a transient (the sample run at 63f9a91),
and the ff max columns of DM = 100 and DM = 110 were NA in the run of all
modes. The trouble nodes were a control source's branch, the input
receiver's feedback node and the output path's pull-up gates.

We ran the DM = 100 falling session at ff of 63f9a91's sample run, cut down
to its second load, alone, to 30 ns with each change below. A change "ran" when the transient reached
30 ns:

================================= ===============================
Change to the deck                Result
================================= ===============================
none (KLU)                        stopped at 0.20 ns
Sparse 1.3                        ran, 66 s of analysis
method=gear                       stopped at 0.22 ns
method=gear, maxord=2             stopped at 0.22 ns
rshunt=1e12                       stopped at 5.0 ns
xmu=0.2                           stopped at 0.26 ns
gmin=1e-11                        ran, 56 s
abstol=1e-10                      ran, 51 s
================================= ===============================

gmin and abstol ran too, but each widens a tolerance of the simulation, so we
took the solver. With Sparse the six sessions that had stopped ran to 256 ns
and settled without a doubling, in 160 to 233 s a session with six running at
once on 8 cores. We have not traced why KLU loses these transients.

Tables
------

The rows of each table are picked by greedy insertion over its three
columns. Every column is interpolated on its own samples and held at its last
value past its own window, and rows are added where a column is furthest from
its samples, until none is off by more than 0.2% of its swing or 1000 rows
are used. The step then checks the first and last rows of every table, as
held in memory, against the DC solution of the same column's I-V tables at
the table's fixture.

The rule of the I-V step decides what is written. A column that misses, by an
edge that does not settle, an end row further from the DC solution than the
specification's vt_endpoint limit or a session that ngspice could not finish,
is NA in min or max, and a mode whose typ column misses is left out whole. A
column that the I-V step wrote as NA is NA here too. A failed session is
never cached, so every run of the step tries it again, and its first problem
line is the column's reason.

[Ramp] is 60% of the swing of the ramp load's waveform, from its first row to
its settled end, over the time between its 20% and 80% crossings. C_comp is
measured with the driver off and the pad held at VDDIO/2 through 1 mOhm, as
the imaginary part of the pad admittance over omega from an AC analysis at
10 MHz.

Files
-----

=========================================== =====================================
File                                        Contents
=========================================== =====================================
build/PAD/CORNER/vt/MODE.EDGE.tsv           the three transients' figures
build/PAD/CORNER/vt/MODE.EDGE.LOAD.tsv      each raw waveform from time zero
build/PAD/CORNER/vt/MODE.c_comp.txt         C_comp at the corner
build/PAD/CORNER/vt/netlist.sha256          hash of the netlist simulated there
build/PAD/vt/MODE/EDGE.LOAD.tsv             the waveform tables with R_fixture,
                                            C_fixture and V_fixture per column
build/PAD/vt/MODE/ramp.tsv, c_comp.tsv      [Ramp] and C_comp per column
build/PAD/vt/MODE/summary.tsv               every transient with its end-point
                                            errors and table rows
build/PAD/vt/modes.tsv                      what was written of each mode
=========================================== =====================================

Checks
------

The vt bench of signoff checks the header and the flattened netlist against
the circuit the step simulated at its corner, then reads the written waveform
tables and the I-V tables and prints ``endpoint_error_mv``, the worst first or
last row against the DC solution, with a note naming the mode, edge, load,
column and row. The fault waveforms_swapped writes each edge's tables into
the other edge's files after the step's own check, and the bench must fail
spec:vt_endpoint on the files. Its build prints the figure.

Probe
-----

The rules above come from probe runs of 2026-12-21 on the working tree before
commit 63f9a91, which built the step. The first form of the step kept the
10 ps step to the 80% crossing, 8 tau of the load's own capacitor after it
and breakpoint pauses. Its transients of the CI sample, with the window
reached, its doublings, the points, ngspice's analysis seconds (with the
load's two ``.op`` runs) and the last sample against the final ``.op``
value:

============ ======= ====== ======= ======= ========= ====== ======= =========
Mode         Edge    Corner Load    W (ns)  Doublings Points Seconds Last (mV)
============ ======= ====== ======= ======= ========= ====== ======= =========
DM = 110     rising  tt     fixture 256     0         3092   69.7    -0.066
DM = 110     rising  tt     second  256     0         212    19.1    -0.006
DM = 110     rising  tt     ramp    256     0         495    15.0    -0.061
DM = 110     rising  ss     fixture 256     0         3045   87.0    -0.237
DM = 110     rising  ss     second  256     0         251    15.1    -0.000
DM = 110     rising  ss     ramp    256     0         605    21.2    -0.209
DM = 110     rising  ff     fixture 256     0         3324   85.2    -0.017
DM = 110     rising  ff     second  256     0         181    12.0    -0.003
DM = 110     rising  ff     ramp    256     0         1089   29.9    -0.016
DM = 110     falling tt     fixture 256     0         3232   84.8    0.157
DM = 110     falling tt     second  256     0         212    12.9    0.000
DM = 110     falling tt     ramp    256     0         989    67.2    0.130
DM = 110     falling ff     fixture 256     0         3083   84.5    0.001
DM = 110     falling ff     second  256     0         172    10.1    0.000
DM = 110     falling ff     ramp    256     0         1524   250.9   0.001
DM = 100     rising  tt     fixture 256     0         2600   73.5    -0.001
DM = 100     rising  tt     second  256     0         235    10.4    -0.001
DM = 100     rising  tt     ramp    256     0         249    17.9    -0.001
DM = 100     rising  ss     fixture 256     0         2639   76.5    -0.001
DM = 100     rising  ss     second  256     0         286    15.9    -0.002
DM = 100     rising  ss     ramp    256     0         272    13.0    -0.001
DM = 100     rising  ff     fixture 256     0         2557   75.4    -0.001
DM = 100     rising  ff     second  256     0         192    31.5    -0.002
DM = 100     rising  ff     ramp    256     0         183    12.1    -0.001
DM = 100     falling ss     fixture 512     1         13276  354.9   0.128
DM = 100     falling ss     second  512     1         7900   184.3   0.039
DM = 100     falling ss     ramp    512     1         11088  273.9   0.121
============ ======= ====== ======= ======= ========= ====== ======= =========

DM = 110 falling at ss was not run, because its I-V min column is NA. We
stopped DM = 100 falling at tt and ff, and DM = 110 falling at ss of a second
sample, after they had run 10 ps steps for over 60 ns, so those are not in
the table. The DM = 100 falling edge at tt of another form, with no fine tail,
took 6,665, 4,327 and 6,460 points (187, 133 and 168 s) to settle.

Against runs at 10 ps throughout the window, one load a session, the largest
difference at any time on the falling edges at tt was:

================================ ============= ============= =============
Form of the step                 fixture (mV)  second (mV)   ramp (mV)
================================ ============= ============= =============
first form, DM = 110             3.09          9.96          6.44
fine step from 0 s, DM = 110     3.09          10.16         6.29
no fine tail, DM = 110           8.18          9.96          6.44
no fine tail, DM = 100           12.43         14.60         12.84
8 tau of 50 pF on every load,    3.09          0.06          3.10
DM = 110
no fine step at all, DM = 110    5.50          10.29         7.25
no fine step at all, DM = 100    12.43         13.04         12.49
the committed step, DM = 110     5.81          10.16         5.42
the committed step, DM = 100     16.76         7.98          11.92
================================ ============= ============= =============

The 10 ps runs were made by the first form of doc/probes/vt_window.tcl, whose
decks differ from the committed ones in their control lines only; the last
two rows compare them with the committed step's transients of the sample
run at 63f9a91. None of the forms came within 2 mV, the aim the V-t issue
set, and the largest differences lie in the truncation-controlled tails, or
just after the 80% crossing on the second load. This miss stands on
signoff/pending. A tighter reltol (1e-4, 3e-4) or trtol (1) made other
transients stop with "Timestep too small", and an ``option`` command in the
control block did not change a transient that was already set up.

These probe runs and the sample run at 63f9a91 used KLU. At ff the
committed step's sessions of DM = 110 rising and falling and of DM = 100
falling then stopped with "Timestep too small", which the Sparse solver
mended (see Solver). A tighter tolerance has not been tried with Sparse.

In the run of all modes at 63f9a91 (``make ibis``, with KLU), DM = 100 and
DM = 110, both SLOW settings, lost their max column at ff in the same way as
the sample, and the rising session of DM = 110 with SLOW = 1 at ff solved its
second load's final ``.op`` at 0.73 V instead of VDDIO and then crawled at
picosecond steps near 283 ns until we stopped it.

In the run of all modes at bc2cc56 (``make ibis``, with Sparse, 737 s on
8 cores, of which the V-t step took 670 s for its 18 sessions not yet in the
cache, 68 minutes of CPU), every column of every mode with I-V tables was
written. DM = 100 has all three columns, and DM = 101 and DM = 110 have no
min column, that column being NA from the I-V step. The falling edge of
DM = 100 with SLOW = 1 used both doublings, to 1024 ns, on the fixture and
ramp loads at tt and on all three at ss. DM = 100 with SLOW = 0 at ss and
DM = 110 with SLOW = 1 at tt doubled once on their falling edges, and every
other edge settled in 256 ns.
