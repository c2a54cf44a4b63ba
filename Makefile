# seacdc build and test

SHELL := /bin/bash
export TMPDIR := /tmp

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

CROSSINGS := ss_high_vdd ff_low_vdd ss_low_rc ff_high_rc
CROSSING_BENCHES := startup pm_cvc pm_sca comparator settling dac
# With low MIM the code range ends near 103 kPa and 130 kPa drives VCV into VDD,
# so settling runs there once more at the top of the range.
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(addprefix $(bench):,$(CROSSINGS))) \
  settling:ss_low_rc:pkpa=103

CTRL_V := build/ctrl/ctrl.v
CTRL_VVP := build/cosim/ctrl.vvp
CELL_MODELS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LAYOUT_GDS := build/layout/cvc.gds build/layout/sca.gds build/layout/dac.gds build/layout/comparator.gds build/layout/bias.gds
LAYOUT_SOURCES := layout/place.tcl layout/netlist.tcl cells/opamp.spice
SCREENED := build/layout/cvc_screened.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all views ctrl layout layout-picture convert test tcltest signoff logic flow review-phi1d review-draw crossings records plots clean

all: views convert

views: ctrl layout

ctrl: $(CTRL_VVP)

$(CTRL_V): rtl/ctrl.sv syn/synth.tcl
	mkdir -p build/ctrl
	yosys -q -l build/ctrl/synth.log -c syn/synth.tcl

# Gate netlist on the kit's functional cell models, for d_cosim in the whole-circuit benches.
# The cells switch with no delay, so Icarus answers an input at the time it sees it and
# d_cosim never has to cut short an analog step that Icarus has already run past. With
# unit delays such runs stopped on "time reversal in Icarus Shim VPI".
$(CTRL_VVP): $(CTRL_V)
	mkdir -p build/cosim
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s ctrl -o $@ \
	  $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v $(CTRL_V)

layout: $(LAYOUT_GDS) $(SCREENED)

# Each block clears only its own cells, so that one rule never deletes the other's output.
# Magic exits 0 after a script error, so the GDS, written last, is the test of success.
build/layout/cvc.gds: layout/cvc.tcl cells/cvc.spice
build/layout/sca.gds: layout/sca.tcl cells/sca.spice
build/layout/comparator.gds: layout/comparator.tcl cells/comparator.spice
build/layout/bias.gds: layout/bias.tcl cells/bias.spice
build/layout/dac.gds: layout/dac.tcl cells/dac.spice
$(LAYOUT_GDS): build/layout/%.gds: $(LAYOUT_SOURCES)
	rm -rf build/layout/$*_cells $@ build/layout/$*.log
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null
	@test -s $@ || { grep -v '^Diagnostic' build/layout/$*.log | tail -20; exit 1; }

# The netlist that the converter signs off on: capacitance extracted with the MIM top
# plate between metal3 and metal4, as in silicon. The kit's plane order puts it above
# every metal and counts about 0.083 fF of wiring for each um2 of MIM.
$(SCREENED): build/layout/cvc.gds layout/screened.tcl
	tclsh layout/screened.tcl build/layout/cvc.gds cvc $@

layout-picture: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/picture.py build/layout/cvc.gds doc/cvc_layout.png
	$(PYTHON_EXE) layout/picture.py build/layout/sca.gds doc/sca_layout.png
	$(PYTHON_EXE) layout/picture.py build/layout/comparator.gds doc/comparator_layout.png
	$(PYTHON_EXE) layout/picture.py build/layout/bias.gds doc/bias_layout.png
	$(PYTHON_EXE) layout/picture.py build/layout/dac.gds doc/dac_layout.png

# Bench sensor at 100 and 130 kPa, whole circuit on transistors
convert: views
	$(SIGNOFF) sim signoff/seacdc.toml convert --corner $(CORNER) --samples 0 > build/convert.$(CORNER).txt
	@grep -q -E '^convert .*code_130=' build/convert.$(CORNER).txt || { cat build/convert.$(CORNER).txt; exit 1; }
	@grep -o -E 'code_1[03]0(_again)?=[0-9]+' build/convert.$(CORNER).txt | sed -E -e 's/code_([0-9]+)_again=/bench sensor at \1 kPa again: code /' -e 's/code_([0-9]+)=/bench sensor at \1 kPa: code /'

tcltest: views
	tclsh tests/all.tcl

# Logic bench and reset test, RTL and gate netlist, with the model
logic: ctrl
	$(SIGNOFF) sim signoff/seacdc.toml logic

# The whole circuit takes most of the time, so the drawn blocks' configurations run on
# two cores beside it, one after another. Each log is printed whole once all are done.
BLOCK_CONFIGS := $(filter-out signoff/seacdc.toml,$(CONFIGS))
signoff: views
	@rm -rf build/logs; mkdir -p build/logs
	@{ $(SIGNOFF) run signoff/seacdc.toml > build/logs/seacdc.log 2>&1; echo $$? > build/logs/seacdc.status; } & \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config -j 2 > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; \
	done; \
	wait; \
	status=0; for config in $(BLOCK_CONFIGS) signoff/seacdc.toml; do \
	  name=$$(basename $$config .toml); \
	  echo "== $(SIGNOFF) run $$config"; \
	  cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || { echo "== $$config: signoff exited $$(cat build/logs/$$name.status 2>/dev/null || echo without a status)"; status=1; }; \
	done; exit $$status

test: views tcltest signoff

# Logic through the OpenROAD flow, timed at the slow and fast corners
flow:
	@mkdir -p build
	set -o pipefail; $(SIGNOFF) sim signoff/seacdc.toml flow | tee build/flow.txt

# PHI1D switches at twice their width, at ss and ff
review-phi1d:
	set -o pipefail; tclsh benches/review/phi1d_width.tcl build/review/phi1d_width | tee build/review-phi1d.txt

# The DAC capacitances that the records take, against a deck of the same netlist and
# seed with no analysis, and a DAC deck with and without the print. Needs make records.
REVIEW_RUNS := build/records/tt/transfer
review-draw:
	set -o pipefail; tclsh benches/review/dac_draw.tcl $(REVIEW_RUNS)/spec/transfer/tt_sample_1 \
	  $(REVIEW_RUNS)/spice/.spiceinit build/review/dac_draw | tee build/review-draw.txt

# Shortest bench of each block at the crossings of crossings/seacdc.toml, outside CI.
# Every run goes on after a miss so that the summary is whole, and the target then fails.
crossings:
	@rm -rf build/crossings; mkdir -p build/crossings
	@set -o pipefail; { \
	  echo "crossings on $$(git rev-parse HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')"; \
	  echo "benches: $(strip $(CROSSING_BENCHES))"; \
	  status=0; \
	  for run in $(CROSSING_RUNS); do \
	    IFS=: read bench corner at <<< "$$run"; \
	    name=$$bench.$$corner$${at:+.$$at}; label="$$bench $$corner$${at:+ $$at}"; log=build/crossings/$$name.log; \
	    $(SIGNOFF) sim crossings/seacdc.toml $$bench --corner $$corner $${at:+--at $$at} --samples 0 -j 2 \
	      --out build/crossings/$$name > $$log 2>&1; code=$$?; \
	    grep -E "^(row|$$bench) " $$log || echo "$$label: no figures"; \
	    [ $$code = 0 ] || { echo "$$label: signoff sim exited $$code, see $$log"; status=1; }; \
	  done; \
	  exit $$status; \
	} | tee build/crossings.txt

# Model over every code at one corner, with the nominal DAC array and with the array of
# each mismatch sample. Its parameters come from the block runs that the transfer bench
# makes at that corner, so the whole bench is run first, samples included.
records: views
	rm -rf build/records/$(CORNER)
	mkdir -p build/records/$(CORNER)
	$(SIGNOFF) sim signoff/seacdc.toml transfer --corner $(CORNER) -j 2 \
	  --out build/records/$(CORNER)/transfer > build/records/$(CORNER)/transfer.log
	set -o pipefail; tclsh model/records.tcl build/records/$(CORNER)/transfer/spec/transfer \
	  build/records/$(CORNER) | tee build/records/$(CORNER)/records.txt

# Datasheet plots: the transfer at tt on transistors with the model beside it, DNL and INL
# from the model at tt with each mismatch sample's array, the noise estimate's densities
# at ff (its worst corner), and the drawn converter. Each input comes from a run made here.
PLOTS := build/plots
plots: views
	@command -v gnuplot >/dev/null || { echo "plots: gnuplot is not installed (Debian package gnuplot-nox)"; exit 1; }
	rm -rf $(PLOTS)
	mkdir -p $(PLOTS)
	$(MAKE) records CORNER=tt
	$(SIGNOFF) sim signoff/seacdc.toml noise --corner ff --samples 0 --out $(PLOTS)/noise > $(PLOTS)/noise.log
	tclsh doc/plots.tcl transfer build/records/tt/transfer/spec/transfer/tt doc/transfer.png
	tclsh doc/plots.tcl linearity build/records/tt doc/linearity.png
	tclsh doc/plots.tcl noise $(PLOTS)/noise/spec/noise/ff doc/noise.png
	$(MAKE) layout-picture

clean:
	rm -rf build
