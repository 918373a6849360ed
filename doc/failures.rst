Design failures
===============

Each entry names the failure as it was met, its cause and the fix. Figures come from schematic runs
of the named bench through ``signoff sim``.

Charge amplifier
----------------

Input device without a model bin
   One pfet_01v8 of 2000 um width gave "could not find a valid modelname". The kit bins stop at
   1000 um, so the input device is four instances of 500 um.

Fold sink in triode
   The NMOS cascode bias put the fold node at 0.26 V. The cascode diode was made weaker
   (W 0.5, L 4), which lifts the fold node to 0.45 V.

Bias noise through the fold mirror
   The first noise bench gave 7700 e-. The fold sink mirrors the 10 uA bias line 62 times, so the
   noise of the bias mirrors reached the input at 62 times their current. The sink, load and cascode
   gates now sit behind RC filters that a switch shorts during the hold, and the sink and the ib
   diode carry source resistors. This took the figure to about 2100 e- and, with the items below,
   to 700 e-.

Cascode gate noise
   Without a filter on the NMOS cascode gate the noise rose from 1300 to 2100 e-. The fold node
   carries the drain capacitance of the 2000 um input device, so cascode gate noise becomes fold
   current. A 500 kOhm poly resistor with 10 pF filters it.

Leaky pseudo-resistors
   MOS pseudo-resistors on the filtered gates gave the right levels at typical, but at the slow
   corner the VREF_IN filter sat 79 mV off its source, because junction leakage outweighed the
   channel. The undershoot rose to 5.5 percent. Every filter now uses a 500 kOhm res_high_po.

Slow rise in the 120 fC range
   The CSA rises in about 100 ns (10 to 90 percent) against the 30 ns of the plan, because Rs and
   Cpz load the single-stage amplifier. The 1 pC range is faster, so its gain per charge came out
   15 percent high and its full scale was 1.2 V. Cf2 and Mf2 are 26 units rather than 22, which keeps
   the ratio of Cf to Mf and brings the 1 pC full scale to 1.05 V.

Reset switch too slow to recharge the input
   In sleep the input node falls to ground. With 40 kOhm in the reset switch the 16 pF at the input
   had not recharged when the reset released, and the CSA sat at its upper rail. The series resistor
   is now 10 kOhm, and the reset loop keeps 86 degrees.

Bias and references
-------------------

VREF_IN below the CSA input
   The replica sat 18 mV below the CSA input at typical, because the input device's drain is 0.4 V
   higher than the replica's. The replica runs at 0.20 uA/um instead of 0.28 uA/um.

Baseline reference loaded by the signal
   VBL fed the buffer's input resistor directly. Its filtered source could not carry the signal
   current, and the output undershot by 9 percent. An ota_n follower now drives the resistor.

Reference current 24 percent low
   Long PMOS mirrors (W/L 1 at L 4) ran in triode under their cascodes and gave 7.6 uA. The mirror
   devices are W 16, L 2.

Bias lines too slow for the hold
   A mirror gate line of 8 pF on a 10 uA diode took 1 us to settle. The mirror devices were made
   smaller, and the filters on the CSA gates are precharged by replicas at ten times the current
   during the reset, then settled on their own diodes in the eight cycles between the release of
   the reset and the opening of the bypass.

Hold switches that did not pass
   NMOS-only hold switches could not pass gate levels near 1.1 V, and the filtered gates froze at
   wrong levels. At the slow corner a standard p side did not pass either. The hold switches are
   transmission gates with low-threshold p sides.

Precharge node leaking into the filtered gate
   With the precharge switched at its low end, the replica node rose to vdda after the hold, and
   the low-threshold switch leaked about 200 nA into the sink gate at the fast corner. The switch
   now sits at the top of each replica, so the node falls below the gate after the hold.

Filter errors frozen at the bypass release
   The bypass opened on the same edge as the reset, while the reset's replica switched and the
   16 pF VREF_IN filter was still charging, and VREF_IN and VBL kept 3 mV offsets. The bypass now
   opens eight cycles after the reset, and the filters were resized to settle within the hold.

Feedback resistor and its gate line
-----------------------------------

Mf below 10 MOhm
   Mf1 was 5.0 MOhm at tt (operating point in pulse_120f, schematic), against 10 MOhm or more at
   every corner. Its 2 Mu replica ran at 4.5 nA from a 0.42 uA diode, a ratio of 94 rather than
   700, because the W 0.42, L 20 source and the W 16, L 1 diode differ in threshold by about 70 mV
   and both run in weak inversion. The replica is now 1200 Mu fed by two units of a W 1, L 2
   diode, so the current density is set by matched devices. Mf1 is 14.8, 21.0 and 13.3 MOhm at
   tt, slow and fast, and the feedback group of the noise bench fell from 106 to 63 e- at tt
   (54 e- at slow, 68 e- at fast).

VGF kicked by a full-scale pulse
   A full-scale 120 fC pulse moved VGF from 1.442 to 1.504 V at tt (pulse_120f, schematic), and
   the 4.5 nA replica took microseconds to bring it back. The 1200 Mu replica's gate and a 2.4 pF
   MIM capacitor on VGF in csa_network held the kick to 2.6 to 3.3 mV in the 120 fC range, but
   the 1 pC range, where Mf2 also couples to VGF, gave 5.3 mV at fast (pulse_1p, schematic). The
   capacitor is now 3.6 pF, and the largest excursion is 4.5 mV, in the 1 pC range at fast.

VGF off at the reset release
   VGF was 16 mV above the awake channel's level when the reset released at tt (wake, schematic).
   The 200 Mu reset replica ran at 1.25 nA per Mu against 2.26 nA per Mu in the 2 Mu replica, and
   settled with a time constant of about 0.65 us. One replica now drives VGF at all times, so
   there is no switch and no second density. VGF is pulled to vdda in sleep, and on wake the
   replica discharges it from above, quickly while it is far off and with a time constant of about
   0.3 us near its level. A precharge driver from below was not built, because approaching from
   above needs no timing and ends on the same replica time constant. VGF is now within 0.05, 1.2
   and 2.2 mV of the awake level at the release at tt, slow and fast (wake, schematic).

Decoupling capacitor on VREF_IN
   With the 2.4 pF capacitor from VGF to VREF_IN, wake at slow rose from 4.09 to 4.44 us (wake,
   schematic). The baseline kept a tail of about -12 mV that decayed with 6.2 us, because the
   500 kOhm VREF_IN filter then carried 12.4 pF against 10 pF on VBL, and the errors frozen in
   the two filters at the bypass release no longer cancelled at the output. The capacitor now goes
   to vss, and wake at slow was 3.61 us. With 3.6 pF it is 4.00 us, because the baseline's slow
   tail, which the earlier cells show as well, sits 0.6 mV further out and enters the 10 mV band
   later. Wake is 2.75 us at tt and 2.50 us at fast.

Range change judged across the next pulse
   The first range toggle run gave an error of 700 percent, because the peak search ran on to the
   pulse of the second range change. Each pulse is now judged within 0.6 us of its injection. With
   the pulse 1 us after the release the 1 pC range still read 2.5 percent high at tt, from a
   baseline that was settling by 2.7 mV per microsecond. The pulse now comes 2 us after the
   release.

Replica of 1200 fingers stopped the fast start-up
   With the Mf replica as one device of 1200 fingers the startup bench stopped at 80 ns at the fast
   corner with a time step too small, where the earlier cells ran on. The replica is ten devices of
   120 fingers each, with the same figures in the pulse and noise benches.

Forced-state power-up beyond the time-out
   The startup bench with the flops held in the finished state did not finish its 14 us record
   within the sign-off's 30 minute time-out at tt, nor a record cut to 8.5 us. The forced-state
   run now stops at 7.6 us, after the hold that follows the power-on reset release (5.9 us at tt),
   and prints no settling time, but it has not yet been run to its end. A shorter probe at 1 ns
   steps showed the forcing at work: the counter's top bit followed vddd while held and fell to
   zero when let go at 4 us, while the power-on reset was still low. Leaving the reference channel
   out of this run with ``.if`` on the parameter stopped ngspice on undefined kit parameters.

Shaper and buffer
-----------------

Sallen-Key amplifier without headroom
   With pfet_01v8 mirror devices the source-gate voltage was 1.35 V and the SK output sat 80 mV
   low. Every PMOS of ota_n is low-threshold.

Sallen-Key loop broken at the gate
   Breaking the SK loop at the inverting input showed rising phase, because the positive feedback
   through C1 gives right-half-plane poles there. The Tian probe sits at the amplifier output.

Shaper wake-up stopped ngspice
   In sleep the SK output sat at vdda while its input network sat at ground. On wake-up the output
   fell fast and pulled a diffusion resistor node below ground, and ngspice stopped with a timestep
   too small. ota_n holds its output low in sleep.

Output sign
   With the SK output on the non-inverting side the buffer gave G (in - VBL). The input moved to
   the inverting side.

Buffer noise band
   The buffer's resistors and amplifier added about 450 e- with a 15 ns closed-loop pole. The pole
   is now 50 ns, the Sallen-Key moved from 2 to 3 MHz, and the resistors are 20 and 93 kOhm.

Power-on reset that missed a dip
   The timer followed vddd down through its pull-up and kept about 1 V. A hold node in its own well,
   an inverter powered from it and a discharge device reset it now.

Sequencer and benches
---------------------

Clock counted twice in co-simulation
   An adc_bridge with separate low and high thresholds passes through an unknown state, which
   Verilog counts as an edge, so every clock edge counted twice. Both thresholds are vddd/2.

Two ports on one net
   Synthesis merged reset and bypass onto one net, which a SPICE subcircuit cannot give two port
   names. The netlist writer buffers every output with a kit buf_2.

Transistor-level counter stuck at 31
   With a 1 ns maximum step ngspice stepped over the switching of the kit flops, and the counter
   wrapped from 31 to 0. At the fast corner 0.25 ns was still too coarse: the counter jumped from 2
   to 48 after the power-on reset, so ready rose with the reset release, which the row
   startup_full_hold caught. Benches with transistor logic run with 0.1 ns steps. The counter clock
   gate is the kit's dlclkp_4, for one sharp edge.

Several sequencers in one co-simulation
   Icarus runs one simulation in a process, so a second d_cosim instance failed. The wake bench
   drives all of its channels from one sequencer.

Noise operating point from the transient fallback
   At the slow corner the noise analysis's own operating point failed and ngspice fell back to a
   transient one, which gave 547 e- from a wrong state. With 1e-11 S across junctions the operating
   point converges and the figure is 832 e-.

Loop bench excited by the test source
   The phase margins came out above 360 degrees. The fixture's test source carries an ac magnitude
   for the capacitance run, and reset restores it after every alterparam, so it excited every loop.
   The loop bench sets it to zero after each reset.

Noise above the limit
   ENC stays above 600 e- after eight recorded steps: 7711, 2388, 1291, 862, 730, 670 and 625 e- at
   typical with MOS filters, then 737 and 697 e- with the poly filters that hold at every corner.
   The fold sink (about 200 e-), the CSA load (145 e-), the cascode (125 e-) and the buffer,
   Sallen-Key and follower amplifiers (together about 300 e-) lie beside the input devices' 260 e-.
   The remedies left are a fold sink of lower transconductance, more signal ahead of the buffer and
   a wider input device.
