# carry glitch

.PHONY: carry

# code 127 to 128 and back at every corner, extracted array, no mismatch
carry: netlists build/gds/ladder.gds
	$(PYTHON) -m tools.carry
