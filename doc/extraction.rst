Layout extraction
=================

The kit's SPICE netlist of a pad gives no source or drain areas and no wiring
capacitance, so its junction and wiring capacitances are zero. The flow is
therefore to simulate an extraction of the kit's layout of the same cell. The
SPICE netlist stays the structural reference: the reader takes the hierarchy,
the pad net, the device classes, the control cone and the ports from it. The
netlist step makes the extraction, compares it with the schematic and writes
the merged netlist for simulation. The decks include it where the pad spec
says ``simulate layout``. For gpiov2 they still include the kit's netlist, for
the reason given under "Solver and time" below.

Normal operation
----------------

``bin/copadscan netlist PADSPEC`` extracts the pad spec's ``layout`` with magic
8.3 in batch, under the kit's sky130A.magicrc, into
build/PAD/netlist/extract/. The extraction takes coupling capacitance and no
resistance. From the same .ext files ext2spice writes two netlists.

============================= ==============================================
File                          Contents
============================= ==============================================
extract/unmerged.spice        every finger, as the schematic has them once
                              each ``m`` is counted, without capacitors
extract/merged.spice          parallel fingers merged (``merge aggressive``),
                              ngspice format, every capacitor
extracted.sp                  the merged netlist, cleaned, substituted and
                              wrapped in the schematic's port order
extraction.tsv                the step's counts
differences.tsv               the declared differences and how many netgen
                              found under each
layout_substitutions.tsv      each substituted line with the schematic device
                              that netgen matched to it
============================= ==============================================

netgen then compares the unmerged netlist with the schematic, under the kit's
sky130A_setup.tcl with the loose tolerances of the metal resistors, the ESD
transistors and the diodes set to 1%. Devices, nets and pins must match, and
each property difference that netgen reports must fall under one of the pad
spec's ``differences``, each of which gives a model, a property, the
schematic's value, the range of layout values and its reason. Any other
difference stops the step and names the device. For gpiov2 the declared
differences are the two receiver clamps (W 5.57 um in the layout, 5.4 um in
the schematic) and the metal resistors that stand for option tokens and
shorts, whose W and L in the layout follow the drawn metal.

The comparison runs on the unmerged netlist because aggressive merging joins
parallel fingers of different W. The weak pull-up's m = 4 of 7 um and m = 4
of 5 um become one line of W = 5 um and M = 9.6, which no schematic device
matches. Each merged line is therefore tied to the fingers it stands for: per
model, L, gate, bulk and pair of channel nodes, the total W times M must be
the same in both files.

The merged netlist is cleaned before it is written. Capacitors on nodes that
touch no device or port make the operating point singular, and capacitors of
value 0, which ``cthresh 0`` writes, only add lines, so both are dropped and
counted. The substitutions of the pad spec then apply by model and layout
size: for gpiov2 the two clamps of esd_nfet_g5v0d10v5 at W = 5.57 um, which
lie below that model's only bin, become nfet_g5v0d10v5 of the same W and L.

Cache
-----

The extraction takes about 23 s on one core for gpiov2, so its .ext files are
cached in build/cache/extract-KEY/. The key is made of the name and contents
of every .mag the cell reads through its ``use`` lines, magic's version and
the extraction script, and not of the paths, so a copy of the kit in another
place finds the same entry. ext2spice and netgen run each time, in about 2 s.

Magic writes .ext files beside the .mag files unless the script sets
``extract path``, and it makes an empty cell of one it cannot read and goes
on. The step sets the path, replaces magic's search path with the layout's
folder and the pad spec's ``mag_path``, and fails on a cell that magic could
not read or a script that did not reach its end.

Choosing the netlist
--------------------

The pad spec's ``simulate`` is ``layout`` where a ``layout`` is given, and
``netlist`` otherwise. With ``layout`` every deck includes the extraction,
and the kit median's bound for an extraction, 10%, applies once the playback
bench exists. ``simulate netlist`` keeps the kit's netlist as the simulated
circuit, with the bound of 25% for a plain netlist, and the netlist step still
extracts and compares the layout where one is given.

gpiov2's own netlist misses that bound. It is 25 to 27% off the kit's tables
at tt, with the load index taken less PAD's pin capacitance, in the two probes
of DM = 110 (OUT to PAD, 16 to 24 points) that "copadscan architecture" gives
under "Playback bench". The tables that gpiov2 writes with ``simulate
netlist`` therefore fail the kit median until the decks simulate the
extraction.

Solver and time
---------------

The decks of the sensitiser and the I-V step use KLU, which on the kit's
netlist is fast. On the extraction its operating points fail. One tt vector
sweep deck of the sensitiser, run alone with KLU on the extraction, was
stopped by a 15-minute limit in its first point, with dynamic gmin, true gmin
and source stepping failed and ngspice's transient operating point under
way. Without ``noopiter``, and with the capacitors taken out, it ended the
same way. The Sparse solver solves those operating points, but slowly:

============================================ =========== ===============
Decks (ngspice seconds)                      Kit netlist Extraction,
                                             with KLU    with Sparse
============================================ =========== ===============
33 hold transients of the sensitiser, 3      850         3069
corners
18 vector sweeps of the sensitiser, 3        1321        4876
corners
one vector sweep at tt, 101 points, alone    47 to 91    224
the same sweep, capacitors taken out         -           167
============================================ =========== ===============

The kit netlist's figures are the deck times of the committed report. The
extraction's are from a sample flow and single runs of 2026-12-21 on the
working tree of this change, with other runs on the machine at the same time.
At 3.7 times the kit netlist's cost for the whole sensitiser, the CI sample
would run far past its 60 minutes on 2 cores, so gpiov2 simulates the kit's
netlist until the decks are made cheaper on the extraction. signoff/pending
holds that item.

Checks
------

signoff cannot match the pad's layout to its schematic on either of its own
routes, which signoff/pending records in a row whose reason starts with
'tool:'. netgen's comparison in the netlist step stands in for that match.

Probe
-----

The netlist step on gpiov2, run on the working tree of this change with an
empty cache, took 40.1 s, of which magic's extraction took about 23 s and
ext2spice and netgen about 2 s. With the .ext files in the cache it took
15.9 s. It found:

=========================================== =========
Figure                                      gpiov2
=========================================== =========
.mag files the cell reads                   531
magic's feedback errors                     15
ext2spice's "no such node" warnings         4
devices in the merged netlist               1208
capacitors kept                             7163
capacitors on nodes without a device        125
capacitors of value 0                       3552
groups of parallel fingers tied by W times M 1205
devices and nets matched by netgen, a side  1200, 726
property differences, all declared          192
=========================================== =========

The 192 differences are the two clamps' W, 72 metal 2 option tokens, 112
metal 1 option tokens and the three shorts of the hold-disable block, each
of which differs in W and L. magic's 15 feedback errors are overlaps of
metal 1 with resistor metal in the receiver's local ESD cell, of pwell with
nwell along the pad's left edge, and one node whose name the extractor could
not find in the output path. ext2spice's four warnings are merge lines of
the output path that name subcell nodes which do not exist, and netgen finds
no open net after them.

The sensitiser, run on the extraction at every corner in the same sample
flow, found the same twelve drive modes as on the kit's netlist, with no
polarity, mode or input mismatch. The strong drivers' typical strengths
moved as follows (Ohm):

====== ============== ============== ================ ================
Corner R_up, netlist  R_up, layout   R_down, netlist  R_down, layout
====== ============== ============== ================ ================
tt     55.86          60.02          23.61            22.91
ss     73.41          78.87          31.56            30.65
ff     32.12          34.08          15.89            15.44
====== ============== ============== ================ ================

The pull-up is about 7% weaker on the extraction and the pull-down about 3%
stronger. The I-V and V-t steps were not run on the extraction.

Kit timing
----------

doc/probes/kit_timing.tcl runs our transistor decks on the extraction against
the OUT to PAD tables of the kit's tt Liberty, at the smallest input
transition and every load index: DM = 110 on its combinational arc (rise and
fall) and DM = 100 on its three_state_enable_fall arc, each transient a
capacitor at PAD. Its run of 2026-12-21 on the sample build of the extraction
above (42 decks, output in doc/probes/kit_timing.out) gave:

=============================== ============= ============= ============
Load                            DM = 110      DM = 100      Both modes
=============================== ============= ============= ============
the table's index               6.6%          9.9%          7.8%
the index less PAD's 1.117 pF   2.5%          3.8%          3.3%
=============================== ============= ============= ============

Each figure is the median absolute error over delays and transitions (28
points for DM = 110, 14 for DM = 100). The load indices start at 1.127 pF,
which suggests that they hold PAD's own pin capacitance, 1.117 pF, which the
extraction models already. We have not settled which reading the kit means.
The worst points are the fall transitions at the smallest loads, +29.3% at
the index and +17.9% with the pin capacitance taken off. This is a
measurement ahead of the playback bench, not a gate.

