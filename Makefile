# intrip build and checks

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_RUN := build/signoff/intrip.sim.convert/spec/convert/tt
CROSSING_BENCHES := comp_input delay screen cosim_delay top_parasitic settle convert
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all deps rtl flow cdac stress layout test sim check pending clean crossings offset-300 screen-frame-corners convert-synth-slow steps-crossings late-decision first-frame-ss-hot

all: rtl flow cdac stress layout

# Debian packages that the commands below need, shared with CI
deps:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$(cat packages.txt) > /dev/null

rtl: build/sar_ctrl.vvp

build/sar_ctrl.vvp: rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
	mkdir -p build
	iverilog -g2012 -s sar_ctrl_cosim -o $@ rtl/sar_ctrl_cosim.sv rtl/sar_ctrl.sv

# sar_ctrl through the OpenROAD flow, and its routed netlist for the converter benches
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

flow: build/flow/sar_ctrl_routed.spice

build/flow/sar_ctrl_routed.spice: rtl/sar_ctrl.sv $(wildcard flow/*) scripts/flow.tcl scripts/routed_netlist.tcl
	mkdir -p build/flow
	tclsh scripts/flow.tcl build/flow
	tclsh scripts/routed_netlist.tcl build/flow $@

# draw the comparator core into build/layout
layout: build/layout/comp_core.gds

build/layout/comp_core.gds: layout/core.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl < /dev/null

# picture of the drawn core for the documents
doc/core_layout.png: build/layout/comp_core.gds scripts/plot_layout.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/plot_layout.tcl < /dev/null

# the committed array netlist must be what its generator writes
cdac: scripts/gen_cdac.tcl circuits/cdac_array.spice
	mkdir -p build
	tclsh scripts/gen_cdac.tcl build/cdac_array.spice
	diff -q build/cdac_array.spice circuits/cdac_array.spice

# the committed device-voltage fragments must be what their generator writes
STRESS_BLOCKS := $(addprefix circuits/,sar_adc.spice bootstrap_switch.spice comp_input.spice cdac_driver.spice clock_gen.spice)

stress: scripts/gen_stress.tcl $(STRESS_BLOCKS) benches/convert_run.spice benches/power.sp benches/steps.sp
	mkdir -p build/stress
	tclsh scripts/gen_stress.tcl benches/convert_run.spice build/stress/convert.spice
	diff -q build/stress/convert.spice benches/stress_converter.spice
	tclsh scripts/gen_stress.tcl benches/power.sp build/stress/power.spice
	diff -q build/stress/power.spice benches/stress_converter.spice
	tclsh scripts/gen_stress.tcl benches/steps.sp build/stress/steps.spice
	diff -q build/stress/steps.spice benches/stress_steps.spice

test:
	tclsh tests/run.tcl

# whole converter at tt, codes printed, one conversion plotted
sim: all
	signoff sim signoff/intrip.toml convert --corner tt
	tclsh scripts/plot_conversion.tcl $(SIM_RUN)/convert_wave.txt doc/convert_tt.png 152 222

# Run the configurations side by side, each logging to its own file, then
# show the logs in order and fail if either failed.
check: all test
	@mkdir -p build/check
	@pids=""; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > build/check/$$name.log 2>&1 & pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/check/$$(basename $$config .toml).log; done; \
	exit $$status
	@$(MAKE) --no-print-directory pending

# runs outside CI, each recorded in doc/sweeps.md
SWEEPS := build/sweeps
SWEEP_CORES ?= 4

crossings: all
	@for corner in ss_bcs ff_wcs; do \
	    signoff sim sweeps/sweeps.toml $(CROSSING_BENCHES) --corner $$corner -j $(SWEEP_CORES) --out $(SWEEPS)/crossings-$$corner; done
	signoff sim signoff/intrip.toml $(CROSSING_BENCHES) --corner fast_hot --at vdd=1.08 -j $(SWEEP_CORES) --out $(SWEEPS)/crossings-ff-low
	signoff sim signoff/intrip.toml $(CROSSING_BENCHES) --corner slow_cold --at temp=85 -j $(SWEEP_CORES) --out $(SWEEPS)/crossings-ss-hot
	signoff sim signoff/intrip.toml $(CROSSING_BENCHES) --corner slow_cold --at vdd=1.32 -j $(SWEEP_CORES) --out $(SWEEPS)/crossings-ss-cold-high

# the sampling network's device voltages at the two 1.32 V crossings
steps-crossings: rtl stress layout
	signoff sim sweeps/sweeps.toml steps --corner ff_wcs --out $(SWEEPS)/steps-ff-wcs
	signoff sim signoff/intrip.toml steps --corner slow_cold --at vdd=1.32 --out $(SWEEPS)/steps-ss-cold-high

# the first frame after reset near full scale with slow transistors at 1.08 V and 85 C
first-frame-ss-hot: all
	signoff sim signoff/intrip.toml convert --corner slow_cold --at temp=85 --out $(SWEEPS)/first-frame-ss-hot

offset-300: all
	signoff sim signoff/intrip.toml offset --corner tt --samples 300 -j $(SWEEP_CORES) --out $(SWEEPS)/offset-300

# whole-converter screen frame at the corners that CI leaves out
screen-frame-corners: all
	@for corner in tt sf fs; do \
	    signoff sim signoff/intrip.toml screen_frame --corner $$corner --out $(SWEEPS)/screen-frame-$$corner; done

convert-synth-slow: all
	signoff sim sweeps/sweeps.toml convert_synth --corner slow_cold -j $(SWEEP_CORES) --out $(SWEEPS)/convert-synth-slow

# the first decision resolving at its capture edge, routed logic at slow_cold
late-decision: all
	signoff sim sweeps/sweeps.toml late_decision --corner slow_cold --out $(SWEEPS)/late-decision

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
