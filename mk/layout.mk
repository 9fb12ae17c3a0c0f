# drawn blocks: resistor array, switch tree and its drivers, buffer and bias

.PHONY: layout layout-plot floorplan

GDS := build/gds/ladder.gds build/gds/tree.gds build/gds/drivers.gds build/gds/buffer.gds build/gds/bias.gds

layout: $(GDS)

build/gds/ladder.gds: layout/ladder.py circuits/generate_ladder.py model/allocation.py model/variance.py
	$(PYTHON) -m layout.ladder

# the tree's columns flank the array, so the tree script reads the array's plan
build/gds/tree.gds: layout/tree.py layout/ladder.py circuits/generate_tree.py circuits/generate_ladder.py model/allocation.py
	$(PYTHON) -m layout.tree

# the drivers sit under the ends of the tree's gate lines
build/gds/drivers.gds: layout/drivers.py layout/tree.py layout/ladder.py circuits/drivers.spice
	$(PYTHON) -m layout.drivers

# the buffer and bias take every device's size from their netlists
build/gds/buffer.gds: layout/buffer.py layout/mos.py circuits/buffer.spice
	$(PYTHON) -m layout.buffer

build/gds/bias.gds: layout/bias.py layout/mos.py circuits/bias.spice
	$(PYTHON) -m layout.bias

# picture of the drawn array for the docs, drawn with the array
layout-plot:
	$(PYTHON) -m layout.ladder --plot

# the macro's floorplan to scale, from the drawn array, tree and drivers and the other blocks' budgets
floorplan: | $(REQUIREMENTS)
	$(PYTHON) -m layout.floorplan

# every configuration and the whole-DAC benches simulate the drawn blocks
signoff sim: layout

# the layout tests read every drawn block
pytest: $(GDS)

$(GDS): | $(REQUIREMENTS)
