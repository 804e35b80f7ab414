import dataclasses
import itertools
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import measure
from .errors import CharFailure
from .corners import OPERATING_POINT, SPICEINIT, header

# TABLE AXES
SLEWS = (0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0)          # ns, 20% to 80%
LOADS = (0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05)  # pF
LOWER, UPPER = 20.0, 80.0                                # slew thresholds, % of vdd
MIDDLE = 50.0                                            # input and output thresholds
CAPACITANCE_POINT = (2, 2)                               # slew and load index of the pin capacitance run
LEAKAGE_NOISE = 1e-5                                     # nW; the sleeping wc_gsw_1's operating points
                                                         # differ by up to 9 fW between ngspice's solvers


class SimulationError(CharFailure):
    pass


class Unsettled(SimulationError):
    pass


@dataclass
class Arc:
    """One input pin switching one output in one side state, at one corner."""
    cell: object
    corner: object
    pin: str
    output: str
    state: dict
    sense: str                 # positive or negative
    folder: Path
    netlist: Path
    slews: tuple = SLEWS
    loads: tuple = LOADS
    followers: tuple = ()      # inputs that switch with the pin as its complement (legal = "Z ^ ZN")
    others: dict = field(default_factory=dict)   # more outputs, and their senses, that the same run switches
    stretches: dict = field(default_factory=dict)   # (slew index, load index): times settle(load) held

    @property
    def outputs(self):
        return [self.output, *self.others]


@dataclass
class Charge:
    """An input that no arc switches (a switch cell's Z), pulsed with its followers for its capacitance."""
    cell: object
    corner: object
    pin: str
    state: dict
    folder: Path
    netlist: Path
    followers: tuple = ()


@dataclass
class Leakage:
    cell: object
    corner: object
    folder: Path
    netlist: Path
    states: list = field(default_factory=list)


def ramp(slew):
    """Full swing time of a straight ramp with the given 20% to 80% time."""
    return slew / ((UPPER - LOWER) / 100.0)


def settle(load, stretch=1.0):
    return stretch * (3.0 + 200.0 * load)   # ns, ample for a drive-1 output into the largest load


SETTLE_TRIES = (1.0, 3.0, 9.0)              # stretches tried on a point whose output has not settled


def _instance(cell):
    return "xdut " + " ".join(p.lower() for p in cell.port_order) + f" {cell.name}"


def _sources(cell, corner, fixed):
    lines = [f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    for name, level in fixed.items():
        lines.append(f"v{name.lower()} {name.lower()} 0 {corner.vdd * level:g}")
    return lines


def _open(folder):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)


def _points(arc):
    return list(itertools.product(range(len(arc.slews)), range(len(arc.loads))))


def _width(arc, i, j):
    return settle(arc.loads[j], arc.stretches.get((i, j), 1.0))


def arc_deck(arc, points=None):
    vdd = arc.corner.vdd
    pin, output = arc.pin.lower(), arc.output.lower()
    lines = [f"* wirecode char {arc.cell.name} {arc.pin} to {arc.output} at {arc.corner.name}",
             header(arc.corner).rstrip(), f".include {arc.netlist}", _instance(arc.cell)]
    lines += _sources(arc.cell, arc.corner, arc.state)
    lines.append(f"v{pin} {pin} 0 pulse(0 {vdd:g} 1n 10p 10p 5n 100n)")
    lines += [f"v{name.lower()} {name.lower()} 0 pulse({vdd:g} 0 1n 10p 10p 5n 100n)" for name in arc.followers]
    # every output carries the same load, as in signoff's runs
    loads = {name.lower(): "cload" if name == arc.output else f"cload_{name.lower()}" for name in arc.outputs}
    lines += [f"{load} {name} 0 1f" for name, load in loads.items()]
    probes = " ".join([f"v({pin})"] + [f"v({name})" for name in loads] + ["i(vvdd)", f"i(v{pin})"])
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8", f"save {probes}"]
    for i, j in points or _points(arc):
        slew, load = arc.slews[i], arc.loads[j]
        edge = ramp(slew)
        width = _width(arc, i, j)
        stop = 1.0 + 2 * (edge + width)
        step = max(min(edge / 20.0, 0.004), 0.0005)
        lines += [f"alter {name} = {load * 1e-12:.6e}" for name in loads.values()]
        lines += [f"alter @v{pin}[pulse] = [ 0 {vdd:g} 1e-9 {edge * 1e-9:.6e} {edge * 1e-9:.6e} "
                  f"{width * 1e-9:.6e} {2 * stop * 1e-9:.6e} ]"]
        lines += [f"alter @v{name.lower()}[pulse] = [ {vdd:g} 0 1e-9 {edge * 1e-9:.6e} {edge * 1e-9:.6e} "
                  f"{width * 1e-9:.6e} {2 * stop * 1e-9:.6e} ]" for name in arc.followers]
        lines += [f"tran {step * 1e-9 / 10:.4e} {(stop + 0.1) * 1e-9:.6e} 0 {step * 1e-9:.4e}",
                  f"wrdata point_{i}_{j}.txt {probes}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def charge_deck(job):
    vdd = job.corner.vdd
    edge = ramp(SLEWS[CAPACITANCE_POINT[0]])
    moving = [job.pin, *job.followers]
    lines = [f"* wirecode char {job.cell.name} {job.pin} capacitance at {job.corner.name}",
             header(job.corner).rstrip(), f".include {job.netlist}", _instance(job.cell)]
    lines += _sources(job.cell, job.corner, job.state)
    for name in moving:
        low, high = (0, vdd) if name == job.pin else (vdd, 0)
        lines.append(f"v{name.lower()} {name.lower()} 0 pulse({low:g} {high:g} 1n {edge:.6g}n {edge:.6g}n "
                     f"{SETTLE_CHARGE:g}n 100n)")
    lines += [f"cload_{name.lower()} {name.lower()} 0 {LOADS[CAPACITANCE_POINT[1]]:g}p" for name in job.cell.outputs]
    probes = " ".join(f"i(v{name.lower()})" for name in moving)
    stop = 1 + 2 * (edge + SETTLE_CHARGE)
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8", f"save {probes}",
              f"tran {edge / 200:.4e}n {stop:.6g}n 0 0.004n", f"wrdata charge.txt {probes}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


SETTLE_CHARGE = 3.0       # ns held after each edge of a capacitance pulse


def run_charge(job):
    """{pin: {edge of that pin: charge in C}} for the pin and each follower."""
    _open(job.folder)
    _ngspice(job.folder, charge_deck(job))
    moving = [job.pin, *job.followers]
    wave = measure.read_wrdata(job.folder / "charge.txt", [f"i(v{name.lower()})" for name in moving])
    edge = ramp(SLEWS[CAPACITANCE_POINT[0]])
    windows = ((1.0, 1.0 + edge + SETTLE_CHARGE), (1.0 + edge + SETTLE_CHARGE, 1 + 2 * (edge + SETTLE_CHARGE)))
    out = {}
    for name in moving:
        rising_first = name == job.pin
        for index, (start, stop) in enumerate(windows):
            charge = measure.integral(wave["time"], wave[f"i(v{name.lower()})"], start * 1e-9, stop * 1e-9)
            rising = rising_first == (index == 0)
            out.setdefault(name, {})["rise" if rising else "fall"] = abs(charge)
    return out


def leakage_deck(job):
    cell, corner = job.cell, job.corner
    inputs = cell.inputs
    lines = [f"* wirecode char {cell.name} leakage at {corner.name}", header(corner).rstrip(),
             f".include {job.netlist}", _instance(cell)]
    lines += _sources(cell, corner, {name: 0 for name in inputs})
    lines += ["", ".control", *OPERATING_POINT]
    for index, state in enumerate(job.states):
        for name, level in state.items():
            lines.append(f"alter v{name.lower()} = {corner.vdd * level:g}")
        lines += ["op", "let leak = -i(vvdd) * " + f"{corner.vdd:g}", f'echo "leakage {index} $&leak"']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _ngspice(folder, deck):
    (folder / "deck.sp").write_text(deck)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), stdin=subprocess.DEVNULL)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE) and "error(s)" not in line.lower()]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{folder}: ngspice failed: {' | '.join(errors[:3]) or result.returncode}")
    return result.stdout


def run_arc(arc):
    """Delay, transition and energy of both edges at every table point, for each output of the run.
    A weak output (COR of wc_genc_1 at ss) can take longer than settle() into the large loads, so a
    point whose output has not settled is run again with its edges held longer."""
    _open(arc.folder)
    points, found = _points(arc), {name: {} for name in arc.outputs}
    for stretch in SETTLE_TRIES:
        arc = dataclasses.replace(arc, stretches=arc.stretches | {point: stretch for point in points})
        _ngspice(arc.folder, arc_deck(arc, points))
        unsettled = []
        for point in points:
            try:
                for name in arc.outputs:
                    found[name][point] = measure_point(arc, name, *point)
            except Unsettled:
                if stretch == SETTLE_TRIES[-1]:
                    raise
                unsettled.append(point)
        if not unsettled:
            return found
        points = unsettled


def measure_arc(arc, output=None):
    """One output's points."""
    return {(i, j): measure_point(arc, output or arc.output, i, j) for i, j in _points(arc)}


def measure_point(arc, output, i, j):
    """Both events of one output at one table point. Its energy is the supply's less the C V^2 of every
    other output that rises in the same event, so that liberty.internal_energy takes out its own load
    only."""
    senses = {arc.output: arc.sense} | arc.others
    vdd = arc.corner.vdd
    pin = arc.pin.lower()
    names = [f"v({pin})", f"v({output.lower()})", "i(vvdd)", f"i(v{pin})"]
    load = arc.loads[j]
    wave = measure.read_wrdata(arc.folder / f"point_{i}_{j}.txt", names)
    time = wave["time"] * 1e9
    edge, width = ramp(arc.slews[i]), _width(arc, i, j)
    rise_start, fall_start = 1.0, 1.0 + edge + width
    stop = 1.0 + 2 * (edge + width)
    events = {}
    for in_edge, start, end in (("rise", rise_start, fall_start), ("fall", fall_start, stop)):
        edges = {name: in_edge if sense == "positive" else ("fall" if in_edge == "rise" else "rise")
                 for name, sense in senses.items()}
        out_edge = edges[output]
        settled = wave[f"v({output.lower()})"][(time > end - 0.05) & (time <= end)]
        target = vdd if out_edge == "rise" else 0.0
        if settled.size == 0 or abs(settled[-1] - target) > 0.01 * vdd:
            raise Unsettled(f"{arc.folder}/point_{i}_{j}.txt: output has not settled by {end:.2f} ns")
        try:
            delay = measure.event_delay(time, wave[f"v({pin})"], wave[f"v({output.lower()})"], vdd, in_edge,
                                        out_edge, start - 0.5, MIDDLE, MIDDLE)
            slope = measure.transition(time, wave[f"v({output.lower()})"], vdd, out_edge, after=start - 0.5,
                                       lower_pct=LOWER, upper_pct=UPPER)
        except measure.MeasureError as error:
            raise SimulationError(f"{arc.folder}/point_{i}_{j}.txt: {error}") from None
        energy = measure.supply_energy(time * 1e-9, wave["i(vvdd)"], vdd, start * 1e-9, end * 1e-9)
        energy -= sum(load * 1e-12 * vdd * vdd for name, edge in edges.items() if name != output and edge == "rise")
        charge = measure.integral(time * 1e-9, wave[f"i(v{pin})"], start * 1e-9, end * 1e-9)
        events[out_edge] = {"delay": delay, "transition": slope, "energy": energy * 1e12,
                            "window": (end - start), "input_charge": abs(charge), "input_edge": in_edge}
    return events


def run_leakage(job):
    if not job.states:
        return []
    _open(job.folder)
    return parse_leakage(_ngspice(job.folder, leakage_deck(job)), len(job.states), job.folder)


def parse_leakage(output, count, source):
    """Leakage in nW of each state from the 'leakage N value' lines that the deck echoes."""
    values = {}
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != "leakage":
            continue
        match = re.fullmatch(r"leakage (\d+) (\S+)", line.strip())
        try:
            values[int(match.group(1))] = float(match.group(2)) * 1e9
        except (AttributeError, ValueError):
            raise SimulationError(f"{source}: garbled leakage line '{line.strip()}'") from None
    missing = [index for index in range(count) if index not in values]
    if missing:
        raise SimulationError(f"{source}: no leakage printed for state(s) {missing}")
    negative = {index: value for index, value in values.items() if value < -LEAKAGE_NOISE}
    if negative:
        raise SimulationError(f"{source}: leakage below zero by more than solver noise in state(s) {negative} nW")
    return [values[index] for index in range(count)]
