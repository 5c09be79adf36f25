"""Array layout command."""

import os
import tempfile
from pathlib import Path

from pennant import placement
from pennant.cells import load_cells, read_sizing_file
from pennant.kit import KitError
from pennant.layout_analog import bias_variants, build_bias, build_cmfb, cmfb_variants
from pennant.layout_arrays import array_variants, build_arrays
from pennant.layout_checks import check_implants, check_port_labels
from pennant.layout_devices import draw_devices
from pennant.layout_loads import build_loads, loads_variants
from pennant.layout_slice import build_slices, slice_variants
from pennant.pga import Law
from pennant.pga_cells import slice_names

# Cells written by the last run, beside the device GDS
RECORD = Path("devices") / "cells.txt"

# Placement of the matrices and its report, beside the GDS
PLACEMENT_FILE = "pga_arrays_placement.json"
REPORT_FILE = "placement.rst"
LOADS_PLACEMENT_FILE = "pga_loads_placement.json"
LOADS_REPORT_FILE = "loads_placement.rst"

CELLS = ("pga_slice", "pga_arrays", "pga_loads", "pga_cmfb", "pga_bias")


def register(subparsers):
    parser = subparsers.add_parser("layout", help="draw the PGA slice and one slice matrix of each array as GDS")
    parser.add_argument("--sizing", default="build/pga/sizing.json", help="sizing file of 'pennant size pga'")
    parser.add_argument("--out", default="build/gds", help="folder for the cell GDS, with the device GDS in devices/")
    parser.add_argument("--report", help="folder for the placement report (default: the GDS folder)")
    parser.set_defaults(run=run)


def run(args):
    draw_arrays(args.sizing, args.out, args.report)
    return 0


def draw_arrays(sizing_path, out, report_folder=None):
    # Clear the previous run's cells, so that a failed run leaves none behind
    out = Path(out)
    clear_previous(out)
    written = []
    try:
        draw_cells(sizing_path, out, Path(report_folder) if report_folder else out, written)
    except BaseException:
        for path in written:
            path.unlink(missing_ok=True)
        raise

    # Record the cells for the next run
    record = out / RECORD
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text("".join(f"{path.name}\n" for path in written if path.parent == out))
    return written


def clear_previous(out):
    record = out / RECORD
    if record.is_file():
        for name in record.read_text().split():
            (out / Path(name).name).unlink(missing_ok=True)
        record.unlink()
    for cell in CELLS:
        (out / f"{cell}.gds").unlink(missing_ok=True)


def read_law(data, where):
    # Rebuild the gain law of the sizing file
    try:
        law = data["law"]
        return Law(int(law["bits"]), int(law["k"]), tuple(int(count) for count in law["fingers"]), int(law["codes"]))
    except (KeyError, TypeError, ValueError) as error:
        raise KitError(f"{where} has no readable gain law: {error}") from error


def draw_cells(sizing_path, out, report_folder, written):
    # Read the sizing file
    print(f"layout: reading {sizing_path}", flush=True)
    data = read_sizing_file(sizing_path)
    cells = load_cells(sizing_path)
    for cell in CELLS:
        if cell not in cells:
            raise KitError(f"sizing file {sizing_path} has no cell {cell}")
    kit = data.get("kit", "sky130")
    law = read_law(data, f"sizing file {sizing_path}")
    out.mkdir(parents=True, exist_ok=True)

    # Draw the device variants with Magic
    variants = list(slice_variants(cells["pga_slice"])) + array_variants(cells) + cmfb_variants(cells) + bias_variants(cells)
    variants += [variant for variant in loads_variants(cells) if variant.name not in {drawn.name for drawn in variants}]
    device_folder = out / "devices"
    draw_devices(variants, device_folder, kit)

    # Draw the slice and its dummy
    layout, frame = build_slices(cells["pga_slice"], device_folder)
    print(f"layout: pga_slice: {frame.width / 1000:.3f} um x {frame.height / 1000:.3f} um", flush=True)

    # Place each array's slices of the schematic's slice list in a matrix of its own
    groups = placement.groups_from_names(slice_names(law))
    matrices = {}
    for array in (1, 2):
        own = [group for group in groups if group[0] == array]
        matrix = placement.place(own, frame.width / 1000, frame.height / 1000)
        _, group, centroid = placement.check_placement(matrix, own)
        print(f"layout: pga_array{array}: {matrix.columns} x {matrix.rows} sites, worst centroid offset "
              f"{centroid.offset_pitch:.3f} pitch (group {group})", flush=True)
        matrices[array] = matrix

    # Build the matrices, mirrored about the axis between them
    top, size, mirror_x = build_arrays(layout, frame, matrices, cells, device_folder)
    arranged = [placement.Placed(1, 0.0, 0.0, False, matrices[1]), placement.Placed(2, mirror_x / 1000, 0.0, True, matrices[2])]
    print(f"layout: pga_arrays: matrix centres {placement.centre_distance_um(arranged):.2f} um apart", flush=True)
    placement_path = out / PLACEMENT_FILE
    placement.write_arrangement(arranged, placement_path)
    written.append(placement_path)
    report_folder.mkdir(parents=True, exist_ok=True)
    report_path = report_folder / REPORT_FILE
    placement.write_report(arranged, report_path, "pennant layout")
    written.append(report_path)

    print(f"layout: pga_arrays: {size[0] / 1000:.3f} um x {size[1] / 1000:.3f} um with collectors and switches", flush=True)

    # Draw the CMFB and the bias beside the matrices
    build_cmfb(layout, cells, device_folder)
    build_bias(layout, cells, device_folder)

    # Build the load matrix in a layout of its own, since it reads some of the same switch variants
    loads_layout, loads = build_loads(cells, law.bits, device_folder)
    print(f"layout: pga_loads: {loads.size[0] / 1000:.3f} um x {loads.size[1] / 1000:.3f} um with collectors and switches", flush=True)
    loads_path = out / LOADS_PLACEMENT_FILE
    placement.write_placement(loads.placement, loads_path)
    written.append(loads_path)
    loads_report = report_folder / LOADS_REPORT_FILE
    placement.write_banded_report(loads.placement, loads.nets, loads_report, "pennant layout")
    written.append(loads_report)

    # Write every cell, the loads from their own layout
    layouts = {"pga_loads": loads_layout}
    for cell in CELLS:
        path = out / f"{cell}.gds"
        ports = cells[cell]["ports"]
        write_checked(layouts.get(cell, layout).cell(cell), path, lambda temporary, cell=cell, ports=ports: check_cell(temporary, cell, ports))
        written.append(path)
        print(f"layout: {cell}: {len(ports)} ports labelled, implants enclose diffusion and tap, wrote {path}", flush=True)


def check_cell(path, cell, ports):
    # Check the port labels and the implants of a cell before it is kept
    check_port_labels(path, cell, ports)
    check_implants(path, cell)


def write_checked(cell, path, check):
    # Write beside the target, check, and rename, so that no failed GDS remains
    handle, temporary = tempfile.mkstemp(suffix=".gds", dir=path.parent)
    os.close(handle)
    try:
        cell.write(temporary)
        check(temporary)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
