import dataclasses

import pytest

from wirecode import cells
from wirecode.char.machine import Machine, MachineError, State


def pre():
    return Machine(cells.cell("wc_pre_1"))


def vector(machine, **levels):
    return tuple(levels[pin] for pin in machine.inputs)


def test_plain_latch_keeps_the_latch_group():
    machine = Machine(cells.cell("wc_dlat_1"))
    assert machine.liberty_form() == "latch"
    assert len(machine.states()) == 6            # open: Q = D; closed: either value with either D
    assert sorted(first.pin for first, _ in machine.pulses()) == ["D", "G", "G"]


def test_data_pins_in_the_preset_make_a_statetable():
    machine = pre()
    assert machine.liberty_form() == "statetable"
    names, rows = machine.statetable()
    assert names == "A B C G RN"
    table = dict(row.split(" : ", 1) for row in rows)
    assert table["H H H L H"] == "- : H"          # 0X sets Z while G = 0
    assert table["H L L L H"] == "- : N"          # held
    assert table["H L L H H"] == "- : L"          # Z = EQ while G = 1
    assert table["H L L H L"] == "- : H"          # RN = 0 sets Z
    assert len(rows) == 32


def test_stored_value_by_hand():
    machine = pre()
    one = dict(zip(machine.inputs, vector(machine, A=0, B=1, C=1, G=1, RN=1)))
    assert machine.stored(one, 1) == 0
    assert machine.stored(one | {"G": 0}, 0) == 0 and machine.stored(one | {"G": 0}, 1) == 1
    assert machine.stored(one | {"A": 1, "G": 0}, 0) == 1


def test_setup_race_of_the_bus_against_g_falling():
    machine = pre()
    found = machine.races("A", "rise", "fall", "pin")
    assert [(state.vector(machine.inputs), state.stored) for state, _, _ in found] == \
        [(dict(A=0, B=0, C=0, G=1, RN=1), 1)]
    _, kept, lost = found[0]
    assert (kept["Z"], lost["Z"]) == (0, 1)


def test_no_race_against_g_rising():
    machine = pre()
    for edge in ("rise", "fall"):
        assert machine.races("A", edge, "rise", "pin") == []


def test_path_keeps_the_held_value():
    machine = pre()
    target = State(vector(machine, A=1, B=0, C=0, G=0, RN=1), 0)
    route = machine.path(target)
    assert route[-1] == target.levels
    assert machine.forced(dict(zip(machine.inputs, route[0]))) == 0
    for levels in route[1:]:
        assert machine.stored(dict(zip(machine.inputs, levels)), 0) == 0


def test_each_pulse_switches_an_output_and_is_kept_once():
    machine = pre()
    runs = machine.pulses()
    keys = [(first.pin, first.before, first.after) for first, _ in runs]
    assert len(keys) == len(set(keys)) == 36
    assert all(first.changes or second.changes for first, second in runs)
    g_runs = [first for first, _ in runs if first.pin == "G"]
    assert all(first.edge == "rise" for first in g_runs)


def test_quiet_state_prefers_released_controls():
    machine = pre()
    state = machine.quiet("A")
    levels = state.vector(machine.inputs)
    assert levels["RN"] == 1 and levels["B"] != levels["C"]


@pytest.mark.parametrize("latch, message", [
    ({"enable": "G&RN", "data_in": "D"}, "must be one pin"),
    ({"enable": "G", "data_in": "X"}, "no input pins"),
    ({"enable": "G"}, "lacks 'data_in'"),
    ({"enable": "G", "data_in": "D&"}, "expected a name"),
])
def test_garbled_descriptions_fail(latch, message):
    cell = dataclasses.replace(cells.cell("wc_dlatr_1"), latch=latch)
    with pytest.raises(MachineError, match=message):
        Machine(cell)


def test_cell_without_latch_fails():
    with pytest.raises(MachineError, match="no latch description"):
        Machine(cells.cell("wc_inv_1"))
