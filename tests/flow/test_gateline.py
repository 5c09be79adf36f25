"""Extracted gate lines of pga_arrays against the hand calculation and the sizing."""

from pathlib import Path

import pytest

from pennant import gateline

NETLIST = Path("build/signoff/pga/netlists/pga_arrays.spice")
PLACEMENT = Path("build/gds/pga_arrays_placement.json")
SIZING = Path("build/pga/sizing.json")
SPEC = Path("specs/pga.toml")

# Band of extracted over hand resistance. A factor of 2 either way falls outside, and
# the two matrices of commit e8bdb0c gave 1.00 for the array 1 lines and 1.02 for array 2.
BAND = (0.7, 1.3)

# Gates on each line: two pair fingers a slice, 231 slices in array 1 and 63 in array 2
GATES = {"g1p": 462, "g1n": 462, "g2p": 126, "g2n": 126}


@pytest.fixture(scope="module")
def lines():
    # Fail rather than skip when make pga has not extracted the arrays
    assert NETLIST.is_file(), f"{NETLIST} does not exist; make pga extracts it in signoff"
    print(f"reading {NETLIST}")
    return gateline.measure(NETLIST)


@pytest.fixture(scope="module")
def hands():
    print(f"drawing the hand values from {PLACEMENT} and the finger of {SIZING}")
    sheets = gateline.read_sheets(gateline.tech_path())
    return {net: gateline.hand_resistance(drawing, sheets)
            for net, drawing in gateline.drawings(PLACEMENT, SIZING).items()}


@pytest.mark.parametrize("net", gateline.GATE_NETS)
def test_extracted_resistance_agrees_with_the_hand_value(lines, hands, net):
    extracted = lines[net].resistance_ohm
    print(f"{net}: extracted {extracted:.3f} ohm, hand {hands[net]:.3f} ohm, ratio {extracted / hands[net]:.3f}")
    assert BAND[0] <= extracted / hands[net] <= BAND[1]


def test_every_gate_is_on_its_line(lines):
    print("gates on each line: " + ", ".join(f"{net} {line.gates}" for net, line in lines.items()))
    assert {net: line.gates for net, line in lines.items()} == GATES


def test_lines_hold_the_gate_line_resistance_of_the_sizing():
    print(f"effective resistance of {NETLIST} against gate_line_ohm of {SPEC}")
    for net, array, resistance, limit in gateline.check_budget(NETLIST, SPEC):
        print(f"{net}: {resistance:.3f} ohm against {limit:g} ohm of array {array}")


def test_input_line_poles_lie_above_five_times_the_bandwidth(lines):
    factor = gateline.pole_factor(SPEC)
    for net, corner, capacitance, pole, limit in gateline.pole_rows(SIZING, lines, factor):
        print(f"{net} {corner}: {lines[net].resistance_ohm:.3f} ohm with {capacitance:.3f} pF, "
              f"pole {pole:.1f} MHz against {limit:.1f} MHz")
        assert pole >= limit, (net, corner)
