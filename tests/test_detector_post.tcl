# =============================================================================
# test_detector_post.tcl    known answers for the detector figures
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set post [file join $here .. benches detector_post.tcl]
source [file join $here post_runner.tcl]

proc figure {text name} {
    return [format %.2f [value $text $name]]
}

# ok, or the figure where it lies further than tolerance from expected
proc near {text name expected tolerance} {
    set value [value $text $name]
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$name=$value"
}

# -----------------------------------------------------------------------------
# Level bench
# -----------------------------------------------------------------------------

# A run that settles from 0 V to its final comparator inputs within 200 ns
proc write_settled {file outr outf {stop 400e-9}} {
    set channel [open $file w]
    puts $channel " time v(outr) v(outf)"
    for {set i 0} {$i <= round($stop / 50e-12)} {incr i} {
        set t [expr {$i * 50e-12}]
        set share [expr {min(1.0, $t / 200e-9)}]
        puts $channel " $t [expr {$share * $outr}] [expr {$share * $outf}]"
    }
    close $channel
}

proc level_case {name equal shift step} {
    set folder [makeDirectory $name]
    write_settled [file join $folder detector_equal.txt] 0.5 [expr {0.5 + $equal}]
    write_settled [file join $folder detector_shift.txt] 0.5 [expr {0.5 + $shift}]
    write_settled [file join $folder detector_step.txt] 0.5 [expr {0.5 + $step}]
    set text [run_post $folder level]
    list [figure $text gain_step_mv] [figure $text trip_shift_db]
}

test level-known {2 mV a half dB, a level shift worth 0.4 dB of tone lowers the trip} -body {
    level_case level_known 0.001 0.0026 0.003
} -result {2.00 -0.40}

test level-falling {a rectifier that falls with the tone reads the same shift} -body {
    level_case level_falling -0.001 -0.0026 -0.003
} -result {-2.00 -0.40}

test level-raised {a level shift against the tone raises the trip} -body {
    level_case level_raised 0.001 -0.0006 0.003
} -result {2.00 0.40}

test level-flat {a step that does not move the comparator input fails} -body {
    level_case level_flat 0.001 0.002 0.001
} -returnCodes error -match glob -result {*does not move*}

test level-short {a run that ends before the tone settles fails} -body {
    set folder [makeDirectory level_short]
    foreach run {equal shift step} {
        write_settled [file join $folder detector_$run.txt] 0.5 0.5 300e-9
    }
    run_post $folder level
} -returnCodes error -match glob -result {*before the tone settles*}

test level-missing {a missing step run fails} -body {
    set folder [makeDirectory level_missing]
    write_settled [file join $folder detector_equal.txt] 0.5 0.501
    write_settled [file join $folder detector_shift.txt] 0.5 0.501
    run_post $folder level
} -returnCodes error -match glob -result {*no data file*}

# -----------------------------------------------------------------------------
# Trip bench
# -----------------------------------------------------------------------------

# Transfer with G0 = g0 at 1 MHz, falling as 3.0103 (f / 250 MHz)^9 dB, so
# that it is exactly 3.0103 dB down at 250 MHz. Its slope at f, as the
# central difference over +-1%, is 3.0103 x^9 (1.01^9 - 0.99^9) / 2 dB per
# percent with x = f / 250 MHz, which changes fast enough to show where it
# was read. The test-mode file is lower by loss x^2 dB, and a negative fall
# makes the gain rise.
proc write_transfer {file g0 {loss 0.0} {fall 3.0103}} {
    set channel [open $file w]
    puts $channel " frequency re im"
    for {set i 1} {$i <= 300} {incr i} {
        set f [expr {$i * 1e6}]
        set x [expr {$f / 250e6}]
        set gain [expr {$g0 - $fall * pow($x, 9) - $loss * $x * $x}]
        set magnitude [expr {pow(10, $gain / 20)}]
        set phase [expr {-$f / 1e8}]
        puts $channel " $f [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]"
    }
    close $channel
}

# Pin tone of 33 mV whose frequency holds at 225 MHz to 300 ns, rises to
# 275 MHz at 1.3 us and falls back by 2.3 us. The output-to-pin ratio falls
# linearly from -3.5 dB to -6.5 dB during the rise and climbs back during
# the fall. cmp rises where the ratio passes up_db on the way down and falls
# where it passes down_db on the way up.
proc write_chirp {file up_db down_db} {
    set channel [open $file w]
    puts $channel " time pins out cmp freq"
    set phase 0.0
    set step 100e-12
    for {set i 0} {$i <= 23000} {incr i} {
        set t [expr {$i * $step}]
        set progress [expr {$t < 300e-9 ? 0.0 : ($t < 1.3e-6 ? ($t - 300e-9) / 1e-6 : max(0.0, (2.3e-6 - $t) / 1e-6))}]
        set f [expr {225e6 + 50e6 * $progress}]
        set ratio [expr {-3.5 - 3.0 * $progress}]
        if {$t < 300e-9} {
            set cmp 0.0
        } elseif {$t < 1.3e-6} {
            set cmp [expr {$ratio < $up_db ? 1.2 : 0.0}]
        } else {
            set cmp [expr {$ratio < $down_db ? 1.2 : 0.0}]
        }
        set pins [expr {0.033 * sin($phase)}]
        set out [expr {0.033 * pow(10, $ratio / 20) * sin($phase - 2.0)}]
        puts $channel " $t $pins $out $cmp [expr {$f * 1e-9}]"
        set phase [expr {$phase + 2 * acos(-1) * $f * $step}]
    }
    close $channel
}

proc trip_case {name g0 loss up_db down_db} {
    set folder [makeDirectory $name]
    write_transfer [file join $folder detector_trip_normal.txt] $g0
    write_transfer [file join $folder detector_trip_test.txt] $g0 $loss
    write_chirp [file join $folder detector_trip.txt] $up_db $down_db
    return $folder
}

# The ratio crosses r at 225 + 50 (-3.5 - r) / 3 MHz on either sweep. The
# tones are sampled at 100 ps, which moves a ratio by about 0.001 dB, so
# figures are held to 0.003 dB and 0.01 %.

# Edges at 253.33 and 243.33 MHz, so the trip is read at 248.33 MHz, where
# the slope is 0.25534 dB/% and the loss 0.04934 dB.
# trip_db = (-5.2 - 4.6) / 2 + 0.04934 - (-2.0 - 3.0103) = 0.15964 dB
test trip-known {trip above the -3 dB level reads positive} -body {
    set text [run_post [trip_case trip_known -2.0 0.05 -5.2 -4.6] trip]
    list [near $text g0_db -2.0 0.001] [near $text trip_mhz 248.333 0.01] \
        [near $text slope_db_per_pct 0.25534 0.0001] [near $text test_loss_db 0.04934 0.001] \
        [near $text trip_lag_db 0.6 0.003] [near $text trip_db 0.15964 0.003] \
        [near $text trip_pct 0.6252 0.01] [near $text trip_error_pct -1.3748 0.01]
} -result {ok ok ok ok ok ok ok ok}

# Trip at 256.67 MHz, slope 0.34365 dB/%, loss 0.05270 dB.
# trip_db = (-5.5 - 5.3) / 2 + 0.05270 + 5.0103 = -0.33700 dB
test trip-below {trip below the -3 dB level reads negative} -body {
    set text [run_post [trip_case trip_below -2.0 0.05 -5.5 -5.3] trip]
    list [near $text trip_lag_db 0.2 0.003] [near $text trip_db -0.33700 0.003] \
        [near $text trip_pct -0.9806 0.01] [near $text trip_error_pct -2.9806 0.01]
} -result {ok ok ok ok}

# The mean of the two edges must not depend on which one comes first.
test trip-edges-swapped {a negative lag moves only the lag figure} -body {
    set text [run_post [trip_case trip_swapped -2.0 0.05 -4.6 -5.2] trip]
    list [near $text trip_lag_db -0.6 0.003] [near $text trip_mhz 248.333 0.01] \
        [near $text trip_db 0.15964 0.003]
} -result {ok ok ok}

# Trip at 231.67 MHz, slope 0.13664 dB/%.
# trip_db = (-4.2 - 3.6) / 2 - (-1.0 - 3.0103) = 0.11030 dB
test trip-g0 {G0 is taken from the transfer, not assumed} -body {
    set text [run_post [trip_case trip_g0 -1.0 0.0 -4.2 -3.6] trip]
    list [near $text g0_db -1.0 0.001] [near $text trip_db 0.11030 0.003] \
        [near $text trip_pct 0.8072 0.02]
} -result {ok ok ok}

# The trip-g0 case again: 0.8072% above the -3 dB point is 1.1928% below
# the centre of 2%.
test trip-centre {the error is the trip less the centre of 2%} -body {
    set text [run_post [trip_case trip_centre -1.0 0.0 -4.2 -3.6] trip]
    list [near $text trip_pct 0.8072 0.02] [near $text trip_error_pct -1.1928 0.02]
} -result {ok ok}

test trip-above-sweep {a trip the sweep never reaches fails} -body {
    run_post [trip_case trip_above -2.0 0.0 -7.0 -7.0] trip
} -returnCodes error -match glob -result {*cmp never went high*}

test trip-below-sweep {cmp high before the sweep fails} -body {
    set folder [trip_case trip_early -2.0 0.0 -5.0 -5.0]
    set data [split [string trim [read [set channel [open [file join $folder detector_trip.txt]]]]] "\n"]
    close $channel
    set channel [open [file join $folder detector_trip.txt] w]
    puts $channel [lindex $data 0]
    foreach line [lrange $data 1 end] {
        lassign $line t pins out cmp freq
        if {$t < 1.3e-6} { set cmp 1.2 }
        puts $channel " $t $pins $out $cmp $freq"
    }
    close $channel
    run_post $folder trip
} -returnCodes error -match glob -result {*already high at the start*}

test trip-no-sweep {a run whose frequency never moves fails} -body {
    set folder [trip_case trip_flat -2.0 0.0 -5.2 -4.6]
    set channel [open [file join $folder detector_trip.txt] w]
    puts $channel " time pins out cmp freq"
    for {set i 0} {$i <= 1000} {incr i} {
        puts $channel " [expr {$i * 1e-10}] 0.0 0.0 0.0 0.25"
    }
    close $channel
    run_post $folder trip
} -returnCodes error -match glob -result {*holds no chirp*}

test trip-rising-gain {a gain that rises at 250 MHz fails} -body {
    set folder [trip_case trip_rising -2.0 0.0 -5.2 -4.6]
    write_transfer [file join $folder detector_trip_normal.txt] -2.0 0.0 -3.0103
    run_post $folder trip
} -returnCodes error -match glob -result {*does not fall*}

test trip-missing-test-mode {a missing test-mode transfer fails} -body {
    set folder [trip_case trip_missing -2.0 0.0 -5.2 -4.6]
    file delete [file join $folder detector_trip_test.txt]
    run_post $folder trip
} -returnCodes error -match glob -result {*no data file*}

test trip-garbled {a garbled transfer row fails} -body {
    set folder [trip_case trip_garbled -2.0 0.0 -5.2 -4.6]
    file copy -force [file join $::here cases detector_transfer_garbled.txt] [file join $folder detector_trip_normal.txt]
    run_post $folder trip
} -returnCodes error -match glob -result {*holds*}

test post-no-bench {a missing bench name fails} -body {
    run_post [makeDirectory post_none] ""
} -returnCodes error -match glob -result {*usage*}

cleanupTests
