# canary-therm build

PYTHON ?= python3
IVERILOG ?= iverilog
SIGNOFF ?= signoff
RTL_BUILD := build/rtl
COSIM_SOURCES := rtl/canary_therm_correction.sv rtl/canary_therm_cosim.sv rtl/canary_therm_ctrl.sv
SYNTH_SOURCES := rtl/canary_therm_correction.sv rtl/canary_therm_ctrl.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layout implant layout_plots model_transfer model_mismatch datasheet_plots flow rtl ctrl_smoke synth correction gmid transfer headroom settling trim_step_off crossings mismatch supply_move sensitivity ripple_frequency power_on pytest signoff test convert clean

all: rtl synth layout

# Draw the analog blocks, and extract them with parallel fingers merged
LAYOUT_CELLS := core mirror_array startup comparator offset_trim
LAYOUT_SCRIPT_core := core_array
LAYOUT_SCRIPT_mirror_array := core_array
LAYOUT_SCRIPT_startup := startup
LAYOUT_SCRIPT_comparator := comparator
LAYOUT_SCRIPT_offset_trim := offset_trim

layout: $(foreach cell,$(LAYOUT_CELLS),build/merged/$(cell).spice)

.SECONDARY: $(foreach cell,$(LAYOUT_CELLS),build/gds/$(cell).gds)

.SECONDEXPANSION:
build/gds/%.gds: layout/$$(LAYOUT_SCRIPT_$$*).py layout/core_array.py
	mkdir -p build/gds
	$(PYTHON) layout/$(LAYOUT_SCRIPT_$*).py build/gds

build/merged/%.spice: build/gds/%.gds layout/extract.py spice/%.sp
	$(PYTHON) layout/extract.py build/gds build/merged $*

# Implant enclosure of diffusion and tap in every drawn block (psd.5a and nsd.5a), which the
# sign-off's KLayout DRC does not report
implant: $(foreach cell,$(LAYOUT_CELLS),build/gds/$(cell).gds)
	$(PYTHON) layout/implant_check.py build/gds $(LAYOUT_CELLS)

# Pictures of the drawn blocks for the docs (KLayout's Python)
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout_plots: $(foreach cell,$(LAYOUT_CELLS),build/gds/$(cell).gds)
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/core.gds core doc/core_layout.png 700
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/mirror_array.gds mirror_array doc/mirror_array_layout.png 900
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/startup.gds startup doc/startup_layout.png 500
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/comparator.gds comparator doc/comparator_layout.png 700
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/offset_trim.gds offset_trim doc/offset_trim_layout.png 700

rtl: $(RTL_BUILD)/canary_therm_cosim.vvp $(RTL_BUILD)/canary_therm_cosim_settled.vvp $(RTL_BUILD)/canary_therm_model_run.vvp

# The real-number model, one conversion a run, for the sweep's model_error_lsb and the records
MODEL_SOURCES := rtl/canary_therm_correction.sv rtl/canary_therm_ctrl.sv model/canary_therm_model.sv model/canary_therm_model_run.sv

$(RTL_BUILD)/canary_therm_model_run.vvp: $(MODEL_SOURCES)
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s canary_therm_model_run -o $@ $(MODEL_SOURCES)

# Compile the logic for d_cosim
$(RTL_BUILD)/canary_therm_cosim.vvp: $(COSIM_SOURCES)
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s canary_therm_cosim -o $@ $(COSIM_SOURCES)

# Bench-only logic with a two-cycle settle phase and the power-down held off, for the comparator
# bench, the sweep, the supply and the ripple, which start from the operating point and have no
# restart to wait for
$(RTL_BUILD)/canary_therm_cosim_settled.vvp: $(COSIM_SOURCES)
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s canary_therm_cosim -Pcanary_therm_cosim.SETTLE_CYCLES=2 -Pcanary_therm_cosim.HOLD_POWER=1 -o $@ $(COSIM_SOURCES)

# The logic with its trim moved one step after the search, for trim_step_off
STEP_SOURCES := $(COSIM_SOURCES) benches/canary_therm_cosim_step.sv

STEP_up := 1
STEP_down := -1

$(RTL_BUILD)/canary_therm_cosim_step_%.vvp: $(STEP_SOURCES)
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s canary_therm_cosim_step -Pcanary_therm_cosim_step.STEP=$(STEP_$*) -o $@ $(STEP_SOURCES)

# Run the logic wrapper against a comparator stand-in at tt and 1.8 V
# The stand-in's pattern fixes every raw code, array trial and timing, so a
# figure that differs means a bit or a node of the wrapper is out of order.
SMOKE := build/ctrl_smoke
SMOKE_FIGURES := raw_error=0 code_error=0 array_error=0 trim_error=0 valid=1 reset_error=0 \
                 complement_error=0 power_down_error=0 conversion_clocks=18 first_code_clocks=106

ctrl_smoke: $(RTL_BUILD)/canary_therm_cosim.vvp
	rm -rf $(SMOKE)
	mkdir -p $(SMOKE)
	sed 's|$$ROOT|$(CURDIR)|g' spice/canary_therm_ctrl.sp > $(SMOKE)/canary_therm_ctrl.sp
	{ head -n 1 benches/ctrl_smoke.sp; \
	  $(PYTHON) -c 'from scripts.kit import model_header, standard_cells; print(*model_header("tt"), ".temp 27", ".param vdd=1.8", f".include {standard_cells()}", sep="\n")'; \
	  sed -e 1d -e 's|$$ROOT/spice/canary_therm_ctrl.sp|canary_therm_ctrl.sp|' -e 's|$$ROOT|$(CURDIR)|g' benches/ctrl_smoke.sp; \
	} > $(SMOKE)/run.sp
	cd $(SMOKE) && ngspice -b run.sp > run.log 2>&1
	@for figure in $(SMOKE_FIGURES); do \
	  grep -qx "$${figure%%=*} = $${figure#*=}" $(SMOKE)/run.log || \
	    { echo "ctrl_smoke: $${figure%%=*} is not $${figure#*=}, see $(SMOKE)/run.log"; exit 1; }; \
	done
	@echo "ctrl_smoke: every figure as expected"

# Check that the logic synthesises
synth: $(RTL_BUILD)/canary_therm_ctrl.synth.v

$(RTL_BUILD)/canary_therm_ctrl.synth.v: $(SYNTH_SOURCES)
	mkdir -p $(RTL_BUILD)
	yosys -q -p "read_slang $(SYNTH_SOURCES); synth -top canary_therm_ctrl; write_verilog $@" > $(RTL_BUILD)/synth.log

# Fixed correction from the typical transfer
correction:
	$(PYTHON) scripts/correction.py

# Device tables and the core's transfer sweep
gmid:
	$(PYTHON) scripts/gmid_tables.py

transfer:
	$(PYTHON) scripts/transfer_study.py
	$(PYTHON) scripts/transfer_sweep.py

# Headroom at ss, -20 C, 1.595 V and settling of single array steps at ss, -20 C
headroom:
	$(PYTHON) scripts/headroom.py

settling:
	$(PYTHON) scripts/settling.py

# Thirty fixed-seed mismatch samples of the core, array and outputs at tt and eight temperatures
mismatch:
	$(PYTHON) scripts/mismatch.py

# Crossing move over the supply range at both temperature ends, on the merged extraction
supply_move: layout
	$(PYTHON) scripts/supply_move.py

# One-sigma gate shift of every core transistor, read at -20 and 100 C after the trim
sensitivity:
	$(PYTHON) scripts/sensitivity.py

# The ripple bench at 3 and 27 MHz at tt, on the merged extraction
ripple_frequency: rtl layout
	$(PYTHON) scripts/ripple_frequency.py

# Power-on with en high from the start, at tt, on the drawn blocks
power_on: rtl layout
	$(PYTHON) scripts/power_on.py

# Records on the real-number model, fitted at tt, ss and ff from block simulations
model_transfer: rtl layout
	$(PYTHON) scripts/model_records.py transfer

model_mismatch: rtl layout
	$(PYTHON) scripts/model_records.py mismatch

# Datasheet curves from the model's transfer records and the last whole sign-off run
datasheet_plots:
	$(PYTHON) scripts/datasheet_plots.py

# The logic through the kit's stock OpenROAD flow, timed at its slow and fast corners
flow:
	$(PYTHON) flow/run_flow.py

# Each block's shortest bench at the crossings outside CI
crossings: rtl
	$(PYTHON) scripts/crossings.py

# Convert near 27 C with the trim forced one step off, at tt (1.8 V), ss (1.62 V) and ff (1.98 V)
trim_step_off: rtl $(RTL_BUILD)/canary_therm_cosim_step_up.vvp $(RTL_BUILD)/canary_therm_cosim_step_down.vvp
	$(PYTHON) scripts/trim_step_off.py --corner tt
	$(PYTHON) scripts/trim_step_off.py --corner ss
	$(PYTHON) scripts/trim_step_off.py --corner ff

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Sign-off of every configuration, then the open items
# Four jobs at a time: with eight on eight cores the simulations slowed one another, and a
# conversion at tt ran for 135 s within the run against 48 s alone
SIGNOFF_JOBS ?= 4

signoff: rtl layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: all implant pytest signoff

# One conversion at the typical corner
convert: rtl
	$(SIGNOFF) sim signoff/canary_therm.toml convert --corner tt

clean:
	rm -rf build
