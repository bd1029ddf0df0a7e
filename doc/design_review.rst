Design review table
==================

The first nine cases below were found by reading the plan against the kit
files before design work began, and four more by reading the plan and the
specification later. Each row names the failing case, its severity, the fix
taken into the design, and the test or run that covers it.
Where that test belongs to a step that is not built yet, the row says which
step, and the item stands on signoff/pending until it is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Open-drain DM = 100 and open-source DM = 101 with fixtures to VSSIO. The
       open-drain falling waveforms run from 0 V to 0 V, the open-source
       release never settles through 1 MOhm and 50 pF, and the playback load
       parks the released pad at VDDIO/2.
     - Fixtures and the playback load by Model_type: open drain to VDDIO, open
       source to VSSIO. One coefficient solved by least squares.
       three_state_disable arcs left out of the kit median.
     - tests/vt.test vt-2.4 (open-drain loads all to VDDIO, open-source ones
       to VSSIO) and the V-t step's run of DM = 100 in the CI sample. The
       playback bench is not built yet.
   * - R2
     - high
     - ENABLE_H = 0 and OE_N = 1 both release the pad and both make it ignore OUT
       and DM. HLD_H_N = 0 leaves the level shifters as undriven cross-coupled
       pairs, so .op returns either state.
     - Each cone pin is classified by a write, flip and change transient. The
       IBIS enable is the one core-domain enable that is not a hold, and must
       equal the Liberty's three_state pin and polarity.
     - tests/sensitise.test 8.1 and 8.2 on the two-latch case netlist, and the
       polarity row of the sensitise bench at every corner.
   * - R3
     - high
     - DM = 111 at 50 pF has tau of about 275 ns. A fixed 40 ns window doubled four
       times never settles, and a 10 ps step over a long enough window costs an
       hour per corner.
     - Window of 8 tau from the mode's measured strength, one edge per
       transient, TMAX a two-thousandth of the window after the delay.
     - tests/vt.test vt-2.7 (the window of a weak fixture is 8 tau) and vt-3.3
       (one transient with TMAX a two-thousandth of the window). DM = 111 has
       no I-V tables at any corner, so the V-t step does not run it and no
       run covers this path on gpiov2.
   * - R4
     - high
     - The kit's tt, ss and ff sections use nominal resistors and capacitors, but
       the plan labelled min and max as high and low R and C. signoff corners
       with res = "high" would run the 85-square weak path about 11% slower
       than the tables.
     - R and C nominal in every column, no res or cap in the signoff corners,
       and the model include lists compared with signoff's header.
     - tests/corners.test (include lists of tt, ss and ff against the headers
       signoff left), and the sensitise bench, which compares the header
       signoff hands it with the flow's model lines at each corner.
   * - R5
     - high
     - Emitted jobs that keep no status and move nothing into the cache. A
       killed task leaves truncated outputs, and ngspice goes on after a failed
       .op inside a control block.
     - Emitted lines call bin/copadscan run-deck, the same code as the local
       pool. Steps read only build/cache. Tagged result lines, and any error or
       convergence message fails the run.
     - tests/spice.test: a garbled log, a missing tag, a non-zero exit, a run
       killed half-way, and a copied deck that hits the cache.
   * - R6
     - high
     - With both fixtures of an edge on one side, the end of a rising edge into
       the second load carries no pull-up current, and Ku at the end rests on
       two small differences.
     - The two fixtures of an edge pull toward opposite rails. Ku and Kd are
       held where the determinant falls under 1% of its largest value.
     - Playback bench, not built yet: a unit test of the Ku and Kd solver with a
       known answer.
   * - R7
     - high
     - Doubling the length of one of the 28 strong pull-down legs moves
       [Pulldown] by 3% at most, so the netlist fault could not fail.
     - Double L on the one transistor statement of the unit cell
       sky130_fd_io__com_pddrvr_unit_2_5, checked to fit a model bin.
     - The [[fault]] entry pulldown_length_doubled in signoff/copadscan.toml,
       whose build prints the measured shift of [Pulldown], and
       tests/faults.test (the copy changes one statement, all 28 legs take
       L = 1.2 um, and the device fits a bin).
   * - R8
     - medium
     - Recounted on 2 cores, the CI sample and benches passed 60 minutes.
     - The flow's playback step leaves CI, invariant benches read built files,
       fault builds remake only what the patch touches, and step times are
       logged.
     - .ci/run prints the time of each part, and the report lists the time of
       every step and deck.
   * - R9
     - medium
     - A phantom 0.25 mA between two clamp rows at mid-rail would cancel the weak
       pull and pass every whole-range figure.
     - Forced rows at 0 V and each VDDIO, and the window figure
       iv.window_error_pct against the mode's weakest drive current.
     - The iv bench's row iv_window at every corner, tests/iv.test iv-7 (a
       0.25 mA phantom passes error_pct and fails window_error_pct) and iv-8
       (forced rows of the reduction).

Second review
-------------

None of these four cases concerned a part that was built at the time, so each rule
below is part of the design of its step, and the case stands on
signoff/pending under design:case until the step is built and the case is a
test. The figures in
the cases were checked against our own runs where a run could show them. The
sensitiser run recorded in reports/sky130_fd_io__top_gpiov2.md gives
R_up = 4786 Ohm and R_down = 23.6 Ohm for DM = 010 at tt, so the falling ramp
of C2 spans about 34 mV (with R_down rounded to 50 Ohm) and the pad of C3 sits
at 0.51 VDDIO before the falling edge. For C4, a one-off .op run at tt, made
from the sensitiser's deck with OE_N high and not kept in the repository, held
the pad at 4.5 V and at 5.5 V and measured 0.22 A and 0.97 A into the upper
clamp, current that a [GND Clamp] column ending at 5.5 V would count twice.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - high
     - A mode that fails playback stays in the delivered .ibs file, because the
       writer runs before the playback bench and nothing writes the file again.
     - The writer's file is a draft. After playback the file is written again
       without the failing modes and corners, with the selector and [Notes]
       updated, and the misses go to signoff/pending.
     - IBIS writer and playback bench, not built yet.
   * - C2
     - high
     - [Ramp] is taken from the second load, which for push-pull models is on the
       rail the edge moves toward. For DM = 010 the falling ramp then spans only
       tens of millivolts, and the writer checks [Ramp] against the same
       waveforms.
     - For push-pull models, [Ramp] comes from its own transients with a
       resistor only, to VSSIO for the rising edge and to VDDIO for the falling
       edge, and is checked against those transients.
     - tests/vt.test vt-2.3 (the [Ramp] load of each push-pull edge is a
       resistor alone to the rail opposite its final state) and vt-6.1
       ([Ramp] of a rising and a falling waveform by hand). The writer's
       read-back of [Ramp] against its load's waveform waits for the IBIS
       writer.
   * - C3
     - high
     - With 3 R of the edge's own driver to VDDIO/2, the weak side of DM = 010 and
       011 holds the pad near mid-rail before the strong edge, so the edge never
       crosses 20% or 80%.
     - For both edges of a push-pull mode, the unseen load is three times the
       larger of R_up and R_down to VDDIO/2, with 15 pF.
     - Playback bench, not built yet.
   * - C4
     - medium
     - The [GND Clamp] columns share one voltage column that reaches the largest
       VDDIO. A column that holds the disabled sweep above its own VDDIO counts
       the upper clamp twice.
     - Above a column's own VDDIO, [GND Clamp] holds the constant
       I_disabled(VDDIO). The sum of both clamp tables is checked against the
       disabled sweep off the grid.
     - tests/iv.test iv-1 (the constant above each column's own VDDIO, and
       the sum of both clamp tables off the grid in every column), and the iv
       bench, which compares each clamp table with fresh points by its own
       definition.

Review of the changed plan
--------------------------

The plan changed after the first landing, and one more review read the
change with the landed code and the kit files. Its five cases and what
covers each are below. Case D2 concerns steps that are not built yet and
stands on signoff/pending under design:case.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - The Liberty's IN function (PAD&!INP_DIS) has no DM term, but the
       circuit switches the receiver off at DM = 000, so input_mismatches
       would count eight rows on a correct pad.
     - The pad spec names the settings outside the function, each with a
       reason, and those rows are held to the declared state.
     - tests/sensitise.test sensitise-11.2 and 11.3 (a declared and an
       undeclared off setting, each way round) and 11.5 (declarations without
       a reason or on an unknown pin fail), and the locked row input, which
       the sensitise bench holds at 0 at tt, ss and ff. The gpiov2 pad spec
       declares DM = 000 with ENABLE_H high, and ENABLE_VDDIO low, which the
       same runs showed to switch the receiver off as well.
   * - D2
     - high
     - The swapped-waveform fault touches only the writer, so V-t decks hit
       the cache and an endpoint figure from them would not change.
     - vt.endpoint_error_mv is computed from the written .ibs after the
       writer runs again.
     - V-t extractor and IBIS writer, not built yet.
   * - D3
     - high
     - A hash check in the iv bench would stop the netlist fault before it
       prints iv.error_pct, and a fault copy that reran I-V at every corner
       would cost about 18 CPU minutes.
     - The iv bench is an accuracy bench that reads the written tables,
       simulates signoff's netlist and checks no hash. The fault build reruns
       I-V at tt only.
     - The fault pulldown_length_doubled, caught by spec:iv_error, and
       tests/bench.test (the bench prepares the netlist signoff hands it, not
       the pad spec's).
   * - D4
     - medium
     - The budget costed ff at tt's rate and left out the from-zero checks and
       the fault's I-V rerun. A reset file sourced by its path would enter the
       cache key, so fault copies would miss the cache.
     - Budgets per corner from measured rates, and sourced files enter the key
       by content.
     - tests/spice.test spice-8 (sourced files by content, and a copied project
       that hits the cache), and the times .ci/run prints for each part.
   * - D5
     - medium
     - The hold transient reads only the pad current, so a held row's receiver
       state is whatever the previous vector left.
     - The hold transient steps the pad to 0 and to VDDIO to read IN, and held
       rows are left out of input_mismatches.
     - tests/sensitise.test sensitise-14.1, on the case netlist holdinput.sp
       (two latches and a third that keeps the receiver's mode pin): the held
       rows read IN as latched before the hold, and are listed, not counted.

Review of the V-t rules
-----------------------

The V-t rules were rewritten from a probe of our own transients before the
step was built, and one more review read the change. Its four cases and what
covers each are below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - high
     - With the swap planted in the V-t step, the step's own end-point check
       would leave both modes out, so the vt bench would fail on a missing
       table, as on any unrelated error, and not on value.
     - The step checks its tables in memory before it writes them, and the
       vt bench computes vt.endpoint_error_mv over every waveform table in the
       written files.
     - The fault waveforms_swapped, whose patch swaps the files after the
       step's own check and whose build prints the figure, caught by
       spec:vt_endpoint; tests/vt.test vt-12.1 (the figure against a hand
       calculation) and vt-12.2 (swapped tables miss by the swing).
   * - V2
     - high
     - A sample cut to fit the budget could keep only the open-drain mode,
       which has no [Pullup] and no Ku and Kd solve.
     - DM = 110 and DM = 100, both SLOW = 0, are the floor of the sample, and
       time comes out of the decks.
     - The pad spec's sample, and the CI times on 2 cores in the closing note
       of the V-t step.
   * - V3
     - high
     - A 10 ps step until the pad covers 98% of its swing stays fine through
       the slow tails, 10,000 points and more per transient.
     - The probe found the DM = 100 falling edge staged, 60 to 110 ns to its
       80% crossing, so even a fine step that ends there cost 170 to 350 s
       per transient, and it did not bring the runs within 2 mV of runs at
       10 ps throughout. The 10 ps step ends at the 80% crossing and 8 tau of
       the load, after 2000 steps at most, truncation-error control runs the
       tail, and the window is settled by measurement.
     - The probe in doc/vt.rst, with the difference of each falling load at
       tt from a run at 10 ps throughout (a listed miss of the 2 mV aim on
       signoff/pending), and the transient times that the report lists.
   * - V4
     - medium
     - A typ I-V column left out made the V-t typ column NA, which IBIS allows
       only in min and max.
     - One rule for both steps: a column that misses is NA in min or max, an
       I-V column that is NA makes the same V-t column NA, and a mode whose
       typ column misses is left out whole.
     - tests/vt.test vt-8.4 and vt-8.5 (a mode without its min column, one
       whose typ column misses, and a V-t reason on a column the I-V step
       left out), and vt-8.7 (modes the I-V step left out are not run).

Review of the layout extraction
-------------------------------

The plan moves the flow from the kit's netlist to an extraction of the kit's
layout, and one more review read that plan. Its four cases and what covers
each are below, with X5, found later against the kit's tables.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - X1
     - high
     - A comparison by model, W, L and terminal classes cannot see which
       predriver drives a pull-down leg. 19 of the 28 legs reach their
       predriver through metal option tokens, and a short token moved to the
       other side changes the fingers on each predriver with every device and
       class unchanged.
     - netgen, under the kit's set-up with the loose tolerances set to 1%,
       compares the unmerged extraction with the schematic net by net, with
       only the declared differences of the pad spec.
     - tests/compare.test compare-5.3 (two pull-down legs' gates exchanged)
       and compare-5.5 (a short token made open) on copies of the pad's
       extraction, both failing and naming the nets, and compare-4.x on
       small cases.
   * - X2
     - high
     - The netlist fault's build runs the netlist step on the doubled copy,
       which would then be the file that signoff's netlist key hands every
       bench, so the tables and the iv bench would both see the fault and
       agree at tt.
     - Only the extraction of the kit's layout writes the file that signoff
       names. A pad spec that names another extraction has its netlist
       written beside that extraction, and the step keeps signoff's file.
     - Not built yet: the decks still simulate the kit's netlist, and the
       netlist fault on the extraction, whose build checks the handed file's
       hash, stands on signoff/pending.
   * - X3
     - medium
     - Aggressive merging joins parallel fingers of different W into one line
       of fractional M, which no schematic device matches, so a comparison on
       the merged file fails on the clean kit, and a declared exception would
       hide a real wrong width there.
     - The comparison runs on the unmerged extraction, and each merged line
       is tied to its fingers by total W times M.
     - tests/extract.test extract-5.1 (two widths merged into one line pass)
       and extract-5.2 (a dropped finger fails, naming its group).
   * - X4
     - medium
     - The coupling extraction sits at the head of every CI run.
     - The .ext files are cached by the contents of every .mag the cell
       reads, magic's version and the script.
     - tests/extract.test extract-2.1, 2.2 and 3.5, and the netlist step's
       time line in the CI log.
   * - X5
     - high
     - gpiov2's tables from the kit's netlist miss the kit median's bound for
       a plain netlist ("Layout extraction", section "Choosing the netlist").
     - The decks are to simulate the extraction.
     - Not built yet. design:part:playback stands on signoff/pending.
