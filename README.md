# cowrie-pulse

cowrie-pulse is a power-pulsed charge-sensitive readout channel for the pads of a gas time projection
chamber, on SKY130 at 1.8 V. A PMOS-input charge amplifier (CSA) with a MOS feedback resistor Mf feeds a
pole-zero (PZ) stage whose resistor Mpz is a scaled copy of Mf on the same gate line, so that the slow Mf
tail is cancelled over process, temperature and Mf's own nonlinearity. A unity-gain Sallen-Key low-pass
and a single-ended to differential buffer with common-mode feedback follow. The channel has a 120 fC and a
1 pC range, which give about 0.97 V and 0.83 V differential at full scale at tt. A wake-up sequencer holds the CSA in reset while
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

The technique, for a full-scale pulse in the 120 fC range at typical (extracted core, `make plots`): the CSA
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
| ready | digital output | 1 once the reset has been released after enable rises and the channel is usable |
| vdda, vddd, vss | supplies | 1.8 V analog, 1.8 V digital, ground |

## Results

The figures come from `signoff run signoff/cowrie_pulse.toml`, which simulates the four drawn cells
(csa_amp, csa_network, pz_network and ota_p) from their extraction and the other cells from their
schematics. The sequencer runs in Icarus for the wake and range_toggle benches and as its synthesised
kit-cell netlist at transistor level for the power, sleep and startup benches. The main configuration
ends SIGNOFF OPEN. Its one failing row, the peaking of a ninth of full scale in the 120 fC range at
ff and -10 C, is unmet after three recorded attempts and stands in `signoff/pending`, beside the
crossings, which run outside CI, and one open finding, each with its figures. The ENC is an estimate from `.noise`,
integrated from 100 Hz to 1 GHz at the differential output and divided by the gain per electron of a
60 fC pulse of measured charge in the same run.

| Row | Limit | tt | slow | fast | Run | Source |
|---|---|---|---|---|---|---|
| function_typ, function_corners: 60 fC amplitude | 0.45 to 0.55 V at tt, 0.425 to 0.575 V | 0.486 V | 0.428 V | 0.536 V | `channel` | extracted core |
| enc: ENC, 120 fC range, 10 pF behind 10 ohm | at most 600 e- | 376 e- | 360 e- | 411 e- | `noise` | extracted core |
| enc_stretch | at most 450 e- (stretch) | 376 e- | | | `noise` | extracted core |
| peaking_120f | 150 to 250 ns | 193 ns | 222 ns | 170 ns | `pulse_120f` | extracted core |
| peaking_1p | 150 to 250 ns | 202 ns | 232 ns | 174 ns | `pulse_1p` | extracted core |
| inl_120f | at most 1 % | 0.10 % | 0.39 % | 0.92 % | `inl_120f` | extracted core |
| inl_1p | at most 1 % | 0.55 % | 0.48 % | 0.31 % | `inl_1p` | extracted core |
| undershoot_120f | at most 1 % | 0.031 % | 0.019 % | 0.047 % | `pulse_120f` | extracted core |
| undershoot_1p | at most 1 % | 0.031 % | 0.024 % | 0.043 % | `pulse_1p` | extracted core |
| undershoot under mismatch, 16 samples at tt | at most 1 % | 0.149 % (120 fC), 0.057 % (1 pC) | | | `pulse_120f`, `pulse_1p` | extracted core |
| gain_ratio | reported | 9.50 | 9.54 | 9.29 | `ranges` | extracted core |
| wake | at most 5 us | 2.5 us | 2.5 us | 2.5 us | `wake` | extracted core |
| wake_stretch | at most 2 us (stretch) | 2.5 us | 2.5 us | 2.5 us | `wake` | extracted core |
| wake_slow_hot, wake_slow_hot_high_supply (project): wake at ss, res and cap high, 70 C, 1.71 V and 1.89 V | at most 5 us | | 2.5 us, 2.5 us | | `wake` | extracted core |
| peaking_120f_small_charge, peaking_1p_small_charge (project): a ninth of full scale at ff, res and cap low, 1.89 V, -10 C | 150 to 250 ns | | | 149.3 ns (unmet, pending), 157.1 ns | `pulse_120f`, `pulse_1p` | extracted core |
| awake_power | at most 3 mW | 2.71 mW | | | `power` | extracted core |
| sleep_current, clock running, sequencer kit cells without their layout capacitance | at most 5 uA | 1.45 uA | | | `sleep` | schematic |
| stability rows, worst loop | at least 55 deg | 62.8 deg (PZ) | 64.6 deg (PZ) | 61.8 deg (PZ) | `loops` | extracted core |
| logic_reset | 0 unknown outputs | 0 | | | `logic` | RTL in Icarus |
| logic_bench: sequencer bench around the channel model | 0 failures | 0 of 188 checks | | | `logic` | RTL and model in Icarus |
| flow_violations, flow_setup_slack, flow_hold_slack: sequencer through the OpenROAD flow, 5 % derate | 0, at least 0 ns, at least 0 ns | | 0, 17.13 ns, 0.49 ns | 0, 18.94 ns, 0.10 ns | `flow` | routed sky130hd layout |
| reference_current (project) | 9.8 to 10.2 uA | 9.95 uA | 9.92 uA | 9.98 uA | `channel` | extracted core |
| signal_path_margin_idle (project) | at least 50 mV | 73.4 mV | 71.2 mV | 74.8 mV | `op` | extracted core |
| signal_path_margin (project) | at least 50 mV | 67.2 mV | 65.1 mV | 68.3 mV | `op` | extracted core |
| vgf_at_release (project) | at most 5 mV | 1.19 mV | 2.63 mV | 1.86 mV | `wake` | extracted core |
| startup: 5 us supply ramp with enable high, supply at 90 % to outputs within 10 mV | at most 10 us | 3.21 us | 3.85 us | 3.89 us | `startup` | extracted core |
| startup_full_hold, finished_state_power_up (project) | at least 1.28 us | 1.34 us | 1.36 us | 1.34 us | `startup` | extracted core |
| model_agreement: model against transistors, 60 fC peak | at most 3 % | 0.25 % | 1.09 % | 2.68 % | `model` | model against extracted core |
| toggle_ready_low, toggle_full_hold, toggle_pulse (project) | ready falls, at least 1.28 us, at most 2 % | 1, 1.40 us, 0.52 % | 1, 1.40 us, 0.38 % | 1, 1.40 us, 0.68 % | `range_toggle` | extracted core |
| drawn cells, each in its own configuration | DRC, LVS and one row | met | met | met | `signoff run signoff/CELL.toml` | extracted cell |

The figures of the table come from one run of `bash .ci/run` on this design, and
doc/results keeps every figure that its benches printed (`make results`). The startup bench takes
the awake output levels from an operating point of the same channel with its reset, bypass and
range lines tied low. The datasheet, doc/datasheet.rst (`make datasheet`), gives the electrical
characteristics over the corners with their typical curves. The operating point of every
signal-path transistor is in doc/operating_point.rst (`make op`), the crossings of supply,
temperature and passives in doc/crossings.rst (`make crossings`), the channel model in
doc/model.rst (`make model`, `make sweep`), the sequencer bench in doc/sequencer.rst, the flow in
doc/flow.rst, and the core layout in doc/layout.png (`make plots`).

![the drawn core: csa_amp, csa_network, pz_network and ota_p](doc/layout.png)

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
| `make layout` | the core drawn by layout/core.tcl into build/layout, one Magic run for each cell |
| `make core` | each drawn cell through its own configuration, then the noise and pulse benches |
| `make pileup` | a second full-scale pulse 1 us after the first, beyond the specification |
| `make flow` | the sequencer through the stock OpenROAD flow into build/flow, with its routing violations and its slack at slow and fast (doc/flow.rst) |
| `make model` | the real-number channel model, fitted to block runs at tt, against the channel on transistors |
| `make sweep` | INL, ENC against detector capacitance and duty-cycled spills on the model, outside CI |
| `make plots` | the technique and layout plots; needs gnuplot (`apt-get install gnuplot-nox`) and KLayout |
| `make results` | after `make signoff` and `make sweep`, the figures of the sign-off run and the sweeps into doc/results and the typical curves into doc/plots; needs gnuplot |
| `make datasheet` | doc/datasheet.rst from the figures in doc/results |
| `make signoff` | `signoff run` on the configuration |

Tools: ngspice 45, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `FLOW_HOME`,
KLayout, Tcl 8.6 with tcllib, GNU make, gnuplot for the plots, the sky130A kit under `PDK_ROOT`, and `signoff`, the project's sign-off. Only a last line of
SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that all that failed is on the
pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | leaf cells as xschem schematics |
| spice | the SPICE levels csa, pz, shaper, buffer, front_end and cowrie_pulse, and the co-simulation wrapper of the sequencer |
| rtl | the wake-up sequencer in SystemVerilog |
| flow | the OpenROAD flow configuration and constraints of the sequencer, and the script that runs and times it |
| model | the real-number channel model in SystemVerilog and its parameters at tt |
| synth | the Yosys script and the writer of the transistor-level sequencer netlist |
| benches | ngspice decks, one per bench, and their fixture |
| meas | measurements in Tcl: pulse, linearity, noise, settling, loop gain |
| tests | measurement and sequencer tests, and their inputs in tests/cases |
| signoff | the configuration, its copy of the locked limits, the configurations of the drawn cells and the pending list |
| layout | the Magic script that draws the core |
| crossings | the configuration of the crossing corners, kept outside signoff/ |
| doc | datasheet, design review, failures notes, the notes of the model, sequencer bench, flow, operating point and crossings, recorded figures in doc/results and plots |
