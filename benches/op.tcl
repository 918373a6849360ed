set root [pwd]
source [file join $root meas op.tcl]

proc fail {message} {
    puts stderr "op: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set levels {csa pz shaper buffer front_end}

# signal-path transistors of the channel
set text ""
foreach path [list $env(SIGNOFF_NETLIST) {*}[lmap level $levels { file join $root spice $level.spice }]] {
    if {[catch {open $path} handle]} { fail "cannot read $path" }
    append text [read $handle] \n
    close $handle
}
if {[catch {op::signal_path [op::transistors [op::read_subcircuits $text] front_end xchannel]} transistors]} {
    fail $transistors
}

# one full-scale pulse in each range, with the margins of every transistor saved
set vectors {}
foreach transistor $transistors {
    foreach parameter {vds vdsat id gm} {
        lappend vectors "@[dict get $transistor device]\[$parameter\]"
    }
}
set deck [open [file join $env(SIGNOFF_DIR) op.sp] w]
puts $deck "cowrie-pulse operating point, idle and at full scale"
puts $deck ".include $env(SIGNOFF_HEADER)"
puts $deck ".include $env(SIGNOFF_NETLIST)"
foreach level $levels { puts $deck ".include [file join $root spice $level.spice]" }
puts $deck ".include [file join $root benches fixture.spice]"
puts $deck {
.param range_select=0 t_inject=0.5u test_step=100m
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Venable enable 0 {vddd}
Vreset reset 0 0
Vbypass bypass 0 0
Vrange range 0 {range_select * vddd}
Xchannel in test outp outn iref enable reset bypass range vdda vddd 0 front_end
.control
set wr_singlescale
set wr_vecnames
}
foreach {range select full_scale} {120f 0 120e-15 1p 1 1e-12} {
    puts $deck "alterparam range_select = $select"
    puts $deck "reset"
    puts $deck "ac lin 1 10k 10k"
    puts $deck "let test_capacitance = abs(imag(i(vtest))) / (2 * pi * 10k)"
    puts $deck "let step = $full_scale / test_capacitance"
    puts $deck "alterparam test_step = \$&step"
    puts $deck "reset"
    # ngspice refuses a save line of thousands of vectors, which the extracted fingers give
    for {set first 0} {$first < [llength $vectors]} {incr first 64} {
        puts $deck "save [join [lrange $vectors $first [expr {$first + 63}]]]"
    }
    puts $deck "tran 2n 3.5u 0 10n"
    puts $deck "wrdata op_$range.txt [join $vectors]"
    puts $deck "destroy all"
}
puts $deck ".endc\n.end"
close $deck

cd $env(SIGNOFF_DIR)
if {[catch {exec ngspice -b op.sp > op.log 2>@1} message]} { fail "ngspice failed, see op.log: $message" }
set handle [open op.log]
set log [read $handle]
close $handle
if {[regexp -line {^(save|wrdata): .*} $log refused]} { fail "ngspice refused a command, see op.log: $refused" }

# Margins, idle and over the pulse. The pulse window opens 20 ns after the 5 ns
# edge of the test step, since the input node takes a step of its own until the
# loop answers; what is held is the margin through the pulse that follows.
set table [open operating_point.txt w]
puts $table [format "%-6s %-46s %-14s %9s %9s %9s %9s" range device model idle_mv pulse_mv id_ua gm_ms]
set worst_idle ""
set worst_pulse ""
foreach range {120f 1p} {
    if {[catch {waveform::read_table op_$range.txt} rows]} { fail $rows }
    set times [waveform::column $rows time]
    foreach transistor $transistors {
        set device [dict get $transistor device]
        set columns {}
        foreach parameter {vds vdsat id gm} {
            if {[catch {waveform::column $rows "@$device\[$parameter\]"} column]} { fail "op_$range.txt: $column" }
            lappend columns $column
        }
        lassign $columns vds vdsat id gm
        if {[catch {op::margins $times $vds $vdsat 0.5e-6 0.52e-6 3.5e-6} result]} { fail "$device: $result" }
        lassign $result idle pulse
        set label [string map {m.xchannel. "" .msky130_fd_pr__ " "} $device]
        set current [expr {abs([lindex $id 0])}]
        puts $table [format "%-6s %-46s %-14s %9.1f %9.1f %9.2f %9.3f" $range [lindex $label 0] \
            [dict get $transistor model] [expr {1e3 * $idle}] [expr {1e3 * $pulse}] \
            [expr {1e6 * $current}] [expr {1e3 * [lindex $gm 0]}]]

        # a copy that conducts only during the hold carries no current awake and has no margin to keep
        if {$current < 1e-9} { continue }
        if {$worst_idle eq "" || $idle < [lindex $worst_idle 0]} { set worst_idle [list $idle $range $label] }
        if {$worst_pulse eq "" || $pulse < [lindex $worst_pulse 0]} { set worst_pulse [list $pulse $range $label] }
    }
}
close $table
puts "worst_device_idle: [lrange $worst_idle 1 end]"
puts "worst_device_pulse: [lrange $worst_pulse 1 end]"
puts [format "idle_margin_mv = %.1f" [expr {1e3 * [lindex $worst_idle 0]}]]
puts [format "pulse_margin_mv = %.1f" [expr {1e3 * [lindex $worst_pulse 0]}]]
