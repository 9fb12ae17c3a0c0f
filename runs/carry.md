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

Every drawn block is extracted as signoff/leyladder.toml gives it: ladder from build/gds/ladder.gds of 2026-12-25 19:21 UTC, parasitics "rc"; tree from build/gds/tree.gds of 2026-12-25 19:22 UTC, parasitics "c"; drivers from build/gds/drivers.gds of 2026-12-25 19:21 UTC, parasitics "c". signoff writes the netlists it simulates to build/carry/run/netlists, and tools/carry.py checks that each deck at each corner included exactly these extractions. Schematic: buffer, bias. The routes between blocks carry the top level's estimated loads. No mismatch.

| Edge | Corner | Peak (mV) | Overshoot (mV) | Settled to 2.3 mV (us) | Net area (nV s) | Absolute area (nV s) |
|---|---|---|---|---|---|---|
| 127 to 128 | tt | -4.82 | +0.48 | 0.025 | -0.065 | 0.203 |
| 127 to 128 | ss_hot | -4.74 | +0.40 | 0.030 | -0.096 | 0.236 |
| 127 to 128 | ss_cold | -4.81 | -0.12 | 0.029 | -0.185 | 0.208 |
| 127 to 128 | ff_cold | -5.02 | +0.57 | 0.021 | -0.046 | 0.174 |
| 128 to 127 | tt | +4.70 | -2.33 | 0.100 | -0.267 | 0.425 |
| 128 to 127 | ss_hot | +4.70 | -1.10 | 0.022 | -0.080 | 0.289 |
| 128 to 127 | ss_cold | +4.70 | -0.80 | 0.021 | -0.025 | 0.245 |
| 128 to 127 | ff_cold | +4.70 | -4.69 | 0.152 | -0.523 | 0.648 |
| 71 to 72 | tt | -4.87 | -0.10 | 0.036 | -0.216 | 0.239 |
| 71 to 72 | ss_hot | -4.80 | -0.04 | 0.051 | -0.322 | 0.326 |
| 71 to 72 | ss_cold | -4.86 | -0.10 | 0.048 | -0.293 | 0.300 |
| 71 to 72 | ff_cold | -4.97 | +0.23 | 0.026 | -0.131 | 0.184 |
| 72 to 71 | tt | +4.77 | +0.00 | 0.029 | +0.305 | 0.305 |
| 72 to 71 | ss_hot | +4.76 | +0.00 | 0.045 | +0.449 | 0.449 |
| 72 to 71 | ss_cold | +4.76 | +0.00 | 0.039 | +0.357 | 0.357 |
| 72 to 71 | ff_cold | +4.84 | +0.06 | 0.021 | +0.170 | 0.171 |
| 7 to 8 | tt | -4.84 | -0.08 | 0.171 | -1.031 | 1.031 |
| 7 to 8 | ss_hot | -4.79 | -0.06 | 0.279 | -1.704 | 1.704 |
| 7 to 8 | ss_cold | -4.84 | -0.08 | 0.150 | -0.898 | 0.898 |
| 7 to 8 | ff_cold | -4.89 | -0.12 | 0.119 | -0.691 | 0.691 |
| 8 to 7 | tt | +4.86 | +0.10 | 0.168 | +1.070 | 1.070 |
| 8 to 7 | ss_hot | +4.77 | +0.06 | 0.262 | +1.699 | 1.699 |
| 8 to 7 | ss_cold | +4.85 | +0.09 | 0.149 | +0.931 | 0.931 |
| 8 to 7 | ff_cold | +4.91 | +0.13 | 0.119 | +0.727 | 0.727 |
| 15 to 16 | tt | -4.85 | -0.16 | 0.065 | -0.391 | 0.391 |
| 15 to 16 | ss_hot | -4.78 | -0.09 | 0.097 | -0.613 | 0.613 |
| 15 to 16 | ss_cold | -4.86 | -0.17 | 0.069 | -0.415 | 0.415 |
| 15 to 16 | ff_cold | -4.94 | -0.25 | 0.047 | -0.266 | 0.272 |
| 16 to 15 | tt | +4.82 | +0.13 | 0.082 | +0.469 | 0.469 |
| 16 to 15 | ss_hot | +4.76 | +0.06 | 0.126 | +0.741 | 0.741 |
| 16 to 15 | ss_cold | +4.80 | +0.10 | 0.092 | +0.515 | 0.515 |
| 16 to 15 | ff_cold | +4.88 | +0.19 | 0.053 | +0.300 | 0.303 |

The worst of the corners and both edges of each step, as the datasheet gives them:

| Step and back | Largest peak (mV) | Largest overshoot (mV) | Longest settling to 2.3 mV (us) | Largest net area (nV s) | Largest absolute area (nV s) |
|---|---|---|---|---|---|
| 127 to 128 | -5.02 (ff_cold, up) | -4.69 (ff_cold, down) | 0.152 (ff_cold, down) | -0.523 (ff_cold, down) | 0.648 (ff_cold, down) |
| 71 to 72 | -4.97 (ff_cold, up) | +0.23 (ff_cold, up) | 0.051 (ss_hot, up) | +0.449 (ss_hot, down) | 0.449 (ss_hot, down) |
| 7 to 8 | +4.91 (ff_cold, down) | +0.13 (ff_cold, down) | 0.279 (ss_hot, up) | -1.704 (ss_hot, up) | 1.704 (ss_hot, up) |
| 15 to 16 | -4.94 (ff_cold, up) | -0.25 (ff_cold, up) | 0.126 (ss_hot, down) | +0.741 (ss_hot, down) | 0.741 (ss_hot, down) |

Command: `python3 -m tools.carry` (the recipe of `make carry`), run Fri Dec 25 19:39:31 UTC 2026, 869 s wall, two simulations at once.

Earlier runs of the carry from 127 to 128 alone, with windows of 4 us: the run of Fri Dec 25 09:20:30 UTC 2026 (`python3 -m tools.carry`, extracted array, tree and drivers, 505 s wall) gave overshoots of -0.12 to +0.57 mV up and -0.80 to -4.69 mV down, settled within 0.021 to 0.030 us up and 0.021 to 0.152 us down. Before the tree and drivers were drawn, the run of Fri Dec 25 03:41:54 UTC 2026 (extracted array, tree and drivers schematic, with estimated wire loads on the tree's inner nodes and 80 fF on each of the 16 gate lines) gave overshoots of +1.90 to +3.29 mV up and -6.19 to -8.99 mV down, settled within 0.025 to 0.202 us up and 0.190 to 0.261 us down, and measured no area.

This page is written by tools/carry.py on every run.
