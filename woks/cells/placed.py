# ---------------------------------------------------------------------------------------------------------------
# placed.py                             cells from lclayout placements
# ---------------------------------------------------------------------------------------------------------------

import json
from pathlib import Path

import klayout.db as kdb

from ..layout import Box, Terminal
from ..primitives import ViaStack
from ..template import frame

PLACEMENTS = Path(__file__).resolve().parents[2] / "cells" / "placements"
PIN_WIDTH  = 0.26
DBU        = 0.001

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


def _region(points_list):
    region = kdb.Region()
    for points in points_list:
        region.insert(kdb.Polygon([kdb.Point(round(x / DBU), round(y / DBU)) for x, y in points]))
    return region.merged()


def _box_points(box):
    return [(box.x0, box.y0), (box.x0, box.y1), (box.x1, box.y1), (box.x1, box.y0)]


def _to_box(kbox):
    return Box(kbox.left * DBU, kbox.bottom * DBU, kbox.right * DBU, kbox.top * DBU)


def _contact_column(rules, diff, licon, li_own, li_other, npc):
    """The longest licon column over the diffusion below one of lclayout's contacts that keeps its li1 clean."""
    spacing = round(rules.li_spacing / DBU)
    npc_spacing = round(rules.npc_diff_licon_spacing / DBU)
    column = kdb.Region(kdb.Box(round((licon.x0 - rules.diff_licon_enclosure_end) / DBU), -10**7,
                                round((licon.x1 + rules.diff_licon_enclosure_end) / DBU), 10**7))
    strip = (diff & column).merged()
    pieces = [piece.bbox() for piece in strip.each() if piece.bbox().contains(
        kdb.Point(round(licon.cx / DBU), round(licon.cy / DBU)))]
    if not pieces:
        return None
    span = _to_box(pieces[0])
    low, high = span.y0, span.y1

    # shorten the column from either end until its li1 and licons clear the other nets and leave no notch
    best = None
    for trim in range(0, 200):
        for top_trim in (trim, 0):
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
            li_region = kdb.Region(kdb.Box(*[round(value / DBU) for value in (li.x0, li.y0, li.x1, li.y1)]))
            cut_region = _region([_box_points(cut) for cut in cuts])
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
        xs, ys = [x for x, _ in points], [y for _, y in points]
        npc_boxes.append(Box(min(xs), min(ys), max(xs), max(ys)).grown(rules.npc_licon_enclosure))
        drawing.add("npc", npc_boxes[-1])

    # lclayout puts one licon on each source and drain, so each becomes a column of as many as fit
    diff = _region(shapes.get("diff", []))
    li_all = _region(shapes.get("li1", []) + [_box_points(box) for box in drawing.boxes("li1")])
    npc = _region([_box_points(box) for box in npc_boxes])
    for layer in ("licon.ndiff", "licon.pdiff"):
        for points in shapes.get(layer, []):
            xs, ys = [x for x, _ in points], [y for _, y in points]
            licon = Box(min(xs), min(ys), max(xs), max(ys))
            own = kdb.Region(kdb.Box(*[round(value / DBU) for value in (licon.x0, licon.y0, licon.x1, licon.y1)]))
            li_own = li_all.interacting(own)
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
    reach = rules.via_size / 2 + rules.met1_via_enclosure_end
    spacing = round(rules.met1_spacing / DBU)
    met1 = _region(shapes.get("met1", []) + [_box_points(box) for box in drawing.boxes("met1")])
    for net, (x, y) in sorted(data["pins"].items()):
        label = kdb.Region(kdb.Box(round(x / DBU) - 1, round(y / DBU) - 1, round(x / DBU) + 1, round(y / DBU) + 1))
        own = met1.interacting(label)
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
            box = Box(centre - PIN_WIDTH / 2, tracks[first] - reach, centre + PIN_WIDTH / 2, tracks[last] + reach)
            region = _region([_box_points(box)])
            if region.separation_check(others, spacing).is_empty() and (region & others).is_empty():
                break
        else:
            raise PlacementError(f"{name}: pin {net} has no clear track at x = {centre}")
        drawing.pin("met1", net, box)
        drawing.pins.append(Terminal("met1", _to_box(own.bbox()), net))
        met1 = met1 + region
    return drawing
