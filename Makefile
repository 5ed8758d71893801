PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/felstim.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl logic gates gmid layout figures datasheet-figures flow record test signoff pulse crossings mismatch-split mismatch-classes clean

all: rtl logic gates gmid layout

# RTL AND ITS TESTBENCH
rtl: build/rtl/stim_ctrl_tb.vvp

build/rtl/stim_ctrl_tb.vvp: rtl/stim_ctrl.sv benches/stim_ctrl_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -DRTL_COUNTERS -o $@ $^

# GATE NETLIST
# The whole-circuit benches run the synthesised sequencer as XSPICE gates.
logic: build/logic/stim_ctrl.spice

build/logic/stim_ctrl.json: rtl/stim_ctrl.sv
	mkdir -p build/logic
	yosys -q -p "read_slang $<; synth -flatten -top stim_ctrl; \
	  dfflegalize -cell \$$_DFF_PN0_ 01 -cell \$$_DFF_PN1_ 01; \
	  abc -g AND,NAND,OR,NOR,XOR,XNOR; opt_clean; write_json $@"

build/logic/stim_ctrl.spice: build/logic/stim_ctrl.json scripts/gate_netlist.py
	$(PYTHON) scripts/gate_netlist.py $< $@

# The same testbench on the synthesised gates
gates: build/logic/stim_ctrl_gates_tb.vvp

build/logic/stim_ctrl_gates_tb.vvp: build/logic/stim_ctrl.json benches/stim_ctrl_tb.sv
	yosys -q -p "read_json $<; write_verilog -noattr build/logic/stim_ctrl_gates.v"
	iverilog -g2012 -o $@ build/logic/stim_ctrl_gates.v benches/stim_ctrl_tb.sv

# DRAWN CORE
layout: build/layout/driver_core.gds

build/layout/driver_core.gds: layout/driver_core.py
	mkdir -p build/layout
	$(PYTHON) layout/driver_core.py $@

# SIZING TABLES
gmid: build/gmid/nfet_g5v0d10v5_l1.csv

build/gmid/nfet_g5v0d10v5_l1.csv: scripts/gmid.py
	$(PYTHON) scripts/gmid.py --out build/gmid

figures: gmid
	$(PYTHON) scripts/plot_gmid.py build/gmid doc/images/gmid.png

# SEQUENCER LAYOUT
# The sign-off runs the same script as its bench flow.
flow:
	bash flow/run.sh

# DATASHEET CURVES
# From the last whole sign-off run of signoff/felstim.toml
datasheet-figures:
	$(PYTHON) scripts/plot_datasheet.py build/signoff/felstim/spec doc/images

# CHECKS
test: all
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

signoff: all
	$(SIGNOFF) run $(CONFIG)

# Each block's shortest bench at the crossings of the operating ranges, outside CI
crossings: logic
	$(SIGNOFF) run -j 3 crossings/felstim_crossings.toml

# Split of the anodic-to-cathodic mismatch over the 30 samples of its row, outside CI
mismatch-split: layout
	$(SIGNOFF) sim $(CONFIG) mismatch --corner tt -j 4

# One draw of each device class at three mismatch samples, outside CI
mismatch-classes: layout
	$(SIGNOFF) sim analysis/felstim_analysis.toml mismatch_classes --corner tt --samples 3 --schematic

# The model at every corner (32 codes, compliance with the switches, gangs, held voltage), outside CI
record: layout
	$(SIGNOFF) sim $(CONFIG) model --out build/record
	$(PYTHON) -m model.record build/record/spec/model doc/model_record.rst

pulse: logic
	$(SIGNOFF) sim $(CONFIG) pulse --corner tt

clean:
	rm -rf build
