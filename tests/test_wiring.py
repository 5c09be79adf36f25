"""Wiring model tests."""

import argparse
import math
from dataclasses import replace
from pathlib import Path

import pytest

from pennant import layout_slice, placement, wiring
from pennant.kit import KitError
from pennant.pga_cells import slice_names

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SIZING = CASES / "arrays_sizing.json"
COEFFICIENTS = REPOSITORY / "specs" / "wiring.toml"
OUTLINES = CASES / "wiring_outlines.tsv"
EXTRACTED = CASES / "wiring_extracted.tsv"
TECH = CASES / "wiring_tech.tech"

# Finger lengths of the drawn single matrix of commit 89f1e7f and of its two trials, by the name of their tables
SAMPLES = {"l2p5": 2.5, "l1p0": 1.0, "l0p5": 0.5}

# The same for the two matrices drawn at commit e8bdb0c, whose slice has a pair finger of 1.02 um
# and a tail finger of 0.51 um, and whose fit gave specs/wiring.toml
TWO_SAMPLES = {"l0p8": 0.8, "l1p0": 1.0, "l0p5": 0.5}
TWO_WIDTHS = (1.02, 0.51)
NET_TABLE = CASES / "wiring_two_extracted.tsv"

# Slices drawn by pennant layout and pennant wiring trial at each length with 13 tracks a row, in um
DRAWN_SLICES = {2.5: (12.1, 12.69), 1.0: (6.1, 12.69), 0.5: (4.1, 12.69)}

# Largest difference of the model from an extraction it was fitted to
FIT_TOLERANCE = 0.10


class StubLaw:
    bits = 4
    k = 6
    slices = (11, 3)


def run_wiring(argv):
    # Run the wiring subcommand alone, as the pennant command does
    parser = argparse.ArgumentParser()
    wiring.register(parser.add_subparsers(dest="command", required=True))
    args = parser.parse_args(["wiring"] + argv)
    return args.run(args)


def finger(length=None):
    # Pair and tail finger of the test sizing, at its own length or another
    pair_w, pair_l, tail_w, tail_l = wiring.sizing_finger(SIZING)
    if length is None:
        return pair_w, pair_l, tail_w, tail_l
    return pair_w, length, tail_w, length


def single_geometry(length):
    # Geometry of the single matrix at one finger length
    pair_w, pair_l, tail_w, tail_l = finger(length)
    size = wiring.slice_size(pair_w, pair_l, tail_w, tail_l, wiring.row_tracks(1))
    return wiring.matrix_geometry(size, (pair_l, tail_l), group_slices=wiring.law_group_slices(SIZING), matrices=1)


def table_sample(name):
    # Sample of the committed pair tables of one length
    extraction = wiring.read_pairs(CASES / f"wiring_{name}_arrays.tsv", wiring.arrays_nets())
    slice_extraction = wiring.read_pairs(CASES / f"wiring_{name}_slice.tsv", ["gp", "gn", "outp", "outn"])
    return wiring.Sample(name, extraction, slice_extraction, single_geometry(SAMPLES[name]))


def two_geometry(length):
    # Geometry of the two matrices of commit e8bdb0c at one finger length
    size = wiring.slice_size(TWO_WIDTHS[0], length, TWO_WIDTHS[1], length, wiring.row_tracks(2))
    geometry = wiring.matrix_geometry(size, (length, length), group_slices=wiring.law_group_slices(SIZING), matrices=2)
    if length == 0.5:
        # Take the drawn swap count, since the trial's array 2 matrix has its one spare site in a swapped column
        first, second = geometry.matrices
        geometry = replace(geometry, matrices=(first, replace(second, swapped=31)))
    return geometry


def two_table_sample(name):
    # Sample of the committed pair tables of the two matrices at one length
    extraction = wiring.read_pairs(CASES / f"wiring_two_{name}_arrays.tsv", wiring.arrays_nets())
    slice_extraction = wiring.read_pairs(CASES / f"wiring_two_{name}_slice.tsv", ["gp", "gn", "outp", "outn"])
    return wiring.Sample(name, extraction, slice_extraction, two_geometry(TWO_SAMPLES[name]))


def read_net_table(path):
    # {net: (ground, partner)} of a table of pennant wiring table --nets-out
    rows = [line.split("\t") for line in path.read_text().splitlines() if line and not line.startswith("#")]
    assert rows[0] == ["net", "ground_ff", "partner_ff"]
    return {net: (float(ground), float(partner)) for net, ground, partner in rows[1:]}


@pytest.fixture(scope="module")
def kit_tech():
    path = wiring.tech_path()
    print(f"reading the kit's extract values from {path}")
    return wiring.read_tech(path)


@pytest.fixture(scope="module")
def coefficients():
    return wiring.load_coefficients(COEFFICIENTS)


# Device outlines and slice size

def test_outline_formula_gives_every_drawn_outline():
    rows = wiring.read_outlines(OUTLINES)
    print(f"{len(rows)} outlines drawn by Magic against the formula")
    assert len(rows) == 52
    for (fingers, gate, w, l), drawn in rows:
        assert wiring.device_outline(w, l, fingers, gate) == drawn, (fingers, gate, w, l)


def test_outline_rounds_to_the_generator_grid():
    print("w = 1.234 um and l = 0.777 um draw as 1.23 um and 0.78 um")
    assert wiring.device_outline(1.234, 0.777, 4, "top") == wiring.device_outline(1.23, 0.78, 4, "top")


@pytest.mark.parametrize("length", sorted(DRAWN_SLICES))
def test_slice_size_gives_the_drawn_slice(length):
    size = wiring.slice_size(*finger(length), wiring.row_tracks(1))
    print(f"l = {length} um: slice {size[0]} um x {size[1]} um, drawn {DRAWN_SLICES[length]}")
    assert size == pytest.approx(DRAWN_SLICES[length], abs=1e-9)


@pytest.mark.parametrize("tail_count,gate_count", [(9, 4), (5, 2), (1, 1)])
@pytest.mark.parametrize("length", [0.5, 1.5, 2.5])
def test_slice_size_follows_plan_frame(monkeypatch, tail_count, gate_count, length):
    # Give plan_frame other track lists, since the slice size must hold for the seven tracks of two matrices
    monkeypatch.setattr(layout_slice, "TAIL_TRACKS", tuple(f"t{index}" for index in range(tail_count)))
    monkeypatch.setattr(layout_slice, "GATE_TRACKS", tuple(f"g{index}" for index in range(gate_count)))
    pair_w, pair_l, tail_w, tail_l = finger(length)
    frame = wiring.finger_frame(pair_w, pair_l, tail_w, tail_l)
    size = wiring.slice_size(pair_w, pair_l, tail_w, tail_l, tail_count + gate_count)
    print(f"{tail_count} + {gate_count} tracks at l = {length} um: plan_frame {frame.width} x {frame.height} nm, "
          f"slice_size {size}")
    assert size == (frame.width / 1000, frame.height / 1000)


def test_slice_size_needs_two_tracks():
    with pytest.raises(KitError, match="at least vbn and one gate track"):
        wiring.slice_size(1.68, 2.5, 0.56, 2.5, 1)


def test_garbled_outline_table_fails(tmp_path):
    path = tmp_path / "outlines.tsv"
    path.write_text(OUTLINES.read_text().replace("\t-785\t", "\tabc\t", 1))
    with pytest.raises(KitError, match="row 2 is garbled"):
        wiring.read_outlines(path)


# Geometry

def test_one_matrix_of_todays_slice_is_23_by_16_sites():
    geometry = single_geometry(2.5)
    (matrix,) = geometry.matrices
    print(f"one matrix: {matrix.columns} x {matrix.rows} sites, {matrix.active} slices")
    assert (matrix.columns, matrix.rows) == (23, 16)
    assert matrix.active == 294 and matrix.interior == 294
    assert matrix.gate_tracks == ("g1p", "g2p", "g1n", "g2n") and len(matrix.tail_tracks) == 9
    assert dict(matrix.taps) == {"g1p": 231, "g1n": 231, "g2p": 63, "g2n": 63, "vbn": 84,
                                 "t1_0": 11, "t1_1": 22, "t1_2": 44, "t1_3": 88,
                                 "t2_0": 3, "t2_1": 6, "t2_2": 12, "t2_3": 24}


@pytest.mark.parametrize("length", sorted(DRAWN_SLICES))
def test_geometry_equals_that_of_the_placer(length):
    geometry = single_geometry(length)
    drawn = placement.place(placement.groups_from_names(slice_names(StubLaw)), geometry.pitch_x_um, geometry.pitch_y_um)
    placed = wiring.placement_geometry(drawn, (length, length))
    print(f"l = {length} um: placer {drawn.columns} x {drawn.rows} sites")
    assert placed == geometry


def test_two_matrices_are_near_square_with_seven_tracks_a_row():
    pair_w, pair_l, tail_w, tail_l = finger()
    size = wiring.slice_size(pair_w, pair_l, tail_w, tail_l, wiring.row_tracks(2))
    geometry = wiring.matrix_geometry(size, (pair_l, tail_l), group_slices=wiring.law_group_slices(SIZING), matrices=2)
    first, second = geometry.matrices
    print(f"slice {size}, matrices {first.columns} x {first.rows} and {second.columns} x {second.rows} sites")
    assert size == pytest.approx((12.1, 9.09))
    assert (first.active, second.active) == (231, 63)
    for matrix in geometry.matrices:
        width, height = matrix.columns * size[0], matrix.rows * size[1]
        assert max(width, height) / min(width, height) <= 1.5
        assert len(matrix.gate_tracks) + len(matrix.tail_tracks) == 7
    assert first.gate_tracks == ("g1n", "g1p") and second.tail_tracks == ("vbn", "t2_0", "t2_1", "t2_2", "t2_3")
    assert first.tap("vbn") == 66 and second.tap("vbn") == 18


def test_groups_that_miss_the_slice_count_fail():
    counts = wiring.law_group_slices(SIZING)
    counts[2]["f"] -= 1
    with pytest.raises(KitError, match="the groups of array 2 hold 62 slices, not 63"):
        wiring.matrix_geometry((12.1, 12.69), (2.5, 2.5), group_slices=counts, matrices=1)


def test_three_matrices_fail():
    with pytest.raises(KitError, match="one or two matrices, not 3"):
        wiring.matrix_geometry((12.1, 12.69), (2.5, 2.5), group_slices=wiring.law_group_slices(SIZING), matrices=3)


# Fit and prediction

@pytest.fixture(scope="module")
def samples():
    return [table_sample(name) for name in SAMPLES]


@pytest.fixture(scope="module")
def two_samples():
    return [two_table_sample(name) for name in TWO_SAMPLES]


@pytest.fixture(scope="module")
def single_values(samples, kit_tech):
    return wiring.fit(samples, kit_tech)


def test_fit_of_the_committed_tables_gives_the_coefficient_file(two_samples, single_values, kit_tech, coefficients):
    # Hold the gate terms of the single matrix's fit, as make wiring held those of the file it replaced
    print(f"fitting the pair tables of {', '.join(TWO_SAMPLES)} against {COEFFICIENTS.name}")
    values = wiring.fit(two_samples, kit_tech, single_values)
    assert set(values) == set(coefficients.values)
    for name, value in coefficients.values.items():
        assert values[name] == pytest.approx(value, rel=2e-3, abs=2e-5), name


def test_fit_of_two_matrices_without_held_terms_fails(two_samples, kit_tech):
    with pytest.raises(KitError, match="needs the held gate terms"):
        wiring.fit(two_samples, kit_tech)


def test_held_terms_come_through_the_fit_unchanged(two_samples, single_values, kit_tech):
    values = wiring.fit(two_samples, kit_tech, single_values)
    for name in wiring.HELD:
        print(f"{name}: held {single_values[name]:.5g}, fitted {values[name]:.5g}")
        assert values[name] == pytest.approx(single_values[name], rel=1e-9)
        if name in wiring.PER_SLICE:
            assert values[name + wiring.SLOPE] == pytest.approx(single_values[name + wiring.SLOPE], rel=1e-6, abs=1e-12)


@pytest.mark.parametrize("name", list(TWO_SAMPLES))
def test_model_reproduces_every_port_net_of_each_fitted_matrix(two_samples, coefficients, name):
    sample = next(sample for sample in two_samples if sample.name == name)
    check_reproduces(sample, coefficients)


@pytest.mark.parametrize("name", list(SAMPLES))
def test_single_matrix_fit_reproduces_its_matrices(samples, single_values, name):
    sample = next(sample for sample in samples if sample.name == name)
    check_reproduces(sample, single_values)


def check_reproduces(sample, coefficients):
    # Hold every port net of a sample within the fit tolerance
    name = sample.name
    prediction = wiring.predict(coefficients, sample.geometry)
    assert set(prediction) == set(wiring.arrays_nets())
    for net, ground, model_ground, partner, model_partner, half, model_half in wiring.fit_rows(sample.extraction, prediction):
        print(f"{name} {net}: ground {ground:.1f} / {model_ground:.1f} fF, partner {partner:.1f} / {model_partner:.1f} fF")
        assert model_ground == pytest.approx(ground, rel=FIT_TOLERANCE), net
        assert model_partner == pytest.approx(partner, rel=FIT_TOLERANCE), net
        assert model_half == pytest.approx(half, rel=FIT_TOLERANCE), net


def test_model_reproduces_the_committed_net_table(coefficients):
    extracted = read_net_table(NET_TABLE)
    prediction = wiring.predict(coefficients, two_geometry(0.8))
    assert set(extracted) == set(prediction)
    for net, (ground, partner) in extracted.items():
        parts = prediction[net]
        print(f"{net}: extracted {ground:.1f} + {partner:.1f} fF, model {parts['ground_ff']:.1f} + {parts['partner_ff']:.1f} fF")
        assert parts["ground_ff"] == pytest.approx(ground, rel=FIT_TOLERANCE), net
        assert parts["partner_ff"] == pytest.approx(partner, rel=FIT_TOLERANCE, abs=1e-9), net


@pytest.mark.parametrize("prefix, table", [("wiring_l2p5", EXTRACTED), ("wiring_two_l0p8", NET_TABLE)])
def test_net_table_is_the_sum_of_the_pair_table(prefix, table):
    extraction = wiring.read_pairs(CASES / f"{prefix}_arrays.tsv", wiring.arrays_nets())
    for net, (ground, partner) in read_net_table(table).items():
        assert extraction.ground(net) == pytest.approx(ground, abs=0.01)
        assert extraction.partner(net) == pytest.approx(partner, abs=0.01)


def test_one_length_gives_flat_per_slice_terms(samples, kit_tech):
    values = wiring.fit(samples[:1], kit_tech)
    print(f"fit of {samples[0].name} alone: tap_gp_ff {values['gate.tap_gp_ff']:.3f} fF, slope 0")
    assert all(values[name + wiring.SLOPE] == 0 for name in wiring.PER_SLICE)


def test_half_circuit_counts_the_partner_twice(coefficients):
    nets = wiring.predict(coefficients, two_geometry(0.8))
    for parts in nets.values():
        assert parts["half_ff"] == pytest.approx(parts["ground_ff"] + 2 * parts["partner_ff"])
    assert nets["vbn"]["partner_ff"] == 0


@pytest.mark.parametrize("larger", ["p", "n"])
def test_half_circuit_takes_the_larger_side_in_both_orders(larger):
    def parts(value):
        return {"ground_ff": value, "partner_ff": 0.0, "half_ff": value}

    big, small = (100.0, 60.0) if larger == "p" else (60.0, 100.0)
    nets = {"outp": parts(big), "outn": parts(small), "g1p": parts(big + 1), "g1n": parts(small + 1),
            "g2p": parts(big + 2), "g2n": parts(small + 2)}
    half = wiring.half_circuit(nets)
    print(f"{larger} side larger: {half}")
    assert half == {"output_ff": 100.0, "gate_ff": [101.0, 102.0]}


def test_half_circuit_without_a_net_fails():
    with pytest.raises(KitError, match="no net g2n"):
        wiring.half_circuit({net: {"half_ff": 1.0} for net in ("outp", "outn", "g1p", "g1n", "g2p")})


def test_length_far_outside_the_fit_fails(coefficients):
    with pytest.raises(KitError, match="negative terms"):
        wiring.predict(coefficients, two_geometry(40.0))


def test_two_matrices_shorten_the_array_2_line(samples, single_values):
    # Take the extracted single matrix against the model's two matrices of the same slice
    pair_w, pair_l, tail_w, tail_l = finger()
    size = wiring.slice_size(pair_w, pair_l, tail_w, tail_l, wiring.row_tracks(2))
    geometry = wiring.matrix_geometry(size, (pair_l, tail_l), group_slices=wiring.law_group_slices(SIZING), matrices=2)
    one = wiring.half_circuit(wiring.predict(single_values, single_geometry(2.5)))
    two = wiring.half_circuit(wiring.predict(single_values, geometry))
    print(f"one matrix {one}, two matrices {two}")
    assert two["gate_ff"][1] < 0.5 * one["gate_ff"][1]
    assert two["output_ff"] < one["output_ff"]


# Hand calculation

def test_track_neighbour_coefficient_against_the_kit_sidewall(kit_tech, coefficients):
    # Hand value: two met2 tracks of 0.3 um on a 0.6 um pitch face each other across 0.3 um.
    # Magic's sky130A.tech gives defaultsidewall allm2 metal2 50 0.3, so the extraction puts
    # 50 / (0.3 + 0.3) = 83.3 aF on each um of common run. A fit that doubled or halved the
    # coupling of adjacent tracks would leave the band.
    hand = wiring.sidewall_ff_per_um(kit_tech, "met2", (layout_slice.MET2_PITCH - layout_slice.MET2_WIDTH) / 1000)
    assert hand == pytest.approx(0.0833, abs=0.0001)
    for kind in ("gate", "tail"):
        fitted = coefficients.values[f"{kind}.neighbour_ff_per_um"]
        print(f"{kind} neighbour: fitted {fitted:.4f} fF/um, hand {hand:.4f} fF/um, ratio {fitted / hand:.3f}")
        assert 0.8 <= fitted / hand <= 1.25


# Files and inputs

def test_missing_coefficient_file_fails(tmp_path):
    with pytest.raises(KitError, match="does not exist; pennant wiring fit writes it"):
        wiring.load_coefficients(tmp_path / "wiring.toml")


def edited_coefficients(tmp_path, old, new):
    text = COEFFICIENTS.read_text()
    assert old in text
    path = tmp_path / "wiring.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_missing_coefficient_fails(tmp_path):
    path = edited_coefficients(tmp_path, "\nstub_ff = ", "\nstub_kept = ")
    with pytest.raises(KitError, match="unknown key gate.stub_kept"):
        wiring.load_coefficients(path)
    text = "\n".join(line for line in COEFFICIENTS.read_text().splitlines() if not line.startswith("bar_ff = "))
    path.write_text(text)
    with pytest.raises(KitError, match="has no gate.bar_ff"):
        wiring.load_coefficients(path)


@pytest.mark.parametrize("value", ['"0.09"', "nan", "true", "-0.1"])
def test_garbled_coefficient_fails(tmp_path, value):
    line = next(line for line in COEFFICIENTS.read_text().splitlines() if line.startswith("neighbour_ff_per_um = "))
    path = edited_coefficients(tmp_path, line, f"neighbour_ff_per_um = {value}")
    with pytest.raises(KitError, match="gate.neighbour_ff_per_um"):
        wiring.load_coefficients(path)


def test_coefficient_file_without_fitted_lengths_fails(tmp_path):
    path = edited_coefficients(tmp_path, "lengths_um = [0.8, 1, 0.5]", "lengths_um = [0.8, 0]")
    with pytest.raises(KitError, match="no lengths_um list"):
        wiring.load_coefficients(path)


def test_coefficient_file_without_a_build_commit_fails(tmp_path):
    path = edited_coefficients(tmp_path, 'build_commit = "e8bdb0c"', 'build_commit = "tuesday"')
    with pytest.raises(KitError, match="no build_commit"):
        wiring.load_coefficients(path)


def test_unreadable_coefficient_file_fails(tmp_path):
    path = edited_coefficients(tmp_path, "[gate]", "[gate")
    with pytest.raises(KitError, match="cannot be read"):
        wiring.load_coefficients(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        wiring.read_extraction(tmp_path / "none.spice", ["outp"])


def test_netlist_without_capacitors_fails():
    with pytest.raises(KitError, match="has no capacitor lines"):
        wiring.read_extraction(CASES / "extracted_nocaps.spice", ["outp"])


def test_garbled_capacitor_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text("* garbled\nC1 outp vss 1.5e-15\nC2 outp outn 2.0q\n")
    with pytest.raises(KitError, match="line 3: unparsed capacitor line"):
        wiring.read_extraction(path, ["outp"])


def test_netlist_without_a_net_fails(tmp_path):
    path = tmp_path / "one.spice"
    path.write_text("* one net\nC1 outp vss 1.5e-15\nC2 outp__n2 net_1_2_3_4 1e-15\n")
    extraction = wiring.read_extraction(path, ["outp"])
    assert extraction.between("outp", "source") == pytest.approx(1.0)
    with pytest.raises(KitError, match="touches net outn"):
        wiring.read_extraction(path, ["outp", "outn"])


def test_repeated_pair_fails(tmp_path):
    path = tmp_path / "pairs.tsv"
    path.write_text("net\tother\tff\noutp\tvss\t1.0\nvss\toutp\t2.0\n")
    with pytest.raises(KitError, match="row 3 repeats the pair vss outp"):
        wiring.read_pairs(path, ["outp"])


def test_fit_that_cannot_tell_two_terms_apart_fails():
    with pytest.raises(KitError, match="cannot tell a, b apart"):
        wiring.least_squares([[1, 2], [2, 4], [3, 6]], [1, 2, 3], ["a", "b"], "a test")


def test_garbled_pair_table_fails(tmp_path):
    path = tmp_path / "pairs.tsv"
    path.write_text("net\tother\tff\noutp\tvss\t1.0\noutp\toutn\tlots\n")
    with pytest.raises(KitError, match="row 3 is not 'net other ff'"):
        wiring.read_pairs(path, ["outp"])


def test_tech_reader_takes_the_nominal_variant_of_the_first_style():
    tech = wiring.read_tech(TECH)
    print(f"cut-down tech file: {tech}")
    assert tech["met1_area"] == (20.0,) and tech["met3_area"] == (10.0,) and tech["met3_fringe"] == (40.0,)
    assert tech["met2_sidewall"] == (50.0, 0.3) and tech["sidehalo"] == (8.0,)
    assert wiring.wire_ff_per_um(tech, "met1", 2.0) == pytest.approx((2 * 20 + 2 * 40) / 1000)


def test_tech_file_without_an_entry_fails(tmp_path):
    path = tmp_path / "cut.tech"
    path.write_text(TECH.read_text().replace(" defaultsidewall    allm3 metal3 70 0.4\n", ""))
    with pytest.raises(KitError, match="no nominal extract value for met3_sidewall"):
        wiring.read_tech(path)


def test_garbled_tech_value_fails(tmp_path):
    path = tmp_path / "garbled.tech"
    path.write_text(TECH.read_text().replace("allm1 metal1 40", "allm1 metal1 forty"))
    with pytest.raises(KitError, match="garbled defaultperimeter"):
        wiring.read_tech(path)


def test_config_copy_extracts_the_matrix_with_capacitance(tmp_path):
    path = wiring.write_config(tmp_path / "pga_c.toml", "build/wiring/l1p0", REPOSITORY / "signoff" / "pga.toml")
    text = path.read_text()
    print(text.splitlines()[0])
    assert 'name = "pga_arrays"\nparasitics = "c"' in text and 'parasitics = "rc"' not in text
    assert 'layout = "build/wiring/l1p0/gds/{cell}.gds"' in text
    assert 'schematic = "build/wiring/l1p0/netlist/{cell}.spice"' in text
    assert 'include = "signoff/pga.limits.toml"' in text


def test_config_without_the_matrix_cell_fails(tmp_path):
    config = tmp_path / "other.toml"
    config.write_text('include = "signoff/pga.limits.toml"\n')
    with pytest.raises(KitError, match="does not hold the line"):
        wiring.write_config(tmp_path / "pga_c.toml", None, config)


# Command

@pytest.mark.parametrize("pitch_x,passes", [(12.1, True), (12.101, False)])
def test_fit_takes_only_a_placement_on_the_formula_pitch(tmp_path, pitch_x, passes):
    # Place today's slices at the drawn pitch and 1 nm past it
    drawn = placement.place(placement.groups_from_names(slice_names(StubLaw)), pitch_x, 12.69)
    path = tmp_path / "placement.json"
    placement.write_placement(drawn, path)
    arguments = ("test", CASES / "wiring_l2p5_arrays.tsv", CASES / "wiring_l2p5_slice.tsv", path, SIZING)
    print(f"placement pitch {pitch_x} um against the 12.1 um slice")
    if passes:
        assert wiring.drawn_sample(*arguments).geometry == single_geometry(2.5)
    else:
        with pytest.raises(KitError, match="is not the 12.1 x 12.69 um slice"):
            wiring.drawn_sample(*arguments)


def test_outline_table_is_what_magic_draws(tmp_path):
    out = tmp_path / "outlines.tsv"
    print(f"drawing the outline variants with Magic into {tmp_path}", flush=True)
    assert run_wiring(["outlines", "--folder", str(tmp_path / "devices"), "--out", str(out)]) == 0
    assert wiring.read_outlines(out) == wiring.read_outlines(OUTLINES)


def test_trial_draws_the_matrix_at_another_length(tmp_path):
    folder = tmp_path / "l1p0"
    print(f"drawing the trial at 1.0 um into {folder}", flush=True)
    assert run_wiring(["trial", "--length", "1.0", "--sizing", str(SIZING), "--out", str(folder)]) == 0
    pair_w, pair_l, tail_w, tail_l = wiring.sizing_finger(folder / "sizing.json")
    assert (pair_l, tail_l) == (1.0, 1.0) and (pair_w, tail_w) == finger()[::2]
    for name in ("netlist/pga_slice.spice", "netlist/pga_arrays.spice", "gds/pga_slice.gds", "gds/pga_arrays.gds"):
        assert (folder / name).is_file(), name
    first, second = placement.read_arrangement(folder / "gds" / "pga_arrays_placement.json")
    sizes = [(placed.placement.columns, placed.placement.rows) for placed in (first, second)]
    print(f"trial matrices {sizes} on a {first.placement.pitch_x_um} x {first.placement.pitch_y_um} um pitch")
    assert (first.placement.pitch_x_um, first.placement.pitch_y_um) == (6.1, 9.09)
    assert wiring.placement_geometry([first, second], (1.0, 1.0)) == wiring.matrix_geometry(
        (6.1, 9.09), (1.0, 1.0), group_slices=wiring.law_group_slices(SIZING), matrices=2)
    assert f'layout = "{folder}/gds/{{cell}}.gds"' in (folder / "pga_c.toml").read_text()


def test_trial_at_no_length_fails(tmp_path):
    with pytest.raises(KitError, match="--length 0.0 must be positive"):
        run_wiring(["trial", "--length", "0", "--sizing", str(SIZING), "--out", str(tmp_path / "trial")])

def test_predict_prints_every_net_of_both_arrangements(capsys):
    for matrices, nets in ((1, 15), (2, 15)):
        assert run_wiring(["predict", "--coefficients", str(COEFFICIENTS), "--sizing", str(SIZING),
                           "--matrices", str(matrices)]) == 0
        lines = capsys.readouterr().out.splitlines()
        rows = [line for line in lines if line.split() and line.split()[0] in wiring.arrays_nets()]
        print(f"{matrices} matrices: {len(rows)} nets, {lines[-1]}")
        assert len(rows) == nets
        assert lines[-1].startswith("half circuit: output")


def test_fit_takes_each_length_once(tmp_path, monkeypatch):
    # Stand the committed tables of one length in for both the drawn matrix and a trial
    monkeypatch.setattr(wiring, "drawn_sample", lambda *args: table_sample("l2p5"))
    monkeypatch.setattr(wiring, "trial_sample", lambda folder: table_sample("l2p5"))
    out = tmp_path / "wiring.toml"
    with pytest.raises(KitError, match="each finger length once"):
        run_wiring(["fit", "--trial", str(tmp_path / "trial"), "--commit", "89f1e7f", "--out", str(out)])
    assert not out.exists()


def test_predict_lengths_are_finite(coefficients):
    nets = wiring.predict(coefficients, two_geometry(1.5))
    assert all(math.isfinite(value) and value > 0 for parts in nets.values() for key, value in parts.items()
               if key != "partner_ff")


# Swapped pair sides

def swapped_matrix(swapped):
    # One array's matrix of 20 slices, of which swapped put their outer pads on gn and outp
    taps = (("g1n", 20), ("g1p", 20), ("vbn", 20))
    return wiring.Matrix(6, 6, ("g1n", "g1p"), ("vbn",), taps, swapped)


@pytest.mark.parametrize("swapped", [0, 7, 20])
def test_outer_drains_and_pads_follow_the_swap(swapped):
    matrix = swapped_matrix(swapped)
    print(f"{swapped} of 20 swapped: outn {matrix.outer('outn')}, outp {matrix.outer('outp')}, "
          f"g1p {matrix.outer('g1p')}, g1n {matrix.outer('g1n')}")
    assert (matrix.outer("outn"), matrix.outer("outp")) == (20 - swapped, swapped)
    assert (matrix.outer("g1p"), matrix.outer("g1n")) == (20 - swapped, swapped)
    assert matrix.outer("g2p") == 0


def test_site_terms_change_places_with_the_swap(coefficients):
    geometry = two_geometry(0.8)
    first, second = geometry.matrices
    plain = replace(geometry, matrices=(replace(first, swapped=0), replace(second, swapped=0)))
    turned = replace(geometry, matrices=(replace(first, swapped=first.active), replace(second, swapped=second.active)))
    for net, other in (("outp", "outn"), ("outn", "outp")):
        print(f"{net}: {wiring.rest_terms(plain, net)} against {wiring.rest_terms(turned, other)}")
        assert wiring.rest_terms(plain, net) == wiring.rest_terms(turned, other)


def test_alternate_columns_leave_no_like_boundary():
    for array in (1, 2):
        kinds = [wiring.swapped_column(array, column) for column in range(1, 22)]
        assert all(kinds[index] != kinds[index + 1] for index in range(len(kinds) - 1))
        assert wiring.like_boundaries(array, 23) == 0
    assert wiring.swapped_column(1, 1) != wiring.swapped_column(2, 1)


def test_held_terms_name_the_build_they_were_first_fitted_to(tmp_path):
    # Read the committed file, which holds terms of commit 89f1e7f, and a copy without the held source
    held, origin = wiring.held_source(COEFFICIENTS)
    assert origin == "89f1e7f" and held.build_commit == "e8bdb0c"
    path = edited_coefficients(tmp_path, next(line for line in COEFFICIENTS.read_text().splitlines()
                                              if line.startswith("held = ")), "")
    assert wiring.held_source(path)[1] == "e8bdb0c"
    with pytest.raises(KitError, match="does not exist"):
        wiring.held_source(tmp_path / "absent.toml")
