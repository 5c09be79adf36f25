"""Gate line resistance tests."""

import dataclasses
import json
import math
from pathlib import Path

import pytest

from pennant import cli, gateline, law, layout_arrays, layout_slice, placement, wiring
from pennant.kit import KitError

CASES = Path(__file__).parent / "cases"
DESIGN = CASES / "gateline_design.toml"
TECH = CASES / "gateline_tech.tech"
SIZING = CASES / "gateline_sizing.json"
ARRANGEMENT = CASES / "gateline_arrangement.json"
FOUR = CASES / "gateline_four.spice"

# Budget of each array in the design case, and each line's resistance in the four-line case
BUDGET = {1: 7.0, 2: 8.0}
FOUR_OHM = {"g1p": 5.0, "g1n": 6.0, "g2p": 5.5, "g2n": 6.5}


def one_net(name, net="g1p"):
    # Measure one net of a case
    return gateline.measure(CASES / name, [net])[net]


def command(*arguments):
    # Run pennant gateline with the case tech file, arrangement and sizing
    return cli.main(["gateline", "--tech", str(TECH), "--placement", str(ARRANGEMENT), "--sizing", str(SIZING),
                     "--spec", str(DESIGN), *arguments])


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
    code = command("--netlist", str(CASES / "gateline_cut.spice"), "--nets", "g1p")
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


# Hand drawing from the arrangement

@pytest.fixture(scope="module")
def drawn():
    print(f"drawing the gate lines of {ARRANGEMENT.name} with the finger of {SIZING.name}")
    return gateline.drawings(ARRANGEMENT, SIZING)


def test_drawings_count_the_slices_of_each_line(drawn):
    print("21 x 11 and 9 x 7 slices, with the pair sides swapped in every other column")

    # Array 1 columns 2, 4 to 20 and array 2 columns 1, 3 to 9 put their outer fingers on gn
    expected = {"g1p": (121, 110), "g1n": (110, 121), "g2p": (28, 35), "g2n": (35, 28)}
    for net, (outer, inner) in expected.items():
        drawing = drawn[net]
        print(f"{net}: {drawing.outer_slices} slices on outer fingers, {drawing.inner_slices} on inner fingers")
        assert (drawing.outer_slices, drawing.inner_slices) == (outer, inner)
        assert drawing.fingers == (462 if net[1] == "1" else 126)
    assert drawn["g1p"].row_slices == (21,) * 11
    assert drawn["g2n"].row_slices == (9,) * 7


def test_drawings_take_the_drawn_lengths(drawn):
    print("bus, collector, riser and stub lengths of the 5.3 um x 8.38 um slice at L = 0.8 um")

    # Tracks sit 6.97 and 7.57 um up the slice and the gate pads centre 6.555 um up
    expected = {
        "g1p": (4.8, 23 * 5.3 / 2 + 4.8, 8.38 + 7.57 + 3.8, 7.57 - 6.555),
        "g1n": (2.2, 23 * 5.3 / 2 + 2.2, 8.38 + 6.97 + 1.5, 6.97 - 6.555),
        "g2p": (4.8, 11 * 5.3 / 2 + 4.8, 8.38 + 7.57 + 3.8, 7.57 - 6.555),
        "g2n": (2.2, 11 * 5.3 / 2 + 2.2, 8.38 + 6.97 + 1.5, 6.97 - 6.555),
    }
    for net, values in expected.items():
        drawing = drawn[net]
        found = (drawing.collector_x, drawing.bus_half, drawing.riser, drawing.stub_length)
        print(f"{net}: collector {found[0]:.3f} um out, bus half {found[1]:.3f} um, riser {found[2]:.3f} um, "
              f"stub {found[3]:.3f} um")
        assert found == pytest.approx(values, abs=1e-9)
        assert (drawing.contact_cuts, drawing.bus_via1_cuts, drawing.bus_via2_cuts) == (2, 20, 15)
        assert (drawing.pad_run, drawing.pad_height) == pytest.approx((0.545, 0.23))
        assert (drawing.finger_width, drawing.finger_length) == (1.02, 0.8)


# Licon cuts on each gate pad of the pair as Magic's generator draws it at six lengths
@pytest.mark.parametrize("length, cuts", [(0.5, 1), (0.8, 2), (1.0, 2), (1.5, 4), (2.0, 5), (2.5, 7)])
def test_contact_cuts_across_a_finger(length, cuts):
    print(f"L = {length} um holds {cuts} licon squares of 170 nm, 170 nm apart")
    assert gateline.contact_cuts(length) == cuts


def test_pitch_other_than_the_slice_fails(tmp_path):
    print("arrangement with a row pitch of 8.4 um against the 8.38 um slice of the finger")
    path = edited(tmp_path, ARRANGEMENT.name, '"pitch_y_um": 8.38', '"pitch_y_um": 8.4')
    with pytest.raises(KitError, match=r"pitch 5.3 x 8.4 um is not the 5.3 x 8.38 um slice"):
        gateline.drawings(path, SIZING)


def test_half_slice_fails(tmp_path):
    print("arrangement with a half slice, which the matrix does not draw")
    text = ARRANGEMENT.read_text()
    site = '"kind": "slice", "array": 2'
    assert site in text
    path = tmp_path / ARRANGEMENT.name
    path.write_text(text.replace(site, '"kind": "half", "array": 2', 1))
    with pytest.raises(KitError, match="is a half, which the hand values do not draw"):
        gateline.drawings(path, SIZING)


def test_arrangement_without_the_second_matrix_fails(tmp_path):
    print("arrangement that holds the matrix of array 1 alone")
    data = json.loads(ARRANGEMENT.read_text())
    data["matrices"] = [matrix for matrix in data["matrices"] if matrix["array"] == 1]
    path = tmp_path / ARRANGEMENT.name
    path.write_text(json.dumps(data))
    with pytest.raises(KitError, match="draws no slice on gate line g2p"):
        gateline.drawings(path, SIZING)


@pytest.mark.parametrize("name, message", [
    ("gateline_none.json", "does not exist"),
    ("gateline_garbled.spice", "cannot be read"),
])
def test_missing_or_garbled_arrangement_fails(name, message):
    print(f"arrangement file {name}")
    with pytest.raises(KitError, match=message):
        gateline.drawings(CASES / name, SIZING)


def test_sizing_without_the_slice_fails():
    print("the finger from a sizing file without pga_slice")
    with pytest.raises(KitError, match="no cell pga_slice"):
        gateline.drawings(ARRANGEMENT, CASES / "unit_sizing.json")


# Hand calculation against the drawn network

def drawn_network(net, sheets):
    # Solve the wiring of one gate line as build_matrix draws it, tap by tap, from the layout code alone
    arrays = {placed.array: placed for placed in placement.read_arrangement(ARRANGEMENT)}
    array = int(net[1])
    grid = arrays[array].placement
    pair_w, pair_l, tail_w, tail_l = wiring.sizing_finger(SIZING)
    frame = wiring.finger_frame(pair_w, pair_l, tail_w, tail_l)
    track = {value: key for key, value in layout_arrays.track_nets(array).items()}[net]
    index = layout_slice.GATE_TRACKS.index(track)
    nm = 1e-3

    # Bus halves and via arrays to the two collectors
    width = grid.columns * frame.width * nm
    reach = (layout_arrays.COLLECTOR_GAP + layout_arrays.GATE_COLLECTOR_WIDTH / 2 + index * layout_arrays.GATE_COLLECTOR_PITCH) * nm
    collectors = (-reach, width + reach)
    bus_y = (layout_arrays.BUS_TOP - layout_arrays.BUS_WIDTH / 2 - index * layout_arrays.BUS_PITCH) * nm
    resistors = []
    for side, x in enumerate(collectors):
        resistors.append((net, f"bus{side}", sheets["met3"] * abs(x - width / 2) / 1.5))
        resistors.append((f"bus{side}", f"col{side}_0", sheets["via1"] / 20 + sheets["via2"] / 15))
        below = bus_y
        for row in range(1, grid.rows - 1):
            y = (row * frame.height + frame.tracks[track]) * nm
            resistors.append((f"col{side}_{row - 1}", f"col{side}_{row}", sheets["met1"] * (y - below) / 2.0))
            resistors.append((f"col{side}_{row}", f"end{side}_{row}", sheets["via1"] / 2))
            below = y

    # Track segments between the taps, then the stubs, pad bars and fingers
    pad_y = frame.devices["pair"][1] + 630
    stub = sheets["via1"] + sheets["met1"] * (frame.tracks[track] - pad_y) * nm / 0.26
    finger = (sheets["licon"] + sheets["mcon"]) / 2 + sheets["poly"] * 0.19 / 0.8 + sheets["poly"] * 1.02 / 0.8 / 3
    bar = sheets["met1"] * 0.545 / 0.23
    gates = {}
    for row in range(1, grid.rows - 1):
        taps = []
        for site in grid.sites:
            if site.row != row or site.kind != "slice":
                continue
            kinds = layout_arrays.slice_tracks(site.group, layout_arrays.swapped_column(array, site.column))
            if kinds["gp"] == track:
                taps += [(site.column * frame.width + x, "outer") for x in frame.gate_stubs["gp"]]
            elif kinds["gn"] == track:
                taps += [(site.column * frame.width + x, "inner") for x in frame.gate_stubs["gn"]]
        taps.sort()
        xs = [collectors[0]] + [x * nm for x, _ in taps] + [collectors[1]]
        names = [f"end0_{row}"] + [f"tap{row}_{number}" for number in range(len(taps))] + [f"end1_{row}"]
        for number in range(len(xs) - 1):
            resistors.append((names[number], names[number + 1], sheets["met2"] * (xs[number + 1] - xs[number]) / 0.3))
        for number, (_, kind) in enumerate(taps):
            node = names[number + 1]
            resistors.append((node, f"{node}_pad", stub))
            if kind == "outer":
                resistors.append((f"{node}_pad", f"{node}_gate", finger))
                gates[f"{node}_gate"] = 1.0
                continue
            for side in (0, 1):
                resistors.append((f"{node}_pad", f"{node}_bar{side}", bar))
                resistors.append((f"{node}_bar{side}", f"{node}_gate{side}", finger))
                gates[f"{node}_gate{side}"] = 1.0
    return resistors, gates


@pytest.mark.parametrize("net", gateline.GATE_NETS)
def test_hand_terms_match_the_drawn_network(drawn, net):
    print(f"{net}: hand calculation against the drawn line solved tap by tap, with the case tech file")
    sheets = gateline.read_sheets(TECH)
    hand = gateline.hand_resistance(drawn[net], sheets)
    resistors, gates = drawn_network(net, sheets)
    solved = gateline.effective_resistance(resistors, gates, net, "drawn network")
    print(f"{net}: hand {hand:.4f} ohm, network {solved:.4f} ohm with {len(gates)} gates")
    assert len(gates) == drawn[net].fingers
    assert solved == pytest.approx(hand, rel=0.01)


def test_hand_finger_terms_share_each_branch(drawn):
    print("g2p: finger terms are one branch over 126 fingers, stubs by outer and inner slices")
    sheets = gateline.read_sheets(TECH)
    terms = dict(gateline.hand_terms(drawn["g2p"], sheets))
    stub = 5.0 + 0.1 * 1.015 / 0.26
    assert terms["stubs and vias"] == pytest.approx((2 * 28 + 4 * 35) * stub / 126 ** 2)
    assert terms["inner pad bars"] == pytest.approx(2 * 35 * 0.1 * 0.545 / 0.23 / 126 ** 2)
    assert terms["poly contacts and heads"] == pytest.approx(((10.0 + 150.0) / 2 + 50.0 * 0.19 / 0.8) / 126)
    assert terms["poly gates"] == pytest.approx(50.0 * 1.02 / 0.8 / 3 / 126)


def test_hand_terms_are_named_once_and_add_up(drawn):
    print("g1p: every term named once, and the total their sum")
    sheets = gateline.read_sheets(TECH)
    terms = gateline.hand_terms(drawn["g1p"], sheets)
    names = [term for term, _ in terms]
    assert len(names) == len(set(names)) == 11
    assert all(value >= 0 for _, value in terms)
    assert gateline.hand_resistance(drawn["g1p"], sheets) == pytest.approx(sum(value for _, value in terms))


def test_hand_rows_that_miss_their_slices_fail(drawn):
    print("g1p drawing with one row slice fewer than its stubs")
    broken = dataclasses.replace(drawn["g1p"], row_slices=(20,) + drawn["g1p"].row_slices[1:])
    with pytest.raises(KitError, match="230 slices in its rows and 231 on its stubs"):
        gateline.hand_terms(broken, gateline.read_sheets(TECH))


# Budget of the sizing

def four_lines(tmp_path, **values):
    # Write the four-line case with other resistances, in ohm by net
    text = FOUR.read_text()
    for net, value in values.items():
        old = f"{net} {net}__a {FOUR_OHM[net]}"
        assert old in text
        text = text.replace(old, f"{net} {net}__a {value!r}")
    path = tmp_path / FOUR.name
    path.write_text(text)
    return path


def test_budget_of_the_design_file():
    print("gate_line_ohm of the design case, array 1 first")
    assert gateline.line_budget(DESIGN) == (7.0, 8.0)


def test_lines_just_under_their_budget_hold(tmp_path):
    print("each line 0.1 % under the budget of its array")
    path = four_lines(tmp_path, **{net: BUDGET[int(net[1])] * 0.999 for net in FOUR_OHM})
    rows = gateline.check_budget(path, DESIGN)
    for row in rows:
        print(f"  {row[0]} {row[2]:.4f} ohm against {row[3]:g} ohm")
    assert [(net, array, limit) for net, array, _, limit in rows] == [
        ("g1p", 1, 7.0), ("g1n", 1, 7.0), ("g2p", 2, 8.0), ("g2n", 2, 8.0)]


@pytest.mark.parametrize("net", gateline.GATE_NETS)
def test_line_just_past_its_budget_fails(tmp_path, net):
    print(f"{net} 0.1 % over the budget of its array, the others under")
    path = four_lines(tmp_path, **{net: BUDGET[int(net[1])] * 1.001})
    with pytest.raises(KitError, match="above the gate_line_ohm") as caught:
        gateline.check_budget(path, DESIGN)
    print(caught.value)
    assert f"{net} " in str(caught.value)
    assert all(f"{other} " not in str(caught.value) for other in FOUR_OHM if other != net)


@pytest.mark.parametrize("net", gateline.GATE_NETS)
@pytest.mark.parametrize("budget", [(7.0, 8.0), (8.0, 7.0)])
def test_line_between_the_two_budgets_fails_in_the_tighter_array_alone(tmp_path, net, budget):
    print(f"{net} at 7.5 ohm against {budget[0]:g} ohm for array 1 and {budget[1]:g} ohm for array 2")
    design = tmp_path / "design.toml"
    design.write_text(f"[pga]\ngate_line_ohm = [{budget[0]}, {budget[1]}]\n")
    path = four_lines(tmp_path, **{net: 7.5})
    if budget[int(net[1]) - 1] == 7.0:
        with pytest.raises(KitError, match=f"{net} 7.500 ohm against 7 ohm of array {net[1]}"):
            gateline.check_budget(path, design)
    else:
        assert gateline.check_budget(path, design)


def test_lines_past_both_budgets_name_both(tmp_path):
    print("g1n and g2p both over")
    path = four_lines(tmp_path, g1n=7.2, g2p=8.2)
    with pytest.raises(KitError, match="g1n 7.200 ohm against 7 ohm of array 1; g2p 8.200 ohm against 8 ohm of array 2"):
        gateline.check_budget(path, DESIGN)


def test_budget_with_a_missing_line_fails(tmp_path):
    print("four-line case without g2n")
    text = "\n".join(line for line in FOUR.read_text().splitlines() if "g2n__a" not in line)
    path = tmp_path / FOUR.name
    path.write_text(text + "\n")
    with pytest.raises(KitError, match="net g2n has no resistor"):
        gateline.check_budget(path, DESIGN)


def test_budget_rows_without_a_line_fail():
    print("budget rows of three measured lines")
    lines = gateline.measure(FOUR, ["g1p", "g1n", "g2p"])
    with pytest.raises(KitError, match="needs every gate line, and g2n was not measured"):
        gateline.budget_rows(lines, (7.0, 8.0))


@pytest.mark.parametrize("name, message", [
    ("gateline_none.spice", "does not exist"),
    ("gateline_garbled.spice", "unparsed resistor line"),
    ("gateline_cut.spice", "with no .ends"),
])
def test_budget_on_a_missing_or_garbled_netlist_fails(name, message):
    print(f"budget check on {name}")
    with pytest.raises(KitError, match=message):
        gateline.check_budget(CASES / name, DESIGN)


@pytest.mark.parametrize("entry", [
    "gate_line_ohm = [7.0]",
    "gate_line_ohm = [7.0, 8.0, 9.0]",
    "gate_line_ohm = [7.0, -8.0]",
    "gate_line_ohm = [7.0, true]",
    'gate_line_ohm = [7.0, "8"]',
    "gate_line_ohm = 7.0",
    "gate_line_ohm = [7.0, nan]",
    "input_pole_factor = 5.0",
])
def test_design_without_two_budgets_fails(tmp_path, entry):
    print(f"design file with {entry}")
    design = tmp_path / "design.toml"
    design.write_text(f"[pga]\n{entry}\n")
    with pytest.raises(KitError, match="no \\[pga\\] gate_line_ohm of two positive resistances"):
        gateline.check_budget(FOUR, design)


@pytest.mark.parametrize("text, message", [(None, "does not exist"), ("[pga\ngate_line_ohm = [7.0, 8.0]\n", "cannot be read")])
def test_missing_or_garbled_design_file_fails(tmp_path, text, message):
    print(f"design file that {message}")
    design = tmp_path / "design.toml"
    if text is not None:
        design.write_text(text)
    with pytest.raises(KitError, match=message):
        gateline.check_budget(FOUR, design)


def test_budget_command_fails_past_the_budget(tmp_path, capsys):
    print("pennant gateline --budget with g2n at 8.01 ohm")
    code = command("--netlist", str(four_lines(tmp_path, g2n=8.01)), "--budget")
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    assert code == 1
    assert "g2n 8.010 ohm against 8 ohm of array 2, too high" in captured.out
    assert captured.out.count("holds") == 3
    assert "g2n 8.010 ohm against 8 ohm of array 2" in captured.err


def test_budget_command_needs_every_line(capsys):
    print("pennant gateline --budget with --nets g1p")
    code = command("--netlist", str(FOUR), "--nets", "g1p", "--budget")
    assert code == 1
    assert "g1n, g2p, g2n was not measured" in capsys.readouterr().err


# Pole of the input lines

def sizing_with(tmp_path, capacitances):
    # Write the sizing case with other code-31 input capacitances, in pF by corner
    data = json.loads(SIZING.read_text())
    for corner, value in capacitances.items():
        data["prediction"][corner]["c_input_miller_pf"] = value
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def limit_capacitance(corner, resistance, factor=5.0):
    # Capacitance in pF that puts the pole at exactly factor times the corner's bandwidth
    bandwidth = json.loads(SIZING.read_text())["prediction"][corner]["bw_top_mhz"] * 1e6
    return 1e12 / (2 * math.pi * resistance * factor * bandwidth)


def test_input_lines_at_the_top_code_are_array_1():
    print("code 31 sets the MSB, so array 1 is the input array")
    assert gateline.input_nets(SIZING) == ("g1p", "g1n")
    assert law.code_counts(31, 6, 4)[2] == 1


def test_pole_rows_of_the_sizing_case():
    print("g1p at 5 ohm and g1n at 6 ohm with 10 pF and 9 pF against 5 times 25.6 and 34 MHz")
    rows = gateline.pole_rows(SIZING, gateline.measure(FOUR), 5.0)
    assert [row[:2] for row in rows] == [("g1p", "ss_hot"), ("g1n", "ss_hot"), ("g1p", "ff_cold"), ("g1n", "ff_cold")]

    # Take the line with its Miller term, not the 7 pF of the line alone
    assert rows[0][2] == 10.0
    assert rows[0][3] == pytest.approx(1e-6 / (2 * math.pi * 5.0 * 10e-12))
    assert rows[1][3] == pytest.approx(1e-6 / (2 * math.pi * 6.0 * 10e-12))
    assert rows[3][4] == pytest.approx(170.0)


@pytest.mark.parametrize("low, high", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_pole_just_below_five_times_the_bandwidth_fails(tmp_path, capsys, low, high):
    print(f"g1n pole 0.1 % under the limit at {low}, 0.1 % over at {high}")
    path = sizing_with(tmp_path, {low: limit_capacitance(low, 6.0) * 1.001, high: limit_capacitance(high, 6.0) * 0.999})
    code = command("--netlist", str(FOUR), "--sizing", str(path), "--pole")
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    assert code == 1
    assert "below 5 times the code-31 bandwidth" in captured.err
    assert "g1n " in captured.err and "g1p " not in captured.err
    assert f"at {low} against" in captured.err and f"at {high} against" not in captured.err


@pytest.mark.parametrize("higher", ["g1p", "g1n"])
def test_pole_of_the_higher_input_line_fails_in_both_orders(tmp_path, capsys, higher):
    print(f"{higher} at 6 ohm and the other input line at 5 ohm, the pole of 5.5 ohm on the limit at ss_hot")
    lower = "g1n" if higher == "g1p" else "g1p"
    netlist = four_lines(tmp_path, **{higher: 6.0, lower: 5.0})
    path = sizing_with(tmp_path, {"ss_hot": limit_capacitance("ss_hot", 5.5), "ff_cold": 1.0})
    code = command("--netlist", str(netlist), "--sizing", str(path), "--pole")
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    assert code == 1
    assert f"{higher} " in captured.err and f"{lower} " not in captured.err


def test_pole_just_above_five_times_the_bandwidth_holds(tmp_path, capsys):
    print("pole 0.1 % over the limit at both corners for the higher g1n")
    path = sizing_with(tmp_path, {corner: limit_capacitance(corner, 6.0) * 0.999 for corner in ("ss_hot", "ff_cold")})
    code = command("--netlist", str(FOUR), "--sizing", str(path), "--pole")
    out = capsys.readouterr().out
    print(out)
    assert code == 0
    assert out.count("holds") == 4
    assert "g1p bus halves" in out and "g2n poly gates" in out


@pytest.mark.parametrize("change, message", [
    (lambda data: data["prediction"]["ss_hot"].pop("c_input_miller_pf"), "run pennant size pga again"),
    (lambda data: data["prediction"].pop("ff_cold"), "no prediction at ff_cold"),
    (lambda data: data["prediction"]["ff_cold"].update(bw_top_mhz="fast"), "garbled c_input_miller_pf or bw_top_mhz"),
    (lambda data: data["prediction"]["ss_hot"].update(c_input_miller_pf=float("inf")), "garbled c_input_miller_pf"),
    (lambda data: data.pop("prediction"), "has no prediction"),
    (lambda data: data.pop("law"), "no readable gain law"),
])
def test_sizing_without_the_line_capacitance_fails(tmp_path, change, message):
    print(f"sizing case broken: {message}")
    data = json.loads(SIZING.read_text())
    change(data)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    with pytest.raises(KitError, match=message):
        gateline.pole_rows(path, gateline.measure(FOUR), 5.0)


def test_pole_check_without_g1n_fails(capsys):
    print("--pole with --nets that leaves out g1n")
    code = command("--netlist", str(FOUR), "--nets", "g1p,g2p", "--pole")
    assert code == 1
    assert "needs g1p and g1n, the input lines at the top code, and g1n was not measured" in capsys.readouterr().err


def test_missing_design_file_fails(capsys):
    print("--pole with a design file that does not exist")
    code = cli.main(["gateline", "--netlist", str(FOUR), "--tech", str(TECH), "--placement", str(ARRANGEMENT),
                     "--sizing", str(SIZING), "--spec", str(CASES / "gateline_none.toml"), "--pole"])
    assert code == 1
    assert "does not exist" in capsys.readouterr().err


# Command

def test_command_prints_each_net(capsys):
    print("pennant gateline on the ladder case")
    code = command("--netlist", str(CASES / "gateline_ladder.spice"), "--nets", "g1p")
    out = capsys.readouterr().out
    print(out)
    assert code == 0
    assert "g1p         3.350" in out
    assert "g1p tracks along the taps" in out


def test_command_on_a_net_that_is_no_gate_line_fails(tmp_path, capsys):
    print("pennant gateline --nets vbn")
    path = tmp_path / "vbn.spice"
    path.write_text((CASES / "gateline_one.spice").read_text().replace("g1p", "vbn"))
    code = command("--netlist", str(path), "--nets", "vbn")
    assert code == 1
    assert "vbn, which is not a gate line of the arrays" in capsys.readouterr().err


def test_command_without_the_arrangement_fails(capsys):
    print("pennant gateline with an arrangement file that does not exist")
    code = command("--netlist", str(FOUR), "--placement", str(CASES / "gateline_none.json"))
    assert code == 1
    assert "does not exist" in capsys.readouterr().err
