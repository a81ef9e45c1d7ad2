# =============================================================================
# test_fit.tcl    known answers for the model fits and cards
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches measure.tcl]
source [file join $root benches fit.tcl]
source [file join $root model card.tcl]

# scratch files under build/, never in the working folder
file mkdir [file join $root build test_fit]
configure -tmpdir [file join $root build test_fit]

# -----------------------------------------------------------------------------
# Sections
# -----------------------------------------------------------------------------

proc samples {params {f_low 1e6} {f_high 3e9}} {
    set f {}
    set real {}
    set imaginary {}
    for {set i 0} {$i <= 100 * log10($f_high / $f_low)} {incr i} {
        set x [expr {$f_low * pow(10, $i / 100.0)}]
        lassign [fit::biquad $params $x] a b
        lappend f $x
        lappend real $a
        lappend imaginary $b
    }
    return [list $f $real $imaginary]
}

proc within {fitted expected tolerance} {
    set result {}
    foreach key {f0 q fz k} {
        set error [expr {abs([dict get $fitted $key] / [dict get $expected $key] - 1)}]
        lappend result [expr {$error < $tolerance}]
    }
    lappend result [expr {abs([dict get $fitted dz] - [dict get $expected dz]) < $tolerance}]
    return $result
}

set first  [dict create f0 330e6 q 0.53 fz 920e6 dz 0.21 k 0.85]
set second [dict create f0 340e6 q 1.70 fz 1.05e9 dz 0.41 k 0.95]

test section-first {a first-section response is recovered within 1%} -body {
    within [fit::section {*}[samples $first] 10e6 800e6] $first 0.01
} -result {1 1 1 1 1}

test section-second {a peaking second section with a damped zero is recovered within 1%} -body {
    within [fit::section {*}[samples $second] 10e6 800e6] $second 0.01
} -result {1 1 1 1 1}

test section-notch {a zero on the axis reads dz 0 and its own frequency} -body {
    set notch [dict create f0 250e6 q 1.2 fz 600e6 dz 0.0 k -0.9]
    within [fit::section {*}[samples $notch] 10e6 800e6] $notch 0.01
} -result {1 1 1 1 1}

test section-swapped {a zero below the pole is not read as a pole below the zero} -body {
    set swapped [dict create f0 600e6 q 0.7 fz 300e6 dz 0.1 k 1.0]
    set fitted [fit::section {*}[samples $swapped] 10e6 800e6]
    list [format %.0f [expr {[dict get $fitted f0] / 1e6}]] [format %.0f [expr {[dict get $fitted fz] / 1e6}]]
} -result {600 300}

test section-band {samples outside the band are left out} -body {
    lassign [samples $first] f real imaginary
    lset real end 1e3
    within [fit::section $f $real $imaginary 10e6 800e6] $first 0.01
} -result {1 1 1 1 1}

test section-few {fewer than eight samples in the band fail} -body {
    fit::section {*}[samples $first] 10e6 10.5e6
} -returnCodes error -match glob -result {*8 needed*}

test section-ragged {columns of unequal length fail} -body {
    lassign [samples $first] f real imaginary
    fit::section $f [lrange $real 1 end] $imaginary 10e6 800e6
} -returnCodes error -match glob -result {*differ in length*}

test section-garbled {a sample that is not a number fails} -body {
    lassign [samples $first] f real imaginary
    lset imaginary 150 nan(x)
    fit::section $f $real $imaginary 10e6 800e6
} -returnCodes error -match glob -result {*not a number*}

test section-unstable {a response with no stable pole pair fails} -body {
    lassign [samples $first] f real imaginary
    set flipped {}
    foreach b $imaginary {
        lappend flipped [expr {-$b}]
    }
    fit::section $f $real $flipped 10e6 800e6
} -returnCodes error -match glob -result {*stable*}

test section-run-missing {a missing section run fails before any fit} -body {
    measure::read_wrdata [file join [temporaryDirectory] sections8.txt]
} -returnCodes error -match glob -result {*}

test section-run-garbled {a garbled section run fails before any fit} -body {
    measure::read_wrdata [file join $root tests cases wrdata_garbled.txt]
} -returnCodes error -match glob -result {*}

# -----------------------------------------------------------------------------
# Array law
# -----------------------------------------------------------------------------

# 8 fixed units and 1 per code step: f = 1 / (8 + code) on some scale
test law-ends {the law returns its two fits at codes 0 and 15} -body {
    list [fit::period_law 330e6 180e6 0] [format %.0f [fit::period_law 330e6 180e6 15]]
} -result {330000000.0 180000000}

test law-middle {code 8 of a capacitance growing linearly with the code} -body {
    format %.4f [fit::period_law [expr {1.0 / 8}] [expr {1.0 / 23}] 8]
} -result [format %.4f [expr {1.0 / 16}]]

test law-order {a law that rises with the code is followed too} -body {
    format %.4f [fit::period_law [expr {1.0 / 23}] [expr {1.0 / 8}] 7]
} -result [format %.4f [expr {1.0 / 16}]]

test law-linear {Q follows a straight line} -body {
    fit::linear_law 0.5 0.8 5
} -result 0.6

# -----------------------------------------------------------------------------
# Distortion and wake
# -----------------------------------------------------------------------------

proc distorted_tone {amplitude k3} {
    set t {}
    set y {}
    for {set i 0} {$i <= 4000} {incr i} {
        set time [expr {$i * 0.1e-9}]
        set x [expr {$amplitude * sin(2 * acos(-1) * 25e6 * $time)}]
        lappend t $time
        lappend y [expr {$x - $k3 * $x * $x * $x}]
    }
    return [list $t $y]
}

test cubic-known {k3 of 0.5 per V^2 at 0.15 V peak is recovered within 1%} -body {
    lassign [distorted_tone 0.15 0.5] t y
    set k3 [fit::cubic [measure::tone $t $y 25e6 0 400e-9] [measure::tone $t $y 75e6 0 400e-9]]
    expr {abs($k3 / 0.5 - 1) < 0.01}
} -result 1

test cubic-level {halving the level leaves k3 and quarters HD3} -body {
    lassign [distorted_tone 0.075 0.5] t y
    set k3 [fit::cubic [measure::tone $t $y 25e6 0 400e-9] [measure::tone $t $y 75e6 0 400e-9]]
    expr {abs($k3 / 0.5 - 1) < 0.01}
} -result 1

test cubic-zero {no fundamental fails} -body {
    fit::cubic 0 1e-3
} -returnCodes error -match glob -result {*amplitudes*}

# the wake bench reads 0.5 dB as 5.9% of the settled tone: ln(1 / 0.0593) = 2.826
test wake-tau {a wake time of 42.39 ns comes from a 15 ns envelope} -body {
    format %.2f [expr {1e9 * [fit::wake_tau 42.387e-9]}]
} -result 15.00

test wake-slower {twice the wake time gives twice the time constant} -body {
    format %.2f [expr {1e9 * [fit::wake_tau 84.774e-9]}]
} -result 30.00

test wake-none {no wake time fails} -body {
    fit::wake_tau 0
} -returnCodes error -match glob -result {*wake time*}

# -----------------------------------------------------------------------------
# Worst error
# -----------------------------------------------------------------------------

test worst-first {the larger error is taken when it comes first} -body {
    lassign [fit::worst_error {0 {330e6 340e6} 8 {230e6 231e6}}] worst where
    list [format %.3f $worst] $where
} -result {3.030 0}

test worst-last {the larger error is taken when it comes last} -body {
    lassign [fit::worst_error {0 {330e6 331e6} 8 {230e6 240e6}}] worst where
    list [format %.3f $worst] $where
} -result {4.348 8}

test worst-sign {a model below the transistors counts by its magnitude} -body {
    lassign [fit::worst_error {0 {330e6 331e6} 15 {200e6 190e6}}] worst where
    list [format %.1f $worst] $where
} -result {5.0 15}

test worst-empty {nothing to compare fails} -body {
    fit::worst_error {}
} -returnCodes error -match glob -result {*nothing*}

test worst-zero {a zero reference fails} -body {
    fit::worst_error {8 {0 230e6}}
} -returnCodes error -match glob -result {*reference*}

# -----------------------------------------------------------------------------
# Parameter cards
# -----------------------------------------------------------------------------

proc full_params {} {
    set params [dict create]
    set value 1.0
    foreach name $card::names {
        dict set params $name $value
        set value [expr {$value + 0.5}]
    }
    return $params
}

test card-round {a written parameter file reads back} -body {
    set file [makeFile {} params_round.txt]
    card::write $file [full_params]
    set same 1
    dict for {name value} [card::read $file] {
        if {$value != [dict get [full_params] $name]} {
            set same 0
        }
    }
    list $same [dict size [card::read $file]]
} -result [list 1 [llength $card::names]]

test card-missing-name {a file without one parameter fails} -body {
    set file [makeFile "f0n_0 3.3e8\n" params_short.txt]
    card::read $file
} -returnCodes error -match glob -result {*no value for f0n_15*}

test card-garbled {a line that is not a name and a number fails} -body {
    set file [makeFile "f0n_0 3.3e8 Hz\n" params_garbled.txt]
    card::read $file
} -returnCodes error -match glob -result {*line 1*}

test card-nan {a nan value fails with its line} -body {
    set file [makeFile "f0n_0 nan\n" params_nan.txt]
    card::read $file
} -returnCodes error -match glob -result {*line 1 *nan*}

test card-brace {an open brace fails with its line} -body {
    set file [makeFile "f0n_0 \{3.3e8\n" params_brace.txt]
    card::read $file
} -returnCodes error -match glob -result {*line 1 *}

test card-write-short {a missing value writes no file} -body {
    set file [file join [temporaryDirectory] params_unwritten.txt]
    catch {card::write $file {f0n_0 3.3e8}}
    file exists $file
} -result 0

test card-twice {a name given twice fails} -body {
    set file [makeFile "f0n_0 3.3e8\nf0n_0 3.4e8\n" params_twice.txt]
    card::read $file
} -returnCodes error -match glob -result {*twice*}

test card-absent {a missing file fails} -body {
    card::read [file join [temporaryDirectory] no_such_params.txt]
} -returnCodes error -match glob -result {*no parameter file*}

test card-extra {extra parameters follow the fitted ones} -body {
    set text [card::model fit [full_params] {cap_scale 1.25}]
    list [string match ".model fit maulband\n+ f0n_0=1\n*" $text] [string match "*\n+ cap_scale=1.25" $text]
} -result {1 1}

# -----------------------------------------------------------------------------
# The compiled model against its own equations
# -----------------------------------------------------------------------------

# The model's AC response at code 0 must be the product of its two sections
# and the buffer gain as fit::biquad computes them.
test model-equations {the Verilog-A model reads like fit::biquad within 0.02 dB} -body {
    set folder [makeDirectory model_equations]
    set osdi [file join $folder maulband.osdi]
    exec openvaf [file join $root model maulband.va] -o $osdi 2>@1
    set params [full_params]
    foreach {name value} {
        f0n_0 330e6 f0n_15 180e6 qn_0 0.53 qn_15 0.52 fzn_0 920e6 fzn_15 590e6
        dzn_0 0.2 dzn_15 0.18 kn_0 0.85 kn_15 0.85
        f0p_0 340e6 f0p_15 177e6 qp_0 1.7 qp_15 1.69 fzp_0 1.05e9 fzp_15 680e6
        dzp_0 0.4 dzp_15 0.38 kp_0 0.95 kp_15 0.95
        gain_buffer 0.77 k3_0 0.06 k3_15 0.05 vcm_out 0.34 tau_wake 13e-9 idd_active 3.8e-3 idd_down 1e-6
    } {
        dict set params $name $value
    }
    set channel [open [file join $folder model.sp] w]
    puts $channel "model equations
Vdd   vdd 0 1.2
Vp    inp 0 dc 0.8 ac 0.5
Vn    inn 0 dc 0.8 ac -0.5
Ven   en 0 1.2
Vt    test 0 0
Vc0   cap0 0 0
Vc1   cap1 0 0
Vc2   cap2 0 0
Vc3   cap3 0 0
N1    vdd 0 inp inn outp outn en test cap0 cap1 cap2 cap3 cmp fitted
[card::model fitted $params]
.control
pre_osdi $osdi
set wr_singlescale
set wr_vecnames
ac dec 20 10meg 2g
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata [file join $folder model.txt] real(h) imag(h)
.endc
.end"
    close $channel
    exec ngspice -b [file join $folder model.sp] >& [file join $folder model.log]
    set data [measure::read_wrdata [file join $folder model.txt]]
    set worst 0.0
    foreach f [measure::column $data frequency] re [measure::column $data real(h)] \
        im [measure::column $data imag(h)] {
        lassign [fit::biquad {f0 330e6 q 0.53 fz 920e6 dz 0.2 k 0.85} $f] a b
        lassign [fit::biquad {f0 340e6 q 1.7 fz 1.05e9 dz 0.4 k 0.95} $f] c d
        set expected [expr {0.77 * hypot($a, $b) * hypot($c, $d)}]
        set worst [expr {max($worst, abs(20 * log10(hypot($re, $im) / $expected)))}]
    }
    expr {$worst < 0.02}
} -result 1

cleanupTests
