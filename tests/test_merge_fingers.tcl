# =============================================================================
# test_merge_fingers.tcl    known answers for the finger merger
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. layout merge_fingers.tcl]

proc merged {case} {
    set channel [open [file join $::here cases $case] r]
    set text [read $channel]
    close $channel
    return [merge::netlist $text]
}

proc device_line {text drain} {
    foreach line [split $text \n] {
        if {[string match "XM*" $line] && [lindex $line 1] eq $drain} {
            return $line
        }
    }
    error "no merged device with drain $drain"
}

# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

test fingers-merged {two fingers of 1 um between a and vss, drawn either way round, become ng=2} -body {
    set line [device_line [merged extracted_fingers.spice] a]
    list [lrange $line 1 5] [regexp -inline {ng=\S+} $line] [lindex [regexp -inline {w=\S+} $line] 0]
} -result {{a g vss vss sg13_lv_nmos} ng=2 w=2u}

test areas-by-net {areas and perimeters add up at each net, whichever side a finger named it} -body {
    set line [device_line [merged extracted_fingers.spice] a]
    list [regexp -inline {ad=\S+} $line] [regexp -inline {as=\S+} $line] \
        [regexp -inline {pd=\S+} $line] [regexp -inline {ps=\S+} $line]
} -result {ad=0.38p as=0.55p pd=2.76u ps=3.5u}

test width-kept-apart {a finger of another width stays a device of its own} -body {
    set line [device_line [merged extracted_fingers.spice] b]
    list [regexp -inline {ng=\S+} $line] [lindex [regexp -inline {w=\S+} $line] 0] [regexp -inline {l=\S+} $line]
} -result {ng=1 w=2u l=0.5u}

test shorted-dummies {shorted dummies keep their whole area on their one net} -body {
    set line [device_line [merged extracted_fingers.spice] vss]
    list [regexp -inline {ng=\S+} $line] [regexp -inline {ad=\S+} $line] [regexp -inline {as=\S+} $line]
} -result {ng=2 ad=0.6p as=0.6p}

test other-lines-kept {capacitors, wires and the subcircuit lines are kept as they are} -body {
    set text [merged extracted_fingers.spice]
    list [regexp -line {^X5 a b cap_cmim l=5u w=5u$} $text] [regexp -line {^Cw0 a b 1.5e-16$} $text] \
        [regexp -line {^\.subckt pair a b g vdd vss$} $text] [regexp -line {^\.ends$} $text] \
        [regexp -all -line {^XM} $text]
} -result {1 1 1 1 3}

# -----------------------------------------------------------------------------
# Garbled input
# -----------------------------------------------------------------------------

test missing-area {a finger without its source area fails} -body {
    merged extracted_garbled.spice
} -returnCodes error -match glob -result {*has no as*}

test bad-number {a width that is not a number fails} -body {
    merge::netlist "X0 a g vss vss sg13_lv_nmos ad=0.19p pd=1u as=0.19p ps=1u w=1x l=0.5u"
} -returnCodes error -match glob -result {*'1x' is not a number*}

test already-merged {a device that already has fingers fails} -body {
    merge::netlist "X0 a g vss vss sg13_lv_nmos ng=4 ad=0.19p pd=1u as=0.19p ps=1u w=4u l=0.5u"
} -returnCodes error -match glob -result {*already has 4 fingers*}

test not-a-parameter {a word that is not name=value fails} -body {
    merge::netlist "X0 a g vss vss sg13_lv_nmos ad=0.19p pd=1u as=0.19p ps=1u w=1u l=0.5u junk"
} -returnCodes error -match glob -result {*'junk' is not name=value*}

cleanupTests
