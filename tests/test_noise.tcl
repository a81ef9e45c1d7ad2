# =============================================================================
# test_noise.tcl    known answers for the noise testbench measurement
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]

# The measuring lines of the noise bench, taken from the deck itself.
proc bench_lines {} {
    set channel [open [file join $::here .. benches noise.sp] r]
    set text [read $channel]
    close $channel
    if {![regexp {\n(noise v\(outp,outn\)[^\n]*\n.*?echo "out_uvrms[^\n]*)\n} $text -> lines]} {
        error "no measuring lines in noise.sp"
    }
    return $lines
}

proc run_noise {circuit} {
    set folder [makeDirectory noise_run]
    set deck [file join $folder case.sp]
    set channel [open $deck w]
    puts $channel "noise measurement case\n$circuit\n.control\nset num_threads=1\n[bench_lines]\n.endc\n.end"
    close $channel
    catch {exec ngspice -b $deck 2>@1} log
    if {![regexp -line {^out_uvrms = (\S+)$} $log -> value]} {
        error "no figure"
    }
    return $value
}

# two resistors of R, 1 Hz to 1 MHz aside: sqrt(4 k T R/2 (250 MHz - 1 MHz))
proc expected {resistance} {
    return [expr {1e6 * sqrt(4 * 1.380649e-23 * 300.15 * $resistance / 2 * 249e6)}]
}

test noise-divider {1 kohm divider, 45.4 uVrms} -body {
    set value [run_noise "Vsp sp 0 dc 0 ac 1\nR1 sp outp 1k\nR2 outp 0 1k\nR3 outn 0 1m"]
    expr {abs($value / [expected 1e3] - 1) < 0.01}
} -result 1

test noise-divider-4x {4 kohm divider doubles the noise} -body {
    set value [run_noise "Vsp sp 0 dc 0 ac 1\nR1 sp outp 4k\nR2 outp 0 4k\nR3 outn 0 1m"]
    expr {abs($value / [expected 4e3] - 1) < 0.01}
} -result 1

test noise-negative-side {noise on outn counts the same} -body {
    set value [run_noise "Vsp sp 0 dc 0 ac 1\nR1 sp outn 1k\nR2 outn 0 1k\nR3 outp 0 1m"]
    expr {abs($value / [expected 1e3] - 1) < 0.01}
} -result 1

test noise-no-source {a deck without the input source gives no figure} -body {
    run_noise "R1 outp 0 1k\nR3 outn 0 1m"
} -returnCodes error -result {no figure}

cleanupTests
