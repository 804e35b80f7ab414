import itertools
import sys
from pathlib import Path

from .. import cells
from ..char.corners import OPERATING_POINT
from .run import BenchError, copy_lines, main_for, ngspice, parse_echoes

CELL = "wc_genc_1"
CODES = {"".join(map(str, code)): code for code in itertools.product((0, 1), repeat=3)}   # A B C
GATES = {"gated": 1, "on": 0}                  # Z level
GMINS = {"": 1e-15, "_fine": 1e-16}            # figure suffix, siemens


def states():
    """(name, {pin: level}) of every copy: each code with the cell gated and with its switches on."""
    found = []
    for code, (a, b, c) in CODES.items():
        for gate, z in GATES.items():
            found.append((f"{code}_{gate}", {"A": a, "B": b, "C": c, "Z": z, "ZN": 1 - z}))
    return found


def deck(cell, vdd, header, netlist):
    """One copy of the cell per state, each on its own supply, and an operating point at each gmin."""
    lines = ["* wirecode encleak bench", f".include {header}", f".include {netlist}"]
    for name, state in states():
        lines += copy_lines(cell, name, vdd, {pin: level * vdd for pin, level in state.items()})
    lines += ["", ".control", *OPERATING_POINT]
    for suffix, gmin in GMINS.items():
        lines += [f"option gmin={gmin:g}", "op"]
        for name, _ in states():
            lines += [f"let leak = -i(vvdd_{name}) * {vdd:g}", f'echo "leakage {name}{suffix} $&leak"']
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(cell, folder, vdd, header, netlist):
    """Figures in the units the bench prints: leakage in pW per state and gmin, and the ratios."""
    output = ngspice(folder, deck(cell, vdd, header, netlist), "encleak")
    names = [f"{name}{suffix}" for suffix in GMINS for name, _ in states()]
    leakage = parse_echoes(output, "leakage", names, Path(folder) / "encleak.out")
    values = {f"encleak_{name}_pw": watts * 1e12 for name, watts in leakage.items()}
    for code in CODES:
        for suffix in GMINS:
            on = leakage[f"{code}_on{suffix}"]
            if on <= 0:
                raise BenchError(f"{cell.name}: leakage at {code} with the switches on is {on:g} W")
            values[f"encleak_{code}_ratio{suffix}"] = leakage[f"{code}_gated{suffix}"] / on
    spreads = [abs(leakage[name] - leakage[f"{name}_fine"]) / abs(leakage[f"{name}_fine"])
               for name, _ in states() if leakage[f"{name}_fine"] != 0]
    if len(spreads) != len(states()):
        raise BenchError(f"{cell.name}: a leakage at gmin 1e-16 is exactly 0")
    values["encleak_gmin_spread"] = max(spreads)
    return values


def main():
    return main_for("encleak", lambda *run: measure(cells.cell(CELL), *run))


if __name__ == "__main__":
    sys.exit(main())
