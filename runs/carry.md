# Carry glitch

At the carry from code 127 to 128 every bit of the code changes, so every level of the switch tree changes state at once. Gate feedthrough kicks the taps and the tree output, and VOUT glitches before it settles to its new level. benches/carry.sp steps the whole DAC from code 127 to 128 at 1 us and back at 5 us, code pins D7..D0 through 1 kohm with 2 ns edges, into 10 pF, with the time step held to 1 ns.

measure/carry.py takes each edge's window of 4 us, from the start of the code edge to the next edge or the end of the run, and the final level as VOUT at the window's end. It gives:

| Figure | Definition |
|---|---|
| peak | deviation of VOUT from the final level of largest magnitude in the window, with its sign |
| overshoot | excursion beyond the span of the levels before the edge and at the window's end, with its sign |
| settled | time from the edge until VOUT stays within 2.3 mV of the final level |
| net area | integral of VOUT less the final level over the whole 4 us window, with its sign (nV s) |
| absolute area | the same integral of the magnitude (nV s) |

Both the peak and the areas hold the code step itself, since VOUT starts one LSB (4.69 mV) from its final level: below it on the up edge and above it on the down edge. A step of one LSB that settled with a time constant of 10 ns would alone give a net area of 0.047 nV s, negative up and positive down. The overshoot gives the glitch alone.

Every drawn block is extracted as signoff/leyladder.toml gives it: ladder from build/gds/ladder.gds of 2026-12-25 09:09 UTC, parasitics "rc"; tree from build/gds/tree.gds of 2026-12-25 09:09 UTC, parasitics "c"; drivers from build/gds/drivers.gds of 2026-12-25 09:09 UTC, parasitics "c". signoff writes the netlists it simulates to build/carry/run/netlists, and tools/carry.py checks that each corner's deck included exactly these extractions. Schematic: buffer, bias. The routes between blocks carry the top level's estimated loads. No mismatch.

| Corner | Edge | Peak (mV) | Overshoot (mV) | Settled to 2.3 mV (us) | Net area (nV s) | Absolute area (nV s) |
|---|---|---|---|---|---|---|
| tt | 127 to 128 | -4.82 | +0.48 | 0.025 | -0.065 | 0.203 |
| tt | 128 to 127 | +4.70 | -2.33 | 0.100 | -0.267 | 0.425 |
| ss_hot | 127 to 128 | -4.74 | +0.40 | 0.030 | -0.096 | 0.236 |
| ss_hot | 128 to 127 | +4.70 | -1.10 | 0.022 | -0.080 | 0.289 |
| ss_cold | 127 to 128 | -4.81 | -0.12 | 0.029 | -0.185 | 0.208 |
| ss_cold | 128 to 127 | +4.70 | -0.80 | 0.021 | -0.025 | 0.245 |
| ff_cold | 127 to 128 | -5.02 | +0.57 | 0.021 | -0.046 | 0.174 |
| ff_cold | 128 to 127 | +4.70 | -4.69 | 0.152 | -0.523 | 0.648 |

Command: `python3 -m tools.carry` (the recipe of `make carry`), run Fri Dec 25 09:20:30 UTC 2026, 505 s wall, two corners at once.

Before the tree and drivers were drawn, the run of Fri Dec 25 03:41:54 UTC 2026 (`python3 -m tools.carry`, extracted array, tree and drivers schematic, with estimated wire loads on the tree's inner nodes and 80 fF on each of the 16 gate lines) gave overshoots of +1.90 to +3.29 mV up and -6.19 to -8.99 mV down, settled within 0.025 to 0.202 us up and 0.190 to 0.261 us down, and measured no area.

This page is written by tools/carry.py on every run.
