# leyladder datasheet

leyladder is an 8-bit reference DAC for IHP SG13G2 that sets the output voltage of a buck converter, and every row of its electrical characteristics holds at the four corners of the sign-off except the supply current and the model's agreement with the transistors, which the specification states at tt only. A 1.2 V reference drives a dual resistor string of rppd units, a binary tree of hv NMOS switches selects the tap of the code D[7:0], and a unity-gain buffer drives the converter's error amplifier. The output is code x VREFH / 256, so one LSB is 4.69 mV and full scale is 1.195 V. The block has no clock and no digital logic. The code pins drive the switch gates through inverters. Within the specified codes 32 to 255, a step from code 64 to 128 and back settles to 2.3 mV within 0.43 us at every corner (settling bench, see Electrical characteristics). An enable pin, EN, powers the DAC down to a few nanoamperes of supply current and pulls VOUT to ground.

The string follows the optimal allocation of area and impedance ("Optimal Area and Impedance Allocation for Dual-String DACs", sections II and III). The coarse share of the matching area equals the impedance ratio z = (RC || RFS) / RC, and both are small (0.091), so long, narrow, high-value coarse resistors carry a small share of the current. The same INL sigma takes 1.8 to 7.4 times the area with the usual low-value coarse resistors (see Area).

```
 VREF 1.2 V ─ 10 ohm ─ VREFH ──┬─ coarse R15 ══ fine string 15 (16 units) ── T255..T240
                               │      ...                                       ...
                               └─ coarse R0  ══ fine string 0  (16 units) ── T15..T1
                       VREFL ──┘                                                 │ 255 taps, T0 = VREFL
 D[7:0] ─> drivers (16 hv inverters) ─> B, BN ─> tree (510 hv NMOS, 8 levels) ─> TREE_OUT
 bias (self-biased cascoded mirror, start-up) ─> VBP, VBPC ─> buffer
 TREE_OUT ─> buffer INP (PMOS pair, Miller) ─> VOUT ─> 10 pF, VOUT wired back to INN
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground, also the substrate of the string |
| VREFH | input | 1.2 V reference, from a source behind up to 10 ohm; carries the string current of about 20 uA |
| VREFL | input | bottom of the string, 0 V |
| EN | input | enable, 3.3 V CMOS, high enables; low powers the DAC down and pulls VOUT to VSS; fast edges, at least 10 us low before it rises (see Power-down) |
| D7..D0 | input | code, 3.3 V CMOS, high at VDD; D7 is the most significant bit |
| VOUT | output | code x VREFH / 256 into 10 pF |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 3.0 | 3.3 | 3.6 | V |
| Temperature | -40 | 27 | 125 | C |
| Reference VREFH | | 1.2 | | V |
| Reference source resistance | | 10 | | ohm |
| Load on VOUT | | 10 | | pF |
| Code pin source resistance and edges (as simulated) | | 1 kohm, 2 ns | | |
| EN source resistance, edges and time low before it rises (as simulated) | | 1 kohm, 2 ns, 10 us | | |

The four corners of the sign-off are tt (3.3 V, 27 C), ss_hot (ss, 3.0 V, 125 C, wcs resistors and capacitors), ss_cold (ss, 3.0 V, -40 C, wcs) and ff_cold (ff, 3.6 V, -40 C, bcs). Every row below holds at all four, except the current and the model row, which are judged at tt only.

## Electrical characteristics

The table is typed out by `python3 -m tools.datasheet` from the values of the release 0.6 sign-off run, `signoff run signoff/leyladder.toml` within `.ci/run` on a clean clone of commit d487140, started Sat Dec 26 01:45 UTC 2026, which ended in SIGNOFF PASS (runs/release.md). Every figure comes from ngspice on transistors. The column From names the drawn blocks that the row's bench held, each extracted from its layout: the resistor array with wire resistance and capacitance, the tree, the drivers, the buffer and the bias with capacitance. Every leaf block is drawn, and only the routes between blocks carry estimated loads. The model row compares the Python model with the same circuit. Min and max are taken over the four corners and, where the row has them, over 12 mismatch samples at each corner (seeds 1 to 12, the same at every corner). Typ is the tt figure, or the median of the 12 tt samples; Min at and Max at say where the extremes fall.

<!-- electrical characteristics: written by tools/datasheet.py, do not edit by hand -->
| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Min at | Max at | From |
|---|---|---|---|---|---|---|---|---|---|
| Integral nonlinearity, endpoint, codes 32 to 255 | 12 mismatch samples a corner | 0.0374 | 0.0642 | 0.0846 | LSB | at most 0.5 | ss_cold sample 5 | ff_cold sample 4 | transistors, array, tree, drivers, buffer and bias extracted |
| Differential nonlinearity, codes 32 to 255 | 12 mismatch samples a corner | 0.0222 | 0.0258 | 0.0313 | LSB | at most 0.25 | ss_hot sample 11 | ff_cold sample 8 | transistors, array, tree, drivers, buffer and bias extracted |
| Smallest code step, codes 32 to 255 | 12 mismatch samples a corner | 0.983 | 0.986 | 0.987 | LSB | at least 0 | ff_cold sample 8 | ss_cold sample 1 | transistors, array, tree, drivers, buffer and bias extracted |
| Buffer offset, untrimmed, magnitude | 0.6 V in, 12 mismatch samples a corner | 0.0171 | 0.421 | 1.05 | mV | at most 4.7 | tt sample 3 | ss_hot sample 6 | transistors, buffer and bias extracted |
| Settling to 2.3 mV, code 64 to 128 and back | settling bench, 10 pF load, code pins through 1 kohm with 2 ns edges, time step at most 5 ns, from the start of each code edge until VOUT stays within 2.3 mV of its level 3 us after the edge, slower of the two steps | 0.364 | 0.418 | 0.464 | us | at most 1.5 | ff_cold | ss_hot | transistors, array, tree, drivers, buffer and bias extracted |
| Buffer phase margin | 10 pF load, codes 32, 128 and 255 | 65.1 | 70.1 | 74.9 | deg | at least 55 | ff_cold | ss_cold | transistors, array, tree, drivers, buffer and bias extracted |
| Start-up, ramp end to VOUT settled | code 192, VDD ramps of 1 us and 100 us | 0.158 | 0.209 | 0.499 | us | at most 20 | ff_cold | ss_hot | transistors, array, tree, drivers, buffer and bias extracted |
| VDD plus reference current | 3.3 V, 27 C | 90.5 | 90.5 | 90.5 | uA | at most 120 | tt | tt | transistors, array, tree, drivers, buffer and bias extracted |
| Output error against code x VREF/256 | codes 32, 85, 128, 170 and 255 | 0.0675 | 0.0844 | 0.103 | LSB | at most 2 | ss_cold | ss_hot | transistors, array, tree, drivers, buffer and bias extracted |
| Model against transistors, worst over 256 codes | typical corner | 0.0143 | 0.0143 | 0.0143 | mV | at most 1 | tt | tt | model against transistors, array, tree, drivers, buffer and bias extracted |
| VDD current with EN low | codes 32 and 255, after the switches settle, reference current not included | 0.158 | 0.32 | 4.32 | nA | at most 1000 | ss_cold | ss_hot | transistors, array, tree, drivers, buffer and bias extracted |
| Wake, EN rising to VOUT settled | codes 32 and 255, and EN at 3.0 V on a 3.6 V supply, VDD up | 0.771 | 0.858 | 1.31 | us | at most 20 | ff_cold | ss_cold | transistors, array, tree, drivers, buffer and bias extracted |
| Output level after wake, error against code x VREFH/256 | 30 us after EN rises, the same cases | 0.317 | 0.396 | 0.484 | mV | at most 7 | ss_cold | ss_hot | transistors, array, tree, drivers, buffer and bias extracted |
| Power-down, EN falling to VOUT below 10 mV | codes 32 and 255, and EN at 3.0 V on a 3.6 V supply | 1.52 | 2.48 | 4.24 | us | at most 5 | ff_cold | ss_hot | transistors, array, tree, drivers, buffer and bias extracted |
<!-- end of electrical characteristics -->

The current is specified and simulated at tt only. At the corner crossings of the supply and temperature ranges, with no mismatch and every block from its schematic, it reached 121 to 125 uA at 125 C with bcs resistors (runs/crossings.md, `make crossings` of Dec 25 02:36 UTC).

### Model against the transistors

The Python model (model/dac.py) predicts VOUT at every code from numbers that block simulations at the same corner give. The string is solved as a resistor network: each coarse resistor with its fine string across it, fed from 1.2 V through 10 ohm, with the resistances read from two operating points of the extracted string. The tree is its path resistance and the leakage of its off switches. The buffer is an offset, a closed-loop gain and, near ground, a floor: the output device sinks the second-stage current in triode, so VOUT follows (VOUT - VL)(VOUT - floor) = knee² below about 0.1 V, where VL is the straight part's value. The model bench (model/bench.py) runs these blocks and the whole DAC on transistors over all 256 codes, and prints the model's figures beside the transistors'. It also keeps the earlier model, in which the buffer was a table of its own DC sweep, as a cross-check. From the release 0.6 run at tt (Sat Dec 26 01:45 UTC 2026), every leaf block extracted, no mismatch:

| Figure | Model | Transistors |
|---|---|---|
| worst \|model - transistors\| over codes 0 to 255 (the model row) | 0.0143 mV (code 2) | |
| worst \|model - transistors\| over codes 32 to 255 | 0.0063 mV | |
| the same with the buffer as a table of its DC sweep (cross-check) | 0.0172 mV (code 1) | |
| endpoint INL, codes 32 to 255 | 0.0191 LSB | 0.0193 LSB |
| DNL, codes 32 to 255 | 0.0176 LSB | 0.0177 LSB |
| buffer offset at code 128 | -0.225 mV | -0.222 mV |
| VOUT at code 0 | 1.162 mV | 1.162 mV |
| settling to 2.3 mV, code 64 to 128 and back, slower step (model bench's staircase, see below) | 0.270 us | 0.434 us |

The buffer's numbers at tt are an offset of -0.226 mV at 0.6 V in, a closed-loop gain of 1.0000254, a knee of 0.97 mV and a floor of 0.49 mV. The closed-loop gain lies above 1 because the input pair's common-mode error outweighs the error of the finite open-loop gain, and the model carries their sum in its one gain figure. The model's settling comes from a single pole at the closed-loop bandwidth (3.15 MHz) and the slew rates of the buffer alone (2.58 V/us up, 4.08 V/us down). It leaves out the switching of the tree, the second pole and the mirror's pole and zero near 2.8 MHz, whose slow part sets the tail of the resized buffer's step, and reads 38 % fast against the staircase and 35 % fast against the settling bench (0.418 us at tt). With the release 0.4 buffer and both from schematics it read 16 % and 7 % fast.

The transistors' settling in this table comes from the end of the model bench's staircase, not from the settling bench. After code 1, the staircase steps the whole DAC to code 64, 128 and 64 again, each held 3 us, with the code pins through 1 kohm and 2 ns edges into 10 pF. Each step is timed from the start of its code edge until VOUT stays within 2.3 mV of its level at the end of the 3 us window, as in the settling bench. The drive, load and window are the same, and the two benches differ in their time step. The staircase runs for 544 us and lets ngspice take steps of up to 100 ns, while the settling bench takes at most 5 ns. The slower step is the one from 128 down to 64, which ends in an undershoot of about 2.6 mV that returns into the 2.3 mV band only at 0.37 us. With coarse steps the simulated tail lags, and it crosses the band later. The settling bench's deck at tt was rerun with the release 0.4 buffer, with only its time step changed, and with the staircase's code 1 before the steps (copies of the deck that `make sim` ran, Dec 25 2026 08:54 UTC, extracted array, tree, drivers, buffer and bias schematic). It was not run again with the resized buffer:

| Largest time step | Settled, 64 to 128 (us) | Settled, 128 to 64 (us) |
|---|---|---|
| 1 ns | 0.307 | 0.373 |
| 5 ns (settling bench) | 0.307 | 0.374 |
| 20 ns | 0.299 | 0.400 |
| 100 ns (model bench's staircase) | 0.299 | 0.415 |

Starting from code 1 instead of from the operating point at code 64 changed neither figure. With that buffer the settling bench's 0.375 us was the converged figure at tt, and the staircase's 0.416 us was about 40 ns late because of its time step.

## Yield

`make yield` builds 30,000 parts on the model at each corner (runs/yield.md, `make yield YIELD_OPTIONS="--compare tt ss_hot ss_cold ff_cold --jobs 2"` of Dec 26 02:06 UTC, seed 2000). Each part adds to the extracted array's systematic taps a random string drawn unit by unit from the kit's rppd mismatch, and a random buffer offset from the kit's threshold and current-factor mismatch of the input pair and mirror load. These are model figures, fed by block simulations of the extracted array, buffer and bias.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| INL | 0.5 LSB | 100 % | 100 % | 100 % | 100 % |
| INL, stretch | 0.25 LSB | 100 % | 100 % | 100 % | 100 % |
| DNL | 0.25 LSB | 100 % | 100 % | 100 % | 100 % |
| monotonic | | 100 % | 100 % | 100 % | 100 % |
| offset | 4.7 mV | 100 % | 100 % | 100 % | 100 % |
| offset, stretch, parts | 2.3 mV | 100 % | 100 % | 100 % | 100 % |
| offset, stretch, Gaussian tail | 2.3 mV | 100.000 % | 99.998 % | 100.000 % | 100.000 % |

A yield of 100 % from 30,000 parts means that at most 0.010 % miss, at 95 % confidence, which is too coarse for the offset's stretch bar. That row is therefore judged from the Gaussian tail of the offset at each corner, Q((2.3 mV - mean)/sigma) + Q((2.3 mV + mean)/sigma), with the model's systematic offset as the mean (-0.16 to -0.34 mV) and its sigma (0.45 to 0.47 mV): 4.4, 15, 1.0 and 1.9 parts per million miss. The 600 transistor samples at tt on the extracted buffer and bias give 0.456 ± 0.013 mV, 2.4 % under the model's 0.467 mV (runs/buffer_offset.md). Before the power-down switches were merged, on the schematic, the same seeds gave 0.491 ± 0.014 mV, and with every corner's sigma raised by that much ss_hot still gave 99.996 % (runs/yield.md). At tt the worst |INL| of a part has a mean of 0.059 LSB and a 99th percentile of 0.102 LSB. The model's worst-INL mean and sigma, its INL sigma at its worst code and its offset sigma lie within one standard error of the 12 transistor samples at every corner (runs/yield.md).

![Worst INL and offset of 30,000 parts at tt, model, `make yield` of Dec 26 02:06 UTC](plots/yield.png)

## Dynamic behaviour

In the settling bench (benches/settling.sp: code pins through 1 kohm with 2 ns edges, 10 pF load, time step at most 5 ns), the step from code 64 to 128 and back settles to 2.3 mV within 0.43 us at every corner (electrical characteristics). It is timed from the start of each code edge until VOUT stays within 2.3 mV of its level 3 us after the edge, and the slower step is the one down.

At a code step, gate feedthrough of the drivers kicks the taps and the tree's inner nodes, and VOUT glitches before it settles. `make carry` (runs/carry.md, no mismatch) steps the whole DAC one code up and back down at four places in the tree:

| Step | What it exercises |
|---|---|
| 127 to 128 | the carry into the upper half, where every switch level changes at once |
| 71 to 72 | a step from the tree's left column into its right column, onto a crossover tap |
| 7 to 8 | the same near ground, onto the lowest crossover tap |
| 15 to 16 | a step between two groups of the right column, onto a coarse junction |

Each step has its own deck (benches/carry_127.sp and so on, typed out by benches/generate_carry.py): code pins through 1 kohm with 2 ns edges, 10 pF load, time step at most 1 ns, the step up at 1 us and back down at 3 us. The array, the tree and the drivers are extracted from their layouts (the array with wire resistance and capacitance, the tree and drivers with capacitance only), and the buffer and bias are simulated from their schematics.

Each edge has a window of 2 us, and its final level is VOUT at the window's end. The peak is the largest deviation from the final level, with its sign, and holds the one-LSB step itself. The overshoot is the excursion beyond the levels before and after the edge, which is the glitch alone. The settling time runs from the start of the code edge until VOUT stays within 2.3 mV of the final level. The glitch area is the integral of VOUT less the final level over the whole window, given with its sign (net) and as the integral of the magnitude (absolute). The table gives the worst of the four corners and of both edges of each step, with where it falls. runs/carry.md gives every corner and edge.

<!-- carry figures: written by tools/carry.py, do not edit by hand -->
`make carry` (runs/carry.md, run Fri Dec 25 20:41:51 UTC 2026, no mismatch), worst of the corners tt, ss_hot, ss_cold, ff_cold and of the step up and back down:

| Step and back | Largest peak (mV) | Largest overshoot (mV) | Longest settling to 2.3 mV (us) | Largest net area (nV s) | Largest absolute area (nV s) |
|---|---|---|---|---|---|
| 127 to 128 | -6.15 (ff_cold, down) | -6.15 (ff_cold, down) | 0.148 (ff_cold, down) | -0.481 (ff_cold, down) | 0.716 (ff_cold, down) |
| 71 to 72 | -5.67 (ff_cold, up) | -0.89 (ff_cold, up) | 0.048 (ss_hot, up) | +0.475 (ss_hot, down) | 0.477 (ss_hot, down) |
| 7 to 8 | +5.00 (ff_cold, down) | +0.23 (ff_cold, down) | 0.232 (ss_hot, up) | +1.456 (ss_hot, down) | 1.456 (ss_hot, down) |
| 15 to 16 | -5.35 (ff_cold, up) | -0.65 (ff_cold, up) | 0.121 (ss_hot, down) | +0.674 (ss_hot, down) | 0.674 (ss_hot, down) |
<!-- end of carry figures -->

In the run above the carry from 127 to 128 gives the largest glitch: on the step down at ff_cold VOUT falls 6.15 mV below its new level and settles to 2.3 mV within 0.148 us. The steps into and within the tree's right column, whose level-2 nodes carry 67 to 116 fF each, overshoot by 0.89 mV at most. The steps between codes 7 and 8 (33 to 37 mV) settle slowest and carry the largest area, with 0.23 mV of overshoot at most, and take up to 0.23 us (ss_hot) to settle to 2.3 mV, because near ground the last millivolt settles slowly. In the run of 19:39 UTC with the release 0.4 buffer its time constant, read from the waveforms, was about 0.2 us at tt and 0.34 us at ss_hot. A converter that samples its reference within about 0.3 us of a code step sees it.

Near ground the buffer's output device leaves saturation and the output settles slowly. After a step to code 1 the last millivolts settle with a time constant of about 4 us, and at code 0 of about 14 us, against tens of nanoseconds above code 8 (doc/notes/model-staircase-low-codes.md, model bench at tt). At code 0 the output rests at 1.16 mV (buffer DC sweep at tt with the buffer and bias extracted, runs/model_fault.md).

![Settling of the 64 to 128 step and back at tt in the settling bench, every leaf block extracted, `make plots` of Dec 26 2026 02:07 UTC](plots/settling.png)

![Loop gain of the buffer at tt, every leaf block extracted, `make plots` of Dec 26 2026 02:07 UTC](plots/loop_gain.png)

## Power-down

Drive EN high to enable the DAC. With EN low the bias and the buffer draw no current and VOUT is pulled to VSS through a weak switch, with a time constant of about 0.3 us (ff_cold) to 0.9 us (ss_hot) into 10 pF. The string stays on its reference: it draws VREFH over its resistance whatever EN is, so switch the reference off yourself if your standby budget needs it. EN is a 3.3 V CMOS input, and an EN high of 3.0 V on a 3.6 V supply gives the same output as a full-swing one.

As EN rises, the bias's start-up path kicks its loop out of the zero-current state, and the buffer holds its output device on until the kick has passed. After EN has been low for 10 us, with EN driven through 1 kohm with 2 ns edges as simulated, VOUT overshoots its level by at most 3.1 mV at codes 32 and 255, and by more at mid-scale codes. A shorter power-down or a slow EN edge throws VOUT far above its level when EN rises: EN low for 30 or 300 ns and an EN edge of 10 us were seen to fail, in transient probes of the whole DAC with every leaf block extracted, run outside signoff. Hold EN low for at least 10 us and drive it with fast edges. Below code 32 VOUT can rise by a few tens of millivolts during the kick, within about 30 ns of EN's edge (25 to 34 mV above the level at code 1, in a probe of the bias and buffer alone, doc/notes/wake-peak.md).

| Corner | VDD current, EN low (nA) | Reference current, EN low (uA) | EN falling to VOUT below 10 mV (us) | EN rising to VOUT within 2.3 mV (us) | Level error 30 us after EN rises (mV) | Largest overshoot after EN rises (mV) |
|---|---|---|---|---|---|---|
| tt | 0.32 | 19.9 | 2.48 | 0.86 | 0.40 | 1.5 |
| ss_hot | 4.32 | 17.9 | 4.24 | 0.90 | 0.48 | 2.2 |
| ss_cold | 0.16 | 18.3 | 2.17 | 1.31 | 0.32 | 0.4 |
| ff_cold | 0.28 | 22.0 | 1.52 | 0.77 | 0.38 | 3.1 |

Each figure is the worst of codes 32 and 255 (and, for the times, the level and the overshoot, of code 255 with EN at 3.0 V on a 3.6 V supply), from the powerdown and wake benches of the release 0.6 sign-off run (`.ci/run` of commit d487140, Sat Dec 26 01:45 UTC 2026), with every leaf block extracted, no mismatch. runs/powerdown.md records the earlier runs with the buffer and bias from their schematics, in which the largest overshoot was 2.4 mV. The overshoot is the highest VOUT after EN rises less the level at the end of the run. The project's own limits are 100 nA at tt and 1 uA at every corner for the VDD current, 20 us for the wake, 7 mV for the level and 5 us for the fall.

## Linearity

![INL and DNL at tt, every leaf block extracted, nominal and four mismatch samples, `make plots` of Dec 26 2026 02:07 UTC](plots/inl_dnl.png)

The nominal INL (0.019 LSB) and DNL (0.018 LSB), from the model bench's whole-DAC staircase in the release run at tt, come from the extracted array itself, where each fine string's crossover metal sits in its two middle steps. Mismatch of the units sets the rest. Codes 0 to 31 are outside the specified range, and there the output follows the buffer's own transfer curve, which the model describes with its knee equation.

## Area

The resistor array is drawn (layout/ladder.py): 152.5 um x 119.9 um, 18,303 um² as the array's release run measures it (ladder.area_um2, runs/release.md), with 256 fine, 64 coarse and 106 dummy units. The switch tree and its drivers are drawn too (layout/tree.py, layout/drivers.py): the tree's levels 0 to 2 sit in two columns beside the array, one group of eight inputs at each row end, with levels 3 to 7 outside the left column; the columns take 5,007 and 2,092 um² and the drivers 367 um², and the tree with its routes spans 246.2 um x 175.5 um around the array. The buffer and bias are drawn (layout/buffer.py, layout/bias.py): the buffer is 62.4 um x 128.3 um (7,999 um²) with its Miller capacitor over the output device, and the bias 39.1 um x 57.2 um (2,235 um²). With the buffer in a column beside the tree and the bias under it, turned a quarter, the floorplan (`make floorplan`, doc/plots/floorplan.png) puts the whole macro at about 323.6 um x 185.5 um, 60,036 um² as a bounding box, 36 um² over the aim of 60,000 um². That figure is an estimate until the macro is drawn.

![Drawn resistor array, `make layout-plot` of Dec 25 05:02 UTC](plots/ladder_layout.png)

The area that other allocations need for the same worst INL sigma over codes 32 to 255 comes from the model (`make area`, runs/area.md, Dec 25 03:17 UTC). The reference document compares each case with x = z at the same x, on its 10-bit 4 + 6 string without an endpoint fit.

| Case | x | z | Area against this design | Against x = z at the same x | Reference document, same comparison |
|---|---|---|---|---|---|
| this design, x = z | 0.091 | 0.091 | 1.00 | 1.00 | |
| small, low-value coarse resistors | 0.127 | 0.975 | 7.42 | 7.40 (7.44 on the 4 + 6 string) | 7 |
| large, low-value coarse resistors | 0.909 | 0.975 | 1.80 | 1.03 (1.03 on the 4 + 6 string) | 1.05 |
| equal areas, low-value coarse resistors | 0.5 | 0.975 | 1.90 | 1.78 | |
| equal areas, x = z | 0.5 | 0.5 | 1.07 | 1.00 | |

Most of the 1.80 against large coarse resistors (1.75 of it) comes from the fine string's share of the area, not from the impedance ratio. Without the endpoint fit the same case gives 1.66.

## Not measured

- Noise. ngspice's transistors are silent in transient, and no .noise run was made.
- Power-supply and reference rejection, and the output's response to a load step.
- The layout of the routes between blocks, so those routes carry estimated loads and the block's area is the floorplan's estimate. The tree, drivers, buffer and bias are drawn and extracted with capacitance only; the mismatch of the tree's switches is in no bench, because the tree carries no DC current.
- The extracted array's metal at 125 C. Extraction gives typical metal at every corner with no temperature coefficient, and runs/array.md estimates the effect by hand (DNL near 0.02 to 0.03 LSB at ss_hot).
- Mismatch beyond 12 samples a corner on transistors, except the buffer's 600-sample offset run at tt. The 30,000-part yield is a model figure, and the same 12 seeds serve every corner.
- The carry glitch under mismatch, and the dynamic figures at the corner crossings other than the sign-off corners.
- The power-down current, wake and fall under mismatch. They were run at the four sign-off corners only, with no mismatch.
- A linear gradient of 1 % across the array leaves 0.027 LSB of INL on the drawn placement (runs/gradient.md). No gradient is simulated on transistors.
