import re
import subprocess

import pytest

from wirecode import cells
from wirecode.char import sequential, sim
from wirecode.char.corners import CORNERS, SPICEINIT, header
from wirecode.char.machine import State
from wirecode.views import ROOT

SLEW = 0.02                      # ns on the bus and on G


def schematic(folder):
    """The committed CDL of wc_pre_1 as ngspice reads it, with the kit's full device names."""
    text = (ROOT / "cells" / "wc_pre_1" / "wc_pre_1.cdl").read_text()
    text = re.sub(r"(?m)^M", "XM", text)
    text = re.sub(r" (nfet_01v8|pfet_01v8_hvt) ", r" sky130_fd_pr__\1 ", text)
    text = re.sub(r"W=([\d.]+)u L=([\d.]+)u", r"w=\1 l=\2", text)
    path = folder / "wc_pre_1.spice"
    path.write_text(text)
    return path


def after_g(folder, netlist, offset):
    """A second deck, written apart from the characteriser: bus 000 with Z set, then A rising `offset`
    ns before G rises. Returns {output: its 50% crossing after G's 50% rise} from .meas, for Z falling
    and ZN and GE rising."""
    corner = CORNERS["tt"]
    vdd = corner.vdd
    ramp = sim.ramp(SLEW)
    g_middle = 4.0
    a_middle = g_middle - offset
    deck = "\n".join([
        "* wc_pre_1 bus against G rising", header(corner).rstrip(), f".include {netlist}",
        "xdut a b c g rn z zn ge vdd vss wc_pre_1",
        f"vvdd vdd 0 {vdd}", "vvss vss 0 0", "vb b 0 0", "vc c 0 0", f"vrn rn 0 {vdd}",
        f"va a 0 pwl(0 0 {a_middle - ramp / 2}n 0 {a_middle + ramp / 2}n {vdd})",
        f"vg g 0 pwl(0 0 {g_middle - ramp / 2}n 0 {g_middle + ramp / 2}n {vdd})",
        *(f"c{name} {name} 0 {sequential.CONSTRAINT_LOAD}p" for name in ("z", "zn", "ge")),
        ".tran 1p 8n 0 2p",
        f".meas tran zfall trig v(g) val={vdd / 2} rise=1 targ v(z) val={vdd / 2} fall=1",
        f".meas tran znrise trig v(g) val={vdd / 2} rise=1 targ v(zn) val={vdd / 2} rise=1",
        f".meas tran gerise trig v(g) val={vdd / 2} rise=1 targ v(ge) val={vdd / 2} rise=1",
        ".end", ""])
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "second.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "second.sp"], cwd=folder, capture_output=True, text=True)
    found = {name: re.search(rf"{key}\s*=\s*(\S+)", result.stdout) for name, key in
             (("Z", "zfall"), ("ZN", "znrise"), ("GE", "gerise"))}
    if result.returncode != 0 or not all(found.values()):
        raise AssertionError(f"second deck failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return {name: float(match.group(1)) * 1e9 for name, match in found.items()}


def late(delays, settled):
    return any(delays[name] > settled[name] * (1 + sequential.PUSH_OUT) + 0.002 for name in settled)


def test_open_setup_against_a_second_deck(tmp_path):
    cell = cells.cell("wc_pre_1")
    job = sequential.LatchJob(cell, CORNERS["tt"], "open_setup", tmp_path / "char", schematic(tmp_path), pin="A")
    bench = sequential.Bench(job)
    try:
        machine = bench.machine
        state = State(tuple(dict(A=0, B=0, C=0, G=0, RN=1)[pin] for pin in machine.inputs), 1)
        assert state in sequential._opening_states(machine, "A", "rise")
        passes = sequential._trial(bench, "open_setup", state, None, "A", True, SLEW, SLEW)
        scale = max(sequential.reference_delay(bench), 0.02)
        limit = sequential.search(passes, -scale, 2 * scale, scale, "A rising, bus 000")
    finally:
        bench.close()

    # every output switches after G no later than 10% past its settled-bus delay just above the limit,
    # and one switches later just below it
    settled = after_g(tmp_path, job.netlist, 3.0)
    assert not late(after_g(tmp_path, job.netlist, limit + 0.005), settled)
    assert late(after_g(tmp_path, job.netlist, limit - 0.005), settled)
    assert 0 < limit < 1.0


def test_second_deck_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(AssertionError, match="second deck failed"):
        after_g(tmp_path, tmp_path / "none.spice", 1.0)
