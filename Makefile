# bondpitch library

PYTHON ?= python3.11
export PDK_ROOT ?= /opt/pdk
VENV := .venv
HDL_VENV := .venv-hdl21
PY := $(VENV)/bin/python
# cells with a layout, read from the library description that the arrays are built from
CELLS := $(shell $(PYTHON) -c 'import tomllib; print(" ".join(tomllib.load(open("cells/library.toml", "rb"))["cells"]))')
$(if $(CELLS),,$(error cells/library.toml lists no cells or cannot be read))
# cells with a schematic and benches but no layout yet
SCHEMATICS :=
# cells without layout whose benches hold bp_bias in the fixture, run on both schematic netlists joined
FIXTURED := bp_lvds_tx
CELL ?= bp_term
CONFIG := signoff/bondpitch.toml

.PHONY: all venvs library decks cell schematic extract characterise views drc-tiles unit test signoff corners detector rc-check density bias-share bias-budget tx-budget fits sizing cmloop clean

all: library

# tool venv
# Only the dependencies are installed, so that a patched copy of the tree runs its own sources.
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q $$($(PYTHON) -c 'import tomllib; print(" ".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"]))')
	touch $@

# schematic venv, kept apart because Hdl21 pins its own dependencies
$(HDL_VENV)/.done:
	$(PYTHON) -m venv $(HDL_VENV)
	$(HDL_VENV)/bin/pip install -q hdl21==7.0.0 ihp-hdl21==7.0.0
	touch $@

venvs: $(VENV)/.done $(HDL_VENV)/.done

# every cell, its arrays and its views
library: venvs
	$(PY) -m bondpitch.build $(CELLS)
	$(if $(SCHEMATICS)$(FIXTURED),$(PY) -m bondpitch.build --schematic-only $(SCHEMATICS) $(FIXTURED))

# array benches written from the library description
decks: venvs
	$(PY) -m bondpitch.build --write-decks

# one cell alone, as the faults rebuild it
cell: venvs
	$(PY) -m bondpitch.build --no-arrays $(CELL)

# one cell's schematic alone, for cells without layout
schematic: venvs
	$(PY) -m bondpitch.build --schematic-only $(CELL)

# extracted netlists for characterisation
extract: library
	signoff extract $(CONFIG) $(CELLS)

# Liberty from the extracted netlists, and from the schematic netlist of a cell without layout
characterise: extract
	$(PY) -m bondpitch.bench.characterise $(CELLS) $(addprefix --schematic ,$(SCHEMATICS) $(FIXTURED))

# copy the built views over the committed ones
views: characterise
	$(PY) -m bondpitch.build --commit-views $(CELLS)
	$(if $(SCHEMATICS)$(FIXTURED),$(PY) -m bondpitch.build --commit-views --schematic-only $(SCHEMATICS) $(FIXTURED))

# kit DRC of the test cases on one tile, for the unit tests to read
# It needs only the tool's venv, so that it starts while the schematic venv is still installing.
drc-tiles: $(VENV)/.done
	$(PY) tests/drc_tiles.py

# -n auto takes the cores that taskset leaves to pytest (see tests/conftest.py), and worksteal
# hands queued tests to an idle worker, because a few bench tests take minutes.
unit: venvs drc-tiles
	$(PY) -m pytest -n auto --dist worksteal

signoff:
	signoff run $(CONFIG)

# The unit tests run last, because some compare figures with the extracted netlist and the sign-off values.
# The cells are built and characterised beside the DRC tiles, because each of the two leaves a core idle for part
# of its run.
test:
	$(MAKE) --no-print-directory -j2 --output-sync=target characterise drc-tiles
	signoff run $(CONFIG)
	$(PY) -m pytest -n auto --dist worksteal

# The driver's benches stand in its own configuration, which includes the library's. Its corner runs take tx_dc
# and tx_standby, whose rows the datasheet states at every corner. bp_term's corner runs leave out term_pwrseq,
# whose 1 ms iovdd ramp stops on a time step too small at ff -40 C on some extractions, so the datasheet states
# its row term_vdd_loss at tt and ss only.
corners: extract
	$(PY) -m bondpitch.bench.corners bp_term --bench term_dc --bench term_standby --out build/corners_term
	$(PY) -m bondpitch.bench.corners bp_bias $(addprefix --schematic ,$(SCHEMATICS)) --out build/corners_bias
	$(PY) -m bondpitch.bench.corners $(addprefix --fixtured ,$(FIXTURED)) --config signoff/bp_lvds_tx.toml \
		--bench tx_dc --bench tx_standby --out build/corners_tx

# datasheet from signoff's values and the corner runs
.PHONY: datasheet
datasheet:
	$(PY) -m bondpitch.views.datasheet $(CELLS) $(addprefix --schematic ,$(SCHEMATICS) $(FIXTURED)) \
		--corners build/corners_term/values.csv --corners build/corners_bias/values.csv --corners build/corners_tx/values.csv

# trip points of the vdd-present detector and the enable delay
detector: extract
	$(PY) -m bondpitch.bench.detector

# term_r with and without wire resistance in the extraction
rc-check: extract
	$(PY) -m bondpitch.bench.rc_check

# phase margin of the driver's common-mode loop at tt and ss, 2 pF and 0.5 pF on each pad
cmloop: library
	$(PY) -m bondpitch.bench.cmloop

# bias line deviation with two consumers, over decoupling sizes
bias-share: library
	$(PY) -m bondpitch.bench.share

# mismatch share of each device group of the bias cell, with the pair's Pelgrom figure
bias-budget: library
	$(PY) -m bondpitch.bench.budget

# driver common-mode budget over mismatch groups, on one core by default
tx-budget: library
	$(PY) -m bondpitch.bench.tx_budget

# current density along the termination path at the largest tail current
density: venvs
	$(PY) -m bondpitch.bench.density

# square-law and subthreshold fits of the kit's MOS models at tt, ss and ff, written to bondpitch/sizing/fits.toml
fits: venvs
	$(PY) -m bondpitch.sizing.fit

# stage sizes from the fits, the model beside ngspice, and the off-current study, written to doc/sizing_report.md
sizing: venvs
	$(PY) -m bondpitch.sizing.report

clean:
	rm -rf build
