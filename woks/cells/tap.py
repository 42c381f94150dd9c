# ---------------------------------------------------------------------------------------------------------------
# tap.py                                TAP, FILL1 and FILL4
# ---------------------------------------------------------------------------------------------------------------

from ..layout import Box
from ..primitives import Tap
from ..template import frame


def tap(rules, template):
    settings = template.section("tap")
    width = template.width(settings["sites"])
    height = template.height
    split = template.implant_split
    drawing = frame(template, width, kind="tap")

    # substrate tap in the hvntm notch
    ptap_x0 = settings["hvntm_strip"] + rules.hvntm_ptap_spacing
    ptap_x1 = width - ptap_x0
    ptap = Tap(rules, "p", ptap_x1 - ptap_x0, settings["ptap_top"] - settings["ptap_bottom"], wells=False)
    drawing.merge(ptap, ptap_x0, settings["ptap_bottom"])
    li = drawing.terminals.pop("li1").box
    drawing.add("li1", Box(li.x0, 0, li.x1, li.y1))

    # well tap
    ntap = Tap(rules, "n", ptap_x1 - ptap_x0, settings["ntap_top"] - settings["ntap_bottom"], wells=False)
    drawing.merge(ntap, ptap_x0, settings["ntap_bottom"])
    li = drawing.terminals.pop("li1").box
    drawing.add("li1", Box(li.x0, li.y0, li.x1, height))

    # implants: the row keeps nsdm at VGND and psdm at VPWR, so the taps get a bump and an island
    margin = rules.implant_diff_enclosure
    x0, x1 = ptap_x0 - margin, ptap_x1 + margin
    bump_y0 = settings["ptap_bottom"] - margin
    island = Box(x0, settings["ntap_bottom"] - margin, x1, settings["ntap_top"] + margin)
    if bump_y0 < rules.implant_width or island.y0 - split < rules.implant_width \
            or height - island.y1 < rules.implant_width or x0 < rules.implant_width:
        raise ValueError("TAP implants break nsd.1 or nsd.2")
    for box in (Box(0, 0, x0, split), Box(x1, 0, width, split), Box(x0, 0, x1, bump_y0), island):
        drawing.add("nsdm", box)
    for box in (Box(0, split, x0, height), Box(x1, split, width, height), Box(x0, bump_y0, x1, island.y0),
                Box(x0, island.y1, x1, height)):
        drawing.add("psdm", box)
    return drawing


def fill(rules, template, sites):
    return frame(template, template.width(sites))
