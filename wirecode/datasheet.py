import math
import os
from collections.abc import Mapping
from pathlib import Path

import jinja2

from . import cells, liberty_reader, netlist, template
from .bench import figures, table
from .char.corners import CORNERS
from .views import CONSTRAINT_POINT, ROOT, SPECIFY_POINT, ViewError, area, cell_dir

TEMPLATES = Path(__file__).resolve().parent / "templates"
LIBERTY = {corner: ROOT / "lib" / f"{CORNERS[corner].library}.lib" for corner in CORNERS}
KIT_TABLE = ROOT / "doc" / "kit.csv"
THRESHOLD = {"nfet_01v8": "standard", "pfet_01v8": "standard", "pfet_01v8_hvt": "high"}
RAIL_USE = {"power": "power rail", "ground": "ground rail"}
PICTURE_WIDTH = 400
PICTURE_HEIGHT = 1100     # keeps the one-site fill from becoming a strip three thousand pixels tall
UNITS = ("1ns", "1V", "1nW", ["1", "pf"])   # so pF, pJ and nW become fF, fJ and pW by a factor of 1000
SITE_WORDS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven", 8: "eight",
              9: "nine"}
CONSTRAINTS = {"setup_falling": "{pin} setup to {related} falling", "hold_falling": "{pin} hold after {related} falling",
               "setup_rising": "{pin} setup to {related} rising"}
THREE_STATE = {"three_state_enable": "enable", "three_state_disable": "disable"}
PULSES = {"rise_constraint": "least {related} high pulse", "fall_constraint": "least {related} low pulse"}

# NOTES
CONSTRAINT_NOTES = {
    "wc_pre_1": "The least G high pulse is the cell's own, with 0.5 fF on its outputs. `wc_pprow8` fails at it: Z "
                "is not cleared and no operand is latched.",
}
PHYSICAL = ("lclayout makes only cells with transistors, so wirecode/layout.py draws this one with the same band "
            "code that finishes the logic cells.")
NOTES = {
    "wc_inv_1": ["The cell takes three sites. In two, the poly contact of A sits between the drains and no li1 "
                 "path for Y keeps li.3 (0.17 um) from it, so lclayout places the transistors in the second "
                 "column."],
    "wc_tap_1": [PHYSICAL,
                 "Each tap sits in an island of its own implant that keeps 0.38 um of the other implant all "
                 "round (nsdm.2, psdm.2). No island can then meet an island or a band edge of a cell in the "
                 "next row or column, whatever the offset."],
    "wc_fill_1": [PHYSICAL],
    "wc_genc_1": ["lclayout 0.0.18 (placer meta, router dijkstra, 100 iterations, hash seed 0) had not finished "
                  "placing the 30 transistors after 600 s, when we stopped it, so cells/wc_genc_1/wc_genc_1.py "
                  "draws the cell.",
                  "The cell takes 21 sites. In each device row eight nets sit at an odd number of diffusion ends, so "
                  "each row needs four strips and three diffusion breaks, and 15 gate columns and 3 breaks fill 18 "
                  "of the 21 columns. The 1.0 um gate of MP14 and its width step to MP13 take two more.",
                  "COR's pull-up has its Z device at the COR end, 0.42 um wide and 1.0 um long, and its AN device "
                  "at VDD. While Z = 1 the cell holds COR low, and at ss the reverse-biased p drain on COR and the "
                  "off Z device then leak more than the released outputs save, so the drain is one contacted end "
                  "of a 0.42 um strip and the long channel cuts the subthreshold current. With the AN device at VDD "
                  "the node between the two stays at VDD while A = 1, and its drain does not leak. At tt and ff, "
                  "where subthreshold current dominates, the full supply across the off Z device costs part of "
                  "the saving. The length is 1.0 um, because the kit's ss model gives an off 0.42 um hvt device "
                  "microamps of current at 0.45 and 0.5 um, and at 0.6 um stops every transient (Pclm of "
                  "phighvt_model.45 is not positive). COR rises through the long device, so its rise is the "
                  "slowest arc of the cell (A to COR under Timing and power).",
                  "OT and OTN leave through three-state stages, each with a `pfet_01v8_hvt` header on Z and an "
                  "`nfet_01v8` footer on ZN at the rails, so both float while Z = 1. The node between an enable "
                  "and its data device follows the released output, so the enable delay does not depend on what "
                  "happened while the output was released. The XNOR, its input complements, NEG and COR stay on "
                  "the real rails. A first version gated the whole XNOR behind one "
                  "header and footer, as Fig. 8 of the paper does. Extracted, its released outputs still followed "
                  "the charge left on the virtual rails (0.28 V against a pull to 0 after 2.6 ns in signoff's logic "
                  "check), its wake energy and enable delays depended on what happened while it slept, and at ss "
                  "it leaked more gated than with its switches on (1.017 at 111), because at 100 C the diffusions "
                  "on the drooping virtual rails leaked more than the XNOR's subthreshold current saved.",
                  "X joins the XNOR's outputs to the gates of the OT stage and the Y inverter through a met1 strap, "
                  "which the LEF covers with OBS. Every pin is on li1 only.",
                  "Z reaches both headers over the p strips and ZN both footers under the n strips, on poly beside "
                  "the rails, about 25 and 21 squares from their contacts to the OTN stage. The X and Y devices of "
                  "the stages sit 0.23 um in from the rails to clear this poly.",
                  "COR is written A & !Z in Liberty and Verilog. With the legal pair Z ^ ZN it is the A & ZN of the "
                  "plan, and the cell makes it as a NOR2 of AN and Z."],
    "wc_pre_1": ["lclayout 0.0.18 (placer meta, router dijkstra, 100 iterations, hash seed 0) had not finished "
                 "placing the 40 transistors after 40 CPU minutes, when we stopped it, so cells/wc_pre_1/wc_pre_1.py "
                 "draws the cell.",
                 "The cell takes 26 sites, in five diffusion strips with four breaks, and a fifth break in column 11 "
                 "carries the met1 strap that joins the n and p sides of EQN. The GE inverter (0.84 um and 1.00 um) "
                 "stands alone, because its wide devices leave room for a poly contact only in a band 0.1 um high. "
                 "A first drawing at 25 sites passed DRC and LVS, but OpenROAD's router found no access point on "
                 "its G pin, so we use this one, whose met1 keeps 0.14 um from every pin's landing.",
                 "A, B, AN, BN, EQN, RN, S, Z and GEN cross the cell on met1, which the LEF covers with OBS where "
                 "it is no pin. Every pin is reached on li1 at its labelled track crossing.",
                 "Liberty describes Z with a statetable over A, B, C, G and RN, with Z = IQ, ZN = !IQ and GE as a "
                 "plain function. A latch group with enable G, data_in EQ and preset EQ | !RN would make A, B and "
                 "C asynchronous pins in OpenSTA, which then drops the falling bus-to-Z arc and leaves a late bus "
                 "untimed (C3). With the statetable, A, B, C and RN have combinational arcs to Z, ZN and GE, G "
                 "has a rising_edge arc to Z and ZN and a combinational arc to GE, and the bus has three checks "
                 "against G.",
                 "setup_falling and hold_falling of A, B and C against G are the latch's own, the least times "
                 "for which Z keeps the value that the bus and G give in that order. setup_rising is the time "
                 "the bus must settle before G rises, so that EQ has settled when the row wakes. It is the least "
                 "time at which no output that must stand moves by half its swing (GE stays low when the bus "
                 "enters 0X) and no output that switches after G is more than 10% later than with the bus long "
                 "settled. OpenSTA reports a bus that arrives later than that against G rising as a violation "
                 "(tests/test_pre_sta.py). signoff simulates the first two, and leaves setup_rising out, since "
                 "by the function the order of the bus and G rising decides nothing.",
                 "Bus paths that STA does not time: RN has no recovery or removal check against G, and while "
                 "G = 0 a bus that passes through 000 or 111 on its way sets Z, which parks the row until G "
                 "rises. Neither changes the next product, since Z is evaluated again as G rises, but a bus "
                 "that enters 0X while G = 0 forces the current product to 0 at once.",
                 "The constraint tables have two points on each axis (0.02 and 0.5 ns), and the delay tables "
                 "come from the side states that were slowest when every state was run at the two ends of the "
                 "table."],
    "wc_gsw_1": ["lclayout 0.0.18 (placer meta, which took its Euler placer, router dijkstra, 100 iterations, hash "
                 "seed 0) had not finished placing the 26 transistors after 30 CPU minutes, when we stopped it, so "
                 "cells/wc_gsw_1/wc_gsw_1.py draws the cell.",
                 "The header is 16 fingers of `pfet_01v8_hvt` at 1.15 um (18.4 um) and the footer 10 fingers of "
                 "`nfet_01v8` at 0.86 um (8.6 um), the tallest strips the template allows, in 17 sites. They were "
                 "sized so that five decoder XORs on VVDD and VVSS, switching together into 5 fF each, are at most "
                 "10% slower than on the real rails. In ngspice runs of the extracted cell with five stand-in XORs "
                 "the worst event was 1.100 times the real-rail delay at tt, 1.105 at ss and 1.102 at ff.",
                 "The header is on `pfet_01v8_hvt`, as every pull-up of the library. A `pfet_01v8` header meets the "
                 "same delay with 14 fingers, two sites less, but leaks 175 times more on its own at tt and 600 times "
                 "more at ss, which would leave the footer alone to hold the group's leakage down. The wake costs "
                 "little either way: after a long sleep VVDD sits at 1.57 to 1.77 V and VVSS at 0.37 to 0.48 V at "
                 "tt, and from Z falling through 50% (50 ps edges) both rails are within 10% of theirs in 31 ps at "
                 "tt, 29 ps at ss and 35 ps at ff.",
                 "Asleep, a group of five stand-in XORs draws 0.67 to 0.79 pW at tt against 21 to 42 pW on the real "
                 "rails, but 46 to 84 pW at ss against 48 to 90 pW, because at 100 C the XORs' p diffusions leak "
                 "into the n-well, which stays on VDD. Gating a group saves little at ss.",
                 "Z and ZN load the pre-encoder with 20 fF and 12 fF, the gates of the header and footer.",
                 "VVDD and VVSS have no function in Liberty, and signoff leaves them open (C1). The `gsw` bench "
                 "stands in for signoff's logic and arcs checks with binding rows: the Z level that turns the "
                 "header on, the ZN level that turns the footer on, and the on-resistance of each at a 50 mV "
                 "drop.",
                 "With VVDD and VVSS open, the cell alone leaks less than 0.01 pW at every corner, the noise "
                 "of ngspice's operating point, so its Liberty leakage can lie a few fW below zero."],
    "wc_dlat_1": ["lclayout could not route the latch. On the 0.24 um grid, hash seed 2 converged and then stopped "
                  "on an assertion in lclayout's router, and seeds 0, 1, 3 and 4 had not converged after about "
                  "200 iterations when we stopped them. On a 0.12 um grid, seed 0 stopped on the same assertion. "
                  "The cell is therefore drawn by cells/wc_dlat_1/wc_dlat_1.py and finished by the same Magic "
                  "step as the others.",
                  "Each device row needs one diffusion break, which is why the cell takes nine sites.",
                  "Two met1 straps inside the cell join the n and p sides of GN and of DN. They are covered by "
                  "OBS in the LEF.",
                  "The n and p sides of M meet only through the gate poly of the storage inverter, "
                  "which adds a little poly resistance between the two drains of M.",
                  "The output inverter is 0.42 um / 0.65 um, because Q drives the encoder and decoder inputs of "
                  "its own row and energy per transition counts more than drive here."],
}


class DatasheetError(ViewError):
    pass


def figure(value):
    """Three significant figures, without an exponent."""
    if value == 0:
        return "0"
    digits = 2 - math.floor(math.log10(abs(value)))
    rounded = round(value, digits)
    digits = 2 - math.floor(math.log10(abs(rounded)))
    return f"{round(value, digits):.{max(digits, 0)}f}"


def _shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        pass
    try:
        return "$PDK_ROOT/" + str(path.relative_to(template.pdk_root()))
    except ValueError:
        return str(path)


def _liberty_paths(liberty_paths):
    if liberty_paths is None:
        return dict(LIBERTY)
    if isinstance(liberty_paths, Mapping):
        paths = {corner: Path(path) for corner, path in liberty_paths.items()}
    else:
        paths = {corner: Path(path) for corner, path in zip(CORNERS, liberty_paths)}
    missing = [corner for corner in CORNERS if corner not in paths]
    if missing:
        raise DatasheetError(f"no Liberty file given for corner {', '.join(missing)}")
    return {corner: paths[corner] for corner in CORNERS}


# LIBERTY
def _library(path):
    library = liberty_reader.library(path)
    units = (str(library["time_unit"]).strip('"'), str(library["voltage_unit"]).strip('"'),
             str(library["leakage_power_unit"]).strip('"'),
             [str(word).lower() for word in (library.get_attributes("capacitive_load_unit") or [[]])[0]])
    if units != UNITS:
        raise DatasheetError(f"{path}: units are {units}, the datasheet reads {UNITS}")
    return library


def _point(library, group, table, path):
    try:
        return liberty_reader.index(library, str(group.get_group(table).args[0]), SPECIFY_POINT)
    except liberty_reader.LibertyError as error:
        raise DatasheetError(f"{path}: {error}") from None


def _arcs(library, cell, path, name):
    arcs, points = [], set()
    for pin in cell.get_groups("pin"):
        output = str(pin.args[0])
        energy = {str(group["related_pin"]).strip('"'): group for group in pin.get_groups("internal_power")}
        for timing in pin.get_groups("timing"):
            if not timing.get_groups("cell_rise") and not timing.get_groups("cell_fall"):
                continue
            related = str(timing["related_pin"]).strip('"')
            where = f"{path}: {name} {related} to {output}"
            kind = str(timing["timing_type"] or "combinational")
            if kind in THREE_STATE:
                # a released output has no internal energy of its own in Liberty
                points.add(_point(library, timing, "cell_rise", path))
                arcs.append({"name": f"{related} to {output} ({THREE_STATE[kind]})",
                             "rise": liberty_reader.entry(timing, "cell_rise", SPECIFY_POINT, where),
                             "fall": liberty_reader.entry(timing, "cell_fall", SPECIFY_POINT, where),
                             "energy": None})
                continue
            if related not in energy:
                raise DatasheetError(f"{where} has no internal_power")
            # an edge the arc never makes, such as Z rising after G, has no table
            made = [edge for edge in ("rise", "fall") if timing.get_groups(f"cell_{edge}")]
            powers = [liberty_reader.entry(energy[related], f"{edge}_power", SPECIFY_POINT, where) for edge in made]
            points.add(_point(library, timing, f"cell_{made[0]}", path))
            points.add(_point(library, energy[related], f"{made[0]}_power", path))
            arcs.append({"name": f"{related} to {output}" + ("" if len(made) == 2 else f" ({made[0]} only)"),
                         "rise": liberty_reader.entry(timing, "cell_rise", SPECIFY_POINT, where) if "rise" in made else None,
                         "fall": liberty_reader.entry(timing, "cell_fall", SPECIFY_POINT, where) if "fall" in made else None,
                         "energy": sum(powers) / len(powers) * 1e3})
    if len(points) > 1:
        raise DatasheetError(f"{path}: the tables of {name} have different indices")
    return arcs, points.pop() if points else None


def _constraints(library, cell, path, name):
    """Columns (label, ns) at CONSTRAINT_POINT; setup and hold take the greater of data rising and falling."""
    columns, slews = [], {}

    def slew(pin, value):
        if slews.setdefault(pin, value) != value:
            raise DatasheetError(f"{path}: the constraint tables of {name} take {pin} at different slews")

    for pin in cell.get_groups("pin"):
        constrained = str(pin.args[0])
        for timing in pin.get_groups("timing"):
            kind = str(timing["timing_type"] or "combinational")
            if kind in ("combinational", "rising_edge", "falling_edge") or kind in THREE_STATE:
                continue
            related = str(timing["related_pin"]).strip('"')
            where = f"{path}: {name} {kind} of {constrained} against {related}"
            if kind in CONSTRAINTS:
                values = [liberty_reader.entry(timing, table_name, CONSTRAINT_POINT, where)
                          for table_name in ("rise_constraint", "fall_constraint")]
                columns.append((CONSTRAINTS[kind].format(pin=constrained, related=related), max(values)))
                for table_name in ("rise_constraint", "fall_constraint"):
                    axes = liberty_reader.index(library, str(timing.get_group(table_name).args[0]),
                                                CONSTRAINT_POINT)
                    if len(axes) != 2:
                        raise DatasheetError(f"{where}: {table_name} has {len(axes)} axes, not 2")
                    slew(related, axes[0])
                    slew(constrained, axes[1])
            elif kind == "min_pulse_width":
                tables = [table_name for table_name in PULSES if timing.get_groups(table_name)]
                if not tables:
                    raise DatasheetError(f"{where}: no rise_constraint or fall_constraint table")
                for table_name in tables:
                    columns.append((PULSES[table_name].format(related=related),
                                    liberty_reader.entry(timing, table_name, CONSTRAINT_POINT, where)))
                    axes = liberty_reader.index(library, str(timing.get_group(table_name).args[0]),
                                                CONSTRAINT_POINT)
                    slew(related, axes[0])
            else:
                raise DatasheetError(f"{where}: the datasheet has no column for {kind}")
    return columns, slews


# ENABLE OF THE OPERAND LATCHES
GE_FANOUT = 11            # wc_dlat_1 enables on GE in the row: eight for X and three for the triplet
GE_SLEW = 0.1             # ns on G


def _interpolated(library, timing, table, slew, load, where):
    """A delay table read at (slew, load), linearly between its index points."""
    axes = [liberty_reader.index(library, str(timing.get_group(table).args[0]), (k, k)) for k in range(7)]
    slews, loads = [axis[0] for axis in axes], [axis[1] for axis in axes]

    def bracket(values, value):
        k = max(0, min(len(values) - 2, sum(v <= value for v in values) - 1))
        return k, (value - values[k]) / (values[k + 1] - values[k])

    (i, a), (j, b) = bracket(slews, slew), bracket(loads, load)
    entry = [[liberty_reader.entry(timing, table, (i + di, j + dj), where) for dj in (0, 1)] for di in (0, 1)]
    return ((1 - a) * ((1 - b) * entry[0][0] + b * entry[0][1]) + a * ((1 - b) * entry[1][0] + b * entry[1][1]))


def ge_fall(path):
    """(load in pF, G to GE fall in ns) with the row's latch enables on GE, from one Liberty file."""
    library = _library(path)
    latch = liberty_reader.cell(path, "wc_dlat_1")
    enable = [pin for pin in latch.get_groups("pin") if str(pin.args[0]) == "G"]
    if not enable or enable[0]["capacitance"] is None:
        raise DatasheetError(f"{path}: wc_dlat_1 has no capacitance on G")
    load = GE_FANOUT * float(enable[0]["capacitance"])
    for pin in liberty_reader.cell(path, "wc_pre_1").get_groups("pin"):
        if str(pin.args[0]) != "GE":
            continue
        for timing in pin.get_groups("timing"):
            if str(timing["related_pin"]).strip('"') == "G":
                where = f"{path}: wc_pre_1 G to GE"
                return load, _interpolated(library, timing, "cell_fall", GE_SLEW, load, where)
    raise DatasheetError(f"{path}: wc_pre_1 has no arc from G to GE")


def _corner(corner, path, name):
    library = _library(path)
    cell = liberty_reader.cell(path, name)
    arcs, point = _arcs(library, cell, path, name)
    constraints, slews = _constraints(library, cell, path, name)
    capacitance = {str(pin.args[0]): float(pin["capacitance"]) * 1e3
                   for pin in cell.get_groups("pin") if pin["capacitance"] is not None}
    return {"name": corner, "library": _shown(path), "voltage": float(library["nom_voltage"]),
            "temperature": float(library["nom_temperature"]), "arcs": arcs, "point": point,
            "constraints": constraints, "slews": slews,
            "leakage": float(cell["cell_leakage_power"] or 0) * 1e3, "capacitance": capacitance}


# KIT TABLE
def _beside_kit(cell, path):
    if cell.kit is None:
        return None
    values = table.read(path)

    def value(item, corner):
        if (item.name, corner) not in values:
            raise DatasheetError(f"{path}: no {item.name} at {corner}; 'make update' copies it from signoff's "
                                 "spec/values.csv")
        return values[(item.name, corner)]

    listed = figures.figures(cell)
    ours = [item for item in listed if item.side == "wc"]
    theirs = {item.name.removeprefix(f"{cell.kit.short}_kit_"): item for item in listed if item.side == "kit"}
    ratios = {item.name: item for item in listed if not item.side}
    rows, paired = [], set()
    for item in ours:
        stem = item.name.removeprefix(f"{cell.kit.short}_wc_")
        if stem not in theirs:
            raise DatasheetError(f"{cell.name}: the kit bench lists {item.name} without a counterpart for "
                                 f"{cell.kit.cell}")
        ratio = ratios.get(f"{cell.kit.short}_{stem.rsplit('_', 1)[0]}_ratio")
        if ratio:
            paired.add(ratio.name)
        rows.append({"label": f"{item.about.removeprefix(cell.name + ' ')} ({item.unit})",
                     "ours": value(item, "tt"), "theirs": value(theirs[stem], "tt"),
                     "ratio": value(ratio, "tt") if ratio else None})

    # ratios of a mean, such as delay over rise and fall
    for ratio in ratios.values():
        if ratio.name not in paired:
            rows.append({"label": ratio.about.split(", ", 1)[-1], "ours": None, "theirs": None,
                         "ratio": value(ratio, "tt")})

    binding = [{"label": item.about.split(", ", 1)[-1], "values": [value(item, corner) for corner in CORNERS]}
               for item in listed if item.name in figures.BINDING]
    return {"cell": cell.kit.cell, "rows": rows, "binding": binding, "table": _shown(path)}


# CELL
def behaviour(path, name):
    """What the cell does, from the first line of its CDL, '* <name>: <in words>'."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: CDL not found")
    lines = path.read_text().splitlines()
    prefix = f"* {name}: "
    if not lines or not lines[0].startswith(prefix) or not lines[0][len(prefix):].strip():
        raise DatasheetError(f"{path}: the first line must be '{prefix}<what the cell does>'")
    words = lines[0][len(prefix):].strip().rstrip(".")
    return words[0].upper() + words[1:] + "."


def _devices(name):
    path = cell_dir(name) / f"{name}.cdl"
    cdl = netlist.read_cdl(path, name)
    return _shown(path), [{"name": d.name, "model": d.model, "width": d.width, "length": d.length,
                           "threshold": THRESHOLD[d.model]} for d in cdl.devices]


def _listed(items):
    items = list(items)
    return " and ".join([", ".join(items[:-1]), items[-1]] if len(items) > 1 else items)


def _slews(slews):
    return _listed(f"{value:g} ns on {pin}" for pin, value in slews.items())


def render(name, liberty_paths=None, kit_table=None):
    cell = cells.cell(name)
    corners, devices, cdl, kit = [], [], None, None
    if cell.kind != "physical":
        paths = _liberty_paths(liberty_paths)
        corners = [_corner(corner, path, name) for corner, path in paths.items()]
        if len({c["point"] for c in corners}) > 1:
            raise DatasheetError(f"{name}: the corners' Liberty tables have different indices")
        if len({tuple(arc["name"] for arc in c["arcs"]) for c in corners}) > 1:
            raise DatasheetError(f"{name}: the corners' Liberty files have different timing arcs")
        if len({(tuple(label for label, _ in c["constraints"]), tuple(c["slews"].items())) for c in corners}) > 1:
            raise DatasheetError(f"{name}: the corners' Liberty files have different constraints")
        cdl, devices = _devices(name)
        kit = _beside_kit(cell, kit_table or KIT_TABLE)

    tech = template.load()
    cell_area = area(name)
    sites = round(cell_area * 1e6 / (tech.unit_cell_width * tech.unit_cell_height))
    lef = _shown(cell_dir(name) / f"{name}.lef")
    functions = [f"{key} = {value}" for key, value in cell.functions.items()]

    typical = corners[0]["capacitance"] if corners else {}
    pins = []
    for pin in cell.pins:
        own = [f"`{f}`" for f in functions if f.split(" = ")[0].split(".")[0] == pin.name]
        if pin.use != "signal":
            use = RAIL_USE[pin.use]
        else:
            use = ", ".join(own) or "signal"
        capacitance = typical.get(pin.name) if pin.direction == "input" else None
        pins.append({"name": pin.name, "direction": pin.direction, "use": use,
                     "capacitance": figure(capacitance) if capacitance is not None else ""})

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), trim_blocks=True,
                                     lstrip_blocks=True, undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    environment.filters["figure"] = figure
    page = environment.get_template("datasheet.md.j2")
    return page.render(name=name, role=cell.role, behaviour=behaviour(cell_dir(name) / f"{name}.cdl", name),
                       physical=cell.kind == "physical", pins=pins, devices=devices, cdl=cdl, area=cell_area, lef=lef, site_count=sites,
                       sites=SITE_WORDS.get(sites, str(sites)),
                       width=tech.unit_cell_width * sites / 1000, height=tech.unit_cell_height / 1000,
                       corners=corners, libraries=_listed(c["library"] for c in corners),
                       point=corners[0]["point"] if corners else None, index=SPECIFY_POINT,
                       constraint_index=CONSTRAINT_POINT,
                       constraint_slews=_slews(corners[0]["slews"]) if corners else "",
                       notes=NOTES.get(name, []), constraint_note=CONSTRAINT_NOTES.get(name), kit=kit,
                       ge=[(corner, *ge_fall(path)) for corner, path in _liberty_paths(liberty_paths).items()]
                       if name == "wc_pre_1" else None, ge_fanout=GE_FANOUT, ge_slew=GE_SLEW)


def picture(name, gds_path, png_path):
    """PNG of the cell on white, every layer shown, about PICTURE_WIDTH pixels wide."""
    from klayout import lay

    gds_path, png_path = Path(gds_path), Path(png_path)
    if not gds_path.is_file():
        raise DatasheetError(f"{gds_path}: GDS of {name} not found; run 'wirecode views {name}' first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds_path), True)
    layout = view.cellview(index).layout()
    top = layout.cell(name)
    if top is None:
        raise DatasheetError(f"{gds_path}: no cell {name}")
    view.select_cell(top.cell_index(), index)
    view.add_missing_layers()
    view.max_hier()

    box = top.dbbox()
    scale = min(PICTURE_WIDTH / box.width(), PICTURE_HEIGHT / box.height())
    width, height = round(box.width() * scale), round(box.height() * scale)
    view.resize(width, height)
    view.zoom_fit()

    # KLayout picks the image format from the name, so the temporary file keeps .png
    temporary = png_path.with_name(f".{png_path.stem}.tmp.png")
    try:
        view.save_image(str(temporary), width, height)
        os.replace(temporary, png_path)
    finally:
        temporary.unlink(missing_ok=True)
    return png_path
