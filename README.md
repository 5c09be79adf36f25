# pennant

`pennant` sizes analog baseband blocks on the sky130 PDK from gm/ID equations, draws them and proves them in ngspice after extraction. Its first block is the 5-bit all-NMOS reconfigurable programmable gain amplifier (PGA) of "A Binary-Weighted Switching and Reconfiguration-Based Programmable Gain Amplifier" (Section IV), with its own common-mode feedback, on 1.8 V with 0.5 pF across the outputs. The review findings of the plan are in `doc/design_review.rst`, the first finger sizing in `doc/unit_cells.rst`, the block sizing and the finger length study in `doc/pga_sizing.rst`, the two slice matrices of the arrays in `doc/arrays.rst`, the PMOS load matrix in `doc/loads.rst`, the CMFB and bias cells in `doc/cmfb_layout.rst`, the bias study of the trim range in `doc/loads_bias_study.rst`, and the specification is `signoff/pga.limits.toml`.

## What is built

| Part | State |
|---|---|
| gm/ID tables of `nfet_01v8`, `nfet_01v8_lvt`, `pfet_01v8`, `pfet_01v8_lvt` at the five corners | built by `pennant gmid` |
| Gain law of the reference, beside its published figures (`pennant law`) | built |
| Unit-cell sizing with the first conductance rule (`pennant size unit`), kept for the unit-cell views | built |
| Whole-block sizing from the specification (`pennant size pga`), with the finger length study over the lengths of the tables | built, with its report in `build/pga/sizing_report.txt` and the length table in `doc/pga_sizing.rst` |
| Mismatch calibration of the finger from a 30-sample run (`pennant mismatch`, `specs/mismatch.toml`) | built, from the run of commit 89f1e7f |
| Full PGA schematic (294 slices, PMOS load units, CMFB with trim, bias, XNOR decoder, role switches) | schematics and netlists in `xschem/` and `netlist/`, see `doc/pga_sizing.rst` |
| Operating point of every device at every code and corner, and the gain at `tt` (`pennant operating`) | built |
| Testbench decks `ac`, `cmstep`, `noise` and `iip3` (`pennant benches`), their measurement (`pennant measure`) and the `spread` command (`pennant spread`) | built, run on the schematic by `signoff run`, with the figures in `doc/pga.rst` |
| `pga_slice` and `pga_arrays`, each array as its own common-centroid matrix (231 and 63 slices) with its dummy ring and tail-gate switches, the second mirrored about the output axis (`pennant layout`) | layout, with DRC, LVS and extraction with wire resistance passing in `signoff run`, see `doc/arrays.rst` and `doc/placement.rst` |
| `pga_loads`, the PMOS load matrix of both arrays (294 slices of four fingers drawn A A B B) in a banded common-centroid placement with its dummy ring, one n-well with an n-tap strip in every slice, and the switch pairs of the switched segments (`pennant layout`) | layout, with DRC, LVS and extraction with capacitance alone passing in `signoff run`, see `doc/loads.rst` and `doc/loads_placement.rst` |
| `pga_cmfb` and `pga_bias`, each pair in common centroid with a dummy at every row end, p-taps on `vss` and the PMOS rows in one n-well with n-taps on `vdd` (`pennant layout`) | layout, with DRC, LVS and extraction with capacitance alone passing in `signoff run`, see `doc/cmfb_layout.rst` |
| Effective gate-line resistance of the extracted matrices against the hand value of the drawing and the sizing's `gate_line_ohm` (`pennant gateline`) | built, checked by the flow tests in CI, figures in `doc/arrays.rst` |
| The `ac` bench with the extracted matrices at five corners, and the peaking of every code side by side (`pennant extracted`) | built, run outside CI, figures in `doc/arrays.rst` |
| Output common mode and trim current of each side at `tt` over mismatch samples, on the schematic or with extracted cells in place (`pennant commonmode`) | built, run outside CI by `make commonmode` and `make commonmode-extracted`, checked on the schematic by the flow tests in CI |
| Threshold gradient between the two matrices, in closed form from gm/ID and in ngspice (`pennant gradient`) | built, the simulation checked by the flow tests in CI, figures in `doc/arrays.rst` |
| Wiring capacitance model of the slice matrices, fitted to the two matrices extracted with capacitance alone at three finger lengths (`pennant wiring`, `specs/wiring.toml`) | built, fitted outside CI by `make wiring`, figures in `doc/arrays.rst` |
| Wiring capacitance model of the load matrix, fitted to the matrix extracted with capacitance alone at six load fingers, and the CMFB's wiring on the outputs (`pennant wiring loads`, the load block of `specs/wiring.toml`) | built, fitted outside CI by `make wiring-loads`, not yet counted by the sizing, figures in `doc/loads_wiring.rst` |
| Layout of the decoder, role switches and top cell, the fault, LDO, retargeting | not built yet, each listed in `signoff/pending` |

## Set-up on a fresh machine

You need the tools of the sky130 analog flow on `PATH` and the PDK under `$PDK_ROOT`.

| Tool | Used for |
|---|---|
| Python 3.11 with `venv` | the `pennant` package, installed into `.venv` with numpy and klayout |
| ngspice | gm/ID sweeps and benches |
| xschem | netlisting the emitted schematics |
| Magic | drawing devices with the kit's generators |
| KLayout (Python module `klayout.db`) | placement and wiring |
| netgen | LVS, run by `signoff` |
| `signoff` | the project's sign-off |
| make | the build |

Two commands cover the project:

```sh
make pga     # the main job: tables, sizing, views, layout, operating point and signoff run
make test    # the unit tests, then make pga and make extract-c, then the tests that read what it built; this is what CI runs
```

`make pga` ends with the verdict of `signoff run signoff/pga.toml`. Before it, `make operating` fails when a device that must be saturated is not, unless a row `op:CORNER:DEVICE` of `signoff/pending` lists it. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason, and the block is not signed off.

Set `JOBS` to the number of parallel ngspice runs of the gm/ID sweep, for example `make pga JOBS=4`.

## Targets

| Target | Produces |
|---|---|
| `make install` | `.venv` with the `pennant` package and its dependencies |
| `make gmid` | gm/ID tables in `build/gmid/` |
| `make size` | `build/pga/unit.json` and `build/pga/sizing.json`, the unit cell and whole-block sizings, with their reports |
| `make views` | xschem schematics, symbols and SPICE netlists of both sizings, and the testbench decks, in `build/views/` |
| `make operating` | the operating point report and the gain comparison at `tt` in `build/pga/operating/` |
| `make update-views` | copies the rebuilt views over the committed ones in `xschem/`, `netlist/` and `benches/` |
| `make layout` | `build/gds/pga_slice.gds`, `build/gds/pga_arrays.gds`, `build/gds/pga_loads.gds`, `build/gds/pga_cmfb.gds`, `build/gds/pga_bias.gds`, the device cells, the placements in `build/gds/pga_arrays_placement.json` and `build/gds/pga_loads_placement.json` and their reports `build/layout/placement.rst` and `build/layout/loads_placement.rst` |
| `make update-layout` | copies the rebuilt placement reports over `doc/placement.rst` and `doc/loads_placement.rst` |
| `make signoff` | `signoff run signoff/pga.toml` on what was just built |
| `make extracted-ac` | extracts `pga_arrays` with resistance and runs the `ac` deck with it in place of its schematic at the five corners, with `JOBS` runs at once; each run takes about 20 to 30 minutes on one thread, so it is not part of `make pga` |
| `make extract-c` | extracts `pga_arrays`, `pga_loads` and `pga_cmfb` with capacitance alone into `build/extracted_c/netlists/`, which the flow tests compare with the extraction with resistance |
| `make extracted-c` | extracts `pga_arrays`, `pga_loads` and `pga_cmfb` with capacitance alone and runs the `ac` deck with them in place of their schematics at the five corners, with `JOBS` runs at once, then prints each one's wiring on its port nets; each run takes three to six minutes on one thread |
| `make commonmode` | the operating point at codes 0, 15, 16 and 31 at `tt` without mismatch and for 30 mismatch samples, with the output common mode and the trim current of each side against the trim range of the sizing, in `build/commonmode/schematic/report.md`; the samples take about a minute with `JOBS=3` |
| `make commonmode-extracted` | the same with `pga_arrays`, `pga_loads` and `pga_cmfb` replaced by their extractions with capacitance alone, which it makes first with `make extract-c`, in `build/extracted_c/commonmode/report.md` |
| `make cmstep-extracted` | after `make extracted-c`, the `cmstep` deck at `tt`, `ff_cold` and `ff_hot` on the schematic and with the three extracted cells, by `studies/cmstep_extracted.py`, in `build/study_cmstep/`; each extracted run takes about ten minutes on one thread |
| `make wiring` | extracts `pga_slice` and `pga_arrays` with capacitance alone, draws and extracts the matrices at finger lengths of 1.0 um and 0.5 um in `build/wiring/`, and fits `specs/wiring.toml`, holding the gate terms that two matrices cannot tell apart from the file it replaces, in about six minutes |
| `make wiring-loads` | extracts `pga_loads`, the slice cut from it and `pga_cmfb` with capacitance alone, draws and extracts the load matrix at five trial load fingers in `build/wiring_loads/`, and fits the load block of `specs/wiring.toml`, in about a minute and a half once the block is drawn |

Schematics, symbols, netlists and testbench decks are generated and committed. `signoff` compares them with the rebuilt ones, so after a change of the sizing you run `make update-views` and commit the result. GDS, extraction output and waveforms are never committed.

## Benches

`signoff run` runs each deck of `benches/` on the netlist it hands over, which is the schematic until the layout exists. Each deck instantiates `pga`, takes its supply from `{vdd}`, writes its data into its run folder, and `pennant measure BENCH` prints the figures from there. The `spread` bench is a command that runs the `ac` deck at all five corners under its own model headers. To run one bench while you work, use `signoff sim signoff/pga.toml ac --corner tt --schematic --samples 0`.

| Bench | Figures | Method |
|---|---|---|
| `ac` | `codes_monotonic`, `span_db`, `gain_error_db`, `peaking_db`, `bw_top_mhz`, `supply_ma` | op and an AC sweep from 100 kHz to 1 GHz at all 32 codes in one run, gain at 1 MHz; the deck also writes the output common mode of each code to `ac_common.txt`, which `pennant extracted` reports and `pennant measure ac` leaves alone |
| `spread` | `gain_spread_db` | the `ac` deck at the five corners of the specification |
| `cmstep` | `overshoot_pct` | a common-mode current step into both outputs at codes 0, 15, 16 and 31 |
| `noise` | `input_nv_rthz` | ngspice `noise` at code 31, referred to the differential input |
| `iip3` | `top_dbm`, `bottom_dbm` | two-tone transient at codes 31 and 0, FFT in `pennant measure` |

## Repository layout

| Folder | Contents |
|---|---|
| `src/pennant/` | the tool |
| `specs/` | design targets that the tool reads |
| `xschem/` | emitted schematics and symbols |
| `netlist/` | xschem netlists of the schematics |
| `benches/` | the emitted ngspice testbench decks |
| `layout/` | Magic Tcl for the device generators |
| `signoff/` | `pga.toml`, the copy of the locked limits, and `pending` |
| `doc/` | the review table and short reports |
| `tests/` | unit tests, with `cases/`, `fixtures/` and `faults/` |
