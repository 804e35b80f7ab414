import re
import subprocess

import pytest

from wirecode import cells
from wirecode.char import liberty, sim, threestate
from wirecode.char.corners import CORNERS, SPICEINIT, header

TINV = cells.Cell("tinv", "three-state inverter", (cells.Pin("A", "input"), cells.Pin("EN", "input"),
                  cells.Pin("ENB", "input"), cells.Pin("Y", "output")) + cells.RAILS,
                  {"Y": "!A", "Y.three_state": "!EN"}, complements={"ENB": "EN"})
GINV = cells.Cell("ginv", "gated inverter", (cells.Pin("A", "input"), cells.Pin("Z", "input"),
                  cells.Pin("ZN", "input"), cells.Pin("Y", "output")) + cells.RAILS,
                  {"Y": "!A", "Y.three_state": "Z"}, complements={"ZN": "Z"})
POINT = {"slews": (0.05,), "loads": (0.002,)}


def _job(tmp_path, cases, kind):
    return threestate.ThreeStateJob(TINV, CORNERS["tt"], "Y", kind, tmp_path / kind, cases / "tinv.spice",
                                    TINV.complements, **POINT)


def test_control_pin_and_level():
    assert threestate.control(TINV, "Y", TINV.complements) == ("EN", 0)
    gated = cells.cell("wc_gdec_1")
    assert threestate.control(gated, "NX", gated.complements) == ("Z", 1)


def test_data_states_drive_both_levels():
    assert threestate.data_states(TINV, "Y", "EN", TINV.complements) == {1: {"A": 0}, 0: {"A": 1}}


def test_not_a_three_state_output():
    with pytest.raises(threestate.ThreeStateError, match="not a three-state output"):
        threestate.control(cells.cell("wc_inv_1"), "Y", {})


def _meas(tmp_path, lines):
    """A second, independent run: the same circuit in a batch deck measured by ngspice's .meas."""
    folder = tmp_path / "second"
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M)}


def test_enable_delay_against_a_second_simulation(tmp_path, cases):
    points = threestate.enable(_job(tmp_path, cases, "enable"))["Y"][(0, 0)]
    vdd = 1.8
    ramp = sim.ramp(0.05)
    start = 3.0 + ramp
    # Y driven high with A = 0, released at 1 ns, A to 1 at 1.5 ns, held high through 500 ohm from
    # 2 ns until just before it is enabled again at `start`
    hold_end = start - ramp / 2 - 0.02
    lines = ["* second run", header(CORNERS["tt"]).rstrip(), f".include {cases / 'tinv.spice'}",
             "x a en enb y vdd 0 tinv", f"vvdd vdd 0 {vdd}", "cload y 0 2f",
             f"shold y held hold 0 holdswitch", f"vheld held 0 {vdd}",
             f"vhold hold 0 pwl(0 0 2n 0 2.01n 1 {hold_end - 0.01}n 1 {hold_end}n 0)",
             ".model holdswitch sw vt=0.5 vh=0.01 ron=500 roff=1e12",
             f"va a 0 pwl(0 0 1.49n 0 1.51n {vdd})",
             f"ven en 0 pwl(0 {vdd} 0.99n {vdd} 1.01n 0 {start - ramp / 2}n 0 {start + ramp / 2}n {vdd})",
             f"venb enb 0 pwl(0 0 0.99n 0 1.01n {vdd} {start - ramp / 2}n {vdd} {start + ramp / 2}n 0)",
             f".tran 0.5p {start + 3}n 0 2p",
             f".meas tran enfall trig v(en) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1", ".end"]
    second = _meas(tmp_path, lines)
    assert points["fall"]["delay"] * 1e-9 == pytest.approx(second["enfall"], rel=0.02, abs=1e-12)


def test_enable_of_a_stage_on_charged_virtual_rails(tmp_path, cases):
    # Released, the inverter still follows A from the charge on its virtual rails, so without the
    # hold its output would already be at the new level when Z falls.
    job = threestate.ThreeStateJob(GINV, CORNERS["tt"], "Y", "enable", tmp_path / "enable", cases / "ginv.spice",
                                   GINV.complements, **POINT)
    points = threestate.enable(job)["Y"][(0, 0)]
    for edge in ("rise", "fall"):
        assert 0.005 < points[edge]["delay"] < 0.3


def test_disable_delays_leave_each_rail(tmp_path, cases):
    points = threestate.disable(_job(tmp_path, cases, "disable"))["Y"][(0, 0)]
    # a released node under 100 kohm and 2 fF needs about 0.1 RC = 21 ps to move 10%
    for edge in ("rise", "fall"):
        assert 0.01 < points[edge]["delay"] < 0.2


def test_off_capacitance_against_a_second_simulation(tmp_path, cases):
    measured = threestate.off_capacitance(_job(tmp_path, cases, "capacitance"))
    vdd = 1.8
    lines = ["* second run", header(CORNERS["tt"]).rstrip(), f".include {cases / 'tinv.spice'}",
             "x a en enb y vdd 0 tinv", f"vvdd vdd 0 {vdd}", "va a 0 0", "ven en 0 0", f"venb enb 0 {vdd}",
             f"vforce y 0 pwl(0 0 1n 0 1.1n {vdd})", ".tran 1p 4n 0 2p",
             ".meas tran charge integ i(vforce) from=0.5n to=4n", ".end"]
    second = _meas(tmp_path, lines)
    assert measured == pytest.approx(abs(second["charge"]) / vdd * 1e12, rel=0.02)
    # two drains without diffusion areas in this netlist: overlap capacitance only
    assert 0.0001 < measured < 0.005


def _synthetic(release_rising):
    corner = CORNERS["tt"]
    charges = {"charges": {"EN": [2e-15, 2e-15], "ENB": [1e-15, 1e-15]}, "release_rising": release_rising}
    table = {(i, j): {"rise": {"delay": 0.1, "transition": 0.05} | charges,
                      "fall": {"delay": 0.2, "transition": 0.06} | charges}
             for i in range(len(sim.SLEWS)) for j in range(len(sim.LOADS))}
    arc_points = {(i, j): {edge: {"delay": 0.1, "transition": 0.05, "energy": 0.01, "window": 3.0,
                                  "input_charge": 2e-15, "input_edge": "rise" if edge == "fall" else "fall"}
                           for edge in ("rise", "fall")}
                  for i in range(len(sim.SLEWS)) for j in range(len(sim.LOADS))}
    arc = sim.Arc(TINV, corner, "A", "Y", {"EN": 1, "ENB": 0}, "negative", None, None)
    return {"cell": TINV, "arcs": [(arc, arc_points)], "leakage": [({"A": 0, "EN": 1, "ENB": 0}, 0.001)],
            "three_state": {"Y": {"enable": table, "disable": table, "capacitance": 0.0021}}}


def test_three_state_groups_in_liberty():
    view = liberty.cell_view(_synthetic(False), CORNERS["tt"], 5.0)
    output = next(pin for pin in view["pins"] if pin["name"] == "Y")
    assert ("three_state", '"!EN"') in output["attributes"]
    assert ("capacitance", "0.0021") in output["attributes"]
    assert [t["type"] for t in output["timings"]] == ["combinational", "three_state_enable", "three_state_disable"]
    assert {t["related_pin"] for t in output["timings"][1:]} == {"EN"}
    enable = next(pin for pin in view["pins"] if pin["name"] == "EN")
    assert ("capacitance", liberty.number(2e-15 / 1.8 * 1e12)) in enable["attributes"]


def test_three_state_library_reads_back():
    from liberty.parser import parse_liberty

    library = parse_liberty(liberty.render(CORNERS["tt"], [_synthetic(True)], {"tinv": 5.0}))
    pin = [p for p in library.get_groups("cell")[0].get_groups("pin") if str(p.args[0]) == "Y"][0]
    assert str(pin["three_state"]).strip('"') == "!EN"
    kinds = sorted(str(t["timing_type"]) for t in pin.get_groups("timing"))
    assert kinds == ["combinational", "three_state_disable", "three_state_enable"]


def _synthetic_for(cell, control, complement, state):
    entry = _synthetic(False)
    charges = {control: [2e-15, 2e-15], complement: [1e-15, 1e-15]}
    for events in entry["three_state"]["Y"]["enable"].values():
        for event in events.values():
            event["charges"] = charges
    arc = sim.Arc(cell, CORNERS["tt"], "A", "Y", state, "negative", None, None)
    return entry | {"cell": cell, "arcs": [(arc, entry["arcs"][0][1])], "leakage": [(state | {"A": 0}, 0.001)]}


@pytest.mark.parametrize("cell, control, complement, state, senses", [
    (TINV, "EN", "ENB", {"EN": 1, "ENB": 0}, ("positive_unate", "negative_unate")),
    (GINV, "Z", "ZN", {"Z": 0, "ZN": 1}, ("negative_unate", "positive_unate")),
])
def test_three_state_senses_follow_the_release_level(cell, control, complement, state, senses):
    view = liberty.cell_view(_synthetic_for(cell, control, complement, state), CORNERS["tt"], 5.0)
    output = next(pin for pin in view["pins"] if pin["name"] == "Y")
    found = {t["type"]: t for t in output["timings"]}
    assert (found["three_state_enable"]["sense"], found["three_state_disable"]["sense"]) == senses
    assert [name for name, _, _ in found["three_state_disable"]["tables"]] == \
        ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]


def test_one_control_shares_its_runs(tmp_path):
    from wirecode.char import run

    (tmp_path / "wc_genc_1.spice").write_text("* stand-in\n")
    _, others = run.jobs_for(cells.cell("wc_genc_1"), CORNERS["tt"], tmp_path, tmp_path)
    jobs = sorted((job.output, job.kind, job.others) for job in others[1:])
    assert jobs == [("OT", "capacitance", ()), ("OT", "disable", ("OTN",)), ("OT", "enable", ("OTN",)),
                    ("OTN", "capacitance", ())]
    enable = next(job for job in others[1:] if job.kind == "enable")
    deck = threestate.deck(enable)
    for line in ("cload ot 0 1f", "cload_otn otn 0 1f", "vhold hold 0", "vhold_otn hold_otn 0"):
        assert line in deck


def test_a_shared_run_measures_each_output(tmp_path, cases):
    # the gated inverter twice, as Y and as W: one run gives both outputs the same delays
    lines = (cases / "ginv.spice").read_text().replace(".subckt ginv A Z ZN Y VDD VSS", ".subckt ginv2 A Z ZN Y W VDD VSS")
    lines = lines.replace(".ends", "XP2 W A VV VDD sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15\n"
                                   "XN2 W A VS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends")
    netlist = tmp_path / "ginv2.spice"
    netlist.write_text(lines)
    cell = cells.Cell("ginv2", "two gated inverters", (cells.Pin("A", "input"), cells.Pin("Z", "input"),
                      cells.Pin("ZN", "input"), cells.Pin("Y", "output"), cells.Pin("W", "output")) + cells.RAILS,
                      {"Y": "!A", "Y.three_state": "Z", "W": "!A", "W.three_state": "Z"}, complements={"ZN": "Z"})
    job = threestate.ThreeStateJob(cell, CORNERS["tt"], "Y", "enable", tmp_path / "enable", netlist,
                                   cell.complements, others=("W",), **POINT)
    points = threestate.enable(job)
    assert set(points) == {"Y", "W"}
    for edge in ("rise", "fall"):
        assert points["W"][(0, 0)][edge]["delay"] == pytest.approx(points["Y"][(0, 0)][edge]["delay"], rel=0.02)
