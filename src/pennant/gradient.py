"""Threshold gradient between the two array matrices."""

import math
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from pennant import law
from pennant.cells import read_sizing_file
from pennant.gmid import load_table, table_name
from pennant.kit import KitError

# Corner of the hand value
CORNER = "tt"

# Device of the slice, whose table gives the exponent of gm on the current
SLICE_DEVICE = "sky130_fd_pr__nfet_01v8"

# Slice cell and the cell that holds the slices
SLICE_CELL = "pga_slice"
ARRAYS_CELL = "pga_arrays"

# Step of the central difference on the table's VGS sweep, one grid step of 10 mV
EXPONENT_STEP_V = 0.01

# Threshold shift of the unit case, and the gradient and distance of the plan
SIMULATED_SHIFT_V = 0.001
GRADIENT_MV_PER_MM = 1.0
DISTANCE_UM = 150.0

# The plan's statement in ../shared/architecture.md, Layout
PLAN_GM_ID = 14.0
PLAN_SHIFT_MV = 0.7
PLAN_BETA_ERROR = 0.01
PLAN_MSB_STEP_DB = 0.17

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
    parser.add_argument("--distance-um", type=float, default=DISTANCE_UM,
                        help="distance between the two matrix centres (150 um is a placeholder until it is drawn)")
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


# Report

def hand_text(hand, sizing, gradient_hands, gradient_mv_per_mm, distance_um):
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
                 f"({'the placeholder until the matrices are drawn' if distance_um == DISTANCE_UM else 'as given'}), "
                 f"{gradient_hands[0].shift_v * 1e3:.4g} mV between them:")
    for gradient_hand in gradient_hands:
        lines.append(f"  array {gradient_hand.array} higher: beta {100 * gradient_hand.beta_change:+.4f} %, "
                     f"MSB step {gradient_hand.msb_step_change_db:+.4f} dB, "
                     f"gain error {gradient_hand.gain_error_change_db:+.4f} dB")
    lines += [
        f"plan (architecture.md, Layout): gm/ID near {PLAN_GM_ID:g}, {PLAN_SHIFT_MV:g} mV for a 1 % beta error, "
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


# Command

def run(args):
    shift_v = args.shift_mv * 1e-3
    if not math.isfinite(shift_v) or shift_v == 0:
        raise KitError(f"--shift-mv {args.shift_mv:g} must be a finite shift other than 0")
    gradient_v = gradient_shift_v(args.gradient_mv_per_mm, args.distance_um)

    # Hand value at the shift and at the gradient
    sizing = read_sizing(args.sizing)
    exponent, table_gm_id = sizing_exponent(sizing, args.tables)
    hand = sizing_hand(sizing, exponent, args.array, shift_v, table_gm_id)
    gradient_hands = [sizing_hand(sizing, exponent, array, gradient_v, table_gm_id) for array in (1, 2)]
    for line in hand_text(hand, sizing, gradient_hands, args.gradient_mv_per_mm, args.distance_um):
        print(line)
    return 0
