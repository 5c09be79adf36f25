"""Unit cell sizing."""

import json
import math
from types import SimpleNamespace

import pytest

from pennant import size
from pennant.kit import KitError

DESIGN = {
    "limits": "signoff/pga.limits.toml",
    "lsb_bits": 4,
    "fixed_units": 6,
    "finger_ratio": [22, 6],
    "unit_gm_us": 100.0,
    "array_conductance_share": 0.5,
    "array_current_ma": 1.2,
    "load_pf": 0.5,
    "bandwidth_mhz": 20.0,
    "bandwidth_margin": 1.5,
    "vcm": 1.2,
}

THERMAL_VOLTAGE = 0.0259
SLOPE = 1.3


class ModelTable:
    """Square-law to weak-inversion model standing in for a gm/ID table."""

    def __init__(self, early_per_length=0.05, threshold=0.5, specific=0.5e-6):
        self.lengths = [0.5, 1.0, 2.0, 4.0]
        self.early_per_length = early_per_length
        self.threshold = threshold
        self.specific = specific

    def lookup(self, gm_id, length, vds, vsb=0.0):
        # Invert the EKV interpolation gm/ID = 2 / (n UT (1 + sqrt(1 + 4 ic)))
        peak = 1.0 / (SLOPE * THERMAL_VOLTAGE)
        if not 0 < gm_id < peak:
            raise KitError(f"gm/ID {gm_id} is above what the model reaches")
        if length not in self.lengths or not 0 <= vds <= 1.8 or not 0 <= vsb <= 0.6:
            raise KitError("outside the model table")
        root = 2.0 * peak / gm_id - 1.0
        inversion = (root * root - 1.0) / 4.0
        overdrive = 2 * SLOPE * THERMAL_VOLTAGE * math.log(math.exp(math.sqrt(inversion)) - 1.0 + 1e-12)
        return SimpleNamespace(
            vgs=self.threshold + 0.2 * vsb + overdrive,
            id_w=self.specific * inversion / length,
            gds_id=self.early_per_length / length,
            vdsat=max(2.0 / gm_id, 4 * THERMAL_VOLTAGE),
            cdrain_w=1e-15,
            cgg_w=8e-15 * length,
        )


def tables(hot_first=False):
    # Build three corners, the hot one with the highest output conductance
    corners = {"tt": ModelTable(), "cold": ModelTable(0.04, 0.6), "hot": ModelTable(0.07, 0.45)}
    if hot_first:
        corners = {"tt": corners["tt"], "hot": corners["hot"], "cold": corners["cold"]}
    return corners


def test_conducting_units_of_the_plan():
    # Check 21 array 1 units of 22/6 plus 6 array 2 units
    assert size.conducting_units(DESIGN) == pytest.approx(21 * 22 / 6 + 6)


def test_sizing_meets_the_share_at_every_corner():
    print("sizing against three model corners")
    result = size.size_unit(DESIGN, tables(), "tt")
    shares = [row["array_conductance_share"] for row in result["prediction"].values()]
    assert max(shares) <= DESIGN["array_conductance_share"]
    assert result["prediction"]["hot"]["array_conductance_share"] == max(shares)
    cells = result["cells"]
    assert [device["nf"] for device in cells["pga_array1_unit"]["devices"] if device["role"] == "pair"] == [11] * 4
    assert [device["nf"] for device in cells["pga_array2_unit"]["devices"] if device["role"] == "pair"] == [3] * 4


def test_worst_corner_in_both_orders():
    # Give the corners in two orders and expect the same choice
    first = size.size_unit(DESIGN, tables(), "tt")
    second = size.size_unit(DESIGN, tables(hot_first=True), "tt")
    assert first["choice"] == second["choice"]


def test_share_just_past_the_best_fails():
    # Find the least share the model allows, then ask for slightly less
    candidates = size.screened_candidates(tables(), "tt", DESIGN, [0.5, 1.0, 2.0, 4.0])
    best = min(max(candidate[4].values()) for candidate in candidates)
    print(f"least share of the model: {best:.4f}")
    tight = dict(DESIGN, array_conductance_share=best * 0.99)
    with pytest.raises(KitError, match="binding constraint: array output conductance"):
        size.size_unit(tight, tables(), "tt")
    loose = dict(DESIGN, array_conductance_share=best * 1.01)
    result = size.size_unit(loose, tables(), "tt")
    assert max(row["array_conductance_share"] for row in result["prediction"].values()) <= best * 1.01


def test_choice_takes_the_least_gate_area():
    result = size.size_unit(DESIGN, tables(), "tt")
    chosen = result["choice"]["gate_area_per_gm"]
    candidates = size.screened_candidates(tables(), "tt", DESIGN, [0.5, 1.0, 2.0, 4.0])
    feasible = [candidate for candidate in candidates if max(candidate[4].values()) <= DESIGN["array_conductance_share"]]
    assert len(feasible) > 1
    assert chosen == min(candidate[0] for candidate in feasible)


def test_design_file_missing_key_fails(tmp_path):
    path = tmp_path / "pga.toml"
    path.write_text('limits = "signoff/pga.limits.toml"\nlsb_bits = 4\n')
    with pytest.raises(KitError, match="has no 'fixed_units'"):
        size.load_design(path)


def test_design_file_garbled_fails(tmp_path):
    path = tmp_path / "pga.toml"
    path.write_text("lsb_bits = = 4\n")
    with pytest.raises(KitError, match="cannot be read"):
        size.load_design(path)


def test_odd_finger_ratio_fails(tmp_path):
    text = "\n".join(f"{key} = {json.dumps(value)}" for key, value in dict(DESIGN, finger_ratio=[21, 5]).items())
    path = tmp_path / "pga.toml"
    path.write_text(text + "\n")
    with pytest.raises(KitError, match="even finger counts"):
        size.load_design(path)


def test_committed_design_loads():
    design = size.load_design("specs/pga.toml")
    assert design["finger_ratio"] == [22, 6]


def test_missing_tables_leave_no_sizing(tmp_path):
    # Fail on an empty table folder and leave no sizing file behind
    out = tmp_path / "unit.json"
    out.write_text("{}")
    args = SimpleNamespace(spec="specs/pga.toml", tables=str(tmp_path / "none"), out=str(out))
    with pytest.raises(KitError):
        size.run_unit(args)
    assert not out.exists()


def test_array_current_just_past_fails():
    # Ask for a little less current than the least candidate draws
    candidates = size.finger_candidates(tables(), "tt", DESIGN, [0.5, 1.0, 2.0, 4.0])
    least = min(size.array_current(DESIGN, candidate[2]) for candidate in candidates) * 1e3
    print(f"least array current of the model: {least:.4f} mA")
    with pytest.raises(KitError, match="binding constraint: array current"):
        size.screened_candidates(tables(), "tt", dict(DESIGN, array_current_ma=least * 0.99), [0.5, 1.0, 2.0, 4.0])
    assert size.screened_candidates(tables(), "tt", dict(DESIGN, array_current_ma=least * 1.01), [0.5, 1.0, 2.0, 4.0])


def test_bandwidth_margin_out_of_reach_fails():
    with pytest.raises(KitError, match="binding constraint: code-31 bandwidth"):
        size.screened_candidates(tables(), "tt", dict(DESIGN, bandwidth_margin=100.0), [0.5, 1.0, 2.0, 4.0])


def test_bandwidth_against_hand_value():
    # Six units of 60 uS into 1 pF, 72 fF of gates and 588 fF of drains give 34.52 MHz
    point = SimpleNamespace(gm_id=10.0, id_per_um=1e-6, cdd_per_um=1e-15, cgg_per_um=2e-15)
    value = size.code31_bandwidth(DESIGN, point, 6.0)
    assert value == pytest.approx(360e-6 / (2 * math.pi * 1.66e-12), rel=1e-9)
    assert value / 1e6 == pytest.approx(34.52, abs=0.01)


def test_tail_without_headroom_fails():
    # Put the pair source at 0.1 V, under every tail saturation voltage of the model
    low = {corner: SimpleNamespace(vsb=0.1) for corner in ("tt", "cold", "hot")}
    with pytest.raises(KitError, match="binding constraint: tail headroom"):
        size.choose_tail(tables(), "tt", low, 1.0, 20e-6, 6)


def test_rejected_candidate_moves_to_the_next():
    # Refuse the first ranked finger and expect the second
    ranked = size.ranked_fingers(tables(), "tt", DESIGN, [0.5, 1.0, 2.0, 4.0])
    assert len(ranked) > 1
    first = (ranked[0][1], ranked[0][2])
    seen = []

    def accept(cells):
        finger = cells["pga_array2_unit"]["devices"][1]
        seen.append(finger["l"])
        return [(("model", finger["l"], 1.0, 3), ["tt"])] if len(seen) == 1 else []

    result = size.size_unit(DESIGN, tables(), "tt", accept=accept)
    chosen = (result["choice"]["pair_length_um"], result["choice"]["pair_gm_id"])
    assert chosen == (ranked[1][1], ranked[1][2]) and chosen != first
    assert len(result["rejected"]) == 1


def test_every_candidate_rejected_fails():
    with pytest.raises(KitError, match="binding constraint: model bins"):
        size.size_unit(DESIGN, tables(), "tt", accept=lambda cells: [(("model", 1.0, 1.0, 3), ["tt"])])


def test_bandwidth_margin_just_past_fails():
    # Find the best screened margin of the model, then ask for slightly more
    candidates = size.finger_candidates(tables(), "tt", DESIGN, [0.5, 1.0, 2.0, 4.0])
    affordable = [candidate for candidate in candidates if size.array_current(DESIGN, candidate[2]) <= 1.2e-3]
    best = 0.0
    for candidate in affordable:
        points = candidate[3]
        side_width = size.finger_width(DESIGN, points["tt"]) * DESIGN["finger_ratio"][1]
        worst = min(size.code31_bandwidth(DESIGN, point, side_width) for point in points.values())
        best = max(best, worst / (DESIGN["bandwidth_mhz"] * 1e6))
    print(f"best screened bandwidth margin of the model: {best:.4f}")
    with pytest.raises(KitError, match="binding constraint: code-31 bandwidth"):
        size.screened_candidates(tables(), "tt", dict(DESIGN, bandwidth_margin=best * 1.01), [0.5, 1.0, 2.0, 4.0])
    assert size.screened_candidates(tables(), "tt", dict(DESIGN, bandwidth_margin=best * 0.99), [0.5, 1.0, 2.0, 4.0])


def test_tail_headroom_just_past():
    # The highest tail gm/ID of 16 has a saturation voltage of 0.125 V in the model, and 50 mV of margin
    limit = 2.0 / size.TAIL_GM_ID[-1] + size.TAIL_MARGIN
    below = {corner: SimpleNamespace(vsb=limit - 0.001) for corner in ("tt", "cold", "hot")}
    above = {corner: SimpleNamespace(vsb=limit + 0.001) for corner in ("tt", "cold", "hot")}
    with pytest.raises(KitError, match="binding constraint: tail headroom"):
        size.choose_tail(tables(), "tt", below, 1.0, 20e-6, 6)
    gm_id, width, points = size.choose_tail(tables(), "tt", above, 1.0, 20e-6, 6)
    assert gm_id == size.TAIL_GM_ID[-1] and width >= size.MIN_WIDTH


def test_tail_headroom_worst_corner_in_both_orders():
    # Starve one corner, first and last, and expect the same refusal
    limit = 2.0 / size.TAIL_GM_ID[-1] + size.TAIL_MARGIN
    for order in (("cold", "tt", "hot"), ("tt", "hot", "cold")):
        sources = {corner: SimpleNamespace(vsb=limit + 0.1) for corner in order}
        sources["cold"] = SimpleNamespace(vsb=limit - 0.001)
        corners = {corner: tables()[corner] for corner in order}
        with pytest.raises(KitError, match="binding constraint: tail headroom"):
            size.choose_tail(corners, "tt", sources, 1.0, 20e-6, 6)
