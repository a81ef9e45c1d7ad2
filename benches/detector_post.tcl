#!/usr/bin/env tclsh
# ====================================================================
# detector_post.tcl   detector trip, level shift and step figures
# ====================================================================
source [file join [file dirname [file normalize [info script]]] measure.tcl]
if {[info exists env(SIGNOFF_DIR)]} { cd $env(SIGNOFF_DIR) }

# --------------------------------------------------------------------
# Settings
# --------------------------------------------------------------------
set freq       250e6
set tramp      300e-9
set db_per_s   2e6
set window     16e-9
set step_db    0.5

# --------------------------------------------------------------------
# Trip of one run
# --------------------------------------------------------------------
# The output samples for the step are taken 0.25 dB of ramp either side
# of the trip, and the step is scaled by the amplitude ratio measured
# between them.
proc trip {file} {
    global freq tramp db_per_s window step_db
    set data [measure::read_wrdata $file]
    set t    [dict get $data time]
    set vdd  [tcl::mathfunc::max {*}[dict get $data cmp]]
    if {$vdd < 0.9} { error "$file: cmp never went high" }

    set t_trip [measure::cross $t [dict get $data cmp] [expr {$vdd/2}] fall $tramp]
    set half   [expr {$step_db / 2 / $db_per_s}]
    if {$t_trip - $half - $window < $tramp || $t_trip + $half + $window > [lindex $t end]} {
        error "$file: trip at [format %.3g $t_trip] s is too near the end of the ramp"
    }

    set t0 [expr {$t_trip - $window/2}]
    set t1 [expr {$t_trip + $window/2}]
    set filter    [measure::tone $t [dict get $data fd] $freq $t0 $t1]
    set reference [measure::tone $t [dict get $data rd] $freq $t0 $t1]
    set trip_db   [expr {20*log10($filter/$reference)}]

    set lo [expr {$t_trip - $half}]
    set hi [expr {$t_trip + $half}]
    set out_lo  [measure::mean $t [dict get $data outf] [expr {$lo - $window/2}] [expr {$lo + $window/2}]]
    set out_hi  [measure::mean $t [dict get $data outf] [expr {$hi - $window/2}] [expr {$hi + $window/2}]]
    set amp_lo  [measure::tone $t [dict get $data fd] $freq [expr {$lo - $window/2}] [expr {$lo + $window/2}]]
    set amp_hi  [measure::tone $t [dict get $data fd] $freq [expr {$hi - $window/2}] [expr {$hi + $window/2}]]
    set span_db [expr {20*log10($amp_hi/$amp_lo)}]
    if {$span_db <= 0} { error "$file: filter tone did not rise across the trip" }
    set step_mv [expr {1e3 * ($out_hi - $out_lo) * $step_db / $span_db}]

    return [list $trip_db $step_mv]
}

# --------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------
lassign [trip detector_equal.txt] trip_equal step_equal
lassign [trip detector_shift.txt] trip_shift step_shift

measure::figure trip_db       $trip_equal
measure::figure trip_shift_db [expr {$trip_shift - $trip_equal}]
measure::figure gain_step_mv  $step_equal
