source [file join [file dirname [info script]] waveform.tcl]

namespace eval noise {}

set noise::electron_charge 1.602176634e-19

# Output rms noise from a density in V/sqrt(Hz), by the trapezoid rule on
# the power density over linear frequency.
proc noise::rms {frequencies density} {
    waveform::check_axis $frequencies $density 1
    set power 0.0
    set previous_f ""
    foreach f $frequencies s $density {
        if {$s < 0} { waveform::fail "negative noise density $s at $f Hz" }
        if {$previous_f ne ""} {
            set power [expr {$power + 0.5 * ($s * $s + $previous_s * $previous_s) * ($f - $previous_f)}]
        }
        set previous_f $f
        set previous_s $s
    }
    return [expr {sqrt($power)}]
}

# Equivalent noise charge in electrons: the output rms noise over the peak
# gain for one electron, with the gain taken from a pulse of known charge.
proc noise::enc {frequencies density amplitude charge} {
    foreach {name value} [list amplitude $amplitude charge $charge] {
        if {![waveform::is_number $value] || $value <= 0} {
            waveform::fail "$name '$value' is not a positive number"
        }
    }
    set gain_per_electron [expr {$amplitude / ($charge / $noise::electron_charge)}]
    return [expr {[rms $frequencies $density] / $gain_per_electron}]
}
