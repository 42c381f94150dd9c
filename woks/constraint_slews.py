# ---------------------------------------------------------------------------------------------------------------
# constraint_slews.py                   Liberty constraints tried on the cell over allowed slews
# ---------------------------------------------------------------------------------------------------------------

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import logic, tools
from .characterize import constraints, liberty
from .characterize.constraints import Check, ConstraintError
from .characterize.grid import GridError
from .characterize.jobs import CharacterizeError
from .characterize.liberty import LibertyError
from .netlist import NetlistError

PDK_ROOT  = os.environ.get("PDK_ROOT", "/opt/pdk")

# (clock, data) slews in ns, 20 % to 80 % of straight ramps. The first three are a slow clock at 1.6 and 3 ns and slow
# data at 3 ns; the rest lie between the characteriser's index entries on one or both pins, where a timer
# interpolates.
CASES     = ((1.6, 0.2), (3.0, 0.2), (0.2, 3.0),
             (0.3, 0.2), (0.9, 0.2), (2.1, 0.2), (0.2, 0.1), (0.2, 0.6), (0.2, 2.1),
             (1.6, 1.6), (0.5, 0.4))

# Every trial is read this long after the last input ramp has ended: at least 8 ns after the clock's 50 % point
SETTLE    = 6e-9           # s
TEMPLATE  = ("related_pin_transition", "constrained_pin_transition")
VOLTAGE_ERROR = 1e-6       # V between the Liberty's nom_voltage and the corner's
TEMP_ERROR = 1e-6          # C


class SlewError(Exception):
    pass


# ---- what the Liberty gives ------------------------------------------------------------------------------------

@dataclass
class Trial:
    """One constraint of one cell at one pair of slews, tried at the Liberty's figure."""
    check:    Check
    liberty:  float            # ns, as a timer reads the table
    beyond:   bool = False     # a slew past its pin's max_transition, which a timer flags itself
    wrong:    list = field(default_factory=list)
    done:     bool = False

    @property
    def failed(self):
        return bool(self.wrong)

    def label(self):
        return f"{self.check.label()}: Liberty {self.liberty * 1e3:.1f} ps"


def read_library(path, corner, vdd, temp):
    """The parsed Liberty file of `corner`, which must be at the corner's voltage and temperature."""
    try:
        library = liberty.read(Path(path).read_text())
        voltage, temperature = float(library.value("nom_voltage")), float(library.value("nom_temperature"))
    except (OSError, ValueError, LibertyError) as error:
        raise SlewError(f"{path}: {error}") from error
    if abs(voltage - vdd) > VOLTAGE_ERROR or abs(temperature - temp) > TEMP_ERROR:
        raise SlewError(f"{path} is at {voltage:g} V and {temperature:g} C, corner {corner} at {vdd:g} V and "
                        f"{temp:g} C")
    return library


def template_axes(library, group):
    """A constraint table's template must index the clock's slew first and the data's second."""
    name = group.names[0] if group.names else None
    try:
        template = library.one("lu_table_template", name)
        axes = (template.value("variable_1"), template.value("variable_2"))
    except LibertyError as error:
        raise SlewError(f"constraint template {name}: {error}") from error
    if tuple(axis.strip('"') for axis in axes) != TEMPLATE:
        raise SlewError(f"constraint template {name} indexes {axes}, expected {TEMPLATE}")


def figure(library, check):
    """The Liberty's setup, hold or least pulse width of `check`, in ns, read as a timer reads it."""
    clock, data = check.clock_slew * 1e9, check.data_slew * 1e9
    try:
        timing, name = constraints.liberty_group(library, check.cell, check.kind, check.value)
        if check.kind in ("setup", "hold"):
            template_axes(library, timing.one(name))
            return timing.table(name).extended(clock, data)
        return timing.curve(name).extended(clock)
    except (LibertyError, GridError) as error:
        raise SlewError(f"{check.cell.name} {check.kind}: {error}") from error


def max_transition(library, cell, pin):
    try:
        return float(library.one("cell", cell.name).one("pin", pin).value("max_transition"))
    except (ValueError, LibertyError) as error:
        raise SlewError(f"{cell.name} {pin}: {error}") from error


def trials(library, cell, cases=None):
    """Every trial of a latch or flip-flop: setup and hold of both values at each pair of slews, and each pulse
    width of both values at each clock slew, its data edges sharp."""
    storage = cell.storage
    if not storage:
        raise SlewError(f"{cell.name} is neither a latch nor a flip-flop")
    limits = {pin: max_transition(library, cell, pin) for pin in (storage.clock, storage.data)}
    found, widths = [], []
    for clock, data in cases or CASES:
        for kind in constraints.kinds(cell):
            paired = kind in ("setup", "hold")
            if not paired and clock in widths:
                continue
            slew = data * 1e-9 if paired else constraints.SHARP
            beyond = clock > limits[storage.clock] or (paired and data > limits[storage.data])
            for value in (1, 0):
                check = Check(cell, kind, value, clock * 1e-9, slew)
                found.append(Trial(check, figure(library, check), beyond))
        widths.append(clock)
    return found


# ---- simulation ------------------------------------------------------------------------------------------------

def file_name(number):
    return f"trial{number:03d}.txt"


def plans(found, vdd):
    return [(trial.check, constraints.stimulus(trial.check, trial.liberty * 1e-9, vdd, SETTLE), file_name(number))
            for number, trial in enumerate(found)]


def deck(cell, settings, found):
    text = "\n".join([f"* {cell.name} constraints at the Liberty's figures, corner {settings.corner}",
                      f'.include "{settings.header}"', f'.include "{settings.netlist}"',
                      *constraints.circuit(cell, settings.netlist), ".end", ""])
    return constraints.batch(text, plans(found, settings.vdd))


def judge(found, folder, vdd):
    """Every trial must leave Q and every storage node at the new value's rail."""
    for trial, (check, plan, name) in zip(found, plans(found, vdd)):
        waves = constraints.load(Path(folder) / name, check, plan)
        trial.wrong = constraints.held(waves, check, plan, vdd)
        trial.done = True


def simulate(cell, settings, found, run=None):
    folder = settings.folder / cell.name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("trial*.txt"):
        stale.unlink()
    run = run or (lambda text: tools.run_ngspice(text, folder, "trials", constraints.TIMEOUT, SlewError, PDK_ROOT))
    tried = [trial for trial in found if not trial.beyond]
    output = run(deck(cell, settings, tried))
    try:
        constraints.batch_log(output, plans(tried, settings.vdd))
        judge(tried, folder, settings.vdd)
    except ConstraintError as error:
        raise SlewError(f"{folder / 'trials.log'}: {error}") from error
    return found


# ---- report ----------------------------------------------------------------------------------------------------

def report_lines(found):
    lines, failures, tried, beyond = [], 0, 0, 0
    for trial in found:
        if trial.beyond:
            beyond += 1
            lines.append(f"beyond max_transition, not tried: {trial.label()}")
            continue
        if not trial.done:
            raise SlewError(f"{trial.label()} was never judged")
        tried += 1
        if trial.failed:
            failures += 1
            lines.append(f"FAIL {trial.label()}: {', '.join(trial.wrong)}")
        else:
            lines.append(f"pass {trial.label()}")
    if not tried:
        raise SlewError("no trial lies within the pins' max_transition")
    return lines + [f"failures = {failures}", f"trials = {tried}", f"beyond_max_transition = {beyond}"]


def liberty_paths(pairs):
    paths = {}
    for pair in pairs:
        corner, separator, path = pair.partition("=")
        if not separator or not corner or not path:
            raise SlewError(f"--lib {pair!r} is not CORNER=PATH")
        if corner in paths:
            raise SlewError(f"--lib names corner {corner} twice")
        paths[corner] = path
    return paths


def main(arguments=None, environment=None):
    parser = argparse.ArgumentParser(prog="python3 -m woks.constraint_slews")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", action="append", required=True, metavar="CORNER=PATH")
    args = parser.parse_args(arguments)
    environment = os.environ if environment is None else environment
    started = time.monotonic()
    try:
        settings = tools.BenchSettings.from_environment(environment, SlewError)
        paths = liberty_paths(args.lib)
        if settings.corner not in paths:
            raise SlewError(f"no --lib for corner {settings.corner}")
        library = read_library(paths[settings.corner], settings.corner, settings.vdd, settings.temp)
        cells = logic.load()
        unknown = [name for name in args.cells if name not in cells]
        if unknown:
            raise SlewError(f"{', '.join(unknown)} not in library.toml")
        chosen = [(cells[name], trials(library, cells[name])) for name in args.cells]
        with ThreadPoolExecutor(max_workers=len(chosen)) as pool:
            done = list(pool.map(lambda item: simulate(item[0], settings, item[1]), chosen))
        lines = report_lines([trial for found in done for trial in found])
    except (OSError, SlewError, CharacterizeError, NetlistError, logic.LogicError) as error:
        print(f"constraint_slews: error: {error}", file=sys.stderr)
        return 1
    print(f"corner {settings.corner}, VDD {settings.vdd:g} V, {settings.temp:g} C, {', '.join(args.cells)}, read "
          f"{SETTLE * 1e9:g} ns after the last ramp, in {time.monotonic() - started:.1f} s")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
