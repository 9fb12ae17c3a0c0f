# area of named allocations against the chosen one

.PHONY: area

area:
	$(PYTHON) -m model.area
