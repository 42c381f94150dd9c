# ---------------------------------------------------------------------------------------------------------------
# crosscheck.py                         second calculations of library figures
# ---------------------------------------------------------------------------------------------------------------

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from .characterize import liberty
from .characterize.grid import GridError
from .characterize.liberty import LibertyError

# A rising output draws C VDD^2 from the supply for its load, so rise_power + C VDD^2 over C VDD^2 is 1 plus the
# cell's own share, 3 to 4 % for INV_1 at its largest load and sharpest slew. Double the energy gives 2, and the load
# subtracted on the wrong edge gives 0 and a fall share of -1.
ENERGY_BAND = (1.0, 1.1)
FALL_SHARE  = 0.1

# The bench's load is four INV_1 inputs, whose charge arrives late in the edge as their own outputs switch, and its
# input is an INV_1 edge rather than a straight ramp. At tt the output falls 13 % sooner and both edges slew 16 to
# 17 % slower than the table gives for the same total charge. A linear 21.95 fF load in the same deck lands within
# 5 % of the table. At ss the slews are 16 to 18 % slower. Half or double a delay or slew lies far outside.
DELAY_TOLERANCE = 0.25
SLEW_TOLERANCE  = 0.25
LOADS = 4
LOAD_CELL = ("INV_1", "A")


class CrossCheckError(Exception):
    pass


@dataclass(frozen=True)
class Comparison:
    name:     str
    measured: float
    expected: float
    low:      float
    high:     float

    @property
    def ratio(self):
        return self.measured / self.expected

    @property
    def passed(self):
        return self.low <= self.ratio <= self.high

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        return (f"{verdict}  {self.name}: {self.measured:.5g} against {self.expected:.5g}, "
                f"ratio {self.ratio:.4f} (allowed {self.low:g} to {self.high:g})")


def read_library(path):
    try:
        return liberty.read(Path(path).read_text())
    except OSError as error:
        raise CrossCheckError(f"cannot read {path}: {error}") from error


def related_group(library, kind, cell, output, related):
    pin = library.one("cell", cell).one("pin", output)
    found = [group for group in pin.find(kind) if group.attributes.get("related_pin") == related]
    if len(found) != 1:
        raise CrossCheckError(f"{cell} {output}: {len(found)} {kind} groups from {related}")
    return found[0]


def voltage(library):
    try:
        return float(library.value("nom_voltage"))
    except ValueError as error:
        raise CrossCheckError(f"nom_voltage is not a number: {error}") from error


# ---- energy against C V^2 --------------------------------------------------------------------------------------

def energy(library, cell="INV_1", output="Y", related="A"):
    """Rise and fall energy at the sharpest slew and the largest load, against that load's C VDD^2."""
    group = related_group(library, "internal_power", cell, output, related)
    rise, fall = group.table("rise_power"), group.table("fall_power")
    load = rise.index_2[-1]
    charge_energy = load * voltage(library) ** 2
    return [Comparison(f"{cell} {related}->{output} rise energy + C VDD^2 at {load:g} pF",
                       rise.values[0][-1] + charge_energy, charge_energy, *ENERGY_BAND),
            Comparison(f"{cell} {related}->{output} fall energy + C VDD^2 at {load:g} pF, which charges no load",
                       fall.values[0][-1] + charge_energy, charge_energy, 1 - FALL_SHARE, 1 + FALL_SHARE)]


# ---- rise/fall bench against the tables ------------------------------------------------------------------------

def bench_load(library):
    cell, pin = LOAD_CELL
    try:
        return LOADS * float(library.one("cell", cell).one("pin", pin).value("capacitance"))
    except ValueError as error:
        raise CrossCheckError(f"{cell} {pin} capacitance is not a number: {error}") from error


def delays(library, report):
    """Each delay and output slew of the rise/fall bench against the table at its input slew and load."""
    load = bench_load(library)
    arcs = report.get("arcs")
    if not arcs:
        raise CrossCheckError("the bench report lists no arcs")
    results = []
    for arc in arcs:
        try:
            cell, source, output = arc["cell"], arc["input"], arc["output"]
            side = ",".join(f"{pin}={value}" for pin, value in sorted(arc["side"].items()))
            if not side:
                side = "side input per edge" if arc.get("timing_type") == "rising_edge" else "no side input"
            edges = [(edge, arc[edge]) for edge in ("rise", "fall")]
        except (KeyError, AttributeError, TypeError) as error:
            raise CrossCheckError(f"bench report entry {arc!r} lacks {error}") from error
        group = related_group(library, "timing", cell, output, source)
        for edge, figures in edges:
            try:
                slew = float(figures["input_slew_ps"]) / 1000
                delay = float(figures["delay_ps"]) / 1000
                output_slew = float(figures["output_slew_ps"]) / 1000
            except (KeyError, TypeError, ValueError) as error:
                raise CrossCheckError(f"{cell} {edge} entry lacks a figure: {error}") from error
            try:
                table_delay = group.table(f"cell_{edge}").lookup(slew, load)
                table_slew = group.table(f"{edge}_transition").lookup(slew, load)
            except GridError as error:
                raise CrossCheckError(f"{cell} {source}->{output} {edge}: {error}") from error
            label = f"{cell} {source}->{output} ({side}) {edge} at {slew * 1000:.1f} ps, {load * 1000:.2f} fF"
            results.append(Comparison(f"{label} delay", delay, table_delay,
                                      1 - DELAY_TOLERANCE, 1 + DELAY_TOLERANCE))
            results.append(Comparison(f"{label} output slew", output_slew, table_slew,
                                      1 - SLEW_TOLERANCE, 1 + SLEW_TOLERANCE))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m woks.crosscheck")
    parser.add_argument("--lib", required=True, help="Liberty file of the bench's corner")
    parser.add_argument("--bench", required=True, help="rise_fall.json of a sign-off run at that corner")
    args = parser.parse_args(argv)

    try:
        library = read_library(args.lib)
        try:
            report = json.loads(Path(args.bench).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise CrossCheckError(f"cannot read {args.bench}: {error}") from error
        comparisons = energy(library) + delays(library, report)
    except (CrossCheckError, LibertyError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    for comparison in comparisons:
        print(comparison.line())
    failed = [comparison for comparison in comparisons if not comparison.passed]
    print(f"{len(comparisons) - len(failed)} of {len(comparisons)} second calculations agree")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
