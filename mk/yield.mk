# yield on the model, fed by block simulations at every corner

.PHONY: yield

# transistor comparison, for example YIELD_OPTIONS="--compare tt ss_hot"
YIELD_OPTIONS ?=

# the block runs simulate every leaf block extracted, so extract them from their drawn GDS first
yield: netlists layout
	$(SIGNOFF) extract signoff/ladder.toml ladder
	$(SIGNOFF) extract signoff/tree.toml tree drivers
	$(SIGNOFF) extract signoff/buffer.toml buffer bias
	$(PYTHON) -m model.yield_estimate $(YIELD_OPTIONS)
