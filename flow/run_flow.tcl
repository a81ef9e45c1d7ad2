#!/usr/bin/env tclsh
# =============================================================================
# run_flow.tcl    Trim logic through OpenROAD, timed at two corners
# =============================================================================

set root       [file normalize [file join [file dirname [info script]] ..]]
set work       [file join $root build flow]
set config     [file join $root flow config.mk]
set sdc        [file join $root flow constraint.sdc]
set netlist    [file join $work maulband_trim.final.v]
set derate_pct 5

proc fail {message} {
    puts stderr "run_flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} { fail "missing $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The last match of a pattern in a log, as a list of its groups
proc last_match {path pattern} {
    set found {}
    foreach line [split [read_text $path] "\n"] {
        set groups [regexp -inline -- $pattern $line]
        if {[llength $groups]} { set found [lrange $groups 1 end] }
    }
    if {![llength $found]} { fail "no line matching '$pattern' in $path" }
    return $found
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

proc route_violations {route_log} {
    set drc_count [last_match $route_log {Number of violations = (\d+)\.}]
    set antenna_count [last_match $route_log {ANT-0002\] Found (\d+) net violations}]
    return [expr {$drc_count + $antenna_count}]
}

# Unannotated drivers that the session also reports as outputs with no net,
# such as the dummy loads that clock tree synthesis hangs on a clock net.
# They drive no wire, so they can have no parasitics. Any other unannotated
# driver is left out, so that it still counts against the total.
proc floating_drivers {log} {
    set lines [split [read_text $log] "\n"]
    set floating {}
    foreach line $lines {
        if {[regexp {^floating output (\S+)$} $line -> pin]} { lappend floating $pin }
    }
    set listed {}
    set inside 0
    foreach line $lines {
        if {[regexp {^Found \d+ unannotated drivers} $line]} { set inside 1; set listed {}; continue }
        if {$inside && [regexp {^ (\S+)$} $line -> pin]} { lappend listed $pin; continue }
        set inside 0
    }
    set excused {}
    foreach pin $listed {
        if {$pin in $floating} { lappend excused $pin }
    }
    return $excused
}

# Slacks and applied derate of one corner, from its session log and the SDC
# the session wrote back
proc corner_timing {corner log copy} {
    set unannotated [last_match $log {^Found (\d+) unannotated drivers}]
    if {$unannotated != [llength [floating_drivers $log]]} {
        fail "$unannotated drivers without parasitics at $corner"
    }

    foreach check {setup hold} {
        set slack [last_match $log "^worst $check (\\S+)\$"]
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            fail "no constrained $check path at $corner"
        }
        dict set timing $check $slack
    }

    # Read the derates back from the session, where a type flag that is
    # missing stands for both cells and nets.
    set derates {}
    foreach line [split [read_text $copy] "\n"] {
        if {![string match "set_timing_derate *" $line]} continue
        if {![string is double -strict [lindex $line end]]} continue
        set types {}
        foreach flag {-cell_delay -net_delay} {
            if {$flag in $line} { lappend types $flag }
        }
        if {![llength $types]} { set types {-cell_delay -net_delay} }
        foreach side {-early -late} {
            if {$side ni $line} continue
            foreach type $types { dict set derates $type $side [lindex $line end] }
        }
    }
    set applied_pct {}
    foreach type {-cell_delay -net_delay} {
        foreach side {-early -late} {
            if {![dict exists $derates $type $side]} {
                fail "no $side $type derate at $corner"
            }
        }
        set applied [expr {min(1.0 - [dict get $derates $type -early],
                               [dict get $derates $type -late] - 1.0)}]
        lappend applied_pct [expr {100.0 * $applied}]
    }
    dict set timing derate_pct [tcl::mathfunc::min {*}$applied_pct]
    return $timing
}

proc print_figures {violations timing netlist} {
    if {![file exists $netlist]} { fail "missing $netlist" }

    puts "router_violations = $violations"
    foreach check {setup hold} {
        foreach corner {slow fast} {
            puts [format "%s_slack_%s_ns = %.3f" $check $corner [dict get $timing $corner $check]]
        }
    }
    set applied_pct {}
    foreach corner {slow fast} { lappend applied_pct [dict get $timing $corner derate_pct] }
    puts [format "derate_pct = %.3g" [tcl::mathfunc::min {*}$applied_pct]]
}

# The tests read the files of a finished flow this way, without any tool.
if {[lindex $argv 0] eq "--figures-only"} {
    if {[llength $argv] != 3} {
        fail "usage: tclsh flow/run_flow.tcl --figures-only WORKDIR ROUTE_LOG"
    }
    lassign $argv - work route_log
    set violations [route_violations $route_log]
    foreach corner {slow fast} {
        set log  [file join $work sta_$corner.log]
        set copy [file join $work sta_$corner.sdc]
        dict set timing $corner [corner_timing $corner $log $copy]
    }
    print_figures $violations $timing [file join $work maulband_trim.final.v]
    exit 0
}
if {[llength $argv]} {
    fail "usage: tclsh flow/run_flow.tcl ?--figures-only WORKDIR ROUTE_LOG?"
}

# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------

if {![info exists env(FLOW_HOME)]} { fail "FLOW_HOME is not set" }

# Yosys's abc hangs with a long TMPDIR.
set env(TMPDIR) /tmp
file mkdir $work
cd $work

set make [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2]

proc flow_variable {name} {
    if {[catch {exec {*}$::make -s print-$name 2>@1} output]} { fail $output }
    if {![regexp "(?n)^$name: (.*)\$" $output -> value]} {
        fail "flow did not print $name"
    }
    return [string trim $value]
}

set results [flow_variable RESULTS_DIR]
set logs    [flow_variable LOG_DIR]
set fill    [flow_variable FILL_CELLS]
set libs    [dict create slow [flow_variable SLOW_LIB_FILES] \
                             fast [flow_variable FAST_LIB_FILES]]

set flow_log [file join $work flow.log]
set start [clock seconds]
if {[catch {exec {*}$make clean_all >& $flow_log}]} {
    fail "clean_all failed, see $flow_log"
}
if {[catch {exec {*}$make >>& $flow_log}]} {
    puts stderr [exec tail -n 30 $flow_log]
    fail "flow failed, see $flow_log"
}
puts stderr "run_flow: flow took [expr {[clock seconds] - $start}] s"

# -----------------------------------------------------------------------------
# Routing violations
# -----------------------------------------------------------------------------

set violations [route_violations [file join $logs 5_2_route.log]]

# -----------------------------------------------------------------------------
# Timing at each corner
# -----------------------------------------------------------------------------

set odb  [file join $results 6_final.odb]
set spef [file join $results 6_final.spef]
foreach path [list $odb $spef] {
    if {![file exists $path]} { fail "missing $path" }
}

# Each corner gets a session of its own, so that no clock latency of one
# corner leaks into the other.
set early [expr {1.0 - $derate_pct / 100.0}]
set late  [expr {1.0 + $derate_pct / 100.0}]
foreach corner {slow fast} {
    set script [file join $work sta_$corner.tcl]
    set log    [file join $work sta_$corner.log]
    set copy   [file join $work sta_$corner.sdc]
    set channel [open $script w]
    foreach lib [dict get $libs $corner] {
        puts $channel [list read_liberty $lib]
    }
    puts $channel [list read_db $odb]
    puts $channel [list read_sdc $sdc]
    puts $channel {set_propagated_clock [all_clocks]}
    puts $channel [list read_spef $spef]
    foreach type {-cell_delay -net_delay} {
        puts $channel [list set_timing_derate -early $type $early]
        puts $channel [list set_timing_derate -late $type $late]
    }
    puts $channel {report_parasitic_annotation -report_unannotated}
    # an unconnected pin's net reads NULL, not an empty list
    puts $channel {foreach pin [get_pins -hierarchical *] {
        if {[get_property $pin direction] eq "output" && [$pin net] eq "NULL"} {
            puts "floating output [get_full_name $pin]"
        }
    }}
    puts $channel {check_setup -verbose}
    puts $channel {puts "worst setup [worst_slack -max]"}
    puts $channel {puts "worst hold [worst_slack -min]"}
    puts $channel {report_checks -path_delay max -digits 3}
    puts $channel {report_checks -path_delay min -digits 3}
    puts $channel [list write_sdc $copy]
    if {$corner eq "slow"} {
        puts $channel [list write_verilog -include_pwr_gnd -remove_cells $fill $netlist]
    }
    close $channel

    file delete $copy
    if {[catch {exec openroad -no_init -no_splash -exit $script >& $log}]} {
        fail "timing at $corner failed, see $log"
    }

    dict set timing $corner [corner_timing $corner $log $copy]
}

print_figures $violations $timing $netlist
