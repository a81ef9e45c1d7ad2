#!/usr/bin/env tclsh
# =============================================================================
# run_logic.tcl    Run one trim logic testbench in Icarus
# =============================================================================

# Usage: tclsh tb/run_logic.tcl TOP FIGURE
#   tclsh tb/run_logic.tcl maulband_trim_tb failures
#   tclsh tb/run_logic.tcl maulband_trim_reset_tb unknown_outputs

# The tests point LOGIC_BENCH_DIR and LOGIC_SIM_LIMIT_NS at their own benches.
# The limit is simulated time, about 13 times the length of the logic bench.
set bench_dir    tb
set sim_limit_ns 2000000
if {[info exists env(LOGIC_BENCH_DIR)]}    { set bench_dir    $env(LOGIC_BENCH_DIR) }
if {[info exists env(LOGIC_SIM_LIMIT_NS)]} { set sim_limit_ns $env(LOGIC_SIM_LIMIT_NS) }
if {![string is entier -strict $sim_limit_ns] || $sim_limit_ns <= 0} {
    puts stderr "run_logic: simulated time limit '$sim_limit_ns' is not a positive count of ns"
    exit 1
}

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
set image    $build_dir/$top.vvp
set log      $build_dir/$top.log
set watchdog $build_dir/run_logic_watchdog.sv
file delete -force $image $log

# A second root stops a bench that runs past the limit, so a hung bench
# fails after a fixed amount of simulated time.
set channel [open $watchdog w]
puts $channel "`timescale 1ns / 1ps
module run_logic_watchdog;
    initial begin
        #$sim_limit_ns;
        \$display(\"run_logic_watchdog: limit reached\");
        \$fatal(1);
    end
endmodule"
close $channel

# -----------------------------------------------------------------------------
# Compile
# -----------------------------------------------------------------------------

# The benches include their shared set-up from the bench folder, which is
# searched for includes but not compiled as a source of its own.
if {[catch {exec iverilog -g2012 -Wall -I $bench_dir -s $top -s run_logic_watchdog -o $image {*}$sources $watchdog 2>@1} output]} {
    puts stderr $output
    fail "iverilog could not compile $top"
}

# -----------------------------------------------------------------------------
# Simulate
# -----------------------------------------------------------------------------

set status [catch {exec vvp -n $image 2>@1} output options]
set channel [open $log w]
puts $channel $output
close $channel

if {[string match "*run_logic_watchdog: limit reached*" $output]} {
    fail "$top ran past $sim_limit_ns ns of simulated time, see $log"
}
if {$status} {
    set code [lindex [dict get $options -errorcode] 0]
    if {$code eq "CHILDSTATUS"} {
        fail "vvp exited with status [lindex [dict get $options -errorcode] 2], see $log"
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
