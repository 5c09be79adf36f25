"""Wiring model of the slice matrix."""

import json
import math
import os
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

from pennant import placement as placing
from pennant.cells import load_cells, read_sizing_file
from pennant.extracted import element_value, logical_lines, net_of
from pennant.gateline import extract_lines, tech_path
from pennant.kit import KitError
from pennant.layout_arrays import (
    BUS_PITCH,
    BUS_TOP,
    BUS_WIDTH,
    COLLECTOR_GAP,
    GATE_COLLECTOR_PITCH,
    GATE_COLLECTOR_WIDTH,
    OUTPUT_BUS,
    TAIL_COLLECTOR_PITCH,
    TAIL_COLLECTOR_WIDTH,
    swapped_column,
)
from pennant.layout_devices import ALTERNATE_LENGTH, STRETCHED_LENGTH, Variant, draw_devices
from pennant.layout_slice import (
    MET3_WIDTH,
    MET1_PAD,
    MET2_PAD,
    MET2_PITCH,
    MET2_WIDTH,
    ROW_GAP,
    SIDE_GAP,
    SPACING,
    TAP_MET1_INSET,
    TRACK_CLEARANCE,
    plan_frame,
    round_up,
    slice_variants,
)
from pennant.pga_cells import FIXED, group_units, groups, tail_net

# Device outlines of the kit's MOS generator, in nm, from the drawings in tests/cases/wiring_outlines.tsv.
# A device of nf fingers is nf * l + (nf + 1) * FINGER_EXTRA + OUTLINE_MARGIN wide. Its gate pads lie
# PAD_INNER to PAD_OUTER beyond half the finger width, and its outline ends GATE_EDGE beyond half the
# width on the pad side and FAR_EDGE on the other.
FINGER_EXTRA = 290
OUTLINE_MARGIN = 250
PAD_INNER = 5
PAD_OUTER = 235
GATE_EDGE = 305
FAR_EDGE = 285

# Grid to which the generator rounds a finger's width and length, in nm
DRAWN_GRID = 10

# First tail track of the slice, in nm from its bottom edge, as plan_frame draws it
FIRST_TAIL_TRACK = 900

# Metal stubs of one slice that cross the tracks of its channel
STUBS = {"p": 2, "n": 1, "tail": 1}

# Depth of the first switch channel line under the lowest gate bus, in um, as draw_switches
# places it under eight switch gate lines and the one-finger switches of today's sizing
SWITCH_DEPTH_UM = 7.42

# Largest aspect ratio of a matrix with its ring
ASPECT_MAX = 1.5

# Row tracks of the single matrix of both arrays, bottom up, as drawn up to commit 9177315
# and extracted for the fits of that matrix
SINGLE_GATE_TRACKS = ("g1p", "g2p", "g1n", "g2n")
SINGLE_TAIL_TRACKS = ("vbn", "t1_0", "t1_1", "t1_2", "t1_3", "t2_0", "t2_1", "t2_2", "t2_3")

# Port nets of the arrays whose wiring the model gives, with their partners
OUTPUTS = ("outp", "outn")
PARTNERS = {"outp": "outn", "outn": "outp", "g1p": "g1n", "g1n": "g1p", "g2p": "g2n", "g2n": "g2p"}
BIAS = "vbn"

# Nets of the extraction, lumped by name
SOURCE = "source"
SOURCE_PREFIX = "net_"

# Coefficients of each kind of net, with what each one counts. A term counted per slice or per
# site is a straight line in the finger length, NAME + NAME_per_length * l. The fixed part of
# the collectors and buses and the sidewall between output columns come from the kit's tech file.
COEFFICIENTS = {
    "output": {
        "crossing_ff": "an output column over one row track, per site",
        "site_outp_ff": "an output on the middle drain to everything but its partner and the tracks, per active slice",
        "site_outn_ff": "an output on the two outer drains to everything but its partner and the tracks, per active slice",
        "pair_ff": "outp to outn inside one slice, beside the sidewall of the columns",
        "sidewall_ff": "facing output columns on met3, per um of run over (separation + offset) in um, from the kit",
        "sidewall_offset_um": "offset of the met3 sidewall rule, from the kit",
        "sidewall_halo_um": "largest separation at which the extraction couples two edges, from the kit",
        "bus_ff_per_um": "output bus over the ring row, from the kit",
    },
    "gate": {
        "neighbour_ff_per_um": "two adjacent gate tracks, per um of their common run",
        "stub_ff": "a gate stub of one net across the track of another",
        "bar_ff": "the top gate track to the bar of another net's outer pads in one slice",
        "pair_ff": "gp to gn inside one slice",
        "track_ff_per_um": "a gate track to vss and the nets the other terms leave out",
        "tap_gp_ff": "wiring of the outer pads of one slice to vss, its source and both outputs, from pga_slice",
        "tap_gn_ff": "wiring of the inner pads of one slice to vss, its source, its tail gate and both outputs, from pga_slice",
        "edge_bottom_ff_per_um": "the lowest gate track beside the pair's gate pads",
        "edge_top_ff_per_um": "the highest gate track below the next row",
        "collector_ff_per_um": "a gate collector on met1, from the kit",
        "bus_ff_per_um": "a gate bus on met3, from the kit",
    },
    "tail": {
        "neighbour_ff_per_um": "two adjacent tail tracks, per um of their common run",
        "stub_ff": "a tail gate stub of one net across the track of another",
        "bar_ff": "the highest tail track to the tail gate bar of one slice",
        "track_ff_per_um": "a tail track to vss and the nets the other terms leave out",
        "tap_ff": "tail gate wiring of one tapping slice",
        "edge_bottom_ff_per_um": "the lowest tail track, which is vbn, over the tap strip and the row below",
        "edge_top_ff_per_um": "the highest tail track under the tail and the outn bar",
        "collector_ff_per_um": "a tail collector on met1, from the kit",
    },
}

# Terms counted per slice or per site, which follow the finger length of their kind
PER_SLICE = ("output.crossing_ff", "output.site_outp_ff", "output.site_outn_ff", "output.pair_ff",
             "gate.stub_ff", "gate.bar_ff", "gate.pair_ff", "gate.tap_gp_ff", "gate.tap_gn_ff",
             "tail.stub_ff", "tail.bar_ff", "tail.tap_ff")
SLOPE = "_per_length"

# Tech file entries of the fixed part
TECH_ENTRIES = {
    "met1_area": ("defaultareacap", "allm1"),
    "met1_fringe": ("defaultperimeter", "allm1"),
    "met2_sidewall": ("defaultsidewall", "allm2"),
    "met3_area": ("defaultareacap", "allm3"),
    "met3_fringe": ("defaultperimeter", "allm3"),
    "met3_sidewall": ("defaultsidewall", "allm3"),
    "sidehalo": ("sidehalo", None),
}

# Sign-off configuration and the lines a copy changes
SIGNOFF_CONFIG = Path("signoff/pga.toml")
CONFIG_PARASITICS = 'name = "pga_arrays"\nparasitics = "rc"'
CONFIG_LAYOUT = 'layout = "build/gds/{cell}.gds"'
CONFIG_SCHEMATIC = 'schematic = "netlist/{cell}.spice"'

# Files of a trial folder
TRIAL_CELLS = ("pga_slice", "pga_arrays")
TRIAL_SIZING = "sizing.json"
TRIAL_CONFIG = "pga_c.toml"

# Device variants drawn for the outline table
OUTLINE_LENGTHS = (0.5, 0.8, 1.0, 1.5, 2.0, 2.5)
OUTLINE_WIDTHS = (1.0, 1.5, 2.0, 3.0)
OUTLINE_ROUNDING = ((1.234, 0.777), (0.561, 1.003))
OUTLINE_DEVICES = ((4, "top"), (2, "bottom"))
OUTLINE_MODEL = "sky130_fd_pr__nfet_01v8"
OUTLINE_COLUMNS = ("fingers", "gate", "w", "l", "left", "bottom", "right", "top", "pad_bottom", "pad_top")


# Device outlines and slice size

@dataclass(frozen=True)
class Outline:
    """Outline and first gate pad of a drawn device, in nm about its origin."""

    left: int
    bottom: int
    right: int
    top: int
    pad_bottom: int
    pad_top: int


def drawn_nm(value_um):
    # Round a finger size to the generator's grid
    return DRAWN_GRID * round(value_um * 1000 / DRAWN_GRID)


def device_outline(w_um, l_um, fingers, gate_side):
    """Outline of a generator device with the gate pads on gate_side, in nm."""
    if not (w_um > 0 and l_um > 0 and fingers >= 1):
        raise KitError(f"a device of w = {w_um} um, l = {l_um} um and {fingers} fingers cannot be drawn")
    if gate_side not in ("top", "bottom"):
        raise KitError(f"gate side {gate_side!r} is not top or bottom")

    # Take the stretched length of short multi-finger devices, as Variant.parameters asks the generator
    length = STRETCHED_LENGTH if fingers > 1 and l_um < ALTERNATE_LENGTH else l_um
    width = fingers * drawn_nm(length) + (fingers + 1) * FINGER_EXTRA + OUTLINE_MARGIN
    half = drawn_nm(w_um) // 2
    if gate_side == "top":
        return Outline(-width // 2, -(half + FAR_EDGE), width // 2, half + GATE_EDGE, half + PAD_INNER, half + PAD_OUTER)
    return Outline(-width // 2, -(half + GATE_EDGE), width // 2, half + FAR_EDGE, -(half + PAD_OUTER), -(half + PAD_INNER))


def slice_size(pair_w, pair_l, tail_w, tail_l, tracks):
    """(width_um, height_um) of a slice with the given pair and tail fingers and met2 tracks a row.

    The arithmetic is that of plan_frame in layout_slice.py. The tracks count the tail
    and the gate channel together, since each track adds one pitch to the height.
    """
    if tracks < 2:
        raise KitError(f"a slice row carries at least vbn and one gate track, not {tracks} tracks")
    pair = device_outline(pair_w, pair_l, 4, "top")
    tail = device_outline(tail_w, tail_l, 2, "bottom")

    # Stack the rows upward as plan_frame does. Put all tracks but one in the tail channel,
    # since every track adds one pitch and only their sum sets the height.
    width = round_up(max(pair.right - pair.left, tail.right - tail.left) + SIDE_GAP)
    tail_tracks, gate_tracks = tracks - 1, 1
    tail_track_top = FIRST_TAIL_TRACK + (tail_tracks - 1) * MET2_PITCH + MET2_WIDTH // 2
    tail_y = round_up(tail_track_top + TRACK_CLEARANCE - tail.pad_bottom, 5)
    pair_y = round_up(tail_y + tail.top + ROW_GAP - pair.bottom, 5)
    first_gate = round_up(pair_y + pair.pad_top + TRACK_CLEARANCE + MET2_WIDTH // 2)
    gp_bar = first_gate + gate_tracks * MET2_PITCH
    height = round_up(gp_bar + MET1_PAD[1] // 2 + SPACING - TAP_MET1_INSET)
    return width / 1000, height / 1000


@dataclass(frozen=True)
class StandIn:
    """Device geometry of the kind plan_frame reads, drawn from an outline alone, in nm."""

    bbox: db.Box
    strips: list
    pads: list


def stand_in(outline, fingers, length_um):
    """Stand-in of a generator device for plan_frame, with strips and gate pads on the finger pitch.

    The strips span the diffusion and the pads the outline's pad band, as the generator
    draws them. The pads are 400 nm wide, since plan_frame reads only their centres and heights.
    """
    pitch = drawn_nm(length_um) + FINGER_EXTRA
    top = outline.pad_top > 0
    strip_y = (outline.bottom + 130, outline.top - 460) if top else (outline.bottom + 460, outline.top - 130)
    strips = [db.Box((index - fingers / 2) * pitch - 115, strip_y[0], (index - fingers / 2) * pitch + 115, strip_y[1])
              for index in range(fingers + 1)]
    pads = [db.Box(int((index - (fingers - 1) / 2) * pitch) - 200, outline.pad_bottom,
                   int((index - (fingers - 1) / 2) * pitch) + 200, outline.pad_top) for index in range(fingers)]
    return StandIn(db.Box(outline.left, outline.bottom, outline.right, outline.top), strips, pads)


def finger_frame(pair_w, pair_l, tail_w, tail_l):
    """SliceFrame of the slice that plan_frame draws for these fingers, given in um, without drawing them."""
    pair = stand_in(device_outline(pair_w, pair_l, 4, "top"), 4, pair_l)
    tail = stand_in(device_outline(tail_w, tail_l, 2, "bottom"), 2, tail_l)
    return plan_frame(pair, tail)


def sizing_finger(sizing_path):
    """(pair_w, pair_l, tail_w, tail_l) of the slice of a sizing file, in um."""
    cells = load_cells(sizing_path)
    if "pga_slice" not in cells:
        raise KitError(f"sizing file {sizing_path} has no cell pga_slice")
    pair, tail = slice_variants(cells["pga_slice"])
    return pair.w, pair.l, tail.w, tail.l


# Geometry

@dataclass(frozen=True)
class Matrix:
    """One matrix of slice sites, counted with its ring of dummy slices."""

    columns: int
    rows: int
    gate_tracks: tuple
    tail_tracks: tuple
    taps: tuple
    swapped: int = 0
    like_boundaries: int | None = None

    def tap(self, net):
        return dict(self.taps).get(net, 0)

    @property
    def facing_boundaries(self):
        # Boundaries between inner site columns where an outp column faces an outn column
        return self.columns - 3 if self.like_boundaries is None else self.like_boundaries

    def outer(self, net):
        # Slices whose outer pads, gp bar and outer drains are on a gate or output net
        if net in OUTPUTS:
            return self.active - self.swapped if net == "outn" else self.swapped
        if self.tap(net) == 0:
            return 0
        return self.tap(net) - self.swapped if net.endswith("p") else self.swapped

    @property
    def interior(self):
        return (self.columns - 2) * (self.rows - 2)

    @property
    def active(self):
        return sum(count for net, count in self.taps if is_gate(net) and net.endswith("p"))

    def channel(self, net):
        # Name the channel of a track, or None
        if net in self.gate_tracks:
            return "gate"
        if net in self.tail_tracks:
            return "tail"
        return None

    def tracks(self, channel):
        return self.gate_tracks if channel == "gate" else self.tail_tracks


@dataclass(frozen=True)
class Geometry:
    """Site pitch and finger lengths in um, and the matrices side by side."""

    pitch_x_um: float
    pitch_y_um: float
    pair_length_um: float
    tail_length_um: float
    matrices: tuple

    @property
    def nets(self):
        # Name every port net, outputs first
        found = list(OUTPUTS)
        for matrix in self.matrices:
            for net in matrix.gate_tracks + matrix.tail_tracks:
                if net not in found:
                    found.append(net)
        return found


def is_gate(net):
    return len(net) == 3 and net[0] == "g" and net[1].isdigit() and net[2] in "pn"


def group_slices(k, bits, unit_slices):
    """{array: {group: slices}} of the law, with unit_slices the slices of one unit of each array."""
    return {array: {group: group_units(group, k) * unit_slices[array - 1] for group in groups(bits)}
            for array in (1, 2)}


def law_group_slices(sizing_path):
    # Read the slices of every group from the law of a sizing file
    data = read_sizing_file(sizing_path)
    try:
        law = data["law"]
        k, bits, fingers = int(law["k"]), int(law["bits"]), [int(count) for count in law["fingers"]]
    except (KeyError, TypeError, ValueError) as error:
        raise KitError(f"sizing file {sizing_path} has no readable gain law: {error}") from error
    if len(fingers) != 2 or any(count <= 0 or count % 2 for count in fingers):
        raise KitError(f"sizing file {sizing_path} has fingers {fingers}, not two even counts")
    return group_slices(k, bits, (fingers[0] // 2, fingers[1] // 2))


def row_tracks(matrices):
    """met2 tracks a slice row carries: thirteen in the single matrix, seven in each of two."""
    if matrices not in (1, 2):
        raise KitError(f"the arrays are drawn as one or two matrices, not {matrices}")
    # Keep two gate lines, vbn and the array's own half of the tail-gate nets in each of two matrices
    single = len(SINGLE_GATE_TRACKS) + len(SINGLE_TAIL_TRACKS)
    return single if matrices == 1 else 2 + 1 + (len(SINGLE_TAIL_TRACKS) - 1) // 2


def own_tracks(array, bits):
    # Put gn lowest, so that it has its partner on one side, and gp next to its own slices' gp bars
    gate = (f"g{array}n", f"g{array}p")
    tail = (BIAS,) + tuple(tail_net(array, bit) for bit in range(bits))
    return gate, tail


def group_taps(counts):
    # Slices that tap each track, from the slices of each (array, group)
    taps = {}
    for (array, group), count in counts.items():
        for net in (f"g{array}p", f"g{array}n", tail_net(array, group)):
            taps[net] = taps.get(net, 0) + count
    return tuple(sorted(taps.items()))


def interior_of(counts, pitch_x, pitch_y, aspect_max):
    # Size an interior for the groups, by the rule of placement.place
    pairs = sum(count // 2 for count in counts.values())
    leftovers = sum(count % 2 for count in counts.values())
    return placing.interior_size(pairs, leftovers, pitch_x, pitch_y, aspect_max)


def check_lengths(lengths):
    # Require a pair and a tail finger length
    try:
        pair, tail = (float(value) for value in lengths)
    except (TypeError, ValueError):
        raise KitError(f"finger lengths {lengths!r} are not (pair_l, tail_l) in um") from None
    if not (pair > 0 and tail > 0):
        raise KitError(f"finger lengths {pair} um and {tail} um must be positive")
    return pair, tail


def matrix_geometry(size, lengths, slices=(231, 63), group_slices=None, matrices=1, aspect_max=ASPECT_MAX):
    """Geometry of the arrays as one matrix of both, or as one matrix of each side by side.

    size is the slice (width_um, height_um) and lengths the (pair_l, tail_l) of its fingers
    in um. group_slices is {array: {group: slices}}, as group_slices() gives it, and each
    array's groups must add up to its entry of slices.
    """
    width, height = size
    if not (width > 0 and height > 0):
        raise KitError(f"slice size {width} um x {height} um must be positive")
    pair_length, tail_length = check_lengths(lengths)
    if not isinstance(group_slices, dict) or set(group_slices) != {1, 2}:
        raise KitError("group_slices must give the slices of every group of arrays 1 and 2")
    row_tracks(matrices)

    # Check the groups against the slice counts
    counts = {}
    for array in (1, 2):
        total = 0
        for group, count in group_slices[array].items():
            if isinstance(count, bool) or not isinstance(count, int) or count < 0:
                raise KitError(f"array {array} group {group} has {count!r} slices, not a whole number")
            counts[(array, group)] = count
            total += count
        if total != slices[array - 1]:
            raise KitError(f"the groups of array {array} hold {total} slices, not {slices[array - 1]}")
    bits = sum(1 for group in group_slices[1] if group != FIXED)

    # Size each matrix with its ring
    parts = [counts] if matrices == 1 else [{key: count for key, count in counts.items() if key[0] == array}
                                            for array in (1, 2)]
    found = []
    for index, part in enumerate(parts):
        columns, rows = interior_of(part, width, height, aspect_max)
        swapped, like = 0, None
        if matrices == 2:
            gate, tail = own_tracks(index + 1, bits)
            swapped = swapped_share(index + 1, columns, sum(part.values()))
            like = like_boundaries(index + 1, columns + 2)
        else:
            gate, tail = SINGLE_GATE_TRACKS, SINGLE_TAIL_TRACKS
        found.append(Matrix(columns + 2, rows + 2, tuple(gate), tuple(tail), group_taps(part), swapped, like))
    return Geometry(width, height, pair_length, tail_length, tuple(found))


def swapped_share(array, columns, active):
    # Share the active slices out by the swapped inner columns, since spare sites are not placed yet
    swapped = sum(1 for column in range(1, columns + 1) if swapped_column(array, column))
    return round(active * swapped / columns)


def like_boundaries(array, columns):
    # Count the inner column boundaries whose two columns have the same pair sides
    return sum(1 for column in range(1, columns - 2) if swapped_column(array, column) == swapped_column(array, column + 1))


def placement_counts(drawn):
    # Count the slices of each (array, group) of one drawn matrix
    placing.check_sites(drawn, "placement")
    counts = {}
    for site in drawn.sites:
        if site.kind == "half":
            raise KitError(f"the placement holds a half slice at column {site.column}, row {site.row}, "
                           "which the wiring model does not count")
        if site.kind == "slice":
            group = site.group if site.group == FIXED else int(site.group)
            counts[(site.array, group)] = counts.get((site.array, group), 0) + 1
    if not counts:
        raise KitError("the placement holds no slice")
    return counts


def placement_geometry(drawn, lengths):
    """Geometry of the drawn arrays, from their placement and finger lengths.

    drawn is a Placement of the single matrix of both arrays, with the tracks it was drawn
    with, or the list of Placed of read_arrangement, one matrix for each array with its own
    tracks as layout_arrays.py draws them.
    """
    pair_length, tail_length = check_lengths(lengths)
    if isinstance(drawn, placing.Placement):
        matrix = Matrix(drawn.columns, drawn.rows, SINGLE_GATE_TRACKS, SINGLE_TAIL_TRACKS, group_taps(placement_counts(drawn)))
        return Geometry(drawn.pitch_x_um, drawn.pitch_y_um, pair_length, tail_length, (matrix,))

    # Take one matrix of each array, array 1 first, on one pitch
    ordered = sorted(drawn, key=lambda placed: placed.array)
    if [placed.array for placed in ordered] != [1, 2]:
        raise KitError(f"the arrangement holds the matrices of arrays {[placed.array for placed in ordered]}, not 1 and 2")
    pitches = {(placed.placement.pitch_x_um, placed.placement.pitch_y_um) for placed in ordered}
    if len(pitches) != 1:
        raise KitError(f"the two matrices are drawn on different pitches {sorted(pitches)}")
    counts = [placement_counts(placed.placement) for placed in ordered]
    bits = sum(1 for array, group in counts[0] if group != FIXED)
    matrices = []
    for placed, part in zip(ordered, counts):
        gate, tail = own_tracks(placed.array, bits)
        swapped = sum(1 for site in placed.placement.sites
                      if site.kind == "slice" and swapped_column(placed.array, site.column))
        like = like_boundaries(placed.array, placed.placement.columns)
        matrices.append(Matrix(placed.placement.columns, placed.placement.rows, gate, tail, group_taps(part), swapped, like))
    (pitch_x, pitch_y), = pitches
    return Geometry(pitch_x, pitch_y, pair_length, tail_length, tuple(matrices))


def read_drawn(path):
    """The drawn placement at path: the list of Placed of an arrangement file, or a single matrix."""
    path = Path(path)
    try:
        is_arrangement = "matrices" in json.loads(path.read_text())
    except (OSError, ValueError, TypeError, AttributeError):
        is_arrangement = False
    return placing.read_arrangement(path) if is_arrangement else placing.read_placement(path)


# Lengths in um

def gate_overhang(matrix):
    # Gate tracks run past each side of the matrix to the farthest gate collector
    count = len(matrix.gate_tracks)
    return (COLLECTOR_GAP + GATE_COLLECTOR_WIDTH + (count - 1) * GATE_COLLECTOR_PITCH) / 1000


def tail_overhang(matrix):
    # Tail tracks run past the gate collectors to the farthest tail collector on one side
    count = len(matrix.tail_tracks)
    return gate_overhang(matrix) + (COLLECTOR_GAP + TAIL_COLLECTOR_WIDTH + (count - 1) * TAIL_COLLECTOR_PITCH) / 1000


def track_length(geometry, matrix, channel):
    # Sum one track's run over the interior rows
    run = matrix.columns * geometry.pitch_x_um
    run += 2 * gate_overhang(matrix) if channel == "gate" else tail_overhang(matrix)
    return (matrix.rows - 2) * run


def gate_fixed_lengths(geometry, matrix, net):
    # Two collectors from the net's bus to the top row, and the bus across both collectors
    index = matrix.gate_tracks.index(net)
    bus_centre = -BUS_TOP / 1000 + BUS_WIDTH / 2000 + index * BUS_PITCH / 1000
    collector = (matrix.rows - 1) * geometry.pitch_y_um + bus_centre + BUS_WIDTH / 2000
    reach = (COLLECTOR_GAP + GATE_COLLECTOR_WIDTH + index * GATE_COLLECTOR_PITCH) / 1000
    bus = matrix.columns * geometry.pitch_x_um + 2 * reach
    return 2 * collector, bus


def tail_collector_length(geometry, matrix, net):
    # One collector from the net's switch channel line under the gate buses to its track in the top row
    index = matrix.tail_tracks.index(net)
    buses = (-BUS_TOP + (len(matrix.gate_tracks) - 1) * BUS_PITCH + BUS_WIDTH) / 1000
    channel = buses + SWITCH_DEPTH_UM + index * MET2_PITCH / 1000
    top = (FIRST_TAIL_TRACK + (len(matrix.tail_tracks) - 1) * MET2_PITCH + MET2_PAD // 2) / 1000
    return (matrix.rows - 2) * geometry.pitch_y_um + top + channel


def output_bus_length(geometry):
    # One bus over a ring row of each matrix, and for two matrices the join across their facing collectors
    length = sum((matrix.columns - 2) * geometry.pitch_x_um for matrix in geometry.matrices)
    if len(geometry.matrices) == 2:
        first, second = geometry.matrices
        length += gate_overhang(first) + gate_overhang(second)
        length += abs(first.rows - second.rows) * geometry.pitch_y_um
    return length


# Terms of the model

def pair_terms(geometry, net, other):
    """{term: count} of the coupling between two port nets, summed over the matrices."""
    terms = {}

    def add(name, count):
        if count:
            terms[name] = terms.get(name, 0) + count

    # Outputs couple per active slice and along their facing columns
    if net in OUTPUTS and other in OUTPUTS:
        add("output.pair_ff", sum(matrix.active for matrix in geometry.matrices))
        terms["output.sidewall_ff"] = column_facing(geometry)
        return terms
    for matrix in geometry.matrices:
        if net in OUTPUTS or other in OUTPUTS:
            track = other if net in OUTPUTS else net
            if matrix.channel(track):
                add("output.crossing_ff", matrix.interior)
            continue
        channel = matrix.channel(net)
        if channel is None or matrix.channel(other) != channel:
            continue
        tracks = matrix.tracks(channel)

        # Adjacent tracks of one channel
        if abs(tracks.index(net) - tracks.index(other)) == 1:
            add(f"{channel}.neighbour_ff_per_um", track_length(geometry, matrix, channel))

        # Stubs of each net across the other's track
        add(f"{channel}.stub_ff", stub_count(matrix, other) + stub_count(matrix, net))

        # Bars over the highest track, a gate bar on the net of a slice's outer pads
        top = tracks[-1]
        for track, bar in ((net, other), (other, net)):
            if track == top:
                add(f"{channel}.bar_ff", matrix.tap(bar) if channel == "tail" else matrix.outer(bar))

        # Gates of one slice
        if channel == "gate" and PARTNERS.get(net) == other:
            add("gate.pair_ff", matrix.tap(net))
    return terms


def column_facing(geometry):
    """((run um, separation um), ...) of the facing outp and outn columns of every matrix.

    The columns of one site face each other, and so do the outp column of a site and
    the outn column of the next one in the row where both sites have the same pair sides.
    Where the next site swaps them, the facing columns are of one net.
    """
    column = column_offset_um(geometry.pair_length_um)
    inner = 2 * column - MET3_WIDTH / 1000
    outer = geometry.pitch_x_um - 2 * column - MET3_WIDTH / 1000
    found = []
    for matrix in geometry.matrices:
        run = (matrix.rows - 2) * geometry.pitch_y_um
        found.append((run * (matrix.columns - 2), inner))
        found.append((run * matrix.facing_boundaries, outer))
    return tuple(found)


def column_offset_um(pair_length):
    # Put each output column one finger pitch off the slice centre, as plan_frame does
    length = STRETCHED_LENGTH if pair_length < ALTERNATE_LENGTH else pair_length
    return (drawn_nm(length) + FINGER_EXTRA) / 1000


def stub_count(matrix, net):
    # Stubs that the slices tapping a net run across their channel, two on the outer pads and one on the inner
    if matrix.channel(net) == "tail":
        return STUBS["tail"] * matrix.tap(net)
    outer = matrix.outer(net)
    return STUBS["p"] * outer + STUBS["n"] * (matrix.tap(net) - outer)


def rest_terms(geometry, net):
    """{term: count} of a port net's wiring to vss and the nets that pair_terms leaves out."""
    terms = {}

    def add(name, count):
        if count:
            terms[name] = terms.get(name, 0) + count

    # Outputs per active slice by the drains they take, and the bus
    if net in OUTPUTS:
        outer = sum(matrix.outer(net) for matrix in geometry.matrices)
        add("output.site_outn_ff", outer)
        add("output.site_outp_ff", sum(matrix.active for matrix in geometry.matrices) - outer)
        add("output.bus_ff_per_um", output_bus_length(geometry))
        return terms

    for matrix in geometry.matrices:
        channel = matrix.channel(net)
        if channel is None:
            continue
        tracks = matrix.tracks(channel)
        length = track_length(geometry, matrix, channel)
        add(f"{channel}.track_ff_per_um", length)
        if tracks[0] == net:
            add(f"{channel}.edge_bottom_ff_per_um", length)
        if tracks[-1] == net:
            add(f"{channel}.edge_top_ff_per_um", length)

        # Taps and the collectors
        if channel == "gate":
            add("gate.tap_gp_ff", matrix.outer(net))
            add("gate.tap_gn_ff", matrix.tap(net) - matrix.outer(net))
            collectors, bus = gate_fixed_lengths(geometry, matrix, net)
            add("gate.collector_ff_per_um", collectors)
            add("gate.bus_ff_per_um", bus)
        else:
            add("tail.tap_ff", matrix.tap(net))
            add("tail.collector_ff_per_um", tail_collector_length(geometry, matrix, net))
    return terms


def evaluate(terms, values):
    # Sum the terms, each facing column pair by the sidewall rule
    total = 0.0
    for name, count in terms.items():
        if name == "output.sidewall_ff":
            total += values[name] * sum(run / (separation + values["output.sidewall_offset_um"])
                                        for run, separation in count
                                        if 0 < separation <= values["output.sidewall_halo_um"])
        else:
            total += count * values[name]
    return total


def at_length(values, geometry):
    """Values of every term at the geometry's finger lengths."""
    found = {}
    for name, value in values.items():
        if name.endswith(SLOPE):
            continue
        if name in PER_SLICE:
            length = geometry.tail_length_um if name.startswith("tail.") else geometry.pair_length_um
            value += values.get(name + SLOPE, 0.0) * length
        found[name] = value
    return found


# Prediction

@dataclass(frozen=True)
class Coefficients:
    """Coefficients of the model by dotted name, the build they were fitted to and its finger lengths."""

    values: dict
    build_commit: str
    generator: str
    lengths_um: tuple


def predict(coefficients, geometry):
    """{net: {"ground_ff", "partner_ff", "half_ff"}} of every port net of the geometry.

    The ground part holds everything but the partner, since the other nets sit still
    or move much less. The half-circuit value counts the partner part twice, because
    the two nets of a pair move in opposite sense.
    """
    values = at_length(coefficients.values if isinstance(coefficients, Coefficients) else coefficients, geometry)
    negative = [name for name, value in values.items() if value < 0]
    if negative:
        raise KitError(f"at a finger length of {geometry.pair_length_um:g} um the wiring model has negative terms "
                       f"({', '.join(negative)}); the length lies too far outside those of the fit")
    found = {}
    nets = geometry.nets
    for net in nets:
        partner = PARTNERS.get(net)
        ground = evaluate(rest_terms(geometry, net), values)
        for other in nets:
            if other not in (net, partner):
                ground += evaluate(pair_terms(geometry, net, other), values)
        partner_ff = evaluate(pair_terms(geometry, net, partner), values) if partner in nets else 0.0
        found[net] = {"ground_ff": ground, "partner_ff": partner_ff, "half_ff": ground + 2 * partner_ff}
    return found


def half_circuit(nets):
    """{"output_ff": .., "gate_ff": [array 1, array 2]}, the larger half-circuit value of the p and n nets."""
    def worst(first, second):
        missing = [net for net in (first, second) if net not in nets]
        if missing:
            raise KitError(f"the prediction has no net {', '.join(missing)}")
        return max(nets[first]["half_ff"], nets[second]["half_ff"])

    return {"output_ff": worst("outp", "outn"), "gate_ff": [worst("g1p", "g1n"), worst("g2p", "g2n")]}


# Extraction

@dataclass
class Extraction:
    """Capacitance between each port net and every other net of an extracted netlist, in fF."""

    pairs: dict
    where: str

    def between(self, net, other):
        return self.pairs.get(frozenset((net, other)), 0.0)

    def total(self, net):
        return sum(value for key, value in self.pairs.items() if net in key)

    def ground(self, net):
        return self.total(net) - self.between(net, PARTNERS[net]) if net in PARTNERS else self.total(net)

    def partner(self, net):
        return self.between(net, PARTNERS[net]) if net in PARTNERS else 0.0


def lumped(node):
    # Name the net of a node, with every slice source node as one
    net = net_of(node)
    return SOURCE if net.startswith(SOURCE_PREFIX) else net


def read_extraction(path, nets):
    """Extraction of the named nets, from the C lines of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"extracted netlist {path} does not exist")
    pairs = {}
    count = 0
    _, logical = logical_lines(path.read_text(errors="replace"))
    for first, _, words in logical:
        if not words or words[0][0] not in "cC":
            continue

        # Sum each capacitor between two nets of which one is a port net
        farads = element_value(words, path, first + 1, "capacitor")
        count += 1
        ends = lumped(words[1]), lumped(words[2])
        if ends[0] == ends[1] or not (ends[0] in nets or ends[1] in nets):
            continue
        key = frozenset(ends)
        pairs[key] = pairs.get(key, 0.0) + farads * 1e15
    if not count:
        raise KitError(f"extracted netlist {path} has no capacitor lines")
    extraction = Extraction(pairs, str(path))
    untouched = [net for net in nets if not extraction.total(net)]
    if untouched:
        raise KitError(f"no capacitor of {path} touches net {', '.join(untouched)}")
    return extraction


def write_pairs(extraction, path, command, commit):
    # Write one line a pair, both pairs and names in name order
    lines = [f"# generated by {command}, do not edit",
             f"# capacitance between nets of {extraction.where} in fF, from the build of commit {commit}",
             "net\tother\tff"]
    for key, value in sorted(extraction.pairs.items(), key=lambda item: sorted(item[0])):
        first, second = sorted(key)
        lines.append(f"{first}\t{second}\t{value:.4f}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read_pairs(path, nets):
    """Extraction from a pair table of write_pairs."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"pair table {path} does not exist")
    pairs = {}
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows or rows[0].split("\t") != ["net", "other", "ff"]:
        raise KitError(f"pair table {path} has no header line 'net other ff'")
    for number, line in enumerate(rows[1:], 2):
        fields = line.split("\t")
        try:
            value = float(fields[2])
        except (IndexError, ValueError):
            raise KitError(f"pair table {path} row {number} is not 'net other ff': {line!r}") from None
        if len(fields) != 3 or not math.isfinite(value) or value <= 0 or fields[0] == fields[1]:
            raise KitError(f"pair table {path} row {number} is not two nets and a positive value: {line!r}")
        key = frozenset(fields[:2])
        if key in pairs:
            raise KitError(f"pair table {path} row {number} repeats the pair {fields[0]} {fields[1]}")
        pairs[key] = value
    extraction = Extraction(pairs, str(path))
    untouched = [net for net in nets if not extraction.total(net)]
    if untouched:
        raise KitError(f"pair table {path} has no row of net {', '.join(untouched)}")
    return extraction


def read_capacitances(source, nets):
    # Read a netlist, or a pair table by its .tsv name
    source = Path(source)
    return read_pairs(source, nets) if source.suffix == ".tsv" else read_extraction(source, nets)


# Kit values

def read_tech(path):
    """{name: (values)} of TECH_ENTRIES, from the nominal variant of the first extract style.

    Areas are in aF/um2, fringes in aF/um, and the sidewall is (aF/um, offset um).
    """
    found = {}
    for number, words, nominal in extract_lines(path):
        if words[0] == "sidehalo" and len(words) == 2 and "sidehalo" not in found:
            try:
                found["sidehalo"] = (float(words[1]),)
            except ValueError:
                raise KitError(f"{path} line {number}: garbled sidehalo value {words[1]!r}") from None
            continue
        if not nominal or len(words) < 4:
            continue

        # Keep each entry's first statement
        for name, (keyword, types) in TECH_ENTRIES.items():
            if name in found or words[0] != keyword or words[1] != types:
                continue
            try:
                found[name] = tuple(float(word) for word in words[3:5] if not word.startswith("#"))
            except ValueError:
                raise KitError(f"{path} line {number}: garbled {keyword} value in {' '.join(words)!r}") from None
    missing = [name for name in TECH_ENTRIES if name not in found]
    if missing:
        raise KitError(f"{path} has no nominal extract value for {', '.join(missing)}")
    return found


def wire_ff_per_um(tech, metal, width_um):
    # Area and both fringes of a lone wire over the substrate, in fF per um
    return (width_um * tech[f"{metal}_area"][0] + 2 * tech[f"{metal}_fringe"][0]) / 1000


def sidewall_ff_per_um(tech, metal, separation_um):
    """Coupling between two parallel wires of one metal, per um, by the tech file's sidewall rule."""
    value, offset = tech[f"{metal}_sidewall"][:2]
    return value / (separation_um + offset) / 1000


def fixed_values(tech):
    # Collectors and buses as lone wires of their drawn widths
    return {
        "output.bus_ff_per_um": wire_ff_per_um(tech, "met3", OUTPUT_BUS / 1000),
        "gate.collector_ff_per_um": wire_ff_per_um(tech, "met1", GATE_COLLECTOR_WIDTH / 1000),
        "gate.bus_ff_per_um": wire_ff_per_um(tech, "met3", BUS_WIDTH / 1000),
        "tail.collector_ff_per_um": wire_ff_per_um(tech, "met1", TAIL_COLLECTOR_WIDTH / 1000),
        "output.sidewall_ff": tech["met3_sidewall"][0] / 1000,
        "output.sidewall_offset_um": tech["met3_sidewall"][1],
        "output.sidewall_halo_um": tech["sidehalo"][0],
    }


# Fit

def least_squares(rows, values, names, where):
    # Solve a small linear fit and require every term to be determined
    matrix = np.array(rows, dtype=float)
    if matrix.ndim != 2 or matrix.shape[0] < matrix.shape[1] or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise KitError(f"the extraction cannot tell {', '.join(names)} apart ({where})")
    solution = np.linalg.lstsq(matrix, np.array(values, dtype=float), rcond=None)[0]
    return dict(zip(names, (float(value) for value in solution)))


def slice_taps(slice_extraction):
    # Sum each gate's wiring in pga_slice, leaving out its partner, which the matrix fit takes
    return {
        "gate.tap_gp_ff": slice_extraction.total("gp") - slice_extraction.between("gp", "gn"),
        "gate.tap_gn_ff": slice_extraction.total("gn") - slice_extraction.between("gn", "gp"),
    }


def slice_drain_difference(slice_extraction):
    # Outer drains' wiring less the middle drain's in pga_slice, each without the other output
    return slice_extraction.ground("outn") - slice_extraction.ground("outp")


# Gate terms that two matrices cannot tell apart, since each row there carries only a gp and a gn
# track, so every gate track is a channel edge and its only gate neighbour is its partner
HELD = ("gate.neighbour_ff_per_um", "gate.stub_ff", "gate.bar_ff", "gate.track_ff_per_um")


@dataclass
class Sample:
    """One drawn arrangement of the arrays with its extractions, as the fit takes it."""

    name: str
    extraction: Extraction
    slice_extraction: Extraction
    geometry: Geometry


def held_values(held, geometry):
    # Take each held term at the sample's finger length
    if held is None:
        raise KitError("the fit of two matrices needs the held gate terms of an earlier coefficient file")
    values = at_length(held.values if isinstance(held, Coefficients) else held, geometry)
    return {name: values[name] for name in HELD}


def fit_sample(sample, fixed, held=None):
    """Coefficients by dotted name, fitted to one drawn arrangement.

    A single matrix of both arrays determines every term. Two matrices leave the
    terms of HELD undetermined, so those come from held, the coefficients of an
    earlier fit, and the split between the outer and the middle drain's site terms
    comes from pga_slice, since every other column swaps the two.
    """
    geometry, extraction = sample.geometry, sample.extraction
    if len(geometry.matrices) not in (1, 2):
        raise KitError(f"{sample.name}: the fit takes one matrix of both arrays or one of each")
    matrices = geometry.matrices
    single = len(matrices) == 1
    values = dict(fixed)
    values.update(slice_taps(sample.slice_extraction))
    if not single:
        values.update(held_values(held, geometry))
    nets = geometry.nets

    # Crossings from the inner tail tracks, whose outputs see the slice's own tail gate per tap
    rows, measured = [], []
    for matrix in matrices:
        for net in matrix.tail_tracks[1:-1]:
            for output in OUTPUTS:
                rows.append([matrix.interior, matrix.tap(net)])
                measured.append(extraction.between(net, output))
    crossing = least_squares(rows, measured, ["crossing", "tail gate"], f"{sample.name}, inner tail tracks")
    values["output.crossing_ff"] = crossing["crossing"]

    # Couplings inside each channel, over the track pairs of every matrix
    for channel, names in (("tail", ("neighbour_ff_per_um", "stub_ff", "bar_ff")),
                           ("gate", ("neighbour_ff_per_um", "stub_ff", "bar_ff", "pair_ff"))):
        keys = [f"{channel}.{name}" for name in names if f"{channel}.{name}" not in values]
        pairs = []
        for matrix in matrices:
            tracks = matrix.tracks(channel)
            pairs += [(net, other) for index, net in enumerate(tracks) for other in tracks[index + 1:]
                      if (net, other) not in pairs]
        rows, measured = [], []
        for net, other in pairs:
            terms = pair_terms(geometry, net, other)
            known = evaluate({key: count for key, count in terms.items() if key in values}, values)
            rows.append([terms.get(key, 0) for key in keys])
            measured.append(extraction.between(net, other) - known)
        values.update(least_squares(rows, measured, keys, f"{sample.name}, pairs of the {channel} tracks"))

    # Outputs to each other per active slice, after the sidewall of their columns
    active = sum(matrix.active for matrix in matrices)
    terms = pair_terms(geometry, "outp", "outn")
    sidewall = evaluate({"output.sidewall_ff": terms["output.sidewall_ff"]}, values)
    values["output.pair_ff"] = (extraction.between("outp", "outn") - sidewall) / active

    # Rest of every net after the modelled couplings and the fixed part
    def rest(net, known):
        total = extraction.ground(net)
        for other in nets:
            if other not in (net, PARTNERS.get(net)):
                total -= evaluate(pair_terms(geometry, net, other), values)
        terms = rest_terms(geometry, net)
        total -= sum(count * values[name] for name, count in terms.items() if name in known)
        return total, terms

    for channel, names in (("tail", ("track_ff_per_um", "tap_ff", "edge_bottom_ff_per_um", "edge_top_ff_per_um")),
                           ("gate", ("track_ff_per_um", "edge_bottom_ff_per_um", "edge_top_ff_per_um"))):
        keys = [f"{channel}.{name}" for name in names if f"{channel}.{name}" not in values]
        known = set(values)
        tracks = []
        for matrix in matrices:
            tracks += [net for net in matrix.tracks(channel) if net not in tracks]
        rows, measured = [], []
        for net in tracks:
            total, terms = rest(net, known)
            rows.append([terms.get(key, 0) for key in keys])
            measured.append(total)
        values.update(least_squares(rows, measured, keys, f"{sample.name}, the {channel} tracks"))

    # Outputs per active slice after the crossings and the bus
    if single:
        for net in OUTPUTS:
            total, _ = rest(net, set(values))
            values[f"output.site_{net}_ff"] = total / matrices[0].active
        return values

    # Split the outputs' mean site term by the drain difference of the slice alone
    known = set(values)
    mean = sum(rest(net, known)[0] for net in OUTPUTS) / (2 * active)
    difference = slice_drain_difference(sample.slice_extraction)
    values["output.site_outp_ff"] = mean - difference / 2
    values["output.site_outn_ff"] = mean + difference / 2
    return values


def fit(samples, tech, held=None):
    """Coefficients by dotted name, with the per-slice terms as straight lines in the finger length.

    Each sample is fitted on its own. A per-slice term is then the least-squares line
    through its values against the finger length, flat when the samples share one length,
    and every other fitted term is the mean of its values. held gives the terms of HELD
    for samples of two matrices, as fit_sample takes them.
    """
    if not samples:
        raise KitError("the fit needs at least one extracted matrix")
    fixed = fixed_values(tech)
    fitted = [fit_sample(sample, fixed, held) for sample in samples]
    values = dict(fixed)
    for name in fitted[0]:
        if name in fixed:
            continue
        ys = np.array([found[name] for found in fitted])
        if name in PER_SLICE:
            lengths = np.array([sample.geometry.tail_length_um if name.startswith("tail.") else sample.geometry.pair_length_um
                                for sample in samples])
            if np.ptp(lengths) > 0:
                slope, base = np.polyfit(lengths, ys, 1)
            else:
                slope, base = 0.0, float(ys.mean())
            values[name], values[name + SLOPE] = float(base), float(slope)
        else:
            values[name] = float(ys.mean())

    # Require a physical value of every term at each fitted length
    for sample in samples:
        negative = [f"{name} = {value:.4g}" for name, value in at_length(values, sample.geometry).items() if not value >= 0]
        if negative:
            raise KitError(f"the fit gives negative coefficients at {sample.name}: {', '.join(negative)}")
    return values


def fit_rows(extraction, prediction):
    """[(net, extracted ground, model ground, extracted partner, model partner, extracted half, model half)]."""
    rows = []
    for net, parts in prediction.items():
        ground, partner = extraction.ground(net), extraction.partner(net)
        rows.append((net, ground, parts["ground_ff"], partner, parts["partner_ff"], ground + 2 * partner, parts["half_ff"]))
    return rows


# Coefficient file

def coefficient_names(kind):
    # Keys of one kind's table, each per-slice term with its slope
    found = []
    for name in COEFFICIENTS[kind]:
        found.append(name)
        if f"{kind}.{name}" in PER_SLICE:
            found.append(name + SLOPE)
    return found


def write_coefficients(values, path, command, commit, lengths, sources, residuals):
    # Write the kinds in order, each coefficient with what it counts
    lines = [f"# Wiring model of the slice matrix, fitted to the build of commit {commit}.",
             "# Each ground part holds everything but the partner net. A term with a _per_length twin",
             "# is worth NAME + NAME_per_length * l at a finger length of l um. Do not edit.",
             f'generator = "generated by {command}, do not edit"',
             f'build_commit = "{commit}"',
             "# finger lengths of the drawn matrix and of each trial, in um",
             f"lengths_um = [{', '.join(f'{length:g}' for length in lengths)}]", ""]
    lines += ["[sources]"] + [f'{key} = "{value}"' for key, value in sources.items()] + [""]
    for kind, names in COEFFICIENTS.items():
        lines.append(f"[{kind}]")
        for name, meaning in names.items():
            lines.append(f"# {meaning}")
            lines.append(f"{name} = {values[f'{kind}.{name}']:.6g}")
            if f"{kind}.{name}" in PER_SLICE:
                lines.append(f"{name}{SLOPE} = {values[f'{kind}.{name}{SLOPE}']:.6g}")
        lines.append("")
    lines.append("# Model against each extraction of the fit, ground part and partner part, in percent")
    for sample, rows in residuals.items():
        lines.append(f"[residual_pct.{sample}]")
        lines += [f"{net} = [{ground:.2f}, {partner:.2f}]" for net, ground, partner in rows]
        lines.append("")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip("\n") + "\n")


def load_coefficients(path):
    """Coefficients of a file of pennant wiring fit."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"wiring coefficient file {path} does not exist; pennant wiring fit writes it")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"wiring coefficient file {path} cannot be read: {error}") from error

    # Check the build and each kind's coefficients
    commit = data.get("build_commit")
    if not isinstance(commit, str) or not commit or any(letter not in "0123456789abcdef" for letter in commit):
        raise KitError(f"wiring coefficient file {path} has no build_commit of hexadecimal digits")
    generator = data.get("generator")
    if not isinstance(generator, str):
        raise KitError(f"wiring coefficient file {path} has no generator line")
    lengths = data.get("lengths_um")
    if (not isinstance(lengths, list) or not lengths
            or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0 for value in lengths)):
        raise KitError(f"wiring coefficient file {path} has no lengths_um list of positive finger lengths")
    values = {}
    for kind in COEFFICIENTS:
        table = data.get(kind)
        if not isinstance(table, dict):
            raise KitError(f"wiring coefficient file {path} has no [{kind}] table")
        names = coefficient_names(kind)
        unknown = sorted(set(table) - set(names))
        if unknown:
            raise KitError(f"wiring coefficient file {path} has unknown key {kind}.{unknown[0]}")
        for name in names:
            if name not in table:
                raise KitError(f"wiring coefficient file {path} has no {kind}.{name}")
            value = table[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise KitError(f"wiring coefficient file {path}: {kind}.{name} = {value!r} is not a number")
            if value < 0 and not name.endswith(SLOPE):
                raise KitError(f"wiring coefficient file {path}: {kind}.{name} = {value!r} is negative")
            values[f"{kind}.{name}"] = float(value)
    return Coefficients(values, commit, generator, tuple(float(value) for value in lengths))


# Outline table

def outline_variants():
    # Every drawn pair and tail variant of the table
    sizes = [(w, l) for w in OUTLINE_WIDTHS for l in OUTLINE_LENGTHS] + list(OUTLINE_ROUNDING)
    variants = []
    for fingers, side in OUTLINE_DEVICES:
        for w, l in sizes:
            name = f"outline_w{w:g}_l{l:g}_nf{fingers}_gate_{side}".replace(".", "p")
            variants.append(Variant(name, OUTLINE_MODEL, w, l, fingers, side))
    return variants


def measure_outlines(folder, kit="sky130"):
    """[(variant, Outline)] of every variant, drawn by Magic into folder."""
    import klayout.db as db
    from pennant.layout_cell import read_geometry

    variants = outline_variants()
    draw_devices(variants, folder, kit)
    found = []
    for variant in variants:
        layout = db.Layout()
        layout.dbu = 0.001
        geometry = read_geometry(layout, Path(folder) / f"{variant.name}.gds", variant.name)
        box = geometry.bbox
        found.append((variant, Outline(box.left, box.bottom, box.right, box.top,
                                       geometry.pads[0].bottom, geometry.pads[0].top)))
    return found


def write_outlines(found, path, command):
    lines = [f"# generated by {command}, do not edit",
             "# outlines of Magic's sky130 nfet generator in nm about the device origin, first gate pad",
             "\t".join(OUTLINE_COLUMNS)]
    for variant, outline in found:
        lines.append("\t".join([str(variant.nf), variant.gate_side, f"{variant.w:g}", f"{variant.l:g}",
                                *(str(getattr(outline, name)) for name in OUTLINE_COLUMNS[4:])]))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read_outlines(path):
    """[((fingers, gate, w, l), Outline)] of an outline table."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"outline table {path} does not exist")
    rows = [line.split("\t") for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows or tuple(rows[0]) != OUTLINE_COLUMNS:
        raise KitError(f"outline table {path} has no header line {' '.join(OUTLINE_COLUMNS)}")
    found = []
    for number, fields in enumerate(rows[1:], 2):
        try:
            key = (int(fields[0]), fields[1], float(fields[2]), float(fields[3]))
            outline = Outline(*(int(field) for field in fields[4:]))
        except (TypeError, ValueError):
            raise KitError(f"outline table {path} row {number} is garbled: {' '.join(fields)!r}") from None
        found.append((key, outline))
    return found


# Trial layouts

def write_config(path, folder=None, config=SIGNOFF_CONFIG):
    """Copy of the sign-off configuration with pga_arrays extracted with capacitance alone.

    With a folder, the library cells take their layout and schematic from it, as a trial writes them.
    """
    config = Path(config)
    if not config.is_file():
        raise KitError(f"sign-off configuration {config} does not exist")
    text = config.read_text()
    edits = [(CONFIG_PARASITICS, 'name = "pga_arrays"\nparasitics = "c"')]
    if folder is not None:
        edits += [(CONFIG_LAYOUT, f'layout = "{folder}/gds/{{cell}}.gds"'),
                  (CONFIG_SCHEMATIC, f'schematic = "{folder}/netlist/{{cell}}.spice"')]
    for old, new in edits:
        if text.count(old) != 1:
            raise KitError(f"sign-off configuration {config} does not hold the line {old!r} once")
        text = text.replace(old, new)
    head = f"# Copy of {config} written by pennant wiring, with pga_arrays extracted with capacitance alone\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(head + text)
    return path


def write_trial(sizing_path, length, folder):
    """Draw the matrix of a sizing with the slice fingers at another length, into folder."""
    from pennant.layout import draw_arrays
    from pennant.views import write_views

    # Copy the sizing with the slice's pair and tail at the trial length
    data = read_sizing_file(sizing_path)
    cells = load_cells(sizing_path)
    for cell in TRIAL_CELLS:
        if cell not in cells:
            raise KitError(f"sizing file {sizing_path} has no cell {cell}")
    for device in data["cells"]["pga_slice"]["devices"]:
        device["l"] = length
    data["generator"] = f"copy of {sizing_path} with the slice fingers at l = {length:g} um, written by pennant wiring trial"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    trial_sizing = folder / TRIAL_SIZING
    trial_sizing.write_text(json.dumps(data, indent=1) + "\n")

    # Write the two netlists that the extraction matches, then draw the cells
    trial_cells = {cell: data["cells"][cell] for cell in TRIAL_CELLS}
    write_views(trial_cells, folder, data.get("kit", "sky130"), trial_sizing)
    draw_arrays(trial_sizing, folder / "gds", folder / "gds")
    return write_config(folder / TRIAL_CONFIG, folder)


def trial_sample(folder):
    # Read a trial folder of write_trial after signoff extract has filled its extracted/ folder
    folder = Path(folder)
    sizing = folder / TRIAL_SIZING
    return drawn_sample(str(folder), folder / "extracted" / "pga_arrays.spice", folder / "extracted" / "pga_slice.spice",
                        folder / "gds" / "pga_arrays_placement.json", sizing)


def drawn_sample(name, netlist, slice_netlist, placement_path, sizing_path):
    """Sample of the drawn arrays, their geometry checked against the slice size the model gives."""
    pair_w, pair_l, tail_w, tail_l = sizing_finger(sizing_path)
    geometry = placement_geometry(read_drawn(placement_path), (pair_l, tail_l))
    size = slice_size(pair_w, pair_l, tail_w, tail_l, row_tracks(len(geometry.matrices)))
    if abs(size[0] - geometry.pitch_x_um) > 0.0005 or abs(size[1] - geometry.pitch_y_um) > 0.0005:
        raise KitError(f"the placement pitch {geometry.pitch_x_um} x {geometry.pitch_y_um} um of {placement_path} is "
                       f"not the {size[0]:g} x {size[1]:g} um slice that slice_size gives for {sizing_path}")
    print(f"wiring: {name}: reading {netlist} and {slice_netlist}", flush=True)
    extraction = read_capacitances(netlist, arrays_nets())
    slice_extraction = read_capacitances(slice_netlist, ["gp", "gn", "outp", "outn"])
    return Sample(name, extraction, slice_extraction, geometry)


# Command

def register(subparsers):
    parser = subparsers.add_parser("wiring", help="wiring capacitance model of the slice matrix")
    actions = parser.add_subparsers(dest="action", required=True)

    fitting = actions.add_parser("fit", help="fit the model to the extraction of the drawn matrix")
    fitting.add_argument("--netlist", default="build/extracted/pga_arrays.spice",
                         help="pga_arrays extracted with capacitance, or a pair table of pennant wiring table")
    fitting.add_argument("--slice-netlist", default="build/extracted/pga_slice.spice",
                         help="pga_slice extracted with capacitance, or its pair table")
    fitting.add_argument("--placement", default="build/gds/pga_arrays_placement.json", help="placement of the drawn matrix")
    fitting.add_argument("--sizing", default="build/pga/sizing.json", help="sizing file of the build")
    fitting.add_argument("--trial", action="append", default=[],
                         help="folder of pennant wiring trial, extracted, whose finger length the per-slice terms follow")
    fitting.add_argument("--hold", default="specs/wiring.toml",
                         help="coefficient file whose gate terms a fit of two matrices holds, since it cannot tell them apart")
    fitting.add_argument("--tech", help="Magic technology file (default: the kit's under PDK_ROOT)")
    fitting.add_argument("--commit", help="commit of the build (default: git rev-parse --short HEAD)")
    fitting.add_argument("--out", default="specs/wiring.toml", help="coefficient file to write")
    fitting.set_defaults(run=run_fit)

    predicting = actions.add_parser("predict", help="print the model's wiring of every port net")
    predicting.add_argument("--coefficients", default="specs/wiring.toml", help="coefficient file of pennant wiring fit")
    predicting.add_argument("--sizing", default="build/pga/sizing.json", help="sizing file with the finger and the law")
    predicting.add_argument("--matrices", type=int, choices=(1, 2), default=1, help="one matrix of both arrays, or one of each")
    predicting.set_defaults(run=run_predict)

    table = actions.add_parser("table", help="write the capacitance between the port nets of an extracted netlist")
    table.add_argument("--netlist", required=True, help="extracted netlist")
    table.add_argument("--cell", choices=("pga_arrays", "pga_slice"), default="pga_arrays", help="cell of the netlist")
    table.add_argument("--commit", help="commit of the build (default: git rev-parse --short HEAD)")
    table.add_argument("--out", required=True, help="pair table to write")
    table.add_argument("--nets-out", help="table of each port net's ground and partner part to write as well")
    table.set_defaults(run=run_table)

    config = actions.add_parser("config", help="write a copy of the sign-off configuration that extracts the matrix with capacitance alone")
    config.add_argument("--out", default="build/wiring/pga_c.toml", help="configuration to write")
    config.set_defaults(run=run_config)

    trial = actions.add_parser("trial", help="draw the matrix with the slice fingers at another length")
    trial.add_argument("--sizing", default="build/pga/sizing.json", help="sizing file of the build")
    trial.add_argument("--length", type=float, required=True, help="finger length of the pair and the tail, in um")
    trial.add_argument("--out", required=True, help="folder for the sizing copy, netlists, GDS and configuration")
    trial.set_defaults(run=run_trial)

    outlines = actions.add_parser("outlines", help="draw the slice's device variants with Magic and tabulate their outlines")
    outlines.add_argument("--folder", default="build/wiring/outlines", help="folder for the drawn variants")
    outlines.add_argument("--out", default="tests/cases/wiring_outlines.tsv", help="outline table to write")
    outlines.set_defaults(run=run_outlines)

    # Give the load matrix model its own actions
    from pennant import wiring_loads
    wiring_loads.register(actions.add_parser("loads", help="wiring capacitance model of the PMOS load matrix"))


def build_commit(given):
    # Take the given commit, or ask git for the tree's
    if given:
        return given
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise KitError(f"no --commit was given and git cannot name the commit: {error}") from error
    return result.stdout.strip()


def arrays_nets():
    # Port nets of the drawn arrays, whichever arrangement
    return list(OUTPUTS) + list(SINGLE_GATE_TRACKS) + list(SINGLE_TAIL_TRACKS)


def run_fit(args):
    commit = build_commit(args.commit)
    command = (f"pennant wiring fit --netlist {args.netlist} --slice-netlist {args.slice_netlist} "
               f"--placement {args.placement} --sizing {args.sizing} --hold {args.hold} "
               + "".join(f"--trial {folder} " for folder in args.trial) + f"--commit {commit} --out {args.out}")

    # Read the drawn matrix, the trials and the kit
    samples = [drawn_sample("drawn", args.netlist, args.slice_netlist, args.placement, args.sizing)]
    samples += [trial_sample(folder) for folder in args.trial]
    names = [sample_key(sample) for sample in samples]
    if len(set(names)) != len(names):
        raise KitError(f"the fit takes each finger length once, not {', '.join(names)}")
    tech = Path(args.tech) if args.tech else tech_path()
    held, origin = None, None
    if any(len(sample.geometry.matrices) == 2 for sample in samples):
        held, origin = held_source(args.hold)
        print(f"wiring: holding {', '.join(HELD)} from {args.hold}, first fitted to the build of commit {origin}", flush=True)
    values = fit(samples, read_tech(tech), held)

    # Compare the model with each extraction it was fitted to
    residuals = {}
    for name, sample in zip(names, samples):
        rows = fit_rows(sample.extraction, predict(values, sample.geometry))
        print(f"wiring: {sample.name}, finger length {sample.geometry.pair_length_um:g} um")
        print(fit_table(rows), end="")
        residuals[name] = [(net, percent(model_ground, ground), percent(model_partner, partner))
                           for net, ground, model_ground, partner, model_partner, _, _ in rows]
    sources = {"netlist": args.netlist, "slice_netlist": args.slice_netlist, "placement": args.placement,
               "sizing": args.sizing, "tech": kit_relative(tech)}
    sources.update({f"trial_{name}": folder for name, folder in zip(names[1:], args.trial)})
    if held is not None:
        sources["held"] = f"{', '.join(HELD)} as fitted to the build of commit {origin}"
    lengths = [sample.geometry.pair_length_um for sample in samples]

    # Carry the load matrix block of the file over, since pennant wiring loads fit writes it apart
    from pennant.wiring_loads import split_block
    kept = split_block(Path(args.out).read_text())[1] if Path(args.out).is_file() else ""
    write_coefficients(values, args.out, command, commit, lengths, sources, residuals)
    if kept:
        with open(args.out, "a") as handle:
            handle.write("\n" + kept)
    print(f"wiring: wrote {args.out}", flush=True)
    return 0


def held_source(path):
    """(Coefficients, commit) of the file whose HELD terms a fit of two matrices takes.

    The commit is that of the build the terms were first fitted to, which a file that
    held them itself names in its sources.
    """
    held = load_coefficients(path)
    with open(path, "rb") as handle:
        sources = tomllib.load(handle).get("sources", {})
    text = sources.get("held", "") if isinstance(sources, dict) else ""
    origin = text.rsplit(" ", 1)[-1] if text.startswith(", ".join(HELD)) else held.build_commit
    return held, origin


def sample_key(sample):
    # Name a sample by its finger length, as l2p5 or l1p0
    text = f"{sample.geometry.pair_length_um:g}"
    return "l" + (text if "." in text else text + ".0").replace(".", "p")


def kit_relative(path):
    # Spell a path under PDK_ROOT from there, so that the file names no machine
    root = os.environ.get("PDK_ROOT")
    if root:
        try:
            return "$PDK_ROOT/" + str(Path(path).resolve().relative_to(Path(root).resolve()))
        except ValueError:
            pass
    return str(path)


def percent(model, extracted):
    return 100.0 * (model - extracted) / extracted if extracted else 0.0


def fit_table(rows):
    # One line a net, extracted beside the model
    lines = [f"{'net':6} {'ground':>8} {'model':>8} {'diff %':>7} {'partner':>8} {'model':>8} {'diff %':>7} "
             f"{'half':>8} {'model':>8} {'diff %':>7}"]
    for net, ground, model_ground, partner, model_partner, half, model_half in rows:
        cells = []
        for extracted, model in ((ground, model_ground), (partner, model_partner), (half, model_half)):
            cells.append(f"{extracted:8.1f} {model:8.1f} {percent(model, extracted):7.2f}")
        lines.append(f"{net:6} " + " ".join(cells))
    return "\n".join(lines) + "\n"


def sizing_geometry(sizing_path, matrices):
    """Geometry of either arrangement for the finger and law of a sizing file."""
    pair_w, pair_l, tail_w, tail_l = sizing_finger(sizing_path)
    size = slice_size(pair_w, pair_l, tail_w, tail_l, row_tracks(matrices))
    counts = law_group_slices(sizing_path)
    slices = tuple(sum(counts[array].values()) for array in (1, 2))
    return matrix_geometry(size, (pair_l, tail_l), slices=slices, group_slices=counts, matrices=matrices)


def run_predict(args):
    coefficients = load_coefficients(args.coefficients)
    geometry = sizing_geometry(args.sizing, args.matrices)
    nets = predict(coefficients, geometry)

    # Describe the geometry, then one line a net
    print(f"wiring: coefficients of {args.coefficients}, fitted to the build of commit {coefficients.build_commit}")
    print(f"wiring: slice {geometry.pitch_x_um:g} um x {geometry.pitch_y_um:g} um, finger length {geometry.pair_length_um:g} um")
    lengths = coefficients.lengths_um
    if not min(lengths) <= geometry.pair_length_um <= max(lengths):
        print(f"wiring: note: the fit saw finger lengths of {min(lengths):g} to {max(lengths):g} um, "
              "so the per-slice terms are extrapolated")
    for index, matrix in enumerate(geometry.matrices, 1):
        print(f"wiring: matrix {index}: {matrix.columns} x {matrix.rows} sites with the ring, {matrix.active} slices, "
              f"tracks {' '.join(matrix.gate_tracks)} | {' '.join(matrix.tail_tracks)}")
    print(f"{'net':6} {'ground fF':>10} {'partner fF':>11} {'half fF':>9}")
    for net, parts in nets.items():
        print(f"{net:6} {parts['ground_ff']:10.1f} {parts['partner_ff']:11.1f} {parts['half_ff']:9.1f}")
    half = half_circuit(nets)
    print(f"half circuit: output {half['output_ff']:.1f} fF, array 1 gate line {half['gate_ff'][0]:.1f} fF, "
          f"array 2 gate line {half['gate_ff'][1]:.1f} fF")
    return 0


def run_table(args):
    commit = build_commit(args.commit)
    command = f"pennant wiring table --netlist {args.netlist} --cell {args.cell} --commit {commit} --out {args.out}"
    if args.nets_out:
        command += f" --nets-out {args.nets_out}"
    nets = arrays_nets() if args.cell == "pga_arrays" else ["outp", "outn", "gp", "gn", "tg"]
    extraction = read_extraction(args.netlist, nets)
    write_pairs(extraction, args.out, command, commit)
    print(f"wiring: wrote {args.out}", flush=True)

    # Write the ground and partner part of each port net
    if args.nets_out:
        lines = [f"# generated by {command}, do not edit",
                 f"# wiring of each port net of {args.netlist} in fF, from the build of commit {commit}",
                 "net\tground_ff\tpartner_ff"]
        for net in nets:
            partner = extraction.partner(net) if net in PARTNERS else 0.0
            lines.append(f"{net}\t{extraction.total(net) - partner:.4f}\t{partner:.4f}")
        Path(args.nets_out).write_text("\n".join(lines) + "\n")
        print(f"wiring: wrote {args.nets_out}", flush=True)
    return 0


def run_config(args):
    path = write_config(args.out)
    print(f"wiring: wrote {path}; run signoff extract {path} pga_arrays pga_slice", flush=True)
    return 0


def run_trial(args):
    if not args.length > 0:
        raise KitError(f"--length {args.length} must be positive")
    path = write_trial(args.sizing, args.length, args.out)
    print(f"wiring: wrote {path}; run signoff extract {path} pga_arrays pga_slice --to {Path(args.out) / 'extracted'}",
          flush=True)
    return 0


def run_outlines(args):
    command = f"pennant wiring outlines --folder {args.folder} --out {args.out}"
    found = measure_outlines(args.folder)
    write_outlines(found, args.out, command)

    # Compare each drawing with the formula
    worst = 0
    for variant, outline in found:
        formula = device_outline(variant.w, variant.l, variant.nf, variant.gate_side)
        worst = max(worst, *(abs(a - b) for a, b in zip(vars(outline).values(), vars(formula).values())))
    print(f"wiring: wrote {args.out}, {len(found)} variants, largest difference from the formula {worst} nm", flush=True)
    return 0
