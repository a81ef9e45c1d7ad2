# =============================================================================
# test_chain.tcl    known answers for the chain figures
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches chain.tcl]

# -----------------------------------------------------------------------------
# AC figures of an ideal two-biquad response
# -----------------------------------------------------------------------------

proc biquad {f f0 q fz} {
    set x [expr {$f / $f0}]
    set numerator [expr {1 - pow($f / $fz, 2)}]
    set real [expr {1 - $x * $x}]
    set imaginary [expr {$x / $q}]
    set d [expr {$real * $real + $imaginary * $imaginary}]
    return [list [expr {$numerator * $real / $d}] [expr {-$numerator * $imaginary / $d}]]
}

proc response {f sections} {
    set re 1.0
    set im 0.0
    foreach section $sections {
        lassign [biquad $f {*}$section] a b
        set next_re [expr {$re * $a - $im * $b}]
        set im [expr {$re * $b + $im * $a}]
        set re $next_re
    }
    return [list $re $im]
}

proc write_ac {folder code sections} {
    set channel [open [file join $folder ac$code.txt] w]
    puts $channel " frequency real(h) imag(h) real(hs) imag(hs)"
    for {set i 0} {$i <= 348} {incr i} {
        set f [expr {1.0e6 * pow(10, ($i + 0.37) / 100.0)}]
        lassign [response $f $sections] re im
        puts $channel " $f $re $im [expr {0.9 * $re}] [expr {0.9 * $im}]"
    }
    close $channel
}

# cut-off of the analytic response by bisection, independent of the sweep
proc exact_cutoff {sections} {
    set low 1e6
    set high 3e9
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        lassign [response $middle $sections] re im
        if {20 * log10(hypot($re, $im)) > -3.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

set elliptic {{230e6 0.55 800e6} {240e6 1.7 1000e6}}

test ac-cutoff {cut-off of the ideal filter within 0.2%} -body {
    set folder [makeDirectory ac_ideal]
    write_ac $folder 5 $::elliptic
    cd $folder
    set figures [ac_figures ac5]
    expr {abs([dict get $figures cutoff] / [exact_cutoff $::elliptic] - 1) < 2e-3}
} -result 1

test ac-cutoff-scaled {every pole and zero at half the frequency halves the cut-off} -body {
    set folder [makeDirectory ac_half]
    write_ac $folder 5 {{115e6 0.55 400e6} {120e6 1.7 500e6}}
    cd $folder
    set half [dict get [ac_figures ac5] cutoff]
    expr {abs($half / [exact_cutoff $::elliptic] - 0.5) < 2e-3}
} -result 1

# extremes of the analytic gain on a fine grid, independent of the sweep
proc exact_extremes {sections f0 f1} {
    set high -Inf
    set low Inf
    for {set i 0} {$i <= 4000} {incr i} {
        set f [expr {$f0 * pow($f1 / $f0, $i / 4000.0)}]
        lassign [response $f $sections] re im
        set gain [expr {20 * log10(hypot($re, $im))}]
        set high [expr {max($high, $gain)}]
        set low [expr {min($low, $gain)}]
    }
    return [list $high $low]
}

test ac-ripple-rejection {ripple and rejection of the ideal filter, 0.05 dB and 0.5 dB} -body {
    set folder [makeDirectory ac_ripple]
    write_ac $folder 5 $::elliptic
    cd $folder
    set figures [ac_figures ac5]
    lassign [exact_extremes $::elliptic 1.0086e6 [expr {0.8 * [exact_cutoff $::elliptic]}]] high low
    lassign [exact_extremes $::elliptic 750e6 2e9] stop_high stop_low
    list [expr {abs([dict get $figures ripple] - ($high - $low)) < 0.05}] \
        [expr {abs([dict get $figures rejection] + $stop_high) < 0.5}] \
        [format %.3f [dict get $figures source_gain25]]
} -result {1 1 -0.918}

test ac-missing {a missing AC file fails} -body {
    cd [makeDirectory ac_missing]
    ac_figures ac5
} -returnCodes error -match glob -result {*no data file*}

# -----------------------------------------------------------------------------
# Code, tones and image
# -----------------------------------------------------------------------------

test code-bits {cap0 is the least significant bit} -body {
    set data [dict create time {0 1e-6} v(cap0) {0 1.2} v(cap1) {0 1.2} v(cap2) {0 0} v(cap3) {0 1.2}]
    set eleven [found_code $data 1e-6 1.2]
    set data [dict create time {0 1e-6} v(cap0) {0 1.2} v(cap1) {0 0} v(cap2) {0 1.2} v(cap3) {0 1.2}]
    list $eleven [found_code $data 1e-6 1.2]
} -result {11 13}

proc two_tones {tone image} {
    set t {}
    set y {}
    for {set i 0} {$i <= 16000} {incr i} {
        set ti [expr {$i * 10e-12}]
        lappend t $ti
        lappend y [expr {$tone * sin(2 * acos(-1) * 25e6 * $ti) + $image * sin(2 * acos(-1) * 975e6 * $ti + 0.4)}]
    }
    return [list $t $y]
}

test image-known {40 dB more image loss than tone loss} -body {
    lassign [two_tones 0.075 0.075] t pins
    lassign [two_tones 0.05 0.0005] t out
    format %.2f [image_rejection $t $pins $out 0 160e-9]
} -result {40.00}

test image-sign {an output image larger than its tone gives a negative figure} -body {
    lassign [two_tones 0.075 0.075] t pins
    lassign [two_tones 0.0005 0.05] t out
    format %.2f [image_rejection $t $pins $out 0 160e-9]
} -result {-40.00}

# -----------------------------------------------------------------------------
# Production conditions and drift
# -----------------------------------------------------------------------------

set env(SIGNOFF_HEADER) header.spice
set env(SIGNOFF_NETLIST) cells.spice

# the override must follow the header, whose own .temp and .param it replaces
proc after_header {deck line} {
    set header [string first "header.spice" $deck]
    set found [string first $line $deck]
    expr {$found > $header && $header >= 0}
}

test trim-conditions {the search and its references run at 27 C and 1.2 V} -body {
    list [after_header [trim_deck] ".temp 27\n"] [after_header [trim_deck] ".param vdd=1.2\n"] \
        [after_header [ac_deck ac6_test 6 1 1] ".temp 27\n"]
} -result {1 1 1}

test hold-conditions {the held-code runs keep the corner's temperature and supply} -body {
    list [string first ".temp" [hold_deck 6]] [string first ".param vdd" [ac_deck ac6 6]] \
        [string first ".temp" [hd3_deck 6 0.1]]
} -result {-1 -1 -1}

test hold-load {the held code reaches the logic on code_in with load pulsed} -body {
    set deck [hold_deck 9]
    list [regexp -line {^Vcin0 cin_s0 0 \{vdd\}$} $deck] [regexp -line {^Vcin1 cin_s1 0 0$} $deck] \
        [regexp -line {^Vcin3 cin_s3 0 \{vdd\}$} $deck] [regexp -line {^Vload  load_s  0 pwl\(0 0 160e-9 0 } $deck] \
        [regexp -line {^Vstart start_s 0 0$} $deck]
} -result {1 1 1 1 1}

test drift-known {a corner 5% below production reads -5%, and 5% above +5%} -body {
    list [format %.3f [drift_pct 237.5e6 250e6]] [format %.3f [drift_pct 262.5e6 250e6]]
} -result {-5.000 5.000}

test drift-order {drift is the corner against production, not the reverse} -body {
    format %.3f [drift_pct 200e6 250e6]
} -result {-20.000}

test drift-zero {a missing production cut-off fails} -body {
    drift_pct 250e6 0
} -returnCodes error -match glob -result {*production*}

# -----------------------------------------------------------------------------
# Simulator logs
# -----------------------------------------------------------------------------

test log-clean {a clean log voids nothing} -body {
    log_problem "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
} -result {}

test log-singular-cured {a singular matrix cured by gmin stepping voids nothing} -body {
    log_problem "Warning: singular matrix:  check node xdut.dp\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
} -result {}

test log-singular-late {a singular matrix after the last completed stepping voids the run} -body {
    log_problem "Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node xdut.dp\n"
} -result {Warning: singular matrix:  check node xdut.dp}

test log-error {an error voids the run even after a completed stepping} -body {
    log_problem "Note: Dynamic gmin stepping completed\nError: no such vector h\n"
} -result {Error: no such vector h}

test log-timestep {timestep too small voids the run} -body {
    log_problem "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n"
} -result {doAnalyses: TRAN:  Timestep too small; time = 1e-9}

cleanupTests
