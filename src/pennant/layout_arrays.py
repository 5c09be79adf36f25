"""Slice matrix layout of both arrays."""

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
    TAIL_TRACKS,
    TAP_CUT,
    TAP_PITCH,
    VIA1_SIZE,
    VIA2_SIZE,
    VIA3,
    VIA3_SIZE,
    WIRE,
    StackBuilder,
)
from pennant.pga_cells import off_signal, on_signal, tail_net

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

# Output buses on met3 and supply buses on met4, both over the ring rows
OUTPUT_BUS = 2000
OUTPUT_BUS_BOTTOM = 1500
SUPPLY_BUS = 1000

# Switch block under the gate buses
SWITCH_PITCH = 2000
SWITCH_GAP = 400
CUT_PITCH = 400


@dataclass
class ArrayPlan:
    """Nets of every slice site and the switch devices of the block."""

    placement: object
    cells: dict
    bits: int


def slice_nets(array, group):
    # Tracks that a slice of one group taps
    bit = None if group == "f" else int(group)
    tail = tail_net(array, "f" if bit is None else bit)
    return {"gp": f"g{array}p", "gn": f"g{array}n", "tg": tail}


def switch_devices(cells):
    # The pass switch and pull-down of each switched tail-gate net, from the schematic
    devices = [device for device in cells["pga_arrays"]["devices"] if device["role"] == "switch"]
    if not devices:
        raise KitError("pga_arrays of the sizing has no tail-gate switches")
    return devices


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


def build_arrays(layout, frame, placement, cells, device_folder):
    """Place the slice matrix, wire its tracks, collectors and switches, and label the ports."""
    top = layout.create_cell("pga_arrays")
    builder = StackBuilder(layout, top)
    width, height = frame.width, frame.height
    if abs(placement.pitch_x_um * 1000 - width) > 0.5 or abs(placement.pitch_y_um * 1000 - height) > 0.5:
        raise KitError(f"placement pitch {placement.pitch_x_um} x {placement.pitch_y_um} um is not the slice's {width / 1000} x {height / 1000} um")
    active = layout.cell("pga_slice").cell_index()
    dummy = layout.cell("pga_slice_dummy").cell_index()
    columns, rows = placement.columns, placement.rows
    right_edge = columns * width
    top_edge = rows * height

    # Place every site
    print(f"layout: pga_arrays: placing {columns} x {rows} sites", flush=True)
    used = {}
    for site in placement.sites:
        x, y = site.column * width, site.row * height
        if site.kind == "slice":
            instance = top.insert(db.CellInstArray(active, db.Trans(x, y)))
            instance.set_property(INSTANCE_NAME_PROPERTY, site.name)
            used.setdefault(site.row, []).append((x, slice_nets(site.array, site.group)))
        elif site.kind in ("dummy", "ring"):
            top.insert(db.CellInstArray(dummy, db.Trans(x, y)))
        else:
            raise KitError(f"site ({site.column}, {site.row}) is a {site.kind}, which the matrix does not draw yet")
    interior = range(1, rows - 1)

    # Collector columns left and right of the matrix
    gate_left = {net: -COLLECTOR_GAP - GATE_COLLECTOR_WIDTH // 2 - index * GATE_COLLECTOR_PITCH
                 for index, net in enumerate(GATE_TRACKS)}
    gate_right = {net: right_edge - x for net, x in gate_left.items()}
    tail_start = min(gate_left.values()) - GATE_COLLECTOR_WIDTH // 2 - COLLECTOR_GAP - TAIL_COLLECTOR_WIDTH // 2
    tail_x = {net: tail_start - index * TAIL_COLLECTOR_PITCH for index, net in enumerate(TAIL_TRACKS)}
    gate_span = (min(gate_left.values()) - GATE_COLLECTOR_WIDTH // 2, max(gate_right.values()) + GATE_COLLECTOR_WIDTH // 2)
    tail_left = min(tail_x.values()) - TAIL_COLLECTOR_WIDTH // 2

    # Row tracks on met2 and the vias of each slice
    for row in interior:
        y0 = row * height
        for net in GATE_TRACKS:
            y = y0 + frame.tracks[net]
            builder.box(MET2, gate_span[0], y - MET2_WIDTH // 2, gate_span[1], y + MET2_WIDTH // 2)
            for x in (gate_left[net], gate_right[net]):
                for dx in (-CUT_PITCH // 2, CUT_PITCH // 2):
                    builder.cut(VIA1, x + dx, y, VIA1_SIZE)
        for net in TAIL_TRACKS:
            y = y0 + frame.tracks[net]
            builder.box(MET2, tail_left, y - MET2_WIDTH // 2, right_edge, y + MET2_WIDTH // 2)
            builder.cut(VIA1, tail_x[net], y, VIA1_SIZE)
        for x, nets in used.get(row, []):
            for stub in frame.gate_stubs["gp"]:
                builder.cut(VIA1, x + stub, y0 + frame.tracks[nets["gp"]], VIA1_SIZE)
            for stub in frame.gate_stubs["gn"]:
                builder.cut(VIA1, x + stub, y0 + frame.tracks[nets["gn"]], VIA1_SIZE)
            builder.cut(VIA1, x + frame.tail_stub, y0 + frame.tracks[nets["tg"]], VIA1_SIZE)

    # Output columns of every inner column of sites, outp up to its bus over the top ring row and outn down to its bus over the bottom one
    outp_y = (rows - 1) * height + OUTPUT_BUS_BOTTOM
    outn_y = OUTPUT_BUS_BOTTOM
    outp = db.Box(width, outp_y, right_edge - width, outp_y + OUTPUT_BUS)
    outn = db.Box(width, outn_y, right_edge - width, outn_y + OUTPUT_BUS)
    low, high = min(interior) * height, (max(interior) + 1) * height
    for column in range(1, columns - 1):
        x0 = column * width
        for net, bus in (("outp", outp), ("outn", outn)):
            x = x0 + frame.output_columns[net]
            bottom, top = (low, bus.top) if net == "outp" else (bus.bottom, high)
            builder.box(MET3, x - MET3_WIDTH // 2, bottom, x + MET3_WIDTH // 2, top)
    for box in (outp, outn):
        builder.box(MET3, box.left, box.bottom, box.right, box.top)

    # Gate buses on met3 under the matrix, joined to the collectors on both sides
    bus_y = {net: BUS_TOP - BUS_WIDTH // 2 - index * BUS_PITCH for index, net in enumerate(GATE_TRACKS)}
    gate_top = max(interior) * height + max(frame.tracks[net] for net in GATE_TRACKS) + MET2_PAD // 2
    buses = {}
    for net in GATE_TRACKS:
        y = bus_y[net]
        bus = db.Box(gate_left[net] - GATE_COLLECTOR_WIDTH // 2, y - BUS_WIDTH // 2, gate_right[net] + GATE_COLLECTOR_WIDTH // 2, y + BUS_WIDTH // 2)
        builder.box(MET3, bus.left, bus.bottom, bus.right, bus.top)
        buses[net] = bus
        for x in (gate_left[net], gate_right[net]):
            left, right = x - GATE_COLLECTOR_WIDTH // 2, x + GATE_COLLECTOR_WIDTH // 2
            builder.box(MET1, left, y - BUS_WIDTH // 2, right, gate_top)
            builder.box(MET2, left, y - BUS_WIDTH // 2, right, y + BUS_WIDTH // 2)
            via_array(builder, VIA1, left + 100, y - BUS_WIDTH // 2 + 100, right - 100, y + BUS_WIDTH // 2 - 100, VIA1_SIZE)
            via_array(builder, VIA2, left + 100, y - BUS_WIDTH // 2 + 100, right - 100, y + BUS_WIDTH // 2 - 100, VIA2_SIZE)
    bus_bottom = min(bus.bottom for bus in buses.values())

    # Switch block under the buses
    switch_labels, switch_bottom = draw_switches(builder, layout, cells, device_folder, tail_x, frame,
                                                 interior, height, bus_bottom, right_edge)

    # Supply buses on met4 over the ring rows, and the switch block's strap
    bottom_bus = db.Box(0, 0, right_edge, SUPPLY_BUS)
    top_bus = db.Box(0, top_edge - SUPPLY_BUS, right_edge, top_edge)
    for box in (bottom_bus, top_bus):
        builder.box(MET4, box.left, box.bottom, box.right, box.top)

    # Label the ports
    builder.pin(MET3, "outp", outp)
    builder.pin(MET3, "outn", outn)
    for net, bus in buses.items():
        builder.pin(MET3, net, bus)
    for net, (layer, shape) in switch_labels.items():
        builder.pin(layer, net, shape)
    builder.pin(MET4, "vss", bottom_bus)
    size = (right_edge - min(tail_x.values()) + TAIL_COLLECTOR_WIDTH, top_edge - switch_bottom)
    return top, size


def draw_switches(builder, layout, cells, device_folder, tail_x, frame, interior, height, bus_bottom, right_edge):
    # Read the switch variants
    devices = switch_devices(cells)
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
    channel_nets = list(TAIL_TRACKS)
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

    # Gate lines, with room at the left end for the port labels
    labels = {}
    label_left = start - 1500
    for net, y in gate_y.items():
        line = db.Box(label_left, y - MET2_WIDTH // 2, row_right, y + MET2_WIDTH // 2)
        builder.box(MET2, line.left, line.bottom, line.right, line.top)
        labels[net] = (MET2, db.Box(label_left, line.bottom, start - 500, line.top))

    # Channel lines from the tail collectors across the row
    channel_left = min(tail_x.values()) - TAIL_COLLECTOR_WIDTH // 2
    collector_top = max(interior) * height + max(frame.tracks[net] for net in TAIL_TRACKS) + MET2_PAD // 2
    for net, y in channel_y.items():
        builder.box(MET2, channel_left, y - MET2_WIDTH // 2, row_right, y + MET2_WIDTH // 2)
        x = tail_x[net]
        collector = db.Box(x - TAIL_COLLECTOR_WIDTH // 2, y - 160, x + TAIL_COLLECTOR_WIDTH // 2, collector_top)
        builder.box(MET1, collector.left, collector.bottom, collector.right, collector.top)
        builder.cut(VIA1, x, y, VIA1_SIZE)
        if net == "vbn":
            labels[net] = (MET1, collector)

    # Tap strip under the channel, tied to the supply bus on met4
    left, right = start - 1000, row_right + 500
    centre = tap_y
    builder.box(PSDM, left, centre - 345, right, centre + 345)
    builder.box(TAP, left, centre - 205, right, centre + 205)
    builder.box(LI, left, centre - 205, right, centre + 205)
    builder.box(MET1, left, centre - 250, right, centre + 250)
    x = left + 345
    while x <= right - 345:
        builder.cut(LICON, x, centre, TAP_CUT)
        builder.cut(MCON, x, centre, TAP_CUT)
        x += TAP_PITCH
    strap_x = (start + row_right) // 2
    builder.stack(strap_x, centre, 4)
    builder.box(MET4, strap_x - 600, centre - 300, strap_x + 600, 2000)
    return labels, centre - 345
