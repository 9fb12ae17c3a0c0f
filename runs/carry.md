# Carry glitch

At the carry from code 127 to 128 every bit of the code changes, so every level of the switch tree changes state at once. Gate feedthrough kicks the taps and the tree output, and VOUT glitches before it settles to its new level. benches/carry.sp steps the whole DAC from code 127 to 128 at 1 us and back at 5 us, code pins D7..D0 through 1 kohm with 2 ns edges, into 10 pF, with the time step held to 1 ns. measure/carry.py takes, for each edge, the largest deviation of VOUT from its level at the end of the 4 us window (with its sign) and the time from the code edge until VOUT stays within 2.3 mV of that level.

Note that the peak of the up edge holds the step itself, since VOUT starts one LSB (4.69 mV) below its final level. The overshoot columns give the glitch alone, as the excursion beyond the span of the levels before and after the edge.

Extracted array (build/gds/ladder.gds of 2026-12-25 00:45 UTC, parasitics "rc"); tree, drivers, buffer and bias schematic. No mismatch.

| Corner | Peak, up (mV) | Peak, down (mV) | Settled to 2.3 mV, up (us) | Settled to 2.3 mV, down (us) | Overshoot, up (mV) | Overshoot, down (mV) |
|---|---|---|---|---|---|---|
| tt | -4.8563 | -8.0978 | 0.1511 | 0.2181 | 2.6848 | -8.0978 |
| ss_hot | -4.7628 | -8.5091 | 0.20179 | 0.26112 | 3.2859 | -8.5091 |
| ss_cold | -4.7839 | -6.1869 | 0.025071 | 0.22725 | 1.9024 | -6.1869 |
| ff_cold | -5.092 | -8.9854 | 0.10829 | 0.18952 | 2.3445 | -8.9854 |

Command: `python3 -m tools.carry` (the recipe of `make carry`), run Fri Dec 25 03:41:54 UTC 2026, 382 s wall, two corners at once.

This page is written by tools/carry.py on every run.
