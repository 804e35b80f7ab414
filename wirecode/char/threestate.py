import itertools
from dataclasses import dataclass, field
from pathlib import Path

from .. import logic
from . import measure, sim
from .corners import header
from .errors import CharFailure
from .pipe import Session, pwl

R_PULL = 100e3          # ohm, to the other rail once the output is released
G_HOLD = 2e-3           # siemens, holding a released output at the other rail before it is enabled
RELEASED = 10.0         # % of the swing the output must move for the disable delay
SETTLE = 3.0            # ns


class ThreeStateError(CharFailure):
    pass


@dataclass
class ThreeStateJob:
    """Enable, disable or off-capacitance runs of one three-state output at one corner."""
    cell: object
    corner: object
    output: str
    kind: str                     # enable, disable, capacitance
    folder: Path
    netlist: Path
    complements: dict = field(default_factory=dict)   # pin driven as the inverse of another
    slews: tuple = sim.SLEWS
    loads: tuple = sim.LOADS
    others: tuple = ()            # more outputs that the same control releases, measured in the same runs

    @property
    def outputs(self):
        return [self.output, *self.others]


def _suffix(job, output):
    """Names of an output's own sources: none for the job's output, so a one-output deck stays as it was."""
    return "" if output == job.output else f"_{output.lower()}"


def control(cell, output, complements):
    """The pin that releases the output, and the level at which it does."""
    expression = cell.functions.get(f"{output}.three_state")
    if expression is None:
        raise ThreeStateError(f"{cell.name}.{output} is not a three-state output")
    tree = logic.parse(expression)
    pins = sorted(logic.names(tree) - set(complements))
    if len(pins) != 1:
        raise ThreeStateError(f"{cell.name}.{output}: three_state '{expression}' must name one pin "
                              f"(and its complement), not {pins}")
    pin = pins[0]
    levels = {}
    for level in (0, 1):
        values = {pin: level} | {other: 1 - level for other, source in complements.items() if source == pin}
        levels[level] = logic.evaluate(tree, values)
    if levels[0] == levels[1]:
        raise ThreeStateError(f"{cell.name}.{output}: {pin} does not release the output")
    off = 1 if levels[1] else 0
    return pin, off


def data_states(cell, output, enable, complements):
    """A state of the data inputs for each level the enabled output can take."""
    tree = logic.parse(cell.functions[output])
    data = [p for p in cell.inputs if p != enable and p not in complements]
    found = {}
    for levels in itertools.product((0, 1), repeat=len(data)):
        state = dict(zip(data, levels))
        value = logic.evaluate(tree, state)
        found.setdefault(value, state)
    if set(found) != {0, 1}:
        raise ThreeStateError(f"{cell.name}.{output}: no data state drives both levels")
    return found


def deck(job):
    cell, corner = job.cell, job.corner
    lines = [f"* wirecode char {cell.name} {job.output} {job.kind} at {corner.name}", header(corner).rstrip(),
             f".include {job.netlist}", sim._instance(cell), f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    for pin in cell.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1n 0)")
    for output in job.outputs:
        out, own = output.lower(), _suffix(job, output)
        if job.kind == "capacitance":
            lines.append(f"vforce {out} 0 pwl(0 0 1n 0)")
        else:
            lines.append(f"cload{own} {out} 0 1f")
        if job.kind == "disable":
            lines += [f"rpull{own} {out} pull{own} {R_PULL:g}", f"vpull{own} pull{own} 0 pwl(0 0 1n 0)"]
        if job.kind == "enable":
            lines += [f"bhold{own} {out} 0 i=v(hold{own})*{G_HOLD / corner.vdd:g}*(v({out})-v(holdlevel{own}))",
                      f"vhold{own} hold{own} 0 pwl(0 0 1n 0)", f"vholdlevel{own} holdlevel{own} 0 pwl(0 0 1n 0)"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


class Bench:
    def __init__(self, job):
        self.job = job
        self.vdd = job.corner.vdd
        self.enable, self.off = control(job.cell, job.output, job.complements)
        self.states = data_states(job.cell, job.output, self.enable, job.complements)
        self.session = Session(job.folder, deck(job))
        self.count = 0

    def run(self, waves, stop, step, load=None, vectors=None):
        """waves: pin -> [(ns, level)], complements follow their pin."""
        self.count += 1
        alters = []
        for pin in self.job.cell.inputs:
            if pin in self.job.complements:
                source = waves[self.job.complements[pin]]
                points = [(t, 1 - level) for t, level in source]
            else:
                points = waves.get(pin, [(0, 0)])
            if len(points) == 1:
                points = points + [(stop + 1, points[0][1])]
            alters.append(f"alter @v{pin.lower()}[pwl] = {pwl([(t, level * self.vdd) for t, level in points])}")
        for output in self.job.outputs:
            own = _suffix(self.job, output)
            for name in ("pull", "force", "hold", "holdlevel"):
                if name + own in waves:
                    points = [(t, level * self.vdd) for t, level in waves[name + own]]
                    alters.append(f"alter @v{name}{own}[pwl] = {pwl(points)}")
            if load is not None:
                alters.append(f"alter cload{own} = {load * 1e-12:.6e}")
        vectors = vectors or [f"v({self.enable.lower()})", f"v({self.job.output.lower()})"]
        return self.session.waves(f"run_{self.count}", stop, step, vectors, alters)

    def close(self):
        self.session.close()


def _edge(middle, slew, rising):
    full = sim.ramp(slew)
    return [(middle - full / 2, 0 if rising else 1), (middle + full / 2, 1 if rising else 0)]


def _hold(points, level):
    return points + [(1e3, level)]


def _levels(job, state):
    """Level of every output of the job in a state of the data inputs."""
    return {output: logic.evaluate(logic.parse(job.cell.functions[output]), state) for output in job.outputs}


def enable(job):
    """Enable pin to each output, the output starting at the other rail: both edges at every point.

    A gated stage can still drive its released output from the charge left on its virtual rails,
    so every output is held at its other rail just before the enabling edge, as signoff does."""
    bench = Bench(job)
    on = 1 - bench.off
    try:
        points = {output: {} for output in job.outputs}
        for (i, slew), (j, load) in itertools.product(enumerate(job.slews), enumerate(job.loads)):
            ramp, width = sim.ramp(slew), sim.settle(load)
            events = {output: {} for output in job.outputs}
            for target in (1, 0):
                old, new = bench.states[1 - target], bench.states[target]
                targets = _levels(job, new)
                release = 1.0
                change = 1.5
                start = 3.0 + ramp
                stop = start + width
                waves = {bench.enable: _hold([(0, on)] + _edge(release, 0.02, on == 0)
                                             + _edge(start, slew, on == 1), on)}
                for output in job.outputs:
                    own = _suffix(job, output)
                    waves["hold" + own] = [(0, 0), (2.0, 0), (2.01, 1), (start - ramp / 2 - 0.03, 1),
                                           (start - ramp / 2 - 0.02, 0), (stop + 1, 0)]
                    waves["holdlevel" + own] = [(0, 1 - targets[output]), (stop + 1, 1 - targets[output])]
                for pin in old:
                    if old[pin] == new[pin]:
                        waves[pin] = [(0, old[pin])]
                    else:
                        waves[pin] = _hold([(0, old[pin])] + _edge(change, 0.02, new[pin] == 1), new[pin])
                controls = [bench.enable] + [c for c, s in job.complements.items() if s == bench.enable]
                vectors = [f"v({bench.enable.lower()})"] + [f"v({output.lower()})" for output in job.outputs] + \
                    [f"i(v{pin.lower()})" for pin in controls]
                wave = bench.run(waves, stop, max(min(ramp / 20, 0.004), 0.0005), load, vectors)
                control_wave = wave[f"v({bench.enable.lower()})"]

                # charge into the control pins over the release edge and over the enabling edge
                charges = {}
                for pin in controls:
                    current = wave[f"i(v{pin.lower()})"]
                    charges[pin] = [abs(measure.integral(wave["time"] * 1e-9, current, a * 1e-9, b * 1e-9))
                                    for a, b in ((0.5, change), (start - ramp, stop))]
                for output in job.outputs:
                    out = wave[f"v({output.lower()})"]
                    edge = "rise" if targets[output] else "fall"
                    try:
                        delay = measure.event_delay(wave["time"], control_wave, out, bench.vdd,
                                                    "rise" if on else "fall", edge, start - ramp)
                        slope = measure.transition(wave["time"], out, bench.vdd, edge, after=start - ramp,
                                                   lower_pct=sim.LOWER, upper_pct=sim.UPPER)
                    except measure.MeasureError as error:
                        raise ThreeStateError(f"{job.folder} point {i} {j} {output}: {error}") from None
                    events[output][edge] = {"delay": delay, "transition": slope, "charges": charges,
                                            "release_rising": on == 0}
            for output in job.outputs:
                points[output][(i, j)] = events[output]
        return points
    finally:
        bench.close()


def disable(job):
    """Enable pin to each released output moving RELEASED % of the swing toward the other rail,
    pulled there by R_PULL once the control edge is half done."""
    bench = Bench(job)
    on = 1 - bench.off
    try:
        points = {output: {} for output in job.outputs}
        for (i, slew), (j, load) in itertools.product(enumerate(job.slews), enumerate(job.loads)):
            ramp = sim.ramp(slew)
            width = SETTLE + 3 * R_PULL * load * 1e-12 * 1e9
            events = {output: {} for output in job.outputs}
            for level in (1, 0):
                start = 1.5 + ramp
                stop = start + width
                levels = _levels(job, bench.states[level])
                waves = {bench.enable: _hold([(0, on)] + _edge(start, slew, on == 0), bench.off)}
                for pin, value in bench.states[level].items():
                    waves[pin] = [(0, value)]
                for output, driven in levels.items():
                    waves["pull" + _suffix(job, output)] = [(0, driven), (start, driven), (start + 1e-3, 1 - driven),
                                                            (stop + 1, 1 - driven)]
                vectors = [f"v({bench.enable.lower()})"] + [f"v({output.lower()})" for output in job.outputs]
                wave = bench.run(waves, stop, max(min(ramp / 20, 0.004), 0.0005), load, vectors)
                control_wave = wave[f"v({bench.enable.lower()})"]
                for output, driven in levels.items():
                    threshold = bench.vdd * (1 - RELEASED / 100) if driven else bench.vdd * RELEASED / 100
                    # leaving 1 is the 1-to-Z arc, which Liberty keeps in cell_fall
                    edge = "fall" if driven else "rise"
                    try:
                        delay = measure.event_delay(wave["time"], control_wave, wave[f"v({output.lower()})"], bench.vdd,
                                                    "fall" if on else "rise", edge, start - ramp,
                                                    target_pct=100 * threshold / bench.vdd)
                    except measure.MeasureError as error:
                        raise ThreeStateError(f"{job.folder} point {i} {j} {output}: {error}") from None
                    events[output][edge] = {"delay": delay}
            for output in job.outputs:
                points[output][(i, j)] = events[output]
        return points
    finally:
        bench.close()


def off_capacitance(job, slew=0.05):
    """Capacitance of the released output: charge from a source that ramps the pin, over the swing."""
    bench = Bench(job)
    try:
        waves = {bench.enable: [(0, bench.off)], "force": [(0, 0)] + _edge(1.0, slew, True) + [(20, 1)]}
        for pin, value in bench.states[0].items():
            waves[pin] = [(0, value)]
        stop = 1.0 + sim.ramp(slew) + SETTLE
        wave = bench.run(waves, stop, 0.002, vectors=["i(vforce)", f"v({job.output.lower()})"])
        charge = measure.integral(wave["time"] * 1e-9, wave["i(vforce)"], 0.5e-9, stop * 1e-9)
        return abs(charge) / bench.vdd * 1e12
    finally:
        bench.close()


def run(job):
    if job.kind == "enable":
        return enable(job)
    if job.kind == "disable":
        return disable(job)
    if job.kind == "capacitance":
        return off_capacitance(job)
    raise ThreeStateError(f"no three-state run '{job.kind}'")
