# ---------------------------------------------------------------------------------------------------------------
# strips.py                             cells drawn as gate columns over two strips
# ---------------------------------------------------------------------------------------------------------------

from dataclasses import dataclass

from ..layout import Box
from ..primitives import Fet, ViaStack

N_DEVICE = "nfet_g5v0d10v5"
P_DEVICE = "pfet_g5v0d10v5"
SUPPLY   = {"n": "VGND", "p": "VPWR"}


class StripError(ValueError):
    pass


# ---- description -----------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class PStrip:
    """p devices on the gate columns from `first`, with `nets` on their diffusion columns from left to right."""
    first: int
    nets:  tuple
    width: float


@dataclass(frozen=True)
class Route:
    """One track of a net and the terminals it joins: gK (gate column), nK or pK (diffusion column).

    A met2 route reaches each terminal through an mcon, a met1 pad and a via on the same track.
    """
    net:   str
    track: int
    ends:  tuple
    layer: str = "met1"


@dataclass(frozen=True)
class Pin:
    """A signal pin at a site centre over tracks `first` to `last`, joined to the net's route on `track`."""
    net:   str
    site:  int
    first: int
    last:  int
    track: int


@dataclass(frozen=True)
class Strips:
    name:     str
    n_nets:   tuple                 # diffusion columns of the one n strip
    gates:    tuple                 # net of each gate column
    p_strips: tuple
    routes:   tuple
    pins:     tuple
    labels:   tuple                 # inner nets labelled in the top cell
    n_width:  float = 0.75
    breaks:   tuple = ()            # (first gate column, diffusion gap in um) of each further n strip


# ---- drawing ---------------------------------------------------------------------------------------------------

def track_y(template, index):
    return round(template.met1_offset + index * template.met1_pitch, 3)


def site_x(template, site):
    return round(template.mcon_offset + site * template.site_width, 3)


def _mcon(rules, drawing, x, y):
    half = rules.mcon_size / 2
    cut = drawing.add("mcon", Box(x - half, y - half, x + half, y + half))
    return cut.grown(rules.met1_mcon_enclosure_end, rules.met1_mcon_enclosure)


def draw(spec, rules, template, drawing, x0):
    """Draw `spec` into `drawing` with the left end of its diffusion at x0."""
    height = template.height

    # n strips; diffusion column k of strip s lies left of gate column k - s
    starts = [0] + [first for first, _ in spec.breaks]
    if starts != sorted(set(starts)) or starts[-1] >= len(spec.gates):
        raise StripError(f"{spec.name}: strip breaks must rise inside the gate columns")
    ends = starts[1:] + [len(spec.gates)]
    n_y0 = template.ndiff_bottom
    x = x0
    gate_boxes, strip_of, column_li = [], [], {}
    for index, (first, last) in enumerate(zip(starts, ends)):
        nfet = Fet(rules, N_DEVICE, spec.n_width, fingers=last - first, wells=False)
        prefix = f"n{index}."
        drawing.merge(nfet, x, n_y0, prefix=prefix)
        terminal = drawing.terminals
        gate_boxes += [terminal[f"{prefix}g{k}"].box for k in range(last - first)]
        strip_of += [index] * (last - first)
        for k in range(last - first + 1):
            column_li[("n", first + index + k)] = terminal[f"{prefix}sd{k}"].box
        if index < len(spec.breaks):
            gap = spec.breaks[index][1]
            if gap < rules.diff_spacing - 1e-9:
                raise StripError(f"{spec.name}: n strips {index} and {index + 1} are {gap:.3f} um apart")
            x += nfet.bbox("diff").width + gap
    column_net = {("n", k): net for k, net in enumerate(spec.n_nets)}
    if len(column_net) != len(column_li):
        raise StripError(f"{spec.name}: {len(spec.gates)} gates in {len(starts)} strips need "
                         f"{len(column_li)} n diffusion nets")
    terminal = drawing.terminals

    # p strips, each finger on the gate column below it
    p_bottom = {}
    previous = None
    for index, strip in enumerate(spec.p_strips):
        fingers = len(strip.nets) - 1
        if strip.first < 0 or strip.first + fingers > len(spec.gates):
            raise StripError(f"{spec.name}: p strip {index} runs past the gate columns")
        if len({strip_of[strip.first + finger] for finger in range(fingers)}) != 1:
            raise StripError(f"{spec.name}: p strip {index} spans two n strips")
        shift = strip_of[strip.first]
        y0 = template.pdiff_top - strip.width
        if y0 < template.pdiff_bottom - 1e-9:
            raise StripError(f"{spec.name}: p strip {index} of W {strip.width} does not fit the p band")
        pfet = Fet(rules, P_DEVICE, strip.width, fingers=fingers, wells=False)
        dx = gate_boxes[strip.first].x0 - pfet.terminals["g0"].box.x0
        prefix = f"p{index}."
        drawing.merge(pfet, dx, y0, prefix=prefix)
        diff = pfet.bbox("diff").moved(dx, y0)
        if previous is not None and diff.x0 - previous < rules.diff_spacing - 1e-9:
            raise StripError(f"{spec.name}: p strip {index} is {diff.x0 - previous:.3f} um from the one before")
        previous = diff.x1
        for finger in range(fingers):
            column = strip.first + finger
            if abs(terminal[f"{prefix}g{finger}"].box.x0 - gate_boxes[column].x0) > 1e-6:
                raise StripError(f"{spec.name}: p strip {index} finger {finger} is off gate column {column}")
            p_bottom[column] = y0
        for offset, net in enumerate(strip.nets):
            key = ("p", strip.first + offset + shift)
            if key in column_net:
                raise StripError(f"{spec.name}: p diffusion column {key[1]} drawn twice")
            column_li[key] = terminal[f"{prefix}sd{offset}"].box
            column_net[key] = net

    # one poly column through both bands, contacted in the gap
    pads = {}
    gap_licon = n_y0 + spec.n_width + rules.poly_licon_diff_spacing
    half = rules.licon_size / 2 + rules.poly_licon_enclosure
    for column, gate in enumerate(gate_boxes):
        if column in p_bottom:
            p_gate = Box(gate.x0, p_bottom[column] - rules.poly_gate_extension, gate.x1, p_bottom[column])
            drawing.add("poly", Box(gate.x0, gate.y1, gate.x1, p_gate.y0))
            limit = p_bottom[column] - rules.poly_licon_pdiff_spacing
            if gap_licon + rules.licon_size > limit + 1e-9:
                raise StripError(f"{spec.name}: no room for the contact of gate column {column}")
        pad = Box(gate.cx - half, gap_licon - rules.poly_licon_enclosure_end,
                  gate.cx + half, gap_licon + rules.licon_size + rules.poly_licon_enclosure_end)
        contact = ViaStack(rules, "poly", "li1", pad, direction="y")
        drawing.merge(contact)
        pads[column] = contact.top.box

    # diffusion columns: supplies to their rail, a net on both sides joined through the gap
    for (side, k), box in sorted(column_li.items()):
        net = column_net[(side, k)]
        if net == SUPPLY[side]:
            box = box.union(Box(box.x0, 0 if side == "n" else box.y0, box.x1, box.y1 if side == "n" else height))
        elif net in SUPPLY.values():
            raise StripError(f"{spec.name}: {net} on {side} diffusion column {k}")
        column_li[(side, k)] = box
    joined = {k for k in range(len(spec.n_nets))
              if ("p", k) in column_li and column_net[("n", k)] == column_net[("p", k)]}
    for k in joined:
        column_li[("n", k)] = column_li[("p", k)] = column_li[("n", k)].union(column_li[("p", k)])

    # terminals reach the tracks of their routes
    reach = {}
    for route in spec.routes:
        y = track_y(template, route.track)
        for end in route.ends:
            kind, column = end[0], int(end[1:])
            if kind == "g":
                if column not in pads or spec.gates[column] != route.net:
                    raise StripError(f"{spec.name}: {end} is not a gate of {route.net}")
            elif (kind, column) not in column_net or column_net[(kind, column)] != route.net:
                raise StripError(f"{spec.name}: {end} is not a diffusion column of {route.net}")
            reach.setdefault(end, []).append(y)
    half_cut = rules.mcon_size / 2
    for end, ys in reach.items():
        kind, column = end[0], int(end[1:])
        box = pads[column] if kind == "g" else column_li[(kind, column)]
        low, high = min(ys) - half_cut, max(ys) + half_cut
        box = box.union(Box(box.x0, min(box.y0, low), box.x1, max(box.y1, high)))
        if kind == "g":
            pads[column] = box
        elif column in joined:
            column_li[("n", column)] = column_li[("p", column)] = box
        else:
            column_li[(kind, column)] = box

    # li1 of every column, a joined one once
    spans = []
    for (side, k), box in column_li.items():
        if side == "p" and k in joined:
            continue
        drawing.add("li1", box)
        spans.append((box, column_net[(side, k)]))
    for column, box in pads.items():
        drawing.add("li1", box)
        spans.append((box, spec.gates[column]))
    _check_spacing(spec.name, "li1", "li.3", rules.li_spacing, spans)

    # met1 and met2 tracks and pins
    met1, met2 = [], []
    pin_boxes = {}
    for pin in spec.pins:
        if not pin.first <= pin.track <= pin.last:
            raise StripError(f"{spec.name}: pin {pin.net} joins on track {pin.track} outside its own")
        if not any(route.net == pin.net and route.track == pin.track and route.layer == "met1"
                   for route in spec.routes):
            raise StripError(f"{spec.name}: pin {pin.net} has no met1 route on track {pin.track}")
        x = site_x(template, pin.site)
        pin_boxes.setdefault(pin.net, []).append(
            template.pin_landing(x, track_y(template, pin.first), track_y(template, pin.last)))
    for route in spec.routes:
        if route.layer not in ("met1", "met2"):
            raise StripError(f"{spec.name}: route of {route.net} on {route.layer}")
        y = track_y(template, route.track)
        xs = []
        for end in route.ends:
            kind, column = end[0], int(end[1:])
            box = pads[column] if kind == "g" else column_li[(kind, column)]
            xs.append(box.cx)
            if route.layer == "met1":
                met1.append((_mcon(rules, drawing, box.cx, y), route.net))
            else:
                pad, top = _via(rules, drawing, box.cx, y)
                met1.append((pad, route.net))
                met2.append((top, route.net))
        pins_here = [site_x(template, pin.site) for pin in spec.pins
                     if pin.net == route.net and pin.track == route.track and route.layer == "met1"]
        if len(route.ends) + len(pins_here) < 2:
            raise StripError(f"{spec.name}: route of {route.net} on track {route.track} joins nothing")
        xs += pins_here
        width = rules.met1_width if route.layer == "met1" else rules.met2_width
        run = Box(min(xs), y - width / 2, max(xs), y + width / 2)
        (met1 if route.layer == "met1" else met2).append((run, route.net))
    for net, boxes in pin_boxes.items():
        met1 += [(box, net) for box in boxes]
    met1 += _notch_fill(rules, met1)
    _check_spacing(spec.name, "met1", "met1.2", rules.met1_spacing, met1)
    met2 += _notch_fill(rules, met2, rules.met2_spacing)
    _check_spacing(spec.name, "met2", "met2.2", rules.met2_spacing, met2)
    for box, net in met2:
        drawing.add("met2", box)

    pin_nets = {pin.net for pin in spec.pins}
    for box, net in met1:
        if net in pin_nets:
            drawing.pin("met1", net, box)
        else:
            drawing.add("met1", box)

    # names of the inner nets in the top cell
    for net in spec.labels:
        for (side, k), box in sorted(column_li.items()):
            if column_net[(side, k)] == net:
                drawing.label("li1", net, box.cx, box.cy)
                break
        else:
            raise StripError(f"{spec.name}: no diffusion column of {net} to label")
    return drawing


def _via(rules, drawing, x, y):
    """mcon, met1 pad and via at one point; the pads meet the metal areas and the via enclosures."""
    _mcon(rules, drawing, x, y)
    half = rules.via_size / 2
    cut = drawing.add("via", Box(x - half, y - half, x + half, y + half))
    pad = cut.grown(rules.met1_via_enclosure_end, rules.met1_via_enclosure)
    pad = pad.union(Box(x - rules.mcon_size / 2 - rules.met1_mcon_enclosure_end,
                        y - rules.mcon_size / 2 - rules.met1_mcon_enclosure,
                        x + rules.mcon_size / 2 + rules.met1_mcon_enclosure_end,
                        y + rules.mcon_size / 2 + rules.met1_mcon_enclosure))
    if pad.width * pad.height < rules.met1_area - 1e-9:
        pad = pad.grown(0, (rules.met1_area / pad.width - pad.height) / 2 + 0.0025)
    pad = Box(*(round(value, 3) for value in (pad.x0, pad.y0, pad.x1, pad.y1)))
    top = cut.grown(rules.met2_via_enclosure_end, rules.met2_via_enclosure)
    return pad, top


def _notch_fill(rules, shapes, spacing=None):
    """Boxes that close the gaps under the spacing rule between two pieces of one net, side by side or stacked."""
    spacing = spacing or rules.met1_spacing
    fill = []
    for index, (box, net) in enumerate(shapes):
        for other, other_net in shapes[index + 1:]:
            if net != other_net:
                continue
            left, right = (box, other) if box.x0 <= other.x0 else (other, box)
            gap = right.x0 - left.x1
            y0, y1 = max(left.y0, right.y0), min(left.y1, right.y1)
            if 0 < gap < spacing - 1e-9 and y1 > y0:
                fill.append((Box(left.x1, y0, right.x0, y1), net))
            lower, upper = (box, other) if box.y0 <= other.y0 else (other, box)
            gap = upper.y0 - lower.y1
            x0, x1 = max(lower.x0, upper.x0), min(lower.x1, upper.x1)
            if 0 < gap < spacing - 1e-9 and x1 > x0:
                fill.append((Box(x0, lower.y1, x1, upper.y0), net))
    return fill


# ---- own checks ------------------------------------------------------------------------------------------------

def _near(a, b, spacing):
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
    return (dx * dx + dy * dy) ** 0.5 < spacing - 1e-9


def _check_spacing(name, layer, rule, spacing, shapes):
    for index, (box, net) in enumerate(shapes):
        for other, other_net in shapes[index + 1:]:
            if net != other_net and _near(box, other, spacing):
                raise StripError(f"{name}: {layer} of {net} and {other_net} closer than {rule} at "
                                 f"({box.cx:.3f}, {box.cy:.3f})")
