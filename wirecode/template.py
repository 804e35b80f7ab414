import importlib.util
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TECH_FILE = ROOT / "tech" / "sky130_wc.py"

REQUIRED = (
    "unit_cell_width", "unit_cell_height", "power_rail_width", "track_pitch_y", "track_offset_y",
    "track_pitch_x", "track_offset_x", "edge_margin", "nwell_bottom", "nwell_overhang",
    "implant_split", "site_name",
)


class TemplateError(Exception):
    pass


def pdk_root():
    """The kit's root from PDK_ROOT; the project names no install folder of its own."""
    value = os.environ.get("PDK_ROOT")
    if not value or not (Path(value) / "sky130A").is_dir():
        raise TemplateError(f"PDK_ROOT ({value or 'unset'}) does not hold sky130A")
    return Path(value)


def load(path=TECH_FILE):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"{path}: technology file not found")
    spec = importlib.util.spec_from_file_location("wirecode_tech", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise TemplateError(f"{path}: cannot be read ({error})") from None
    for name in REQUIRED:
        value = getattr(module, name, None)
        if value is None:
            raise TemplateError(f"{path}: '{name}' is missing")
        if name != "site_name" and (not isinstance(value, int) or value <= 0):
            raise TemplateError(f"{path}: '{name}' must be a positive whole number of nm, not {value!r}")
    if module.unit_cell_height % module.track_pitch_y:
        raise TemplateError(f"{path}: unit_cell_height is not a whole number of met1 tracks")
    return module


# SKY130 LAYERS (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
LI1_LABEL = (67, 5)
LI1_PIN = (67, 16)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
NSDM = (93, 44)
PSDM = (94, 20)
HVTP = (78, 44)
NPC = (95, 20)
STDCELL = (81, 4)
BOUNDARY = (235, 4)

# DESIGN RULES (nm) that the finishing pass keeps
DIFF_SPACE = 270          # difftap.3
LICON_SIZE = 170          # licon.1
DIFF_LICON_ENCLOSURE = 40  # licon.5a
DIFF_LICON_END = 60       # licon.5c
LICON_GATE_SPACE = 55     # licon.11
LI1_WIDTH = 170           # li.1
LI1_SPACE = 170           # li.3
LI1_AREA = 56100          # li.6, nm^2
LI1_LICON_END = 80        # li.5
MCON_SIZE = 170           # ct.1
NPC_ENCLOSURE = 100       # licon.15
NPC_SPACE = 270           # npc.2
IMPLANT_ENCLOSURE = 125   # nsd.5a, psd.5a
IMPLANT_WIDTH = 380       # nsd.1, psd.1
TAP_HEIGHT = 430          # tap diffusion of wc_tap_1
TAP_LICON_ENCLOSURE = 120  # licon.7
NWELL_PDIFF_ENCLOSURE = 180  # difftap.8
NWELL_NDIFF_SPACE = 340   # difftap.9
