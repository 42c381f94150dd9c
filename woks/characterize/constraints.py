# ---------------------------------------------------------------------------------------------------------------
# constraints.py                        setup, hold and pulse width of sequential cells
# ---------------------------------------------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import measure
from .bisect import BisectError, bisect
from .jobs import MAX_STEP, PDK_ROOT, CharacterizeError, dut_nets, header, ports, source_name
from .measure import MeasureError
from .session import Session, SessionError, problems

# Table indices in ns: the clock's slew by rows and the data's by columns, each up to the 3 ns max_transition of
# the pins. The clock's index follows the flip-flop's setup down into its dip near 0.7 ns and up again past it,
# where the clock inverters inside switch ever earlier before the clock's 50 % point, and it is densest below
# 0.4 ns, where the latch's hold bends most.
CLOCK_SLEWS = (0.01, 0.1, 0.2, 0.4, 0.7, 1.2, 3.0)
DATA_SLEWS  = (0.01, 0.2, 0.6, 1.2, 3.0)

# Bend allowance. A timer reads a table along straight lines between entries, which lie below a constraint that
# bends down between them. The constraint is also searched halfway along every interval of the clock's index at
# BENT ns of data slew, and of the data's index at BENT ns of clock slew, and the entries at both ends of each
# interval, in every row or column, are raised by the most that the line falls short there. A check whose pass
# rule has no delay to push out (a latch's hold) fails at the very time the cell flips, so its halfway points are
# searched in every row and column, each raising only its own.
BENT        = 0.2

# Pass rule. Q and every storage node must sit within HELD of the new value's rail JUDGE after the last input ramp
# has ended, and the delay into Q may exceed its value at the passing end of the bracket by at most PUSHOUT. Where no
# edge under test moves Q (a latch's hold), Q must instead stay within HELD of its rail from the start of the closing
# ramp on.
JUDGE      = 2e-9          # s
HELD       = 0.1           # share of VDD
PUSHOUT    = 0.10

# Search, in whole picoseconds so that every point lies on one grid and the result is the same from any start
RESOLUTION = 1             # ps
LONG       = 2000          # ps between the ramps at the passing end of a setup, hold or pulse width bracket
WIDTH      = 8             # ps either side of a neighbour's result
LIMIT      = 40            # simulations of one point, both ends included

# Stimulus in s. A flip-flop first stores the old value with sharp edges, and a latch, open at the start, has it
# written by the operating point. Only the edges under test have the table's slews.
SHARP      = 0.01e-9       # s, 20 % to 80 %
START      = 0.1e-9
STORE      = 0.8e-9        # s for a sharp write of the flip-flop's slave to settle
GAP        = 0.1e-9
# The transient stops TAIL past the judging moment. Settling times are whole maximum steps, so the stop lies half a
# step off the whole steps counted from the last ramp's corner, where ngspice's last step can shrink to nothing.
TAIL       = 25e-12
LOAD       = 10e-15        # F on each output, the load of the Verilog delays
TIMEOUT    = 600           # s, a guard against a hung ngspice only

KINDS      = ("setup", "hold", "width_high", "width_low")

# Marks of a batch deck's log
MARK       = "CONSTRAINT_RUN"
DONE       = "CONSTRAINT_DONE"

# The captured value whose table is Liberty's rise constraint: a setup's data rises into a 1, and a hold's data
# rises away from a 0
RISING     = {"setup": 1, "hold": 0}


class ConstraintError(CharacterizeError):
    pass


def closing_edge(cell):
    """The edge of the clock pin that closes the cell, as Liberty names it in setup_ and hold_."""
    return "rising" if cell.flop else "falling"


def side(kind, value):
    """rise or fall: the Liberty constraint of a setup or hold table in which the cell captures `value`."""
    return "rise" if value == RISING[kind] else "fall"


def liberty_group(library, cell, kind, value):
    """The timing group of a parsed Liberty library that holds `kind` of `cell` for the captured `value`, and the
    name of its table: a setup or hold of the data pin, or a pulse width of the clock pin (rise for high)."""
    storage = cell.storage
    view = library.one("cell", cell.name)
    if kind in ("setup", "hold"):
        timing = view.one("pin", storage.data).timing(storage.clock, f"{kind}_{closing_edge(cell)}")
        return timing, f"{side(kind, value)}_constraint"
    timing = view.one("pin", storage.clock).timing(storage.clock, "min_pulse_width")
    return timing, "rise_constraint" if kind == "width_high" else "fall_constraint"


def position(index, slew=BENT):
    """Where `slew` (ns) stands in `index`."""
    places = [number for number, entry in enumerate(index) if abs(entry - slew) < 1e-9]
    if len(places) != 1:
        raise ConstraintError(f"index {index} has no entry at {slew:g} ns")
    return places[0]


# ---- what is measured ------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Check:
    """One constraint of one cell at one pair of slews, for one captured value."""
    cell:       object          # woks.logic.Cell, a latch or a flip-flop
    kind:       str             # one of KINDS
    value:      int             # the value the cell must end up holding
    clock_slew: float           # s
    data_slew:  float           # s; pulse widths keep their data edges sharp

    @property
    def old(self):
        return 1 - self.value

    @property
    def passing(self):
        """The long end of the bracket, in ps."""
        clock, data = measure.ramp_time(self.clock_slew), measure.ramp_time(self.data_slew)
        if self.kind in ("setup", "hold"):
            return LONG + round((clock + data) / 2 * 1e12)
        return LONG + round(clock * 1e12)

    @property
    def failing(self):
        """The short end of the bracket, in ps: data moving on the far side of the closing edge by the passing
        end, or a pulse whose middle only reaches VDD / 2."""
        if self.kind in ("setup", "hold"):
            return -self.passing
        return 0

    @property
    def delayed(self):
        """Whether the output moves after the data or clock edge under test. A latch's hold has no such edge,
        because its output took the new value long before it closed, so its output is watched for a glitch."""
        return not (self.kind == "hold" and self.cell.latch)

    def label(self):
        return (f"{self.cell.name} {self.kind} value {self.value} clock slew {self.clock_slew * 1e9:g} ns "
                f"data slew {self.data_slew * 1e9:g} ns")


@dataclass
class Stimulus:
    waveforms: dict             # input pin: PWL values, time and level in turn
    closing:   float            # s, 50 % point of the edge that closes the capturing storage
    judge:     float            # s
    end:       float            # s
    trigger:   tuple = None     # (pin, rising, 50 % point, ramp) of the edge that the delay is taken from
    watch:     float = None     # s, from which the output must stay at its rail, where no trigger moves it


class Waves:
    """Piecewise-linear input waveforms built edge by edge."""

    def __init__(self, levels, vdd):
        self.vdd = vdd
        self.points = {pin: [0.0, level * vdd] for pin, level in levels.items()}
        self.levels = dict(levels)
        self.last = 0.0             # s, where the last ramp of any pin ends

    def ramp(self, pin, level, middle, length):
        """Move `pin` to `level` with a straight ramp of `length` centred on `middle`."""
        start = middle - length / 2
        if start < self.points[pin][-2]:
            raise ConstraintError(f"{pin} ramp at {start:.4g} s starts before its last point")
        self.points[pin] += [start, self.levels[pin] * self.vdd, start + length, level * self.vdd]
        self.levels[pin] = level
        self.last = max(self.last, start + length)

    def pulse(self, pin, middle, width, length):
        """A pulse of `pin` to the other rail and back, with ramps of `length`, whose first 50 % point lies at
        `middle` and whose second lies `width` later. A pulse narrower than its ramp turns back before it reaches
        the other rail, and one of no width only touches VDD / 2."""
        rest = self.levels[pin]
        away = 1 - rest
        start = middle - length / 2
        if start < self.points[pin][-2]:
            raise ConstraintError(f"{pin} pulse at {start:.4g} s starts before its last point")
        if width < 0:
            raise ConstraintError(f"pulse width {width:g} s is negative")
        if width >= length:
            self.points[pin] += [start, rest * self.vdd, start + length, away * self.vdd,
                                 start + width, away * self.vdd, start + width + length, rest * self.vdd]
        else:
            peak = (width + length) / 2
            level = rest + (away - rest) * peak / length
            self.points[pin] += [start, rest * self.vdd, start + peak, level * self.vdd,
                                 start + 2 * peak, rest * self.vdd]
        self.last = max(self.last, self.points[pin][-2])

    def finish(self, end):
        """The PWL values of every pin, held one sharp ramp past `end`, which lies after every ramp."""
        if end <= self.last:
            raise ConstraintError(f"the transient ends at {end:.4g} s, before the last ramp ends at {self.last:.4g} s")
        for pin, points in self.points.items():
            points += [end + measure.ramp_time(SHARP), self.levels[pin] * self.vdd]
        return self.points


def stimulus(check, constraint, vdd, settle=JUDGE):
    """Inputs of one transient for `check` with the constraint `constraint` (s), judged `settle` after the last
    ramp of any input ends."""
    storage = check.cell.storage
    clock, data = storage.clock, storage.data
    clock_ramp, data_ramp = measure.ramp_time(check.clock_slew), measure.ramp_time(check.data_slew)
    sharp = measure.ramp_time(SHARP)
    flop = bool(check.cell.flop)
    others = [pin for pin in check.cell.inputs if pin not in (clock, data)]
    if others:
        raise ConstraintError(f"{check.cell.name}: inputs {others} are neither its clock nor its data")

    stored = START + STORE if flop else START
    trigger = None
    if check.kind == "setup":
        # the old value is stored, the data moves to the new one and the capturing edge follows
        waves = Waves({clock: 0 if flop else 1, data: check.old}, vdd)
        if flop:
            waves.ramp(clock, 1, START, sharp)
            waves.ramp(clock, 0, stored, sharp)
            stored += sharp
        closing = stored + GAP + max(clock_ramp / 2, constraint + data_ramp / 2)
        waves.ramp(data, check.value, closing - constraint, data_ramp)
        waves.ramp(clock, 1 if flop else 0, closing, clock_ramp)
        trigger = ((clock, True, closing, clock_ramp) if flop else
                   (data, check.value == 1, closing - constraint, data_ramp))
    elif check.kind == "hold":
        # the new value is presented long before the capturing edge and taken away `constraint` after it
        waves = Waves({clock: 0 if flop else 1, data: check.old if flop else check.value}, vdd)
        if flop:
            waves.ramp(clock, 1, START, sharp)
            waves.ramp(clock, 0, stored, sharp)
            moved = stored + sharp + GAP
            waves.ramp(data, check.value, moved, sharp)
            stored = moved + sharp / 2 + LONG * 1e-12 + clock_ramp / 2
            closing = max(stored, moved + sharp / 2 - constraint + data_ramp / 2 + GAP)
            trigger = (clock, True, closing, clock_ramp)
        else:
            closing = stored + GAP + max(clock_ramp / 2, -constraint + data_ramp / 2)
        waves.ramp(clock, 1 if flop else 0, closing, clock_ramp)
        waves.ramp(data, check.old, closing + constraint, data_ramp)
    elif check.kind == "width_high":
        # closed on the old value, the new value presented, and one high pulse of the clock
        waves = Waves({clock: 0 if flop else 1, data: check.old}, vdd)
        if flop:
            waves.ramp(clock, 1, START, sharp)
        waves.ramp(clock, 0, stored, sharp)
        moved = stored + sharp + GAP
        waves.ramp(data, check.value, moved, sharp)
        rise = moved + sharp / 2 + (LONG * 1e-12 if flop else GAP) + clock_ramp / 2
        waves.pulse(clock, rise, constraint, clock_ramp)
        closing = rise + constraint
        trigger = (clock, True, rise, clock_ramp)
    elif check.kind == "width_low" and flop:
        # the slave holds the old value with the clock high, the new value is presented, and one low pulse
        waves = Waves({clock: 0, data: check.old}, vdd)
        waves.ramp(clock, 1, START, sharp)
        waves.ramp(data, check.value, stored, sharp)
        fall = stored + sharp / 2 + GAP + clock_ramp / 2
        waves.pulse(clock, fall, constraint, clock_ramp)
        closing = fall + constraint
        trigger = (clock, True, closing, clock_ramp)
    else:
        raise ConstraintError(f"{check.cell.name} has no {check.kind} constraint")

    moment = waves.last + settle
    watch = None if trigger else closing - clock_ramp / 2
    return Stimulus(waves.finish(moment + TAIL), closing, moment, moment + TAIL, trigger, watch)


# ---- pass rule -------------------------------------------------------------------------------------------------

@dataclass
class Verdict:
    passed: bool
    delay:  float = None        # s, into the output from the trigger, where the check has one
    wrong:  list = field(default_factory=list)      # what failed, for the log


def levels(cell, value):
    """The level that each storage node and each output holds when `value` is stored."""
    storage = cell.storage
    state = {storage.state: value, storage.inverse: 1 - value}
    if not cell.nodes:
        raise ConstraintError(f"{cell.name} names no storage nodes in library.toml")
    found = {}
    for node, name in cell.nodes.items():
        if name not in state:
            raise ConstraintError(f"{cell.name}: storage node {node} holds {name!r}, neither {storage.state} nor "
                                  f"{storage.inverse}")
        found[node] = state[name]
    for output in cell.outputs:
        found[output] = cell.level(output, {storage.state: value})
    return found


def probe(cell, net):
    return f"v({net.lower()})" if net in cell.outputs or net in cell.inputs else f"v(xdut.{net.lower()})"


def held(waves, check, plan, vdd):
    """The nets among Q and the storage nodes that are not within HELD of the new value's rail at the judging
    moment, each with its voltage."""
    wrong = []
    for net, level in levels(check.cell, check.value).items():
        voltage = float(numpy.interp(plan.judge, waves.time, waves[probe(check.cell, net)]))
        if abs(voltage - level * vdd) > HELD * vdd:
            wrong.append(f"{net} at {voltage:.3f} V")
    return wrong


def judge(waves, check, plan, vdd, reference):
    """Apply the pass rule to one transient. `reference` is the delay at the passing end, and None only in the
    run that finds it, where no push-out is judged."""
    cell = check.cell
    wrong = held(waves, check, plan, vdd)
    verdict = Verdict(not wrong, wrong=wrong)
    if plan.trigger is None:
        return steady(waves, check, plan, vdd, verdict)

    pin, rising, middle, length = plan.trigger
    output = next(iter(cell.outputs))
    target = levels(cell, check.value)[output]
    try:
        start = measure.crossing(waves.time, waves[probe(cell, pin)], vdd / 2, rising, middle - length / 2,
                                 plan.judge)
        end = measure.crossing(waves.time, waves[probe(cell, output)], vdd / 2, bool(target), start, plan.judge)
    except MeasureError:
        verdict.passed = False
        verdict.wrong.append(f"{output} does not reach VDD/2 after {pin}")
        return verdict
    verdict.delay = end - start
    if reference is not None and verdict.delay > reference * (1 + PUSHOUT):
        verdict.passed = False
        verdict.wrong.append(f"{output} {verdict.delay * 1e12:.1f} ps after {pin}, "
                             f"{(verdict.delay / reference - 1) * 100:.1f} % over {reference * 1e12:.1f} ps")
    return verdict


def steady(waves, check, plan, vdd, verdict):
    """The output of a check that no edge moves must stay within HELD of its rail from `plan.watch` to the
    judging moment."""
    output = next(iter(check.cell.outputs))
    rail = levels(check.cell, check.value)[output] * vdd
    inside = (waves.time >= plan.watch) & (waves.time <= plan.judge)
    if not inside.any():
        raise MeasureError(f"no time point between {plan.watch:.4g} s and {plan.judge:.4g} s")
    voltages = numpy.asarray(waves[probe(check.cell, output)])[inside]
    worst = float(voltages[numpy.argmax(numpy.abs(voltages - rail))])
    if abs(worst - rail) > HELD * vdd:
        verdict.passed = False
        verdict.wrong.append(f"{output} strays to {worst:.3f} V")
    return verdict


# ---- simulation ------------------------------------------------------------------------------------------------

def circuit(cell, netlist):
    """Supplies, a PWL source on every input and a load on every output of the cell under test, in the port order
    of `netlist`; the sources' values are set before each transient."""
    pins = ports(netlist, cell.name)
    lines = ["vpwr vpwr 0 {vdd}", "vpb vpb 0 {vdd}", "vgnd vgnd 0 0", "vnb vnb 0 0"]
    lines += [f"{source_name(pin)} {pin.lower()} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    lines += [f"cload_{pin.lower()} {pin.lower()} 0 {LOAD:g}" for pin in cell.outputs]
    return lines + [f"xdut {' '.join(dut_nets(cell, pins))} {cell.name}"]


def deck(cell, netlist, corner):
    """The characteriser's deck of the cell under test, with no analysis."""
    lines = [f"* {cell.name} constraints at {corner.name}"] + header(corner, [netlist]) + circuit(cell, netlist)
    return "\n".join(lines + [".end", ""])


def batch(text, runs):
    """A deck that runs every (check, plan, wrdata file) of `runs` in turn in batch mode, each followed by an
    echoed mark, from `text`, a deck with no analysis."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for number, (check, plan, name) in enumerate(runs):
        lines += commands(check, plan, name) + [f"echo {MARK} {number}"]
    lines += [f"echo {DONE}", "quit", ".endc", ".end", ""]
    return text[:text.rindex(".end")] + "\n".join(lines)


def batch_log(text, runs):
    """Check the log of a batch deck: it must end with its closing line, and each transient's part, up to its
    own mark, must be free of errors."""
    lines = [line.strip() for line in text.splitlines()]
    if DONE not in lines:
        raise ConstraintError(f"the batch log has no {DONE} line, the run did not finish")
    parts, current = [], []
    for line in lines[:lines.index(DONE)]:
        if line.startswith(f"{MARK} "):
            parts.append(current)
            current = []
            continue
        current.append(line)
    if len(parts) != len(runs):
        raise ConstraintError(f"the batch log holds {len(parts)} transients of {len(runs)}")
    for part, (check, plan, _) in zip(parts, runs):
        wrong = problems(part, plan.judge)
        if wrong:
            raise ConstraintError(f"{check.label()}: ngspice: {wrong[0]}")


def vectors(cell):
    return [probe(cell, net) for net in (*cell.inputs, *cell.outputs, *cell.nodes)]


def commands(check, plan, path):
    """ngspice commands of one transient. Times keep every digit of a double: rounded to twelve, a ramp's corner
    can land a few zeptoseconds off a time that the steps from another corner reach, and ngspice stops there with
    too small a timestep."""
    lines = []
    for pin in check.cell.inputs:
        values = " ".join(f"{value:.17g}" for value in plan.waveforms[pin])
        lines.append(f"alter @{source_name(pin)}[pwl] = [ {values} ]")
    lines += [f"tran {MAX_STEP:.3g} {plan.end:.17g} 0 {MAX_STEP:.3g}",
              f"wrdata {path} {' '.join(vectors(check.cell))}",
              "destroy all"]
    return lines


def load(path, check, plan):
    """The waveforms of one wrdata file, which must hold every vector of the cell up to the judging moment."""
    try:
        waves = measure.read_wrdata(path)
        missing = sorted(set(vectors(check.cell)) - set(waves.vectors))
        if missing:
            raise MeasureError(f"{path} has no {', '.join(missing)}")
        if waves.time[-1] < plan.judge:
            raise MeasureError(f"{path} ends at {waves.time[-1]:.4g} s, before {plan.judge:.4g} s")
        return waves
    except MeasureError as error:
        raise ConstraintError(f"{check.label()}: {error}") from error


def read(path, check, plan, vdd, reference):
    """Judge one wrdata file by the pass rule."""
    waves = load(path, check, plan)
    try:
        return judge(waves, check, plan, vdd, reference)
    except MeasureError as error:
        raise ConstraintError(f"{check.label()}: {error}") from error


class Simulator:
    """Transients of one cell in one ngspice session, each judged by the pass rule as soon as it ends."""

    def __init__(self, cell, netlist, corner, folder):
        self.cell, self.corner = cell, corner
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        for stale in self.folder.glob("run*.txt"):
            stale.unlink()
        try:
            self.session = Session(deck(cell, netlist, corner), self.folder, "constraints", TIMEOUT, PDK_ROOT)
            self.session.run(["set wr_singlescale", "set wr_vecnames"])
        except SessionError as error:
            raise ConstraintError(f"{cell.name} at {corner.name}: {error}") from error
        self.runs = 0

    def __call__(self, check, constraint, reference):
        plan = stimulus(check, constraint * 1e-12, self.corner.vdd)
        self.runs += 1
        path = self.folder / f"run{self.runs:05d}.txt"
        try:
            self.session.run(commands(check, plan, path.name), after=plan.judge)
        except SessionError as error:
            raise ConstraintError(f"{check.label()} at {constraint} ps: {error}") from error
        verdict = read(path, check, plan, self.corner.vdd, reference)
        path.unlink()
        return verdict

    def close(self):
        self.session.close()


# ---- search ----------------------------------------------------------------------------------------------------

@dataclass
class Point:
    """One searched entry: the least passing constraint in ps and what it took."""
    check:     Check
    value:     int              # ps
    failing:   int              # ps, the failing end of the last bracket
    reference: float            # s, delay at the passing end, None where the check has none
    runs:      int
    allowance: int = 0          # ps added for the bends of the constraint on either side

    @property
    def entry(self):
        """The table's entry in ps."""
        return self.value + self.allowance


def snake(rows, columns):
    """Grid positions row by row, each row in the other direction to the last, so that every position after the
    first has its neighbour just before it."""
    order = []
    for row in range(rows):
        line = [(row, column) for column in range(columns)]
        order += line if row % 2 == 0 else line[::-1]
    return order


def search(simulate, check, guess=None):
    """The least passing constraint of one check. `simulate(check, ps, reference)` gives a Verdict."""
    found = {}

    def test(constraint):
        if constraint not in found:
            found[constraint] = simulate(check, int(constraint), reference)
        return found[constraint].passed

    long = simulate(check, check.passing, None)
    if not long.passed:
        raise ConstraintError(f"{check.label()}: the passing end {check.passing} ps fails "
                              f"({', '.join(long.wrong)})")
    reference = long.delay
    if check.delayed and reference is None:
        raise ConstraintError(f"{check.label()}: no delay into the output at the passing end")
    found[check.passing] = long

    try:
        result = bisect(test, check.passing, check.failing, RESOLUTION, LIMIT, guess=guess,
                        width=WIDTH if guess is not None else None, on_grid=True)
    except BisectError as error:
        raise ConstraintError(f"{check.label()}: {error}") from error
    return Point(check, int(result.value), int(result.failing), reference, len(found))


def start(found, indices, previous, position):
    """Where the search of `position` starts: its neighbour's result at `previous`, moved by the change that the
    same step made one row or column over, or else by the last step along the same line, scaled to the slews.
    `found` holds the results so far by position, in ps, and `indices` the slews of the rows and the columns."""
    base = found[previous]
    step = (position[0] - previous[0], position[1] - previous[1])
    across = (1, 0) if step[0] == 0 else (0, 1)
    for sign in (-1, 1):
        before = (previous[0] + sign * across[0], previous[1] + sign * across[1])
        after = (position[0] + sign * across[0], position[1] + sign * across[1])
        if before in found and after in found:
            return base + found[after] - found[before]
    behind = (previous[0] - step[0], previous[1] - step[1])
    if behind in found:
        axis = 0 if step[0] else 1
        slews = indices[axis]
        near, far = slews[previous[axis]] - slews[behind[axis]], slews[position[axis]] - slews[previous[axis]]
        return base + round((base - found[behind]) * far / near)
    return base


def table(simulate, cell, kind, value, rows=CLOCK_SLEWS, columns=DATA_SLEWS, guess=None, bends=True):
    """Every entry of one constraint table by (row, column), rows by clock slew and columns by data slew; a pulse
    width has one column, whose data edges are sharp. `guess` starts the first entry, else it starts from both
    ends of its bracket. With `bends`, each entry carries the bend allowance of its row and column."""
    if kind not in ("setup", "hold"):
        columns = (SHARP * 1e9,)
    points, previous = {}, None
    for position in snake(len(rows), len(columns)):
        row, column = position
        if previous is not None:
            guess = start({key: point.value for key, point in points.items()}, (rows, columns), previous, position)
        check = Check(cell, kind, value, rows[row] * 1e-9, columns[column] * 1e-9)
        points[position] = search(simulate, check, guess)
        previous = position
    if bends:
        allow(points, allowances(simulate, cell, kind, value, points, rows, columns))
    return points


def bent(index):
    """Where the bends are measured along `index`: at BENT, or at its only entry."""
    return 0 if len(index) == 1 else position(index)


def shortfall(simulate, check, line):
    """How far, in whole ps, the least passing constraint of `check` lies above `line`, the mean of the entries on
    either side, or 0 where it lies on or below it."""
    point = search(simulate, check, math.floor(line))
    return max(0, math.ceil(point.value - line))


def allowances(simulate, cell, kind, value, points, rows, columns):
    """The shortfalls halfway along the intervals of the clock's index, by (interval, column), and of the data's
    index, by (row, interval), in ps. A check with a delay is measured in the BENT column and row only, and
    every column and row takes those figures."""
    every = not Check(cell, kind, value, rows[0] * 1e-9, columns[0] * 1e-9).delayed
    measured_columns = range(len(columns)) if every else [bent(columns)]
    measured_rows = range(len(rows)) if every else [bent(rows)]
    clock, across = {}, {}
    for column in measured_columns:
        for number, (low, high) in enumerate(zip(rows, rows[1:])):
            line = (points[(number, column)].value + points[(number + 1, column)].value) / 2
            check = Check(cell, kind, value, (low + high) / 2 * 1e-9, columns[column] * 1e-9)
            clock[(number, column)] = shortfall(simulate, check, line)
    if len(columns) > 1:
        for row in measured_rows:
            for number, (low, high) in enumerate(zip(columns, columns[1:])):
                line = (points[(row, number)].value + points[(row, number + 1)].value) / 2
                check = Check(cell, kind, value, rows[row] * 1e-9, (low + high) / 2 * 1e-9)
                across[(row, number)] = shortfall(simulate, check, line)
    if not every:
        clock = {(number, column): clock[(number, bent(columns))] for number in range(len(rows) - 1)
                 for column in range(len(columns))}
        across = {(row, number): across[(bent(rows), number)] for row in range(len(rows))
                  for number in range(len(columns) - 1)}
    return clock, across


def allow(points, found):
    """Raise every entry by the greatest shortfall of the clock intervals beside it in its column plus that of the
    data intervals beside it in its row."""
    clock, across = found
    for (row, column), point in points.items():
        up = max([clock[(number, column)] for number in (row - 1, row) if (number, column) in clock], default=0)
        side = max([across[(row, number)] for number in (column - 1, column) if (row, number) in across], default=0)
        point.allowance = up + side


# ---- jobs ------------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    """Every table of one constraint of one cell, both values, in one ngspice session."""
    cell:    object
    kind:    str
    netlist: Path

    @property
    def name(self):
        return f"{self.cell.name}-{self.kind}"


def kinds(cell):
    if cell.flop:
        return KINDS
    if cell.latch:
        return KINDS[:3]
    return ()


def run_job(job, corner, folder):
    """Tables by captured value, and the number of transients run."""
    simulator = Simulator(job.cell, job.netlist, corner, folder)
    try:
        first = table(simulator, job.cell, job.kind, 1)
        # the other edge's table starts from the first entry of this one, its neighbour at the same slews
        second = table(simulator, job.cell, job.kind, 0, guess=first[(0, 0)].value)
        return {1: first, 0: second}, simulator.runs
    finally:
        simulator.close()
