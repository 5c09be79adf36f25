"""Extracted CMFB and bias cells of make pga."""

from pathlib import Path

import pytest

from pennant import extracted, layout_analog
from pennant.cells import load_cells

NETLISTS = Path("build/signoff/pga/netlists")

# Outputs of the CMFB, each with its partner
OUTPUTS = {"outp": "outn", "outn": "outp"}

# Largest difference of the two outputs' wiring, as a share of the larger. Commit c731ffa
# gave 54.0 and 55.5 fF (2.7 %), and the same track order on every load row gave 8.4 %.
OUTPUT_BALANCE = 0.05

SIZING = Path("build/pga/sizing.json")

# Rows of each cell, each with a dummy gate at both ends
ROWS = {"pga_cmfb": 1 + layout_analog.CMFB_TAIL_ROWS + layout_analog.CMFB_LOAD_ROWS,
        "pga_bias": 1 + layout_analog.BIAS_DIODE_ROWS}


@pytest.fixture(scope="module")
def caps():
    # Fail rather than skip when make pga has not extracted the CMFB
    path = NETLISTS / "pga_cmfb.spice"
    assert path.is_file(), f"{path} does not exist; make pga extracts it in signoff"
    print(f"reading {path}")
    return extracted.wiring_caps(path, OUTPUTS)


def test_outputs_carry_matched_wiring(caps):
    totals = {net: sum(parts) for net, parts in caps.items()}
    print(f"wiring on the CMFB outputs in fF: {totals}")
    assert abs(totals["outp"] - totals["outn"]) <= OUTPUT_BALANCE * max(totals.values())


@pytest.mark.parametrize("cell", sorted(ROWS))
def test_extraction_keeps_every_drawn_gate(cell):
    path = NETLISTS / f"{cell}.spice"
    assert path.is_file(), f"{path} does not exist; make pga extracts it in signoff"
    devices = [line for line in path.read_text().splitlines() if line[:1] in "xXmM"]
    fingers = sum(device["nf"] for device in load_cells(SIZING)[cell]["devices"])
    print(f"{cell}: {len(devices)} devices in {path}, {fingers} fingers and {2 * ROWS[cell]} dummies drawn")
    assert len(devices) == fingers + 2 * ROWS[cell]
