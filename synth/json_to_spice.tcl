package require json

proc fail {message} {
    puts stderr "json_to_spice: $message"
    exit 1
}

if {[llength $argv] != 4} {
    fail "usage: json_to_spice.tcl NETLIST.json TOP KIT.spice OUT.spice"
}
lassign $argv json_path top kit_path out_path

foreach path [list $json_path $kit_path] {
    if {![file readable $path]} { fail "cannot read $path" }
}

set handle [open $json_path]
set design [json::json2dict [read $handle]]
close $handle

if {![dict exists $design modules $top]} { fail "no module $top in $json_path" }
set module [dict get $design modules $top]

# kit pin order
set pin_order [dict create]
set handle [open $kit_path]
while {[gets $handle line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        dict set pin_order $cell [string trim $pins]
    }
}
close $handle

# the supplies of every cell
set supply {VGND vss VNB vss VPB vddd VPWR vddd}

# net names by bit
set bit_names [dict create]
dict for {name net} [dict get $module netnames] {
    set bits [dict get $net bits]
    set hidden [expr {[dict exists $net hide_name] && [dict get $net hide_name]}]
    set index 0
    foreach bit $bits {
        set label [expr {[llength $bits] > 1 ? "${name}_$index" : $name}]
        if {[dict exists $module ports $name]} { set label "${label}_internal" }
        set label [string map {$ _ . _ \\ {} : _ / _ [ _ ] {}} $label]
        if {![dict exists $bit_names $bit] || !$hidden} {
            if {![dict exists $bit_names $bit] || [string index [dict get $bit_names $bit] 0] eq "n"} {
                dict set bit_names $bit [expr {$hidden ? "n$bit" : $label}]
            }
        }
        incr index
    }
}

# ports keep their own names; each output is buffered, as the flow's port buffering does
set ports {}
set outputs {}
dict for {name port} [dict get $module ports] {
    set bits [dict get $port bits]
    if {[llength $bits] != 1} { fail "port $name is a bus; split it before writing" }
    set bit [lindex $bits 0]
    if {[dict get $port direction] eq "output"} {
        lappend outputs $name $bit
    } else {
        dict set bit_names $bit $name
    }
    lappend ports $name
}

proc net_of {bit} {
    upvar bit_names bit_names
    switch -- $bit {
        0 { return vss }
        1 { return vddd }
        x - z { fail "undriven constant '$bit' on a cell pin" }
    }
    if {![dict exists $bit_names $bit]} { return "n$bit" }
    return [dict get $bit_names $bit]
}

set lines [list "* written by synth/json_to_spice.tcl from $json_path; do not edit"]
lappend lines ".subckt $top [join $ports] vddd vss"
set count 0
dict for {instance cell} [dict get $module cells] {
    set type [dict get $cell type]
    if {![dict exists $pin_order $type]} { fail "cell $type is not in $kit_path" }
    set connections [dict get $cell connections]
    set nodes {}
    incr count
    foreach pin [dict get $pin_order $type] {
        if {[dict exists $supply $pin]} {
            lappend nodes [dict get $supply $pin]
        } elseif {[dict exists $connections $pin]} {
            lappend nodes [net_of [lindex [dict get $connections $pin] 0]]
        } else {
            lappend nodes "open_${count}_$pin"
        }
    }
    # flops are named after their output, so that a bench can reach their latches
    if {[string match sky130_fd_sc_hd__df* $type] && [dict exists $connections Q]} {
        lappend lines "Xflop_[net_of [lindex [dict get $connections Q] 0]] [join $nodes] $type"
    } else {
        lappend lines "Xcell$count [join $nodes] $type"
    }
}
foreach {name bit} $outputs {
    incr count
    lappend lines "Xcell$count [net_of $bit] vss vss vddd vddd $name sky130_fd_sc_hd__buf_2"
}
lappend lines ".ends $top"

set handle [open $out_path w]
puts $handle [join $lines \n]
close $handle
