# ---------------------------------------------------------------------------------------------------------------
# primitives.py                         FETs, taps and via stacks
# ---------------------------------------------------------------------------------------------------------------

import math
from dataclasses import dataclass

from .layout import Box, Drawing, Terminal, snap
from .rules import load

DEVICES = {
    "nfet_g5v0d10v5": {"polarity": "n", "oxide": "thick"},
    "pfet_g5v0d10v5": {"polarity": "p", "oxide": "thick"},
    "nfet_01v8":      {"polarity": "n", "oxide": "thin"},
    "pfet_01v8":      {"polarity": "p", "oxide": "thin"},
}
OXIDES = ("thick", "thin")

STACK = ("diff", "tap", "poly", "li1", "met1", "met2")
CUT_ABOVE = {"diff": "licon", "tap": "licon", "poly": "licon", "li1": "mcon", "met1": "via"}
LAYER_ABOVE = {"diff": "li1", "tap": "li1", "poly": "li1", "li1": "met1", "met1": "met2"}


class PrimitiveError(ValueError):
    pass


# ---- oxide rules -----------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class OxideRules:
    min_length:   float
    diff_spacing: float
    nwell_pdiff:  float
    nwell_ntap:   float
    marker:       bool


def oxide_rules(rules, oxide):
    if oxide == "thick":
        return OxideRules(rules.gate_length, rules.diff_spacing, rules.nwell_pdiff_enclosure,
                          rules.nwell_ntap_enclosure, True)
    if oxide == "thin":
        return OxideRules(rules.thin_gate_length, rules.thin_diff_spacing,
                          rules.thin_nwell_pdiff_enclosure, rules.thin_nwell_ntap_enclosure, False)
    raise PrimitiveError(f"oxide {oxide!r} is not thick or thin")


# ---- cut arrays ------------------------------------------------------------------------------------------------

def cut_count(length, enclosure, size, spacing):
    """Cuts that fit along one side: floor((L - 2e + s) / (c + s))."""
    return max(0, math.floor((length - 2 * enclosure + spacing) / (size + spacing) + 1e-9))


def cut_array(box, size, spacing, enclosure_x, enclosure_y):
    columns = cut_count(box.width, enclosure_x, size, spacing)
    rows = cut_count(box.height, enclosure_y, size, spacing)
    span_x = columns * size + (columns - 1) * spacing
    span_y = rows * size + (rows - 1) * spacing
    x0 = snap(box.cx - span_x / 2)
    y0 = snap(box.cy - span_y / 2)
    # keep the array on the 5 nm grid when the box centre is not
    x0 = math.floor(x0 / 0.005 + 1e-6) * 0.005
    y0 = math.floor(y0 / 0.005 + 1e-6) * 0.005
    cuts = [Box(x0 + i * (size + spacing), y0 + j * (size + spacing),
                x0 + i * (size + spacing) + size, y0 + j * (size + spacing) + size)
            for i in range(columns) for j in range(rows)]
    return columns, rows, cuts


def _enclosures(rules, layer, cut):
    """(all-round, one-direction) enclosure of a cut by a layer."""
    table = {
        ("diff", "licon"): (rules.diff_licon_enclosure, rules.diff_licon_enclosure_end),
        ("tap", "licon"):  (rules.diff_licon_enclosure, rules.tap_licon_enclosure_end),
        ("poly", "licon"): (rules.poly_licon_enclosure, rules.poly_licon_enclosure_end),
        ("li1", "licon"):  (0.0, rules.li_licon_enclosure_end),
        ("li1", "mcon"):   (0.0, 0.0),
        ("met1", "mcon"):  (rules.met1_mcon_enclosure, rules.met1_mcon_enclosure_end),
        ("met1", "via"):   (rules.met1_via_enclosure, rules.met1_via_enclosure_end),
        ("met2", "via"):   (rules.met2_via_enclosure, rules.met2_via_enclosure_end),
    }
    return table[(layer, cut)]


def _cut_rules(rules, cut):
    return {
        "licon": (rules.licon_size, rules.licon_spacing),
        "mcon":  (rules.mcon_size, rules.mcon_spacing),
        "via":   (rules.via_size, rules.via_spacing),
    }[cut]


def _min_area(rules, layer):
    return {"li1": rules.li_area, "met1": rules.met1_area, "met2": rules.met2_area}.get(layer, 0.0)


def _stretch_to_area(box, area, direction):
    if box.width * box.height >= area - 1e-9:
        return box
    if direction == "y":
        extra = math.ceil((area / box.width - box.height) / 2 / 0.005 - 1e-9) * 0.005
        return box.grown(0, extra)
    extra = math.ceil((area / box.height - box.width) / 2 / 0.005 - 1e-9) * 0.005
    return box.grown(extra, 0)


# ---- via stack -------------------------------------------------------------------------------------------------

def ViaStack(rules, bottom, top, box, direction="y", draw_bottom=None):
    """Contacts from `bottom` up to `top` inside `box`, as many cuts as fit at every level.

    `direction` is the axis that takes the one-direction enclosures (li.5, licon.5c, licon.7, licon.8a, met1.5,
    via.5a).
    """
    if bottom not in STACK or top not in STACK or STACK.index(top) <= STACK.index(bottom):
        raise PrimitiveError(f"no via stack from {bottom} to {top}")
    if top in ("diff", "tap", "poly"):
        raise PrimitiveError(f"{top} cannot be the top of a stack")
    if direction not in ("x", "y"):
        raise PrimitiveError(f"direction {direction!r} is not x or y")
    if draw_bottom is None:
        draw_bottom = bottom in ("poly", "li1", "met1")

    drawing = Drawing()
    drawing.cuts = {}
    if draw_bottom:
        drawing.add(bottom, box)

    layer, region = bottom, box
    while layer != top:
        cut = CUT_ABOVE[layer]
        upper = LAYER_ABOVE[layer]
        size, spacing = _cut_rules(rules, cut)
        low_all, low_end = _enclosures(rules, layer, cut)
        up_all, up_end = _enclosures(rules, upper, cut)
        enclosure_x = low_end if direction == "x" else low_all
        enclosure_y = low_end if direction == "y" else low_all

        columns, rows, cuts = cut_array(region, size, spacing, enclosure_x, enclosure_y)
        drawing.cuts[cut] = (columns, rows)
        if not cuts:
            raise PrimitiveError(f"no {cut} fits in {region.width:.3f} x {region.height:.3f} um of {layer}")
        for item in cuts:
            drawing.add(cut, item)

        array = cuts[0].union(cuts[-1])
        grow_x = up_end if direction == "x" else up_all
        grow_y = up_end if direction == "y" else up_all
        cover = array.grown(grow_x, grow_y)
        if upper == "li1":
            cover = cover.union(Box(cover.x0, cover.y0, max(cover.x1, cover.x0 + rules.li_width),
                                    max(cover.y1, cover.y0 + rules.li_width)))
        cover = _stretch_to_area(cover, _min_area(rules, upper), direction)
        drawing.add(upper, cover)

        if layer == "poly":
            npc = array.grown(rules.npc_licon_enclosure)
            if npc.width < rules.npc_width:
                npc = npc.grown((rules.npc_width - npc.width) / 2, 0)
            if npc.height < rules.npc_width:
                npc = npc.grown(0, (rules.npc_width - npc.height) / 2)
            drawing.add("npc", npc)

        layer, region = upper, cover

    drawing.top = Terminal(top, region, "")
    return drawing


# ---- FET -------------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class FetInfo:
    device:       str
    width:        float
    length:       float
    fingers:      int
    total_width:  float


def Fet(rules, device, width, length=None, fingers=1, shared=True, gate_side="none", wells=True,
        contact_window=None):
    """A fingered FET with its gates vertical and its diffusion along x from x = 0, y = 0.

    `length` defaults to the least gate length of the device's oxide. Thick-oxide devices get hvi, and
    n-channel ones hvntm as well.

    Terminals: g0.. (gate poly of each finger), sd0.. (li1 over each source/drain column, left to right),
    and "gate" when a gate contact is drawn. `contact_window` (y0, y1) keeps the diffusion contacts inside a
    band, so that their li1 clears a supply rail.
    """
    if device not in DEVICES:
        raise PrimitiveError(f"unknown device {device}")
    polarity = DEVICES[device]["polarity"]
    oxide = oxide_rules(rules, DEVICES[device]["oxide"])
    if length is None:
        length = oxide.min_length
    if length < oxide.min_length - 1e-9:
        raise PrimitiveError(f"L = {length} um is below the {oxide.min_length:g} um minimum of {device}")
    # diff/tap.2 is the transistor's own width, above the diffusion width of either oxide
    if width < rules.fet_width - 1e-9:
        raise PrimitiveError(f"W = {width} um is below the {rules.fet_width:g} um minimum of {device}")
    if not isinstance(fingers, int) or fingers < 1:
        raise PrimitiveError(f"fingers = {fingers!r} is not a positive whole number")
    if gate_side not in ("none", "top", "bottom"):
        raise PrimitiveError(f"gate_side {gate_side!r} is not none, top or bottom")

    drawing = Drawing()
    outer = rules.licon_gate_spacing + rules.licon_size + rules.diff_licon_enclosure_end
    outer = max(outer, rules.diff_gate_extension)
    inner = max(2 * rules.licon_gate_spacing + rules.licon_size, rules.poly_spacing)
    contact_box_width = rules.licon_size + 2 * rules.diff_licon_enclosure_end

    # diffusion and gates
    gates, columns = [], []
    if shared:
        total = 2 * outer + fingers * length + (fingers - 1) * inner
        drawing.add("diff", Box(0, 0, total, width))
        x = 0.0
        columns.append(x)
        x += outer
        for finger in range(fingers):
            gates.append(x)
            x += length
            if finger < fingers - 1:
                columns.append(x + rules.licon_gate_spacing - rules.diff_licon_enclosure_end)
                x += inner
        columns.append(x + outer - contact_box_width)
    else:
        pitch = 2 * outer + length + oxide.diff_spacing
        for finger in range(fingers):
            x = finger * pitch
            drawing.add("diff", Box(x, 0, x + 2 * outer + length, width))
            columns.append(x)
            gates.append(x + outer)
            columns.append(x + outer + length + outer - contact_box_width)

    extension = rules.poly_gate_extension
    for index, x in enumerate(gates):
        poly = drawing.add("poly", Box(x, -extension, x + length, width + extension))
        drawing.terminals[f"g{index}"] = Terminal("poly", poly, "")

    # source and drain contacts
    window_y0, window_y1 = contact_window if contact_window else (0.0, width)
    window_y0, window_y1 = max(window_y0, 0.0), min(window_y1, width)
    for index, x in enumerate(columns):
        stack = ViaStack(rules, "diff", "li1", Box(x, window_y0, x + contact_box_width, window_y1), direction="x")
        # licon.5c is met along x, li.5 along y
        licons = stack.boxes("licon")
        array = licons[0].union(licons[-1])
        li_box = Box(array.x0, array.y0 - rules.li_licon_enclosure_end, array.x1,
                     array.y1 + rules.li_licon_enclosure_end)
        li_box = _stretch_to_area(li_box, rules.li_area, "y")
        stack.shapes["li1"] = [li_box]
        drawing.merge(stack)
        drawing.terminals[f"sd{index}"] = Terminal("li1", li_box, "")

    # gate contact
    if gate_side != "none":
        spacing = rules.poly_licon_pdiff_spacing if polarity == "p" else rules.poly_licon_diff_spacing
        pad_height = rules.licon_size + 2 * rules.poly_licon_enclosure_end
        first, last = gates[0], gates[-1] + length
        if gate_side == "top":
            licon_y0 = width + spacing
            pad = Box(first, licon_y0 - rules.poly_licon_enclosure_end, last,
                      licon_y0 + rules.licon_size + rules.poly_licon_enclosure_end)
        else:
            licon_y1 = -spacing
            pad = Box(first, licon_y1 - rules.licon_size - rules.poly_licon_enclosure_end, last,
                      licon_y1 + rules.poly_licon_enclosure_end)
        pad_width = max(pad.width, rules.licon_size + 2 * rules.poly_licon_enclosure)
        pad = Box(pad.cx - pad_width / 2, pad.y0, pad.cx + pad_width / 2, pad.y0 + pad_height)
        for x in gates:
            if gate_side == "top":
                drawing.add("poly", Box(x, width, x + length, pad.y1))
            else:
                drawing.add("poly", Box(x, pad.y0, x + length, 0))
        stack = ViaStack(rules, "poly", "li1", pad, direction="y")
        drawing.merge(stack)
        drawing.terminals["gate"] = Terminal("li1", stack.top.box, "")

    # implants and wells
    diff = drawing.bbox("diff")
    implant = "nsdm" if polarity == "n" else "psdm"
    drawing.add(implant, diff.grown(rules.implant_diff_enclosure))
    if wells:
        if oxide.marker:
            drawing.add("hvi", diff.grown(rules.hvntm_ndiff_enclosure))
            if polarity == "n":
                drawing.add("hvntm", diff.grown(rules.hvntm_ndiff_enclosure))
        if polarity == "p":
            drawing.add("nwell", diff.grown(oxide.nwell_pdiff))

    drawing.info = FetInfo(device, width, length, fingers, snap(width * fingers))
    return drawing


# ---- taps ------------------------------------------------------------------------------------------------------

def Tap(rules, kind, width, height, wells=True, oxide="thick"):
    """A contacted substrate ("p") or well ("n") tap from (0, 0), with li1 over its contacts."""
    oxide = oxide_rules(rules, oxide)
    if kind not in ("p", "n"):
        raise PrimitiveError(f"tap kind {kind!r} is not p or n")
    if width < rules.tap_width - 1e-9 or height < rules.tap_width - 1e-9:
        raise PrimitiveError(f"tap {width} x {height} um is below the {rules.tap_width} um width")
    if width * height < rules.tap_area - 1e-9:
        raise PrimitiveError(f"tap {width} x {height} um is below the {rules.tap_area} um2 area")

    drawing = Drawing()
    tap = drawing.add("tap", Box(0, 0, width, height))
    direction = "x" if width >= height else "y"
    stack = ViaStack(rules, "tap", "li1", tap, direction=direction)
    drawing.merge(stack)
    drawing.terminals["li1"] = Terminal("li1", stack.top.box, "")
    drawing.add("psdm" if kind == "p" else "nsdm", tap.grown(rules.implant_diff_enclosure))
    if wells:
        if oxide.marker:
            drawing.add("hvi", tap.grown(rules.hvntm_ndiff_enclosure))
        if kind == "n":
            drawing.add("nwell", tap.grown(oxide.nwell_ntap))
    return drawing


def default_rules():
    return load()
