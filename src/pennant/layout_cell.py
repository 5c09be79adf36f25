"""Layout primitives."""

from dataclasses import dataclass

import klayout.db as db

from pennant.kit import KitError

# GDS layers of sky130
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
PSDM = (94, 20)
NSDM = (93, 44)
LABEL_PURPOSE = 5
PIN_PURPOSE = 16

# GDS property that Magic reads as the instance name
INSTANCE_NAME_PROPERTY = 61


@dataclass
class Geometry:
    cell_index: int
    bbox: db.Box
    strips: list
    pads: list
    gates: list


def read_geometry(layout, path, name):
    # Read a device variant and find its strips, gate pads and gates
    layout.read(str(path))
    if not layout.has_cell(name):
        raise KitError(f"device GDS {path} has no cell {name}")
    return geometry_of(layout, name)


def merged_region(layout, cell, layer):
    # Merge one layer of a cell and everything under it
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def geometry_of(layout, name):
    # Find the strips, gate pads and gates of a variant already in the layout
    cell = layout.cell(name)

    def region(layer):
        return merged_region(layout, cell, layer)

    diff = region(DIFF)
    if diff.is_empty():
        raise KitError(f"device {name} has no diffusion")
    active = diff.bbox()

    # Split first metal into strips over the diffusion and gate pads beside it
    strips, pads = [], []
    for polygon in region(MET1).each():
        box = polygon.bbox()
        overlap = min(box.top, active.top) - max(box.bottom, active.bottom)
        (strips if 2 * overlap > box.height() else pads).append(box)
    gates = [polygon.bbox() for polygon in (region(POLY) & diff).each()]
    above = [pad.bottom >= active.top for pad in pads]
    if any(above) and not all(above):
        raise KitError(f"device {name}: the generator put gate contacts on both sides of the fingers")
    if len(strips) != len(gates) + 1 or not pads:
        raise KitError(f"device {name}: {len(strips)} strips, {len(gates)} gates and {len(pads)} gate pads do not form one finger row")
    strips.sort(key=lambda box: box.left)
    pads.sort(key=lambda box: box.left)
    gates.sort(key=lambda box: box.left)
    return Geometry(cell.cell_index(), cell.bbox(), strips, pads, gates)


class Builder:
    # Shapes of the top cell, in nm
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.cuts = set()

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*layer))

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise KitError(f"cell {self.top.name}: empty shape on layer {layer} at {left} {bottom} {right} {top}")
        self.shapes(layer).insert(db.Box(left, bottom, right, top))

    def cut(self, layer, x, y, size):
        # Add each cut once, so that no two cuts overlap
        if (layer, x, y) in self.cuts:
            return
        self.cuts.add((layer, x, y))
        half = size // 2
        self.box(layer, x - half, y - half, x + half, y + half)
