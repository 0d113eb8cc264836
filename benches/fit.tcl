# Parameter fits of the Parvane amplifier model

namespace eval fit {}

proc fit::CheckPositive {args} {
    foreach {name value} $args {
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            error "$name must be a positive number, not \"$value\""
        }
    }
}

# Slew current of the tanh first stage. A step of vstep at the input gives
# an output slope of islew tanh(gm1 vstep / islew) / cc, which we solve for
# islew by bisection. The slope can never reach gm1 vstep / cc.
proc fit::slew_current {slew cc gm1 vstep} {
    CheckPositive slew $slew cc $cc gm1 $gm1 vstep $vstep
    set target [expr {$slew * $cc}]
    set limit [expr {$gm1 * $vstep}]
    if {$target >= $limit} {
        error [format "no slew current gives %.4g A: gm1 vstep is only %.4g A" $target $limit]
    }

    # islew tanh(x / islew) rises from 0 to x, and islew is at least the target.
    set low $target
    set high [expr {2.0 * $target}]
    for {set count 0} {$count < 200} {incr count} {
        if {$high * tanh($limit / $high) >= $target} {
            break
        }
        set high [expr {2.0 * $high}]
    }
    if {$count == 200} {
        error "no bracket for the slew current"
    }
    for {set count 0} {$count < 100} {incr count} {
        set middle [expr {0.5 * ($low + $high)}]
        if {$middle * tanh($limit / $middle) < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Poles p1 < p2 of a loop T0 / ((1 + jf/p1) (1 + jf/p2)) that crosses 1 at
# fc with the given phase margin. With a = atan(fc/p1) and b = atan(fc/p2),
# a + b is 180 degrees less the margin, and we bisect on a for |T(fc)| = 1.
proc fit::two_pole {t0 fc margin} {
    CheckPositive t0 $t0 fc $fc margin $margin
    set pi [expr {acos(-1.0)}]
    set phase [expr {$pi - $margin * $pi / 180.0}]
    if {$phase <= 0} {
        error "a phase margin of $margin degrees is out of reach of two poles"
    }
    set excess {{a t0 phase} {
        expr {1.0 / pow(cos($a) * cos($phase - $a), 2) - $t0 * $t0}
    }}

    set low [expr {0.5 * $phase}]
    set high [expr {min($phase, 0.5 * $pi)}]
    if {[apply $excess $low $t0 $phase] > 0
            || ($phase < 0.5 * $pi && [apply $excess $high $t0 $phase] < 0)} {
        error "no two-pole loop of gain $t0 crosses 1 at $fc Hz with $margin degrees of margin"
    }
    for {set count 0} {$count < 100} {incr count} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[apply $excess $middle $t0 $phase] < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set a [expr {0.5 * ($low + $high)}]
    return [list [expr {$fc / tan($a)}] [expr {$fc / tan($phase - $a)}]]
}

# Positive x at which a rising figure y(x) meets its target, by secant steps
# on log y against log x. The first step takes the given slope of log y over
# log x, and every step is held to a decade. The command is called with x
# appended and returns y. Returns x and y once y is within the relative
# tolerance of the target, and fails after count calls.
proc fit::log_secant {command target start slope count tolerance} {
    CheckPositive target $target start $start slope $slope tolerance $tolerance
    if {![string is integer -strict $count] || $count < 1} {
        error "count must be a whole number of calls, not \"$count\""
    }
    set goal [expr {log($target)}]
    set decade [expr {log(10.0)}]
    set x [expr {log($start)}]
    for {set call 1} {$call <= $count} {incr call} {
        set figure [{*}$command [expr {exp($x)}]]
        CheckPositive figure $figure
        if {abs($figure / $target - 1.0) <= $tolerance} {
            return [list [expr {exp($x)}] $figure]
        }
        set y [expr {log($figure)}]
        if {$call > 1} {
            set slope [expr {($y - $lastY) / ($x - $lastX)}]
            if {!($slope > 0)} {
                error [format "the figure does not rise with x: %.4g at %.4g, %.4g at %.4g" \
                    [expr {exp($lastY)}] [expr {exp($lastX)}] $figure [expr {exp($x)}]]
            }
        }
        set lastX $x
        set lastY $y
        set step [expr {($goal - $y) / $slope}]
        set x [expr {$x + max(-$decade, min($decade, $step))}]
    }
    error [format "no x within %.3g%% of %.4g after %d calls, the last gave %.4g" \
        [expr {100.0 * $tolerance}] $target $count $figure]
}

# Noise density left when a known part is taken out of a total, both in V/rtHz
proc fit::noise_less {total part} {
    CheckPositive total $total part $part
    if {$part >= $total} {
        error [format "the part %.4g is not below the total %.4g" $part $total]
    }
    return [expr {sqrt($total * $total - $part * $part)}]
}

# White density and flicker density at 1 Hz, both in V/rtHz, of a noise
# whose power is white^2 + flicker^2/f, from its densities at two frequencies
proc fit::noise_split {low_hz low high_hz high} {
    CheckPositive low_hz $low_hz low $low high_hz $high_hz high $high
    if {$low_hz >= $high_hz} {
        error "the first frequency must be the lower"
    }
    # Rounding in a white noise may leave a flicker power a little below zero.
    if {$low < $high * (1.0 - 1e-6)} {
        error "the noise rises with frequency"
    }
    set flicker [expr {max(0.0, ($low * $low - $high * $high) / (1.0 / $low_hz - 1.0 / $high_hz))}]
    set white [expr {$high * $high - $flicker / $high_hz}]
    if {$white < 0} {
        error "the noise falls faster than 1/f"
    }
    return [list [expr {sqrt($white)}] [expr {sqrt($flicker)}]]
}

# Unsigned error of a model's figure against the reference, in percent
proc fit::error_pct {model reference} {
    CheckPositive model $model reference $reference
    return [expr {100.0 * abs($model - $reference) / $reference}]
}

# Complex numbers as {re im}
proc fit::Product {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc fit::Quotient {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by a complex zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc fit::Plus {a re} {
    return [list [expr {[lindex $a 0] + $re}] [lindex $a 1]]
}

# Tail capacitance and mirror pole of the first stage, from how far the
# closed loop H at fc departs from what its loop gain T gives. The tail's
# current reaches n1 as x = k / (2 gm1) of the signal, and then
# H = (1/beta) T/(1+T) (1+x)/(1-x), with 1/beta from H and T at a low
# frequency. A tail capacitance seen through a mirror pole fm gives
# x = -a / (1 + j fc/fm), with a = ctail (2 pi fc)^2 / (4 gm1 2 pi fm).
# Each of low and high is a list {H T}, each a complex {re im}.
proc fit::common_mode {low high fc gm1} {
    CheckPositive fc $fc gm1 $gm1
    foreach value [concat {*}$low {*}$high] {
        if {![string is double -strict $value]} {
            error "\"$value\" is not a number"
        }
    }
    if {[llength [concat {*}$low]] != 4 || [llength [concat {*}$high]] != 4} {
        error "expected H and T as two complex numbers each"
    }
    lassign $low h0 t0
    lassign $high h t
    set gain [Quotient [Product $h0 [Plus $t0 1.0]] $t0]
    set ratio [Quotient [Product $h [Plus $t 1.0]] [Product $gain $t]]
    lassign [Quotient [Plus $ratio -1.0] [Plus $ratio 1.0]] re im
    if {!($re < 0) || !($im > 0)} {
        error [format "the closed loop at %.4g Hz departs from its loop gain by x = %.4g%+.4gj, not as a tail capacitance would" $fc $re $im]
    }
    set r [expr {$im / -$re}]
    set fmirror [expr {$fc / $r}]
    set a [expr {-$re * (1 + $r * $r)}]
    set pi [expr {acos(-1.0)}]
    return [list [expr {4 * $a * $gm1 * $fmirror / (2 * $pi * $fc * $fc)}] $fmirror]
}
