# ---------------------------------------------------------------------------------------------------------------
# deck.py                               KLayout DRC deck runner and markers
# ---------------------------------------------------------------------------------------------------------------

import os
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

from .tools import run_logged

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
DECK     = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
TIMEOUT  = 600            # s, a guard against a hung KLayout only

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
POINT  = rf"{NUMBER},{NUMBER}"
POINTS = rf"{POINT}(?:;{POINT})*"
EDGE   = rf"\({POINT};{POINT}\)"
FORMS  = {
    "polygon":   re.compile(rf"\({POINTS}(?:/{POINTS})*\)"),      # holes follow the hull after a slash
    "edge-pair": re.compile(rf"{EDGE}[|/]{EDGE}"),                 # a slash marks a symmetric pair
    "edge":      re.compile(EDGE),
    "box":       re.compile(EDGE),
}


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Marker:
    rule: str
    box:  tuple           # (x0, y0, x1, y1) in um


# ---- report ----------------------------------------------------------------------------------------------------

def value_box(text):
    """Bounding box of one report value, as in 'edge-pair: (0,0;0,2)|(0.1,2;0.1,0)'."""
    form, _, body = text.strip().partition(": ")
    pattern = FORMS.get(form)
    if pattern is None or not pattern.fullmatch(body.strip()):
        raise DeckError(f"cannot read value '{text.strip()}'")

    points = [(float(x), float(y)) for x, y in re.findall(rf"({NUMBER}),({NUMBER})", body)]
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return (min(xs), min(ys), max(xs), max(ys))


def union(boxes):
    x0s, y0s, x1s, y1s = zip(*boxes)
    return (min(x0s), min(y0s), max(x1s), max(y1s))


def parse_lyrdb(path, top=None):
    """Markers of a KLayout report database, each with the bounding box of its values in the top cell."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"no report {path}")

    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise DeckError(f"cannot parse {path}: {error}") from error

    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise DeckError(f"{path} is not a report database")
    report_top = (root.findtext("top-cell") or "").strip()
    if not report_top:
        raise DeckError(f"{path} names no top cell")
    if top is not None and report_top != top:
        raise DeckError(f"{path} reports on cell '{report_top}', not {top}")

    markers = []
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip()
        if not rule:
            raise DeckError(f"{path} has an item without a category")

        # Categories holding a dot come quoted, as in 'li.1'.
        if len(rule) > 1 and rule[0] == rule[-1] == "'":
            rule = rule[1:-1]

        # The deck runs in deep mode, which files a marker under the cell where it arises and lists only one
        # placement of that cell. A marker outside the top cell has no single place, and is refused.
        cell = (item.findtext("cell") or "").strip()
        if cell != report_top:
            raise DeckError(f"{path}: marker for {rule} lies in cell '{cell}', not in the top cell "
                            f"'{report_top}'")

        values = [value.text or "" for value in item.iterfind("values/value")]
        if not values:
            raise DeckError(f"{path}: marker for {rule} has no value")
        try:
            box = union([value_box(value) for value in values])
        except DeckError as error:
            raise DeckError(f"{path}: {rule}: {error}") from error
        markers.append(Marker(rule, box))
    return markers


# ---- running KLayout -------------------------------------------------------------------------------------------

def run(gds_path, top, out_dir, name="deck"):
    """The kit's KLayout deck, front and back end, on cell `top` of one GDS, as a list of markers."""
    if not Path(gds_path).is_file():
        raise DeckError(f"{gds_path}: no such file")
    deck = Path(PDK_ROOT) / DECK
    if not deck.is_file():
        raise DeckError(f"{deck}: no such file")

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    report = out_dir / f"{name}.lyrdb"
    log_path = out_dir / f"{name}.log"
    report.unlink(missing_ok=True)

    # This deck reads its top cell from top_cell, not topcell, so both spellings are passed.
    command = ["klayout", "-b",
               "-r",  str(deck),
               "-rd", f"input={Path(gds_path).resolve()}",
               "-rd", f"topcell={top}",
               "-rd", f"top_cell={top}",
               "-rd", f"report={report.resolve()}",
               "-rd", "feol=1",
               "-rd", "beol=1",
               "-rd", "thr=1"]

    run_logged(command, log_path, out_dir, TIMEOUT, DeckError, "KLayout", PDK_ROOT)
    return parse_lyrdb(report, top)
