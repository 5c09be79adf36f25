"""Hierarchical cell set checker."""

import json

import pytest

from pennant.cells import check_cells, descendants, load_cells, order, top_cells
from pennant.kit import KitError

CASE = "tests/cases/two_level_cells.json"


def case_cells():
    # Read a fresh copy of the two-level case
    return json.load(open(CASE))["cells"]


def leg_device(cells, name):
    return next(device for device in cells["leg"]["devices"] if device["name"] == name)


def stage_instance(cells, name):
    return next(instance for instance in cells["stage"]["instances"] if instance["name"] == name)


def add_spare_leg_port(cells):
    # Give the leg a port that every stage instance maps but no leg device uses
    cells["leg"]["ports"].append("spare")
    for instance in cells["stage"]["instances"]:
        instance["pins"]["spare"] = "vss"


def add_bank(cells):
    # Put a third level on top, with a direct leg beside two stages
    stage_pins = {port: port for port in cells["stage"]["ports"]}
    leg_pins = {"out": "out1", "in": "in", "bias": "bias", "vdd": "vdd", "well": "vdd", "vss": "vss"}
    cells["bank"] = {
        "ports": cells["stage"]["ports"],
        "instances": [
            {"name": "XS1", "cell": "stage", "pins": stage_pins},
            {"name": "XS2", "cell": "stage", "pins": stage_pins},
            {"name": "XL1", "cell": "leg", "pins": leg_pins},
        ],
    }
    return cells


def test_case_passes():
    print("checking the two-level case")
    cells = load_cells(CASE)
    assert set(cells) == {"stage", "leg"}


def test_missing_file_fails(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        load_cells(tmp_path / "none.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "cells.json"
    path.write_text('{"cells": {"leg": ')
    with pytest.raises(KitError, match="cannot be read"):
        load_cells(path)


@pytest.mark.parametrize("text", ['{"kit": "sky130"}', '{"cells": {}}', '{"cells": []}', "[]"])
def test_file_without_cells_fails(tmp_path, text):
    path = tmp_path / "cells.json"
    path.write_text(text)
    with pytest.raises(KitError, match="has no cells"):
        load_cells(path)


def test_error_names_file_and_cell(tmp_path):
    cells = case_cells()
    cells["leg"]["ports"] = []
    path = tmp_path / "cells.json"
    path.write_text(json.dumps({"cells": cells}))
    with pytest.raises(KitError, match=rf"sizing file {path}, cell leg: no ports"):
        load_cells(path)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda cells: cells.clear(), "case: no cells"),
        (lambda cells: cells.update(leg=[]), "cell leg: not a table"),
        (lambda cells: cells["leg"]["devices"].append("MX"), "cell leg: a device is not a table"),
        (lambda cells: cells["stage"]["instances"].append("XL4"), "cell stage: an instance is not a table"),
        (lambda cells: cells["leg"].update(ports=[]), "cell leg: no ports"),
        (lambda cells: cells["leg"].pop("ports"), "cell leg: no ports"),
        (lambda cells: cells["leg"]["ports"].append("out"), r"ports \['out'\] are repeated"),
        (lambda cells: cells["leg"].update(devices=[]), "no devices and no instances"),
        (lambda cells: cells["stage"].update(instances={}), "must be lists"),
        (lambda cells: cells.update({"leg cell": cells.pop("leg")}), "not a plain word"),
        (lambda cells: leg_device(cells, "MP").pop("b"), "device MP: terminal b has no net"),
        (lambda cells: leg_device(cells, "MP").pop("d"), "device MP: terminal d has no net"),
        (lambda cells: leg_device(cells, "MP").update(s=""), "terminal s: net ''"),
        (lambda cells: leg_device(cells, "MP").update(g="g p"), "terminal g: net 'g p'"),
        (lambda cells: leg_device(cells, "MP").update(w=0), "w = 0 is not a positive"),
        (lambda cells: leg_device(cells, "MP").update(w=-0.42), "w = -0.42 is not a positive"),
        (lambda cells: leg_device(cells, "MP").update(l=0.0), "l = 0.0 is not a positive"),
        (lambda cells: leg_device(cells, "MP").update(l=True), "l = True is not a positive"),
        (lambda cells: leg_device(cells, "MP").update(w=False), "w = False is not a positive"),
        (lambda cells: leg_device(cells, "MP").update(w="1.26"), "w = '1.26' is not a positive"),
        (lambda cells: leg_device(cells, "MP").update(w=float("inf")), "w = inf is not a positive"),
        (lambda cells: leg_device(cells, "MP").pop("l"), "l = None is not a positive"),
        (lambda cells: leg_device(cells, "MP").update(nf=0), "nf = 0 is not a positive whole"),
        (lambda cells: leg_device(cells, "MP").update(nf=2.0), "nf = 2.0 is not a positive whole"),
        (lambda cells: leg_device(cells, "MP").update(nf=True), "nf = True is not a positive whole"),
        (lambda cells: leg_device(cells, "MP").update(model="sky130_fd_pr__pfet_g5v0d10v5"), "model"),
        (lambda cells: leg_device(cells, "MP").update(model="nokit_pfet"), "model 'nokit_pfet' is not one of"),
        (lambda cells: leg_device(cells, "MP").update(name="MN"), "device name 'MN' is repeated"),
        (lambda cells: leg_device(cells, "MP").update(name="mn"), "device name 'mn' is repeated"),
        (lambda cells: stage_instance(cells, "XL2").update(name="XL1"), "instance name 'XL1' is repeated"),
        (lambda cells: cells["stage"]["devices"][0].update(name="L3"), "instance name 'XL3' is repeated"),
        (lambda cells: stage_instance(cells, "XL2").update(name="L2"), "does not start with X"),
        (lambda cells: stage_instance(cells, "XL2").update(cell="nocell"), "cell 'nocell' is not in the cell set"),
        (lambda cells: stage_instance(cells, "XL2").pop("cell"), "instance XL2: names no cell"),
        (lambda cells: stage_instance(cells, "XL2")["pins"].pop("well"), r"misses ports \['well'\] of leg"),
        (lambda cells: stage_instance(cells, "XL2")["pins"].update(spare="vss"), r"has \['spare'\], which are not"),
        (lambda cells: stage_instance(cells, "XL2").update(m=2), "XL2: carries m; repeat the instance"),
        (lambda cells: stage_instance(cells, "XL2").update(mult=1), "XL2: carries mult; repeat the instance"),
        (lambda cells: stage_instance(cells, "XL2").update(M=2), "XL2: carries M; repeat the instance"),
        (add_spare_leg_port, r"cell leg: ports \['spare'\] join no device"),
        (lambda cells: cells["stage"]["ports"].append("spare"), r"cell stage: ports \['spare'\] join no device"),
    ],
)
def test_bad_cell_set_fails(change, message):
    cells = case_cells()
    change(cells)
    with pytest.raises(KitError, match=message):
        check_cells(cells, "case")


def test_hierarchy_loop_fails():
    print("checking a loop leg -> stage -> leg")
    cells = case_cells()
    pins = {port: port for port in cells["stage"]["ports"]}
    cells["leg"]["instances"].append({"name": "XBACK", "cell": "stage", "pins": pins})
    with pytest.raises(KitError, match="hierarchy loop (stage -> leg -> stage|leg -> stage -> leg)"):
        check_cells(cells, "case")


def test_cell_inside_itself_fails():
    cells = case_cells()
    pins = {port: port for port in cells["leg"]["ports"]}
    cells["leg"]["instances"].append({"name": "XSELF", "cell": "leg", "pins": pins})
    with pytest.raises(KitError, match="hierarchy loop leg -> leg"):
        check_cells(cells, "case")


def test_tiny_sizes_pass():
    # Accept the smallest values just inside each limit
    cells = case_cells()
    leg_device(cells, "MP").update(w=1e-6, l=1e-6, nf=1)
    check_cells(cells, "case")


def test_port_used_only_by_an_instance_passes():
    cells = case_cells()
    assert all("out1" not in device.values() for device in cells["stage"]["devices"])
    check_cells(cells, "case")


def test_order_puts_children_first():
    print("ordering the two-level case, top first in the file")
    assert list(case_cells()) == ["stage", "leg"]
    assert order(case_cells()) == ["leg", "stage"]


@pytest.mark.parametrize("bank_first", [False, True])
def test_order_of_three_levels(bank_first):
    # Order the same set in both file orders
    cells = add_bank(case_cells())
    if bank_first:
        cells = {"bank": cells["bank"], "leg": cells["leg"], "stage": cells["stage"]}
    check_cells(cells, "case")
    ordered = order(cells)
    assert sorted(ordered) == ["bank", "leg", "stage"]
    assert ordered.index("leg") < ordered.index("stage") < ordered.index("bank")
    assert top_cells(cells) == ["bank"]
    assert descendants(cells, "bank") == ["leg", "stage"]


def test_top_cells_of_two_tops():
    cells = case_cells()
    cells["spare_leg"] = cells["leg"]
    assert top_cells(cells) == ["stage", "spare_leg"]
    assert top_cells({"leg": cells["leg"]}) == ["leg"]


def test_order_names_unknown_cell():
    cells = case_cells()
    stage_instance(cells, "XL1")["cell"] = "nocell"
    with pytest.raises(KitError, match="'nocell' is instantiated but not in the cell set"):
        order(cells)
