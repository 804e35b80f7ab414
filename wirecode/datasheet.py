import math
import os
from collections.abc import Mapping
from pathlib import Path

import jinja2

from . import cells, kit, netlist, template, views
from .char.corners import CORNERS

TEMPLATES = Path(__file__).resolve().parent / "templates"
LIBERTY = {corner: views.ROOT / "lib" / f"{CORNERS[corner].library}.lib" for corner in CORNERS}
THRESHOLD = {"nfet_01v8": "standard", "pfet_01v8": "standard", "pfet_01v8_hvt": "high"}
RAIL_USE = {"power": "power rail", "ground": "ground rail"}
PICTURE_WIDTH = 400
PICTURE_HEIGHT = 1100     # keeps the one-site fill from becoming a strip three thousand pixels tall
UNITS = ("1ns", "1V", "1nW", ["1", "pf"])   # so pF, pJ and nW become fF, fJ and pW by a factor of 1000
SITE_WORDS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six"}

# EXCEPTIONS
PHYSICAL = ("The cell has no transistors, so lclayout does not make it. It is drawn by wirecode/layout.py "
            "with the same band code that finishes the logic cells.")
NOTES = {
    "wc_inv_1": ["The cell takes three sites. In two, the poly contact of A sits between the drains and no li1 "
                 "path for Y keeps li.3 (0.17 um) from it, so lclayout places the transistors in the second "
                 "column."],
    "wc_tap_1": [PHYSICAL,
                 "Each tap sits in an island of its own implant that keeps 0.38 um of the other implant all "
                 "round (nsdm.2, psdm.2). No island can then meet an island or a band edge of a cell in the "
                 "next row or column, whatever the offset."],
    "wc_fill_1": [PHYSICAL],
    "wc_dlat_1": ["lclayout could not route the latch, so cells/wc_dlat_1/wc_dlat_1.py draws it and the same "
                  "Magic step finishes it. The layout is nine sites wide, because each device row needs one "
                  "diffusion break.",
                  "Two met1 straps inside the cell join the n and p sides of GN and of DN. They are covered by "
                  "OBS in the LEF.",
                  "The n and p sides of M meet only through the gate poly of the storage inverter, "
                  "which adds a little poly resistance between the two drains of M.",
                  "The output inverter is 0.42 um / 0.65 um, because Q drives the encoder and decoder inputs of "
                  "its own row and energy per transition counts more than drive here."],
}


class DatasheetError(views.ViewError):
    pass


# KIT COUNTERPARTS: our arc (input, output) and the kit cell's
KIT = {
    "wc_inv_1": ("sky130_fd_sc_hd__inv_1", [("A", "Y", "A", "Y")]),
    "wc_dlat_1": ("sky130_fd_sc_hd__dlxtp_1", [("D", "Q", "D", "Q"), ("G", "Q", "GATE", "Q")]),
}
KIT_POINT = (0.05, 0.002)     # ns input slew, pF load


def beside_kit(name, liberty_path):
    """Rows of our figure against the kit cell's, at tt, both read from Liberty at KIT_POINT."""
    if name not in KIT:
        return None
    kit_cell, arcs = KIT[name]
    rows = []
    try:
        for ours_in, ours_out, kit_in, kit_out in arcs:
            ours = kit.figures(liberty_path, name, ours_in, ours_out, *KIT_POINT)
            theirs = kit.figures(kit.kit_liberty(), kit_cell, kit_in, kit_out, *KIT_POINT)
            if not rows:
                rows.append(("area (um2)", ours["area"], theirs["area"]))
                rows.append(("leakage (pW)", ours["leakage_nw"] * 1e3, theirs["leakage_nw"] * 1e3))
            rows.append((f"{ours_in} to {ours_out} rise (ns)", ours["cell_rise"], theirs["cell_rise"]))
            rows.append((f"{ours_in} to {ours_out} fall (ns)", ours["cell_fall"], theirs["cell_fall"]))
            rows.append((f"{ours_in} to {ours_out} energy per transition (fJ)", ours["energy_pj"] * 1e3,
                         theirs["energy_pj"] * 1e3))
    except kit.KitError as error:
        raise DatasheetError(f"{name} beside {kit_cell}: {error}") from None
    return {"cell": kit_cell, "rows": rows, "liberty": _shown(kit.kit_liberty()), "ours": _shown(liberty_path),
            "slew": KIT_POINT[0], "load": KIT_POINT[1]}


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
    pdk = template.pdk_root()
    try:
        return str(path.resolve().relative_to(views.ROOT))
    except ValueError:
        pass
    try:
        return "$PDK_ROOT/" + str(path.relative_to(pdk))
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


def _read_cell(path, name):
    from liberty.parser import parse_liberty

    if not path.is_file():
        raise DatasheetError(f"{path}: Liberty file not found")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise DatasheetError(f"{path}: cannot be read ({error})") from None
    units = (str(library["time_unit"]).strip('"'), str(library["voltage_unit"]).strip('"'),
             str(library["leakage_power_unit"]).strip('"'),
             [str(word).lower() for word in (library.get_attributes("capacitive_load_unit") or [[]])[0]])
    if units != UNITS:
        raise DatasheetError(f"{path}: units are {units}, the datasheet reads {UNITS}")
    found = [c for c in library.get_groups("cell") if c.args and str(c.args[0]) == name]
    if not found:
        raise DatasheetError(f"{path}: no cell {name}; characterise it with 'wirecode char {name}'")
    return library, found[0]


def _entry(group, table, path, where):
    i, j = views.SPECIFY_POINT
    try:
        return float(group.get_group(table).get_array("values")[i][j])
    except (AssertionError, AttributeError, IndexError, TypeError, ValueError):
        raise DatasheetError(f"{path}: {where} has no 7 x 7 {table} table") from None


def _point(library, table, path):
    """Input slew and load at SPECIFY_POINT, from the table's template."""
    i, j = views.SPECIFY_POINT
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(kind):
            if group.args and str(group.args[0]) == table:
                return float(group.get_array("index_1")[0][i]), float(group.get_array("index_2")[0][j])
    raise DatasheetError(f"{path}: no table template '{table}'")


def _corner(corner, path, name):
    library, cell = _read_cell(path, name)
    arcs, points = [], set()
    for pin in cell.get_groups("pin"):
        output = str(pin.args[0])
        energy = {str(group["related_pin"]).strip('"'): group for group in pin.get_groups("internal_power")}
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            where = f"{name} {related} to {output}"
            if not timing.get_groups("cell_rise") and not timing.get_groups("cell_fall"):
                continue    # setup and hold arcs have constraint tables only
            if related not in energy:
                raise DatasheetError(f"{path}: {where} has no internal_power")
            rise_power = _entry(energy[related], "rise_power", path, where)
            fall_power = _entry(energy[related], "fall_power", path, where)
            for group, table in ((timing, "cell_rise"), (energy[related], "rise_power")):
                points.add(_point(library, str(group.get_group(table).args[0]), path))
            arcs.append({"name": f"{related} to {output}",
                         "rise": _entry(timing, "cell_rise", path, where),
                         "fall": _entry(timing, "cell_fall", path, where),
                         "energy": (rise_power + fall_power) / 2 * 1e3})
    if len(points) > 1:
        raise DatasheetError(f"{path}: the tables of {name} have different indices")
    capacitance = {str(pin.args[0]): float(pin["capacitance"]) * 1e3
                   for pin in cell.get_groups("pin") if pin["capacitance"] is not None}
    return {"name": corner, "library": _shown(path), "voltage": float(library["nom_voltage"]),
            "temperature": float(library["nom_temperature"]), "arcs": arcs,
            "leakage": float(cell["cell_leakage_power"] or 0) * 1e3,
            "capacitance": capacitance, "point": points.pop() if points else None}


def _devices(name):
    path = views.cell_dir(name) / f"{name}.cdl"
    cdl = netlist.read_cdl(path, name)
    return _shown(path), [{"name": d.name, "model": d.model, "width": d.width, "length": d.length,
                           "threshold": THRESHOLD[d.model]} for d in cdl.devices]


def _listed(items):
    items = list(items)
    return " and ".join([", ".join(items[:-1]), items[-1]] if len(items) > 1 else items)


def render(name, liberty_paths=None):
    cell = cells.cell(name)
    corners, devices, cdl = [], [], None
    if cell.kind != "physical":
        corners = [_corner(corner, path, name) for corner, path in _liberty_paths(liberty_paths).items()]
        if len({tuple(c["point"] or ()) for c in corners}) > 1:
            raise DatasheetError(f"{name}: the corners' Liberty tables have different indices")
        if len({tuple(arc["name"] for arc in c["arcs"]) for c in corners}) > 1:
            raise DatasheetError(f"{name}: the corners' Liberty files have different timing arcs")
        cdl, devices = _devices(name)

    tech = template.load()
    area = views.area(name)
    sites = round(area * 1e6 / (tech.unit_cell_width * tech.unit_cell_height))
    lef = _shown(views.cell_dir(name) / f"{name}.lef")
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
    return page.render(name=name, role=cell.role, physical=cell.kind == "physical",
                       function_text=_listed(f"`{f}`" for f in functions), pins=pins,
                       devices=devices, cdl=cdl, area=area, lef=lef, site_count=sites,
                       sites=SITE_WORDS.get(sites, str(sites)),
                       width=tech.unit_cell_width * sites / 1000, height=tech.unit_cell_height / 1000,
                       corners=corners, libraries=_listed(c["library"] for c in corners),
                       point=corners[0]["point"] if corners else None, index=views.SPECIFY_POINT,
                       notes=NOTES.get(name, []),
                       kit=beside_kit(name, _liberty_paths(liberty_paths)["tt"]) if cell.kind != "physical" else None)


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
