from wirecode.draw import from_tables

SITES = 19

# Columns at x = 480 k, left to right: NEG buffer (1, 2), break, COR NOR2 (4, 5), OT stage (6, 7),
# break, OTN stage (9, 10), Y inverter (11), break, C inverter (13), XNOR (14 to 17),
# B inverter (18). The stages have their enables at the rails (6, 10) and X and Y next to the
# outputs (7, 9). Every length is in nm.

# DIFFUSION: gate columns, then the strip
NDIFF = [
    ((1, 2), (140, 400, 1300, 820)),                   # NEG | AN | VSS | A | AN
    ((4, 5, 6), (1580, 400, 3210, 820)),               # VSS | AN | COR | Z | VSS | ZN | N7
    ((7,), (3030, 630, 3700, 1050)),                   # N7 | X | OT
    ((9,), (3980, 630, 4650, 1050)),                   # OTN | Y | N9
    ((10, 11), (4470, 400, 5620, 820)),                # N9 | ZN | VSS | X | Y
    ((13, 14, 15, 16, 17, 18), (5900, 400, 8985, 820)),  # CN | C | VSS | CN | N2 | B | X | BN | N4 | C | VSS | B | BN
]
# Each width step keeps 0.25 um of diffusion past the wider gate (poly.7) and 0.075 um from
# the narrower gate (poly.4). The XNOR's p strip ends 0.43 um under the top edge, so the P2
# strap passes over the X contact.
# The X and Y devices of the stages sit 0.23 um further from the rails, so the Z and ZN bridges
# pass above and below their gates. Each jog is on N7, P7, N9 or P9, which have no contact, and
# keeps 0.25 um of diffusion past both gates it joins.
PDIFF = [
    ((1,), (140, 2280, 810, 2930)),        # NEG | AN | VDD
    ((2,), (810, 2510, 1300, 2930)),       # A | AN
    ((4, 5), (1580, 2380, 2555, 2930)),    # COR | AN | P13 | Z | VDD
    ((6,), (2555, 2280, 3210, 2930)),      # Z | P7
    ((7,), (3030, 2050, 3700, 2700)),      # P7 | X | OT
    ((9,), (3980, 2050, 4650, 2700)),      # OTN | Y | P9
    ((10,), (4470, 2280, 5130, 2930)),     # P9 | Z | VDD
    ((11,), (5130, 2510, 5620, 2930)),     # X | Y
    ((13,), (5900, 2480, 6395, 2900)),     # CN | C | VDD
    ((14, 15, 16, 17), (6395, 2350, 8485, 2900)),  # CN | P2 | C | X | BN | P2 | B | VDD
    ((18,), (8485, 2480, 8985, 2900)),     # B | BN
]
GATE_EXTENSION = 130             # poly.8, gate poly past the diffusion

# POLY
POLY = [
    (405, 270, 555, 3060),       # AN
    (885, 270, 1035, 3060),      # A
    (1845, 270, 1995, 3060),     # AN
    (2325, 270, 2475, 3060),     # Z
    (2805, 270, 2955, 1325),     # ZN, OT footer
    (3285, 500, 3435, 2830),     # X
    (4245, 500, 4395, 2830),     # Y
    (5205, 270, 5355, 3060),     # X
    (6165, 270, 6315, 3010),     # C
    (6645, 270, 6795, 3010),     # CN
    (7125, 270, 7275, 1260),     # B, XNOR n side
    (7125, 1470, 7275, 3010),    # C, XNOR p side
    (7605, 270, 7755, 3010),     # BN
    (8085, 270, 8235, 1740),     # C, XNOR n side
    (8085, 1950, 8235, 3010),    # B, XNOR p side
    (8085, 1950, 8715, 2100),    # B, XNOR p side to the B inverter
    (8565, 270, 8715, 3010),     # B
]
# Z runs from the NOR2 to both headers above the p strips and ZN joins both footers below the
# n strips. Each bridge keeps 0.14 um from the cell edge, so poly.2 holds against a flipped row.
BRIDGES = [
    (2325, 3040, 4875, 3190),    # Z
    (2805, 140, 4875, 290),      # ZN
]
POLY += BRIDGES

# pad around each poly licon: licon centre, enclosure in x and in y, then the axis along which
# li1 runs past the licon. Some pads sit off their gate's centre to keep li.3 from the next
# wire or poly.2 from the next pad.
# Next to the shifted strips a poly licon must lie between y = 1240 and 1815 (licon.14 to the
# n strip, licon.9 with psdm.5a to the p strip). Two pads do not fit in one bay at that height,
# so ZN is contacted in the bay of column 6 and Y in the bay of column 10.
POLY_CONTACTS = [
    (540, 1295, 50, 80, "y"),    # AN
    (1030, 1635, 50, 80, "x"),   # A
    (1800, 1130, 50, 80, "x"),   # AN
    (2340, 1970, 50, 80, "y"),   # Z
    (2820, 1325, 50, 80, "x"),   # ZN
    (3400, 1325, 50, 80, "y"),   # X
    (4530, 1715, 80, 50, "x"),   # Y
    (5280, 1295, 50, 80, "y"),   # X
    (6300, 1605, 50, 80, "y"),   # C
    (6720, 1095, 50, 80, "y"),   # CN
    (7200, 1095, 50, 80, "x"),   # B
    (7200, 1605, 80, 50, "x"),   # C
    (7680, 2030, 80, 50, "x"),   # BN
    (8160, 1605, 80, 50, "x"),   # C
    (8580, 1130, 50, 80, "y"),   # B
]

# DIFFUSION CONTACTS: centre and li1 axis
DIFF_CONTACTS = [
    (265, 610, "y"), (720, 610, "y"), (1175, 610, "y"), (1705, 610, "y"), (2160, 610, "y"),
    (2640, 610, "y"), (3575, 775, "y"), (4105, 840, "y"), (5040, 610, "y"), (5495, 610, "y"),
    (6025, 610, "y"), (6480, 610, "y"), (7440, 610, "y"), (8400, 610, "y"), (8860, 610, "y"),
    (265, 2605, "y"), (720, 2720, "y"), (1175, 2720, "y"), (1705, 2655, "y"), (2640, 2655, "y"),
    (3575, 2375, "y"), (4105, 2375, "y"), (5040, 2720, "y"), (5495, 2720, "y"),
    (6025, 2690, "y"), (6480, 2690, "y"), (6960, 2690, "y"), (7440, 2475, "x"), (7920, 2690, "y"),
    (8400, 2690, "y"), (8860, 2690, "y"),
]

# LI1
# AN joins its drains round the A poly contact, so A is reached only from its pin.
# OT steps right round the X contact to keep li.3 from it.
LI1 = {
    "NEG": [(85, 445, 255, 2770), (155, 2320, 350, 2770)],
    "VSS": [(635, 0, 805, 775), (1620, 0, 1790, 775), (2555, 0, 2725, 775), (4955, 0, 5125, 775),
            (6395, 0, 6565, 775), (8315, 0, 8485, 775)],
    "VDD": [(635, 2555, 805, 3330), (2555, 2490, 2725, 3330), (4955, 2555, 5125, 3330),
            (6395, 2525, 6565, 3330), (8315, 2525, 8485, 3330)],
    "AN": [(1090, 445, 1260, 1215), (455, 1045, 1965, 1215), (455, 1045, 625, 2105),
           (455, 1935, 1260, 2105), (1090, 1935, 1260, 2885)],
    "A": [(865, 1550, 1285, 1750)],
    "COR": [(2135, 445, 2305, 1600), (1595, 1430, 2305, 1600), (1595, 1430, 1790, 2820)],
    "Z": [(2075, 1950, 2425, 2120)],
    "X": [(3315, 1160, 3485, 1490)],
    "OT": [(3490, 610, 3825, 940), (3655, 610, 3825, 2540), (3515, 1950, 3825, 2540)],
    "OTN": [(3995, 675, 4190, 2540)],
    "ZN": [(2555, 1210, 2985, 1410)],
    "Y": [(5535, 445, 5705, 2885), (4365, 1630, 5705, 1800)],
    "CN": [(5875, 445, 6045, 2855), (5875, 1010, 6805, 1180)],
    "C": [(6215, 1520, 8325, 1690), (6875, 1520, 7045, 1750)],
    "B": [(7035, 1010, 8665, 1180), (7835, 840, 8005, 1180)],
    "BN": [(8865, 445, 9035, 2855), (7515, 1945, 9035, 2115)],
    "P2": [(6875, 2730, 8005, 2900)],
}

# MET1
# X joins the XNOR's outputs to the gates of columns 7 and 11 on met1, because B, C and BN
# cross the XNOR on li1 and OT, OTN and Y block the way on li1. X is internal, so Magic
# writes the strap as OBS.
MCONS = [(3400, 1295), (5280, 1295), (7440, 610), (7440, 2475)]
MET1 = [(3255, 1180, 7555, 1410), (7325, 465, 7555, 2620)]

# PINS: name and the track crossing that carries its label
PINS = [("A", 1200, 1665), ("B", 7920, 925), ("C", 6960, 1665), ("Z", 2160, 2035), ("ZN", 2640, 1295),
        ("NEG", 240, 2405), ("OT", 3600, 2035), ("OTN", 4080, 2035), ("COR", 1680, 2035)]


def draw(name, tech):
    return from_tables(name, tech, globals())
