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
# Parts not built yet
# ------------------------------------------------------------------------------
# Each fails until its part exists, as signoff/pending lists.
model long datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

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
