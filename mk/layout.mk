LAYOUT_BUILD := $(BUILD)/layout
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: $(LAYOUT_BUILD)/output_core.gds

# a stale output_core.mag would be loaded in place of a new cell, so the folder is cleared first
$(LAYOUT_BUILD)/output_core.gds: layout/output_core.tcl
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > output_core.log 2>&1
	@if grep -qi "error" $(@D)/output_core.log; then tail -20 $(@D)/output_core.log; rm -f $@; exit 1; fi
	@test -s $@

layout-png: $(LAYOUT_BUILD)/output_core.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< doc/output_core.png
