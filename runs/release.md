# Release 0.6 sign-off

The four configurations were run whole by `.ci/run` on a clean clone of commit d487140, with an empty HOME and CI=true, on 8 cores with nothing else running. `make test` drew the array, the tree, the drivers, the buffer and the bias, wrote the netlists and gm/ID tables, ran the project's rule scripts and the Python tests (683 passed), then ran `signoff run` on each configuration side by side, each with `-j 8`. The runs were not made with `--release`. `.ci/run` started at Sat Dec 26 2026 01:44:30 UTC and ended at 02:01:51 UTC (17 min 20 s, 114.5 CPU minutes), rc 0. signoff/pending held macro-drawn alone.

The four `--release` runs were then made side by side in another clean clone, of commit 8f62ca2 (the circuits, benches and configurations of d487140, with records, documents, two measurement refactors and the model-fault record's extraction changed), after `make netlists layout gmid`, each with `-j 6` on cores 2 to 7 (`taskset -c 2-7`) while `make test JOBS=2` ran on cores 0 and 1. They started at 02:25:30 UTC and each ended in SIGNOFF PASS: the array's in 4 min 09 s, the buffer's in 36 s, the tree's in 9 min 42 s and the whole DAC's in 21 min 06 s (88.6 CPU minutes). The whole DAC's values.csv gives the same rows, places and values as that of `.ci/run`.

An earlier `.ci/run`, of commit 448969b at 01:10 UTC (the same design and the same pivot threshold of 0.01, with the buffer bench on KLU), ended in SIGNOFF FAIL on the whole DAC, because one of the 48 buffer runs under the mirror fault found no operating point, which signoff does not count as a catch (doc/notes/extracted-buffer-klu-pivot.md). Its spec check passed.

## The whole DAC

Last line: `SIGNOFF PASS leyladder: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`. Lock 2 of 2, spec 16 of 16 (770 s), faults 3 of 3 (233 s). Every leaf block is extracted: the array with wire resistance and capacitance, the tree, drivers, buffer and bias with capacitance. Only the routes between blocks carry estimated loads.

| Row | Worst value (where) | Limit | Values |
|---|---|---|---|
| inl | 0.08456 LSB (ff_cold sample 4) | at most 0.5 | 48, from 0.03741 |
| inl_stretch | 0.08456 LSB (ff_cold sample 4) | at most 0.25 | 48 |
| dnl | 0.03128 LSB (ff_cold sample 8) | at most 0.25 | 48, from 0.02217 |
| monotonic | 0.98313 LSB (ff_cold sample 8) | at least 0 | 48, up to 0.98699 |
| offset | 1.04709 mV (ss_hot sample 6) | at most 4.7 | 48, from 0.017135; buffer and bias alone |
| offset_stretch | 1.04709 mV (ss_hot sample 6) | at most 2.3 | 48 |
| settle | 0.46435 us (ss_hot) | at most 1.5 | 4, from 0.36433 |
| phase_margin | 65.069 deg (ff_cold) | at least 55 | 4, up to 74.944 |
| startup | 0.49912 us (ss_hot) | at most 20 | 4, from 0.15826 |
| current | 90.494 uA (tt) | at most 120 | tt only |
| function_typ | 0.084373 LSB (tt) | at most 2 | tt only |
| function | 0.10315 LSB (ss_hot) | at most 2 | 4, from 0.06752 |
| model | 0.014329 mV (tt) | at most 1 | tt only; worst at code 2 |
| powerdown_current_typ (own) | 0.32033 nA (tt) | at most 100 | tt only |
| powerdown_current (own) | 4.3228 nA (ss_hot) | at most 1000 | 4, from 0.15808 |
| wake (own) | 1.3087 us (ss_cold) | at most 20 | 4, from 0.77125 |
| wake_level (own) | 0.48351 mV (ss_hot) | at most 7 | 4, from 0.31651 |
| fall (own) | 4.2393 us (ss_hot) | at most 5 | 4, from 1.5243 |

Planted faults, each with `build = "make layout"`: mirror_half_length was caught by offset (58.68 mV at ss_hot sample 9, 48 of 48 outside), miller_wrong_node by phase_margin (11.87 deg at ss_hot, 4 of 4 outside) and wake_clamp_wrong_line by wake_level (1195.31 mV at tt, 4 of 4 outside). The Miller and wake faults patch the netlist and the layout script alike (doc/notes/layout-faults-reach-the-benches.md).

Against release 0.5 (buffer and bias from their schematics), the settling went from 0.426 us at ss_cold to 0.464 us at ss_hot, the worst phase margin from 65.48 to 65.07 degrees, the start-up from 0.758 to 0.499 us, and the offset's worst sample from 0.734 to 1.047 mV; the extracted buffer holds each finger as a device with its own mismatch draw, so the samples are other draws, and the 600-sample run gives the same sigma (runs/buffer_offset.md).

## The buffer and bias

Last line: `SIGNOFF PASS buffer: 6 passed; not applicable: lef, rebuilt, goals`. DRC without violation in both blocks; LVS 19 devices and 8 ports in the buffer, 41 devices and 6 ports in the bias; 697.8 fF and 186.5 fF of extracted wiring; areas 7,998.6 and 2,234.6 um². loop_pm 61.607 deg at ff_cold (at least 55), from benches/loop.sp with the input held at 0.15, 0.6 and 1.2 V behind the tree's eight switches and 16.71 kohm:

| Corner | Worst phase margin (deg) | Unity-gain frequency at 0.15 / 0.6 / 1.2 V (MHz) |
|---|---|---|
| tt | 67.82 | 2.14 / 2.19 / 2.18 |
| ss_hot | 71.76 | 1.69 / 1.76 / 1.70 |
| ss_cold | 72.70 | 1.99 / 2.03 / 2.01 |
| ff_cold | 61.61 | 2.64 / 2.70 / 2.72 |

On the schematics the same bench gave 68.25, 72.28, 73.24 and 61.81 degrees (runs/loop.md). The fault miller_plate_wrong_node, which joins the Miller capacitor's top plate to the zero resistor's out1 end in the layout script alone, was caught by LVS (unmatched nets out1 and zc).

## The tree and its drivers

Last line: `SIGNOFF PASS tree: 6 passed; not applicable: lef, rebuilt, goals`. DRC without violation in both blocks, LVS 510 devices and 274 ports in the tree and 32 devices and 26 ports in the drivers, 1,871 fF and 31.6 fF of extracted wiring. tree_error 0.001055 LSB at ss_hot (at most 0.02, 4 values from 0.000158). The wrong_gate fault was caught by LVS.

## The array

Last line: `SIGNOFF PASS ladder: 6 passed; not applicable: lef, rebuilt, goals`. DRC without violation, LVS 320 devices and 258 ports, 1,979 fF and 1,391 resistors of extracted wiring, tap_inl 0.08505 LSB at ff_cold sample 4 (at most 0.5, 36 values from 0.03716). narrow_unit was caught by LVS and slim_string by tap_inl (0.83704 LSB at ss_hot sample 3, 36 of 36 outside).

# Release 0.5 sign-off (earlier)

The three configurations were run whole by `.ci/run` on a clean clone of commit 1190783, with an empty HOME and CI=true, on 8 cores with nothing else running. `make test` drew the array, the tree and the drivers, wrote the netlists and gm/ID tables, ran the project's rule scripts and the Python tests (629 passed), then ran `signoff run` on each configuration side by side, each with `-j 8`. The runs were not made with `--release`. The three `--release` runs were then made side by side in another clean clone, of commit 835f2c4 (the same circuits, benches and configurations as 1190783, with records and documents changed), after `make netlists layout gmid`, each with `-j 6` on cores 2 to 7 (`taskset -c 2-7`) while `make test JOBS=2` ran on cores 0 and 1 and, for the first four minutes, `make sim JOBS=2` on cores 2 and 3. They started at 22:29 UTC and each ended in SIGNOFF PASS: the array's in 4 min 34 s, the tree's in 9 min 33 s and the whole DAC's in 20 min 12 s (80.8 CPU minutes). Every row gave the figure below to the last digit, and the whole DAC's values.csv is identical to the one of `.ci/run`. `.ci/run` started at Fri Dec 25 2026 21:59 UTC and ended at 22:16 UTC (17 min 07 s, 112 CPU minutes), rc 0. signoff/pending held buffer-drawn, macro-drawn and make-sim-2-cores.

An earlier `.ci/run`, of commit c3d669c at 21:08 UTC, ended in SIGNOFF FAIL on the whole DAC, because its wake fault left the wake row without a figure, which signoff does not count as a catch (doc/notes/wake-fault-no-figure.md). Its spec check passed with the same figures.

## The whole DAC

Last line: `SIGNOFF PASS leyladder: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`. Lock 2 of 2, spec 16 of 16 (778 s), faults 3 of 3 (217 s). The array is extracted with wire resistance and capacitance, the tree and drivers with capacitance, and the buffer and bias are simulated from their schematics, with the sizes of release 0.5 (doc/notes/buffer-offset-margin.md) and the power-down switches.

| Row | Worst value (where) | Limit | Values |
|---|---|---|---|
| inl | 0.08451 LSB (ff_cold sample 4) | at most 0.5 | 48, from 0.03738 |
| inl_stretch | 0.08451 LSB (ff_cold sample 4) | at most 0.25 | 48 |
| dnl | 0.03128 LSB (ff_cold sample 8) | at most 0.25 | 48, from 0.02217 |
| monotonic | 0.98313 LSB (ff_cold sample 8) | at least 0 | 48, up to 0.98699 |
| offset | 0.73446 mV (ss_hot sample 2) | at most 4.7 | 48, from 0.067564; buffer and bias alone, schematic |
| offset_stretch | 0.73446 mV (ss_hot sample 2) | at most 2.3 | 48 |
| settle | 0.42604 us (ss_cold) | at most 1.5 | 4, from 0.35396 |
| phase_margin | 65.483 deg (ff_cold) | at least 55 | 4, up to 75.597 |
| startup | 0.75786 us (ss_hot) | at most 20 | 4, from 0.14314 |
| current | 90.013 uA (tt) | at most 120 | tt only |
| function_typ | 0.085013 LSB (tt) | at most 2 | tt only |
| function | 0.104 LSB (ss_hot) | at most 2 | 4, from 0.067947 |
| model | 0.014277 mV (tt) | at most 1 | tt only; worst at code 2 |
| powerdown_current_typ (own) | 0.35743 nA (tt) | at most 100 | tt only |
| powerdown_current (own) | 4.1955 nA (ss_hot) | at most 1000 | 4, from 0.26037 |
| wake (own) | 1.287 us (ss_cold) | at most 20 | 4, from 0.74999 |
| wake_level (own) | 0.48753 mV (ss_hot) | at most 7 | 4, from 0.31845 |
| fall (own) | 4.1918 us (ss_hot) | at most 5 | 4, from 1.5059 |

Planted faults: mirror_half_length was caught by offset (58.17 mV at ss_hot sample 8, 48 of 48 outside), miller_wrong_node by phase_margin (12.14 deg at ss_hot, 4 of 4 outside), and wake_clamp_wrong_line by wake_level (1195.31 mV at tt, 4 of 4 outside).

## The tree and its drivers

Last line: `SIGNOFF PASS tree: 6 passed; not applicable: lef, rebuilt, goals`. DRC without violation in both blocks, LVS 510 devices and 274 ports in the tree and 32 devices and 26 ports in the drivers, 1,871 fF and 31.6 fF of extracted wiring. tree_error 0.001112 LSB at ss_hot (at most 0.02, 4 values from 0.000169), against 0.000154 LSB at release 0.4; its bench holds the buffer, now resized, as the tree's load, and the rise was not traced further. The wrong_gate fault was caught by LVS (port B2 has one gate too many, B2N one too few).

## The array

Last line: `SIGNOFF PASS ladder: 6 passed; not applicable: lef, rebuilt, goals`. DRC without violation, LVS 320 devices and 258 ports, 1,979 fF and 1,391 resistors of extracted wiring, tap_inl 0.08505 LSB at ff_cold sample 4 (at most 0.5, 36 values from 0.03716 at tt, ss_hot and ff_cold). narrow_unit was caught by LVS and slim_string by tap_inl (0.83704 LSB at ss_hot sample 3, 36 of 36 outside).

# Release 0.4 sign-off (earlier)

The three configurations of the project were run with `--release` in a clean clone of the project, one after another, on six of the machine's eight cores (`taskset -c 2-7`, `-j 6`), after `make netlists layout gmid` had drawn the array, the tree and the drivers and written the netlists and gm/ID tables. The other two cores ran `make test JOBS=2` in another clone for most of that time. Each ended in SIGNOFF PASS. signoff/pending held only the rows buffer-drawn and macro-drawn, the buffer's and the macro's configurations of later releases.

The clone was at commit 23b050a when the runs began. The array's own run failed first (10:11 UTC) because both of its planted faults stopped in their build: the array script's new resistance report looked up unit widths by cell name, and the faults draw cells of their own names (doc/notes/layout-fault-cell-names.md). The fix (commit d9fc287) changes only what the script prints; the clone was moved to it during the whole DAC's run, and the array's run was started again.

## The whole DAC

Command: `signoff run signoff/leyladder.toml --release -j 6`, signoff 1.6c, started 2026-12-25 10:16:38 UTC, ended 10:34:05 UTC (17 min 27 s), 81.4 CPU minutes.

Last line: `SIGNOFF PASS leyladder: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`

| Check | Result |
|---|---|
| lock | pass, 2 of 2 items |
| spec | pass, 11 of 11 items, 896 s |
| faults | pass, 2 of 2 items, 151 s |
| logic, liberty, arcs, reference | not applicable: no Liberty view, the rows are judged on ngspice benches and the Python model |
| rebuilt, goals | not applicable: no [[rebuilt]] view, no [[goal]] with a bound |

Rows, as the run printed them. The array is extracted from build/gds/ladder.gds with wire resistance and capacitance, and the tree and drivers from build/gds/tree.gds and build/gds/drivers.gds with capacitance, in every bench that holds them; the buffer and bias are simulated from their schematics.

| Row | Worst value (where) | Limit | Values |
|---|---|---|---|
| inl | 0.08487 LSB (ff_cold sample 4) | at most 0.5 | 48, from 0.03729 |
| inl_stretch | 0.08487 LSB (ff_cold sample 4) | at most 0.25 | 48 |
| dnl | 0.03127 LSB (ff_cold sample 8) | at most 0.25 | 48, from 0.02217 |
| monotonic | 0.98313 LSB (ff_cold sample 8) | at least 0 | 48, up to 0.98699 |
| offset | 2.0965 mV (ss_hot sample 2) | at most 4.7 | 48, from 0.0017544; buffer and bias alone, schematic |
| offset_stretch | 2.0965 mV (ss_hot sample 2) | at most 2.3 | 48 |
| settle | 0.40203 us (ss_cold) | at most 1.5 | 4, from 0.36455 |
| phase_margin | 70.809 deg (ff_cold) | at least 55 | 4, up to 76.504 |
| startup | 0.70144 us (ss_hot) | at most 20 | 4, from 0.14132 |
| current | 90.013 uA (tt) | at most 120 | tt only |
| function_typ | 0.08288 LSB (tt) | at most 2 | tt only |
| function | 0.097387 LSB (ss_hot) | at most 2 | 4, from 0.066667 |
| model | 0.024835 mV (tt) | at most 1 | tt only; the model of equations, worst at code 2 |

Planted faults: miller_wrong_node was caught by phase_margin (20.2448 deg at ss_cold, 4 of 4 values outside), and mirror_half_length by offset (74.90137 mV at ss_hot sample 3, 48 of 48 outside).

## The tree and its drivers

Command: `signoff run signoff/tree.toml --release -j 6`, started 2026-12-25 10:12:25 UTC, ended 10:16:38 UTC, 15.7 CPU minutes.

Last line: `SIGNOFF PASS tree: 6 passed; not applicable: lef, rebuilt, goals`

| Check | Result |
|---|---|
| lock | pass, 2 of 2 items |
| drc | pass, tree and drivers with no violation |
| lvs | pass, tree 510 devices and 274 ports, drivers 32 devices and 26 ports |
| pex | pass, tree 1,871 fF and drivers 31.6 fF of wiring, capacitance only |
| spec | pass: tree_error 0.000154 LSB (at most 0.02) at ss_hot, 4 values from 0.00007 |
| faults | pass: wrong_gate caught by LVS (port B2 has one gate too many, B2N one too few) |
| lef, rebuilt, goals | not applicable: no LEF is handed over, no [[rebuilt]] view, no [[goal]] |

## The array

Command: `signoff run signoff/ladder.toml --release -j 6`, started 2026-12-25 10:35:54 UTC, ended 10:38:01 UTC.

Last line: `SIGNOFF PASS ladder: 6 passed; not applicable: lef, rebuilt, goals`

The tap INL row now runs at tt, ss_hot and ff_cold: 0.08505 LSB at ff_cold sample 4 (limit 0.5), 36 values from 0.03716. The narrow unit was caught by LVS (xrf7_3 is W=4 in the schematic and W=3.8 in the layout), and the slim string by tap_inl (0.75066 to 0.83704 LSB, 36 of 36 outside).

## CPU of the whole DAC's run, before and after the tree was drawn

Both runs were made side by side in clean clones, with `-j 3` each, from 09:10 UTC, on 8 cores that other simulations shared (load average 5 to 11), under `/usr/bin/time`. Times under load run longer than on a quiet machine, so compare the two with each other.

| Run | Commit | Tree and drivers | CPU | Wall |
|---|---|---|---|---|
| before | 0f8f36e, release 0.3 | schematics with estimated loads | 72.1 min | 35 min 19 s |
| after | 4a9012d | extracted, capacitance only | 87.9 min | 34 min 39 s |

The run of the release 0.3 checkout reported its lock check failed, because the shared lock now holds the tree's, the buffer's and the macro's files; every other check ran and passed, so its CPU is the whole run's. The 16 CPU minutes more come from the extracted tree and drivers in every bench, and from the model bench, whose staircase now runs in pieces (runs/model_bench.md).

# Release 0.3 sign-off (earlier)

Both configurations of the project were run with `--release` on the same checkout, one after the other starting two seconds apart, on 8 cores, after `make layout netlists gmid` had drawn build/gds/ladder.gds and written the netlists and gm/ID tables. Both ended in SIGNOFF PASS. signoff/pending was empty.

An earlier start of both, at 04:25 UTC on a freshly booted machine, ended in SIGNOFF FAIL within a minute because build/gds/ladder.gds had not been drawn yet (every item that needs the layout reported that the file was missing). `make test` draws the array before it calls `signoff run`; the two release commands were then started again from the same checkout.

## The whole DAC

Command: `signoff run signoff/leyladder.toml --release`, signoff 1.6c, started 2026-12-25 04:29:10 UTC, ended 04:44:59 UTC.

Last line: `SIGNOFF PASS leyladder: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`

| Check | Result |
|---|---|
| lock | pass, 2 of 2 items |
| spec | pass, 11 of 11 items, 885 s |
| faults | pass, 2 of 2 items, 63 s |
| logic, liberty, arcs, reference | not applicable: no Liberty view, the rows are judged on ngspice benches and the Python model |
| rebuilt, goals | not applicable: no [[rebuilt]] view, no [[goal]] with a bound |

Rows, as the run printed them. The ladder is extracted from build/gds/ladder.gds with wire resistance and capacitance in every bench that holds it; the drivers, tree, buffer and bias are simulated from their schematics.

| Row | Worst value (where) | Limit | Values |
|---|---|---|---|
| inl | 0.08485 LSB (ff_cold sample 4) | at most 0.5 | 48, from 0.03722 |
| inl_stretch | 0.08485 LSB (ff_cold sample 4) | at most 0.25 | 48 |
| dnl | 0.03127 LSB (ff_cold sample 8) | at most 0.25 | 48, from 0.02217 |
| monotonic | 0.98313 LSB (ff_cold sample 8) | at least 0 | 48, up to 0.98699 |
| offset | 2.096451 mV (ss_hot sample 2) | at most 4.7 | 48, from 0.0017544; buffer and bias alone, schematic |
| offset_stretch | 2.096451 mV (ss_hot sample 2) | at most 2.3 | 48 |
| settle | 0.402127 us (ss_cold) | at most 1.5 | 4, from 0.36479 |
| phase_margin | 70.8693 deg (ff_cold) | at least 55 | 4, up to 76.543 |
| startup | 0.702601 us (ss_hot) | at most 20 | 4, from 0.14861 |
| current | 90.01292 uA (tt) | at most 120 | 1, stated at tt only |
| function_typ | 0.08288 LSB (tt) | at most 2 | 1 |
| function | 0.09738667 LSB (ss_hot) | at most 2 | 4, from 0.066667 |
| model | 0.0114607 mV (tt) | at most 1 | 1, at tt only |

The model bench (model/bench.py) printed at tt: |model - transistors| from 0.0000 to 0.0115 mV over codes 0 to 255, worst at code 1 (model 4.8433 mV, transistors 4.8318 mV), and 0.052 uV over codes 32 to 255; model INL 0.0191353 LSB against 0.0191397 simulated, DNL 0.0176375 against 0.0176401, offset -0.210207 mV against -0.210188, settling 0.348021 us against 0.415726 us; staircase drift over the last third of a window at most 6.22 uV. Its simulations took 522 s (whole DAC, 256 codes), 111 s (tree), 1.1 s (buffer) of ngspice analysis time.

Planted faults, each applied by signoff to a copy:

| Fault | Patch | Caught by |
|---|---|---|
| mirror_half_length | output-side mirror device of the buffer drawn at half its length | spec:offset, 74.90 mV at ss_hot sample 3; all 48 values outside, from 43.489 |
| miller_wrong_node | Miller capacitor returned to the mirror node | spec:phase_margin, 20.26 deg at ss_cold; all 4 values outside |

## The drawn array

Command: `signoff run signoff/ladder.toml --release`, signoff 1.6c, started 2026-12-25 04:29:12 UTC, ended 04:30:50 UTC.

Last line: `SIGNOFF PASS ladder: 6 passed; not applicable: lef, rebuilt, goals`

| Check | Result |
|---|---|
| lock | pass, 2 of 2 items |
| drc | pass, 1 of 1, 17 s; density rules run only on cells with density = true (none here), antenna rules are not run |
| lvs | pass, 1 of 1, 2 s |
| pex | pass, 1 of 1, 6 s |
| spec | pass, 2 of 2, 48 s: tap_inl 0.08429 LSB (at most 0.5) at tt sample 4, 12 values from 0.03806; corners tt, ss_hot, ff_cold. Resistors were typical in every run, since no corner of this configuration sets them |
| faults | pass, 2 of 2, 50 s |
| lef, rebuilt, goals | not applicable |

Figure printed: ladder.area_um2 = 18303.

| Fault | Patch | Caught by |
|---|---|---|
| narrow_unit | one fine unit (xrf7_3) drawn 3.8 um wide instead of 4 um | lvs: W=4 in the schematic, W=3.8 in the layout |
| slim_string | every unit of fine string 7 drawn 3.64 um wide | spec:tap_inl, 0.83579 LSB at tt sample 3; all 12 values outside, from 0.75094 |

## Schematic run

`make schematic-run`, the whole DAC's run with the ladder's schematic in place of its extraction, gives the README's schematic column. It is not a sign-off of the release: its configuration has another name, and it is recorded in the README with its own start time.
