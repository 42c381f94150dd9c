# ---------------------------------------------------------------------------------------------------------------
# arrangements.py                       junction arrangements in a routed block
# ---------------------------------------------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from . import logic

ROW_ORIENTATIONS  = ("N", "FS", "S", "FN")
FLIPPED           = {"FS", "S"}                 # VGND on the top edge
PLACEMENTS        = ("PLACED", "FIXED")

# DEF statements and sections that are passed over
STATEMENTS        = {"VERSION", "NAMESCASESENSITIVE", "DIVIDERCHAR", "BUSBITCHARS", "DESIGN", "TECHNOLOGY",
                     "HISTORY", "TRACKS", "GCELLGRID", "COMPONENTMASKSHIFT"}
SECTIONS          = {"PROPERTYDEFINITIONS", "VIAS", "STYLES", "NONDEFAULTRULES", "REGIONS", "PINS",
                     "PINPROPERTIES", "BLOCKAGES", "SLOTS", "FILLS", "SPECIALNETS", "NETS", "SCANCHAINS",
                     "GROUPS"}

TOKEN             = re.compile(r'"[^"]*"|\S+')

TEMPLATE          = Path(__file__).with_name("template.toml")


class ArrangementError(Exception):
    pass


# -- tokens -----------------------------------------------------------------------------------------------------

class Tokens:
    """Whitespace-separated words with their line numbers, quoted strings whole and comments dropped."""

    def __init__(self, path, text):
        self.path = path
        self.items = []
        for number, line in enumerate(text.splitlines(), 1):
            for word in TOKEN.findall(line):
                if word.startswith("#"):
                    break
                self.items.append((number, word))
        self.position = 0

    def done(self):
        return self.position >= len(self.items)

    def peek(self, ahead=0):
        index = self.position + ahead
        return self.items[index] if index < len(self.items) else (None, None)

    def line(self):
        number, _ = self.peek()
        return number if number is not None else (self.items[-1][0] if self.items else 0)

    def fail(self, message, number=None):
        raise ArrangementError(f"{self.path}: line {number or self.line()}: {message}")

    def statement(self):
        """Words up to the closing semicolon, which is consumed."""
        start = self.line()
        words = []
        while not self.done():
            _, word = self.items[self.position]
            self.position += 1
            if word == ";":
                return start, words
            words.append(word)
        self.fail(f"statement {' '.join(words[:3])} has no closing ';'", start)

    def skip_section(self, name):
        start = self.line()
        while not self.done():
            _, word = self.items[self.position]
            self.position += 1
            if word == "END" and self.peek()[1] == name:
                self.position += 1
                return
        self.fail(f"section {name} has no END {name}", start)

    def skip_until(self, word):
        start = self.line()
        while not self.done():
            _, current = self.items[self.position]
            self.position += 1
            if current == word:
                return
        self.fail(f"no {word}", start)


def integer(tokens, word, number, what):
    try:
        return int(word)
    except (TypeError, ValueError):
        tokens.fail(f"{what} {word!r} is not an integer", number)


def point(tokens, words, start, number):
    """An ( x y ) point at words[start], as (x, y)."""
    if len(words) < start + 4 or words[start] != "(" or words[start + 3] != ")":
        tokens.fail("expected ( x y )", number)
    return (integer(tokens, words[start + 1], number, "coordinate"),
            integer(tokens, words[start + 2], number, "coordinate"))


# -- DEF --------------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class RowStatement:
    name:        str
    site:        str
    x:           int
    y:           int
    orientation: str
    count:       int
    step:        int | None
    line:        int


@dataclass(frozen=True)
class Placement:
    name:        str
    master:      str
    status:      str
    x:           int
    y:           int
    orientation: str
    line:        int


@dataclass
class Design:
    path:       str
    units:      int = 0
    die:        tuple = ()
    rows:       list = field(default_factory=list)
    components: list | None = None


def parse_row(tokens, number, words):
    if len(words) < 6:
        tokens.fail("ROW needs a name, site, origin and orientation", number)
    _, name, site, x, y, orientation, *rest = words
    x = integer(tokens, x, number, "row x")
    y = integer(tokens, y, number, "row y")
    if orientation not in ROW_ORIENTATIONS:
        tokens.fail(f"row {name} has orientation {orientation}, not one of {'/'.join(ROW_ORIENTATIONS)}", number)

    count, step = 1, None
    if rest[:1] == ["DO"]:
        if len(rest) < 4 or rest[2] != "BY":
            tokens.fail(f"row {name}: expected DO numX BY numY", number)
        count = integer(tokens, rest[1], number, "row site count")
        if integer(tokens, rest[3], number, "row site count") != 1:
            tokens.fail(f"row {name} is a column of sites (BY {rest[3]}), which is not read", number)
        if count < 1:
            tokens.fail(f"row {name} has {count} sites", number)
        rest = rest[4:]
        if rest[:1] == ["STEP"]:
            if len(rest) < 3:
                tokens.fail(f"row {name}: expected STEP stepX stepY", number)
            step = integer(tokens, rest[1], number, "row step")
            integer(tokens, rest[2], number, "row step")
            rest = rest[3:]
    if rest and rest[0] != "+":
        tokens.fail(f"row {name}: cannot parse {' '.join(rest)}", number)
    return RowStatement(name, site, x, y, orientation, count, step, number)


def parse_component(tokens, number, words):
    if len(words) < 3 or words[0] != "-":
        tokens.fail(f"cannot parse component {' '.join(words)}", number)
    name, master = words[1], words[2]
    if master in ("+", "(", ")"):
        tokens.fail(f"component {name} has no master", number)

    # + groups, of which only the placement is read
    groups = []
    for word in words[3:]:
        if word == "+":
            groups.append([])
        elif not groups:
            tokens.fail(f"component {name}: cannot parse {word!r}", number)
        else:
            groups[-1].append(word)

    placement = None
    for group in groups:
        if not group:
            tokens.fail(f"component {name}: empty '+'", number)
        keyword = group[0]
        if keyword in ("PLACED", "FIXED", "COVER", "UNPLACED"):
            if placement is not None:
                tokens.fail(f"component {name} is placed twice", number)
            placement = group
    if placement is None or placement[0] not in PLACEMENTS:
        status = placement[0] if placement else "without placement"
        tokens.fail(f"component {name} is {status}, not PLACED or FIXED", number)
    if len(placement) != 6:
        tokens.fail(f"component {name}: expected {placement[0]} ( x y ) orientation", number)
    x, y = point(tokens, placement, 1, number)
    return Placement(name, master, placement[0], x, y, placement[5], number)


def parse_components(tokens, design):
    number, words = tokens.statement()
    if len(words) != 2:
        tokens.fail("expected COMPONENTS count ;", number)
    expected = integer(tokens, words[1], number, "component count")

    components = []
    while True:
        line, word = tokens.peek()
        if word is None:
            tokens.fail("section COMPONENTS has no END COMPONENTS", number)
        if word == "END":
            if tokens.peek(1)[1] != "COMPONENTS":
                tokens.fail(f"expected END COMPONENTS, found END {tokens.peek(1)[1]}", line)
            tokens.position += 2
            break
        if word != "-":
            tokens.fail(f"cannot parse {word!r} in COMPONENTS", line)
        components.append(parse_component(tokens, *tokens.statement()))

    if len(components) != expected:
        tokens.fail(f"COMPONENTS {expected} holds {len(components)} components", number)
    design.components = components


def read_def(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ArrangementError(f"{path}: cannot read: {error}") from error

    tokens = Tokens(path, text)
    design = Design(str(path))
    while not tokens.done():
        number, word = tokens.peek()
        if word == "END" and tokens.peek(1)[1] == "DESIGN":
            break

        if word == "UNITS":
            number, words = tokens.statement()
            if words[:3] != ["UNITS", "DISTANCE", "MICRONS"] or len(words) != 4 or design.units:
                tokens.fail("expected one UNITS DISTANCE MICRONS value ;", number)
            design.units = integer(tokens, words[3], number, "units")
            if design.units <= 0:
                tokens.fail(f"units {design.units} must be positive", number)
        elif word == "DIEAREA":
            number, words = tokens.statement()
            if len(words) < 9 or (len(words) - 1) % 4 or design.die:
                tokens.fail("expected one DIEAREA ( x y ) ( x y ) ... ;", number)
            points = [point(tokens, words, start, number) for start in range(1, len(words), 4)]
            xs, ys = [x for x, _ in points], [y for _, y in points]
            design.die = (min(xs), min(ys), max(xs), max(ys))
        elif word == "ROW":
            design.rows.append(parse_row(tokens, *tokens.statement()))
        elif word == "COMPONENTS":
            if design.components is not None:
                tokens.fail("second COMPONENTS section")
            parse_components(tokens, design)
        elif word in STATEMENTS:
            tokens.statement()
        elif word in SECTIONS:
            tokens.position += 1
            tokens.skip_section(word)
        elif word == "BEGINEXT":
            tokens.skip_until("ENDEXT")
        else:
            tokens.fail(f"unknown statement {word}")

    if not design.units:
        raise ArrangementError(f"{path}: no UNITS DISTANCE MICRONS")
    if not design.die:
        raise ArrangementError(f"{path}: no DIEAREA")
    if not design.rows:
        raise ArrangementError(f"{path}: no rows")
    if design.components is None:
        raise ArrangementError(f"{path}: no COMPONENTS section")
    return design


# -- LEF --------------------------------------------------------------------------------------------------------

def read_lef(paths):
    """Sizes in um of every SITE and MACRO, as two {name: (width, height)} dicts."""
    sites, macros = {}, {}
    for path in map(Path, paths):
        try:
            tokens = Tokens(path, path.read_text())
        except (OSError, UnicodeDecodeError) as error:
            raise ArrangementError(f"{path}: cannot read: {error}") from error

        # blocks are MACRO name ... END name and SITE name ... END name
        block = None
        while not tokens.done():
            number, word = tokens.peek()
            tokens.position += 1
            if block is None:
                if word == "PROPERTYDEFINITIONS":
                    tokens.skip_section(word)
                elif word in ("MACRO", "SITE"):
                    name = tokens.peek()[1]
                    if name is None or name == ";":
                        tokens.fail(f"{word} has no name", number)
                    tokens.position += 1
                    block = (word, name, sites if word == "SITE" else macros)
                continue

            kind, name, sizes = block
            if word == "END" and tokens.peek()[1] == name:
                tokens.position += 1
                block = None
            elif word == "SIZE":
                number, words = tokens.statement()
                try:
                    if len(words) != 3 or words[1] != "BY":
                        raise InvalidOperation
                    size = (Decimal(words[0]), Decimal(words[2]))
                    if not all(value.is_finite() and value > 0 for value in size):
                        raise InvalidOperation
                except InvalidOperation:
                    tokens.fail(f"{kind} {name}: cannot parse SIZE {' '.join(words)}", number)
                if name in sizes and sizes[name] != size:
                    tokens.fail(f"{kind} {name} has a second, different SIZE", number)
                sizes[name] = size
        if block is not None:
            raise ArrangementError(f"{path}: {block[0]} {block[1]} has no END {block[1]}")
    return sites, macros


# -- placed block -----------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name:        str
    x:           int
    y:           int
    right:       int
    height:      int
    orientation: str
    step:        int = 0                        # site pitch

    @property
    def flipped(self):
        return self.orientation in FLIPPED


@dataclass(frozen=True)
class Instance:
    name:        str
    master:      str
    x:           int
    y:           int
    right:       int
    orientation: str
    row:         str
    logic:       bool
    tap:         bool = False


@dataclass
class Block:
    units:     int
    rows:      list
    instances: dict                               # row name to its instances, left to right

    def um(self, value):
        return f"{Decimal(value) / self.units:.3f}"


def to_units(value, units, what):
    scaled = value * units
    if scaled != scaled.to_integral_value():
        raise ArrangementError(f"{what} {value} um is off the DEF grid of 1/{units} um")
    return int(scaled)


def build(design, sites, macros, cells):
    """Rows and instances in DEF units, each instance on its row, with its role from the library."""
    units = design.units
    rows = []
    for statement in design.rows:
        if statement.site not in sites:
            raise ArrangementError(f"{design.path}: line {statement.line}: row {statement.name}: "
                                   f"site {statement.site} has no SIZE in the LEF files")
        width, height = (to_units(value, units, f"site {statement.site}") for value in sites[statement.site])
        step = statement.step if statement.step is not None else width
        right = statement.x + (statement.count - 1) * step + width
        x0, y0, x1, y1 = design.die
        if statement.x < x0 or statement.y < y0 or right > x1 or statement.y + height > y1:
            raise ArrangementError(f"{design.path}: line {statement.line}: row {statement.name} "
                                   "lies outside DIEAREA")
        rows.append(Row(statement.name, statement.x, statement.y, right, height, statement.orientation, step))
    if len({row.name for row in rows}) != len(rows):
        raise ArrangementError(f"{design.path}: two rows share a name")

    rows.sort(key=lambda row: (row.y, row.x, row.name))
    by_y = {}
    for row in rows:
        by_y.setdefault(row.y, []).append(row)

    instances = {row.name: [] for row in rows}
    names = set()
    for placement in design.components:
        where = f"{design.path}: line {placement.line}: component {placement.name}"
        if placement.name in names:
            raise ArrangementError(f"{where} is placed twice")
        names.add(placement.name)
        if placement.master not in macros:
            raise ArrangementError(f"{where}: master {placement.master} has no SIZE in the LEF files")
        if placement.master not in cells:
            raise ArrangementError(f"{where}: master {placement.master} is not in the cell library")
        if placement.orientation not in ROW_ORIENTATIONS:
            raise ArrangementError(f"{where} has orientation {placement.orientation}, "
                                   f"not one of {'/'.join(ROW_ORIENTATIONS)}")

        width, height = (to_units(value, units, f"macro {placement.master}") for value in macros[placement.master])
        homes = [row for row in by_y.get(placement.y, []) if row.x <= placement.x < row.right]
        if not homes:
            raise ArrangementError(f"{where} lies on no row")
        row = homes[0]
        if height != row.height:
            raise ArrangementError(f"{where}: {placement.master} is not one row high")
        if (placement.orientation in FLIPPED) != row.flipped:
            raise ArrangementError(f"{where} is {placement.orientation} in {row.orientation} row {row.name}")
        role = cells[placement.master].role
        instances[row.name].append(Instance(placement.name, placement.master, placement.x, placement.y,
                                            placement.x + width, placement.orientation, row.name,
                                            role == "logic", role == "tap"))

    for members in instances.values():
        members.sort(key=lambda instance: (instance.x, instance.name))
    return Block(units, rows, instances)


def read_block(def_path, lef_paths, cells):
    design = read_def(def_path)
    sites, macros = read_lef(lef_paths)
    return build(design, sites, macros, cells)


def read_max_sites(path=TEMPLATE):
    """The widest cell of the row template, which is also the longest stretch allowed between two TAPs."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ArrangementError(f"{path}: cannot read: {error}") from error
    row = data.get("row")
    value = row.get("max_sites") if isinstance(row, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ArrangementError(f"{path}: [row] max_sites is {value!r}, not a positive whole number")
    return value


# -- arrangements -----------------------------------------------------------------------------------------------

def first(instances):
    """The lowest name, so cells that overlap at a row end give the same answer in any order."""
    return min(instances, key=lambda instance: instance.name) if instances else None


def row_ends(block):
    """(row, left instance, right instance) for every row, None where an end is empty."""
    ends = []
    for row in block.rows:
        members = block.instances[row.name]
        ends.append((row, first([instance for instance in members if instance.x == row.x]),
                     first([instance for instance in members if instance.right == row.right])))
    return ends


def shared_rail(lower, upper):
    if lower.y + lower.height != upper.y or lower.right <= upper.x or upper.right <= lower.x:
        return None
    if lower.flipped and not upper.flipped:
        return "VGND"
    if upper.flipped and not lower.flipped:
        return "VPWR"
    return None


def row_pairs(block):
    """(rail, lower row, upper row) for every pair of rows that share a rail."""
    pairs = []
    for lower in block.rows:
        for upper in block.rows:
            rail = shared_rail(lower, upper)
            if rail:
                pairs.append((rail, lower, upper))
    return pairs


def facing(block, lower, upper):
    """The leftmost pair of instances that face each other across the rail between two rows."""
    best = None
    for below in block.instances[lower.name]:
        for above in block.instances[upper.name]:
            start = max(below.x, above.x)
            if start < min(below.right, above.right):
                key = (start, below.name, above.name)
                if best is None or key < best[0]:
                    best = (key, below, above)
    return best[1:] if best else None


def rail_pairs(block):
    """(rail, lower row, upper row, lower instance, upper instance) for rows with cells across a shared rail."""
    found = []
    for rail, lower, upper in row_pairs(block):
        pair = facing(block, lower, upper)
        if pair:
            found.append((rail, lower, upper, *pair))
    return found


def corners(block):
    """(rail y, x, lower instance, upper instance) for logic cells meeting corner to corner across VGND."""
    found = []
    for rail, lower, upper in row_pairs(block):
        if rail != "VGND":
            continue
        above = [instance for instance in block.instances[upper.name] if instance.logic]
        for below in (instance for instance in block.instances[lower.name] if instance.logic):
            for other in above:
                if other.x == below.right:
                    found.append((lower.y + lower.height, other.x, below, other))
                elif other.right == below.x:
                    found.append((lower.y + lower.height, below.x, below, other))
    found.sort(key=lambda item: (item[0], item[1], item[2].name, item[3].name))
    return found


# -- taps -------------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Segment:
    row:   str
    x:     int                                  # right edge of the left TAP
    right: int                                  # left edge of the right TAP
    sites: int | None                           # None where the gap is off the site grid


def tap_rows(block):
    """(row, TAPs left to right, segments between neighbouring TAPs) for every row."""
    found = []
    for row in block.rows:
        taps = [instance for instance in block.instances[row.name] if instance.tap]
        segments = []
        for left, right in zip(taps, taps[1:]):
            gap = right.x - left.right
            sites = gap // row.step if row.step and gap % row.step == 0 else None
            segments.append(Segment(row.name, left.right, right.x, sites))
        found.append((row, taps, segments))
    return found


def longest(segments):
    """The longest segment, the first in row and x order among equals."""
    best = None
    for segment in segments:
        if segment.sites is not None and (best is None or segment.sites > best.sites):
            best = segment
    return best


# -- report -----------------------------------------------------------------------------------------------------

def report(block, max_sites):
    """Lines of findings and a list of what is missing."""
    lines, missing = [], []

    def cell(instance):
        return f"{instance.name} {instance.master}" if instance else "none"

    def span(instance):
        return f"x {block.um(instance.x)}-{block.um(instance.right)}"

    # cells at both ends
    for row, left, right in row_ends(block):
        lines.append(f"ends    {row.name} {row.orientation} y {block.um(row.y)} {span(row)}  "
                     f"left {cell(left)}  right {cell(right)}")
        for side, instance in (("left", left), ("right", right)):
            if instance is None:
                missing.append(f"row {row.name} has no cell at its {side} end")

    # taps along each row
    segments = []
    for row, taps, gaps in tap_rows(block):
        starts, ends = {instance.x for instance in taps}, {instance.right for instance in taps}
        sizes = " ".join("?" if gap.sites is None else str(gap.sites) for gap in gaps) or "none"
        lines.append(f"taps    {row.name} {row.orientation} y {block.um(row.y)}  "
                     f"TAP x {' '.join(block.um(instance.x) for instance in taps) or 'none'}  segments {sizes}")
        if row.x not in starts:
            missing.append(f"row {row.name} does not start with TAP")
        if row.right not in ends:
            missing.append(f"row {row.name} does not end with TAP")
        for gap in gaps:
            where = f"x {block.um(gap.x)}-{block.um(gap.right)}"
            if gap.right < gap.x:
                missing.append(f"row {row.name}: TAPs overlap at x {block.um(gap.right)}-{block.um(gap.x)}")
            elif gap.sites is None:
                missing.append(f"row {row.name}: the gap between TAPs at {where} is not a whole number of sites")
            elif gap.sites > max_sites:
                missing.append(f"row {row.name}: {gap.sites} sites between TAPs at {where}, over {max_sites}")
        segments += gaps
    widest = longest(segments)
    if widest:
        lines.append(f"taps    longest {widest.sites} sites, {widest.row} x {block.um(widest.x)}-"
                     f"{block.um(widest.right)}, limit {max_sites}")
    else:
        lines.append(f"taps    longest none, limit {max_sites}")

    # rows flipped across each rail
    pairs = rail_pairs(block)
    for rail, lower, upper, below, above in pairs:
        lines.append(f"rail    {rail} y {block.um(upper.y)}  {lower.name} {lower.orientation} under "
                     f"{upper.name} {upper.orientation}  {cell(below)} {span(below)} under "
                     f"{cell(above)} {span(above)}")
    for rail in ("VGND", "VPWR"):
        if not any(pair[0] == rail for pair in pairs):
            missing.append(f"no rows share a {rail} rail")

    # logic corner to corner across VGND
    found = corners(block)
    for y, x, below, above in found:
        lines.append(f"corner  VGND y {block.um(y)} x {block.um(x)}  {cell(below)} {below.row} "
                     f"{below.orientation} {span(below)}  {cell(above)} {above.row} {above.orientation} "
                     f"{span(above)}")
    if not found:
        missing.append("no logic cells meet corner to corner across VGND")
    return lines, missing


def verdict(missing):
    if missing:
        return 1, "arrangements: FAIL " + "; ".join(missing)
    return 0, "arrangements: PASS"


# -- command line -----------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m woks.arrangements",
                                     description="junction arrangements and taps of a placed block")
    parser.add_argument("def_path", metavar="DEF", help="placed and routed DEF")
    parser.add_argument("--lef", nargs="+", required=True, help="LEF files with the site and cell sizes")
    parser.add_argument("--template", default=str(TEMPLATE), help="row template with max_sites")
    args = parser.parse_args(argv)

    try:
        max_sites = read_max_sites(args.template)
        block = read_block(args.def_path, args.lef, logic.load())
    except (ArrangementError, logic.LogicError) as error:
        print(f"arrangements: FAIL {error}")
        return 2

    lines, missing = report(block, max_sites)
    for line in lines:
        print(line)
    code, line = verdict(missing)
    print(line)
    return code


if __name__ == "__main__":
    sys.exit(main())
