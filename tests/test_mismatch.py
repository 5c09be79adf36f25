"""Mismatch calibration."""

import math
from pathlib import Path

import pytest

from pennant import law, mismatch
from pennant.kit import KitError

REPOSITORY = Path(__file__).resolve().parents[1]
CALIBRATION = REPOSITORY / "specs" / "mismatch.toml"
FINGER = {"pair_w_um": 1.68, "pair_l_um": 2.5, "tail_w_um": 0.56, "tail_l_um": 2.5}


def nominal_gains():
    return law.gains_db(6, 22 / 6)


def shifted(gains, code, offset):
    # Move one code's gain, which changes the steps on both sides of it
    moved = list(gains)
    moved[code] += offset
    return moved


def test_committed_calibration_reads():
    values = mismatch.load_calibration(CALIBRATION)
    print(f"calibration of commit {values['commit']}: gain error sigma {values['gain_error_sigma_db']} dB, "
          f"step sigma {values['step_sigma_db']} dB over {values['samples']} samples")
    assert values["samples"] == 30
    assert 0 < values["gain_error_sigma_db"] < 0.2


def test_step_spread_against_a_hand_value():
    # Alternate code 20 by +d and -d over the samples, so the steps 19-20 and 20-21 spread by d times 1.017
    print("ten samples with code 20 moved by +-0.03 dB")
    base = nominal_gains()
    samples = [shifted(base, 20, 0.03 * (-1) ** index) for index in range(10)]
    values = mismatch.calibrate(base, samples, FINGER)
    expected = 0.03 * math.sqrt(10 / 9)
    assert values["step_sigma_db"] == pytest.approx(expected, rel=1e-6)
    assert values["smallest_step_db"] == pytest.approx(min(b - a for a, b in zip(base, base[1:])))


@pytest.mark.parametrize("order", [1, -1])
def test_largest_step_spread_is_kept_in_both_orders(order):
    base = nominal_gains()
    small = [shifted(base, 5, 0.01 * (-1) ** index) for index in range(10)]
    large = [shifted(base, 25, 0.04 * (-1) ** index) for index in range(10)]
    samples = [shifted(a, 25, b[25] - base[25]) for a, b in zip(small, large)][::order]
    values = mismatch.calibrate(base, samples, FINGER)
    print(f"step sigma {values['step_sigma_db']:.4f} dB")
    assert values["step_sigma_db"] == pytest.approx(0.04 * math.sqrt(10 / 9), rel=1e-6)


def test_too_few_samples_fail():
    base = nominal_gains()
    with pytest.raises(KitError, match="at least 10"):
        mismatch.calibrate(base, [base] * 9, FINGER)


def test_sample_with_other_codes_fails():
    base = nominal_gains()
    with pytest.raises(KitError, match="another number of codes"):
        mismatch.calibrate(base, [base] * 9 + [base[:-1]], FINGER)


@pytest.mark.parametrize("pair, tail, expected", [
    ((1.68, 0.625), (0.56, 2.5), 2.0),
    ((1.68, 2.5), (0.56, 0.625), 2.0),
    ((0.42, 2.5), (0.56, 1.25), 2.0),
])
def test_area_ratio_takes_the_worse_device(pair, tail, expected):
    values = dict(FINGER)
    ratio = mismatch.area_ratio(values, pair[0], pair[1], tail[0], tail[1])
    print(f"pair {pair}, tail {tail}: ratio {ratio:.3f}")
    assert ratio == pytest.approx(expected, rel=1e-3)


def test_area_ratio_of_a_zero_width_fails():
    values = dict(FINGER)
    with pytest.raises(KitError, match="pair width"):
        mismatch.area_ratio(values, 0.0, 1.0, 1.0, 1.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(KitError, match="is missing"):
        mismatch.load_calibration(tmp_path / "none.toml")


def test_file_that_is_not_toml_fails(tmp_path):
    path = tmp_path / "mismatch.toml"
    path.write_text("samples = = 30\n")
    with pytest.raises(KitError, match="is not TOML"):
        mismatch.load_calibration(path)


def copy_without(tmp_path, key=None, change=None):
    lines = []
    for line in CALIBRATION.read_text().splitlines():
        name = line.split("=")[0].strip()
        if name == key:
            continue
        if change and name in change:
            line = f"{name} = {change[name]}"
        lines.append(line)
    path = tmp_path / "mismatch.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("key", ["gain_error_sigma_db", "step_sigma_db", "pair_l_um", "commit"])
def test_missing_key_fails(tmp_path, key):
    with pytest.raises(KitError, match=f"has no '{key}'"):
        mismatch.load_calibration(copy_without(tmp_path, key))


@pytest.mark.parametrize("change, message", [
    ({"step_sigma_db": '"small"'}, "is not a float"),
    ({"step_sigma_db": "-0.01"}, "finite and not negative"),
    ({"step_sigma_db": "nan"}, "finite and not negative"),
    ({"pair_l_um": "0.0"}, "must be positive"),
    ({"samples": "30.5"}, "is not a int"),
])
def test_garbled_value_fails(tmp_path, change, message):
    with pytest.raises(KitError, match=message):
        mismatch.load_calibration(copy_without(tmp_path, change=change))
