# MOLT datasheet

RUN ?= build/signoff/molt
MODEL ?= build/model
MODEL_BENCH ?= $(RUN)/spec/model/typical
MODEL_ORIGIN ?=
export MODEL_ORIGIN
AMP_RUN ?= build/signoff/molt_amp
UNMEASURED ?=
DATASHEET_WORK := build/datasheet
DATASHEET_TEMPS := 0,27,55,80,105

# check every input before the first simulation
datasheet_lacks = $(if $(filter-out $(wildcard $(1)),$(1)),$(info make datasheet: $(2))missing)
ifneq ($(filter datasheet,$(MAKECMDGOALS)),)
WHOLE_RUN := make test makes it (signoff run of every configuration, about 58 minutes on 8 cores), or give
DATASHEET_MISSING := $(strip \
  $(call datasheet_lacks,$(RUN)/spec/values.csv $(RUN)/report.json,$(RUN) holds no whole run of signoff/molt.toml; $(WHOLE_RUN) RUN=DIR) \
  $(if $(wildcard $(RUN)/spec/values.csv),$(call datasheet_lacks,$(MODEL_BENCH)/model.json,$(MODEL_BENCH) holds no model bench output; $(WHOLE_RUN) MODEL_BENCH=DIR)) \
  $(call datasheet_lacks,$(AMP_RUN)/report.json,$(AMP_RUN) holds no whole run of signoff/molt_amp.toml; $(WHOLE_RUN) AMP_RUN=DIR) \
  $(call datasheet_lacks,$(MODEL)/records.json,$(MODEL)/records.json is missing; make model makes it) \
  $(call datasheet_lacks,$(MODEL)/spread.json,$(MODEL)/spread.json is missing; make model makes it))
ifneq ($(DATASHEET_MISSING),)
$(error make datasheet stops before any simulation, because the inputs above are missing)
endif
endif

# signoff sim exits 1 when a row misses its limit and 2 when it cannot run.
# A missed limit in these extra runs is shown on the page, and a run that gave
# no figure stops the generator, so only an exit above 1 stops here.
define datasheet_sim
status=0; signoff sim signoff/molt.toml $(1) -j $(JOBS) --samples 0 --out $(2) < /dev/null || status=$$?; \
if [ $$status -gt 1 ]; then echo "make datasheet: signoff sim could not run, see above" >&2; exit $$status; fi; \
if [ $$status -eq 1 ]; then echo "make datasheet: a row misses its limit at these points or a run failed in $(2); the generator stops if a figure it needs is missing"; fi
endef

.PHONY: datasheet

# extra runs, then the page and its plots
# The supply, resistor skew and reset release of the sensor rows are pinned to
# each corner's plain values, so a corner runs five points instead of thirty.
datasheet: cosim layout
	@rm -rf $(DATASHEET_WORK)
	@mkdir -p $(DATASHEET_WORK)
	@for point in typical:1.2 slow:1.08 fast:1.32; do \
	  corner=$${point%%:*}; vdd=$${point#*:}; \
	  echo "== sensor, schematic amplifier, $$corner, $$vdd V, $(DATASHEET_TEMPS) C"; \
	  $(call datasheet_sim,sensor --schematic --corner $$corner --at temp=$(DATASHEET_TEMPS) --at vdd=$$vdd --at skew=0 --at trelease=30u,$(DATASHEET_WORK)/sensor-schematic-$$corner); \
	done
	@echo "== supply rejection, typical"
	@$(call datasheet_sim,psrr --corner typical,$(DATASHEET_WORK)/psrr)
	@$(PYTHON) scripts/datasheet.py --plan --run $(RUN) > $(DATASHEET_WORK)/plan.txt
	@while read -r bench corner point; do \
	  set -- ; for item in $$point; do set -- "$$@" --at "$$item"; done; \
	  echo "== $$bench, $$corner $$point, whose waveform $(RUN) does not keep"; \
	  $(call datasheet_sim,$$bench --corner $$corner "$$@",$(DATASHEET_WORK)/$$bench); \
	done < $(DATASHEET_WORK)/plan.txt
	@echo "== scripts/datasheet.py"
	@$(PYTHON) scripts/datasheet.py --run $(RUN) --model $(MODEL) --model-bench $(MODEL_BENCH) \
	  --amp-run $(AMP_RUN) --work $(DATASHEET_WORK) --out doc \
	  $(if $(MODEL_ORIGIN),--model-origin "$$MODEL_ORIGIN") \
	  $(foreach row,$(UNMEASURED),--allow-unmeasured $(row))
