# ---------------------------------------------------------------------------------------------------------------
# lclayout.py                           lclayout placement and routing runs
# ---------------------------------------------------------------------------------------------------------------

import argparse
import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

WOKS    = Path(__file__).resolve().parents[1]
ROOT    = WOKS.parent
TECH    = WOKS / "lclayout_tech.py"
SOURCES    = ROOT / "cells" / "lclayout"
PLACEMENTS = ROOT / "cells" / "placements"
TIMEOUT = 600

# ---- lclayout output layers ------------------------------------------------------------------------------------

LAYERS = {
    (3, 0):  "diff",
    (4, 0):  "diff",
    (5, 0):  "poly",
    (6, 0):  "licon.ndiff",
    (6, 1):  "licon.pdiff",
    (7, 0):  "licon.poly",
    (8, 0):  "li1",
    (9, 0):  "mcon",
    (10, 0): "met1",
}
PIN_LABELS = (10, 1)
ABUTMENT   = (100, 0)


class LclayoutError(RuntimeError):
    pass


def run(cell, netlist, out_dir, log, placement_file=None):
    program = os.environ.get("LCLAYOUT") or shutil.which("lclayout")
    if not program:
        raise LclayoutError("lclayout is not installed (pip install '.[lclayout]')")

    # placement differs between runs unless the hash seed is fixed
    environment = dict(os.environ, PYTHONHASHSEED="0")
    command = [program, "--cell", cell, "--netlist", str(netlist), "--tech", str(TECH),
               "--output-dir", str(out_dir), "--log", str(log)]
    if placement_file:
        command += ["--placement-file", str(placement_file)]
    try:
        result = subprocess.run(command, env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise LclayoutError(f"lclayout did not finish {cell} in {TIMEOUT} s") from error
    except OSError as error:
        raise LclayoutError(f"lclayout cannot start: {error}") from error
    output = Path(out_dir) / f"{cell}.gds"
    if result.returncode != 0 or not output.is_file():
        tail = (result.stderr or result.stdout).strip().splitlines()[-3:]
        raise LclayoutError(f"lclayout failed on {cell} (exit {result.returncode}): {' | '.join(tail)}")
    return output


def placement(cell, gds_path):
    library = gdstk.read_gds(str(gds_path))
    top = next(item for item in library.top_level() if item.name == cell)

    shapes, labels, width = [], {}, None
    for polygon in top.polygons:
        key = (polygon.layer, polygon.datatype)
        if key == ABUTMENT:
            (x0, _), (x1, _) = polygon.bounding_box()
            width = round(x1 - x0, 3)
        elif key in LAYERS:
            points = [[round(float(x), 3), round(float(y), 3)] for x, y in polygon.points]
            shapes.append({"layer": LAYERS[key], "points": points})
    for label in top.labels:
        if (label.layer, label.texttype) == PIN_LABELS:
            labels[label.text] = [round(float(label.origin[0]), 3), round(float(label.origin[1]), 3)]
    if width is None:
        raise LclayoutError(f"{gds_path}: no cell outline")

    shapes.sort(key=lambda shape: (shape["layer"], shape["points"]))
    return {"cell": cell, "generator": "woks.cells.lclayout from cells/lclayout/" + cell + ".sp",
            "width": width, "pins": dict(sorted(labels.items())), "shapes": shapes}


def write(cell, out_dir, committed=PLACEMENTS):
    """Route `cell` into out_dir/CELL.json, on the committed transistor placement where there is one.

    lclayout's placer gives a mirrored placement now and then when the machine is busy, so the placement is
    computed once, kept as CELL.place.json beside the routed result, and read back on every later run.
    """
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:
        placement_file = Path(scratch) / f"{cell}.place.json"
        kept = Path(committed) / f"{cell}.place.json"
        if kept.is_file():
            shutil.copyfile(kept, placement_file)
        gds_path = run(cell, SOURCES / f"{cell}.sp", scratch, Path(scratch) / "lclayout.log", placement_file)
        data = placement(cell, gds_path)
        if not placement_file.is_file():
            raise LclayoutError(f"lclayout wrote no placement file for {cell}")
        shutil.copyfile(placement_file, out_dir / f"{cell}.place.json")
    path = out_dir / f"{cell}.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m woks.cells.lclayout")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/placements")
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            print(write(cell, args.out))
    except LclayoutError as error:
        print(f"lclayout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
