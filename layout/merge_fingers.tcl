# =============================================================================
# merge_fingers.tcl    parallel MOS fingers of an extraction as one device
# =============================================================================

# Magic writes every finger of a transistor as a device of its own, and the
# PSP evaluation of about 900 fingers made the chain's trim transient ten
# times slower than the schematic. Fingers with the same gate, bulk, length
# and finger width between the same two nets are written as one device with
# ng fingers, the summed width, and the summed junction areas and
# perimeters at each of the two nets. Every other line is kept as it is.

namespace eval merge {}

proc merge::parameters {words} {
    set values [dict create]
    foreach word $words {
        if {![regexp {^([a-z_]+)=(\S+)$} $word -> name value]} {
            error "merge: parameter '$word' is not name=value"
        }
        dict set values $name $value
    }
    foreach name {w l ad as pd ps} {
        if {![dict exists $values $name]} {
            error "merge: a device has no $name"
        }
    }
    return $values
}

# SI value of a number with an optional unit prefix (1.5u, 0.19p)
proc merge::number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> mantissa prefix] && [string is double -strict $mantissa]} {
        return [expr {$mantissa * ($prefix eq "" ? 1.0 : [dict get $scale $prefix])}]
    }
    error "merge: '$text' is not a number"
}

proc merge::add {dictionary key value} {
    upvar $dictionary values
    if {![dict exists $values $key]} {
        dict set values $key 0.0
    }
    dict set values $key [expr {[dict get $values $key] + $value}]
}

proc merge::netlist {text} {
    set out {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match X* [lindex $words 0]] && [lindex $words 5] in {sg13_lv_nmos sg13_lv_pmos}} {
            lassign $words name drain gate source bulk model
            set values [parameters [lrange $words 6 end]]
            if {[dict exists $values ng] && [dict get $values ng] != 1} {
                error "merge: $name already has [dict get $values ng] fingers"
            }
            set width [number [dict get $values w]]
            set length [number [dict get $values l]]
            set pair [lsort [list $drain $source]]
            set key [list $model $gate $bulk $length $width {*}$pair [dict remove $values w l ad as pd ps]]
            if {![info exists group($key)]} {
                lappend out [list device $key]
                set group($key) [dict create count 0 area [dict create] perimeter [dict create]]
            }
            dict incr group($key) count
            foreach {net area perimeter} [list $drain ad pd $source as ps] {
                dict update group($key) area areas perimeter perimeters {
                    add areas $net [number [dict get $values $area]]
                    add perimeters $net [number [dict get $values $perimeter]]
                }
            }
        } else {
            lappend out [list line $line]
        }
    }
    set result {}
    set index 0
    foreach item $out {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend result $value
            continue
        }
        lassign $value model gate bulk length width first second extra
        set count [dict get $group($value) count]
        set areas [dict get $group($value) area]
        set perimeters [dict get $group($value) perimeter]
        # a shorted dummy has one net on both sides, which then holds both areas
        set share [expr {$first eq $second ? 0.5 : 1.0}]
        set line [format "XM%d %s %s %s %s %s ng=%d w=%.6gu l=%.6gu ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu" \
            $index $first $gate $second $bulk $model $count [expr {$count * $width * 1e6}] [expr {$length * 1e6}] \
            [expr {$share * [dict get $areas $first] * 1e12}] [expr {$share * [dict get $areas $second] * 1e12}] \
            [expr {$share * [dict get $perimeters $first] * 1e6}] [expr {$share * [dict get $perimeters $second] * 1e6}]]
        foreach {name parameter} $extra {
            append line " $name=$parameter"
        }
        lappend result $line
        incr index
    }
    return [join $result \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 2} {
        puts stderr "usage: tclsh layout/merge_fingers.tcl EXTRACTED MERGED"
        exit 2
    }
    lassign $argv input output
    if {[catch {
        set channel [open $input r]
        set text [read $channel]
        close $channel
        set merged [merge::netlist $text]
        set channel [open $output w]
        puts -nonewline $channel $merged
        close $channel
    } message]} {
        puts stderr $message
        exit 1
    }
}
