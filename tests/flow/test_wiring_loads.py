"""Load matrix wiring model against the load matrix and the CMFB that sign-off extracted."""

from pathlib import Path

import pytest

from pennant import wiring, wiring_loads

NETLISTS = Path("build/signoff/pga/netlists")
PLACEMENT = Path("build/gds/pga_loads_placement.json")
SIZING = Path("build/pga/sizing.json")
COEFFICIENTS = Path("specs/wiring.toml")

# Largest difference of the model from the drawn extraction, the refit mark of the arrays' model,
# since the drawn finger may differ from the fitted ones (the unit tests hold the fit within 5 %)
MODEL_TOLERANCE = 0.15


def extraction(cell):
    # Fail rather than skip when make pga has not extracted the cell
    path = NETLISTS / f"{cell}.spice"
    assert path.is_file(), f"{path} does not exist; make pga extracts it in signoff"
    print(f"reading the capacitors of {path}")
    return wiring.read_extraction(path, list(wiring_loads.OUTPUTS))


@pytest.fixture(scope="module")
def coefficients():
    return wiring_loads.load_coefficients(COEFFICIENTS)


def test_planned_geometry_is_the_drawn_placement():
    for path in (PLACEMENT, SIZING):
        assert path.is_file(), f"{path} does not exist; make pga builds it"
    drawn = wiring_loads.drawn_geometry(PLACEMENT, SIZING)
    print(f"drawn {drawn.columns} x {drawn.rows} sites of {drawn.pitch_x_um} x {drawn.pitch_y_um} um")
    assert wiring_loads.sizing_geometry(SIZING) == drawn


def test_model_gives_both_outputs_of_the_extracted_load_matrix(coefficients):
    found = extraction("pga_loads")
    prediction = wiring_loads.predict(coefficients, wiring_loads.drawn_geometry(PLACEMENT, SIZING))
    for output, ground, model_ground, partner, model_partner, half, model_half in wiring_loads.fit_rows(found, prediction):
        print(f"{output}: ground {ground:.1f} / {model_ground:.1f} fF, partner {partner:.2f} / {model_partner:.2f} fF, "
              f"half {half:.1f} / {model_half:.1f} fF")
        assert model_ground == pytest.approx(ground, rel=MODEL_TOLERANCE)
        assert model_half == pytest.approx(half, rel=MODEL_TOLERANCE)


def test_cmfb_figures_hold_for_the_extracted_cmfb(coefficients):
    found = extraction("pga_cmfb")
    figures = wiring_loads.cmfb_prediction(coefficients)
    for output in wiring_loads.OUTPUTS:
        half = found.ground(output) + 2 * found.between(output, wiring_loads.PARTNER[output])
        print(f"CMFB {output}: extracted {half:.2f} fF, figure {figures[output]['half_ff']:.2f} fF")
        assert figures[output]["half_ff"] == pytest.approx(half, rel=MODEL_TOLERANCE)
