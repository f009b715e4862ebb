RESTART_BUILD := $(BUILD)/restart
RESTART_JOBS := 6
RESTART_LIMITS := signoff/yanpuls.limits.toml signoff/yanpuls.toml signoff/records.toml

# EN falling 2 ns before rising edge 17 (at the peak Ldc2 current, as en_drop), 0.6 period
# after the edge of pulse 16, and 2.6 periods after the edge of pulse 32; EN low in periods
RESTART_FALL := 16.934 19.6 37.6
RESTART_LOW_FF_COLD := 2 4 6 7 8 9.9 10 12 16
RESTART_LOW_TT := 2 6 10

restart_cases = $(foreach fall,$(RESTART_FALL),$(foreach low,$(1),enfall=$(fall),enlow=$(low)))
restart_sim = signoff sim signoff/records.toml restart --corner $(1) --samples 0 -j $(RESTART_JOBS) \
  --at enfall=$(subst $(space),$(comma),$(RESTART_FALL)) --at enlow=$(subst $(space),$(comma),$(2)) \
  --out $(RESTART_BUILD)/runs/$(1)
restart_table = python3 -m measure.crossings table --runs $(RESTART_BUILD)/runs/$(1) \
  --limits $(RESTART_LIMITS) --benches restart --corners $(1) --at $(call restart_cases,$(2)) \
  --worst restart_record_drain restart_record_gate --tree $(RESTART_BUILD)/tree.txt

.PHONY: restart-sweep

# the EN-low time after a whole burst and after EN falls mid-burst, outside CI: a run takes
# about 10 minutes of one core; the short pauses miss restart_record_drain, so the target fails
restart-sweep: netlists sequencer layout
	@mkdir -p $(RESTART_BUILD)
	{ git rev-parse HEAD && git status --short; } > $(RESTART_BUILD)/tree.txt
	{ $(call restart_sim,ff_cold,$(RESTART_LOW_FF_COLD)); \
	  $(call restart_sim,tt,$(RESTART_LOW_TT)); } > $(RESTART_BUILD)/sim.log 2>&1; \
	cat $(RESTART_BUILD)/sim.log; \
	$(call restart_table,ff_cold,$(RESTART_LOW_FF_COLD)) > $(RESTART_BUILD)/ff_cold.md; \
	ff_cold=$$?; \
	$(call restart_table,tt,$(RESTART_LOW_TT)) > $(RESTART_BUILD)/tt.md; \
	tt=$$?; cat $(RESTART_BUILD)/ff_cold.md $(RESTART_BUILD)/tt.md; \
	test $$ff_cold -eq 0 && test $$tt -eq 0
