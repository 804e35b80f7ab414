import math
import sys
from pathlib import Path

from .. import cells
from .run import BenchError, copy_lines, main_for, ngspice, parse_echoes

CELL = "wc_gsw_1"
DROP = 0.05                      # V across a switch that is on
CLEAR = 10.0                     # least ratio of on to off current that settles a polarity


def copies(vdd):
    """(name, {pin: volts}) of every copy. z0 and z1 hold each virtual rail DROP from its own rail
    at both levels of Z, with ZN its complement; off holds each at the far rail with Z = 1."""
    near = {"VVDD": vdd - DROP, "VVSS": DROP}
    return [("z0", {"Z": 0.0, "ZN": vdd} | near),
            ("z1", {"Z": vdd, "ZN": 0.0} | near),
            ("off", {"Z": vdd, "ZN": 0.0, "VVDD": 0.0, "VVSS": vdd})]


def deck(cell, vdd, header, netlist):
    """One copy of the cell per state, each on its own supply, and one operating point."""
    lines = ["* wirecode gsw bench", f".include {header}", f".include {netlist}"]
    # the supply source takes another name, since VVDD's own source is vvvdd_<copy>
    for name, levels in copies(vdd):
        lines += copy_lines(cell, name, vdd, levels, supply="vsupply")
    lines += ["", ".control", "op"]

    # header current flows into the VVDD source, footer current out of the VVSS source
    for name, _ in copies(vdd):
        lines += [f"let flow = i(vvvdd_{name})", f'echo "current header_{name} $&flow"',
                  f"let flow = -i(vvvss_{name})", f'echo "current footer_{name} $&flow"']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def polarity(switch, low, high):
    """The control level (0 or 1) at which the switch carries the clearly larger current."""
    if high > CLEAR * max(low, 0.0) and high > 0:
        return 1
    if low > CLEAR * max(high, 0.0) and low > 0:
        return 0
    raise BenchError(f"the {switch} carries {low:.3e} A at level 0 and {high:.3e} A at level 1, "
                     f"neither {CLEAR:g} times the other")


def figures(currents, vdd):
    """Bench figures from the currents (A) of each switch in each copy."""
    odd = [name for name, flow in currents.items() if not math.isfinite(flow)]
    if odd:
        raise BenchError(f"no finite current printed for {', '.join(odd)}")
    values = {}

    # z0 is the on state of both switches in the catalogue, so a swapped switch reads as open here
    for switch in ("header", "footer"):
        flow = currents[f"{switch}_z0"]
        if flow <= 0:
            raise BenchError(f"the {switch} carries {flow:.3e} A with a {DROP * 1e3:g} mV drop in its on state")
        values[f"gsw_{switch}_on_ohm"] = DROP / flow
        values[f"gsw_{switch}_off_pw"] = currents[f"{switch}_off"] * vdd * 1e12

    values["gsw_header_on_z"] = polarity("header", currents["header_z0"], currents["header_z1"])
    values["gsw_footer_on_zn"] = polarity("footer", currents["footer_z1"], currents["footer_z0"])
    return values


def measure(cell, folder, vdd, header, netlist):
    output = ngspice(folder, deck(cell, vdd, header, netlist), "gsw")
    names = [f"{switch}_{name}" for name, _ in copies(vdd) for switch in ("header", "footer")]
    return figures(parse_echoes(output, "current", names, Path(folder) / "gsw.out"), vdd)


def main():
    return main_for("gsw", lambda *run: measure(cells.cell(CELL), *run))


if __name__ == "__main__":
    sys.exit(main())
