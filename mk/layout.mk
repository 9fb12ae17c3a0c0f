# drawn resistor array

.PHONY: layout layout-plot

layout: build/gds/ladder.gds

build/gds/ladder.gds: layout/ladder.py circuits/generate_ladder.py model/allocation.py model/variance.py
	$(PYTHON) -m layout.ladder

# picture of the drawn array for the docs, drawn with the array
layout-plot:
	$(PYTHON) -m layout.ladder --plot

# every configuration and the whole-DAC benches simulate the drawn array
signoff sim: layout
