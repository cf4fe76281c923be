# intrip build and checks

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_RUN := build/signoff/intrip.sim.convert/spec/convert/tt

.PHONY: all rtl synth cdac test sim check pending clean

all: rtl synth cdac

rtl: build/sar_ctrl.vvp

synth: build/sar_ctrl_gates.spice

build/sar_ctrl.vvp: rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
	mkdir -p build
	iverilog -g2012 -s sar_ctrl_cosim -o $@ rtl/sar_ctrl_cosim.sv rtl/sar_ctrl.sv

build/sar_ctrl_gates.spice: rtl/sar_ctrl.sv scripts/synth.tcl
	mkdir -p build
	TMPDIR=/tmp yosys -q -c scripts/synth.tcl

# the committed array netlist must be what its generator writes
cdac: scripts/gen_cdac.tcl circuits/cdac_array.spice
	mkdir -p build
	tclsh scripts/gen_cdac.tcl build/cdac_array.spice
	diff -q build/cdac_array.spice circuits/cdac_array.spice

test:
	tclsh tests/run.tcl

# whole converter at tt, codes printed, one conversion plotted
sim: all
	signoff sim signoff/intrip.toml convert --corner tt
	tclsh scripts/plot_conversion.tcl $(SIM_RUN)/convert_wave.txt doc/convert_tt.png 152 222

check: all test
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
