# ---------------------------------------------------------------------------
# Makefile : build, tests and sign-off of the Ennlux channel
# ---------------------------------------------------------------------------
IVERILOG ?= iverilog
PYTHON   ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF  ?= signoff
OPENVAF  ?= openvaf
CONFIG   := signoff/ennlux.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL_VVP  := build/rtl/ennlux_sar.vvp
DAC      := cells/ennlux_dac.spice
BLOCKS   := $(basename $(notdir $(wildcard layout/ennlux_*.py)))
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MODEL    := build/model/ennlux_channel.osdi

# run folder and its label for the datasheet plots
RUN       ?= build/signoff/ennlux
RUN_LABEL ?=

.PHONY: setup all rtl dac gds lef netlists model layout-png plots test channel crossings records-spread records-trains records-gain signoff check clean

all: rtl dac gds lef netlists model

# Python packages of the measurement code, tests and layout script
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

rtl: $(RTL_VVP)

# d_cosim loads this file through ivlng
$(RTL_VVP): rtl/ennlux_sar.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

model: $(MODEL)

# signoff loads it through [spice] osdi
$(MODEL): model/ennlux_channel.va
	@mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

# the committed netlist must equal what its generator writes
dac:
	@mkdir -p build/cells
	$(PYTHON) cells/gen_dac.py build/cells/ennlux_dac.spice
	cmp build/cells/ennlux_dac.spice $(DAC)

# every drawn block, by klayout.db; redrawn every time as it takes seconds
gds: setup
	@mkdir -p build/gds
	@for block in $(BLOCKS); do $(KLAYOUT_PYTHON) layout/$$block.py build/gds/$$block.gds || exit 1; done

# the blocks' LEF, written by Magic from the drawn GDS
lef: gds
	@for block in $(BLOCKS); do \
	  rm -f build/lef/$$block.lef; CELL=$$block magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl > build/gds/$$block.lef.log 2>&1 || exit 1; \
	  test -s build/lef/$$block.lef || { echo "no LEF for $$block" >&2; exit 1; }; done

# The channel's benches simulate these: each drawn block extracted by
# signoff from its own configuration, then its parallel fingers joined into
# one transistor each. The core keeps the DAC's unit sources apart and only
# loses its shorted dummies.
netlists: gds
	@mkdir -p build/extracted build/netlists
	@for block in $(BLOCKS); do \
	  config=signoff/$$block.toml; join=; \
	  if [ $$block = ennlux_core ]; then config=signoff/core.toml; join=--dummies-only; fi; \
	  rm -f build/extracted/$$block.spice; \
	  $(SIGNOFF) extract $$config $$block > build/netlists/$$block.log 2>&1 || { cat build/netlists/$$block.log; exit 1; }; \
	  $(PYTHON) layout/merge.py $$join build/extracted/$$block.spice build/netlists/$$block.spice || exit 1; done

layout-png: gds
	@for block in $(BLOCKS); do $(KLAYOUT_PYTHON) layout/plot.py build/gds/$$block.gds doc/layout_$$block.png || exit 1; done

# The default label names the commit checked out now, so give RUN_LABEL
# whenever the run was made at another commit.
plots: setup
	$(PYTHON) doc/plots.py $(RUN) --out doc $(if $(RUN_LABEL),--label "$(RUN_LABEL)")

test: setup
	$(PYTHON) -m pytest -q tests

# whole channel at the typical corner, with everything that it simulates built first
channel: all
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

# range crossings, outside CI; writes doc/crossings.rst
crossings: all
	$(PYTHON) crossings/run.py

# searched code over 1,000 offset draws at ss_cold, outside CI; writes its
# section of doc/records.rst
SPREAD_PROCESSES ?= 6
records-spread: all
	$(PYTHON) benches/logic_spread.py --processes $(SPREAD_PROCESSES)

# model records, outside CI; each rewrites its section of doc/records.rst
records-trains: all
	$(PYTHON) model/records.py trains

records-gain: all
	$(PYTHON) model/records.py gain

signoff: all
	$(SIGNOFF) run $(CONFIG)

# every configuration, one after the other
check: all test
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

clean:
	rm -rf build
