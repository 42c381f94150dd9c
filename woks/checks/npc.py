# ---------------------------------------------------------------------------------------------------------------
# npc.py                                poly contact enclosure by npc
# ---------------------------------------------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import rules as rule_table


# -- layers -----------------------------------------------------------------------------------------------------

POLY      = (66, 20)
LICON1    = (66, 44)
DIFF      = (65, 20)
TAP       = (65, 44)
NPC       = (95, 20)



# -- result -----------------------------------------------------------------------------------------------------

class CheckError(Exception):
    pass


@dataclass
class Result:
    cell:        str
    poly_licons: int
    failing:     list = field(default_factory=list)     # (left, bottom, right, top) in um
    passed:      bool = field(init=False)

    def __post_init__(self):
        self.passed = not self.failing

    def line(self):
        text = f"{self.cell}  poly_licons={self.poly_licons}  failing={len(self.failing)}  "
        text += "PASS" if self.passed else "FAIL"
        if self.poly_licons == 0:
            text += "  (no poly licon)"
        for left, bottom, right, top in self.failing:
            text += f"  ({left:g},{bottom:g};{right:g},{top:g})"
        return text


# -- check ------------------------------------------------------------------------------------------------------

def load(gds_path):
    path = Path(gds_path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read layout: {error}") from error

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"{path}: expected one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


def check(gds_path, enclosure_um=None):
    if enclosure_um is None:
        enclosure_um = rule_table.load().npc_licon_enclosure
    if enclosure_um < 0:
        raise CheckError(f"enclosure must not be negative, got {enclosure_um}")

    layout, top = load(gds_path)
    dbu = layout.dbu
    grow = round(enclosure_um / dbu)

    # flat regions
    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    poly = region(POLY)
    active = region(DIFF) + region(TAP)
    npc = region(NPC).merged()

    # Keep licons unmerged so that two abutting contacts are still judged and counted one by one.
    licon = region(LICON1)
    licon.merged_semantics = False
    poly_licons = licon.overlapping(poly).not_overlapping(active)

    # enclosure per licon
    failing = []
    for polygon in poly_licons.each():
        if not db.Region(polygon).sized(grow).not_(npc).is_empty():
            box = polygon.bbox()
            failing.append(tuple(round(v * dbu, 6) for v in (box.left, box.bottom, box.right, box.top)))

    failing.sort()
    return Result(top.name, poly_licons.count(), failing)


# -- command line -----------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m woks.checks.npc",
                                     description="npc enclosure of poly licons")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    parser.add_argument("--enclosure", type=float, default=None,
                        help="required enclosure in um (default: licon.15 from the rule table)")
    args = parser.parse_args(argv)

    failing = 0
    errors = 0
    for name in args.files:
        try:
            result = check(name, args.enclosure)
        except CheckError as error:
            print(f"npc: error: {error}", file=sys.stderr)
            errors += 1
            continue
        print(result.line())
        failing += not result.passed

    summary = f"npc: {len(args.files)} files, {failing} failing"
    if errors:
        summary += f", {errors} errors"
    print(summary)

    if errors:
        return 2
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
