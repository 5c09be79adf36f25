"""Whole-PGA sizing."""

import math
import tomllib
from dataclasses import replace
from types import SimpleNamespace
from pathlib import Path

import numpy as np
import pytest

from pennant import cells, cli, law, pga, pga_cells, switches
from pennant.kit import KitError

SPEC = Path("specs/pga.toml")


def spec_copy(tmp_path, change=None, drop=None):
    # Write the design file with one line changed or dropped
    text = SPEC.read_text().replace('limits = "signoff/pga.limits.toml"',
                                    f'limits = "{Path("signoff/pga.limits.toml").resolve()}"')
    lines = []
    for line in text.splitlines():
        key = line.split("=")[0].strip()
        if drop and key == drop:
            continue
        if change and key in change:
            line = f"{key} = {change[key]}"
        lines.append(line)
    path = tmp_path / "pga.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def fake_choice():
    # A plausible choice, made up for the cell and model tests
    law_ = pga.Law(bits=4, k=6, fingers=(22, 6), codes=32)
    return pga.Choice(
        law=law_, length=2.5, gm_id=14.0, width=1.9, tail_gm_id=6, tail_width=0.64, scale=1.0, vcm=1.26,
        load_length=2.0, load_width=4.5, nominal_vdd=1.8,
        nominal={"pair_density": 0.7e-6, "tail_density": 4.2e-6, "load_density": 0.54e-6,
                 "trim_density": 0.58e-6, "cmfb_density": 1.1e-6},
        switch_width={"input1": 78.0, "input2": 16.0, "diode1": 153.0, "diode2": 27.0},
        cmfb={"trim_current": 50e-6, "trim_width": 86.0, "tail_current": 50e-6, "diode_width": 86.0,
              "pair_width": 22.0, "tail_width": 12.0, "swing": 0.32},
        wiring={"output_ff": 900.0, "gate_ff": [1200.0, 400.0], "slice_um": [12.1, 12.69], "matrix_area_um2": 56506.0,
                "matrices": 1},
    )


def nodes(**values):
    # A half circuit with every element off unless given
    base = dict(gm_input=1e-3, gm_diode=1e-4, conductance=0.0, c_output=1e-12, c_input_line=0.0, c_input_bridge=0.0,
                c_input_trans=0.0, c_diode_line=0.0, c_diode_bridge=0.0, c_diode_trans=0.0, c_diode_feed=0.0,
                r_input=1e-3, r_diode=1e-3)
    base.update(values)
    return pga.Nodes(**base)


def fake_state():
    # One corner with every device at the same made-up operating point
    device = pga.Device(vgs=0.9, vds=0.5, vsb=0.3, id_w=1e-6, gm_w=1.4e-5, gds_w=1e-7, vdsat=0.1, vth=0.5,
                        cgg_w=1e-14, cgd_w=1e-15, cdg_w=1e-15, cdrain_w=2e-15)
    return pga.Corner(name="tt", vdd=1.8, pair=device, pair_off=device, tail=device, load=device, load_off=device,
                      trim=device, cmfb_pair=device, cmfb_load=device,
                      switch={"on_conductance": 1e-4, "on_capacitance": 1e-15, "off_capacitance": 2e-16})


# Design file

def test_design_file_reads():
    print("reading specs/pga.toml")
    design = pga.load_pga_design(SPEC)
    assert design["pga"]["bandwidth_target_mhz"] == 25.0
    assert design["rows"]["supply_current"] == 2.0


@pytest.mark.parametrize("drop", ["bandwidth_target_mhz", "load_lengths_um", "gate_line_ohm"])
def test_design_file_missing_key_fails(tmp_path, drop):
    print(f"design file without {drop}")
    with pytest.raises(KitError, match=f"has no '{drop}'"):
        pga.load_pga_design(spec_copy(tmp_path, drop=drop))


@pytest.mark.parametrize("change, message", [
    ({"load_share": "1.2"}, "between 0 and 1"),
    ({"trim_range": "0"}, "must be positive"),
    ({"peaking_budget_db": '"high"'}, "is not a float"),
    ({"load_lengths_um": "[]"}, "positive lengths"),
    ({"scale_step": "-0.05"}, "must be positive"),
])
def test_design_file_garbled_value_fails(tmp_path, change, message):
    print(f"design file with {change}")
    with pytest.raises(KitError, match=message):
        pga.load_pga_design(spec_copy(tmp_path, change=change))


def test_gate_line_of_each_array():
    print("gate line resistances of specs/pga.toml, array 1 first")
    design = pga.load_pga_design(SPEC)
    first, second = design["pga"]["gate_line_ohm"]
    with open(SPEC, "rb") as handle:
        listed = tomllib.load(handle)["pga"]["gate_line_ohm"]
    assert first > 0 and second > 0 and [first, second] == [float(value) for value in listed]


def test_gate_line_list_reads(tmp_path):
    print("gate lines of 7 and 8 ohm, array 1 first")
    design = pga.load_pga_design(spec_copy(tmp_path, change={"gate_line_ohm": "[7, 8.0]"}))
    assert design["pga"]["gate_line_ohm"] == [7.0, 8.0]


@pytest.mark.parametrize("value, message", [
    ("[7.0]", "two positive resistances"),
    ("[7.0, 8.0, 9.0]", "two positive resistances"),
    ("[7.0, 0.0]", "two positive resistances"),
    ("[7.0, true]", "two positive resistances"),
    ("-28.0", "is not a list"),
    ("28.0", "is not a list"),
    ('"low"', "is not a list"),
])
def test_gate_line_garbled_fails(tmp_path, value, message):
    print(f"gate_line_ohm = {value}")
    with pytest.raises(KitError, match=message):
        pga.load_pga_design(spec_copy(tmp_path, change={"gate_line_ohm": value}))


@pytest.mark.parametrize("lines", [(10.0, 20.0), (20.0, 10.0)])
def test_each_array_takes_its_own_gate_line(tmp_path, lines):
    print(f"gate lines of {lines[0]} and {lines[1]} ohm at codes 31 and 0")
    design = pga.load_pga_design(spec_copy(tmp_path, change={"gate_line_ohm": f"[{lines[0]}, {lines[1]}]"}))
    choice = fake_choice()
    state = fake_state()
    width = choice.switch_width

    # Take the switch apart from each model resistance
    top = pga.half_circuit(choice, state, 31, design)
    assert top.r_input - 1 / (1e-4 * width["input1"]) == pytest.approx(lines[0])
    assert top.r_diode - 1 / (1e-4 * width["diode2"]) == pytest.approx(lines[1])
    bottom = pga.half_circuit(choice, state, 0, design)
    assert bottom.r_input - 1 / (1e-4 * width["input2"]) == pytest.approx(lines[1])
    assert bottom.r_diode - 1 / (1e-4 * width["diode1"]) == pytest.approx(lines[0])


@pytest.mark.parametrize("wiring", [(1500.0, 300.0), (300.0, 1500.0)])
def test_each_array_takes_its_own_gate_wiring(wiring):
    print(f"gate wiring of {wiring[0]} and {wiring[1]} fF at codes 31 and 0")
    design = pga.load_pga_design(SPEC)
    choice = fake_choice()
    state = fake_state()
    choice.wiring["gate_ff"] = [0.0, 0.0]
    bare = {code: pga.half_circuit(choice, state, code, design) for code in (0, 31)}
    choice.wiring["gate_ff"] = list(wiring)
    wired = {code: pga.half_circuit(choice, state, code, design) for code in (0, 31)}

    # Array 1 is the input at code 31 and the diode load at code 0
    assert wired[31].c_input_line - bare[31].c_input_line == pytest.approx(wiring[0] * 1e-15)
    assert wired[31].c_diode_line - bare[31].c_diode_line == pytest.approx(wiring[1] * 1e-15)
    assert wired[0].c_input_line - bare[0].c_input_line == pytest.approx(wiring[1] * 1e-15)
    assert wired[0].c_diode_line - bare[0].c_diode_line == pytest.approx(wiring[0] * 1e-15)


def test_output_takes_the_output_wiring():
    print("output wiring of 900 fF against none")
    design = pga.load_pga_design(SPEC)
    choice = fake_choice()
    state = fake_state()
    wired = pga.half_circuit(choice, state, 31, design).c_output
    choice.wiring["output_ff"] = 0.0
    assert wired - pga.half_circuit(choice, state, 31, design).c_output == pytest.approx(900e-15)


def test_prediction_carries_the_code_31_line_capacitances():
    print("c_input_line_pf and c_diode_line_pf of the top code in the prediction")
    design = pga.load_pga_design(SPEC)
    choice = fake_choice()
    state = fake_state()
    figures_ = pga.evaluate(choice, {"tt": state}, design)["tt"]
    top = pga.half_circuit(choice, state, 31, design)
    assert figures_["c_input_line_pf"] == pytest.approx(top.c_input_line * 1e12)
    assert figures_["c_diode_line_pf"] == pytest.approx(top.c_diode_line * 1e12)
    assert figures_["c_input_line_pf"] > figures_["c_diode_line_pf"] > 0


def test_prediction_carries_the_miller_term_of_the_code_31_input_line():
    print("c_input_miller_pf of the top code against the line, its bridge and the code-31 gain")
    design = pga.load_pga_design(SPEC)
    choice = fake_choice()
    state = fake_state()
    figures_ = pga.evaluate(choice, {"tt": state}, design)["tt"]
    top = pga.half_circuit(choice, state, 31, design)
    gain = 10 ** (figures_["gain_db"][31] / 20)
    print(f"line {top.c_input_line * 1e12:.3f} pF, bridge {top.c_input_bridge * 1e12:.3f} pF, gain {gain:.2f}, "
          f"with the Miller term {figures_['c_input_miller_pf']:.3f} pF")
    assert gain > 1 and top.c_input_bridge > 0
    assert figures_["c_input_miller_pf"] == pytest.approx((top.c_input_line + top.c_input_bridge * (1 + gain)) * 1e12)


def test_design_file_unknown_key_fails(tmp_path):
    print("design file with an unknown key in [pga]")
    path = spec_copy(tmp_path)
    path.write_text(path.read_text() + "bandwith_target_mhz = 25.0\n")
    with pytest.raises(KitError, match="unknown keys"):
        pga.load_pga_design(path)


def test_design_file_that_is_not_toml_fails(tmp_path):
    print("design file cut in the middle of a table")
    path = tmp_path / "pga.toml"
    path.write_text(SPEC.read_text()[:300] + "\n[pga\n")
    with pytest.raises(KitError, match="cannot be read"):
        pga.load_pga_design(path)


# Law and screen

def test_law_follows_the_span_rule():
    print("k and the finger counts from the span rule")
    design = pga.load_pga_design(SPEC)
    law_ = pga.choose_law(design)
    assert (law_.k, law_.fingers, law_.slices) == (6, (22, 6), (11, 3))


def test_law_that_disagrees_with_the_unit_cells_fails():
    print("unit cells drawn for k = 5")
    design = pga.load_pga_design(SPEC)
    design["fixed_units"] = 5
    with pytest.raises(KitError, match="span rule gives k = 6"):
        pga.choose_law(design)


def test_screen_stops_an_unreachable_bandwidth():
    print("2 mA with 400 MHz at code 31")
    design = pga.load_pga_design(SPEC)
    design["pga"]["bandwidth_target_mhz"] = 400.0
    with pytest.raises(KitError, match="binding constraint: code-31 bandwidth"):
        pga.screen(design)


def test_screen_passes_the_default_targets():
    print("default targets against the supply budget")
    design = pga.load_pga_design(SPEC)
    assert pga.bandwidth_bound(design, pga.choose_law(design)) > 25e6
    pga.screen(design)


def test_failed_sizing_leaves_no_sizing(tmp_path, capsys):
    print("infeasible targets with an older sizing in place")
    spec = spec_copy(tmp_path, change={"bandwidth_target_mhz": "400.0"})
    out = tmp_path / "build" / "sizing.json"
    out.parent.mkdir()
    out.write_text("{}")
    (out.parent / "sizing_report.txt").write_text("old")
    code = cli.main(["size", "pga", "--spec", str(spec), "--tables", str(tmp_path / "none"), "--out", str(out)])
    assert code == 1
    assert "binding constraint" in capsys.readouterr().err
    assert list(out.parent.iterdir()) == []


# Small-signal model, against closed forms

def test_single_pole_gain_and_bandwidth():
    print("single pole: gain gm_in/(gm_d + G), bandwidth (gm_d + G)/(2 pi C)")
    half = nodes(conductance=1e-5)
    gain, bandwidth, peaking = pga.figures(half)
    at_gain_frequency = 1e-3 / abs(1.1e-4 + 2j * math.pi * 1e6 * 1e-12)
    assert gain == pytest.approx(20 * math.log10(at_gain_frequency), abs=0.001)
    assert bandwidth == pytest.approx(1.1e-4 / (2 * math.pi * 1e-12), rel=0.01)
    assert peaking == pytest.approx(0.0, abs=0.01)


def test_diode_line_peaking_matches_the_closed_form():
    print("diode switch resistance against H = gm (1 + sRCg) / (s^2 R Co Cg + s (Co + Cg) + gm)")
    resistance, c_output, c_gate, gm = 2000.0, 1e-12, 2e-12, 1e-3
    half = nodes(gm_input=gm, gm_diode=gm, c_output=c_output, c_diode_line=c_gate, r_diode=resistance)
    s = 2j * np.pi * pga.FREQUENCIES
    closed = gm * (1 + s * resistance * c_gate) / (s ** 2 * resistance * c_output * c_gate + s * (c_output + c_gate) + gm)
    magnitude = np.abs(closed)
    reference = abs(gm / gm)
    expected = 20 * math.log10(magnitude.max() / reference)
    assert expected > 1.0
    assert pga.figures(half)[2] == pytest.approx(expected, abs=0.05)
    assert np.allclose(np.abs(pga.response(half)), magnitude, rtol=1e-6)


def test_drain_transcapacitance_takes_damping_from_the_diode_load():
    print("diode load with the drain's gate coupling, against the closed form")
    gm, c_output, c_gate, resistance, trans = 8e-3, 2.4e-12, 12e-12, 100.0, 6e-12
    s = 2j * np.pi * pga.FREQUENCIES
    closed = gm * (1 + s * resistance * c_gate) / (
        s ** 2 * resistance * c_output * c_gate + s * (c_output + c_gate - trans) + gm)
    half = nodes(gm_input=gm, gm_diode=gm, c_output=c_output, c_diode_line=c_gate, r_diode=resistance,
                 c_diode_trans=trans)
    assert np.allclose(np.abs(pga.response(half)), np.abs(closed), rtol=1e-6)

    # Compare the peaking with and without the coupling
    without = pga.figures(nodes(gm_input=gm, gm_diode=gm, c_output=c_output, c_diode_line=c_gate,
                                r_diode=resistance))[2]
    assert without < 0.1
    assert pga.figures(half)[2] > without + 1.0


def test_input_pole_carries_the_miller_term():
    print("input pole with the bridge times one plus the gain")
    half = nodes(c_input_line=1e-12, c_input_bridge=0.1e-12, r_input=100.0)
    assert pga.input_pole(half, 9.0) == pytest.approx(1 / (2 * math.pi * 100.0 * 2e-12))


@pytest.mark.parametrize("margin, overshoot", [(59.2, 9.48), (45.0, 23.3), (69.9, 1.5), (76.4, 0.0), (95.0, 0.0)])
def test_overshoot_of_a_two_pole_loop(margin, overshoot):
    print(f"phase margin {margin} degrees")
    assert pga.overshoot_pct(margin) == pytest.approx(overshoot, abs=0.3)


# Picks of the least and the greatest

def test_narrowest_window_in_both_orders():
    print("narrowest headroom window, both orders")
    rows = [{"corner": "ss_cold", "window": 0.30}, {"corner": "ss_hot", "window": 0.23}]
    assert pga.narrowest_window(rows)["corner"] == "ss_hot"
    assert pga.narrowest_window(rows[::-1])["corner"] == "ss_hot"


def test_least_margin_in_both_orders():
    print("least phase margin, both orders")
    margins = [(76.0, 1e7, 1e8), (64.5, 2e7, 9e7)]
    assert pga.least_margin(margins)[0] == 64.5
    assert pga.least_margin(margins[::-1])[0] == 64.5


def test_best_load_in_both_orders():
    print("largest least margin, both orders")
    candidates = [(0.237, "L = 2.5"), (0.251, "L = 2")]
    assert pga.best_load(candidates) == "L = 2"
    assert pga.best_load(candidates[::-1]) == "L = 2"


# Switch characterisation output

GOOD_OUTPUT = """
pfet_current = 1.18e-05
nfet_current = 9.0e-12
pfet_on = 3.6e-14
nfet_on = 8.5e-15
pfet_off = 2.2e-15
nfet_off = 3.4e-15
"""


def test_switch_output_reads():
    print("switch characterisation output")
    values = switches.per_width(switches.parse_output(GOOD_OUTPUT, "at tt"))
    assert values["pfet_conductance"] == pytest.approx(1.18e-4)
    assert values["pfet_on_capacitance"] == pytest.approx(1.8e-15)
    assert values["pfet_off_capacitance"] == pytest.approx(2.2e-16)


@pytest.mark.parametrize("text, message", [
    (GOOD_OUTPUT.replace("nfet_off = 3.4e-15\n", ""), "printed no nfet_off"),
    (GOOD_OUTPUT + "Error: no such vector\n", "failed"),
    (GOOD_OUTPUT.replace("pfet_on = 3.6e-14", "pfet_on = 3.6e-1x4"), "garbled pfet_on"),
    (GOOD_OUTPUT + "pfet_on = 1e-14\n", "twice"),
    ("", "printed no"),
])
def test_switch_output_that_is_broken_fails(text, message):
    print(f"switch characterisation output: {message}")
    with pytest.raises(KitError, match=message):
        switches.parse_output(text, "at tt")


def test_partner_only_where_it_helps():
    print("nfet partner off at ss_cold, on where it conducts")
    values = switches.per_width(switches.parse_output(GOOD_OUTPUT, "at tt"))
    assert pga.partner_ratio({"ss_cold": values}, "ss_cold") == 0.0
    strong = dict(values, nfet_conductance=3 * values["pfet_conductance"])
    assert pga.partner_ratio({"ff_cold": strong}, "ff_cold") == 1.0


# Cell set

def test_cell_set_is_whole_and_built_from_slices():
    print("cell set of a made-up choice")
    built = pga_cells.build(fake_choice(), pga.load_pga_design(SPEC), 0.0)
    cells.check_cells(built, "test cell set")
    slices = [item for item in built["pga_arrays"]["instances"] if item["cell"] == "pga_slice"]
    assert len(slices) == 21 * 11 + 21 * 3 == 294
    assert all("m" not in item and "mult" not in item for item in slices)
    names = [item["name"] for item in built["pga_arrays"]["devices"]]
    assert sum(name.startswith("MTON") for name in names) == 8
    assert sum(name.startswith("MTOFF") for name in names) == 8
    load_names = [item["name"] for item in built["pga_loads"]["devices"]]
    assert sum(name.startswith("MPON") for name in load_names) == 8
    assert sum(name.startswith("MP1") or name.startswith("MP2") for name in load_names) == 20


def test_fixed_slices_tap_the_bias_line():
    print("fixed groups on vbn, switched bits on their own nets")
    built = pga_cells.build(fake_choice(), pga.load_pga_design(SPEC), 0.0)
    nets = {}
    for item in built["pga_arrays"]["instances"]:
        nets.setdefault(item["pins"]["tg"], 0)
        nets[item["pins"]["tg"]] += 1
    assert nets["vbn"] == 6 * 11 + 6 * 3
    assert nets["t1_3"] == 8 * 11 and nets["t2_0"] == 1 * 3


def test_role_switches_follow_the_msb():
    print("array 1 takes the inputs when g4 is high")
    built = pga_cells.build(fake_choice(), pga.load_pga_design(SPEC), 0.0)
    by_name = {item["name"]: item for item in built["pga_role_switches"]["devices"]}
    assert (by_name["MI1P"]["s"], by_name["MI1P"]["d"], by_name["MI1P"]["g"]) == ("inp", "g1p", "sb")
    assert (by_name["MD1P"]["s"], by_name["MD1P"]["d"], by_name["MD1P"]["g"]) == ("outn", "g1p", "s")
    assert (by_name["MD2N"]["s"], by_name["MD2N"]["d"], by_name["MD2N"]["g"]) == ("outp", "g2n", "sb")
    assert all(item["model"] == pga_cells.PFET_LVT for item in by_name.values())


def test_conducting_slices_follow_the_law():
    print("slices on at each code against the unit counts of the law")
    choice = fake_choice()
    law_ = choice.law
    groups = pga_cells.slice_names(law_)
    for code in range(law_.codes):
        u1, u2, _ = law.code_counts(code, law_.k, law_.bits)
        on = sum(1 for _, array, group in groups
                 if (codes := pga_cells.on_codes(law_, array, group)) is None or code in codes)
        assert on == u1 * 11 + u2 * 3, code


def test_expectations_name_every_judged_device():
    print("expectations reach the slices, loads, CMFB and bias")
    choice = fake_choice()
    built = pga_cells.build(choice, pga.load_pga_design(SPEC), 0.0)
    found = pga_cells.expectations(built, choice.law)
    assert found["xdut.xarrays.xs1f_001.xma"] == ("array", None)
    assert found["xdut.xarrays.xs23_024.xmt"][1] == pga_cells.on_codes(choice.law, 2, 3)
    assert found["xdut.xloads.xmp10p"][0] == "load"
    assert found["xdut.xcmfb.xmtrp"] == ("trim", None)
    assert sum(1 for role, _ in found.values() if role == "array") == 2 * 294


# Headroom windows

def window(corner, low, high):
    return {"corner": corner, "low": low, "high": high, "window": high - low}


def test_windows_hold_vcm_at_every_corner():
    print("vcm inside both windows")
    design = pga.load_pga_design(SPEC)
    pga.check_windows([window("ss_cold", 1.117, 1.418), window("ss_hot", 1.141, 1.375)], 1.268, design)


@pytest.mark.parametrize("rows", [
    [window("ss_cold", 1.117, 1.418), window("ss_hot", 1.0, 1.267)],
    [window("ss_hot", 1.0, 1.267), window("ss_cold", 1.117, 1.418)],
])
def test_vcm_just_past_a_window_fails(rows):
    print("vcm 1 mV above the ss_hot window, both orders")
    design = pga.load_pga_design(SPEC)
    with pytest.raises(KitError, match="headroom at ss_hot; vcm = 1.268 V lies outside"):
        pga.check_windows(rows, 1.268, design)


def test_window_just_under_the_least_fails():
    print("a 149 mV window against 150 mV")
    design = pga.load_pga_design(SPEC)
    with pytest.raises(KitError, match="headroom at ss_hot; the vcm window is 149 mV against 150 mV"):
        pga.check_windows([window("ss_cold", 1.117, 1.418), window("ss_hot", 1.2, 1.349)], 1.268, design)


def test_unknown_headroom_corner_fails(tmp_path):
    print("headroom corner that the specification lacks")
    design = pga.load_pga_design(spec_copy(tmp_path, change={"headroom_corner": '"nocorner"'}))
    with pytest.raises(KitError, match="headroom corner nocorner is not a corner"):
        pga.choose_vcm(None, [], fake_choice(), design)


def test_screen_just_past_the_bound():
    print("bandwidth target just above and just below the supply bound")
    design = pga.load_pga_design(SPEC)
    bound = pga.bandwidth_bound(design, pga.choose_law(design)) / 1e6
    design["pga"]["bandwidth_target_mhz"] = bound * 0.999
    pga.screen(design)
    design["pga"]["bandwidth_target_mhz"] = bound * 1.001
    with pytest.raises(KitError, match="binding constraint: code-31 bandwidth"):
        pga.screen(design)


def test_pmos_diode_is_drawn_from_the_segment_finger():
    print("finger of the PMOS bias diode against the finger of the load segments")
    design = pga.load_pga_design(SPEC)
    built = pga_cells.build(fake_choice(), design, 0.0)
    bias = {device["name"]: device for device in built["pga_bias"]["devices"]}
    loads = [device for device in built["pga_loads"]["devices"] if device["role"] == "load"]
    assert {device["w"] for device in loads} == {bias["MBP"]["w"]}
    assert bias["MBP"]["l"] == loads[0]["l"]


@pytest.mark.parametrize("target, fingers", [(10.0, 8), (1.8, 1), (1.85, 2), (0.1, 1)])
def test_bias_branch_is_whole_segment_fingers(tmp_path, target, fingers):
    print(f"branch target {target} uA")
    design = pga.load_pga_design(spec_copy(tmp_path, change={"bias_branch_ua": target}))
    choice = fake_choice()
    finger, _ = pga_cells.load_finger(choice)
    per_finger = finger * choice.nominal["load_density"]
    branch = pga_cells.bias_branch(choice, design)
    assert branch == pytest.approx(fingers * per_finger)


def test_diode_switch_sizing_takes_the_design_loop_factor(monkeypatch):
    # Record the loop factor that the peaking check hands to the half circuit
    seen = []

    def recorded(choice, state_, code, design, loop_factor=1.0):
        seen.append(loop_factor)
        return nodes(r_diode=loop_factor * 10.0)

    monkeypatch.setattr(pga, "half_circuit", recorded)
    monkeypatch.setattr(pga, "bare", lambda choice: choice)
    choice = SimpleNamespace(law=pga.Law(4, 6, (22, 6), 32))
    design = {"pga": {"loop_resistance_factor": 1.5}}
    pga.worst_peaking(choice, {"tt": None}, design, 1)
    print(f"{len(seen)} half circuits, factors {sorted(set(seen))}")
    assert seen and set(seen) == {1.5}


def test_design_without_a_loop_factor_fails(tmp_path):
    with pytest.raises(KitError, match="loop_resistance_factor"):
        pga.load_pga_design(spec_copy(tmp_path, drop="loop_resistance_factor"))
