"""Slice matrix placement."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

from pennant.kit import KitError

# Largest centroid offset of a group, in pitches
CENTROID_TOLERANCE_PITCH = 0.35

KINDS = ("slice", "half", "dummy", "ring")
ACTIVE = ("slice", "half")
WEIGHTS = {"slice": 1.0, "half": 0.5}
SITE_KEYS = ("column", "row", "kind", "array", "group", "name")
MATRIX_KEYS = ("columns", "rows", "pitch_x_um", "pitch_y_um", "sites")
ARRANGEMENT_KEYS = ("array", "x_um", "y_um", "mirrored")


@dataclass(frozen=True)
class Site:
    column: int
    row: int
    kind: str
    array: int | None
    group: str | None
    name: str | None


@dataclass(frozen=True)
class Centroid:
    dx_pitch: float
    dy_pitch: float
    offset_pitch: float
    dx_um: float
    dy_um: float
    offset_um: float
    weight: float


@dataclass
class Placement:
    columns: int
    rows: int
    pitch_x_um: float
    pitch_y_um: float
    sites: list[Site]

    def site_at(self, column, row):
        for site in self.sites:
            if site.column == column and site.row == row:
                return site
        raise KitError(f"placement has no site at column {column}, row {row}")

    def groups(self):
        # Collect the slice and half sites of each group, arrays and groups in order
        found = {}
        for site in self.sites:
            if site.kind in ACTIVE:
                found.setdefault((site.array, site.group), []).append(site)
        return {key: found[key] for key in sorted(found, key=group_order)}

    def centre(self):
        return (self.columns - 1) / 2, (self.rows - 1) / 2

    @property
    def width_um(self):
        return self.columns * self.pitch_x_um

    @property
    def height_um(self):
        return self.rows * self.pitch_y_um

    @property
    def area_um2(self):
        return self.width_um * self.height_um

    @property
    def aspect(self):
        return max(self.width_um, self.height_um) / min(self.width_um, self.height_um)


@dataclass
class Placed:
    """One array's matrix in the arrays cell.

    x_um and y_um place the matrix's site origin. A mirrored matrix is flipped about
    a vertical line, so that a site at local x lies at x_um - x.
    """

    array: int
    x_um: float
    y_um: float
    mirrored: bool
    placement: Placement

    def centre_um(self):
        # Centre of the matrix with its ring, in the arrays cell
        half_x, half_y = self.placement.width_um / 2, self.placement.height_um / 2
        return (self.x_um - half_x if self.mirrored else self.x_um + half_x), self.y_um + half_y


def centre_distance_um(matrices):
    """Distance in um between the centres of the two matrices of an arrangement."""
    if len(matrices) != 2:
        raise KitError(f"an arrangement of {len(matrices)} matrices has no single distance between centres")
    (x1, y1), (x2, y2) = (placed.centre_um() for placed in matrices)
    return math.hypot(x2 - x1, y2 - y1)


def group_order(key):
    # Order by array, then the fixed group, then the bits
    array, group = key
    return array, -1 if group == "f" else int(group)


def groups_from_names(names):
    """Groups of a slice list, as (array, group, count, names).

    Each entry of the list is (name, array, group) as slice_names gives it, or
    (name, array, group, 0.5) for a half slice. A group whose count ends in .5
    lists its half slice last.
    """
    slices = {}
    halves = {}
    seen = set()
    for entry in names:
        # Read one slice and its weight
        if len(entry) == 3:
            name, array, group = entry
            weight = 1.0
        elif len(entry) == 4:
            name, array, group, weight = entry
        else:
            raise KitError(f"slice list entry {entry!r} is not (name, array, group) or (name, array, group, weight)")
        if name in seen:
            raise KitError(f"slice {name} is named twice in the slice list")
        seen.add(name)
        key = (int(array), str(group))

        # Keep halves apart, since each becomes a half site
        if weight == 1:
            slices.setdefault(key, []).append(name)
        elif weight == 0.5:
            if key in halves:
                raise KitError(f"array {key[0]} group {key[1]} has more than one half slice")
            halves[key] = name
            slices.setdefault(key, [])
        else:
            raise KitError(f"slice {name} has weight {weight}, not 1 or 0.5")

    found = []
    for key in sorted(slices, key=group_order):
        group_names = list(slices[key])
        count = float(len(group_names))
        if key in halves:
            group_names.append(halves[key])
            count += 0.5
        found.append((key[0], key[1], count, group_names))
    return found


def interior_fits(columns, rows, pairs, leftovers):
    # Test whether the pairs and the leftover sites fit an interior
    centre = columns * rows % 2 == 1
    shared = leftovers - 1 if centre and leftovers else leftovers
    return columns * rows // 2 >= pairs + math.ceil(shared / 2)


def interior_size(pairs, leftovers, pitch_x_um, pitch_y_um, aspect_max):
    # Find the smallest interior whose outline with the ring meets the aspect limit
    least = 2 * pairs + leftovers
    if least < 1:
        raise KitError("the slice list is empty")
    best = None

    # Search past the site count, since a steep pitch ratio can ask for a single long row
    limit = least + int(aspect_max * 3 * max(pitch_x_um / pitch_y_um, pitch_y_um / pitch_x_um)) + 4
    for columns in range(1, limit + 1):
        width = (columns + 2) * pitch_x_um
        rows = max(1, math.ceil(least / columns), math.ceil(width / (aspect_max * pitch_y_um) - 2 - 1e-9))
        while (rows + 2) * pitch_y_um <= aspect_max * width * (1 + 1e-12):
            height = (rows + 2) * pitch_y_um
            aspect = max(width, height) / min(width, height)
            if interior_fits(columns, rows, pairs, leftovers) and aspect <= aspect_max * (1 + 1e-12):
                key = (columns * rows, aspect, rows)
                if best is None or key < best[0]:
                    best = (key, columns, rows)
                break
            rows += 1
    if best is None:
        raise KitError(f"no slice matrix of {least} sites has an aspect ratio of at most {aspect_max}")
    return best[1], best[2]


def check_pitches(pitch_x_um, pitch_y_um, where):
    # Refuse a pitch of nan, which passes every comparison with 0
    for pitch in (pitch_x_um, pitch_y_um):
        if isinstance(pitch, bool) or not isinstance(pitch, (int, float)) or not math.isfinite(pitch) or pitch <= 0:
            raise KitError(f"{where}: pitches {pitch_x_um} um by {pitch_y_um} um must be finite and positive")


def place(groups, pitch_x_um, pitch_y_um, aspect_max=1.5):
    """Place the groups point-symmetric about the centre of a ringed matrix."""
    check_pitches(pitch_x_um, pitch_y_um, "slice matrix")

    # Split each group into mirror pairs and leftover sites
    pair_names = []
    leftovers = []
    for array, group, count, names in groups:
        group = str(group)
        if not valid_group(group) or array not in (1, 2) or (array, group) in dict(pair_names):
            raise KitError(f"array {array} group {group} is not a known group or is listed twice")
        whole = math.floor(count)
        half = count - whole
        if half not in (0, 0.5) or len(names) != whole + (1 if half else 0):
            raise KitError(f"array {array} group {group}: {len(names)} names for a count of {count}")
        pair_names.append(((array, group), [(names[2 * index], names[2 * index + 1]) for index in range(whole // 2)]))
        if whole % 2:
            leftovers.append((count, group_order((array, group)), "slice", array, group, names[whole - 1]))
        if half:
            leftovers.append((count, group_order((array, group)), "half", array, group, names[whole]))

    # Give the closest leftover sites to the smallest groups
    leftovers.sort(key=lambda item: (item[0], item[1], item[2]))
    pairs_needed = sum(len(pairs) for _, pairs in pair_names)
    columns, rows = interior_size(pairs_needed, len(leftovers), pitch_x_um, pitch_y_um, aspect_max)

    # Order the interior sites from the centre outward, in um
    def distance(site):
        x = (2 * site[0] - columns + 1) * pitch_x_um
        y = (2 * site[1] - rows + 1) * pitch_y_um
        return round(x * x + y * y, 6), site[1], site[0]

    def mirror(site):
        return columns - 1 - site[0], rows - 1 - site[1]

    interior = sorted(((column, row) for row in range(rows) for column in range(columns)), key=distance)
    centre = interior[0] if columns * rows % 2 else None
    mirror_pairs = []
    taken = set()
    for site in interior:
        if site != centre and site not in taken:
            mirror_pairs.append((site, mirror(site)))
            taken.update((site, mirror(site)))

    # Put the leftovers on the centre site, then two to a mirror pair
    placed = {}
    queue = list(leftovers)
    if centre is not None and queue:
        placed[centre] = queue.pop(0)[2:]
    next_pair = 0
    while queue:
        site, partner = mirror_pairs[next_pair]
        next_pair += 1
        placed[site] = queue.pop(0)[2:]
        placed[partner] = queue.pop(0)[2:] if queue else ("dummy", None, None, None)

    # Deal the remaining pairs to the groups in proportion to their pair counts
    pairs_of = dict(pair_names)
    given = {key: 0 for key in pairs_of}
    sizes = {key: len(pairs) for key, pairs in pairs_of.items()}

    def deficit(key, step):
        # Rank by the pairs a group lacks against its share, then by size and order
        array, group = group_order(key)
        return (step + 1) * sizes[key] / pairs_needed - given[key], sizes[key], -array, -group

    for step in range(pairs_needed):
        key = max((key for key in sizes if given[key] < sizes[key]), key=lambda key: deficit(key, step))
        first, second = pairs_of[key][given[key]]
        given[key] += 1
        site, partner = mirror_pairs[next_pair]
        next_pair += 1
        placed[site] = ("slice", key[0], key[1], first)
        placed[partner] = ("slice", key[0], key[1], second)

    return ringed(placed, columns, rows, pitch_x_um, pitch_y_um)


def ringed(placed, columns, rows, pitch_x_um, pitch_y_um):
    """Matrix of an interior with its ring, row by row from the bottom.

    placed maps interior sites (column, row) to (kind, array, group, name), and every
    other interior site is a spare dummy.
    """
    sites = []
    for row in range(rows + 2):
        for column in range(columns + 2):
            if row in (0, rows + 1) or column in (0, columns + 1):
                sites.append(Site(column, row, "ring", None, None, None))
                continue
            kind, array, group, name = placed.get((column - 1, row - 1), ("dummy", None, None, None))
            sites.append(Site(column, row, kind, array, group, name))
    return Placement(columns + 2, rows + 2, pitch_x_um, pitch_y_um, sites)


def centroids(placement):
    """Centroid offset of each group from the matrix centre, weighting a half slice 0.5."""
    centre_x, centre_y = placement.centre()
    found = {}
    for key, sites in placement.groups().items():
        weight = sum(WEIGHTS[site.kind] for site in sites)
        dx = sum(WEIGHTS[site.kind] * (site.column - centre_x) for site in sites) / weight
        dy = sum(WEIGHTS[site.kind] * (site.row - centre_y) for site in sites) / weight
        dx_um = dx * placement.pitch_x_um
        dy_um = dy * placement.pitch_y_um
        found[key] = Centroid(dx, dy, math.hypot(dx, dy), dx_um, dy_um, math.hypot(dx_um, dy_um), weight)
    return found


def mean_squared_radii(placement):
    """Mean squared distance from the centre in um2, of each group and of all slices."""
    centre_x, centre_y = placement.centre()

    def squared(site):
        x = (site.column - centre_x) * placement.pitch_x_um
        y = (site.row - centre_y) * placement.pitch_y_um
        return x * x + y * y

    found = {}
    total = weights = 0.0
    for key, sites in placement.groups().items():
        group_total = sum(WEIGHTS[site.kind] * squared(site) for site in sites)
        group_weight = sum(WEIGHTS[site.kind] for site in sites)
        found[key] = group_total / group_weight
        total += group_total
        weights += group_weight
    return found, total / weights if weights else 0.0


def check_sites(placement, where):
    # Check every site once, the ring on the border and the fields of each kind
    columns, rows = placement.columns, placement.rows
    if columns < 3 or rows < 3:
        raise KitError(f"{where}: a matrix of {columns} by {rows} sites has no room inside its ring")
    check_pitches(placement.pitch_x_um, placement.pitch_y_um, where)
    seen = set()
    names = set()
    for site in placement.sites:
        at = f"site at column {site.column}, row {site.row}"
        if not (0 <= site.column < columns and 0 <= site.row < rows):
            raise KitError(f"{where}: {at} lies outside the {columns} by {rows} matrix")
        if (site.column, site.row) in seen:
            raise KitError(f"{where}: {at} is repeated")
        seen.add((site.column, site.row))
        if site.kind not in KINDS:
            raise KitError(f"{where}: {at} has kind {site.kind!r}, not one of {', '.join(KINDS)}")
        border = site.column in (0, columns - 1) or site.row in (0, rows - 1)
        if border != (site.kind == "ring"):
            raise KitError(f"{where}: {at} is a {site.kind} site, but the ring must fill exactly the border")
        if site.kind in ACTIVE:
            if site.array not in (1, 2) or not valid_group(site.group) or not isinstance(site.name, str) or not site.name:
                raise KitError(f"{where}: {at} is a {site.kind} site without an array, group and name")
            if site.name in names:
                raise KitError(f"{where}: slice {site.name} is placed twice")
            names.add(site.name)
        elif (site.array, site.group, site.name) != (None, None, None):
            raise KitError(f"{where}: {at} is a {site.kind} site but names a slice")
    if len(seen) != columns * rows:
        missing = next((column, row) for row in range(rows) for column in range(columns) if (column, row) not in seen)
        raise KitError(f"{where}: site at column {missing[0]}, row {missing[1]} is missing")


def valid_group(group):
    return group == "f" or (isinstance(group, str) and group.isdigit())


def check_centroids(placement, tolerance_pitch=CENTROID_TOLERANCE_PITCH):
    """The group farthest off the centre, as (array, group, Centroid).

    Fails when any group's centroid lies more than tolerance_pitch from the centre.
    It checks the sites and centroids only, and check_placement also holds the
    groups to the slice list.
    """
    check_sites(placement, "placement")
    found = centroids(placement)
    if not found:
        raise KitError("placement has no slices, so no centroid can be checked")

    # Pick the worst group, the first one on a tie
    worst = None
    for key, centroid in found.items():
        if worst is None or centroid.offset_pitch > worst[1].offset_pitch:
            worst = (key, centroid)

    # Name every group past the tolerance, worst first
    past = sorted(((key, centroid) for key, centroid in found.items() if centroid.offset_pitch > tolerance_pitch),
                  key=lambda item: -item[1].offset_pitch)
    if past:
        listed = ", ".join(f"array {array} group {group} at {centroid.offset_pitch:.3f} pitches ({centroid.offset_um:.2f} um)"
                           for (array, group), centroid in past)
        raise KitError(f"centroid offset past the tolerance of {tolerance_pitch} pitches: {listed}")
    (array, group), centroid = worst
    return array, group, centroid


def check_groups(placement, groups):
    """Hold the placed groups, their slice counts and slice names to the groups of the slice list.

    groups is the list of groups_from_names, whose half slice comes last in its group.
    """
    # Name each slice's kind, as the slice list gives it and as it is placed
    wanted = {}
    for array, group, count, names in groups:
        whole = math.floor(count)
        kinds = {name: "slice" for name in names[:whole]}
        kinds.update((name, "half") for name in names[whole:])
        wanted[(int(array), str(group))] = (float(count), kinds)
    placed = {key: (sum(WEIGHTS[site.kind] for site in sites), {site.name: site.kind for site in sites})
              for key, sites in placement.groups().items()}
    if not wanted:
        raise KitError("the slice list is empty, so the placement cannot be checked against it")

    # Compare every group of either side
    problems = []
    for key in sorted(set(wanted) | set(placed), key=group_order):
        label = f"array {key[0]} group {key[1]}"
        if key not in placed:
            problems.append(f"{label} has none of its {number(wanted[key][0])} slices placed")
            continue
        if key not in wanted:
            problems.append(f"{label} is placed with {number(placed[key][0])} slices but is not in the slice list")
            continue
        (count, kinds), (placed_count, placed_kinds) = wanted[key], placed[key]
        if placed_count != count:
            problems.append(f"{label} has {number(placed_count)} slices placed, the slice list gives {number(count)}")
            continue
        strangers = sorted(set(placed_kinds) - set(kinds))
        if strangers:
            problems.append(f"{label} places {listed(strangers)}, which the slice list does not name in it")
            continue
        changed = [f"{name} as a {placed_kinds[name]}" for name, kind in sorted(kinds.items())
                   if placed_kinds[name] != kind]
        if changed:
            problems.append(f"{label} places {listed(changed)}, against the kinds of the slice list")
    if problems:
        raise KitError(f"placement does not match the slice list: {'; '.join(problems)}")


def listed(names, most=3):
    # Name the first few of a list of slices
    shown = ", ".join(names[:most])
    return shown if len(names) <= most else f"{shown} and {len(names) - most} more"


def check_placement(placement, groups, tolerance_pitch=CENTROID_TOLERANCE_PITCH):
    """The group farthest off the centre, as check_centroids gives it, of a placement that holds the slice list.

    Fails on a broken site, on a group, slice count or slice name that differs
    from groups, and on a centroid past tolerance_pitch.
    """
    check_sites(placement, "placement")
    check_groups(placement, groups)
    return check_centroids(placement, tolerance_pitch)


def matrix_lines(placement, extra, indent):
    # Write one matrix's fields, then its sites one a line
    head = dict(extra)
    head.update((key, getattr(placement, key)) for key in MATRIX_KEYS[:-1])
    lines = [indent + json.dumps(head)[1:-1] + ",", indent + '"sites": [']
    rows = [json.dumps({key: getattr(site, key) for key in SITE_KEYS}) for site in placement.sites]
    lines.append(",\n".join(f"{indent} {row}" for row in rows))
    lines.append(indent + "]")
    return lines


def write_placement(placement, path, command="pennant layout"):
    """Write the placement as JSON with one site a line."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)

    # Write the generator on the first line, as the other generated files do
    lines = ['{"generator": ' + json.dumps(f"generated by {command}, do not edit") + ","]
    lines += matrix_lines(placement, {}, " ")
    lines[-1] += "}"
    path.write_text("\n".join(lines) + "\n")


def write_arrangement(matrices, path, command="pennant layout"):
    """Write the matrices of the arrays cell, each with its array, origin and mirror, as JSON."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ['{"generator": ' + json.dumps(f"generated by {command}, do not edit") + ",", ' "matrices": [']
    for index, placed in enumerate(matrices):
        extra = {key: getattr(placed, key) for key in ARRANGEMENT_KEYS}
        body = matrix_lines(placed.placement, extra, "   ")
        lines.append("  {")
        lines += body
        lines.append("  }" + ("," if index < len(matrices) - 1 else ""))
    lines.append(" ]}")
    path.write_text("\n".join(lines) + "\n")


def read_json(path, where):
    # Read a JSON table
    if not path.is_file():
        raise KitError(f"{where} does not exist")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"{where} cannot be read: {error}") from error
    if not isinstance(data, dict):
        raise KitError(f"{where} does not hold a table")
    return data


def parse_matrix(data, where):
    # Check the matrix fields
    for key in MATRIX_KEYS:
        if key not in data:
            raise KitError(f"{where} has no '{key}'")
    for key in ("columns", "rows"):
        if isinstance(data[key], bool) or not isinstance(data[key], int):
            raise KitError(f"{where}: '{key}' = {data[key]!r} is not a whole number")
    for key in ("pitch_x_um", "pitch_y_um"):
        if isinstance(data[key], bool) or not isinstance(data[key], (int, float)):
            raise KitError(f"{where}: '{key}' = {data[key]!r} is not a number")
    if not isinstance(data["sites"], list):
        raise KitError(f"{where}: 'sites' is not a list")

    # Read each site with all its keys
    sites = []
    for index, entry in enumerate(data["sites"]):
        if not isinstance(entry, dict):
            raise KitError(f"{where}: site {index} is not a table")
        missing = [key for key in SITE_KEYS if key not in entry]
        if missing:
            raise KitError(f"{where}: site {index} has no '{missing[0]}'")
        for key in ("column", "row"):
            if isinstance(entry[key], bool) or not isinstance(entry[key], int):
                raise KitError(f"{where}: site {index} has {key} {entry[key]!r}, not a whole number")
        sites.append(Site(*(entry[key] for key in SITE_KEYS)))

    placement = Placement(data["columns"], data["rows"], float(data["pitch_x_um"]), float(data["pitch_y_um"]), sites)
    check_sites(placement, where)
    return placement


def read_placement(path):
    """Read and check a placement file of write_placement."""
    path = Path(path)
    where = f"placement file {path}"
    return parse_matrix(read_json(path, where), where)


def read_arrangement(path):
    """Read and check an arrangement file of write_arrangement, as a list of Placed.

    Each matrix must hold the slices of its own array alone, and no array may appear twice.
    """
    path = Path(path)
    where = f"arrangement file {path}"
    data = read_json(path, where)
    matrices = data.get("matrices")
    if not isinstance(matrices, list) or not matrices:
        raise KitError(f"{where} has no list of matrices")
    found = []
    for index, entry in enumerate(matrices):
        at = f"{where}, matrix {index}"
        if not isinstance(entry, dict):
            raise KitError(f"{at} is not a table")
        missing = [key for key in ARRANGEMENT_KEYS if key not in entry]
        if missing:
            raise KitError(f"{at} has no '{missing[0]}'")
        array, mirrored = entry["array"], entry["mirrored"]
        if array not in (1, 2) or isinstance(array, bool):
            raise KitError(f"{at}: array {array!r} is not 1 or 2")
        if not isinstance(mirrored, bool):
            raise KitError(f"{at}: 'mirrored' = {mirrored!r} is not true or false")
        origin = []
        for key in ("x_um", "y_um"):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise KitError(f"{at}: '{key}' = {value!r} is not a finite number")
            origin.append(float(value))
        placement = parse_matrix(entry, at)
        strangers = {site.array for site in placement.sites if site.kind in ACTIVE} - {array}
        if strangers:
            raise KitError(f"{at} is the matrix of array {array} but holds slices of array {min(strangers)}")
        found.append(Placed(array, origin[0], origin[1], mirrored, placement))
    arrays = [placed.array for placed in found]
    if len(set(arrays)) != len(arrays):
        raise KitError(f"{where} lists array {max(arrays, key=arrays.count)} more than once")
    return found


def group_label(group):
    return "fixed" if group == "f" else f"bit {group}"


def rst_table(header, rows):
    # Lay out a simple reStructuredText table
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule, *(line(row) for row in rows), rule]


def number(value):
    return f"{value:g}"


def matrix_section(placement, heading, mirrored=False):
    """Lines of one matrix's table and centroids under a section heading."""
    found = centroids(placement)
    radii, matrix_radius = mean_squared_radii(placement)
    kinds = {kind: sum(site.kind == kind for site in placement.sites) for kind in KINDS}
    columns, rows = placement.columns, placement.rows
    lines = [heading, "-" * len(heading), ""]
    lines += rst_table(("Quantity", "Value"), [
        ("Sites without ring", f"{columns - 2} x {rows - 2}"),
        ("Sites with ring", f"{columns} x {rows}"),
        ("Pitch", f"{placement.pitch_x_um:g} um x {placement.pitch_y_um:g} um"),
        ("Width", f"{placement.width_um:.1f} um"),
        ("Height", f"{placement.height_um:.1f} um"),
        ("Area", f"{placement.area_um2:.0f} um2"),
        ("Aspect ratio", f"{placement.aspect:.3f}"),
        ("Slice sites", str(kinds["slice"])),
        ("Half slice sites", str(kinds["half"])),
        ("Spare dummy sites", str(kinds["dummy"])),
        ("Ring dummy sites", str(kinds["ring"])),
        ("Mean squared radius of all slices", f"{matrix_radius:.0f} um2"),
    ])

    # Tabulate each group's centroid and spread, in the cell's sense of x, adding 0.0 so that no -0.000 is printed
    sense = -1 if mirrored else 1
    lines += [""]
    table = []
    for (array, group), centroid in found.items():
        table.append((array, group_label(group), number(centroid.weight),
                      f"{sense * centroid.dx_pitch + 0.0:+.3f}", f"{centroid.dy_pitch:+.3f}",
                      f"{sense * centroid.dx_um + 0.0:+.2f}", f"{centroid.dy_um:+.2f}",
                      f"{centroid.offset_pitch:.3f}", f"{centroid.offset_um:.2f}",
                      f"{radii[(array, group)]:.0f}", f"{radii[(array, group)] / matrix_radius:.2f}"))
    lines += rst_table(("Array", "Group", "Slices", "dx pitch", "dy pitch", "dx um", "dy um",
                        "Offset pitch", "Offset um", "Radius um2", "Ratio"), table)

    # State the worst group against the tolerance
    if found:
        (array, group), centroid = max(found.items(), key=lambda item: item[1].offset_pitch)
        inside = "inside" if centroid.offset_pitch <= CENTROID_TOLERANCE_PITCH else "past"
        lines += ["", f"The worst group is array {array} {group_label(group)} at {centroid.offset_pitch:.3f} pitches "
                  f"({centroid.offset_um:.2f} um), {inside} the tolerance of {CENTROID_TOLERANCE_PITCH} pitches."]
    return lines + [""]


def write_report(matrices, path, command):
    """Write each matrix and the centroid of each of its groups as reStructuredText.

    matrices is a single Placement, or the list of Placed of the arrays cell, whose
    report also gives the distance between the matrix centres.
    """
    single = isinstance(matrices, Placement)
    placed = [Placed(0, 0.0, 0.0, False, matrices)] if single else list(matrices)
    weight = sum(centroid.weight for entry in placed for centroid in centroids(entry.placement).values())

    # Describe the matrices
    title = "Slice matrix placement"
    lines = [f".. Generated by {command}. Do not edit.", "", title, "=" * len(title), "",
             "Design", "------", ""]
    if single:
        placement = matrices
        lines += [f"The matrix holds {number(weight)} slices in {placement.columns - 2} columns and "
                  f"{placement.rows - 2} rows of sites."]
    else:
        lines += [f"The arrays hold {number(weight)} slices in {len(placed)} matrices, one for each array, side by side.",
                  "The second matrix is mirrored about the vertical axis between them, and the bottom ring rows",
                  "of both are level."]
    lines += ["A ring of dummy slices surrounds each matrix on all four sides. Each group is placed",
              "point-symmetric about the centre of its own matrix, so a group of even slice count has its centroid there.",
              "A group of odd count, or with a half slice, puts its leftover site on the sites closest to the centre.",
              f"The check fails when a group's centroid lies more than {CENTROID_TOLERANCE_PITCH} pitches from its",
              "matrix centre. It counts dx in x pitches and dy in y pitches, with x in the sense of the arrays cell.",
              "A half slice weighs 0.5. The radius column compares the group's mean squared radius with that of",
              "all slices of its matrix.", ""]
    if not single:
        rows = [(f"array {entry.array}", f"{entry.centre_um()[0]:.2f} um", f"{entry.centre_um()[1]:.2f} um",
                 "yes" if entry.mirrored else "no") for entry in placed]
        lines += rst_table(("Matrix", "Centre x", "Centre y", "Mirrored"), rows)
        if len(placed) == 2:
            lines += ["", f"The two centres lie {centre_distance_um(placed):.2f} um apart."]
        lines += [""]

    # Give each matrix its section
    for entry in placed:
        heading = "Matrix" if single else f"Array {entry.array} matrix"
        lines += matrix_section(entry.placement, heading, entry.mirrored)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip("\n") + "\n")


# Banded placement of the load matrix

def band_capacity(columns, rows):
    # Mirror pairs of the middle row and of each row pair, and whether a centre site exists
    middle = columns // 2 if rows % 2 else 0
    return middle, columns, columns % 2 == 1 and rows % 2 == 1


def place_banded(groups, columns, rows, pitch_x_um, pitch_y_um, nets, most_nets):
    """Place the groups point-symmetric about the centre, a few groups to a row.

    Each row pair (r, rows - 1 - r) holds mirror pairs of sites, and the middle row of an
    odd row count holds mirror pairs within itself. The groups fill the middle row first and
    then the row pairs outward, smallest group first, so that each row carries the gate nets
    of few groups. nets maps (array, group) to the gate net of that group; a row whose
    slices need more than most_nets gate nets fails. The smallest odd group takes the centre
    site and every other odd group a site beside it, with a dummy as its partner.
    """
    check_pitches(pitch_x_um, pitch_y_um, "banded matrix")
    if columns < 1 or rows < 1:
        raise KitError(f"a banded matrix of {columns} by {rows} sites has no interior")

    # Split each group into mirror pairs and a leftover site
    ordered = sorted(groups, key=lambda item: (item[2], group_order((item[0], str(item[1])))))
    stream = []
    leftovers = []
    for array, group, count, names in ordered:
        group = str(group)
        key = (array, group)
        if key not in nets:
            raise KitError(f"array {array} group {group} has no gate net")
        if count != int(count) or len(names) != count:
            raise KitError(f"array {array} group {group}: {len(names)} names for a count of {count}; "
                           f"the banded matrix places whole slices only")
        whole = int(count)
        stream += [(key, names[2 * index], names[2 * index + 1]) for index in range(whole // 2)]
        if whole % 2:
            leftovers.append((key, names[whole - 1]))

    # Fill the centre and the sites beside it with the leftovers
    middle_pairs, row_pairs, has_centre = band_capacity(columns, rows)
    mid_row, mid_column = rows // 2, columns // 2
    placed = {}
    queue = list(leftovers)
    if queue and has_centre:
        key, name = queue.pop(0)
        placed[(mid_column, mid_row)] = ("slice", key, name)
    beside = []
    if rows % 2:
        beside = sorted(((column, mid_row) for column in range(columns // 2)), key=lambda site: -site[0])
    if len(queue) > len(beside):
        raise KitError(f"{len(queue)} odd groups need sites beside the centre, and the middle row has {len(beside)}")
    for (key, name), site in zip(queue, beside):
        placed[site] = ("slice", key, name)
        placed[(columns - 1 - site[0], rows - 1 - site[1])] = ("dummy", None, None)
    middle_free = [site for site in sorted(((column, mid_row) for column in range(columns // 2)), key=lambda site: -site[0])
                   if site not in placed] if rows % 2 else []

    # Deal the pairs to the middle row, then to the row pairs outward
    bands = [middle_free] if rows % 2 else []
    for step in range(1, rows // 2 + 1):
        low = mid_row - step if rows % 2 else rows // 2 - step
        bands.append([(column, low) for column in range(columns)])
    capacity = sum(len(band) for band in bands)
    if len(stream) > capacity:
        raise KitError(f"{len(stream)} mirror pairs do not fit the {capacity} of a {columns} by {rows} banded matrix")
    position = 0
    for band in bands:
        chunk = stream[position:position + len(band)]
        position += len(chunk)

        # Interleave the chunk's groups along the row
        by_group = {}
        for entry in chunk:
            by_group.setdefault(entry[0], []).append(entry)
        dealt = []
        while any(by_group.values()):
            for key in list(by_group):
                if by_group[key]:
                    dealt.append(by_group[key].pop(0))
        for site, (key, first, second) in zip(band, dealt):
            placed[site] = ("slice", key, first)
            placed[(columns - 1 - site[0], rows - 1 - site[1])] = ("slice", key, second)

    # Hold every row to its share of gate nets
    for row in range(rows):
        used = {nets[entry[1]] for (column, site_row), entry in placed.items() if site_row == row and entry[0] == "slice"}
        if len(used) > most_nets:
            raise KitError(f"row {row} of the banded matrix needs {len(used)} gate nets ({', '.join(sorted(used))}), "
                           f"more than the {most_nets} that a row carries")

    # Build the matrix with its ring
    entries = {site: (kind, key[0], key[1], name) if kind == "slice" else ("dummy", None, None, None)
               for site, (kind, key, name) in placed.items()}
    return ringed(entries, columns, rows, pitch_x_um, pitch_y_um)


def banded_size(groups, pitch_x_um, pitch_y_um, aspect_max=1.5):
    """Smallest interior of odd columns and rows that holds the groups, with the ring within aspect_max."""
    check_pitches(pitch_x_um, pitch_y_um, "banded matrix")
    pairs = sum(int(count) // 2 for _, _, count, _ in groups)
    odd = sum(int(count) % 2 for _, _, count, _ in groups)
    best = None
    for columns in range(1, 200, 2):
        for rows in range(1, 400, 2):
            middle, row_pairs, centre = band_capacity(columns, rows)
            beside = columns // 2
            if odd - (1 if centre and odd else 0) > beside:
                continue
            used_beside = max(0, odd - 1)
            if pairs > middle - used_beside + row_pairs * (rows // 2):
                continue
            width, height = (columns + 2) * pitch_x_um, (rows + 2) * pitch_y_um
            aspect = max(width, height) / min(width, height)
            if aspect <= aspect_max:
                key = (columns * rows, aspect)
                if best is None or key < best[0]:
                    best = (key, columns, rows)
                break
            if height > width:
                break
    if best is None:
        raise KitError(f"no banded matrix of {2 * pairs + odd} slices has an aspect ratio of at most {aspect_max}")
    return best[1], best[2]


def write_banded_report(placement, nets, path, command):
    """Write the load matrix, each group's centroid and each row's gate nets as reStructuredText.

    nets maps (array, group) to the gate net of that group.
    """
    weight = sum(centroid.weight for centroid in centroids(placement).values())
    title = "Load matrix placement"
    lines = [f".. Generated by {command}. Do not edit.", "", title, "=" * len(title), "",
             "Design", "------", "",
             f"The load matrix holds {number(weight)} slices of both arrays in {placement.columns - 2} columns and "
             f"{placement.rows - 2} rows of sites,",
             "with a ring of dummy slices on all four sides. Each group is placed point-symmetric about the matrix",
             "centre. The groups fill the middle row first and then the row pairs outward, smallest group first,",
             "and each row interleaves the few groups it holds, so that a row carries few gate lines.",
             "The smallest group of odd count takes the centre site, and another odd group a site beside it with",
             "a dummy as its partner. The radius column shows how far each group's spread differs from that of",
             "all slices, which the banding trades for the short rows.", ""]
    lines += matrix_section(placement, "Matrix")

    # Tabulate the gate nets of each inner row, top row first
    heading = "Gate nets of each row"
    lines += [heading, "-" * len(heading), ""]
    table = []
    for row in range(placement.rows - 2, 0, -1):
        found = {}
        for site in placement.sites:
            if site.row == row and site.kind in ACTIVE:
                net = nets[(site.array, site.group)]
                found[net] = found.get(net, 0) + 1
        table.append((str(row), ", ".join(f"{net} ({count})" for net, count in sorted(found.items())) or "none"))
    lines += rst_table(("Row", "Gate nets (slices)"), table)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip("\n") + "\n")
