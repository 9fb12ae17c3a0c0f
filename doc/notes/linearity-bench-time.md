# Time of the linearity bench

A sample of the linearity bench (benches/linearity.sp) took about 41 s of CPU at tt, where a single DC sweep of 256 codes had been expected to take about 4 s. Its time was traced with ngspice's own counters (`rusage all` after each sweep) and a profile (`perf record`), on the deck and cells that `signoff sim signoff/leyladder.toml linearity --corner tt --samples 0` wrote on Dec 25 2026 08:04 UTC: drawn array extracted with wire resistance and capacitance, tree, drivers, buffer and bias from their schematics, one ngspice thread on an otherwise idle core.

## Where the time goes

| Part | Iterations | Analysis time |
|---|---|---|
| first operating point of the code sweep (dynamic gmin stepping) | 897 | 5.1 s |
| 446 further points of the code sweep, two a code | 3,568 | 22.7 s |
| buffer sweep, 55 points, of which its own first operating point | 927, about 900 | 5.6 s |
| whole deck | 5,392 | 33.5 s |

Every iteration solves the whole circuit, 8,178 equations, in about 6.2 ms: 2.7 ms to load the devices (the PSP evaluation of the 510 tree switches is the largest single item in the profile), 3.0 ms to factor and 0.2 ms to solve. Three things make it slow:

- The buffer is not wired to the tree, yet the second sweep solved the string, tree and drivers again, and its first point went through gmin stepping a second time. That cost 5.6 s for 55 buffer points.
- Each code costs two Newton solves of about 8 iterations in all. With the code held and only the reference dipping, a point takes about 4 iterations, so the code change accounts for the other half. Without the dip the sweep of codes 32 to 96 took 14,330 iterations instead of 1,922, so the dip stays (doc/notes/linearity-split-drivers.md).
- The extracted array's 6,686 capacitors carry no current at DC, but their entries stay in the matrix and KLU fills in around them. With them taken out of a copy of cells.spice the first operating point took the same 897 iterations in 2.8 s instead of 6.2 s: 74,062 matrix entries instead of 146,010, and 0.45 s of factoring instead of 2.93 s. `signoff` gives a cell one kind of parasitics for every bench, so the bench cannot drop them.

These did not help: skipping the plain Newton attempt before gmin stepping (4,331 iterations against 4,332), and starting the sweep at a point with the reference at 0 V (895 iterations for the first point against 897). A gmin factor of 100 cut the first point to 672 iterations, but it was not tried at the other corners and was not taken.

## Change

The deck now runs one DC sweep. The sweep voltage that sets the code pins also moves the buffer input, through the same 30 kohm, in a straight line from 0.13 V to 1.21 V over the 447 points, and VOUT is written beside it. Both circuits are solved at every point as before, so the deck goes through gmin stepping once. Every code, the reference dip, the tolerances (reltol 1e-6, vntol 1e-8) and the measurement stay as they were. The buffer's curve now has 447 points 2.4 mV apart instead of 55 points 20 mV apart, so measure/linearity.py's check of the spline reads 3e-8 LSB instead of 4.5e-6 LSB.

| Corner, no mismatch | Old deck | New deck | VOUT, new minus old, worst code | INL, new minus old |
|---|---|---|---|---|
| tt, each alone on a core | 5,392 iterations, 33.5 s | 4,332 iterations, 27.0 s | 0.001 uV | 1.2e-9 LSB |
| ff_cold, side by side on two cores, machine load about 6 | 5,788 iterations, 44.1 s | 5,024 iterations, 38.9 s | 0.0005 uV | 3.3e-8 LSB |

At ss_cold and ss_hot the new deck took 4,451 and 4,233 iterations, and only its first point went through gmin stepping. In `taskset -c 0,1 make sim JOBS=2` of Dec 25 2026 08:57 UTC the 12 mismatch samples at tt took 4,156 to 4,636 iterations each, and gave the same INL (0.0382 to 0.08384 LSB), DNL and smallest step to every printed digit as the old deck in `make sim` of 08:26 UTC. Their analysis times there (28 to 72 s) are not comparable with the table above, because the machine was loaded by other simulations.

## How to check

Run `signoff sim signoff/leyladder.toml linearity --corner ff_cold --samples 0` and read the run's log: "Starting dynamic gmin stepping" must appear once, and `rusage` prints the iterations and the analysis time at the end.

## Later change

The bench now runs as a command on signoff's netlist without its capacitors, which halves the time of a sample at tt (doc/notes/dc-benches-without-capacitors.md). The deck, its sweep and its tolerances are unchanged.
