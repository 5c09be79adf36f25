"""Threshold gradient tests."""

import argparse
import json
import math
from pathlib import Path

import numpy as np
import pytest

from pennant import gradient, law
from pennant.kit import KitError

CASES = Path(__file__).resolve().parent / "cases"
SIZING = CASES / "gradient_sizing.json"
TABLE = CASES / "gmid_nfet_01v8_tt.tsv"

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


# Command

def run_gradient(argv):
    parser = argparse.ArgumentParser()
    gradient.register(parser.add_subparsers(dest="command", required=True))
    args = parser.parse_args(["gradient"] + argv)
    return args.run(args)


def test_command_prints_the_hand_value(capsys):
    assert run_gradient(["--sizing", str(SIZING), "--tables", str(TABLE)]) == 0
    text = capsys.readouterr().out
    print(text)
    assert "shift of 1 mV on every device of array 1" in text
    assert "0.15 mV between them" in text and "placeholder" in text
    assert "array 1 higher: beta -" in text and "array 2 higher: beta +" in text
    assert "0.7 mV for a 1 % beta error" in text


def test_command_with_a_zero_shift_fails():
    with pytest.raises(KitError, match="other than 0"):
        run_gradient(["--sizing", str(SIZING), "--tables", str(TABLE), "--shift-mv", "0"])


def test_command_is_registered():
    from pennant import cli
    assert cli.COMMANDS["gradient"] == "pennant.gradient"
    assert cli.build_parser().parse_args(["gradient", "--array", "2"]).array == 2
