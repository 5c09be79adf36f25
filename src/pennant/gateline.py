"""Gate line resistance of the arrays."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pennant.cells import read_sizing_file
from pennant.extracted import check_closed, element_value, logical_lines, net_of, spice_value
from pennant.kit import KitError, kit_root, load_limits

# Gate nets, array 1 first
GATE_NETS = ("g1p", "g1n", "g2p", "g2n")

# Largest resistor network the dense solve takes. The matrix of 10,000 nodes
# holds 0.8 GB, and the g1p line of pga_arrays has under 600.
MAX_NODES = 10000

# Corners of the pole check
POLE_CORNERS = ("ss_hot", "ff_cold")

# Line of the input array at code 31
POLE_NET = "g1p"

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

@dataclass(frozen=True)
class Drawing:
    """The drawn gate line of one array's gp net, lengths in um.

    The collector length runs from the bus centre to the top row's track, the
    stub from the finger's gate pad to its track, and the poly head from the
    contact row to the channel. Each finger's gate has one row of licon and mcon
    cuts. The values are those of layout_arrays.py and layout_slice.py for the
    23 by 16 matrix of 12.1 um by 12.69 um slices and the sizing's pair finger.
    """

    net: str
    slices: int
    collector_x: float
    collector_length: float
    bus_length: float
    stub_length: float
    rows: int = 14
    row_pitch: float = 12.69
    column_pitch: float = 12.1
    interior_columns: int = 21
    track_width: float = 0.3
    collector_width: float = 2.0
    bus_width: float = 1.5
    bus_via1_cuts: int = 20
    bus_via2_cuts: int = 15
    row_end_cuts: int = 2
    stub_width: float = 0.26
    stubs_a_slice: int = 2
    finger_width: float = 1.68
    finger_length: float = 2.5
    head_length: float = 0.19
    contact_cuts: int = 7


# Read the drawn lines off the layout code. The gate tracks run g1p, g2p, g1n, g2n
# upward, each net's collectors sit 2.6 um farther out than the last net's and its
# bus 2.3 um lower. The collector runs from the bus centre to the top interior
# row's highest gate track, 189.725 um up.
DRAWINGS = {
    "g1p": Drawing("g1p", slices=231, collector_x=2.2, collector_length=191.2, bus_length=284.7, stub_length=0.4),
    "g2p": Drawing("g2p", slices=63, collector_x=4.8, collector_length=193.5, bus_length=289.9, stub_length=1.0),
}


def hand_terms(drawing, sheets):
    """[(term, ohm)] of the effective resistance of a gp line fed at the centre of its bus.

    One ampere in all is shared evenly by the rows, the columns and the fingers.
    Each term is the sum of R times I squared over its resistors, and the terms
    add up to the gate-weighted Elmore resistance that measure() solves for.
    """
    side = 0.5
    row_end = side / drawing.rows
    fingers = drawing.stubs_a_slice * drawing.slices

    # Feed both bus halves from the centre label
    bus_half = sheets["met3"] * (drawing.bus_length / 2 - drawing.collector_width / 2) / drawing.bus_width
    bus_vias = sheets["via1"] / drawing.bus_via1_cuts + sheets["via2"] / drawing.bus_via2_cuts

    # Drop one row's share at each collector row
    per_um = sheets["met1"] / drawing.collector_width
    riser = per_um * (drawing.collector_length - (drawing.rows - 1) * drawing.row_pitch)
    shares = sum((step * row_end) ** 2 for step in range(1, drawing.rows))

    # Spread the taps evenly along each track
    track_per_um = sheets["met2"] / drawing.track_width
    lead = track_per_um * (drawing.collector_x + drawing.column_pitch)
    half_track = track_per_um * drawing.interior_columns * drawing.column_pitch / 2

    # Add each finger's branch
    stub = sheets["via1"] + sheets["met1"] * drawing.stub_length / drawing.stub_width
    contacts = (sheets["mcon"] + sheets["licon"]) / drawing.contact_cuts
    contacts += sheets["poly"] * drawing.head_length / drawing.finger_length
    gate = sheets["poly"] * drawing.finger_width / drawing.finger_length / 3
    return [
        ("bus halves", 2 * bus_half * side ** 2),
        ("bus via arrays", 2 * bus_vias * side ** 2),
        ("collector risers", 2 * riser * side ** 2),
        ("collectors between rows", 2 * per_um * drawing.row_pitch * shares),
        ("row end vias", 2 * drawing.rows * sheets["via1"] / drawing.row_end_cuts * row_end ** 2),
        ("track leads", 2 * drawing.rows * lead * row_end ** 2),
        ("tracks along the taps", 2 * drawing.rows * half_track / 3 * row_end ** 2),
        ("stubs and vias", stub / fingers),
        ("poly contacts and heads", contacts / fingers),
        ("poly gates", gate / fingers),
    ]


def hand_resistance(drawing, sheets):
    return sum(value for _, value in hand_terms(drawing, sheets))


# Pole of the input line

def pole_factor(spec):
    # Read the pole factor
    table = load_limits(spec).get("pga")
    factor = table.get("input_pole_factor") if isinstance(table, dict) else None
    if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not factor > 0:
        raise KitError(f"design file {spec} has no positive [pga] input_pole_factor")
    return float(factor)


def pole_rows(sizing_path, resistance, factor, corners=POLE_CORNERS):
    """[(corner, capacitance pF, pole MHz, limit MHz)] of the input line at code 31."""
    prediction = read_sizing_file(sizing_path).get("prediction")
    if not isinstance(prediction, dict):
        raise KitError(f"sizing file {sizing_path} has no prediction")
    rows = []
    for corner in corners:
        figures = prediction.get(corner)
        if not isinstance(figures, dict):
            raise KitError(f"sizing file {sizing_path} has no prediction at {corner}")
        if "c_input_line_pf" not in figures:
            raise KitError(f"sizing file {sizing_path} predicts no c_input_line_pf at {corner}; "
                           "it predates the gate line capacitances, so run pennant size pga again")
        capacitance, bandwidth = figures["c_input_line_pf"], figures.get("bw_top_mhz")
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0
                   for value in (capacitance, bandwidth)):
            raise KitError(f"sizing file {sizing_path} has a garbled c_input_line_pf or bw_top_mhz at {corner}")
        pole = 1.0 / (2 * math.pi * resistance * capacitance * 1e-12) / 1e6
        rows.append((corner, capacitance, pole, factor * bandwidth))
    return rows


# Command

def register(subparsers):
    parser = subparsers.add_parser("gateline", help="effective resistance and wiring capacitance of the extracted gate lines")
    parser.add_argument("--netlist", default="build/extracted/pga_arrays.spice", help="netlist of pga_arrays extracted with resistance")
    parser.add_argument("--nets", default=",".join(GATE_NETS), help="comma-separated gate nets")
    parser.add_argument("--tech", help="Magic technology file for the hand values (default: the kit's under PDK_ROOT)")
    parser.add_argument("--sizing", help="sizing file of pennant size pga, whose code-31 line capacitance sets the pole")
    parser.add_argument("--spec", default="specs/pga.toml", help="design file with the input pole factor")
    parser.set_defaults(run=run)


def run(args):
    nets = [net.strip().lower() for net in args.nets.split(",") if net.strip()]
    if not nets or len(set(nets)) != len(nets):
        raise KitError(f"--nets {args.nets!r} must name each net once")

    # Measure every net
    print(f"gateline: reading {args.netlist}", flush=True)
    lines = measure(args.netlist, nets)
    print(f"{'net':6} {'R_eff ohm':>10} {'wiring fF':>10} {'gates':>6} {'resistors':>10} {'nodes':>6}")
    for line in lines.values():
        print(f"{line.net:6} {line.resistance_ohm:10.3f} {line.wiring_ff:10.1f} {line.gates:6d} "
              f"{line.resistors:10d} {line.nodes:6d}")

    # Print hand values beside extracted ones
    drawn = [net for net in nets if net in DRAWINGS]
    if drawn:
        tech = Path(args.tech) if args.tech else tech_path()
        sheets = read_sheets(tech)
        print(f"gateline: hand values from the drawn lines, sheet and cut resistances of {tech}")
        for net in drawn:
            for term, value in hand_terms(DRAWINGS[net], sheets):
                print(f"  {net} {term:26} {value:7.3f} ohm")
            hand = hand_resistance(DRAWINGS[net], sheets)
            extracted = lines[net].resistance_ohm
            print(f"  {net} {'hand total':26} {hand:7.3f} ohm, extracted {extracted:.3f} ohm ({extracted / hand:.2f} times)")

    # Hold the pole above factor times bandwidth
    if not args.sizing:
        return 0
    if POLE_NET not in lines:
        raise KitError(f"--sizing checks the pole of {POLE_NET}, which --nets leaves out")
    resistance = lines[POLE_NET].resistance_ohm
    factor = pole_factor(args.spec)
    rows = pole_rows(args.sizing, resistance, factor)
    print(f"gateline: pole of {POLE_NET} at code 31, {resistance:.3f} ohm with c_input_line of {args.sizing}")
    short = []
    for corner, capacitance, pole, limit in rows:
        verdict = "holds" if pole >= limit else "too low"
        print(f"  {corner:8} C = {capacitance:.3f} pF, pole {pole:.1f} MHz against {factor:g} x bandwidth "
              f"{limit:.1f} MHz, {verdict}")
        if pole < limit:
            short.append(f"{pole:.1f} MHz at {corner} against {limit:.1f} MHz")
    if short:
        raise KitError(f"the pole of {POLE_NET} lies below {factor:g} times the code-31 bandwidth: {'; '.join(short)}")
    return 0
