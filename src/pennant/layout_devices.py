"""Device variants drawn by Magic."""

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from pennant.kit import KitError, kit_root

# Generator script beside the package, in the repository's layout folder
DRAW_SCRIPT = Path(__file__).resolve().parents[2] / "layout" / "draw_devices.tcl"

# Generator options common to every variant
COMMON_OPTIONS = (
    ("m", "1"),
    ("guard", "0"),
    ("diffcov", "100"),
    ("polycov", "100"),
    ("viasrc", "100"),
    ("viadrn", "100"),
    ("viagate", "100"),
)

# Stretch short multi-finger devices so that their gate contacts fit on one side, in um.
# Below ALTERNATE_LENGTH the kit's generator would alternate the contacts top and bottom,
# and a pitch of STRETCHED_LENGTH plus the two contact offsets clears the 270 nm npc spacing.
ALTERNATE_LENGTH = 0.26
STRETCHED_LENGTH = 0.35

MAGIC_TIMEOUT_SECONDS = 600


@dataclass(frozen=True)
class Variant:
    name: str
    model: str
    w: float
    l: float
    nf: int
    gate_side: str

    def parameters(self):
        # Generator parameters as key and value pairs
        pairs = [("w", number_text(self.w)), ("l", number_text(self.l)), ("nf", str(self.nf))]
        pairs += COMMON_OPTIONS
        pairs += [("topc", "1" if self.gate_side == "top" else "0"), ("botc", "1" if self.gate_side == "bottom" else "0")]
        if self.nf > 1 and self.l < ALTERNATE_LENGTH:
            pairs += [("min_allc", "0"), ("min_effl", number_text(STRETCHED_LENGTH))]
        return pairs


def number_text(value):
    return f"{value:g}"


def magic_rcfile(kit):
    # Find the kit's Magic start-up file
    root = kit_root(kit)
    path = root / "libs.tech" / "magic" / f"{root.name}.magicrc"
    if not path.is_file():
        raise KitError(f"Magic start-up file {path} is missing")
    return path


def draw_devices(variants, folder, kit, magic="magic"):
    # Check the tools and the script
    executable = shutil.which(magic)
    if executable is None:
        raise KitError(f"'{magic}' is not on PATH, so no device can be drawn")
    rcfile = magic_rcfile(kit)
    if not DRAW_SCRIPT.is_file():
        raise KitError(f"device script {DRAW_SCRIPT} is missing")

    # Clear the old variant files, so that a file Magic did not write is noticed
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for variant in variants:
        (folder / f"{variant.name}.gds").unlink(missing_ok=True)

    # Write the variant list
    listing = folder / "variants.txt"
    lines = [" ".join([variant.name, variant.model] + [f"{key} {value}" for key, value in variant.parameters()]) for variant in variants]
    listing.write_text("\n".join(lines) + "\n")

    # Run Magic in batch
    print(f"layout: drawing {len(variants)} variants with Magic into {folder}", flush=True)
    environment = dict(os.environ, PENNANT_DEVICE_LIST=str(listing.resolve()))
    command = [executable, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(DRAW_SCRIPT)]
    try:
        result = subprocess.run(
            command,
            cwd=folder,
            env=environment,
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
            timeout=MAGIC_TIMEOUT_SECONDS,
        )
    except subprocess.TimeoutExpired as error:
        raise KitError(f"Magic did not finish the device variants in {MAGIC_TIMEOUT_SECONDS} s") from error
    log = folder / "magic.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stderr or result.stdout).strip().splitlines()[-5:])
        raise KitError(f"Magic failed with exit code {result.returncode} (log {log}):\n{tail}")

    # Check that every variant has a drawn device
    for variant in variants:
        check_variant_gds(folder / f"{variant.name}.gds", variant.name)
    return folder


def read_cell(path, cell):
    # Read a GDS file and find one cell in it
    path = Path(path)
    if not path.is_file():
        raise KitError(f"layout {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitError(f"layout {path} cannot be read: {error}") from error
    if not layout.has_cell(cell):
        raise KitError(f"layout {path} has no cell {cell}")
    return layout, layout.cell(cell)


def check_variant_gds(path, name):
    # Require the cell with diffusion and poly in it
    if not path.is_file() or path.stat().st_size == 0:
        raise KitError(f"Magic wrote no GDS for device variant {name} ({path})")
    layout, cell = read_cell(path, name)
    for layer, datatype in ((65, 20), (66, 20), (68, 20)):
        index = layout.find_layer(layer, datatype)
        if index is None or cell.shapes(index).is_empty():
            raise KitError(f"device GDS {path} has nothing on layer {layer}/{datatype}")
