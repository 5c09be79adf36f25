"""Noise bench figures."""

import math

from pennant.benches.noise import NOISE_FILE, NOISE_HEADER
from pennant.measure import MeasureError, read_rows
from pennant.operating import GAIN_FREQUENCY

# Relative distance within which a sweep point is the 1 MHz point
GRID_TOLERANCE = 1e-6


def read_density(path):
    """Frequencies in Hz and input-referred densities in V/rtHz, from the deck's noise file."""
    frequencies, densities = [], []
    for frequency, density in read_rows(path, 2, "noise", header=NOISE_HEADER):
        if frequencies and frequency <= frequencies[-1]:
            raise MeasureError(f"noise file {path} has frequencies out of order at {frequency:g} Hz")
        if frequency <= 0 or density <= 0:
            raise MeasureError(f"noise file {path} gives {density:g} V/rtHz at {frequency:g} Hz, "
                               "and both must be positive")
        frequencies.append(frequency)
        densities.append(density)
    return frequencies, densities


def density_at(frequencies, densities, frequency=GAIN_FREQUENCY):
    """Density at a frequency, from its sweep point or interpolated in log frequency."""
    for value, density in zip(frequencies, densities):
        if abs(value / frequency - 1) <= GRID_TOLERANCE:
            return density

    # Interpolate between the two points around it
    for index in range(1, len(frequencies)):
        low, high = frequencies[index - 1], frequencies[index]
        if low < frequency < high:
            fraction = math.log(frequency / low) / math.log(high / low)
            return densities[index - 1] + fraction * (densities[index] - densities[index - 1])
    raise MeasureError(f"the sweep from {frequencies[0]:g} to {frequencies[-1]:g} Hz does not hold "
                       f"{frequency / 1e6:g} MHz")


def measure(folder):
    frequencies, densities = read_density(folder / NOISE_FILE)
    print(f"measure noise: {len(frequencies)} points from {frequencies[0]:g} to {frequencies[-1]:g} Hz", flush=True)
    return {"input_nv_rthz": density_at(frequencies, densities) * 1e9}
