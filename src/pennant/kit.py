"""Process kit and corners."""

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

# Kits this tool knows, by the name a specification uses
KIT_FOLDERS = {"sky130": "sky130A"}

PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class KitError(RuntimeError):
    """A kit, corner or specification that cannot be used."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"


def kit_root(kit):
    # Resolve the kit folder under PDK_ROOT
    if kit not in KIT_FOLDERS:
        raise KitError(f"kit '{kit}' is not known to pennant (known: {', '.join(KIT_FOLDERS)})")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / KIT_FOLDERS[kit]
    if not root.is_dir():
        raise KitError(f"kit '{kit}' is not installed: {root} does not exist")
    return root


def model_library(kit):
    # Use the combined library, which loads several times faster in ngspice
    path = kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"model library {path} is missing")
    return path


def spice_init(kit):
    # Read the kit's ngspice start-up lines, which bin multi-finger devices by finger width
    path = model_library(kit).parent / "spinit"
    if not path.is_file():
        raise KitError(f"ngspice start-up file {path} is missing")
    return path.read_text()


def load_limits(path):
    # Read a limits or specification file
    path = Path(path)
    if not path.is_file():
        raise KitError(f"specification {path} does not exist")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"specification {path} cannot be read: {error}") from error


def load_corners(path):
    # Collect the corners of a limits file
    data = load_limits(path)
    rows = data.get("corner")
    if not rows:
        raise KitError(f"specification {path} has no [[corner]] table")
    corners = []
    for row in rows:
        try:
            corner = Corner(
                name=str(row["name"]),
                process=str(row["process"]),
                vdd=float(row["vdd"]),
                temp=float(row["temp"]),
                res=str(row.get("res", "typical")),
                cap=str(row.get("cap", "typical")),
            )
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"corner {row!r} in {path} is incomplete: {error}") from error
        if corner.process not in PROCESSES:
            raise KitError(f"corner '{corner.name}' has unknown process '{corner.process}'")
        corners.append(corner)
    return corners


def spec_kit(path):
    # Name the kit a specification asks for
    data = load_limits(path)
    kit = data.get("kit")
    if not kit:
        raise KitError(f"specification {path} names no kit")
    return str(kit)
