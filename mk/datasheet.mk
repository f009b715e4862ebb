DATASHEET_BUILD := $(BUILD)/datasheet
DATASHEET_RUN ?= $(BUILD)/signoff/yanpuls
DATASHEET_CORE_RUN ?= $(BUILD)/signoff/output_core
DATASHEET_LIMITS := signoff/yanpuls.limits.toml signoff/yanpuls.toml signoff/output_core.limits.toml

.PHONY: datasheet-tables wake-tt

# tables of doc/datasheet.md and README.md from the last sign-off runs of both configurations
datasheet-tables:
	python3 -m measure.datasheet --values $(DATASHEET_RUN)/spec/values.csv $(DATASHEET_CORE_RUN)/spec/values.csv \
	  --limits $(DATASHEET_LIMITS) --bursts $(DATASHEET_RUN)/spec/burst \
	  --update doc/datasheet.md README.md

# element envelope of the first burst at tt, from the enable edge
wake-tt: netlists sequencer layout
	signoff sim signoff/yanpuls.toml burst --corner tt --samples 0 --out $(DATASHEET_BUILD)/burst_tt
	python3 -m measure.envelope startup --file $(DATASHEET_BUILD)/burst_tt/spec/burst/tt/burst.dat
	python3 -m measure.envelope plot $(DATASHEET_BUILD)/burst_tt/spec/burst/tt/burst.dat doc/wake_tt.png
