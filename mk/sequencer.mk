SEQUENCER_BUILD := $(BUILD)/sequencer
SEQUENCER_IMAGE := $(SEQUENCER_BUILD)/sequencer.vvp
SEQUENCER_RESET := $(SEQUENCER_BUILD)/sequencer_reset_tb.vvp
IVERILOG ?= iverilog
VVP ?= vvp

.PHONY: sequencer sequencer-check

sequencer: $(SEQUENCER_IMAGE) $(SEQUENCER_RESET)

# d_cosim takes the first top-level module, so only the design goes in the image
$(SEQUENCER_IMAGE): rtl/sequencer.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s sequencer -o $@ $<

$(SEQUENCER_BUILD)/sequencer_tb.vvp: tests/sequencer_tb.sv rtl/sequencer.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s sequencer_tb -o $@ $^

$(SEQUENCER_RESET): tests/sequencer_reset_tb.sv rtl/sequencer.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s sequencer_reset_tb -o $@ $^

# the reset test prints its count and exits 0, so the count is judged here
sequencer-check: $(SEQUENCER_BUILD)/sequencer_tb.vvp $(SEQUENCER_RESET)
	$(VVP) -n $(SEQUENCER_BUILD)/sequencer_tb.vvp
	$(VVP) -n $(SEQUENCER_RESET) | tee $(SEQUENCER_BUILD)/reset.log
	grep -qx 'unknown_outputs = 0' $(SEQUENCER_BUILD)/reset.log
