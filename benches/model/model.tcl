set root [pwd]
foreach library {waveform pulse noise fit} {
    source [file join $root meas $library.tcl]
}

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set levels {csa pz shaper buffer front_end}
set run $env(SIGNOFF_DIR)
set step_s 1e-9

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_file {path} {
    if {[catch {open $path} handle]} { fail "cannot read $path" }
    set text [read $handle]
    close $handle
    return $text
}

proc deck_head {title} {
    global env root levels
    set text "$title\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    foreach level $levels { append text ".include [file join $root spice $level.spice]\n" }
    append text ".include [file join $root benches model stages.spice]\n"
    return $text
}

# An ngspice run in the run folder: any error, refused command or missing
# value fails the bench.
proc ngspice {name} {
    global run
    set here [pwd]
    cd $run
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    if {$status} { fail "ngspice failed on $name.sp, see $name.log: $message" }
    set log [read_file [file join $run $name.log]]
    foreach pattern {{^(save|wrdata|let|alterparam|echo): .*} {^Error.*} {.*no such vector.*} {.*not found.*}} {
        if {[regexp -line $pattern $log refused]} { fail "$name.log: $refused" }
    }
    return [waveform::read_scalars [file join $run $name.log]]
}

proc scalar {scalars name} {
    if {[catch {waveform::scalar $scalars $name} value]} { fail $value }
    return $value
}

proc table {name} {
    global run
    if {[catch {waveform::read_table [file join $run $name]} rows]} { fail $rows }
    return $rows
}

proc column {rows name} {
    if {[catch {waveform::column $rows $name} values]} { fail $values }
    return $values
}

proc figure {name value} {
    if {![waveform::is_number $value]} { fail "figure $name is '$value', not a number" }
    puts [format "%s = %.6g" $name $value]
}

# Block runs. Each block sits on its own bias cell with the stages after it as
# its load, and its input is driven at the operating level of the block before
# it. What each run gives the model:
#   csa, csa_1p  transimpedance from the test current: 1/Cf, the Mf time constant,
#                and the pole pair and zero of the CSA loop, in each range; the
#                .noise of csa, the input charge noise (parallel, series, flicker)
#   csa_wide     the same with 20 pF on the input: the CSA's own input capacitance,
#                which scales the series noise with the detector
#   pz           gain, cancelling zero, pole and pole pair in each range; its
#                .noise, the noise at the shaper input
#   shaper       Sallen-Key gain, f0 and Q; its .noise, referred to its input
#   buffer       differential gain, pole pair and zero, awake output levels; its
#                .noise, referred to its input
#   wake         sleep levels, and the wake-up time constant of the outputs with
#                their bias cell after enable
#   swing_*      transients of the CSA with its loads at 0.6, 6, 30 and 120 fC,
#                read at the PZ output: its swing-dependent gain in the 120 fC range
proc stage_deck {name title circuit analyses} {
    global run
    set deck [deck_head "cowrie-pulse model parameters, $title"]
    append deck "\nVdda vdda 0 {vdd}\nVddd vddd 0 {vddd}\n"
    append deck $circuit
    append deck "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append deck $analyses
    append deck ".endc\n.end\n"
    write_file [file join $run $name.sp] $deck
    return [ngspice $name]
}

# small-signal sweep and noise of one output against one input source
proc sweep_lines {name output source} {
    return "
ac dec 20 100 300meg
let response = $output
let ${name}_re = real(response)
let ${name}_im = imag(response)
wrdata ac_$name.txt ${name}_re ${name}_im
"
}

# The noise analysis's own operating point needs the gmin of the noise bench at
# the slow corner. It is set only here, after the operating point and the .ac
# sweep, since it moves the idle drain-source voltages of Mf and Mpz by a few
# millivolts and the small-signal gain of the channel by up to 3.4 percent.
proc noise_lines {name output source} {
    return "
option gmin=1e-11
noise $output $source dec 10 100 1g
setplot previous
wrdata noise_$name.txt onoise_spectrum
"
}

# one CSA a deck, since every noise analysis evaluates every device of its deck
set csa [stage_deck csa "CSA, 120 fC range" {
Vtest_120f test_source_120f 0 dc 1.2 ac 1
Rtest_120f test_source_120f test_120f 50
Xcsa_120f test_120f csa_120f 0 vdda vddd 0 stage_csa
} "op
let level_120f = v(csa_120f)
echo \"level_120f = \$&level_120f\"
[sweep_lines csa_120f {v(csa_120f) / i(vtest_120f)} vtest_120f]
[noise_lines csa v(csa_120f) vtest_120f]"]

set csa_1p [stage_deck csa_1p "CSA, 1 pC range" {
Vtest_1p test_source_1p 0 dc 1.2 ac 1
Rtest_1p test_source_1p test_1p 50
Xcsa_1p test_1p csa_1p vddd vdda vddd 0 stage_csa
} "op
let level_1p = v(csa_1p)
echo \"level_1p = \$&level_1p\"
[sweep_lines csa_1p {v(csa_1p) / i(vtest_1p)} vtest_1p]"]

set csa_wide [stage_deck csa_wide "CSA, 120 fC range, 20 pF on the input" {
Vtest_wide test_source_wide 0 dc 1.2 ac 1
Rtest_wide test_source_wide test_wide 50
Xcsa_wide test_wide csa_wide 0 vdda vddd 0 stage_csa detector=20p
} "op
[sweep_lines csa_wide {v(csa_wide) / i(vtest_wide)} vtest_wide]
[noise_lines csa_wide v(csa_wide) vtest_wide]"]

set pz [stage_deck pz "PZ stage in both ranges" "
Vpz_120f pz_in_120f 0 dc [scalar $csa level_120f] ac 1
Xpz_120f pz_in_120f pz_120f 0 vdda vddd 0 stage_pz
Vpz_1p pz_in_1p 0 dc [scalar $csa_1p level_1p] ac 1
Xpz_1p pz_in_1p pz_1p vddd vdda vddd 0 stage_pz
" "op
let level_120f = v(pz_120f)
echo \"level_120f = \$&level_120f\"
let level_1p = v(pz_1p)
echo \"level_1p = \$&level_1p\"
[sweep_lines pz_120f v(pz_120f) vpz_120f]
[sweep_lines pz_1p v(pz_1p) vpz_1p]
[noise_lines pz v(pz_120f) vpz_120f]"]

set shaper [stage_deck shaper "Sallen-Key shaper" "
Vshaper sk_in 0 dc [scalar $pz level_120f] ac 1
Xshaper sk_in sk_out vdda vddd 0 stage_shaper
" "op
let level = v(sk_out)
echo \"level = \$&level\"
[sweep_lines shaper v(sk_out) vshaper]
[noise_lines shaper v(sk_out) vshaper]"]

set buffer [stage_deck buffer "output buffer" "
Vbuffer buffer_in 0 dc [scalar $shaper level] ac 1
Xbuffer buffer_in outp outn vddd 0 0 vdda vddd 0 stage_buffer
" "op
let outp_level = v(outp)
echo \"outp_level = \$&outp_level\"
let outn_level = v(outn)
echo \"outn_level = \$&outn_level\"
[sweep_lines buffer {v(outp) - v(outn)} vbuffer]
[noise_lines buffer {v(outp, outn)} vbuffer]"]

set wake [stage_deck wake "buffer outputs from enable" "
Vbuffer buffer_in 0 dc [scalar $shaper level]
Venable enable_source 0 pwl(0 0 10n 0 15n {vddd})
Renable enable_source enable 50
* reset and bypass as the sequencer drives them, released after 32 and 40 clock cycles
Vreset reset 0 pwl(0 {vddd} 1290n {vddd} 1291n 0)
Vbypass bypass 0 pwl(0 {vddd} 1610n {vddd} 1611n 0)
Xbuffer buffer_in outp outn enable reset bypass vdda vddd 0 stage_buffer
" "tran 2n 3u 0 5n
let enable_time = 10n
echo \"enable_time = \$&enable_time\"
let vdiff = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
wrdata wake.txt vdiff vcm v(outp) v(outn)
"]

# Fits of the small-signal runs from 1 kHz to 30 MHz. Each point counts by
# the channel's response there, estimated as the product of the block runs,
# times the square root of its frequency, since the points are spaced evenly
# in log frequency while a pulse's peak weighs every hertz alike. A floor of
# 2 percent keeps the Mf pole and its cancellation in the fit.
set rows [table ac_csa_120f.txt]
set frequencies [column $rows frequency]
set chain [lrepeat [llength $frequencies] 1.0]
foreach name {csa_120f pz_120f shaper buffer} {
    set rows [table ac_$name.txt]
    if {[column $rows frequency] ne $frequencies} { fail "ac_$name.txt is not on the frequency grid of the CSA run" }
    set chain [lmap value $chain re [column $rows ${name}_re] im [column $rows ${name}_im] { expr {$value * hypot($re, $im)} }]
}
set chain [lmap value $chain f $frequencies { expr {$value * sqrt($f)} }]
set largest [tcl::mathfunc::max {*}$chain]
set relevance [lmap value $chain { expr {$value / $largest + 0.02} }]

proc response {name numerator_order denominator_order} {
    global relevance
    set rows [table ac_$name.txt]
    if {[catch {fit::rational [column $rows frequency] [column $rows ${name}_re] [column $rows ${name}_im] \
        $numerator_order $denominator_order 1e3 30e6 $relevance} model]} { fail "$name: $model" }
    return $model
}

foreach range {120f 1p} {
    set csa_fit($range) [response csa_$range 1 3]
    if {[catch {fit::split_real_pole [dict get $csa_fit($range) denominator]} split]} { fail "csa_$range: $split" }
    lassign $split feedback_s a1 a2
    lassign [dict get $csa_fit($range) numerator] resistance zero
    set parameter(csa_feedback_capacitance_${range}_f) [expr {$feedback_s / $resistance}]
    set parameter(csa_feedback_time_constant_${range}_s) $feedback_s
    set parameter(csa_zero_time_constant_${range}_s) [expr {$zero / $resistance}]
    set parameter(csa_a1_${range}_s) $a1
    set parameter(csa_a2_${range}_s2) $a2

    set pz_fit($range) [response pz_$range 1 3]
    if {[catch {fit::split_real_pole [dict get $pz_fit($range) denominator]} split]} { fail "pz_$range: $split" }
    lassign $split pole_s a1 a2
    lassign [dict get $pz_fit($range) numerator] gain zero
    set parameter(pz_low_frequency_gain_$range) $gain
    set parameter(pz_zero_time_constant_${range}_s) [expr {$zero / $gain}]
    set parameter(pz_pole_time_constant_${range}_s) $pole_s
    set parameter(pz_a1_${range}_s) $a1
    set parameter(pz_a2_${range}_s2) $a2
}
set shaper_fit [response shaper 0 2]
if {[catch {fit::pole_pair [dict get $shaper_fit denominator]} pair]} { fail "shaper: $pair" }
lassign $pair parameter(shaper_f0_hz) parameter(shaper_q)
set parameter(shaper_gain) [lindex [dict get $shaper_fit numerator] 0]
set buffer_fit [response buffer 1 2]
lassign [dict get $buffer_fit numerator] parameter(buffer_gain) zero
set parameter(buffer_zero_time_constant_s) [expr {$zero / $parameter(buffer_gain)}]
lassign [dict get $buffer_fit denominator] one parameter(buffer_a1_s) parameter(buffer_a2_s2)

# Large-signal runs. The PZ output of the CSA block run at each charge is
# shaped by the fitted shaper and buffer, and its peak is compared with the
# smallest charge's output scaled to the same charge.
set swing_charges_fc {0.6 6 30 120}
set swing_inject_s 300e-9
foreach charge $swing_charges_fc {
    set name [string map {. p} $charge]
    set swing($charge) [stage_deck swing_$name "CSA transient of $charge fC, read at the PZ output" "
.param test_step=1m
Vtest test_source 0 pwl(0 1.2 $swing_inject_s 1.2 [expr {$swing_inject_s + 5e-9}] {1.2 - test_step}) ac 1
Rtest test_source test 50
Xcsa test csa_out 0 vdda vddd 0 stage_csa
" "ac lin 1 10k 10k
let test_capacitance = abs(imag(i(vtest))) / (2 * pi * 10k)
let step = ${charge}e-15 / test_capacitance
alterparam test_step = \$&step
reset
tran 1n 1.3u 0 1n
meas tran delivered integ i(vtest) from=[expr {$swing_inject_s - 50e-9}] to=1.3u
let charge_fc = delivered * 1e15
echo \"charge_fc = \$&charge_fc\"
wrdata swing_$name.txt v(xcsa.pz_out)
"]
}

set two_pi [expr {2.0 * acos(-1)}]
set shaper_a1 [expr {1.0 / ($two_pi * $parameter(shaper_f0_hz) * $parameter(shaper_q))}]
set shaper_a2 [expr {1.0 / ($two_pi * $parameter(shaper_f0_hz)) ** 2}]
proc shaped {samples} {
    global shaper_a1 shaper_a2 parameter step_s
    set gain [expr {$parameter(shaper_gain) * $parameter(buffer_gain)}]
    if {[catch {
        set response [fit::pole_pair_response $samples $step_s $shaper_a1 $shaper_a2]
        set response [fit::pole_pair_response $response $step_s $parameter(buffer_a1_s) $parameter(buffer_a2_s2) \
            $parameter(buffer_zero_time_constant_s)]
    } message]} { fail "shaping the PZ output: $message" }
    return [lmap value $response { expr {$gain * $value} }]
}

proc pz_swing {charge} {
    global swing swing_inject_s step_s
    set file swing_[string map {. p} $charge].txt
    set rows [table $file]
    set times [column $rows time]
    set values [column $rows v(xcsa.pz_out)]
    if {[catch {
        set base [pulse::baseline $times $values $swing_inject_s 200e-9]
        set samples [fit::resample $times $values $swing_inject_s [expr {$swing_inject_s + 1e-6}] $step_s]
    } message]} { fail "$file: $message" }
    set delivered [expr {abs([scalar $swing($charge) charge_fc])}]
    return [list [lmap value $samples { expr {$value - $base} }] $delivered]
}

lassign [pz_swing [lindex $swing_charges_fc 0]] reference reference_fc
set linear {}
set measured {}
foreach charge [lrange $swing_charges_fc 1 end] {
    lassign [pz_swing $charge] samples delivered
    lappend linear [lmap value $reference { expr {$value * $delivered / $reference_fc} }]
    set response [shaped $samples]
    lappend measured [expr {abs([lindex $response [fit::extreme $response]])}]
}
if {[catch {fit::compression $linear $measured shaped} compression]} { fail "PZ swing: $compression" }
lassign $compression parameter(pz_compression_120f) parameter(pz_compression_swing_120f_v)

# output levels, awake from the buffer run and asleep from the start of the wake run
set outp_level [scalar $buffer outp_level]
set outn_level [scalar $buffer outn_level]
set parameter(output_common_mode_v) [expr {0.5 * ($outp_level + $outn_level)}]
set parameter(output_baseline_v) [expr {$outp_level - $outn_level}]
set rows [table wake.txt]
set times [column $rows time]
set parameter(outp_sleep_v) [lindex [column $rows v(outp)] 0]
set parameter(outn_sleep_v) [lindex [column $rows v(outn)] 0]

# wake-up time constant: enable to 63 percent of the way from the sleep level
# to the awake level of the differential output
set enable_time [scalar $wake enable_time]
set vdiff [column $rows vdiff]
set asleep [lindex $vdiff 0]
set target [expr {$asleep + (1.0 - exp(-1.0)) * ($parameter(output_baseline_v) - $asleep)}]
set crossing ""
foreach t $times v $vdiff {
    if {$t > $enable_time && ($v - $target) * ($asleep - $target) <= 0} {
        set crossing $t
        break
    }
}
if {$crossing eq ""} { fail "the wake run never reaches 63 percent of its awake level" }
set parameter(wake_time_constant_s) [expr {$crossing - $enable_time}]

# Noise. The CSA's output noise, referred to its test current, is fitted as
# parallel white, series flicker and series white; the PZ's own output noise and
# the shaper's and buffer's own noise, referred to their inputs, as white and
# flicker. Each point counts by its share of the channel's output noise.
proc density {name} {
    set rows [table noise_$name.txt]
    set frequencies [column $rows frequency]
    set density [column $rows onoise_spectrum]
    set kept_f {}
    set kept_s {}
    foreach f $frequencies s $density {
        if {$f <= 100e6} {
            lappend kept_f $f
            lappend kept_s [expr {$s * $s}]
        }
    }
    return [list $kept_f $kept_s]
}

proc gain2 {models f} {
    set product 1.0
    foreach model $models { set product [expr {$product * [fit::magnitude2 $model $f]}] }
    return $product
}

proc input_noise {name own following shapes} {
    lassign [density $name] frequencies output
    set target {}
    set relevance {}
    foreach f $frequencies s $output {
        set own_gain [gain2 $own $f]
        lappend target [expr {$s / $own_gain}]
        lappend relevance [expr {$s * [gain2 $following $f] * $f}]
    }
    if {[catch {fit::noise_shapes $frequencies $target $relevance $shapes} coefficients]} { fail "noise_$name: $coefficients" }
    return $coefficients
}

set after_csa [list $pz_fit(120f) $shaper_fit $buffer_fit]
lassign [input_noise csa [list $csa_fit(120f)] $after_csa {1.0 {$f} {$f * $f}}] parallel flicker series
set parameter(input_parallel_noise_a2_per_hz) $parallel
set parameter(input_flicker_noise_c2) [expr {$flicker / $two_pi ** 2}]
set parameter(input_series_noise_c2_per_hz) [expr {$series / $two_pi ** 2}]

# The series noise charge grows with the capacitance on the input, its own
# and the detector's; the run with 20 pF in place of 10 pF gives its own.
set csa_fit(wide) [response csa_wide 1 3]
lassign [input_noise csa_wide [list $csa_fit(wide)] $after_csa {1.0 {$f} {$f * $f}}] wide_parallel wide_flicker wide_series
if {$series <= 0 || $wide_series <= $series} { fail "the series noise does not grow with the detector capacitance" }
set ratio [expr {sqrt($wide_series / $series)}]
set parameter(csa_input_capacitance_f) [expr {(20e-12 - 10e-12 * $ratio) / ($ratio - 1.0)}]
set parameter(noise_detector_capacitance_f) 10e-12

lassign [input_noise pz {} [list $shaper_fit $buffer_fit] {1.0 {1.0 / $f}}] pz_white pz_flicker
lassign [input_noise shaper [list $shaper_fit] [list $shaper_fit $buffer_fit] {1.0 {1.0 / $f}}] shaper_white shaper_flicker
set parameter(shaper_input_noise_v2_per_hz) [expr {$pz_white + $shaper_white}]
set parameter(shaper_input_flicker_noise_v2) [expr {$pz_flicker + $shaper_flicker}]
lassign [input_noise buffer [list $buffer_fit] [list $buffer_fit] {1.0 {1.0 / $f}}] \
    parameter(buffer_input_noise_v2_per_hz) parameter(buffer_input_flicker_noise_v2)

# parameters for the model, one localparam a line
set lines [list "// written by the model bench at the $env(SIGNOFF_CORNER) corner from its block runs"]
foreach name [lsort [array names parameter]] {
    if {![waveform::is_number $parameter($name)]} { fail "parameter $name is '$parameter($name)'" }
    lappend lines [format "localparam real %s = %.9g;" $name $parameter($name)]
}
write_file [file join $run parameters.svh] "[join $lines \n]\n"

# the model in Icarus and in Verilator, built in the run folder
set sources [list [file join $root model front_end_model.sv] [file join $root benches model model_bench.sv]]
set here [pwd]
cd $run
if {[catch {exec iverilog -g2012 -I $run -o model.vvp {*}$sources > icarus_build.log 2>@1} message]} {
    fail "iverilog failed, see icarus_build.log: $message"
}
if {[catch {exec vvp -n model.vvp +pulse=[file join $run pulse_icarus.txt] > icarus.log 2>@1} message]} {
    fail "vvp failed, see icarus.log: $message"
}
if {[catch {exec verilator --binary --timing -Wall -j 1 -O2 -I$run -Mdir [file join $run verilator] \
    --top-module model_bench {*}$sources > verilator_build.log 2>@1} message]} {
    fail "verilator failed, see verilator_build.log: $message"
}
if {[catch {exec [file join $run verilator Vmodel_bench] +pulse=[file join $run pulse_verilator.txt] > verilator.log 2>@1} message]} {
    fail "the Verilator model failed, see verilator.log: $message"
}
cd $here

# every line of a model run is a figure or the simulator's own closing report
foreach simulator {icarus verilator} {
    foreach line [split [string trim [read_file [file join $run $simulator.log]]] \n] {
        if {[regexp {^[a-z_]+ = \S+$} $line]} { continue }
        if {[regexp {\$finish called at|^- } $line]} { continue }
        fail "$simulator.log: unparsed line '$line'"
    }
}

# the whole channel on transistors, the deck of the channel bench; its pulse is
# only compared with, never fitted
set text [read_file [file join $root benches channel.sp]]
set lines [split $text \n]
set deck "[lindex $lines 0]\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
foreach line [lrange $lines 1 end] {
    if {[regexp {^\.include (\S+)$} $line -> path]} { set line ".include [file join $root $path]" }
    append deck $line \n
}
write_file [file join $run channel.sp] $deck
set channel [ngspice channel]

# peaks, the transistors' scaled to exactly 60 fC as the channel bench does
proc measure {file t_inject} {
    set rows [table $file]
    set times [column $rows time]
    set values [column $rows vdiff]
    if {[catch {
        set base [pulse::baseline $times $values $t_inject 200e-9]
        set amplitude [dict get [pulse::peak $times $values $t_inject $base] amplitude]
        set peaking [pulse::peaking_time $times $values $t_inject $base]
    } message]} { fail "$file: $message" }
    return [list $amplitude $peaking]
}

lassign [measure channel.txt [scalar $channel inject_time]] amplitude peaking
set transistor_amplitude [expr {$amplitude * 60.0 / [scalar $channel charge_fc]}]
figure transistor_amplitude_v $transistor_amplitude
figure transistor_peaking_ns [expr {1e9 * $peaking}]

set electron_charge 1.602176634e-19
foreach simulator {icarus verilator} {
    set log [waveform::read_scalars [file join $run $simulator.log]]
    lassign [measure pulse_$simulator.txt [scalar $log model_inject_time]] amplitude peaking
    set amplitude [expr {$amplitude * 60.0 / [scalar $log model_charge_fc]}]
    figure ${simulator}_amplitude_v $amplitude
    figure ${simulator}_peaking_ns [expr {1e9 * $peaking}]
    set enc($simulator) [expr {[scalar $log model_noise_rms_v] / ($amplitude / (60e-15 / $electron_charge))}]
    figure ${simulator}_enc_e $enc($simulator)
    set error [expr {100.0 * ($amplitude / $transistor_amplitude - 1.0)}]
    figure ${simulator}_error_signed_pct $error
    figure error_pct [expr {abs($error)}]
}
figure model_enc_e $enc(icarus)
