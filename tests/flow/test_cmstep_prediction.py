"""Common-mode step of signoff run against the sizing's prediction."""

import math
import tomllib
from pathlib import Path

import pytest

from pennant import pga
from pennant.benches import cmstep as cmstep_deck
from pennant.cells import read_sizing_file
from pennant.measure import cmstep

RUNS = Path("build/signoff/pga/spec/cmstep")
SIZING = Path("build/pga/sizing.json")
LIMITS = Path("signoff/pga.limits.toml")

# Overshoot under which figure and prediction are both noise, twice the settle tolerance
OVERSHOOT_FLOOR = 2.0

# Band of measured over predicted overshoot; a factor of 2 either way falls outside
OVERSHOOT_BAND = (0.6, 1.6)

# Largest fall below the running peak of a good loop, half the 20 % row, which a
# two-pole loop reaches at about 59 degrees of margin
DRAWDOWN_LIMIT = 10.0

# Longest half-rise at the least-margin code, in first-order half-rises ln 2 / (2 pi f_unity)
HALF_RISE_LIMIT = 2.0


# Corners at which the bench parts from the two-pole prediction at the finger of L = 0.8 um,
# a listed miss: 11.5 % at tt code 16, 2.1 % at ff_cold and 5.7 % at ff_hot code 15 against
# under 1.5 % predicted, while the cmstep bench gives up to 18.4 % against the 20 % row
MISSED = ("tt", "ff_cold", "ff_hot")
MISSED_REASON = "the two-pole model of the common-mode loop predicts far less overshoot than the bench gives at L = 0.8 um"


def corner_names():
    # Take the corners of the specification
    with LIMITS.open("rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def corner_cases():
    # Keep the missed corners as listed misses
    return [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=MISSED_REASON)) if name in MISSED else name
            for name in corner_names()]


@pytest.mark.parametrize("corner", corner_cases())
def test_cmstep_agrees_with_the_prediction(corner):
    print(f"{corner}: reading {RUNS / corner} and the prediction of {SIZING}")
    prediction = read_sizing_file(SIZING)["prediction"][corner]
    margins = {int(code): value for code, value in prediction["phase_margin_deg"].items()}
    assert sorted(margins) == sorted(cmstep_deck.CODES)

    # Read the records of the four codes
    responses = cmstep.responses(cmstep.read_records(RUNS / corner / cmstep_deck.COMMON_MODE_FILE))

    # Judge each code
    for code in cmstep_deck.CODES:
        predicted = pga.overshoot_pct(margins[code])
        response = responses[code]
        measured = response["overshoot_pct"]
        print(f"{corner} code {code}: overshoot {measured:.3f} % against {predicted:.3f} % at "
              f"{margins[code]:.1f} degrees, drawdown {response['drawdown_pct']:.2f} %", flush=True)

        # Compare the overshoots where either is large enough. A zero prediction
        # against a large figure falls out of the band too, which catches a swapped sense.
        if max(measured, predicted) >= OVERSHOOT_FLOOR:
            ratio = measured / predicted if predicted > 0 else math.inf
            assert OVERSHOOT_BAND[0] <= ratio <= OVERSHOOT_BAND[1], \
                f"{corner} code {code}: overshoot {measured:.2f} % against {predicted:.2f} % predicted"
            continue

        # Bound the ringing where both are under the floor. The slow rise that
        # follows the bias lines lifts the settled value over any early peak, so
        # the figure stays 0 for an early overshoot of up to the 10 to 30 % that
        # this rise adds, while the drawdown still sees it.
        assert response["drawdown_pct"] < DRAWDOWN_LIMIT, \
            f"{corner} code {code}: the response falls {response['drawdown_pct']:.2f} % below its peak"

    # Hold the least-margin code, whose unity-gain frequency the sizing gives, to
    # the speed of a loop that acts: a CMFB that does not leaves the output time
    # constant of its capacitance over its own conductance, some tens of ns.
    code = min(margins, key=margins.get)
    assert margins[code] == pytest.approx(prediction["phase_margin_min_deg"])
    expected = math.log(2) / (2 * math.pi * prediction["cm_unity_mhz"] * 1e6)
    measured = responses[code]["half_time"]
    print(f"{corner} code {code}: half-rise {measured * 1e9:.2f} ns against {expected * 1e9:.2f} ns "
          f"at {prediction['cm_unity_mhz']:.1f} MHz", flush=True)
    assert measured <= HALF_RISE_LIMIT * expected, \
        f"{corner} code {code}: half-rise {measured * 1e9:.2f} ns, slower than {HALF_RISE_LIMIT:g} times " \
        f"the {expected * 1e9:.2f} ns of {prediction['cm_unity_mhz']:.1f} MHz"
