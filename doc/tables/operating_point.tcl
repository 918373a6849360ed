set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set runs [file join $root build signoff cowrie_pulse.sim.op spec op]
set corners {tt slow fast}

proc fail {message} {
    puts stderr "operating_point: $message"
    exit 1
}

# rows of each corner's table, keyed by device
set devices {}
foreach corner $corners {
    set path [file join $runs $corner operating_point.txt]
    if {[catch {open $path} handle]} { fail "no table at $path; run make op first" }
    set lines [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    if {[llength $lines] == 0} { fail "$path holds no device" }
    foreach line $lines {
        lassign $line range device model idle pulse id gm
        if {![string is double -strict $pulse]} { fail "$path: '$line' is not a table row" }
        if {$device ni $devices} { lappend devices $device }
        dict set model_of $device $model
        foreach {name value} [list idle $idle pulse $pulse] {
            set key [list $device $corner $name]
            if {![info exists worst($key)] || $value < $worst($key)} { set worst($key) $value }
        }
        if {$corner eq "tt" && $range eq "120f"} {
            set current($device) $id
            set transconductance($device) $gm
        }
    }
}

set out [open [file join $root doc operating_point.rst] w]
puts $out "Operating point"
puts $out "==============="
puts $out ""
puts $out "Vds less Vdsat of every signal-path transistor of the channel, in mV, idle and at the smallest"
puts $out "point of a full-scale pulse, the lower of the two ranges, at each corner. Current and"
puts $out "transconductance are idle at tt. The figures come from the extracted core, with the other blocks"
puts $out "on their schematics, through the ``op`` bench (\`\`make op\`\`), and this file is written from its run"
puts $out "folders by doc/tables/operating_point.tcl. The extraction gives each finger of a drawn device a"
puts $out "name of its own, and fingers of one block with the same figures share a row, the count beside"
puts $out "the first name. Devices with no current at tt are copies that conduct only during the hold,"
puts $out "for which the bench holds no margin, or the output boost of csa_amp and its two sense devices,"
puts $out "which conduct only after a full-scale step in the 1 pC range and are held wherever they leak"
puts $out "1 nA or more at idle."
puts $out ""
puts $out ".. list-table::"
puts $out "   :header-rows: 1"
puts $out ""
puts $out "   * - Device"
foreach heading {Model "Id tt (uA)" "gm tt (mS)" "idle tt" "idle slow" "idle fast" "pulse tt" "pulse slow" "pulse fast"} {
    puts $out "     - $heading"
}
# fingers of one block with the same figures
set groups {}
foreach device $devices {
    set figures [list [dict get $model_of $device] $current($device) $transconductance($device)]
    foreach name {idle pulse} {
        foreach corner $corners {
            set key [list $device $corner $name]
            if {![info exists worst($key)]} { fail "$device has no $name margin at $corner" }
            lappend figures $worst($key)
        }
    }
    set block [join [lrange [split $device .] 0 end-1] .]
    set group [list $block {*}$figures]
    dict lappend groups $group $device
}
dict for {group members} $groups {
    set name [lindex $members 0]
    if {[llength $members] > 1} { append name " and [expr {[llength $members] - 1}] more" }
    puts $out "   * - $name"
    foreach value [lrange $group 1 end] { puts $out "     - $value" }
}
close $out
