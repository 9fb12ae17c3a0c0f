# Model bench timing

The model bench (model/bench.py, bench "model" of signoff/leyladder.toml) runs the whole DAC on transistors through a staircase of all 256 codes, beside the block simulations that feed the model. The staircase used to be one ngspice run. It is now split into pieces that run side by side, each from the operating point of the code above its own first one, so that every code is entered from the code above and held as long as in one staircase (benches/generate_model.py). The bench keeps as many ngspice runs going at once as `--jobs` says, else the environment variable JOBS, else 4. From three runs up one run is left to the block simulations and each of the others takes a piece, so JOBS=4 gives three pieces; with one or two runs every run takes a piece. `--pieces` sets the number of pieces directly.

Both runs below simulated the ladder extracted from build/gds/ladder.gds and the tree, drivers, buffer and bias from their schematics, at tt with no mismatch. Times are from `/usr/bin/time -v` around `signoff sim`, extraction of the ladder included.

| | Before: one staircase | After: three pieces |
|---|---|---|
| Command | `signoff sim signoff/leyladder.toml model --corner tt` | `JOBS=3 signoff sim signoff/leyladder.toml model --corner tt` (see below) |
| Started, ended (UTC, Dec 25 2026) | 08:04:30, 08:13:32 | 08:36:21, 08:41:34 |
| ngspice runs at once | 2 | 4 |
| Wall time | 9 min 1 s | 5 min 13 s |
| CPU time (user and system) | 647.6 s | 832.6 s |
| Staircase: ngspice analysis time | 535.5 s | 307.3, 305.6 and 268.4 s |
| Staircase: time points | 22,640 | 7,512, 7,646 and 7,531 |
| Tree sweep: ngspice analysis time | 102.0 s | 204.5 s |
| Load average of the machine (8 cores) | 0.2 at the start, 2.4 during the run | 6.0 at the start, 14.5 during the run, 11.6 at the end |

The second run was made while JOBS still counted pieces, with one more run for the blocks. The bench now reads JOBS as runs at once, and the same three pieces in four runs are what it does with JOBS=4 or with JOBS unset.

The machine was shared with other simulations, and far more loaded during the second run. The same decks ran slower there: 36 to 41 ms a time point in the pieces against 23.7 ms in the one staircase, and 204 s against 102 s for the unchanged tree sweep. The split itself adds 49 time points (0.2 %) and two operating points of the whole DAC, so the extra CPU time of the second run is the load's. On an idle machine the three pieces at 23.7 ms a point would take about 180 s each, which gives an estimated wall time near 3.3 minutes with three pieces (JOBS=4) and near 2.5 minutes with four (JOBS=5). These two figures are estimates, not runs.

Every transistor figure of the bench came out the same in both runs, which shows that the pieces start from a correct state and measure what one staircase measured:

| Figure | Before | After |
|---|---|---|
| sim_inl_lsb | 0.0191397 | 0.0191397 |
| sim_dnl_lsb | 0.0176389 | 0.0176389 |
| sim_offset_mv | -0.210189 | -0.210189 |
| sim_settle_us | 0.415486 | 0.415486 |
| drift_uv | 6.22055 | 6.22055 |
| model against transistors with the buffer as a table (error_mv before, table_error_mv after) | 0.0114607 mV (code 1) | 0.0114607 mV (code 1) |
| a piece's first code against the piece above (boundary_uv) | | 0.046 uV |

The second run printed error_mv = 0.0271 mV from an earlier form of the buffer's equation near ground. The bench as it stands was run once more on two cores, `JOBS=2 signoff sim signoff/leyladder.toml model --corner tt` (Dec 25 08:48:14 to 08:55:44 UTC, load average near 5.5): two pieces, 7 min 30 s of wall time, 774.9 s of CPU time, the same transistor figures as above and a boundary of 0.00007 uV. Its model figures, extracted array, schematic tree, drivers, buffer and bias:

| Figure | Model of equations | Transistors |
|---|---|---|
| worst \|model - transistors\| over codes 0 to 255 (error_mv, the model row) | 0.0248 mV (code 2) | |
| worst \|model - transistors\| over codes 32 to 255 | 0.0060 mV | |
| the same with the buffer replayed from its sweep (table_error_mv) | 0.0115 mV (code 1) | |
| endpoint INL, codes 32 to 255 | 0.0190 LSB | 0.0191 LSB |
| DNL, codes 32 to 255 | 0.0176 LSB | 0.0176 LSB |
| buffer offset at code 128 | -0.212 mV | -0.210 mV |
| VOUT at code 0 | 1.197 mV | 1.185 mV |
| settling to 2.3 mV, code 64 to 128 and back | 0.348 us | 0.415 us |

The model's string is solved from resistors read off the extracted array (coarse 40.60 to 40.90 kohm, fine strings 4.153 to 4.157 kohm, mid-scale tap 15.08 kohm), and its buffer is an offset of -0.215 mV at 0.6 V in, a closed-loop gain of 1.0000169 and a knee of 1.30 mV near ground, with no floor seen at tt.

An earlier run of the bench outside signoff, with four pieces on two ngspice runs at once and the same netlists (`python3 -m model.bench --pieces 4 --jobs 2`, Dec 25 08:27 to 08:35 UTC, load average near 10), gave the same transistor figures, a boundary of 0.031 uV, 7 min 34 s of wall time and 752.6 s of CPU time.

## With the tree and drivers extracted

On the release 0.4 checkout (c403a7c), `JOBS=2 taskset -c 2,3 signoff sim signoff/leyladder.toml model --corner tt -j 1` (Dec 25 2026 15:00 to 15:09 UTC, extracted array, tree and drivers, buffer and bias from their schematics, other simulations on four of the other cores) took 9 min 21 s of wall time and 1,010 s of CPU time. Each analysis time below is ngspice's own, which is wall time.

| Block | Codes | Time points | Analysis time |
|---|---|---|---|
| staircase, piece 1 | 255 to 117, and code 0 | 11,279 | 447.6 s |
| staircase, piece 2 | 116 to 1, and the 64 to 128 step | 11,149 | 411.9 s |
| tree sweeps, open and loaded | 0 to 255 | 511 each | 138.5 s |

The loaded tree sweep went through gmin stepping at every code change; with the test current off between codes it takes 19 to 34 s (doc/notes/model-tree-sweep.md). The two DC block decks now run on the netlist without its capacitors (doc/notes/dc-benches-without-capacitors.md); the tree's sweeps took as long with them and without them, because the fallback cost more than the matrix.

The pieces held the same number of time points, yet the first took 9 % longer. A fit of the two pieces' times to their points after edges (65 an edge) and their other points gives 45.5 ms and 16.5 ms a point. benches/generate_model.py now counts a settled point as a third of one after an edge when it shares out the codes, which moves the boundary of two pieces from code 117 to code 123. In `taskset -c 0,1 make sim JOBS=2` of Dec 25 2026 16:08 UTC the two pieces took 493.5 s and 481.8 s, and with four pieces in `make sim` on 8 cores at 16:26 UTC they took 264.5, 266.2, 240.3 and 269.3 s.

The model bench's figures in `make sim` on 8 cores (16:26 UTC) are the same to every printed digit as on the release 0.4 checkout (error_mv 0.0248354 at code 2, sim_settle_us 0.415901, drift_uv 6.22013) except boundary_uv, which follows the pieces (0.018 uV with two pieces on the release checkout, 0.032 uV with four). The 2-core run of 16:08 UTC printed the same worst error (0.0248 mV at code 2) and drift (6.220 uV) in its log, with a boundary of 0.001 uV; its folder was not kept to compare every figure.
