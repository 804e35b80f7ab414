import importlib.util

import gdstk
import klayout.db as db
import pytest

from wirecode import draw, template as t

TECH = t.load()
HEIGHT = TECH.unit_cell_height


def _boxes(cell, layer):
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (left, bottom), (right, top) = polygon.bounding_box()
            boxes.append((round(left), round(bottom), round(right), round(top)))
    return sorted(boxes)


def _banded(width=960):
    cell = gdstk.Cell("wc_test")
    draw.bands(cell, width, TECH)
    return cell


# BANDS
def test_bands():
    cell = _banded()
    assert _boxes(cell, t.NWELL) == [(0, 1600, 960, 3520)]
    assert _boxes(cell, t.NSDM) == [(0, 0, 960, 1600)]
    assert _boxes(cell, t.PSDM) == _boxes(cell, t.HVTP) == [(0, 1600, 960, 3330)]
    assert _boxes(cell, t.MET1) == [(0, -240, 960, 240), (0, 3090, 960, 3570)]
    assert _boxes(cell, t.MCON)[0] == (155, -85, 325, 85)
    assert len(_boxes(cell, t.MCON)) == 4
    assert sorted(label.text for label in cell.labels) == ["VDD", "VSS"]


# DEVICES
def test_strip():
    cell = gdstk.Cell("wc_test")
    draw.strip(cell, "n", (1, 2), (140, 400, 1300, 820), 130, TECH)
    assert _boxes(cell, t.DIFF) == [(140, 400, 1300, 820)]
    assert _boxes(cell, t.POLY) == [(405, 270, 555, 950), (885, 270, 1035, 950)]


@pytest.mark.parametrize("columns, message", [
    ((1,), "crosses 2 site edges"),
    ((1, 2, 3), "has 3 gates"),
    ((1, 1.5), "column 1.5 is off the site grid"),
])
def test_strip_gates_checked(columns, message):
    with pytest.raises(draw.DrawError, match=message):
        draw.strip(gdstk.Cell("wc_test"), "n", columns, (140, 400, 1300, 820), 130, TECH)


def test_strip_in_its_band():
    with pytest.raises(draw.DrawError, match="above the limit 1260"):
        draw.strip(gdstk.Cell("wc_test"), "n", (1,), (140, 850, 820, 1270), 130, TECH)
    with pytest.raises(draw.DrawError, match="below the limit 1780"):
        draw.strip(gdstk.Cell("wc_test"), "p", (1,), (140, 1770, 820, 2930), 130, TECH)


@pytest.mark.parametrize("axis, cover", [("x", (555, 440, 885, 610)), ("y", (635, 360, 805, 690))])
def test_contact_cover(axis, cover):
    cell = gdstk.Cell("wc_test")
    draw.contact(cell, 720, 525, axis)
    assert _boxes(cell, t.LICON) == [(635, 440, 805, 610)]
    assert _boxes(cell, t.LI1) == [cover]    # 170 + 2 * 80 along the axis


def test_poly_pads():
    cell = gdstk.Cell("wc_test")
    draw.poly_pads(cell, [(480, 1665, 50, 80, "x")])
    assert _boxes(cell, t.POLY) == [(345, 1500, 615, 1830)]
    assert _boxes(cell, t.NPC) == [(295, 1480, 665, 1850)]

    # npc pieces 110 nm apart, under npc.2, are drawn as one
    cell = gdstk.Cell("wc_test")
    draw.poly_pads(cell, [(480, 1665, 50, 80, "x"), (960, 1665, 50, 80, "x")])
    assert _boxes(cell, t.NPC) == [(295, 1480, 1145, 1850)]


# WIRES AND PINS
def test_wires_and_mcons():
    cell = gdstk.Cell("wc_test")
    draw.wires(cell, t.MET1, [(150, 430, 380, 2900)])
    draw.mcons(cell, [(265, 575)])
    assert _boxes(cell, t.MET1) == [(150, 430, 380, 2900)]
    assert _boxes(cell, t.MCON) == [(180, 490, 350, 660)]


def test_pin():
    cell = _banded()
    draw.pin(cell, "A", [(635, 1210, 1125, 1380)], 720, 1295, TECH)
    assert _boxes(cell, t.LI1_PIN) == [(635, 1210, 1125, 1380)]
    label = [label for label in cell.labels if label.text == "A"][0]
    assert (label.layer, label.texttype) == t.LI1_LABEL
    assert tuple(label.origin) == (720, 1295)


@pytest.mark.parametrize("boxes, x, y, message", [
    ([(635, 1210, 1125, 1380)], 960, 1295, "on no track crossing"),
    ([(635, 1210, 1125, 1370)], 720, 1295, "no room for an mcon"),
])
def test_pin_checked(boxes, x, y, message):
    with pytest.raises(draw.DrawError, match=message):
        draw.pin(_banded(), "A", boxes, x, y, TECH)


def test_to_layout():
    layout = draw.to_layout(_banded())
    assert layout.dbu == pytest.approx(0.001)
    assert layout.top_cell().name == "wc_test"
    nsdm = db.Region(layout.top_cell().shapes(layout.layer(*t.NSDM)))
    assert nsdm.bbox() == db.Box(0, 0, 960, 1600)
    texts = list(layout.top_cell().shapes(layout.layer(*t.MET1_LABEL)).each(db.Shapes.STexts))
    assert {shape.text.halign for shape in texts} == {db.HAlign.NoHAlign}


# LATCH
def test_latch_drawing():
    script = t.ROOT / "cells" / "wc_dlat_1" / "wc_dlat_1.py"
    spec = importlib.util.spec_from_file_location("wc_dlat_1_drawing", script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    layout = module.draw("wc_dlat_1", TECH)
    top = layout.top_cell()
    assert top.name == "wc_dlat_1"
    boundary = db.Region(top.shapes(layout.layer(*t.BOUNDARY)))
    assert boundary.bbox() == db.Box(0, 0, 9 * TECH.unit_cell_width, HEIGHT)
