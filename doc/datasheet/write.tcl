set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set results [file join $root doc results]
set corners {tt slow fast}

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc read_csv {path header} {
    if {[catch {open $path} handle]} { fail "cannot read $path; run make results after a sign-off run" }
    set rows {}
    set seen_header 0
    foreach line [split [string trim [read $handle]] \n] {
        if {[string index $line 0] eq "#"} { continue }
        if {!$seen_header} {
            if {$line ne $header} { fail "$path: header '$line' is not '$header'" }
            set seen_header 1
            continue
        }
        lappend rows [split $line ,]
    }
    close $handle
    if {[llength $rows] == 0} { fail "$path holds no figure" }
    return $rows
}

foreach row [read_csv [file join $results sweep.csv] name,value] {
    lassign $row name value
    set sweep($name) $value
}

proc swept {name} {
    global sweep
    if {![info exists sweep($name)]} { fail "make sweep printed no $name" }
    return $sweep($name)
}

foreach row [read_csv [file join $results figures.csv] bench,where,name,value] {
    lassign $row bench where name value
    set figure($bench.$name.$where) $value
}

# a figure of a bench that runs once, whatever its folder is named
proc single {key} {
    global figure
    set found [array names figure $key.*]
    if {[llength $found] != 1} { fail "the sign-off run printed [llength $found] values of $key, not one" }
    return $figure([lindex $found 0])
}

proc value {key corner} {
    global figure
    if {![info exists figure($key.$corner)]} { fail "the sign-off run printed no $key at $corner" }
    return $figure($key.$corner)
}

proc number {value scale} {
    set value [expr {$value * $scale}]
    if {$value == round($value) && abs($value) < 1e6} { return [format %.0f $value] }
    set size [expr {abs($value)}]
    if {$size >= 100} { return [format %.0f $value] }
    if {$size >= 10} { return [format %.1f $value] }
    if {$size >= 1} { return [format %.2f $value] }
    return [format %.3g $value]
}

# min, typ and max over the corners, or typ alone where a bench runs at tt only
proc spread {key scale {only_tt 0}} {
    global corners
    set typ [number [value $key tt] $scale]
    if {$only_tt} { return [list "" $typ ""] }
    set values [lmap corner $corners { expr {[value $key $corner] * $scale} }]
    return [list [number [tcl::mathfunc::min {*}$values] 1] $typ [number [tcl::mathfunc::max {*}$values] 1]]
}

proc table {out headings rows} {
    puts $out ".. list-table::"
    puts $out "   :header-rows: 1"
    puts $out ""
    foreach row [linsert $rows 0 $headings] {
        set first 1
        foreach cell $row {
            puts $out [string trimright [format "   %s %s" [expr {$first ? "* -" : "  -"}] $cell]]
            set first 0
        }
    }
    puts $out ""
}

proc paragraph {out text {indent ""}} {
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {[string length $line] + [string length $word] >= 100} {
            puts $out $indent$line
            set line $word
        } else {
            set line [expr {$line eq "" ? $word : "$line $word"}]
        }
    }
    puts $out $indent$line
    puts $out ""
}

proc heading {out text mark} {
    puts $out $text
    puts $out [string repeat $mark [string length $text]]
    puts $out ""
}

# parameter, conditions, figure, scale, unit, limit, tt only
set characteristics {
    {"Charge gain, 120 fC range" "60 fC through Ctest" ranges.gain_120f_mv_per_fc 1 mV/fC "" 0}
    {"Charge gain, 1 pC range" "60 fC through Ctest" ranges.gain_1p_mv_per_fc 1 mV/fC "" 0}
    {"Gain ratio of the ranges" "" ranges.gain_ratio 1 "" "reported" 0}
    {"Amplitude for 60 fC, 120 fC range" "scaled to exactly 60 fC" channel.amplitude_v 1 V "0.45 to 0.55 at tt, 0.425 to 0.575" 0}
    {"Full-scale amplitude, 120 fC range" "120 fC" inl_120f.full_scale_amplitude_v 1 V "" 0}
    {"Full-scale amplitude, 1 pC range" "1 pC" inl_1p.full_scale_amplitude_v 1 V "" 0}
    {"Output baseline, differential" "awake, no signal" channel.baseline_v 1 V "" 0}
    {"ENC, 120 fC range" "10 pF behind 10 ohm, from .noise" noise.enc_e 1 e- "at most 600" 0}
    {"Output noise, differential" "100 Hz to 1 GHz" noise.output_noise_mv 1 "mV rms" "" 0}
    {"Peaking time, 120 fC range" "5 % to peak" pulse_120f.peaking_ns 1 ns "150 to 250" 0}
    {"Peaking time, 1 pC range" "5 % to peak" pulse_1p.peaking_ns 1 ns "150 to 250" 0}
    {"INL, 120 fC range" "nine charges to full scale" inl_120f.inl_pct 1 "% of 1 V" "at most 1" 0}
    {"INL, 1 pC range" "nine charges to full scale" inl_1p.inl_pct 1 "% of 1 V" "at most 1" 0}
    {"Undershoot, 120 fC range" "after a full-scale pulse" pulse_120f.undershoot_pct 1 "% of peak" "at most 1" 0}
    {"Undershoot, 1 pC range" "after a full-scale pulse" pulse_1p.undershoot_pct 1 "% of peak" "at most 1" 0}
    {"Wake-up time" "enable to a settled baseline and pulse" wake.wake_us 1 us "at most 5" 0}
    {"Start-up time" "5 us supply ramp with enable high, supply at 90 % to outputs within 10 mV" startup.settle_us 1 us "at most 10" 0}
    {"Hold after the power-on reset" "5 us supply ramp with enable high" startup.hold_after_power_good_us 1 us "at least 1.28" 0}
    {"Awake power" "1.8 V, 27 C" power.awake_mw 1 mW "at most 3" 1}
    {"Sleep current" "clock running, sequencer kit cells without their layout capacitance" sleep.sleep_ua 1 uA "at most 5" 1 schematic}
    {"Reference current drawn" "awake" channel.iref_ua 1 uA "9.8 to 10.2" 0}
    {"Phase margin, CSA loop, 1 pC range" "detector attached" loops.pm_csa_1p_deg 1 deg "at least 55" 0}
    {"Phase margin, pole-zero loop" "" loops.pm_pz_deg 1 deg "at least 55" 0}
    {"Phase margin, common-mode loop" "2 pF per side" loops.pm_cmfb_deg 1 deg "at least 55" 0}
    {"Model against transistors" "60 fC peak, same corner" model.error_pct 1 % "at most 3" 0 "model against extracted core"}
}

set out [open [file join $root doc datasheet.rst] w]
heading $out "cowrie-pulse datasheet" =
paragraph $out "This file is written by doc/datasheet/write.tcl (make datasheet) from the figures in\
    doc/results, which doc/datasheet/record.tcl takes from a sign-off run (make results). Every\
    figure of the electrical characteristics comes from that run, with the four drawn cells\
    (csa_amp, csa_network, pz_network and ota_p) simulated from their extraction and the other\
    cells from their schematics."

heading $out "Description" -
paragraph $out "cowrie-pulse is one power-pulsed charge-sensitive readout channel for a pad of a gas time\
    projection chamber, on SKY130 at 1.8 V. A PMOS-input folded-cascode charge amplifier with a MOS\
    feedback resistor Mf feeds a pole-zero stage whose resistor Mpz is a scaled copy of Mf on the same\
    gate line, so that the slow Mf tail is cancelled over process, temperature and signal. A unity-gain\
    Sallen-Key low-pass and a single-ended to differential buffer with common-mode feedback follow.\
    The channel has a 120 fC and a 1 pC range, which give about 0.97 V and 0.83 V differential at\
    full scale at tt. A wake-up\
    sequencer holds the charge amplifier in reset while the bias settles after enable, so that a\
    front-end chip can sleep between beam spills."

heading $out "Block diagram" -
puts $out "::"
puts $out ""
foreach line {
    { pad 10 pF  10 ohm                range        reset, bypass, ready (wake_sequencer)}
    {  --||--+--/\/\--+                  |             |            |           |}
    {        |        |   +--------------v--+  Rs Cpz  | +------+   |  +------+ | +-----------+}
    { test --||(Ctest)+---| csa_amp         |--------->| | ota_p|-->|->|ota_n |-+>| fda       |--> outp}
    {                     | csa_network     |  Mpz     | | pz   |      | sk   |   | CMFB 0.9V |--> outn}
    {                     +-----------------+ on VGF   | +------+      +------+   +-----------+}
    { iref --> bias (mirrors, VREF_IN, VBL and VGF replicas, filters, power-down) --> every block}
    { clk, enable, range --> wake_sequencer, power_on_reset --> reset, bypass, ready}
} {
    puts $out "   $line"
}
puts $out ""

heading $out "Ports" -
table $out {Pin Direction Function} {
    {in "analog input" "pad input, after the 10 ohm spark resistor"}
    {test "analog input" "test step onto the 1 pF Ctest, falling for electron charge"}
    {"outp, outn" "analog outputs" "differential pulse about the output common mode, 2 pF per side"}
    {iref "analog input" "10 uA reference current, opened by the channel in sleep"}
    {range "digital input" "0 selects 120 fC, 1 selects 1 pC"}
    {enable "digital input" "asynchronous, 1 wakes the channel"}
    {clk "digital input" "25 MHz"}
    {ready "digital output" "1 once the reset has been released after enable rises and the channel is usable"}
    {"vdda, vddd, vss" supplies "1.8 V analog, 1.8 V digital, ground"}
}

heading $out "Operating modes" -
paragraph $out "With enable low the channel sleeps. The reference current is opened, every bias line is\
    pulled to its off rail, the common-mode divider is switched off, the sequencer's counter clock is\
    gated and ready is low. Raising enable wakes the channel, and the sequencer runs the sequence of\
    the table below from the clock. Lowering enable at any point sets reset, closes the bypass and\
    clears ready at once, with no clock edge."
paragraph $out "Awake, a negative charge at the input gives a positive differential pulse at the outputs.\
    The range pin is synchronised by two flops, and a change while awake restarts the sequence from the\
    hold, so that the charge amplifier is reset into the new range before ready rises again. A\
    power-on reset on vddd clears the sequencer, so a power-up with enable high runs the whole hold.\
    After a power-up with enable high, ready rises before the feedback resistor has come up, so the\
    channel is not usable at ready, and with a slow supply ramp the charge amplifier can sit at its\
    rail. Hold enable low until the supplies have settled, then raise it."
# sequence timing from the sequencer's own parameters
if {[catch {open [file join $root rtl wake_sequencer.sv]} handle]} { fail "cannot read the sequencer" }
set source [read $handle]
close $handle
foreach name {HOLD READY BYPASS_LAG} {
    if {![regexp "parameter int $name = (\\d+)" $source -> cycles($name)]} { fail "the sequencer sets no $name" }
}
set period_us 0.04
set synchroniser 2
proc at_clock {cycles} {
    global period_us
    return "[format %.2f [expr {$cycles * $period_us}]] us"
}
table $out {Step "Clock cycles" "Time at 25 MHz" Action} [list \
    [list "enable synchronised" $synchroniser [at_clock $synchroniser] "the counter clock starts"] \
    [list hold $cycles(HOLD) [at_clock $cycles(HOLD)] "reset and bypass high, the charge amplifier's input and feedback held, the bias filters bypassed"] \
    [list "bypass lag" $cycles(BYPASS_LAG) [at_clock $cycles(BYPASS_LAG)] "reset low, the filters still bypassed while the feedback gate line settles"] \
    [list "ready lag" [expr {$cycles(READY) - $cycles(BYPASS_LAG)}] [at_clock [expr {$cycles(READY) - $cycles(BYPASS_LAG)}]] "bypass low, the bias filters settle on their own diodes"] \
    [list ready "[expr {$synchroniser + $cycles(HOLD) + $cycles(READY)}] after enable" [at_clock [expr {$synchroniser + $cycles(HOLD) + $cycles(READY)}]] "ready high, the counter clock stops"] \
]

heading $out "Electrical characteristics" -
paragraph $out "The conditions are those of the sign-off corners, tt at 1.8 V and 27 C, slow (ss, res and\
    cap high) at 1.71 V and -10 C, and fast (ff, res and cap low) at 1.89 V and 70 C, on both supplies.\
    The detector is 10 pF behind 10 ohm, iref takes 10 uA, the clock runs at 25 MHz and each output\
    carries 2 pF. Min and max are taken over the three corners, typ at tt. The run is the bench of the\
    sign-off run that printed the figure."
set rows {}
foreach item $characteristics {
    lassign $item parameter conditions key scale unit limit only_tt source
    if {$source eq ""} { set source "extracted core" }
    lassign [spread $key $scale $only_tt] low typ high
    set bench [lindex [split $key .] 0]
    lappend rows [list $parameter $conditions $low $typ $high $unit $limit $source "``$bench``"]
}
table $out {Parameter Conditions Min Typ Max Unit Limit Source Run} $rows

heading $out "Output common mode" -
paragraph $out "The common-mode loop sets the outputs' mean to half of vdda, which is 0.9 V at tt. The table\
    gives the mean of outp and outn, awake and idle, from the ``channel`` bench."
set rows {}
foreach corner $corners {
    lappend rows [list $corner [number [value channel.output_common_mode_v $corner] 1]]
}
table $out {Corner "Output common mode (V)"} $rows

heading $out "Model figures" -
paragraph $out "The real-number model takes its parameters from block runs at tt (model/parameters.svh, written\
    by the model bench) and carries the records too long for the transistors, through make sweep. Its\
    agreement with the transistors is in the table above."
set rows {}
foreach capacitance {0 5 10 15 20 25 30} {
    lappend rows [list $capacitance [number [swept enc_${capacitance}pf_e] 1]]
}
table $out {"Detector (pF)" "ENC (e-), model at tt"} $rows
paragraph $out "In duty-cycled spill records of seeded random pulses, [number [swept spill_pulses] 1] pulses were\
    measured after ready, [number [expr {100.0 * [swept spill_within_2pct_fraction]}] 1] % of them within\
    2 % of their charge, and [number [swept spill_pileup_losses] 1] were lost to pile-up, the worst by\
    [number [swept spill_worst_error_pct] 1] %."

heading $out "Sequencer" -
paragraph $out "The sequencer is rtl/wake_sequencer.sv. Its bench around the channel model made\
    [number [single logic.checks] 1] checks with [number [single logic.failures] 1] failures, and its\
    reset test left [number [single logic.unknown_outputs] 1] outputs unknown (logic bench, Icarus). The\
    stock OpenROAD flow places and routes it on sky130hd in [number [single flow.cells] 1] cells over\
    [number [single flow.area_um2] 1] um2 with [number [single flow.violations] 1] routing violations\
    (flow bench, doc/flow.rst). Its slack with a 5 % derate, timed at the kit's slow and fast\
    libraries one at a time, is in the table below."
table $out {Corner "Setup slack (ns)" "Hold slack (ns)"} [list \
    [list "slow, ss 100 C 1.60 V" [number [single flow.setup_slack_slow_ns] 1] [number [single flow.hold_slack_slow_ns] 1]] \
    [list "fast, ff -40 C 1.95 V" [number [single flow.setup_slack_fast_ns] 1] [number [single flow.hold_slack_fast_ns] 1]] \
]

heading $out "Typical curves" -
foreach {image caption} {
    doc/plots/pulses.png "Differential pulse above the baseline at full scale in each range, 120 fC and 1 pC, at the three corners (pulse_120f and pulse_1p benches)."
    doc/plots/inl.png "Deviation of the nine INL charges from their straight line in each range at the three corners (inl_120f and inl_1p benches)."
    doc/plots/spectrum.png "Output noise density at the three corners (noise bench)."
    doc/plots/enc.png "ENC against detector capacitance, from the model with its parameters at tt (make sweep)."
    doc/plots/wake.png "Baseline of a waking channel against an awake one, and the wake bench's trial pulses at tt (wake bench)."
    doc/layout.png "The drawn core: csa_amp, csa_network, pz_network and ota_p."
} {
    if {![file exists [file join $root $image]]} { fail "$image is missing; run make plots" }
    puts $out ".. figure:: [string range $image 4 end]"
    puts $out ""
    paragraph $out $caption "   "
}

heading $out "Application notes" -
paragraph $out "Detector. The noise figures hold for 10 pF behind the 10 ohm spark-protection resistor. The\
    ENC grows with the detector capacitance through the input device's series noise. Keep the pad\
    trace short, since its capacitance adds to the detector's."
paragraph $out "Reference. Feed 10 uA into iref from a current source on vdda, as the benches do with a PMOS\
    mirror. The channel opens the pin in sleep, so the source's output rises to its rail between\
    spills."
paragraph $out "Clock. The sequencer counts a 25 MHz clock. Its period sets the hold and the ready lag, and a\
    slower clock lengthens the wake-up in proportion. The clock may run in sleep, since the counter\
    clock is gated."
paragraph $out "Loads. Each output drives 2 pF. The outputs swing symmetrically about the common mode, outp\
    rising and outn falling for electron charge, so a differential input of the next stage takes the\
    whole 1 V range."
close $out
puts "datasheet: doc/datasheet.rst written"
