# resistor string

.PHONY: ladder ladder-op string-mc

netlists: circuits/ladder.spice benches/taps.sp

# the ladder and the array's own tap bench, typed out together
circuits/ladder.spice benches/taps.sp &: circuits/generate_ladder.py model/allocation.py model/variance.py
	$(PYTHON) -m circuits.generate_ladder

ladder: circuits/ladder.spice
	$(PYTHON) -m model.allocation

string-mc: circuits/ladder.spice
	$(PYTHON) -m tools.string_mc --samples 200 --jobs 2

# nominal taps and current at tt
ladder-op: circuits/ladder.spice
	$(PYTHON) -m tools.string_mc --op-only
