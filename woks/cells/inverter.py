# ---------------------------------------------------------------------------------------------------------------
# inverter.py                           INV_1 drawn from the primitives
# ---------------------------------------------------------------------------------------------------------------

from ..layout import Box, Drawing
from ..primitives import Fet, ViaStack
from ..template import frame

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"

# ---- sizes -----------------------------------------------------------------------------------------------------

SITES         = 3
WIDTH_N       = 0.75
WIDTH_P       = 2.10
LENGTH        = 0.50
PIN_WIDTH     = 0.26


def inv_1(rules, template):
    width = template.width(SITES)
    drawing = frame(template, width)
    bottom_n = template.ndiff_bottom
    bottom_p = template.pdiff_bottom
    if bottom_n + WIDTH_N > template.ndiff_top + 1e-9 or bottom_p + WIDTH_P > template.pdiff_top + 1e-9:
        raise ValueError("INV_1 devices do not fit the template bands")

    # devices, centred so that the gate sits on an x grid point
    nfet_probe = Fet(rules, NFET, WIDTH_N, LENGTH, wells=False)
    diff_length = nfet_probe.bbox("diff").width
    gate_offset = nfet_probe.terminals["g0"].box.x0
    x = template.mcon_offset + template.site_width - gate_offset - LENGTH / 2
    if x < template.side_margin - 1e-9 or x + diff_length > width - template.side_margin + 1e-9:
        raise ValueError("INV_1 diffusion breaks the side margin")

    window_n = (template.li_margin + rules.li_licon_enclosure_end - rules.diff_licon_enclosure - bottom_n, WIDTH_N)
    window_p = (0.0, template.height - template.li_margin - rules.li_licon_enclosure_end
                + rules.diff_licon_enclosure - bottom_p)
    nfet = Fet(rules, NFET, WIDTH_N, LENGTH, wells=False, contact_window=window_n)
    pfet = Fet(rules, PFET, WIDTH_P, LENGTH, wells=False, contact_window=window_p)
    drawing.merge(nfet, x, bottom_n, prefix="n.")
    drawing.merge(pfet, x, bottom_p, prefix="p.")
    terminals = drawing.terminals

    # gate run through both devices
    gate_n, gate_p = terminals["n.g0"].box, terminals["p.g0"].box
    drawing.add("poly", Box(gate_n.x0, gate_n.y0, gate_n.x1, gate_p.y1))
    licon_y0 = template.ndiff_top + rules.poly_licon_diff_spacing
    pad = Box(gate_n.x0, licon_y0 - rules.poly_licon_enclosure_end, gate_n.x1,
              licon_y0 + rules.licon_size + rules.poly_licon_enclosure_end)
    if pad.y1 - rules.poly_licon_enclosure_end + rules.poly_licon_pdiff_spacing > bottom_p + 1e-9:
        raise ValueError("INV_1 gate contact is too close to the p diffusion")
    contact = ViaStack(rules, "poly", "met1", pad, direction="y")
    drawing.merge(contact)

    # supplies
    source_n, drain_n = terminals["n.sd0"].box, terminals["n.sd1"].box
    source_p, drain_p = terminals["p.sd0"].box, terminals["p.sd1"].box
    drawing.add("li1", Box(source_n.x0, 0, source_n.x1, source_n.y1))
    drawing.add("li1", Box(source_p.x0, source_p.y0, source_p.x1, template.height))

    # output strap and pins
    pin_y0 = template.met1_tracks(0, template.height)[2] - rules.via_size / 2 - rules.met1_via_enclosure
    pin_y1 = template.met1_tracks(0, template.height)[4] + rules.via_size / 2 + rules.met1_via_enclosure
    drawing.add("li1", Box(drain_n.x0, drain_n.y0, drain_n.x1, drain_p.y1))
    y_x = template.mcon_offset + 2 * template.site_width
    inner_y0 = pin_y0 + rules.met1_mcon_enclosure_end
    inner_y1 = pin_y1 - rules.met1_mcon_enclosure_end
    jog = drawing.add("li1", Box(drain_n.x0, inner_y0, y_x + rules.mcon_size / 2, inner_y1))
    strap = ViaStack(rules, "li1", "met1", Box(y_x - rules.mcon_size / 2, jog.y0, jog.x1, jog.y1),
                     direction="y", draw_bottom=False)
    drawing.merge(strap)

    a_x = template.mcon_offset + template.site_width
    drawing.pin("met1", "A", Box(a_x - PIN_WIDTH / 2, pin_y0, a_x + PIN_WIDTH / 2, pin_y1))
    drawing.pin("met1", "Y", Box(y_x - PIN_WIDTH / 2, pin_y0, y_x + PIN_WIDTH / 2, pin_y1))
    return drawing
