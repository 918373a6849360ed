set root [pwd]
if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "reset_test: SIGNOFF_DIR is not set"
    exit 1
}
set image [file join $env(SIGNOFF_DIR) reset_test.vvp]
if {[catch {exec iverilog -g2012 -o $image [file join $root rtl wake_sequencer.sv] [file join $root benches logic reset_test.sv]} message]} {
    puts stderr "reset_test: iverilog failed: $message"
    exit 1
}
if {[catch {exec vvp -n $image} output]} {
    puts stderr "reset_test: vvp failed: $output"
    exit 1
}
if {![regexp -line {^unknown_outputs = ([0-9]+)$} $output -> unknown]} {
    puts stderr "reset_test: the bench printed no count"
    exit 1
}
puts "unknown_outputs = $unknown"
