# ==============================================================================
# Makefile    Tables, benches, tests and sign-off of CAMSI
# ==============================================================================

# PDK_ROOT and PYTHON_EXE come from the environment
VENV        := .venv
HOST_PYTHON ?= python3
PYTHON      ?= $(VENV)/bin/python
SIGNOFF     ?= signoff
CONFIG      := signoff/camsi.toml
BLOCKS      := camsi_core camsi_bias camsi_out camsi_clk camsi_wake
GDS         := build/gds/camsi_core.gds
ALL_GDS     := $(BLOCKS:%=build/gds/%.gds)
RANGE       ?= hi
CORNER      ?= tt

# make check signs off every configuration in signoff/.
# A configuration run by hand lives elsewhere (crossings/); one left in
# signoff/ but not named here stops make.
CONFIGS := signoff/camsi_core.toml \
           signoff/camsi_bias.toml \
           signoff/camsi_out.toml \
           signoff/camsi_clk.toml \
           signoff/camsi_wake.toml \
           signoff/camsi.toml \
           signoff/camsi_every_corner.toml \
           signoff/camsi_schematic.toml
UNLISTED := $(filter-out $(CONFIGS) %.limits.toml,$(wildcard signoff/*.toml))
ifneq ($(UNLISTED),)
$(error $(UNLISTED) in signoff/ is not in CONFIGS: list it, or move a by-hand configuration out of signoff/)
endif

BENCHES := typ error thd droop acq wake power pd stb
CORNERS := tt,slow_cold,fast_hot

ifeq ($(RANGE),hi)
RANGE_HI := 1
else ifeq ($(RANGE),lo)
RANGE_HI := 0
else
$(error RANGE must be hi or lo, not $(RANGE))
endif

# The benches' post commands call python3, so the environment's bin folder
# goes first on the path. Another PYTHON leaves .venv and the path alone.
ifeq ($(PYTHON),$(VENV)/bin/python)
PYTHON_READY := $(VENV)/requirements.txt
export PATH  := $(CURDIR)/$(VENV)/bin:$(PATH)
endif

.PHONY: all venv tables typ corners crossings mc offset_fit loop layout gds rules model long datasheet test check

all: check

# ------------------------------------------------------------------------------
# Kit and KLayout's Python
# ------------------------------------------------------------------------------
# Placed at the top of a recipe, each expands to nothing or stops make.
pdk_root_is   = PDK_ROOT must point at the folder that holds the IHP SG13G2 kit (ihp-sg13g2)
python_exe_is = PYTHON_EXE must name KLayout's Python (a python3 that imports klayout.db), which makes the kit's PCells

need_pdk_root   = $(if $(PDK_ROOT),$(if $(wildcard $(PDK_ROOT)/ihp-sg13g2),,$(error There is no $(PDK_ROOT)/ihp-sg13g2. $(pdk_root_is))),$(error PDK_ROOT is not set. $(pdk_root_is)))
need_python_exe = $(if $(PYTHON_EXE),$(if $(shell command -v '$(PYTHON_EXE)'),,$(error $(PYTHON_EXE) is not a program. $(python_exe_is))),$(error PYTHON_EXE is not set. $(python_exe_is)))

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
# The copy of requirements.txt inside the environment is its stamp. A change
# of pins updates the environment in place.
venv: $(VENV)/requirements.txt

$(VENV)/requirements.txt: requirements.txt
	test -x $(VENV)/bin/python || $(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------
tables: $(PYTHON_READY)
	$(need_pdk_root)
	$(PYTHON) tables/sweep.py

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
typ: $(PYTHON_READY) $(ALL_GDS)
	$(need_pdk_root)
	$(SIGNOFF) sim $(CONFIG) typ --corner tt --at range_hi=$(RANGE_HI) --out build/typ
	$(PYTHON) benches/typ_plot.py build/typ --range-hi $(RANGE_HI)

corners: $(PYTHON_READY) $(ALL_GDS)
	$(need_pdk_root)
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner $(CORNERS) --samples 0 --out build/corners

crossings: $(PYTHON_READY)
	$(need_pdk_root)
	$(SIGNOFF) run crossings/camsi_crossings.toml

mc: $(PYTHON_READY) $(ALL_GDS)
	$(need_pdk_root)
	$(SIGNOFF) sim $(CONFIG) offset --corner $(CORNER) --samples 30 --out build/mc/$(CORNER)

# Expected offset sigma and each matched group's share, from device
# sensitivities on the sign-off's own deck. The drawn samples check the
# linear model against the row's 30 samples.
OFFSET_FIT := build/offset_fit

offset_fit: $(PYTHON_READY) $(ALL_GDS)
	$(need_pdk_root)
	$(SIGNOFF) sim $(CONFIG) offset --corner $(CORNER) --samples 0 --out $(OFFSET_FIT)/nominal
	$(SIGNOFF) sim $(CONFIG) offset --corner $(CORNER) --samples 30 -j 3 --out $(OFFSET_FIT)/samples
	$(PYTHON) benches/offset_fit.py $(OFFSET_FIT)/nominal --draws $(OFFSET_FIT)/samples \
	    --corner $(CORNER) --jobs 3 --out $(OFFSET_FIT)

# Time constants of the input loop in track, low range, four photodiodes
loop: $(PYTHON_READY) $(ALL_GDS)
	$(need_pdk_root)
	$(SIGNOFF) sim signoff/camsi_every_corner.toml loop --corner $(CORNER) --at range_hi=0 \
	    --at cpd=0.5p,2p,5p,10p --out build/loop

# ------------------------------------------------------------------------------
# Layout of the blocks
# ------------------------------------------------------------------------------
# The kit's PCells need KLayout's own Python; placement and wiring need gdstk.
# pcells.py reads its cell list from the size table of every block script, so
# the PCells are made again when any script changes.
PCELLS := build/pcells/made

$(PCELLS): layout/pcells.py layout/drawing.py $(BLOCKS:%=layout/%.py) | $(PYTHON_READY)
	$(need_python_exe)$(need_pdk_root)
	$(PYTHON_EXE) layout/pcells.py
	touch $@

build/gds/%.gds: layout/%.py layout/drawing.py $(PCELLS) | $(PYTHON_READY)
	$(PYTHON) layout/$*.py

# The pictures are plotted from the GDS just drawn and stamped with the
# commit, which the datasheet names.
layout: $(PYTHON_READY)
	$(need_python_exe)$(need_pdk_root)
	$(PYTHON_EXE) layout/pcells.py
	mkdir -p build/pcells && touch $(PCELLS)
	$(MAKE) gds
	$(PYTHON) layout/plot.py $(GDS) --cell camsi_core
	$(PYTHON) layout/plot.py $(ALL_GDS) --out doc/camsi_blocks.png
	$(MAKE) rules
	$(SIGNOFF) extract signoff/camsi_core.toml camsi_core
	$(PYTHON) layout/coupling.py build/extracted/camsi_core.spice

# Planted faults run this in a copy of the project, whose build/pcells is
# copied, so it must not call pcells.py, nor plot over doc/.
gds: $(PYTHON_READY)
	@for block in $(BLOCKS); do \
	  echo "$(PYTHON) layout/$$block.py"; \
	  $(PYTHON) layout/$$block.py || exit 1; \
	done

rules: $(PYTHON_READY) $(ALL_GDS)
	@status=0; \
	for block in $(BLOCKS); do \
	  echo "== $$block"; \
	  $(PYTHON) layout/rules.py build/gds/$$block.gds --cell $$block || status=1; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
# CORNER takes one corner or a comma list; each fit lands in build/model/.
model: $(PYTHON_READY) $(ALL_GDS)
	$(need_pdk_root)
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/model/runs
	@mkdir -p build/model
	@for corner in $$(echo $(CORNER) | tr , ' '); do \
	  cp build/model/runs/spec/model/$$corner/model_parameters.json build/model/$$corner.json || exit 1; \
	  echo "build/model/$$corner.json"; \
	done

long: $(PYTHON_READY)
	@ls build/model/*.json >/dev/null 2>&1 || { echo "make long: no fitted model in build/model, run make model first" >&2; exit 1; }
	$(PYTHON) benches/long.py $$(ls build/model/*.json | grep -v long.json) --out build/model/long.json

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# doc/datasheet.py reads the reports of make check, build/model/ from make
# model and make long, and the three runs below, which are made again only
# when a deck, a netlist or the GDS changes.
DATASHEET_RUNS := build/datasheet
DATASHEET_DEPS := $(wildcard ip/*.spice benches/parts/*.spice) $(ALL_GDS) $(CONFIG)

datasheet: $(PYTHON_READY) $(DATASHEET_RUNS)/pd/spec/values.csv $(DATASHEET_RUNS)/acq/spec/values.csv $(DATASHEET_RUNS)/wake/spec/values.csv
	$(PYTHON) doc/datasheet.py

$(DATASHEET_RUNS)/pd/spec/values.csv: benches/pd.sp $(DATASHEET_DEPS) | $(PYTHON_READY)
	$(need_pdk_root)
	$(SIGNOFF) sim $(CONFIG) pd -j 3 --corner $(CORNERS) --at temp=-40,27,85 --out $(DATASHEET_RUNS)/pd

$(DATASHEET_RUNS)/acq/spec/values.csv: benches/acq.sp $(DATASHEET_DEPS) | $(PYTHON_READY)
	$(need_pdk_root)
	$(SIGNOFF) sim $(CONFIG) acq -j 1 --corner slow_cold --at range_hi=0 --out $(DATASHEET_RUNS)/acq

$(DATASHEET_RUNS)/wake/spec/values.csv: benches/wake.sp $(DATASHEET_DEPS) | $(PYTHON_READY)
	$(need_pdk_root)
	$(SIGNOFF) sim $(CONFIG) wake -j 1 --corner slow_cold --at range_hi=0 --out $(DATASHEET_RUNS)/wake

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: $(PYTHON_READY)
	$(PYTHON) -m pytest -q tests

# The whole circuit's locked configuration runs in front. The others run in
# two chains beside it at a lower priority, the whole circuit's in one and
# the drawn blocks' in the other, so they take the cores that the lead
# leaves idle at the tail of each of its runs. Their logs are printed once
# every run is done.
LEAD_CONFIG  := signoff/camsi.toml
WHOLE_CHAIN  := signoff/camsi_every_corner.toml signoff/camsi_schematic.toml
BLOCK_CHAIN  := $(filter-out $(LEAD_CONFIG) $(WHOLE_CHAIN),$(CONFIGS))
BACKGROUND   := $(WHOLE_CHAIN) $(BLOCK_CHAIN)

check: test rules $(ALL_GDS)
	$(need_pdk_root)
	@status=0; \
	mkdir -p build/check; \
	rm -f build/check/*.log build/check/*.status; \
	for chain in "$(WHOLE_CHAIN)" "$(BLOCK_CHAIN)"; do \
	  for config in $$chain; do \
	    name=$$(basename $$config .toml); \
	    nice -n 10 $(SIGNOFF) run $$config > build/check/$$name.log 2>&1; \
	    echo $$? > build/check/$$name.status; \
	  done & \
	done; \
	echo "== $(SIGNOFF) run $(LEAD_CONFIG)"; \
	$(SIGNOFF) run $(LEAD_CONFIG) || status=1; \
	wait; \
	for config in $(BACKGROUND); do \
	  name=$$(basename $$config .toml); \
	  echo "== $(SIGNOFF) run $$config"; \
	  cat build/check/$$name.log; \
	  test "$$(cat build/check/$$name.status 2>/dev/null)" = 0 || { echo "make check: $$config did not finish with status 0" >&2; status=1; }; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status
