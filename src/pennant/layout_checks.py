"""Port label check of drawn cells."""

import klayout.db as db

from pennant.layout_cell import LABEL_PURPOSE, PIN_PURPOSE
from pennant.layout_devices import read_cell

# Metal layers that may carry a port label
METALS = (67, 68, 69, 70, 71, 72)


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
