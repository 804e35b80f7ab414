import pytest

from wirecode import cells
from wirecode.bench import gsw, run
from wirecode.char.corners import CORNERS, header

VDD = 1.8


@pytest.fixture(scope="module")
def model_header(tmp_path_factory):
    path = tmp_path_factory.mktemp("gsw") / "header.spice"
    path.write_text(header(CORNERS["tt"]))
    return path


def _measure(folder, model_header, case):
    from conftest import CASES

    return gsw.measure(cells.cell("wc_gsw_1"), folder, VDD, model_header, CASES / case)


@pytest.fixture(scope="module")
def switches(tmp_path_factory, model_header):
    return _measure(tmp_path_factory.mktemp("switches"), model_header, "gsw_switches.spice")


# HAND CALCULATIONS
def test_on_resistance_of_known_switches(switches):
    assert switches["gsw_header_on_ohm"] == pytest.approx(1000, rel=0.01)
    assert switches["gsw_footer_on_ohm"] == pytest.approx(400, rel=0.01)


def test_off_leakage_of_known_switches(switches):
    # 1.8 V across 1 Tohm is 1.8 pA, or 3.24 pW drawn at 1.8 V
    assert switches["gsw_header_off_pw"] == pytest.approx(3.24, rel=0.01)
    assert switches["gsw_footer_off_pw"] == pytest.approx(3.24, rel=0.01)


# POLARITY
@pytest.mark.parametrize("case, header_on_z, footer_on_zn", [
    ("gsw_switches.spice", 0, 1),
    ("gsw_swapped.spice", 1, 0),
])
def test_polarity_follows_the_netlist(tmp_path, model_header, case, header_on_z, footer_on_zn):
    values = _measure(tmp_path, model_header, case)
    assert values["gsw_header_on_z"] == header_on_z
    assert values["gsw_footer_on_zn"] == footer_on_zn


def test_unclear_polarity_fails():
    with pytest.raises(run.BenchError, match="neither 10 times the other"):
        gsw.polarity("header", 1e-3, 5e-4)


def test_every_copy_is_a_legal_pair():
    for name, levels in gsw.copies(VDD):
        assert levels["Z"] + levels["ZN"] == pytest.approx(VDD), name


# FAILURES
@pytest.mark.parametrize("output, message", [
    ("current header_z0 1e-4\ncurrent footer_z0 5e-4\n", "no current printed for header_z1"),
    ("current header_z0 1e-4 A\n", "garbled line"),
    ("current header_z0 1e-4x\n", "garbled line"),
    ("".join(f"current {switch}_{name} {'nan' if name == 'off' else '1e-4'}\n"
             for name in ("z0", "z1", "off") for switch in ("header", "footer")),
     "no finite current printed for header_off, footer_off"),
])
def test_missing_or_garbled_output_fails(monkeypatch, tmp_path, output, message):
    monkeypatch.setattr(gsw, "ngspice", lambda *arguments: output)
    with pytest.raises(run.BenchError, match=message):
        gsw.measure(cells.cell("wc_gsw_1"), tmp_path, VDD, tmp_path / "header.spice", tmp_path / "cell.spice")


def test_missing_netlist_fails(tmp_path, model_header):
    with pytest.raises(run.BenchError, match="ngspice failed"):
        gsw.measure(cells.cell("wc_gsw_1"), tmp_path / "run", VDD, model_header, tmp_path / "nocell.spice")


def test_run_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert gsw.main() == 2
