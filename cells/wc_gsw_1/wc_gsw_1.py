from wirecode.draw import from_tables

SITES = 17

# Header gates on columns 1 to 16 and footer gates on columns 1 to 10, at x = 480 k. Their
# contacts alternate between the rail and the virtual rail, with the rails at both ends. Z and
# ZN are contacted in the free n half right of the footer. Every length is in nm.

# CONTACT COLUMNS
# The end contacts sit 25 nm inside the track, so the diffusion keeps edge_margin from the side.
P_COLUMNS = [265] + [480 * k + 240 for k in range(1, 16)] + [7895]
N_COLUMNS = [265] + [480 * k + 240 for k in range(1, 10)] + [5015]
VDD_COLUMNS, VVDD_COLUMNS = P_COLUMNS[0::2], P_COLUMNS[1::2]
VSS_COLUMNS, VVSS_COLUMNS = N_COLUMNS[0::2], N_COLUMNS[1::2]

# DIFFUSION: gate columns, then the strip
# Both strips take the full height the bands allow, 1.15 um for p and 0.86 um for n.
NDIFF = [(tuple(range(1, 11)), (140, 400, 5140, 1260))]
PDIFF = [(tuple(range(1, 17)), (140, 1780, 8020, 2930))]
GATE_EXTENSION = 130             # poly.8, gate poly past the diffusion

# POLY
# Z joins the header gates above the p strip and ZN the footer gates below the n strip. Each
# bar keeps 0.14 um from the cell edge, so poly.2 holds against a flipped row.
BRIDGES = [
    (405, 3040, 7755, 3190),     # Z
    (405, 140, 5595, 290),       # ZN
]
POLY = BRIDGES + [
    (6645, 1160, 6795, 1650),    # Z, gate 14 down to its pad
    (5445, 140, 5595, 760),      # ZN, up to its pad
]

# pad around each poly licon: licon centre, enclosure in x and in y, then the axis along which
# li1 runs past the licon. Both pads keep licon.14 from the strips and npc.2 from the side edge.
POLY_CONTACTS = [
    (6720, 1295, 80, 50, "x"),   # Z
    (5520, 925, 50, 80, "y"),    # ZN
]

# DIFFUSION CONTACTS: centre and li1 axis
# Two licons per n column and three per p column, each at least 60 nm inside the strip in y, because
# the end columns have less than that beside them in x (licon.5c).
N_ROWS = (575, 1115)
P_ROWS = (1925, 2265, 2605)
DIFF_CONTACTS = ([(x, y, "y") for x in N_COLUMNS for y in N_ROWS]
                 + [(x, y, "y") for x in P_COLUMNS for y in P_ROWS])

# LI1
# The virtual rail columns stop 0.17 um short of the rail li1.
LI1 = {
    "VDD": [(x - 85, 1845, x + 85, 3330) for x in VDD_COLUMNS],
    "VVDD": [(x - 85, 1845, x + 85, 2770) for x in VVDD_COLUMNS],
    "VSS": [(x - 85, 0, x + 85, 1280) for x in VSS_COLUMNS],
    "VVSS": [(x - 85, 410, x + 85, 1280) for x in VVSS_COLUMNS],
    "Z": [(6555, 1210, 7045, 1380)],
    "ZN": [(5435, 760, 5605, 1380)],
}

# MET1
# One strap per virtual rail joins its columns. The mcons keep 0.19 um from the labelled
# crossing of their own pin, where a block router drops another.
MCONS = [(x, 2405) for x in VVDD_COLUMNS] + [(x, 555) for x in VVSS_COLUMNS]
MET1 = [
    (VVDD_COLUMNS[0] - 145, 2290, VVDD_COLUMNS[-1] + 145, 2520),   # VVDD
    (VVSS_COLUMNS[0] - 145, 440, VVSS_COLUMNS[-1] + 145, 670),     # VVSS
]

# PINS: name and the track crossing that carries its label
PINS = [("Z", 6960, 1295), ("ZN", 5520, 1295), ("VVDD", 720, 2035), ("VVSS", 720, 925)]


def draw(name, tech):
    return from_tables(name, tech, globals())
