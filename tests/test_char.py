import re

import pytest

from wirecode import cells, logic
from wirecode.char import liberty, measure, run, sim
from wirecode.char.corners import CORNERS


def _points(slews, loads):
    # value 10 * slew index + load index, so a swapped axis shows
    return {(i, j): {"rise": {"delay": 10 * i + j}} for i in range(len(slews)) for j in range(len(loads))}


def test_table_rows_follow_input_slew():
    slews, loads = (0.01, 0.1, 1.0), (0.001, 0.01)
    rows = liberty.table(_points(slews, loads), "delay", "rise", slews, loads)
    assert rows == [[0, 1], [10, 11], [20, 21]]


def test_swapped_axes_fail():
    slews, loads = (0.01, 0.1, 1.0), (0.001, 0.01)
    with pytest.raises(liberty.TableError, match="slew"):
        liberty.table(_points(slews, loads), "delay", "rise", loads, slews)


@pytest.mark.parametrize("pick, expected", [(max, [[3, 5]]), (min, [[1, 2]])])
def test_merge_picks_per_point_in_both_orders(pick, expected):
    first, second = [[1, 5]], [[3, 2]]
    assert liberty.merge([first, second], pick) == expected
    assert liberty.merge([second, first], pick) == expected


def test_merge_refuses_unequal_tables():
    with pytest.raises(liberty.TableError):
        liberty.merge([[[1, 2]], [[1, 2, 3]]])


def test_internal_energy_hand_check():
    # 1 pJ from the supply over 2 ns with 5 uW of leakage (0.01 pJ) and a 0.01 pF load at 1.8 V
    points = {(0, 0): {"rise": {"energy": 1.0, "window": 2.0}, "fall": {"energy": 0.2, "window": 2.0}}}
    rise = liberty.internal_energy(points, "rise", (0.01,), 1.8, 5000.0)[(0, 0)]["rise"]["internal"]
    fall = liberty.internal_energy(points, "fall", (0.01,), 1.8, 5000.0)[(0, 0)]["fall"]["internal"]
    assert rise == pytest.approx(1.0 - 0.01 - 0.01 * 1.8 ** 2)
    assert fall == pytest.approx(0.2 - 0.01)


def test_sensitizing_states():
    assert logic.sensitizing_states("!A", "A", ["A"]) == [({}, "negative")]
    assert logic.sensitizing_states("A&B", "A", ["A", "B"]) == [({"B": 1}, "positive")]
    xor = logic.sensitizing_states("A^B", "A", ["A", "B"])
    assert logic.timing_sense(xor) == "non_unate"
    assert liberty.when({"B": 1, "A": 0}) == "!A&B"


def test_corner_names():
    assert [c.library for c in CORNERS.values()] == [
        "wirecode__tt_025C_1v80", "wirecode__ss_100C_1v60", "wirecode__ff_n40C_1v95"]


def test_leakage_lines():
    text = "noise\nleakage 0 1.5e-12\nleakage 1 2.5e-12\n"
    assert sim.parse_leakage(text, 2, "deck") == pytest.approx([1.5e-3, 2.5e-3])


@pytest.mark.parametrize("text, message", [
    ("leakage 0 1.5e-12\n", r"no leakage printed for state\(s\) \[1\]"),
    ("leakage 0 1.5e-12\nleakage 1 nanx\n", "garbled leakage line"),
    ("leakage 0\nleakage 1 2e-12\n", "garbled leakage line"),
    ("", r"no leakage printed for state\(s\) \[0, 1\]"),
])
def test_leakage_output_missing_or_garbled(text, message):
    with pytest.raises(sim.SimulationError, match=message):
        sim.parse_leakage(text, 2, "deck")


def test_missing_waveform_fails(tmp_path):
    cell = cells.cell("wc_inv_1")
    arc = sim.Arc(cell, CORNERS["tt"], "A", "Y", {}, "negative", tmp_path, tmp_path / "none.spice",
                  slews=(0.05,), loads=(0.002,))
    with pytest.raises(measure.MeasureError, match="point_0_0.txt"):
        sim.measure_arc(arc)


def test_truncated_waveform_fails(tmp_path):
    cell = cells.cell("wc_inv_1")
    (tmp_path / "point_0_0.txt").write_text(" time v(a) v(y) i(vvdd) i(va)\n 0 0 1.8 0 0\n")
    arc = sim.Arc(cell, CORNERS["tt"], "A", "Y", {}, "negative", tmp_path, tmp_path / "none.spice",
                  slews=(0.05,), loads=(0.002,))
    with pytest.raises(measure.MeasureError, match="point_0_0.txt"):
        sim.measure_arc(arc)


def test_ngspice_error_fails(tmp_path):
    sim._open(tmp_path / "run")
    with pytest.raises(sim.SimulationError, match="ngspice failed"):
        sim._ngspice(tmp_path / "run", "* broken\nr1 a 0 1k\nxnone a 0 nosuchcell\n.end\n")


def test_output_that_never_settles(tmp_path):
    # the output stops at 60% of the rail: a measured delay exists but the run is refused
    import numpy
    time = numpy.linspace(0, 8e-9, 801)
    vin = numpy.interp(time, [0, 1e-9, 1.0833e-9, 4.1833e-9, 4.2667e-9, 8e-9], [0, 0, 1.8, 1.8, 0, 0])
    vout = numpy.interp(time, [0, 1.05e-9, 1.3e-9, 4.25e-9, 4.5e-9, 8e-9], [1.8, 1.8, 0.0, 0.0, 1.08, 1.08])
    rows = [" time v(a) v(y) i(vvdd) i(va)"] + [f" {t:.6e} {a:.6e} {y:.6e} 0 0" for t, a, y in zip(time, vin, vout)]
    (tmp_path / "point_0_0.txt").write_text("\n".join(rows) + "\n")
    arc = sim.Arc(cells.cell("wc_inv_1"), CORNERS["tt"], "A", "Y", {}, "negative", tmp_path, tmp_path / "n.spice",
                  slews=(0.05,), loads=(0.0005,))
    with pytest.raises(sim.SimulationError, match="no rise crossing|not settled"):
        sim.measure_arc(arc)


def test_signoff_simulates_with_our_options():
    import tomllib
    from wirecode.char import corners
    from wirecode.template import ROOT
    config = tomllib.loads((ROOT / "signoff" / "wirecode.toml").read_text())
    assert config["spice"]["options"] == corners.OPTIONS
    assert f".option {corners.OPTIONS}" in corners.header(CORNERS["tt"])


def test_complement_switches_with_its_pin(tmp_path):
    from wirecode.char import run

    netlist = tmp_path / "wc_genc_1.spice"
    netlist.write_text("* stand-in\n")
    arcs, _ = run.jobs_for(cells.cell("wc_genc_1"), CORNERS["tt"], tmp_path, tmp_path)
    found = {(arc.pin, arc.output): arc for arc in arcs if arc.pin == "Z"}
    assert set(found) == {("Z", "COR")}
    arc = found[("Z", "COR")]
    assert arc.followers == ("ZN",) and "ZN" not in arc.state and arc.sense == "negative"
    assert not any(arc.pin == "ZN" for arc in arcs)


def test_side_inputs_outside_the_function_are_held(tmp_path):
    from wirecode.char import run

    (tmp_path / "wc_genc_1.spice").write_text("* stand-in\n")
    arcs, _ = run.jobs_for(cells.cell("wc_genc_1"), CORNERS["tt"], tmp_path, tmp_path)
    neg = [arc for arc in arcs if arc.output == "NEG"]
    assert len(neg) == 1 and neg[0].state == {"B": 0, "C": 0, "Z": 0, "ZN": 1}
    ot = [arc for arc in arcs if (arc.pin, arc.output) == ("B", "OT")]
    assert sorted(arc.state["C"] for arc in ot) == [0, 1]
    assert all(arc.state["Z"] == 0 and arc.state["ZN"] == 1 for arc in ot)


def test_follower_pulses_opposite_its_pin(tmp_path):
    from wirecode.char import run

    (tmp_path / "wc_genc_1.spice").write_text("* stand-in\n")
    arcs, _ = run.jobs_for(cells.cell("wc_genc_1"), CORNERS["tt"], tmp_path, tmp_path)
    deck = sim.arc_deck(next(arc for arc in arcs if arc.pin == "Z"))
    assert re.search(r"(?m)^vz z 0 pulse\(0 1\.8 ", deck)
    assert re.search(r"(?m)^vzn zn 0 pulse\(1\.8 0 ", deck)
    assert re.search(r"(?m)^alter @vzn\[pulse\] = \[ 1\.8 0 ", deck)


def test_one_run_measures_every_output_of_a_pin_and_state(tmp_path):
    from wirecode.char import run

    (tmp_path / "wc_genc_1.spice").write_text("* stand-in\n")
    arcs, _ = run.jobs_for(cells.cell("wc_genc_1"), CORNERS["tt"], tmp_path, tmp_path)
    b_runs = [arc for arc in arcs if arc.pin == "B"]
    assert len(b_runs) == 2 and all(set(arc.outputs) == {"OT", "OTN"} for arc in b_runs)
    for arc in b_runs:
        senses = {arc.output: arc.sense} | arc.others
        assert senses["OT"] != senses["OTN"]
    deck = sim.arc_deck(b_runs[0])
    assert re.search(r"(?m)^cload ot 0 1f$", deck) and re.search(r"(?m)^cload_otn otn 0 1f$", deck)
    assert re.search(r"(?m)^alter cload_otn = ", deck)
    pairs = run.expanded(b_runs[0], {"OT": "ot points", "OTN": "otn points"})
    assert {(arc.output, points) for arc, points in pairs} == {("OT", "ot points"), ("OTN", "otn points")}
    assert all(arc.others == {} for arc, _ in pairs)


def test_energy_of_a_run_leaves_out_the_other_rising_output(tmp_path):
    # Y follows A, W opposes it, and the supply draws a steady 1 uA: the two events differ only by the
    # C V^2 of W, which rises in the second event
    import numpy
    vdd, load = 1.8, 0.002
    time = numpy.linspace(0, 8e-9, 1601)
    edge, width = sim.ramp(0.05), sim.settle(load)
    vin = numpy.interp(time, [0, 1e-9, (1 + edge) * 1e-9, (1 + edge + width) * 1e-9, (1 + 2 * edge + width) * 1e-9, 9e-9],
                       [0, 0, vdd, vdd, 0, 0])
    vy = numpy.interp(time, [0, 1.02e-9, 1.3e-9, 4.5e-9, 4.8e-9, 9e-9], [0, 0, vdd, vdd, 0, 0])
    rows = [" time v(a) v(y) i(vvdd) i(va) v(w)"] + [f" {t:.6e} {a:.6e} {y:.6e} -1e-6 0 {vdd - y:.6e}"
                                                     for t, a, y in zip(time, vin, vy)]
    (tmp_path / "point_0_0.txt").write_text("\n".join(rows) + "\n")
    arc = sim.Arc(cells.cell("wc_inv_1"), CORNERS["tt"], "A", "Y", {}, "positive", tmp_path, tmp_path / "n.spice",
                  slews=(0.05,), loads=(load,), others={"W": "negative"})
    points = sim.measure_arc(arc)[(0, 0)]
    window = points["rise"]["window"]
    assert points["fall"]["window"] == pytest.approx(window)
    assert points["rise"]["energy"] - points["fall"]["energy"] == pytest.approx(load * vdd * vdd, rel=1e-3)
    assert points["rise"]["energy"] == pytest.approx(vdd * 1e-6 * window * 1e-9 * 1e12, rel=1e-3)


def test_input_capacitance_run_by_hand(cases, tmp_path):
    # 10 fF on Z and 5 fF on ZN, which switches with it: charge C V at 1.8 V on each edge
    cell = cells.cell("wc_gsw_1")
    job = sim.Charge(cell, CORNERS["tt"], "Z", {}, tmp_path / "run", cases / "gsw_caps.spice", ("ZN",))
    found = sim.run_charge(job)
    for edge in ("rise", "fall"):
        assert found["Z"][edge] == pytest.approx(10e-15 * 1.8, rel=0.01)
        assert found["ZN"][edge] == pytest.approx(5e-15 * 1.8, rel=0.01)


def test_input_capacitance_run_without_netlist_fails(tmp_path):
    job = sim.Charge(cells.cell("wc_gsw_1"), CORNERS["tt"], "Z", {}, tmp_path / "run", tmp_path / "none.spice",
                     ("ZN",))
    with pytest.raises(sim.SimulationError):
        sim.run_charge(job)


def test_switch_cell_gets_a_capacitance_run(tmp_path):
    (tmp_path / "wc_gsw_1.spice").write_text("")
    arcs, others = run.jobs_for(cells.cell("wc_gsw_1"), CORNERS["tt"], tmp_path, tmp_path)
    assert arcs == []
    charges = [job for job in others if isinstance(job, sim.Charge)]
    assert [(job.pin, job.followers) for job in charges] == [("Z", ("ZN",))]


def _buffer_arc(name, folder, cases):
    cell = cells.Cell(name, "buffer through a resistor", cells._pins("A", "Y"), {"Y": "A"})
    return sim.Arc(cell, CORNERS["tt"], "A", "Y", {}, "positive", folder, cases / "slow_buffer.spice",
                   slews=(0.05,), loads=(0.0005, 0.05))


def test_slow_point_is_run_again_with_longer_edges(tmp_path, cases):
    # 100 kohm into 50 fF: 50% after ln 2 RC = 3.47 ns, within 1% of the rail only after 23 ns,
    # which the first window of settle(0.05) = 13 ns does not reach; into 0.5 fF it settles at once
    points = sim.run_arc(_buffer_arc("wc_slow_1", tmp_path / "run", cases))["Y"]
    assert points[(0, 1)]["rise"]["delay"] == pytest.approx(0.6931 * 5.0, rel=0.01)
    assert points[(0, 1)]["rise"]["window"] == pytest.approx(3 * sim.settle(0.05) + sim.ramp(0.05))
    assert points[(0, 0)]["rise"]["window"] == pytest.approx(sim.settle(0.0005) + sim.ramp(0.05))


def test_output_that_settles_in_no_window_fails(tmp_path, cases):
    with pytest.raises(sim.Unsettled, match="not settled"):
        sim.run_arc(_buffer_arc("wc_stuck_1", tmp_path / "run", cases))
