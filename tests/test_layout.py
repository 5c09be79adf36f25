"""Unit cell layout tests."""

import argparse
import copy
import json
from pathlib import Path

import klayout.db as db
import pytest

from pennant import cli, layout
from pennant.kit import KitError
from pennant.layout_cell import plan_unit
from pennant.layout_checks import (
    BALANCE_LIMIT_NM,
    check_balance,
    check_port_labels,
    check_row_ends,
    pair_band_asymmetry,
    pair_centroids,
)
from pennant.layout_devices import Variant, draw_devices

CASES = Path(__file__).parent / "cases"
SIZING = CASES / "unit_sizing.json"
MISPLACED = CASES / "unit_sizing_misplaced.json"
GARBLED = CASES / "unit_sizing_garbled.json"
CELLS = ("pga_array1_unit", "pga_array2_unit")

# Metal of each port's track, by GDS layer
PORT_METALS = {"outp": 70, "outn": 70, "vss": 68}
TRACK_METAL = 69

# A kit cell that Magic has no generator for
NO_GENERATOR_MODEL = "sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield"


def run_layout(argv):
    # Run the layout subcommand alone, as the pennant command does
    parser = argparse.ArgumentParser()
    layout.register(parser.add_subparsers(dest="command", required=True))
    args = parser.parse_args(["layout"] + argv)
    return args.run(args)


def top_cells(folder):
    # Name the cell GDS in a folder, which is empty when the folder is missing
    return sorted(path.name for path in Path(folder).glob("*.gds"))


@pytest.fixture(scope="module")
def sizing():
    return json.loads(SIZING.read_text())


@pytest.fixture(scope="module")
def misplaced_sizing():
    return json.loads(MISPLACED.read_text())


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    print(f"drawing the cells of {SIZING.name} into {out}", flush=True)
    run_layout(["--sizing", str(SIZING), "--out", str(out)])
    return out


@pytest.fixture(scope="module")
def misplaced(tmp_path_factory):
    out = tmp_path_factory.mktemp("misplaced")
    print(f"drawing the cells of {MISPLACED.name} into {out}", flush=True)
    run_layout(["--sizing", str(MISPLACED), "--out", str(out)])
    return out


# Placement of the pair halves


@pytest.mark.parametrize("cell", CELLS)
def test_pair_halves_share_centroid(built, sizing, cell):
    centroids = pair_centroids(built / f"{cell}.gds", cell, sizing["cells"][cell])
    print(f"{cell}: gate centroids in nm {centroids}", flush=True)
    assert len(centroids) == 2
    assert check_balance(centroids) <= BALANCE_LIMIT_NM


def test_abab_pair_is_unbalanced(misplaced, misplaced_sizing):
    cell = "pga_abab_unit"
    centroids = pair_centroids(misplaced / f"{cell}.gds", cell, misplaced_sizing["cells"][cell])
    print(f"{cell}: gate centroids in nm {centroids}", flush=True)
    with pytest.raises(ValueError, match="apart"):
        check_balance(centroids)


@pytest.mark.parametrize(
    "centroids, passes",
    [
        ({"outp": 1000.0, "outn": 1000.0 + BALANCE_LIMIT_NM}, True),
        ({"outp": 1000.0 + BALANCE_LIMIT_NM, "outn": 1000.0}, True),
        ({"outp": 1000.0, "outn": 1000.01 + BALANCE_LIMIT_NM}, False),
        ({"outp": 1000.01 + BALANCE_LIMIT_NM, "outn": 1000.0}, False),
    ],
)
def test_balance_limit(centroids, passes):
    print(f"balance of {centroids}", flush=True)
    if passes:
        check_balance(centroids)
    else:
        with pytest.raises(ValueError):
            check_balance(centroids)


def test_balance_needs_two_halves():
    with pytest.raises(ValueError, match="halves"):
        check_balance({"outp": 0.0})


@pytest.mark.parametrize("cell", CELLS)
def test_pair_wiring_is_mirrored(built, sizing, cell):
    source = sizing["cells"][cell]["devices"][1]["s"]
    asymmetry = pair_band_asymmetry(built / f"{cell}.gds", cell, source)
    print(f"{cell}: {asymmetry} um2 out of mirror symmetry", flush=True)
    assert asymmetry == 0


def test_abab_wiring_is_not_mirrored(misplaced):
    assert pair_band_asymmetry(misplaced / "pga_abab_unit.gds", "pga_abab_unit", "s2") > 0


# Dummies at the row ends


@pytest.mark.parametrize("cell", CELLS)
def test_rows_end_in_dummies(built, sizing, cell):
    print(f"{cell}: row ends", flush=True)
    check_row_ends(built / f"{cell}.gds", cell, sizing["cells"][cell])


@pytest.mark.parametrize("cell, side", [("pga_open_end_unit", "right"), ("pga_open_start_unit", "left")])
def test_open_row_end_fails(misplaced, misplaced_sizing, cell, side):
    print(f"{cell}: tail row without a dummy on the {side}", flush=True)
    check_row_ends(misplaced / f"{cell}.gds", cell, misplaced_sizing["cells"][cell], rows=("pair",))
    with pytest.raises(ValueError, match=f"tail row ends on the {side} with MT"):
        check_row_ends(misplaced / f"{cell}.gds", cell, misplaced_sizing["cells"][cell])


def test_dummy_inside_a_row_is_refused(sizing):
    body = copy.deepcopy(sizing["cells"]["pga_array2_unit"])
    devices = body["devices"]
    devices.insert(2, devices.pop(0))
    with pytest.raises(KitError, match="dummy must sit at an end"):
        plan_unit("pga_array2_unit", body)


# Port labels


@pytest.mark.parametrize("cell", CELLS)
def test_ports_are_labelled_on_metal(built, sizing, cell):
    ports = sizing["cells"][cell]["ports"]
    labels = check_port_labels(built / f"{cell}.gds", cell, ports)
    print(f"{cell}: labels {labels}", flush=True)
    for port in ports:
        assert labels[port] == {PORT_METALS.get(port, TRACK_METAL)}


def test_missing_label_fails(built, sizing, tmp_path):
    cell = "pga_array2_unit"
    gds = db.Layout()
    gds.read(str(built / f"{cell}.gds"))
    texts = gds.cell(cell).shapes(gds.layer(69, 5))
    for shape in list(texts.each()):
        if shape.is_text() and shape.text.string == "en":
            texts.erase(shape)
    path = tmp_path / f"{cell}.gds"
    gds.write(str(path))
    with pytest.raises(ValueError, match=r"\['en'\]"):
        check_port_labels(path, cell, sizing["cells"][cell]["ports"])


# Inputs and tools that must stop the command


def test_missing_sizing_fails_and_clears_the_last_run(tmp_path, capsys):
    out = tmp_path / "gds"
    (out / "devices").mkdir(parents=True)
    (out / "pga_array2_unit.gds").write_bytes(b"old")
    (out / "devices" / "cells.txt").write_text("pga_array2_unit.gds\n")
    code = cli.main(["layout", "--sizing", str(tmp_path / "unit.json"), "--out", str(out)])
    assert code == 1
    assert "does not exist" in capsys.readouterr().err
    assert top_cells(out) == []


def test_garbled_sizing_fails(tmp_path):
    out = tmp_path / "gds"
    with pytest.raises(KitError, match="cannot be read"):
        run_layout(["--sizing", str(GARBLED), "--out", str(out)])
    assert top_cells(out) == []


def test_unknown_kit_fails(sizing, tmp_path):
    path = tmp_path / "unit.json"
    path.write_text(json.dumps(dict(sizing, kit="nokit")))
    out = tmp_path / "gds"
    with pytest.raises(KitError, match="nokit"):
        run_layout(["--sizing", str(path), "--out", str(out)])
    assert top_cells(out) == []


def test_missing_magic_fails_and_clears_old_cells(tmp_path, monkeypatch):
    out = tmp_path / "gds"
    out.mkdir()
    (out / "pga_array2_unit.gds").write_bytes(b"old")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KitError, match="not on PATH"):
        run_layout(["--sizing", str(SIZING), "--out", str(out)])
    assert top_cells(out) == []


def test_magic_without_generator_fails(tmp_path):
    variant = Variant("no_generator", NO_GENERATOR_MODEL, 1.0, 1.0, 1, "top")
    with pytest.raises(KitError, match="no generator"):
        draw_devices([variant], tmp_path, "sky130")


def test_magic_drawing_nothing_fails(tmp_path):
    variant = Variant("no_fingers", "sky130_fd_pr__nfet_01v8", 1.0, 1.0, 0, "top")
    with pytest.raises(KitError, match="nothing on layer"):
        draw_devices([variant], tmp_path, "sky130")
