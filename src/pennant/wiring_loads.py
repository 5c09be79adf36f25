"""Wiring model of the load matrix and the CMFB."""

import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

from pennant import layout_loads as loads
from pennant import placement as placing
from pennant.cells import load_cells, read_sizing_file
from pennant.gateline import tech_path
from pennant.kit import KitError
from pennant.layout_cell import PSDM
from pennant.layout_slice import MET3_WIDTH
from pennant.pga_cells import FIXED, load_net
from pennant.wiring import (
    FINGER_EXTRA,
    build_commit,
    drawn_nm,
    kit_relative,
    percent,
    read_capacitances,
    read_tech,
    wire_ff_per_um,
)

# Outline of the kit's pfet generator at four fingers with the gate contacts on top, in nm, from
# the drawings in tests/cases/wiring_load_outlines.tsv. The diffusion is 4 l + 5 FINGER_EXTRA wide
# and sits DIFFUSION_DROP under the device origin. The implant grows it by IMPLANT_GROWTH, and the
# outline reaches WELL_SIDE past its ends, WELL_BOTTOM under it and WELL_TOP over it. The first gate
# pad starts PAD_INSET past the diffusion's left end, is l - PAD_SHORTFALL wide and lies PAD_LOW to
# PAD_HIGH over the diffusion. The first strip starts STRIP_INSET past that end, and the pads and the
# strips repeat on the finger pitch.
DIFFUSION_DROP = 180
IMPLANT_GROWTH = 125
WELL_SIDE = 180
WELL_BOTTOM = 310
WELL_TOP = 505
PAD_INSET = 310
PAD_SHORTFALL = 40
PAD_LOW = 205
PAD_HIGH = 435
STRIP_INSET = 30
STRIP_WIDTH = 230

# Diffusion layer of the generator
DIFFUSION = (65, 20)

# Finger range over which the outline formula was drawn, in um
OUTLINE_LENGTHS = (0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0)
OUTLINE_WIDTHS = (0.5, 0.84, 1.0, 1.5, 2.0, 2.37, 2.5)
OUTLINE_ROUNDING = ((1.234, 2.777), (2.111, 3.333))
OUTLINE_MODEL = "sky130_fd_pr__pfet_01v8"
OUTLINE_COLUMNS = ("w", "l", "left", "bottom", "right", "top", "diffusion_bottom", "diffusion_top",
                   "pad_left", "pad_right", "pad_bottom", "pad_top", "strip_left", "strip_right")

# Nets of the load matrix that the model gives, and the drain positions of a slice. The first
# drain is the left one, which pga_load_slice puts on outn and a swapped column on outp.
OUTPUTS = ("outp", "outn")
PARTNER = {"outp": "outn", "outn": "outp"}
SLICE_DRAINS = {"first": "outn", "second": "outp"}
SLICE_NETS = ["outp", "outn", "g", "vdd"]

# Part of an output's wiring to vdd, vss and the nets other than the gate nets and the partner
SUPPLY = "supply"

# Coefficients, with what each one counts. A fitted term is a plane in the load finger,
# NAME + NAME_per_length * l + NAME_per_width * w with l and w in um.
COEFFICIENTS = {
    "site_gate_first_ff": "an output on the first drain to its slice's gate, per active slice, from pga_load_slice",
    "site_gate_second_ff": "an output on the second drain to its slice's gate, per active slice, from pga_load_slice",
    "site_supply_first_ff": "an output on the first drain to vdd and the substrate, per active slice, from pga_load_slice",
    "site_supply_second_ff": "an output on the second drain to vdd and the substrate, per active slice, from pga_load_slice",
    "crossing_ff": "an output column over one gate line, per inner site column and gate line of a row",
    "column_ff_per_um": "an output column to vdd and vss in the matrix less its site terms, per um of its run",
    "pair_end_ff": "outp to outn beyond the sidewall of the facing columns, per inner site column",
    "sidewall_ff": "facing output columns on met3, per um of run over (separation + offset) in um, from the kit",
    "sidewall_offset_um": "offset of the met3 sidewall rule, from the kit",
    "sidewall_halo_um": "largest separation at which the extraction couples two edges, from the kit",
    "bus_ff_per_um": "output bus over the ring row, from the kit",
}
KIT = ("sidewall_ff", "sidewall_offset_um", "sidewall_halo_um", "bus_ff_per_um")
FITTED = tuple(name for name in COEFFICIENTS if name not in KIT)
SLOPES = ("_per_length", "_per_width")

# Corrections that may be negative: the slice alone couples its column ends to the substrate,
# which the matrix, where the columns run on, partly shields, and the kit's sidewall rule
# overstates the facing columns at their ends
SIGNED = ("column_ff_per_um", "pair_end_ff")

# Wiring of the CMFB on the outputs, a figure of the one drawn cell, since it is drawn once
CMFB_TERMS = {
    "outp_ground_ff": "outp to every net of pga_cmfb but outn, from its extraction",
    "outn_ground_ff": "outn to every net of pga_cmfb but outp, from its extraction",
    "pair_ff": "outp to outn in pga_cmfb, from its extraction",
}


# Device outline and slice frame

@dataclass(frozen=True)
class LoadOutline:
    """Outline, diffusion, first gate pad and first strip of a load device, in nm about its origin."""

    left: int
    bottom: int
    right: int
    top: int
    diffusion_bottom: int
    diffusion_top: int
    pad_left: int
    pad_right: int
    pad_bottom: int
    pad_top: int
    strip_left: int
    strip_right: int


def load_outline(w_um, l_um):
    """Outline of the generator's four-finger pfet with the gates on top, in nm."""
    if not (w_um > 0 and l_um > 0):
        raise KitError(f"a load finger of w = {w_um} um and l = {l_um} um cannot be drawn")
    width, length = drawn_nm(w_um), drawn_nm(l_um)
    fingers = loads.SLICE_FINGERS
    half = (fingers * length + (fingers + 1) * FINGER_EXTRA) // 2
    bottom = -(width // 2) - DIFFUSION_DROP
    top = bottom + width
    return LoadOutline(
        left=-half - WELL_SIDE, bottom=bottom - WELL_BOTTOM, right=half + WELL_SIDE, top=top + WELL_TOP,
        diffusion_bottom=bottom, diffusion_top=top,
        pad_left=-half + PAD_INSET, pad_right=-half + PAD_INSET + length - PAD_SHORTFALL,
        pad_bottom=top + PAD_LOW, pad_top=top + PAD_HIGH,
        strip_left=-half + STRIP_INSET, strip_right=-half + STRIP_INSET + STRIP_WIDTH,
    )


@dataclass(frozen=True)
class StandIn:
    """Load device of the kind loads.plan_frame reads, drawn from the outline alone, in nm."""

    cell_index: int
    bbox: db.Box
    strips: list
    pads: list


def stand_in(layout, w_um, l_um):
    """Stand-in of the generator's load device in layout, with its diffusion and implant drawn."""
    outline = load_outline(w_um, l_um)
    pitch = drawn_nm(l_um) + FINGER_EXTRA
    fingers = loads.SLICE_FINGERS
    cell = layout.create_cell(f"stand_in_{len(list(layout.each_cell()))}")
    half = outline.right - WELL_SIDE
    diffusion = db.Box(-half, outline.diffusion_bottom, half, outline.diffusion_top)
    cell.shapes(layout.layer(*DIFFUSION)).insert(diffusion)
    cell.shapes(layout.layer(*PSDM)).insert(diffusion.enlarged(IMPLANT_GROWTH, IMPLANT_GROWTH))

    # Put the strips and the pads on the finger pitch
    strips = [db.Box(outline.strip_left + index * pitch, outline.diffusion_bottom,
                     outline.strip_right + index * pitch, outline.diffusion_top) for index in range(fingers + 1)]
    pads = [db.Box(outline.pad_left + index * pitch, outline.pad_bottom, outline.pad_right + index * pitch, outline.pad_top)
            for index in range(fingers)]
    bbox = db.Box(outline.left, outline.bottom, outline.right, outline.top)
    return StandIn(cell.cell_index(), bbox, strips, pads)


def load_frame(w_um, l_um):
    """LoadFrame that loads.plan_frame draws for a load finger of w x l um, without drawing it."""
    layout = db.Layout()
    layout.dbu = 0.001
    return loads.plan_frame(layout, stand_in(layout, w_um, l_um))


# Drawn views of a build or a trial

# Files of a folder of pennant wiring loads config or trial, and of its extraction
FOLDER_SIZING = "sizing.json"
FOLDER_CONFIG = "pga_c.toml"
FOLDER_PLACEMENT = "gds/pga_loads_placement.json"
EXTRACTED = "extracted"
CELLS = ("pga_loads", "pga_load_slice")
CMFB = "pga_cmfb"


def slice_cell(cells):
    """Cell of one active load slice, with two fingers on each output, as pga_load_slice draws it."""
    variant = loads.slice_variant(cells)
    pair = loads.SLICE_FINGERS // 2
    devices = [{"name": name, "model": variant.model, "w": variant.w, "l": variant.l, "nf": pair,
                "d": drain, "g": "g", "s": "vdd", "b": "vdd", "role": "load"}
               for name, drain in (("MA", "outn"), ("MB", "outp"))]
    return {"ports": list(SLICE_NETS), "devices": devices, "instances": []}


def write_slice_gds(layout, path):
    # Write the slice cell of a load layout, with its device, after checking its labels
    from pennant.layout import write_checked
    from pennant.layout_checks import check_port_labels

    path.parent.mkdir(parents=True, exist_ok=True)
    write_checked(layout.cell("pga_load_slice"), path,
                  lambda temporary: check_port_labels(temporary, "pga_load_slice", SLICE_NETS))


def write_folder_config(folder, layouts, schematics):
    """Sign-off configuration that extracts every cell of layouts with capacitance alone."""
    lines = [f"# Written by pennant wiring loads, to extract {', '.join(layouts)} with capacitance alone",
             'include = "signoff/pga.limits.toml"', 'name = "pga"', "", "[library]", "cells = []"]
    for cell in layouts:
        lines += ["", "[[cell]]", f'name = "{cell}"', f'layout = "{layouts[cell]}"', f'schematic = "{schematics[cell]}"',
                  'parasitics = "c"']
    path = Path(folder) / FOLDER_CONFIG
    path.write_text("\n".join(lines) + "\n")
    return path


def write_drawn(sizing_path, gds_folder, netlist_folder, folder):
    """Folder that extracts the drawn load matrix of a build, the slice cut from it and the CMFB."""
    from pennant.views import write_views

    # Require the drawn cells, the placement and the schematics
    cells = load_cells(sizing_path)
    folder = Path(folder)
    gds_folder, netlist_folder = Path(gds_folder), Path(netlist_folder)
    matrix = gds_folder / "pga_loads.gds"
    for path in (matrix, gds_folder / "pga_loads_placement.json", netlist_folder / "pga_loads.spice",
                 gds_folder / f"{CMFB}.gds", netlist_folder / f"{CMFB}.spice"):
        if not path.is_file():
            raise KitError(f"{path} does not exist; pennant layout and pennant views write it")

    # Cut the slice out of the drawn matrix and write its schematic
    layout = db.Layout()
    layout.read(str(matrix))
    if not layout.has_cell("pga_load_slice"):
        raise KitError(f"{matrix} has no cell pga_load_slice")
    write_slice_gds(layout, folder / "gds" / "pga_load_slice.gds")
    write_views({"pga_load_slice": slice_cell(cells)}, folder, read_sizing_file(sizing_path).get("kit", "sky130"),
                Path(sizing_path))
    (folder / FOLDER_SIZING).write_text(Path(sizing_path).read_text())
    placement_copy = folder / FOLDER_PLACEMENT
    placement_copy.write_text((gds_folder / "pga_loads_placement.json").read_text())
    layouts = {"pga_loads": matrix, "pga_load_slice": folder / "gds" / "pga_load_slice.gds", CMFB: gds_folder / f"{CMFB}.gds"}
    schematics = {"pga_loads": netlist_folder / "pga_loads.spice", "pga_load_slice": folder / "netlist" / "pga_load_slice.spice",
                  CMFB: netlist_folder / f"{CMFB}.spice"}
    return write_folder_config(folder, layouts, schematics)


def write_trial(sizing_path, length, width, folder):
    """Draw the load matrix of a sizing with its finger at another length and width, into folder."""
    from pennant.layout import read_law, write_checked
    from pennant.layout_checks import check_port_labels
    from pennant.layout_devices import draw_devices
    from pennant.views import write_views

    # Check the sizing's cells, then copy it with every load segment at the trial finger
    load_cells(sizing_path)
    data = read_sizing_file(sizing_path)
    segments = [device for device in data["cells"]["pga_loads"]["devices"] if device["role"] == "load"]
    if not segments:
        raise KitError(f"sizing file {sizing_path} has no load segment")
    for device in segments:
        device["l"] = length
        if width is not None:
            device["w"] = width
    data["generator"] = (f"copy of {sizing_path} with the load finger at l = {length:g} um"
                         + (f", w = {width:g} um" if width is not None else "") + ", written by pennant wiring loads trial")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sizing = folder / FOLDER_SIZING
    sizing.write_text(json.dumps(data, indent=1) + "\n")
    cells = load_cells(sizing)

    # Write both schematics, then draw the devices, the slice and the matrix
    kit = data.get("kit", "sky130")
    write_views({"pga_loads": cells["pga_loads"], "pga_load_slice": slice_cell(cells)}, folder, kit, sizing)
    devices = folder / "gds" / "devices"
    draw_devices(loads.loads_variants(cells), devices, kit)
    layout, shapes = loads.build_loads(cells, read_law(data, f"sizing file {sizing}").bits, devices)
    matrix = folder / "gds" / "pga_loads.gds"
    write_checked(layout.cell("pga_loads"), matrix,
                  lambda temporary: check_port_labels(temporary, "pga_loads", cells["pga_loads"]["ports"]))
    write_slice_gds(layout, folder / "gds" / "pga_load_slice.gds")
    placing.write_placement(shapes.placement, folder / FOLDER_PLACEMENT, "pennant wiring loads trial")
    layouts = {cell: folder / "gds" / f"{cell}.gds" for cell in CELLS}
    schematics = {cell: folder / "netlist" / f"{cell}.spice" for cell in CELLS}
    return write_folder_config(folder, layouts, schematics)


# Geometry

@dataclass(frozen=True)
class LoadsGeometry:
    """Load matrix with its ring, the slice pitch and finger in um, and the gate nets of each site."""

    pitch_x_um: float
    pitch_y_um: float
    length_um: float
    width_um: float
    columns: int
    rows: int
    nets: tuple

    def net_at(self, column, row):
        # Gate net of a site, or None for a dummy
        return self.nets[row][column]

    @property
    def active(self):
        return sum(1 for row in self.nets for net in row if net is not None)

    @property
    def inner_columns(self):
        return range(1, self.columns - 1)

    @property
    def interior_rows(self):
        return range(1, self.rows - 1)

    def row_lines(self, row):
        # Gate lines of a row, one for each net its slices take
        return sorted({net for net in self.nets[row] if net is not None})

    def first_drain(self, output, column):
        # Whether the output takes the first drain of the slices of an inner column
        return (output == "outp") == loads.swapped_column(column)


def sites_geometry(placement, length_um, width_um):
    """Geometry of a drawn or planned load placement at the given finger, in um."""
    placing.check_sites(placement, "load placement")
    nets = [[None] * placement.columns for _ in range(placement.rows)]
    for site in placement.sites:
        if site.kind == "slice":
            group = site.group if site.group == FIXED else int(site.group)
            nets[site.row][site.column] = load_net(site.array, group)
        elif site.kind not in ("dummy", "ring"):
            raise KitError(f"load site ({site.column}, {site.row}) is a {site.kind}, which the load matrix does not draw")
    return LoadsGeometry(placement.pitch_x_um, placement.pitch_y_um, float(length_um), float(width_um),
                         placement.columns, placement.rows, tuple(tuple(row) for row in nets))


def plan_placement(cells, bits, frame):
    """Placement of the load slices of cells that loads.place_loads draws for frame, without its report."""
    found = placing.groups_from_names(loads.load_slice_names(cells, bits))
    pitch = frame.width / 1000, frame.height / 1000
    columns, rows = placing.banded_size(found, *pitch)
    nets = {(array, str(group)): load_net(array, group if group == FIXED else int(group)) for array, group, _, _ in found}
    return placing.place_banded(found, columns, rows, *pitch, nets, len(frame.levels["gates"]))


def planned_geometry(cells, bits, width_um, length_um):
    """Geometry of the load matrix that pennant layout would draw for cells, with every segment at w x l um."""
    return sites_geometry(plan_placement(cells, bits, load_frame(width_um, length_um)), length_um, width_um)


def sizing_geometry(sizing_path):
    """Planned geometry of the load matrix of a sizing file."""
    from pennant.layout import read_law

    cells = load_cells(sizing_path)
    variant = loads.slice_variant(cells)
    return planned_geometry(cells, read_law(read_sizing_file(sizing_path), f"sizing file {sizing_path}").bits,
                            variant.w, variant.l)


def drawn_geometry(placement_path, sizing_path):
    """Geometry of a drawn load matrix, its pitch checked against the frame of the outline formula."""
    variant = loads.slice_variant(load_cells(sizing_path))
    drawn = placing.read_placement(placement_path)
    frame = load_frame(variant.w, variant.l)
    if abs(drawn.pitch_x_um - frame.width / 1000) > 0.0005 or abs(drawn.pitch_y_um - frame.height / 1000) > 0.0005:
        raise KitError(f"the load placement pitch {drawn.pitch_x_um} x {drawn.pitch_y_um} um of {placement_path} is not the "
                       f"{frame.width / 1000:g} x {frame.height / 1000:g} um slice that load_frame gives for {sizing_path}")
    return sites_geometry(drawn, variant.l, variant.w)


# Lengths in um

def column_run(geometry):
    # Run each output column over the interior rows and into the ring row of its own bus
    return geometry.pitch_y_um * (geometry.rows - 2) + geometry.pitch_y_um - loads.OUTPUT_BUS_EDGE / 1000


def bus_length(geometry):
    # Run the bus from the first inner column out past the matrix's right edge
    return (geometry.columns - 1) * geometry.pitch_x_um + loads.BUS_EXIT / 1000


def column_separation(geometry):
    # Space the two output columns of a slice two finger pitches apart, edge to edge
    return 2 * (drawn_nm(geometry.length_um) + FINGER_EXTRA) / 1000 - MET3_WIDTH / 1000


# Terms of the model

def output_terms(geometry, output):
    """{net: {term: count}} of an output's wiring, by gate net, SUPPLY and the partner.

    Each slice adds its site terms by the drain the output takes there, and each gate
    line of a row adds a crossing for every inner column. The sidewall term of the
    partner counts (run um, separation um) of the facing columns of every inner column.
    """
    if output not in OUTPUTS:
        raise KitError(f"the load matrix model gives outp and outn, not {output!r}")
    terms = {}

    def add(net, name, count):
        if count:
            table = terms.setdefault(net, {})
            table[name] = table.get(name, 0) + count

    # Slices by the drain the output takes in each inner column
    inner = len(geometry.inner_columns)
    for column in geometry.inner_columns:
        position = "first" if geometry.first_drain(output, column) else "second"
        for row in geometry.interior_rows:
            net = geometry.net_at(column, row)
            if net is not None:
                add(net, f"site_gate_{position}_ff", 1)
                add(SUPPLY, f"site_supply_{position}_ff", 1)

    # Gate lines under the columns, then the column runs and the bus
    for row in geometry.interior_rows:
        for net in geometry.row_lines(row):
            add(net, "crossing_ff", inner)
    add(SUPPLY, "column_ff_per_um", inner * column_run(geometry))
    add(SUPPLY, "bus_ff_per_um", bus_length(geometry))

    # Facing columns of the two outputs in every inner column
    partner = PARTNER[output]
    terms.setdefault(partner, {})["sidewall_ff"] = ((inner * (geometry.rows - 2) * geometry.pitch_y_um,
                                                     column_separation(geometry)),)
    add(partner, "pair_end_ff", inner)
    return terms


def evaluate(terms, values):
    # Sum the terms, the facing columns by the sidewall rule
    total = 0.0
    for name, count in terms.items():
        if name == "sidewall_ff":
            total += values[name] * sum(run / (separation + values["sidewall_offset_um"]) for run, separation in count
                                        if 0 < separation <= values["sidewall_halo_um"])
        else:
            total += count * values[name]
    return total


def at_finger(values, length_um, width_um):
    """Values of every term for a load finger of l x w um."""
    found = {}
    for name in COEFFICIENTS:
        value = values[name]
        if name in FITTED:
            value += values[name + SLOPES[0]] * length_um + values[name + SLOPES[1]] * width_um
        found[name] = value
    return found


@dataclass(frozen=True)
class LoadsCoefficients:
    """Coefficients of the load matrix model, the build they were fitted to and its fingers (l, w) in um.

    cmfb holds the CMFB's wiring on the outputs by its CMFB_TERMS name.
    """

    values: dict
    build_commit: str
    generator: str
    fingers_um: tuple
    cmfb: dict


def predict(coefficients, geometry):
    """{output: {"nets", "gate_ff", "supply_ff", "ground_ff", "partner_ff", "half_ff"}} of the load matrix.

    nets gives the part to each gate net and to SUPPLY. The ground part is all but the
    partner, since every other net is AC ground, and the half-circuit value counts the
    partner twice, since the two outputs move in opposite sense.
    """
    values = at_finger(coefficients.values if isinstance(coefficients, LoadsCoefficients) else coefficients,
                       geometry.length_um, geometry.width_um)
    negative = [name for name, value in values.items() if value < 0 and name not in SIGNED]
    if negative:
        raise KitError(f"at a load finger of {geometry.length_um:g} x {geometry.width_um:g} um the load model has negative "
                       f"terms ({', '.join(negative)}); the finger lies too far outside those of the fit")
    found = {}
    for output in OUTPUTS:
        terms = output_terms(geometry, output)
        partner = PARTNER[output]
        nets = {net: evaluate(counts, values) for net, counts in terms.items() if net != partner}
        gate = sum(value for net, value in nets.items() if net != SUPPLY)
        ground = gate + nets[SUPPLY]
        if not ground > 0:
            raise KitError(f"the load model gives {output} a ground part of {ground:.1f} fF at a finger of "
                           f"{geometry.length_um:g} x {geometry.width_um:g} um")
        partner_ff = evaluate(terms[partner], values)
        if partner_ff < 0:
            raise KitError(f"the load model gives outp to outn {partner_ff:.2f} fF at a finger of "
                           f"{geometry.length_um:g} x {geometry.width_um:g} um")
        found[output] = {"nets": nets, "gate_ff": gate, "supply_ff": nets[SUPPLY], "ground_ff": ground,
                         "partner_ff": partner_ff, "half_ff": ground + 2 * partner_ff}
    return found


def half_output(prediction):
    """Larger half-circuit value of the two outputs, in fF."""
    missing = [output for output in OUTPUTS if output not in prediction]
    if missing:
        raise KitError(f"the load prediction has no output {', '.join(missing)}")
    return max(prediction[output]["half_ff"] for output in OUTPUTS)


# CMFB

def cmfb_values(extraction):
    # Take each output's wiring in the CMFB apart from the partner
    values = {f"{output}_ground_ff": extraction.ground(output) for output in OUTPUTS}
    values["pair_ff"] = extraction.between("outp", "outn")
    return values


def cmfb_prediction(coefficients):
    """{output: {"ground_ff", "partner_ff", "half_ff"}} of the CMFB sense gates and trim drains.

    The ground part counts every other net as still. The sense sources c1 and c2 follow
    the outputs by about half, but they take under 3 fF of either output.
    """
    values = coefficients.cmfb if isinstance(coefficients, LoadsCoefficients) else coefficients
    found = {}
    for output in OUTPUTS:
        ground, partner = values[f"{output}_ground_ff"], values["pair_ff"]
        found[output] = {"ground_ff": ground, "partner_ff": partner, "half_ff": ground + 2 * partner}
    return found


def choice_wiring(coefficients, choice):
    """Half-circuit wiring in fF of the load matrix and the CMFB for a sizing choice of pennant size pga."""
    from pennant.pga_cells import load_finger, loads_cell

    width, _ = load_finger(choice)
    geometry = planned_geometry({"pga_loads": loads_cell(choice)}, choice.law.bits, round(width, 3), choice.load_length)
    return output_wiring(coefficients, geometry)


def output_wiring(coefficients, geometry):
    """Larger half-circuit wiring of the two outputs in the load matrix and the CMFB together, in fF."""
    matrix, cmfb = predict(coefficients, geometry), cmfb_prediction(coefficients)
    return half_output({output: {"half_ff": matrix[output]["half_ff"] + cmfb[output]["half_ff"]} for output in OUTPUTS})


# Fit

@dataclass
class LoadsSample:
    """One drawn load matrix with its extraction and that of its slice."""

    name: str
    extraction: object
    slice_extraction: object
    geometry: LoadsGeometry


def gate_nets(geometry):
    # Every gate net that a slice of the geometry takes
    return sorted({net for row in geometry.nets for net in row if net is not None})


def measured_parts(extraction, geometry, output):
    """{net: fF} of an output in an extraction, with every net but the gate nets and the partner in SUPPLY."""
    nets = {net: extraction.between(output, net) for net in gate_nets(geometry)}
    nets[SUPPLY] = extraction.ground(output) - sum(nets.values())
    return nets


def slice_values(slice_extraction):
    # Site terms of the slice alone, outn on the first drain and outp on the second
    values = {}
    for position, output in SLICE_DRAINS.items():
        gate = slice_extraction.between(output, "g")
        values[f"site_gate_{position}_ff"] = gate
        values[f"site_supply_{position}_ff"] = slice_extraction.ground(output) - gate
    return values


def kit_values(tech):
    # Bus as a lone met3 wire of its drawn width, and the met3 sidewall rule
    return {
        "bus_ff_per_um": wire_ff_per_um(tech, "met3", loads.OUTPUT_BUS / 1000),
        "sidewall_ff": tech["met3_sidewall"][0] / 1000,
        "sidewall_offset_um": tech["met3_sidewall"][1],
        "sidewall_halo_um": tech["sidehalo"][0],
    }


def fit_sample(sample, kit):
    """Coefficients fitted to one drawn load matrix, with the site terms of its slice."""
    geometry, extraction = sample.geometry, sample.extraction
    values = dict(kit)
    values.update(slice_values(sample.slice_extraction))

    # Gate lines from the sum over the gate nets of each output, after the site terms of their slices,
    # since the sizing takes only the sum and a single net's share follows its neighbours too
    rows, measured = [], []
    for output in OUTPUTS:
        terms = output_terms(geometry, output)
        parts = measured_parts(extraction, geometry, output)
        crossings, rest = 0, 0.0
        for net in gate_nets(geometry):
            counts = terms.get(net, {})
            crossings += counts.get("crossing_ff", 0)
            rest += parts[net] - evaluate({name: count for name, count in counts.items() if name != "crossing_ff"}, values)
        rows.append(crossings)
        measured.append(rest)
    values["crossing_ff"] = least_squares(rows, measured, "crossing_ff", sample.name)

    # Column runs from the rest of both outputs, after the site terms and the bus
    rows, measured = [], []
    for output in OUTPUTS:
        counts = output_terms(geometry, output)[SUPPLY]
        known = evaluate({name: count for name, count in counts.items() if name != "column_ff_per_um"}, values)
        rows.append(counts["column_ff_per_um"])
        measured.append(measured_parts(extraction, geometry, output)[SUPPLY] - known)
    values["column_ff_per_um"] = least_squares(rows, measured, "column_ff_per_um", sample.name)

    # Column ends from the partner part, after the sidewall of the facing columns
    counts = output_terms(geometry, "outp")["outn"]
    sidewall = evaluate({"sidewall_ff": counts["sidewall_ff"]}, values)
    values["pair_end_ff"] = (extraction.between("outp", "outn") - sidewall) / counts["pair_end_ff"]
    return values


def least_squares(counts, measured, name, where):
    # Fit one term through the origin and require it to be determined
    counts = np.array(counts, dtype=float)
    if not np.any(counts):
        raise KitError(f"{where}: the extraction cannot determine {name}")
    return float(np.dot(counts, measured) / np.dot(counts, counts))


def fit(samples, tech):
    """Coefficients of the load model, each fitted term a least-squares plane in the load finger.

    Each sample is fitted on its own. A term takes a slope in the length or the width only
    where the samples' fingers differ in it, and stays flat in the other.
    """
    if not samples:
        raise KitError("the load fit needs at least one extracted load matrix")
    names = [sample.name for sample in samples]
    if len(set(names)) != len(names):
        raise KitError(f"the load fit takes each sample once, not {', '.join(names)}")
    kit = kit_values(tech)
    fitted = [fit_sample(sample, kit) for sample in samples]
    lengths = np.array([sample.geometry.length_um for sample in samples])
    widths = np.array([sample.geometry.width_um for sample in samples])

    # Give a slope in each direction that the fingers span
    columns = [np.ones(len(samples))]
    spans = [np.ptp(lengths) > 0, np.ptp(widths) > 0]
    columns += [axis for axis, spans_axis in zip((lengths, widths), spans) if spans_axis]
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise KitError(f"the load fingers of {', '.join(names)} cannot tell a length slope from a width slope")
    values = dict(kit)
    for name in FITTED:
        solution = np.linalg.lstsq(matrix, np.array([found[name] for found in fitted]), rcond=None)[0]
        slopes = iter(solution[1:])
        values[name] = float(solution[0])
        for suffix, spans_axis in zip(SLOPES, spans):
            values[name + suffix] = float(next(slopes)) if spans_axis else 0.0

    # Require a physical value of every unsigned term at each fitted finger
    for sample in samples:
        found = at_finger(values, sample.geometry.length_um, sample.geometry.width_um)
        negative = [f"{name} = {value:.4g}" for name, value in found.items() if value < 0 and name not in SIGNED]
        if negative:
            raise KitError(f"the load fit gives negative coefficients at {sample.name}: {', '.join(negative)}")
    return values


def fit_rows(extraction, prediction):
    """[(output, extracted ground, model ground, extracted partner, model partner, extracted half, model half)]."""
    rows = []
    for output in OUTPUTS:
        parts = prediction[output]
        ground, partner = extraction.ground(output), extraction.between(output, PARTNER[output])
        rows.append((output, ground, parts["ground_ff"], partner, parts["partner_ff"], ground + 2 * partner, parts["half_ff"]))
    return rows


def fit_table(rows):
    # One line an output, extracted beside the model
    lines = [f"{'net':6} {'ground':>8} {'model':>8} {'diff %':>7} {'partner':>8} {'model':>8} {'diff %':>7} "
             f"{'half':>8} {'model':>8} {'diff %':>7}"]
    for output, *figures in rows:
        cells = [f"{figures[index]:8.1f} {figures[index + 1]:8.1f} {percent(figures[index + 1], figures[index]):7.2f}"
                 for index in (0, 2, 4)]
        lines.append(f"{output:6} " + " ".join(cells))
    return "\n".join(lines) + "\n"


# Coefficients in the wiring model file

# First line of the load matrix block, which runs to the end of specs/wiring.toml
BLOCK_HEAD = "# Wiring model of the load matrix"


def coefficient_names():
    # Keys of the [loads] table, each fitted term with its slopes
    found = []
    for name in COEFFICIENTS:
        found.append(name)
        if name in FITTED:
            found += [name + suffix for suffix in SLOPES]
    return found


def split_block(text):
    """(arrays part, load matrix block) of the text of a wiring model file, the block empty where it has none."""
    lines = text.splitlines(keepends=True)
    heads = [index for index, line in enumerate(lines) if line.startswith(BLOCK_HEAD)]
    if len(heads) > 1:
        raise KitError(f"the wiring model file holds {len(heads)} load matrix blocks, not one")
    if not heads:
        return text, ""
    return "".join(lines[:heads[0]]), "".join(lines[heads[0]:])


def block_text(values, cmfb, command, commit, fingers, sources, residuals):
    # Write the block: its head, the coefficients with what each counts, the sources, the residuals and the CMFB
    lines = [f"{BLOCK_HEAD} and the CMFB, fitted to the build of commit {commit}.",
             "# Each ground part holds everything but the partner output. A fitted term is worth",
             "# NAME + NAME_per_length * l + NAME_per_width * w for a load finger of l x w um. Do not edit.",
             "[loads]", f'generator = "generated by {command}, do not edit"', f'build_commit = "{commit}"',
             "# load fingers (l, w) of the drawn matrix and of each trial, in um",
             f"fingers_um = [{', '.join(f'[{length:g}, {width:g}]' for length, width in fingers)}]"]
    for name, meaning in COEFFICIENTS.items():
        lines.append(f"# {meaning}")
        lines.append(f"{name} = {values[name]:.6g}")
        if name in FITTED:
            lines += [f"{name}{suffix} = {values[name + suffix]:.6g}" for suffix in SLOPES]
    lines += ["", "[loads.sources]"] + [f'{key} = "{value}"' for key, value in sources.items()]
    lines += ["", "# Model against each extraction of the fit, ground part and partner part, in percent"]
    for sample, rows in residuals.items():
        lines += ["", f"[loads.residual_pct.{sample}]"]
        lines += [f"{output} = [{ground:.2f}, {partner:.2f}]" for output, ground, partner in rows]
    lines += ["", "# Wiring of the CMFB on the outputs, in fF", "[cmfb]"]
    for name, meaning in CMFB_TERMS.items():
        lines += [f"# {meaning}", f"{name} = {cmfb[name]:.6g}"]
    return "\n".join(lines) + "\n"


def write_block(path, block):
    """Put the load matrix block into a wiring model file in place of its old one, keeping the arrays part."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"wiring model file {path} does not exist; pennant wiring fit writes its arrays part first")
    arrays, _ = split_block(path.read_text())
    path.write_text(arrays.rstrip("\n") + "\n\n" + block)


def load_coefficients(path):
    """LoadsCoefficients of the [loads] table of a wiring model file."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"wiring model file {path} does not exist; pennant wiring fit writes it")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"wiring model file {path} cannot be read: {error}") from error
    table = data.get("loads")
    if not isinstance(table, dict):
        raise KitError(f"wiring model file {path} has no [loads] table; pennant wiring loads fit writes it")

    # Check the build, the fingers and every coefficient
    where = f"wiring model file {path}, [loads]"
    commit = table.get("build_commit")
    if not isinstance(commit, str) or not commit or any(letter not in "0123456789abcdef" for letter in commit):
        raise KitError(f"{where} has no build_commit of hexadecimal digits")
    generator = table.get("generator")
    if not isinstance(generator, str):
        raise KitError(f"{where} has no generator line")
    fingers = table.get("fingers_um")
    if (not isinstance(fingers, list) or not fingers
            or not all(isinstance(pair, list) and len(pair) == 2 and all(is_positive(value) for value in pair) for pair in fingers)):
        raise KitError(f"{where} has no fingers_um list of (l, w) pairs of positive lengths")
    names = coefficient_names()
    unknown = sorted(set(table) - set(names) - {"build_commit", "generator", "fingers_um", "sources", "residual_pct"})
    if unknown:
        raise KitError(f"{where} has unknown key {unknown[0]}")
    values = {}
    for name in names:
        if name not in table:
            raise KitError(f"{where} has no {name}")
        value = table[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise KitError(f"{where}: {name} = {value!r} is not a number")
        values[name] = float(value)
    for name in KIT:
        if not values[name] > 0:
            raise KitError(f"{where}: {name} = {values[name]!r} must be positive")

    # Check the CMFB's figures
    cmfb = data.get("cmfb")
    if not isinstance(cmfb, dict):
        raise KitError(f"wiring model file {path} has no [cmfb] table; pennant wiring loads fit writes it")
    unknown = sorted(set(cmfb) - set(CMFB_TERMS))
    if unknown:
        raise KitError(f"wiring model file {path}, [cmfb] has unknown key {unknown[0]}")
    figures = {}
    for name in CMFB_TERMS:
        if name not in cmfb:
            raise KitError(f"wiring model file {path}, [cmfb] has no {name}")
        if not is_positive(cmfb[name]):
            raise KitError(f"wiring model file {path}, [cmfb]: {name} = {cmfb[name]!r} is not a positive number")
        figures[name] = float(cmfb[name])
    return LoadsCoefficients(values, commit, generator, tuple((float(length), float(width)) for length, width in fingers),
                             figures)


def is_positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


# Samples

def finger_key(length_um, width_um):
    # Name a sample by its finger, as l3_w2p37
    return f"l{length_um:g}_w{width_um:g}".replace(".", "p")


def read_sample(netlist, slice_netlist, geometry):
    """Sample of one drawn load matrix, from its extracted netlists or their pair tables."""
    print(f"wiring loads: reading {netlist} and {slice_netlist}", flush=True)
    extraction = read_capacitances(netlist, list(OUTPUTS))
    slice_extraction = read_capacitances(slice_netlist, list(OUTPUTS) + ["g"])
    return LoadsSample(finger_key(geometry.length_um, geometry.width_um), extraction, slice_extraction, geometry)


def folder_sample(folder):
    # Read a folder of pennant wiring loads config or trial after signoff extract has filled its extracted/ folder
    folder = Path(folder)
    geometry = drawn_geometry(folder / FOLDER_PLACEMENT, folder / FOLDER_SIZING)
    return read_sample(folder / EXTRACTED / "pga_loads.spice", folder / EXTRACTED / "pga_load_slice.spice", geometry)


# Outline table

def outline_variants():
    # Every drawn load variant of the table
    sizes = [(w, l) for w in OUTLINE_WIDTHS for l in OUTLINE_LENGTHS] + list(OUTLINE_ROUNDING)
    from pennant.layout_devices import Variant
    return [Variant(f"load_outline_w{w:g}_l{l:g}".replace(".", "p"), OUTLINE_MODEL, w, l, loads.SLICE_FINGERS, "top")
            for w, l in sizes]


def measure_outlines(folder, kit="sky130"):
    """[(variant, LoadOutline)] of every variant, drawn by Magic into folder."""
    from pennant.layout_cell import read_geometry
    from pennant.layout_devices import draw_devices

    variants = outline_variants()
    draw_devices(variants, folder, kit)
    found = []
    for variant in variants:
        layout = db.Layout()
        layout.dbu = 0.001
        device = read_geometry(layout, Path(folder) / f"{variant.name}.gds", variant.name)
        diffusion = loads.region_box(layout, layout.cell(device.cell_index), DIFFUSION)
        box, pad, strip = device.bbox, device.pads[0], device.strips[0]
        found.append((variant, LoadOutline(box.left, box.bottom, box.right, box.top, diffusion.bottom, diffusion.top,
                                           pad.left, pad.right, pad.bottom, pad.top, strip.left, strip.right)))
    return found


def write_outlines(found, path, command):
    lines = [f"# generated by {command}, do not edit",
             "# outlines of Magic's sky130 pfet generator at four fingers with the gates on top, in nm about the",
             "# device origin, with the diffusion, the first gate pad and the first strip",
             "\t".join(OUTLINE_COLUMNS)]
    for variant, outline in found:
        lines.append("\t".join([f"{variant.w:g}", f"{variant.l:g}", *(str(getattr(outline, name)) for name in OUTLINE_COLUMNS[2:])]))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read_outlines(path):
    """[((w, l), LoadOutline)] of an outline table."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"load outline table {path} does not exist")
    rows = [line.split("\t") for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows or tuple(rows[0]) != OUTLINE_COLUMNS:
        raise KitError(f"load outline table {path} has no header line {' '.join(OUTLINE_COLUMNS)}")
    found = []
    for number, fields in enumerate(rows[1:], 2):
        try:
            if len(fields) != len(OUTLINE_COLUMNS):
                raise ValueError
            found.append(((float(fields[0]), float(fields[1])), LoadOutline(*(int(field) for field in fields[2:]))))
        except ValueError:
            raise KitError(f"load outline table {path} row {number} is garbled: {' '.join(fields)!r}") from None
    return found


# Command

def register(parser):
    actions = parser.add_subparsers(dest="loads_action", required=True)

    config = actions.add_parser("config", help="write a folder that extracts the drawn load matrix and its slice")
    config.add_argument("--sizing", default="build/pga/sizing.json", help="sizing file of the build")
    config.add_argument("--gds", default="build/gds", help="folder of the drawn pga_loads.gds and its placement")
    config.add_argument("--netlists", default="netlist", help="folder of the schematic pga_loads.spice")
    config.add_argument("--out", default="build/wiring_loads/drawn", help="folder to write")
    config.set_defaults(run=run_config)

    trial = actions.add_parser("trial", help="draw the load matrix with its finger at another length or width")
    trial.add_argument("--sizing", default="build/pga/sizing.json", help="sizing file of the build")
    trial.add_argument("--length", type=float, required=True, help="finger length of every load segment, in um")
    trial.add_argument("--width", type=float, help="finger width of every load segment, in um (default: the sizing's)")
    trial.add_argument("--out", required=True, help="folder for the sizing copy, netlists, GDS and configuration")
    trial.set_defaults(run=run_trial)

    fitting = actions.add_parser("fit", help="fit the load model and write it into the wiring model file")
    fitting.add_argument("--drawn", default="build/wiring_loads/drawn", help="folder of pennant wiring loads config, extracted")
    fitting.add_argument("--trial", action="append", default=[], help="folder of pennant wiring loads trial, extracted")
    fitting.add_argument("--cmfb-netlist", help="pga_cmfb extracted with capacitance, or its pair table "
                         "(default: the one of the --drawn folder)")
    fitting.add_argument("--tech", help="Magic technology file (default: the kit's under PDK_ROOT)")
    fitting.add_argument("--commit", help="commit of the build (default: git rev-parse --short HEAD)")
    fitting.add_argument("--out", default="specs/wiring.toml", help="wiring model file whose load block to write")
    fitting.set_defaults(run=run_fit)

    predicting = actions.add_parser("predict", help="print the model's wiring of both outputs in the load matrix")
    predicting.add_argument("--coefficients", default="specs/wiring.toml", help="wiring model file with a [loads] table")
    predicting.add_argument("--sizing", default="build/pga/sizing.json", help="sizing file with the load cell")
    predicting.add_argument("--placement", help="drawn load placement (default: the one pennant layout would draw)")
    predicting.add_argument("--netlist", help="extracted pga_loads, or its pair table, to print beside the model")
    predicting.add_argument("--cmfb-netlist", help="extracted pga_cmfb, or its pair table, to print beside its figures")
    predicting.set_defaults(run=run_predict)

    table = actions.add_parser("table", help="write the capacitance of the outputs of an extracted load netlist")
    table.add_argument("--netlist", required=True, help="extracted netlist")
    table.add_argument("--cell", choices=CELLS + (CMFB,), default="pga_loads", help="cell of the netlist")
    table.add_argument("--commit", help="commit of the build (default: git rev-parse --short HEAD)")
    table.add_argument("--out", required=True, help="pair table to write")
    table.add_argument("--nets-out", help="table of each output's ground, partner and half-circuit part to write as well")
    table.set_defaults(run=run_table)

    effect = actions.add_parser("effect", help="size the chosen finger of a sizing file again with the load matrix and the "
                                "CMFB on the outputs, and print both")
    effect.add_argument("--spec", default="specs/pga.toml", help="design targets")
    effect.add_argument("--tables", default="build/gmid", help="folder of gm/ID tables")
    effect.add_argument("--sizing", default="build/pga/sizing.json", help="sizing file whose choice to size again")
    effect.set_defaults(run=run_effect)

    outlines = actions.add_parser("outlines", help="draw the load device variants with Magic and tabulate their outlines")
    outlines.add_argument("--folder", default="build/wiring_loads/outlines", help="folder for the drawn variants")
    outlines.add_argument("--out", default="tests/cases/wiring_load_outlines.tsv", help="outline table to write")
    outlines.set_defaults(run=run_outlines)


def run_config(args):
    path = write_drawn(args.sizing, args.gds, args.netlists, args.out)
    print(f"wiring loads: wrote {path}; run signoff extract {path} {' '.join(CELLS + (CMFB,))} "
          f"--to {Path(args.out) / EXTRACTED}", flush=True)
    return 0


def run_trial(args):
    if not args.length > 0 or (args.width is not None and not args.width > 0):
        raise KitError(f"--length {args.length} and --width {args.width} must be positive")
    path = write_trial(args.sizing, args.length, args.width, args.out)
    print(f"wiring loads: wrote {path}; run signoff extract {path} {' '.join(CELLS)} --to {Path(args.out) / EXTRACTED}",
          flush=True)
    return 0


def run_fit(args):
    commit = build_commit(args.commit)
    cmfb_netlist = args.cmfb_netlist or str(Path(args.drawn) / EXTRACTED / f"{CMFB}.spice")
    command = (f"pennant wiring loads fit --drawn {args.drawn} " + "".join(f"--trial {folder} " for folder in args.trial)
               + f"--cmfb-netlist {cmfb_netlist} --commit {commit} --out {args.out}")

    # Read the drawn matrix, the trials and the kit, and fit
    folders = [args.drawn] + list(args.trial)
    samples = [folder_sample(folder) for folder in folders]
    tech = Path(args.tech) if args.tech else tech_path()
    values = fit(samples, read_tech(tech))
    print(f"wiring loads: reading {cmfb_netlist}", flush=True)
    cmfb = cmfb_values(read_capacitances(cmfb_netlist, list(OUTPUTS)))

    # Compare the model with each extraction it was fitted to
    residuals = {}
    for sample in samples:
        rows = fit_rows(sample.extraction, predict(values, sample.geometry))
        print(f"wiring loads: {sample.name}, {sample.geometry.columns} x {sample.geometry.rows} sites of "
              f"{sample.geometry.pitch_x_um:g} x {sample.geometry.pitch_y_um:g} um")
        print(fit_table(rows), end="")
        residuals[sample.name] = [(output, percent(model_ground, ground), percent(model_partner, partner))
                                  for output, ground, model_ground, partner, model_partner, _, _ in rows]
    sources = {"drawn": args.drawn}
    sources.update({f"trial_{sample.name}": folder for sample, folder in zip(samples[1:], args.trial)})
    sources["tech"] = kit_relative(tech)
    sources["cmfb"] = cmfb_netlist
    fingers = [(sample.geometry.length_um, sample.geometry.width_um) for sample in samples]
    print(f"wiring loads: CMFB, outp {cmfb['outp_ground_ff']:.1f} fF and outn {cmfb['outn_ground_ff']:.1f} fF to ground, "
          f"{cmfb['pair_ff']:.1f} fF between them")
    write_block(args.out, block_text(values, cmfb, command, commit, fingers, sources, residuals))
    print(f"wiring loads: wrote the load matrix block of {args.out}", flush=True)
    return 0


def prediction_geometry(sizing, placement):
    # Take the drawn placement where one is given, else the one pennant layout would draw
    return drawn_geometry(placement, sizing) if placement else sizing_geometry(sizing)


def run_predict(args):
    coefficients = load_coefficients(args.coefficients)
    geometry = prediction_geometry(args.sizing, args.placement)
    prediction = predict(coefficients, geometry)

    # Describe the geometry, then one line an output
    print(f"wiring loads: coefficients of {args.coefficients}, fitted to the build of commit {coefficients.build_commit}")
    print(f"wiring loads: {geometry.columns} x {geometry.rows} sites with the ring, {geometry.active} slices of "
          f"{geometry.pitch_x_um:g} x {geometry.pitch_y_um:g} um, finger l = {geometry.length_um:g} um, w = {geometry.width_um:g} um")
    lengths = [length for length, _ in coefficients.fingers_um]
    widths = [width for _, width in coefficients.fingers_um]
    if not (min(lengths) <= geometry.length_um <= max(lengths) and min(widths) <= geometry.width_um <= max(widths)):
        print(f"wiring loads: note: the fit saw lengths of {min(lengths):g} to {max(lengths):g} um and widths of "
              f"{min(widths):g} to {max(widths):g} um, so its terms are extrapolated")
    extraction = read_capacitances(args.netlist, list(OUTPUTS)) if args.netlist else None
    print(f"{'net':6} {'gate fF':>8} {'supply fF':>10} {'ground fF':>10} {'partner fF':>11} {'half fF':>8}"
          + (f" {'extracted':>10} {'diff %':>7}" if extraction else ""))
    for output, parts in prediction.items():
        line = (f"{output:6} {parts['gate_ff']:8.1f} {parts['supply_ff']:10.1f} {parts['ground_ff']:10.1f} "
                f"{parts['partner_ff']:11.1f} {parts['half_ff']:8.1f}")
        if extraction:
            half = extraction.ground(output) + 2 * extraction.between(output, PARTNER[output])
            line += f" {half:10.1f} {percent(parts['half_ff'], half):7.2f}"
        print(line)
    # The CMFB's figures, then both together
    cmfb_extraction = read_capacitances(args.cmfb_netlist, list(OUTPUTS)) if args.cmfb_netlist else None
    for output, parts in cmfb_prediction(coefficients).items():
        line = f"{'cmfb ' + output:26} {parts['ground_ff']:10.1f} {parts['partner_ff']:11.1f} {parts['half_ff']:8.1f}"
        if cmfb_extraction:
            half = cmfb_extraction.ground(output) + 2 * cmfb_extraction.between(output, PARTNER[output])
            line += f" {half:10.1f} {percent(parts['half_ff'], half):7.2f}"
        print(line)
    print(f"half circuit: output {half_output(prediction):.1f} fF in the load matrix, "
          f"{output_wiring(coefficients, geometry):.1f} fF with the CMFB")
    return 0


def run_table(args):
    from pennant.wiring import write_pairs

    commit = build_commit(args.commit)
    command = f"pennant wiring loads table --netlist {args.netlist} --cell {args.cell} --commit {commit} --out {args.out}"
    if args.nets_out:
        command += f" --nets-out {args.nets_out}"
    nets = list(OUTPUTS) + (["g"] if args.cell == "pga_load_slice" else [])
    extraction = read_capacitances(args.netlist, nets)
    write_pairs(extraction, args.out, command, commit)
    print(f"wiring loads: wrote {args.out}", flush=True)

    # Write each output's ground, partner and half-circuit part
    if args.nets_out:
        write_net_table(extraction, args.nets_out, command, commit, args.netlist)
        print(f"wiring loads: wrote {args.nets_out}", flush=True)
    return 0


NET_COLUMNS = ("net", "ground_ff", "partner_ff", "half_ff")


def write_net_table(extraction, path, command, commit, where):
    # One line an output
    lines = [f"# generated by {command}, do not edit",
             f"# wiring of each output of {where} in fF, from the build of commit {commit}", "\t".join(NET_COLUMNS)]
    for output in OUTPUTS:
        ground, partner = extraction.ground(output), extraction.between(output, PARTNER[output])
        lines.append(f"{output}\t{ground:.4f}\t{partner:.4f}\t{ground + 2 * partner:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_net_table(path):
    """{output: (ground, partner, half)} of a table of write_net_table."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"output table {path} does not exist")
    rows = [line.split("\t") for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows or tuple(rows[0]) != NET_COLUMNS:
        raise KitError(f"output table {path} has no header line {' '.join(NET_COLUMNS)}")
    found = {}
    for number, fields in enumerate(rows[1:], 2):
        try:
            if len(fields) != len(NET_COLUMNS) or fields[0] not in OUTPUTS or fields[0] in found:
                raise ValueError
            figures = tuple(float(field) for field in fields[1:])
            if not all(math.isfinite(value) and value >= 0 for value in figures):
                raise ValueError
        except ValueError:
            raise KitError(f"output table {path} row {number} is not an output and three figures: {' '.join(fields)!r}") from None
        found[fields[0]] = figures
    missing = [output for output in OUTPUTS if output not in found]
    if missing:
        raise KitError(f"output table {path} has no row of {', '.join(missing)}")
    return found


def run_outlines(args):
    command = f"pennant wiring loads outlines --folder {args.folder} --out {args.out}"
    found = measure_outlines(args.folder)
    write_outlines(found, args.out, command)

    # Compare each drawing with the formula
    worst = 0
    for variant, outline in found:
        formula = load_outline(variant.w, variant.l)
        worst = max(worst, *(abs(a - b) for a, b in zip(vars(outline).values(), vars(formula).values())))
    print(f"wiring loads: wrote {args.out}, {len(found)} variants, largest difference from the formula {worst} nm", flush=True)
    return 0


def effect_of(design, tables, corners, switches, length, load_length, factor):
    """Result of pga.trial_at at one array finger, load length and unit current, as pennant size pga sizes it."""
    from dataclasses import replace

    from pennant import pga

    nominal = corners[0]
    base = pga.base_choice(design, tables, nominal.name, nominal.vdd, length)
    choice = replace(base, load_length=load_length, nominal=dict(base.nominal))
    return pga.trial_at(tables, corners, choice, base, design, switches, factor)


def run_effect(args):
    from pennant import pga
    from pennant.kit import load_corners

    # Read the choice of the sizing file, then the design with and without the load model
    data = read_sizing_file(args.sizing)
    try:
        chosen = data["choice"]
        length, load_length, factor = (float(chosen[key]) for key in ("pair_length_um", "load_length_um", "scale"))
    except (KeyError, TypeError, ValueError) as error:
        raise KitError(f"sizing file {args.sizing} has no readable choice: {error}") from error
    design = pga.load_pga_design(args.spec)
    coefficients = load_coefficients(design["pga"]["wiring_model"])
    corners = load_corners(design["limits"])
    tables = {device: pga.load_tables(args.tables, device) for device in (pga.NFET, pga.PFET, pga.PFET_LVT)}
    switches = pga.Switches(lambda node_of: pga.characterise(corners, "sky130", node_of, 1), design["pga"]["switch_node_drop_v"])
    print(f"wiring loads: sizing L = {length:g} um, load L = {load_length:g} um, unit current x {factor:.2f} of "
          f"{args.sizing} again, without and with the load matrix and the CMFB", flush=True)
    plain = effect_of(design, tables, corners, switches, length, load_length, factor)
    design["loads_wiring"] = coefficients
    loaded = effect_of(design, tables, corners, switches, length, load_length, factor)

    # One line a corner, then the switch widths
    print(f"output wiring {plain['choice'].wiring['output_ff']:.0f} fF, with the loads "
          f"{loaded['choice'].wiring['output_ff']:.0f} fF ({loaded['choice'].wiring['loads_output_ff']:.0f} fF in the load "
          f"matrix and the CMFB)")
    print(f"{'corner':8} {'Cout pF':>8} {'with':>6} {'BW31 MHz':>9} {'with':>6} {'change %':>9}")
    for name, figures in plain["prediction"].items():
        other = loaded["prediction"][name]
        print(f"{name:8} {figures['c_output_pf']:8.3f} {other['c_output_pf']:6.3f} {figures['bw_top_mhz']:9.2f} "
              f"{other['bw_top_mhz']:6.2f} {percent(other['bw_top_mhz'], figures['bw_top_mhz']):9.2f}")
    for key in sorted(plain["choice"].switch_width):
        print(f"switch {key}: {plain['choice'].switch_width[key]:.0f} um, with the loads {loaded['choice'].switch_width[key]:.0f} um")
    return 0

