# ---------------------------------------------------------------------------------------------------------------
# jobs.py                               ngspice decks and their measurements
# ---------------------------------------------------------------------------------------------------------------

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..netlist import NetlistError, subcircuits
from .. import tools
from . import measure
from .measure import MeasureError

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK      = os.environ.get("PDK", "sky130A")
MODELS   = f"{PDK_ROOT}/{PDK}/libs.tech/combined/sky130.lib.spice"
TIMEOUT  = 1800           # s, a guard against a hung ngspice only

MAX_STEP = 10e-12          # s
START    = 0.1e-9          # s, first input edge
R_DRIVE  = 15e3            # ohm at drive 1, a pessimistic pull of the weakest arc at ss
C_SELF   = 10e-15          # F at drive 1, the cell's own output capacitance
SETTLE   = 8               # time constants allowed for an output to reach its rail
MIN_HOLD = 1e-9            # s
TAIL     = 20e-12          # s simulated past the last window, which wrdata's rounding of time would cut

# Latch openings. Data moves with a sharp edge HOLD after the latch has closed and SETUP before it opens again,
# both far beyond the latch's own hold and setup times. A flip-flop's data moves at the table's slew HOLD before
# its clock falls, and the clock rises SETUP after its fall has ended, so the data is steady for at least 4 ns
# before each measured clock edge.
SHARP    = 0.01e-9         # s, 20 % to 80 %
HOLD     = 1e-9            # s
SETUP    = 3e-9            # s

# Leakage of a latch or flip-flop. Its stored value is set by a transient (an operating point could settle on
# either value), and each state is held for LEAK_HOLD before its supply current is read. Gear integration is used
# because the trapezoidal rule rings in the supply currents long after an edge.
LEAK_STEP = 1e-9           # s for each vector that writes the stored value
LEAK_HOLD = 4e-9           # s

DONE     = "CHAR_DONE"
POINT_DONE = re.compile(r"^POINT_DONE (\d+)\s*$")
LEAKAGE  = re.compile(r"^LEAKAGE (\S+) (\d+) (\S+)\s*$")
POWER    = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


class CharacterizeError(Exception):
    pass


# ---- corners and netlists --------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float

    @property
    def library(self):
        """Liberty name in the kit's form, for example tt_025C_3v30."""
        temp = int(round(self.temp))
        degrees = f"n{abs(temp):02d}" if temp < 0 else f"{temp:03d}"
        millivolts = int(round(self.vdd * 100))
        return f"{self.process}_{degrees}C_{millivolts // 100}v{millivolts % 100:02d}"


def ports(netlist_path, cell):
    """Port order of `cell` in an extracted netlist."""
    try:
        found = subcircuits(Path(netlist_path).read_text())
    except (OSError, NetlistError) as error:
        raise CharacterizeError(f"cannot read the ports of {netlist_path}: {error}") from error
    if cell not in found:
        raise CharacterizeError(f"{netlist_path} has no subcircuit {cell}")
    return list(found[cell])


def header(corner, netlists):
    lines = [f'.lib "{MODELS}" {corner.process}', f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f'.include "{Path(path).resolve()}"' for path in netlists]
    return lines


# ---- timing points ---------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    slew: float                # s, 20 % to 80 % of the input ramp
    load: float                # F
    row:  int
    column: int


@dataclass(frozen=True)
class Timing:
    """One arc in one side state, over a set of grid points, each simulated with a rising and a falling input."""
    cell:    object             # woks.logic.Cell
    arc:     object             # woks.logic.Arc
    state:   tuple              # side inputs, pairs of (pin, value)
    points:  tuple
    netlist: Path

    @property
    def name(self):
        side = "".join(f"{pin}{value}" for pin, value in self.state) or "none"
        return f"{self.cell.name}-{self.arc.input}-{self.arc.output}-{side}-{self.points[0].row}{self.points[0].column}"

    @property
    def inverting(self):
        return self.arc.senses[self.arc.states.index(self.state)] == "negative_unate"


def window(point, drive):
    """Time from an input edge to the next: the ramp, then SETTLE time constants of the heaviest pull."""
    ramp = measure.ramp_time(point.slew)
    return ramp + max(MIN_HOLD, SETTLE * R_DRIVE / drive * (point.load + C_SELF * drive))


def edges(point, drive, vdd):
    """Input waveform (rising, then falling) and the two measurement windows."""
    ramp = measure.ramp_time(point.slew)
    hold = window(point, drive)
    first = START
    second = first + hold
    end = second + hold
    waveform = [0.0, 0.0, first, 0.0, first + ramp, vdd, second, vdd, second + ramp, 0.0, end + TAIL, 0.0]
    return waveform, ((first, second), (second, end)), end + TAIL


def source_name(pin):
    return f"vin_{pin.lower()}"


def dut_nets(cell, pins):
    nets = []
    for pin in pins:
        if pin not in POWER and pin not in cell.inputs and pin not in cell.outputs:
            raise CharacterizeError(f"{cell.name}: port {pin} is neither a supply nor a pin of library.toml")
        nets.append(pin.lower())
    return nets


def timing_deck(job, corner):
    pins = ports(job.netlist, job.cell.name)
    side = dict(job.state)
    lines = [f"* {job.cell.name} {job.arc.input} to {job.arc.output} at {corner.name}"]
    lines += header(corner, [job.netlist])
    lines += ["vpwr vpwr 0 {vdd}", "vpb vpb 0 {vdd}", "vgnd vgnd 0 0", "vnb vnb 0 0"]
    for pin in job.cell.inputs:
        if pin == job.arc.input:
            lines.append(f"{source_name(pin)} {pin.lower()} 0 pwl(0 0 1 0)")
        else:
            lines.append(f"{source_name(pin)} {pin.lower()} 0 {corner.vdd if side[pin] else 0:g}")
    for pin in job.cell.outputs:
        lines.append(f"cload_{pin.lower()} {pin.lower()} 0 1f")
    lines.append(f"xdut {' '.join(dut_nets(job.cell, pins))} {job.cell.name}")

    source = source_name(job.arc.input)
    load = f"cload_{job.arc.output.lower()}"
    vectors = " ".join(timing_vectors(job))
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for number, point in enumerate(job.points):
        waveform, _, end = edges(point, job.cell.drive, corner.vdd)
        values = " ".join(f"{value:.12g}" for value in waveform)
        lines += [f"alter @{source}[pwl] = [ {values} ]",
                  f"alter {load} = {point.load:.6g}",
                  f"tran {MAX_STEP:.3g} {end:.12g} 0 {MAX_STEP:.3g}",
                  f"wrdata point{number:03d}.txt {vectors}",
                  f"echo POINT_DONE {number}"]
    lines += [f"echo {DONE}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class Edge:
    input_rising:  bool
    output_rising: bool
    delay:   float             # s
    slew:    float             # s, output
    energy:  float             # J from VPWR and VPB over the window, leakage included
    charge:  float             # C delivered into the input
    length:  float             # s, the window
    state:   tuple = None      # side inputs of an opening, where one transient passes through several


@dataclass(frozen=True)
class ArcWaves:
    time:   object
    source: object             # the arc's input
    output: object
    supply: object             # VPWR and VPB together
    drive:  object             # current of the input source

    @classmethod
    def of(cls, waves, job):
        return cls(waves.time, waves[f"v({job.arc.input.lower()})"], waves[f"v({job.arc.output.lower()})"],
                   waves["i(vpwr)"] + waves["i(vpb)"], waves[f"i({source_name(job.arc.input)})"])

    def edge(self, vdd, input_rising, output_rising, start, stop, state=None):
        return Edge(input_rising, output_rising,
                    measure.delay(self.time, self.source, self.output, vdd, input_rising, output_rising, start,
                                  stop),
                    measure.slew(self.time, self.output, vdd, output_rising, start, stop),
                    -vdd * measure.integral(self.time, self.supply, start, stop),
                    -measure.integral(self.time, self.drive, start, stop),
                    stop - start, state)


def measure_point(waves, job, point, vdd):
    _, windows, _ = edges(point, job.cell.drive, vdd)
    arc = ArcWaves.of(waves, job)

    results = []
    for input_rising, (start, stop) in zip((True, False), windows):
        output_rising = input_rising != job.inverting
        measure.settled(arc.time, arc.output, vdd, output_rising, stop)
        results.append(arc.edge(vdd, input_rising, output_rising, start, stop))
    return results


def timing_vectors(job):
    return [f"v({job.arc.input.lower()})", f"v({job.arc.output.lower()})", "i(vpwr)", "i(vpb)",
            f"i({source_name(job.arc.input)})"]


def run_timing(job, corner, folder):
    return run_points(job, corner, folder, timing_deck(job, corner), timing_vectors(job), measure_point)


def run_points(job, corner, folder, deck, vectors, measurer):
    """Run a deck of one transient per point and measure each point's wrdata file."""
    folder = Path(folder)
    run_deck(deck, folder, len(job.points))
    results = []
    for number, point in enumerate(job.points):
        path = folder / f"point{number:03d}.txt"
        waves = measure.read_wrdata(path)
        if set(waves.vectors) != set(vectors):
            raise CharacterizeError(f"{path}: vectors {sorted(waves.vectors)}, expected {sorted(vectors)}")
        try:
            results.append(measurer(waves, job, point, corner.vdd))
        except MeasureError as error:
            raise CharacterizeError(f"{job.name} point {number} (slew {point.slew:g} s, load {point.load:g} F): "
                                    f"{error}") from error
    return results


# ---- latch openings and clock edges ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Opening:
    """The opening edge of a latch, or the rising clock edge of a flip-flop, in every state of its arc, one
    transient per grid point passing through all."""
    cell:    object             # woks.logic.Cell
    arc:     object             # woks.logic.Arc of the enable or clock
    points:  tuple
    netlist: Path

    @property
    def name(self):
        side = "".join(f"{pin}{value}" for state in self.arc.states for pin, value in state)
        return f"{self.cell.name}-{self.arc.input}-{self.arc.output}-{side}-{self.points[0].row}{self.points[0].column}"

    def rising(self, state):
        return self.arc.senses[self.arc.states.index(state)] == "positive_unate"


@dataclass
class Schedule:
    waveforms: dict             # input pin: PWL values, time and level in turn
    closings:  list             # (start, stop) of each falling edge of the enable or clock
    openings:  list             # (side state, start, stop) of each measured opening or clock edge
    end:       float
    moves:     list = field(default_factory=list)   # (pin, rising, start, stop) of each data move whose charge counts


def schedule(job, point, vdd):
    if job.cell.flop:
        return flop_schedule(job, point, vdd)
    return latch_schedule(job, point, vdd)


def latch_schedule(job, point, vdd):
    """Inputs of one transient: close, move the data, open with the table's slew, and so on for every state.

    The transient starts open, with data_in at the level that stores the opposite of the first state's value, so
    every opening finds the other value stored.
    """
    latch, enable = job.cell.latch, job.arc.input
    ramp, sharp = measure.ramp_time(point.slew), measure.ramp_time(SHARP)
    first = dict(job.arc.states[0])
    levels = {pin: first.get(pin, 0) for pin in job.cell.inputs}
    levels[enable], levels[latch.data_in] = 1, 1 - first[latch.data_in]
    stored = levels[latch.data_in]
    points = {pin: [0.0, levels[pin] * vdd] for pin in job.cell.inputs}

    def move(pin, level, at, length):
        points[pin] += [at, levels[pin] * vdd, at + length, level * vdd]
        levels[pin] = level

    closings, openings, moment = [], [], START
    for state in job.arc.states:
        side = dict(state)
        if stored != 1 - side[latch.data_in]:
            raise CharacterizeError(f"{job.name}: the state {state} does not find the other value stored")
        if levels[enable]:
            move(enable, 0, moment, ramp)
            closings.append((moment, moment + ramp + HOLD))
            moment += ramp + HOLD
        for pin, level in side.items():
            if levels[pin] != level:
                move(pin, level, moment, sharp)
        moment += SETUP
        move(enable, 1, moment, ramp)
        stop = moment + window(point, job.cell.drive)
        openings.append((state, moment, stop))
        stored, moment = side[latch.data_in], stop

    end = moment + TAIL
    for pin in points:
        points[pin] += [end, levels[pin] * vdd]
    return Schedule(points, closings, openings, end)


def flop_schedule(job, point, vdd):
    """Inputs of one transient: move the data, lower the clock and raise it again, and so on for every state, with
    every edge at the table's slew.

    The transient starts with the clock low and the data that stores the opposite of the first state's value, and
    a first rising edge of the clock stores it, so every measured edge finds the other value stored.
    """
    flop, clock = job.cell.flop, job.arc.input
    ramp, length = measure.ramp_time(point.slew), window(point, job.cell.drive)
    first = dict(job.arc.states[0])
    levels = {pin: first.get(pin, 0) for pin in job.cell.inputs}
    levels[clock], levels[flop.next_state] = 0, 1 - first[flop.next_state]
    points = {pin: [0.0, levels[pin] * vdd] for pin in job.cell.inputs}

    def move(pin, level, at):
        points[pin] += [at, levels[pin] * vdd, at + ramp, level * vdd]
        levels[pin] = level

    move(clock, 1, START)
    stored, moment = levels[flop.next_state], START + length
    closings, openings, moves = [], [], []
    for state in job.arc.states:
        side = dict(state)
        if stored != 1 - side[flop.next_state]:
            raise CharacterizeError(f"{job.name}: the state {state} does not find the other value stored")
        for pin, level in side.items():
            if levels[pin] != level:
                moves.append((pin, bool(level), moment, moment + ramp + HOLD))
                move(pin, level, moment)
        moment += ramp + HOLD
        move(clock, 0, moment)
        closings.append((moment, moment + ramp + SETUP))
        moment += ramp + SETUP
        move(clock, 1, moment)
        stop = moment + length
        openings.append((state, moment, stop))
        stored, moment = side[flop.next_state], stop

    end = moment + TAIL
    for pin in points:
        points[pin] += [end, levels[pin] * vdd]
    return Schedule(points, closings, openings, end, moves)


def opening_deck(job, corner):
    pins = ports(job.netlist, job.cell.name)
    lines = [f"* {job.cell.name} {job.arc.input} to {job.arc.output} opening at {corner.name}"]
    lines += header(corner, [job.netlist])
    lines += ["vpwr vpwr 0 {vdd}", "vpb vpb 0 {vdd}", "vgnd vgnd 0 0", "vnb vnb 0 0"]
    lines += [f"{source_name(pin)} {pin.lower()} 0 pwl(0 0 1 0)" for pin in job.cell.inputs]
    lines += [f"cload_{pin.lower()} {pin.lower()} 0 1f" for pin in job.cell.outputs]
    lines.append(f"xdut {' '.join(dut_nets(job.cell, pins))} {job.cell.name}")

    load = f"cload_{job.arc.output.lower()}"
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for number, point in enumerate(job.points):
        plan = schedule(job, point, corner.vdd)
        for pin in job.cell.inputs:
            values = " ".join(f"{value:.12g}" for value in plan.waveforms[pin])
            lines.append(f"alter @{source_name(pin)}[pwl] = [ {values} ]")
        lines += [f"alter {load} = {point.load:.6g}",
                  f"tran {MAX_STEP:.3g} {plan.end:.12g} 0 {MAX_STEP:.3g}",
                  f"wrdata point{number:03d}.txt {' '.join(opening_vectors(job))}",
                  f"echo POINT_DONE {number}"]
    lines += [f"echo {DONE}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def opening_vectors(job):
    pins = [*job.cell.inputs, job.arc.output]
    sources = [job.arc.input]
    if job.cell.flop:
        sources += [pin for pin in job.cell.inputs if pin != job.arc.input]
    return [f"v({pin.lower()})" for pin in pins] + ["i(vpwr)", "i(vpb)"] + [f"i({source_name(pin)})"
                                                                            for pin in sources]


def measure_opening(waves, job, point, vdd):
    """Edges of the measured openings, and the charges (pin, rising, C) into the enable or clock at each of its
    falls and into a flip-flop's data at each of its moves."""
    plan = schedule(job, point, vdd)
    arc = ArcWaves.of(waves, job)

    edges = []
    for state, start, stop in plan.openings:
        rising = job.rising(state)
        try:
            measure.settled(arc.time, arc.output, vdd, not rising, start)
        except MeasureError as error:
            raise MeasureError(f"before the opening with {state}: {error}") from None
        measure.settled(arc.time, arc.output, vdd, rising, stop)
        edges.append(arc.edge(vdd, True, rising, start, stop, state))
    charges = [(job.arc.input, False, -measure.integral(arc.time, arc.drive, start, stop))
               for start, stop in plan.closings]
    for pin, rising, start, stop in plan.moves:
        current = waves[f"i({source_name(pin)})"]
        charges.append((pin, rising, -measure.integral(arc.time, current, start, stop)))
    return edges, charges


def run_opening(job, corner, folder):
    return run_points(job, corner, folder, opening_deck(job, corner), opening_vectors(job), measure_opening)


# ---- leakage ---------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Leakage:
    cells:    tuple             # woks.logic.Cell
    netlists: dict              # cell name: extracted netlist


def leakage_deck(job, corner):
    lines = [f"* leakage at {corner.name}"]
    lines += header(corner, [job.netlists[cell.name] for cell in job.cells])
    control, sequential = [".control", "option gmin=1e-15"], []
    for cell in job.cells:
        prefix = cell.name.lower()
        plan = leakage_plan(cell, corner.vdd) if cell.storage else None
        nets = []
        for pin in ports(job.netlists[cell.name], cell.name):
            if pin in ("VPWR", "VPB"):
                lines.append(f"v{prefix}_{pin.lower()} {prefix}_{pin.lower()} 0 {{vdd}}")
            elif pin in ("VGND", "VNB"):
                lines.append(f"v{prefix}_{pin.lower()} {prefix}_{pin.lower()} 0 0")
            elif pin in cell.inputs and plan:
                values = " ".join(f"{value:.12g}" for value in plan[0][pin])
                lines.append(f"v{prefix}_{pin.lower()} {prefix}_{pin.lower()} 0 pwl({values})")
            elif pin in cell.inputs:
                lines.append(f"v{prefix}_{pin.lower()} {prefix}_{pin.lower()} 0 0")
            elif pin not in cell.outputs:
                raise CharacterizeError(f"{cell.name}: port {pin} is neither a supply nor a pin of library.toml")
            nets.append(f"{prefix}_{pin.lower()}")
        lines.append(f"x{prefix} {' '.join(nets)} {cell.name}")

        supplies = [f"i(v{prefix}_{pin.lower()})" for pin in ports(job.netlists[cell.name], cell.name)
                    if pin in ("VPWR", "VPB")]
        if not supplies:
            raise CharacterizeError(f"{cell.name} has no VPWR or VPB port")
        if plan:
            sequential.append((cell, supplies, plan[1]))
            continue
        for number, state in enumerate(cell.states()):
            for pin, value in state.items():
                control.append(f"alter v{prefix}_{pin.lower()} = {corner.vdd if value else 0:g}")
            control += ["op", f"let power = -({' + '.join(supplies)}) * {corner.vdd:g}",
                        f"echo LEAKAGE {cell.name} {number} $&power"]

    # latches and flip-flops, after every operating point
    if sequential:
        end = max(reads[-1] for _, _, reads in sequential) + LEAK_STEP
        control += ["option method=gear", f"tran {MAX_STEP:.3g} {end:.12g}"]
        for cell, supplies, reads in sequential:
            prefix = cell.name.lower()
            control.append(f"let power_{prefix} = -({' + '.join(supplies)}) * {corner.vdd:g}")
            for number, moment in enumerate(reads):
                control += [f"meas tran leak_{prefix}_{number} find power_{prefix} at={moment:.12g}",
                            f"echo LEAKAGE {cell.name} {number} $&leak_{prefix}_{number}"]
    lines += control + [f"echo {DONE}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_plan(cell, vdd):
    if cell.flop:
        return flop_leakage_plan(cell, vdd)
    return latch_leakage_plan(cell, vdd)


def latch_leakage_plan(cell, vdd):
    """PWL values of each input, and the time at which each state of cell.states() is read.

    Each state is written with the latch open, the latch is closed if the state has it closed, and the data is then
    set to the state's own.
    """
    latch = cell.latch

    def steps(state, inputs):
        written = {**inputs, latch.enable: 1, latch.data_in: state[latch.state]}
        closed = {**written, latch.enable: inputs[latch.enable]}
        return [(written, LEAK_STEP), (closed, LEAK_STEP), (inputs, LEAK_STEP)]
    return vector_plan(cell, steps, vdd)


def flop_leakage_plan(cell, vdd):
    """PWL values of each input, and the time at which each state of cell.states() is read.

    Each state's value is set on the data with the clock low, stored by a rising edge of the clock SETUP later, and
    the clock and then the data are set to the state's own.
    """
    flop = cell.flop

    def steps(state, inputs):
        low = {**inputs, flop.clocked_on: 0, flop.next_state: state[flop.state]}
        stored = {**low, flop.clocked_on: 1}
        clocked = {**low, flop.clocked_on: inputs[flop.clocked_on]}
        return [(low, SETUP), (stored, LEAK_STEP), (clocked, LEAK_STEP), (inputs, LEAK_STEP)]
    return vector_plan(cell, steps, vdd)


def vector_plan(cell, steps, vdd):
    """Input vectors of `steps(state, inputs)`, each held for its own time, with sharp edges between them, and
    LEAK_HOLD more before each state is read. A vector equal to the one before it is left out."""
    ramp = measure.ramp_time(SHARP)
    points, levels, reads, moment = {}, None, [], 0.0
    for state in cell.states():
        inputs = {pin: state[pin] for pin in cell.inputs}
        for vector, length in steps(state, inputs):
            if vector == levels:
                continue
            if levels is None:
                points = {pin: [0.0, vector[pin] * vdd] for pin in cell.inputs}
            for pin in cell.inputs:
                if levels is not None and vector[pin] != levels[pin]:
                    points[pin] += [moment, levels[pin] * vdd, moment + ramp, vector[pin] * vdd]
            levels = vector
            moment += length
        moment += LEAK_HOLD
        reads.append(moment)
        moment += LEAK_STEP / 10
    for pin in cell.inputs:
        points[pin] += [reads[-1] + LEAK_STEP, levels[pin] * vdd]
    return points, reads


def run_leakage(job, corner, folder):
    """Leakage power (W) of every cell in every input state, by state number."""
    return read_leakage(run_deck(leakage_deck(job, corner), folder, 0), job, folder)


def read_leakage(text, job, folder):
    found = {}
    for line in text.splitlines():
        match = LEAKAGE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(3))
        except ValueError:
            raise CharacterizeError(f"leakage line {line.strip()!r} holds no number") from None
        if not math.isfinite(value):
            raise CharacterizeError(f"leakage line {line.strip()!r} holds no finite number")
        found[(match.group(1), int(match.group(2)))] = value
    result = {}
    for cell in job.cells:
        count = len(list(cell.states()))
        values = []
        for number in range(count):
            if (cell.name, number) not in found:
                raise CharacterizeError(f"no leakage for {cell.name} state {number} in {folder}")
            values.append(found[(cell.name, number)])
        result[cell.name] = values
    return result


# ---- ngspice ---------------------------------------------------------------------------------------------------

def run_deck(text, folder, points):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("point*.txt"):
        stale.unlink()
    output = tools.run_ngspice(text, folder, "deck", TIMEOUT, CharacterizeError, PDK_ROOT)
    return check_output(output, points, folder / "deck.log")


def check_output(output, points, log="ngspice output"):
    lines = [line.strip() for line in output.splitlines()]
    for line in lines:
        if line.lower().startswith("error") or "fatal" in line.lower():
            raise CharacterizeError(f"{log}: {line}")
    if DONE not in lines:
        raise CharacterizeError(f"{log} has no {DONE} line, the run did not finish")
    done = {int(match.group(1)) for match in map(POINT_DONE.match, lines) if match}
    missing = sorted(set(range(points)) - done)
    if missing:
        raise CharacterizeError(f"{log}: points {missing} did not finish")
    return output
