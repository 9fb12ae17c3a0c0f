# Start-up of the schematic-only run without wire loads

Once the tree was drawn, its netlist lost the estimated wire loads, because LVS refuses capacitors in a schematic and the extraction now carries the real ones. The gate-line loads left the top level for the same reason. `make schematic-run`, which simulates every block from its schematic for the README's side-by-side column, then failed the start-up bench at three of four corners: at tt ngspice stopped with "Timestep too small" on node VREFH at 0.22 us of the 1 us ramp. The extracted run passed at every corner (0.70 us worst, ss_hot).

## Cause

Without any capacitance on the tree's inner nodes and gate lines, the switches' junctions and the string's taps form nodes with almost no charge storage, and the ramp's fast start drives them stiff. The run that the column names had always carried the estimated loads.

## Fix

circuits/generate_tree.py types out two views from one list of switches: circuits/tree.spice, bare, for LVS and extraction, and circuits/tree_loaded.spice, with the estimated wire loads that the schematic carried before the tree was drawn (inner nodes at 0.2 fF/um across the columns that they collect, 80 fF a gate line). The schematic-only configuration of `make schematic-run` gives the tree its loaded view. The start-up bench of that configuration then gave 0.33 us at tt (`signoff sim` of the startup bench, Fri Dec 25 10:07 UTC 2026).

## Loads from the extraction

The estimates did not match the drawn tree. Its extraction gives 99 to 145 fF on B0 to B2 and their complements, where the view put 80 fF, 67 to 116 fF on the right column's 16 level-2 nodes, which run around the array, where the view put 3.5 fF, and 5 to 10 times less than the estimate on levels 3 to 6. The loaded view now takes each net's capacitance from an extraction of the drawn tree, every coupling lumped to VSS (`make tree-loads`, circuits/tree_loads.csv, runs/tree.md), so it carries some charge on every node as before. With it the start-up bench of the schematic-only configuration gave 0.31 us at tt (`signoff sim` of the startup bench on the configuration that `make schematic-run` writes, Fri Dec 25 19:38 UTC 2026). `make schematic-run` of Fri Dec 25 22:16 UTC 2026, with the resized buffer of release 0.5, then ran every bench at every corner with this view and ended in SIGNOFF PASS (the README's schematic column).
