cowrie-pulse operating point of the charge amplifier, idle and at the full-scale peak
.include spice/csa.spice
.include spice/pz.spice
.include spice/shaper.spice
.include spice/buffer.spice
.include spice/front_end.spice
.include benches/fixture.spice

.param range_select=0 t_inject=0.5u test_step=100m
.param full_scale={range_select > 0.5 ? 1e-12 : 120e-15}

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Venable enable 0 {vddd}
Vreset reset 0 0
Vbypass bypass 0 0
Vrange range 0 {range_select * vddd}
Xchannel in test outp outn iref enable reset bypass range vdda vddd 0 front_end

* carries the full-scale charge of the range into the control section
Vfull_scale full_scale 0 {full_scale * 1e12}

.save all
.save @m.xchannel.xcsa.xamplifier.xm1.msky130_fd_pr__pfet_01v8[vds] @m.xchannel.xcsa.xamplifier.xm1.msky130_fd_pr__pfet_01v8[vdsat] @m.xchannel.xcsa.xamplifier.xm1.msky130_fd_pr__pfet_01v8[id] @m.xchannel.xcsa.xamplifier.xm1.msky130_fd_pr__pfet_01v8[gm]
.save @m.xchannel.xcsa.xamplifier.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xchannel.xcsa.xamplifier.xm5.msky130_fd_pr__nfet_01v8[vdsat] @m.xchannel.xcsa.xamplifier.xm5.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcsa.xamplifier.xm5.msky130_fd_pr__nfet_01v8[gm]
.save @m.xchannel.xcsa.xamplifier.xm6.msky130_fd_pr__nfet_01v8[vds] @m.xchannel.xcsa.xamplifier.xm6.msky130_fd_pr__nfet_01v8[vdsat] @m.xchannel.xcsa.xamplifier.xm6.msky130_fd_pr__nfet_01v8[id] @m.xchannel.xcsa.xamplifier.xm6.msky130_fd_pr__nfet_01v8[gm]
.save @m.xchannel.xcsa.xamplifier.xm7.msky130_fd_pr__pfet_01v8[vds] @m.xchannel.xcsa.xamplifier.xm7.msky130_fd_pr__pfet_01v8[vdsat] @m.xchannel.xcsa.xamplifier.xm7.msky130_fd_pr__pfet_01v8[id] @m.xchannel.xcsa.xamplifier.xm7.msky130_fd_pr__pfet_01v8[gm]
.save @m.xchannel.xcsa.xamplifier.xm8.msky130_fd_pr__pfet_01v8[vds] @m.xchannel.xcsa.xamplifier.xm8.msky130_fd_pr__pfet_01v8[vdsat] @m.xchannel.xcsa.xamplifier.xm8.msky130_fd_pr__pfet_01v8[id] @m.xchannel.xcsa.xamplifier.xm8.msky130_fd_pr__pfet_01v8[gm]

.control
set wr_singlescale

* a vector of the op plot reaches the later plots only through the constants plot
op
let full_scale_op = v(full_scale) * 1e-12
setplot const
let full_scale_c = op1.full_scale_op

* full scale from the test capacitance of this run
ac lin 1 10k 10k
let test_capacitance = abs(imag(i(vtest))) / (2 * pi * 10k)
let step = full_scale_c / test_capacitance
alterparam test_step = $&step
reset

tran 1n 2.5u 0 5n
meas tran csa_out_idle_v find v(xchannel.csa_out) at=0.45u
meas tran csa_out_peak_v max v(xchannel.csa_out) from=0.5u to=2.5u
meas tran peak_time max_at v(xchannel.csa_out) from=0.5u to=2.5u
meas tran fold_v find v(xchannel.xcsa.xamplifier.fold) at=0.45u
meas tran sink_degeneration_v find v(xchannel.xcsa.xamplifier.sink_source) at=0.45u

* input
let margin = 1e3 * (abs(@m.xchannel.xcsa.xamplifier.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchannel.xcsa.xamplifier.xm1.msky130_fd_pr__pfet_01v8[vdsat]))
let current = 1e6 * abs(@m.xchannel.xcsa.xamplifier.xm1.msky130_fd_pr__pfet_01v8[id])
let transconductance = 1e3 * @m.xchannel.xcsa.xamplifier.xm1.msky130_fd_pr__pfet_01v8[gm]
meas tran input_idle_margin_mv find margin at=0.45u
meas tran input_peak_margin_mv find margin at=$&peak_time
meas tran input_idle_id_ua find current at=0.45u
meas tran input_peak_id_ua find current at=$&peak_time
meas tran input_idle_gm_ms find transconductance at=0.45u

* sink
let margin = 1e3 * (abs(@m.xchannel.xcsa.xamplifier.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchannel.xcsa.xamplifier.xm5.msky130_fd_pr__nfet_01v8[vdsat]))
let current = 1e6 * abs(@m.xchannel.xcsa.xamplifier.xm5.msky130_fd_pr__nfet_01v8[id])
let transconductance = 1e3 * @m.xchannel.xcsa.xamplifier.xm5.msky130_fd_pr__nfet_01v8[gm]
meas tran sink_idle_margin_mv find margin at=0.45u
meas tran sink_peak_margin_mv find margin at=$&peak_time
meas tran sink_idle_id_ua find current at=0.45u
meas tran sink_peak_id_ua find current at=$&peak_time
meas tran sink_idle_gm_ms find transconductance at=0.45u

* cascode
let margin = 1e3 * (abs(@m.xchannel.xcsa.xamplifier.xm6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchannel.xcsa.xamplifier.xm6.msky130_fd_pr__nfet_01v8[vdsat]))
let current = 1e6 * abs(@m.xchannel.xcsa.xamplifier.xm6.msky130_fd_pr__nfet_01v8[id])
let transconductance = 1e3 * @m.xchannel.xcsa.xamplifier.xm6.msky130_fd_pr__nfet_01v8[gm]
meas tran cascode_idle_margin_mv find margin at=0.45u
meas tran cascode_peak_margin_mv find margin at=$&peak_time
meas tran cascode_idle_id_ua find current at=0.45u
meas tran cascode_peak_id_ua find current at=$&peak_time
meas tran cascode_idle_gm_ms find transconductance at=0.45u

* load
let margin = 1e3 * (abs(@m.xchannel.xcsa.xamplifier.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchannel.xcsa.xamplifier.xm7.msky130_fd_pr__pfet_01v8[vdsat]))
let current = 1e6 * abs(@m.xchannel.xcsa.xamplifier.xm7.msky130_fd_pr__pfet_01v8[id])
let transconductance = 1e3 * @m.xchannel.xcsa.xamplifier.xm7.msky130_fd_pr__pfet_01v8[gm]
meas tran load_idle_margin_mv find margin at=0.45u
meas tran load_peak_margin_mv find margin at=$&peak_time
meas tran load_idle_id_ua find current at=0.45u
meas tran load_peak_id_ua find current at=$&peak_time
meas tran load_idle_gm_ms find transconductance at=0.45u

* load cascode
let margin = 1e3 * (abs(@m.xchannel.xcsa.xamplifier.xm8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchannel.xcsa.xamplifier.xm8.msky130_fd_pr__pfet_01v8[vdsat]))
let current = 1e6 * abs(@m.xchannel.xcsa.xamplifier.xm8.msky130_fd_pr__pfet_01v8[id])
let transconductance = 1e3 * @m.xchannel.xcsa.xamplifier.xm8.msky130_fd_pr__pfet_01v8[gm]
meas tran load_cascode_idle_margin_mv find margin at=0.45u
meas tran load_cascode_peak_margin_mv find margin at=$&peak_time
meas tran load_cascode_idle_id_ua find current at=0.45u
meas tran load_cascode_peak_id_ua find current at=$&peak_time
meas tran load_cascode_idle_gm_ms find transconductance at=0.45u

* the smallest margin of all
let worst = input_idle_margin_mv
let worst = (worst + input_peak_margin_mv - abs(worst - input_peak_margin_mv)) / 2
let worst = (worst + sink_idle_margin_mv - abs(worst - sink_idle_margin_mv)) / 2
let worst = (worst + sink_peak_margin_mv - abs(worst - sink_peak_margin_mv)) / 2
let worst = (worst + cascode_idle_margin_mv - abs(worst - cascode_idle_margin_mv)) / 2
let worst = (worst + cascode_peak_margin_mv - abs(worst - cascode_peak_margin_mv)) / 2
let worst = (worst + load_idle_margin_mv - abs(worst - load_idle_margin_mv)) / 2
let worst = (worst + load_peak_margin_mv - abs(worst - load_peak_margin_mv)) / 2
let worst = (worst + load_cascode_idle_margin_mv - abs(worst - load_cascode_idle_margin_mv)) / 2
let worst = (worst + load_cascode_peak_margin_mv - abs(worst - load_cascode_peak_margin_mv)) / 2
echo "worst_margin_mv = $&worst"
.endc
.end
