# SAR co-simulation library

ROOT ?= $(CURDIR)
ifeq ($(strip $(ROOT)),)
$(error ROOT must name the project root)
endif

COSIM_DIR     := $(ROOT)/build/cosim
COSIM_SOURCES := $(ROOT)/rtl/molt_sar.sv $(ROOT)/rtl/molt_sar_cosim.sv
COSIM_TOP     := molt_sar_cosim
COSIM_LIBRARY := $(COSIM_DIR)/$(COSIM_TOP).so

.PHONY: cosim
cosim: $(COSIM_LIBRARY)

# vlnggen names its output after the first argument ending in .v and ignores
# .sv files, so a .v file that includes the sources is compiled as
# SystemVerilog (-sv). ngspice exits 0 even when Verilator fails, so the
# library is removed first and its presence is the pass criterion.
# Verilator starts every signal at 0, so an rst_n or ready held low from
# time 0 makes no falling edge. --x-initial-edge supplies that edge, which
# applies both asynchronous resets before the first clock edge.
$(COSIM_LIBRARY): $(COSIM_SOURCES) $(ROOT)/mk/cosim.mk
	@echo "cosim: cleaning $(COSIM_DIR)"
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	@echo "cosim: writing $(COSIM_DIR)/$(COSIM_TOP).v"
	printf '`include "%s"\n' $(notdir $(COSIM_SOURCES)) > $(COSIM_DIR)/$(COSIM_TOP).v
	@echo "cosim: compiling $(COSIM_TOP) with ngspice vlnggen (Verilator)"
	cd $(COSIM_DIR) && ngspice vlnggen -- -sv -Wall --x-initial-edge -I$(ROOT)/rtl \
		--top-module $(COSIM_TOP) $(COSIM_TOP).v < /dev/null > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -s $@ || { cat $(COSIM_DIR)/vlnggen.log; \
		echo "cosim: FAILED, $@ was not built"; exit 1; }
	@echo "cosim: built $@ (log in $(COSIM_DIR)/vlnggen.log)"
