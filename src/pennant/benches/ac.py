"""AC bench deck."""

import math

from pennant.benches import block_lines, code_lines, header
from pennant.operating import GAIN_BITS, INPUT_AMPLITUDE

# Sweep of every code, with 1 MHz on the grid
POINTS_PER_DECADE = 20
START_HZ = 1e5
STOP_HZ = 1e9

# Points ngspice gives the sweep, both ends included
SWEEP_POINTS = round(math.log10(STOP_HZ / START_HZ) * POINTS_PER_DECADE) + 1

# Files the deck writes into its run folder
SUPPLY_FILE = "ac_supply.txt"
GAIN_FILE = "ac_gain.txt"
COMMON_FILE = "ac_common.txt"


def deck(vcm):
    """ngspice deck that runs op and an AC sweep at all 32 codes in one run.

    The op of each code also gives the output common mode, which goes to a file
    of its own so that the supply file keeps the two columns of pennant measure ac.
    """
    codes = 2 ** len(GAIN_BITS)
    lines = header("ac", "AC bench of pga: supply current, gain, peaking and bandwidth at every code")
    lines += [
        "",
        "* Use KLU, which takes about a third less time on the 1,000-device block",
        ".options klu",
        *block_lines(vcm),
        "",
        "* Differential input of 1 V",
        f"vinp inp 0 dc {vcm:g} ac {INPUT_AMPLITUDE:g}",
        f"vinn inn 0 dc {vcm:g} ac {INPUT_AMPLITUDE:g} 180",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "unset appendwrite",
        "",
        "* Start the supply and common-mode files, whose first run truncates them",
        f"echo code supply_a > {SUPPLY_FILE}",
        f"echo code common_v > {COMMON_FILE}",
        "let supply_level = @vsupply[dc]",
        "",
        "* Run every code",
        "let code = 0",
        f"while code < {codes}",
        *code_lines(),
        "",
        "  * Supply current with the reference",
        "  op",
        "  let supply_a = -i(vsupply)",
        f"  echo $&code $&supply_a >> {SUPPLY_FILE}",
        "",
        "  * Output common mode at the operating point",
        "  let common_v = (v(outp) + v(outn)) / 2",
        f"  echo $&code $&common_v >> {COMMON_FILE}",
        "",
        "  * Differential gain over frequency",
        f"  ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        "  let gain_db = db(v(outp) - v(outn))",
        "  let code_column = real(frequency) * 0 + code",
        f"  wrdata {GAIN_FILE} code_column gain_db",
        "  set appendwrite",
        "",
        "  destroy all",
        "  let code = code + 1",
        "end",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"
