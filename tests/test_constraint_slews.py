# ---------------------------------------------------------------------------------------------------------------
# test_constraint_slews.py              Liberty constraints tried over the allowed slews
# ---------------------------------------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from woks import constraint_slews, logic
from woks.characterize import constraints, liberty
from woks.characterize.constraints import Check
from woks.characterize.grid import Curve, Table
from woks.characterize.jobs import Corner
from woks.characterize.liberty import CellView, ConstraintView, PinView
from woks.constraint_slews import SlewError, Trial

from bench_header import signoff_header

ROOT   = Path(__file__).parent.parent
VDD    = 3.3
NS     = 1e-9
TT     = Corner("tt", "tt", 3.3, 25)
THREE  = (0.01, 0.2, 1.2)
CELLS  = logic.load()
LATCH, FLOP = CELLS["DLXDICE_1"], CELLS["DFFDICE_1"]


# ---- a small library -------------------------------------------------------------------------------------------

def table(offset, rising=True):
    """Entries offset + 0.1 row + 0.01 column ns, or falling the same way down the rows."""
    sign = 1 if rising else -1
    return Table(THREE, THREE, tuple(tuple(round(offset + sign * row / 10 + column / 100, 6) for column in range(3))
                                     for row in range(3)))


def view(cell, setup=(0.5, 0.6), hold=(-0.3, -0.4), high=(0.25, 0.35, 0.65), low=(0.4, 0.45, 0.9), limit=3.0,
         rising=True):
    storage = cell.storage
    edge = constraints.closing_edge(cell)
    pins = {pin: PinView(pin, "input", max_transition=limit) for pin in cell.inputs}
    pins[storage.data].constraints = [
        ConstraintView(storage.clock, f"setup_{edge}", table(setup[0], rising), table(setup[1], rising)),
        ConstraintView(storage.clock, f"hold_{edge}", table(hold[0], rising), table(hold[1], rising))]
    pins[storage.clock].constraints = [ConstraintView(storage.clock, "min_pulse_width", Curve(THREE, high),
                                                      Curve(THREE, low) if cell.flop else None)]
    groups = {"flop": ("IQ", "IQ_N", storage.data, storage.clock)} if cell.flop else {
        "latch": ("IQ", "IQ_N", storage.data, storage.clock)}
    return CellView(cell.name, 10.0, logic.SUPPLIES, pins=[*pins.values(), PinView("Q", "output", function="IQ")],
                    **groups)


def library_text(*views, corner=TT):
    return liberty.write("woks__tt_025C_3v30", corner, list(views), (0.01, 3.0), (0.001, 0.1), "test library",
                         (THREE, THREE))


def library(*views):
    return liberty.read(library_text(*views))


# ---- what the Liberty gives ------------------------------------------------------------------------------------

@pytest.mark.parametrize("rising", [True, False], ids=["rising_rows", "falling_rows"])
def test_slew_past_the_last_entry_takes_the_line_through_the_last_two(rising):
    found = library(view(FLOP, rising=rising))
    check = Check(FLOP, "setup", 1, 1.6 * NS, 0.2 * NS)
    # rows 0.2 and 1.2 ns hold 0.51 +/- 0.1 and 0.51 +/- 0.2 at the second column, so 1.6 ns lies 0.4 rows on
    sign = 1 if rising else -1
    assert constraint_slews.figure(found, check) == pytest.approx(0.51 + sign * (0.2 + 0.1 * 0.4))


def test_slew_between_entries_is_interpolated_on_both_indices():
    found = library(view(FLOP))
    check = Check(FLOP, "hold", 0, 0.7 * NS, 0.7 * NS)
    # hold rise is the data leaving a 0, the table from -0.3; halfway on both indices
    assert constraint_slews.figure(found, check) == pytest.approx(-0.3 + 0.15 + 0.015)


@pytest.mark.parametrize("kind, value, expected", [("setup", 1, 0.5), ("setup", 0, 0.6), ("hold", 0, -0.3),
                                                   ("hold", 1, -0.4)])
def test_each_captured_value_reads_its_own_side(kind, value, expected):
    found = library(view(FLOP))
    assert constraint_slews.figure(found, Check(FLOP, kind, value, 0.01 * NS, 0.01 * NS)) == pytest.approx(expected)


def test_pulse_widths_read_their_curves_past_the_end():
    found = library(view(FLOP))
    high = constraint_slews.figure(found, Check(FLOP, "width_high", 1, 3.0 * NS, constraints.SHARP))
    low = constraint_slews.figure(found, Check(FLOP, "width_low", 1, 3.0 * NS, constraints.SHARP))
    assert high == pytest.approx(0.65 + 0.3 * 1.8)
    assert low == pytest.approx(0.9 + 0.45 * 1.8)


def test_template_with_its_indices_swapped_fails():
    text = library_text(view(FLOP)).replace('variable_1 : "related_pin_transition";\n        variable_2 : '
                                            '"constrained_pin_transition";', 'variable_1 : "constrained_pin_'
                                            'transition";\n        variable_2 : "related_pin_transition";')
    with pytest.raises(SlewError, match="indexes"):
        constraint_slews.figure(liberty.read(text), Check(FLOP, "setup", 1, 0.2 * NS, 0.2 * NS))


def test_missing_constraint_group_fails():
    text = library_text(view(FLOP)).replace('timing_type : "hold_rising";', 'timing_type : "hold_falling";')
    with pytest.raises(SlewError, match="0 hold_rising groups"):
        constraint_slews.figure(liberty.read(text), Check(FLOP, "hold", 1, 0.2 * NS, 0.2 * NS))


@pytest.mark.parametrize("cell, count", [(LATCH, 5), (FLOP, 6)], ids=["latch", "flop"])
def test_each_pair_has_setup_and_hold_of_both_values_and_each_clock_slew_its_pulses(cell, count):
    cases = ((1.6, 0.2), (0.2, 3.0), (0.2, 0.6))
    found = constraint_slews.trials(library(view(cell)), cell, cases)
    pairs = sum(1 for trial in found if trial.check.kind in ("setup", "hold"))
    pulses = [trial for trial in found if trial.check.kind.startswith("width")]
    assert pairs == 4 * len(cases)
    # two clock slews, 1.6 and 0.2 ns, each with one pulse (latch) or two (flop) of both values
    assert len(pulses) == 2 * 2 * (count - 4)
    assert {trial.check.data_slew for trial in pulses} == {constraints.SHARP}
    assert {trial.check.value for trial in found} == {0, 1}


@pytest.mark.parametrize("limit, beyond", [(3.0, 0), (2.99, 6)])
def test_slew_just_past_the_pins_max_transition_is_not_tried(limit, beyond):
    found = constraint_slews.trials(library(view(LATCH, limit=limit)), LATCH, ((3.0, 0.2), (0.2, 0.2)))
    assert sum(trial.beyond for trial in found) == beyond
    if beyond:
        assert all(trial.beyond for trial in found if trial.check.clock_slew == 3.0 * NS)


def test_data_just_past_its_max_transition_leaves_the_pulses_tried():
    found = constraint_slews.trials(library(view(LATCH, limit=2.99)), LATCH, ((0.2, 3.0),))
    assert [trial.check.kind for trial in found if trial.beyond] == ["setup", "setup", "hold", "hold"]
    assert [trial.check.kind for trial in found if not trial.beyond] == ["width_high", "width_high"]


def test_cell_without_storage_fails():
    with pytest.raises(SlewError, match="neither a latch nor a flip-flop"):
        constraint_slews.trials(library(view(LATCH)), CELLS["INV_1"])


@pytest.mark.parametrize("vdd, temp, fails", [(3.3, 25, False), (3.3 + 0.9e-6, 25 - 0.9e-6, False),
                                               (3.3 + 1.1e-6, 25, True), (3.3 - 1.1e-6, 25, True),
                                               (3.3, 25 + 1.1e-6, True), (3.0, 25, True), (3.3, 100, True)])
def test_library_at_another_voltage_or_temperature_fails(tmp_path, vdd, temp, fails):
    path = tmp_path / "tt.lib"
    path.write_text(library_text(view(LATCH)))
    if not fails:
        constraint_slews.read_library(path, "tt", vdd, temp)
        return
    with pytest.raises(SlewError, match="corner tt at"):
        constraint_slews.read_library(path, "tt", vdd, temp)


@pytest.mark.parametrize("text", ["", "library (x) {", None], ids=["empty", "garbled", "missing"])
def test_missing_or_garbled_library_fails(tmp_path, text):
    path = tmp_path / "tt.lib"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SlewError):
        constraint_slews.read_library(path, "tt", 3.3, 25)


@pytest.mark.parametrize("pairs, message", [(["tt"], "not CORNER=PATH"), (["=a.lib"], "not CORNER=PATH"),
                                            (["tt=a.lib", "tt=b.lib"], "twice")])
def test_garbled_library_argument_fails(pairs, message):
    with pytest.raises(SlewError, match=message):
        constraint_slews.liberty_paths(pairs)


# ---- second calculation: OpenSTA ---------------------------------------------------------------------------------

STA_SCRIPT = """read_liberty {lib}
read_verilog {netlist}
link_design top
create_clock -name clk -period 20 [get_ports clk]
set_clock_transition {clock} [get_clocks clk]
set_input_transition {data} [get_ports d]
set_input_delay 0 -clock clk [get_ports d]
report_checks -path_delay max -rise_to u/D -digits 4
report_checks -path_delay max -fall_to u/D -digits 4
report_checks -path_delay min -rise_to u/D -digits 4
report_check_types -min_pulse_width -verbose -digits 4
"""

STA_NETLIST = """module top (clk, d, q);
  input clk, d;
  output q;
  DFFDICE_1 u (.CLK(clk), .D(d), .Q(q));
endmodule
"""


def opensta(folder, text, clock, data):
    """Setup of D rising and falling, hold of D rising and the least high pulse, in ns, as OpenSTA reports them.
    A path subtracts a setup from its required time and adds a hold to it."""
    if shutil.which("sta") is None:
        raise AssertionError("OpenSTA (sta) is not on PATH")
    (folder / "cells.lib").write_text(text)
    (folder / "top.v").write_text(STA_NETLIST)
    (folder / "run.tcl").write_text(STA_SCRIPT.format(lib=folder / "cells.lib", netlist=folder / "top.v",
                                                      clock=clock, data=data))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(folder / "run.tcl")], capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    setups = [-float(value) for value in re.findall(r"^\s*(-?[0-9.]+)\s+[0-9.]+\s+library setup time", result.stdout,
                                                     re.MULTILINE)]
    holds = [float(value) for value in re.findall(r"^\s*(-?[0-9.]+)\s+-?[0-9.]+\s+library hold time", result.stdout,
                                                    re.MULTILINE)]
    widths = [float(value) for value in re.findall(r"^\s*([0-9.]+)\s+required pulse width \(high\)", result.stdout,
                                                    re.MULTILINE)]
    assert len(setups) == 2 and len(holds) == 1 and len(widths) == 1, result.stdout
    return setups[0], setups[1], holds[0], widths[0]


@pytest.mark.parametrize("clock, data", [(1.6, 0.2), (0.7, 3.0)])
def test_figures_agree_with_opensta_beyond_and_between_entries(tmp_path, clock, data):
    text = library_text(view(FLOP, setup=(0.634, 0.816), hold=(-0.5, -0.787), high=(0.396, 0.529, 1.437),
                             rising=False))
    found = liberty.read(text)
    sta = opensta(tmp_path, text, clock, data)

    def ours(kind, value):
        slew = data if kind in ("setup", "hold") else constraints.SHARP * 1e9
        return constraint_slews.figure(found, Check(FLOP, kind, value, clock * NS, slew * NS))

    mine = (ours("setup", 1), ours("setup", 0), ours("hold", 0), ours("width_high", 1))
    assert mine == pytest.approx(sta, abs=1e-4)


# ---- judging and report ----------------------------------------------------------------------------------------

def settings(tmp_path, header=None, netlist=None, corner="tt"):
    return constraint_slews.tools.BenchSettings(header or tmp_path / "header.spice",
                                                netlist or tmp_path / "cells.spice", tmp_path / "run", corner, VDD,
                                                25.0, "tt")


def written(path, check, plan, fault=None):
    """A wrdata file in which every node ends at its new level, or one node at the old with `fault`."""
    time = numpy.linspace(0.0, plan.end, 400)
    names = constraints.vectors(check.cell)
    levels = constraints.levels(check.cell, check.value)
    columns = []
    for name in names:
        net = next((net for net in levels if constraints.probe(check.cell, net) == name), None)
        level = levels.get(net, 0)
        if net == fault:
            level = 1 - level
        columns.append(numpy.full_like(time, level * VDD))
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in zip(time, *columns)]
    path.write_text("\n".join(lines) + "\n")


def log_of(runs):
    return "\n".join(f"No. of Data Rows : 400\n{constraints.MARK} {number}" for number in range(len(runs))) + \
        f"\n{constraints.DONE}\n"


def test_trial_whose_node_keeps_the_old_value_fails(tmp_path):
    found = [Trial(Check(FLOP, "setup", 1, 1.6 * NS, 0.2 * NS), 0.6), Trial(Check(FLOP, "hold", 0, 1.6 * NS,
                                                                                    0.2 * NS), -0.8)]
    folder = tmp_path / "run" / FLOP.name
    folder.mkdir(parents=True)

    def run(text):
        runs = constraint_slews.plans(found, VDD)
        for (check, plan, name), fault in zip(runs, [None, "S3"]):
            written(folder / name, check, plan, fault)
        return log_of(runs)

    (tmp_path / "cells.spice").write_text(".subckt DFFDICE_1 CLK D VGND VNB VPB VPWR Q\n.ends\n")
    constraint_slews.simulate(FLOP, settings(tmp_path), found, run)
    assert [trial.failed for trial in found] == [False, True]
    assert found[1].wrong == ["S3 at 3.300 V"]
    lines = constraint_slews.report_lines(found)
    assert lines[-3:] == ["failures = 1", "trials = 2", "beyond_max_transition = 0"]
    assert lines[1].startswith("FAIL DFFDICE_1 hold value 0")


def test_missing_trial_file_or_unfinished_log_fails(tmp_path):
    found = [Trial(Check(LATCH, "setup", 1, 1.6 * NS, 0.2 * NS), 0.6)]
    (tmp_path / "cells.spice").write_text(".subckt DLXDICE_1 D GATE VGND VNB VPB VPWR Q\n.ends\n")
    runs = constraint_slews.plans(found, VDD)
    with pytest.raises(SlewError, match="cannot read"):
        constraint_slews.simulate(LATCH, settings(tmp_path), found, lambda text: log_of(runs))
    with pytest.raises(SlewError, match="did not finish"):
        constraint_slews.simulate(LATCH, settings(tmp_path), found, lambda text: "No. of Data Rows : 400\n")


def test_report_of_an_unjudged_trial_or_of_none_fails():
    with pytest.raises(SlewError, match="never judged"):
        constraint_slews.report_lines([Trial(Check(LATCH, "setup", 1, 1.6 * NS, 0.2 * NS), 0.6)])
    with pytest.raises(SlewError, match="no trial"):
        constraint_slews.report_lines([Trial(Check(LATCH, "setup", 1, 3.0 * NS, 0.2 * NS), 0.6, beyond=True)])


def environment(header, netlist, folder, corner="tt"):
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
            "SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "25"}


def test_bench_without_a_library_for_its_corner_fails(tmp_path, capsys):
    path = tmp_path / "ss.lib"
    path.write_text(library_text(view(LATCH)))
    arguments = ["DLXDICE_1", "--lib", f"ss={path}"]
    assert constraint_slews.main(arguments, environment(tmp_path / "h", tmp_path / "n", tmp_path)) == 1
    assert "no --lib for corner tt" in capsys.readouterr().err


def test_bench_outside_signoff_fails(tmp_path, capsys):
    assert constraint_slews.main(["DLXDICE_1", "--lib", "tt=x.lib"], {}) == 1
    assert "runs under signoff" in capsys.readouterr().err


def test_schematic_latch_keeps_a_long_setup_and_loses_a_short_one(tmp_path, capsys, monkeypatch):
    # one pair of slews; a setup of 2 ns and a hold of 1 ns pass, and a setup of -1 ns fails on every node
    monkeypatch.setattr(constraint_slews, "CASES", ((1.6, 0.2),))
    for setup, failures in ((2.0, 0), (-1.0, 2)):
        path = tmp_path / f"tt{failures}.lib"
        path.write_text(library_text(view(LATCH, setup=(setup, setup), hold=(1.0, 1.0), high=(2.0, 2.0, 2.0))))
        folder = tmp_path / f"run{failures}"
        header = signoff_header(tmp_path)
        arguments = ["DLXDICE_1", "--lib", f"tt={path}"]
        assert constraint_slews.main(arguments, environment(header, ROOT / "cdl" / "DLXDICE_1.cdl", folder)) == 0
        out = capsys.readouterr().out
        assert f"failures = {failures}\n" in out and "trials = 6\n" in out
        if failures:
            assert out.count("FAIL DLXDICE_1 setup") == 2
