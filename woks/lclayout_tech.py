# ---------------------------------------------------------------------------------------------------------------
# lclayout_tech.py                      lclayout technology for the woks3v3 row
# ---------------------------------------------------------------------------------------------------------------
#
# Lengths are in database units of 1 nm. lclayout's metal1, via1 and metal2 stand for li1, mcon and met1.

import inspect
import tomllib
from pathlib import Path

from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter

# lclayout loads this file as a bare module with no __file__, so the rule and template tables are found
# through the code object.
HERE = Path(inspect.currentframe().f_code.co_filename).resolve().parent

with open(HERE / "rules.toml", "rb") as handle:
    RULES = {name: row["value"] for name, row in tomllib.load(handle).items()}
with open(HERE / "template.toml", "rb") as handle:
    TEMPLATE = {key: value for section in tomllib.load(handle).values() for key, value in section.items()}


def nm(value):
    return int(round(value * 1000))


def nm2(value):
    return int(round(value * 1e6))


# ---- units and row ---------------------------------------------------------------------------------------------

db_unit = 1e-9

# One unit cell is 1.5 sites, so a single column of devices makes a cell of (1 + 1) unit cells, 3 sites.
unit_cell_width     = nm(1.5 * TEMPLATE["site_width"])
unit_cell_height    = nm(TEMPLATE["height"])

# Diffusion starts at the template's band edges, measured from the rail it faces.
transistor_offset_y = nm(TEMPLATE["ndiff_bottom"])

# ---- routing grid ----------------------------------------------------------------------------------------------

# Columns sit on the li1 tracks. Rows are the met1 tracks clear of the met1 rails, plus the rail centres,
# which lclayout needs as nodes to reach its rails at all.
routing_grid_pitch_x = nm(TEMPLATE["li1_pitch"])
routing_grid_pitch_y = nm(TEMPLATE["met1_pitch"])
grid_offset_x        = nm(TEMPLATE["li1_offset"])
grid_offset_y        = nm(TEMPLATE["met1_offset"])
grid_ys = [0, *(grid_offset_y + index * routing_grid_pitch_y for index in range(1, 10)), unit_cell_height]

# ---- devices ---------------------------------------------------------------------------------------------------

gate_length                     = nm(RULES["gate_length"])
gate_extension                  = nm(RULES["poly_gate_extension"])
transistor_channel_width_sizing = 1
minimum_gate_width_nfet         = nm(RULES["diff_width"])
minimum_gate_width_pfet         = nm(RULES["diff_width"])

# ---- layers ----------------------------------------------------------------------------------------------------

# The rails are li1 only: the frame lays the met1 rail and its mcons on the template's own pitch.
power_layer       = [l_metal1]
power_rail_width  = nm(TEMPLATE["li1_width"])
pin_layer         = l_metal2
minimum_pin_width = nm(RULES["met1_width"])

# Diffusion has to be a routing layer, or lclayout finds no terminals on the source and drain.
routing_layers = {
    l_ndiffusion: "v",
    l_pdiffusion: "v",
    l_poly:       "v",
    l_metal1:     "hv",
    l_metal2:     "hv",
}

connectable_layers = {l_poly, l_metal1, l_metal2}

via_layers     = via_layers
layermap       = layermap
output_map     = dict(layermap)
output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]

# ---- widths ----------------------------------------------------------------------------------------------------

wire_width = {
    l_ndiffusion: nm(RULES["licon_size"] + 2 * RULES["diff_licon_enclosure_end"]),
    l_pdiffusion: nm(RULES["licon_size"] + 2 * RULES["diff_licon_enclosure_end"]),
    l_poly:       nm(RULES["poly_width"]),
    l_metal1:     nm(RULES["li_width"]),
    l_metal2:     nm(RULES["met1_width"]),
}
wire_width_horizontal = dict(wire_width)

minimum_width = {
    l_ndiffusion: nm(RULES["diff_width"]),
    l_pdiffusion: nm(RULES["diff_width"]),
    l_poly:       nm(RULES["poly_width"]),
    l_metal1:     nm(RULES["li_width"]),
    l_metal2:     nm(RULES["met1_width"]),
}

via_size = {
    l_ndiff_contact: nm(RULES["licon_size"]),
    l_pdiff_contact: nm(RULES["licon_size"]),
    l_poly_contact:  nm(RULES["licon_size"]),
    l_via1:          nm(RULES["mcon_size"]),
}

min_area = {
    l_metal1: nm2(RULES["li_area"]),
    l_metal2: nm2(RULES["met1_area"]),
}

# Notch filling is kept to the connectable layers: on the others lclayout 0.0.18 adds a klayout 0.30
# PolygonWithProperties to a Region, which klayout refuses as ambiguous. Poly counts as connectable so that
# the gaps between the gate heads and the contact pad get filled.
minimum_notch = {
    l_poly:       nm(RULES["poly_spacing"]),
    l_metal1:     nm(RULES["li_spacing"]),
    l_metal2:     nm(RULES["met1_spacing"]),
}

# ---- enclosures ------------------------------------------------------------------------------------------------

# lclayout draws square enclosures, so each takes the larger end value of its rule pair. A well enclosure of
# the tap implants wider than the row keeps lclayout from placing well taps; the row has its own tap cell.
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): nm(RULES["diff_licon_enclosure_end"]),
    (l_pdiffusion, l_pdiff_contact): nm(RULES["diff_licon_enclosure_end"]),
    (l_poly, l_poly_contact):        nm(RULES["poly_licon_enclosure_end"]),
    (l_metal1, l_ndiff_contact):     nm(RULES["li_licon_enclosure_end"]),
    (l_metal1, l_pdiff_contact):     nm(RULES["li_licon_enclosure_end"]),
    (l_metal1, l_poly_contact):      nm(RULES["li_licon_enclosure_end"]),
    (l_metal1, l_via1):              0,
    (l_metal2, l_via1):              nm(RULES["met1_mcon_enclosure_end"]),
    (l_nwell, l_pdiffusion):         nm(RULES["nwell_pdiff_enclosure"]),
    (l_nplus, l_ndiff_contact):      nm(RULES["tap_licon_enclosure_end"]),
    (l_pplus, l_pdiff_contact):      nm(RULES["tap_licon_enclosure_end"]),
    (l_nwell, l_nplus):              10 * unit_cell_height,
    (l_pwell, l_pplus):              10 * unit_cell_height,
}

# ---- spacings --------------------------------------------------------------------------------------------------

# A poly contact keeps its npc clear of the diffusion contacts.
npc_clearance    = nm(RULES["npc_licon_enclosure"] + RULES["npc_diff_licon_spacing"])

# lclayout spaces route nodes by square windows and never compares pads of two different contact layers, so
# a gate pad and a drain pad offset on both axes passed with their corners 0.14 um apart. Routing at 0.21 um
# li1 spacing keeps the drain contact off that diagonal.
li_route_spacing = nm(RULES["li_spacing"]) + 40

min_spacing = {
    (l_nwell, l_pwell):                   0,
    (l_ndiffusion, l_ndiffusion):         nm(RULES["diff_spacing"]),
    (l_pdiffusion, l_pdiffusion):         nm(RULES["diff_spacing"]),
    (l_ndiffusion, l_poly_contact):       nm(RULES["poly_licon_diff_spacing"]),
    (l_pdiffusion, l_poly_contact):       nm(RULES["poly_licon_pdiff_spacing"]),
    (l_poly, l_poly):                     nm(RULES["poly_spacing"]),
    (l_poly, l_ndiffusion):               nm(RULES["poly_diff_spacing"]),
    (l_poly, l_pdiffusion):               nm(RULES["poly_diff_spacing"]),
    (l_poly, l_ndiff_contact):            nm(RULES["licon_gate_spacing"]),
    (l_poly, l_pdiff_contact):            nm(RULES["licon_gate_spacing"]),
    (l_ndiff_contact, l_ndiff_contact):   nm(RULES["licon_spacing"]),
    (l_pdiff_contact, l_pdiff_contact):   nm(RULES["licon_spacing"]),
    (l_ndiff_contact, l_pdiff_contact):   nm(RULES["licon_spacing"]),
    (l_poly_contact, l_poly_contact):     nm(RULES["licon_spacing"]),
    (l_ndiff_contact, l_poly_contact):    npc_clearance,
    (l_pdiff_contact, l_poly_contact):    npc_clearance,
    (l_metal1, l_metal1):                 li_route_spacing,
    (l_via1, l_via1):                     nm(RULES["mcon_spacing"]),
    (l_metal2, l_metal2):                 nm(RULES["met1_spacing"]),
}

# ---- router costs ----------------------------------------------------------------------------------------------

weights_horizontal = {
    l_ndiffusion: 1000,
    l_pdiffusion: 1000,
    l_poly:       2,
    l_metal1:     1,
    l_metal2:     1,
}
weights_vertical = dict(weights_horizontal)

via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_nplus):      500,
    (l_metal1, l_pplus):      500,
    (l_metal1, l_poly):       500,
    (l_metal1, l_metal2):     400,
}

multi_via = {
    (l_metal1, l_poly):   1,
    (l_metal1, l_metal2): 1,
}

orientation_change_penalty = 100
