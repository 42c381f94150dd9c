# ---------------------------------------------------------------------------------------------------------------
# layout.py                             layers, boxes and drawings
# ---------------------------------------------------------------------------------------------------------------

from dataclasses import dataclass, field

import gdstk

# ---- sky130 GDS layers -----------------------------------------------------------------------------------------

LAYERS = {
    "nwell":      (64, 20),
    "diff":       (65, 20),
    "tap":        (65, 44),
    "poly":       (66, 20),
    "licon":      (66, 44),
    "li1":        (67, 20),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "via":        (68, 44),
    "met2":       (69, 20),
    "via2":       (69, 44),
    "met3":       (70, 20),
    "via3":       (70, 44),
    "met4":       (71, 20),
    "via4":       (71, 44),
    "met5":       (72, 20),
    "hvi":        (75, 20),
    "nsdm":       (93, 44),
    "psdm":       (94, 20),
    "npc":        (95, 20),
    "hvntm":      (125, 20),
    "boundary":   (235, 4),
}

LABELS = {
    "nwell":      (64, 5),
    "pwell":      (64, 59),
    "li1":        (67, 5),
    "met1":       (68, 5),
    "met2":       (69, 5),
    "met3":       (70, 5),
    "met4":       (71, 5),
    "met5":       (72, 5),
}

PINS = {
    "li1":        (67, 16),
    "met1":       (68, 16),
    "met2":       (69, 16),
    "met3":       (70, 16),
    "met4":       (71, 16),
    "met5":       (72, 16),
}

DBU = 0.001


def snap(value):
    return round(value / DBU) * DBU


# ---- boxes -----------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        object.__setattr__(self, "x0", snap(self.x0))
        object.__setattr__(self, "y0", snap(self.y0))
        object.__setattr__(self, "x1", snap(self.x1))
        object.__setattr__(self, "y1", snap(self.y1))
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"inverted box {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def mirrored_x(self, axis):
        return Box(2 * axis - self.x1, self.y0, 2 * axis - self.x0, self.y1)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def contains(self, other):
        return (self.x0 <= other.x0 + 1e-9 and self.y0 <= other.y0 + 1e-9
                and self.x1 >= other.x1 - 1e-9 and self.y1 >= other.y1 - 1e-9)


@dataclass
class Label:
    layer: str
    text:  str
    x:     float
    y:     float


@dataclass
class Terminal:
    layer: str
    box:   Box
    net:   str


# ---- drawings --------------------------------------------------------------------------------------------------

@dataclass
class Drawing:
    shapes:    dict = field(default_factory=dict)
    labels:    list = field(default_factory=list)
    terminals: dict = field(default_factory=dict)
    pins:      list = field(default_factory=list)
    polygons:  dict = field(default_factory=dict)

    def add(self, layer, box):
        if layer not in LAYERS:
            raise KeyError(f"unknown layer {layer}")
        self.shapes.setdefault(layer, []).append(box)
        return box

    def rect(self, layer, x0, y0, x1, y1):
        return self.add(layer, Box(x0, y0, x1, y1))

    def polygon(self, layer, points):
        if layer not in LAYERS:
            raise KeyError(f"unknown layer {layer}")
        self.polygons.setdefault(layer, []).append(tuple((snap(x), snap(y)) for x, y in points))

    def label(self, layer, text, x, y):
        self.labels.append(Label(layer, text, snap(x), snap(y)))

    def pin(self, layer, text, box):
        self.add(layer, box)
        self.pins.append(Terminal(layer, box, text))
        self.label(layer, text, box.cx, box.cy)

    def boxes(self, layer):
        return list(self.shapes.get(layer, []))

    def bbox(self, layer=None):
        boxes = self.boxes(layer) if layer else [box for group in self.shapes.values() for box in group]
        if not boxes:
            return None
        result = boxes[0]
        for box in boxes[1:]:
            result = result.union(box)
        return result

    def merge(self, other, dx=0.0, dy=0.0, prefix=""):
        for layer, boxes in other.shapes.items():
            for box in boxes:
                self.add(layer, box.moved(dx, dy))
        for layer, polygons in other.polygons.items():
            for points in polygons:
                self.polygon(layer, [(x + dx, y + dy) for x, y in points])
        for label in other.labels:
            self.labels.append(Label(label.layer, label.text, snap(label.x + dx), snap(label.y + dy)))
        for name, terminal in other.terminals.items():
            self.terminals[prefix + name] = Terminal(terminal.layer, terminal.box.moved(dx, dy), terminal.net)
        return self

    def moved(self, dx, dy):
        return Drawing().merge(self, dx, dy)

    def to_cell(self, name):
        cell = gdstk.Cell(name)
        for layer, boxes in sorted(self.shapes.items()):
            number, datatype = LAYERS[layer]
            for box in boxes:
                cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=number, datatype=datatype))
        for layer, polygons in sorted(self.polygons.items()):
            number, datatype = LAYERS[layer]
            for points in polygons:
                cell.add(gdstk.Polygon(points, layer=number, datatype=datatype))
        for pin in self.pins:
            number, datatype = PINS[pin.layer]
            box = pin.box
            cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=number, datatype=datatype))
        for label in self.labels:
            number, texttype = LABELS[label.layer]
            cell.add(gdstk.Label(label.text, (label.x, label.y), layer=number, texttype=texttype))
        return cell


# ---- klayout regions -------------------------------------------------------------------------------------------

def kbox(box):
    import klayout.db as kdb

    return kdb.Box(*[round(value / DBU) for value in (box.x0, box.y0, box.x1, box.y1)])


def box_of(kdb_box):
    return Box(kdb_box.left * DBU, kdb_box.bottom * DBU, kdb_box.right * DBU, kdb_box.top * DBU)


def region(polygons=(), boxes=()):
    """Merged klayout region of point lists and boxes in um."""
    import klayout.db as kdb

    result = kdb.Region()
    for points in polygons:
        result.insert(kdb.Polygon([kdb.Point(round(x / DBU), round(y / DBU)) for x, y in points]))
    for box in boxes:
        result.insert(kbox(box))
    return result.merged()


def write_gds(drawing, name, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.to_cell(name))
    library.write_gds(str(path))
