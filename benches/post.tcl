# =============================================================================
# post.tcl    figures of the plain testbenches from their data
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]

# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

namespace eval post {}

proc post::dc {} {
    set data [measure::read_wrdata dc.txt]
    set t [measure::column $data time]
    set t1 [lindex $t end]
    set t0 [expr {$t1 - 100e-9}]
    foreach {name vector} {outp v(outp) outn v(outn) inp v(inp) inn v(inn) fp v(xdut.fp) fn v(xdut.fn)} {
        set $name [measure::mean $t [measure::column $data $vector] $t0 $t1]
    }
    measure::figure offset_mv [expr {1e3 * ($outp - $outn)}]
    measure::figure cm_shift_mv [expr {1e3 * (($fp + $fn) - ($inp + $inn)) / 2}]
    measure::figure out_cm_mv [expr {1e3 * ($outp + $outn) / 2}]
}

proc post::power {} {
    set data [measure::read_wrdata power.txt]
    set t [measure::column $data time]
    set current [measure::mean $t [measure::column $data i(vdd)] 200e-9 400e-9]
    measure::figure idd_ma [expr {-1e3 * $current}]
    measure::figure pwr_mw [expr {-1e3 * $current * $::env(SIGNOFF_VDD)}]
}

# Last microsecond, the logic's share through its own 0 V source. The code
# outputs must stay within 10% of a rail for the whole window.
proc post::pd {} {
    set data [measure::read_wrdata pd.txt]
    set t [measure::column $data time]
    set t1 [lindex $t end]
    set t0 [expr {$t1 - 1e-6}]
    set total [expr {-[measure::mean $t [measure::column $data i(vdd)] $t0 $t1]}]
    set logic [measure::mean $t [measure::column $data i(vlogic)] $t0 $t1]

    set vdd $::env(SIGNOFF_VDD)
    set code 0
    foreach bit {0 1 2 3} {
        lassign [measure::extremes $t [measure::column $data v(cap$bit)] $t0 $t1] high low
        if {$high < 0.1 * $vdd && $low > -0.1 * $vdd} {
            continue
        }
        if {$low > 0.9 * $vdd && $high < 1.1 * $vdd} {
            incr code [expr {1 << $bit}]
            continue
        }
        error "post: cap$bit spans $low to $high V, not a clean level"
    }

    measure::figure idd_ua [expr {1e6 * $total}]
    measure::figure idd_logic_ua [expr {1e6 * $logic}]
    measure::figure idd_analog_ua [expr {1e6 * ($total - $logic)}]
    measure::figure held_code $code
}

# 20 mV step at 300 ns, settling to 1% of the output step
proc post::step {} {
    set data [measure::read_wrdata step.txt]
    set t [measure::column $data time]
    set y [measure::difference $data v(outp) v(outn)]
    set t1 [lindex $t end]
    set before [measure::mean $t $y 250e-9 300e-9]
    set after [measure::mean $t $y [expr {$t1 - 20e-9}] $t1]
    set size [expr {abs($after - $before)}]
    if {$size < 1e-3} {
        error "post: output step of [expr {$size * 1e3}] mV, the filter did not pass the step"
    }
    measure::figure settle_ns [expr {1e9 * [measure::settle_time $t $y $after [expr {0.01 * $size}] 300e-9]}]
    measure::figure step_gain [expr {$size / 20e-3}]
}

# 25 MHz tone, enable edge at 100 ns, within 0.5 dB (5.9%) of the settled tone
proc post::wake {} {
    set data [measure::read_wrdata wake.txt]
    set t [measure::column $data time]
    set y [measure::difference $data v(outp) v(outn)]
    lassign [measure::wake_time $t $y 25e6 100e-9] wake amplitude
    measure::figure wake_ns [expr {1e9 * $wake}]
    measure::figure wake_amplitude_mv [expr {1e3 * $amplitude}]
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

if {$argc != 1 || [info procs post::[lindex $argv 0]] eq {}} {
    puts stderr "usage: tclsh post.tcl dc|power|pd|step|wake"
    exit 2
}
if {[info exists env(SIGNOFF_DIR)]} {
    cd $env(SIGNOFF_DIR)
}
if {[catch {post::[lindex $argv 0]} message]} {
    puts stderr $message
    exit 1
}
