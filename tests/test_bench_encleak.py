import pytest

from wirecode import cells
from wirecode.bench import encleak, run
from wirecode.char.corners import CORNERS, OPERATING_POINT, header

VDD = 1.8


@pytest.fixture(scope="module")
def resistors(tmp_path_factory):
    from conftest import CASES

    folder = tmp_path_factory.mktemp("encleak")
    path = folder / "header.spice"
    path.write_text(header(CORNERS["tt"]))
    return encleak.measure(cells.cell("wc_genc_1"), folder / "run", VDD, path, CASES / "encleak_resistors.spice")


def test_leakage_of_known_resistors(resistors):
    # 1.8 V across 1 Gohm is 3.24 nW; with Z = 0 the resistor from VDD to Z carries as much again
    for code in encleak.CODES:
        for suffix in encleak.GMINS:
            assert resistors[f"encleak_{code}_gated{suffix}_pw"] == pytest.approx(3240, rel=0.001)
            assert resistors[f"encleak_{code}_on{suffix}_pw"] == pytest.approx(6480, rel=0.001)
            assert resistors[f"encleak_{code}_ratio{suffix}"] == pytest.approx(0.5, rel=0.001)
    assert resistors["encleak_gmin_spread"] < 0.001


def test_every_state_is_a_legal_pair():
    for _, state in encleak.states():
        assert state["Z"] + state["ZN"] == 1
    assert {name for name, _ in encleak.states()} == {f"{a}{b}{c}_{gate}" for a in "01" for b in "01"
                                                      for c in "01" for gate in ("gated", "on")}
    assert {name: state["B"] for name, state in encleak.states()}["011_on"] == 1


def test_missing_netlist_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(header(CORNERS["tt"]))
    with pytest.raises(run.BenchError, match="ngspice failed"):
        encleak.measure(cells.cell("wc_genc_1"), tmp_path / "run", VDD, path, tmp_path / "nokit.spice")


def test_operating_point_has_no_transient_fallback():
    text = encleak.deck(cells.cell("wc_genc_1"), VDD, "header.spice", "netlist.spice").splitlines()
    assert text.index(OPERATING_POINT[-1]) < text.index("op")


def test_no_operating_point_fails(tmp_path, cases):
    path = tmp_path / "header.spice"
    path.write_text(header(CORNERS["tt"]))
    with pytest.raises(run.BenchError, match="operating point"):
        encleak.measure(cells.cell("wc_genc_1"), tmp_path / "run", VDD, path, cases / "encleak_no_operating_point.spice")


def test_run_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert encleak.main() == 2
