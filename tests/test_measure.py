import math
import subprocess

import numpy as np
import pytest

from wirecode.char.measure import (MeasureError, crossing, delay, event_delay, integral, internal_energy,
                                   read_wrdata, supply_energy, transition)

NS = 1e-9


def _ngspice(folder, deck, names):
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, capture_output=True)
    return read_wrdata(folder / "out.txt", names)


# CROSSINGS

def test_crossing_rise_and_fall():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    assert crossing(time, [0.0, 0.6, 1.2, 1.8], 0.9, "rise") == pytest.approx(1.5 * NS)
    assert crossing(time, [1.8, 1.2, 0.6, 0.0], 0.9, "fall") == pytest.approx(1.5 * NS)


def test_peak_short_of_level():
    time = np.array([0.0, 1.0, 2.0]) * NS
    with pytest.raises(MeasureError, match="rise crossing of 0.9"):
        crossing(time, [0.0, 0.899, 0.0], 0.9, "rise")
    with pytest.raises(MeasureError, match="fall crossing of 0.9"):
        crossing(time, [0.0, 0.899, 0.0], 0.9, "fall")


def test_peak_just_past_level():
    time = np.array([0.0, 1.0, 2.0]) * NS
    values = [0.0, 0.901, 0.0]
    assert crossing(time, values, 0.9, "rise") == pytest.approx(0.9 / 0.901 * NS)
    assert crossing(time, values, 0.9, "fall") == pytest.approx((1 + 0.001 / 0.901) * NS)


@pytest.mark.parametrize("edge, values", [
    ("rise", [0.0, 1.8, 0.0, 1.8, 0.0]),
    ("fall", [1.8, 0.0, 1.8, 0.0, 1.8]),
])
def test_first_of_two_crossings(edge, values):
    time = np.arange(5) * NS
    assert crossing(time, values, 0.9, edge) == pytest.approx(0.5 * NS)
    assert crossing(time, values, 0.9, edge, after=1 * NS) == pytest.approx(2.5 * NS)


def test_delay_takes_target_after_source():
    time = np.arange(5) * NS
    source = [0.0, 0.0, 1.8, 1.8, 1.8]
    target = [1.8, 0.0, 1.8, 0.0, 0.0]
    assert delay(time, source, target, 1.8, "rise", "fall") == pytest.approx(1.0 * NS)


# TRANSITIONS

def test_transition_rise_and_fall():
    time = np.linspace(0.0, 3.0, 31) * NS
    rise = np.interp(time, [1 * NS, 2 * NS], [0.0, 1.8])
    fall = 1.8 - rise
    assert transition(time, rise, 1.8, "rise") == pytest.approx(0.6 * NS)
    assert transition(time, fall, 1.8, "fall") == pytest.approx(0.6 * NS)


def test_transition_wrong_edge_raises():
    time = np.linspace(0.0, 3.0, 31) * NS
    rise = np.interp(time, [1 * NS, 2 * NS], [0.0, 1.8])
    with pytest.raises(MeasureError):
        transition(time, rise, 1.8, "fall")
    with pytest.raises(MeasureError):
        transition(time, 1.8 - rise, 1.8, "rise")


# INTEGRALS

def test_integral_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert integral(time, 2 * time, 0.5, 2.5) == pytest.approx(2.5**2 - 0.5**2)
    assert supply_energy(time, -np.ones(4), 1.8, 0.5, 2.5) == pytest.approx(3.6)


@pytest.mark.parametrize("start, stop", [(-1.0, 2.0), (1.0, 4.0), (2.0, 1.0)])
def test_integral_bad_interval(start, stop):
    with pytest.raises(MeasureError, match="interval"):
        integral([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0], start, stop)


# WAVEFORM FILES

def test_read_wrdata(cases):
    waves = read_wrdata(cases / "wave_good.txt", ["v(out)", "i(vin)"])
    assert sorted(waves) == ["i(vin)", "time", "v(out)"]
    assert waves["time"][-1] == pytest.approx(20e-12)
    assert waves["i(vin)"][1] == pytest.approx(-1.78209e-4)


@pytest.mark.parametrize("name, message", [
    ("wave_missing.txt", "no such file"),
    ("wave_empty.txt", "empty file"),
    ("wave_garbled.txt", "line 4 holds a value that is not a number"),
    ("wave_columns.txt", "line 4 has 3 columns, expected 4"),
    ("wave_truncated.txt", "only 2 rows"),
    ("wave_time.txt", "time does not increase at line 5"),
    ("wave_good.txt", "header lacks v\\(nope\\)"),
])
def test_bad_wrdata(cases, name, message):
    names = ["v(out)", "v(nope)"] if name == "wave_good.txt" else ["v(out)"]
    with pytest.raises(MeasureError, match=f"{name}: {message}"):
        read_wrdata(cases / name, names)


# NGSPICE HAND CHECKS

def _rc_deck(title, source, resistance, capacitance, analysis, vectors):
    return f"""{title}
vin in 0 {source}
r1 in out {resistance}
c1 out 0 {capacitance}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
{analysis}
wrdata out.txt {' '.join(vectors)}
.endc
.end
"""


def test_rc_ramp_delay(tmp_path):
    resistance, capacitance, vdd = 10e3, 100e-15, 1.8
    start, ramp = 100e-12, 10e-12
    vectors = ["v(in)", "v(out)"]
    waves = _ngspice(tmp_path, _rc_deck("rc ramp delay", f"pwl(0 0 {start} 0 {start + ramp} {vdd})",
                                        resistance, capacitance, "tran 1p 4n 0 2p", vectors), vectors)
    measured = delay(waves["time"], waves["v(in)"], waves["v(out)"], vdd, "rise", "rise")

    # After a ramp of length T the output is vdd * (1 - (tau / T) * (exp(T / tau) - 1) * exp(-t / tau))
    # with t from the ramp start. The ramp term is kept although at T = 10 ps it moves the delay
    # by under 0.001%.
    tau = resistance * capacitance
    half = tau * math.log(2 * tau / ramp * math.expm1(ramp / tau))
    assert half > ramp
    assert measured == pytest.approx(half - ramp / 2, rel=0.02)


def test_rc_charge_energy(tmp_path):
    resistance, capacitance, vdd = 10e3, 100e-15, 1.8
    pulses, width, period = 5, 10e-9, 20e-9
    vectors = ["v(in)", "v(out)", "i(vin)"]
    waves = _ngspice(tmp_path, _rc_deck("rc charge energy", f"pulse(0 {vdd} 1n 1p 1p {width} {period})",
                                        resistance, capacitance, f"tran 10p {pulses * period} 0 10p", vectors),
                     vectors)

    # Each phase lasts 10 RC, which leaves under 0.005% of the step before the next edge.
    # Only the high phases are integrated because the source sits at 0 V while it discharges.
    energy = 0.0
    for pulse in range(pulses):
        rise = 1e-9 + pulse * period
        energy += supply_energy(waves["time"], waves["i(vin)"], vdd, rise, rise + 1e-12 + width)
    assert energy == pytest.approx(pulses * capacitance * vdd**2, rel=0.02)


def test_event_delay_may_be_negative():
    # the output falls through 50% at 1.3 ns, before the slow input rises through it at 1.5 ns
    time = np.linspace(0.0, 3.0, 3001)
    source = np.interp(time, [1.0, 2.0], [0.0, 1.8])
    target = np.interp(time, [1.2, 1.4], [1.8, 0.0])
    assert event_delay(time, source, target, 1.8, "rise", "fall", 0.5) == pytest.approx(-0.2, abs=1e-3)
    with pytest.raises(MeasureError):
        delay(time, source, target, 1.8, "rise", "fall", 0.5)


def test_event_delay_positive_and_own_thresholds():
    time = np.linspace(0.0, 3.0, 3001)
    source = np.interp(time, [1.0, 1.2], [1.8, 0.0])
    target = np.interp(time, [1.5, 2.5], [0.0, 1.8])
    # source at 50% at 1.1 ns, target at 10% at 1.6 ns
    assert event_delay(time, source, target, 1.8, "fall", "rise", 0.5, target_pct=10) == pytest.approx(0.5, abs=1e-3)
    with pytest.raises(MeasureError):
        event_delay(time, source, target, 1.8, "fall", "rise", 2.6)


def test_internal_energy_by_hand():
    # 20 fJ from the supply, 1 nW over 4 ns, 2 fF at 1.8 V
    rise = internal_energy(20e-15, 1e-9, 4e-9, 2e-15, 1.8, "rise")
    fall = internal_energy(20e-15, 1e-9, 4e-9, 2e-15, 1.8, "fall")
    assert rise == pytest.approx(20e-15 - 4e-18 - 6.48e-15)
    assert fall == pytest.approx(20e-15 - 4e-18)
    assert internal_energy(20e-15, 1e-9, 4e-9, 2e-15, 1.8, None) == fall
