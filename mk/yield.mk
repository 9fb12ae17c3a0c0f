# yield on the model, fed by block simulations at every corner

.PHONY: yield

# transistor comparison, for example YIELD_OPTIONS="--compare tt ss_hot"
YIELD_OPTIONS ?=

# the block runs simulate the extracted array, so extract it from the drawn array first
yield: netlists layout
	$(SIGNOFF) extract signoff/ladder.toml ladder
	$(PYTHON) -m model.yield_estimate $(YIELD_OPTIONS)
