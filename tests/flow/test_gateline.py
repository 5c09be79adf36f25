"""Extracted gate lines of pga_arrays against the hand calculation."""

from pathlib import Path

import pytest

from pennant import gateline

NETLIST = Path("build/signoff/pga/netlists/pga_arrays.spice")
SIZING = Path("build/pga/sizing.json")
SPEC = Path("specs/pga.toml")

# Band of extracted over hand resistance. A factor of 2 either way falls outside,
# and the drawn lines gave 1.00 for g1p and 1.06 for g2p.
BAND = (0.7, 1.3)

# Gates on each line: two pair fingers a slice, 231 slices in array 1 and 63 in array 2
GATES = {"g1p": 462, "g1n": 462, "g2p": 126, "g2n": 126}


@pytest.fixture(scope="module")
def lines():
    # Fail rather than skip when make pga has not extracted the arrays
    assert NETLIST.is_file(), f"{NETLIST} does not exist; make pga extracts it in signoff"
    print(f"reading {NETLIST}")
    return gateline.measure(NETLIST)


@pytest.mark.parametrize("net", ["g1p", "g2p"])
def test_extracted_resistance_agrees_with_the_hand_value(lines, net):
    hand = gateline.hand_resistance(gateline.DRAWINGS[net], gateline.read_sheets(gateline.tech_path()))
    extracted = lines[net].resistance_ohm
    print(f"{net}: extracted {extracted:.3f} ohm, hand {hand:.3f} ohm, ratio {extracted / hand:.2f}")
    assert BAND[0] <= extracted / hand <= BAND[1]


def test_every_gate_is_on_its_line(lines):
    print("gates on each line: " + ", ".join(f"{net} {line.gates}" for net, line in lines.items()))
    assert {net: line.gates for net, line in lines.items()} == GATES


def test_input_line_pole_lies_above_five_times_the_bandwidth(lines):
    resistance = lines[gateline.POLE_NET].resistance_ohm
    factor = gateline.pole_factor(SPEC)
    for corner, capacitance, pole, limit in gateline.pole_rows(SIZING, resistance, factor):
        print(f"{corner}: {resistance:.3f} ohm with {capacitance:.3f} pF, pole {pole:.1f} MHz against {limit:.1f} MHz")
        assert pole >= limit, corner
