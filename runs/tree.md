# Switch tree

The tree and its drivers were solved in one `.dc` sweep of the code (0 to 255) at each corner, with the taps held by ideal sources for the path resistance and with the real string for the leakage. All figures are schematic figures.

## Path resistance

Command: `make tree-ron` (`python3 -m circuits.generate_tree --ron tt ss_hot ss_cold ff_cold ff_3v6_hot_bcs`), started Fri Dec 25 08:36:33 UTC 2026 and ended 09:01:49 UTC (25 min 16 s for the five corners, run one after another on one core of a loaded machine), on the tree netlist without its estimated wire loads.

1 uA is drawn out of the tree output and the drop is read at every code. The corner ff_3v6_hot_bcs is a crossing, not one of the specification's corners: ff devices at 3.6 V and 125 C, with bcs resistors and capacitors. The resistors do not enter the path, since the taps are held by sources, and only the string's tap resistance below depends on them.

| Corner | Worst path | at code | A switch | Code 128 | Code 0 | Output error with no load | Driver supply current |
|---|---|---|---|---|---|---|---|
| tt (3.3 V, 27 C) | 18.92 kohm | 255 | 2.36 kohm | 14.15 kohm | 11.91 kohm | 0.60 uV | 1.14 nA |
| ss_hot (3.0 V, 125 C) | 37.54 kohm | 255 | 4.69 kohm | 23.94 kohm | 18.50 kohm | 1.43 uV | 1.36 nA |
| ss_cold (3.0 V, -40 C) | 18.60 kohm | 255 | 2.32 kohm | 12.55 kohm | 10.31 kohm | 0.60 uV | 1.03 nA |
| ff_cold (3.6 V, -40 C) | 11.36 kohm | 255 | 1.42 kohm | 9.46 kohm | 8.47 kohm | 1.90 uV | 1.26 nA |
| ff_3v6_hot_bcs (3.6 V, 125 C) | 21.49 kohm | 255 | 2.69 kohm | 16.92 kohm | 14.37 kohm | 3.12 uV | 5.36 nA |

The worst path is at the top of the string at every corner, where body effect raises the threshold of the eight switches in series (VGS 1.8 V and VSB 1.2 V at 3.0 V). It is worst at ss_hot, where the loss of mobility at 125 C outweighs the lower threshold: twice the ss_cold figure. The unit switch's comment in the netlist gives the ss_hot figure a switch.

## Source resistance of the tree output

The buffer sees the path in series with the tap's own resistance in the string, which `make tree-ron` takes from a second deck of the string alone at the same corner (fed through 10 ohm, 1 uA drawn out of the tap of each code) and adds to the path at every code.

| Corner | Worst path plus tap | at code | Path there | Tap there | At code 255 (tap) | Tap at code 128 |
|---|---|---|---|---|---|---|
| tt | 29.40 kohm | 138 | 14.39 kohm | 15.01 kohm | 19.18 kohm (0.265 kohm) | 15.01 kohm |
| ss_hot | 41.89 kohm | 168 | 26.76 kohm | 15.13 kohm | 37.83 kohm (0.293 kohm) | 16.65 kohm |
| ss_cold | 29.14 kohm | 138 | 12.82 kohm | 16.32 kohm | 18.89 kohm (0.288 kohm) | 16.33 kohm |
| ff_cold | 23.12 kohm | 135 | 9.53 kohm | 13.59 kohm | 11.60 kohm (0.241 kohm) | 13.54 kohm |
| ff_3v6_hot_bcs | 30.96 kohm | 149 | 17.48 kohm | 13.48 kohm | 21.74 kohm (0.244 kohm) | 13.78 kohm |

The tap's resistance peaks near mid-scale and falls to 0.3 kohm at code 255, so the highest sum lies between them: 41.89 kohm at code 168 at ss_hot. The buffer bench places its input behind that sum, as 26.76 kohm of path and 15.13 kohm of tap. The source resistance sets the settling of the tree output, not its DC level.

## Leakage

Command: `python3 circuits/generate_tree.py --leakage ss_hot tt --ron ss_cold tt` (the target `make tree-leakage` runs ss_hot), Thu Dec 24 21:50 to 22:01 UTC 2026, together with the earlier path run at ss_cold and tt, on the tree netlist of that time. It was not run again.

The tree output is compared with a bare copy of the string that has no tree on its taps, so the error holds both the drop across the path and the shift of the taps by the off switches.

| Corner | Worst error | at code | Path drop | Tap shift |
|---|---|---|---|---|
| ss_hot (3.0 V, 125 C) | -0.00038 LSB | 128 | -0.00003 LSB | -0.00035 LSB |
| tt (3.3 V, 27 C) | -0.00026 LSB | 151 | -0.00001 LSB | -0.00025 LSB |

The budget for tree leakage at 125 C is 0.02 LSB of INL, fifty times the worst error found.

## Wire loads of the drawn tree

Command: `make tree-loads`, that is `signoff extract signoff/tree.toml tree -j 1 --out build/treeload --to build/treeload/extracted` on build/gds/tree.gds as `make layout` drew it on Fri Dec 25 19:22 UTC 2026, then `python3 -m tools.tree_loads` and `python3 -m circuits.generate_tree`. The extraction is of capacitance only and holds 1,871 fF of wiring. tools/tree_loads.py counts every extracted capacitor on both of its nets, so a net's figure is its capacitance to the substrate plus its coupling to every other net, and writes one figure a net into circuits/tree_loads.csv. The tree's loaded view (circuits/tree_loaded.spice), which stands in for the extraction in `make schematic-run`, puts each figure on its net as one capacitor to VSS. Lumped that way, a coupling between two lines that switch in opposite directions counts once where it acts twice (B0 and B0N share 71.8 fF).

| Nets | Count | Extracted (fF) | Estimate carried before (fF) |
|---|---|---|---|
| level 0 outputs | 128 | 0.87 to 0.95 | 1.6 |
| level 1 outputs | 64 | 0.79 to 0.90 | 2.2 |
| level 2 outputs, right column (they run around the array to the left column) | 16 | 66.67 to 116.48 | 3.5 |
| level 2 outputs, left column | 16 | 1.10 to 1.18 | 3.5 |
| level 3 outputs | 16 | 0.87 to 0.94 | 6.0 |
| level 4 outputs | 8 | 1.56 to 1.63 | 11.0 |
| level 5 outputs | 4 | 2.43 to 2.50 | 21.0 |
| level 6 outputs | 2 | 4.21 | 41.0 |
| OUT | 1 | 8.38 | none |
| B0, B0N | 2 | 139.41, 144.70 | 80 each |
| B1, B1N | 2 | 126.48, 123.14 | 80 each |
| B2, B2N | 2 | 115.14, 99.36 | 80 each |
| B3, B3N | 2 | 36.29, 35.24 | 80 each |
| B4, B4N | 2 | 33.52, 32.99 | 80 each |
| B5, B5N | 2 | 31.80, 31.45 | 80 each |
| B6, B6N | 2 | 30.90, 30.68 | 80 each |
| B7, B7N | 2 | 30.52, 30.72 | 80 each |
| tap pins T0 to T255 | 256 | 0.64 to 1.20 | none |

Run `make tree-loads` again whenever the tree's layout changes, and commit circuits/tree_loads.csv with the loaded view.
