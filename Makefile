# rastergray: build, tests and sign-off.
#   make sim     the main job: a two-way DC sweep of the whole converter at typical, after trim;
#                Gray codes and DNL printed, PNG of the transfer in build/sim/
#   make check   build (the gm/ID tables), tests, then signoff run on each configuration
#   make mismatch100, make crossings   longer runs outside CI, recorded in doc/
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables test sim signoff check clean mismatch100 crossings

all: tables

tables:
	$(PYTHON) -m rastergray.tables --out build/tables

test:
	$(PYTHON) -m pytest -q tests

sim:
	$(PYTHON) -m rastergray.sim --corner tt --out build/sim

# Every configuration, whole; the last line of each run is its verdict.
signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

check: tables test signoff

# Outside CI (results recorded in doc/): the ramp on 100 fixed-seed mismatch samples at ss_cold
# (R7), and each block's shortest bench at the corners and the crossings.
mismatch100:
	$(PYTHON) -m rastergray.mc --corner ss_cold --samples 100

crossings:
	$(PYTHON) -m rastergray.crossings

clean:
	rm -rf build
