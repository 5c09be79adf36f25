# pennant build, views and sign-off

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= 2
LIMITS := signoff/pga.limits.toml
SIZING := build/pga/unit.json
PGA_SIZING := build/pga/sizing.json

.PHONY: install gmid size views layout operating signoff pga test update-views update-layout extracted-ac extract-c extracted-c \
  commonmode commonmode-extracted cmstep-extracted wiring wiring-loads clean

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

$(PGA_SIZING): build/gmid/done specs/pga.toml specs/wiring.toml specs/mismatch.toml src/pennant/size.py src/pennant/pga.py \
  src/pennant/pga_length.py src/pennant/pga_cells.py src/pennant/switches.py src/pennant/law.py src/pennant/wiring.py src/pennant/mismatch.py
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

# Copy the rebuilt placement reports over the committed ones after a layout change
update-layout: layout
	cp build/layout/placement.rst doc/placement.rst
	cp build/layout/loads_placement.rst doc/loads_placement.rst

# Slice, slice matrices, load matrix and their placement reports
layout: $(PGA_SIZING)
	$(BIN)/pennant layout --sizing $(PGA_SIZING) --out build/gds --report build/layout

# Sign-off on what was just built
signoff: views layout
	signoff run signoff/pga.toml

# Main job
pga: install gmid size views layout operating signoff

# Unit tests, the main job, then the tests that read what it built
test: install
	$(BIN)/pytest -q tests --ignore=tests/flow
	$(MAKE) pga
	$(MAKE) extract-c
	$(BIN)/pytest -q tests/flow

clean:
	rm -rf build

# AC deck at every corner on the schematic and with the arrays extracted with resistance, and their wiring capacitance
extracted-ac: layout
	signoff extract signoff/pga.toml pga_arrays
	$(BIN)/pennant extracted --limits $(LIMITS) --deck benches/ac.sp --schematic netlist/pga.spice \
	  --replace pga_arrays=build/extracted/pga_arrays.spice --out build/extracted_ac --jobs $(JOBS)
	$(BIN)/pennant extracted --caps build/extracted/pga_arrays.spice

# The arrays, the loads and the CMFB extracted with capacitance alone, from a copy of the configuration in build/
EXTRACTED_C_CELLS := pga_arrays pga_loads pga_cmfb

extract-c: layout
	$(BIN)/pennant wiring config --out build/extracted_c/pga_c.toml
	signoff extract build/extracted_c/pga_c.toml $(EXTRACTED_C_CELLS) --to build/extracted_c/netlists

# The ac deck at every corner with those extractions in place of their schematics, and the wiring on each output
extracted-c: extract-c
	$(BIN)/pennant extracted --limits $(LIMITS) --deck benches/ac.sp --schematic netlist/pga.spice \
	  $(foreach cell,$(EXTRACTED_C_CELLS),--replace $(cell)=build/extracted_c/netlists/$(cell).spice) \
	  --out build/extracted_c/ac --jobs $(JOBS)
	$(BIN)/pennant extracted --caps build/extracted_c/netlists/pga_arrays.spice
	$(BIN)/pennant extracted --caps build/extracted_c/netlists/pga_loads.spice --pair outp:outn --pair outn:outp
	$(BIN)/pennant extracted --caps build/extracted_c/netlists/pga_cmfb.spice --pair outp:outn --pair outn:outp

# Common-mode step at tt, ff_cold and ff_hot on the schematic and with the three extracted cells, a study
# outside CI; each extracted run takes about ten minutes on one thread
cmstep-extracted: extracted-c
	$(BIN)/python studies/cmstep_extracted.py $(JOBS)
	for folder in build/study_cmstep/*/*; do echo $$folder; $(BIN)/pennant measure cmstep --folder $$folder || exit 1; done

# Output common mode and trim current of each side at tt over mismatch samples with the seeds 1 to N, on the
# schematic, then with the arrays, loads and CMFB extracted with capacitance alone. Each sample takes seconds
# on the schematic and under a minute with the arrays extracted.
COMMONMODE_SAMPLES := 30
COMMONMODE := $(BIN)/pennant commonmode --limits $(LIMITS) --schematic netlist/pga.spice --sizing $(PGA_SIZING) \
  --spec specs/pga.toml --samples $(COMMONMODE_SAMPLES) --jobs $(JOBS)

commonmode: $(PGA_SIZING)
	$(COMMONMODE) --out build/commonmode/schematic

commonmode-extracted: extract-c
	$(COMMONMODE) $(foreach cell,$(EXTRACTED_C_CELLS),--replace $(cell)=build/extracted_c/netlists/$(cell).spice) \
	  --out build/extracted_c/commonmode

# Wiring model: the drawn matrix and the matrix at two trial finger lengths, each extracted with
# capacitance alone, then the fit. Each extraction takes under a minute on one core.
WIRING_TRIALS := 1.0 0.5

wiring: layout
	$(BIN)/pennant wiring config --out build/wiring/pga_c.toml
	signoff extract build/wiring/pga_c.toml pga_arrays pga_slice --to build/wiring/drawn
	for length in $(WIRING_TRIALS); do \
	  folder=build/wiring/l$$(echo $$length | tr . p); \
	  $(BIN)/pennant wiring trial --sizing $(PGA_SIZING) --length $$length --out $$folder || exit 1; \
	  signoff extract $$folder/pga_c.toml pga_arrays pga_slice --to $$folder/extracted || exit 1; \
	done
	$(BIN)/pennant wiring fit --netlist build/wiring/drawn/pga_arrays.spice \
	  --slice-netlist build/wiring/drawn/pga_slice.spice --placement build/gds/pga_arrays_placement.json \
	  --sizing $(PGA_SIZING) --hold specs/wiring.toml $(foreach length,$(WIRING_TRIALS),--trial build/wiring/l$(subst .,p,$(length))) \
	  --out specs/wiring.toml

# Wiring model of the load matrix and the CMFB: the drawn matrix, its slice and the CMFB, and the matrix at
# trial load fingers (length,width in um), each extracted with capacitance alone, then the fit into the
# load block of specs/wiring.toml. Each extraction takes seconds on one core.
comma := ,
WIRING_LOAD_TRIALS := 2.0,2.37 2.5,2.37 4.0,2.37 3.0,2.2 3.0,2.5
load_trial_folder = build/wiring_loads/l$(subst .,p,$(subst $(comma),_w,$(1)))
load_trial_finger = --length $(word 1,$(subst $(comma), ,$(1))) --width $(word 2,$(subst $(comma), ,$(1)))

wiring-loads: layout
	$(BIN)/pennant wiring loads config --out build/wiring_loads/drawn
	signoff extract build/wiring_loads/drawn/pga_c.toml pga_loads pga_load_slice pga_cmfb --to build/wiring_loads/drawn/extracted
	$(foreach trial,$(WIRING_LOAD_TRIALS),$(BIN)/pennant wiring loads trial $(call load_trial_finger,$(trial)) \
	  --out $(call load_trial_folder,$(trial)) && signoff extract $(call load_trial_folder,$(trial))/pga_c.toml \
	  pga_loads pga_load_slice --to $(call load_trial_folder,$(trial))/extracted && ) true
	$(BIN)/pennant wiring loads fit --drawn build/wiring_loads/drawn \
	  $(foreach trial,$(WIRING_LOAD_TRIALS),--trial $(call load_trial_folder,$(trial))) --out specs/wiring.toml
