# ---------------------------------------------------------------------------------------------------------------
# tutorial.py                           1.8 V inverter of the Magic tutorial
# ---------------------------------------------------------------------------------------------------------------

import math

from ..layout import Box, Drawing
from ..primitives import Fet, Tap, ViaStack

N_DEVICE = "nfet_01v8"
P_DEVICE = "pfet_01v8"
N_WIDTH  = 1.0
P_WIDTH  = 3.5
LENGTH   = 0.15
GRID     = 0.005


def grid_up(value, step=GRID):
    return math.ceil(value / step - 1e-6) * step


# ---- stack height ----------------------------------------------------------------------------------------------

def p_diffusion_bottom(rules, nfet, pfet):
    """Lowest p diffusion edge that leaves room for the gate contact between the devices.

    The contact is centred in the poly between the two gate ends, so each bound below is solved for that centre.
    """
    n_top = nfet.bbox("diff").y1
    n_li_top = max(box.y1 for box in nfet.boxes("li1"))
    p_li_offset = min(box.y0 for box in pfet.boxes("li1")) - pfet.bbox("diff").y0
    half = rules.licon_size / 2
    li_clearance = rules.li_licon_enclosure_end + rules.li_spacing

    nwell_enclosure = max(rules.thin_nwell_pdiff_enclosure, rules.thin_nwell_ntap_enclosure)

    bounds = (
        # contact to each diffusion, and its li1 to the source and drain li1
        n_top + 2 * (half + rules.poly_licon_diff_spacing),
        2 * (n_li_top + li_clearance + half) - n_top,
        n_top + 2 * (half + rules.poly_licon_pdiff_spacing),
        n_top + 2 * (half + li_clearance - p_li_offset),

        # nwell and implants, the taps sharing the heights of their devices
        n_top + rules.ndiff_nwell_spacing + nwell_enclosure,
        n_top + 2 * rules.implant_diff_enclosure + rules.implant_spacing,

        # poly pad that holds one contact
        n_top + 2 * rules.poly_gate_extension + rules.licon_size + 2 * rules.poly_licon_enclosure_end,
    )

    # an even number of grid steps keeps the contact centre on the grid
    return n_top + grid_up(max(bounds) - n_top, 2 * GRID)


# ---- cell ------------------------------------------------------------------------------------------------------

def inverter(rules, template=None):
    drawing = Drawing()

    # devices, p above n
    nfet = Fet(rules, N_DEVICE, N_WIDTH, LENGTH)
    pfet = Fet(rules, P_DEVICE, P_WIDTH, LENGTH)
    p_y0 = p_diffusion_bottom(rules, nfet, pfet)
    drawing.merge(nfet, prefix="n.")
    drawing.merge(pfet, 0, p_y0, prefix="p.")
    n_gate, p_gate = drawing.terminals["n.g0"].box, drawing.terminals["p.g0"].box

    # gate contact filling the poly gap between the two gate ends
    pad_width = max(LENGTH, rules.licon_size + 2 * rules.poly_licon_enclosure)
    pad = Box(n_gate.cx - pad_width / 2, n_gate.y1, n_gate.cx + pad_width / 2, p_gate.y0)
    contact = ViaStack(rules, "poly", "li1", pad, direction="y")
    drawing.merge(contact)
    gate_li = contact.top.box

    # taps left of each device, one contact column wide
    n_diff, p_diff = nfet.bbox("diff"), pfet.bbox("diff").moved(0, p_y0)
    tap_width = rules.licon_size + 2 * rules.diff_licon_enclosure
    tap_x0 = min(n_diff.x0, p_diff.x0) - rules.diff_tap_spacing - tap_width
    substrate = Tap(rules, "p", tap_width, n_diff.height, oxide="thin")
    well = Tap(rules, "n", tap_width, p_diff.height, oxide="thin")
    drawing.merge(substrate, tap_x0, n_diff.y0, prefix="substrate.")
    drawing.merge(well, tap_x0, p_diff.y0, prefix="well.")
    if rules.diff_tap_spacing > rules.thin_nwell_pdiff_enclosure + rules.thin_nwell_ntap_enclosure:
        raise ValueError("the nwells of the well tap and the p device do not overlap")

    # supplies: each source to the tap beside it
    for device, tap in (("n", "substrate"), ("p", "well")):
        source = drawing.terminals[f"{device}.sd0"].box
        tap_li = drawing.terminals[f"{tap}.li1"].box
        drawing.add("li1", Box(tap_li.x0, max(source.y0, tap_li.y0), source.x1, min(source.y1, tap_li.y1)))

    # output: both drains, clear of the gate contact
    n_drain, p_drain = drawing.terminals["n.sd1"].box, drawing.terminals["p.sd1"].box
    out_x0 = gate_li.x1 + rules.li_spacing
    if out_x0 >= min(n_drain.x1, p_drain.x1):
        raise ValueError("the output strap cannot reach the drains past the gate contact")
    out = drawing.add("li1", Box(out_x0, n_drain.y0, max(out_x0 + rules.li_width, n_drain.x1, p_drain.x1),
                                 p_drain.y1))

    # ports on li1, which Magic extracts and netgen matches as in the tutorial
    ports = {
        "IN":  gate_li,
        "OUT": out,
        "VSS": drawing.terminals["substrate.li1"].box,
        "VDD": drawing.terminals["well.li1"].box,
    }
    for name, box in ports.items():
        drawing.label("li1", name, box.cx, box.cy)
    return drawing
