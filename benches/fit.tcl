# =============================================================================
# fit.tcl    model parameters from block responses
# =============================================================================

namespace eval fit {}

# -----------------------------------------------------------------------------
# Linear least squares
# -----------------------------------------------------------------------------

# Solves the normal equations of rows {a1 .. an b} by Gaussian elimination
# with partial pivoting.
proc fit::least_squares {rows} {
    set n [expr {[llength [lindex $rows 0]] - 1}]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} {
            set m($i,$j) 0.0
        }
    }
    foreach row $rows {
        for {set i 0} {$i < $n} {incr i} {
            set ai [lindex $row $i]
            for {set j 0} {$j <= $n} {incr j} {
                set m($i,$j) [expr {$m($i,$j) + $ai * [lindex $row $j]}]
            }
        }
    }
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs($m($i,$k)) > abs($m($pivot,$k))} {
                set pivot $i
            }
        }
        if {$m($pivot,$k) == 0.0} {
            error "fit: singular normal equations"
        }
        for {set j 0} {$j <= $n} {incr j} {
            set swap $m($k,$j)
            set m($k,$j) $m($pivot,$j)
            set m($pivot,$j) $swap
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {$m($i,$k) / $m($k,$k)}]
            for {set j $k} {$j <= $n} {incr j} {
                set m($i,$j) [expr {$m($i,$j) - $factor * $m($k,$j)}]
            }
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum $m($i,$n)
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - $m($i,$j) * [lindex $x $j]}]
        }
        lset x $i [expr {$sum / $m($i,$i)}]
    }
    return $x
}

# -----------------------------------------------------------------------------
# Biquad with a transmission zero
# -----------------------------------------------------------------------------

# H(s) = k (1 + s dz / wz + s^2 / wz^2) / (1 + s / (w0 Q) + s^2 / w0^2), k the
# gain at DC and dz the damping of the zero (0 for a notch on the axis)
proc fit::biquad {params f} {
    set w [expr {2 * acos(-1) * $f}]
    set w0 [expr {2 * acos(-1) * [dict get $params f0]}]
    set wz [expr {2 * acos(-1) * [dict get $params fz]}]
    set k [dict get $params k]
    set top_real [expr {$k * (1 - pow($w / $wz, 2))}]
    set top_imaginary [expr {$k * [dict get $params dz] * $w / $wz}]
    set real [expr {1 - pow($w / $w0, 2)}]
    set imaginary [expr {$w / ($w0 * [dict get $params q])}]
    set d [expr {$real * $real + $imaginary * $imaginary}]
    return [list [expr {($top_real * $real + $top_imaginary * $imaginary) / $d}] \
        [expr {($top_imaginary * $real - $top_real * $imaginary) / $d}]]
}

# Fits H(s) = (b2 s^2 + b1 s + b0) / (s^2 + a1 s + a0) to the samples between
# f_low and f_high. Levy's linearised equations are reweighted by the last
# denominator (Sanathanan and Koerner), so that every frequency counts alike.
proc fit::section {f real imaginary f_low f_high} {
    if {[llength $f] != [llength $real] || [llength $f] != [llength $imaginary]} {
        error "fit: frequency, real and imaginary parts differ in length"
    }
    set points {}
    foreach x $f re $real im $imaginary {
        foreach value [list $x $re $im] {
            if {![string is double -strict $value]} {
                error "fit: sample is not a number: $value"
            }
        }
        if {$x >= $f_low && $x <= $f_high} {
            lappend points [list $x $re $im]
        }
    }
    if {[llength $points] < 8} {
        error "fit: [llength $points] samples between $f_low and $f_high Hz, 8 needed"
    }

    # frequencies in units of wn keep the equations well scaled
    set wn [expr {2 * acos(-1) * $f_high}]
    set a1 0.0
    set a0 0.0
    for {set pass 0} {$pass < 8} {incr pass} {
        set rows {}
        foreach point $points {
            lassign $point x hr hi
            set w [expr {2 * acos(-1) * $x / $wn}]
            if {$pass == 0} {
                set weight 1.0
            } else {
                set weight [expr {1.0 / hypot($a0 - $w * $w, $a1 * $w)}]
            }
            # unknowns b2 b1 b0 a1 a0; real and imaginary parts of
            # b2 s^2 + b1 s + b0 - H (a1 s + a0) = H s^2
            lappend rows [list [expr {-$w * $w * $weight}] 0.0 $weight \
                [expr {$w * $hi * $weight}] [expr {-$hr * $weight}] \
                [expr {-$w * $w * $hr * $weight}]]
            lappend rows [list 0.0 [expr {$w * $weight}] 0.0 [expr {-$w * $hr * $weight}] \
                [expr {-$hi * $weight}] [expr {-$w * $w * $hi * $weight}]]
        }
        lassign [least_squares $rows] b2 b1 b0 a1 a0
    }
    if {$a0 <= 0 || $a1 <= 0} {
        error "fit: no stable pole pair (a1 $a1, a0 $a0)"
    }
    if {$b2 == 0 || $b0 / $b2 <= 0} {
        error "fit: no zero on the frequency axis (b2 $b2, b0 $b0)"
    }
    set fn [expr {$wn / (2 * acos(-1))}]
    return [dict create f0 [expr {$fn * sqrt($a0)}] q [expr {sqrt($a0) / $a1}] \
        fz [expr {$fn * sqrt($b0 / $b2)}] dz [expr {$b1 / sqrt($b0 * $b2)}] k [expr {$b0 / $a0}]]
}

# -----------------------------------------------------------------------------
# Array law, distortion and wake
# -----------------------------------------------------------------------------

# The switched units add capacitance in proportion to the code, so a period
# (1/f0, 1/fz) is linear in the code between its values at codes 0 and 15.
proc fit::period_law {at0 at15 code} {
    return [expr {1.0 / (1.0 / $at0 + $code / 15.0 * (1.0 / $at15 - 1.0 / $at0))}]
}

proc fit::linear_law {at0 at15 code} {
    return [expr {$at0 + $code / 15.0 * ($at15 - $at0)}]
}

# k3 of y - k3 y^3 from the output's fundamental and third harmonic (peak
# volts). For y = a cos(wt) these are a - 3 k3 a^3 / 4 and k3 a^3 / 4.
proc fit::cubic {fundamental third} {
    if {$fundamental <= 0 || $third < 0} {
        error "fit: tone amplitudes $fundamental and $third"
    }
    set linear [expr {$fundamental + 3 * $third}]
    return [expr {4.0 * $third / pow($linear, 3)}]
}

# time constant of a first-order envelope that comes within the wake
# bench's 0.5 dB (5.9% of the settled tone) when the transistors do
proc fit::wake_tau {wake} {
    if {$wake <= 0} {
        error "fit: wake time $wake"
    }
    set remainder [expr {pow(10, 0.5 / 20) - 1}]
    return [expr {$wake / log(1.0 / $remainder)}]
}

# worst magnitude of (model - transistors) / transistors in percent, with its
# key, from a dict key -> {transistors model}
proc fit::worst_error {pairs} {
    set worst -1
    set where ""
    dict for {key pair} $pairs {
        lassign $pair reference value
        if {$reference <= 0} {
            error "fit: reference $reference at $key"
        }
        set error [expr {100.0 * abs($value - $reference) / $reference}]
        if {$error > $worst} {
            set worst $error
            set where $key
        }
    }
    if {$worst < 0} {
        error "fit: nothing to compare"
    }
    return [list $worst $where]
}
