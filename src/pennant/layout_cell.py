"""Unit cell placement and wiring."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from pennant.kit import KitError
from pennant.layout_devices import NMOS_MODELS, variant_of

# GDS layers of sky130
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
PSDM = (94, 20)
LABEL_PURPOSE = 5
PIN_PURPOSE = 16

# GDS property that Magic reads as the instance name
INSTANCE_NAME_PROPERTY = 61

# Cuts and their enclosures, in nm
VIA1_SIZE = 150
VIA1_SIDE_ENCLOSURE = 55
VIA1_END_ENCLOSURE = 85
VIA2_SIZE = 200
VIA2_END_ENCLOSURE = 85
PAD_WIDTH = VIA1_SIZE + 2 * VIA1_SIDE_ENCLOSURE
PAD_HEIGHT = VIA1_SIZE + 2 * VIA1_END_ENCLOSURE
LANDING = VIA2_SIZE + 2 * VIA2_END_ENCLOSURE

# Tracks and wires, in nm
WIRE = 260
MET2_WIDTH = 300
MET3_WIDTH = 400
MET2_PITCH = 600
MET3_PITCH = 800
ROW_CLEARANCE = 500
RING_CLEARANCE = 300

# Device spacing, in nm. The gap in a row stays above the 380 nm implant spacing.
DEVICE_GAP = 400
SWITCH_GAP = 1000
SIDE_CLEARANCE = 500

# Tap ring, in nm. The tap keeps 140 nm from the edge, so that two abutted rings clear the tap spacing.
RING_WIDTH = 690
RING_CENTRE = 345
RING_TAP_INSET = 140
RING_TAP_WIDTH = 410
RING_MET1_INSET = 95
RING_MET1_WIDTH = 500
RING_CUT = 170
RING_PITCH = 360

ROWS = ("pair", "tail", "switch")


@dataclass
class UnitPlan:
    cell: str
    ports: list
    devices: list
    rows: dict
    body: str
    pair_source: str
    pair_drains: list
    pair_gates: list
    tail_gate: str
    switch_gates: list
    switch_nets: list


@dataclass
class Geometry:
    cell_index: int
    bbox: db.Box
    strips: list
    pads: list
    gates: list


@dataclass
class Placed:
    spec: dict
    geometry: Geometry
    trans: db.Trans

    def bbox(self):
        return self.trans * self.geometry.bbox

    def strips(self):
        # Source and drain strips with their nets, left to right
        strips = []
        for index, strip in enumerate(self.geometry.strips):
            terminal = "d" if index % 2 == 0 else "s"
            strips.append((self.trans * strip, self.spec[terminal]))
        return sorted(strips, key=lambda item: item[0].left)

    def pads(self):
        return sorted((self.trans * pad for pad in self.geometry.pads), key=lambda box: box.left)

    def gate_bar(self):
        pads = self.pads()
        return db.Box(pads[0].left, min(pad.bottom for pad in pads), pads[-1].right, max(pad.top for pad in pads))


def ordered(nets, ports):
    # Order nets by the port list, internal nets last
    return sorted(set(nets), key=lambda net: (ports.index(net) if net in ports else len(ports), net))


def plan_unit(cell, body):
    # Check that the device list has the topology this generator draws
    where = f"cell {cell}"
    ports = list(body["ports"])
    devices = list(body["devices"])
    rows = {row: [device for device in devices if device["row"] == row] for row in ROWS}
    for row in ROWS:
        if not any(device["role"] != "dummy" for device in rows[row]):
            raise KitError(f"{where}: the {row} row has no active device")
    for device in devices:
        if device["model"] not in NMOS_MODELS:
            raise KitError(f"{where}, device {device['name']}: model {device['model']} is not one of {NMOS_MODELS}")

    # Body net
    bodies = {device["b"] for device in devices}
    if len(bodies) != 1:
        raise KitError(f"{where}: devices have different bodies {sorted(bodies)}")
    substrate = bodies.pop()
    if substrate not in ports:
        raise KitError(f"{where}: body net {substrate} is not a port")

    # Dummies only at row ends, with every terminal on the body
    for row in ROWS:
        members = rows[row]
        for index, device in enumerate(members):
            if device["role"] != "dummy":
                continue
            if row == "switch" or 0 < index < len(members) - 1:
                raise KitError(f"{where}, device {device['name']}: a dummy must sit at an end of the pair or tail row")
            if any(device[terminal] != substrate for terminal in "dgsb"):
                raise KitError(f"{where}, device {device['name']}: a dummy must have every terminal on {substrate}")

    # Roles of the active devices, which are named as their rows
    for row in ROWS:
        for device in rows[row]:
            if device["role"] not in (row, "dummy"):
                raise KitError(f"{where}, device {device['name']}: role {device['role']} does not belong in the {row} row")
    pairs = [device for device in rows["pair"] if device["role"] == "pair"]
    tails = [device for device in rows["tail"] if device["role"] == "tail"]
    switches = rows["switch"]

    # Pair row nets
    sources = {device["s"] for device in pairs}
    if len(sources) != 1:
        raise KitError(f"{where}: pair devices have different sources {sorted(sources)}")
    pair_source = sources.pop()
    pair_drains = ordered([device["d"] for device in pairs], ports)
    pair_gates = ordered([device["g"] for device in pairs], ports)

    # Tail row nets
    for device in tails:
        if device["d"] != pair_source or device["s"] != substrate:
            raise KitError(f"{where}, device {device['name']}: a tail must have drain {pair_source} and source {substrate}")
    tail_gates = {device["g"] for device in tails}
    if len(tail_gates) != 1:
        raise KitError(f"{where}: tail devices have different gates {sorted(tail_gates)}")
    tail_gate = tail_gates.pop()
    if tail_gate in ports or tail_gate in (substrate, pair_source):
        raise KitError(f"{where}: the tail gate net {tail_gate} must be internal to the cell")

    # Switch row nets
    switch_gates = ordered([device["g"] for device in switches], ports)
    switch_nets = ordered([device[terminal] for device in switches for terminal in "ds" if device[terminal] != tail_gate], ports)
    if not any(device[terminal] == tail_gate for device in switches for terminal in "ds"):
        raise KitError(f"{where}: no switch reaches the tail gate net {tail_gate}")

    # One track for each net, the body aside
    tracks = pair_drains + pair_gates + [pair_source] + switch_gates + [net for net in switch_nets if net != substrate]
    repeated = sorted({net for net in tracks if tracks.count(net) > 1})
    if repeated or substrate in tracks:
        raise KitError(f"{where}: nets {repeated or [substrate]} would need tracks in two channels")
    labelled = set(tracks) | {substrate}
    missing = [port for port in ports if port not in labelled]
    if missing:
        raise KitError(f"{where}: ports {missing} have no track to carry their label")

    return UnitPlan(cell, ports, devices, rows, substrate, pair_source, pair_drains, pair_gates, tail_gate, switch_gates, switch_nets)


def read_geometry(layout, path, name):
    # Read a device variant and find its strips, gate pads and gates
    layout.read(str(path))
    if not layout.has_cell(name):
        raise KitError(f"device GDS {path} has no cell {name}")
    cell = layout.cell(name)

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    diff = region(DIFF)
    if diff.is_empty():
        raise KitError(f"device {name} has no diffusion")
    active = diff.bbox()

    # Split first metal into strips over the diffusion and gate pads beside it
    strips, pads = [], []
    for polygon in region(MET1).each():
        box = polygon.bbox()
        overlap = min(box.top, active.top) - max(box.bottom, active.bottom)
        (strips if 2 * overlap > box.height() else pads).append(box)
    gates = [polygon.bbox() for polygon in (region(POLY) & diff).each()]
    above = [pad.bottom >= active.top for pad in pads]
    if any(above) and not all(above):
        raise KitError(f"device {name}: the generator put gate contacts on both sides of the fingers")
    if len(strips) != len(gates) + 1 or not pads:
        raise KitError(f"device {name}: {len(strips)} strips, {len(gates)} gates and {len(pads)} gate pads do not form one finger row")
    strips.sort(key=lambda box: box.left)
    pads.sort(key=lambda box: box.left)
    gates.sort(key=lambda box: box.left)
    return Geometry(cell.cell_index(), cell.bbox(), strips, pads, gates)


def round_up(value, step):
    return -(-value // step) * step


class Builder:
    # Shapes of the top cell, in nm
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.cuts = set()

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*layer))

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise KitError(f"cell {self.top.name}: empty shape on layer {layer} at {left} {bottom} {right} {top}")
        self.shapes(layer).insert(db.Box(left, bottom, right, top))

    def cut(self, layer, x, y, size):
        # Add each cut once, so that no two cuts overlap
        if (layer, x, y) in self.cuts:
            return
        self.cuts.add((layer, x, y))
        half = size // 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def via1(self, x, y):
        self.cut(VIA1, x, y, VIA1_SIZE)
        self.box(MET1, x - PAD_WIDTH // 2, y - PAD_HEIGHT // 2, x + PAD_WIDTH // 2, y + PAD_HEIGHT // 2)

    def via2(self, x, y):
        self.cut(VIA2, x, y, VIA2_SIZE)
        self.box(MET2, x - LANDING // 2, y - LANDING // 2, x + LANDING // 2, y + LANDING // 2)

    def track(self, layer, y, width, right):
        self.box(layer, 0, y - width // 2, right, y + width // 2)
        return db.Box(0, y - width // 2, right, y + width // 2)

    def run_to(self, strip, y):
        # Extend a strip vertically so that it reaches a pad at y
        left, right = strip.left, strip.right
        if y < strip.bottom:
            self.box(MET1, left, y - PAD_HEIGHT // 2, right, strip.bottom)
        elif y > strip.top:
            self.box(MET1, left, strip.top, right, y + PAD_HEIGHT // 2)

    def label(self, layer, net, shape):
        # Put the text on the label purpose over a pin shape of the whole wire
        metal, _ = layer
        self.shapes((metal, PIN_PURPOSE)).insert(shape)
        x = shape.left + min(shape.width() // 2, RING_WIDTH + SIDE_CLEARANCE)
        self.shapes((metal, LABEL_PURPOSE)).insert(db.Text(net, db.Trans(x, shape.center().y)))


def place_row(specs, geometries, centre, switch_row):
    # Lay a row out left to right around the cell centre, mirroring the right half
    widths = [geometry.bbox.width() for geometry in geometries]
    if switch_row:
        half = len(specs) // 2
        lefts = []
        cursor = centre - SWITCH_GAP // 2 - sum(widths[:half]) - DEVICE_GAP * max(half - 1, 0)
        for index, width in enumerate(widths):
            if index == half:
                cursor = centre + SWITCH_GAP // 2
            lefts.append(cursor)
            cursor += width + DEVICE_GAP
    else:
        total = sum(widths) + DEVICE_GAP * (len(widths) - 1)
        cursor = centre - total // 2
        lefts = []
        for width in widths:
            lefts.append(cursor)
            cursor += width + DEVICE_GAP
    placed = []
    for spec, geometry, left in zip(specs, geometries, lefts):
        box = geometry.bbox
        middle = 2 * left + box.width()
        if middle > 2 * centre:
            trans = db.Trans(db.Trans.M90, left + box.right, 0)
        else:
            trans = db.Trans(left - box.left, 0)
        placed.append(Placed(spec, geometry, trans))
    return placed


def row_top(placed):
    return max(device.bbox().top for device in placed)


def lift(placed, bottom):
    # Move a row up so that its lowest device edge sits at bottom
    dy = bottom - min(device.bbox().bottom for device in placed)
    for device in placed:
        device.trans = db.Trans(0, dy) * device.trans


def stack(start, nets, pitch):
    # Give each net a track centre from start upward, and return the last one
    if not nets:
        raise KitError("a channel has no track to stack")
    positions = {net: start + index * pitch for index, net in enumerate(nets)}
    return positions, start + (len(nets) - 1) * pitch


def build_unit(plan, device_folder):
    layout = db.Layout()
    layout.dbu = 0.001

    # Read the device variants
    geometries = {}
    for device in plan.devices:
        variant = variant_of(device)
        if variant.name not in geometries:
            geometries[variant.name] = read_geometry(layout, Path(device_folder) / f"{variant.name}.gds", variant.name)
    top = layout.create_cell(plan.cell)
    builder = Builder(layout, top)

    # Place the rows horizontally around x = 0
    rows = {}
    for row in ROWS:
        specs = plan.rows[row]
        rows[row] = place_row(specs, [geometries[variant_of(spec).name] for spec in specs], 0, row == "switch")

    # Size the cell so that the ring's cut grid closes on every side
    widest = max(2 * max(abs(device.bbox().left), abs(device.bbox().right)) for placed in rows.values() for device in placed)
    width = RING_WIDTH + round_up(widest + 2 * (RING_WIDTH + SIDE_CLEARANCE) - RING_WIDTH, RING_PITCH)
    centre = width // 2
    for placed in rows.values():
        for device in placed:
            device.trans = db.Trans(centre, 0) * device.trans

    # Stack the tail bar and the switch channel, nearest track last, under the switch row
    tail_bar_y = RING_MET1_INSET + RING_MET1_WIDTH + RING_CLEARANCE + WIRE // 2
    switch_tracks, last = stack(tail_bar_y + ROW_CLEARANCE, plan.switch_nets[::-1], MET2_PITCH)
    lift(rows["switch"], last + ROW_CLEARANCE)

    # Stack the enable channel and the tail row
    enable_tracks, last = stack(row_top(rows["switch"]) + ROW_CLEARANCE, plan.switch_gates, MET2_PITCH)
    lift(rows["tail"], last + ROW_CLEARANCE)

    # Stack the body track, the source strap and the output tracks.
    # The strap takes the tail drains on its lower via row and the pair sources
    # on its upper one, so that vias from the two rows never crowd.
    body_y = row_top(rows["tail"]) + ROW_CLEARANCE
    strap_rows = (body_y + MET2_PITCH, body_y + 2 * MET2_PITCH)
    output_tracks, last = stack(strap_rows[1] + MET2_PITCH, plan.pair_drains[::-1], MET3_PITCH)
    lift(rows["pair"], last + ROW_CLEARANCE)

    # Stack the gate channel and close the cell with the ring
    gate_tracks, last = stack(row_top(rows["pair"]) + ROW_CLEARANCE, plan.pair_gates, MET2_PITCH)
    inner_top = last + PAD_HEIGHT // 2 + RING_CLEARANCE
    height = RING_WIDTH + round_up(inner_top + RING_MET1_INSET + RING_MET1_WIDTH - RING_WIDTH, RING_PITCH)

    # Place the device instances, named as in the sizing file
    for placed in rows.values():
        for device in placed:
            instance = top.insert(db.CellInstArray(device.geometry.cell_index, device.trans))
            instance.set_property(INSTANCE_NAME_PROPERTY, device.spec["name"])

    # Draw the tracks across the whole cell, with the body tracks tied to the ring
    track_y = {**switch_tracks, **enable_tracks, **output_tracks, **gate_tracks}
    body_rows = [body_y, track_y.pop(plan.body)] if plan.body in track_y else [body_y]
    pins = {}
    for net, y in track_y.items():
        metal, wire = (MET3, MET3_WIDTH) if net in output_tracks else (MET2, MET2_WIDTH)
        pins[net] = (metal, builder.track(metal, y, wire, width))
    for y in body_rows:
        builder.track(MET2, y, MET2_WIDTH, width)
        builder.via1(RING_CENTRE, y)
        builder.via1(width - RING_CENTRE, y)
    strap = db.Box(0, strap_rows[0] - MET2_WIDTH // 2, width, strap_rows[1] + MET2_WIDTH // 2)
    builder.box(MET2, strap.left, strap.bottom, strap.right, strap.top)
    pins[plan.pair_source] = (MET2, strap)

    # Wire the rows
    pair_targets = {**track_y, plan.pair_source: strap_rows[1]}
    tail_targets = {plan.pair_source: strap_rows[0], plan.body: body_y}
    switch_targets = {**track_y, plan.body: body_rows[-1]}
    wire_pair_row(builder, plan, rows["pair"], pair_targets, centre, width)
    tail_bar = wire_tail_row(builder, plan, rows["tail"], tail_targets, centre, width)
    wire_switch_row(builder, plan, rows["switch"], switch_targets, tail_bar_y, tail_bar, centre)

    # Close the tap ring and label the ports
    ring_side = draw_ring(builder, width, height)
    for net, (metal, shape) in pins.items():
        if net in plan.ports:
            builder.label(metal, net, shape)
    builder.label(MET1, plan.body, ring_side)
    return layout, (width / 1000, height / 1000)


def tie_dummy(builder, device, centre, width, up):
    # Join a dummy's strips to its gate bar and run the bar into the ring
    bar = device.gate_bar()
    strips = [strip for strip, _ in device.strips()]
    for strip in strips:
        if up:
            builder.box(MET1, strip.left, strip.top, strip.right, bar.top)
        else:
            builder.box(MET1, strip.left, bar.bottom, strip.right, strip.bottom)
    left = min(bar.left, strips[0].left)
    right = max(bar.right, strips[-1].right)
    if device.bbox().center().x < centre:
        left = RING_CENTRE
    else:
        right = width - RING_CENTRE
    builder.box(MET1, left, bar.bottom, right, bar.top)


def wire_gates(builder, device, y):
    # Join the gate pads in a bar and run a stub from each finger up to the track at y
    bar = device.gate_bar()
    builder.box(MET1, bar.left, bar.bottom, bar.right, bar.top)
    for pad in device.pads():
        x = pad.center().x
        builder.box(MET1, x - WIRE // 2, bar.bottom, x + WIRE // 2, y)
        builder.via1(x, y)


def wire_pair_row(builder, plan, placed, targets, centre, width):
    for device in placed:
        if device.spec["role"] == "dummy":
            tie_dummy(builder, device, centre, width, up=True)
            continue

        # Gates up to their track
        wire_gates(builder, device, targets[device.spec["g"]])

        # Drains down to the output tracks, sources down to the source strap
        for strip, net in device.strips():
            y = targets[net]
            x = strip.center().x
            builder.run_to(strip, y)
            builder.via1(x, y)
            if net in plan.pair_drains:
                builder.via2(x, y)


def wire_tail_row(builder, plan, placed, targets, centre, width):
    # Tie the dummies and join the tail gates in one bar
    tails = [device for device in placed if device.spec["role"] != "dummy"]
    for device in placed:
        if device.spec["role"] == "dummy":
            tie_dummy(builder, device, centre, width, up=False)
    bars = [device.gate_bar() for device in tails]
    bar = db.Box(min(box.left for box in bars), min(box.bottom for box in bars), max(box.right for box in bars), max(box.top for box in bars))
    if not bar.left + WIRE // 2 <= centre <= bar.right - WIRE // 2:
        raise KitError(f"cell {plan.cell}: the tail gate bar does not cross the cell centre, where the tail riser lands")
    builder.box(MET1, bar.left, bar.bottom, bar.right, bar.top)

    # Drains up to the source strap, sources up to the body track
    for device in tails:
        for strip, net in device.strips():
            y = targets[net]
            builder.run_to(strip, y)
            builder.via1(strip.center().x, y)
    return bar


def wire_switch_row(builder, plan, placed, targets, tail_bar_y, tail_bar, centre):
    tail_strips = []
    for device in placed:
        # Gates up to their enable track
        wire_gates(builder, device, targets[device.spec["g"]])

        # Strips down to their tracks, tail strips further down to the tail bar
        for strip, net in device.strips():
            if net == plan.tail_gate:
                builder.box(MET1, strip.left, tail_bar_y - WIRE // 2, strip.right, strip.bottom)
                tail_strips.append(strip)
                continue
            y = targets[net]
            builder.run_to(strip, y)
            builder.via1(strip.center().x, y)

    # Tail bar under the row and the riser up to the tail gates
    left = min([strip.left for strip in tail_strips] + [centre - WIRE // 2])
    right = max([strip.right for strip in tail_strips] + [centre + WIRE // 2])
    builder.box(MET1, left, tail_bar_y - WIRE // 2, right, tail_bar_y + WIRE // 2)
    builder.box(MET1, centre - WIRE // 2, tail_bar_y - WIRE // 2, centre + WIRE // 2, tail_bar.top)


def draw_ring(builder, width, height):
    # Frame each layer of the ring between two insets
    def frame(layer, inset, band):
        outer = db.Region(db.Box(inset, inset, width - inset, height - inset))
        inner = db.Region(db.Box(inset + band, inset + band, width - inset - band, height - inset - band))
        builder.shapes(layer).insert(outer - inner)

    frame(PSDM, 0, RING_WIDTH)
    frame(TAP, RING_TAP_INSET, RING_TAP_WIDTH)
    frame(LI, RING_TAP_INSET, RING_TAP_WIDTH)
    frame(MET1, RING_MET1_INSET, RING_MET1_WIDTH)

    # Place the contacts and first vias on one grid along the ring's centre line
    columns = (width - RING_WIDTH) // RING_PITCH
    rows = (height - RING_WIDTH) // RING_PITCH
    points = set()
    for column in range(columns + 1):
        x = RING_CENTRE + column * RING_PITCH
        points.update({(x, RING_CENTRE), (x, height - RING_CENTRE)})
    for row in range(1, rows):
        y = RING_CENTRE + row * RING_PITCH
        points.update({(RING_CENTRE, y), (width - RING_CENTRE, y)})
    for x, y in sorted(points):
        builder.cut(LICON, x, y, RING_CUT)
        builder.cut(MCON, x, y, RING_CUT)
    return db.Box(RING_MET1_INSET, RING_MET1_INSET, width - RING_MET1_INSET, RING_MET1_INSET + RING_MET1_WIDTH)
