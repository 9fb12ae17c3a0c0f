# whole DAC with the schematics of the array, tree, drivers, buffer and bias in place of their extractions, for the README's side-by-side figures

.PHONY: schematic-run tree-loads

SCHEMATIC_CONFIG := build/schematic/leyladder-schematic.toml

# drop the layout entries, give the tree its loaded view and rename the run, so that its report lands apart from the sign-off's
schematic-run: netlists
	@mkdir -p $(dir $(SCHEMATIC_CONFIG))
	sed -e '/^# the drawn array/,/^$$/d' -e '/^# the drawn tree/,/^$$/d' -e '/^# the drawn buffer/,/^$$/d' -e '1a name = "leyladder-schematic"' $(CONFIG) > $(SCHEMATIC_CONFIG)
	printf '\n# the tree with the wire loads of its extraction\n[[cell]]\nname = "tree"\nschematic = "circuits/tree_loaded.spice"\n' >> $(SCHEMATIC_CONFIG)
	! grep -q '^layout' $(SCHEMATIC_CONFIG)
	$(SIGNOFF) run $(SCHEMATIC_CONFIG) -v > build/schematic/run.log 2>&1 || true
	tail -n 1 build/schematic/run.log
	grep -q '^SIGNOFF' build/schematic/run.log

# each net's wire load in the tree's loaded view, from an extraction of the drawn tree; commit circuits/tree_loads.csv
tree-loads: layout | $(REQUIREMENTS)
	$(SIGNOFF) extract signoff/tree.toml tree -j 1 --out build/treeload --to build/treeload/extracted
	$(PYTHON) -m tools.tree_loads build/treeload/extracted/tree.spice
	$(PYTHON) -m circuits.generate_tree
