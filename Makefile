# pennant build, views and sign-off

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= 2
LIMITS := signoff/pga.limits.toml
SIZING := build/pga/unit.json

.PHONY: install gmid size views layout signoff pga test update-views drain-cap clean

# Python package and its dependencies
install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --upgrade pip
	$(BIN)/python -m pip install --quiet -e '.[test]'
	touch $@

# gm/ID tables of the four devices at the five corners
gmid: build/gmid/done

build/gmid/done: $(VENV)/installed $(LIMITS) src/pennant/gmid.py src/pennant/kit.py
	$(BIN)/pennant gmid --spec $(LIMITS) --out build/gmid --jobs $(JOBS)
	touch $@

# Unit cell sizing from the tables
size: $(SIZING)

$(SIZING): build/gmid/done specs/pga.toml src/pennant/size.py src/pennant/modelcheck.py
	$(BIN)/pennant size unit --spec specs/pga.toml --tables build/gmid --out $(SIZING) --jobs $(JOBS)

# Schematics, symbols and netlists
views: $(SIZING)
	$(BIN)/pennant views --sizing $(SIZING) --out build/views

# Copy rebuilt views over the committed ones after a sizing change
update-views: views
	cp build/views/xschem/* xschem/
	cp build/views/netlist/* netlist/

# Device generation and placement
layout: $(SIZING)
	$(BIN)/pennant layout --sizing $(SIZING) --out build/gds

# Sign-off on what was just built
signoff: views layout
	signoff run signoff/pga.toml

# Main job
pga: install gmid size views layout signoff

# Unit tests, then the main job
test: install
	$(BIN)/pytest -q tests
	$(MAKE) pga

clean:
	rm -rf build

# Drain capacitance of one array 2 unit, schematic and extracted, at tt
drain-cap: layout
	signoff extract signoff/pga.toml pga_array2_unit
	mkdir -p build/checks/schematic build/checks/extracted
	for view in schematic extracted; do \
	  printf '.lib "%s" tt\n' "$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" > build/checks/$$view/models.spice; \
	  cp "$(PDK_ROOT)/sky130A/libs.tech/combined/spinit" build/checks/$$view/.spiceinit; \
	done
	cp netlist/pga_array2_unit.spice build/checks/schematic/unit.spice
	cp build/extracted/pga_array2_unit.spice build/checks/extracted/unit.spice
	for view in schematic extracted; do \
	  echo "drain-cap: $$view"; \
	  (cd build/checks/$$view && ngspice -b ../../../benches/checks/drain_cap.sp) | grep -E "^(capacitance|side_current)"; \
	done
