# =============================================================================
# test_plots.tcl    known answers for the datasheet figures
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. doc plots.tcl]
set cases [file join $here cases]
set run [file join $cases plots_run]

# -----------------------------------------------------------------------------
# Code trace
# -----------------------------------------------------------------------------

test code-known {the search of the tt run, then bits just either side of 0.6 V} -body {
    plots::code_trace [measure::read_wrdata [file join $run spec chain tt trim.txt]] 1.2
} -result {0 6 8 4 6 5 6 15}

test code-bit-order {cap3 weighs 8 and cap0 weighs 1} -body {
    set data [dict create v(cap0) {0 1.2 1.2} v(cap1) {0 0 1.2} v(cap2) {0 0 0} v(cap3) {1.2 0 1.2}]
    plots::code_trace $data 1.2
} -result {8 1 11}

test code-supply {the threshold follows the supply} -body {
    set data [dict create v(cap0) {0.5 0.7} v(cap1) {0 0} v(cap2) {0 0} v(cap3) {0.5 0.7}]
    list [plots::code_trace $data 1.2] [plots::code_trace $data 0.9]
} -result {{0 9} {9 9}}

test code-missing-bit {a trace without cap3 fails} -body {
    plots::code_trace [dict create v(cap0) {0} v(cap1) {0} v(cap2) {0}] 1.2
} -returnCodes error -match glob -result {*no vector 'v(cap3)'*}

# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

test find-known {the one trim file of a run, and its corner} -body {
    set file [plots::find_file $run trim.txt]
    list [file tail $file] [plots::corner_of $file]
} -result {trim.txt tt}

test find-missing {a run without the data file fails} -body {
    plots::trim [file join $run netlists] ignored.png
} -returnCodes error -match glob -result {*no trim.txt under*}

test find-twice {a folder holding two runs fails} -body {
    plots::find_file $cases trim.txt
} -returnCodes error -match glob -result {*files named trim.txt under*}

test find-no-folder {a run folder that does not exist fails} -body {
    plots::find_file [file join $cases plots_none] trim.txt
} -returnCodes error -match glob -result {*no run folder*}

test trim-garbled {a nan in the trim data fails before anything is drawn} -body {
    plots::trim [file join $cases plots_garbled] ignored.png
} -returnCodes error -match glob -result {*row 5 holds 'nan'*}

test sources-known {ssf_n extracted among schematics} -body {
    plots::netlist_sources $run
} -result {ssf_n from its extracted layout, other blocks from schematics}

test sources-missing {a folder with no netlists is not a run} -body {
    plots::netlist_sources $cases
} -returnCodes error -match glob -result {*no netlists*}

# -----------------------------------------------------------------------------
# Values of a run
# -----------------------------------------------------------------------------

test value-known {wake time at two corners} -body {
    set file [file join $run spec values.csv]
    list [plots::row_value $file wake tt] [plots::row_value $file wake ss_cold]
} -result {{36.8687 ns} {66.3 ns}}

test value-absent {a row missing at the corner fails} -body {
    plots::row_value [file join $run spec values.csv] wake ff_hot
} -returnCodes error -match glob -result {*0 values of row wake at ff_hot*}

test value-garbled {a short line fails} -body {
    plots::row_value [file join $cases plots_garbled spec values.csv] wake tt
} -returnCodes error -match glob -result {*garbled line*}

test value-nan {a nan value fails} -body {
    plots::row_value [file join $cases plots_values_nan.csv] wake tt
} -returnCodes error -match glob -result {*as 'nan'*}

test value-no-file {a missing values file fails} -body {
    plots::row_value [file join $cases plots_none.csv] wake tt
} -returnCodes error -match glob -result {*no values file*}

test value-header {a file that is not signoff's values table fails} -body {
    plots::row_value [file join $run spec chain tt trim.txt] wake tt
} -returnCodes error -match glob -result {*does not start with the header*}

# -----------------------------------------------------------------------------
# Responses
# -----------------------------------------------------------------------------

test response-known {both gains of code 8 at 300 MHz} -body {
    set data [plots::read_response [file join $run spec model tt response_code8.txt]]
    list [lindex [dict get $data transistors_db] 2] [lindex [dict get $data model_db] 2]
} -result {-13.0000 -12.6000}

test response-missing {a missing response file fails} -body {
    plots::read_response [file join $run spec model tt response_code4.txt]
} -returnCodes error -match glob -result {*no data file*}

test response-garbled {a value that is not a number fails} -body {
    plots::read_response [file join $cases plots_response_garbled.txt]
} -returnCodes error -match glob -result {*row 3 holds '---'*}

test response-columns {a file without the model column fails} -body {
    plots::read_response [file join $cases plots_response_columns.txt]
} -returnCodes error -match glob -result {*no vector 'model_db'*}

test response-falling {frequencies out of order fail} -body {
    plots::read_response [file join $cases plots_response_falling.txt]
} -returnCodes error -match glob -result {*not rising*}

# -----------------------------------------------------------------------------
# Linearity sweep
# -----------------------------------------------------------------------------

test sweep-known {both tests of the run, in frequency order} -body {
    plots::read_sweep [plots::find_file $run linearity_sweep.txt]
} -result {compression {20 0.02 200 0.85} im3 {30 -70.5 185 -32.25}}

test sweep-nan {a nan figure fails} -body {
    plots::read_sweep [file join $cases plots_sweep_nan.txt]
} -returnCodes error -match glob -result {*garbled line 'compression 200 nan'*}

test sweep-falling {frequencies out of order fail} -body {
    plots::read_sweep [file join $cases plots_sweep_falling.txt]
} -returnCodes error -match glob -result {*not rising*}

test sweep-no-test {a sweep without its IM3 points fails} -body {
    plots::read_sweep [file join $cases plots_sweep_no_im3.txt]
} -returnCodes error -match glob -result {*no im3 point*}

test sweep-missing {a missing sweep file fails} -body {
    plots::read_sweep [file join $cases plots_sweep_none.txt]
} -returnCodes error -match glob -result {*no sweep file*}

cleanupTests
