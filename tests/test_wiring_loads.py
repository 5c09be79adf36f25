"""Load matrix wiring model tests."""

import argparse
import json
import math
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from pennant import layout_loads, placement, wiring, wiring_loads
from pennant.cells import load_cells
from pennant.kit import KitError
from pennant.layout_cell import read_geometry

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SIZING = CASES / "arrays_sizing.json"
COEFFICIENTS = REPOSITORY / "specs" / "wiring.toml"
OUTLINES = CASES / "wiring_load_outlines.tsv"
EXTRACTED = CASES / "wiring_loads_extracted.tsv"
CMFB_EXTRACTED = CASES / "wiring_cmfb_extracted.tsv"

# Load fingers (l, w) in um of the matrix drawn at commit f0f19ea and of the trials of make wiring-loads,
# by the name of their pair tables
SAMPLES = {"l3_w2p37": (3.0, 2.37), "l2_w2p37": (2.0, 2.37), "l2p5_w2p37": (2.5, 2.37), "l4_w2p37": (4.0, 2.37),
           "l3_w2p2": (3.0, 2.2), "l3_w2p5": (3.0, 2.5)}
DRAWN = "l3_w2p37"

# Largest difference of the model from the drawn matrix, and from every matrix of the fit
MODEL_TOLERANCE = 0.02
FIT_TOLERANCE = 0.05


def run_loads(argv):
    # Run the wiring loads subcommand alone, as the pennant command does
    parser = argparse.ArgumentParser()
    wiring.register(parser.add_subparsers(dest="command", required=True))
    args = parser.parse_args(["wiring", "loads"] + argv)
    return args.run(args)


def geometry_at(length, width):
    # Geometry that pennant layout would draw for the test sizing's load cell at another finger
    return wiring_loads.planned_geometry(load_cells(SIZING), 4, width, length)


def table_sample(name):
    # Sample of the committed pair tables of one finger
    length, width = SAMPLES[name]
    return wiring_loads.read_sample(CASES / f"wiring_loads_{name}_matrix.tsv", CASES / f"wiring_loads_{name}_slice.tsv",
                                    geometry_at(length, width))


@pytest.fixture(scope="module")
def kit_tech():
    path = wiring.tech_path()
    print(f"reading the kit's extract values from {path}")
    return wiring.read_tech(path)


@pytest.fixture(scope="module")
def samples():
    return [table_sample(name) for name in SAMPLES]


@pytest.fixture(scope="module")
def coefficients():
    return wiring_loads.load_coefficients(COEFFICIENTS)


# Device outline and slice frame

def test_outline_formula_gives_every_drawn_outline():
    rows = wiring_loads.read_outlines(OUTLINES)
    print(f"{len(rows)} drawn load outlines")
    assert len(rows) == len(wiring_loads.outline_variants())
    for (w, l), outline in rows:
        assert wiring_loads.load_outline(w, l) == outline, (w, l)


def test_outline_rounds_to_the_generator_grid():
    assert wiring_loads.load_outline(2.374, 3.001) == wiring_loads.load_outline(2.37, 3.0)
    with pytest.raises(KitError, match="cannot be drawn"):
        wiring_loads.load_outline(0.0, 3.0)


def test_outline_table_is_what_magic_draws(tmp_path):
    # Draw every variant, then hold the frame of each drawn device to the frame of the formula
    out = tmp_path / "outlines.tsv"
    folder = tmp_path / "devices"
    print(f"drawing the load outline variants with Magic into {folder}", flush=True)
    assert run_loads(["outlines", "--folder", str(folder), "--out", str(out)]) == 0
    assert wiring_loads.read_outlines(out) == wiring_loads.read_outlines(OUTLINES)
    drawn, refused = 0, 0
    for variant in wiring_loads.outline_variants():
        layout = db.Layout()
        layout.dbu = 0.001
        device = read_geometry(layout, folder / f"{variant.name}.gds", variant.name)
        try:
            expected = layout_loads.plan_frame(layout, device)
        except KitError as error:
            with pytest.raises(KitError, match="track levels"):
                wiring_loads.load_frame(variant.w, variant.l)
            print(f"{variant.name}: {error}")
            refused += 1
            continue
        assert wiring_loads.load_frame(variant.w, variant.l) == expected, variant.name
        drawn += 1
    print(f"{drawn} frames of drawn devices equal those of the formula, and both refuse {refused} narrow fingers")
    assert (drawn, refused) == (37, 14)


@pytest.mark.parametrize("width,passes", [(0.94, True), (0.93, False)])
def test_frame_needs_two_track_levels_over_the_drains(width, passes):
    # Take the narrowest finger whose drains span the drain contacts' two levels, and one grid step less
    print(f"load finger w = {width} um at l = 3 um")
    if passes:
        assert wiring_loads.load_frame(width, 3.0).levels["drain"] == layout_loads.FIRST_LEVEL + 600
    else:
        with pytest.raises(KitError, match="span 1 track levels"):
            wiring_loads.load_frame(width, 3.0)


def test_drawn_slice_of_the_test_sizing():
    frame = wiring_loads.load_frame(2.37, 3.0)
    print(f"slice {frame.width} x {frame.height} nm")
    assert (frame.width, frame.height) == (14210, 3700)


# Geometry

def test_planned_geometry_is_that_of_the_layout():
    cells = load_cells(SIZING)
    frame = wiring_loads.load_frame(2.37, 3.0)
    matrix, _ = layout_loads.place_loads(cells, 4, frame)
    assert wiring_loads.plan_placement(cells, 4, frame) == matrix
    geometry = wiring_loads.sizing_geometry(SIZING)
    print(f"{geometry.columns} x {geometry.rows} sites, {geometry.active} slices")
    assert (geometry.columns, geometry.rows, geometry.active) == (11, 35, 294)
    assert all(len(geometry.row_lines(row)) <= layout_loads.ROW_GATE_NETS for row in geometry.interior_rows)


def test_terms_count_the_drawn_matrix():
    geometry = geometry_at(3.0, 2.37)
    for output, first in (("outp", 131), ("outn", 163)):
        terms = wiring_loads.output_terms(geometry, output)
        firsts = sum(counts.get("site_gate_first_ff", 0) for counts in terms.values())
        seconds = sum(counts.get("site_gate_second_ff", 0) for counts in terms.values())
        crossings = sum(counts.get("crossing_ff", 0) for counts in terms.values())
        print(f"{output}: {firsts} first drains, {seconds} second drains, {crossings} crossings")
        assert (firsts, seconds, crossings) == (first, 294 - first, 441)
        assert terms[wiring_loads.SUPPLY]["column_ff_per_um"] == pytest.approx(9 * (33 * 3.7 + 2.7))
        assert terms[wiring_loads.SUPPLY]["bus_ff_per_um"] == pytest.approx(10 * 14.21 + 2.0)
        (run, separation), = terms[wiring_loads.PARTNER[output]]["sidewall_ff"]
        assert (run, separation) == (pytest.approx(9 * 33 * 3.7), pytest.approx(2 * 3.29 - 0.4))


def site_counts(terms):
    # Site terms of each net but the partner
    return {net: {name: count for name, count in counts.items() if name.startswith("site_")}
            for net, counts in terms.items() if net not in wiring_loads.OUTPUTS}


def test_outputs_change_places_with_the_swap():
    # Move every slice one column right, which turns each column's drains over
    geometry = geometry_at(3.0, 2.37)
    shifted = replace(geometry, columns=geometry.columns + 1, nets=tuple((None,) + row for row in geometry.nets))
    for output in wiring_loads.OUTPUTS:
        plain = site_counts(wiring_loads.output_terms(geometry, output))
        turned = site_counts(wiring_loads.output_terms(shifted, wiring_loads.PARTNER[output]))
        print(f"{output}: {plain[wiring_loads.SUPPLY]}, its partner one column on: {turned[wiring_loads.SUPPLY]}")
        assert plain == turned
        assert plain != site_counts(wiring_loads.output_terms(shifted, output))


def test_placement_with_a_half_site_fails():
    drawn = wiring_loads.plan_placement(load_cells(SIZING), 4, wiring_loads.load_frame(2.37, 3.0))
    sites = list(drawn.sites)
    index = next(index for index, site in enumerate(sites) if site.kind == "dummy")
    sites[index] = replace(sites[index], kind="half", array=1, group="f", name="XH")
    with pytest.raises(KitError, match="is a half"):
        wiring_loads.sites_geometry(replace(drawn, sites=sites), 3.0, 2.37)


@pytest.mark.parametrize("pitch_x,passes", [(14.21, True), (14.211, False)])
def test_drawn_placement_must_sit_on_the_formula_pitch(tmp_path, pitch_x, passes):
    drawn = wiring_loads.plan_placement(load_cells(SIZING), 4, wiring_loads.load_frame(2.37, 3.0))
    path = tmp_path / "placement.json"
    placement.write_placement(replace(drawn, pitch_x_um=pitch_x), path)
    print(f"load placement pitch {pitch_x} um against the 14.21 um slice")
    if passes:
        assert wiring_loads.drawn_geometry(path, SIZING) == geometry_at(3.0, 2.37)
    else:
        with pytest.raises(KitError, match="is not the 14.21 x 3.7 um slice"):
            wiring_loads.drawn_geometry(path, SIZING)


def test_sizing_without_a_load_cell_fails(tmp_path):
    data = json.loads(SIZING.read_text())
    del data["cells"]["pga_loads"]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    with pytest.raises(KitError, match="pga_loads|load cell"):
        wiring_loads.sizing_geometry(path)


# Sidewall of the facing columns

@pytest.mark.parametrize("separation,couples", [(8.0, True), (8.001, False)])
def test_facing_columns_couple_up_to_the_halo(coefficients, separation, couples):
    values = wiring_loads.at_finger(coefficients.values, 3.0, 2.37)
    found = wiring_loads.evaluate({"sidewall_ff": ((100.0, separation),)}, values)
    print(f"columns {separation} um apart over 100 um: {found:.4f} fF")
    assert (found > 0) == couples
    if couples:
        assert found == pytest.approx(0.074 * 100 / 8.4)


def test_long_fingers_leave_the_partner_to_the_column_ends(coefficients):
    # Put the columns 8.18 um apart at l = 4 um, past the 8 um halo
    geometry = geometry_at(4.0, 2.37)
    assert wiring_loads.column_separation(geometry) == pytest.approx(8.18)
    prediction = wiring_loads.predict(coefficients, geometry)
    print(f"outp to outn at l = 4 um: {prediction['outp']['partner_ff']:.2f} fF")
    assert 0 <= prediction["outp"]["partner_ff"] < 1


# Fit and prediction

def test_fit_of_the_committed_tables_gives_the_coefficient_file(samples, kit_tech, coefficients):
    print(f"fitting the pair tables of {', '.join(SAMPLES)} against {COEFFICIENTS.name}")
    values = wiring_loads.fit(samples, kit_tech)
    assert set(values) == set(coefficients.values)
    assert coefficients.fingers_um == tuple(SAMPLES.values())

    # Compare the terms at each fitted finger, since the tables' rounding moves the planes' bases a little
    for length, width in SAMPLES.values():
        fitted = wiring_loads.at_finger(values, length, width)
        for name, value in wiring_loads.at_finger(coefficients.values, length, width).items():
            assert fitted[name] == pytest.approx(value, rel=2e-3, abs=2e-4), (name, length, width)


@pytest.mark.parametrize("name", list(SAMPLES))
def test_model_reproduces_each_fitted_matrix(samples, coefficients, name):
    sample = next(sample for sample in samples if sample.name == name)
    rows = wiring_loads.fit_rows(sample.extraction, wiring_loads.predict(coefficients, sample.geometry))
    for output, ground, model_ground, partner, model_partner, half, model_half in rows:
        print(f"{name} {output}: ground {ground:.1f} / {model_ground:.1f} fF, partner {partner:.2f} / {model_partner:.2f} fF, "
              f"half {half:.1f} / {model_half:.1f} fF")
        assert model_ground == pytest.approx(ground, rel=FIT_TOLERANCE)
        assert model_half == pytest.approx(half, rel=FIT_TOLERANCE)
        assert model_partner == pytest.approx(partner, rel=FIT_TOLERANCE, abs=0.1)


def test_model_holds_the_committed_table_of_the_drawn_matrix(coefficients):
    extracted = wiring_loads.read_net_table(EXTRACTED)
    prediction = wiring_loads.predict(coefficients, geometry_at(*SAMPLES[DRAWN]))
    for output, (ground, partner, half) in extracted.items():
        parts = prediction[output]
        print(f"{output}: extracted {ground:.1f} + {partner:.2f} fF, half {half:.1f} fF; model {parts['ground_ff']:.1f} + "
              f"{parts['partner_ff']:.2f} fF, half {parts['half_ff']:.1f} fF")
        assert parts["ground_ff"] == pytest.approx(ground, rel=MODEL_TOLERANCE)
        assert parts["partner_ff"] == pytest.approx(partner, rel=MODEL_TOLERANCE)
        assert parts["half_ff"] == pytest.approx(half, rel=MODEL_TOLERANCE)


def test_net_table_is_the_sum_of_the_pair_table():
    extraction = wiring.read_pairs(CASES / f"wiring_loads_{DRAWN}_matrix.tsv", list(wiring_loads.OUTPUTS))
    for output, (ground, partner, half) in wiring_loads.read_net_table(EXTRACTED).items():
        assert extraction.ground(output) == pytest.approx(ground, abs=0.01)
        assert extraction.between(output, wiring_loads.PARTNER[output]) == pytest.approx(partner, abs=0.01)
        assert half == pytest.approx(ground + 2 * partner, abs=0.01)


def test_fit_of_one_finger_gives_flat_terms(samples, kit_tech):
    values = wiring_loads.fit(samples[:1], kit_tech)
    assert all(values[name + suffix] == 0 for name in wiring_loads.FITTED for suffix in wiring_loads.SLOPES)
    rows = wiring_loads.fit_rows(samples[0].extraction, wiring_loads.predict(values, samples[0].geometry))
    print("fit of the drawn matrix alone: " + ", ".join(f"{row[0]} {row[2]:.1f} / {row[1]:.1f} fF" for row in rows))

    # Hold the sum of both outputs, since each matrix term is one value for both
    assert sum(row[2] for row in rows) == pytest.approx(sum(row[1] for row in rows), rel=1e-9)
    assert all(row[4] == pytest.approx(row[3], rel=1e-9) for row in rows)


def test_fit_of_fingers_on_one_line_fails(samples, kit_tech):
    # Move the length and the width together, so that no slope can be told from the other
    moved = [replace(sample, geometry=replace(sample.geometry, width_um=sample.geometry.length_um))
             for sample in samples[:3]]
    with pytest.raises(KitError, match="cannot tell a length slope from a width slope"):
        wiring_loads.fit(moved, kit_tech)


def test_fit_takes_each_finger_once(samples, kit_tech):
    with pytest.raises(KitError, match="each sample once"):
        wiring_loads.fit([samples[0], samples[0]], kit_tech)
    with pytest.raises(KitError, match="at least one"):
        wiring_loads.fit([], kit_tech)


@pytest.mark.parametrize("value,passes", [(0.0, True), (-1e-9, False)])
def test_fit_takes_no_negative_site_term(samples, kit_tech, monkeypatch, value, passes):
    # Give the slice alone a gate term of the value on its first drain
    plain = wiring_loads.slice_values
    monkeypatch.setattr(wiring_loads, "slice_values", lambda extraction: dict(plain(extraction), site_gate_first_ff=value))
    if passes:
        assert wiring_loads.fit(samples[:1], kit_tech)["site_gate_first_ff"] == value
    else:
        with pytest.raises(KitError, match="negative coefficients at l3_w2p37: site_gate_first_ff"):
            wiring_loads.fit(samples[:1], kit_tech)


def test_matrix_without_slices_fails(samples, kit_tech):
    empty = replace(samples[0].geometry, nets=tuple((None,) * samples[0].geometry.columns for _ in samples[0].geometry.nets))
    with pytest.raises(KitError, match="cannot determine crossing_ff"):
        wiring_loads.fit([replace(samples[0], geometry=empty)], kit_tech)


def test_far_finger_with_negative_terms_fails(coefficients):
    # Take the gate site term of the first drain below zero, far under the fitted fingers
    geometry = replace(geometry_at(3.0, 2.37), length_um=0.5, width_um=0.1)
    with pytest.raises(KitError, match="negative terms \\(site_gate_first_ff"):
        wiring_loads.predict(coefficients, geometry)


@pytest.mark.parametrize("offset,passes", [(0.0, True), (-1e-6, False)])
def test_partner_part_may_not_fall_under_zero(coefficients, offset, passes):
    # Leave the outputs only their column ends at l = 4 um, past the sidewall's halo, and set those to the offset
    values = dict(coefficients.values, pair_end_ff=offset, pair_end_ff_per_length=0.0, pair_end_ff_per_width=0.0)
    geometry = geometry_at(4.0, 2.37)
    if passes:
        assert wiring_loads.predict(values, geometry)["outp"]["partner_ff"] == 0.0
    else:
        with pytest.raises(KitError, match="outp to outn -0.00 fF"):
            wiring_loads.predict(values, geometry)


@pytest.mark.parametrize("margin,passes", [(1e-6, True), (-1e-6, False)])
def test_ground_part_must_stay_positive(coefficients, margin, passes):
    # Take the column term down until the smaller ground part of the two lies the margin over zero
    geometry = geometry_at(3.0, 2.37)
    values = dict(coefficients.values, column_ff_per_um=0.0, column_ff_per_um_per_length=0.0, column_ff_per_um_per_width=0.0)
    run = wiring_loads.output_terms(geometry, "outp")[wiring_loads.SUPPLY]["column_ff_per_um"]
    least = min(parts["ground_ff"] for parts in wiring_loads.predict(values, geometry).values())
    values["column_ff_per_um"] = (margin - least) / run
    print(f"column term {values['column_ff_per_um']:.6f} fF/um over {run:.1f} um")
    if passes:
        found = wiring_loads.predict(values, geometry)
        assert min(parts["ground_ff"] for parts in found.values()) == pytest.approx(margin, abs=1e-9)
    else:
        with pytest.raises(KitError, match="ground part"):
            wiring_loads.predict(values, geometry)


@pytest.mark.parametrize("larger", ["outp", "outn"])
def test_half_output_takes_the_larger_output_in_both_orders(larger):
    nets = {output: {"half_ff": 500.0 if output == larger else 480.0} for output in wiring_loads.OUTPUTS}
    assert wiring_loads.half_output(nets) == 500.0


def test_half_output_without_an_output_fails():
    with pytest.raises(KitError, match="no output outn"):
        wiring_loads.half_output({"outp": {"half_ff": 1.0}})


def test_predict_prints_both_outputs_and_the_cmfb(capsys):
    assert run_loads(["predict", "--coefficients", str(COEFFICIENTS), "--sizing", str(SIZING),
                      "--netlist", str(CASES / f"wiring_loads_{DRAWN}_matrix.tsv")]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines[-5:]))
    assert [line.split()[0] for line in lines[-5:-1]] == ["outp", "outn", "cmfb", "cmfb"]
    assert lines[-1].startswith("half circuit: output")


# CMFB

def test_cmfb_figures_are_the_committed_extraction(coefficients):
    extracted = wiring_loads.read_net_table(CMFB_EXTRACTED)
    found = wiring_loads.cmfb_prediction(coefficients)
    for output, (ground, partner, half) in extracted.items():
        print(f"CMFB {output}: {ground:.2f} + {partner:.2f} fF extracted, {found[output]['ground_ff']:.2f} + "
              f"{found[output]['partner_ff']:.2f} fF in the file")
        assert found[output]["ground_ff"] == pytest.approx(ground, abs=1e-3)
        assert found[output]["partner_ff"] == pytest.approx(partner, abs=1e-3)
        assert found[output]["half_ff"] == pytest.approx(half, abs=3e-3)


def test_output_wiring_adds_the_cmfb_to_the_larger_output(coefficients):
    geometry = geometry_at(3.0, 2.37)
    matrix, cmfb = wiring_loads.predict(coefficients, geometry), wiring_loads.cmfb_prediction(coefficients)
    total = wiring_loads.output_wiring(coefficients, geometry)
    print(f"load matrix and CMFB: {total:.1f} fF")
    assert total == pytest.approx(max(matrix[output]["half_ff"] + cmfb[output]["half_ff"] for output in wiring_loads.OUTPUTS))


# Coefficient file

def edited(tmp_path, old, new):
    # Copy the committed file with one line changed
    text = COEFFICIENTS.read_text()
    assert old in text, old
    path = tmp_path / "wiring.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def coefficient_line(name):
    # First line of the load block that sets name
    _, block = wiring_loads.split_block(COEFFICIENTS.read_text())
    return next(line for line in block.splitlines() if line.startswith(f"{name} = "))


def test_missing_coefficient_file_fails(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        wiring_loads.load_coefficients(tmp_path / "absent.toml")


def test_file_without_the_load_block_fails(tmp_path):
    path = tmp_path / "wiring.toml"
    path.write_text(wiring_loads.split_block(COEFFICIENTS.read_text())[0])
    with pytest.raises(KitError, match="no \\[loads\\] table"):
        wiring_loads.load_coefficients(path)
    assert wiring.load_coefficients(path).values == wiring.load_coefficients(COEFFICIENTS).values


@pytest.mark.parametrize("name", ["crossing_ff", "site_gate_first_ff_per_width", "outp_ground_ff"])
def test_missing_coefficient_fails(tmp_path, name):
    line = coefficient_line(name)
    with pytest.raises(KitError, match=f"has no {name}"):
        wiring_loads.load_coefficients(edited(tmp_path, line + "\n", ""))


@pytest.mark.parametrize("value", ['"0.14"', "nan", "true"])
def test_garbled_coefficient_fails(tmp_path, value):
    line = coefficient_line("crossing_ff")
    with pytest.raises(KitError, match="is not a number"):
        wiring_loads.load_coefficients(edited(tmp_path, line, f"crossing_ff = {value}"))


@pytest.mark.parametrize("name,value,message", [("bus_ff_per_um", "0", "must be positive"),
                                                ("pair_ff", "-3.5", "is not a positive number")])
def test_unphysical_fixed_figure_fails(tmp_path, name, value, message):
    line = coefficient_line(name)
    with pytest.raises(KitError, match=message):
        wiring_loads.load_coefficients(edited(tmp_path, line, f"{name} = {value}"))


def test_unknown_coefficient_fails(tmp_path):
    line = coefficient_line("crossing_ff")
    with pytest.raises(KitError, match="unknown key crossing_fF"):
        wiring_loads.load_coefficients(edited(tmp_path, line, line + "\ncrossing_fF = 0.1"))


def test_garbled_fingers_fail(tmp_path):
    line = coefficient_line("fingers_um")
    with pytest.raises(KitError, match="fingers_um"):
        wiring_loads.load_coefficients(edited(tmp_path, line, "fingers_um = [[3, 0]]"))


def test_garbled_build_commit_fails(tmp_path):
    line = coefficient_line("build_commit")
    with pytest.raises(KitError, match="build_commit"):
        wiring_loads.load_coefficients(edited(tmp_path, line, 'build_commit = "HEAD"'))


def test_block_takes_the_place_of_the_old_one(tmp_path, coefficients):
    arrays, block = wiring_loads.split_block(COEFFICIENTS.read_text())
    path = tmp_path / "wiring.toml"
    path.write_text(arrays + block.replace(coefficient_line("crossing_ff"), "crossing_ff = 0.5"))
    wiring_loads.write_block(path, block)
    assert path.read_text() == COEFFICIENTS.read_text()
    path.write_text(arrays)
    wiring_loads.write_block(path, block)
    assert wiring_loads.load_coefficients(path) == coefficients


def test_two_load_blocks_fail(tmp_path):
    text = COEFFICIENTS.read_text()
    with pytest.raises(KitError, match="2 load matrix blocks"):
        wiring_loads.split_block(text + "\n" + wiring_loads.split_block(text)[1])


def test_block_needs_the_arrays_part(tmp_path):
    with pytest.raises(KitError, match="writes its arrays part first"):
        wiring_loads.write_block(tmp_path / "absent.toml", "")


def test_arrays_fit_keeps_the_load_block(tmp_path, monkeypatch):
    # Stand the single matrix's committed tables in for the drawn arrays and their trials
    from test_wiring import table_sample as arrays_sample
    names = iter(["l1p0", "l0p5"])
    monkeypatch.setattr(wiring, "drawn_sample", lambda *args: arrays_sample("l2p5"))
    monkeypatch.setattr(wiring, "trial_sample", lambda folder: arrays_sample(next(names)))
    out = tmp_path / "wiring.toml"
    out.write_text(COEFFICIENTS.read_text())
    parser = argparse.ArgumentParser()
    wiring.register(parser.add_subparsers(dest="command", required=True))
    args = parser.parse_args(["wiring", "fit", "--trial", "a", "--trial", "b", "--commit", "89f1e7f", "--out", str(out)])
    assert args.run(args) == 0
    arrays, block = wiring_loads.split_block(out.read_text())
    print(arrays.splitlines()[0])
    assert "fitted to the build of commit 89f1e7f" in arrays.splitlines()[0]
    assert block == wiring_loads.split_block(COEFFICIENTS.read_text())[1]


# Tables

def test_garbled_outline_table_fails(tmp_path):
    path = tmp_path / "outlines.tsv"
    lines = OUTLINES.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1].replace("\t", "\tx", 1)]) + "\n")
    with pytest.raises(KitError, match="is garbled"):
        wiring_loads.read_outlines(path)
    with pytest.raises(KitError, match="does not exist"):
        wiring_loads.read_outlines(tmp_path / "absent.tsv")


@pytest.mark.parametrize("edit,message", [(lambda text: text.replace("outn\t", "outm\t"), "is not an output"),
                                          (lambda text: text.replace("half_ff", "total_ff"), "no header line"),
                                          (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "no row of outn")])
def test_garbled_net_table_fails(tmp_path, edit, message):
    path = tmp_path / "extracted.tsv"
    path.write_text(edit(EXTRACTED.read_text()))
    with pytest.raises(KitError, match=message):
        wiring_loads.read_net_table(path)


def test_missing_net_table_fails(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        wiring_loads.read_net_table(tmp_path / "absent.tsv")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        wiring_loads.read_sample(tmp_path / "absent.spice", CASES / f"wiring_loads_{DRAWN}_slice.tsv", geometry_at(3.0, 2.37))


# Drawn views

def test_config_extracts_every_cell_with_capacitance(tmp_path):
    layouts = {"pga_loads": "a/pga_loads.gds", "pga_load_slice": "b/pga_load_slice.gds"}
    schematics = {"pga_loads": "a/pga_loads.spice", "pga_load_slice": "b/pga_load_slice.spice"}
    text = wiring_loads.write_folder_config(tmp_path, layouts, schematics).read_text()
    print(text.splitlines()[0])
    assert text.count('parasitics = "c"') == 2 and 'include = "signoff/pga.limits.toml"' in text
    assert 'layout = "b/pga_load_slice.gds"' in text and 'schematic = "a/pga_loads.spice"' in text


def test_trial_draws_the_load_matrix_at_another_finger(tmp_path):
    folder = tmp_path / "l2_w2p37"
    print(f"drawing the load trial at l = 2 um into {folder}", flush=True)
    assert run_loads(["trial", "--length", "2.0", "--width", "2.37", "--sizing", str(SIZING), "--out", str(folder)]) == 0
    for name in ("netlist/pga_loads.spice", "netlist/pga_load_slice.spice", "gds/pga_loads.gds", "gds/pga_load_slice.gds"):
        assert (folder / name).is_file(), name
    geometry = wiring_loads.drawn_geometry(folder / wiring_loads.FOLDER_PLACEMENT, folder / wiring_loads.FOLDER_SIZING)
    print(f"trial matrix {geometry.columns} x {geometry.rows} on a {geometry.pitch_x_um} x {geometry.pitch_y_um} um pitch")
    assert geometry == geometry_at(2.0, 2.37)
    assert 'layout = "' + str(folder / "gds" / "pga_load_slice.gds") + '"' in (folder / "pga_c.toml").read_text()


def test_trial_at_no_length_fails(tmp_path):
    with pytest.raises(KitError, match="must be positive"):
        run_loads(["trial", "--length", "0", "--sizing", str(SIZING), "--out", str(tmp_path / "trial")])


def test_predicted_lengths_are_finite(coefficients):
    for length in (2.0, 2.5, 3.0, 4.0):
        parts = wiring_loads.predict(coefficients, geometry_at(length, 2.37))
        assert all(math.isfinite(parts[output][key]) and parts[output][key] > 0
                   for output in wiring_loads.OUTPUTS for key in ("ground_ff", "half_ff"))


# Sizing

def sizing_choice(load_width, load_length):
    # The test sizing's finger and law with a load of the given width a slice side
    from pennant import pga
    law = pga.Law(bits=4, k=6, fingers=(22, 6), codes=32)
    return pga.Choice(law=law, length=0.8, gm_id=17.0, width=1.02, tail_gm_id=11.0, tail_width=0.51, scale=1.0, vcm=1.213,
                      load_length=load_length, load_width=load_width, nominal_vdd=1.8)


def test_choice_wiring_is_the_planned_matrix_with_the_cmfb(coefficients):
    found = wiring_loads.choice_wiring(coefficients, sizing_choice(4.74, 3.0))
    print(f"load matrix and CMFB at the committed load: {found:.1f} fF")
    assert found == pytest.approx(wiring_loads.output_wiring(coefficients, geometry_at(3.0, 2.37)))


@pytest.mark.parametrize("load_width,passes", [(5.0, True), (5.01, False)])
def test_choice_wiring_needs_two_fingers_a_side(coefficients, load_width, passes):
    # Take the widest load of two fingers a side, and one whose three fingers no slice can hold
    choice = sizing_choice(load_width, 3.0)
    if passes:
        assert wiring_loads.choice_wiring(coefficients, choice) > 0
    else:
        with pytest.raises(KitError, match="not a whole number of slices"):
            wiring_loads.choice_wiring(coefficients, choice)


def test_sizing_adds_the_loads_only_when_asked(coefficients):
    from pennant import pga
    design = pga.load_pga_design(REPOSITORY / "specs" / "pga.toml")
    choice = sizing_choice(4.74, 3.0)
    plain = pga.wiring_of(choice, design)
    design["loads_wiring"] = coefficients
    loaded = pga.wiring_of(choice, design)
    print(f"output wiring {plain['output_ff']:.1f} fF, with the loads {loaded['output_ff']:.1f} fF")
    assert "loads_output_ff" not in plain
    assert loaded["arrays_output_ff"] == plain["output_ff"]
    assert loaded["output_ff"] == pytest.approx(plain["output_ff"] + wiring_loads.choice_wiring(coefficients, choice))


def test_effect_of_a_sizing_without_a_choice_fails(tmp_path):
    path = tmp_path / "sizing.json"
    data = json.loads(SIZING.read_text())
    data.pop("choice", None)
    path.write_text(json.dumps(data))
    with pytest.raises(KitError, match="no readable choice"):
        run_loads(["effect", "--sizing", str(path)])
