# =============================================================================
# test_headroom.tcl    known answers for the saturation margins
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches headroom.tcl]

# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

set netlist {
* a cell with an array below it
.subckt cell in out s0 vdd vss
XM1  x in out vss sg13_lv_nmos w=10u l=0.3u ng=2   ; follower
XM2  out x vdd
+ vdd sg13_lv_pmos w=20u l=0.13u
XD1  vss vss vss vss sg13_lv_nmos w=1u l=0.3u
XA   out vss s0 vss array
XR   x vss vss rppd w=1u l=10u b=0
.ends cell
.subckt array top bot s vss
XC   top b cap_cmim w=5u l=5u
XS   b s bot vss sg13_lv_nmos w=2u l=0.13u
.ends array
}

test devices-found {every MOS below an instance, with its block, name and nets} -body {
    devices [subcircuits $netlist] cell xdut.xone cell
} -result {{n.xdut.xone.xm1.nsg13_lv_nmos cell xm1 {x in out vss}} {n.xdut.xone.xm2.nsg13_lv_pmos cell xm2 {out x vdd vdd}} {n.xdut.xone.xd1.nsg13_lv_nmos cell xd1 {vss vss vss vss}} {n.xdut.xone.xa.xs.nsg13_lv_nmos cell xs {b s bot vss}}}

test devices-missing-cell {an unknown cell fails} -body {
    devices [subcircuits $netlist] nothing xdut.xone nothing
} -returnCodes error -match glob -result {*nothing*}

test excused-switch {a gate on an array line is a switch} -body {
    excused cell xs {b s0 bot vss}
} -result {array switch, on in triode or off}

test excused-dummy {a device on one net is a dummy} -body {
    excused cell xd1 {vss vss vss vss}
} -result {dummy, every terminal on one net}

test excused-named {a named device carries its reason} -body {
    excused bias xm6 {start core_n vss vss}
} -match glob -result {start-up sense*}

test excused-none {a follower is judged} -body {
    excused cell xm1 {x in out vss}
} -result {}

# -----------------------------------------------------------------------------
# Margins
# -----------------------------------------------------------------------------

set log {
@n.a.xm1.nsg13_lv_nmos[ids] = 2.000000e-04
@n.a.xm1.nsg13_lv_nmos[vds] = 3.000000e-01
@n.a.xm1.nsg13_lv_nmos[vdss] = 1.500000e-01
@n.a.xm2.nsg13_lv_pmos[ids] = 2.000000e-04
@n.a.xm2.nsg13_lv_pmos[vds] = 2.000000e-01
@n.a.xm2.nsg13_lv_pmos[vdss] = 1.200000e-01
@n.a.xs.nsg13_lv_nmos[ids] = 0.000000e+00
@n.a.xs.nsg13_lv_nmos[vds] = 0.000000e+00
@n.a.xs.nsg13_lv_nmos[vdss] = 3.000000e-01
}

proc margin_case {order} {
    set devices {}
    foreach name $order {
        lappend devices [list n.a.$name.n[expr {$name eq "xm2" ? "sg13_lv_pmos" : "sg13_lv_nmos"}] cell $name \
            [expr {$name eq "xs" ? {b s0 bot vss} : {d g s vss}}]]
    }
    set channel [file tempfile name]
    set least [margins $devices [printed $::log] $channel]
    close $channel
    file delete $name
    return [format %.1f [dict get $least cell]]
}

test margins-least {the least margin of judged devices, switch left out} -body {
    margin_case {xm1 xm2 xs}
} -result 80.0

test margins-order {the same least in the other order} -body {
    margin_case {xs xm2 xm1}
} -result 80.0

test margins-missing {a device with no printed operating point fails} -body {
    set channel [file tempfile name]
    margins {{n.a.xm9.nsg13_lv_nmos cell xm9 {d g s vss}}} [printed $::log] $channel
} -returnCodes error -match glob -result {*no operating point*}

test printed-garbled {a garbled value fails} -body {
    printed "@n.a.xm1.nsg13_lv_nmos\[vds\] = nan\n"
} -returnCodes error -match glob -result {*reads 'nan'*}

test printed-negative {a PMOS printed negative reads its magnitude} -body {
    set channel [file tempfile name]
    set least [margins {{n.b.xm2.nsg13_lv_pmos cell xm2 {d g s vdd}}} \
        [printed "@n.b.xm2.nsg13_lv_pmos\[ids\] = -1e-4\n@n.b.xm2.nsg13_lv_pmos\[vds\] = -0.25\n@n.b.xm2.nsg13_lv_pmos\[vdss\] = -0.1\n"] $channel]
    format %.1f [dict get $least cell]
} -result 150.0

cleanupTests
