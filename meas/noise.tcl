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

# Reads ngspice's integrated noise listing (print all of the noise2 plot) into
# a dict of the leaf contributions to onoise_total, each in V rms. A device's
# own total is dropped wherever its parts are listed, so nothing counts twice.
proc noise::read_contributions {path} {
    if {![file exists $path]} { waveform::fail "$path does not exist" }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set values [dict create]
    foreach line $lines {
        if {![regexp {^\s*(onoise_total\S*)\s*=\s*(\S+)\s*$} $line -> name value]} { continue }
        if {![waveform::is_number $value] || $value < 0} {
            waveform::fail "$path: '$value' of $name is not a noise voltage"
        }
        dict set values $name $value
    }
    if {![dict exists $values onoise_total]} { waveform::fail "$path holds no onoise_total" }
    set total [dict get $values onoise_total]
    dict unset values onoise_total
    if {[dict size $values] == 0} { waveform::fail "$path lists no contribution" }

    set names [lsort [dict keys $values]]
    set leaves [dict create]
    set count [llength $names]
    for {set i 0} {$i < $count} {incr i} {
        set name [lindex $names $i]
        set next [lindex $names [expr {$i + 1}]]
        if {$next ne "" && ([string first $name. $next] == 0 || [string first ${name}_ $next] == 0)} {
            continue
        }
        dict set leaves $name [dict get $values $name]
    }
    return [list $total $leaves]
}

# ENC share of each group of sources, in electrons, from the leaf contributions
# and the gain per electron. groups is an ordered list of a name and a list of
# glob patterns on the contribution's name; the first match wins, and what no
# pattern takes is counted under other. The shares add in quadrature.
proc noise::budget {leaves groups gain_per_electron} {
    if {![waveform::is_number $gain_per_electron] || $gain_per_electron <= 0} {
        waveform::fail "gain per electron '$gain_per_electron' is not a positive number"
    }
    set power [dict create]
    foreach {group patterns} $groups { dict set power $group 0.0 }
    dict set power other 0.0
    dict for {name value} $leaves {
        set owner other
        foreach {group patterns} $groups {
            foreach pattern $patterns {
                if {[string match $pattern $name]} { set owner $group; break }
            }
            if {$owner ne "other"} { break }
        }
        dict set power $owner [expr {[dict get $power $owner] + $value * $value}]
    }
    set shares [dict create]
    dict for {group value} $power {
        dict set shares $group [expr {sqrt($value) / $gain_per_electron}]
    }
    return $shares
}
