# =============================================================================
# post_runner.tcl    runs a post script on test data
# =============================================================================

# Runs the post script named by the caller's global post in folder, as
# signoff would after a bench, and returns what it printed. A script that
# serves one bench takes no bench argument.
proc run_post {folder {bench ""} {vdd 1.2}} {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) $vdd
    if {$bench eq ""} {
        return [exec tclsh $::post 2>@1]
    }
    return [exec tclsh $::post $bench 2>@1]
}

# a figure printed as "name = value"
proc value {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}
