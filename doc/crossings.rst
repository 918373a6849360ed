Crossings
=========

The shortest bench of each block runs once at the crossings that the supply and temperature ranges
allow and with the passives against the transistors, through ``make crossings``. Its corners live
in crossings/cowrie_pulse_crossings.toml, outside signoff/, so CI does not run them. The figures
below come from that run on the extracted core, with the other blocks on their schematics. That run
still had the 2400 Mu VGF replica and the p side on the CSA reset switch, which were then taken out
of the design (failures notes, "VGF kicked by the input's late charge"), and it was not repeated.
The CSA loop and the smallest margin at the two ss crossings come from a later run of the loops and
op benches alone on the extracted core, with the range switch of Cf2 at three fingers (failures
notes, "CSA loop of the 1 pC range at ss and 70 C").

.. list-table::
   :header-rows: 1

   * - Crossing
     - 60 fC amplitude (V)
     - Peaking 120 fC (ns)
     - Peaking 1 pC (ns)
     - ENC (e-)
     - CSA loop, 1 pC range (deg)
     - Smallest margin at full scale (mV)
   * - ss, 1.71 V, 70 C, res and cap high
     - 0.441
     - 241.9
     - 254.6
     - 398.7
     - 58.0
     - -1.0
   * - ff, 1.89 V, -10 C, res and cap low
     - 0.550
     - 153.7
     - 156.5
     - 362.0
     - 63.5
     - 52.7
   * - ff, 1.71 V, 70 C, res and cap low
     - 0.536
     - 172.3
     - 174.6
     - 423.2
     - 59.5
     - 59.8
   * - ss, 1.71 V, -10 C, res and cap low
     - 0.509
     - 149.6
     - 146.3
     - 380.9
     - 60.8
     - -1.0
   * - ff, 1.89 V, 70 C, res and cap high
     - 0.462
     - 252.9
     - 275.7
     - 393.0
     - 59.2
     - 69.0

Undershoot stays under 0.06 percent, and every loop keeps 55 degrees or more at these crossings. The peaking time misses the window where the passives cross
the transistors, at 149.6 and 146.3 ns in the 120 fC and 1 pC ranges at ss with res and cap low and
at 252.9 and 275.7 ns at ff with res and cap high, and in the 1 pC range at ss and 70 C, at 254.6 ns.
A resistor and capacitor spread of 0.73 to 1.33 against the transistors is wider than the window's
ratio, so no nominal passes both ends. The remedy is a tuning loop referenced to the clock, beyond
the five blocks of the specification. Over a full-scale pulse in the 120 fC range the buffer
amplifier's M8 keeps -1.0 mV at ss and 70 C, and the shaper amplifier's tail MNT keeps -1.0 mV at
ss and -10 C with res and cap low. A higher PZ baseline mends both but takes the margin of the PZ
reference follower and the ota_p load at ff (failures notes, "Full-scale margins at the crossings").
The fold cascode of the CSA keeps its margin at every crossing since the output boost. These
misses are listed in signoff/pending.

The wake bench ran on the extracted core at the twelve crossings of 1.71 and 1.89 V with -10 and 70 C,
with tt, ss (res and cap high) and ff (res and cap low) transistors, through ``signoff sim
signoff/cowrie_pulse.toml wake --corner C --at temp=T --at vdd=V --at vddd=V``. Every crossing woke
in 2.5 us, and VGF at the release was within 3.0 mV of the awake channel's. The two crossings of ss
at 70 C are the rows wake_slow_hot and wake_slow_hot_high_supply of the main configuration.

