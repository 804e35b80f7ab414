import shutil

import pytest

from wirecode import netlist, views

INVERTER = ("wc_inv_1", 1440, 3330)


def test_lclayout_twice_gives_the_same_layout(tmp_path):
    first = views.build("wc_inv_1", tmp_path / "first")
    second = views.build("wc_inv_1", tmp_path / "second")
    assert (first / "wc_inv_1.mag").read_bytes() == (second / "wc_inv_1.mag").read_bytes()
    assert (first / "wc_inv_1.lef").read_bytes() == (second / "wc_inv_1.lef").read_bytes()


def test_committed_layout_reads_back():
    lines = views.read_mag(views.cell_dir("wc_inv_1") / "wc_inv_1.mag", *INVERTER)
    assert "<< end >>" in lines


@pytest.mark.parametrize("case, message", [
    ("absent.mag", "not found"),
    ("garbled.mag", "not a sky130A Magic layout"),
    ("wrong_tech.mag", "not a sky130A Magic layout"),
    ("truncated.mag", "truncated"),
])
def test_missing_or_garbled_layout_fails(cases, case, message):
    with pytest.raises(views.ViewError, match=message):
        views.read_mag(cases / case, *INVERTER)


def test_wrong_boundary_fails(tmp_path):
    text = (views.cell_dir("wc_inv_1") / "wc_inv_1.mag").read_text()
    path = tmp_path / "wc_inv_1.mag"
    path.write_text(text.replace("FIXED_BBOX 0 0 288 666", "FIXED_BBOX 0 0 192 666"))
    with pytest.raises(views.ViewError, match="FIXED_BBOX is"):
        views.read_mag(path, *INVERTER)


def test_bad_cdl_leaves_nothing_half_written(tmp_path, cases):
    source = tmp_path / "cells"
    shutil.copytree(views.cell_dir("wc_inv_1"), source / "wc_inv_1")
    shutil.copyfile(cases / "bad_model.cdl", source / "wc_inv_1" / "wc_inv_1.cdl")
    build = tmp_path / "build"
    with pytest.raises(netlist.NetlistError, match="nfet_99v9"):
        views.build("wc_inv_1", build, cells_root=source)
    assert list((build / "cells").iterdir()) == []


def test_placement_for_another_cell(tmp_path):
    source = tmp_path / "cells"
    shutil.copytree(views.cell_dir("wc_inv_1"), source / "wc_inv_1")
    options = source / "wc_inv_1" / "lclayout.json"
    options.write_text(options.read_text().replace('"cell_name": "wc_inv_1"', '"cell_name": "wc_buf_1"'))
    with pytest.raises(views.ViewError, match="placement is for 'wc_buf_1'"):
        views.build("wc_inv_1", tmp_path / "build", cells_root=source)
