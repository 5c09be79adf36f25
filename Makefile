# pennant build, views and sign-off

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= 2
LIMITS := signoff/pga.limits.toml
SIZING := build/pga/unit.json
PGA_SIZING := build/pga/sizing.json

.PHONY: install gmid size views layout operating signoff pga test update-views drain-cap clean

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

# Unit cell and whole-block sizing from the tables
size: $(SIZING) $(PGA_SIZING)

$(SIZING): build/gmid/done specs/pga.toml src/pennant/size.py src/pennant/modelcheck.py
	$(BIN)/pennant size unit --spec specs/pga.toml --tables build/gmid --out $(SIZING) --jobs $(JOBS)

$(PGA_SIZING): build/gmid/done specs/pga.toml src/pennant/size.py src/pennant/pga.py src/pennant/pga_cells.py src/pennant/switches.py src/pennant/law.py
	$(BIN)/pennant size pga --spec specs/pga.toml --tables build/gmid --out $(PGA_SIZING) --jobs $(JOBS)

# Schematics, symbols and netlists of the unit cells and of the whole block, and the testbench decks
views: $(SIZING) $(PGA_SIZING)
	rm -rf build/views
	$(BIN)/pennant views --sizing $(SIZING) --out build/views
	$(BIN)/pennant views --sizing $(PGA_SIZING) --out build/views
	$(BIN)/pennant benches --sizing $(PGA_SIZING) --out build/views/benches

# Operating point of every device at every code and corner, and the gain at tt
operating: views
	$(BIN)/pennant operating --sizing $(PGA_SIZING) --netlist build/views/netlist/pga.spice --out build/pga/operating --jobs $(JOBS)

# Copy rebuilt views over the committed ones after a sizing change
update-views: views
	cp build/views/xschem/* xschem/
	cp build/views/netlist/* netlist/
	cp build/views/benches/* benches/

# Device generation and placement
layout: $(SIZING)
	$(BIN)/pennant layout --sizing $(SIZING) --out build/gds

# Sign-off on what was just built
signoff: views layout
	signoff run signoff/pga.toml

# Main job
pga: install gmid size views layout operating signoff

# Unit tests, the main job, then the tests that read what it built
test: install
	$(BIN)/pytest -q tests --ignore=tests/flow
	$(MAKE) pga
	$(BIN)/pytest -q tests/flow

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
