import pytest

from wirecode import kit


def test_interpolation_hand_check():
    # a plane z = 2x + 3y is met exactly by bilinear interpolation
    index_1, index_2 = [0.0, 1.0, 3.0], [0.0, 2.0]
    values = [[2 * x + 3 * y for y in index_2] for x in index_1]
    assert kit.interpolate(index_1, index_2, values, 2.0, 0.5) == pytest.approx(5.5)
    assert kit.interpolate(index_1, index_2, values, 0.0, 0.0) == pytest.approx(0.0)
    assert kit.interpolate(index_1, index_2, values, 3.0, 2.0) == pytest.approx(12.0)


def test_swapped_axes_are_refused():
    with pytest.raises(kit.KitError, match="axes"):
        kit.interpolate([0.0, 1.0, 2.0], [0.0, 1.0], [[0, 1, 2], [3, 4, 5]], 0.5, 0.5)


@pytest.mark.parametrize("x, y", [(3.01, 1.0), (1.0, 2.01), (-0.01, 1.0)])
def test_point_outside_the_table(x, y):
    with pytest.raises(kit.KitError, match="outside"):
        kit.interpolate([0.0, 1.0, 3.0], [0.0, 2.0], [[0, 0], [0, 0], [0, 0]], x, y)


def test_kit_inverter_at_a_grid_point():
    # 0.0531329 ns and 0.0035653 pF are axis points of the kit's inv_1 tables, so the figure is
    # the table entry itself (row 3, column 3 of cell_rise), read here from the text
    figures = kit.figures(kit.kit_liberty(), "sky130_fd_sc_hd__inv_1", "A", "Y", 0.0531329, 0.0035653)
    text = kit.kit_liberty().read_text()
    cell = text[text.index('cell ("sky130_fd_sc_hd__inv_1")'):]
    table = cell[cell.index("cell_rise"):]
    values = table[table.index("values(") + 7:]
    rows = values[:values.index(");")].replace("\\", "").split('",')
    entry = float(rows[2].strip().strip('"').split(",")[2])
    assert figures["cell_rise"] == pytest.approx(entry, rel=1e-4)
    assert figures["area"] == pytest.approx(3.7536)


def test_missing_liberty_and_cell(tmp_path):
    with pytest.raises(kit.KitError, match="not found"):
        kit.figures(tmp_path / "absent.lib", "sky130_fd_sc_hd__inv_1", "A", "Y", 0.05, 0.002)
    with pytest.raises(kit.KitError, match="no cell sky130_fd_sc_hd__nokit_1"):
        kit.figures(kit.kit_liberty(), "sky130_fd_sc_hd__nokit_1", "A", "Y", 0.05, 0.002)
