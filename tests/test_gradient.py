"""Threshold gradient tests."""

import argparse
import json
import math
from pathlib import Path

import numpy as np
import pytest

from pennant import gradient, law
from pennant.extracted import logical_lines, subckt_blocks
from pennant.kit import KitError

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SIZING = CASES / "gradient_sizing.json"
TABLE = CASES / "gmid_nfet_01v8_tt.tsv"
SLICES = CASES / "gradient_slices.spice"
SCHEMATIC = REPOSITORY / "netlist" / "pga.spice"
ARRAYS = REPOSITORY / "netlist" / "pga_arrays.spice"

# Slices of each array in the committed netlists, 21 units of 11 and of 3 slices
SLICE_COUNTS = {1: 231, 2: 63}

# Worked case: tail gm/ID 10, gm ~ ID^0.8, 1 mV on array 1, no output conductance
TAIL_GM_ID = 10.0
EXPONENT = 0.8
SHIFT_V = 0.001


def linear_gains():
    # Gains on a straight line, whose gain error is 0
    return [-22.0 + 1.4 * code for code in range(32)]


def worked(array=1, shift_v=SHIFT_V, gains=None, share=0.0):
    return gradient.hand_shift(gains or linear_gains(), 6, 4, law.Fraction(22, 6), share, array, shift_v,
                               TAIL_GM_ID, EXPONENT)


# Hand value

def test_worked_case_by_hand():
    print("tail current -1 %, gm 0.99^0.8, each half 16 log10(0.99) dB, gain error of a step on a line")
    hand = worked()
    assert hand.current_change == pytest.approx(-0.01, abs=1e-12)
    assert hand.gm_change == pytest.approx(0.99 ** 0.8 - 1, abs=1e-12)
    assert hand.beta_change == pytest.approx(-0.0080080, abs=1e-7)

    # With no output conductance every upper code moves by the gm change and every lower code against it
    step = 20 * 0.8 * math.log10(0.99)
    assert hand.gain_changes[16:] == pytest.approx([step] * 16, abs=1e-12)
    assert hand.gain_changes[:16] == pytest.approx([-step] * 16, abs=1e-12)
    assert hand.msb_step_change_db == pytest.approx(2 * step, abs=1e-12)

    # A step of +-a on a line leaves a residual of a (1 - 0.5 x 256 / 2728) at codes 15 and 16
    assert hand.gain_error_db == pytest.approx(0.0, abs=1e-12)
    assert hand.gain_error_change_db == pytest.approx(abs(step) * (1 - 0.5 * 256 / 2728), abs=1e-9)
    assert gradient.halves_beta_change(hand.gain_changes) == pytest.approx(hand.beta_change, rel=1e-9)


def test_law_gains_with_no_scale_are_the_law():
    print("law_gains at scales of 1 against law.gains_db with a conductance share of 0.8")
    assert gradient.law_gains(6, 4, law.Fraction(22, 6), 0.8) == pytest.approx(law.gains_db(6, 22 / 6, 4, 0.8),
                                                                                abs=1e-12)


def test_output_conductance_weighs_the_diode_side():
    print("with share 0.8 the top code moves by the gm change and code 0 a little less")
    hand = worked(share=0.8)
    gm_db = 20 * math.log10(1 + hand.gm_change)
    assert hand.gain_changes[31] == pytest.approx(gm_db, abs=1e-12)
    assert -gm_db * 0.98 < hand.gain_changes[0] < -gm_db


@pytest.mark.parametrize("share", [0.0, 0.8])
def test_other_sign_and_other_array_give_the_opposite_sense(share):
    print(f"1 mV and -1 mV on array 1 and 1 mV on array 2, share {share}")
    up = worked(share=share)
    down = worked(shift_v=-SHIFT_V, share=share)
    other = worked(array=2, share=share)
    assert up.beta_change < 0 < down.beta_change and other.beta_change > 0
    for code in range(32):
        assert up.gain_changes[code] * down.gain_changes[code] < 0, code
        assert up.gain_changes[code] * other.gain_changes[code] < 0, code
    assert up.msb_step_change_db < 0 < down.msb_step_change_db and other.msb_step_change_db > 0

    # On a straight line any step raises the gain error, whatever its sense
    assert up.gain_error_change_db > 0 and down.gain_error_change_db > 0 and other.gain_error_change_db > 0


def test_gain_error_falls_or_rises_with_the_sense_on_bowed_gains():
    print("on the law's gains, whose worst code is code 0, the two senses move the gain error apart")
    gains = law.gains_db(6, 22 / 6, 4, 0.8)
    up = worked(gains=gains, share=0.8, shift_v=0.0002)
    down = worked(gains=gains, share=0.8, shift_v=-0.0002)
    assert up.gain_error_change_db * down.gain_error_change_db < 0


def test_gradient_scales_with_the_distance():
    print("1 mV/mm over 150 um is 0.15 mV")
    assert gradient.gradient_shift_v(1.0, 150.0) == pytest.approx(0.00015, abs=1e-15)
    with pytest.raises(KitError, match="must not be negative"):
        gradient.gradient_shift_v(1.0, -1.0)
    with pytest.raises(KitError, match="not a finite number"):
        gradient.gradient_shift_v(math.nan, 150.0)


def test_shift_that_turns_the_tail_off_fails():
    with pytest.raises(KitError, match="turns the tail off"):
        worked(shift_v=0.2)


# Sizing file and table

def test_sizing_figures_are_read():
    sizing = gradient.read_sizing(SIZING)
    print(f"k {sizing.k}, beta {sizing.beta}, tail gm/ID {sizing.tail_gm_id}, slices {sizing.slices}")
    assert (sizing.k, sizing.bits, sizing.beta) == (6, 4, law.Fraction(22, 6))
    assert (sizing.length_um, sizing.pair_vgs, sizing.source_v, sizing.tail_gm_id) == (1.0, 0.6, 0.0, 10.0)
    assert sizing.share == 0.8 and len(sizing.gains) == 32
    assert sizing.slices == {1: 3, 2: 1}


def test_table_exponent_is_the_slope_of_the_table():
    print("x = d ln gm / d ln ID between the grid points 10 mV either side of VGS = 0.6 V, L = 1 um, VDS = 0.6 V")
    sizing = gradient.read_sizing(SIZING)
    exponent, gm_id = gradient.sizing_exponent(sizing, TABLE)
    rows = np.loadtxt(TABLE, comments="#", ndmin=2)
    pick = {round(vgs, 3): (current, gm) for vgs, vds, vsb, length, current, gm, *_ in rows
            if length == 1.0 and abs(vds - 0.6) < 1e-9 and vsb == 0.0}
    (low_id, low_gm), (id_, gm), (high_id, high_gm) = pick[0.59], pick[0.6], pick[0.61]
    assert exponent == pytest.approx(math.log(high_gm / low_gm) / math.log(high_id / low_id), rel=1e-6)
    assert gm_id == pytest.approx(gm / id_, rel=1e-6)
    assert 0.5 < exponent < 1.0


def test_hand_value_of_the_sizing():
    sizing = gradient.read_sizing(SIZING)
    exponent, gm_id = gradient.sizing_exponent(sizing, TABLE)
    hand = gradient.sizing_hand(sizing, exponent, 1, SHIFT_V, gm_id)
    print(f"x {exponent:.4f}, beta {100 * hand.beta_change:+.4f} %")
    assert hand.beta_change == pytest.approx((1 - TAIL_GM_ID * SHIFT_V) ** exponent - 1, rel=1e-12)


def test_table_of_another_device_fails(tmp_path):
    path = tmp_path / "nfet_01v8_tt.tsv"
    path.write_text(TABLE.read_text().replace("# device: sky130_fd_pr__nfet_01v8", "# device: sky130_fd_pr__pfet_01v8"))
    with pytest.raises(KitError, match="is of sky130_fd_pr__pfet_01v8 at tt"):
        gradient.slice_table(tmp_path)


def test_missing_sizing_file_fails(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        gradient.read_sizing(tmp_path / "sizing.json")


def test_garbled_sizing_file_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(SIZING.read_text()[:-200])
    with pytest.raises(KitError, match="cannot be read"):
        gradient.read_sizing(path)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("prediction"), "has no prediction"),
    (lambda data: data["choice"].pop("tail_gm_id"), "has no choice.tail_gm_id"),
    (lambda data: data["choice"].update(tail_gm_id="11"), "choice.tail_gm_id is '11', not a finite number"),
    (lambda data: data["choice"].update(tail_gm_id=-11), "must be positive"),
    (lambda data: data["prediction"]["tt"]["gain_db"].pop(), "of 31 gains, 32 expected"),
    (lambda data: data["prediction"]["tt"]["gain_db"].__setitem__(3, None), r"gain_db\[3\] is None"),
    (lambda data: data["headroom"][0].update(corner="ss_hot"), "no headroom row at tt"),
    (lambda data: data["law"].update(fingers=[22]), "not two positive whole numbers"),
])
def test_sizing_file_without_a_figure_fails(tmp_path, change, message):
    data = json.loads(SIZING.read_text())
    change(data)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    with pytest.raises(KitError, match=message):
        gradient.read_sizing(path)


# Shifted netlist

def slice_cells(text):
    # {instance: subcircuit} of every XS instance of pga_arrays
    lines, blocks = subckt_blocks(text, "test")
    first, last, _ = blocks["pga_arrays"][0]
    _, logical = logical_lines(text)
    return {words[0]: [word for word in words if "=" not in word][-1] for start, _, words in logical
            if first < start < last and words and words[0].upper().startswith("XS")}


@pytest.mark.parametrize("netlist", [SCHEMATIC, ARRAYS], ids=["pga", "pga_arrays"])
@pytest.mark.parametrize("array", [1, 2])
def test_copy_shifts_exactly_the_slices_of_the_array(netlist, array):
    text, slices, devices = gradient.shifted_netlist(netlist.read_text(), array, SHIFT_V, str(netlist))
    cells = slice_cells(text)
    shifted = sorted(name for name, cell in cells.items() if cell == "pga_slice_dv")
    print(f"{netlist.name}, array {array}: {len(shifted)} of {len(cells)} slices shifted, {devices} devices each")
    assert slices == len(shifted) == SLICE_COUNTS[array] and devices == 3
    assert all(name.upper().startswith(f"XS{array}") for name in shifted)
    assert sum(1 for cell in cells.values() if cell == "pga_slice") == SLICE_COUNTS[3 - array]

    # The copy feeds each gate through 1 mV and keeps the original slice as it was
    _, blocks = subckt_blocks(text, "copy")
    assert len(blocks["pga_slice"]) == 1 and len(blocks["pga_slice_dv"]) == 1
    original = netlist.read_text()
    _, original_blocks = subckt_blocks(original, "original")
    first, last, _ = original_blocks["pga_slice"][0]
    assert "\n".join(original.splitlines()[first:last + 1]) in text
    lines = text.splitlines()
    first, last, ports = blocks["pga_slice_dv"][0]
    block = lines[first:last + 1]
    sources = [line.split() for line in block if line.startswith("V")]
    assert ports == ["outp", "outn", "gp", "gn", "tg", "vss"]
    assert [words[1:] for words in sources] == [["gp", "gp_xma_dv", "dc", "0.001"], ["gn", "gn_xmb_dv", "dc", "0.001"],
                                                ["tg", "tg_xmt_dv", "dc", "0.001"]]
    devices_lines = [line.split() for line in block if line.startswith("XM")]
    assert [words[2] for words in devices_lines] == ["gp_xma_dv", "gn_xmb_dv", "tg_xmt_dv"]
    assert text.count("pga_slice_dv") == SLICE_COUNTS[array] + 2


@pytest.mark.parametrize("array, nets", [(1, ["g1p", "g1n", "vbn", "t1_0", "t1_1", "t1_2", "t1_3"]),
                                         (2, ["g2p", "g2n", "vbn", "t2_0", "t2_1", "t2_2", "t2_3"])])
def test_lines_form_moves_exactly_the_slices_of_the_array(array, nets):
    text, slices, sources = gradient.shifted_netlist(SCHEMATIC.read_text(), array, SHIFT_V, "pga", "lines")
    _, logical = logical_lines(text)
    instances = [words for _, _, words in logical if words and words[0].upper().startswith("XS")]
    moved = [words for words in instances if any(word.endswith(f"_dv{array}") for word in words)]
    print(f"array {array}: {len(moved)} of {len(instances)} slices on the shifted nets, {sources} sources")
    assert slices == len(moved) == SLICE_COUNTS[array] and sources == len(nets)
    assert all(words[0].upper().startswith(f"XS{array}") and words[-1] == "pga_slice" for words in moved)
    assert all(words[3:5] == [f"g{array}p_dv{array}", f"g{array}n_dv{array}"] for words in moved)
    assert {words[5] for words in moved} == {f"{net}_dv{array}" for net in nets[2:]}

    # One source a net, inside pga_arrays, and the outputs and vss untouched
    lines, blocks = subckt_blocks(text, "copy")
    first, last, _ = blocks["pga_arrays"][0]
    found = [line.split() for line in lines[first:last + 1] if line.startswith("V")]
    assert sorted(words[1:] for words in found) == sorted([net, f"{net}_dv{array}", "dc", "0.001"] for net in nets)
    assert all(words[1:3] == ["outp", "outn"] and words[6] == "vss" for words in moved)
    assert "pga_slice_dv" not in text


def test_unknown_form_fails():
    with pytest.raises(KitError, match="form 'devices' is not one of slices, lines"):
        gradient.shifted_netlist(SLICES.read_text(), 1, SHIFT_V, "two slices", "devices")


def test_slice_port_on_a_gate_and_a_drain_fails():
    text = SLICES.read_text().replace("XMT source tg vss vss", "XMT tg tg vss vss")
    with pytest.raises(KitError, match="port tg of pga_slice reaches a gate and another terminal"):
        gradient.shifted_netlist(text, 1, SHIFT_V, "diode", "lines")


def test_copy_follows_continuations_and_skips_other_cells():
    text, slices, devices = gradient.shifted_netlist(SLICES.read_text(), 2, SHIFT_V, "two slices")
    print(text)
    assert slices == 1 and devices == 3
    assert "XS2F_001 outp outn g2p g2n vbn vss pga_slice_dv" in text
    assert "XS1DUMMY outp outn g1p g1n vbn vss pga_other" in text
    assert "XS1F_001 outp outn g1p g1n vbn vss pga_slice\n" in text


def test_netlist_with_no_slice_of_the_array_fails():
    print("the tiny schematic of tests/test_extracted.py, whose one slice is XS0")
    with pytest.raises(KitError, match="no instance XS1... of pga_slice in .subckt pga_arrays"):
        gradient.shifted_netlist((CASES / "extracted_schematic.spice").read_text(), 1, SHIFT_V, "tiny")


def test_netlist_with_no_slice_cell_fails():
    text = SLICES.read_text().replace(".subckt pga_slice ", ".subckt pga_slice2 ")
    with pytest.raises(KitError, match="has no .subckt pga_slice"):
        gradient.shifted_netlist(text, 1, SHIFT_V, "renamed")


def test_netlist_shifted_twice_fails():
    text, _, _ = gradient.shifted_netlist(SLICES.read_text(), 1, SHIFT_V, "two slices")
    with pytest.raises(KitError, match="already defines .subckt pga_slice_dv"):
        gradient.shifted_netlist(text, 2, SHIFT_V, "shifted")


def test_slice_with_a_pmos_device_fails():
    text = SLICES.read_text().replace("XMT source tg vss vss sky130_fd_pr__nfet_01v8",
                                      "XMT source tg vss vss sky130_fd_pr__pfet_01v8")
    with pytest.raises(KitError, match="written for NMOS devices alone"):
        gradient.shifted_netlist(text, 1, SHIFT_V, "pmos")


def test_slice_count_against_the_sizing_fails(tmp_path):
    with pytest.raises(KitError, match="has 231 slices of array 1, and the sizing has 230"):
        gradient.write_shifted(SCHEMATIC, tmp_path / "copy.spice", 1, SHIFT_V, expected=230)


# Command

def run_gradient(argv):
    parser = argparse.ArgumentParser()
    gradient.register(parser.add_subparsers(dest="command", required=True))
    args = parser.parse_args(["gradient"] + argv)
    return args.run(args)


def test_command_prints_the_hand_value(capsys):
    assert run_gradient(["--sizing", str(SIZING), "--tables", str(TABLE), "--distance-um", "150"]) == 0
    text = capsys.readouterr().out
    print(text)
    assert "shift of 1 mV on every device of array 1" in text
    assert "0.15 mV between them" in text and "as given" in text
    assert "array 1 higher: beta -" in text and "array 2 higher: beta +" in text
    assert "0.7 mV for a 1 % beta error" in text


def test_command_without_a_distance_or_a_placement_fails(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        run_gradient(["--sizing", str(SIZING), "--tables", str(TABLE), "--placement", str(tmp_path / "absent.json")])


def test_command_with_a_zero_shift_fails():
    with pytest.raises(KitError, match="other than 0"):
        run_gradient(["--sizing", str(SIZING), "--tables", str(TABLE), "--shift-mv", "0"])


def test_command_is_registered():
    from pennant import cli
    assert cli.COMMANDS["gradient"] == "pennant.gradient"
    assert cli.build_parser().parse_args(["gradient", "--array", "2"]).array == 2
