import re

import pytest

from wirecode import cells, liberty_reader, text_views, views
from wirecode.bench.table import TableError

TYPICAL = views.ROOT / "lib" / "wirecode__tt_025C_1v80.lib"


@pytest.mark.parametrize("cell", cells.built(), ids=lambda c: c.name)
def test_verilog_matches_the_committed_model(cell):
    assert text_views.verilog(cell.name) == (views.cell_dir(cell.name) / f"{cell.name}.v").read_text()


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty_reader.LibertyError, match="Liberty file not found"):
        text_views.verilog("wc_inv_1", tmp_path / "absent.lib")


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(TYPICAL.read_text()[:5000])
    with pytest.raises(liberty_reader.LibertyError, match="cannot be read"):
        text_views.verilog("wc_inv_1", path)


def test_cell_missing_from_liberty_fails():
    with pytest.raises(liberty_reader.LibertyError, match="no cell wc_buf_1"):
        text_views.verilog("wc_buf_1")


def _setup_row(text, table, row):
    start = text.index("timing_type : setup_falling;")
    start = text.index(f"{table} (constraint_3x3)", start)
    rows = [match for match in re.finditer(r'"([^"]*)"', text[start:])][:3]
    found = rows[row]
    return start + found.start(1), start + found.end(1)


@pytest.mark.parametrize("rise, fall", [(0.31, 0.29), (0.29, 0.31)])
def test_setup_takes_the_greater_edge(tmp_path, rise, fall):
    text = TYPICAL.read_text()
    for table, value in (("fall_constraint", fall), ("rise_constraint", rise)):
        start, end = _setup_row(text, table, 1)
        text = text[:start] + f"0.1, {value}, 0.2" + text[end:]
    path = tmp_path / "wirecode__tt_025C_1v80.lib"
    path.write_text(text)
    assert "$setuphold(negedge G, D, 0.3100," in text_views.verilog("wc_dlat_1", path)


def test_text_views_write_every_verilog_before_a_datasheet_fails(tmp_path):
    with pytest.raises(TableError, match="kit table not found"):
        text_views.build_text_views(tmp_path, ["wc_inv_1", "wc_dlat_1"], kit_table=tmp_path / "absent.csv")
    for name in ("wc_inv_1", "wc_dlat_1"):
        assert (tmp_path / "cells" / name / f"{name}.v").read_text() == text_views.verilog(name)
    assert (tmp_path / "tech" / "wc_site.lef").is_file()



def _table(name, value):
    rows = ", ".join(f'"{value}, {value}, {value}"' for _ in range(3))
    return f"{name} (t) {{ values ({rows}); }}"


def _encoder_liberty(path, disable=True):
    timings = [("B", "combinational", 0.2, 0.3), ("Z", "three_state_enable", 0.4, 0.5)]
    if disable:
        timings.append(("Z", "three_state_disable", 0.6, 0.7))
    groups = " ".join(f'timing () {{ related_pin : "{pin}"; timing_type : {kind}; '
                      f'{_table("cell_rise", rise)} {_table("cell_fall", fall)} }}'
                      for pin, kind, rise, fall in timings)
    path.write_text(f'library (test) {{ cell (wc_genc_1) {{ pin (OT) {{ direction : output; {groups} }} }} }}\n')
    return path


def test_three_state_output_in_verilog(tmp_path):
    text = text_views.verilog("wc_genc_1", _encoder_liberty(tmp_path / "encoder.lib"))
    assert "assign OT = Z ? 1'bz : (B ^ C);" in text
    assert "assign OTN = Z ? 1'bz : ~(B ^ C);" in text
    # (t01, t10, t0z, tz1, t1z, tz0): a released output leaving 0 is the disable table's rise
    assert "(Z => OT) = (0.4000, 0.5000, 0.6000, 0.4000, 0.7000, 0.5000);" in text
    assert "(B => OT) = (0.2000, 0.3000);" in text


def test_enable_without_disable_fails(tmp_path):
    path = _encoder_liberty(tmp_path / "encoder.lib", disable=False)
    with pytest.raises(views.ViewError, match="never disabled"):
        text_views.verilog("wc_genc_1", path)
