# ---------------------------------------------------------------------------
# Makefile : build the search logic and run the tests
# ---------------------------------------------------------------------------
IVERILOG ?= iverilog
PYTHON   ?= python3

RTL_VVP  := build/rtl/ennlux_sar.vvp

.PHONY: all rtl test clean

all: rtl

rtl: $(RTL_VVP)

# d_cosim loads this file through ivlng
$(RTL_VVP): rtl/ennlux_sar.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build/rtl
