import functools
from pathlib import Path

import numpy

from . import template


class KitError(Exception):
    pass


def kit_liberty(corner="tt_025C_1v80"):
    root = template.pdk_root()
    return root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{corner}.lib"


def interpolate(index_1, index_2, values, x, y):
    """Bilinear interpolation in a Liberty table, values[i][j] at (index_1[i], index_2[j])."""
    index_1, index_2, values = numpy.asarray(index_1, float), numpy.asarray(index_2, float), numpy.asarray(values, float)
    if values.shape != (len(index_1), len(index_2)):
        raise KitError(f"table is {values.shape}, axes are {len(index_1)} x {len(index_2)}")
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise KitError(f"({x}, {y}) lies outside the table")
    i = min(max(numpy.searchsorted(index_1, x) - 1, 0), len(index_1) - 2)
    j = min(max(numpy.searchsorted(index_2, y) - 1, 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def _cell(library, name):
    found = [c for c in library.get_groups("cell") if c.args and str(c.args[0]).strip('"') == name]
    if not found:
        raise KitError(f"no cell {name} in the Liberty")
    return found[0]


def _axes(library, group):
    """Index vectors of a table, from the group itself or from its template."""
    axes = []
    for key in ("index_1", "index_2"):
        try:
            axes.append([float(v) for v in group.get_array(key).flatten()])
        except Exception:
            template = [t for t in library.get_groups("lu_table_template") + library.get_groups("power_lut_template")
                        if str(t.args[0]) == str(group.args[0])]
            if not template:
                raise KitError(f"no axes for table {group.group_name}") from None
            axes.append([float(v) for v in template[0].get_array(key).flatten()])
    return axes


@functools.lru_cache(maxsize=4)
def _parse(path, stamp):
    from liberty.parser import parse_liberty
    return parse_liberty(Path(path).read_text())


def figures(liberty_path, cell_name, related, output, slew, load):
    """Area, delays, internal energy per transition and leakage of one arc at one slew and load."""
    liberty_path = Path(liberty_path)
    if not liberty_path.is_file():
        raise KitError(f"{liberty_path}: not found")
    library = _parse(str(liberty_path), liberty_path.stat().st_mtime_ns)
    cell = _cell(library, cell_name)
    pins = {str(p.args[0]).strip('"'): p for p in cell.get_groups("pin")}
    if output not in pins:
        raise KitError(f"{liberty_path}: {cell_name} has no pin {output}")
    timings = [t for t in pins[output].get_groups("timing") if str(t["related_pin"]).strip('"') == related]
    powers = [p for p in pins[output].get_groups("internal_power") if str(p["related_pin"]).strip('"') == related]
    if not timings:
        raise KitError(f"{liberty_path}: {cell_name} has no arc from {related} to {output}")
    out = {"area": float(cell["area"]), "leakage_nw": float(cell["cell_leakage_power"])}
    for table in ("cell_rise", "cell_fall"):
        group = timings[0].get_group(table)
        index_1, index_2 = _axes(library, group)
        out[table] = interpolate(index_1, index_2, group.get_array("values"), slew, load)
    energies = []
    for table in ("rise_power", "fall_power"):
        if powers:
            group = powers[0].get_group(table)
            index_1, index_2 = _axes(library, group)
            energies.append(interpolate(index_1, index_2, group.get_array("values"), slew, load))
    out["energy_pj"] = sum(energies) / len(energies) if energies else None
    return out
