from dataclasses import dataclass
from pathlib import Path

from . import measure, sim
from .corners import header
from .errors import CharFailure
from .pipe import Session, pwl

# CONSTRAINT AXES
ENABLE_SLEWS = (0.02, 0.1, 0.5)     # ns, related pin (G)
DATA_SLEWS = (0.02, 0.1, 0.5)       # ns, constrained pin (D)
STEPS = 8                           # bisection steps from the bracket
WIDENINGS = 4                       # bracket widenings before the search gives up
CONSTRAINT_LOAD = sim.LOADS[0]       # pF on Q: the lightest load lets a held Q move most
SETTLE = 3.0                        # ns after the last edge
REFERENCE = (1, 1)                  # ENABLE_SLEWS and DATA_SLEWS index of the bracket's delay run
HELD_MOVE = 0.5                     # largest move of a held Q, as a share of the swing


class SearchError(CharFailure):
    pass


@dataclass
class LatchJob:
    cell: object
    corner: object
    kind: str                       # enable_arc, setup, hold, pulse, inputs, leakage
    folder: Path
    netlist: Path


def deck(job):
    cell, corner = job.cell, job.corner
    lines = [f"* wirecode char {cell.name} {job.kind} at {corner.name}", header(corner).rstrip(),
             f".include {job.netlist}", sim._instance(cell),
             f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0",
             "vd d 0 pwl(0 0 1n 0)", f"vg g 0 pwl(0 {corner.vdd:g} 1n {corner.vdd:g})", "cload q 0 1f", ".end"]
    return "\n".join(lines) + "\n"


VECTORS = ["v(d)", "v(g)", "v(q)", "i(vvdd)", "i(vd)", "i(vg)"]


class Bench:
    """A latch in a pipe session, driven by piecewise-linear D and G."""

    def __init__(self, job):
        self.job = job
        self.vdd = job.corner.vdd
        self.session = Session(job.folder, deck(job))
        self.count = 0

    def run(self, d_points, g_points, stop, load=CONSTRAINT_LOAD, step=0.01):
        self.count += 1
        d = [(t, level * self.vdd) for t, level in d_points]
        g = [(t, level * self.vdd) for t, level in g_points]
        return self.session.waves(f"run_{self.count}", stop, step, VECTORS,
                                  [f"alter @vd[pwl] = {pwl(d)}", f"alter @vg[pwl] = {pwl(g)}",
                                   f"alter cload = {load * 1e-12:.6e}"])

    def close(self):
        self.session.close()


def edge(start, slew, low_to_high):
    """Two PWL points of a straight ramp whose 50% crossing is at `start` + half the ramp."""
    full = sim.ramp(slew)
    return [(start, 0 if low_to_high else 1), (start + full, 1 if low_to_high else 0)]


def centred(middle, slew, low_to_high):
    full = sim.ramp(slew)
    return edge(middle - full / 2, slew, low_to_high)


def final(wave, vdd):
    return wave["v(q)"][-1] / vdd


# EXPERIMENTS
def capture(bench, data_rise, offset, enable_slew, data_slew, before):
    """D changes `offset` ns before (setup) or after (hold) G falls.

    Returns Q at the end and its largest move away from the old value, both as shares of the swing."""
    old = 0 if data_rise else 1
    falls = 2.0 + sim.ramp(enable_slew) + sim.ramp(data_slew) + abs(offset)
    change = falls - offset if before else falls + offset
    d = [(0, old)] + centred(change, data_slew, data_rise) + [(falls + 50, 1 - old)]
    g = [(0, 1)] + centred(falls, enable_slew, False) + [(falls + 50, 0)]
    stop = max(falls, change) + sim.ramp(max(enable_slew, data_slew)) + SETTLE
    wave = bench.run(d, g, stop)
    after = wave["time"] >= min(falls, change) - sim.ramp(max(enable_slew, data_slew))
    moved = abs(wave["v(q)"][after] / bench.vdd - old).max()
    return final(wave, bench.vdd), moved


def pulse(bench, data_rise, width, enable_slew):
    """G high for `width` ns, 50% to 50%, after D took its new value. Level of Q at the end.

    A pulse narrower than its own ramp is a triangle that peaks short of the rail."""
    old = 0 if data_rise else 1
    ramp = sim.ramp(enable_slew)
    d = [(0, old)] + edge(0.5, 0.02, data_rise) + [(100, 1 - old)]
    start = 1.5 + ramp
    if width >= ramp:
        high = centred(start, enable_slew, True) + centred(start + width, enable_slew, False)
    else:
        high = [(start - ramp / 2, 0), (start + width / 2, 0.5 + width / (2 * ramp)), (start + width + ramp / 2, 0)]
    g = [(0, 1)] + centred(0.25, 0.02, False) + high + [(100, 0)]
    stop = start + width + ramp + SETTLE
    return final(bench.run(d, g, stop), bench.vdd)


def search(passes, low, high, scale, name):
    """Least passing value by bisection, STEPS steps after widening the bracket a bounded count."""
    for _ in range(WIDENINGS):
        if not passes(low):
            break
        low -= scale
    else:
        raise SearchError(f"{name}: passes even at {low:.4g} ns")
    for _ in range(WIDENINGS):
        if passes(high):
            break
        high += 2 * scale
    else:
        raise SearchError(f"{name}: fails even at {high:.4g} ns")
    for _ in range(STEPS):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def reference_delay(bench):
    """D to Q delay through the open latch, which sets the search brackets."""
    d = [(0, 0)] + edge(1.0, DATA_SLEWS[REFERENCE[1]], True) + [(20, 1)]
    g = [(0, 1), (20, 1)]
    wave = bench.run(d, g, 1.0 + sim.ramp(DATA_SLEWS[REFERENCE[1]]) + SETTLE)
    return measure.delay(wave["time"], wave["v(d)"], wave["v(q)"], bench.vdd, "rise", "rise")


def constraints(job, before):
    bench = Bench(job)
    try:
        scale = max(reference_delay(bench), 0.02)
        tables = {}
        for data_rise, name in ((True, "rise_constraint"), (False, "fall_constraint")):
            rows = []
            for enable_slew in ENABLE_SLEWS:
                row = []
                for data_slew in DATA_SLEWS:
                    label = f"{job.cell.name} {job.kind} {name} at G slew {enable_slew} ns, D slew {data_slew} ns"
                    if before:
                        def passes(offset):
                            level, _ = capture(bench, data_rise, offset, enable_slew, data_slew, True)
                            return abs(level - (1 if data_rise else 0)) < 0.1
                        row.append(search(passes, -scale, 2 * scale, scale, label))
                    else:
                        # a held Q may not move by half its swing on the way, even if it returns
                        def passes(offset):
                            level, moved = capture(bench, data_rise, offset, enable_slew, data_slew, False)
                            return abs(level - (0 if data_rise else 1)) < 0.1 and moved < HELD_MOVE
                        row.append(search(passes, -2 * scale, scale, scale, label))
                rows.append(row)
            tables[name] = rows
        return {"tables": tables, "runs": bench.count}
    finally:
        bench.close()


def pulse_width(job):
    bench = Bench(job)
    try:
        scale = max(reference_delay(bench), 0.02)
        widths = []
        for enable_slew in ENABLE_SLEWS:
            def passes(width):
                return all(abs(pulse(bench, rise, width, enable_slew) - (1 if rise else 0)) < 0.1
                           for rise in (True, False))
            widths.append(search(passes, 0.0, 3 * scale, scale, f"{job.cell.name} pulse at G slew {enable_slew} ns"))
        return {"widths": widths, "runs": bench.count}
    finally:
        bench.close()


def enable_arc(job, slews=sim.SLEWS, loads=sim.LOADS):
    """G to Q: Q takes a D that differs from it when G rises, both edges at every table point."""
    bench = Bench(job)
    try:
        points = {}
        for (i, slew), (j, load) in ((a, b) for a in enumerate(slews) for b in enumerate(loads)):
            ramp = sim.ramp(slew)
            width = sim.settle(load)
            first = 2.5 + ramp
            fall = first + width
            second = fall + 1.0 + ramp
            stop = second + width
            d = [(0, 0)] + edge(1.5, 0.02, True) + edge(fall + 0.5 + ramp, 0.02, False) + [(stop + 1, 0)]
            g = [(0, 1)] + centred(1.0, 0.02, False) + centred(first, slew, True) + centred(fall, slew, False) \
                + centred(second, slew, True) + [(stop + 1, 1)]
            wave = bench.run(d, g, stop, load=load, step=max(min(ramp / 20, 0.004), 0.0005))
            time = wave["time"]
            events = {}
            for out_edge, middle, end in (("rise", first, fall - ramp / 2 - 0.05), ("fall", second, stop)):
                start = middle - ramp / 2 - 0.05
                try:
                    delay = measure.event_delay(time, wave["v(g)"], wave["v(q)"], bench.vdd, "rise", out_edge, start)
                    slope = measure.transition(time, wave["v(q)"], bench.vdd, out_edge, after=start,
                                               lower_pct=sim.LOWER, upper_pct=sim.UPPER)
                except measure.MeasureError as error:
                    raise SearchError(f"{job.folder} point {i} {j}: {error}") from None
                energy = measure.supply_energy(time * 1e-9, wave["i(vvdd)"], bench.vdd, start * 1e-9, end * 1e-9)
                charge = measure.integral(time * 1e-9, wave["i(vg)"], start * 1e-9, end * 1e-9)
                events[out_edge] = {"delay": delay, "transition": slope, "energy": energy * 1e12,
                                    "window": end - start, "input_charge": abs(charge), "input_edge": "rise"}
            points[(i, j)] = events
        return points
    finally:
        bench.close()


def input_energy(job, slews=sim.SLEWS):
    """Energy of each edge of D (latch closed) and of G (D equal to Q), with Q still, per input slew."""
    bench = Bench(job)
    try:
        out = {"D": {}, "G": {}}
        for i, slew in enumerate(slews):
            ramp = sim.ramp(slew)
            for pin in ("D", "G"):
                first = 1.5
                second = first + ramp + SETTLE
                stop = second + ramp + SETTLE
                if pin == "D":
                    d = [(0, 0)] + edge(first, slew, True) + edge(second, slew, False) + [(stop + 1, 0)]
                    g = [(0, 1)] + centred(0.5, 0.02, False) + [(stop + 1, 0)]
                else:
                    d = [(0, 0), (stop + 1, 0)]
                    g = [(0, 1)] + edge(first, slew, False) + edge(second, slew, True) + [(stop + 1, 1)]
                wave = bench.run(d, g, stop, step=max(min(ramp / 20, 0.004), 0.0005))
                if abs(final(wave, bench.vdd)) > 0.1:
                    raise SearchError(f"{job.folder}: Q moved while only {pin} switched")
                time = wave["time"]
                vector = "i(vd)" if pin == "D" else "i(vg)"
                for name, start, end in (("first", first - 0.05, second - 0.05), ("second", second - 0.05, stop)):
                    energy = measure.supply_energy(time * 1e-9, wave["i(vvdd)"], bench.vdd, start * 1e-9, end * 1e-9)
                    charge = measure.integral(time * 1e-9, wave[vector], start * 1e-9, end * 1e-9)
                    out[pin].setdefault(i, {})[name] = {"energy": energy * 1e12, "window": end - start,
                                                        "charge": abs(charge)}
        return out
    finally:
        bench.close()


LATCH_STATES = (("G&!D", 1, 0), ("G&D", 1, 1), ("!G&!D", 0, 0), ("!G&D", 0, 1))


def leakage_deck(job):
    """One copy of the latch for each state, each with its own supply; a nodeset on Q picks the
    value a closed latch holds, because an operating point has no history."""
    cell, corner = job.cell, job.corner
    vdd = corner.vdd
    lines = [f"* wirecode char {cell.name} leakage at {corner.name}", header(corner).rstrip(),
             f".include {job.netlist}", "vvss vss 0 0"]
    for index, (_, enable, data) in enumerate(LATCH_STATES):
        nets = {"D": f"d{index}", "G": f"g{index}", "Q": f"q{index}", "VDD": f"vdd{index}", "VSS": "vss"}
        lines.append(f"x{index} " + " ".join(nets[p] for p in cell.port_order) + f" {cell.name}")
        lines += [f"vvdd{index} vdd{index} 0 {vdd:g}", f"vd{index} d{index} 0 {vdd * data:g}",
                  f"vg{index} g{index} 0 {vdd * enable:g}"]
    storage = cell.latch["storage"]
    inverted = storage.startswith("!")
    node = storage.lstrip("!").lower()
    hints = []
    for index, (_, _, data) in enumerate(LATCH_STATES):
        hints += [f"v(q{index})={vdd * data:g}", f"v(x{index}.{node})={vdd * (1 - data if inverted else data):g}"]
    lines.append(".nodeset " + " ".join(hints))
    lines += ["", ".control", "op"]
    for index in range(len(LATCH_STATES)):
        lines += [f"let leak = -i(vvdd{index}) * {vdd:g}", f'echo "leakage {index} $&leak"',
                  f"let level = v(q{index}) / {vdd:g}", f'echo "level {index} $&level"']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage(job):
    """Supply power in nW in each state, the closed states holding the D they show."""
    sim._open(job.folder)
    output = sim._ngspice(job.folder, leakage_deck(job))
    values = sim.parse_leakage(output, len(LATCH_STATES), job.folder)
    for index, (_, _, data) in enumerate(LATCH_STATES):
        line = [l for l in output.splitlines() if l.strip().startswith(f"level {index} ")]
        if not line or abs(float(line[0].split()[2]) - data) > 0.1:
            raise SearchError(f"{job.folder}: state {LATCH_STATES[index][0]} did not hold Q at {data}")
    return [(when, value) for (when, _, _), value in zip(LATCH_STATES, values)]


def run(job):
    if job.kind == "setup":
        return constraints(job, before=True)
    if job.kind == "hold":
        return constraints(job, before=False)
    if job.kind == "pulse":
        return pulse_width(job)
    if job.kind == "enable_arc":
        return enable_arc(job)
    if job.kind == "inputs":
        return input_energy(job)
    if job.kind == "leakage":
        return leakage(job)
    raise SearchError(f"no latch run '{job.kind}'")
