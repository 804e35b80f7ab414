import pytest

from wirecode import committed, datasheet, text_views
from wirecode.bench import figures, table
from wirecode.bench.table import TableError

NAMES = ["wc_inv_1"]


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A build folder with one cell's views, and a stand-in for the committed tree."""
    build, root = tmp_path / "build", tmp_path / "root"
    for folder in (build / "cells" / "wc_inv_1", build / "lib", build / "tech", root / "cells" / "wc_inv_1",
                   root / "tech"):
        folder.mkdir(parents=True)
    for suffix in (".mag", ".lef", ".magic.gds"):
        (build / "cells" / "wc_inv_1" / f"wc_inv_1{suffix}").write_text(f"built {suffix}\n")
    (build / "lib" / "wirecode__tt_025C_1v80.lib").write_text("built Liberty\n")
    monkeypatch.setattr(committed, "ROOT", root)
    monkeypatch.setattr(committed, "cell_dir", lambda name: root / "cells" / name)
    monkeypatch.setattr(datasheet, "KIT_TABLE", root / "doc" / "kit.csv")
    monkeypatch.setattr(datasheet, "picture", lambda name, gds, png: png.write_text("picture\n"))
    seen = []

    def text(build_dir, names):
        seen.append((root / "doc" / "kit.csv").is_file())
        for name in names:
            for file_name in (f"{name}.v", "README.md"):
                (build_dir / "cells" / name / file_name).write_text(f"built {file_name}\n")
        (build_dir / "tech" / "wc_site.lef").write_text("built site\n")

    monkeypatch.setattr(text_views, "build_text_views", text)
    return build, root, seen


def _values(path, skip=()):
    lines = ["row,where,value,unit"]
    for cell in figures.paired():
        for item in figures.figures(cell):
            for corner in ("tt", "ss", "ff"):
                if (item.name, corner) not in skip:
                    lines.append(f"{item.name},{corner} corner,1.5,{item.unit}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def test_kit_table_goes_in_before_the_datasheets(tree):
    build, root, seen = tree
    _values(build / committed.VALUES)
    committed.update(build, NAMES)
    assert seen == [True]
    assert table.read(root / "doc" / "kit.csv")[("inv_leak_ratio", "ff")] == 1.5
    for file_name in ("wc_inv_1.mag", "wc_inv_1.lef", "wc_inv_1.v", "README.md", "wc_inv_1.png"):
        assert (root / "cells" / "wc_inv_1" / file_name).is_file()
    assert (root / "lib" / "wirecode__tt_025C_1v80.lib").read_text() == "built Liberty\n"


@pytest.mark.parametrize("skip, message", [(None, "not found; run signoff first"),
                                           ({("inv_a_y_energy_ratio", "ss")}, "no value for inv_a_y_energy_ratio at ss")])
def test_no_datasheet_without_a_complete_signoff_table(tree, skip, message):
    build, root, seen = tree
    if skip is not None:
        _values(build / committed.VALUES, skip)
    with pytest.raises(TableError, match=message):
        committed.update(build, NAMES)
    assert seen == []
    assert not (root / "doc" / "kit.csv").exists() and not (root / "lib").exists()
    assert list((root / "cells" / "wc_inv_1").iterdir()) == []


def test_view_not_built(tree):
    build, root, seen = tree
    _values(build / committed.VALUES)
    (build / "cells" / "wc_inv_1" / "wc_inv_1.lef").unlink()
    with pytest.raises(committed.ViewError, match="wc_inv_1.lef: not built"):
        committed.update(build, NAMES)


def test_layout_update_copies_only_the_layout_views(tree):
    build, root, seen = tree
    committed.update_layout(build, NAMES)
    assert sorted(path.name for path in (root / "cells" / "wc_inv_1").iterdir()) == ["wc_inv_1.lef", "wc_inv_1.mag"]
    assert not (root / "doc" / "kit.csv").exists() and seen == []


def test_layout_update_of_an_unbuilt_cell_fails(tree):
    build, root, _ = tree
    (build / "cells" / "wc_inv_1" / "wc_inv_1.lef").unlink()
    with pytest.raises(committed.ViewError, match="not built"):
        committed.update_layout(build, NAMES)
