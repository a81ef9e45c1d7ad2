# =============================================================================
# test_startup_post.tcl    known answers for the start-up figures
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set post [file join $here .. benches startup_post.tcl]
source [file join $here post_runner.tcl]

# Mirror currents rising as 1 - exp(-t/tau) after each event: the enable
# edge at 100 ns, the last enable-low pulse ending at 685 ns (the current
# dips during the pulses) and the end of the supply ramp at 10 us.
proc current {t final tau_edge tau_pulse tau_ramp} {
    if {$t < 100e-9} {
        set edge 0.0
    } elseif {$t < 600.05e-9} {
        set edge [expr {$final * (1 - exp(-($t - 100e-9) / $tau_edge))}]
    } elseif {$t < 685e-9} {
        set edge [expr {0.5 * $final}]
    } else {
        set edge [expr {$final * (1 - 0.5 * exp(-($t - 685e-9) / $tau_pulse))}]
    }
    if {$t < 10e-6} {
        set ramp [expr {$final * $t / 10e-6}]
    } else {
        set ramp [expr {$final * (1 - 0.1 * exp(-($t - 10e-6) / $tau_ramp))}]
    }
    return [list $edge $ramp]
}

proc write_case {folder final tau_n tau_p} {
    set channel [open [file join $folder startup.txt] w]
    puts $channel " time edge_n edge_p ramp_n ramp_p"
    set times {}
    for {set i 0} {$i < 10000} {incr i} { lappend times [expr {$i * 0.1e-9}] }
    for {set i 100} {$i < 990} {incr i} { lappend times [expr {$i * 10e-9}] }
    for {set i 99000} {$i <= 105000} {incr i} { lappend times [expr {$i * 0.1e-9}] }
    foreach t $times {
        lassign [current $t $final {*}$tau_n] edge_n ramp_n
        lassign [current $t $final {*}$tau_p] edge_p ramp_p
        puts $channel " $t $edge_n $edge_p $ramp_n $ramp_p"
    }
    close $channel
}

proc figure {text name} {
    return [expr {round([value $text $name])}]
}

# 2% of a first-order step: tau ln(50) = 3.91 tau; from half: tau ln(25)
test startup-known {edge, pulse and ramp times of known time constants} -body {
    set folder [makeDirectory startup_known]
    write_case $folder 250e-6 {10e-9 8e-9 5e-9} {10e-9 8e-9 5e-9}
    set text [run_post $folder]
    list [figure $text settle_edge_ns] [figure $text settle_pulse_ns] [figure $text settle_ramp_ns] [figure $text settle_ns]
} -result {39 26 8 39}

test startup-worst-side {the slower side sets each figure, in either order} -body {
    set folder [makeDirectory startup_n_slow]
    write_case $folder 250e-6 {20e-9 8e-9 5e-9} {10e-9 16e-9 5e-9}
    set first [run_post $folder]
    set folder [makeDirectory startup_p_slow]
    write_case $folder 250e-6 {10e-9 16e-9 5e-9} {20e-9 8e-9 5e-9}
    set second [run_post $folder]
    list [figure $first settle_edge_ns] [figure $first settle_pulse_ns] \
         [figure $second settle_edge_ns] [figure $second settle_pulse_ns]
} -result {78 52 78 52}

test startup-dead {a bias that never starts fails} -body {
    set folder [makeDirectory startup_dead]
    write_case $folder 1e-9 {10e-9 8e-9 5e-9} {10e-9 8e-9 5e-9}
    run_post $folder
} -returnCodes error -match glob -result {*did not start*}

test startup-missing {no data file fails} -body {
    run_post [makeDirectory startup_missing]
} -returnCodes error -match glob -result {*no data file*}

cleanupTests
