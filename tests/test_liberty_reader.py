import os

import pytest

from wirecode import liberty_reader, views

TYPICAL = views.ROOT / "lib" / "wirecode__tt_025C_1v80.lib"


def test_parsed_once_while_the_file_stands():
    assert liberty_reader.library(TYPICAL) is liberty_reader.library(TYPICAL)


def test_changed_file_is_read_again(tmp_path):
    path = tmp_path / "one.lib"
    path.write_text("library (one) {\n  cell (a) {\n    area : 1;\n  }\n}\n")
    first = liberty_reader.cell(path, "a")
    path.write_text("library (one) {\n  cell (a) {\n    area : 2;\n  }\n}\n")
    status = path.stat()
    os.utime(path, ns=(status.st_atime_ns, status.st_mtime_ns + 1_000_000_000))
    assert float(first["area"]) == 1
    assert float(liberty_reader.cell(path, "a")["area"]) == 2


def test_missing_file(tmp_path):
    with pytest.raises(liberty_reader.LibertyError, match="absent.lib: Liberty file not found"):
        liberty_reader.library(tmp_path / "absent.lib")


@pytest.mark.parametrize("text", ["library (x) { cell (a) {", "not liberty at all", ""])
def test_garbled_file(tmp_path, text):
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(liberty_reader.LibertyError, match="cannot be read as Liberty"):
        liberty_reader.library(path)


def test_missing_cell():
    with pytest.raises(liberty_reader.LibertyError, match="wirecode__tt_025C_1v80.lib: no cell wc_buf_1"):
        liberty_reader.cell(TYPICAL, "wc_buf_1")


def test_entry_and_index():
    cell = liberty_reader.cell(TYPICAL, "wc_inv_1")
    timing = cell.get_groups("pin")[-1].get_groups("timing")[0]
    assert liberty_reader.entry(timing, "cell_rise", (0, 0)) > 0
    with pytest.raises(liberty_reader.LibertyError, match="no rise_constraint table"):
        liberty_reader.entry(timing, "rise_constraint", (0, 0), "here")
    with pytest.raises(liberty_reader.LibertyError, match="no cell_rise table"):
        liberty_reader.entry(timing, "cell_rise", (9, 0), "here")
    library = liberty_reader.library(TYPICAL)
    assert liberty_reader.index(library, "delay_7x7", views.SPECIFY_POINT) == (0.05, 0.002)
    assert liberty_reader.index(library, "pulse_3", views.CONSTRAINT_POINT) == (0.1,)
    with pytest.raises(liberty_reader.LibertyError, match="no table template 'delay_9x9'"):
        liberty_reader.index(library, "delay_9x9", (0, 0))
