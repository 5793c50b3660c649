CONFIG := signoff/modulator.toml
CORNER ?= typical
comma := ,

.PHONY: all cosim logic tables calibrated_codes test density signoff sim sweeps dc_sweep edges crossings clean flow

all: cosim logic tables

# BUILD
cosim:
	tools/build_cosim.sh build/cosim

tables:
	python3 tools/gmid.py --out tables/gmid

# The power bench simulates the logic as the stock flow routes it, on the kit's cells.
LOGIC_SOURCES := $(wildcard rtl/*.sv) $(wildcard flow/*) tools/build_logic.sh tools/logic_netlist.py

logic: build/logic/calibration_logic.sp

build/logic/calibration_logic.sp: $(LOGIC_SOURCES)
	tools/build_logic.sh build/logic

# Rewrite the codes that the benches without the calibration take, after a change that moves it.
# CI fails when the calibration bench of its sign-off ends at another code.
calibrated_codes: cosim layout
	python3 tools/calibrated_codes.py write

# DIGITAL FLOW
flow:
	python3 flow/run.py build/flow

# TESTS
test: cosim
	python3 tests/run.py

# SIMULATION
density: cosim layout
	signoff sim $(CONFIG) density_150mv --corner $(CORNER)

sim: cosim layout logic
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: cosim layout logic
	signoff run $(CONFIG)

# RUNS OUTSIDE CI
# Each is made once per design change and its results are copied into doc/design_notes.rst. Every
# run is made even when an earlier one fails; the target fails at the end if any did, and each
# run's printout is kept in build/runs/NAME.txt.
RUNS := benches/outside_ci.toml
JOBS ?= 8
DC_INPUTS := 0.025,0.05,0.075,0.1,0.125,0.15,0.175,0.2,0.225,0.25,0.275
run = signoff sim $(RUNS) $(1) --samples 0 --out build/runs/$(2) -j $(JOBS) > build/runs/$(2).txt 2>&1; \
      status=$$?; cat build/runs/$(2).txt; test $$status -eq 0 || failed="$$failed $(2)"

sweeps: dc_sweep edges crossings

dc_sweep: cosim
	@mkdir -p build/runs; failed=""; \
	$(call run,density_dc --corner typical --at u=$(DC_INPUTS),dc_typical); \
	$(call run,density_dc --corner cold --at u=$(DC_INPUTS),dc_cold); \
	test -z "$$failed" || { echo "failed:$$failed" >&2; exit 1; }

edges: cosim
	@mkdir -p build/runs; failed=""; \
	$(call run,density_dc --corner cold --at u=0.015$(comma)0.285,edges_cold); \
	$(call run,density_dc --corner fast_hot --at u=0.015$(comma)0.285,edges_fast_hot); \
	$(call run,overload --corner cold,overload_cold); \
	$(call run,overload --corner fast_hot,overload_fast_hot); \
	test -z "$$failed" || { echo "failed:$$failed" >&2; exit 1; }

crossings: cosim
	@mkdir -p build/runs; failed=""; \
	for corner in fast_hot slow_passives_fast fast_passives_slow; do \
	    $(call run,density_dc --corner $$corner --at u=0.075$(comma)0.15,crossing_$$corner); \
	done; \
	$(call run,calibration --corner fast,calibrate_fast); \
	code=$$(sed -n 's/.*final_code=\([0-9]*\).*/\1/p' build/runs/calibrate_fast.txt | head -1); \
	if test -n "$$code"; then \
	    $(call run,density_fixed_code --corner slow --at u=0.075$(comma)0.15 --at code=$$code,fast_code_at_slow); \
	else echo "no final code in the fast calibration" >&2; failed="$$failed fast_code_at_slow"; fi; \
	test -z "$$failed" || { echo "failed:$$failed" >&2; exit 1; }

clean:
	rm -rf build

# LAYOUT
.PHONY: layout
layout:
	rm -rf build/layout
	python3 layout/integrators.py --out build/layout
	python3 layout/extract.py --out build/layout

# MODEL RECORDS OUTSIDE CI
# PARAMETERS is a model_parameters.json left by a run of the model bench.
PARAMETERS ?= build/signoff/modulator.sim.model/spec/model/typical/model_parameters.json
.PHONY: model_sweeps
model_sweeps:
	@mkdir -p build/runs
	python3 tools/model_sweeps.py $(PARAMETERS) --plots doc --out build/runs/model_sweeps.txt
