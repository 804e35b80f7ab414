# wc_dlat_1 is drawn here because lclayout could not route the latch.
from wirecode.draw import from_tables

SITES = 9

# Columns at x = 480 k, left to right: G inverter, D inverter, pass gate, keeper
# (two columns), storage inverter, then after a diffusion break the output inverter.
# Every length is in nm.

# DIFFUSION: gate columns, then the strip
NDIFF = [
    ((1, 2, 3, 4, 5, 6), (140, 400, 3220, 820)),   # GN | G | VSS | D | DN | G | M | GN | KN | MB | VSS | M | MB
    ((8,), (3500, 400, 4185, 820)),                # VSS | M | Q
]
# The 0.42 um keeper and MB pull-ups share diffusion with 0.55 um neighbours. Each step
# keeps 0.25 um of diffusion past the wider gate (poly.7) and 0.075 um from the narrower
# gate's end cap (poly.4).
PDIFF = [
    ((1, 2, 3), (140, 2380, 1770, 2930)),
    ((4, 5), (1770, 2510, 2555, 2930)),
    ((6,), (2555, 2380, 3220, 2930)),
    ((8,), (3500, 2280, 4185, 2930)),
]
GATE_EXTENSION = 130             # poly.8, gate poly past the diffusion

# POLY
POLY = [
    (405, 270, 555, 3060),       # G
    (885, 270, 1035, 3060),      # D
    (1365, 270, 1515, 1590),     # G, pass gate n side
    (1365, 1895, 1515, 3060),    # GN, pass gate p side
    (1845, 270, 1995, 1230),     # GN, keeper n side
    (1845, 1440, 1995, 3060),    # G, keeper p side
    (1365, 1440, 1995, 1590),    # G, pass gate to keeper
    (2325, 270, 2475, 3060),     # MB
    (2805, 270, 2955, 3060),     # M
    (2955, 1140, 3765, 1290),    # M across the break
    (3765, 270, 3915, 3060),     # M
]
# pad around each poly licon: licon centre, enclosure in x and in y, then the axis
# along which li1 runs past the licon
POLY_CONTACTS = [
    (480, 1665, 50, 80, "x"),    # G
    (960, 1295, 50, 80, "x"),    # D
    (1440, 2060, 50, 80, "x"),   # GN
    (1920, 1095, 80, 50, "y"),   # GN
    (1920, 1665, 50, 80, "y"),   # G
    (2400, 1625, 50, 80, "x"),   # MB
    (2880, 1095, 50, 80, "y"),   # M, from the n side
    (2880, 2060, 50, 80, "y"),   # M, from the p side
]

# DIFFUSION CONTACTS: centre and li1 axis
DIFF_CONTACTS = [
    (265, 575, "y"), (720, 525, "y"), (1180, 525, "x"), (1700, 525, "x"), (2640, 525, "y"),
    (3095, 545, "x"), (3625, 545, "y"), (4060, 575, "y"),
    (265, 2755, "y"), (720, 2805, "y"), (1180, 2755, "x"), (1700, 2755, "x"), (2640, 2805, "y"),
    (3095, 2755, "x"), (3625, 2755, "y"), (4060, 2755, "y"),
]

# LI1
# The n and p sides of M meet only through the storage inverter's gate poly. A strap
# between the pass gate and the keeper would cut the GN wire to the keeper.
LI1 = {
    "GN": [(180, 410, 350, 1030), (180, 860, 2005, 1030), (1835, 860, 2005, 1260),
           (180, 1975, 350, 2920), (180, 1975, 1605, 2145)],
    "VSS": [(635, 240, 805, 690), (2555, 240, 2725, 690), (3540, 240, 3710, 710)],
    "VDD": [(635, 2640, 805, 3090), (2555, 2640, 2725, 3090), (3540, 2590, 3710, 3090)],
    "DN": [(1015, 440, 1345, 610), (1015, 2670, 1345, 2840)],
    "D": [(635, 1210, 1125, 1380)],
    "G": [(315, 1580, 2005, 1750), (1835, 1500, 2005, 1830)],
    "M": [(1535, 440, 2345, 610), (2175, 440, 2345, 1180), (2175, 1010, 2965, 1180),
          (2795, 930, 2965, 1260),
          (1535, 2670, 2345, 2840), (2175, 1975, 2345, 2840), (2175, 1975, 2965, 2145),
          (2795, 1895, 2965, 2225)],
    "MB": [(2235, 1540, 3305, 1710), (3135, 460, 3305, 2840), (2930, 460, 3260, 630),
           (2930, 2670, 3260, 2840)],
    "Q": [(3975, 410, 4165, 2920)],
}

# MET1
# GN and DN each join their n and p sides on met1, because li1 there would cut off
# the G contact of the first column and the G and GN wires to the pass gate and keeper.
MCONS = [(265, 575), (265, 2755), (1180, 525), (1180, 2755)]
MET1 = [(150, 430, 380, 2900), (1065, 380, 1295, 2900)]

# PINS: name and the track crossing that carries its label
PINS = [("D", 720, 1295), ("G", 720, 1665), ("Q", 4080, 1665)]


def draw(name, tech):
    return from_tables(name, tech, globals())
