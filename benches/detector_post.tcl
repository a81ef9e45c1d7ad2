#!/usr/bin/env tclsh
# ====================================================================
# detector_post.tcl   detector trip, level shift and step figures
# ====================================================================
source [file join [file dirname [file normalize [info script]]] measure.tcl]
if {[info exists env(SIGNOFF_DIR)]} { cd $env(SIGNOFF_DIR) }

namespace eval detector {}

# --------------------------------------------------------------------
# Settings
# --------------------------------------------------------------------
set step_db    0.5
set periods    4

# The divider places the trip this far above the -3 dB point, in percent
# of cut-off, to centre the error of the search on its code step.
set centre_pct 2.0

# --------------------------------------------------------------------
# Level bench: three settled runs
# --------------------------------------------------------------------
# Comparator input, filter side less reference side, averaged over the
# last 100 ns of a run, when the rectified tone has settled.
proc detector::settled {file} {
    set data [measure::read_wrdata $file]
    set t [measure::column $data time]
    set t1 [lindex $t end]
    set t0 [expr {$t1 - 100e-9}]
    if {$t0 < 250e-9} {
        error "detector: $file ends at [format %.3g $t1] s, before the tone settles"
    }
    return [expr {[measure::mean $t [measure::column $data v(outf)] $t0 $t1] -
                  [measure::mean $t [measure::column $data v(outr)] $t0 $t1]}]
}

# A 50 mV lower filter level moves the comparator input as a change of tone
# level would; the 0.5 dB step gives the scale, so the shift reads in dB of
# trip.
proc detector::level {} {
    global step_db
    set equal [settled detector_equal.txt]
    set shift [settled detector_shift.txt]
    set step [expr {[settled detector_step.txt] - $equal}]
    if {$step == 0} {
        error "detector: a 0.5 dB step does not move the comparator input"
    }
    measure::figure gain_step_mv  [expr {1e3 * $step}]
    measure::figure trip_shift_db [expr {-($shift - $equal) * $step_db / $step}]
}

# --------------------------------------------------------------------
# Trip bench: filter transfer
# --------------------------------------------------------------------
# Gain in dB from the pins to the ssf_p outputs, from an AC file of
# frequency, real and imaginary part.
proc detector::transfer {file} {
    set data [measure::read_wrdata $file]
    set f [measure::column $data frequency]
    return [list $f [measure::gain_db [measure::column $data re] [measure::column $data im]]]
}

# Slope of the gain at frequency in dB per percent, positive where the
# gain falls.
proc detector::slope {f gain frequency} {
    set below [measure::value_at $f $gain [expr {0.99 * $frequency}]]
    set above [measure::value_at $f $gain [expr {1.01 * $frequency}]]
    set slope [expr {($below - $above) / 2}]
    if {$slope <= 0} {
        error "detector: gain does not fall at [format %.1f [expr {$frequency / 1e6}]] MHz (slope $slope dB/%)"
    }
    return $slope
}

# --------------------------------------------------------------------
# Trip bench: chirp
# --------------------------------------------------------------------
# Output-to-pin ratio in dB and the chirp frequency where cmp crosses
# mid-supply on the given edge after t0, from tones fitted over whole
# periods of that frequency.
proc detector::chirp_ratio {data edge t0 t1 level} {
    global periods
    set t   [measure::column $data time]
    set cmp [measure::column $data cmp]
    set t_trip [measure::cross $t $cmp $level $edge $t0]
    if {$t_trip > $t1} {
        error "detector: cmp makes no $edge edge between [format %.4g $t0] and [format %.4g $t1] s"
    }
    set f [expr {1e9 * [measure::interpolate $t [measure::column $data freq] $t_trip]}]
    set span [expr {$periods / $f}]
    set start [expr {$t_trip - $span / 2}]
    set end [expr {$t_trip + $span / 2}]
    set out [measure::tone $t [measure::column $data out] $f $start $end]
    set pins [measure::tone $t [measure::column $data pins] $f $start $end]
    return [list [expr {20 * log10($out / $pins)}] $f]
}

# The sweep starts where the frequency first leaves its held value and
# turns at its highest point. cmp must be low before the sweep, high at
# the turn and low again at the end, so that each edge is a trip.
proc detector::chirp {file} {
    set data [measure::read_wrdata $file]
    set t [measure::column $data time]
    set freq [measure::column $data freq]
    set cmp [measure::column $data cmp]

    set held [lindex $freq 0]
    set start {}
    set turn_index 0
    set index 0
    foreach ti $t fi $freq {
        if {$start eq {} && $fi > $held * (1 + 1e-6)} {
            set start $ti
        }
        if {$fi > [lindex $freq $turn_index]} {
            set turn_index $index
        }
        incr index
    }
    if {$start eq {} || $turn_index == [llength $t] - 1} {
        error "detector: $file holds no chirp up and down"
    }
    set turn [lindex $t $turn_index]
    set end [lindex $t end]

    set vdd [tcl::mathfunc::max {*}$cmp]
    if {$vdd < 0.5} {
        error "detector: cmp never went high in $file"
    }
    set level [expr {$vdd / 2}]
    if {[measure::interpolate $t $cmp $start] > $level} {
        error "detector: cmp already high at the start of the sweep, the trip lies below it"
    }
    if {[measure::interpolate $t $cmp $turn] < $level} {
        error "detector: cmp low at the turn, the trip lies above the sweep"
    }
    if {[lindex $cmp end] > $level} {
        error "detector: cmp still high at the end of the sweep"
    }
    return [list [chirp_ratio $data rise $start $turn $level] [chirp_ratio $data fall $turn $end $level]]
}

# --------------------------------------------------------------------
# Trip bench: figures
# --------------------------------------------------------------------
# The trip is read against G0 less 3 dB in normal mode, where the trim
# is judged, and its error against the centre that the divider aims at. The test-mode loss is added, because the search compares
# the output while the detector loads it. Mismatch moves the cut-off of
# one code by several percent, so the slope and the loss are read at the
# trip rather than at 250 MHz.
proc detector::trip {} {
    global centre_pct
    lassign [transfer detector_trip_normal.txt] f normal
    lassign [transfer detector_trip_test.txt] f_test test
    lassign [chirp detector_trip.txt] up down
    lassign $up up_db up_freq
    lassign $down down_db down_freq
    set trip_freq [expr {($up_freq + $down_freq) / 2}]

    set g0 [lindex $normal 0]
    set slope [slope $f $normal $trip_freq]
    set test_loss [expr {[measure::value_at $f $normal $trip_freq] - [measure::value_at $f_test $test $trip_freq]}]
    set trip_db [expr {($up_db + $down_db) / 2 + $test_loss - ($g0 - 20 * log10(sqrt(2)))}]

    measure::figure g0_db             $g0
    measure::figure trip_mhz          [expr {$trip_freq / 1e6}]
    measure::figure slope_db_per_pct  $slope
    measure::figure test_loss_db      $test_loss
    measure::figure trip_lag_db       [expr {$down_db - $up_db}]
    measure::figure trip_db           $trip_db
    measure::figure trip_pct          [expr {$trip_db / $slope}]
    measure::figure trip_error_pct    [expr {$trip_db / $slope - $centre_pct}]
}

# --------------------------------------------------------------------
# Main
# --------------------------------------------------------------------
set bench [lindex $argv 0]
if {$bench ni {level trip}} {
    puts stderr "usage: detector_post.tcl level|trip"
    exit 1
}
detector::$bench
