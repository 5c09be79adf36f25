"""CMFB and bias layout tests."""

import copy
import itertools
import json
import math
from pathlib import Path

import klayout.db as db
import pytest

from pennant import layout_analog
from pennant.kit import KitError
from pennant.layout_cell import DIFF, POLY
from pennant.layout_checks import check_port_labels
from pennant.layout_devices import draw_devices

CASES = Path(__file__).parent / "cases"
SIZING = CASES / "arrays_sizing.json"

# Metal of every port of both cells, by GDS layer
PORT_METAL = 70


@pytest.fixture(scope="module")
def cells():
    return json.loads(SIZING.read_text())["cells"]


@pytest.fixture(scope="module")
def drawn(cells, tmp_path_factory):
    # Draw both cells once from the test sizing, and write each to its own GDS
    folder = tmp_path_factory.mktemp("analog")
    variants = layout_analog.cmfb_variants(cells) + layout_analog.bias_variants(cells)
    print(f"drawing {len(variants)} variants of pga_cmfb and pga_bias into {folder}", flush=True)
    draw_devices(variants, folder / "devices", "sky130")
    layout = db.Layout()
    layout.dbu = 0.001
    result = {}
    for name, draw in (("pga_cmfb", layout_analog.draw_cmfb), ("pga_bias", layout_analog.draw_bias)):
        cell = draw(layout, cells, folder / "devices")
        path = folder / f"{name}.gds"
        cell.cell.write(str(path))
        result[name] = (cell, path)
    return result


def changed(cells, cell, device, **values):
    # Copy of the cells with one device's fields replaced, or the device removed when values is empty
    copied = copy.deepcopy(cells)
    devices = copied[cell]["devices"]
    if not values:
        copied[cell]["devices"] = [one for one in devices if one["name"] != device]
    for one in devices:
        if one["name"] == device:
            one.update(values)
    return copied


def gate_count(path, name):
    # Count the gates, poly over diffusion, of a written cell
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    regions = []
    for layer in (DIFF, POLY):
        index = layout.find_layer(*layer)
        regions.append(db.Region(cell.begin_shapes_rec(index)).merged())
    return (regions[0] & regions[1]).count()


# Drawn cells


@pytest.mark.parametrize("name", ["pga_cmfb", "pga_bias"])
def test_ports_are_labelled_on_met3(drawn, cells, name):
    _, path = drawn[name]
    labels = check_port_labels(path, name, cells[name]["ports"])
    print(f"{name}: labels {labels}", flush=True)
    assert all(metals == {PORT_METAL} for metals in labels.values())


@pytest.mark.parametrize("name", ["pga_cmfb", "pga_bias"])
def test_every_finger_of_the_sizing_is_drawn_with_a_dummy_at_each_row_end(drawn, cells, name):
    cell, path = drawn[name]
    fingers = sum(device["nf"] for device in cells[name]["devices"])
    dummies = 2 * len(cell.rows)
    print(f"{name}: {fingers} fingers and {dummies} dummies in {len(cell.rows)} rows", flush=True)
    assert gate_count(path, name) == fingers + dummies
    for row in cell.rows:
        assert row.fingers[0].device is None and row.fingers[-1].device is None
        assert all(finger.device for finger in row.fingers[1:-1])


def test_dummies_tie_every_terminal_to_one_net(drawn):
    for name in ("pga_cmfb", "pga_bias"):
        for row in drawn[name][0].rows:
            for finger in (row.fingers[0], row.fingers[-1]):
                assert finger.left == finger.right == finger.gate


def test_cmfb_loads_sit_in_one_nwell_with_taps_on_vdd(drawn):
    cell, path = drawn["pga_cmfb"]
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("pga_cmfb")
    well = db.Region(top.shapes(layout.find_layer(*layout_analog.NWELL))).merged()
    print(f"pga_cmfb: {well.count()} n-well shapes, bbox {well.bbox()}", flush=True)
    assert well.count() == 1
    for row in cell.rows:
        inside = row.name.startswith("load")
        assert inside == well.bbox().contains(db.Point(0, row.origin))


def test_centroids_lie_within_the_count_limits(drawn):
    # Within a tenth of a finger pitch for even pairs and the mirror, and 0.3 pitch for the odd sense row
    cmfb = drawn["pga_cmfb"][0].offsets
    bias = drawn["pga_bias"][0].offsets
    worst = {group: max(math.hypot(*offset) for offset in offsets.values()) for group, offsets in {**cmfb, **bias}.items()}
    print(f"worst centroid offsets in nm: {worst}", flush=True)
    assert worst["tail"] < 1 and worst["diode"] < 1
    assert worst["sense"] <= 0.3 * 1290 + 1
    assert worst["mirror"] <= 0.1 * 1090 + 1
    assert worst["load"] < 300


# Arrangements


def test_sense_walk_draws_each_device_its_count_on_ring_strips(cells):
    devices = layout_analog.named_devices(cells["pga_cmfb"], "pga_cmfb", layout_analog.CMFB_SENSE)
    fingers = layout_analog.sense_walk(devices)
    print("sense row:", " ".join(finger.device or "D" for finger in fingers), flush=True)
    for device in devices:
        own = [finger for finger in fingers if finger.device == device["name"]]
        assert len(own) == device["nf"]
        assert all({finger.left, finger.right} == {device["d"], device["s"]} and finger.gate == device["g"] for finger in own)


@pytest.mark.parametrize("count", [2, 3])
def test_sense_walk_reaches_the_least_offset_of_every_strip_choice(cells, count):
    devices = copy.deepcopy(layout_analog.named_devices(cells["pga_cmfb"], "pga_cmfb", layout_analog.CMFB_SENSE))
    for device in devices:
        device["nf"] = count
    fingers = layout_analog.sense_walk(devices)

    # Try every net on every strip, drains and sources in turn, and keep the walks of the right counts
    by_ends = {frozenset((device["d"], device["s"])): device["name"] for device in devices}
    drains = sorted({device["d"] for device in devices})
    sources = sorted({device["s"] for device in devices})
    gates = 4 * count
    least = math.inf
    for first in (drains, sources):
        second = sources if first is drains else drains
        kinds = [first if index % 2 == 0 else second for index in range(gates + 1)]
        for strips in itertools.product(*kinds):
            labels = [by_ends[frozenset(pair)] for pair in zip(strips, strips[1:])]
            if any(labels.count(device["name"]) != count for device in devices):
                continue
            spots = {name: [(index, 0) for index, label in enumerate(labels) if label == name] for name in set(labels)}
            least = min(least, max(abs(dx) for dx, _ in layout_analog.centroid_offsets(spots).values()))
    spots = {}
    for index, finger in enumerate(fingers[1:-1]):
        spots.setdefault(finger.device, []).append((index, 0))
    found = max(abs(dx) for dx, _ in layout_analog.centroid_offsets(spots).values())
    print(f"{count} fingers a device: walk {found:.3f} pitch, brute force {least:.3f} pitch", flush=True)
    assert found == pytest.approx(least, abs=1e-9)


def test_sense_walk_refuses_a_row_past_its_limit(cells):
    devices = copy.deepcopy(layout_analog.named_devices(cells["pga_cmfb"], "pga_cmfb", layout_analog.CMFB_SENSE))
    for device in devices:
        device["nf"] = 8
    with pytest.raises(KitError, match="at most 28 gates"):
        layout_analog.sense_walk(devices)


def test_two_devices_in_two_rows_share_one_centroid():
    devices = [{"name": "A", "d": "a", "g": "g", "s": "s", "nf": 8}, {"name": "B", "d": "b", "g": "g", "s": "s", "nf": 8}]
    rows = layout_analog.source_arrangement(devices, 2, 1000, [0, 5000])
    offsets = layout_analog.centroid_offsets(layout_analog.row_points(rows, 1000, [0, 5000]))
    print(f"rows {rows}, offsets {offsets}", flush=True)
    assert all(abs(dx) < 1e-6 and abs(dy) < 1e-6 for dx, dy in offsets.values())


def test_odd_counts_put_their_single_fingers_at_row_ends():
    devices = [{"name": "A", "d": "a", "g": "g", "s": "s", "nf": 5}, {"name": "B", "d": "b", "g": "g", "s": "s", "nf": 5}]
    items = layout_analog.source_arrangement(devices, 1, 1000, [0])[0]
    fingers = layout_analog.source_fingers(items, devices, "s")
    print("row:", " ".join(finger.device or "D" for finger in fingers), flush=True)
    assert [kind for kind, _ in items].count("single") == 2
    assert items[0][0] == items[-1][0] == "single"
    assert layout_analog.strip_nets(fingers, "test")[1] in ("a", "b")


def test_unequal_rows_fail():
    devices = [{"name": "A", "d": "a", "g": "g", "s": "s", "nf": 5}, {"name": "B", "d": "b", "g": "g", "s": "s", "nf": 4}]
    with pytest.raises(KitError, match="do not fill 2 rows"):
        layout_analog.source_rows(devices, 2)


def test_strips_that_disagree_fail():
    fingers = [layout_analog.Finger("A", "a", "s", "g"), layout_analog.Finger("B", "b", "s", "g")]
    with pytest.raises(KitError, match="starts on b"):
        layout_analog.strip_nets(fingers, "test")


# Sizing faults


@pytest.mark.parametrize("cell, device", [("pga_cmfb", "MC2R"), ("pga_cmfb", "MCT1"), ("pga_cmfb", "MTRN"),
                                          ("pga_bias", "MBM"), ("pga_bias", "MBP")])
def test_missing_device_fails(cells, cell, device):
    variants = layout_analog.cmfb_variants if cell == "pga_cmfb" else layout_analog.bias_variants
    with pytest.raises(KitError, match=f"no device {device}"):
        variants(changed(cells, cell, device))


@pytest.mark.parametrize("cell, device, count", [("pga_cmfb", "MC1R", 4), ("pga_cmfb", "MCT2", 27),
                                                 ("pga_cmfb", "MTRP", 18)])
def test_wrong_finger_count_fails(cells, cell, device, count):
    variants = layout_analog.cmfb_variants if cell == "pga_cmfb" else layout_analog.bias_variants
    with pytest.raises(KitError, match="differ in nf"):
        variants(changed(cells, cell, device, nf=count))


def test_diode_count_that_leaves_rows_unequal_fails(cells):
    with pytest.raises(KitError, match="do not fill 6 rows"):
        layout_analog.bias_variants(changed(cells, "pga_bias", "MBP", nf=13))


def test_mirror_of_two_lengths_fails(cells):
    with pytest.raises(KitError, match="differ in l"):
        layout_analog.bias_variants(changed(cells, "pga_bias", "MBM", l=1.0))


def test_mirror_widths_more_than_one_percent_apart_fail(cells):
    with pytest.raises(KitError, match="more than 1 %"):
        layout_analog.bias_variants(changed(cells, "pga_bias", "MBM", w=0.53))


def test_sense_devices_off_the_ring_fail(cells):
    with pytest.raises(KitError, match="ring"):
        layout_analog.cmfb_variants(changed(cells, "pga_cmfb", "MC2", s="c1"))


def test_loads_on_two_sources_fail(cells):
    with pytest.raises(KitError, match="one source"):
        layout_analog.cmfb_variants(changed(cells, "pga_cmfb", "MCX", s="x"))


def test_missing_cell_fails(cells):
    trimmed = {name: body for name, body in cells.items() if name != "pga_bias"}
    with pytest.raises(KitError, match="no cell pga_bias"):
        layout_analog.bias_variants(trimmed)


def test_drawn_count_against_the_sizing_is_checked(cells, drawn, tmp_path):
    # Draw the cell from variants of one finger more than the plan, which the row check refuses
    layout = db.Layout()
    layout.dbu = 0.001
    groups, stack = layout_analog.bias_plan(cells["pga_bias"])
    row = groups[1].rows[0]
    row.variant = layout_analog.row_variant(row.variant.model, row.variant.w, row.variant.l, row.variant.nf + 1)
    draw_devices([row.variant], tmp_path, "sky130")
    with pytest.raises(KitError, match="fingers on a variant of"):
        layout_analog.build_cell(layout, "pga_bias", groups, stack, cells["pga_bias"]["ports"],
                                 layout_analog.BIAS_COLUMNS, tmp_path_with(tmp_path, drawn))


def tmp_path_with(folder, drawn):
    # Copy the drawn variants beside the changed one
    source = drawn["pga_bias"][1].parent / "devices"
    for path in source.glob("*.gds"):
        target = folder / path.name
        if not target.exists():
            target.write_bytes(path.read_bytes())
    return folder
