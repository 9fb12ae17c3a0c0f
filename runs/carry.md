# Carry glitch and one-code steps

At a code step, gate feedthrough of the drivers kicks the taps and the tree's inner nodes, and VOUT glitches before it settles to its new level. The carry from code 127 to 128 changes every bit, so every level of the tree changes state at once. The other steps reach the parts of the tree that the carry and the settling step (64 to 128, left column only) leave out: the right column, whose level-2 nodes run around the array, a crossover tap (T16k+8) and a coarse junction (T16k).

| Step | What it exercises | Deck |
|---|---|---|
| 127 to 128 and back | the carry into the upper half: every bit changes, both codes in the tree's left column | benches/carry_127.sp |
| 71 to 72 and back | from a left-column group into a right-column group, onto crossover tap T72 | benches/carry_71.sp |
| 7 to 8 and back | from the lowest left-column group into a right-column group, onto crossover tap T8, near ground | benches/carry_7.sp |
| 15 to 16 and back | between two right-column groups, onto coarse junction T16 | benches/carry_15.sp |

benches/generate_carry.py types out one deck a step. Each holds the whole DAC, steps the code up one at 1 us and back at 3 us, with code pins D7..D0 through 1 kohm with 2 ns edges, into 10 pF, and holds the time step to 1 ns.

measure/carry.py takes each edge's window of 2 us, from the start of the code edge to the next edge or the end of the run, and the final level as VOUT at the window's end. It gives:

| Figure | Definition |
|---|---|
| peak | deviation of VOUT from the final level of largest magnitude in the window, with its sign |
| overshoot | excursion beyond the span of the levels before the edge and at the window's end, with its sign |
| settled | time from the edge until VOUT stays within 2.3 mV of the final level |
| net area | integral of VOUT less the final level over the whole 2 us window, with its sign (nV s) |
| absolute area | the same integral of the magnitude (nV s) |

Both the peak and the areas hold the code step itself, since VOUT starts one LSB (4.69 mV) from its final level: below it on the up edge and above it on the down edge. A step of one LSB that settled with a time constant of 10 ns would alone give a net area of 0.047 nV s, negative up and positive down. The overshoot gives the glitch alone.

Every drawn block is extracted as signoff/leyladder.toml gives it: ladder from build/gds/ladder.gds of 2026-12-25 16:26 UTC, parasitics "rc"; tree from build/gds/tree.gds of 2026-12-25 20:41 UTC, parasitics "c"; drivers from build/gds/drivers.gds of 2026-12-25 16:26 UTC, parasitics "c". signoff writes the netlists it simulates to build/carry/run/netlists, and tools/carry.py checks that each deck at each corner included exactly these extractions. Schematic: buffer, bias. The routes between blocks carry the top level's estimated loads. No mismatch.

| Edge | Corner | Peak (mV) | Overshoot (mV) | Settled to 2.3 mV (us) | Net area (nV s) | Absolute area (nV s) |
|---|---|---|---|---|---|---|
| 127 to 128 | tt | -5.41 | +0.97 | 0.031 | -0.037 | 0.272 |
| 127 to 128 | ss_hot | -5.16 | +0.51 | 0.039 | -0.085 | 0.292 |
| 127 to 128 | ss_cold | -5.34 | -0.65 | 0.033 | -0.147 | 0.195 |
| 127 to 128 | ff_cold | -5.72 | +1.60 | 0.027 | -0.016 | 0.257 |
| 128 to 127 | tt | +5.43 | -2.79 | 0.085 | -0.197 | 0.463 |
| 128 to 127 | ss_hot | +5.13 | -0.93 | 0.034 | +0.028 | 0.299 |
| 128 to 127 | ss_cold | +5.17 | -0.93 | 0.031 | +0.029 | 0.273 |
| 128 to 127 | ff_cold | -6.15 | -6.15 | 0.148 | -0.481 | 0.716 |
| 71 to 72 | tt | -5.35 | -0.58 | 0.036 | -0.183 | 0.229 |
| 71 to 72 | ss_hot | -5.13 | -0.37 | 0.048 | -0.296 | 0.314 |
| 71 to 72 | ss_cold | -5.27 | -0.51 | 0.040 | -0.246 | 0.261 |
| 71 to 72 | ff_cold | -5.67 | -0.89 | 0.029 | -0.096 | 0.204 |
| 72 to 71 | tt | +5.36 | +0.59 | 0.034 | +0.311 | 0.313 |
| 72 to 71 | ss_hot | +5.15 | +0.39 | 0.046 | +0.475 | 0.477 |
| 72 to 71 | ss_cold | +5.30 | +0.54 | 0.036 | +0.357 | 0.357 |
| 72 to 71 | ff_cold | +5.65 | +0.88 | 0.027 | +0.169 | 0.169 |
| 7 to 8 | tt | -4.90 | -0.14 | 0.140 | -0.825 | 0.825 |
| 7 to 8 | ss_hot | -4.83 | -0.08 | 0.232 | -1.402 | 1.402 |
| 7 to 8 | ss_cold | -4.91 | -0.15 | 0.119 | -0.716 | 0.716 |
| 7 to 8 | ff_cold | -4.99 | -0.21 | 0.097 | -0.541 | 0.541 |
| 8 to 7 | tt | +4.95 | +0.18 | 0.146 | +0.888 | 0.888 |
| 8 to 7 | ss_hot | +4.88 | +0.13 | 0.230 | +1.456 | 1.456 |
| 8 to 7 | ss_cold | +4.95 | +0.19 | 0.126 | +0.778 | 0.778 |
| 8 to 7 | ff_cold | +5.00 | +0.23 | 0.102 | +0.591 | 0.591 |
| 15 to 16 | tt | -5.14 | -0.44 | 0.047 | -0.303 | 0.307 |
| 15 to 16 | ss_hot | -4.98 | -0.28 | 0.077 | -0.498 | 0.498 |
| 15 to 16 | ss_cold | -5.13 | -0.44 | 0.046 | -0.321 | 0.321 |
| 15 to 16 | ff_cold | -5.35 | -0.65 | 0.035 | -0.193 | 0.218 |
| 16 to 15 | tt | +5.10 | +0.41 | 0.075 | +0.417 | 0.418 |
| 16 to 15 | ss_hot | +4.97 | +0.28 | 0.121 | +0.674 | 0.674 |
| 16 to 15 | ss_cold | +5.05 | +0.35 | 0.084 | +0.465 | 0.465 |
| 16 to 15 | ff_cold | +5.27 | +0.57 | 0.042 | +0.251 | 0.262 |

The worst of the corners and both edges of each step, as the datasheet gives them:

| Step and back | Largest peak (mV) | Largest overshoot (mV) | Longest settling to 2.3 mV (us) | Largest net area (nV s) | Largest absolute area (nV s) |
|---|---|---|---|---|---|
| 127 to 128 | -6.15 (ff_cold, down) | -6.15 (ff_cold, down) | 0.148 (ff_cold, down) | -0.481 (ff_cold, down) | 0.716 (ff_cold, down) |
| 71 to 72 | -5.67 (ff_cold, up) | -0.89 (ff_cold, up) | 0.048 (ss_hot, up) | +0.475 (ss_hot, down) | 0.477 (ss_hot, down) |
| 7 to 8 | +5.00 (ff_cold, down) | +0.23 (ff_cold, down) | 0.232 (ss_hot, up) | +1.456 (ss_hot, down) | 1.456 (ss_hot, down) |
| 15 to 16 | -5.35 (ff_cold, up) | -0.65 (ff_cold, up) | 0.121 (ss_hot, down) | +0.674 (ss_hot, down) | 0.674 (ss_hot, down) |

Command: `python3 -m tools.carry` (the recipe of `make carry`), run Fri Dec 25 20:41:51 UTC 2026, 901 s wall, two simulations at once.

Earlier runs of the carry from 127 to 128 alone, with windows of 4 us: the run of Fri Dec 25 09:20:30 UTC 2026 (`python3 -m tools.carry`, extracted array, tree and drivers, 505 s wall) gave overshoots of -0.12 to +0.57 mV up and -0.80 to -4.69 mV down, settled within 0.021 to 0.030 us up and 0.021 to 0.152 us down. Before the tree and drivers were drawn, the run of Fri Dec 25 03:41:54 UTC 2026 (extracted array, tree and drivers schematic, with estimated wire loads on the tree's inner nodes and 80 fF on each of the 16 gate lines) gave overshoots of +1.90 to +3.29 mV up and -6.19 to -8.99 mV down, settled within 0.025 to 0.202 us up and 0.190 to 0.261 us down, and measured no area.

This page is written by tools/carry.py on every run.
