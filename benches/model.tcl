# =============================================================================
# model.tcl    model parameters from block runs, model against transistors
# =============================================================================

set here [file dirname [file normalize [info script]]]
set bench model
source [file join $here chain.tcl]
source [file join $here fit.tcl]
source [file join [file dirname $here] model card.tcl]

set osdi [file join $root build model maulband.osdi]

# Codes 0 and 15 set the law. The sections are fitted at code 8 as well, to
# print the law against a fit, and the model meets the transistors at three
# codes outside the fit.
set fit_codes  {0 8 15}
set test_codes {0 3 8 11 15}

# Each section is fitted up to 800 MHz. Wider bands pull the fitted Q down
# towards the followers' own poles and read the cut-off up to 1% high.
set fit_low  10e6
set fit_high 800e6

# -----------------------------------------------------------------------------
# Block runs on transistors
# -----------------------------------------------------------------------------

# AC of the chain at one code, probed at the outputs of each section
proc section_deck {code} {
    return "[deck_head "model: AC of each section at code $code"]
[ac_sources $code]
let pins = v(inp) - v(inn)
let middle = v(xdut.mp) - v(xdut.mn)
let filtered = v(xdut.fp) - v(xdut.fn)
let out = v(outp) - v(outn)
let hn = middle / pins
let hp = filtered / middle
let hb = out / filtered
let h = out / pins
let hs = out / (v(sp) - v(sn))
wrdata sections$code.txt real(hn) imag(hn) real(hp) imag(hp) real(hb) imag(hb) real(h) imag(h) real(hs) imag(hs)
.endc
.end"
}

# enable edge at 100 ns with a 25 MHz tone of 0.3 Vppd at the DAC, code 8
proc wake_deck {} {
    return "[deck_head "model: wake with a 25 MHz tone, code 8"]
Vsp    sp 0 dc 0.8 sin(0.8 0.075 25meg)
Vsn    sn 0 dc 0.8 sin(0.8 -0.075 25meg)
Ven    en_s   0 pwl(0 0 100n 0 100.1n {vdd})
Vtest  test_s 0 0
[code_sources 8]
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) i(vdd)
tran 0.1n 700n 0 0.1n
wrdata wake.txt v(outp) v(outn) i(vdd)
.endc
.end"
}

# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------

proc model_deck {code params} {
    global root
    return "model: Verilog-A model, AC at code $code
.include $::env(SIGNOFF_HEADER)
.include [file join $root benches fixtures.sp]
Vdd    vdd 0 {vdd}
Nmodel vdd 0 inp inn outp outn en test cap0 cap1 cap2 cap3 cmp maulband_fit
[card::model maulband_fit $params]
Xload  outp outn mixer_load
Xlegs  sp sn inp inn dac_legs
Xen    en_s en logic_pin
Xtest  test_s test logic_pin
[ac_sources $code]
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata model$code.txt real(h) imag(h)
.endc
.end"
}

# -----------------------------------------------------------------------------
# Responses
# -----------------------------------------------------------------------------

proc complex_column {data name} {
    return [list [measure::column $data real($name)] [measure::column $data imag($name)]]
}

proc write_response {file f transistors model} {
    set channel [open $file w]
    puts $channel "frequency transistors_db model_db"
    foreach x $f a $transistors b $model {
        puts $channel [format "%.6e %.4f %.4f" $x $a $b]
    }
    close $channel
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc main {} {
    global env osdi fit_codes test_codes fit_low fit_high
    require_signoff model {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD}
    if {![file exists $osdi]} {
        error "model: no compiled model $osdi, run make model"
    }
    cd $env(SIGNOFF_DIR)
    spiceinit [list $osdi]

    # the chain at every code, sections fitted at codes 0, 8 and 15
    foreach code $test_codes {
        run_deck sections$code [section_deck $code]
        set data [measure::read_wrdata sections$code.txt]
        set f [measure::column $data frequency]
        set frequency($code) $f
        if {$code in $fit_codes} {
            foreach section {n p} {
                set fitted($section,$code) [fit::section $f {*}[complex_column $data h$section] \
                    $fit_low $fit_high]
            }
        }
        lassign [complex_column $data hb] re im
        set buffer($code) [expr {hypot([lindex $re 0], [lindex $im 0])}]
        set chain($code) [measure::gain_db {*}[complex_column $data h]]
        set source_gain($code) [measure::value_at $f [measure::gain_db {*}[complex_column $data hs]] 25e6]
    }

    # HD3 at codes 0 and 15, at 0.3 and 0.15 Vppd output
    foreach code {0 15} {
        foreach level {0.3 0.15} {
            lassign [hd3_tones $code $level $source_gain($code)] \
                fundamental($code,$level) third($code,$level)
        }
    }

    # wake, supply current in both states, output common mode
    run_deck wake [wake_deck]
    set data [measure::read_wrdata wake.txt]
    set t [measure::column $data time]
    set out [measure::difference $data v(outp) v(outn)]
    lassign [measure::wake_time $t $out 25e6 100e-9] wake
    set supply [measure::column $data i(vdd)]
    set t1 [lindex $t end]
    set idd_down [expr {-[measure::mean $t $supply 50e-9 100e-9]}]
    set idd_active [expr {-[measure::mean $t $supply [expr {$t1 - 40e-9}] $t1]}]
    set common {}
    foreach p [measure::column $data v(outp)] n [measure::column $data v(outn)] {
        lappend common [expr {($p + $n) / 2}]
    }
    set vcm_out [measure::mean $t $common [expr {$t1 - 40e-9}] $t1]

    # parameters from codes 0 and 15
    set params [dict create]
    foreach section {n p} {
        foreach end {0 15} {
            set fitted_end $fitted($section,$end)
            dict set params f0${section}_$end [dict get $fitted_end f0]
            dict set params q${section}_$end [dict get $fitted_end q]
            dict set params fz${section}_$end [dict get $fitted_end fz]
            dict set params dz${section}_$end [dict get $fitted_end dz]
            dict set params k${section}_$end [dict get $fitted_end k]
        }
    }
    dict set params gain_buffer [expr {($buffer(0) + $buffer(15)) / 2}]
    dict set params k3_0 [fit::cubic $fundamental(0,0.3) $third(0,0.3)]
    dict set params k3_15 [fit::cubic $fundamental(15,0.3) $third(15,0.3)]
    dict set params vcm_out $vcm_out
    dict set params tau_wake [fit::wake_tau $wake]
    dict set params idd_active $idd_active
    dict set params idd_down $idd_down
    card::write model_params.txt $params

    # the model at the same codes
    set pairs [dict create]
    foreach code $test_codes {
        run_deck model$code [model_deck $code $params]
        set data [measure::read_wrdata model$code.txt]
        set f [measure::column $data frequency]
        set model_gain [measure::gain_db {*}[complex_column $data h]]
        write_response response_code$code.txt $f $chain($code) $model_gain
        set ours($code) [measure::response_figures $f $model_gain]
        set theirs($code) [measure::response_figures $frequency($code) $chain($code)]
        dict set pairs $code [list [dict get $theirs($code) cutoff] [dict get $ours($code) cutoff]]
    }
    lassign [fit::worst_error $pairs] worst worst_code

    # figures
    measure::figure cutoff_error_pct $worst
    measure::figure worst_code $worst_code
    foreach code $test_codes {
        measure::figure cutoff_code${code}_mhz [expr {[dict get $theirs($code) cutoff] / 1e6}]
        measure::figure model_cutoff_code${code}_mhz [expr {[dict get $ours($code) cutoff] / 1e6}]
        measure::figure ripple_code${code}_db [dict get $theirs($code) ripple]
        measure::figure model_ripple_code${code}_db [dict get $ours($code) ripple]
        measure::figure rejection_code${code}_db [dict get $theirs($code) rejection]
        measure::figure model_rejection_code${code}_db [dict get $ours($code) rejection]
        if {$code ni $fit_codes} {
            continue
        }
        foreach section {n p} {
            measure::figure f0${section}_code${code}_mhz [expr {[dict get $fitted($section,$code) f0] / 1e6}]
            measure::figure q${section}_code${code} [dict get $fitted($section,$code) q]
            measure::figure fz${section}_code${code}_mhz [expr {[dict get $fitted($section,$code) fz] / 1e6}]
            measure::figure dz${section}_code${code} [dict get $fitted($section,$code) dz]
            measure::figure k${section}_code$code [dict get $fitted($section,$code) k]
        }
    }
    foreach section {n p} {
        measure::figure f0${section}_law8_mhz [expr {[fit::period_law \
            [dict get $params f0${section}_0] [dict get $params f0${section}_15] 8] / 1e6}]
        measure::figure fz${section}_law8_mhz [expr {[fit::period_law \
            [dict get $params fz${section}_0] [dict get $params fz${section}_15] 8] / 1e6}]
    }
    measure::figure gain_buffer [dict get $params gain_buffer]
    foreach code {0 15} {
        measure::figure k3_code${code}_per_v2 [dict get $params k3_$code]
        measure::figure hd3_code${code}_dbc [expr {20 * log10($third($code,0.3) / $fundamental($code,0.3))}]
        measure::figure hd3_half_code${code}_dbc [expr {20 * log10($third($code,0.15) / $fundamental($code,0.15))}]
    }
    measure::figure wake_ns [expr {1e9 * $wake}]
    measure::figure tau_wake_ns [expr {1e9 * [dict get $params tau_wake]}]
    measure::figure idd_active_ma [expr {1e3 * $idd_active}]
    measure::figure idd_down_ua [expr {1e6 * $idd_down}]
    measure::figure vcm_out_mv [expr {1e3 * $vcm_out}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr $message
        exit 1
    }
}
