# Tree DC bench as a staircase in time

The tree's own row (tree_error) holds the drawn tree and drivers with the buffer and bias in unity gain as its load, and reads the tree output against the selected tap at every code from 32 to 255. The first deck swept a code voltage in one DC sweep, as the tree's own checks in circuits/generate_tree.py do. It took more than 10 CPU minutes at tt and had not finished, because every code step fell back to dynamic gmin stepping.

## Cause

The kit's PSP devices get no voltage limiting in ngspice, so the drivers' inverters overshoot by volts for a few Newton iterations after a code change (the same cause as in doc/notes/linearity-split-drivers.md). Without the buffer the tree's nodes recover in about 25 iterations a code. With the buffer's loop closed, the overshoot reaches the buffer's input, the loop swings to a rail and Newton does not come back before the iteration limit.

## Attempts

Each attempt ran the bench's deck as `signoff sim` wrote it (extracted tree and drivers, tt, one ngspice thread) over 6 codes from 32, on a machine loaded by other simulations, so the times compare with each other only.

| Attempt | Code steps in gmin stepping | Time for 6 codes |
|---|---|---|
| one DC point a code | 6 of 6 | 39 s |
| the same with `itl1` and `itl2` at 1000 | 6 of 6 | 124 s |
| the same with KLU | 6 of 6 | 19 s |
| bits ramped over four points of ten a code | 3 of 5 | 15 s |
| the reference dipped to 0 V while the code changes, four points a code | 0 | 21 s |
| codes in Gray order | 7 of 12 | 40 s |
| the drivers' supply dipped to 1 V while the code changes | the restore step failed outright | |
| gate lines from bench sources, no drivers | 0 | 2 s after the first point |
| the buffer alone, input in 4.7 mV steps | 0 | 0.1 s a step |
| a transient staircase, 1 us a code, 5 ns edges, 300 ns largest step | none after the first point | 0.9 s a code |

## Fix

benches/treedc.sp (typed out by benches/generate_treedc.py) drives the code pins with a staircase in time: each code is held for 1 us with 5 ns edges through 1 kohm, and the deck reads the tree output and every tap at the end of each hold (`linearize` on the 1 us grid). The timestep control takes the drivers through each edge. A whole run takes about 4.5 CPU minutes a corner. At tt the error is 0.00014 LSB, so 1 us of hold leaves no settling in the figure.
