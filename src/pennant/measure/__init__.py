"""Measurements of the PGA testbenches."""

import importlib
import math
import os
from pathlib import Path

from pennant.kit import KitError

# Benches this module measures, with the modules that carry them
BENCHES = {
    "ac": "pennant.measure.ac",
    "cmstep": "pennant.measure.cmstep",
    "noise": "pennant.measure.noise",
    "iip3": "pennant.measure.iip3",
}


class MeasureError(KitError):
    """A bench output that cannot be measured."""


def register(subparsers):
    parser = subparsers.add_parser("measure", help="read what a bench wrote and print its figures")
    parser.add_argument("bench", choices=sorted(BENCHES), help="bench whose output is read")
    parser.add_argument("--folder", help="run folder of the bench (default: $SIGNOFF_DIR)")
    parser.set_defaults(run=run)


def read_rows(path, columns, what, header=None):
    """Read a table of numbers with a fixed column count, refusing a missing, empty or garbled file.

    header, where given, is the list of words the first line must hold.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{what} file {path} does not exist")
    rows = []
    lines = [(number, line) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
             if line.strip()]

    # Check the header line
    if header is not None:
        if not lines or lines[0][1].split() != list(header):
            found = lines[0][1].strip() if lines else "nothing"
            raise MeasureError(f"{what} file {path} starts with {found!r}, not the header {' '.join(header)!r}")
        lines = lines[1:]

    for number, line in lines:
        words = line.split()
        if len(words) != columns:
            raise MeasureError(f"{path} line {number} has {len(words)} columns, {columns} expected: {line.strip()!r}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numbers: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number} holds a value that is not finite: {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{what} file {path} holds no rows")
    return rows


def whole_number(value, where):
    # Refuse a code that is not a whole number
    if abs(value - round(value)) > 1e-6:
        raise MeasureError(f"{where} gives code {value}, which is not a whole number")
    return int(round(value))


def check_codes(by_code, codes, where):
    """The entries of by_code in the order of codes, refusing a missing or an extra code."""
    missing = [code for code in codes if code not in by_code]
    extra = sorted(code for code in by_code if code not in codes)
    if missing:
        raise MeasureError(f"{where} has no code {', '.join(map(str, missing))}")
    if extra:
        raise MeasureError(f"{where} gives code {', '.join(map(str, extra))}, which the deck does not run")
    return {code: by_code[code] for code in codes}


def read_code_records(path, columns, what, codes, strictly=True):
    """Columns of each code from a file of rows (axis, code, values...), one block of rows a code.

    The axis must rise within a block, strictly unless strictly is False, since a
    transient may print a breakpoint twice.
    """
    records = {}
    last = None
    for axis, code_value, *values in read_rows(path, columns, what):
        code = whole_number(code_value, f"{what} file {path}")
        if code != last and code in records:
            raise MeasureError(f"{what} file {path} gives code {code} in two places")
        record = records.setdefault(code, [[] for _ in range(columns - 1)])
        previous = record[0][-1] if record[0] else None
        if previous is not None and (axis < previous or (strictly and axis == previous)):
            raise MeasureError(f"{what} file {path} has its first column out of order in code {code} at {axis:g}")
        record[0].append(axis)
        for column, value in zip(record[1:], values):
            column.append(value)
        last = code
    return check_codes(records, codes, f"{what} file {path}")


def figure_lines(figures):
    """Lines 'name = number' that signoff judges."""
    lines = []
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is not finite")
        lines.append(f"{name} = {value:.6g}")
    return lines


def run_folder(folder):
    # Take the folder of the run, from the argument or from signoff
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: give --folder or set SIGNOFF_DIR")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def run(args):
    folder = run_folder(args.folder)
    module = importlib.import_module(BENCHES[args.bench])
    print(f"measure {args.bench}: reading {folder}", flush=True)
    figures = module.measure(folder)
    for line in figure_lines(figures):
        print(line)
    return 0
