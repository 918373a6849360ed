set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {pulse linearity noise settle loop op sequence fit} {
    source [file join $root meas $library.tcl]
}
set cases [file join $root tests cases]

set passed 0
set failed 0
set missed 0
set known_misses {}
set misses_path [file join $root tests known_misses]
if {[file exists $misses_path]} {
    set handle [open $misses_path]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} { lappend known_misses [lindex $line 0] }
    }
    close $handle
}

proc record {name ok detail} {
    global passed failed missed known_misses
    if {$ok} {
        incr passed
        puts "pass  $name"
    } elseif {$name in $known_misses} {
        incr missed
        puts "miss  $name (listed in tests/known_misses): $detail"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

proc expect_near {name script expected tolerance} {
    if {[catch {uplevel 1 $script} result]} {
        record $name 0 "error: $result"
        return
    }
    set ok [expr {abs($result - $expected) <= $tolerance}]
    record $name $ok "got $result, expected $expected within $tolerance"
}

proc expect_error {name script pattern} {
    set code [catch {uplevel 1 $script} result]
    if {$code == 0} {
        record $name 0 "returned '$result' instead of failing"
    } else {
        record $name [string match -nocase $pattern $result] "failed with '$result', expected '$pattern'"
    }
}

# cr-rc pulse A (t/tau) e^(1 - t/tau) after t0, on a baseline
proc cr_rc {amplitude tau t0 baseline step stop {order 1}} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $stop + 1e-15} {set t [expr {$t + $step}]} {
        lappend times $t
        set x [expr {($t - $t0) / $tau}]
        set v [expr {$x > 0 ? $amplitude * ($x * exp(1.0 - $x)) ** $order : 0.0}]
        lappend values [expr {$baseline + $v}]
    }
    return [list $times $values]
}

proc add_bump {times values centre width height} {
    set result {}
    foreach t $times v $values {
        lappend result [expr {$v + $height * exp(-0.5 * (($t - $centre) / $width) ** 2)}]
    }
    return $result
}

# peaking time and amplitude
lassign [cr_rc 0.5 100e-9 1e-6 -0.5 0.5e-9 4e-6] times values
set base [pulse::baseline $times $values 1e-6 0.5e-6]
expect_near baseline_offset {set base} -0.5 1e-9
expect_near amplitude_cr_rc {dict get [pulse::peak $times $values 1e-6 $base] amplitude} 0.5 1e-4
expect_near peak_time_cr_rc {dict get [pulse::peak $times $values 1e-6 $base] time} 1.1e-6 0.5e-9
expect_near peaking_cr_rc {pulse::peaking_time $times $values 1e-6 $base} [expr {100e-9 * (1 - 0.018741962004972024)}] 0.5e-9

lassign [cr_rc 0.5 200e-9 1e-6 0.0 0.5e-9 4e-6] times values
expect_near peaking_doubled_tau {pulse::peaking_time $times $values 1e-6 0.0} [expr {200e-9 * (1 - 0.018741962004972024)}] 1e-9

lassign [cr_rc 1.0 100e-9 1e-6 0.2 0.5e-9 4e-6 2] times values
expect_near peaking_cr_rc2 {pulse::peaking_time $times $values 1e-6 0.2} [expr {100e-9 * (1 - 0.09000786023292223)}] 0.5e-9
expect_near amplitude_cr_rc2 {dict get [pulse::peak $times $values 1e-6 0.2] amplitude} 1.0 1e-4

lassign [cr_rc -0.5 100e-9 1e-6 0.0 0.5e-9 4e-6] times values
expect_error negative_pulse_rejected {pulse::peak $times $values 1e-6 0.0} "*does not rise*"

# undershoot: an early dip, a late rise, and both in either order of size
lassign [cr_rc 1.0 100e-9 1e-6 0.0 1e-9 12e-6 6] times clean
set peaking [pulse::peaking_time $times $clean 1e-6 0.0]
set t_peak 1.1e-6
expect_near peaking_cr_rc6 {set peaking} [expr {100e-9 * (1 - 0.3020171123036938)}] 0.5e-9
expect_near undershoot_clean {pulse::undershoot $times $clean 1e-6 0.0 10e-6} 0.00066 0.0001
lassign [cr_rc 1.0 100e-9 1e-6 0.0 1e-9 12e-6] times slow_tail
expect_near undershoot_cr_rc_tail {pulse::undershoot $times $slow_tail 1e-6 0.0 10e-6} [expr {100 * 5.9063 * exp(-4.9063)}] 0.05
set dip [add_bump $times $clean [expr {$t_peak + 4 * $peaking}] 60e-9 -0.028]
expect_near undershoot_early_dip {pulse::undershoot $times $dip 1e-6 0.0 10e-6} 2.8 0.05
set rise [add_bump $times $clean [expr {$t_peak + 7 * $peaking}] 60e-9 0.015]
expect_near undershoot_late_rise {pulse::undershoot $times $rise 1e-6 0.0 10e-6} 1.5 0.05
set both [add_bump $times $dip [expr {$t_peak + 7 * $peaking}] 60e-9 0.005]
expect_near undershoot_dip_larger {pulse::undershoot $times $both 1e-6 0.0 10e-6} 2.8 0.05
set small_dip [add_bump $times $clean [expr {$t_peak + 4 * $peaking}] 60e-9 -0.003]
set both [add_bump $times $small_dip [expr {$t_peak + 7 * $peaking}] 60e-9 0.015]
expect_near undershoot_rise_larger {pulse::undershoot $times $both 1e-6 0.0 10e-6} 1.5 0.05
set early_rise [add_bump $times $clean [expr {$t_peak + 2 * $peaking}] 30e-9 0.05]
expect_near undershoot_ignores_early_rise {pulse::undershoot $times $early_rise 1e-6 0.0 10e-6} 0.00066 0.0001
set short [lrange $times 0 4000]
expect_error undershoot_short_record {pulse::undershoot $short [lrange $clean 0 4000] 1e-6 0.0 10e-6} "*before the tail window*"

# excursion of a reference line after the injection
lassign [cr_rc 0.003 100e-9 1e-6 1.4 0.5e-9 4e-6] times kicked
expect_near excursion_kick {pulse::excursion $times $kicked 1e-6 200e-9} 0.003 1e-6
lassign [cr_rc -0.006 100e-9 1e-6 1.4 0.5e-9 4e-6] times pulled
expect_near excursion_downward {pulse::excursion $times $pulled 1e-6 200e-9} 0.006 1e-6
expect_near excursion_flat {pulse::excursion $times [lrepeat [llength $times] 1.4] 1e-6 200e-9} 0.0 1e-12
expect_error excursion_after_record {pulse::excursion $times $kicked 5e-6 200e-9} "*outside the record*"

# integral nonlinearity
set charges {}
set line {}
for {set k 1} {$k <= 9} {incr k} {
    lappend charges [expr {$k * 120e-15 / 9}]
    lappend line [expr {-0.5 + $k / 9.0}]
}
expect_near inl_straight {linearity::inl $charges $line 1.0} 0.0 1e-9
set bent [lreplace $line 4 4 [expr {[lindex $line 4] + 0.009}]]
expect_near inl_middle_high {linearity::inl $charges $bent 1.0} 0.8 1e-6
set bent [lreplace $line 4 4 [expr {[lindex $line 4] - 0.009}]]
expect_near inl_middle_low {linearity::inl $charges $bent 1.0} 0.8 1e-6
expect_near inl_half_scale {linearity::inl $charges $bent 2.0} 0.4 1e-6
set two [lreplace $line 2 2 [expr {[lindex $line 2] + 0.02}]]
set two [lreplace $two 6 6 [expr {[lindex $two 6] - 0.005}]]
set reversed [lreplace $line 2 2 [expr {[lindex $line 2] + 0.005}]]
set reversed [lreplace $reversed 6 6 [expr {[lindex $reversed 6] - 0.02}]]
expect_near inl_worst_either_order {expr {[linearity::inl $charges $two 1.0] - [linearity::inl $charges $reversed 1.0]}} 0.0 1e-9
expect_error inl_unsorted_charges {linearity::inl [lreverse $charges] $line 1.0} "*monotonic*"
expect_error inl_two_points {linearity::inl {1 2} {1 2} 1.0} "*three points*"
expect_error inl_zero_full_scale {linearity::inl $charges $line 0} "*positive*"
set bent [lreplace $line 4 4 [expr {[lindex $line 4] + 0.009}]]
expect_near deviation_middle_high {lindex [linearity::deviations $charges $bent 1.0] 4} 0.8 1e-6
expect_near deviation_ends_low {lindex [linearity::deviations $charges $bent 1.0] 0} -0.1 1e-6
expect_error deviation_garbled {linearity::deviations $charges [lreplace $line 3 3 x] 1.0} "*not a pair of numbers*"

# equivalent noise charge
set frequencies {}
set white {}
set flicker {}
for {set k 0} {$k <= 6000} {incr k} {
    set f [expr {10.0 ** (3 + $k / 1000.0)}]
    lappend frequencies $f
    lappend white [expr {$f <= 1e6 ? 1e-6 : 0.0}]
    lappend flicker [expr {sqrt(1e-9 / $f)}]
}
expect_near rms_white {noise::rms [lrange $frequencies 0 3000] [lrange $white 0 3000]} [expr {1e-6 * sqrt(1e6 - 1e3)}] 1e-7
expect_near rms_flicker {noise::rms $frequencies $flicker} [expr {sqrt(1e-9 * log(1e9 / 1e3))}] 1e-7
expect_near enc_white {noise::enc [lrange $frequencies 0 3000] [lrange $white 0 3000] 0.5 60e-15} [expr {748.9810889352916 * sqrt(1 - 1e-3)}] 0.1
expect_near enc_doubled_gain {noise::enc [lrange $frequencies 0 3000] [lrange $white 0 3000] 1.0 60e-15} [expr {0.5 * 748.9810889352916 * sqrt(1 - 1e-3)}] 0.1
expect_error enc_negative_density {noise::enc {1 2 3} {1e-9 -1e-9 1e-9} 0.5 60e-15} "*negative*"
expect_error enc_zero_gain {noise::enc {1 2 3} {1e-9 1e-9 1e-9} 0.0 60e-15} "*positive*"
expect_error enc_repeated_frequency {noise::rms {1 2 2 3} {1 1 1 1}} "*monotonic*"

# pile-up of two pulses
lassign [cr_rc 0.5 100e-9 1e-6 -0.5 0.5e-9 5e-6] times first_only
lassign [cr_rc 0.4 100e-9 3e-6 0.0 0.5e-9 5e-6] times second_only
set piled [lmap a $first_only b $second_only { expr {$a + $b} }]
expect_near pileup_first {dict get [pulse::pileup $times $piled 1e-6 3e-6] first} 0.5 1e-3
expect_near pileup_second {dict get [pulse::pileup $times $piled 1e-6 3e-6] second} 0.4 2e-3
expect_near pileup_error {dict get [pulse::pileup $times $piled 1e-6 3e-6] error} -20 0.5
lassign [cr_rc 0.6 100e-9 3e-6 0.0 0.5e-9 5e-6] times larger_second
set rising [lmap a $first_only b $larger_second { expr {$a + $b} }]
expect_near pileup_error_rising {dict get [pulse::pileup $times $rising 1e-6 3e-6] error} 20 0.5
expect_error pileup_order {pulse::pileup $times $piled 3e-6 1e-6} "*not after*"
expect_error pileup_short {pulse::pileup {0 1e-6} {0 0 0} 1e-7 5e-7} "*abscissae*"

# operating-point margins
proc read_case {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}
set listed [op::transistors [op::read_subcircuits [read_case op_netlist.spice]] top xtop]
expect_near op_transistor_count {llength $listed} 4 0
expect_near op_device_name {string equal [dict get [lindex $listed 1] device] m.xtop.xamplifier.xm2.msky130_fd_pr__pfet_01v8} 1 0
expect_near op_continued_gate {string equal [dict get [lindex $listed 1] gate] bias} 1 0
expect_near op_signal_path {llength [op::signal_path $listed]} 2 0
expect_near op_margin_nfet {op::margin 0.5 0.2} 0.3 1e-12
expect_near op_margin_pfet {op::margin -0.5 -0.2} 0.3 1e-12
expect_near op_margin_triode {op::margin -0.1 -0.2} -0.1 1e-12
set op_times {0 1 2 3 4 5}
expect_near op_idle {lindex [op::margins $op_times {0.5 0.5 0.4 0.3 0.45 0.5} {0.2 0.2 0.2 0.2 0.2 0.2} 1.5 1.5 4.5] 0} 0.3 1e-12
expect_near op_worst_late {lindex [op::margins $op_times {0.5 0.5 0.45 0.3 0.45 0.5} {0.2 0.2 0.2 0.2 0.2 0.2} 1.5 1.5 4.5] 1} 0.1 1e-12
expect_near op_worst_early {lindex [op::margins $op_times {0.5 0.5 0.3 0.45 0.45 0.5} {0.2 0.2 0.2 0.2 0.2 0.2} 1.5 1.5 4.5] 1} 0.1 1e-12
expect_near op_worst_window {lindex [op::margins $op_times {0.5 0.5 0.45 0.45 0.45 0.0} {0.2 0.2 0.2 0.2 0.2 0.2} 1.5 1.5 4.5] 1} 0.25 1e-12
expect_near op_idle_before_window {lindex [op::margins $op_times {0.5 0.45 0.25 0.3 0.45 0.5} {0.2 0.2 0.2 0.2 0.2 0.2} 1.5 2.5 4.5] 0} 0.25 1e-12
expect_near op_window_after_idle {lindex [op::margins $op_times {0.5 0.45 0.25 0.3 0.45 0.5} {0.2 0.2 0.2 0.2 0.2 0.2} 1.5 2.5 4.5] 1} 0.1 1e-12
expect_error op_no_idle {op::margins $op_times {0.5 0.5 0.4 0.3 0.45 0.5} {0.2 0.2 0.2 0.2 0.2 0.2} -1 -1 4.5} "*before the injection*"
expect_error op_garbled_vdsat {op::margins $op_times {0.5 0.5 0.4 0.3 0.45 0.5} {0.2 0.2 x 0.2 0.2 0.2} 1.5 1.5 4.5} "*not a number*"
expect_error op_short_column {op::margins $op_times {0.5 0.5 0.4 0.3 0.45 0.5} {0.2 0.2} 1.5 1.5 4.5} "*rows*"
expect_error op_no_model {op::read_subcircuits [read_case op_netlist_garbled.spice]} "*names no subcircuit*"
expect_error op_missing_top {op::transistors [op::read_subcircuits [read_case op_netlist.spice]] front_end xchannel} "*no subcircuit*"
expect_error op_no_signal_path {op::signal_path [lrange $listed 2 3]} "*no signal-path*"

# noise budget by source
set listing [file join $cases noise_listing.txt]
lassign [noise::read_contributions $listing] listed_total listed_leaves
expect_near budget_total {set listed_total} 5e-4 1e-12
expect_near budget_leaf_count {dict size $listed_leaves} 5 0
set listed_groups {input {*xcsa.xamplifier.xm1.*} resistors {onoise_total_r.*}}
set listed_shares [noise::budget $listed_leaves $listed_groups 1e-6]
expect_near budget_input {dict get $listed_shares input} [expr {1e6 * hypot(3e-4, 1e-4)}] 1e-6
expect_near budget_resistors {dict get $listed_shares resistors} [expr {1e6 * hypot(2e-4, 1e-4)}] 1e-6
expect_near budget_other {dict get $listed_shares other} 1e2 1e-6
set reversed_shares [noise::budget $listed_leaves {resistors {onoise_total_r.*} input {*xcsa.xamplifier.xm1.*}} 1e-6]
expect_near budget_group_order {dict get $reversed_shares input} [expr {1e6 * hypot(3e-4, 1e-4)}] 1e-6
expect_near budget_doubled_gain {dict get [noise::budget $listed_leaves $listed_groups 2e-6] input} [expr {0.5e6 * hypot(3e-4, 1e-4)}] 1e-6
expect_error budget_missing_total {noise::read_contributions [file join $cases noise_listing_no_total.txt]} "*no onoise_total*"
expect_error budget_garbled {noise::read_contributions [file join $cases noise_listing_garbled.txt]} "*not a noise voltage*"
expect_error budget_missing_file {noise::read_contributions [file join $cases no_such_listing.txt]} "*does not exist*"
expect_error budget_zero_gain {noise::budget $listed_leaves $listed_groups 0} "*positive*"

# settling
set times {}
set decay {}
for {set k 0} {$k <= 10000} {incr k} {
    set t [expr {$k * 1e-9}]
    lappend times $t
    lappend decay [expr {exp(-$t / 1e-6)}]
}
expect_near settle_exponential {settle::settled_from $times $decay 0.0 0.01 0.0} [expr {1e-6 * log(100)}] 2e-9
set glitch [add_bump $times $decay 7e-6 50e-9 0.05]
expect_near settle_late_glitch {expr {[settle::settled_from $times $glitch 0.0 0.01 0.0] > 7e-6}} 1 0
expect_near settle_tolerance_doubled {settle::settled_from $times $decay 0.0 0.02 0.0} [expr {1e-6 * log(50)}] 2e-9
expect_error settle_never {settle::settled_from $times $decay 0.5 0.01 0.0} "*outside tolerance at its end*"

# difference of two records at a time
set ramp {}
set level {}
foreach t $times {
    lappend ramp [expr {1.4 + 1e3 * $t}]
    lappend level 1.4
}
expect_near difference_ramp {settle::difference_at $times $ramp $level 5e-6} 5e-3 1e-9
expect_near difference_reversed {settle::difference_at $times $level $ramp 5e-6} -5e-3 1e-9
expect_error difference_outside {settle::difference_at $times $ramp $level 11e-6} "*outside the record*"
expect_error difference_short_reference {settle::difference_at $times $ramp [lrange $level 0 10] 5e-6} "*abscissae*"

# sequence of a range change: reset closes and releases, ready falls and rises
proc logic_record {edges stop} {
    set times {}
    set values {}
    set level 1.8
    for {set k 0} {$k <= 1000} {incr k} {
        set t [expr {$k * $stop / 1000.0}]
        set v 0.0
        foreach {start end} $edges {
            if {$t >= $start && $t < $end} { set v $level }
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}
lassign [logic_record {1e-6 2.3e-6} 10e-6] times reset_line
expect_near hold_known {sequence::hold_after $times $reset_line 0.9 0.95e-6} 1.35e-6 2e-8
expect_near hold_from_later_change {sequence::hold_after $times $reset_line 0.9 0.5e-6} 1.8e-6 2e-8
expect_near hold_never_closed {sequence::hold_after $times $reset_line 0.9 3e-6} 0.0 0
lassign [logic_record {1e-6 20e-6} 10e-6] times stuck_reset
expect_error hold_never_released {sequence::hold_after $times $stuck_reset 0.9 0.5e-6} "*never released*"
lassign [logic_record {0 1e-6 3e-6 20e-6} 10e-6] times ready_line
expect_near ready_fell {sequence::falls_within $times $ready_line 0.9 0.5e-6 2e-6} 1 0
expect_near ready_stayed_high {sequence::falls_within $times $ready_line 0.9 4e-6 8e-6} 0 0
expect_near ready_rose_again {sequence::crossing $times $ready_line 0.9 rise 0.5e-6} 3e-6 2e-8
expect_error crossing_bad_direction {sequence::crossing $times $ready_line 0.9 up 0.5e-6} "*neither rise nor fall*"
expect_error falls_after_record {sequence::falls_within $times $ready_line 0.9 4e-6 12e-6} "*ends before*"
lassign [sequence::window $times $ready_line 2e-6 4e-6] window_times window_values
expect_near window_start {lindex $window_times 0} 2e-6 1e-12
expect_near window_end {lindex $window_times end} 4e-6 1e-12
expect_near window_length {llength $window_values} 201 0
expect_error window_outside {sequence::window $times $ready_line 2e-6 12e-6} "*outside the record*"
expect_error window_reversed {sequence::window $times $ready_line 4e-6 2e-6} "*empty window*"
set to_1p {ready_low 1 hold 1.35e-6 error 0.4}
set to_120f {ready_low 1 hold 1.30e-6 error 1.1}
expect_near worst_change_hold {dict get [sequence::worst_change [list $to_1p $to_120f]] hold} 1.30e-6 1e-12
expect_near worst_change_hold_reversed {dict get [sequence::worst_change [list $to_120f $to_1p]] hold} 1.30e-6 1e-12
expect_near worst_change_error {dict get [sequence::worst_change [list $to_1p $to_120f]] error} 1.1 1e-12
expect_near worst_change_error_reversed {dict get [sequence::worst_change [list $to_120f $to_1p]] error} 1.1 1e-12
set no_fall {ready_low 0 hold 0.0 error 0.2}
expect_near worst_change_ready {dict get [sequence::worst_change [list $to_1p $no_fall]] ready_low} 0 0
expect_near worst_change_ready_reversed {dict get [sequence::worst_change [list $no_fall $to_1p]] ready_low} 0 0
expect_error worst_change_none {sequence::worst_change {}} "*no range change*"
expect_error worst_change_garbled {sequence::worst_change [list {ready_low 1 hold abc error 0.4}]} "*no number for hold*"
expect_error worst_change_missing_key {sequence::worst_change [list {ready_low 1 error 0.4}]} "*no number for hold*"

# phase margin of a two-pole loop, frequencies in Hz
proc two_pole {gain pole1 pole2 sign} {
    set frequencies {}
    set real {}
    set imaginary {}
    for {set k 0} {$k <= 4000} {incr k} {
        set f [expr {10.0 ** ($k / 400.0)}]
        set a [expr {$f / $pole1}]
        set b [expr {$f / $pole2}]
        set den_real [expr {1.0 - $a * $b}]
        set den_imaginary [expr {$a + $b}]
        set den [expr {$den_real ** 2 + $den_imaginary ** 2}]
        lappend frequencies $f
        lappend real [expr {$sign * $gain * $den_real / $den}]
        lappend imaginary [expr {-$sign * $gain * $den_imaginary / $den}]
    }
    return [list $frequencies $real $imaginary]
}
lassign [two_pole 1000 1e3 1e6 1] frequencies real imaginary
expect_near margin_two_pole {dict get [loop::phase_margin $frequencies $real $imaginary] margin} 51.90 0.05
expect_near crossover_two_pole {dict get [loop::phase_margin $frequencies $real $imaginary] crossover} 786158 2000
lassign [two_pole 2000 1e3 1e6 1] frequencies real imaginary
expect_near margin_doubled_gain {dict get [loop::phase_margin $frequencies $real $imaginary] margin} 38.71 0.05
lassign [two_pole 1000 1e3 3e5 1] frequencies real imaginary
expect_near margin_lower_pole {dict get [loop::phase_margin $frequencies $real $imaginary] margin} 30.66 0.05
lassign [two_pole 1000 1e3 1e6 -1] frequencies real imaginary
expect_error margin_positive_feedback {loop::phase_margin $frequencies $real $imaginary} "*not negative*"
lassign [two_pole 0.5 1e3 1e6 1] frequencies real imaginary
expect_error margin_below_unity {loop::phase_margin $frequencies $real $imaginary} "*not above unity*"
lassign [two_pole 1000 1e3 1e6 1] frequencies real imaginary
expect_error margin_swapped_parts {loop::phase_margin $frequencies $imaginary $real} "*not negative*"
expect_error margin_short_axis {loop::phase_margin {1 2} {1 2 3} {0 0 0}} "*abscissae*"

# rational fits of responses with known poles and zeros
proc response_of {numerator denominator f_low f_high} {
    set frequencies {}
    set real {}
    set imaginary {}
    for {set k 0} {$k <= 80} {incr k} {
        set f [expr {$f_low * ($f_high / $f_low) ** ($k / 80.0)}]
        set w [expr {2.0 * acos(-1) * $f}]
        lassign [fit::polynomial $numerator $w] nr ni
        lassign [fit::polynomial $denominator $w] dr di
        set d [expr {$dr * $dr + $di * $di}]
        lappend frequencies $f
        lappend real [expr {($nr * $dr + $ni * $di) / $d}]
        lappend imaginary [expr {($ni * $dr - $nr * $di) / $d}]
    }
    return [list $frequencies $real $imaginary]
}
set table [waveform::read_table [file join $cases ac_one_pole.txt]]
set model [fit::rational [waveform::column $table frequency] [waveform::column $table buffer_re] [waveform::column $table buffer_im] 0 1 1e3 10e6]
expect_near fit_one_pole_gain {lindex [dict get $model numerator] 0} -2.5 1e-6
expect_near fit_one_pole_time {lindex [dict get $model denominator] 1} 50e-9 1e-13
set negated_re [lmap value [waveform::column $table buffer_re] { expr {-$value} }]
set negated_im [lmap value [waveform::column $table buffer_im] { expr {-$value} }]
expect_near fit_one_pole_negated {lindex [dict get [fit::rational [waveform::column $table frequency] $negated_re $negated_im 0 1 1e3 10e6] numerator] 0} 2.5 1e-6
expect_error fit_garbled_table {waveform::read_table [file join $cases ac_one_pole_garbled.txt]} "*not a number*"
expect_error fit_missing_table {waveform::read_table [file join $cases no_such_response.txt]} "*does not exist*"
expect_error fit_empty_band {fit::rational [waveform::column $table frequency] [waveform::column $table buffer_re] [waveform::column $table buffer_im] 0 1 1e9 1e10} "*too few points*"
expect_error fit_short_axis {fit::rational {1e3 2e3} {1 2 3} {0 0 0} 0 1 1 1e4} "*abscissae*"

# a CSA-like response, Mf pole, pole pair and zero
set csa_numerator {13.5e6 0.38}
set csa_denominator [list 1.0 [expr {3.8e-6 + 65e-9}] [expr {3.8e-6 * 65e-9 + 3.7e-16}] [expr {3.8e-6 * 3.7e-16}]]
lassign [response_of $csa_numerator $csa_denominator 1e3 10e6] frequencies real imaginary
set model [fit::rational $frequencies $real $imaginary 1 3 1e3 10e6]
expect_near fit_csa_resistance {lindex [dict get $model numerator] 0} 13.5e6 1
lassign [fit::split_real_pole [dict get $model denominator]] feedback a1 a2
expect_near fit_csa_feedback_pole {set feedback} 3.8e-6 1e-12
expect_near fit_csa_pair_a1 {set a1} 65e-9 1e-13
expect_near fit_csa_pair_a2 {set a2} 3.7e-16 1e-21
expect_error split_unstable {fit::split_real_pole {1.0 -1e-6 1e-13 1e-21}} "*no slow pole*"
expect_error split_second_order {fit::split_real_pole {1.0 1e-6 1e-13}} "*third-order*"

# Sallen-Key pole pair, 3 MHz and Q 0.55, against one of 6 MHz and Q 1.1
foreach {name f0 q} {sallen_key 3e6 0.55 sallen_key_doubled 6e6 1.1} {
    set a2 [expr {1.0 / (2.0 * acos(-1) * $f0) ** 2}]
    set a1 [expr {1.0 / (2.0 * acos(-1) * $f0 * $q)}]
    lassign [response_of {1.0} [list 1.0 $a1 $a2] 1e3 10e6] frequencies real imaginary
    lassign [fit::pole_pair [dict get [fit::rational $frequencies $real $imaginary 0 2 1e3 10e6] denominator]] fitted_f0 fitted_q
    expect_near fit_${name}_f0 {set fitted_f0} $f0 [expr {1e-6 * $f0}]
    expect_near fit_${name}_q {set fitted_q} $q 1e-6
}
expect_error pole_pair_unstable {fit::pole_pair {1.0 -1e-7 1e-14}} "*not a stable pole pair*"
expect_error real_poles_complex {fit::real_poles {1.0 1e-8 1e-14}} "*no two real poles*"

# noise shapes, white and flicker with known weights; a negative shape is dropped
set frequencies {}
set target {}
set relevance {}
foreach k {0 1 2 3 4 5 6 7 8 9 10 11 12} {
    set f [expr {100.0 * 10 ** ($k / 2.0)}]
    lappend frequencies $f
    lappend target [expr {4e-16 + 2e-10 / $f}]
    lappend relevance 1.0
}
lassign [fit::noise_shapes $frequencies $target $relevance {1.0 {1.0 / $f}}] white flicker
expect_near noise_fit_white {set white} 4e-16 1e-21
expect_near noise_fit_flicker {set flicker} 2e-10 1e-15
lassign [fit::noise_shapes $frequencies $target $relevance {{1.0 / $f} 1.0}] flicker white
expect_near noise_fit_swapped_shapes {set white} 4e-16 1e-21
lassign [fit::noise_shapes $frequencies $target $relevance {1.0 {1.0 / $f} {$f * $f}}] white flicker rising
expect_near noise_fit_unused_shape {set rising} 0.0 1e-25
expect_error noise_fit_negative_density {fit::noise_shapes {1 2 3} {1 -1 1} {1 1 1} {1.0}} "*not positive*"
expect_error noise_fit_garbled {fit::noise_shapes {1 2 3} {1 abc 1} {1 1 1} {1.0}} "*pair of numbers*"

# resampling and the held pole pair: 1/(1 + 50 ns s)^2 and (1 + 50 ns s)/(1 + 50 ns s)^2 after 100 ns of a unit step
expect_near resample_count {llength [fit::resample {0 1 2} {0 10 20} 0.5 1.5 0.5]} 3 0
expect_near resample_values {lindex [fit::resample {0 1 2} {0 10 20} 0.5 1.5 0.5] 2} 15.0 1e-12
expect_error resample_outside {fit::resample {0 1 2} {0 10 20} 0.5 2.5 0.5} "*outside the record*"
set unit_step [lrepeat 200 1.0]
expect_near pole_pair_double_real {lindex [fit::pole_pair_response $unit_step 1e-9 100e-9 2.5e-15] 99} [expr {1.0 - 3.0 * exp(-2.0)}] 1e-9
expect_near pole_pair_with_zero {lindex [fit::pole_pair_response $unit_step 1e-9 100e-9 2.5e-15 50e-9] 99} [expr {1.0 - exp(-2.0)}] 1e-9
expect_error pole_pair_response_unstable {fit::pole_pair_response $unit_step 1e-9 -100e-9 2.5e-15} "*not a stable pole pair*"
expect_error pole_pair_response_garbled {fit::pole_pair_response {1.0 abc 1.0} 1e-9 100e-9 2.5e-15} "*not a number*"

# swing-dependent gain: PZ-like pulses at three charges through a known compression
proc compressed_shape {samples} {
    return [fit::pole_pair_response $samples 1e-9 100e-9 2.5e-15]
}
proc compression_case {compression swing amplitudes} {
    set pulse {}
    for {set k 0} {$k < 400} {incr k} {
        set x [expr {$k / 40.0}]
        lappend pulse [expr {-$x * exp(1.0 - $x)}]
    }
    set linear {}
    set measured {}
    foreach amplitude $amplitudes {
        set waveform [lmap value $pulse { expr {$amplitude * $value} }]
        lappend linear $waveform
        set bent [lmap value $waveform { expr {$value * (1.0 - $compression * (1.0 - exp(-abs($value) / $swing)))} }]
        set response [compressed_shape $bent]
        lappend measured [expr {abs([lindex $response [fit::extreme $response]])}]
    }
    return [list $linear $measured]
}
lassign [compression_case 0.04 0.03 {0.025 0.125 0.5}] linear measured
lassign [fit::compression $linear $measured compressed_shape] compression swing
expect_near compression_known {set compression} 0.04 0.002
expect_near compression_swing_known {set swing} 0.03 0.003
lassign [compression_case -0.04 0.03 {0.025 0.125 0.5}] linear expanded
expect_near compression_negated {lindex [fit::compression $linear $expanded compressed_shape] 0} -0.04 0.002
lassign [compression_case 0.0 0.03 {0.025 0.125 0.5}] linear straight
expect_near compression_linear {lindex [fit::compression $linear $straight compressed_shape] 0} 0.0 1e-6
expect_error compression_one_charge {fit::compression [lrange $linear 0 0] [lrange $measured 0 0] compressed_shape} "*at least two*"
expect_error compression_missing_peak {fit::compression $linear [lrange $measured 0 1] compressed_shape} "*waveforms for*"
expect_error compression_garbled_peak {fit::compression $linear [lreplace $measured 1 1 abc] compressed_shape} "*not a positive number*"

# tables from files
expect_near table_read {llength [waveform::column [waveform::read_table [file join $cases pulse_good.txt]] vdiff]} 5 0
expect_error table_missing {waveform::read_table [file join $cases no_such_file.txt]} "*does not exist*"
expect_error table_empty {waveform::read_table [file join $cases empty.txt]} "*fewer than two rows*"
expect_error table_text_value {waveform::read_table [file join $cases pulse_text_value.txt]} "*not a number*"
expect_error table_short_row {waveform::read_table [file join $cases pulse_short_row.txt]} "*values for*"
expect_error table_no_header {waveform::read_table [file join $cases pulse_no_header.txt]} "*no header*"
expect_error table_nan {waveform::read_table [file join $cases pulse_nan.txt]} "*not a number*"
set table [waveform::read_table [file join $cases pulse_backwards.txt]]
expect_error table_backwards_time {pulse::baseline [waveform::column $table time] [waveform::column $table vdiff] 3e-9 2e-9} "*monotonic*"
expect_error table_missing_column {waveform::column $table vout} "*no column*"
expect_near scalars_read {waveform::scalar [waveform::read_scalars [file join $cases run_good.log]] charge} 6.0e-14 1e-20
expect_error scalars_missing {waveform::scalar [waveform::read_scalars [file join $cases run_good.log]] amplitude} "*no value*"

# sequencer, self-checking in Icarus
set build [file join $root build tests]
file mkdir $build
set image [file join $build wake_sequencer_test.vvp]
if {[catch {exec iverilog -g2012 -o $image [file join $root rtl wake_sequencer.sv] [file join $root tests wake_sequencer_test.sv]} message]} {
    record sequencer_compiles 0 $message
} elseif {[catch {exec vvp -n $image} output]} {
    record sequencer_runs 0 $output
} else {
    set cases 0
    foreach line [split $output \n] {
        if {[regexp {^(PASS|FAIL) (.*?)( at [0-9]+ ns)?$} $line -> verdict name]} {
            incr cases
            record "sequencer: $name" [expr {$verdict eq "PASS"}] $line
        }
    }
    if {$cases == 0} { record sequencer_reports 0 "the bench printed no verdict" }
}

puts "listed misses: $missed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
