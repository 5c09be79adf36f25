"""Gate line resistance tests."""

import json
import math
from pathlib import Path

import pytest

from pennant import cli, gateline
from pennant.kit import KitError

CASES = Path(__file__).parent / "cases"
SPEC = Path("specs/pga.toml")
TECH = CASES / "gateline_tech.tech"
SIZING = CASES / "gateline_sizing.json"

# Terms of the hand calculation that belong to the fingers, not to the wiring
FINGER_TERMS = ("stubs and vias", "poly contacts and heads", "poly gates")


def one_net(name, net="g1p"):
    # Measure one net of a case
    return gateline.measure(CASES / name, [net])[net]


def edited(tmp_path, name, old, new):
    # Write a case with one line changed
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# Known networks

def test_one_gate_behind_one_resistor():
    print("one gate behind 10 ohm, with 1.5 fF and 0.5 fF to other nets and 2 fF inside g1p")
    line = one_net("gateline_one.spice")
    assert line.resistance_ohm == pytest.approx(10.0)
    assert line.wiring_ff == pytest.approx(2.0)
    assert (line.gates, line.resistors, line.nodes) == (1, 1, 2)


@pytest.mark.parametrize("name", ["gateline_two.spice", "gateline_two_swapped.spice"])
def test_two_gates_weighted_by_area_in_both_orders(name):
    print(f"{name}: areas 1 and 3 behind 10 and 40 ohm give 10/16 + 40 * 9/16 ohm")
    line = one_net(name)

    # Swapped weights would give 10 * 9/16 + 40/16 = 8.125 ohm
    assert line.resistance_ohm == pytest.approx(10 / 16 + 40 * 9 / 16)
    assert line.gates == 2


def test_uniform_ladder_gives_a_third():
    print("10 ohm line with 10 equal gates at the middle of each ohm, against R/3")
    line = one_net("gateline_ladder.spice")
    assert line.resistance_ohm == pytest.approx(10 / 3, rel=0.01)

    # Check the exact sum for gates at segment middles, R/3 + R/(6 N^2)
    assert line.resistance_ohm == pytest.approx(10 / 3 + 10 / 600, rel=1e-9)
    assert (line.gates, line.resistors, line.nodes) == (10, 20, 21)


def test_nodes_at_the_limit_and_just_past(monkeypatch):
    print("ladder of 21 nodes against a limit of 21, then of 20")
    monkeypatch.setattr(gateline, "MAX_NODES", 21)
    one_net("gateline_ladder.spice")
    monkeypatch.setattr(gateline, "MAX_NODES", 20)
    with pytest.raises(KitError, match="21 nodes, more than the 20"):
        one_net("gateline_ladder.spice")


# Broken inputs

def test_missing_file_fails():
    print("netlist that does not exist")
    with pytest.raises(KitError, match="does not exist"):
        gateline.measure(CASES / "gateline_none.spice", ["g1p"])


def test_missing_net_fails():
    print("net g2p, which the case does not have")
    with pytest.raises(KitError, match="net g2p has no resistor"):
        one_net("gateline_one.spice", "g2p")


def test_disconnected_gate_fails():
    print("a gate on a piece of g1p that no resistor joins to the port")
    with pytest.raises(KitError, match="gate node g1p__c is not connected to port g1p"):
        one_net("gateline_disconnected.spice")


def test_garbled_resistor_fails():
    print("resistor value 12.x")
    with pytest.raises(KitError, match=r"line 5: unparsed resistor line"):
        one_net("gateline_garbled.spice")


@pytest.mark.parametrize("old, new, message", [
    ("Rw0 g1p g1p__a 10", "Rw0 g1p g1p__a", "unparsed resistor line"),
    ("Rw0 g1p g1p__a 10", "Rw0 g1p g1p__a -10", "not a positive one"),
    ("Rw0 g1p g1p__a 10", "Rw0 g1p g1p__a 10\nRw1 g1p__a vss 5", "joins net g1p to net vss"),
    ("Cw0 g1p__a vss 1.5e-15", "Cw0 g1p__a vss 1.5e-1.5", "unparsed capacitor line"),
    ("w=1.68 l=2.5", "w=1.68", "has no w= and l="),
    ("X0 d g1p__a s vss sky130_fd_pr__nfet_01v8 ad=0.24 pd=1.97 as=0.24 ps=1.97 w=1.68 l=2.5", "X0 d g1p__a s",
     "unparsed transistor line"),
    ("Rw0 g1p g1p__a 10", "Rw0 g1p__b g1p__a 10", "none at its port node g1p"),
    ("X0 d g1p__a", "X0 d vss", "net g1p has no transistor gate"),
])
def test_broken_line_fails(tmp_path, old, new, message):
    print(f"gateline_one.spice with {new!r}")
    path = edited(tmp_path, "gateline_one.spice", old, new)
    with pytest.raises(KitError, match=message):
        gateline.measure(path, ["g1p"])


def test_netlist_cut_before_its_ends_fails(tmp_path):
    print("gateline_cut.spice, the netlist of two gates cut after the first gate's resistor")

    # Close the cut netlist first, which gives the two-gate figure
    whole = tmp_path / "whole.spice"
    whole.write_text((CASES / "gateline_cut.spice").read_text()
                     + "X1 d g1p__b s vss sky130_fd_pr__nfet_01v8 w=3 l=1\nRw1 g1p g1p__b 40\n.ends cut\n")
    assert gateline.measure(whole, ["g1p"])["g1p"].resistance_ohm == pytest.approx(10 / 16 + 40 * 9 / 16)
    with pytest.raises(KitError, match="gateline_cut.spice ends inside .subckt cut, with no .ends"):
        one_net("gateline_cut.spice")


@pytest.mark.parametrize("old, new, message", [
    (".ends one", "", "ends inside .subckt one, with no .ends"),
    (".ends one", ".ends one\n.subckt more a b\nRm a b 1", "ends inside .subckt more, with no .ends"),
    (".subckt one g1p d s vss", "", "line 8 has an .ends without a .subckt"),
])
def test_netlist_without_a_closed_subckt_fails(tmp_path, old, new, message):
    print(f"gateline_one.spice with {old!r} made {new!r}")
    with pytest.raises(KitError, match=message):
        gateline.measure(edited(tmp_path, "gateline_one.spice", old, new), ["g1p"])


def test_netlist_without_a_subckt_fails(tmp_path):
    print("gateline_one.spice without its .subckt and .ends lines")
    path = edited(tmp_path, "gateline_one.spice", ".subckt one g1p d s vss", "")
    path.write_text(path.read_text().replace(".ends one", ""))
    with pytest.raises(KitError, match="has no .subckt"):
        gateline.measure(path, ["g1p"])


def test_ends_without_a_name_closes_the_subckt(tmp_path):
    print("gateline_one.spice closed by a bare .ENDS")
    path = edited(tmp_path, "gateline_one.spice", ".ends one", ".ENDS")
    assert gateline.measure(path, ["g1p"])["g1p"].resistance_ohm == pytest.approx(10.0)


def test_command_on_a_cut_netlist_fails_in_one_line(capsys):
    print("pennant gateline on gateline_cut.spice")
    code = cli.main(["gateline", "--netlist", str(CASES / "gateline_cut.spice"), "--nets", "g1p", "--tech", str(TECH)])
    captured = capsys.readouterr()
    print(captured.err, end="")
    assert code == 1
    assert captured.err.count("\n") == 1 and "with no .ends" in captured.err
    assert "R_eff" not in captured.out


# Kit values

def test_tech_file_reads_the_nominal_variant():
    print("nominal values of the cut-down tech file, in ohm")
    sheets = gateline.read_sheets(TECH)
    assert sheets == {"poly": 50.0, "met1": 0.1, "met2": 0.2, "met3": 0.04,
                      "licon": 150.0, "mcon": 10.0, "via1": 5.0, "via2": 3.0}


def test_tech_file_without_an_entry_fails(tmp_path):
    print("tech file without the via1 contact")
    path = edited(tmp_path, "gateline_tech.tech", " contact m2c 5000\n", "")
    with pytest.raises(KitError, match="no nominal extract value for via1"):
        gateline.read_sheets(path)


def test_tech_file_with_a_garbled_value_fails(tmp_path):
    print("tech file with a via1 contact of 5k")
    path = edited(tmp_path, "gateline_tech.tech", "m2c 5000", "m2c 5k")
    with pytest.raises(KitError, match="garbled contact value '5k'"):
        gateline.read_sheets(path)


def test_missing_tech_file_fails():
    print("tech file that does not exist")
    with pytest.raises(KitError, match="does not exist"):
        gateline.read_sheets(CASES / "gateline_none.tech")


# Hand calculation

def drawn_network(drawing, sheets, taps):
    # Build the wiring of a drawn gp line as resistors, with equal gates at taps points along each row
    resistors = []
    per_um = sheets["met1"] / drawing.collector_width
    track_per_um = sheets["met2"] / drawing.track_width
    for side in ("left", "right"):
        resistors += [
            ("g1p", f"bus_{side}", sheets["met3"] * (drawing.bus_length / 2 - drawing.collector_width / 2) / drawing.bus_width),
            (f"bus_{side}", f"{side}_0", sheets["via1"] / drawing.bus_via1_cuts + sheets["via2"] / drawing.bus_via2_cuts),
            (f"{side}_0", f"{side}_1", per_um * (drawing.collector_length - (drawing.rows - 1) * drawing.row_pitch)),
        ]
        for row in range(1, drawing.rows + 1):
            if row > 1:
                resistors.append((f"{side}_{row - 1}", f"{side}_{row}", per_um * drawing.row_pitch))
            resistors.append((f"{side}_{row}", f"end_{side}_{row}", sheets["via1"] / drawing.row_end_cuts))
            resistors.append((f"end_{side}_{row}", f"lead_{side}_{row}",
                              track_per_um * (drawing.collector_x + drawing.column_pitch)))

    # Put the taps at the middles of equal steps between the leads
    step = track_per_um * drawing.interior_columns * drawing.column_pitch / taps
    gates = {}
    for row in range(1, drawing.rows + 1):
        previous = f"lead_left_{row}"
        for tap in range(taps):
            node = f"tap_{row}_{tap}"
            resistors.append((previous, node, step * (0.5 if tap == 0 else 1.0)))
            gates[node] = 1.0
            previous = node
        resistors.append((previous, f"lead_right_{row}", step * 0.5))
    return resistors, gates


@pytest.mark.parametrize("net", ["g1p", "g2p"])
def test_hand_wiring_terms_match_their_network(net):
    print(f"{net}: wiring terms of the hand calculation against the same wiring solved as a network")
    drawing = gateline.DRAWINGS[net]
    sheets = gateline.read_sheets(TECH)
    terms = dict(gateline.hand_terms(drawing, sheets))
    wiring = sum(value for term, value in terms.items() if term not in FINGER_TERMS)
    resistors, gates = drawn_network(drawing, sheets, taps=60)
    solved = gateline.effective_resistance(resistors, gates, "g1p", "drawn network")
    print(f"{net}: hand {wiring:.4f} ohm, network {solved:.4f} ohm")
    assert solved == pytest.approx(wiring, rel=1e-3)


def test_hand_finger_terms_share_each_branch():
    print("g2p: finger terms are one finger's branch over 126 fingers")
    sheets = gateline.read_sheets(TECH)
    drawing = gateline.DRAWINGS["g2p"]
    terms = dict(gateline.hand_terms(drawing, sheets))
    assert terms["stubs and vias"] == pytest.approx((5.0 + 0.1 * 1.0 / 0.26) / 126)
    assert terms["poly contacts and heads"] == pytest.approx(((10.0 + 150.0) / 7 + 50.0 * 0.19 / 2.5) / 126)
    assert terms["poly gates"] == pytest.approx(50.0 * 1.68 / 2.5 / 3 / 126)


def test_hand_terms_are_named_once_and_add_up():
    print("g1p: every term named once, and the total their sum")
    sheets = gateline.read_sheets(TECH)
    terms = gateline.hand_terms(gateline.DRAWINGS["g1p"], sheets)
    names = [term for term, _ in terms]
    assert len(names) == len(set(names)) == 10
    assert all(value > 0 for _, value in terms)
    assert gateline.hand_resistance(gateline.DRAWINGS["g1p"], sheets) == pytest.approx(sum(value for _, value in terms))


# Pole of the input line

def sizing_with(tmp_path, capacitances):
    # Write the sizing case with other code-31 line capacitances, in pF by corner
    data = json.loads(SIZING.read_text())
    for corner, value in capacitances.items():
        data["prediction"][corner]["c_input_line_pf"] = value
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def limit_capacitance(corner, resistance=10.0, factor=5.0):
    # Capacitance in pF that puts the pole at exactly factor times the corner's bandwidth
    bandwidth = json.loads(SIZING.read_text())["prediction"][corner]["bw_top_mhz"] * 1e6
    return 1e12 / (2 * math.pi * resistance * factor * bandwidth)


def test_pole_rows_of_the_sizing_case():
    print("10 ohm with 10 pF and 9 pF against 5 times 25.6 and 34 MHz")
    rows = gateline.pole_rows(SIZING, 10.0, 5.0)
    assert [row[0] for row in rows] == ["ss_hot", "ff_cold"]
    assert rows[0][2] == pytest.approx(1e-6 / (2 * math.pi * 10.0 * 10e-12))
    assert rows[1][3] == pytest.approx(170.0)


@pytest.mark.parametrize("low, high", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_pole_just_below_five_times_the_bandwidth_fails(tmp_path, capsys, low, high):
    print(f"pole 0.1 % under the limit at {low}, 0.1 % over at {high}")
    path = sizing_with(tmp_path, {low: limit_capacitance(low) * 1.001, high: limit_capacitance(high) * 0.999})
    code = cli.main(["gateline", "--netlist", str(CASES / "gateline_one.spice"), "--nets", "g1p", "--tech", str(TECH),
                     "--sizing", str(path), "--spec", str(SPEC)])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    assert code == 1
    assert "below 5 times the code-31 bandwidth" in captured.err
    assert f"at {low} against" in captured.err and f"at {high} against" not in captured.err


def test_pole_just_above_five_times_the_bandwidth_holds(tmp_path, capsys):
    print("pole 0.1 % over the limit at both corners")
    path = sizing_with(tmp_path, {corner: limit_capacitance(corner) * 0.999 for corner in ("ss_hot", "ff_cold")})
    code = cli.main(["gateline", "--netlist", str(CASES / "gateline_one.spice"), "--nets", "g1p", "--tech", str(TECH),
                     "--sizing", str(path), "--spec", str(SPEC)])
    out = capsys.readouterr().out
    print(out)
    assert code == 0
    assert out.count("holds") == 2
    assert "g1p hand total" in out


@pytest.mark.parametrize("change, message", [
    (lambda data: data["prediction"]["ss_hot"].pop("c_input_line_pf"), "run pennant size pga again"),
    (lambda data: data["prediction"].pop("ff_cold"), "no prediction at ff_cold"),
    (lambda data: data["prediction"]["ff_cold"].update(bw_top_mhz="fast"), "garbled c_input_line_pf or bw_top_mhz"),
    (lambda data: data.pop("prediction"), "has no prediction"),
])
def test_sizing_without_the_line_capacitance_fails(tmp_path, change, message):
    print(f"sizing case broken: {message}")
    data = json.loads(SIZING.read_text())
    change(data)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    with pytest.raises(KitError, match=message):
        gateline.pole_rows(path, 10.0, 5.0)


def test_pole_check_without_g1p_fails(tmp_path, capsys):
    print("--sizing with --nets that leaves out g1p")
    path = tmp_path / "g2p.spice"
    path.write_text((CASES / "gateline_one.spice").read_text().replace("g1p", "g2p"))
    code = cli.main(["gateline", "--netlist", str(path), "--nets", "g2p", "--tech", str(TECH),
                     "--sizing", str(SIZING), "--spec", str(SPEC)])
    assert code == 1
    assert "checks the pole of g1p, which --nets leaves out" in capsys.readouterr().err


def test_missing_design_file_fails(capsys):
    print("--sizing with a design file that does not exist")
    code = cli.main(["gateline", "--netlist", str(CASES / "gateline_one.spice"), "--nets", "g1p", "--tech", str(TECH),
                     "--sizing", str(SIZING), "--spec", str(CASES / "gateline_none.toml")])
    assert code == 1
    assert "does not exist" in capsys.readouterr().err


def test_command_prints_each_net(capsys):
    print("pennant gateline on the ladder case")
    code = cli.main(["gateline", "--netlist", str(CASES / "gateline_ladder.spice"), "--nets", "g1p", "--tech", str(TECH)])
    out = capsys.readouterr().out
    print(out)
    assert code == 0
    assert "g1p         3.350" in out
