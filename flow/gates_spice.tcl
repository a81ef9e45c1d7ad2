# =============================================================================
# gates_spice.tcl    SPICE subcircuit of a Yosys gate netlist
# =============================================================================

namespace eval gates {
    variable supplies {VDD vdd VSS vss}
}

# -----------------------------------------------------------------------------
# Cell library
# -----------------------------------------------------------------------------

# Port order of every .subckt in a SPICE library, continuation lines joined
proc gates::cell_ports {text} {
    regsub -all {\n\+} $text { } text
    set ports [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string equal -nocase [lindex $words 0] .subckt]} {
            continue
        }
        if {[llength $words] < 2} {
            error "gates: .subckt without a name: '$line'"
        }
        set pins {}
        foreach word [lrange $words 2 end] {
            if {[string match -nocase params:* $word] || [string first = $word] >= 0} {
                break
            }
            lappend pins $word
        }
        dict set ports [lindex $words 1] $pins
    }
    if {[dict size $ports] == 0} {
        error "gates: the cell library holds no .subckt"
    }
    return $ports
}

# -----------------------------------------------------------------------------
# Verilog
# -----------------------------------------------------------------------------

# Tokens of the netlist as {line kind text}, comments dropped. An escaped
# identifier runs to the next white space and loses its backslash.
proc gates::tokens {text} {
    set tokens {}
    set number 0
    set comment 0
    foreach line [split $text \n] {
        incr number
        while {$line ne ""} {
            if {$comment} {
                set end [string first */ $line]
                if {$end < 0} {
                    set line ""
                } else {
                    set line [string range $line [expr {$end + 2}] end]
                    set comment 0
                }
                continue
            }
            set line [string trimleft $line]
            if {$line eq "" || [string match //* $line]} {
                break
            }
            if {[string match {/\**} $line]} {
                set comment 1
                set line [string range $line 2 end]
                continue
            }
            if {[regexp {^\\(\S+)(.*)$} $line -> token line]} {
                lappend tokens [list $number name $token]
            } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_$]*)(.*)$} $line -> token line]} {
                lappend tokens [list $number name $token]
            } elseif {[regexp {^([(),.;])(.*)$} $line -> token line]} {
                lappend tokens [list $number $token $token]
            } else {
                regexp {^(\S)(.*)$} $line -> token line
                lappend tokens [list $number other $token]
            }
        }
    }
    if {$comment} {
        error "gates: comment not closed at the end"
    }
    return $tokens
}

# Next token, which must be of the given kind
proc gates::take {kind} {
    upvar 1 tokens tokens position position
    lassign [lindex $tokens $position] number type value
    if {$type ne $kind} {
        if {$number eq ""} {
            error "gates: netlist ends where $kind is expected"
        }
        error "gates: line $number cannot be parsed at '$value', $kind expected"
    }
    incr position
    return $value
}

# One flat module: its name, ports with their directions, and its cells
proc gates::parse {text} {
    set tokens [tokens $text]
    set position 0
    set module {}
    set ports {}
    set directions [dict create]
    set instances {}

    while {$position < [llength $tokens]} {
        lassign [lindex $tokens $position] number type word
        incr position
        if {$type ne "name"} {
            error "gates: line $number cannot be parsed at '$word'"
        }
        switch -- $word {
            module {
                if {$module ne ""} {
                    error "gates: line $number starts a second module"
                }
                set module [take name]
                take (
                lappend ports [take name]
                while {[lindex $tokens $position 1] eq ","} {
                    incr position
                    lappend ports [take name]
                }
                take )
                take {;}
            }
            input - output {
                set name [take name]
                if {$name ni $ports} {
                    error "gates: line $number declares $name, which is not a port"
                }
                dict set directions $name $word
                take {;}
            }
            wire {
                take name
                take {;}
            }
            endmodule {
                if {$module eq ""} {
                    error "gates: line $number ends a module that was not started"
                }
                if {$position != [llength $tokens]} {
                    error "gates: more follows the end of the module on line $number"
                }
            }
            inout - assign - reg {
                error "gates: line $number holds '$word', which a gate netlist must not"
            }
            default {
                if {$module eq ""} {
                    error "gates: line $number holds a cell outside a module"
                }
                set instance [take name]
                set pins [dict create]
                take (
                while {[lindex $tokens $position 1] eq "."} {
                    incr position
                    set pin [take name]
                    take (
                    if {[lindex $tokens $position 1] eq ")"} {
                        error "gates: line $number leaves pin $pin of $instance open"
                    }
                    if {[dict exists $pins $pin]} {
                        error "gates: line $number connects pin $pin of $instance twice"
                    }
                    dict set pins $pin [take name]
                    take )
                    if {[lindex $tokens $position 1] ne ","} {
                        break
                    }
                    incr position
                }
                take )
                take {;}
                lappend instances [list $instance $word $pins]
            }
        }
    }
    if {$module eq "" || [lindex $tokens end 2] ne "endmodule"} {
        error "gates: no complete module in the netlist"
    }
    foreach port $ports {
        if {![dict exists $directions $port]} {
            error "gates: port $port has no direction"
        }
    }
    return [dict create module $module directions $directions instances $instances]
}

# -----------------------------------------------------------------------------
# SPICE
# -----------------------------------------------------------------------------

# Bus bits such as code[2] become code2. Every name must stay distinct in
# SPICE, which ignores case.
proc gates::node {name} {
    regsub -all {\[(\d+)\]} $name {\1} name
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

proc gates::claim {table name original} {
    upvar $table used
    set key [string tolower $name]
    if {[info exists used($key)] && $used($key) ne $original} {
        error "gates: $original and $used($key) are both $name in SPICE"
    }
    set used($key) $original
}

# The subcircuit takes its supplies first, then the inputs and the outputs,
# each sorted by name. The slang front end does not keep the order of the
# RTL ports, so the order is fixed here and not taken from the netlist.
proc gates::netlist {verilog library} {
    variable supplies
    set cells [cell_ports $library]
    set design [parse $verilog]
    set directions [dict get $design directions]

    array set nets {}
    foreach {pin net} $supplies {
        claim nets $net "supply $net"
    }
    foreach direction {input output} {
        set names {}
        foreach port [dict keys $directions] {
            if {[dict get $directions $port] eq $direction} {
                claim nets [node $port] $port
                lappend names [node $port]
            }
        }
        lappend order {*}[lsort -dictionary $names]
    }
    set lines [list ".subckt [dict get $design module] [join [dict values $supplies]] [join $order]"]

    array set devices {}
    foreach item [dict get $design instances] {
        lassign $item instance cell pins
        if {![dict exists $cells $cell]} {
            error "gates: $instance is a $cell, which the cell library does not hold"
        }
        set line "X[node $instance]"
        claim devices $line $instance
        foreach port [dict get $cells $cell] {
            if {[dict exists $pins $port]} {
                set net [dict get $pins $port]
                claim nets [node $net] $net
                append line " [node $net]"
                dict unset pins $port
            } elseif {[dict exists $supplies $port]} {
                append line " [dict get $supplies $port]"
            } else {
                error "gates: $instance leaves pin $port of $cell unconnected"
            }
        }
        if {[dict size $pins]} {
            error "gates: $instance connects [join [dict keys $pins] {, }], which $cell does not have"
        }
        lappend lines "$line $cell"
    }
    if {[llength $lines] == 1} {
        error "gates: the module holds no cell"
    }
    lappend lines ".ends [dict get $design module]"
    return [join $lines \n]
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc gates::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 3} {
        puts stderr "usage: tclsh flow/gates_spice.tcl GATES.v CELLS.spice OUT.spice"
        exit 2
    }
    lassign $argv verilog library output
    if {[catch {
        set text [gates::netlist [gates::read_file $verilog] [gates::read_file $library]]
        set channel [open $output.tmp w]
        puts $channel "* [file tail $output]    [file tail $verilog] with the ports of [file tail $library]"
        puts $channel $text
        close $channel
        file rename -force $output.tmp $output
    } message]} {
        file delete $output.tmp
        puts stderr $message
        exit 1
    }
}
