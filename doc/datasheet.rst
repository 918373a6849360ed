cowrie-pulse datasheet
======================

This file is written by doc/datasheet/write.tcl (make datasheet) from the figures in doc/results,
which doc/datasheet/record.tcl takes from a sign-off run (make results). Every figure of the
electrical characteristics comes from that run, with the four drawn cells (csa_amp, csa_network,
pz_network and ota_p) simulated from their extraction and the other cells from their schematics.

Description
-----------

cowrie-pulse is one power-pulsed charge-sensitive readout channel for a pad of a gas time projection
chamber, on SKY130 at 1.8 V. A PMOS-input folded-cascode charge amplifier with a MOS feedback
resistor Mf feeds a pole-zero stage whose resistor Mpz is a scaled copy of Mf on the same gate line,
so that the slow Mf tail is cancelled over process, temperature and signal. A unity-gain Sallen-Key
low-pass and a single-ended to differential buffer with common-mode feedback follow. The channel has
a 120 fC and a 1 pC range, which give about 0.97 V and 0.83 V differential at full scale at tt. A
wake-up sequencer holds the charge amplifier in reset while the bias settles after enable, so that a
front-end chip can sleep between beam spills.

Block diagram
-------------

::

    pad 10 pF  10 ohm                range        reset, bypass, ready (wake_sequencer)
     --||--+--/\/\--+                  |             |            |           |
           |        |   +--------------v--+  Rs Cpz  | +------+   |  +------+ | +-----------+
    test --||(Ctest)+---| csa_amp         |--------->| | ota_p|-->|->|ota_n |-+>| fda       |--> outp
                        | csa_network     |  Mpz     | | pz   |      | sk   |   | CMFB 0.9V |--> outn
                        +-----------------+ on VGF   | +------+      +------+   +-----------+
    iref --> bias (mirrors, VREF_IN, VBL and VGF replicas, filters, power-down) --> every block
    clk, enable, range --> wake_sequencer, power_on_reset --> reset, bypass, ready

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - in
     - analog input
     - pad input, after the 10 ohm spark resistor
   * - test
     - analog input
     - test step onto the 1 pF Ctest, falling for electron charge
   * - outp, outn
     - analog outputs
     - differential pulse about the output common mode, 2 pF per side
   * - iref
     - analog input
     - 10 uA reference current, opened by the channel in sleep
   * - range
     - digital input
     - 0 selects 120 fC, 1 selects 1 pC
   * - enable
     - digital input
     - asynchronous, 1 wakes the channel
   * - clk
     - digital input
     - 25 MHz
   * - ready
     - digital output
     - 1 once the reset has been released after enable rises and the channel is usable
   * - vdda, vddd, vss
     - supplies
     - 1.8 V analog, 1.8 V digital, ground

Operating modes
---------------

With enable low the channel sleeps. The reference current is opened, every bias line is pulled to
its off rail, the common-mode divider is switched off, the sequencer's counter clock is gated and
ready is low. Raising enable wakes the channel, and the sequencer runs the sequence of the table
below from the clock. Lowering enable at any point sets reset, closes the bypass and clears ready at
once, with no clock edge.

Awake, a negative charge at the input gives a positive differential pulse at the outputs. The range
pin is synchronised by two flops, and a change while awake restarts the sequence from the hold, so
that the charge amplifier is reset into the new range before ready rises again. A power-on reset on
vddd clears the sequencer, so a power-up with enable high runs the whole hold. After a power-up with
enable high, ready rises before the feedback resistor has come up, so the channel is not usable at
ready, and with a slow supply ramp the charge amplifier can sit at its rail. Hold enable low until
the supplies have settled, then raise it.

.. list-table::
   :header-rows: 1

   * - Step
     - Clock cycles
     - Time at 25 MHz
     - Action
   * - enable synchronised
     - 2
     - 0.08 us
     - the counter clock starts
   * - hold
     - 32
     - 1.28 us
     - reset and bypass high, the charge amplifier's input and feedback held, the bias filters bypassed
   * - bypass lag
     - 8
     - 0.32 us
     - reset low, the filters still bypassed while the feedback gate line settles
   * - ready lag
     - 20
     - 0.80 us
     - bypass low, the bias filters settle on their own diodes
   * - ready
     - 62 after enable
     - 2.48 us
     - ready high, the counter clock stops

Electrical characteristics
--------------------------

The conditions are those of the sign-off corners, tt at 1.8 V and 27 C, slow (ss, res and cap high)
at 1.71 V and -10 C, and fast (ff, res and cap low) at 1.89 V and 70 C, on both supplies. The
detector is 10 pF behind 10 ohm, iref takes 10 uA, the clock runs at 25 MHz and each output carries
2 pF. Min and max are taken over the three corners, typ at tt. The run is the bench of the sign-off
run that printed the figure.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
     - Run
   * - Charge gain, 120 fC range
     - 60 fC through Ctest
     - 7.14
     - 8.10
     - 8.93
     - mV/fC
     -
     - extracted core
     - ``ranges``
   * - Charge gain, 1 pC range
     - 60 fC through Ctest
     - 0.749
     - 0.852
     - 0.962
     - mV/fC
     -
     - extracted core
     - ``ranges``
   * - Gain ratio of the ranges
     -
     - 9.29
     - 9.50
     - 9.54
     -
     - reported
     - extracted core
     - ``ranges``
   * - Amplitude for 60 fC, 120 fC range
     - scaled to exactly 60 fC
     - 0.428
     - 0.486
     - 0.536
     - V
     - 0.45 to 0.55 at tt, 0.425 to 0.575
     - extracted core
     - ``channel``
   * - Full-scale amplitude, 120 fC range
     - 120 fC
     - 0.858
     - 0.968
     - 1.06
     - V
     -
     - extracted core
     - ``inl_120f``
   * - Full-scale amplitude, 1 pC range
     - 1 pC
     - 0.736
     - 0.833
     - 0.942
     - V
     -
     - extracted core
     - ``inl_1p``
   * - Output baseline, differential
     - awake, no signal
     - -0.432
     - -0.367
     - -0.276
     - V
     -
     - extracted core
     - ``channel``
   * - ENC, 120 fC range
     - 10 pF behind 10 ohm, from .noise
     - 360
     - 376
     - 411
     - e-
     - at most 600
     - extracted core
     - ``noise``
   * - Output noise, differential
     - 100 Hz to 1 GHz
     - 0.411
     - 0.487
     - 0.588
     - mV rms
     -
     - extracted core
     - ``noise``
   * - Peaking time, 120 fC range
     - 5 % to peak
     - 170
     - 193
     - 222
     - ns
     - 150 to 250
     - extracted core
     - ``pulse_120f``
   * - Peaking time, 1 pC range
     - 5 % to peak
     - 174
     - 202
     - 232
     - ns
     - 150 to 250
     - extracted core
     - ``pulse_1p``
   * - INL, 120 fC range
     - nine charges to full scale
     - 0.105
     - 0.105
     - 0.922
     - % of 1 V
     - at most 1
     - extracted core
     - ``inl_120f``
   * - INL, 1 pC range
     - nine charges to full scale
     - 0.312
     - 0.548
     - 0.548
     - % of 1 V
     - at most 1
     - extracted core
     - ``inl_1p``
   * - Undershoot, 120 fC range
     - after a full-scale pulse
     - 0.019
     - 0.0311
     - 0.0474
     - % of peak
     - at most 1
     - extracted core
     - ``pulse_120f``
   * - Undershoot, 1 pC range
     - after a full-scale pulse
     - 0.0244
     - 0.031
     - 0.0434
     - % of peak
     - at most 1
     - extracted core
     - ``pulse_1p``
   * - Wake-up time
     - enable to a settled baseline and pulse
     - 2.50
     - 2.50
     - 2.50
     - us
     - at most 5
     - extracted core
     - ``wake``
   * - Start-up time
     - 5 us supply ramp with enable high, supply at 90 % to outputs within 10 mV
     - 3.21
     - 3.21
     - 3.89
     - us
     - at most 10
     - extracted core
     - ``startup``
   * - Hold after the power-on reset
     - 5 us supply ramp with enable high
     - 1.34
     - 1.34
     - 1.36
     - us
     - at least 1.28
     - extracted core
     - ``startup``
   * - Awake power
     - 1.8 V, 27 C
     -
     - 2.71
     -
     - mW
     - at most 3
     - extracted core
     - ``power``
   * - Sleep current
     - clock running, sequencer kit cells without their layout capacitance
     -
     - 1.45
     -
     - uA
     - at most 5
     - schematic
     - ``sleep``
   * - Reference current drawn
     - awake
     - 9.92
     - 9.95
     - 9.98
     - uA
     - 9.8 to 10.2
     - extracted core
     - ``channel``
   * - Phase margin, CSA loop, 1 pC range
     - detector attached
     - 64.8
     - 65.3
     - 67.0
     - deg
     - at least 55
     - extracted core
     - ``loops``
   * - Phase margin, pole-zero loop
     -
     - 61.8
     - 62.8
     - 64.6
     - deg
     - at least 55
     - extracted core
     - ``loops``
   * - Phase margin, common-mode loop
     - 2 pF per side
     - 64.8
     - 65.9
     - 67.6
     - deg
     - at least 55
     - extracted core
     - ``loops``
   * - Model against transistors
     - 60 fC peak, same corner
     - 0.249
     - 0.249
     - 2.68
     - %
     - at most 3
     - model against extracted core
     - ``model``

Output common mode
------------------

The common-mode loop sets the outputs' mean to half of vdda, which is 0.9 V at tt. The table gives
the mean of outp and outn, awake and idle, from the ``channel`` bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output common mode (V)
   * - tt
     - 0.915
   * - slow
     - 0.854
   * - fast
     - 0.981

Model figures
-------------

The real-number model takes its parameters from block runs at tt (model/parameters.svh, written by
the model bench) and carries the records too long for the transistors, through make sweep. Its
agreement with the transistors is in the table above.

.. list-table::
   :header-rows: 1

   * - Detector (pF)
     - ENC (e-), model at tt
   * - 0
     - 257
   * - 5
     - 299
   * - 10
     - 359
   * - 15
     - 433
   * - 20
     - 502
   * - 25
     - 593
   * - 30
     - 659

In duty-cycled spill records of seeded random pulses, 90 pulses were measured after ready, 78.9 % of
them within 2 % of their charge, and 19 were lost to pile-up, the worst by 176 %.

Sequencer
---------

The sequencer is rtl/wake_sequencer.sv. Its bench around the channel model made 188 checks with 0
failures, and its reset test left 0 outputs unknown (logic bench, Icarus). The stock OpenROAD flow
places and routes it on sky130hd in 103 cells over 866 um2 with 0 routing violations (flow bench,
doc/flow.rst). Its slack with a 5 % derate, timed at the kit's slow and fast libraries one at a
time, is in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Hold slack (ns)
   * - slow, ss 100 C 1.60 V
     - 17.1
     - 0.486
   * - fast, ff -40 C 1.95 V
     - 18.9
     - 0.0964

Typical curves
--------------

.. figure:: plots/pulses.png

   Differential pulse above the baseline at full scale in each range, 120 fC and 1 pC, at the three
   corners (pulse_120f and pulse_1p benches).

.. figure:: plots/inl.png

   Deviation of the nine INL charges from their straight line in each range at the three corners
   (inl_120f and inl_1p benches).

.. figure:: plots/spectrum.png

   Output noise density at the three corners (noise bench).

.. figure:: plots/enc.png

   ENC against detector capacitance, from the model with its parameters at tt (make sweep).

.. figure:: plots/wake.png

   Baseline of a waking channel against an awake one, and the wake bench's trial pulses at tt (wake
   bench).

.. figure:: layout.png

   The drawn core: csa_amp, csa_network, pz_network and ota_p.

Application notes
-----------------

Detector. The noise figures hold for 10 pF behind the 10 ohm spark-protection resistor. The ENC
grows with the detector capacitance through the input device's series noise. Keep the pad trace
short, since its capacitance adds to the detector's.

Reference. Feed 10 uA into iref from a current source on vdda, as the benches do with a PMOS mirror.
The channel opens the pin in sleep, so the source's output rises to its rail between spills.

Clock. The sequencer counts a 25 MHz clock. Its period sets the hold and the ready lag, and a slower
clock lengthens the wake-up in proportion. The clock may run in sleep, since the counter clock is
gated.

Loads. Each output drives 2 pF. The outputs swing symmetrically about the common mode, outp rising
and outn falling for electron charge, so a differential input of the next stage takes the whole 1 V
range.

