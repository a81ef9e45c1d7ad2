# =============================================================================
# test_run_flow.tcl    tests of the flow figures on hand-written logs
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here   [file dirname [file normalize [info script]]]
set runner [file join $here .. flow run_flow.tcl]
set temp   [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work   [file join $temp test_run_flow.[pid]]

# Figures of one run on files in tests/cases, as a dict. An empty case name
# leaves that file out of the work folder.
proc flow_figures {route slow_log slow_sdc fast_log fast_sdc {netlist 1}} {
    file delete -force $::work
    file mkdir $::work
    foreach {name case} [list sta_slow.log $slow_log sta_slow.sdc $slow_sdc \
                              sta_fast.log $fast_log sta_fast.sdc $fast_sdc] {
        if {$case ne ""} {
            file copy [file join $::here cases $case] [file join $::work $name]
        }
    }
    if {$netlist} { close [open [file join $::work maulband_trim.final.v] w] }

    set route_log [file join $::here cases $route]
    if {[catch {exec [info nameofexecutable] $::runner --figures-only $::work $route_log 2>@1} output]} {
        error $output
    }
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} { error "stray line '$line'" }
        dict set figures $name $value
    }
    return $figures
}

# -----------------------------------------------------------------------------
# Known figures
# -----------------------------------------------------------------------------

test flow-like {logs shaped like the real run give its six figures} -body {
    flow_figures flow_route_clean.txt flow_sta_slow.txt flow_derate_uniform.sdc \
        flow_sta_fast.txt flow_derate_uniform.sdc
} -result {router_violations 0 setup_slack_slow_ns 28.779 setup_slack_fast_ns 29.345 hold_slack_slow_ns 0.391 hold_slack_fast_ns 0.134 derate_pct 5}

test route-last-count {last router count 3 plus last antenna count 4, not the first, largest or smallest} -body {
    dict get [flow_figures flow_route_known.txt flow_sta_slow.txt flow_derate_uniform.sdc \
        flow_sta_fast.txt flow_derate_uniform.sdc] router_violations
} -result 7

test slack-corners {a negative hold slack at slow stays at slow with its sign} -body {
    set figures [flow_figures flow_route_clean.txt flow_sta_negative.txt flow_derate_uniform.sdc \
        flow_sta_fast.txt flow_derate_uniform.sdc]
    dict filter $figures key *_slack_*
} -result {setup_slack_slow_ns 12.346 setup_slack_fast_ns 29.345 hold_slack_slow_ns -0.052 hold_slack_fast_ns 0.134}

test slack-corners-swapped {the same logs in the other corners} -body {
    set figures [flow_figures flow_route_clean.txt flow_sta_fast.txt flow_derate_uniform.sdc \
        flow_sta_negative.txt flow_derate_uniform.sdc]
    dict filter $figures key *_slack_*
} -result {setup_slack_slow_ns 29.345 setup_slack_fast_ns 12.346 hold_slack_slow_ns 0.134 hold_slack_fast_ns -0.052}

# Cells are limited by the early derate (3 %) and nets by the late one (4 %)
# in flow_derate_cell_low.sdc. flow_derate_net_low.sdc swaps the two types.
test derate-cells-at-slow {3 % on cells at slow beats 5 % everywhere else} -body {
    dict get [flow_figures flow_route_clean.txt flow_sta_slow.txt flow_derate_cell_low.sdc \
        flow_sta_fast.txt flow_derate_uniform.sdc] derate_pct
} -result 3

test derate-nets-at-fast {3 % on nets at fast beats 5 % everywhere else} -body {
    dict get [flow_figures flow_route_clean.txt flow_sta_slow.txt flow_derate_uniform.sdc \
        flow_sta_fast.txt flow_derate_net_low.sdc] derate_pct
} -result 3

# -----------------------------------------------------------------------------
# Missing or garbled route log
# -----------------------------------------------------------------------------

test route-missing {a missing route log fails} -body {
    flow_figures flow_route_none.txt flow_sta_slow.txt flow_derate_uniform.sdc \
        flow_sta_fast.txt flow_derate_uniform.sdc
} -returnCodes error -match glob -result {*run_flow: missing *flow_route_none.txt*}

test route-unfinished {a route log without the antenna check fails} -body {
    flow_figures flow_route_unfinished.txt flow_sta_slow.txt flow_derate_uniform.sdc \
        flow_sta_fast.txt flow_derate_uniform.sdc
} -returnCodes error -match glob -result {*run_flow: no line matching 'ANT-0002*}

# -----------------------------------------------------------------------------
# Missing or garbled STA logs
# -----------------------------------------------------------------------------

test sta-missing {a missing fast session log fails} -body {
    flow_figures flow_route_clean.txt flow_sta_slow.txt flow_derate_uniform.sdc \
        "" flow_derate_uniform.sdc
} -returnCodes error -match glob -result {*run_flow: missing */sta_fast.log*}

test sta-unannotated {drivers without parasitics fail} -body {
    flow_figures flow_route_clean.txt flow_sta_unannotated.txt flow_derate_uniform.sdc \
        flow_sta_fast.txt flow_derate_uniform.sdc
} -returnCodes error -match glob -result {*run_flow: 3 drivers without parasitics at slow*}

test sta-dummy-loads {clock-tree dummy loads with no output net need no parasitics} -body {
    dict get [flow_figures flow_route_clean.txt flow_sta_dummy_loads.txt flow_derate_uniform.sdc \
        flow_sta_fast.txt flow_derate_uniform.sdc] setup_slack_slow_ns
} -result 28.779

test sta-wired-unannotated {an unannotated driver with a net fails beside a dummy load} -body {
    flow_figures flow_route_clean.txt flow_sta_wired_unannotated.txt flow_derate_uniform.sdc \
        flow_sta_fast.txt flow_derate_uniform.sdc
} -returnCodes error -match glob -result {*run_flow: 2 drivers without parasitics at slow*}

test sta-unconstrained {a setup slack of 1e+30 at fast fails} -body {
    flow_figures flow_route_clean.txt flow_sta_slow.txt flow_derate_uniform.sdc \
        flow_sta_unconstrained.txt flow_derate_uniform.sdc
} -returnCodes error -match glob -result {*run_flow: no constrained setup path at fast*}

test sta-garbled {a hold slack with a unit attached fails} -body {
    flow_figures flow_route_clean.txt flow_sta_garbled.txt flow_derate_uniform.sdc \
        flow_sta_fast.txt flow_derate_uniform.sdc
} -returnCodes error -match glob -result {*run_flow: no constrained hold path at slow*}

# A nan slack stops the script with a Tcl error from expr rather than with a
# message of its own, so only the failure is checked.
test sta-nan {a nan setup slack fails} -body {
    flow_figures flow_route_clean.txt flow_sta_nan.txt flow_derate_uniform.sdc \
        flow_sta_fast.txt flow_derate_uniform.sdc
} -returnCodes error -match glob -result {*Not a Number*}

test sta-truncated {a session log without its hold line fails} -body {
    flow_figures flow_route_clean.txt flow_sta_truncated.txt flow_derate_uniform.sdc \
        flow_sta_fast.txt flow_derate_uniform.sdc
} -returnCodes error -match glob -result {*run_flow: no line matching '^worst hold*}

# -----------------------------------------------------------------------------
# Missing derates and netlist
# -----------------------------------------------------------------------------

test sdc-missing {a missing SDC copy at slow fails} -body {
    flow_figures flow_route_clean.txt flow_sta_slow.txt "" \
        flow_sta_fast.txt flow_derate_uniform.sdc
} -returnCodes error -match glob -result {*run_flow: missing */sta_slow.sdc*}

test sdc-no-late {an SDC copy without a late derate fails} -body {
    flow_figures flow_route_clean.txt flow_sta_slow.txt flow_derate_early_only.sdc \
        flow_sta_fast.txt flow_derate_uniform.sdc
} -returnCodes error -match glob -result {*run_flow: no -late -cell_delay derate at slow*}

test netlist-missing {a missing final netlist fails} -body {
    flow_figures flow_route_clean.txt flow_sta_slow.txt flow_derate_uniform.sdc \
        flow_sta_fast.txt flow_derate_uniform.sdc 0
} -returnCodes error -match glob -result {*run_flow: missing */maulband_trim.final.v*}

test usage {a work folder without a route log is refused} -body {
    exec [info nameofexecutable] $runner --figures-only $work 2>@1
} -returnCodes error -match glob -result {*run_flow: usage*}

file delete -force $work
cleanupTests
