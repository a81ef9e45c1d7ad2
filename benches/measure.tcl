# =============================================================================
# measure.tcl    figures from ngspice wrdata files
# =============================================================================

package provide measure 1.0

namespace eval measure {}

# -----------------------------------------------------------------------------
# Input
# -----------------------------------------------------------------------------

# A wrdata file written with wr_singlescale and wr_vecnames: one header line of
# vector names, then rows of numbers. Every garbled row is an error.
proc measure::read_wrdata {file} {
    if {![file readable $file]} {
        error "measure: no data file $file"
    }
    set channel [open $file r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 2} {
        error "measure: $file holds no data row"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] == 0} {
        error "measure: $file has no header"
    }
    foreach name $names {
        if {[string is double -strict $name]} {
            error "measure: $file header is numeric, written without wr_vecnames"
        }
        dict set data $name {}
    }
    set count [llength $names]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count} {
            error "measure: $file row $row has [llength $values] values, header has $count"
        }
        foreach name $names value $values {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "measure: $file row $row holds '$value'"
            }
            dict lappend data $name $value
        }
    }
    return $data
}

proc measure::column {data name} {
    if {![dict exists $data $name]} {
        error "measure: no vector '$name' (have [dict keys $data])"
    }
    return [dict get $data $name]
}

# Difference of two vectors, such as outp less outn.
proc measure::difference {data positive negative} {
    set y {}
    foreach p [column $data $positive] n [column $data $negative] {
        lappend y [expr {$p - $n}]
    }
    return $y
}

proc measure::check_pair {x y} {
    if {[llength $x] != [llength $y] || [llength $x] < 2} {
        error "measure: vectors of [llength $x] and [llength $y] points"
    }
}

# -----------------------------------------------------------------------------
# Time domain
# -----------------------------------------------------------------------------

# First crossing of level at or after x0, linearly interpolated.
proc measure::cross {x y level edge {x0 -Inf}} {
    check_pair $x $y
    if {$edge ni {rise fall}} {
        error "measure: edge must be rise or fall, not '$edge'"
    }
    set previous_x {}
    foreach xi $x yi $y {
        if {$previous_x ne {} && $xi >= $x0} {
            set below_before [expr {$previous_y < $level}]
            set below_now [expr {$yi < $level}]
            if {($edge eq "rise" && $below_before && !$below_now) ||
                ($edge eq "fall" && !$below_before && $below_now)} {
                if {$yi == $previous_y} {
                    return $xi
                }
                return [expr {$previous_x + ($level - $previous_y) * ($xi - $previous_x) / ($yi - $previous_y)}]
            }
        }
        set previous_x $xi
        set previous_y $yi
    }
    error "measure: no $edge crossing of $level after $x0"
}

# Time from t0 after which y stays within tol (absolute) of final.
proc measure::settle_time {t y final tol {t0 -Inf}} {
    check_pair $t $y
    if {$tol <= 0} {
        error "measure: tolerance must be positive"
    }
    set last_out {}
    set seen 0
    set first {}
    foreach ti $t yi $y {
        if {$ti < $t0} {
            continue
        }
        if {$first eq {}} {
            set first $ti
        }
        incr seen
        if {abs($yi - $final) > $tol} {
            set last_out $ti
            set last_index $seen
        }
    }
    if {$seen < 2} {
        error "measure: fewer than two points after $t0"
    }
    if {$last_out eq {}} {
        return [expr {$t0 == -Inf ? 0.0 : $first - $t0}]
    }
    if {$last_index == $seen} {
        error "measure: not settled within $tol of $final by the end at $last_out"
    }
    set start [expr {$t0 == -Inf ? $first : $t0}]
    return [expr {$last_out - $start}]
}

# Pieces of the linear interpolant of y that lie in [t0, t1], as a list of
# {a ya b yb}, with the ends interpolated.
proc measure::segments {t y t0 t1} {
    check_pair $t $y
    if {$t1 <= $t0} {
        error "measure: empty interval $t0 to $t1"
    }
    if {$t0 < [lindex $t 0] || $t1 > [lindex $t end]} {
        error "measure: interval $t0 to $t1 outside the data"
    }
    set pieces {}
    set previous_t {}
    foreach ti $t yi $y {
        if {$previous_t ne {} && $ti > $t0 && $previous_t < $t1} {
            set a [expr {max($previous_t, $t0)}]
            set b [expr {min($ti, $t1)}]
            set slope [expr {($yi - $previous_y) / ($ti - $previous_t)}]
            lappend pieces [list $a [expr {$previous_y + $slope * ($a - $previous_t)}] \
                $b [expr {$previous_y + $slope * ($b - $previous_t)}]]
        }
        set previous_t $ti
        set previous_y $yi
    }
    return $pieces
}

# Trapezoidal integral of y over [t0, t1].
proc measure::integral {t y t0 t1} {
    set sum 0.0
    foreach piece [segments $t $y $t0 $t1] {
        lassign $piece a ya b yb
        set sum [expr {$sum + 0.5 * ($ya + $yb) * ($b - $a)}]
    }
    return $sum
}

# Time from t0 after which y stays within tol (absolute) of the steady periodic
# waveform, taken as the last whole period of the data and repeated backwards.
proc measure::periodic_settle {t y period tol t0} {
    check_pair $t $y
    set end [lindex $t end]
    set reference_start [expr {$end - $period}]
    if {$reference_start <= $t0} {
        error "measure: less than one period after $t0"
    }
    set reference_t {}
    set reference_y {}
    foreach ti $t yi $y {
        if {$ti >= $reference_start} {
            lappend reference_t [expr {$ti - $reference_start}]
            lappend reference_y $yi
        }
    }
    if {[llength $reference_t] < 8} {
        error "measure: fewer than 8 points in the reference period"
    }
    set last_out {}
    foreach ti $t yi $y {
        if {$ti < $t0 || $ti >= $reference_start} {
            continue
        }
        set phase [expr {fmod($ti - $reference_start, $period)}]
        if {$phase < 0} {
            set phase [expr {$phase + $period}]
        }
        set expected [interpolate $reference_t $reference_y $phase]
        if {abs($yi - $expected) > $tol} {
            set last_out $ti
        }
    }
    if {$last_out eq {}} {
        return 0.0
    }
    return [expr {$last_out - $t0}]
}

# Wake time of a tone at freq after an enable edge at t_edge: the time after
# which the output stays within 0.5 dB of the tone settled in the last period.
# Returns the time and the settled amplitude (peak).
proc measure::wake_time {t y freq t_edge} {
    set t1 [lindex $t end]
    set period [expr {1.0 / $freq}]
    set amplitude [tone $t $y $freq [expr {$t1 - $period}] $t1]
    if {$amplitude < 10e-3} {
        error "measure: settled tone of [expr {$amplitude * 1e3}] mV, the filter did not wake"
    }
    set tolerance [expr {(pow(10, 0.5 / 20) - 1) * $amplitude}]
    return [list [periodic_settle $t $y $period $tolerance $t_edge] $amplitude]
}

# Linear interpolation of y(x) at x0, x ascending.
proc measure::interpolate {x y x0} {
    if {$x0 <= [lindex $x 0]} {
        return [lindex $y 0]
    }
    set previous_x {}
    foreach xi $x yi $y {
        if {$xi >= $x0} {
            return [expr {$previous_y + ($yi - $previous_y) * ($x0 - $previous_x) / ($xi - $previous_x)}]
        }
        set previous_x $xi
        set previous_y $yi
    }
    return [lindex $y end]
}

proc measure::mean {t y t0 t1} {
    return [expr {[integral $t $y $t0 $t1] / ($t1 - $t0)}]
}

# Amplitude (peak) of the tone at freq over [t0, t1], which must hold a whole
# number of periods. Each sample interval is integrated exactly for a linear
# segment, so a coarse time step does not bias the result.
proc measure::tone {t y freq t0 t1} {
    check_pair $t $y
    if {$freq <= 0} {
        error "measure: frequency must be positive"
    }
    set periods [expr {($t1 - $t0) * $freq}]
    if {abs($periods - round($periods)) > 1e-3 || round($periods) < 1} {
        error "measure: $t0 to $t1 holds $periods periods of $freq Hz, not a whole number"
    }
    set omega [expr {2.0 * acos(-1) * $freq}]
    set real 0.0
    set imaginary 0.0
    foreach piece [segments $t $y $t0 $t1] {
        lassign $piece a ya b yb
        set slope [expr {($yb - $ya) / ($b - $a)}]
        # integral of (ya + slope (s - a)) exp(-j omega s) ds over [a, b]
        set ca [expr {cos($omega * $a)}]
        set sa [expr {sin($omega * $a)}]
        set cb [expr {cos($omega * $b)}]
        set sb [expr {sin($omega * $b)}]
        # real part: integral of y cos, imaginary: -integral of y sin
        set real [expr {$real + ($yb * $sb - $ya * $sa) / $omega + $slope * ($cb - $ca) / ($omega * $omega)}]
        set imaginary [expr {$imaginary + ($yb * $cb - $ya * $ca) / $omega - $slope * ($sb - $sa) / ($omega * $omega)}]
    }
    set span [expr {$t1 - $t0}]
    return [expr {2.0 * hypot($real, $imaginary) / $span}]
}

# -----------------------------------------------------------------------------
# Frequency domain
# -----------------------------------------------------------------------------

# Gain in dB from real and imaginary parts of an AC response.
proc measure::gain_db {real imaginary} {
    check_pair $real $imaginary
    set gain {}
    foreach re $real im $imaginary {
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude <= 0} {
            error "measure: zero response"
        }
        lappend gain [expr {20.0 * log10($magnitude)}]
    }
    return $gain
}

# Gain at frequency f, interpolated in log frequency.
proc measure::value_at {f gain frequency} {
    check_pair $f $gain
    if {$frequency < [lindex $f 0] || $frequency > [lindex $f end]} {
        error "measure: $frequency outside the sweep"
    }
    foreach fi $f gi $gain {
        if {$fi >= $frequency} {
            if {![info exists previous_f] || $fi == $frequency} {
                return $gi
            }
            set share [expr {log($frequency / $previous_f) / log($fi / $previous_f)}]
            return [expr {$previous_g + $share * ($gi - $previous_g)}]
        }
        set previous_f $fi
        set previous_g $gi
    }
}

# First frequency where the gain falls drop dB below the reference gain.
proc measure::cutoff {f gain reference {drop 3.0}} {
    check_pair $f $gain
    set level [expr {$reference - $drop}]
    if {[lindex $gain 0] < $level} {
        error "measure: gain starts below the -$drop dB level"
    }
    foreach fi $f gi $gain {
        if {$gi < $level} {
            set share [expr {($previous_g - $level) / ($previous_g - $gi)}]
            return [expr {$previous_f * pow($fi / $previous_f, $share)}]
        }
        set previous_f $fi
        set previous_g $gi
    }
    error "measure: gain never falls $drop dB below $reference"
}

# Largest and smallest gain over [f0, f1], sweep points only.
proc measure::extremes {f gain f0 f1} {
    check_pair $f $gain
    set high -Inf
    set low Inf
    foreach fi $f gi $gain {
        if {$fi >= $f0 && $fi <= $f1} {
            set high [expr {max($high, $gi)}]
            set low [expr {min($low, $gi)}]
        }
    }
    if {$high == -Inf} {
        error "measure: no sweep point in $f0 to $f1"
    }
    return [list $high $low]
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

# -3 dB cut-off against the first point, ripple up to 0.8 of the cut-off,
# and rejection from 750 MHz to 2 GHz below the first point
proc measure::response_figures {f gain} {
    set reference [lindex $gain 0]
    set cutoff [cutoff $f $gain $reference 3.0]
    lassign [extremes $f $gain [lindex $f 0] [expr {0.8 * $cutoff}]] high low
    lassign [extremes $f $gain 750e6 2e9] stop_high stop_low
    return [dict create cutoff $cutoff ripple [expr {$high - $low}] \
        rejection [expr {$reference - $stop_high}]]
}

proc measure::figure {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "measure: figure $name is '$value'"
    }
    puts [format "%s = %.6g" $name $value]
}
