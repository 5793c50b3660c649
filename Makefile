CONFIG := signoff/modulator.toml
CORNER ?= typical

.PHONY: all cosim tables test density signoff sim sweeps dc_sweep edges crossings clean

all: cosim tables

# BUILD
cosim:
	tools/build_cosim.sh build/cosim

tables:
	python3 tools/gmid.py --out tables/gmid

# TESTS
test: cosim
	python3 tests/run.py

# SIMULATION
density: cosim
	signoff sim $(CONFIG) density_150mv --corner $(CORNER)

sim: cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: cosim
	signoff run $(CONFIG)

# RUNS OUTSIDE CI
# Each is made once per design change and its results are copied into doc/design_notes.rst.
RUNS := benches/outside_ci.toml
JOBS ?= 8
DC_INPUTS := 0.025,0.05,0.075,0.1,0.125,0.15,0.175,0.2,0.225,0.25,0.275

sweeps: dc_sweep edges crossings

dc_sweep: cosim
	signoff sim $(RUNS) density_dc --corner typical --at u=$(DC_INPUTS) -j $(JOBS) --out build/runs/dc_typical
	signoff sim $(RUNS) density_dc --corner cold --at u=$(DC_INPUTS) -j $(JOBS) --out build/runs/dc_cold

edges: cosim
	signoff sim $(RUNS) density_dc --corner cold --at u=0.015,0.285 -j $(JOBS) --out build/runs/edges_cold
	signoff sim $(RUNS) density_dc --corner fast_hot --at u=0.015,0.285 -j $(JOBS) --out build/runs/edges_fast_hot
	signoff sim $(RUNS) overload --corner cold -j $(JOBS) --out build/runs/overload_cold
	signoff sim $(RUNS) overload --corner fast_hot -j $(JOBS) --out build/runs/overload_fast_hot

crossings: cosim
	for corner in fast_hot slow_passives_fast fast_passives_slow; do \
	    signoff sim $(RUNS) density_dc --corner $$corner --at u=0.075,0.15 -j $(JOBS) --out build/runs/crossing_$$corner || exit 1; \
	done
	mkdir -p build/runs
	signoff sim $(RUNS) calibration --corner fast --out build/runs/calibrate_fast > build/runs/calibrate_fast.txt; \
	status=$$?; cat build/runs/calibrate_fast.txt; exit $$status
	code=$$(sed -n 's/.*calibrated_code=\([0-9]*\).*/\1/p' build/runs/calibrate_fast.txt | head -1); \
	test -n "$$code" || { echo "no calibrated code from the fast calibration" >&2; exit 1; }; \
	signoff sim $(RUNS) density_fixed_code --corner slow --at u=0.075,0.15 --at code=$$code -j $(JOBS) --out build/runs/fast_code_at_slow

clean:
	rm -rf build
