"""Role switch characterisation."""

import math
import shutil
from concurrent.futures import ThreadPoolExecutor

from pennant.kit import KitError, model_library, spice_init
from pennant.modelcheck import run_deck

# Devices of a role switch and their drawn length, in um
DEVICES = {
    "pfet": ("sky130_fd_pr__pfet_01v8_lvt", 0.35),
    "nfet": ("sky130_fd_pr__nfet_01v8_lvt", 0.15),
}

# Width of the characterised device and the drain-source step, which keeps it in deep triode
WIDTH = 10.0
STEP = 0.01
FREQUENCY = 1e6

# Printed quantities, in the order of the deck
QUANTITIES = ("pfet_current", "nfet_current", "pfet_on", "nfet_on", "pfet_off", "nfet_off")


def characterise_deck(library, corner, node):
    # Bias each device at the node voltage with its gate driven fully on or off
    pfet, pfet_length = DEVICES["pfet"]
    nfet, nfet_length = DEVICES["nfet"]
    vdd = corner.vdd
    lines = [
        f"* role switch characterisation at {corner.name}, node at {node:.4f} V",
        f'.lib "{library}" {corner.process}',
        f".temp {corner.temp:g}",
        f"vdd vdd 0 {vdd:g}",
        f"vpa pa 0 dc {node:.6g}",
        f"vpb pb 0 dc {node - STEP:.6g}",
        f"vna na 0 dc {node:.6g}",
        f"vnb nb 0 dc {node - STEP:.6g}",
        f"xpon pa 0 pb vdd {pfet} W={WIDTH:g} L={pfet_length:g} nf=1",
        f"xnon na vdd nb 0 {nfet} W={WIDTH:g} L={nfet_length:g} nf=1",
        f"vpc pc 0 dc {node:.6g} ac 1",
        f"xpch pc 0 pc vdd {pfet} W={WIDTH:g} L={pfet_length:g} nf=1",
        f"vnc nc 0 dc {node:.6g} ac 1",
        f"xnch nc vdd nc 0 {nfet} W={WIDTH:g} L={nfet_length:g} nf=1",
        f"vpd pd 0 dc {node:.6g} ac 1",
        f"vpe pe 0 dc {node:.6g}",
        f"xpoff pd vdd pe vdd {pfet} W={WIDTH:g} L={pfet_length:g} nf=1",
        f"vnd nd 0 dc {node:.6g} ac 1",
        f"vne ne 0 dc {node:.6g}",
        f"xnoff nd 0 ne 0 {nfet} W={WIDTH:g} L={nfet_length:g} nf=1",
        ".control",
        "set num_threads=1",
        "op",
        "let pfet_current = -i(vpa)",
        "let nfet_current = -i(vna)",
        "print pfet_current nfet_current",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let pfet_on = abs(imag(i(vpc))) / (2 * pi * {FREQUENCY:g})",
        f"let nfet_on = abs(imag(i(vnc))) / (2 * pi * {FREQUENCY:g})",
        f"let pfet_off = abs(imag(i(vpd))) / (2 * pi * {FREQUENCY:g})",
        f"let nfet_off = abs(imag(i(vnd))) / (2 * pi * {FREQUENCY:g})",
        "print pfet_on nfet_on pfet_off nfet_off",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_output(text, where):
    # Read each printed quantity once, and fail on anything ngspice flags
    values = {}
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.lower().startswith("error") or "fatal" in stripped.lower():
            raise KitError(f"switch characterisation {where} failed: {stripped}")
        name, equals, value = stripped.partition("=")
        name = name.strip()
        if equals and name in QUANTITIES:
            if name in values:
                raise KitError(f"switch characterisation {where} printed {name} twice")
            try:
                values[name] = float(value.split()[0])
            except (ValueError, IndexError) as error:
                raise KitError(f"switch characterisation {where} printed a garbled {name}: {stripped}") from error
    missing = [name for name in QUANTITIES if name not in values]
    if missing:
        raise KitError(f"switch characterisation {where} printed no {', '.join(missing)}")
    if not all(math.isfinite(value) for value in values.values()):
        raise KitError(f"switch characterisation {where} printed a value that is not finite")
    return values


def per_width(values):
    # Turn the raw figures into conductance and capacitance per um of width
    return {
        "pfet_conductance": values["pfet_current"] / STEP / WIDTH,
        "nfet_conductance": values["nfet_current"] / STEP / WIDTH,
        "pfet_on_capacitance": values["pfet_on"] / 2 / WIDTH,
        "nfet_on_capacitance": values["nfet_on"] / 2 / WIDTH,
        "pfet_off_capacitance": values["pfet_off"] / WIDTH,
        "nfet_off_capacitance": values["nfet_off"] / WIDTH,
    }


def run_corner(ngspice, library, init_text, corner, node):
    deck = characterise_deck(library, corner, node)
    code, output = run_deck(ngspice, deck, init_text, f"switch characterisation at {corner.name}")
    if code != 0:
        raise KitError(f"switch characterisation at {corner.name} exited with {code}")
    return per_width(parse_output(output, f"at {corner.name}"))


def characterise(corners, kit, node_of, jobs=2):
    """Conductance and capacitance per um of both switch devices at every corner."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise KitError("ngspice is not on PATH")
    library = model_library(kit)
    init_text = spice_init(kit)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda corner: run_corner(ngspice, library, init_text, corner, node_of(corner)), corners))
    return {corner.name: values for corner, values in zip(corners, found)}
