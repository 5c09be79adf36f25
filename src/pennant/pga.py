"""Full PGA sizing."""

import json
import math
import os
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from pennant import law, pga_cells, pga_length, size
from pennant.gmid import REFERENCE_WIDTH, load_tables
from pennant.kit import KitError, load_corners, load_limits
from pennant.modelcheck import failing_variants
from pennant.switches import characterise

# Targets of the [pga] table of the design file, with their kinds
PGA_KEYS = {
    "bandwidth_target_mhz": float,
    "gain_error_budget_db": float,
    "peaking_budget_db": float,
    "loop_resistance_factor": float,
    "supply_margin": float,
    "window_min_mv": float,
    "device_margin_mv": float,
    "load_share": float,
    "load_gm_id": float,
    "load_lengths_um": list,
    "trim_length_um": float,
    "cmfb_gm_id": float,
    "cmfb_length_um": float,
    "trim_range": float,
    "phase_margin_deg": float,
    "ibias_ua": float,
    "bias_branch_ua": float,
    "switch_node_drop_v": float,
    "headroom_corner": str,
    "input_pole_factor": float,
    "gate_line_ohm": list,
    "wiring_model": str,
    "wiring_matrices": int,
    "mismatch_calibration": str,
    "scale_step": float,
}

# Specification rows the sizing designs against
ROWS = {"span": "min", "gain_error": "max", "peaking": "max", "bandwidth": "min", "supply_current": "max"}

NFET = "nfet_01v8"
PFET = "pfet_01v8"

# The CMFB loads and the trim are lvt, since a standard pfet diode at ss_cold
# leaves the NMOS sense pairs below them with no drain-source voltage
PFET_LVT = "pfet_01v8_lvt"

# Fingers of each pair side and of the tail in one slice
SLICE_FINGERS = 2

# An off slice's source floats up until its pair carries only the off tail's leakage. One
# slice in ngspice at ss_hot floated to 1.0 V under a 1.26 V gate, so off devices sit
# this far below threshold, with the body bias as high as the table reaches.
OFF_BELOW_THRESHOLD = 0.35

# Frequency grid of the small-signal model, in Hz
FREQUENCIES = np.logspace(5, 10.5, 221)
GAIN_FREQUENCY = 1e6

# Role switch widths are searched on this grid, in um
SWITCH_STEP = 1.0
SWITCH_MAX = 2000.0
START_WIDTH = 50.0

# Passes of switch sizing, since each switch loads the other half of the codes when off
SWITCH_PASSES = 2

# Width of the gm/ID tables, in um
TABLE_WIDTH = REFERENCE_WIDTH

# Unit current search: bounds on the factor and trials after the first three
MIN_SCALE = 0.5
MAX_SCALE = 4.0
SCALE_TRIALS = 8


@dataclass(frozen=True)
class Law:
    bits: int
    k: int
    fingers: tuple
    codes: int

    @property
    def beta(self):
        return self.fingers[0] / self.fingers[1]

    @property
    def top(self):
        return 2 ** self.bits - 1

    @property
    def slices(self):
        # Slices per unit of each array
        return self.fingers[0] // SLICE_FINGERS, self.fingers[1] // SLICE_FINGERS

    @property
    def units(self):
        return self.top + self.k

    @property
    def units_slices(self):
        # Slices of each array
        return self.units * self.slices[0], self.units * self.slices[1]


@dataclass
class Device:
    """Operating point of one device per unit width at one corner."""

    vgs: float
    vds: float
    vsb: float
    id_w: float
    gm_w: float
    gds_w: float
    vdsat: float
    vth: float
    cgg_w: float
    cgd_w: float
    cdg_w: float
    cdrain_w: float


@dataclass
class Corner:
    """Everything the model needs at one corner."""

    name: str
    vdd: float
    pair: Device
    pair_off: Device
    tail: Device
    load: Device
    load_off: Device
    trim: Device
    cmfb_pair: Device
    cmfb_load: Device
    switch: dict


@dataclass
class Choice:
    law: Law
    length: float
    gm_id: float
    width: float
    tail_gm_id: float
    tail_width: float
    scale: float
    vcm: float
    load_length: float
    load_width: float
    nominal_vdd: float
    nominal: dict = field(default_factory=dict)
    switch_width: dict = field(default_factory=dict)
    cmfb: dict = field(default_factory=dict)
    wiring: dict = field(default_factory=dict)


def load_pga_design(path):
    # Read the design file, with the unit targets and the [pga] table
    design = size.load_design(path)
    data = load_limits(path)
    table = data.get("pga")
    if not isinstance(table, dict):
        raise KitError(f"design file {path} has no [pga] table")
    targets = {}
    for key, kind in PGA_KEYS.items():
        if key not in table:
            raise KitError(f"design file {path}: [pga] has no '{key}'")
        value = table[key]

        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if isinstance(value, bool) or not isinstance(value, kind) or (kind is str and not value):
            raise KitError(f"design file {path}: [pga] '{key}' = {value!r} is not a {kind.__name__}")
        if kind in (float, int) and not value > 0:
            raise KitError(f"design file {path}: [pga] '{key}' must be positive")
        targets[key] = value
    lengths = targets["load_lengths_um"]
    if not lengths or not all(isinstance(item, (int, float)) and not isinstance(item, bool) and item > 0 for item in lengths):
        raise KitError(f"design file {path}: [pga] 'load_lengths_um' must list positive lengths")
    lines = targets["gate_line_ohm"]
    if len(lines) != 2 or not all(isinstance(item, (int, float)) and not isinstance(item, bool) and item > 0 for item in lines):
        raise KitError(f"design file {path}: [pga] 'gate_line_ohm' must list two positive resistances, array 1 first")
    targets["gate_line_ohm"] = [float(item) for item in lines]
    if not 0 < targets["load_share"] < 1:
        raise KitError(f"design file {path}: [pga] 'load_share' must lie between 0 and 1")
    if not 0 < targets["trim_range"] < 1:
        raise KitError(f"design file {path}: [pga] 'trim_range' must lie between 0 and 1")
    unknown = sorted(set(table) - set(PGA_KEYS))
    if unknown:
        raise KitError(f"design file {path}: [pga] has unknown keys {unknown}")
    design["pga"] = targets
    design["rows"] = spec_rows(design["limits"])

    # Read the wiring model and the mismatch calibration now, so that a bad file stops the run at once
    from pennant import mismatch, wiring
    design["wiring"] = wiring.load_coefficients(targets["wiring_model"])
    design["mismatch"] = mismatch.load_calibration(targets["mismatch_calibration"])
    return design


def spec_rows(limits_path):
    # Collect the limits of the rows the sizing designs against
    data = load_limits(limits_path)
    found = {}
    for row in data.get("spec", []):
        name = row.get("name")
        if name in ROWS and ROWS[name] in row:
            found[name] = float(row[ROWS[name]])
    missing = [name for name in ROWS if name not in found]
    if missing:
        raise KitError(f"specification {limits_path} has no limit for the rows {missing}")
    return found


def choose_law(design, share=None):
    # Take k by the span rule of the plan, then check the unit cells use the same law
    bits = design["lsb_bits"]
    k = law.choose_k(bits, design["array_conductance_share"] if share is None else share)
    fingers = tuple(law.finger_counts(k, bits))
    if k != design["fixed_units"] or list(fingers) != design["finger_ratio"]:
        raise KitError(
            f"the span rule gives k = {k} with fingers {fingers}, but the design file sets "
            f"fixed_units = {design['fixed_units']} and finger_ratio = {design['finger_ratio']}"
        )
    if any(count % SLICE_FINGERS for count in fingers):
        raise KitError(f"finger counts {fingers} do not split into slices of {SLICE_FINGERS} fingers a side")
    return Law(bits=bits, k=k, fingers=fingers, codes=2 ** (bits + 1))


# Device states from the tables

def state(table, vgs, length, vds, vsb):
    values = table.at_vgs(vgs, length, vds, vsb)
    return Device(
        vgs=vgs, vds=vds, vsb=vsb,
        id_w=values["id"], gm_w=values["gm"], gds_w=values["gds"], vdsat=values["vdsat"], vth=values["vth"],
        cgg_w=values["cgg"], cgd_w=values["cgd"], cdg_w=values["cdg"], cdrain_w=values["cdd"] + values["cjd"],
    )


def solve_vgs(table, density, length, bias, what, low=0.2):
    # Bisect the gate voltage that carries a current density, with VDS and VSB set by bias(vgs)
    high = float(min(table.vgs[-1], table.vds[-1]))

    # Hold trial biases inside the table, since the bounds of the search can leave it
    def clipped(vgs):
        vds, vsb = bias(vgs)
        return (min(max(vds, float(table.vds[0])), float(table.vds[-1])),
                min(max(vsb, 0.0), float(table.vsb[-1])))

    current = lambda vgs: table.at_vgs(vgs, length, *clipped(vgs))["id"]
    if current(high) < density:
        raise KitError(f"{what} cannot carry {density * 1e6:.3f} uA/um at {table.corner} within the supply")
    for _ in range(50):
        middle = 0.5 * (low + high)
        if current(middle) < density:
            low = middle
        else:
            high = middle
    vgs = 0.5 * (low + high)
    return state(table, vgs, length, *bias(vgs))


def pair_state(table, density, length, vcm):
    # Hold VDS = VGS and VSB = vcm - VGS, which hold in both roles of a pair
    low = max(0.2, vcm - float(table.vsb[-1]) + 1e-6)
    return solve_vgs(table, density, length, lambda vgs: (vgs, max(vcm - vgs, 0.0)), "the array pair", low)


def off_state(table, on, length):
    # Sit an off device below threshold with its source floated up
    vsb = min(on.vsb + OFF_BELOW_THRESHOLD, float(table.vsb[-1]))
    vgs = max(on.vth - OFF_BELOW_THRESHOLD, 0.0)
    return state(table, vgs, length, max(on.vds - OFF_BELOW_THRESHOLD, float(table.vds[0])), vsb)


def corner_states(tables, corner, choice, design, switch):
    # Carry the nominal current densities to one corner, since every branch mirrors one reference
    targets = design["pga"]
    nominal = choice.nominal
    vcm = choice.vcm
    nfet, pfet, lvt = tables[NFET][corner.name], tables[PFET][corner.name], tables[PFET_LVT][corner.name]
    pair = pair_state(nfet, nominal["pair_density"], choice.length, vcm)
    tail = solve_vgs(nfet, nominal["tail_density"], choice.length, lambda vgs: (max(pair.vsb, 0.05), 0.0), "the tail")
    source_drop = max(corner.vdd - vcm, 0.05)
    load = solve_vgs(pfet, nominal["load_density"], choice.load_length, lambda vgs: (source_drop, 0.0), "the PMOS load")
    trim = solve_vgs(lvt, nominal["trim_density"], targets["trim_length_um"], lambda vgs: (source_drop, 0.0), "the trim")
    cmfb_load = solve_vgs(lvt, nominal["trim_density"], targets["trim_length_um"], lambda vgs: (vgs, 0.0), "the CMFB load")
    sense_drop = lambda vgs: (max(corner.vdd - cmfb_load.vgs - (vcm - vgs), 0.05), max(vcm - vgs, 0.0))
    low = max(0.2, vcm - float(nfet.vsb[-1]) + 1e-6)
    cmfb_pair = solve_vgs(nfet, nominal["cmfb_density"], targets["cmfb_length_um"], sense_drop, "the CMFB pair", low)
    return Corner(
        name=corner.name, vdd=corner.vdd, pair=pair, pair_off=off_state(nfet, pair, choice.length), tail=tail,
        load=load, load_off=off_state(pfet, load, choice.load_length), trim=trim, cmfb_pair=cmfb_pair,
        cmfb_load=cmfb_load, switch=switch[corner.name],
    )


# Code map

def array_counts(law_, code):
    # Units on in each array, and which array is the input
    u1, u2, msb = law.code_counts(code, law_.k, law_.bits)
    return u1, u2, 1 if msb else 2


# Small-signal model

@dataclass
class Nodes:
    """Half-circuit elements of one code at one corner."""

    gm_input: float
    gm_diode: float
    conductance: float
    c_output: float
    c_input_line: float
    c_input_bridge: float
    c_input_trans: float
    c_diode_line: float
    c_diode_bridge: float
    c_diode_trans: float
    c_diode_feed: float
    r_input: float
    r_diode: float
    conductance_finger: float = 0.0
    gm_loads: float = 0.0


def gate_line(targets, array):
    # Effective resistance of one array's gate line, in ohm
    return targets["gate_line_ohm"][array - 1]


def half_circuit(choice, state_, code, design, loop_factor=1.0):
    # Count the slices on and off in each array for this code
    law_ = choice.law
    targets = design["pga"]
    u1, u2, input_array = array_counts(law_, code)
    on = {1: u1 * law_.slices[0], 2: u2 * law_.slices[1]}
    total = {1: law_.units * law_.slices[0], 2: law_.units * law_.slices[1]}
    off = {array: total[array] - on[array] for array in (1, 2)}
    diode_array = 3 - input_array
    side = SLICE_FINGERS * choice.width
    pair, pair_off = state_.pair, state_.pair_off

    def gate_ground(array):
        return side * (on[array] * (pair.cgg_w - pair.cgd_w) + off[array] * (pair_off.cgg_w - pair_off.cgd_w))

    def gate_bridge(array):
        return side * (on[array] * pair.cgd_w + off[array] * pair_off.cgd_w)

    # Take the drain's gate coupling apart from the gate's drain coupling, since a
    # saturated channel's drain charge follows the gate (cdg near 4/15 of the oxide capacitance)
    def drain_trans(array):
        return side * (on[array] * pair.cdg_w + off[array] * pair_off.cdg_w)

    # Load currents and their widths on one output
    output_current = side * pair.id_w * (on[1] + on[2])
    slices_total = total[1] + total[2]
    load_width_on = choice.load_width * (on[1] + on[2])
    load_width_off = choice.load_width * (slices_total - on[1] - on[2])
    trim_current = choice.cmfb["trim_current"]
    trim_width = trim_current / choice.nominal["trim_density"]

    # Role switches at this corner
    switch = state_.switch
    width = choice.switch_width
    r_input = 1.0 / (switch["on_conductance"] * width[f"input{input_array}"]) + gate_line(targets, input_array)
    r_diode = loop_factor * (1.0 / (switch["on_conductance"] * width[f"diode{diode_array}"]) + gate_line(targets, diode_array))
    on_cap = switch["on_capacitance"]
    off_cap = switch["off_capacitance"]

    # Output node to ground
    drains = side * (sum(on.values()) * (pair.cdrain_w - pair.cgd_w) + sum(off.values()) * (pair_off.cdrain_w - pair_off.cgd_w))
    loads = load_width_on * state_.load.cdrain_w + load_width_off * state_.load_off.cdrain_w + trim_width * state_.trim.cdrain_w
    sense = choice.cmfb["pair_width"] * state_.cmfb_pair.cgg_w
    switches = on_cap * width[f"diode{diode_array}"] + off_cap * width[f"diode{input_array}"]
    c_output = 2 * design["load_pf"] * 1e-12 + drains + loads + sense + switches + choice.wiring["output_ff"] * 1e-15

    # Gate lines with the wiring of each array's own lines
    wiring = {array: choice.wiring["gate_ff"][array - 1] * 1e-15 for array in (1, 2)}
    c_input_line = (gate_ground(input_array) + on_cap * width[f"input{input_array}"] + off_cap * width[f"diode{input_array}"]
                    + wiring[input_array])
    c_diode_line = gate_ground(diode_array) + on_cap * width[f"diode{diode_array}"] + wiring[diode_array]
    finger = output_current * pair.gds_w / pair.id_w
    conductance = finger + output_current * targets["load_share"] * state_.load.gds_w / state_.load.id_w
    conductance += trim_current * state_.trim.gds_w / state_.trim.id_w
    return Nodes(
        gm_input=side * on[input_array] * pair.gm_w,
        gm_diode=side * on[diode_array] * pair.gm_w,
        conductance=conductance,
        c_output=c_output,
        c_input_line=c_input_line,
        c_input_bridge=gate_bridge(input_array),
        c_input_trans=drain_trans(input_array),
        c_diode_line=c_diode_line,
        c_diode_bridge=gate_bridge(diode_array),
        c_diode_trans=drain_trans(diode_array),
        c_diode_feed=off_cap * width[f"input{diode_array}"],
        r_input=r_input,
        r_diode=r_diode,
        conductance_finger=finger,
        gm_loads=load_width_on * state_.load.gm_w + trim_width * state_.trim.gm_w,
    )


def response(nodes, frequencies=FREQUENCIES):
    # Solve input line, output and diode line for a unit input at each frequency
    s = 2j * np.pi * np.asarray(frequencies)
    n = nodes
    g_in, g_d = 1.0 / n.r_input, 1.0 / n.r_diode
    matrix = np.zeros((len(s), 3, 3), dtype=complex)
    source = np.zeros((len(s), 3), dtype=complex)
    matrix[:, 0, 0] = g_in + s * (n.c_input_line + n.c_input_bridge)
    matrix[:, 0, 1] = -s * n.c_input_bridge
    matrix[:, 1, 0] = n.gm_input - s * n.c_input_trans
    matrix[:, 1, 1] = n.conductance + s * (n.c_output + n.c_input_bridge + n.c_diode_bridge) + g_d
    matrix[:, 1, 2] = n.gm_diode - s * n.c_diode_trans - g_d
    matrix[:, 2, 1] = -g_d - s * n.c_diode_bridge
    matrix[:, 2, 2] = g_d + s * (n.c_diode_line + n.c_diode_bridge + n.c_diode_feed)
    source[:, 0] = g_in
    source[:, 2] = s * n.c_diode_feed
    return -np.linalg.solve(matrix, source[..., None])[:, 1, 0]


def figures(nodes):
    # Gain at 1 MHz, -3 dB bandwidth and peaking of one code
    magnitude = np.abs(response(nodes))
    reference = np.abs(response(nodes, [GAIN_FREQUENCY]))[0]
    above = FREQUENCIES > GAIN_FREQUENCY
    below = np.flatnonzero(above & (magnitude < reference / math.sqrt(2)))
    bandwidth = crossing(magnitude, reference / math.sqrt(2), below[0]) if len(below) else math.inf
    peaking = max(20 * math.log10(np.max(magnitude[above]) / reference), 0.0)
    return 20 * math.log10(reference), bandwidth, peaking


def crossing(magnitude, level, index):
    # Interpolate the -3 dB point in log frequency between two grid points
    if index == 0:
        return float(FREQUENCIES[0])
    high, low = math.log(magnitude[index - 1]), math.log(magnitude[index])
    fraction = (high - math.log(level)) / (high - low)
    start, stop = math.log(FREQUENCIES[index - 1]), math.log(FREQUENCIES[index])
    return math.exp(start + fraction * (stop - start))


def input_capacitance(nodes, gain):
    # Input gate line with the Miller term of its gate-drain capacitance
    return nodes.c_input_line + nodes.c_input_bridge * (1 + gain)


def input_pole(nodes, gain):
    # Pole of the input switch and the input gate line with its Miller term
    return 1.0 / (2 * math.pi * nodes.r_input * input_capacitance(nodes, gain))


# Switch sizing

def switch_record(values, partner):
    # Combine the pfet with its nfet partner at the partner's width ratio
    return {
        "on_conductance": values["pfet_conductance"] + partner * values["nfet_conductance"],
        "on_capacitance": values["pfet_on_capacitance"] + partner * values["nfet_on_capacitance"],
        "off_capacitance": values["pfet_off_capacitance"] + partner * values["nfet_off_capacitance"],
    }


def partner_ratio(characterised, sizing_corner):
    # Add an equal nfet only where it raises the conductance per unit of capacitance at the sizing corner
    values = characterised[sizing_corner]
    alone = values["pfet_conductance"] / (values["pfet_on_capacitance"] + values["pfet_off_capacitance"])
    paired = switch_record(values, 1.0)
    together = paired["on_conductance"] / (paired["on_capacitance"] + paired["off_capacitance"])
    return 1.0 if together > alone else 0.0


def codes_of(law_, array, role):
    # Codes at which an array is the input or the diode load
    found = []
    for code in range(law_.codes):
        input_array = array_counts(law_, code)[2]
        if (role == "input") == (input_array == array):
            found.append(code)
    return found


def size_switches(choice, states, design):
    # Size input switches by their pole and diode switches by peaking, a few passes
    for _ in range(SWITCH_PASSES):
        for array in (1, 2):
            choice.switch_width[f"input{array}"] = input_switch_width(choice, states, design, array)
        for array in (1, 2):
            choice.switch_width[f"diode{array}"] = diode_switch_width(choice, states, design, array)


def input_switch_width(choice, states, design, array):
    targets = design["pga"]
    needed = 0.0
    for state_ in states.values():
        for code in codes_of(choice.law, array, "input"):
            nodes = half_circuit(choice, state_, code, design)
            gain, bandwidth, _ = figures(nodes)
            gain = 10 ** (gain / 20)
            capacitance = input_capacitance(nodes, gain)
            # Cap the code's bandwidth at the target, since no row bounds the bandwidth of lower codes
            bandwidth = min(bandwidth, targets["bandwidth_target_mhz"] * 1e6)
            allowed = 1.0 / (2 * math.pi * targets["input_pole_factor"] * bandwidth * capacitance)
            line = gate_line(targets, array)
            switch_part = allowed - line
            if switch_part <= 0:
                raise KitError(
                    f"binding constraint: gate line resistance; {line:g} ohm alone puts the input "
                    f"pole of array {array} below {targets['input_pole_factor']} times {bandwidth / 1e6:.1f} MHz at code {code}, {state_.name}"
                )
            needed = max(needed, 1.0 / (state_.switch["on_conductance"] * switch_part))
    return snap_width(needed)


def bare(choice):
    # The same choice without wiring, as the schematic is simulated
    return replace(choice, wiring={**choice.wiring, "output_ff": 0.0, "gate_ff": [0.0, 0.0]})


def worst_peaking(choice, states, design, array):
    # Hold the peaking with the modelled wiring and without it, since the wiring damps the diode loop,
    # and with the loop resistance raised by the design's factor for the routes that no model holds
    factor = design["pga"]["loop_resistance_factor"]
    worst = 0.0
    for variant in (choice, bare(choice)):
        for state_ in states.values():
            for code in codes_of(choice.law, array, "diode"):
                worst = max(worst, figures(half_circuit(variant, state_, code, design, factor))[2])
    return worst


def diode_switch_width(choice, states, design, array):
    # Bisect the least width whose peaking stays within the budget
    budget = design["pga"]["peaking_budget_db"]
    key = f"diode{array}"

    def peaking(width):
        choice.switch_width[key] = width
        return worst_peaking(choice, states, design, array)

    if peaking(SWITCH_MAX) > budget:
        raise KitError(
            f"binding constraint: peaking; the array {array} diode switch keeps more than {budget} dB "
            f"even at {SWITCH_MAX:g} um with the {gate_line(design['pga'], array):g} ohm gate line"
        )
    low, high = SWITCH_STEP, SWITCH_MAX
    if peaking(low) <= budget:
        choice.switch_width[key] = low
        return low
    while high - low > SWITCH_STEP:
        middle = snap_width(0.5 * (low + high))
        if peaking(middle) <= budget:
            high = middle
        else:
            low = middle
    choice.switch_width[key] = high
    return high


def snap_width(value):
    return max(SWITCH_STEP, math.ceil(value / SWITCH_STEP) * SWITCH_STEP)


# Common-mode loop

def phase_margin(choice, state_, nodes, design):
    # Two-pole model: the output node and the CMFB load gate
    cmfb = choice.cmfb
    gm_sense = state_.cmfb_pair.gm_w * cmfb["pair_width"]
    ratio = cmfb["trim_width"] / cmfb["diode_width"]
    c_common = nodes.c_output - 2 * design["load_pf"] * 1e-12 + nodes.c_diode_line + nodes.c_diode_bridge + nodes.c_input_bridge
    unity = ratio * gm_sense / c_common
    load = state_.cmfb_load
    c_gate = load.cgg_w * (cmfb["diode_width"] + 2 * cmfb["trim_width"]) + load.cdrain_w * cmfb["diode_width"]
    c_gate += 2 * state_.cmfb_pair.cdrain_w * cmfb["pair_width"]
    second = load.gm_w * cmfb["diode_width"] / c_gate
    return 90.0 - math.degrees(math.atan(unity / second)), unity / (2 * math.pi), second / (2 * math.pi)


def overshoot_pct(margin):
    # Invert the phase margin of a two-pole loop to its damping, then its step overshoot
    def margin_of(damping):
        root = math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)
        return math.degrees(math.atan(2 * damping / root))

    if margin <= 0:
        return 100.0
    low, high = 1e-4, 2.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if margin_of(middle) < margin:
            low = middle
        else:
            high = middle
    damping = 0.5 * (low + high)
    if damping >= 1:
        return 0.0
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


# Currents

def side_current(choice, code, state_=None):
    # Current of one output side at a code, at the nominal density
    law_ = choice.law
    u1, u2, _ = array_counts(law_, code)
    slices = u1 * law_.slices[0] + u2 * law_.slices[1]
    return slices * SLICE_FINGERS * choice.width * choice.nominal["pair_density"]


def supply_current(choice, code, design):
    cmfb = choice.cmfb
    reference = design["pga"]["ibias_ua"] * 1e-6
    return 2 * side_current(choice, code) + 2 * cmfb["tail_current"] + pga_cells.bias_branch(choice, design) + reference


def size_cmfb(choice, states, design):
    # Centre the trim on the codes' needs, then take the CMFB current the phase margin asks for
    targets = design["pga"]
    currents = [side_current(choice, code) for code in range(choice.law.codes)]
    share = 1.0 - targets["load_share"]
    low, high = share * min(currents), share * max(currents)
    trim_current = 0.5 * (low + high)
    swing = (high - low) / (high + low)
    if swing > targets["trim_range"]:
        raise KitError(
            f"binding constraint: trim range; the trim must move {swing:.2f} of its current across the codes "
            f"against {targets['trim_range']}"
        )
    nominal = choice.nominal
    trim_width = trim_current / nominal["trim_density"]

    # Raise the CMFB current until the margin holds at every code and corner
    for ratio in (1.0, 0.75, 0.5, 0.35, 0.25, 0.2, 0.15, 0.1):
        tail_current = trim_current / ratio
        choice.cmfb = {
            "trim_current": trim_current,
            "trim_width": trim_width,
            "tail_current": tail_current,
            "diode_width": tail_current / nominal["trim_density"],
            "pair_width": 0.5 * tail_current / nominal["cmfb_density"],
            "tail_width": tail_current / nominal["tail_density"],
            "swing": swing,
        }
        worst = min(phase_margin(choice, state_, half_circuit(choice, state_, code, design), design)[0]
                    for state_ in states.values() for code in range(choice.law.codes))
        if worst >= targets["phase_margin_deg"]:
            return choice.cmfb
    raise KitError(
        f"binding constraint: common-mode phase margin; {worst:.1f} degrees at a CMFB current of ten times the trim "
        f"against {targets['phase_margin_deg']} degrees"
    )


# Headroom

def headroom(tables, corner, choice, design, vcm):
    # Bounds on vcm at one corner from the pair, the tails and the PMOS loads
    margin = design["pga"]["device_margin_mv"] * 1e-3
    states = corner_states(tables, corner, replace(choice, vcm=vcm), design, {corner.name: None})
    pair, tail = states.pair, states.tail
    low = max(pair.vgs + tail.vdsat + margin, states.cmfb_pair.vgs + tail.vdsat + margin)
    main_high = corner.vdd - max(states.load.vdsat, states.trim.vdsat) - margin

    # Bound vcm from above by the CMFB branch too, since its sense pairs sit under the lvt diode loads (R14)
    sense = states.cmfb_pair
    cmfb_high = corner.vdd - states.cmfb_load.vgs + sense.vgs - sense.vdsat - margin
    high = min(main_high, cmfb_high)
    return {
        "corner": corner.name,
        "vcm": vcm,
        "pair_vgs": pair.vgs,
        "source": vcm - pair.vgs,
        "tail_vdsat": tail.vdsat,
        "tail_margin": vcm - pair.vgs - tail.vdsat,
        "load_vdsat": states.load.vdsat,
        "load_margin": corner.vdd - vcm - states.load.vdsat,
        "cmfb_tail_margin": vcm - states.cmfb_pair.vgs - tail.vdsat,
        "cmfb_pair_margin": states.cmfb_pair.vds - states.cmfb_pair.vdsat,
        "low": low,
        "high": high,
        "main_high": main_high,
        "cmfb_high": cmfb_high,
        "window": high - low,
    }


def narrowest_window(rows):
    return min(rows, key=lambda row: row["window"])


def choose_vcm(tables, corners, choice, design):
    # Centre vcm in the window of the headroom corner, repeating since the pair's body effect follows vcm
    name = design["pga"]["headroom_corner"]
    corner = next((item for item in corners if item.name == name), None)
    if corner is None:
        raise KitError(f"headroom corner {name} is not a corner of the specification")
    vcm = choice.vcm
    for _ in range(6):
        row = headroom(tables, corner, choice, design, vcm)
        centre = 0.5 * (row["low"] + row["high"])
        if abs(centre - vcm) < 1e-4:
            break
        vcm = centre
    vcm = round(vcm, 3)
    rows = [headroom(tables, item, choice, design, vcm) for item in corners]
    check_windows(rows, vcm, design)
    return vcm, rows, name


def check_windows(rows, vcm, design):
    # Hold every corner's window above the least, with vcm inside it
    need = design["pga"]["window_min_mv"] * 1e-3
    narrowest = narrowest_window(rows)
    if narrowest["window"] < need:
        raise KitError(
            f"binding constraint: headroom at {narrowest['corner']}; the vcm window is "
            f"{narrowest['window'] * 1e3:.0f} mV against {need * 1e3:.0f} mV"
        )
    for row in rows:
        if not row["low"] <= vcm <= row["high"]:
            raise KitError(
                f"binding constraint: headroom at {row['corner']}; vcm = {vcm:.3f} V lies outside its window of "
                f"{row['low']:.3f} to {row['high']:.3f} V"
            )


# Nominal densities

def nominal_densities(tables, nominal, choice, design):
    # Current per um of each kind of device at the nominal corner
    targets = design["pga"]
    pair_density = choice.nominal["pair_density"]
    pfet = tables[PFET][nominal]
    vdd = choice.nominal_vdd
    load = pfet.lookup(targets["load_gm_id"], choice.load_length, vds=max(vdd - choice.vcm, 0.05))
    trim = tables[PFET_LVT][nominal].lookup(targets["load_gm_id"], targets["trim_length_um"], vds=max(vdd - choice.vcm, 0.05))
    sense = tables[NFET][nominal].lookup(targets["cmfb_gm_id"], targets["cmfb_length_um"], vds=0.6, vsb=0.4)
    return {
        "pair_density": pair_density,
        "tail_density": choice.nominal["tail_density"],
        "load_density": load.id_w,
        "trim_density": trim.id_w,
        "cmfb_density": sense.id_w,
    }


# Prediction

def predict(tables, corners, choice, design, characterised, partner):
    # Corner states, switch sizing, CMFB and every predicted figure
    states = {}
    for corner in corners:
        record = {corner.name: switch_record(characterised[corner.name], partner)}
        states[corner.name] = corner_states(tables, corner, choice, design, record)
    choice.cmfb = provisional_cmfb(choice)
    for key in ("input1", "input2", "diode1", "diode2"):
        choice.switch_width.setdefault(key, START_WIDTH)
    size_switches(choice, states, design)
    size_cmfb(choice, states, design)
    size_switches(choice, states, design)
    size_cmfb(choice, states, design)
    return states, evaluate(choice, states, design)


def provisional_cmfb(choice):
    # Start the switch sizing from a CMFB that carries the trim at a unit ratio
    trim_current = 0.1 * side_current(choice, choice.law.codes - 1)
    return {
        "trim_current": trim_current,
        "trim_width": trim_current / choice.nominal["trim_density"],
        "tail_current": trim_current,
        "diode_width": trim_current / choice.nominal["trim_density"],
        "pair_width": 0.5 * trim_current / choice.nominal["cmfb_density"],
        "tail_width": trim_current / choice.nominal["tail_density"],
        "swing": 0.0,
    }


def evaluate(choice, states, design):
    # Figures at every corner
    law_ = choice.law
    top = law_.codes - 1
    result = {}
    for name, state_ in states.items():
        gains, bandwidths, peakings, margins, poles = [], [], [], [], []
        for code in range(law_.codes):
            nodes = half_circuit(choice, state_, code, design)
            gain, bandwidth, peaking = figures(nodes)
            gains.append(gain)
            bandwidths.append(bandwidth)
            peakings.append(peaking)
            margins.append(phase_margin(choice, state_, nodes, design))
            poles.append(input_pole(nodes, 10 ** (gain / 20)))
        summary = law.summary(gains)
        top_nodes = half_circuit(choice, state_, top, design)
        worst_margin = least_margin(margins)
        result[name] = {
            "gain_db": gains,
            "bandwidth_mhz": [value / 1e6 for value in bandwidths],
            "peaking_db": peakings,
            "input_pole_mhz": [value / 1e6 for value in poles],
            "span_db": summary["span_db"],
            "gain_error_db": summary["gain_error_db"],
            "monotonic": summary["monotonic"],
            "bw_top_mhz": bandwidths[top] / 1e6,
            "peaking_max_db": max(peakings),
            "supply_ma": max(supply_current(choice, code, design) for code in range(law_.codes)) * 1e3,
            "conductance_share": top_nodes.conductance / (top_nodes.gm_diode / law_.k),
            "c_output_pf": top_nodes.c_output * 1e12,
            "c_input_line_pf": top_nodes.c_input_line * 1e12,
            "c_input_miller_pf": input_capacitance(top_nodes, 10 ** (gains[top] / 20)) * 1e12,
            "c_diode_line_pf": top_nodes.c_diode_line * 1e12,
            "gm_top_us": top_nodes.gm_diode * 1e6,
            "phase_margin_deg": {code: margins[code][0] for code in cm_codes(law_)},
            "phase_margin_min_deg": worst_margin[0],
            "cm_unity_mhz": worst_margin[1] / 1e6,
            "cm_second_pole_mhz": worst_margin[2] / 1e6,
            "overshoot_pct": overshoot_pct(worst_margin[0]),
        }
    return result


def least_margin(margins):
    # Pick the code with the least phase margin, with its unity-gain and second-pole frequencies
    return min(margins, key=lambda item: item[0])


def cm_codes(law_):
    # Codes at the ends of both halves, where the common-mode loop is judged
    half = 2 ** law_.bits
    return [0, half - 1, half, law_.codes - 1]


def shortfalls(prediction, design):
    # Name each target a prediction misses
    targets = design["pga"]
    rows = design["rows"]
    missed = []
    for name, figures_ in prediction.items():
        if figures_["gain_error_db"] > targets["gain_error_budget_db"]:
            missed.append(f"gain error {figures_['gain_error_db']:.3f} dB at {name} against {targets['gain_error_budget_db']} dB")
        if figures_["span_db"] < rows["span"]:
            missed.append(f"span {figures_['span_db']:.2f} dB at {name} against {rows['span']} dB")
        if figures_["monotonic"] < len(figures_["gain_db"]):
            missed.append(f"{figures_['monotonic']} rising codes at {name}")
    return missed


def bandwidth_short(prediction, design):
    target = design["pga"]["bandwidth_target_mhz"]
    return [name for name, figures_ in prediction.items() if figures_["bw_top_mhz"] < target]


def supply_budget(design):
    return design["rows"]["supply_current"] * design["pga"]["supply_margin"]


# Search

def base_choice(design, tables, nominal, nominal_vdd, length, law_=None):
    """Array finger of one length: the least gate area per gm that the tables and the kit can draw."""
    law_ = law_ or choose_law(design)
    nfet = tables[NFET]
    candidates = size.screened_candidates(nfet, nominal, design, [length])
    narrow = []
    for _, _, gm_id, points, _ in sorted(candidates, key=lambda item: (item[0], item[2])):
        width = size.finger_width(design, points[nominal])
        if width < drawable_width():
            narrow.append(width)
            continue
        unit_fingers = law_.fingers[1]
        unit_side = width * unit_fingers * points[nominal].id_per_um
        tail_gm_id, tail_width, _ = size.choose_tail(nfet, nominal, points, length, 2 * unit_side, unit_fingers)
        return Choice(
            law=law_, length=length, gm_id=gm_id, width=width, tail_gm_id=tail_gm_id, tail_width=tail_width,
            scale=1.0, vcm=design["vcm"], load_length=design["pga"]["load_lengths_um"][0], load_width=0.0,
            nominal_vdd=nominal_vdd,
            nominal={"pair_density": points[nominal].id_per_um, "tail_density": 2 * unit_side / unit_fingers / tail_width},
        )
    raise KitError(
        f"finger of L = {length:g} um is {max(narrow):.2f} um wide at best, narrower than the "
        f"{drawable_width():g} um of the gm/ID tables" if narrow else f"no gm/ID at L = {length:g} um passes the screens"
    )


def drawable_width():
    # Hold a finger at the tables' width and the kit's least width, since the tables are swept at one width
    return max(TABLE_WIDTH, size.MIN_WIDTH)


def wiring_of(choice, design):
    """Wiring of the outputs and gate lines from the model, for the matrices of the plan at this finger."""
    from pennant import wiring
    matrices = design["pga"]["wiring_matrices"]
    law_ = choice.law
    outline = wiring.slice_size(choice.width, choice.length, choice.tail_width, choice.length, wiring.row_tracks(matrices))
    geometry = wiring.matrix_geometry(outline, (choice.length, choice.length), slices=law_.units_slices,
                                      group_slices=wiring.group_slices(law_.k, law_.bits, law_.slices), matrices=matrices)
    half = wiring.half_circuit(wiring.predict(design["wiring"], geometry))
    area = sum(matrix.columns * matrix.rows for matrix in geometry.matrices) * geometry.pitch_x_um * geometry.pitch_y_um
    found = {
        "output_ff": half["output_ff"],
        "gate_ff": list(half["gate_ff"]),
        "slice_um": list(outline),
        "matrix_area_um2": area,
        "matrices": matrices,
    }

    # Add the load matrix and the CMFB to the outputs only where pennant size pga --loads-wiring asks for them
    if design.get("loads_wiring") is not None:
        from pennant import wiring_loads
        found["arrays_output_ff"] = found["output_ff"]
        found["loads_output_ff"] = wiring_loads.choice_wiring(design["loads_wiring"], choice)
        found["output_ff"] += found["loads_output_ff"]
    return found


def settle(tables, corners, choice, design):
    # Alternate the vcm choice and the densities until both hold
    nominal = corners[0].name
    rows, sizing_corner = None, None
    for _ in range(3):
        choice.nominal.update(nominal_densities(tables, nominal, choice, design))
        choice.vcm, rows, sizing_corner = choose_vcm(tables, corners, choice, design)
    choice.nominal.update(nominal_densities(tables, nominal, choice, design))
    slice_side = SLICE_FINGERS * choice.width * choice.nominal["pair_density"]
    choice.load_width = design["pga"]["load_share"] * slice_side / choice.nominal["load_density"]
    return rows, sizing_corner


def scaled(choice, base, factor):
    # Widen the array finger and the tail together, which keeps every density
    return replace(choice, scale=factor, width=round(base.width * factor, 3),
                   tail_width=round(base.tail_width * factor, 3), nominal=dict(choice.nominal),
                   switch_width=dict(choice.switch_width), cmfb=dict(choice.cmfb))


def bandwidth_bound(design, law_):
    """Code-31 bandwidth that all of the supply budget could reach into the load alone, in Hz."""
    budget = supply_budget(design) * 1e-3
    units = law_.units * law_.beta + law_.k
    unit_current = budget / (2 * units)
    gm_id = max(size.PAIR_GM_ID)
    return law_.k * gm_id * unit_current / (2 * math.pi * 2 * design["load_pf"] * 1e-12)


def screen(design):
    # Stop before any table is read when the supply budget cannot reach the bandwidth
    law_ = choose_law(design)
    bound = bandwidth_bound(design, law_) / 1e6
    target = design["pga"]["bandwidth_target_mhz"]
    if bound < target:
        raise KitError(
            f"binding constraint: code-31 bandwidth; {supply_budget(design):.3f} mA at gm/ID {max(size.PAIR_GM_ID):g} "
            f"reaches at most {bound:.1f} MHz into the load alone, against {target:g} MHz"
        )
    return law_


def ceiling(tables, corners, choice, design):
    # Spend the whole supply budget on the arrays and load the outputs with the slices alone
    law_ = choice.law
    top = law_.codes - 1
    scale = supply_budget(design) * 1e-3 / (2 * side_current(choice, top))
    target = design["pga"]["bandwidth_target_mhz"]
    for corner in corners:
        nfet = tables[NFET][corner.name]
        pair = pair_state(nfet, choice.nominal["pair_density"], choice.length, choice.vcm)
        off = off_state(nfet, pair, choice.length)
        side = SLICE_FINGERS * choice.width * scale
        u1, u2, _ = array_counts(law_, top)
        slices = law_.units * (law_.slices[0] + law_.slices[1])
        diode_on = u2 * law_.slices[1]
        diode_off = law_.units * law_.slices[1] - diode_on
        capacitance = 2 * design["load_pf"] * 1e-12 + side * (slices * pair.cdrain_w + diode_on * pair.cgg_w + diode_off * off.cgg_w)
        bound = side * diode_on * pair.gm_w / (2 * math.pi * capacitance) / 1e6
        if bound < target:
            raise KitError(
                f"binding constraint: code-31 bandwidth; with the whole {supply_budget(design):.3f} mA budget in the arrays "
                f"and only the slices and the load on the outputs, it reaches {bound:.1f} MHz at {corner.name}, against {target:g} MHz"
            )


def best_load(candidates):
    # Take the load length with the largest least margin
    return max(candidates, key=lambda item: item[0])[1]


def choose_load(tables, corners, base, design, switches, log):
    # Try each PMOS load length at the base current, and keep the one with the largest least margin
    candidates, rejections = [], []
    for length in design["pga"]["load_lengths_um"]:
        choice = replace(base, load_length=float(length), nominal=dict(base.nominal))
        try:
            rows, sizing_corner = settle(tables, corners, choice, design)
            choice.wiring = wiring_of(choice, design)
            partner = partner_ratio(switches.at(choice.vcm), sizing_corner)
            _, prediction = predict(tables, corners, choice, design, switches.at(choice.vcm), partner)
        except KitError as error:
            log(f"size pga: L = {base.length:g} um, load L = {length} um rejected: {error}")
            rejections.append(error)
            continue
        missed = shortfalls(prediction, design)
        worst = min(figures_["bw_top_mhz"] for figures_ in prediction.values())
        binding, margin = pga_length.load_margin(choice, prediction, design)
        log(f"size pga: L = {base.length:g} um, load L = {length} um, vcm = {choice.vcm} V, code-31 bandwidth at least "
            f"{worst:.1f} MHz, least margin {margin:.3f} on {binding}" + (f", misses {'; '.join(missed)}" if missed else ""))
        if not missed:
            candidates.append((margin, choice))
    if not candidates and len(rejections) == len(design["pga"]["load_lengths_um"]):
        raise KitError(f"{rejections[0]} (at every PMOS load length)")
    if not candidates:
        raise KitError("binding constraint: gain error; no PMOS load length keeps the predicted gain error within "
                       f"{design['pga']['gain_error_budget_db']} dB at every corner")
    return best_load(candidates)


def trial_at(tables, corners, choice, base, design, switches, factor):
    # Size every part at one unit current and predict its figures
    trial = scaled(choice, base, factor)
    rows, sizing_corner = settle(tables, corners, trial, design)
    trial.wiring = wiring_of(trial, design)
    characterised = switches.at(trial.vcm)
    partner = partner_ratio(characterised, sizing_corner)
    states, prediction = predict(tables, corners, trial, design, characterised, partner)
    return {
        "choice": trial,
        "states": states,
        "prediction": prediction,
        "headroom": rows,
        "sizing_corner": sizing_corner,
        "switch_characterisation": characterised,
        "partner": partner,
        "factor": factor,
        "bandwidth": min(figures_["bw_top_mhz"] for figures_ in prediction.values()),
        "supply": max(figures_["supply_ma"] for figures_ in prediction.values()),
        "missed": shortfalls(prediction, design),
    }


def next_factor(points, target, step):
    # Fit 1/BW = p/f + q through the last two trials, since gm grows with the current and only part of the load does
    (f0, b0), (f1, b1) = points[-2:]
    x0, x1, y0, y1 = 1 / f0, 1 / f1, 1 / b0, 1 / b1
    if abs(x1 - x0) < 1e-12:
        return f1 + step
    slope = (y1 - y0) / (x1 - x0)
    offset = y1 - slope * x1
    if 1 / target - offset <= 0 or slope <= 0:
        return None
    return math.ceil(slope / (1 / target - offset) / step - 1e-9) * step


def raise_current(tables, corners, choice, base, design, switches, log):
    """Least unit current on the step grid whose code-31 bandwidth reaches the target at every corner."""
    targets = design["pga"]
    target = targets["bandwidth_target_mhz"]
    budget = supply_budget(design)
    step = targets["scale_step"]

    # Hold the finger at the tables' width, which bounds the factor from below
    least = max(MIN_SCALE, math.ceil(drawable_width() / base.width / step - 1e-9) * step)

    def trial(factor):
        result = trial_at(tables, corners, choice, base, design, switches, round(factor, 4))
        log(f"size pga: L = {base.length:g} um, unit current x {result['factor']:.2f}: code-31 bandwidth at least "
            f"{result['bandwidth']:.1f} MHz, supply {result['supply']:.3f} mA")
        return result

    # Bracket the target from two trials, then walk the grid
    first = trial(max(1.0, least))
    guess = round(min(max(round(first["factor"] * target / first["bandwidth"] / step) * step, least), MAX_SCALE), 4)
    tried = {first["factor"]: first}
    if guess not in tried:
        tried[guess] = trial(guess)
    points = [(key, tried[key]["bandwidth"]) for key in sorted(tried)]
    if len(points) == 2:
        estimate = next_factor(points, target, step)
        if estimate is not None:
            estimate = min(max(estimate, least), MAX_SCALE)
            if round(estimate, 4) not in tried:
                tried[round(estimate, 4)] = trial(estimate)
    for _ in range(SCALE_TRIALS):
        meeting = sorted(key for key, result in tried.items() if result["bandwidth"] >= target)
        if meeting and (round(meeting[0] - step, 4) in tried or meeting[0] - step < least - 1e-9):
            break
        factor = meeting[0] - step if meeting else max(tried) + step
        if factor > MAX_SCALE or (not meeting and tried[max(tried)]["supply"] > budget):
            break
        tried[round(factor, 4)] = trial(factor)
    meeting = sorted(key for key, result in tried.items() if result["bandwidth"] >= target)
    if meeting:
        result = tried[meeting[0]]
        result["reached"] = True
    else:
        within = [key for key, result in tried.items() if result["supply"] <= budget] or [min(tried)]
        result = tried[max(within)]
        result["reached"] = False
    result["over_budget"] = result["supply"] > budget
    return result


def size_length(design, tables, corners, switches, length, log=print, law_=None):
    """Whole-block sizing at one array finger length."""
    nominal = corners[0]
    base = base_choice(design, tables, nominal.name, nominal.vdd, length, law_)
    log(f"size pga: L = {length:g} um, k = {base.law.k}, gm/ID = {base.gm_id}, w = {base.width} um")
    first = replace(base, nominal=dict(base.nominal))
    settle(tables, corners, first, design)
    ceiling(tables, corners, first, design)
    choice = choose_load(tables, corners, base, design, switches, log)
    result = raise_current(tables, corners, choice, base, design, switches, log)
    if result["choice"].width < drawable_width():
        raise KitError(f"finger of L = {length:g} um is {result['choice'].width:.2f} um wide at its current, narrower "
                       f"than the {drawable_width():g} um of the gm/ID tables")
    return result


class Switches:
    """Role switch characterisation, run again where vcm moves by more than 10 mV."""

    def __init__(self, characterise_switches, drop):
        self.characterise_switches = characterise_switches
        self.drop = drop
        self.done = {}

    def at(self, vcm):
        for known, values in self.done.items():
            if abs(known - vcm) <= 0.01:
                return values
        values = self.characterise_switches(fixed_node(vcm - self.drop))
        self.done[vcm] = values
        return values


def fixed_node(value):
    return lambda corner: value


def size_pga(design, tables, corners, characterise_switches, log=print, jobs=1):
    screen(design)
    from pennant import pga_length
    return pga_length.study(design, tables, corners, characterise_switches, log, jobs)


# Report

def switch_table(result, design):
    # On-resistance and capacitance of each role switch at every corner
    choice = result["choice"]
    partner = result["partner"]
    lines = [
        f"Role switches: pfet_01v8_lvt, L = 0.35 um, node at vcm - {design['pga']['switch_node_drop_v']} V"
        + (f", with an nfet_01v8_lvt partner of {partner:g} times the width" if partner else
           ", no nfet_01v8_lvt partner since it adds capacitance without conductance at the sizing corner"),
        "",
        f"{'corner':8} {'pfet kOhm um':>13} {'nfet kOhm um':>13} " + " ".join(f"{key + ' ohm':>12}" for key in sorted(choice.switch_width)),
    ]
    widths = " ".join(f"{key + ' um':>12}" for key in sorted(choice.switch_width))
    for name, values in result["switch_characterisation"].items():
        conductance = switch_record(values, partner)["on_conductance"]
        nfet = values["nfet_conductance"]
        nfet_text = f"{1e-3 / nfet:13.1f}" if nfet > 1e-9 else f"{'off':>13}"
        resistances = " ".join(f"{1.0 / (conductance * choice.switch_width[key]):12.1f}" for key in sorted(choice.switch_width))
        lines.append(f"{name:8} {1e-3 / values['pfet_conductance']:13.2f} {nfet_text} {resistances}")
    lines.append(f"{'width':8} {'':13} {'':13} " + " ".join(f"{choice.switch_width[key]:12.0f}" for key in sorted(choice.switch_width)))
    first, second = design["pga"]["gate_line_ohm"]
    lines.append(f"The gate lines of array 1 and array 2 add {first:g} and {second:g} ohm of routing to their switches in the model.")
    return lines


def headroom_table(result):
    lines = [f"{'corner':8} {'vcm':>6} {'pair VGS':>8} {'source':>7} {'tail':>6} {'load':>6} {'CMFB tail':>9} {'CMFB pair':>9} "
             f"{'low':>6} {'high':>6} {'CMFB high':>9} {'window':>7}",
             f"{'':8} {'V':>6} {'V':>8} {'V':>7} {'mV':>6} {'mV':>6} {'mV':>9} {'mV':>9} {'V':>6} {'V':>6} {'V':>9} {'mV':>7}"]
    for row in result["headroom"]:
        lines.append(
            f"{row['corner']:8} {row['vcm']:6.3f} {row['pair_vgs']:8.3f} {row['source']:7.3f} {row['tail_margin'] * 1e3:6.0f} "
            f"{row['load_margin'] * 1e3:6.0f} {row['cmfb_tail_margin'] * 1e3:9.0f} {row['cmfb_pair_margin'] * 1e3:9.0f} "
            f"{row['low']:6.3f} {row['main_high']:6.3f} {row['cmfb_high']:9.3f} {row['window'] * 1e3:7.0f}"
        )
    lines.append("high is the main path's upper bound on vcm and CMFB high the one of the CMFB branch; the window takes the lower.")
    return lines


def report_text(result, design):
    choice = result["choice"]
    law_ = choice.law
    prediction = result["prediction"]
    targets = design["pga"]
    ideal = law.summary(law.gains_db(law_.k, law_.beta, law_.bits))
    lines = [
        "PGA sizing report, written by pennant size pga",
        "",
        "Gain law",
        f"  k = {law_.k}, beta = {law_.fingers[0]}/{law_.fingers[1]} ({law_.slices[0]} and {law_.slices[1]} slices a unit), "
        f"{law_.bits} LSBs, {law_.codes} codes",
        f"  ideal law: span {ideal['span_db']:.2f} dB, gain error {ideal['gain_error_db']:.3f} dB, halves "
        f"{ideal['lower_span_db']:.2f} and {ideal['upper_span_db']:.2f} dB, steps {ideal['smallest_step_db']:.3f} to "
        f"{ideal['largest_step_db']:.3f} dB (mean {ideal['mean_step_db']:.3f} dB)",
        f"  reference: 21 dB a half and a 1.31 dB step, compared and never gated",
        f"  k rule run again at the chosen finger's conductance of {result['chosen']['finger_share']:.3f} array 2 unit gm "
        f"({result['chosen']['finger_share_corner']}, NMOS arrays alone): k = {result['chosen']['k_rule']}; the rule "
        f"keeps k = {law_.k} up to a share of {pga_length.flip_share(law_.bits, law_.k):.3f}",
        "",
        "Finger length study",
        "  Each length is sized whole, with the wiring model for "
        + ("the two matrices" if choice.wiring["matrices"] == 2 else "one matrix")
        + " of the plan, and the length with the largest least margin is taken.",
        *("  " + line for line in pga_length.table_lines(result["study"], result["chosen"])),
        "  error is the predicted gain error at the worst corner, mism the one at tt with the mismatch spread, step the",
        "  least step at tt and spread its mismatch spread, both scaled from the calibration run by Pelgrom. BW31 is the",
        "  least code-31 bandwidth over the corners, noise the thermal input noise at ss_hot, matrix the area of the",
        "  matrices without collectors, share the NMOS finger conductance at code 31 in array 2 unit gm at its worst",
        "  corner and k the gain law's k at that share. margin is the least relative margin of the gain error (corners",
        f"  and mismatch), the monotonic codes over mismatch and the bandwidth, against the rows; margins within {pga_length.TIE}",
        "  of the best are a tie, which the lower supply current breaks.",
        f"  chosen: L = {result['chosen']['length_um']:g} um, binding row {result['chosen']['binding']} "
        f"(margin {result['chosen']['least_margin']:.3f})",
        "",
        "Choice",
        f"  array finger: L = {choice.length} um, w = {choice.width} um, gm/ID = {choice.gm_id} at tt, two fingers a side in a slice",
        f"  tail: L = {choice.length} um, w = {choice.tail_width} um, gm/ID = {choice.tail_gm_id} at tt, two fingers a slice",
        f"  unit current: {choice.scale:.2f} times the unit cells', {side_current(choice, 0) / (law_.units * law_.slices[0] + law_.k * law_.slices[1]) * 1e6:.3f} uA a slice side",
        f"  PMOS load units: pfet_01v8, L = {choice.load_length} um, {choice.load_width:.3f} um a slice side, "
        f"{targets['load_share']:.0%} of the array current",
        f"  vcm = {choice.vcm:.3f} V, centred in the window at {result['sizing_corner']} and inside the window of every corner",
        f"  CMFB: {choice.cmfb['tail_current'] * 1e6:.1f} uA a pair, trim {choice.cmfb['trim_current'] * 1e6:.1f} uA a side, "
        f"trim to CMFB load ratio {choice.cmfb['trim_width'] / choice.cmfb['diode_width']:.2f}, "
        f"the trim moves {choice.cmfb['swing']:.0%} of the CMFB current between codes",
        f"  wiring model: {choice.wiring['output_ff']:.0f} fF on each output"
        + (f" ({choice.wiring['arrays_output_ff']:.0f} fF in the arrays, {choice.wiring['loads_output_ff']:.0f} fF in the "
           "load matrix and the CMFB)" if "loads_output_ff" in choice.wiring else "")
        + f", {choice.wiring['gate_ff'][0]:.0f} and {choice.wiring['gate_ff'][1]:.0f} fF on the array 1 and array 2 gate "
        f"lines, slice {choice.wiring['slice_um'][0]:.2f} x {choice.wiring['slice_um'][1]:.2f} um",
        "",
        "Predicted figures",
        f"{'corner':8} {'span':>6} {'error':>6} {'mono':>4} {'peak':>5} {'BW31':>6} {'supply':>6} {'share':>5} {'PM':>5} {'over':>5} {'Cout':>5}",
        f"{'':8} {'dB':>6} {'dB':>6} {'':>4} {'dB':>5} {'MHz':>6} {'mA':>6} {'':>5} {'deg':>5} {'%':>5} {'pF':>5}",
    ]
    for name, figures_ in prediction.items():
        lines.append(
            f"{name:8} {figures_['span_db']:6.2f} {figures_['gain_error_db']:6.3f} {figures_['monotonic']:4d} "
            f"{figures_['peaking_max_db']:5.2f} {figures_['bw_top_mhz']:6.1f} {figures_['supply_ma']:6.3f} "
            f"{figures_['conductance_share']:5.2f} {figures_['phase_margin_min_deg']:5.1f} {figures_['overshoot_pct']:5.1f} "
            f"{figures_['c_output_pf']:5.2f}"
        )
    lines += [
        "",
        "share is the output conductance at the top code in array 2 unit gm, with the NMOS arrays, the PMOS loads and the trim.",
        "PM is the least common-mode phase margin at codes " + ", ".join(str(code) for code in cm_codes(law_))
        + ", over is the step overshoot of a two-pole loop with that margin.",
        "Cout is the half-circuit output capacitance at the top code, 1 pF of it the load.",
        "",
        "Predicted gain per code, dB",
        f"{'code':>4} " + " ".join(f"{name:>8}" for name in prediction) + f" {'ideal':>8} {'peak ss':>8}",
    ]
    ideal_gains = law.gains_db(law_.k, law_.beta, law_.bits)
    peaking_corner = max(prediction, key=lambda name: prediction[name]["peaking_max_db"])
    for code in range(law_.codes):
        lines.append(f"{code:4d} " + " ".join(f"{prediction[name]['gain_db'][code]:8.2f}" for name in prediction)
                     + f" {ideal_gains[code]:8.2f} {prediction[peaking_corner]['peaking_db'][code]:8.2f}")
    lines.append(f"peak ss is the predicted peaking of each code at {peaking_corner}, the corner with the most.")
    lines += ["", "Headroom, drain margins above VDSAT"] + headroom_table(result)
    lines += [""] + switch_table(result, design)
    return "\n".join(lines) + "\n"


def sizing_data(result, design, spec_path, cells):
    choice = result["choice"]
    law_ = choice.law
    return {
        "generator": f"pennant size pga --spec {spec_path}",
        "kit": "sky130",
        "vcm": choice.vcm,
        "ibias_ua": design["pga"]["ibias_ua"],
        "law": {"k": law_.k, "bits": law_.bits, "fingers": list(law_.fingers), "codes": law_.codes},
        "choice": {
            "pair_length_um": choice.length, "finger_width_um": choice.width, "pair_gm_id": choice.gm_id,
            "tail_finger_width_um": choice.tail_width, "tail_gm_id": choice.tail_gm_id, "scale": choice.scale,
            "load_length_um": choice.load_length, "load_width_um": round(choice.load_width, 4),
            "switch_width_um": choice.switch_width,
            "cmfb": {key: float(value) for key, value in choice.cmfb.items()},
            "partner": result["partner"],
        },
        "wiring": choice.wiring,
        "prediction": result["prediction"],
        "headroom": result["headroom"],
        "switch_characterisation": result["switch_characterisation"],
        "length_study": result["study"],
        "cells": cells,
    }


# Command

def register(kinds):
    parser = kinds.add_parser("pga", help="size the whole PGA and write its cell set")
    parser.add_argument("--spec", default="specs/pga.toml", help="design targets")
    parser.add_argument("--tables", default="build/gmid", help="folder of gm/ID tables")
    parser.add_argument("--out", default="build/pga/sizing.json", help="sizing file to write")
    parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs")
    parser.add_argument("--loads-wiring", action="store_true",
                        help="add the modelled wiring of the load matrix and the CMFB to the outputs, from the [loads] "
                             "and [cmfb] tables of the wiring model file")
    parser.set_defaults(run=run)


def run(args):
    # Remove an older sizing so that a failed run leaves nothing to read as good
    out = Path(args.out)
    report_path = out.with_name(out.stem + "_report.txt")
    for stale in (out, report_path):
        stale.unlink(missing_ok=True)

    # Read targets and corners, and screen the bandwidth against the supply budget
    design = load_pga_design(args.spec)
    if args.loads_wiring:
        from pennant import wiring_loads
        design["loads_wiring"] = wiring_loads.load_coefficients(design["pga"]["wiring_model"])
    corners = load_corners(design["limits"])
    screen(design)
    tables = {}
    for device in (NFET, PFET, PFET_LVT):
        found = load_tables(args.tables, device)
        missing = [corner.name for corner in corners if corner.name not in found]
        if missing:
            raise KitError(f"gm/ID tables of {device} in {args.tables} lack the corners {missing}")
        tables[device] = found
    print(f"size pga: {len(corners)} corners, nominal {corners[0].name}", flush=True)

    # Size, build the cells and check that every device size loads in the models
    # Characterise the switches on one thread inside each worker of the length study
    result = size_pga(design, tables, corners, lambda node_of: characterise(corners, "sky130", node_of, 1), jobs=args.jobs)
    cells = pga_cells.build(result["choice"], design, result["partner"])
    failures = failing_variants(cells, corners, "sky130", args.jobs)
    if failures:
        names = "; ".join(f"{model} L={l} W={w} nf={nf} at {', '.join(found)}" for (model, l, w, nf), found in failures)
        raise KitError(f"binding constraint: model bins; no valid model for {names}")

    # Write the sizing file and its report only when whole
    out.parent.mkdir(parents=True, exist_ok=True)
    report = report_text(result, design)
    temporary = out.with_suffix(".tmp")
    temporary.write_text(json.dumps(sizing_data(result, design, args.spec, cells), indent=1, default=float) + "\n")
    report_path.write_text(report)
    os.replace(temporary, out)
    print(report, end="", flush=True)
    print(f"size pga: wrote {out} and {report_path}", flush=True)
    return 0
