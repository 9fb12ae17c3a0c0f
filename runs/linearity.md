# Linearity

The linearity bench (benches/linearity.sp) holds the whole DAC once. One `.dc` sweep sets the code pins D7..D0 through 1 kohm and records the tree output at codes 32 to 255, and a second sweep of the same deck records the buffer's own DC transfer curve in unity gain, from 0.13 V to 1.21 V in 20 mV steps. measure/linearity.py reads VOUT at each code off that curve at the code's tree output and takes the endpoint INL, the DNL and the smallest step over codes 32 to 255. The note "Linearity bench with the drivers in the sweep" gives the route and its attempts.

All figures below use the extracted array (build/gds/ladder.gds of 2026-12-25 00:45 UTC, parasitics "rc") with the other cells as schematics.

## Mismatch runs

Command: `signoff sim signoff/leyladder.toml linearity --samples 12 -j 2`, started 2026-12-25 01:28 UTC, 12 samples at each corner (seeds 1 to 12), every row met.

| Corner | Worst INL | Worst DNL | Smallest step |
|---|---|---|---|
| tt | 0.08384 LSB | 0.02955 LSB | 0.9833 LSB |
| ss_hot | 0.08276 LSB | 0.02801 LSB | 0.98344 LSB |
| ss_cold | 0.08299 LSB | 0.02819 LSB | 0.98352 LSB |
| ff_cold | 0.08485 LSB | 0.03127 LSB | 0.98313 LSB |

The limits of the specification are 0.5 LSB of INL (0.25 LSB stretch), 0.25 LSB of DNL and a smallest step of at least 0 LSB. In every sample the spline through every other buffer point missed the rest by 1.2e-5 LSB or less, and the tree outputs lay between 0.1498 V and 1.1951 V, inside the buffer sweep.

## CPU time

The 48 samples took 28 min 13 s of CPU in all (14 min 25 s wall on two cores), about 35 s a sample with signoff's own work. ngspice's analysis time a sample:

| Corner | Least | Mean | Most | Operating points that went through gmin stepping |
|---|---|---|---|---|
| tt | 30.8 s | 35.0 s | 40.6 s | 2 a sample (the first point of each sweep) |
| ss_hot | 25.7 s | 28.6 s | 33.0 s | 2 a sample |
| ss_cold | 29.1 s | 35.8 s | 40.6 s | 2 a sample |
| ff_cold | 27.5 s | 35.5 s | 41.5 s | 2 a sample |

## Whole top level at single codes

The whole circuits/leyladder.spice netlist was solved alone, one operating point a code, at each corner with no mismatch, and compared with one sample of the bench at the same corner. Both use the 100 Tohm shunt from every node to ground that the bench sets, because without it the whole top level's operating point at code 255 fails at ff_cold.

Command: `make linearity-check` (python3 -m tools.linearity_check), started 2026-12-25 01:54 UTC.

| Corner | Code | Whole top VOUT (mV) | Linearity bench VOUT (mV) | Bench minus whole top, VOUT (uV) | Bench minus whole top, tree output (uV) | Analysis s | gmin stepping |
|---|---|---|---|---|---|---|---|
| tt | 32 | 149.76070 | 149.76070 | +0.00 | +0.00 | 5.3 | 1 |
| tt | 64 | 299.74090 | 299.74090 | +0.00 | +0.00 | 5.5 | 1 |
| tt | 127 | 595.00614 | 595.00614 | +0.00 | +0.00 | 5.4 | 1 |
| tt | 128 | 599.70159 | 599.70159 | +0.00 | +0.00 | 4.6 | 1 |
| tt | 200 | 937.15432 | 937.15432 | +0.00 | +0.00 | 4.5 | 1 |
| tt | 255 | 1194.92381 | 1194.92381 | +0.00 | +0.00 | 4.7 | 1 |
| tt | linearity bench, one sample | | | | | 37.8 | |
| ss_hot | 32 | 149.66584 | 149.66584 | +0.00 | +0.00 | 5.0 | 1 |
| ss_hot | 64 | 299.64987 | 299.64987 | +0.00 | +0.00 | 5.2 | 1 |
| ss_hot | 127 | 594.92517 | 594.92517 | +0.00 | +0.00 | 5.3 | 1 |
| ss_hot | 128 | 599.61971 | 599.61971 | +0.00 | +0.00 | 5.4 | 1 |
| ss_hot | 200 | 937.08092 | 937.08092 | +0.00 | +0.00 | 4.1 | 1 |
| ss_hot | 255 | 1194.85634 | 1194.85634 | +0.00 | +0.00 | 5.1 | 1 |
| ss_hot | linearity bench, one sample | | | | | 35.1 | |
| ss_cold | 32 | 149.82779 | 149.82779 | +0.00 | +0.00 | 4.2 | 1 |
| ss_cold | 64 | 299.80927 | 299.80927 | +0.00 | +0.00 | 5.3 | 1 |
| ss_cold | 127 | 595.07708 | 595.07708 | +0.00 | +0.00 | 6.1 | 1 |
| ss_cold | 128 | 599.77188 | 599.77188 | +0.00 | +0.00 | 5.8 | 1 |
| ss_cold | 200 | 937.22747 | 937.22747 | +0.00 | +0.00 | 6.3 | 1 |
| ss_cold | 255 | 1194.99998 | 1194.99998 | +0.00 | +0.00 | 5.4 | 1 |
| ss_cold | linearity bench, one sample | | | | | 37.8 | |
| ff_cold | 32 | 149.78947 | 149.78947 | +0.00 | +0.00 | 5.6 | 1 |
| ff_cold | 64 | 299.76616 | 299.76616 | +0.00 | +0.00 | 5.4 | 1 |
| ff_cold | 127 | 595.02373 | 595.02373 | +0.00 | +0.00 | 5.6 | 1 |
| ff_cold | 128 | 599.72003 | 599.72003 | +0.00 | +0.00 | 6.1 | 1 |
| ff_cold | 200 | 937.16595 | 937.16595 | +0.00 | +0.00 | 4.5 | 1 |
| ff_cold | 255 | 1194.93006 | 1194.93006 | +0.00 | +0.00 | 3.6 | 1 |
| ff_cold | linearity bench, one sample | | | | | 34.4 | |

The columns of differences are printed to 0.01 uV. An earlier run of the tool, before it set the shunt on the whole top level (the deck that `--rshunt none` now writes), put the bench 0.03 to 0.09 uV below the whole top level at tt, ss_hot and ss_cold, and failed at code 255 at ff_cold.
