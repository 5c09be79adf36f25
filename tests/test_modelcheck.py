"""Model bin check."""

import pytest

from pennant.kit import KitError, load_corners
from pennant.modelcheck import device_variants, failing_variants

CORNERS = load_corners("signoff/pga.limits.toml")


def cell(width, fingers, length=3.0):
    device = {"model": "sky130_fd_pr__nfet_01v8", "w": width, "l": length, "nf": fingers}
    return {"unit": {"devices": [dict(device, name="MA"), dict(device, name="MB")]}}


def test_variants_merge_equal_devices():
    assert device_variants(cell(2.24, 3)) == [("sky130_fd_pr__nfet_01v8", 3.0, 6.72, 3)]


def test_size_without_a_model_is_named():
    # A 0.2 um finger lies under the narrowest bin of the kit
    print("checking a variant with no model bin at tt")
    failures = failing_variants(cell(0.2, 1, 0.15), CORNERS[:1], "sky130")
    assert failures == [(("sky130_fd_pr__nfet_01v8", 0.15, 0.2, 1), ["tt"])]


def test_finger_width_binning():
    # Bin three fingers of 1.99 um at L = 3 um by finger width, as the kit's start-up file asks
    print("checking three fingers of 1.99 um at L = 3 um")
    assert failing_variants(cell(1.99, 3), CORNERS[:1], "sky130") == []


def test_good_variant_passes():
    print("checking a variant that loads at tt")
    assert failing_variants(cell(2.24, 3, 2.5), CORNERS[:1], "sky130") == []


def test_wrong_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        failing_variants(cell(2.24, 3), CORNERS[:1], "nokit")


def test_missing_start_up_file_fails(tmp_path, monkeypatch):
    # Give a kit folder with the model library but no spinit beside it
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="start-up file"):
        failing_variants(cell(2.24, 3), CORNERS[:1], "sky130")
