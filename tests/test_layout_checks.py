"""Implant check tests."""

import klayout.db as db
import pytest

from pennant.kit import KitError
from pennant.layout_cell import DIFF, NSDM, PSDM, TAP
from pennant.layout_checks import check_implants, implant_faults

CELL = "probe"


def write_cell(folder, shapes):
    # Write one cell of boxes, given as layer and corners in nm
    layout = db.Layout()
    top = layout.create_cell(CELL)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.Box(*box))
    path = folder / f"{CELL}.gds"
    layout.write(str(path))
    return path


def enclosed(layer, implant, box, ends=(125, 125, 125, 125)):
    # A box of diffusion or tap and its implant, grown by left, bottom, right and top
    left, bottom, right, top = box
    return [(layer, box), (implant, (left - ends[0], bottom - ends[1], right + ends[2], top + ends[3]))]


# Enclosure


def test_tap_enclosed_by_the_limit_passes(tmp_path):
    print("p-tap and n-diffusion each enclosed by 0.125 um")
    shapes = enclosed(TAP, PSDM, (0, 0, 2000, 410)) + enclosed(DIFF, NSDM, (0, 2000, 2000, 2420))
    assert implant_faults(write_cell(tmp_path, shapes), CELL) == {}


@pytest.mark.parametrize("ends, x", [((125, 125, 120, 125), 2122), ((120, 125, 125, 125), -123)])
def test_p_tap_just_short_at_either_end_fails(tmp_path, ends, x):
    print(f"p-tap with implant ends {ends}")
    faults = implant_faults(write_cell(tmp_path, enclosed(TAP, PSDM, (0, 0, 2000, 410), ends)), CELL)
    print(faults)
    assert list(faults) == ["psd.5a"]
    assert [(point.x, point.y) for point in faults["psd.5a"]] == [(x, 205)]


def test_n_diffusion_just_short_at_the_top_fails(tmp_path):
    print("n-diffusion with 0.12 um of implant over its top edge")
    faults = implant_faults(write_cell(tmp_path, enclosed(DIFF, NSDM, (0, 0, 1000, 650), (125, 125, 125, 120))), CELL)
    print(faults)
    assert list(faults) == ["nsd.5a"]
    assert [(point.x, point.y) for point in faults["nsd.5a"]] == [(500, 772)]


@pytest.mark.parametrize("tap_first", [True, False])
def test_butting_edge_is_exempt_in_either_order(tmp_path, tap_first):
    print(f"p-tap butting on n-diffusion, tap drawn first: {tap_first}")
    tap = [(TAP, (0, 0, 1000, 410)), (PSDM, (-125, -125, 1000, 535))]
    diffusion = [(DIFF, (1000, 0, 3000, 410)), (NSDM, (1000, -125, 3125, 535))]
    shapes = tap + diffusion if tap_first else diffusion + tap
    assert implant_faults(write_cell(tmp_path, shapes), CELL) == {}


def test_both_implants_short_are_both_named(tmp_path):
    print("p-tap short at the right end, n-diffusion short at the left end")
    shapes = enclosed(TAP, PSDM, (0, 0, 2000, 410), (125, 125, 120, 125))
    shapes += enclosed(DIFF, NSDM, (0, 2000, 2000, 2650), (120, 125, 125, 125))
    with pytest.raises(ValueError, match=r"nsd\.5a: 1 at \(-0\.123, 2\.325\); psd\.5a: 1 at \(2\.122, 0\.205\)") as error:
        check_implants(write_cell(tmp_path, shapes), CELL)
    print(error.value)


def test_diffusion_under_no_implant_fails(tmp_path):
    print("diffusion with no implant")
    faults = implant_faults(write_cell(tmp_path, [(DIFF, (0, 0, 1000, 650))]), CELL)
    assert list(faults) == ["no implant"]


def test_failure_names_the_rule_the_count_and_the_places(tmp_path):
    print("five p-taps, each 0.1 um short at the right end")
    shapes = []
    for index in range(5):
        shapes += enclosed(TAP, PSDM, (0, index * 2000, 2000, index * 2000 + 410), (125, 125, 25, 125))
    with pytest.raises(ValueError, match=r"psd\.5a: 5 at \(2\.0\d+, [\d.]+\), .* and 2 more") as error:
        check_implants(write_cell(tmp_path, shapes), CELL)
    print(error.value)


# Inputs


def test_missing_layout_fails(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        implant_faults(tmp_path / "absent.gds", CELL)


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n")
    with pytest.raises(KitError, match="cannot be read"):
        implant_faults(path, CELL)


def test_missing_cell_fails(tmp_path):
    path = write_cell(tmp_path, enclosed(TAP, PSDM, (0, 0, 2000, 410)))
    with pytest.raises(KitError, match="has no cell other"):
        implant_faults(path, "other")
