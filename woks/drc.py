# ---------------------------------------------------------------------------------------------------------------
# drc.py                                Magic batch DRC runner and report
# ---------------------------------------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .tools import run_logged

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK      = os.environ.get("PDK", "sky130A")
MAGICRC  = f"{PDK}/libs.tech/magic/{PDK}.magicrc"
TEMPLATE = Path(__file__).with_name("drc.tcl")
STYLE    = "drc(full)"
CLOSING  = "WOKS_DRC_DONE"
TIMEOUT  = 900            # s, a guard against a hung Magic only

# Fix order of decision point D06 in "Introduction to Analog IC Design": a missing or extra layer first, then
# enclosure, spacing and width. The patterns are tried in this order on Magic's message. Angle and bend rules
# fit none of the four, and are caught first because their messages read "Only ..." and "No ...".
CLASSES = (
    ("other",         r"angles? permitted|\bbends\b"),
    ("enclosure",     r"overlap of|surround|enclos|extension|extend|overhang|in one direction"),
    ("missing layer", r"must|can't|cannot|not allowed|\bno\b|\bonly\b|missing|without|outside|inside|abut"),
    ("spacing",       r"spacing|distance|space|between|\bto\b.*<|separation|notch"),
    ("width",         r"width|area|length|size|wide|holes?\b"),
)
FIX_ORDER = ("missing layer", "enclosure", "spacing", "width", "other")

RULE_TOKEN = re.compile(r"([A-Za-z][A-Za-z0-9]*(?:/[A-Za-z]+)?)"    # family, as in diff/tap
                        r"\.([a-z]?[0-9][0-9a-z]*(?:\.[0-9]+)*)"    # number, as in 17, 5a, c1 or 2.1
                        r"((?:\s*,\s*[0-9][0-9a-z]*)*)")            # more numbers, as in ,19
BOX        = r"\{\s*-?\d+\s+-?\d+\s+-?\d+\s+-?\d+\s*\}"
BOX_LINE   = re.compile(rf"^\s*(?:{BOX}\s*)+$")
TOTAL_LINE = re.compile(r"^TOTAL=(.*)$")
NO_ERRORS  = "No errors found."            # Magic's own line from drc listall on a clean cell


class DrcError(Exception):
    pass


# ---- findings --------------------------------------------------------------------------------------------------

def classify(message):
    for kind, pattern in CLASSES:
        if re.search(pattern, message, re.IGNORECASE):
            return kind
    return "other"


def rule_of(message):
    """Text of the closing parentheses of a Magic message, as in 'met1.2' or 'via.1a + 2 * via.4a'."""
    match = re.search(r"\(([^()]*)\)\s*$", message)
    if not match or not match.group(1).strip():
        raise DrcError(f"no rule name in '{message}'")
    return match.group(1).strip()


@dataclass(frozen=True)
class Finding:
    rule:    str
    message: str
    boxes:   tuple            # (x0, y0, x1, y1) in um

    @property
    def kind(self):
        return classify(self.message)

    @property
    def rules(self):
        """Every rule number the message names; Magic joins some, as in 'hvntm.2 + 2 * hvntm.3'."""
        return rule_numbers(self.rule)


def rule_numbers(text):
    names = []
    for family, number, more in RULE_TOKEN.findall(text):
        names.append(f"{family}.{number}")

        # shorthand of one family, as in 'diff/tap.17,19' and 'nwell.5a, 7'
        names += [f"{family}.{extra.strip()}" for extra in more.split(",")[1:]]
    return tuple(names)


def fix_order(findings):
    return sorted(findings, key=lambda finding: (FIX_ORDER.index(finding.kind), finding.rule, finding.message))


@dataclass
class Report:
    cell:     str
    total:    int
    findings: list

    @property
    def passed(self):
        return self.total == 0

    def raised(self, rule):
        return any(rule in finding.rules for finding in self.findings)

    def rule_names(self):
        return sorted({finding.rule for finding in self.findings})

    def lines(self):
        """The report in fix order, one line a finding."""
        text = [f"{self.cell}: TOTAL={self.total}"]
        for finding in fix_order(self.findings):
            text.append(f"  {finding.kind:<13}  {finding.rule:<22}  {len(finding.boxes):>3}  {finding.message}")
        return text


# ---- parsing ---------------------------------------------------------------------------------------------------

def parse_boxes(line, scale):
    boxes = []
    for group in re.findall(BOX, line):
        x0, y0, x1, y1 = (int(value) * scale for value in group.strip("{}").split())
        boxes.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return tuple(boxes)


def parse_findings(lines, scale, source="log"):
    """The tutorial's output: one TOTAL line, then each message followed by its line of boxes."""
    lines = [line.rstrip() for line in lines if line.strip()]
    if not lines:
        raise DrcError(f"{source}: no TOTAL line")
    match = TOTAL_LINE.match(lines[0])
    if not match:
        raise DrcError(f"{source}: expected a TOTAL line, found '{lines[0]}'")
    if not match.group(1).strip().isdigit():
        raise DrcError(f"{source}: cannot read TOTAL={match.group(1)}")
    total = int(match.group(1))

    findings = []
    rest = lines[1:]
    if rest == [NO_ERRORS]:
        if total:
            raise DrcError(f"{source}: TOTAL={total} but Magic listed no errors")
        return total, findings
    if len(rest) % 2:
        raise DrcError(f"{source}: '{rest[-1]}' has no line of boxes after it")
    for message, boxes in zip(rest[0::2], rest[1::2]):
        if BOX_LINE.match(message) or TOTAL_LINE.match(message):
            raise DrcError(f"{source}: expected a message, found '{message}'")
        if not BOX_LINE.match(boxes):
            raise DrcError(f"{source}: cannot read boxes '{boxes}' after '{message}'")
        findings.append(Finding(rule_of(message), message.strip(), parse_boxes(boxes, scale)))

    if total == 0 and findings:
        raise DrcError(f"{source}: TOTAL=0 but findings listed for {', '.join(f.rule for f in findings)}")
    if total > 0 and not findings:
        raise DrcError(f"{source}: TOTAL={total} but no finding listed")
    return total, findings


def parse_log(text, cells):
    """Reports of `cells` from a log of drc.tcl. A missing cell, line or closing line raises DrcError."""
    lines = [line.rstrip() for line in text.splitlines()]
    if CLOSING not in lines:
        problems = [line for line in lines if line.startswith("Error:")]
        detail = f": {problems[-1]}" if problems else ""
        raise DrcError(f"log has no {CLOSING} line, the run did not finish{detail}")

    styles = [line[len("STYLE "):] for line in lines if line.startswith("STYLE ")]
    if styles != [STYLE]:
        raise DrcError(f"log shows DRC style {styles or 'none'}, not {STYLE}")
    scales = [line[len("SCALE "):] for line in lines if line.startswith("SCALE ")]
    try:
        (scale,) = [float(value) for value in scales]
    except ValueError as error:
        raise DrcError(f"cannot read the scale from {scales}") from error

    # Magic prints the scale in single precision (0.004999999888 for 0.005). It is rounded to seven decimals
    # first, because the error reaches 0.1 nm at 5 mm from the origin.
    scale = round(scale, 7)
    if not 0.0005 < scale < 0.05:
        raise DrcError(f"scale {scale} um per unit is not believable")

    reports, index = {}, 0
    while index < len(lines):
        line = lines[index]
        if not line.startswith("CELL "):
            index += 1
            continue
        cell = line[len("CELL "):].strip()
        try:
            end = lines.index(f"END {cell}", index + 1)
        except ValueError as error:
            raise DrcError(f"cell {cell} has no END line") from error
        if cell in reports:
            raise DrcError(f"cell {cell} is reported twice")
        total, findings = parse_findings(lines[index + 1:end], scale, source=cell)
        reports[cell] = Report(cell, total, findings)
        index = end + 1

    missing = [cell for cell in cells if cell not in reports]
    if missing:
        raise DrcError(f"no report for {', '.join(missing)}")
    extra = [cell for cell in reports if cell not in cells]
    if extra:
        raise DrcError(f"report for cells not asked for: {', '.join(extra)}")
    return reports


# ---- running Magic ---------------------------------------------------------------------------------------------

def script(gds_path, cells):
    for cell in cells:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", cell):
            raise DrcError(f"cell name '{cell}' cannot be passed to Magic")
    gds_path = str(Path(gds_path).resolve())
    if re.search(r"[{}\\]", gds_path):
        raise DrcError(f"path '{gds_path}' cannot be passed to Magic")

    text = TEMPLATE.read_text()
    for field, value in (("GDS", gds_path), ("CELLS", " ".join(cells)),
                         ("STYLE", STYLE), ("CLOSING", CLOSING)):
        text = text.replace(f"@{field}@", value)
    return text


def run(gds_path, cells, out_dir, name="drc"):
    """Magic's full DRC of each of `cells` in one Magic process, as {cell: Report}."""
    if not Path(gds_path).is_file():
        raise DrcError(f"{gds_path}: no such file")
    rcfile = Path(PDK_ROOT) / MAGICRC
    if not rcfile.is_file():
        raise DrcError(f"{rcfile}: no such file")

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    tcl = out_dir / f"{name}.tcl"
    log_path = out_dir / f"{name}.log"
    tcl.write_text(script(gds_path, cells))

    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(tcl.resolve())]
    run_logged(command, log_path, out_dir, TIMEOUT, DrcError, "Magic", PDK_ROOT)
    return parse_log(log_path.read_text(errors="replace"), cells)


# ---- command line ----------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m woks.drc", description="Magic full DRC in fix order")
    parser.add_argument("gds")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/drc")
    args = parser.parse_args(argv)

    try:
        reports = run(args.gds, args.cells, args.out)
    except DrcError as error:
        print(f"drc: error: {error}")
        return 2
    for cell in args.cells:
        print("\n".join(reports[cell].lines()))
    failing = [cell for cell in args.cells if not reports[cell].passed]
    print(f"drc: {'FAIL ' + ', '.join(failing) if failing else 'PASS'}")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
