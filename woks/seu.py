# ---------------------------------------------------------------------------------------------------------------
# seu.py                                single-node upset bench
# ---------------------------------------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import logic
from . import tools
from .netlist import NetlistError, joined_lines

PDK_ROOT   = os.environ.get("PDK_ROOT", "/opt/pdk")
TIMEOUT    = 600            # s, a guard against a hung ngspice only

# Strike current, I(t) = Q / (tf - tr) (exp(-t/tf) - exp(-t/tr))
RISE       = 10e-12
FALL       = 100e-12

# Stimulus in s. The latch is written while open, closes, its data moves to the other value, and then it is struck.
RAMP       = 100e-12
CLOSE      = 1e-9
MOVE       = 2e-9
STRIKE     = 4e-9
JUDGE      = STRIKE + 5e-9
STOP       = JUDGE + 0.1e-9
BEFORE     = 10e-12         # levels are read this long before the strike

# Flip-flop phases. The CLK-low copies store their value in the slave while CLK is high from STORE to CLOSE, so the
# master follows D when it moves. The CLK-high copies fill the master before CLK rises at CLOSE and keep CLK high, so
# the master holds and the slave follows it.
PHASES     = ("low", "high")
STORE      = 0.1e-9
CLOCKS     = {"low": "clk_low", "high": "clk_high"}

# Time step. A source of constant zero puts breakpoints through the strike, so the steps are short only there;
# elsewhere the step is left to ngspice up to LONGEST.
GRID       = ((2.5e-12, 50e-12), (10e-12, 300e-12))    # (step, until after the strike)
LONGEST    = 50e-12

HALFWAY    = 0.5
SETTLED    = 0.1            # share of VDD a held node may lie from its rail

# Critical charge search, in C
LOWER      = 2e-15
UPPER      = 500e-15
TOLERANCE  = 0.01           # upper over lower end, less one
ROUNDS     = 20             # bisection rounds, after the bracket's own

MULTIPLES  = (2.0, 3.0)     # every inner net at the first, storage nodes at all
NODE_STRIKES = 2 * len(MULTIPLES)   # strikes on one storage node, both stored values
FLOP_NODE_STRIKES = 2 * len(PHASES) # the same on the flip-flop, at the first multiple only
MARGIN     = 100.0          # top of the margin study, in Qcrit

# Flip-flop strikes in one deck. The time of a deck grows faster than its copies, so the 72 strikes run in decks
# of six (42 s in all at tt, against 136 s in one deck).
FLOP_DECK  = 6

# Second calculations
FREQUENCY  = 1e9            # Hz, node capacitance from the susceptance
WINDOW     = (0.75, 1.4)
CHARGE_ERROR = 0.01

SUPPLY     = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
LABEL      = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
CLOSING    = "SEU_DONE"


class UpsetError(Exception):
    pass


# ---- extracted netlist -----------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name:   str
    drain:  str
    gate:   str
    source: str
    bulk:   str
    model:  str
    width:  float               # um, of one device
    length: float
    count:  int = 1             # devices in parallel (m)

    @property
    def kind(self):
        return "p" if "pfet" in self.model else "n"


@dataclass
class Subcircuit:
    name:    str
    ports:   tuple
    nets:    set = field(default_factory=set)
    devices: list = field(default_factory=list)

    def inner(self):
        return sorted(self.nets - {port.lower() for port in self.ports})


def parse_netlist(text):
    """Every .subckt of an extracted netlist, with its nets in lower case and its transistors."""
    try:
        lines = joined_lines(text)
    except NetlistError as error:
        raise UpsetError(str(error)) from error
    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise UpsetError(f"cannot read {line!r}")
            current = Subcircuit(words[1], tuple(word for word in words[2:] if "=" not in word))
            if current.name in found:
                raise UpsetError(f"subcircuit {current.name} is defined twice")
            found[current.name] = current
        elif keyword == ".ends":
            if current is None:
                raise UpsetError(".ends outside a subcircuit")
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            continue
        else:
            element(current, line, words)
    if current is not None:
        raise UpsetError(f"subcircuit {current.name} has no .ends")
    return found


def element(subcircuit, line, words):
    letter = words[0][0].lower()
    positional = [word for word in words[1:] if "=" not in word]
    if letter in "cr":
        if len(positional) != 3:
            raise UpsetError(f"{subcircuit.name}: cannot read {line!r}")
        subcircuit.nets.update(word.lower() for word in positional[:2])
        return
    if letter != "x" or len(positional) < 2:
        raise UpsetError(f"{subcircuit.name}: cannot read {line!r}")
    nodes, model = [word.lower() for word in positional[:-1]], positional[-1]
    subcircuit.nets.update(nodes)
    if "fet" not in model:
        return
    if len(nodes) != 4:
        raise UpsetError(f"{subcircuit.name}: transistor {words[0]} has {len(nodes)} terminals")
    sizes = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    try:
        width, length, count = float(sizes["w"]), float(sizes["l"]), int(sizes.get("m", "1"))
    except (KeyError, ValueError) as error:
        raise UpsetError(f"{subcircuit.name}: transistor {words[0]} has no readable w, l and m") from error
    subcircuit.devices.append(Device(words[0], *nodes, model, width, length, count))


# ---- cells under study -----------------------------------------------------------------------------------------

@dataclass
class Target:
    """A cell of the study: its extracted subcircuit, its function and the storage nodes found in it."""
    subcircuit: Subcircuit
    cell:       logic.Cell
    storage:    tuple           # storage nodes found, lower case
    missing:    tuple = ()      # storage labels absent from the netlist

    @property
    def name(self):
        return self.subcircuit.name

    @property
    def output(self):
        return next(iter(self.cell.outputs))

    @property
    def flop(self):
        return self.cell.flop is not None

    def output_level(self, value):
        stored = self.cell.storage
        return self.cell.level(self.output, {stored.clock: 0, stored.data: 1 - value, stored.state: value})

    def struck(self):
        """Every inner net, each storage node first."""
        inner = self.subcircuit.inner()
        return [*self.storage, *(net for net in inner if net not in self.storage)]


def target(subcircuits, cells, name, storage, merged_allowed, kind="latch"):
    if name not in subcircuits:
        raise UpsetError(f"{name} is not in the netlist")
    if name not in cells or not (cells[name].latch if kind == "latch" else cells[name].flop):
        raise UpsetError(f"{name} has no {kind} function in the library's cell list")
    subcircuit, cell = subcircuits[name], cells[name]
    for port in subcircuit.ports:
        if port not in SUPPLY and port not in cell.inputs and port not in cell.outputs:
            raise UpsetError(f"{name} port {port} is neither a pin nor a supply")
    for pin in (*cell.inputs, *cell.outputs):
        if pin not in subcircuit.ports:
            raise UpsetError(f"{name} in the netlist has no port {pin}")
    if len(cell.outputs) != 1:
        raise UpsetError(f"{name} has {len(cell.outputs)} outputs, the bench judges one")

    for net in subcircuit.inner():
        if not LABEL.match(net):
            raise UpsetError(f"{name} net {net} carries no label, and every struck net must")
    found = tuple(node.lower() for node in storage if node.lower() in subcircuit.nets)
    missing = tuple(node for node in storage if node.lower() not in subcircuit.nets)
    if missing and not merged_allowed:
        raise UpsetError(f"{name} has no storage node {', '.join(missing)}")
    if len(found) < 2:
        raise UpsetError(f"{name} has {len(found)} of its storage nodes {', '.join(storage)}, too few to store a bit")
    return Target(subcircuit, cell, found, missing)


# ---- circuit copies --------------------------------------------------------------------------------------------

@dataclass
class Strike:
    net:    str
    charge: float               # C
    down:   bool                # pulls a net at 1 towards VGND

    @property
    def current(self):
        return self.charge / (FALL - RISE)


@dataclass
class Copy:
    """One instance of a cell holding `value`, struck once or left alone; a flip-flop also in a clock phase."""
    index:  int
    target: Target
    value:  int
    strike: Strike = None
    multiple: float = 0.0       # charge in Qcrit, for the log
    phase:  str = None          # CLK low or high, flip-flops only

    @property
    def instance(self):
        return f"xc{self.index}"

    @property
    def key(self):
        """The held state that judges this copy."""
        if self.phase is None:
            return (self.target.name, self.value)
        return (self.target.name, self.value, self.phase)

    @property
    def state(self):
        return f"holding {self.value}" if self.phase is None else f"holding {self.value} with CLK {self.phase}"

    def node(self, net):
        return f"{self.instance}.{net}"

    def watched(self):
        """Nets read at the judging time: every net for an unstruck copy, else the storage nodes and the output."""
        if self.strike is None:
            return [*self.target.subcircuit.inner(), self.target.output.lower()]
        return [*self.target.storage, self.target.output.lower()]

    def net_of(self, net):
        if net == self.target.output.lower():
            return f"c{self.index}_out"
        return self.node(net)


def instance_line(copy):
    stored = copy.target.cell.storage
    clock = "gate" if copy.phase is None else CLOCKS[copy.phase]
    nets = {stored.clock: clock, stored.data: f"data{copy.value}", copy.target.output: f"c{copy.index}_out"}
    words = [SUPPLY[port] if port in SUPPLY else nets[port] for port in copy.target.subcircuit.ports]
    return f"{copy.instance} {' '.join(words)} {copy.target.name}"


def strike_lines(copy):
    strike, index = copy.strike, copy.index
    point = f"c{index}_strike"
    pulse = f"exp(0 {strike.current:.6e} {STRIKE:g} {RISE:g} {STRIKE:g} {FALL:g})"
    source = f"I{index} {point} 0 {pulse}" if strike.down else f"I{index} 0 {point} {pulse}"
    return [f"Vsense{index} {copy.node(strike.net)} {point} 0", source]


def measure_lines(copy):
    lines, index = [], copy.index
    for number, net in enumerate(copy.watched()):
        lines.append(f"meas tran c{index}_n{number}_end find v({copy.net_of(net)}) at={JUDGE:g}")
        if copy.strike is None:
            lines.append(f"meas tran c{index}_n{number}_before find v({copy.net_of(net)}) at={STRIKE - BEFORE:g}")
    if copy.strike is not None:
        extreme = "min" if copy.strike.down else "max"
        lines += [f"meas tran c{index}_peak {extreme} v({copy.node(copy.strike.net)}) from={STRIKE:g} to={JUDGE:g}",
                  f"meas tran c{index}_charge integ i(vsense{index}) from={STRIKE - BEFORE:g} to={STOP:g}"]
    return lines


def result_keys(copy):
    keys = []
    for number, _ in enumerate(copy.watched()):
        keys.append(f"n{number}_end")
        if copy.strike is None:
            keys.append(f"n{number}_before")
    if copy.strike is not None:
        keys += ["peak", "charge"]
    return keys


def echo_lines(copy):
    return [f'echo "RESULT {copy.index} {key} $&c{copy.index}_{key}"' for key in result_keys(copy)]


# ---- hand estimate ---------------------------------------------------------------------------------------------

@dataclass
class Estimate:
    """C VDD + I tf for one storage node holding one value, from a copy held by DC sources."""
    index:   int
    target:  Target
    net:     str
    value:   int                # stored value of the cell
    levels:  dict               # every storage node's level, for the node set
    device:  Device = None      # the restoring transistor, widths of its parallel fingers summed
    capacitance: float = 0.0
    current:     float = 0.0

    @property
    def instance(self):
        return f"xe{self.index}"

    def charge(self, vdd):
        return self.capacitance * vdd + self.current * FALL


def restoring(target, net, levels):
    """The transistors that hold `net` at its level: a p-channel one to VPWR at 1, an n-channel one to VGND at 0."""
    level = levels[net]
    kind, rail = ("p", "vpwr") if level else ("n", "vgnd")
    found = []
    for device in target.subcircuit.devices:
        ends = {device.drain, device.source}
        if net not in ends or rail not in ends or device.kind != kind:
            continue
        if levels.get(device.gate) == (0 if kind == "p" else 1):
            found.append(device)
    if not found:
        raise UpsetError(f"{target.name} {net} at {level} has no {kind}-channel transistor on to {rail.upper()}")
    lengths = {device.length for device in found}
    if len(lengths) != 1:
        raise UpsetError(f"{target.name} {net}: restoring transistors of lengths {sorted(lengths)}")
    first = found[0]
    return Device("+".join(device.name for device in found), "", "", "", "", first.model,
                  sum(device.width * device.count for device in found), first.length)


def estimate_lines(estimate):
    index, target = estimate.index, estimate.target
    latch = target.cell.latch
    nets = {latch.enable: "0", latch.data_in: f"held{estimate.value}", target.output: f"e{index}_out"}
    words = [SUPPLY[port] if port in SUPPLY else nets[port] for port in target.subcircuit.ports]
    device = estimate.device
    if device.kind == "p":
        terminals, sense = f"e{index}_drain 0 vdd vdd", f"Vrestore{index} e{index}_drain 0 0"
    else:
        terminals, sense = f"e{index}_drain vdd 0 0", f"Vrestore{index} vdd e{index}_drain 0"
    return [f"{estimate.instance} {' '.join(words)} {target.name}",
            f"Iprobe{index} 0 {estimate.instance}.{estimate.net} dc 0 ac 1",
            f"Xrestore{index} {terminals} {device.model} w={device.width:g} l={device.length:g}",
            sense]


def estimate_control(estimates):
    """The held state and restoring currents from an operating point, then each node's susceptance.

    Vectors live in the plot of their analysis, so each group is echoed before the next analysis starts.
    """
    lines = ["op"]
    for estimate in estimates:
        index = estimate.index
        for number, net in enumerate(sorted(estimate.levels)):
            lines.append(f"let e{index}_s{number} = v({estimate.instance}.{net})")
        lines.append(f"let e{index}_current = i(vrestore{index})")
        keys = [f"s{number}" for number in range(len(estimate.levels))] + ["current"]
        lines += [f'echo "RESULT {index} {key} $&e{index}_{key}"' for key in keys]
    lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    for estimate in estimates:
        index = estimate.index
        lines += [f"let e{index}_cap = imag(1 / v({estimate.instance}.{estimate.net})) / (2 * pi * {FREQUENCY:g})",
                  f'echo "RESULT {index} cap $&e{index}_cap"']
    return lines


def nodeset_line(estimates, vdd):
    settings = [f"v({estimate.instance}.{net})={level * vdd:g}"
                for estimate in estimates for net, level in sorted(estimate.levels.items())]
    return ".nodeset " + " ".join(settings) if settings else ""


def estimate_keys(estimate):
    return {f"s{number}" for number in range(len(estimate.levels))} | {"current", "cap"}


# ---- deck ------------------------------------------------------------------------------------------------------

def grid_points():
    points, moment = [0.0], STRIKE
    for step, until in GRID:
        count = round(until / step) - round((moment - STRIKE) / step)
        for _ in range(count):
            points.append(moment)
            moment += step
    points.append(moment)
    return points


def deck(title, header, netlist, copies, vdd, estimates=()):
    lines = [f"* {title}",
             f'.include "{header}"',
             f'.include "{netlist}"',
             "",
             "Vsupply vdd 0 {vdd}",
             f"Vgate gate 0 pwl(0 {{vdd}} {CLOSE:g} {{vdd}} {CLOSE + RAMP:g} 0)",
             f"Vdata0 data0 0 pwl(0 0 {MOVE:g} 0 {MOVE + RAMP:g} {{vdd}})",
             f"Vdata1 data1 0 pwl(0 {{vdd}} {MOVE:g} {{vdd}} {MOVE + RAMP:g} 0)",
             "Vgrid grid 0 pwl(" + " ".join(f"{point:.6g} 0" for point in grid_points()) + ")",
             "Rgrid grid 0 1k",
             ""]
    if any(copy.phase for copy in copies):
        lines += [f"Vclk_low {CLOCKS['low']} 0 pwl(0 0 {STORE:g} 0 {STORE + RAMP:g} {{vdd}} {CLOSE:g} {{vdd}} "
                  f"{CLOSE + RAMP:g} 0)",
                  f"Vclk_high {CLOCKS['high']} 0 pwl(0 0 {CLOSE:g} 0 {CLOSE + RAMP:g} {{vdd}})",
                  ""]
    for copy in copies:
        lines.append(instance_line(copy))
        if copy.strike is not None:
            lines += strike_lines(copy)
    if estimates:
        lines += ["", "Vheld0 held0 0 {vdd}", "Vheld1 held1 0 0"]
        for estimate in estimates:
            lines += estimate_lines(estimate)
        lines.append(nodeset_line(estimates, vdd))
    lines += ["", ".control", f"tran {RISE:g} {STOP:g} 0 {LONGEST:g}"]
    for copy in copies:
        lines += measure_lines(copy)
    for copy in copies:
        lines += echo_lines(copy)
    if estimates:
        lines += estimate_control(estimates)
    lines += [f'echo "{CLOSING}"', "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_output(text, expected):
    """Values of the RESULT lines; `expected` maps each index to the keys it must give."""
    values = tools.read_results(text, CLOSING, UpsetError, "copy")
    for index, keys in expected.items():
        for key in sorted(keys):
            if (index, key) not in values:
                raise UpsetError(f"no {key} for copy {index} in the ngspice output")
    return values


# ---- judging ---------------------------------------------------------------------------------------------------

def rail(voltage, vdd, what):
    if voltage > (1 - SETTLED) * vdd:
        return 1
    if voltage < SETTLED * vdd:
        return 0
    raise UpsetError(f"{what} sits at {voltage:.3f} V, at neither rail")


@dataclass
class Held:
    """Levels of every net of an unstruck copy just before the strike time."""
    target: Target
    value:  int
    levels: dict


def held_levels(copy, values, vdd):
    before, after = {}, {}
    for number, net in enumerate(copy.watched()):
        what = f"{copy.target.name} {net} {copy.state}"
        before[net] = rail(values[(copy.index, f"n{number}_before")], vdd, what)
        after[net] = values[(copy.index, f"n{number}_end")]
    output = copy.target.output.lower()
    if before[output] != copy.target.output_level(copy.value):
        phase = "" if copy.phase is None else f" and CLK {copy.phase}"
        raise UpsetError(f"{copy.target.name} {copy.target.output} is {before[output]} with {copy.value} stored"
                         f"{phase}")
    for net in (*copy.target.storage, output):
        if abs(after[net] - before[net] * vdd) > SETTLED * vdd:
            raise UpsetError(f"{copy.target.name} {net} {copy.state} moves to {after[net]:.3f} V with no strike")
    return Held(copy.target, copy.value, before)


@dataclass
class Outcome:
    copy:     Copy
    upset:    bool
    moved:    bool              # the struck net went past VDD/2
    peak:     float             # V
    charge:   float             # C, signed as the strike
    wrong:    tuple             # nets away from their held level at the judging time

    @property
    def charge_error(self):
        asked = self.copy.strike.charge
        return abs(self.charge - asked) / asked


def outcome(copy, held, values, vdd):
    wrong = []
    for number, net in enumerate(copy.watched()):
        voltage = values[(copy.index, f"n{number}_end")]
        if abs(voltage - held.levels[net] * vdd) > SETTLED * vdd:
            wrong.append(net)
    peak = values[(copy.index, "peak")]
    moved = peak < HALFWAY * vdd if copy.strike.down else peak > HALFWAY * vdd
    charge = values[(copy.index, "charge")]
    return Outcome(copy, bool(wrong), moved, peak, charge if copy.strike.down else -charge, tuple(wrong))


# ---- runs ------------------------------------------------------------------------------------------------------

Settings = tools.BenchSettings


class Runner:
    """Writes, runs and reads one deck after another, each under its own name in the run folder."""

    def __init__(self, settings, simulate=None):
        self.settings = settings
        self.simulate = simulate or self._ngspice
        self.runs = 0

    def _ngspice(self, text, name, copies, estimates):
        return tools.run_ngspice(text, self.settings.folder, name, TIMEOUT, UpsetError, PDK_ROOT)

    def __call__(self, name, copies, estimates=()):
        self.runs += 1
        name = f"{self.runs:02d}_{name}"
        settings = self.settings
        text = deck(f"single-node upset, {name}, corner {settings.corner}", settings.header, settings.netlist,
                    copies, settings.vdd, estimates)
        expected = {copy.index: set(result_keys(copy)) for copy in copies}
        expected.update({estimate.index: estimate_keys(estimate) for estimate in estimates})
        return parse_output(self.simulate(text, name, copies, estimates), expected)


def hold(runner, targets, vdd):
    """Each target holding each value with no strike, a flip-flop in both clock phases: the level of every net,
    keyed by (cell, value) or (cell, value, phase)."""
    states = [(target, value, phase) for target in targets for value in (0, 1)
              for phase in (PHASES if target.flop else (None,))]
    copies = [Copy(index, target, value, phase=phase) for index, (target, value, phase) in enumerate(states)]
    values = runner("hold", copies)
    return {copy.key: held_levels(copy, values, vdd) for copy in copies}


def strike_of(held, net, charge):
    return Strike(net, charge, down=bool(held.levels[net]))


@dataclass
class Search:
    """A critical charge search on one net holding one value: `lower` holds and `upper` upsets."""
    target: Target
    net:    str
    value:  int
    lower:  float
    upper:  float
    steps:  int = 0

    @property
    def done(self):
        return self.upper <= self.lower * (1 + TOLERANCE)

    @property
    def middle(self):
        return math.sqrt(self.lower * self.upper)

    def label(self):
        return f"{self.target.name} {self.net} holding {self.value}"


def run_searches(runner, searches, helds, vdd, name, estimates=(), rounds=ROUNDS):
    """Show both ends of every bracket in one deck, then bisect every search in step.

    Returns the outcomes of every strike and the values of the first deck, which also holds the estimates.
    """
    copies = []
    for search in searches:
        held = helds[(search.target.name, search.value)]
        for charge in (search.lower, search.upper):
            copies.append(Copy(len(copies), search.target, search.value, strike_of(held, search.net, charge)))
    first = runner(f"{name}_bracket", copies, estimates)

    outcomes = []
    for number, search in enumerate(searches):
        held = helds[(search.target.name, search.value)]
        low, high = (outcome(copy, held, first, vdd) for copy in copies[2 * number:2 * number + 2])
        outcomes += [low, high]
        if low.upset:
            raise UpsetError(f"{search.label()}: the lower end {search.lower * 1e15:.3f} fC of the bracket upsets "
                             "the latch, so no critical charge is given")
        if not high.upset:
            raise UpsetError(f"{search.label()}: the upper end {search.upper * 1e15:.3f} fC of the bracket does not "
                             "upset the latch, so no critical charge is given")
    return outcomes + narrow(runner, searches, helds, vdd, name, rounds), first


def narrow(runner, searches, helds, vdd, name, rounds=ROUNDS):
    """Bisect every open search at its geometric middle, one deck a round, until each is within TOLERANCE."""
    outcomes = []
    for step in range(1, rounds + 1):
        open_searches = [search for search in searches if not search.done]
        if not open_searches:
            return outcomes
        copies = [Copy(index, search.target, search.value,
                       strike_of(helds[(search.target.name, search.value)], search.net, search.middle))
                  for index, search in enumerate(open_searches)]
        values = runner(f"{name}_round{step}", copies)
        for search, copy in zip(open_searches, copies):
            result = outcome(copy, helds[(search.target.name, search.value)], values, vdd)
            outcomes.append(result)
            search.steps = step
            if result.upset:
                search.upper = copy.strike.charge
            else:
                search.lower = copy.strike.charge
    undecided = [search.label() for search in searches if not search.done]
    if undecided:
        raise UpsetError(f"{', '.join(undecided)}: undecided after {rounds} rounds of bisection")
    return outcomes


def least(searches):
    """The search with the least critical charge, the first one on a tie."""
    found = None
    for search in searches:
        if found is None or search.upper < found.upper:
            found = search
    return found


def estimates_for(reference, helds, start):
    found = []
    for net in reference.storage:
        for value in (0, 1):
            levels = {node: helds[(reference.name, value)].levels[node] for node in reference.storage}
            estimate = Estimate(start + len(found), reference, net, value, levels)
            estimate.device = restoring(reference, net, helds[(reference.name, value)].levels)
            found.append(estimate)
    return found


def read_estimates(estimates, values, vdd):
    for estimate in estimates:
        for number, (net, level) in enumerate(sorted(estimate.levels.items())):
            voltage = values[(estimate.index, f"s{number}")]
            if rail(voltage, vdd, f"{estimate.target.name} {net} held by DC sources") != level:
                raise UpsetError(f"{estimate.target.name} {net} settled at {voltage:.3f} V in the held copy "
                                 f"of stored {estimate.value}, not at {level}")
        estimate.capacitance = values[(estimate.index, "cap")]
        estimate.current = values[(estimate.index, "current")]
        if not estimate.capacitance > 0 or not estimate.current > 0:
            raise UpsetError(f"{estimate.target.name} {estimate.net}: capacitance {estimate.capacitance:g} F and "
                             f"restoring current {estimate.current:g} A, both must be positive")


def estimate_ratio(qcrit, estimate, vdd):
    return qcrit / estimate.charge(vdd)


def within(ratio):
    return WINDOW[0] <= ratio <= WINDOW[1]


def dice_strikes(target, helds, qcrit):
    """Every inner net at the first multiple of Qcrit and each storage node at every multiple, both values."""
    copies = []
    for value in (0, 1):
        held = helds[(target.name, value)]
        for net in target.struck():
            multiples = MULTIPLES if net in target.storage else MULTIPLES[:1]
            for multiple in multiples:
                copies.append(Copy(len(copies), target, value, strike_of(held, net, multiple * qcrit), multiple))
    return copies


def flop_strikes(target, helds, qcrit):
    """Every inner net of the flip-flop at the first multiple of Qcrit, both values and both clock phases, in
    decks of FLOP_DECK copies numbered from 0."""
    states = [(value, phase, net) for value in (0, 1) for phase in PHASES for net in target.struck()]
    decks, multiple = [], MULTIPLES[0]
    for start in range(0, len(states), FLOP_DECK):
        group = []
        for index, (value, phase, net) in enumerate(states[start:start + FLOP_DECK]):
            held = helds[(target.name, value, phase)]
            group.append(Copy(index, target, value, strike_of(held, net, multiple * qcrit), multiple, phase))
        decks.append(group)
    return decks


def undisturbed(results, missing, per_node):
    storage = [result for result in results if result.copy.strike.net in result.copy.target.storage]
    return sum(1 for result in storage if not result.moved) + len(missing) * per_node


@dataclass
class Report:
    qcrit:       float
    searches:    list
    estimate:    Estimate
    estimates:   list
    strikes:     list           # outcomes on the DICE
    missing:     tuple
    charge_error: float
    lines:       list = field(default_factory=list)
    flop:        Target = None
    flop_strikes: list = field(default_factory=list)
    flop_seconds: float = 0.0   # wall time of the flip-flop's decks

    @property
    def upsets(self):
        return sum(1 for result in self.strikes if result.upset)

    @property
    def undisturbed(self):
        return undisturbed(self.strikes, self.missing, NODE_STRIKES)

    @property
    def flop_upsets(self):
        return sum(1 for result in self.flop_strikes if result.upset)

    @property
    def flop_undisturbed(self):
        return undisturbed(self.flop_strikes, self.flop.missing, FLOP_NODE_STRIKES)

    @property
    def strike_over_qcrit(self):
        return min(result.copy.strike.charge for result in self.strikes) / self.qcrit


def worst_charge_error(outcomes):
    return max(result.charge_error for result in outcomes)


def study(settings, reference_name, reference_storage, dice_name, dice_storage, cells=None, simulate=None,
          margin=False, flop_name=None, flop_storage=()):
    for path in (settings.header, settings.netlist):
        if not path.is_file():
            raise UpsetError(f"{path}: no such file")
    cells = logic.load() if cells is None else cells
    subcircuits = parse_netlist(settings.netlist.read_text(errors="replace"))
    reference = target(subcircuits, cells, reference_name, reference_storage, merged_allowed=False)
    dice = target(subcircuits, cells, dice_name, dice_storage, merged_allowed=True)
    flop = None
    if flop_name is not None:
        flop = target(subcircuits, cells, flop_name, flop_storage, merged_allowed=True, kind="flip-flop")
    vdd = settings.vdd
    runner = Runner(settings, simulate)
    lines = [f"{dice.name} has no net {node}: its label is merged onto another net, and its "
             f"{NODE_STRIKES} strikes count as undisturbed" for node in dice.missing]
    if flop is not None:
        lines += [f"{flop.name} has no net {node}: its label is merged onto another net, and its "
                  f"{FLOP_NODE_STRIKES} strikes count as undisturbed" for node in flop.missing]

    helds = hold(runner, (reference, dice) if flop is None else (reference, dice, flop), vdd)
    searches = [Search(reference, net, value, LOWER, UPPER) for net in reference.storage for value in (0, 1)]
    estimates = estimates_for(reference, helds, 2 * len(searches))
    outcomes, first = run_searches(runner, searches, helds, vdd, "qcrit", estimates)
    read_estimates(estimates, first, vdd)
    chosen = least(searches)
    qcrit = chosen.upper
    estimate = next(item for item in estimates if (item.net, item.value) == (chosen.net, chosen.value))

    copies = dice_strikes(dice, helds, qcrit)
    values = runner("dice", copies)
    strikes = [outcome(copy, helds[(dice.name, copy.value)], values, vdd) for copy in copies]

    struck, seconds = [], 0.0
    if flop is not None:
        started = time.monotonic()
        for number, copies in enumerate(flop_strikes(flop, helds, qcrit), 1):
            values = runner(f"dff{number}", copies)
            struck += [outcome(copy, helds[copy.key], values, vdd) for copy in copies]
        seconds = time.monotonic() - started

    report = Report(qcrit, searches, estimate, estimates, strikes, dice.missing,
                    worst_charge_error(outcomes + strikes + struck), lines, flop, struck, seconds)
    if margin:
        report.lines += margin_study(runner, dice, helds, qcrit, strikes, vdd)
    report.lines.append(f"{runner.runs} ngspice runs")
    return report


# ---- margin study ----------------------------------------------------------------------------------------------

def margin_study(runner, dice, helds, qcrit, strikes, vdd):
    """The least charge that upsets the DICE on any net and value, by bisection from 2 up to MARGIN Qcrit."""
    searches, lines = [], []
    for value in (0, 1):
        for net in dice.struck():
            search = Search(dice, net, value, MULTIPLES[0] * qcrit, MARGIN * qcrit)
            if any(result.upset for result in strikes if result.copy.value == value
                   and result.copy.strike.net == net and result.copy.multiple == MULTIPLES[0]):
                lines.append(f"margin {search.label()}: upsets at {MULTIPLES[0]:g} Qcrit, below the study")
                continue
            searches.append(search)
    below = len(lines)

    copies = [Copy(index, search.target, search.value,
                   strike_of(helds[(dice.name, search.value)], search.net, search.upper))
              for index, search in enumerate(searches)]
    values = runner("margin_top", copies) if copies else {}
    upsetting = []
    for search, copy in zip(searches, copies):
        result = outcome(copy, helds[(dice.name, search.value)], values, vdd)
        if result.upset:
            upsetting.append(search)
        else:
            lines.append(f"margin {search.label()}: holds at {MARGIN:g} Qcrit ({search.upper * 1e15:.1f} fC), "
                         f"peak {result.peak:.3f} V")
    narrow(runner, upsetting, helds, vdd, "margin")
    for search in upsetting:
        lines.append(f"margin {search.label()}: holds at {search.lower / qcrit:.2f} Qcrit, upsets at "
                     f"{search.upper / qcrit:.2f} Qcrit ({search.upper * 1e15:.1f} fC)")

    if below:
        lines.append(f"margin least: below {MULTIPLES[0]:g} Qcrit, with {below} strikes upsetting there")
    elif upsetting:
        weakest = least(upsetting)
        lines.append(f"margin least: {weakest.label()} upsets at {weakest.upper / qcrit:.2f} Qcrit")
    else:
        lines.append(f"margin least: every net holds at {MARGIN:g} Qcrit")
    return lines


# ---- report ----------------------------------------------------------------------------------------------------

def report_lines(report, vdd):
    lines = []
    for search in report.searches:
        lines.append(f"qcrit {search.label()}: holds at {search.lower * 1e15:.3f} fC, upsets at "
                     f"{search.upper * 1e15:.3f} fC after {search.steps} rounds")
    for estimate in report.estimates:
        lines.append(f"estimate {estimate.target.name} {estimate.net} holding {estimate.value}: "
                     f"C {estimate.capacitance * 1e15:.3f} fF, I {estimate.current * 1e6:.2f} uA "
                     f"({estimate.device.name}, W {estimate.device.width:g} um), "
                     f"C VDD {estimate.capacitance * vdd * 1e15:.2f} fC + I tf {estimate.current * FALL * 1e15:.2f} "
                     f"fC, total {estimate.charge(vdd) * 1e15:.2f} fC")
    for result in (*report.strikes, *report.flop_strikes):
        copy = result.copy
        state = "upset " + ",".join(result.wrong) if result.upset else "holds"
        lines.append(f"strike {copy.target.name} {copy.strike.net} {copy.state}, "
                     f"{'down' if copy.strike.down else 'up'} at {copy.multiple:g} Qcrit "
                     f"({copy.strike.charge * 1e15:.2f} fC): peak {result.peak:.3f} V, {state}")
    if report.flop is not None:
        runs = math.ceil(len(report.flop_strikes) / FLOP_DECK)
        lines.append(f"{report.flop.name}: {len(report.flop_strikes)} strikes in {runs} ngspice runs, "
                     f"{report.flop_seconds:.1f} s in all")
    lines += report.lines
    ratio = estimate_ratio(report.qcrit, report.estimate, vdd)
    lines.append(f"critical charge over its estimate {ratio:.3f}, "
                 f"{'within' if within(ratio) else 'outside'} {WINDOW[0]:g} to {WINDOW[1]:g}")
    lines += [f"strikes {len(report.strikes)}, storage strikes missed "
              f"{len(report.missing) * NODE_STRIKES}",
              f"qcrit_fc = {report.qcrit * 1e15:.4f}",
              f"strike_over_qcrit = {report.strike_over_qcrit:.4f}",
              f"dice_upsets = {report.upsets}",
              f"storage_strikes_undisturbed = {report.undisturbed}",
              f"qcrit_estimate_ratio = {ratio:.4f}",
              f"strike_charge_error_pct = {report.charge_error * 100:.4f}"]
    if report.flop is not None:
        lines += [f"dff_strikes = {len(report.flop_strikes)}",
                  f"dff_upsets = {report.flop_upsets}",
                  f"dff_storage_strikes_undisturbed = {report.flop_undisturbed}"]
    return lines


def main(arguments=None, environment=None):
    parser = argparse.ArgumentParser(prog="python3 -m woks.seu", description="single-node upset bench")
    parser.add_argument("--reference", required=True, help="plain latch, CELL:NODE,NODE")
    parser.add_argument("--dice", required=True, help="hardened latch, CELL:NODE,NODE,NODE,NODE")
    parser.add_argument("--flop", help="hardened flip-flop, CELL:NODE,... with the master's and the slave's nodes")
    parser.add_argument("--margin", action="store_true", help="also bisect the DICE's margin up to 100 Qcrit")
    options = parser.parse_args(arguments)
    environment = os.environ if environment is None else environment
    started = time.monotonic()
    try:
        (reference, reference_nodes), (dice, dice_nodes) = (cell_and_nodes(text)
                                                            for text in (options.reference, options.dice))
        flop, flop_nodes = cell_and_nodes(options.flop) if options.flop is not None else (None, ())
        settings = Settings.from_environment(environment, UpsetError)
        report = study(settings, reference, reference_nodes, dice, dice_nodes, margin=options.margin,
                       flop_name=flop, flop_storage=flop_nodes)
        lines = report_lines(report, settings.vdd)
    except (UpsetError, logic.LogicError) as error:
        print(f"seu: error: {error}", file=sys.stderr)
        return 1
    print(f"corner {settings.corner}, VDD {settings.vdd:g} V, strike tr {RISE * 1e12:g} ps tf {FALL * 1e12:g} ps, "
          f"judged {(JUDGE - STRIKE) * 1e9:g} ns after it, {time.monotonic() - started:.1f} s")
    for line in lines:
        print(line)
    return 0


def cell_and_nodes(text):
    name, _, nodes = text.partition(":")
    found = [node.strip() for node in nodes.split(",") if node.strip()]
    if not name or len(found) < 2:
        raise UpsetError(f"{text!r} is not CELL:NODE,NODE,...")
    return name, found


if __name__ == "__main__":
    sys.exit(main())
