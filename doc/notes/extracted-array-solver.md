# Operating points stall on the extracted array

Once signoff/leyladder.toml gave the ladder its layout, with wire resistance extracted, the stability and settling benches ran for more than 7 minutes of CPU a corner without finishing, where the schematic runs had taken seconds.

## Cause

The stability deck of tt (the whole top level at code 32) was copied out of the sign-off run folder and its first operating point was solved alone with `set num_threads=1`, once with the schematic ladder and once with the extracted one. Both fell into dynamic gmin stepping and reached the same VOUT (0.149758 V and 0.149761 V). The schematic run took 5.0 s of CPU and the extracted run 309.5 s. The extracted array adds 1,375 wire resistors, 106 dummy units and 5,617 capacitors, many of them coupling one tap net to the next, and ngspice's default Sparse 1.3 solver spends its time on that matrix in every gmin step.

## Fix

The configuration's spice options add `klu`. The same extracted operating point then took 6.9 s of CPU, with VOUT unchanged to the seventh digit (0.1497609 V).

## How to check

Copy run.sp and cells.spice of build/signoff/leyladder/spec/stability/tt/, keep the `.control` block up to its first `op`, and run it with and without `klu` in its `.option` line.
