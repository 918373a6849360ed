Crossings
=========

The shortest bench of each block runs once at the crossings that the supply and temperature ranges
allow and with the passives against the transistors, through ``make crossings``. Its corners live
in crossings/cowrie_pulse_crossings.toml, outside signoff/, so CI does not run them. The figures
below come from that run on the schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - 60 fC amplitude (V)
     - Peaking 120 fC (ns)
     - Peaking 1 pC (ns)
     - ENC (e-)
   * - ss, 1.71 V, 70 C, res and cap high
     - 0.447
     - 228.7
     - 246.2
     - 380.7
   * - ff, 1.89 V, -10 C, res and cap low
     - 0.575
     - 141.9
     - 151.4
     - 333.2
   * - ff, 1.71 V, 70 C, res and cap low
     - 0.562
     - 159.8
     - 168.2
     - 388.4
   * - ss, 1.71 V, -10 C, res and cap low
     - 0.535
     - 137.6
     - 142.5
     - 361.5
   * - ff, 1.89 V, 70 C, res and cap high
     - 0.466
     - 239.4
     - 264.9
     - 371.4

Undershoot stays under 0.07 percent and every loop keeps 56 degrees or more of phase margin at these
crossings. The peaking time misses the window where the passives cross the transistors (137.6 ns,
142.5 ns and 264.9 ns) and at ff and -10 C in the 120 fC range (141.9 ns), and the amplitude at ff
and -10 C is 0.5753 V against 0.575 V. A resistor and capacitor spread of 0.73 to 1.33 against the
transistors is wider than the window's ratio, so no nominal passes both ends; the remedy is a tuning
loop referenced to the clock, beyond the five blocks of the specification. These misses are listed in
signoff/pending.
