# =============================================================================
# test_measure.tcl    unit tests of the measurement procs
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches measure.tcl]

proc sine {amplitude freq phase points span {offset 0.0}} {
    set t {}
    set y {}
    for {set i 0} {$i <= $points} {incr i} {
        set ti [expr {$span * $i / $points}]
        lappend t $ti
        lappend y [expr {$offset + $amplitude * sin(2 * acos(-1) * $freq * $ti + $phase)}]
    }
    return [list $t $y]
}

# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

test read-good {columns by name} -body {
    set data [measure::read_wrdata [file join $here cases wrdata_good.txt]]
    list [measure::column $data v(b)] [llength [measure::column $data time]]
} -result {{1.0 0.5 0.0 -0.5} 4}

test read-missing {a missing file fails} -body {
    measure::read_wrdata [file join $here cases no_such_file.txt]
} -returnCodes error -match glob -result {*no data file*}

test read-garbled {a nan value fails} -body {
    measure::read_wrdata [file join $here cases wrdata_garbled.txt]
} -returnCodes error -match glob -result {*holds 'nan'*}

test read-ragged {a short row fails} -body {
    measure::read_wrdata [file join $here cases wrdata_ragged.txt]
} -returnCodes error -match glob -result {*row 3 has 1 values*}

test read-unknown-vector {a missing vector fails} -body {
    set data [measure::read_wrdata [file join $here cases wrdata_good.txt]]
    measure::column $data v(c)
} -returnCodes error -match glob -result {*no vector*}

# -----------------------------------------------------------------------------
# Time domain
# -----------------------------------------------------------------------------

test tone-amplitude {0.15 V at 25 MHz beside 0.05 V at 75 MHz} -body {
    lassign [sine 0.15 25e6 0.3 4000 400e-9 0.8] t y
    lassign [sine 0.05 75e6 1.1 4000 400e-9] t y3
    set sum {}
    foreach a $y b $y3 { lappend sum [expr {$a + $b}] }
    list [format %.4f [measure::tone $t $sum 25e6 0 400e-9]] [format %.4f [measure::tone $t $sum 75e6 0 400e-9]]
} -result {0.1500 0.0500}

test tone-coarse-step {linear segments of a 10-point grid give sinc^2(pi/10)} -body {
    lassign [sine 1.0 1e6 0.0 100 10e-6] t y
    format %.4f [measure::tone $t $y 1e6 0 10e-6]
} -result {0.9675}

test tone-not-whole {a span of 2.5 periods fails} -body {
    lassign [sine 1.0 1e6 0.0 100 10e-6] t y
    measure::tone $t $y 1e6 0 2.5e-6
} -returnCodes error -match glob -result {*not a whole number*}

test cross-edges {rise and fall of a triangle are told apart} -body {
    set t {0 1 2 3 4}
    set y {0 1 2 1 0}
    list [measure::cross $t $y 1.5 rise] [measure::cross $t $y 1.5 fall]
} -result {1.5 2.5}

test cross-none {a level never reached fails} -body {
    measure::cross {0 1 2} {0 1 2} 5 rise
} -returnCodes error -match glob -result {*no rise crossing*}

test settle-known {exponential with tau 10 ns settles to 2% at 39.1 ns (ln 50 tau)} -body {
    set t {}
    set y {}
    for {set i 0} {$i <= 1000} {incr i} {
        set ti [expr {$i * 0.1e-9}]
        lappend t $ti
        lappend y [expr {$ti < 10e-9 ? 0.0 : 1.0 - exp(-($ti - 10e-9) / 10e-9)}]
    }
    format %.1f [expr {1e9 * [measure::settle_time $t $y 1.0 0.02 10e-9]}]
} -result {39.1}

test settle-never {a signal still outside at the end fails} -body {
    measure::settle_time {0 1 2 3} {0 0 0 0} 1.0 0.1
} -returnCodes error -match glob -result {*not settled*}

proc waking_tone {tau t_on} {
    set t {}
    set y {}
    for {set i 0} {$i <= 6000} {incr i} {
        set ti [expr {$i * 0.1e-9}]
        set envelope [expr {$ti < $t_on ? 0.0 : 1.0 - exp(-($ti - $t_on) / $tau)}]
        lappend t $ti
        lappend y [expr {$envelope * 0.15 * sin(2 * acos(-1) * 25e6 * $ti)}]
    }
    return [list $t $y]
}

test periodic-settle {a tone waking with tau 20 ns is within 5.9% after about 56.6 ns} -body {
    lassign [waking_tone 20e-9 100e-9] t y
    set wake [measure::periodic_settle $t $y 40e-9 [expr {0.059 * 0.15}] 100e-9]
    expr {$wake > 50e-9 && $wake < 57e-9}
} -result 1

test periodic-settle-slower {tau 40 ns gives about twice the time} -body {
    lassign [waking_tone 40e-9 100e-9] t y
    set wake [measure::periodic_settle $t $y 40e-9 [expr {0.059 * 0.15}] 100e-9]
    expr {$wake > 100e-9 && $wake < 114e-9}
} -result 1

test mean-known {mean of 0.8 V plus a whole-period sine} -body {
    lassign [sine 0.3 10e6 0.0 1000 1e-6 0.8] t y
    format %.4f [measure::mean $t $y 0 1e-6]
} -result {0.8000}

# -----------------------------------------------------------------------------
# Frequency domain
# -----------------------------------------------------------------------------

proc first_order {fc frequencies} {
    set re {}
    set im {}
    foreach f $frequencies {
        set x [expr {$f / $fc}]
        lappend re [expr {1.0 / (1 + $x * $x)}]
        lappend im [expr {-$x / (1 + $x * $x)}]
    }
    return [list $re $im]
}

test cutoff-first-order {a 250 MHz single pole is found at 250 MHz} -body {
    set f {}
    for {set i 0} {$i <= 400} {incr i} { lappend f [expr {1e6 * pow(10, $i / 100.0)}] }
    lassign [first_order 250e6 $f] re im
    set gain [measure::gain_db $re $im]
    format %.1f [expr {[measure::cutoff $f $gain [lindex $gain 0] 3.0103] / 1e6}]
} -result {250.0}

test cutoff-half {the same pole at 125 MHz is not taken for 250 MHz} -body {
    set f {}
    for {set i 0} {$i <= 400} {incr i} { lappend f [expr {1e6 * pow(10, $i / 100.0)}] }
    lassign [first_order 125e6 $f] re im
    set gain [measure::gain_db $re $im]
    format %.1f [expr {[measure::cutoff $f $gain [lindex $gain 0] 3.0103] / 1e6}]
} -result {125.0}

test extremes-both-orders {largest and smallest, either order} -body {
    list [measure::extremes {1 2 3 4} {-1 5 2 9} 1 3] [measure::extremes {1 2 3 4} {5 -1 9 2} 1 3]
} -result {{5 -1} {9 -1}}

test value-at-log {log interpolation between two points} -body {
    format %.3f [measure::value_at {1e6 1e8} {0 -20} 1e7]
} -result {-10.000}

test figure-nan {a nan figure fails} -body {
    measure::figure x nan
} -returnCodes error -match glob -result {*figure x*}

cleanupTests
