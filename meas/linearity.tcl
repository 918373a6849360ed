source [file join [file dirname [info script]] waveform.tcl]

namespace eval linearity {}

# Integral nonlinearity: the largest deviation of the amplitudes from their
# least-squares line against charge, in percent of the full-scale swing.
proc linearity::inl {charges amplitudes full_scale} {
    set worst 0.0
    foreach deviation [linearity::deviations $charges $amplitudes $full_scale] {
        if {abs($deviation) > $worst} { set worst [expr {abs($deviation)}] }
    }
    return $worst
}

# signed deviation of each point from the least-squares line, in percent of full scale
proc linearity::deviations {charges amplitudes full_scale} {
    if {[llength $charges] < 3} { waveform::fail "a linearity fit needs three points or more" }
    waveform::check_axis $charges $amplitudes 1
    if {![waveform::is_number $full_scale] || $full_scale <= 0} {
        waveform::fail "full scale '$full_scale' is not a positive number"
    }
    set n [llength $charges]
    set sum_x 0.0
    set sum_y 0.0
    foreach x $charges y $amplitudes {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $n}]
    set mean_y [expr {$sum_y / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach x $charges y $amplitudes {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    set slope [expr {$sxy / $sxx}]
    set offset [expr {$mean_y - $slope * $mean_x}]
    return [lmap x $charges y $amplitudes { expr {100.0 * ($y - ($offset + $slope * $x)) / $full_scale} }]
}

