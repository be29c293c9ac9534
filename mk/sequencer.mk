SEQUENCER_BUILD := $(BUILD)/sequencer
SEQUENCER_RTL := rtl/sequencer.sv
SEQUENCER_STDCELL := $(KIT)/libs.ref/sg13g2_stdcell

.PHONY: sequencer sequencer-cosim sequencer-gates sequencer-bench sequencer-reset sequencer-check
all: sequencer

sequencer: sequencer-cosim sequencer-gates

# rtl for d_cosim
sequencer-cosim: $(SEQUENCER_BUILD)/sequencer_cosim.vvp

$(SEQUENCER_BUILD)/sequencer_cosim.vvp: rtl/sequencer_cosim.sv $(SEQUENCER_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s sequencer_cosim -o $@ $^

# gates on sg13g2_stdcell
# abc can hang where TERM is unset or dumb and TMPDIR is long, so TMPDIR is /tmp
sequencer-gates: $(SEQUENCER_BUILD)/sequencer_gates.spice

$(SEQUENCER_BUILD)/sequencer_gates.json: $(SEQUENCER_RTL) rtl/sequencer_synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp SEQUENCER_BUILD=$(SEQUENCER_BUILD) PDK_ROOT=$(PDK_ROOT) \
	  yosys -q -l $(SEQUENCER_BUILD)/sequencer_synth.log -c rtl/sequencer_synth.tcl

$(SEQUENCER_BUILD)/sequencer_gates.spice: $(SEQUENCER_BUILD)/sequencer_gates.json rtl/write_gate_spice.py
	python3 rtl/write_gate_spice.py $< $(SEQUENCER_STDCELL)/spice/sg13g2_stdcell.spice $(SEQUENCER_RTL) $@

# benches
sequencer-bench:
	python3 tests/sequencer_sim.py bench

sequencer-reset:
	python3 tests/sequencer_sim.py reset

sequencer-check: sequencer-gates
	python3 tests/sequencer_spice_check.py cosim
	python3 tests/sequencer_spice_check.py gates
