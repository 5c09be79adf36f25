"""Gain spread command tests."""

from pathlib import Path

import pytest

from pennant import spread
from pennant.kit import Corner, KitError, load_corners
from pennant.measure import MeasureError
from pennant.operating import CODES

REPOSITORY = Path(__file__).resolve().parents[1]
LIMITS = REPOSITORY / "signoff" / "pga.limits.toml"


def flat(value):
    return [value] * len(CODES)


# Corner headers

def test_header_of_a_slow_cold_corner():
    print("header of ss_cold")
    corner = next(item for item in load_corners(LIMITS) if item.name == "ss_cold")
    lines = spread.corner_header(corner, "sky130")
    text = "\n".join(lines)
    assert "continuous/parameters_fet_ss.spice" in text
    assert "continuous/parameters_res_high.spice" in text and "continuous/parameters_cap_high.spice" in text
    assert "corners/ss.spice" in text and "rescap/res_high__cap_high__lin.spice" in text
    assert ".param MC_MM_SWITCH=0" in lines
    assert lines[-2:] == [".temp -40", ".param vdd=1.62"]


def test_header_of_the_typical_corner_uses_nominal_parameters():
    print("header of tt")
    corner = next(item for item in load_corners(LIMITS) if item.name == "tt")
    text = "\n".join(spread.corner_header(corner, "sky130"))
    assert "parameters_res_nom.spice" in text and "res_typical__cap_typical.spice" in text


def test_unknown_resistor_corner_fails():
    print("res = 'worst'")
    corner = Corner(name="odd", process="tt", vdd=1.8, temp=27, res="worst", cap="high")
    with pytest.raises(KitError, match="res = 'worst'"):
        spread.corner_header(corner, "sky130")


def test_unknown_kit_fails():
    print("kit nokit")
    corner = Corner(name="tt", process="tt", vdd=1.8, temp=27)
    with pytest.raises(KitError, match="nokit"):
        spread.corner_header(corner, "nokit")


# Spread figure

@pytest.mark.parametrize("order", ["slow first", "slow last"])
def test_widest_code_in_both_orders(order):
    print(f"two corners, {order}")
    typical = flat(0.0)
    slow = flat(0.1)
    slow[31] = -1.5
    slow[4] = 0.8
    pairs = [("tt", typical), ("ss_hot", slow)]
    if order == "slow first":
        pairs.reverse()
    worst, code, ranges = spread.spread(dict(pairs))
    assert (worst, code) == (pytest.approx(1.5), 31)
    assert ranges[4] == pytest.approx(0.8)


def test_spread_just_past_the_row():
    print("range of 2.001 dB at code 0")
    high = flat(0.0)
    high[0] = 2.001
    assert spread.spread({"tt": flat(0.0), "ff_cold": high})[0] == pytest.approx(2.001)


def test_one_corner_fails():
    print("one corner only")
    with pytest.raises(MeasureError, match="at least two corners"):
        spread.spread({"tt": flat(0.0)})


def test_short_corner_fails():
    print("a corner with 31 gains")
    with pytest.raises(MeasureError, match="32 gains"):
        spread.spread({"tt": flat(0.0), "ss_cold": flat(0.0)[:31]})


# Inputs

def test_deck_without_title_fails(tmp_path):
    print("deck that starts with an element")
    path = tmp_path / "ac.sp"
    path.write_text("vdd vdd 0 1.8\n.end\n")
    with pytest.raises(KitError, match="no title line"):
        spread.read_deck(path)


def test_deck_without_end_fails(tmp_path):
    print("deck cut before .end")
    path = tmp_path / "ac.sp"
    path.write_text((REPOSITORY / "benches" / "ac.sp").read_text().replace(".end\n", ""))
    with pytest.raises(KitError, match="no .end line"):
        spread.read_deck(path)


def test_netlist_without_the_block_fails(tmp_path):
    print("netlist of another cell")
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(KitError, match="no .subckt pga"):
        spread.read_netlist(path)


def test_missing_netlist_fails(tmp_path):
    print("netlist that does not exist")
    with pytest.raises(KitError, match="does not exist"):
        spread.read_netlist(tmp_path / "cells.spice")


def test_corner_deck_holds_header_netlist_and_body(tmp_path):
    print("deck of ff_hot")
    corner = next(item for item in load_corners(LIMITS) if item.name == "ff_hot")
    body = spread.read_deck(REPOSITORY / "benches" / "ac.sp")
    text = spread.corner_deck(corner, "sky130", tmp_path / "cells.spice", body)
    lines = text.splitlines()
    assert lines[0] == "* spread run of the ac deck at ff_hot"
    assert f".include {tmp_path / 'cells.spice'}" in lines
    assert lines.index(".param vdd=1.98") < lines.index("vsupply vdd 0 {vdd}")
    assert lines[-1] == ".end"
