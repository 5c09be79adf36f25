"""PGA operating point and gain comparison."""

import json
from types import SimpleNamespace

import pytest

from pennant import law, pga_operating
from pennant.kit import KitError

IDEAL = law.gains_db(6, 22 / 6)


def segment(vds):
    return {"vds": vds}


def test_comparison_flags_a_code_just_past_the_mark():
    print("one code 0.31 dB high, one 0.29 dB low")
    simulated = list(IDEAL)
    simulated[5] += 0.31
    simulated[20] -= 0.29
    text, flagged = pga_operating.comparison_text(IDEAL, simulated, "tt")
    assert flagged == [5]
    assert "Codes 5 (marked *)" in text


def test_comparison_flags_a_low_code_too():
    print("one code 0.31 dB low")
    simulated = list(IDEAL)
    simulated[31] -= 0.31
    assert pga_operating.comparison_text(IDEAL, simulated, "tt")[1] == [31]


def test_comparison_of_equal_gains_flags_nothing():
    print("equal gains")
    text, flagged = pga_operating.comparison_text(IDEAL, IDEAL, "tt")
    assert flagged == [] and "Every code agrees" in text
    assert "gain error 0.370 dB" in text


def test_common_mode_picks_the_ends_in_both_orders():
    print("output common mode over three codes, both orders")
    corner = SimpleNamespace(name="tt", vdd=1.8)
    by_code = {0: {"xdut.xloads.xmp1fp": segment(-0.57), "xdut.xloads.xmp1fn": segment(-0.57)},
               15: {"xdut.xloads.xmp1fp": segment(-0.50), "xdut.xloads.xmp1fn": segment(-0.50)},
               31: {"xdut.xloads.xmp1fp": segment(-0.59), "xdut.xloads.xmp1fn": segment(-0.57)}}
    forward = pga_operating.common_mode_text({"tt": by_code}, [corner])
    backward = pga_operating.common_mode_text({"tt": dict(reversed(list(by_code.items())))}, [corner])
    for text in (forward, backward):
        assert "1.220 V at code 31 to 1.300 V at code 15" in text


def test_common_mode_without_the_segment_fails():
    print("operating point without the fixed segment")
    corner = SimpleNamespace(name="tt", vdd=1.8)
    with pytest.raises(KitError, match="no fixed PMOS segment"):
        pga_operating.common_mode_text({"tt": {0: {"xdut.xloads.xmp1fp": segment(-0.5)}}}, [corner])


def sizing_file(tmp_path, change=None, drop=None):
    # Write a small sizing file with one key changed or dropped
    cells = {"pga_slice": {"ports": ["d", "g", "s", "b"], "devices": [
        {"name": "MA", "model": "sky130_fd_pr__nfet_01v8", "w": 1.0, "l": 1.0, "nf": 1, "d": "d", "g": "g", "s": "s", "b": "b"}],
        "instances": []}}
    data = {"vcm": 1.258, "law": {"k": 6, "bits": 4, "fingers": [22, 6], "codes": 32},
            "prediction": {"tt": {"gain_db": IDEAL}}, "cells": cells}
    data.update(change or {})
    if drop:
        del data[drop]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def test_sizing_reads(tmp_path):
    print("small sizing file")
    _, vcm, size_law, predicted = pga_operating.read_sizing(sizing_file(tmp_path))
    assert vcm == 1.258 and size_law.codes == 32 and len(predicted) == 32


@pytest.mark.parametrize("change, drop, message", [
    (None, "vcm", "has no 'vcm'"),
    (None, "prediction", "has no 'prediction'"),
    ({"law": {"k": 6}}, None, "garbled law"),
    ({"prediction": {"tt": {"gain_db": IDEAL[:31]}}}, None, "predicts 31 gains for 32 codes"),
    ({"prediction": {"tt": {"gain_db": ["x"] * 32}}}, None, "garbled law or tt prediction"),
])
def test_broken_sizing_fails(tmp_path, change, drop, message):
    print(f"sizing file: {message}")
    with pytest.raises(KitError, match=message):
        pga_operating.read_sizing(sizing_file(tmp_path, change, drop))


def test_judged_only_keeps_the_wanted_devices():
    print("results cut to the judged devices")
    results = {"tt": {0: {"a": 1, "b": 2}, 1: {"a": 3, "b": 4}}}
    assert pga_operating.judged_only(results, {"b": None}) == {"tt": {0: {"b": 2}, 1: {"b": 4}}}


def op_values(current, vds, vdsat):
    return {"id": current, "vds": vds, "vdsat": vdsat}


def test_device_table_counts_regions_and_picks_the_least_in_both_orders():
    print("one tail over three codes: off, saturated, just in triode")
    wanted = {"xdut.xarrays.xs1f_001.xmt": ("tail", None)}
    path = "xdut.xarrays.xs1f_001.xmt"
    by_code = {0: {path: op_values(1e-12, 0.40, 0.25)}, 1: {path: op_values(5e-6, 0.40, 0.25)},
               2: {path: op_values(5e-6, 0.249, 0.25)}}
    for order in (by_code, dict(reversed(list(by_code.items())))):
        text = pga_operating.device_text({"ss_hot": order}, wanted)
        row = [line for line in text.splitlines() if line.startswith("ss_hot")][0].split()
        assert row[3:6] == ["1", "1", "1"]
        assert row[6:8] == ["-1.0", "2"]


def test_device_table_without_a_device_fails():
    print("a judged device missing from the results")
    with pytest.raises(KitError, match="no values of xdut.xbias.xmbn at code 0"):
        pga_operating.device_text({"tt": {0: {}}}, {"xdut.xbias.xmbn": ("bias", None)})
