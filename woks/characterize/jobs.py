# ---------------------------------------------------------------------------------------------------------------
# jobs.py                               ngspice decks and their measurements
# ---------------------------------------------------------------------------------------------------------------

import os
import re
from dataclasses import dataclass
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
    nets = []
    for pin in pins:
        if pin in POWER:
            nets.append(pin.lower())
        elif pin in job.cell.inputs or pin in job.cell.outputs:
            nets.append(pin.lower())
        else:
            raise CharacterizeError(f"{job.cell.name}: port {pin} is neither a supply nor a pin of library.toml")
    lines.append(f"xdut {' '.join(nets)} {job.cell.name}")

    source = source_name(job.arc.input)
    load = f"cload_{job.arc.output.lower()}"
    vectors = f"v({job.arc.input.lower()}) v({job.arc.output.lower()}) i(vpwr) i(vpb) i({source})"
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


def measure_point(waves, job, point, vdd):
    _, windows, _ = edges(point, job.cell.drive, vdd)
    signal = waves.time
    source = waves[f"v({job.arc.input.lower()})"]
    output = waves[f"v({job.arc.output.lower()})"]
    supply = waves["i(vpwr)"] + waves["i(vpb)"]
    drive = waves[f"i({source_name(job.arc.input)})"]

    results = []
    for input_rising, (start, stop) in zip((True, False), windows):
        output_rising = input_rising != job.inverting
        measure.settled(signal, output, vdd, output_rising, stop)
        results.append(Edge(
            input_rising, output_rising,
            measure.delay(signal, source, output, vdd, input_rising, output_rising, start, stop),
            measure.slew(signal, output, vdd, output_rising, start, stop),
            -vdd * measure.integral(signal, supply, start, stop),
            -measure.integral(signal, drive, start, stop),
            stop - start))
    return results


def run_timing(job, corner, folder):
    folder = Path(folder)
    run_deck(timing_deck(job, corner), folder, len(job.points))
    results = []
    for number, point in enumerate(job.points):
        path = folder / f"point{number:03d}.txt"
        waves = measure.read_wrdata(path)
        expected = {f"v({job.arc.input.lower()})", f"v({job.arc.output.lower()})", "i(vpwr)", "i(vpb)",
                    f"i({source_name(job.arc.input)})"}
        if set(waves.vectors) != expected:
            raise CharacterizeError(f"{path}: vectors {sorted(waves.vectors)}, expected {sorted(expected)}")
        try:
            results.append(measure_point(waves, job, point, corner.vdd))
        except MeasureError as error:
            raise CharacterizeError(f"{job.name} point {number} (slew {point.slew:g} s, load {point.load:g} F): "
                                    f"{error}") from error
    return results


# ---- leakage ---------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Leakage:
    cells:    tuple             # woks.logic.Cell
    netlists: dict              # cell name: extracted netlist


def leakage_deck(job, corner):
    lines = [f"* leakage at {corner.name}"]
    lines += header(corner, [job.netlists[cell.name] for cell in job.cells])
    control = [".control", "option gmin=1e-15"]
    for cell in job.cells:
        prefix = cell.name.lower()
        nets = []
        for pin in ports(job.netlists[cell.name], cell.name):
            if pin in ("VPWR", "VPB"):
                lines.append(f"v{prefix}_{pin.lower()} {prefix}_{pin.lower()} 0 {{vdd}}")
            elif pin in ("VGND", "VNB"):
                lines.append(f"v{prefix}_{pin.lower()} {prefix}_{pin.lower()} 0 0")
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
        for number, state in enumerate(cell.states()):
            for pin, value in state.items():
                control.append(f"alter v{prefix}_{pin.lower()} = {corner.vdd if value else 0:g}")
            control += ["op", f"let power = -({' + '.join(supplies)}) * {corner.vdd:g}",
                        f"echo LEAKAGE {cell.name} {number} $&power"]
    lines += control + [f"echo {DONE}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_leakage(job, corner, folder):
    """Leakage power (W) of every cell in every input state, by state number."""
    text = run_deck(leakage_deck(job, corner), folder, 0)
    found = {}
    for line in text.splitlines():
        match = LEAKAGE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(3))
        except ValueError:
            raise CharacterizeError(f"leakage line {line.strip()!r} holds no number") from None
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
