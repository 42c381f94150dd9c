# ---------------------------------------------------------------------------------------------------------------
# capture.py                            flip-flop capture at three clock slews
# ---------------------------------------------------------------------------------------------------------------

import os
import sys
import time
from dataclasses import dataclass, field

from . import tools
from .netlist import NetlistError, joined_lines

PDK_ROOT  = os.environ.get("PDK_ROOT", "/opt/pdk")
TIMEOUT   = 600           # s, a guard against a hung ngspice only

CELL      = "DFFDICE_1"
MASTER    = ("M1", "M2", "M3", "M4")
SLAVE     = ("S1", "S2", "S3", "S4")
OUTPUT    = "Q"
PINS      = {"CLK": "clk", "D": "d", "Q": "q"}
SUPPLY    = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}

# Levels after a capture of D = 1; a capture of 0 inverts every one
PATTERN   = {"M1": 1, "M2": 0, "M3": 1, "M4": 0, "S1": 1, "S2": 0, "S3": 1, "S4": 0, "Q": 1}

# CLK slews, 20 % to 80 % of a straight ramp, so the whole ramp is the slew over 0.6
SLEWS     = (0.1e-9, 0.5e-9, 1.5e-9)
SLEW_SHARE = 0.6
SLEW_ERROR = 0.01         # measured CLK slew against the one asked for

# Stimulus in s. CLK rises at FIRST and every PERIOD after it (50 % points) and falls half a period later. D moves
# MOVE after each rising edge, halfway through the high phase, so even the slowest ramp ends 1.2 ns before it.
PERIOD    = 10e-9
FIRST     = 5e-9
MOVE      = 2.5e-9
DATA_RAMP = 100e-12
MAX_STEP  = 10e-12
LOAD      = 10e-15        # F on Q

# D at each rising edge: three captures of each value, two rises and two falls of Q, and D held at edge 4. The
# first edge starts from whatever state the operating point left in the slave, so it has no delay.
SEQUENCE  = (0, 1, 0, 1, 1, 0)

# Judging. Every node is read SETTLE after its edge and BEFORE ahead of the next rising ramp. The slave and Q must
# also stay at their rail over the whole span between, and the master over the high phase in which D moves.
SETTLE    = 4e-9
BEFORE    = 10e-12
HALFWAY   = 0.5
LOW       = 0.1
HIGH      = 0.9

DECK_NAME = "capture"
CLOSING   = "CAPTURE_DONE"


class CaptureError(Exception):
    pass


# ---- netlist ---------------------------------------------------------------------------------------------------

def cell_nets(text, name=CELL):
    """Ports and lower-case nets of subcircuit `name`."""
    ports, nets, inside, found = None, set(), False, False
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise CaptureError(f"{name} has no .ends")
            inside = len(words) > 1 and words[1] == name
            if inside:
                if found:
                    raise CaptureError(f"subcircuit {name} is defined twice")
                found = True
                ports = tuple(word for word in words[2:] if "=" not in word)
        elif keyword == ".ends":
            inside = False
        elif inside and not keyword.startswith("."):
            positional = [word.lower() for word in words[1:] if "=" not in word]
            nets.update(positional[:-1])
    if inside:
        raise CaptureError(f"{name} has no .ends")
    if not found:
        raise CaptureError(f"{name} is not in the netlist")
    return ports, nets | {port.lower() for port in ports}


def check_cell(ports, nets):
    unknown = [port for port in ports if port not in PINS and port not in SUPPLY]
    if unknown:
        raise CaptureError(f"{CELL} port {', '.join(unknown)} is neither a pin nor a supply")
    missing = [port for port in (*PINS, *SUPPLY) if port not in ports]
    if missing:
        raise CaptureError(f"{CELL} in the netlist has no port {', '.join(missing)}")
    absent = [node for node in (*MASTER, *SLAVE) if node.lower() not in nets]
    if absent:
        raise CaptureError(f"{CELL} has no storage node {', '.join(absent)}, so its capture cannot be judged")


# ---- stimulus --------------------------------------------------------------------------------------------------

def ramp(slew):
    return slew / SLEW_SHARE


def edge(number):
    return FIRST + number * PERIOD


def before(number, slew):
    """The moment the nodes of capture `number` are read last: just ahead of the next rising ramp."""
    return edge(number + 1) - ramp(slew) / 2 - BEFORE


def high_phase(number, slew):
    return edge(number) + ramp(slew) / 2, edge(number) + PERIOD / 2 - ramp(slew) / 2


def stop(slew):
    return before(len(SEQUENCE) - 1, slew) + BEFORE


def clock_points(slew):
    half = ramp(slew) / 2
    points = [(0.0, "0")]
    for number in range(len(SEQUENCE)):
        rise, fall = edge(number), edge(number) + PERIOD / 2
        points += [(rise - half, "0"), (rise + half, "{vdd}"), (fall - half, "{vdd}"), (fall + half, "0")]
    return points


def data_points():
    points = [(0.0, level(SEQUENCE[0]))]
    for number, (value, following) in enumerate(zip(SEQUENCE, SEQUENCE[1:])):
        if following != value:
            moment = edge(number) + MOVE
            points += [(moment, level(value)), (moment + DATA_RAMP, level(following))]
    return points


def level(value):
    return "{vdd}" if value else "0"


def pwl(points):
    return "pwl(" + " ".join(f"{moment:.6g} {value}" for moment, value in points) + ")"


# ---- deck ------------------------------------------------------------------------------------------------------

def expected(node, value):
    return PATTERN[node] if value else 1 - PATTERN[node]


def probe(node):
    return "v(q)" if node == OUTPUT else f"v(xdut.{node.lower()})"


def transitions():
    """(edge, Q rises) of every edge that moves Q."""
    return [(number, bool(value)) for number, (previous, value) in enumerate(zip(SEQUENCE, SEQUENCE[1:]), 1)
            if value != previous]


def checks(number, slew):
    """(key, node, value it must hold, kind, start, end) of one capture; kind is at, min or max."""
    value = SEQUENCE[number]
    following = SEQUENCE[number + 1] if number + 1 < len(SEQUENCE) else value
    settled, last = edge(number) + SETTLE, before(number, slew)
    opened, closed = high_phase(number, slew)
    found = []
    for node in (*MASTER, *SLAVE, OUTPUT):
        held = expected(node, value)
        found.append((f"{node.lower()}_after", node, held, "at", settled, settled))
        # the master follows D while CLK is low, so ahead of the next edge it holds the next value
        later = expected(node, following) if node in MASTER else held
        found.append((f"{node.lower()}_before", node, later, "at", last, last))
        start, end = (opened, closed) if node in MASTER else (settled, last)
        found.append((f"{node.lower()}_extreme", node, held, "min" if held else "max", start, end))
    return found


def measures(slew, vdd):
    half = HALFWAY * vdd
    lines, keys = [], []
    for number in range(len(SEQUENCE)):
        for key, node, _, kind, start, end in checks(number, slew):
            name = f"e{number}_{key}"
            if kind == "at":
                lines.append(f"meas tran {name} find {probe(node)} at={start:.6g}")
            else:
                lines.append(f"meas tran {name} {kind} {probe(node)} from={start:.6g} to={end:.6g}")
            keys.append((number, key))
    for number, rising in transitions():
        start = edge(number) - ramp(slew) / 2
        lines.append(f"meas tran e{number}_delay trig v(clk) val={half:g} td={start:.6g} rise=1 "
                     f"targ v(q) val={half:g} td={start:.6g} {'rise' if rising else 'fall'}=1")
        keys.append((number, "delay"))
    lines += [f"meas tran e0_supply find v(vdd) at={FIRST:g}",
              f"meas tran e0_slew trig v(clk) val={0.2 * vdd:g} rise=1 targ v(clk) val={0.8 * vdd:g} rise=1"]
    keys += [(0, "supply"), (0, "slew")]
    lines += [f'echo "RESULT {number} {key} $&e{number}_{key}"' for number, key in keys]
    return lines, keys


def deck(corner, vdd, header, netlist, ports, slew):
    nets = {**SUPPLY, **PINS}
    lines = [f"* {CELL} capture at a CLK slew of {slew * 1e9:g} ns, corner {corner}",
             f'.include "{header}"',
             f'.include "{netlist}"',
             "",
             "Vsupply vdd 0 {vdd}",
             f"Vclk clk 0 {pwl(clock_points(slew))}",
             f"Vdata d 0 {pwl(data_points())}",
             f"Xdut {' '.join(nets[port] for port in ports)} {CELL}",
             f"Cload q 0 {LOAD:g}",
             "",
             ".control",
             f"tran {MAX_STEP:g} {stop(slew):.6g} 0 {MAX_STEP:g}"]
    lines += measures(slew, vdd)[0]
    lines += [f'echo "{CLOSING}"', "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def slew_label(slew):
    return f"{slew * 1e9:g}".replace(".", "p")


# ---- judging ---------------------------------------------------------------------------------------------------

@dataclass
class Capture:
    slew:   float
    number: int
    value:  int
    wrong:  list = field(default_factory=list)     # (key, voltage, level it must hold)

    @property
    def failed(self):
        return bool(self.wrong)


@dataclass
class SlewResult:
    slew:     float
    captures: list
    rise:     float = None      # s, CLK 50 % to Q 50 %, the greatest of the rises
    fall:     float = None


def parse_output(text, slew, vdd):
    values = tools.read_results(text, CLOSING, CaptureError, "edge")
    for number, key in measures(slew, vdd)[1]:
        if (number, key) not in values:
            raise CaptureError(f"no {key} for edge {number} at slew {slew * 1e9:g} ns in the ngspice output")
    return values


def holds(voltage, value, vdd):
    return voltage > HIGH * vdd if value else voltage < LOW * vdd


def judge(values, slew, vdd):
    supply = values[(0, "supply")]
    if abs(supply - vdd) > 1e-4 * vdd:
        raise CaptureError(f"the deck ran at VDD {supply:g} V, the corner is at {vdd:g} V")
    measured = values[(0, "slew")]
    if abs(measured - slew) > SLEW_ERROR * slew:
        raise CaptureError(f"CLK rose in {measured * 1e12:.1f} ps from 20 % to 80 %, the bench asked for "
                           f"{slew * 1e12:.1f} ps")

    captures = []
    for number, value in enumerate(SEQUENCE):
        capture = Capture(slew, number, value)
        for key, _, held, _, _, _ in checks(number, slew):
            voltage = values[(number, key)]
            if not holds(voltage, held, vdd):
                capture.wrong.append((key, voltage, held))
        captures.append(capture)

    result = SlewResult(slew, captures)
    for number, rising in transitions():
        delay = values[(number, "delay")]
        if rising:
            result.rise = greatest(result.rise, delay)
        else:
            result.fall = greatest(result.fall, delay)
    return result


def greatest(found, delay):
    return delay if found is None or delay > found else found


# ---- bench -----------------------------------------------------------------------------------------------------

Settings = tools.BenchSettings


def run(settings, simulate=None):
    for path in (settings.header, settings.netlist):
        if not path.is_file():
            raise CaptureError(f"{path}: no such file")
    ports, nets = cell_nets(settings.netlist.read_text(errors="replace"))
    check_cell(ports, nets)

    simulate = simulate or (lambda text, name: tools.run_ngspice(text, settings.folder, name, TIMEOUT,
                                                                  CaptureError, PDK_ROOT))
    results = []
    for slew in SLEWS:
        text = deck(settings.corner, settings.vdd, settings.header, settings.netlist, ports, slew)
        output = simulate(text, f"{DECK_NAME}_slew_{slew_label(slew)}")
        results.append(judge(parse_output(output, slew, settings.vdd), slew, settings.vdd))
    return results


def report_lines(results):
    lines, failures, count = [], 0, 0
    for result in results:
        for capture in result.captures:
            count += 1
            state = "holds"
            if capture.failed:
                failures += 1
                state = "wrong " + ", ".join(f"{key} {voltage:.3f} V (must be {held})"
                                             for key, voltage, held in capture.wrong)
            lines.append(f"capture slew {result.slew * 1e9:g} ns edge {capture.number} D {capture.value}: {state}")
    lines += [f"capture_failures = {failures}", f"captures = {count}"]
    for result in results:
        label = slew_label(result.slew)
        lines += [f"clk_q_rise_ps_slew_{label} = {result.rise * 1e12:.3f}",
                  f"clk_q_fall_ps_slew_{label} = {result.fall * 1e12:.3f}"]
    return lines


def main(environment=None):
    environment = os.environ if environment is None else environment
    started = time.monotonic()
    try:
        settings = Settings.from_environment(environment, CaptureError)
        results = run(settings)
        lines = report_lines(results)
    except (CaptureError, NetlistError) as error:
        print(f"capture: error: {error}", file=sys.stderr)
        return 1

    print(f"corner {settings.corner}, VDD {settings.vdd:g} V, {settings.temp:g} C, {CELL}, load "
          f"{LOAD * 1e15:g} fF, CLK period {PERIOD * 1e9:g} ns, {len(SLEWS)} slews in "
          f"{time.monotonic() - started:.1f} s")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
