#!/usr/bin/env tclsh
# =============================================================================
# run_logic.tcl    Run one trim logic testbench in Icarus
# =============================================================================

# Usage: tclsh tb/run_logic.tcl TOP FIGURE
#   tclsh tb/run_logic.tcl maulband_trim_tb failures
#   tclsh tb/run_logic.tcl maulband_trim_reset_tb unknown_outputs

# The tests point LOGIC_BENCH_DIR and LOGIC_TIME_LIMIT at their own benches.
set bench_dir  tb
set time_limit 300
if {[info exists env(LOGIC_BENCH_DIR)]} { set bench_dir  $env(LOGIC_BENCH_DIR) }
if {[info exists env(LOGIC_TIME_LIMIT)]} { set time_limit $env(LOGIC_TIME_LIMIT) }

proc fail {message} {
    puts stderr "run_logic: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh tb/run_logic.tcl TOP FIGURE"
}
lassign $argv top figure

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set sources [list [file join $bench_dir $top.sv] rtl/maulband_trim.sv]
foreach source $sources {
    if {![file readable $source]} {
        fail "missing source $source"
    }
}

set build_dir build/logic
file mkdir $build_dir
set image $build_dir/$top.vvp
set log   $build_dir/$top.log
file delete -force $image $log

# -----------------------------------------------------------------------------
# Compile
# -----------------------------------------------------------------------------

if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$sources 2>@1} output]} {
    puts stderr $output
    fail "iverilog could not compile $top"
}

# -----------------------------------------------------------------------------
# Simulate
# -----------------------------------------------------------------------------

# vvp runs under timeout, so a hung bench ends as exit status 124.
set status [catch {exec timeout $time_limit vvp -n $image 2>@1} output options]
set channel [open $log w]
puts $channel $output
close $channel

if {$status} {
    set code [lindex [dict get $options -errorcode] 0]
    if {$code eq "CHILDSTATUS"} {
        set exit_status [lindex [dict get $options -errorcode] 2]
        if {$exit_status == 124} {
            fail "$top timed out after $time_limit s, see $log"
        }
        fail "vvp exited with status $exit_status, see $log"
    }
    fail "vvp could not run: $output"
}

# -----------------------------------------------------------------------------
# Figure
# -----------------------------------------------------------------------------

set values {}
foreach line [split $output \n] {
    if {![string match "$figure =*" $line]} {
        continue
    }
    if {![regexp "^$figure = (\[0-9\]+)\$" [string trimright $line] -> value]} {
        fail "garbled figure line '$line', see $log"
    }
    lappend values $value
}

if {[llength $values] != 1} {
    fail "expected one '$figure' line from $top, found [llength $values], see $log"
}
puts "$figure = [lindex $values 0]"
