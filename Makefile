# rastergray: build, tests and sign-off.
#   make sim     the main job: a two-way DC sweep of the whole converter at typical, after trim;
#                Gray codes and DNL printed, PNG of the transfer in build/sim/
#   make layout  the bit cell's GDS (layout/rg_bitcell.py), its extraction by signoff (Magic) and the
#                same netlist with parallel fingers merged (layout/merge.py), for the converter's benches
#   make model   the converter's Verilog-A model compiled by OpenVAF (build/model/rastergray.osdi)
#   make check   build (the gm/ID tables, the layout, the model), tests, the own layout rules, then signoff run on
#                each configuration
#   make mismatch100, make modelyield200, make crossings   longer runs outside CI, recorded in doc/
#   make venv    the project's Python environment (build/venv, from requirements.txt): every target
#                and signoff's command benches run the project's Python from it
VENV := build/venv
PYTHON ?= $(VENV)/bin/python
PYEXE ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv tables gds layout layout-png test sim signoff check clean mismatch100 modelyield200 crossings rules tramp steplow trimcurve nodetable plots model staircase-halving brk

all: tables layout model

# The virtual environment, made with the first python3 on PATH (3.11 or newer: tomllib).
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

tables: venv
	$(PYTHON) -m rastergray.tables --out build/tables

test: venv
	$(PYTHON) -m pytest -q tests

sim: layout
	$(PYTHON) -m rastergray.sim --corner tt --out build/sim

# Every configuration, whole, each to its end; the last line of each run is its verdict, and the
# target fails when any run failed.
signoff:
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; exit $$rc

check: tables layout model test rules signoff

gds: venv
	$(PYTHON) layout/rg_bitcell.py build/gds/rg_bitcell.gds

layout: gds
	signoff extract signoff/rg_bitcell.toml rg_bitcell
	$(PYTHON) layout/merge.py build/extracted/rg_bitcell.spice build/extracted/rg_bitcell_merged.spice

# The layout's picture in doc/ (committed; remade by hand after a layout change).
layout-png: gds
	$(PYEXE) layout/png.py build/gds/rg_bitcell.gds doc/rg_bitcell_layout.png 1400

# LU.b and the wide-line spaces on the bit cell's layout (layout/rules.py, KLayout's Python module).
rules: gds
	$(PYEXE) layout/rules.py build/gds/rg_bitcell.gds

# Outside CI (results recorded in doc/): the ramp on 100 fixed-seed mismatch samples at ss_cold
# (R7), the model's 200-sample yield estimate, and each block's shortest bench at the corners and
# the crossings.
mismatch100: layout
	$(PYTHON) -m rastergray.mc --corner ss_cold --samples 100

# The yield estimate through the model: the bench model on 200 fixed-seed samples at ss_cold, each
# sample's block benches on its own transistors filling the model (rastergray/mc.py), and the
# per-copy probability of a missing code from each code width's mean and sigma over the samples.
modelyield200: layout model
	$(PYTHON) -m rastergray.mc --bench model --corner ss_cold --samples 200 --jobs $(or $(JOBS),4)

crossings:
	$(PYTHON) -m rastergray.crossings

# Records outside CI, on the extracted cell (results in doc/records.md): the transient ramp and its
# rate-halving run (R1), the step from 10 uA at the word below the chosen one (R4), T63 against
# the trim word (the datasheet's plot), and the datasheet's plots from the last signoff run.
tramp: layout
	$(PYTHON) -m rastergray.records tramp

steplow: layout
	@rc=0; for c in tt ss_cold ss_hot ff_hot; do $(PYTHON) -m rastergray.records steplow --corner $$c || rc=1; done; exit $$rc

# R1's test for the transient staircase: every transition read by a forced window at the full and
# at the halved hold, at tt and ss_hot (four runs at once), then compared (results in doc/records.md).
staircase-halving: layout
	@rc=0; for c in tt ss_hot; do for h in full half; do \
	  $(PYTHON) -m rastergray.records halving --corner $$c --hold $$h > build/halving_$${c}_$${h}.log 2>&1 & \
	done; done; wait; \
	for c in tt ss_hot; do $(PYTHON) -m rastergray.records halvingcmp --corner $$c || rc=1; done; exit $$rc

trimcurve: layout
	$(PYTHON) -m rastergray.trimcurve

# The bit cell's node table at ss_cold and ss_hot and the chain's settling estimate (architecture,
# Speed): build/nodetable/nodetable.md and the header's comment lines
# ip/rg_bitcell_brk.spice (generated, committed): the bit cell with its regulated-drain loops
# brought out for bench loops; tests/test_brk.py fails when it is stale.
brk: venv
	$(PYTHON) -m rastergray.brk

nodetable: layout
	$(PYTHON) -m rastergray.nodetable --out build/nodetable

plots:
	$(PYTHON) -m rastergray.plots

# The converter's Verilog-A model, compiled by OpenVAF for ngspice (bench model loads it).
model: build/model/rastergray.osdi

build/model/rastergray.osdi: model/rastergray.va
	mkdir -p build/model
	openvaf model/rastergray.va -o $@

clean:
	rm -rf build
