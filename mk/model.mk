MODEL_BUILD := $(BUILD)/model
MODEL_TT := $(MODEL_BUILD)/tt/spec/model/tt
MODEL_BENCH := $(addprefix model/,bench.py characterise.py chain.py fit.py measure.py spice.py switch.py cells.spice)
OPENVAF ?= openvaf

.PHONY: model model-load model-spectrum model-cp2-split

model: $(MODEL_BUILD)/switch.osdi

$(MODEL_BUILD)/switch.osdi: model/switch.va
	@mkdir -p $(@D)
	$(OPENVAF) -o $@ $<

# the records reuse the parameters and the transistor burst of the model bench at tt
$(MODEL_TT)/model_params.spice: $(MODEL_BUILD)/switch.osdi $(MODEL_BENCH) $(NETLISTS) $(BUILD)/layout/output_core.gds
	rm -rf $(MODEL_BUILD)/tt
	signoff sim signoff/yanpuls.toml model --corner tt --out $(MODEL_BUILD)/tt
	@test -s $@

model-load: $(MODEL_TT)/model_params.spice
	python3 -m model.records load --run $(MODEL_TT) --out $(MODEL_BUILD)/load --image doc/model_load.png > $(MODEL_BUILD)/load.txt
	cat $(MODEL_BUILD)/load.txt

model-spectrum: $(MODEL_TT)/model_params.spice
	python3 -m model.records spectrum --run $(MODEL_TT) --out $(MODEL_BUILD)/spectrum --image doc/model_spectrum.png > $(MODEL_BUILD)/spectrum.txt
	cat $(MODEL_BUILD)/spectrum.txt

model-cp2-split: $(MODEL_TT)/model_params.spice
	python3 -m model.records cp2-split --run $(MODEL_TT) --out $(MODEL_BUILD)/cp2_split --image doc/model_cp2_split.png > $(MODEL_BUILD)/cp2_split.txt
	cat $(MODEL_BUILD)/cp2_split.txt
