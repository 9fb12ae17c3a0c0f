# corner crossings

.PHONY: crossings

# every bench once at each crossing, schematic, no mismatch
crossings: netlists
	$(PYTHON) -m tools.crossings --jobs 2
