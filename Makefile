# PUF column build
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all column test unit signoff clean

all:

# Reinforce and read the column at typical
column: all
	signoff sim signoff/hcipuf.toml column --corner tt
	@for log in build/signoff/hcipuf.sim.column/spec/column/tt*/run.log; do \
	    echo "== $$log"; \
	    grep -E '^(stress window|xe[0-9]+:|response =|reinforced_bits =|vds_)' $$log; \
	done

# Run the project's own tests, then sign-off on every configuration
test: all unit signoff

unit:
	tclsh tests/run.tcl

signoff:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# Sequencer cosimulation
# The column and oxide benches load this Icarus image into ngspice's d_cosim,
# built at the benches' PRESCALE of 4.
.PHONY: sequencer-cosim

all: sequencer-cosim

sequencer-cosim: build/cosim/hcipuf_sequencer.vvp

build/cosim/hcipuf_sequencer.vvp: rtl/hcipuf_sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -P hcipuf_sequencer.PRESCALE=4 -o $@ $<
