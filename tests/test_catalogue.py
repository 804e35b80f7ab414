import pytest

from wirecode import cells, netlist, views


@pytest.mark.parametrize("cell", [c for c in cells.built() if c.kind == "logic"], ids=lambda c: c.name)
def test_cdl_ports_follow_catalogue(cell):
    cdl = netlist.read_cdl(views.cell_dir(cell.name) / f"{cell.name}.cdl", cell.name)
    netlist.check_ports(cdl, cell.port_order)


@pytest.mark.parametrize("cell", [c for c in cells.built() if c.kind == "physical"], ids=lambda c: c.name)
def test_physical_cells_have_rails_only(cell):
    assert cell.port_order == ["VDD", "VSS"]


def test_every_pin_in_function_or_supply():
    for cell in cells.CELLS:
        for output in cell.outputs:
            assert output in cell.functions, f"{cell.name}.{output}"


def test_unknown_cell_is_refused():
    with pytest.raises(cells.CatalogueError, match="wc_nand9_1"):
        cells.cell("wc_nand9_1")


def test_swapped_ports_are_refused(cases):
    cdl = netlist.read_cdl(cases / "swapped_ports.cdl", "wc_inv_1")
    with pytest.raises(netlist.NetlistError, match="swapped_ports.cdl.*Y A VDD VSS.*A Y VDD VSS"):
        netlist.check_ports(cdl, cells.cell("wc_inv_1").port_order)


@pytest.mark.parametrize("case, message", [
    ("bad_model.cdl", r"bad_model.cdl:2: MN0 uses 'nfet_99v9'"),
    ("no_ends.cdl", r"no_ends.cdl: .subckt wc_inv_1 has no .ends"),
    ("missing_width.cdl", r"missing_width.cdl:2: MN0 has no W"),
    ("absent.cdl", r"absent.cdl: CDL not found"),
])
def test_malformed_cdl_names_file_and_item(cases, case, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read_cdl(cases / case, "wc_inv_1")


def test_sizes_in_microns(cases):
    cdl = netlist.read_cdl(views.cell_dir("wc_inv_1") / "wc_inv_1.cdl", "wc_inv_1")
    sizes = {d.name: (d.width, d.length) for d in cdl.devices}
    assert sizes == {"MN0": pytest.approx((0.42, 0.15)), "MP0": pytest.approx((0.65, 0.15))}
