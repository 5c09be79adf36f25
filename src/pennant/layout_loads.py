"""PMOS load matrix."""

from dataclasses import dataclass

import klayout.db as db

from pennant import placement as placing
from pennant.kit import KitError
from pennant.layout_arrays import (
    SWITCH_PITCH,
    switch_variant,
    tap_strip,
)
from pennant.layout_cell import INSTANCE_NAME_PROPERTY, MET1, MET2, MET3, NSDM, PSDM, VIA1, VIA2, read_geometry
from pennant.layout_devices import Variant
from pennant.layout_slice import (
    MET1_PAD,
    MET3_PAD,
    MET2_PAD,
    MET2_PITCH,
    MET2_WIDTH,
    MET3_WIDTH,
    MET4,
    MET4_WIDTH,
    SIDE_GAP,
    SPACING,
    TAP_BAND,
    TAP_INSET,
    TAP_MET1_INSET,
    TAP_MET1_WIDTH,
    TAP_WIDTH,
    TAP_Y,
    VIA1_SIZE,
    VIA2_SIZE,
    WIRE,
    StackBuilder,
    draw_tap,
    round_up,
)
from pennant.pga_cells import FIXED, group_units, groups, load_net, on_signal

NWELL = (64, 20)

# Fingers of one load slice, two a side drawn A A B B on one gate, so that each side has one
# drain strip with its output column right over it and no drain bar runs along the row
SLICE_FINGERS = 4

# Spacing of p+ diffusion to the n+ tap strip, in nm (difftap.3)
TAP_TO_DIFFUSION = 270

# Track levels of a slice row, bottom up, in nm from the slice's lower edge. One level over the
# drains carries the drain contacts and the others the gate lines, which the gate stub reaches anywhere.
FIRST_LEVEL = 1000
DRAIN_LEVELS = 1

# Gate nets that one row carries. The banded placement keeps each row to this many, so that
# the output columns cross few gate lines and the slice is no taller than its device.
ROW_GATE_NETS = 3

# Well around the matrix and its taps, in nm past the outer sites
WELL_MARGIN = 1000

# Gate collectors left of the matrix, in nm
COLLECTOR_WIDTH = 400
COLLECTOR_PITCH = 800
COLLECTOR_GAP = 1400

# Output buses over the ring rows, and their exit past the matrix's right edge, in nm. The
# outn bus starts this far over the bottom ring row, clear of the dummies' supply contacts, and
# the outp bus as far under the top of the top ring row.
OUTPUT_BUS_EDGE = 1000
OUTPUT_BUS = 1800
OUTPUT_BUS_LEAST = 1000
BUS_EXIT = 2000

# Spacing of two met3 shapes (m3.2), in nm
MET3_SPACING = 300

# Supply buses on met4 at the outer edge of the ring rows, narrow enough to clear the output buses
SUPPLY_BUS = 600

# Switch block under the matrix, in nm: its gate lines, the device row, the channel and the taps
SWITCH_TOP = -3000
SWITCH_GROUP_GAP = 4000
CHANNEL_GAP = 700
TAP_GAP = 900

SLICE_PORTS = ["outp", "outn", "g", "vdd"]
LOAD_PORTS_TAIL = ["vdd", "vss"]


@dataclass
class LoadFrame:
    """Where a load slice's pins and levels lie, in nm from its lower left corner."""

    width: int
    height: int
    levels: dict
    stub: int
    output_columns: dict
    device: tuple


def gate_nets(bits):
    # Gate lines of one row, the fixed bias first
    nets = [load_net(1, FIXED)]
    for array in (1, 2):
        nets += [load_net(array, bit) for bit in range(bits)]
    return nets


def load_devices(cells):
    # The segments and switches of the sizing's load cell
    try:
        devices = cells["pga_loads"]["devices"]
    except KeyError as error:
        raise KitError(f"the sizing has no load cell: {error}") from error
    segments = [device for device in devices if device["role"] == "load"]
    switches = [device for device in devices if device["role"] == "switch"]
    if not segments or not switches:
        raise KitError(f"pga_loads of the sizing has {len(segments)} segments and {len(switches)} switches")
    return segments, switches


def slice_variant(cells):
    """Device of one load slice, from the sizing's segments, which must all share one finger."""
    segments, _ = load_devices(cells)
    first = segments[0]
    for device in segments:
        if (device["w"], device["l"], device["model"]) != (first["w"], first["l"], first["model"]):
            raise KitError(f"load segment {device['name']} differs from {first['name']} in its finger")
    short = first["model"].removeprefix("sky130_fd_pr__")
    name = f"{short}_w{first['w']:g}_l{first['l']:g}_nf{SLICE_FINGERS}_gate_top".replace(".", "p")
    return Variant(name, first["model"], float(first["w"]), float(first["l"]), SLICE_FINGERS, "top")


def loads_variants(cells):
    # The slice device and one variant per switch size
    variants = {}
    variant = slice_variant(cells)
    variants[variant.name] = variant
    for device in load_devices(cells)[1]:
        if device["nf"] != 1:
            raise KitError(f"load switch {device['name']} has {device['nf']} fingers; the switch row draws one")
        variant = switch_variant(device)
        variants[variant.name] = variant
    return list(variants.values())


def load_slice_names(cells, bits):
    """Name every load slice by array and group, as (name, array, group), from the segment finger counts."""
    segments, _ = load_devices(cells)
    fingers = {device["name"]: device["nf"] for device in segments}
    names = []
    for array in (1, 2):
        for group in groups(bits):
            label = str(group).upper()
            sides = [fingers.get(f"MP{array}{label}{side}") for side in ("P", "N")]
            if None in sides or sides[0] != sides[1]:
                raise KitError(f"load segments of array {array} group {group} are {sides} fingers a side, not one equal pair")
            if sides[0] % (SLICE_FINGERS // 2):
                raise KitError(f"load segment of array {array} group {group} has {sides[0]} fingers, "
                               f"not a whole number of slices of {SLICE_FINGERS // 2} a side")
            for index in range(sides[0] // (SLICE_FINGERS // 2)):
                names.append((f"XL{array}{label}_{index + 1:03d}", array, group))
    return names


def region_box(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return None
    region = db.Region(cell.begin_shapes_rec(index))
    return None if region.is_empty() else region.bbox()


def plan_frame(layout, device, track_count=ROW_GATE_NETS):
    """Stack the slice upward: the n-tap strip, the device, and the levels over it."""
    cell = layout.cell(device.cell_index)
    diffusion = region_box(layout, cell, (65, 20))
    implant = region_box(layout, cell, PSDM)
    if diffusion is None or implant is None:
        raise KitError("the load device has no p+ diffusion")
    width = round_up(device.bbox.width() + SIDE_GAP)
    centre = width // 2

    # Device over the tap strip, clear of its implant
    device_y = round_up(max(TAP_INSET + TAP_WIDTH + TAP_TO_DIFFUSION - diffusion.bottom, TAP_BAND - implant.bottom), 5)
    strips = [box.moved(centre, device_y) for box in device.strips]
    low, high = strips[0].bottom + MET1_PAD[1] // 2, strips[0].top - MET1_PAD[1] // 2

    # One drain level over the strips, clear of the first gate level, and the gate levels on the rest
    count = track_count + DRAIN_LEVELS
    levels = [FIRST_LEVEL + index * MET2_PITCH for index in range(count)]
    over = [level for level in levels if low <= level <= high]
    if len(over) < 2:
        raise KitError(f"the load device's drains span {len(over)} track levels, not the 2 the drain contacts need")
    drain = over[1]
    gates = [level for level in levels if level != drain]

    # Clear the next slice's tap strip with the levels, the gate pads and the device outline
    pads_top = device_y + max(pad.top for pad in device.pads)
    height = round_up(max(max(levels) + MET1_PAD[1] // 2, pads_top) + SPACING - TAP_MET1_INSET)
    height = max(height, round_up(device_y + device.bbox.top))

    # Gate stub in the gap between the first drain and the middle source, columns over the drains
    stub = (strips[1].right + strips[2].left) // 2
    return LoadFrame(
        width=width,
        height=height,
        levels={"drain": drain, "gates": gates},
        stub=stub,
        output_columns={"outn": strips[1].center().x, "outp": strips[3].center().x},
        device=(centre, device_y),
    )


def draw_load_slice(layout, name, device, frame, dummy):
    """Draw an active load slice, or a dummy with every terminal on vdd."""
    top = layout.create_cell(name)
    builder = StackBuilder(layout, top)
    width, height = frame.width, frame.height
    centre = width // 2

    # Place the device in a well over the whole slice
    x, y = frame.device
    trans = db.Trans(x, y)
    instance = top.insert(db.CellInstArray(device.cell_index, trans))
    instance.set_property(INSTANCE_NAME_PROPERTY, "MP")
    builder.box(NWELL, 0, 0, width, height)
    strips = [trans * strip for strip in device.strips]
    pads = [trans * pad for pad in device.pads]
    if len(strips) != SLICE_FINGERS + 1 or len(pads) != SLICE_FINGERS:
        raise KitError(f"load slice {name}: the device has {len(strips)} strips and {len(pads)} gate pads")

    # Tap strip and the vdd strap on met4
    draw_tap(builder, width, NSDM)
    builder.stack(centre, TAP_Y, 4)
    strap = db.Box(centre - MET4_WIDTH // 2, 0, centre + MET4_WIDTH // 2, height)
    builder.box(MET4, strap.left, strap.bottom, strap.right, strap.top)

    # Sources down to the tap rail
    rail_top = TAP_MET1_INSET + TAP_MET1_WIDTH
    for strip in (strips[0], strips[2], strips[4]):
        builder.box(MET1, strip.left, rail_top - WIRE, strip.right, strip.bottom)

    # Gate pads in one bar
    bar = db.Box(pads[0].left, pads[0].bottom, pads[-1].right, pads[-1].top)
    builder.box(MET1, bar.left, bar.bottom, bar.right, bar.top)

    if dummy:
        # Drains to the rail and the gate bar to a source
        for strip in (strips[1], strips[3]):
            builder.box(MET1, strip.left, rail_top - WIRE, strip.right, strip.bottom)
        builder.box(MET1, strips[2].left, strips[2].top - WIRE, strips[2].right, bar.bottom + WIRE)
        builder.pin(MET4, "vdd", strap)
        return top

    # Gate stub from the pad bar across every gate level
    levels = frame.levels["gates"]
    stub = db.Box(frame.stub - WIRE // 2, min(levels) - MET1_PAD[1] // 2, frame.stub + WIRE // 2,
                  max(max(levels) + MET1_PAD[1] // 2, bar.top))
    builder.box(MET1, stub.left, stub.bottom, stub.right, stub.top)

    # Output columns on met3 across the rows, mirrored about the slice centre
    lines = {}
    for net, column in frame.output_columns.items():
        lines[net] = db.Box(column - MET3_WIDTH // 2, 0, column + MET3_WIDTH // 2, height)
        builder.box(MET3, lines[net].left, lines[net].bottom, lines[net].right, lines[net].top)

    # Drains straight up to their columns, the first on outn and the second on outp
    for net, column in frame.output_columns.items():
        builder.stack(column, frame.levels["drain"], 3)

    # Label the ports
    builder.pin(MET3, "outp", lines["outp"])
    builder.pin(MET3, "outn", lines["outn"])
    builder.pin(MET1, "g", db.Box(stub.left, bar.bottom, stub.right, bar.top))
    builder.pin(MET4, "vdd", strap)
    return top


def bus_width(height):
    """Width in nm of the output buses in a ring row of the given height.

    The outp bus ends OUTPUT_BUS_EDGE under the top of the top ring row, whose dummies hold
    their met3 supply pads at the bottom, so a low row leaves the bus less room. Fails when
    the room is under OUTPUT_BUS_LEAST, rather than short the bus to those pads.
    """
    pad_top = TAP_Y + MET3_PAD[1] // 2
    room = height - OUTPUT_BUS_EDGE - pad_top - MET3_SPACING
    if room < OUTPUT_BUS_LEAST:
        raise KitError(f"a load slice of {height / 1000:.3f} um leaves {room / 1000:.3f} um for the outp bus over the ring "
                       f"dummies' supply pads, under the {OUTPUT_BUS_LEAST / 1000:.3f} um a bus needs")
    return min(OUTPUT_BUS, room)


def swapped_column(column):
    """Whether the slices of an inner site column put their first drain on outp.

    Every other column swaps the two drains, so that the two fingers of each side
    lie left of the slice centre in half the columns, and each output's fingers share
    one centroid across the matrix.
    """
    return column % 2 == 0


@dataclass
class LoadShapes:
    """The drawn load matrix and where its ports lie, in nm."""

    cell: object
    placement: object
    nets: dict
    frame: LoadFrame
    size: tuple


def place_loads(cells, bits, frame):
    # Place the slices of both arrays' groups point-symmetric about one centre, a few groups to a row
    names = load_slice_names(cells, bits)
    found = placing.groups_from_names(names)
    pitch = frame.width / 1000, frame.height / 1000
    columns, rows = placing.banded_size(found, *pitch)
    nets = {(array, str(group)): load_net(array, group if group == FIXED else int(group)) for array, group, _, _ in found}
    matrix = placing.place_banded(found, columns, rows, *pitch, nets, len(frame.levels["gates"]))
    array, group, centroid = placing.check_placement(matrix, found)
    print(f"layout: pga_loads: {matrix.columns} x {matrix.rows} sites for {len(names)} slices, worst centroid offset "
          f"{centroid.offset_pitch:.3f} pitch (array {array} group {group})", flush=True)
    return matrix, nets


def build_loads(cells, bits, device_folder):
    """Draw the load slice, its dummy and the load matrix with its switches, in a layout of their own."""
    layout = db.Layout()
    layout.dbu = 0.001
    variant = slice_variant(cells)
    device = read_geometry(layout, device_folder / f"{variant.name}.gds", variant.name)
    nets = gate_nets(bits)
    frame = plan_frame(layout, device)
    draw_load_slice(layout, "pga_load_slice", device, frame, dummy=False)
    draw_load_slice(layout, "pga_load_slice_dummy", device, frame, dummy=True)
    print(f"layout: pga_load_slice: {frame.width / 1000:.3f} um x {frame.height / 1000:.3f} um", flush=True)
    matrix, group_nets = place_loads(cells, bits, frame)
    top = draw_matrix(layout, frame, matrix, cells, nets, device_folder)
    bbox = top.bbox()
    return layout, LoadShapes(top, matrix, group_nets, frame, (bbox.width(), bbox.height()))


def draw_matrix(layout, frame, matrix, cells, nets, device_folder):
    """Place the load slices, wire the gate levels to collectors, the drains to the output buses, and add the switches."""
    top = layout.create_cell("pga_loads")
    builder = StackBuilder(layout, top)
    width, height = frame.width, frame.height
    columns, rows = matrix.columns, matrix.rows
    right_edge, top_edge = columns * width, rows * height
    active = layout.cell("pga_load_slice").cell_index()
    dummy = layout.cell("pga_load_slice_dummy").cell_index()

    # Place every site
    used = {}
    for site in matrix.sites:
        x, y = site.column * width, site.row * height
        if site.kind == "slice":
            instance = top.insert(db.CellInstArray(active, db.Trans(x, y)))
            instance.set_property(INSTANCE_NAME_PROPERTY, site.name)
            used.setdefault(site.row, []).append((x, load_net(site.array, site.group)))
        elif site.kind in ("dummy", "ring"):
            top.insert(db.CellInstArray(dummy, db.Trans(x, y)))
        else:
            raise KitError(f"load site ({site.column}, {site.row}) is a {site.kind}, which the load matrix does not draw")
    interior = range(1, rows - 1)

    # One well over the matrix
    builder.box(NWELL, -WELL_MARGIN, -WELL_MARGIN, right_edge + WELL_MARGIN, top_edge + WELL_MARGIN)

    # Gate lines on met2 from the collectors across each inner row, one level for each net the row's slices
    # take in the order of the collectors, and each slice's tap
    collector_x = {net: -COLLECTOR_GAP - COLLECTOR_WIDTH // 2 - index * COLLECTOR_PITCH for index, net in enumerate(nets)}
    left = min(collector_x.values()) - COLLECTOR_WIDTH // 2
    tops = {}
    for row in interior:
        y0 = row * height
        row_nets = [net for net in nets if net in {tapped for _, tapped in used.get(row, [])}]
        if len(row_nets) > len(frame.levels["gates"]):
            raise KitError(f"load row {row} takes {len(row_nets)} gate nets, more than its {len(frame.levels['gates'])} levels")
        level_of = dict(zip(row_nets, frame.levels["gates"]))
        for net, level in level_of.items():
            y = y0 + level
            builder.box(MET2, left, y - MET2_WIDTH // 2, right_edge, y + MET2_WIDTH // 2)
            builder.cut(VIA1, collector_x[net], y, VIA1_SIZE)
            tops[net] = max(tops.get(net, y), y)
        for x, net in used.get(row, []):
            builder.cut(VIA1, x + frame.stub, y0 + level_of[net], VIA1_SIZE)

    # Output columns of every inner site column, outp up to its bus over the top ring row and outn down to
    # its bus over the bottom one, both buses mirrored about the matrix's middle row and out past its right edge
    bus = bus_width(height)
    outp_y = top_edge - OUTPUT_BUS_EDGE - bus
    outn_y = OUTPUT_BUS_EDGE
    outp = db.Box(width, outp_y, right_edge + BUS_EXIT, outp_y + bus)
    outn = db.Box(width, outn_y, right_edge + BUS_EXIT, outn_y + bus)
    low, high = min(interior) * height, (max(interior) + 1) * height
    for column in range(1, columns - 1):
        x0 = column * width
        places = dict(frame.output_columns)
        if swapped_column(column):
            places = {"outp": places["outn"], "outn": places["outp"]}
        for net, bus in (("outp", outp), ("outn", outn)):
            x = x0 + places[net]
            bottom, top_end = (low, bus.top) if net == "outp" else (bus.bottom, high)
            builder.box(MET3, x - MET3_WIDTH // 2, bottom, x + MET3_WIDTH // 2, top_end)
    for box in (outp, outn):
        builder.box(MET3, box.left, box.bottom, box.right, box.top)

    # Supply buses on met4 at the outer edge of each ring row, joined by every slice's strap
    bottom_bus = db.Box(0, 0, right_edge, SUPPLY_BUS)
    top_bus = db.Box(0, top_edge - SUPPLY_BUS, right_edge, top_edge)
    for box in (bottom_bus, top_bus):
        builder.box(MET4, box.left, box.bottom, box.right, box.top)

    # Switches under the matrix
    _, switches = load_devices(cells)
    ports = draw_switches(builder, layout, switches, device_folder, collector_x, tops)

    # Label the ports
    builder.pin(MET3, "outp", outp)
    builder.pin(MET3, "outn", outn)
    builder.pin(MET4, "vdd", top_bus)
    for net, (layer, box) in ports.items():
        builder.pin(layer, net, box)
    return top


def draw_switches(builder, layout, devices, device_folder, collector_x, tops):
    """Draw the pass switches and pull-ups of the switched segments' gates under the matrix.

    The pass switches (nfet, p-substrate) sit left of the pull-ups (pfet, in a well of
    their own). Gate lines run over the row, the channel lines under it, and the tap strips
    under the channel. collector_x gives the x of each gate net's collector and tops the y of
    its highest gate line. Returns the port shapes {net: (layer, box)} of the switch block.
    """
    # Read the switch variants
    geometries = {}
    for device in devices:
        variant = switch_variant(device)
        if variant.name not in geometries:
            geometries[variant.name] = read_geometry(layout, device_folder / f"{variant.name}.gds", variant.name)
    passes = [device for device in devices if device["model"].startswith("sky130_fd_pr__nfet")]
    pulls = [device for device in devices if device["model"].startswith("sky130_fd_pr__pfet")]
    if len(passes) != len(pulls) or not passes:
        raise KitError(f"the load switches are {len(passes)} nfets and {len(pulls)} pfets, not one of each a gate")

    # Gate lines, then the row, then the channel and the taps
    gate_nets = sorted({device["g"] for device in devices}, key=lambda net: (net.startswith("ab"), net))
    gate_y = {net: SWITCH_TOP - index * MET2_PITCH for index, net in enumerate(gate_nets)}
    lowest_gate = min(gate_y.values()) - MET2_WIDTH // 2
    device_y = lowest_gate - 600 - max(geometry.bbox.top for geometry in geometries.values())
    channel_nets = list(collector_x)
    channel_top = device_y + min(geometry.bbox.bottom for geometry in geometries.values()) - CHANNEL_GAP
    channel_y = {net: channel_top - index * MET2_PITCH for index, net in enumerate(channel_nets)}
    tap_y = min(channel_y.values()) - MET2_WIDTH // 2 - TAP_GAP

    # Place the pass switches, then the pull-ups past a gap for the well
    start = SWITCH_PITCH
    placed = []
    x = start
    for kind, row in (("pass", passes), ("pull", pulls)):
        if kind == "pull":
            x += SWITCH_GROUP_GAP
        first = x
        for device in row:
            geometry = geometries[switch_variant(device).name]
            trans = db.Trans(x - geometry.bbox.left, device_y)
            instance = builder.top.insert(db.CellInstArray(geometry.cell_index, trans))
            instance.set_property(INSTANCE_NAME_PROPERTY, device["name"])
            placed.append((device, geometry, trans))
            x += SWITCH_PITCH
        if kind == "pass":
            pass_span = (first - 1000, x - 1000)
        else:
            pull_span = (first - 1000, x - 1000)

    # Wire each device: gate up to its line, drain and source down to the channel or the tap
    for device, geometry, trans in placed:
        pad = trans * geometry.pads[0]
        strips = sorted((trans * strip for strip in geometry.strips), key=lambda box: box.left)
        x = pad.center().x
        builder.box(MET1, x - WIRE // 2, pad.bottom, x + WIRE // 2, gate_y[device["g"]] + MET1_PAD[1] // 2)
        builder.cut(VIA1, x, gate_y[device["g"]], VIA1_SIZE)
        for strip, net in zip(strips, (device["d"], device["s"])):
            if net == "vdd":
                builder.box(MET1, strip.left, tap_y, strip.right, strip.bottom)
                continue
            if net not in channel_y:
                raise KitError(f"load switch {device['name']} has terminal {net}, which no channel line carries")
            y = channel_y[net]
            builder.box(MET1, strip.left, y - MET1_PAD[1] // 2, strip.right, strip.bottom)
            builder.box(MET1, strip.center().x - WIRE // 2, y - MET1_PAD[1] // 2, strip.center().x + WIRE // 2, y + MET1_PAD[1] // 2)
            builder.cut(VIA1, strip.center().x, y, VIA1_SIZE)

    # Gate lines across both rows
    ports = {}
    row_left, row_right = pass_span[0], pull_span[1]
    for net, y in gate_y.items():
        line = db.Box(row_left - 500, y - MET2_WIDTH // 2, row_right, y + MET2_WIDTH // 2)
        builder.box(MET2, line.left, line.bottom, line.right, line.top)
        ports[net] = (MET2, line)

    # Channel lines from the collectors across both rows, the collectors down to them
    channel_left = min(collector_x.values()) - COLLECTOR_WIDTH // 2
    for net, y in channel_y.items():
        if net not in tops:
            raise KitError(f"gate net {net} has no gate line in the load matrix")
        line = db.Box(channel_left, y - MET2_WIDTH // 2, row_right, y + MET2_WIDTH // 2)
        builder.box(MET2, line.left, line.bottom, line.right, line.top)
        x = collector_x[net]
        builder.box(MET1, x - COLLECTOR_WIDTH // 2, y - MET1_PAD[1] // 2, x + COLLECTOR_WIDTH // 2, tops[net] + MET2_PAD // 2)
        builder.cut(VIA1, x, y, VIA1_SIZE)
        if net == "vbp":
            ports[net] = (MET2, line)

    # P-tap strip under the pass switches on vss
    centre = tap_y
    left, right = pass_span
    builder.box(PSDM, left, centre - 345, right, centre + 345)
    tap_strip(builder, left, right, centre)
    ports["vss"] = (MET1, db.Box(left, centre - 250, right, centre + 250))

    # Well and n-tap strip under the pull-ups on vdd, tied up to the matrix's bottom supply bus
    left, right = pull_span
    well_top = device_y + max(geometry.bbox.top for geometry in geometries.values()) + 400
    builder.box(NWELL, left - 500, centre - 600, right + 500, well_top)
    builder.box(NSDM, left, centre - 345, right, centre + 345)
    tap_strip(builder, left, right, centre)
    strap_x = (left + right) // 2
    builder.stack(strap_x, centre, 4)
    builder.box(MET4, strap_x - MET4_WIDTH // 2, centre - MET4_WIDTH // 2, strap_x + MET4_WIDTH // 2, SUPPLY_BUS)
    return ports
