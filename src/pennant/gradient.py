"""Threshold gradient between the two array matrices."""

import math
import re
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from pennant import law, placement
from pennant.cells import read_sizing_file
from pennant.extracted import choose_corners, logical_lines, one_block, run_all, subckt_blocks
from pennant.gmid import load_table, table_name
from pennant.kit import KitError, spec_kit, spice_init
from pennant.operating import Launcher, find_ngspice
from pennant.spread import corner_header, read_deck, read_netlist

# Corner of the hand value and of the simulation
CORNER = "tt"

# Device of the slice, whose table gives the exponent of gm on the current
SLICE_DEVICE = "sky130_fd_pr__nfet_01v8"

# Slice cell, the cell that holds the slices, and the name of the shifted copy
SLICE_CELL = "pga_slice"
ARRAYS_CELL = "pga_arrays"
SHIFTED_CELL = "pga_slice_dv"

# Step of the central difference on the table's VGS sweep, one grid step of 10 mV
EXPONENT_STEP_V = 0.01

# Threshold shift of the simulation, and the gradient and distance of the plan
SIMULATED_SHIFT_V = 0.001
GRADIENT_MV_PER_MM = 1.0

# The statement of the plan, section Layout
PLAN_GM_ID = 14.0
PLAN_SHIFT_MV = 0.7
PLAN_BETA_ERROR = 0.01
PLAN_MSB_STEP_DB = 0.17

# Largest relative difference of the simulation from the hand value
AGREEMENT = 0.20

# Files the simulation leaves under its output folder
NETLIST_FILE = "pga_shifted.spice"
REPORT_FILE = "report.md"

# Forms of the shifted netlist: a copy of the slice, or a source on each of the array's gate nets
FORMS = ("slices", "lines")

# What each form writes, for the report
FORM_TEXT = {"slices": "a copy of pga_slice with a DC source at each of its {sources} device gates",
             "lines": "{sources} DC sources, one on each gate and tail-gate net of the array"}

# Views of the simulation, the reference first
VIEWS = ("reference", "shifted")


@dataclass
class Hand:
    """Hand value of a threshold shift on every slice of one array."""

    array: int
    shift_v: float
    tail_gm_id: float
    pair_gm_id: float
    exponent: float
    current_change: float
    gm_change: float
    beta_change: float
    gains: list
    gain_changes: list
    gain_error_db: float
    shifted_gain_error_db: float
    table_gm_id: float = math.nan

    @property
    def shifted_gains(self):
        return [gain + change for gain, change in zip(self.gains, self.gain_changes)]

    @property
    def gain_error_change_db(self):
        return self.shifted_gain_error_db - self.gain_error_db

    @property
    def msb_step_change_db(self):
        half = len(self.gain_changes) // 2
        return self.gain_changes[half] - self.gain_changes[half - 1]


@dataclass
class Sizing:
    """Figures of a sizing file that the hand value takes."""

    path: Path
    k: int
    bits: int
    beta: Fraction
    length_um: float
    pair_gm_id: float
    tail_gm_id: float
    pair_vgs: float
    source_v: float
    share: float
    gains: list
    gain_error_db: float
    slices: dict = field(default_factory=dict)


def register(subparsers):
    parser = subparsers.add_parser("gradient", help="gain error of a threshold gradient between the array matrices")
    parser.add_argument("--sizing", default="build/pga/sizing.json", help="sizing file of pennant size pga")
    parser.add_argument("--tables", default="build/gmid", help="folder of the gm/ID tables, or the nfet_01v8 table at tt")
    parser.add_argument("--array", type=int, choices=(1, 2), default=1, help="array whose slices carry the shift")
    parser.add_argument("--shift-mv", type=float, default=SIMULATED_SHIFT_V * 1e3,
                        help="threshold shift of every device of the array's slices, in mV")
    parser.add_argument("--gradient-mv-per-mm", type=float, default=GRADIENT_MV_PER_MM,
                        help="threshold gradient along the axis through both matrix centres")
    parser.add_argument("--distance-um", type=float,
                        help="distance between the two matrix centres (default: the drawn one, from --placement)")
    parser.add_argument("--placement", default="build/gds/pga_arrays_placement.json",
                        help="arrangement file of pennant layout, whose matrix centres give the distance")
    parser.add_argument("--simulate", action="store_true",
                        help="also run the ac deck at tt with and without the shift, and compare")
    parser.add_argument("--schematic", default="netlist/pga.spice", help="schematic netlist of the block")
    parser.add_argument("--limits", default="signoff/pga.limits.toml", help="specification with the corners")
    parser.add_argument("--deck", default="benches/ac.sp", help="ac deck to run")
    parser.add_argument("--out", default="build/gradient", help="folder for the shifted netlist, the runs and the report")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    parser.add_argument("--form", choices=FORMS, default="slices",
                        help="shift each device of a copy of the slice, or each of the array's gate nets")
    parser.set_defaults(run=run)


# Sizing

def number(value, where):
    # A finite number, not a flag
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KitError(f"{where} is {value!r}, not a finite number")
    return float(value)


def entry(data, keys, path):
    # Walk nested keys of the sizing file, naming the first one that is missing
    value = data
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise KitError(f"sizing file {path} has no {'.'.join(keys[:depth + 1])}")
        value = value[key]
    return value


def corner_row(rows, corner, path):
    # The headroom row of a corner
    if not isinstance(rows, list):
        raise KitError(f"sizing file {path} has a headroom entry that is not a list")
    for row in rows:
        if isinstance(row, dict) and row.get("corner") == corner:
            return row
    raise KitError(f"sizing file {path} has no headroom row at {corner}")


def read_sizing(path, corner=CORNER):
    """Figures of a sizing file: the law, the finger, the pair's bias and the predicted gains at a corner."""
    path = Path(path)
    data = read_sizing_file(path)
    k = entry(data, ("law", "k"), path)
    bits = entry(data, ("law", "bits"), path)
    fingers = entry(data, ("law", "fingers"), path)
    try:
        law.check_counts(k, bits)
    except ValueError as error:
        raise KitError(f"sizing file {path}: {error}") from None
    if (not isinstance(fingers, list) or len(fingers) != 2
            or not all(isinstance(item, int) and not isinstance(item, bool) and item > 0 for item in fingers)):
        raise KitError(f"sizing file {path} has law.fingers {fingers!r}, not two positive whole numbers")

    # The pair's bias at the corner: VDS = VGS and VSB is the source node
    row = corner_row(entry(data, ("headroom",), path), corner, path)
    prediction = entry(data, ("prediction", corner), path)
    gains = entry(data, ("prediction", corner, "gain_db"), path)
    codes = 2 ** (bits + 1)
    if not isinstance(gains, list) or len(gains) != codes:
        raise KitError(f"sizing file {path} has prediction.{corner}.gain_db of "
                       f"{len(gains) if isinstance(gains, list) else 'no'} gains, {codes} expected")
    gains = [number(gain, f"sizing file {path}, prediction.{corner}.gain_db[{code}]") for code, gain in enumerate(gains)]
    sizing = Sizing(
        path=path, k=k, bits=bits, beta=Fraction(fingers[0], fingers[1]),
        length_um=number(entry(data, ("choice", "pair_length_um"), path), f"sizing file {path}, choice.pair_length_um"),
        pair_gm_id=number(entry(data, ("choice", "pair_gm_id"), path), f"sizing file {path}, choice.pair_gm_id"),
        tail_gm_id=number(entry(data, ("choice", "tail_gm_id"), path), f"sizing file {path}, choice.tail_gm_id"),
        pair_vgs=number(row.get("pair_vgs"), f"sizing file {path}, headroom {corner} pair_vgs"),
        source_v=number(row.get("source"), f"sizing file {path}, headroom {corner} source"),
        share=number(prediction.get("conductance_share"), f"sizing file {path}, prediction.{corner}.conductance_share"),
        gains=gains,
        gain_error_db=number(prediction.get("gain_error_db"), f"sizing file {path}, prediction.{corner}.gain_error_db"),
    )
    for name, value in (("choice.tail_gm_id", sizing.tail_gm_id), ("choice.pair_gm_id", sizing.pair_gm_id),
                        ("choice.pair_length_um", sizing.length_um)):
        if value <= 0:
            raise KitError(f"sizing file {path} has {name} = {value:g}, which must be positive")
    if sizing.share < 0:
        raise KitError(f"sizing file {path} has a negative conductance share {sizing.share:g}")

    # Count the slices of each array, where the file holds the arrays cell
    instances = data["cells"].get(ARRAYS_CELL, {}).get("instances", [])
    for array in (1, 2):
        sizing.slices[array] = sum(1 for item in instances if isinstance(item, dict)
                                   and item.get("cell") == SLICE_CELL
                                   and str(item.get("name", "")).upper().startswith(f"XS{array}"))
    return sizing


# Hand value

def table_exponent(table, length, vgs, vds, vsb, step=EXPONENT_STEP_V):
    """(x, gm/ID) of gm ~ ID^x, x = d ln gm / d ln ID on the table's VGS sweep at the bias, by a central difference."""
    low = table.at_vgs(vgs - step, length, vds, vsb)
    high = table.at_vgs(vgs + step, length, vds, vsb)
    middle = table.at_vgs(vgs, length, vds, vsb)
    if min(low["id"], high["id"], low["gm"], high["gm"]) <= 0 or high["id"] <= low["id"]:
        raise KitError(f"the table {table.path} gives no rising current at VGS = {vgs:g} V, L = {length:g} um")
    exponent = math.log(high["gm"] / low["gm"]) / math.log(high["id"] / low["id"])
    return exponent, middle["gm"] / middle["id"]


def slice_table(tables):
    """The nfet_01v8 table at tt, from a folder of tables or the table file itself."""
    tables = Path(tables)
    table = load_table(tables if tables.is_file() else tables / table_name(SLICE_DEVICE, CORNER))
    if table.device != SLICE_DEVICE or table.corner != CORNER:
        raise KitError(f"gm/ID table {table.path} is of {table.device} at {table.corner}, "
                       f"not of {SLICE_DEVICE} at {CORNER}")
    return table


def sizing_exponent(sizing, tables):
    """(x, gm/ID) of the array finger at the pair's bias of the sizing, from the nfet_01v8 table at tt."""
    table = slice_table(tables)
    return table_exponent(table, sizing.length_um, sizing.pair_vgs, sizing.pair_vgs, sizing.source_v)


def law_gains(k, bits, beta, share, scales=(1.0, 1.0)):
    """Gain in dB of each code by the law, with the gm of array 1 and array 2 scaled and the output conductance held.

    With scales of 1 this is law.gains_db: array 1 is the input when the MSB is
    set, and the output conductance is share times the code's current over the
    top code's, in array 2 unit gm.
    """
    beta = float(beta)
    top1, top2, _ = law.code_counts(2 ** (bits + 1) - 1, k, bits)
    top_current = beta * top1 + top2
    gains = []
    for code in range(2 ** (bits + 1)):
        array1, array2, msb = law.code_counts(code, k, bits)
        conductance = share * (beta * array1 + array2) / top_current
        gm1 = scales[0] * beta * array1
        gm2 = scales[1] * array2
        gain = gm1 / (gm2 + conductance) if msb else gm2 / (gm1 + conductance)
        gains.append(20 * math.log10(gain))
    return gains


def hand_shift(gains, k, bits, beta, share, array, shift_v, tail_gm_id, exponent, pair_gm_id=math.nan):
    """Hand value of a threshold shift shift_v (V) on every device of every slice of one array.

    The model, first order in the shift:

    - The tail gate of every slice sits on the unshifted bias line (the tail-gate
      switches carry no current), so each shifted tail moves its current by
      (1 - tail_gm_id * shift_v), the tail's gm/ID at its own bias.
    - The pair's two sides take the slice's current. A shift of the pair's
      threshold moves both sides alike, so it moves the source node and not the
      differential gm. The source node moves by under 1 mV, which changes the
      tail current through its drain conductance by about 0.2 % of the term
      above, and the pair's drain voltage by as little; both are left out.
    - The pair's gm follows its current as gm ~ ID^exponent, with the exponent
      d ln gm / d ln ID of the gm/ID table at the pair's bias (1 in weak
      inversion, 1/2 in strong). So the array's gm moves by
      (1 - tail_gm_id * shift_v)^exponent - 1, the same in every slice and so in
      every unit and at every code.
    - beta, the array 1 to array 2 gm ratio, moves by that factor, down for a
      positive shift of array 1 and up for one of array 2.
    - Each code's gain is the law's, input gm over diode gm and output
      conductance, with the conductance held at its unshifted value (share of an
      array 2 unit gm at the top code, scaled by the code's current). The
      conductance falls with the current of the shifted array, which the model
      leaves out; at code 31 it is 0.14 of the diode gm, so the gain of the top
      codes moves a few per cent less than the model says.
    - The gain change of each code is added to the given gains (the sizing's
      prediction), and the gain error is that of pennant measure ac: the largest
      distance of a gain from the least-squares line through all codes.
    """
    if array not in (1, 2):
        raise KitError(f"array {array!r} is not 1 or 2")
    for name, value in (("shift", shift_v), ("tail gm/ID", tail_gm_id), ("exponent", exponent)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise KitError(f"the {name} is {value!r}, not a finite number")
    if tail_gm_id <= 0 or not 0 < exponent <= 1.5:
        raise KitError(f"tail gm/ID {tail_gm_id:g} and exponent {exponent:g} must be positive, the exponent at most 1.5")
    current = 1.0 - tail_gm_id * shift_v
    if current <= 0:
        raise KitError(f"a shift of {shift_v * 1e3:g} mV turns the tail off at gm/ID {tail_gm_id:g}")
    gm = current ** exponent
    scales = (gm, 1.0) if array == 1 else (1.0, gm)
    before = law_gains(k, bits, beta, share)
    after = law_gains(k, bits, beta, share, scales)
    changes = [later - earlier for earlier, later in zip(before, after)]
    gains = list(gains)
    if len(gains) != len(changes):
        raise KitError(f"{len(gains)} gains given for a law of {len(changes)} codes")
    shifted = [gain + change for gain, change in zip(gains, changes)]
    return Hand(
        array=array, shift_v=shift_v, tail_gm_id=tail_gm_id, pair_gm_id=pair_gm_id, exponent=exponent,
        current_change=current - 1.0, gm_change=gm - 1.0, beta_change=scales[0] / scales[1] - 1.0,
        gains=gains, gain_changes=changes, gain_error_db=law.summary(gains)["gain_error_db"],
        shifted_gain_error_db=law.summary(shifted)["gain_error_db"],
    )


def sizing_hand(sizing, exponent, array, shift_v, table_gm_id=math.nan):
    """Hand value of a shift on the sizing's predicted gains at tt."""
    hand = hand_shift(sizing.gains, sizing.k, sizing.bits, sizing.beta, sizing.share, array, shift_v,
                      sizing.tail_gm_id, exponent, sizing.pair_gm_id)
    hand.table_gm_id = table_gm_id
    return hand


def halves_beta_change(changes):
    """Relative beta change read from gain changes: half the distance the two halves of the range move apart.

    The upper half (array 1 the input) moves with beta and the lower half against it.
    """
    half = len(changes) // 2
    apart = sum(changes[half:]) / half - sum(changes[:half]) / half
    return 10 ** (apart / 2 / 20) - 1


def gradient_shift_v(gradient_mv_per_mm, distance_um):
    """Threshold difference between the matrix centres, in V, of a linear gradient."""
    for name, value in (("gradient", gradient_mv_per_mm), ("distance", distance_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise KitError(f"the {name} is {value!r}, not a finite number")
    if distance_um < 0:
        raise KitError(f"the distance between the centres is {distance_um:g} um, which must not be negative")
    return gradient_mv_per_mm * 1e-3 * distance_um * 1e-3


def plan_comparison(hand):
    """Threshold shift in mV that gives a 1 % beta error, by the hand value's beta change per volt."""
    per_volt = abs(hand.beta_change / hand.shift_v)
    return PLAN_BETA_ERROR / per_volt * 1e3


# Shifted netlist

def replace_token(line, old, new):
    # Replace one whole word of a netlist line, keeping the rest of its spacing
    return re.sub(rf"(?<!\S){re.escape(old)}(?!\S)", new, line, count=1, flags=re.IGNORECASE)


def shifted_slice(lines, first, last, shift_v, where):
    """Lines of a copy of the slice subcircuit whose NMOS devices see their threshold raised by shift_v.

    ngspice drops a delvto= on the X line of a kit device without a word,
    since the kit's subcircuit declares no such parameter and its inner M line
    sets delvto from its own swx_vth. So each device's gate is fed through a
    series DC source of shift_v, which lowers its gate-source voltage as a
    threshold raised by shift_v does.
    """
    copy = []
    _, logical = logical_lines("\n".join(lines[first:last + 1]))
    devices = 0
    for start, end, words in logical:
        block = lines[first + start:first + end + 1]
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            block[0] = replace_token(block[0], SLICE_CELL, SHIFTED_CELL)
        elif keyword[:1] in ("x", "m"):
            # X name d g s b model ..., or M name d g s b model ...
            model = words[5].lower() if len(words) > 5 else ""
            if "nfet" not in model:
                raise KitError(f"{where}: device {words[0]} of {SLICE_CELL} is {model or 'unnamed'}, and the shift "
                               "by a gate source is written for NMOS devices alone")
            gate = words[2]
            node = f"{gate}_{words[0]}_dv".lower()
            head = block[0].split()
            if len(head) < 3 or head[2] != gate:
                raise KitError(f"{where}: device {words[0]} of {SLICE_CELL} does not give its gate on its first line")
            head[2] = node
            block[0] = " ".join(head)
            copy.append(f"V{words[0]}_DV {gate} {node} dc {shift_v:.12g}")
            devices += 1
        copy.extend(block)
    if not devices:
        raise KitError(f"{where}: .subckt {SLICE_CELL} has no device to shift")
    return copy, devices


def gate_ports(lines, first, last, ports, where):
    """Ports of the slice that reach device gates and nothing else, in port order."""
    _, logical = logical_lines("\n".join(lines[first:last + 1]))
    gates, others = set(), set()
    for _, _, words in logical:
        if words and words[0][:1].lower() in ("x", "m") and len(words) > 5:
            gates.add(words[2].lower())
            others.update(word.lower() for word in (words[1], words[3], words[4]))
    mixed = sorted(gates & others & set(ports))
    if mixed:
        raise KitError(f"{where}: port {', '.join(mixed)} of {SLICE_CELL} reaches a gate and another terminal, "
                       "so a source at the port would shift more than the threshold")
    return [port for port in ports if port in gates]


def shifted_netlist(text, array, shift_v, where="netlist", form="slices"):
    """(text, slices, sources) of a netlist whose slices of one array see their threshold raised by shift_v.

    Every instance of pga_slice inside pga_arrays whose name starts with XS1
    (array 1) or XS2 (array 2) is shifted. With form "slices" it is pointed at
    pga_slice_dv, a copy of pga_slice placed after it, in which a DC source of
    shift_v feeds each device's gate. With form "lines" its gate pins are moved
    to copies of the array's gate and tail-gate nets, each fed from the net by
    one DC source of shift_v inside pga_arrays. Both lower every shifted gate by
    shift_v at DC and are a short at AC, and both give the same gains; the
    slices form has one source a device, the lines form one a net.
    sources is the number of sources written into the netlist.
    """
    if array not in (1, 2):
        raise KitError(f"array {array!r} is not 1 or 2")
    if form not in FORMS:
        raise KitError(f"form {form!r} is not one of {', '.join(FORMS)}")
    lines, blocks = subckt_blocks(text, where)
    if SHIFTED_CELL in blocks:
        raise KitError(f"{where} already defines .subckt {SHIFTED_CELL}")
    slice_first, slice_last, slice_ports = one_block(blocks, SLICE_CELL, where)
    arrays_first, arrays_last, _ = one_block(blocks, ARRAYS_CELL, where)
    gates = gate_ports(lines, slice_first, slice_last, slice_ports, where) if form == "lines" else []

    # Shift each slice of the array, one logical line at a time
    _, logical = logical_lines(text)
    prefix = f"xs{array}"
    slices = 0
    nets = []
    rewritten = {}
    for first, last, words in logical:
        if not arrays_first < first < arrays_last or not words or not words[0].lower().startswith(prefix):
            continue
        positional = [index for index, word in enumerate(words) if "=" not in word]
        cell = positional[-1]
        if words[cell].lower() != SLICE_CELL:
            continue
        pins = positional[1:-1]
        if len(pins) != len(slice_ports):
            raise KitError(f"{where}: {words[0]} gives {len(pins)} pins to {SLICE_CELL}, which has {len(slice_ports)}")
        if form == "slices":
            words = words[:cell] + [SHIFTED_CELL] + words[cell + 1:]
        else:
            # Move the gate pins to the array's shifted copies of their nets
            for port in gates:
                index = 1 + slice_ports.index(port)
                net = words[index]
                if net.lower() not in nets:
                    nets.append(net.lower())
                words = words[:index] + [f"{net}_dv{array}".lower()] + words[index + 1:]
        rewritten[first] = (last, " ".join(words))
        slices += 1
    if not slices:
        raise KitError(f"{where} has no instance XS{array}... of {SLICE_CELL} in .subckt {ARRAYS_CELL}, "
                       f"so no slice of array {array} to shift")

    # Put the sources of the lines form before the end of the arrays, or the copy of the slice after the slice
    added = {}
    if form == "lines":
        added[arrays_last] = ([f"* array {array}'s gate and tail-gate nets as the shifted slices see them, "
                               f"{shift_v * 1e3:g} mV below, written by pennant gradient"]
                              + [f"V{net.upper()}_DV{array} {net} {net}_dv{array} dc {shift_v:.12g}" for net in nets],
                              [])
        sources = len(nets)
    else:
        copy, sources = shifted_slice(lines, slice_first, slice_last, shift_v, where)
        note = ["", f"* {SHIFTED_CELL}: {SLICE_CELL} with the threshold of every device raised by "
                f"{shift_v * 1e3:g} mV, by a DC source in series with each gate, written by pennant gradient"]
        added[slice_last] = ([], note + copy)

    # Assemble the lines
    body = []
    index = 0
    while index < len(lines):
        before, after = added.get(index, ([], []))
        body += before
        if index in rewritten:
            last, line = rewritten[index]
            body.append(line)
            index = last + 1
        else:
            body.append(lines[index])
            index += 1
        body += after
    head = [f"* generated by pennant gradient: {where} with the {slices} slices of array {array} shifted by "
            f"{shift_v * 1e3:g} mV in the {form} form. Do not edit."]
    return "\n".join(head + body) + "\n", slices, sources


def write_shifted(schematic, out_path, array, shift_v, expected=None, form="slices"):
    """(slices, sources) of the shifted copy of a netlist file, written to out_path.

    The slice count is held to expected where given.
    """
    schematic = Path(schematic)
    if not schematic.is_file():
        raise KitError(f"schematic netlist {schematic} does not exist")
    text, slices, sources = shifted_netlist(schematic.read_text(errors="replace"), array, shift_v,
                                            f"schematic netlist {schematic}", form)
    if expected and slices != expected:
        raise KitError(f"schematic netlist {schematic} has {slices} slices of array {array}, "
                       f"and the sizing has {expected}")
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return slices, sources


# Simulation

@dataclass
class Simulated:
    """The reference and shifted ac runs, and what they give."""

    reference: object
    shifted: object
    slices: int
    sources: int
    form: str

    @property
    def gain_changes(self):
        return [after - before for before, after in zip(self.reference.gains, self.shifted.gains)]

    @property
    def beta_change(self):
        return halves_beta_change(self.gain_changes)

    @property
    def gain_error_change_db(self):
        return self.shifted.figures["gain_error_db"] - self.reference.figures["gain_error_db"]

    @property
    def msb_step_change_db(self):
        changes = self.gain_changes
        half = len(changes) // 2
        return changes[half] - changes[half - 1]


def simulate(schematic, out, array, shift_v, limits="signoff/pga.limits.toml", deck="benches/ac.sp", jobs=1,
             expected=None, form="slices"):
    """Run the ac deck at tt on the schematic and on its shifted copy, each on one ngspice thread, jobs at once."""
    corner = choose_corners(limits, CORNER)[0]
    kit = spec_kit(limits)
    body = read_deck(deck)
    out = Path(out)
    copy = out / NETLIST_FILE
    slices, sources = write_shifted(schematic, copy, array, shift_v, expected, form)
    netlists = {"reference": read_netlist(schematic), "shifted": read_netlist(copy)}
    print(f"gradient: {copy} with {slices} slices of array {array} shifted by {shift_v * 1e3:g} mV, "
          f"{form} form with {sources} sources", flush=True)

    # Run both views with the runner of pennant extracted
    runs = run_all(jobs, [corner], netlists, kit, body, out, views=VIEWS)
    outcomes = {view: runs[(view, corner.name)] for view in VIEWS}
    failed = [f"{view}: {outcome.error}" for view, outcome in outcomes.items() if outcome.error]
    if failed:
        raise KitError("; ".join(failed))
    return Simulated(outcomes["reference"], outcomes["shifted"], slices, sources, form)


# delvto on the kit's device

# Bias of the check: gate and drain at vcm, source at the pair's source node at tt
CHECK_BIAS = {"gate": 1.213, "drain": 1.213, "source": 0.4644}

# Instances of the check: plain, delvto on the X line, delvto set on the inner model instance, and a gate source
CHECK_DEVICES = ("plain", "line", "inner", "source")


def delvto_deck(corner, kit, shift_v=SIMULATED_SHIFT_V, length=0.8, width=1.02):
    """Deck that runs one finger of nfet_01v8 four ways: plain, with delvto= on its X line, with delvto
    altered on the kit's inner BSIM4 instance, and with a DC source of shift_v in series with its gate."""
    device = f"{SLICE_DEVICE} L={length:g} W={width:g} nf=1 mult=2 m=2"
    lines = ["* delvto on the kit's nfet_01v8, written by pennant gradient", *corner_header(corner, kit),
             f"vd d 0 {CHECK_BIAS['drain']:g}", f"vg g 0 {CHECK_BIAS['gate']:g}", f"vs s 0 {CHECK_BIAS['source']:g}",
             f"Xplain d g s 0 {device}", f"Xline d g s 0 {device} delvto={shift_v:.12g}",
             f"Xinner d g s 0 {device}", f"vshift g gshift dc {shift_v:.12g}", f"Xsource d gshift s 0 {device}",
             ".control", f"alter @m.xinner.m{SLICE_DEVICE}[delvto] = {shift_v:.12g}", "op"]
    lines += [f"print @m.x{name}.m{SLICE_DEVICE}[id]" for name in CHECK_DEVICES]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def delvto_check(folder, limits="signoff/pga.limits.toml", shift_v=SIMULATED_SHIFT_V):
    """Drain current in A of each of the four instances of delvto_deck at tt, run in folder."""
    corner = choose_corners(limits, CORNER)[0]
    kit = spec_kit(limits)
    launcher = Launcher(find_ngspice(), spice_init(kit) + "set num_threads=1\n", hang_seconds=600)
    text, _ = launcher.run(Path(folder), "delvto", delvto_deck(corner, kit, shift_v))
    currents = {}
    for name in CHECK_DEVICES:
        match = re.search(rf"@m\.x{name}\.m{SLICE_DEVICE}\[id\]\s*=\s*(\S+)", text, flags=re.IGNORECASE)
        if not match:
            raise KitError(f"the delvto check in {folder} printed no current of instance {name}")
        currents[name] = float(match.group(1))
    return currents


def ratio(simulated, hand):
    return simulated / hand if hand else math.nan


def agrees(simulated, hand, tolerance=AGREEMENT):
    return math.isfinite(ratio(simulated, hand)) and abs(ratio(simulated, hand) - 1) <= tolerance


def comparison_rows(hand, hand_on_reference, simulated):
    """(figure, hand, hand read as the simulation is, simulated) of the comparison.

    The simulation's beta change is read from the two halves of the gain range
    (halves_beta_change), and its gain error change from the reference run's
    gains; the middle column reads the hand value's gain changes the same way.
    """
    return [
        ("beta change (%)", 100 * hand.beta_change, 100 * halves_beta_change(hand_on_reference.gain_changes),
         100 * simulated.beta_change),
        ("MSB step change (dB)", hand.msb_step_change_db, hand_on_reference.msb_step_change_db,
         simulated.msb_step_change_db),
        ("gain_error_db change (dB)", hand.gain_error_change_db, hand_on_reference.gain_error_change_db,
         simulated.gain_error_change_db),
    ]


# Report

def hand_text(hand, sizing, gradient_hands, gradient_mv_per_mm, distance_um, given=True):
    """Lines of the hand value at the shift, and at the gradient in either sense (one hand value an array)."""
    sign = "down" if hand.beta_change < 0 else "up"
    lines = [
        f"gradient: hand value from {sizing.path} at {CORNER}",
        f"  law: k = {sizing.k}, beta = {sizing.beta.numerator}/{sizing.beta.denominator}, "
        f"conductance share {sizing.share:.3f} of an array 2 unit gm at code 31",
        f"  pair: L = {sizing.length_um:g} um, gm/ID {sizing.pair_gm_id:g} (table at the headroom bias "
        f"VGS = VDS = {sizing.pair_vgs:.4f} V, VSB = {sizing.source_v:.4f} V: {hand.table_gm_id:.2f}), "
        f"gm ~ ID^{hand.exponent:.3f}",
        f"  tail: gm/ID {sizing.tail_gm_id:g}",
        f"shift of {hand.shift_v * 1e3:g} mV on every device of array {hand.array}:",
        f"  tail current {100 * hand.current_change:+.3f} %, array gm {100 * hand.gm_change:+.3f} %, "
        f"beta {100 * hand.beta_change:+.3f} % ({sign})",
        f"  beta per mV {100 * hand.beta_change / (hand.shift_v * 1e3):+.3f} %, "
        f"so a 1 % beta error needs {plan_comparison(hand):.2f} mV",
        f"  gain error {hand.gain_error_db:.4f} dB -> {hand.shifted_gain_error_db:.4f} dB "
        f"({hand.gain_error_change_db:+.4f} dB), MSB step {hand.msb_step_change_db:+.4f} dB",
        f"{'code':>4} {'gain dB':>9} {'change dB':>10}",
    ]
    for code, (gain, change) in enumerate(zip(hand.gains, hand.gain_changes)):
        lines.append(f"{code:4d} {gain:9.3f} {change:+10.4f}")
    one_percent = msb_at_beta_error(sizing, PLAN_BETA_ERROR)
    lines.append(f"gradient of {gradient_mv_per_mm:g} mV/mm over {distance_um:g} um between the centres "
                 f"({'as given' if given else 'as drawn'}), "
                 f"{gradient_hands[0].shift_v * 1e3:.4g} mV between them:")
    for gradient_hand in gradient_hands:
        lines.append(f"  array {gradient_hand.array} higher: beta {100 * gradient_hand.beta_change:+.4f} %, "
                     f"MSB step {gradient_hand.msb_step_change_db:+.4f} dB, "
                     f"gain error {gradient_hand.gain_error_change_db:+.4f} dB")
    lines += [
        f"plan (section Layout): gm/ID near {PLAN_GM_ID:g}, {PLAN_SHIFT_MV:g} mV for a 1 % beta error, "
        f"{PLAN_MSB_STEP_DB:g} dB at the MSB step",
        f"  hand: {plan_comparison(hand):.2f} mV for 1 %, from the tail's gm/ID {sizing.tail_gm_id:g} times the "
        f"exponent {hand.exponent:.3f} in place of the pair's gm/ID; "
        f"{one_percent:.4f} dB at the MSB step for 1 %",
    ]
    return lines


def msb_at_beta_error(sizing, beta_error):
    """MSB step change in dB of a beta error, by the law with the sizing's conductance."""
    scales = (1.0 + beta_error, 1.0)
    before = law_gains(sizing.k, sizing.bits, sizing.beta, sizing.share)
    after = law_gains(sizing.k, sizing.bits, sizing.beta, sizing.share, scales)
    half = len(before) // 2
    return (after[half] - before[half]) - (after[half - 1] - before[half - 1])


def simulation_text(rows, simulated):
    lines = [f"gradient: simulation at {CORNER}, reference {simulated.reference.seconds:.0f} s and shifted "
             f"{simulated.shifted.seconds:.0f} s on one ngspice thread each",
             f"{'figure':28} {'hand':>10} {'read alike':>10} {'simulated':>10} {'sim/hand':>16} "
             f"{'sim/read alike':>16}"]
    for name, hand, on_reference, value in rows:
        verdicts = ["agrees" if agrees(value, base) else "parts" for base in (hand, on_reference)]
        lines.append(f"{name:28} {hand:+10.4f} {on_reference:+10.4f} {value:+10.4f} "
                     f"{ratio(value, hand):9.3f} {verdicts[0]:6} {ratio(value, on_reference):9.3f} {verdicts[1]}")
    return lines


def report_text(command, hand, hand_on_reference, simulated, rows):
    """Markdown report of the simulation against the hand value."""
    lines = [f"Generated by `{command}`. Do not edit.", "",
             "# Threshold shift of one array against the hand value", "",
             f"The ac deck ran at {CORNER} on the schematic netlist and on a copy in which the gates of the "
             f"{simulated.slices} slices of array {hand.array} sit {hand.shift_v * 1e3:g} mV below their nets "
             f"({FORM_TEXT[simulated.form].format(sources=simulated.sources)}), which is a threshold raised by "
             f"{hand.shift_v * 1e3:g} mV. The hand value is that of pennant gradient on the "
             "sizing's predicted gains. The column 'read alike' reads the hand value's gain changes as the "
             "simulated figure is read: beta from the distance the two halves of the gain range move apart, "
             "and the gain error with the changes added to the reference run's gains.", "",
             "| Figure | Hand | Read alike | Simulated | Simulated / hand | Simulated / read alike |",
             "|---|---|---|---|---|---|"]
    for name, value, on_reference, sim in rows:
        lines.append(f"| {name} | {value:+.4f} | {on_reference:+.4f} | {sim:+.4f} | {ratio(sim, value):.3f} | "
                     f"{ratio(sim, on_reference):.3f} |")
    lines += ["", "| Code | Reference (dB) | Shifted (dB) | Simulated change (dB) | Hand change (dB) |",
              "|---|---|---|---|---|"]
    for code, (before, after, change) in enumerate(zip(simulated.reference.gains, simulated.shifted.gains,
                                                       hand.gain_changes)):
        lines.append(f"| {code} | {before:.4f} | {after:.4f} | {after - before:+.4f} | {change:+.4f} |")
    lines += ["", f"Run times: reference {simulated.reference.seconds:.0f} s, shifted "
              f"{simulated.shifted.seconds:.0f} s, each on one ngspice thread."]
    return "\n".join(lines) + "\n"


# Command

def command_line(args):
    parts = ["pennant gradient", f"--sizing {args.sizing}", f"--tables {args.tables}", f"--array {args.array}",
             f"--shift-mv {args.shift_mv:g}", f"--gradient-mv-per-mm {args.gradient_mv_per_mm:g}",
             f"--distance-um {args.distance_um:g}"]
    if args.simulate:
        parts += ["--simulate", f"--schematic {args.schematic}", f"--limits {args.limits}", f"--deck {args.deck}",
                  f"--out {args.out}", f"--jobs {args.jobs}", f"--form {args.form}"]
    return " ".join(parts)


def run(args):
    shift_v = args.shift_mv * 1e-3
    if not math.isfinite(shift_v) or shift_v == 0:
        raise KitError(f"--shift-mv {args.shift_mv:g} must be a finite shift other than 0")
    # Take the distance between the drawn centres unless one is given
    given = args.distance_um is not None
    if not given:
        args.distance_um = placement.centre_distance_um(placement.read_arrangement(args.placement))
    gradient_v = gradient_shift_v(args.gradient_mv_per_mm, args.distance_um)

    # Hand value at the shift and at the gradient
    sizing = read_sizing(args.sizing)
    exponent, table_gm_id = sizing_exponent(sizing, args.tables)
    hand = sizing_hand(sizing, exponent, args.array, shift_v, table_gm_id)
    gradient_hands = [sizing_hand(sizing, exponent, array, gradient_v, table_gm_id) for array in (1, 2)]
    for line in hand_text(hand, sizing, gradient_hands, args.gradient_mv_per_mm, args.distance_um, given):
        print(line)
    if not args.simulate:
        return 0

    # Both runs, then the comparison
    simulated = simulate(args.schematic, args.out, args.array, shift_v, args.limits, args.deck, args.jobs,
                         sizing.slices.get(args.array), args.form)
    hand_on_reference = hand_shift(simulated.reference.gains, sizing.k, sizing.bits, sizing.beta, sizing.share,
                                   args.array, shift_v, sizing.tail_gm_id, exponent)
    rows = comparison_rows(hand, hand_on_reference, simulated)
    for line in simulation_text(rows, simulated):
        print(line)
    report = Path(args.out) / REPORT_FILE
    report.write_text(report_text(command_line(args), hand, hand_on_reference, simulated, rows))
    print(f"gradient: report in {report}", flush=True)
    return 0
