# =============================================================================
# headroom.tcl    saturation margin of every device, per block
# =============================================================================

set here [file dirname [file normalize [info script]]]
set bench headroom
source [file join $here chain.tcl]

# -----------------------------------------------------------------------------
# Devices that are not meant to be saturated
# -----------------------------------------------------------------------------

# Blocks judged in each mode. The code driver is logic and is not judged.
# The detector works only on the tester, so test mode is judged at 27 C and
# 1.2 V on the corner's process and passives, as the trim runs.
set modes {
    normal {test 0 production 0 blocks {bias ssf_n ssf_p buffer}}
    test   {test 1 production 1 blocks {rectifier comparator}}
}

# A device whose gate sits on one of these nets of its own cell is a switch.
set switch_gates {
    {s0 s1 s2 s3 sb0 sb1 sb2 sb3}  "array switch, on in triode or off"
    {en enb test testb}            "power-down or test-mode switch, header or clamp"
}

# Devices named by cell and instance, each with its reason.
set named {
    {comparator xm[678]}  "decision stage, rests at a rail once the comparator has decided"
    {comparator xmb*}     "output inverter, logic"
    {bias xm6}            "start-up sense, pulls the start node to vss in triode once the core runs"
    {bias xm20}           "slew-boost replica, its output rests at vss at the operating point"
    {bias xm25}           "slew-boost replica, its output rests at vdd at the operating point"
    {ssf_p xm11[bc]}      "lower two devices of the replica sink stack, one long device in three parts"
    {ssf_p xm13*}         "sink gate replica, the cascode's drain sits on the lower gate, below saturation at ff_hot"
}

# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

# Subcircuits of a SPICE text: name -> {ports lines}, continuation lines joined.
proc subcircuits {text} {
    set text [regsub -all {\n\+} $text " "]
    set result [dict create]
    set current ""
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [lindex [split $line ";"] 0]]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [string tolower [lindex $words 1]]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} {
                    lappend ports [string tolower $word]
                }
            }
            dict set result $current [list $ports {}]
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne ""} {
            set entry [dict get $result $current]
            dict set result $current [list [lindex $entry 0] [concat [lindex $entry 1] [list [string tolower $words]]]]
        }
    }
    return $result
}

# The MOS devices under an instance of cell: a list of {path block name nets},
# where path is the device's name in the simulator, block the cell of the
# top-level instance it belongs to, and nets its drain, gate, source and bulk
# in its own subcircuit.
proc devices {subcircuits cell path block} {
    set result {}
    foreach words [lindex [dict get $subcircuits $cell] 1] {
        set name [lindex $words 0]
        if {[string index $name 0] ne "x"} {
            continue
        }
        set nets {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend nets $word
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        if {$model in {sg13_lv_nmos sg13_lv_pmos}} {
            lappend result [list n.$path.$name.n$model $block $name [lrange $nets 0 3]]
        } elseif {[dict exists $subcircuits $model]} {
            lappend result {*}[devices $subcircuits $model $path.$name $block]
        }
    }
    return $result
}

# The reason a device is not judged, or "" for a device meant to be saturated.
proc excused {block name nets} {
    global switch_gates named
    lassign $nets drain gate source
    if {$drain eq $gate && $gate eq $source} {
        return "dummy, every terminal on one net"
    }
    foreach {key reason} $named {
        if {[string match [lindex $key 0] $block] && [string match [lindex $key 1] $name]} {
            return $reason
        }
    }
    foreach {nets reason} $switch_gates {
        if {$gate in $nets} {
            return $reason
        }
    }
    return ""
}

# -----------------------------------------------------------------------------
# Operating point
# -----------------------------------------------------------------------------

proc op_deck {mode devices} {
    global modes
    set test [dict get $modes $mode test]
    set lines "[deck_head "headroom: operating point, $mode mode, code 8" [dict get $modes $mode production]]
Vsp    sp 0 0.8
Vsn    sn 0 0.8
Ven    en_s   0 {vdd}
Vtest  test_s 0 [expr {$test ? "{vdd}" : "0"}]
[code_sources 8]
.control
op
"
    foreach device $devices {
        set path [lindex $device 0]
        append lines "print @$path\[ids\] @$path\[vds\] @$path\[vdss\]\n"
    }
    append lines ".endc\n.end"
    return $lines
}

# Values printed as "@path[name] = number" in a log.
proc printed {log} {
    set values [dict create]
    foreach {all path name value} [regexp -all -inline -line {^@(\S+)\[(\w+)\] = (\S+)$} $log] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "headroom: $path $name reads '$value'"
        }
        dict set values $path $name $value
    }
    return $values
}

# Least vds - vdsat of the devices of each block that are meant to be
# saturated, in mV, with every device's line written to report.
proc margins {devices values report} {
    set least [dict create]
    foreach device $devices {
        lassign $device path block name nets
        if {![dict exists $values $path vds] || ![dict exists $values $path vdss]} {
            error "headroom: no operating point of $path"
        }
        set vds [expr {abs([dict get $values $path vds])}]
        set vdsat [expr {abs([dict get $values $path vdss])}]
        set ids [dict get $values $path ids]
        set margin [expr {1e3 * ($vds - $vdsat)}]
        set reason [excused $block $name $nets]
        puts $report [format "%-10s %-44s %9.2f uA %8.1f mV  %s" $block [join [lrange [split $path .] 2 end-1] .] \
            [expr {1e6 * $ids}] $margin \
            [expr {$reason eq "" ? "" : "not judged: $reason"}]]
        if {$reason ne ""} {
            continue
        }
        if {![dict exists $least $block] || $margin < [dict get $least $block]} {
            dict set least $block $margin
        }
    }
    return $least
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc headroom_main {} {
    global env root modes
    require_signoff headroom {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
    set text ""
    foreach file [list $env(SIGNOFF_NETLIST) [file join $root cells maulband.sp]] {
        set channel [open $file r]
        append text [read $channel] "\n"
        close $channel
    }
    set subcircuits [subcircuits $text]
    cd $env(SIGNOFF_DIR)
    spiceinit

    set report [open headroom.txt w]
    set overall Inf
    dict for {mode setting} $modes {
        set devices {}
        foreach words [lindex [dict get $subcircuits maulband] 1] {
            set cell [lindex $words end]
            if {$cell in [dict get $setting blocks]} {
                lappend devices {*}[devices $subcircuits $cell xdut.[lindex $words 0] $cell]
            }
        }
        run_deck op_$mode [op_deck $mode $devices]
        set channel [open op_$mode.log r]
        set log [read $channel]
        close $channel
        set least [margins $devices [printed $log] $report]
        foreach block [dict get $setting blocks] {
            if {![dict exists $least $block]} {
                error "headroom: no judged device in $block"
            }
            measure::figure headroom_${block}_mv [dict get $least $block]
            set overall [expr {min($overall, [dict get $least $block])}]
        }
    }
    close $report
    measure::figure headroom_mv $overall
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch headroom_main message]} {
        puts stderr $message
        exit 1
    }
}
