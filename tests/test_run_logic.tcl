# =============================================================================
# test_run_logic.tcl    tests of the logic testbench runner
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here   [file dirname [file normalize [info script]]]
set runner [file join $here .. tb run_logic.tcl]

# The runner writes its images to build/logic. Made here first, so that
# tcltest does not report the folder as left behind.
file mkdir [file join $here .. build logic]

# Figure line of one run on a bench in tests/cases, or an error holding the
# message of run_logic
proc run_logic {top figure {sim_limit_ns 100000}} {
    set ::env(LOGIC_BENCH_DIR)    [file join $::here cases]
    set ::env(LOGIC_SIM_LIMIT_NS) $sim_limit_ns
    set status [catch {exec [info nameofexecutable] $::runner $top $figure 2>@1} output]
    unset ::env(LOGIC_BENCH_DIR) ::env(LOGIC_SIM_LIMIT_NS)
    if {$status} { error $output }
    return $output
}

# -----------------------------------------------------------------------------
# Known figures
# -----------------------------------------------------------------------------

test known-failures {failures = 3 is read among look-alike lines} -body {
    run_logic logic_known_tb failures
} -result {failures = 3}

test known-unknown-outputs {the other figure of the same bench is 5} -body {
    run_logic logic_known_tb unknown_outputs
} -result {unknown_outputs = 5}

test missing-figure {a figure that is only a prefix of a printed one is missing} -body {
    run_logic logic_known_tb failure
} -returnCodes error -match glob -result {*expected one 'failure' line from logic_known_tb, found 0*}

# -----------------------------------------------------------------------------
# Bad figure lines
# -----------------------------------------------------------------------------

test garbled-figure {trailing words after the count fail} -body {
    run_logic logic_garbled_tb failures
} -returnCodes error -match glob -result {*garbled figure line 'failures = 2 of 40'*}

test doubled-figure {two figure lines fail even when both are clean} -body {
    run_logic logic_doubled_tb failures
} -returnCodes error -match glob -result {*expected one 'failures' line from logic_doubled_tb, found 2*}

# -----------------------------------------------------------------------------
# Tool failures
# -----------------------------------------------------------------------------

test missing-bench {a bench that does not exist fails} -body {
    run_logic logic_no_such_tb failures
} -returnCodes error -match glob -result {*missing source*logic_no_such_tb.sv*}

test compile-error {a syntax error fails before simulation} -body {
    run_logic logic_broken_tb failures
} -returnCodes error -match glob -result {*iverilog could not compile logic_broken_tb*}

test fatal-after-figure {a clean figure followed by a fatal error fails} -body {
    run_logic logic_fatal_tb failures
} -returnCodes error -match glob -result {*vvp exited with status 1*}

test sim-limit {a bench that never finishes is stopped after 1000 ns of simulated time} -body {
    run_logic logic_hang_tb failures 1000
} -returnCodes error -match glob -result {*logic_hang_tb ran past 1000 ns of simulated time*}

test garbled-limit {a limit that is not a count of ns fails before any run} -body {
    run_logic logic_known_tb failures 2.5s
} -returnCodes error -match glob -result {*not a positive count of ns*}

cleanupTests
