import re
import shutil
import subprocess

import pytest

from wirecode import liberty_reader
from wirecode.views import ROOT

LIBERTY = ROOT / "lib" / "wirecode__tt_025C_1v80.lib"
PERIOD = 10.0                    # ns; G falls at 5 ns and the bus is launched from that edge
SLEW = 0.02                      # ns on G and on the bus, the tables' first index


def setup_rising(pin):
    """setup_rising of a bus pin against G at the tables' first point (SLEW on both), worse edge, from
    the committed typical Liberty."""
    cell = liberty_reader.cell(LIBERTY, "wc_pre_1")
    for group in cell.get_groups("pin"):
        if group.args[0] != pin:
            continue
        for timing in group.get_groups("timing"):
            if str(timing["timing_type"]) == "setup_rising":
                return max(float(timing.get_group(name).get_array("values")[0][0])
                           for name in ("rise_constraint", "fall_constraint"))
    raise AssertionError(f"{LIBERTY}: wc_pre_1 {pin} has no setup_rising against G")


def slack(tmp_path, bus_delay):
    """OpenSTA's worst slack at the bus pins of wc_pre_1, with the bus arriving bus_delay ns after G falls."""
    if shutil.which("sta") is None:
        raise AssertionError("OpenSTA (sta) is not on PATH")
    script = tmp_path / "pre.tcl"
    script.write_text(f"""read_liberty {LIBERTY}
read_verilog {ROOT / 'tests' / 'cases' / 'pre_sta.v'}
link_design pre_sta
create_clock -name G -period {PERIOD} [get_ports G]
set_clock_transition {SLEW} [get_clocks G]
set_input_transition {SLEW} [get_ports {{A B C}}]
set_input_delay -clock G -clock_fall {bus_delay} [get_ports {{A B C}}]
set_false_path -from [get_ports RN]
report_checks -path_delay max -to [get_pins {{u_pre/A u_pre/B u_pre/C}}] -format full -digits 4 -group_path_count 3
exit
""")
    result = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True, cwd=tmp_path)
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"(?m)^(Error|Warning)", text):
        raise AssertionError(f"OpenSTA failed or warned:\n{text}")
    # OpenSTA also infers a clock-gating check where G and the bus meet in GE's function, in a path
    # group of its own; the bus check against G is the one in group G
    sections = [part for part in text.split("Startpoint:") if "Path Group: G\n" in part]
    found = [re.search(r"(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", part) for part in sections]
    if not found or None in found:
        raise AssertionError(f"OpenSTA reported no slack in path group G:\n{text}")
    assert all("library setup time" in part and "G (rise edge)" in part for part in sections), text
    return min((float(match.group(1)), match.group(2)) for match in found)


def test_bus_late_against_g_rising_is_a_violation(tmp_path):
    limit = setup_rising("A")
    late = PERIOD / 2 - limit + 0.05
    value, verdict = slack(tmp_path, late)
    assert verdict == "VIOLATED"
    assert value == pytest.approx(-0.05, abs=0.002)


def test_bus_early_against_g_rising_meets(tmp_path):
    limit = setup_rising("A")
    value, verdict = slack(tmp_path, PERIOD / 2 - limit - 0.05)
    assert verdict == "MET"
    assert value == pytest.approx(0.05, abs=0.002)


def test_missing_liberty_pin_fails():
    with pytest.raises(AssertionError, match="no setup_rising"):
        setup_rising("G")
