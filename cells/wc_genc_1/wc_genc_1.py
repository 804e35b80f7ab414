from wirecode.draw import from_tables

SITES = 21

# Columns at x = 480 k, left to right: NEG buffer (1, 2), break, COR NOR2 (4 to 7), OT stage (8, 9),
# break, OTN stage (11, 12), Y inverter (13), break, C inverter (15), XNOR (16 to 19),
# B inverter (20). The stages have their enables at the rails (8, 12) and X and Y next to the
# outputs (9, 11). Every length is in nm.

# DIFFUSION: gate columns, then the strip
NDIFF = [
    ((1, 2), (140, 400, 1300, 820)),                   # NEG | AN | VSS | A | AN
    ((6, 7, 8), (2515, 400, 4170, 820)),               # VSS | Z | COR | AN | VSS | ZN | N7
    ((9,), (3990, 630, 4660, 1050)),                   # N7 | X | OT
    ((11,), (4940, 630, 5610, 1050)),                  # OTN | Y | N9
    ((12, 13), (5430, 400, 6580, 820)),                # N9 | ZN | VSS | X | Y
    ((15, 16, 17, 18, 19, 20), (6860, 400, 9945, 820)),  # CN | C | VSS | CN | N2 | B | X | BN | N4 | C | VSS | B | BN
]
# Each width step keeps 0.25 um of diffusion past the wider gate (poly.7) and 0.075 um from
# the narrower gate (poly.4). The XNOR's p strip ends 0.43 um under the top edge, so the P2
# strap passes over the X contact.
# The X and Y devices of the stages sit 0.23 um further from the rails, so the Z and ZN bridges
# pass above and below their gates. Each jog is on N7, P7, N9 or P9, which have no contact, and
# keeps 0.25 um of diffusion past both gates it joins.
# The NOR2's p stack runs COR | Z | P13 | AN | VDD and sits 0.23 um down like the stages, so the
# Z bridge clears the AN gate. The Z gate is 1.0 um long (POLY below) and covers the stubs of
# columns 4 and 5, so its strip is split at x = 2880 to keep a stub off column 6.
PDIFF = [
    ((1,), (140, 2280, 810, 2930)),        # NEG | AN | VDD
    ((2,), (810, 2510, 1300, 2930)),       # A | AN
    ((4, 5), (1580, 2280, 2880, 2700)),    # COR | Z
    ((), (2880, 2280, 3175, 2700)),        # Z | P13
    ((7,), (3035, 2150, 3685, 2700)),      # P13 | AN | VDD
    ((8,), (3515, 2280, 4170, 2930)),      # VDD | Z | P7
    ((9,), (3990, 2050, 4660, 2700)),      # P7 | X | OT
    ((11,), (4940, 2050, 5610, 2700)),     # OTN | Y | P9
    ((12,), (5430, 2280, 6090, 2930)),     # P9 | Z | VDD
    ((13,), (6090, 2510, 6580, 2930)),     # X | Y
    ((15,), (6860, 2480, 7355, 2900)),     # CN | C | VDD
    ((16, 17, 18, 19), (7355, 2350, 9445, 2900)),  # CN | P2 | C | X | BN | P2 | B | VDD
    ((20,), (9445, 2480, 9945, 2900)),     # B | BN
]
GATE_EXTENSION = 130             # poly.8, gate poly past the diffusion

# POLY
POLY = [
    (405, 270, 555, 3060),       # AN
    (885, 270, 1035, 3060),      # A
    (1845, 1250, 2845, 3190),    # Z, NOR2 p gate up to the bridge
    (2805, 270, 2955, 1400),     # Z, NOR2 n side
    (3285, 270, 3435, 2830),     # AN
    (3765, 270, 3915, 1325),     # ZN, OT footer
    (4245, 500, 4395, 2830),     # X
    (5205, 500, 5355, 2830),     # Y
    (6165, 270, 6315, 3060),     # X
    (7125, 270, 7275, 3010),     # C
    (7605, 270, 7755, 3010),     # CN
    (8085, 270, 8235, 1260),     # B, XNOR n side
    (8085, 1470, 8235, 3010),    # C, XNOR p side
    (8565, 270, 8715, 3010),     # BN
    (9045, 270, 9195, 1740),     # C, XNOR n side
    (9045, 1950, 9195, 3010),    # B, XNOR p side
    (9045, 1950, 9675, 2100),    # B, XNOR p side to the B inverter
    (9525, 270, 9675, 3010),     # B
]
# Z runs from the NOR2 to both headers above the p strips and ZN joins both footers below the
# n strips. Each bridge keeps 0.14 um from the cell edge, so poly.2 holds against a flipped row.
BRIDGES = [
    (2325, 3040, 5835, 3190),    # Z
    (3765, 140, 5835, 290),      # ZN
]
POLY += BRIDGES

# pad around each poly licon: licon centre, enclosure in x and in y, then the axis along which
# li1 runs past the licon. Some pads sit off their gate's centre to keep li.3 from the next
# wire or poly.2 from the next pad.
# Next to the shifted strips a poly licon must lie between y = 1240 and 1815 (licon.14 to the
# n strip, licon.9 with psdm.5a to the p strip). Two pads do not fit in one bay at that height,
# so ZN is contacted in the bay of column 8 and Y in the bay of column 12.
POLY_CONTACTS = [
    (540, 1295, 50, 80, "y"),    # AN
    (1030, 1635, 50, 80, "x"),   # A
    (2160, 1865, 50, 80, "y"),   # Z
    (3270, 1800, 50, 80, "y"),   # AN
    (3780, 1325, 50, 80, "x"),   # ZN
    (4360, 1325, 50, 80, "y"),   # X
    (5490, 1715, 80, 50, "x"),   # Y
    (6240, 1295, 50, 80, "y"),   # X
    (7260, 1605, 50, 80, "y"),   # C
    (7680, 1095, 50, 80, "y"),   # CN
    (8160, 1095, 50, 80, "x"),   # B
    (8160, 1605, 80, 50, "x"),   # C
    (8640, 2030, 80, 50, "x"),   # BN
    (9120, 1605, 80, 50, "x"),   # C
    (9540, 1130, 50, 80, "y"),   # B
]

# DIFFUSION CONTACTS: centre and li1 axis
DIFF_CONTACTS = [
    (265, 610, "y"), (720, 610, "y"), (1175, 610, "y"), (2640, 610, "y"), (3120, 610, "y"),
    (3600, 610, "y"), (4535, 775, "y"), (5065, 840, "y"), (6000, 610, "y"), (6455, 610, "y"),
    (6985, 610, "y"), (7440, 610, "y"), (8400, 610, "y"), (9360, 610, "y"), (9820, 610, "y"),
    (265, 2605, "y"), (720, 2720, "y"), (1175, 2720, "y"), (1705, 2490, "x"), (3600, 2490, "y"),
    (4535, 2375, "y"), (5065, 2375, "y"), (6000, 2720, "y"), (6455, 2720, "y"),
    (6985, 2690, "y"), (7440, 2690, "y"), (7920, 2690, "y"), (8400, 2475, "x"), (8880, 2690, "y"),
    (9360, 2690, "y"), (9820, 2690, "y"),
]

# LI1
# AN joins its drains round the A poly contact, so A is reached only from its pin.
# AN reaches the NOR2 over the COR contact, since COR closes the way below.
# OT steps right round the X contact to keep li.3 from it.
LI1 = {
    "NEG": [(85, 445, 255, 2770), (155, 2320, 350, 2770)],
    "VSS": [(635, 0, 805, 775), (2555, 0, 2725, 775), (3515, 0, 3685, 775), (5915, 0, 6085, 775),
            (7355, 0, 7525, 775), (9275, 0, 9445, 775)],
    "VDD": [(635, 2555, 805, 3330), (3515, 2490, 3685, 3330), (5915, 2555, 6085, 3330),
            (7355, 2525, 7525, 3330), (9275, 2525, 9445, 3330)],
    "AN": [(1090, 445, 1260, 1215), (455, 1045, 1260, 1215), (455, 1045, 625, 2105),
           (455, 1935, 1260, 2105), (1090, 1935, 1260, 2915), (1090, 2745, 3270, 2915),
           (3100, 1715, 3270, 2915)],
    "A": [(865, 1550, 1285, 1750)],
    "COR": [(3035, 445, 3205, 1430), (1595, 1260, 3205, 1430), (1595, 1260, 1790, 2575)],
    "Z": [(2075, 1700, 2245, 2120)],
    "X": [(4275, 1160, 4445, 1490)],
    "OT": [(4450, 610, 4785, 940), (4615, 610, 4785, 2540), (4475, 1950, 4785, 2540)],
    "OTN": [(4955, 675, 5150, 2540)],
    "ZN": [(3515, 1210, 3945, 1410)],
    "Y": [(6495, 445, 6665, 2885), (5325, 1630, 6665, 1800)],
    "CN": [(6835, 445, 7005, 2855), (6835, 1010, 7765, 1180)],
    "C": [(7175, 1520, 9285, 1690), (7835, 1520, 8005, 1750)],
    "B": [(7995, 1010, 9625, 1180), (8795, 840, 8965, 1180)],
    "BN": [(9825, 445, 9995, 2855), (8475, 1945, 9995, 2115)],
    "P2": [(7835, 2730, 8965, 2900)],
}

# MET1
# X joins the XNOR's outputs to the gates of columns 9 and 13 on met1, because B, C and BN
# cross the XNOR on li1 and OT, OTN and Y block the way on li1. X is internal, so Magic
# writes the strap as OBS.
MCONS = [(4360, 1295), (6240, 1295), (8400, 610), (8400, 2475)]
MET1 = [(4215, 1180, 8515, 1410), (8285, 465, 8515, 2620)]

# PINS: name and the track crossing that carries its label
PINS = [("A", 1200, 1665), ("B", 8880, 925), ("C", 7920, 1665), ("Z", 2160, 2035), ("ZN", 3600, 1295),
        ("NEG", 240, 2405), ("OT", 4560, 2035), ("OTN", 5040, 2035), ("COR", 1680, 2035)]


def draw(name, tech):
    return from_tables(name, tech, globals())
