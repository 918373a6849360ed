source [file join [file dirname [info script]] waveform.tcl]

namespace eval settle {}

# The time after which the record stays within tolerance of its reference:
# the last sample outside the band, interpolated to where it re-enters.
# Returns t_start where the record never leaves the band from t_start on.
proc settle::settled_from {times values reference tolerance t_start} {
    waveform::check_axis $times $values
    if {![waveform::is_number $tolerance] || $tolerance <= 0} {
        waveform::fail "tolerance '$tolerance' is not a positive number"
    }
    if {$t_start >= [lindex $times end]} { waveform::fail "the record ends before $t_start" }
    set settled $t_start
    set previous_t ""
    set previous_error ""
    foreach t $times v $values {
        if {$t < $t_start} { continue }
        set error [expr {abs($v - $reference)}]
        if {$error > $tolerance} {
            set settled $t
        } elseif {$previous_error ne "" && $previous_error > $tolerance && $settled == $previous_t} {
            set settled [expr {$previous_t + ($previous_error - $tolerance) * ($t - $previous_t) / ($previous_error - $error)}]
        }
        set previous_t $t
        set previous_error $error
    }
    if {$settled == [lindex $times end]} {
        waveform::fail "the record is outside tolerance at its end ([lindex $times end])"
    }
    return $settled
}

# The difference of two records at time t, which must lie inside the record.
proc settle::difference_at {times values reference t} {
    waveform::check_axis $times $values
    waveform::check_axis $times $reference
    if {![waveform::is_number $t] || $t < [lindex $times 0] || $t > [lindex $times end]} {
        waveform::fail "time '$t' lies outside the record"
    }
    return [expr {[waveform::value_at $times $values $t] - [waveform::value_at $times $reference $t]}]
}
