Design review
=============

The plan was reviewed before design by reviewers who worked concrete cases through it by hand, and a
second review of the plan added three cases. A third round, DR15 to DR26, read the first
transistor-level channel device by device and drove its redesign. Each case below is stated in this project's words, with
the fix as built and the run that covers it. Runs are ``signoff sim signoff/cowrie_pulse.toml BENCH
--corner C`` on the schematic, and their figures are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 16 12

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - State
   * - DR1
     - high
     - A PMOS-input amplifier in the Sallen-Key stage would have its inputs at the PZ output level,
       1.05 to 1.21 V, with no headroom for the tail, and the shaper would have no gain.
     - ota_n has an NMOS input pair. At tt the operating point puts the ota_p pair at 0.46 V
       source-drain against 0.08 V saturation, the ota_n pair at 0.66 V against 0.06 V, and both
       tails above 0.5 V against 0.18 V at most.
     - operating point of the channel bench at tt, loops (pm_shaper_deg) and pulse_120f at slow
     - closed
   * - DR2
     - high
     - The ENC budget of the first plan was short by a factor of two, from NMOS 1/f noise and a
       small signal ahead of a gain-5 buffer.
     - PMOS input device, larger signal before the buffer, a 50 ns buffer pole. The five largest
       contributors at tt are the fold sink M5 of csa_amp (about 200 e-), the CSA load M7
       (145 e-), each quarter of the input device (130 e- each, 260 e- together), the fda input
       pair (128 e- each) and the buffer input resistors (125 e- each). The per-device summary is
       ``noise_contributions.txt`` in the noise run folder.
     - noise at every corner
     - open, listed: ENC misses 600 e-
   * - DR3
     - high
     - A diverted reference, a live CMFB divider and clocked flops would draw about 12 uA in sleep.
     - iref is opened in sleep, the divider is switched off, and the sleep bench runs the
       synthesised sequencer at transistor level with the clock running and counts vdda, vddd and
       iref.
     - sleep and power at tt
     - closed
   * - DR4
     - medium
     - The nominal peaking time counted the shaper alone, and the CSA pole lengthens it.
     - The shaping counts every pole; R2 C2 is 102 ns, the Sallen-Key pair 3 MHz with Q 0.55 and the
       buffer pole 50 ns. Diffusion resistors set the shaper's time constants.
     - pulse_120f and pulse_1p at slow and fast
     - closed
   * - DR5
     - medium
     - At the crossings of res and cap corners with the temperature ends the RC product spans more
       than the peaking window allows.
     - No fix within the five blocks. Run outside CI, the pulse bench gives 252 ns at the slow corner
       at 70 C and 160 ns at the fast corner at -10 C, so the first crossing lies just outside the
       window, as the review expected.
     - ``signoff sim signoff/cowrie_pulse.toml pulse_120f --corner slow --at temp=70`` and
       ``--corner fast --at temp=-10``, schematic
     - open, listed as a limit of the design
   * - DR6
     - medium
     - VGF charged by nA would leave Mf off at ready, and a pulse train would pile up.
     - One 1200 Mu replica at 0.84 uA drives VGF at all times, and 2.4 pF on VGF hold a full-scale
       pulse's kick to about 3 mV. VGF is pulled to vdda in sleep and the replica discharges it from
       above on wake, with a time constant of about 0.3 us near its level. The wake run keeps VGF
       (``wake_vgf.txt``) and prints its difference from the awake channel's VGF at the reset
       release, which the project's row vgf_at_release holds to 5 mV.
     - wake (vgf_at_release_mv), pulse_120f and pulse_1p (vgf_excursion_mv)
     - closed
   * - DR7
     - medium
     - With the reset switch closed the CSA is a unity loop into the detector that no bench opened.
     - The reset switch carries 32 kOhm in series. The loop bench opens it with a Tian probe.
     - loops (pm_csa_reset_deg)
     - closed
   * - DR8
     - medium
     - Cutting the input current in the 1 pC range moved every level and could drive the PZ output
       to 0.28 V.
     - The input current is the same in both ranges, Rs in series with Cpz spreads the PZ current,
       and the level-shift sink is a current through a replica of R2's resistor type.
     - inl_1p and pulse_1p at fast
     - closed
   * - DR9
     - medium
     - Figures normalised to the nominal charge hide the MIM tolerance of Ctest.
     - Every bench integrates the test source current for the injected charge, and the full-scale
       steps come from the test capacitance measured at 10 kHz in the same run.
     - channel, pulse, inl and noise
     - closed
   * - DR10
     - medium
     - The idle plate of Cf2 on VREF_IN would push 0.88 pC into the reference at each full-scale
       pulse.
     - The idle Cf2 is shorted across the CSA output. The pulse benches save VREF_IN and report its
       largest excursion: 0.10 to 0.16 mV in the 120 fC range and 0.15 to 0.29 mV in the 1 pC range
       over the corners.
     - pulse_120f (vref_in_excursion_mv)
     - closed
   * - DR11
     - low
     - A range change while awake drove the CSA to a rail with ready still high.
     - The input current does not change with range, the sequencer synchronises range, and a change
       restarts the reset and ready sequence.
     - the sequencer test in ``make test`` (cases "range change sets reset and clears ready" and
       "hold after a range change"), and range_toggle at every corner, which changes the range to
       1 pC and back while awake, with the project's rows toggle_ready_low, toggle_full_hold and
       toggle_pulse
     - closed
   * - DR12
     - high
     - With enable high at power-up the flops could start in the finished state, and ready would
       rise with no hold and VGF uncharged.
     - A power-on reset on vddd clears the sequencer asynchronously. The startup bench ramps both
       supplies with enable high and the sequencer at transistor level, and the hold runs after
       power-up. The sequencer test clears the registers from unknown values by the power-on reset.
     - startup at every corner, with the project's own row startup_full_hold (the release of the
       CSA reset comes at least 1.28 us after the power-on reset releases), and the sequencer test
       in ``make test``. The startup bench at ``finished_state=1`` holds the flops in the finished
       state while the supplies ramp and lets go before the power-on reset releases, with the
       project's row finished_state_power_up.
     - fixed
   * - DR13
     - high
     - An undershoot window that opens five peaking times after the peak misses the early undershoot
       of a complex-pole shaper.
     - The undershoot measurement takes the deepest excursion below the baseline from the peak on,
       and the positive tail from five peaking times on, and reports the larger. The shaper's
       Q of 0.55 keeps its own undershoot under 0.1 percent.
     - measurement tests undershoot_early_dip and undershoot_late_rise; pulse benches
     - fixed
   * - DR14
     - medium
     - A 10 us wake record judged against its own end cannot show a slow filter that is still
       settling.
     - The wake bench runs an awake reference channel in the same run, started from the awake
       operating point with reset and bypass low, and judges the waking channels' baseline and
       60 fC pulses against it.
     - wake at every corner
     - fixed
   * - DR15
     - high
     - The fold sink was in triode at every corner (Vds-Vdsat -60, -37 and -67 mV), the open-
       loop gain was about 930 and the input devices ran at 0.44 mA.
     - The sink (315/1) carries 0.85 mA over 326 ohm, 0.28 V of degeneration, and the cascode
       diode sits on a copy of that drop, so the fold node follows it. The input quarters run
       at 0.81 mA in all, 12.7 mS. The sink keeps 104 to 144 mV of margin at every corner,
       idle and at full scale, on the extracted core.
     - op bench at the three corners (doc/operating_point.rst); noise at every corner
     - fixed
   * - DR16
     - high
     - The 2/0.15 iref switch dropped 0.75 V at slow, so the bench mirror left saturation and
       every bias line was 20 percent low.
     - The switch is 30/0.15 and drops 14 mV at slow.
     - channel bench, project row reference_current (9.92 to 9.98 uA)
     - fixed
   * - DR17
     - high
     - No noise source dominated the 697 e- of the first channel; bias noise reached the PZ
       virtual ground through the level-shift sink, and the gain-4.4 buffer added 321 e-.
     - Gain moved into the PZ stage (Sallen-Key output 0.48 V at full scale, buffer gain
       about 2.6), the sink filter is 20 MOhm with 12 pF, and the noise run keeps its budget
       by source in noise_budget.txt. ENC is 372, 356 and 407 e- at tt, slow and fast on the
       extracted core.
     - noise at every corner on the extracted core, noise_budget.txt in the run folder
     - fixed
   * - DR18
     - medium
     - Every level followed the CSA input, so the load cascode left saturation at full scale
       at fast and the Sallen-Key tail at slow.
     - The PZ baseline is set against vdda by a follower on VREF_IN, ota_n has an
       nfet_01v8_lvt pair, and the load cascode keeps 65 mV at the fast full-scale peak at
       the CSA peak.
     - op bench over the whole pulse on the extracted core: 67.1, 62.7 and 68.2 mV at tt, slow
       and fast, once an output boost carries the CSA slew after the full-scale test step, which
       had cut off the fold cascode in the 1 pC range
     - fixed
   * - DR19
     - medium
     - A full-scale pulse kicked VGF by 68 mV and Mf1 was 2.7 to 7.2 MOhm rather than 10 MOhm.
     - One replica of 1200 units at 0.7 nA each sets Mf1 at 14.8, 21.0 and 13.3 MOhm, and 3.6
       pF on VGF kept its excursion at 2.4 to 3.8 mV on the extracted core. The output boost of
       the CSA makes the 1 pC output edge faster, and the excursion in that range is now 3.7,
       5.7 and 6.9 mV at slow, tt and fast, while the undershoot stays under 0.07 percent.
     - pulse benches (vgf_excursion_mv), undershoot under mismatch
     - fixed
   * - DR20
     - high
     - A decoupled VGF could not be charged by a nA replica within the hold.
     - VGF is pulled to vdda in sleep and the replica discharges it from above, fast while
       far off and with about 0.3 us near its level, so no precharge driver is needed. The
       decoupling capacitor goes to vss, since to VREF_IN it slowed wake at slow to 4.44 us.
       The reset switch has a p side, so that the input charges early in the hold and the CSA
       output's fall from its rail no longer kicks VGF just before the release.
     - wake at every corner, project row vgf_at_release on the extracted core
     - fixed
   * - DR21
     - medium
     - A fold-sink budget of 110 e- needed more degeneration than the slow corner leaves.
     - The sink is budgeted at 135 e- with 0.28 V of degeneration and gives 127 to 153 e-.
     - noise at every corner
     - fixed
   * - DR22
     - medium
     - Strap resistance between a filter capacitor and a degenerated gate is noise that a
       capacitance-only extraction never shows.
     - The sink and load filter capacitors sit in csa_amp and the sink filter capacitor in
       pz_network, each reaching its gate by a 2 um riser and rail; the layout script gives 5
       to 6 ohm for each, and 2.5 ohm on the input gate and source rails. The gate poly adds
       9.2 ohm on the input, 11 ohm on the sink and 10 ohm on the load.
     - layout/core.tcl, estimates beside the rails
     - fixed by hand estimate
   * - DR23
     - medium
     - With the PZ baseline against vdda, a plain mirror sink would carry 5.5 times the noise of R2.
     - The sink is degenerated by 0.46 V across 62 kOhm of res_high_po and counts in the PZ
       group (149 e- at tt).
     - noise at every corner, pz group
     - fixed
   * - DR24
     - high
     - Peaking at the crossings and the earlier 1 pC range left no nominal that fits the window.
     - Rs is split, 12 kOhm shorted by a range switch in the 120 fC range, and the nominal
       sits at 193 and 201 ns at tt on the extracted core. The passive crossings still miss:
       146.3 ns at ss with res and cap low, 275.7 ns at ff with res and cap high.
     - make crossings (doc/crossings.rst)
     - open, listed as crossings
   * - DR25
     - low
     - A second full-scale pulse 1 us after the first came out 9 percent low at tt and 41
       percent low at fast.
     - Not in the specification, and recorded by a run outside CI.
     - make pileup
     - recorded
   * - DR26
     - low
     - The output common mode is vdda/2, 0.855 to 0.945 V over the supply range.
     - vdda/2 is kept so that the next stage on the same supply keeps its range.
     - buffer operating point in the op bench
     - accepted
   * - DR27
     - high
     - ready rose 2.00 us after enable, while the baseline settled within 1 percent of full scale
       only at 2.12, 2.15 and 2.27 us at fast, tt and slow, and a 60 fC pulse injected as ready
       rose came out 21, 30 and 77 percent off (wake, sign-off run, extracted core).
     - READY is 28 cycles rather than 16, so ready rises 1.12 us after the release. At slow it
       rose at 2.48 us, after the baseline had settled, and the 60 fC pulse at 2.5 us was within
       0.99 percent (wake, extracted core). The hold and the bypass lag are unchanged.
     - wake (ready_time), and the sequencer test in ``make test``
     - closed
   * - DR28
     - high
     - A power-up with enable high never pulls VGF to vdda, so the nA replica charges VGF and
       its 3.6 pF from below. At fast VGF is about 1.0 V below its awake level when ready rises
       and 0.63 V below it at 10.5 us, Mf is off, and the CSA output drifts by about 12 mV/us
       (direct run of the plain start-up deck, extracted core). The start-up row holds, since
       the outputs stay within 10 mV, but the channel has no feedback resistance for several
       microseconds after ready.
     - Not built. A pull of VGF to vdda while the power-on reset is low, as in sleep, is the
       likely remedy.
     - startup, with VGF saved
     - open, listed as power_up_feedback
   * - DR29
     - high
     - At ss and 70 C the PZ sink gate was 9 mV low at the end of the hold, and the baseline
       stayed 18 mV off past 5 us.
     - Hold copy at eight times the current, released after the gate switch.
     - wake_slow_hot rows
     - closed
   * - DR30
     - medium
     - A ninth of full scale peaks in 149.3 ns at ff, 1.89 V, -10 C, since full scale slews
       the CSA and peaks 4 ns later.
     - None kept after three attempts, each worsening a crossing miss.
     - peaking_120f_small_charge
     - open, listed
