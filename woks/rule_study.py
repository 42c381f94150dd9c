# ---------------------------------------------------------------------------------------------------------------
# rule_study.py                         rule table against Magic and the deck
# ---------------------------------------------------------------------------------------------------------------

import argparse
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from . import deck as klayout_deck
from . import drc
from . import rules as rule_table
from .exhibits import EXHIBITS, GRID, framed

TECH     = Path(drc.PDK_ROOT) / drc.PDK / "libs.tech" / "magic" / f"{drc.PDK}.tech"
PENDING  = Path("signoff/pending")
PITCH    = 12.0           # um between copies in the KLayout layout
MARGIN   = 1.0            # um round a copy within which a deck marker is its own
KLAYOUT  = "STUDY"
FRAMES   = ("thick", "thin")


class StudyError(Exception):
    pass


# ---- copies ----------------------------------------------------------------------------------------------------

def shrunk_rules(rules, row):
    """The rule table with `row` one grid step smaller; an area row loses one grid step of its exhibit's length."""
    entry = rules[row]
    step = GRID
    if not entry.grid:
        side = EXHIBITS[row].side
        if side not in rules.rows:
            raise StudyError(f"{row}: an area row needs the row of its exhibit's fixed side")
        step = GRID * rules[side].value
    return rules.replaced(row, round(entry.value - step, 6))


def shapes_of(drawing):
    """Every shape of a drawing as a sorted tuple, so that two drawings can be compared."""
    items = [(layer, (box.x0, box.y0, box.x1, box.y1)) for layer, boxes in drawing.shapes.items() for box in boxes]
    items += [(layer, points) for layer, polygons in drawing.polygons.items() for points in polygons]
    return tuple(sorted(items, key=repr))


@dataclass
class Copies:
    cells:     dict = field(default_factory=dict)     # cell name -> Drawing
    unchanged: set  = field(default_factory=set)      # rows whose shrunk copy equals the nominal one
    drawn:     dict = field(default_factory=dict)     # row -> (nominal cell, shrunk cell)
    errors:    dict = field(default_factory=dict)     # row -> why the copy could not be drawn


def draw_copies(rules):
    copies = Copies()
    for oxide in FRAMES:
        copies.cells[f"frame_{oxide}"] = framed(rules, oxide)

    for row in rules.rows:
        exhibit = EXHIBITS.get(row)
        if exhibit is None or exhibit.draw is None:
            continue
        try:
            nominal = exhibit.draw(rules)
            shrunk = exhibit.draw(shrunk_rules(rules, row))
        except (ValueError, StudyError) as error:
            copies.errors[row] = str(error)
            continue
        if shapes_of(nominal) == shapes_of(shrunk):
            copies.unchanged.add(row)
            continue
        names = (f"{row}_nominal", f"{row}_shrunk")
        copies.cells[names[0]] = framed(rules, exhibit.oxide, nominal)
        copies.cells[names[1]] = framed(rules, exhibit.oxide, shrunk)
        copies.drawn[row] = names
    return copies


def write_cells(cells, names, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in names:
        library.add(cells[name].to_cell(name))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path


def write_grid(cells, names, path, columns=8):
    """All `names` flat in one top cell, PITCH apart, and the box that each copy holds there."""
    top = gdstk.Cell(KLAYOUT)
    places = {}
    for index, name in enumerate(names):
        box = cells[name].bbox()

        # a larger copy would reach into its neighbour's margin and take its markers
        if max(box.width, box.height) > PITCH - 2 * MARGIN:
            raise StudyError(f"{name}: {box.width:g} x {box.height:g} um does not fit the {PITCH:g} um grid")
        x = (index % columns) * PITCH - box.x0
        y = (index // columns) * PITCH - box.y0
        top.add(gdstk.Reference(cells[name].to_cell(name), (x, y)))
        places[name] = (box.x0 + x, box.y0 + y, box.x1 + x, box.y1 + y)
    top.flatten()

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return places


def markers_in(markers, place, margin=MARGIN):
    x0, y0, x1, y1 = place
    found = []
    for marker in markers:
        mx0, my0, mx1, my1 = marker.box
        if mx1 >= x0 - margin and mx0 <= x1 + margin and my1 >= y0 - margin and my0 <= y1 + margin:
            found.append(marker)
    return found


# ---- judging ---------------------------------------------------------------------------------------------------

@dataclass
class Outcome:
    row:     str
    value:   float
    rule:    str
    deck:    str              # "Magic", "KLayout" or "own npc check"
    nominal: object = None    # findings of the nominal copy: a count, or None where none ran
    shrunk:  object = None
    raised:  str = ""         # names the shrunk copy raised
    passed:  bool = False
    reason:  str = ""


def magic_rules():
    """Every rule number named in the DRC section of the Magic tech file."""
    try:
        text = TECH.read_text(errors="replace")
    except OSError as error:
        raise StudyError(f"{TECH}: cannot be read") from error
    start = text.find("\ndrc\n")
    if start < 0:
        raise StudyError(f"{TECH}: no drc section")
    return set(drc.rule_numbers(text[start:]))


def judge(entry, copies, magic=None, deck=None, own=None, known=frozenset()):
    """The outcome of one row from the reports of its copies.

    magic: {cell: drc.Report}; deck: {cell: [markers]}; own: {cell: failing count}.
    """
    if entry.own:
        where, name = f"own {entry.own} check", entry.rule
    elif entry.klayout:
        where, name = "KLayout", entry.klayout
    elif entry.unchecked:
        where, name = "none", entry.rule
    else:
        where, name = "Magic", entry.rule
    outcome = Outcome(entry.name, entry.value, entry.rule, where)
    if entry.unchecked:
        outcome.reason = entry.unchecked
        return outcome

    exhibit = EXHIBITS.get(entry.name)
    if exhibit is None:
        outcome.reason = "no exhibit is registered for this row"
        return outcome
    if exhibit.draw is None:
        outcome.reason = exhibit.about
        return outcome
    if entry.name in copies.errors:
        outcome.reason = f"the copy cannot be drawn: {copies.errors[entry.name]}"
        return outcome
    if entry.name in copies.unchanged:
        outcome.reason = "the shrunk copy equals the nominal one, so the value sets no drawn dimension"
        return outcome
    if where == "Magic" and name not in known:
        outcome.reason = f"{name} is not a rule of the Magic tech file"
        return outcome

    nominal_cell, shrunk_cell = copies.drawn[entry.name]
    if where == "Magic":
        nominal, shrunk = magic[nominal_cell], magic[shrunk_cell]
        outcome.nominal, outcome.shrunk = nominal.total, shrunk.total
        outcome.raised = ", ".join(shrunk.rule_names())
        hit = shrunk.raised(name)
    elif where == "KLayout":
        nominal, shrunk = deck[nominal_cell], deck[shrunk_cell]
        outcome.nominal, outcome.shrunk = len(nominal), len(shrunk)
        outcome.raised = ", ".join(sorted({marker.rule for marker in shrunk}))
        hit = any(marker.rule == name for marker in shrunk)
    else:
        outcome.nominal, outcome.shrunk = own[nominal_cell], own[shrunk_cell]
        outcome.raised = entry.rule if outcome.shrunk else ""
        hit = outcome.shrunk > 0

    if outcome.nominal:
        outcome.reason = f"the nominal copy is not clean ({outcome.nominal})"
    elif not hit:
        outcome.reason = f"the shrunk copy does not raise {name}"
    else:
        outcome.passed = True
    return outcome


# ---- pending list ----------------------------------------------------------------------------------------------

def pending_rows(path=PENDING):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StudyError(f"{path}: cannot be read") from error
    rows = set()
    for line in lines:
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key.startswith("rules:"):
            rows.add(key[len("rules:"):])
    return rows


def pending_mismatch(outcomes, listed):
    """Misses without a pending row, and pending rows of rows that pass or do not exist."""
    missed = {outcome.row for outcome in outcomes if not outcome.passed}
    known = {outcome.row for outcome in outcomes}
    unlisted = sorted(missed - listed)
    stale = sorted((listed - missed) | (listed - known))
    return unlisted, stale


# ---- report ----------------------------------------------------------------------------------------------------

def counts(outcomes):
    magic = [outcome for outcome in outcomes if outcome.deck == "Magic"]
    return {
        "rows":              len(outcomes),
        "raised_magic":      sum(outcome.passed for outcome in magic),
        "raised_elsewhere":  sum(outcome.passed for outcome in outcomes if outcome.deck != "Magic"),
        "missed":            sum(not outcome.passed for outcome in outcomes),
        "not_in_magic":      len(outcomes) - len(magic),
    }


def cell_text(value):
    return "" if value is None else str(value)


def rst(outcomes, frames):
    figures = counts(outcomes)
    lines = [
        "..",
        "   Generated by ``make rules`` (python -m woks.rule_study); do not edit by hand.",
        "",
        "=======================",
        "WOKS rule table study",
        "=======================",
        "",
        "Every row of the rule table was drawn by its exhibit inside a frame of contacted substrate and well taps,",
        "once at its value and once with the value one grid step (0.005 um) smaller. An area row loses one grid",
        "step of its exhibit's length instead. All Magic copies ran in one Magic process in the ``drc(full)``",
        "style, and the rows on layers that Magic rebuilds or ignores ran through the kit's KLayout deck",
        "(``sky130A_mr.drc``), or through the project's own npc check where the deck has no such rule.",
        "A row passes when its nominal copy is clean and its shrunk copy raises the row's rule.",
        "",
        "",
        "1 Summary",
        "=========",
        "",
        "The run ``make rules`` gave the counts below.",
        "",
        "===========================================  =====",
        "Item                                         Count",
        "===========================================  =====",
        f"Rows                                         {figures['rows']:>5}",
        f"Raised in Magic                              {figures['raised_magic']:>5}",
        f"Raised in the KLayout deck or own check      {figures['raised_elsewhere']:>5}",
        f"Missed                                       {figures['missed']:>5}",
        f"Not checkable in Magic                       {figures['not_in_magic']:>5}",
        "===========================================  =====",
        "",
        "The frames alone gave Magic totals of "
        + " and ".join(f"{total} ({oxide} oxide)" for oxide, total in frames.items()) + ".",
        "",
        "",
        "2 Rows",
        "======",
        "",
        "Each row is listed with the deck that judged it, the finding counts of its nominal and shrunk copies",
        "(Magic's TOTAL, or the number of markers), and the rules that the shrunk copy raised.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 22 7 12 12 7 7 18 15",
        "",
        "   * - Row",
        "     - Value",
        "     - Rule",
        "     - Checked in",
        "     - Nominal",
        "     - Shrunk",
        "     - Raised",
        "     - Result",
    ]
    for outcome in outcomes:
        lines += [
            f"   * - ``{outcome.row}``",
            f"     - {outcome.value:g}",
            f"     - {outcome.rule}",
            f"     - {outcome.deck}",
            f"     - {cell_text(outcome.nominal)}",
            f"     - {cell_text(outcome.shrunk)}",
            f"     - {outcome.raised}",
            f"     - {'pass' if outcome.passed else 'miss'}",
        ]
    misses = [outcome for outcome in outcomes if not outcome.passed]
    lines += ["", "", "3 Exhibits", "==========", "",
              "Each row is drawn by the exhibit below, built from Fet, Tap and ViaStack or from the template's "
              "own shapes.", "", "=" * 26 + "  " + "=" * 85, f"{'Row':<26}  Exhibit", "=" * 26 + "  " + "=" * 85]
    for outcome in outcomes:
        exhibit = EXHIBITS.get(outcome.row)
        lines.append(f"{outcome.row:<26}  {exhibit.about if exhibit and exhibit.draw else 'none'}")
    lines.append("=" * 26 + "  " + "=" * 85)
    lines += ["", "", "4 Misses", "========", ""]
    if misses:
        lines += ["Each miss is listed with its reason, and stands as a ``rules:`` row in ``signoff/pending``.",
                  "", "=" * 26 + "  " + "=" * 85, f"{'Row':<26}  Reason", "=" * 26 + "  " + "=" * 85]
        for outcome in misses:
            lines.append(f"{outcome.row:<26}  {outcome.reason}")
        lines.append("=" * 26 + "  " + "=" * 85)
    else:
        lines.append("No row missed.")
    lines.append("")
    return "\n".join(line.rstrip() for line in lines)


# ---- study -----------------------------------------------------------------------------------------------------

def own_npc(cells, names, out_dir):
    from .checks import npc

    failing = {}
    for name in names:
        path = write_cells(cells, [name], out_dir / "npc" / f"{name}.gds")
        try:
            failing[name] = len(npc.check(path).failing)
        except npc.CheckError as error:
            raise StudyError(f"npc check of {name}: {error}") from error
    return failing


def run(rules, out_dir):
    out_dir = Path(out_dir)
    copies = draw_copies(rules)
    known = magic_rules()

    # rows by the deck that judges them
    magic_cells, deck_cells, own_cells = [f"frame_{oxide}" for oxide in FRAMES], [], []
    for row, names in copies.drawn.items():
        entry = rules[row]
        if entry.unchecked:
            continue
        target = own_cells if entry.own else deck_cells if entry.klayout else magic_cells
        target.extend(names)

    # one Magic process, one deck run
    magic = drc.run(write_cells(copies.cells, magic_cells, out_dir / "magic.gds"), magic_cells, out_dir, "magic")
    deck = {}
    if deck_cells:
        places = write_grid(copies.cells, deck_cells, out_dir / "klayout.gds")
        markers = klayout_deck.run(out_dir / "klayout.gds", KLAYOUT, out_dir, "klayout")
        deck = {name: markers_in(markers, place) for name, place in places.items()}
    own = own_npc(copies.cells, own_cells, out_dir) if own_cells else {}

    outcomes = [judge(rules[row], copies, magic, deck, own, known) for row in rules.rows]
    frames = {oxide: magic[f"frame_{oxide}"].total for oxide in FRAMES}
    return outcomes, frames, magic


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m woks.rule_study",
                                     description="rule table rows shrunk by one grid step against the decks")
    parser.add_argument("--out", default="build/rules")
    parser.add_argument("--report", default="build/rules/rule_study.rst")
    parser.add_argument("--pending", default=str(PENDING))
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        rules = rule_table.load()
        outcomes, frames, magic = run(rules, args.out)
        listed = pending_rows(args.pending)
    except (StudyError, drc.DrcError, klayout_deck.DeckError, rule_table.RuleError) as error:
        print(f"rules: error: {error}")
        return 2

    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(rst(outcomes, frames))

    for outcome in outcomes:
        mark = "pass" if outcome.passed else "MISS"
        print(f"{mark}  {outcome.row:<28} {outcome.deck:<14} nominal={cell_text(outcome.nominal):<3} "
              f"shrunk={cell_text(outcome.shrunk):<3} {outcome.reason or outcome.raised}")
    figures = counts(outcomes)
    print(f"rules: {figures['rows']} rows, {figures['raised_magic']} raised in Magic, "
          f"{figures['raised_elsewhere']} raised in the KLayout deck or own check, {figures['missed']} missed, "
          f"{figures['not_in_magic']} not checkable in Magic, {time.monotonic() - started:.0f} s")

    code = 0
    for oxide, total in frames.items():
        if total:
            print(f"rules: FAIL the {oxide}-oxide frame alone has Magic TOTAL={total}")
            print("\n".join(magic[f'frame_{oxide}'].lines()))
            code = 1
    unlisted, stale = pending_mismatch(outcomes, listed)
    if unlisted:
        print(f"rules: FAIL missed rows without a rules: row in {args.pending}: {', '.join(unlisted)}")
        code = 1
    if stale:
        print(f"rules: FAIL rules: rows in {args.pending} for rows that pass or do not exist: {', '.join(stale)}")
        code = 1
    if code == 0:
        print(f"rules: every miss is on {args.pending}")
    return code


if __name__ == "__main__":
    sys.exit(main())
