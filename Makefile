# ----------------------------------------------------------------------------
# Makefile  HELM-QUADSPLIT build, benches and tests
# ----------------------------------------------------------------------------

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PYTHON     ?= python3
BUILD      := build
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BLOCKS     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(BLOCKS)))
SEQ_VVP    := $(BUILD)/rtl/selftest_seq.vvp

.PHONY: all netlists rtl whole test signoff clean

all: netlists rtl

# ----------------------------------------------------------------------------
# leaf netlists
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem writes a top schematic's .subckt as a comment, so it is uncommented
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(BUILD)/home
	cd xschem && HOME=$(CURDIR)/$(BUILD)/home PDK=ihp-sg13g2 xschem --rcfile $(XSCHEMRC) \
	    -n -s -q -x -r -o $(CURDIR)/$(BUILD)/xschem -N $*.spice $*.sch >/dev/null
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/; /^\.end$$/d' $@
	grep -q '^\.subckt $* ' $@

# ----------------------------------------------------------------------------
# sequencer
# ----------------------------------------------------------------------------

rtl: $(SEQ_VVP)

# d_cosim's Icarus bridge takes the one top module's ports as its pins, inputs
# then outputs in declaration order, each vector MSB first
$(SEQ_VVP): rtl/selftest_seq.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s selftest_seq -o $@ $<

# ----------------------------------------------------------------------------
# benches and tests
# ----------------------------------------------------------------------------

whole: all
	signoff sim signoff/quadsplit.toml whole --corner tt

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/quadsplit.toml

clean:
	rm -rf $(BUILD)
