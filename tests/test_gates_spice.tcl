# =============================================================================
# test_gates_spice.tcl    known answers for the gate netlist converter
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. flow gates_spice.tcl]

proc case_text {case} {
    return [gates::read_file [file join $::here cases $case]]
}

proc converted {case} {
    return [gates::netlist [case_text $case] [case_text gates_cells.spice]]
}

# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

test pair-known {two cells, pins named out of order, take the library's order} -body {
    converted gates_pair.v
} -result ".subckt pair vdd vss a0 a1 b y
X_1_ _0_ a0 b vdd vss sg13g2_nand2_1
Xout_stage y _0_ vdd vss sg13g2_inv_1
.ends pair"

test library-ports {continuation lines are joined, parameters dropped} -body {
    gates::cell_ports ".SUBCKT cell Y A\n+ B VDD VSS params: x=1\n.ends\n.subckt other Q D VDD VSS w=1"
} -result {cell {Y A B VDD VSS} other {Q D VDD VSS}}

test kit-flop {the kit's reset flip-flop has its SPICE port order} -body {
    set library [gates::read_file $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice]
    gates::netlist "module f(q, d, c, r);\ninput d; input c; input r; output q;\n\
        sg13g2_dfrbpq_1 u (.RESET_B(r), .D(d), .Q(q), .CLK(c));\nendmodule" $library
} -result ".subckt f vdd vss c d r q
Xu q c d r vdd vss sg13g2_dfrbpq_1
.ends f"

# -----------------------------------------------------------------------------
# Netlists that must fail
# -----------------------------------------------------------------------------

test unknown-cell {a cell that the library does not hold fails} -body {
    converted gates_unknown_cell.v
} -returnCodes error -match glob -result {*_2_ is a sg13g2_buf_1, which the cell library does not hold*}

test garbled-line {a constant on a pin is a line that cannot be parsed} -body {
    converted gates_garbled.v
} -returnCodes error -match glob -result {*line 5 cannot be parsed at*}

test missing-pin {a pin left out fails} -body {
    gates::netlist "module m(y, a);\ninput a; output y;\nsg13g2_nand2_1 u (.A(a), .Y(y));\nendmodule" [case_text gates_cells.spice]
} -returnCodes error -match glob -result {*u leaves pin B of sg13g2_nand2_1 unconnected*}

test open-pin {an empty connection fails} -body {
    gates::netlist "module m(y, a);\ninput a; output y;\nsg13g2_inv_1 u (.A(a), .Y());\nendmodule" [case_text gates_cells.spice]
} -returnCodes error -match glob -result {*leaves pin Y of u open*}

test extra-pin {a pin the cell does not have fails} -body {
    gates::netlist "module m(y, a);\ninput a; output y;\nsg13g2_inv_1 u (.A(a), .Y(y), .Z(a));\nendmodule" [case_text gates_cells.spice]
} -returnCodes error -match glob -result {*u connects Z, which sg13g2_inv_1 does not have*}

test assignment {an assignment between nets fails} -body {
    gates::netlist "module m(y, a);\ninput a; output y;\nassign y = a;\nendmodule" [case_text gates_cells.spice]
} -returnCodes error -match glob -result {*line 3 holds 'assign'*}

test name-clash {two nets with one SPICE name fail} -body {
    gates::netlist "module m(y, \\a\[0\] , a0);\ninput \\a\[0\] ; input a0; output y;\n\
        sg13g2_nand2_1 u (.A(\\a\[0\] ), .B(a0), .Y(y));\nendmodule" [case_text gates_cells.spice]
} -returnCodes error -match glob -result {*are both a0 in SPICE*}

test supply-clash {a net named as a supply fails} -body {
    gates::netlist "module m(vdd, a);\ninput a; output vdd;\nsg13g2_inv_1 u (.A(a), .Y(vdd));\nendmodule" [case_text gates_cells.spice]
} -returnCodes error -match glob -result {*are both vdd in SPICE*}

test truncated {a netlist without endmodule fails} -body {
    gates::netlist "module m(y, a);\ninput a; output y;\nsg13g2_inv_1 u (.A(a), .Y(y));" [case_text gates_cells.spice]
} -returnCodes error -match glob -result {*no complete module*}

test empty-library {a library without subcircuits fails} -body {
    gates::netlist "module m(y, a);\ninput a; output y;\nsg13g2_inv_1 u (.A(a), .Y(y));\nendmodule" "* nothing"
} -returnCodes error -match glob -result {*holds no .subckt*}

cleanupTests
