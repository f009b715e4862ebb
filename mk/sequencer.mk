SEQUENCER_BUILD := $(BUILD)/sequencer
SEQUENCER_IMAGE := $(SEQUENCER_BUILD)/sequencer.vvp
IVERILOG ?= iverilog
VVP ?= vvp

.PHONY: sequencer sequencer-check

sequencer: $(SEQUENCER_IMAGE)

# d_cosim takes the first top-level module, so only the design goes in the image
$(SEQUENCER_IMAGE): rtl/sequencer.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s sequencer -o $@ $<

$(SEQUENCER_BUILD)/sequencer_tb.vvp: tests/sequencer_tb.sv rtl/sequencer.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s sequencer_tb -o $@ $^

sequencer-check: $(SEQUENCER_BUILD)/sequencer_tb.vvp
	$(VVP) -n $<
