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

``bin/copadscan sensitise PADSPEC`` runs two ngspice sessions per corner. Each
loads the prepared netlist once, with the corner's model lines and
temperature, and holds the pad with an ideal source at VDDIO/2. The current
out of the pad into that source classifies the pad.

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
The pad current is averaged over the last 50 ns of a 300 ns run.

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
than one.

Vectors
~~~~~~~

The drive pins are OUT and the cone pins named in the ``when`` conditions of
the OUT to PAD arcs (for gpiov2: OUT, OE_N, DM[2:0] and SLOW). The .op session
runs:

* every combination of the drive pins, 64 for gpiov2, with the pad at VDDIO/2;
* the input state of every setting of the mode pins (drive pins other than OUT
  and the enable) with the driver off, from IN with the pad at 0 and at VDDIO;
  the input is active when IN is below 10% of VCCHIB at 0 and above 90% at
  VDDIO;
* each remaining cone pin, neither a drive pin nor a hold nor an enable,
  flipped alone from every mode setting with OUT high and the enable on.

A flip that changes the pad state, or a drive strength by more than 1%, is
listed in the report as ``flip_changes``. It is not counted as a mode
mismatch, because the pins of the analog mux are not drive modes of the
Liberty's arcs.

Results
-------

Rows with the same pad state, input state and strength within 1% at every
corner are equivalent. Pairs of equivalent rows that differ in one pin are
merged, with that pin shown as ``x``, until no pair merges. Each merged row
keeps its least and greatest strength, so that a chain of merges cannot drift
further than 1%.

A drive mode is a setting of the mode pins under which OUT moves the pad
between two states at every corner while the enable is on. Its Model_type
follows from the two states and the input state, its Polarity from the order
of the states under OUT, and its Enable from the enable's driving level.

.. list-table::
   :header-rows: 1

   * - Figure
     - Counts, at each corner
   * - polarity_mismatches
     - an IBIS enable other than the Liberty's three_state pin, and each mode
       whose Enable or Polarity differs from three_state and function of PAD
   * - mode_mismatches
     - each mode setting found by simulation but named by no arc, each named
       but not found, and each setting that drives at some corners only

The step writes build/PAD/CORNER/ with the vectors, holds and figures of that
corner, and build/PAD/sensitisation.tsv and modes.tsv over all columns. A run
of some corners only, such as ``--corner tt``, writes the corner folders and
leaves the table and modes as they were.
``bin/copadscan report PADSPEC`` writes the report with the step times, and
copies it and the table to reports/.
