from pathlib import Path

import pytest

from wirecode import cells
from wirecode.char import second
from wirecode.char.corners import CORNERS
from wirecode.char.machine import Machine
from wirecode.views import ROOT

LIBERTY = ROOT / "lib" / "wirecode__tt_025C_1v80.lib"


def test_deck_walks_to_the_start_and_measures_every_switching_output():
    cell = cells.cell("wc_pre_1")
    first = next(first for first, _ in Machine(cell).pulses() if first.pin == "G" and "Z" in first.changes)
    text = second.deck(cell, CORNERS["tt"], Path("none.spice"), first, 0.05, 0.002)
    assert "xdut p_a p_b p_c p_g p_rn p_z p_zn p_ge vdd vss wc_pre_1" in text
    assert text.count(".meas tran") == len(first.changes)
    assert ".meas tran d_z trig v(p_g)" in text and " fall=1" in text


def _patched(monkeypatch, delay):
    monkeypatch.setattr(second, "measure", lambda cell, corner, netlist, event, slew, load, folder:
                        {output: delay(event.pin, output, edge) for output, edge in event.changes.items()})


def _stated(pin, output, edge):
    from wirecode import liberty_reader
    from wirecode.views import SPECIFY_POINT
    for group in liberty_reader.cell(LIBERTY, "wc_pre_1").get_groups("pin"):
        if str(group.args[0]) == output:
            for timing in group.get_groups("timing"):
                if str(timing["related_pin"]).strip('"') == pin and timing.get_groups(f"cell_{edge}"):
                    return liberty_reader.entry(timing, f"cell_{edge}", SPECIFY_POINT)
    return 0.0


@pytest.mark.parametrize("factor, misses", [(1.0, 0), (1 / 1.049, 0), (1 / 1.06, 28), (1.06, 28)])
def test_tolerance_both_ways(monkeypatch, tmp_path, factor, misses):
    _patched(monkeypatch, lambda pin, output, edge: max(_stated(pin, output, edge) * factor, 0.05))
    found, checked = second.compare("wc_pre_1", CORNERS["tt"], LIBERTY, tmp_path / "none.spice", tmp_path)
    assert checked == 28
    assert len(found) == misses


@pytest.mark.parametrize("slow_first", [True, False])
def test_slowest_event_is_taken(monkeypatch, tmp_path, slow_first):
    counts = {}
    for pair in Machine(cells.cell("wc_pre_1")).pulses():
        for event in pair:
            for output, edge in event.changes.items():
                counts[(event.pin, output, edge)] = counts.get((event.pin, output, edge), 0) + 1
    seen = {}

    def delay(pin, output, edge):
        # one event of each pin and edge matches Liberty, the others are far too fast
        key = (pin, output, edge)
        seen[key] = seen.get(key, 0) + 1
        slow = seen[key] == (1 if slow_first else counts[key])
        return _stated(pin, output, edge) * (1.0 if slow else 0.5)
    _patched(monkeypatch, delay)
    found, checked = second.compare("wc_pre_1", CORNERS["tt"], LIBERTY, tmp_path / "none.spice", tmp_path)
    assert checked == 28 and found == []


def test_missing_output_fails(tmp_path):
    cell = cells.cell("wc_pre_1")
    first = next(first for first, _ in Machine(cell).pulses() if first.changes)
    with pytest.raises(second.SecondError, match="no delay of"):
        second.measure(cell, CORNERS["tt"], tmp_path / "none.spice", first, 0.05, 0.002, tmp_path / "run")
