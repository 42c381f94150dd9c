# ---------------------------------------------------------------------------------------------------------------
# threshold.py                          hand calculation of the inverter threshold
# ---------------------------------------------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import tools

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK      = os.environ.get("PDK", "sky130A")
MODELS   = f"{PDK}/libs.tech/combined/sky130.lib.spice"
TIMEOUT  = 600            # s, a guard against a hung ngspice only

# name: (model library section, VDD in V, temperature in C), as in the specification's corners
CORNERS = {
    "tt18": ("tt", 1.80, 25),
    "ss18": ("ss", 1.60, 100),
    "ff18": ("ff", 1.95, -40),
}

N_MODEL = "sky130_fd_pr__nfet_01v8"
P_MODEL = "sky130_fd_pr__pfet_01v8"
N_WIDTH = 1.0
P_WIDTH = 3.5
LENGTH  = 0.15

# Each device is measured with its drain on its gate. At the switching point IN and OUT are equal, so both devices
# of the inverter sit in exactly that bias, and the fit points bracket it.
GATE_SHARES = (0.40, 0.45, 0.50, 0.55, 0.60)

# Allowed difference between the hand and the simulated threshold, as a share of VDD. The fit lands within 0.002
# of the sign-off simulation at tt18, ss18 and ff18. A factor of 2 in beta_p / beta_n moves the hand value by 0.024
# at tt18, and swapping the n and p widths by 0.085, so both fall well outside 0.01.
TOLERANCE = 0.01

REPORT_KEY = "spec.switching_threshold_tt18"
REPORT_CORNER = "tt18"
POINT = re.compile(r"^POINT\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
CLOSING = "THRESHOLD_DONE"


class ThresholdError(Exception):
    pass


# ---- square law ------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Fit:
    threshold: float            # |Vt| in V
    factor:    float            # beta = k' W / L in A/V^2, Id = beta / 2 (Vgs - Vt)^2


@dataclass(frozen=True)
class Estimate:
    corner: str
    vdd:    float
    n:      Fit
    p:      Fit

    @property
    def ratio(self):
        return math.sqrt(self.p.factor / self.n.factor)

    @property
    def vm(self):
        return switching_point(self.vdd, self.n, self.p)

    @property
    def share(self):
        return self.vm / self.vdd


def square_law(points):
    """Threshold and factor from (Vgs, Id) in saturation, by a least-squares line through sqrt(Id)."""
    if len(points) < 2:
        raise ThresholdError(f"{len(points)} gate voltage(s) cannot fix a square law")
    for gate, current in points:
        if not (math.isfinite(gate) and math.isfinite(current)) or current <= 0:
            raise ThresholdError(f"no usable current {current!r} A at {gate!r} V")
    xs = [gate for gate, _ in points]
    ys = [math.sqrt(current) for _, current in points]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise ThresholdError("every point has the same gate voltage")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    if slope <= 0:
        raise ThresholdError(f"sqrt(Id) does not rise with the gate voltage (slope {slope:.3g})")
    return Fit(mean_x - mean_y / slope, 2 * slope ** 2)


def switching_point(vdd, n, p):
    """Vm = (Vtn + r (VDD - |Vtp|)) / (1 + r), with r = sqrt(beta_p / beta_n)."""
    ratio = math.sqrt(p.factor / n.factor)
    return (n.threshold + ratio * (vdd - p.threshold)) / (1 + ratio)


# ---- ngspice ---------------------------------------------------------------------------------------------------

def deck(corner, n_width=N_WIDTH, p_width=P_WIDTH, length=LENGTH, models=None):
    if corner not in CORNERS:
        raise ThresholdError(f"unknown corner {corner}")
    section, vdd, temp = CORNERS[corner]
    models = models or str(Path(PDK_ROOT) / MODELS)
    lines = [
        f"* saturation currents of {N_MODEL} and {P_MODEL} at {corner}",
        f'.lib "{models}" {section}',
        f".temp {temp}",
        ".option seed=1",
        "",
        "* each device with its drain on its gate, source and body at ground",
        "VN gn 0 0",
        "VP gp 0 0",
        f"XN gn gn 0 0 {N_MODEL} w={n_width} l={length}",
        f"XP gp gp 0 0 {P_MODEL} w={p_width} l={length}",
        "",
        ".control",
    ]
    for share in GATE_SHARES:
        gate = round(share * vdd, 6)
        lines += [
            f"alter VN dc = {gate}",
            f"alter VP dc = {-gate}",
            "op",
            "let n_current = abs(i(VN))",
            "let p_current = abs(i(VP))",
            f'echo "POINT {gate} $&n_current $&p_current"',
        ]
    lines += [f'echo "{CLOSING}"', "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_output(text, gates):
    """(Vgs, Id) of the n and the p device, one POINT line for each of `gates`."""
    lines = text.splitlines()
    if CLOSING not in (line.strip() for line in lines):
        raise ThresholdError(f"ngspice output has no {CLOSING} line, the run did not finish")

    n_points, p_points = [], []
    for line in lines:
        if not line.startswith("POINT"):
            continue
        match = POINT.match(line)
        if not match:
            raise ThresholdError(f"cannot read '{line.strip()}'")
        try:
            gate, n_current, p_current = (float(value) for value in match.groups())
        except ValueError as error:
            raise ThresholdError(f"cannot read '{line.strip()}'") from error
        n_points.append((gate, n_current))
        p_points.append((gate, p_current))

    found = [round(gate, 6) for gate, _ in n_points]
    if found != [round(gate, 6) for gate in gates]:
        raise ThresholdError(f"ngspice gave points at {found} V, expected {list(gates)} V")
    return n_points, p_points


def run_ngspice(text, out_dir):
    return tools.run_ngspice(text, out_dir, "threshold", TIMEOUT, ThresholdError, PDK_ROOT)


def estimate(corner="tt18", n_width=N_WIDTH, p_width=P_WIDTH, out_dir=None):
    if corner not in CORNERS:
        raise ThresholdError(f"unknown corner {corner}")
    models = Path(PDK_ROOT) / MODELS
    if not models.is_file():
        raise ThresholdError(f"{models}: no such file")
    _, vdd, _ = CORNERS[corner]
    text = deck(corner, n_width, p_width, models=str(models))
    gates = [round(share * vdd, 6) for share in GATE_SHARES]
    if out_dir is None:
        with tempfile.TemporaryDirectory(prefix="threshold.") as folder:
            output = run_ngspice(text, folder)
    else:
        output = run_ngspice(text, out_dir)
    n_points, p_points = parse_output(output, gates)
    return Estimate(corner, vdd, square_law(n_points), square_law(p_points))


# ---- sign-off figure -------------------------------------------------------------------------------------------

def simulated_share(report_path):
    """The tt18 threshold over VDD from a sign-off run of the tutorial inverter."""
    path = Path(report_path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise ThresholdError(f"{path}: cannot be read: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise ThresholdError(f"{path}: not JSON: {error}") from error
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise ThresholdError(f"{path}: no figures")
    value = figures.get(REPORT_KEY)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ThresholdError(f"{path}: no figure {REPORT_KEY}")
    return float(value)


def within(hand, simulated, tolerance=TOLERANCE):
    return abs(hand - simulated) <= tolerance


# ---- command line ----------------------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m woks.threshold",
                                     description="square-law threshold of the tutorial inverter")
    parser.add_argument("--report", help="report.json of signoff run signoff/tutorial_inverter.toml")
    parser.add_argument("--corner", default=REPORT_CORNER, choices=sorted(CORNERS))
    parser.add_argument("--n-width", type=float, default=N_WIDTH)
    parser.add_argument("--p-width", type=float, default=P_WIDTH)
    parser.add_argument("--out", default="build/threshold")
    args = parser.parse_args(argv)

    try:
        if args.report and args.corner != REPORT_CORNER:
            raise ThresholdError(f"the report holds the threshold at {REPORT_CORNER} only")
        simulated = simulated_share(args.report) if args.report else None
        result = estimate(args.corner, args.n_width, args.p_width, Path(args.out) / args.corner)
    except ThresholdError as error:
        print(f"threshold: error: {error}")
        return 2

    print(f"corner {result.corner}, VDD {result.vdd:.2f} V, Wn {args.n_width:g} um, Wp {args.p_width:g} um")
    print(f"  n   Vt {result.n.threshold:.4f} V   beta {result.n.factor * 1e6:9.2f} uA/V2")
    print(f"  p   Vt {result.p.threshold:.4f} V   beta {result.p.factor * 1e6:9.2f} uA/V2")
    print(f"  r = sqrt(beta_p / beta_n) = {result.ratio:.4f}")
    print(f"  hand Vm {result.vm:.4f} V, {result.share:.4f} of VDD")
    if simulated is None:
        return 0

    difference = result.share - simulated
    verdict = "PASS" if within(result.share, simulated) else "FAIL"
    print(f"  simulated {simulated:.4f} of VDD ({REPORT_KEY}), difference {difference:+.4f}, "
          f"tolerance {TOLERANCE}")
    print(f"threshold: {verdict}")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
