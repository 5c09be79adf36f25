"""Array finger length study."""

import math
import multiprocessing
from concurrent.futures import ProcessPoolExecutor

from pennant import law, mismatch
from pennant.kit import KitError

# Shortest finger the study sweeps, in um, since the review found 0.5 um the least the mismatch rows allow
SHORTEST = 0.5

# Least margins closer than this are a tie, which the lower supply current breaks
TIE = 0.01

# Channel noise factor of the thermal noise estimate
GAMMA = 2.0 / 3.0
BOLTZMANN = 1.380649e-23

# Corner of the noise estimate, the one where the bench reads the most
NOISE_CORNER = "ss_hot"

# Rows of the least margin, in the order the table prints them
MARGINS = ("gain_error", "gain_error_mismatch", "codes_monotonic_mismatch", "bandwidth")

# Study inputs that forked workers read, since the gm/ID tables are too large to pickle for each length
_SHARED = {}


def study_lengths(tables, nominal):
    # Sweep every length of the tables from the shortest the study allows
    from pennant.pga import NFET
    return sorted(float(length) for length in tables[NFET][nominal].lengths if length >= SHORTEST - 1e-9)


def flip_share(bits, k, low=0.0, high=4.0):
    """Share of an array 2 unit gm at which the span rule stops giving k."""
    if law.choose_k(bits, low) != k:
        raise KitError(f"the span rule does not give k = {k} even without output conductance")
    for _ in range(40):
        middle = 0.5 * (low + high)
        if law.choose_k(bits, middle) == k:
            low = middle
        else:
            high = middle
    return low


def finger_share(choice, states, design, pga):
    # NMOS array conductance at the top code in array 2 unit gm, worst corner first
    top = choice.law.codes - 1
    shares = {}
    for name, state_ in states.items():
        nodes = pga.half_circuit(choice, state_, top, design)
        shares[name] = nodes.conductance_finger / (nodes.gm_diode / choice.law.k)
    worst = max(shares, key=shares.get)
    return worst, shares[worst]


def input_noise(choice, state_, design, temperature_c, pga):
    """Thermal input noise density at the top code, in nV/rtHz, from the half circuit."""
    nodes = pga.half_circuit(choice, state_, choice.law.codes - 1, design)
    thermal = 4 * BOLTZMANN * (temperature_c + 273.15)
    channels = GAMMA * (nodes.gm_input + nodes.gm_diode + nodes.gm_loads) / nodes.gm_input ** 2
    resistors = nodes.r_input + nodes.r_diode * (nodes.gm_diode / nodes.gm_input) ** 2
    return math.sqrt(2 * thermal * (channels + resistors)) * 1e9


def smallest_step(gains):
    # Least rise from one code to the next
    return min(after - before for before, after in zip(gains, gains[1:]))


def margins_of(row, design):
    # Relative margin of each row, positive where it holds
    rows = design["rows"]
    limit = rows["gain_error"]
    return {
        "gain_error": (limit - row["gain_error_db"]) / limit,
        "gain_error_mismatch": (limit - row["gain_error_mismatch_db"]) / limit,
        "codes_monotonic_mismatch": 1.0 - row["step_spread_db"] / row["smallest_step_db"],
        "bandwidth": (row["bandwidth_mhz"] - rows["bandwidth"]) / rows["bandwidth"],
    }


def least(margins):
    # Binding row and its margin, first in the order of MARGINS on a tie
    name = min(MARGINS, key=lambda key: margins[key])
    return name, margins[name]


def load_margin(choice, prediction, design):
    """Binding row and least margin of one PMOS load length at the base current."""
    calibration = design["mismatch"]
    ratio = mismatch.area_ratio(calibration, choice.width, choice.length, choice.tail_width, choice.length)
    nominal = next(iter(prediction))
    found = {
        "gain_error_db": max(figures_["gain_error_db"] for figures_ in prediction.values()),
        "gain_error_mismatch_db": prediction[nominal]["gain_error_db"] + calibration["sigmas"] * calibration["gain_error_sigma_db"] * ratio,
        "smallest_step_db": smallest_step(prediction[nominal]["gain_db"]),
        "step_spread_db": calibration["sigmas"] * calibration["step_sigma_db"] * ratio,
        "bandwidth_mhz": min(figures_["bw_top_mhz"] for figures_ in prediction.values()),
    }
    return least(margins_of(found, design))


def row_of(result, design, corners, pga):
    """Figures of one length for the table."""
    choice = result["choice"]
    prediction = result["prediction"]
    nominal = corners[0].name
    error_corner = max(prediction, key=lambda name: prediction[name]["gain_error_db"])
    bandwidth_corner = min(prediction, key=lambda name: prediction[name]["bw_top_mhz"])
    share_corner, share = finger_share(choice, result["states"], design, pga)

    # Scale the spread of the calibration run to this finger
    calibration = design["mismatch"]
    ratio = mismatch.area_ratio(calibration, choice.width, choice.length, choice.tail_width, choice.length)
    gains = prediction[nominal]["gain_db"]
    temperature = {corner.name: corner.temp for corner in corners}
    noise_corner = NOISE_CORNER if NOISE_CORNER in result["states"] else nominal
    row = {
        "length_um": choice.length,
        "gm_id": choice.gm_id,
        "width_um": choice.width,
        "tail_width_um": choice.tail_width,
        "load_length_um": choice.load_length,
        "scale": choice.scale,
        "reached": result["reached"],
        "over_budget": result["over_budget"],
        "missed": list(result["missed"]),
        "gain_error_db": prediction[error_corner]["gain_error_db"],
        "gain_error_corner": error_corner,
        "gain_error_mismatch_db": prediction[nominal]["gain_error_db"] + calibration["sigmas"] * calibration["gain_error_sigma_db"] * ratio,
        "smallest_step_db": smallest_step(gains),
        "step_spread_db": calibration["sigmas"] * calibration["step_sigma_db"] * ratio,
        "spread_ratio": ratio,
        "bandwidth_mhz": prediction[bandwidth_corner]["bw_top_mhz"],
        "bandwidth_corner": bandwidth_corner,
        "supply_ma": result["supply"],
        "noise_nv_rthz": input_noise(choice, result["states"][noise_corner], design, temperature[noise_corner], pga),
        "noise_corner": noise_corner,
        "slice_um2": choice.wiring["slice_um"][0] * choice.wiring["slice_um"][1],
        "matrix_um2": choice.wiring["matrix_area_um2"],
        "output_wiring_ff": choice.wiring["output_ff"],
        "gate_wiring_ff": list(choice.wiring["gate_ff"]),
        "finger_share": share,
        "finger_share_corner": share_corner,
        "k": choice.law.k,
        "k_rule": law.choose_k(choice.law.bits, share),
    }
    row["margins"] = margins_of(row, design)
    row["binding"], row["least_margin"] = least(row["margins"])
    return row


def rejection(row):
    # Reason a sized length cannot be taken, or None
    if row.get("missed"):
        return "misses " + "; ".join(row["missed"])
    if row["k_rule"] != row["k"]:
        return (f"the span rule gives k = {row['k_rule']} at its finger conductance of {row['finger_share']:.2f} "
                f"array 2 unit gm ({row['finger_share_corner']}), not the k = {row['k']} of the design file")
    if not row["reached"]:
        return f"reaches {row['bandwidth_mhz']:.1f} MHz at most within the supply budget"
    if row["over_budget"]:
        return f"needs {row['supply_ma']:.3f} mA for the bandwidth target, over the supply budget"
    return None


def choose(rows):
    """Length with the largest least margin, the lower supply current breaking a tie."""
    taken = [row for row in rows if row.get("rejected") is None]
    if not taken:
        raise KitError("binding constraint: finger length; every length of the tables is rejected: "
                       + "; ".join(f"L = {row['length_um']:g} um: {row['rejected']}" for row in rows))
    best = max(row["least_margin"] for row in taken)
    close = [row for row in taken if row["least_margin"] >= best - TIE]
    return min(close, key=lambda row: (row["supply_ma"], -row["least_margin"], row["length_um"]))


def size_one(length):
    # Size one length in a worker, and return its result and its row or the reason it failed
    from pennant import pga
    design, tables, corners, characterise_switches = (_SHARED[key] for key in ("design", "tables", "corners", "characterise"))
    switches = pga.Switches(characterise_switches, design["pga"]["switch_node_drop_v"])
    try:
        result = pga.size_length(design, tables, corners, switches, length)
    except KitError as error:
        return length, None, {"length_um": length, "rejected": str(error)}
    row = row_of(result, design, corners, pga)
    row["rejected"] = rejection(row) or model_bins(result, design, corners)
    return length, result, row


def model_bins(result, design, corners):
    # Reject a length whose devices do not all load in the kit's model bins
    from pennant import pga_cells
    from pennant.modelcheck import failing_variants
    cells = pga_cells.build(result["choice"], design, result["partner"])
    failures = failing_variants(cells, corners, "sky130", 1)
    if not failures:
        return None
    return "no model bin for " + "; ".join(f"{model.removeprefix('sky130_fd_pr__')} L={l} W={w} nf={nf}"
                                           for (model, l, w, nf), _ in failures)


def study(design, tables, corners, characterise_switches, log=print, jobs=1):
    """Size the block at every finger length and take the one with the largest least margin."""
    lengths = study_lengths(tables, corners[0].name)
    _SHARED.update(design=design, tables=tables, corners=corners, characterise=characterise_switches)
    log(f"size pga: finger length study over {', '.join(f'{length:g}' for length in lengths)} um, {jobs} at once")
    if jobs > 1:
        with ProcessPoolExecutor(max_workers=min(jobs, len(lengths)), mp_context=multiprocessing.get_context("fork")) as pool:
            done = list(pool.map(size_one, lengths))
    else:
        done = [size_one(length) for length in lengths]
    results = {length: result for length, result, _ in done}
    rows = [row for _, _, row in done]
    for row in rows:
        if row["rejected"]:
            log(f"size pga: L = {row['length_um']:g} um rejected: {row['rejected']}")
    chosen = choose(rows)
    log(f"size pga: finger L = {chosen['length_um']:g} um, least margin {chosen['least_margin']:.3f} on {chosen['binding']}")
    result = results[chosen["length_um"]]
    result["study"] = rows
    result["chosen"] = chosen
    return result


def table_lines(rows, chosen):
    """Length table of the sizing report."""
    lines = [
        f"{'L':>4} {'gm/ID':>5} {'w':>5} {'load L':>6} {'I x':>5} {'error':>6} {'mism':>6} {'step':>5} {'spread':>6} "
        f"{'BW31':>5} {'supply':>6} {'noise':>5} {'slice':>6} {'matrix':>7} {'share':>5} {'k':>2} {'margin':>6}  binding row",
        f"{'um':>4} {'':>5} {'um':>5} {'um':>6} {'':>5} {'dB':>6} {'dB':>6} {'dB':>5} {'dB':>6} "
        f"{'MHz':>5} {'mA':>6} {'nV':>5} {'um2':>6} {'um2':>7} {'':>5} {'':>2} {'':>6}",
    ]
    for row in rows:
        if "gm_id" not in row:
            lines.append(f"{row['length_um']:4g}  rejected: {row['rejected']}")
            continue
        mark = "chosen" if row is chosen else (f"rejected: {row['rejected']}" if row["rejected"] else "")
        lines.append(
            f"{row['length_um']:4g} {row['gm_id']:5.1f} {row['width_um']:5.2f} {row['load_length_um']:6g} {row['scale']:5.2f} "
            f"{row['gain_error_db']:6.3f} {row['gain_error_mismatch_db']:6.3f} {row['smallest_step_db']:5.3f} "
            f"{row['step_spread_db']:6.3f} {row['bandwidth_mhz']:5.1f} {row['supply_ma']:6.3f} {row['noise_nv_rthz']:5.2f} "
            f"{row['slice_um2']:6.1f} {row['matrix_um2']:7.0f} {row['finger_share']:5.2f} {row['k_rule']:2d} "
            f"{row['least_margin']:6.3f}  {row['binding']} {mark}".rstrip()
        )
    return lines
