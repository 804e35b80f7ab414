import math
from pathlib import Path

import klayout.db as db

from . import template as t


class FinishError(Exception):
    pass


# lclayout's own layer numbers in its raw output
RAW = {
    "nwell": (1, 0), "pwell": (2, 0), "ndiff": (3, 0), "pdiff": (4, 0),
    "nplus": (3, 1), "pplus": (4, 1), "poly": (5, 0),
    "pdiff_contact": (6, 0), "ndiff_contact": (6, 1), "poly_contact": (7, 0),
    "li1": (8, 0), "li1_label": (8, 1), "li1_pin": (8, 2),
    "mcon": (9, 0), "met1": (10, 0), "met1_label": (10, 1), "met1_pin": (10, 2),
    "box": (100, 0),
}


def _boxes(*boxes):
    region = db.Region()
    for box in boxes:
        region.insert(box)
    return region


def _grid(value, step=5):
    return int(math.ceil(value / step) * step)


def _region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _texts(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return []
    return [(s.text_string, s.text_pos) for s in cell.shapes(index).each() if s.is_text()]


# TEMPLATE BANDS
# Shapes are plain (layer, points) and (layer, text, x, y), so the KLayout pass here and the
# gdstk helpers in draw.py insert the same geometry.
def band_shapes(width, tech, islands=()):
    """Wells, implant bands, markers and rails for a cell of the given width (nm).

    An island is (implant, box): that implant inside the box, cut out of the
    bands of the other implant and of hvtp.
    """
    height = tech.unit_cell_height
    split = tech.implant_split
    polygons = [(t.NWELL, _corners(0, tech.nwell_bottom, width, height + tech.nwell_overhang))]
    bands = {
        t.NSDM: db.Region(db.Box(0, 0, width, split)),
        t.PSDM: db.Region(db.Box(0, split, width, height)),
        t.HVTP: db.Region(db.Box(0, split, width, height)),
    }
    for implant, box in islands:
        for layer in bands:
            bands[layer] -= db.Region(box)
        bands[implant] += db.Region(box)
    for layer, region in bands.items():
        polygons += [(layer, points) for points in _outlines(region)]

    polygons.append((t.STDCELL, _corners(0, 0, width, height)))
    polygons.append((t.BOUNDARY, _corners(0, 0, width, height)))
    labels = []
    m = t.MCON_SIZE // 2
    for (net, y), rail in zip((("VSS", 0), ("VDD", height)), rail_boxes(width, tech)):
        for layer in (t.LI1, t.MET1, t.MET1_PIN):
            polygons.append((layer, _corners(*rail)))
        labels.append((t.MET1_LABEL, net, width // 2, y))
        for x in range(tech.track_offset_x, width, tech.track_pitch_x):
            polygons.append((t.MCON, _corners(x - m, y - m, x + m, y + m)))
    return polygons, labels


def rail_boxes(width, tech):
    """VSS and VDD rails as (left, bottom, right, top)."""
    half = tech.power_rail_width // 2
    height = tech.unit_cell_height
    return [(0, -half, width, half), (0, height - half, width, height + half)]


def npc_shapes(licons):
    """npc over poly licons given as (left, bottom, right, top), with pieces closer than npc.2 merged."""
    npc = _boxes(*(db.Box(*box) for box in licons)).sized(t.NPC_ENCLOSURE)
    npc = npc.sized(t.NPC_SPACE // 2).sized(-(t.NPC_SPACE // 2))
    return _outlines(npc)


def diffusion_limits(tech):
    """Highest top of n-diffusion and lowest bottom of p-diffusion the bands allow."""
    top_n = min(tech.implant_split - t.IMPLANT_ENCLOSURE, tech.nwell_bottom - t.NWELL_NDIFF_SPACE)
    bottom_p = max(tech.implant_split + t.IMPLANT_ENCLOSURE, tech.nwell_bottom + t.NWELL_PDIFF_ENCLOSURE)
    return top_n, bottom_p


def _corners(left, bottom, right, top):
    return [(left, bottom), (right, bottom), (right, top), (left, top)]


def _outlines(region):
    # a hole is resolved into a cut line, as GDS holds no holes
    return [[(p.x, p.y) for p in polygon.resolved_holes().each_point_hull()] for polygon in region.merged().each()]


def draw_bands(shapes, width, tech, islands=()):
    polygons, labels = band_shapes(width, tech, islands)
    _insert(shapes, polygons)
    for layer, text, x, y in labels:
        shapes(layer).insert(db.Text(text, db.Trans(x, y)))


def _insert(shapes, polygons):
    for layer, points in polygons:
        shapes(layer).insert(db.Polygon([db.Point(x, y) for x, y in points]))


def _new_layout(name):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def shapes(spec):
        return cell.shapes(layout.layer(*spec))

    return layout, cell, shapes


# PHYSICAL CELLS
def draw_fill(name, sites, tech):
    layout, cell, shapes = _new_layout(name)
    draw_bands(shapes, sites * tech.unit_cell_width, tech)
    return layout


def draw_tap(name, sites, tech):
    """Substrate tap over VSS and n-well tap under VDD, each in an island of its implant."""
    width = sites * tech.unit_cell_width
    height = tech.unit_cell_height
    layout, cell, shapes = _new_layout(name)

    # Each island sits inside the cell with a band of the other implant at least
    # IMPLANT_WIDTH wide all round, so no island meets an island or a hole of a
    # cell in the next row or column, whatever the offset.
    inset = t.IMPLANT_WIDTH
    enclosure = t.IMPLANT_ENCLOSURE
    island = db.Box(inset, inset, width - inset, inset + 2 * enclosure + t.TAP_HEIGHT)
    ptap = island.enlarged(-enclosure, -enclosure)
    flip = db.Trans(db.Trans.M0, db.Vector(0, height))
    ntap = ptap.transformed(flip)
    if ptap.width() < t.LICON_SIZE + 2 * t.TAP_LICON_ENCLOSURE:
        raise FinishError(f"{name}: {sites} sites leave no room for a tap")
    draw_bands(shapes, width, tech, islands=[(t.PSDM, island), (t.NSDM, island.transformed(flip))])

    c = t.LICON_SIZE // 2
    x = width // 2
    for net, box in (("VSS", ptap), ("VDD", ntap)):
        shapes(t.TAP).insert(box)
        y = (box.bottom + box.top) // 2
        licon = db.Box(x - c, y - c, x + c, y + c)
        shapes(t.LICON).insert(licon)
        if net == "VSS":
            strap = db.Box(licon.left, 0, licon.right, licon.top + t.LI1_LICON_END)
        else:
            strap = db.Box(licon.left, licon.bottom - t.LI1_LICON_END, licon.right, height)
        shapes(t.LI1).insert(strap)
    return layout


# FINISHING PASS
def finish(raw_gds, cell_name, tech, signal_pins):
    """Turn lclayout's raw cell into a template cell on sky130 layers."""
    raw_gds = Path(raw_gds)
    if not raw_gds.is_file():
        raise FinishError(f"{raw_gds}: raw layout not found")
    source = db.Layout()
    try:
        source.read(str(raw_gds))
    except RuntimeError as error:
        raise FinishError(f"{raw_gds}: cannot be read ({error})") from None
    raw = source.cell(cell_name)
    if raw is None:
        raise FinishError(f"{raw_gds}: no cell '{cell_name}'")
    scale = round(source.dbu / 0.001)
    if scale != 1:
        raise FinishError(f"{raw_gds}: database unit {source.dbu} um, expected 0.001")

    region = {key: _region(source, raw, spec) for key, spec in RAW.items()}
    box = region["box"].bbox()
    if region["box"].is_empty() or box.left != 0 or box.bottom != 0:
        raise FinishError(f"{raw_gds}: {cell_name} has no abutment box at the origin")
    width, height = box.width(), box.height()
    if height != tech.unit_cell_height or width % tech.unit_cell_width:
        raise FinishError(f"{raw_gds}: {cell_name} is {width} x {height} nm, not whole sites")

    diff = region["ndiff"] + region["pdiff"]
    contacts = (region["ndiff_contact"] + region["pdiff_contact"]).merged()

    # lclayout's well taps: contacts over a tap implant and off every diffusion
    taps = contacts.not_interacting(diff)
    contacts = contacts.interacting(diff)
    li1 = region["li1"]
    if not taps.is_empty():
        li1 = li1 - li1.interacting(taps).not_interacting(contacts + region["poly_contact"])

    ndiff, pdiff = _trim(region["ndiff"], width, tech), _trim(region["pdiff"], width, tech)
    diff = ndiff + pdiff
    contacts, li1 = _move_contacts(contacts, diff, region["poly"], li1, cell_name)

    layout, cell, shapes = _new_layout(cell_name)
    draw_bands(shapes, width, tech)
    _check_bands(ndiff, pdiff, tech, cell_name)

    shapes(t.DIFF).insert(diff)
    shapes(t.POLY).insert(region["poly"])
    shapes(t.LICON).insert(contacts + region["poly_contact"])
    poly_licons = [(b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in region["poly_contact"].each())]
    _insert(shapes, [(t.NPC, points) for points in npc_shapes(poly_licons)])

    li1 = (li1 + _rails(width, tech)).merged()
    li1 = _enclose_licons(li1, contacts + region["poly_contact"], width, cell_name)
    li1, pins = _pins(li1, _texts(source, raw, RAW["li1_label"]), signal_pins, width, tech, cell_name,
                      contacts + region["poly_contact"])
    _check_area(li1, cell_name)
    shapes(t.LI1).insert(li1 - _rails(width, tech))
    shapes(t.MCON).insert(region["mcon"])
    shapes(t.MET1).insert(region["met1"] - _rails(width, tech))
    for name, (polygon, point) in pins.items():
        # Magic makes a port only of a label inside a rectangle of the pin layer
        for piece in polygon.each():
            for trapezoid in piece.decompose_trapezoids():
                shapes(t.LI1_PIN).insert(trapezoid.bbox())
        shapes(t.LI1_LABEL).insert(db.Text(name, db.Trans(point.x, point.y)))
    return layout


def _rails(width, tech):
    return _boxes(*(db.Box(*box) for box in rail_boxes(width, tech)))


def _trim(diff, width, tech):
    """Diffusion ends kept edge_margin from the side edges and DIFF_SPACE apart."""
    margin = tech.edge_margin
    diff = diff - _boxes(db.Box(-10 * margin, -10**6, margin, 10**6),
                         db.Box(width - margin, -10**6, width + 10 * margin, 10**6))
    cuts = db.Region()
    for pair in diff.space_check(t.DIFF_SPACE).each():
        gap = pair.first.bbox() + pair.second.bbox()
        left = min(pair.first.bbox().right, pair.second.bbox().right)
        right = max(pair.first.bbox().left, pair.second.bbox().left)
        if right <= left:
            continue
        trim = _grid((t.DIFF_SPACE - (right - left)) / 2)
        cuts.insert(db.Box(left - trim, gap.bottom, right + trim, gap.top))
    return (diff - cuts).merged()


def _move_contacts(contacts, diff, poly, li1, cell_name):
    """Shift licons that a trimmed end left short of enclosure, and cover them on li1."""
    gates = poly & diff
    kept = db.Region()
    patches = db.Region()
    enclosure = t.DIFF_LICON_ENCLOSURE
    for polygon in contacts.each():
        c = polygon.bbox()
        host = diff.interacting(db.Region(c))
        if host.is_empty():
            raise FinishError(f"{cell_name}: licon at ({c.left}, {c.bottom}) lost its diffusion in the trim")
        h = host.bbox()
        shift = 0
        if c.left - h.left < enclosure:
            shift = enclosure - (c.left - h.left)
        elif h.right - c.right < enclosure:
            shift = -(enclosure - (h.right - c.right))
        moved = c.moved(shift, 0)
        # licon.5c: 60 nm of diffusion on both sides in x or in y
        wide = t.DIFF_LICON_END
        if min(moved.left - h.left, h.right - moved.right) < wide and \
                min(moved.bottom - h.bottom, h.top - moved.top) < wide:
            if moved.bottom - h.bottom < wide:
                lift = wide - (moved.bottom - h.bottom)
            else:
                lift = -(wide - (h.top - moved.top))
            moved = moved.moved(0, lift)
            if min(moved.bottom - h.bottom, h.top - moved.top) < wide:
                raise FinishError(f"{cell_name}: diffusion at ({h.left}, {h.bottom}) is too short for "
                                  f"{wide} nm past its licon")
            shift = shift or lift
        if shift:
            near = gates.interacting(db.Region(moved.enlarged(t.LICON_GATE_SPACE - 1, 0)))
            if not near.is_empty():
                raise FinishError(f"{cell_name}: licon at ({c.left}, {c.bottom}) cannot move {shift} nm "
                                  f"and keep {t.LICON_GATE_SPACE} nm from the gate")
            patches.insert(moved)
        kept.insert(moved)
    return kept.merged(), (li1 + patches).merged()


def _enclose_licons(li1, licons, width, cell_name):
    """li1 past every licon by LI1_LICON_END on two opposite sides (li.5)."""
    end = t.LI1_LICON_END
    for polygon in licons.each():
        c = polygon.bbox()
        vertical = db.Box(c.left, c.bottom - end, c.right, c.top + end)
        horizontal = db.Box(c.left - end, c.bottom, c.right + end, c.top)
        if (db.Region(vertical) - li1).is_empty() or (db.Region(horizontal) - li1).is_empty():
            continue
        own = li1.interacting(db.Region(c))
        others = li1 - own
        choices = []
        for patch in (vertical, horizontal):
            if patch.left < t.LI1_SPACE // 2 or patch.right > width - t.LI1_SPACE // 2:
                continue
            if others.interacting(db.Region(patch.enlarged(t.LI1_SPACE - 1, t.LI1_SPACE - 1))).is_empty():
                choices.append(((db.Region(patch) - li1).area(), patch))
        if not choices:
            raise FinishError(f"{cell_name}: li1 cannot cover the licon at ({c.left}, {c.bottom}) "
                              f"by {end} nm on two opposite sides")
        li1 = (li1 + db.Region(min(choices, key=lambda choice: choice[0])[1])).merged()
    return li1


def _check_bands(ndiff, pdiff, tech, cell_name):
    top_n, bottom_p = diffusion_limits(tech)
    if not ndiff.is_empty() and ndiff.bbox().top > top_n:
        raise FinishError(f"{cell_name}: n-diffusion reaches y = {ndiff.bbox().top} nm, above the limit {top_n} nm")
    if not pdiff.is_empty() and pdiff.bbox().bottom < bottom_p:
        raise FinishError(f"{cell_name}: p-diffusion starts at y = {pdiff.bbox().bottom} nm, below the limit {bottom_p} nm")


def crossings(width, tech):
    for x in range(tech.track_offset_x, width, tech.track_pitch_x):
        for y in range(tech.track_offset_y + tech.track_pitch_y, tech.unit_cell_height - tech.track_pitch_y + 1,
                       tech.track_pitch_y):
            yield x, y


def _square(x, y):
    m = t.MCON_SIZE // 2
    return db.Box(x - m, y - m, x + m, y + m)


def _pins(li1, labels, signal_pins, width, tech, cell_name, contacts):
    """Find each pin's li1 and make it cover a track crossing with room for an mcon."""
    li1 = li1.merged()
    found = {}
    for name, point in labels:
        if name not in signal_pins:
            continue
        polygons = li1.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
        if polygons.is_empty():
            raise FinishError(f"{cell_name}: label '{name}' is not on li1")
        found[name] = (polygons, point)
    missing = [name for name in signal_pins if name not in found]
    if missing:
        raise FinishError(f"{cell_name}: no label for pin(s) {', '.join(missing)}")

    pins = {}
    for name in signal_pins:
        polygons, point = found[name]
        if not _access(polygons, width, tech):
            patch = _extend(polygons, li1 - polygons, width, tech)
            if patch is None:
                raise FinishError(f"{cell_name}: pin {name} covers no track crossing and cannot reach one")
            li1 = (li1 + patch).merged()
            polygons = li1.interacting(polygons)
        # a label over a licon lands on Magic's contact type and is no port
        points = sorted(_access(polygons, width, tech),
                        key=lambda p: not db.Region(_square(*p)).interacting(contacts).is_empty())
        pins[name] = (polygons, db.Point(*points[0]))
    return li1, pins


def _access(polygons, width, tech):
    return [(x, y) for x, y in crossings(width, tech) if (db.Region(_square(x, y)) - polygons).is_empty()]


def _extend(polygons, others, width, tech):
    """Smallest li1 patch, straight or L-shaped, from the pin to a crossing that keeps li1 spacing."""
    half = t.LI1_WIDTH // 2
    bbox = polygons.bbox()
    starts = [(x, y) for x in range(bbox.left + half, bbox.right - half + 1, 5)
              for y in range(bbox.bottom + half, bbox.top - half + 1, 5)
              if (db.Region(_square(x, y)) - polygons).is_empty()]
    best = None
    for x, y in crossings(width, tech):
        for sx, sy in starts:
            for corner in ((sx, y), (x, sy)):
                patch = db.Region()
                for (ax, ay), (bx, by) in (((sx, sy), corner), (corner, (x, y))):
                    patch.insert(db.Box(min(ax, bx) - half, min(ay, by) - half, max(ax, bx) + half, max(ay, by) + half))
                patch.merge()
                box = patch.bbox()
                if box.left < t.LI1_SPACE // 2 or box.right > width - t.LI1_SPACE // 2:
                    continue
                area = (patch - polygons).area()
                if best is not None and area >= best[0]:
                    continue
                if not others.interacting(patch.sized(t.LI1_SPACE - 1)).is_empty():
                    continue
                best = (area, patch)
    return None if best is None else best[1]


def _check_area(li1, cell_name):
    for polygon in li1.each():
        if polygon.area() < t.LI1_AREA:
            b = polygon.bbox()
            raise FinishError(f"{cell_name}: li1 at ({b.left}, {b.bottom}) has {polygon.area()} nm2, "
                              f"under li.6's {t.LI1_AREA}")


def write_gds(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    tmp = path.with_suffix(".part")
    layout.write(str(tmp), options)
    tmp.replace(path)
