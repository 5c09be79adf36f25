"""Common-mode step bench deck."""

from pennant.benches import block_lines, code_lines, codes_vector, header
from pennant.operating import GAIN_BITS

# Codes at the ends of both halves, where the common-mode loop is judged
HALF = 2 ** (len(GAIN_BITS) - 1)
CODES = (0, HALF - 1, HALF, 2 * HALF - 1)

# Keep the step at 2 uA a side, a few % of the trim current, so that the output
# common mode moves 4 to 9 mV. Its response per uA lies within 2 % of the 1 uA
# response at codes 16 and 31 at tt, so the step stays small-signal.
STEP_CURRENT = 2e-6

# Start the step after 20 ns of the operating point, with a 1 ns edge
STEP_DELAY = 20e-9
STEP_EDGE = 1e-9

# Cap the time step at 0.5 ns, a sixth of the shortest half-rise of about 3 ns,
# and run to 2 us. The CM loop settles within 100 ns, but the output common mode
# then creeps by another 10 to 30 % of the step with 200 to 500 ns, the time scale
# on which a probe of vbp and ibias at tt sees them recover. A record of 2 us
# holds its last 20 % within 0.5 % of the step at every corner; at ss_cold a part
# of a few % still rises at codes 0 and 16, which can only lower the figure.
TIME_STEP = 0.2e-9
MAX_STEP = 0.5e-9
STOP_TIME = 2e-6

# File the deck writes into its run folder
COMMON_MODE_FILE = "cmstep_cm.txt"


def pulse(current):
    # Rise once and hold past the stop time
    return (f"pulse(0 {current * 1e6:g}u {STEP_DELAY * 1e9:g}n {STEP_EDGE * 1e9:g}n {STEP_EDGE * 1e9:g}n "
            f"{10 * STOP_TIME * 1e6:g}u {20 * STOP_TIME * 1e6:g}u)")


def deck(vcm):
    """ngspice deck that steps an equal current into both outputs at codes 0, 15, 16 and 31 in one run."""
    lines = header("cmstep", "Common-mode step bench of pga: output common mode after a current step into both outputs")
    lines += [
        "",
        "* Use KLU, which is faster on the 1,000-device block",
        ".options klu",
        *block_lines(vcm),
        "",
        "* Inputs held at the common-mode reference",
        f"vinp inp 0 {vcm:g}",
        f"vinn inn 0 {vcm:g}",
        "",
        "* Equal current steps into both outputs",
        f"istepp 0 outp {pulse(STEP_CURRENT)}",
        f"istepn 0 outn {pulse(STEP_CURRENT)}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "unset appendwrite",
        "let supply_level = @vsupply[dc]",
        "",
        "* Run each code",
        codes_vector(list(CODES)),
        "let index = 0",
        f"while index < {len(CODES)}",
        "  let code = codes[index]",
        *code_lines(),
        "",
        "  * Output common mode over the step, from the operating point",
        f"  tran {TIME_STEP * 1e9:g}n {STOP_TIME * 1e9:g}n 0 {MAX_STEP * 1e9:g}n",
        "  let common_mode = (v(outp) + v(outn)) / 2",
        "  let code_column = time * 0 + code",
        f"  wrdata {COMMON_MODE_FILE} code_column common_mode",
        "  set appendwrite",
        "",
        "  destroy all",
        "  let index = index + 1",
        "end",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"
