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

Fold sink in triode at every corner
   The fold sink (62/2) had -60, -37 and -67 mV of Vds-Vdsat at tt, slow and fast in the noise
   bench's operating point (schematic). Its Vdsat of 0.36 V was more than the fold node left it, its
   output conductance held the open-loop gain to about 930, and the input devices ran at 0.44 mA. The
   sink is now 315/1 at 0.85 mA over a 326 Ohm source resistor (0.28 V at tt), and the cascode diode
   stands on a replica of that drop. The operating_point bench (schematic) gives the sink 109 to
   145 mV and the NMOS cascode 97 mV or more at every corner in both ranges.

Input devices above their noise budget
   At 0.80 mA with L 0.5 the noise bench gave 242 e- for the input devices at tt (schematic) against
   225 e-. Their gate capacitance grew with the current and took back much of the higher gm. At L 0.35
   with the same width the figure is 207 e- at tt and 181 e- at slow, and the CSA input idles 55 mV
   higher.

Load cascode out of saturation at fast
   With the input at L 0.35 the CSA output idles at 1.044 V at fast and peaks at 1.567 V at full scale,
   and the load cascode fell to -78 mV (scratch transient of the pulse_120f stimulus, fast,
   schematic). The load is now 320/2 (Vdsat 0.105 V at fast), and the load cascode diode is at L 0.5
   like the load cascode, so that the voltage across the load follows its Vdsat over the corners. The
   operating_point bench gives the load 67 mV or more and the load cascode 65 mV at the fast
   full-scale peak.

Phase margin in the 1 pC range
   The faster input moved the CSA crossover in the 1 pC range to 68 MHz, and with a 630/2 sink and a
   120/1 cascode the fold-node pole left 54.4 deg at slow (loops bench, schematic). A 1.9 pF capacitor
   on the CSA output gave 58.8 deg but took the reset loop from 90 to 59 deg. The sink at 315/1 and
   the cascode at 160/0.6 give 62.7 deg at slow.

Filtered gates short of their level at the release
   With the sink, load and cascode gate filters at 20 pF, the wake bench at slow left the sink gate
   190 mV and the cascode gate 100 mV low when the reset released, and the CSA stayed at its upper
   rail to the end of the 10 us record (schematic). The precharge sources hung 30 pF of gate on the
   load diode line, and the 2 um hold switches could not charge 20 pF within the hold. The precharge
   sources now sit on the load replica line, and the hold and bypass switches are 8 um on the p side
   and 2 um on the n side. The wake bench gives 2.5 us at tt, slow and fast.

Channel gain above the function rows
   The channel bench gives 0.572 V at tt, 0.512 V at slow and 0.637 V at fast for 60 fC (schematic),
   against 0.520, 0.456 and 0.565 V with the sink in triode, so function_typ misses at tt and
   function_corners at fast. The CSA now reaches its full 1/Cf gain and rises faster, so less charge
   is lost to the open-loop gain and to the shaping. With Cf1 and Cf2 fixed, the remedy is a lower
   gain in the PZ stage.

INL of the 1 pC range at its limit
   The inl_1p bench gives 1.010 % at tt, 0.807 % at slow and 1.009 % at fast (schematic), against
   0.93 % at fast before. The amplitude per nominal step falls smoothly by 2.5 % from the first to the
   ninth point, and the measured charges step unevenly (320.1 fC for the third point of 1/3 pC at tt).
   A load of 62 uA instead of 45 uA gave the same amplitudes within 0.1 % but 1.25 % at tt and
   0.81 % at fast, so slewing of the CSA output does not set the figure, and the load stays at
   45 uA.

Fold cascode cut off by the full-scale step
   The op bench gave -28.3 mV at slow on the fold cascode M6 in the 1 pC range (extracted core).
   The 5 ns test step pulls the input down faster than the loop answers, and the input devices
   rise from 0.78 to 1.31 mA against the sink's 0.82 mA. The cascode's 42 uA cannot take up the
   difference, so it is off from 3 ns after the step starts until 51 ns after it. The excess
   charges the fold node to 1.65 V, where the input devices touch triode before the bench's window
   opens, while the output rises at the 42 uA of the load into C3, Cf and Cpz, about 6.5 mV/ns.
   Once the output has carried the charge through Cf, the fold node falls and crosses the output
   41 ns after the step with the cascode still off, which is the -28.3 mV. The sink, the load and
   its cascode stay saturated. The tt and fast runs cross alike, between two saved points 10 ns
   apart, so their 67.1 and 67.5 mV did not show it. The same deck run by hand at slow with 0.2 ns
   steps gave -35.7 mV.

More fold branch current
   With the op deck run by hand at slow with 0.2 ns steps, 200 uA of ideal current added through
   the cascode left it off for only 6 ns after the step, and the window read 451 mV; 500 uA kept it
   on. The 200 uA alone is 0.36 mW at tt, where the channel has 0.29 mW left under its power
   limit, so this was not drawn.

Source follower boost
   An NMOS from vdda into the CSA output with its gate on the fold node (same hand runs) left
   -36.5 to -38.8 mV for nfet_01v8 of 8 to 50 um and nfet_01v8_lvt of 20 to 200 um. It conducts
   only while the fold node stands a threshold above the output, so it stops with the output about
   0.1 V short of its level, and the rest of the slew runs at 42 uA again.

Boost pulled up from the load node
   A sense device from the fold node to the sink's source now pulls the gate of a PMOS boost from
   vdda into the output. A pull-up to vdda alone would carry about 60 uA in sleep, where the fold
   node sits at vdda and the sink's source at 0 V (operating point of the sleep bench, tt), so a
   cascode on casn above the sense device opens the path in sleep. Drawn with its 28 kOhm pull-up from the load node, it gave
   16.6 mV at slow on the load (op bench, extracted core). The pull-up took the load's current
   during the boost, and casp, a diode line with no filter capacitor, followed the load node and
   the boost gate rail, which ran 200 um beside it with 12 fF. With the boost at the start of the
   p row, so that its gate rail is short (0.6 fF to casp), the load still fell to 35.0 mV.

Output boost
   The pull-up now goes to vdda, and the sense cascode keeps it dead in sleep. The boost is off at
   idle and peaks at 213 uA at slow. The fold node is back below the output 13 ns after the step,
   and the op bench gives 67.1, 62.7 and 68.2 mV at tt, slow and fast (extracted core), where the
   smallest figure at slow is the Sallen-Key tail in the 120 fC range as before. The hand run at
   slow with 0.2 ns steps gives 62.8 mV, and the CSA's own devices keep 65.0 mV or more. The CSA
   output overshoots its level after the boost and settles within the first 20 ns. The faster edge
   moves VGF further in the 1 pC range, 5.7 mV at tt against 3.1 mV before (pulse_1p, extracted
   core), and a boost of 2 um instead of 4 um still gave 4.9 mV (op deck by hand at tt) while the
   cascode came back to 50 mV only 2 ns before the window at slow, against 7 ns at 4 um. The
   undershoot rows hold, and the INL of the 1 pC range fell to 0.58, 0.49 and 0.35 percent at tt,
   slow and fast (inl_1p, extracted core). The sleep bench still gives 1.45 uA and the wake bench
   2.5 us at tt (extracted core).

CSA loop of the 1 pC range at ss and 70 C
   The CSA loop in the 1 pC range kept 48.3 degrees at ss, 1.71 V, 70 C with res and cap high
   (loops, slow_hot crossing, extracted core). The range switch M1, 4 um of nfet, sits in series
   with Cf2, and its resistance with the 2.1 pF of Cf2 adds a pole in the feedback path near the
   36 MHz crossover. At that crossing the input sits at 0.82 V on 1.71 V, which leaves the switch
   its least gate drive, and its PMOS half is nearly off. With the switch ten times wider the loop
   kept 67.4 degrees, and three times wider 60.1 degrees (direct runs of the loops deck on the same
   extraction). M1 is now three fingers of 4 um, which gives 58.0 degrees at that crossing, and
   65.3, 64.7 and 66.9 degrees at tt, slow and fast (loops, extracted core). The wider switch adds
   its off-state capacitance to Cf1 in the 120 fC range, and the 60 fC amplitude fell from 0.495,
   0.435 and 0.547 V to 0.488, 0.430 and 0.538 V at tt, slow and fast (channel, extracted core),
   still inside the function rows. ENC rose from 372 to 375 e- at tt and from 407 to 410 e- at
   fast (noise), and the op, pulse and INL rows that were rerun hold.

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

Reference switch that saturated
   The 2/0.15 iref switch dropped 0.75 V at slow, so the bench mirror left saturation and delivered
   7.99 uA, and the switch added 466 e- of 1/f noise. At 30/0.15 it drops 14 mV at slow, and the
   channel bench prints 9.92, 9.95 and 9.98 uA at slow, tt and fast (schematic).

Filter on the reference line
   A 2 MOhm, 20 pF filter on the PMOS reference line, precharged during the reset, took the bench
   reference from 81 to 55 e- at tt, but its resistor added 157 e- and the bias lines rose from 225
   to 231 e- (noise bench, tt, schematic). The noise of the bias tree reaches the output mostly below
   the filter's corner, so the filter was removed.

Bias noise through the PZ level-shift sink
   The bias lines give 227 e- at tt and 242 e- at slow against 170 and 180 e- (noise bench,
   schematic). In a copy of the noise deck at tt with the ib_sh line fed by a noiseless source the
   share falls to 130 e-, so most of it is mirror noise (M2, M3, M4, M13) that the PZ level-shift
   sink carries to the PZ output below its 166 kHz gate filter. The bench reference (81 e-) reaches
   the output both through that line and through the VREF_IN replica current, with opposite signs.
   With both lines noiseless it is 15 e-. Filter capacitors of 20 pF on VREF_IN and VBL lowered the
   bias lines to 223 e- but raised the bench share to 97 e-, and were not kept.

Pole-zero stage
---------------

Level-shift sink filter inside the shaping band
   The sink gate sat behind 500 kOhm and 2 pF, a corner of 160 kHz, and the filter resistor gave
   about 94 e- of the 224 e- of the PZ group (noise, tt). The resistor and its hold switch are now in
   the bias cell at 20 MOhm, with 12 pF at the sink gate, a corner of 55 Hz per pF.

Ports dropped from the bias cell
   xschem wraps a subcircuit line longer than about 130 characters onto a comment line, which the
   netlist of the sign-off does not restore. The two ports added at the end of the bias cell were
   dropped without a message, the sink gate floated, and the sink carried 6.2 uA instead of 7.5 uA
   (pulse_120f, tt). The ports are named pzd and pzg, which keeps the line at 129 characters.

Hold copy of the sink reference off its level
   The sink gate is precharged during the hold by a copy of the reference branch at four times its
   current. Its series switches dropped 39 mV, and its gate charge lifted VREF_IN by 20 mV when the
   hold ended (a one-channel cut of the wake bench, tt). The copy is now switched at its top by two
   PMOS at the current density of the reference branch's own sleep switch, its gate is isolated
   outside the hold, and its resistors are repeated instances. The hold and awake levels of the
   sink gate agree within 0.12 mV at tt, slow and fast.

Sink gate behind its hold switch
   With the hold switch at 0.42 and 2 um the 12 pF gate was still 10 mV below its diode when the
   hold ended, and the wake bench at slow ended 13 mV off its baseline. At 4 and 20 um its charge
   injection lifted the gate by 2.6 mV and the wake bench at tt took 4.06 us. At 1 and 10 um the gate
   lands within 0.3 mV (tt) and 1.6 mV (slow) of its awake level.

Sink gate short of its level at ss and 70 C
   With the hold copy at four times the reference branch's current, the 12 pF sink gate was still
   9 mV below its awake level when the hold ended at ss, 70 C, res and cap high, and the 20 MOhm
   filter then held the waking channel's baseline about 18 mV off for hundreds of microseconds
   (wake, extracted core). The copy now carries eight times the current, and its gate switch MFG is
   2 um wide so that the copy's gate follows VREF_IN early in the hold. The wider copy kicked the
   sink diode by about 100 mV as MFD opened while the gate switch was still closing, which left the
   gate 3 mV high at fast (schematic). MFD now opens through 200 kOhm, about 30 ns after the gate
   switch, and a dummy of half the gate switch's p side takes back its channel charge. Delaying MFX
   as well slowed VGF at the release from 2.3 to 4.2 mV at fast, and a copy at twelve times the
   current into its own diode left VGF 5.6 mV off at fast (schematic), so neither was kept. A pull-up
   on the copy's gate outside the hold stopped ngspice with a time step too small at the first
   bypass edge (schematic), and was dropped.

Virtual ground off VREF_IN
   With the ota_p mirror at L 12 for lower noise, the virtual ground sat 5.3 mV below VREF_IN, Mpz
   ran strong against Mf and the undershoot rose to 0.82 percent (pulse_120f, slow). The output
   device is 5.6 um wide, which puts its gate at the mirror diode's level and the virtual ground
   0.5 mV below VREF_IN at tt.

Reset loop with less Rs in the 120 fC range
   With 1.2 kOhm left in series with Cpz in the 120 fC range, pm_csa_reset_deg fell to 61.5 deg
   (loops, fast). The part of Rs kept in both ranges is 2.9 kOhm, which gives 70.9 deg.

Small charge faster than full scale at ff and -10 C
   A ninth of full scale in the 120 fC range peaks in 149.3 ns at ff, 1.89 V, -10 C with res and cap
   low, against 153.4 ns at full scale (pulse_120f, extracted core). At full scale the fold cascode
   of the CSA falls from 42.6 to 1 uA within 10 ns of the step and the CSA output slews on the
   load's current into Cpz, while a ninth takes the cascode only to 36 uA and its PZ output peaks
   7.7 ns sooner. The 2 um NMOS range switch in series with Cpz adds to the spread, at 1.0 kOhm at
   ff and -10 C against 1.6 kOhm at ff and 70 C. Three changes were tried on the extracted core and
   none was kept. A narrower fda input pair with more buffer feedback gave 150.0 ns but lengthened
   the peaking at ff and 70 C with res and cap high and at ss and 70 C beyond those crossings'
   listed misses. MRN at 0.5 um with the fda pair at 16 um gave 2.5 ns more, and the fda tail fell to
   39 mV of margin at slow. MRN at 0.5 um with the pair at 32 um and 2.5 percent more buffer gain
   gave 151.4 ns, and the buffer amplifier's M8 went from 8.2 to -1.3 mV of margin over a
   full-scale pulse at ss and 70 C (op, pz_network from its schematic), a listed crossing miss.

Baseline spread
   The PZ baseline follows vdda less the source-gate voltage of the follower on VREF_IN, 0.57, 0.41
   and 0.25 V at slow, tt and fast. That leaves 58 mV of Vds over Vdsat on the Sallen-Key tail at
   slow and 66 mV on the ota_p load at fast, with 1.12 times full scale (pulse benches).

PZ noise above its budget
   The PZ group is 137 e- at tt and 145 e- at slow against 130 and 140 e- (noise). The ota_p mirror,
   the sink resistor, R2 and the ota_p input pair give 65 to 75 e- each at slow.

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

VGF kicked by the input's late charge
   On the extracted core VGF was 1.36, 2.45 and 5.63 mV off the awake channel's level at the
   reset release at tt, slow and fast (wake, CI run of the main configuration). At fast it was
   within 1 mV from 0.9 us, then fell 13 mV between 1.2 and 1.3 us. A cut of the wake bench with
   only the baseline and reference channels, run to 1.8 us on the same extracted core, gives the
   same three figures and showed the cause. In sleep the CSA input sits at 0.48 V (fast) and
   0.20 V (slow). During the hold the n-type reset switch alone charged it, ever more slowly as the
   input rose and the switch's overdrive fell, while the CSA output sat at its upper rail. The
   input arrived at about 1.15 us at every corner, and the output then fell 0.84 V in 0.1 us. That
   fall pulled the PZ virtual ground 0.26 V down, VREF_IN and through the bypass the replica's
   source 3 mV down, and VGF, through Mpz and the replica, 13 mV down, 0.2 us before the release.
   At tt and slow the same kick landed on VGF's slow approach from above and partly cancelled it.
   An ideal switch that held the input at its awake level until 0.3 us gave 0.27 mV at slow and
   5.26 mV at fast (cut bench). The output then still went to its rail while the CSA's bias lines
   settled and fell at 0.76 us, and at fast VGF, which drops about 110 mV below its level at wake
   while the replica's source is still low, came back from below on the replica source's current
   alone.

   A replica of 2400 Mu at the same density read 1.12, 2.97 and 2.90 mV at tt, slow and fast, and
   3600 Mu read 2.89 and 2.54 mV at slow and fast (cut bench, extracted core). A larger replica
   follows the kick faster but leaves it in place. A p side on the reset switch alone charged the
   input by 0.72 us at fast and 0.85 us at slow and read 1.41, 2.88 and 1.56 mV. The kick had then
   decayed by the release, but at slow VGF still came down from above on the 1200 Mu replica's
   time constant. Both together read 0.71, 1.09 and 0.10 mV, and the whole wake bench at fast
   read 0.09 mV with wake at 2.5 us (extracted core). The p side lowered the switch resistance,
   however, and the reset loop's phase margin at fast fell from 65.7 to 56.4 degrees (loops,
   extracted core). With R1 edited in the extracted netlist to 20, 30 and 40 um rather than 10 um
   the margin at fast is 61.6, 64.6 and 66.5 degrees. Drawn at 35 um, R1 gives 65.6 degrees at
   fast (loops, extracted core), and 74.8 at tt and 80.8 at slow in the edited netlist.

   With the replica doubled, its source switch M38 carried twice the current, and VGF sat 2.8,
   1.8 and 5.7 mV higher at tt, slow and fast in both channels, which ran Mf1 up to 15 percent
   below its design at fast. The row then read 0.64, 1.05 and 0.22 mV (wake, extracted core). M38 is now twice as wide, which puts VGF back
   within 0.03 mV of its earlier level (cut bench, tt and fast). The wider switch lets the replica
   pull VGF further below its level at wake while the replica's source is still low, so VGF at
   fast now comes back from below.

   With a p side of the same size as its n side on the reset switch, R1 at 35 um (32 kOhm), and
   a 2400 Mu replica fed by four units of the replica source's diode through a source switch of
   twice the width, VGF was within 0.26, 0.38 and 1.53 mV of the awake level at the release at
   tt, slow and fast, with wake at 2.5 us at every corner (wake, extracted core, with the output
   boost of csa_amp). At fast a full-scale pulse moved VGF by 2.59 mV in the 120 fC range and
   2.70 mV in the 1 pC range rather than 3.64 and 3.84 mV (pulse_120f and pulse_1p, extracted
   core), and ENC was 373 and 408 e- at tt and fast (noise, extracted core).

   The start-up bench then failed at every corner. At the end of its record, 6 us after the
   supply reached 90 percent, outp and outn were still 17 mV (tt) off their awake levels and
   closing at about 0.6 mV/us (signoff run, extracted core), where the design without these
   changes settles in 3.19 us at tt. The error is differential with the common mode in place, like
   the slow tail of the VREF_IN and VBL filters under "Decoupling capacitor on VREF_IN". The likely
   cause, not yet confirmed by a run, is the doubled replica's gate capacitance on the replica's
   source and VREF_IN, with VGF still coming up from below when the bypass releases. The three
   changes were taken out of the design, and the row stays pending.

   The p side and R1 at 35 um alone, on the design with the range switch of three fingers and
   the 1200 Mu replica, hold VGF within 1.11, 2.56 and 1.93 mV of the awake level at the release
   at tt, slow and fast, with wake at 2.5 us at every corner (wake, extracted core). At slow the
   output's fall from its rail now kicks VGF about 20 mV down at 0.9 us, and VGF comes back from
   above on the replica's time constant, 2.6 mV high at the release. The reset loop keeps 66.0
   degrees at fast (loops, extracted core). The outputs settle 3.19, 3.84 and 2.76 us after
   the supply reaches 90 percent at tt, slow and fast, and the CSA reset releases 1.341,
   1.360 and 1.337 us after the power-on reset in both the plain and the forced-state runs
   (startup, extracted core). ENC at tt is 375.8 e- against 374.7 e- without the change in the
   same run (noise, extracted core). At fast the 1 pC pulse peaks at 173.6 ns with 0.043 percent
   undershoot and moves VGF by 6.83 mV (pulse_1p, extracted core). The change is in the design.

   At the end of the start-up record the outputs still sit about 7 mV off their awake levels at
   every corner, closing at 0.3 to 0.7 mV/us. The same deck at fast with the csa_network of the
   design without the p side gives 7.08 and -6.31 mV on outp and outn at 10.5 us against 7.02 and
   -6.28 mV (direct ngspice run of the plain start-up deck, extracted core), so the tail does not
   come from the reset switch. In that run VGF is about 1.0 V below its awake level when ready
   rises and 0.63 V below it at 10.5 us, rising by about 0.13 V/us. With enable high from the
   start of the power-up VGF is never pulled to vdda, and the replica charges it and its 3.6 pF
   from below with its nA current. Mf stays off, the CSA output drifts down by about 12 mV/us,
   and the PZ stage passes a few millivolts of that slope to the outputs. The 17 mV of the earlier
   attempt at tt was read against a separate awake reference channel and was not run again. The
   start-up row holds, but a channel powered up with enable high has no feedback resistance for
   several microseconds after ready, and this is open.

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

Sallen-Key tail at slow
   With the low-Vt input pair the Sallen-Key output falls to 0.69 V at slow for 1.12 times full
   scale, and the tail kept 12 mV of Vds over Vdsat (pulse_120f, slow). The tail, the bias diode and
   the sink are three times wider at the same currents, which gives 58 mV.

Buffer output branches too weak
   With the feedback resistors at 10 and 20 kOhm the 18 uA output branches of the fda cut off at
   full scale, and the fold cascode fell to -53 mV of Vds over Vdsat with 1.12 times full scale
   (pulse_120f, fast). The output branches carry 32 uA and the resistors are 15 and 39 kOhm.

Common-mode loop at its limit
   With wider fold sources the CMFB pair split 1.35 against 8.06 uA, its loop gain was 0.34 and the
   loop bench failed at fast. The fold sources are 34 um and the CMFB share 28 um, and the output
   common mode sits 16 mV (tt) and 37 mV (fast) above vdda/2.

Buffer noise above its budget
   The buffer group is 161 e- at tt and 171 e- at slow against 150 and 160 e- (noise). The output
   sinks of the fda, the input resistors and the fda input pair give 60 to 75 e- each.

INL at fast in the 120 fC range
   The inl_120f bench gives 1.006 percent at fast, against 0.82 percent before the redesign. The
   measured charges of points 7 to 9 step by 12.1 to 12.3 fC against 13.2 fC below them, in the
   first channel as well, and the shortfall is already there 0.3 us after the step. The channel's
   amplitude steps are 0.1249 V within 0.1 percent, where the first channel's last step was 2
   percent short and followed the charge. The shortfall sits ahead of the PZ stage and is open.

Full scale of the 1 pC range
   With 12 kOhm of Rs in series with Cpz in the 1 pC range, full scale there is 0.92 V at tt
   (pulse_1p) and the gain ratio is 8.95 (ranges, tt), against 1.03 V in the 120 fC range.

Full-scale margins at the crossings
   Over a full-scale pulse in the 120 fC range the fda's M8 kept -6.6 mV of Vds over Vdsat at ss,
   1.71 V, 70 C with res and cap high, and the Sallen-Key tail MNT kept -6.4 mV at ss, 1.71 V,
   -10 C with res and cap low (op, crossings, extracted core). At 70 C the fold node of the fda sits
   80 mV lower than at -10 C (1.33 against 1.41 V idle), because the weak cascode diode M14 runs
   near its zero-temperature point while M8, at a low current density, loses threshold with heat.
   VBL, a fixed current through an n-diffusion resistor above VREF_IN, rises 38 mV with temperature
   while the PZ baseline stays, so the buffer baseline shrinks from -0.28 to -0.19 V differential
   and outp peaks at 1.21 V. With the passives low the Sallen-Key output falls 0.46 V at full scale
   against 0.38 V at slow, which takes the tail node to 0.09 V.

   A higher PZ baseline helps both, since the buffer baseline grows with it. RREP and its four
   copies at 490 squares rather than 577, with the Sallen-Key tail at 19 uA rather than 39 uA, gave
   71.2 mV as the smallest margin at ss and 70 C and 65.2 mV at ss and -10 C with the passives low
   (op, extracted core). The larger sink current then left the reference follower MFO 1.4 mV at ff,
   1.71 V, 70 C with the passives low, and ENC rose to 382.8, 361.0 and 418.3 e- at tt, slow and
   fast (noise). At 475 squares with the tail at 29 uA the ota_p load kept 43.6 mV at ff, 1.89 V,
   70 C with the passives high (a direct run of the op deck). The
   baseline lies 0.64 V under vdda at ss and -10 C and 0.32 V under it at ff and 70 C, a spread as
   wide as the room between the Sallen-Key tail and the ota_p load, so a move of the baseline alone
   trades one margin for another. The change is not in the design, and both misses stay open.

Sequencer and benches
---------------------

Ready before the channel settled
   With READY at 16 cycles ready rose 2.00 us after enable, while the baseline came within 1
   percent of full scale only at 2.12, 2.15 and 2.27 us at fast, tt and slow, and a 60 fC pulse
   injected as ready rose read 21, 30 and 77 percent off (wake, sign-off run, extracted core). The
   filters bypassed during the hold settle on their own diodes after the bypass release, later than
   the ready lag allowed. READY is now 28 cycles, and ready rose at 2.48 us at slow (wake, extracted
   core).

Model state lost under the power-on reset
   The first run of the sequencer bench around the channel model failed 12 of 188 checks, with the
   model's outputs not a number from the power-up on. Under the power-on reset range_applied
   and reset are unknown, the model indexed its feedback capacitance with the unknown range and
   divided by zero, and the state kept the result. An unknown range now selects the 120 fC range and
   an unknown reset holds the CSA in reset, and the bench gives 0 failures (logic bench, Icarus).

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
   startup_full_hold caught. Benches with transistor logic run with 0.1 ns steps, or with the
   breakpoints of "Start-up bench paced by clock breakpoints". The counter clock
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
   a wider input device. With the saturated, degenerated fold sink the noise bench gives 549, 560 and
   551 e- at tt, slow and fast (schematic).

Start-up bench paced by clock breakpoints
   The start-up bench ran at 0.1 ns steps for the kit flops. A clock whose PWL corners are
   breakpoints was tried in their place, first on a cut of the bench that keeps the power-on reset,
   the sequencer, the clock buffer, the enable tie and the supply ramp (direct ngspice runs with the
   sign-off corner headers, power-on reset from its schematic). After each breakpoint ngspice cuts
   the step to a tenth of the gap to the next one, so corners every 0.1 ns give about four steps per
   0.1 ns. With such corners from each edge to 3 ns after it and a 1 ns maximum step the cut counted
   correctly at tt but took 126,563 steps against 108,158 with the pulse clock. Corners every 0.2 ns
   from 0.6 ns to 4 ns after the start of each edge hold the step to 0.1 ns where the flops switch,
   since the counter bits settle by 2.1 ns at slow, and halve the steps to about 53,400. The table
   gives the analysis time of the cut and its hold from the power-on reset release to the CSA reset
   release. The machine ran other simulations at the same time, so the times compare only within a
   column.

   .. list-table::
      :header-rows: 1

      * - Cut of the start-up bench
        - tt
        - slow
        - fast
      * - pulse clock, 0.1 ns step
        - 1236 s, 1.3405 us
        - 1267 s, 1.3605 us
        - 1211 s, 1.3368 us
      * - corners every 0.1 ns, 1 ns step
        - 1364 s, 1.3410 us
        - not run
        - not run
      * - corners every 0.2 ns, 1 ns step
        - 592 s, 1.3412 us
        - 628 s, 1.3216 us
        - 610 s, 1.3370 us
      * - corners every 0.2 ns, 1 ns step, finished_state = 1
        - not run
        - 398 s, 1.3216 us
        - 605 s, 1.3370 us

   At every corner the paced cut counted from 0 to 48 without a jump, the forced state cleared at
   4 us, and reset and ready changed after counts 31 and 47, as with the pulse clock. At slow it
   counted from one clock edge earlier. The power-on reset switches on its own time, here within a
   1 ns step just before an edge, and power_good crossed 0.9 V at 6.5605 us instead of 6.5616 us,
   ahead of that edge's buffered clock rather than behind it. Both holds lie above the 1.28 us limit.

   In the whole bench at fast (signoff sim, extracted core), on the design with the VGF release
   changes of "VGF kicked by the input's late charge", the paced clock took the plain run from 38 to
   17 minutes and the forced-state run from 26 to 12 minutes, and both runs read
   hold_after_power_good_us 1.3369 us. At 10.5 us outp and outn stood 17 and 16 mV from their awake
   levels against 7 mV at 0.1 ns steps, so that run gave no settle_us. Its record parted from the
   0.1 ns one at 5.05 us and kept a differential offset of about 10 mV to the end. That design's
   outputs still drifted at the end of the record, and it was not run again.

   On the design without those changes the paced clock agrees with the 0.1 ns record at fast. The
   power-on reset needs a shorter step than 1 ns, however. Its timer ramps for 6.5 us at slow, the
   truncation error lets the step grow to the maximum there, and the release comes early. A cut with
   the power-on reset, the clock buffer, an and2_0 load and the supply ramp (direct ngspice runs at
   slow, schematic) gives the power_good crossing against 6.5616 us at 0.1 ns steps, where 0.02 ns
   steps give 6.5617 us.

   .. list-table::
      :header-rows: 1

      * - Power-on reset cut at slow
        - power_good crossing against 0.1 ns steps
        - steps
      * - 1 ns step
        - -1.35 ns
        - 35,698
      * - 1 ns step, trtol=1
        - -0.53 ns
        - 35,601
      * - 1 ns step, method=gear
        - -1.56 ns
        - 35,432
      * - 1 ns step, reltol=1e-4
        - -1.07 ns
        - 35,786
      * - 1 ns step, breakpoints every 0.2 ns from 6.4 to 6.6 us
        - -0.54 ns
        - 39,069
      * - 0.5 ns step
        - -0.27 ns
        - 40,999
      * - 0.4 ns step
        - -0.19 ns
        - 43,418
      * - 0.3 ns step
        - -0.12 ns
        - 48,306
      * - pulse clock, 0.1 ns step
        - 0
        - 72,105

   The buffered clock crosses 0.9 V at 6.5613 us, so and2_0's output follows that edge at 0.1 ns
   steps and at 0.5 ns, and comes ahead of it at 1 ns. At tt and fast the release lies 20 and 16 ns
   before the next edge, and 1 ns steps move it by 1.2 and 0.2 ns. The bench therefore runs the
   paced clock at a 0.5 ns maximum step. The table gives the whole bench's figures (extracted core)
   as settle_us and hold_after_power_good_us of the plain run, the hold of the forced-state run, and
   the wall time of the plain and forced-state runs. The direct runs at fast are ngspice runs of the
   deck with more saved nodes. The 0.1 ns run took 1926 s of analysis over 108,161 steps, against
   976 s over 53,211 steps at 1 ns and 1397 s over 61,620 steps at 0.5 ns with more load on the
   machine. The other paced rows come from signoff sim with other simulations running beside them.

   .. list-table::
      :header-rows: 1

      * - Start-up bench
        - tt
        - slow
        - fast
      * - pulse clock, 0.1 ns step (signoff run)
        - 3.19, 1.341 us, 31 and 25 to 30 min
        - 3.83, 1.360 us, 37 and 25 to 30 min
        - 2.77, 1.337 us, 39 and 25 to 30 min
      * - pulse clock, 0.1 ns step (direct run)
        - not run
        - not run
        - 2.7669, 1.3368 us, 32 min
      * - paced clock, 1 ns step
        - 3.1887, 1.3411, 1.3411 us, 20 and 15 min
        - 3.7930, 1.3216, 1.3216 us, 20 and 15 min
        - 2.7669, 1.3370, 1.3371 us, 16 and 10 min
      * - paced clock, 0.5 ns step
        - 3.1887, 1.3408, 1.3408 us, 20 and 15 min
        - 3.8330, 1.3607, 1.3607 us, 23 and 17 min
        - 2.7668, 1.3369 us (direct run), 23 min

   At fast with 0.5 ns steps outp and outn lie within 0.18 mV of the 0.1 ns record from 5.5 us on
   and within 2 uV at 10.5 us, and VGF within 6 uV. The sleep bench with the paced clock at a 1 ns
   step read 1.4489 against 1.4527 uA at tt in 6 instead of 9 minutes (signoff sim and a direct
   run, extracted core). It keeps its pulse clock and 0.1 ns steps, since it is not the long pole
   and the figure moved by 0.26 percent.

Core layout
-----------

Wiring across Cf1
   The first extraction of csa_network gave 0.347 pF for the 120 fC feedback against 0.253 pF in
   the schematic (csa_network cell bench, tt), because the rails of in, out and the Cf2 top plate
   ran side by side across the cell. The rails now run only to their last tap and in the order in,
   vss, test and the quiet lines before feedback_top and out, which gives 0.283 pF. The rest is the
   fringe of the MIM units, which Cpz shares, so the PZ ratio holds (2.564 extracted against 2.567),
   but the 120 fC gain of the extracted core is 12 percent below the schematic's.

Input stubs and the Cf1 strap beside the output
   The extraction of csa_network still gave 26 fF from in to out and 7.4 fF from in to feedback_top,
   which feedback_top passes to out in the 120 fC range. Each unit's own top to bottom plate
   capacitance in the extraction makes up 12.1 fF of it, and the contacts of the switches and the
   Mf units and the neighbours of Cf1 in the array another 5 fF. The rest was wiring. The out stubs
   of the Mf units crossed the in rail below the nfet row, the Cf1 strap left the array over two
   dummies on out, and the in stubs of M1 and M2 ran beside their feedback_top stubs. The Mf
   sources now tap the in rail above the row, and the in rail below it runs last, behind vss. The
   in stubs of M1 and M2 leave their contacts past the body stub, the dummy columns at the ends of
   the Cf1 row sit on vss, and the Cf2 units beside the Cf1 row join the rows beyond it. The
   wiring fell from 16.5 to 4.5 fF, and the cell bench gives 0.270 pF for the 120 fC feedback
   (csa_network cell bench, tt, extracted).

Gain of the extracted core
   With the core simulated from its extraction the 60 fC amplitude was 0.463 V at tt against 0.504 V
   on the schematic (channel bench, extracted core). The extracted 120 fC feedback is 6.6 percent
   above the schematic's, and the rest of the loss comes from parasitics that this run does not
   separate. Cpz and C2 carry the same extra capacitance per unit, so the PZ ratio holds, and the
   gain is taken back in the buffer. Its input resistors are 28.4 um long instead of 31 um, which gives
   0.500, 0.438 and 0.555 V at tt, slow and fast (channel bench, extracted core).

Extracted core past the time budget
   Magic extracts every finger as a device of its own, and the first drawing with fingers of 4 to 10
   um gave 303, 219 and 105 devices in csa_amp, pz_network and ota_p. The pulse bench then took
   41.2 s of ngspice at tt against 4.2 s on the schematic, mostly in reading the kit's device
   subcircuits once for each finger. The fingers are now 8 to 20 um wide, all inside the kit's model
   bin from 7 to 100 um, and the schematic has the same finger counts. The extraction gives 157, 102
   and 51 devices, and the pulse bench takes 21.7 s against 7.5 s on the schematic, both measured
   at tt on a loaded machine. The input gate poly of the 100 fingers of 20 um is 9.2 ohm.

Loop margins of the extracted core
   Simulated from the extraction, the PZ loop kept 54.9 degrees at fast against 61.3 degrees on
   the schematic, and the CSA loop in the 1 pC range 54.2 degrees at slow (loops bench, extracted
   core). The estimated output wire load of 200 fF had also gone with the layout keys. The Miller
   capacitor of ota_p is 8 units instead of 6, and csa_amp carries a 1 pF output load of 12 MIM
   units, which give at least 61.8 degrees for the PZ loop and 56.6 degrees for the CSA loop in
   the 1 pC range at every corner (loops bench, extracted core). The output load lengthens the
   slew after a full-scale test step, and the fold cascode then dips further below its margin.

Operating point bench blind on the extracted core
   With the fingers of the extracted core the op bench saved about 2,200 device vectors on one line,
   which ngspice refused with "save: too many args" before it ran the transients, so every
   transistor showed its idle margin over the pulse as well (op bench, slow, extracted core). The
   saves now go in lines of 64 vectors, and the bench fails when ngspice refuses a save or wrdata
   command.

Gate contacts of minimum-length fingers
   The kit's generator alternates the gate contacts of minimum-length fingers between top and
   bottom, so a row that taps gates upwards shorted them to the diffusion stubs. Such devices are
   drawn as parallel single fingers, which the LVS merges.

Generated cells of an earlier run
   The drawing script reads each generated device back from its file, and a file left by an earlier
   run with other sizes gave an empty terminal list. Every run now starts from an empty build
   folder and writes each generated cell before reading it.

Snake resistors
   A folded n-diffusion resistor extracts 0.63 um short at each bend, and a 5 um wide one lost more,
   so the LVS found 9.4 um for 13.85 um. Folded resistors lengthen their legs by the bend loss, and
   the wide one is drawn straight.

Start-up run past the time-out
   With the redesigned bias and the forced-state variant, the start-up runs at 0.1 ns steps did
   not finish within 30 minutes at any corner (signoff run, schematic). The plain record now ends
   6 us after the supply reaches 90 percent, which fails a channel that settles later, and the bench
   has a time-out of an hour.

Power and sleep benches at 0.1 ns steps
   The power and sleep benches ran the transistor-level sequencer at steps of 0.1 ns, 764 s and
   593 s at tt on the schematic, and the power bench took 16 minutes at fast on the extracted
   core. With trtol=1 and a 1 ns step the power bench takes 6 minutes there and reads 2.9400 mW
   against 2.9390 mW. The same setting read the sleep current 17 percent high at fast (3.92 against
   3.34 uA, schematic), because the clock buffer's edges need the short steps, so the sleep bench
   keeps 0.1 ns and averages over 1 us after a 1 us start instead of 2 us.

Start-up past its time-out on the extracted core
   With both channels simulated from the extracted core, the plain start-up run did not finish
   within 60 minutes at any corner, and the forced-state run took about 45 minutes at tt (signoff
   run, extracted core). The next CI run ended the plain run at tt by exit code -9, as the run kept
   every node of both channels over 105,000 steps. The bench now saves six nodes, takes the awake
   output levels from an operating point of the same channel with the reset, bypass and range
   lines tied low, and stops the forced-state run at the CSA reset release. That run took 28
   minutes at tt in 0.78 GB and gave the same 1.341 us (signoff sim, extracted core).

Wire loads taken out with the drawn cells
   The estimated wire loads on the CSA input and output sat in csa_network, and they had to leave it
   for its LVS. Without them inl_1p read 1.54 percent at fast (signoff run, schematic). The loads now
   sit at the SPICE level of the CSA and PZ stages, and inl_1p reads 0.865 percent at fast again.

Channel model
-------------

CSA fitted with one rise pole
   The first model took the CSA as the Mf pole and one real rise pole, fitted from 1 kHz to 3 MHz.
   The fit read the CSA response 1.8 percent low at 100 kHz and 11 percent high at 3.3 MHz, and the
   model gave 0.5055 V against 0.4950 V for 60 fC at tt, 2.1 percent high (model bench, extracted
   core). With 10 pF on its input the CSA loop has a pole pair and a zero beside the Mf pole. A fit
   with one zero and three poles holds the CSA run within 0.5 percent to 6 MHz, and the model read
   0.30 percent at tt, 1.44 percent at fast and 4.24 percent at slow.

Fits that ended at 3 MHz
   With each block loaded only by the stage after it and the PZ stage, shaper and buffer fitted up
   to 3 MHz, the model's peaking at tt was 196.5 ns against 191.7 ns on transistors (model bench,
   extracted core). Three changes were made together: every block run now carries all the stages
   after it, since the input impedance of a stage depends on its own load at the shaping
   frequencies; the PZ stage gained a real pole and the buffer a pole pair and a zero; and the fits run to
   30 MHz with each frequency counted by the channel's response there. The model's peaking is now
   189.8 ns at tt, the fitted chain follows the channel's own .ac response within 0.2 percent up to
   2 MHz at slow (a direct ngspice run of the channel deck, used only for this check), and the bench
   reads 0.59 percent at tt, 0.08 percent at fast and 4.77 percent at slow.

60 fC pulse compressed at slow
   The model bench misses model_agreement at slow, 4.77 percent against 3 percent (extracted core).
   The model's 0.4561 V agrees with the channel's small-signal response, 0.4569 V from 0.6 fC scaled
   to 60 fC, while 6 fC gives 0.4469 V and 60 fC 0.4354 V (direct ngspice runs of the channel deck at
   slow). Over the same charges the PZ output peak falls by 7.6 percent and the CSA output peak
   rises by 2.8 percent, so the PZ stage compresses at the slow corner from the smallest charges.
   The PZ stage alone shows it too: driven at its input by 40 ns ramps of 1.8, 18 and 180 mV with
   the shaper and buffer as its load, its output peak per volt of step fell from 1.692 to 1.675 and
   1.536, its steepest fall per volt by 19 percent, and the shaper output peak per volt from 1.159
   to 1.150 and 1.110 (direct ngspice run of the model bench's PZ stage at slow). A small-signal
   model cannot carry it. The remedy is a large-signal term of the PZ stage taken
   from a block transient of the CSA and PZ stages at two charges, which is not built, and the row
   stays on the pending list with these figures.

Range switch of the PZ stage at slow
   Transients of the model bench's PZ stage alone at slow (extracted core), driven by the CSA block
   run's output at 0.6 fC scaled to 6, 60 and 120 fC, gave 0.4377, 0.4237 and 0.4276 V at the
   buffer output for 60 fC against 0.4481 V, and driven by the CSA's own output at each charge
   0.4384, 0.4273 and 0.4303 V, the figures of the CSA block run with its loads. The shaper and the
   buffer alone, driven alike, stay within 0.1 percent. Over the 60 fC pulse ota_p keeps at least
   250 mV of Vds-Vdsat and the level-shift sink 151 mV. Mpz leaves its idle point of -3.6 mV for
   saturation, as Mf does in the CSA, and the CSA's output cancels all but 0.8 percent of it. The
   rest sits in the range switch that shorts the larger part of Rs in the 120 fC range. Its NMOS
   (W 2 um, L 0.15 um) has 130 mV of Vdsat at a CSA output idling at 0.664 V with a 1.71 V gate,
   and the PMOS sits near its threshold, so the CSA output's rise takes the NMOS overdrive away:
   the switch's drop against that of the other part of Rs rose from 0.55 at 0.6 fC to 0.58 at 6 fC,
   1.03 at 60 fC and 1.31 at 120 fC, where the PMOS takes over. With the switch shorted in a study
   deck the compression at 60 fC fell from 4.6 to 2.1 percent. At tt (CSA output at 0.846 V) the
   ratio went from 0.53 to 0.72 at 60 fC, and at fast from 0.48. The compression is not only at
   slow: the channel deck at 0.6 fC scaled to 60 fC gave 0.5078, 0.4509 and 0.5444 V at tt, slow
   and fast against 0.4878, 0.4298 and 0.5383 V from 60 fC, 3.9, 4.7 and 1.1 percent less. The
   model's agreement at tt had come from a small-signal gain 3.4 percent low, which the gmin of
   the noise decks gave the .ac runs: a CSA block transient at 0.6 fC at tt read 0.5049 V with the
   default gmin and 0.4879 V with 1e-11. The .ac runs now keep the default gmin, and the model has
   a gain that falls with the PZ output swing, fitted from CSA block transients at 0.6, 6, 30 and
   120 fC. The model bench reads 0.24 percent at tt, 1.09 percent at slow and 2.70 percent at
   fast (extracted core). At fast the model's small-signal gain stands 3.0 percent above the
   channel's, a fit error not yet found, so the row keeps 0.3 percent of margin there.
