# =============================================================================
# card.tcl    parameter files and .model cards of the filter model
# =============================================================================

namespace eval card {
    variable names {
        f0n_0 f0n_15 qn_0 qn_15 fzn_0 fzn_15 dzn_0 dzn_15 kn_0 kn_15
        f0p_0 f0p_15 qp_0 qp_15 fzp_0 fzp_15 dzp_0 dzp_15 kp_0 kp_15
        gain_buffer k3_0 k3_15 vcm_out tau_wake idd_active idd_down
    }
}

# a finite decimal number; nan, inf and hexadecimal are refused
proc card::number {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase 0x* $value]
        && $value == $value && abs($value) != Inf}]
}

# one "name value" line per fitted parameter, every name present once; the
# values are checked before the file is opened
proc card::write {file params} {
    variable names
    foreach name $names {
        if {![dict exists $params $name]} {
            error "card: no value for $name"
        }
        if {![number [dict get $params $name]]} {
            error "card: $name is not a finite number: [dict get $params $name]"
        }
    }
    set channel [open $file w]
    foreach name $names {
        puts $channel [format "%-12s %.8g" $name [dict get $params $name]]
    }
    close $channel
}

proc card::read {file} {
    variable names
    if {![file exists $file]} {
        error "card: no parameter file $file"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel
    set params [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        lassign $words name value
        if {[llength $words] != 2 || $name ni $names || ![number $value]} {
            error "card: $file line $number is not a known name and a finite number: $line"
        }
        if {[dict exists $params $name]} {
            error "card: $file gives $name twice"
        }
        dict set params $name $value
    }
    foreach name $names {
        if {![dict exists $params $name]} {
            error "card: $file has no value for $name"
        }
    }
    return $params
}

# .model card of the OSDI module maulband; extra overrides fitted values or
# adds parameters that are not fitted (cap_scale, trip_db)
proc card::model {name params {extra {}}} {
    variable names
    set text ".model $name maulband"
    foreach key $names {
        set value [expr {[dict exists $extra $key] ? [dict get $extra $key] : [dict get $params $key]}]
        append text "\n+ $key=[format %.8g $value]"
    }
    dict for {key value} $extra {
        if {$key ni $names} {
            append text "\n+ $key=[format %.8g $value]"
        }
    }
    return $text
}
