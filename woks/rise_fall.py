# ---------------------------------------------------------------------------------------------------------------
# rise_fall.py                          rise/fall delay ratio at a four-inverter load
# ---------------------------------------------------------------------------------------------------------------

import json
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import logic
from .netlist import NetlistError, subcircuits
from . import tools

PDK_ROOT  = os.environ.get("PDK_ROOT", "/opt/pdk")
TIMEOUT   = 600           # s, a guard against a hung ngspice only

DRIVER    = "INV_1"
LOADS     = 4
SUPPLY    = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}

# Stimulus in s. The ideal ramp feeds the driver INV_1, so the cell's own input sees the edge of a real gate.
RAMP      = 100e-12
FIRST     = 1e-9
HALF      = 5e-9
STOP      = FIRST + 2 * HALF
MAX_STEP  = 10e-12

# A latch's opening: the latch closes, its data moves CLOSED later, and it opens LEAD after that, far beyond its
# setup time. Each opening is measured over HALF, and the latch closes again at the end of it. A flip-flop's clock
# edges follow the same plan, with the clock's fall in place of the closing. Its clock first rises at FIRST to store
# the other value and falls PRIMED later.
CLOSED    = 1e-9
LEAD      = 4e-9
PRIMED    = 2e-9

HALFWAY   = 0.5
LOW       = 0.2
HIGH      = 0.8
SETTLED   = 0.1           # share of VDD an output may lie from its rail at the end of each half

DECK_NAME = "rise_fall"
REPORT    = "rise_fall.json"
CLOSING   = "RISE_FALL_DONE"
KEYS      = ("supply",
             "fall_delay", "fall_input_slew", "fall_output_slew", "fall_level",
             "rise_delay", "rise_input_slew", "rise_output_slew", "rise_level")

IMBALANCE = ("CLKBUF_4", "X")


class RiseFallError(Exception):
    pass


# ---- cases -----------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    """One delay arc in one side-input state, or a latch's opening or a flip-flop's clock edge in each state of its
    data in turn."""
    index:  int
    cell:   str
    input:  str
    output: str
    side:   tuple                   # (pin, value) pairs; for an opening, the data of each opening in turn
    after_fall: int                 # output level once the input has fallen, or after the opening that lowers it
    after_rise: int
    kind:   str = "combinational"   # or rising_edge
    rising: tuple = ()              # for an opening, whether each one raises the output
    flop:   bool = False            # the opening is a flip-flop's clock edge

    @property
    def opening(self):
        return self.kind != "combinational"

    @property
    def side_text(self):
        if self.opening:
            return ", ".join(f"{pin}:{value} for {'rise' if rising else 'fall'}"
                             for (pin, value), rising in zip(self.side, self.rising))
        return " ".join(f"{pin}:{value}" for pin, value in self.side) or "-"

    @property
    def net(self):
        return f"c{self.index}"

    def windows(self):
        """(key, input edge, start, end, output level at the end) of each measured window, in time order."""
        if not self.opening:
            return (("fall", "fall", FIRST, FIRST + HALF, self.after_fall),
                    ("rise", "rise", FIRST + HALF, STOP, self.after_rise))
        found, moment = [], FIRST + (PRIMED if self.flop else 0.0)
        for rising in self.rising:
            opening = moment + CLOSED + LEAD
            found.append(("rise" if rising else "fall", "rise", opening, opening + HALF, int(rising)))
            moment = opening + HALF
        return tuple(found)

    def stop(self):
        return max(window[3] for window in self.windows())


def cases(cells, ports):
    """Every arc and sensitive side state of the cells in `ports` that have logic, in netlist order."""
    if DRIVER not in ports:
        raise RiseFallError(f"{DRIVER}, the driver and load of every arc, is not in the netlist")
    found = []
    for name in ports:
        if name not in cells:
            raise RiseFallError(f"{name} is in the netlist but has no entry in the library's cell functions")
        cell = cells[name]
        if cell.role != "logic":
            continue
        check_ports(cell, ports[name])
        for arc in cell.arcs():
            if arc.kind != "combinational":
                found.append(opening_case(len(found) + 1, cell, arc))
                continue
            for state in arc.states:
                side = dict(state)
                found.append(Case(len(found) + 1, name, arc.input, arc.output, tuple(state),
                                  cell.level(arc.output, cell.settled({**side, arc.input: 0})),
                                  cell.level(arc.output, cell.settled({**side, arc.input: 1}))))
    if not found:
        raise RiseFallError(f"no cell with logic in the netlist ({', '.join(ports) or 'empty'})")
    return found


def opening_case(index, cell, arc):
    """The latch opens, or the flip-flop's clock rises, once in each state of its data, each time with the other
    value stored before."""
    data = cell.storage.data
    if len(arc.states) != 2 or any(len(state) != 1 or state[0][0] != data for state in arc.states):
        raise RiseFallError(f"{cell.name} {arc.input}->{arc.output}: the openings depend on inputs other than "
                            f"{data}, which the bench does not set")
    rising = tuple(sense == "positive_unate" for sense in arc.senses)
    if set(rising) != {True, False}:
        raise RiseFallError(f"{cell.name} {arc.input}->{arc.output} does not switch its output both ways")
    side = tuple(state[0] for state in arc.states)
    return Case(index, cell.name, arc.input, arc.output, side, 0, 1, arc.kind, rising, bool(cell.flop))


def check_ports(cell, ports):
    pins = set(cell.inputs) | set(cell.outputs)
    missing = [pin for pin in (*cell.inputs, *cell.outputs, *cell.supplies) if pin not in ports]
    if missing:
        raise RiseFallError(f"{cell.name} in the netlist has no port {', '.join(missing)}")
    unknown = [port for port in ports if port not in pins and port not in SUPPLY]
    if unknown:
        raise RiseFallError(f"{cell.name} port {', '.join(unknown)} is neither a pin nor a supply")


# ---- deck ------------------------------------------------------------------------------------------------------

def instance(name, cell, ports, nets):
    return f"X{name} " + " ".join(SUPPLY[port] if port in SUPPLY else nets[port] for port in ports) + f" {cell}"


def level(value):
    return "{vdd}" if value else "0"


def circuit(case, ports):
    net = case.net
    source, pin, out = f"{net}_source", f"{net}_pin", f"{net}_out"
    lines = [f"* {case.cell} {case.input}->{case.output} side {case.side_text}"]
    if case.opening:
        lines += opening_sources(case)
    else:
        lines.append(f"V{net} {source} 0 pwl(0 0 {FIRST:g} 0 {FIRST + RAMP:g} {{vdd}} "
                     f"{FIRST + HALF:g} {{vdd}} {FIRST + HALF + RAMP:g} 0)")
    lines.append(instance(f"{net}_driver", DRIVER, ports[DRIVER], {"A": source, "Y": pin}))

    nets = {case.input: pin}
    for side, value in case.side:
        nets[side] = f"{net}_side_{side}"
        if not case.opening:
            lines.append(f"V{net}_side_{side} {nets[side]} 0 {level(value)}")
    for output in logic_outputs(case, ports):
        nets[output] = out if output == case.output else f"{net}_open_{output}"
    lines.append(instance(f"{net}_dut", case.cell, ports[case.cell], nets))

    for load in range(1, LOADS + 1):
        lines.append(instance(f"{net}_load{load}", DRIVER, ports[DRIVER], {"A": out, "Y": f"{net}_load{load}_y"}))
    return lines


def opening_sources(case):
    """The driver's input (the enable or clock inverted) and the data source of a latch's openings or a flip-flop's
    clock edges.

    The latch starts open with the data that stores the other value than the first opening's. The flip-flop starts
    with its clock low and that data, and its clock rises at FIRST to store it. Each closing, or fall of the clock,
    is followed CLOSED later by the data of the next opening.
    """
    net = case.net
    enable = [0.0, "0"]
    closing = FIRST
    if case.flop:
        enable = [0.0, "{vdd}", FIRST, "{vdd}", FIRST + RAMP, "0"]
        closing = FIRST + PRIMED
    data, first = case.side[0]
    data_points = [0.0, level(1 - first)]
    for (_, value), (_, _, opening, end, _) in zip(case.side, case.windows()):
        enable += [closing, "0", closing + RAMP, "{vdd}", opening, "{vdd}", opening + RAMP, "0"]
        moved = closing + CLOSED
        data_points += [moved, data_points[-1], moved + RAMP, level(value)]
        closing = end
    enable_text, data_text = (" ".join(f"{value:g}" if isinstance(value, float) else value for value in points)
                              for points in (enable, data_points))
    return [f"V{net} {net}_source 0 pwl({enable_text})", f"V{net}_side_{data} {net}_side_{data} 0 pwl({data_text})"]


def logic_outputs(case, ports):
    return [port for port in ports[case.cell] if port not in SUPPLY and port != case.input
            and port not in dict(case.side)]


def measures(case, vdd):
    """Control lines for one case. A combinational input falls first, then rises; an enable rises in each window."""
    net = case.net
    pin, out = f"v({net}_pin)", f"v({net}_out)"
    half, low, high = HALFWAY * vdd, LOW * vdd, HIGH * vdd
    lines = []
    for key, edge, start, end, level in case.windows():
        out_edge = "rise" if level else "fall"
        name = f"{net}_{key}"
        first, second = (low, high) if edge == "rise" else (high, low)
        out_first, out_second = (low, high) if level else (high, low)
        lines += [
            f"meas tran {name}_delay trig {pin} val={half:g} td={start:g} {edge}=1 "
            f"targ {out} val={half:g} td={start:g} {out_edge}=1",
            f"meas tran {name}_input_slew trig {pin} val={first:g} td={start:g} {edge}=1 "
            f"targ {pin} val={second:g} td={start:g} {edge}=1",
            f"meas tran {name}_output_slew trig {out} val={out_first:g} td={start:g} {out_edge}=1 "
            f"targ {out} val={out_second:g} td={start:g} {out_edge}=1",
            f"meas tran {name}_level find {out} at={end:g}",
        ]
    lines.append(f"meas tran {net}_supply find v(vdd) at={FIRST:g}")
    for key in KEYS:
        lines.append(f'echo "RESULT {case.index} {key} $&{net}_{key}"')
    return lines


def deck(corner, vdd, header, netlist, all_cases, ports):
    lines = [f"* rise and fall delays at a four-inverter load, corner {corner}",
             f'.include "{header}"',
             f'.include "{netlist}"',
             "",
             "Vsupply vdd 0 {vdd}",
             ""]
    for case in all_cases:
        lines += circuit(case, ports) + [""]
    stop = max(case.stop() for case in all_cases)
    lines += [".control", f"tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g}"]
    for case in all_cases:
        lines += measures(case, vdd)
    lines += [f'echo "{CLOSING}"', "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ---- results ---------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    delay:        float         # s, input 50 % to output 50 %
    input_slew:   float         # s, 20 % to 80 % at the cell's input pin
    output_slew:  float
    input_edge:   str


@dataclass(frozen=True)
class Measured:
    case: Case
    rise: Edge                  # output rising
    fall: Edge

    @property
    def ratio(self):
        if self.rise.delay <= 0 or self.fall.delay <= 0:
            raise RiseFallError(f"{self.case.cell} {self.case.input}->{self.case.output} side "
                                f"{self.case.side_text}: delay {self.rise.delay * 1e12:.1f} ps rising, "
                                f"{self.fall.delay * 1e12:.1f} ps falling, no ratio can be taken")
        return self.rise.delay / self.fall.delay


def parse_output(text, all_cases):
    """Values of every RESULT line, by case index and key."""
    values = tools.read_results(text, CLOSING, RiseFallError)
    for case in all_cases:
        for key in KEYS:
            if (case.index, key) not in values:
                raise RiseFallError(f"no {key} for {case.cell} {case.input}->{case.output} side "
                                    f"{case.side_text} in the ngspice output")
    return values


def measured(values, all_cases, vdd):
    results = []
    for case in all_cases:
        supply = values[(case.index, "supply")]
        if abs(supply - vdd) > 1e-4 * vdd:
            raise RiseFallError(f"the deck ran at VDD {supply:g} V, the corner is at {vdd:g} V")

        edges = {}
        for key, edge, _, _, level in case.windows():
            settled = values[(case.index, f"{key}_level")]
            if abs(settled - level * vdd) > SETTLED * vdd:
                raise RiseFallError(f"{case.cell} {case.output} sits at {settled:.3f} V after its "
                                    f"{case.input} {edge}s with side {case.side_text}, not at {level}")
            out_edge = "rise" if level else "fall"
            edges[out_edge] = Edge(values[(case.index, f"{key}_delay")],
                                   values[(case.index, f"{key}_input_slew")],
                                   values[(case.index, f"{key}_output_slew")], edge)
        if set(edges) != {"rise", "fall"}:
            raise RiseFallError(f"{case.cell} {case.input}->{case.output} side {case.side_text} does not switch "
                                "its output both ways")
        results.append(Measured(case, edges["rise"], edges["fall"]))
    return results


def distance(ratio):
    return max(ratio, 1 / ratio)


def farthest(results):
    """The result whose ratio lies farthest from 1, the first one on a tie."""
    worst = None
    for result in results:
        if worst is None or distance(result.ratio) > distance(worst.ratio):
            worst = result
    return worst


def worst_by_output(results):
    grouped = {}
    for result in results:
        grouped.setdefault((result.case.cell, result.case.output), []).append(result)
    return {key: farthest(group) for key, group in grouped.items()}


def arc_line(result):
    case = result.case
    kind = f" {case.kind}" if case.opening else ""
    return (f"arc {case.cell} {case.input}->{case.output}{kind} side {case.side_text} "
            f"rise {result.rise.delay * 1e12:.1f} ps fall {result.fall.delay * 1e12:.1f} ps "
            f"ratio {result.ratio:.4f}")


def report_lines(results):
    """Arc lines, then each output's worst arc and its figure."""
    lines = [arc_line(result) for result in results]
    for (cell, output), worst in worst_by_output(results).items():
        lines.append(f"worst of {cell} {output}: " + arc_line(worst))
        lines.append(f"{cell}_{output}_ratio = {worst.ratio:.6f}")
        if (cell, output) == IMBALANCE:
            imbalance = (worst.rise.delay - worst.fall.delay) * 1e12
            lines.append(f"{cell}_{output}_imbalance_ps = {imbalance:.3f}")
    return lines


def record(results, settings):
    def edge(item):
        return {"delay_ps":       round(item.delay * 1e12, 3),
                "input_edge":     item.input_edge,
                "input_slew_ps":  round(item.input_slew * 1e12, 3),
                "output_slew_ps": round(item.output_slew * 1e12, 3)}

    return {
        "corner":  settings.corner,
        "process": settings.process,
        "vdd":     settings.vdd,
        "temp":    settings.temp,
        "load":    f"{LOADS} {DRIVER} inputs",
        "driver":  DRIVER,
        "arcs": [arc_record(result, edge) for result in results],
    }


def arc_record(result, edge):
    """An opening's side inputs differ between its edges, so they are given with each edge."""
    case = result.case
    found = {"cell":        case.cell,
             "input":       case.input,
             "output":      case.output,
             "timing_type": case.kind,
             "side":        {} if case.opening else dict(case.side),
             "rise":        edge(result.rise),
             "fall":        edge(result.fall),
             "ratio":       result.ratio}
    if case.opening:
        for (pin, value), rising in zip(case.side, case.rising):
            found["rise" if rising else "fall"]["side"] = {pin: value}
    return found


# ---- bench -----------------------------------------------------------------------------------------------------

Settings = tools.BenchSettings


def run(settings, cells=None):
    for path in (settings.header, settings.netlist):
        if not path.is_file():
            raise RiseFallError(f"{path}: no such file")
    cells = logic.load() if cells is None else cells
    ports = subcircuits(settings.netlist.read_text(errors="replace"))
    all_cases = cases(cells, ports)

    text = deck(settings.corner, settings.vdd, settings.header, settings.netlist, all_cases, ports)
    output = tools.run_ngspice(text, settings.folder, DECK_NAME, TIMEOUT, RiseFallError, PDK_ROOT)

    values = parse_output(output, all_cases)
    results = measured(values, all_cases, settings.vdd)
    (settings.folder / REPORT).write_text(json.dumps(record(results, settings), indent=2) + "\n")
    return results


def main(environment=None):
    environment = os.environ if environment is None else environment
    started = time.monotonic()
    try:
        settings = Settings.from_environment(environment, RiseFallError)
        results = run(settings)
        lines = report_lines(results)
    except (RiseFallError, NetlistError, logic.LogicError) as error:
        print(f"rise_fall: error: {error}", file=sys.stderr)
        return 1

    print(f"corner {settings.corner}, VDD {settings.vdd:g} V, {settings.temp:g} C, load {LOADS} {DRIVER}, "
          f"driver {DRIVER}, {len(results)} arc states in {time.monotonic() - started:.1f} s")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
