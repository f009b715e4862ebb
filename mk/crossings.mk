CROSSINGS := ss_cold_hv ff_hot_lv ss_cold_rc_low ss_hot_rc_low ff_cold_rc_high ff_hot_rc_high
CROSSINGS_LIMITS := signoff/yanpuls.limits.toml signoff/yanpuls.toml signoff/output_core.limits.toml
CROSSINGS_BUILD := $(BUILD)/crossings
MISMATCH_BUILD := $(BUILD)/mismatch_ss_cold
CROSSINGS_JOBS := 3

# benches at the crossings; core is defined in signoff/crossings.toml
CROSSING_BENCHES := burst en_drop standby powerup core

empty :=
space := $(empty) $(empty)
comma := ,

.PHONY: crossings mismatch-ss-cold

# the table is written even when a run fails, and the target then fails
crossings: netlists sequencer layout
	@mkdir -p $(CROSSINGS_BUILD)
	{ git rev-parse HEAD && git status --short; } > $(CROSSINGS_BUILD)/tree.txt
	signoff sim signoff/crossings.toml $(CROSSING_BENCHES) \
	  --corner $(subst $(space),$(comma),$(CROSSINGS)) --samples 0 -j $(CROSSINGS_JOBS) \
	  --out $(CROSSINGS_BUILD)/runs > $(CROSSINGS_BUILD)/sim.log 2>&1; \
	sim=$$?; cat $(CROSSINGS_BUILD)/sim.log; \
	python3 -m measure.crossings table --runs $(CROSSINGS_BUILD)/runs \
	  --limits $(CROSSINGS_LIMITS) --benches $(CROSSING_BENCHES) --corners $(CROSSINGS) \
	  --tree $(CROSSINGS_BUILD)/tree.txt > $(CROSSINGS_BUILD)/table.md; \
	table=$$?; cat $(CROSSINGS_BUILD)/table.md; \
	test $$sim -eq 0 && test $$table -eq 0

# wake and delay over 30 mismatch samples of the burst at ss_cold
mismatch-ss-cold: netlists sequencer layout
	@mkdir -p $(MISMATCH_BUILD)
	{ git rev-parse HEAD && git status --short; } > $(MISMATCH_BUILD)/tree.txt
	signoff sim signoff/yanpuls.toml burst --corner ss_cold --samples 30 -j $(CROSSINGS_JOBS) \
	  --out $(MISMATCH_BUILD)/runs > $(MISMATCH_BUILD)/sim.log 2>&1; \
	sim=$$?; cat $(MISMATCH_BUILD)/sim.log; \
	python3 -m measure.crossings samples --runs $(MISMATCH_BUILD)/runs \
	  --limits signoff/yanpuls.limits.toml --bench burst --corner ss_cold --count 30 \
	  --figures wake_cycles delay_ns --tree $(MISMATCH_BUILD)/tree.txt > $(MISMATCH_BUILD)/table.md; \
	table=$$?; cat $(MISMATCH_BUILD)/table.md; \
	test $$sim -eq 0 && test $$table -eq 0
