TRIG_FAULTS_BUILD := $(BUILD)/trig_faults
TRIG_FAULTS_CORNERS := ff_cold tt ss_hot ss_cold ff_hot
TRIG_FAULTS_JOBS := 3

.PHONY: trig-faults

# every pattern at every corner, outside CI: a run that trips takes about 7 minutes of one core
trig-faults: netlists sequencer layout
	@mkdir -p $(TRIG_FAULTS_BUILD)
	{ git rev-parse HEAD && git status --short; } > $(TRIG_FAULTS_BUILD)/tree.txt
	signoff sim signoff/records.toml trig_faults \
	  --corner $(subst $(space),$(comma),$(TRIG_FAULTS_CORNERS)) --samples 0 -j $(TRIG_FAULTS_JOBS) \
	  --out $(TRIG_FAULTS_BUILD)/runs > $(TRIG_FAULTS_BUILD)/sim.log 2>&1; \
	sim=$$?; cat $(TRIG_FAULTS_BUILD)/sim.log; test $$sim -eq 0
