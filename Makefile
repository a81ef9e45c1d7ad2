# =============================================================================
# Makefile    Build and check targets of maulband
# =============================================================================

NGSPICE   ?= ngspice
TCLSH     ?= tclsh
YOSYS     ?= yosys
SIGNOFF   ?= signoff
PYTHON    ?= $(or $(PYTHON_EXE),python3)
CONFIGS   := $(wildcard signoff/*.toml)

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/maulband_trim_cosim.so
COSIM_RTL := rtl/maulband_trim.sv rtl/maulband_trim_cosim.sv

KLAYOUT   := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON)
LAYOUT    := build/layout/ssf_n.gds
MERGED    := build/extracted/ssf_n_merged.spice

MODEL_OSDI := build/model/maulband.osdi

LOGIC_DIR   := build/logic
LOGIC_GATES := $(LOGIC_DIR)/maulband_trim.v
LOGIC_SPICE := $(LOGIC_DIR)/maulband_trim.spice
STD_SPICE   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: all cosim model logic-spice layout layout-picture extracted logic-bench logic-reset tests check

# -----------------------------------------------------------------------------
# Main job: the typical chain
# -----------------------------------------------------------------------------

all: cosim model logic-spice extracted
	$(SIGNOFF) sim signoff/maulband.toml chain --corner tt
	@cat build/signoff/maulband.sim.chain/spec/table.md

# -----------------------------------------------------------------------------
# Checks run by CI
# -----------------------------------------------------------------------------

# Own tests of the measurement code, then every sign-off configuration. The
# pending list is printed first so that every open row is seen in the log.
# The layout of ssf_n, its merged extraction and the logic's gate netlist are
# built first, because the configurations simulate them.
tests:
	@mkdir -p build
	@for test in tests/test_*.tcl; do \
	    $(TCLSH) $$test > build/$$(basename $$test .tcl).log 2>&1; \
	    tail -1 build/$$(basename $$test .tcl).log; \
	    grep -q "Failed	0$$" build/$$(basename $$test .tcl).log || exit 1; \
	done

check: cosim model logic-spice extracted
	@mkdir -p build
	@$(MAKE) -s tests
	@echo "Pending rows (signoff/pending):"
	@sed 's/^/    /' signoff/pending
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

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
# Verilog-A model
# -----------------------------------------------------------------------------

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/maulband.va
	mkdir -p $(dir $@)
	openvaf $< -o $@ > $(dir $@)openvaf.log 2>&1 || { cat $(dir $@)openvaf.log; exit 1; }

# -----------------------------------------------------------------------------
# Gate netlist of the trim logic
# -----------------------------------------------------------------------------

# The power-down bench simulates the logic as the kit's cells. The SPICE
# takes each cell's port order from the kit's own .subckt lines.
logic-spice: $(LOGIC_SPICE)

$(LOGIC_GATES): rtl/maulband_trim.sv flow/synth_gates.tcl
	rm -f $@
	mkdir -p $(LOGIC_DIR)
	$(YOSYS) -q -l $(LOGIC_DIR)/synth.log -c flow/synth_gates.tcl -- $< $@ > /dev/null \
	    || { tail -20 $(LOGIC_DIR)/synth.log; exit 1; }

$(LOGIC_SPICE): $(LOGIC_GATES) flow/gates_spice.tcl
	$(TCLSH) flow/gates_spice.tcl $(LOGIC_GATES) $(STD_SPICE) $@

# -----------------------------------------------------------------------------
# Layout of the first biquad
# -----------------------------------------------------------------------------

# KLayout has no Tcl binding, so this one script is KLayout Python. The
# picture is drawn from a freshly written GDS.
layout: $(LAYOUT)

$(LAYOUT): layout/ssf_n.py
	$(KLAYOUT) layout/ssf_n.py

# Magic writes each finger as a device of its own; the merged netlist gives
# each transistor its fingers as ng, as the schematic does.
extracted: $(MERGED)

$(MERGED): $(LAYOUT) layout/merge_fingers.tcl
	$(SIGNOFF) extract signoff/ssf_n.toml ssf_n -D merged= --out build/signoff/extract
	$(TCLSH) layout/merge_fingers.tcl build/extracted/ssf_n.spice $@

layout-picture:
	$(KLAYOUT) layout/ssf_n.py --png doc/ssf_n_layout.png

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

# -----------------------------------------------------------------------------
# Datasheet figures, outside CI
# -----------------------------------------------------------------------------

# Every figure is drawn from a fresh run at tt, so its old run folder is
# removed first. The runs are made one after another, and the layout picture
# comes last, because it rewrites the GDS that the runs read.
PLOTS := build/plots

.PHONY: plots plot-trim plot-wake plot-response plot-linearity
.NOTPARALLEL: plots

plots: plot-trim plot-wake plot-response plot-linearity layout-picture

plot-trim: cosim extracted
	rm -rf $(PLOTS)/chain
	$(SIGNOFF) sim signoff/maulband.toml chain --corner tt --out $(PLOTS)/chain
	$(TCLSH) doc/plots.tcl trim $(PLOTS)/chain

plot-wake: extracted
	rm -rf $(PLOTS)/wake
	$(SIGNOFF) sim signoff/maulband.toml wake --corner tt --out $(PLOTS)/wake
	$(TCLSH) doc/plots.tcl wake $(PLOTS)/wake

plot-response: cosim model extracted
	rm -rf $(PLOTS)/model
	$(SIGNOFF) sim signoff/maulband.toml model --corner tt --out $(PLOTS)/model
	$(TCLSH) doc/plots.tcl response $(PLOTS)/model

plot-linearity: extracted
	rm -rf $(PLOTS)/linearity
	$(SIGNOFF) sim benches/plots/maulband.toml linearity_sweep --corner tt --out $(PLOTS)/linearity
	$(TCLSH) doc/plots.tcl linearity $(PLOTS)/linearity

# -----------------------------------------------------------------------------
# Crossing corners, outside CI
# -----------------------------------------------------------------------------

# Each block's shortest bench at the crossings that the ranges allow. The
# results are copied from the run into doc/crossings.rst.
CROSSINGS := ss_cold,ff_hot_low,ss_bcs_hot,ss_wcs_hot,ss_bcs,ff_wcs,tt_wcs,tt_bcs,ff_cold_high

.PHONY: crossings

crossings: cosim
	$(SIGNOFF) sim benches/crossings/maulband.toml chain dc step wake startup detector fullscale \
	    --corner $(CROSSINGS) --samples 0 --out build/signoff/crossings
	$(SIGNOFF) sim benches/crossings/ssf_n.toml span \
	    --corner $(CROSSINGS) --out build/signoff/crossings_ssf_n

# -----------------------------------------------------------------------------
# Model sweep, outside CI
# -----------------------------------------------------------------------------

# The model bench fits a parameter file at each corner, then the sweep runs
# the model over every code and the trim logic against it, and writes
# doc/sweep.rst and doc/sweep.png. signoff names the run folders itself, so
# each corner's fit is found under build/sweep/model, and a corner with no
# file or with two stops the sweep.
SWEEP_CORNERS := tt ss_cold ff_hot
SWEEP_FITS    := build/sweep/model

.PHONY: sweep

sweep: cosim model extracted
	$(SIGNOFF) sim signoff/maulband.toml model --corner $$(echo $(SWEEP_CORNERS) | tr ' ' ,) \
	    --out $(SWEEP_FITS)
	$(TCLSH) benches/sweep.tcl $(foreach corner,$(SWEEP_CORNERS), \
	    $(corner)=$$(find $(SWEEP_FITS) -path '*/$(corner)/*model_params.txt'))
