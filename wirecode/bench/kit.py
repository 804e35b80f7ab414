import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import logic, template
from ..char import measure
from . import figures as figure_list
from .run import BenchError, environment, ngspice, parse_echoes

SLEW = 0.05              # ns, 20% to 80%
LOAD = 0.002             # pF on every output
PERIOD = 4.0             # ns from one event to the next
LEAD = 1.0               # ns before the first event
BEFORE = 0.2             # ns of each event window before its input edge
RAILS = {"power": ("VDD", "VPWR", "VPB"), "ground": ("VSS", "VGND", "VNB")}
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"


@dataclass
class Side:
    """One cell of a pair in the deck: ours or the kit's, on its own supply."""
    cell: object          # catalogue entry, which names the pins in our terms
    side: str             # wc or kit
    subckt: str
    ports: list           # subckt ports in order
    pins: dict            # our pin to the subckt's pin
    lef: Path
    nets: tuple = ()      # every net of the subcircuit but the rails

    @property
    def tag(self):
        return f"{self.cell.kit.short}_{self.side}"

    def node(self, pin, copy=""):
        return f"{self.tag}{copy}_{pin.lower()}"

    def instance(self, copy, supply):
        ours = {their: pin for pin, their in self.pins.items()}
        nodes = []
        for port in self.ports:
            if port in RAILS["power"]:
                nodes.append(supply)
            elif port in RAILS["ground"]:
                nodes.append("0")
            elif port in ours:
                nodes.append(self.node(ours[port], copy))
            else:
                raise BenchError(f"{self.subckt}: port {port} is neither a rail nor a pin of the pair")
        return f"x{self.tag}{copy} " + " ".join(nodes) + f" {self.subckt}"


# STIMULUS
def schedule(cell):
    """Input events of one cell as (pin, level, label); the cell starts with every input low but a
    latch's enable, which starts high. The label names what the event window measures, or is empty."""
    if not cell.latch:
        events = []
        for pin, output in figure_list.arcs(cell):
            events += [(pin, 1, f"{pin}_{output}"), (pin, 0, f"{pin}_{output}")]
        return events
    enable, data, output = cell.latch["enable"], cell.latch["data_in"], cell.outputs[0]
    return [
        (data, 1, f"{data}_{output}"), (data, 0, f"{data}_{output}"),
        (enable, 0, ""),
        (data, 1, f"{data}_closed"), (data, 0, f"{data}_closed"),
        (data, 1, ""),
        (enable, 1, f"{enable}_{output}"),
        (enable, 0, f"{enable}_still"), (enable, 1, f"{enable}_still"),
        (enable, 0, ""),
        (data, 0, ""),
        (enable, 1, f"{enable}_{output}"),
    ]


def initial(cell):
    levels = {pin: 0 for pin in cell.inputs}
    if cell.latch:
        levels[cell.latch["enable"]] = 1
    return levels


def ramp():
    return SLEW / 0.6


def pwl(cell, pin, vdd):
    level = initial(cell)[pin]
    points = [(0.0, level)]
    for index, (event_pin, new, _) in enumerate(schedule(cell)):
        if event_pin != pin:
            continue
        start = LEAD + index * PERIOD
        points += [(start, level), (start + ramp(), new)]
        level = new
    return "pwl(" + " ".join(f"{time:.6g}n {volts * vdd:.6g}" for time, volts in points) + ")"


def stop_time(cells_in_deck):
    return LEAD + max(len(schedule(cell)) for cell in cells_in_deck) * PERIOD


# NETLISTS
def read_subckt(path, name):
    """Ports and body of one subcircuit in a netlist file; a missing file or subcircuit fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: netlist not found")
    text = path.read_text(errors="replace").replace("\n+", " ")
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", text, re.S)
    if not match:
        raise BenchError(f"{path}: no subcircuit {name}")
    return match.group(1).split(), match.group(2)


def nets(path, name):
    """Every net that a device or capacitor of the subcircuit touches, the rails left out."""
    _, body = read_subckt(path, name)
    rails = set(RAILS["power"] + RAILS["ground"])
    found = []
    for line in body.splitlines():
        words = line.split()
        if not words or words[0][0].lower() not in "xmcr":
            continue
        terminals = words[1:5] if words[0][0].lower() in "xm" else words[1:3]
        found += [net for net in terminals if net not in rails and net != "0"]
    return tuple(dict.fromkeys(found))


def lef_area(path, macro):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: LEF not found")
    match = re.search(rf"(?ms)^MACRO\s+{re.escape(macro)}\s*$.*?^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;",
                      path.read_text(errors="replace"))
    if not match:
        raise BenchError(f"{path}: no SIZE for {macro}")
    return float(match.group(1)) * float(match.group(2))


# DECKS
def _leakage_sources(side, index, state, vdd, settled=False):
    """Sources of one leakage copy. In the transient a closed latch first opens on its D, so that it
    holds that D; the operating point then starts from the transient's last node voltages."""
    cell, copy = side.cell, f"_leak{index}"
    lines = [side.instance(copy, f"{side.tag}{copy}_vdd"), f"v{side.tag}{copy}_vdd {side.tag}{copy}_vdd 0 {vdd:g}"]
    for pin, level in state.items():
        node = side.node(pin, copy)
        if cell.latch and pin == cell.latch["enable"] and not level and not settled:
            lines.append(f"v{node} {node} 0 pwl(0 {vdd:g} {LEAD:g}n {vdd:g} {LEAD + ramp():.6g}n 0)")
        else:
            lines.append(f"v{node} {node} 0 {level * vdd:g}")
    return lines


def leakage_nodes(side, index):
    ours = {their: pin for pin, their in side.pins.items()}
    return [f"v({side.node(ours[net], f'_leak{index}')})" if net in ours else f"v(x{side.tag}_leak{index}.{net})"
            for net in side.nets]


def transient_deck(pairs, vdd, header, netlists, load=LOAD):
    """Delay, energy and capacitance events, and the leakage copies brought to their states."""
    sides = [side for pair in pairs for side in pair]
    lines = ["* wirecode kit bench, transient", f".include {header}"]
    lines += [f".include {path}" for path in dict.fromkeys(netlists)]
    saved, nodes = [], []
    for side in sides:
        cell = side.cell
        supply = f"{side.tag}_vdd"
        lines += [side.instance("", supply), f"v{side.tag}_vdd {supply} 0 {vdd:g}"]
        saved.append(f"i(v{side.tag}_vdd)")
        for pin in cell.inputs:
            lines.append(f"v{side.node(pin)} {side.node(pin)} 0 {pwl(cell, pin, vdd)}")
            saved += [f"v({side.node(pin)})", f"i(v{side.node(pin)})"]
        for output in cell.outputs:
            lines.append(f"c{side.node(output)} {side.node(output)} 0 {load * 1e-12:.6g}")
            saved.append(f"v({side.node(output)})")
        for index, state in enumerate(figure_list.states(cell)):
            lines += _leakage_sources(side, index, state, vdd)
            nodes += leakage_nodes(side, index)
    step = 0.002
    stop = stop_time([side.cell for side in sides]) + 0.1
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              f"save {' '.join(saved + nodes)}", f"tran {step / 10:.4g}n {stop:.6g}n 0 {step:g}n",
              f"wrdata waves.txt {' '.join(saved)}", f"wrdata nodes.txt {' '.join(nodes)}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(pairs, vdd, header, netlists, start):
    """One operating point of every leakage copy, each node started where the transient left it."""
    sides = [side for pair in pairs for side in pair]
    lines = ["* wirecode kit bench, leakage", f".include {header}"]
    lines += [f".include {path}" for path in dict.fromkeys(netlists)]
    hints = []
    for side in sides:
        for index, state in enumerate(figure_list.states(side.cell)):
            lines += _leakage_sources(side, index, state, vdd, settled=True)
            hints += [f"{node}={start[node]:.6g}" for node in leakage_nodes(side, index)]
    lines += [".nodeset " + " ".join(hints[i:i + 8]) for i in range(0, len(hints), 8)]
    lines += ["", ".control", "op"]
    for side in sides:
        for index, _ in enumerate(figure_list.states(side.cell)):
            name = f"{side.tag}_leak{index}"
            lines += [f"let {name} = -i(v{name}_vdd) * {vdd:g}", f'echo "leakage {name} $&{name}"',
                      f'echo "level {name} $&v({side.node(side.cell.outputs[0], f"_leak{index}")})"']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT
def events(side, waves, vdd, leakage, load=LOAD):
    """Every labelled event of one side: supply and internal energy, input charge and, where the
    output switches, its edge and delay. Energies in J, delays in s, charges in C."""
    cell = side.cell
    time = waves["time"]
    current = waves[f"i(v{side.tag}_vdd)"]
    output = cell.outputs[0]
    found = []
    for index, (pin, new, label) in enumerate(schedule(cell)):
        if not label:
            continue
        start = LEAD + index * PERIOD
        window = ((start - BEFORE) * 1e-9, (start - BEFORE + PERIOD) * 1e-9)
        in_edge = "rise" if new else "fall"
        event = {"label": label, "pin": pin, "input_edge": in_edge, "output_edge": None, "delay": None}
        if label.endswith(f"_{output}"):
            before = waves[f"v({side.node(output)})"][time <= window[0]][-1]
            event["output_edge"] = "fall" if before > vdd / 2 else "rise"
            event["delay"] = measure.event_delay(time, waves[f"v({side.node(pin)})"], waves[f"v({side.node(output)})"],
                                                 vdd, in_edge, event["output_edge"], window[0])
            settled = waves[f"v({side.node(output)})"][time <= window[1]][-1]
            if abs(settled - (vdd if event["output_edge"] == "rise" else 0.0)) > 0.05 * vdd:
                raise BenchError(f"{side.subckt}: {output} has not settled {PERIOD:g} ns after {pin} {in_edge}")
        event["supply"] = measure.supply_energy(time, current, vdd, *window)
        event["internal"] = measure.internal_energy(event["supply"], leakage, window[1] - window[0], load * 1e-12, vdd,
                                            event["output_edge"])
        event["charge"] = abs(measure.integral(time, waves[f"i(v{side.node(pin)})"], *window))
        found.append(event)
    return found


def measure_side(side, waves, vdd, leakages, load=LOAD):
    """Figures of one side, in the units the bench prints; energies use the mean leakage of the states."""
    cell = side.cell
    found = events(side, waves, vdd, sum(leakages) / len(leakages), load)

    def chosen(label, key, **match):
        values = [event[key] for event in found if event["label"] == label
                  and all(event[name] == value for name, value in match.items())]
        if not values:
            raise BenchError(f"{side.subckt}: no {label} event {match or ''}")
        return sum(values) / len(values)

    prefix, out = side.tag, {}
    for pin, output in figure_list.arcs(cell):
        label, arc = f"{pin}_{output}", f"{pin.lower()}_{output.lower()}"
        for edge in ("rise", "fall"):
            out[f"{prefix}_{arc}_{edge}_ps"] = chosen(label, "delay", output_edge=edge) * 1e12
        out[f"{prefix}_{arc}_energy_fj"] = chosen(label, "internal") * 1e15
    if cell.latch:
        enable, data = cell.latch["enable"], cell.latch["data_in"]
        out[f"{prefix}_{enable.lower()}_still_energy_fj"] = chosen(f"{enable}_still", "internal") * 1e15
        out[f"{prefix}_{data.lower()}_closed_energy_fj"] = chosen(f"{data}_closed", "internal") * 1e15
    for index, state in enumerate(figure_list.states(cell)):
        out[f"{prefix}_leak_{figure_list.state_name(state)}_pw"] = leakages[index] * 1e12
    for pin in cell.inputs:
        out[f"{prefix}_cap_{pin.lower()}_ff"] = chosen(capacitance_event(cell, pin), "charge") / vdd * 1e15
    out[f"{prefix}_area_um2"] = lef_area(side.lef, side.subckt)
    return out


def capacitance_event(cell, pin):
    """The event whose input charge gives a pin's capacitance: a latch's D while open, its G with Q unchanged."""
    if cell.latch and pin == cell.latch["enable"]:
        return f"{pin}_still"
    return f"{pin}_{cell.outputs[0]}"


def ratios(cell, values):
    short = cell.kit.short
    out = {}

    def ratio(stem, ours, theirs):
        if theirs == 0:
            raise BenchError(f"{short}: the kit's {stem} is 0, so it has no ratio")
        out[f"{short}_{stem}_ratio"] = ours / theirs

    def both(name):
        return values[f"{short}_wc_{name}"], values[f"{short}_kit_{name}"]

    ratio("area", *both("area_um2"))
    for pin, output in figure_list.arcs(cell):
        arc = f"{pin.lower()}_{output.lower()}"
        ratio(f"{arc}_energy", *both(f"{arc}_energy_fj"))
        rise, fall = both(f"{arc}_rise_ps"), both(f"{arc}_fall_ps")
        ratio(f"{arc}_delay", rise[0] + fall[0], rise[1] + fall[1])
    if cell.latch:
        for stem in (f"{cell.latch['enable'].lower()}_still_energy", f"{cell.latch['data_in'].lower()}_closed_energy"):
            ratio(stem, *both(f"{stem}_fj"))
    names = [f"leak_{figure_list.state_name(state)}_pw" for state in figure_list.states(cell)]
    ratio("leak", sum(both(name)[0] for name in names), sum(both(name)[1] for name in names))
    for pin in cell.inputs:
        ratio(f"cap_{pin.lower()}", *both(f"cap_{pin.lower()}_ff"))
    return out


# PAIRS
def pair(cell, our_netlist, kit_netlist, our_lef, kit_lef):
    ours_ports, _ = read_subckt(our_netlist, cell.name)
    kit_ports, _ = read_subckt(kit_netlist, cell.kit.cell)
    ours = Side(cell, "wc", cell.name, ours_ports, {pin: pin for pin in cell.inputs + cell.outputs}, our_lef)
    theirs = Side(cell, "kit", cell.kit.cell, kit_ports, dict(cell.kit.pins), kit_lef)
    for side, netlist in ((ours, our_netlist), (theirs, kit_netlist)):
        side.nets = nets(netlist, side.subckt)
    return ours, theirs


def measure_all(pairs, folder, vdd, header, netlists, load=LOAD):
    folder = Path(folder)
    sides = [side for pair in pairs for side in pair]
    ngspice(folder, transient_deck(pairs, vdd, header, netlists, load), "transient")
    nodes = [node for side in sides for index, _ in enumerate(figure_list.states(side.cell))
             for node in leakage_nodes(side, index)]
    try:
        last = measure.read_wrdata(folder / "nodes.txt", nodes)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    output = ngspice(folder, leakage_deck(pairs, vdd, header, netlists, {node: last[node][-1] for node in nodes}),
                         "leakage")
    names = [f"{side.tag}_leak{index}" for side in sides for index, _ in enumerate(figure_list.states(side.cell))]
    leakages = parse_echoes(output, "leakage", names, folder / "leakage.out")
    levels = parse_echoes(output, "level", names, folder / "leakage.out")
    for side in sides:
        for index, state in enumerate(figure_list.states(side.cell)):
            expected = _expected(side.cell, state)
            seen = levels[f"{side.tag}_leak{index}"]
            if abs(seen - expected * vdd) > 0.1 * vdd:
                raise BenchError(f"{side.subckt}: the leakage copy at {state} settled with its output at {seen:.3g} V")
    vectors = [f"i(v{side.tag}_vdd)" for side in sides]
    for side in sides:
        vectors += [f"v({side.node(pin)})" for pin in side.cell.inputs + side.cell.outputs]
        vectors += [f"i(v{side.node(pin)})" for pin in side.cell.inputs]
    try:
        waves = measure.read_wrdata(folder / "waves.txt", vectors)
        values = {}
        for pair_sides in pairs:
            for side in pair_sides:
                count = len(figure_list.states(side.cell))
                index = names.index(f"{side.tag}_leak0")
                values |= measure_side(side, waves, vdd, [leakages[name] for name in names[index:index + count]], load)
            values |= ratios(pair_sides[0].cell, values)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    return values


def _expected(cell, state):
    if cell.latch:
        return state[cell.latch["data_in"]]
    return int(logic.evaluate(logic.parse(cell.functions[cell.outputs[0]]), state))


def main():
    """Run under signoff: SIGNOFF_DIR, _VDD, _HEADER and _NETLIST name the run; the kit's cells come
    extracted by 'signoff extract' into build/kit."""
    if (run := environment("kit")) is None:
        return 2
    folder, vdd, header, netlist = run
    kit_dir = template.ROOT / os.environ.get("WC_KIT_DIR", "build/kit")
    try:
        kit_lef = template.pdk_root() / KIT_LEF
        pairs = [pair(cell, netlist, kit_dir / f"{cell.kit.cell}.spice",
                      template.ROOT / "cells" / cell.name / f"{cell.name}.lef", kit_lef)
                 for cell in figure_list.paired()]
        netlists = [netlist] + [kit_dir / f"{cell.kit.cell}.spice" for cell in figure_list.paired()]
        values = measure_all(pairs, folder / "kit", vdd, header, netlists)
    except (BenchError, template.TemplateError) as error:
        print(f"kit bench: {error}", file=sys.stderr)
        return 1
    expected = [figure.name for cell in figure_list.paired() for figure in figure_list.figures(cell)]
    missing = [name for name in expected if name not in values]
    if missing:
        print(f"kit bench: no value for {', '.join(missing)}", file=sys.stderr)
        return 1
    for name in expected:
        print(f"{name} = {values[name]:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
