CELLS := bias csa_amp csa_network pz_network ota_p sk_network ota_n fda buffer_network power_on_reset
LAYOUT_CELLS := csa_amp csa_network pz_network ota_p
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/cowrie_pulse.toml
CROSSINGS := crossings/cowrie_pulse_crossings.toml
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
RANGE ?= 120f
BENCHES := channel pulse_120f pulse_1p inl_120f inl_1p noise ranges wake range_toggle power sleep loops startup op
MISMATCH_BENCHES := pulse_120f pulse_1p
CROSSING_BENCHES := channel pulse_120f pulse_1p noise loops op
SAMPLES ?= 16
SWEEP_FIGURES := build/sweep/figures.txt

.PHONY: all netlist synth cosim layout build typ corners mc op crossings pileup model sweep core flow test signoff plots results datasheet clean

all: build

netlist: $(CELLS:%=build/xschem/%.spice)

# xschem exits 1 with no netlist where HOME has no .xschem folder. It also wraps a
# long subcircuit line onto a commented continuation, which the sign-off does not
# read back, so the continuation is joined to the commented subcircuit line.
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $<
	@test -s $@
	@awk 'joining && /^\*\+/ { line = line " " substr($$0, 3); next } \
	    { if (joining) print line; joining = 0 } \
	    /^\*\*\.subckt/ { line = $$0; joining = 1; next } { print } \
	    END { if (joining) print line }' $@ > $@.joined && mv $@.joined $@

synth: build/synth/wake_sequencer.spice

build/synth/sky130_fd_sc_hd__tt_025C_1v80.lib: $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	@mkdir -p build/synth
	cp $< $@

build/synth/wake_sequencer.json: rtl/wake_sequencer.sv synth/wake_sequencer.ys build/synth/sky130_fd_sc_hd__tt_025C_1v80.lib
	yosys -q -l build/synth/yosys.log synth/wake_sequencer.ys

build/synth/wake_sequencer.spice: build/synth/wake_sequencer.json synth/json_to_spice.tcl
	tclsh synth/json_to_spice.tcl $< wake_sequencer $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice $@

cosim: build/cosim/wake_sequencer.vvp

build/cosim/wake_sequencer.vvp: benches/cosim/wake_sequencer_cosim.sv rtl/wake_sequencer.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

build: netlist synth cosim layout

# Each cell is drawn in a Magic run of its own, one after the other, since the
# runs share the generated device cells in build/layout.
layout: build/layout/.drawn

build/layout/.drawn: layout/core.tcl
	@rm -rf build/layout
	@mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
	    echo "drawing $$cell"; \
	    (cd build/layout && CELL=$$cell magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl > $$cell.log 2>&1) \
	        || { cat build/layout/$$cell.log; exit 1; }; \
	    test -s build/layout/$$cell.mag || { echo "no layout of $$cell"; exit 1; }; \
	done
	@touch $@

# the drawn cells through their own configurations, then the benches of the extracted core's headline rows
core: build
	@for cell in $(LAYOUT_CELLS); do signoff run signoff/$$cell.toml || exit 1; done
	@for bench in noise pulse_120f pulse_1p; do signoff sim $(CONFIG) $$bench --samples 0 || exit 1; done

# the channel bench's rows hold the 120 fC range, so the 1 pC range is read from the ranges bench
typ_bench_120f := channel
typ_bench_1p := ranges

typ: build
	$(if $(typ_bench_$(RANGE)),,$(error RANGE must be 120f or 1p, not '$(RANGE)'))
	signoff sim $(CONFIG) $(typ_bench_$(RANGE)) --corner tt

corners: build
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench || exit 1; done

mc: build
	@for bench in $(MISMATCH_BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples $(SAMPLES) || exit 1; done

# margins of the signal path at the three corners, kept in doc/operating_point.rst
# a missed margin row still leaves its table to be written
op: build
	-signoff sim $(CONFIG) op
	tclsh doc/tables/operating_point.tcl

# the shortest bench of each block at the crossings, outside CI; every bench runs
# even where an earlier one missed, and the log keeps what each printed
crossings: build
	@rm -f build/crossings.log; status=0; \
	for bench in $(CROSSING_BENCHES); do \
	    signoff sim $(CROSSINGS) $$bench >> build/crossings.log 2>&1 || status=1; \
	done; cat build/crossings.log; exit $$status

# a second full-scale pulse 1 us after the first, beyond the specification
pileup: build
	signoff sim $(CONFIG) pileup

# the sequencer through the stock OpenROAD flow in build/flow, timed at slow and fast
flow:
	tclsh flow/flow.tcl

# the real-number model, fitted to block runs, against the channel on transistors
model: build
	signoff sim $(CONFIG) model --corner tt

# INL, ENC against detector capacitance and duty-cycled spills on the model, outside CI
sweep:
	@mkdir -p build/sweep
	tclsh benches/model/sweep.tcl > $(SWEEP_FIGURES) || { cat $(SWEEP_FIGURES); exit 1; }
	@cat $(SWEEP_FIGURES)

test:
	tclsh tests/run.tcl

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build

# the technique plot, from the full-scale 120 fC pulse at typical
doc/technique.png: build doc/plots/technique.gp
	@command -v gnuplot > /dev/null || { echo "make plots needs gnuplot: apt-get install gnuplot-nox" >&2; exit 1; }
	signoff sim $(CONFIG) pulse_120f --corner tt --samples 0
	gnuplot -e "data='build/signoff/cowrie_pulse.sim.pulse_120f/spec/pulse_120f/tt/pulse.txt'; output='$@'" doc/plots/technique.gp

# the drawn core, from the GDS that the layout script writes
doc/layout.png: build/layout/.drawn doc/plots/layout.py
	klayout -zz -r doc/plots/layout.py -rd folder=build/layout -rd output=$@

plots: doc/technique.png doc/layout.png

# figures and typical curves of a sign-off run and of the model's sweeps, after make signoff and make sweep
SIGNOFF_FOLDER ?= build/signoff/cowrie_pulse
CURVES := pulses spectrum wake

results:
	tclsh doc/datasheet/record.tcl $(SIGNOFF_FOLDER) $(SWEEP_FIGURES) doc/results
	@command -v gnuplot > /dev/null || { echo "make results needs gnuplot: apt-get install gnuplot-nox" >&2; exit 1; }
	@for curve in $(CURVES); do \
	    gnuplot -e "folder='$(SIGNOFF_FOLDER)'; output='doc/plots/$$curve.png'" doc/plots/$$curve.gp || exit 1; \
	done
	gnuplot -e "data='doc/results/inl.csv'; output='doc/plots/inl.png'" doc/plots/inl.gp
	gnuplot -e "data='doc/results/enc.csv'; output='doc/plots/enc.png'" doc/plots/enc.gp

datasheet:
	tclsh doc/datasheet/write.tcl
