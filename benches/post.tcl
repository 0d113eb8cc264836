# Figures of one Parvane testbench from the tables its deck wrote

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc folder {} {
    global env
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        return $env(SIGNOFF_DIR)
    }
    return "."
}

proc column {file name} {
    global tables
    if {![info exists tables($file)]} {
        set tables($file) [measure::read_table [file join [folder] $file]]
    }
    if {![dict exists $tables($file) $name]} {
        error "$file: no column $name"
    }
    return [dict get $tables($file) $name]
}

# Settling times to 1 mV of several outputs in one table, each timed from
# the step of its own input and named for the event that it must show. The
# figures are NAME_UNIT, the worst, and NAME_SIDE_UNIT for each output.
proc settling_figures {file name unit scale outputs} {
    set pairs {}
    set events {}
    foreach {side input output event} $outputs {
        lappend pairs [column $file $input] [column $file $output]
        lappend events $event
    }
    if {[catch {measure::settle_worst [column $file time] $pairs 1e-3 $events} result]} {
        error "$file: $result"
    }
    set figures [list ${name}_$unit [expr {[dict get $result worst] * $scale}]]
    foreach {side input output event} $outputs time [dict get $result each] {
        lappend figures ${name}_${side}_$unit [expr {$time * $scale}]
    }
    return $figures
}

proc figures {bench} {
    switch -- $bench {
        loop {
            set figures [measure::loop_figures [column loop.dat frequency] \
                [column loop.dat tre] [column loop.dat tim]]
            set re [lindex [column gain.dat are] 0]
            set im [lindex [column gain.dat aim] 0]
            if {hypot($re, $im) == 0} {
                error "gain.dat: zero open-loop gain at the lowest frequency"
            }
            return [list \
                gain_db [expr {20.0 * log10(hypot($re, $im))}] \
                pm_deg [dict get $figures pm_deg] \
                crossover_mhz [expr {[dict get $figures crossover_hz] / 1e6}]]
        }
        closed_loop {
            set re [column closed.dat hre]
            set im [column closed.dat him]
            set bandwidth [measure::bandwidth_3db [column closed.dat frequency] $re $im]
            return [list \
                bw_mhz [expr {$bandwidth / 1e6}] \
                dc_gain [expr {hypot([lindex $re 0], [lindex $im 0])}]]
        }
        settle {
            set time [measure::settle_time [column settle.dat time] \
                [column settle.dat v(src)] [column settle.dat v(out)] 1e-3]
            return [list settle_ns [expr {$time * 1e9}]]
        }
        mode_change {
            set time [measure::settle_time [column mode.dat time] \
                [column mode.dat v(lp_src)] [column mode.dat v(out)] 1e-3]
            return [list recover_ns [expr {$time * 1e9}]]
        }
        overload {
            # While the input is out of range OUT sits at a rail.
            return [settling_figures overload.dat recover ns 1e9 {
                above v(src_above) v(out_above) "OUT overloaded above the range"
                below v(src_below) v(out_below) "OUT overloaded below the range"
            }]
        }
        wake {
            # In shutdown OUT sits near VSS, far from either final value.
            return [settling_figures wake.dat wake us 1e6 {
                top v(en_src) v(out_top) "OUT woken at 337.5 mV in"
                bottom v(en_src) v(out_bottom) "OUT woken at 87.5 mV in"
            }]
        }
        shutdown {
            set result [measure::settled_mean [column shutdown.dat time] \
                [column shutdown.dat i(vdd)] [column shutdown.dat v(out)] 1e-3]

            # ngspice gives a source's current into its positive node, so the
            # current drawn from the supply is the negative of i(vdd).
            set current [expr {-[dict get $result mean]}]
            if {$current < 0} {
                error "shutdown.dat: the supply takes in [format %.3g [expr {-$current}]] A once OUT has fallen"
            }
            return [list \
                current_ua [expr {$current * 1e6}] \
                from_us [expr {[dict get $result from] * 1e6}] \
                out_mv [expr {[lindex [column shutdown.dat v(out)] end] * 1e3}]]
        }
        function {
            set result [measure::worst_sample_error [column function.dat time] \
                [column function.dat v(track)] [column function.dat held] \
                [column function.dat v(src)] 4.0 20e-9]

            # The ADC switch's own error is the held sample against OUT 5 ns
            # before the edge, because the bottom switch opens 3 ns before it
            # and the top switch's charge kicks OUT at the edge itself.
            set switch [measure::worst_sample_error [column function.dat time] \
                [column function.dat v(track)] [column function.dat held] \
                [column function.dat v(out)] 1.0 20e-9 5e-9]
            return [list \
                error_mv [expr {[dict get $result worst] * 1e3}] \
                samples [dict get $result count] \
                worst_at_us [expr {[dict get $result at] * 1e6}] \
                switch_mv [expr {[dict get $switch worst] * 1e3}]]
        }
        linearity {
            return [linearity]
        }
        startup {
            set times [column startup.dat time]
            set supply [column startup.dat v(vdd)]
            set outputs [list [column startup.dat v(out)] [column startup.dat v(out_late)]]
            set result [measure::startup_worst $times $supply $outputs 1e-3]

            # The late reference holds OUT away from its final value past the
            # ramp, so a zero means the bench does not see the start-up.
            if {[dict get $result worst] <= 0} {
                error "startup.dat: OUT settles within the supply ramp in both cases"
            }
            lassign [dict get $result each] together late
            return [list \
                start_us [expr {[dict get $result worst] * 1e6}] \
                start_together_us [expr {$together * 1e6}] \
                start_late_us [expr {$late * 1e6}]]
        }
        psrr {
            set freqs [column psrr.dat frequency]
            set rejection [measure::rejection_db $freqs \
                [column psrr.dat sre] [column psrr.dat sim] \
                [column psrr.dat hre] [column psrr.dat him]]
            set figures {}
            foreach {name frequency} {100 100 1k 1e3 10k 1e4 100k 1e5 1m 1e6 10m 1e7} {
                lappend figures psrr_db_$name [measure::at_frequency $freqs $rejection $frequency]
            }
            return $figures
        }
        noise_density {
            set bandwidth [measure::bandwidth_3db [column closed.dat frequency] \
                [column closed.dat hre] [column closed.dat him]]
            set freqs [column noise.dat frequency]
            set input [column noise.dat inoise_nv]
            set output [lmap value [column noise.dat onoise_nv] {expr {$value * 1e-9}}]
            return [list \
                en_nv_1k [measure::at_frequency $freqs $input 1e3] \
                en_nv_100k [measure::at_frequency $freqs $input 1e5] \
                bw_mhz [expr {$bandwidth / 1e6}] \
                out_noise_uv [expr {[measure::integrated_noise $freqs $output $bandwidth] * 1e6}]]
        }
        default {
            error "unknown bench \"$bench\", expected loop, closed_loop, settle, mode_change, overload, wake, shutdown, function, linearity, startup, psrr or noise_density"
        }
    }
}

# Spectra of the 256 samples of OUT at the sampling instants, of the held
# samples and of the reference ADC's. Writes spectrum.dat beside the table.
# OUT is read 5 ns ahead of the track edge, just before EARLY opens the
# bottom plate, because the switches' gate edges then kick OUT by several mV.
proc linearity {} {
    set times [column linearity.dat time]
    set clock [column linearity.dat v(track)]
    set count 256
    set records [dict create \
        out [measure::edge_samples $times $clock [column linearity.dat v(out)] -5e-9 $count] \
        held [measure::edge_samples $times $clock [column linearity.dat held] 20e-9 $count] \
        ideal [measure::edge_samples $times $clock [column linearity.dat held_ideal] 20e-9 $count]]

    set edges [measure::clock_edges $times $clock]
    set rate [expr {($count - 1) / ([lindex $edges end] - [lindex $edges end-[expr {$count - 1}]])}]

    set result [list samples $count]
    set spectra {}
    dict for {name samples} $records {
        set figures [measure::sine_figures $samples]
        lappend spectra [measure::power_spectrum $samples]
        if {$name eq "out"} {
            set bin [dict get $figures bin]
            lappend result fin_khz [expr {$bin * $rate / $count / 1e3}]
        } elseif {[dict get $figures bin] != $bin} {
            error "linearity.dat: the $name samples peak in bin [dict get $figures bin], OUT in bin $bin"
        }
        foreach figure {sndr thd sfdr} {
            lappend result ${figure}_${name}_db [dict get $figures ${figure}_db]
        }
        foreach harmonic {2 3 4 5} {
            lappend result h${harmonic}_${name}_dbc [dict get $figures h${harmonic}_dbc]
        }
    }

    # spectrum in dB against each record's fundamental
    set channel [open [file join [folder] spectrum.dat] w]
    puts $channel "bin frequency [lmap name [dict keys $records] {string cat $name _dbc}]"
    for {set k 0} {$k <= $count / 2} {incr k} {
        set line [list $k [format %.8g [expr {$k * $rate / $count}]]]
        foreach powers $spectra {
            lappend line [format %.3f [measure::power_ratio_db [lindex $powers $k] [lindex $powers $bin]]]
        }
        puts $channel [join $line " "]
    }
    close $channel
    return $result
}

if {$argc != 1} {
    puts stderr "usage: tclsh benches/post.tcl BENCH"
    exit 1
}
if {[catch {figures [lindex $argv 0]} result]} {
    puts stderr "post.tcl: $result"
    exit 1
}
foreach {name value} $result {
    puts [format "%s = %.6g" $name $value]
}
