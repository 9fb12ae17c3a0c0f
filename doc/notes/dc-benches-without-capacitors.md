# DC benches on the netlist without its capacitors

With the tree extracted, a sample of the linearity bench took 33 to 43 s of CPU at tt, and `make sim` on 2 cores took 16 to 17.5 minutes against an aim of 15. The linearity bench runs DC analyses alone, yet it simulated the extracted array's 6,686 capacitors and the tree's 4,236.

## Cause

A capacitor is open at DC and ngspice loads nothing for it in a DC analysis, but its four matrix entries stay in the matrix, and KLU fills in around them and factors them at every Newton step. The same deck and cells of one tt sample, each on its own core at the same time (Dec 25 2026 14:31 UTC), took 4,364 iterations in every case:

| Capacitors in cells.spice | Analysis time |
|---|---|
| all 11,030 | 38.3 s |
| the array's, without the tree's | 30.9 s |
| the tree's, without the array's | 17.4 s |
| none | 15.7 s |

The tree output and the buffer curve of the four runs agreed within 0.13 nV and to every printed digit of INL, DNL and smallest step. Earlier, `signoff` was thought to leave a bench no way to drop them, because it gives a cell one kind of parasitics for every bench (doc/notes/linearity-bench-time.md).

## Fix

A bench with `command` in place of `deck` receives signoff's netlist and header and writes its own decks. The linearity bench now runs through tools/dc_bench.py: it takes benches/linearity.sp unchanged, puts signoff's corner header and a copy of the netlist without its capacitor lines in place of the leaf cells, refuses the deck if it runs any analysis other than `dc` or `op`, and runs measure/linearity.py on the run folder, where it finds the files that the deck wrote. The model bench does the same for its two DC block decks (the tree's and the string's), and keeps the whole netlist for the staircase and the buffer's AC and transient runs. Every transient and AC bench still simulates the capacitors.

`signoff sim signoff/leyladder.toml linearity --corner tt --samples 2` gave the same figures through the new command as through the old deck (INL 0.04929 and 0.07442 LSB, DNL 0.02489 and 0.02711 LSB, smallest step 0.98676 and 0.98655 LSB, and each printed VOUT), with 21.5 s of analysis a sample.

## How to check

The log of each linearity run (command.log in its folder) names the number of capacitors left out and prints ngspice's iterations and analysis time. tests/test_dc_decks.py holds the filter to capacitor lines and their continuations, and holds the runner to decks with DC analyses alone.
