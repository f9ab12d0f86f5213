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

TABLES := build/tables/tt_m40C.npz build/tables/tt_27C.npz build/tables/tt_85C.npz
TOOL := $(wildcard src/torsiz/*.py src/torsiz/layout/*.py src/torsiz/templates/*.j2 src/torsiz/kits/*.yaml)

.PHONY: all venv tables slices rebuild-q4 designs test pytest signoff-slices signoff-array signoff-encoder signoff-sequencer \
  signoff-q4 clean

all: slices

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

# The 15 comparator slices of q4, each with its latch
Q4 := build/q4
Q4_SIZES := $(Q4)/sizes.yaml
FLASH := --bits 4 --fs 1.1:2.1 --ids 2u --l 1u

$(Q4_SIZES): $(TABLES) $(TOOL) | $(VENV_READY)
	$(TORSIZ) flash $(FLASH) -o $@ > /dev/null

$(Q4)/render.done: $(Q4_SIZES) $(TOOL) | $(VENV_READY)
	rm -rf $(Q4)/spice $(Q4)/benches
	$(TORSIZ) render $(Q4_SIZES) -o $(Q4) > /dev/null
	touch $@

$(Q4)/layout.done: $(Q4_SIZES) $(TOOL) | $(VENV_READY)
	rm -rf $(Q4)/layout
	$(TORSIZ) layout $(Q4_SIZES) -o $(Q4) > /dev/null
	touch $@

$(Q4)/slices.toml: $(Q4_SIZES) signoff/slices.py | $(VENV_READY)
	$(PYTHON) signoff/slices.py $(Q4_SIZES) > $@

# Magic runs the inverters and the latch first, then the slices that read their .mag, then the pair,
# then the array; then the encoder's inverter and xor2, then the register that reads the inverter and the latch,
# then the encoder; then the sequencer's nand2 and delay cells, then the sequencer that reads them and the inverter.
# Every script of q4 is named here, so that one torsiz layout failed to write stops the build. Only the
# sharpeners are taken as found, because a slice has one only when its sizes give it its own.
Q4_SLICES := $(addprefix slice,01 02 03 04 05 06 07 08 09 10 11 12 13 14 15)
GDS_BEFORE_SHARPENERS := $(addsuffix _inv,$(Q4_SLICES))
GDS_AFTER_SHARPENERS := latch $(Q4_SLICES) slice_pair array15 inverter xor2 register encoder \
  nand2 delay_lat delay_eval delay_pg delay_pb sequencer
$(Q4)/gds.done: $(Q4)/layout.done $(Q4)/render.done
	mkdir -p build/mag build/gds build/logs
	shopt -s nullglob; sharpeners=($(Q4)/layout/*_shp.tcl); sharpeners=("$${sharpeners[@]##*/}"); \
	cells=($(GDS_BEFORE_SHARPENERS) "$${sharpeners[@]%.tcl}" $(GDS_AFTER_SHARPENERS)); \
	for cell in "$${cells[@]}"; do \
	  test -f $(Q4)/layout/$$cell.tcl || { echo "make: torsiz layout wrote no $(Q4)/layout/$$cell.tcl"; exit 1; }; \
	done; \
	for cell in "$${cells[@]}"; do \
	  rm -f build/gds/$$cell.gds; \
	  $(MAGIC) $(Q4)/layout/$$cell.tcl > build/logs/magic_$$cell.log 2>&1 < /dev/null; \
	  test -s build/gds/$$cell.gds || { echo "make: Magic wrote no build/gds/$$cell.gds (build/logs/magic_$$cell.log)"; exit 1; }; \
	done
	touch $@

slices: $(Q4)/gds.done $(Q4)/slices.toml

# A fault's build remakes everything downstream of its patch, never the venv or the tables.
KEEP := -o $(VENV_READY) $(addprefix -o ,$(TABLES))
rebuild-q4:
	$(MAKE) -B $(KEEP) slices

# Copies the fresh views into designs/q4 and signoff/slices.toml (commit them).
designs: $(Q4)/render.done $(Q4)/layout.done $(Q4)/slices.toml
	rm -rf designs/q4
	mkdir -p designs/q4
	cp -r $(Q4_SIZES) $(Q4)/spice $(Q4)/benches $(Q4)/layout designs/q4/
	cp $(Q4)/slices.toml signoff/slices.toml

pytest: tables
	PYTHONPATH=src $(PYTHON) -m pytest -q

signoff-slices: slices
	mkdir -p build/logs
	signoff run signoff/slices.toml | tee build/logs/signoff_slices.txt
	tail -n 1 build/logs/signoff_slices.txt | grep -q '^SIGNOFF PASS'

signoff-array: slices
	mkdir -p build/logs
	signoff run signoff/array.toml | tee build/logs/signoff_array.txt
	tail -n 1 build/logs/signoff_array.txt | grep -q '^SIGNOFF PASS'

signoff-encoder: slices
	mkdir -p build/logs
	signoff run signoff/encoder.toml | tee build/logs/signoff_encoder.txt
	tail -n 1 build/logs/signoff_encoder.txt | grep -q '^SIGNOFF PASS'

signoff-sequencer: slices
	mkdir -p build/logs
	signoff run signoff/sequencer.toml | tee build/logs/signoff_sequencer.txt
	tail -n 1 build/logs/signoff_sequencer.txt | grep -q '^SIGNOFF PASS'

# q4 is not built yet: its short form must end SIGNOFF OPEN, every open item on signoff/pending.
signoff-q4:
	mkdir -p build/logs
	signoff run signoff/q4.toml | tee build/logs/signoff_q4.txt
	tail -n 1 build/logs/signoff_q4.txt | grep -q '^SIGNOFF OPEN'

test: pytest signoff-slices signoff-array signoff-encoder signoff-sequencer signoff-q4

clean:
	rm -rf build
