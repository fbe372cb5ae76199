# MOLT model records

RUN ?= build/signoff/molt
MODEL_DIR := build/model

# The whole run's mismatch rows, each at one point. The sensor rows are pinned
# to the point's plain values, so each call runs the 20 samples and one
# nominal run.
SPREAD_SLOW := --corner slow --at vdd=1.08 --at temp=0 --at npn_mismatch=1 --at res_mismatch=1 --at skew=0 --at trelease=30u
SPREAD_TYPICAL := --corner typical --at vdd=1.2 --at temp=105 --at npn_mismatch=0 --at res_mismatch=1 --at skew=0 --at trelease=30u

# signoff sim exits 1 when a row misses its limit and 2 when it cannot run.
# The yield rows of these calls are judged away from their own corner, so a
# miss is expected, and spread.py refuses a sample without its figures.
define model_sim
status=0; $(call watch,$(2),$(3),$(4),$(5),$(6)); \
signoff sim signoff/molt.toml $(1) -j $(JOBS) --out $(2) < /dev/null || status=$$?; \
$(unwatch); \
if [ $$status -gt 1 ]; then echo "make model: signoff sim could not run, see above" >&2; exit $$status; fi
endef

# check the whole run before the layout is drawn
ifneq ($(filter model-spread,$(MAKECMDGOALS)),)
ifeq ($(wildcard $(RUN)/spec/sensor),)
$(error make model-spread: $(RUN) holds no sensor runs of a whole signoff run. Give RUN=DIR of one with its mismatch samples, or run make model, which makes its own)
endif
endif

.PHONY: model model-spread

# model bench at every corner, its records, then the mismatch spread
# The corners run in turn, because the model bench runs five decks at once
# whatever JOBS is, and each corner then prints its figures as it ends.
# signoff sim exits 1 when the agreement misses its limit at a corner other
# than typical, where no row binds it; the records still show it.
model: cosim layout
	@rm -rf $(MODEL_DIR)
	@for corner in typical slow fast; do \
	  echo "== model bench, $$corner, five temperatures, into $(MODEL_DIR)/sim/$$corner"; \
	  $(call model_sim,model --corner $$corner --samples 0,$(MODEL_DIR)/sim/$$corner,model,agreement_c,1,--log command.log --echo model:); \
	done
	@echo "== model records"
	@$(PYTHON) model/records.py --sim $(MODEL_DIR)/sim --out $(MODEL_DIR)/records.json
	@echo "== sensor, 20 mismatch samples, slow, 1.08 V, 0 C, into $(MODEL_DIR)/samples-slow"
	@$(call model_sim,sensor $(SPREAD_SLOW) --samples 20,$(MODEL_DIR)/samples-slow,sensor,offset_pass,21)
	@echo "== sensor, 20 mismatch samples, typical, 1.2 V, 105 C, npn mismatch off, into $(MODEL_DIR)/samples-typical"
	@$(call model_sim,sensor $(SPREAD_TYPICAL) --samples 20,$(MODEL_DIR)/samples-typical,sensor,offset_pass,21)
	@echo "== model/spread.py"
	@$(PYTHON) model/spread.py --slow-samples $(MODEL_DIR)/samples-slow --typical-samples $(MODEL_DIR)/samples-typical \
	  --prefix $(MODEL_DIR)/spread --jobs $(JOBS) --out $(MODEL_DIR)/spread.json

# mismatch spread from the samples of a whole run, RUN=DIR
# The comparator and gain benches run on the extracted amplifier, so the layout is drawn first.
model-spread: layout
	@echo "== model/spread.py, samples of $(RUN)"
	@$(PYTHON) model/spread.py --run "$(RUN)" --prefix $(MODEL_DIR)/spread --jobs $(JOBS) --out $(MODEL_DIR)/spread.json
