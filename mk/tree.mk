# switch tree, drivers and linearity

.PHONY: tree-ron tree-leakage linearity-tt

netlists: circuits/tree.spice circuits/tree_loaded.spice

# the bare tree for LVS and extraction, and a loaded view for runs that simulate its schematic
circuits/tree.spice circuits/tree_loaded.spice &: circuits/generate_tree.py circuits/tree_loads.csv
	$(PYTHON) -m circuits.generate_tree

# path on-resistance at every corner and the hot, fast crossing, worst at ss_hot
tree-ron: circuits/tree.spice
	$(PYTHON) -m circuits.generate_tree --ron tt ss_hot ss_cold ff_cold ff_3v6_hot_bcs

# leakage error of the off switches at 125 C
tree-leakage: circuits/tree.spice
	$(PYTHON) -m circuits.generate_tree --leakage ss_hot

# whole DAC transfer curve at typical
linearity-tt: netlists
	$(SIGNOFF) sim $(CONFIG) linearity --corner tt

# the tree's own DC bench, with the buffer as its load
netlists: benches/treedc.sp

benches/treedc.sp: benches/generate_treedc.py circuits/generate_top.py measure/treedc.py | $(REQUIREMENTS)
	$(PYTHON) -m benches.generate_treedc
