# =============================================================================
# test_linearity.tcl    known answers for the linearity figures
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set bench linearity
source [file join $here .. benches linearity.tcl]

# -----------------------------------------------------------------------------
# Code of the production trim
# -----------------------------------------------------------------------------

# cut-off of a centred law, 330 MHz at code 0 and 180 MHz at code 15
proc law {code} {
    return [expr {330e6 / (1 + $code * (330.0 / 180 - 1) / 15)}]
}

# nearest code by trying all sixteen
proc brute {cutoff_of target} {
    set best 0
    for {set code 1} {$code < 16} {incr code} {
        if {abs([{*}$cutoff_of $code] - $target) < abs([{*}$cutoff_of $best] - $target)} {
            set best $code
        }
    }
    return $best
}

test code-law {the search agrees with trying every code, 200 to 320 MHz} -body {
    set misses {}
    for {set target 200e6} {$target <= 320e6} {set target [expr {$target + 2.5e6}]} {
        if {[nearest_code law $target] != [brute law $target]} {
            lappend misses $target
        }
    }
    set misses
} -result {}

proc steps {code} {
    return [lindex {300e6 290e6 280e6 262e6 252e6 240e6 230e6 220e6 210e6 200e6 190e6 185e6 180e6 175e6 170e6 165e6} $code]
}

test code-nearer-above {the code above the target wins when it is nearer} -body {
    nearest_code steps 251e6
} -result 4

test code-nearer-below {the code below the target wins when it is nearer} -body {
    nearest_code steps 245e6
} -result 5

test code-top {a target above code 0 gives code 0} -body {
    nearest_code law 400e6
} -result 0

test code-bottom {a target below code 15 gives code 15} -body {
    nearest_code law 100e6
} -result 15

proc rising {code} {
    return [expr {200e6 + 10e6 * $code}]
}

test code-rising {a cut-off that rises with the code fails} -body {
    nearest_code rising 250e6
} -returnCodes error -match glob -result {*does not fall*}

# -----------------------------------------------------------------------------
# Tones
# -----------------------------------------------------------------------------

proc waves {components {stop 200e-9} {step 20e-12}} {
    set t {}
    set y {}
    set count [expr {round($stop / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        set time [expr {$i * $step}]
        set value 0.0
        foreach {freq amplitude} $components {
            set value [expr {$value + $amplitude * sin(2 * acos(-1) * $freq * $time + 0.3)}]
        }
        lappend t $time
        lappend y $value
    }
    return [list $t $y]
}

test compression-half {half the small-signal gain is 6.02 dB} -body {
    lassign [waves {200e6 0.1}] t source
    lassign [waves {200e6 0.05}] t out
    lassign [compression 1.0 $t $out $source 200e6 100e-9 200e-9] loss output
    format "%.2f %.4f" $loss $output
} -result {6.02 0.0500}

test compression-expansion {twice the small-signal gain reads -6.02 dB} -body {
    lassign [waves {200e6 0.1}] t source
    lassign [waves {200e6 0.1}] t out
    format %.2f [lindex [compression 0.5 $t $out $source 200e6 100e-9 200e-9] 0]
} -result -6.02

test compression-window {a window of no whole number of periods fails} -body {
    lassign [waves {200e6 0.1}] t source
    compression 1.0 $t $source $source 200e6 100e-9 192e-9
} -returnCodes error -match glob -result {*whole number*}

test im3-lower-worst {the lower product, larger, is the worst} -body {
    lassign [waves {180e6 0.1 190e6 0.1 170e6 0.01 200e6 0.001}] t y
    set products [im3_figures $t $y 180e6 190e6 100e-9 200e-9]
    format "%.2f %.2f %.2f" [dict get $products lower_dbc] [dict get $products upper_dbc] [dict get $products worst_dbc]
} -result {-20.00 -40.00 -20.00}

test im3-upper-worst {the upper product, larger, is the worst} -body {
    lassign [waves {180e6 0.1 190e6 0.1 170e6 0.001 200e6 0.01}] t y
    format %.2f [dict get [im3_figures $t $y 180e6 190e6 100e-9 200e-9] worst_dbc]
} -result -20.00

test im3-unequal-tones {each product is read against the tone next to it} -body {
    lassign [waves {180e6 0.2 190e6 0.1 170e6 0.02 200e6 0.01}] t y
    set products [im3_figures $t $y 180e6 190e6 100e-9 200e-9]
    format "%.2f %.2f" [dict get $products lower_dbc] [dict get $products upper_dbc]
} -result {-20.00 -20.00}

test im3-beat {a beat at the spacing is read against the mean tone} -body {
    lassign [waves {25e6 0.1 27.5e6 0.1 2.5e6 0.001} 600e-9 0.1e-9] t y
    format %.2f [dict get [im3_figures $t $y 25e6 27.5e6 200e-9 600e-9] beat_dbc]
} -result -40.00

test im3-window {a window of no whole number of beat periods fails} -body {
    lassign [waves {180e6 0.1 190e6 0.1}] t y
    im3_figures $t $y 180e6 190e6 100e-9 150e-9
} -returnCodes error -match glob -result {*whole number*}

test tones-table {every test names a window of whole periods of its tones and products} -body {
    set misses {}
    dict for {name test} $tests {
        set window [dict get $test window]
        set freqs [dict get $test tones]
        if {[llength $freqs] == 2} {
            lassign $freqs f1 f2
            lappend freqs [expr {2 * $f1 - $f2}] [expr {2 * $f2 - $f1}] [expr {abs($f2 - $f1)}]
        }
        foreach freq $freqs {
            set periods [expr {$window * $freq}]
            if {abs($periods - round($periods)) > 1e-6} {
                lappend misses "$name $freq"
            }
        }
    }
    set misses
} -result {}

test sweep-table {every sweep point has a window of whole periods} -body {
    set misses {}
    foreach freq [dict get $sweep_points compression] {
        if {abs(200e-9 * $freq - round(200e-9 * $freq)) > 1e-6} {
            lappend misses $freq
        }
    }
    foreach centre [dict get $sweep_points im3] {
        foreach freq [list [expr {$centre - 5e6}] [expr {$centre + 5e6}] [expr {$centre - 15e6}] [expr {$centre + 15e6}] 10e6] {
            if {abs(200e-9 * $freq - round(200e-9 * $freq)) > 1e-6} {
                lappend misses $freq
            }
        }
    }
    set misses
} -result {}

cleanupTests
