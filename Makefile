PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
export TMPDIR ?= /tmp

CELL_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CELL_LIB := $(CELL_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(CELL_DIR)/spice/sky130_fd_sc_hd.spice
DONT_USE := -dont_use *lpflow* -dont_use *probe* -dont_use *_0

CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all logic tables test signoff check pump clean

all: logic

logic: build/logic/pump_ctrl.spice

build/logic/pump_ctrl.json: rtl/pump_ctrl.sv Makefile
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_liberty -lib $(CELL_LIB); read_verilog -sv $<; synth -top pump_ctrl -flatten; \
	  dfflibmap $(DONT_USE) -liberty $(CELL_LIB); abc $(DONT_USE) -liberty $(CELL_LIB); opt_clean; \
	  check -assert; stat -liberty $(CELL_LIB); write_verilog -noattr build/logic/pump_ctrl.v; write_json $@"

build/logic/pump_ctrl.spice: build/logic/pump_ctrl.json flow/logic_spice.py
	$(PYTHON) flow/logic_spice.py $< $(CELL_SPICE) --top pump_ctrl -o $@

LAYOUT_GDS := build/gds/pump_core.gds
LAYOUT_PLOT := doc/pump_core_layout.png

.PHONY: gds folded plots
gds:
	$(PYTHON) layout/pump_core.py -o $(LAYOUT_GDS)

# the committed picture of the layout
plots:
	$(PYTHON) layout/pump_core.py -o $(LAYOUT_GDS) --plot $(LAYOUT_PLOT)

# pump_core as Magic extracts it, with its parallel fingers folded
FOLDED := build/folded/pump_core.spice

folded: gds
	signoff extract signoff/pump_core.toml pump_core
	$(PYTHON) flow/fold_extracted.py build/extracted/pump_core.spice -o $(FOLDED)

# outside CI: the blocks' shortest benches and both function benches at the
# crossings of the specification's ranges, and a power-up from zero supply
CROSSINGS := ss_high_supply,ff_low_supply,tt_passives_high,tt_passives_low

.PHONY: crossings cold rearm tight
crossings: logic folded
	signoff sim crossings/patina_pump_crossings.toml bias_start ota_ac ov_trip divider_dc func_high func_low \
	  --corner $(CROSSINGS) -j 8 --out build/crossings/patina_pump
	signoff sim crossings/pump_core_crossings.toml pump_core_kick --corner $(CROSSINGS) --out build/crossings/pump_core

cold: logic folded
	signoff sim crossings/patina_pump_crossings.toml startup_cold --corner slow --out build/cold

# outside CI: the whole pump from a zero-current bias with EN high, and through a supply dip
rearm: logic folded
	signoff sim crossings/patina_pump_crossings.toml startup_zero startup_dip --corner slow -j 2 --out build/rearm

# outside CI: the trim bench at reltol 1e-4 at the slow corner
tight: logic folded
	signoff sim crossings/patina_pump_crossings.toml trim_tight --corner slow -j 4 --out build/tight

# datasheet curves at tt from one run each of func_high, load_step, startup and the model,
# and the efficiency plot from the table that make efficiency writes
CURVES := build/curves
EFFICIENCY_HIGH := 20u,50u,100u,150u,200u
EFFICIENCY_LOW := 2.5u,5u,10u,20u,25u

.PHONY: curves efficiency matplotlib

matplotlib:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib

# rows listed in signoff/pending can miss at tt (the start-up's device stress), so the exit
# status of signoff sim is not used; curves.py needs each run's waveform and printed figures
curves: logic folded matplotlib
	-signoff sim signoff/patina_pump.toml func_high --corner tt --out $(CURVES)/func_high
	-signoff sim signoff/patina_pump.toml load_step --corner tt --out $(CURVES)/load_step
	-signoff sim signoff/patina_pump.toml startup --corner tt --out $(CURVES)/startup
	-signoff sim signoff/patina_pump.toml model --corner tt --out $(CURVES)/model
	$(PYTHON) doc/curves.py plot --ripple $(CURVES)/func_high --step $(CURVES)/load_step \
	  --startup $(CURVES)/startup --model $(CURVES)/model --efficiency doc/efficiency.csv -o doc

# outside CI: efficiency against load in both ranges at tt
# Light loads miss rows that are set at full load (backward charge) and start from presets
# fitted at full load, so the exit status of signoff sim is not used. curves.py marks a point
# whose window drifts as unsettled and fails on one that did not run. post.py's efficiency_pct
# assumes the full load, so curves.py takes it again at the run's own load.
efficiency: logic folded
	-signoff sim signoff/patina_pump.toml func_high --corner tt --at load=$(EFFICIENCY_HIGH) -j 2 \
	  --out $(CURVES)/efficiency_high
	-signoff sim signoff/patina_pump.toml func_low --corner tt --at load=$(EFFICIENCY_LOW) -j 2 \
	  --out $(CURVES)/efficiency_low
	$(PYTHON) doc/curves.py sweep --high $(CURVES)/efficiency_high=$(EFFICIENCY_HIGH) \
	  --low $(CURVES)/efficiency_low=$(EFFICIENCY_LOW) -o doc/efficiency.csv

tables:
	$(PYTHON) model/sizing_tables.py -o build/tables

test: logic
	$(PYTHON) -m pytest -q tests

# whole pump, typical corner, both ranges
pump: logic
	signoff sim signoff/patina_pump.toml func_high --corner tt
	signoff sim signoff/patina_pump.toml func_low --corner tt

signoff: logic folded
	cat signoff/pending
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

clean:
	rm -rf build
