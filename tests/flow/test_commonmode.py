"""Common-mode command on the schematic, against an ammeter and on a renamed CMFB."""

import re
from pathlib import Path

import pytest

from pennant import cli, commonmode
from pennant.benches import block_lines
from pennant.extracted import logical_lines, subckt_blocks
from pennant.kit import load_corners, spice_init
from pennant.operating import Launcher, find_ngspice, gain_word
from pennant.spread import corner_header

REPOSITORY = Path(__file__).resolve().parents[2]
SIZING = REPOSITORY / "build" / "pga" / "sizing.json"
SPEC = REPOSITORY / "specs" / "pga.toml"
LIMITS = REPOSITORY / "signoff" / "pga.limits.toml"
NETLIST = REPOSITORY / "netlist" / "pga.spice"
CODES = (0, 31)

# Agreement of the probe with the ammeters, which see the same operating point, and of the renamed CMFB with the
# schematic, whose devices differ only in being one a finger
AMMETER_TOLERANCE = 1e-4
RENAMED_TOLERANCE = 1e-3


def command(out, *extra):
    if not SIZING.is_file():
        pytest.fail(f"{SIZING} does not exist; run make pga first")
    arguments = ["commonmode", "--limits", str(LIMITS), "--schematic", str(NETLIST), "--sizing", str(SIZING),
                 "--spec", str(SPEC), "--codes", ",".join(map(str, CODES)), "--out", str(out), "--jobs", "1", *extra]
    print("pennant " + " ".join(arguments), flush=True)
    assert cli.main(arguments) == 0
    return out


def nominal_points(out, netlist):
    # Read the run without mismatch back with the probes of the netlist it ran
    probes = commonmode.find_probes(commonmode.flatten(commonmode.read_cells(netlist)))
    return probes, commonmode.read_points(out / commonmode.NOMINAL, list(CODES), probes)


@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    return command(tmp_path_factory.mktemp("commonmode") / "schematic", "--samples", "2")


def test_schematic_run_writes_every_table_and_its_probe_check_holds(schematic_run):
    print("report of pennant commonmode on the schematic with 2 samples")
    report = (schematic_run / commonmode.REPORT_FILE).read_text()
    for heading in ("## Output common mode", "## Trim current", "## Probe check", "## Misses", "## Run times"):
        assert heading in report
    assert "probe check at code" not in report
    for label in ("nominal", "sample_1", "sample_2"):
        assert (schematic_run / label / commonmode.DEVICE_FILE).is_file()
    for code in CODES:
        assert report.count(f"\n| {code} | out") == 2


# Second method: an ammeter in series with each trim drain

def metered_netlist(path):
    """Copy of the schematic whose trim drains reach outp and outn through 0 V sources inside pga_cmfb."""
    text = NETLIST.read_text()
    lines, blocks = subckt_blocks(text, str(NETLIST))
    first, last, _ = blocks[commonmode.CMFB_CELL][0]
    body = "\n".join(lines[first:last + 1])
    for side, name in (("outp", "XMTRP"), ("outn", "XMTRN")):
        body, count = re.subn(rf"^{name} {side} y ", f"{name} {side}_meter y ", body, flags=re.MULTILINE)
        assert count == 1, f"{name} does not have its drain on {side} first"
        body = body.replace("\n.ends", f"\nvmeter_{side} {side}_meter {side} 0\n.ends")
    path.write_text("\n".join(lines[:first] + [body] + lines[last + 1:]) + "\n")
    return path


def test_probe_against_an_ammeter_at_each_trim_drain(schematic_run, tmp_path):
    print("trim currents of the command's run without mismatch against 0 V sources at the trim drains, tt")
    corner = next(item for item in load_corners(LIMITS) if item.name == commonmode.CORNER)
    netlist = metered_netlist(tmp_path / "pga_metered.spice")
    lines = ["* trim currents through ammeters", *corner_header(corner, "sky130"), f'.include "{netlist}"',
             *block_lines(1.213), "vinp inp 0 dc 1.213", "vinn inn 0 dc 1.213",
             f".options reltol={commonmode.RELTOL:g}", ".control", "set num_threads=1"]
    for code in CODES:
        lines += [*gain_word(code, corner.vdd), "op", f"echo meter_code {code}",
                  "print i(v.xdut.xcmfb.vmeter_outp) i(v.xdut.xcmfb.vmeter_outn)", "destroy all"]
    lines += [".endc", ".end"]
    output, _ = Launcher(find_ngspice(), spice_init("sky130") + "set num_threads=1\n").run(
        tmp_path / "meter", "meter", "\n".join(lines) + "\n")

    # Read the ammeters of each code
    meters = {}
    code = None
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["meter_code"]:
            code = int(words[1])
        match = re.match(r"i\(v\.xdut\.xcmfb\.vmeter_(outp|outn)\)\s*=\s*(\S+)", line.strip())
        if match:
            meters[(code, match.group(1))] = float(match.group(2))
    assert len(meters) == 2 * len(CODES)

    _, points = nominal_points(schematic_run, NETLIST)
    for code in CODES:
        for side in commonmode.OUTPUTS:
            probe, meter = points[code].trim_a[side], meters[(code, side)]
            print(f"code {code} {side}: probe {probe * 1e6:.4f} uA, ammeter {meter * 1e6:.4f} uA")
            assert probe == pytest.approx(meter, rel=AMMETER_TOLERANCE)


# Magic-style CMFB

def renamed_cmfb(path):
    """pga_cmfb as Magic would write it: one X line a finger, named X0, X1, ..., every other finger of each
    PMOS drawn with drain and source swapped."""
    text = (REPOSITORY / "netlist" / "pga_cmfb.spice").read_text()
    _, logical = logical_lines(text)
    out = []
    index = 0
    for _, _, words in logical:
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() in (".subckt", ".ends"):
            out.append(" ".join(words))
            continue
        split = next(position for position, word in enumerate(words) if "=" in word)
        drain, gate, source, body, model = words[1:split]

        # Give the diffusion squares as numbers, since the schematic's '0.29 / W' holds spaces
        tail = " ".join(words[split:])
        assert tail.count("'0.29 / W'") == 2, f"{words[0]} has other diffusion squares than '0.29 / W'"
        parameters = dict(word.split("=", 1) for word in tail.replace("'0.29 / W'", "0.29/W").split())
        squares = f"{0.29 / float(parameters['W']):.6g}"
        for finger in range(int(parameters["m"])):
            swapped = "pfet" in model and finger % 2 == 1
            d, s = (source, drain) if swapped else (drain, source)
            out.append(f"X{index} {d} {gate} {s} {body} {model} ad={parameters['ad']} as={parameters['as']} "
                       f"pd={parameters['pd']} ps={parameters['ps']} nrd={squares} nrs={squares} "
                       f"w={parameters['W']} l={parameters['L']}")
            index += 1
    path.write_text("* pga_cmfb in the form of a Magic extraction, written by tests/flow/test_commonmode.py\n"
                    + "\n".join(out) + "\n")
    return path


def test_renamed_cmfb_gives_the_schematic_trim_currents(schematic_run, tmp_path):
    print("pennant commonmode with pga_cmfb written one finger a device as X0, X1, ..., half of them swapped")
    cmfb = renamed_cmfb(tmp_path / "pga_cmfb.spice")
    out = command(tmp_path / "renamed", "--samples", "1", "--replace", f"pga_cmfb={cmfb}")
    probes, renamed = nominal_points(out, out / commonmode.NETLIST_FILE)
    assert [len(probes.trims[side]) for side in commonmode.OUTPUTS] == [19, 19] and len(probes.diodes) == 19
    assert sorted({device.local["d"] for device in probes.trims["outp"]}) == ["outp", "vdd"]
    _, schematic = nominal_points(schematic_run, NETLIST)
    for code in CODES:
        for side in commonmode.OUTPUTS:
            before, after = schematic[code].trim_a[side], renamed[code].trim_a[side]
            print(f"code {code} {side}: schematic {before * 1e6:.4f} uA, renamed {after * 1e6:.4f} uA")
            assert after == pytest.approx(before, rel=RENAMED_TOLERANCE)
        assert renamed[code].common_v == pytest.approx(schematic[code].common_v, abs=1e-4)
