# linearity bench against the whole top level

.PHONY: linearity-check

# the whole top level alone at single codes, every corner, no mismatch; outside `make test`
linearity-check: netlists layout
	$(PYTHON) -m tools.linearity_check
