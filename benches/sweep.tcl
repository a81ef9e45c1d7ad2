# =============================================================================
# sweep.tcl    Model response over codes and corners, trim check
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here chain.tcl]
source [file join [file dirname $here] model card.tcl]

set root [file dirname $here]
set osdi [file join $root build model maulband.osdi]
set sweep_dir [file join $root build sweep]

# -----------------------------------------------------------------------------
# Conditions and limits
# -----------------------------------------------------------------------------

# corner, temperature (C), supply (V)
set corners {
    tt       {27   1.2}
    ss_cold  {-40  1.08}
    ff_hot   {85   1.32}
}

set ripple_max     1.0
set rejection_min  20.0

# The trim check puts 250 MHz between the cut-offs of the two codes around
# the wanted one. Code 0 has no lower neighbour, so its cut-off is put 3%
# below the tone, about half a code step.
set trim_tone      250e6
set code0_margin   0.97

# -----------------------------------------------------------------------------
# Arguments and parameter files
# -----------------------------------------------------------------------------

# CORNER=FILE for every corner, each once
proc parse_arguments {arguments} {
    global corners
    set files [dict create]
    foreach argument $arguments {
        if {![regexp {^([^=]+)=(.*)$} $argument -> corner file]} {
            error "sweep: '$argument' is not CORNER=FILE"
        }
        if {$file eq ""} {
            error "sweep: no parameter file given for corner $corner"
        }
        if {![dict exists $corners $corner]} {
            error "sweep: unknown corner $corner (have [dict keys $corners])"
        }
        if {[dict exists $files $corner]} {
            error "sweep: corner $corner given twice"
        }
        dict set files $corner $file
    }
    foreach corner [dict keys $corners] {
        if {![dict exists $files $corner]} {
            error "sweep: no parameter file for corner $corner"
        }
    }
    return $files
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# One folder a run, with its own .spiceinit. A run fails on an ngspice exit
# code, on a line of the log that voids it, or when it wrote no output.
proc run_model_deck {folder name text output} {
    global osdi
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "osdi $osdi"
    close $channel
    set channel [open $deck w]
    puts $channel $text
    close $channel
    file delete [file join $folder $output]

    set previous [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp >& $name.log} message]
    cd $previous
    if {$failed} {
        error "sweep: ngspice failed on $deck ($message), see $log"
    }
    set channel [open $log r]
    set problem [log_problem [read $channel]]
    close $channel
    if {$problem ne ""} {
        error "sweep: $deck failed ($problem), see $log"
    }
    if {![file exists [file join $folder $output]]} {
        error "sweep: $deck wrote no $output, see $log"
    }
}

proc model_head {title params extra temp vdd} {
    global root
    return "$title
.include [file join $root benches fixtures.sp]
[card::model filter $params $extra]
.temp $temp
.param vdd=$vdd
Vdd    vdd 0 {vdd}
Nfilt  vdd 0 inp inn outp outn en test cap0 cap1 cap2 cap3 cmp filter
Xload  outp outn mixer_load
Xlegs  sp sn inp inn dac_legs"
}

proc model_ac_deck {corner code params temp vdd} {
    set lines "[model_head "sweep: model AC at code $code, $corner parameters" $params {} $temp $vdd]
Vsp    sp 0 dc 0.8 ac 0.5
Vsn    sn 0 dc 0.8 ac -0.5
Ven    en   0 {vdd}
Vtest  test 0 0
"
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
        append lines "Vcap$bit cap$bit 0 $level\n"
    }
    append lines ".control
set wr_singlescale
set wr_vecnames
ac dec 1000 1meg 3g
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata ac.txt real(h) imag(h)
.endc
.end"
    return $lines
}

# The search deck is that of the chain, with the model in place of the
# transistors, at 27 C and 1.2 V. Only the last 100 ns are kept.
proc model_trim_deck {code params scale} {
    global t_gain t_trim_end trim_temp trim_vdd
    return "[model_head "sweep: trim search on the model, aimed at code $code" $params \
        [dict create cap_scale $scale] $trim_temp $trim_vdd]
Xen    en_s   en   logic_pin
Xtest  test_s test logic_pin
[trim_sources]
.control
set wr_singlescale
set wr_vecnames
save v(cap0) v(cap1) v(cap2) v(cap3) v(done) v(range_low) v(range_high)
tran 50p $t_trim_end $t_gain 50p
wrdata trim.txt v(cap0) v(cap1) v(cap2) v(cap3) v(done) v(range_low) v(range_high)
.endc
.end"
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

proc response_figures {file} {
    set data [measure::read_wrdata $file]
    set f [measure::column $data frequency]
    set gain [measure::gain_db [measure::column $data real(h)] [measure::column $data imag(h)]]
    return [measure::response_figures $f $gain]
}

# Code and value of the worst figure over the codes, the largest for max and
# the smallest for min. The first code wins a tie.
proc worst {figures name sense} {
    set best_code {}
    dict for {code values} $figures {
        set value [dict get $values $name]
        if {$best_code eq {} || ($sense eq "max" && $value > $best)
                || ($sense eq "min" && $value < $best)} {
            set best_code $code
            set best $value
        }
    }
    if {$best_code eq {}} {
        error "sweep: no figures"
    }
    return [list $best_code $best]
}

# cap_scale that puts the tone between the cut-offs of codes code-1 and
# code, at their geometric mean, from cut-offs at cap_scale 1
proc trim_scale {cutoffs code tone} {
    global code0_margin
    if {$code < 0 || $code >= [llength $cutoffs]} {
        error "sweep: no cut-off for code $code"
    }
    set current [lindex $cutoffs $code]
    if {$code == 0} {
        return [expr {$current / ($code0_margin * $tone)}]
    }
    set previous [lindex $cutoffs [expr {$code - 1}]]
    if {$previous <= $current} {
        error "sweep: cut-off does not fall from code [expr {$code - 1}] to $code"
    }
    return [expr {sqrt($previous * $current) / $tone}]
}

proc trim_result {file vdd} {
    set data [measure::read_wrdata $file]
    set end [lindex [measure::column $data time] end]
    return [dict create code [found_code $data $end $vdd] done [level $data v(done) $end $vdd] \
        range_low [level $data v(range_low) $end $vdd] range_high [level $data v(range_high) $end $vdd]]
}

# the wanted code, done, and range_low only for code 0
proc trim_met {code found} {
    return [expr {[dict get $found code] == $code && [dict get $found done]
                  && [dict get $found range_low] == ($code == 0) && ![dict get $found range_high]}]
}

proc figures_met {figures} {
    global ripple_max rejection_min
    return [expr {[dict get $figures ripple] <= $ripple_max && [dict get $figures rejection] >= $rejection_min}]
}

proc verdict {met} {
    return [expr {$met ? "met" : "missed"}]
}

# -----------------------------------------------------------------------------
# Plot
# -----------------------------------------------------------------------------

proc draw_plot {results data_file png} {
    global ripple_max rejection_min
    set corners [dict keys $results]
    set channel [open $data_file w]
    puts $channel "# code [join [lmap corner $corners {list ${corner}_ripple ${corner}_rejection}]]"
    for {set code 0} {$code < 16} {incr code} {
        set row $code
        foreach corner $corners {
            set figures [dict get $results $corner $code]
            append row [format " %.4f %.3f" [dict get $figures ripple] [dict get $figures rejection]]
        }
        puts $channel $row
    }
    close $channel

    set ripple_plots {}
    set rejection_plots {}
    set column 2
    foreach corner $corners {
        lappend ripple_plots "'$data_file' using 1:$column with linespoints title '$corner'"
        lappend rejection_plots "'$data_file' using 1:[expr {$column + 1}] with linespoints title '$corner'"
        incr column 2
    }
    set script [file rootname $data_file].gp
    set channel [open $script w]
    puts $channel "set terminal pngcairo size 640,560 font ',9' noenhanced
set output '$png'
set multiplot layout 2,1 title 'maulband model over the codes (generated by benches/sweep.tcl)'
set xrange \[-0.5:15.5\]
set xtics 0,1,15
set grid
set key outside right
set ylabel 'ripple (dB)'
set yrange \[0:*\]
set offsets 0, 0, graph 0.1, 0
plot [join $ripple_plots ", "], $ripple_max with lines dashtype 2 lc 'black' title 'limit'
set xlabel 'code'
set ylabel 'rejection (dB)'
set yrange \[*:*\]
set offsets 0, 0, graph 0.1, graph 0.1
plot [join $rejection_plots ", "], $rejection_min with lines dashtype 2 lc 'black' title 'limit'
unset multiplot"
    close $channel
    if {[auto_execok gnuplot] eq ""} {
        error "sweep: gnuplot is missing (apt-get install -y gnuplot-nox)"
    }
    exec gnuplot $script
}

# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

# Prose refilled to 78 columns. A number keeps its unit on its line.
proc paragraph {text} {
    regsub -all {(\d) (C|V|Vppd|MHz|GHz|dB|ns|us|ps|fF|ohm|kohm)\M} $text "\\1\u0001\\2" text
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 78} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return [string map [list \u0001 " "] [join $lines "\n"]]
}

# grid table from a header row and body rows
proc rst_table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set i 0
        foreach cell $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    set rule "+[join [lmap width $widths {string repeat - [expr {$width + 2}]}] +]+"
    set format "| [join [lmap width $widths {string cat %-${width}s}] { | }] |"
    set text "$rule\n[format $format {*}$header]\n[string map {- =} $rule]\n"
    foreach row $rows {
        append text "[format $format {*}$row]\n$rule\n"
    }
    return $text
}

proc write_doc {file run files results trims} {
    global corners ripple_max rejection_min trim_temp trim_vdd code0_margin t_trim_end

    # worst code of each corner
    set summary {}
    dict for {corner by_code} $results {
        lassign [worst $by_code ripple max] ripple_code ripple
        lassign [worst $by_code rejection min] rejection_code rejection
        lappend summary [list $corner $run [dict get $files $corner] \
            [format "%.2f (code %d)" $ripple $ripple_code] \
            [format "%.1f (code %d)" $rejection $rejection_code] \
            [verdict [expr {$ripple <= $ripple_max && $rejection >= $rejection_min}]]]
    }

    # every code
    set header {Code}
    foreach corner [dict keys $results] {
        lappend header "$corner MHz" "$corner ripple" "$corner reject"
    }
    set detail {}
    for {set code 0} {$code < 16} {incr code} {
        set row $code
        set met 1
        dict for {corner by_code} $results {
            set figures [dict get $by_code $code]
            lappend row [format %.1f [expr {[dict get $figures cutoff] / 1e6}]] \
                [format %.2f [dict get $figures ripple]] [format %.1f [dict get $figures rejection]]
            set met [expr {$met && [figures_met $figures]}]
        }
        lappend row [verdict $met]
        lappend detail $row
    }
    lappend header Status

    # searches
    set searches {}
    dict for {code found} $trims {
        lappend searches [list $code [format %.4f [dict get $found scale]] [dict get $found code] \
            [dict get $found done] [dict get $found range_low] [dict get $found range_high] \
            [verdict [trim_met $code $found]]]
    }

    set conditions [join [lmap {corner values} $corners {
        lassign $values temp vdd
        string cat "$corner at $temp C and $vdd V"
    }] ", "]
    set caveat ""
    if {[lsearch -glob [dict values $files] *tests/cases/*] >= 0} {
        set caveat " The files under tests/cases/ are hand-written test inputs with
plausible values, not fits, so their figures check the sweep and not the
design."
    }
    set title "maulband model sweep"
    set channel [open $file w]
    puts $channel ".. Generated by benches/sweep.tcl (make sweep). Edit the generator, not this file.

[string repeat = [string length $title]]
$title
[string repeat = [string length $title]]

1 Conditions
============

[paragraph "The Verilog-A model of the filter (model/maulband.va) is run alone
in ngspice, driven as in the testbenches (0.8 V input common mode through 200
ohm legs, 250 fF on each output and 2 kohm across). Each corner uses the
parameter file given for it on the command line, which ``make sweep`` takes
from the model bench's fit to the transistor runs at that corner. The AC runs
are made at each corner's own temperature and supply ($conditions), although
the model uses the supply only for its logic thresholds and has no
temperature term.$caveat"]

2 Rejection and ripple
======================

[paragraph "The AC sweep has 1000 points a decade from 1 MHz to 3 GHz, and
every figure is read on its points. The -3 dB cut-off is taken against the
gain at 1 MHz. Ripple is the spread of the gain up to 0.8 of the cut-off and
must be at most $ripple_max dB. Rejection is the gain at 1 MHz less the
highest gain from 750 MHz to 2 GHz and must be at least $rejection_min dB.
The worst code of each corner is given below, with the run and the parameter
file that gave it."]

[rst_table {Corner Run Parameters {Ripple (dB)} {Rejection (dB)} Status} $summary]
[paragraph "The same runs give these figures at every code (cut-off in MHz,
ripple and rejection in dB)."]

[rst_table $header $detail]
.. figure:: sweep.png

   Ripple and rejection against code, generated by benches/sweep.tcl from
   the runs above.

3 Trim search
=============

[paragraph "The trim logic (build/cosim/maulband_trim_cosim.so through
d_cosim) searches the model with the tt parameters ([dict get $files tt]) at
$trim_temp C and $trim_vdd V. The stimulus is that of the chain testbench
(0.3 Vppd at 250 MHz, test high, start at 400 ns, 100 ps bridge delays). For
each wanted code, cap_scale places 250 MHz at the geometric mean of the
cut-offs of that code and the one below, taken from the tt AC runs above. The
cut-off of code 0 is placed [format %.0f [expr {100 * (1 - $code0_margin)}]]%
below 250 MHz, so that search must end on code 0 with range_low set. The code
and flags are read at the end of each [format %.0f [expr {$t_trim_end * 1e6}]]
us run. The searches below come from the run of $run."]

[rst_table {Wanted cap_scale Found done range_low range_high Status} $searches]"
    close $channel
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

proc main {arguments} {
    global corners cosim osdi sweep_dir root trim_tone trim_vdd
    set files [parse_arguments $arguments]
    foreach needed [list $osdi $cosim] {
        if {![file exists $needed]} {
            error "sweep: $needed is missing, run make model cosim"
        }
    }
    set run "[clock format [clock seconds] -format %Y-%m-%d], ``tclsh benches/sweep.tcl``"
    set failures 0

    # AC of every code at every corner
    set results [dict create]
    dict for {corner conditions} $corners {
        lassign $conditions temp vdd
        set params [card::read [dict get $files $corner]]
        set start [clock milliseconds]
        for {set code 0} {$code < 16} {incr code} {
            set folder [file join $sweep_dir ac $corner code$code]
            run_model_deck $folder ac [model_ac_deck $corner $code $params $temp $vdd] ac.txt
            set figures [response_figures [file join $folder ac.txt]]
            dict set results $corner $code $figures
            incr failures [expr {![figures_met $figures]}]
        }
        puts [format "%-8s AC of 16 codes in %.1f s" $corner [expr {([clock milliseconds] - $start) / 1e3}]]
    }

    # search for every code at tt
    set params [card::read [dict get $files tt]]
    set cutoffs {}
    for {set code 0} {$code < 16} {incr code} {
        lappend cutoffs [dict get $results tt $code cutoff]
    }
    set trims [dict create]
    set start [clock milliseconds]
    for {set code 0} {$code < 16} {incr code} {
        set scale [trim_scale $cutoffs $code $trim_tone]
        set folder [file join $sweep_dir trim code$code]
        run_model_deck $folder trim [model_trim_deck $code $params $scale] trim.txt
        set found [trim_result [file join $folder trim.txt] $trim_vdd]
        dict set found scale $scale
        dict set trims $code $found
        puts "trim     wanted $code found [dict get $found code] done [dict get $found done]\
            range_low [dict get $found range_low] range_high [dict get $found range_high]"
        incr failures [expr {![trim_met $code $found]}]
    }
    puts [format "trim     16 searches in %.1f s" [expr {([clock milliseconds] - $start) / 1e3}]]

    draw_plot $results [file join $sweep_dir sweep.dat] [file join $root doc sweep.png]
    write_doc [file join $root doc sweep.rst] $run $files $results $trims
    if {$failures > 0} {
        error "sweep: $failures missed figures or searches, recorded in doc/sweep.rst"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
