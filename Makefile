# Artsize: gm/ID tables, sizing, netlists, layouts, the agreement check and sign-off of the OTA.

VENV ?= .venv
PYTHON := $(VENV)/bin/python
SIZES := design/ota/sizes.json
CELLS := ota_input_pair ota_compensation
LAYOUT_SOURCES := $(wildcard layout/*.py layout/sky130/*.py layout/sky130/*.layermap)
NETLISTS := $(CELLS:%=build/netlists/%.spice) build/netlists/ota.spice build/netlists/comparator.spice build/netlists/tgate.spice
LAYOUTS := $(CELLS:%=build/gds/%.gds)
# Run the package from this tree rather than through the editable install, which points at the
# tree it was installed from, so that a patched copy of the project runs its own code.
ARTSIZE := $(PYTHON) -m artsize.command
TABLES := build/tables
OTA_DEVICES := nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt
ACCURACY_POINTS ?= 200
BENCH_REPEAT ?= 3
AGREE_ROWS ?= dc_gain ugf supply_current phase_margin vgs gm_gds

# Print how long a recipe took, and keep its exit status.
timed = start=$$(date +%s); $(1); status=$$?; echo "phase $(2): $$(( $$(date +%s) - start )) s"; exit $$status
# GNU time's largest resident size over a command and every process it waited for, which for
# pytest is its largest worker.
peak = /usr/bin/time -f "peak memory $(1): %M KB"
PYTEST_WORKERS ?= $(shell nproc)
PYTEST := $(PYTHON) -m pytest -q -n $(PYTEST_WORKERS) --dist loadgroup

.PHONY: all venv tables tables-ci size size-check size-comparator agreement-comparator size-tgate agreement-tgate describe agreement agreement-corners powerup powerup-ci step bench-tables accuracy plots netlists layout centroid signoff test pytest clean

all: signoff

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

# Every device, process and temperature but one. At ss the kit's nfet_01v8 model gives a
# negative Eta0 at L = 1 um, ngspice warns of it, and so that table is refused by design.
tables: | venv
	$(ARTSIZE) tables --folder $(TABLES) --export-mat --device $(OTA_DEVICES) pfet_01v8
	$(ARTSIZE) tables --folder $(TABLES) --export-mat --device nfet_01v8 --corner tt ff sf fs

# Only what the tests and the sizing read: the OTA's devices at the 20 headroom points and
# at tt, 27 C, the two standard-threshold devices at tt, 27 C, and the two tables of the accuracy
# cases at 27 C that no other test reads.
tables-ci: | venv
	$(ARTSIZE) tables --folder $(TABLES) --device $(OTA_DEVICES) --corner tt ss ff sf fs --temp 0 85
	$(ARTSIZE) tables --folder $(TABLES) --device $(OTA_DEVICES) nfet_01v8 pfet_01v8 --corner tt --temp 27
	$(ARTSIZE) tables --folder $(TABLES) --device nfet_01v8_lvt --corner ff --temp 27
	$(ARTSIZE) tables --folder $(TABLES) --device nfet_03v3_nvt --corner fs --temp 27

# The OTA's sizes from design/ota/design.toml. CI only checks that the committed sizes.json
# is what the tool writes now.
size: tables-ci
	$(ARTSIZE) size ota --folder $(TABLES)

size-check: tables-ci
	@$(call timed,$(call peak,size) $(ARTSIZE) size ota --check --folder $(TABLES),size)

accuracy: tables-ci
	$(ARTSIZE) accuracy --points $(ACCURACY_POINTS) --folder $(TABLES)

plots: tables-ci
	for device in $(OTA_DEVICES); do $(ARTSIZE) plot --device $$device --folder $(TABLES) || exit 1; done

# One table build against one bare model load on one core. The target is a ratio of at most 1.5.
bench-tables: | venv
	$(PYTHON) -m artsize.benchmark --repeat $(BENCH_REPEAT)

netlists: $(NETLISTS)

build/netlists/%.spice: design/ota/%.sch $(SIZES) xschemrc artsize/netlist.py artsize/circuit.py artsize/devices.py | venv
	$(PYTHON) -m artsize.netlist $< --sizes $(SIZES) --out $@

build/netlists/ota.spice: $(CELLS:%=design/ota/%.sch) $(CELLS:%=design/ota/%.sym)

# The comparator's port order is its symbol's.
build/netlists/comparator.spice: design/comparator/comparator.sch design/comparator/comparator.sym design/comparator/sizes.json \
		xschemrc artsize/netlist.py artsize/circuit.py artsize/devices.py | venv
	$(PYTHON) -m artsize.netlist design/comparator/comparator.sch --sizes design/comparator/sizes.json --out $@

# The input switch's port order is its symbol's.
build/netlists/tgate.spice: design/tgate/tgate.sch design/tgate/tgate.sym design/tgate/sizes.json \
		xschemrc artsize/netlist.py artsize/circuit.py artsize/devices.py | venv
	$(PYTHON) -m artsize.netlist design/tgate/tgate.sch --sizes design/tgate/sizes.json --out $@

# The comparator's thresholds from the tables, and their agreement with ngspice on its netlist.
size-comparator: tables-ci
	$(ARTSIZE) size comparator --folder $(TABLES)

agreement-comparator: build/netlists/comparator.spice tables-ci | venv
	$(ARTSIZE) size comparator --check --folder $(TABLES)
	$(ARTSIZE) agree comparator

# The switches' sizes and on-resistance from the tables, and the input switch's agreement with
# ngspice on its netlist. TGATE_NETLIST names another netlist of the cell tgate.
TGATE_NETLIST ?= build/netlists/tgate.spice

size-tgate: tables-ci
	$(ARTSIZE) size tgate --folder $(TABLES)

agreement-tgate: $(TGATE_NETLIST) tables-ci | venv
	$(ARTSIZE) size tgate --check --folder $(TABLES)
	$(ARTSIZE) agree tgate --netlist $(TGATE_NETLIST)

# The device table of design/ota/README.md from the tool's description of the OTA.
describe: | venv
	$(PYTHON) -m artsize.ota.describe

# The tool's prediction of the committed sizes at the nominal point against ngspice on the
# OTA's netlist, with the operating-point checks. AGREE_ROWS names the rows that decide.
agreement: build/netlists/ota.spice tables-ci
	$(ARTSIZE) agree ota --folder $(TABLES) --rows $(AGREE_ROWS)

# The block figures at all 28 sign-off points, one ngspice run per corner.
agreement-corners: build/netlists/ota.spice tables-ci
	@$(call timed,$(ARTSIZE) agree ota --corner all --folder $(TABLES),agreement-corners)

# The OTA powered up from 0 V: all 80 cases with a table, or the fixed subset that CI runs.
powerup: build/netlists/ota.spice | venv
	$(ARTSIZE) powerup --cases all

powerup-ci: build/netlists/ota.spice | venv
	@$(call timed,$(ARTSIZE) powerup --cases ci,powerup)

# A 0.5 V step at the OTA's input, rising and falling, in phase 2's closed loop at tt, at ss, 0 C,
# 1.4 V and at sf, 0 C, 1.6 V. It reads the input gate capacitance and the predicted settling from
# build/size/ota.json, which size-check writes.
step: build/netlists/ota.spice size-check | venv
	@$(call timed,$(ARTSIZE) step,step)

layout: $(LAYOUTS) centroid

build/gds/%.gds: $(LAYOUT_SOURCES) $(SIZES) artsize/circuit.py artsize/devices.py | venv
	$(PYTHON) -m layout.$* --sizes $(SIZES) --out $@

centroid: build/gds/ota_input_pair.gds | venv
	$(PYTHON) -m layout.ota_input_pair --sizes $(SIZES) --check $<

signoff: netlists layout
	@$(call timed,signoff run signoff/ota.toml,signoff)

pytest: netlists layout tables-ci size-check
	@$(call timed,$(call peak,pytest) $(PYTEST),pytest)

test: netlists layout tables-ci size-check powerup-ci step agreement-corners agreement-comparator agreement-tgate
	@$(call timed,$(call peak,pytest) $(PYTEST),pytest)
	@$(call timed,signoff run signoff/ota.toml,signoff)

clean:
	rm -rf build
