"""Port label and implant checks of drawn cells."""

import klayout.db as db

from pennant.layout_cell import DIFF, LABEL_PURPOSE, NSDM, PIN_PURPOSE, PSDM, TAP, merged_region
from pennant.layout_devices import read_cell

# Metal layers that may carry a port label
METALS = (67, 68, 69, 70, 71, 72)

# Enclosure of diffusion and tap by either implant, in nm
IMPLANT_ENCLOSURE = 125

# Markers listed in a failure
SHOWN_MARKERS = 3


def port_labels(path, cell):
    # Collect texts on metal that lie on a shape of their own metal
    layout, top = read_cell(path, cell)
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in METALS or info.datatype != LABEL_PURPOSE:
            continue
        metal = db.Region()
        for datatype in (20, PIN_PURPOSE):
            metal_index = layout.find_layer(info.layer, datatype)
            if metal_index is not None:
                metal += db.Region(top.shapes(metal_index))
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            if not (spot & metal).is_empty():
                labels.setdefault(shape.text.string, set()).add(info.layer)
    return labels


def check_port_labels(path, cell, ports):
    # Require every port, and nothing else, to be labelled on metal
    labels = port_labels(path, cell)
    missing = [port for port in ports if port not in labels]
    extra = sorted(set(labels) - set(ports))
    if missing or extra:
        raise ValueError(f"cell {cell}: ports without a label on metal {missing}, labels that are no port {extra}")
    return labels


def implant_faults(path, cell):
    """Name the places where diffusion or tap lacks its implant, by rule, as centres in nm.

    psd.5a and nsd.5a ask each implant to enclose its diffusion and tap by 0.125 um. A butting edge is exempt,
    so nothing is asked within 0.125 um of diffusion or tap under the other implant. Corners are judged square,
    which is stricter than the kit's euclidean measure and costs nothing on rectangular implants.
    """
    layout, top = read_cell(path, cell)
    active = merged_region(layout, top, DIFF) + merged_region(layout, top, TAP)
    psdm = merged_region(layout, top, PSDM)
    nsdm = merged_region(layout, top, NSDM)
    faults = {}

    # Enclosure of each implant's own diffusion and tap, away from butting edges
    for rule, implant, other in (("psd.5a", psdm, nsdm), ("nsd.5a", nsdm, psdm)):
        butting = (active & other).sized(IMPLANT_ENCLOSURE)
        outside = (active & implant).sized(IMPLANT_ENCLOSURE) - implant - butting
        faults[rule] = list(outside.merged().each())

    # Diffusion or tap under neither implant
    faults["no implant"] = list((active - psdm - nsdm).merged().each())
    return {rule: [polygon.bbox().center() for polygon in polygons] for rule, polygons in faults.items() if polygons}


def check_implants(path, cell):
    # Require every diffusion and tap to sit inside its implant
    faults = implant_faults(path, cell)
    if faults:
        lines = []
        for rule, points in sorted(faults.items()):
            shown = ", ".join(f"({point.x / 1000:g}, {point.y / 1000:g})" for point in points[:SHOWN_MARKERS])
            more = f" and {len(points) - SHOWN_MARKERS} more" if len(points) > SHOWN_MARKERS else ""
            lines.append(f"{rule}: {len(points)} at {shown}{more}")
        raise ValueError(f"cell {cell}: diffusion or tap outside its implant, " + "; ".join(lines))
