"""Hierarchical cell sets."""

import json
import math
import re
from pathlib import Path

from pennant.kit import KitError

MODELS = (
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
)
TERMINALS = ("d", "g", "s", "b")

# Instance keys that would multiply a subcircuit
MULTIPLIERS = ("m", "mult")

# Names that xschem and ngspice take as one plain word
CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
NET_NAME = re.compile(r"[A-Za-z0-9_]+")
DEVICE_NAME = re.compile(r"[A-Za-z0-9_]+")
INSTANCE_NAME = re.compile(r"[Xx][A-Za-z0-9_]*")


def read_sizing_file(path):
    # Read a sizing file that must hold a table of cells
    path = Path(path)
    if not path.is_file():
        raise KitError(f"sizing file {path} does not exist")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"sizing file {path} cannot be read: {error}") from error
    if not isinstance(data, dict) or not isinstance(data.get("cells"), dict) or not data["cells"]:
        raise KitError(f"sizing file {path} has no cells")
    return data


def load_cells(path):
    # Read and check the cell set of a sizing file
    data = read_sizing_file(path)
    check_cells(data["cells"], f"sizing file {path}")
    return data["cells"]


def check_cells(cells, where):
    # Check each cell on its own
    if not isinstance(cells, dict) or not cells:
        raise KitError(f"{where}: no cells")
    for cell, body in cells.items():
        check_cell(cell, body, f"{where}, cell {cell}")

    # Check instances against the cells they name
    for cell, body in cells.items():
        for instance in body.get("instances", []):
            check_instance_pins(instance, cells, f"{where}, cell {cell}, instance {instance['name']}")

    # Check the hierarchy has no loop
    try:
        order(cells)
    except KitError as error:
        raise KitError(f"{where}: {error}") from error

    # Check every port is used
    for cell, body in cells.items():
        used = {device[terminal] for device in body.get("devices", []) for terminal in TERMINALS}
        used.update(net for instance in body.get("instances", []) for net in instance["pins"].values())
        unused = [port for port in body["ports"] if port not in used]
        if unused:
            raise KitError(f"{where}, cell {cell}: ports {unused} join no device or instance pin")


def check_cell(cell, body, where):
    if not isinstance(cell, str) or not CELL_NAME.fullmatch(cell):
        raise KitError(f"{where}: the cell name is not a plain word of letters, digits and _")
    if not isinstance(body, dict):
        raise KitError(f"{where}: not a table")

    # Check the port list
    ports = body.get("ports")
    if not isinstance(ports, list) or not ports:
        raise KitError(f"{where}: no ports")
    for port in ports:
        check_net(port, f"{where}, port {port!r}")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise KitError(f"{where}: ports {repeated} are repeated")

    # Check the device and instance lists
    devices = body.get("devices", [])
    instances = body.get("instances", [])
    if not isinstance(devices, list) or not isinstance(instances, list):
        raise KitError(f"{where}: devices and instances must be lists")
    if not devices and not instances:
        raise KitError(f"{where}: no devices and no instances")
    for device in devices:
        check_device(device, where)
    for instance in instances:
        check_instance(instance, where)

    # Check names once, as the netlist spells them
    seen = {}
    for kind, name, netlist_name in (
        [("device", device["name"], "X" + device["name"]) for device in devices]
        + [("instance", instance["name"], instance["name"]) for instance in instances]
    ):
        key = netlist_name.lower()
        if key in seen:
            raise KitError(f"{where}: {kind} name {name!r} is repeated (netlist name {netlist_name}, also {seen[key]})")
        seen[key] = f"{kind} {name}"


def check_device(device, where):
    if not isinstance(device, dict):
        raise KitError(f"{where}: a device is not a table")
    name = device.get("name")
    if not isinstance(name, str) or not DEVICE_NAME.fullmatch(name):
        raise KitError(f"{where}: device name {name!r} is missing or not a plain word")
    where = f"{where}, device {name}"
    if device.get("model") not in MODELS:
        raise KitError(f"{where}: model {device.get('model')!r} is not one of {', '.join(MODELS)}")
    for key in ("w", "l"):
        value = device.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise KitError(f"{where}: {key} = {value!r} is not a positive number")
    nf = device.get("nf")
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise KitError(f"{where}: nf = {nf!r} is not a positive whole number")
    for terminal in TERMINALS:
        if terminal not in device:
            raise KitError(f"{where}: terminal {terminal} has no net")
        check_net(device[terminal], f"{where}, terminal {terminal}")


def check_instance(instance, where):
    if not isinstance(instance, dict):
        raise KitError(f"{where}: an instance is not a table")
    name = instance.get("name")
    if not isinstance(name, str) or not INSTANCE_NAME.fullmatch(name):
        raise KitError(f"{where}: instance name {name!r} is missing or does not start with X")
    where = f"{where}, instance {name}"

    # Refuse a multiplier, since ngspice can drop m= on a subcircuit without a word
    multipliers = [key for key in instance if str(key).lower() in MULTIPLIERS]
    if multipliers:
        raise KitError(f"{where}: carries {', '.join(multipliers)}; repeat the instance instead of multiplying it")
    if not isinstance(instance.get("cell"), str):
        raise KitError(f"{where}: names no cell")
    pins = instance.get("pins")
    if not isinstance(pins, dict):
        raise KitError(f"{where}: no pin map")
    for pin, net in pins.items():
        check_net(net, f"{where}, pin {pin}")


def check_instance_pins(instance, cells, where):
    if instance["cell"] not in cells:
        raise KitError(f"{where}: cell {instance['cell']!r} is not in the cell set")
    ports = cells[instance["cell"]]["ports"]
    missing = [port for port in ports if port not in instance["pins"]]
    extra = [pin for pin in instance["pins"] if pin not in ports]
    if missing:
        raise KitError(f"{where}: pin map misses ports {missing} of {instance['cell']}")
    if extra:
        raise KitError(f"{where}: pin map has {extra}, which are not ports of {instance['cell']}")


def check_net(net, where):
    if not isinstance(net, str) or not NET_NAME.fullmatch(net):
        raise KitError(f"{where}: net {net!r} is missing or not a plain word of letters, digits and _")


def children(cells, cell):
    # List the own cells a cell instantiates, first use first
    names = []
    for instance in cells[cell].get("instances", []):
        if instance["cell"] not in names:
            names.append(instance["cell"])
    return names


def top_cells(cells):
    # Keep the cells that no other cell instantiates
    used = {child for cell in cells for child in children(cells, cell)}
    return [cell for cell in cells if cell not in used]


def order(cells):
    # Walk depth first so that every cell follows the cells it instantiates
    ordered = []
    path = []

    def visit(cell):
        if cell in ordered:
            return
        if cell in path:
            loop = path[path.index(cell):] + [cell]
            raise KitError(f"hierarchy loop {' -> '.join(loop)}")
        if cell not in cells:
            raise KitError(f"cell {cell!r} is instantiated but not in the cell set")
        path.append(cell)
        for child in children(cells, cell):
            visit(child)
        path.pop()
        ordered.append(cell)

    for cell in cells:
        visit(cell)
    return ordered


def descendants(cells, cell):
    # Collect every own cell below a cell, children first
    below = []
    for child in children(cells, cell):
        for name in descendants(cells, child) + [child]:
            if name not in below:
                below.append(name)
    return below
