# datasheet plots

.PHONY: plots

# INL and DNL, settling and loop gain at tt, extracted array, four mismatch samples over the nominal curve
plots: netlists layout
	$(PYTHON) -m tools.plots --samples 4
