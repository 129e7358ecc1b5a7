# alsrep: make runs the typical macro bench, make check is what CI runs

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/alsrep.toml

# The macro, flag and whole-array column runs peak at 2.9 GiB and the single leak run at
# 4.5 GiB, so parallel runs are bounded by memory at 3.2 GiB a run as well as by the cores
# that this process may use.
JOBS ?= $(shell $(PYTHON) -c "import os; gb = os.sysconf('SC_PAGE_SIZE') * os.sysconf('SC_PHYS_PAGES') / 2**30; print(max(1, min(len(os.sched_getaffinity(0)), int(gb // 3.2))))")

GENERATED := benches/preset.inc benches/leak_preset.inc benches/wlen_save.inc benches/wlen_plan.inc spice/alsrep_array.spice spice/alsrep_column.spice spice/alsrep_replica_column.spice

.PHONY: all generated layout layout_plot macro reset logic plot plots code_sweep_plot split_plot butterfly_plot check test signoff flow replica_start column_against_macro pilot code_sweep bitline_cap crossings energy_breakdown bitline_load replica_flip raw_compare read_path model_check model_corners model_calibration model_flag model_sweep clean

all: macro

include benches/cosim.mk

# typed netlists and includes, committed beside their scripts
generated:
	$(PYTHON) spice/make_array.py
	$(PYTHON) benches/make_preset.py
	$(PYTHON) benches/make_wlen.py
	git diff --exit-code -- $(GENERATED)

# the drawn array, into build/layout
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/alsrep_array.tcl

# plot targets stop here, with the install line, when an import is missing
require = @for module in $(2); do $(1) -c "import $$module" 2>/dev/null || { echo "make $@: $(1) cannot import $$module, install it with $(1) -m pip install $$module" >&2; exit 1; }; done

# doc/array_layout.png, with the klayout module of the flow's python
PYTHON_EXE ?= python3
layout_plot: layout
	$(call require,$(PYTHON_EXE),klayout)
	$(PYTHON_EXE) doc/plot_layout.py build/layout/alsrep_array.gds doc/array_layout.png

macro: cosim
	$(SIGNOFF) sim $(CONFIG) macro --corner tt

# reset test of alsrep_cal in Icarus, the logic_reset row alone
reset:
	$(SIGNOFF) sim $(CONFIG) reset --corner tt --out build/reset

# the search of alsrep_cal around the model in Icarus, the logic_bench row alone
logic:
	$(SIGNOFF) sim $(CONFIG) logic --corner tt --out build/logic

# spicelib's reading of every raw file of a sign-off run against a direct read of the binary data
RAW_RUN ?= build/signoff
raw_compare:
	PYTHONPATH=. $(PYTHON) doc/compare_raw.py $(RAW_RUN)

# doc/read_tt.png from the typical macro run of make, or from READ_RUN
READ_RUN ?= build/signoff/alsrep.sim.macro/spec/macro/tt

plot:
	$(call require,$(PYTHON),numpy matplotlib spicelib)
	PYTHONPATH=. $(PYTHON) doc/plot_read.py $(READ_RUN) doc/read_tt.png

plots: plot code_sweep_plot split_plot butterfly_plot

# doc/code_sweep.png from the recorded table, or from the run folders of make code_sweep in SWEEP_RUNS
SWEEP_RUNS ?=

code_sweep_plot:
	$(call require,$(PYTHON),numpy matplotlib)
	PYTHONPATH=. $(PYTHON) doc/plot_code_sweep.py doc/code_sweep.png $(SWEEP_RUNS)

# doc/split_ss_cold.png from the split_mismatch samples of a sign-off or sim run
SPLIT_VALUES ?= build/signoff/alsrep/spec/values.csv

split_plot:
	$(call require,$(PYTHON),matplotlib)
	$(PYTHON) doc/plot_split.py $(SPLIT_VALUES) doc/split_ss_cold.png

# doc/butterfly_sf_hot.png from one snm run at sf_hot
build/snm_sf_hot/spec/snm/sf_hot/snm_curves.txt:
	$(SIGNOFF) sim $(CONFIG) snm --corner sf_hot --out build/snm_sf_hot

butterfly_plot: build/snm_sf_hot/spec/snm/sf_hot/snm_curves.txt
	$(call require,$(PYTHON),numpy matplotlib)
	PYTHONPATH=. $(PYTHON) doc/plot_butterfly.py build/snm_sf_hot/spec/snm/sf_hot doc/butterfly_sf_hot.png

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# The array configuration runs beside the macro's in one job slot of its own, so that its
# runs fill the time that the long macro runs leave. Its log is printed when both are done.
ARRAY_JOBS ?= 1
MACRO_JOBS = $(shell echo $$(( $(JOBS) > $(ARRAY_JOBS) ? $(JOBS) - $(ARRAY_JOBS) : 1 )))

signoff: cosim layout
	@mkdir -p build
	$(SIGNOFF) run -j $(ARRAY_JOBS) signoff/alsrep_array.toml > build/signoff_array.log 2>&1 & \
	$(SIGNOFF) run -j $(MACRO_JOBS) $(CONFIG) 2>&1 | tee build/signoff.log; \
	wait
	@cat build/signoff_array.log
	@echo "pending items (signoff/pending):"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -Eq "SIGNOFF (PASS|OPEN)"
	@tail -n 1 build/signoff_array.log | grep -Eq "SIGNOFF (PASS|OPEN)"

# the calibration logic routed by the stock OpenROAD flow, into build/flow
flow:
	flow/run.sh build/flow

# recorded runs outside CI, results kept in doc/recorded_runs.rst

# the switched replica cells start at 1 in every bench; this runs them from 0 as well
replica_start: cosim
	$(SIGNOFF) sim $(CONFIG) macro --corner tt --at replica_start=0 --at period_ns=10 --out build/replica_start_0 | tee build/replica_start_0.log
	$(SIGNOFF) sim $(CONFIG) macro --corner tt --at replica_start=1 --at period_ns=10 --out build/replica_start_1 | tee build/replica_start_1.log

# column bench against the macro bench, typical and without mismatch
column_against_macro: cosim
	$(SIGNOFF) sim $(CONFIG) column --corner tt --samples 0 --out build/column_tt | tee build/column_tt.log
	$(SIGNOFF) sim $(CONFIG) macro --corner tt --out build/macro_tt | tee build/macro_tt.log

# 20 ns of the macro deck at ss_cold, for the cycle counts and CPU budget
pilot: cosim
	-$(SIGNOFF) sim $(CONFIG) macro --corner ss_cold --at cycles=2 --out build/pilot | tee build/pilot.log

# where a read's time goes after SAE, and the bitline overshoot: one read bench at ss_cold
read_path: layout
	$(SIGNOFF) sim benches/code_sweep.toml read --corner ss_cold --at code=6 --out build/read_path_ss_cold | tee build/read_path_ss_cold.log
	PYTHONPATH=. $(PYTHON) doc/read_path.py build/read_path_ss_cold/spec/read/ss_cold_code_6.0

# bitline 15 against the replica bitline on the extracted array, small signal
bitline_cap: layout
	$(SIGNOFF) sim benches/bitline_cap.toml bitline_cap --corner tt --out build/bitline_cap | tee build/bitline_cap.log

# one read deck at each replica code, slow and fast, through benches/code_sweep.toml
SWEEP_CODES := 0,1,2,3,4,5,6,7

code_sweep:
	@mkdir -p build
	$(SIGNOFF) sim benches/code_sweep.toml read --corner ss_cold --at code=$(SWEEP_CODES) -j 2 --out build/code_sweep_ss_cold | tee build/code_sweep_ss_cold.log
	$(SIGNOFF) sim benches/code_sweep.toml read --corner ff_hot --at code=$(SWEEP_CODES) -j 2 --out build/code_sweep_ff_hot | tee build/code_sweep_ff_hot.log
	$(PYTHON) -m alsrep.sweep build/code_sweep_ss_cold build/code_sweep_ff_hot

# each block's shortest bench at the corner crossings of benches/crossings.toml
CROSSINGS := ss_hot,ff_cold,ff_low_hot,tt_low,tt_high
RC_CROSSINGS := ss_rc_low,ff_rc_high

# period_ns=10 keeps the 200 MHz stretch row, specified at tt alone, out of the macro runs.
# The wire estimates are plain capacitors that no res or cap setting moves, so the rc
# crossings run only the short block benches, beside ss_cold and ff_hot for comparison.
crossings: cosim
	@mkdir -p build/crossings
	-$(SIGNOFF) sim benches/crossings.toml macro --corner $(CROSSINGS) --at period_ns=10 -j 2 --out build/crossings/macro | tee build/crossings/macro.log
	-$(SIGNOFF) sim benches/crossings.toml flag --corner $(CROSSINGS) -j 2 --out build/crossings/flag | tee build/crossings/flag.log
	-$(SIGNOFF) sim benches/crossings.toml wlen snm offset leak --corner $(CROSSINGS),$(RC_CROSSINGS) -j 2 --out build/crossings/blocks | tee build/crossings/blocks.log
	-$(SIGNOFF) sim benches/crossings.toml wlen snm offset leak --corner ss_cold,ff_hot -j 2 --out build/crossings/locked | tee build/crossings/locked.log

# read energy of each block group, core alone at code 6, typical, through benches/energy.toml
energy_breakdown:
	@mkdir -p build
	$(SIGNOFF) sim benches/energy.toml energy --corner tt --at pattern=0 -j 2 --out build/energy_breakdown | tee build/energy_breakdown.log

# bitline and replica bitline capacitance, typical
bitline_load:
	@mkdir -p build
	$(SIGNOFF) sim benches/energy.toml load --corner tt --out build/bitline_load | tee build/bitline_load.log

# the dummy driver writing the eight switched replica cells at once, at every corner
replica_flip:
	@mkdir -p build
	$(SIGNOFF) sim benches/energy.toml replica_flip --corner tt,ss_cold,ff_hot,sf_hot,fs_cold --out build/replica_flip | tee build/replica_flip.log

# the model and its self-check in Icarus, from hand-entered typical parameters
model_check:
	@mkdir -p build/model
	$(IVERILOG) -g2012 -Wall -s alsrep_model_tb -o build/model/model_tb.vvp model/alsrep_model_tb.sv model/alsrep_model.sv rtl/alsrep_cal.sv
	vvp -n build/model/model_tb.vvp +params=model/typical.params

# the model bench at every corner, agreement with one core read each
MODEL_CORNERS := tt,ss_cold,ff_hot,sf_hot,fs_cold

model_corners: layout
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNERS) -j 2 --out build/model_corners | tee build/model_corners.log

# the model's search alone at every corner, from the block decks of that corner
model_calibration: layout
	@mkdir -p build
	$(SIGNOFF) sim benches/model.toml model_calibration --corner $(MODEL_CORNERS) -j 2 --out build/model_calibration | tee build/model_calibration.log

# the model's flag against the circuit's on every read of the flag bench, at every corner
GUARD_RUN := build/model_flag

model_flag: cosim layout
	@mkdir -p $(GUARD_RUN)
	$(SIGNOFF) sim $(CONFIG) flag --corner $(MODEL_CORNERS) -j 2 --out $(GUARD_RUN)/flag | tee $(GUARD_RUN)/flag.log
	$(SIGNOFF) sim benches/model.toml model_calibration --corner $(MODEL_CORNERS) -j 2 --out $(GUARD_RUN)/model | tee $(GUARD_RUN)/model.log
	@status=0; for corner in $(SWEEP_CORNERS); do \
		echo "$$corner:"; \
		$(PYTHON) -m alsrep.guard $(GUARD_RUN)/flag/spec/flag/$$corner/flag.raw $(GUARD_RUN)/model/spec/model_calibration/$$corner/command.log || status=1; \
	done; exit $$status

# the model alone at every code, with the parameter files of the five corners in model/corners
SWEEP_CORNERS := tt ss_cold ff_hot sf_hot fs_cold

model_sweep:
	@mkdir -p build/model_sweep
	$(IVERILOG) -g2012 -Wall -s alsrep_model_sweep_tb -o build/model_sweep/sweep_tb.vvp model/alsrep_model_sweep_tb.sv model/alsrep_model.sv
	@echo "corner code access_ns sae_ns split_mv data flag" > build/model_sweep.log
	@status=0; for corner in $(SWEEP_CORNERS); do \
		vvp -n build/model_sweep/sweep_tb.vvp +params=model/corners/$$corner.params > build/model_sweep/$$corner.log || status=1; \
		grep -q '^errors = 0$$' build/model_sweep/$$corner.log || { echo "model_sweep: errors at $$corner, see build/model_sweep/$$corner.log" >&2; status=1; }; \
		awk -v corner=$$corner '$$1 ~ /^[0-7]$$/ { print corner, $$0 }' build/model_sweep/$$corner.log >> build/model_sweep.log; \
	done; column -t build/model_sweep.log; exit $$status

clean:
	rm -rf build
