# =============================================================================
# test_sweep.tcl    known answers for the model sweep
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. benches sweep.tcl]

# Scratch folders go under build/, because cleanupTests deletes every folder
# made by makeDirectory, and a name such as doc in the working directory
# would take the project's own folder with it.
set scratch [file join [file dirname $here] build test_sweep]
file mkdir $scratch
configure -tmpdir $scratch

# -----------------------------------------------------------------------------
# Responses with known figures
# -----------------------------------------------------------------------------

# gain k / (1 + j f / pole)
proc first_order {pole f} {
    set x [expr {$f / $pole}]
    return [list [expr {0.8 / (1 + $x * $x)}] [expr {-0.8 * $x / (1 + $x * $x)}]]
}

# gain 1 / (1 - x^2 + j x / q), x = f / f0
proc second_order {f0 q f} {
    set x [expr {$f / $f0}]
    set real [expr {1 - $x * $x}]
    set imaginary [expr {$x / $q}]
    set d [expr {$real * $real + $imaginary * $imaginary}]
    return [list [expr {$real / $d}] [expr {-$imaginary / $d}]]
}

# wrdata file of 1 MHz to 3 GHz, points a decade, from a response command
proc write_response {name points response} {
    set folder [makeDirectory $name]
    set file [file join $folder ac.txt]
    set channel [open $file w]
    puts $channel " frequency real(h) imag(h)"
    set count [expr {int(round(log10(3e9 / 1e6) * $points))}]
    for {set i 0} {$i <= $count} {incr i} {
        set f [expr {1e6 * pow(10, double($i) / $points)}]
        puts $channel " $f [join [{*}$response $f]]"
    }
    close $channel
    return $file
}

proc db {response f} {
    lassign [{*}$response $f] re im
    return [expr {20 * log10(hypot($re, $im))}]
}

# Ripple and rejection are read on sweep points only, so the closed forms are
# taken at the last point up to 0.8 of the cut-off and the first from 750 MHz.
proc point_below {f points} {
    return [expr {1e6 * pow(10, floor(log10($f / 1e6) * $points) / $points)}]
}

proc point_above {f points} {
    return [expr {1e6 * pow(10, ceil(log10($f / 1e6) * $points) / $points)}]
}

test response-first-order {first-order pole at 200 MHz, against closed forms} -body {
    set figures [response_figures [write_response first 1000 {first_order 200e6}]]
    set start [expr {10 * log10(1 + pow(1e6 / 200e6, 2))}]
    set cutoff [expr {200e6 * sqrt(pow(10, 0.3) * (1 + pow(1e6 / 200e6, 2)) - 1)}]
    set edge [point_below [expr {0.8 * $cutoff}] 1000]
    set ripple [expr {10 * log10(1 + pow($edge / 200e6, 2)) - $start}]
    set rejection [expr {10 * log10(1 + pow([point_above 750e6 1000] / 200e6, 2)) - $start}]
    list [expr {abs([dict get $figures cutoff] / $cutoff - 1) < 1e-5}] \
        [expr {abs([dict get $figures ripple] - $ripple) < 1e-6}] \
        [expr {abs([dict get $figures rejection] - $rejection) < 1e-6}] \
        [format %.2f [dict get $figures ripple]] [format %.2f [dict get $figures rejection]]
} -result {1 1 1 2.14 11.80}

# -3 dB, not half power, so the cut-off is (10^0.3 - 1)^(1/4) of f0
test response-butterworth {second-order Butterworth, against closed forms} -body {
    set figures [response_figures [write_response butterworth 1000 {second_order 200e6 0.70710678}]]
    set cutoff [expr {200e6 * pow(pow(10, 0.3) - 1, 0.25)}]
    set edge [point_below [expr {0.8 * $cutoff}] 1000]
    set ripple [expr {10 * log10(1 + pow($edge / 200e6, 4)) - 10 * log10(1 + pow(1e6 / 200e6, 4))}]
    list [expr {abs([dict get $figures cutoff] / $cutoff - 1) < 1e-5}] \
        [expr {abs([dict get $figures ripple] - $ripple) < 1e-4}] [format %.4f [expr {$cutoff / 200e6}]]
} -result {1 1 0.9988}

test response-peak {Q of 2 peaks by 6.30 dB below 0.8 of its cut-off} -body {
    set response {second_order 150e6 2.0}
    set figures [response_figures [write_response peak 1000 $response]]
    set peak [expr {20 * log10(2.0 / sqrt(1 - 1 / 16.0)) - [db $response 1e6]}]
    list [expr {0.8 * [dict get $figures cutoff] > 150e6}] [expr {abs([dict get $figures ripple] - $peak) < 0.01}]
} -result {1 1}

test response-missing {a missing AC file fails} -body {
    response_figures [file join [makeDirectory none] ac.txt]
} -returnCodes error -match glob -result {*no data file*}

# -----------------------------------------------------------------------------
# Worst code and limits
# -----------------------------------------------------------------------------

test worst-ripple {the largest ripple wins, first or last} -body {
    list [worst {0 {ripple 0.9} 1 {ripple 0.3}} ripple max] [worst {0 {ripple 0.3} 1 {ripple 0.9}} ripple max]
} -result {{0 0.9} {1 0.9}}

test worst-rejection {the smallest rejection wins, first or last} -body {
    list [worst {0 {rejection 21} 1 {rejection 30}} rejection min] [worst {0 {rejection 30} 1 {rejection 21}} rejection min]
} -result {{0 21} {1 21}}

test worst-empty {no figures fail} -body {
    worst {} ripple max
} -returnCodes error -match glob -result {*no figures*}

test limits-edges {1 dB ripple and 20 dB rejection are met, a little more or less is not} -body {
    list [figures_met {ripple 1.0 rejection 20.0}] [figures_met {ripple 1.01 rejection 20.0}] \
        [figures_met {ripple 1.0 rejection 19.99}]
} -result {1 0 0}

# -----------------------------------------------------------------------------
# Trim scale and result
# -----------------------------------------------------------------------------

test scale-known {320 and 281.25 MHz around 250 MHz give 1.2, code 0 at 242.5 MHz gives 1} -body {
    set cutoffs {242.5e6 320e6 281.25e6}
    list [format %.6f [trim_scale $cutoffs 2 250e6]] [format %.6f [trim_scale $cutoffs 0 250e6]]
} -result {1.200000 1.000000}

test scale-straddle {the scaled cut-offs of the two codes lie either side of the tone} -body {
    set cutoffs {331e6 313e6 296e6 281e6}
    set scale [trim_scale $cutoffs 3 250e6]
    list [expr {296e6 / $scale > 250e6}] [expr {281e6 / $scale < 250e6}]
} -result {1 1}

test scale-rising {a cut-off that does not fall with the code fails} -body {
    trim_scale {300e6 290e6 295e6} 2 250e6
} -returnCodes error -match glob -result {*does not fall*}

test scale-range {a code without a cut-off fails} -body {
    trim_scale {300e6 290e6} 2 250e6
} -returnCodes error -match glob -result {*no cut-off for code 2*}

test result-end {code and flags are read at the last point} -body {
    trim_result [file join $cases sweep_trim_end.txt] 1.2
} -result {code 11 done 1 range_low 0 range_high 0}

test result-judged {wanted code and done, range_low only at code 0, never range_high} -body {
    list [trim_met 11 {code 11 done 1 range_low 0 range_high 0}] \
        [trim_met 11 {code 10 done 1 range_low 0 range_high 0}] \
        [trim_met 11 {code 11 done 0 range_low 0 range_high 0}] \
        [trim_met 0 {code 0 done 1 range_low 1 range_high 0}] \
        [trim_met 0 {code 0 done 1 range_low 0 range_high 0}] \
        [trim_met 3 {code 3 done 1 range_low 1 range_high 0}] \
        [trim_met 15 {code 15 done 1 range_low 0 range_high 1}]
} -result {1 0 0 1 0 0 0}

# -----------------------------------------------------------------------------
# Arguments and parameter files
# -----------------------------------------------------------------------------

test arguments-good {one file for each corner} -body {
    dict get [parse_arguments {tt=a.txt ff_hot=c.txt ss_cold=b.txt}] ss_cold
} -result {b.txt}

test arguments-missing-corner {a corner without a file fails} -body {
    parse_arguments {tt=a.txt ss_cold=b.txt}
} -returnCodes error -match glob -result {*no parameter file for corner ff_hot*}

test arguments-empty {an empty file name fails, as from a search that found nothing} -body {
    parse_arguments {tt= ss_cold=b.txt ff_hot=c.txt}
} -returnCodes error -match glob -result {*no parameter file given for corner tt*}

test arguments-unknown {an unknown corner fails} -body {
    parse_arguments {tt=a.txt ss_cold=b.txt ff_hot=c.txt nokit=d.txt}
} -returnCodes error -match glob -result {*unknown corner nokit*}

test arguments-twice {a corner given twice fails} -body {
    parse_arguments {tt=a.txt tt=b.txt ss_cold=b.txt ff_hot=c.txt}
} -returnCodes error -match glob -result {*tt given twice*}

test arguments-bare {a file without its corner fails} -body {
    parse_arguments {a.txt}
} -returnCodes error -match glob -result {*not CORNER=FILE*}

test parameters-good {the typical file loads} -body {
    dict get [card::read [file join $cases model_params_typical.txt]] fzp_15
} -result {285e6}

test parameters-missing {a missing file fails} -body {
    card::read [file join $cases model_params_none.txt]
} -returnCodes error -match glob -result {*no parameter file*}

test parameters-garbled {a value with a unit fails} -body {
    card::read [file join $cases model_params_garbled.txt]
} -returnCodes error -match glob -result {*line 15 *520 MHz*}

test parameters-nan {a nan value fails} -body {
    card::read [file join $cases model_params_nan.txt]
} -returnCodes error -match glob -result {*line 14 *qp_15*nan*}

test parameters-short {a missing name fails} -body {
    card::read [file join $cases model_params_short.txt]
} -returnCodes error -match glob -result {*no value for idd_down*}

test parameters-brace {an open brace fails with its line} -body {
    card::read [file join $cases model_params_brace.txt]
} -returnCodes error -match glob -result {*line *}

# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

set typical [card::read [file join $cases model_params_typical.txt]]

test ac-code {code 9 sets cap0 and cap3, driven differentially at 0.8 V} -body {
    set deck [model_ac_deck tt 9 $typical 27 1.2]
    list [regexp -line {^Vcap0 cap0 0 \{vdd\}$} $deck] [regexp -line {^Vcap1 cap1 0 0$} $deck] \
        [regexp -line {^Vcap2 cap2 0 0$} $deck] [regexp -line {^Vcap3 cap3 0 \{vdd\}$} $deck] \
        [regexp -line {^Vsp +sp 0 dc 0.8 ac 0.5$} $deck] [regexp -line {^Vsn +sn 0 dc 0.8 ac -0.5$} $deck]
} -result {1 1 1 1 1 1}

test trim-deck {the search runs at 27 C and 1.2 V with its scale and stated delays} -body {
    set deck [model_trim_deck 4 $typical 0.9825]
    list [regexp -line {^\.temp 27$} $deck] [regexp -line {^\.param vdd=1\.2$} $deck] \
        [regexp -line {^\+ cap_scale=0\.9825$} $deck] [regexp {rise_delay=100p fall_delay=100p} $deck] \
        [regexp {d_cosim simulation="[^"]+" delay=100p} $deck] [regexp {t_rise=200p t_fall=200p} $deck]
} -result {1 1 1 1 1 1}

# -----------------------------------------------------------------------------
# Runs of the model
# -----------------------------------------------------------------------------

test run-scale {cap_scale 1.25 puts the cut-off at 0.8 of its own within 0.1%} -body {
    set folder [makeDirectory scale]
    set deck [model_ac_deck tt 5 $typical 27 1.2]
    run_model_deck [file join $folder one] ac $deck ac.txt
    set deck [string map {".model filter maulband" ".model filter maulband cap_scale=1.25"} $deck]
    run_model_deck [file join $folder scaled] ac $deck ac.txt
    set one [dict get [response_figures [file join $folder one ac.txt]] cutoff]
    set scaled [dict get [response_figures [file join $folder scaled ac.txt]] cutoff]
    expr {abs($scaled / $one - 0.8) < 8e-4}
} -result 1

test run-error {a deck that ngspice rejects names the deck and its log} -body {
    run_model_deck [file join [makeDirectory broken] run] bad "broken deck\nR1 a\n.end" out.txt
} -returnCodes error -match glob -result {*bad.sp*see */bad.log}

test run-no-output {a run that writes nothing names the deck and its log} -body {
    run_model_deck [file join [makeDirectory quiet] run] quiet "quiet deck\nR1 a 0 1k\nV1 a 0 1\n.op\n.end" out.txt
} -returnCodes error -match glob -result {*quiet.sp wrote no out.txt, see */quiet.log}

# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

test table-grid {a grid table with a double rule under the header} -body {
    rst_table {A Bb} {{1 22}}
} -result "+---+----+\n| A | Bb |\n+===+====+\n| 1 | 22 |\n+---+----+\n"

test doc-failures {a missed limit and a wrong search are recorded} -body {
    set folder [makeDirectory document]
    set results [dict create]
    foreach corner {tt ss_cold ff_hot} {
        for {set code 0} {$code < 16} {incr code} {
            dict set results $corner $code {cutoff 250e6 ripple 0.4 rejection 30.0}
        }
    }
    dict set results ss_cold 7 {cutoff 250e6 ripple 1.3 rejection 30.0}
    set trims [dict create]
    for {set code 0} {$code < 16} {incr code} {
        dict set trims $code [dict create code $code done 1 range_low [expr {$code == 0}] range_high 0 scale 1.0]
    }
    dict set trims 9 code 8
    set file [file join $folder sweep.rst]
    write_doc $file "today, ``tclsh benches/sweep.tcl``" {tt a.txt ss_cold b.txt ff_hot c.txt} $results $trims
    set channel [open $file r]
    set text [read $channel]
    close $channel
    list [string match ".. Generated by benches/sweep.tcl*" $text] \
        [regexp -line {^\| ss_cold .*\| 1\.30 \(code 7\) .*\| missed \|$} $text] \
        [regexp -line {^\| tt .*\| met +\|$} $text] \
        [regexp -line {^\| 9 +\| 1\.0000 +\| 8 .*\| missed \|$} $text]
} -result {1 1 1 1}

cleanupTests
