# ---------------------------------------------------------------------------------------------------------------
# junction.py                           test row through both DRC decks
# ---------------------------------------------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from . import deck, drc
from . import template as row_template


# -- test row ---------------------------------------------------------------------------------------------------

TEMPLATE  = row_template.load()
ROW       = ("INV_1", "TAP", "INV_1", "FILL1", "TAP", "FILL4")
TOP       = "JUNCTION"
SITE      = TEMPLATE.site_width
HEIGHT    = TEMPLATE.height

# Two rows that share VGND, with INV_1 cells meeting corner to corner across the rail. Magic rebuilds hvntm
# there and found a notch 0.695 um wide when the n diffusion sat 0.235 um from the rail.
DIAGONAL_SITES = 26
DIAGONAL       = ({0: "TAP", 7: "INV_1", 11: "INV_1", 21: "TAP"},
                  {0: "TAP", 7: "INV_1", 14: "INV_1", 21: "TAP"})
DIAGONAL_GAP   = 5.0      # um, from the test row

OUTLINE   = (235, 4)
TOLERANCE = 0.0005        # um, half a database unit

# -- tools ------------------------------------------------------------------------------------------------------

SHOWN     = 5             # rule names printed per tool
TOOLS     = ("klayout", "magic")


# -- results ----------------------------------------------------------------------------------------------------

class JunctionError(Exception):
    pass


@dataclass
class Result:
    tool:   str
    count:  int
    names:  list = field(default_factory=list)     # rule names, most frequent first

    @property
    def passed(self):
        return self.count == 0

    def line(self):
        text = f"{self.tool}: {self.count} violations"
        if self.names:
            text += "  " + ", ".join(self.names[:SHOWN])
            if len(self.names) > SHOWN:
                text += f", ... ({len(self.names)} rules)"
        return text


def ranked(counts):
    return [name for name, _ in sorted(counts.items(), key=lambda item: (-item[1], item[0]))]


def verdict(results, errors):
    """Exit status and closing line, from the results and a {tool: message} of checks that could not run."""
    ran = {result.tool for result in results}
    problems = [f"{tool}: {message}" for tool, message in errors.items()]
    problems += [f"{tool}: did not run" for tool in TOOLS if tool not in ran and tool not in errors]
    failing = [f"{result.tool} {result.count} violations" for result in results if not result.passed]

    if problems:
        return 2, "junction: FAIL " + "; ".join(problems + failing)
    if failing:
        return 1, "junction: FAIL " + "; ".join(failing)
    return 0, "junction: PASS"


# -- building the row -------------------------------------------------------------------------------------------

def read_cell(gds_dir, name):
    path = Path(gds_dir) / f"{name}.gds"
    if not path.is_file():
        raise JunctionError(f"{path}: no such file")

    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except OSError as error:
        raise JunctionError(f"{path}: cannot read: {error}") from error

    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise JunctionError(f"{path}: no cell {name}")
    cell = cells[name]

    outlines = [polygon.bounding_box() for polygon in cell.get_polygons(layer=OUTLINE[0], datatype=OUTLINE[1])]
    if len(outlines) != 1:
        raise JunctionError(f"{path}: expected one outline on {OUTLINE[0]}/{OUTLINE[1]}, found {len(outlines)}")
    (x0, y0), (x1, y1) = outlines[0]
    if abs(x0) > TOLERANCE or abs(y0) > TOLERANCE or abs(y1 - HEIGHT) > TOLERANCE:
        raise JunctionError(f"{path}: outline ({x0:g},{y0:g};{x1:g},{y1:g}) is not at the origin "
                            f"with height {HEIGHT}")
    return cell, x1


def placements(widths):
    """(cell, origin, rotation, x_reflection) of every instance in the three rows."""
    placed = []
    x = 0.0
    for name in ROW:
        width = widths[name]
        placed.append((name, (x, 0.0), 0.0, False))                     # row 0, R0
        placed.append((name, (x, 2 * HEIGHT), 0.0, True))               # row 1, MX on the VPWR rail
        placed.append((name, (x + width, 0.0), math.pi, False))         # row 2, MY and flipped under VGND
        x += width

    # diagonal pair, upper row as drawn and lower row flipped under the shared VGND
    start = x + DIAGONAL_GAP
    for row, reflected in zip(DIAGONAL, (False, True)):
        site = 0
        while site < DIAGONAL_SITES:
            name = row.get(site, "FILL1")
            placed.append((name, (start + site * SITE, 0.0), 0.0, reflected))
            site += round(widths[name] / SITE)
    return placed


def build_row(gds_dir, out_path):
    cells = {}
    widths = {}
    for name in dict.fromkeys(ROW):
        cells[name], widths[name] = read_cell(gds_dir, name)

    # three rows, flattened
    top = gdstk.Cell(TOP)
    for name, origin, rotation, reflected in placements(widths):
        top.add(gdstk.Reference(cells[name], origin, rotation=rotation, x_reflection=reflected))
    top.flatten()

    row = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
    row.add(top)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    row.write_gds(str(out_path))
    return out_path


# -- both decks -------------------------------------------------------------------------------------------------

def klayout_result(markers):
    counts = {}
    for marker in markers:
        counts[marker.rule] = counts.get(marker.rule, 0) + 1
    return Result("klayout", len(markers), ranked(counts))


def magic_result(report):
    counts = {}
    for finding in report.findings:
        counts[finding.rule] = counts.get(finding.rule, 0) + len(finding.boxes)
    return Result("magic", report.total, ranked(counts))


def run_klayout(gds_path, out_dir):
    return klayout_result(deck.run(gds_path, TOP, out_dir, name="klayout"))


def run_magic(gds_path, out_dir):
    return magic_result(drc.run(gds_path, [TOP], out_dir, name="magic")[TOP])


# -- command line -----------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m woks.junction",
                                     description="abutted test row through the KLayout and Magic DRC decks")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds files")
    parser.add_argument("--out", default="build/junction", help="folder for the row, logs and reports")
    args = parser.parse_args(argv)

    out_dir = Path(args.out)
    out_dir.mkdir(parents=True, exist_ok=True)

    try:
        gds_path = build_row(args.gds, out_dir / "junction.gds")
    except JunctionError as error:
        code, line = verdict([], {"row": str(error)})
        print(line)
        return code

    # each tool
    checks = {"klayout": run_klayout, "magic": run_magic}
    results = []
    errors = {}
    for tool in TOOLS:
        try:
            result = checks[tool](gds_path, out_dir)
        except (deck.DeckError, drc.DrcError) as error:
            print(f"{tool}: error: {error}")
            errors[tool] = str(error)
            continue
        print(result.line())
        results.append(result)

    code, line = verdict(results, errors)
    print(line)
    return code


if __name__ == "__main__":
    sys.exit(main())
