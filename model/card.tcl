# =============================================================================
# card.tcl    parameter files and .model cards of the filter model
# =============================================================================

namespace eval card {
    variable names {
        f0n_0 f0n_15 qn_0 qn_15 fzn_0 fzn_15 dzn_0 dzn_15 kn_0 kn_15
        f0p_0 f0p_15 qp_0 qp_15 fzp_0 fzp_15 dzp_0 dzp_15 kp_0 kp_15
        gain_buffer k3 vcm_out tau_wake idd_active idd_down
    }
}

# one "name value" line per fitted parameter, every name present once
proc card::write {file params} {
    variable names
    set channel [open $file w]
    foreach name $names {
        if {![dict exists $params $name]} {
            close $channel
            error "card: no value for $name"
        }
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
    set params [dict create]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || [lindex $line 0] ni $names
            || ![string is double -strict [lindex $line 1]]} {
            close $channel
            error "card: $file line $number is not a known name and a number: $line"
        }
        if {[dict exists $params [lindex $line 0]]} {
            close $channel
            error "card: $file gives [lindex $line 0] twice"
        }
        dict set params [lindex $line 0] [lindex $line 1]
    }
    close $channel
    foreach name $names {
        if {![dict exists $params $name]} {
            error "card: $file has no value for $name"
        }
    }
    return $params
}

# .model card of the OSDI module maulband; extra adds or overrides
# parameters that are not fitted (cap_scale, trip_db)
proc card::model {name params {extra {}}} {
    variable names
    set text ".model $name maulband"
    foreach key [concat $names [dict keys $extra]] {
        if {[dict exists $extra $key]} {
            set value [dict get $extra $key]
        } else {
            set value [dict get $params $key]
        }
        append text "\n+ $key=[format %.8g $value]"
    }
    return $text
}
