"""Finger length study and its review findings."""

from pathlib import Path

import pytest

from pennant import law, pga, pga_length, size
from pennant.kit import KitError

REPOSITORY = Path(__file__).resolve().parents[1]
SPEC = REPOSITORY / "specs" / "pga.toml"

# Unit current of an array 2 unit at gm/ID 14 and 100 uS, spread over its six fingers
UNIT_CURRENT = 100e-6 / 14.0


def point(density, gm_id=14.0):
    # Pair bias point of the nominal corner with a made-up density
    return size.Point(corner="tt", gm_id=gm_id, vgs=0.8, vds=0.8, vsb=0.45, id_per_um=density, gds_id=0.01,
                      vdsat=0.1, cdd_per_um=1e-15, cgg_per_um=2e-15)


def density_for(width):
    return UNIT_CURRENT / (6 * width)


def candidates_of(widths):
    # Candidates of the unit sizing, the narrower finger with the smaller area
    return [(width, 1.0, 14.0, {"tt": point(density_for(width))}, {"tt": 0.5}) for width in widths]


@pytest.fixture
def design():
    return pga.load_pga_design(SPEC)


@pytest.fixture
def tail(monkeypatch):
    # Stand in for the tail search, which needs the tables of every corner
    monkeypatch.setattr(size, "choose_tail", lambda *args: (6, 0.6, {}))


# R16: a finger narrower than the tables

@pytest.mark.parametrize("width, drawn", [(0.99, False), (1.01, True)])
def test_finger_just_narrower_than_the_tables_is_rejected(monkeypatch, design, tail, width, drawn):
    print(f"a finger of {width} um against the {pga.TABLE_WIDTH} um of the tables")
    monkeypatch.setattr(size, "screened_candidates", lambda *args: candidates_of([width]))
    if drawn:
        choice = pga.base_choice(design, {pga.NFET: {}}, "tt", 1.8, 1.0)
        assert choice.width == pytest.approx(width)
    else:
        with pytest.raises(KitError, match="narrower than the 1 um of the gm/ID tables"):
            pga.base_choice(design, {pga.NFET: {}}, "tt", 1.8, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_wide_finger_is_taken_over_a_narrow_one_of_less_area(monkeypatch, design, tail, order):
    print("a 0.8 um finger of less area beside a 1.2 um one, in both orders")
    monkeypatch.setattr(size, "screened_candidates", lambda *args: candidates_of([0.8, 1.2])[::order])
    assert pga.base_choice(design, {pga.NFET: {}}, "tt", 1.8, 1.0).width == pytest.approx(1.2)


def test_tables_width_is_above_the_kit_least_width():
    print(f"tables {pga.TABLE_WIDTH} um, kit {size.MIN_WIDTH} um")
    assert pga.drawable_width() == max(pga.TABLE_WIDTH, size.MIN_WIDTH) == 1.0


# R17: the k rule with the finger's conductance

def flip_share():
    return pga_length.flip_share(4, 6)


def test_k_rule_flips_where_the_span_falls_under_43_db():
    share = flip_share()
    print(f"the span rule flips from k = 6 to k = 5 at a share of {share:.4f}")
    assert 1.05 < share < 1.15
    assert law.choose_k(4, share - 0.01) == 6
    assert law.choose_k(4, share + 0.01) == 5


@pytest.mark.parametrize("offset, rejected", [(-0.01, False), (0.01, True)])
def test_length_whose_finger_flips_k_is_rejected(offset, rejected):
    share = flip_share() + offset
    print(f"a length with a finger share of {share:.4f}")
    row = {"k": 6, "k_rule": law.choose_k(4, share), "finger_share": share, "finger_share_corner": "ss_hot",
           "reached": True, "over_budget": False, "bandwidth_mhz": 25.0, "supply_ma": 1.0}
    reason = pga_length.rejection(row)
    assert (reason is not None) == rejected
    if rejected:
        assert "k = 5" in reason


def test_law_takes_the_given_share(design):
    print("choose_law with the finger share just past the flip")
    with pytest.raises(KitError, match="span rule gives k = 5"):
        pga.choose_law(design, flip_share() + 0.01)
    assert pga.choose_law(design, flip_share() - 0.01).k == 6


# R14: the CMFB branch in the headroom window

def device(vgs, vdsat):
    return pga.Device(vgs=vgs, vds=0.5, vsb=0.4, id_w=1e-6, gm_w=1e-5, gds_w=1e-7, vdsat=vdsat, vth=0.5,
                      cgg_w=1e-15, cgd_w=1e-16, cdg_w=1e-16, cdrain_w=1e-15)


def ss_cold_states(cmfb_load_vsg):
    # Review figures at ss_cold: pair VGS 0.83 V, sense pair VGS 0.86 V, loads 0.2 V of VDSAT
    pair = device(0.83, 0.12)
    return pga.Corner(name="ss_cold", vdd=1.62, pair=pair, pair_off=pair, tail=device(0.6, 0.15),
                      load=device(1.0, 0.2), load_off=device(0.5, 0.2), trim=device(0.7, 0.15),
                      cmfb_pair=device(0.86, 0.15), cmfb_load=device(cmfb_load_vsg, 0.15), switch=None)


@pytest.mark.parametrize("vsg, binds", [(0.70, False), (1.20, True)])
def test_headroom_window_with_and_without_the_cmfb_branch(monkeypatch, design, vsg, binds):
    print(f"ss_cold with a CMFB diode of {vsg} V, lvt and standard pfet as the review gives them")
    monkeypatch.setattr(pga, "corner_states", lambda *args: ss_cold_states(vsg))
    corner = type("Corner", (), {"name": "ss_cold", "vdd": 1.62})()
    row = pga.headroom({}, corner, pga.Choice(law=None, length=1.0, gm_id=14.0, width=1.0, tail_gm_id=6, tail_width=0.6,
                                              scale=1.0, vcm=1.2, load_length=1.0, load_width=1.0, nominal_vdd=1.8),
                       design, 1.2)
    margin = design["pga"]["device_margin_mv"] * 1e-3
    print(f"main path high {row['main_high']:.3f} V, CMFB high {row['cmfb_high']:.3f} V, window {row['window'] * 1e3:.0f} mV")
    assert row["main_high"] == pytest.approx(1.62 - 0.2 - margin)
    assert row["cmfb_high"] == pytest.approx(1.62 - vsg + 0.86 - 0.15 - margin)
    assert row["high"] == min(row["main_high"], row["cmfb_high"])
    assert (row["cmfb_high"] < row["main_high"]) == binds
    if binds:
        # Leave the sense pairs without drain voltage, which closes the window below the least
        assert row["window"] < design["pga"]["window_min_mv"] * 1e-3


# Choice of the length

def row(length, margins, supply):
    found = {"length_um": length, "margins": margins, "supply_ma": supply, "rejected": None}
    found["binding"], found["least_margin"] = pga_length.least(margins)
    return found


def margins(value, bandwidth=1.0):
    return {"gain_error": value, "gain_error_mismatch": value + 0.1, "codes_monotonic_mismatch": 0.9,
            "bandwidth": bandwidth}


@pytest.mark.parametrize("order", [1, -1])
def test_largest_least_margin_is_taken(order):
    print("lengths with least margins 0.20 and 0.30, in both orders")
    rows = [row(1.0, margins(0.20), 1.0), row(2.0, margins(0.30), 1.3)][::order]
    assert pga_length.choose(rows)["length_um"] == 2.0


@pytest.mark.parametrize("order", [1, -1])
def test_tie_goes_to_the_lower_supply(order):
    print(f"least margins 0.300 and 0.305, within the tie of {pga_length.TIE}, in both orders")
    rows = [row(1.0, margins(0.305), 1.3), row(2.0, margins(0.300), 1.1)][::order]
    assert pga_length.choose(rows)["length_um"] == 2.0


def test_margin_just_past_the_tie_wins_over_supply():
    rows = [row(1.0, margins(0.312), 1.3), row(2.0, margins(0.300), 1.1)]
    assert pga_length.choose(rows)["length_um"] == 1.0


@pytest.mark.parametrize("order", [1, -1])
def test_binding_row_is_the_least_in_both_orders(order):
    values = dict(zip(pga_length.MARGINS[::order], (0.4, 0.3, 0.2, 0.1)))
    name, value = pga_length.least(values)
    print(f"binding {name} at {value}")
    assert value == 0.1 and name == pga_length.MARGINS[::order][3]


def test_rejected_lengths_are_not_taken():
    rows = [row(1.0, margins(0.5), 1.0), row(2.0, margins(0.2), 1.0)]
    rows[0]["rejected"] = "narrower than the tables"
    assert pga_length.choose(rows)["length_um"] == 2.0


def test_every_length_rejected_fails():
    rows = [{"length_um": 1.0, "rejected": "narrow"}, {"length_um": 2.0, "rejected": "supply"}]
    with pytest.raises(KitError, match="every length of the tables is rejected"):
        pga_length.choose(rows)


@pytest.mark.parametrize("error, holds", [(0.99, True), (1.01, False)])
def test_gain_error_margin_just_past_the_row(design, error, holds):
    print(f"gain error of {error} dB against the {design['rows']['gain_error']} dB row")
    found = {"gain_error_db": error, "gain_error_mismatch_db": 0.5, "step_spread_db": 0.1, "smallest_step_db": 0.8,
             "bandwidth_mhz": 25.0}
    assert (pga_length.margins_of(found, design)["gain_error"] > 0) == holds


@pytest.mark.parametrize("bandwidth, holds", [(20.1, True), (19.9, False)])
def test_bandwidth_margin_just_past_the_row(design, bandwidth, holds):
    found = {"gain_error_db": 0.5, "gain_error_mismatch_db": 0.5, "step_spread_db": 0.1, "smallest_step_db": 0.8,
             "bandwidth_mhz": bandwidth}
    assert (pga_length.margins_of(found, design)["bandwidth"] > 0) == holds


@pytest.mark.parametrize("spread, holds", [(0.79, True), (0.81, False)])
def test_monotonic_margin_just_past_the_least_step(design, spread, holds):
    found = {"gain_error_db": 0.5, "gain_error_mismatch_db": 0.5, "step_spread_db": spread, "smallest_step_db": 0.8,
             "bandwidth_mhz": 25.0}
    assert (pga_length.margins_of(found, design)["codes_monotonic_mismatch"] > 0) == holds


@pytest.mark.parametrize("gains, step", [([0.0, 1.0, 1.5, 3.0], 0.5), ([0.0, 0.5, 2.0, 3.0], 0.5)])
def test_smallest_step_in_both_places(gains, step):
    assert pga_length.smallest_step(gains) == pytest.approx(step)


# Unit current search

def test_next_factor_solves_the_fitted_bandwidth():
    # Bandwidth a f / (1 + c f) with a = 40 MHz and c = 0.6, aimed at its value at f = 1.25 and just above it
    bandwidth = lambda factor: 40.0 * factor / (1 + 0.6 * factor)
    points = [(1.0, bandwidth(1.0)), (1.5, bandwidth(1.5))]
    assert pga.next_factor(points, bandwidth(1.25), 0.05) == pytest.approx(1.25)
    assert pga.next_factor(points, bandwidth(1.26), 0.05) == pytest.approx(1.30)


def test_next_factor_of_an_unreachable_target_is_none():
    # The same curve never passes a / c = 66.7 MHz
    bandwidth = lambda factor: 40.0 * factor / (1 + 0.6 * factor)
    assert pga.next_factor([(1.0, bandwidth(1.0)), (2.0, bandwidth(2.0))], 70.0, 0.05) is None


def test_length_that_misses_a_budget_is_rejected():
    row = {"k": 6, "k_rule": 6, "finger_share": 0.7, "finger_share_corner": "ss_hot", "reached": True,
           "over_budget": False, "bandwidth_mhz": 25.0, "supply_ma": 1.0,
           "missed": ["gain error 0.812 dB at ss_hot against 0.8 dB"]}
    print(f"a length that {row['missed'][0]}")
    assert "gain error 0.812 dB" in pga_length.rejection(row)
    row["missed"] = []
    assert pga_length.rejection(row) is None
