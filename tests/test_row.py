import copy

import pytest

from wirecode import cells, row


def _row(*instances):
    description = copy.deepcopy(row.ROW)
    description["instances"] = list(instances)
    description["outputs"] = ["GB"]
    return description


def test_written_netlist(tmp_path):
    verilog, cdl = row.write(tmp_path)
    assert "wc_inv_1 g_ginv1 (.A(g_gb), .Y(g_g));" in verilog.read_text()
    assert "Xg_ginv0 G g_gb VDD VSS wc_inv_1" in cdl.read_text()
    assert "wc_dlat_1 g_xlat7 (.D(X7), .G(g_ge), .Q(XQ7));" in verilog.read_text()
    assert "wc_pre_1 g_pre (.A(Y2), .B(Y1), .C(Y0), .G(g_g), .RN(RN), .Z(g_z), .ZN(g_zn), .GE(g_ge));" \
        in verilog.read_text()
    assert "wc_genc_1 g_enc (.A(YQ2), .B(YQ1), .C(YQ0), .Z(g_z), .ZN(g_zn)," in verilog.read_text()


def test_every_row_cell_is_used():
    used = {cell for _, cell, _ in row.ROW["instances"]}
    assert used == {c.name for c in cells.built("logic")}


def test_net_driven_twice():
    description = _row(("g_a", "wc_inv_1", {"A": "G", "Y": "GB"}), ("g_b", "wc_inv_1", {"A": "G", "Y": "GB"}))
    with pytest.raises(row.RowError, match="net GB is driven by g_a/Y and g_b/Y"):
        row.connections(description)


def test_output_driving_an_input_port():
    description = _row(("g_a", "wc_inv_1", {"A": "GB", "Y": "G"}), ("g_b", "wc_inv_1", {"A": "G", "Y": "GB"}))
    with pytest.raises(row.RowError, match="net G is driven by input G and g_a/Y"):
        row.connections(description)


@pytest.mark.parametrize("instance, message", [
    (("g_a", "wc_nand9_1", {"A": "G", "Y": "GB"}), "wc_nand9_1"),
    (("g_a", "wc_tap_1", {}), "physical cell"),
    (("g_a", "wc_inv_1", {"B": "G", "Y": "GB"}), "has no pin B"),
    (("g_a", "wc_inv_1", {"Y": "GB"}), "input A of wc_inv_1 is not connected"),
])
def test_refused_instances(instance, message):
    with pytest.raises((row.RowError, cells.CatalogueError), match=message):
        row.connections(_row(instance))


def test_undriven_output():
    description = _row(("g_a", "wc_inv_1", {"A": "G", "Y": "g_x"}))
    with pytest.raises(row.RowError, match="output GB is driven by no cell"):
        row.connections(description)
