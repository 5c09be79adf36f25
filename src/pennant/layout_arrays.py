"""Slice matrices of both arrays."""

from dataclasses import dataclass

import klayout.db as db

from pennant.kit import KitError
from pennant.layout_cell import INSTANCE_NAME_PROPERTY, LI, LICON, MCON, MET1, MET2, MET3, PSDM, TAP, VIA1, VIA2, read_geometry
from pennant.layout_devices import Variant
from pennant.layout_slice import (
    GATE_TRACKS,
    MET2_PAD,
    MET2_PITCH,
    MET2_WIDTH,
    MET3_WIDTH,
    MET4,
    MET4_WIDTH,
    TAIL_TRACKS,
    TAP_CUT,
    TAP_END,
    TAP_PITCH,
    VIA1_SIZE,
    VIA2_SIZE,
    WIRE,
    StackBuilder,
)
from pennant.pga_cells import tail_net

# Collectors beside the matrix, in nm from its edge
GATE_COLLECTOR_WIDTH = 2000
GATE_COLLECTOR_PITCH = 2600
TAIL_COLLECTOR_WIDTH = 400
TAIL_COLLECTOR_PITCH = 800
COLLECTOR_GAP = 1200

# Gate buses under the matrix, which feed both ends of every gate line
BUS_WIDTH = 1500
BUS_PITCH = 2300
BUS_TOP = -750

# Output buses on met3 and supply buses on met4, both over the ring rows. The outn bus sits
# as far below the top of the bottom ring row as the outp bus sits above the bottom of the top one.
OUTPUT_BUS = 2000
OUTPUT_BUS_BOTTOM = 1500
SUPPLY_BUS = 1000

# Switch block under the gate buses
SWITCH_PITCH = 2000
CUT_PITCH = 400

# Gap between the facing collectors of the two matrices, with the output axis at its middle
MATRIX_GAP = 4000


@dataclass
class MatrixShapes:
    """Where the drawn matrix of one array puts the shapes that the arrays cell joins and labels, in nm."""

    cell: object
    array: int
    facing: int
    outer: int
    bottom: int
    outp: db.Box
    outn: db.Box
    buses: dict
    lines: dict
    strap: db.Box
    supply: db.Box


def track_nets(array):
    # Name the row tracks of one array's matrix
    nets = {"gn": f"g{array}n", "gp": f"g{array}p", "vbn": "vbn"}
    nets.update((f"t{bit}", tail_net(array, bit)) for bit in range(len(TAIL_TRACKS) - 1))
    return nets


def slice_tracks(group, swapped):
    # Row tracks that a slice of one group taps, its outer fingers' gates first
    outer, inner = ("gn", "gp") if swapped else ("gp", "gn")
    return {"gp": outer, "gn": inner, "tg": "vbn" if group == "f" else f"t{group}"}


def swapped_column(array, column):
    """Whether the slices of an inner site column put their outer fingers on outp and gn.

    Every other column swaps the roles of its two pair sides, so that each output and
    each gate line takes the outer fingers' drains or gates in half the slices. A slice
    of either kind holds the same two devices, so the schematic stays as it is. Array 2
    starts on the other kind, so that its odd column count offsets array 1's.
    """
    return (column + array) % 2 == 1


def switch_devices(cells, array=None):
    # The pass switch and pull-down of each switched tail-gate net, from the schematic
    devices = [device for device in cells["pga_arrays"]["devices"] if device["role"] == "switch"]
    if not devices:
        raise KitError("pga_arrays of the sizing has no tail-gate switches")
    if array is None:
        return devices
    own = {tail_net(array, bit) for bit in range(len(TAIL_TRACKS) - 1)}
    found = [device for device in devices if device["d"] in own or device["s"] in own]
    if len(found) != 2 * len(own):
        raise KitError(f"pga_arrays of the sizing has {len(found)} switches on the tail-gate nets of array {array}, "
                       f"not {2 * len(own)}")
    return found


def switch_variant(device):
    short = device["model"].removeprefix("sky130_fd_pr__")
    name = f"{short}_w{device['w']:g}_l{device['l']:g}_nf{device['nf']}_gate_top".replace(".", "p")
    return Variant(name, device["model"], float(device["w"]), float(device["l"]), int(device["nf"]), "top")


def array_variants(cells):
    variants = {}
    for device in switch_devices(cells):
        if device["nf"] != 1:
            raise KitError(f"switch {device['name']} has {device['nf']} fingers; the switch row draws one")
        variant = switch_variant(device)
        variants[variant.name] = variant
    return list(variants.values())


def via_array(builder, layer, left, bottom, right, top, size):
    # Fill a box with cuts on one pitch, centred in it
    pitch = size + 200
    columns = max(1, (right - left - size) // pitch + 1)
    rows = max(1, (top - bottom - size) // pitch + 1)
    x0 = (left + right) // 2 - (columns - 1) * pitch // 2
    y0 = (bottom + top) // 2 - (rows - 1) * pitch // 2
    for column in range(columns):
        for row in range(rows):
            builder.cut(layer, x0 + column * pitch, y0 + row * pitch, size)


def facing_reach():
    # Reach of the gate collectors past the matrix edge on the side that faces the other matrix
    return COLLECTOR_GAP + GATE_COLLECTOR_WIDTH + (len(GATE_TRACKS) - 1) * GATE_COLLECTOR_PITCH


def build_arrays(layout, frame, placements, cells, device_folder):
    """Draw one matrix of each array, mirror the second about the axis between them, join and label the ports.

    placements is {array: Placement}. Array 1 sits left of the axis and array 2 right of it,
    with their bottom ring rows level, so that the bottom buses and switch rows line up.
    Returns the cell, its (width, height) in nm and the x of the second matrix's mirror
    transform, which places its local x at that value minus x.
    """
    if set(placements) != {1, 2}:
        raise KitError(f"the arrays need one placement for each of arrays 1 and 2, not {sorted(placements)}")
    drawn = {array: build_matrix(layout, f"pga_array{array}", frame, placements[array], cells, device_folder, array)
             for array in (1, 2)}
    first, second = drawn[1], drawn[2]

    # Place the matrices mirrored about the axis
    top = layout.create_cell("pga_arrays")
    builder = StackBuilder(layout, top)
    axis = first.facing + MATRIX_GAP // 2
    mirror_x = axis + MATRIX_GAP // 2 + second.facing
    flip = db.Trans(db.Trans.M90, mirror_x, 0)
    for shapes, trans in ((first, db.Trans()), (second, flip)):
        instance = top.insert(db.CellInstArray(shapes.cell.cell_index(), trans))
        instance.flatten(1)

    def moved(box, array):
        return box if array == 1 else flip * box

    gap = (first.facing, mirror_x - second.facing)
    print(f"layout: pga_arrays: output axis at x = {axis / 1000:.3f} um", flush=True)

    # Join outn across the gap, level on both sides
    outn = db.Box(gap[0], first.outn.bottom, gap[1], first.outn.top)
    builder.box(MET3, outn.left, outn.bottom, outn.right, outn.top)

    # Join outp with a bar on the axis between the two top buses
    half = OUTPUT_BUS // 2
    low, high = sorted((first.outp, second.outp), key=lambda box: box.bottom)
    builder.box(MET3, gap[0], first.outp.bottom, axis + half, first.outp.top)
    builder.box(MET3, axis - half, second.outp.bottom, gap[1], second.outp.top)
    outp = db.Box(axis - half, low.bottom, axis + half, high.top)
    builder.box(MET3, outp.left, outp.bottom, outp.right, outp.top)

    # Join the switch gate lines and vbn across the gap on met2
    lines = {}
    for net, line in first.lines.items():
        if net not in second.lines or (second.lines[net].bottom, second.lines[net].top) != (line.bottom, line.top):
            raise KitError(f"line {net} of the two switch rows does not line up")
        lines[net] = db.Box(gap[0], line.bottom, gap[1], line.top)
        builder.box(MET2, gap[0], line.bottom, gap[1], line.top)

    # Join the two tap straps on met4 under the switch rows
    straps = [moved(first.strap, 1), moved(second.strap, 2)]
    strap = db.Box(min(box.left for box in straps), first.strap.bottom, max(box.right for box in straps),
                   first.strap.bottom + MET4_WIDTH)
    builder.box(MET4, strap.left, strap.bottom, strap.right, strap.top)

    # Drop the two matrix cells, now flattened into the arrays cell
    for shapes in drawn.values():
        layout.delete_cell(shapes.cell.cell_index())

    # Label the ports
    builder.pin(MET3, "outp", outp)
    builder.pin(MET3, "outn", outn)
    for shapes in drawn.values():
        for net, bus in shapes.buses.items():
            builder.pin(MET3, net, moved(bus, shapes.array))
    for net, line in lines.items():
        builder.pin(MET2, net, line)
    builder.pin(MET4, "vss", first.supply)
    bbox = top.bbox()
    return top, (bbox.width(), bbox.height()), mirror_x


def build_matrix(layout, name, frame, placement, cells, device_folder, array):
    """Place one array's slice matrix, wire its tracks, collectors and switches, with the facing side on the right."""
    top = layout.create_cell(name)
    builder = StackBuilder(layout, top)
    width, height = frame.width, frame.height
    if abs(placement.pitch_x_um * 1000 - width) > 0.5 or abs(placement.pitch_y_um * 1000 - height) > 0.5:
        raise KitError(f"placement pitch {placement.pitch_x_um} x {placement.pitch_y_um} um is not the slice's {width / 1000} x {height / 1000} um")
    active = layout.cell("pga_slice").cell_index()
    dummy = layout.cell("pga_slice_dummy").cell_index()
    columns, rows = placement.columns, placement.rows
    right_edge = columns * width
    top_edge = rows * height
    nets = track_nets(array)

    # Place every site
    print(f"layout: {name}: placing {columns} x {rows} sites", flush=True)
    used = {}
    for site in placement.sites:
        x, y = site.column * width, site.row * height
        if site.kind == "slice":
            if site.array != array:
                raise KitError(f"{name}: site ({site.column}, {site.row}) holds a slice of array {site.array}")
            instance = top.insert(db.CellInstArray(active, db.Trans(x, y)))
            instance.set_property(INSTANCE_NAME_PROPERTY, site.name)
            used.setdefault(site.row, []).append((x, slice_tracks(site.group, swapped_column(array, site.column))))
        elif site.kind in ("dummy", "ring"):
            top.insert(db.CellInstArray(dummy, db.Trans(x, y)))
        else:
            raise KitError(f"site ({site.column}, {site.row}) is a {site.kind}, which the matrix does not draw yet")
    interior = range(1, rows - 1)

    # Collector columns left and right of the matrix
    gate_left = {track: -COLLECTOR_GAP - GATE_COLLECTOR_WIDTH // 2 - index * GATE_COLLECTOR_PITCH
                 for index, track in enumerate(GATE_TRACKS)}
    gate_right = {track: right_edge - x for track, x in gate_left.items()}
    tail_start = min(gate_left.values()) - GATE_COLLECTOR_WIDTH // 2 - COLLECTOR_GAP - TAIL_COLLECTOR_WIDTH // 2
    tail_x = {nets[track]: tail_start - index * TAIL_COLLECTOR_PITCH for index, track in enumerate(TAIL_TRACKS)}
    gate_span = (min(gate_left.values()) - GATE_COLLECTOR_WIDTH // 2, max(gate_right.values()) + GATE_COLLECTOR_WIDTH // 2)
    tail_left = min(tail_x.values()) - TAIL_COLLECTOR_WIDTH // 2
    facing = gate_span[1]

    # Row tracks on met2 and the vias of each slice
    for row in interior:
        y0 = row * height
        for track in GATE_TRACKS:
            y = y0 + frame.tracks[track]
            builder.box(MET2, gate_span[0], y - MET2_WIDTH // 2, gate_span[1], y + MET2_WIDTH // 2)
            for x in (gate_left[track], gate_right[track]):
                for dx in (-CUT_PITCH // 2, CUT_PITCH // 2):
                    builder.cut(VIA1, x + dx, y, VIA1_SIZE)
        for track in TAIL_TRACKS:
            y = y0 + frame.tracks[track]
            builder.box(MET2, tail_left, y - MET2_WIDTH // 2, right_edge, y + MET2_WIDTH // 2)
            builder.cut(VIA1, tail_x[nets[track]], y, VIA1_SIZE)
        for x, taps in used.get(row, []):
            for stub in frame.gate_stubs["gp"]:
                builder.cut(VIA1, x + stub, y0 + frame.tracks[taps["gp"]], VIA1_SIZE)
            for stub in frame.gate_stubs["gn"]:
                builder.cut(VIA1, x + stub, y0 + frame.tracks[taps["gn"]], VIA1_SIZE)
            builder.cut(VIA1, x + frame.tail_stub, y0 + frame.tracks[taps["tg"]], VIA1_SIZE)

    # Output columns of every inner column of sites, outp up to its bus over the top ring row and
    # outn down to its bus over the bottom one. Both buses run on to the facing edge.
    outp_y = (rows - 1) * height + OUTPUT_BUS_BOTTOM
    outn_y = height - OUTPUT_BUS_BOTTOM - OUTPUT_BUS
    outp = db.Box(width, outp_y, facing, outp_y + OUTPUT_BUS)
    outn = db.Box(width, outn_y, facing, outn_y + OUTPUT_BUS)
    low, high = min(interior) * height, (max(interior) + 1) * height
    for column in range(1, columns - 1):
        x0 = column * width
        places = dict(frame.output_columns)
        if swapped_column(array, column):
            places = {"outp": places["outn"], "outn": places["outp"]}
        for net, bus in (("outp", outp), ("outn", outn)):
            x = x0 + places[net]
            bottom, top_end = (low, bus.top) if net == "outp" else (bus.bottom, high)
            builder.box(MET3, x - MET3_WIDTH // 2, bottom, x + MET3_WIDTH // 2, top_end)
    for box in (outp, outn):
        builder.box(MET3, box.left, box.bottom, box.right, box.top)

    # Gate buses on met3 under the matrix, joined to the collectors on both sides
    bus_y = {track: BUS_TOP - BUS_WIDTH // 2 - index * BUS_PITCH for index, track in enumerate(GATE_TRACKS)}
    gate_top = max(interior) * height + max(frame.tracks[track] for track in GATE_TRACKS) + MET2_PAD // 2
    buses = {}
    for track in GATE_TRACKS:
        y = bus_y[track]
        bus = db.Box(gate_left[track] - GATE_COLLECTOR_WIDTH // 2, y - BUS_WIDTH // 2, gate_right[track] + GATE_COLLECTOR_WIDTH // 2, y + BUS_WIDTH // 2)
        builder.box(MET3, bus.left, bus.bottom, bus.right, bus.top)
        buses[nets[track]] = bus
        for x in (gate_left[track], gate_right[track]):
            left, right = x - GATE_COLLECTOR_WIDTH // 2, x + GATE_COLLECTOR_WIDTH // 2
            builder.box(MET1, left, y - BUS_WIDTH // 2, right, gate_top)
            builder.box(MET2, left, y - BUS_WIDTH // 2, right, y + BUS_WIDTH // 2)
            via_array(builder, VIA1, left + 100, y - BUS_WIDTH // 2 + 100, right - 100, y + BUS_WIDTH // 2 - 100, VIA1_SIZE)
            via_array(builder, VIA2, left + 100, y - BUS_WIDTH // 2 + 100, right - 100, y + BUS_WIDTH // 2 - 100, VIA2_SIZE)
    bus_bottom = min(bus.bottom for bus in buses.values())

    # Switch row under the buses, its lines run on to the facing edge
    lines, strap, switch_bottom = draw_switches(builder, layout, switch_devices(cells, array), device_folder, tail_x,
                                                frame, interior, height, bus_bottom, facing)

    # Supply buses on met4 at the outer edge of each ring row, clear of the output buses
    bottom_bus = db.Box(0, 0, right_edge, SUPPLY_BUS)
    top_bus = db.Box(0, top_edge - SUPPLY_BUS, right_edge, top_edge)
    for box in (bottom_bus, top_bus):
        builder.box(MET4, box.left, box.bottom, box.right, box.top)
    return MatrixShapes(top, array, facing, tail_left, switch_bottom, outp, outn, buses, lines, strap, bottom_bus)


def draw_switches(builder, layout, devices, device_folder, tail_x, frame, interior, height, bus_bottom, facing):
    """Draw one matrix's switch row and return its lines to join, its tap strap and its lowest edge.

    tail_x gives the x of each tail collector, keyed by net with vbn first. The gate lines
    and the vbn channel line run on to the facing edge, where the arrays cell joins them
    to the other matrix's.
    """
    # Read the switch variants
    geometries = {}
    for device in devices:
        variant = switch_variant(device)
        if variant.name not in geometries:
            geometries[variant.name] = read_geometry(layout, device_folder / f"{variant.name}.gds", variant.name)

    # Gate lines of the switch row, then the row, then its channel and tap
    gate_nets = sorted({device["g"] for device in devices}, key=lambda net: (net.startswith("ab"), net))
    gate_y = {net: bus_bottom - 800 - index * MET2_PITCH for index, net in enumerate(gate_nets)}
    lowest_gate = min(gate_y.values()) - MET2_WIDTH // 2
    sample = next(iter(geometries.values()))
    device_y = lowest_gate - 500 - sample.bbox.top
    channel_nets = list(tail_x)
    channel_top = device_y + min(geometry.bbox.bottom for geometry in geometries.values()) - 600
    channel_y = {net: channel_top - index * MET2_PITCH for index, net in enumerate(channel_nets)}
    tap_y = min(channel_y.values()) - MET2_WIDTH // 2 - 900

    # Place the devices left to right, from the first tail collector onward
    start = max(tail_x.values()) + 2000
    placed = []
    for index, device in enumerate(devices):
        geometry = geometries[switch_variant(device).name]
        x = start + index * SWITCH_PITCH - geometry.bbox.left
        trans = db.Trans(x, device_y)
        instance = builder.top.insert(db.CellInstArray(geometry.cell_index, trans))
        instance.set_property(INSTANCE_NAME_PROPERTY, device["name"])
        placed.append((device, geometry, trans))
    row_right = start + len(devices) * SWITCH_PITCH
    if row_right + 1000 > facing:
        raise KitError(f"the switch row ends at {row_right / 1000:.3f} um, past the matrix's facing edge")

    # Wire each device: gate up to its line, drain and source down to the channel or the tap
    for device, geometry, trans in placed:
        pads = [trans * pad for pad in geometry.pads]
        strips = sorted((trans * strip for strip in geometry.strips), key=lambda box: box.left)
        pad = pads[0]
        x = pad.center().x
        builder.box(MET1, x - WIRE // 2, pad.bottom, x + WIRE // 2, gate_y[device["g"]] + 160)
        builder.cut(VIA1, x, gate_y[device["g"]], VIA1_SIZE)
        for strip, net in zip(strips, (device["d"], device["s"])):
            if net == "vss":
                builder.box(MET1, strip.left, tap_y, strip.right, strip.bottom)
                continue
            y = channel_y[net]
            builder.box(MET1, strip.left, y - 160, strip.right, strip.bottom)
            builder.box(MET1, strip.center().x - WIRE // 2, y - 160, strip.center().x + WIRE // 2, y + 160)
            builder.cut(VIA1, strip.center().x, y, VIA1_SIZE)

    # Gate lines across the row to the facing edge
    lines = {}
    for net, y in gate_y.items():
        line = db.Box(start - 1500, y - MET2_WIDTH // 2, facing, y + MET2_WIDTH // 2)
        builder.box(MET2, line.left, line.bottom, line.right, line.top)
        lines[net] = line

    # Channel lines from the tail collectors across the row, vbn on to the facing edge
    channel_left = min(tail_x.values()) - TAIL_COLLECTOR_WIDTH // 2
    collector_top = max(interior) * height + max(frame.tracks[track] for track in TAIL_TRACKS) + MET2_PAD // 2
    for net, y in channel_y.items():
        right = facing if net == "vbn" else row_right
        line = db.Box(channel_left, y - MET2_WIDTH // 2, right, y + MET2_WIDTH // 2)
        builder.box(MET2, line.left, line.bottom, line.right, line.top)
        if net == "vbn":
            lines[net] = line
        x = tail_x[net]
        builder.box(MET1, x - TAIL_COLLECTOR_WIDTH // 2, y - 160, x + TAIL_COLLECTOR_WIDTH // 2, collector_top)
        builder.cut(VIA1, x, y, VIA1_SIZE)

    # Tap strip under the channel, tied up to the bottom supply bus on met4 along a slice strap
    left, right = start - 1000, row_right + 500
    centre = tap_y
    builder.box(PSDM, left, centre - 345, right, centre + 345)
    tap_strip(builder, left, right, centre)
    # Tie the strip to the first slice strap over it, so that no new met4 runs beside an output column
    column = max(0, -(-(left + 345 - frame.width // 2) // frame.width))
    strap_x = column * frame.width + frame.width // 2
    if not left + 345 <= strap_x <= right - 345:
        raise KitError(f"the slice strap at {strap_x / 1000:.3f} um misses the switch row's tap strip")
    builder.stack(strap_x, centre, 4)
    strap = db.Box(strap_x - MET4_WIDTH // 2, centre - MET4_WIDTH // 2, strap_x + MET4_WIDTH // 2, SUPPLY_BUS)
    builder.box(MET4, strap.left, strap.bottom, strap.right, strap.top)
    return lines, strap, centre - 345


def tap_strip(builder, left, right, centre):
    """Draw a contacted tap strip with its first metal, cut at the tap pitch; the caller adds the implant."""
    # Stop the tap short of the ends, inside the caller's implant over left to right
    builder.box(TAP, left + TAP_END, centre - 205, right - TAP_END, centre + 205)
    builder.box(LI, left, centre - 205, right, centre + 205)
    builder.box(MET1, left, centre - 250, right, centre + 250)
    x = left + 345
    while x <= right - 345:
        builder.cut(LICON, x, centre, TAP_CUT)
        builder.cut(MCON, x, centre, TAP_CUT)
        x += TAP_PITCH
