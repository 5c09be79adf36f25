"""Operating point check and 1 MHz gain."""

import copy
import stat
from pathlib import Path

import pytest

from pennant import operating
from pennant.kit import KitError, load_corners

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases"
CORNERS = {corner.name: corner for corner in load_corners(REPOSITORY / "signoff" / "pga.limits.toml")}
VCM = 1.1

# Codes of the committed run output
CASE_CODES = (0, 1)


def device(name, d, g, s, role, model="sky130_fd_pr__nfet_01v8", w=2.0, l=1.0, nf=1, b="vss"):
    return {"name": name, "model": model, "w": w, "l": l, "nf": nf, "d": d, "g": g, "s": s, "b": b, "role": role}


def slice_pins(enable):
    return {"outp": "outp", "outn": "outn", "gp": "inp", "gn": "inn", "en": enable, "tg": "ibias", "vss": "vss"}


# Two slices of a pair, a switch and a tail, the first one switched by g0, under
# diode loads and a bias diode. In a run at all five corners with vcm = 1.1 V, every
# conducting device but the switches was saturated.
CELLS = {
    "pga_slice": {
        "ports": ["outp", "outn", "gp", "gn", "en", "tg", "vss"],
        "devices": [
            device("MA", "outn", "gp", "src", "array", nf=4),
            device("MB", "outp", "gn", "src", "array", nf=4),
            device("MS", "src", "en", "tail", "switch", w=1.0, l=0.15),
            device("MT", "tail", "tg", "vss", "tail", nf=4, l=2.0),
        ],
        "instances": [],
    },
    "pga": {
        "ports": list(operating.BENCH_PORTS),
        "devices": [
            device("MBIAS", "ibias", "ibias", "vss", "bias", nf=4, l=2.0),
            device("MLP", "outp", "outp", "vdd", "load", "sky130_fd_pr__pfet_01v8_lvt", nf=4, l=0.5, b="vdd"),
            device("MLN", "outn", "outn", "vdd", "load", "sky130_fd_pr__pfet_01v8_lvt", nf=4, l=0.5, b="vdd"),
        ],
        "instances": [
            {"name": "XS1", "cell": "pga_slice", "pins": slice_pins("g0")},
            {"name": "XS2", "cell": "pga_slice", "pins": slice_pins("vdd")},
        ],
    },
}

PATHS = [
    "xdut.xmbias", "xdut.xmlp", "xdut.xmln",
    "xdut.xs1.xma", "xdut.xs1.xmb", "xdut.xs1.xms", "xdut.xs1.xmt",
    "xdut.xs2.xma", "xdut.xs2.xmb", "xdut.xs2.xms", "xdut.xs2.xmt",
]

ODD_CODES = frozenset(code for code in operating.CODES if code & 1)


def expectations():
    # Expect the first slice to conduct at odd codes only
    expected = {}
    for path, item in operating.flatten(CELLS):
        on_codes = ODD_CODES if path.startswith("xdut.xs1.") else None
        expected[path] = (item["role"], on_codes)
    return expected


def netlist_text(cells):
    # Write the cells as xschem netlists them, subcells first
    lines = [f"** test netlist of {len(cells)} cells"]
    for name in ("pga_slice", "pga"):
        body = cells[name]
        lines.append(f".subckt {name} {' '.join(body['ports'])}")
        for item in body["devices"]:
            width = round(item["w"] * item["nf"], 4)
            lines.append(f"X{item['name']} {item['d']} {item['g']} {item['s']} {item['b']} {item['model']} "
                         f"L={item['l']:g} W={width:g} nf={item['nf']}")
        for instance in body["instances"]:
            pins = " ".join(instance["pins"][port] for port in cells[instance["cell"]]["ports"])
            lines.append(f"{instance['name']} {pins} {instance['cell']}")
        lines.append(".ends")
    return "\n".join(lines) + "\n"


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "pga.spice"
    path.write_text(netlist_text(CELLS))
    return path


def case_text(name):
    return (CASES / name).read_text()


def values(current=1e-5, vds=0.5, vdsat=0.2):
    return {"id": current, "vgs": 0.8, "vds": vds, "vdsat": vdsat, "vth": 0.6, "gm": 1e-4}


# Device list

def test_flatten_gives_ngspice_paths():
    print("flattening the test cells")
    found = operating.flatten(CELLS)
    assert [path for path, _ in found] == PATHS
    assert dict(found)["xdut.xs2.xmt"]["role"] == "tail"
    name = operating.instance_name("xdut.xs1.xma", "sky130_fd_pr__nfet_01v8")
    assert name == "m.xdut.xs1.xma.msky130_fd_pr__nfet_01v8"


@pytest.mark.parametrize("change, message", [
    (lambda cells: cells.pop("pga"), "no top cell 'pga'"),
    (lambda cells: cells["pga"]["instances"][0].update(name="S1"), "does not start with X"),
    (lambda cells: cells["pga"]["instances"][0].update(cell="nocell"), "'nocell' is not in the cell set"),
    (lambda cells: cells["pga_slice"]["instances"].append({"name": "XL", "cell": "pga", "pins": {}}),
     "contains itself"),
    (lambda cells: cells["pga"]["devices"][0].update(model="nokit_nfet"), "not a sky130 primitive"),
])
def test_flatten_rejects_bad_cells(change, message):
    cells = copy.deepcopy(CELLS)
    change(cells)
    with pytest.raises(KitError, match=message) as caught:
        operating.flatten(cells)
    print(f"flatten: {caught.value}")


# Decks

def test_op_deck_sets_the_testbench(netlist):
    print("writing the operating point deck at ss_cold")
    devices = operating.flatten(CELLS)
    deck = operating.op_deck(netlist, CORNERS["ss_cold"], VCM, [5, 30], devices, Path("models.lib"))
    lines = deck.splitlines()
    assert '.lib "models.lib" ss' in lines and ".temp -40" in lines
    assert f'.include "{netlist.resolve()}"' in lines
    assert "xdut vdd 0 inp inn outp outn g4 g3 g2 g1 g0 vcm ibias pga" in lines
    for line in ("vsupply vdd 0 1.62", "vvcm vcm 0 1.1", "vinp inp 0 dc 1.1 ac 0.5", "vinn inn 0 dc 1.1 ac 0.5 180",
                 "iref vdd ibias 1e-05", "cload outp outn 5e-13", "set num_threads=1"):
        assert line in lines

    # Check the gain word of code 5 (00101) and code 30 (11110), g4 first
    start = lines.index(".control")
    assert lines[start + 2:start + 7] == ["alter vg4 dc = 0", "alter vg3 dc = 0", "alter vg2 dc = 1.62",
                                          "alter vg1 dc = 0", "alter vg0 dc = 1.62"]
    second = lines.index("echo op_end 5")
    assert lines[second + 2:second + 7] == ["alter vg4 dc = 1.62", "alter vg3 dc = 1.62", "alter vg2 dc = 1.62",
                                            "alter vg1 dc = 1.62", "alter vg0 dc = 0"]
    assert lines.count("op") == 2

    # Show every device once per code
    shown = " ".join(line for line in lines if line.startswith("show "))
    for path, item in devices:
        assert shown.count(operating.instance_name(path, item["model"]) + " ") == 2


def test_gain_deck_prints_the_gain(netlist):
    print("writing the gain deck at tt")
    deck = operating.gain_deck(netlist, CORNERS["tt"], VCM, [3], Path("models.lib"))
    lines = deck.splitlines()
    start = lines.index("alter vg0 dc = 1.8")
    assert lines[start + 1:start + 6] == ["op", "ac lin 1 1e+06 1e+06", "let gain_db = db(v(outp) - v(outn))",
                                          "echo gain_code 3", "print gain_db"]
    assert "alter vg1 dc = 1.8" in lines and "alter vg2 dc = 0" in lines


@pytest.mark.parametrize("text, message", [
    (".subckt pga vdd vss inp inn outp outn g4 g3 g2 g1 g0 vcm\n.ends\n", "the testbench drives"),
    (".subckt pga_slice a b\n.ends\n", "has no .subckt pga"),
])
def test_deck_needs_the_block_ports(tmp_path, text, message):
    path = tmp_path / "pga.spice"
    path.write_text(text)
    with pytest.raises(KitError, match=message) as caught:
        operating.op_deck(path, CORNERS["tt"], VCM, [0], operating.flatten(CELLS), Path("models.lib"))
    print(f"op_deck: {caught.value}")


def test_deck_reads_continued_port_lines(tmp_path):
    path = tmp_path / "pga.spice"
    path.write_text(".subckt pga vdd vss inp inn outp outn\n+ g4 g3 g2 g1 g0 vcm ibias\n.ends\n")
    deck = operating.gain_deck(path, CORNERS["tt"], VCM, [0], Path("models.lib"))
    assert "xdut vdd 0 inp inn outp outn g4 g3 g2 g1 g0 vcm ibias pga" in deck.splitlines()


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        operating.gain_deck(tmp_path / "none.spice", CORNERS["tt"], VCM, [0], Path("models.lib"))


@pytest.mark.parametrize("codes", [[32], [-1], [1, 1], [True], [], [2.0]])
def test_codes_out_of_range_fail(netlist, codes):
    with pytest.raises(KitError) as caught:
        operating.gain_deck(netlist, CORNERS["tt"], VCM, codes, Path("models.lib"))
    print(f"codes {codes}: {caught.value}")


def test_show_groups_split_at_size_and_at_shared_names(monkeypatch):
    # Split five devices in groups of two, and split again where the cut names agree
    monkeypatch.setattr(operating, "SHOW_GROUP", 2)
    nfet = {"model": "sky130_fd_pr__nfet_01v8"}
    devices = [(path, nfet) for path in ("xdut.xa", "xdut.xb", "xdut.xc", "xdut.xlongname1", "xdut.xlongname2")]
    groups = operating.show_groups(devices)
    print(f"groups: {groups}")
    assert groups == [["xdut.xa", "xdut.xb"], ["xdut.xc", "xdut.xlongname1"], ["xdut.xlongname2"]]


# Run output

def test_good_output_parses():
    print("reading the committed good run")
    devices = operating.flatten(CELLS)
    result = operating.parse_op(case_text("op_tt_good.txt"), CASE_CODES, devices)
    assert sorted(result) == list(CASE_CODES)
    for code in CASE_CODES:
        assert sorted(result[code]) == sorted(PATHS)
        for path in PATHS:
            assert set(result[code][path]) == set(operating.QUANTITIES)

    # Compare a few values with the output text
    assert result[0]["xdut.xs2.xma"]["id"] == pytest.approx(4.86662e-06)
    assert result[0]["xdut.xs1.xma"]["id"] < 1e-9
    assert result[1]["xdut.xs1.xmt"]["vds"] == pytest.approx(0.378447)
    assert result[1]["xdut.xmlp"]["id"] > 9e-6


@pytest.mark.parametrize("name, message", [
    ("op_tt_truncated.txt", "ends inside the block of code 1"),
    ("op_tt_error.txt", "error line"),
    ("op_tt_garbled.txt", "garbled value"),
])
def test_bad_output_fails(name, message):
    with pytest.raises(KitError, match=message) as caught:
        operating.parse_op(case_text(name), CASE_CODES, operating.flatten(CELLS))
    print(f"{name}: {caught.value}")


def test_output_missing_a_code_or_a_device_fails():
    devices = operating.flatten(CELLS)
    text = case_text("op_tt_good.txt")
    with pytest.raises(KitError, match="no block of code 2"):
        operating.parse_op(text, (0, 1, 2), devices)

    # Ask for one more device than the run showed
    extra = devices + [("xdut.xs2.xmq", {"model": "sky130_fd_pr__nfet_01v8", "role": "array"})]
    with pytest.raises(KitError, match="xdut.xs2.xmq is missing at code 0"):
        operating.parse_op(text, CASE_CODES, extra)

    # Drop one value row
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.split()[:1] == ["vdsat"])
    with pytest.raises(KitError, match="has no vdsat"):
        operating.parse_op("\n".join(lines[:index] + lines[index + 1:]), CASE_CODES, devices)


def test_good_gain_output_parses():
    gains = operating.parse_gain(case_text("gain_tt_good.txt"), CASE_CODES)
    print(f"gains: {gains}")
    assert gains == pytest.approx([3.022775, 4.697167])


@pytest.mark.parametrize("name, message", [
    ("gain_tt_missing.txt", "no gain of code 1"),
    ("gain_tt_garbled.txt", "garbled value"),
])
def test_bad_gain_output_fails(name, message):
    with pytest.raises(KitError, match=message) as caught:
        operating.parse_gain(case_text(name), CASE_CODES)
    print(f"{name}: {caught.value}")


# Judge

def one_corner(by_device, codes=(0, 1)):
    return {"tt": {code: {path: dict(by_device[path][code]) for path in by_device} for code in codes}}


def test_margin_just_past_zero():
    # Give one device 0.1 mV of margin and another 0.1 mV short
    by_device = {
        "xdut.xa": {code: values(vds=0.3001, vdsat=0.3) for code in (0, 1)},
        "xdut.xb": {code: values(vds=0.2999, vdsat=0.3) for code in (0, 1)},
    }
    findings, _ = operating.judge(one_corner(by_device), {"xdut.xa": ("array", None), "xdut.xb": ("array", None)})
    for item in findings:
        print(f"{item.corner} code {item.code} {item.device}: {item.describe()}")
    assert [(item.kind, item.device, item.code) for item in findings] == [
        ("saturation", "xdut.xb", 0), ("saturation", "xdut.xb", 1)]
    assert findings[0].margin_mv == pytest.approx(-0.1)


def test_switch_out_of_saturation_is_no_finding():
    by_device = {"xdut.xs": {code: values(vds=0.01, vdsat=0.3) for code in (0, 1)}}
    findings, least = operating.judge(one_corner(by_device), {"xdut.xs": ("switch", None)})
    assert findings == [] and least == {"tt": {}}


@pytest.mark.parametrize("order", [("xdut.xa", "xdut.xb"), ("xdut.xb", "xdut.xa")])
def test_least_margin_in_both_orders(order):
    # Give xdut.xb the least margin at code 1, with xdut.xa tighter at code 0
    margins = {"xdut.xa": (0.05, 0.2), "xdut.xb": (0.1, 0.03)}
    by_device = {path: {code: values(vds=0.2 + margins[path][code], vdsat=0.2) for code in (0, 1)}
                 for path in order}
    expected = {path: ("array", None) for path in order}
    findings, least = operating.judge(one_corner(by_device), expected)
    entry = least["tt"]["array"]
    print(f"order {order}: least {entry.device} at code {entry.code}, {entry.margin * 1e3:.1f} mV")
    assert findings == []
    assert (entry.device, entry.code) == ("xdut.xb", 1)
    assert entry.margin == pytest.approx(0.03)
    assert (entry.vds, entry.vdsat) == (pytest.approx(0.23), 0.2)


def test_least_keeps_roles_apart():
    by_device = {"xdut.xa": {code: values(vds=0.3) for code in (0, 1)},
                 "xdut.xt": {code: values(vds=0.25) for code in (0, 1)},
                 "xdut.xl": {code: values(current=1e-12) for code in (0, 1)}}
    expected = {"xdut.xa": ("array", None), "xdut.xt": ("tail", None), "xdut.xl": ("load", set())}
    findings, least = operating.judge(one_corner(by_device), expected)
    assert findings == []
    assert least["tt"]["array"].device == "xdut.xa" and least["tt"]["tail"].device == "xdut.xt"
    assert least["tt"]["load"] is None


def test_off_where_expected_on_and_on_where_expected_off():
    # Switch xdut.xa off at code 0 and xdut.xb on at code 1, each against its expectation
    by_device = {
        "xdut.xa": {0: values(current=1e-12), 1: values()},
        "xdut.xb": {0: values(current=1e-12), 1: values()},
    }
    expected = {"xdut.xa": ("tail", None), "xdut.xb": ("switch", {0})}
    findings, _ = operating.judge(one_corner(by_device), expected)
    for item in findings:
        print(f"code {item.code} {item.device}: {item.describe()}")
    assert [(item.kind, item.device, item.code) for item in findings] == [
        ("off", "xdut.xa", 0), ("off", "xdut.xb", 0), ("on", "xdut.xb", 1)]


def test_off_threshold_just_past_one_percent():
    # Put code 0 just under and just over 1 % of the largest current
    by_device = {
        "xdut.xa": {0: values(current=0.99e-7), 1: values(current=1e-5)},
        "xdut.xb": {0: values(current=1.01e-7), 1: values(current=1e-5)},
    }
    expected = {"xdut.xa": ("array", {1}), "xdut.xb": ("array", {1})}
    findings, _ = operating.judge(one_corner(by_device), expected)
    assert [(item.kind, item.device, item.code) for item in findings] == [("on", "xdut.xb", 0)]


def test_off_floor_just_past_one_nanoampere():
    # Leave one device under 1 nA at every code and one just over at code 1
    by_device = {
        "xdut.xa": {0: values(current=1e-12), 1: values(current=0.99e-9)},
        "xdut.xb": {0: values(current=1e-12), 1: values(current=-1.01e-9)},
    }
    expected = {"xdut.xa": ("logic", set()), "xdut.xb": ("logic", set())}
    findings, _ = operating.judge(one_corner(by_device), expected)
    assert [(item.kind, item.device, item.code) for item in findings] == [("on", "xdut.xb", 1)]


@pytest.mark.parametrize("expected, message", [
    ({"xdut.xa": ("array", None)}, "xdut.xb at tt has no expectation"),
    ({"xdut.xa": ("array", None), "xdut.xb": ("array", None), "xdut.xc": ("array", None)}, "no values"),
    ({"xdut.xa": ("array", None), "xdut.xb": ("pair", None)}, "role 'pair'"),
    ({"xdut.xa": ("array", None), "xdut.xb": ("array", [1])}, "not a set or None"),
])
def test_judge_needs_matching_expectations(expected, message):
    by_device = {path: {code: values() for code in (0, 1)} for path in ("xdut.xa", "xdut.xb")}
    with pytest.raises(KitError, match=message) as caught:
        operating.judge(one_corner(by_device), expected)
    print(f"judge: {caught.value}")


# Pending rows

def findings_of(*rows):
    return [operating.Finding(kind, corner, code, path, "array", -5.0 if kind == "saturation" else None)
            for kind, corner, code, path in rows]


def test_pending_rows_cover_missing_and_stale(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(
        "pga:spec:span                 the ac bench is not built yet\n"
        "op:ss_cold:xdut.xs*.xma       the array pair runs out of headroom at ss_cold\n"
        "op:ff_hot:xdut.xs2.xmt        the tail runs out of headroom at ff_hot\n"
        "\n"
        "ldo:*                         the LDO is not built yet\n"
    )
    findings = findings_of(("saturation", "ss_cold", 3, "xdut.xs1.xma"), ("saturation", "ss_cold", 3, "xdut.xs12.xma"),
                           ("saturation", "ss_hot", 3, "xdut.xs1.xma"), ("off", "ss_cold", 4, "xdut.xs1.xmb"))
    uncovered, stale = operating.covered(findings, pending)
    print(f"uncovered: {[(item.corner, item.device) for item in uncovered]}, stale: {[row.key for row in stale]}")
    assert [(item.corner, item.device) for item in uncovered] == [
        ("ss_hot", "xdut.xs1.xma"), ("ss_cold", "xdut.xs1.xmb")]
    assert [row.key for row in stale] == ["op:ff_hot:xdut.xs2.xmt"]
    assert stale[0].reason == "the tail runs out of headroom at ff_hot"


def test_pending_rows_all_used(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("op:tt:xdut.xs1.*   the first slice is switched off at even codes by design\n")
    findings = findings_of(("off", "tt", 0, "xdut.xs1.xma"), ("off", "tt", 2, "xdut.xs1.xmt"))
    assert operating.covered(findings, pending) == ([], [])


@pytest.mark.parametrize("text, message", [
    ("op:tt:xdut.xs1.xma\n", "gives no reason"),
    ("op:tt   the corner alone\n", "is not op:CORNER:DEVICE"),
    ("op::xdut.xa   no corner\n", "is not op:CORNER:DEVICE"),
])
def test_bad_pending_row_fails(tmp_path, text, message):
    pending = tmp_path / "pending"
    pending.write_text(text)
    with pytest.raises(KitError, match=message):
        operating.covered([], pending)


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        operating.covered([], tmp_path / "pending")


def test_committed_pending_file_reads():
    uncovered, stale = operating.covered([], REPOSITORY / "signoff" / "pending")
    print(f"signoff/pending: {len(stale)} op rows")
    assert uncovered == []


# Report

def test_report_lists_least_margins_and_findings():
    by_device = {
        "xdut.xa": {code: values(vds=0.25, vdsat=0.2) for code in (0, 1)},
        "xdut.xt": {0: values(vds=0.1, vdsat=0.2), 1: values(vds=0.3)},
    }
    results = one_corner(by_device)
    findings, least = operating.judge(results, {"xdut.xa": ("array", None), "xdut.xt": ("tail", None)})
    text = operating.op_report(results, findings, least)
    print(text)
    assert "Corner tt" in text
    assert "array  xdut.xa  0     50.0       0.250  0.200" in text
    assert "tail   xdut.xt  0     -100.0     0.100  0.200" in text
    assert "Findings: 1" in text
    assert "tt      0     xdut.xt  tail  out of saturation by 100.0 mV" in text


def test_report_needs_every_section():
    results = one_corner({"xdut.xa": {code: values() for code in (0, 1)}})
    with pytest.raises(KitError, match="no least margins of corner tt"):
        operating.op_report(results, [], {})
    with pytest.raises(KitError, match="no operating point result"):
        operating.op_report({}, [], {})


# Runs

def fake_ngspice(tmp_path, body):
    # Stand in for ngspice with a shell script
    path = tmp_path / "fake-ngspice"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


def test_hanging_run_is_ended(tmp_path):
    launcher = operating.Launcher(fake_ngspice(tmp_path, "exec sleep 30"), "* start-up\n", hang_seconds=0.5)
    print("running a stand-in that sleeps past the time-out")
    with pytest.raises(KitError, match="ran past 0.5 s and was ended"):
        launcher.run(tmp_path / "tt", "op", "* deck\n")
    assert not launcher.processes


def test_failing_run_fails(tmp_path):
    print("running a stand-in that exits 1")
    launcher = operating.Launcher(fake_ngspice(tmp_path, "echo 'Error: no such vector gain_db'; exit 1"), "")
    with pytest.raises(KitError, match="no such vector gain_db"):
        launcher.run(tmp_path / "tt", "gain", "* deck\n")


def test_error_on_standard_error_fails_despite_exit_zero(tmp_path):
    script = "echo 'op_code 0'; echo 'Error: no such vector gain_db' >&2"
    launcher = operating.Launcher(fake_ngspice(tmp_path, script), "")
    print("running a stand-in that writes an error and exits 0")
    with pytest.raises(KitError, match="no such vector gain_db"):
        launcher.run(tmp_path / "tt", "gain", "* deck\n")


def test_wrong_kit_fails(netlist, tmp_path):
    with pytest.raises(KitError, match="nokit"):
        operating.run_op(netlist, CELLS, [CORNERS["tt"]], VCM, tmp_path / "op", 1, kit="nokit")


def test_real_run_of_two_slices(netlist, tmp_path, monkeypatch):
    # Show three devices per group, so that the run spans several groups and both kinds of table
    monkeypatch.setattr(operating, "SHOW_GROUP", 3)
    corners = [CORNERS["tt"], CORNERS["ss_cold"]]
    print("running op at tt and ss_cold in ngspice")
    results = operating.run_op(netlist, CELLS, corners, VCM, tmp_path / "op", 2)
    assert list(results) == ["tt", "ss_cold"]
    for corner in ("tt", "ss_cold"):
        assert (tmp_path / "op" / corner / "op.log").is_file()
        assert sorted(results[corner]) == list(operating.CODES)
        assert sorted(results[corner][7]) == sorted(PATHS)

    # Judge the run against the intended switching
    findings, least = operating.judge(results, expectations())
    print(operating.op_report(results, findings, least))
    assert findings == []
    assert set(least["tt"]) == {"array", "tail", "load", "bias"}
    assert least["tt"]["array"].margin > 0.1

    # Expect the first slice always on and see it off at every even code
    always_on = {path: (role, None) for path, (role, _) in expectations().items()}
    findings, _ = operating.judge(results, always_on)
    assert {item.kind for item in findings} == {"off"}
    assert {item.device for item in findings} == {path for path in PATHS if path.startswith("xdut.xs1.")}
    assert {item.code for item in findings} == set(operating.CODES) - ODD_CODES
    assert len(findings) == 2 * 4 * 16


def test_real_run_with_a_device_not_in_the_netlist(netlist, tmp_path):
    # Name a device the netlist lacks, which ngspice's show skips without an error
    cells = copy.deepcopy(CELLS)
    cells["pga_slice"]["devices"].append(device("MQ", "outp", "gn", "src", "array"))
    print("running op at tt with a device missing from the netlist")
    with pytest.raises(KitError, match="xdut.xs1.xmq is missing at code 0"):
        operating.run_op(netlist, cells, [CORNERS["tt"]], VCM, tmp_path / "op", 1)


def test_real_gain_run(netlist, tmp_path):
    print("running the 1 MHz gain at tt in ngspice")
    gains = operating.run_gain(netlist, CORNERS["tt"], VCM, tmp_path / "gain")
    print(f"gain of code 0 {gains[0]:.3f} dB, code 1 {gains[1]:.3f} dB")
    assert len(gains) == 32
    assert all(gains[code] > gains[code - 1] + 1 for code in ODD_CODES)
    assert all(gain == pytest.approx(gains[code & 1], abs=1e-6) for code, gain in enumerate(gains))
