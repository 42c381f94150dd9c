# ---------------------------------------------------------------------------------------------------------------
# run.py                                characterise cells into Liberty
# ---------------------------------------------------------------------------------------------------------------

import argparse
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import logic
from . import constraints, grid, jobs, liberty
from .jobs import CharacterizeError, Corner, Leakage, Opening, Point, Timing

LIMITS = Path("signoff/woks.limits.toml")
LIBRARY = "woks"
MAX_POINTS = 49                  # transients per ngspice process
CAPACITANCE_POINT = (3, 3)       # grid point (slew, load) at which input capacitance is taken
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.MULTILINE)


# ---- inputs ----------------------------------------------------------------------------------------------------

def corners(path=LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacterizeError(f"{path}: {error}") from error
    found = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
             for entry in data.get("corner", [])]
    if not found:
        raise CharacterizeError(f"{path} names no corner")
    return found


def area(lef_path):
    try:
        match = SIZE.search(Path(lef_path).read_text())
    except OSError as error:
        raise CharacterizeError(f"cannot read {lef_path}: {error}") from error
    if not match:
        raise CharacterizeError(f"{lef_path} has no SIZE line")
    return float(match.group(1)) * float(match.group(2))


# ---- jobs ------------------------------------------------------------------------------------------------------

def plan(cells, netlists, corner):
    # Each latch and flip-flop has a leakage job of its own, because any circuit added to a deck moves the other
    # cells' operating points in the last digits. The constraint searches come first, because they take longest.
    work = [constraints.Job(cell, kind, netlists[cell.name])
            for cell in cells if cell.storage for kind in constraints.kinds(cell)]
    groups = [[cell for cell in cells if not cell.storage]] + [[cell] for cell in cells if cell.storage]
    for group in groups:
        if group:
            work.append(Leakage(tuple(group), {cell.name: netlists[cell.name] for cell in group}))
    for cell in cells:
        if cell.role != "logic":
            continue
        slews, loads = grid.indices(cell.drive)
        points = [Point(slew * 1e-9, load * 1e-12, row, column)
                  for row, slew in enumerate(slews) for column, load in enumerate(loads)]
        chunks = [tuple(points[first:first + MAX_POINTS]) for first in range(0, len(points), MAX_POINTS)]
        for arc in cell.arcs():
            if arc.kind != "combinational":
                work += [Opening(cell, arc, chunk, netlists[cell.name]) for chunk in chunks]
                continue
            for state in arc.states:
                for chunk in chunks:
                    work.append(Timing(cell, arc, state, chunk, netlists[cell.name]))
    return work


def folder_name(job):
    if isinstance(job, constraints.Job):
        return f"constraints-{job.name}"
    if isinstance(job, Leakage):
        return f"leakage-{job.cells[0].name}" if job.cells[0].storage else "leakage"
    return job.name


def execute(item):
    corner, job, folder = item
    if isinstance(job, constraints.Job):
        return constraints.run_job(job, corner, folder)
    if isinstance(job, Leakage):
        return jobs.run_leakage(job, corner, folder)
    if isinstance(job, Opening):
        return jobs.run_opening(job, corner, folder)
    return jobs.run_timing(job, corner, folder)


def timed(item):
    began = time.monotonic()
    result = execute(item)
    return result, time.monotonic() - began


def run_all(work, workers, times=None):
    """Results of every job in order; `times`, where given, gets each job's time in seconds."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(timed, work))
    if times is not None:
        times.extend(seconds for _, seconds in done)
    return [result for result, _ in done]


# ---- tables ----------------------------------------------------------------------------------------------------

def state_number(cell, state):
    for number, candidate in enumerate(cell.states()):
        if candidate == state:
            return number
    raise CharacterizeError(f"{cell.name}: no state {state}")


def arc_tables(job, results, leakage, corner):
    """Tables of one job by side state, in Liberty units (ns, pF, pJ), and the input capacitances (pF) that its
    edges give, by pin and input edge.

    A combinational job fills the six tables of its own state. An opening job fills, in each state, the tables of
    the output edge that the state makes.
    """
    cell = job.cell
    slews, loads = grid.indices(cell.drive)
    values = {}
    charges = {pin: {True: [], False: []} for pin in cell.inputs}

    def entry(state, name):
        tables = values.setdefault(state, {})
        return tables.setdefault(name, [[None] * len(loads) for _ in slews])

    for point, measured in zip(job.points, results):
        edges, moves = measured if isinstance(job, Opening) else (measured, [])
        for edge in edges:
            state = job.state if edge.state is None else edge.state
            after = dict(state)
            after[job.arc.input] = 1 if edge.input_rising else 0
            risen = job.arc.input if edge.input_rising else None
            leak = leakage[cell.name][state_number(cell, cell.settled(after, edge=risen))]
            energy = edge.energy - leak * edge.length
            if edge.output_rising:
                energy -= point.load * corner.vdd ** 2
            suffix = "rise" if edge.output_rising else "fall"
            entry(state, f"cell_{suffix}")[point.row][point.column] = edge.delay * 1e9
            entry(state, f"{suffix}_transition")[point.row][point.column] = edge.slew * 1e9
            entry(state, f"{suffix}_power")[point.row][point.column] = energy * 1e12
            if (point.row, point.column) == CAPACITANCE_POINT:
                charges[job.arc.input][edge.input_rising].append(abs(edge.charge) / corner.vdd * 1e12)
        if (point.row, point.column) == CAPACITANCE_POINT:
            for pin, rising, charge in moves:
                charges[pin][rising].append(abs(charge) / corner.vdd * 1e12)
    return values, charges


def merge(parts, index_1, index_2, label):
    """Join chunks of one table; every entry must be filled exactly once."""
    merged = [[None] * len(index_2) for _ in index_1]
    for part in parts:
        for row, line in enumerate(part):
            for column, value in enumerate(line):
                if value is None:
                    continue
                if merged[row][column] is not None:
                    raise CharacterizeError(f"{label}: entry {row},{column} measured twice")
                merged[row][column] = value
    for row, line in enumerate(merged):
        for column, value in enumerate(line):
            if value is None:
                raise CharacterizeError(f"{label}: entry {row},{column} not measured")
    return grid.Table(tuple(index_1), tuple(index_2), tuple(tuple(line) for line in merged))


def cell_view(cell, timing, leakage, corner, cell_area):
    """Liberty view of one cell from its timing jobs' results and its leakage."""
    view = liberty.CellView(cell.name, cell_area, cell.supplies, cell.role)
    states = list(cell.states())
    view.leakage = [(cell.when(state), power * 1e9) for state, power in zip(states, leakage[cell.name])]
    if cell.role != "logic":
        return view

    slews, loads = grid.indices(cell.drive)
    capacitance = {pin: {True: [], False: []} for pin in cell.inputs}
    clocks = {}
    if cell.latch:
        latch = cell.latch
        view.latch = (latch.state, latch.inverse, latch.data_in, latch.enable)
    if cell.flop:
        flop = cell.flop
        view.flop = (flop.state, flop.inverse, flop.next_state, flop.clocked_on)
    if cell.storage:
        clocks = {pin: "true" if pin == cell.storage.clock else "false" for pin in cell.inputs}
    for pin in cell.inputs:
        view.pins.append(liberty.PinView(pin, "input", max_transition=slews[-1], clock=clocks.get(pin, "")))
    for output in cell.outputs:
        pin_view = liberty.PinView(output, "output", function=cell.function(output).liberty(),
                                   max_capacitance=loads[-1])
        for arc in [arc for arc in cell.arcs() if arc.output == output]:
            per_state = {}
            for job, results in timing:
                if job.cell.name != cell.name or job.arc != arc:
                    continue
                values, charges = arc_tables(job, results, leakage, corner)
                for state, parts in values.items():
                    per_state.setdefault(state, []).append(parts)
                for pin, edges in charges.items():
                    for rising, found in edges.items():
                        capacitance[pin][rising] += found
            if set(per_state) != set(arc.states):
                raise CharacterizeError(f"{cell.name} {arc.input} to {output}: side states "
                                        f"{sorted(per_state)} measured, {sorted(arc.states)} needed")
            tables = {}
            for name in TABLES:
                label = f"{cell.name} {arc.input} to {output} {name}"
                measured = [merge([part[name] for part in parts if name in part], slews, loads, label)
                            for parts in per_state.values() if any(name in part for part in parts)]
                if not measured:
                    raise CharacterizeError(f"{label}: no side state makes this edge")
                tables[name] = grid.worst(measured)
            pin_view.arcs.append(liberty.ArcView(arc.input, arc.sense, **tables, kind=arc.kind))
        view.pins.append(pin_view)

    for pin_view in view.pins:
        if pin_view.direction != "input":
            continue
        rises, falls = capacitance[pin_view.name][True], capacitance[pin_view.name][False]
        if not rises or not falls:
            raise CharacterizeError(f"{cell.name} {pin_view.name}: no capacitance point measured")
        pin_view.rise_capacitance, pin_view.fall_capacitance = max(rises), max(falls)
        pin_view.capacitance = (pin_view.rise_capacitance + pin_view.fall_capacitance) / 2
    return view


# ---- constraints -----------------------------------------------------------------------------------------------

def constraint_table(points, clock, data):
    """A table in ns from searched points by (row, column), rows by the clock slews `clock` and columns by the
    data slews `data`; points in one column only make a pulse width's curve over the clock slews."""
    rows = len(clock)
    columns = 1 + max(column for _, column in points)
    if columns != 1 and columns != len(data):
        raise CharacterizeError(f"constraint points in {columns} columns, the data index has {len(data)}")
    expected = {(row, column) for row in range(rows) for column in range(columns)}
    if set(points) != expected:
        raise CharacterizeError(f"constraint points {sorted(points)} do not fill a {rows} x {columns} table")
    values = tuple(tuple(points[(row, column)].entry * 1e-3 for column in range(columns)) for row in range(rows))
    if columns == 1:
        return grid.Curve(tuple(clock), tuple(line[0] for line in values))
    return grid.Table(tuple(clock), tuple(data), values)


def widest(first, second):
    """Entry by entry, the greater of two pulse widths on one index."""
    if first.index_1 != second.index_1:
        raise CharacterizeError("pulse widths on different indices")
    return grid.Curve(first.index_1, tuple(max(a, b) for a, b in zip(first.values, second.values)))


def constraint_views(cell, view, found, clock_slews=constraints.CLOCK_SLEWS, data_slews=constraints.DATA_SLEWS):
    """Attach setup and hold to the data pin and the pulse widths to the clock pin of a sequential cell's view.

    `found` holds, by kind and then by the value that the cell captures, the searched points of each table.
    """
    storage = cell.storage
    wanted = constraints.kinds(cell)
    if set(found) != set(wanted):
        raise CharacterizeError(f"{cell.name}: constraints {sorted(found)} searched, {sorted(wanted)} needed")
    for kind in wanted:
        if set(found[kind]) != {0, 1}:
            raise CharacterizeError(f"{cell.name} {kind}: values {sorted(found[kind])} searched, 0 and 1 needed")
    tables = {kind: {value: constraint_table(points, clock_slews, data_slews) for value, points in found[kind].items()}
              for kind in wanted}

    edge = constraints.closing_edge(cell)
    pins = {pin.name: pin for pin in view.pins}
    data, clock = pins[storage.data], pins[storage.clock]
    for pin, index in ((clock, clock_slews), (data, data_slews)):
        if index[-1] < pin.max_transition:
            raise CharacterizeError(f"{cell.name} {pin.name}: the constraint tables end at {index[-1]:g} ns, below "
                                    f"the pin's max_transition of {pin.max_transition:g} ns")
    for kind in ("setup", "hold"):
        rising = constraints.RISING[kind]
        data.constraints.append(liberty.ConstraintView(storage.clock, f"{kind}_{edge}", tables[kind][rising],
                                                       tables[kind][1 - rising]))
    low = widest(tables["width_low"][0], tables["width_low"][1]) if "width_low" in tables else None
    clock.constraints.append(liberty.ConstraintView(storage.clock, "min_pulse_width",
                                                    widest(tables["width_high"][0], tables["width_high"][1]), low))
    return view


# ---- library ---------------------------------------------------------------------------------------------------

def library_name(corner):
    return f"{LIBRARY}__{corner.library}"


def characterize(names, corners_wanted, extracted, lef, out, work_root, workers, library=None):
    cells = library or logic.load()
    missing = [name for name in names if name not in cells]
    if missing:
        raise CharacterizeError(f"cells {missing} are not in library.toml")
    chosen = [cells[name] for name in names]
    unlisted = [cell.name for cell in chosen if not cell.liberty]
    if unlisted:
        raise CharacterizeError(f"cells {unlisted} have no Liberty view (liberty = false in library.toml)")
    netlists = {cell.name: Path(extracted) / f"{cell.name}.spice" for cell in chosen}
    for cell in chosen:
        if not netlists[cell.name].is_file():
            raise CharacterizeError(f"no extracted netlist {netlists[cell.name]} (run signoff extract first)")
    areas = {cell.name: area(Path(lef) / f"{cell.name}.lef") for cell in chosen}

    work = []
    for corner in corners_wanted:
        for job in plan(chosen, netlists, corner):
            work.append((corner, job, Path(work_root) / corner.name / folder_name(job)))
    seconds = []
    results = run_all(work, workers, seconds)

    written, lines = [], []
    Path(out).mkdir(parents=True, exist_ok=True)
    for corner in corners_wanted:
        mine = [(item[1], result, length) for item, result, length in zip(work, results, seconds)
                if item[0] == corner]
        leakage, searched, transients = {}, {}, 0
        for job, result, _ in mine:
            if isinstance(job, Leakage):
                leakage.update(result)
            if isinstance(job, constraints.Job):
                searched.setdefault(job.cell.name, {})[job.kind] = result[0]
                transients += result[1]
        timing = [(job, result) for job, result, _ in mine if isinstance(job, (Timing, Opening))]
        views = []
        for cell in chosen:
            view = cell_view(cell, timing, leakage, corner, areas[cell.name])
            if cell.storage:
                constraint_views(cell, view, searched.get(cell.name, {}))
            views.append(view)
        slews, loads = grid.indices(1)
        note = f"{library_name(corner)}.lib: generated by python -m woks.characterize from extracted netlists"
        text = liberty.write(library_name(corner), corner, views, slews, loads, note,
                             (constraints.CLOCK_SLEWS, constraints.DATA_SLEWS))
        path = Path(out) / f"{library_name(corner)}.lib"
        path.write_text(text)
        written.append(path)
        lines.append(f"{corner.name}: {len(mine)} ngspice processes, {transients} constraint transients, "
                     f"{sum(length for _, _, length in mine):.0f} s of ngspice in all")
    return written, len(work), lines


def workers_available():
    try:
        return max(len(os.sched_getaffinity(0)), 1)
    except AttributeError:
        return max(os.cpu_count() or 1, 1)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m woks.characterize")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--corner", action="append", help="corner name; default every corner of the limits")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--jobs", type=int, default=workers_available())
    args = parser.parse_args(argv)

    began = time.monotonic()
    try:
        known = corners(args.limits)
        wanted = [corner for corner in known if not args.corner or corner.name in args.corner]
        unknown = set(args.corner or ()) - {corner.name for corner in known}
        if unknown:
            raise CharacterizeError(f"unknown corners {sorted(unknown)}")
        written, count, lines = characterize(args.cells, wanted, args.extracted, args.lef, args.out, args.work,
                                             max(args.jobs, 1))
    except (CharacterizeError, logic.LogicError, grid.GridError, liberty.LibertyError) as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    for line in lines:
        print(line)
    print(f"{count} ngspice runs on {max(args.jobs, 1)} workers in {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
