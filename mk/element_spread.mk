ELEMENT_SPREAD_BUILD := $(BUILD)/element_spread
ELEMENT_SPREAD_CORNERS := tt ss_cold ss_hot ff_hot ff_cold
ELEMENT_SPREAD_LIMITS := signoff/yanpuls.limits.toml signoff/yanpuls.toml
ELEMENT_SPREAD_JOBS := 3

# motional resistance of the element in ohm; the nominal 2 kohm is run beside the spread
ELEMENT_RM := 1600 2000 2400

.PHONY: element-spread

# --corner replaces each row's own corners, so signoff sim also fails burst_power and
# efficiency_tt away from tt; the table judges each row at its own corners and fails
# on a missed row or a run without figures
element-spread: netlists sequencer layout
	@mkdir -p $(ELEMENT_SPREAD_BUILD)
	{ git rev-parse HEAD && git status --short; } > $(ELEMENT_SPREAD_BUILD)/tree.txt
	signoff sim signoff/yanpuls.toml burst \
	  --corner $(subst $(space),$(comma),$(ELEMENT_SPREAD_CORNERS)) --samples 0 \
	  --at rm=$(subst $(space),$(comma),$(ELEMENT_RM)) -j $(ELEMENT_SPREAD_JOBS) \
	  --out $(ELEMENT_SPREAD_BUILD)/runs > $(ELEMENT_SPREAD_BUILD)/sim.log 2>&1; \
	cat $(ELEMENT_SPREAD_BUILD)/sim.log; \
	python3 -m measure.crossings table --runs $(ELEMENT_SPREAD_BUILD)/runs \
	  --limits $(ELEMENT_SPREAD_LIMITS) --benches burst --corners $(ELEMENT_SPREAD_CORNERS) \
	  --at $(addprefix rm=,$(ELEMENT_RM)) \
	  --tree $(ELEMENT_SPREAD_BUILD)/tree.txt > $(ELEMENT_SPREAD_BUILD)/table.md; \
	table=$$?; cat $(ELEMENT_SPREAD_BUILD)/table.md; \
	test $$table -eq 0
