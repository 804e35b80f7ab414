import itertools
from dataclasses import dataclass
from pathlib import Path

from . import measure, sim
from .corners import OPERATING_POINT, header
from .errors import CharFailure
from .machine import Machine
from .pipe import Session, pwl

# CONSTRAINT AXES
ENABLE_SLEWS = (0.02, 0.1, 0.5)     # ns, related pin (the enable)
DATA_SLEWS = (0.02, 0.1, 0.5)       # ns, constrained pin
STEPS = 8                           # bisection steps from the bracket
WIDENINGS = 4                       # bracket widenings before the search gives up
CONSTRAINT_LOAD = sim.LOADS[0]      # pF on every output: the lightest load lets a held output move most
SETTLE = 3.0                        # ns after the last edge of a search run
HELD_MOVE = 0.5                     # largest move of an output that must stand, as a share of the swing
PUSH_OUT = 0.1                      # share by which a late data edge may delay the outputs after the enable opens
QUICK = 0.02                        # ns, slew of the edges that walk a run to its start
SCAN = ((0, 0), (len(sim.SLEWS) - 1, len(sim.LOADS) - 1))   # table points at which every run is tried
SCAN_TOLERANCE = (0.01, 0.0005)     # share and ns: a run this close to the slowest stands for it


class SearchError(CharFailure):
    pass


@dataclass
class LatchJob:
    cell: object
    corner: object
    kind: str                       # scan, arc, inputs, leakage, setup, hold, open_setup, pulse
    folder: Path
    netlist: Path
    pin: str = None                 # the constrained pin of a constraint job
    runs: tuple = ()                # (first event, second event) of each arc run


def axes(cell):
    """Enable and data slews of the constraint tables. A cell may ask for their two ends only, to keep the
    searches of a wide bus affordable."""
    if (cell.latch or {}).get("constraint_points") == 2:
        return ENABLE_SLEWS[::2], DATA_SLEWS[::2]
    return ENABLE_SLEWS, DATA_SLEWS


def scans(cell, corner, base, netlist):
    """Every run at the two ends of the table, to find the slow side states."""
    return [LatchJob(cell, corner, "scan", base / f"scan_{index}", netlist, runs=(run,))
            for index, run in enumerate(Machine(cell).pulses())]


def chosen(scanned):
    """The fewest runs that give, at every scan point, each output edge's slowest delay and transition
    from its pin within SCAN_TOLERANCE; picked greedily, the run that covers most first, ties to the
    earlier. scanned: [(job, {point: events})]."""
    entries = {}
    for index, (job, points) in enumerate(scanned):
        pin = job.runs[0][0].pin
        for point, events in points.items():
            for event in events:
                for output, record in event["outputs"].items():
                    for quantity in ("delay", "transition"):
                        key = (pin, output, record["out_edge"], point, quantity)
                        entries.setdefault(key, []).append((record[quantity], index))
    covers = {}
    for key, found in entries.items():
        top = max(value for value, _ in found)
        for value, index in found:
            if value >= top - SCAN_TOLERANCE[0] * abs(top) - SCAN_TOLERANCE[1]:
                covers.setdefault(index, set()).add(key)
    keep, open_keys = [], set(entries)
    while open_keys:
        index = max(sorted(covers), key=lambda index: len(covers[index] & open_keys))
        keep.append(index)
        open_keys -= covers[index]
    return [job.runs[0] for index, (job, _) in enumerate(scanned) if index in keep]


def jobs(cell, corner, base, netlist, runs):
    """Whole-table runs for the chosen side states (every run where none are chosen), and the rest of a
    latch cell's work."""
    machine = Machine(cell)
    runs = machine.pulses() if runs is None else runs
    found = [LatchJob(cell, corner, "arc", base / f"arc_{index}", netlist, runs=(run,))
             for index, run in enumerate(runs)]
    found += [LatchJob(cell, corner, kind, base / kind, netlist) for kind in ("inputs", "leakage", "pulse")]
    kinds = ("setup", "hold") + (("open_setup",) if cell.latch.get("open_setup") else ())
    found += [LatchJob(cell, corner, kind, base / f"{kind}_{pin}", netlist, pin=pin)
              for kind in kinds for pin in machine.data_pins]
    return found


# BENCH
def node(pin):
    """Deck net of a pin; a bare pin name can be an ngspice operator (GE, NE, EQ)."""
    return f"n{pin.lower()}" if pin not in ("VDD", "VSS") else pin.lower()


def deck(job):
    cell, corner = job.cell, job.corner
    lines = [f"* wirecode char {cell.name} {job.kind} at {corner.name}", header(corner).rstrip(),
             f".include {job.netlist}", "xdut " + " ".join(node(pin) for pin in cell.port_order) + f" {cell.name}",
             f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    lines += [f"v{pin.lower()} {node(pin)} 0 pwl(0 0 1n 0)" for pin in cell.inputs]
    lines += [f"cload_{output.lower()} {node(output)} 0 1f" for output in cell.outputs]
    if job.runs:
        lines.append(nodesets(Machine(cell), job.runs[0][0].before, corner.vdd))
    return "\n".join(lines + [".end"]) + "\n"


def nodesets(machine, state, vdd):
    """A .nodeset that puts the operating point on the state's side: the outputs, and the storage net
    inside the cell."""
    cell = machine.cell
    hints = [f"v({node(output)})={vdd * level:g}" for output, level in machine.outputs(state).items()]
    storage = cell.latch.get("storage", "")
    net, inverted = storage.lstrip("!").lower(), storage.startswith("!")
    if net and net not in {pin.lower() for pin in cell.port_order}:
        hints.append(f"v(xdut.{net})={vdd * (1 - state.stored if inverted else state.stored):g}")
    return ".nodeset " + " ".join(hints)


class Bench:
    """A latch cell in a pipe session, every input driven by a piecewise-linear source."""

    def __init__(self, job):
        self.job = job
        self.cell = job.cell
        self.machine = Machine(job.cell)
        self.vdd = job.corner.vdd
        self.session = Session(job.folder, deck(job))
        self.count = 0
        self.vectors = ([f"v({node(pin)})" for pin in self.cell.inputs]
                        + [f"v({node(output)})" for output in self.cell.outputs]
                        + ["i(vvdd)"] + [f"i(v{pin.lower()})" for pin in self.cell.inputs])

    def run(self, levels, stop, load=CONSTRAINT_LOAD, step=0.01):
        """levels: {pin: [(ns, share of the swing)]}. Returns the waves with time in ns."""
        self.count += 1
        alters = [f"alter @v{pin.lower()}[pwl] = {pwl([(t, level * self.vdd) for t, level in points])}"
                  for pin, points in levels.items()]
        alters += [f"alter cload_{output.lower()} = {load * 1e-12:.6e}" for output in self.cell.outputs]
        return self.session.waves(f"run_{self.count}", stop, step, self.vectors, alters)

    def close(self):
        self.session.close()


def prepare(machine, start, hold):
    """Piecewise-linear levels that walk the cell to `start`, one vector every `hold` ns, and the time at
    which the walk is done."""
    route = machine.path(start)
    levels = {pin: [(0, level)] for pin, level in zip(machine.inputs, route[0])}
    time = 0.0
    for previous, vector in zip(route, route[1:]):
        time += hold
        for pin, old, new in zip(machine.inputs, previous, vector):
            if old != new:
                levels[pin] += [(time, old), (time + sim.ramp(QUICK), new)]
    return levels, time + hold


def flip(levels, machine, pin, middle, slew, rising):
    """The pin, and any complement of it, switches with its 50% crossing at `middle`."""
    full = sim.ramp(slew)
    moving = [pin] + [other for other, source in machine.complements.items() if source == pin]
    for name in moving:
        up = rising if name == pin else not rising
        levels[name] += [(middle - full / 2, 0 if up else 1), (middle + full / 2, 1 if up else 0)]


def finish(levels, stop):
    for points in levels.values():
        points.append((stop + 50, points[-1][1]))
    return levels


def _level(wave, output, vdd):
    return wave[f"v({node(output)})"] / vdd


def prep_hold(load):
    return 0.5 + 60.0 * load          # ns a walking vector is held


# ARCS
def settle(load):
    return 2.5 + 100.0 * load         # ns after an event, ample for five stages and the heaviest load at ss


START = 1.0                           # ns of an arc run before its first event, after the operating point


def arc_run(job, grid=None):
    """Both events of one run at every table point (or those of grid): delay, transition and energy of
    each output that switches, and the charge that the pin draws."""
    (first, second), = job.runs
    bench = Bench(job)
    machine, vdd = bench.machine, bench.vdd
    pin = first.pin
    grid = grid or list(itertools.product(range(len(sim.SLEWS)), range(len(sim.LOADS))))
    try:
        points = {}
        for i, j in grid:
            slew, load = sim.SLEWS[i], sim.LOADS[j]
            ramp, width = sim.ramp(slew), settle(load)
            # the deck's nodeset puts the operating point in the start state, so the run needs no walk
            levels = {name: [(0, level)] for name, level in first.before.vector(machine.inputs).items()}
            starts = [START, START + ramp + width]
            stop = starts[1] + ramp + width
            for event, start in zip((first, second), starts):
                flip(levels, machine, pin, start + ramp / 2, slew, event.edge == "rise")
            wave = bench.run(finish(levels, stop), stop, load=load, step=max(min(ramp / 20, 0.004), 0.0005))
            time = wave["time"]
            _check_levels(wave, machine, first.before, START - 0.05, vdd, f"{job.folder} point {i} {j} at the start")
            found = []
            for index, (event, start) in enumerate(zip((first, second), starts)):
                end = starts[1] if index == 0 else stop
                energy = measure.supply_energy(time * 1e-9, wave["i(vvdd)"], vdd, start * 1e-9, end * 1e-9)
                charge = measure.integral(time * 1e-9, wave[f"i(v{pin.lower()})"], start * 1e-9, end * 1e-9)
                outputs = {}
                for output, out_edge in event.changes.items():
                    try:
                        delay = measure.event_delay(time, wave[f"v({node(pin)})"], wave[f"v({node(output)})"], vdd,
                                                    event.edge, out_edge, start - 0.05, sim.MIDDLE, sim.MIDDLE)
                        slope = measure.transition(time, wave[f"v({node(output)})"], vdd, out_edge, after=start - 0.05,
                                                   lower_pct=sim.LOWER, upper_pct=sim.UPPER)
                    except measure.MeasureError as error:
                        raise SearchError(f"{job.folder} point {i} {j}: {error}") from None
                    # each output's energy leaves out the load of every other output that rises with it
                    others = sum(load * 1e-12 * vdd * vdd for other, edge in event.changes.items()
                                 if other != output and edge == "rise")
                    outputs[output] = {"delay": delay, "transition": slope, "energy": (energy - others) * 1e12,
                                       "out_edge": out_edge,
                                       "window": end - start, "input_charge": abs(charge), "input_edge": event.edge}
                _check_levels(wave, machine, event.after, end, vdd, f"{job.folder} point {i} {j}")
                found.append({"input_edge": event.edge, "input_charge": abs(charge), "outputs": outputs})
            points[(i, j)] = found
        return points
    finally:
        bench.close()


def _check_levels(wave, machine, state, at, vdd, where):
    expected = machine.outputs(state)
    settled = wave["time"] <= at
    for output, level in expected.items():
        value = _level(wave, output, vdd)[settled][-1]
        if abs(value - level) > 0.1:
            raise SearchError(f"{where}: {output} is at {value:.2f} of the swing by {at:.2f} ns, expected {level}")


# INPUT ENERGY
def input_energy(job, slews=sim.SLEWS):
    """Energy of each edge of every input that can switch with no output moving, per input slew."""
    bench = Bench(job)
    machine, vdd = bench.machine, bench.vdd
    try:
        out = {}
        for pin in machine.movers():
            state = machine.quiet(pin)
            if state is None:
                continue
            rising = state.vector(machine.inputs)[pin] == 0
            rows = {}
            for i, slew in enumerate(slews):
                ramp = sim.ramp(slew)
                levels, ready = prepare(machine, state, prep_hold(CONSTRAINT_LOAD))
                starts = [ready + 1.0, ready + 1.0 + ramp + SETTLE]
                stop = starts[1] + ramp + SETTLE
                flip(levels, machine, pin, starts[0] + ramp / 2, slew, rising)
                flip(levels, machine, pin, starts[1] + ramp / 2, slew, not rising)
                wave = bench.run(finish(levels, stop), stop, step=max(min(ramp / 20, 0.004), 0.0005))
                _check_levels(wave, machine, state, stop, vdd, f"{job.folder} {pin}")
                time = wave["time"]
                for index, start in enumerate(starts):
                    end = starts[1] if index == 0 else stop
                    edge = "rise" if rising == (index == 0) else "fall"
                    energy = measure.supply_energy(time * 1e-9, wave["i(vvdd)"], vdd, start * 1e-9, end * 1e-9)
                    charge = measure.integral(time * 1e-9, wave[f"i(v{pin.lower()})"], start * 1e-9, end * 1e-9)
                    rows.setdefault(edge, {})[i] = {"energy": energy * 1e12, "window": end - start, "charge": abs(charge)}
            side = {name: level for name, level in state.vector(machine.inputs).items() if name != pin}
            out[pin] = {"when": side, "edges": rows}
        return out
    finally:
        bench.close()


# LEAKAGE
def _nets(path, name):
    """Every net inside the subcircuit that a device or capacitor touches, the rails left out."""
    text = Path(path).read_text(errors="replace").replace("\n+", " ")
    body = text.split(f".subckt {name} ", 1)[-1].split(".ends", 1)[0]
    found = []
    for line in body.splitlines()[1:]:
        words = line.split()
        if not words or words[0][0].lower() not in "xmc":
            continue
        terminals = words[1:5] if words[0][0].lower() in "xm" else words[1:3]
        found += [net for net in terminals if net not in ("VDD", "VSS", "0")]
    if not found:
        raise SearchError(f"{path}: no devices in subcircuit {name}")
    return list(dict.fromkeys(found))


def _copies(job, states, walk):
    """One copy of the cell per state, each on its own supply. With walk, every copy is driven through
    the vectors that bring it to its state; otherwise its inputs sit at the state's levels."""
    cell, vdd = job.cell, job.corner.vdd
    machine = Machine(cell)
    lines, stop = [], 0.0
    for index, state in enumerate(states):
        nets = {pin: f"{pin.lower()}{index}" for pin in cell.port_order} | {"VSS": "vss"}
        lines.append(f"x{index} " + " ".join(nets[p] for p in cell.port_order) + f" {cell.name}")
        lines.append(f"vvdd{index} {nets['VDD']} 0 {vdd:g}")
        if walk:
            levels, ready = prepare(machine, state, prep_hold(CONSTRAINT_LOAD))
            stop = max(stop, ready)
            lines += [f"v{pin.lower()}{index} {nets[pin]} 0 pwl(" +
                      " ".join(f"{t:.6g}n {level * vdd:g}" for t, level in points) + ")"
                      for pin, points in levels.items()]
        else:
            lines += [f"v{pin.lower()}{index} {nets[pin]} 0 {vdd * state.vector(machine.inputs)[pin]:g}"
                      for pin in machine.inputs]
    return lines, stop


def _probes(job, states):
    """Every net of every copy: its ports and the nets inside."""
    cell = job.cell
    ports = {pin.lower() for pin in cell.port_order}
    inner = [net for net in _nets(job.netlist, cell.name) if net.lower() not in ports]
    found = []
    for index in range(len(states)):
        found += [f"v({pin.lower()}{index})" for pin in cell.port_order if pin not in ("VDD", "VSS")]
        found += [f"v(x{index}.{net.lower()})" for net in inner]
    return found


def leakage(job):
    """Supply power in nW of every settled state. A transient walks a copy of the cell into each
    state, and the operating point starts every net where the transient left it, because an
    operating point has no history and a nodeset on the storage net alone can be lost to gmin
    stepping."""
    cell, corner = job.cell, job.corner
    machine, vdd = Machine(cell), corner.vdd
    states = machine.states()
    probes = _probes(job, states)
    title = [f"* wirecode char {cell.name} leakage at {corner.name}", header(corner).rstrip(),
             f".include {job.netlist}", "vvss vss 0 0"]
    sim._open(job.folder)
    lines, stop = _copies(job, states, walk=True)
    sim._ngspice(job.folder, "\n".join(title + lines + [
        "", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
        f"save {' '.join(probes)}", f"tran 0.01n {stop + 2:.6g}n 0 0.01n",
        f"wrdata walk.txt {' '.join(probes)}", "quit", ".endc", ".end"]) + "\n")
    try:
        last = measure.read_wrdata(job.folder / "walk.txt", probes)
    except measure.MeasureError as error:
        raise SearchError(str(error)) from None
    lines, _ = _copies(job, states, walk=False)
    hints = [f"{probe}={last[probe][-1]:.6g}" for probe in probes]
    lines += [".nodeset " + " ".join(hints[k:k + 8]) for k in range(0, len(hints), 8)]
    lines += ["", ".control", *OPERATING_POINT, "op"]
    for index in range(len(states)):
        lines += [f"let leak = -i(vvdd{index}) * {vdd:g}", f'echo "leakage {index} $&leak"']
        lines += [f'echo "level {index} {output} $&v({output.lower()}{index})"' for output in cell.outputs]
    output = sim._ngspice(job.folder, "\n".join(title + lines + ["quit", ".endc", ".end"]) + "\n")
    values = sim.parse_leakage(output, len(states), job.folder)
    for index, state in enumerate(states):
        for name, level in machine.outputs(state).items():
            line = [l for l in output.splitlines() if l.strip().startswith(f"level {index} {name} ")]
            if not line or abs(float(line[0].split()[3]) / vdd - level) > 0.1:
                raise SearchError(f"{job.folder}: state {state_name(machine, state)} did not hold {name} at {level}")
    return [(state_name(machine, state), value) for state, value in zip(states, values)]


def state_name(machine, state):
    """Liberty `when` of a settled state: its inputs, and its stored value through the first output that
    shows it where the inputs leave it open."""
    vector = state.vector(machine.inputs)
    words = [name if level else f"!{name}" for name, level in vector.items()]
    if machine.forced(vector) is None:
        output, level = next(iter(machine.outputs(state).items()))
        words.append(output if level else f"!{output}")
    return "&".join(words)


# SEARCHES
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


def two_events(bench, start, events, stop_after=SETTLE):
    """Walk to start, then make the events: (pin, 50% time after the first, slew, rising). Returns the
    waves and the time of the first event's crossing."""
    machine = bench.machine
    levels, ready = prepare(machine, start, prep_hold(CONSTRAINT_LOAD))
    earliest = min(time for _, time, _, _ in events)
    ramps = max(sim.ramp(slew) for _, _, slew, _ in events)
    origin = ready + 1.0 + ramps - earliest
    for pin, time, slew, rising in sorted(events, key=lambda event: event[1]):
        flip(levels, machine, pin, origin + time, slew, rising)
    stop = origin + max(time for _, time, _, _ in events) + ramps + stop_after
    return bench.run(finish(levels, stop), stop), origin


def outcome(bench, wave, start, expected, after):
    """Whether the outputs end at `expected`, and the largest move, after `after` ns, of an output that
    starts and ends at the same level."""
    machine, vdd = bench.machine, bench.vdd
    before = machine.outputs(start)
    ends, moved = True, 0.0
    window = wave["time"] >= after
    for output, level in expected.items():
        trace = _level(wave, output, vdd)
        ends &= abs(trace[-1] - level) < 0.1
        if before[output] == level:
            moved = max(moved, abs(trace[window] - level).max())
    return ends, moved


def reference_delay(bench):
    """Delay of the first output that an open latch's data moves, which sets the search brackets."""
    machine = bench.machine
    for first, _ in machine.pulses():
        if first.pin in machine.data_pins and first.changes and \
                first.before.vector(machine.inputs)[machine.enable_pin] == 1:
            output, edge = next(iter(first.changes.items()))
            wave, origin = two_events(bench, first.before, [(first.pin, 0.0, DATA_SLEWS[1], first.edge == "rise")])
            return measure.event_delay(wave["time"], wave[f"v({node(first.pin)})"], wave[f"v({node(output)})"],
                                       bench.vdd, first.edge, edge, origin - 0.5)
    raise SearchError(f"{bench.cell.name}: no data pin moves an output through the open latch")


def constraint_tables(job):
    """Setup or hold of one data pin against the enable's closing edge, worst over the states in which
    the order of the two edges decides what the latch keeps; open_setup is against the opening edge,
    by push-out of the outputs and the stillness of those that must stand."""
    bench = Bench(job)
    machine, pin, enable = bench.machine, job.pin, bench.machine.enable_pin
    enable_slews, data_slews = axes(job.cell)
    try:
        scale = max(reference_delay(bench), 0.02)
        tables = {}
        for data_rise, name in ((True, "rise_constraint"), (False, "fall_constraint")):
            edge = "rise" if data_rise else "fall"
            if job.kind == "open_setup":
                starts = [(state, None) for state in _opening_states(machine, pin, edge)]
            else:
                first = "pin" if job.kind == "setup" else "enable"
                starts = [(state, kept) for state, kept, _ in machine.races(pin, edge, "fall", first)]
            if not starts:
                continue
            rows = []
            for enable_slew in enable_slews:
                row = []
                for data_slew in data_slews:
                    worst = None
                    for state, kept in starts:
                        label = (f"{job.cell.name} {job.kind} of {pin} {edge} at {enable} slew {enable_slew} ns, "
                                 f"{pin} slew {data_slew} ns from {state_name(machine, state)}")
                        passes = _trial(bench, job.kind, state, kept, pin, data_rise, enable_slew, data_slew)
                        if job.kind == "hold":
                            value = search(passes, -2 * scale, scale, scale, label)
                        else:
                            value = search(passes, -scale, 2 * scale, scale, label)
                        worst = value if worst is None else max(worst, value)
                    row.append(worst)
                rows.append(row)
            tables[name] = rows
        if not tables:
            raise SearchError(f"{job.cell.name}: no state in which {pin} races {enable} for {job.kind}")
        return {"tables": tables, "runs": bench.count}
    finally:
        bench.close()


def _opening_states(machine, pin, edge):
    """Settled states with the enable closed in which the pin's edge changes what opening would store."""
    def opened(state):
        return machine.step(state, machine.enable_pin).after.stored

    return [state for state in machine.states()
            if not state.vector(machine.inputs)[machine.enable_pin]
            and state.vector(machine.inputs)[pin] == (0 if edge == "rise" else 1)
            and opened(machine.step(state, pin).after) != opened(state)]


def _trial(bench, kind, state, kept, pin, data_rise, enable_slew, data_slew):
    machine, enable = bench.machine, bench.machine.enable_pin
    if kind == "open_setup":
        reference, still = _opening_delays(bench, state, pin, data_rise, enable_slew, data_slew, None)
        if still >= HELD_MOVE:
            raise SearchError(f"{bench.cell.name}: an output that must stand moves by {still:.2f} of its swing "
                              f"with {pin} settled long before {enable} opens, from {state_name(machine, state)}")

        def passes(offset):
            delays, moved = _opening_delays(bench, state, pin, data_rise, enable_slew, data_slew, offset)
            late = any(delay > reference[output] * (1 + PUSH_OUT) + 0.002 for output, delay in delays.items())
            return not late and moved < HELD_MOVE
        return passes

    def passes(offset):
        # offset: the data edge this long before (setup) or after (hold) the enable's closing edge
        time = -offset if kind == "setup" else offset
        wave, origin = two_events(bench, state, [(enable, 0.0, enable_slew, False), (pin, time, data_slew, data_rise)])
        ends, moved = outcome(bench, wave, state, kept, origin + min(0.0, time) - sim.ramp(max(enable_slew, data_slew)))
        return ends and (kind == "setup" or moved < HELD_MOVE)
    return passes


def _opening_delays(bench, state, pin, data_rise, enable_slew, data_slew, offset):
    """Delays from the enable's opening edge to each output that switches after it, and the largest move
    of an output that must stand; offset None puts the data edge well before."""
    machine, enable = bench.machine, bench.machine.enable_pin
    moved_state = machine.step(state, pin).after
    final = machine.step(moved_state, enable).after
    early = -(3 * sim.ramp(max(enable_slew, data_slew)) + SETTLE) if offset is None else -offset
    wave, origin = two_events(bench, state, [(pin, early, data_slew, data_rise), (enable, 0.0, enable_slew, True)])
    time = wave["time"]
    delays, moved = {}, 0.0
    switched = machine.outputs(moved_state)
    for output, level in machine.outputs(final).items():
        trace = _level(wave, output, bench.vdd)
        after = time >= origin - sim.ramp(enable_slew) / 2
        if switched[output] != level:
            try:
                crossing = measure.crossing(time, trace, 0.5, "rise" if level else "fall", after=origin - sim.ramp(enable_slew))
            except measure.MeasureError:
                crossing = float("inf")
            delays[output] = crossing - origin
        else:
            moved = max(moved, abs(trace[after] - level).max())
    return delays, moved


def pulse_width(job):
    """Least enable pulse, 50% to 50%, that stores a value which differs from the one held, worst over
    the states where opening changes the stored value."""
    bench = Bench(job)
    machine, enable = bench.machine, bench.machine.enable_pin
    try:
        scale = max(reference_delay(bench), 0.02)
        starts = [state for state in machine.states()
                  if not state.vector(machine.inputs)[enable] and machine.step(state, enable).after.stored != state.stored]
        widths = []
        for enable_slew in axes(job.cell)[0]:
            worst = 0.0
            for state in starts:
                expected = machine.outputs(machine.step(machine.step(state, enable).after, enable).after)

                def passes(width, state=state, expected=expected):
                    ramp = sim.ramp(enable_slew)
                    if width >= ramp:
                        wave, origin = two_events(bench, state, [(enable, 0.0, enable_slew, True),
                                                                 (enable, width, enable_slew, False)])
                    else:
                        wave, origin = _triangle(bench, state, width, enable_slew)
                    ends, _ = outcome(bench, wave, state, expected, origin)
                    return ends
                label = f"{job.cell.name} pulse at {enable} slew {enable_slew} ns from {state_name(machine, state)}"
                worst = max(worst, search(passes, 0.0, 3 * scale, scale, label))
            widths.append(worst)
        return {"widths": widths, "runs": bench.count}
    finally:
        bench.close()


def _triangle(bench, state, width, slew):
    """A pulse narrower than its own ramp is a triangle that peaks short of the rail."""
    machine = bench.machine
    levels, ready = prepare(machine, state, prep_hold(CONSTRAINT_LOAD))
    ramp = sim.ramp(slew)
    start = ready + 1.0 + ramp
    levels[machine.enable_pin] += [(start - ramp / 2, 0), (start + width / 2, 0.5 + width / (2 * ramp)),
                                   (start + width + ramp / 2, 0)]
    stop = start + width + ramp + SETTLE
    return bench.run(finish(levels, stop), stop), start


def run(job):
    if job.kind == "arc":
        return arc_run(job)
    if job.kind == "scan":
        return arc_run(job, SCAN)
    if job.kind in ("setup", "hold", "open_setup"):
        return constraint_tables(job)
    if job.kind == "pulse":
        return pulse_width(job)
    if job.kind == "inputs":
        return input_energy(job)
    if job.kind == "leakage":
        return leakage(job)
    raise SearchError(f"no latch run '{job.kind}'")
