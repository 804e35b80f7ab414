import shutil
import subprocess

import pytest

from wirecode import cells, liberty_reader
from wirecode.char import sim
from wirecode.char.corners import CORNERS
from wirecode.views import ROOT


def _leakages(path):
    """(cell, when, value in nW) of every leakage figure in a Liberty file."""
    found = []
    for cell in liberty_reader.library(path).get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        if cell["cell_leakage_power"] is not None:
            found.append((name, "cell_leakage_power", float(cell["cell_leakage_power"])))
        for group in cell.get_groups("leakage_power"):
            found.append((name, str(group["when"] or "").strip('"'), float(group["value"])))
    return found


@pytest.mark.parametrize("corner", list(CORNERS))
def test_committed_leakage_is_not_negative(corner):
    path = ROOT / "lib" / f"{CORNERS[corner].library}.lib"
    below = [entry for entry in _leakages(path) if entry[2] < -sim.LEAKAGE_NOISE]
    assert not below, f"{path.name}: leakage below -{sim.LEAKAGE_NOISE} nW: {below}"


def test_sleeping_switch_leakage_converges_at_ff(tmp_path):
    """wc_gsw_1 with Z = 1 at ff, extracted as the characteriser reads it: Newton, gmin stepping and
    source stepping all fail with ngspice's Sparse solver, whose transient fallback gave -9.26 pW."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so wc_gsw_1 cannot be extracted")
    extracted = tmp_path / "extracted"
    subprocess.run(["signoff", "extract", str(ROOT / "signoff" / "wirecode.toml"), "wc_gsw_1", "--to",
                    str(extracted)], cwd=ROOT, check=True, capture_output=True, text=True)
    netlist = extracted / "wc_gsw_1.spice"
    job = sim.Leakage(cells.cell("wc_gsw_1"), CORNERS["ff"], tmp_path / "leakage", netlist,
                      [{"Z": 1, "ZN": 0}, {"Z": 0, "ZN": 1}])
    values = sim.run_leakage(job)
    assert all(value >= -sim.LEAKAGE_NOISE for value in values), values
    assert "Transient op" not in (job.folder / "ngspice.out").read_text()


def test_operating_point_that_fails_stops_the_build(tmp_path, cases):
    """A current source into a node that only a capacitor holds has no DC solution."""
    cell = cells.Cell("wc_noop_1", "no operating point", cells._pins("A", "Y"), {"Y": "A"})
    job = sim.Leakage(cell, CORNERS["tt"], tmp_path / "leakage", cases / "no_operating_point.spice", [{"A": 0}])
    with pytest.raises(sim.SimulationError, match="operating point"):
        sim.run_leakage(job)


@pytest.mark.parametrize("watts, passes", [(-0.9e-14, True), (-1.1e-14, False), (2e-12, True)])
def test_negative_leakage_past_solver_noise_fails(watts, passes):
    text = f"leakage 0 1e-12\nleakage 1 {watts:g}\n"
    if passes:
        assert sim.parse_leakage(text, 2, "deck")[1] == pytest.approx(watts * 1e9)
    else:
        with pytest.raises(sim.SimulationError, match="below zero"):
            sim.parse_leakage(text, 2, "deck")
