CELLS := bias csa_amp csa_network pz_network ota_p sk_network ota_n fda buffer_network power_on_reset
CONFIG := signoff/cowrie_pulse.toml
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
RANGE ?= 120f
BENCHES := channel pulse_120f pulse_1p inl_120f inl_1p noise ranges wake range_toggle power sleep loops startup
MISMATCH_BENCHES := pulse_120f pulse_1p
SAMPLES ?= 16

range_select_120f := 0
range_select_1p := 1

.PHONY: all netlist synth cosim build typ corners mc test signoff plots clean

all: build

netlist: $(CELLS:%=build/xschem/%.spice)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $<
	@test -s $@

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

build: netlist synth cosim

# the rows of the channel bench are for the 120 fC range, so a 1 pC run only prints its figures
typ: build
	signoff sim $(CONFIG) channel --corner tt --at range_select=$(range_select_$(RANGE)); \
	status=$$?; [ "$(RANGE)" = 1p ] || exit $$status

corners: build
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench || exit 1; done

mc: build
	@for bench in $(MISMATCH_BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples $(SAMPLES) || exit 1; done

test:
	tclsh tests/run.tcl

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build

# the technique plot, from the full-scale 120 fC pulse at typical
doc/technique.png: build doc/plots/technique.gp
	signoff sim $(CONFIG) pulse_120f --corner tt --samples 0
	gnuplot -e "data='build/signoff/cowrie_pulse.sim.pulse_120f/spec/pulse_120f/tt/pulse.txt'; output='$@'" doc/plots/technique.gp

plots: doc/technique.png
