# Power-down and wake

With EN low the bias holds its loop at zero current (VBP and VBPC pulled to VDD, the NMOS mirror's gate and the cascode gate vnc held at VSS), its start-up chain is cut at its sense end and the sense node is held at VSS, the buffer's first-stage output is held at VSS, and VOUT is pulled to VSS through a weak hv NMOS. When EN rises the buffer lifts its first-stage output for a few tenths of a microsecond, so that VOUT comes up without overshoot (doc/notes/wake-peak.md). The string stays on its reference. Two benches judge the mode:

| Bench | What it runs | Figures |
|---|---|---|
| benches/powerdown.sp | whole DAC enabled until 2 us, then EN low; code 32 until 20 us, then 255 | VDD current averaged over the last 5 us of each code (15 to 20 us and 35 to 40 us), the reference current and VOUT |
| benches/wake.sp, measure/wake.py | whole DAC enabled until 2 us, EN low until 12 us, then high until 42 us; three runs: code 32, code 255, and code 255 with EN driven to 3.0 V on a 3.6 V supply | fall: EN's falling edge until VOUT stays below 10 mV; wake: EN's rising edge until VOUT stays within 2.3 mV of its final level, printed only when that level lies within 7 mV of code x VREFH / 256; peak: the highest VOUT after EN rises |

EN is driven through 1 kohm with 2 ns edges, and the edges are taken at half of EN's high level. Both benches start enabled, because the whole DAC's operating point with EN low did not converge (doc/notes/powerdown-operating-point.md).

## Release run

The sign-off run of release 0.5, `signoff run signoff/leyladder.toml` within `.ci/run` on a clean clone of commit 1190783 with an empty HOME (started Fri Dec 25 2026 22:00 UTC, SIGNOFF PASS), holds the resized buffer (doc/notes/buffer-offset-margin.md), its wake lift and the bias of the sets below. The array, tree and drivers were extracted from the GDS that the run's own `make test` drew, and the bias and buffer are their schematics, no mismatch. Figures as printed in each corner's run folder (build/signoff/leyladder/spec/powerdown and spec/wake):

| Corner | VDD current, EN low, code 32 / 255 (nA) | Reference current (uA) | Fall, code 32 / 255 / EN 3.0 V (us) | Wake, code 32 / 255 / EN 3.0 V (us) | Level error, worst (mV) | Peak after EN rises, code 32 / 255 (mV) |
|---|---|---|---|---|---|---|
| tt | 0.357 / 0.209 | 19.89 | 0.096 / 2.455 / 2.322 | 0.618 / 0.714 / 0.846 | 0.399 | 150.25 / 1195.41 |
| ss_hot | 4.195 / 4.054 | 17.93 | 0.108 / 4.192 / 3.631 | 0.712 / 0.638 / 0.902 | 0.488 | 149.61 / 1195.25 |
| ss_cold | 0.260 / 0.145 | 18.30 | 0.131 / 2.143 / 1.938 | 0.530 / 0.893 / 1.287 | 0.318 | 149.81 / 1195.04 |
| ff_cold | 0.573 / 0.457 | 22.04 | 0.072 / 1.506 / 1.506 | 0.723 / 0.750 / 0.750 | 0.384 | 152.20 / 1196.41 |

Rows: powerdown_current_typ 0.357 nA (at most 100 nA at tt), powerdown_current 4.195 nA at ss_hot (at most 1000 nA), wake 1.287 us at ss_cold (at most 20 us), wake_level 0.488 mV at ss_hot (at most 7 mV), fall 4.192 us at ss_hot (at most 5 us). The final levels lie 0.19 to 0.49 mV under code x 1.2 V / 256, which is the buffer's systematic offset and the 0.2 mV that VREFH sits under 1.2 V behind its 10 ohm. The largest overshoot after EN rises is 2.4 mV (ff_cold, code 32). The planted fault, the sense node's clamp gated from ENI, was caught by wake_level: VOUT ended 1195.31 mV from its level at code 255 at every corner (4 of 4 values outside the 7 mV limit), and no wake time was printed. The sets below were run earlier on the release 0.4 buffer sizes.

## Runs

Every run below used `signoff sim signoff/leyladder.toml BENCH --corner CORNER -j 1 --out build/DIR` on the branch's working tree. The resistor array was extracted from build/gds/ladder.gds of 2026-12-25 16:26 UTC with wire resistance and capacitance, the tree and drivers from build/gds/tree.gds and build/gds/drivers.gds of the same time with capacitance only. The bias and buffer are their schematics, and the routes between blocks carry the top level's estimated loads. No mismatch.

The first set ran on the netlists, benches and measurement of commit 8a6d1a2 (later commits changed comments in the bias and buffer netlists and no device line). The second set ran on the buffer with its wake lift (doc/notes/wake-peak.md), with the bias, benches and measurement unchanged.

| Set | Bench | Corners | Started (UTC, Fri Dec 25 2026) | Wall time a corner, one core |
|---|---|---|---|---|
| first | wake | tt, ss_hot | 19:56:09 | 106 to 109 s |
| first | wake | ss_cold, ff_cold | 20:00:04 | 118 to 120 s |
| first | powerdown | tt, ss_hot, then ss_cold, ff_cold | 20:02:50 | 52 to 55 s |
| first | startup, function, supply | tt | 20:04:47 | startup 154 s |
| first | wake with the planted fault | tt | 20:06:23 | 90 s |
| second | wake | tt, ss_hot, ss_cold, ff_cold, one after another | 20:41:35 | 114 to 123 s |
| second | startup | tt, ss_hot, ss_cold, ff_cold, one after another | 20:41:35 | 154 to 172 s |
| second | powerdown | ss_hot, then tt | 20:52:21 | 54 to 61 s |
| second | wake with the planted fault | tt | 20:50 | 100 s |
| second | buffer, stability, supply (`--samples 0 -j 2`) | tt | 20:56:30 | 76 s for the three |

## VDD current with EN low

The row takes the larger of the two codes. The current does not include the reference current, which the string draws from VREFH whatever EN is. The tt and ss_hot rows come from the second set, the ss_cold and ff_cold rows from the first, whose tt and ss_hot figures were 0.306 and 2.751 nA at code 32.

| Corner | Set | VDD current, code 32 (nA) | VDD current, code 255 (nA) | Reference current (uA) | VOUT at 40 us (mV) |
|---|---|---|---|---|---|
| tt | second | 0.306 | 0.166 | 19.89 | 0.003 |
| ss_hot | second | 2.790 | 2.657 | 17.93 | 0.073 |
| ss_cold | first | 0.218 | 0.107 | 18.30 | 0.001 |
| ff_cold | first | 0.533 | 0.423 | 22.05 | 0.008 |

Rows: powerdown_current_typ at most 100 nA at tt (0.306 nA) and powerdown_current at most 1000 nA at every corner (worst 2.790 nA at ss_hot). The code-32 window ends 18 us after EN fell, and slow leakage-set nodes (the PMOS mirror's drains, the buffer's mirror node) are still moving, which is why it reads higher than the code-255 window. A probe of the bias and buffer alone showed the same state at 0.05 to 0.5 nA at tt depending on how long EN had been low (doc/notes/powerdown-operating-point.md). The wake lift draws no current with EN low, since its inverter and RC carry none.

## Fall and wake

Second set, all four corners.

| Corner | Case | Fall to 10 mV (us) | Wake (us) | Final level (mV) | Expected (mV) | Peak after EN rises (mV) |
|---|---|---|---|---|---|---|
| tt | code 32 | 0.099 | 0.904 | 149.76 | 150.00 | 150.5 |
| tt | code 255 | 2.361 | 0.857 | 1194.9 | 1195.3 | 1195.6 |
| tt | code 255, EN 3.0 V, VDD 3.6 V | 2.234 | 0.997 | 1194.9 | 1195.3 | 1195.6 |
| ss_hot | code 32 | 0.122 | 0.928 | 149.67 | 150.00 | 149.67 |
| ss_hot | code 255 | 4.035 | 0.825 | 1194.9 | 1195.3 | 1194.9 |
| ss_hot | code 255, EN 3.0 V, VDD 3.6 V | 3.499 | 1.059 | 1194.9 | 1195.3 | 1195.0 |
| ss_cold | code 32 | 0.133 | 0.722 | 149.83 | 150.00 | 149.96 |
| ss_cold | code 255 | 2.054 | 1.038 | 1195.0 | 1195.3 | 1195.3 |
| ss_cold | code 255, EN 3.0 V, VDD 3.6 V | 1.858 | 1.457 | 1195.0 | 1195.3 | 1195.3 |
| ff_cold | code 32 | 0.072 | 0.920 | 149.79 | 150.00 | 151.72 |
| ff_cold | code 255 | 1.445 | 0.903 | 1194.9 | 1195.3 | 1196.9 |
| ff_cold | code 255, EN 3.0 V, VDD 3.6 V | 1.446 | 0.903 | 1194.9 | 1195.3 | 1196.9 |

Rows: wake at most 20 us at every corner (worst 1.457 us at ss_cold) and fall at most 5 us at every corner (worst 4.035 us at ss_hot, code 255). The expected level is code x 1.2 V / 256; VREFH sits 0.2 mV lower, behind the 10 ohm source.

VOUT now peaks at most 2.0 mV above its final level (ff_cold, code 255), against 0.1 to 1.25 V in the first set, whose peaks were 1063.5 to 1402.8 mV at code 32 and 1296.2 to 1774.7 mV at code 255. The lift holds the output device on until the start-up kick has passed, so the wake is slower than in the first set (0.72 to 1.46 us against 0.20 to 0.61 us). Below code 32 VOUT can still rise during the kick itself, before out1 has been lifted: in a probe of the bias and buffer alone at code 1 it rose 25 to 34 mV above its level of 1.2 to 3.6 mV at the four corners (doc/notes/wake-peak.md). The benches do not run codes below 32.

The code-255 falls moved by 6 to 30 ns, under 1.5 %, from the first set (2.347, 4.022, 2.024 and 1.439 us). Its cause was not traced: in the probe of the bias and buffer alone the same change gave +39 ns at tt and -9 ns at ss_hot, and adding back a direct clamp on out1 (gate ENB) made the fall slower still (4.127 us at ss_hot). The code-32 falls are faster except at ss_cold (0.322, 0.724, 0.041 and 0.289 us in the first set), because the output device keeps discharging VOUT until its gate is clamped. The VOUT pull-down's time constant, read from the code-255 fall between 0.6 V and 0.06 V, is 0.52 us at tt, 0.87 us at ss_hot, 0.45 us at ss_cold and 0.32 us at ff_cold (0.48, 0.76, 0.42 and 0.32 us with VDD at 3.6 V). These are read from the first time points under each level, on a grid of up to 50 ns, so they agree with the first set's 0.50, 0.86, 0.44 and 0.31 us within that grid. With the bias and buffer alone, input at 1.2 V behind 40 kohm, the first stage's output went no lower than -6.5 to -6.8 mV at the four corners while VOUT fell (probe of the first set's netlists, outside signoff, not recorded as a bench).

EN at 3.0 V on a 3.6 V supply changed no final level by more than 0.1 mV from the code-255 run at the corner's own supply, and the enabled current at 3.6 V moved by 2.9 nA in a probe of the bias and buffer alone at ff_cold (the first inverter's PMOS at 0.6 V of VSG).

## Planted fault

The fault was first judged on the wake row, which signoff counts as a crash and not a catch when the row has no figure, and `.ci/run` of commit c3d669c failed on it (doc/notes/wake-fault-no-figure.md). measure/wake.py now ends well and prints the level error, and the fault is judged on the wake_level row (see Release run). The runs below were made before that change, when the script exited with 1.

tests/faults/wake_clamp_wrong_line.patch gates the sense node's clamp from ENI in place of ENB. With the second set's netlists, the wake bench was run on a copy of the tree with the patch applied, at tt, with the same command, started 20:50 UTC. VOUT ended at -0.00 mV in all three cases, so measure/wake.py printed no wake time and exited with 1, and the wake and fall rows were "not measured: 1 of 1 runs gave no value". VOUT rose to 26.6 mV while the lift held out1 up and the bias stayed dead.

In the first set the wake bench was run on a copy of the tree with the patch applied, at tt: `signoff sim signoff/leyladder.toml wake --corner tt -j 1 --out build/wake_fault`, started 20:06:23 UTC. VOUT stayed at -0.31 mV (code 32 and code 255) and -0.29 mV (EN 3.0 V case) after EN rose, against 150.00 and 1195.3 mV expected, so measure/wake.py printed no wake time and exited with 1: the wake row was "not measured: 1 of 1 runs gave no value", which fails it. The fall row gave no value either, because signoff takes no figure from a post-processing step that exits with 1. The copy's VOUT fell to 10 mV as in the design (2.347 us at code 255).

An earlier form of the design, with the chain cut at VDD, gave with the same fault VOUT at 138.5, 135.8 and 224.1 mV at the end of the run, also no wake time (same command, earlier the same evening).

## The enabled DAC

The same branch, same views, at tt. The function and linearity benches and the tree's own bench were run in the first set only.

| Bench | Figure | Second set | First set | Release 0.4 (README, extracted array, tree and drivers) |
|---|---|---|---|---|
| supply | VDD plus reference current | 90.01 uA | 90.01 uA | 90.0 uA |
| function | worst error | not run | 0.0829 LSB | 0.083 LSB |
| startup | slower ramp to VOUT settled | 0.334 us (1 us ramp), 0 us (100 us ramp), final 899.66 mV | 0.334 us, 0 us, 899.66 mV | 0.334 us (datasheet Typ) |
| stability | phase margin | 73.96 deg | 73.96 deg | 74 deg (datasheet Typ) |
| buffer | offset without mismatch | -0.210 mV | -0.210 mV | -0.21 mV (model bench) |
| linearity | INL, samples 1 and 2 | not run | 0.049 and 0.075 LSB | within the 0.037 to 0.085 LSB of the 12 samples |

Because the start-up chain now has its cut in series, the start-up bench was also run at the other corners (`signoff sim signoff/leyladder.toml startup --corner C -j 1`, started 20:12 to 20:16 UTC in the first set): 0.700 us at ss_hot, 0.358 us at ss_cold and 0.141 us at ff_cold, with final levels 899.59 to 899.73 mV, against 0.701 us (ss_hot) and 0.141 us (ff_cold) in release 0.4. The second set gave 0.700, 0.358 and 0.141 us with final levels 899.59, 899.73 and 899.67 mV at the same corners. The tree's own bench, whose deck holds the bias and buffer as its load, gave a tree error of 0.000137 LSB at tt (`signoff sim signoff/tree.toml treedc --corner tt -j 1`, started 20:10 UTC).

In the first set the stability and buffer runs were `signoff sim signoff/leyladder.toml buffer stability --corner tt --samples 0 -j 2` and the linearity run `signoff sim signoff/leyladder.toml linearity --corner tt --samples 2 -j 2`, both started after 20:08 UTC. The model bench was not run.
