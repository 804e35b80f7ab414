import re
import subprocess

import pytest

from wirecode.bench import figures, kit, run
from wirecode.cells import Cell, Kit, _pins
from wirecode.char.corners import CORNERS, header

VDD = 1.8


def _inverter(name, counterpart):
    return Cell(name, "inverter", _pins("A", "Y"), {"Y": "!A"}, built=True,
                kit=Kit(counterpart, {"A": "A", "Y": "Y"}, "tst"))


@pytest.fixture(scope="module")
def setup(tmp_path_factory, cases):
    folder = tmp_path_factory.mktemp("kit")
    path = folder / "header.spice"
    path.write_text(header(CORNERS["tt"]))
    return folder, path, cases / "kit_pair.spice", cases / "kit_pair.lef"


@pytest.fixture(scope="module")
def cases():
    from conftest import CASES
    return CASES


@pytest.fixture(scope="module")
def loaded(setup):
    """test_inv_loaded (10 fF on A, 1 Gohm across the rails) as ours, test_inv as the kit's."""
    folder, head, netlist, lef = setup
    cell = _inverter("test_inv_loaded", "test_inv")
    pair = kit.pair(cell, netlist, netlist, lef, lef)
    return cell, kit.measure_all([pair], folder / "loaded", VDD, head, [netlist])


# HAND CALCULATIONS
def test_capacitance_of_a_known_capacitor(loaded):
    _, values = loaded
    assert values["tst_wc_cap_a_ff"] - values["tst_kit_cap_a_ff"] == pytest.approx(10.0, abs=0.1)


def test_leakage_of_a_known_resistor(loaded):
    _, values = loaded
    for state in ("a0", "a1"):
        extra = values[f"tst_wc_leak_{state}_pw"] - values[f"tst_kit_leak_{state}_pw"]
        assert extra == pytest.approx(VDD ** 2 / 1e9 * 1e12, rel=0.005)


def test_leakage_over_the_window_is_taken_out_of_the_energy(loaded):
    # the resistor alone dissipates 13 fJ in each 4 ns window, several times the event energy
    _, values = loaded
    assert values["tst_a_y_energy_ratio"] == pytest.approx(1.0, abs=0.01)
    assert values["tst_a_y_delay_ratio"] == pytest.approx(1.0, abs=0.005)


def test_area_from_the_lef(loaded):
    _, values = loaded
    assert values["tst_wc_area_um2"] == pytest.approx(1.44 * 3.33)
    assert values["tst_kit_area_um2"] == pytest.approx(0.96 * 3.33)
    assert values["tst_area_ratio"] == pytest.approx(1.5)


def test_every_figure_is_printed(loaded):
    cell, values = loaded
    assert sorted(figure.name for figure in figures.figures(cell)) == sorted(values)


# SECOND SIMULATION
def test_delay_against_ngspice_measure(setup, loaded):
    folder, head, netlist, _ = setup
    cell, values = loaded
    deck = "\n".join([
        "* second simulation of the kit bench's inverter delay",
        f".include {head}", f".include {netlist}",
        "x1 a y vdd 0 test_inv", f"vvdd vdd 0 {VDD}", f"va a 0 {kit.pwl(cell, 'A', VDD)}",
        f"c1 y 0 {kit.LOAD}p",
        f".tran 0.2p {kit.stop_time([cell])}n 0 2p",
        f".meas tran fall trig v(a) val={VDD / 2} rise=1 targ v(y) val={VDD / 2} fall=1",
        f".meas tran rise trig v(a) val={VDD / 2} fall=1 targ v(y) val={VDD / 2} rise=1",
        ".end", ""])
    (folder / "measure.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "measure.sp"], cwd=folder, capture_output=True, text=True)
    measured = {name: float(value) * 1e12 for name, value in
                re.findall(r"(?m)^(rise|fall)\s*=\s*(\S+)", result.stdout)}
    assert set(measured) == {"rise", "fall"}
    assert values["tst_kit_a_y_rise_ps"] == pytest.approx(measured["rise"], rel=0.01)
    assert values["tst_kit_a_y_fall_ps"] == pytest.approx(measured["fall"], rel=0.01)
    assert measured["rise"] != pytest.approx(measured["fall"], rel=0.05)


def test_energy_of_a_known_capacitor(setup):
    """A wide inverter charges 0.5 pF: the supply gives C V^2 within 3%, so the internal energy is small."""
    folder, head, netlist, lef = setup
    cell = _inverter("test_inv_wide", "test_inv_wide")
    pair = kit.pair(cell, netlist, netlist, lef, lef)
    load = 0.5
    run.ngspice(folder / "wide", kit.transient_deck([pair], VDD, head, [netlist], load), "transient")
    names = [f"i(vtst_wc_vdd)", "v(tst_wc_a)", "v(tst_wc_y)", "i(vtst_wc_a)"]
    waves = kit.measure.read_wrdata(folder / "wide" / "waves.txt", names)
    events = kit.events(pair[0], waves, VDD, 0.0, load)
    rising = [event for event in events if event["output_edge"] == "rise"]
    assert len(rising) == 1
    charge = load * 1e-12 * VDD ** 2
    assert rising[0]["supply"] == pytest.approx(charge, rel=0.03)
    assert abs(rising[0]["internal"]) < 0.03 * charge


# MISSING OR GARBLED INPUT
def test_garbled_echo_fails():
    with pytest.raises(run.BenchError, match="garbled"):
        run.parse_echoes("leakage x 1.0e-12\nleakage y nan?\n", "leakage", ["x", "y"], "out")


def test_missing_echo_fails():
    with pytest.raises(run.BenchError, match="no leakage printed for y"):
        run.parse_echoes("leakage x 1.0e-12\n", "leakage", ["x", "y"], "out")


def test_missing_netlist_or_subcircuit_fails(cases, tmp_path):
    with pytest.raises(run.BenchError, match="not found"):
        kit.read_subckt(tmp_path / "absent.spice", "test_inv")
    with pytest.raises(run.BenchError, match="no subcircuit"):
        kit.read_subckt(cases / "kit_pair.spice", "nokit_inv")


def test_missing_lef_macro_fails(cases):
    with pytest.raises(run.BenchError, match="no SIZE"):
        kit.lef_area(cases / "kit_pair.lef", "nokit_inv")


def test_port_that_is_neither_rail_nor_pin_fails(cases):
    cell = Cell("test_inv", "inverter", _pins("A", "Y"), {"Y": "!A"},
                kit=Kit("test_inv", {"A": "A", "Y": "Z"}, "tst"))
    side = kit.pair(cell, cases / "kit_pair.spice", cases / "kit_pair.spice", None, None)[1]
    with pytest.raises(run.BenchError, match="port Y"):
        side.instance("", "vdd")


def test_run_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert kit.main() == 2


def test_run_without_kit_netlists_fails(monkeypatch, tmp_path, cases):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "kit_pair.spice"))
    monkeypatch.setenv("WC_KIT_DIR", str(tmp_path / "nokit"))
    assert kit.main() == 1
