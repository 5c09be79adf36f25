"""Gate line resistance of the arrays."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pennant.cells import read_sizing_file
from pennant.extracted import check_closed, element_value, logical_lines, net_of, spice_value
from pennant.kit import KitError, kit_root, load_limits
from pennant.layout_arrays import (
    BUS_PITCH,
    BUS_TOP,
    BUS_WIDTH,
    COLLECTOR_GAP,
    GATE_COLLECTOR_PITCH,
    GATE_COLLECTOR_WIDTH,
    slice_tracks,
    swapped_column,
    track_nets,
)
from pennant.layout_slice import GATE_TRACKS, MET2_WIDTH, VIA1_SIZE, VIA2_SIZE, WIRE
from pennant.placement import read_arrangement

# Gate nets, array 1 first
GATE_NETS = ("g1p", "g1n", "g2p", "g2n")

# Largest resistor network the dense solve takes. The matrix of 10,000 nodes
# holds 0.8 GB, and the g1p line of pga_arrays has under 600.
MAX_NODES = 10000

# Corners of the pole check
POLE_CORNERS = ("ss_hot", "ff_cold")

# Magic tech file under the kit folder
TECH_FILE = Path("libs.tech") / "magic" / "sky130A.tech"

# Tech file entries of the hand calculation
TECH_ENTRIES = {
    "poly": ("resist", "allpolynonres"),
    "met1": ("resist", "allm1"),
    "met2": ("resist", "allm2"),
    "met3": ("resist", "allm3"),
    "licon": ("contact", "pc"),
    "mcon": ("contact", "mcon"),
    "via1": ("contact", "m2c"),
    "via2": ("contact", "m3c"),
}


@dataclass
class GateLine:
    """Extracted gate line of one net."""

    net: str
    resistance_ohm: float
    wiring_ff: float
    gates: int
    resistors: int
    nodes: int


@dataclass
class NetParts:
    """Resistors, transistor gates and wiring capacitance of one net, as read."""

    resistors: list
    gates: dict
    gate_count: int = 0
    wiring_ff: float = 0.0


# Extracted netlist

def gate_area(words, path, number):
    # Read a transistor's gate area
    parameters = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if equals:
            parameters[key.lower()] = text
    if "w" not in parameters or "l" not in parameters:
        raise KitError(f"{path} line {number}: transistor {words[0]} on a gate net has no w= and l=")
    try:
        area = spice_value(parameters["w"]) * spice_value(parameters["l"])
    except ValueError:
        raise KitError(f"{path} line {number}: transistor {words[0]} has a garbled w or l") from None
    if not area > 0:
        raise KitError(f"{path} line {number}: transistor {words[0]} has a gate area of {area:g}")
    return area


def read_nets(path, nets):
    """{net: NetParts} of the named nets, from one pass over an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"extracted netlist {path} does not exist")
    text = path.read_text(errors="replace")
    check_closed(text, f"extracted netlist {path}")
    parts = {net: NetParts(resistors=[], gates={}) for net in nets}
    _, logical = logical_lines(text)
    for first, _, words in logical:
        if not words or words[0][0] in "*.":
            continue
        number = first + 1
        letter = words[0][0].lower()

        # Keep resistors inside a net
        if letter == "r":
            value = element_value(words, path, number, "resistor")
            ends = net_of(words[1]), net_of(words[2])
            if ends[0] in parts or ends[1] in parts:
                if ends[0] != ends[1]:
                    raise KitError(f"{path} line {number}: resistor {words[0]} joins net {ends[0]} to net {ends[1]}")
                parts[ends[0]].resistors.append((words[1].lower(), words[2].lower(), value))

        # Sum capacitors to other nets
        elif letter == "c":
            value = element_value(words, path, number, "capacitor")
            ends = net_of(words[1]), net_of(words[2])
            for net, other in (ends, ends[::-1]):
                if net in parts and other != net:
                    parts[net].wiring_ff += value * 1e15

        # Weigh gates by area
        elif letter in "xm":
            if len(words) < 6:
                raise KitError(f"{path} line {number}: unparsed transistor line: {' '.join(words)!r}")
            net = net_of(words[2])
            if net in parts:
                node = words[2].lower()
                part = parts[net]
                part.gates[node] = part.gates.get(node, 0.0) + gate_area(words, path, number)
                part.gate_count += 1
    return parts


def effective_resistance(resistors, gates, port, where):
    """Gate-area weighted Elmore resistance from the port node to the gates, in ohm.

    One ampere in all, shared by gate area, flows from the gates to the grounded
    port, and the result is the sum of each share times its gate node's voltage.
    """
    if not resistors:
        raise KitError(f"{where}: net {port} has no resistor")
    if not gates:
        raise KitError(f"{where}: net {port} has no transistor gate")

    # Collect the nodes the port reaches
    neighbours = {}
    for first, second, _ in resistors:
        neighbours.setdefault(first, []).append(second)
        neighbours.setdefault(second, []).append(first)
    if port not in neighbours:
        raise KitError(f"{where}: net {port} has resistors but none at its port node {port}")
    reached = {port}
    pending = [port]
    while pending:
        for other in neighbours[pending.pop()]:
            if other not in reached:
                reached.add(other)
                pending.append(other)
    unreached = sorted(node for node in gates if node not in reached)
    if unreached:
        raise KitError(f"{where}: gate node {unreached[0]} is not connected to port {port} "
                       f"({len(unreached)} gate nodes are not)")
    if len(reached) > MAX_NODES:
        raise KitError(f"{where}: net {port} has {len(reached)} nodes, more than the {MAX_NODES} the dense solve takes")

    # Number the free nodes
    index = {node: number for number, node in enumerate(sorted(reached - {port}))}
    conductance = np.zeros((len(index), len(index)))
    for first, second, value in resistors:
        if first not in reached:
            continue
        for node, other in ((first, second), (second, first)):
            if node in index:
                conductance[index[node], index[node]] += 1.0 / value
                if other in index:
                    conductance[index[node], index[other]] -= 1.0 / value

    # Solve for the gate voltages
    total = sum(gates.values())
    current = np.zeros(len(index))
    for node, area in gates.items():
        if node in index:
            current[index[node]] += area / total
    voltage = np.linalg.solve(conductance, current) if len(index) else current
    resistance = float(current @ voltage)
    if not math.isfinite(resistance):
        raise KitError(f"{where}: the resistor network of net {port} gives no finite resistance")
    return resistance


def measure(path, nets=GATE_NETS):
    """{net: GateLine} of each named net of an extracted netlist."""
    parts = read_nets(path, nets)
    found = {}
    for net in nets:
        part = parts[net]
        resistance = effective_resistance(part.resistors, part.gates, net, f"extracted netlist {path}")
        nodes = {node for resistor in part.resistors for node in resistor[:2]}
        found[net] = GateLine(net, resistance, part.wiring_ff, part.gate_count, len(part.resistors), len(nodes))
    return found


# Kit values

def tech_path():
    # Find the kit's tech file
    path = kit_root("sky130") / TECH_FILE
    if not path.is_file():
        raise KitError(f"Magic technology file {path} is missing")
    return path


def extract_lines(path):
    """(line number, words, nominal) of each statement of the first extract style of a Magic tech file."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"Magic technology file {path} does not exist")
    section, styles, nominal = False, 0, True
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue

        # Follow the first style's nominal variant
        if not section:
            section = words == ["extract"]
            continue
        if words == ["end"]:
            return
        if words[0] == "style":
            styles += 1
            nominal = True
            if styles > 1:
                return
            continue
        if words[0] == "variants":
            listed = "".join(words[1:]).split(",")
            nominal = "*" in listed or "()" in listed
            continue
        yield number, words, nominal


def read_sheets(path):
    """{name: ohm} of TECH_ENTRIES, from the nominal variant of the first extract style of a Magic tech file.

    The file gives sheet resistances in milliohm a square and contacts in milliohm a cut.
    """
    found = {}
    for number, words, nominal in extract_lines(path):
        if not nominal or words[0] not in ("resist", "contact") or len(words) < 3:
            continue

        # Keep each entry's first value
        types = words[1].split("/")[0].strip("()").split(",")
        for name, (keyword, layer) in TECH_ENTRIES.items():
            if name in found or words[0] != keyword or layer not in types:
                continue
            try:
                found[name] = float(words[2]) / 1000.0
            except ValueError:
                raise KitError(f"{path} line {number}: garbled {keyword} value {words[2]!r}") from None
    missing = [name for name in TECH_ENTRIES if name not in found]
    if missing:
        raise KitError(f"{path} has no nominal extract value for {', '.join(missing)}")
    return found


# Hand calculation

# Gate contact of a pair finger: the kit's licon squares of 170 nm, 170 nm apart, across the
# finger length less 80 nm at each end, with as many mcon cuts over them, and the poly head from
# the diffusion edge to the contact row, as the generator draws the pair at L = 0.5 to 2.5 um
CONTACT_SQUARE = 170
CONTACT_END = 80
HEAD_LENGTH_UM = 0.19

# Via1 cuts where a collector meets a row track, two side by side as build_matrix sets them
ROW_END_CUTS = 2

# Margin of the collector's via arrays inside the bus crossing, and the cut spacing, in nm, as via_array draws them
VIA_INSET = 100
VIA_SPACE = 200


@dataclass(frozen=True)
class Drawing:
    """The drawn line of one gate net in its array's matrix, lengths in um.

    A met3 bus under the matrix, labelled at its centre, feeds a met1 collector on each
    side of the matrix. Each collector sets a row via onto the net's met2 track in every
    interior row, and the track runs across the matrix from one collector to the other.
    A slice taps the track either with its two outer fingers, each on its own stub, or
    with its two inner fingers, whose pads share one stub at the slice centre.
    """

    net: str
    row_slices: tuple
    outer_slices: int
    inner_slices: int
    interior_columns: int
    column_pitch: float
    row_pitch: float
    collector_x: float
    bus_half: float
    riser: float
    stub_length: float
    pad_run: float
    pad_height: float
    finger_width: float
    finger_length: float
    contact_cuts: int
    bus_via1_cuts: int
    bus_via2_cuts: int
    track_width: float = MET2_WIDTH / 1000
    collector_width: float = GATE_COLLECTOR_WIDTH / 1000
    bus_width: float = BUS_WIDTH / 1000
    stub_width: float = WIRE / 1000
    row_end_cuts: int = ROW_END_CUTS
    head_length: float = HEAD_LENGTH_UM

    @property
    def slices(self):
        return self.outer_slices + self.inner_slices

    @property
    def fingers(self):
        return 2 * self.slices


def via_cuts(width, height, size):
    # Count the cuts via_array sets in a box, in nm
    pitch = size + VIA_SPACE
    return max(1, (width - size) // pitch + 1) * max(1, (height - size) // pitch + 1)


def contact_cuts(length_um):
    # Count the gate contact cuts across one finger
    from pennant.wiring import drawn_nm
    return max(1, (drawn_nm(length_um) - 2 * CONTACT_END + CONTACT_SQUARE) // (2 * CONTACT_SQUARE))


def drawings(arrangement_path, sizing_path):
    """{net: Drawing} of the four gate lines, from the arrangement file of pennant layout and the sizing's finger.

    The slice frame is the one plan_frame gives for the sizing's pair and tail fingers, and
    the matrix pitch must be that slice. Each slice's taps follow slice_tracks, with the
    pair sides swapped in the columns that swapped_column names.
    """
    from pennant import wiring

    # Plan the slice of the sizing's finger
    pair_w, pair_l, tail_w, tail_l = wiring.sizing_finger(sizing_path)
    frame = wiring.finger_frame(pair_w, pair_l, tail_w, tail_l)
    outline = wiring.device_outline(pair_w, pair_l, 4, "top")
    pads = wiring.stand_in(outline, 4, pair_l).pads
    pad_y = frame.devices["pair"][1] + (outline.pad_bottom + outline.pad_top) / 2
    pad_run = abs(frame.gate_stubs["gn"][0] - frame.devices["pair"][0] - pads[1].center().x) / 1000
    inset = (GATE_COLLECTOR_WIDTH - 2 * VIA_INSET, BUS_WIDTH - 2 * VIA_INSET)
    shared = {
        "pad_height": (outline.pad_top - outline.pad_bottom) / 1000,
        "finger_width": pair_w,
        "finger_length": pair_l,
        "contact_cuts": contact_cuts(pair_l),
        "bus_via1_cuts": via_cuts(*inset, VIA1_SIZE),
        "bus_via2_cuts": via_cuts(*inset, VIA2_SIZE),
        "pad_run": pad_run,
    }

    found = {}
    for placed in sorted(read_arrangement(arrangement_path), key=lambda placed: placed.array):
        grid = placed.placement
        where = f"arrangement file {arrangement_path}, matrix of array {placed.array}"

        # Hold the matrix pitch to the slice of the finger
        if abs(grid.pitch_x_um * 1000 - frame.width) > 0.5 or abs(grid.pitch_y_um * 1000 - frame.height) > 0.5:
            raise KitError(f"{where}: pitch {grid.pitch_x_um:g} x {grid.pitch_y_um:g} um is not the "
                           f"{frame.width / 1000:g} x {frame.height / 1000:g} um slice of the finger of {sizing_path}")

        # Count each track's slices by row and by the fingers that tap it
        counts = {track: {"rows": [0] * (grid.rows - 2), "gp": 0, "gn": 0} for track in GATE_TRACKS}
        for site in grid.sites:
            if site.kind in ("dummy", "ring"):
                continue
            if site.kind != "slice":
                raise KitError(f"{where}: site ({site.column}, {site.row}) is a {site.kind}, which the hand values do not draw")
            if not (1 <= site.row <= grid.rows - 2 and 1 <= site.column <= grid.columns - 2):
                raise KitError(f"{where}: slice {site.name} sits in the ring at ({site.column}, {site.row})")
            taps = slice_tracks(site.group, swapped_column(placed.array, site.column))
            for fingers in ("gp", "gn"):
                count = counts[taps[fingers]]
                count["rows"][site.row - 1] += 1
                count[fingers] += 1

        # Place each track's collectors, bus and stubs as build_matrix draws them
        nets = track_nets(placed.array)
        for index, track in enumerate(GATE_TRACKS):
            collector_x = (COLLECTOR_GAP + GATE_COLLECTOR_WIDTH / 2 + index * GATE_COLLECTOR_PITCH) / 1000
            bus_y = (BUS_TOP - BUS_WIDTH / 2 - index * BUS_PITCH) / 1000
            found[nets[track]] = Drawing(
                net=nets[track],
                row_slices=tuple(counts[track]["rows"]),
                outer_slices=counts[track]["gp"],
                inner_slices=counts[track]["gn"],
                interior_columns=grid.columns - 2,
                column_pitch=grid.pitch_x_um,
                row_pitch=grid.pitch_y_um,
                collector_x=collector_x,
                bus_half=grid.columns * grid.pitch_x_um / 2 + collector_x,
                riser=grid.pitch_y_um + frame.tracks[track] / 1000 - bus_y,
                stub_length=(frame.tracks[track] - pad_y) / 1000,
                **shared,
            )

    # Require every gate line with its slices
    for net in GATE_NETS:
        if net not in found or not found[net].slices:
            raise KitError(f"arrangement file {arrangement_path} draws no slice on gate line {net}")
    return found


def hand_terms(drawing, sheets):
    """[(term, ohm)] of the effective resistance of a gate line fed at the centre of its bus.

    One ampere in all is shared evenly by the fingers, half of it through each collector.
    Each row takes the share of its slices, spread evenly along its track. Each term is the
    sum of R times I squared over its resistors, and the terms add up to the gate-weighted
    Elmore resistance that measure() solves for.
    """
    side = 0.5
    if not drawing.slices or sum(drawing.row_slices) != drawing.slices:
        raise KitError(f"gate line {drawing.net}: {sum(drawing.row_slices)} slices in its rows and "
                       f"{drawing.slices} on its stubs")
    fingers = drawing.fingers
    shares = [side * count / drawing.slices for count in drawing.row_slices]

    # Feed both bus halves from the centre label
    bus_half = sheets["met3"] * drawing.bus_half / drawing.bus_width
    bus_vias = sheets["via1"] / drawing.bus_via1_cuts + sheets["via2"] / drawing.bus_via2_cuts

    # Rise to the first row, then drop each row's share
    per_um = sheets["met1"] / drawing.collector_width
    above = [sum(shares[row + 1:]) for row in range(len(shares) - 1)]

    # Spread each row's taps evenly along its track
    track_per_um = sheets["met2"] / drawing.track_width
    lead = track_per_um * (drawing.collector_x + drawing.column_pitch)
    half_track = track_per_um * drawing.interior_columns * drawing.column_pitch / 2
    rows = sum(share ** 2 for share in shares)

    # Give each outer finger its own stub, and each inner pair one stub for both
    stub = sheets["via1"] + sheets["met1"] * drawing.stub_length / drawing.stub_width
    stubs = (2 * drawing.outer_slices + 4 * drawing.inner_slices) * stub / fingers ** 2
    bars = 2 * drawing.inner_slices * sheets["met1"] * drawing.pad_run / drawing.pad_height / fingers ** 2

    # Add each finger's contacts, head and gate
    contacts = (sheets["mcon"] + sheets["licon"]) / drawing.contact_cuts
    contacts += sheets["poly"] * drawing.head_length / drawing.finger_length
    gate = sheets["poly"] * drawing.finger_width / drawing.finger_length / 3
    return [
        ("bus halves", 2 * bus_half * side ** 2),
        ("bus via arrays", 2 * bus_vias * side ** 2),
        ("collector risers", 2 * per_um * drawing.riser * side ** 2),
        ("collectors between rows", 2 * per_um * drawing.row_pitch * sum(current ** 2 for current in above)),
        ("row end vias", 2 * sheets["via1"] / drawing.row_end_cuts * rows),
        ("track leads", 2 * lead * rows),
        ("tracks along the taps", 2 * half_track / 3 * rows),
        ("stubs and vias", stubs),
        ("inner pad bars", bars),
        ("poly contacts and heads", contacts / fingers),
        ("poly gates", gate / fingers),
    ]


def hand_resistance(drawing, sheets):
    return sum(value for _, value in hand_terms(drawing, sheets))


# Budget of the sizing

def line_budget(spec):
    """(array 1, array 2) gate line resistance in ohm that the sizing uses, from [pga] gate_line_ohm of a design file."""
    table = load_limits(spec).get("pga")
    values = table.get("gate_line_ohm") if isinstance(table, dict) else None
    if (not isinstance(values, list) or len(values) != 2
            or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                       and value > 0 for value in values)):
        raise KitError(f"design file {spec} has no [pga] gate_line_ohm of two positive resistances, array 1 first")
    return float(values[0]), float(values[1])


def budget_rows(lines, budget):
    """[(net, array, R_eff ohm, budget ohm)] of every gate line, against the budget of its array."""
    missing = [net for net in GATE_NETS if net not in lines]
    if missing:
        raise KitError(f"the budget check needs every gate line, and {', '.join(missing)} was not measured")
    return [(net, int(net[1]), lines[net].resistance_ohm, budget[int(net[1]) - 1]) for net in GATE_NETS]


def over_budget(rows):
    # Name the lines above their array's budget
    return [f"{net} {resistance:.3f} ohm against {limit:g} ohm of array {array}"
            for net, array, resistance, limit in rows if resistance > limit]


def check_budget(netlist, spec):
    """budget_rows of an extracted netlist against the design file, failing when a line exceeds its array's gate_line_ohm."""
    budget = line_budget(spec)
    rows = budget_rows(measure(netlist, GATE_NETS), budget)
    over = over_budget(rows)
    if over:
        raise KitError(f"gate line above the gate_line_ohm of the sizing: {'; '.join(over)}")
    return rows


# Pole of the input lines

def pole_factor(spec):
    # Read the pole factor
    table = load_limits(spec).get("pga")
    factor = table.get("input_pole_factor") if isinstance(table, dict) else None
    if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not factor > 0:
        raise KitError(f"design file {spec} has no positive [pga] input_pole_factor")
    return float(factor)


def input_nets(sizing_path):
    """Gate lines of the input array at the top code, by the sizing's gain law."""
    from pennant.layout import read_law
    from pennant.pga import array_counts

    law_ = read_law(read_sizing_file(sizing_path), f"sizing file {sizing_path}")
    try:
        _, _, array = array_counts(law_, law_.codes - 1)
    except ValueError as error:
        raise KitError(f"sizing file {sizing_path} has a gain law without a top code: {error}") from None
    return f"g{array}p", f"g{array}n"


def pole_rows(sizing_path, lines, factor, corners=POLE_CORNERS):
    """[(net, corner, capacitance pF, pole MHz, limit MHz)] of both lines of the input array at the top code.

    The capacitance is the sizing's code-31 input line with the Miller term of its gate-drain
    capacitance, and the limit is factor times the code-31 bandwidth of the corner.
    """
    nets = input_nets(sizing_path)
    missing = [net for net in nets if net not in lines]
    if missing:
        raise KitError(f"the pole check needs {' and '.join(nets)}, the input lines at the top code, "
                       f"and {', '.join(missing)} was not measured")
    prediction = read_sizing_file(sizing_path).get("prediction")
    if not isinstance(prediction, dict):
        raise KitError(f"sizing file {sizing_path} has no prediction")
    rows = []
    for corner in corners:
        figures = prediction.get(corner)
        if not isinstance(figures, dict):
            raise KitError(f"sizing file {sizing_path} has no prediction at {corner}")
        if "c_input_miller_pf" not in figures:
            raise KitError(f"sizing file {sizing_path} predicts no c_input_miller_pf at {corner}; "
                           "it predates the Miller term of the input line, so run pennant size pga again")
        capacitance, bandwidth = figures["c_input_miller_pf"], figures.get("bw_top_mhz")
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0
                   for value in (capacitance, bandwidth)):
            raise KitError(f"sizing file {sizing_path} has a garbled c_input_miller_pf or bw_top_mhz at {corner}")
        for net in nets:
            pole = 1.0 / (2 * math.pi * lines[net].resistance_ohm * capacitance * 1e-12) / 1e6
            rows.append((net, corner, capacitance, pole, factor * bandwidth))
    return rows


# Command

def register(subparsers):
    parser = subparsers.add_parser("gateline", help="effective resistance and wiring capacitance of the extracted gate lines")
    parser.add_argument("--netlist", default="build/extracted/pga_arrays.spice", help="netlist of pga_arrays extracted with resistance")
    parser.add_argument("--nets", default=",".join(GATE_NETS), help="comma-separated gate nets")
    parser.add_argument("--placement", default="build/gds/pga_arrays_placement.json",
                        help="arrangement file of pennant layout, whose matrices the hand values follow")
    parser.add_argument("--sizing", default="build/pga/sizing.json",
                        help="sizing file of pennant size pga, whose finger sets the hand values and whose code-31 line sets the pole")
    parser.add_argument("--tech", help="Magic technology file for the hand values (default: the kit's under PDK_ROOT)")
    parser.add_argument("--spec", default="specs/pga.toml", help="design file with gate_line_ohm and input_pole_factor")
    parser.add_argument("--budget", action="store_true", help="fail when a line exceeds the gate_line_ohm of its array")
    parser.add_argument("--pole", action="store_true", help="fail when an input line's pole at the top code lies below "
                        "input_pole_factor times the code-31 bandwidth")
    parser.set_defaults(run=run)


def run(args):
    nets = [net.strip().lower() for net in args.nets.split(",") if net.strip()]
    if not nets or len(set(nets)) != len(nets):
        raise KitError(f"--nets {args.nets!r} must name each net once")

    # Measure every net and draw its hand value
    print(f"gateline: reading {args.netlist}", flush=True)
    lines = measure(args.netlist, nets)
    tech = Path(args.tech) if args.tech else tech_path()
    sheets = read_sheets(tech)
    drawn = drawings(args.placement, args.sizing)
    unknown = [net for net in nets if net not in drawn]
    if unknown:
        raise KitError(f"--nets names {', '.join(unknown)}, which is not a gate line of the arrays")
    hands = {net: hand_resistance(drawn[net], sheets) for net in nets}
    print(f"{'net':6} {'R_eff ohm':>10} {'hand ohm':>9} {'ratio':>6} {'wiring fF':>10} {'gates':>6} {'resistors':>10} {'nodes':>6}")
    for line in lines.values():
        print(f"{line.net:6} {line.resistance_ohm:10.3f} {hands[line.net]:9.3f} {line.resistance_ohm / hands[line.net]:6.3f} "
              f"{line.wiring_ff:10.1f} {line.gates:6d} {line.resistors:10d} {line.nodes:6d}")

    # Print the terms of each hand value
    print(f"gateline: hand values from {args.placement} and the finger of {args.sizing}, "
          f"with the sheet and cut resistances of {tech}")
    for net in nets:
        for term, value in hand_terms(drawn[net], sheets):
            print(f"  {net} {term:26} {value:7.3f} ohm")
    failures = []

    # Hold each line to the budget of its array
    if args.budget:
        rows = budget_rows(lines, line_budget(args.spec))
        print(f"gateline: effective resistance against gate_line_ohm of {args.spec}")
        for net, array, resistance, limit in rows:
            verdict = "holds" if resistance <= limit else "too high"
            print(f"  {net} {resistance:.3f} ohm against {limit:g} ohm of array {array}, {verdict}")
        over = over_budget(rows)
        if over:
            failures.append(f"gate line above the gate_line_ohm of the sizing: {'; '.join(over)}")

    # Hold the pole above factor times bandwidth
    if args.pole:
        factor = pole_factor(args.spec)
        rows = pole_rows(args.sizing, lines, factor)
        print(f"gateline: pole of the input lines at the top code, with c_input_miller of {args.sizing}")
        short = []
        for net, corner, capacitance, pole, limit in rows:
            verdict = "holds" if pole >= limit else "too low"
            print(f"  {net} {corner:8} {lines[net].resistance_ohm:.3f} ohm with {capacitance:.3f} pF, pole {pole:.1f} MHz "
                  f"against {factor:g} x bandwidth {limit:.1f} MHz, {verdict}")
            if pole < limit:
                short.append(f"{net} {pole:.1f} MHz at {corner} against {limit:.1f} MHz")
        if short:
            failures.append(f"the pole of an input line lies below {factor:g} times the code-31 bandwidth: {'; '.join(short)}")
    if failures:
        raise KitError(". ".join(failures))
    return 0
