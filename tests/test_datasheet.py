import re
import struct

import pytest

from wirecode import datasheet, layout, template, views

TYPICAL = views.ROOT / "lib" / "wirecode__tt_025C_1v80.lib"


@pytest.fixture(scope="module")
def inverter():
    return datasheet.render("wc_inv_1")


def _row(page, first):
    line = next(line for line in page.splitlines() if line.startswith(f"| {first} |"))
    return [word.strip() for word in line.strip("|").split("|")]


def _liberty_entry(path, cell, table, i, j):
    text = path.read_text()
    text = text[text.index(f"cell ({cell})"):]
    text = text[text.index(f"{table} ("):]
    values = text[text.index("values ("):text.index(");")]
    rows = values.split('"')[1::2]
    return float(rows[i].split(",")[j])


# INVERTER PAGE
def test_inverter_pins(inverter):
    text = TYPICAL.read_text()
    pin = text[text.index("cell (wc_inv_1)"):]
    pin = pin[pin.index("pin (A)"):]
    capacitance = float(re.search(r"\n\s*capacitance : ([0-9.e-]+);", pin).group(1))
    assert _row(inverter, "A") == ["A", "input", "signal", datasheet.figure(capacitance * 1e3)]
    assert _row(inverter, "Y")[:3] == ["Y", "output", "`Y = !A`"]
    assert _row(inverter, "VDD")[:3] == ["VDD", "inout", "power rail"]
    assert _row(inverter, "VSS")[:3] == ["VSS", "inout", "ground rail"]


def test_inverter_devices(inverter):
    assert _row(inverter, "MN0") == ["MN0", "nfet_01v8", "0.420", "0.150", "standard"]
    assert _row(inverter, "MP0") == ["MP0", "pfet_01v8_hvt", "0.650", "0.150", "high"]


def test_inverter_area(inverter):
    assert views.area("wc_inv_1") == pytest.approx(4.7952)
    assert "The cell is 4.80 um2 (1.44 x 3.33 um, three sites)" in inverter


def test_typical_rise_delay_is_the_liberty_entry(inverter):
    expected = _liberty_entry(TYPICAL, "wc_inv_1", "cell_rise", 2, 2)
    column = _row(inverter, "corner").index("A to Y rise (ns)")
    printed = _row(inverter, "tt")[column]
    assert printed == f"{expected:.3g}"
    assert float(printed) == pytest.approx(expected, rel=1e-3)
    assert "0.05 ns input slew and 0.002 pF load (index 2, 2" in inverter


def test_every_corner_has_figures(inverter):
    for corner, supply in (("tt", "1.80"), ("ss", "1.60"), ("ff", "1.95")):
        row = _row(inverter, corner)
        assert row[1] == supply
        assert len(row) == 7 and all(row)
    assert "lib/wirecode__ss_100C_1v60.lib" in inverter


def test_picture_is_linked(inverter):
    assert "![layout of wc_inv_1](wc_inv_1.png)" in inverter


# PHYSICAL CELLS
@pytest.mark.parametrize("name", ["wc_tap_1", "wc_fill_1"])
def test_physical_page_has_no_figures(name):
    page = datasheet.render(name)
    assert "contains no devices" in page
    assert "## Timing and power" not in page and "## Devices" not in page
    assert "drawn by wirecode/layout.py" in page


# FAULTS
def test_missing_liberty_names_the_file(tmp_path):
    absent = tmp_path / "wirecode__ss_100C_1v60.lib"
    paths = dict(datasheet.LIBERTY, ss=absent)
    with pytest.raises(datasheet.DatasheetError, match=re.escape(f"{absent}: Liberty file not found")):
        datasheet.render("wc_inv_1", paths)


def test_cell_not_in_liberty():
    with pytest.raises(datasheet.DatasheetError, match="wirecode__tt_025C_1v80.lib: no cell wc_buf_1"):
        datasheet.render("wc_buf_1")


def test_missing_gds_names_the_file(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="absent.gds: GDS of wc_fill_1 not found"):
        datasheet.picture("wc_fill_1", tmp_path / "absent.gds", tmp_path / "wc_fill_1.png")


# PICTURE AND BUILD
def test_picture_of_a_drawn_cell(tmp_path):
    gds = tmp_path / "wc_tap_1.gds"
    layout.write_gds(layout.draw_tap("wc_tap_1", 3, template.load()), gds)
    png = datasheet.picture("wc_tap_1", gds, tmp_path / "wc_tap_1.png")
    header = png.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", header[16:24])
    assert 350 <= width <= 400 and height > width
    assert sorted(p.name for p in tmp_path.iterdir()) == ["wc_tap_1.gds", "wc_tap_1.png"]


def test_text_views_hold_the_datasheet(tmp_path):
    views.build_text_views(tmp_path, ["wc_inv_1"])
    assert (tmp_path / "cells" / "wc_inv_1" / "README.md").read_text() == datasheet.render("wc_inv_1")
