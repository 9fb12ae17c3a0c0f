# leyladder

leyladder is an 8-bit dual-string reference DAC on IHP SG13G2. It sets the output voltage of a buck converter: a 1.2 V reference, fed through 10 ohms, drives a 256-tap resistor string, a binary tree of hv NMOS switches picks the tap that the code D[7:0] selects, and a unity-gain buffer drives the converter's error amplifier with 10 pF of load. One LSB is 1.2 V / 256 = 4.69 mV. Every device is an sg13_hv device, because the supply is 3.0 to 3.6 V.

The string uses the optimal allocation of area and impedance ("Optimal Area and Impedance Allocation for Dual-String DACs", sections II and III). The coarse share of the matching area, x, equals the impedance ratio z = (RC || RFS)/RC, and both are held small (x = z = 0.091): the coarse resistors are long rppd units at the minimum width of 0.5 um, and the fine strings carry most of the current.

```
 VREF 1.2 V ─ 10 ohm ─ VREFH ──┬─ coarse R15 ══ fine string 15 (16 units) ── T255..T240
                               │      ...                                       ...
                               └─ coarse R0  ══ fine string 0  (16 units) ── T15..T1
                       VREFL ──┘                                                 │ 255 taps, T0 = VREFL
 D[7:0] ─> drivers (16 hv inverters) ─> B, BN ─> tree (510 hv NMOS, 8 levels) ─> TREE_OUT
 bias (self-biased cascoded mirror, start-up) ─> VBP, VBPC ─> buffer
 TREE_OUT ─> buffer INP (PMOS pair, Miller) ─> VOUT ─> 10 pF, VOUT wired back to INN
```

The datasheet (doc/datasheet.md) presents the IP to a user: pins, operating conditions, electrical characteristics over the corners and samples, the model's agreement with the transistors, the yield, the carry glitch, the area against other allocations, and what was not measured.

## Results

Every row of the specification is met with every leaf block drawn and extracted into every bench that holds it: the resistor array, the switch tree and its drivers, and, from release 0.6, the buffer and its bias. Only the routes between blocks carry estimated loads, until the whole DAC is drawn as one macro. The worst value is over the corners tt, ss_hot, ss_cold and ff_cold, and over the 12 mismatch samples where a row has them. All four configurations, the array's, the tree's, the buffer's and the whole DAC's, ended in SIGNOFF PASS (runs/release.md).

- Extracted: `signoff run signoff/leyladder.toml` within `.ci/run` on a clean clone of commit d487140 with an empty HOME, started Sat Dec 26 01:45 UTC 2026, the array extracted from build/gds/ladder.gds with wire resistance and capacitance, the tree, drivers, buffer and bias from their GDS with capacitance. It ended in SIGNOFF PASS, with its three planted faults caught.
- Schematic: `make schematic-run`, started Sat Dec 26 02:09 UTC 2026 in the project's working tree with the circuits of d487140, the same run with the schematics of every leaf block. The tree's schematic is its loaded view, which carries each net's capacitance from the tree's extraction, lumped to VSS (`make tree-loads`, runs/tree.md): 30.5 to 144.7 fF on the gate lines, 66.7 to 116.5 fF on the right column's 16 level-2 nodes, 0.8 to 8.4 fF on every other inner node and the output, and 0.6 to 1.2 fF on the tap pins. The buffer and bias schematics carry no wire loads. Its configuration has another name, so it signs nothing off; it ran from 02:09 to 02:19 UTC on cores 2 to 7 beside `make test JOBS=2` on cores 0 and 1, and ended in SIGNOFF PASS, with its three planted faults caught.

| Row | Limit | Schematic, worst (where) | Extracted, worst (where) | Status |
|---|---|---|---|---|
| INL at VOUT, codes 32 to 255 | at most 0.5 LSB (stretch 0.25) | 0.105 LSB (ss_hot sample 4) | 0.085 LSB (ff_cold sample 4) | met, stretch met |
| DNL at VOUT | at most 0.25 LSB | 0.014 LSB (ss_hot sample 7) | 0.031 LSB (ff_cold sample 8) | met |
| smallest step (monotonic) | at least 0 LSB | 0.987 LSB (ss_hot sample 8) | 0.983 LSB (ff_cold sample 8) | met |
| buffer offset, untrimmed | at most 4.7 mV (stretch 2.3) | 0.73 mV (ss_hot sample 2) | 1.05 mV (ss_hot sample 6), buffer and bias alone | met, stretch met |
| settling, code 64 to 128 and back, to 2.3 mV into 10 pF (settling bench: code pins through 1 kohm with 2 ns edges, from the start of each code edge to within 2.3 mV of the level 3 us later) | at most 1.5 us | 0.42 us (ss_cold) | 0.46 us (ss_hot) | met |
| phase margin with 10 pF | at least 55 degrees | 65.9 degrees (ff_cold) | 65.1 degrees (ff_cold) | met |
| start-up after VDD ramps of 1 us and 100 us | at most 20 us | 0.77 us (ss_hot) | 0.50 us (ss_hot) | met |
| VDD plus reference current | at most 120 uA | 91.6 uA (tt) | 90.5 uA (tt) | met |
| whole DAC function at tt | at most 2 LSB | 0.088 LSB (tt) | 0.084 LSB (tt) | met |
| whole DAC function at every corner | at most 2 LSB | 0.107 LSB (ss_hot) | 0.103 LSB (ss_hot) | met |
| model against transistors, worst of 256 codes | at most 1 mV | 0.0146 mV (tt) | 0.0143 mV (tt, code 2) | met |
| VDD current with EN low, codes 32 and 255 (project's own) | at most 100 nA at tt, 1000 nA at every corner | 0.36 nA (tt), 4.2 nA (ss_hot) | 0.32 nA (tt), 4.3 nA (ss_hot) | met |
| wake, EN rising to VOUT within 2.3 mV of a level within 7 mV of code x VREFH / 256 (project's own) | at most 20 us | 1.28 us (ss_cold) | 1.31 us (ss_cold) | met |
| level 30 us after EN rises, against code x VREFH / 256 (project's own) | at most 7 mV | 0.50 mV (ss_hot) | 0.48 mV (ss_hot) | met |
| fall, EN falling to VOUT below 10 mV (project's own) | at most 5 us | 4.19 us (ss_hot) | 4.24 us (ss_hot) | met |

The buffer's own row, loop_pm, holds the drawn buffer and bias alone in unity gain behind the tree's eight switches and the string's highest tap resistance (16.71 kohm), with 10 pF of load and the input at 0.15, 0.6 and 1.2 V: the worst phase margin is 61.6 degrees at ff_cold, extracted, against at least 55 (`signoff run signoff/buffer.toml` in the same `.ci/run`, runs/loop.md and runs/release.md).

The two runs draw their mismatch over different netlists (the extracted array has its dummies and its own device order, and the extracted buffer holds each finger as a device with its own draw), so their INL and offset samples are not the same draws; the 600-sample offset runs give the same sigma on both (runs/buffer_offset.md). The DNL of the extracted array is higher because each fine string's crossover metal sits in its two middle steps (runs/array.md). The extracted netlist carries the kit's typical metal at every corner, with no temperature coefficient, so the metal at 125 C is not simulated; runs/array.md gives the estimate.

The linearity rows come from a bench in which the code pins drive the drivers and the tree, and the buffer's own transfer curve, swept in the same deck, gives VOUT at each code (doc/notes/linearity-split-drivers.md). The bench runs DC analyses alone, so it runs as a command (tools/dc_bench.py) on signoff's extracted netlist without its capacitors, which are open at DC and took half of each sweep's time in the matrix; the figures are the same to every printed digit (doc/notes/dc-benches-without-capacitors.md). The model bench's two DC block decks run the same way. `make linearity-check` compares it with the whole top level solved alone at single codes at every corner (runs/linearity.md). Three planted faults are run by `signoff run` on copies, each drawn again by `make layout` before its run: the Miller capacitor returned to the mirror node, in the buffer's netlist and layout script alike, fails the phase-margin row, the output side of the buffer's mirror load drawn at half its length fails the offset row, and the start-up sense node's clamp gated from the wrong line, in the bias's netlist and layout script alike, which leaves the DAC dead after EN rises, fails the wake level row (the wake row itself is left without a figure, which signoff counts as a crash and not a catch, doc/notes/wake-fault-no-figure.md). A connection fault in a layout script alone would not reach the benches, because signoff extracts no layout that fails to match its schematic (doc/notes/layout-faults-reach-the-benches.md). The mirror fault also moves a figure that the model takes: with the buffer drawn from the patched netlist and extracted, the model's offset goes from -0.23 mV to +44.6 mV (`make model-fault`, Dec 26 02:05 UTC, runs/model_fault.md).

The model row holds the Python model (model/dac.py) to the whole DAC on transistors over all 256 codes at tt. The model is one of numbers and equations, each number from block simulations at the same corner: the string solved from its resistances, the tree's path and leakage, and the buffer as an offset, a closed-loop gain and an output floor near ground, where its output device sinks the second-stage current in triode. The worst difference is 0.0143 mV at code 2, and 0.0063 mV over codes 32 to 255, in the extracted release run. Note that the string's resistances are read from two operating points of the simulated string itself (its taps with the reference alone and with test currents pushed into them), so the model's string reproduces the string's simulated taps by construction. The agreement over codes 32 to 255 therefore tests the tree and buffer terms of the model, not its string. The earlier model, with the buffer as a table of its own DC sweep, stays beside it as a cross-check and misses by 0.0172 mV (code 1); the model bench prints both. The datasheet gives the model's INL, offset and settling beside the transistors'. At the eight corner crossings that the supply and temperature ranges allow (`make crossings`, schematic, no mismatch), every row that `signoff sim` judged held, and the linearity and offset rows, which are judged only over mismatch samples, gave nominal figures far inside their limits; the supply current, a row stated at typical only, reached 121 to 125 uA at 125 C with bcs resistors (runs/crossings.md). With the resized buffer, the stability, settling, supply and buffer benches were run again at every crossing on the schematics of release 0.5: the phase margin stays at or above 63.6 degrees and the settling within 0.454 us. The supply bench stopped with a time step too small at two cold crossings, whose tree is its schematic without wire loads, and ran at both with the tree's loaded view; the start-up, wake, power-down, linearity, function and model benches were not run again at the crossings, and the crossings were not run with the buffer and bias extracted.

### Buffer offset and power-down

The buffer's input pair is 112 by 5.6 um a device and each side of its mirror load is two 12 by 7 um devices in series, so the offset's random sigma fell from 0.795 ± 0.023 mV (release 0.4) to 0.455 ± 0.013 mV on the schematic, and is 0.456 ± 0.013 mV with the buffer and bias extracted (600 samples at tt each, runs/buffer_offset.md), while the mirror's pole stays near 2.8 MHz. A 14.6 kohm zero resistor pays back the phase that the lower mirror pole takes. On the model, fed by the extracted blocks, the offset's Gaussian tail at the 2.3 mV stretch bar gives a yield of 99.9985 % at ss_hot and more at the other corners, and none of 30,000 parts a corner misses (runs/yield.md). The systematic offset is -0.34 mV at ss_hot, above the plan's budget of 0.3 mV, and the tail counts it. The phase margin is at least 65.1 degrees at the corners with every leaf block extracted (63.6 degrees at the crossings, schematic). The settling is 0.46 us at ss_hot, extracted, against 0.43 us on the schematics and a limit of 1.5 us, so the extracted buffer takes it past the 0.45 us of the budget's linear part. doc/notes/buffer-offset-margin.md gives the three attempts of the resizing.

With EN low the bias holds its loop at zero current, its start-up chain is cut at its sense end and the sense node held low, the buffer's first-stage output is held at VSS and VOUT is pulled to VSS through a weak switch. The supply current falls to 4.3 nA at most (extracted), while the string still draws 18 to 22 uA from VREFH. When EN rises, the buffer lifts its first-stage output for about 0.2 us, so that VOUT comes up onto its level from below after a power-down of at least 10 us with a fast EN edge; a shorter one or a slow edge throws VOUT far above its level. The first power-down design overshot by up to 1.25 V at that point (doc/notes/wake-peak.md). runs/powerdown.md records every run of the mode.

### The drawn array

The array (layout/ladder.py, `make layout`) is 152.5 um x 119.9 um, 18,303 um² as LVS measures it. Each coarse resistor is split into four units placed symmetrically about the array's centre, and each fine string into two halves placed by point reflection, so a linear gradient in either direction leaves every section's total unchanged. Every fine string carries the same series metal (11.7 ohm typical) and every coarse resistor the same (57.0 ohm), and the script refuses to write the layout when either spread reaches 2 ohm. With the rppd contacts, which the extraction carries too, a fine string is 55.4 ohm and a coarse resistor 177.0 ohm (typical), and tap to tap the extracted netlist gives 57.1 and 178.0 ohm (runs/array.md). Its own configuration, `signoff run signoff/ladder.toml --release` started Fri Dec 25 10:35 UTC 2026, ended in SIGNOFF PASS: no DRC violation, LVS circuits matching uniquely (netgen's final result), a tap INL of 0.037 to 0.085 LSB over 12 samples at each of tt, ss_hot and ff_cold (worst 0.085 LSB at ff_cold sample 4, limit 0.5 LSB, extracted), and both planted layout faults caught: one fine unit drawn narrow by LVS, and one whole fine string drawn about 10 % high in resistance by the tap INL row (0.75 to 0.84 LSB). In release 0.3 the row named no corners, so its 12 samples ran at tt only, with typical resistors (0.038 to 0.084 LSB, run of Fri Dec 25 04:29 UTC 2026); earlier versions of this page said that they ran at three corners, which was not what ran.

![drawn array](doc/plots/ladder_layout.png)

### The floorplan and the drawn tree

The floorplan (layout/floorplan.py, `make floorplan`) is drawn to scale from the drawn blocks, with the buffer in a column beside the tree and the bias under it, turned a quarter. The taps do not leave the array in code order. Each row of the array holds, on each side, the seven row taps of one group of eight (T8g+1 to T8g+7); the group's eighth tap is a coarse junction at the array's edge (T16k) or the middle of its fine string's diagonal crossover strap (T16k+8). The 16 crossover taps lie on those straps in the array's upper half, 11.2 to 53.5 um above its centre (`make floorplan`, from the taps' labels in the drawn array). The three lowest levels of the tree therefore sit beside the array in two columns, one group of eight inputs at the end of each row, facing its taps, and only 16 routes cross under the array.

![floorplan](doc/plots/floorplan.png)

| Block | Width x height (um) | Area (um²) |
|---|---|---|
| array (drawn) | 152.5 x 119.9 | 18,287 |
| tree, left column: levels 0 to 2 of the left rows' 16 groups, levels 3 to 7 outside them (drawn) | 34.4 x 145.7 | 5,007 |
| tree, right column: levels 0 to 2 of the right rows' 16 groups (drawn) | 14.4 x 145.7 | 2,092 |
| drivers, under the left column (drawn) | 35.0 x 10.5 | 367 |
| tree with its routes, bounding box (drawn; the array sits inside it) | 246.2 x 175.5 | 43,221 |
| buffer, with its 42 x 42 um Miller capacitor over the output device (drawn) | 62.4 x 128.3 | 7,999 |
| bias, turned a quarter (drawn) | 57.2 x 39.1 | 2,235 |
| macro, bounding box with a 5 um ring (estimate) | 323.6 x 185.5 | 60,036 |

The macro's estimated bounding box is 60,036 um², 36 um² (0.06 %) over the aim of 60,000 um² that the release 0.4 floorplan set at 59,600 um² with the buffer and bias at their budgets of 60 x 60 and 30 x 40 um. The buffer is 2.4 um wider than its column's budget, which costs about 440 um² of the box, and the bias, taller than its budget, fits under the buffer once turned. The input pair's row sets the buffer's width; dummies that share the row's end columns would take about 1 um off it (about 186 um²), which is left to the macro's layout in release 0.7. These are `make floorplan` figures of the drawn blocks (Dec 26 2026, commit d487140), not of a drawn macro.

The tree (layout/tree.py, `make layout`) takes its unit size, levels and node names from circuits/generate_tree.py. Every switch is the same cell, tree_unit, an hv NMOS of 1 um by 0.45 um typed out from the geometry that the kit's nmosHV PCell draws. Each level of a column is a row of units gated by two straight Metal2 lines, BkN for the even input and Bk for the odd one, with a unit whose gate, source and drain are tied to VSS at each end of the row. A pair's two sources sit under its two inputs and its output lies halfway between them, so each level joins the next on straight Metal3. Substrate ties run along both long edges of each column (worst N+ area 15.2 um from a tie, LU.b 20 um). The right column's 16 outputs run on their own Metal4 and Metal5 tracks under the array to the level-3 sources of the left column, and its gate lines join the left column's on Metal3 below the columns.

The inputs T0 to T255 are Metal3 pins on the inner edge of each column, facing the array, in pairs 1.66 um apart at a pair pitch of 2.17 um (8.68 um a group). The left column holds, from the top down, the groups of the left rows 15 to 0 (T248 to T255 first, then T224 to T231, T216 to T223 and so on), with the codes rising downward in each group. The right column holds, from the bottom up, the groups of the right rows 0 to 15 (T240 to T247 first, T8 to T15 last), with the codes rising upward. A group's centre lies up to 16.35 um above or below its row, because the groups' pitch of 8.68 um is wider than the rows' 6.5 um: the offset is 1.09 um at the two middle rows and 16.35 um at the top and bottom ones. `make floorplan` prints the figure, measured on the drawn layouts as the mean height of a group's eight input pins in the tree less the mean height of its row's seven tap labels in the array; the labels of build/gds/tree.gds and build/gds/ladder.gds, read with gdstk, give the same 16.35 um. The macro's tap routes therefore spread on fixed tracks across the 10 um between the array and the columns. OUT is a Metal3 pin on the left edge, and the gate lines end in Metal2 pins under the left column, where the drivers (layout/drivers.py) meet them. The drivers take w, l and ng of every device from the device lines of circuits/drivers.spice: one inverter pair a bit, the two drains under the ends of that bit's two lines, the PMOS devices in one n-well tied to VDD.

The tree's own configuration, `signoff run signoff/tree.toml --release` started Fri Dec 25 10:12 UTC 2026, ended in SIGNOFF PASS: no DRC violation in either block, LVS matching (510 devices and 274 ports in the tree, 32 devices and 26 ports in the drivers), 1,871 fF of extracted wiring in the tree, and a worst tree error of 0.00015 LSB at ss_hot (row tree_error, limit 0.02 LSB, extracted tree and drivers, over codes 32 to 255 at the four corners). Its planted fault, one level-2 switch's gate wired to B2 in place of B2N in the layout script, was caught by LVS. The row's bench (benches/treedc.sp) holds the tree and drivers as extracted, the string's schematic fed from 1.2 V through 10 ohm, and the buffer and bias in unity gain into 10 pF; it steps the code pins through 1 kohm, one code a microsecond, because a DC sweep through the drivers with the buffer's loop closed needs gmin stepping at every code (doc/notes/treedc-staircase.md).

### The drawn buffer and bias

The buffer (layout/buffer.py) and the bias (layout/bias.py) take every device's w, l and ng from circuits/buffer.spice and circuits/bias.spice, and each script refuses a netlist whose devices or nets differ from those it draws. From the bottom up, the buffer holds its output stage, its mirror load and one n-well on VDD with every PMOS. The input pair is drawn as units of two 14 by 5.6 um fingers, ABBA in one row and BAAB in the other, so that both devices have their centroid at the same point, with a dummy finger on its own Activ at each row end. Each row of the mirror load holds one finger of each of its four stacked devices, the second row in the reverse order, so both sides share a centroid too. The tail and second-stage sources are arrays of one 6 by 2 um unit (3 and 28 units), since 27.5 units, the second stage's earlier size, is no array of whole units; the change moved the offset at tt from -0.2255 to -0.2242 mV and the phase margin from 70.71 to 70.94 degrees (schematic, doc/notes/second-stage-unit-array.md). The Miller capacitor lies over the output device with its Metal5 plate on VOUT, and the zero and hold resistors are straight rppd units. The bias holds its 1 to 4 NMOS mirror as seven 10 by 4 um units in one row (dummy, four of the 4, the single one in the centre, dummy), its PMOS mirror with dummies, its 138 um resistor as six straight 23 um units and its start-up chain on thin rows. Both pass DRC and LVS, and every N+ area lies within 18.72 um of a substrate tie (layout/rules.py).

Under a linear threshold gradient the drawn pair and load leave no offset beyond rounding (at most 1e-17 mV), where a plain AABB placement of the same units leaves 24 uV on the pair and 7 uV from the load at 1 mV/mm along x (`make pair-gradient`, arithmetic on build/gds/buffer.gds, runs/gradient.md). The buffer's own configuration (signoff/buffer.toml) judges the drawn pair by LVS and by loop_pm, and its planted fault, the Miller capacitor's top plate joined to the wrong end of the zero resistor in the layout script, is caught by LVS. runs/buffer_layout.md and runs/bias_layout.md describe both layouts and their extracted capacitance (697.8 fF of wiring in the buffer, 186.5 fF in the bias).

Other recorded runs: the array (runs/array.md), gradient maps on the drawn placement (runs/gradient.md), the corner crossings (runs/crossings.md), the linearity bench and its check (runs/linearity.md), the string's Monte Carlo (runs/string_mc.md), the buffer's systematic offset and a 600-sample offset run (runs/buffer_offset.md), the tree's path resistance and leakage (runs/tree.md), the start-up run with the start-up path removed (runs/startup_removed.md), the power-down mode, its wake and its planted fault (runs/powerdown.md), the 30,000-part yield on the model (runs/yield.md), the area of other allocations (runs/area.md), the carry glitch (runs/carry.md), the model's figures under the planted mirror fault (runs/model_fault.md), the model bench's time before and after its staircase was split, and with the tree extracted (runs/model_bench.md) and the release runs of every configuration, with the CPU of the whole DAC's run before and after the tree was drawn (runs/release.md), the buffer's loop bench (runs/loop.md), the drawn buffer and bias (runs/buffer_layout.md, runs/bias_layout.md). signoff/pending, which CI prints, lists what is not done yet: macro-drawn, the configuration of the whole macro, which comes with its layout in release 0.7, and make-sim-2-cores. The aim of 15 minutes for `make sim` on 2 cores, which release 0.4 missed by up to a minute and release 0.5 met, is missed again by 1 s with the buffer and bias extracted (15 min 01 s, Dec 26 03:06 UTC, doc/notes/make-sim-2-cores.md).

## Ports

| Pin | Direction | Level |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | 0 V |
| VREFH | input | 1.2 V reference, from a source behind 10 ohm |
| VREFL | input | 0 V, bottom of the string |
| EN | input | enable, 3.3 V CMOS, high enables; low powers the DAC down and pulls VOUT to VSS; fast edges, at least 10 us low before it rises (see Buffer offset and power-down) |
| D7..D0 | input | code, 3.3 V CMOS (high at VDD) |
| VOUT | output | code x VREFH / 256, 10 pF load |

| Block | File | Ports |
|---|---|---|
| leyladder (top, generated) | circuits/leyladder.spice | VDD VSS VREFH VREFL EN D7..D0 VOUT |
| ladder (generated) | circuits/ladder.spice, layout from layout/ladder.py | VREFH VREFL T1..T255 VSS |
| drivers | circuits/drivers.spice, layout from layout/drivers.py | VDD VSS D7..D0 B7..B0 B7N..B0N |
| tree (generated) | circuits/tree.spice (circuits/tree_loaded.spice with the wire loads of its extraction, for schematic-only runs), layout from layout/tree.py | T0..T255 B7..B0 B7N..B0N OUT VSS |
| buffer | circuits/buffer.spice, layout from layout/buffer.py | VDD VSS INP INN VOUT VBP VBPC ENB |
| bias | circuits/bias.spice, layout from layout/bias.py | VDD VSS EN VBP VBPC ENB |

The ladder, tree and top level are regular netlists typed out by the scripts beside them (generate_ladder.py, generate_tree.py, generate_top.py), as are the stability and linearity benches (benches/generate_stability.py, benches/generate_linearity.py) and the array's tap bench (benches/taps.sp, by generate_ladder.py). The array's layout is typed out by layout/ladder.py from the same sizes, which it imports from circuits/generate_ladder.py, and the tree's by layout/tree.py from circuits/generate_tree.py, so the schematic and the layout cannot disagree. layout/drivers.py reads every device's w, l and ng from the device lines of circuits/drivers.spice, and layout/buffer.py and layout/bias.py read theirs from circuits/buffer.spice and circuits/bias.spice through layout/mos.py, whose device pieces copy the shapes that the kit's PCells draw. Each of the two scripts also refuses a netlist whose nets differ from the ones it draws. The tree's own DC bench (benches/treedc.sp) is typed out by benches/generate_treedc.py. The drivers, buffer and bias are hand-written. Each transistor's size carries its reason, from the project's gm/ID tables, beside the device.

There is no digital logic in the DAC. The code pins drive the switch gates through inverters alone, and EN drives the power-down switches through two inverters in the bias, so there is no synthesised block, and the logic checks (self-checking bench, reset test, OpenROAD flow, logic fault) have nothing to judge.

## Tools

You need:

| Tool | Used for |
|---|---|
| ngspice 45 with OSDI | every simulation |
| the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk) | models, layers, DRC and LVS decks, interconnect figures |
| `signoff` | the project's sign-off: it runs every bench at every corner, DRC, LVS and extraction of the drawn blocks, and judges each row of the specification |
| Magic, Netgen and KLayout | extraction, LVS and DRC, run by `signoff` |
| Python 3.11 with the packages in requirements.txt (NumPy, SciPy, Matplotlib, pytest, gdstk, KLayout's Python module) | the variance model, gm/ID tables, the layout scripts, the rule and gradient scripts, measurements and tests |
| make, patch | the flow and the planted faults |

`signoff run` prints one verdict as its last line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which is the list of what is not done yet.

## Use

Two commands do the set-up on a fresh machine that has the tools above; each installs the Python packages of requirements.txt before its first Python step:

| Command | What it does |
|---|---|
| `make sim` | draws the array, the tree, the drivers, the buffer and the bias, then simulates the whole DAC at tt with every bench side by side (`signoff sim` at tt, with every leaf block extracted and the mismatch samples where a row has them), prints each bench as it starts and ends with its time, and prints the results table (build/sim/table.md) |
| `make test` | what CI runs: netlists, gm/ID tables, the layouts of the array, the tree, the drivers, the buffer and the bias, the project's rule scripts on each, the Python tests, `signoff run` on each configuration in signoff/, and signoff/pending |

Both take JOBS, the number of cores to use (default all, `nproc`), for example `make sim JOBS=2`. It goes to `signoff sim -j` and `signoff run -j`, to the gm/ID tables, and to benches that split their own work, such as the model bench. `make sim` starts the benches longest first, each in its own folder under build/signoff/ with its log in build/sim/, and gives each the cores that are free when it starts: the model bench two thirds of JOBS and at least two (it runs that many simulations of its own), a bench with mismatch samples every free core (its samples run side by side), and any other bench one. No bench starts on a core that another holds, because two simulations sharing a core took 6 % more CPU each.

`make sim` reproduces the figures at tt, which is the corner of the datasheet's Typ column (where a row has mismatch samples, its table spans the 12 tt samples whose median is Typ). It does not reproduce the worst column of Results above, which comes from `signoff run` over the four corners.

| Run | Cores | Wall time |
|---|---|---|
| `make sim`, Dec 25 2026 21:03 UTC, in a clean clone of c3d669c (this release's circuits, before the wake bench printed its level), Python packages already installed, array, tree and drivers extracted, buffer and bias from their schematics | 8, nothing else running | 4 min 46 s, of which the model bench 3 min 35 s on five cores; 28.7 CPU minutes |
| `taskset -c 0,1 make sim JOBS=2`, Dec 26 2026 03:06 UTC, in a clean clone of 335e78e, every leaf block extracted | 2, nothing else running | 15 min 01 s, of which the model bench 7 min 18 s on both cores; 29.3 CPU minutes; 1 s over the aim of 15 minutes |
| `taskset -c 0,1 make sim JOBS=2`, Dec 25 2026 23:15 UTC, in a clean clone of 7654f65, the same cells | 2, nothing else running | 14 min 24 s, of which the model bench 6 min 56 s on both cores; 28.4 CPU minutes |
| `taskset -c 2,3 make sim JOBS=2`, Dec 25 2026 22:53 UTC, in a clean clone of 835f2c4, the same cells | 2, with `make test JOBS=2` on cores 0 and 1 | 13 min 49 s, of which the model bench 6 min 46 s on both cores, then the other benches side by side; 26.8 CPU minutes |
| `.ci/run`, that is `make test` with every core, Dec 26 2026 01:44 UTC, in a clean clone of d487140 with an empty HOME, every leaf block extracted | 8, nothing else running | 17 min 20 s, 114.5 CPU minutes; 683 tests passed and all four configurations ended in SIGNOFF PASS |
| `taskset -c 0,1 make test JOBS=2`, Dec 26 2026 02:04 UTC, in a clean clone of d487140 with an empty HOME, every leaf block extracted | 2, with the 600-sample offset run, `make yield`, `make plots`, `make schematic-run` and the four release runs on the other six cores | 60 min 11 s, 116.6 CPU minutes; all four configurations ended in SIGNOFF PASS |
| `.ci/run`, Dec 25 2026 21:59 UTC, in a clean clone of 1190783 (release 0.5, buffer and bias from their schematics) | 8, nothing else running | 17 min 07 s, 112.2 CPU minutes |
| `taskset -c 0,1 make test JOBS=2`, Dec 25 2026 22:16 UTC, in a clean clone of 80689f9 (release 0.5) | 2, with other runs on the other six cores | 54 min 51 s, 106.5 CPU minutes |

`make test` runs the four configurations side by side, each with every core, and prints their logs once all have ended. Release 0.6 added the buffer's own configuration (about 1 CPU minute) and put the extracted buffer and bias into every bench of the whole DAC: `make test` went from 112.2 to 114.5 CPU minutes on 8 cores and from 106.5 to 116.6 CPU minutes on 2 cores, inside the 30 minutes on 8 cores and the 150 CPU minutes that leave room for the macro's configuration in release 0.7. Release 0.5 added the power-down and wake benches and the wake fault, about 20 CPU minutes of the whole DAC's run, and `make test` went from 93.6 to 112.2 CPU minutes on 8 cores and from 84.3 to 106.5 CPU minutes on 2 cores, inside the 150 CPU minutes that leave room for the buffer's extraction in release 0.6 and the macro in release 0.7. The tables of the 8-core and 2-core runs of `make sim` are the same, apart from the wake level row that the 21:03 checkout did not print yet. The two 2-core runs of `make sim` of release 0.5 ended inside the aim of 15 minutes, by 4 and 8 %, which is less than the machine's own variation over a day, and the run of release 0.6, with the buffer and bias extracted, ended 1 s over it. A first `taskset -c 2,3 make sim JOBS=2` at 22:16 UTC took 16 min 31 s because the release runs shared its two cores for its last four minutes, and it is not counted.

At the end of release 0.4, with the present scheduler, `make sim JOBS=2` took 15 min 35 s alone on 2 cores (16:08 UTC) and 15 min 58 s beside the release 0.4 checkout (16:50 UTC, 30.8 CPU minutes), `make sim` on 8 cores 4 min 52 s (16:26 UTC), `.ci/run` 16 min 41 s on 8 cores (17:11 UTC, 93.6 CPU minutes) and `taskset -c 0,1 make test JOBS=2` 47 min 11 s (17:32 UTC, 84.3 CPU minutes). The wall time on 2 cores is the benches' CPU time over two, and the same machine ran the same decks 10 to 20 % faster at some times of the day than at others. doc/notes/make-sim-2-cores.md gives every run and where the time goes. Before that scheduler, `make sim` took 16 min 13 s on 2 cores (11:33 UTC) and 8 min 35 s on 8 cores (10:02 UTC), and `taskset -c 0,1 make test JOBS=2` took 1 h 04 min in a clean clone (10:22 UTC, 105 CPU minutes, other runs on the other six cores). Before release 0.4, `make sim` ran the benches one after another and took 20 minutes on 2 cores from an empty Python environment, 12 of them in the model bench.

`.ci/run` installs make and patch, checks the tools, then calls `make test`. Other targets record longer runs:

| Target | Run |
|---|---|
| `make ladder` | the allocation chosen by the variance model |
| `make string-mc` | ngspice Monte Carlo of the string alone, 200 samples (runs/string_mc.md) |
| `make tree-ron`, `make tree-leakage` | path resistance of the tree at every corner and at ff, 3.6 V and 125 C, and the leakage error of its off switches (runs/tree.md) |
| `make linearity-tt` | the transfer curve at tt with 12 mismatch samples |
| `make layout`, `make layout-plot` | the layouts of the array, the tree, the drivers, the buffer and the bias in build/gds/, and the array's picture in doc/plots/ |
| `make floorplan` | the macro's floorplan to scale, doc/plots/floorplan.png, with its table of block sizes |
| `make layout-rules` | the kit's rules LU.b and wide-line spacing, checked on every drawn GDS by layout/rules.py (also in `make test`) |
| `make gradient` | linear, quadratic and central-quadratic gradient maps on the drawn and on a plain placement (runs/gradient.md) |
| `make pair-gradient` | the buffer's input pair and mirror load under a linear threshold gradient, drawn placement against a plain one, read from build/gds/buffer.gds (runs/gradient.md) |
| `make linearity-check` | the linearity bench against the whole top level at single codes, every corner (runs/linearity.md) |
| `make crossings` | every bench once at the corner crossings that the specification's ranges allow (runs/crossings.md) |
| `make schematic-run` | the whole sign-off run with the schematics of the array, tree (its loaded view), drivers, buffer and bias in place of their extractions, for the table above |
| `make tree-loads` | each net's wire capacitance from an extraction of the drawn tree, for the tree's loaded view (circuits/tree_loads.csv, runs/tree.md) |
| `make yield` | 30,000 parts on the model at every corner, fed by block simulations, with the offset's Gaussian tail at each corner, and the 12 transistor samples against it (runs/yield.md) |
| `make area` | the area of the named allocations against the chosen one, from the model (runs/area.md) |
| `make carry` | one-code steps and back at every corner (the carry from 127 to 128, and 71 to 72, 7 to 8 and 15 to 16 through the tree's right column, onto crossover taps and a coarse junction), with peak, overshoot, settling time and glitch area, extracted array, tree and drivers (runs/carry.md and the datasheet) |
| `make plots` | the datasheet's INL and DNL, settling and loop-gain plots at tt, extracted array, tree and drivers |
| `make model-fault` | the buffer's model figures with and without the planted mirror fault (runs/model_fault.md) |
| `make datasheet` | the datasheet's table of electrical characteristics, typed out from the values of the last `signoff run` of the whole DAC (build/signoff/leyladder/spec/values.csv) |

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.md | the IP as a user sees it, every figure with its run |
| doc/design_review.rst | faults found in the plan, each with its fix and the test or run that covers it |
| doc/notes/ | design failures met, each with its cause and fix |
| runs/ | records of runs too long or too special for CI, each with its command |
