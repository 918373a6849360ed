source [file join [file dirname [info script]] waveform.tcl]

namespace eval pulse {}

# The baseline is the mean over the window before the injection at t_inject.
proc pulse::baseline {times values t_inject window} {
    waveform::check_axis $times $values
    return [waveform::mean $times $values [expr {$t_inject - $window}] $t_inject]
}

# Peak after t_inject, relative to the baseline: a dict of time and amplitude.
# The peak must be positive; a pulse of the wrong sign is an error.
proc pulse::peak {times values t_inject baseline} {
    waveform::check_axis $times $values
    set best_index -1
    set best -1e300
    set index 0
    foreach t $times v $values {
        if {$t >= $t_inject && $v - $baseline > $best} {
            set best [expr {$v - $baseline}]
            set best_index $index
        }
        incr index
    }
    if {$best_index < 0} { waveform::fail "no samples after the injection at $t_inject" }
    if {$best <= 0} { waveform::fail "the pulse does not rise above its baseline" }

    # parabola through the largest sample and its neighbours
    set time [lindex $times $best_index]
    set amplitude $best
    if {$best_index > 0 && $best_index < [llength $times] - 1} {
        set t0 [lindex $times [expr {$best_index - 1}]]
        set t2 [lindex $times [expr {$best_index + 1}]]
        set y0 [expr {[lindex $values [expr {$best_index - 1}]] - $baseline}]
        set y2 [expr {[lindex $values [expr {$best_index + 1}]] - $baseline}]
        set t1 $time
        set y1 $best
        set denominator [expr {($t0 - $t1) * ($t0 - $t2) * ($t1 - $t2)}]
        if {$denominator != 0} {
            set a [expr {($t2 * ($y1 - $y0) + $t1 * ($y0 - $y2) + $t0 * ($y2 - $y1)) / $denominator}]
            set b [expr {($t2 * $t2 * ($y0 - $y1) + $t1 * $t1 * ($y2 - $y0) + $t0 * $t0 * ($y1 - $y2)) / $denominator}]
            if {$a < 0} {
                set vertex [expr {-$b / (2.0 * $a)}]
                if {$vertex > $t0 && $vertex < $t2} {
                    set c [expr {$y1 - $a * $t1 * $t1 - $b * $t1}]
                    set time $vertex
                    set amplitude [expr {$a * $vertex * $vertex + $b * $vertex + $c}]
                }
            }
        }
    }
    return [dict create time $time amplitude $amplitude]
}

# Peaking time: from the last crossing of 5 percent of the amplitude before
# the peak to the peak.
proc pulse::peaking_time {times values t_inject baseline} {
    set peak [peak $times $values $t_inject $baseline]
    set t_peak [dict get $peak time]
    set level [expr {$baseline + 0.05 * [dict get $peak amplitude]}]
    set crossing ""
    set previous_t ""
    set previous_v ""
    foreach t $times v $values {
        if {$t > $t_peak} { break }
        if {$previous_t ne "" && $previous_t >= $t_inject && $previous_v < $level && $v >= $level} {
            set crossing [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    if {$crossing eq ""} { waveform::fail "the pulse never crosses 5 percent of its peak after $t_inject" }
    return [expr {$t_peak - $crossing}]
}

# Undershoot in percent of the peak: the larger of the deepest excursion below
# the baseline anywhere after the peak, and the largest rise above it from
# five peaking times after the peak to the end of the tail window.
proc pulse::undershoot {times values t_inject baseline tail_window} {
    set peak [peak $times $values $t_inject $baseline]
    set t_peak [dict get $peak time]
    set amplitude [dict get $peak amplitude]
    set peaking [peaking_time $times $values $t_inject $baseline]
    set t_tail [expr {$t_peak + 5.0 * $peaking}]
    set t_end [expr {$t_peak + $tail_window}]
    if {[lindex $times end] < $t_end} {
        waveform::fail "the record ends at [lindex $times end], before the tail window closes at $t_end"
    }
    set below 0.0
    set above 0.0
    foreach t $times v $values {
        if {$t < $t_peak} { continue }
        if {$t > $t_end} { break }
        set deviation [expr {$v - $baseline}]
        if {-$deviation > $below} { set below [expr {-$deviation}] }
        if {$t >= $t_tail && $deviation > $above} { set above $deviation }
    }
    return [expr {100.0 * max($below, $above) / $amplitude}]
}

# Two pulses injected at t_first and t_second: the amplitude of each from the
# mean over the 200 ns before it, the first searched up to the second, and the
# error of the second against the first in percent.
proc pulse::pileup {times values t_first t_second} {
    waveform::check_axis $times $values
    if {$t_second <= $t_first} { waveform::fail "the second pulse at $t_second is not after the first at $t_first" }
    set first_times {}
    set first_values {}
    foreach t $times v $values {
        if {$t >= $t_second} { break }
        lappend first_times $t
        lappend first_values $v
    }
    set base [baseline $times $values $t_first 200e-9]
    set first [dict get [peak $first_times $first_values $t_first $base] amplitude]
    set level [baseline $times $values $t_second 200e-9]
    set second [dict get [peak $times $values $t_second $level] amplitude]
    return [dict create first $first second $second error [expr {100.0 * ($second / $first - 1.0)}]]
}

# Largest distance from the pre-injection level at or after t_inject, for a
# reference line that the pulse must not disturb.
proc pulse::excursion {times values t_inject window} {
    set level [baseline $times $values $t_inject $window]
    if {$t_inject > [lindex $times end]} { waveform::fail "the record ends before $t_inject" }
    set worst 0.0
    foreach t $times v $values {
        if {$t >= $t_inject && abs($v - $level) > $worst} { set worst [expr {abs($v - $level)}] }
    }
    return $worst
}
