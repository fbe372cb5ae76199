# MOLT model records

RUN ?= build/signoff/molt

.PHONY: model-spread

# mismatch spread of the residual offset at slow and of the reading at typical, 105 C
# The comparator and gain benches run on the extracted amplifier, so the layout is drawn first.
model-spread: layout
	@test -d "$(RUN)/spec/sensor" || { echo "error: $(RUN)/spec/sensor does not exist; give RUN=DIR of a whole signoff run with its mismatch samples" >&2; exit 1; }
	$(PYTHON) model/spread.py --run "$(RUN)" --out build/model/spread.json
