"""Sizing file and schematic views."""

import copy
import json
from pathlib import Path
import pytest

from pennant.kit import KitError
from pennant.units import load_unit_sizing
from pennant.views import clean_netlist, schematic_text, write_cell_views

CASE = "tests/cases/unit_sizing.json"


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
    body = load_unit_sizing(CASE)["cells"]["pga_array2_unit"]
    text = schematic_text("pga_array2_unit", body, Path(CASE))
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
    body = load_unit_sizing(CASE)["cells"]["pga_array2_unit"]
    write_cell_views("pga_array2_unit", body, tmp_path, "sky130", Path(CASE))
    text = (tmp_path / "netlist" / "pga_array2_unit.spice").read_text()
    assert ".subckt pga_array2_unit " + " ".join(body["ports"]) in text
    assert str(tmp_path) not in text
    for device in body["devices"]:
        pins = " ".join(device[terminal] for terminal in "dgsb")
        assert f"X{device['name']} {pins} {device['model']} " in text
    assert "m=" not in "".join(line for line in text.splitlines() if line.startswith(".subckt"))


def test_wrong_kit_fails(tmp_path):
    body = copy.deepcopy(load_unit_sizing(CASE)["cells"]["pga_array2_unit"])
    with pytest.raises(KitError, match="nokit"):
        write_cell_views("pga_array2_unit", body, tmp_path, "nokit", Path(CASE))
