"""Mismatch calibration of the array finger."""

import math
import os
import tomllib
from pathlib import Path

from pennant import law
from pennant.kit import KitError
from pennant.measure.ac import GAIN_FILE, code_gains, read_sweeps

# Keys of the calibration file, with their kinds
KEYS = {
    "commit": str,
    "command": str,
    "samples": int,
    "sigmas": float,
    "pair_w_um": float,
    "pair_l_um": float,
    "tail_w_um": float,
    "tail_l_um": float,
    "gain_error_nominal_db": float,
    "gain_error_mean_db": float,
    "gain_error_max_db": float,
    "gain_error_sigma_db": float,
    "smallest_step_db": float,
    "step_sigma_db": float,
}

# Spread the margins count, in standard deviations
SIGMAS = 3.0

# Least samples that give a spread
LEAST_SAMPLES = 10


def register(subparsers):
    parser = subparsers.add_parser("mismatch", help="calibrate the mismatch spread of the gain on a sample run")
    parser.add_argument("--nominal", required=True, help="ac run folder without mismatch at the typical corner")
    parser.add_argument("--samples", required=True, nargs="+", help="ac run folders of the mismatch samples")
    parser.add_argument("--sizing", required=True, help="sizing file of the build that ran them")
    parser.add_argument("--commit", required=True, help="commit of the build that ran them")
    parser.add_argument("--out", required=True, help="calibration file to write")
    parser.set_defaults(run=run)


def sample_gains(folder):
    # Gain at 1 MHz of each code of one run
    path = Path(folder) / GAIN_FILE
    if not path.is_file():
        raise KitError(f"{path} is missing")
    return code_gains(read_sweeps(path))


def spread(values):
    # Sample standard deviation
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def calibrate(nominal, samples, finger):
    """Spread of the gain error and of each code step over the samples."""
    if len(samples) < LEAST_SAMPLES:
        raise KitError(f"{len(samples)} mismatch samples give no spread; at least {LEAST_SAMPLES} are needed")
    if any(len(gains) != len(nominal) for gains in samples):
        raise KitError("a mismatch sample has another number of codes than the nominal run")
    errors = [law.summary(gains)["gain_error_db"] for gains in samples]
    steps = [[after - before for before, after in zip(gains, gains[1:])] for gains in samples]
    step_sigma = max(spread([row[index] for row in steps]) for index in range(len(nominal) - 1))
    return {
        "samples": len(samples),
        "sigmas": SIGMAS,
        **finger,
        "gain_error_nominal_db": law.summary(nominal)["gain_error_db"],
        "gain_error_mean_db": sum(errors) / len(errors),
        "gain_error_max_db": max(errors),
        "gain_error_sigma_db": spread(errors),
        "smallest_step_db": min(after - before for before, after in zip(nominal, nominal[1:])),
        "step_sigma_db": step_sigma,
    }


def load_calibration(path):
    """Read a calibration file and check every key."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"mismatch calibration {path} is missing; write it with pennant mismatch")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"mismatch calibration {path} is not TOML: {error}") from None
    found = {}
    for key, kind in KEYS.items():
        if key not in data:
            raise KitError(f"mismatch calibration {path} has no '{key}'")
        value = data[key]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if isinstance(value, bool) or not isinstance(value, kind):
            raise KitError(f"mismatch calibration {path}: '{key}' = {value!r} is not a {kind.__name__}")
        if kind is float and not (math.isfinite(value) and value >= 0):
            raise KitError(f"mismatch calibration {path}: '{key}' = {value!r} must be finite and not negative")
        found[key] = value
    for key in ("pair_w_um", "pair_l_um", "tail_w_um", "tail_l_um", "smallest_step_db", "sigmas"):
        if found[key] <= 0:
            raise KitError(f"mismatch calibration {path}: '{key}' must be positive")
    unknown = sorted(set(data) - set(KEYS))
    if unknown:
        raise KitError(f"mismatch calibration {path} has unknown keys {unknown}")
    return found


def area_ratio(calibration, pair_w, pair_l, tail_w, tail_l):
    """Pelgrom factor of the spread at a finger against the calibrated one, the worse of pair and tail."""
    for name, value in (("pair width", pair_w), ("pair length", pair_l), ("tail width", tail_w), ("tail length", tail_l)):
        if not (math.isfinite(value) and value > 0):
            raise KitError(f"{name} {value!r} must be positive")
    pair = math.sqrt(calibration["pair_w_um"] * calibration["pair_l_um"] / (pair_w * pair_l))
    tail = math.sqrt(calibration["tail_w_um"] * calibration["tail_l_um"] / (tail_w * tail_l))
    return max(pair, tail)


def write_calibration(values, path, command, commit):
    # Write the file with its generator and the build that gave it
    lines = [
        "# Mismatch calibration of the array finger",
        f"# Generated by {command} from the ac runs of the build of commit {commit}; do not edit",
        "",
        f'commit = "{commit}"',
        f'command = "{command}"',
    ]
    for key in KEYS:
        if key in ("commit", "command"):
            continue
        value = values[key]
        lines.append(f"{key} = {value}" if isinstance(value, int) else f"{key} = {float(f'{value:.6g}')!r}")
    Path(path).write_text("\n".join(lines) + "\n")


def run(args):
    import json
    sizing = json.loads(Path(args.sizing).read_text())
    choice = sizing["choice"]
    finger = {"pair_w_um": choice["finger_width_um"], "pair_l_um": choice["pair_length_um"],
              "tail_w_um": choice["tail_finger_width_um"], "tail_l_um": choice["pair_length_um"]}
    print(f"mismatch: nominal run {args.nominal}, {len(args.samples)} samples", flush=True)
    values = calibrate(sample_gains(args.nominal), [sample_gains(folder) for folder in args.samples], finger)
    samples = os.path.commonprefix([str(folder) for folder in args.samples])
    command = f"pennant mismatch --nominal {args.nominal} --samples {samples}* --sizing {args.sizing}"
    write_calibration(values, args.out, command, args.commit)
    print(f"mismatch: gain error {values['gain_error_nominal_db']:.3f} dB nominal, sigma {values['gain_error_sigma_db']:.4f} dB, "
          f"step sigma {values['step_sigma_db']:.4f} dB; wrote {args.out}", flush=True)
    return 0
