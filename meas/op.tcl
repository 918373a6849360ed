source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval op {}

# gate nets that carry logic: a transistor on one of them is a switch
set op::logic_nets {en en_b reset reset_b bypass bypass_b range range_b}

# gate nets of MOS resistors, which work below saturation by design
set op::resistor_nets {vgf vgf_range}

# cells whose transistors carry the signal and are held to the margin
set op::signal_cells {csa_amp pz_network ota_p sk_network ota_n buffer_network fda}

# Reads SPICE text into a dict of subcircuit name to {ports instances}, each
# instance a list of name, nets and the subcircuit or model it places.
proc op::read_subcircuits {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} { waveform::fail "continuation before any line" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set subcircuits [dict create]
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} { break }
                lappend ports $word
            }
            dict set subcircuits $current [list $ports {}]
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $first 0] eq "x"} {
            set nets {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} { break }
                lappend nets $word
            }
            if {[llength $nets] < 2} { waveform::fail "instance $first in $current names no subcircuit" }
            set instances [lindex [dict get $subcircuits $current] 1]
            lappend instances [list $first [lrange $nets 0 end-1] [lindex $nets end]]
            dict set subcircuits $current [list [lindex [dict get $subcircuits $current] 0] $instances]
        }
    }
    return $subcircuits
}

# Every kit MOSFET below an instance of top, as a list of dicts: the ngspice
# device name, the leaf cell that holds it, its name there, its model and
# its gate net in that cell. Kit logic cells are left out.
proc op::transistors {subcircuits top path} {
    if {![dict exists $subcircuits $top]} { waveform::fail "no subcircuit $top" }
    set found {}
    foreach instance [lindex [dict get $subcircuits $top] 1] {
        lassign $instance name nets model
        if {[regexp {^sky130_fd_pr__([np]fet_\S+)$} $model -> kind]} {
            lappend found [dict create device "m.$path.$name.m$model" cell $top name $name \
                model $kind gate [lindex $nets 1]]
        } elseif {[string match sky130_fd_sc_* $model] || [string match sky130_fd_pr__* $model]} {
            continue
        } else {
            lappend found {*}[transistors $subcircuits $model $path.$name]
        }
    }
    return $found
}

# Signal-path transistors: those of the signal cells whose gate is neither a
# logic net nor the gate line of a MOS resistor.
proc op::signal_path {transistors} {
    set kept {}
    foreach transistor $transistors {
        if {[dict get $transistor cell] ni $op::signal_cells} { continue }
        if {[dict get $transistor gate] in [concat $op::logic_nets $op::resistor_nets]} { continue }
        lappend kept $transistor
    }
    if {[llength $kept] == 0} { waveform::fail "no signal-path transistor found" }
    return $kept
}

# Vds - Vdsat in volts, from the magnitudes, so that both polarities read alike.
proc op::margin {vds vdsat} {
    return [expr {abs($vds) - abs($vdsat)}]
}

# The idle margin (the last row before t_idle) and the smallest margin from
# t_start to the end of the window, for one device's columns.
proc op::margins {times vds vdsat t_idle t_start t_end} {
    waveform::check_axis $times $vds
    if {[llength $vdsat] != [llength $times]} { waveform::fail "vdsat has [llength $vdsat] rows for [llength $times] times" }
    set idle ""
    set worst ""
    foreach t $times d $vds s $vdsat {
        if {![waveform::is_number $s]} { waveform::fail "'$s' is not a number" }
        set value [margin $d $s]
        if {$t < $t_idle} {
            set idle $value
        }
        if {$t >= $t_start && $t <= $t_end && ($worst eq "" || $value < $worst)} {
            set worst $value
        }
    }
    if {$idle eq ""} { waveform::fail "no row before the injection at $t_idle" }
    if {$worst eq ""} { waveform::fail "no row between $t_start and $t_end" }
    return [list $idle $worst]
}
