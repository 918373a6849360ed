Crossings
=========

The shortest bench of each block runs once at the crossings that the supply and temperature ranges
allow and with the passives against the transistors, through ``make crossings``. Its corners live
in crossings/cowrie_pulse_crossings.toml, outside signoff/, so CI does not run them. The figures
below come from that run on the extracted core, with the other blocks on their schematics.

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
     - 0.443
     - 242.0
     - 258.8
     - 397.3
     - 48.4
     - -6.6
   * - ff, 1.89 V, -10 C, res and cap low
     - 0.552
     - 153.8
     - 163.8
     - 360.7
     - 63.6
     - 8.2
   * - ff, 1.71 V, 70 C, res and cap low
     - 0.538
     - 172.4
     - 180.5
     - 421.7
     - 59.5
     - 54.2
   * - ss, 1.71 V, -10 C, res and cap low
     - 0.510
     - 149.7
     - 154.5
     - 379.7
     - 60.9
     - -6.4
   * - ff, 1.89 V, 70 C, res and cap high
     - 0.464
     - 253.0
     - 278.6
     - 391.3
     - 59.3
     - 17.8

Undershoot stays under 0.06 percent, and every loop other than the CSA loop in the 1 pC range keeps
55 degrees or more at these crossings. The peaking time misses the window where the passives cross
the transistors (149.7 ns in the 120 fC range at ss with res and cap low, 253.0 and 278.6 ns at ff
with res and cap high) and at ss and 70 C in the 1 pC range (258.8 ns). A resistor and capacitor
spread of 0.73 to 1.33 against the transistors is wider than the window's ratio, so no nominal
passes both ends; the remedy is a tuning loop referenced to the clock, beyond the five blocks of the
specification. The CSA loop in the 1 pC range keeps 48.4 degrees at ss and 70 C, and the fold
cascode leaves saturation while the CSA output slews after the full-scale test step at four of the
five crossings. These misses are listed in signoff/pending.
