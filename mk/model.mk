# MOLT model records

RUN ?= build/signoff/molt

.PHONY: model model-spread

# model bench at every corner, its records, then the mismatch spread
# signoff sim exits 1 when the agreement misses its limit at a corner other than
# typical, where no row binds it; the records still show it.
model: layout cosim
	@echo "== model bench, typical, slow and fast"
	@rm -rf build/model/sim
	@status=0; signoff sim signoff/molt.toml model --corner typical,slow,fast -j 3 --samples 0 --out build/model/sim < /dev/null || status=$$?; \
	  if [ $$status -gt 1 ]; then echo "make model: the model bench could not run" >&2; exit $$status; fi
	@$(PYTHON) model/records.py --sim build/model/sim --out build/model/records.json
	$(model_spread)

# mismatch spread of the residual offset at slow and of the reading at typical, 105 C
# The comparator and gain benches run on the extracted amplifier, so the layout is drawn first.
model-spread: layout
	$(model_spread)

define model_spread
@test -d "$(RUN)/spec/sensor" || { echo "error: $(RUN)/spec/sensor does not exist; give RUN=DIR of a whole signoff run with its mismatch samples" >&2; exit 1; }
$(PYTHON) model/spread.py --run "$(RUN)" --out build/model/spread.json
endef
