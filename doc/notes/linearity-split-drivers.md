# Linearity bench with the drivers in the sweep

The linearity bench (benches/linearity.sp, typed out by benches/generate_linearity.py) holds every block of the DAC once, and no bench source stands between two blocks. One DC sweep moves two things at once, because the buffer is not wired to the tree (doc/notes/linearity-bench-time.md):

| Sweep | What moves | What is recorded | Points |
|---|---|---|---|
| code | a sweep voltage that sets the code pins D7..D0 through 1 kohm, which drive the drivers and the tree | tree output at codes 32 to 255 | 447 (two a code) |
| buffer | the buffer input, from a bench source behind 30 kohm (the tree's path at mid-scale) that follows the same sweep voltage, with the buffer in unity gain | VOUT from 0.13 V to 1.21 V | 447 (2.4 mV steps) |

measure/linearity.py reads VOUT at each code off a cubic spline through the buffer's curve, at that code's tree output. At DC this is exact, because the buffer's input is a MOS gate and the tree output is the same with the buffer on it or not. The measurement fails if a tree output lies outside the buffer sweep, or if a spline through every other buffer point misses the points left out by more than 0.001 LSB. In the 48 mismatch samples of runs/linearity.md it missed them by 1.2e-5 LSB or less, and the spline through every point is better still.

Between two recorded codes the sweep takes one extra point, at which the code changes while the reference is at 0 V. With no voltage on the string, the tree has nothing to pass while the drivers switch, and the next point raises the reference again at the new code. The reference is a bench source anyway (1.2 V through 10 ohms), and it is back at 1.2 V at every recorded point.

## Why the reference dips

A code change at full reference stalls Newton at ff_cold. The kit's PSP devices get no voltage limiting in ngspice, so the drivers' inverters overshoot by volts for a few iterations after a code change. The drivers alone still converge in about 16 iterations a code, but the switch gates follow the overshoot, the tree's junctions are thrown far forward, and Newton walks them back by about one thermal voltage an iteration, which at -40 C is slow. With the string at 0 V the tree's nodes sit at 0 V whatever the gates do.

## Attempts

Each attempt is one sample of the extracted array with schematic cells, no mismatch, one ngspice thread, run with `signoff sim` through a throw-away configuration. Times are ngspice's analysis time for the sample.

| Attempt | Corner | Code steps that fell back to gmin stepping | Analysis time |
|---|---|---|---|
| one point a code, `rshunt=1e12`, buffer in 2 mV steps, default solver | tt | 0 of 224 | 147 s code sweep, 230 s in all |
| the same with KLU and 10 mV buffer steps | tt | 0 of 224 | 20 s code sweep, 27 s in all |
| the same | ss_cold | 0 of 224 | 33 s, 38 s in all |
| the same | ff_cold | 98 of 224 | 352 s, 358 s in all |
| the same, bits ramped over four points a code | ff_cold | 56 in the first 4 minutes | stopped |
| the same, one point a code, `itl2=400` | ff_cold | 25 | stopped after 11 CPU minutes, sweep unfinished |
| codes 31 to 63, drivers alone | ff_cold | 0 of 32 | 0.06 s, 516 iterations |
| codes 31 to 63, string, drivers and tree | ff_cold | 14 of 32 | 27 s, 3553 iterations |
| the same with `reltol=1e-4`, or with `vntol=1e-6` | ff_cold | 13 and 14 of 32 | 33 s and 34 s |
| the same with the reference dip, four points a code | ff_cold | 0 of 32 | 7.5 s, 1103 iterations |
| the same with the reference dip, two points a code | ff_cold | 0 of 32 | 5.5 s, 820 iterations |
| two points a code, `rshunt=1e12`, 10 mV buffer steps | tt, ss_hot, ss_cold, ff_cold | 0 of 224 at each | 36, 42, 45, 44 s |
| the bench as it stands, `rshunt=1e14`, 20 mV buffer steps, 12 mismatch samples a corner | tt, ss_hot, ss_cold, ff_cold | 0 of 224 in every sample | most 41, 33, 41, 42 s; mean 35 s |

At every corner only the first operating point of each sweep goes through gmin stepping. The tree output with the reference dip agrees with the sweep without it within 0.001 uV at codes 31 to 63. At tt the sweep without the dip agreed within 0.2 uV with the old bench, whose gate lines came from bench sources.

KLU solves the extracted string (about 1,700 resistors and 5,600 capacitors) about seven times faster than the default solver for the same number of iterations. The buffer sweep costs about 10 s at 10 mV and about 5 s at 20 mV, and a 20 mV grid still leaves the spline error far below 0.001 LSB.

The shunt from every node to ground is 100 Tohm. Without any shunt the first operating point fails at ff_cold. 1 Tohm, which the old bench used, bowed the extracted string by up to 8 uV against the whole top level (0.002 LSB), because the extracted array has many more nodes than the schematic. With 100 Tohm the bench agrees with the whole top level without a shunt within 0.09 uV, and the iteration counts are the same.

## Whole top level at single codes

`make linearity-check` (tools/linearity_check.py) solves the whole circuits/leyladder.spice netlist alone, one operating point a code at codes 32, 64, 127, 128, 200 and 255, and compares it with the bench at every corner of the specification. Both use the project's cells with the extracted array. runs/linearity.md holds its table.

Each operating point starts from nothing and goes through gmin stepping once. Without a shunt it took 4.0 to 8.1 s a code at tt, ss_hot and ss_cold, and 6.8 to 42 s at ff_cold, where code 255 failed to converge. With the bench's 100 Tohm shunt it took 3.6 to 8.6 s a code at ff_cold and 4.1 to 6.3 s at the other corners, converged at every code, and agreed with the bench within 0.01 uV at every corner. The whole top level without the shunt agreed with the bench within 0.09 uV at tt, ss_hot and ss_cold. The tool's `--rshunt none` runs it without the shunt.

## How to check

Run `signoff sim signoff/leyladder.toml linearity --corner ff_cold --samples 0` and look in the run's log for "Starting dynamic gmin stepping": it must appear once, for the sweep's first point. Run `make linearity-check` and read the bench-minus-whole-top columns, which must stay within a few tenths of a microvolt.
