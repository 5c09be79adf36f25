"""Unit cell layout command."""

import os
import tempfile
from pathlib import Path

from pennant.layout_cell import build_unit, plan_unit
from pennant.layout_checks import check_port_labels, pair_centroids
from pennant.layout_devices import draw_devices, variant_of
from pennant.units import load_unit_sizing

# Cells written by the last run, beside the device GDS
RECORD = Path("devices") / "cells.txt"


def register(subparsers):
    parser = subparsers.add_parser("layout", help="draw the PGA array unit cells as GDS")
    parser.add_argument("--sizing", default="build/pga/unit.json", help="sizing file of 'pennant size unit'")
    parser.add_argument("--out", default="build/gds", help="folder for the cell GDS, with the device GDS in devices/")
    parser.set_defaults(run=run)


def run(args):
    draw_units(args.sizing, args.out)
    return 0


def draw_units(sizing_path, out):
    # Clear the previous run's cells, so that a failed run leaves none behind
    out = Path(out)
    clear_previous(out)
    written = []
    try:
        draw_cells(sizing_path, out, written)
    except BaseException:
        for path in written:
            path.unlink(missing_ok=True)
        raise

    # Record the cells for the next run
    record = out / RECORD
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text("".join(f"{path.name}\n" for path in written))
    return written


def clear_previous(out):
    record = out / RECORD
    if record.is_file():
        for name in record.read_text().split():
            (out / Path(name).name).unlink(missing_ok=True)
        record.unlink()


def draw_cells(sizing_path, out, written):
    # Read the sizing file and remove the GDS of the cells it names
    print(f"layout: reading {sizing_path}", flush=True)
    sizing = load_unit_sizing(sizing_path)
    kit = sizing.get("kit", "sky130")
    cells = sizing["cells"]
    out.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (out / f"{cell}.gds").unlink(missing_ok=True)

    # Plan every cell before drawing anything
    plans = {cell: plan_unit(cell, body) for cell, body in cells.items()}

    # Collect the device variants
    variants = {}
    for plan in plans.values():
        for device in plan.devices:
            variant = variant_of(device)
            variants[variant.name] = variant
    print(f"layout: {len(variants)} device variants for {len(cells)} cells", flush=True)

    # Draw the variants with Magic
    device_folder = out / "devices"
    draw_devices(list(variants.values()), device_folder, kit)

    # Place and wire each cell
    for cell, plan in plans.items():
        print(f"layout: {cell}: placing {len(plan.devices)} devices", flush=True)
        layout, size = build_unit(plan, device_folder)
        path = out / f"{cell}.gds"
        write_checked(layout, path, lambda temporary: report_cell(temporary, cell, cells[cell]))
        written.append(path)
        print(f"layout: {cell}: {size[0]:.3f} um x {size[1]:.3f} um, wrote {path}", flush=True)


def report_cell(path, cell, body):
    # Require the port labels and print the balance of the pair halves
    check_port_labels(path, cell, body["ports"])
    centroids = pair_centroids(path, cell, body)
    spread = max(centroids.values()) - min(centroids.values())
    print(f"layout: {cell}: {len(body['ports'])} ports labelled, pair halves {spread:.1f} nm apart in x", flush=True)


def write_checked(layout, path, check):
    # Write beside the target, check, and rename, so that no failed GDS remains
    handle, temporary = tempfile.mkstemp(suffix=".gds", dir=path.parent)
    os.close(handle)
    try:
        layout.write(temporary)
        check(temporary)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
