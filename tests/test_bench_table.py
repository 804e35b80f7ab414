import pytest

from wirecode.bench import table

VALUES_HEADER = "row,where,value,unit,netlist\n"


def _values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(VALUES_HEADER + "".join(f"{line}\n" for line in lines))
    return path


# COMPARISON
@pytest.mark.parametrize("committed, fresh", [(100.0, 101.02), (101.02, 100.0)])
def test_just_past_the_tolerance_differs(committed, fresh):
    lines = table.differs({("x_fj", "tt"): committed}, {("x_fj", "tt"): fresh})
    assert lines == [f"x_fj at tt: committed {committed:.6g}, fresh {fresh:.6g}"]


@pytest.mark.parametrize("committed, fresh", [(100.0, 100.99), (100.99, 100.0)])
def test_within_the_tolerance_agrees(committed, fresh):
    assert table.differs({("x_fj", "tt"): committed}, {("x_fj", "tt"): fresh}) == []


def test_negative_values_compare_by_magnitude():
    assert table.differs({("x_ps", "ff"): -10.0}, {("x_ps", "ff"): -10.2})
    assert not table.differs({("x_ps", "ff"): -10.0}, {("x_ps", "ff"): -10.05})


def test_a_figure_on_one_side_only_differs():
    lines = table.differs({("a", "tt"): 1.0}, {("b", "tt"): 1.0})
    assert lines == ["a at tt: committed but not in the fresh run", "b at tt: in the fresh run but not committed"]


# SIGNOFF'S VALUES
def test_values_read_by_row_and_corner(tmp_path):
    path = _values(tmp_path, ["dlat_wc_area_um2,tt,14.3856,um2,layout", "other,tt,1,,layout",
                              "dlat_wc_area_um2,ss,14.3856,um2,layout"])
    found = table.read_values(path, {"dlat_wc_area_um2"})
    assert found == {("dlat_wc_area_um2", "tt"): 14.3856, ("dlat_wc_area_um2", "ss"): 14.3856}


def test_missing_values_fail(tmp_path):
    with pytest.raises(table.TableError, match="run signoff first"):
        table.read_values(tmp_path / "values.csv", {"x"})


@pytest.mark.parametrize("text, message", [
    ("name,corner,value\n", "header"),
    (VALUES_HEADER + "x,tt,fast,,layout\n", "not a number"),
    (VALUES_HEADER + "x,tt\n", "has 2 fields"),
    (VALUES_HEADER + "x,tt,nan,,layout\n", "holds nan"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(table.TableError, match=message):
        table.read_values(path, {"x"})


def test_write_needs_every_figure_at_every_corner(tmp_path):
    path = _values(tmp_path, ["inv_wc_area_um2,tt,4.7952,um2,layout"])
    with pytest.raises(table.TableError, match="no value for"):
        table.write(path, tmp_path / "kit.csv", ["tt"])


def test_written_table_reads_back(tmp_path):
    rows = table.kit_rows()
    path = _values(tmp_path, [f"{name},{corner},{index + 0.5},,layout" for index, name in enumerate(rows)
                              for corner in ("tt", "ss")])
    out = table.write(path, tmp_path / "kit.csv", ["tt", "ss"])
    read = table.read(out)
    assert len(read) == 2 * len(rows)
    assert table.compare(out, path) == []


# COMMITTED TABLE
@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("row,value\n", "header"),
    ("row,corner,value,unit\nx,tt,1.0\n", "is not row,corner,value,unit"),
    ("row,corner,value,unit\nx,tt,one,fJ\n", "not a number"),
    ("row,corner,value,unit\nx,tt,1,fJ\nx,tt,2,fJ\n", "appears twice"),
])
def test_missing_or_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "kit.csv"
    if text is not None:
        path.write_text(table.HEADER + text)
    with pytest.raises(table.TableError, match=message):
        table.read(path)
