# Artsize: netlists, layouts and sign-off of the OTA cells.

VENV ?= .venv
PYTHON := $(VENV)/bin/python
SIZES := design/ota/sizes.json
CELLS := ota_input_pair ota_compensation
LAYOUT_SOURCES := $(wildcard layout/*.py layout/sky130/*.py layout/sky130/*.layermap)
NETLISTS := $(CELLS:%=build/netlists/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

# Print how long a recipe took, and keep its exit status.
timed = start=$$(date +%s); $(1); status=$$?; echo "phase $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all venv netlists layout centroid signoff test pytest clean

all: signoff

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

netlists: $(NETLISTS)

build/netlists/%.spice: design/ota/%.sch $(SIZES) artsize/netlist.py artsize/sizes.py | venv
	$(PYTHON) -m artsize.netlist $< --sizes $(SIZES) --out $@

layout: $(LAYOUTS) centroid

build/gds/%.gds: $(LAYOUT_SOURCES) $(SIZES) artsize/sizes.py | venv
	$(PYTHON) -m layout.$* --sizes $(SIZES) --out $@

centroid: build/gds/ota_input_pair.gds | venv
	$(PYTHON) -m layout.ota_input_pair --sizes $(SIZES) --check $<

signoff: netlists layout
	@$(call timed,signoff run signoff/ota.toml,signoff)

pytest: netlists layout
	@$(call timed,$(PYTHON) -m pytest -q,pytest)

test: netlists layout
	@$(call timed,$(PYTHON) -m pytest -q,pytest)
	@$(call timed,signoff run signoff/ota.toml,signoff)

clean:
	rm -rf build
