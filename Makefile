# seccds build and checks

SIGNOFF ?= signoff
CONFIG := signoff/seccds.toml
CORNER ?= tt
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: point it at the folder that holds sky130A)
endif
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := seccds_ota seccds_bias seccds_tg seccds_buf seccds_caps

.PHONY: all seq seq-test synth flow flow-test stimulus layout conversion crossings mismatch long-window first-conversion linearity test unit-tests signoff pending clean

all: seq stimulus

# sequencer image for d_cosim
seq: build/seq/seccds_seq.vvp

build/seq/seccds_seq.vvp: rtl/seccds_seq.sv rtl/seccds_seq_cosim.sv
	@mkdir -p build/seq
	iverilog -g2012 -o $@ rtl/seccds_seq_cosim.sv rtl/seccds_seq.sv

# sequencer bench against the real-number model, and its reset test
seq-test:
	@mkdir -p build/seq
	tclsh benches/seq/seq.tcl > build/seq/figures.txt
	@cat build/seq/figures.txt
	@grep -qx 'failures = 0' build/seq/figures.txt
	@grep -qx 'unknown_outputs = 0' build/seq/figures.txt

# sequencer synthesis check
synth:
	@mkdir -p build/synth
	yosys -q -l build/synth/seccds_seq.log -p "read_slang rtl/seccds_seq.sv; synth -top seccds_seq; check -assert; stat"

# sequencer through the stock OpenROAD flow, and tests of its report readers
flow:
	@PDK_ROOT=$(PDK_ROOT) tclsh flow/seccds_seq.tcl

flow-test:
	tclsh tests/flow_test.tcl

# drawn blocks, each from its Magic script
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/$*.tcl \
	    < /dev/null > $*.log 2>&1 || { cat $*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "no $@ written"; exit 1; }

# bench stimulus from the case lists
stimulus: $(foreach run,conv func mismatch long_window first_conversion zconv,benches/$(run)_stimulus.inc)

benches/%_stimulus.inc: benches/%.cases benches/stimulus.tcl benches/cases.tcl
	tclsh benches/stimulus.tcl $< > $@

benches/zconv_stimulus.inc: benches/zconv.cases benches/zstimulus.tcl benches/impedance.tcl benches/cases.tcl
	tclsh benches/zstimulus.tcl $< > $@

# one conversion of +100 mV at the chosen corner, written to
# build/signoff/seccds.sim.func/spec/func/$(CORNER)
conversion: all layout
	$(SIGNOFF) sim $(CONFIG) func --corner $(CORNER)

# records outside CI, written to doc/records
crossings mismatch long-window first-conversion linearity: all layout
	tclsh benches/records.tcl $(subst -,_,$@)

# the project's own tests, then the sign-off
test: unit-tests pending signoff

unit-tests: all seq-test synth
	tclsh tests/measure_test.tcl
	tclsh tests/impedance_test.tcl
	tclsh tests/noise_test.tcl
	tclsh tests/model_test.tcl
	tclsh tests/seq_test.tcl
	tclsh tests/flow_test.tcl

# every configuration in signoff/, the included limits files aside
signoff: all layout
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    echo "signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
