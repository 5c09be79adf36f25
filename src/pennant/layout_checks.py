"""Placement checks of the unit cells."""

import klayout.db as db

from pennant.kit import KitError
from pennant.layout_devices import read_cell
from pennant.layout_cell import DIFF, INSTANCE_NAME_PROPERTY, LABEL_PURPOSE, MET1, MET2, MET3, PIN_PURPOSE, POLY, VIA1, VIA2

# Largest distance between the gate centroids of the pair halves
BALANCE_LIMIT_NM = 5.0

# Metal layers that may carry a port label
METALS = (67, 68, 69, 70, 71, 72)


def device_instances(path, cell, devices):
    # Map each device name to its gate boxes and outline in the top cell
    layout, top = read_cell(path, cell)
    diff_index = layout.find_layer(*DIFF)
    poly_index = layout.find_layer(*POLY)
    found = {}
    for instance in top.each_inst():
        name = instance.property(INSTANCE_NAME_PROPERTY)
        if name is None:
            continue
        child = instance.cell
        diff = db.Region(child.begin_shapes_rec(diff_index)) if diff_index is not None else db.Region()
        poly = db.Region(child.begin_shapes_rec(poly_index)) if poly_index is not None else db.Region()
        gates = (poly & diff).transformed(instance.trans)
        found[str(name)] = {"gates": [polygon.bbox() for polygon in gates.each()], "bbox": instance.bbox()}
    missing = [device["name"] for device in devices if device["name"] not in found]
    if missing:
        raise KitError(f"layout {path} has no instance of devices {missing}")
    return found


def pair_centroids(path, cell, body):
    # Gate centroid in x of each pair half, grouped by drain net, in nm
    pairs = [device for device in body["devices"] if device["role"] == "pair"]
    instances = device_instances(path, cell, pairs)
    sums = {}
    for device in pairs:
        gates = instances[device["name"]]["gates"]
        if not gates:
            raise KitError(f"device {device['name']} in {path} has no gate")
        area, moment = sums.get(device["d"], (0.0, 0.0))
        for gate in gates:
            area += gate.area()
            moment += gate.area() * gate.center().x
        sums[device["d"]] = (area, moment)
    return {net: moment / area for net, (area, moment) in sums.items()}


def check_balance(centroids, limit=BALANCE_LIMIT_NM):
    # Require the halves of the pair to share one centroid
    if len(centroids) < 2:
        raise ValueError(f"the pair row has {len(centroids)} halves, so no balance can be judged")
    spread = max(centroids.values()) - min(centroids.values())
    if spread > limit:
        text = ", ".join(f"{net} {value / 1000:.4f} um" for net, value in centroids.items())
        raise ValueError(f"pair halves are {spread:.1f} nm apart, over the {limit} nm limit ({text})")
    return spread


def row_ends(path, cell, body, row):
    # Name the devices at the left and right ends of a row
    devices = [device for device in body["devices"] if device["row"] == row]
    if not devices:
        raise KitError(f"cell {cell} has no {row} row")
    instances = device_instances(path, cell, devices)
    ordered = sorted(devices, key=lambda device: instances[device["name"]]["bbox"].center().x)
    return ordered[0], ordered[-1]


def check_row_ends(path, cell, body, rows=("pair", "tail")):
    # Require a dummy at both ends of each row
    for row in rows:
        for end, device in zip(("left", "right"), row_ends(path, cell, body, row)):
            if device["role"] != "dummy":
                raise ValueError(f"cell {cell}: the {row} row ends on the {end} with {device['name']}, not a dummy")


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


def pair_band_asymmetry(path, cell, source_net):
    # Area in um2 that breaks mirror symmetry above the middle of the source strap
    layout, top = read_cell(path, cell)
    strap = None
    for shape in top.shapes(layout.layer(MET2[0], PIN_PURPOSE)).each():
        for text in top.shapes(layout.layer(MET2[0], LABEL_PURPOSE)).each():
            if text.is_text() and text.text.string == source_net and shape.box.contains(text.text.trans.disp):
                strap = shape.box
    if strap is None:
        raise KitError(f"layout {path} has no pin for the source strap {source_net}")
    outline = top.bbox()
    band = db.Box(outline.left, strap.center().y, outline.right, outline.top)

    # Mirror the band's drawn layers about the cell's centre line
    asymmetry = 0
    for layer in (DIFF, POLY, MET1, VIA1, MET2, VIA2, MET3):
        index = layout.find_layer(*layer)
        if index is None:
            continue
        region = (db.Region(top.begin_shapes_rec_overlapping(index, band)) & db.Region(band)).merged()
        mirrored = region.transformed(db.Trans(db.Trans.M90, outline.left + outline.right, 0))
        asymmetry += (region ^ mirrored).area()
    return asymmetry * layout.dbu * layout.dbu
