"""Operating point check and 1 MHz gain."""

import fnmatch
import math
import os
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from pennant.kit import KitError, model_library, spice_init

# Top cell, its instance in the testbench and the gain word
TOP = "pga"
PREFIX = "xdut"
GAIN_BITS = ("g4", "g3", "g2", "g1", "g0")
CODES = tuple(range(2 ** len(GAIN_BITS)))
BENCH_PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn") + GAIN_BITS + ("vcm", "ibias")
KIT_PREFIX = "sky130_fd_pr__"

# Testbench around the block
BIAS_CURRENT = 10e-6
LOAD_CAPACITANCE = 0.5e-12
INPUT_AMPLITUDE = 0.5
GAIN_FREQUENCY = 1e6

# Instance values printed for each device, in the order of the show command
QUANTITIES = ("id", "vgs", "vds", "vdsat", "vth", "gm")

# Device roles, and those that must be saturated where they conduct
ROLES = ("array", "tail", "load", "trim", "cmfb", "bias", "switch", "logic", "dummy")
SATURATED_ROLES = ("array", "tail", "load", "trim", "cmfb", "bias")

# A device is off below 1 % of its largest current, or everywhere if that is below 1 nA
OFF_FRACTION = 0.01
OFF_FLOOR = 1e-9

# End a run that hangs, since a healthy run of 1,000 devices takes about 25 s
HANG_SECONDS = 600

# Show the devices in groups of 32. With 1,005 devices and 32 codes at tt, ngspice
# took 21 s this way, 41 s with one show command per device, 48 s with saved vectors
# and print all, and 16 s for the op runs with nothing shown. A print of each value
# took 193 s on 900 devices.
SHOW_GROUP = 32

# ngspice cuts device names in show tables to 21 characters
SHOWN_LENGTH = 21

# Markers the decks echo around each block
CODE_MARK = "op_code"
GROUP_MARK = "op_group"
END_MARK = "op_end"
GAIN_MARK = "gain_code"
GAIN_VECTOR = "gain_db"

# Parts of ngspice lines that mean a run cannot be trusted, since ngspice exits 0 after most of them
ERROR_PARTS = ("fatal", "aborted", "no matching", "could not find", "no such", "not found", "iteration limit",
               "no convergence", "timestep too small", "singular")


class OperatingError(KitError):
    """An operating point or gain run that cannot be used."""


@dataclass(frozen=True)
class Finding:
    """One device at one code and corner that breaks its expectation."""

    kind: str
    corner: str
    code: int
    device: str
    role: str
    margin_mv: float | None = None

    def describe(self):
        if self.kind == "saturation":
            return f"out of saturation by {-self.margin_mv:.1f} mV"
        if self.kind == "off":
            return "off where it must conduct"
        return "conducts where it must be off"


@dataclass(frozen=True)
class Least:
    """Least saturation margin of one role at one corner."""

    device: str
    code: int
    margin: float
    vds: float
    vdsat: float


@dataclass(frozen=True)
class PendingRow:
    key: str
    corner: str
    pattern: str
    reason: str
    line: int


# Device list

def flatten(cells, top=TOP, prefix=PREFIX):
    """List (path, device) for every kit device under top, with the path as ngspice spells it."""
    if not isinstance(cells, dict) or top not in cells:
        known = ", ".join(sorted(cells)) if isinstance(cells, dict) else "none"
        raise OperatingError(f"cell set has no top cell '{top}' (cells: {known})")
    found = []
    walk(cells, top, prefix.lower(), found, (top,))

    # Check paths are unique
    seen = set()
    for path, _ in found:
        if path in seen:
            raise OperatingError(f"device path {path} occurs twice under {top}")
        seen.add(path)
    return found


def walk(cells, cell, path, found, stack):
    # Add own devices, then descend
    body = cells[cell]
    if not isinstance(body, dict):
        raise OperatingError(f"cell {cell} is not a table")
    for device in body.get("devices", []):
        name = device.get("name")
        model = str(device.get("model", ""))
        if not isinstance(name, str) or not name:
            raise OperatingError(f"cell {cell} has a device without a name")
        if not model.startswith(KIT_PREFIX):
            raise OperatingError(f"cell {cell}, device {name}: model {model!r} is not a sky130 primitive")
        found.append((f"{path}.x{name.lower()}", device))

    for instance in body.get("instances", []):
        name = instance.get("name")
        child = instance.get("cell")
        if not isinstance(name, str) or not name.lower().startswith("x"):
            raise OperatingError(f"cell {cell}: instance name {name!r} does not start with X, "
                                 "so SPICE would not read it as a subcircuit")
        if child not in cells:
            raise OperatingError(f"cell {cell}, instance {name}: cell {child!r} is not in the cell set")
        if child in stack:
            raise OperatingError(f"cell {cell}, instance {name}: cell {child} contains itself")
        walk(cells, child, f"{path}.{name.lower()}", found, stack + (child,))


def instance_name(path, model):
    # Name the inner BSIM4 instance
    return f"m.{path}.m{model.lower()}"


# Decks

def check_codes(codes):
    codes = list(codes)
    if not codes:
        raise OperatingError("no gain code to run")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
            raise OperatingError(f"gain code {code!r} is not a whole number from 0 to {CODES[-1]}")
    if len(set(codes)) != len(codes):
        raise OperatingError(f"gain codes {codes} repeat a code")
    return codes


def subckt_ports(netlist_path, cell):
    # Read a subcircuit's ports
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise OperatingError(f"netlist {netlist_path} does not exist")
    text = netlist_path.read_text(errors="replace")
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            return [word.lower() for word in words[2:] if "=" not in word]
    raise OperatingError(f"netlist {netlist_path} has no .subckt {cell}")


def bench_lines(netlist_path, corner, vcm, library, vdd_name, title):
    # Connect the ports by name
    ports = subckt_ports(netlist_path, TOP)
    if sorted(ports) != sorted(BENCH_PORTS):
        raise OperatingError(f".subckt {TOP} in {netlist_path} has ports {' '.join(ports)}, "
                             f"the testbench drives {' '.join(BENCH_PORTS)}")
    nets = {port: port for port in ports}
    nets["vss"] = "0"
    nets["vdd"] = vdd_name
    lines = [
        f"* {title} of {TOP} at corner {corner.name}",
        f'.lib "{library}" {corner.process}',
        f".temp {corner.temp:g}",
        f'.include "{Path(netlist_path).resolve()}"',
        f"{PREFIX} {' '.join(nets[port] for port in ports)} {TOP}",
        f"vsupply {vdd_name} 0 {corner.vdd:g}",
        f"vvcm vcm 0 {vcm:g}",
        f"vinp inp 0 dc {vcm:g} ac {INPUT_AMPLITUDE:g}",
        f"vinn inn 0 dc {vcm:g} ac {INPUT_AMPLITUDE:g} 180",
        f"iref {vdd_name} ibias {BIAS_CURRENT:g}",
        f"cload outp outn {LOAD_CAPACITANCE:g}",
    ]
    lines += [f"v{bit} {bit} 0 0" for bit in GAIN_BITS]
    return lines


def gain_word(code, supply):
    # Set the bits, g4 first
    lines = []
    for index, bit in enumerate(GAIN_BITS):
        level = supply if (code >> (len(GAIN_BITS) - 1 - index)) & 1 else 0.0
        lines.append(f"alter v{bit} dc = {level:g}")
    return lines


def show_groups(devices):
    # Group devices with distinct shown names
    groups = []
    current = []
    shown = set()
    for path, device in devices:
        name = instance_name(path, device["model"])
        if len(current) == SHOW_GROUP or name[:SHOWN_LENGTH] in shown:
            groups.append(current)
            current = []
            shown = set()
        current.append(path)
        shown.add(name[:SHOWN_LENGTH])
    groups.append(current)
    return groups


def op_deck(netlist_path, corner, vcm, codes, devices, library, vdd_name="vdd"):
    """ngspice deck that runs op at each code and shows every device's operating point.

    vdd_name is the testbench net that carries the supply.
    """
    codes = check_codes(codes)
    if not devices:
        raise OperatingError("no device to show")
    for path, _ in devices:
        if not path.startswith(f"{PREFIX}."):
            raise OperatingError(f"device path {path} is not under the testbench instance {PREFIX}")
    models = dict(devices)
    lines = bench_lines(netlist_path, corner, vcm, library, vdd_name, "operating point")
    lines += [".control", "set num_threads=1"]
    shown = " ".join(QUANTITIES)

    # Run op and show each group
    for code in codes:
        lines += gain_word(code, corner.vdd)
        lines += ["op", f"echo {CODE_MARK} {code}"]
        for index, group in enumerate(show_groups(devices)):
            names = " ".join(instance_name(path, models[path]["model"]) for path in group)
            lines += [f"echo {GROUP_MARK} {index}", f"show {names} : {shown}"]
        lines += [f"echo {END_MARK} {code}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gain_deck(netlist_path, corner, vcm, codes, library, vdd_name="vdd"):
    """ngspice deck that prints the differential gain in dB at 1 MHz for each code."""
    codes = check_codes(codes)
    lines = bench_lines(netlist_path, corner, vcm, library, vdd_name, "1 MHz gain")
    lines += [".control", "set num_threads=1"]

    # Print the gain of each code
    for code in codes:
        lines += gain_word(code, corner.vdd)
        lines += [
            "op",
            f"ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}",
            f"let {GAIN_VECTOR} = db(v(outp) - v(outn))",
            f"echo {GAIN_MARK} {code}",
            f"print {GAIN_VECTOR}",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Run output

def error_lines(text):
    # Collect ngspice error lines
    found = []
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or any(part in lowered for part in ERROR_PARTS):
            found.append(line.strip())
    return found


def parse_value(text, what):
    try:
        value = float(text)
    except ValueError:
        raise OperatingError(f"{what} has the garbled value {text!r}") from None
    if not math.isfinite(value):
        raise OperatingError(f"{what} is {text}, not a finite number")
    return value


def parse_code(words, number):
    if len(words) != 2 or not words[1].isdigit():
        raise OperatingError(f"line {number} is a garbled marker: {' '.join(words)!r}")
    return int(words[1])


def parse_op(text, codes, devices):
    """Read the blocks of an op_deck run into {code: {path: {quantity: value}}}."""
    errors = error_lines(text)
    if errors:
        raise OperatingError(f"ngspice wrote an error line: {errors[0]!r}")
    codes = check_codes(codes)
    models = dict(devices)
    groups = show_groups(devices)
    results = {}
    code = None
    group = None
    columns = None

    def close_group(number):
        # Check the last group is complete. ngspice skips a name it cannot find
        # without an error line, so a wrong path shows only as a missing column.
        if group is None:
            return
        for path in groups[group]:
            values = results[code].get(path)
            if values is None:
                raise OperatingError(f"device {path} is missing at code {code} (before line {number})")
            missing = [name for name in QUANTITIES if name not in values]
            if missing:
                raise OperatingError(f"device {path} at code {code} has no {', '.join(missing)} "
                                     f"(before line {number})")

    # Walk markers and show tables
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        head = words[0]
        if head == CODE_MARK:
            if code is not None:
                raise OperatingError(f"the block of code {code} has no end line before line {number}")
            code = parse_code(words, number)
            if code not in codes or code in results:
                raise OperatingError(f"line {number} opens code {code}, which is not expected or repeats")
            results[code] = {}
            group = None
            columns = None
        elif head == GROUP_MARK:
            if code is None:
                raise OperatingError(f"line {number} opens a device group outside a code block")
            close_group(number)
            group = parse_code(words, number)
            if group >= len(groups):
                raise OperatingError(f"line {number} opens group {group}, but the deck has {len(groups)} groups")
            columns = None
        elif head == END_MARK:
            if code is None or parse_code(words, number) != code:
                raise OperatingError(f"line {number} ends a block that is not open: {line.strip()!r}")
            close_group(number)
            code = None
            group = None
            columns = None
        elif group is not None and head == "device":
            columns = [match_shown(name, groups[group], models, code, number) for name in words[1:]]
            for path in columns:
                if path in results[code]:
                    raise OperatingError(f"device {path} repeats at code {code} on line {number}")
                results[code][path] = {}
        elif group is not None and head in QUANTITIES:
            where = f"{head} at code {code} on line {number}"
            if columns is None or len(words) != len(columns) + 1:
                raise OperatingError(f"{where} is garbled: {line.strip()!r}")
            for path, text_value in zip(columns, words[1:]):
                if head in results[code][path]:
                    raise OperatingError(f"{where} repeats for {path}")
                results[code][path][head] = parse_value(text_value, f"{head} of {path} at code {code} "
                                                                    f"on line {number}")
    if code is not None:
        raise OperatingError(f"the output ends inside the block of code {code}, so the run was cut short")

    # Check every code and device
    missing_codes = [item for item in codes if item not in results]
    if missing_codes:
        raise OperatingError(f"the output has no block of code {', '.join(map(str, missing_codes))}")
    for item in codes:
        missing = [path for path, _ in devices if path not in results[item]]
        if missing:
            raise OperatingError(f"code {item} has no values of {len(missing)} devices, first {missing[0]}")
    return {item: results[item] for item in codes}


def match_shown(shown, group, models, code, number):
    # Match a cut name to one device
    hits = [path for path in group if instance_name(path, models[path]["model"]).startswith(shown)]
    if len(hits) != 1:
        found = "no device" if not hits else f"{len(hits)} devices"
        raise OperatingError(f"line {number} shows {shown!r} at code {code}, which fits {found} of its group")
    return hits[0]


def parse_gain(text, codes):
    """Read the gains of a gain_deck run, in dB, in the order of codes."""
    errors = error_lines(text)
    if errors:
        raise OperatingError(f"ngspice wrote an error line: {errors[0]!r}")
    codes = check_codes(codes)
    gains = {}
    code = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == GAIN_MARK:
            if code is not None:
                raise OperatingError(f"code {code} has no gain before line {number}")
            code = parse_code(words, number)
            if code not in codes or code in gains:
                raise OperatingError(f"line {number} opens code {code}, which is not expected or repeats")
        elif words[0] == GAIN_VECTOR:
            where = f"gain on line {number}"
            if code is None or len(words) != 3 or words[1] != "=":
                raise OperatingError(f"{where} is garbled or outside a code block: {line.strip()!r}")
            gains[code] = parse_value(words[2], where)
            code = None
    if code is not None:
        raise OperatingError(f"the output ends before the gain of code {code}")
    missing = [item for item in codes if item not in gains]
    if missing:
        raise OperatingError(f"the output has no gain of code {', '.join(map(str, missing))}")
    return [gains[item] for item in codes]


# Runs

class Launcher:
    """One-threaded ngspice runs, each in its own folder."""

    def __init__(self, ngspice, init_text, hang_seconds=HANG_SECONDS):
        self.ngspice = ngspice
        self.init_text = init_text
        self.hang_seconds = hang_seconds
        self.processes = set()
        self.lock = threading.Lock()
        self.stopping = False

    def run(self, folder, name, deck_text):
        # Write the deck and run it
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(self.init_text)
        (folder / f"{name}.sp").write_text(deck_text)
        log_path = folder / f"{name}.log"
        error_path = folder / f"{name}.err"
        environment = dict(os.environ, OMP_NUM_THREADS="1")

        # Drop a start-up folder set from outside, so that ngspice reads the .spiceinit written here
        environment.pop("SPICE_USERINIT_DIR", None)

        # Keep standard error apart, since its notes land inside the buffered show tables
        with open(log_path, "w") as log, open(error_path, "w") as errors:
            with self.lock:
                if self.stopping:
                    raise OperatingError("stopped")
                process = subprocess.Popen([self.ngspice, "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                           stderr=errors, stdin=subprocess.DEVNULL, env=environment)
                self.processes.add(process)
            try:
                code = process.wait(timeout=self.hang_seconds)
            except subprocess.TimeoutExpired:
                process.kill()
                process.wait()
                raise OperatingError(f"ngspice ran past {self.hang_seconds} s and was ended; see {log_path}") from None
            finally:
                with self.lock:
                    self.processes.discard(process)

        # Fail on an exit status or an error line in either stream
        text = log_path.read_text(errors="replace")
        found = error_lines(error_path.read_text(errors="replace")) + error_lines(text)
        if code != 0 or found:
            reason = found[0] if found else f"exit status {code}"
            raise OperatingError(f"ngspice failed ({reason}); see {log_path} and {error_path}")
        return text, log_path

    def stop(self):
        # End this launcher's runs
        with self.lock:
            self.stopping = True
            for process in self.processes:
                process.terminate()


def find_ngspice():
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise OperatingError("ngspice is not on PATH")
    return ngspice


def run_op(netlist_path, cells, corners, vcm, out_folder, jobs, kit="sky130"):
    """Run the operating point deck at every corner and return {corner: {code: {path: values}}}."""
    if jobs < 1:
        raise OperatingError(f"jobs = {jobs} must be at least 1")
    if not corners:
        raise OperatingError("no corner to run")
    devices = flatten(cells)
    library = model_library(kit)
    launcher = Launcher(find_ngspice(), spice_init(kit))
    out_folder = Path(out_folder)

    def one(corner):
        # Run and read one corner
        start = time.monotonic()
        print(f"op: {corner.name} started, {len(devices)} devices at {len(CODES)} codes", flush=True)
        deck = op_deck(netlist_path, corner, vcm, CODES, devices, library)
        text, log_path = launcher.run(out_folder / corner.name, "op", deck)
        try:
            result = parse_op(text, CODES, devices)
        except OperatingError as error:
            raise OperatingError(f"{error}; see {log_path}") from error
        print(f"op: {corner.name} read in {time.monotonic() - start:.1f} s", flush=True)
        return result

    # Run corners in parallel, collecting failures
    results = {}
    failures = []
    executor = ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = [(corner, executor.submit(one, corner)) for corner in corners]
        for corner, future in futures:
            try:
                results[corner.name] = future.result()
            except OperatingError as error:
                failures.append(f"{corner.name}: {error}")
    except BaseException:
        launcher.stop()
        executor.shutdown(wait=True, cancel_futures=True)
        raise
    executor.shutdown(wait=True)
    if failures:
        raise OperatingError("operating point run failed at " + "; ".join(failures))
    return results


def run_gain(netlist_path, corner, vcm, out_folder, kit="sky130"):
    """Run the gain deck at one corner and return the gains in dB of codes 0 to 31."""
    library = model_library(kit)
    launcher = Launcher(find_ngspice(), spice_init(kit))
    start = time.monotonic()
    print(f"gain: {corner.name} started, {len(CODES)} codes at {GAIN_FREQUENCY / 1e6:g} MHz", flush=True)
    deck = gain_deck(netlist_path, corner, vcm, CODES, library)
    text, log_path = launcher.run(Path(out_folder) / corner.name, "gain", deck)
    try:
        gains = parse_gain(text, CODES)
    except OperatingError as error:
        raise OperatingError(f"{error}; see {log_path}") from error
    print(f"gain: {corner.name} read in {time.monotonic() - start:.1f} s", flush=True)
    return gains


# Judge

def conducts(current, largest):
    # Compare with the largest current
    if largest < OFF_FLOOR:
        return False
    return current >= OFF_FRACTION * largest


def check_expectations(results, expectations):
    # Match expectations with devices
    for corner, by_code in results.items():
        for code, by_device in by_code.items():
            unexpected = sorted(set(by_device) - set(expectations))
            if unexpected:
                raise OperatingError(f"device {unexpected[0]} at {corner} has no expectation")
            missing = sorted(set(expectations) - set(by_device))
            if missing:
                raise OperatingError(f"device {missing[0]} has an expectation but no values at {corner}, code {code}")
    for path, (role, on_codes) in expectations.items():
        if role not in ROLES:
            raise OperatingError(f"device {path} has role {role!r}, not one of {', '.join(ROLES)}")
        if on_codes is not None and not isinstance(on_codes, (set, frozenset)):
            raise OperatingError(f"device {path} has on-codes {on_codes!r}, not a set or None")


def judge(results, expectations):
    """Return the findings and the least saturation margin per role and corner."""
    if not results:
        raise OperatingError("no operating point result to judge")
    check_expectations(results, expectations)
    findings = []
    least = {}
    roles = sorted({role for role, _ in expectations.values() if role in SATURATED_ROLES},
                   key=SATURATED_ROLES.index)
    for corner, by_code in results.items():
        least[corner] = {role: None for role in roles}
        codes = sorted(by_code)
        for path, (role, on_codes) in expectations.items():
            largest = max(abs(by_code[code][path]["id"]) for code in codes)
            for code in codes:
                values = by_code[code][path]
                on = conducts(abs(values["id"]), largest)
                wanted = on_codes is None or code in on_codes

                # Compare conduction with expectation
                if wanted and not on:
                    findings.append(Finding("off", corner, code, path, role))
                if on and not wanted:
                    findings.append(Finding("on", corner, code, path, role))
                if not on or role not in SATURATED_ROLES:
                    continue

                # Check saturation, keep the least
                margin = abs(values["vds"]) - abs(values["vdsat"])
                if margin < 0:
                    findings.append(Finding("saturation", corner, code, path, role, margin * 1e3))
                current = least[corner][role]
                if current is None or margin < current.margin:
                    least[corner][role] = Least(path, code, margin, abs(values["vds"]), abs(values["vdsat"]))
    findings.sort(key=lambda item: (list(results).index(item.corner), item.code, item.device, item.kind))
    return findings, least


# Pending rows

def read_pending(pending_path):
    # Read the op rows
    pending_path = Path(pending_path)
    if not pending_path.is_file():
        raise OperatingError(f"pending file {pending_path} does not exist")
    rows = []
    for number, line in enumerate(pending_path.read_text().splitlines(), 1):
        parts = line.split(None, 1)
        if not parts or parts[0].startswith("#") or not parts[0].startswith("op:"):
            continue
        key = parts[0]
        fields = key.split(":")
        if len(fields) != 3 or not fields[1] or not fields[2]:
            raise OperatingError(f"{pending_path}, line {number}: key {key!r} is not op:CORNER:DEVICE")
        if len(parts) < 2 or not parts[1].strip():
            raise OperatingError(f"{pending_path}, line {number}: row {key} gives no reason")
        rows.append(PendingRow(key, fields[1], fields[2].lower(), parts[1].strip(), number))
    return rows


def covered(findings, pending_path):
    """Return the findings no pending row covers, and the rows that cover no finding."""
    rows = read_pending(pending_path)
    used = set()
    uncovered = []
    for finding in findings:
        hits = [row for row in rows
                if row.corner == finding.corner and fnmatch.fnmatchcase(finding.device, row.pattern)]
        if hits:
            used.update(row.line for row in hits)
        else:
            uncovered.append(finding)
    stale = [row for row in rows if row.line not in used]
    return uncovered, stale


# Report

def table_text(header, rows):
    # Align table columns
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
             for row in [header] + rows]
    return lines


def op_report(results, findings, least):
    """Text report of the least margin by role at each corner, then every finding."""
    if not results:
        raise OperatingError("no operating point result to report")
    missing = [corner for corner in results if corner not in least]
    if missing:
        raise OperatingError(f"no least margins of corner {', '.join(missing)} to report")
    first = next(iter(results.values()))
    if not first:
        raise OperatingError("the operating point results hold no code")
    codes = sorted(first)
    devices = len(first[codes[0]])
    unchecked = [role for role in ROLES if role not in SATURATED_ROLES]
    lines = [
        "Operating point of the PGA schematic",
        "",
        f"ngspice ran op at each of {len(codes)} gain codes in one run per corner ({', '.join(results)}) "
        f"and read {devices} devices at each code.",
        f"A conducting device of the roles {', '.join(SATURATED_ROLES)} passes when |vds| - |vdsat| is "
        f"at least 0. The roles {', '.join(unchecked)} are checked for conduction only.",
        "The check covers the schematic netlist, not the extracted layout.",
    ]

    # List least margins by role
    for corner in results:
        lines += ["", f"Corner {corner}", ""]
        rows = []
        for role, entry in least[corner].items():
            if entry is None:
                rows.append([role, "no device conducts", "", "", "", ""])
            else:
                rows.append([role, entry.device, entry.code, f"{entry.margin * 1e3:.1f}", f"{entry.vds:.3f}",
                             f"{entry.vdsat:.3f}"])
        lines += table_text(["role", "device", "code", "margin mV", "vds V", "vdsat V"], rows)

    # List every finding
    lines += ["", f"Findings: {len(findings)}"]
    if findings:
        lines.append("")
        rows = [[item.corner, item.code, item.device, item.role, item.describe()] for item in findings]
        lines += table_text(["corner", "code", "device", "role", "finding"], rows)
    return "\n".join(lines) + "\n"
