import functools
from pathlib import Path

from liberty.parser import parse_liberty


class LibertyError(Exception):
    pass


@functools.lru_cache(maxsize=16)
def _parse(path, stamp):
    try:
        return parse_liberty(Path(path).read_text())
    except Exception as error:
        raise LibertyError(f"{path}: cannot be read as Liberty ({error})") from None


def library(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: Liberty file not found")
    status = path.stat()
    return _parse(str(path.resolve()), (status.st_mtime_ns, status.st_size))


def cell(path, name):
    found = [group for group in library(path).get_groups("cell")
             if group.args and str(group.args[0]).strip('"') == name]
    if not found:
        raise LibertyError(f"{path}: no cell {name}")
    return found[0]


def entry(group, table, point, where=""):
    """One value of a table; a one-row table is indexed by the first coordinate only."""
    try:
        values = group.get_group(table).get_array("values")
        if values.shape[0] == 1:
            return float(values[0][point[0]])
        return float(values[point[0]][point[1]])
    except (AssertionError, AttributeError, IndexError, TypeError, ValueError):
        raise LibertyError(f"{where or group.group_name}: no {table} table with an entry at {point}") from None


def index(library_group, template_name, point):
    """Axis values of a table template at a point, one per coordinate the template has."""
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library_group.get_groups(kind):
            if group.args and str(group.args[0]) == template_name:
                axes = []
                for number, position in enumerate(point, 1):
                    if group[f"index_{number}"] is None:
                        break
                    axes.append(float(group.get_array(f"index_{number}")[0][position]))
                return tuple(axes)
    raise LibertyError(f"no table template '{template_name}'")
