# ---------------------------------------------------------------------------------------------------------------
# placed.py                             cells from lclayout placements
# ---------------------------------------------------------------------------------------------------------------

import json
from pathlib import Path

import klayout.db as kdb

from ..layout import DBU, Box, Terminal, box_of, region
from ..primitives import ViaStack
from ..template import frame

PLACEMENTS = Path(__file__).resolve().parents[2] / "cells" / "placements"

COPIED = {"diff": "diff", "poly": "poly", "licon.poly": "licon", "li1": "li1", "mcon": "mcon", "met1": "met1"}


class PlacementError(ValueError):
    pass


def load(cell, folder=PLACEMENTS):
    path = Path(folder) / f"{cell}.json"
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise PlacementError(f"{path}: {error}") from error
    for key in ("cell", "width", "pins", "shapes"):
        if key not in data:
            raise PlacementError(f"{path}: no {key}")
    if data["cell"] != cell:
        raise PlacementError(f"{path}: holds {data['cell']}, not {cell}")
    return data


def _corners(points):
    xs, ys = [x for x, _ in points], [y for _, y in points]
    return Box(min(xs), min(ys), max(xs), max(ys))


def _contact_column(rules, diff, licon, li_own, li_other, npc):
    """The longest licon column over the diffusion below one of lclayout's contacts that keeps its li1 clean."""
    spacing = round(rules.li_spacing / DBU)
    npc_spacing = round(rules.npc_diff_licon_spacing / DBU)
    column = region(boxes=[Box(licon.x0 - rules.diff_licon_enclosure_end, -1e4,
                               licon.x1 + rules.diff_licon_enclosure_end, 1e4)])
    strip = (diff & column).merged()
    pieces = [piece.bbox() for piece in strip.each() if piece.bbox().contains(
        kdb.Point(round(licon.cx / DBU), round(licon.cy / DBU)))]
    if not pieces:
        return None
    span = box_of(pieces[0])
    low, high = span.y0, span.y1

    # shorten the column from either end until its li1 and licons clear the other nets and leave no notch
    best = None
    for trim in range(0, 200):
        for top_trim in {trim, 0}:
            bottom_trim = trim - top_trim
            y0, y1 = low + bottom_trim * 0.005, high - top_trim * 0.005
            if y0 > licon.y0 - rules.diff_licon_enclosure or y1 < licon.y1 + rules.diff_licon_enclosure:
                continue
            try:
                stack = ViaStack(rules, "diff", "li1", Box(span.x0, y0, span.x1, y1), direction="x")
            except ValueError:
                continue
            cuts = stack.boxes("licon")
            array = cuts[0].union(cuts[-1])
            li = Box(array.x0, array.y0 - rules.li_licon_enclosure_end, array.x1,
                     array.y1 + rules.li_licon_enclosure_end)
            li_region = region(boxes=[li])
            cut_region = region(boxes=cuts)
            merged = (li_own + li_region).merged()
            if li_region.separation_check(li_other, spacing).is_empty() and \
                    merged.space_check(spacing).is_empty() and merged.width_check(spacing).is_empty() and \
                    cut_region.separation_check(npc, npc_spacing).is_empty() and (cut_region & npc).is_empty():
                if best is None or len(cuts) > len(best[0]):
                    best = (cuts, li)
        if best is not None:
            return best
    return None


def placed_cell(name, rules, template, folder=PLACEMENTS):
    data = load(name, folder)
    width = data["width"]
    drawing = frame(template, width)

    shapes = {}
    for shape in data["shapes"]:
        shapes.setdefault(shape["layer"], []).append(shape["points"])
    for layer, target in COPIED.items():
        for points in shapes.get(layer, []):
            drawing.polygon(target, points)

    # npc around each poly contact
    npc_boxes = []
    for points in shapes.get("licon.poly", []):
        npc_boxes.append(drawing.add("npc", _corners(points).grown(rules.npc_licon_enclosure)))

    # lclayout puts one licon on each source and drain, so each becomes a column of as many as fit
    diff = region(shapes.get("diff", []))
    li_all = region(shapes.get("li1", []), drawing.boxes("li1"))
    npc = region(boxes=npc_boxes)
    for layer in ("licon.ndiff", "licon.pdiff"):
        for points in shapes.get(layer, []):
            licon = _corners(points)
            li_own = li_all.interacting(region(boxes=[licon]))
            column = _contact_column(rules, diff, licon, li_own, li_all - li_own, npc)
            if column is None:
                drawing.add("licon", licon)
                continue
            cuts, li = column
            for cut in cuts:
                drawing.add("licon", cut)
            drawing.add("li1", li)

    # pins on the template's tracks, up to three tracks long, with via.5a room at the outer ones
    tracks = template.met1_tracks(template.met1_margin + rules.met1_spacing,
                                  template.height - template.met1_margin - rules.met1_spacing)
    spacing = round(rules.met1_spacing / DBU)
    met1 = region(shapes.get("met1", []), drawing.boxes("met1"))
    for net, (x, y) in sorted(data["pins"].items()):
        own = met1.interacting(region(boxes=[Box(x - DBU, y - DBU, x + DBU, y + DBU)]))
        if own.is_empty():
            raise PlacementError(f"{name}: pin {net} has no met1 under its label")
        others = met1 - own
        nearest = min(range(len(tracks)), key=lambda index: abs(tracks[index] - y))
        index = round((x - template.mcon_offset) / template.site_width)
        centre = template.mcon_offset + index * template.site_width

        spans = [(first, first + length - 1) for length in (3, 2, 1)
                 for first in sorted(range(nearest - length + 1, nearest + 1), key=lambda f: abs(2 * f + length - 1 - 2 * nearest))
                 if first >= 0 and first + length - 1 < len(tracks)]
        for first, last in spans:
            box = template.pin_landing(centre, tracks[first], tracks[last])
            pin = region(boxes=[box])
            if pin.separation_check(others, spacing).is_empty() and (pin & others).is_empty():
                break
        else:
            raise PlacementError(f"{name}: pin {net} has no clear track at x = {centre}")
        drawing.pin("met1", net, box)
        drawing.pins.append(Terminal("met1", box_of(own.bbox()), net))
        met1 = met1 + pin
    return drawing
