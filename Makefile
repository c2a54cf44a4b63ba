# seacdc build and test

SHELL := /bin/bash
export TMPDIR := /tmp

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

CTRL_V := build/ctrl/ctrl.v
CTRL_SPICE := build/ctrl/ctrl.spice

.PHONY: all views ctrl convert test tcltest signoff logic clean

all: views convert

views: ctrl

ctrl: $(CTRL_SPICE)

$(CTRL_V): rtl/ctrl.sv syn/synth.tcl
	mkdir -p build/ctrl
	yosys -q -l build/ctrl/synth.log -c syn/synth.tcl

$(CTRL_SPICE): $(CTRL_V) syn/netlist_spice.tcl
	tclsh syn/netlist_spice.tcl $(CTRL_V) $@

# Bench sensor at 100 and 130 kPa, whole circuit on transistors
convert: views
	$(SIGNOFF) sim signoff/seacdc.toml convert --corner $(CORNER) | tee build/convert.$(CORNER).txt
	@grep -E '^convert .*code_100=' build/convert.$(CORNER).txt >/dev/null

tcltest: views
	tclsh tests/all.tcl

logic: views
	tclsh tests/all.tcl -file ctrl.test

signoff: views
	@status=0; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: views tcltest signoff

clean:
	rm -rf build
