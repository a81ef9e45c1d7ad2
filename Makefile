# =============================================================================
# Makefile    Build and check targets of maulband
# =============================================================================

NGSPICE   ?= ngspice
TCLSH     ?= tclsh

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/maulband_trim_cosim.so
COSIM_RTL := rtl/maulband_trim.sv rtl/maulband_trim_cosim.sv

.PHONY: cosim logic-bench logic-reset

# -----------------------------------------------------------------------------
# d_cosim library
# -----------------------------------------------------------------------------

cosim: $(COSIM_LIB)

# vlnggen names its output after a source ending in .v, so with .sv sources
# it writes ".so" and "_obj_dir". The library is renamed after the build, and
# the check on ".so" catches a failed build because ngspice still exits 0.
$(COSIM_LIB): $(COSIM_RTL)
	rm -rf $(COSIM_DIR)/_obj_dir $(COSIM_DIR)/.so $@
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- --top-module maulband_trim_cosim \
	    $(abspath $(COSIM_RTL)) > vlnggen.log 2>&1
	@test -f $(COSIM_DIR)/.so || { tail -20 $(COSIM_DIR)/vlnggen.log; \
	    echo "vlnggen failed, see $(COSIM_DIR)/vlnggen.log" >&2; exit 1; }
	mv $(COSIM_DIR)/.so $@

# -----------------------------------------------------------------------------
# Logic testbenches
# -----------------------------------------------------------------------------

logic-bench:
	@$(TCLSH) tb/run_logic.tcl maulband_trim_tb failures

logic-reset:
	@$(TCLSH) tb/run_logic.tcl maulband_trim_reset_tb unknown_outputs

# -----------------------------------------------------------------------------
# OpenROAD flow of the trim logic
# -----------------------------------------------------------------------------

.PHONY: flow

flow:
	@$(TCLSH) flow/run_flow.tcl
