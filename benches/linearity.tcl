# =============================================================================
# linearity.tcl    full-scale tone and two-tone IM3 at the trimmed code
# =============================================================================

set here [file dirname [file normalize [info script]]]
if {![info exists bench]} {
    set bench [lindex $argv 0]
}
source [file join $here chain.tcl]

# -----------------------------------------------------------------------------
# Tones
# -----------------------------------------------------------------------------

# Output amplitude (Vppd) of each tone, tones (Hz), settling time before the
# window, and the window, which holds a whole number of periods of every tone
# and product.
set tests {
    fullscale {vppd 0.3  tones {200e6}           settle 100e-9 window 100e-9 step 20p}
    im3_upper {vppd 0.15 tones {180e6 190e6}     settle 150e-9 window 100e-9 step 20p}
    im3_close {vppd 0.15 tones {25e6 27.5e6}     settle 200e-9 window 400e-9 step 0.1n}
}

# -----------------------------------------------------------------------------
# Code of the production trim
# -----------------------------------------------------------------------------

# The code whose cut-off is nearest the target, from a command that gives the
# cut-off of a code. The cut-off falls with the code, so a binary search finds
# the first code at or below the target, and its neighbour above is compared.
proc nearest_code {cutoff_of target} {
    set low 0
    set high 15
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$cutoff_of $middle] > $target} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    set best $low
    if {$low > 0} {
        set above [{*}$cutoff_of [expr {$low - 1}]]
        set here [{*}$cutoff_of $low]
        if {$above <= $here} {
            error "linearity: cut-off does not fall from code [expr {$low - 1}] to $low"
        }
        if {abs($above - $target) < abs($here - $target)} {
            set best [expr {$low - 1}]
        }
    }
    return $best
}

# cut-off of a code at 27 C and 1.2 V, one AC run a code
proc production_cutoff {code} {
    global production_cutoffs
    if {![info exists production_cutoffs($code)]} {
        run_deck trim_ac$code [ac_deck trim_ac$code $code 0 1]
        set production_cutoffs($code) [dict get [ac_figures trim_ac$code] cutoff]
    }
    return $production_cutoffs($code)
}

# -----------------------------------------------------------------------------
# Tone figures
# -----------------------------------------------------------------------------

# Gain loss of one tone against its small-signal gain, in dB (negative for an
# expansion), and the output amplitude (peak).
proc compression {small t out source freq t0 t1} {
    set output [measure::tone $t $out $freq $t0 $t1]
    set large [expr {$output / [measure::tone $t $source $freq $t0 $t1]}]
    return [list [expr {20 * log10($small / $large)}] $output]
}

# Third-order products of two tones against the tone next to each, in dBc,
# and the worst of the two.
proc im3_figures {t y f1 f2 t0 t1} {
    set tone1 [measure::tone $t $y $f1 $t0 $t1]
    set tone2 [measure::tone $t $y $f2 $t0 $t1]
    set lower [measure::tone $t $y [expr {2 * $f1 - $f2}] $t0 $t1]
    set upper [measure::tone $t $y [expr {2 * $f2 - $f1}] $t0 $t1]
    set beat [measure::tone $t $y [expr {abs($f2 - $f1)}] $t0 $t1]
    set lower_dbc [expr {20 * log10($lower / $tone1)}]
    set upper_dbc [expr {20 * log10($upper / $tone2)}]
    return [dict create tone1 $tone1 tone2 $tone2 lower_dbc $lower_dbc upper_dbc $upper_dbc \
        worst_dbc [expr {max($lower_dbc, $upper_dbc)}] \
        beat_dbc [expr {20 * log10($beat / (($tone1 + $tone2) / 2))}]]
}

# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

# Tones at the DAC, each sized for its share of the output from the small-
# signal gain, enabled, normal mode.
proc tone_deck {code legs stop step} {
    set wave {}
    foreach {freq amplitude} $legs {
        lappend wave "$amplitude * sin(2 * pi * $freq * time)"
    }
    set wave [join $wave " + "]
    return "[deck_head "$::bench: tones at code $code"]
Bsp    sp 0 v = 0.8 + $wave
Bsn    sn 0 v = 0.8 - ($wave)
Ven    en_s   0 {vdd}
Vtest  test_s 0 0
[code_sources $code]
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(sp) v(sn)
tran $step $stop 0 $step
wrdata tones.txt v(outp) v(outn) v(sp) v(sn)
.endc
.end"
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# Source gain from the DAC to the output at the corner, dB over frequency
proc corner_gain {code} {
    run_deck ac$code [ac_deck ac$code $code]
    set data [measure::read_wrdata ac$code.txt]
    set f [measure::column $data frequency]
    return [list $f [measure::gain_db [measure::column $data real(hs)] [measure::column $data imag(hs)]]]
}

# One tone test at a code: its figures as a dict, compression_db and
# output_vppd for one tone, the products of im3_figures for two.
proc tone_test {name code gain test} {
    lassign $gain f gain_db
    set tones [dict get $test tones]
    set legs {}
    foreach freq $tones {
        set small($freq) [expr {pow(10, [measure::value_at $f $gain_db $freq] / 20)}]
        lappend legs $freq [expr {[dict get $test vppd] / 4 / $small($freq)}]
    }
    set t0 [dict get $test settle]
    set t1 [expr {$t0 + [dict get $test window]}]
    set text [tone_deck $code $legs $t1 [dict get $test step]]
    run_deck $name [string map [list tones.txt $name.txt] $text]
    set data [measure::read_wrdata $name.txt]
    set t [measure::column $data time]
    set out [measure::difference $data v(outp) v(outn)]
    if {[llength $tones] == 1} {
        set freq [lindex $tones 0]
        set source [measure::difference $data v(sp) v(sn)]
        lassign [compression $small($freq) $t $out $source $freq $t0 $t1] loss output
        return [dict create compression_db $loss output_vppd [expr {2 * $output}]]
    }
    return [im3_figures $t $out {*}$tones $t0 $t1]
}

# Compression and two-tone IM3 over the passband, written as rows of
# test, frequency (MHz) and figure (dB or dBc) to linearity_sweep.txt
set sweep_points {
    compression {20e6 50e6 100e6 150e6 200e6}
    im3         {30e6 60e6 100e6 140e6 185e6}
}

proc sweep {code gain} {
    global sweep_points
    set channel [open linearity_sweep.txt w]
    puts $channel "test frequency_mhz figure"
    foreach freq [dict get $sweep_points compression] {
        set test [list vppd 0.3 tones [list $freq] settle 150e-9 window 200e-9 step 20p]
        set figures [tone_test tone_[expr {round($freq / 1e6)}] $code $gain $test]
        puts $channel "compression [expr {$freq / 1e6}] [dict get $figures compression_db]"
    }
    foreach centre [dict get $sweep_points im3] {
        set test [list vppd 0.15 tones [list [expr {$centre - 5e6}] [expr {$centre + 5e6}]] \
            settle 150e-9 window 200e-9 step 20p]
        set figures [tone_test pair_[expr {round($centre / 1e6)}] $code $gain $test]
        puts $channel "im3 [expr {$centre / 1e6}] [dict get $figures worst_dbc]"
    }
    close $channel
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc linearity_main {} {
    global env tests bench
    require_signoff $bench {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
    if {![dict exists $tests $bench] && $bench ne "sweep"} {
        error "usage: tclsh linearity.tcl [join [dict keys $tests] |]|sweep"
    }
    cd $env(SIGNOFF_DIR)
    spiceinit

    # trim at production conditions, then the small-signal gain at the corner
    set code [nearest_code production_cutoff 250e6]
    set gain [corner_gain $code]
    measure::figure code $code
    measure::figure cutoff_trim_mhz [expr {[production_cutoff $code] / 1e6}]
    if {$bench eq "sweep"} {
        sweep $code $gain
        return
    }

    set figures [tone_test tones $code $gain [dict get $tests $bench]]
    if {[dict exists $figures compression_db]} {
        measure::figure compression_db [dict get $figures compression_db]
        measure::figure output_vppd [dict get $figures output_vppd]
        return
    }
    measure::figure im3_dbc [dict get $figures worst_dbc]
    measure::figure im3_lower_dbc [dict get $figures lower_dbc]
    measure::figure im3_upper_dbc [dict get $figures upper_dbc]
    measure::figure beat_dbc [dict get $figures beat_dbc]
    measure::figure tone1_vppd [expr {2 * [dict get $figures tone1]}]
    measure::figure tone2_vppd [expr {2 * [dict get $figures tone2]}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch linearity_main message]} {
        puts stderr $message
        exit 1
    }
}
