# ---------------------------------------------------------------------------------------------------------------
# sweep.py                              constraints against a sweep of the data edge
# ---------------------------------------------------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import logic, tools
from . import constraints, liberty
from .constraints import ConstraintError, Check
from .jobs import PDK_ROOT, CharacterizeError, Corner
from .liberty import LibertyError

# One setup and one hold entry of each cell, at 0.2 ns on the clock and the data, each swept across the closing
# edge in STEP from SPAN below the Liberty value to SPAN above it
POINT     = (constraints.position(constraints.CLOCK_SLEWS), constraints.position(constraints.DATA_SLEWS))
STEP      = 5              # ps
SPAN      = 50             # ps
AGREEMENT = 10             # ps
SWEPT     = (("setup", 1), ("hold", 1))    # (kind, captured value): D rising, then D falling


class SweepError(CharacterizeError):
    pass


@dataclass
class Sweep:
    check:     Check
    table:     float           # ps, from Liberty
    values:    list            # ps, swept
    outcomes:  list = None     # pass or fail at each swept value

    @property
    def boundary(self):
        return boundary(self.values, self.outcomes)

    @property
    def difference(self):
        return self.boundary - self.table

    @property
    def agrees(self):
        return abs(self.difference) <= AGREEMENT


def boundary(values, outcomes):
    """The least swept value from which every longer one passes; the sweep must fail at its short end and pass at
    its long end."""
    if len(values) != len(outcomes) or len(values) < 2:
        raise SweepError(f"{len(outcomes)} outcomes for {len(values)} swept values")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise SweepError("swept values do not increase")
    if outcomes[0]:
        raise SweepError(f"the sweep passes at its short end {values[0]} ps, so it brackets nothing")
    if not outcomes[-1]:
        raise SweepError(f"the sweep fails at its long end {values[-1]} ps, so it brackets nothing")
    last = max(index for index, passed in enumerate(outcomes) if not passed)
    return values[last + 1]


def table_value(library, cell, kind, value, point=POINT):
    """The Liberty entry, in ps, of the constraint that `kind` and the captured `value` name."""
    try:
        timing, name = constraints.liberty_group(library, cell, kind, value)
        table = timing.table(name)
    except LibertyError as error:
        raise SweepError(f"{cell.name}: {error}") from error
    if table.index_1 != constraints.CLOCK_SLEWS or table.index_2 != constraints.DATA_SLEWS:
        raise SweepError(f"{cell.name} {kind} {name}: indices {table.index_1} and {table.index_2}, the search "
                         f"used {constraints.CLOCK_SLEWS} and {constraints.DATA_SLEWS}")
    row, column = point
    return round(table.values[row][column] * 1e3)


def sweeps_of(library, cell):
    row, column = POINT
    found = []
    for kind, value in SWEPT:
        check = Check(cell, kind, value, constraints.CLOCK_SLEWS[row] * 1e-9, constraints.DATA_SLEWS[column] * 1e-9)
        middle = table_value(library, cell, kind, value)
        start = (middle - SPAN) // STEP * STEP
        found.append(Sweep(check, middle, list(range(start, middle + SPAN + STEP, STEP))))
    return found


# ---- deck ------------------------------------------------------------------------------------------------------

def runs(sweeps):
    """(sweep, constraint in ps, file) of every transient, the passing end of each sweep first."""
    found = []
    for number, sweep in enumerate(sweeps):
        for value in [sweep.check.passing, *sweep.values]:
            found.append((sweep, value, f"sweep{number}_{value}.txt".replace("-", "m")))
    return found


def plans(sweeps, vdd):
    """(check, plan, file) of every transient of the sweeps, in the order of `runs`."""
    return [(sweep.check, constraints.stimulus(sweep.check, value * 1e-12, vdd), name)
            for sweep, value, name in runs(sweeps)]


def deck(cell, netlist, corner, sweeps):
    """One batch deck that runs every transient of the sweeps in turn."""
    return constraints.batch(constraints.deck(cell, netlist, corner), plans(sweeps, corner.vdd))


def simulate(cell, netlist, corner, sweeps, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("sweep*.txt"):
        stale.unlink()
    output = tools.run_ngspice(deck(cell, netlist, corner, sweeps), folder, "sweep", constraints.TIMEOUT,
                               SweepError, PDK_ROOT)
    try:
        constraints.batch_log(output, plans(sweeps, corner.vdd))
    except ConstraintError as error:
        raise SweepError(f"{folder / 'sweep.log'}: {error}") from error
    judge(sweeps, folder, corner.vdd)
    return sweeps


def judge(sweeps, folder, vdd):
    """Read every transient of the sweeps by the pass rule of the search."""
    references = {}
    for sweep, value, name in runs(sweeps):
        plan = constraints.stimulus(sweep.check, value * 1e-12, vdd)
        if value == sweep.check.passing:
            verdict = constraints.read(Path(folder) / name, sweep.check, plan, vdd, None)
            if not verdict.passed:
                raise SweepError(f"{sweep.check.label()}: the passing end fails ({', '.join(verdict.wrong)})")
            references[id(sweep)] = verdict.delay
            sweep.outcomes = []
            continue
        verdict = constraints.read(Path(folder) / name, sweep.check, plan, vdd, references[id(sweep)])
        sweep.outcomes.append(verdict.passed)


# ---- report ----------------------------------------------------------------------------------------------------

def report_lines(sweeps):
    lines = []
    for sweep in sweeps:
        verdict = "pass" if sweep.agrees else "FAIL"
        pattern = "".join("P" if passed else "F" for passed in sweep.outcomes)
        lines.append(f"{verdict}  {sweep.check.label()}: Liberty {sweep.table} ps, sweep {sweep.boundary} ps "
                     f"({sweep.difference:+d} ps, allowed {AGREEMENT}) over {sweep.values[0]} to "
                     f"{sweep.values[-1]} ps, {pattern}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m woks.characterize.sweep")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", required=True, help="the tt Liberty file")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--work", default="build/sweep")
    args = parser.parse_args(argv)

    corner = Corner("tt", "tt", 3.3, 25)
    try:
        library = liberty.read(Path(args.lib).read_text())
        voltage = float(library.value("nom_voltage"))
        if abs(voltage - corner.vdd) > 1e-6:
            raise SweepError(f"{args.lib} is at {voltage:g} V, the sweep at {corner.vdd:g} V")
        cells = logic.load()
        chosen = []
        for name in args.cells:
            if name not in cells or not cells[name].storage:
                raise SweepError(f"{name} is not a latch or flip-flop of library.toml")
            netlist = Path(args.extracted) / f"{name}.spice"
            if not netlist.is_file():
                raise SweepError(f"no extracted netlist {netlist}")
            chosen.append((cells[name], netlist, sweeps_of(library, cells[name])))
        with ThreadPoolExecutor(max_workers=len(chosen)) as pool:
            done = list(pool.map(lambda item: simulate(item[0], item[1], corner, item[2],
                                                       Path(args.work) / item[0].name), chosen))
        lines = report_lines([sweep for sweeps in done for sweep in sweeps])
    except (OSError, ValueError, CharacterizeError, LibertyError, logic.LogicError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    failed = sum(1 for line in lines if line.startswith("FAIL"))
    print(f"{len(lines) - failed} of {len(lines)} constraints agree with their sweep within {AGREEMENT} ps")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
