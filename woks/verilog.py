# ---------------------------------------------------------------------------------------------------------------
# verilog.py                            Verilog models with specify delays
# ---------------------------------------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import logic
from .characterize import constraints, liberty
from .characterize.liberty import LibertyError

# Each specify delay is one entry of the tt tables, at the fourth input slew and the fourth load of the cell's drive
# (0.2 ns and 0.01 pF for drive 1). Each timing check is the entry of its constraint table at 0.2 ns on the clock
# and on the data.
SPECIFY_POINT = (3, 3)
CHECK_SLEW    = 0.2
OPERATORS = {"!": "~", "&": "&", "|": "|", "^": "^"}


class VerilogError(Exception):
    pass


def expression(node):
    kind = node[0]
    if kind == "name":
        return node[1]
    if kind == "constant":
        return "1'b1" if node[1] else "1'b0"
    if kind == "!":
        return "~" + expression(node[1])
    return f"({expression(node[1])} {OPERATORS[kind]} {expression(node[2])})"


def delays(library, cell):
    """(input, output, rise ns, fall ns) of every arc of `cell` in a parsed Liberty library."""
    found = library.find("cell", cell.name)
    if len(found) != 1:
        raise VerilogError(f"the Liberty file holds {len(found)} cells {cell.name}, expected one")
    row, column = SPECIFY_POINT
    result = []
    for output in cell.outputs:
        pin = found[0].one("pin", output)
        for arc in cell.arcs():
            if arc.output != output:
                continue
            timing = [group for group in pin.find("timing") if group.attributes.get("related_pin") == arc.input]
            if len(timing) != 1:
                raise VerilogError(f"{cell.name} {output}: {len(timing)} timing groups from {arc.input}")
            kind = timing[0].attributes.get("timing_type", "combinational")
            if kind != arc.kind:
                raise VerilogError(f"{cell.name} {arc.input} to {output} is {kind} in the Liberty file, "
                                   f"{arc.kind} by library.toml")
            rise, fall = timing[0].table("cell_rise"), timing[0].table("cell_fall")
            for table in (rise, fall):
                if len(table.index_1) <= row or len(table.index_2) <= column:
                    raise VerilogError(f"{cell.name} {arc.input} to {output}: table smaller than the specify point")
            result.append((arc.input, output, rise.values[row][column], fall.values[row][column]))
    return result


def timing_checks(library, cell):
    """Verilog timing check lines of a sequential cell from the constraint groups of its Liberty view."""
    storage = cell.storage
    if not storage:
        return []
    found = library.find("cell", cell.name)
    if len(found) != 1:
        raise VerilogError(f"the Liberty file holds {len(found)} cells {cell.name}, expected one")
    kind = constraints.closing_edge(cell)
    edge = "posedge" if kind == "rising" else "negedge"
    clock, data = storage.clock, storage.data

    def group(pin, timing_type):
        return found[0].one("pin", pin).timing(clock, timing_type)

    def position(index, pin, name):
        try:
            return constraints.position(index, CHECK_SLEW)
        except constraints.ConstraintError as error:
            raise VerilogError(f"{cell.name} {pin} {name}: {error}") from error

    def entry(timing, name):
        table = timing.table(name)
        row, column = position(table.index_1, data, name), position(table.index_2, data, name)
        return table.values[row][column]

    setup, hold = group(data, f"setup_{kind}"), group(data, f"hold_{kind}")
    lines = [f"        $setup(posedge {data}, {edge} {clock}, {entry(setup, 'rise_constraint'):.3f});",
             f"        $setup(negedge {data}, {edge} {clock}, {entry(setup, 'fall_constraint'):.3f});",
             f"        $hold({edge} {clock}, posedge {data}, {entry(hold, 'rise_constraint'):.3f});",
             f"        $hold({edge} {clock}, negedge {data}, {entry(hold, 'fall_constraint'):.3f});"]

    width = group(clock, "min_pulse_width")
    sides = [("rise_constraint", "posedge")] + ([("fall_constraint", "negedge")] if cell.flop else [])
    for name, level in sides:
        curve = width.curve(name)
        lines.append(f"        $width({level} {clock}, {curve.values[position(curve.index_1, clock, name)]:.3f});")
    return lines


def storage_lines(cell):
    storage = cell.storage
    lines = [f"    reg {storage.state};", ""]
    if any(storage.inverse in cell.function(output).names for output in cell.outputs):
        lines += [f"    wire {storage.inverse} = ~{storage.state};", ""]
    if cell.flop:
        lines += [f"    always @(posedge {storage.clock})", f"        {storage.state} <= {storage.data};", ""]
    else:
        lines += ["    always @*", f"        if ({storage.clock})",
                  f"            {storage.state} = {storage.data};", ""]
    return lines


def path_line(cell, pin, output, rise, fall):
    kinds = {(arc.input, arc.output): arc.kind for arc in cell.arcs()}
    if kinds.get((pin, output)) != "rising_edge":
        return f"        ({pin} => {output}) = ({rise:.3f}, {fall:.3f});"
    stored = {cell.storage.state: 1}
    polarity = "+" if cell.level(output, stored) else "-"
    return f"        (posedge {pin} => ({output} {polarity}: {cell.storage.data})) = ({rise:.3f}, {fall:.3f});"


def module(cell, arcs, source, checks=()):
    """Text of the model; `arcs` None leaves out the specify block."""
    function_lines = [f"    assign {output} = {expression(cell.function(output).tree)};" for output in cell.outputs]
    ports = [f"    input  {pin}," for pin in cell.inputs] + [f"    output {pin}," for pin in cell.outputs]
    ports[-1] = ports[-1].rstrip(",")
    supplies = [f"    inout {supply}," for supply in cell.supplies]
    lines = ["// " + "-" * 111,
             f"// {cell.name}.v".ljust(40) + f"{cell.name}, generated from {source}",
             "// " + "-" * 111,
             "",
             "`timescale 1ns / 1ps",
             "",
             f"module {cell.name} (",
             "`ifdef USE_POWER_PINS",
             *supplies,
             "`endif",
             *ports,
             ");",
             "",
             *(storage_lines(cell) if cell.storage else []),
             *function_lines,
             ""]
    if arcs is not None:
        lines += ["    specify", *(path_line(cell, *arc) for arc in arcs), *checks, "    endspecify", ""]
    lines += ["endmodule", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m woks.verilog")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", help="the tt Liberty file, for every cell that has a Liberty view")
    parser.add_argument("--out", default="build/verilog")
    args = parser.parse_args(argv)

    try:
        cells = logic.load()
        for name in args.cells:
            if name not in cells:
                raise VerilogError(f"{name} is not in library.toml")
            if cells[name].role != "logic":
                raise VerilogError(f"{name} has no logic and no Verilog model")
        timed = [name for name in args.cells if cells[name].liberty]
        library = None
        if timed and not args.lib:
            raise VerilogError(f"no --lib, the tt Liberty file that gives the delays of {', '.join(timed)}")
        if timed:
            try:
                library = liberty.read(Path(args.lib).read_text())
            except OSError as error:
                raise VerilogError(f"cannot read {args.lib}: {error}") from error
        Path(args.out).mkdir(parents=True, exist_ok=True)
        for name in args.cells:
            cell = cells[name]
            if cell.liberty:
                text = module(cell, delays(library, cell), f"python -m woks.verilog and {Path(args.lib).name}",
                              timing_checks(library, cell))
            else:
                text = module(cell, None, "python -m woks.verilog")
            path = Path(args.out) / f"{name}.v"
            path.write_text(text)
            print(f"wrote {path}")
    except (VerilogError, LibertyError, logic.LogicError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
