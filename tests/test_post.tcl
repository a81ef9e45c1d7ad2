# =============================================================================
# test_post.tcl    known answers for the plain testbench figures
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set post [file join $here .. benches post.tcl]
source [file join $here post_runner.tcl]

proc write_data {folder name header rows} {
    set channel [open [file join $folder $name] w]
    puts $channel " [join $header { }]"
    foreach row $rows {
        puts $channel " [join $row { }]"
    }
    close $channel
}

# -----------------------------------------------------------------------------
# dc
# -----------------------------------------------------------------------------

proc dc_rows {outp outn fp fn} {
    set rows {}
    for {set i 0} {$i <= 600} {incr i} {
        lappend rows [list [expr {$i * 1e-9}] $outp $outn 0.8 0.8 $fp $fn]
    }
    return $rows
}
set dc_header {time v(outp) v(outn) v(inp) v(inn) v(xdut.fp) v(xdut.fn)}

test dc-known {offset and common-mode shift of known levels} -body {
    set folder [makeDirectory dc_known]
    write_data $folder dc.txt $dc_header [dc_rows 0.302 0.299 0.83 0.81]
    set text [run_post $folder dc]
    list [value $text offset_mv] [value $text cm_shift_mv]
} -result {3 20}

test dc-sign {swapped outputs give the opposite offset, a low output a negative shift} -body {
    set folder [makeDirectory dc_sign]
    write_data $folder dc.txt $dc_header [dc_rows 0.299 0.302 0.75 0.73]
    set text [run_post $folder dc]
    list [value $text offset_mv] [value $text cm_shift_mv]
} -result {-3 -60}

test dc-missing {no data file fails} -body {
    run_post [makeDirectory dc_missing] dc
} -returnCodes error -match glob -result {*no data file*}

# -----------------------------------------------------------------------------
# power and power-down
# -----------------------------------------------------------------------------

test power-known {3.5 mA at 1.2 V is 4.2 mW} -body {
    set folder [makeDirectory power_known]
    set rows {}
    for {set i 0} {$i <= 400} {incr i} {
        lappend rows [list [expr {$i * 1e-9}] [expr {-3.5e-3 - 0.5e-3 * sin(2 * acos(-1) * 25e6 * $i * 1e-9)}]]
    }
    write_data $folder power.txt {time i(vdd)} $rows
    set text [run_post $folder power]
    list [value $text idd_ma] [value $text pwr_mw]
} -result {3.5 4.2}

# Supply and logic currents stepping down at 4 us, code outputs at the
# given levels of a 1.2 V supply
proc pd_rows {levels} {
    set rows {}
    for {set i 0} {$i <= 500} {incr i} {
        set t [expr {$i * 10e-9}]
        set late [expr {$t >= 4e-6}]
        lappend rows [list $t [expr {$late ? -3e-6 : -5e-6}] [expr {$late ? 1.2e-6 : 2e-6}] {*}$levels]
    }
    return $rows
}
set pd_header {time i(vdd) i(vlogic) v(cap0) v(cap1) v(cap2) v(cap3)}

test pd-known {the last microsecond is averaged, the analog share is the rest} -body {
    set folder [makeDirectory pd_known]
    write_data $folder pd.txt $pd_header [pd_rows {1e-6 1.19 1.2 2e-6}]
    set text [run_post $folder pd]
    list [format %.3f [value $text idd_ua]] [format %.3f [value $text idd_logic_ua]] \
        [format %.3f [value $text idd_analog_ua]] [value $text held_code]
} -result {3.000 1.200 1.800 6}

test pd-bit-order {cap0 is the least significant bit} -body {
    set folder [makeDirectory pd_order]
    write_data $folder pd.txt $pd_header [pd_rows {1.2 0 0 1.2}]
    value [run_post $folder pd] held_code
} -result 9

test pd-unclean {a code output between the rails fails} -body {
    set folder [makeDirectory pd_unclean]
    write_data $folder pd.txt $pd_header [pd_rows {0 1.2 0.6 0}]
    run_post $folder pd
} -returnCodes error -match glob -result {*cap2 spans 0.6 to 0.6 V, not a clean level*}

test pd-no-logic {data without the logic's current fails} -body {
    set folder [makeDirectory pd_no_logic]
    set rows {}
    foreach row [pd_rows {0 1.2 1.2 0}] {
        lappend rows [lreplace $row 2 2]
    }
    write_data $folder pd.txt [lreplace $pd_header 2 2] $rows
    run_post $folder pd
} -returnCodes error -match glob -result {*no vector 'i(vlogic)'*}

test pd-garbled {a garbled row fails} -body {
    set folder [makeDirectory pd_garbled]
    write_data $folder pd.txt $pd_header {{0 -1e-6 1e-7 0 1.2 1.2 0} {1e-6 x 1e-7 0 1.2 1.2 0} {2e-6 -1e-6 1e-7 0 1.2 1.2 0}}
    run_post $folder pd
} -returnCodes error -match glob -result {*holds 'x'*}

test pd-missing {no data file fails} -body {
    run_post [makeDirectory pd_missing] pd
} -returnCodes error -match glob -result {*no data file*}

# -----------------------------------------------------------------------------
# step and wake
# -----------------------------------------------------------------------------

proc step_rows {tau polarity} {
    set rows {}
    for {set i 0} {$i <= 5000} {incr i} {
        set t [expr {$i * 0.1e-9}]
        set y [expr {$t < 300e-9 ? 0.0 : $polarity * 12e-3 * (1 - exp(-($t - 300e-9) / $tau))}]
        lappend rows [list $t [expr {0.3 + $y / 2}] [expr {0.3 - $y / 2}]]
    }
    return $rows
}

test step-known {tau 5 ns settles to 1% in 23 ns, either polarity} -body {
    set folder [makeDirectory step_up]
    write_data $folder step.txt {time v(outp) v(outn)} [step_rows 5e-9 1]
    set up [value [run_post $folder step] settle_ns]
    set folder [makeDirectory step_down]
    write_data $folder step.txt {time v(outp) v(outn)} [step_rows 5e-9 -1]
    set down [value [run_post $folder step] settle_ns]
    list [expr {round($up)}] [expr {round($down)}]
} -result {23 23}

test step-slower {tau 10 ns doubles the time} -body {
    set folder [makeDirectory step_slow]
    write_data $folder step.txt {time v(outp) v(outn)} [step_rows 10e-9 1]
    expr {round([value [run_post $folder step] settle_ns])}
} -result 46

proc wake_rows {tau} {
    set rows {}
    for {set i 0} {$i <= 7000} {incr i} {
        set t [expr {$i * 0.1e-9}]
        set envelope [expr {$t < 100e-9 ? 0.0 : 1 - exp(-($t - 100e-9) / $tau)}]
        set y [expr {$envelope * 0.1 * sin(2 * acos(-1) * 25e6 * $t)}]
        lappend rows [list $t [expr {0.3 + $y / 2}] [expr {0.3 - $y / 2}]]
    }
    return $rows
}

# The error envelope exp(-t/tau) |sin| last exceeds 5.9% at 35.6 ns for
# tau 15 ns (a brute-force search of that expression) and at 74.9 ns for 30 ns, on a 0.1 ns grid 74.8 ns.
test wake-known {tau 15 ns wakes to 0.5 dB at 35.6 ns} -body {
    set folder [makeDirectory wake_known]
    write_data $folder wake.txt {time v(outp) v(outn)} [wake_rows 15e-9]
    set text [run_post $folder wake]
    list [format %.1f [value $text wake_ns]] [format %.1f [value $text wake_amplitude_mv]]
} -result {35.6 100.0}

test wake-slower {tau 30 ns wakes at 74.8 ns} -body {
    set folder [makeDirectory wake_slow]
    write_data $folder wake.txt {time v(outp) v(outn)} [wake_rows 30e-9]
    format %.1f [value [run_post $folder wake] wake_ns]
} -result {74.8}

test wake-dead {no tone at the end fails} -body {
    set folder [makeDirectory wake_dead]
    set rows {}
    for {set i 0} {$i <= 7000} {incr i} { lappend rows [list [expr {$i * 0.1e-9}] 0.3 0.3] }
    write_data $folder wake.txt {time v(outp) v(outn)} $rows
    run_post $folder wake
} -returnCodes error -match glob -result {*did not wake*}

cleanupTests
