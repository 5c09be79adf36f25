"""Model bin check of sized devices."""

import os
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pennant.kit import KitError, model_library, spice_init

# Bias of the check, a plain on-state inside every device's ratings
CHECK_VOLTS = 0.9


def device_variants(cells):
    # Collect each distinct model, length, total width and finger count
    variants = set()
    for body in cells.values():
        for device in body["devices"]:
            total = round(device["w"] * device["nf"], 4)
            variants.add((device["model"], device["l"], total, device["nf"]))
    return sorted(variants)


def check_deck(variants, library, corner):
    lines = [
        f"* model bin check at {corner.name}",
        f'.lib "{library}" {corner.process}',
        f".temp {corner.temp}",
        f"vsupply supply 0 {CHECK_VOLTS}",
    ]
    for index, (model, length, width, fingers) in enumerate(variants):
        lines.append(f"x{index} supply supply 0 0 {model} L={length} W={width} nf={fingers}")
    lines += [".control", "set num_threads=1", "op", "print i(vsupply)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(ngspice, deck_text, init_text, what, timeout=300):
    # Run one deck on one thread in a folder of its own, and return its exit code and output
    with tempfile.TemporaryDirectory(prefix="pennant-deck-") as work:
        (Path(work) / ".spiceinit").write_text(init_text)
        (Path(work) / "deck.sp").write_text(deck_text)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            result = subprocess.run([ngspice, "-b", "deck.sp"], capture_output=True, text=True, cwd=work,
                                    env=environment, timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise KitError(f"{what} did not finish in {timeout} s") from error
    return result.returncode, result.stdout + result.stderr


def deck_fails(ngspice, deck_text, init_text):
    # Treat any fatal or error line as a failure, since ngspice exits 0 on many of them
    code, output = run_deck(ngspice, deck_text, init_text, "model bin check")
    printed = any(line.startswith("i(vsupply) =") for line in output.splitlines())
    return code != 0 or not printed or "Fatal" in output or "Error" in output


def failing_variants(cells, corners, kit, jobs=2):
    # Run one deck per corner, then name the variants behind the first failing corner
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise KitError("ngspice is not on PATH")
    library = model_library(kit)
    init_text = spice_init(kit)
    variants = device_variants(cells)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        verdicts = list(pool.map(lambda corner: deck_fails(ngspice, check_deck(variants, library, corner), init_text), corners))
    failing = [corner for corner, failed in zip(corners, verdicts) if failed]
    if not failing:
        return []

    # Isolate the variants one by one at the first failing corner
    first = failing[0]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        alone = list(pool.map(lambda variant: deck_fails(ngspice, check_deck([variant], library, first), init_text), variants))
    found = [variant for variant, failed in zip(variants, alone) if failed]
    if not found:
        raise KitError(f"model bin check at {first.name} failed, but no single variant fails alone")
    names = [corner.name for corner in failing]
    return [(variant, names) for variant in found]
