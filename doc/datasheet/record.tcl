set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root meas waveform.tcl]

proc fail {message} {
    puts stderr "record: $message"
    exit 1
}

if {[llength $argv] != 3} { fail "usage: tclsh doc/datasheet/record.tcl SIGNOFF_FOLDER SWEEP_FIGURES RESULTS_FOLDER" }
lassign $argv folder sweep results
set spec [file join $folder spec]
if {![file isdirectory $spec]} { fail "$spec does not exist; run make signoff first" }
file mkdir $results

# rows as the sign-off judged them
if {[catch {open [file join $spec values.csv]} handle]} { fail "no values.csv in $spec" }
set lines [split [string trim [read $handle]] \n]
close $handle
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { fail "values.csv has an unknown header: [lindex $lines 0]" }
set out [open [file join $results rows.csv] w]
puts $out "# written by doc/datasheet/record.tcl from the sign-off run's values.csv"
puts $out [lindex $lines 0]
foreach line [lrange $lines 1 end] { puts $out $line }
close $out

# every figure that a bench printed, at each corner
set out [open [file join $results figures.csv] w]
puts $out "# written by doc/datasheet/record.tcl from the logs of the sign-off run's benches"
puts $out "bench,where,name,value"
set count 0
foreach bench_folder [lsort [glob -nocomplain -type d [file join $spec *]]] {
    set bench [file tail $bench_folder]
    foreach run_folder [lsort [glob -nocomplain -type d [file join $bench_folder *]]] {
        set where [file tail $run_folder]
        set figures [dict create]
        foreach log {run.log post.log command.log} {
            set path [file join $run_folder $log]
            if {[file exists $path]} { set figures [dict merge $figures [waveform::read_scalars $path]] }
        }
        dict for {name value} $figures {
            puts $out "$bench,$where,$name,$value"
            incr count
        }
    }
}
close $out
if {$count == 0} { fail "no bench in $spec printed a figure" }

# deviation of each INL point from the straight line through all nine
source [file join $root meas linearity.tcl]
set out [open [file join $results inl.csv] w]
puts $out "# written by doc/datasheet/record.tcl from the INL benches of the sign-off run"
puts $out "range,where,charge_fc,deviation_pct"
foreach range {120f 1p} {
    foreach run_folder [lsort [glob -nocomplain -type d [file join $spec inl_$range *]]] {
        set where [file tail $run_folder]
        set log [dict merge [waveform::read_scalars [file join $run_folder run.log]] [waveform::read_scalars [file join $run_folder post.log]]]
        set charges {}
        set amplitudes {}
        for {set point 1} {$point <= 9} {incr point} {
            if {![dict exists $log charge_fc_$point] || ![dict exists $log amplitude_v_$point]} {
                fail "inl_$range at $where printed no charge or amplitude of point $point"
            }
            lappend charges [dict get $log charge_fc_$point]
            lappend amplitudes [dict get $log amplitude_v_$point]
        }
        foreach charge $charges deviation [linearity::deviations $charges $amplitudes 1.0] {
            puts $out "$range,$where,$charge,$deviation"
        }
    }
}
close $out

# the model's sweeps
if {![file exists $sweep]} { fail "$sweep does not exist; run make sweep first" }
set figures [waveform::read_scalars $sweep]
if {[dict size $figures] == 0} { fail "$sweep holds no figure" }
set out [open [file join $results sweep.csv] w]
puts $out "# written by doc/datasheet/record.tcl from the figures of make sweep"
puts $out "name,value"
dict for {name value} $figures { puts $out "$name,$value" }
close $out
set out [open [file join $results enc.csv] w]
puts $out "# written by doc/datasheet/record.tcl from the figures of make sweep"
puts $out "detector_pf,enc_e"
set points 0
dict for {name value} $figures {
    if {[regexp {^enc_([0-9]+)pf_e$} $name -> capacitance]} {
        puts $out "$capacitance,$value"
        incr points
    }
}
close $out
if {$points < 2} { fail "$sweep holds $points ENC figures against detector capacitance" }
puts "record: [llength [lrange $lines 1 end]] row values, $count figures and [dict size $figures] sweep figures into $results"
