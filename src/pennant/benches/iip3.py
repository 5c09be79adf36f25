"""Two-tone IIP3 bench deck."""

from pennant.benches import block_lines, code_lines, header

# Tones on a 200 kHz grid, so that f1, f2, 2 f1 - f2 and 2 f2 - f1 all fall on
# bins of a 5 us record
GRID_HZ = 200e3
TONES_HZ = (1.0e6, 1.2e6)

# Amplitude of each tone in V, differential, for each code in the order of the run.
# Each lies about 30 dB under the code's IIP3 at tt, with the products near -60 dBc
# and 85 dB above the median bin. A second run at half these levels gave product
# slopes of 3.02 at code 31 and 3.00 at code 0 between the two levels, and moved the
# IIP3 by 0.04 and 0.001 dB, so the levels sit on the 3:1 line well below compression.
LEVELS = {31: 1e-3, 0: 10e-3}

# Time before the record, about 100 time constants of the CM loop at tt and more of the code-31 pole
SETTLE_S = 1e-6

# Fixed step of 2 ns, 500 points a period of f1. A step of 1 ns, a settling time of
# 3 us or reltol = 1e-5 moved no IIP3 by more than 0.01 dB, and the median bin of
# the record lies near -145 dBc, so the default tolerances stay.
STEP_S = 2e-9

# File the deck writes into its run folder: time, code, input and output, both differential
RECORD_FILE = "iip3_record.txt"


def record_s():
    """Length of the record, one period of the grid."""
    return 1 / GRID_HZ


def stimulus_lines():
    """Lines of the two tones, their level source and the split about vcm."""
    first, second = TONES_HZ
    return [
        "",
        "* Two tones of 1 V in series, scaled by the level of each code",
        f"vtone1 tone1 0 dc 0 sin(0 1 {first:g})",
        f"vtone2 tones tone1 dc 0 sin(0 1 {second:g})",
        "elevel diff 0 tones 0 1",
        "",
        "* Differential input, split about vcm by two ideal halves",
        "einp inp vcm diff 0 0.5",
        "einn inn vcm diff 0 -0.5",
    ]


def control_lines():
    """Control block that runs both codes, each at its own level, into the record file."""
    codes = list(LEVELS)
    stop = SETTLE_S + record_s()
    return [
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "set wr_singlescale",
        "unset appendwrite",
        "let supply_level = @vsupply[dc]",
        "",
        "* List the codes and their tone levels",
        f"compose codes values {' '.join(str(code) for code in codes)}",
        f"compose levels values {' '.join(f'{LEVELS[code]:g}' for code in codes)}",
        "",
        "* Run every code",
        "let index = 0",
        f"while index < {len(codes)}",
        "  let code = codes[index]",
        *code_lines(),
        "  let amplitude = levels[index]",
        "  alter elevel gain = $&amplitude",
        "",
        "  * Settle, then keep one whole period of the grid on a uniform step",
        f"  tran {STEP_S:g} {stop:g} {SETTLE_S:g} {STEP_S:g}",
        "  linearize v(inp) v(inn) v(outp) v(outn)",
        "  let input = v(inp) - v(inn)",
        "  let output = v(outp) - v(outn)",
        "  let code_column = input * 0 + code",
        f"  wrdata {RECORD_FILE} code_column input output",
        "  set appendwrite",
        "",
        "  destroy all",
        "  let index = index + 1",
        "end",
        ".endc",
    ]


def deck(vcm):
    """ngspice deck that runs a two-tone transient at codes 31 and 0 in one run."""
    first, second = TONES_HZ
    levels = " and ".join(f"{LEVELS[code] * 1e3:g} mV at code {code}" for code in LEVELS)
    codes = " and ".join(str(code) for code in LEVELS)
    lines = header("iip3", f"IIP3 bench of pga: two-tone third-order intercept at codes {codes}")
    lines += [
        f"* Tones at {first / 1e6:g} and {second / 1e6:g} MHz, each of {levels}",
        "",
        "* Use KLU, as the ac bench does",
        ".options klu",
        *block_lines(vcm),
        *stimulus_lines(),
        *control_lines(),
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"
