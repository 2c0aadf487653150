# ==============================================================================
# Makefile                    Gamrel build, runs and tests
# ==============================================================================
PYTHON  ?= python3
BUILD   ?= build
CORNER  ?= tt

.PHONY: all build run loop test signoff logic layout-plot reset-table plant-params model-params dr3 loop-dev tables \
        vco-plot divider div-margin div-sweep crossings dtc-edges dtc-edges-divider lock-grid spur-sweep timing area datasheet clean

all: build

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

RESET_SVH = rtl/gamrel_reset.svh
RTL_FLAGS = -I rtl

LOGIC_RTL = rtl/gamrel_frac.sv rtl/gamrel_lms.sv rtl/gamrel_sync.sv rtl/gamrel_reset_sync.sv \
            rtl/gamrel_mirror.sv rtl/gamrel_regs.sv rtl/gamrel_count.sv rtl/gamrel_verify.sv \
            rtl/gamrel_sequencer.sv rtl/gamrel_div_domain.sv rtl/gamrel_logic.sv

build: $(BUILD)/rtl/gamrel_frac.vvp $(BUILD)/rtl/gamrel_frac_synth.json \
       $(BUILD)/rtl/gamrel_logic.vvp $(BUILD)/rtl/gamrel_logic_synth.json \
       $(BUILD)/rtl/gamrel_logic_cosim.vvp $(BUILD)/gds/dtc.gds $(BUILD)/extracted/dtc.spice

$(BUILD)/rtl/gamrel_frac.vvp: rtl/gamrel_frac.sv rtl/sim/gamrel_frac_cosim.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s gamrel_frac_cosim -o $@ $^

$(BUILD)/rtl/gamrel_frac_synth.json: rtl/gamrel_frac.sv
	mkdir -p $(BUILD)/rtl
	yosys -q -l $(BUILD)/rtl/synth.log -p "read_verilog -sv $<; synth -top gamrel_frac; check -assert; write_json $@"

$(BUILD)/rtl/gamrel_logic.vvp: $(LOGIC_RTL) $(RESET_SVH)
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 $(RTL_FLAGS) -s gamrel_logic -o $@ $(LOGIC_RTL)

$(BUILD)/rtl/gamrel_logic_cosim.vvp: $(LOGIC_RTL) rtl/sim/gamrel_logic_cosim.sv $(RESET_SVH)
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 $(RTL_FLAGS) -s gamrel_logic_cosim -o $@ $(LOGIC_RTL) rtl/sim/gamrel_logic_cosim.sv

$(BUILD)/rtl/gamrel_logic_synth.json: $(LOGIC_RTL) $(RESET_SVH)
	mkdir -p $(BUILD)/rtl
	yosys -q -l $(BUILD)/rtl/logic_synth.log -p "read_verilog -sv $(RTL_FLAGS) $(LOGIC_RTL); synth -top gamrel_logic; check -assert; write_json $@"

# The drawn DTC (never committed); layout-plot redraws doc/plots/dtc_layout.png
$(BUILD)/gds/dtc.gds: layout/dtc.py
	$(PYTHON) layout/dtc.py --out $@

# Capacitance-only extraction of the drawn DTC (never committed), for the
# benches that run outside signoff. signoff writes it under build/ whatever BUILD is.
$(BUILD)/extracted/dtc.spice: $(BUILD)/gds/dtc.gds circuits/dtc.spice signoff/dtc.toml
	signoff extract signoff/dtc.toml dtc

layout-plot:
	$(PYTHON) layout/dtc.py --out $(BUILD)/gds/dtc.gds --png doc/plots/dtc_layout.png

# Reset localparams, generated from model/gamrel_model/registers.py
reset-table:
	PYTHONPATH=model:. $(PYTHON) -m gamrel.reset_table $(RESET_SVH)

# Plant parameters of the logic bench: the model bench's record at tt, through
# signoff so that the DTC is its extracted layout
plant-params: build
	signoff sim signoff/gamrel.toml model --corner tt --out $(BUILD)/sim_plant
	PYTHONPATH=model:. $(PYTHON) -m gamrel.plant_params $(BUILD)/sim_plant/spec/model/tt/model_params.json tests/cases/plant_params_tt.json

# Example parameters of the packaged model: the model bench's record at tt,
# through signoff so that the DTC is its extracted layout
model-params: build
	signoff sim signoff/gamrel.toml model --corner tt --out $(BUILD)/sim_model_params
	PYTHONPATH=model:. $(PYTHON) -m gamrel.model_params $(BUILD)/sim_model_params/spec/model/tt/model_params.json \
	    tests/cases/model_params_tt.json

# ------------------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------------------

# The model at the corner on the reset word's channel, 2.95 GHz
CHANNEL ?= 2.95e9

run: build
	$(PYTHON) benches/model.py --corner $(CORNER) --workdir $(BUILD)/model --plot
	$(PYTHON) model/examples/channel_report.py $(BUILD)/model/$(CORNER)/model_params.json --channel $(CHANNEL) \
	    --plot doc/plots/channel_$(CORNER).png

loop: build
	$(PYTHON) benches/loop.py --corner $(CORNER) --plot doc/plots/lock_$(CORNER).png

test: build
	$(PYTHON) -m pytest -q tests

logic: build
	$(PYTHON) benches/logic.py

signoff: build
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Design runs outside CI, whose results are recorded in doc/design_notes.rst
# ------------------------------------------------------------------------------

dr3: build
	$(PYTHON) benches/dr3.py --corner tt

loop-dev: build
	$(PYTHON) benches/dev/loop_behavioural.py --corner tt

tables:
	$(PYTHON) benches/sweeps/gmid.py
	$(PYTHON) benches/sweeps/delay.py

vco-plot:
	$(PYTHON) benches/vco.py --corner tt --plot doc/plots/vco_tuning_tt.png

divider:
	for corner in tt ss ff; do $(PYTHON) benches/divider.py --corner $$corner || exit 1; done

div-margin:
	$(PYTHON) benches/sweeps/div_margin.py

# The divider with the synth drive over process, supply, temperature and frequency
DIV_JOBS ?= 6

div-sweep:
	$(PYTHON) benches/sweeps/div_sweep.py --jobs $(DIV_JOBS)

dtc-edges: build
	$(PYTHON) benches/dtc_edges.py --timing refd --corner tt --corner ss --corner ff

dtc-edges-divider: build
	$(PYTHON) benches/dtc_edges.py --timing divider --corner tt --corner ss --corner ff

crossings: build
	$(PYTHON) benches/dtc_edges.py --timing refd --crossing all
	$(PYTHON) benches/sweeps/crossings.py

# Lock time over reset words, sampler offsets and window phases, from a model bench record
RECORD ?= $(BUILD)/sim_model_$(CORNER)/spec/model/$(CORNER)/model_params.json

lock-grid:
	$(PYTHON) benches/sweeps/lock_grid.py $(RECORD)

# Fractional spur of 171 channels calibrated from reset, from a model bench record
SPUR_JOBS ?= 6

spur-sweep:
	$(PYTHON) benches/sweeps/spur_sweep.py $(RECORD) --jobs $(SPUR_JOBS)

# Quick synthesis onto the slow Liberty and OpenSTA, worst path of each clock
timing:
	$(PYTHON) -m gamrel.timing --out $(BUILD)/timing

# Device area of every block from circuits/*.spice, no layout factor
area:
	PYTHONPATH=model:. $(PYTHON) -m gamrel.area

# Rewrites the area table and the unmet figures of doc/datasheet.rst
datasheet:
	PYTHONPATH=model:. $(PYTHON) -m gamrel.datasheet doc/datasheet.rst

clean:
	rm -rf $(BUILD)
