"""Slice and slice matrix layout tests."""

import argparse
import json
from pathlib import Path

import klayout.db as db
import pytest

from pennant import cli, gateline, layout, layout_loads, layout_slice, placement, wiring
from pennant.kit import KitError
from pennant.layout_cell import INSTANCE_NAME_PROPERTY, LABEL_PURPOSE, LICON, MET3, PIN_PURPOSE, read_geometry
from pennant.layout_checks import check_port_labels, implant_faults
from pennant.layout_devices import Variant, draw_devices
from pennant.pga_cells import slice_names

CASES = Path(__file__).parent / "cases"
SIZING = CASES / "arrays_sizing.json"
GARBLED = CASES / "arrays_sizing_garbled.json"

# Metal of each port, by GDS layer
SLICE_METALS = {"outp": 70, "outn": 70, "gp": 69, "gn": 68, "tg": 68, "vss": 71}
ARRAY_METALS = {"outp": 70, "outn": 70, "g1p": 70, "g1n": 70, "g2p": 70, "g2n": 70, "vbn": 69, "vss": 71}
LOAD_METALS = {"outp": 70, "outn": 70, "vbp": 69, "vdd": 71, "vss": 68}
SWITCH_GATE_METAL = 69

# A kit cell that Magic has no generator for
NO_GENERATOR_MODEL = "sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield"


def run_layout(argv):
    # Run the layout subcommand alone, as the pennant command does
    parser = argparse.ArgumentParser()
    layout.register(parser.add_subparsers(dest="command", required=True))
    args = parser.parse_args(["layout"] + argv)
    return args.run(args)


def cell_files(folder):
    # Name the cell GDS in a folder, which is empty when the folder is missing
    return sorted(path.name for path in Path(folder).glob("*.gds"))


@pytest.fixture(scope="module")
def sizing():
    return json.loads(SIZING.read_text())


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    print(f"drawing the slice and the matrix of {SIZING.name} into {out}", flush=True)
    run_layout(["--sizing", str(SIZING), "--out", str(out)])
    return out


class StubLaw:
    bits = 4
    k = 6
    slices = (11, 3)


# Cells and ports


def test_every_cell_is_written(built):
    assert cell_files(built) == ["pga_arrays.gds", "pga_bias.gds", "pga_cmfb.gds", "pga_loads.gds", "pga_slice.gds"]


@pytest.mark.parametrize("cell, metals", [("pga_slice", SLICE_METALS), ("pga_arrays", ARRAY_METALS),
                                          ("pga_loads", LOAD_METALS)])
def test_ports_are_labelled_on_metal(built, sizing, cell, metals):
    ports = sizing["cells"][cell]["ports"]
    labels = check_port_labels(built / f"{cell}.gds", cell, ports)
    print(f"{cell}: labels {labels}", flush=True)
    for port in ports:
        assert labels[port] == {metals.get(port, SWITCH_GATE_METAL)}


@pytest.mark.parametrize("cell", ["pga_slice", "pga_arrays", "pga_loads", "pga_cmfb", "pga_bias"])
def test_implants_enclose_diffusion_and_tap(built, cell):
    faults = implant_faults(built / f"{cell}.gds", cell)
    print(f"{cell}: implant faults {faults}", flush=True)
    assert faults == {}


def test_missing_label_fails(built, sizing, tmp_path):
    cell = "pga_arrays"
    gds = db.Layout()
    gds.read(str(built / f"{cell}.gds"))
    texts = gds.cell(cell).shapes(gds.layer(70, 5))
    for shape in list(texts.each()):
        if shape.is_text() and shape.text.string == "g2n":
            texts.erase(shape)
    path = tmp_path / f"{cell}.gds"
    gds.write(str(path))
    with pytest.raises(ValueError, match=r"\['g2n'\]"):
        check_port_labels(path, cell, sizing["cells"][cell]["ports"])


# Matrix against the slice list of the schematic


def test_matrix_holds_every_slice_of_the_schematic_once(built):
    gds = db.Layout()
    gds.read(str(built / "pga_arrays.gds"))
    top = gds.cell("pga_arrays")
    names = [str(instance.property(INSTANCE_NAME_PROPERTY)) for instance in top.each_inst()
             if instance.cell.name == "pga_slice"]
    dummies = sum(1 for instance in top.each_inst() if instance.cell.name == "pga_slice_dummy")
    expected = [name for name, _, _ in slice_names(StubLaw)]
    print(f"{len(names)} slices and {dummies} dummies in the matrix", flush=True)
    assert sorted(names) == sorted(expected)


def test_slices_sit_on_their_placement_sites(built):
    matrices = placement.read_arrangement(built / layout.PLACEMENT_FILE)
    gds = db.Layout()
    gds.read(str(built / "pga_arrays.gds"))
    where = {str(instance.property(INSTANCE_NAME_PROPERTY)): instance.trans
             for instance in gds.cell("pga_arrays").each_inst() if instance.cell.name == "pga_slice"}
    for placed in matrices:
        width = round(placed.placement.pitch_x_um * 1000)
        height = round(placed.placement.pitch_y_um * 1000)
        origin = round(placed.x_um * 1000)
        print(f"array {placed.array}: origin {placed.x_um:g} um, mirrored {placed.mirrored}", flush=True)
        for site in placed.placement.sites:
            if site.kind != "slice":
                continue
            assert site.array == placed.array
            trans = where[site.name]
            x = origin - site.column * width if placed.mirrored else origin + site.column * width
            assert (trans.disp.x, trans.disp.y, trans.is_mirror()) == (x, site.row * height, placed.mirrored)


def test_second_matrix_is_the_mirror_of_the_first_about_the_axis(built):
    first, second = placement.read_arrangement(built / layout.PLACEMENT_FILE)
    print(f"centres {first.centre_um()} and {second.centre_um()}", flush=True)
    assert (first.array, first.mirrored, second.array, second.mirrored) == (1, False, 2, True)
    assert second.centre_um()[0] > first.centre_um()[0]
    assert first.y_um == second.y_um == 0
    distance = placement.centre_distance_um([first, second])
    assert distance > (first.placement.width_um + second.placement.width_um) / 2


def test_placement_report_is_written(built):
    text = (built / layout.REPORT_FILE).read_text()
    assert text.startswith(".. Generated by pennant layout")
    assert text.count("inside the tolerance") == 2
    assert "Array 1 matrix" in text and "Array 2 matrix" in text and "um apart" in text


# Gate lines of the hand calculation against the drawn matrix


def test_finger_frame_gives_the_frame_of_the_drawn_devices(built, sizing):
    pair_variant, tail_variant = layout_slice.slice_variants(sizing["cells"]["pga_slice"])
    gds = db.Layout()
    pair = read_geometry(gds, built / "devices" / f"{pair_variant.name}.gds", pair_variant.name)
    tail = read_geometry(gds, built / "devices" / f"{tail_variant.name}.gds", tail_variant.name)
    frame = wiring.finger_frame(pair_variant.w, pair_variant.l, tail_variant.w, tail_variant.l)
    print(f"frame of the drawn devices {layout_slice.plan_frame(pair, tail)}, from the finger {frame}", flush=True)
    assert frame == layout_slice.plan_frame(pair, tail)

    # Count the licon cuts over the first gate pad
    cuts = db.Region(gds.cell(pair_variant.name).begin_shapes_rec(gds.layer(*LICON))) & db.Region(pair.pads[0])
    print(f"{cuts.count()} licon cuts over a gate pad at L = {pair_variant.l} um", flush=True)
    assert cuts.count() == gateline.contact_cuts(pair_variant.l)


def test_gate_line_buses_have_the_drawn_length(built):
    drawn = gateline.drawings(built / layout.PLACEMENT_FILE, SIZING)
    gds = db.Layout()
    gds.read(str(built / "pga_arrays.gds"))
    top = gds.cell("pga_arrays")
    pins = [shape.box for shape in top.shapes(gds.layer(MET3[0], PIN_PURPOSE)).each() if shape.is_box()]
    texts = {shape.text.string: shape.text.trans.disp for shape in top.shapes(gds.layer(MET3[0], LABEL_PURPOSE)).each()
             if shape.is_text()}
    for net in gateline.GATE_NETS:
        bus = next(box for box in pins if box.contains(texts[net]))
        length = 2 * drawn[net].bus_half + drawn[net].collector_width
        print(f"{net}: bus {bus.width() / 1000:.3f} um drawn, {length:.3f} um in the hand drawing", flush=True)
        assert bus.width() / 1000 == pytest.approx(length, abs=1e-6)
        assert bus.height() / 1000 == pytest.approx(drawn[net].bus_width, abs=1e-6)


# Inputs and tools that must stop the command


def test_missing_sizing_fails_and_clears_the_last_run(tmp_path, capsys):
    out = tmp_path / "gds"
    (out / "devices").mkdir(parents=True)
    (out / "pga_arrays.gds").write_bytes(b"old")
    (out / "devices" / "cells.txt").write_text("pga_arrays.gds\n")
    code = cli.main(["layout", "--sizing", str(tmp_path / "sizing.json"), "--out", str(out)])
    assert code == 1
    assert "does not exist" in capsys.readouterr().err
    assert cell_files(out) == []


def test_garbled_sizing_fails(tmp_path):
    out = tmp_path / "gds"
    with pytest.raises(KitError, match="cannot be read"):
        run_layout(["--sizing", str(GARBLED), "--out", str(out)])
    assert cell_files(out) == []


def test_sizing_without_the_matrix_fails(sizing, tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(dict(sizing, cells={"pga_slice": sizing["cells"]["pga_slice"]})))
    with pytest.raises(KitError, match="no cell pga_arrays"):
        run_layout(["--sizing", str(path), "--out", str(tmp_path / "gds")])


def test_sizing_without_a_law_fails(sizing, tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({key: value for key, value in sizing.items() if key != "law"}))
    with pytest.raises(KitError, match="no readable gain law"):
        run_layout(["--sizing", str(path), "--out", str(tmp_path / "gds")])


def test_unknown_kit_fails(sizing, tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(dict(sizing, kit="nokit")))
    out = tmp_path / "gds"
    with pytest.raises(KitError, match="nokit"):
        run_layout(["--sizing", str(path), "--out", str(out)])
    assert cell_files(out) == []


def test_missing_magic_fails_and_clears_old_cells(tmp_path, monkeypatch):
    out = tmp_path / "gds"
    out.mkdir()
    (out / "pga_slice.gds").write_bytes(b"old")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KitError, match="not on PATH"):
        run_layout(["--sizing", str(SIZING), "--out", str(out)])
    assert cell_files(out) == []


def test_magic_without_generator_fails(tmp_path):
    variant = Variant("no_generator", NO_GENERATOR_MODEL, 1.0, 1.0, 1, "top")
    with pytest.raises(KitError, match="no generator"):
        draw_devices([variant], tmp_path, "sky130")


def test_magic_drawing_nothing_fails(tmp_path):
    variant = Variant("no_fingers", "sky130_fd_pr__nfet_01v8", 1.0, 1.0, 0, "top")
    with pytest.raises(KitError, match="nothing on layer"):
        draw_devices([variant], tmp_path, "sky130")


# Load matrix

def load_slices(built):
    # Name and origin of every load slice, read while the layout is alive
    gds = db.Layout()
    gds.read(str(built / "pga_loads.gds"))
    return [(str(instance.property(INSTANCE_NAME_PROPERTY)), instance.trans.disp.y)
            for instance in gds.cell("pga_loads").each_inst() if instance.cell.name == "pga_load_slice"]


def test_load_matrix_holds_two_fingers_a_side_of_every_segment(built, sizing):
    counted = {}
    for name, _ in load_slices(built):
        counted[name[:4]] = counted.get(name[:4], 0) + 1
    segments = {device["name"]: device["nf"] for device in sizing["cells"]["pga_loads"]["devices"] if device["role"] == "load"}
    print(f"load slices by group: {counted}", flush=True)
    for array in (1, 2):
        for group in ("F", "0", "1", "2", "3"):
            assert counted[f"XL{array}{group}"] * 2 == segments[f"MP{array}{group}P"] == segments[f"MP{array}{group}N"]


def test_load_rows_carry_few_gate_nets(built):
    frame_rows = {}
    for name, y in load_slices(built):
        frame_rows.setdefault(y, set()).add(name[:4].replace("XL1F", "vbp").replace("XL2F", "vbp"))
    print(f"{len(frame_rows)} rows, at most {max(len(nets) for nets in frame_rows.values())} gate nets a row", flush=True)
    assert max(len(nets) for nets in frame_rows.values()) <= layout_loads.ROW_GATE_NETS


def test_load_output_buses_are_mirrored_about_the_middle_row(built):
    gds = db.Layout()
    gds.read(str(built / "pga_loads.gds"))
    top = gds.cell("pga_loads")
    label_index = gds.find_layer(70, LABEL_PURPOSE)
    boxes = {}
    for text in top.shapes(label_index).each():
        for shape in top.shapes(gds.find_layer(70, PIN_PURPOSE)).each():
            if shape.bbox().contains(text.text.trans.disp):
                boxes[text.text.string] = shape.bbox()
    ring = top.bbox()
    matrix_top = max(instance.bbox().top for instance in top.each_inst() if instance.cell.name.startswith("pga_load_slice"))
    print(f"outp {boxes['outp']}, outn {boxes['outn']}, matrix top {matrix_top}", flush=True)
    assert boxes["outp"].height() == boxes["outn"].height()
    assert matrix_top - boxes["outp"].top == boxes["outn"].bottom
    assert (boxes["outp"].left, boxes["outp"].right) == (boxes["outn"].left, boxes["outn"].right)
    assert ring.right >= boxes["outp"].right


def test_load_segments_of_two_fingers_fail(sizing):
    cells = json.loads(json.dumps(sizing["cells"]))
    for device in cells["pga_loads"]["devices"]:
        if device["name"] in ("MP10P", "MP10N"):
            device["nf"] += 1
    with pytest.raises(KitError, match="whole number of slices"):
        layout_loads.load_slice_names(cells, 4)


@pytest.mark.parametrize("side", ["MP13P", "MP13N"])
def test_load_sides_of_unequal_fingers_fail_in_either_order(sizing, side):
    cells = json.loads(json.dumps(sizing["cells"]))
    for device in cells["pga_loads"]["devices"]:
        if device["name"] == side:
            device["nf"] += 2
    with pytest.raises(KitError, match="not one equal pair"):
        layout_loads.load_slice_names(cells, 4)


def test_load_segment_of_another_finger_fails(sizing):
    cells = json.loads(json.dumps(sizing["cells"]))
    for device in cells["pga_loads"]["devices"]:
        if device["name"] == "MP21P":
            device["w"] = 2.0
    with pytest.raises(KitError, match="differs"):
        layout_loads.slice_variant(cells)


def test_sizing_without_the_load_cell_fails():
    with pytest.raises(KitError, match="no load cell"):
        layout_loads.load_devices({"pga_slice": {}})


def test_output_bus_keeps_its_width_in_the_drawn_slice():
    assert layout_loads.bus_width(3700) == layout_loads.OUTPUT_BUS


def test_output_bus_narrows_in_a_lower_slice_and_clears_the_supply_pads():
    height = 3335
    width = layout_loads.bus_width(height)
    pad_top = layout_slice.TAP_Y + layout_slice.MET3_PAD[1] // 2
    print(f"slice {height} nm: bus {width} nm, {height - layout_loads.OUTPUT_BUS_EDGE - width - pad_top} nm over the pads")
    assert width < layout_loads.OUTPUT_BUS
    assert height - layout_loads.OUTPUT_BUS_EDGE - width - pad_top >= layout_loads.MET3_SPACING


def test_slice_just_too_low_for_the_bus_fails():
    least = layout_loads.OUTPUT_BUS_EDGE + layout_slice.TAP_Y + layout_slice.MET3_PAD[1] // 2 \
        + layout_loads.MET3_SPACING + layout_loads.OUTPUT_BUS_LEAST
    assert layout_loads.bus_width(least) == layout_loads.OUTPUT_BUS_LEAST
    with pytest.raises(KitError, match="for the outp bus"):
        layout_loads.bus_width(least - 5)
