# latch-up and wide-metal spacing on every drawn block

.PHONY: layout-rules

layout-rules: $(GDS)
	@for gds in $(GDS); do $(PYTHON) -m layout.rules $$gds --top $$(basename $$gds .gds) || exit 1; done

test: layout-rules
