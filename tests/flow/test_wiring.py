"""Wiring model against the matrix that sign-off extracted."""

from pathlib import Path

import pytest

from pennant import wiring

NETLIST = Path("build/signoff/pga/netlists/pga_arrays.spice")
C_NETLIST = Path("build/extracted_c/netlists/pga_arrays.spice")
SLICE_NETLIST = Path("build/signoff/pga/netlists/pga_slice.spice")
PLACEMENT = Path("build/gds/pga_arrays_placement.json")
SIZING = Path("build/pga/sizing.json")
COEFFICIENTS = Path("specs/wiring.toml")
C_TABLE = Path("tests/cases/wiring_extracted.tsv")

# Largest difference of the model from the drawn extraction, the plan's refit mark, since the
# drawn finger may differ from the fitted one (the unit tests hold the fit itself within 10 %),
# and of the capacitors of the extraction with resistance from those of the one with capacitance alone
MODEL_TOLERANCE = 0.15
VIEW_TOLERANCE = 0.03


@pytest.fixture(scope="module")
def sample():
    # Fail rather than skip when make pga has not extracted the arrays
    for path in (NETLIST, SLICE_NETLIST, PLACEMENT, SIZING):
        assert path.is_file(), f"{path} does not exist; make pga builds it"
    print(f"reading the capacitors of {NETLIST}")
    return wiring.drawn_sample("signoff", NETLIST, SLICE_NETLIST, PLACEMENT, SIZING)


def test_capacitors_with_resistance_sum_to_the_extraction_with_capacitance_alone(sample):
    # Compare with the same layout extracted with capacitance alone by make extract-c
    assert C_NETLIST.is_file(), f"{C_NETLIST} does not exist; make extract-c builds it"
    alone = wiring.read_extraction(C_NETLIST, wiring.arrays_nets())
    for net in wiring.arrays_nets():
        print(f"{net}: with resistance {sample.extraction.ground(net):.2f} + {sample.extraction.partner(net):.2f} fF, "
              f"capacitance alone {alone.ground(net):.2f} + {alone.partner(net):.2f} fF")
        assert sample.extraction.ground(net) == pytest.approx(alone.ground(net), rel=VIEW_TOLERANCE), net
        assert sample.extraction.partner(net) == pytest.approx(alone.partner(net), rel=VIEW_TOLERANCE, abs=1e-9), net


def test_model_gives_every_port_net_of_the_extracted_matrix(sample):
    coefficients = wiring.load_coefficients(COEFFICIENTS)
    prediction = wiring.predict(coefficients, sample.geometry)
    for net, ground, model_ground, partner, model_partner, half, model_half in wiring.fit_rows(sample.extraction, prediction):
        print(f"{net}: ground {ground:.1f} fF, model {model_ground:.1f} fF; partner {partner:.1f} fF, "
              f"model {model_partner:.1f} fF")
        assert model_ground == pytest.approx(ground, rel=MODEL_TOLERANCE), net
        assert model_partner == pytest.approx(partner, rel=MODEL_TOLERANCE, abs=1e-9), net
        assert model_half == pytest.approx(half, rel=MODEL_TOLERANCE), net


def test_geometry_rule_gives_the_drawn_placement(sample):
    geometry = wiring.sizing_geometry(SIZING, 1)
    (matrix,) = geometry.matrices
    print(f"drawn {sample.geometry.matrices[0].columns} x {sample.geometry.matrices[0].rows} sites, "
          f"rule {matrix.columns} x {matrix.rows}")
    assert geometry == sample.geometry
