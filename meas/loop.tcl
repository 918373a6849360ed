source [file join [file dirname [info script]] waveform.tcl]

namespace eval loop {}

# Phase margin in degrees from a loop gain given as real and imaginary parts
# over frequency, with the inversion of negative feedback removed, so that
# the gain is positive and real at low frequency. The margin is read at the
# first fall of the magnitude through unity, interpolated in log frequency.
proc loop::phase_margin {frequencies real imaginary} {
    waveform::check_axis $frequencies $real 1
    waveform::check_axis $frequencies $imaginary 1
    set pi [expr {acos(-1.0)}]
    set phases {}
    set magnitudes {}
    set previous ""
    foreach x $real y $imaginary {
        set phase [expr {atan2($y, $x) * 180.0 / $pi}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} { set phase [expr {$phase - 360.0}] }
            while {$phase - $previous < -180.0} { set phase [expr {$phase + 360.0}] }
        }
        lappend phases $phase
        lappend magnitudes [expr {hypot($x, $y)}]
        set previous $phase
    }
    if {[lindex $magnitudes 0] <= 1.0} {
        waveform::fail "the loop gain is [lindex $magnitudes 0] at the lowest frequency, not above unity"
    }
    if {abs([lindex $phases 0]) > 45.0} {
        waveform::fail "the loop gain starts at [lindex $phases 0] degrees, so the feedback is not negative"
    }
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set m0 [lindex $magnitudes [expr {$index - 1}]]
        set m1 [lindex $magnitudes $index]
        if {$m0 > 1.0 && $m1 <= 1.0} {
            set f0 [expr {log([lindex $frequencies [expr {$index - 1}]])}]
            set f1 [expr {log([lindex $frequencies $index])}]
            set fraction [expr {log($m0) / (log($m0) - log($m1))}]
            set p0 [lindex $phases [expr {$index - 1}]]
            set p1 [lindex $phases $index]
            set phase [expr {$p0 + $fraction * ($p1 - $p0)}]
            set crossover [expr {exp($f0 + $fraction * ($f1 - $f0))}]
            return [dict create margin [expr {180.0 + $phase}] crossover $crossover]
        }
    }
    waveform::fail "the loop gain never falls through unity"
}
