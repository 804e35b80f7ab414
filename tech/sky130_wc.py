# lclayout technology file for the wirecode template on sky130A.
#
# lclayout knows two metals. Its metal1 is li1 and its metal2 is met1, its
# contacts are licon1 and its via1 is mcon. Every length is in nanometres.
# tech/finish.py turns the raw output into the template: bands, trimmed
# diffusion ends, npc, markers and the kit's layer numbers.

from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter

db_unit = 1e-9

# TEMPLATE
unit_cell_width = 480            # wc_site width, one gate pitch
unit_cell_height = 3330          # wc_site height, 9 met1 tracks of 370
power_rail_width = 480           # met1 rails on y = 0 and y = unit_cell_height
track_pitch_y = 370
track_offset_y = 185
track_pitch_x = 480
track_offset_x = 240
edge_margin = 135                # diffusion to side edge, half of difftap.3
nwell_bottom = 1600              # n-well band from here to the top edge plus nwell_overhang
nwell_overhang = 190
implant_split = 1600             # nsdm below, psdm and hvtp above
site_name = "wc_site"

# DEVICES
gate_length = 150
transistor_offset_y = 400        # diffusion to the top or bottom edge
transistor_channel_width_sizing = 1.0
minimum_gate_width_nfet = 420
minimum_gate_width_pfet = 420
gate_extension = 290             # poly.8 asks 130; see finish.py

# ROUTING GRID
# Gates sit on a 480 pitch, so a 240 grid puts both gates and contacts on it.
routing_grid_pitch_x = 240
routing_grid_pitch_y = 185
grid_offset_x = 240               # keeps li1 off the side edges
grid_offset_y = 0
grid_ys = [0] + list(range(track_offset_y + track_pitch_y, unit_cell_height - track_pitch_y + 1, track_pitch_y // 2)) + [unit_cell_height]

routing_layers = {
    l_ndiffusion: 'v',
    l_pdiffusion: 'v',
    l_poly: 'hv',
    l_metal1: 'hv',
    l_metal2: 'hv',
}

orientation_change_penalty = 100
# met1 inside a cell takes router tracks, so it costs more than li1
weights_horizontal = {
    l_ndiffusion: 1000,
    l_pdiffusion: 1000,
    l_poly: 4,
    l_metal1: 1,
    l_metal2: 6,
}
weights_vertical = {
    l_ndiffusion: 1000,
    l_pdiffusion: 1000,
    l_poly: 4,
    l_metal1: 1,
    l_metal2: 6,
}
via_weights = {
    (l_metal1, l_ndiffusion): 200,
    (l_metal1, l_pdiffusion): 200,
    (l_metal1, l_poly): 200,
    (l_metal1, l_metal2): 400,
}
multi_via = {
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}

wire_width = {
    l_ndiffusion: 170,
    l_pdiffusion: 170,
    l_poly: 170,
    l_metal1: 170,
    l_metal2: 140,
}
wire_width_horizontal = {
    l_ndiffusion: 170,
    l_pdiffusion: 170,
    l_poly: 170,
    l_metal1: 170,
    l_metal2: 140,
}

via_size = {
    l_poly_contact: 170,
    l_pdiff_contact: 170,
    l_ndiff_contact: 170,
    l_via1: 170,
}

minimum_width = {
    l_ndiffusion: 150,
    l_pdiffusion: 150,
    l_poly: 150,
    l_metal1: 170,
    l_metal2: 140,
}

min_area = {
    l_metal1: 56100,
    l_metal2: 83000,
}

minimum_notch = {
    l_ndiffusion: 150,
    l_pdiffusion: 150,
    l_poly: 210,
    l_metal1: 170,
    l_metal2: 140,
    l_nwell: 1270,
}

connectable_layers = {l_nwell}

# Symmetric enclosures, the larger of each rule's two sides (licon.5c,
# licon.8a, li.5). The n-well and implant enclosures of a tap are made
# too large to hold one, because the template has no taps in logic cells.
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): 40,
    (l_pdiffusion, l_pdiff_contact): 40,
    (l_nplus, l_ndiff_contact): 10000,
    (l_pplus, l_pdiff_contact): 10000,
    (l_nwell, l_nplus): 10000,
    (l_pwell, l_pplus): 10000,
    (l_nwell, l_pdiffusion): 180,
    (l_pwell, l_ndiffusion): 180,
    (l_poly, l_poly_contact): 80,
    (l_metal1, l_ndiff_contact): 0,
    (l_metal1, l_pdiff_contact): 0,
    (l_metal1, l_poly_contact): 0,
    (l_metal1, l_via1): 0,
    (l_metal2, l_via1): 60,
}

min_spacing = {
    (l_nwell, l_nwell): 1270,
    (l_nwell, l_pwell): 0,
    (l_pwell, l_pwell): 0,
    # difftap.3 (270) is kept by the placement and the finishing pass. Given
    # here it would forbid contacts on both sides of one gate.
    (l_ndiffusion, l_ndiffusion): 150,
    (l_pdiffusion, l_ndiffusion): 150,
    (l_pdiffusion, l_pdiffusion): 150,
    (l_ndiffusion, l_poly_contact): 190,
    (l_pdiffusion, l_poly_contact): 190,
    (l_nwell, l_ndiffusion): 340,
    (l_poly, l_ndiffusion): 75,
    (l_poly, l_pdiffusion): 75,
    (l_poly, l_poly): 210,
    (l_poly, l_ndiff_contact): 55,
    (l_poly, l_pdiff_contact): 55,
    (l_pdiff_contact, l_pdiff_contact): 170,
    (l_ndiff_contact, l_ndiff_contact): 170,
    (l_pdiff_contact, l_ndiff_contact): 170,
    (l_poly_contact, l_poly_contact): 170,
    (l_poly_contact, l_ndiff_contact): 170,
    (l_poly_contact, l_pdiff_contact): 170,
    (l_metal1, l_metal1): 170,
    (l_metal2, l_metal2): 140,
    (l_via1, l_via1): 190,
    (l_nplus, l_nplus): 380,
    # keeps poly pads 105 and npc 135 from the side edges (poly.2, npc.2 across
    # an abutment), so a poly contact never sits on the first or last column
    (l_poly_contact, l_border_horizontal): 160,
    (l_pplus, l_pplus): 380,
}

pin_layer = l_metal1
power_layer = [l_metal1, l_metal2]
minimum_pin_width = 170

output_writers = [
    GdsWriter(db_unit=db_unit, output_map={name: spec for name, spec in layermap.items()}),
]
