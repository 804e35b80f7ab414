import re
from pathlib import Path

from . import template

ROOT = template.ROOT

# TABLE ENTRIES QUOTED BY THE VERILOG AND THE DATASHEET
SPECIFY_POINT = (2, 2)       # 0.05 ns input slew, 0.002 pF load
CONSTRAINT_POINT = (1, 1)    # 0.1 ns on the enable and on the data pin


class ViewError(Exception):
    pass


def cell_dir(name, cells_root=None):
    return Path(cells_root or ROOT / "cells") / name


def area(name, cells_root=None):
    """um2, from the SIZE of the committed LEF."""
    lef = cell_dir(name, cells_root) / f"{name}.lef"
    if not lef.is_file():
        raise ViewError(f"{lef}: LEF of {name} not found")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", lef.read_text(), re.MULTILINE)
    if not match:
        raise ViewError(f"{lef}: no SIZE line")
    return round(float(match.group(1)) * float(match.group(2)), 6)
