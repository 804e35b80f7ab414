import pytest

from wirecode import cells
from wirecode.char import sequential
from wirecode.char.machine import Machine, State


def _counting(boundary):
    calls = []

    def passes(value):
        calls.append(value)
        return value >= boundary
    return passes, calls


def test_search_finds_boundary_within_resolution():
    passes, calls = _counting(0.123)
    found = sequential.search(passes, -0.1, 0.2, 0.1, "case")
    assert 0.123 <= found <= 0.123 + 0.3 / 2 ** sequential.STEPS
    assert len(calls) == 2 + sequential.STEPS


def test_search_widens_low_end_a_bounded_count():
    reachable = -0.1 - (sequential.WIDENINGS - 1) * 0.1 + 0.01
    passes, _ = _counting(reachable)
    assert sequential.search(passes, -0.1, 0.2, 0.1, "case") >= reachable
    passes, _ = _counting(reachable - 0.1)
    with pytest.raises(sequential.SearchError, match="case: passes even at"):
        sequential.search(passes, -0.1, 0.2, 0.1, "case")


def test_search_widens_high_end_a_bounded_count():
    reachable = 0.2 + (sequential.WIDENINGS - 1) * 0.2 - 0.01
    passes, _ = _counting(reachable)
    assert sequential.search(passes, -0.1, 0.2, 0.1, "case") >= reachable
    passes, _ = _counting(reachable + 0.2)
    with pytest.raises(sequential.SearchError, match="case: fails even at"):
        sequential.search(passes, -0.1, 0.2, 0.1, "case")


def test_flip_is_centred_and_moves_the_complement():
    machine = Machine(cells.cell("wc_pre_1"))
    levels = {pin: [(0, 0)] for pin in machine.inputs}
    sequential.flip(levels, machine, "A", 2.0, 0.06, True)
    (start, low), (stop, high) = levels["A"][1:]
    assert (low, high) == (0, 1)
    assert (start + stop) / 2 == pytest.approx(2.0)
    assert stop - start == pytest.approx(0.1)
    assert levels["B"] == [(0, 0)]


def test_walk_reaches_a_held_state():
    machine = Machine(cells.cell("wc_pre_1"))
    target = State((1, 0, 0, 0, 1), 0)                     # A=1 B=0 C=0 G=0 RN=1, Z held at 0
    levels, ready = sequential.prepare(machine, target, 1.0)
    final = {pin: points[-1][1] for pin, points in levels.items()}
    assert final == target.vector(machine.inputs)
    assert ready == pytest.approx(1.0 * len(machine.path(target)))


class _Run:
    def __init__(self, pin):
        self.runs = ((type("Event", (), {"pin": pin})(), None),)


def _scanned(delays):
    return [(_Run("A"), {(0, 0): [{"outputs": {"Z": {"out_edge": "rise", "delay": delay, "transition": delay / 2}}}]})
            for delay in delays]


NEAR = 0.20 * (1 - sequential.SCAN_TOLERANCE[0]) - sequential.SCAN_TOLERANCE[1]


@pytest.mark.parametrize("delays, kept", [((0.20, 0.10), [0]), ((0.10, 0.20), [1]), ((0.20, 0.20), [0]),
                                          ((NEAR + 1e-6, 0.20), [0]), ((NEAR - 1e-4, 0.20), [1])])
def test_chosen_keeps_the_slowest_side_states(delays, kept):
    scanned = _scanned(delays)
    assert sequential.chosen(scanned) == [scanned[index][0].runs[0] for index in kept]


def test_chosen_keeps_a_run_with_the_slowest_transition():
    scanned = _scanned((0.20, 0.10))
    scanned[1][1][(0, 0)][0]["outputs"]["Z"]["transition"] = 0.15
    assert sequential.chosen(scanned) == [scanned[0][0].runs[0], scanned[1][0].runs[0]]


def test_chosen_prefers_one_run_that_covers_both_quantities():
    scanned = _scanned((0.20, 0.20, 0.20))
    scanned[1][1][(0, 0)][0]["outputs"]["Z"]["transition"] = 0.2
    scanned[2][1][(0, 0)][0]["outputs"]["Z"]["transition"] = 0.2
    assert sequential.chosen(scanned) == [scanned[1][0].runs[0]]


def test_two_point_tables_for_a_wide_bus():
    assert sequential.axes(cells.cell("wc_pre_1")) == (sequential.ENABLE_SLEWS[::2], sequential.DATA_SLEWS[::2])
    assert sequential.axes(cells.cell("wc_dlat_1")) == (sequential.ENABLE_SLEWS, sequential.DATA_SLEWS)


def test_deck_nets_are_no_ngspice_operators():
    assert sequential.node("GE") == "nge"
    assert sequential.node("VDD") == "vdd"
