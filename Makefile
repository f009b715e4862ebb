PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build

CELLS := trig_delay trig_buffer driver_stage output_core power_down watchdog
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) --netlist_filename $(@F) $(notdir $<)
	@test -s $@

clean:
	rm -rf $(BUILD)

-include mk/*.mk

.PHONY: test burst-tt burst-en-falling trig-backstop
test: sequencer
	python3 -m pytest -q tests
	$(MAKE) sequencer-check

# figures of one burst at tt, and the plot of the README
burst-tt: netlists sequencer layout
	signoff sim signoff/yanpuls.toml burst --corner tt --samples 0
	python3 -m measure.plot build/signoff/yanpuls.sim.burst/spec/burst/tt/burst.dat doc/burst_tt.png

burst-en-falling: netlists sequencer layout
	signoff sim signoff/records.toml burst_en_falling --corner tt --samples 0

# TRIG stopping after the first passed pulse, re-clamped by the backstop timer, five corners
trig-backstop: netlists sequencer layout
	signoff sim signoff/records.toml trig_backstop --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 -j 5
