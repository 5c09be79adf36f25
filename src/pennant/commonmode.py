"""Output common mode over mismatch."""

import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from pennant.benches import block_lines, read_vcm
from pennant.cells import read_sizing_file
from pennant.extracted import (assemble, check_once, choose_corners, listed, logical_lines, parse_replace,
                               spice_value, subckt_blocks)
from pennant.kit import KitError, load_limits, spec_kit, spice_init
from pennant.measure import MeasureError, read_rows, whole_number
from pennant.operating import (KIT_PREFIX, PREFIX, TOP, Launcher, OperatingError, check_codes, find_ngspice,
                               gain_word, instance_name)
from pennant.spread import corner_header, read_netlist

# Corner of the samples, as signoff runs them
CORNER = "tt"

# Codes of the default run: both ends and both sides of the MSB step
DEFAULT_CODES = (0, 15, 16, 31)

# Cell of the trim and the net that the CMFB drives, on the trim gates and the diode
CMFB_CELL = "pga_cmfb"
TRIM_GATE = "y"
OUTPUTS = ("outp", "outn")
SUPPLY = "vdd"

# Agreement of the trim currents with the mirror ratio times the diode current, without mismatch. The trim and
# diode drains sit within about 15 mV of each other at tt, which leaves them under 0.3 % apart.
MIRROR_TOLERANCE = 0.05

# Files of each run and of the command
OUTPUT_FILE = "commonmode_outputs.txt"
DEVICE_FILE = "commonmode_devices.txt"
OUTPUT_HEADER = ("code", "outp_v", "outn_v")
DEVICE_HEADER = ("code", "device", "id_a")
NETLIST_FILE = "pga_commonmode.spice"
REPORT_FILE = "report.md"
NOMINAL = "nominal"

# Hang limit of one run, which takes seconds on the schematic
HANG_SECONDS = 3600

# Tolerance of the operating point. With the default reltol of 1e-3, Newton stops once the outputs, which only
# the CMFB loop holds, move by less than about 1 mV a step, and KLU and Sparse then part by 2.3 mV at code 0.
RELTOL = 1e-6

# Include lines that the netlist reader follows
INCLUDE_KEYWORDS = (".include", ".inc")


@dataclass(frozen=True)
class Device:
    """One kit device of the flattened block."""

    path: str
    cell: str
    model: str
    local: dict
    nets: dict
    parameters: dict

    @property
    def probe(self):
        # Name the drain current of the kit's inner instance
        return f"@{instance_name(self.path, self.model)}[id]"

    def size(self, key, default=None):
        """Value of a size parameter, w, l or m, as the line gives it."""
        text = self.parameters.get(key)
        if text is None:
            if default is None:
                raise KitError(f"device {self.path} gives no {key}")
            return default
        try:
            value = spice_value(text)
        except ValueError:
            raise KitError(f"device {self.path} gives {key} = {text!r}, which is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise KitError(f"device {self.path} gives {key} = {text}, not a positive number")
        return value

    @property
    def width(self):
        # Whole width, since ngspice's m multiplies the device and the kit's mult does not
        return self.size("w") * self.size("m", 1.0)


@dataclass(frozen=True)
class Probes:
    """Trim devices of each output and the diode devices on the trim gate net."""

    trims: dict
    diodes: list

    @property
    def devices(self):
        return [device for side in OUTPUTS for device in self.trims[side]] + self.diodes

    def mirror_ratio(self):
        """Width of both trims over the width of the diode, refusing devices of another length."""
        lengths = {device.size("l") for device in self.devices}
        if max(lengths) - min(lengths) > 1e-9 * max(lengths):
            raise KitError(f"the trim and diode devices have the lengths {', '.join(f'{value:g}' for value in sorted(lengths))}, "
                           "so their currents do not scale with their widths alone")
        trims = sum(device.width for side in OUTPUTS for device in self.trims[side])
        return trims / sum(device.width for device in self.diodes)


@dataclass
class Point:
    """Operating point of one code in one run."""

    outp_v: float
    outn_v: float
    trim_a: dict
    diode_a: float

    @property
    def common_v(self):
        return 0.5 * (self.outp_v + self.outn_v)


@dataclass
class Run:
    """One run, without mismatch or one mismatch sample."""

    label: str
    seed: int | None
    seconds: float = math.nan
    points: dict = field(default_factory=dict)
    error: str = ""


def register(subparsers):
    parser = subparsers.add_parser("commonmode",
                                   help="run the operating point over mismatch samples and report the output "
                                        "common mode and the trim current of each side")
    parser.add_argument("--limits", default="signoff/pga.limits.toml", help="specification with the corners")
    parser.add_argument("--schematic", default="netlist/pga.spice", help="schematic netlist of the block")
    parser.add_argument("--replace", action="append", metavar="NAME=PATH",
                        help="subcircuit and the extracted netlist that replaces it, as for pennant extracted; "
                             "give it once for each subcircuit, or not at all for the schematic alone")
    parser.add_argument("--sizing", default="build/pga/sizing.json", help="sizing file with the trim current and vcm")
    parser.add_argument("--spec", default="specs/pga.toml", help="design file with trim_range")
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples, with the seeds 1 to N")
    parser.add_argument("--codes", default=",".join(map(str, DEFAULT_CODES)), help="comma-separated gain codes")
    parser.add_argument("--out", required=True, help="folder for the netlist, the runs and the report")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    parser.set_defaults(run=run)


# Inputs

def parse_codes(text):
    # Read the comma-separated codes
    try:
        codes = [int(part) for part in text.split(",")]
    except ValueError:
        raise KitError(f"--codes {text!r} is not a comma-separated list of whole numbers") from None
    return check_codes(codes)


def trim_range(sizing_path, spec_path):
    """(least, centre, greatest) trim current in A that the sizing allows each side."""
    data = read_sizing_file(sizing_path)
    try:
        centre = data["choice"]["cmfb"]["trim_current"]
    except (KeyError, TypeError):
        raise KitError(f"sizing file {sizing_path} has no choice.cmfb.trim_current") from None
    if isinstance(centre, bool) or not isinstance(centre, (int, float)) or not math.isfinite(centre) or centre <= 0:
        raise KitError(f"sizing file {sizing_path} gives trim_current = {centre!r}, not a positive number")
    table = load_limits(spec_path).get("pga")
    share = table.get("trim_range") if isinstance(table, dict) else None
    if isinstance(share, bool) or not isinstance(share, (int, float)) or not 0 < share < 1:
        raise KitError(f"design file {spec_path} has no [pga] trim_range between 0 and 1 (found {share!r})")
    return centre * (1 - share), centre, centre * (1 + share)


def check_samples(samples):
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise KitError(f"--samples {samples!r} must be a whole number from 1")
    return samples


# Netlist reading

def read_cells(path, cells=None, seen=None):
    """{cell: (ports, [words of each element line])} of a netlist and of every file it includes."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"netlist {path} does not exist")
    cells = {} if cells is None else cells
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise KitError(f"netlist {path} is included twice")
    seen.add(path.resolve())
    text = path.read_text(errors="replace")
    _, blocks = subckt_blocks(text, f"netlist {path}")
    _, logical = logical_lines(text)

    # Follow the includes outside the blocks
    inside = [(first, last) for spans in blocks.values() for first, last, _ in spans]
    for first, _, words in logical:
        if words and words[0].lower() in INCLUDE_KEYWORDS and not any(a <= first <= b for a, b in inside):
            if len(words) != 2:
                raise KitError(f"netlist {path} line {first + 1} is an include without one file: {' '.join(words)!r}")
            included = Path(words[1].strip("\"'"))
            read_cells(included if included.is_absolute() else path.parent / included, cells, seen)

    # Keep the element lines of each block
    for name, spans in blocks.items():
        if name in cells or len(spans) > 1:
            raise KitError(f"netlist {path} defines .subckt {name} a second time")
        first, last, ports = spans[0]
        body = [words for start, _, words in logical
                if first < start < last and words and not words[0].startswith(("*", "."))]
        nested = [words for start, _, words in logical if first < start < last and words
                  and words[0].lower() == ".subckt"]
        if nested:
            raise KitError(f"netlist {path}: .subckt {name} holds the .subckt {nested[0][1]}, which is not read")
        cells[name] = (ports, body)
    return cells


def flatten(cells, top=TOP, prefix=PREFIX):
    """Every kit device under top, with the nets of the testbench, the top's ports being its own nets."""
    if top not in cells:
        raise KitError(f"the netlist has no .subckt {top}")
    ports, _ = cells[top]
    found = []
    walk(cells, top, prefix, {port: port for port in ports}, found, (top,))
    return found


def walk(cells, cell, path, nets, found, stack):
    # Add the cell's own devices, then descend
    _, body = cells[cell]
    for words in body:
        letter = words[0][0].lower()
        if letter == "m":
            raise KitError(f"cell {cell} holds the bare MOSFET line {words[0]}, which this reader does not probe; "
                           "the kit's devices are X lines")
        if letter != "x":
            continue

        # Take the words before the first parameter, since a quoted value such as nrd='0.29 / W' holds spaces
        split = next((index for index, word in enumerate(words) if "=" in word), len(words))
        positional = words[:split]
        if len(positional) < 3:
            raise KitError(f"cell {cell}: instance line {' '.join(words)!r} is garbled")
        name, pins, target = positional[0].lower(), [word.lower() for word in positional[1:-1]], positional[-1].lower()
        here = f"{path}.{name}"
        named = [nets.get(pin, f"{path}.{pin}") for pin in pins]
        if target in cells:
            ports, _ = cells[target]
            if len(ports) != len(pins):
                raise KitError(f"cell {cell}: {words[0]} gives {len(pins)} pins to {target}, which has {len(ports)}")
            if target in stack:
                raise KitError(f"cell {cell}: {words[0]} places {target}, which contains itself")
            walk(cells, target, here, dict(zip(ports, named)), found, stack + (target,))
        elif target.startswith(KIT_PREFIX):
            if len(pins) != 4:
                raise KitError(f"cell {cell}: kit device {words[0]} has {len(pins)} terminals, not d g s b")
            parameters = {}
            for word in words[split:]:
                key, equals, value = word.partition("=")
                if equals:
                    parameters[key.lower()] = value
            found.append(Device(here, cell, target, dict(zip("dgsb", pins)), dict(zip("dgsb", named)), parameters))
        else:
            raise KitError(f"cell {cell}: {words[0]} places {target}, which is neither a cell of the netlist "
                           "nor a kit device")


def find_probes(devices, cell=CMFB_CELL, gate=TRIM_GATE):
    """Trim devices of each output and the diode, found by their terminals, since Magic renames devices.

    A trim device of cell has its gate on the net gate, its drain or source on
    outp or outn and the other on vdd. The diode has its gate and its drain or
    source on the net gate and the other on vdd. Holding the other terminal to
    vdd fixes the direction of each current, since ngspice gives a MOSFET's id
    in the direction in which it conducts, so that a device drawn with drain
    and source swapped reads the same as one that is not. A dummy with its
    drain and source on one net is left out.
    """
    trims = {side: [] for side in OUTPUTS}
    diodes = []
    gated = [device for device in devices if device.cell == cell and device.local["g"] == gate]
    if not gated:
        raise KitError(f"no device of {cell} has its gate on {gate}")
    for device in gated:
        # Skip a dummy whose drain and source are one net, since it carries no current
        if device.nets["d"] == device.nets["s"]:
            continue
        outputs = [terminal for terminal in "ds" if device.nets[terminal] in OUTPUTS]
        diode = [terminal for terminal in "ds" if device.local[terminal] == gate]
        if len(outputs) == 2:
            raise KitError(f"device {device.path} of {cell} has both its drain and its source on the outputs")
        ends = outputs or diode
        if not ends:
            continue

        # Hold the other end to the supply
        other = "s" if ends[0] == "d" else "d"
        if device.nets[other] != SUPPLY:
            raise KitError(f"device {device.path} of {cell} has its gate on {gate} and its {other} on "
                           f"{device.nets[other]}, not on {SUPPLY}, so the direction of its current is not known")
        if "pfet" not in device.model:
            raise KitError(f"device {device.path} on the trim gate is {device.model}, and the trim is a PMOS pair")
        if outputs:
            trims[device.nets[outputs[0]]].append(device)
        else:
            diodes.append(device)
    for side in OUTPUTS:
        if not trims[side]:
            raise KitError(f"no device of {cell} has its gate on {gate} and its drain or source on {side}")
    if not diodes:
        raise KitError(f"no device of {cell} has its gate and its drain or source on {gate}")
    return Probes(trims, diodes)


# Decks and their output

def sample_deck(label, corner, kit, netlist, vcm, codes, probes, seed):
    """ngspice deck of one run: the operating point at each code, the outputs and each probe's current."""
    lines = [f"* pennant commonmode: {label} at {corner.name}", *corner_header(corner, kit, seed),
             f'.include "{netlist}"', *block_lines(vcm), "", "* Both inputs at the common-mode reference",
             f"vinp inp 0 dc {vcm:g}", f"vinn inn 0 dc {vcm:g}", "", "* Converge the outputs tightly",
             f".options reltol={RELTOL:g}", "", ".control", "set num_threads=1",
             f"echo {' '.join(OUTPUT_HEADER)} > {OUTPUT_FILE}", f"echo {' '.join(DEVICE_HEADER)} > {DEVICE_FILE}"]
    for code in codes:
        lines += ["", f"* Code {code}", *gain_word(code, corner.vdd), "op",
                  "let outp_v = v(outp)", "let outn_v = v(outn)", f"echo {code} $&outp_v $&outn_v >> {OUTPUT_FILE}"]
        for index, device in enumerate(probes.devices):
            lines += [f"let probe = {device.probe}", f"echo {code} {index} $&probe >> {DEVICE_FILE}"]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_points(folder, codes, probes):
    """{code: Point} of one run folder."""
    folder = Path(folder)
    outputs = {}
    for code_value, outp_v, outn_v in read_rows(folder / OUTPUT_FILE, 3, "output", header=OUTPUT_HEADER):
        code = whole_number(code_value, f"output file {folder / OUTPUT_FILE}")
        if code not in codes or code in outputs:
            raise MeasureError(f"output file {folder / OUTPUT_FILE} gives code {code}, which is not run or repeats")
        outputs[code] = (outp_v, outn_v)
    devices = probes.devices
    currents = {}
    for code_value, index_value, current in read_rows(folder / DEVICE_FILE, 3, "device", header=DEVICE_HEADER):
        where = f"device file {folder / DEVICE_FILE}"
        key = (whole_number(code_value, where), whole_number(index_value, where))
        if key[0] not in codes or not 0 <= key[1] < len(devices) or key in currents:
            raise MeasureError(f"{where} gives device {key[1]} at code {key[0]}, which is not probed or repeats")
        currents[key] = current

    # Sum each side's trims and the diode at every code
    points = {}
    for code in codes:
        if code not in outputs:
            raise MeasureError(f"output file {folder / OUTPUT_FILE} has no code {code}")
        missing = [index for index in range(len(devices)) if (code, index) not in currents]
        if missing:
            raise MeasureError(f"device file {folder / DEVICE_FILE} has no current of {devices[missing[0]].path} "
                               f"at code {code}")
        by_path = {device.path: currents[(code, index)] for index, device in enumerate(devices)}
        trim = {side: sum(by_path[device.path] for device in probes.trims[side]) for side in OUTPUTS}
        diode = sum(by_path[device.path] for device in probes.diodes)
        points[code] = Point(*outputs[code], trim, diode)
    return points


def run_one(launcher, run, deck, folder, codes, probes):
    """Run one deck and read it, keeping a failure as the run's error."""
    print(f"commonmode: {run.label} started", flush=True)
    start = time.monotonic()
    try:
        launcher.run(folder, "op", deck)
        run.points = read_points(folder, codes, probes)
    except OperatingError as error:
        run.error = str(error)
    except MeasureError as error:
        run.error = f"{error}; see {folder / 'op.log'}"
    run.seconds = time.monotonic() - start
    if run.error:
        print(f"commonmode: {run.label} failed after {run.seconds:.0f} s: {run.error}", flush=True)
    else:
        print(f"commonmode: {run.label} done in {run.seconds:.0f} s", flush=True)
    return run


def run_all(jobs, runs, decks, out, codes, probes, kit):
    """Run every deck, at most jobs at once, one ngspice thread each."""
    if jobs < 1:
        raise KitError(f"--jobs {jobs} must be at least 1")
    launcher = Launcher(find_ngspice(), spice_init(kit) + "set num_threads=1\n", hang_seconds=HANG_SECONDS)
    executor = ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = [executor.submit(run_one, launcher, run, decks[run.label], out / run.label, codes, probes)
                   for run in runs]
        done = [future.result() for future in futures]
    except BaseException:
        launcher.stop()
        executor.shutdown(wait=True, cancel_futures=True)
        raise
    executor.shutdown(wait=True)
    return done


# Statistics and misses

@dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float
    least: float
    greatest: float


def spread(values):
    """Mean, sample standard deviation, least and greatest of the values."""
    values = list(values)
    if not values:
        raise KitError("a spread needs at least one value")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else math.nan
    return Spread(mean, sigma, min(values), max(values))


@dataclass(frozen=True)
class Miss:
    label: str
    code: int
    side: str
    current: float
    bound: float

    def describe(self):
        where = "below the least" if self.current < self.bound else "above the greatest"
        return (f"{self.label}, code {self.code}, {self.side}: {self.current * 1e6:.2f} uA, "
                f"{abs(self.current - self.bound) * 1e6:.2f} uA {where} trim current {self.bound * 1e6:.2f} uA")


def misses(runs, bounds):
    """Every run, code and side whose trim current lies outside the trim range."""
    least, _, greatest = bounds
    found = []
    for run in runs:
        for code, point in run.points.items():
            for side in OUTPUTS:
                current = point.trim_a[side]
                if current < least:
                    found.append(Miss(run.label, code, side, current, least))
                elif current > greatest:
                    found.append(Miss(run.label, code, side, current, greatest))
    return found


@dataclass(frozen=True)
class MirrorCheck:
    code: int
    trims: float
    expected: float

    @property
    def ratio(self):
        return self.trims / self.expected if self.expected else math.nan

    @property
    def holds(self):
        return math.isfinite(self.ratio) and abs(self.ratio - 1) <= MIRROR_TOLERANCE


def mirror_checks(nominal, mirror_ratio):
    """Sum of both trim currents against the mirror ratio times the diode current, at each code."""
    return [MirrorCheck(code, sum(point.trim_a.values()), mirror_ratio * point.diode_a)
            for code, point in nominal.points.items()]


# Report

def micro(value):
    return f"{value * 1e6:.2f}" if math.isfinite(value) else "n/a"


def milli(value):
    return f"{value * 1e3:.2f}" if math.isfinite(value) else "n/a"


def report_text(command, netlist, replacements, nominal, samples, bounds, probes, codes, vcm, sources):
    """Markdown report of the output common mode and the trim currents over the samples.

    sources is (sizing path, design path), from which bounds came.
    """
    least, centre, greatest = bounds
    sizing_path, spec_path = sources
    held = (f"the schematic with {', '.join(f'`{name}` from `{path}`' for name, path in replacements)}"
            if replacements else "the schematic alone")
    seeds = "the seed 1" if len(samples) == 1 else f"the seeds 1 to {len(samples)}"
    code_words = f"code {codes[0]}" if len(codes) == 1 else f"codes {listed(map(str, codes))}"
    lines = [f"Generated by `{command}`. Do not edit.", "",
             "# Output common mode and trim current over mismatch", "",
             f"The netlist `{netlist}`, {held}, ran the operating point at {code_words} at {CORNER} with both "
             f"inputs at vcm = {vcm:g} V, once without mismatch and once for each of {len(samples)} mismatch "
             f"samples with {seeds}. Each sample has the header of signoff's samples (`MC_MM_SWITCH=1`, "
             "`.option seed=N` and the kit's continuous models), and every operating point converges with "
             f"reltol = {RELTOL:g}, tighter than the default of the ac deck. The output common mode is "
             "(v(outp) + v(outn)) / 2. The trim current of a side is the sum of the drain currents of its trim "
             "devices, each from vdd into outp or outn. Sigma is the sample standard deviation.", "",
             f"The trim range of the sizing is {micro(least)} to {micro(greatest)} uA on each side, the trim "
             f"current of {micro(centre)} uA in `{sizing_path}` moved by the share `trim_range` of `{spec_path}` "
             "either way.", ""]

    # Add the output common mode of each code
    lines += ["## Output common mode", "",
              "| Code | Nominal (V) | Mean (V) | Sigma (mV) | Least (V) | Greatest (V) | Mean less vcm (mV) |",
              "|---|---|---|---|---|---|---|"]
    for code in codes:
        values = spread(run.points[code].common_v for run in samples)
        lines.append(f"| {code} | {nominal.points[code].common_v:.4f} | {values.mean:.4f} | {milli(values.sigma)} | "
                     f"{values.least:.4f} | {values.greatest:.4f} | {milli(values.mean - vcm)} |")
    lines.append("")

    # Add the trim current of each side and code
    lines += ["## Trim current", "",
              "| Code | Side | Nominal (uA) | Mean (uA) | Sigma (uA) | Least (uA) | Greatest (uA) | Samples outside |",
              "|---|---|---|---|---|---|---|---|"]
    for code in codes:
        for side in OUTPUTS:
            currents = [run.points[code].trim_a[side] for run in samples]
            values = spread(currents)
            outside = sum(1 for value in currents if not least <= value <= greatest)
            lines.append(f"| {code} | {side} | {micro(nominal.points[code].trim_a[side])} | {micro(values.mean)} | "
                         f"{micro(values.sigma)} | {micro(values.least)} | {micro(values.greatest)} | {outside} |")
    lines.append("")

    # Add the probe check
    ratio = probes.mirror_ratio()
    checks = mirror_checks(nominal, ratio)
    counts = ", ".join(f"{len(probes.trims[side])} on {side}" for side in OUTPUTS)
    lines += ["## Probe check", "",
              f"The trim devices are those of `{CMFB_CELL}` with the gate on `{TRIM_GATE}` and the drain or source "
              f"on an output ({counts}), and the diode is the {len(probes.diodes)} of them with the gate and the "
              f"drain or source on `{TRIM_GATE}`. Their widths give a mirror ratio of {ratio:.4f}. Without "
              f"mismatch, the two trim currents must add up to the ratio times the diode current within "
              f"{MIRROR_TOLERANCE:.0%}.", "",
              "| Code | Both trims (uA) | Ratio times diode (uA) | Quotient |", "|---|---|---|---|"]
    for check in checks:
        lines.append(f"| {check.code} | {micro(check.trims)} | {micro(check.expected)} | {check.ratio:.4f} |")
    lines.append("")

    # List every miss
    found = misses([nominal, *samples], bounds)
    failed_checks = [check for check in checks if not check.holds]
    lines += ["## Misses", ""]
    if not found and not failed_checks:
        lines.append("Every run keeps both trim currents inside the trim range at every code, and the probe check holds.")
    for miss in found:
        lines.append(f"- {miss.describe()}")
    for check in failed_checks:
        lines.append(f"- probe check at code {check.code}: the quotient is {check.ratio:.4f}, "
                     f"more than {MIRROR_TOLERANCE:.0%} from 1")
    lines.append("")

    # Add the wall time of the runs
    times = [f"{value:.0f}" for value in (min(run.seconds for run in samples), max(run.seconds for run in samples))]
    each = f"{times[0]} s" if times[0] == times[1] else f"{times[0]} to {times[1]} s"
    lines += ["## Run times", "",
              f"The run without mismatch took {nominal.seconds:.0f} s, and the samples took {each} each, on one "
              "ngspice thread with other runs beside them."]
    return "\n".join(lines) + "\n"


# Command

def command_line(args):
    # Spell the command as run, for the report's first line
    parts = ["pennant commonmode", f"--limits {args.limits}", f"--schematic {args.schematic}",
             *[f"--replace {text}" for text in args.replace or []], f"--sizing {args.sizing}", f"--spec {args.spec}",
             f"--samples {args.samples}", f"--codes {args.codes}", f"--out {args.out}", f"--jobs {args.jobs}"]
    return " ".join(parts)


def run(args):
    # Check every input before the first run
    samples = check_samples(args.samples)
    codes = parse_codes(args.codes)
    replacements = [parse_replace(text) for text in args.replace or []]
    check_once([name for name, _ in replacements])
    command = command_line(args)
    corner = choose_corners(args.limits, CORNER)[0]
    kit = spec_kit(args.limits)
    bounds = trim_range(args.sizing, args.spec)
    vcm = read_vcm(args.sizing)
    read_netlist(args.schematic)

    # Write the netlist, with the extracted blocks where given, and find the probes in it
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    report = out / REPORT_FILE
    report.unlink(missing_ok=True)
    netlist = Path(args.schematic)
    if replacements:
        netlist = out / NETLIST_FILE
        netlist.write_text(assemble(args.schematic, replacements, command))
    netlist = read_netlist(netlist)
    probes = find_probes(flatten(read_cells(netlist)))
    probes.mirror_ratio()
    print(f"commonmode: netlist {netlist}, trim devices {len(probes.trims['outp'])} on outp and "
          f"{len(probes.trims['outn'])} on outn, diode devices {len(probes.diodes)}", flush=True)

    # Write every deck, then run them
    runs = [Run(NOMINAL, None)] + [Run(f"sample_{seed}", seed) for seed in range(1, samples + 1)]
    decks = {item.label: sample_deck(item.label, corner, kit, netlist, vcm, codes, probes, item.seed) for item in runs}
    done = run_all(args.jobs, runs, decks, out, codes, probes, kit)
    failed = [item for item in done if item.error]
    if failed:
        raise KitError(f"{len(failed)} of {len(done)} runs failed, first {failed[0].label}: {failed[0].error}")

    # Write the report, which lists every miss, and print the misses
    nominal, *sampled = done
    report.write_text(report_text(command, netlist, replacements, nominal, sampled, bounds, probes, codes, vcm,
                                  (args.sizing, args.spec)))
    found = misses(done, bounds)
    checks = [check for check in mirror_checks(nominal, probes.mirror_ratio()) if not check.holds]
    for miss in found:
        print(f"commonmode: miss: {miss.describe()}", flush=True)
    for check in checks:
        print(f"commonmode: miss: probe check at code {check.code}, quotient {check.ratio:.4f}", flush=True)
    print(f"commonmode: {len(found) + len(checks)} misses, report in {report}", flush=True)
    return 0
