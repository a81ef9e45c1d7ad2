# =============================================================================
# plots.tcl    datasheet figures from signoff sim runs
# =============================================================================

set plots_doc  [file dirname [file normalize [info script]]]
set plots_root [file dirname $plots_doc]
source [file join $plots_root benches measure.tcl]

namespace eval plots {}

# The chain bench trims at the tester's 1.2 V whatever the corner, so the
# code bits are read against half of that supply.
set plots::trim_vdd 1.2

# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

proc plots::files_under {folder name} {
    set found [glob -nocomplain -types f -directory $folder -- $name]
    foreach child [lsort [glob -nocomplain -types d -directory $folder *]] {
        lappend found {*}[files_under $child $name]
    }
    return $found
}

# The one file of that name anywhere under a run folder. A second one means
# that the folder holds more than one run, so the plot would be ambiguous.
proc plots::find_file {folder name} {
    if {![file isdirectory $folder]} {
        error "plots: no run folder $folder"
    }
    set found [files_under $folder $name]
    if {[llength $found] == 0} {
        error "plots: no $name under $folder"
    }
    if {[llength $found] > 1} {
        error "plots: [llength $found] files named $name under $folder: [join $found {, }]"
    }
    return [lindex $found 0]
}

# signoff sim writes each bench's data in spec/BENCH/CORNER
proc plots::corner_of {file} {
    return [file tail [file dirname $file]]
}

# What the run simulated, from the netlists that signoff wrote for it. A
# schematic is written as CELL.schematic.spice, an extracted layout as
# CELL.spice.
proc plots::netlist_sources {folder} {
    set netlists [lsort [glob -nocomplain -types f -directory [file join $folder netlists] *.spice]]
    if {[llength $netlists] == 0} {
        error "plots: no netlists in $folder/netlists, not a signoff sim run"
    }
    set extracted {}
    set schematic {}
    foreach netlist $netlists {
        set cell [file rootname [file tail $netlist]]
        if {[file extension $cell] eq ".schematic"} {
            lappend schematic [file rootname $cell]
        } else {
            lappend extracted $cell
        }
    }
    if {[llength $extracted] == 0} {
        return "every block from its schematic"
    }
    set layouts [expr {[llength $extracted] == 1 ? "its extracted layout" : "their extracted layouts"}]
    set text "[join $extracted { and }] from $layouts"
    if {[llength $schematic] > 0} {
        append text ", other blocks from schematics"
    }
    return $text
}

# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

# Code held on cap3 to cap0 at every time point, cap0 the least significant
# bit, each bit high above half the supply.
proc plots::code_trace {data vdd} {
    set bits {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend bits [measure::column $data v(cap$bit)]
    }
    set codes {}
    foreach b0 [lindex $bits 0] b1 [lindex $bits 1] b2 [lindex $bits 2] b3 [lindex $bits 3] {
        set code 0
        foreach level [list $b0 $b1 $b2 $b3] weight {1 2 4 8} {
            if {$level > $vdd / 2} {
                incr code $weight
            }
        }
        lappend codes $code
    }
    return $codes
}

# Value and unit of one row at one corner in a run's spec/values.csv.
proc plots::row_value {file row corner} {
    if {![file readable $file]} {
        error "plots: no values file $file"
    }
    set channel [open $file r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "plots: $file does not start with the header row,where,value,unit,netlist"
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [split [string trim $line] ,]
        if {[llength $fields] != 5} {
            error "plots: $file has a garbled line '$line'"
        }
        if {[lindex $fields 0] eq $row && [lindex $fields 1] eq $corner} {
            lappend found [lrange $fields 2 3]
        }
    }
    if {[llength $found] != 1} {
        error "plots: $file holds [llength $found] values of row $row at $corner"
    }
    lassign [lindex $found 0] value unit
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "plots: $file gives row $row at $corner as '$value'"
    }
    return [list $value $unit]
}

# Response at one code, from the model bench's response_codeC.txt.
proc plots::read_response {file} {
    set data [measure::read_wrdata $file]
    set frequency [measure::column $data frequency]
    foreach name {transistors_db model_db} {
        measure::check_pair $frequency [measure::column $data $name]
    }
    set previous 0
    foreach f $frequency {
        if {$f <= $previous} {
            error "plots: $file has frequency $f after $previous, not rising"
        }
        set previous $f
    }
    return $data
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

# One gnuplot data file, a column a list.
proc plots::write_columns {file header columns} {
    set rows [llength [lindex $columns 0]]
    foreach column $columns {
        if {[llength $column] != $rows} {
            error "plots: columns of $rows and [llength $column] rows for $file"
        }
    }
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts $channel "# $header"
    for {set row 0} {$row < $rows} {incr row} {
        puts $channel [join [lmap column $columns {lindex $column $row}] " "]
    }
    close $channel
}

# Draws one figure with a committed gnuplot script. The strings are passed
# as gnuplot variables, so they must not hold a single quote.
proc plots::draw {script settings png} {
    if {[auto_execok gnuplot] eq ""} {
        error "plots: gnuplot not found, install gnuplot-nox"
    }
    set assignments {}
    dict set settings output $png
    dict for {name value} $settings {
        if {[string first ' $value] >= 0} {
            error "plots: gnuplot setting $name holds a single quote"
        }
        lappend assignments "$name='$value'"
    }
    file mkdir [file dirname $png]
    file delete -force $png
    if {[catch {exec gnuplot -e [join $assignments {; }] $script 2>@1} message]} {
        error "plots: gnuplot failed on $script: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "plots: gnuplot wrote no $png"
    }
    puts "plots: $png"
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

proc plots::trim {run png} {
    global plots_doc plots_root
    set file [find_file $run trim.txt]
    set corner [corner_of $file]
    set data [measure::read_wrdata $file]
    set codes [code_trace $data $plots::trim_vdd]
    set done [measure::column $data v(done)]
    set time [lmap t [measure::column $data time] {format %.9g [expr {$t * 1e6}]}]

    set dat [file join $plots_root build plots trim.dat]
    write_columns $dat "time_us code cmp_v done_v" [list $time $codes [measure::column $data v(cmp)] $done]

    if {[lindex $done end] > $plots::trim_vdd / 2} {
        set result "found code [lindex $codes end]"
    } else {
        set result "no done by the end"
    }
    set caption "chain bench at $corner, trim at 27 C and 1.2 V"
    draw [file join $plots_doc trim.gp] [dict create data $dat caption $caption \
        source "transistors, [netlist_sources $run]" result $result] $png
}

# The enable edge of benches/wake.sp is at 100 ns.
proc plots::wake {run png} {
    global plots_doc plots_root
    set file [find_file $run wake.txt]
    set corner [corner_of $file]
    set data [measure::read_wrdata $file]
    set time [lmap t [measure::column $data time] {format %.9g [expr {$t * 1e9}]}]
    set out [lmap y [measure::difference $data v(outp) v(outn)] {format %.6g [expr {$y * 1e3}]}]

    lassign [row_value [find_file $run values.csv] wake $corner] wake unit
    if {$unit ne "ns"} {
        error "plots: wake time given in '$unit', not ns"
    }

    set dat [file join $plots_root build plots wake.dat]
    write_columns $dat "time_ns out_mv" [list $time $out]

    set caption "wake bench at $corner, 25 MHz tone at code 8"
    draw [file join $plots_doc wake.gp] [dict create data $dat caption $caption \
        source "transistors, [netlist_sources $run]" enable 100 wake [format %.1f $wake]] $png
}

proc plots::response {run png} {
    global plots_doc plots_root
    set corners {}
    set settings {}
    foreach code {0 8 15} {
        set file [find_file $run response_code$code.txt]
        lappend corners [corner_of $file]
        set data [read_response $file]
        set dat [file join $plots_root build plots response_code$code.dat]
        write_columns $dat "frequency_mhz transistors_db model_db" [list \
            [lmap f [measure::column $data frequency] {expr {$f / 1e6}}] \
            [measure::column $data transistors_db] [measure::column $data model_db]]
        dict set settings data$code $dat
    }
    set corner [lindex $corners 0]
    if {[llength [lsort -unique $corners]] != 1} {
        error "plots: the responses in $run come from corners [join $corners {, }]"
    }

    dict set settings caption "model bench at $corner, codes 0, 8 and 15"
    dict set settings source "transistors, [netlist_sources $run]"
    draw [file join $plots_doc response.gp] $settings $png
}

# Rows of test, frequency and figure from linearity_sweep.txt, split by test
# and checked for rising frequency.
proc plots::read_sweep {file} {
    if {![file readable $file]} {
        error "plots: no sweep file $file"
    }
    set channel [open $file r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[string trim [lindex $lines 0]] ne "test frequency_mhz figure"} {
        error "plots: $file does not start with the header test frequency_mhz figure"
    }
    set result [dict create compression {} im3 {}]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields test frequency figure
        if {[llength $fields] != 3 || ![dict exists $result $test]} {
            error "plots: $file has a garbled line '$line'"
        }
        foreach value [list $frequency $figure] {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "plots: $file has a garbled line '$line'"
            }
        }
        set points [dict get $result $test]
        if {[llength $points] > 0 && $frequency <= [lindex $points end-1]} {
            error "plots: $file has $test at $frequency MHz after [lindex $points end-1] MHz, not rising"
        }
        dict lappend result $test $frequency $figure
    }
    dict for {test points} $result {
        if {[llength $points] == 0} {
            error "plots: $file has no $test point"
        }
    }
    return $result
}

proc plots::linearity {run png} {
    global plots_doc plots_root
    set file [find_file $run linearity_sweep.txt]
    set corner [corner_of $file]
    set settings {}
    dict for {test points} [read_sweep $file] {
        set dat [file join $plots_root build plots linearity_$test.dat]
        write_columns $dat "frequency_mhz $test" [list \
            [dict keys $points] [dict values $points]]
        dict set settings $test $dat
    }
    dict set settings caption "linearity sweep at $corner, trimmed code"
    dict set settings source "transistors, [netlist_sources $run]"
    draw [file join $plots_doc linearity.gp] $settings $png
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc plots::main {arguments} {
    global plots_doc
    set figures {trim trim_search.png wake wake.png response response_codes.png linearity linearity.png}
    lassign $arguments kind run png
    if {[llength $arguments] ni {2 3} || ![dict exists $figures $kind]} {
        error "usage: tclsh doc/plots.tcl trim|wake|response|linearity RUN_FOLDER \[PNG\]"
    }
    if {$png eq ""} {
        set png [file join $plots_doc [dict get $figures $kind]]
    }
    $kind $run [file normalize $png]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
