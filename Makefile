# leyladder build and verification

PYTHON ?= python3
SIGNOFF ?= signoff
# cores for make sim, make test and the gm/ID tables (make sim JOBS=2)
JOBS ?= $(shell nproc)
export JOBS
CONFIG := signoff/leyladder.toml
export PDK_ROOT ?= /opt/pdk

.PHONY: all sim test netlists gmid pytest signoff pending clean

all: netlists gmid

# python packages, installed before the first python step and again when the list changes
REQUIREMENTS := build/requirements.stamp

$(REQUIREMENTS): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(@D) && touch $@

# generated netlists and bench decks
netlists: circuits/leyladder.spice benches/stability.sp benches/linearity.sp benches/model_dac.sp benches/model_tree.sp benches/model_string.sp

circuits/leyladder.spice: circuits/generate_top.py
	$(PYTHON) -m circuits.generate_top

benches/stability.sp: benches/generate_stability.py circuits/generate_top.py
	$(PYTHON) -m benches.generate_stability

benches/linearity.sp: benches/generate_linearity.py circuits/generate_top.py measure/linearity.py
	$(PYTHON) -m benches.generate_linearity

benches/model_dac.sp benches/model_tree.sp benches/model_string.sp &: benches/generate_model.py benches/generate_linearity.py circuits/generate_top.py
	$(PYTHON) -m benches.generate_model

# gm/ID tables of the hv devices
gmid: build/gmid/sg13_hv_nmos_tt.csv

build/gmid/sg13_hv_nmos_tt.csv: tools/gmid.py tools/spice.py
	$(PYTHON) -m tools.gmid --jobs $(JOBS)

# block targets
include $(sort $(wildcard mk/*.mk))

# every target that runs python waits for the packages
PYTHON_TARGETS := circuits/leyladder.spice benches/stability.sp benches/linearity.sp circuits/ladder.spice \
	circuits/tree.spice build/gmid/sg13_hv_nmos_tt.csv sim pytest signoff ladder string-mc ladder-op tree-ron tree-leakage \
	benches/taps.sp build/gds/ladder.gds layout layout-plot gradient pair-gradient layout-rules crossings schematic-run \
	linearity-tt linearity-check benches/model_dac.sp area carry plots yield model-fault datasheet
$(PYTHON_TARGETS): | $(REQUIREMENTS)

# whole DAC at typical, the benches side by side
sim: netlists
	$(PYTHON) -m tools.results --config $(CONFIG) --corner tt --signoff $(SIGNOFF) --jobs $(JOBS)

pytest: netlists gmid
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# every configuration, whole and side by side, each log printed once all have ended
# Each run gets every core. The short runs of the array and the tree end while the whole DAC's run has
# stretches in which it holds fewer simulations than JOBS, so the cores stay busy without a fixed split.
SIGNOFF_LOGS := build/signoff-logs

signoff: netlists
	@mkdir -p $(SIGNOFF_LOGS); runs=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); echo "signoff: start $$config, log $(SIGNOFF_LOGS)/$$name.log"; \
		$(SIGNOFF) run $$config -j $(JOBS) > $(SIGNOFF_LOGS)/$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	failed=""; \
	for run in $$runs; do wait $${run%%:*} || failed="$$failed $${run#*:}"; echo "signoff: $${run#*:} ended"; done; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); echo "signoff: log of $$config"; cat $(SIGNOFF_LOGS)/$$name.log; done; \
	if [ -n "$$failed" ]; then echo "signoff: failed:$$failed"; exit 1; fi

pending:
	@test -f signoff/pending || { echo "pending: signoff/pending is missing"; exit 1; }
	@echo "pending: $$(grep -c . signoff/pending || true) rows in signoff/pending"
	@cat signoff/pending

test: netlists gmid pytest signoff pending

clean:
	rm -rf build spec
