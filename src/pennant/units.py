"""Unit cell sizing file."""

from pathlib import Path

from pennant.cells import read_sizing_file
from pennant.kit import KitError

ROLES = ("pair", "tail", "switch", "dummy")
ROWS = ("pair", "tail", "switch")
TERMINALS = ("d", "g", "s", "b")


def load_unit_sizing(path):
    # Read and check a sizing file of 'pennant size unit'
    path = Path(path)
    data = read_sizing_file(path)

    # Check every cell and device
    for cell, body in data["cells"].items():
        check_cell(path, cell, body)
    return data


def check_cell(path, cell, body):
    where = f"sizing file {path}, cell {cell}"
    if not isinstance(body, dict):
        raise KitError(f"{where}: not a table")
    ports = body.get("ports")
    devices = body.get("devices")
    if not isinstance(ports, list) or not ports or not all(isinstance(port, str) for port in ports):
        raise KitError(f"{where}: no port list")
    if not isinstance(devices, list) or not devices:
        raise KitError(f"{where}: no devices")

    names = set()
    for device in devices:
        if not isinstance(device, dict):
            raise KitError(f"{where}: a device is not a table")
        name = device.get("name")
        if not isinstance(name, str) or not name or name in names:
            raise KitError(f"{where}: device name {name!r} is missing or repeated")
        names.add(name)
        if device.get("role") not in ROLES:
            raise KitError(f"{where}, device {name}: role {device.get('role')!r} is not one of {ROLES}")
        if device.get("row") not in ROWS:
            raise KitError(f"{where}, device {name}: row {device.get('row')!r} is not one of {ROWS}")
        if not str(device.get("model", "")).startswith("sky130_fd_pr__"):
            raise KitError(f"{where}, device {name}: model {device.get('model')!r} is not a sky130 primitive")
        for key in ("w", "l"):
            value = device.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise KitError(f"{where}, device {name}: {key} = {value!r} is not a positive number")
        nf = device.get("nf")
        if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
            raise KitError(f"{where}, device {name}: nf = {nf!r} is not a positive whole number")
        for terminal in TERMINALS:
            if not isinstance(device.get(terminal), str) or not device[terminal]:
                raise KitError(f"{where}, device {name}: terminal {terminal} has no net")

    # Check every port is used
    used = {device[terminal] for device in devices for terminal in TERMINALS}
    unused = [port for port in ports if port not in used]
    if unused:
        raise KitError(f"{where}: ports {unused} join no device")
