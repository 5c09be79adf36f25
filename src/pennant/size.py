"""Unit cell sizing from gm/ID tables."""

import json
import math
import os
from dataclasses import dataclass
from pathlib import Path

from pennant.gmid import load_tables
from pennant.kit import KitError, load_corners, load_limits
from pennant.modelcheck import failing_variants

DEVICE = "sky130_fd_pr__nfet_01v8"
TABLE_DEVICE = "nfet_01v8"

# Candidate operating points of the array finger and the tail
PAIR_GM_ID = tuple(step / 2 for step in range(16, 41))
TAIL_GM_ID = tuple(range(5, 17))

# Search range of gm/ID when a corner is matched to the nominal current density
DENSITY_GM_ID = (3.0, 28.0)
DENSITY_STEPS = 50

# Finger width limits in um, and the grid sizes are rounded to
MIN_WIDTH = 0.42
MAX_WIDTH = 5.0
GRID = 0.01

# Drain-source margin a tail needs above its saturation voltage
TAIL_MARGIN = 0.05

# Tail gate switches at minimum size, since they only charge one gate
SWITCH = {"w": 0.42, "l": 0.15, "nf": 1}

DESIGN_KEYS = {
    "limits": str,
    "lsb_bits": int,
    "fixed_units": int,
    "finger_ratio": list,
    "unit_gm_us": float,
    "array_conductance_share": float,
    "array_current_ma": float,
    "load_pf": float,
    "bandwidth_mhz": float,
    "bandwidth_margin": float,
    "vcm": float,
}


@dataclass(frozen=True)
class Point:
    corner: str
    gm_id: float
    vgs: float
    vds: float
    vsb: float
    id_per_um: float
    gds_id: float
    vdsat: float
    cdd_per_um: float
    cgg_per_um: float


def register(subparsers):
    parser = subparsers.add_parser("size", help="size a block from the gm/ID tables")
    kinds = parser.add_subparsers(dest="kind", required=True)
    unit = kinds.add_parser("unit", help="size the array finger and the two unit cells")
    unit.add_argument("--spec", default="specs/pga.toml", help="design targets")
    unit.add_argument("--tables", default="build/gmid", help="folder of gm/ID tables")
    unit.add_argument("--out", default="build/pga/unit.json", help="sizing file to write")
    unit.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs of the model bin check")
    unit.set_defaults(run=run_unit)

    # Register the whole-block sizing, which builds on this module
    from pennant import pga
    pga.register(kinds)


def load_design(path):
    # Read the design targets and check every key
    data = load_limits(path)
    design = {}
    for key, kind in DESIGN_KEYS.items():
        if key not in data:
            raise KitError(f"design file {path} has no '{key}'")
        value = data[key]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise KitError(f"design file {path}: '{key}' = {value!r} is not a {kind.__name__}")
        design[key] = value
    ratio = design["finger_ratio"]
    if len(ratio) != 2 or not all(isinstance(count, int) and count > 0 and count % 2 == 0 for count in ratio):
        raise KitError(f"design file {path}: finger_ratio {ratio!r} must be two even finger counts")
    for key in ("unit_gm_us", "array_conductance_share", "array_current_ma", "load_pf", "bandwidth_mhz",
                "bandwidth_margin", "vcm"):
        if design[key] <= 0:
            raise KitError(f"design file {path}: '{key}' must be positive")
    return design


def conducting_units(design):
    # Count array current at code 31 in array 2 units
    array1_fingers, array2_fingers = design["finger_ratio"]
    array1_units = design["fixed_units"] + 2 ** design["lsb_bits"] - 1
    array2_units = design["fixed_units"]
    return array1_units * array1_fingers / array2_fingers + array2_units


def bias_point(table, corner, gm_id, length, vcm):
    # Solve VDS = VGS and VSB = vcm - VGS, which hold for both roles of a pair
    vgs = 0.7
    for _ in range(20):
        vsb = max(vcm - vgs, 0.0)
        result = table.lookup(gm_id, length, vds=vgs, vsb=vsb)
        if abs(result.vgs - vgs) < 1e-4:
            break
        vgs = result.vgs
    else:
        raise KitError(f"pair bias at {corner} does not settle for gm/ID {gm_id}, L {length}")
    return to_point(corner, gm_id, result, vds=result.vgs, vsb=max(vcm - result.vgs, 0.0))


def to_point(corner, gm_id, result, vds, vsb):
    return Point(
        corner=corner,
        gm_id=gm_id,
        vgs=result.vgs,
        vds=vds,
        vsb=vsb,
        id_per_um=result.id_w,
        gds_id=result.gds_id,
        vdsat=result.vdsat,
        cdd_per_um=result.cdrain_w,
        cgg_per_um=result.cgg_w,
    )


def point_at_density(table, corner, density, length, vcm):
    # Find the gm/ID at which a corner carries the density of the nominal corner
    def density_at(gm_id):
        try:
            return bias_point(table, corner, gm_id, length, vcm)
        except KitError:
            return None

    # Bracket the density on a coarse gm/ID grid, then bisect
    high_point = None
    for step in range(DENSITY_STEPS + 1):
        gm_id = DENSITY_GM_ID[1] - step * (DENSITY_GM_ID[1] - DENSITY_GM_ID[0]) / DENSITY_STEPS
        point = density_at(gm_id)
        if point is None:
            continue
        if point.id_per_um >= density:
            if high_point is None:
                raise KitError(f"density {density:.4g} A/um is below the table at {corner}, L {length} um")
            low, high = gm_id, high_point.gm_id
            break
        high_point = point
    else:
        raise KitError(f"density {density:.4g} A/um is above the table at {corner}, L {length} um")
    for _ in range(40):
        middle = 0.5 * (low + high)
        point = density_at(middle)
        if point is None:
            raise KitError(f"table at {corner} has a gap near gm/ID {middle:.3f}, L {length} um")
        if point.id_per_um > density:
            low = middle
        else:
            high = middle
        if high - low < 1e-4:
            break
    return bias_point(table, corner, 0.5 * (low + high), length, vcm)


def evaluate_finger(tables, nominal, design, gm_id, length):
    # Predict the array conductance share of one candidate at every corner
    vcm = design["vcm"]
    units = conducting_units(design)
    reference = bias_point(tables[nominal], nominal, gm_id, length, vcm)
    points = {nominal: reference}
    for corner, table in tables.items():
        if corner == nominal:
            continue
        points[corner] = point_at_density(table, corner, reference.id_per_um, length, vcm)
    shares = {corner: units * point.gds_id / point.gm_id for corner, point in points.items()}
    return points, shares


def finger_width(design, point):
    # Width of one finger that gives an array 2 unit its gm at the nominal corner
    array2_fingers = design["finger_ratio"][1]
    unit_current = design["unit_gm_us"] * 1e-6 / point.gm_id
    return snap(unit_current / point.id_per_um / array2_fingers)


def finger_candidates(tables, nominal, design, lengths):
    # List the operating points whose finger width can be drawn
    found = []
    for length in lengths:
        for gm_id in PAIR_GM_ID:
            try:
                points, shares = evaluate_finger(tables, nominal, design, gm_id, length)
            except KitError:
                continue
            width = finger_width(design, points[nominal])
            if not MIN_WIDTH <= width <= MAX_WIDTH:
                continue
            area = length / (points[nominal].id_per_um * gm_id)
            found.append((area, length, gm_id, points, shares))
    return found


def array_current(design, gm_id):
    # Sum both sides of every unit conducting at code 31, in amperes
    unit_current = design["unit_gm_us"] * 1e-6 / gm_id
    return 2 * conducting_units(design) * unit_current


def code31_bandwidth(design, point, side_width):
    # Load one output with the load, the diode-side gates and every array drain
    array1_fingers, array2_fingers = design["finger_ratio"]
    array_units = design["fixed_units"] + 2 ** design["lsb_bits"] - 1
    load_units = design["fixed_units"]
    drains = array_units * (array1_fingers / array2_fingers + 1) * side_width * point.cdd_per_um
    gates = load_units * side_width * point.cgg_per_um
    capacitance = 2 * design["load_pf"] * 1e-12 + gates + drains
    transconductance = load_units * point.gm_id * point.id_per_um * side_width
    return transconductance / (2 * math.pi * capacitance)


def bandwidth_holds(design, points, nominal):
    # Hold the screened bandwidth above the row times the margin at every corner
    side_width = finger_width(design, points[nominal]) * design["finger_ratio"][1]
    target = design["bandwidth_mhz"] * 1e6 * design["bandwidth_margin"]
    return all(code31_bandwidth(design, point, side_width) >= target for point in points.values())


def screened_candidates(tables, nominal, design, lengths):
    # Keep drawable candidates within the array current and the screened bandwidth
    current_limit = design["array_current_ma"] * 1e-3
    candidates = finger_candidates(tables, nominal, design, lengths)
    if not candidates:
        raise KitError("no gm/ID and length of the tables gives a pair bias point with a drawable finger")
    candidates = [candidate for candidate in candidates if array_current(design, candidate[2]) <= current_limit]
    if not candidates:
        raise KitError(
            f"binding constraint: array current at code 31; no candidate gm/ID keeps it under {design['array_current_ma']} mA"
        )
    candidates = [candidate for candidate in candidates if bandwidth_holds(design, candidate[3], nominal)]
    if not candidates:
        raise KitError(
            "binding constraint: code-31 bandwidth; no candidate keeps "
            f"{design['bandwidth_margin']} times {design['bandwidth_mhz']} MHz at every corner"
        )
    return candidates


def ranked_fingers(tables, nominal, design, lengths):
    # Rank the candidates that hold the share by gate area per gm, least first
    share_limit = design["array_conductance_share"]
    candidates = screened_candidates(tables, nominal, design, lengths)
    feasible = [candidate for candidate in candidates if max(candidate[4].values()) <= share_limit]
    if not feasible:
        closest = min(candidates, key=lambda candidate: max(candidate[4].values()))
        raise KitError(
            "binding constraint: array output conductance at code 31; the least share of an array 2 unit gm "
            f"is {max(closest[4].values()):.3f} (L {closest[1]} um, gm/ID {closest[2]}) against {share_limit}"
        )
    return sorted(feasible, key=lambda candidate: (candidate[0], candidate[1], candidate[2]))


def choose_tail(tables, nominal, pair_points, length, tail_current, fingers):
    # Take the lowest gm/ID that fits under the pair source at every corner with a drawable finger
    for gm_id in TAIL_GM_ID:
        points = {}
        for corner, table in tables.items():
            source = pair_points[corner].vsb
            try:
                result = table.lookup(gm_id, length, vds=source, vsb=0.0)
            except KitError:
                break
            point = to_point(corner, gm_id, result, vds=source, vsb=0.0)
            if point.vdsat + TAIL_MARGIN > source:
                break
            points[corner] = point
        else:
            width = snap(tail_current / points[nominal].id_per_um / fingers)
            if width >= MIN_WIDTH:
                return gm_id, width, points
    raise KitError(
        "binding constraint: tail headroom; no tail gm/ID fits under the pair source at every corner "
        f"with a finger of at least {MIN_WIDTH} um"
    )


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def unit_cell(name, prefix, source, pair, tail, side_fingers):
    # List one unit's devices in placement order
    half = side_fingers // 2
    pair_size = {"model": DEVICE, "w": pair["w"], "l": pair["l"]}
    tail_size = {"model": DEVICE, "w": tail["w"], "l": tail["l"]}
    switch_size = {"model": DEVICE, **SWITCH}
    vss = {"d": "vss", "g": "vss", "s": "vss", "b": "vss"}
    devices = [
        {"name": "MDP1", "role": "dummy", "row": "pair", **pair_size, "nf": 2, **vss},
        {"name": "MA1", "role": "pair", "row": "pair", **pair_size, "nf": half, "d": "outn", "g": f"{prefix}p", "s": source, "b": "vss"},
        {"name": "MB1", "role": "pair", "row": "pair", **pair_size, "nf": half, "d": "outp", "g": f"{prefix}n", "s": source, "b": "vss"},
        {"name": "MB2", "role": "pair", "row": "pair", **pair_size, "nf": half, "d": "outp", "g": f"{prefix}n", "s": source, "b": "vss"},
        {"name": "MA2", "role": "pair", "row": "pair", **pair_size, "nf": half, "d": "outn", "g": f"{prefix}p", "s": source, "b": "vss"},
        {"name": "MDP2", "role": "dummy", "row": "pair", **pair_size, "nf": 2, **vss},
        {"name": "MDT1", "role": "dummy", "row": "tail", **tail_size, "nf": 2, **vss},
        {"name": "MT", "role": "tail", "row": "tail", **tail_size, "nf": side_fingers, "d": source, "g": "tail", "s": "vss", "b": "vss"},
        {"name": "MDT2", "role": "dummy", "row": "tail", **tail_size, "nf": 2, **vss},
        {"name": "MON", "role": "switch", "row": "switch", **switch_size, "d": "vbn", "g": "en", "s": "tail", "b": "vss"},
        {"name": "MOFF", "role": "switch", "row": "switch", **switch_size, "d": "tail", "g": "enb", "s": "vss", "b": "vss"},
    ]
    ports = ["outp", "outn", f"{prefix}p", f"{prefix}n", source, "vbn", "en", "enb", "vss"]
    return {"ports": ports, "devices": devices}


def size_unit(design, tables, nominal, accept=None):
    lengths = sorted(length for length in tables[nominal].lengths if length >= 0.5)

    # Take the best ranked finger whose devices all load in the models
    rejected = []
    for area, length, gm_id, points, shares in ranked_fingers(tables, nominal, design, lengths):
        reference = points[nominal]
        array1_fingers, array2_fingers = design["finger_ratio"]
        width = finger_width(design, reference)

        # Size the tail for twice the side current on the same finger count
        side_current = width * array2_fingers * reference.id_per_um
        try:
            tail_gm_id, tail_width, tail_points = choose_tail(
                tables, nominal, points, length, 2 * side_current, array2_fingers
            )
        except KitError as error:
            rejected.append(f"L {length} um, gm/ID {gm_id}: {error}")
            continue

        pair = {"w": width, "l": length}
        tail = {"w": tail_width, "l": length}
        cells = {
            "pga_array1_unit": unit_cell("pga_array1_unit", "g1", "s1", pair, tail, array1_fingers),
            "pga_array2_unit": unit_cell("pga_array2_unit", "g2", "s2", pair, tail, array2_fingers),
        }
        failures = accept(cells) if accept else []
        if not failures:
            break
        rejected += [
            f"L {length} um, gm/ID {gm_id}: {model} L={l} W={w} nf={nf} has no valid model bin at {', '.join(corners)}"
            for (model, l, w, nf), corners in failures
        ]
    else:
        raise KitError("binding constraint: model bins; no ranked candidate loads in the models. " + "; ".join(rejected))

    # Predict each corner
    prediction = {}
    for corner, point in points.items():
        side_width = width * array2_fingers
        prediction[corner] = {
            "gm_id": round(point.gm_id, 3),
            "vgs": round(point.vgs, 4),
            "vds": round(point.vds, 4),
            "vsb": round(point.vsb, 4),
            "array2_side_current_ua": round(point.id_per_um * side_width * 1e6, 4),
            "array2_unit_gm_us": round(point.gm_id * point.id_per_um * side_width * 1e6, 3),
            "gm_gds": round(point.gm_id / point.gds_id, 2),
            "array_conductance_share": round(shares[corner], 4),
            "array2_side_drain_ff": round(point.cdd_per_um * side_width * 1e15, 3),
            "array2_side_gate_ff": round(point.cgg_per_um * side_width * 1e15, 3),
            "code31_bandwidth_mhz": round(code31_bandwidth(design, point, side_width) / 1e6, 2),
            "tail_vdsat": round(tail_points[corner].vdsat, 4),
            "tail_margin": round(point.vsb - tail_points[corner].vdsat, 4),
        }
    return {
        "choice": {
            "pair_gm_id": gm_id,
            "pair_length_um": length,
            "finger_width_um": width,
            "tail_gm_id": tail_gm_id,
            "tail_finger_width_um": tail_width,
            "conducting_units_at_code_31": round(conducting_units(design), 4),
            "array_current_ma": round(array_current(design, gm_id) * 1e3, 4),
            "gate_area_per_gm": area,
        },
        "rejected": rejected,
        "cells": cells,
        "prediction": prediction,
    }


def report_text(result, design):
    choice = result["choice"]
    lines = [
        "Unit cell sizing report, written by pennant size unit",
        "",
        f"Array finger: L = {choice['pair_length_um']} um, gm/ID = {choice['pair_gm_id']} at tt, w = {choice['finger_width_um']} um",
        f"Tail: L = {choice['pair_length_um']} um, gm/ID = {choice['tail_gm_id']} at tt, w = {choice['tail_finger_width_um']} um",
        f"Array 2 units conducting at code 31 (array 1 counted in array 2 units): {choice['conducting_units_at_code_31']}",
        f"Limit on the array output conductance at code 31: {design['array_conductance_share']} of one array 2 unit gm",
        f"Array current at code 31: {choice['array_current_ma']} mA against {design['array_current_ma']} mA",
        "",
        f"Screened code-31 bandwidth (load, diode-side gates, array drains only) must exceed {design['bandwidth_margin']} x {design['bandwidth_mhz']} MHz",
        "",
        f"{'corner':8} {'gm/ID':>6} {'VGS':>6} {'VSB':>6} {'ID uA':>7} {'gm uS':>7} {'gm/gds':>7} {'share':>6} {'Cdd fF':>7} {'Cgg fF':>7} {'BW MHz':>7} {'tail margin':>11}",
    ]
    for corner, row in result["prediction"].items():
        lines.append(
            f"{corner:8} {row['gm_id']:6.2f} {row['vgs']:6.3f} {row['vsb']:6.3f} {row['array2_side_current_ua']:7.3f} "
            f"{row['array2_unit_gm_us']:7.2f} {row['gm_gds']:7.1f} {row['array_conductance_share']:6.3f} "
            f"{row['array2_side_drain_ff']:7.2f} {row['array2_side_gate_ff']:7.2f} {row['code31_bandwidth_mhz']:7.1f} "
            f"{row['tail_margin']:11.3f}"
        )
    if result["rejected"]:
        lines.append("")
        lines.append("Better ranked candidates that were passed over:")
        lines += [f"  {reason}" for reason in result["rejected"]]
    lines.append("")
    lines.append("ID, gm, Cdd and Cgg are per side of one array 2 unit. Cdd is the intrinsic and junction drain capacitance.")
    return "\n".join(lines) + "\n"


def run_unit(args):
    # Remove an older sizing so that a failed run leaves nothing to read as good
    out = Path(args.out)
    report_path = out.with_name(out.stem + "_report.txt")
    for stale in (out, report_path):
        stale.unlink(missing_ok=True)

    # Read targets, corners and tables
    design = load_design(args.spec)
    corners = load_corners(design["limits"])
    nominal = corners[0].name
    tables = load_tables(args.tables, TABLE_DEVICE)
    missing = [corner.name for corner in corners if corner.name not in tables]
    if missing:
        raise KitError(f"gm/ID tables in {args.tables} lack the corners {missing}")
    tables = {corner.name: tables[corner.name] for corner in corners}

    # Size, then write the sizing file and its report only when whole
    print(f"size unit: {len(corners)} corners, nominal {nominal}", flush=True)
    result = size_unit(design, tables, nominal, accept=lambda cells: failing_variants(cells, corners, "sky130", args.jobs))
    out.parent.mkdir(parents=True, exist_ok=True)
    data = {
        "generator": f"pennant size unit --spec {args.spec} --tables {args.tables}",
        "kit": "sky130",
        **result,
    }
    report = report_text(result, design)
    temporary = out.with_suffix(".tmp")
    temporary.write_text(json.dumps(data, indent=1) + "\n")
    report_path.write_text(report)
    os.replace(temporary, out)
    print(report, end="", flush=True)
    print(f"size unit: wrote {out}", flush=True)
    return 0
