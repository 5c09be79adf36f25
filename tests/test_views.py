"""Sizing file and schematic views."""

import copy
import json
import re
import time
from pathlib import Path
import pytest

from pennant.cells import load_cells
from pennant.kit import KitError, model_library, spice_init
from pennant.operating import Launcher, find_ngspice
from pennant.units import load_unit_sizing
from pennant.views import (check_netlist, clean_netlist, device_sizes, schematic_text, write_cell_views,
                           write_views)

CASE = "tests/cases/unit_sizing.json"
TWO_LEVEL = "tests/cases/two_level_cells.json"


def write_case(tmp_path, change):
    # Write a changed copy of the sizing case
    data = json.load(open(CASE))
    change(data)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def test_case_loads():
    print("loading the sizing case")
    data = load_unit_sizing(CASE)
    assert set(data["cells"]) == {"pga_array1_unit", "pga_array2_unit"}


def test_missing_file_fails(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        load_unit_sizing(tmp_path / "none.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text('{"cells": {"pga_array2_unit": ')
    with pytest.raises(KitError, match="cannot be read"):
        load_unit_sizing(path)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda data: data["cells"]["pga_array2_unit"]["devices"][1].update(nf=0), "nf"),
        (lambda data: data["cells"]["pga_array2_unit"]["devices"][1].update(w=-1.0), "w ="),
        (lambda data: data["cells"]["pga_array2_unit"]["devices"][1].update(l="2"), "l ="),
        (lambda data: data["cells"]["pga_array2_unit"]["devices"][1].pop("d"), "terminal d"),
        (lambda data: data["cells"]["pga_array2_unit"]["devices"][1].update(role="load"), "role"),
        (lambda data: data["cells"]["pga_array2_unit"]["devices"][1].update(model="nokit_nfet"), "model"),
        (lambda data: data["cells"]["pga_array2_unit"]["devices"][2].update(name="MA1"), "repeated"),
        (lambda data: data["cells"]["pga_array2_unit"]["ports"].append("spare"), "join no device"),
        (lambda data: data.update(cells={}), "no cells"),
    ],
)
def test_bad_device_fails(tmp_path, change, message):
    path = write_case(tmp_path, change)
    with pytest.raises(KitError, match=message):
        load_unit_sizing(path)


def test_schematic_places_every_device_and_port():
    print("writing the array 2 unit schematic")
    cells = load_unit_sizing(CASE)["cells"]
    body = cells["pga_array2_unit"]
    text = schematic_text("pga_array2_unit", cells, Path(CASE))
    for device in body["devices"]:
        assert f"name={device['name']} " in text
    for port in body["ports"]:
        assert f"lab={port}}}" in text
    assert text.count("devices/iopin.sym") == len(body["ports"])


def test_netlist_header_needs_sch_path(tmp_path):
    with pytest.raises(KitError, match="sch_path"):
        clean_netlist(".subckt pga_array2_unit a b\n.ends\n", tmp_path / "x.sch", "pga_array2_unit")


def test_netlist_needs_subckt(tmp_path):
    with pytest.raises(KitError, match="no .subckt"):
        clean_netlist("** sch_path: x.sch\nXM1 a b c d nfet\n", tmp_path / "x.sch", "pga_array2_unit")


def test_xschem_netlist_matches_devices(tmp_path):
    # Netlist the array 2 unit and compare device by device
    print("netlisting the array 2 unit with xschem")
    cells = load_unit_sizing(CASE)["cells"]
    body = cells["pga_array2_unit"]
    write_cell_views("pga_array2_unit", cells, tmp_path, "sky130", Path(CASE))
    text = (tmp_path / "netlist" / "pga_array2_unit.spice").read_text()
    assert ".subckt pga_array2_unit " + " ".join(body["ports"]) in text
    assert str(tmp_path) not in text
    for device in body["devices"]:
        pins = " ".join(device[terminal] for terminal in "dgsb")
        assert f"X{device['name']} {pins} {device['model']} " in text
    assert "m=" not in "".join(line for line in text.splitlines() if line.startswith(".subckt"))


def test_wrong_kit_fails(tmp_path):
    cells = copy.deepcopy(load_unit_sizing(CASE)["cells"])
    with pytest.raises(KitError, match="nokit"):
        write_cell_views("pga_array2_unit", cells, tmp_path, "nokit", Path(CASE))


def leg_pins(output):
    return {"out": output, "in": "in", "bias": "bias", "vdd": "vdd", "well": "vdd", "vss": "vss"}


def test_two_level_netlist(tmp_path):
    # Netlist the stage, three legs of one nfet and one pfet beside a bias nfet
    print("netlisting the two-level case with xschem")
    cells = load_cells(TWO_LEVEL)
    write_views(cells, tmp_path, "sky130", Path(TWO_LEVEL))
    text = (tmp_path / "netlist" / "stage.spice").read_text()
    lines = text.splitlines()
    assert str(tmp_path) not in text
    assert [line.split()[1] for line in lines if line.startswith(".subckt")] == ["stage", "leg"]
    assert "** sch_path: xschem/leg.sch" in lines
    assert "** sym_path: xschem/leg.sym" in lines

    print("checking the instance lines of the legs")
    legs = [line for line in lines if line.endswith(" leg")]
    assert legs == [f"XL{index} out{index} in bias vdd vdd vss leg" for index in (1, 2, 3)]
    assert not any("m=" in line for line in legs)

    print("checking the pfet terminals and the bias nfet")
    joined = text.replace("\n+ ", " ").splitlines()
    assert any(line.startswith("XMP out bias vdd well sky130_fd_pr__pfet_01v8 L=0.5 W=1.26 nf=1 ")
               and line.endswith(" mult=3 m=3") for line in joined)
    assert any(line.startswith("XMN out in vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 nf=1 ")
               and line.endswith(" mult=2 m=2") for line in joined)
    assert any(line.startswith("XMT bias bias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ")
               and line.endswith(" mult=2 m=2") for line in joined)

    print("checking that the netlist carries the finger's share of the diffusion")
    tail = next(line for line in joined if line.startswith("XMT "))
    assert " ad=0.145 as=0.29 pd=1.29 ps=2.58 " in tail

    print("checking the leg netlist on its own")
    leg = (tmp_path / "netlist" / "leg.spice").read_text()
    assert [line.split()[1] for line in leg.splitlines() if line.startswith(".subckt")] == ["leg"]

    print("rebuilding and comparing byte by byte")
    again = tmp_path / "again"
    write_views(cells, again, "sky130", Path(TWO_LEVEL))
    for view in ("xschem/stage.sch", "xschem/stage.sym", "xschem/leg.sch", "xschem/leg.sym",
                 "netlist/stage.spice", "netlist/leg.spice"):
        assert (again / view).read_bytes() == (tmp_path / view).read_bytes(), view


def test_pfet_labels_follow_kit_pins():
    # Put the pfet drain label at the bottom pin and the source label at the top pin
    cells = load_cells(TWO_LEVEL)
    text = schematic_text("leg", cells, Path(TWO_LEVEL))
    assert "C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP " in text
    assert "C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=out}" in text
    assert "C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=vdd}" in text
    assert "C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=well}" in text


def test_instance_labels_follow_symbol_pins(tmp_path):
    # Label every pin of each leg on the left edge of its symbol, in port order
    cells = load_cells(TWO_LEVEL)
    text = schematic_text("stage", cells, Path(TWO_LEVEL))
    assert "C {leg.sym} 400 300 0 0 {name=XL2}" in text
    for position, net in enumerate(["out2", "in", "bias", "vdd", "vdd", "vss"]):
        assert f"C {{devices/lab_pin.sym}} 320 {320 + 20 * position} 0 1 {{name=l{11 + position} lab={net}}}" in text
    write_views({"leg": cells["leg"]}, tmp_path, "sky130", Path(TWO_LEVEL))
    symbol = (tmp_path / "xschem" / "leg.sym").read_text()
    assert "B 5 -82.5 117.5 -77.5 122.5 {name=vss dir=inout}" in symbol


def test_cell_named_like_an_xschem_device(tmp_path):
    # Name the leg res, as xschem's devices library has a res.sym that must not win
    print("netlisting a subcell named res")
    cells = json.loads(Path(TWO_LEVEL).read_text().replace('"leg"', '"res"'))["cells"]
    write_views(cells, tmp_path, "sky130", Path(TWO_LEVEL))
    text = (tmp_path / "netlist" / "stage.spice").read_text()
    assert "XL1 out1 in bias vdd vdd vss res" in text.splitlines()
    assert ".subckt res out in bias vdd well vss" in text


def test_three_hundred_instances(tmp_path):
    # Netlist a top of 294 legs, as many as the PGA has slices
    print("netlisting 294 legs with xschem")
    cells = load_cells(TWO_LEVEL)
    count = 294
    cells["array"] = {
        "ports": ["in", "bias", "vdd", "vss"] + [f"out{index}" for index in range(count)],
        "instances": [{"name": f"XL{index}", "cell": "leg", "pins": leg_pins(f"out{index}")} for index in range(count)],
    }
    started = time.monotonic()
    write_views(cells, tmp_path, "sky130", Path(TWO_LEVEL))
    print(f"netlisted in {time.monotonic() - started:.1f} s")
    text = (tmp_path / "netlist" / "array.spice").read_text()
    lines = text.splitlines()
    assert sum(line.endswith(" leg") and line.startswith("XL") for line in lines) == count
    assert [line.split()[1] for line in lines if line.startswith(".subckt")] == ["array", "leg"]


def test_missing_subcell_views_fail(tmp_path):
    # Netlist the stage before its leg has a symbol
    cells = load_cells(TWO_LEVEL)
    with pytest.raises(KitError, match="lacks symbols: XL1 -  leg  IS MISSING"):
        write_cell_views("stage", cells, tmp_path, "sky130", Path(TWO_LEVEL))


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KitError, match="xschem is not on PATH"):
        write_views(load_cells(TWO_LEVEL), tmp_path, "sky130", Path(TWO_LEVEL))


GOOD_STAGE = """** stage: netlisted by xschem
.subckt stage out1 out2 out3 in bias vdd vss
*.PININFO out1:B out2:B out3:B in:B bias:B vdd:B vss:B
XMT bias bias vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.145 as=0.29 pd=1.29 ps=2.58
+ sa=0 mult=2 m=2
XL1 out1 in bias vdd vdd vss leg
XL2 out2 in bias vdd vdd vss leg
XL3 out3 in bias
+ vdd vdd vss leg
.ends

** sch_path: xschem/leg.sch
.subckt leg out in bias vdd well vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 mult=2 m=2
XMP out bias vdd well sky130_fd_pr__pfet_01v8 L=0.5 W=1.26 nf=1 ad=0.2436 as=0.2436 pd=2.06667 ps=2.06667 mult=3 m=3
.ends
"""


def test_good_netlist_passes():
    check_netlist(GOOD_STAGE, "stage", load_cells(TWO_LEVEL))


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("XL2 out2 in bias vdd vdd vss leg", "XL2 out2 in bias vdd vdd vss leg m=1", "XL2 carries m=1"),
        ("XL2 out2 in bias vdd vdd vss leg", "XL2 out2 in bias vdd vdd vss leg mult=2", "XL2 carries mult=2"),
        ("XL2 out2 in bias vdd vdd vss leg", "XL2 out2 in bias vdd vss vdd leg", "instance line XL2 out2"),
        ("XL2 out2 in bias vdd vdd vss leg\n", "", r"\['XL2'\] are missing"),
        ("XL3 out3", "XL4 out3", r"lines \['XL4'\] are not in the cell"),
        ("XL2 out2 in bias vdd vdd vss leg", "XL1 out1 in bias vdd vdd vss leg", "XL1 is written twice"),
        ("** stage: netlisted", ".ends\n** stage: netlisted", ".ends without .subckt"),
        ("XMP out bias vdd well", "XMP vdd bias out well", "device line XMP vdd bias out well"),
        ("W=1.26 nf=1", "W=3.78 nf=3", "carry L=0.5 W=1.26 ad=0.2436"),
        ("W=1.26 nf=1", "W=1.26 nf=3", "carry L=0.5 W=1.26 ad=0.2436"),
        ("mult=3 m=3", "mult=3 m=1", "carry L=0.5 W=1.26 ad=0.2436"),
        ("mult=3 m=3", "mult=1 m=3", "carry L=0.5 W=1.26 ad=0.2436"),
        ("ad=0.2436 as=0.2436 pd=2.06667", "ad=0.3654 as=0.2436 pd=2.06667", "carry L=0.5 W=1.26 ad=0.2436"),
        ("sky130_fd_pr__pfet_01v8 ", "sky130_fd_pr__nfet_01v8 ", "device line XMP"),
        (".subckt leg out in bias vdd well vss", ".subckt leg out in bias vdd vss well", "ports"),
        (".subckt leg", ".subckt other", r"subcircuits \['leg'\] are missing and \['other'\]"),
        ("\n.ends\n\n**", "\n\n**", ".subckt leg starts inside .subckt stage"),
        ("XMN out in vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 nf=1 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 mult=2 m=2\nXMP",
         "XMP", r"\['XMN'\] are missing"),
    ],
)
def test_bad_netlist_fails(old, new, message):
    assert old in GOOD_STAGE
    with pytest.raises(KitError, match=message):
        check_netlist(GOOD_STAGE.replace(old, new, 1), "stage", load_cells(TWO_LEVEL))


def test_netlist_with_repeated_subcircuit_fails():
    leg = GOOD_STAGE[GOOD_STAGE.index("** sch_path"):]
    with pytest.raises(KitError, match=".subckt leg is written twice"):
        check_netlist(GOOD_STAGE + leg, "stage", load_cells(TWO_LEVEL))


def test_netlist_without_ends_fails():
    with pytest.raises(KitError, match=".subckt leg has no .ends"):
        check_netlist(GOOD_STAGE.rstrip().removesuffix(".ends"), "stage", load_cells(TWO_LEVEL))


def test_netlist_line_outside_subcircuits_fails():
    with pytest.raises(KitError, match="outside every subcircuit"):
        check_netlist(GOOD_STAGE + ".include /nokit/models.spice\n", "stage", load_cells(TWO_LEVEL))


def test_clean_netlist_names_subcell_files(tmp_path):
    folder = tmp_path / "xschem"
    text = (
        f"** sch_path: {folder}/stage.sch\n.subckt stage a\n.ends\n"
        f"** sym_path: {folder}/leg.sym\n** sch_path: {folder}/leg.sch\n.subckt leg a\n.ends\n"
    )
    cleaned = clean_netlist(text, folder / "stage.sch", "stage")
    assert str(tmp_path) not in cleaned
    assert "** sym_path: xschem/leg.sym\n** sch_path: xschem/leg.sch\n" in cleaned


def test_clean_netlist_refuses_outside_path(tmp_path):
    folder = tmp_path / "xschem"
    text = f"** sch_path: {folder}/stage.sch\n.subckt stage a\n.ends\n** sym_path: {tmp_path}/other/leg.sym\n"
    with pytest.raises(KitError, match="which is not in"):
        clean_netlist(text, folder / "stage.sch", "stage")


def test_clean_netlist_refuses_stray_absolute_path(tmp_path):
    folder = tmp_path / "xschem"
    text = f"** sch_path: {folder}/stage.sch\n.subckt stage a\n.include {folder}/leg.spice\n.ends\n"
    with pytest.raises(KitError, match="carries the absolute path"):
        clean_netlist(text, folder / "stage.sch", "stage")


def test_one_finger_keeps_the_symbol_diffusion():
    print("sizing one finger of 0.42 um")
    sizes = device_sizes({"w": 0.42, "l": 0.15, "nf": 1})
    assert sizes == {"L": "0.15", "W": "0.42", "nf": "1", "ad": "0.1218", "as": "0.1218", "pd": "1.42",
                     "ps": "1.42", "mult": "1"}


@pytest.mark.parametrize("fingers", [2, 3, 4, 132])
def test_fingers_keep_the_diffusion_of_the_whole_device(fingers):
    print(f"sizing {fingers} fingers of 1.992 um")
    width = 1.992
    sizes = device_sizes({"w": width, "l": 2.0, "nf": fingers})
    assert (sizes["W"], sizes["nf"], sizes["mult"]) == ("1.992", "1", str(fingers))

    # Compare the copies with the symbol's formulas for W = width * nf at nf fingers
    total = width * fingers
    drains = int((fingers + 1) / 2)
    sources = int((fingers + 2) / 2)
    whole = {"ad": drains * total / fingers * 0.29, "as": sources * total / fingers * 0.29,
             "pd": 2 * drains * (total / fingers + 0.29), "ps": 2 * sources * (total / fingers + 0.29)}
    for key, value in whole.items():
        assert fingers * float(sizes[key]) == pytest.approx(value, rel=1e-5), key


@pytest.mark.parametrize("fingers", [0, -1, 2.0, True, None])
def test_garbled_finger_count_fails(fingers):
    with pytest.raises(KitError, match="nf"):
        device_sizes({"w": 1.0, "l": 1.0, "nf": fingers})


def threshold_deck(process, temperature):
    # Put the finger form beside two single fingers and the total-width form of one tail
    finger = " ".join(f"{key}={value}" for key, value in device_sizes({"w": 0.56, "l": 2.5, "nf": 2}).items())
    single = "L=2.5 W=0.56 nf=1 ad=0.0812 as=0.1624 pd=0.85 ps=1.7"
    lines = [f"* threshold of a two-finger tail at {process}", f'.lib "{model_library("sky130")}" {process}',
             f".temp {temperature}", "vg g 0 0.9", "vd d 0 0.5",
             f"xform d g 0 0 sky130_fd_pr__nfet_01v8 {finger} m=2",
             f"xone d g 0 0 sky130_fd_pr__nfet_01v8 {single}",
             f"xtwo d g 0 0 sky130_fd_pr__nfet_01v8 {single}",
             "xwide d g 0 0 sky130_fd_pr__nfet_01v8 L=2.5 W=1.12 nf=2 ad=0.1624 as=0.3248 pd=1.7 ps=3.4",
             ".control", "op"]
    for name in ("xform", "xone", "xwide"):
        lines.append(f"print @m.{name}.msky130_fd_pr__nfet_01v8[vth] @m.{name}.msky130_fd_pr__nfet_01v8[id]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_values(output):
    # Read the printed threshold and current of each device
    found = {}
    for name, quantity, value in re.findall(r"^@m\.(\w+)\.\S+\[(vth|id)\] = (\S+)$", output, re.MULTILINE):
        found.setdefault(name, {})[quantity] = float(value)
    if sorted(found) != ["xform", "xone", "xwide"] or any(len(values) != 2 for values in found.values()):
        raise AssertionError(f"ngspice printed {found}")
    return found


@pytest.mark.parametrize("process, temperature, wide_shift_mv", [("ss", 85, 3.0), ("tt", 27, 0.0)])
def test_finger_form_matches_the_extracted_fingers(tmp_path, process, temperature, wide_shift_mv):
    print(f"running one tail three ways at {process}")
    launcher = Launcher(find_ngspice(), spice_init("sky130") + "set num_threads=1\n")
    output, _ = launcher.run(tmp_path / process, "threshold", threshold_deck(process, temperature))
    values = device_values(output)

    # Hold the finger form to two single fingers, as Magic extracts them
    assert values["xform"]["vth"] == pytest.approx(values["xone"]["vth"], abs=1e-5)
    assert values["xform"]["id"] == pytest.approx(2 * values["xone"]["id"], rel=1e-4)

    # Show the shift that the total-width form misses where the corner moves the threshold
    shift_mv = (values["xone"]["vth"] - values["xwide"]["vth"]) * 1e3
    print(f"{process}: the single fingers sit {shift_mv:.2f} mV above the total-width form")
    if wide_shift_mv:
        assert shift_mv > wide_shift_mv
    else:
        assert abs(shift_mv) < 0.01
