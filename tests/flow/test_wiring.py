"""Wiring model against the matrix that sign-off extracted."""

from dataclasses import replace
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

# Largest difference between the wiring of outp and outn, from the plan's mirrored outputs
OUTPUT_MATCH = 0.05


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
    geometry = wiring.sizing_geometry(SIZING, 2)
    drawn = [(matrix.columns, matrix.rows, matrix.swapped) for matrix in sample.geometry.matrices]
    rule = [(matrix.columns, matrix.rows, matrix.swapped) for matrix in geometry.matrices]
    print(f"drawn {drawn}, rule {rule}")

    # Allow the swapped count its share of the spare sites, which the rule cannot place
    for rule_matrix, drawn_matrix in zip(geometry.matrices, sample.geometry.matrices):
        spares = drawn_matrix.interior - drawn_matrix.active
        assert abs(rule_matrix.swapped - drawn_matrix.swapped) <= spares
    assert replace(geometry, matrices=sample.geometry.matrices) == sample.geometry
    assert [replace(matrix, swapped=0) for matrix in geometry.matrices] == \
        [replace(matrix, swapped=0) for matrix in sample.geometry.matrices]


def test_outputs_carry_the_same_wiring():
    # Read the extraction with capacitance alone, which sign-off takes
    assert C_NETLIST.is_file(), f"{C_NETLIST} does not exist; make extract-c builds it"
    alone = wiring.read_extraction(C_NETLIST, wiring.arrays_nets())
    outp, outn = alone.total("outp"), alone.total("outn")
    print(f"outp {outp:.1f} fF, outn {outn:.1f} fF, {100 * abs(outp - outn) / min(outp, outn):.2f} % apart")
    assert abs(outp - outn) <= OUTPUT_MATCH * min(outp, outn)
