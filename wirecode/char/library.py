from pathlib import Path

from .. import views
from . import liberty, measure, run
from .corners import CORNERS
from .errors import CharFailure


def build(names, corner_names, build_dir, extracted_dir, workers=None):
    """One Liberty per corner in build_dir/lib, every named cell in each."""
    areas = {name: views.area(name) for name in names}
    try:
        results = run.characterise(names, corner_names, build_dir, extracted_dir, workers)
    except measure.MeasureError as error:
        raise CharFailure(str(error)) from None
    folder = Path(build_dir) / "lib"
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for corner_name in corner_names:
        corner = CORNERS[corner_name]
        text = liberty.render(corner, results[corner_name], areas)
        path = folder / f"{corner.library}.lib"
        part = path.with_suffix(".part")
        part.write_text(text)
        part.replace(path)
        paths.append(path)
    return paths
