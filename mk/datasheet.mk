# datasheet

.PHONY: datasheet

# electrical characteristics of doc/datasheet.md, typed out from the values of the last signoff run of the whole DAC
datasheet:
	$(PYTHON) -m tools.datasheet
