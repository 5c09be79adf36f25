"""CMFB and bias cell layout."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from pennant.kit import KitError
from pennant.layout_cell import (
    DIFF,
    INSTANCE_NAME_PROPERTY,
    LI,
    LICON,
    MCON,
    MET1,
    MET2,
    MET3,
    NSDM,
    POLY,
    PSDM,
    TAP,
    VIA1,
    VIA2,
    geometry_of,
    read_geometry,
)
from pennant.layout_devices import Variant
from pennant.layout_slice import MET2_PITCH, MET2_WIDTH, MET3_WIDTH, TAP_CUT, VIA1_SIZE, VIA2_SIZE, WIRE, StackBuilder

NWELL = (64, 20)

# Implant and marker layers of a variant, which a tap band must clear
MARKERS = (NSDM, PSDM, (125, 44), (95, 20))

# Tap strips, in nm from their centre line
TAP_BAND_HALF = 345
TAP_HALF = 205
TAP_MET1_HALF = 250
TAP_CUT_PITCH = 600
TAP_CUT_INSET = 300

# Vertical clearances, in nm. A device diffusion keeps 300 from a tap (difftap.3 asks 270), a met2 track
# centre keeps 550 from a tap centre line so that the strip's met1 pad clears the tap's met1, and a poly
# end keeps 100 from the tap diffusion.
DIFF_TO_TAP = 300
TRACK_TO_TAP = 550
POLY_TO_TAP = 100
PAD_TO_TRACK = 300
CHANNEL_TO_TAP = 600
STRIP_PAD_HALF = 160

# N-well past the n-tap diffusion and the widest row, in nm (nwell.5 asks 180 round an n-tap)
NWELL_MARGIN = 400

# Tap strips and tracks run this far past the widest row, in nm
SIDE_MARGIN = 600

# Met3 columns that join the rows, in nm. A column that meets one track alone is drawn
# COLUMN_LEAST long, since a short one would miss the 0.24 um2 of met3.6.
COLUMN_PITCH = 1400
COLUMN_END = 250
COLUMN_LEAST = 1200

# Largest walk the sense row search takes, in gates
WALK_LIMIT = 28


@dataclass(frozen=True)
class Finger:
    """One gate of a row: its device (None for a dummy), the nets of the strips on either side, and its gate net."""

    device: object
    left: str
    right: str
    gate: str


@dataclass
class Row:
    """One finger row drawn from one variant, with its pads up or mirrored to face down."""

    name: str
    variant: Variant
    pads_up: bool
    tracks: list
    supply: object = None
    fingers: list = field(default_factory=list)
    origin: int = 0
    track_y: dict = field(default_factory=dict)


@dataclass
class Tap:
    net: str
    nwell: bool
    y: int = 0


@dataclass
class Channel:
    nets: list
    y: dict = field(default_factory=dict)


@dataclass
class Group:
    """Devices that share one arrangement, drawn in the rows named."""

    name: str
    devices: list
    rows: list
    source: object = None


@dataclass
class Drawn:
    """A drawn cell with what the report gives of it."""

    cell: object
    width: int
    height: int
    rows: list
    offsets: dict


# Devices of the sizing


def named_devices(body, cell, names):
    # Find the devices by name and refuse a missing one
    devices = {device["name"]: device for device in body["devices"]}
    missing = [name for name in names if name not in devices]
    if missing:
        raise KitError(f"{cell} of the sizing has no device {', '.join(missing)}")
    return [devices[name] for name in names]


def check_matched(devices, cell, what):
    # Refuse devices of one row that differ in model, finger or count
    first = devices[0]
    for device in devices[1:]:
        for key in ("model", "w", "l", "nf"):
            if device[key] != first[key]:
                raise KitError(f"{cell}: {what} {first['name']} and {device['name']} differ in {key} "
                               f"({first[key]} and {device[key]}), so they cannot share one row")


def row_variant(model, width, length, fingers):
    short = model.removeprefix("sky130_fd_pr__")
    name = f"{short}_w{width:g}_l{length:g}_nf{fingers}_gate_top".replace(".", "p")
    return Variant(name, model, float(width), float(length), int(fingers), "top")


def source_rows(devices, count):
    """Gates of each of count rows of devices that share their source, two a drain strip, with a dummy at each end."""
    units = sum(device["nf"] // 2 for device in devices)
    singles = sum(device["nf"] % 2 for device in devices)
    if units % count or singles not in (0, count, 2 * count):
        names = ", ".join(f"{device['name']} ({device['nf']})" for device in devices)
        raise KitError(f"the fingers of {names} do not fill {count} rows of equal length")
    return 2 * units // count + singles // count + 2


# Cell plans


CMFB_SENSE = ("MC1", "MC1R", "MC2", "MC2R")
CMFB_TAILS = ("MCT1", "MCT2")
CMFB_LOADS = ("MCX", "MCY", "MTRP", "MTRN")
CMFB_LOAD_ROWS = 4
CMFB_TAIL_ROWS = 2
CMFB_COLUMNS = ("vss", "c1", "outp", "x", "vcm", "vbn", "y", "outn", "c2", "vdd")

BIAS_MIRROR = ("MBN", "MBM")
BIAS_DIODE = ("MBP",)
BIAS_DIODE_ROWS = 6
BIAS_COLUMNS = ("vss", "ibias", "vbp", "vdd")


def cmfb_plan(body):
    """Groups and the bottom-up stack of the CMFB: tails, sense row, then the PMOS loads in their n-well."""
    cell = "pga_cmfb"
    sense = named_devices(body, cell, CMFB_SENSE)
    tails = named_devices(body, cell, CMFB_TAILS)
    loads = named_devices(body, cell, CMFB_LOADS)
    check_matched(sense, cell, "sense devices")
    check_matched(tails, cell, "tails")
    check_matched(loads, cell, "loads")
    sense_ends(sense, cell)
    tail_source = common_source(tails, cell)
    load_source = common_source(loads, cell)

    # Rows of each group
    first = sense[0]
    sense_row = Row("sense", row_variant(first["model"], first["w"], first["l"], 4 * first["nf"] + 2), True,
                    tracks=sorted({device["d"] for device in sense}) + sorted({device["s"] for device in sense}))
    first = tails[0]
    tail_variant = row_variant(first["model"], first["w"], first["l"], source_rows(tails, CMFB_TAIL_ROWS))
    tail_nets = [device["d"] for device in tails]
    tail_rows = [Row(f"tail{index}", tail_variant, index % 2 == 0, list(tail_nets), tail_source)
                 for index in range(CMFB_TAIL_ROWS)]
    first = loads[0]
    load_variant = row_variant(first["model"], first["w"], first["l"], source_rows(loads, CMFB_LOAD_ROWS))
    # Order the drain tracks trim, diode, diode, trim away from the pads, and reverse the order on every
    # other row, so that each output takes each place and each neighbour in half the rows
    trim = [device["d"] for device in loads if device["g"] != device["d"]]
    diodes = [device["d"] for device in loads if device["g"] == device["d"]]
    if len(trim) != 2 or len(diodes) != 2:
        raise KitError(f"{cell}: the loads are not two diodes and two trim devices")
    load_nets = [trim[0], diodes[0], diodes[1], trim[1]]
    load_rows = [Row(f"load{index}", load_variant, index % 2 == 0, load_nets[::-1] if index % 2 else list(load_nets), load_source)
                 for index in range(CMFB_LOAD_ROWS)]
    groups = [Group("sense", sense, [sense_row]), Group("tail", tails, tail_rows, tail_source),
              Group("load", loads, load_rows, load_source)]

    # Stack bottom up, with the tail rows across their gate line and the loads in facing pairs between n-taps
    tail_gates = sorted({device["g"] for device in tails})
    load_gates = sorted({device["g"] for device in loads})
    sense_gates = [sense[0]["g"]] + sorted({device["g"] for device in sense} - {sense[0]["g"]}, key=CMFB_COLUMNS.index)
    stack = [Tap(tail_source, False), tail_rows[0], Channel(tail_gates), tail_rows[1], Tap(tail_source, False),
             sense_row, Channel(sense_gates), Tap(load_source, True)]
    for index in range(0, CMFB_LOAD_ROWS, 2):
        stack += [load_rows[index], Channel(load_gates), load_rows[index + 1], Tap(load_source, True)]
    return groups, stack


def bias_plan(body):
    """Groups and the bottom-up stack of the bias: the NMOS mirror row, then the PMOS diode rows in their n-well."""
    cell = "pga_bias"
    mirror = named_devices(body, cell, BIAS_MIRROR)
    diode = named_devices(body, cell, BIAS_DIODE)
    first, second = mirror
    for key in ("model", "l"):
        if first[key] != second[key]:
            raise KitError(f"{cell}: {first['name']} and {second['name']} differ in {key} ({first[key]} and {second[key]}), "
                           f"so they cannot share one row")
    if abs(first["w"] / second["w"] - 1) > 0.01:
        raise KitError(f"{cell}: {first['name']} and {second['name']} differ in w by more than 1 % "
                       f"({first['w']} and {second['w']} um), so they cannot share one finger")
    mirror_source = common_source(mirror, cell)
    diode_source = common_source(diode, cell)

    # Draw the mirror at the mean finger, which the 5 nm grid rounds both widths to
    width = round((first["w"] + second["w"]) / 2, 3)
    mirror_row = Row("mirror", row_variant(first["model"], width, first["l"], source_rows(mirror, 1)), True,
                     [device["d"] for device in mirror], mirror_source)
    one = diode[0]
    diode_variant = row_variant(one["model"], one["w"], one["l"], source_rows(diode, BIAS_DIODE_ROWS))
    diode_rows = [Row(f"diode{index}", diode_variant, index % 2 == 0, [one["d"]], diode_source)
                  for index in range(BIAS_DIODE_ROWS)]
    groups = [Group("mirror", mirror, [mirror_row], mirror_source), Group("diode", diode, diode_rows, diode_source)]

    # Stack the diode rows in facing pairs across their gate line, between n-tap strips
    stack = [Tap(mirror_source, False), mirror_row, Channel(sorted({device["g"] for device in mirror})),
             Tap(diode_source, True)]
    for index in range(0, BIAS_DIODE_ROWS, 2):
        stack += [diode_rows[index], Channel([one["g"]]), diode_rows[index + 1], Tap(diode_source, True)]
    return groups, stack


def common_source(devices, cell):
    # Find the one source and bulk net that a row of devices shares
    sources = {device["s"] for device in devices}
    if len(sources) != 1 or any(device["b"] != device["s"] for device in devices):
        raise KitError(f"{cell}: {', '.join(device['name'] for device in devices)} do not share one source on their bulk")
    return sources.pop()


def sense_ends(devices, cell):
    # Require the sense devices to join two drains and two sources in a ring
    drains = {device["d"] for device in devices}
    sources = {device["s"] for device in devices}
    ends = {(device["d"], device["s"]) for device in devices}
    if len(drains) != 2 or len(sources) != 2 or len(ends) != 4 or drains & sources:
        raise KitError(f"{cell}: the sense devices do not join two drains and two sources in a ring, "
                       f"so they cannot share one diffusion")


def plan_variants(groups):
    # List each variant once, in the order of the rows
    variants = {}
    for group in groups:
        for row in group.rows:
            variants.setdefault(row.variant.name, row.variant)
    return list(variants.values())


def cmfb_variants(cells):
    """Device variants of pga_cmfb, for the Magic call of pennant layout."""
    groups, _ = cmfb_plan(cell_body(cells, "pga_cmfb"))
    return plan_variants(groups)


def bias_variants(cells):
    """Device variants of pga_bias, for the Magic call of pennant layout."""
    groups, _ = bias_plan(cell_body(cells, "pga_bias"))
    return plan_variants(groups)


def cell_body(cells, name):
    if name not in cells:
        raise KitError(f"the sizing has no cell {name}")
    return cells[name]


# Arrangements


def sense_walk(devices):
    """Strip nets of the sense row: a walk through the drain and source ring that puts every device's fingers
    on one centroid as near as the counts allow.

    Each gate joins the strips either side, so each step of the walk draws one finger of the device
    between the two nets. Returns the strip nets, one more than the gates.
    """
    count = devices[0]["nf"]
    gates = 4 * count
    if gates > WALK_LIMIT:
        raise KitError(f"the sense row walk takes at most {WALK_LIMIT} gates, not {gates}")
    by_ends = {}
    for index, device in enumerate(devices):
        by_ends[(device["d"], device["s"])] = index
        by_ends[(device["s"], device["d"])] = index
    drains = sorted({device["d"] for device in devices})
    sources = sorted({device["s"] for device in devices})
    centre = (gates - 1) / 2
    best = [None, None]

    def bound(counts, sums, start):
        # Bound the offset each device can still reach with its remaining gates
        worst, total = 0.0, 0.0
        for placed, summed in zip(counts, sums):
            left = count - placed
            low = summed + left * start + left * (left - 1) / 2
            high = summed + left * (gates - 1) - left * (left - 1) / 2
            offset = max(0.0, low / count - centre, centre - high / count)
            worst, total = max(worst, offset), total + offset * offset
        return worst, total

    def search(strips, counts, sums):
        index = len(strips) - 1
        if index == gates:
            worst, total = bound(counts, sums, gates)
            key = (round(worst, 9), round(total, 9), (strips[0] in drains) + (strips[-1] in drains), strips)
            if best[0] is None or key < best[0]:
                best[0], best[1] = key, list(strips)
            return
        choices = sources if strips[-1] in drains else drains
        for net in choices:
            device = by_ends[(strips[-1], net)]
            if counts[device] == count:
                continue
            counts[device] += 1
            sums[device] += index
            worst, total = bound(counts, sums, index + 1)
            if best[0] is None or (round(worst, 9), round(total, 9)) <= best[0][:2]:
                strips.append(net)
                search(strips, counts, sums)
                strips.pop()
            counts[device] -= 1
            sums[device] -= index

    for start in sources + drains:
        search([start], [0] * 4, [0] * 4)
    strips = best[1]
    fingers = [Finger(None, strips[0], strips[0], strips[0])]
    for left, right in zip(strips, strips[1:]):
        device = devices[by_ends[(left, right)]]
        fingers.append(Finger(device["name"], left, right, device["g"]))
    fingers.append(Finger(None, strips[-1], strips[-1], strips[-1]))
    return fingers


def centroid_offsets(points):
    """{device: (dx, dy)} of each device's centroid from the centroid of all, from {device: [(x, y), ...]}."""
    every = [point for spots in points.values() for point in spots]
    cx = sum(x for x, _ in every) / len(every)
    cy = sum(y for _, y in every) / len(every)
    return {device: (sum(x for x, _ in spots) / len(spots) - cx, sum(y for _, y in spots) / len(spots) - cy)
            for device, spots in points.items()}


def arrangement_score(points):
    """Worst centroid offset, the sum of their squares, then how far the devices' spreads differ, in nm and nm2."""
    offsets = centroid_offsets(points)
    lengths = [math.hypot(dx, dy) for dx, dy in offsets.values()]
    every = [point for spots in points.values() for point in spots]
    cx = sum(x for x, _ in every) / len(every)
    cy = sum(y for _, y in every) / len(every)
    spreads = [(sum((x - cx) ** 2 for x, _ in spots) / len(spots), sum((y - cy) ** 2 for _, y in spots) / len(spots))
               for spots in points.values()]
    mean = [sum(spread[axis] for spread in spreads) / len(spreads) for axis in (0, 1)]
    differ = sum(abs(spread[axis] - mean[axis]) for spread in spreads for axis in (0, 1))
    return round(max(lengths), 3), round(sum(length * length for length in lengths), 1), round(differ, -3)


def layout_rows(units, singles, flipped):
    """Items of each row, ("single", label) or ("unit", label), from its units, its single fingers and its direction."""
    rows = []
    for row_units, row_singles, flip in zip(units, singles, flipped):
        items = [("unit", label) for label in row_units]
        if len(row_singles) == 2:
            items = [("single", row_singles[0])] + items + [("single", row_singles[1])]
        elif row_singles:
            items.append(("single", row_singles[0]))
        rows.append(items[::-1] if flip else items)
    return rows


def item_gates(items):
    # Gate labels of a row of items, with a dummy at each end
    gates = [None]
    for kind, label in items:
        gates += [label] * (1 if kind == "single" else 2)
    return gates + [None]


def row_points(rows, pitch, row_y):
    # Gate centres of each device, with the rows centred on x = 0
    points = {}
    for items, y in zip(rows, row_y):
        gates = item_gates(items)
        middle = (len(gates) - 1) / 2
        for index, label in enumerate(gates):
            if label is not None:
                points.setdefault(label, []).append(((index - middle) * pitch, y))
    return points


def source_arrangement(devices, count, pitch, row_y):
    """Items of each row of devices that share a source, with every centroid as near the middle as swaps reach.

    Each drain strip takes two fingers of one device, a device with an odd count puts one finger at a row end,
    and a dummy closes each end. The search starts from a few seeds and swaps units, single fingers and row
    directions while the worst centroid offset, the sum of squares or the spread difference falls.
    """
    names = [device["name"] for device in devices]
    units_each = {device["name"]: device["nf"] // 2 for device in devices}
    single_labels = [device["name"] for device in devices if device["nf"] % 2]
    per_row = sum(units_each.values()) // count
    singles_per_row = len(single_labels) // count
    singles = [single_labels[row * singles_per_row:(row + 1) * singles_per_row] for row in range(count)]

    # Seed in mirrored pairs (A B B A), in plain columns, and in turns
    seeds = []
    for step in (lambda row, column: row + (column + 1) // 2, lambda row, column: row + column):
        units = [[names[step(row, column) % len(names)] for column in range(per_row)] for row in range(count)]
        if all(sum(row.count(name) for row in units) == units_each[name] for name in names):
            seeds.append(units)
    queue, remaining, turn = [], dict(units_each), 0
    while len(queue) < per_row * count:
        name = names[turn % len(names)]
        turn += 1
        if remaining[name]:
            queue.append(name)
            remaining[name] -= 1
    seeds.append([queue[row * per_row:(row + 1) * per_row] for row in range(count)])

    # Search from each seed, in both first directions, and keep the best
    results = []
    for units in seeds:
        for first in (False, True):
            flipped = [(row % 2 == 1) != first for row in range(count)]
            results.append(swap_search([list(row) for row in units], [list(row) for row in singles], flipped, pitch, row_y))
    return min(results, key=lambda result: result[0])[1]


def swap_search(units, singles, flipped, pitch, row_y):
    # Steepest descent over unit swaps, single swaps and row flips
    def score():
        return arrangement_score(row_points(layout_rows(units, singles, flipped), pitch, row_y))

    def swapped(table, first, second):
        (r1, c1), (r2, c2) = first, second
        table[r1][c1], table[r2][c2] = table[r2][c2], table[r1][c1]

    moves = [("unit", a, b) for a, b in slot_pairs(units)] + [("single", a, b) for a, b in slot_pairs(singles)]
    moves += [("flip", row, None) for row in range(len(units))]
    current = score()
    while True:
        best, chosen = current, None
        for move in moves:
            kind, first, second = move
            table = units if kind == "unit" else singles
            if kind == "flip":
                flipped[first] = not flipped[first]
            elif table[first[0]][first[1]] == table[second[0]][second[1]]:
                continue
            else:
                swapped(table, first, second)
            trial = score()
            if kind == "flip":
                flipped[first] = not flipped[first]
            else:
                swapped(table, first, second)
            if trial < best:
                best, chosen = trial, move
        if chosen is None:
            return current, layout_rows(units, singles, flipped)
        kind, first, second = chosen
        if kind == "flip":
            flipped[first] = not flipped[first]
        else:
            swapped(units if kind == "unit" else singles, first, second)
        current = best


def slot_pairs(table):
    # Every pair of places in a table of rows
    slots = [(row, column) for row in range(len(table)) for column in range(len(table[row]))]
    return [(slots[a], slots[b]) for a in range(len(slots)) for b in range(a + 1, len(slots))]


def source_fingers(items, devices, source):
    """Fingers of one common-source row: a drain strip under each unit and row-end single, the source between them."""
    by_name = {device["name"]: device for device in devices}
    first_kind, first_label = items[0]
    strips = [by_name[first_label]["d"] if first_kind == "single" else source]
    labels = []
    for kind, label in items:
        drain = by_name[label]["d"]
        if kind == "unit":
            if strips[-1] != source:
                raise KitError(f"a unit of {label} follows a drain strip, so the row cannot be laid")
            strips += [drain, source]
            labels += [label, label]
        else:
            strips.append(source if strips[-1] == drain else drain)
            labels.append(label)
    fingers = [Finger(None, strips[0], strips[0], strips[0])]
    for label, left, right in zip(labels, strips, strips[1:]):
        fingers.append(Finger(label, left, right, by_name[label]["g"]))
    fingers.append(Finger(None, strips[-1], strips[-1], strips[-1]))
    return fingers


# Vertical plan


def local_extents(layout, geometry, name):
    # Lowest and highest y of each layer kind of a variant, in its own frame with the pads up
    cell = layout.cell(name)

    def span(layers):
        boxes = []
        for layer in layers:
            index = layout.find_layer(*layer)
            if index is not None and not cell.bbox_per_layer(index).empty():
                boxes.append(cell.bbox_per_layer(index))
        if not boxes:
            return None
        return min(box.bottom for box in boxes), max(box.top for box in boxes)

    strip = (min(box.bottom for box in geometry.strips), max(box.top for box in geometry.strips))
    pads = (min(box.bottom for box in geometry.pads), max(box.top for box in geometry.pads))
    return {"diff": span([DIFF]), "poly": span([POLY]), "markers": span(MARKERS), "strip": strip, "pads": pads}


def track_offsets(extents, count):
    """Local y of a row's strip tracks: centred on the strips where they fit, else from the middle away from the pads."""
    bottom, top = extents["strip"]
    middle = (bottom + top) // 2
    if (count - 1) * MET2_PITCH + 2 * STRIP_PAD_HALF <= top - bottom:
        return [round(middle + (index - (count - 1) / 2) * MET2_PITCH) for index in range(count)]
    return [middle - index * MET2_PITCH for index in range(count)]


def tap_clearance(extents, tracks):
    # Distance from a tap centre line to the origin of a row whose far side faces it
    low = [TAP_BAND_HALF - extents["markers"][0], TAP_HALF + DIFF_TO_TAP - extents["diff"][0],
           TAP_HALF + POLY_TO_TAP - extents["poly"][0]]
    if tracks:
        low.append(TRACK_TO_TAP - min(tracks))
    return round_up(max(low))


def round_up(value, step=10):
    return -(-int(math.ceil(value)) // step) * step


def plan_stack(stack, extents):
    """Set the y of every tap, row origin and channel track, bottom up, in nm.

    A row with its pads up sits on a tap and is followed by its channel, a row with its pads down follows a
    channel and is followed by a tap, and a tap may follow a channel.
    """
    previous = None
    for item in stack:
        if isinstance(item, Tap):
            if previous is None:
                item.y = TAP_BAND_HALF
            elif isinstance(previous, Channel):
                item.y = max(previous.y.values()) + CHANNEL_TO_TAP
            elif isinstance(previous, Row) and not previous.pads_up:
                local = extents[previous.variant.name]
                item.y = previous.origin + tap_clearance(local, track_offsets(local, len(previous.tracks)))
            else:
                raise KitError("the stack puts a tap after a row with its pads up")
        elif isinstance(item, Row):
            local = extents[item.variant.name]
            offsets = track_offsets(local, len(item.tracks))
            if item.pads_up and isinstance(previous, Tap):
                item.origin = previous.y + tap_clearance(local, offsets)
            elif not item.pads_up and isinstance(previous, Channel):
                item.origin = max(previous.y.values()) + PAD_TO_TRACK + local["pads"][1]
            else:
                raise KitError(f"the stack puts row {item.name} after a {type(previous).__name__.lower()}")
            sign = 1 if item.pads_up else -1
            item.track_y = {net: item.origin + sign * offset for net, offset in zip(item.tracks, offsets)}
        elif isinstance(item, Channel):
            if not (isinstance(previous, Row) and previous.pads_up):
                raise KitError("the stack puts a channel where no row faces it with its pads up")
            first = previous.origin + extents[previous.variant.name]["pads"][1] + PAD_TO_TRACK
            item.y = {net: first + index * MET2_PITCH for index, net in enumerate(item.nets)}
        previous = item
    return stack


# Drawing


def draw_tap(builder, y, left, right, nwell):
    # Contacted tap strip along the row, p+ on the substrate or n+ in the n-well
    builder.box(NSDM if nwell else PSDM, left - 140, y - TAP_BAND_HALF, right + 140, y + TAP_BAND_HALF)
    builder.box(TAP, left, y - TAP_HALF, right, y + TAP_HALF)
    builder.box(LI, left, y - TAP_HALF, right, y + TAP_HALF)
    builder.box(MET1, left, y - TAP_MET1_HALF, right, y + TAP_MET1_HALF)
    x = left + TAP_CUT_INSET
    while x <= right - TAP_CUT_INSET:
        builder.cut(LICON, x, y, TAP_CUT)
        builder.cut(MCON, x, y, TAP_CUT)
        x += TAP_CUT_PITCH


def strip_nets(fingers, name):
    # Strip nets from left to right, checking that neighbouring fingers agree on the strip between them
    nets = [fingers[0].left]
    for finger in fingers:
        if finger.left != nets[-1]:
            raise KitError(f"row {name}: a finger of {finger.device} starts on {finger.left}, but the strip is {nets[-1]}")
        nets.append(finger.right)
    return nets


def tie_pad(builder, pad, strip, pads_up):
    # Run the outer strip past the dummy's pad and bridge the gap to it
    if pads_up:
        builder.box(MET1, strip.left, strip.top, strip.right, pad.top)
    else:
        builder.box(MET1, strip.left, pad.bottom, strip.right, strip.bottom)
    if strip.right < pad.left:
        builder.box(MET1, strip.right, pad.bottom, pad.left, pad.top)
    else:
        builder.box(MET1, pad.right, pad.bottom, strip.left, pad.top)


def draw_row(builder, row, geometry, channel, tap_y, stub_side):
    """Place a row and wire its strips to their tracks or the tap and its gates to the channel; return its gate centres."""
    trans = db.Trans(0, row.origin) if row.pads_up else db.Trans(db.Trans.M0, 0, row.origin)
    instance = builder.top.insert(db.CellInstArray(geometry.cell_index, trans))
    instance.set_property(INSTANCE_NAME_PROPERTY, row.name)
    strips = [trans * strip for strip in geometry.strips]
    pads = [trans * pad for pad in geometry.pads]
    gates = [trans * gate for gate in geometry.gates]
    nets = strip_nets(row.fingers, row.name)
    if len(nets) != len(strips) or len(pads) != len(row.fingers) or len(gates) != len(row.fingers):
        raise KitError(f"row {row.name}: {len(row.fingers)} fingers on a variant of {len(gates)} gates and {len(pads)} pads")
    if any(finger.device is None for finger in row.fingers[1:-1]):
        raise KitError(f"row {row.name} has a dummy inside the row, which only its ends may hold")

    # Strips to the tap or up to their tracks
    for strip, net in zip(strips, nets):
        if net == row.supply:
            if tap_y is None:
                raise KitError(f"row {row.name} has no tap for its {net} strips")
            builder.box(MET1, strip.left, min(strip.bottom, tap_y), strip.right, max(strip.top, tap_y))
            continue
        if net not in row.track_y:
            raise KitError(f"row {row.name} has a strip on {net}, which none of its tracks carries")
        y = row.track_y[net]
        x = strip.center().x
        if y - STRIP_PAD_HALF < strip.bottom or y + STRIP_PAD_HALF > strip.top:
            builder.box(MET1, strip.left, min(strip.bottom, y - STRIP_PAD_HALF), strip.right, max(strip.top, y + STRIP_PAD_HALF))
        builder.stack(x, y, 2)

    # Dummies tied to their outer strips, the other gates up to the channel
    tie_pad(builder, pads[0], strips[0], row.pads_up)
    tie_pad(builder, pads[-1], strips[-1], row.pads_up)
    for finger, pad in list(zip(row.fingers, pads))[1:-1]:
        if finger.gate not in channel.y:
            raise KitError(f"row {row.name}: the gate of {finger.device} is on {finger.gate}, which its channel does not carry")
        y = channel.y[finger.gate]
        x = {"left": pad.left + WIRE // 2, "right": pad.right - WIRE // 2}.get(stub_side, pad.center().x)
        if row.pads_up:
            builder.box(MET1, x - WIRE // 2, pad.bottom, x + WIRE // 2, y + STRIP_PAD_HALF)
        else:
            builder.box(MET1, x - WIRE // 2, y - STRIP_PAD_HALF, x + WIRE // 2, pad.top)
        builder.cut(VIA1, x, y, VIA1_SIZE)
    return collect_points(row.fingers, gates)


def collect_points(fingers, gates):
    # Gate centres of each device of a row
    points = {}
    for finger, gate in zip(fingers, gates):
        if finger.device is not None:
            points.setdefault(finger.device, []).append((gate.center().x, gate.center().y))
    return points


def build_cell(layout, name, groups, stack, ports, columns, device_folder):
    """Draw a cell from its groups and stack, join the nets on met3 columns and label the ports."""
    top = layout.create_cell(name)
    builder = StackBuilder(layout, top)

    # Read each variant once
    geometries, extents = {}, {}
    for group in groups:
        for row in group.rows:
            variant = row.variant
            if variant.name in geometries:
                continue
            if layout.has_cell(variant.name):
                geometry = geometry_of(layout, variant.name)
            else:
                geometry = read_geometry(layout, device_folder / f"{variant.name}.gds", variant.name)
            if len(geometry.pads) != len(geometry.gates):
                raise KitError(f"variant {variant.name} has {len(geometry.pads)} gate pads for {len(geometry.gates)} gates")
            geometries[variant.name] = geometry
            extents[variant.name] = local_extents(layout, geometry, variant.name)
    plan_stack(stack, extents)

    # Arrange each group on its planned rows
    for group in groups:
        if group.source is None:
            group.rows[0].fingers = sense_walk(group.devices)
            continue
        geometry = geometries[group.rows[0].variant.name]
        pitch = geometry.gates[1].left - geometry.gates[0].left
        row_y = [row.origin for row in group.rows]
        for row, items in zip(group.rows, source_arrangement(group.devices, len(group.rows), pitch, row_y)):
            row.fingers = source_fingers(items, group.devices, group.source)

    # Width from the widest row
    half = max(max(abs(geometries[row.variant.name].bbox.left), abs(geometries[row.variant.name].bbox.right))
               for group in groups for row in group.rows)
    left, right = -half - SIDE_MARGIN, half + SIDE_MARGIN

    # Taps, rows and tracks
    taps = [item for item in stack if isinstance(item, Tap)]
    for tap in taps:
        draw_tap(builder, tap.y, left, right, tap.nwell)
    points = {}
    tracks = {}
    for index, item in enumerate(stack):
        if isinstance(item, Channel):
            for net, y in item.y.items():
                tracks.setdefault(net, []).append(y)
        if not isinstance(item, Row):
            continue
        # Take the channel on the pad side and the tap on the other side. Two rows that face across one
        # channel take the left and right ends of their pads, so that their stubs never meet.
        step = 1 if item.pads_up else -1
        channel, tap = stack[index + step], stack[index - step]
        beyond = index + 2 * step
        facing = 0 <= beyond < len(stack) and isinstance(stack[beyond], Row)
        side = ("left" if item.pads_up else "right") if facing else None
        drawn = draw_row(builder, item, geometries[item.variant.name], channel, tap.y if isinstance(tap, Tap) else None, side)
        for device, spots in drawn.items():
            points.setdefault(device, []).extend(spots)
        for net, y in item.track_y.items():
            tracks.setdefault(net, []).append(y)
    for net, ys in tracks.items():
        for y in ys:
            builder.box(MET2, left, y - MET2_WIDTH // 2, right, y + MET2_WIDTH // 2)

    # N-well over the n-taps and the rows between them
    wells = [tap.y for tap in taps if tap.nwell]
    if wells:
        builder.box(NWELL, left - NWELL_MARGIN, min(wells) - NWELL_MARGIN, right + NWELL_MARGIN, max(wells) + NWELL_MARGIN)

    # Met3 columns, each joining its net's tracks and taps
    missing = [net for net in list(tracks) + [tap.net for tap in taps] if net not in columns]
    if missing:
        raise KitError(f"{name}: no column for the nets {sorted(set(missing))}")
    spread = (len(columns) - 1) * COLUMN_PITCH
    if spread + MET3_WIDTH > right - left:
        raise KitError(f"{name}: {len(columns)} columns do not fit across {(right - left) / 1000:.3f} um")
    for position, net in enumerate(columns):
        x = position * COLUMN_PITCH - spread // 2
        ys = list(tracks.get(net, []))
        for y in ys:
            builder.cut(VIA2, x, y, VIA2_SIZE)
        for tap in taps:
            if tap.net == net:
                builder.stack(x, tap.y, 3)
                ys.append(tap.y)
        if not ys:
            raise KitError(f"{name}: net {net} has a column but no track or tap")
        reach = max(COLUMN_END, (COLUMN_LEAST - (max(ys) - min(ys))) // 2)
        column = db.Box(x - MET3_WIDTH // 2, min(ys) - reach, x + MET3_WIDTH // 2, max(ys) + reach)
        builder.box(MET3, column.left, column.bottom, column.right, column.top)
        if net in ports:
            builder.pin(MET3, net, column)
    unlabelled = [port for port in ports if port not in columns]
    if unlabelled:
        raise KitError(f"{name}: the ports {unlabelled} have no column")

    # Check that every device of the sizing is drawn with its count
    rows = [row for group in groups for row in group.rows]
    for group in groups:
        for device in group.devices:
            drawn = sum(1 for row in group.rows for finger in row.fingers if finger.device == device["name"])
            if drawn != device["nf"]:
                raise KitError(f"{name}: {device['name']} has {drawn} drawn fingers, not the sizing's {device['nf']}")
    offsets = {group.name: centroid_offsets({device["name"]: points[device["name"]] for device in group.devices})
               for group in groups}
    bbox = top.bbox()
    return Drawn(top, bbox.width(), bbox.height(), rows, offsets)


def finger_order(row):
    # Finger labels of a row from left to right, with D for a dummy
    return " ".join(finger.device or "D" for finger in row.fingers)


def report(drawn, name):
    # Print the size, the counts and the finger order of each row
    fingers = sum(1 for row in drawn.rows for finger in row.fingers if finger.device)
    dummies = sum(1 for row in drawn.rows for finger in row.fingers if not finger.device)
    print(f"layout: {name}: {drawn.width / 1000:.3f} um x {drawn.height / 1000:.3f} um, "
          f"{fingers} fingers and {dummies} dummies in {len(drawn.rows)} rows", flush=True)
    for row in drawn.rows:
        print(f"layout: {name}: row {row.name}: {finger_order(row)}", flush=True)
    for group, offsets in drawn.offsets.items():
        worst = max(math.hypot(dx, dy) for dx, dy in offsets.values())
        text = ", ".join(f"{device} {dx / 1000:+.3f} {dy / 1000:+.3f}" for device, (dx, dy) in offsets.items())
        print(f"layout: {name}: {group} centroids (dx dy um) {text}, worst {worst / 1000:.3f} um", flush=True)


def draw_planned(layout, cells, device_folder, name, plan, columns):
    """Draw one cell from its plan and return what the report gives of it."""
    body = cell_body(cells, name)
    groups, stack = plan(body)
    drawn = build_cell(layout, name, groups, stack, body["ports"], columns, device_folder)
    report(drawn, name)
    return drawn


def draw_cmfb(layout, cells, device_folder):
    return draw_planned(layout, cells, device_folder, "pga_cmfb", cmfb_plan, CMFB_COLUMNS)


def draw_bias(layout, cells, device_folder):
    return draw_planned(layout, cells, device_folder, "pga_bias", bias_plan, BIAS_COLUMNS)


def build_cmfb(layout, cells, device_folder):
    """Draw pga_cmfb into the layout and return the cell."""
    return draw_cmfb(layout, cells, device_folder).cell


def build_bias(layout, cells, device_folder):
    """Draw pga_bias into the layout and return the cell."""
    return draw_bias(layout, cells, device_folder).cell
