"""AC deck on extracted cells."""

import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from pennant.benches.ac import COMMON_FILE
from pennant.kit import KitError, load_corners, spec_kit, spice_init
from pennant.measure import MeasureError, ac
from pennant.measure.ac import GAIN_FILE, code_gains, peaking_db, read_common, read_sweeps
from pennant.operating import CODES, Launcher, OperatingError, find_ngspice
from pennant.spread import corner_header, read_deck, read_netlist

# Views the command runs, the plain schematic first since its runs are short
VIEWS = ("schematic", "extracted")

# Figures of the ac bench, in the order of pennant measure ac
FIGURES = ("codes_monotonic", "span_db", "gain_error_db", "peaking_db", "bw_top_mhz", "supply_ma")

# Decimals of each figure in the report
FIGURE_DIGITS = {"codes_monotonic": 0}

# Codes whose output common mode the report gives beside the figures
COMMON_CODES = (0, 15, 16, 31)
COMMON_DIGITS = 4

# Files the command leaves under its output folder
NETLIST_FILE = "pga_extracted.spice"
REPORT_FILE = "report.md"

# Hang limit of one run
HANG_SECONDS = 4 * 3600

# Port nets of the arrays whose wiring capacitance is summed, each with its partner
CAP_PARTNERS = {"outp": "outn", "outn": "outp", "g1p": "g1n", "g1n": "g1p", "g2p": "g2n", "g2n": "g2p"}
CAP_GROUND = "vss"

# Scale letters of SPICE values, longest first
SCALES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
          ("p", 1e-12), ("f", 1e-15))

# Subcircuit names, as a --replace argument gives them
NAME_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


@dataclass
class Outcome:
    """One ac run of one view at one corner."""

    view: str
    corner: str
    seconds: float = math.nan
    figures: dict = field(default_factory=dict)
    gains: list = field(default_factory=list)
    commons: list = field(default_factory=list)
    error: str = ""


def register(subparsers):
    parser = subparsers.add_parser("extracted", help="run the ac deck with an extracted cell in place of its schematic")
    parser.add_argument("--limits", default="signoff/pga.limits.toml", help="specification with the corners")
    parser.add_argument("--deck", default="benches/ac.sp", help="ac deck to run")
    parser.add_argument("--schematic", default="netlist/pga.spice", help="schematic netlist of the block")
    parser.add_argument("--replace", action="append", metavar="NAME=PATH",
                        help="subcircuit and the extracted netlist that replaces it; give it once for each subcircuit")
    parser.add_argument("--out", help="folder for the netlist, the runs and the report")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    parser.add_argument("--corners", help="comma-separated corners to run (default: all of the specification)")
    parser.add_argument("--caps", metavar="NETLIST",
                        help="only print the wiring capacitance of each port net of this extracted pga_arrays")
    parser.add_argument("--pair", action="append", metavar="NET:PARTNER",
                        help="with --caps, a port net and its partner to sum in place of the arrays' own, once for each net")
    parser.add_argument("--peaking", nargs="+", metavar="FOLDER",
                        help="only print the peaking of every code from the output folders of earlier runs, side by side")
    parser.set_defaults(run=run)


# Netlist assembly

def parse_replace(text):
    """Subcircuit name and path of a NAME=PATH argument."""
    name, equals, path = (text or "").partition("=")
    if not equals or not NAME_PATTERN.fullmatch(name) or not path.strip():
        raise KitError(f"--replace {text!r} is not NAME=PATH, for example pga_arrays=build/extracted/pga_arrays.spice")
    return name.lower(), Path(path.strip())


def parse_replacements(texts):
    """[(name, path)] of the NAME=PATH arguments, in the order given, refusing a name given twice."""
    if not texts:
        raise KitError("give --replace NAME=PATH at least once")
    replacements = [parse_replace(text) for text in texts]
    check_once([name for name, _ in replacements])
    return replacements


def check_once(names):
    # Refuse a subcircuit named twice
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise KitError(f"--replace names {', '.join(repeated)} more than once; give each subcircuit one extracted netlist")


def logical_lines(text):
    """(first line index, last line index, words) of each SPICE line with its + continuations."""
    lines = text.splitlines()
    found = []
    index = 0
    while index < len(lines):
        words = lines[index].split()
        last = index
        while last + 1 < len(lines) and lines[last + 1].startswith("+"):
            last += 1
            words += lines[last][1:].split()
        found.append((index, last, words))
        index = last + 1
    return lines, found


def subckt_blocks(text, where):
    """{name: [(first line, last line, ports)]} of the top-level .subckt blocks of a netlist."""
    lines, logical = logical_lines(text)
    blocks = {}
    depth = 0
    for first, last, words in logical:
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if len(words) < 2:
                raise KitError(f"{where} line {first + 1} is a .subckt line without a name")
            if depth == 0:
                name = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word]
                start = first
            depth += 1
        elif keyword == ".ends":
            if depth == 0:
                raise KitError(f"{where} line {first + 1} has an .ends without a .subckt")
            depth -= 1
            if depth == 0:
                blocks.setdefault(name, []).append((start, last, ports))
    if depth:
        raise KitError(f"{where} ends inside .subckt {name}, with no .ends")
    return lines, blocks


def check_closed(text, where):
    """Refuse a netlist without a .subckt or with one that has no .ends, as a file cut short would be."""
    _, blocks = subckt_blocks(text, where)
    if not blocks:
        raise KitError(f"{where} has no .subckt")


def one_block(blocks, name, where):
    # Find exactly one block of the name
    found = blocks.get(name, [])
    if not found:
        raise KitError(f"{where} has no .subckt {name} (it has {', '.join(sorted(blocks)) or 'none'})")
    if len(found) > 1:
        raise KitError(f"{where} defines .subckt {name} {len(found)} times")
    return found[0]


def assemble(schematic_path, replacements, command):
    """Text of the schematic netlist with each named block replaced by an include of its extracted netlist.

    replacements is [(name, path)] as parse_replacements gives it.
    """
    schematic_path = Path(schematic_path)
    if not schematic_path.is_file():
        raise KitError(f"schematic netlist {schematic_path} does not exist")
    if not replacements:
        raise KitError("no subcircuit to replace")
    where = f"schematic netlist {schematic_path}"
    lines, blocks = subckt_blocks(schematic_path.read_text(errors="replace"), where)
    names = [name for name, _ in replacements]
    check_once(names)

    # Find each block in the schematic and in its extracted netlist
    spans = []
    defined = {name: where for name in blocks if name not in names}
    for name, extracted_path in replacements:
        extracted_path = Path(extracted_path)
        if not extracted_path.is_file():
            raise KitError(f"extracted netlist {extracted_path} does not exist")
        first, last, ports = one_block(blocks, name, where)
        extracted_where = f"extracted netlist {extracted_path}"
        _, extracted_blocks = subckt_blocks(extracted_path.read_text(errors="replace"), extracted_where)
        _, _, extracted_ports = one_block(extracted_blocks, name, extracted_where)

        # Hold the extracted ports to the schematic's order
        if extracted_ports != ports:
            raise KitError(f".subckt {name} in {extracted_path} has ports {' '.join(extracted_ports)}, "
                           f"the schematic in {schematic_path} has {' '.join(ports)} in this order")

        # Refuse a subcircuit that two of the files would define
        for block in extracted_blocks:
            if block in defined:
                raise KitError(f".subckt {block} is defined in {extracted_where} and in {defined[block]}, "
                               "so ngspice would read it twice")
            defined[block] = extracted_where
        spans.append((first, last, name, extracted_path))

    # Put each include where its block was
    text_lines = []
    start = 0
    for first, last, name, extracted_path in sorted(spans):
        text_lines += lines[start:first]
        text_lines += [f"* {name} extracted, from {extracted_path}", f'.include "{extracted_path.resolve()}"']
        start = last + 1
    text_lines += lines[start:]
    sources = ", ".join(f"{name} from {path}" for name, path in replacements)
    head = [f"* generated by {command}: {schematic_path} with {sources}. Do not edit."]
    return "\n".join(head + text_lines) + "\n"


def element_counts(path):
    """(resistors, capacitors) of a netlist, one a logical R or C line."""
    _, logical = logical_lines(Path(path).read_text(errors="replace"))
    letters = [words[0][0].lower() for _, _, words in logical if words]
    return letters.count("r"), letters.count("c")


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


# Runs

def choose_corners(limits, names):
    """Corners of the specification, all of them or those named in a comma-separated list."""
    corners = load_corners(limits)
    if not names:
        return corners
    by_name = {corner.name: corner for corner in corners}
    chosen = [part.strip() for part in names.split(",")]
    for part in chosen:
        if part not in by_name:
            raise KitError(f"corner {part!r} is not in {limits} (corners: {', '.join(by_name)})")
    if len(set(chosen)) != len(chosen):
        raise KitError(f"--corners {names} names a corner twice")
    return [by_name[part] for part in chosen]


def run_deck(view, corner, kit, netlist, body):
    # Put the corner's own header and the netlist before the ac deck
    lines = [f"* {view} run of the ac deck at {corner.name}, written by pennant extracted",
             *corner_header(corner, kit), f'.include "{netlist}"']
    return "\n".join(lines + body) + "\n"


def run_one(launcher, view, corner, deck, folder):
    """Run and measure one view at one corner, keeping a failure as the outcome's error."""
    outcome = Outcome(view, corner.name)
    print(f"{view}: {corner.name} started", flush=True)
    start = time.monotonic()
    try:
        launcher.run(folder, "ac", deck)
    except OperatingError as error:
        outcome.error = str(error)
    outcome.seconds = time.monotonic() - start
    if outcome.error:
        print(f"{view}: {corner.name} failed after {outcome.seconds:.0f} s: {outcome.error}", flush=True)
        return outcome

    # Measure as pennant measure ac does, and keep the gain and output common mode of each code
    try:
        outcome.figures = ac.measure(folder)
        outcome.gains = code_gains(read_sweeps(folder / GAIN_FILE))
        outcome.commons = list(read_common(folder / COMMON_FILE).values())
    except MeasureError as error:
        outcome.error = f"{error}; see {folder / 'ac.log'}"
        print(f"{view}: {corner.name} ran in {outcome.seconds:.0f} s but cannot be measured: {outcome.error}",
              flush=True)
        return outcome
    print(f"{view}: {corner.name} done in {outcome.seconds:.0f} s", flush=True)
    for name in FIGURES:
        print(f"{view}: {corner.name} {name} = {outcome.figures[name]:.6g}", flush=True)
    for code in COMMON_CODES:
        print(f"{view}: {corner.name} common_v at code {code} = {outcome.commons[code]:.6g}", flush=True)
    return outcome


def run_all(jobs, corners, netlists, kit, body, out, views=VIEWS):
    """Outcomes {(view, corner): Outcome} of every view at every corner, at most jobs at once.

    netlists is {view: netlist text}, and the views run in the order given, the first at every corner first.
    """
    if jobs < 1:
        raise KitError(f"--jobs {jobs} must be at least 1")
    # Give each run four hours, since an extracted run of the arrays takes about 25 minutes on one thread
    launcher = Launcher(find_ngspice(), spice_init(kit) + "set num_threads=1\n", hang_seconds=HANG_SECONDS)

    # Write every deck first, so that a missing model file stops the command before any run
    decks = {(view, corner.name): run_deck(view, corner, kit, netlists[view], body)
             for view in views for corner in corners}

    # Queue the schematic runs first, since they are short
    executor = ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = {(view, corner.name): executor.submit(run_one, launcher, view, corner, decks[(view, corner.name)],
                                                        out / view / corner.name)
                   for view in views for corner in corners}
        outcomes = {key: future.result() for key, future in futures.items()}
    except BaseException:
        launcher.stop()
        executor.shutdown(wait=True, cancel_futures=True)
        raise
    executor.shutdown(wait=True)
    return outcomes


# Report

def largest_difference(schematic_values, extracted_values, what="gains"):
    """Largest difference, extracted less schematic, by size, and the code that has it."""
    if len(schematic_values) != len(CODES) or len(extracted_values) != len(CODES):
        raise MeasureError(f"a comparison needs {len(CODES)} {what} of each view, "
                           f"got {len(schematic_values)} and {len(extracted_values)}")
    differences = [extracted - schematic for schematic, extracted in zip(schematic_values, extracted_values)]
    code = max(CODES, key=lambda index: abs(differences[index]))
    return differences[code], code


def shown(value, digits=3):
    return f"{value:.{digits}f}" if math.isfinite(value) else "n/a"


def listed(words):
    # Join words as a sentence does
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def replacement_sentences(replacements):
    """Sentences that say which netlist replaced each block, what each holds and what the runs leave out.

    replacements is [(name, path, (resistors, capacitors))], the counts as element_counts gives them.
    """
    held = [f"with `{name}` replaced by the extracted netlist `{path}`, which holds "
            f"{counted(resistors, 'resistor')} and {counted(capacitors, 'capacitor')}"
            for name, path, (resistors, capacitors) in replacements]
    joined = held[0] if len(held) == 1 else f"{', '.join(held[:-1])}, and {held[-1]}"
    sentences = [f"once {joined}."]

    # Say which wiring parasitics the extracted runs leave out
    missing = []
    for part, index in (("resistance", 0), ("capacitance", 1)):
        without = [f"`{name}`" for name, _, elements in replacements if not elements[index]]
        if len(without) == len(replacements):
            missing.append(f"the wiring {part}")
        elif without:
            missing.append(f"the wiring {part} of {listed(without)}")
    if missing:
        sentences.append(f"The extracted runs therefore leave out {' and '.join(missing)}.")
    return sentences


def report_text(command, outcomes, corners, replacements):
    """Markdown report of the figures, the output common mode, the gain comparison at tt and the run times.

    replacements is [(name, path, (resistors, capacitors))], the counts as element_counts gives them.
    """
    names = listed([name for name, _, _ in replacements])
    opening, *rest = replacement_sentences(replacements)
    lines = [f"Generated by `{command}`. Do not edit.", "",
             f"# AC deck on the schematic and with {names} extracted", "",
             "Each corner below ran the ac deck twice on one ngspice thread, once on the schematic "
             f"netlist and {opening} The figures are those of `pennant measure ac`, and common_v is the output "
             "common mode (v(outp) + v(outn)) / 2 in V at the operating point of the code.", *rest, ""]

    # Add one figure table a corner
    for corner in corners:
        schematic = outcomes[("schematic", corner.name)]
        extracted = outcomes[("extracted", corner.name)]
        lines += [f"## {corner.name}", "", "| Figure | Schematic | Extracted | Difference |", "|---|---|---|---|"]
        for figure in FIGURES:
            before = schematic.figures.get(figure, math.nan)
            after = extracted.figures.get(figure, math.nan)
            digits = FIGURE_DIGITS.get(figure, 3)
            lines.append(f"| {figure} | {shown(before, digits)} | {shown(after, digits)} | "
                         f"{shown(after - before, digits)} |")
        for code in COMMON_CODES:
            before = schematic.commons[code] if schematic.commons else math.nan
            after = extracted.commons[code] if extracted.commons else math.nan
            lines.append(f"| common_v at code {code} | {shown(before, COMMON_DIGITS)} | "
                         f"{shown(after, COMMON_DIGITS)} | {shown(after - before, COMMON_DIGITS)} |")
        if schematic.gains and extracted.gains:
            difference, code = largest_difference(schematic.gains, extracted.gains)
            lines += ["", f"The largest gain difference is {difference:+.3f} dB at code {code}."]
        if schematic.commons and extracted.commons:
            difference, code = largest_difference(schematic.commons, extracted.commons, "common-mode voltages")
            lines += ["", f"The largest common-mode difference over all {len(CODES)} codes is "
                          f"{difference * 1e3:+.2f} mV at code {code}."]
        for outcome in (schematic, extracted):
            if outcome.error:
                lines += ["", f"The {outcome.view} run failed: {outcome.error}"]
        lines.append("")

    # Add the gain of each code at tt
    schematic = outcomes.get(("schematic", "tt"))
    extracted = outcomes.get(("extracted", "tt"))
    lines += ["## Gain of each code at tt", ""]
    if schematic and extracted and schematic.gains and extracted.gains:
        difference, code = largest_difference(schematic.gains, extracted.gains)
        lines += [f"The largest difference at 1 MHz between the two views is {difference:+.3f} dB, at code {code}. "
                  "It is reported here and not judged.", "",
                  "| Code | Schematic (dB) | Extracted (dB) | Difference (dB) |", "|---|---|---|---|"]
        for index in CODES:
            before, after = schematic.gains[index], extracted.gains[index]
            lines.append(f"| {index} | {before:.3f} | {after:.3f} | {after - before:+.3f} |")
    else:
        lines.append("There is no comparison, since tt was not run or one of its runs failed.")
    lines.append("")

    # Add the wall time of every run
    lines += ["## Run times", "", "Each time is the wall time of one ngspice run on one thread, "
              "with other runs beside it on the same machine.", "",
              "| Corner | Schematic (s) | Extracted (s) |", "|---|---|---|"]
    for corner in corners:
        times = [shown(outcomes[(view, corner.name)].seconds, 0) for view in VIEWS]
        lines.append(f"| {corner.name} | {times[0]} | {times[1]} |")
    return "\n".join(lines) + "\n"


# Wiring capacitance

def spice_value(text):
    # Read a SPICE number with an optional scale letter
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(text)
    digits, suffix = match.groups()
    value = float(digits)
    for letters, scale in SCALES:
        if suffix.lower().startswith(letters):
            return value * scale
    if suffix:
        raise ValueError(text)
    return value


def element_value(words, path, number, kind):
    # Read a positive element value
    if len(words) != 4:
        raise KitError(f"{path} line {number}: unparsed {kind} line, not 'name node node value': {' '.join(words)!r}")
    try:
        value = spice_value(words[3])
    except ValueError:
        raise KitError(f"{path} line {number}: unparsed {kind} line, {words[3]!r} is no value: {' '.join(words)!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise KitError(f"{path} line {number}: {kind} {words[0]} has the value {words[3]}, not a positive one")
    return value


def net_of(node):
    # Name the net of an extracted node, which is NET or NET__...
    return node.split("__", 1)[0].lower()


def wiring_caps(path, partners=CAP_PARTNERS, ground=CAP_GROUND):
    """{net: (to ground, to partner, rest)} in fF of each port net, from the C lines of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"extracted netlist {path} does not exist")
    text = path.read_text(errors="replace")
    check_closed(text, f"extracted netlist {path}")
    sums = {net: [0.0, 0.0, 0.0] for net in partners}
    touched = set()
    count = 0
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue

        # Read one capacitor
        farads = element_value(words, path, line_number, "capacitor")
        count += 1

        # Add it to each port net on one side, leaving out one between two nodes of the same net
        ends = (net_of(words[1]), net_of(words[2]))
        for net, other in (ends, ends[::-1]):
            if net not in sums or net == other:
                continue
            touched.add(net)
            part = 0 if other == ground else 1 if other == partners[net] else 2
            sums[net][part] += farads * 1e15
    if not count:
        raise KitError(f"extracted netlist {path} has no capacitor lines")
    untouched = [net for net in partners if net not in touched]
    if untouched:
        raise KitError(f"no capacitor of {path} touches net {', '.join(untouched)}")
    return {net: tuple(parts) for net, parts in sums.items()}


def parse_pairs(texts):
    """{net: partner} of --pair NET:PARTNER arguments."""
    partners = {}
    for text in texts:
        net, colon, partner = text.lower().partition(":")
        if not colon or not NAME_PATTERN.fullmatch(net) or not NAME_PATTERN.fullmatch(partner) or net == partner:
            raise KitError(f"--pair {text!r} is not NET:PARTNER of two nets, for example outp:outn")
        if net in partners:
            raise KitError(f"--pair gives net {net} twice")
        partners[net] = partner
    return partners


def caps_text(path, sums, partners=CAP_PARTNERS):
    # One row a port net
    lines = [f"wiring capacitance of the port nets of {path} in fF",
             f"{'net':6} {'to vss':>9} {'partner':>8} {'to partner':>11} {'rest':>9} {'total':>9}"]
    for net, (ground, partner, rest) in sums.items():
        lines.append(f"{net:6} {ground:9.3f} {partners[net]:>8} {partner:11.3f} {rest:9.3f} "
                     f"{ground + partner + rest:9.3f}")
    return "\n".join(lines) + "\n"


# Command

def command_line(args):
    # Spell the command as run, for the report's first line
    parts = ["pennant extracted", f"--limits {args.limits}", f"--deck {args.deck}", f"--schematic {args.schematic}",
             *[f"--replace {text}" for text in args.replace], f"--out {args.out}", f"--jobs {args.jobs}"]
    if args.corners:
        parts.append(f"--corners {args.corners}")
    return " ".join(parts)


def code_peaking(folder):
    """Peaking in dB of every code of one ac run folder, code 0 first."""
    path = Path(folder) / GAIN_FILE
    try:
        sweeps = read_sweeps(path)
    except MeasureError as error:
        raise KitError(f"run folder {folder}: {error}") from None
    return [peaking_db(*sweeps[code]) for code in sorted(sweeps)]


def peaking_columns(folders):
    """[(label, corner, [peaking of each code])] of every view and corner that the output folders ran.

    The schematic runs come from the first folder alone, since every folder runs the same schematic.
    """
    columns = []
    for index, folder in enumerate(folders):
        folder = Path(folder)
        if not folder.is_dir():
            raise KitError(f"output folder {folder} does not exist")
        views = ("schematic", "extracted") if index == 0 else ("extracted",)
        for view in views:
            runs = sorted(path for path in (folder / view).glob("*") if path.is_dir())
            if not runs:
                raise KitError(f"output folder {folder} holds no {view} run")
            label = view if view == "schematic" else f"{view} ({folder.name})"
            columns += [(label, run.name, code_peaking(run)) for run in runs]
    return columns


def peaking_text(folders):
    # Lay out one line a code, one column a view and corner
    columns = peaking_columns(folders)
    lines = [f"peaking of every code in dB, from {', '.join(str(folder) for folder in folders)}"]
    for index, (label, corner, _) in enumerate(columns, 1):
        lines.append(f"  column {index}: {label} at {corner}")
    lines.append("code " + " ".join(f"{index:>7}" for index in range(1, len(columns) + 1)))
    for code in range(len(columns[0][2])):
        lines.append(f"{code:4} " + " ".join(f"{values[code]:7.3f}" for _, _, values in columns))
    lines.append("most " + " ".join(f"{max(values):7.3f}" for _, _, values in columns))
    return "\n".join(lines) + "\n"


def run(args):
    # Print the capacitance or peaking table alone when asked
    if args.pair and not args.caps:
        raise KitError("--pair only goes with --caps")
    if args.caps:
        partners = parse_pairs(args.pair) if args.pair else CAP_PARTNERS
        print(caps_text(args.caps, wiring_caps(args.caps, partners), partners), end="")
        return 0
    if args.peaking:
        print(peaking_text(args.peaking), end="")
        return 0
    if not args.replace or not args.out:
        raise KitError("give --replace NAME=PATH and --out FOLDER, or --caps NETLIST, or --peaking FOLDER")

    # Check every input before the first run
    replacements = parse_replacements(args.replace)
    command = command_line(args)
    corners = choose_corners(args.limits, args.corners)
    kit = spec_kit(args.limits)
    body = read_deck(args.deck)
    schematic = read_netlist(args.schematic)
    text = assemble(args.schematic, replacements, command)

    # Write the netlist with the extracted blocks
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    assembled = out / NETLIST_FILE
    assembled.write_text(text)
    counts = []
    for name, path in replacements:
        elements = element_counts(path)
        counts.append((name, path, elements))
        print(f"extracted: {name} from {path}, which holds {counted(elements[0], 'resistor')} and "
              f"{counted(elements[1], 'capacitor')}", flush=True)
    print(f"extracted: netlist {assembled}", flush=True)
    netlists = {"schematic": schematic, "extracted": read_netlist(assembled)}

    # Run both views at every corner, then write the report
    outcomes = run_all(args.jobs, corners, netlists, kit, body, out)
    report = out / REPORT_FILE
    report.write_text(report_text(command, outcomes, corners, counts))
    print(f"extracted: report in {report}", flush=True)
    failed = [f"{key[0]} at {key[1]}" for key, outcome in outcomes.items() if outcome.error]
    if failed:
        raise KitError(f"{len(failed)} of {len(outcomes)} runs failed ({', '.join(failed)}); see {report}")
    return 0
