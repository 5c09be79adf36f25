"""Mismatch rows at every corner."""

from pathlib import Path

import pytest

from pennant.kit import load_corners, load_limits
from pennant.measure.ac import measure

REPOSITORY = Path(__file__).resolve().parents[2]
RUNS = REPOSITORY / "build" / "signoff" / "pga" / "spec"
LIMITS = REPOSITORY / "signoff" / "pga.limits.toml"
CORNERS = [corner.name for corner in load_corners(LIMITS)]

# Rows that signoff judges on the mismatch samples at tt alone, so this check holds them at the corners
SAMPLED_ROWS = [row for row in load_limits(LIMITS)["spec"] if row.get("samples") and row["figure"].startswith("ac.")]


def test_sampled_rows_are_the_ones_of_the_plan():
    names = sorted(row["name"] for row in SAMPLED_ROWS)
    print(f"rows with samples on the ac bench: {', '.join(names)}")
    assert names == ["codes_monotonic", "gain_error"]


@pytest.mark.parametrize("corner", CORNERS)
def test_sampled_rows_hold_at_the_corner(corner):
    folder = RUNS / "ac" / corner
    if not folder.is_dir():
        pytest.fail(f"{folder} holds no ac run; run make pga first")
    figures = measure(folder)
    for row in SAMPLED_ROWS:
        value = figures[row["figure"].split(".", 1)[1]]
        print(f"{row['name']} at {corner}: {value:g} {row['unit']}")
        if "min" in row:
            assert value >= row["min"], f"{row['name']} at {corner} is {value:g}, under {row['min']}"
        if "max" in row:
            assert value <= row["max"], f"{row['name']} at {corner} is {value:g}, over {row['max']}"
