# torsiz: build and test. `make` builds the default design, `make test` runs the tests and sign-off.

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := all
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# Python environment
# The distribution's python3 refuses pip installs (PEP 668), so the package and its test extra live in a
# venv under build/. Faults rebuild with make -B, so their builds name $(VENV_READY) with -o.
SYSTEM_PYTHON ?= python3
VENV := build/venv
VENV_READY := $(VENV)/.ready
PYTHON := $(VENV)/bin/python
# The tool from this tree, so that a patched copy (a fault) builds with its own code.
TORSIZ := PYTHONPATH=src $(PYTHON) -m torsiz
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CMP := build/cmp_tap08
CMP_SIZES := $(CMP)/sizes.yaml
TABLES := build/tables/tt_m40C.npz build/tables/tt_27C.npz build/tables/tt_85C.npz
TOOL := $(wildcard src/torsiz/*.py src/torsiz/layout/*.py src/torsiz/templates/*.j2 src/torsiz/kits/*.yaml)

.PHONY: all venv tables cmp rebuild-cmp designs test pytest signoff-cmp signoff-q4 clean

all: cmp

venv: $(VENV_READY)

$(VENV_READY): pyproject.toml
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check ".[test]"
	touch $@

# Tables: tt at the three temperatures, what the sizing needs; never committed.
# torsiz char keeps a table whose header already matches the request.
CHAR := $(TORSIZ) char --corners tt --temps -40,27,85 --l 1u -o build/tables > /dev/null
tables: | $(VENV_READY)
	$(CHAR)
$(TABLES) &: | $(VENV_READY)
	$(CHAR)

# cmp_tap08: trip 1.600 V (tap 8) with 2 uA, unit length 1 um
$(CMP_SIZES): $(TABLES) $(TOOL) | $(VENV_READY)
	$(TORSIZ) inverter --vm 1.6 --ids 2u --l 1u --cell cmp_tap08 --tap 8 -o $@ > /dev/null

cmp: build/gds/cmp_tap08_inv.gds build/gds/cmp_tap08.gds

$(CMP)/spice/cmp_tap08.spice: $(CMP_SIZES) $(TOOL) | $(VENV_READY)
	$(TORSIZ) render $(CMP_SIZES) -o $(CMP) > /dev/null

$(CMP)/layout/cmp_tap08.tcl: $(CMP_SIZES) $(TOOL) | $(VENV_READY)
	$(TORSIZ) layout $(CMP_SIZES) -o $(CMP) > /dev/null

# Magic writes build/mag/CELL.mag and build/gds/CELL.gds; the comparator reads its inverter's .mag.
build/gds/cmp_tap08_inv.gds: $(CMP)/layout/cmp_tap08.tcl
	mkdir -p build/mag build/gds build/logs
	rm -f $@
	$(MAGIC) $(CMP)/layout/cmp_tap08_inv.tcl > build/logs/magic_cmp_tap08_inv.log 2>&1 < /dev/null
	test -s $@

build/gds/cmp_tap08.gds: $(CMP)/layout/cmp_tap08.tcl build/gds/cmp_tap08_inv.gds $(CMP)/spice/cmp_tap08.spice
	rm -f $@
	$(MAGIC) $(CMP)/layout/cmp_tap08.tcl > build/logs/magic_cmp_tap08.log 2>&1 < /dev/null
	test -s $@

# A fault's build remakes everything downstream of its patch, never the venv or the tables.
KEEP := -o $(VENV_READY) $(addprefix -o ,$(TABLES))
rebuild-cmp:
	$(MAKE) -B $(KEEP) cmp

designs: $(CMP)/spice/cmp_tap08.spice $(CMP)/layout/cmp_tap08.tcl
	rm -rf designs/cmp_tap08
	mkdir -p designs/cmp_tap08
	cp -r $(CMP_SIZES) $(CMP)/spice $(CMP)/benches $(CMP)/layout designs/cmp_tap08/

pytest: tables
	PYTHONPATH=src $(PYTHON) -m pytest -q

signoff-cmp: cmp
	mkdir -p build/logs
	signoff run signoff/cmp.toml | tee build/logs/signoff_cmp.txt
	tail -n 1 build/logs/signoff_cmp.txt | grep -q '^SIGNOFF PASS'

# q4 is not built yet: its short form must end SIGNOFF OPEN, every open item on signoff/pending.
signoff-q4:
	mkdir -p build/logs
	signoff run signoff/q4.toml | tee build/logs/signoff_q4.txt
	tail -n 1 build/logs/signoff_q4.txt | grep -q '^SIGNOFF OPEN'

test: pytest signoff-cmp signoff-q4

clean:
	rm -rf build
