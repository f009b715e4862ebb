FLOW_BUILD := $(abspath $(BUILD)/flow)
FLOW_RESULTS := $(FLOW_BUILD)/results/sky130hd/sequencer/base
FLOW_HOME ?= /opt/orfs/flow
FLOW_MAKE = $(MAKE) --no-print-directory -C $(FLOW_HOME) PDK_ROOT=$(PDK_ROOT) \
  DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(FLOW_BUILD)
KIT_VERILOG := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/verilog
YOSYS ?= yosys
IVERILOG ?= iverilog

.PHONY: flow flow-clean

flow: $(FLOW_BUILD)/timing.rpt $(FLOW_BUILD)/sequencer.spice $(FLOW_BUILD)/sequencer_reset_gl.vvp

# the stock flow keeps its own stamps, so it starts afresh whenever an input changes
$(FLOW_RESULTS)/6_final.odb: rtl/sequencer.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/padding.tcl
	rm -rf $(FLOW_BUILD)
	@mkdir -p $(FLOW_BUILD)
	$(FLOW_MAKE) finish > $(FLOW_BUILD)/flow.log 2>&1 || { tail -40 $(FLOW_BUILD)/flow.log; exit 1; }
	@test -s $@

$(FLOW_BUILD)/timing.rpt: $(FLOW_RESULTS)/6_final.odb flow/timing.tcl
	$(FLOW_MAKE) run RUN_SCRIPT=$(abspath flow/timing.tcl) RUN_LOG_NAME_STEM=timing \
	  SEQUENCER_TIMING=$@.part > $(FLOW_BUILD)/timing.log 2>&1 || { tail -20 $(FLOW_BUILD)/timing.log; exit 1; }
	mv $@.part $@

$(FLOW_BUILD)/sequencer_powered.v: $(FLOW_RESULTS)/6_final.odb flow/netlist.tcl
	$(FLOW_MAKE) run RUN_SCRIPT=$(abspath flow/netlist.tcl) RUN_LOG_NAME_STEM=netlist \
	  SEQUENCER_POWERED=$@ > $(FLOW_BUILD)/netlist.log 2>&1 || { tail -20 $(FLOW_BUILD)/netlist.log; exit 1; }
	@test -s $@

$(FLOW_BUILD)/sequencer.spice: $(FLOW_BUILD)/sequencer_powered.v flow/spice.tcl
	SEQUENCER_POWERED=$< SEQUENCER_STUBS=$(FLOW_BUILD)/kit_stubs.v SEQUENCER_SPICE=$@.part \
	  $(YOSYS) -q -l $(FLOW_BUILD)/spice.log -c flow/spice.tcl
	@grep -qx '.SUBCKT sequencer en fire timeout trig wake VSS VDD nb_0 nb_1 nb_2 nb_3 nb_4 nb_5' $@.part || \
	  { echo "$@: ports differ from those that spice/sequencer_gates.spice connects"; exit 1; }
	mv $@.part $@

# the reset test on the routed netlist, with the kit's functional cell models
$(FLOW_BUILD)/sequencer_reset_gl.vvp: tests/sequencer_reset_tb.sv $(FLOW_RESULTS)/6_final.odb
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 -s sequencer_reset_tb -o $@ \
	  tests/sequencer_reset_tb.sv $(FLOW_RESULTS)/6_final.v \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

flow-clean:
	rm -rf $(FLOW_BUILD)
