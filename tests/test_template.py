import pytest

from wirecode import template


def test_template_values():
    tech = template.load()
    assert (tech.unit_cell_width, tech.unit_cell_height) == (480, 3330)
    assert tech.unit_cell_height == 9 * tech.track_pitch_y
    assert 2 * tech.edge_margin == template.DIFF_SPACE


def _copy_without(tmp_path, name):
    text = template.TECH_FILE.read_text()
    lines = [line for line in text.splitlines() if not line.startswith(f"{name} =")]
    path = tmp_path / "tech.py"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_missing_value_names_file_and_item(tmp_path):
    path = _copy_without(tmp_path, "implant_split")
    with pytest.raises(template.TemplateError, match=r"tech.py: 'implant_split' is missing"):
        template.load(path)


def test_value_that_is_no_length(tmp_path):
    path = tmp_path / "tech.py"
    path.write_text(template.TECH_FILE.read_text().replace("edge_margin = 135", "edge_margin = '135'"))
    with pytest.raises(template.TemplateError, match="'edge_margin' must be a positive whole number"):
        template.load(path)


def test_height_off_the_track_pitch(tmp_path):
    path = tmp_path / "tech.py"
    path.write_text(template.TECH_FILE.read_text().replace("unit_cell_height = 3330", "unit_cell_height = 3335"))
    with pytest.raises(template.TemplateError, match="not a whole number of met1 tracks"):
        template.load(path)


def test_garbled_and_missing_file(tmp_path):
    garbled = tmp_path / "tech.py"
    garbled.write_text("unit_cell_width = = 480\n")
    with pytest.raises(template.TemplateError, match="cannot be read"):
        template.load(garbled)
    with pytest.raises(template.TemplateError, match="not found"):
        template.load(tmp_path / "absent.py")
