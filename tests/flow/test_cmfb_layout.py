"""Extracted CMFB and bias cells of make pga."""

from pathlib import Path

import pytest

from pennant import extracted

NETLISTS = Path("build/signoff/pga/netlists")

# Outputs of the CMFB, each with its partner
OUTPUTS = {"outp": "outn", "outn": "outp"}

# Largest difference of the two outputs' wiring, as a share of the larger. Commit c731ffa
# gave 54.0 and 55.5 fF (2.7 %), and the same track order on every load row gave 8.4 %.
OUTPUT_BALANCE = 0.05

# Drawn gates of each cell with its dummies, as the extraction keeps them
GATES = {"pga_cmfb": 166, "pga_bias": 28}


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


@pytest.mark.parametrize("cell", sorted(GATES))
def test_extraction_keeps_every_drawn_gate(cell):
    path = NETLISTS / f"{cell}.spice"
    assert path.is_file(), f"{path} does not exist; make pga extracts it in signoff"
    devices = [line for line in path.read_text().splitlines() if line[:1] in "xXmM"]
    print(f"{cell}: {len(devices)} devices in {path}")
    assert len(devices) == GATES[cell]
