# kaoringstamp build
PYTHON ?= python3
KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_INPUTS := clk_ref,ring_clk,run,start_level,rst_n,test
# The timing path from the flag flip-flops to fast runs as kit cells in the digital view, fed by
# these nets of the digital gates
PATH_FLOPS := flag_ref,flag_ring
PATH_FEEDS := test_mode,flag_ref_next,flag_ref_reset_b,flag_ring_next,flag_ring_reset_b
PATH_PORTS := clk_ref,ring_clk,start_level,$(PATH_FEEDS),fast
# fast leaves through its named kit cell, which the digital view instantiates itself
LOGIC_OUTPUTS := clear,count_ring_5,count_ring_4,count_ring_3,count_ring_2,count_ring_1,count_ring_0,count_ref_2,count_ref_1,count_ref_0,count_valid,done,div
BUILD := build
export TMPDIR := /tmp
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: all setup conversion gates synth path cells pins layout extract layout-png test signoff results logic-corners crossed ladder sensitivity timing-corners transit switch-step plots inl nutt calibration clean

all: gates synth path cells pins layout extract

# Digital view of conv_ctrl: generic gates for XSPICE, the named kit cell left outside
gates: $(BUILD)/spice/conv_ctrl_gates.spice

$(BUILD)/synth/conv_ctrl_gates.json: rtl/conv_ctrl.sv scripts/synth_gates.tcl
	mkdir -p $(dir $@)
	yosys -q -l $(BUILD)/synth/conv_ctrl_gates.log -c scripts/synth_gates.tcl -- conv_ctrl $(BUILD)/synth rtl/conv_ctrl.sv

$(BUILD)/spice/conv_ctrl_gates.spice: $(BUILD)/synth/conv_ctrl_gates.json rtl/conv_ctrl.sv kaoringstamp/xspice_logic.py
	$(PYTHON) -m kaoringstamp.xspice_logic $< --rtl rtl/conv_ctrl.sv --top conv_ctrl --keep sky130_fd_sc_hd__buf_4:A:X \
		--expose $(PATH_FEEDS) --out $@

# Transistor view of conv_ctrl on sky130_fd_sc_hd cells
synth: $(BUILD)/spice/conv_ctrl.spice

$(BUILD)/synth/conv_ctrl.json: rtl/conv_ctrl.sv scripts/synth.tcl
	mkdir -p $(dir $@)
	yosys -q -l $(BUILD)/synth/conv_ctrl.log -c scripts/synth.tcl -- conv_ctrl $(BUILD)/synth rtl/conv_ctrl.sv

$(BUILD)/spice/conv_ctrl.spice: $(BUILD)/synth/conv_ctrl.json rtl/conv_ctrl.sv kaoringstamp/yosys_spice.py
	$(PYTHON) -m kaoringstamp.yosys_spice $< --rtl rtl/conv_ctrl.sv --kit $(KIT_HD)/spice/sky130_fd_sc_hd.spice \
		--top conv_ctrl --out $@ --cells $(BUILD)/spice/conv_ctrl_cells.spice

# The timing path to fast, cut from the transistor view for the digital one
path: $(BUILD)/spice/conv_ctrl_path.spice

$(BUILD)/spice/conv_ctrl_path.spice: $(BUILD)/synth/conv_ctrl.json rtl/conv_ctrl.sv kaoringstamp/timing_path.py
	$(PYTHON) -m kaoringstamp.timing_path $< --rtl rtl/conv_ctrl.sv --kit $(KIT_HD)/spice/sky130_fd_sc_hd.spice \
		--top conv_ctrl --output fast --flops $(PATH_FLOPS) --ports $(PATH_PORTS) --out $@

# Ring layout, drawn by a KLayout script
PYTHON_EXE ?= /opt/eda/bin/python3
layout: $(BUILD)/gds/sro_ring.gds $(BUILD)/gds/sro_ring.implants.txt

$(BUILD)/gds/sro_ring.gds: layout/sro_ring.py spice/sro_ring.spice kaoringstamp/ring_sizes.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/sro_ring.py $@ spice/sro_ring.spice | tee $(BUILD)/gds/sro_ring.log

# Implant enclosure of diffusion and tap (nsd.5a, psd.5a), a rule that the kit's KLayout deck
# here does not hold; the report is written only when no edge is short
$(BUILD)/gds/sro_ring.implants.txt: $(BUILD)/gds/sro_ring.gds layout/implant_check.py
	$(PYTHON_EXE) layout/implant_check.py $< sro_ring | tee $@.part
	mv $@.part $@

# The datasheet's error plot from the last signoff run's sweep logs, committed
SWEEP_LOGS := $(foreach corner,tt ss_cold ff_hot,$(BUILD)/signoff/kaoringstamp/spec/sweep/$(corner)/command.log)
plots:
	$(PYTHON) scripts/plot_sweep.py $(SWEEP_LOGS) doc/sweep_error.png

# Picture of the ring for the documents, committed
layout-png: $(BUILD)/gds/sro_ring.gds
	$(PYTHON_EXE) layout/render.py $< doc/sro_ring_layout.png

# Extracted ring: Magic's netlist through signoff, then its parallel fingers merged, so that
# every bench simulates as many transistors as the schematic holds
extract: $(BUILD)/extracted/sro_ring_merged.spice

$(BUILD)/extracted/sro_ring_merged.spice: $(BUILD)/gds/sro_ring.gds spice/sro_ring.spice kaoringstamp/merge_fingers.py
	signoff extract layout/extract.toml sro_ring
	$(PYTHON) -m kaoringstamp.merge_fingers $(BUILD)/extracted/sro_ring.spice $@

# Kit cells with junction estimates, for every command bench
cells: $(BUILD)/spice/sky130_fd_sc_hd.spice

$(BUILD)/spice/sky130_fd_sc_hd.spice: $(KIT_HD)/spice/sky130_fd_sc_hd.spice kaoringstamp/kit_cells.py
	$(PYTHON) -m kaoringstamp.kit_cells $< $@

# Input loads and output stages of the logic, as a few kit transistors for the digital view and benches
pins: $(BUILD)/spice/conv_ctrl_pins.spice

$(BUILD)/spice/conv_ctrl_pins.spice: $(BUILD)/spice/conv_ctrl.spice $(BUILD)/spice/conv_ctrl_path.spice kaoringstamp/pin_loads.py
	$(PYTHON) -m kaoringstamp.pin_loads $< --kit $(BUILD)/spice/conv_ctrl_cells.spice --top conv_ctrl \
		--inputs $(LOGIC_INPUTS) --outputs $(LOGIC_OUTPUTS) --without $(BUILD)/spice/conv_ctrl_path.spice --out $@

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
	signoff run signoff/sro_ring.toml

# The results tables of the README and the datasheet from the last sign-off's values and report.
# RUN names the run that made them, for example RUN="CI on a clean clone of commit abc1234".
RUN ?=
results:
	$(PYTHON) scripts/results_table.py --run "$(RUN)" \
		--values kaoringstamp=$(BUILD)/signoff/kaoringstamp/spec/values.csv \
		--report kaoringstamp=$(BUILD)/signoff/kaoringstamp/report.json \
		--values sro_ring=$(BUILD)/signoff/sro_ring/spec/values.csv \
		--report sro_ring=$(BUILD)/signoff/sro_ring/report.json

# The whole macro with the logic as transistors at the slow and fast corners, once, outside CI
logic-corners: all
	mkdir -p $(BUILD)/records
	for corner in ss_cold ff_hot; do \
		signoff sim signoff/kaoringstamp.toml macro --corner $$corner 2>&1 | tee $(BUILD)/records/macro.$$corner.log || exit 1; \
	done

# One sweep at typical with each fast line as an RC ladder along the row, once, outside CI
ladder: all
	mkdir -p $(BUILD)/records
	signoff sim signoff/kaoringstamp.toml sweep_ladder --corner tt 2>&1 | tee $(BUILD)/records/sweep_ladder.tt.log

# Each block's shortest bench at the crossings of the specification's ranges, once, outside CI.
# The corners run one after another, because signoff sim keeps one folder a bench; the mismatch
# samples stay at typical. signoff sim ends with a failing status where a row is not met or has
# no bench yet, so the record goes on and keeps each status.
CROSSINGS := ss_hot_low ss_cold_high ff_cold_high ff_hot_low sf fs
crossed: $(foreach corner,$(CROSSINGS),$(BUILD)/records/crossed.$(corner).log)

$(BUILD)/records/crossed.%.log: all
	mkdir -p $(dir $@)
	rm -f $@.part
	set +e; for bench in ring jitter sweep; do \
		signoff sim benches/crossed.toml $$bench --corner $* --samples 0 2>&1 | tee -a $@.part; \
		echo "signoff sim of $$bench at $* ended with status $${PIPESTATUS[0]}" | tee -a $@.part; \
	done
	mv $@.part $@

# The model's records at the three corners, each from the same ring block runs as the sweep, once,
# outside CI: INL over 1,000 Start phases, Nutt precision over the 16-bit range, and the tester's
# calibration with its gate time. Each writes its picture into doc/ from the tt run.
RECORD_CORNERS := tt ss_cold ff_hot
inl nutt calibration: all
	mkdir -p $(BUILD)/records
	for corner in $(RECORD_CORNERS); do \
		signoff sim benches/records.toml $@ --corner $$corner --samples 0 2>&1 | tee $(BUILD)/records/$@.$$corner.log || exit 1; \
	done

# The ring at the flow's slow and fast Liberty corners, for the ring periods of flow/constraint.sdc, once, outside CI
timing-corners: all
	mkdir -p $(BUILD)/records
	for corner in lib_slow lib_slow_hot lib_fast; do \
		signoff sim benches/timing_corners.toml ring_clock --corner $$corner --samples 0 2>&1 | tee $(BUILD)/records/ring_clock.$$corner.log || exit 1; \
	done

# The ring's stage transits held fast and held slow, with their speed-ups, at the three corners and
# the skewed processes, and its phase step against where a switch to slow lands at ss_cold; once,
# outside CI, on the extracted ring
TRANSIT := tt ss_cold ff_hot sf fs
transit: $(foreach corner,$(TRANSIT),$(BUILD)/records/transit.$(corner).log)

$(BUILD)/records/transit.%.log: all
	mkdir -p $(dir $@)
	signoff sim benches/ring_step.toml transit --corner $* --samples 0 2>&1 | tee $@.part
	mv $@.part $@

switch-step: all
	mkdir -p $(BUILD)/records
	signoff sim benches/ring_step.toml switch_step --corner ss_cold --samples 0 2>&1 | tee $(BUILD)/records/switch_step.ss_cold.log

# One conversion at two supplies and two temperatures around typical, once, outside CI, and the
# decoded offset's sensitivity to each
SENSITIVITY := tt tt_low tt_high tt_cold tt_hot
sensitivity: $(foreach corner,$(SENSITIVITY),$(BUILD)/records/offset.$(corner).log)
	$(PYTHON) scripts/sensitivity.py $^ | tee $(BUILD)/records/sensitivity.txt

$(BUILD)/records/offset.%.log: all
	mkdir -p $(dir $@)
	signoff sim benches/sensitivity.toml offset --corner $* --samples 0 2>&1 | tee $@.part
	cat $(BUILD)/signoff/kaoringstamp_sensitivity.sim.offset/spec/offset/$*/command.log >> $@.part
	mv $@.part $@

clean:
	rm -rf $(BUILD)
