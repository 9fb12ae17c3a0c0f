Design review
=============

The plan was reviewed before any design work, against the requirements alone. Each finding below was shown by a
concrete case. The table keeps the failing case, its severity, the fix taken into the design and the test or run
that covers it in this project. Where a run is named, its record is in ``runs/`` or it is part of ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run here
   * - R1
     - Phase margin under 55 degrees at ff_cold with a 3 MHz unity-gain frequency, a second pole at 2.5 times it,
       a large NMOS mirror load and the bcs Miller capacitor 10 % smaller against a fixed 10 pF.
     - high
     - Unity-gain frequency near 2 MHz, second pole at 3.5 times or more, mirror pole at 4 times or more,
       capacitor corners counted.
     - Stability bench at every corner (phase_margin row), and settling bench at every corner (settle row). Pole
       budget in ``doc/notes/buffer-pole-budget.md``: the output pole is at 6.6 times the unity-gain frequency, but
       the mirror pole is at 2.1 times, short of the 4 times of the fix, and the margin still holds at every corner.
   * - R2
     - Systematic offset of several millivolts when the second stage runs far denser than the first-stage load.
     - high
     - Second stage at the load's current density, first-stage gain of 50 dB or more.
     - Buffer bench at every corner with mismatch (offset row). Nominal run without mismatch printing the systematic
       offset, recorded in ``runs/buffer_offset.md``.
   * - R3
     - A start-up row that passes a dead bias, because VOUT sits at 0 V and is settled at once.
     - high
     - Start-up at code 192, and VOUT must settle to a level within 7 mV of code x VREF/256.
     - Start-up bench at every corner with both ramps (startup row). Run with the start-up path removed in a copy,
       recorded in ``runs/startup_removed.md``. Tests of ``measure/startup.py`` with a dead output.
   * - R4
     - Kind models runs no DRC, LVS or extraction, so a drawn array would never be checked.
     - high
     - The drawn array gets its own configuration of kind analog.
     - ``signoff/ladder.toml``: DRC, LVS, extraction and the tap_inl row of the drawn array at its three corners
       with 12 samples, and the planted layout fault ``tests/faults/ladder_narrow_unit.patch``, which LVS must
       catch. Recorded in ``runs/array.md``.
   * - R5
     - The loop could not be opened because the buffer closed VOUT to its inverting input inside the cell.
     - high
     - The buffer has an INN port and the top level closes the loop.
     - Stability bench with its loop probe between VOUT and INN, and the planted Miller-capacitor fault
       (``tests/faults/miller_wrong_node.patch``), which must fail the phase_margin row.
   * - R6
     - The model misses near code 0, where the output device is in triode and VOUT stays a few millivolts up.
     - high
     - The model takes the buffer's DC transfer curve as a table.
     - The model bench (``model/bench.py``) simulates the whole DAC on transistors at every code and holds the
       model to it on the model row. Code 0 comes from the staircase's operating point and codes 1 to 7 are held
       20 to 40 us, because the output settles slowly near ground
       (``doc/notes/model-staircase-low-codes.md``). ``tests/test_dac_model.py`` gives the model a buffer curve
       that flattens near ground and checks codes 0 and 1 against it.
   * - R7
     - A failed operating point silently becomes a 10 us transient operating point.
     - medium
     - Every bench starts its ``.control`` block with ``optran 1 1 1 0 1u 0``, which turns the fallback off. The
       same line in the ``.spiceinit`` did not turn it off in ngspice 45.
     - ``tests/test_op_fallback.py``: a deck with no DC solution passes under ngspice's defaults and fails under the
       project's prologue, and every bench carries the prologue.
   * - R8
     - A single fine unit 10 % off moves the INL by less than 0.1 LSB and would not be caught.
     - medium
     - Plant one whole fine string drawn 10 % long instead.
     - ``[[fault]]`` slim_string in ``signoff/ladder.toml``: every unit of fine string 7 drawn 3.64 um wide, about
       10 % of the string's resistance, which gave a tap INL of 0.75 to 0.84 LSB at tt over 12 samples. It is
       aimed at the array's own tap_inl row, because a fault reruns its row at every corner and the whole DAC's
       inl row costs about 35 s of CPU a sample. The same taps feed the linearity bench and the model.
   * - R9
     - The ladder listed T0 and VREFL as ports of one node.
     - low
     - T0 left the ladder's ports, and the top level ties the tree's T0 to VREFL.
     - ``circuits/leyladder.spice`` and the ladder's port list, run in every bench that includes the top level,
       and LVS of the drawn array in ``signoff/ladder.toml``, which matches 258 ports.
   * - R10
     - Slewing budgeted at the typical current, while the bias gives about 0.6 times it at ss_cold.
     - low
     - Slewing budgeted at 1 V/us at ss_cold.
     - Settling bench at every corner (settle row).
   * - R11
     - The INL items added to 0.26 LSB, above the 0.25 LSB stretch bar.
     - low
     - Buffer item 0.06 LSB, gradient 0.02 LSB, total 0.23 LSB.
     - Linearity bench at every corner with mismatch (inl and inl_stretch rows), on the extracted array. The
       gradient item is checked on the drawn placement by ``make gradient`` (``runs/gradient.md``).
   * - R12
     - The same twelve mismatch draws are used at each of the four corners.
     - low
     - Stated in the plan, and the yield estimate on the model gives the statistics.
     - ``make yield`` (``runs/yield.md``): 2,000 samples on the model at every corner, and the 12 transistor
       samples at every corner against it. 200 samples of the array alone show that the twelve seeds explain the
       spread of the whole-DAC samples.
   * - R13
     - A 150 um² pair with a low-VGS NMOS load gives an offset sigma near 0.95 mV, above the 0.6 mV wanted.
     - low
     - A sigma of 0.8 mV is budgeted and follows from the load chosen.
     - Buffer bench with mismatch (offset row), and the twelve-sample offset run in ``runs/buffer_offset.md``.
   * - R14
     - The CPU figure of the linearity sweep came from a probe with the string unpowered.
     - low
     - The probe was run again with the string powered.
     - CPU time of the linearity bench, recorded in ``runs/linearity.md``. A sweep of the whole top level took
       1.6 to 2.2 s a code in gmin stepping, so the bench is split as the N2 entry says.

Review of the first cut
-----------------------

The first cut (release 0.1) was reviewed against the requirements once it had landed. The findings N1 to N5 follow,
in the same form. Findings N3 to N5 belong to the model and the datasheet of release 0.3.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run here
   * - N1
     - Series metal in the fine strings was invisible to every bench, and a crossover strap of one string could
       differ from another's by about 20 ohm, worth 0.11 to 0.13 LSB of INL.
     - medium
     - Every fine string and every coarse resistor carries the same series metal and cut count by construction.
       The layout script computes each one's metal from its geometry and the kit's sheet and cut resistance, prints
       the spread and refuses a spread of 2 ohm or more. The array's wire resistance is extracted (parasitics
       "rc") into every bench.
     - ``tests/test_layout_straps.py`` plants one long strap in a copy of the placement and sees the spread exceed
       2 ohm. The spread of the drawn array (0 ohm) and the tap INL and DNL of the extracted array are recorded in
       ``runs/array.md``. Extraction showed the crossover metal in one step of every string, a DNL of 0.148 LSB,
       now split over two steps (``doc/notes/layout-crossover-step.md``).
   * - N2
     - The linearity bench drove the switch gates and the buffer input from bench sources, so bench sources stood
       between blocks.
     - medium
     - The code pins, through a source resistance, drive the drivers and the tree in one DC sweep, and the buffer's
       own DC transfer curve, swept in the same deck, gives VOUT at each code's tree output. At DC this equals the
       whole circuit, because the buffer's input is a MOS gate.
     - The linearity bench itself, at every corner with mismatch. Its agreement with the whole top level, solved
       alone at single codes at every corner, and its CPU time a sample are recorded in ``runs/linearity.md``
       (``make linearity-check``), and the attempts in ``doc/notes/linearity-split-drivers.md``.
   * - N3
     - No row covers the glitch at the 127 to 128 carry, which reaches several millivolts at ff_cold.
     - low
     - The datasheet gives the carry glitch and its time to settle to 2.3 mV at every corner.
     - ``make carry`` (``runs/carry.md``) at every corner on the extracted array, quoted in ``doc/datasheet.md``.
   * - N4
     - Some model tests pass on a wrong model.
     - low
     - Add the reference document's off-diagonal cells of the 4 + 6 string, a coarse resolution other than 4 bits
       and a known-answer test of the endpoint fit.
     - ``tests/test_variance.py``: both off-diagonal cells of the reference document's INL table of the 4 + 6 string, 3 + 5, 5 + 3 and 4 + 6 strings against a
       Monte Carlo and a value derived by hand, and a known-answer endpoint fit. Each fails on a patched copy of
       the model with 16 written for 2^n1, a fit through the wrong taps, a doubled term or x and z swapped.
   * - N5
     - One area factor quoted without its case misleads, because the reference document's gain depends on the
       allocation it is compared with.
     - low
     - The datasheet gives the area factor of each named allocation, from the model, beside the reference
       document's own figures.
     - ``make area`` (``runs/area.md``), quoted case by case in ``doc/datasheet.md``. With the endpoint fit over
       codes 32 to 255 the large, low-value coarse array needs 1.80 times the area of the chosen design (1.66
       times without the fit), and the small one 7.42 times.

Review of release 0.3
---------------------

Release 0.3 was run again from a clean clone, tried from an empty Python environment and read against its records.
The findings N6 to N11 follow. No binding row was at risk.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run here
   * - N6
     - The tree's path resistance was recorded at ss_cold (18.6 kohm at code 255) and called the worst, while
       ss_hot gives 37.5 kohm (4.7 kohm a switch); the unit's comment gave 1.9 kohm, and the buffer bench sat
       behind 20 kohm.
     - medium
     - ``make tree-ron`` gives the path at every corner and at ff, 3.6 V and 125 C; the unit's comment gives the
       ss_hot figure; the buffer bench's input sits behind the worst path plus the selected tap's own resistance
       (41.9 kohm at code 168, ss_hot).
     - ``runs/tree.md``; the tree's own DC row ``tree_error`` at every corner in ``signoff/tree.toml``.
   * - N7
     - The records quoted 11.7 ohm of series metal a fine string, while the benches simulate about 57 ohm port
       to port, most of it in the rppd contacts.
     - low
     - ``layout/ladder.py`` prints contacts, metal and total for every fine string and coarse resistor.
     - ``tests/test_array_resistance.py`` compares the script's totals with the extracted netlist's resistance,
       tap to tap, within 1 ohm; the totals are in ``runs/array.md``.
   * - N8
     - The model row was met by replaying the buffer's own DC sweep as a spline.
     - medium
     - The model of the whole DAC is one of equations: the string solved from its resistances, the buffer as
       offset, closed-loop gain and a triode output floor, each number from the block simulations at the same
       corner. The table model stays beside it as a cross-check.
     - The model bench prints both errors; the model row judges the equation model (``tests/test_dac_model.py``,
       ``runs/model_bench.md``).
   * - N9
     - The settling at tt was 0.375 us in the settling bench and 0.416 us in the model bench's staircase, and
       nothing said why.
     - low
     - Each settling figure names its bench, its drive and its window, and the datasheet says why the two differ.
     - The datasheet's settling rows.
   * - N10
     - The tap resistance function passed every test with its coarse resistor halved.
     - low
     - A known-answer test of a string of equal units.
     - ``tests/test_variance.py``.
   * - N11
     - Two blocks of 300 offset seeds gave 0.806 and 0.702 mV, and the record quoted the first alone.
     - low
     - The offset sigma is quoted from 600 samples with its standard error.
     - ``runs/buffer_offset.md``: 0.795 ± 0.023 mV over seeds 1 to 600 at tt, schematic. Seeds 301 to 600 of
       the present bench give 0.785 mV, not 0.702 mV; the seeds behind the second figure were not found.

Review of the plan for the drawn blocks
---------------------------------------

The plan for drawing the tree, the drivers, the buffer, the bias and the whole macro was reviewed in the same way.
P1, P2 and P4 are covered by the releases that draw the buffer and the macro.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run here
   * - P1
     - Drawing the buffer disarms both planted circuit faults of the whole DAC, because their patches change the
       buffer's netlist while every bench would simulate the unchanged extraction.
     - high
     - The mirror fault gains ``build = "make layout"``; the Miller fault becomes a patch of the buffer's layout
       script.
     - Release 0.6: both patches also carry ``build = "make layout"``, and the Miller fault patches the netlist and
       the buffer's layout script alike, since signoff extracts no layout that fails to match its schematic
       (``doc/notes/layout-faults-reach-the-benches.md``). Both are caught in ``signoff run`` of the whole DAC with
       the buffer extracted (``runs/release.md``).
   * - P2
     - The macro's LVS cannot use the benches' top level, which holds estimated route capacitors, and a second top
       level written by hand could drift from it.
     - high
     - ``circuits/generate_top.py`` writes a bare view for LVS and the loaded view from one list of instances, with a
       test that their instance lines are identical.
     - Release 0.7, with the macro.
   * - P3
     - The tree's settling cannot be judged alone, because with the buffer present the tree output settles only as
       fast as the buffer's input pair.
     - high
     - The tree's own row is its DC accuracy with the buffer and bias as its load; its settling is judged by the
       whole DAC's settling row with the tree extracted.
     - ``tree_error`` in ``signoff/tree.toml`` (``benches/treedc.sp``); ``settle`` in ``signoff/leyladder.toml``
       with the tree and drivers extracted.
   * - P4
     - A 99.99 % offset yield cannot be shown with 2,000 model samples.
     - medium
     - Judge the yield from the Gaussian tail of each corner's mean and sigma, confirmed with 30,000 model samples.
     - Release 0.5, in ``runs/yield.md``.
   * - P5
     - ``make sim`` under 10 minutes on 2 cores cannot be reached by splitting the staircase alone.
     - medium
     - Run the benches side by side, split the model bench's staircase into pieces, look at the linearity bench
       first, and aim at 15 minutes on 2 cores. The DC decks now run without the extracted capacitors and the
       tree sweep without gmin stepping. Release 0.4 still missed 15 minutes by up to a minute; release 0.5
       took 13 min 49 s and 14 min 24 s on 2 cores, and ``make-sim-2-cores`` has left ``signoff/pending``.
     - The timed ``make sim`` in the README and its three attempts in ``doc/notes/make-sim-2-cores.md``.
   * - P6
     - A tree with its 256 inputs on one edge in code order is 280 um wide or more and needs 64 to 128 tracks of
       fan-out, so the macro's budget of added block areas would not hold as a bounding box.
     - medium
     - The floorplan is drawn first (``layout/floorplan.py``, ``doc/plots/floorplan.png``). Levels 0 to 2 sit beside
       the array in two columns, one group of eight inputs at the end of each row, facing the taps; levels 3 to 7
       sit outside the left column, and only 16 routes cross under the array.
     - The floorplan's table in the README (macro about 59,600 um² as a bounding box with the buffer and bias at
       their budgets); the macro's own area in release 0.7.

The lesser points: the project's LU.b and wide-metal script runs on every drawn GDS (``make layout-rules``); every
cell name in the tree's and the drivers' GDS begins with its block's name (``tests/test_tree_layout.py``); the
second-stage source ratio (N20) and the model's device names belong to release 0.6, where the yield script reads the
buffer's pair and load from node voltages and copies of the devices at them, and the macro's route loads to release 0.7.

Review of release 0.4
---------------------

Release 0.4 was run again from a clean clone and read against its records, with the drawn tree read back from its
GDS and the model of equations perturbed term by term. No binding row was at risk. N12 to N15 follow.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run here
   * - N12
     - The model's tests passed with the offset taken at the tap rather than at the buffer input (every offset test
       had an ideal tree), and with a slewing step that ends inside its tolerance, a step smaller than the tolerance
       or the step response before its edge answered wrongly.
     - low
     - A test for each behaviour. The model already answered each one correctly.
     - ``tests/test_dac_model.py``. Each new test fails on a copy of the model patched with the wrong behaviour it
       names.
   * - N13
     - Half of the codes never switched in a dynamic bench: the settling step and the carry stay in the tree's left
       column, while the right column's level-2 nodes run around the array with 67 to 116 fF each.
     - low
     - The carry run adds the steps 71 to 72 (into the right column, onto a crossover tap), 7 to 8 (the same near
       ground) and 15 to 16 (between right-column groups, onto a coarse junction), each up and back.
     - ``make carry`` (``runs/carry.md``): peak, overshoot, settling and area of every edge at every corner, the
       worst of each step in ``doc/datasheet.md``; ``tests/test_carry_decks.py``.
   * - N14
     - The tree's loaded view carried 80 fF a gate line where the extraction gives 99 to 145 fF on B0 to B2 and
       their complements, 3.5 fF on the right column's level-2 nodes against 67 to 116 fF, and 5 to 10 times the
       extracted load on levels 3 to 6.
     - low
     - The loaded view takes each net's load from the tree's extraction (``make tree-loads``), citing its run. The
       README's schematic column comes from ``make schematic-run`` with that view.
     - ``tests/test_tree_views.py`` (the same switches in both views, every load from the committed table,
       known-answer sums); ``runs/tree.md``.
   * - N15
     - The README did not say that the model's string reproduces the simulated taps by construction, gave the
       groups' offset from their rows as up to 16 um, and the floorplan placed the crossover taps in the middle
       channel.
     - low
     - The README says so and gives 16.35 um as measured on the drawn layouts; the floorplan's caption places the
       crossover taps on their straps, 11 to 54 um above the array's centre.
     - The README and ``doc/plots/floorplan.png`` (``make floorplan`` prints both figures).
   * - N16
     - The whole DAC's run grew from 72 to 88 CPU minutes with the tree extracted, and the buffer's extraction and
       the macro's configuration will add more, so ``make test`` stays inside 30 minutes on 8 cores only if each
       release keeps its cost in view.
     - medium
     - ``make test`` runs the configurations side by side, each with every core, and the DC benches run without the
       capacitors that they do not need. Each release records ``make test``'s wall time and CPU on 8 cores and on
       2 cores in the README.
     - The README's table of run times.
   * - N17
     - ``make sim`` on 8 cores spent most of its time in the linearity bench's 12 samples on one core while the
       other benches had ended and seven cores sat idle.
     - low
     - ``make sim`` starts the benches longest first and gives each the cores that are free when it starts: the model
       bench two thirds of them, a bench with mismatch samples every free core.
     - The README's table of run times (``make sim`` on 8 cores) and ``tests/test_results.py``.

Review of the plan for the power-down mode
------------------------------------------

The power-down mode and the work of releases 0.5 to 0.7 were reviewed in the same way before release 0.5, with one
probe of the schematic bias and buffer with the proposed switches at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run here
   * - P7
     - Power-down switches that hold the bias loop off fight the start-up path: its sense node rises and its
       pull-downs drag VBP and VBPC against the PMOS switches, about 620 uA from VDD at tt with EN low.
     - high
     - The start-up chain is cut (PMOS switch, gate ENB) and its sense node held at VSS (NMOS switch, gate ENB). The
       cut sits at the chain's sense end, not at VDD, because a chain cut at VDD sagged to about 1.4 V in power-down
       and its step back up stopped ngspice at ss_hot when EN rose (``doc/notes/powerdown-chain-cut.md``).
     - Power-down bench (``benches/powerdown.sp``) at every corner, rows powerdown_current_typ and
       powerdown_current, recorded in ``runs/powerdown.md``.
   * - P8
     - A wake time taken as VOUT staying within 2.3 mV of its final level reads a DAC that never wakes as woken at
       once.
     - high
     - The wake bench prints its time only when the final level lies within 7 mV of code x VREFH / 256. The planted
       fault gates the sense node's clamp from ENI in place of ENB.
     - Wake bench (``benches/wake.sp``, ``measure/wake.py``) at every corner, rows wake, wake_level and fall;
       ``tests/test_wake_measure.py``, in which a flat trace at 0 V gives no wake time and a level error of the
       whole level; the fault ``tests/faults/wake_clamp_wrong_line.patch``, which since release 0.6 patches the
       bias's netlist and its layout script alike, with ``build = "make layout"``. The fault is judged
       on ``spec:wake_level``, because signoff counts a row left without a figure as a crash and not as a catch
       (``doc/notes/wake-fault-no-figure.md``). Recorded in ``runs/powerdown.md``.
   * - P9
     - The enable's inverter had no block that a configuration lists or the macro places, and neither the bias nor
       the buffer had a port for the enable.
     - medium
     - Two inverters in the bias (EN to ENB to ENI); bias ports VDD VSS EN VBP VBPC ENB, and ENB added to the
       buffer. Every bench ties EN to VDD, through the top level's pin where it holds the top level.
     - Every bench of ``signoff/leyladder.toml``; LVS of the drawn bias and buffer in ``signoff/buffer.toml``.

The lesser points: the switches hang on the two inverters, not on the pin, and the wake bench
runs one case with EN driven at 3.0 V on a 3.6 V supply; the wake bench prints VOUT's peak after EN rises, which reached 1.25 V above the level at code 32 until the buffer lifted its first stage's output at wake and let it down through a 0.2 us RC (``doc/notes/wake-peak.md``); the VOUT
pull-down is weak (a time constant of 0.31 to 0.86 us over the corners), and the first stage's output stays within
a few millivolts of VSS as VOUT falls (``runs/powerdown.md``). The configurations run side by side in ``make test`` (N16).
The buffer's larger area is placed in release 0.6 (N21), and the load's area against its pole is recorded with the
buffer's resizing (``doc/notes/buffer-offset-margin.md``).

Findings of release 0.6
-----------------------

Drawing the buffer and bias and putting their extractions into every bench met the failures N18 to N21. No binding
row was at risk.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run here
   * - N18
     - With the extracted buffer, KLU found no operating point in the loop bench and the whole DAC's stability bench,
       and later in one mismatch sample of the buffer bench under the planted mirror fault, although Sparse solved
       the same decks.
     - high
     - The whole DAC's configuration runs KLU with a relative pivot threshold of 0.01 in place of 0.001. The buffer
       bench and the buffer's own configuration, which hold no resistor array, run on Sparse.
     - ``doc/notes/extracted-buffer-klu-pivot.md``; every bench of the release run, and the mirror fault's 48 buffer
       runs.
   * - N19
     - signoff extracts no layout that fails to match its schematic, so a planted connection fault in a layout script
       alone would leave the whole DAC's benches with no extracted block, a crash and not a catch.
     - high
     - The Miller and wake faults patch the netlist and the layout script alike; each script refuses a netlist whose
       nets differ from those it draws. The buffer's own configuration keeps a fault in its layout script alone,
       caught by LVS.
     - ``doc/notes/layout-faults-reach-the-benches.md``; the faults of ``signoff/leyladder.toml`` and
       ``signoff/buffer.toml``.
   * - N20
     - The second-stage source was 27.5 tail units, which no array of whole units draws.
     - medium
     - 28 units of 6 um (56 uA in place of 55 uA).
     - ``doc/notes/second-stage-unit-array.md``: offset -0.2242 against -0.2255 mV and phase margin 70.94 against
       70.71 degrees at tt (schematic).
   * - N21
     - The drawn buffer is 62.4 um wide and 128.3 um tall, and the drawn bias 39.1 by 57.2 um, against budgets of 60 by
       60 and 30 by 40 um; with the bias turned under the buffer, the macro's estimated box is 60,036 um², 36 um² over
       the aim of 60,000 um².
     - low
     - Left to the macro in release 0.7. The pair's row sets the buffer's width, and dummies that share the row's end
       columns would take about 1 um (about 186 um² of the box) off it.
     - ``make floorplan``, the README's floorplan table.

   * - N22
     - Documented wake overshoot held only after 10 us low with 2 ns EN edges; shorter power-downs or a 10 us edge
       threw VOUT far above its level.
     - medium
     - Datasheet and README state the EN conditions.
     - Whole-DAC probes outside signoff.
