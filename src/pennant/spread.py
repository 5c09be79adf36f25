"""Gain spread across corners."""

import os
from pathlib import Path

from pennant.kit import KitError, load_corners, model_library, spec_kit, spice_init
from pennant.measure import MeasureError, figure_lines
from pennant.measure.ac import GAIN_FILE, code_gains, read_sweeps
from pennant.operating import CODES, TOP, Launcher, find_ngspice

# Model files of the kit's continuous library, in the order ngspice reads them
MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")

# Parameter file names of the resistor and capacitor corners
PARAMETER_NAMES = {"typical": "nom", "high": "high", "low": "low"}

# Table the command leaves beside its runs
TABLE_FILE = "spread_gains.txt"


def register(subparsers):
    parser = subparsers.add_parser("spread", help="run the ac deck at every corner and print the gain spread")
    parser.add_argument("--limits", default="signoff/pga.limits.toml", help="specification with the corners")
    parser.add_argument("--deck", default="benches/ac.sp", help="ac deck to run")
    parser.add_argument("--netlist", help="netlist of the cells (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--folder", help="folder for the runs (default: $SIGNOFF_DIR)")
    parser.set_defaults(run=run)


def corner_header(corner, kit, seed=None):
    """Model lines of one corner: process, resistor and capacitor corner, temperature and supply.

    With a seed, the lines are those of a mismatch sample as signoff writes them,
    with mismatch switched on and the seed of ngspice's random draws set.
    """
    combined = model_library(kit).parent
    if corner.res not in PARAMETER_NAMES or corner.cap not in PARAMETER_NAMES:
        raise KitError(f"corner {corner.name} has res = {corner.res!r} and cap = {corner.cap!r}, "
                       f"not one of {', '.join(PARAMETER_NAMES)}")
    continuous = combined / "continuous"
    rescap = combined / "rescap" / f"res_{corner.res}__cap_{corner.cap}"
    files = [
        continuous / f"parameters_fet_{corner.process}.spice",
        continuous / f"parameters_res_{PARAMETER_NAMES[corner.res]}.spice",
        continuous / f"parameters_cap_{PARAMETER_NAMES[corner.cap]}.spice",
        *[continuous / f"{name}.spice" for name in MODEL_FILES],
        combined / "corners" / f"{corner.process}.spice",
        combined / "corners" / corner.process / "specialized_cells.spice",
        rescap.with_name(rescap.name + ".spice"),
        rescap.with_name(rescap.name + "__lin.spice"),
    ]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise KitError(f"corner {corner.name} needs model files that are missing: {', '.join(missing)}")

    # Switch process variation off, and mismatch too unless a sample is asked for
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise KitError(f"mismatch seed {seed!r} is not a whole number from 1")
    lines = [f".param MC_MM_SWITCH={0 if seed is None else 1}", ".param MC_PR_SWITCH=0"]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {path}" for path in files]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return lines


def read_deck(path):
    # Read the deck and drop its title line
    path = Path(path)
    if not path.is_file():
        raise KitError(f"ac deck {path} does not exist")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise KitError(f"ac deck {path} has no title line")
    if not any(line.strip().lower() == ".end" for line in lines):
        raise KitError(f"ac deck {path} has no .end line")
    return lines[1:]


def read_netlist(path):
    # Check that the netlist holds the block
    path = Path(path)
    if not path.is_file():
        raise KitError(f"netlist {path} does not exist")
    text = path.read_text(errors="replace").lower()
    if f".subckt {TOP} " not in text:
        raise KitError(f"netlist {path} has no .subckt {TOP}")
    return path.resolve()


def corner_deck(corner, kit, netlist, body):
    """Deck of one corner: its own header, the netlist and the ac deck."""
    lines = [f"* spread run of the ac deck at {corner.name}", *corner_header(corner, kit), f".include {netlist}"]
    return "\n".join(lines + body) + "\n"


def spread(gains_by_corner):
    """Largest range of a code's gain across the corners, and the code that has it."""
    if len(gains_by_corner) < 2:
        raise MeasureError(f"a spread needs at least two corners, got {len(gains_by_corner)}")
    counts = {len(gains) for gains in gains_by_corner.values()}
    if counts != {len(CODES)}:
        raise MeasureError(f"every corner needs {len(CODES)} gains, got {sorted(counts)}")
    ranges = [max(gains[code] for gains in gains_by_corner.values()) - min(gains[code] for gains in gains_by_corner.values())
              for code in CODES]
    worst = max(CODES, key=lambda code: ranges[code])
    return ranges[worst], worst, ranges


def table_text(gains_by_corner, ranges):
    # One row a code, one column a corner
    names = list(gains_by_corner)
    lines = [f"* gain at 1 MHz in dB of each code at each corner, written by pennant spread",
             "code " + " ".join(f"{name:>9}" for name in names) + "     range"]
    for code in CODES:
        cells = " ".join(f"{gains_by_corner[name][code]:9.4f}" for name in names)
        lines.append(f"{code:4d} {cells} {ranges[code]:9.4f}")
    return "\n".join(lines) + "\n"


def run(args):
    # Take the netlist and folder from signoff where not given
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not netlist or not folder:
        raise KitError("give --netlist and --folder, or run under signoff, which sets SIGNOFF_NETLIST and SIGNOFF_DIR")
    netlist = read_netlist(netlist)
    folder = Path(folder)
    corners = load_corners(args.limits)
    kit = spec_kit(args.limits)
    body = read_deck(args.deck)
    launcher = Launcher(find_ngspice(), spice_init(kit) + "set num_threads=1\n")

    # Run the corners one after another, one thread each
    gains_by_corner = {}
    for corner in corners:
        print(f"spread: {corner.name} started", flush=True)
        run_folder = folder / corner.name
        _, log_path = launcher.run(run_folder, "ac", corner_deck(corner, kit, netlist, body))
        try:
            gains_by_corner[corner.name] = code_gains(read_sweeps(run_folder / GAIN_FILE))
        except MeasureError as error:
            raise MeasureError(f"{corner.name}: {error}; see {log_path}") from None
        print(f"spread: {corner.name} read", flush=True)

    # Print the figure and leave the table
    worst, code, ranges = spread(gains_by_corner)
    (folder / TABLE_FILE).write_text(table_text(gains_by_corner, ranges))
    print(f"spread: widest range at code {code}, table in {folder / TABLE_FILE}", flush=True)
    for line in figure_lines({"gain_spread_db": worst}):
        print(line)
    return 0
