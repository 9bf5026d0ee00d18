# ---------------------------------------------------------------------------
# Makefile : build, tests and sign-off of the Ennlux channel
# ---------------------------------------------------------------------------
IVERILOG ?= iverilog
PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/ennlux.toml

RTL_VVP  := build/rtl/ennlux_sar.vvp
DAC      := cells/ennlux_dac.spice

.PHONY: all rtl dac test channel crossings signoff check clean

all: rtl dac

rtl: $(RTL_VVP)

# d_cosim loads this file through ivlng
$(RTL_VVP): rtl/ennlux_sar.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

# the committed netlist must equal what its generator writes
dac:
	@mkdir -p build/cells
	$(PYTHON) cells/gen_dac.py build/cells/ennlux_dac.spice
	cmp build/cells/ennlux_dac.spice $(DAC)

test:
	$(PYTHON) -m pytest -q tests

# whole channel at the typical corner
channel: rtl
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

# range crossings, outside CI; writes doc/crossings.rst
crossings: all
	$(PYTHON) crossings/run.py

signoff: all
	$(SIGNOFF) run $(CONFIG)

check: all test signoff

clean:
	rm -rf build
