from pathlib import Path

import jinja2

from .. import logic
from . import measure, sequential, sim, threestate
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


def cell_view(entry, corner, area):
    cell = entry["cell"]
    leakage_states = entry["leakage"]
    average_leakage = sum(v for _, v in leakage_states) / len(leakage_states) if leakage_states else 0.0
    charge = {}
    for arc, points in entry["arcs"]:
        i, j = sim.CAPACITANCE_POINT
        for event in points[(i, j)].values():
            charge.setdefault(arc.pin, {}).setdefault(event["input_edge"], []).append(event["input_charge"])
    latch = entry.get("latch")
    if latch:
        g_charge = {"rise": [], "fall": []}
        for event in latch["enable_arc"][sim.CAPACITANCE_POINT].values():
            g_charge["rise"].append(event["input_charge"])
        inputs = latch["inputs"]
        g_charge["fall"] = [inputs["G"][sim.CAPACITANCE_POINT[0]]["first"]["charge"]]
        charge["G"] = g_charge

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
        if set(charge.get(pin, {})) != {"rise", "fall"}:
            raise TableError(f"{cell.name}: no run switches input {pin} both ways")
        view = {"name": pin, "direction": "input", "attributes": _capacitances(charge[pin], corner.vdd),
                "timings": [], "powers": []}
        if latch and pin == cell.latch["enable"]:
            view["attributes"].insert(0, ("clock", "true"))
            widths = latch["pulse"]["widths"]
            view["timings"].append({"related_pin": pin, "sense": None, "type": "min_pulse_width",
                                    "tables": [("rise_constraint", "pulse_3",
                                                '            "' + ", ".join(number(w) for w in widths) + '"')]})
        if latch and pin == cell.latch["data_in"]:
            enable = cell.latch["enable"]
            for kind, timing_type in (("setup", "setup_falling"), ("hold", "hold_falling")):
                tables = latch[kind]["tables"]
                view["timings"].append({"related_pin": enable, "sense": None, "type": timing_type,
                                        "tables": [(name, "constraint_3x3", format_values(tables[name]))
                                                   for name in ("rise_constraint", "fall_constraint")]})
        if latch:
            energies = latch["inputs"][pin]
            rows = {}
            for i in sorted(energies):
                for name, event in energies[i].items():
                    value = measure.internal_energy(event["energy"] * 1e-12, average_leakage * 1e-9,
                                                    event["window"] * 1e-9, 0.0, 0.0, None) * 1e12
                    rows.setdefault(name, []).append(value)
            first, second = ("rise_power", "fall_power") if pin != cell.latch["enable"] else ("fall_power", "rise_power")
            condition = f"!{cell.latch['enable']}" if pin == cell.latch["data_in"] else f"!{cell.latch['data_in']}"
            view["powers"].append({"related_pin": None, "when": condition, "tables": [
                (first, "energy_7", '            "' + ", ".join(number(v) for v in rows["first"]) + '"'),
                (second, "energy_7", '            "' + ", ".join(number(v) for v in rows["second"]) + '"')]})
        pins.append(view)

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
        if latch:
            enable = cell.latch["enable"]
            tables, powers = _delay_tables([latch["enable_arc"]], sim.SLEWS, sim.LOADS, corner.vdd, average_leakage)
            view["timings"].append({"related_pin": enable, "sense": "non_unate", "type": "rising_edge",
                                    "tables": tables})
            view["powers"].append({"related_pin": enable, "when": None, "tables": powers})
        pins.append(view)

    latch_group = []
    if cell.latch:
        latch_group = [(key, cell.latch[key]) for key in ("enable", "data_in", "clear", "preset") if key in cell.latch]
    return {"name": cell.name, "area": number(area), "physical": cell.kind == "physical",
            "leakage": number(average_leakage),
            "leakage_states": [(w if isinstance(w, str) else when(w), number(v)) for w, v in leakage_states],
            "pins": pins, "latch": latch_group}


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
                          cells=[cell_view(entry, corner, areas[entry["cell"].name]) for entry in entries])
