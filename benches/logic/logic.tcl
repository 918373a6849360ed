set root [pwd]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set" }
set sequencer [file join $root rtl wake_sequencer.sv]

# compile and run one bench in Icarus, and read one count from its output
proc run_bench {name sources flags figure} {
    global env
    set image [file join $env(SIGNOFF_DIR) $name.vvp]
    if {[catch {exec iverilog -g2012 {*}$flags -o $image {*}$sources} message]} {
        fail "iverilog failed on $name: $message"
    }
    if {[catch {exec vvp -n $image} output]} { fail "vvp failed on $name: $output" }
    set log [open [file join $env(SIGNOFF_DIR) $name.log] w]
    puts $log $output
    close $log
    if {![regexp -line "^$figure = (\[0-9\]+)\$" $output -> count]} {
        fail "$name printed no '$figure = N'"
    }
    if {![regexp -line {\$finish called} $output]} { fail "$name did not reach its end" }
    return [list $count $output]
}

# unknown outputs after each kind of reset
lassign [run_bench reset_test [list $sequencer [file join $root benches logic reset_test.sv]] {} unknown_outputs] unknown
puts "unknown_outputs = $unknown"

# the sequence around the channel model, with the model's parameters at tt
set sources [list $sequencer [file join $root model front_end_model.sv] [file join $root benches logic sequence_test.sv]]
lassign [run_bench sequence_test $sources [list -I [file join $root model]] failures] failures output
foreach line [split $output \n] {
    if {[string match "FAIL *" $line]} { puts $line }
}
if {![regexp -line {^checks = ([0-9]+)$} $output -> checks] || $checks == 0} { fail "sequence_test made no check" }
puts "checks = $checks"
puts "failures = $failures"
