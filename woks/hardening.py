# ---------------------------------------------------------------------------------------------------------------
# hardening.py                          cost of the DICE latch over the plain latch
# ---------------------------------------------------------------------------------------------------------------

import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import logic
from .characterize import run
from .characterize.jobs import CharacterizeError, Leakage, Opening, Point, Timing

# The Liberty point of the comparison: 0.2 ns input slew (20 % to 80 %) into 10 fF
POINT = Point(0.2e-9, 10e-15, 3, 3)
CELLS = ("LATCH_REF", "DLXDICE_1")


@dataclass
class Cost:
    cell:      str
    corner:    str
    area:      float            # um2
    data_rise: float            # s, D to Q with the latch open, Q rising
    data_fall: float
    write:     float            # J, internal energy of an opening that writes the other value, mean of both
    leakage:   float            # W, mean over the states of the cell

    def line(self):
        return (f"{self.corner} {self.cell}: area {self.area:.3f} um2, D to Q {self.data_rise * 1e12:.1f} / "
                f"{self.data_fall * 1e12:.1f} ps (rise / fall), energy per write {self.write * 1e15:.2f} fJ, "
                f"leakage {self.leakage * 1e12:.2f} pW")


def work(cell, netlist, corner, folder):
    """The three characterisation jobs of one cell at one corner, each with its own folder."""
    data = [arc for arc in cell.arcs() if arc.kind == "combinational" and arc.input == cell.latch.data_in]
    opening = [arc for arc in cell.arcs() if arc.kind != "combinational"]
    if len(data) != 1 or len(data[0].states) != 1 or len(opening) != 1:
        raise CharacterizeError(f"{cell.name} has not one data arc with the latch open and one opening arc")
    return [(corner, Leakage((cell,), {cell.name: netlist}), folder / "leakage"),
            (corner, Timing(cell, data[0], data[0].states[0], (POINT,), netlist), folder / "data"),
            (corner, Opening(cell, opening[0], (POINT,), netlist), folder / "opening")]


def cost(cell, corner, area, items, results):
    """Figures of one cell from the Liberty tables that its three jobs fill at POINT.

    The characteriser's own table step takes leakage off each edge's energy, and the load's charge off a rising Q.
    """
    data_job, write_job = items[1][1], items[2][1]
    leakage, data_result, write_result = results
    row, column = POINT.row, POINT.column
    data, _ = run.arc_tables(data_job, data_result, leakage, corner)
    tables = data.get(data_job.state, {})
    if "cell_rise" not in tables or "cell_fall" not in tables:
        raise CharacterizeError(f"{cell.name} at {corner.name}: D to Q does not switch Q both ways")
    delays = {name: tables[name][row][column] for name in ("cell_rise", "cell_fall")}
    writes, _ = run.arc_tables(write_job, write_result, leakage, corner)
    energies = [tables[name][row][column] for tables in writes.values()
                for name in ("rise_power", "fall_power") if name in tables]
    if len(energies) != 2:
        raise CharacterizeError(f"{cell.name} at {corner.name}: {len(energies)} openings measured, 2 needed")
    mean_leakage = sum(leakage[cell.name]) / len(leakage[cell.name])
    return Cost(cell.name, corner.name, area, delays["cell_rise"] * 1e-9, delays["cell_fall"] * 1e-9,
                sum(energies) / 2 * 1e-12, mean_leakage)


def compare(names, corners, extracted, lef, folder, workers, cells=None):
    cells = cells or logic.load()
    items, owners = [], []
    for corner in corners:
        for name in names:
            if name not in cells or not cells[name].latch:
                raise CharacterizeError(f"{name} is not a latch of library.toml")
            netlist = Path(extracted) / f"{name}.spice"
            if not netlist.is_file():
                raise CharacterizeError(f"no extracted netlist {netlist} (run make first)")
            found = work(cells[name], netlist, corner, Path(folder) / corner.name / name)
            items += found
            owners.append((corner, cells[name], len(found)))
    results = run.run_all(items, workers)

    costs, start = [], 0
    for corner, cell, count in owners:
        area = run.area(Path(lef) / f"{cell.name}.lef")
        costs.append(cost(cell, corner, area, items[start:start + count], results[start:start + count]))
        start += count
    return costs, len(items)


def ratio_lines(costs, plain, hardened):
    lines = []
    by_key = {(item.corner, item.cell): item for item in costs}
    for corner in dict.fromkeys(item.corner for item in costs):
        first, second = by_key.get((corner, plain)), by_key.get((corner, hardened))
        if first is None or second is None:
            raise CharacterizeError(f"{corner}: both {plain} and {hardened} are needed for a ratio")
        lines.append(f"{corner} {hardened} over {plain}: area {second.area / first.area:.3f}, D to Q "
                     f"{second.data_rise / first.data_rise:.3f} / {second.data_fall / first.data_fall:.3f}, "
                     f"energy per write {second.write / first.write:.3f}, "
                     f"leakage {second.leakage / first.leakage:.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m woks.hardening")
    parser.add_argument("cells", nargs="*", default=list(CELLS), help="the plain latch, then the hardened one")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--work", default="build/hardening")
    parser.add_argument("--limits", default=str(run.LIMITS))
    parser.add_argument("--jobs", type=int, default=run.workers_available())
    args = parser.parse_args(argv)

    began = time.monotonic()
    try:
        if len(args.cells) != 2:
            raise CharacterizeError("give the plain latch and the hardened one")
        costs, count = compare(args.cells, run.corners(args.limits), args.extracted, args.lef, args.work,
                               max(args.jobs, 1))
        lines = [item.line() for item in costs] + ratio_lines(costs, *args.cells)
    except (CharacterizeError, logic.LogicError) as error:
        print(f"hardening: {error}", file=sys.stderr)
        return 1
    print(f"slew {POINT.slew * 1e9:g} ns, load {POINT.load * 1e15:g} fF, {count} ngspice runs in "
          f"{time.monotonic() - began:.0f} s")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
