# ---------------------------------------------------------------------------------------------------------------
# exhibits.py                           rule study exhibits, one per rule row
# ---------------------------------------------------------------------------------------------------------------

import math
from dataclasses import dataclass

from .layout import Box, Drawing
from .primitives import Fet, Tap, ViaStack

THICK_N, THICK_P = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
THIN_N,  THIN_P  = "nfet_01v8", "pfet_01v8"

GRID        = 0.005
FRAME_GAP   = 2.5         # um, frame to exhibit, past nwell.8
FRAME_RISE  = 1.0         # um, substrate tap to well tap
HVI_MARGIN  = 0.5         # um, hvi cover past every shape of a thick-oxide copy
WIDE_FET    = 0.75        # um, the row's n-channel width


@dataclass(frozen=True)
class Exhibit:
    row:    str
    oxide:  str           # "thick" or "thin": the frame's taps and the hvi cover
    draw:   object        # rules -> Drawing, or None where no primitive can show the value
    about:  str
    side:   str = ""      # for area rows: the row of the fixed side, so the shrunk copy is one grid step shorter


EXHIBITS = {}


def exhibit(row, oxide, about, side=""):
    def register(draw):
        EXHIBITS[row] = Exhibit(row, oxide, draw, about, side)
        return draw
    return register


def missing(row, oxide, about):
    EXHIBITS[row] = Exhibit(row, oxide, None, about)


# ---- small parts -----------------------------------------------------------------------------------------------

def centred(centre, width):
    """Lower edge of a shape of `width` about `centre`, kept on the grid."""
    return math.floor((centre - width / 2) / GRID + 1e-6) * GRID


def tap_size(rules, kind="p", oxide="thick"):
    """Least contacted tap, long side along x, grown where its well would break nwell.1."""
    width = rules.licon_size + 2 * rules.tap_licon_enclosure_end
    height = rules.licon_size + 2 * rules.diff_licon_enclosure
    if kind == "n":
        enclosure = rules.nwell_ntap_enclosure if oxide == "thick" else rules.thin_nwell_ntap_enclosure
        least = rules.nwell_width - 2 * enclosure
        width, height = max(width, least), max(height, least)
    return width, height


def tap(rules, kind, oxide):
    width, height = tap_size(rules, kind, oxide)
    return Tap(rules, kind, width, height, oxide=oxide)


def pfet_tapped(rules, device, width, oxide, gate_side="none"):
    """A p-channel FET with a contacted well tap at diff/tap.3 on its left, both in one nwell."""
    drawing = Drawing()
    fet = Fet(rules, device, width, gate_side=gate_side)
    well = tap(rules, "n", oxide)
    diff = fet.bbox("diff")
    well_box = well.bbox("tap")
    dx = diff.x0 - rules.diff_tap_spacing - well_box.x1
    dy = diff.cy - well_box.cy
    drawing.merge(well, dx, dy)
    drawing.merge(fet)
    return drawing


def gate_contact(rules, device=THICK_N, width=WIDE_FET, rise=0.4):
    """A FET whose gate runs up as a poly wire of poly.1a width to a least poly contact pad."""
    drawing = Fet(rules, device, width)
    gate = drawing.terminals["g0"].box
    left = centred(gate.cx, rules.poly_width)
    wire = drawing.add("poly", Box(left, gate.y1, left + rules.poly_width, gate.y1 + rise))
    pad_width = rules.licon_size + 2 * rules.poly_licon_enclosure
    pad_height = rules.licon_size + 2 * rules.poly_licon_enclosure_end
    left = centred(gate.cx, pad_width)
    pad = Box(left, wire.y1, left + pad_width, wire.y1 + pad_height)
    drawing.merge(ViaStack(rules, "poly", "li1", pad, direction="y"))
    return drawing


def poly_pad(rules):
    pad = Box(0, 0, rules.licon_size + 2 * rules.poly_licon_enclosure,
              rules.licon_size + 2 * rules.poly_licon_enclosure_end)
    return ViaStack(rules, "poly", "li1", pad, direction="y")


def wire(layer, x0, y0, width, length, vertical=True):
    drawing = Drawing()
    if vertical:
        drawing.add(layer, Box(x0, y0, x0 + width, y0 + length))
    else:
        drawing.add(layer, Box(x0, y0, x0 + length, y0 + width))
    return drawing


def stub(layer, width, area):
    """The shortest wire of `width` that holds `area`, on the grid."""
    length = math.ceil(area / width / GRID - 1e-6) * GRID
    return wire(layer, 0, 0, width, length)


def pair(first, second, gap):
    """`second` placed right of `first` with `gap` between their bounding boxes."""
    drawing = Drawing().merge(first)
    box_a, box_b = first.bbox(), second.bbox()
    return drawing.merge(second, box_a.x1 + gap - box_b.x0, box_a.y0 - box_b.y0)


# ---- thick-oxide diffusion and taps ----------------------------------------------------------------------------

missing("diff_width", "thick", "every diffusion that the primitives draw is a transistor, which Fet keeps to "
        "diff/tap.2 (0.42 um), so no drawn diffusion is this narrow")


@exhibit("fet_width", "thick", "p-channel FET of least W, with its well tap")
def _(rules):
    return pfet_tapped(rules, THICK_P, rules.fet_width, "thick")


@exhibit("diff_spacing", "thick", "n-channel FET of two split fingers")
def _(rules):
    return Fet(rules, THICK_N, WIDE_FET, fingers=2, shared=False)


@exhibit("ndiff_ptap_spacing", "thick", "substrate tap beside an n-channel FET")
def _(rules):
    fet = Fet(rules, THICK_N, WIDE_FET)
    substrate = tap(rules, "p", "thick")
    diff, tap_box = fet.bbox("diff"), substrate.bbox("tap")
    drawing = Drawing().merge(fet)
    return drawing.merge(substrate, diff.x0 - rules.ndiff_ptap_spacing - tap_box.x1, diff.cy - tap_box.cy)


@exhibit("nwell_diff_ptap_spacing", "thick", "substrate tap beside a p-channel FET in its well")
def _(rules):
    drawing = pfet_tapped(rules, THICK_P, WIDE_FET, "thick")
    substrate = tap(rules, "p", "thick")
    diff, tap_box = drawing.bbox("diff"), substrate.bbox("tap")
    return drawing.merge(substrate, diff.x1 + rules.nwell_diff_ptap_spacing - tap_box.x0, diff.cy - tap_box.cy)


missing("tap_width", "thick", "a contacted tap is at least licon.1 + 2 licon.5a (0.25 um) wide, so no primitive "
        "draws a tap this narrow")
missing("tap_area", "thick", "the least contacted tap is 0.41 x 0.25 um (0.1025 um2), above the value, so no "
        "primitive draws a tap this small")


@exhibit("ndiff_nwell_spacing", "thick", "n-channel FET below a tapped p-channel FET, as in the row's bands")
def _(rules):
    drawing = Fet(rules, THICK_N, WIDE_FET)
    upper = pfet_tapped(rules, THICK_P, WIDE_FET, "thick")
    diff, nwell = drawing.bbox("diff"), upper.bbox("nwell")
    return drawing.merge(upper, diff.x0 - nwell.x0, diff.y1 + rules.ndiff_nwell_spacing - nwell.y0)


@exhibit("ptap_nwell_spacing", "thick", "substrate tap below a well that reaches 0.5 um past its tap")
def _(rules):
    drawing = tap(rules, "n", "thick")
    nwell = drawing.bbox("nwell")
    # the well runs down past its tap, so that the substrate tap also keeps diff/tap.20 from the well tap
    drawing.add("nwell", Box(nwell.x0, nwell.y0 - 0.5, nwell.x1, nwell.y0))
    substrate = tap(rules, "p", "thick")
    tap_box = substrate.bbox("tap")
    return drawing.merge(substrate, nwell.x0 - tap_box.x0,
                         nwell.y0 - 0.5 - rules.ptap_nwell_spacing - tap_box.y1)


@exhibit("nwell_ntap_enclosure", "thick", "well tap alone in its nwell")
def _(rules):
    return tap(rules, "n", "thick")


# ---- thin-oxide devices ----------------------------------------------------------------------------------------

@exhibit("thin_diff_spacing", "thin", "thin n-channel FET of two split fingers")
def _(rules):
    return Fet(rules, THIN_N, WIDE_FET, fingers=2, shared=False)


@exhibit("thin_gate_length", "thin", "thin n-channel FET of least L")
def _(rules):
    return Fet(rules, THIN_N, WIDE_FET)


@exhibit("thin_nwell_pdiff_enclosure", "thin", "thin p-channel FET with its well tap")
def _(rules):
    return pfet_tapped(rules, THIN_P, WIDE_FET, "thin")


@exhibit("thin_nwell_ntap_enclosure", "thin", "thin well tap alone in its nwell")
def _(rules):
    return tap(rules, "n", "thin")


# ---- poly and gate ---------------------------------------------------------------------------------------------

@exhibit("poly_spacing", "thick", "two n-channel FETs with their gate ends facing, as across a shared rail")
def _(rules):
    drawing = Fet(rules, THICK_N, WIDE_FET)
    second = Fet(rules, THICK_N, WIDE_FET)
    top = drawing.terminals["g0"].box.y1
    bottom = second.terminals["g0"].box.y0
    return drawing.merge(second, 0, top + rules.poly_spacing - bottom)


@exhibit("poly_diff_spacing", "thick", "poly wire from one gate passing beside the diffusion of another FET")
def _(rules):
    drawing = gate_contact(rules, rise=1.6)
    wire_box = [box for box in drawing.boxes("poly") if abs(box.width - rules.poly_width) < 1e-6][0]
    below = drawing.bbox("diff")
    beside = Fet(rules, THICK_N, WIDE_FET)
    diff = beside.bbox("diff")
    return drawing.merge(beside, wire_box.x1 + rules.poly_diff_spacing - diff.x0,
                         below.y1 + rules.diff_spacing + rules.poly_gate_extension + 0.3 - diff.y0)


# ---- licon -----------------------------------------------------------------------------------------------------

def tight_fet(rules):
    """An n-channel FET whose two contacts a column fill its diffusion with the least enclosure."""
    width = 2 * rules.diff_licon_enclosure + 2 * rules.licon_size + rules.licon_spacing
    return Fet(rules, THICK_N, max(width, rules.diff_width))


@exhibit("tap_licon_enclosure_end", "thick", "least contacted substrate tap")
def _(rules):
    return tap(rules, "p", "thick")


@exhibit("poly_licon_pdiff_spacing", "thick", "p-channel FET with its gate contact above the diffusion")
def _(rules):
    return pfet_tapped(rules, THICK_P, WIDE_FET, "thick", gate_side="top")


# ---- local interconnect and mcon -------------------------------------------------------------------------------

def mcon_stack(rules):
    """li1 to met1 with two mcons stacked in y and the least enclosures."""
    box = Box(0, 0, rules.mcon_size, 2 * rules.mcon_size + rules.mcon_spacing)
    return ViaStack(rules, "li1", "met1", box, direction="y")


@exhibit("li_width", "thick", "li1 wire of least width from a drain to an mcon stack")
def _(rules):
    drawing = Fet(rules, THICK_N, WIDE_FET)
    drain = drawing.terminals["sd1"].box
    length = 0.6
    left = centred(drain.cx, rules.li_width)
    drawing.merge(wire("li1", left, drain.y1, rules.li_width, length))
    stack = mcon_stack(rules)
    landing = stack.bbox("li1")
    return drawing.merge(stack, left - landing.x0, drain.y1 + length - landing.y0)


@exhibit("li_spacing", "thick", "source and drain li1 wires run side by side below a FET")
def _(rules):
    drawing = Fet(rules, THICK_N, WIDE_FET)
    source, drain = drawing.terminals["sd0"].box, drawing.terminals["sd1"].box
    width, run = rules.li_width, 0.6
    drawing.add("li1", Box(drain.x0, drain.y0 - 2 * run, drain.x1, drain.y0))
    turn = drain.y0 - run
    right = drain.x0 - rules.li_spacing
    drawing.add("li1", Box(source.x0, turn, source.x1, source.y0))
    drawing.add("li1", Box(source.x0, turn - width, right, turn))
    drawing.add("li1", Box(right - width, drain.y0 - 2 * run, right, turn))
    return drawing


@exhibit("li_area", "thin", "li1 stub of least width and area", side="li_width")
def _(rules):
    return stub("li1", rules.li_width, rules.li_area)


# ---- metal 1, via, metal 2 -------------------------------------------------------------------------------------

def via_stack(rules):
    """met1 to met2 with two vias stacked in y and the least enclosures."""
    box = Box(0, 0, rules.via_size + 2 * rules.met1_via_enclosure,
              2 * rules.via_size + rules.via_spacing + 2 * rules.met1_via_enclosure_end)
    return ViaStack(rules, "met1", "met2", box, direction="y")


def metal_exhibits(layer):
    """Width, spacing and area rows of one routing metal, each shown by plain wires."""
    width, spacing, area = f"{layer}_width", f"{layer}_spacing", f"{layer}_area"

    def line(rules):
        return wire(layer, 0, 0, rules[width].value, 1.0)

    exhibit(width, "thin", f"{layer} wire of least width")(line)
    exhibit(spacing, "thin", f"two {layer} wires")(
        lambda rules: pair(line(rules), line(rules), rules[spacing].value))
    exhibit(area, "thin", f"{layer} stub of least width and area", side=width)(
        lambda rules: stub(layer, rules[width].value, rules[area].value))


metal_exhibits("met1")
metal_exhibits("met2")


# ---- wells, marker and implants --------------------------------------------------------------------------------

def thin_well(rules, width, height=1.5):
    """A thin-oxide nwell of `width` with a contacted well tap in its middle."""
    drawing = Drawing()
    drawing.add("nwell", Box(0, 0, width, height))
    tap_width = rules.licon_size + 2 * rules.diff_licon_enclosure
    tap_height = rules.licon_size + 2 * rules.tap_licon_enclosure_end
    well_tap = Tap(rules, "n", tap_width, tap_height, wells=False, oxide="thin")
    return drawing.merge(well_tap, (width - tap_width) / 2, (height - tap_height) / 2)


@exhibit("nwell_width", "thin", "nwell of least width round a thin well tap")
def _(rules):
    return thin_well(rules, rules.nwell_width)


@exhibit("nwell_spacing", "thin", "two thin-oxide nwells, each tapped")
def _(rules):
    return pair(thin_well(rules, 1.0), thin_well(rules, 1.0), rules.nwell_spacing)


@exhibit("hv_nwell_spacing", "thick", "two thick-oxide nwells, each tapped")
def _(rules):
    well = tap(rules, "n", "thick")
    drawing = Drawing().merge(well)
    nwell = well.bbox("nwell")
    return drawing.merge(well, nwell.width + rules.hv_nwell_spacing, 0)


@exhibit("hvi_width", "thin", "hvi strip of least width, as the row draws it")
def _(rules):
    return wire("hvi", 0, 0, rules.hvi_width, 2.0)


@exhibit("hvi_spacing", "thin", "two hvi strips")
def _(rules):
    strip = wire("hvi", 0, 0, 1.0, 2.0)
    return pair(strip, strip, rules.hvi_spacing)


@exhibit("hvntm_width", "thick", "hvntm wall of least width, as TAP draws round its substrate tap")
def _(rules):
    return wire("hvntm", 0, 0, rules.hvntm_width, 2.0)


@exhibit("hvntm_spacing", "thick", "two n-channel FETs side by side with their hvntm the value apart")
def _(rules):
    fet = Fet(rules, THICK_N, WIDE_FET)
    hvntm = fet.bbox("hvntm")
    drawing = Drawing().merge(fet)
    return drawing.merge(fet, hvntm.width + rules.hvntm_spacing, 0)


@exhibit("hvntm_ptap_spacing", "thick", "substrate tap beside an n-channel FET, outside its hvntm")
def _(rules):
    fet = Fet(rules, THICK_N, WIDE_FET)
    substrate = tap(rules, "p", "thick")
    hvntm, tap_box = fet.bbox("hvntm"), substrate.bbox("tap")
    drawing = Drawing().merge(fet)
    return drawing.merge(substrate, hvntm.x0 - rules.hvntm_ptap_spacing - tap_box.x1, hvntm.cy - tap_box.cy)


@exhibit("implant_width", "thin", "nsdm strip of least width, as TAP draws its implant island")
def _(rules):
    return wire("nsdm", 0, 0, rules.implant_width, 1.5)


@exhibit("implant_spacing", "thin", "two nsdm strips")
def _(rules):
    strip = wire("nsdm", 0, 0, 1.0, 1.5)
    return pair(strip, strip, rules.implant_spacing)


@exhibit("npc_spacing", "thin", "two poly contact pads with their npc the value apart")
def _(rules):
    pad = poly_pad(rules)
    npc = pad.bbox("npc")
    drawing = Drawing().merge(pad)
    return drawing.merge(pad, npc.width + rules.npc_spacing, 0)


# ---- rows that share an exhibit --------------------------------------------------------------------------------

def nfet(rules):
    return Fet(rules, THICK_N, WIDE_FET)


def gated_nfet(rules):
    return Fet(rules, THICK_N, WIDE_FET, gate_side="top")


def tapped_pfet(rules):
    return pfet_tapped(rules, THICK_P, WIDE_FET, "thick")


SHARED = (
    # row                        oxide    exhibit        what it shows
    ("diff_tap_spacing",         "thick", tapped_pfet,   "well tap beside a p-channel FET"),
    ("nwell_pdiff_enclosure",    "thick", tapped_pfet,   "p-channel FET with its well tap"),
    ("gate_length",              "thick", nfet,          "n-channel FET of least L"),
    ("diff_gate_extension",      "thick", nfet,          "n-channel FET, diffusion past the gate"),
    ("poly_gate_extension",      "thick", nfet,          "n-channel FET, gate end past the diffusion"),
    ("licon_size",               "thick", nfet,          "n-channel FET source and drain contacts"),
    ("licon_spacing",            "thick", nfet,          "n-channel FET with two contacts a column"),
    ("licon_gate_spacing",       "thick", nfet,          "n-channel FET source and drain contacts beside the gate"),
    ("hvntm_ndiff_enclosure",    "thick", nfet,          "hvntm round an n-channel FET"),
    ("implant_diff_enclosure",   "thick", nfet,          "nsdm round an n-channel FET"),
    ("poly_licon_diff_spacing",  "thick", gated_nfet,    "n-channel FET with its gate contact above the diffusion"),
    ("npc_diff_licon_spacing",   "thick", gated_nfet,    "n-channel FET with its gate contact above the diffusion"),
    ("diff_licon_enclosure",     "thick", tight_fet,     "n-channel FET whose contact columns fill its width"),
    ("diff_licon_enclosure_end", "thick", tight_fet,     "n-channel FET whose contact columns fill its width"),
    ("poly_width",               "thick", gate_contact,  "gate run up as a poly wire to a poly contact"),
    ("poly_licon_enclosure",     "thick", gate_contact,  "least poly contact pad at the end of a gate wire"),
    ("poly_licon_enclosure_end", "thick", gate_contact,  "least poly contact pad at the end of a gate wire"),
    ("npc_licon_enclosure",      "thick", gate_contact,  "npc round a least poly contact pad"),
    ("npc_width",                "thick", gate_contact,  "npc round a least poly contact pad"),
    ("li_licon_enclosure_end",   "thick", gate_contact,  "li1 over a least poly contact pad"),
    ("mcon_size",                "thin",  mcon_stack,    "li1 to met1 stack of two mcons"),
    ("mcon_spacing",             "thin",  mcon_stack,    "li1 to met1 stack of two mcons"),
    ("met1_mcon_enclosure",      "thin",  mcon_stack,    "li1 to met1 stack of two mcons"),
    ("met1_mcon_enclosure_end",  "thin",  mcon_stack,    "li1 to met1 stack of two mcons"),
    ("via_size",                 "thin",  via_stack,     "met1 to met2 stack of two vias"),
    ("via_spacing",              "thin",  via_stack,     "met1 to met2 stack of two vias"),
    ("met1_via_enclosure",       "thin",  via_stack,     "met1 to met2 stack of two vias"),
    ("met1_via_enclosure_end",   "thin",  via_stack,     "met1 to met2 stack of two vias"),
    ("met2_via_enclosure",       "thin",  via_stack,     "met1 to met2 stack of two vias"),
    ("met2_via_enclosure_end",   "thin",  via_stack,     "met1 to met2 stack of two vias"),
)

for _row, _oxide, _draw, _about in SHARED:
    exhibit(_row, _oxide, _about)(_draw)


# ---- frame -----------------------------------------------------------------------------------------------------

def frame(rules, oxide):
    """Contacted substrate tap with a tapped well above it, the copy's own ties."""
    drawing = Drawing()
    substrate = tap(rules, "p", oxide)
    well = tap(rules, "n", oxide)
    drawing.merge(substrate)
    drawing.merge(well, 0, substrate.bbox("tap").y1 + FRAME_RISE)
    return drawing


def framed(rules, oxide, drawing=None):
    """A copy: the frame on the left of the exhibit, and for thick oxide one hvi cover over both."""
    ties = frame(rules, oxide)
    copy = Drawing()
    if drawing is None or drawing.bbox() is None:
        copy.merge(ties)
    else:
        body, left = drawing.bbox(), ties.bbox()
        copy.merge(drawing)
        copy.merge(ties, body.x0 - FRAME_GAP - left.x1, body.y0 - left.y0)
    if oxide == "thick":
        copy.add("hvi", copy.bbox().grown(HVI_MARGIN))
    return copy
