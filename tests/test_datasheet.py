import re
import struct

import pytest

from wirecode import datasheet, layout, liberty_reader, template, text_views, views
from wirecode.bench import figures
from wirecode.bench.table import TableError

TYPICAL = views.ROOT / "lib" / "wirecode__tt_025C_1v80.lib"


@pytest.fixture(scope="module")
def kit_table():
    return views.ROOT / "tests" / "cases" / "kit.csv"


@pytest.fixture(scope="module")
def inverter(kit_table):
    return datasheet.render("wc_inv_1", kit_table=kit_table)


@pytest.fixture(scope="module")
def latch(kit_table):
    return datasheet.render("wc_dlat_1", kit_table=kit_table)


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


def _fixture_value(path, row, corner="tt"):
    line = next(line for line in path.read_text().splitlines() if line.startswith(f"{row},{corner},"))
    return float(line.split(",")[2])


# INVERTER PAGE
def test_inverter_opens_with_the_cdl_line(inverter):
    assert "`wc_inv_1` is a wirecode inverter. Y = !A.\n" in inverter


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
    column = _row(inverter, "arc").index("tt rise (ns)")
    printed = _row(inverter, "A to Y")[column]
    assert printed == f"{expected:.3g}"
    assert float(printed) == pytest.approx(expected, rel=1e-3)
    assert "0.05 ns input slew and 0.002 pF load (index 2, 2" in inverter


def test_every_corner_has_figures(inverter):
    for corner, supply in (("tt", "1.80"), ("ss", "1.60"), ("ff", "1.95")):
        row = _row(inverter, corner)
        assert row[1] == supply
        assert len(row) == 4 and all(row)
    arc = _row(inverter, "A to Y")
    assert len(arc) == 10 and all(arc)
    assert "lib/wirecode__ss_100C_1v60.lib" in inverter


def test_inverter_has_no_constraints(inverter):
    assert "## Constraints" not in inverter


def test_picture_is_linked(inverter):
    assert "![layout of wc_inv_1](wc_inv_1.png)" in inverter


# LATCH PAGE
def test_latch_opens_with_the_cdl_line(latch):
    assert "`wc_dlat_1` is a wirecode transparent latch bit. Q follows D while G = 1 and holds while G = 0.\n" in latch


def test_latch_constraints_are_the_greater_liberty_entry(latch):
    section = latch[latch.index("## Constraints"):]
    assert _row(section, "corner") == ["corner", "D setup to G falling (ns)", "D hold after G falling (ns)",
                                       "least G high pulse (ns)"]
    # tt at 0.1 ns on G and D: setup rise 0.148587, fall 0.172049; hold rise -0.140208, fall -0.158642
    rows = [line for line in latch.splitlines() if line.startswith("| tt |")]
    assert rows[-1] == "| tt | 0.172 | -0.140 | 0.139 |"
    assert "at 0.1 ns on G and 0.1 ns on D (index 1, 1, counted from 0)" in latch


def _set_constraint(text, kind, table, value):
    start = text.index(f"timing_type : {kind};")
    start = text.index(f"{table} (", start)
    rows = list(re.finditer(r'"([^"]*)"', text[start:]))
    middle = rows[1]
    entries = middle.group(1).split(", ")
    entries[1] = str(value)
    return text[:start + middle.start(1)] + ", ".join(entries) + text[start + middle.end(1):]


@pytest.mark.parametrize("kind, column", [("setup_falling", 1), ("hold_falling", 2)])
@pytest.mark.parametrize("rise, fall", [(0.31, 0.29), (0.29, 0.31)])
def test_greater_edge_in_either_order(tmp_path, kit_table, kind, column, rise, fall):
    text = _set_constraint(TYPICAL.read_text(), kind, "rise_constraint", rise)
    text = _set_constraint(text, kind, "fall_constraint", fall)
    path = tmp_path / TYPICAL.name
    path.write_text(text)
    page = datasheet.render("wc_dlat_1", dict(datasheet.LIBERTY, tt=path), kit_table=kit_table)
    row = [line for line in page.splitlines() if line.startswith("| tt |")][-1]
    assert row.strip("|").split("|")[column].strip() == "0.310"


def test_latch_notes_hold_the_lclayout_attempts(latch):
    assert "hash seed 2 converged and then stopped on an assertion in lclayout's router" in latch
    assert "On a 0.12 um grid, seed 0 stopped on the same assertion." in latch


# BESIDE THE KIT
def test_kit_rows_come_from_the_table(inverter, kit_table):
    assert _row(inverter, "at tt") == ["at tt", "wc_inv_1", "sky130_fd_sc_hd__inv_1", "ratio"]
    area = [datasheet.figure(_fixture_value(kit_table, row))
            for row in ("inv_wc_area_um2", "inv_kit_area_um2", "inv_area_ratio")]
    assert _row(inverter, "area (um2)") == ["area (um2)"] + area
    rise = _row(inverter, "A to Y delay, Y rise (ps)")
    assert rise[1:] == [datasheet.figure(_fixture_value(kit_table, "inv_wc_a_y_rise_ps")),
                        datasheet.figure(_fixture_value(kit_table, "inv_kit_a_y_rise_ps")), ""]
    delay = _row(inverter, "A to Y delay, mean of rise and fall")
    assert delay[1:] == ["", "", datasheet.figure(_fixture_value(kit_table, "inv_a_y_delay_ratio"))]
    assert "from signoff's spec/values.csv into tests/cases/kit.csv" in inverter


def test_every_kit_figure_is_shown_once(latch, kit_table):
    cell = next(cell for cell in figures.paired() if cell.name == "wc_dlat_1")
    shown = latch[latch.index("## Beside the kit"):latch.index("## Layout")]
    rows = [line for line in shown.splitlines() if line.startswith("| ")][1:]
    pairs = [f for f in figures.figures(cell) if f.side == "wc"]
    ratios = [f for f in figures.figures(cell) if not f.side]
    unpaired = [f for f in ratios if f.name.endswith("_delay_ratio") or f.name.endswith("_leak_ratio")]
    assert len(rows) == len(pairs) + len(unpaired) + 1 + len(figures.BINDING)


def test_binding_ratios_at_every_corner(latch, inverter, kit_table):
    for row, label in zip(figures.BINDING, ("D to Q energy per transition", "G to Q energy per transition")):
        assert _row(latch, label) == [label] + [datasheet.figure(_fixture_value(kit_table, row, corner))
                                                for corner in ("tt", "ss", "ff")]
    assert "Sign-off binds" not in inverter


def _without(source, tmp_path, row, corner):
    lines = [line for line in source.read_text().splitlines() if not line.startswith(f"{row},{corner},")]
    path = tmp_path / "kit.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("name, row, corner", [("wc_inv_1", "inv_kit_cap_a_ff", "tt"),
                                               ("wc_inv_1", "inv_leak_ratio", "tt"),
                                               ("wc_dlat_1", "dlat_g_q_energy_ratio", "ff")])
def test_missing_kit_row_fails(tmp_path, kit_table, name, row, corner):
    path = _without(kit_table, tmp_path, row, corner)
    with pytest.raises(datasheet.DatasheetError, match=f"kit.csv: no {row} at {corner}"):
        datasheet.render(name, kit_table=path)


def test_missing_or_garbled_kit_table_fails(tmp_path):
    with pytest.raises(TableError, match="kit table not found"):
        datasheet.render("wc_inv_1", kit_table=tmp_path / "absent.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,corner,value,unit\ninv_wc_area_um2,tt,many,um2\n")
    with pytest.raises(TableError, match="not a number"):
        datasheet.render("wc_inv_1", kit_table=garbled)


# PHYSICAL CELLS
@pytest.mark.parametrize("name, words", [("wc_tap_1", "N-well to VDD and substrate to VSS, no devices."),
                                         ("wc_fill_1", "Rails, wells and bands only, no devices.")])
def test_physical_page_has_no_figures(name, words):
    page = datasheet.render(name, kit_table="absent.csv")
    assert f"`{name}` is a wirecode" in page and words in page
    assert "has no timing, no internal energy and no leakage" in page
    for section in ("## Timing and power", "## Devices", "## Constraints", "## Beside the kit"):
        assert section not in page
    assert "wirecode/layout.py draws this one" in page


# FAULTS
def test_missing_liberty_names_the_file(tmp_path, kit_table):
    absent = tmp_path / "wirecode__ss_100C_1v60.lib"
    paths = dict(datasheet.LIBERTY, ss=absent)
    with pytest.raises(liberty_reader.LibertyError, match=re.escape(f"{absent}: Liberty file not found")):
        datasheet.render("wc_inv_1", paths, kit_table=kit_table)


def test_cell_not_in_liberty():
    with pytest.raises(liberty_reader.LibertyError, match="wirecode__tt_025C_1v80.lib: no cell wc_buf_1"):
        datasheet.render("wc_buf_1")


@pytest.mark.parametrize("text, message", [(None, "CDL not found"),
                                           ("", "first line must be"),
                                           (".subckt wc_inv_1 A Y VDD VSS\n", "first line must be"),
                                           ("* wc_inv_1:\n", "first line must be"),
                                           ("* wc_buf_1: Y = !A\n", "first line must be")])
def test_cdl_without_its_first_line(tmp_path, text, message):
    path = tmp_path / "wc_inv_1.cdl"
    if text is not None:
        path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.behaviour(path, "wc_inv_1")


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


def test_text_views_hold_the_datasheet(tmp_path, kit_table):
    text_views.build_text_views(tmp_path, ["wc_inv_1"], kit_table=kit_table)
    assert (tmp_path / "cells" / "wc_inv_1" / "README.md").read_text() == \
        datasheet.render("wc_inv_1", kit_table=kit_table)
