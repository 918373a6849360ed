source [file join [file dirname [info script]] waveform.tcl]

namespace eval sequence {}

# Time of the first crossing of threshold in the given direction (rise or
# fall) at or after t_start, interpolated, or an empty string if none.
proc sequence::crossing {times values threshold direction t_start} {
    waveform::check_axis $times $values
    if {$direction ni {rise fall}} { waveform::fail "direction '$direction' is neither rise nor fall" }
    set previous_t ""
    set previous_v ""
    foreach t $times v $values {
        if {$t >= $t_start && $previous_t ne "" && $previous_t >= $t_start} {
            set crossed [expr {$direction eq "rise" ? $previous_v < $threshold && $v >= $threshold
                                                    : $previous_v > $threshold && $v <= $threshold}]
            if {$crossed} {
                return [expr {$previous_t + ($threshold - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    return ""
}

# From t_change to the release of a restarted hold: reset must rise after
# t_change and then fall. A reset that never rises again gives no hold at all.
proc sequence::hold_after {times reset threshold t_change} {
    if {$t_change >= [lindex $times end]} { waveform::fail "the record ends before $t_change" }
    set closed [crossing $times $reset $threshold rise $t_change]
    if {$closed eq ""} { return 0.0 }
    set released [crossing $times $reset $threshold fall $closed]
    if {$released eq ""} { waveform::fail "reset closed at $closed and never released" }
    return [expr {$released - $t_change}]
}

# 1 if the signal falls below threshold between t_start and t_stop.
proc sequence::falls_within {times values threshold t_start t_stop} {
    if {$t_stop <= $t_start} { waveform::fail "empty window $t_start to $t_stop" }
    if {$t_stop > [lindex $times end]} { waveform::fail "the record ends before $t_stop" }
    set fall [crossing $times $values $threshold fall $t_start]
    return [expr {$fall ne "" && $fall <= $t_stop}]
}

# The worst of several range changes, each a dict of ready_low, hold and
# error: every ready must have fallen, the shortest hold and the largest error.
proc sequence::worst_change {changes} {
    if {[llength $changes] == 0} { waveform::fail "no range change to judge" }
    set all_fell 1
    set shortest ""
    set worst ""
    foreach change $changes {
        foreach key {ready_low hold error} {
            if {![dict exists $change $key] || ![waveform::is_number [dict get $change $key]]} {
                waveform::fail "a range change has no number for $key"
            }
        }
        if {![dict get $change ready_low]} { set all_fell 0 }
        set hold [dict get $change hold]
        set error [dict get $change error]
        if {$shortest eq "" || $hold < $shortest} { set shortest $hold }
        if {$worst eq "" || $error > $worst} { set worst $error }
    }
    return [dict create ready_low $all_fell hold $shortest error $worst]
}

# The part of a record from t_start to t_stop, which must lie inside it.
proc sequence::window {times values t_start t_stop} {
    waveform::check_axis $times $values
    if {$t_stop <= $t_start} { waveform::fail "empty window $t_start to $t_stop" }
    if {$t_start < [lindex $times 0] || $t_stop > [lindex $times end]} {
        waveform::fail "window $t_start to $t_stop lies outside the record"
    }
    set window_times {}
    set window_values {}
    foreach t $times v $values {
        if {$t >= $t_start && $t <= $t_stop} {
            lappend window_times $t
            lappend window_values $v
        }
    }
    return [list $window_times $window_values]
}
