# Buffer loop

The loop bench (benches/loop.sp) holds the buffer and the bias alone in unity gain, with the loop opened by a Tian probe between VOUT and INN, 10 pF on VOUT and EN tied to VDD. The input is held at 0.15, 0.6 and 1.2 V through 16.71 kohm and eight unit switches of the tree in series with their gates at VDD, and measure/loop.py prints the worst phase margin of the three levels as pm_deg, which the row loop_pm of the buffer's configuration judges.

The 16.71 kohm is the string's highest Thevenin resistance at a tap. The variance model's string (model/allocation.py) peaks at taps 123 and 133 with 15.07 kohm at typical resistance, 0.4 % above the mid-scale tap, and the simulated string gives 16.65 kohm at mid-scale at ss_hot (the run record "Switch tree", section "Source resistance of the tree output"), its highest corner. The bench keeps that value at every level and corner, although code 32 sees about 6.5 kohm and code 255 about 0.3 kohm, because the phase margin falls as the source resistance rises.

## Phase margin at the four corners

Command: `signoff sim build/scratch_buffer.toml loop --corner CORNER -j 1 --out build/loop_CORNER`, two corners side by side, run on Sat Dec 26 00:32:53 to 00:33:00 UTC 2026 on commit 6e7e95b. build/scratch_buffer.toml is signoff/buffer.toml with `layout = ""`, so these are schematic figures of the buffer and the bias; the layouts did not exist yet.

| Corner | 0.15 V in | 0.6 V in | 1.2 V in | Worst (pm_deg) | Unity-gain frequency at the worst |
|---|---|---|---|---|---|
| tt | 68.25 deg | 68.33 deg | 68.55 deg | 68.25 deg | 2.18 MHz |
| ss_hot | 72.91 deg | 72.43 deg | 72.28 deg | 72.28 deg | 1.73 MHz |
| ss_cold | 73.24 deg | 73.53 deg | 73.56 deg | 73.24 deg | 2.03 MHz |
| ff_cold | 61.81 deg | 62.18 deg | 62.71 deg | 61.81 deg | 2.69 MHz |

The limit is 55 degrees. The whole DAC's stability bench gave 65.5 degrees at ff_cold in the release run with the extracted array, tree and drivers; this bench sits lower because it places the highest tap resistance behind every level.

## Source resistance

Command: the same bench with the tap resistor set to 10 ohm, 13.6 kohm and 40 kohm, at ff_cold on the schematics, run on Sat Dec 26 00:33:03 to 00:33:12 UTC 2026. The 13.6 kohm is the mid-scale tap at ff_cold with bcs resistors (the run record "Switch tree").

| Tap resistance | 0.15 V in | 0.6 V in | 1.2 V in | Worst |
|---|---|---|---|---|
| 10 ohm | 67.26 deg | 67.30 deg | 67.06 deg | 67.06 deg |
| 13.6 kohm | 62.49 deg | 62.80 deg | 63.21 deg | 62.49 deg |
| 16.71 kohm (the bench) | 61.81 deg | 62.18 deg | 62.71 deg | 61.81 deg |
| 40 kohm | 59.64 deg | 60.37 deg | 61.48 deg | 59.64 deg |

The loop loses phase as the source resistance rises, so the highest tap resistance is the worst case, and using the ss_hot value at ff_cold costs 0.7 degrees against the tap's own value there.

## The buffer and bias extracted

`signoff run signoff/buffer.toml` within `.ci/run` on a clean clone of commit d487140 (Sat Dec 26 2026 01:45 UTC), the buffer and bias extracted from their GDS with capacitance, the deck on Sparse (doc/notes/extracted-buffer-klu-pivot.md), ended in SIGNOFF PASS with loop_pm 61.607 degrees at ff_cold.

| Corner | Worst phase margin, extracted | Schematic (above) |
|---|---|---|
| tt | 67.82 deg | 68.25 deg |
| ss_hot | 71.76 deg | 72.28 deg |
| ss_cold | 72.70 deg | 73.24 deg |
| ff_cold | 61.61 deg | 61.81 deg |

The extracted wiring (93 fF on the mirror node, 145 fF on the first stage's output, runs/buffer_layout.md) takes 0.2 to 0.5 degrees.
