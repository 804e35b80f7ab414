from pathlib import Path

import jinja2

from .. import logic
from . import sim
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
    """Energy from the supply less leakage over the window and, for a rising output, the load's C V^2."""
    out = {}
    for (i, j), events in points.items():
        event = events[edge]
        energy = event["energy"] - leakage * 1e-9 * event["window"] * 1e-9 * 1e12
        if edge == "rise":
            energy -= loads[j] * vdd * vdd
        out[(i, j)] = {edge: {"internal": energy}}
    return out


def when(state):
    return "&".join(name if level else f"!{name}" for name, level in sorted(state.items()))


def cell_view(entry, corner, area):
    cell = entry["cell"]
    leakage_states = [(when(state), value) for state, value in entry["leakage"]]
    average_leakage = sum(v for _, v in leakage_states) / len(leakage_states) if leakage_states else 0.0
    inputs, outputs = [], []
    charge = {}
    for arc, points in entry["arcs"]:
        i, j = sim.CAPACITANCE_POINT
        for event in points[(i, j)].values():
            charge.setdefault((arc.pin, event["input_edge"]), []).append(event["input_charge"])
    for pin in cell.inputs:
        rise = charge.get((pin, "rise"))
        fall = charge.get((pin, "fall"))
        if not rise or not fall:
            raise TableError(f"{cell.name}: no run switches input {pin}")
        rise_cap = sum(rise) / len(rise) / corner.vdd * 1e12
        fall_cap = sum(fall) / len(fall) / corner.vdd * 1e12
        inputs.append({"name": pin, "rise_capacitance": number(rise_cap), "fall_capacitance": number(fall_cap),
                       "capacitance": number((rise_cap + fall_cap) / 2)})
    for output in cell.outputs:
        arcs = []
        for pin in cell.inputs:
            runs = [(arc, points) for arc, points in entry["arcs"] if arc.pin == pin and arc.output == output]
            if not runs:
                continue
            slews, loads = runs[0][0].slews, runs[0][0].loads
            tables = {}
            for name, quantity, edge in (("cell_rise", "delay", "rise"), ("rise_transition", "transition", "rise"),
                                         ("cell_fall", "delay", "fall"), ("fall_transition", "transition", "fall")):
                tables[name] = format_values(merge([table(points, quantity, edge, slews, loads) for _, points in runs]))
            for name, edge in (("rise_power", "rise"), ("fall_power", "fall")):
                energies = [table(internal_energy(points, edge, loads, corner.vdd, average_leakage),
                                  "internal", edge, slews, loads) for _, points in runs]
                tables[name] = format_values(merge(energies, pick=lambda values: sum(values) / len(values)))
            arcs.append({"pin": pin, "sense": logic.timing_sense([(a.state, a.sense) for a, _ in runs]),
                         "tables": tables})
        outputs.append({"name": output, "function": cell.functions[output], "arcs": arcs})
    return {"name": cell.name, "area": number(area), "physical": cell.kind == "physical",
            "leakage": number(average_leakage),
            "leakage_states": [(w, number(v)) for w, v in leakage_states],
            "inputs": inputs, "outputs": outputs}


def render(corner, entries, areas):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), trim_blocks=True,
                                     lstrip_blocks=True, undefined=jinja2.StrictUndefined)
    library = environment.get_template("library.lib.j2")
    temp_name = f"n{-corner.temp:.0f}C" if corner.temp < 0 else f"{corner.temp:03.0f}C"
    return library.render(name=corner.library, corner=corner, temp_name=temp_name,
                          volt_name=f"{corner.vdd:.2f}".replace(".", "v"),
                          middle=number(sim.MIDDLE), lower=number(sim.LOWER), upper=number(sim.UPPER),
                          slews=[number(s) for s in sim.SLEWS], loads=[number(c) for c in sim.LOADS],
                          cells=[cell_view(entry, corner, areas[entry["cell"].name]) for entry in entries])
