# carry glitch and one-code steps

.PHONY: carry

CARRY_DECKS := $(foreach low,127 71 7 15,benches/carry_$(low).sp)

$(CARRY_DECKS) &: benches/generate_carry.py
	$(PYTHON) -m benches.generate_carry

# each step and back at every corner, every drawn block extracted, no mismatch
carry: netlists layout $(CARRY_DECKS)
	$(PYTHON) -m tools.carry
