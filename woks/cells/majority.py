# ---------------------------------------------------------------------------------------------------------------
# majority.py                           MAJ3_1 from the primitives
# ---------------------------------------------------------------------------------------------------------------

from ..layout import Box
from ..primitives import Fet, ViaStack
from ..template import frame

N_DEVICE = "nfet_g5v0d10v5"
P_DEVICE = "pfet_g5v0d10v5"
N_WIDTH  = 0.75
P_WIDTH  = 2.10
SITES    = 11

# A mirror stage gives XN = !(AB + BC + CA) and an inverter gives X. Both bands hold one strip of six gates in the
# same order, so each gate is one poly column through both devices. The diffusion columns between them are
#   P2/N2, supply, P2/N2, XN, P1/N1, supply, X
# and the P1/N1 column is contacted only to keep the contacted gate pitch.
GATES    = ("A", "B", "C", "B", "A", "XN")
SUPPLY_COLUMNS = (1, 5)

# met1 tracks by index (y = 0.185 + 0.37 k), clear of the rails from 1 to 9
TRACK = {"N2": 1, "A": 3, "XN": 5, "B": 7, "P2": 9}


def _mcon(rules, drawing, x, y, along="x"):
    """An mcon at (x, y) with met1 round it, the longer enclosure along `along`."""
    half = rules.mcon_size / 2
    cut = drawing.add("mcon", Box(x - half, y - half, x + half, y + half))
    if along == "x":
        return cut.grown(rules.met1_mcon_enclosure_end, rules.met1_mcon_enclosure)
    return cut.grown(rules.met1_mcon_enclosure, rules.met1_mcon_enclosure_end)


def majority(rules, template):
    width = template.width(SITES)
    drawing = frame(template, width)
    track = {net: template.met1_offset + index * template.met1_pitch for net, index in TRACK.items()}

    # devices
    x0 = template.side_margin
    n_y0 = template.ndiff_bottom
    p_y0 = template.pdiff_top - P_WIDTH
    nfet = Fet(rules, N_DEVICE, N_WIDTH, fingers=len(GATES), wells=False)
    pfet = Fet(rules, P_DEVICE, P_WIDTH, fingers=len(GATES), wells=False)
    drawing.merge(nfet, x0, n_y0, prefix="n.")
    drawing.merge(pfet, x0, p_y0, prefix="p.")
    if drawing.bbox("diff").x1 > width - template.side_margin + 1e-9:
        raise ValueError(f"MAJ3_1 devices do not fit {SITES} sites")

    terminal = drawing.terminals
    columns = range(len(GATES) + 1)
    n_li = {k: terminal[f"n.sd{k}"].box for k in columns}
    p_li = {k: terminal[f"p.sd{k}"].box for k in columns}

    # gate contacts between the bands, one poly column through both devices
    pads = {}
    for index in range(len(GATES)):
        n_gate, p_gate = terminal[f"n.g{index}"].box, terminal[f"p.g{index}"].box
        drawing.add("poly", Box(n_gate.x0, n_gate.y1, n_gate.x1, p_gate.y0))
        licon_y0 = n_y0 + N_WIDTH + rules.poly_licon_diff_spacing
        half = rules.licon_size / 2 + rules.poly_licon_enclosure
        pad = Box(n_gate.cx - half, licon_y0 - rules.poly_licon_enclosure_end,
                  n_gate.cx + half, licon_y0 + rules.licon_size + rules.poly_licon_enclosure_end)
        if pad.y1 - rules.poly_licon_enclosure_end > p_y0 - rules.poly_licon_pdiff_spacing + 1e-9:
            raise ValueError("no room for the gate contacts between the bands")
        contact = ViaStack(rules, "poly", "li1", pad, direction="y")
        drawing.merge(contact)
        pads[index] = contact.top.box

    # supplies
    for k in SUPPLY_COLUMNS:
        drawing.add("li1", Box(n_li[k].x0, 0, n_li[k].x1, n_li[k].y1))
        drawing.add("li1", Box(p_li[k].x0, p_li[k].y0, p_li[k].x1, template.height))

    # XN and X join their n and p columns
    for k in (3, 6):
        drawing.add("li1", Box(n_li[k].x0, n_li[k].y0, n_li[k].x1, p_li[k].y1))

    # li1 from a gate pad up to the met1 track of its net
    def riser(index, y):
        pad = pads[index]
        top = y + rules.mcon_size / 2
        if top > pad.y1:
            drawing.add("li1", Box(pad.x0, pad.y1 - rules.li_width, pad.x1, top))
        return pad.cx

    met1 = {}

    # N2 and P2 pass over the supply column between their two diffusion columns
    for net, li in (("N2", n_li), ("P2", p_li)):
        ends = [_mcon(rules, drawing, li[k].cx, track[net]) for k in (0, 2)]
        met1[net] = [ends[0].union(ends[1])]

    # A on gates 0 and 4
    ends = [_mcon(rules, drawing, pads[k].cx, track["A"]) for k in (0, 4)]
    met1["A"] = [ends[0].union(ends[1])]

    # B on gates 1 and 3
    ends = [_mcon(rules, drawing, riser(k, track["B"]), track["B"]) for k in (1, 3)]
    met1["B"] = [ends[0].union(ends[1])]

    # XN from its diffusion column to the inverter's gate, the column end kept short to clear the C pin
    left = _mcon(rules, drawing, n_li[3].cx, track["XN"], along="y")
    right = _mcon(rules, drawing, riser(5, track["XN"]), track["XN"])
    met1["XN"] = [left, Box(left.x0, right.y0, right.x1, right.y1)]

    # C on gate 2 alone
    met1["C"] = [_mcon(rules, drawing, riser(2, track["XN"]), track["XN"], along="y")]

    # X on its diffusion column
    met1["X"] = [_mcon(rules, drawing, n_li[6].cx, track["B"], along="y")]

    # via landings of the signal pins, each at a site centre with its neighbouring tracks free
    def centre(site):
        return template.mcon_offset + site * template.site_width

    def landing(site, first, last):
        return template.pin_landing(centre(site), *(template.met1_offset + index * template.met1_pitch
                                                    for index in (first, last)))

    landings = {
        "A": [landing(1, 3, 5)],
        "B": [landing(3, 6, 7), landing(6, 7, 8)],
        "C": [landing(4, 5, 5)],
        "X": [landing(10, 7, 8)],
    }

    for net in ("N2", "P2", "XN"):
        for box in met1[net]:
            drawing.add("met1", box)
    for net in ("A", "B", "C", "X"):
        for box in met1[net] + landings[net]:
            drawing.pin("met1", net, box)
    return drawing
