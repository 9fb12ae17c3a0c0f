# Linearity sweep stalls in gmin stepping

The first linearity bench swept the code of the whole top level in one `.dc` sweep, with the code pins fed through 1 kohm. Newton failed at every code step and ngspice fell back to dynamic gmin stepping each time, so a code took 1.6 to 2.2 s at tt. One mismatch sample of codes 0 to 255 ran for more than 16 minutes before it was stopped, and the bench runs 48 samples (12 at each of four corners).

## Cause

The cause was found with copies of the generated decks, each run over 17 codes with `set num_threads=1` (schematic):

| Deck | Corner | Code steps that fell back to gmin stepping |
|---|---|---|
| string, tree and drivers | tt | 16 of 16 |
| string, tree and drivers, `option rshunt=1e12` | tt | 0 of 16 |
| the same with the bias cell | tt | 0 of 16 |
| whole top level, `rshunt` | tt | 16 of 16 |
| the same, `itl2=500` | tt | 9 of 16 |
| the same, buffer fed from the tree output by a unit VCVS | tt | 16 of 16 |
| the same, buffer fed from a bench source at code x VREFH / 256 | tt | 0 of 16 |
| whole top level, bits as ramps, 64 sweep points a code | tt | 0 of 2, 3.4 s a code |
| string, tree and drivers, `rshunt` | ff_cold | 4 of 16 |
| the same at 27 C | ff at 27 C | 0 of 16 |
| string and tree, gate lines from bench sources, `rshunt` | ff_cold | 0 of 16 |

Three things stall Newton. Nodes inside the tree that no switch connects have almost no conductance, and 1 Tohm to ground (`rshunt`) is enough to define them. The kit's PSP devices are compiled Verilog-A and get no voltage limiting in ngspice, so when a code changes, the drivers' inverters overshoot by volts for a few iterations, and at ff_cold the tree does not come back from that. The tree output also swings far during those iterations, and the two-stage buffer on it does not return to its operating point. Tighter or looser tolerances, `itl2` up to 1000, KLU, `pivrel`, `gshunt`, larger `gmin`, classic gmin steps, Gray-code order, ideal resistors in place of rppd and a clamp on the buffer's input did not remove the fallback. Ramping the bits worked only with so many sweep points that a sample still took 8 to 13 minutes.

## Fix

The bench (benches/linearity.sp, typed out by benches/generate_linearity.py) now splits the DAC where no DC current flows. The gate lines are driven to the rails by the sweep, which is what the drivers' CMOS inverters give at DC into switch gates. The buffer is fed from a bench source at code x VREFH / 256, and the tree output is recorded beside it. The buffer's input is a MOS gate, so the tree output does not depend on the buffer. measure/linearity.py adds the tree's error times the buffer's local gain, which it takes from neighbouring codes. A sample of codes 31 to 255 now takes about 20 s of CPU at every corner.

The deck also sets `reltol=1e-6 vntol=1e-8`. With the configuration's reltol of 1e-4, the carry into code 128 at ff_cold was left 37 uV off, which read as 0.007 LSB of INL on a nominal run.

Note that the split puts bench sources between the drivers and the tree and between the tree and the buffer, which the specification does not allow in a run of the whole circuit. The whole top level is simulated on its own in the function, settling, start-up and supply benches, and the split stays listed in signoff/pending until a sweep of the whole top level runs in CI time.

## Check of the split

The whole top level, without `rshunt`, was solved alone at single codes (schematic, no mismatch) and compared with the split bench at the same codes.

| Corner | Codes | Split minus whole top level |
|---|---|---|
| tt | 40, 97, 98, 99, 100, 200, 250 | -2.2, -4.7, -4.7, -4.7, -4.7, -4.5, -0.6 uV |
| ff_cold | 40, 128, 200, 250 | -1.9, -4.8, -4.0, -0.6 uV |

The difference is a bow of 5 uV at most (0.001 LSB), which `rshunt` puts on the string through its 256 taps.

## Later change

The split described above has been replaced. The bench now drives the code pins through the drivers and the tree in one sweep and sweeps the buffer's own input in a second sweep of the same deck, so no bench source stands between two blocks. The note "Linearity bench with the drivers in the sweep" gives the route, each attempt with its CPU time, and the check against the whole top level.
