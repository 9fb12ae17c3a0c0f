# gradient maps on the drawn array

.PHONY: gradient

gradient: build/gds/ladder.gds
	$(PYTHON) -m layout.gradient build/gds/ladder.gds --percent 1

# the drawn-array tests read the layout, so draw it first
pytest: build/gds/ladder.gds
