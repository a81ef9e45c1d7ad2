# =============================================================================
# chain.tcl    trim, tone, image and AC of the whole chain
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]

set root [file dirname $here]
if {![info exists bench]} {
    set bench chain
}
set cosim [file join $root build cosim maulband_trim_cosim.so]

# -----------------------------------------------------------------------------
# Schedules (seconds)
# -----------------------------------------------------------------------------

# The search ends at most 2.1 us after the start edge, so the found code has
# settled for 300 ns before the 250 MHz gain is read at 2.9 us.
set t_start      400e-9
set t_gain       2.9e-6
set t_trim_end   3.0e-6

# The held code is loaded on the rising clock edges at 175 and 225 ns, and
# the tone and image are read over four periods of 25 MHz after it settles.
set t_load       160e-9
set t_load_end   270e-9
set t_tone       500e-9
set t_hold_end   660e-9

# production trim on the tester
set trim_temp    27
set trim_vdd     1.2

# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

proc spiceinit {{extra {}}} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open .spiceinit w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    foreach library {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        puts $channel "osdi [file join $models $library]"
    }
    foreach library $extra {
        puts $channel "osdi $library"
    }
    close $channel
}

# With production set, the deck runs at the tester's 27 C and 1.2 V on the
# corner's process and passives. ngspice takes the last .temp and .param, so
# these lines override the corner's own from the header.
proc deck_head {title {production 0}} {
    global root trim_temp trim_vdd
    set conditions ""
    if {$production} {
        set conditions "* production trim conditions, overriding the corner's temperature and supply
.temp $trim_temp
.param vdd=$trim_vdd
"
    }
    return "$title
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
$conditions.include [file join $root benches fixtures.sp]
.include [file join $root cells maulband.sp]
Vdd    vdd 0 {vdd}
Xdut   vdd 0 inp inn outp outn en test cap0 cap1 cap2 cap3 cmp maulband
Xload  outp outn mixer_load
Xlegs  sp sn inp inn dac_legs
Xen    en_s en logic_pin
Xtest  test_s test logic_pin
.options method=gear reltol=1e-4
"
}

# code from sources, as the logic would hold it, on cap or another bus
proc code_sources {code {name code} {pin cap}} {
    set lines ""
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
        append lines "V$name$bit ${name}_s$bit 0 $level\nX$name$bit ${name}_s$bit $pin$bit logic_pin\n"
    }
    return $lines
}

# The first line of an ngspice log that voids the run, or "". A singular
# matrix met in the first Newton steps of an operating point is cured when
# gmin or source stepping completes after it; anywhere else it voids the run.
proc log_problem {log} {
    foreach pattern {{[Ee]rror} {aborted} {[Tt]imestep too small}} {
        if {[regexp -line "^.*$pattern.*$" $log line]} {
            return $line
        }
    }
    set last [string last "singular matrix" $log]
    if {$last >= 0} {
        set rest [string range $log $last end]
        if {![regexp {stepping completed|Transient op finished successfully} $rest]} {
            regexp -line "^.*singular matrix.*$" [string range $log [string last "\n" $log $last] end] line
            return [string trim $line]
        }
    }
    return ""
}

proc run_deck {name text} {
    set channel [open $name.sp w]
    puts $channel $text
    close $channel
    if {[catch {exec ngspice -b $name.sp >& $name.log} message]} {
        error "$::bench: ngspice failed on $name.sp ($message), see $name.log"
    }
    set channel [open $name.log r]
    set log [read $channel]
    close $channel
    set problem [log_problem $log]
    if {$problem ne ""} {
        error "$::bench: $name.sp: $problem"
    }
}

proc level {data name t vdd} {
    set value [measure::interpolate [measure::column $data time] [measure::column $data $name] $t]
    return [expr {$value > $vdd / 2 ? 1 : 0}]
}

proc found_code {data t vdd} {
    set code 0
    for {set bit 0} {$bit < 4} {incr bit} {
        incr code [expr {[level $data v(cap$bit) $t $vdd] << $bit}]
    }
    return $code
}

# gain in dB from the pins to the output of one tone over [t0, t1]
proc tone_gain {t pins out freq t0 t1} {
    return [expr {20 * log10([measure::tone $t $out $freq $t0 $t1] / [measure::tone $t $pins $freq $t0 $t1])}]
}

# tone-to-image ratio at the output less the same ratio at the pins
proc image_rejection {t pins out t0 t1} {
    return [expr {[tone_gain $t $pins $out 25e6 $t0 $t1] - [tone_gain $t $pins $out 975e6 $t0 $t1]}]
}

# -----------------------------------------------------------------------------
# Trim logic through d_cosim
# -----------------------------------------------------------------------------

# clk, rst_n, start, load and code_in reach the logic through 100 ohm tester
# sources with real edges; every bridge states its delay.
proc logic_block {start load code_in} {
    global cosim
    set lines "Vclk   clk_s   0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
Vrst   rst_s   0 pwl(0 0 150n 0 150.1n {vdd})
Vstart start_s 0 $start
Vload  load_s  0 $load
Xclk   clk_s   clk   logic_pin
Xrst   rst_s   rst_n logic_pin
Xstart start_s start logic_pin
Xload  load_s  load  logic_pin
"
    append lines [code_sources $code_in cin code_in]
    append lines ".model trim_in    adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p
.model trim_out   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
.model trim_logic d_cosim simulation=\"$cosim\" delay=100p
abridge_in \[clk rst_n test start load code_in3 code_in2 code_in1 code_in0 cmp\]
+ \[clk_d rst_n_d test_d start_d load_d code_in3_d code_in2_d code_in1_d code_in0_d cmp_d\] trim_in
atrim \[clk_d rst_n_d test_d start_d load_d code_in3_d code_in2_d code_in1_d code_in0_d cmp_d\]
+ \[code3_d code2_d code1_d code0_d done_d range_low_d range_high_d\] trim_logic
abridge_out \[code3_d code2_d code1_d code0_d done_d range_low_d range_high_d\]
+ \[code_o3 code_o2 code_o1 code_o0 done range_low range_high\] trim_out
Rcode3 code_o3 cap3 100
Rcode2 code_o2 cap2 100
Rcode1 code_o1 cap1 100
Rcode0 code_o0 cap0 100
"
    return $lines
}

proc pulse_source {t0 t1} {
    return "pwl(0 0 $t0 0 [expr {$t0 + 0.1e-9}] {vdd} $t1 {vdd} [expr {$t1 + 0.1e-9}] 0)"
}

# -----------------------------------------------------------------------------
# Trim transient at production conditions
# -----------------------------------------------------------------------------

# the tester's 0.3 Vppd tone at 250 MHz, enable, test mode and a start pulse
proc trim_sources {} {
    global t_start
    set tester "0.075 * sin(2 * pi * 250e6 * time)"
    return "Bsp    sp 0 v = 0.8 + $tester
Bsn    sn 0 v = 0.8 - $tester
Ven    en_s   0 pwl(0 0 10n 0 10.1n {vdd})
Vtest  test_s 0 {vdd}
[logic_block [pulse_source $t_start [expr {$t_start + 200e-9}]] 0 0]"
}

proc trim_deck {} {
    global t_trim_end
    return "[deck_head "chain: trim on the 250 MHz tone at 27 C and 1.2 V" 1]
[trim_sources]
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(cap0) v(cap1) v(cap2) v(cap3) v(done) v(range_low) v(range_high) v(cmp)
tran 50p $t_trim_end 0 50p
wrdata trim.txt v(inp) v(inn) v(outp) v(outn) v(cap0) v(cap1) v(cap2) v(cap3) v(done) v(range_low) v(range_high) v(cmp)
.endc
.end"
}

# -----------------------------------------------------------------------------
# Tone and image on the held code at the corner
# -----------------------------------------------------------------------------

# The found code is loaded through code_in and load, as a radio loads its
# stored trim code.
proc hold_deck {code} {
    global t_load t_load_end t_hold_end
    set dac "0.0375 * sin(2 * pi * 25e6 * time) + 0.0375 * sin(2 * pi * 975e6 * time)"
    return "[deck_head "chain: tone and image on the held code $code"]
Bsp    sp 0 v = 0.8 + $dac
Bsn    sn 0 v = 0.8 - ($dac)
Ven    en_s   0 pwl(0 0 10n 0 10.1n {vdd})
Vtest  test_s 0 0
[logic_block 0 [pulse_source $t_load $t_load_end] $code]
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(cap0) v(cap1) v(cap2) v(cap3)
tran 50p $t_hold_end 0 50p
wrdata hold.txt v(inp) v(inn) v(outp) v(outn) v(cap0) v(cap1) v(cap2) v(cap3)
.endc
.end"
}

# -----------------------------------------------------------------------------
# AC at the found code and at both ends of the range
# -----------------------------------------------------------------------------

# differential AC at the DAC, enabled, at one code, normal or test mode
proc ac_sources {code {test 0}} {
    set level [expr {$test ? "{vdd}" : "0"}]
    return "Vsp    sp 0 dc 0.8 ac 0.5
Vsn    sn 0 dc 0.8 ac -0.5
Ven    en_s   0 {vdd}
Vtest  test_s 0 $level
[code_sources $code]
.control
set wr_singlescale
set wr_vecnames
op
ac dec 100 1meg 3g"
}

# In test mode the attenuator, divider and rectifiers load the path as they
# do during the search, so that AC run is the reference for compression.
proc ac_deck {name code {test 0} {production 0}} {
    return "[deck_head "chain: AC response at code $code, test $test" $production]
[ac_sources $code $test]
let pins = v(inp) - v(inn)
let source = v(sp) - v(sn)
let out = v(outp) - v(outn)
let h = out / pins
let hs = out / source
wrdata $name.txt real(h) imag(h) real(hs) imag(hs)
.endc
.end"
}

proc ac_figures {name} {
    set data [measure::read_wrdata $name.txt]
    set f [measure::column $data frequency]
    set gain [measure::gain_db [measure::column $data real(h)] [measure::column $data imag(h)]]
    set source_gain [measure::gain_db [measure::column $data real(hs)] [measure::column $data imag(hs)]]
    return [dict merge [measure::response_figures $f $gain] [dict create \
        gain250 [measure::value_at $f $gain 250e6] \
        source_gain25 [measure::value_at $f $source_gain 25e6]]]
}

# -----------------------------------------------------------------------------
# HD3 at 0.3 Vppd differential output and 25 MHz
# -----------------------------------------------------------------------------

proc hd3_deck {code amplitude} {
    set leg [expr {$amplitude / 2}]
    return "[deck_head "chain: 25 MHz tone at 0.3 Vppd output, code $code"]
Vsp    sp 0 dc 0.8 sin(0.8 $leg 25meg)
Vsn    sn 0 dc 0.8 sin(0.8 -$leg 25meg)
Ven    en_s   0 {vdd}
Vtest  test_s 0 0
[code_sources $code]
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 0.1n 460n 0 0.1n
wrdata hd3.txt v(outp) v(outn)
.endc
.end"
}

# Output fundamental and third harmonic (peak volts) of a 25 MHz tone at
# code, with the source set for output_vppd from the gain at 25 MHz.
proc hd3_tones {code output_vppd source_gain_db} {
    set amplitude [expr {$output_vppd / 2 / pow(10, $source_gain_db / 20)}]
    run_deck hd3 [hd3_deck $code $amplitude]
    set data [measure::read_wrdata hd3.txt]
    set t [measure::column $data time]
    set out [measure::difference $data v(outp) v(outn)]
    return [list [measure::tone $t $out 25e6 300e-9 460e-9] [measure::tone $t $out 75e6 300e-9 460e-9]]
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

# drift of the cut-off at one code from production conditions, percent
proc drift_pct {cutoff trim_cutoff} {
    if {$trim_cutoff <= 0} {
        error "chain: cut-off at production conditions is $trim_cutoff"
    }
    return [expr {100.0 * ($cutoff / $trim_cutoff - 1)}]
}

# A command bench runs only under signoff, which sets these variables.
proc require_signoff {bench names} {
    global env
    foreach name $names {
        if {![info exists env($name)]} {
            error "$bench: $name is not set, run through signoff"
        }
    }
}

proc main {} {
    global env cosim t_gain t_tone t_hold_end trim_vdd
    require_signoff chain {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD}
    set vdd $env(SIGNOFF_VDD)
    if {![file exists $cosim]} {
        error "chain: no d_cosim library $cosim, run make cosim"
    }
    cd $env(SIGNOFF_DIR)
    spiceinit

    # search and its references at production conditions
    run_deck trim [trim_deck]
    set data [measure::read_wrdata trim.txt]
    set t [measure::column $data time]
    set code [found_code $data $t_gain $trim_vdd]
    set done [level $data v(done) $t_gain $trim_vdd]
    set range_low [level $data v(range_low) $t_gain $trim_vdd]
    set range_high [level $data v(range_high) $t_gain $trim_vdd]
    set pins [measure::difference $data v(inp) v(inn)]
    set out [measure::difference $data v(outp) v(outn)]
    set trim_gain [tone_gain $t $pins $out 250e6 $t_gain [expr {$t_gain + 80e-9}]]

    run_deck ac${code}_trim [ac_deck ac${code}_trim $code 0 1]
    set trimmed [ac_figures ac${code}_trim]
    run_deck ac${code}_test [ac_deck ac${code}_test $code 1 1]
    set test_gain [dict get [ac_figures ac${code}_test] gain250]

    # held code at the corner
    run_deck hold [hold_deck $code]
    set data [measure::read_wrdata hold.txt]
    set t [measure::column $data time]
    set held [found_code $data $t_tone $vdd]
    if {$held != $code} {
        error "chain: the logic holds code $held after loading $code"
    }
    set pins [measure::difference $data v(inp) v(inn)]
    set out [measure::difference $data v(outp) v(outn)]
    set image_rejection [image_rejection $t $pins $out $t_tone $t_hold_end]

    foreach ac_code [lsort -unique -integer [list $code 0 15]] {
        run_deck ac$ac_code [ac_deck ac$ac_code $ac_code]
        set ac($ac_code) [ac_figures ac$ac_code]
    }
    set found $ac($code)

    lassign [hd3_tones $code 0.3 [dict get $found source_gain25]] fundamental third

    set cutoff [dict get $found cutoff]
    set trim_cutoff [dict get $trimmed cutoff]
    measure::figure found_code $code
    measure::figure done $done
    measure::figure range_low $range_low
    measure::figure range_high $range_high
    measure::figure cutoff_trim_mhz [expr {$trim_cutoff / 1e6}]
    measure::figure cutoff_mhz [expr {$cutoff / 1e6}]
    measure::figure drift_pct [drift_pct $cutoff $trim_cutoff]
    measure::figure image_rejection_db $image_rejection
    measure::figure ripple_db [dict get $found ripple]
    measure::figure rejection_db [dict get $found rejection]
    measure::figure hd3_dbc [expr {20 * log10($third / $fundamental)}]
    measure::figure output_vppd [expr {2 * $fundamental}]
    foreach end {0 15} {
        measure::figure cutoff_code${end}_mhz [expr {[dict get $ac($end) cutoff] / 1e6}]
        measure::figure ripple_code${end}_db [dict get $ac($end) ripple]
    }
    measure::figure trim_gain_250_db $trim_gain
    measure::figure ac_gain_250_db [dict get $trimmed gain250]
    measure::figure ac_test_gain_250_db $test_gain
    measure::figure trim_gain_error_db [expr {$trim_gain - $test_gain}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr $message
        exit 1
    }
}
