from dataclasses import dataclass

from .. import template


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def library(self):
        temp = f"n{-self.temp:.0f}" if self.temp < 0 else f"{self.temp:03.0f}"
        volts = f"{self.vdd:.2f}".replace(".", "v")
        return f"wirecode__{self.process}_{temp}C_{volts}"


CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 25),
    "ss": Corner("ss", "ss", 1.60, 100),
    "ff": Corner("ff", "ff", 1.95, -40),
}

MODEL_FILES = (
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{process}.spice",
    "corners/{process}/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
)

# ngspice's default gmin of 1e-12 S puts about 1.8 pA across every reverse-biased junction,
# more than an off n-device leaks at tt, so leakage is simulated with 1e-15 S. signoff's own
# runs take the same option from [spice] in signoff/wirecode.toml.
OPTIONS = "gmin=1e-15"

# An operating point must be a DC solution. ngspice falls back on a 10 us transient when Newton,
# gmin stepping and source stepping all fail, and prints its end state as the operating point, so
# the fallback is switched off and a failed op stops the run. Sparse 1.3 finds no solution for
# wc_gsw_1 asleep at ff, whose rails only off devices and junctions hold; KLU does.
OPERATING_POINT = ("option klu", "optran 1 1 1 0 0 0")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def models_dir():
    return template.pdk_root() / "sky130A" / "libs.tech" / "combined"


def header(corner):
    """Model lines for a corner: the kit's combined models, as the sign-off simulates them."""
    root = models_dir()
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for pattern in MODEL_FILES:
        path = root / pattern.format(process=corner.process)
        lines.append(f".include {path}")
    lines += [f".option {OPTIONS}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"
