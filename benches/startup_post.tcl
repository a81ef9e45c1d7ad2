# =============================================================================
# startup_post.tcl    bias settling times from the startup bench
# =============================================================================

source [file join [file dirname [info script]] measure.tcl]

if {[info exists env(SIGNOFF_DIR)]} {
    cd $env(SIGNOFF_DIR)
}

# -----------------------------------------------------------------------------
# Events and bounds
# -----------------------------------------------------------------------------
set edge_time        100e-9
set first_pulse_time 600e-9
set pulse_end_time   685e-9
set ramp_end_time    10e-6
set stop_time        10.5e-6

set tolerance        0.02

# Each meter is 100 units, about 250 uA at tt and 130 uA at ss_cold.
set minimum_current  50e-6

# The pulse and ramp cases must land on the operating point of the edge case.
# The bound is wide because the two instances draw their own mismatch.
set final_spread     0.3

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
proc window {t y t0 t1} {
    set times {}
    set values {}
    foreach ti $t yi $y {
        if {$ti >= $t0 && $ti <= $t1} {
            lappend times $ti
            lappend values $yi
        }
    }
    return [list $times $values]
}

# A cell that never starts reads near zero and would meet any relative
# tolerance, so its final current is held to a floor first.
proc settle {name t y event t1 final_from final_to} {
    set final [measure::mean $t $y $final_from $final_to]
    if {$final < $::minimum_current} {
        error "startup: $name settles at [format %.3g $final] A, the bias did not start"
    }
    lassign [window $t $y $event $t1] times values
    set time [measure::settle_time $times $values $final [expr {$::tolerance * $final}] $event]
    return [list $time $final]
}

proc check_final {name final reference} {
    if {abs($final - $reference) > $::final_spread * $reference} {
        error "startup: $name ends at [format %.4g $final] A, the edge case at [format %.4g $reference] A"
    }
}

# -----------------------------------------------------------------------------
# Settling times
# -----------------------------------------------------------------------------
set data [measure::read_wrdata startup.txt]
set t [measure::column $data time]

set results {}
foreach side {n p} {
    set edge [measure::column $data edge_$side]
    set ramp [measure::column $data ramp_$side]

    lassign [settle edge_$side $t $edge $edge_time $first_pulse_time 500e-9 $first_pulse_time] edge_settle edge_final
    lassign [settle pulse_$side $t $edge $pulse_end_time $stop_time 10e-6 $stop_time] pulse_settle pulse_final
    lassign [settle ramp_$side $t $ramp $ramp_end_time $stop_time 10.3e-6 $stop_time] ramp_settle ramp_final

    check_final pulse_$side $pulse_final $edge_final
    check_final ramp_$side $ramp_final $edge_final

    dict lappend results edge $edge_settle
    dict lappend results pulse $pulse_settle
    dict lappend results ramp $ramp_settle
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
set latest 0.0
foreach case {edge pulse ramp} {
    set worst [tcl::mathfunc::max {*}[dict get $results $case]]
    measure::figure settle_${case}_ns [expr {$worst * 1e9}]
    set latest [expr {max($latest, $worst)}]
}
measure::figure settle_ns [expr {$latest * 1e9}]
