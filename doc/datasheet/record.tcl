set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root meas waveform.tcl]

proc fail {message} {
    puts stderr "record: $message"
    exit 1
}

if {[llength $argv] != 2} { fail "usage: tclsh doc/datasheet/record.tcl SIGNOFF_FOLDER RESULTS_FOLDER" }
lassign $argv folder results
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
        foreach log {run.log post.log} {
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
puts "record: [llength [lrange $lines 1 end]] row values and $count figures into $results"
