# Parvane model bench: fits model/parvane_amp.va to the transistors at one corner and mode

set root [pwd]
source [file join $root benches measure.tcl]
source [file join $root benches fit.tcl]
source [file join $root benches decks.tcl]

set header [setting SIGNOFF_HEADER]
set netlist [setting SIGNOFF_NETLIST]
set folder [setting SIGNOFF_DIR]
set lp [setting SIGNOFF_LP]
set vdd [setting SIGNOFF_VDD]
set osdi [file join $root build model parvane_amp.osdi]

# Compensation capacitance of each mode, Ca + Cb and Ca alone
array set modes {
    0 {suffix full cc 5.5e-12}
    1 {suffix lp cc 4e-12}
}

# Deck building

# Each include of the plain decks maps to lines of the generated deck. Any
# other include of the project is copied in, so its own includes map too.
proc include_map {side} {
    global root netlist
    set map [dict create \
        benches/input_noise.spice [list ".include [file join $root benches noise_spectrum.spice]"]]
    if {$side eq "transistors"} {
        dict set map benches/leaves.spice [list \
            ".include $netlist" ".include [file join $root circuits parvane.spice]"]
    } else {
        dict set map benches/leaves.spice [list \
            ".include $netlist" ".include [file join $root model parvane.spice]"]
        dict set map benches/amplifier.spice [list ".include [file join $root model amplifier.spice]"]
    }
    return $map
}

# The model card holds the fitted set of the mode under test. The other
# mode's set keeps its defaults and has no weight.
proc model_card {parameters} {
    global lp modes
    set suffix [dict get $modes($lp) suffix]
    set card ".model parvane_amp parvane_amp"
    dict for {name value} $parameters {
        append card [format " %s_%s=%.9g" $name $suffix $value]
    }
    return $card
}

proc write_deck {bench side path parameters} {
    global header
    set lines [expand benches/$bench.sp [include_map $side]]

    # The header sets lp, so the deck's own setting goes.
    set own [lsearch -all -regexp $lines {^\.param\s+lp\s*=}]
    if {[llength $own] != 1} {
        error "benches/$bench.sp: expected one .param lp line, found [llength $own]"
    }
    set lines [lreplace $lines [lindex $own 0] [lindex $own 0]]

    set title "[lindex $lines 0] ($side)"
    set deck [list $title ".include $header"]
    if {$side eq "model"} {
        lappend deck [model_card $parameters]
    }
    lappend deck {*}[lrange $lines 1 end] .end

    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
}

# Simulation

set runs 0

# Runs one bench on one side in a folder of its own and returns the folder.
proc simulate {bench side {parameters {}}} {
    global folder osdi runs
    incr runs
    set run [file join $folder [format "%02d_%s_%s" $runs $side $bench]]
    file mkdir $run
    write_deck $bench $side [file join $run deck.sp] $parameters

    set init {}
    if {$side eq "model"} {
        lappend init "osdi '$osdi'"
    }
    if {[catch {run_ngspice $run deck.sp $init} message]} {
        error "$side $bench: $message"
    }
    return $run
}

proc column {run file name} {
    set table [measure::read_table [file join $run $file]]
    if {![dict exists $table $name]} {
        error "[file join $run $file]: no column $name"
    }
    return [dict get $table $name]
}

proc printed {run name} {
    set channel [open [file join $run deck.log]]
    set log [read $channel]
    close $channel
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "[file join $run deck.log]: no figure $name"
    }
    return $value
}

# Figures of each bench

proc loop_figures {side {parameters {}}} {
    set run [simulate loop $side $parameters]
    set figures [measure::loop_figures [column $run loop.dat frequency] \
        [column $run loop.dat tre] [column $run loop.dat tim]]
    set gain [expr {hypot([lindex [column $run gain.dat are] 0], [lindex [column $run gain.dat aim] 0])}]
    dict set figures gain $gain
    dict set figures run $run
    return $figures
}

proc bandwidth {side {parameters {}}} {
    set run [simulate closed_loop $side $parameters]
    return [list [measure::bandwidth_3db [column $run closed.dat frequency] \
        [column $run closed.dat hre] [column $run closed.dat him]] $run]
}

# A complex response of a sweep at one frequency
proc response_at {run file prefix frequency} {
    set freqs [column $run $file frequency]
    lmap part {re im} {
        measure::at_frequency $freqs [column $run $file $prefix$part] $frequency
    }
}

# Settling time to 1 mV and slew rate over 2 ns windows, and the input step
proc step_figures {side {parameters {}}} {
    set run [simulate settle $side $parameters]
    set times [column $run settle.dat time]
    set input [column $run settle.dat v(src)]
    set output [column $run settle.dat v(out)]
    return [dict create \
        settle [measure::settle_time $times $input $output 1e-3] \
        slew [measure::slew_rate $times $output 2e-9] \
        step [expr {[lindex $input end] - [lindex $input 0]}]]
}

proc offset {side {parameters {}}} {
    set run [simulate offset $side $parameters]
    return [expr {1e-3 * [printed $run vos_mv]}]
}

# Wake-up time from EN's edge, the worse of the two inputs
proc wake_time {side {parameters {}}} {
    set run [simulate wake $side $parameters]
    set edge [column $run wake.dat v(en_src)]
    set pairs [list $edge [column $run wake.dat v(out_top)] $edge [column $run wake.dat v(out_bottom)]]
    if {[catch {measure::settle_worst [column $run wake.dat time] $pairs 1e-3} result]} {
        error "[file join $run wake.dat]: $result"
    }
    return [dict get $result worst]
}

# The model's wake-up time with the lag's time constant tau
proc wake_at_tau {parameters tau} {
    dict set parameters tau $tau
    return [wake_time model $parameters]
}

# Input-referred noise at 1 kHz and 100 kHz, V/rtHz
proc noise {side {parameters {}}} {
    set run [simulate noise $side $parameters]
    set freqs [column $run noise.dat frequency]
    set density [column $run noise.dat inoise_spectrum]
    if {abs([lindex $freqs 0] / 1e3 - 1) > 1e-6 || abs([lindex $freqs end] / 1e5 - 1) > 1e-6} {
        error "noise.dat: expected 1 kHz to 100 kHz, found [lindex $freqs 0] to [lindex $freqs end]"
    }
    return [list [lindex $density 0] [lindex $density end]]
}

# Fit

proc fit_model {} {
    global lp modes vdd
    set pi [expr {acos(-1.0)}]
    set cc [dict get $modes($lp) cc]

    # transistors
    set loop [loop_figures transistors]
    lassign [bandwidth transistors] closed closed_run
    set step [step_figures transistors]
    set vos [offset transistors]
    lassign [noise transistors] noise_low noise_high
    set wake [wake_time transistors]

    # Gain, and a two-pole start for the crossover and the margin. The
    # model's first pole is gm1/(2 pi a0 cc).
    set a0 [dict get $loop gain]
    set parameters [dict create vos 0.0 a0 $a0 gm1 1e-3 cc $cc islew 1.0 p2 1e7 white 0.0 flicker 0.0 \
        ctail 0.0 fmirror 1e7]
    set target_fc [dict get $loop crossover_hz]
    set target_pm [dict get $loop pm_deg]
    set loop_gain [expr {pow(10.0, [dict get $loop dc_db] / 20.0)}]
    set aim_fc $target_fc
    set aim_pm $target_pm

    # The model's own loop holds the divider, its tap and the load, so we
    # correct the aim by what the last run missed, up to three times. The
    # tail's term, fitted after the first pass, moves the loop too, so a
    # second pass fits the loop again from the aim the first one left.
    foreach pass {two_pole tail} {
        for {set attempt 0} {$attempt < 4} {incr attempt} {
            lassign [fit::two_pole $loop_gain $aim_fc $aim_pm] p1 p2
            dict set parameters gm1 [expr {2 * $pi * $p1 * $a0 * $cc}]
            dict set parameters p2 $p2
            set model_loop [loop_figures model $parameters]
            set fc [dict get $model_loop crossover_hz]
            set pm [dict get $model_loop pm_deg]
            if {abs($fc / $target_fc - 1) < 0.005 && abs($pm - $target_pm) < 0.3} {
                break
            }
            set aim_fc [expr {$aim_fc * $target_fc / $fc}]
            set aim_pm [expr {$aim_pm + $target_pm - $pm}]
            set loop_gain [expr {pow(10.0, [dict get $model_loop dc_db] / 20.0)}]
        }
        if {$pass eq "tail"} {
            break
        }

        # Tail capacitance and mirror pole, from the transistors' closed
        # loop against their loop gain an octave above the crossover. Fitted
        # at the crossover itself, the mirror pole came out lower and the
        # model's step settled slower still.
        set loop_run [dict get $loop run]
        set lowest [lindex [column $closed_run closed.dat frequency] 0]
        set low [list [response_at $closed_run closed.dat h $lowest] [response_at $loop_run loop.dat t $lowest]]
        set fit_hz [expr {2 * $target_fc}]
        set high [list [response_at $closed_run closed.dat h $fit_hz] [response_at $loop_run loop.dat t $fit_hz]]
        lassign [fit::common_mode $low $high $fit_hz [dict get $parameters gm1]] ctail fmirror
        dict set parameters ctail $ctail
        dict set parameters fmirror $fmirror
    }

    # Offset, from the output's rest at mid-supply and one correction
    dict set parameters vos [expr {(0.85 - 0.5 * $vdd) / $a0 - $vos}]
    set model_vos [offset model $parameters]
    dict set parameters vos [expr {[dict get $parameters vos] + $model_vos - $vos}]
    set model_vos [offset model $parameters]

    # Slew current through the tanh, corrected by the model's own step
    set aim_slew [dict get $step slew]
    for {set attempt 0} {$attempt < 3} {incr attempt} {
        dict set parameters islew [fit::slew_current $aim_slew $cc [dict get $parameters gm1] [dict get $step step]]
        set model_step [step_figures model $parameters]
        set ratio [expr {[dict get $step slew] / [dict get $model_step slew]}]
        if {abs($ratio - 1) < 0.005} {
            break
        }
        set aim_slew [expr {$aim_slew * $ratio}]
    }

    # Noise, less the divider's own as the model's loop gives it
    lassign [noise model $parameters] divider_low divider_high
    lassign [fit::noise_split 1e3 [fit::noise_less $noise_low $divider_low] \
        1e5 [fit::noise_less $noise_high $divider_high]] white flicker
    dict set parameters white $white
    dict set parameters flicker $flicker
    lassign [noise model $parameters] model_low model_high

    # Wake-up lag. While the lag ramps the slew current, the model's wake
    # time grows about as the root of tau, so the search starts at the
    # transistors' wake time with that slope.
    lassign [fit::log_secant [list wake_at_tau $parameters] $wake $wake 0.5 6 0.005] tau model_wake
    dict set parameters tau $tau

    set model_closed [lindex [bandwidth model $parameters] 0]

    return [list \
        bw_error_pct [fit::error_pct $model_closed $closed] \
        bw_mhz [expr {$closed / 1e6}] \
        bw_model_mhz [expr {$model_closed / 1e6}] \
        crossover_mhz [expr {$target_fc / 1e6}] \
        crossover_model_mhz [expr {$fc / 1e6}] \
        pm_deg $target_pm \
        pm_model_deg $pm \
        slew_vus [expr {[dict get $step slew] / 1e6}] \
        slew_model_vus [expr {[dict get $model_step slew] / 1e6}] \
        settle_ns [expr {[dict get $step settle] * 1e9}] \
        settle_model_ns [expr {[dict get $model_step settle] * 1e9}] \
        en_nv [expr {$noise_high * 1e9}] \
        en_model_nv [expr {$model_high * 1e9}] \
        en_1k_nv [expr {$noise_low * 1e9}] \
        en_1k_model_nv [expr {$model_low * 1e9}] \
        divider_nv [expr {$divider_high * 1e9}] \
        wake_us [expr {$wake * 1e6}] \
        wake_model_us [expr {$model_wake * 1e6}] \
        offset_mv [expr {$vos * 1e3}] \
        offset_model_mv [expr {$model_vos * 1e3}] \
        a0_db [expr {20 * log10($a0)}] \
        gm1_ms [expr {[dict get $parameters gm1] * 1e3}] \
        p2_mhz [expr {[dict get $parameters p2] / 1e6}] \
        ctail_pf [expr {[dict get $parameters ctail] * 1e12}] \
        fmirror_mhz [expr {[dict get $parameters fmirror] / 1e6}] \
        islew_ua [expr {[dict get $parameters islew] * 1e6}] \
        vos_mv [expr {[dict get $parameters vos] * 1e3}] \
        white_nv [expr {$white * 1e9}] \
        flicker_uv [expr {$flicker * 1e6}] \
        tau_us [expr {$tau * 1e6}]]
}

if {[catch {
    if {![file isfile $osdi]} {
        error "$osdi is missing, run make model"
    }
    if {![info exists modes($lp)]} {
        error "SIGNOFF_LP is $lp, expected 0 or 1"
    }
    set figures [fit_model]
} message]} {
    puts stderr "model.tcl: $message"
    exit 1
}
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
