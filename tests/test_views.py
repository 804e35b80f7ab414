import dataclasses
import shutil

import pytest

from wirecode import cells, layout, layout_views, netlist, template, views

INVERTER = ("wc_inv_1", 1440, 3330)


def test_lclayout_twice_gives_the_same_layout(tmp_path):
    first = layout_views.build("wc_inv_1", tmp_path / "first")
    second = layout_views.build("wc_inv_1", tmp_path / "second")
    assert (first / "wc_inv_1.mag").read_bytes() == (second / "wc_inv_1.mag").read_bytes()
    assert (first / "wc_inv_1.lef").read_bytes() == (second / "wc_inv_1.lef").read_bytes()


def test_committed_layout_reads_back():
    lines = layout_views.read_mag(views.cell_dir("wc_inv_1") / "wc_inv_1.mag", *INVERTER)
    assert "<< end >>" in lines


@pytest.mark.parametrize("case, message", [
    ("absent.mag", "not found"),
    ("garbled.mag", "not a sky130A Magic layout"),
    ("wrong_tech.mag", "not a sky130A Magic layout"),
    ("truncated.mag", "truncated"),
])
def test_missing_or_garbled_layout_fails(cases, case, message):
    with pytest.raises(views.ViewError, match=message):
        layout_views.read_mag(cases / case, *INVERTER)


def test_wrong_boundary_fails(tmp_path):
    text = (views.cell_dir("wc_inv_1") / "wc_inv_1.mag").read_text()
    path = tmp_path / "wc_inv_1.mag"
    path.write_text(text.replace("FIXED_BBOX 0 0 288 666", "FIXED_BBOX 0 0 192 666"))
    with pytest.raises(views.ViewError, match="FIXED_BBOX is"):
        layout_views.read_mag(path, *INVERTER)


def test_bad_cdl_leaves_nothing_half_written(tmp_path, cases):
    source = tmp_path / "cells"
    shutil.copytree(views.cell_dir("wc_inv_1"), source / "wc_inv_1")
    shutil.copyfile(cases / "bad_model.cdl", source / "wc_inv_1" / "wc_inv_1.cdl")
    build = tmp_path / "build"
    with pytest.raises(netlist.NetlistError, match="nfet_99v9"):
        layout_views.build("wc_inv_1", build, cells_root=source)
    assert list((build / "cells").iterdir()) == []


def test_placement_for_another_cell(tmp_path):
    source = tmp_path / "cells"
    shutil.copytree(views.cell_dir("wc_inv_1"), source / "wc_inv_1")
    options = source / "wc_inv_1" / "lclayout.json"
    options.write_text(options.read_text().replace('"cell_name": "wc_inv_1"', '"cell_name": "wc_buf_1"'))
    with pytest.raises(views.ViewError, match="placement is for 'wc_buf_1'"):
        layout_views.build("wc_inv_1", tmp_path / "build", cells_root=source)


# CATALOGUE FIELDS
@pytest.mark.parametrize("cell", cells.built("physical"), ids=lambda c: c.name)
def test_physical_cells_name_a_drawer_and_a_class(cell):
    assert callable(getattr(layout, cell.drawer))
    assert cell.lef_class in ("CORE WELLTAP", "CORE SPACER")


@pytest.mark.parametrize("name, lef_class", [("wc_tap_1", "CORE WELLTAP"), ("wc_fill_1", "CORE SPACER")])
def test_lef_class_comes_from_the_catalogue(tmp_path, name, lef_class):
    built = layout_views.build(name, tmp_path)
    assert f"CLASS {lef_class} ;" in (built / f"{name}.lef").read_text()


def test_unknown_drawer_fails(monkeypatch, tmp_path):
    fill = cells.cell("wc_fill_1")
    monkeypatch.setitem(cells.BY_NAME, "wc_fill_1", dataclasses.replace(fill, drawer="draw_nothing"))
    with pytest.raises(views.ViewError, match="names drawer 'draw_nothing'"):
        layout_views.build("wc_fill_1", tmp_path)
    assert list((tmp_path / "cells").iterdir()) == []


def test_drawn_width_against_the_catalogue(monkeypatch, tmp_path):
    tap = cells.cell("wc_tap_1")
    monkeypatch.setitem(cells.BY_NAME, "wc_tap_1", dataclasses.replace(tap, drawer="draw_fill", sites=3))
    monkeypatch.setattr(layout, "draw_fill", lambda name, sites, tech: layout.draw_tap(name, 2, tech))
    with pytest.raises(views.ViewError, match="drawn 2 sites wide, the catalogue says 3"):
        layout_views.build("wc_tap_1", tmp_path)


# AREA
def test_area_from_the_lef():
    tech = template.load()
    assert views.area("wc_inv_1") == pytest.approx(3 * tech.unit_cell_width * tech.unit_cell_height / 1e6)


def test_area_without_lef_or_size(tmp_path):
    with pytest.raises(views.ViewError, match="LEF of wc_inv_1 not found"):
        views.area("wc_inv_1", cells_root=tmp_path)
    (tmp_path / "wc_inv_1").mkdir()
    (tmp_path / "wc_inv_1" / "wc_inv_1.lef").write_text("MACRO wc_inv_1\n  CLASS CORE ;\nEND wc_inv_1\n")
    with pytest.raises(views.ViewError, match="no SIZE line"):
        views.area("wc_inv_1", cells_root=tmp_path)
