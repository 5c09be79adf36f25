"""Array slice layout."""

from dataclasses import dataclass, field

import klayout.db as db

from pennant.kit import KitError
from pennant.layout_cell import (
    INSTANCE_NAME_PROPERTY,
    LABEL_PURPOSE,
    LI,
    LICON,
    MCON,
    MET1,
    MET2,
    MET3,
    PIN_PURPOSE,
    PSDM,
    TAP,
    VIA1,
    VIA2,
    Builder,
    read_geometry,
)
from pennant.layout_devices import Variant

VIA3 = (70, 44)
MET4 = (71, 20)

# Cuts and landing pads of the via stacks, in nm
VIA1_SIZE = 150
VIA2_SIZE = 200
VIA3_SIZE = 200
MET1_PAD = (260, 320)
MET2_PAD = 370
MET3_PAD = (700, 380)

# Tracks, in nm
WIRE = 260
MET2_WIDTH = 300
MET2_PITCH = 600
MET3_WIDTH = 400
MET4_WIDTH = 1200
SPACING = 140

# Tap strip on vss at the bottom of the slice, in nm
TAP_BAND = 690
TAP_INSET = 140
TAP_WIDTH = 410
TAP_MET1_INSET = 95
TAP_MET1_WIDTH = 500
TAP_CUT = 170
TAP_PITCH = 12000
TAP_Y = 345

# Gap from a slice side to the end of its tap, in nm. The implant then encloses the tap by the 0.125 um of
# psd.5a and nsd.5a, and the taps of two abutting slices keep the 0.27 um of difftap.3 between them.
TAP_END = 135

# Gap between the two device rows and around the pair, in nm
ROW_GAP = 500
SIDE_GAP = 400

# Distance from a gate pad to the nearest track edge, in nm
TRACK_CLEARANCE = 150

# Channel tracks of a slice row, bottom up: the tail tracks under the tail, the gate tracks
# over the pair. Each matrix holds one array, so a row carries that array's two gate lines,
# the tail bias line and its four tail-gate nets, named here by their place in the row.
TAIL_TRACKS = ("vbn", "t0", "t1", "t2", "t3")
GATE_TRACKS = ("gn", "gp")

SLICE_PORTS = ["outp", "outn", "gp", "gn", "tg", "vss"]


@dataclass
class SliceFrame:
    """Where a slice's pins and tracks lie, in nm from its lower left corner."""

    width: int
    height: int
    tracks: dict
    gate_stubs: dict
    tail_stub: int
    outputs: dict
    output_columns: dict
    devices: dict = field(default_factory=dict)


def round_up(value, step=10):
    return -(-int(value) // step) * step


def slice_variants(body):
    # Read the pair finger and the tail from the slice of the sizing
    devices = {device["name"]: device for device in body["devices"]}
    try:
        side_a, side_b, tail = devices["MA"], devices["MB"], devices["MT"]
    except KeyError as error:
        raise KitError(f"the slice of the sizing has no device {error}") from error
    if (side_a["w"], side_a["l"], side_a["nf"], side_a["model"]) != (side_b["w"], side_b["l"], side_b["nf"], side_b["model"]):
        raise KitError("the two pair sides of the slice differ, so they cannot share one finger row")
    if side_a["nf"] != 2 or tail["nf"] != 2:
        raise KitError(f"the slice draws two fingers a side and two tail fingers, not {side_a['nf']} and {tail['nf']}")
    short = side_a["model"].removeprefix("sky130_fd_pr__")
    pair = Variant(f"{short}_w{side_a['w']:g}_l{side_a['l']:g}_nf4_gate_top".replace(".", "p"),
                   side_a["model"], float(side_a["w"]), float(side_a["l"]), 4, "top")
    short = tail["model"].removeprefix("sky130_fd_pr__")
    tail_variant = Variant(f"{short}_w{tail['w']:g}_l{tail['l']:g}_nf2_gate_bottom".replace(".", "p"),
                           tail["model"], float(tail["w"]), float(tail["l"]), 2, "bottom")
    return pair, tail_variant


class StackBuilder(Builder):
    # Via stacks from first metal up to met4
    def stack(self, x, y, top):
        half = MET1_PAD[0] // 2, MET1_PAD[1] // 2
        self.box(MET1, x - half[0], y - half[1], x + half[0], y + half[1])
        self.cut(VIA1, x, y, VIA1_SIZE)
        self.square(MET2, x, y, MET2_PAD)
        if top >= 3:
            self.cut(VIA2, x, y, VIA2_SIZE)
            if top >= 4:
                self.box(MET3, x - MET3_PAD[0] // 2, y - MET3_PAD[1] // 2, x + MET3_PAD[0] // 2, y + MET3_PAD[1] // 2)
            else:
                self.square(MET3, x, y, MET2_PAD)
        if top >= 4:
            self.cut(VIA3, x, y, VIA3_SIZE)

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def pin(self, layer, net, shape):
        # Put a pin over the whole wire and its text at the centre
        metal, _ = layer
        self.shapes((metal, PIN_PURPOSE)).insert(shape)
        self.shapes((metal, LABEL_PURPOSE)).insert(db.Text(net, db.Trans(shape.center().x, shape.center().y)))


def draw_tap(builder, width, implant=PSDM):
    # Contacted tap strip along the bottom edge, which abuts into a rail
    builder.box(implant, 0, 0, width, TAP_BAND)

    # Stop the tap short of the slice's sides, so that the implant encloses it at the ends of a row too
    builder.box(TAP, TAP_END, TAP_INSET, width - TAP_END, TAP_INSET + TAP_WIDTH)
    builder.box(LI, 0, TAP_INSET, width, TAP_INSET + TAP_WIDTH)
    builder.box(MET1, 0, TAP_MET1_INSET, width, TAP_MET1_INSET + TAP_MET1_WIDTH)
    for x in tap_cuts(width):
        builder.cut(LICON, x, TAP_Y, TAP_CUT)
        builder.cut(MCON, x, TAP_Y, TAP_CUT)


def tap_cuts(width):
    # Contacts of the tap strip, few and centred on the slice
    count = max(1, width // TAP_PITCH)
    first = width // 2 - (count - 1) * TAP_PITCH // 2
    return [first + index * TAP_PITCH for index in range(count)]


def plan_frame(pair, tail):
    # Stack the rows upward: tap, tail tracks, tail, pair, gate tracks
    width = round_up(max(pair.bbox.width(), tail.bbox.width()) + SIDE_GAP)
    centre = width // 2
    tail_tracks = {net: 900 + index * MET2_PITCH for index, net in enumerate(TAIL_TRACKS)}
    tail_track_top = max(tail_tracks.values()) + MET2_WIDTH // 2

    # Tail with its pads just over the tail tracks
    tail_y = round_up(tail_track_top + TRACK_CLEARANCE - tail.pads[0].bottom, 5)

    # Pair above the tail with its pads up
    pair_y = round_up(tail_y + tail.bbox.top + ROW_GAP - pair.bbox.bottom, 5)
    first_gate = round_up(pair_y + pair.pads[0].top + TRACK_CLEARANCE + MET2_WIDTH // 2)
    gate_tracks = {net: first_gate + index * MET2_PITCH for index, net in enumerate(GATE_TRACKS)}
    gp_bar = first_gate + len(GATE_TRACKS) * MET2_PITCH
    height = round_up(gp_bar + MET1_PAD[1] // 2 + SPACING - TAP_MET1_INSET)

    # Side B bar at three quarters of the pair strips
    strip = pair.strips[0]
    bottom, top = pair_y + strip.bottom, pair_y + strip.top
    outputs = {"outp": round_up(top - (top - bottom) // 4, 5)}

    pad_x = [centre + (pad.left + pad.right) // 2 for pad in pair.pads]
    column = pair.strips[3].center().x - pair.strips[2].center().x
    frame = SliceFrame(
        width=width,
        height=height,
        tracks={**tail_tracks, **gate_tracks, "gp_bar": gp_bar},
        gate_stubs={"gp": (pad_x[0], pad_x[3]), "gn": (centre,)},
        tail_stub=centre,
        outputs=outputs,
        output_columns={"outn": centre - column, "outp": centre + column},
        devices={"pair": (centre, pair_y), "tail": (centre, tail_y)},
    )
    return frame


def draw_slice(layout, name, pair, tail, frame, dummy):
    """Draw an active slice, or a dummy with every terminal on vss."""
    top = layout.create_cell(name)
    builder = StackBuilder(layout, top)
    width, height = frame.width, frame.height
    centre = width // 2

    # Place the two devices
    placed = {}
    for key, geometry in (("pair", pair), ("tail", tail)):
        x, y = frame.devices[key]
        trans = db.Trans(x, y)
        instance = top.insert(db.CellInstArray(geometry.cell_index, trans))
        instance.set_property(INSTANCE_NAME_PROPERTY, "MP" if key == "pair" else "MT")
        placed[key] = (geometry, trans)

    # Tap strip and the vss strap on met4
    draw_tap(builder, width)
    builder.stack(centre, TAP_Y, 4)
    strap = db.Box(centre - MET4_WIDTH // 2, 0, centre + MET4_WIDTH // 2, height)
    builder.box(MET4, strap.left, strap.bottom, strap.right, strap.top)

    pair_geometry, pair_trans = placed["pair"]
    tail_geometry, tail_trans = placed["tail"]
    pair_strips = [pair_trans * strip for strip in pair_geometry.strips]
    pair_pads = [pair_trans * pad for pad in pair_geometry.pads]
    tail_strips = [tail_trans * strip for strip in tail_geometry.strips]
    tail_pads = [tail_trans * pad for pad in tail_geometry.pads]
    if len(pair_strips) != 5 or len(tail_strips) != 3:
        raise KitError(f"slice {name}: the pair has {len(pair_strips)} strips and the tail {len(tail_strips)}, not 5 and 3")

    # Tail middle strip to vss
    middle = tail_strips[1]
    builder.stack(middle.center().x, middle.center().y, 4)

    # Tail gate pads in one bar
    tail_bar = db.Box(tail_pads[0].left, tail_pads[0].bottom, tail_pads[-1].right, tail_pads[-1].top)
    builder.box(MET1, tail_bar.left, tail_bar.bottom, tail_bar.right, tail_bar.top)

    if dummy:
        draw_dummy_ties(builder, frame, pair_strips, pair_pads, tail_strips, tail_bar)
        return top

    # Pair sources down to the tail drains, joined in one bar between the rows
    for upper, lower in ((pair_strips[1], tail_strips[0]), (pair_strips[3], tail_strips[2])):
        if upper.left != lower.left:
            raise KitError(f"slice {name}: a pair source strip does not sit over a tail drain strip")
        builder.box(MET1, lower.left, lower.top, lower.right, upper.bottom)
    middle = (max(strip.top for strip in tail_strips) + min(strip.bottom for strip in pair_strips)) // 2
    builder.box(MET1, pair_strips[1].left, middle - WIRE // 2, pair_strips[3].right, middle + WIRE // 2)

    # Drains on met2 to the two output columns on met3, mirrored about the slice centre.
    # The columns run across the rows, so that the outputs never run side by side along a row.
    lines = {}
    for net, x in frame.output_columns.items():
        lines[net] = db.Box(x - MET3_WIDTH // 2, 0, x + MET3_WIDTH // 2, height)
        builder.box(MET3, lines[net].left, lines[net].bottom, lines[net].right, lines[net].top)
    # Run the side A bar between the rows, over the source bar, so that it never crosses the side B drain
    gap = (max(strip.top for strip in tail_strips) + min(strip.bottom for strip in pair_strips)) // 2
    outputs = {"outn": gap, "outp": frame.outputs["outp"]}
    for index in (0, 4):
        strip = pair_strips[index]
        builder.box(MET1, strip.left, gap - MET1_PAD[1] // 2, strip.right, strip.bottom)
    for index, net in ((0, "outn"), (2, "outp"), (4, "outn")):
        builder.stack(pair_strips[index].center().x, outputs[net], 2)
    for net, drains in (("outn", (0, 4)), ("outp", (2,))):
        y = outputs[net]
        xs = [pair_strips[index].center().x for index in drains] + [frame.output_columns[net]]
        builder.box(MET2, min(xs) - MET2_PAD // 2, y - MET2_WIDTH // 2, max(xs) + MET2_PAD // 2, y + MET2_WIDTH // 2)
        builder.square(MET2, frame.output_columns[net], y, MET2_PAD)
        builder.cut(VIA2, frame.output_columns[net], y, VIA2_SIZE)

    # Side B pads in one bar, side A pads joined over the gate tracks on met2
    gn_bar = db.Box(pair_pads[1].left, pair_pads[1].bottom, pair_pads[2].right, pair_pads[2].top)
    builder.box(MET1, gn_bar.left, gn_bar.bottom, gn_bar.right, gn_bar.top)
    top_track = max(frame.tracks[net] for net in GATE_TRACKS)
    gn_stub = db.Box(centre - WIRE // 2, gn_bar.bottom, centre + WIRE // 2, top_track + MET1_PAD[1] // 2)
    builder.box(MET1, gn_stub.left, gn_stub.bottom, gn_stub.right, gn_stub.top)
    bar_y = frame.tracks["gp_bar"]
    for x, pad in zip(frame.gate_stubs["gp"], (pair_pads[0], pair_pads[3])):
        builder.box(MET1, x - WIRE // 2, pad.bottom, x + WIRE // 2, bar_y + MET1_PAD[1] // 2)
        builder.cut(VIA1, x, bar_y, VIA1_SIZE)
    left, right = frame.gate_stubs["gp"]
    gp_bar = db.Box(left - MET2_PAD // 2, bar_y - MET2_WIDTH // 2, right + MET2_PAD // 2, bar_y + MET2_WIDTH // 2)
    builder.box(MET2, gp_bar.left, gp_bar.bottom, gp_bar.right, gp_bar.top)

    # Tail gate stub down across the tail tracks
    low_track = min(frame.tracks[net] for net in TAIL_TRACKS)
    tg_stub = db.Box(centre - WIRE // 2, low_track - MET1_PAD[1] // 2, centre + WIRE // 2, tail_bar.top)
    builder.box(MET1, tg_stub.left, tg_stub.bottom, tg_stub.right, tg_stub.top)

    # Label the ports
    builder.pin(MET3, "outp", lines["outp"])
    builder.pin(MET3, "outn", lines["outn"])
    builder.pin(MET2, "gp", gp_bar)
    builder.pin(MET1, "gn", db.Box(gn_stub.left, top_track - WIRE, gn_stub.right, top_track))
    builder.pin(MET1, "tg", db.Box(tg_stub.left, low_track, tg_stub.right, low_track + WIRE))
    builder.pin(MET4, "vss", strap)
    return top


def draw_dummy_ties(builder, frame, pair_strips, pair_pads, tail_strips, tail_bar):
    # Join every strip of both rows in one bar between the rows
    gap_bottom = max(strip.top for strip in tail_strips)
    gap_top = min(strip.bottom for strip in pair_strips)
    middle = (gap_bottom + gap_top) // 2
    bar = db.Box(pair_strips[0].left, middle - WIRE // 2, pair_strips[-1].right, middle + WIRE // 2)
    builder.box(MET1, bar.left, bar.bottom, bar.right, bar.top)
    for strip in pair_strips:
        builder.box(MET1, strip.left, bar.bottom, strip.right, strip.bottom)
    for strip in tail_strips:
        builder.box(MET1, strip.left, strip.top, strip.right, bar.top)

    # Gates of both rows to their middle strips
    pair_bar = db.Box(pair_pads[0].left, pair_pads[0].bottom, pair_pads[-1].right, pair_pads[-1].top)
    builder.box(MET1, pair_bar.left, pair_bar.bottom, pair_bar.right, pair_bar.top)
    middle_pair, middle_tail = pair_strips[2], tail_strips[1]
    builder.box(MET1, middle_pair.left, middle_pair.top, middle_pair.right, pair_bar.bottom)
    builder.box(MET1, middle_tail.left, tail_bar.top, middle_tail.right, middle_tail.bottom)


def build_slices(body, device_folder):
    """Draw pga_slice and pga_slice_dummy from the sizing's slice, in one layout."""
    layout = db.Layout()
    layout.dbu = 0.001
    pair_variant, tail_variant = slice_variants(body)
    pair = read_geometry(layout, device_folder / f"{pair_variant.name}.gds", pair_variant.name)
    tail = read_geometry(layout, device_folder / f"{tail_variant.name}.gds", tail_variant.name)
    if len(pair.pads) != 4 or len(tail.pads) != 2:
        raise KitError(f"the slice devices have {len(pair.pads)} and {len(tail.pads)} gate pads, not 4 and 2")
    frame = plan_frame(pair, tail)
    draw_slice(layout, "pga_slice", pair, tail, frame, dummy=False)
    draw_slice(layout, "pga_slice_dummy", pair, tail, frame, dummy=True)
    return layout, frame
