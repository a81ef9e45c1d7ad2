# =============================================================================
# synth_gates.tcl    Yosys gate netlist of the trim logic
# =============================================================================

yosys -import

if {[llength $argv] != 2} {
    error "usage: yosys -c flow/synth_gates.tcl -- RTL GATES"
}
lassign $argv rtl gates
if {![info exists ::env(PDK_ROOT)]} {
    error "synth_gates: PDK_ROOT is not set"
}
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {![file readable $liberty]} {
    error "synth_gates: no Liberty $liberty"
}

# The cells are read first, so that check knows their pin directions.
read_liberty -lib $liberty
read_slang $rtl --top maulband_trim

# -----------------------------------------------------------------------------
# Mapping
# -----------------------------------------------------------------------------

synth -top maulband_trim -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# -----------------------------------------------------------------------------
# Constants and single-bit nets
# -----------------------------------------------------------------------------

setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# Buffers replace the assignments between nets, which a SPICE netlist
# cannot express.
insbuf -buf sg13g2_buf_1 A X
splitnets -ports
opt_clean -purge
flatten

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $gates
