# MOLT thermal sensor

ROOT := $(CURDIR)
CORNER ?= tt
VDD ?=
T ?=
NPN_MISMATCH ?= 1
RES_MISMATCH ?= 1
JOBS ?= $(shell nproc)
PYTHON ?= python3
LAYOUT_PYTHON ?= $(PYTHON_EXE)
# every configuration in signoff/; a limits file is included by one and is not a configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sensor gain loop startup

# The sensor rows also sweep the resistor skew and the reset release. Pinning
# both to the deck's own values keeps one sensor run for each point.
SENSOR_PLAIN := --at skew=0 --at trelease=30u

# check the operating point before anything is built
ifneq ($(filter bench mc,$(MAKECMDGOALS)),)
POINT := $(shell $(PYTHON) scripts/point.py "$(CORNER)" "$(VDD)" "$(T)")
ifeq ($(POINT),)
$(error CORNER=$(CORNER) VDD=$(VDD) T=$(T) is not a point of the specification's ranges, see the line above)
endif
endif
ifneq ($(filter mc,$(MAKECMDGOALS)),)
ifneq ($(filter-out 0 1,$(NPN_MISMATCH))$(filter-out 0 1,$(RES_MISMATCH))$(words $(NPN_MISMATCH) $(RES_MISMATCH)),2)
$(error NPN_MISMATCH and RES_MISMATCH must each be 0 or 1, not '$(NPN_MISMATCH)' and '$(RES_MISMATCH)')
endif
endif
ifeq ($(shell echo '$(JOBS)' | grep -Ex '[1-9][0-9]*'),)
$(error JOBS must be a number of cores, not '$(JOBS)')
endif

# signoff sim prints nothing until its last run ends, so scripts/progress.py
# reports the runs as they finish. Arguments: folder, bench, last figure,
# runs, and any options of the script.
define watch
$(PYTHON) scripts/progress.py $(1) $(2) $(3) $(4) $(5) & watcher=$$!
endef
unwatch = kill $$watcher 2>/dev/null; wait $$watcher 2>/dev/null

include mk/cosim.mk
include mk/model.mk
include mk/datasheet.mk

.PHONY: all bench mc slope test logic cosim-check layout extract model datasheet clean

all: cosim

# benches at one operating point, then their key figures
# signoff sim exits 1 when a row misses its limit at the point and 2 when it
# cannot run. A miss is a result, so only a run that could not start or a
# missing key figure fails the command.
bench: cosim layout
	@rm -rf build/bench; status=0; missed=; \
	for bench in $(BENCHES); do \
	  plain=; [ $$bench = sensor ] && plain="$(SENSOR_PLAIN)"; \
	  echo "== $$bench, $(POINT)"; \
	  code=0; signoff sim signoff/molt.toml $$bench $(POINT) $$plain --samples 0 -j $(JOBS) --out build/bench/$$bench < /dev/null || code=$$?; \
	  if [ $$code -gt 1 ]; then status=1; elif [ $$code -eq 1 ]; then missed="$$missed $$bench"; fi; \
	done; \
	echo "== key figures, $(POINT)"; \
	$(PYTHON) scripts/bench_summary.py build/bench $(BENCHES) || status=1; \
	if [ -n "$$missed" ]; then echo "make bench: a row missed its limit or a run failed in$$missed, see the lines above"; \
	else echo "make bench: every row of these benches is met at this point"; fi; \
	exit $$status

# fixed-seed mismatch samples of the sensor bench (NPN_MISMATCH=0 or
# RES_MISMATCH=0 turns that device type's mismatch off)
# The yield rows are judged at this point with these mismatch settings, away
# from their own, so a miss is reported and does not fail the command.
mc: cosim layout
	@echo "== sensor, 20 mismatch samples, $(POINT), npn mismatch $(NPN_MISMATCH), resistor mismatch $(RES_MISMATCH)"
	@rm -rf build/mc; status=0; result=0; lacking=0; \
	$(call watch,build/mc,sensor,offset_pass,21); \
	signoff sim signoff/molt.toml sensor $(POINT) $(SENSOR_PLAIN) --at npn_mismatch=$(NPN_MISMATCH) --at res_mismatch=$(RES_MISMATCH) \
	  --samples 20 -j $(JOBS) --out build/mc < /dev/null || result=$$?; \
	$(unwatch); \
	if [ $$result -gt 1 ]; then echo "make mc: signoff sim could not run, see above" >&2; exit $$result; fi; \
	if [ $$result -eq 1 ]; then echo "make mc: a row missed its limit at this point or a run failed, see the lines above"; fi; \
	echo "== code, residual offset and temperature error after calibration, each sample"; \
	logs=$$(ls build/mc/spec/sensor/*_sample_*/run.log 2>/dev/null | sort -V); \
	if [ -z "$$logs" ]; then echo "make mc: no sample runs in build/mc/spec/sensor" >&2; exit 1; fi; \
	for log in $$logs; do \
	  sample=$$(basename $$(dirname $$log)); \
	  code=$$(sed -n 's/^code = //p' $$log); \
	  offset=$$(sed -n 's/^offset_mv = //p' $$log); \
	  error=$$(sed -n 's/^temp_error_c = //p' $$log); \
	  [ -n "$$code" ] && [ -n "$$offset" ] && [ -n "$$error" ] || lacking=1; \
	  echo "sample $${sample##*_sample_} code $${code:-missing} offset_mv $${offset:-missing} temp_error_c $${error:-missing}"; \
	done; \
	count=$$(echo $$logs | wc -w); \
	if [ $$count -ne 20 ]; then echo "make mc: $$count sample runs, not 20" >&2; status=1; fi; \
	if [ $$lacking -ne 0 ]; then echo "make mc: a sample lacks a figure, see its run.log in build/mc/spec/sensor" >&2; status=1; fi; \
	exit $$status

# slope constant from the typical corner, 0 to 105 C
slope: cosim layout
	signoff sim signoff/molt.toml sensor --corner typical --at temp=0,27,55,80,105 --samples 0 -j $(JOBS)
	$(PYTHON) model/fit_slope.py build/signoff/molt.sim.sensor/spec/sensor \
	  --name "make slope: signoff sim signoff/molt.toml sensor --corner typical --at temp=0,27,55,80,105 --samples 0 (schematic)"

logic:
	$(PYTHON) tests/logic/run_logic.py

# SAR through d_cosim against a behavioural comparator
cosim-check: cosim
	@echo "== SAR co-simulation check"
	@ngspice -b benches/sar_cosim.sp > build/cosim/sar_cosim.log 2>&1 || true
	@grep -E '^(code|residual_mv|done_cycle|cosim_failures) = ' build/cosim/sar_cosim.log || true
	@grep -q '^cosim_failures = 0$$' build/cosim/sar_cosim.log || \
	  { echo "cosim-check: FAILED, see build/cosim/sar_cosim.log"; exit 1; }

# own tests, the named kit rules on the drawn amplifier, then sign-off of every configuration
test: cosim cosim-check layout
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
	@echo "== layout/check_rules.py build/layout/molt_amp.gds"
	$(LAYOUT_PYTHON) layout/check_rules.py build/layout/molt_amp.gds --top molt_amp
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

# molt_amp layout from its Magic script, with EXTBlock added over the rppd bars
layout:
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set" >&2; exit 1; }
	@test -n "$(LAYOUT_PYTHON)" || { echo "error: PYTHON_EXE is not set (KLayout's Python)" >&2; exit 1; }
	@rm -rf build/layout/magic build/layout/molt_amp.gds
	@mkdir -p build/layout/magic
	@echo "== magic layout/molt_amp.tcl"
	@cd build/layout/magic && magic -dnull -noconsole -rcfile "$$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" \
	  $(ROOT)/layout/molt_amp.tcl < /dev/null > magic.log 2>&1; \
	  grep -q '^LAYOUT WRITTEN' magic.log && test -s molt_amp_magic.gds || \
	  { grep -i -B2 -A2 'error' magic.log | tail -20; echo "make layout: Magic FAILED, see build/layout/magic/magic.log" >&2; exit 1; }
	@grep -E '^(DAC units|Trunk area|CELL BOX)' build/layout/magic/magic.log
	@echo "== EXTBlock over the rppd bars"
	@$(LAYOUT_PYTHON) layout/extblock.py build/layout/magic/molt_amp_magic.gds build/layout/molt_amp.gds molt_amp || \
	  { echo "make layout: the GDS step FAILED" >&2; exit 1; }

# LVS and wiring capacitance of the drawn amplifier
extract: layout
	@echo "== signoff extract signoff/molt_amp.toml molt_amp"
	@rm -rf build/layout/extracted
	@signoff extract signoff/molt_amp.toml molt_amp --out build/layout/extract --to build/layout/extracted \
	  > build/layout/extract.log 2>&1; status=$$?; cat build/layout/extract.log; \
	  if [ $$status -ne 0 ] || ! grep -q '^wrote ' build/layout/extract.log; then \
	    echo "make extract: LVS does NOT match" >&2; exit 1; fi; \
	  echo "LVS: layout matches spice/molt_amp.sp and spice/molt_trim_dac.sp"; \
	  awk '/^Cw/ { sum += $$4; n++ } END { if (n == 0) exit 1; printf "wiring capacitance: %.1f fF in %d capacitors\n", sum * 1e15, n }' \
	    build/layout/extracted/molt_amp.spice || { echo "make extract: no wiring capacitance in the netlist" >&2; exit 1; }

clean:
	rm -rf build
