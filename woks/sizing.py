# ---------------------------------------------------------------------------------------------------------------
# sizing.py                             balanced pull-up to pull-down width ratio
# ---------------------------------------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

from . import tools

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK      = os.environ.get("PDK", "sky130A")
MODELS   = f"{PDK}/libs.tech/combined/sky130.lib.spice"
BENCH    = Path("benches/sizing.sp")
COMMAND  = "python -m woks.sizing --out build/sizing --report build/doc/sizing.rst"
TIMEOUT  = 600            # s, a guard against a hung ngspice only

# name: (model library section, VDD in V, temperature in C), as in the specification's corners
CORNERS = {
    "tt": ("tt", 3.30, 25),
    "ss": ("ss", 3.00, 100),
}
ROW_CORNER = "tt"

N_MODEL   = "sky130_fd_pr__nfet_g5v0d10v5"
P_MODEL   = "sky130_fd_pr__pfet_g5v0d10v5"
N_WIDTH   = 0.75          # um
ROW_CELL  = Path(__file__).resolve().parents[1] / "cdl" / "INV_1.cdl"
CDL_WIDTH = re.compile(r"^X\S*\s.*sky130_fd_pr__([np])fet_g5v0d10v5\s.*\bw=([0-9.]+)", re.IGNORECASE | re.MULTILINE)
LENGTH    = 0.5           # um
DIFFUSION = 0.285         # um of diffusion past the gate, to the end contact
RATIO_STEP = Decimal("0.05")
GRID       = Decimal("0.005")

# Width bin edges of the p-channel model in um. The fits on either side of an edge do not meet, so the delays
# step where Wp crosses one.
P_BIN_EDGES = (1.0, 3.0, 7.0)

# Input of the driver, the same straight ramp as in the bench
RAMP       = 100e-12      # s
RISE_START = 1e-9         # s
FALL_START = 4e-9         # s
STOP       = 7e-9         # s
MAX_STEP   = 10e-12       # s

# The second run must give the sweep's delays within this share. Halving or doubling Wp moves a delay by more than
# 10 %, and swapping the edges at the first sweep point moves both by about a third.
TOLERANCE = 0.02

CLOSING   = "SIZING_DONE"
POINT     = re.compile(r"^POINT\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
SUPPLY    = re.compile(r"^SUPPLY\s+(\S+)\s*$")
SWEEP     = re.compile(r"^\s*foreach\s+width\s+(.+?)\s*$", re.IGNORECASE)
MEASURE   = re.compile(r"^\s*(tplh|tphl)_(balanced|first)\s*=\s*(\S+)", re.IGNORECASE)

# corner lines of the bench
LIB_LINE    = re.compile(r"^\.lib\s+(\S*sky130\.lib\.spice)\s+(\w+)\s*$", re.IGNORECASE)
TEMP_LINE   = re.compile(r"^\.temp\s+\S+\s*$", re.IGNORECASE)
SUPPLY_LINE = re.compile(r"^\.param\s+supply\s*=\s*\S+\s*$", re.IGNORECASE)
PARAM_LINE  = re.compile(r"^\.param\s+(.*)$", re.IGNORECASE)


class SizingError(Exception):
    pass


# ---- bench -----------------------------------------------------------------------------------------------------

def replace_one(lines, pattern, new, what):
    found = [index for index, line in enumerate(lines) if pattern.match(line.strip())]
    if len(found) != 1:
        raise SizingError(f"the bench has {len(found)} {what} line(s), expected exactly one")
    lines[found[0]] = new(lines[found[0]].strip())


def parameters(text):
    values = {}
    for line in text.splitlines():
        match = PARAM_LINE.match(line.strip())
        if not match:
            continue
        for item in match.group(1).split():
            name, _, value = item.partition("=")
            values[name.lower()] = value
    return values


def sweep_widths(text):
    """The p-channel widths of the bench's foreach loop, in um."""
    found = [SWEEP.match(line) for line in text.splitlines() if SWEEP.match(line)]
    if len(found) != 1:
        raise SizingError(f"the bench has {len(found)} 'foreach width' line(s), expected exactly one")
    try:
        widths = [float(value) for value in found[0].group(1).split()]
    except ValueError as error:
        raise SizingError(f"cannot read the sweep '{found[0].group(0).strip()}'") from error
    if len(widths) < 2 or any(later <= earlier for earlier, later in zip(widths, widths[1:])):
        raise SizingError(f"the sweep {widths} does not rise in two points or more")
    return widths


def corner_deck(text, corner):
    """The bench with the models, temperature and supply of `corner`."""
    if corner not in CORNERS:
        raise SizingError(f"unknown corner {corner}")
    section, vdd, temp = CORNERS[corner]

    width = parameters(text).get("wn")
    try:
        if width is None or float(width) != N_WIDTH:
            raise ValueError
    except ValueError:
        raise SizingError(f"the bench sets wn={width}, expected {N_WIDTH}") from None

    lines = text.splitlines()
    replace_one(lines, LIB_LINE, lambda line: f".lib {LIB_LINE.match(line).group(1)} {section}", ".lib")
    replace_one(lines, TEMP_LINE, lambda line: f".temp {temp}", ".temp")
    replace_one(lines, SUPPLY_LINE, lambda line: f".param supply={vdd}", ".param supply")
    return "\n".join(lines) + "\n"


# ---- sweep -----------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    width: float              # Wp in um
    tplh:  float              # s
    tphl:  float              # s

    @property
    def skew(self):
        return self.tplh - self.tphl


@dataclass(frozen=True)
class Balance:
    width: float              # Wp in um at which tplh = tphl
    tplh:  float              # s, interpolated
    tphl:  float              # s, interpolated
    below: Point
    above: Point

    @property
    def ratio(self):
        return self.width / N_WIDTH


@dataclass(frozen=True)
class Sweep:
    corner:  str
    supply:  float
    points:  tuple
    balance: Balance


def number(text, line):
    try:
        value = float(text)
    except ValueError as error:
        raise SizingError(f"cannot read '{line}'") from error
    if not math.isfinite(value):
        raise SizingError(f"cannot read '{line}'")
    return value


def parse_output(text, widths, supply):
    """One point for each of `widths`, in order, from the POINT lines of an ngspice log."""
    lines = [line.strip() for line in text.splitlines()]
    if CLOSING not in lines:
        raise SizingError(f"ngspice output has no {CLOSING} line, the run did not finish")
    errors = [line for line in lines if line.startswith("Error")]
    if errors:
        raise SizingError(f"ngspice reported '{errors[0]}'")

    supplies = [SUPPLY.match(line) for line in lines if line.startswith("SUPPLY")]
    if len(supplies) != 1 or supplies[0] is None:
        raise SizingError("ngspice output has no single readable SUPPLY line")
    printed = number(supplies[0].group(1), supplies[0].group(0))
    if abs(printed - supply) > 1e-6:
        raise SizingError(f"the bench ran at {printed} V, expected {supply} V")

    points = []
    for line in lines:
        if not line.startswith("POINT"):
            continue
        match = POINT.match(line)
        if not match:
            raise SizingError(f"cannot read '{line}'")
        width, tplh, tphl = (number(value, line) for value in match.groups())
        if tplh <= 0 or tphl <= 0:
            raise SizingError(f"no positive delay in '{line}'")
        points.append(Point(width, tplh, tphl))

    found = [round(point.width, 6) for point in points]
    if found != [round(width, 6) for width in widths]:
        missing = sorted(set(round(width, 6) for width in widths) - set(found))
        raise SizingError(f"ngspice gave points at {found} um, expected {list(widths)} um"
                          + (f", missing {missing}" if missing else ""))
    return tuple(points)


def interpolate(x, x0, y0, x1, y1):
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def balance(points):
    """Wp at which tplh - tphl crosses zero, falling from the narrow end, by linear interpolation."""
    if len(points) < 2:
        raise SizingError(f"{len(points)} point(s) cannot bracket a balance")

    crossings = []
    for index, point in enumerate(points):
        if point.skew == 0:
            crossings.append((index, index))
    for index, (below, above) in enumerate(zip(points, points[1:])):
        if below.skew * above.skew < 0:
            crossings.append((index, index + 1))

    if not crossings:
        sense = "slower" if points[0].skew > 0 else "faster"
        raise SizingError(f"tplh - tphl does not change sign from {points[0].width} to {points[-1].width} um "
                          f"(the rise stays {sense} than the fall), the balance lies outside the sweep")
    if len(crossings) > 1:
        places = ", ".join(f"{points[low].width}-{points[high].width}" for low, high in crossings)
        raise SizingError(f"tplh - tphl changes sign {len(crossings)} times (at {places} um), no single balance")

    low, high = crossings[0]
    below, above = points[low], points[high]
    if low == high:
        return Balance(below.width, below.tplh, below.tphl, below, above)
    if below.skew < 0:
        raise SizingError(f"tplh - tphl rises through zero between {below.width} and {above.width} um, "
                          "so a wider pull-up slows the rise and the edges are swapped")
    width = interpolate(0.0, below.skew, below.width, above.skew, above.width)
    return Balance(width,
                   interpolate(width, below.width, below.tplh, above.width, above.tplh),
                   interpolate(width, below.width, below.tphl, above.width, above.tphl),
                   below, above)


def at_width(points, width):
    """tplh and tphl at `width`, interpolated between the sweep points that bracket it."""
    for below, above in zip(points, points[1:]):
        if below.width <= width <= above.width:
            return (interpolate(width, below.width, below.tplh, above.width, above.tplh),
                    interpolate(width, below.width, below.tphl, above.width, above.tphl))
    raise SizingError(f"{width} um lies outside the sweep")


# ---- row ratio -------------------------------------------------------------------------------------------------

def row_ratio(ratio):
    """The balanced ratio rounded to 0.05, halves up."""
    steps = (Decimal(f"{ratio:.6f}") / RATIO_STEP).quantize(Decimal(1), rounding=ROUND_HALF_UP)
    return steps * RATIO_STEP


def row_width(ratio):
    """Wp of a row inverter of Wn = N_WIDTH at `ratio`, on the 0.005 um grid."""
    steps = (Decimal(str(N_WIDTH)) * Decimal(ratio) / GRID).quantize(Decimal(1), rounding=ROUND_HALF_UP)
    return steps * GRID


# ---- ngspice ---------------------------------------------------------------------------------------------------

def models():
    path = Path(PDK_ROOT) / MODELS
    if not path.is_file():
        raise SizingError(f"{path}: no such file")
    return path


def run_ngspice(text, out_dir, name):
    return tools.run_ngspice(text, out_dir, name, TIMEOUT, SizingError, PDK_ROOT)


def run_sweep(corner, bench_text, out_dir):
    models()
    text = corner_deck(bench_text, corner)
    widths = sweep_widths(text)
    output = run_ngspice(text, Path(out_dir) / corner, "sizing")
    points = parse_output(output, widths, CORNERS[corner][1])
    return Sweep(corner, CORNERS[corner][1], points, balance(points))


# ---- second run ------------------------------------------------------------------------------------------------

def inverter_lines(name, node_in, node_out, p_width):
    lines = []
    for kind, model, width, rail in (("N", N_MODEL, N_WIDTH, "0"), ("P", P_MODEL, p_width, "vdd")):
        area = DIFFUSION * width
        perimeter = 2 * (width + DIFFUSION)
        lines.append(f"X{kind}{name} {node_out} {node_in} {rail} {rail} {model} w={width:.4f} l={LENGTH} "
                     f"ad={area:.6f} as={area:.6f} pd={perimeter:.6f} ps={perimeter:.6f}")
    return lines


def check_deck(p_widths, corner=ROW_CORNER, models_path=None):
    """A plain transient of two inverter chains, each sized at one of `p_widths` (balanced, first)."""
    section, vdd, temp = CORNERS[corner]
    half = vdd / 2
    models_path = models_path or models()
    lines = [
        f"* second run of the sizing sweep at {corner}",
        f'.lib "{models_path}" {section}',
        f".temp {temp}",
        ".option seed=1",
        f"VDD vdd 0 {vdd}",
        f"VIN in 0 dc 0 pwl(0 0 {RISE_START:g} 0 {RISE_START + RAMP:g} {vdd} "
        f"{FALL_START:g} {vdd} {FALL_START + RAMP:g} 0)",
    ]
    for chain, p_width in zip(("balanced", "first"), p_widths):
        lines += ["", f"* {chain} chain, Wp = {p_width:.4f} um"]
        lines += inverter_lines(f"driver_{chain}", "in", f"a_{chain}", p_width)
        lines += inverter_lines(f"dut_{chain}", f"a_{chain}", f"y_{chain}", p_width)
        for load in range(1, 5):
            lines += inverter_lines(f"load{load}_{chain}", f"y_{chain}", f"z{load}_{chain}", p_width)
    lines += ["", f".tran 1p {STOP:g} 0 {MAX_STEP:g}"]
    for chain in ("balanced", "first"):
        lines += [
            f".meas tran tplh_{chain} trig v(a_{chain}) val={half} fall=1 targ v(y_{chain}) val={half} rise=1",
            f".meas tran tphl_{chain} trig v(a_{chain}) val={half} rise=1 targ v(y_{chain}) val={half} fall=1",
        ]
    lines += [".end", ""]
    return "\n".join(lines)


def parse_check(text):
    """{(chain, edge): delay in s} from the .meas lines of the second run."""
    found = {}
    for line in text.splitlines():
        if line.strip().startswith("Error"):
            raise SizingError(f"ngspice reported '{line.strip()}'")
        match = MEASURE.match(line)
        if match:
            edge, chain = match.group(1).lower(), match.group(2).lower()
            found[(chain, edge)] = number(match.group(3), line.strip())
    expected = [(chain, edge) for chain in ("balanced", "first") for edge in ("tplh", "tphl")]
    missing = [f"{edge}_{chain}" for chain, edge in expected if (chain, edge) not in found]
    if missing:
        raise SizingError(f"the second run printed no {', '.join(missing)}")
    return found


@dataclass(frozen=True)
class Comparison:
    name:  str
    width: float              # Wp in um
    sweep: float              # s
    check: float              # s

    @property
    def difference(self):
        return (self.check - self.sweep) / self.sweep

    @property
    def agrees(self):
        return abs(self.difference) <= TOLERANCE


def compare(sweep, found, width):
    """The sweep against the second run, at `width` (interpolated) and at the sweep's first point."""
    tplh, tphl = at_width(sweep.points, width)
    first = sweep.points[0]
    return (Comparison("tplh", width, tplh, found[("balanced", "tplh")]),
            Comparison("tphl", width, tphl, found[("balanced", "tphl")]),
            Comparison("tplh", first.width, first.tplh, found[("first", "tplh")]),
            Comparison("tphl", first.width, first.tphl, found[("first", "tphl")]))


def second_run(sweep, out_dir):
    width = round(sweep.balance.width, 4)
    output = run_ngspice(check_deck((width, sweep.points[0].width), sweep.corner), Path(out_dir) / "check", "check")
    return compare(sweep, parse_check(output), width)


# ---- report ----------------------------------------------------------------------------------------------------

def ps(value, digits=1):
    return f"{value * 1e12:.{digits}f}"


def percent(value):
    text = f"{value * 100:+.2f}"
    return "0.00" if text in ("+0.00", "-0.00") else text


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), width=112, break_on_hyphens=False) + [""]


def rule(widths):
    return "  ".join("=" * width for width in widths)


def row(values, widths):
    return "  ".join(f"{value:<{width}}" for value, width in zip(values, widths)).rstrip()


def table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    lines = [rule(widths), row(header, widths), rule(widths)]
    lines += [row(values, widths) for values in rows]
    lines.append(rule(widths))
    return lines


def bin_sentence(sweeps):
    widths = [sweep.balance.width for sweep in sweeps.values()]
    edges = [edge for edge in P_BIN_EDGES if edge < max(widths)]
    lower = max(edges, default=0.0)
    upper = min((edge for edge in P_BIN_EDGES if edge > max(widths)), default=None)
    if upper is not None and all(lower < width < upper for width in widths):
        return (f"Both balanced widths lie between {lower:g} and {upper:g} um, inside one width bin of the "
                "p-channel model.")
    return "The balanced widths lie in different width bins of the p-channel model."


def rst(sweeps, comparisons):
    tt, ss = sweeps["tt"], sweeps["ss"]
    ratio = row_ratio(sweeps[ROW_CORNER].balance.ratio)
    width = row_width(ratio)
    first, last = tt.points[0].width, tt.points[-1].width
    step = tt.points[1].width - tt.points[0].width
    lines = [
        "..",
        f"   Generated by ``{COMMAND}``; do not edit by hand.",
        "",
        "=======================================",
        "WOKS pull-up to pull-down width ratio",
        "=======================================",
        "",
    ]
    lines += paragraph(
        f"Every logic cell of the row is built from ``{N_MODEL}`` and ``{P_MODEL}`` at L = {LENGTH:g} um.",
        "The ratio of pull-up to pull-down width at which an inverter's rise and fall delays are equal is derived",
        f"here in ngspice for these devices at 3.3 V, and the row takes the ratio found at {ROW_CORNER}.",
        "The ratio of 3.5 of the thin-oxide inverter at 1.8 V is not carried over.")
    lines += ["", "1 Circuit", "=========", ""]
    lines += paragraph(
        f"A straight ramp of {RAMP * 1e12:g} ps drives an inverter of the size under test, which drives the",
        "inverter under test. That inverter drives four copies of itself, whose outputs are left open.",
        "All six inverters have the same widths, and each device is given the drain and source areas and",
        "perimeters that the row draws.")
    lines += table(
        ["Device", "Model", "W (um)", "L (um)", "AD = AS (um2)", "PD = PS (um)"],
        [["n-channel", f"``{N_MODEL}``", f"{N_WIDTH:g}", f"{LENGTH:g}", f"{DIFFUSION:g} W", f"2 (W + {DIFFUSION:g})"],
         ["p-channel", f"``{P_MODEL}``", "swept", f"{LENGTH:g}", f"{DIFFUSION:g} W", f"2 (W + {DIFFUSION:g})"]])
    lines += [""]
    lines += paragraph(
        f"Each diffusion runs {DIFFUSION:g} um past the gate to its end contact, which gives the areas and",
        "perimeters that Magic extracts from INV_1. The circuit is simulated at the corners below on the",
        "kit's combined models, which are also the models of sign-off.")
    lines += table(["Corner", "Models", "VDD (V)", "T (C)"],
                   [[name, section, f"{vdd:.2f}", f"{temp}"] for name, (section, vdd, temp) in CORNERS.items()])
    lines += ["", "", "2 Method", "========", ""]
    lines += paragraph(
        f"The bench ``benches/sizing.sp`` holds Wn at {N_WIDTH:g} um and sweeps Wp from {first:g} to {last:g} um",
        f"in steps of {step:.1f} um, in one ngspice process for each corner with one thread. The rise delay",
        "tplh and the fall delay tphl of the inverter under test are measured between the 50 % points of its",
        f"input and output, with crossings interpolated and a maximum time step of {MAX_STEP * 1e12:g} ps.",
        "The balanced Wp is found by linear interpolation of tplh - tphl between the two sweep points where",
        "it changes sign. Below the balance the rise is the slower edge. A sweep in which the difference does",
        "not change sign, changes sign more than once or rises through zero gives no ratio, and the study fails.")
    lines += ["", "3 Sweep", "=======", ""]
    lines += paragraph(f"The run ``{COMMAND}`` gave the delays below.")
    rows = []
    for typical, slow in zip(tt.points, ss.points):
        rows.append([f"{typical.width:.2f}", f"{typical.width / N_WIDTH:.3f}", ps(typical.tplh), ps(typical.tphl),
                     ps(slow.tplh), ps(slow.tphl)])
    lines += table(["Wp (um)", "Wp / Wn", "tplh tt (ps)", "tphl tt (ps)", "tplh ss (ps)", "tphl ss (ps)"], rows)
    lines += [""]
    edges = ", ".join(f"{edge:g}" for edge in P_BIN_EDGES[:-1]) + f" and {P_BIN_EDGES[-1]:g}"
    lines += paragraph(
        f"The p-channel model is binned in width, with bin edges at {edges} um. The fits on either side of an",
        "edge do not meet, so the delays can step where Wp crosses one.")
    lines += ["", "4 Balanced ratio", "================", ""]
    lines += paragraph(
        "The same run gave the balanced widths below, each interpolated between the two sweep points of its",
        "bracket.")
    rows = []
    for name, sweep in sweeps.items():
        found = sweep.balance
        rows.append([name, f"{found.below.width:.2f} to {found.above.width:.2f}", f"{found.width:.3f}",
                     f"{found.ratio:.3f}", ps(found.tplh), ps(found.tphl)])
    lines += table(["Corner", "Bracket (um)", "Balanced Wp (um)", "Wp / Wn", "tplh (ps)", "tphl (ps)"], rows)
    lines += [""]
    lines += paragraph(bin_sentence(sweeps))
    lines += paragraph(
        f"The row takes the ratio at {ROW_CORNER} rounded to 0.05, which gives the row inverter below on the",
        "0.005 um grid.")
    lines += table(["Item", "Value"],
                   [["Row ratio Wp / Wn", f"{ratio}"],
                    ["Wn (um)", f"{N_WIDTH:g}"],
                    ["Wp (um)", f"{width}"]])
    lines += [""] + paragraph(*row_inverter(width))[:-1]
    lines += ["", "", "5 Second run", "============", ""]
    lines += paragraph(
        f"The same command runs a second ngspice process at {ROW_CORNER}. Its netlist is written by",
        "``woks/sizing.py`` itself, with every device width, area and perimeter given as a number, and its",
        "delays come from ``.meas`` lines of a plain transient with no control loop. It holds two chains, one",
        "at the balanced Wp and one at the first sweep point, where the rise is far slower than the fall, so",
        "that swapped edges would show there. At the balanced Wp the sweep's delays are interpolated between",
        "the two points of the bracket. The study fails when a delay differs from the sweep by more than",
        f"{TOLERANCE * 100:g} %. The run gave the delays below.")
    rows = [[item.name, f"{item.width:.4f}", ps(item.sweep, 2), ps(item.check, 2), percent(item.difference),
             "pass" if item.agrees else "FAIL"] for item in comparisons]
    lines += table(["Delay", "Wp (um)", "Sweep (ps)", "Second run (ps)", "Difference (%)", "Result"], rows)
    lines += [""]
    return "\n".join(line.rstrip() for line in lines)


# ---- command line ----------------------------------------------------------------------------------------------

def row_inverter(width):
    """Sentence comparing INV_1's drawn widths with the study's."""
    try:
        found = {kind.lower(): float(value) for kind, value in CDL_WIDTH.findall(ROW_CELL.read_text())}
    except OSError as error:
        raise SizingError(f"cannot read {ROW_CELL}: {error}") from error
    if set(found) != {"n", "p"}:
        raise SizingError(f"{ROW_CELL} does not give one n-channel and one p-channel width")
    same = math.isclose(found["n"], N_WIDTH) and math.isclose(found["p"], float(width))
    verdict = "the widths of this table" if same else "which differ from this table"
    return (f"INV_1 is drawn at Wn {found['n']:g} um and Wp {found['p']:g} um in ``cdl/INV_1.cdl``, {verdict}.",)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m woks.sizing",
                                     description="balanced pull-up to pull-down width ratio at tt and ss")
    parser.add_argument("--bench", default=str(BENCH))
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--report", default="build/doc/sizing.rst")
    args = parser.parse_args(argv)

    try:
        bench = Path(args.bench)
        if not bench.is_file():
            raise SizingError(f"{bench}: no such file")
        text = bench.read_text()
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = {corner: pool.submit(run_sweep, corner, text, args.out) for corner in CORNERS}
            sweeps = {corner: future.result() for corner, future in futures.items()}
        comparisons = second_run(sweeps[ROW_CORNER], args.out)
    except SizingError as error:
        print(f"sizing: error: {error}")
        return 2

    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(rst(sweeps, comparisons))

    for corner, sweep in sweeps.items():
        found = sweep.balance
        print(f"{corner}: balanced Wp {found.width:.3f} um between {found.below.width:g} and {found.above.width:g} "
              f"um, Wp / Wn {found.ratio:.3f}, tplh {ps(found.tplh)} ps, tphl {ps(found.tphl)} ps")
    ratio = row_ratio(sweeps[ROW_CORNER].balance.ratio)
    print(f"row ratio {ratio}, Wn {N_WIDTH:g} um, Wp {row_width(ratio)} um")
    for item in comparisons:
        print(f"second run: {item.name} at Wp {item.width:.4f} um, sweep {ps(item.sweep, 2)} ps, "
              f"second run {ps(item.check, 2)} ps, {percent(item.difference)} %")

    failed = [item for item in comparisons if not item.agrees]
    if failed:
        print(f"sizing: FAIL {len(failed)} delay(s) of the second run differ from the sweep by more than "
              f"{TOLERANCE * 100:g} %")
        return 1
    print(f"sizing: PASS, report in {report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
