from wirecode.draw import from_tables

SITES = 13

# Columns at x = 480 k, left to right: XOR (1 to 5: X, NEG, N, NEG, X), two breaks, mux
# (8, 9), break, ZN (11, n only) and Z (12). Every length is in nm.
# The XOR is a NOR2 into an AOI21 whose p side has the N device at VVDD, so both of its
# strips run unbroken. Its n strip is raised and its p strip lowered, so NEG joins columns 2
# and 4 under the n strip and X joins columns 1 and 5 over the p strip.
# Each mux column carries one transmission gate: OT on the n half of column 8 and the p half
# of column 9, OTN on the others. NX, K and NXP then each sit in one contact column.

# DIFFUSION: gate columns, then the strip
NDIFF = [
    ((1, 2, 3, 4, 5), (140, 630, 2740, 1050)),   # VVSS | X | N | NEG | VVSS | N | NX | NEG | N2 | X | VVSS
    ((8, 9), (3500, 400, 4660, 820)),            # NX | OT | K | OTN | NXP
    ((11, 12), (4940, 400, 6100, 820)),          # K | ZN | PP | Z | VSS
]
PDIFF = [
    ((1, 2, 3, 4, 5), (140, 2150, 2740, 2700)),  # N | X | P0 | NEG | VVDD | N | P2 | NEG | NX | X | P2
    ((8, 9), (3500, 2510, 4660, 2930)),          # NX | OTN | K | OT | NXP
    ((12,), (5395, 2510, 6100, 2930)),           # PP | Z | K
]
GATE_EXTENSION = 130             # poly.8, gate poly past the diffusion

# POLY
POLY = [
    # XOR columns from strip to strip, X up to its bridge and NEG down to its bridge
    (405, 1180, 555, 3190), (2325, 1180, 2475, 3190), (405, 3040, 2475, 3190),
    (885, 140, 1035, 2020), (1845, 140, 1995, 2020), (885, 140, 1995, 290),
    (1365, 1180, 1515, 2020),
    # OT: column 8 n half out to its pad, and column 9 p half out to its pad
    (3125, 930, 3915, 1080),
    (4245, 1900, 4395, 2380), (4245, 1900, 4800, 2050),
    # OTN: column 8 p half down to its pad and across to the n half of column 9
    (3765, 1470, 3915, 2380), (3125, 1900, 3915, 2050), (3765, 1470, 4395, 1620),
    (4245, 950, 4395, 1620),
    # ZN and Z
    (5205, 950, 5355, 1460),
    (5685, 950, 5835, 2380),
]

# pad around each poly licon: licon centre, enclosure in x and in y, then the axis along which
# li1 runs past the licon. Pads off their gate's centre keep li.3 from the next contact column.
# The mux gates are contacted in the breaks on either side, because NX, K and NXP fill every
# contact column between them.
POLY_CONTACTS = [
    (1440, 1370, 80, 50, "x"),   # N
    (960, 1830, 50, 80, "y"),    # NEG
    (2480, 1370, 50, 80, "y"),   # X
    (3260, 1095, 50, 80, "y"),   # OT, column 8
    (3260, 2035, 50, 80, "y"),   # OTN
    (4900, 2035, 50, 80, "y"),   # OT, column 9
    (5180, 1295, 50, 80, "y"),   # ZN
    (5860, 1665, 50, 80, "y"),   # Z
]

# DIFFUSION CONTACTS: centre and li1 axis
DIFF_CONTACTS = [
    (265, 840, "y"), (720, 840, "x"), (1200, 840, "y"), (1680, 840, "x"), (2615, 840, "y"),
    (265, 2425, "y"), (1200, 2425, "x"), (1680, 2425, "y"), (2160, 2425, "x"), (2615, 2425, "y"),
    (3625, 610, "y"), (4080, 610, "y"), (4535, 610, "y"),
    (3625, 2720, "y"), (4080, 2720, "y"), (4535, 2720, "y"),
    (5065, 610, "y"), (5520, 610, "y"), (5975, 610, "y"),
    (5520, 2720, "y"), (5975, 2720, "y"),
]

# LI1
# VVSS joins its three contacts under the XOR's n strip, and P2 its two over the p strip.
LI1 = {
    "VVSS": [(180, 410, 2700, 580), (180, 410, 350, 1005), (1115, 410, 1285, 1010), (2530, 410, 2700, 1005)],
    "VVDD": [(1115, 2320, 1285, 2510)],
    "N": [(635, 755, 805, 1455), (180, 1285, 1525, 1455), (180, 1285, 350, 2590)],
    "NEG": [(875, 1665, 1285, 2120)],
    "X": [(2395, 1205, 2725, 1535)],
    "P2": [(1595, 2260, 1765, 2920), (2530, 2260, 2700, 2920), (1595, 2750, 2700, 2920)],
    "NX": [(1515, 755, 1845, 925), (1995, 2340, 2325, 2510), (3515, 445, 3710, 2885)],
    "OT": [(3035, 930, 3345, 1380), (4815, 1870, 4985, 2200)],
    "OTN": [(3035, 1870, 3345, 2200)],
    "K": [(3995, 445, 4165, 2885), (4980, 445, 5150, 775), (5890, 2555, 6060, 2885)],
    "NXP": [(4450, 445, 4645, 2885)],
    "ZN": [(4955, 1130, 5265, 1460)],
    "PP": [(5435, 445, 5605, 2885)],
    "Z": [(5775, 1500, 6085, 1830)],
    "VSS": [(5890, 0, 6060, 775)],
}

# MET1
# NX runs on met1 from the XOR to the mux, and OT from its column 8 pad to its column 9 pad,
# over the NX, K and NXP columns. K leaves the mux on two runs, along the n contacts to the
# n half of the output gate and along the p contacts to its p half. OT and NX each have an
# mcon exactly on their labelled crossing, where a block router lands its own.
MCONS = [
    (1680, 840), (2160, 2425), (3600, 1665),     # NX
    (3120, 1295), (4900, 2035),                  # OT
    (4080, 610), (5065, 610), (4080, 2720), (5975, 2720),   # K
]
MET1 = [
    (1535, 695, 1825, 985), (1610, 840, 1750, 1735), (1610, 1595, 3745, 1735),
    (2015, 2280, 2305, 2570), (2090, 1595, 2230, 2425), (3455, 1520, 3745, 1810),   # NX
    (2975, 1150, 3265, 1440), (3120, 1225, 4330, 1365), (4190, 1225, 4330, 2105),
    (4190, 1965, 4900, 2105), (4755, 1890, 5045, 2180),                            # OT
    (3935, 465, 4225, 755), (4080, 540, 5065, 680), (4920, 465, 5210, 755),
    (3935, 2575, 4225, 2865), (4080, 2650, 5975, 2790), (5830, 2575, 6120, 2865),  # K
]

# PINS: name and the track crossing that carries its label
PINS = [("X", 2640, 1295), ("NXP", 4560, 1665), ("NEG", 1200, 2035), ("OT", 3120, 1295),
        ("OTN", 3120, 2035), ("Z", 6000, 1665), ("ZN", 5040, 1295), ("VVDD", 1200, 2405),
        ("VVSS", 1200, 555), ("NX", 3600, 1665), ("PP", 5520, 1295)]


def draw(name, tech):
    return from_tables(name, tech, globals())
