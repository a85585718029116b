# ==============================================================================
# Makefile    Tables, benches, tests and sign-off of CAMSI
# ==============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF    ?= signoff
CONFIG     := signoff/camsi.toml
RANGE      ?= hi
CORNER     ?= tt

# make check signs these off in this order, the drawn core first
CONFIGS := signoff/camsi_core.toml signoff/camsi.toml signoff/camsi_schematic.toml

BENCHES := typ error thd droop acq wake power pd stb
CORNERS := tt,slow_cold,fast_hot

ifeq ($(RANGE),hi)
RANGE_HI := 1
else ifeq ($(RANGE),lo)
RANGE_HI := 0
else
$(error RANGE must be hi or lo, not $(RANGE))
endif

.PHONY: all tables typ corners crossings mc layout gds rules model long datasheet test check

all: check

# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------
tables:
	$(PYTHON) tables/sweep.py

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
typ:
	$(SIGNOFF) sim $(CONFIG) typ --corner tt --at range_hi=$(RANGE_HI) --out build/typ
	$(PYTHON) benches/typ_plot.py build/typ --range-hi $(RANGE_HI)

corners:
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner $(CORNERS) --samples 0 --out build/corners

crossings:
	$(SIGNOFF) run signoff/camsi_crossings.toml

mc:
	$(SIGNOFF) sim $(CONFIG) offset --corner $(CORNER) --samples 30 --out build/mc/$(CORNER)

# ------------------------------------------------------------------------------
# Layout of the core
# ------------------------------------------------------------------------------
# The kit's PCells need KLayout's own Python; placement and wiring need gdstk.
layout:
	$(PYTHON_EXE) layout/pcells.py
	$(MAKE) gds
	$(MAKE) rules
	$(SIGNOFF) extract signoff/camsi_core.toml camsi_core
	$(PYTHON) layout/coupling.py build/extracted/camsi_core.spice

gds:
	$(PYTHON) layout/camsi_core.py

rules:
	$(PYTHON) layout/rules.py build/gds/camsi_core.gds --cell camsi_core

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
# CORNER takes one corner or a comma list; each fit lands in build/model/.
model:
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/model/runs
	@mkdir -p build/model
	@for corner in $$(echo $(CORNER) | tr , ' '); do \
	  cp build/model/runs/spec/model/$$corner/model_parameters.json build/model/$$corner.json || exit 1; \
	  echo "build/model/$$corner.json"; \
	done

long:
	@ls build/model/*.json >/dev/null 2>&1 || { echo "make long: no fitted model in build/model, run make model first" >&2; exit 1; }
	$(PYTHON) benches/long.py $$(ls build/model/*.json | grep -v long.json) --out build/model/long.json

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# doc/datasheet.py reads the reports of make check, build/model/ from make
# model and make long, and the three runs below, which are made again only
# when a deck, a netlist or the GDS changes.
DATASHEET_RUNS := build/datasheet
DATASHEET_DEPS := $(wildcard ip/*.spice benches/parts/*.spice) build/gds/camsi_core.gds $(CONFIG)

datasheet: $(DATASHEET_RUNS)/pd/spec/values.csv $(DATASHEET_RUNS)/acq/spec/values.csv $(DATASHEET_RUNS)/wake/spec/values.csv
	$(PYTHON) doc/datasheet.py

$(DATASHEET_RUNS)/pd/spec/values.csv: benches/pd.sp $(DATASHEET_DEPS)
	$(SIGNOFF) sim $(CONFIG) pd -j 3 --corner $(CORNERS) --at temp=-40,27,85 --out $(DATASHEET_RUNS)/pd

$(DATASHEET_RUNS)/acq/spec/values.csv: benches/acq.sp $(DATASHEET_DEPS)
	$(SIGNOFF) sim $(CONFIG) acq -j 1 --corner slow_cold --at range_hi=0 --out $(DATASHEET_RUNS)/acq

$(DATASHEET_RUNS)/wake/spec/values.csv: benches/wake.sp $(DATASHEET_DEPS)
	$(SIGNOFF) sim $(CONFIG) wake -j 1 --corner slow_cold --at range_hi=0 --out $(DATASHEET_RUNS)/wake

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

check: test rules
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status
