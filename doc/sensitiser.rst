Netlist reader and sensitiser
=============================

The first two steps of the flow read the pad's transistor netlist and find, by
ngspice runs at each corner, which control settings drive, release or clamp
the pad. Their results are the sensitisation table and the drive modes, which
the I-V and V-t extractors will take as their input.

Netlist reader
--------------

``bin/copadscan netlist PADSPEC`` reads the kit netlist named in the pad spec,
keeps the hierarchy under the pad's subcircuit and flattens it. Every MOSFET is
checked against the bins of its model in the kit's ``models_fet.spice``, and a
device that fits no bin stops the step unless the pad spec substitutes it. For
gpiov2 that is the receiver's gate-grounded clamp, which the kit instantiates
twice.

.. list-table::
   :header-rows: 1

   * - Device
     - Kit model
     - Substitute
     - W, L (um)
   * - Xipath_q0/XI120/Xggnfet1_q0/XI1
     - sky130_fd_pr__esd_nfet_g5v0d10v5
     - sky130_fd_pr__nfet_g5v0d10v5
     - 5.4, 0.6
   * - Xipath_q0/XI120/Xggnfet6_q0/XI1
     - sky130_fd_pr__esd_nfet_g5v0d10v5
     - sky130_fd_pr__nfet_g5v0d10v5
     - 5.4, 0.6

The pad net is followed through series resistors to the nets where devices
touch it. A MOSFET with one side on those nets and the other on a rail is an
output FET, and the gates of all output FETs are traced back through
channel-connected blocks to the pad's input pins. The union is the control
cone. Each cone pin's domain is taken from the lowest positive rail of its
first stage and must agree with the Liberty's related_power_pin. The weak pulls
of gpiov2 reach the pad through about 85 squares of poly, and the analog mux
reaches it through its 75 Ohm resistors, so the mux's own pull devices are
output FETs and ANALOG_EN, ANALOG_POL and ANALOG_SEL are in the cone.

The step writes the prepared netlist (the pad's hierarchy with the
substitutions, one line per element), the port directions, the pad devices,
the cone and the SHA-256 of the flattened circuit to build/PAD/netlist/.

Sensitiser
----------

``bin/copadscan sensitise PADSPEC`` runs, at each corner, one transient
session for each flipped pin of the hold search and then a few sweep sessions
for the vectors. The holds of all corners share one pool, and so do the
vectors, which need the holds' classes. Each session loads the prepared
netlist once, with the corner's model lines and temperature, and holds the pad
with an ideal source, at VDDIO/2 unless the receiver is read. The current out of the pad into that source classifies the
pad.

.. list-table::
   :header-rows: 1

   * - Pad state
     - Current I at VDDIO/2
   * - pull-up
     - I > +10 uA
   * - pull-down
     - I < -10 uA
   * - high-Z
     - abs(I) <= 10 uA

The weakest drive and the largest released current of each corner must each
keep a factor of 3 from the threshold, or the step fails.

Start vector
~~~~~~~~~~~~

Every input starts at the level its name suggests: a hold pin inactive, an
enable active, a disable pin inactive, any other pin low. A trailing ``_N``
makes a pin active low, so HLD_H_N starts high and OE_N low. The pad spec may
set a start level by name. gpiov2 sets ANALOG_EN low, because its active level
switches the pad onto the analog bus, and the Liberty holds it low in every
leakage state.

Holds and enables
~~~~~~~~~~~~~~~~~

The held level shifters of gpiov2 are undriven cross-coupled pairs under hold,
and .op picks one of their two solutions without regard to history. Holds are
therefore found by transients. Two states are written, OUT high and OUT low
under the first combinational setting of the Liberty's OUT to PAD arcs. Each
cone pin that is not written is flipped at 30 ns, and at 80 ns OUT and the mode
pins change to a third state, the setting that differs most from the first.
The pad current is averaged over the 50 ns up to 300 ns. The pad is then
stepped to 0 and to VDDIO for 40 ns each, and IN is averaged over the last
20 ns of each level, so that the receiver of a held row is read as the hold
left it.

.. list-table::
   :header-rows: 1

   * - Result of the two runs
     - Class
   * - the two written states stay apart at the end
     - hold
   * - both runs end with the pad released
     - enable

The written states are taken from the typical column's Liberty for every
corner, because the ss file names two more combinational settings and would
otherwise give another stimulus. The IBIS enable is the one enable in the core
domain that is not also a hold, and the step fails if there is none or more
than one. For gpiov2 the transients find HLD_H_N a hold and OE_N and ENABLE_H
enables.

Vectors
~~~~~~~

The drive pins are OUT and the cone pins named in the ``when`` conditions of
the OUT to PAD arcs (for gpiov2: OUT, OE_N, DM[2:0] and SLOW). The vectors
are:

* every combination of the drive pins, 64 for gpiov2, with the pad at VDDIO/2;
* each flipped pin alone from every setting of the mode pins (the drive pins
  other than OUT and the enable), with OUT high and the enable on. The flipped
  pins are the cone pins that do not hold, enables other than the IBIS one
  among them, and the enables and disables outside the cone, which reach only
  the receiver. For gpiov2 they are ANALOG_EN, ANALOG_POL, ANALOG_SEL,
  ENABLE_H, ENABLE_INP_H, ENABLE_VDDA_H, ENABLE_VDDIO, ENABLE_VSWITCH_H,
  HLD_OVR and INP_DIS;
* the receiver of every setting above, once for each setting of the pins
  other than OUT and the enable, with the driver off and the pad at 0 and at
  VDDIO.

The pad is held by the ideal source in every vector, so OUT and the enable
reach the receiver only through the pad and are left out of its setting. For
gpiov2 there are 576 vectors at each corner: 64 drive vectors, 160 flips and
352 receiver vectors.

The vectors are cut into sessions of 100, a count that does not depend on the
machine, so that the cache keys are the same everywhere. A session runs its
vectors as one DC sweep of an index source. Each control source and the pad
source is a B source whose value is a ``pwl()`` table of that index, so each
sweep point applies one vector, and the pad current is read through a 0 V
source. With ``ngbehavior=hsa``, which the kit needs to load in seconds,
ngspice 45 solves every sweep point from zero with gmin stepping, so the
control block first unsets ngbehavior and sources decks/compatibility_reset.sp.
Each point then starts from the previous point's solution.

A continued solution could land on the other side of a bistable node. The
first and last vector of each session and every drive vector with the enable
on are therefore also solved from zero by ``.op`` in the same session, and
the step fails, naming the vector, if a current differs from the sweep's by
more than 0.1% or 1 nA, whichever is larger.

The input is active when IN is below 10% of VCCHIB with the pad at 0 and above
90% with the pad at VDDIO, and off when it stays below 10% at both levels. Any
other reading, such as an inverted or half-way IN, fails the step with both
levels.

A flip that changes the pad state, or a drive strength by more than 1%, is
listed in the report as ``flip_changes``. It is not counted as a mode
mismatch, because the pins of the analog mux are not drive modes of the
Liberty's arcs.

Results
-------

Each row of the table carries every input pin of the pad, as the netlist names
it, with the pins that are not varied at their fixed level. At each corner it
gives the pad state, the receiver state and the drive strength (VDDIO/2 over
the current, in ohms).

.. list-table::
   :header-rows: 1

   * - Pad state
     - Meaning
   * - pull-up, pull-down
     - the pad drives, by the current rule above
   * - high-Z
     - the pad is released and the receiver is off
   * - input-active
     - the pad is released and the receiver follows it

Rows with the same pad state, receiver state and strength within 1% at every
corner are equivalent. Pairs of equivalent rows that differ in one pin are
merged, with that pin shown as ``x``, until no pair merges. Each merged row
keeps its least and greatest strength, so that a chain of merges cannot drift
further than 1%.

Held rows come from the hold transients of each pin that holds. Their pins
are the levels at the end of the run, and the ``written`` column gives the
levels written before the hold that differ from them, for example
``DM[0]=1`` for the run that held a pull-up. Held rows never merge.

A drive mode is a setting of the mode pins under which OUT moves the pad
between two states at every corner while the enable is on. Its Model_type
follows from the two states and the receiver state, and its Polarity from the
order of the states under OUT. Its Enable is taken from simulation: the level
at which OUT moves the pad while the other level releases it. A mode whose
enable does not release the pad has no Enable and is written with
``released`` 0 in modes.tsv.

The receiver state of every row is compared with the function of IN in the
Liberty, (PAD&!INP_DIS) for gpiov2: active when the function follows PAD, off
when it stays 0. The function has no DM and no hold term. The pad spec
therefore names, in ``receiver_off``, the settings whose receiver the circuit
switches off although the function would not, each with its reason, and rows
in such a setting are held to that state. Held rows are left out of the count,
since the function cannot say what a hold keeps, and the figures file lists
both kinds with their measured state.

gpiov2 declares two settings. DM = 000 is the analog mode, in which the input
buffer is off, and it is declared with ENABLE_H high only, because with
ENABLE_H low the DM latches are forced and the receiver is active at every
DM. ENABLE_VDDIO low holds IN at 0 V at every DM setting and every corner,
and the function has no ENABLE_VDDIO term. The run made while these rows were
added, with DM = 000 declared alone and before commit a1d7248, counted 8 input
mismatches at each corner. The run of a1d7248, with both declarations, counts
none.

.. list-table::
   :header-rows: 1

   * - Figure
     - Counts, at each corner
   * - polarity_mismatches
     - an IBIS enable other than the Liberty's three_state pin, each mode
       whose enable does not release the pad, and each mode whose Enable or
       Polarity differs from three_state and function of PAD
   * - mode_mismatches
     - each mode setting found by simulation but named by no arc, each named
       but not found, and each setting that drives at some corners only
   * - input_mismatches
     - each row of that corner's table, other than held rows, whose receiver
       differs from the function or from its declared state

The step writes build/PAD/CORNER/ with the vectors, holds and figures of that
corner, and build/PAD/sensitisation.tsv and modes.tsv over all columns. A run
of some corners only, such as ``--corner tt``, writes the corner folders and
leaves the table and modes as they were.
``bin/copadscan report PADSPEC`` writes the report with the step times, and a
short copy of it and of the table to build/PAD/short/. ``make reports`` copies
that short copy into reports/, for a run made from a clean commit.

Sign-off bench
--------------

signoff runs the sensitise bench once for each corner. The bench reads the
header signoff hands over into includes, temperature and parameters, and fails
on any difference from the flow's corner, naming both values. It flattens
signoff's netlist and compares its hash with the one the flow recorded at that
corner. It then runs the sensitiser on that netlist with the current code, at
every column because a mode that drives at some corners only counts at each,
and prints polarity_mismatches, mode_mismatches and input_mismatches of its
own corner. It reads no figure that an earlier run wrote.

The prepared netlist names neither its source file nor the ``*.PININFO``
directions, which signoff's copy lacks, so both write the same text. When the
flow has just run, every deck of the bench hits the cache and the bench takes
seconds.

Run time
--------

``make bench`` runs the netlist step and the sensitiser from an empty cache in
build/bench/ and prints, for the holds and the vectors, the ngspice CPU time
summed over the phase's runs, the phase's wall time from its first ngspice
start to its last end, the cores of the pool, and the ratio of wall time times
cores to CPU time. A ratio of 1.0 means that every core was busy for the whole
phase. run-deck starts ngspice from bash, whose ``times`` builtin gives the
run's CPU time, and keeps it with the run's start and end in the ``usage``
file of its cache folder. The benchmark never fails on a time.

The holds of a corner once ran in one transient session, so three sessions
held the whole holds phase and the vectors waited for the slowest, ff. Each
flipped pin now has its own session at each corner, 33 for gpiov2, and the
pool starts them longest first by the times in deck_times.tsv. Each transient
starts from its own operating point, so the split changes no result. The pad
currents and IN levels of all 66 transients at tt, ss and ff were the same to
the last printed digit in one session per corner, as build/cache held them from a flow run before
the split, and in one session per pin, from the 2-core benchmark run of
7eef2de.

.. list-table:: ``make bench`` on this 8-core machine, and pinned to two cores
   with ``taskset -c 0,1``, with nothing else running. Before is commit
   8125e88, with one hold session per corner, after is commit 7eef2de.
   :header-rows: 1

   * - Cores
     - Phase
     - CPU s, before
     - CPU s, after
     - wall s, before
     - wall s, after
     - ratio, before
     - ratio, after
   * - 8
     - holds
     - 614.4
     - 866.1
     - 256.8
     - 135.6
     - 3.34
     - 1.25
   * - 8
     - vectors
     - 1257.1
     - 1146.7
     - 184.7
     - 166.1
     - 1.18
     - 1.16
   * - 8
     - whole step
     - 1871.5
     - 2012.8
     - 463.9
     - 314.1
     - 1.98
     - 1.25
   * - 2
     - holds
     - 602.1
     - 601.4
     - 349.1
     - 315.1
     - 1.16
     - 1.05
   * - 2
     - vectors
     - 923.0
     - 769.1
     - 475.2
     - 390.4
     - 1.03
     - 1.02
   * - 2
     - whole step
     - 1525.1
     - 1370.5
     - 845.3
     - 715.3
     - 1.11
     - 1.04

The vector decks are the same in both commits, yet their CPU time moved by
17% between the two 2-core runs, and rose by 36% and 49% from 2 to 8 runs at
once, so single CPU figures on this machine carry that much noise. Each hold
session loads the kit, about 4.5 s, which is why the holds' CPU time rose at
8 cores. The whole step's wall time also holds the Tcl work between the
phases, 22 s before and 12 s after, since the cache keys no longer read the
include lines of the kit's models again for every deck.
