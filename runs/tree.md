# Switch tree

The tree and its drivers were solved in one `.dc` sweep of the code (0 to 255) at each corner, with the taps held by ideal sources for the path resistance and with the real string for the leakage. All figures are schematic figures.

Command: `python3 circuits/generate_tree.py --leakage ss_hot tt --ron ss_cold tt` (the targets `make tree-leakage` and `make tree-ron` run one corner each)

Date: Thu Dec 24 21:50 to 22:01 UTC 2026 (10 min 45 s for the four decks, run one after another)

## Path resistance

1 uA is drawn out of the tree output and the drop is read at every code.

| Corner | Worst path | at code | Code 0 | Output error with no load | Driver supply current |
|---|---|---|---|---|---|
| ss_cold (3.0 V, -40 C) | 18.60 kohm | 255 | 10.31 kohm | 0.60 uV | 1.03 nA |
| tt (3.3 V, 27 C) | 18.92 kohm | 255 | 11.91 kohm | 0.60 uV | 1.14 nA |

The worst path is at the top of the string, where body effect raises the threshold of the eight switches in series. It adds to the tap's own resistance (up to 15 kohm at mid-scale) and sets the settling of the tree output, not its DC level.

## Leakage

The tree output is compared with a bare copy of the string that has no tree on its taps, so the error holds both the drop across the path and the shift of the taps by the off switches.

| Corner | Worst error | at code | Path drop | Tap shift |
|---|---|---|---|---|
| ss_hot (3.0 V, 125 C) | -0.00038 LSB | 128 | -0.00003 LSB | -0.00035 LSB |
| tt (3.3 V, 27 C) | -0.00026 LSB | 151 | -0.00001 LSB | -0.00025 LSB |

The budget for tree leakage at 125 C is 0.02 LSB of INL, fifty times the worst error found.
