# model of the whole DAC

.PHONY: model-fault

# the buffer's model figures with and without the planted mirror fault, at tt
model-fault:
	$(PYTHON) -m model.fault_record --corner tt
