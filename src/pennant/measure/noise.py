"""Noise bench figures."""

import math

from pennant.benches.noise import DENSITY_PLOT, NOISE_FILE, NOISE_HEADER, PLOT_FILE, STOP_HZ
from pennant.measure import MeasureError, read_rows
from pennant.operating import GAIN_FREQUENCY

# Relative distance within which a sweep point is the 1 MHz point
GRID_TOLERANCE = 1e-6

# Refuse a density under 0.01 nV/rtHz, the thermal noise of 6 milliohm at 300 K,
# since only a density in V^2/Hz of a noise under 3 uV/rtHz comes out that small
DENSITY_FLOOR = 1e-11


def check_plot(path):
    """Refuse a plot name file that is missing or names a plot other than the densities in V/rtHz."""
    if not path.is_file():
        raise MeasureError(f"noise plot file {path} does not exist, so the unit of the densities is not known")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) != 1:
        raise MeasureError(f"noise plot file {path} holds {len(lines)} lines, not the one plot name {DENSITY_PLOT!r}")
    if lines[0] == DENSITY_PLOT:
        return
    if lines[0].startswith(DENSITY_PLOT) and "^2" in lines[0]:
        raise MeasureError(f"noise plot file {path} names the plot {lines[0]!r}, so the densities are in V^2/Hz "
                           "and not V/rtHz; run the deck with sqrnoise unset")
    raise MeasureError(f"noise plot file {path} names the plot {lines[0]!r}, not {DENSITY_PLOT!r}")


def read_density(path):
    """Frequencies in Hz and input-referred densities in V/rtHz, from the deck's noise file."""
    frequencies, densities = [], []
    for frequency, density in read_rows(path, 2, "noise", header=NOISE_HEADER):
        if frequencies and frequency <= frequencies[-1]:
            raise MeasureError(f"noise file {path} has frequencies out of order at {frequency:g} Hz")
        if frequency <= 0 or density <= 0:
            raise MeasureError(f"noise file {path} gives {density:g} V/rtHz at {frequency:g} Hz, "
                               "and both must be positive")
        if density < DENSITY_FLOOR:
            raise MeasureError(f"noise file {path} gives {density:g} V/rtHz at {frequency:g} Hz, under the floor "
                               f"of {DENSITY_FLOOR:g} V/rtHz, as a density in V^2/Hz would be")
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
    check_plot(folder / PLOT_FILE)
    path = folder / NOISE_FILE
    frequencies, densities = read_density(path)
    print(f"measure noise: {len(frequencies)} points from {frequencies[0]:g} to {frequencies[-1]:g} Hz", flush=True)
    density = density_at(frequencies, densities)

    # Refuse a sweep that ends short of or past the deck's upper frequency
    if abs(frequencies[-1] / STOP_HZ - 1) > GRID_TOLERANCE:
        raise MeasureError(f"noise file {path} sweeps to {frequencies[-1]:.7g} Hz, "
                           f"and the deck sweeps to {STOP_HZ:g} Hz")
    return {"input_nv_rthz": density * 1e9}
