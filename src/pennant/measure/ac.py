"""AC bench figures."""

import math

from pennant import law
from pennant.benches.ac import GAIN_FILE, START_HZ, STOP_HZ, SUPPLY_FILE, SWEEP_POINTS
from pennant.measure import MeasureError, check_codes, read_code_records, read_rows, whole_number
from pennant.operating import CODES, GAIN_FREQUENCY

# Fall from the 1 MHz gain that ends the band
BAND_EDGE_DB = 3.0

# Relative distance within which a sweep point is the 1 MHz point
GRID_TOLERANCE = 1e-6


def read_supply(path):
    """Supply current in A of each code, from the deck's supply file."""
    currents = {}
    for code_value, current in read_rows(path, 2, "supply", header=("code", "supply_a")):
        code = whole_number(code_value, f"supply file {path}")
        if code in currents:
            raise MeasureError(f"supply file {path} gives code {code} twice")
        currents[code] = current
    return check_codes(currents, CODES, f"supply file {path}")


def read_common(path):
    """Output common mode in V of each code, from the deck's common-mode file.

    pennant measure ac leaves this file alone, so its figures stay those that signoff judges.
    """
    voltages = {}
    for code_value, voltage in read_rows(path, 2, "common-mode", header=("code", "common_v")):
        code = whole_number(code_value, f"common-mode file {path}")
        if code in voltages:
            raise MeasureError(f"common-mode file {path} gives code {code} twice")
        voltages[code] = voltage
    return check_codes(voltages, CODES, f"common-mode file {path}")


def read_sweeps(path):
    """Frequencies and gains in dB of each code, from the deck's gain file."""
    sweeps = {code: tuple(record) for code, record in read_code_records(path, 3, "gain", CODES).items()}

    # Refuse a sweep from 0 Hz or below, which divides the grid check by zero
    for code, (frequencies, _) in sweeps.items():
        if frequencies[0] <= 0:
            raise MeasureError(f"gain file {path} sweeps code {code} from {frequencies[0]:g} Hz, "
                               "and every frequency must be positive")

    # Hold every code to the point count and the ends of the deck's sweep
    for code, (frequencies, _) in sweeps.items():
        if len(frequencies) != SWEEP_POINTS:
            raise MeasureError(f"gain file {path} sweeps code {code} on {len(frequencies)} points, "
                               f"and the deck asks for {SWEEP_POINTS}")
        for end, value, wanted in (("from", frequencies[0], START_HZ), ("to", frequencies[-1], STOP_HZ)):
            if abs(value / wanted - 1) > GRID_TOLERANCE:
                raise MeasureError(f"gain file {path} sweeps code {code} {end} {value:.7g} Hz, "
                                   f"and the deck sweeps {end} {wanted:g} Hz")

    # Hold every code to the grid of code 0
    grid = sweeps[0][0]
    for code, (frequencies, _) in sweeps.items():
        if len(frequencies) != len(grid) or any(abs(a / b - 1) > GRID_TOLERANCE for a, b in zip(frequencies, grid)):
            raise MeasureError(f"gain file {path} sweeps code {code} on another grid than code 0")
    return sweeps


def reference_index(frequencies, frequency=GAIN_FREQUENCY):
    # Find the sweep point at the gain frequency
    for index, value in enumerate(frequencies):
        if abs(value / frequency - 1) <= GRID_TOLERANCE:
            return index
    raise MeasureError(f"the sweep has no point at {frequency / 1e6:g} MHz")


def peaking_db(frequencies, gains):
    """Largest rise of the gain above its 1 MHz value, over the whole sweep."""
    reference = gains[reference_index(frequencies)]
    return max(gain - reference for gain in gains)


def bandwidth_hz(frequencies, gains):
    """First frequency above 1 MHz where the gain falls 3 dB below its 1 MHz value, interpolated in log f."""
    start = reference_index(frequencies)
    level = gains[start] - BAND_EDGE_DB
    for index in range(start + 1, len(frequencies)):
        if gains[index] < level:
            low, high = gains[index - 1], gains[index]
            fraction = (low - level) / (low - high)
            return frequencies[index - 1] * (frequencies[index] / frequencies[index - 1]) ** fraction
    raise MeasureError(f"the gain does not fall {BAND_EDGE_DB:g} dB below its 1 MHz value by "
                       f"{frequencies[-1] / 1e6:g} MHz")


def code_gains(sweeps):
    """Gain in dB at 1 MHz of each code."""
    return [gains[reference_index(frequencies)] for frequencies, gains in sweeps.values()]


def figures(currents, sweeps):
    """Figures of the ac bench from the supply currents and the sweeps of all codes."""
    gains = code_gains(sweeps)
    shape = law.summary(gains)
    top_frequencies, top_gains = sweeps[CODES[-1]]
    try:
        top_bandwidth = bandwidth_hz(top_frequencies, top_gains)
    except MeasureError as error:
        raise MeasureError(f"code {CODES[-1]}: {error}") from None
    return {
        "codes_monotonic": float(shape["monotonic"]),
        "span_db": shape["span_db"],
        "gain_error_db": shape["gain_error_db"],
        "peaking_db": max(peaking_db(*sweep) for sweep in sweeps.values()),
        "bw_top_mhz": top_bandwidth / 1e6,
        "supply_ma": max(currents.values()) * 1e3,
    }


def measure(folder):
    currents = read_supply(folder / SUPPLY_FILE)
    sweeps = read_sweeps(folder / GAIN_FILE)
    print(f"measure ac: {len(sweeps)} codes of {len(sweeps[0][0])} points", flush=True)
    if not all(math.isfinite(value) and value > 0 for value in currents.values()):
        raise MeasureError("a supply current is not positive")
    return figures(currents, sweeps)
