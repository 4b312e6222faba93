# two C4 sections fitted to the response of c4_core
#
# A section is H(s) = -gain*s*tau_l*(1 - s*tau_f) / (s^2*tau_h*tau_l + s*tau_b + 1), the C4
# transfer function of "A Programmable Bandpass Array Using Floating-Gate Elements", section 2,
# equation 1, with tau_b standing for tau_l + tau_f*(C_O/(kappa*C_2) - 1).

source [file join [file dirname [file normalize [info script]]] .. fit fit.tcl]

namespace eval sections {}

# roots of 1 + d1*x + d2*x^2 + d3*x^3 + d4*x^4, as {real imaginary} pairs (Durand-Kerner)
proc sections::roots {d1 d2 d3 d4} {
    set coefficients [list [expr {1.0 / $d4}] [expr {$d1 / $d4}] [expr {$d2 / $d4}] [expr {$d3 / $d4}]]
    set roots {}
    for {set k 0} {$k < 4} {incr k} {
        set angle [expr {2 * acos(-1) * $k / 4 + 0.4}]
        lappend roots [list [expr {0.9 * cos($angle)}] [expr {0.9 * sin($angle)}]]
    }
    for {set pass 0} {$pass < 500} {incr pass} {
        set moved 0.0
        for {set k 0} {$k < 4} {incr k} {
            lassign [lindex $roots $k] xr xi

            # monic quartic at x, by Horner
            set pr 1.0
            set pi 0.0
            foreach c [lreverse $coefficients] {
                set next [expr {$pr * $xr - $pi * $xi + $c}]
                set pi [expr {$pr * $xi + $pi * $xr}]
                set pr $next
            }
            set qr 1.0
            set qi 0.0
            for {set j 0} {$j < 4} {incr j} {
                if {$j == $k} {
                    continue
                }
                lassign [lindex $roots $j] yr yi
                set dr [expr {$xr - $yr}]
                set di [expr {$xi - $yi}]
                set next [expr {$qr * $dr - $qi * $di}]
                set qi [expr {$qr * $di + $qi * $dr}]
                set qr $next
            }
            set size [expr {$qr * $qr + $qi * $qi}]
            set stepr [expr {($pr * $qr + $pi * $qi) / $size}]
            set stepi [expr {($pi * $qr - $pr * $qi) / $size}]
            lset roots $k [list [expr {$xr - $stepr}] [expr {$xi - $stepi}]]
            set moved [expr {max($moved, hypot($stepr, $stepi) / max(hypot($xr, $xi), 1e-30))}]
        }
        if {$moved < 1e-14} {
            return $roots
        }
    }
    error "the denominator's roots did not converge"
}

# the quartic as two real quadratics {b c} of 1 + b*x + c*x^2, lower natural frequency first
proc sections::quadratics {d1 d2 d3 d4} {
    set roots [lsort -real -index 1 [roots $d1 $d2 $d3 $d4]]
    set complex [expr {abs([lindex $roots 0 1]) > 1e-9 * hypot([lindex $roots 0 0], [lindex $roots 0 1])}]

    # conjugate pairs sit at both ends of the list sorted by imaginary part
    if {$complex} {
        set pairs [list [list [lindex $roots 0] [lindex $roots end]] [list [lindex $roots 1] [lindex $roots 2]]]
    } else {
        set real [lsort -real -index 0 $roots]
        set pairs [list [lrange $real 0 1] [lrange $real 2 3]]
    }
    set factors {}
    foreach pair $pairs {
        lassign $pair first second
        lassign $first ar ai
        lassign $second br bi
        set product [expr {$ar * $br - $ai * $bi}]
        set sum [expr {$ar + $br}]
        if {abs($ai + $bi) > 1e-9 * hypot($ar, $ai) || $product <= 0} {
            error "the denominator does not split into two damped sections"
        }
        lappend factors [list [expr {-$sum / $product}] [expr {1.0 / $product}]]
    }
    return [lsort -real -decreasing -index 1 $factors]
}

# two C4 sections from the complex response {frequency real imaginary ...} of both stages
# The linear form is Levy's, H*D(s) = n2*s^2 + n3*s^3 with a quartic D, and Sanathanan-Koerner
# passes take the weight of the last D out, which would otherwise favour the top end. The
# stages are fitted together because stage 2's input loads stage 1 near f0.
proc sections::fit {response gains} {
    if {[llength $response] % 3 != 0 || [llength $response] < 30} {
        error "a section fit needs at least 10 points of frequency, real and imaginary part"
    }
    lassign $gains gain1 gain2
    if {[llength $gains] != 2 || !($gain1 > 0) || !($gain2 > 0)} {
        error "two positive stage gains are needed, not '$gains'"
    }
    set previous 0
    set logsum 0.0
    foreach {frequency real imaginary} $response {
        foreach value [list $frequency $real $imaginary] {
            if {![regexp $fit::number $value]} {
                error "not a number: '$value'"
            }
        }
        if {$frequency <= $previous} {
            error "frequencies must rise, and $frequency Hz does not"
        }
        set previous $frequency
        set logsum [expr {$logsum + log($frequency)}]
    }

    # frequencies normalised to their geometric centre
    set centre [expr {2 * acos(-1) * exp($logsum / ([llength $response] / 3))}]

    set denominator {0.0 0.0 0.0 0.0}
    for {set pass 0} {$pass < 6} {incr pass} {
        lassign $denominator d1 d2 d3 d4
        set rows {}
        set values {}
        foreach {frequency a b} $response {
            set w [expr {2 * acos(-1) * $frequency / $centre}]
            set w2 [expr {$w * $w}]
            set w3 [expr {$w2 * $w}]
            set w4 [expr {$w2 * $w2}]
            set weight [expr {1.0 / hypot(1 - $d2 * $w2 + $d4 * $w4, $d1 * $w - $d3 * $w3)}]
            lappend rows [lmap term [list [expr {-$w2}] 0.0 [expr {$b * $w}] [expr {$a * $w2}] \
                    [expr {-$b * $w3}] [expr {-$a * $w4}]] {expr {$term * $weight}}]
            lappend values [expr {$a * $weight}]
            lappend rows [lmap term [list 0.0 [expr {-$w3}] [expr {-$a * $w}] [expr {$b * $w2}] \
                    [expr {$a * $w3}] [expr {-$b * $w4}]] {expr {$term * $weight}}]
            lappend values [expr {$b * $weight}]
        }
        lassign [fit::least_squares $rows $values] n2 n3 d1 d2 d3 d4
        set denominator [list $d1 $d2 $d3 $d4]
    }
    if {$n2 <= 0 || $d4 <= 0} {
        error "the response is no band-pass of two inverting stages (n2 $n2, d4 $d4)"
    }

    # time constants in seconds, tau_l/tau_h kept equal in both sections
    set factors [quadratics {*}$denominator]
    set products [lmap factor $factors {expr {[lindex $factor 1] / $centre ** 2}}]
    lassign $products first second
    set ratio [expr {sqrt($n2 / ($centre ** 2 * $gain1 * $gain2) / sqrt($first * $second))}]
    set result {}
    foreach factor $factors product $products index {1 2} {
        set tau_l [expr {$ratio * sqrt($product)}]
        dict set result $index tau_l $tau_l
        dict set result $index tau_h [expr {$product / $tau_l}]
        dict set result $index tau_b [expr {[lindex $factor 0] / $centre}]
        dict set result $index tau_f 0.0
    }
    dict set result 1 tau_f [expr {-$n3 / $n2 / $centre}]

    # worst deviation from the data, relative to its magnitude
    set worst 0.0
    foreach {frequency a b} $response {
        lassign [response $result $gains $frequency] real imaginary
        set worst [expr {max($worst, hypot($real - $a, $imaginary - $b) / hypot($a, $b))}]
    }
    dict set result worst $worst
    return $result
}

# the response {real imaginary} of both sections at one frequency
proc sections::response {sections gains frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    set real 1.0
    set imaginary 0.0
    foreach index {1 2} gain $gains {
        dict with sections $index {}

        # numerator -gain*tau_l*(j*w + w^2*tau_f), denominator 1 - w^2*tau_h*tau_l + j*w*tau_b
        set nr [expr {-$gain * $tau_l * $w * $w * $tau_f}]
        set ni [expr {-$gain * $tau_l * $w}]
        set dr [expr {1 - $w * $w * $tau_h * $tau_l}]
        set di [expr {$w * $tau_b}]
        set size [expr {$dr * $dr + $di * $di}]
        set hr [expr {($nr * $dr + $ni * $di) / $size}]
        set hi [expr {($ni * $dr - $nr * $di) / $size}]
        set next [expr {$real * $hr - $imaginary * $hi}]
        set imaginary [expr {$real * $hi + $imaginary * $hr}]
        set real $next
    }
    return [list $real $imaginary]
}
