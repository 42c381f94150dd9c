# ---------------------------------------------------------------------------------------------------------------
# junction.py                           test row through both DRC decks
# ---------------------------------------------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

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

PDK_ROOT  = os.environ.get("PDK_ROOT", "/opt/pdk")
DECK      = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
MAGICRC   = "sky130A/libs.tech/magic/sky130A.magicrc"
STYLE     = "drc(full)"
CLOSING   = "JUNCTION_DONE"
TIMEOUT   = 600           # s, per tool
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


# -- running a tool ---------------------------------------------------------------------------------------------

def run(command, log_path, cwd):
    if shutil.which(command[0]) is None:
        raise JunctionError(f"{command[0]} is not on PATH")

    env = dict(os.environ, PDK_ROOT=PDK_ROOT)
    with open(log_path, "w") as log:
        log.write(" ".join(str(part) for part in command) + "\n\n")
        log.flush()
        try:
            process = subprocess.run([str(part) for part in command], cwd=cwd, env=env,
                                     stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                                     timeout=TIMEOUT)
        except subprocess.TimeoutExpired as error:
            raise JunctionError(f"timed out after {TIMEOUT} s, see {log_path}") from error
        except OSError as error:
            raise JunctionError(f"cannot start: {error}") from error

    if process.returncode != 0:
        raise JunctionError(f"exit status {process.returncode}, see {log_path}")


# -- klayout ----------------------------------------------------------------------------------------------------

def parse_lyrdb(path):
    path = Path(path)
    if not path.is_file():
        raise JunctionError(f"no report {path}")

    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise JunctionError(f"cannot parse {path}: {error}") from error

    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise JunctionError(f"{path} is not a report database")

    counts = {}
    for item in items.findall("item"):
        category = (item.findtext("category") or "").strip()
        if not category:
            raise JunctionError(f"{path} has an item without a category")
        # Categories holding a dot come quoted, as in 'li.3'.
        category = category.strip("'")
        counts[category] = counts.get(category, 0) + 1

    return Result("klayout", sum(counts.values()), ranked(counts))


def run_klayout(gds_path, out_dir):
    out_dir = Path(out_dir)
    report = out_dir / "junction.lyrdb"
    report.unlink(missing_ok=True)

    # This deck reads its top cell from top_cell, not topcell, so both spellings are passed.
    command = ["klayout", "-b",
               "-r",  Path(PDK_ROOT) / DECK,
               "-rd", f"input={Path(gds_path).resolve()}",
               "-rd", f"topcell={TOP}",
               "-rd", f"top_cell={TOP}",
               "-rd", f"report={report.resolve()}",
               "-rd", "feol=1",
               "-rd", "beol=1",
               "-rd", "thr=1"]
    run(command, out_dir / "klayout.log", out_dir)
    return parse_lyrdb(report)


# -- magic ------------------------------------------------------------------------------------------------------

MAGIC_SCRIPT = """\
crashbackups stop
if {[catch {
    drc off
    gds read {%(gds)s}
    if {[cellname list exists %(top)s] eq 0} { error "cell %(top)s was not read" }
    load %(top)s
    select top cell
    expand

    drc style %(style)s
    set style [drc list style]
    puts "STYLE $style"
    if {$style ne "%(style)s"} { error "DRC style is $style, not %(style)s" }
    drc euclidean on

    # Grow the box past the cell, since drc listall returns only the markers inside the box
    # and some lie beyond the outermost shapes.
    box grow center 10um
    drc check
    drc catchup

    puts "TOTAL=[drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "WHY: $why COUNT=[llength $boxes]"
    }
} problem]} {
    puts "Error: $problem"
} else {
    puts "%(closing)s"
}
quit -noprompt
"""

TOTAL_LINE = re.compile(r"^TOTAL=(.*)$")
WHY_LINE   = re.compile(r"^WHY: (.*) COUNT=(\d+)$")


def rule_name(message):
    names = re.findall(r"\(([^()]*)\)", message)
    return names[-1].strip() if names else message.strip()


def parse_magic_log(text):
    lines = [line.rstrip() for line in text.splitlines()]

    if CLOSING not in lines:
        problems = [line for line in lines if line.startswith("Error:")]
        detail = f": {problems[-1]}" if problems else ""
        raise JunctionError(f"log has no {CLOSING} line, the run did not finish{detail}")

    totals = [match.group(1).strip() for match in map(TOTAL_LINE.match, lines) if match]
    if len(totals) != 1:
        raise JunctionError(f"expected one TOTAL line, found {len(totals)}")
    if not totals[0].isdigit():
        raise JunctionError(f"cannot read TOTAL={totals[0]}")
    total = int(totals[0])

    counts = {}
    for line in lines:
        if not line.startswith("WHY:"):
            continue
        match = WHY_LINE.match(line)
        if not match:
            raise JunctionError(f"cannot read '{line}'")
        name = rule_name(match.group(1))
        counts[name] = counts.get(name, 0) + int(match.group(2))

    if total == 0 and counts:
        raise JunctionError(f"TOTAL=0 but findings listed for {', '.join(counts)}")
    return Result("magic", total, ranked(counts))


def run_magic(gds_path, out_dir):
    out_dir = Path(out_dir)
    script = out_dir / "junction.tcl"
    log_path = out_dir / "magic.log"
    script.write_text(MAGIC_SCRIPT % {"gds": Path(gds_path).resolve(), "top": TOP,
                                      "style": STYLE, "closing": CLOSING})

    command = ["magic", "-dnull", "-noconsole", "-rcfile", Path(PDK_ROOT) / MAGICRC, script.resolve()]
    run(command, log_path, out_dir)
    return parse_magic_log(log_path.read_text(errors="replace"))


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
        except JunctionError as error:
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
