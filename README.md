# cowrie-pulse

cowrie-pulse is a power-pulsed charge-sensitive readout channel for the pads of a gas time projection
chamber, on SKY130 at 1.8 V. A PMOS-input charge amplifier (CSA) with a MOS feedback resistor Mf feeds a
pole-zero (PZ) stage whose resistor Mpz is a scaled copy of Mf on the same gate line, so that the slow Mf
tail is cancelled over process, temperature and Mf's own nonlinearity. A unity-gain Sallen-Key low-pass
and a single-ended to differential buffer with common-mode feedback follow. The channel has a 120 fC and a
1 pC range, each giving 1 V differential at full scale. A wake-up sequencer holds the CSA in reset while
the bias settles after enable, so that a front-end chip can sleep between beam spills.

## Block diagram

```
 pad 10 pF  10 ohm                range        reset, bypass, ready (wake_sequencer)
  --||--+--/\/\--+                  |             |            |           |
        |        |   +--------------v--+  Rs Cpz  | +------+   |  +------+ | +-----------+
 test --||(Ctest)+---| csa_amp         |--------->| | ota_p|-->|->|ota_n |-+>| fda       |--> outp
                     | csa_network     |  Mpz     | | pz   |      | sk   |   | CMFB 0.9V |--> outn
                     +-----------------+ on VGF   | +------+      +------+   +-----------+
 iref --> bias (mirrors, VREF_IN, VBL and VGF replicas, filters, power-down) --> every block
 clk, enable, range --> wake_sequencer, power_on_reset --> reset, bypass, ready
```

The technique, for a full-scale pulse in the 120 fC range at typical (schematic, `make plots`): the CSA
output decays slowly through Mf, while the PZ output returns to its baseline with the shaper's own time
constant.

![CSA, PZ and differential outputs](doc/technique.png)

## Ports

| Pin | Direction | Function |
|---|---|---|
| in | analog input | pad input, after the 10 ohm spark resistor |
| test | analog input | test step onto the 1 pF Ctest, falling for electron charge |
| outp, outn | analog outputs | differential pulse about 0.9 V, 2 pF per side |
| iref | analog input | 10 uA reference current, opened by the channel in sleep |
| range | digital input | 0 selects 120 fC, 1 selects 1 pC |
| enable | digital input | asynchronous, 1 wakes the channel |
| clk | digital input | 25 MHz |
| ready | digital output | 1 once the reset has been released and the channel is usable |
| vdda, vddd, vss | supplies | 1.8 V analog, 1.8 V digital, ground |

## Results

| Row | What | Limit | Figure | Corner | Status | Run | Source |
|---|---|---|---|---|---|---|---|
| function_typ | 60 fC amplitude, 120 fC range, tt | 0.45 to 0.55 V | 0.520 V | tt | met | `channel` bench, `signoff run` | schematic |
| function_corners | 60 fC amplitude, 120 fC range, every corner | 0.425 to 0.575 V | 0.456 to 0.565 V | slow, fast | met | `channel` bench, `signoff run` | schematic |
| enc | ENC, 120 fC range, 10 pF behind 10 ohm | at most 600 e- | 697 e- (tt), 832 e- (slow), 749 e- (fast) | every corner | missed, pending | `noise` bench, `signoff run` | schematic |
| enc_stretch | ENC at typical, stretch | at most 450 e- | 697 e- | tt | missed (stretch) | `noise` bench, `signoff run` | schematic |
| peaking_120f | peaking time, 120 fC range | 150 to 250 ns | 179 to 234 ns | fast, slow | met | `pulse_120f` bench, `signoff run` | schematic |
| peaking_1p | peaking time, 1 pC range | 150 to 250 ns | 154 to 205 ns | fast, slow | met | `pulse_1p` bench, `signoff run` | schematic |
| inl_120f | INL, 120 fC range | at most 1 % | 0.82 % | fast | met | `inl_120f` bench, `signoff run` | schematic |
| inl_1p | INL, 1 pC range | at most 1 % | 0.93 % | fast | met | `inl_1p` bench, `signoff run` | schematic |
| undershoot_120f | tail after full scale, 120 fC range | at most 1 % | 0.49 % | slow | met | `pulse_120f` bench, `signoff run` | schematic |
| undershoot_1p | tail after full scale, 1 pC range | at most 1 % | 0.10 % | fast | met | `pulse_1p` bench, `signoff run` | schematic |
| undershoot_120f_mismatch | tail under mismatch, 120 fC range, 16 samples | at most 1 % | 0.55 % | tt sample 8 | met | `pulse_120f` bench, `signoff run` | schematic |
| undershoot_1p_mismatch | tail under mismatch, 1 pC range, 16 samples | at most 1 % | 0.42 % | tt sample 6 | met | `pulse_1p` bench, `signoff run` | schematic |
| gain_ratio | gain of 120 fC over 1 pC range | reported | 7.72 to 8.15 | every corner | reported | `ranges` bench, `signoff run` | schematic |
| wake | enable to settled baseline and 60 fC pulse within 2 % | at most 5 us | 2.5 to 4.09 us | slow worst | met | `wake` bench, `signoff run` | schematic |
| wake_stretch | wake-up, stretch | at most 2 us | 4.09 us | slow | missed (stretch) | `wake` bench, `signoff run` | schematic |
| awake_power | awake power, vdda, vddd and iref | at most 3 mW | 2.07 mW | tt | met | `power` bench, `signoff run` | schematic |
| sleep_current | sleep current, clock running | at most 5 uA | 1.45 uA | tt | met | `sleep` bench, `signoff run` | schematic |
| stability_csa_120f | CSA phase margin, 120 fC range | at least 55 deg | 113.7 deg | fast | met | `loops` bench, `signoff run` | schematic |
| stability_csa_1p | CSA phase margin, 1 pC range | at least 55 deg | 86.4 deg | tt | met | `loops` bench, `signoff run` | schematic |
| stability_csa_reset | CSA phase margin, reset closed | at least 55 deg | 77.3 deg | fast | met | `loops` bench, `signoff run` | schematic |
| stability_pz | PZ amplifier phase margin | at least 55 deg | 61.1 deg | fast | met | `loops` bench, `signoff run` | schematic |
| stability_shaper | Sallen-Key amplifier phase margin | at least 55 deg | 76.9 deg | fast | met | `loops` bench, `signoff run` | schematic |
| stability_buffer | buffer differential phase margin | at least 55 deg | 100.2 deg | slow | met | `loops` bench, `signoff run` | schematic |
| stability_cmfb | buffer common-mode phase margin | at least 55 deg | 77.8 deg | fast | met | `loops` bench, `signoff run` | schematic |
| startup | supply at 90 % to outputs within 10 mV | at most 10 us | 3.12 to 4.61 us | slow worst | met | `startup` bench, `signoff run` | schematic |
| startup_full_hold | project row: power-on reset release to CSA reset release | at least 1.28 us | 1.34 to 1.36 us | fast worst | met | `startup` bench, `signoff run` | schematic |
| finished_state_power_up | project row: as startup_full_hold, with the flops held in the finished state until before the power-on reset releases | at least 1.28 us | not run to its end |  | pending | `startup` bench at finished_state=1 | none |
| vgf_at_release | project row: VGF of the waking channel against the awake reference at the CSA reset release | at most 5 mV | 0.05 mV (tt), 1.22 mV (slow), 2.20 mV (fast) | fast worst | met | `wake` bench, `signoff sim` | schematic |
| toggle_ready_low | project row: ready falls after a range change while awake | at least 1 | 1 | every corner | met | `range_toggle` bench, `signoff sim` | schematic |
| toggle_full_hold | project row: range change to CSA reset release | at least 1.28 us | 1.40 us | every corner | met | `range_toggle` bench, `signoff sim` | schematic |
| toggle_pulse | project row: 60 fC pulse after ready against a channel awake in the new range | at most 2 % | 0.26 % (tt), 0.10 % (slow), 0.32 % (fast) | fast worst | met | `range_toggle` bench, `signoff sim` | schematic |
| model_agreement | model against transistors | at most 3 % | not built |  | pending | none yet | none |
| logic_bench | sequencer bench around the model | 0 failures | not built |  | pending | none yet | none |
| logic_reset | Icarus reset test | 0 unknown outputs | 0 | tt | met | `logic` bench, `signoff run` | RTL in Icarus |
| flow_violations | OpenROAD flow violations | 0 | not built |  | pending | none yet | none |
| flow_setup_slack | setup slack, slow and fast | at least 0 ns | not built |  | pending | none yet | none |
| flow_hold_slack | hold slack, slow and fast | at least 0 ns | not built |  | pending | none yet | none |

The figures come from `signoff run signoff/cowrie_pulse.toml` on the schematics of the leaf cells, with
the sequencer in Icarus for the wake bench and as its synthesised kit-cell netlist at transistor level
for the power, sleep and startup benches. No layout exists yet, so no figure is from an extracted
layout, and the real-number model is not built. Rows that miss or are not built are in
`signoff/pending` with their reasons. The ENC is an estimate from `.noise`, integrated from 100 Hz to
1 GHz at the differential output and divided by the gain per electron of a 60 fC pulse of measured
charge in the same run.

## Set-up

On a fresh machine of this kind, from the repository root:

    make typ RANGE=120f
    make test

The first builds the cell netlists and the sequencer and prints the channel's 60 fC amplitude at
typical. The second runs the measurement and sequencer tests, whose last line counts the cases that
passed and failed. `bash .ci/run` installs the distribution packages and runs the whole check.

`make typ RANGE=120f` prints these figures of the `channel` bench:

| Figure | Meaning |
|---|---|
| charge_fc | charge that the test source delivered through Ctest, integrated from its current |
| measured_amplitude_v | differential peak above the baseline for that charge |
| amplitude_v | the same peak scaled to exactly 60 fC, which the rows function_typ and function_corners hold |
| baseline_v | differential output before the pulse; outp idles below outn, so a full-scale pulse swings the outputs symmetrically about their common mode |
| peaking_ns | from 5 % of the peak to the peak |

`make typ RANGE=1p` runs the `ranges` bench instead, which injects 60 fC in each range, and prints
amplitude_1p_v and amplitude_120f_v for exactly 60 fC, the gain of each range and their ratio. Any
other value of RANGE stops with an error that names the two accepted values.

| Target | What it runs |
|---|---|
| `make netlist` | xschem netlists of the leaf cells into build/xschem |
| `make build` | netlists, the synthesised sequencer as a SPICE netlist of kit cells, and its Icarus image |
| `make typ RANGE=120f` or `RANGE=1p` | 60 fC through Ctest at typical, in the named range |
| `make op` | the operating point of every signal-path transistor at the three corners, written to doc/operating_point.rst |
| `make crossings` | the shortest bench of each block at the crossings of supply, temperature and passives, outside CI |
| `make corners` | every bench at every corner through `signoff sim` |
| `make mc` | the pulse benches over the fixed-seed mismatch set |
| `make test` | measurement and sequencer tests |
| `make plots` | the technique plot, from the pulse bench at typical; needs gnuplot (`apt-get install gnuplot-nox`) |
| `make signoff` | `signoff run` on the configuration |

Tools: ngspice 45, xschem, Icarus Verilog, Yosys, Tcl 8.6 with tcllib, GNU make, gnuplot for the
plots, the sky130A kit under `PDK_ROOT`, and `signoff`, the project's sign-off. Only a last line of
SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that all that failed is on the
pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | leaf cells as xschem schematics |
| spice | the SPICE levels csa, pz, shaper, buffer, front_end and cowrie_pulse, and the co-simulation wrapper of the sequencer |
| rtl | the wake-up sequencer in SystemVerilog |
| synth | the Yosys script and the writer of the transistor-level sequencer netlist |
| benches | ngspice decks, one per bench, and their fixture |
| meas | measurements in Tcl: pulse, linearity, noise, settling, loop gain |
| tests | measurement and sequencer tests, and their inputs in tests/cases |
| signoff | the configuration, its copy of the locked limits and the pending list |
| doc | design review, failures note and plots |
