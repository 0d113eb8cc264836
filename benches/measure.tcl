# Measurements on ngspice wrdata tables for the Parvane testbenches

namespace eval measure {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Table reader

proc measure::read_table {path} {
    variable number

    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines [regexp -all -inline {\S+} $line]
        }
    }
    if {[llength $lines] == 0} {
        error "$path: empty file"
    }

    set names [lindex $lines 0]
    foreach name $names {
        if {[regexp $number $name]} {
            error "$path: the first line holds no vector names (set wr_vecnames)"
        }
    }

    # AC scale is one real column, and repeats of its name (a listed frequency as re, im) are dropped
    set scale [lindex $names 0]
    set keep {0}
    for {set column 1} {$column < [llength $names]} {incr column} {
        set name [lindex $names $column]
        if {$name eq $scale} {
            continue
        }
        if {$name in [lrange $names 1 $column-1]} {
            error "$path: $name is complex, write its real() and imag() instead"
        }
        lappend keep $column
    }

    set table [dict create]
    foreach column $keep {
        dict set table [lindex $names $column] {}
    }
    set line 1
    foreach fields [lrange $lines 1 end] {
        incr line
        if {[llength $fields] != [llength $names]} {
            error "$path: line $line has [llength $fields] fields, expected [llength $names]"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$path: line $line holds \"$field\", not a finite number"
            }
        }
        foreach column $keep {
            dict lappend table [lindex $names $column] [expr {double([lindex $fields $column])}]
        }
    }
    if {[llength $lines] < 3} {
        error "$path: fewer than 2 rows of data"
    }

    set previous -Inf
    foreach value [dict get $table $scale] {
        if {$value < $previous} {
            error "$path: the scale $scale goes backwards at $value"
        }
        set previous $value
    }
    return $table
}

# Shared steps

proc measure::CheckRecord {times args} {
    if {[llength $times] < 2} {
        error "fewer than 2 points in the record"
    }
    foreach values $args {
        if {[llength $values] != [llength $times]} {
            error "columns differ in length"
        }
    }
}

proc measure::Crossing {x0 y0 x1 y1 level} {
    if {$y1 == $y0} {
        return $x1
    }
    return [expr {$x0 + ($x1 - $x0) * ($level - $y0) / ($y1 - $y0)}]
}

# Returns the time at which the output last leaves the band around its last
# sample, or an empty string when it is in the band from the first sample on.
proc measure::LastExit {times output tolerance} {
    if {$tolerance <= 0} {
        error "tolerance must be positive"
    }
    set final [lindex $output end]
    for {set i [expr {[llength $output] - 1}]} {$i >= 0} {incr i -1} {
        set deviation [expr {[lindex $output $i] - $final}]
        if {abs($deviation) > $tolerance} {
            break
        }
    }
    if {$i < 0} {
        return ""
    }

    set start [lindex $times 0]
    set end [lindex $times end]
    if {[lindex $times $i] >= $end - 0.05 * ($end - $start)} {
        error "record too short to show settling"
    }

    set edge [expr {$deviation > 0 ? $tolerance : -$tolerance}]
    set next [expr {[lindex $output $i+1] - $final}]
    return [Crossing [lindex $times $i] $deviation [lindex $times $i+1] $next $edge]
}

proc measure::Decibels {real imag} {
    set gains {}
    foreach re $real im $imag {
        lappend gains [expr {20.0 * log10(max(hypot($re, $im), 1e-300))}]
    }
    return $gains
}

proc measure::CheckFrequencies {freqs} {
    if {[lindex $freqs 0] <= 0} {
        error "the lowest frequency must be above 0 Hz"
    }
}

# Time domain

proc measure::settle_time {times input output tolerance} {
    CheckRecord $times $input $output

    set initial [lindex $input 0]
    set change [expr {[lindex $input end] - $initial}]
    if {abs($change) < 1e-3} {
        error "no step in the input"
    }

    # Step start at 10% of the change
    set level [expr {0.1 * abs($change)}]
    set i 0
    foreach value $input {
        set offset [expr {abs($value - $initial)}]
        if {$offset > $level} {
            break
        }
        set previous $offset
        incr i
    }
    set start [Crossing [lindex $times $i-1] $previous [lindex $times $i] $offset $level]

    set exit [LastExit $times $output $tolerance]
    if {$exit eq ""} {
        return 0.0
    }
    return [expr {max(0.0, $exit - $start)}]
}

proc measure::startup_time {times supply output tolerance} {
    CheckRecord $times $supply $output

    set final [lindex $supply end]
    if {$final < 1e-3} {
        error "the supply never rises"
    }

    # Ramp end at 99.9% of the final supply
    set level [expr {0.999 * $final}]
    set i 0
    foreach value $supply {
        if {$value >= $level} {
            break
        }
        set previous $value
        incr i
    }
    if {$i == 0} {
        set ramp [lindex $times 0]
    } else {
        set ramp [Crossing [lindex $times $i-1] $previous [lindex $times $i] $value $level]
    }

    set exit [LastExit $times $output $tolerance]
    if {$exit eq ""} {
        return 0.0
    }
    return [expr {max(0.0, $exit - $ramp)}]
}

# The worse of several start-up times from one supply ramp. Returns the
# worst time, the index of the output that gave it, and every time.
proc measure::startup_worst {times supply outputs tolerance} {
    if {[llength $outputs] == 0} {
        error "no output to time"
    }
    set each {}
    foreach output $outputs {
        lappend each [startup_time $times $supply $output $tolerance]
    }
    set worst [tcl::mathfunc::max {*}$each]
    return [dict create worst $worst index [lsearch -exact -real $each $worst] each $each]
}

# The worse of several settling times in one record, each output timed from
# the step of its own input, with pairs a flat list of input and output.
# Returns the worst time, the index of the output that gave it, and every
# time. An output that never leaves its band missed the event and fails,
# named in the message by its place in names, or by its index.
proc measure::settle_worst {times pairs tolerance {names {}}} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "expected pairs of input and output, found [llength $pairs] records"
    }
    set each {}
    foreach {input output} $pairs {
        set time [settle_time $times $input $output $tolerance]
        if {$time <= 0} {
            set index [llength $each]
            set name [expr {$index < [llength $names] ? [lindex $names $index] : "output $index"}]
            error "$name is within its band throughout"
        }
        lappend each $time
    }
    set worst [tcl::mathfunc::max {*}$each]
    return [dict create worst $worst index [lsearch -exact -real $each $worst] each $each]
}

proc measure::falling_edges {times values threshold} {
    CheckRecord $times $values
    set edges {}
    for {set i 1} {$i < [llength $values]} {incr i} {
        set before [lindex $values $i-1]
        set after [lindex $values $i]
        if {$before > $threshold && $after <= $threshold} {
            lappend edges [Crossing [lindex $times $i-1] $before [lindex $times $i] $after $threshold]
        }
    }
    if {[llength $edges] == 0} {
        error "no falling edge through $threshold"
    }
    return $edges
}

proc measure::value_at {times values t} {
    CheckRecord $times $values
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t is outside the record"
    }

    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }

    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Worst sample against gain x input on the clock's falling edges. The sample
# is read delay after each edge and the input lead before it.
proc measure::worst_sample_error {times clock sample input gain delay {lead 0}} {
    CheckRecord $times $clock $sample $input
    set low [tcl::mathfunc::min {*}$clock]
    set high [tcl::mathfunc::max {*}$clock]
    set edges [falling_edges $times $clock [expr {($low + $high) / 2.0}]]

    set end [lindex $times end]
    set worst -1.0
    foreach edge $edges {
        if {$edge + $delay > $end} {
            error "the sample $delay after the edge at $edge lies past the record"
        }
        set held [value_at $times $sample [expr {$edge + $delay}]]
        set wanted [expr {$gain * [value_at $times $input [expr {$edge - $lead}]]}]
        set deviation [expr {abs($held - $wanted)}]
        if {$deviation > $worst} {
            set worst $deviation
            set at $edge
        }
    }
    return [dict create worst $worst at $at count [llength $edges]]
}

proc measure::mean {times values t0 t1} {
    CheckRecord $times $values
    if {$t1 <= $t0} {
        error "empty window from $t0 to $t1"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "window from $t0 to $t1 is outside the record"
    }

    set previousTime $t0
    set previousValue [value_at $times $values $t0]
    set area 0.0
    foreach t $times v $values {
        if {$t <= $t0} {
            continue
        }
        if {$t >= $t1} {
            break
        }
        set area [expr {$area + 0.5 * ($v + $previousValue) * ($t - $previousTime)}]
        set previousTime $t
        set previousValue $v
    }
    set last [value_at $times $values $t1]
    set area [expr {$area + 0.5 * ($last + $previousValue) * ($t1 - $previousTime)}]
    return [expr {$area / ($t1 - $t0)}]
}

# Mean of values from the time the output last leaves the band around its
# final value to the end of the record. Returns the mean and that time.
proc measure::settled_mean {times values output tolerance} {
    CheckRecord $times $values $output
    set from [LastExit $times $output $tolerance]
    if {$from eq ""} {
        error "the output is within its band from the first sample on"
    }
    return [dict create mean [mean $times $values $from [lindex $times end]] from $from]
}

# Frequency domain

proc measure::bandwidth_3db {freqs real imag} {
    CheckRecord $freqs $real $imag
    CheckFrequencies $freqs

    set gains [Decibels $real $imag]
    set level [expr {[lindex $gains 0] - 10.0 * log10(2.0)}]
    for {set i 1} {$i < [llength $gains]} {incr i} {
        if {[lindex $gains $i] <= $level} {
            set x [Crossing \
                [expr {log([lindex $freqs $i-1])}] [lindex $gains $i-1] \
                [expr {log([lindex $freqs $i])}] [lindex $gains $i] $level]
            return [expr {exp($x)}]
        }
    }
    error "the response never falls by 3 dB"
}

# Phase in degrees, unwrapped from the first point on
proc measure::unwrapped_phase {real imag} {
    set degrees [expr {180.0 / acos(-1.0)}]
    set phases {}
    foreach re $real im $imag {
        set raw [expr {atan2($im, $re) * $degrees}]
        if {[llength $phases] == 0} {
            set phase $raw
        } else {
            set step [expr {$raw - $last}]
            set phase [expr {$phase + $step - 360.0 * round($step / 360.0)}]
        }
        set last $raw
        lappend phases $phase
    }
    return $phases
}

proc measure::loop_figures {freqs real imag} {
    CheckRecord $freqs $real $imag
    CheckFrequencies $freqs

    set gains [Decibels $real $imag]
    if {[lindex $gains 0] <= 0} {
        error "the loop gain at the lowest frequency is not above 1"
    }

    set phases [unwrapped_phase $real $imag]

    # A return ratio taken with the wrong sign starts near 180 degrees and
    # would pass as a large margin, so we refuse it.
    if {abs([lindex $phases 0]) > 135.0} {
        error "the loop gain is not positive at the lowest frequency, check the sign of the return ratio"
    }

    for {set i 1} {$i < [llength $gains]} {incr i} {
        if {[lindex $gains $i] <= 0} {
            set g0 [lindex $gains $i-1]
            set g1 [lindex $gains $i]
            set fraction [expr {$g0 / ($g0 - $g1)}]
            set x0 [expr {log([lindex $freqs $i-1])}]
            set x1 [expr {log([lindex $freqs $i])}]
            set p0 [lindex $phases $i-1]
            set p1 [lindex $phases $i]
            return [dict create \
                dc_db [lindex $gains 0] \
                crossover_hz [expr {exp($x0 + $fraction * ($x1 - $x0))}] \
                pm_deg [expr {180.0 + $p0 + $fraction * ($p1 - $p0)}]]
        }
    }
    error "the loop gain never falls through 1"
}

# Rejection of the supply against the input in dB, at each frequency, from
# OUT's response to each source. It is positive where the supply reaches OUT
# weaker than the input does.
proc measure::rejection_db {freqs supplyRe supplyIm inputRe inputIm} {
    CheckRecord $freqs $supplyRe $supplyIm $inputRe $inputIm
    CheckFrequencies $freqs

    set rejection {}
    foreach f $freqs sre $supplyRe sim $supplyIm hre $inputRe him $inputIm {
        set supply [expr {hypot($sre, $sim)}]
        set input [expr {hypot($hre, $him)}]
        if {$supply == 0} {
            error "no response to the supply at $f Hz"
        }
        if {$input == 0} {
            error "no response to the input at $f Hz"
        }
        lappend rejection [expr {20.0 * log10($input / $supply)}]
    }
    return $rejection
}

# A value of a frequency sweep at one frequency, interpolated in log f
proc measure::at_frequency {freqs values frequency} {
    CheckRecord $freqs $values
    CheckFrequencies $freqs
    if {$frequency < [lindex $freqs 0] || $frequency > [lindex $freqs end]} {
        error "$frequency Hz is outside the sweep"
    }
    return [value_at [lmap f $freqs {expr {log($f)}}] $values [expr {log($frequency)}]]
}

# Root of the integral of a noise density's square from the sweep's lowest
# frequency to upper, by trapezoids in linear frequency
proc measure::integrated_noise {freqs density upper} {
    CheckRecord $freqs $density
    CheckFrequencies $freqs
    if {$upper <= [lindex $freqs 0] || $upper > [lindex $freqs end]} {
        error "$upper Hz is outside the sweep"
    }
    foreach value $density {
        if {$value < 0} {
            error "negative noise density $value"
        }
    }

    set power 0.0
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set f0 [lindex $freqs $i-1]
        set f1 [lindex $freqs $i]
        set p0 [expr {[lindex $density $i-1] ** 2}]
        set p1 [expr {[lindex $density $i] ** 2}]
        if {$f1 >= $upper} {
            set last [expr {$p0 + ($p1 - $p0) * ($upper - $f0) / ($f1 - $f0)}]
            set power [expr {$power + 0.5 * ($p0 + $last) * ($upper - $f0)}]
            break
        }
        set power [expr {$power + 0.5 * ($p0 + $p1) * ($f1 - $f0)}]
    }
    return [expr {sqrt($power)}]
}

# Sampled spectrum

# Falling edges through the middle of the clock's swing
proc measure::clock_edges {times clock} {
    set low [tcl::mathfunc::min {*}$clock]
    set high [tcl::mathfunc::max {*}$clock]
    return [falling_edges $times $clock [expr {($low + $high) / 2.0}]]
}

# The values at a fixed delay from each of the last count falling edges of
# the clock, so that a settling lead at the start of the record is dropped.
proc measure::edge_samples {times clock values delay count} {
    CheckRecord $times $clock $values
    set edges [clock_edges $times $clock]
    if {[llength $edges] < $count} {
        error "[llength $edges] clock edges in the record, expected $count"
    }

    set end [lindex $times end]
    set samples {}
    foreach edge [lrange $edges end-[expr {$count - 1}] end] {
        if {$edge + $delay > $end} {
            error "the sample $delay after the edge at $edge lies past the record"
        }
        lappend samples [value_at $times $values [expr {$edge + $delay}]]
    }
    return $samples
}

# Power of each bin from 0 to N/2 of a DFT of N real samples, one-sided and
# scaled so that a full-bin sine of amplitude A gives A^2/2.
proc measure::power_spectrum {samples} {
    set count [llength $samples]
    if {$count < 16 || $count % 2} {
        error "$count samples, expected an even number of 16 or more"
    }
    set pi [expr {acos(-1.0)}]
    set cosines {}
    set sines {}
    for {set n 0} {$n < $count} {incr n} {
        lappend cosines [expr {cos(2.0 * $pi * $n / $count)}]
        lappend sines [expr {sin(2.0 * $pi * $n / $count)}]
    }

    set powers {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set re 0.0
        set im 0.0
        set n 0
        foreach value $samples {
            set phase [expr {($bin * $n) % $count}]
            set re [expr {$re + $value * [lindex $cosines $phase]}]
            set im [expr {$im - $value * [lindex $sines $phase]}]
            incr n
        }
        set power [expr {($re * $re + $im * $im) / double($count * $count)}]
        if {$bin != 0 && $bin != $count / 2} {
            set power [expr {2.0 * $power}]
        }
        lappend powers $power
    }
    return $powers
}

# Bin of a tone at bin times harmonic, folded into the first Nyquist zone
proc measure::folded_bin {bin harmonic count} {
    set folded [expr {($bin * $harmonic) % $count}]
    if {$folded > $count / 2} {
        set folded [expr {$count - $folded}]
    }
    return $folded
}

# SNDR, THD and SFDR of a coherently sampled sine, with a rectangular
# window. The fundamental is the largest bin other than DC. THD takes
# harmonics 2 to 5, and a bin that two harmonics fold onto counts once.
proc measure::sine_figures {samples} {
    set powers [power_spectrum $samples]
    set count [llength $samples]

    set bin 1
    for {set k 2} {$k < [llength $powers]} {incr k} {
        if {[lindex $powers $k] > [lindex $powers $bin]} {
            set bin $k
        }
    }

    # Without a tone the bins hold only rounding, far below the largest sample squared.
    set signal [lindex $powers $bin]
    set peak [tcl::mathfunc::max {*}[lmap value $samples {expr {$value * $value}}]]
    if {$signal <= 1e-12 * $peak} {
        error "no tone in the samples"
    }

    set rest 0.0
    set spur 0.0
    for {set k 1} {$k < [llength $powers]} {incr k} {
        if {$k != $bin} {
            set rest [expr {$rest + [lindex $powers $k]}]
            set spur [expr {max($spur, [lindex $powers $k])}]
        }
    }

    set figures [dict create bin $bin]
    set distortion 0.0
    set counted {}
    foreach harmonic {2 3 4 5} {
        set folded [folded_bin $bin $harmonic $count]
        if {$folded == 0 || $folded == $bin} {
            error "harmonic $harmonic of bin $bin folds onto [expr {$folded ? "the fundamental" : "DC"}]"
        }
        set power [lindex $powers $folded]
        dict set figures h${harmonic}_dbc [power_ratio_db $power $signal]
        if {$folded ni $counted} {
            set distortion [expr {$distortion + $power}]
            lappend counted $folded
        }
    }

    dict set figures sndr_db [expr {-[power_ratio_db $rest $signal]}]
    dict set figures thd_db [power_ratio_db $distortion $signal]
    dict set figures sfdr_db [expr {-[power_ratio_db $spur $signal]}]
    return $figures
}

# A power ratio in dB, floored at -300 dB for an exact zero
proc measure::power_ratio_db {power reference} {
    expr {10.0 * log10(max($power / $reference, 1e-30))}
}

# Largest change of the output over any span of one window, per second, in
# the direction of its overall step. Spans start only once the output has
# moved 10% of its step, so the kick that the input edge couples to the
# output, and the fast recovery from it, stay out of the figure.
proc measure::slew_rate {times output window} {
    CheckRecord $times $output
    if {$window <= 0} {
        error "window must be positive"
    }
    set initial [lindex $output 0]
    set change [expr {[lindex $output end] - $initial}]
    if {abs($change) < 1e-3} {
        error "no step in the output"
    }
    set direction [expr {$change > 0 ? 1.0 : -1.0}]

    set end [lindex $times end]
    set largest -Inf
    set started 0
    foreach t $times v $output {
        if {$t + $window > $end} {
            break
        }
        if {!$started && $direction * ($v - $initial) < 0.1 * abs($change)} {
            continue
        }
        set started 1
        set rise [expr {$direction * ([value_at $times $output [expr {$t + $window}]] - $v)}]
        if {$rise > $largest} {
            set largest $rise
        }
    }
    if {!$started} {
        error "record too short for the window"
    }
    return [expr {$largest / $window}]
}
