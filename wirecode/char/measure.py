import math
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")


class MeasureError(Exception):
    pass


# WAVEFORM FILES

def read_wrdata(path, names):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file")

    # header
    _, header = numbered[0]
    columns = [name.lower() for name in header]
    if columns[0] != "time" or columns.count("time") > 1:
        raise MeasureError(f"{path}: header does not start with a single time column "
                           f"(written without wr_singlescale?)")
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: header lacks {', '.join(missing)}")

    # rows
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(columns):
            raise MeasureError(f"{path}: line {number} has {len(fields)} columns, "
                               f"expected {len(columns)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            row = []
        if len(row) != len(fields) or not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: line {number} holds a value that is not a number")
        rows.append(row)
    if len(rows) < 3:
        raise MeasureError(f"{path}: only {len(rows)} rows, the file is truncated")

    # time order
    data = np.array(rows)
    time = data[:, 0]
    steps = np.flatnonzero(np.diff(time) <= 0)
    if steps.size:
        index = steps[0] + 1
        raise MeasureError(f"{path}: time does not increase at line {numbered[index + 1][0]} "
                           f"({time[index - 1]:g} then {time[index]:g})")

    waves = {"time": time}
    for name in names:
        waves[name] = data[:, columns.index(name.lower())]
    return waves


# WAVEFORM MEASUREMENTS

def _waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError(f"time has shape {time.shape} but values have shape {values.shape}")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two samples")
    return time, values


def crossing(time, values, level, edge, after=0.0):
    if edge not in EDGES:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    time, values = _waveform(time, values)

    before, later = values[:-1], values[1:]
    if edge == "rise":
        found = (before < level) & (later >= level)
    else:
        found = (before > level) & (later <= level)
    index = np.flatnonzero(found)
    fraction = (level - before[index]) / (later[index] - before[index])
    times = time[index] + fraction * (time[index + 1] - time[index])

    times = times[times >= after]
    if not times.size:
        raise MeasureError(f"no {edge} crossing of {level:g} at or after {after:g} s")
    return float(times[0])


def delay(time, source, target, vdd, source_edge, target_edge, after=0.0,
          source_pct=50.0, target_pct=50.0):
    start = crossing(time, source, vdd * source_pct / 100.0, source_edge, after)
    stop = crossing(time, target, vdd * target_pct / 100.0, target_edge, start)
    return stop - start


def event_delay(time, source, target, vdd, source_edge, target_edge, after,
                source_pct=50.0, target_pct=50.0):
    """Delay of one event: both crossings searched from `after`, the start of the event.

    A slow input can take the output through its threshold first, so the delay may be negative."""
    stop = crossing(time, target, vdd * target_pct / 100.0, target_edge, after)
    start = crossing(time, source, vdd * source_pct / 100.0, source_edge, after)
    return stop - start


def transition(time, values, vdd, edge, after=0.0, lower_pct=20.0, upper_pct=80.0):
    if not lower_pct < upper_pct:
        raise MeasureError(f"lower level {lower_pct:g}% is not below upper level {upper_pct:g}%")
    lower = vdd * lower_pct / 100.0
    upper = vdd * upper_pct / 100.0
    first, second = (lower, upper) if edge == "rise" else (upper, lower)
    start = crossing(time, values, first, edge, after)
    stop = crossing(time, values, second, edge, start)
    return stop - start


def integral(time, values, start, stop):
    time, values = _waveform(time, values)
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"interval {start:g} s to {stop:g} s lies outside the waveform "
                           f"({time[0]:g} s to {time[-1]:g} s)")
    if stop < start:
        raise MeasureError(f"interval ends at {stop:g} s before it starts at {start:g} s")

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)))


def supply_energy(time, current, volts, start, stop):
    # ngspice gives the current into the positive terminal, so a delivering supply reads negative
    return -volts * integral(time, current, start, stop)


def internal_energy(supply, leakage, window, load, vdd, output_edge):
    """Supply energy of one event less leakage over its window and, for a rising output, the load's
    C V^2. Energies in J, leakage in W, window in s, load in F; output_edge is rise, fall or None."""
    energy = supply - leakage * window
    if output_edge == "rise":
        energy -= load * vdd * vdd
    return energy
