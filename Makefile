CONFIG := signoff/modulator.toml
CORNER ?= typical

.PHONY: all cosim tables test density signoff sim clean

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

clean:
	rm -rf build
