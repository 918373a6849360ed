set root [pwd]
foreach library {waveform linearity noise} {
    source [file join $root meas $library.tcl]
}

proc fail {message} {
    puts stderr "sweep: $message"
    exit 1
}

# The sweeps run the model in Icarus with the parameters in model/parameters.svh,
# which the model bench writes at the corner named on its first line.
set folder [file join $root build sweep]
file mkdir $folder
set handle [open [file join $root model parameters.svh]]
gets $handle origin
close $handle
puts "parameters: [string trimleft $origin {/ }]"

proc simulate {top arguments} {
    global root folder
    set image [file join $folder $top.vvp]
    set sources [list [file join $root model cowrie_pulse_model.sv] [file join $root model front_end_model.sv] \
        [file join $root rtl wake_sequencer.sv] [file join $root benches model sweep_bench.sv]]
    if {[catch {exec iverilog -g2012 -I [file join $root model] -s $top -o $image {*}$sources} message]} {
        fail "iverilog failed on $top: $message"
    }
    if {[catch {exec vvp -n $image {*}$arguments} output]} { fail "$top failed: $output" }
    return [split $output \n]
}

proc figure {name value} {
    if {![waveform::is_number $value]} { fail "figure $name is '$value', not a number" }
    puts [format "%s = %.6g" $name $value]
}

# INL from 100 charges in each range, against 1 V full scale
set charges [dict create 0 {} 1 {}]
set amplitudes [dict create 0 {} 1 {}]
foreach line [simulate sweep_linearity {}] {
    if {[regexp {^linearity (\d) (\S+) (\S+)$} $line -> range charge amplitude]} {
        dict lappend charges $range [expr {1e15 * $charge}]
        dict lappend amplitudes $range $amplitude
    }
}
foreach range {0 1} name {120f 1p} {
    if {[llength [dict get $charges $range]] != 100} { fail "the linearity record of the $name range is short" }
    if {[catch {linearity::inl [dict get $charges $range] [dict get $amplitudes $range] 1.0} inl]} { fail $inl }
    figure inl_${name}_pct $inl
    figure full_scale_${name}_v [lindex [dict get $amplitudes $range] end]
}

# ENC against detector capacitance
set gain ""
set enc {}
foreach line [simulate sweep_noise {}] {
    if {[regexp {^gain (\S+)$} $line -> gain]} { continue }
    if {[regexp {^noise (\S+) (\S+)$} $line -> capacitance rms]} { lappend enc $capacitance $rms }
}
if {![waveform::is_number $gain] || $gain <= 0} { fail "the noise record holds no gain" }
if {[llength $enc] != 14} { fail "the noise record holds [expr {[llength $enc] / 2}] capacitances, not 7" }
set gain_per_electron [expr {$gain * $noise::electron_charge}]
foreach {capacitance rms} $enc {
    figure enc_[expr {round(1e12 * $capacitance)}]pf_e [expr {$rms / $gain_per_electron}]
}

# Spill records. A pulse is measured from the output at its injection to its
# highest point within 600 ns, and is within 2 percent where that amplitude is
# within 2 percent of the isolated pulse's gain times its charge.
set record [file join $folder spill.txt]
simulate sweep_spill [list +record=$record]
if {[catch {waveform::read_table $record} table]} { fail $table }
if {[catch {waveform::read_table $record.events} events]} { fail $events }
set times [waveform::column $table time]
set values [waveform::column $table vdiff]
set count [llength $times]
set measured 0
set within 0
set early 0
set worst 0.0
foreach t [waveform::column $events time] charge [waveform::column $events charge] ready [waveform::column $events ready] {
    if {!$ready} {
        incr early
        continue
    }
    set index [expr {int(round(($t - [lindex $times 0]) / 1e-9))}]
    if {$index < 1 || $index + 600 >= $count} { fail "the pulse at $t lies outside the record" }
    set level [lindex $values $index]
    set peak [tcl::mathfunc::max {*}[lrange $values $index [expr {$index + 600}]]]
    set error [expr {100.0 * (($peak - $level) / ($gain * $charge) - 1.0)}]
    incr measured
    if {abs($error) <= 2.0} { incr within }
    if {abs($error) > abs($worst)} { set worst $error }
}
if {$measured == 0} { fail "the spill records hold no pulse after ready" }
figure spill_pulses $measured
figure spill_pulses_before_ready $early
figure spill_within_2pct_fraction [expr {double($within) / $measured}]
figure spill_pileup_losses [expr {$measured - $within}]
figure spill_worst_error_pct $worst
