ELEMENT_SPREAD_BUILD := $(BUILD)/element_spread
ELEMENT_SPREAD_CORNERS := tt ss_cold ss_hot ff_hot ff_cold
ELEMENT_SPREAD_LIMITS := signoff/yanpuls.limits.toml signoff/yanpuls.toml
ELEMENT_SPREAD_JOBS := 3

# a burst took 39 minutes at tt and the fast corners with three runs side by side on a shared
# machine, and the slow corners did not finish in 45, so the record runs through a configuration
# that adds patience to the bench's 15 minute time-out and nothing else; the drain's sizing
# corners run first
ELEMENT_SPREAD_PATIENCE := 6
ELEMENT_SPREAD_ORDER := ff_cold ff_hot tt ss_hot ss_cold

# motional resistance (ohm) at the nominal Cm, and motional capacitance (F) at Rm 2 kohm;
# 0.153 and 0.169 pF put the resonance 2.6 % above and 2.4 % below the nominal 32.9 MHz
ELEMENT_RM := 1600 2000 2400
ELEMENT_CM := 1.53e-13 1.69e-13
ELEMENT_CM_RM := 2000

# the highest Rm with the highest resonance, the drain's sizing point at ff_cold
ELEMENT_CORNER_CASE := cm=1.53e-13,rm=2400

ELEMENT_SPREAD_CASES := $(addprefix rm=,$(ELEMENT_RM)) \
  $(foreach cm,$(ELEMENT_CM),cm=$(cm),rm=$(ELEMENT_CM_RM)) $(ELEMENT_CORNER_CASE)
ELEMENT_SPREAD_CONFIG = $(ELEMENT_SPREAD_BUILD)/element_spread.toml
ELEMENT_SPREAD_SIM = signoff sim $(ELEMENT_SPREAD_CONFIG) burst \
  --corner $(subst $(space),$(comma),$(ELEMENT_SPREAD_ORDER)) --samples 0 -j $(ELEMENT_SPREAD_JOBS)

.PHONY: element-spread

# --corner replaces each row's own corners, so signoff sim also fails burst_power and
# efficiency_tt away from tt; the table judges each row at its own corners and fails
# on a missed row or a run without figures. signoff sim empties its --out folder, and
# sweeps every combination of its --at lists, so each group of cases has a run of its own.
element-spread: netlists sequencer layout
	@mkdir -p $(ELEMENT_SPREAD_BUILD)
	{ git rev-parse HEAD && git status --short; } > $(ELEMENT_SPREAD_BUILD)/tree.txt
	printf 'include = "signoff/yanpuls.toml"\npatience = %s\n' $(ELEMENT_SPREAD_PATIENCE) > $(ELEMENT_SPREAD_CONFIG)
	{ $(ELEMENT_SPREAD_SIM) $(patsubst %,--at %,$(subst $(comma),$(space),$(ELEMENT_CORNER_CASE))) \
	    --out $(ELEMENT_SPREAD_BUILD)/runs/corner_case; \
	  $(ELEMENT_SPREAD_SIM) --at cm=$(subst $(space),$(comma),$(ELEMENT_CM)) --at rm=$(ELEMENT_CM_RM) \
	    --out $(ELEMENT_SPREAD_BUILD)/runs/cm; \
	  $(ELEMENT_SPREAD_SIM) --at rm=$(subst $(space),$(comma),$(ELEMENT_RM)) \
	    --out $(ELEMENT_SPREAD_BUILD)/runs/rm; } > $(ELEMENT_SPREAD_BUILD)/sim.log 2>&1; \
	cat $(ELEMENT_SPREAD_BUILD)/sim.log; \
	python3 -m measure.crossings table \
	  --runs $(addprefix $(ELEMENT_SPREAD_BUILD)/runs/,rm cm corner_case) \
	  --limits $(ELEMENT_SPREAD_LIMITS) --benches burst --corners $(ELEMENT_SPREAD_CORNERS) \
	  --at $(ELEMENT_SPREAD_CASES) --worst element_peak drain_peak gate_peak efficiency wake \
	  --tree $(ELEMENT_SPREAD_BUILD)/tree.txt > $(ELEMENT_SPREAD_BUILD)/table.md; \
	table=$$?; cat $(ELEMENT_SPREAD_BUILD)/table.md; \
	test $$table -eq 0
