import datetime
import tempfile
from pathlib import Path

import gdstk
import klayout.db as db

from . import layout, template as t

# GDS needs a date, and a fixed one keeps the file the same from run to run
STAMP = datetime.datetime(2000, 1, 1)


class DrawError(Exception):
    pass


def _rectangle(box, layer=(0, 0)):
    left, bottom, right, top = box
    return gdstk.rectangle((left, bottom), (right, top), layer=layer[0], datatype=layer[1])


def _box(cell, layer, box):
    cell.add(_rectangle(box, layer))


def _polygons(cell, polygons):
    for layer, points in polygons:
        cell.add(gdstk.Polygon(points, layer=layer[0], datatype=layer[1]))


def _square(x, y, size):
    half = size // 2
    return (x - half, y - half, x + half, y + half)


# TEMPLATE BANDS
def bands(cell, width, tech, islands=()):
    polygons, labels = layout.band_shapes(width, tech, islands)
    _polygons(cell, polygons)
    for layer, text, x, y in labels:
        cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))


# DEVICES
def strip(cell, side, columns, box, extension, tech):
    """Diffusion box (left, bottom, right, top) with a gate on every site edge it crosses.

    Column k is the gate on x = k site widths. Each gate's poly reaches
    `extension` nm past the diffusion at both ends.
    """
    left, bottom, right, top = box
    pitch = tech.unit_cell_width
    top_n, bottom_p = layout.diffusion_limits(tech)
    if side == "n":
        if top > top_n:
            raise DrawError(f"n strip at x = {left}: top {top} nm is above the limit {top_n} nm")
        narrowest = tech.minimum_gate_width_nfet
    elif side == "p":
        if bottom < bottom_p:
            raise DrawError(f"p strip at x = {left}: bottom {bottom} nm is below the limit {bottom_p} nm")
        narrowest = tech.minimum_gate_width_pfet
    else:
        raise DrawError(f"strip side must be 'n' or 'p', not {side!r}")
    if top - bottom < narrowest:
        raise DrawError(f"{side} strip at x = {left} is {top - bottom} nm wide, under {narrowest} nm")

    for column in columns:
        if column != int(column):
            raise DrawError(f"{side} strip at x = {left}: gate column {column} is off the site grid")
    edges = [x for x in range(pitch, right, pitch) if x > left]
    gates = sorted(int(column) * pitch for column in columns)
    if gates != edges:
        raise DrawError(f"{side} strip from x = {left} to {right} crosses {len(edges)} site edges "
                        f"{edges} but has {len(gates)} gates {gates}")

    _box(cell, t.DIFF, box)
    half = tech.gate_length // 2
    for x in gates:
        _box(cell, t.POLY, (x - half, bottom - extension, x + half, top + extension))


def contact(cell, x, y, axis):
    """licon on (x, y) with li1 past it by li.5's end on both sides along axis 'x' or 'y'."""
    licon = _square(x, y, t.LICON_SIZE)
    end = t.LI1_LICON_END
    if axis == "x":
        cover = (licon[0] - end, licon[1], licon[2] + end, licon[3])
    elif axis == "y":
        cover = (licon[0], licon[1] - end, licon[2], licon[3] + end)
    else:
        raise DrawError(f"contact at ({x}, {y}): axis must be 'x' or 'y', not {axis!r}")
    _box(cell, t.LICON, licon)
    _box(cell, t.LI1, cover)
    return licon


def poly_pads(cell, pads):
    """Poly contacts given as (x, y, enclosure x, enclosure y, li1 axis), with their npc.

    npc is drawn once over all of them, so pieces closer than npc.2 merge.
    """
    licons = []
    for x, y, enclosure_x, enclosure_y, axis in pads:
        licon = contact(cell, x, y, axis)
        left, bottom, right, top = licon
        _box(cell, t.POLY, (left - enclosure_x, bottom - enclosure_y, right + enclosure_x, top + enclosure_y))
        licons.append(licon)
    _polygons(cell, [(t.NPC, points) for points in layout.npc_shapes(licons)])


# WIRES AND PINS
def wires(cell, layer, boxes):
    for box in boxes:
        _box(cell, layer, box)


def mcons(cell, points):
    for x, y in points:
        _box(cell, t.MCON, _square(x, y, t.MCON_SIZE))


def pin(cell, name, boxes, x, y, tech):
    """Pin shapes over the net's li1 boxes and its label on a track crossing."""
    width = _width(cell)
    if (x, y) not in set(layout.crossings(width, tech)):
        raise DrawError(f"{cell.name}: label of pin {name} at ({x}, {y}) is on no track crossing")
    landing = _rectangle(_square(x, y, t.MCON_SIZE))
    if gdstk.boolean(landing, [_rectangle(box) for box in boxes], "not"):
        raise DrawError(f"{cell.name}: pin {name} leaves no room for an mcon at ({x}, {y})")
    for box in boxes:
        _box(cell, t.LI1_PIN, box)
    cell.add(gdstk.Label(name, (x, y), layer=t.LI1_LABEL[0], texttype=t.LI1_LABEL[1]))


def _width(cell):
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == t.BOUNDARY:
            (left, _), (right, _) = polygon.bounding_box()
            return round(right - left)
    raise DrawError(f"{cell.name}: no boundary yet; draw the bands first")


# HAND-OFF
def to_layout(cell):
    """The cell as a KLayout layout in nm, as the view builder takes it."""
    library = gdstk.Library(unit=1e-9, precision=1e-9)
    library.add(cell)
    result = db.Layout()
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{cell.name}.gds"
        library.write_gds(path, timestamp=STAMP)
        result.read(str(path))
    if abs(result.dbu - 0.001) > 1e-12:
        raise DrawError(f"{cell.name}: read back at {result.dbu} um per unit, expected 0.001")

    # gdstk writes a PRESENTATION record on every label, and Magic turns such a label into a
    # centred font label. The alignment is dropped so labels reach Magic as from the finishing pass.
    top = result.top_cell()
    for index in result.layer_indexes():
        for shape in list(top.shapes(index).each(db.Shapes.STexts)):
            text = shape.text
            text.halign = db.HAlign.NoHAlign
            text.valign = db.VAlign.NoVAlign
            shape.text = text
    return result


def from_tables(name, tech, tables):
    """A drawn cell from its script's tables, given as a mapping such as the script's globals():
    SITES, NDIFF, PDIFF, GATE_EXTENSION, POLY, POLY_CONTACTS, DIFF_CONTACTS, LI1 (net to boxes),
    MCONS, MET1 and PINS (net, x, y)."""
    cell = gdstk.Cell(name)
    bands(cell, tables["SITES"] * tech.unit_cell_width, tech)

    for side, table in (("n", tables["NDIFF"]), ("p", tables["PDIFF"])):
        for columns, box in table:
            strip(cell, side, columns, box, tables["GATE_EXTENSION"], tech)
    wires(cell, t.POLY, tables["POLY"])
    poly_pads(cell, tables["POLY_CONTACTS"])
    for x, y, axis in tables["DIFF_CONTACTS"]:
        contact(cell, x, y, axis)

    for boxes in tables["LI1"].values():
        wires(cell, t.LI1, boxes)
    mcons(cell, tables["MCONS"])
    wires(cell, t.MET1, tables["MET1"])
    for net, x, y in tables["PINS"]:
        pin(cell, net, tables["LI1"][net], x, y, tech)
    return to_layout(cell)
