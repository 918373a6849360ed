set here [file dirname [file normalize [info script]]]
foreach library {pulse linearity noise settle loop sequence} {
    source [file join $here $library.tcl]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc run_file {name} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} { waveform::fail "SIGNOFF_DIR is not set" }
    return [file join $env(SIGNOFF_DIR) $name]
}

proc scalars {} {
    return [waveform::read_scalars [run_file run.log]]
}

# a pulse record: baseline over the 200 ns before the injection
proc pulse_record {file column t_inject} {
    return [pulse_columns [waveform::read_table [run_file $file]] $column $t_inject]
}

proc pulse_columns {table column t_inject} {
    set times [waveform::column $table time]
    set values [waveform::column $table $column]
    set base [pulse::baseline $times $values $t_inject 200e-9]
    return [list $times $values $base]
}

proc pulse_amplitude {file t_inject} {
    lassign [pulse_record $file vdiff $t_inject] times values base
    return [dict get [pulse::peak $times $values $t_inject $base] amplitude]
}

proc measure_channel {} {
    set log [scalars]
    set t_inject [waveform::scalar $log inject_time]
    set charge [waveform::scalar $log charge_fc]
    lassign [pulse_record channel.txt vdiff $t_inject] times values base
    set amplitude [dict get [pulse::peak $times $values $t_inject $base] amplitude]
    figure baseline_v $base
    figure measured_amplitude_v $amplitude
    # the amplitude for exactly 60 fC, from the charge that the test source delivered
    figure amplitude_v [expr {$amplitude * 60.0 / $charge}]
    figure peaking_ns [expr {1e9 * [pulse::peaking_time $times $values $t_inject $base]}]
}

proc measure_pulse {} {
    set log [scalars]
    set t_inject [waveform::scalar $log inject_time]
    set table [waveform::read_table [run_file pulse.txt]]
    lassign [pulse_columns $table vdiff $t_inject] times values base
    figure baseline_v $base
    figure amplitude_v [dict get [pulse::peak $times $values $t_inject $base] amplitude]
    figure peaking_ns [expr {1e9 * [pulse::peaking_time $times $values $t_inject $base]}]
    figure undershoot_pct [pulse::undershoot $times $values $t_inject $base 10e-6]

    # reference disturbance, which the idle Cf2 plate must not cause
    set reference [waveform::column $table vref_in]
    set level [pulse::baseline $times $reference $t_inject 200e-9]
    set worst 0.0
    foreach t $times v $reference {
        if {$t >= $t_inject && abs($v - $level) > $worst} { set worst [expr {abs($v - $level)}] }
    }
    figure vref_in_excursion_mv [expr {1e3 * $worst}]

    set vgf [waveform::column $table vgf]
    figure vgf_excursion_mv [expr {1e3 * [pulse::excursion $times $vgf $t_inject 200e-9]}]
}

proc measure_inl {} {
    set log [scalars]
    set t_inject [waveform::scalar $log inject_time]
    set charges {}
    set amplitudes {}
    for {set point 1} {$point <= 9} {incr point} {
        lappend charges [waveform::scalar $log charge_fc_$point]
        lappend amplitudes [pulse_amplitude inl_$point.txt $t_inject]
        figure amplitude_v_$point [lindex $amplitudes end]
    }
    figure full_scale_amplitude_v [lindex $amplitudes end]
    figure inl_pct [linearity::inl $charges $amplitudes 1.0]
}

proc measure_noise {} {
    set log [scalars]
    set t_inject [waveform::scalar $log inject_time]
    set charge [expr {1e-15 * [waveform::scalar $log charge_fc]}]
    set amplitude [pulse_amplitude pulse.txt $t_inject]
    set spectrum [waveform::read_table [run_file spectrum.txt]]
    set frequencies [waveform::column $spectrum frequency]
    set density [waveform::column $spectrum onoise_spectrum]
    figure output_noise_mv [expr {1e3 * [noise::rms $frequencies $density]}]
    figure enc_e [noise::enc $frequencies $density $amplitude $charge]

    # budget by source, kept in the run folder
    lassign [noise::read_contributions [run_file noise_contributions.txt]] total leaves
    set gain_per_electron [expr {$amplitude / ($charge / $noise::electron_charge)}]
    set shares [noise::budget $leaves $::noise_groups $gain_per_electron]
    set handle [open [run_file noise_budget.txt] w]
    puts $handle [format "%-12s %8s" source enc_e]
    dict for {group share} $shares {
        puts $handle [format "%-12s %8.1f" $group $share]
        figure share_${group}_e $share
    }
    puts $handle [format "%-12s %8.1f" total [expr {$total / $gain_per_electron}]]
    puts $handle "\nlargest leaf contributions, e-"
    set ranked [lsort -stride 2 -index 1 -real -decreasing $leaves]
    foreach {name value} [lrange $ranked 0 59] {
        puts $handle [format "%8.1f  %s" [expr {$value / $gain_per_electron}] $name]
    }
    close $handle
}

# noise sources of the channel by group, in the order of the budget
set noise_groups {
    input {*.xcsa.xamplifier.xm[1-4].*}
    fold_sink {*.xcsa.xamplifier.xm5.* *.xcsa.xamplifier.xr1.*}
    csa_load {*.xcsa.xamplifier.xm[78].*}
    cascode {*.xcsa.xamplifier.xm6.* *.xbias.xm6[34].* *.xbias.xr12.* *.xbias.xr16.*}
    pz {*.xbias.xrsink.* *.xbias.xmsink[np].* *.xpz.*}
    feedback {*.xcsa.xnetwork.* *.xbias.xm3[4-8].* *.xbias.xmreplica*.* *.xbias.xmreturn.* *.xbias.xm52.*}
    bias_lines {*.xbias.* *.xcsa.xamplifier.*}
    shaper {*.xshaper.*}
    buffer {*.xbuffer.*}
    spark {onoise_total_rspark*}
    bench {*xbench_* onoise_total_rtest*}
}

proc measure_ranges {} {
    set log [scalars]
    set t_inject [waveform::scalar $log inject_time]
    set gain_120f [expr {[pulse_amplitude range_120f.txt $t_inject] / [waveform::scalar $log charge_fc_120f]}]
    set gain_1p [expr {[pulse_amplitude range_1p.txt $t_inject] / [waveform::scalar $log charge_fc_1p]}]
    figure gain_120f_mv_per_fc [expr {1e3 * $gain_120f}]
    figure gain_1p_mv_per_fc [expr {1e3 * $gain_1p}]
    figure amplitude_120f_v [expr {60.0 * $gain_120f}]
    figure amplitude_1p_v [expr {60.0 * $gain_1p}]
    figure gain_ratio [expr {$gain_120f / $gain_1p}]
}

# Wake-up: the baseline of the waking channel against the awake reference
# channel, and the amplitude of a pulse injected at each trial time against
# the reference pulse. The record is judged from enable (t = 0).
proc measure_wake {} {
    set log [scalars]
    set reference_time [waveform::scalar $log reference_inject_time]
    set table [waveform::read_table [run_file wake.txt]]
    set times [waveform::column $table time]
    set reference_values [waveform::column $table reference]
    set reference_base [pulse::baseline $times $reference_values $reference_time 200e-9]
    set reference_amplitude [dict get [pulse::peak $times $reference_values $reference_time $reference_base] amplitude]
    figure reference_baseline_v $reference_base
    figure reference_amplitude_v $reference_amplitude

    # baseline within 1 percent of full scale
    set baseline_settled [settle::settled_from $times [waveform::column $table baseline] $reference_base 0.01 0.0]
    figure baseline_settled_us [expr {1e6 * $baseline_settled}]

    # the first trial after which every later pulse is within 2 percent
    set pulse_settled ""
    set trial 1
    while {[dict exists $log trial_time_$trial]} {
        set t_trial [waveform::scalar $log trial_time_$trial]
        set trial_values [waveform::column $table trial_$trial]
        set trial_base [pulse::baseline $times $trial_values $t_trial 200e-9]
        set amplitude [dict get [pulse::peak $times $trial_values $t_trial $trial_base] amplitude]
        set error [expr {100.0 * abs($amplitude / $reference_amplitude - 1.0)}]
        figure trial_${trial}_error_pct $error
        if {$error > 2.0} {
            set pulse_settled ""
        } elseif {$pulse_settled eq ""} {
            set pulse_settled $t_trial
        }
        incr trial
    }
    if {$trial == 1} { waveform::fail "the log holds no trial pulse" }
    if {$pulse_settled eq ""} { waveform::fail "the last trial pulse is still more than 2 percent off" }
    figure pulse_settled_us [expr {1e6 * $pulse_settled}]
    figure wake_us [expr {1e6 * max($baseline_settled, $pulse_settled)}]

    # feedback gate line at the reset release, against the awake reference
    set release [waveform::scalar $log release_time]
    set gate [waveform::read_table [run_file wake_vgf.txt]]
    set gate_times [waveform::column $gate time]
    set offset [settle::difference_at $gate_times [waveform::column $gate vgf] [waveform::column $gate vgf_reference] $release]
    figure vgf_at_release_signed_mv [expr {1e3 * $offset}]
    figure vgf_at_release_mv [expr {1e3 * abs($offset)}]
}

# Range change while awake, to 1 pC and back to 120 fC: ready must fall, the
# hold must run again, and a 60 fC pulse after ready must match the channel
# held awake in the new range. The worst of the two changes is printed.
proc measure_range_toggle {} {
    set log [scalars]
    set table [waveform::read_table [run_file range_toggle.txt]]
    set times [waveform::column $table time]
    set toggle [waveform::column $table toggle]
    set reset [waveform::column $table reset_line]
    set ready [waveform::column $table ready_line]
    set threshold [expr {0.5 * [tcl::mathfunc::max {*}$reset]}]

    set changes {}
    set change 1
    while {[dict exists $log change_time_$change]} {
        set t_change [waveform::scalar $log change_time_$change]
        set t_pulse [waveform::scalar $log pulse_time_$change]
        set fell [sequence::falls_within $times $ready $threshold $t_change $t_pulse]
        set hold [sequence::hold_after $times $reset $threshold $t_change]
        set rose [sequence::crossing $times $ready $threshold rise $t_change]
        if {$fell && ($rose eq "" || $rose > $t_pulse)} {
            waveform::fail "ready has not risen again before the pulse at $t_pulse"
        }

        # each pulse is judged up to 0.6 us after its injection, before the next change
        lassign [sequence::window $times [waveform::column $table reference_$change] [expr {$t_pulse - 300e-9}] [expr {$t_pulse + 0.6e-6}]] window_times reference
        set reference_base [pulse::baseline $window_times $reference $t_pulse 200e-9]
        set reference_amplitude [dict get [pulse::peak $window_times $reference $t_pulse $reference_base] amplitude]
        lassign [sequence::window $times $toggle [expr {$t_pulse - 300e-9}] [expr {$t_pulse + 0.6e-6}]] window_times pulse
        set base [pulse::baseline $window_times $pulse $t_pulse 200e-9]
        set amplitude [dict get [pulse::peak $window_times $pulse $t_pulse $base] amplitude]
        set error [expr {100.0 * abs($amplitude / $reference_amplitude - 1.0)}]

        figure change_${change}_ready_low $fell
        figure change_${change}_hold_us [expr {1e6 * $hold}]
        figure change_${change}_error_pct $error
        lappend changes [dict create ready_low $fell hold $hold error $error]
        incr change
    }
    set worst [sequence::worst_change $changes]
    figure toggle_ready_low [dict get $worst ready_low]
    figure toggle_hold_us [expr {1e6 * [dict get $worst hold]}]
    figure toggle_error_pct [dict get $worst error]
}

# Start-up: from the supply at 90 percent to both outputs within 10 mV of
# their awake levels, which the same channel gives at its operating point. The
# run with the flops forced to the finished state ends at the CSA reset release
# and prints no settling time.
proc measure_startup {} {
    set log [scalars]
    if {[waveform::scalar $log forced_state_run] == 1} { return }
    set supply_time [waveform::scalar $log supply_90_time]
    set table [waveform::read_table [run_file startup.txt]]
    set times [waveform::column $table time]
    set settled $supply_time
    foreach output {outp outn} {
        set level [waveform::scalar $log awake_${output}_v]
        set t [settle::settled_from $times [waveform::column $table $output] $level 0.01 $supply_time]
        if {$t > $settled} { set settled $t }
    }
    figure settle_us [expr {1e6 * ($settled - $supply_time)}]
}

proc measure_loops {} {
    foreach loop {csa_120f csa_1p csa_reset pz shaper buffer cmfb} {
        set table [waveform::read_table [run_file loop_$loop.txt]]
        set result [loop::phase_margin [waveform::column $table frequency] \
            [waveform::column $table gain_real] [waveform::column $table gain_imaginary]]
        figure crossover_${loop}_mhz [expr {1e-6 * [dict get $result crossover]}]
        figure pm_${loop}_deg [dict get $result margin]
    }
}

# Pile-up: the second pulse against the first, each from the level just before it.
proc measure_pileup {} {
    set log [scalars]
    set t_first [waveform::scalar $log inject_time]
    set t_second [waveform::scalar $log second_time]
    set table [waveform::read_table [run_file pileup.txt]]
    set result [pulse::pileup [waveform::column $table time] [waveform::column $table vdiff] $t_first $t_second]
    figure first_amplitude_v [dict get $result first]
    figure second_amplitude_v [dict get $result second]
    figure pileup_error_pct [dict get $result error]
    set csa [waveform::column $table csa_out]
    figure csa_out_peak_v [tcl::mathfunc::max {*}$csa]
}

set modes {channel pulse inl noise ranges wake range_toggle startup loops pileup}
if {[llength $argv] != 1 || [lindex $argv 0] ni $modes} {
    puts stderr "usage: post.tcl [join $modes |]"
    exit 2
}
if {[catch {measure_[lindex $argv 0]} message]} {
    puts stderr "post.tcl [lindex $argv 0]: $message"
    exit 1
}
