import klayout.db as db
import pytest

from wirecode import layout, template as t

TECH = t.load()
HEIGHT = TECH.unit_cell_height


def _raw(tmp_path, width, diffusions, contacts, li1, labels=(), taps=(), name="wc_inv_1"):
    """A raw cell on lclayout's layers: n-diffusions, licons, li1 and pin labels."""
    source = db.Layout()
    source.dbu = 0.001
    cell = source.create_cell(name)

    def put(key, box):
        cell.shapes(source.layer(*layout.RAW[key])).insert(box)

    put("box", db.Box(0, 0, width, HEIGHT))
    for box in diffusions:
        put("ndiff", box)
        put("poly", db.Box(box.center().x - 75, box.bottom - 130, box.center().x + 75, box.top + 130))
    for box in contacts:
        put("ndiff_contact", box)
    for box in li1:
        put("li1", box)
    for box in taps:
        put("nplus", box.enlarged(125, 125))
        put("ndiff_contact", box)
    for text, x, y in labels:
        cell.shapes(source.layer(*layout.RAW["li1_label"])).insert(db.Text(text, db.Trans(x, y)))
    path = tmp_path / f"{name}.gds"
    source.write(str(path))
    return path


def _inverter_half(tmp_path, left, taps=()):
    """One n-transistor whose diffusion starts `left` nm from the side edge, drain on pin Y."""
    diffusion = db.Box(left, 400, 960 - left, 1050)
    source_contact = db.Box(155, 500, 325, 670)
    drain_contact = db.Box(635, 500, 805, 670)
    li1 = [db.Box(155, 0, 325, 750), db.Box(635, 420, 805, 1750)]
    return _raw(tmp_path, 960, [diffusion], [source_contact, drain_contact], li1, [("Y", 720, 1295)], taps)


def _layer(finished, spec):
    return db.Region(finished.top_cell().shapes(finished.layer(*spec)))


@pytest.mark.parametrize("left, kept", [(134, 135), (135, 135), (136, 136)])
def test_diffusion_end_at_margin(tmp_path, left, kept):
    finished = layout.finish(_inverter_half(tmp_path, left), "wc_inv_1", TECH, ["Y"])
    diffusion = _layer(finished, t.DIFF).bbox()
    assert diffusion.left == kept
    assert diffusion.right == 960 - kept
    for licon in _layer(finished, t.LICON).each():
        box = licon.bbox()
        assert box.left - diffusion.left >= t.DIFF_LICON_ENCLOSURE
        assert diffusion.right - box.right >= t.DIFF_LICON_ENCLOSURE
        assert (db.Region(box) - _layer(finished, t.LI1)).is_empty()


@pytest.mark.parametrize("gap, kept", [(260, 270), (270, 270), (275, 275)])
def test_diffusion_break(tmp_path, gap, kept):
    first = db.Box(135, 400, 785, 1050)
    second = db.Box(785 + gap, 400, 785 + gap + 650, 1050)
    width = 2880
    raw = _raw(tmp_path, width, [first, second], [], [db.Box(1200, 420, 1370, 1750)], [("Y", 1200, 1295)])
    finished = layout.finish(raw, "wc_inv_1", TECH, ["Y"])
    boxes = sorted((p.bbox() for p in _layer(finished, t.DIFF).each()), key=lambda b: b.left)
    assert boxes[1].left - boxes[0].right == kept


def test_well_tap_removed(tmp_path):
    tap = db.Box(395, 140, 565, 310)
    finished = layout.finish(_inverter_half(tmp_path, 135, taps=[tap]), "wc_inv_1", TECH, ["Y"])
    assert _layer(finished, t.LICON).interacting(db.Region(tap)).is_empty()
    assert len(list(_layer(finished, t.LICON).each())) == 2


def test_bands_and_rails(tmp_path):
    finished = layout.finish(_inverter_half(tmp_path, 135), "wc_inv_1", TECH, ["Y"])
    assert _layer(finished, t.NSDM).bbox() == db.Box(0, 0, 960, TECH.implant_split)
    assert _layer(finished, t.PSDM).bbox() == db.Box(0, TECH.implant_split, 960, HEIGHT)
    assert _layer(finished, t.NWELL).bbox() == db.Box(0, TECH.nwell_bottom, 960, HEIGHT + TECH.nwell_overhang)
    assert _layer(finished, t.STDCELL).bbox() == db.Box(0, 0, 960, HEIGHT)
    assert len(list(_layer(finished, t.MCON).each())) == 4


@pytest.mark.parametrize("top, fails", [(1260, False), (1265, True)])
def test_n_diffusion_under_the_well(tmp_path, top, fails):
    raw = _raw(tmp_path, 960, [db.Box(135, 400, 825, top)], [], [db.Box(635, 420, 805, 1750)], [("Y", 720, 1295)])
    if fails:
        with pytest.raises(layout.FinishError, match="n-diffusion reaches y = 1265"):
            layout.finish(raw, "wc_inv_1", TECH, ["Y"])
    else:
        layout.finish(raw, "wc_inv_1", TECH, ["Y"])


def test_pin_reaches_a_crossing(tmp_path):
    # a pin pad off every track is extended to the nearest crossing
    raw = _raw(tmp_path, 1440, [], [], [db.Box(875, 1395, 1045, 1565)], [("Y", 960, 1480)])
    finished = layout.finish(raw, "wc_inv_1", TECH, ["Y"])
    pin = _layer(finished, t.LI1_PIN)
    crossings = [(x, y) for x in (240, 720, 1200) for y in range(555, 2776, 370)]
    assert any((db.Region(db.Box(x - 85, y - 85, x + 85, y + 85)) - pin).is_empty() for x, y in crossings)


def test_pin_that_cannot_reach_a_crossing(tmp_path):
    # Y boxed in by another net's li1 on every side
    ring = [db.Box(500, 1100, 1420, 1225), db.Box(500, 1735, 1420, 1860),
            db.Box(500, 1100, 625, 1860), db.Box(1295, 1100, 1420, 1860)]
    raw = _raw(tmp_path, 1440, [], [], [db.Box(875, 1395, 1045, 1565)] + ring, [("Y", 960, 1480)])
    with pytest.raises(layout.FinishError, match="pin Y covers no track crossing"):
        layout.finish(raw, "wc_inv_1", TECH, ["Y"])


def test_missing_label(tmp_path):
    with pytest.raises(layout.FinishError, match=r"no label for pin\(s\) A"):
        layout.finish(_inverter_half(tmp_path, 135), "wc_inv_1", TECH, ["A", "Y"])


@pytest.mark.parametrize("area, fails", [(t.LI1_AREA, False), (t.LI1_AREA - 5 * 170, True)])
def test_li1_area(tmp_path, area, fails):
    length = area // 170
    stub = db.Box(1200, 2200, 1370, 2200 + length)
    raw = _raw(tmp_path, 1440, [], [], [db.Box(635, 420, 805, 1750), stub], [("Y", 720, 1295)])
    if fails:
        with pytest.raises(layout.FinishError, match="under li.6"):
            layout.finish(raw, "wc_inv_1", TECH, ["Y"])
    else:
        layout.finish(raw, "wc_inv_1", TECH, ["Y"])


def test_missing_and_garbled_raw_layout(tmp_path):
    with pytest.raises(layout.FinishError, match="raw layout not found"):
        layout.finish(tmp_path / "absent.gds", "wc_inv_1", TECH, ["Y"])
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    with pytest.raises(layout.FinishError, match="cannot be read|no cell"):
        layout.finish(garbled, "wc_inv_1", TECH, ["Y"])


def test_wrong_cell_name(tmp_path):
    with pytest.raises(layout.FinishError, match="no cell 'wc_buf_1'"):
        layout.finish(_inverter_half(tmp_path, 135), "wc_buf_1", TECH, ["Y"])
