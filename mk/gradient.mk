# gradient maps on the drawn array

.PHONY: gradient pair-gradient

gradient: build/gds/ladder.gds
	$(PYTHON) -m layout.gradient build/gds/ladder.gds --percent 1

# threshold gradient on the buffer's drawn pair and load
pair-gradient: build/gds/buffer.gds
	$(PYTHON) -m layout.pair_gradient build/gds/buffer.gds

# the drawn-array tests read the layout, so draw it first
pytest: build/gds/ladder.gds
