# ---------------------------------------------------------------------------------------------------------------
# separation.py                         DICE node drain separation
# ---------------------------------------------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from itertools import combinations
from pathlib import Path

import klayout.db as db

from ..layout import LABELS, LAYERS, PINS


# ---- layers ---------------------------------------------------------------------------------------------------

METALS    = ("li1", "met1", "met2")
VIAS      = (("licon", ("sd", "poly"), "li1"),
             ("mcon",  ("li1",),       "met1"),
             ("via",   ("met1",),      "met2"))
IMPLANTS  = ("nsdm", "psdm", "nwell")


# ---- report ---------------------------------------------------------------------------------------------------

class SeparationError(Exception):
    pass


@dataclass
class Island:
    polygon: db.Polygon
    net:     str
    net_id:  int
    kind:    str                # n, p or ? when neither implant nor nwell decides


@dataclass
class Pair:
    first:       str
    second:      str
    squared:     Fraction       # dbu squared
    dbu:         float
    first_net:   str = ""
    second_net:  str = ""
    first_kind:  str = "?"
    second_kind: str = "?"
    shared:      bool = False

    @property
    def name(self):
        return f"{self.first}-{self.second}"

    @property
    def distance_um(self):
        return math.sqrt(self.squared) * self.dbu

    def below(self, limit_um):
        limit = Fraction(repr(float(limit_um))) / Fraction(repr(self.dbu))
        return self.squared < limit * limit

    def line(self):
        text = f"{self.name:<16}{self.distance_um:8.3f} um  "
        if self.shared:
            return text + f"{self.first} and {self.second} share a net"
        return text + f"{self.first_kind}/{self.second_kind}  {self.first_net} to {self.second_net}"


@dataclass
class Report:
    cell:  str
    dbu:   float
    pairs: list = field(default_factory=list)

    @property
    def least(self):
        best = None
        for pair in self.pairs:
            if best is None or pair.squared < best.squared:
                best = pair
        return best

    def below(self, limit_um):
        return self.least.below(limit_um)

    def figure(self):
        return f"min_pair_distance_um = {self.least.distance_um:.3f}"


# ---- geometry -------------------------------------------------------------------------------------------------

def orientation(a, b, c):
    value = (b.x - a.x) * (c.y - a.y) - (b.y - a.y) * (c.x - a.x)
    return (value > 0) - (value < 0)


def on_segment(a, b, p):
    return min(a.x, b.x) <= p.x <= max(a.x, b.x) and min(a.y, b.y) <= p.y <= max(a.y, b.y)


def segments_meet(p1, p2, q1, q2):
    o1, o2 = orientation(p1, p2, q1), orientation(p1, p2, q2)
    o3, o4 = orientation(q1, q2, p1), orientation(q1, q2, p2)
    if o1 != o2 and o3 != o4:
        return True
    return ((o1 == 0 and on_segment(p1, p2, q1)) or (o2 == 0 and on_segment(p1, p2, q2))
            or (o3 == 0 and on_segment(q1, q2, p1)) or (o4 == 0 and on_segment(q1, q2, p2)))


def point_to_segment(p, a, b):
    dx, dy = b.x - a.x, b.y - a.y
    px, py = p.x - a.x, p.y - a.y
    length = dx * dx + dy * dy
    along = px * dx + py * dy
    if length == 0 or along <= 0:
        return Fraction(px * px + py * py)
    if along >= length:
        ex, ey = p.x - b.x, p.y - b.y
        return Fraction(ex * ex + ey * ey)
    cross = px * dy - py * dx
    return Fraction(cross * cross, length)


def segment_distance(first, second):
    p1, p2, q1, q2 = first.p1, first.p2, second.p1, second.p2
    if segments_meet(p1, p2, q1, q2):
        return Fraction(0)
    return min(point_to_segment(p1, q1, q2), point_to_segment(p2, q1, q2),
               point_to_segment(q1, p1, p2), point_to_segment(q2, p1, p2))


def polygon_distance(first, second):
    """Squared Euclidean edge-to-edge distance in dbu, exact."""
    if first.inside(second.point_hull(0)) or second.inside(first.point_hull(0)):
        return Fraction(0)
    best = None
    for edge in first.each_edge():
        for other in second.each_edge():
            value = segment_distance(edge, other)
            if best is None or value < best:
                best = value
                if best == 0:
                    return best
    return best


# ---- layout ---------------------------------------------------------------------------------------------------

def load(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise SeparationError(f"{path}: no such file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SeparationError(f"{path}: cannot read layout: {error}") from error

    cell = layout.cell(cell_name)
    if cell is None:
        names = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise SeparationError(f"{path}: no cell {cell_name} (top cells: {names})")
    return layout, cell


def own_labels(layout, cell):
    """Texts of the cell itself, by name, as (metal, point) lists."""
    labels = {}
    for metal in METALS:
        for table in (LABELS, PINS):
            index = layout.find_layer(*table[metal])
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                labels.setdefault(text.string, []).append((metal, db.Point(text.x, text.y)))
    return labels


def check_names(dice_list, clocks):
    groups = []
    seen = set()

    def claim(name):
        if not name:
            raise SeparationError("empty net name")
        if name in seen:
            raise SeparationError(f"name {name} is used twice")
        seen.add(name)

    if not dice_list:
        raise SeparationError("no DICE given")
    for nodes in dice_list:
        nodes = tuple(nodes)
        if len(nodes) != 4:
            raise SeparationError(f"a DICE has four nodes, got {len(nodes)}: {','.join(nodes)}")
        for node in nodes:
            claim(node)
        groups.append(nodes)

    clocks = {node: [nets] if isinstance(nets, str) else list(nets) for node, nets in (clocks or {}).items()}
    for node in clocks:
        if node not in seen:
            raise SeparationError(f"clock group {node} is not a DICE node")
    for nets in clocks.values():
        for net in nets:
            claim(net)
    return groups, clocks


# ---- measurement ----------------------------------------------------------------------------------------------

def measure(gds_path, cell, dice_list, clocks=None):
    groups, clocks = check_names(dice_list, clocks)
    layout, top = load(gds_path, cell)
    dbu = layout.dbu

    # Take labels before flattening, so that net names of subcells do not name nets of this cell.
    labels = own_labels(layout, top)
    top.flatten(True)

    def flat(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))

    if flat("diff").is_empty():
        raise SeparationError(f"cell {cell} has no diffusion")

    # connectivity
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in ("diff", "poly", "licon", "mcon", "via"):
        layers[name] = extractor.make_layer(layout.layer(*LAYERS[name]), name)
    for metal in METALS:
        drawn = extractor.make_layer(layout.layer(*LAYERS[metal]), metal)
        pin = extractor.make_layer(layout.layer(*PINS[metal]), metal + "_pin")
        layers[metal] = drawn + pin
        extractor.register(layers[metal], metal + "_all")
    layers["sd"] = layers["diff"] - layers["poly"]
    extractor.register(layers["sd"], "sd")

    for name in ("sd", "poly") + METALS:
        extractor.connect(layers[name])
    for cut, below, above in VIAS:
        extractor.connect(layers[cut])
        for lower in below:
            extractor.connect(layers[lower], layers[cut])
        extractor.connect(layers[cut], layers[above])
    extractor.extract_netlist()

    # diffusion kind
    implants = {name: flat(name) for name in IMPLANTS}

    def kind(polygon):
        island = db.Region(polygon)
        n = not island.overlapping(implants["nsdm"]).is_empty()
        p = not island.overlapping(implants["psdm"]).is_empty()
        if n != p:
            return "n" if n else "p"
        if implants["nwell"].is_empty():
            return "?"
        return "p" if not island.overlapping(implants["nwell"]).is_empty() else "n"

    # islands of one label name
    def islands(name):
        if name not in labels:
            raise SeparationError(f"no label {name} in cell {cell}")
        found = []
        for metal, point in labels[name]:
            where = f"label {name} on {metal} at ({point.x * dbu:.3f}, {point.y * dbu:.3f})"
            net = extractor.probe_net(layers[metal], point)
            if net is None:
                raise SeparationError(f"{where} is on no {metal} shape")
            shapes = extractor.shapes_of_net(net, layers["sd"], True).merged()
            if shapes.is_empty():
                raise SeparationError(f"{where} is on a net with no source/drain diffusion")
            for polygon in shapes.each():
                found.append(Island(polygon, name, net.cluster_id, kind(polygon)))
        return found

    report = Report(top.name, dbu)
    for nodes in groups:
        members = {node: [node] + list(clocks.get(node, [])) for node in nodes}
        group = {node: [island for name in members[node] for island in islands(name)] for node in nodes}

        for first, second in combinations(nodes, 2):
            shared = {island.net_id for island in group[first]} & {island.net_id for island in group[second]}
            if shared:
                report.pairs.append(Pair(first, second, Fraction(0), dbu, first, second, shared=True))
                continue

            best = None
            for one in group[first]:
                for other in group[second]:
                    value = polygon_distance(one.polygon, other.polygon)
                    if best is None or value < best[0]:
                        best = (value, one, other)
            value, one, other = best
            report.pairs.append(Pair(first, second, value, dbu, one.net, other.net, one.kind, other.kind))
    return report


# ---- extracted netlist -----------------------------------------------------------------------------------------

def netlist_nets(netlist_path, cell):
    """Net names of subcircuit `cell` in a SPICE netlist, in lower case."""
    path = Path(netlist_path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SeparationError(f"{path}: cannot read netlist: {error}") from error

    nets, inside, found = set(), False, False
    for raw in text.splitlines():
        words = raw.split("*")[0].split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            if found:
                raise SeparationError(f"{path}: subcircuit {cell} is defined twice")
            inside = found = True
            nets.update(word.lower() for word in words[2:] if "=" not in word)
        elif head == ".ends" and inside:
            inside = False
        elif inside and head.startswith("+"):
            raise SeparationError(f"{path}: continuation line in {cell} is not read: {raw.strip()!r}")
        elif inside and head[0] in "xmc":
            nets.update(word.lower() for word in words[1:] if "=" not in word and not _number(word))
    if not found:
        raise SeparationError(f"{path}: no subcircuit {cell}")
    if inside:
        raise SeparationError(f"{path}: subcircuit {cell} has no .ends")
    return nets


def _number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def check_netlist(netlist_path, cell, dice_list, clocks):
    """Every measured net must be a net of the extracted circuit that the bench judges."""
    nets = netlist_nets(netlist_path, cell)
    wanted = [name for nodes in dice_list for name in nodes]
    wanted += [name for extra in (clocks or {}).values() for name in ([extra] if isinstance(extra, str) else extra)]
    missing = [name for name in wanted if name.lower() not in nets]
    if missing:
        raise SeparationError(f"{netlist_path}: {cell} has no net {', '.join(missing)}")


# ---- command line ---------------------------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(1, f"{self.prog}: error: {message}\n")


def names(text):
    return [name.strip() for name in text.split(",")]


def split_cell(text):
    """CELL:REST or REST alone; the cell is None when not given."""
    cell, colon, rest = text.partition(":")
    if not colon:
        return None, text
    if not cell.strip():
        raise argparse.ArgumentTypeError(f"empty cell name in {text}")
    return cell.strip(), rest


def dice_entry(text):
    cell, rest = split_cell(text)
    return cell, names(rest)


def clock_entry(text):
    cell, rest = split_cell(text)
    node, equals, nets = rest.partition("=")
    if not equals or not node.strip():
        raise argparse.ArgumentTypeError(f"expected [CELL:]NODE=NET[,NET...], got {text}")
    return cell, node.strip(), names(nets)


def layouts(gds, default_cell, dice, clock):
    """Cells in the order first named, each with its GDS, DICEs and clock groups."""
    cells = {}

    def entry(cell):
        cell = cell or default_cell
        if cell is None:
            raise SeparationError("no cell given: use --cell or CELL: before the nodes")
        if cell not in cells:
            path = gds.replace("{cell}", cell)
            cells[cell] = {"gds": path, "dice": [], "clocks": {}}
        return cells[cell]

    for cell, nodes in dice:
        entry(cell)["dice"].append(nodes)
    for cell, node, nets in clock:
        entry(cell)["clocks"].setdefault(node, []).extend(nets)
    for cell, item in cells.items():
        if not item["dice"]:
            raise SeparationError(f"clock groups given for {cell}, which has no DICE")
    if len(cells) > 1 and "{cell}" not in gds:
        raise SeparationError("several cells need a GDS path holding {cell}")
    return cells


def main(argv=None):
    parser = Parser(prog="python -m woks.checks.separation",
                    description="least drain separation between the node groups of each DICE")
    parser.add_argument("gds", metavar="GDS", help="layout, or a path holding {cell} for several cells")
    parser.add_argument("--cell")
    parser.add_argument("--dice", action="append", required=True, type=dice_entry, metavar="[CELL:]N1,N2,N3,N4")
    parser.add_argument("--clock", action="append", default=[], type=clock_entry, metavar="[CELL:]NODE=NET")
    parser.add_argument("--min", type=float, default=None, metavar="UM", help="least allowed distance in um")
    parser.add_argument("--netlist", metavar="SPICE", help="extracted netlist that must hold every measured net")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code

    try:
        if args.min is not None and not args.min >= 0:
            raise SeparationError(f"--min must be a distance of zero or more, got {args.min}")
        cells = layouts(args.gds, args.cell, args.dice, args.clock)
        reports = []
        for cell, item in cells.items():
            reports.append(measure(item["gds"], cell, item["dice"], item["clocks"]))
            if args.netlist:
                check_netlist(args.netlist, cell, item["dice"], item["clocks"])
    except SeparationError as error:
        print(f"separation: error: {error}", file=sys.stderr)
        return 1

    named = len(reports) > 1
    least = None
    for report in reports:
        for pair in report.pairs:
            print((f"{report.cell:<12}" if named else "") + pair.line())
            if least is None or pair.squared * pair.dbu ** 2 < least[1].squared * least[1].dbu ** 2:
                least = (report.cell, pair)
    cell, pair = least
    where = f"{cell} " if named else ""
    print(f"least {where}{pair.name} {pair.distance_um:.3f} um")
    print(f"min_pair_distance_um = {pair.distance_um:.3f}")

    if args.min is not None and pair.below(args.min):
        print(f"separation: FAIL: {where}{pair.name} at {pair.distance_um:.3f} um is below {args.min:.3f} um")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
