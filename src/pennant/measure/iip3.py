"""IIP3 bench figures."""

import math

import numpy as np

from pennant.benches.iip3 import GRID_HZ, LEVELS, RECORD_FILE, TONES_HZ
from pennant.measure import MeasureError, read_code_records
from pennant.operating import CODES

# Figures of the codes at both ends of the word
FIGURES = {"top_dbm": CODES[-1], "bottom_dbm": CODES[0]}

# Reference of the dBm figures
REFERENCE_OHM = 50.0
MILLIWATT = 1e-3

# Relative spread of the time step within which the record is uniform
STEP_TOLERANCE = 1e-6

# Distance in periods of the grid within which the record is whole periods
PERIOD_TOLERANCE = 1e-6

# Least height of a product above the median bin, and greatest height against its fundamentals
FLOOR_MARGIN_DB = 40.0
PRODUCT_CEILING_DBC = -30.0


def read_records(path):
    """Times, inputs and outputs in V of each code, from the deck's record file."""
    records = read_code_records(path, 4, "record", list(LEVELS))
    return {code: tuple(np.array(column) for column in record) for code, record in records.items()}


def spectrum(times, values):
    """Amplitude of each FFT bin of a whole-period record, and the record length in s.

    The last sample repeats the phase of the first and is left out.
    """
    count = len(times) - 1
    if count < 2:
        raise MeasureError(f"the record holds {len(times)} samples")
    duration = times[-1] - times[0]
    step = duration / count

    # Check the uniform step
    spread = np.max(np.abs(np.diff(times) - step))
    if spread > STEP_TOLERANCE * step:
        raise MeasureError(f"the record is not on a uniform step: steps differ by {spread:.3g} s from {step:.3g} s")

    # Check whole periods of the grid
    periods = duration * GRID_HZ
    if round(periods) < 1 or abs(periods - round(periods)) > PERIOD_TOLERANCE:
        raise MeasureError(f"the record of {duration * 1e6:.6g} us is not a whole number of periods "
                           f"of the {GRID_HZ / 1e3:g} kHz grid")

    amplitudes = 2 * np.abs(np.fft.rfft(values[:count])) / count
    return amplitudes, duration


def bin_amplitude(amplitudes, duration, frequency):
    # Read the bin of a frequency on the grid, below the Nyquist bin
    index = round(frequency * duration)
    if not 0 < index < len(amplitudes) - 1:
        raise MeasureError(f"{frequency / 1e6:g} MHz lies above the Nyquist frequency of the record")
    return float(amplitudes[index])


def dbm(amplitude):
    """Power in dBm of a tone of this amplitude in V across the reference resistance."""
    return 10 * math.log10(amplitude ** 2 / 2 / REFERENCE_OHM / MILLIWATT)


def intercept_dbm(input_amplitude, fundamental, product):
    """IIP3 in dBm from the input tone, the output fundamental and the third-order product."""
    return dbm(input_amplitude) + 10 * math.log10(fundamental / product)


def code_intercept(times, inputs, outputs):
    """IIP3 in dBm of one record, with its product and its floor in dBc."""
    first, second = TONES_HZ
    input_spectrum, duration = spectrum(times, inputs)
    output_spectrum, _ = spectrum(times, outputs)

    # Read the tones at the input and the output
    tones_in = [bin_amplitude(input_spectrum, duration, frequency) for frequency in TONES_HZ]
    tones_out = [bin_amplitude(output_spectrum, duration, frequency) for frequency in TONES_HZ]
    for name, tones in (("input", tones_in), ("output", tones_out)):
        if min(tones) <= 0:
            raise MeasureError(f"the {name} carries no tone at {TONES_HZ[tones.index(min(tones))] / 1e6:g} MHz")
    input_amplitude = sum(tones_in) / 2
    fundamental = sum(tones_out) / 2

    # Take the larger product, and the median bin as the floor
    product = max(bin_amplitude(output_spectrum, duration, frequency)
                  for frequency in (2 * first - second, 2 * second - first))
    floor = float(np.median(output_spectrum[1:]))
    if not product > floor * 10 ** (FLOOR_MARGIN_DB / 20):
        raise MeasureError(f"the third-order product lies within {FLOOR_MARGIN_DB:g} dB of the median bin, "
                           "so the tones are too small or the record too noisy")
    product_dbc = 20 * math.log10(product / fundamental)
    if product_dbc > PRODUCT_CEILING_DBC:
        raise MeasureError(f"the third-order product stands at {product_dbc:.1f} dBc, above "
                           f"{PRODUCT_CEILING_DBC:g} dBc, so the tones drive the block into compression")
    floor_dbc = 20 * math.log10(floor / fundamental) if floor > 0 else -math.inf
    return intercept_dbm(input_amplitude, fundamental, product), product_dbc, floor_dbc


def measure(folder):
    records = read_records(folder / RECORD_FILE)
    intercepts = {}
    for code, (times, inputs, outputs) in records.items():
        try:
            intercepts[code], product_dbc, floor_dbc = code_intercept(times, inputs, outputs)
        except MeasureError as error:
            raise MeasureError(f"code {code}: {error}") from None
        print(f"measure iip3: code {code}, {len(times)} samples, product at {product_dbc:.1f} dBc, "
              f"median bin at {floor_dbc:.1f} dBc", flush=True)
    return {name: intercepts[code] for name, code in FIGURES.items()}
