# =============================================================================
# test_switch_drive.tcl    known edges for the switch drive measurement
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]

# The measuring lines of the switch drive bench, taken from the deck itself.
proc bench_lines {} {
    set channel [open [file join $::here .. benches switch_drive.sp] r]
    set text [read $channel]
    close $channel
    if {![regexp {\n(tran [^\n]*\n.*?print wake_s3_ns[^\n]*)\n} $text -> lines]} {
        error "no measuring lines in switch_drive.sp"
    }
    return $lines
}

# A 1 ns ramp between 0 and 1.2 V crosses 10% and 90% 0.9 ns after it starts,
# so a line that answers its trigger mid-point after delay starts at delay - 0.9.
proc ramp_start {trigger delay} {
    return [expr {$trigger + $delay - 0.9}]
}

proc line_pwl {first points} {
    set level $first
    set text "0 $level"
    foreach start $points {
        set next [expr {$level == 0 ? 1.2 : 0}]
        append text " ${start}n $level [expr {$start + 1.0}]n $next"
        set level $next
    }
    return "pwl($text)"
}

# delays in ns: wake s3, wake sb3, wake s0, off s3, off sb3, on s3, on sb3
proc run_edges {delays {s3_rises 1}} {
    lassign $delays wake_s3 wake_sb3 wake_s0 off_s3 off_sb3 on_s3 on_sb3
    set s3 [list [ramp_start 100.05 $wake_s3] [ramp_start 400.05 $off_s3] [ramp_start 600.05 $on_s3]]
    set sb3 [list [ramp_start 100.05 $wake_sb3] [ramp_start 400.05 $off_sb3] [ramp_start 600.05 $on_sb3]]
    set s0 [list [ramp_start 100.05 $wake_s0]]
    if {!$s3_rises} {
        set s3 {}
    }
    set circuit [join [list \
        "Vdd vdd 0 1.2" \
        "Ven en 0 pwl(0 0 100n 0 100.1n 1.2)" \
        "Vb3 cap3 0 pwl(0 1.2 400n 1.2 400.1n 0 600n 0 600.1n 1.2)" \
        ".subckt lines" \
        "Vs3 s3 0 [line_pwl 0 $s3]" \
        "Vsb3 sb3 0 [line_pwl 1.2 $sb3]" \
        "Vs0 s0 0 [line_pwl 0 $s0]" \
        ".ends lines" \
        "Xdut lines"] \n]
    set folder [makeDirectory switch_drive_run]
    set deck [file join $folder case.sp]
    set channel [open $deck w]
    puts $channel "switch drive measurement case\n$circuit\n.control\nset num_threads=1\n[bench_lines]\n.endc\n.end"
    close $channel
    catch {exec ngspice -b $deck 2>@1} log
    set figures {}
    foreach name {wake_s3_ns wake_sb3_ns wake_s0_ns off_s3_ns off_sb3_ns on_s3_ns on_sb3_ns edge_ns} {
        if {![regexp -line "^$name = (\\S+)\$" $log -> value]} {
            error "no figure $name"
        }
        lappend figures [format %.2f $value]
    }
    return $figures
}

test edges-known {every edge at its own delay, the slowest last} -body {
    run_edges {2 3 1 4 5 6 7}
} -result {2.00 3.00 1.00 4.00 5.00 6.00 7.00 7.00}

test edges-reversed {the slowest edge first} -body {
    run_edges {7 6 1 5 4 3 2}
} -result {7.00 6.00 1.00 5.00 4.00 3.00 2.00 7.00}

test edges-middle {the slowest edge in the middle, s0 not counted} -body {
    lindex [run_edges {1.5 2.5 9 8 2 3 2}] end
} -result {8.00}

test edges-stuck {a bit-3 line that never rises gives no figure} -body {
    run_edges {2 3 1 4 5 6 7} 0
} -returnCodes error -match glob -result {no figure *}

cleanupTests
