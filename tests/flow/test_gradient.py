"""Threshold shift of one array in ngspice against the hand value of pennant gradient."""

import time
from pathlib import Path

import pytest

from pennant import gradient

SIZING = Path("build/pga/sizing.json")
TABLES = Path("build/gmid")
SCHEMATIC = Path("netlist/pga.spice")
OUT = Path("build/gradient/flow")

# The shift of the simulation, on array 1, and the form of the shifted netlist. The
# slices form (a copy of pga_slice with a source at each device gate) took 85 s at tt
# on one thread beside the 22 s of the reference; the lines form (seven sources on the
# array's nets) gave the same gains within 2e-5 dB in 25 s.
ARRAY = 1
SHIFT_V = 0.001
FORM = "slices"
JOBS = 2


@pytest.fixture(scope="module")
def runs():
    # Fail rather than skip when make pga has not built the sizing and the tables
    assert SIZING.is_file(), f"{SIZING} does not exist; make size writes it"
    sizing = gradient.read_sizing(SIZING)
    exponent, gm_id = gradient.sizing_exponent(sizing, TABLES)
    hand = gradient.sizing_hand(sizing, exponent, ARRAY, SHIFT_V, gm_id)
    start = time.monotonic()
    simulated = gradient.simulate(SCHEMATIC, OUT, ARRAY, SHIFT_V, jobs=JOBS, expected=sizing.slices[ARRAY], form=FORM)
    print(f"reference {simulated.reference.seconds:.0f} s, shifted {simulated.shifted.seconds:.0f} s, "
          f"{time.monotonic() - start:.0f} s in all with {JOBS} at once")
    on_reference = gradient.hand_shift(simulated.reference.gains, sizing.k, sizing.bits, sizing.beta, sizing.share,
                                       ARRAY, SHIFT_V, sizing.tail_gm_id, exponent)
    return hand, on_reference, simulated


def test_series_gate_source_is_the_model_threshold_shift(tmp_path):
    currents = gradient.delvto_check(tmp_path)
    changes = {name: current / currents["plain"] - 1 for name, current in currents.items()}
    print(", ".join(f"{name} {100 * change:+.4f} %" for name, change in changes.items()))
    print("delvto on the X line " + ("is dropped" if changes["line"] == 0 else "reaches the model"))
    assert changes["inner"] < -0.005
    assert changes["source"] == pytest.approx(changes["inner"], rel=0.01)


@pytest.mark.parametrize("figure", ["beta change (%)", "MSB step change (dB)", "gain_error_db change (dB)"])
def test_simulation_agrees_with_the_hand_value(runs, figure):
    hand, on_reference, simulated = runs
    rows = {row[0]: row[1:] for row in gradient.comparison_rows(hand, on_reference, simulated)}
    value, _, sim = rows[figure]
    print(f"{figure}: hand {value:+.4f}, simulated {sim:+.4f}, ratio {sim / value:.3f}")
    assert gradient.agrees(sim, value)


def test_every_code_moves_in_the_sense_of_the_hand_value(runs):
    hand, _, simulated = runs
    for code, (sim, value) in enumerate(zip(simulated.gain_changes, hand.gain_changes)):
        assert sim * value > 0, code
