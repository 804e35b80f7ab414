from pathlib import Path

import jinja2

from .. import logic
from . import machine as machines, measure, sequential, sim, threestate
from .errors import CharFailure

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"


class TableError(CharFailure):
    pass


def number(value):
    return f"{value:.6g}"


def table(points, quantity, edge, slews, loads):
    """values(...) rows of index_1 (input slew), each across index_2 (output load)."""
    rows = []
    for i in range(len(slews)):
        row = []
        for j in range(len(loads)):
            try:
                row.append(points[(i, j)][edge][quantity])
            except KeyError:
                raise TableError(f"no {edge} {quantity} at slew {slews[i]} ns and load {loads[j]} pF") from None
        rows.append(row)
    return rows


def merge(tables, pick=max):
    """One table from several side states, point by point."""
    first = tables[0]
    for other in tables[1:]:
        if len(other) != len(first) or any(len(a) != len(b) for a, b in zip(first, other)):
            raise TableError("side-state tables differ in size")
    return [[pick(values) for values in zip(*rows)] for rows in zip(*tables)]


def format_values(rows):
    return ", \\\n".join('            "' + ", ".join(number(v) for v in row) + '"' for row in rows)


def internal_energy(points, edge, loads, vdd, leakage):
    """Internal energy in pJ of each table point, from supply energy in pJ, leakage in nW and a window in ns."""
    out = {}
    for (i, j), events in points.items():
        event = events[edge]
        energy = measure.internal_energy(event["energy"] * 1e-12, leakage * 1e-9, event["window"] * 1e-9,
                                         loads[j] * 1e-12, vdd, edge)
        out[(i, j)] = {edge: {"internal": energy * 1e12}}
    return out


def when(state):
    return "&".join(name if level else f"!{name}" for name, level in sorted(state.items()))


def _delay_tables(runs, slews, loads, vdd, leakage):
    tables = []
    for name, quantity, edge in (("cell_rise", "delay", "rise"), ("rise_transition", "transition", "rise"),
                                 ("cell_fall", "delay", "fall"), ("fall_transition", "transition", "fall")):
        tables.append((name, "delay_7x7", format_values(merge([table(points, quantity, edge, slews, loads)
                                                               for points in runs]))))
    powers = []
    for name, edge in (("rise_power", "rise"), ("fall_power", "fall")):
        energies = [table(internal_energy(points, edge, loads, vdd, leakage), "internal", edge, slews, loads)
                    for points in runs]
        powers.append((name, "energy_7x7", format_values(merge(energies, pick=lambda values: sum(values) / len(values)))))
    return tables, powers


def _capacitances(charges, vdd):
    rise = sum(charges["rise"]) / len(charges["rise"]) / vdd * 1e12
    fall = sum(charges["fall"]) / len(charges["fall"]) / vdd * 1e12
    return [("capacitance", number((rise + fall) / 2)), ("rise_capacitance", number(rise)),
            ("fall_capacitance", number(fall))]


def _input_view(cell, pin, charge, vdd):
    if set(charge.get(pin, {})) != {"rise", "fall"}:
        raise TableError(f"{cell.name}: no run switches input {pin} both ways")
    return {"name": pin, "direction": "input", "attributes": _capacitances(charge[pin], vdd),
            "timings": [], "powers": []}


def cell_view(entry, corner, area):
    cell = entry["cell"]
    leakage_states = entry["leakage"]
    average_leakage = sum(v for _, v in leakage_states) / len(leakage_states) if leakage_states else 0.0
    charge = {}
    for arc, points in entry["arcs"]:
        i, j = sim.CAPACITANCE_POINT
        for event in points[(i, j)].values():
            charge.setdefault(arc.pin, {}).setdefault(event["input_edge"], []).append(event["input_charge"])
    if entry.get("latch"):
        return latch_view(entry, corner, area, average_leakage)

    for pin, edges in entry.get("charges", {}).items():
        for edge, charges in edges.items():
            charge.setdefault(pin, {}).setdefault(edge, []).extend(charges)

    for output, runs in entry.get("three_state", {}).items():
        i, j = sim.CAPACITANCE_POINT if len(runs["enable"]) > 1 else (0, 0)
        for event in runs["enable"][(i, j)].values():
            for pin, (release, enabling) in event["charges"].items():
                complement = pin != threestate.control(cell, output, cell.complements or {})[0]
                rising = event["release_rising"] != complement
                edges = charge.setdefault(pin, {})
                edges.setdefault("rise" if rising else "fall", []).append(release)
                edges.setdefault("fall" if rising else "rise", []).append(enabling)

    pins = []
    for pin in cell.inputs:
        view = _input_view(cell, pin, charge, corner.vdd)
        pins.append(view)

    # a switch cell's virtual rails carry no logic function
    pins += [{"name": pin.name, "direction": "inout", "attributes": [], "timings": [], "powers": []}
             for pin in cell.signal_pins if pin.direction == "inout"]

    for output in cell.outputs:
        view = {"name": output, "direction": "output", "timings": [], "powers": [],
                "attributes": [("function", f'"{cell.functions[output]}"'), ("max_capacitance", number(sim.LOADS[-1])),
                               ("max_transition", number(sim.SLEWS[-1]))]}
        for pin in cell.inputs:
            runs = [(arc, points) for arc, points in entry["arcs"] if arc.pin == pin and arc.output == output]
            if not runs:
                continue
            tables, powers = _delay_tables([points for _, points in runs], sim.SLEWS, sim.LOADS, corner.vdd,
                                           average_leakage)
            sense = logic.timing_sense([(a.state, a.sense) for a, _ in runs])
            view["timings"].append({"related_pin": pin, "sense": sense, "type": "combinational", "tables": tables})
            view["powers"].append({"related_pin": pin, "when": None, "tables": powers})
        released = cell.functions.get(f"{output}.three_state")
        if released:
            view["attributes"][1:1] = [("three_state", f'"{released}"')]
            runs = entry["three_state"][output]
            view["attributes"].append(("capacitance", number(runs["capacitance"])))
            enable, off = threestate.control(cell, output, cell.complements or {})
            # a control that releases the output at 1 enables it falling
            senses = ("negative_unate", "positive_unate") if off else ("positive_unate", "negative_unate")
            tables = [(name, "delay_7x7", format_values(table(runs["enable"], quantity, edge, sim.SLEWS, sim.LOADS)))
                      for name, quantity, edge in (("cell_rise", "delay", "rise"), ("rise_transition", "transition", "rise"),
                                                   ("cell_fall", "delay", "fall"), ("fall_transition", "transition", "fall"))]
            view["timings"].append({"related_pin": enable, "sense": senses[0], "type": "three_state_enable",
                                    "tables": tables})
            # A released output has no transition of its own; OpenSTA asks for the tables all the same.
            tables = [(name, "delay_7x7", format_values(table(runs["disable"], "delay", edge, sim.SLEWS, sim.LOADS)))
                      for name, edge in (("cell_rise", "rise"), ("cell_fall", "fall"))]
            tables += [(name, "scalar", '            "0"') for name in ("rise_transition", "fall_transition")]
            view["timings"].append({"related_pin": enable, "sense": senses[1], "type": "three_state_disable",
                                    "tables": tables})
        pins.append(view)

    return _cell(cell, area, average_leakage, leakage_states, pins)


def _cell(cell, area, average_leakage, leakage_states, pins, latch=(), statetable=None):
    return {"name": cell.name, "area": number(area), "physical": cell.kind == "physical",
            "leakage": number(average_leakage),
            "leakage_states": [(w if isinstance(w, str) else when(w), number(v)) for w, v in leakage_states],
            "pins": pins, "latch": list(latch), "statetable": statetable}


# LATCH CELLS
def _edge_tables(runs, loads, vdd, leakage):
    """Delay, transition and internal energy tables of one arc, each edge worst (delay, transition) or
    mean (energy) over the runs that make it; an edge no run makes is left out."""
    timing, powers = [], []
    for edge in ("rise", "fall"):
        made = [points for points in runs if edge in points[next(iter(points))]]
        if not made:
            continue
        slews = sim.SLEWS
        timing.append((f"cell_{edge}", "delay_7x7",
                       format_values(merge([table(points, "delay", edge, slews, loads) for points in made]))))
        timing.append((f"{edge}_transition", "delay_7x7",
                       format_values(merge([table(points, "transition", edge, slews, loads) for points in made]))))
        energies = [table(internal_energy(points, edge, loads, vdd, leakage), "internal", edge, slews, loads)
                    for points in made]
        powers.append((f"{edge}_power", "energy_7x7",
                       format_values(merge(energies, pick=lambda values: sum(values) / len(values)))))
    order = {"cell_rise": 0, "rise_transition": 1, "cell_fall": 2, "fall_transition": 3}
    return sorted(timing, key=lambda item: order[item[0]]), powers


def _arc_points(latch, output, pin):
    """Each run's points for one output from one pin, as {(i, j): {output edge: event}}."""
    found = []
    for (first, _), points in latch["arcs"]:
        if first.pin != pin:
            continue
        events = {}
        for key, pair in points.items():
            for event in pair:
                found_output = event["outputs"].get(output)
                if found_output:
                    events.setdefault(key, {})[found_output["out_edge"]] = found_output
        if events:
            found.append(events)
    return found


def latch_view(entry, corner, area, average_leakage):
    cell, latch = entry["cell"], entry["latch"]
    machine = machines.Machine(cell)
    enable = machine.enable_pin
    enable_slews, data_slews = sequential.axes(cell)
    constraint_template = f"constraint_{len(enable_slews)}x{len(data_slews)}"

    # input charge: arc runs at the capacitance point, quiet runs at its slew
    charge = {}
    for (first, _), points in latch["arcs"]:
        for event in points[sim.CAPACITANCE_POINT]:
            charge.setdefault(first.pin, {}).setdefault(event["input_edge"], []).append(event["input_charge"])
    for pin, quiet in latch["inputs"].items():
        for edge, rows in quiet["edges"].items():
            charge.setdefault(pin, {}).setdefault(edge, []).append(rows[sim.CAPACITANCE_POINT[0]]["charge"])

    pins = []
    for pin in cell.inputs:
        view = _input_view(cell, pin, charge, corner.vdd)
        if pin == enable:
            view["attributes"].insert(0, ("clock", "true"))
            widths = latch["pulse"]["widths"]
            view["timings"].append({"related_pin": pin, "sense": None, "type": "min_pulse_width",
                                    "tables": [("rise_constraint", f"pulse_{len(widths)}",
                                                '            "' + ", ".join(number(w) for w in widths) + '"')]})
        for kind, timing_type in (("setup", "setup_falling"), ("hold", "hold_falling"), ("open_setup", "setup_rising")):
            found = latch["constraints"].get((kind, pin))
            if not found:
                continue
            view["timings"].append({"related_pin": enable, "sense": None, "type": timing_type,
                                    "tables": [(name, constraint_template, format_values(found["tables"][name]))
                                               for name in ("rise_constraint", "fall_constraint")
                                               if name in found["tables"]]})
        quiet = latch["inputs"].get(pin)
        if quiet:
            tables = []
            for edge in ("rise", "fall"):
                rows = quiet["edges"][edge]
                values = [measure.internal_energy(rows[i]["energy"] * 1e-12, average_leakage * 1e-9,
                                                  rows[i]["window"] * 1e-9, 0.0, 0.0, None) * 1e12 for i in sorted(rows)]
                tables.append((f"{edge}_power", "energy_7", '            "' + ", ".join(number(v) for v in values) + '"'))
            view["powers"].append({"related_pin": None, "when": when(quiet["when"]), "tables": tables})
        pins.append(view)

    stored = [output for output in cell.outputs if machines.STATE in logic.names(logic.parse(cell.functions[output]))]
    for output in cell.outputs:
        view = {"name": output, "direction": "output", "timings": [], "powers": [],
                "attributes": [("function", f'"{cell.functions[output]}"'), ("max_capacitance", number(sim.LOADS[-1])),
                               ("max_transition", number(sim.SLEWS[-1]))]}
        for pin in cell.inputs:
            runs = _arc_points(latch, output, pin)
            if not runs:
                continue
            tables, powers = _edge_tables(runs, sim.LOADS, corner.vdd, average_leakage)
            if pin == enable and output in stored:
                kind, sense = "rising_edge", "non_unate"
            else:
                kind, sense = "combinational", _sense(latch, output, pin)
            view["timings"].append({"related_pin": pin, "sense": sense, "type": kind, "tables": tables})
            view["powers"].append({"related_pin": pin, "when": None, "tables": powers})
        pins.append(view)

    if machine.liberty_form() == "statetable":
        names, rows = machine.statetable()
        return _cell(cell, area, average_leakage, entry["leakage"], pins,
                     statetable={"inputs": names, "rows": rows})
    group = [(key, cell.latch[key]) for key in ("enable", "data_in", "clear", "preset") if key in cell.latch]
    return _cell(cell, area, average_leakage, entry["leakage"], pins, latch=group)


def _sense(latch, output, pin):
    """positive_unate where the output always follows the pin's edge, negative where it always opposes it."""
    senses = set()
    for (first, _), points in latch["arcs"]:
        if first.pin != pin:
            continue
        for event in points[next(iter(points))]:
            found = event["outputs"].get(output)
            if found:
                senses.add("positive" if found["out_edge"] == event["input_edge"] else "negative")
    return {frozenset({"positive"}): "positive_unate", frozenset({"negative"}): "negative_unate"}.get(
        frozenset(senses), "non_unate")


def render(corner, entries, areas):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), trim_blocks=True,
                                     lstrip_blocks=True, undefined=jinja2.StrictUndefined)
    library = environment.get_template("library.lib.j2")
    temp_name = f"n{-corner.temp:.0f}C" if corner.temp < 0 else f"{corner.temp:03.0f}C"
    return library.render(name=corner.library, corner=corner, temp_name=temp_name,
                          volt_name=f"{corner.vdd:.2f}".replace(".", "v"),
                          middle=number(sim.MIDDLE), lower=number(sim.LOWER), upper=number(sim.UPPER),
                          slews=[number(s) for s in sim.SLEWS], loads=[number(c) for c in sim.LOADS],
                          enable_slews=[number(s) for s in sequential.ENABLE_SLEWS],
                          data_slews=[number(s) for s in sequential.DATA_SLEWS],
                          ends=[number(s) for s in sequential.ENABLE_SLEWS[::2]],
                          cells=[cell_view(entry, corner, areas[entry["cell"].name]) for entry in entries])
