import shutil
from pathlib import Path

from . import datasheet, text_views
from .bench import table
from .char.corners import CORNERS
from .views import ROOT, ViewError, cell_dir

LAYOUT_VIEWS = (".mag", ".lef")
VALUES = Path("signoff") / "wirecode" / "spec" / "values.csv"    # under the build folder


def _copy(build_dir, name, file_name):
    source = build_dir / "cells" / name / file_name
    if not source.is_file():
        raise ViewError(f"{source}: not built; run 'wirecode views' first")
    shutil.copyfile(source, cell_dir(name) / file_name)


def update_layout(build_dir, names):
    """The layout views alone, which signoff extract reads before a new cell can be characterised."""
    for name in names:
        for suffix in LAYOUT_VIEWS:
            _copy(Path(build_dir), name, f"{name}{suffix}")


def update(build_dir, names):
    """Committed views, Liberty and kit table from the build, for a developer to commit."""
    build_dir = Path(build_dir)

    # KIT TABLE
    # It goes first, so that an update without a complete signoff run stops before it copies anything.
    (ROOT / "doc").mkdir(exist_ok=True)
    table.write(build_dir / VALUES, datasheet.KIT_TABLE, list(CORNERS))

    # LIBERTY
    libraries = sorted((build_dir / "lib").glob("*.lib"))
    if libraries:
        (ROOT / "lib").mkdir(exist_ok=True)
    for library in libraries:
        shutil.copyfile(library, ROOT / "lib" / library.name)

    # LAYOUT VIEWS
    for name in names:
        for suffix in LAYOUT_VIEWS:
            _copy(build_dir, name, f"{name}{suffix}")

    # TEXT VIEWS
    # The Verilog and the datasheets are written again here, because they read the Liberty, the LEF
    # and the kit table that have just been copied.
    text_views.build_text_views(build_dir, names)
    for name in names:
        for file_name in (f"{name}.v", "README.md"):
            _copy(build_dir, name, file_name)
    shutil.copyfile(build_dir / "tech" / "wc_site.lef", ROOT / "tech" / "wc_site.lef")

    # PICTURES
    for name in names:
        datasheet.picture(name, build_dir / "cells" / name / f"{name}.magic.gds", cell_dir(name) / f"{name}.png")
