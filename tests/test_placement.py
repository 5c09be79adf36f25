"""Slice matrix placement tests."""

import json
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from pennant import placement
from pennant.kit import KitError
from pennant.pga_cells import slice_names
from pennant.placement import (
    Placed,
    centre_distance_um,
    read_arrangement,
    write_arrangement,
    CENTROID_TOLERANCE_PITCH,
    Placement,
    Site,
    centroids,
    check_centroids,
    check_placement,
    groups_from_names,
    place,
    read_placement,
    write_placement,
    write_report,
)

CASES = Path(__file__).parent / "cases"

# Law of build/pga/sizing.json: k = 6, 4 bits, 11 and 3 slices a unit
LAW = SimpleNamespace(k=6, bits=4, slices=(11, 3))
PITCH_X_UM = 12.6
PITCH_Y_UM = 14.2

# Groups of the hand-drawn matrices, by letter
LETTERS = {"a": (1, "0"), "b": (2, "0")}


def default_placement():
    return place(groups_from_names(slice_names(LAW)), PITCH_X_UM, PITCH_Y_UM)


def drawn(interior, pitch_x_um=1.0, pitch_y_um=1.0, letters=LETTERS):
    # Build a placement from interior rows drawn top row first, '.' a spare dummy
    rows = len(interior) + 2
    columns = len(interior[0]) + 2
    sites = []
    for row in range(rows):
        for column in range(columns):
            if row in (0, rows - 1) or column in (0, columns - 1):
                sites.append(Site(column, row, "ring", None, None, None))
                continue
            letter = interior[rows - 2 - row][column - 1]
            if letter == ".":
                sites.append(Site(column, row, "dummy", None, None, None))
            else:
                array, group = letters[letter]
                sites.append(Site(column, row, "slice", array, group, f"X{letter}_{column}_{row}"))
    return Placement(columns, rows, pitch_x_um, pitch_y_um, sites)


def mirrored(placement, site):
    return placement.columns - 1 - site.column, placement.rows - 1 - site.row


def test_default_law_places_every_slice_once():
    print("default law at 12.6 um by 14.2 um pitches")
    names = slice_names(LAW)
    groups = groups_from_names(names)
    assert sum(count for _, _, count, _ in groups) == 294
    assert all(isinstance(count, float) for _, _, count, _ in groups)
    placement = default_placement()

    # Check every site once and every name once
    positions = [(site.column, site.row) for site in placement.sites]
    assert len(positions) == len(set(positions)) == placement.columns * placement.rows
    placed = [site.name for site in placement.sites if site.kind == "slice"]
    assert len(placed) == 294
    assert sorted(placed) == sorted(name for name, _, _ in names)

    # Check the point symmetry of each even group
    for (array, group), sites in placement.groups().items():
        if len(sites) % 2 == 0:
            own = {(site.column, site.row) for site in sites}
            assert {mirrored(placement, site) for site in sites} == own, f"array {array} group {group}"

    # Check the ring and the outline
    for site in placement.sites:
        border = site.column in (0, placement.columns - 1) or site.row in (0, placement.rows - 1)
        assert border == (site.kind == "ring")
    assert placement.aspect <= 1.5
    print(f"matrix {placement.columns} x {placement.rows} sites with ring, aspect {placement.aspect:.3f}")


def test_default_law_passes_the_check_on_an_odd_group():
    print("worst centroid of the default law")
    array, group, centroid = check_centroids(default_placement())
    assert (array, group) in ((1, "0"), (2, "0"))
    assert centroid.offset_pitch <= CENTROID_TOLERANCE_PITCH
    print(f"worst array {array} group {group} at {centroid.offset_pitch:.3f} pitches")


def test_fault_group_takes_one_half_site():
    print("array 1 fixed group of 60.5 slices")
    names = [entry for entry in slice_names(LAW)
             if not (entry[1] == 1 and entry[2] == "f" and int(entry[0][-3:]) > 60)]
    names.append(("XS1F_061H", 1, "f", 0.5))
    groups = groups_from_names(names)
    assert (1, "f", 60.5) in [(array, group, count) for array, group, count, _ in groups]
    placement = place(groups, PITCH_X_UM, PITCH_Y_UM)
    halves = [site for site in placement.sites if site.kind == "half"]
    assert [(site.array, site.group, site.name) for site in halves] == [(1, "f", "XS1F_061H")]
    assert centroids(placement)[(1, "f")].weight == 60.5
    check_centroids(placement)


def test_centre_site_goes_to_the_smallest_odd_group():
    print("odd groups of 1, 3 and 5 slices in a matrix with a centre site")
    groups = [(1, "f", 6.0, [f"F{index}" for index in range(6)]), (1, "0", 1.0, ["A"]),
              (1, "1", 3.0, ["B1", "B2", "B3"]), (1, "2", 5.0, [f"C{index}" for index in range(5)])]
    placement = place(groups, 1.0, 1.0)
    assert placement.columns * placement.rows % 2 == 1
    column, row = placement.centre()
    assert placement.site_at(int(column), int(row)).name == "A"


def test_spare_pairs_go_to_the_outermost_sites():
    print("ten slices in a matrix of twelve sites")
    placement = place([(1, "f", 10.0, [f"F{index}" for index in range(10)])], 1.0, 1.0)
    centre_x, centre_y = placement.centre()

    def radius(site):
        return (site.column - centre_x) ** 2 + (site.row - centre_y) ** 2

    spare = [radius(site) for site in placement.sites if site.kind == "dummy"]
    used = [radius(site) for site in placement.sites if site.kind == "slice"]
    assert len(spare) == 2
    assert min(spare) >= max(used)


def test_no_matrix_meets_an_impossible_aspect():
    print("aspect limit below 1")
    with pytest.raises(KitError, match="aspect ratio of at most 0.5"):
        place(groups_from_names(slice_names(LAW)), PITCH_X_UM, PITCH_Y_UM, aspect_max=0.5)


def test_group_one_pitch_off_the_centre_fails():
    print("a centred group, then the same group one pitch to the right")
    check_centroids(drawn([".a.a."]))
    with pytest.raises(KitError, match="array 1 group 0 at 1.000 pitches"):
        check_centroids(drawn(["..a.a"]))


def test_group_just_inside_the_tolerance_passes():
    print("three slices 1/3 pitch off the centre")
    _, _, centroid = check_centroids(drawn(["a..", "...", ".aa"], PITCH_X_UM, PITCH_Y_UM))
    assert centroid.dy_pitch == pytest.approx(-1 / 3)
    assert centroid.dy_um == pytest.approx(-PITCH_Y_UM / 3)
    assert centroid.offset_pitch == pytest.approx(1 / 3)


def test_group_just_past_the_tolerance_fails():
    print("three slices 0.373 pitch off the centre")
    with pytest.raises(KitError, match="array 1 group 0 at 0.373 pitches"):
        check_centroids(drawn([".aa", ".a."], PITCH_X_UM, PITCH_Y_UM))


@pytest.mark.parametrize("letters, worst", [
    ({"a": (1, "0"), "b": (2, "0")}, (1, "0")),
    ({"a": (2, "0"), "b": (1, "0")}, (2, "0")),
])
def test_worst_group_is_picked_in_either_order(letters, worst):
    print(f"offsets 1/3 and 1/4 pitch, worst {worst}")
    array, group, centroid = check_centroids(drawn(["ab.", "bbb", ".aa"], letters=letters))
    assert (array, group) == worst
    assert centroid.offset_pitch == pytest.approx(1 / 3)


# Groups against the slice list

def default_groups():
    return groups_from_names(slice_names(LAW))


def changed(placement, change):
    # Apply change to every site, a None keeping the site as it is
    sites = [change(site) or site for site in placement.sites]
    return Placement(placement.columns, placement.rows, placement.pitch_x_um, placement.pitch_y_um, sites)


def as_dummy(site):
    return replace(site, kind="dummy", array=None, group=None, name=None)


def test_default_placement_holds_the_slice_list():
    print("default placement against its own slice list")
    placement = default_placement()
    assert check_placement(placement, default_groups()) == check_centroids(placement)


def test_group_turned_into_dummies_fails():
    print("every slice of array 1 group 3 drawn as a spare dummy")
    placement = changed(default_placement(),
                        lambda site: as_dummy(site) if (site.array, site.group) == (1, "3") else None)

    # Show that the centroids alone still pass, since the group's mirror pairs leave together
    check_centroids(placement)
    with pytest.raises(KitError, match="array 1 group 3 has none of its 88 slices placed"):
        check_placement(placement, default_groups())


def test_group_renamed_fails():
    print("array 2 group 0 placed as array 2 group 9")
    placement = changed(default_placement(),
                        lambda site: replace(site, group="9") if (site.array, site.group) == (2, "0") else None)
    check_centroids(placement)
    with pytest.raises(KitError, match="array 2 group 0 has none of its 3 slices placed; "
                                       "array 2 group 9 is placed with 3 slices but is not in the slice list"):
        check_placement(placement, default_groups())


def test_one_slice_short_fails():
    print("one slice of array 1 group f drawn as a spare dummy")
    name = next(site.name for site in default_placement().sites if (site.array, site.group) == (1, "f"))
    placement = changed(default_placement(), lambda site: as_dummy(site) if site.name == name else None)
    with pytest.raises(KitError, match="array 1 group f has 65 slices placed, the slice list gives 66"):
        check_placement(placement, default_groups())


def test_renamed_slice_fails():
    print("one slice of array 1 group 2 placed under another name")
    placement = changed(default_placement(),
                        lambda site: replace(site, name="XS12_999") if site.name == "XS12_001" else None)
    check_centroids(placement)
    with pytest.raises(KitError, match="array 1 group 2 places XS12_999, which the slice list does not name in it"):
        check_placement(placement, default_groups())


@pytest.mark.parametrize("first, second", [("XS11_001", "XS21_001"), ("XS21_001", "XS11_001")])
def test_slices_swapped_between_arrays_fail_in_both_orders(first, second):
    print(f"{first} and {second} placed under each other's names")
    names = {first: second, second: first}
    placement = changed(default_placement(),
                        lambda site: replace(site, name=names[site.name]) if site.name in names else None)
    with pytest.raises(KitError, match="array 1 group 1 places XS21_001, which the slice list does not name in it; "
                                       "array 2 group 1 places XS11_001, which the slice list does not name in it"):
        check_placement(placement, default_groups())


def fault_groups():
    # Array 1 fixed group of 60.5 slices, its half slice last
    names = [entry for entry in slice_names(LAW)
             if not (entry[1] == 1 and entry[2] == "f" and int(entry[0][-3:]) > 60)]
    names.append(("XS1F_061H", 1, "f", 0.5))
    return groups_from_names(names)


def test_half_slice_and_whole_slice_swapped_fail():
    print("the half slice of array 1 group f drawn whole and one whole slice drawn as the half")
    groups = fault_groups()
    placement = place(groups, PITCH_X_UM, PITCH_Y_UM)
    check_placement(placement, groups)
    kinds = {"XS1F_061H": "slice", "XS1F_001": "half"}
    placement = changed(placement,
                        lambda site: replace(site, kind=kinds[site.name]) if site.name in kinds else None)
    with pytest.raises(KitError, match="array 1 group f places XS1F_001 as a half, XS1F_061H as a slice, "
                                       "against the kinds of the slice list"):
        check_placement(placement, groups)


def test_half_slice_drawn_whole_fails():
    print("the half slice of array 1 group f drawn whole, half a slice past the count")
    groups = fault_groups()
    placement = changed(place(groups, PITCH_X_UM, PITCH_Y_UM),
                        lambda site: replace(site, kind="slice") if site.kind == "half" else None)
    with pytest.raises(KitError, match="array 1 group f has 61 slices placed, the slice list gives 60.5"):
        check_placement(placement, groups)


def test_empty_slice_list_fails():
    print("default placement against an empty slice list")
    with pytest.raises(KitError, match="the slice list is empty"):
        check_placement(default_placement(), [])


# Pitches

@pytest.mark.parametrize("pitch", [float("nan"), float("inf"), 0.0, -12.6])
def test_pitch_that_is_not_finite_and_positive_fails(pitch):
    print(f"x pitch of {pitch}")
    with pytest.raises(KitError, match="must be finite and positive"):
        check_centroids(drawn([".a.a."], pitch_x_um=pitch))
    with pytest.raises(KitError, match="must be finite and positive"):
        place(default_groups(), PITCH_X_UM, pitch)


def test_small_positive_pitch_passes():
    print("x pitch of 1 nm, just above 0")
    check_centroids(drawn([".a.a."], pitch_x_um=1e-3))


def test_reading_a_missing_file_fails(tmp_path):
    print("placement file that does not exist")
    with pytest.raises(KitError, match="placement file .*absent.json does not exist"):
        read_placement(tmp_path / "absent.json")


@pytest.mark.parametrize("name, message", [
    ("placement_garbled.json", "placement_garbled.json cannot be read"),
    ("placement_no_pitch.json", "placement_no_pitch.json has no 'pitch_y_um'"),
    ("placement_repeated_site.json", "site at column 0, row 0 is repeated"),
    ("placement_missing_site.json", "site at column 1, row 1 is missing"),
    ("placement_unknown_kind.json", "kind 'filler'"),
    ("placement_nan_pitch.json", "pitches nan um by 14.2 um must be finite and positive"),
])
def test_reading_a_broken_file_fails(name, message):
    print(f"reading {name}")
    with pytest.raises(KitError, match=message):
        read_placement(CASES / name)


def test_small_file_is_read():
    print("reading placement_small.json")
    placement = read_placement(CASES / "placement_small.json")
    assert placement.site_at(1, 1).name == "XS10_001"
    assert check_centroids(placement)[2].offset_pitch == 0


def test_written_placement_reads_back_the_same(tmp_path):
    print("write and read the default placement")
    placement = default_placement()
    path = tmp_path / "placement.json"
    write_placement(placement, path)
    assert path.read_text().splitlines()[0].startswith('{"generator": "generated by pennant layout')
    assert read_placement(path) == placement


def test_report_names_its_command_and_the_tolerance(tmp_path):
    print("report of the default placement")
    path = tmp_path / "placement.rst"
    write_report(default_placement(), path, "pennant layout --sizing build/pga/sizing.json")
    text = path.read_text()
    assert text.splitlines()[0] == ".. Generated by pennant layout --sizing build/pga/sizing.json. Do not edit."
    assert "more than 0.35 pitches" in text
    assert "21 x 14" in text and "um2" in text


# Arrangement of one matrix for each array

def arranged():
    # Place each array of the default slice list in its own matrix, the second mirrored
    groups = groups_from_names(slice_names(LAW))
    first = place([group for group in groups if group[0] == 1], PITCH_X_UM, PITCH_Y_UM)
    second = place([group for group in groups if group[0] == 2], PITCH_X_UM, PITCH_Y_UM)
    return [Placed(1, 0.0, 0.0, False, first), Placed(2, 300.0, 0.0, True, second)]


def test_arrangement_reads_back_the_same(tmp_path):
    print("write and read the arrangement of both arrays")
    path = tmp_path / "arrangement.json"
    write_arrangement(arranged(), path)
    assert path.read_text().splitlines()[0].startswith('{"generator": "generated by pennant layout')
    assert read_arrangement(path) == arranged()


def test_each_array_has_its_groups_at_its_own_centre():
    for placed in arranged():
        array, group, centroid = check_centroids(placed.placement)
        print(f"array {placed.array}: worst group {group} at {centroid.offset_pitch:.3f} pitches")
        assert array == placed.array and centroid.offset_pitch <= CENTROID_TOLERANCE_PITCH


def test_centre_of_a_mirrored_matrix_lies_left_of_its_origin():
    first, second = arranged()
    width, height = second.placement.width_um, second.placement.height_um
    assert second.centre_um() == pytest.approx((300.0 - width / 2, height / 2))
    assert first.centre_um() == pytest.approx((first.placement.width_um / 2, first.placement.height_um / 2))


def test_distance_between_centres_is_the_same_in_either_order():
    first, second = arranged()
    (x1, y1), (x2, y2) = first.centre_um(), second.centre_um()
    expected = ((x2 - x1) ** 2 + (y2 - y1) ** 2) ** 0.5
    assert centre_distance_um([first, second]) == pytest.approx(expected)
    assert centre_distance_um([second, first]) == pytest.approx(expected)
    with pytest.raises(KitError, match="no single distance"):
        centre_distance_um([first])


def test_report_of_the_arrangement_gives_both_matrices_and_their_distance(tmp_path):
    path = tmp_path / "placement.rst"
    write_report(arranged(), path, "pennant layout")
    text = path.read_text()
    print(text.splitlines()[8])
    assert "Array 1 matrix" in text and "Array 2 matrix" in text
    assert f"{centre_distance_um(arranged()):.2f} um apart" in text


@pytest.mark.parametrize("change, message", [
    (lambda entry: entry.pop("mirrored"), "has no 'mirrored'"),
    (lambda entry: entry.update(array=3), "is not 1 or 2"),
    (lambda entry: entry.update(mirrored="yes"), "is not true or false"),
    (lambda entry: entry.update(x_um=float("nan")), "is not a finite number"),
])
def test_garbled_arrangement_fails(tmp_path, change, message):
    path = tmp_path / "arrangement.json"
    write_arrangement(arranged(), path)
    data = json.loads(path.read_text())
    change(data["matrices"][0])
    path.write_text(json.dumps(data))
    with pytest.raises(KitError, match=message):
        read_arrangement(path)


def test_array_listed_twice_fails(tmp_path):
    path = tmp_path / "arrangement.json"
    write_arrangement([arranged()[0], arranged()[0]], path)
    with pytest.raises(KitError, match="lists array 1 more than once"):
        read_arrangement(path)


def test_matrix_with_a_slice_of_the_other_array_fails(tmp_path):
    first, second = arranged()
    path = tmp_path / "arrangement.json"
    write_arrangement([first, replace(second, array=1)], path)
    with pytest.raises(KitError, match="holds slices of array 2"):
        read_arrangement(path)


def test_missing_or_unreadable_arrangement_fails(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        read_arrangement(tmp_path / "absent.json")
    path = tmp_path / "garbled.json"
    path.write_text('{"matrices": [')
    with pytest.raises(KitError, match="cannot be read"):
        read_arrangement(path)
    path.write_text('{"generator": "x"}')
    with pytest.raises(KitError, match="no list of matrices"):
        read_arrangement(path)


# Banded placement of the load matrix

def banded_groups(counts):
    # Groups of array 1 from {group: count}, with names numbered per group
    entries = []
    for group, count in counts.items():
        entries += [(f"XL1{group}_{index:03d}", 1, group) for index in range(count)]
    return groups_from_names(entries)


def banded_nets(found):
    return {(array, str(group)): f"p{array}_{group}" for array, group, _, _ in found}


def test_banded_placement_is_point_symmetric_in_every_even_group():
    found = banded_groups({"f": 20, "0": 3, "1": 6, "2": 12})
    matrix = placement.place_banded(found, 5, 9, 2.0, 1.0, banded_nets(found), 3)
    check_placement(matrix, found)
    for (array, group), centroid in centroids(matrix).items():
        print(f"group {group}: centroid offset {centroid.offset_pitch:.3f} pitch", flush=True)
        if group != "0":
            assert centroid.offset_pitch == pytest.approx(0.0, abs=1e-12)


def test_banded_rows_carry_at_most_the_given_nets():
    found = banded_groups({"f": 20, "0": 3, "1": 6, "2": 12})
    matrix = placement.place_banded(found, 5, 9, 2.0, 1.0, banded_nets(found), 3)
    for row in range(matrix.rows):
        groups = {site.group for site in matrix.sites if site.row == row and site.kind == "slice"}
        assert len(groups) <= 3


def test_banded_row_past_its_nets_fails():
    found = banded_groups({"f": 4, "0": 2, "1": 2, "2": 2, "3": 2})
    with pytest.raises(KitError, match="gate nets"):
        placement.place_banded(found, 13, 1, 2.0, 1.0, banded_nets(found), 2)


@pytest.mark.parametrize("order", [("0", "1"), ("1", "0")])
def test_smallest_odd_group_takes_the_centre_in_either_order(order):
    counts = {"f": 8, order[0]: 3 if order[0] == "0" else 5, order[1]: 3 if order[1] == "0" else 5}
    found = banded_groups(counts)
    matrix = placement.place_banded(found, 5, 5, 1.0, 1.0, banded_nets(found), 3)
    centre = matrix.site_at(matrix.columns // 2, matrix.rows // 2)
    assert centre.group == "0"


def test_banded_matrix_too_small_fails():
    found = banded_groups({"f": 40})
    with pytest.raises(KitError, match="do not fit"):
        placement.place_banded(found, 3, 3, 1.0, 1.0, banded_nets(found), 3)


def test_banded_group_without_a_net_fails():
    found = banded_groups({"f": 4, "0": 2})
    with pytest.raises(KitError, match="no gate net"):
        placement.place_banded(found, 3, 3, 1.0, 1.0, {(1, "f"): "vbp"}, 3)


def test_banded_size_is_the_smallest_that_holds_the_slices():
    found = banded_groups({"f": 66, "0": 11, "1": 22, "2": 44, "3": 88})
    columns, rows = placement.banded_size(found, 14.21, 3.7)
    print(f"banded size {columns} x {rows}", flush=True)
    assert columns % 2 == 1 and rows % 2 == 1
    assert columns * rows >= 231
    width, height = (columns + 2) * 14.21, (rows + 2) * 3.7
    assert max(width, height) / min(width, height) <= 1.5
    smaller = [(c, r) for c in range(1, columns, 2) for r in range(1, 200, 2)
               if c * r >= 232 and max((c + 2) * 14.21, (r + 2) * 3.7) / min((c + 2) * 14.21, (r + 2) * 3.7) <= 1.5
               and c * r < columns * rows]
    assert not smaller


def test_banded_size_with_an_impossible_aspect_fails():
    found = banded_groups({"f": 4})
    with pytest.raises(KitError, match="aspect"):
        placement.banded_size(found, 1.0, 1.0, aspect_max=0.5)


def test_banded_report_gives_every_row_and_group(tmp_path):
    found = banded_groups({"f": 20, "0": 3, "1": 6, "2": 12})
    matrix = placement.place_banded(found, 5, 9, 2.0, 1.0, banded_nets(found), 3)
    path = tmp_path / "loads.rst"
    placement.write_banded_report(matrix, banded_nets(found), path, "pennant layout")
    text = path.read_text()
    print(text, flush=True)
    assert text.startswith(".. Generated by pennant layout. Do not edit.")
    for row in range(1, 10):
        assert f"\n{row} " in text
    for group in ("fixed", "bit 0", "bit 1", "bit 2"):
        assert f"1      {group}" in text
