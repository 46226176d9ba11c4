# kaoringstamp build
PYTHON ?= python3
KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
BUILD := build
export TMPDIR := /tmp

.PHONY: all setup conversion rtl synth cells test signoff clean

all: rtl synth cells

# Icarus view of conv_ctrl for d_cosim
rtl: $(BUILD)/rtl/conv_ctrl_cosim.vvp

$(BUILD)/rtl/conv_ctrl_cosim.vvp: rtl/conv_ctrl.sv rtl/conv_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s conv_ctrl_cosim $^

# Transistor view of conv_ctrl on sky130_fd_sc_hd cells
synth: $(BUILD)/spice/conv_ctrl.spice

$(BUILD)/synth/conv_ctrl.json: rtl/conv_ctrl.sv scripts/synth.tcl
	mkdir -p $(dir $@)
	yosys -q -l $(BUILD)/synth/conv_ctrl.log -c scripts/synth.tcl -- conv_ctrl $(BUILD)/synth rtl/conv_ctrl.sv

$(BUILD)/spice/conv_ctrl.spice: $(BUILD)/synth/conv_ctrl.json rtl/conv_ctrl.sv kaoringstamp/yosys_spice.py
	$(PYTHON) -m kaoringstamp.yosys_spice $< --rtl rtl/conv_ctrl.sv --kit $(KIT_HD)/spice/sky130_fd_sc_hd.spice \
		--top conv_ctrl --out $@ --cells $(BUILD)/spice/conv_ctrl_cells.spice

# Ring layout, drawn by a KLayout script
PYTHON_EXE ?= /opt/eda/bin/python3
.PHONY: layout
layout: $(BUILD)/gds/sro_ring.gds

$(BUILD)/gds/sro_ring.gds: layout/sro_ring.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/sro_ring.py $@

# Kit cells with junction estimates, for every command bench
cells: $(BUILD)/spice/sky130_fd_sc_hd.spice

$(BUILD)/spice/sky130_fd_sc_hd.spice: $(KIT_HD)/spice/sky130_fd_sc_hd.spice kaoringstamp/kit_cells.py
	$(PYTHON) -m kaoringstamp.kit_cells $< $@

# Python packages
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# One conversion at typical, decoded
conversion: setup all
	$(PYTHON) scripts/conversion.py

test:
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: all
	signoff run signoff/kaoringstamp.toml

clean:
	rm -rf $(BUILD)
