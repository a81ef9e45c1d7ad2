# =============================================================================
# test_detector_post.tcl    known answers for the detector figures
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set post [file join $here .. benches detector_post.tcl]

# A reference tone of 24 mV against a filter tone ramped by 2 dB/us from
# -2 dB at 300 ns. cmp falls where the filter tone reaches trip_db, and the
# rectified output rises by slope V a dB.
proc write_run {file trip_db slope} {
    set channel [open $file w]
    puts $channel " time fd rd outr outf cmp"
    set omega [expr {2 * acos(-1) * 250e6}]
    for {set i 0} {$i <= 46000} {incr i} {
        set t [expr {$i * 50e-12}]
        set gain_db [expr {-2.0 + 2e6 * max(0.0, min($t - 300e-9, 2e-6))}]
        set filter [expr {0.024 * pow(10, $gain_db / 20)}]
        set cmp [expr {$gain_db < $trip_db ? 1.2 : 0.0}]
        puts $channel " $t [expr {$filter * sin($omega * $t)}] [expr {0.024 * sin($omega * $t)}] 0.5 [expr {0.5 + $slope * $gain_db}] $cmp"
    }
    close $channel
}

proc run_post {folder} {
    set ::env(SIGNOFF_DIR) $folder
    return [exec tclsh $::post 2>@1]
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} {
        error "no $name in: $text"
    }
    return [format %.2f $value]
}

test detector-known {trip at +0.3 dB, shift of +0.4 dB, 4 mV a dB} -body {
    set folder [makeDirectory detector_known]
    write_run [file join $folder detector_equal.txt] 0.3 4e-3
    write_run [file join $folder detector_shift.txt] 0.7 4e-3
    set text [run_post $folder]
    list [figure $text trip_db] [figure $text trip_shift_db] [figure $text gain_step_mv]
} -result {0.30 0.40 2.00}

test detector-shift-sign {a trip moved down gives a negative shift} -body {
    set folder [makeDirectory detector_down]
    write_run [file join $folder detector_equal.txt] 0.7 8e-3
    write_run [file join $folder detector_shift.txt] 0.3 8e-3
    set text [run_post $folder]
    list [figure $text trip_db] [figure $text trip_shift_db] [figure $text gain_step_mv]
} -result {0.70 -0.40 4.00}

test detector-missing {a missing shifted run fails} -body {
    set folder [makeDirectory detector_missing]
    write_run [file join $folder detector_equal.txt] 0.3 4e-3
    run_post $folder
} -returnCodes error -match glob -result {*no data file*}

cleanupTests
