"""Common-mode command tests."""

import json
import math
from pathlib import Path

import pytest

from pennant import cli, commonmode
from pennant.extracted import assemble
from pennant.kit import Corner, KitError, kit_root
from pennant.measure import MeasureError
from pennant.spread import corner_header

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FIXTURES = Path(__file__).resolve().parent / "fixtures"
LIMITS = REPOSITORY / "signoff" / "pga.limits.toml"
SCHEMATIC = CASES / "commonmode_schematic.spice"
EXTRACTED_CMFB = CASES / "commonmode_cmfb_extracted.spice"
TT = Corner(name="tt", process="tt", vdd=1.8, temp=27)

# Trim range of the worked case: 55.35 uA, moved by half of it either way
CENTRE = 55.35e-6
LEAST = 0.5 * CENTRE
GREATEST = 1.5 * CENTRE


def probes_of(path):
    return commonmode.find_probes(commonmode.flatten(commonmode.read_cells(path)))


def edited(tmp_path, old, new, source=SCHEMATIC):
    # Write a copy of a case with one line changed
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def extracted_netlist(tmp_path):
    # Write the tiny schematic with its CMFB from the Magic-style case
    path = tmp_path / "assembled.spice"
    path.write_text(assemble(SCHEMATIC, [("pga_cmfb", EXTRACTED_CMFB)], "pennant commonmode (test)"))
    return path


# Trim devices and diode

def test_schematic_trims_and_diode_are_found():
    print("tiny schematic: XMTRP, XMTRN and the diode XMCY, each with m = 19")
    probes = probes_of(SCHEMATIC)
    assert [device.path for device in probes.trims["outp"]] == ["xdut.xcmfb.xmtrp"]
    assert [device.path for device in probes.trims["outn"]] == ["xdut.xcmfb.xmtrn"]
    assert [device.path for device in probes.diodes] == ["xdut.xcmfb.xmcy"]
    assert probes.trims["outp"][0].width == pytest.approx(4.878 * 19)
    assert probes.mirror_ratio() == pytest.approx(2.0)
    assert probes.trims["outp"][0].probe == "@m.xdut.xcmfb.xmtrp.msky130_fd_pr__pfet_01v8_lvt[id]"


def test_renamed_extraction_trims_are_found_by_their_terminals(tmp_path):
    print("Magic-style pga_cmfb: X0 to X5 with swapped drains and sources, an NMOS and a dummy")
    probes = probes_of(extracted_netlist(tmp_path))
    assert [device.path for device in probes.trims["outp"]] == ["xdut.xcmfb.x0", "xdut.xcmfb.x1"]
    assert [device.path for device in probes.trims["outn"]] == ["xdut.xcmfb.x2", "xdut.xcmfb.x3"]
    assert [device.path for device in probes.diodes] == ["xdut.xcmfb.x4", "xdut.xcmfb.x5"]
    assert [device.local["d"] for device in probes.trims["outp"]] == ["outp", "vdd"]
    assert probes.mirror_ratio() == pytest.approx(2.0)


@pytest.mark.parametrize("dummy", ["X8 y y y vdd", "X8 outp y outp vdd"])
def test_shorted_dummies_on_the_trim_gate_are_left_out(tmp_path, dummy):
    print(f"Magic-style pga_cmfb with the row-end dummy {dummy}")
    source = tmp_path / "cmfb.spice"
    source.write_text(EXTRACTED_CMFB.read_text().replace(
        "C0 outp vss 1e-15", f"{dummy} sky130_fd_pr__pfet_01v8_lvt ad=0.744 pd=5.44 as=0.744 ps=5.44 w=4.878 l=1\nC0 outp vss 1e-15"))
    path = tmp_path / "assembled.spice"
    path.write_text(assemble(SCHEMATIC, [("pga_cmfb", source)], "pennant commonmode (test)"))
    probes = probes_of(path)
    assert [device.path for device in probes.trims["outp"]] == ["xdut.xcmfb.x0", "xdut.xcmfb.x1"]
    assert [device.path for device in probes.diodes] == ["xdut.xcmfb.x4", "xdut.xcmfb.x5"]


@pytest.mark.parametrize("old, new, message", [
    ("XMTRN outn y vdd vdd", "XMTRN outq y vdd vdd", "drain or source on outn"),
    ("XMTRP outp y vdd vdd", "XMTRP vdd y vdd vdd", "drain or source on outp"),
    ("XMCY y y vdd vdd", "XMCY z y vdd vdd", "gate and its drain or source on y"),
    ("XMTRN outn y vdd vdd", "XMTRN outn y outp vdd", "both its drain and its source on the outputs"),
    ("XMTRP outp y vdd vdd", "XMTRP outp y vss vdd", "its s on vss, not on vdd"),
    ("XMCY y y vdd vdd", "XMCY y y x vdd", "its s on xdut.xcmfb.x, not on vdd"),
    ("XMTRN outn y vdd vdd sky130_fd_pr__pfet_01v8_lvt", "XMTRN outn y vdd vdd sky130_fd_pr__nfet_01v8_lvt",
     "the trim is a PMOS pair"),
])
def test_missing_or_odd_trim_devices_fail(tmp_path, old, new, message):
    print(f"{old} written as {new}")
    with pytest.raises(KitError, match=message):
        probes_of(edited(tmp_path, old, new))


def test_cmfb_without_the_trim_gate_net_fails(tmp_path):
    print("every y of the CMFB written as z")
    path = tmp_path / "pga.spice"
    path.write_text(SCHEMATIC.read_text().replace(" y ", " z "))
    with pytest.raises(KitError, match="no device of pga_cmfb has its gate on y"):
        probes_of(path)


def test_mirror_ratio_of_unequal_lengths_fails(tmp_path):
    print("XMTRN at L = 2 against the diode at L = 1")
    probes = probes_of(edited(tmp_path, "XMTRN outn y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1",
                              "XMTRN outn y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2"))
    with pytest.raises(KitError, match="lengths 1, 2"):
        probes.mirror_ratio()


@pytest.mark.parametrize("old, new, message", [
    ("W=4.878 nf=1 nrd='0.29 / W' nrs='0.29 / W' mult=19 m=19\nXMTRP", "W=wide nf=1 mult=19 m=19\nXMTRP",
     "w = 'wide', which is not a number"),
    ("XMCY y y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4.878", "XMCY y y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1",
     "gives no w"),
    ("mult=19 m=19\nXMTRP", "mult=19 m=0\nXMTRP", "m = 0, not a positive number"),
])
def test_garbled_sizes_fail(tmp_path, old, new, message):
    print(f"diode line with {new.split(chr(10))[0]}")
    probes = probes_of(edited(tmp_path, old, new))
    with pytest.raises(KitError, match=message):
        probes.mirror_ratio()


@pytest.mark.parametrize("text, message", [
    ('.include "absent.spice"\n', "absent.spice does not exist"),
    (".subckt pga outp outn\nXA outp outn pga_other\n.ends\n", "neither a cell of the netlist nor a kit device"),
    (".subckt pga outp outn\nM1 outp outn 0 0 nmos\n.ends\n", "bare MOSFET line M1"),
    (".subckt pga outp outn\nXA outp pga_half\n.ends\n.subckt pga_half a b\n.ends\n", "gives 1 pins to pga_half"),
    (".subckt pga_other outp outn\n.ends\n", "has no .subckt pga"),
    (".subckt pga outp outn\nXA outp outn vdd sky130_fd_pr__pfet_01v8\n.ends\n", "has 3 terminals"),
])
def test_unreadable_netlists_fail(tmp_path, text, message):
    print(f"netlist: {message}")
    path = tmp_path / "pga.spice"
    path.write_text(text)
    with pytest.raises(KitError, match=message):
        commonmode.flatten(commonmode.read_cells(path))


# Run output

def write_run(folder, codes, currents, drop=None, extra=None):
    """Write the deck's two files, outp at 1.21 V and outn at 1.212 V, currents being {code: [id of each probe]}."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(commonmode.OUTPUT_HEADER)] + [f"{code} 1.21 1.212" for code in codes]
    (folder / commonmode.OUTPUT_FILE).write_text("\n".join(lines) + "\n")
    rows = [" ".join(commonmode.DEVICE_HEADER)]
    for code in codes:
        for index, current in enumerate(currents[code]):
            if (code, index) != drop:
                rows.append(f"{code} {index} {current:g}")
    if extra:
        rows.append(extra)
    (folder / commonmode.DEVICE_FILE).write_text("\n".join(rows) + "\n")
    return folder


def test_points_sum_each_side_whichever_way_its_devices_are_drawn(tmp_path):
    print("Magic-style CMFB: X1, X3 and X5 drawn swapped, which ngspice reads in the direction they conduct")
    probes = probes_of(extracted_netlist(tmp_path))
    currents = {0: [30e-6, 31e-6, 32e-6, 33e-6, 40e-6, 41e-6], 31: [20e-6, 21e-6, 22e-6, 23e-6, 25e-6, 26e-6]}
    points = commonmode.read_points(write_run(tmp_path / "run", [0, 31], currents), [0, 31], probes)
    assert points[0].trim_a == pytest.approx({"outp": 61e-6, "outn": 65e-6})
    assert points[0].diode_a == pytest.approx(81e-6)
    assert points[31].trim_a == pytest.approx({"outp": 41e-6, "outn": 45e-6})
    assert points[31].common_v == pytest.approx(1.211)


@pytest.mark.parametrize("change, message", [
    ({"drop": (31, 2)}, "has no current of xdut.xcmfb.xmcy at code 31"),
    ({"extra": "0 1 5e-05"}, "gives device 1 at code 0, which is not probed or repeats"),
    ({"extra": "0 3 5e-05"}, "gives device 3 at code 0, which is not probed or repeats"),
    ({"extra": "0 1 garbled"}, "is not numbers"),
    ({"extra": "0 1"}, "has 2 columns"),
])
def test_garbled_device_file_fails(tmp_path, change, message):
    print(f"device file: {message}")
    probes = probes_of(SCHEMATIC)
    currents = {0: [60e-6, 61e-6, 60e-6], 31: [62e-6, 63e-6, 62e-6]}
    folder = write_run(tmp_path / "run", [0, 31], currents, **change)
    with pytest.raises(MeasureError, match=message):
        commonmode.read_points(folder, [0, 31], probes)


@pytest.mark.parametrize("lost", [commonmode.OUTPUT_FILE, commonmode.DEVICE_FILE])
def test_missing_run_file_fails(tmp_path, lost):
    print(f"run without {lost}")
    probes = probes_of(SCHEMATIC)
    folder = write_run(tmp_path / "run", [0], {0: [60e-6, 61e-6, 60e-6]})
    (folder / lost).unlink()
    with pytest.raises(MeasureError, match="does not exist"):
        commonmode.read_points(folder, [0], probes)


def test_output_file_without_a_code_or_header_fails(tmp_path):
    print("output file with code 31 left out, then without its header")
    probes = probes_of(SCHEMATIC)
    folder = write_run(tmp_path / "run", [0, 31], {0: [1e-5] * 3, 31: [1e-5] * 3})
    path = folder / commonmode.OUTPUT_FILE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(MeasureError, match="has no code 31"):
        commonmode.read_points(folder, [0, 31], probes)
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(MeasureError, match="not the header"):
        commonmode.read_points(folder, [0, 31], probes)


# Trim range, misses and spreads

def write_inputs(tmp_path, trim_current=CENTRE, share=0.5):
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps({"vcm": 1.213, "cells": {"pga": {}}, "choice": {"cmfb": {"trim_current": trim_current}}}))
    spec = tmp_path / "pga.toml"
    spec.write_text(f"[pga]\ntrim_range = {share}\n")
    return sizing, spec


def test_trim_range_of_the_sizing(tmp_path):
    print("trim current 55.35 uA, trim_range 0.5")
    assert commonmode.trim_range(*write_inputs(tmp_path)) == pytest.approx((LEAST, CENTRE, GREATEST))


@pytest.mark.parametrize("case, message", [
    ("no sizing", "sizing file .* does not exist"),
    ("garbled sizing", "cannot be read"),
    ("no cmfb", "has no choice.cmfb.trim_current"),
    ("negative", "not a positive number"),
    ("no spec", "does not exist"),
    ("wide", "no \\[pga\\] trim_range between 0 and 1"),
    ("no table", "no \\[pga\\] trim_range between 0 and 1"),
])
def test_trim_range_of_missing_or_garbled_inputs_fails(tmp_path, case, message):
    print(f"trim range inputs: {case}")
    sizing, spec = write_inputs(tmp_path, trim_current=-1e-6 if case == "negative" else CENTRE,
                                share=1.5 if case == "wide" else 0.5)
    if case == "no sizing":
        sizing.unlink()
    elif case == "garbled sizing":
        sizing.write_text("{garbled")
    elif case == "no cmfb":
        sizing.write_text(json.dumps({"vcm": 1.213, "cells": {"pga": {}}, "choice": {}}))
    elif case == "no spec":
        spec.unlink()
    elif case == "no table":
        spec.write_text("trim_range = 0.5\n")
    with pytest.raises(KitError, match=message):
        commonmode.trim_range(sizing, spec)


def point(outp_a, outn_a, common_v=1.21, diode_a=None):
    diode_a = 0.5 * (outp_a + outn_a) if diode_a is None else diode_a
    return commonmode.Point(common_v, common_v, {"outp": outp_a, "outn": outn_a}, diode_a)


@pytest.mark.parametrize("outp_a, outn_a, found", [
    (LEAST * (1 - 1e-6), CENTRE, [("outp", "below the least")]),
    (CENTRE, GREATEST * (1 + 1e-6), [("outn", "above the greatest")]),
    (GREATEST * (1 + 1e-6), LEAST * (1 - 1e-6), [("outp", "above the greatest"), ("outn", "below the least")]),
    (LEAST * (1 + 1e-6), GREATEST * (1 - 1e-6), []),
    (LEAST, GREATEST, []),
])
def test_misses_just_past_each_end_of_the_trim_range(outp_a, outn_a, found):
    print(f"outp {outp_a * 1e6:.6f} uA, outn {outn_a * 1e6:.6f} uA against {LEAST * 1e6:.3f} to {GREATEST * 1e6:.3f} uA")
    run = commonmode.Run("sample_7", 7, 5.0, {31: point(outp_a, outn_a)})
    misses = commonmode.misses([run], (LEAST, CENTRE, GREATEST))
    assert [(miss.side, miss.describe().split(" uA ")[1].split(" trim")[0]) for miss in misses] == found
    for miss in misses:
        assert miss.describe().startswith(f"sample_7, code 31, {miss.side}: ")


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_spread_in_every_order(values):
    print(f"spread of {values}")
    result = commonmode.spread(values)
    assert (result.mean, result.sigma, result.least, result.greatest) == pytest.approx((2.0, 1.0, 1.0, 3.0))


def test_spread_of_one_value_has_no_sigma():
    result = commonmode.spread([1.5])
    assert math.isnan(result.sigma) and result.least == result.greatest == 1.5


@pytest.mark.parametrize("quotient, holds", [(1.0, True), (1.049, True), (0.951, True), (1.051, False),
                                             (0.949, False), (2.0, False), (0.5, False)])
def test_probe_check_catches_a_factor_of_two(quotient, holds):
    print(f"both trims at {quotient} times the mirror ratio times the diode")
    nominal = commonmode.Run("nominal", None, 4.0, {0: point(33e-6 * quotient, 33e-6 * quotient, diode_a=33e-6)})
    check, = commonmode.mirror_checks(nominal, 2.0)
    assert check.ratio == pytest.approx(quotient)
    assert check.holds is holds


# Decks

def test_sample_header_is_that_of_signoff():
    print("header of seed 1 at tt against the first lines of signoff's tt_sample_1 deck")
    fixture = [line.rstrip() for line in (FIXTURES / "signoff_tt_sample_1_header.sp").read_text().splitlines()[1:]]

    # Map the kit folder of the machine that wrote the fixture to this machine's
    written = next(line.split()[1] for line in fixture if line.startswith(".include")).split("/libs.tech/")[0]
    fixture = [line.replace(written, str(kit_root("sky130"))) for line in fixture]
    assert corner_header(TT, "sky130", 1) == fixture


def test_nominal_header_has_no_mismatch():
    lines = corner_header(TT, "sky130")
    assert ".param MC_MM_SWITCH=0" in lines and not any(line.startswith(".option seed") for line in lines)


@pytest.mark.parametrize("seed", [0, -1, 1.5, True])
def test_bad_seed_fails(seed):
    with pytest.raises(KitError, match="is not a whole number from 1"):
        corner_header(TT, "sky130", seed)


def test_sample_deck_probes_every_device_at_every_code(tmp_path):
    print("deck of sample 3 at codes 0 and 31 on the Magic-style CMFB")
    probes = probes_of(extracted_netlist(tmp_path))
    deck = commonmode.sample_deck("sample_3", TT, "sky130", tmp_path / "assembled.spice", 1.213, [0, 31], probes, 3)
    lines = deck.splitlines()
    assert ".option seed=3" in lines and ".param MC_MM_SWITCH=1" in lines and ".options reltol=1e-06" in lines
    assert lines.count("op") == 2
    assert "let probe = @m.xdut.xcmfb.x5.msky130_fd_pr__pfet_01v8_lvt[id]" in lines
    assert f"echo 31 5 $&probe >> {commonmode.DEVICE_FILE}" in lines
    assert f"echo 0 $&outp_v $&outn_v >> {commonmode.OUTPUT_FILE}" in lines


@pytest.mark.parametrize("text", ["0,32", "0,0", "0,x", ""])
def test_bad_codes_fail(text):
    with pytest.raises(KitError):
        commonmode.parse_codes(text)


# Report and command

def sampled(currents):
    # Runs of one code, 31, each with the given trim current on both sides
    return [commonmode.Run(f"sample_{seed}", seed, 5.0, {31: point(current, current, 1.2 + 1e-3 * seed)})
            for seed, current in enumerate(currents, 1)]


def test_report_lists_every_miss_and_the_spreads():
    print("three samples at 50, 60 and 90 uA, the last above the range")
    nominal = commonmode.Run("nominal", None, 4.0, {31: point(55e-6, 55e-6)})
    text = commonmode.report_text("pennant commonmode (test)", SCHEMATIC, [], nominal, sampled([50e-6, 60e-6, 90e-6]),
                                  (LEAST, CENTRE, GREATEST), probes_of(SCHEMATIC), [31], 1.213,
                                  ("sizing.json", "pga.toml"))
    print(text)
    assert "The trim range of the sizing is 27.67 to 83.03 uA on each side" in text
    assert "| 31 | 1.2100 | 1.2020 | 1.00 | 1.2010 | 1.2030 | -11.00 |" in text
    assert "| 31 | outp | 55.00 | 66.67 | 20.82 | 50.00 | 90.00 | 1 |" in text
    assert "- sample_3, code 31, outp: 90.00 uA, 6.98 uA above the greatest trim current 83.03 uA" in text
    assert "- sample_3, code 31, outn: 90.00 uA" in text
    assert "Every run keeps" not in text and "probe check at code" not in text


def test_report_lists_a_failed_probe_check():
    print("nominal run whose trims carry twice the mirror ratio times the diode")
    nominal = commonmode.Run("nominal", None, 4.0, {31: point(55e-6, 55e-6, diode_a=27.5e-6)})
    text = commonmode.report_text("pennant commonmode (test)", SCHEMATIC, [], nominal, sampled([55e-6, 56e-6]),
                                  (LEAST, CENTRE, GREATEST), probes_of(SCHEMATIC), [31], 1.213,
                                  ("sizing.json", "pga.toml"))
    assert "- probe check at code 31: the quotient is 2.0000, more than 5% from 1" in text


def stand_in(outcome):
    # Runs stood in for: every sample at its seed's share of the trim current, or a failure
    def run_all(jobs, runs, decks, out, codes, probes, kit):
        for run in runs:
            assert run.label in decks
            if outcome == "fail" and run.seed == 2:
                run.error = "ngspice failed (x)"
                continue
            current = CENTRE * (2.0 if outcome == "miss" and run.seed == 2 else 1.0)
            run.seconds = 3.0
            run.points = {code: point(current, current, 1.21) for code in codes}
        return runs
    return run_all


@pytest.mark.parametrize("outcome", ["inside", "miss"])
def test_command_writes_the_report_and_passes_with_misses(tmp_path, monkeypatch, capsys, outcome):
    print(f"pennant commonmode on the tiny schematic, runs stood in for, samples {outcome} the range")
    sizing, spec = write_inputs(tmp_path)
    monkeypatch.setattr(commonmode, "run_all", stand_in(outcome))
    out = tmp_path / "out"
    code = cli.main(["commonmode", "--limits", str(LIMITS), "--schematic", str(SCHEMATIC), "--sizing", str(sizing),
                     "--spec", str(spec), "--samples", "3", "--codes", "0,31", "--out", str(out)])
    printed = capsys.readouterr().out
    print(printed)
    assert code == 0
    report = (out / commonmode.REPORT_FILE).read_text()
    if outcome == "miss":
        assert "- sample_2, code 0, outp: 110.70 uA" in report and "commonmode: 4 misses" in printed
    else:
        assert "Every run keeps both trim currents inside" in report and "commonmode: 0 misses" in printed


def test_command_with_a_failed_run_fails_and_leaves_no_report(tmp_path, monkeypatch, capsys):
    print("pennant commonmode whose sample 2 fails, over the report of an earlier run")
    sizing, spec = write_inputs(tmp_path)
    monkeypatch.setattr(commonmode, "run_all", stand_in("fail"))
    out = tmp_path / "out"
    out.mkdir()
    (out / commonmode.REPORT_FILE).write_text("earlier report\n")
    code = cli.main(["commonmode", "--limits", str(LIMITS), "--schematic", str(SCHEMATIC), "--sizing", str(sizing),
                     "--spec", str(spec), "--samples", "2", "--out", str(out)])
    assert code == 1
    assert "1 of 3 runs failed, first sample_2" in capsys.readouterr().err
    assert not (out / commonmode.REPORT_FILE).exists()


@pytest.mark.parametrize("extra, message", [
    (["--samples", "0"], "--samples 0 must be a whole number from 1"),
    (["--replace", "pga_cmfb=a.spice", "--replace", "pga_cmfb=b.spice"], "names pga_cmfb more than once"),
    (["--replace", "pga_trim=" + str(EXTRACTED_CMFB)], "has no .subckt pga_trim"),
    (["--codes", "0,40"], "gain code 40"),
])
def test_command_refuses_bad_arguments(tmp_path, monkeypatch, capsys, extra, message):
    print(f"pennant commonmode {' '.join(extra)}")
    sizing, spec = write_inputs(tmp_path)
    monkeypatch.setattr(commonmode, "run_all", stand_in("inside"))
    code = cli.main(["commonmode", "--limits", str(LIMITS), "--schematic", str(SCHEMATIC), "--sizing", str(sizing),
                     "--spec", str(spec), "--out", str(tmp_path / "out"), *extra])
    assert code == 1
    assert message in capsys.readouterr().err


def test_runner_with_no_job_fails(tmp_path):
    with pytest.raises(KitError, match="--jobs 0 must be at least 1"):
        commonmode.run_all(0, [], {}, tmp_path, [0], probes_of(SCHEMATIC), "sky130")


def test_unreadable_run_output_is_kept_as_the_runs_error(tmp_path):
    print("a stand-in launcher that writes an output file without code 31")

    class Launcher:
        def run(self, folder, name, deck):
            write_run(folder, [0], {0: [60e-6, 61e-6, 60e-6]})

    run = commonmode.run_one(Launcher(), commonmode.Run("sample_1", 1), "* deck\n", tmp_path / "sample_1", [0, 31],
                             probes_of(SCHEMATIC))
    assert "has no code 31" in run.error and run.error.endswith("op.log")
    assert not run.points
