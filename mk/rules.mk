# latch-up and wide-metal spacing on the drawn array

.PHONY: layout-rules

layout-rules: build/gds/ladder.gds
	$(PYTHON) -m layout.rules build/gds/ladder.gds --top ladder

test: layout-rules
