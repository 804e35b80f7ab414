import pytest

from wirecode import cells
from wirecode.char import liberty, sim
from wirecode.char.machine import Machine


def _run(delay, edge):
    """One run's points for one output: every table point holds one edge."""
    return {(i, j): {edge: {"delay": delay + i, "transition": 0.1, "energy": 0.01, "window": 2.0}}
            for i in range(len(sim.SLEWS)) for j in range(len(sim.LOADS))}


def test_an_edge_no_run_makes_has_no_tables():
    timing, powers = liberty._edge_tables([_run(0.3, "fall")], sim.LOADS, 1.8, 0.0)
    assert [name for name, _, _ in timing] == ["cell_fall", "fall_transition"]
    assert [name for name, _, _ in powers] == ["fall_power"]


@pytest.mark.parametrize("order", [(0.3, 0.5), (0.5, 0.3)])
def test_delay_is_the_slowest_run_in_both_orders(order):
    timing, _ = liberty._edge_tables([_run(order[0], "rise"), _run(order[1], "rise")], sim.LOADS, 1.8, 0.0)
    first_row = dict((name, values) for name, _, values in timing)["cell_rise"].splitlines()[0]
    assert first_row.strip().startswith('"0.5,')


def _latch(events):
    """A latch entry with one run whose events move pin A and output Z as given."""
    first = type("Event", (), {"pin": "A"})()
    points = {(0, 0): [{"input_edge": edge_in, "outputs": {"Z": {"out_edge": edge_out}}}
                       for edge_in, edge_out in events]}
    return {"arcs": [((first, None), points)]}


@pytest.mark.parametrize("events, sense", [
    ((("rise", "rise"), ("fall", "fall")), "positive_unate"),
    ((("rise", "fall"), ("fall", "rise")), "negative_unate"),
    ((("rise", "rise"), ("fall", "rise")), "non_unate"),
    ((("fall", "rise"), ("rise", "rise")), "non_unate"),
])
def test_sense_from_the_runs(events, sense):
    assert liberty._sense(_latch(events), "Z", "A") == sense


def test_statetable_rows_in_liberty_order():
    names, rows = Machine(cells.cell("wc_pre_1")).statetable()
    assert rows[0] == "L L L L L : - : H"
    assert rows[-1] == "H H H H H : - : H"
