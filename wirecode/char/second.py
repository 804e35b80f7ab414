import multiprocessing
import re
import subprocess
from pathlib import Path

from .. import liberty_reader
from ..views import SPECIFY_POINT
from . import sim
from .corners import SPICEINIT, header
from .errors import CharFailure
from .machine import Machine

TOLERANCE = (0.05, 0.002)        # share and ns, as signoff's arcs check allows
HOLD = 2.0                       # ns each walking vector is held
WINDOW = 6.0                     # ns after the measured edge


class SecondError(CharFailure):
    pass


def deck(cell, corner, netlist, first, slew, load):
    """A deck of its own for one event: the inputs walk to the event's start in steps of HOLD ns,
    then its pin switches, and .meas takes each switching output's delay from the pin's 50% point."""
    machine = Machine(cell)
    vdd = corner.vdd
    route = machine.path(first.before)
    edge = sim.ramp(slew)
    start = HOLD * len(route)
    lines = [f"* second deck {cell.name} {first.pin} at {corner.name}", header(corner).rstrip(),
             f".include {netlist}",
             "xdut " + " ".join(f"p_{pin.lower()}" if pin not in ("VDD", "VSS") else pin.lower()
                                for pin in cell.port_order) + f" {cell.name}",
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    for index, pin in enumerate(machine.inputs):
        points, level = [(0.0, route[0][index])], route[0][index]
        for step, vector in enumerate(route[1:], 1):
            if vector[index] != level:
                points += [(HOLD * step, level), (HOLD * step + 0.02, vector[index])]
                level = vector[index]
        if pin == first.pin:
            points += [(start, level), (start + edge, 1 - level)]
        text = " ".join(f"{t:.6g}n {value * vdd:g}" for t, value in points)
        lines.append(f"v_{pin.lower()} p_{pin.lower()} 0 pwl({text})")
    lines += [f"c_{output.lower()} p_{output.lower()} 0 {load:g}p" for output in cell.outputs]
    lines.append(f".tran 0.001n {start + edge + WINDOW:.6g}n 0 0.004n")
    direction = "rise" if first.edge == "rise" else "fall"
    for output, out_edge in first.changes.items():
        lines.append(f".meas tran d_{output.lower()} trig v(p_{first.pin.lower()}) val={vdd / 2:g} "
                     f"td={start - 0.1:.6g}n {direction}=1 targ v(p_{output.lower()}) val={vdd / 2:g} "
                     f"td={start - 0.1:.6g}n {out_edge}=1")
    return "\n".join(lines + [".end"]) + "\n"


def measure(cell, corner, netlist, first, slew, load, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "second.sp").write_text(deck(cell, corner, netlist, first, slew, load))
    result = subprocess.run(["ngspice", "-b", "second.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    (folder / "second.out").write_text(result.stdout + result.stderr)
    found = {}
    for output in first.changes:
        match = re.search(rf"(?m)^d_{output.lower()}\s*=\s*(\S+)", result.stdout)
        if result.returncode != 0 or not match:
            raise SecondError(f"{folder}/second.out: no delay of {output}")
        found[output] = float(match.group(1)) * 1e9
    return found


def compare(name, corner, liberty_path, netlist, folder):
    """Each delay table of the cell at SPECIFY_POINT against the slowest event of its pin and output
    edge in decks of our own. Returns lines for the misses."""
    from .. import cells
    cell = cells.cell(name)
    machine = Machine(cell)
    slew, load = sim.SLEWS[SPECIFY_POINT[0]], sim.LOADS[SPECIFY_POINT[1]]
    slowest = {}
    for index, (first, second) in enumerate(machine.pulses()):
        for number, event in enumerate((first, second)):
            if not event.changes:
                continue
            found = measure(cell, corner, netlist, event, slew, load, Path(folder) / f"run_{index}_{number}")
            for output, delay in found.items():
                key = (event.pin, output, event.changes[output])
                slowest[key] = max(slowest.get(key, delay), delay)
    misses, checked = [], 0
    for pin_group in liberty_reader.cell(liberty_path, name).get_groups("pin"):
        output = str(pin_group.args[0])
        for timing in pin_group.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            for edge in ("rise", "fall"):
                if not timing.get_groups(f"cell_{edge}"):
                    continue
                stated = liberty_reader.entry(timing, f"cell_{edge}", SPECIFY_POINT, f"{liberty_path}: {related} to {output}")
                if (related, output, edge) not in slowest:
                    misses.append(f"{related} to {output} {edge}: in Liberty, but no event of the function makes it")
                    continue
                measured = slowest[(related, output, edge)]
                checked += 1
                if abs(stated - measured) > max(TOLERANCE[0] * abs(measured), TOLERANCE[1]):
                    misses.append(f"{related} to {output} {edge}: Liberty {stated:.4f} ns, second deck {measured:.4f} ns")
    made = {key for key in slowest} - {(str(t["related_pin"]).strip('"'), str(p.args[0]), e)
                                       for p in liberty_reader.cell(liberty_path, name).get_groups("pin")
                                       for t in p.get_groups("timing") for e in ("rise", "fall")
                                       if t.get_groups(f"cell_{e}")}
    misses += [f"{pin} to {output} {edge}: the function makes it, Liberty has no table" for pin, output, edge in sorted(made)]
    if not checked:
        raise SecondError(f"{liberty_path}: no delay table of {name} to compare")
    return misses, checked


def _one(task):
    name, corner_name, build_dir, extracted_dir = task
    from .corners import CORNERS
    from ..datasheet import LIBERTY
    netlist = Path(extracted_dir).resolve() / f"{name}.spice"
    if not netlist.is_file():
        raise SecondError(f"{netlist}: no extracted netlist; run 'make lib' first")
    return compare(name, CORNERS[corner_name], LIBERTY[corner_name], netlist,
                   Path(build_dir).resolve() / "second" / name / corner_name)


def compare_corners(name, build_dir, extracted_dir, corners=("tt", "ss", "ff")):
    """compare() at every corner against the committed Liberty, one corner per process."""
    with multiprocessing.Pool(len(corners)) as pool:
        found = pool.map(_one, [(name, corner, build_dir, extracted_dir) for corner in corners])
    return dict(zip(corners, found))
