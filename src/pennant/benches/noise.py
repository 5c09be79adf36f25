"""Noise bench deck."""

from pennant.benches import block_lines, code_lines, header

# Code whose input-referred noise is judged
CODE = 31

# Sweep with 1 MHz on the grid
POINTS_PER_DECADE = 10
START_HZ = 1e5
STOP_HZ = 1e8

# Source of the differential input, against which ngspice refers the noise
INPUT_SOURCE = "vdiff"

# File the deck writes into its run folder, with the header that wr_vecnames gives it
NOISE_FILE = "noise_input.txt"
NOISE_HEADER = ("frequency", "inoise_spectrum")

# File that names the plot of the densities, and the name ngspice gives it in V/rtHz.
# Under sqrnoise ngspice writes the densities in V^2/Hz under the same vector names
# and adds " - (V^2 or A^2)/Hz" to the plot name, which is the one sign of the unit.
PLOT_FILE = "noise_plot.txt"
DENSITY_PLOT = "Noise Spectral Density Curves"


def deck(vcm):
    """ngspice deck that runs the noise analysis of the differential output at code 31."""
    lines = header("noise", f"Noise bench of pga: input-referred noise density at code {CODE}")
    lines += [
        "",
        "* Keep the default sparse solver, since ngspice refuses the noise analysis under KLU",
        *block_lines(vcm),
        "",
        "* Differential input from one source, split about vcm by two ideal halves",
        f"{INPUT_SOURCE} diff 0 dc 0 ac 1",
        "einp inp vcm diff 0 0.5",
        "einn inn vcm diff 0 -0.5",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "let supply_level = @vsupply[dc]",
        "",
        "* Set the gain word",
        f"let code = {CODE}",
        *code_lines(indent=""),
        "",
        "* Clear sqrnoise, which a start-up file may set, so that the densities come in V/rtHz",
        "unset sqrnoise",
        "",
        "* Run the noise analysis and write the input-referred density",
        f"noise v(outp,outn) {INPUT_SOURCE} dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        "setplot noise1",
        f"echo $curplotname > {PLOT_FILE}",
        f"wrdata {NOISE_FILE} {NOISE_HEADER[1]}",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"
