"""AC figures against second methods."""

import json
import math
from pathlib import Path

import pytest

from pennant.benches import block_lines
from pennant.kit import load_corners, spice_init
from pennant.measure.ac import GAIN_FILE, SUPPLY_FILE, bandwidth_hz, code_gains, read_supply, read_sweeps
from pennant.operating import GAIN_BITS, Launcher, find_ngspice
from pennant.spread import corner_header

REPOSITORY = Path(__file__).resolve().parents[2]
RUNS = REPOSITORY / "build" / "signoff" / "pga" / "spec"
SIZING = REPOSITORY / "build" / "pga" / "sizing.json"
NETLIST = REPOSITORY / "netlist" / "pga.spice"
LIMITS = REPOSITORY / "signoff" / "pga.limits.toml"
TOP_CODE = 2 ** len(GAIN_BITS) - 1

# Bounds of the hand estimates, loose for the bandwidth, which leaves out the switch and line poles
SUPPLY_TOLERANCE = 0.01
BANDWIDTH_TOLERANCE = 0.25


def ac_folder(corner):
    folder = RUNS / "ac" / corner
    if not (folder / GAIN_FILE).is_file():
        pytest.fail(f"{folder} holds no ac run; run make pga first")
    return folder


# R5 and the second review's case 1: the spread command's headers at every corner

CORNERS = [corner.name for corner in load_corners(LIMITS)]


@pytest.mark.parametrize("corner", CORNERS)
def test_spread_gains_equal_the_ac_bench(corner):
    print(f"spread command at {corner} against the ac bench at {corner}, all 32 codes")
    spread_folder = RUNS / "spread" / "tt" / corner
    if not (spread_folder / GAIN_FILE).is_file():
        pytest.fail(f"{spread_folder} holds no spread run; run make pga first")
    bench = code_gains(read_sweeps(ac_folder(corner) / GAIN_FILE))
    command = code_gains(read_sweeps(spread_folder / GAIN_FILE))
    assert len(bench) == len(command) == TOP_CODE + 1
    worst = max(abs(a - b) for a, b in zip(bench, command))
    print(f"largest difference {worst:.2e} dB")
    assert worst < 1e-4


# Operating point of the top code

def flat_devices(cells, cell="pga", path="xdut", nets=None):
    """(ngspice path, role, {terminal: net}) of every device under cell, with nets named as at the top."""
    def named(net):
        if nets is None:
            return net
        return nets.get(net, f"{path}.{net}")

    body = cells[cell]
    found = []
    for device in body.get("devices", []):
        terminals = {terminal: named(device[terminal]) for terminal in "dgsb"}
        found.append((f"m.{path}.x{device['name'].lower()}.m{device['model'].lower()}", device["role"], terminals))
    for instance in body.get("instances", []):
        inner = {pin: named(net) for pin, net in instance["pins"].items()}
        found += flat_devices(cells, instance["cell"], f"{path}.{instance['name'].lower()}", inner)
    return found


@pytest.fixture(scope="module")
def top_code_op(tmp_path_factory):
    """Instance values at the top code at tt: {device path: {quantity: value}}."""
    sizing = json.loads(SIZING.read_text())
    devices = flat_devices(sizing["cells"])
    corner = next(item for item in load_corners(LIMITS) if item.name == "tt")

    # Print each device's values after one op
    quantities = ("id", "gm", "gds", "cdd", "cgg", "cgdo", "cgso", "capbd")
    lines = ["* top code operating point for the second methods", *corner_header(corner, "sky130"),
             f".include {NETLIST}", *block_lines(sizing["vcm"]),
             f"vinp inp 0 dc {sizing['vcm']:g}", f"vinn inn 0 dc {sizing['vcm']:g}",
             ".control", "set num_threads=1"]
    lines += [f"alter v{bit} dc = {corner.vdd:g}" for bit in GAIN_BITS]
    lines += ["op", "let supply_a = -i(vsupply)", "print supply_a"]
    for path, _, _ in devices:
        lines.append("print " + " ".join(f"@{path}[{name}]" for name in quantities))
    lines += [".endc", ".end"]
    folder = tmp_path_factory.mktemp("top_code")
    deck = "\n".join(lines).replace("{vdd}", f"{corner.vdd:g}") + "\n"
    print(f"running op of {len(devices)} devices at code {TOP_CODE}, tt, in {folder}")
    output, _ = Launcher(find_ngspice(), spice_init("sky130")).run(folder, "op", deck)

    # Read every printed value back
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and (name.startswith("@") or name == "supply_a"):
            values[name] = float(value.split()[0])
    table = {path: {name: values[f"@{path}[{name}]"] for name in quantities} for path, _, _ in devices}
    assert len(table) == len(devices)
    return devices, table, values["supply_a"]


def test_supply_equals_the_sum_of_the_branches(top_code_op):
    print("ac supply current at code 31, tt, against the currents of the devices fed from vdd and the reference")
    devices, table, op_supply = top_code_op
    branches = sum(abs(table[path]["id"]) for path, _, nets in devices if nets["s"] == "vdd" or nets["d"] == "vdd")
    branches += 10e-6
    bench = read_supply(ac_folder("tt") / SUPPLY_FILE)[TOP_CODE]
    print(f"bench {bench * 1e3:.4f} mA, branches {branches * 1e3:.4f} mA, op {op_supply * 1e3:.4f} mA")
    assert bench == pytest.approx(branches, rel=SUPPLY_TOLERANCE)
    assert bench == pytest.approx(op_supply, rel=1e-4)


def test_top_bandwidth_against_gm_over_c(top_code_op):
    print("code-31 bandwidth at tt against the diode array's gm over the output capacitance")
    devices, table, _ = top_code_op

    # Conductance: the on diode slices of array 2 on outn, and every drain on outn
    conductance = sum(table[path]["gm"] for path, role, nets in devices
                      if role == "array" and nets["d"] == "outn" and nets["g"] == "g2p" and table[path]["id"] > 1e-7)
    conductance += sum(table[path]["gds"] for path, _, nets in devices if nets["d"] == "outn")

    # Capacitance: half the load, drains on outn, gates on outn and on the diode line
    capacitance = 1e-12
    for path, _, nets in devices:
        quantity = table[path]
        if nets["d"] == "outn":
            capacitance += quantity["cdd"] + quantity["cgdo"] + quantity["capbd"]
        if nets["g"] == "outn" or nets["g"] == "g2p":
            capacitance += quantity["cgg"] + quantity["cgdo"] + quantity["cgso"]
    hand = conductance / (2 * math.pi * capacitance)
    frequencies, gains = read_sweeps(ac_folder("tt") / GAIN_FILE)[TOP_CODE]
    bench = bandwidth_hz(frequencies, gains)
    print(f"gm {conductance * 1e6:.1f} uS, C {capacitance * 1e12:.3f} pF, hand {hand / 1e6:.2f} MHz, bench {bench / 1e6:.2f} MHz")
    assert bench == pytest.approx(hand, rel=BANDWIDTH_TOLERANCE)
