import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / os.environ.get("WC_BUILD", "build")
KIT = Path(os.environ.get("PDK_ROOT", "")) / "sky130A"
TECH_LEF = KIT / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
LAYER_MAP = KIT / "libs.tech/klayout/tech/sky130A.map"
TOP = "wc_pprow8"


class StreamError(Exception):
    pass


def masters(def_path):
    text = def_path.read_text()
    section = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if section is None:
        raise StreamError(f"{def_path}: no COMPONENTS section")
    return sorted(set(re.findall(r"^\s*-\s+\S+\s+(\S+)", section[1], re.M)))


def cell_views(names):
    """Each master's LEF and the GDS that Magic wrote from its .mag."""
    lefs, layouts = [], []
    for name in names:
        folder = BUILD / "cells" / name
        gds, lef = folder / f"{name}.magic.gds", folder / f"{name}.lef"
        for path in (gds, lef):
            if not path.is_file():
                raise StreamError(f"{TOP} places {name}, but {path} is missing")
        layout = db.Layout()
        layout.read(str(gds))
        if not layout.has_cell(name):
            raise StreamError(f"{gds} holds no cell named {name}")
        lefs.append(str(lef))
        layouts.append(layout)
    return lefs, layouts


def reader_options(lefs, layouts):
    config = db.LEFDEFReaderConfiguration()
    config.map_file = str(LAYER_MAP)
    config.read_all_layers = False
    config.lef_files = [str(TECH_LEF)] + lefs
    config.macro_layouts = layouts
    config.macro_resolution_mode = 0
    config.dbu = 0.001
    config.produce_cell_outlines = False
    config.produce_placement_blockages = False
    config.produce_regions = False
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    return options


def stream(def_path, gds_path):
    names = masters(def_path)
    lefs, layouts = cell_views(names)
    layout = db.Layout()
    layout.read(str(def_path), reader_options(lefs, layouts))

    # Cells left empty
    # A master that KLayout could not find among the cell layouts becomes an
    # empty ghost cell and would stream out silently, so it is refused here.
    top = layout.cell(TOP)
    if top is None:
        raise StreamError(f"{def_path} does not describe {TOP}")
    held = {layout.cell(index).name: layout.cell(index) for index in top.called_cells()}
    for name in names:
        cell = held.get(name)
        if cell is None or cell.is_ghost_cell() or cell.bbox().empty():
            raise StreamError(f"{gds_path.name} would hold no layout of {name}")

    layout.write(str(gds_path))
    return len(names)


def main():
    block = BUILD / "block"
    def_path, gds_path = block / f"{TOP}.def", block / f"{TOP}.gds"
    try:
        for path in (TECH_LEF, LAYER_MAP):
            if not path.is_file():
                raise StreamError(f"{path} is missing; PDK_ROOT must hold sky130A")
        if not def_path.is_file():
            raise StreamError(f"{def_path} is missing; run block/row.tcl first")
        count = stream(def_path, gds_path)
    except StreamError as error:
        print(f"stream: {error}", file=sys.stderr)
        return 1
    print(f"stream: {gds_path.relative_to(ROOT)} with {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
