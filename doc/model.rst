Channel model
=============

The channel model is real-number SystemVerilog that runs in Icarus and in Verilator from one source.
model/front_end_model.sv holds the analog channel and model/cowrie_pulse_model.sv wraps it with the
wake-up sequencer of rtl/wake_sequencer.sv and a power-on delay. The model advances on a fixed step of
1 ns. Every pole is discretised exactly for an input held over the step (zero-order hold), using the
exponential of each first-order section and the transition matrix of each pole pair, so its response
does not depend on the step: a run at 0.25 ns gave the same 60 fC peak within 0.02 %.

Both files compile with ``iverilog -g2012`` and with ``verilator --binary --timing -Wall``. The
sequencer's source holds a second module (clock_gate), so Verilator needs ``-Wno-DECLFILENAME`` where
cowrie_pulse_model is built, and front_end_model waives its unused bypass input in its source.

Equations
---------

Each step applies, in order:

#. The charge of the step lands on Cf, and the Mf feedback discharges it with its time constant.
#. The CSA loop's pole pair and zero shape that voltage into the CSA output.
#. The PZ stage applies its gain and its zero, which cancels the Mf pole, then a real pole and a pole
   pair. In the 120 fC range its output x then passes a gain that falls with its swing,
   1 - c (1 - exp(-|x| / v)), described under Large-signal term.
#. The Sallen-Key shaper applies its gain and its complex pole pair.
#. The buffer applies its differential gain, a pole pair and a zero.
#. The outputs sit about their common mode with outp below outn by the awake baseline, and the
   differential signal is split equally between them.

The range pin selects the CSA and PZ coefficients of its range. While enable is low the outputs sit at
their sleep levels and every state is cleared. After enable a wake factor rises from 0 to 1 with the
wake-up time constant and scales the step from the sleep levels to the awake levels and the signal.
While reset is high the charge on Cf is held at zero. The bypass input is accepted but has no term
of its own, because the wake-up time constant is fitted with the bypass driven as the sequencer drives
it.

Noise is injected where the block runs place it: charge at the CSA input (parallel white, series
white and series flicker, the series parts as the input capacitance charged by a voltage), a voltage
at the shaper input for the PZ stage and the shaper, and a voltage at the buffer input. Each flicker
density is a sum of six first-order processes one decade apart from 100 Hz. The random numbers come
from a 32-bit linear congruential generator and the Box-Muller transform, so that Icarus and
Verilator draw the same sequence from the same seed. The series noise scales with the detector
capacitance (parameter DETECTOR_CAPACITANCE_F, 10 pF unless set) and the CSA's own input capacitance.

Module parameters
-----------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - NOISE
     - 1
     - 1 adds the seeded noise sources
   * - SEED
     - 1
     - seed of the noise generator
   * - DETECTOR_CAPACITANCE_F
     - 10e-12
     - detector capacitance that scales the series noise
   * - POWER_ON_DELAY_NS (cowrie_pulse_model only)
     - 200
     - time from the start of the simulation to power_good

Fitted parameters
-----------------

The model bench writes parameters.svh into its run folder, one ``localparam real`` a line under a
first line that names the corner. model/parameters.svh is the file of the tt run, for compiling the
model outside the bench. Each block runs on its own bias cell, with the stages after it as its load
and its input driven at the operating level of the block before it.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Unit
     - Block run
   * - csa_feedback_capacitance_{120f,1p}_f, csa_feedback_time_constant_{120f,1p}_s
     - F, s
     - .ac of the CSA, transimpedance from the test current, in each range
   * - csa_a1_{120f,1p}_s, csa_a2_{120f,1p}_s2, csa_zero_time_constant_{120f,1p}_s
     - s, s², s
     - the same run, the CSA loop beside the Mf pole
   * - pz_low_frequency_gain_{120f,1p}, pz_zero_time_constant_*, pz_pole_time_constant_*, pz_a1_*, pz_a2_*
     - 1, s, s, s, s²
     - .ac of the PZ stage in each range
   * - pz_compression_120f, pz_compression_swing_120f_v
     - 1, V
     - transients of the CSA with its loads at 0.6, 6, 30 and 120 fC, read at the PZ output
   * - shaper_gain, shaper_f0_hz, shaper_q
     - 1, Hz, 1
     - .ac of the shaper
   * - buffer_gain, buffer_a1_s, buffer_a2_s2, buffer_zero_time_constant_s
     - 1, s, s², s
     - .ac of the buffer, differential output
   * - output_common_mode_v, output_baseline_v
     - V
     - operating point of the buffer run
   * - outp_sleep_v, outn_sleep_v, wake_time_constant_s
     - V, V, s
     - 3 us transient of the buffer with its bias cell from enable, reset and bypass released after 32
       and 40 clock cycles; the time constant is the time to 63 % of the way from the sleep level to
       the awake level of the differential output
   * - input_parallel_noise_a2_per_hz, input_series_noise_c2_per_hz, input_flicker_noise_c2
     - A²/Hz, C²/Hz, C²
     - .noise of the CSA at its output, referred to the test current by the CSA fit
   * - csa_input_capacitance_f, noise_detector_capacitance_f
     - F
     - .noise of the CSA with 20 pF on its input in place of 10 pF
   * - shaper_input_noise_v2_per_hz, shaper_input_flicker_noise_v2
     - V²/Hz, V²
     - .noise of the PZ stage at its output and of the shaper referred to its input
   * - buffer_input_noise_v2_per_hz, buffer_input_flicker_noise_v2
     - V²/Hz, V²
     - .noise of the buffer referred to its input

The transfer functions are fitted from 1 kHz to 30 MHz by a linearised least-squares fit repeated
with the weight of the previous denominator (meas/fit.tcl). Each frequency counts by the channel's
response there, estimated as the product of the block runs, times the square root of the frequency,
with a floor of 2 % of the largest weight that keeps the Mf pole in the fit. The noise densities are
fitted the same way, each frequency counting by its share of the channel's output noise. The
whole-channel pulse is never used in a fit.

The operating points and .ac sweeps of the block runs use the default gmin, as the channel bench
does. Only the noise analyses set gmin to 1e-11, which their own operating point needs at the slow
corner. That gmin moves the idle CSA output by about 3 mV, and with it the drain-source voltages of
Mf and Mpz, which sit in weak inversion at a few millivolts, and it lowered the small-signal gain of
the block chain at tt by 3.4 %.

Large-signal term
-----------------

The PZ stage does not follow its small-signal response over the charge range at any corner. The
bench fits its swing-dependent gain from transients of the CSA block run (the CSA with the PZ stage,
shaper and buffer as its load, on its own bias cell), read at the PZ output only. The 0.6 fC run
gives the small-signal PZ output, which is scaled to each larger charge by the charge that the test
source delivered. Each PZ output, scaled and measured, is shaped by the fitted shaper and buffer, and
c and v are fitted (meas/fit.tcl) so that the model's term gives the measured shaped peaks of the 6,
30 and 120 fC runs. The 1 pC range keeps a linear PZ stage, since it has no large-signal runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - c
     - v (mV)
   * - tt
     - 0.0367
     - 13.3
   * - slow
     - 0.0349
     - 22.4
   * - fast
     - 0.0139
     - 11.2

Within a few millivolts of the idle level the gain is that of the small-signal response, so the
noise passes the same channel as before.

Model bench
-----------

``make model`` runs the command bench ``model`` at tt through ``signoff sim``, and CI runs it at tt,
slow and fast. At each corner it runs the block decks, writes parameters.svh, runs the model with a
60 fC test charge in the 120 fC range in Icarus and in Verilator (built into the run folder), runs the
deck of the channel bench on transistors, and measures both pulses with meas/pulse.tcl. It prints
error_pct once for each simulator, with the amplitude, peaking time and ENC of each, and model_enc_e.
A run takes about 3 minutes on one core.

The figures below come from ``signoff sim signoff/cowrie_pulse.toml model --corner CORNER`` with the
drawn cells (csa_amp, csa_network, pz_network, ota_p) extracted and the other cells on their
schematics. Icarus and Verilator gave the same figures at every corner. The transistor amplitude is
scaled to exactly 60 fC from the charge that the test source delivered, as the channel bench does.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors (V)
     - Model (V)
     - error_pct
     - Peaking, transistors (ns)
     - Peaking, model (ns)
     - Model ENC (e-)
   * - tt
     - 0.4878
     - 0.4890
     - 0.24
     - 191.4
     - 189.1
     - 362.3
   * - slow
     - 0.4298
     - 0.4344
     - 1.09
     - 220.0
     - 212.9
     - 331.6
   * - fast
     - 0.5383
     - 0.5528
     - 2.70
     - 167.7
     - 167.4
     - 395.0

The model_agreement row of 3 % holds at the three corners. Before the large-signal term and the
default gmin of the .ac runs, the same bench read 0.59 % at tt, 4.75 % at slow and 0.08 % at fast.
The small-signal figures of the channel, from direct ngspice runs of the channel deck at 0.6 fC
scaled to 60 fC (extracted core), are 0.5078 V at tt, 0.4509 V at slow and 0.5444 V at fast, so the
60 fC pulse is compressed by 3.9 %, 4.7 % and 1.1 %. The agreement at tt had come from a
small-signal gain 3.4 % low, the effect of gmin on the .ac runs, against that compression.
At fast the model's small-signal gain, 0.5606 V from its 0.5528 V and its fitted compression, now
stands 3.0 % above the channel's, which leaves the row 0.3 % of margin there. Its cause is not yet
found.

The model's ENC at tt is 362.3 e- from a 200 us noise record, against 371.7 e- from the noise bench
(``signoff sim ... noise --corner tt``, extracted core), 2.5 % lower. The record sees nothing below
about 5 kHz, where the buffer's flicker noise still adds to the output rms that the noise bench
integrates from 100 Hz.

Sweeps
------

``make sweep`` runs the model in Icarus with model/parameters.svh (tt) outside CI, in about 7 minutes.
The figures below come from the model alone, with the parameters of the tt run that has the
large-signal term of the PZ stage.

.. list-table::
   :header-rows: 1

   * - Sweep
     - Result
   * - INL, 100 charges from 1.2 fC to 120 fC
     - 0.027 % of 1 V, full scale 0.978 V
   * - INL, 100 charges from 10 fC to 1 pC
     - 0.0005 % of 1 V, full scale 0.872 V
   * - ENC at 0, 5, 10, 15, 20, 25 and 30 pF
     - 257, 299, 359, 433, 502, 593 and 659 e-
   * - Spills: 4 cycles of 20 us asleep and 100 us awake, pulses of 10 to 110 fC from 3 us after enable, 4 us mean spacing
     - 90 pulses, all after ready, 78.9 % within 2 %, 19 lost to pile-up, worst +176 %

The large-signal term bends only the 120 fC range, and mostly below 10 fC, where its exponent
settles. Its INL is 0.027 % against the channel's 0.10 % at tt (inl_120f, extracted core), so the
model does not carry the channel's curvature near full scale. The 1 pC range is linear in the model, so its INL shows only the peak
sampling on the 1 ns step, and the INL of the channel comes from the transistor benches. The
full-scale amplitude of the 1 pC range, 0.872 V, is that of the fitted 1 pC blocks and was not
compared with a transistor run. The ENC sweep scales only the
series noise with the detector capacitance, and keeps the gain and the CSA response of 10 pF. A
spill pulse counts as lost to pile-up when its amplitude, from the output at its injection to its
highest point within 600 ns, is more than 2 % from the isolated pulse's gain times its charge.
