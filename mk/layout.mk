# drawn resistor array

.PHONY: layout layout-plot

layout: build/gds/ladder.gds

build/gds/ladder.gds: layout/ladder.py circuits/generate_ladder.py model/allocation.py model/variance.py
	$(PYTHON) -m layout.ladder

# picture of the drawn array for the docs, drawn with the array
layout-plot: | $(REQUIREMENTS)
	$(PYTHON) -m layout.ladder --plot

# the array's own bench, typed out beside the ladder
netlists: benches/taps.sp

benches/taps.sp: circuits/generate_ladder.py model/allocation.py model/variance.py
	$(PYTHON) -m circuits.generate_ladder

# every configuration and the whole-DAC benches simulate the drawn array
signoff sim: layout
