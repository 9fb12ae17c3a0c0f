# whole DAC with the ladder's schematic in place of its extraction, for the README's side-by-side figures

.PHONY: schematic-run

SCHEMATIC_CONFIG := build/schematic/leyladder-schematic.toml

# drop the ladder's layout entry and rename the run, so that its report lands apart from the sign-off's
schematic-run: netlists
	@mkdir -p $(dir $(SCHEMATIC_CONFIG))
	sed -e '/^# the drawn array/,/^$$/d' -e '1a name = "leyladder-schematic"' $(CONFIG) > $(SCHEMATIC_CONFIG)
	! grep -q '^layout' $(SCHEMATIC_CONFIG)
	$(SIGNOFF) run $(SCHEMATIC_CONFIG) -v > build/schematic/run.log 2>&1 || true
	tail -n 1 build/schematic/run.log
	grep -q '^SIGNOFF' build/schematic/run.log
