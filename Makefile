# torsiz: build and test.
#   make tables    characterises the thick-oxide devices at tt, -40/27/85 C into build/tables
#   make cmp       renders and lays out cmp_tap08 from its sizes, then builds build/gds/cmp_tap08*.gds in Magic
#   make designs   copies the freshly built views of cmp_tap08 into designs/ (commit them)
#   make test      make tables, pytest, make cmp, signoff run signoff/cmp.toml (must end SIGNOFF PASS) and
#                  signoff run signoff/q4.toml (must end SIGNOFF OPEN: q4 is not built yet)

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
# The tool from this tree, so that a patched copy (a fault) builds with its own code.
TORSIZ ?= PYTHONPATH=src $(PYTHON) -m torsiz
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CMP := build/cmp_tap08
CMP_SIZES := $(CMP)/sizes.yaml
TABLES := build/tables/tt_m40C.npz build/tables/tt_27C.npz build/tables/tt_85C.npz
TOOL := $(wildcard src/torsiz/*.py src/torsiz/layout/*.py src/torsiz/templates/*.j2 src/torsiz/kits/*.yaml)

.PHONY: tables cmp designs test pytest signoff-cmp signoff-q4 clean

# What the quantizer's sizing needs: tt at the three temperatures; tables are never committed.
# torsiz char keeps a table whose header already matches the request.
CHAR := $(TORSIZ) char --corners tt --temps -40,27,85 --l 1u -o build/tables > /dev/null
tables:
	$(CHAR)
$(TABLES) &:
	$(CHAR)

# cmp_tap08 is sized by the solver: trip 1.600 V (tap 8) with 2 uA, unit length 1 um.
$(CMP_SIZES): $(TABLES) $(TOOL)
	$(TORSIZ) inverter --vm 1.6 --ids 2u --l 1u --cell cmp_tap08 --tap 8 -o $@ > /dev/null

cmp: build/gds/cmp_tap08_inv.gds build/gds/cmp_tap08.gds

$(CMP)/spice/cmp_tap08.spice: $(CMP_SIZES) $(TOOL)
	$(TORSIZ) render $(CMP_SIZES) -o $(CMP) > /dev/null

$(CMP)/layout/cmp_tap08.tcl: $(CMP_SIZES) $(TOOL)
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

designs: $(CMP)/spice/cmp_tap08.spice $(CMP)/layout/cmp_tap08.tcl
	rm -rf designs/cmp_tap08
	mkdir -p designs/cmp_tap08
	cp -r $(CMP_SIZES) $(CMP)/spice $(CMP)/benches $(CMP)/layout designs/cmp_tap08/

pytest: tables
	$(PYTHON) -m pytest -q

signoff-cmp: cmp
	mkdir -p build/logs
	signoff run signoff/cmp.toml | tee build/logs/signoff_cmp.txt
	tail -n 1 build/logs/signoff_cmp.txt | grep -q '^SIGNOFF PASS'

signoff-q4:
	mkdir -p build/logs
	signoff run signoff/q4.toml | tee build/logs/signoff_q4.txt
	tail -n 1 build/logs/signoff_q4.txt | grep -q '^SIGNOFF OPEN'

test: pytest signoff-cmp signoff-q4

clean:
	rm -rf build
