# carry glitch

.PHONY: carry

# code 127 to 128 and back at every corner, every drawn block extracted, no mismatch
carry: netlists layout
	$(PYTHON) -m tools.carry
