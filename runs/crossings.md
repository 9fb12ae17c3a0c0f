# Corner crossings

Each bench ran once at the crossings that the supply and temperature ranges allow, beyond the specification's four corners. Every cell, the resistor array included, is a schematic, and there is no mismatch, so the linearity figures show the systematic error alone.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ff_3v0_hot_bcs | ff | 3.0 V | 125 C | bcs |
| ff_3v0_hot_wcs | ff | 3.0 V | 125 C | wcs |
| ss_3v0_cold_bcs | ss | 3.0 V | -40 C | bcs |
| ss_3v0_hot_bcs | ss | 3.0 V | 125 C | bcs |
| ff_3v6_cold_wcs | ff | 3.6 V | -40 C | wcs |
| ff_3v0_cold_bcs | ff | 3.0 V | -40 C | bcs |
| fs_3v0_cold_wcs | fs | 3.0 V | -40 C | wcs |
| sf_3v0_hot_bcs | sf | 3.0 V | 125 C | bcs |

## Resized buffer (release 0.5)

The buffer was resized for offset margin (doc/notes/buffer-offset-margin.md), and the four benches that it moves were run again at every crossing: `python3 -m tools.crossings --jobs 2 --benches stability settling supply buffer`, started Fri Dec 25 19:48 UTC 2026, 3 min 50 s wall. Every cell is a schematic, the tree without wire loads, with no mismatch.

| Row | Limit of the specification | ff_3v0_hot_bcs | ff_3v0_hot_wcs | ss_3v0_cold_bcs | ss_3v0_hot_bcs | ff_3v6_cold_wcs | ff_3v0_cold_bcs | fs_3v0_cold_wcs | sf_3v0_hot_bcs |
|---|---|---|---|---|---|---|---|---|---|
| phase_margin | at least 55 deg | 63.6 pass | 72.9 pass | 66.7 pass | 64.6 pass | 74.4 pass | 65.4 pass | 75.3 pass | 63.6 pass |
| settle | at most 1.5 us | 0.374 pass | 0.445 pass | 0.346 pass | 0.377 pass | 0.454 pass | 0.354 pass | 0.445 pass | 0.375 pass |
| current (typical only) | at most 120 uA | 121.0 | 92.5 | 94.4 | 125.2 | 70.4 | no figure | no figure | 124.1 |
| offset, nominal (not judged) | at most 4.7 mV | -0.452 mV | -0.371 mV | -0.185 mV | -0.410 mV | -0.160 mV | -0.189 mV | -0.160 mV | -0.414 mV |

The phase margin stays at or above 63.6 degrees at every crossing (sf_3v0_hot_bcs, code 255), against the design aim of 60 degrees; the release 0.4 buffer gave 69.9 degrees there. The settling reaches 0.454 us at ff_3v6_cold_wcs, just over the 0.45 us of the settling budget's linear part, where the release 0.4 buffer gave 0.401 us; the specification's limit is 1.5 us. The supply currents that ran are those of release 0.4 to 0.01 uA, since the tail and the second stage keep their bias units.

The supply bench stopped at two cold crossings with "Timestep too small" at node vrefh, 60 ns after a code edge (ff_3v0_cold_bcs at 10 us, fs_3v0_cold_wcs at 20 us), so those cells have no figure. The stop follows the tree's schematic without wire loads, which the crossings use since the tree was drawn, rather than the buffer: with the release 0.4 buffer in a scratch copy the same bench stopped the same way at ff_3v0_cold_bcs (19:52 UTC), and with the tree's loaded view (circuits/tree_loaded.spice) in place of circuits/tree.spice the resized buffer ran at both crossings (19:53 UTC) and gave 91.3 and 70.5 uA. The linearity, start-up, function and model benches were not run again with the resized buffer; the tables below are from the release 0.4 run.

## Release 0.4

Command: `make crossings` (python3 -m tools.crossings --jobs 2), started 2026-12-25 02:36 UTC, 6 min 55 s wall and 14 min 10 s of CPU for 56 runs, two at once. Every run gave its figures, the same figures as a first run at 01:57 UTC.

### Verdicts

Each cell gives the figure and the verdict that `signoff sim` printed for the row at that crossing. With no mismatch samples, `signoff sim` leaves the linearity and offset rows unjudged, since the specification judges them over 12 samples, so those cells give the nominal figure alone. The current and function_typ rows are stated at typical only, so their verdicts here judge nothing. The model row has no bench yet.

| Row | Limit of the specification | Kind | ff_3v0_hot_bcs | ff_3v0_hot_wcs | ss_3v0_cold_bcs | ss_3v0_hot_bcs | ff_3v6_cold_wcs | ff_3v0_cold_bcs | fs_3v0_cold_wcs | sf_3v0_hot_bcs |
|---|---|---|---|---|---|---|---|---|---|---|
| inl | at most 0.5 LSB | binding | 0.00098 not judged | 0.00067 not judged | 0.0004 not judged | 0.00112 not judged | 4e-05 not judged | 0.00033 not judged | 0.00013 not judged | 0.00137 not judged |
| inl_stretch | at most 0.25 LSB | stretch | 0.00098 not judged | 0.00067 not judged | 0.0004 not judged | 0.00112 not judged | 4e-05 not judged | 0.00033 not judged | 0.00013 not judged | 0.00137 not judged |
| dnl | at most 0.25 LSB | binding | 0.00063 not judged | 0.0007 not judged | 1e-05 not judged | 4e-05 not judged | 1e-05 not judged | 1e-05 not judged | 0 not judged | 7e-05 not judged |
| monotonic | at least 0.0 LSB | binding | 0.99937 not judged | 0.9993 not judged | 0.99999 not judged | 0.99996 not judged | 0.99999 not judged | 1 not judged | 1 not judged | 0.99993 not judged |
| offset | at most 4.7 mV | binding | 0.38318 not judged | 0.31748 not judged | 0.17856 not judged | 0.36353 not judged | 0.15073 not judged | 0.18097 not judged | 0.15012 not judged | 0.36334 not judged |
| offset_stretch | at most 2.3 mV | stretch | 0.38318 not judged | 0.31748 not judged | 0.17856 not judged | 0.36353 not judged | 0.15073 not judged | 0.18097 not judged | 0.15012 not judged | 0.36334 not judged |
| settle | at most 1.5 us | binding | 0.36269 pass | 0.38297 pass | 0.35321 pass | 0.35465 pass | 0.40081 pass | 0.36437 pass | 0.40675 pass | 0.35579 pass |
| phase_margin | at least 55 deg | binding | 70.081 pass | 75.359 pass | 71.45 pass | 70.55 pass | 75.962 pass | 70.623 pass | 76.317 pass | 69.939 pass |
| startup | at most 20 us | binding | 0.43534 pass | 0.62428 pass | 0.21092 pass | 0.52787 pass | 0.18543 pass | 0.09613 pass | 0.31421 pass | 0.48787 pass |
| current | at most 120 uA | typical | 121.04 over (typical-only row) | 92.455 pass | 94.432 pass | 125.18 over (typical-only row) | 70.38 pass | 91.299 pass | 70.483 pass | 124.11 over (typical-only row) |
| function_typ | at most 2.0 LSB | typical | 0.12576 pass | 0.10464 pass | 0.08416 pass | 0.12085 pass | 0.070933 pass | 0.0848 pass | 0.07072 pass | 0.12064 pass |
| function | at most 2.0 LSB | binding | 0.12576 pass | 0.10464 pass | 0.08416 pass | 0.12085 pass | 0.070933 pass | 0.0848 pass | 0.07072 pass | 0.12064 pass |

| Bench | Crossing | Figures | Wall s |
|---|---|---|---|
| buffer | ff_3v0_cold_bcs | signed_offset_mv -0.18097, offset_mv 0.18097, bias_ua 8.5407, buffer_ua 60.605 | 1 |
| buffer | ff_3v0_hot_bcs | signed_offset_mv -0.38318, offset_mv 0.38318, bias_ua 11.852, buffer_ua 87.405 | 1 |
| buffer | ff_3v0_hot_wcs | signed_offset_mv -0.31748, offset_mv 0.31748, bias_ua 8.9546, buffer_ua 65.474 | 1 |
| buffer | ff_3v6_cold_wcs | signed_offset_mv -0.15073, offset_mv 0.15073, bias_ua 6.7425, buffer_ua 45.245 | 1 |
| buffer | fs_3v0_cold_wcs | signed_offset_mv -0.15012, offset_mv 0.15012, bias_ua 6.4834, buffer_ua 45.625 | 1 |
| buffer | sf_3v0_hot_bcs | signed_offset_mv -0.36334, offset_mv 0.36334, bias_ua 12.197, buffer_ua 90.137 | 1 |
| buffer | ss_3v0_cold_bcs | signed_offset_mv -0.17856, offset_mv 0.17856, bias_ua 8.823, buffer_ua 63.456 | 1 |
| buffer | ss_3v0_hot_bcs | signed_offset_mv -0.36353, offset_mv 0.36353, bias_ua 12.28, buffer_ua 91.125 | 1 |
| function | ff_3v0_cold_bcs | vout32 0.14978, vout85 0.39818, vout128 0.59971, vout170 0.79655, vout255 1.1949, vref_v 1.2, error32_lsb -0.045931, error85_lsb -0.054933, error128_lsb -0.062357, error170_lsb -0.069717, error255_lsb -0.0848, error_lsb 0.0848 | 11 |
| function | ff_3v0_hot_bcs | vout32 0.14957, vout85 0.39797, vout128 0.5995, vout170 0.79635, vout255 1.1947, vref_v 1.2, error32_lsb -0.091307, error85_lsb -0.09888, error128_lsb -0.10577, error170_lsb -0.1117, error255_lsb -0.12576, error_lsb 0.12576 | 9 |
| function | ff_3v0_hot_wcs | vout32 0.14965, vout85 0.39805, vout128 0.59959, vout170 0.79644, vout255 1.1948, vref_v 1.2, error32_lsb -0.075136, error85_lsb -0.081728, error128_lsb -0.087829, error170_lsb -0.092736, error255_lsb -0.10464, error_lsb 0.10464 | 9 |
| function | ff_3v6_cold_wcs | vout32 0.14982, vout85 0.39822, vout128 0.59976, vout170 0.7966, vout255 1.195, vref_v 1.2, error32_lsb -0.037483, error85_lsb -0.04544, error128_lsb -0.051861, error170_lsb -0.058176, error255_lsb -0.070933, error_lsb 0.070933 | 10 |
| function | fs_3v0_cold_wcs | vout32 0.14982, vout85 0.39822, vout128 0.59976, vout170 0.7966, vout255 1.195, vref_v 1.2, error32_lsb -0.037611, error85_lsb -0.045397, error128_lsb -0.051733, error170_lsb -0.057984, error255_lsb -0.07072, error_lsb 0.07072 | 10 |
| function | sf_3v0_hot_bcs | vout32 0.14959, vout85 0.39799, vout128 0.59953, vout170 0.79637, vout255 1.1947, vref_v 1.2, error32_lsb -0.088469, error85_lsb -0.095147, error128_lsb -0.10097, error170_lsb -0.10707, error255_lsb -0.12064, error_lsb 0.12064 | 10 |
| function | ss_3v0_cold_bcs | vout32 0.14979, vout85 0.39818, vout128 0.59971, vout170 0.79655, vout255 1.1949, vref_v 1.2, error32_lsb -0.04576, error85_lsb -0.054549, error128_lsb -0.061845, error170_lsb -0.069099, error255_lsb -0.08416, error_lsb 0.08416 | 10 |
| function | ss_3v0_hot_bcs | vout32 0.14959, vout85 0.39799, vout128 0.59953, vout170 0.79637, vout255 1.1947, vref_v 1.2, error32_lsb -0.087851, error85_lsb -0.094997, error128_lsb -0.10097, error170_lsb -0.10722, error255_lsb -0.12085, error_lsb 0.12085 | 10 |
| linearity | ff_3v0_cold_bcs | inl_lsb 0.00033, dnl_lsb 1e-05, min_step_lsb 1, vout_code32_mv 149.78, vout_code64_mv 299.76, vout_code127_mv 595.02, vout_code128_mv 599.71, vout_code200_mv 937.15, vout_code255_mv 1194.9 | 14 |
| linearity | ff_3v0_hot_bcs | inl_lsb 0.00098, dnl_lsb 0.00063, min_step_lsb 0.99937, vout_code32_mv 149.57, vout_code64_mv 299.55, vout_code127_mv 594.82, vout_code128_mv 599.5, vout_code200_mv 936.95, vout_code255_mv 1194.7 | 11 |
| linearity | ff_3v0_hot_wcs | inl_lsb 0.00067, dnl_lsb 0.0007, min_step_lsb 0.9993, vout_code32_mv 149.65, vout_code64_mv 299.63, vout_code127_mv 594.9, vout_code128_mv 599.59, vout_code200_mv 937.05, vout_code255_mv 1194.8 | 11 |
| linearity | ff_3v6_cold_wcs | inl_lsb 4e-05, dnl_lsb 1e-05, min_step_lsb 0.99999, vout_code32_mv 149.82, vout_code64_mv 299.8, vout_code127_mv 595.07, vout_code128_mv 599.76, vout_code200_mv 937.21, vout_code255_mv 1195 | 14 |
| linearity | fs_3v0_cold_wcs | inl_lsb 0.00013, dnl_lsb 0, min_step_lsb 1, vout_code32_mv 149.82, vout_code64_mv 299.8, vout_code127_mv 595.07, vout_code128_mv 599.76, vout_code200_mv 937.21, vout_code255_mv 1195 | 14 |
| linearity | sf_3v0_hot_bcs | inl_lsb 0.00137, dnl_lsb 7e-05, min_step_lsb 0.99993, vout_code32_mv 149.59, vout_code64_mv 299.57, vout_code127_mv 594.84, vout_code128_mv 599.53, vout_code200_mv 936.98, vout_code255_mv 1194.7 | 15 |
| linearity | ss_3v0_cold_bcs | inl_lsb 0.0004, dnl_lsb 1e-05, min_step_lsb 0.99999, vout_code32_mv 149.79, vout_code64_mv 299.76, vout_code127_mv 595.02, vout_code128_mv 599.71, vout_code200_mv 937.15, vout_code255_mv 1194.9 | 13 |
| linearity | ss_3v0_hot_bcs | inl_lsb 0.00112, dnl_lsb 4e-05, min_step_lsb 0.99996, vout_code32_mv 149.59, vout_code64_mv 299.57, vout_code127_mv 594.84, vout_code128_mv 599.53, vout_code200_mv 936.98, vout_code255_mv 1194.7 | 12 |
| settling | ff_3v0_cold_bcs | settle_step0_us 0.30641, step0_mv 299.95, settle_step1_us 0.36437, step1_mv -299.95, settle_us 0.36437 | 12 |
| settling | ff_3v0_hot_bcs | settle_step0_us 0.33778, step0_mv 299.96, settle_step1_us 0.36269, step1_mv -299.96, settle_us 0.36269 | 12 |
| settling | ff_3v0_hot_wcs | settle_step0_us 0.38297, step0_mv 299.96, settle_step1_us 0.34472, step1_mv -299.96, settle_us 0.38297 | 12 |
| settling | ff_3v6_cold_wcs | settle_step0_us 0.40081, step0_mv 299.95, settle_step1_us 0.34817, step1_mv -299.95, settle_us 0.40081 | 12 |
| settling | fs_3v0_cold_wcs | settle_step0_us 0.40675, step0_mv 299.96, settle_step1_us 0.35314, step1_mv -299.96, settle_us 0.40675 | 10 |
| settling | sf_3v0_hot_bcs | settle_step0_us 0.33296, step0_mv 299.96, settle_step1_us 0.35579, step1_mv -299.96, settle_us 0.35579 | 12 |
| settling | ss_3v0_cold_bcs | settle_step0_us 0.23045, step0_mv 299.95, settle_step1_us 0.35321, step1_mv -299.95, settle_us 0.35321 | 10 |
| settling | ss_3v0_hot_bcs | settle_step0_us 0.32431, step0_mv 299.96, settle_step1_us 0.35465, step1_mv -299.96, settle_us 0.35465 | 10 |
| stability | ff_3v0_cold_bcs | vout32_v 0.14978, vout128_v 0.59971, vout255_v 1.1949, pm32_deg 71.178, ugf32_mhz 2.2083, pm128_deg 70.623, ugf128_mhz 2.252, pm255_deg 71.101, ugf255_mhz 2.3183, pm_deg 70.623 | 21 |
| stability | ff_3v0_hot_bcs | vout32_v 0.14957, vout128_v 0.5995, vout255_v 1.1947, pm32_deg 71.569, ugf32_mhz 1.9261, pm128_deg 70.093, ugf128_mhz 2.0324, pm255_deg 70.081, ugf255_mhz 2.0633, pm_deg 70.081 | 15 |
| stability | ff_3v0_hot_wcs | vout32_v 0.14965, vout128_v 0.59959, vout255_v 1.1948, pm32_deg 76.41, ugf32_mhz 1.3823, pm128_deg 75.359, ugf128_mhz 1.4459, pm255_deg 75.623, ugf255_mhz 1.4638, pm_deg 75.359 | 20 |
| stability | ff_3v6_cold_wcs | vout32_v 0.14982, vout128_v 0.59976, vout255_v 1.195, pm32_deg 76.394, ugf32_mhz 1.5561, pm128_deg 75.962, ugf128_mhz 1.5844, pm255_deg 76.802, ugf255_mhz 1.627, pm_deg 75.962 | 21 |
| stability | fs_3v0_cold_wcs | vout32_v 0.14982, vout128_v 0.59976, vout255_v 1.195, pm32_deg 76.733, ugf32_mhz 1.5459, pm128_deg 76.317, ugf128_mhz 1.5736, pm255_deg 76.911, ugf255_mhz 1.6108, pm_deg 76.317 | 19 |
| stability | sf_3v0_hot_bcs | vout32_v 0.14959, vout128_v 0.59953, vout255_v 1.1947, pm32_deg 71.732, ugf32_mhz 1.9456, pm128_deg 70.191, ugf128_mhz 2.0573, pm255_deg 69.939, ugf255_mhz 2.0844, pm_deg 69.939 | 14 |
| stability | ss_3v0_cold_bcs | vout32_v 0.14979, vout128_v 0.59971, vout255_v 1.1949, pm32_deg 72.006, ugf32_mhz 2.2026, pm128_deg 71.45, ugf128_mhz 2.2485, pm255_deg 71.72, ugf255_mhz 2.3085, pm_deg 71.45 | 21 |
| stability | ss_3v0_hot_bcs | vout32_v 0.14959, vout128_v 0.59953, vout255_v 1.1947, pm32_deg 72.356, ugf32_mhz 1.9073, pm128_deg 70.845, ugf128_mhz 2.0197, pm255_deg 70.55, ugf255_mhz 2.0426, pm_deg 70.55 | 16 |
| startup | ff_3v0_cold_bcs | ready_1us_us 0.09613, final_1us_mv 899.65, ready_100us_us 0, final_100us_mv 899.65, ready_us 0.09613 | 38 |
| startup | ff_3v0_hot_bcs | ready_1us_us 0.43534, final_1us_mv 899.46, ready_100us_us 0, final_100us_mv 899.46, ready_us 0.43534 | 40 |
| startup | ff_3v0_hot_wcs | ready_1us_us 0.62428, final_1us_mv 899.55, ready_100us_us 0, final_100us_mv 899.55, ready_us 0.62428 | 36 |
| startup | ff_3v6_cold_wcs | ready_1us_us 0.18543, final_1us_mv 899.71, ready_100us_us 0, final_100us_mv 899.71, ready_us 0.18543 | 38 |
| startup | fs_3v0_cold_wcs | ready_1us_us 0.31421, final_1us_mv 899.71, ready_100us_us 0, final_100us_mv 899.71, ready_us 0.31421 | 40 |
| startup | sf_3v0_hot_bcs | ready_1us_us 0.48787, final_1us_mv 899.48, ready_100us_us 0, final_100us_mv 899.48, ready_us 0.48787 | 35 |
| startup | ss_3v0_cold_bcs | ready_1us_us 0.21092, final_1us_mv 899.66, ready_100us_us 0, final_100us_mv 899.66, ready_us 0.21092 | 44 |
| startup | ss_3v0_hot_bcs | ready_1us_us 0.52787, final_1us_mv 899.48, ready_100us_us 0, final_100us_mv 899.48, ready_us 0.52787 | 38 |
| supply | ff_3v0_cold_bcs | idd32 -6.9147e-05, iref32 -2.2152e-05, idd128 -6.9146e-05, iref128 -2.2152e-05, idd255 -6.9145e-05, iref255 -2.2152e-05, current32_ua 91.299, current128_ua 91.298, current255_ua 91.297, reference_ua 22.152, current_ua 91.299 | 12 |
| supply | ff_3v0_hot_bcs | idd32 -9.9262e-05, iref32 -2.1777e-05, idd128 -9.9261e-05, iref128 -2.1777e-05, idd255 -9.926e-05, iref255 -2.1777e-05, current32_ua 121.04, current128_ua 121.04, current255_ua 121.04, reference_ua 21.777, current_ua 121.04 | 10 |
| supply | ff_3v0_hot_wcs | idd32 -7.4433e-05, iref32 -1.8022e-05, idd128 -7.4432e-05, iref128 -1.8022e-05, idd255 -7.4431e-05, iref255 -1.8022e-05, current32_ua 92.455, current128_ua 92.454, current255_ua 92.453, reference_ua 18.022, current_ua 92.455 | 10 |
| supply | ff_3v6_cold_wcs | idd32 -5.2007e-05, iref32 -1.8373e-05, idd128 -5.1988e-05, iref128 -1.8373e-05, idd255 -5.1985e-05, iref255 -1.8373e-05, current32_ua 70.38, current128_ua 70.36, current255_ua 70.358, reference_ua 18.373, current_ua 70.38 | 12 |
| supply | fs_3v0_cold_wcs | idd32 -5.211e-05, iref32 -1.8373e-05, idd128 -5.2109e-05, iref128 -1.8373e-05, idd255 -5.2108e-05, iref255 -1.8373e-05, current32_ua 70.483, current128_ua 70.482, current255_ua 70.481, reference_ua 18.373, current_ua 70.483 | 12 |
| supply | sf_3v0_hot_bcs | idd32 -0.00010234, iref32 -2.1777e-05, idd128 -0.00010234, iref128 -2.1777e-05, idd255 -0.00010233, iref255 -2.1777e-05, current32_ua 124.11, current128_ua 124.11, current255_ua 124.11, reference_ua 21.777, current_ua 124.11 | 12 |
| supply | ss_3v0_cold_bcs | idd32 -7.228e-05, iref32 -2.2152e-05, idd128 -7.2279e-05, iref128 -2.2152e-05, idd255 -7.2278e-05, iref255 -2.2152e-05, current32_ua 94.432, current128_ua 94.431, current255_ua 94.43, reference_ua 22.152, current_ua 94.432 | 11 |
| supply | ss_3v0_hot_bcs | idd32 -0.00010341, iref32 -2.1777e-05, idd128 -0.00010341, iref128 -2.1777e-05, idd255 -0.0001034, iref255 -2.1777e-05, current32_ua 125.18, current128_ua 125.18, current255_ua 125.18, reference_ua 21.777, current_ua 125.18 | 11 |

### Findings

Every row that `signoff sim` judged held at every crossing, apart from the typical-only current row below, and no block stopped working, so nothing was mended. The nominal linearity and offset figures are far inside their limits (at most 0.0014 LSB of INL and 0.38 mV of offset), but they were not judged over mismatch samples at these crossings.

The supply current passes 120 uA at 125 C with bcs resistors: 121.0 uA (ff), 125.2 uA (ss) and 124.1 uA (sf), all at 3.0 V. A constant-gm bias sets a current near 1/(μCox R²), so the buffer's current rises as the mobility falls with heat and as the bcs resistor falls, and the bcs string draws 21.8 uA of reference current against 18.0 uA with wcs. The specification gives the current at typical 3.3 V and 27 C only, where the row holds, so this is no miss.
