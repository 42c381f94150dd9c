# ---------------------------------------------------------------------------------------------------------------
# test_seu.py                           single-node upset bench
# ---------------------------------------------------------------------------------------------------------------

import itertools
import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from woks import logic, seu
from woks.seu import UpsetError

ROOT      = Path(__file__).parent.parent
SCHEMATICS = [ROOT / "cdl" / "LATCH_REF.cdl", ROOT / "cdl" / "DLXDICE_1.cdl"]
FLOP_SCHEMATIC = ROOT / "cdl" / "DFFDICE_1.cdl"
CONFIG    = ROOT / "signoff" / "woks.toml"
PDK       = "/opt/pdk/sky130A/libs.tech/combined"
VDD       = 3.3
CELLS     = logic.load()
REFERENCE = ("LATCH_REF", ["X1", "X2"])
DICE      = ("DLXDICE_1", ["X1", "X2", "X3", "X4"])
FLOP      = ("DFFDICE_1", ["M1", "M2", "M3", "M4", "S1", "S2", "S3", "S4"])
FLOP_NETS = ["m1", "m2", "m3", "m4", "s1", "s2", "s3", "s4", "ckb1", "ckb2", "ckb3", "ckb4",
             "b1", "b2", "b3", "b4", "db", "dn"]


# ---- netlists -------------------------------------------------------------------------------------------------

def flattened(text):
    """A schematic with each device of m=N written out N times, as an extracted netlist has it."""
    lines = []
    for line in text.splitlines():
        match = re.search(r"\s+m=(\d+)", line)
        if not match:
            lines.append(line)
            continue
        bare = line[:match.start()] + line[match.end():]
        name, rest = bare.split(None, 1)
        lines += [f"{name}_{number} {rest}" for number in range(1, int(match.group(1)) + 1)]
    return "\n".join(lines) + "\n"


# Both latches from their schematics, with no parasitics, and the flip-flop beside them
LATCHES_TEXT = flattened("".join(path.read_text() for path in SCHEMATICS))
CELLS_TEXT = LATCHES_TEXT + flattened(FLOP_SCHEMATIC.read_text())


def netlist_file(folder, text=LATCHES_TEXT, name="latches.spice"):
    path = folder / name
    path.write_text(text)
    return path


# ---- a stand-in for ngspice ------------------------------------------------------------------------------------

# Levels of the latches holding 1 (Q = 1): X2 drives Q through an inverter, and D sits at 0, so DN is 1.
HELD_ONE = {"LATCH_REF": {"x1": 1, "x2": 0, "db": 0, "dn": 1, "q": 1},
            "DLXDICE_1": {"x1": 1, "x2": 0, "x3": 1, "x4": 0, "db": 0, "dn": 1, "q": 1}}


def level(cell, net, value, phase=None):
    if cell == "DFFDICE_1":
        return flop_level(net, value, phase)
    held = HELD_ONE[cell][net]
    return held if value else 1 - held


def flop_level(net, value, phase):
    """DFFDICE_1 with D at the other value: the master follows D while CLK is low, and Bi = Mi, CKBi = !CLK."""
    clock, data = int(phase == "high"), 1 - value
    master = value if clock else data
    if net in ("q", "s1", "s3"):
        return value
    if net in ("s2", "s4"):
        return 1 - value
    if net[0] in "mb":
        return master if net[-1] in "13" else 1 - master
    if net.startswith("ckb"):
        return 1 - clock
    return {"db": data, "dn": 1 - data}[net]


class Model:
    """Answers decks as ngspice would for cells of known critical charges.

    A strike towards the other rail upsets the cell at its critical charge and moves the net past VDD/2 from
    10 fC unless `moves` says otherwise; a strike away from the other rail never does either. A flip-flop's entry
    may also name the phase, (cell, net, value, phase), else it holds in both. `only` limits the garbled or
    unfinished output to the decks whose name holds it.
    """

    def __init__(self, qcrit, moves=None, charge_scale=1.0, unfinished=False, garble=None, capacitance=5.5e-15,
                 current=128.6e-6, cell_scales=None, only=None):
        self.qcrit = qcrit              # (cell, net, value): C, default infinite
        self.moves = moves or {}        # (cell, net, value): C at which the net passes VDD/2
        self.charge_scale = charge_scale
        self.cell_scales = cell_scales or {}
        self.unfinished = unfinished
        self.garble = garble
        self.only = only
        self.capacitance, self.current = capacitance, current
        self.decks = []

    def __call__(self, text, name, copies, estimates):
        self.decks.append((name, text))
        lines = []
        for copy in copies:
            lines += self.copy_lines(copy)
        for estimate in estimates:
            for number, (net, held) in enumerate(sorted(estimate.levels.items())):
                lines.append(f"RESULT {estimate.index} s{number} {held * VDD:.6g}")
            lines += [f"RESULT {estimate.index} current {self.current:.6g}",
                      f"RESULT {estimate.index} cap {self.capacitance:.6g}"]
        chosen = self.only is None or self.only in name
        if self.garble and chosen:
            lines[0] = self.garble
        if not (self.unfinished and chosen):
            lines.append(seu.CLOSING)
        return "\n".join(["Circuit: stand-in", *lines, ""])

    def copy_lines(self, copy):
        cell, value, index = copy.target.name, copy.value, copy.index
        upset, peak, charge = False, None, 0.0
        if copy.strike is not None:
            net, asked, down = copy.strike.net, copy.strike.charge, copy.strike.down
            start = level(cell, net, value, copy.phase) * VDD
            towards = down == bool(start)
            upset = towards and asked >= entry(self.qcrit, copy, float("inf"))
            if not towards:
                peak = -0.6 if down else VDD + 0.6
            elif asked >= entry(self.moves, copy, 10e-15):
                peak = 0.2 * VDD if down else 0.8 * VDD
            else:
                peak = start - 0.1 if down else start + 0.1
            scale = self.cell_scales.get(cell, self.charge_scale)
            charge = asked * scale * (1 if down else -1)
        lines = []
        for number, net in enumerate(copy.watched()):
            held = level(cell, net, value, copy.phase)
            end = (1 - held) if upset else held
            lines.append(f"RESULT {index} n{number}_end {end * VDD:.6g}")
            if copy.strike is None:
                lines.append(f"RESULT {index} n{number}_before {held * VDD:.6g}")
        if copy.strike is not None:
            lines += [f"RESULT {index} peak {peak:.6g}", f"RESULT {index} charge {charge:.10g}"]
        return lines


def entry(table, copy, default):
    cell, net, value = copy.target.name, copy.strike.net, copy.value
    return table.get((cell, net, value, copy.phase), table.get((cell, net, value), default))


def leaky(chosen, net):
    """A stand-in whose unstruck copies that `chosen` picks end with `net` at 1.2 V."""
    class Leaky(Model):
        def copy_lines(self, copy):
            lines = super().copy_lines(copy)
            if copy.strike is None and chosen(copy):
                number = copy.watched().index(net)
                lines = [f"RESULT {copy.index} n{number}_end 1.2" if line.startswith(
                    f"RESULT {copy.index} n{number}_end ") else line for line in lines]
            return lines
    return Leaky(plain_qcrit())


def settings(tmp_path, netlist=None):
    header = tmp_path / "header.spice"
    header.write_text("* stand-in header\n")
    netlist = netlist or netlist_file(tmp_path)
    return seu.Settings(header, Path(netlist), tmp_path / "run", "tt", VDD, 25, "tt")


def plain_qcrit(fc_x1_1=40e-15, fc_x2_0=54e-15):
    return {("LATCH_REF", "x1", 0): 58e-15, ("LATCH_REF", "x1", 1): fc_x1_1,
            ("LATCH_REF", "x2", 0): fc_x2_0, ("LATCH_REF", "x2", 1): 72e-15}


def run(tmp_path, model, netlist=None, margin=False):
    return seu.study(settings(tmp_path, netlist), *REFERENCE, *DICE, cells=CELLS, simulate=model, margin=margin)


def run_flop(tmp_path, model, netlist=None):
    netlist = netlist or netlist_file(tmp_path, CELLS_TEXT, "cells.spice")
    return seu.study(settings(tmp_path, netlist), *REFERENCE, *DICE, cells=CELLS, simulate=model,
                     flop_name=FLOP[0], flop_storage=FLOP[1])


def figures(lines):
    found = {}
    for line in lines:
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# ---- the study -------------------------------------------------------------------------------------------------

def test_hardened_latch_gives_every_figure(tmp_path):
    report = run(tmp_path, Model(plain_qcrit()))
    found = figures(seu.report_lines(report, VDD))
    assert found["qcrit_fc"] == pytest.approx(40.0, rel=seu.TOLERANCE)
    assert found["qcrit_fc"] >= 40.0
    assert found["strike_over_qcrit"] == pytest.approx(2.0)
    assert found["dice_upsets"] == 0
    assert found["storage_strikes_undisturbed"] == 0
    assert len(report.strikes) == 2 * (6 + 4)


def test_every_inner_net_and_both_charges_are_struck(tmp_path):
    report = run(tmp_path, Model(plain_qcrit()))
    struck = {(result.copy.strike.net, result.copy.value, result.copy.multiple) for result in report.strikes}
    for value in (0, 1):
        for net in ("x1", "x2", "x3", "x4", "db", "dn"):
            assert (net, value, 2.0) in struck
        for net in ("x1", "x2", "x3", "x4"):
            assert (net, value, 3.0) in struck
    assert ("db", 0, 3.0) not in struck


def test_nets_at_one_are_pulled_down_and_nets_at_zero_up(tmp_path):
    report = run(tmp_path, Model(plain_qcrit()))
    for result in report.strikes:
        copy = result.copy
        assert copy.strike.down == bool(level(copy.target.name, copy.strike.net, copy.value))


def test_strike_pulls_current_out_of_a_node_at_one():
    target = seu.target(seu.parse_netlist(LATCHES_TEXT), CELLS, *REFERENCE, merged_allowed=False)
    down = seu.Copy(3, target, 1, seu.Strike("x1", 45e-15, True))
    up = seu.Copy(4, target, 1, seu.Strike("x2", 45e-15, False))
    assert seu.strike_lines(down)[1].startswith("I3 c3_strike 0 exp(0 5.000000e-04 ")
    assert seu.strike_lines(up)[1].startswith("I4 0 c4_strike exp(0 5.000000e-04 ")
    assert seu.strike_lines(down)[0] == "Vsense3 xc3.x1 c3_strike 0"


def test_upset_of_the_dice_is_counted_over_both_charges(tmp_path):
    qcrit = plain_qcrit()
    qcrit[("DLXDICE_1", "x1", 1)] = 100e-15          # between 2 and 3 Qcrit
    qcrit[("DLXDICE_1", "dn", 0)] = 70e-15           # below 2 Qcrit
    report = run(tmp_path, Model(qcrit))
    assert report.upsets == 2
    lines = seu.report_lines(report, VDD)
    assert figures(lines)["dice_upsets"] == 2
    assert any(line.startswith("strike DLXDICE_1 x1 holding 1, down at 3 Qcrit") and "upset" in line
               for line in lines)


# ---- strikes on the flip-flop ----------------------------------------------------------------------------------

def flop_decks(model):
    return [text for name, text in model.decks if re.search(r"_dff\d+$", name)]


def flop_netlist(tmp_path, old, new):
    head, _, flop = CELLS_TEXT.partition(".SUBCKT DFFDICE_1")
    return netlist_file(tmp_path, head + ".SUBCKT DFFDICE_1" + re.sub(rf"\b{old}\b", new, flop), "flop.spice")


def test_flip_flop_gives_its_figures(tmp_path):
    report = run_flop(tmp_path, Model(plain_qcrit()))
    found = figures(seu.report_lines(report, VDD))
    assert found["dff_strikes"] == len(FLOP_NETS) * 2 * 2 == len(report.flop_strikes)
    assert found["dff_upsets"] == 0
    assert found["dff_storage_strikes_undisturbed"] == 0
    assert (found["dice_upsets"], found["storage_strikes_undisturbed"]) == (0, 0)
    assert found["strike_over_qcrit"] == pytest.approx(2.0)
    assert len(report.strikes) == 2 * (6 + 4)


def test_latch_study_alone_prints_no_flip_flop_figure(tmp_path):
    model = Model(plain_qcrit())
    found = figures(seu.report_lines(run(tmp_path, model), VDD))
    assert not any(name.startswith("dff_") for name in found)
    assert not any("Vclk_" in text for _, text in model.decks)


def test_every_inner_net_of_the_flip_flop_is_struck_in_both_phases_and_values(tmp_path):
    report = run_flop(tmp_path, Model(plain_qcrit()))
    assert report.flop.subcircuit.inner() == sorted(FLOP_NETS)
    struck = sorted((result.copy.strike.net, result.copy.value, result.copy.phase) for result in report.flop_strikes)
    assert struck == sorted(itertools.product(FLOP_NETS, (0, 1), seu.PHASES))
    for result in report.flop_strikes:
        copy = result.copy
        assert copy.multiple == 2.0
        assert copy.strike.charge == pytest.approx(2.0 * report.qcrit)
        assert copy.strike.down == bool(flop_level(copy.strike.net, copy.value, copy.phase))


def test_flip_flop_is_held_in_both_phases_and_values(tmp_path):
    runner = seu.Runner(settings(tmp_path), Model(plain_qcrit()))
    target = seu.target(seu.parse_netlist(CELLS_TEXT), CELLS, *FLOP, merged_allowed=False, kind="flip-flop")
    helds = seu.hold(runner, (target,), VDD)
    assert sorted(helds) == [("DFFDICE_1", value, phase) for value in (0, 1) for phase in sorted(seu.PHASES)]
    assert helds[("DFFDICE_1", 1, "low")].levels["m1"] == 0
    assert helds[("DFFDICE_1", 1, "high")].levels["m1"] == 1


def test_flip_flop_strikes_are_split_into_small_decks(tmp_path):
    model = Model(plain_qcrit())
    report = run_flop(tmp_path, model)
    decks = flop_decks(model)
    assert len(decks) == math.ceil(len(FLOP_NETS) * 4 / seu.FLOP_DECK)
    counts = []
    for text in decks:
        instances = [int(index) for index in re.findall(r"^xc(\d+) .* DFFDICE_1$", text, re.MULTILINE)]
        assert instances == list(range(len(instances)))
        counts.append(len(instances))
    assert max(counts) == seu.FLOP_DECK
    assert sum(counts) == len(report.flop_strikes)


def test_each_phase_of_the_flip_flop_has_its_own_clock(tmp_path):
    model = Model(plain_qcrit())
    report = run_flop(tmp_path, model)
    decks = [text.splitlines() for text in flop_decks(model)]
    for lines in decks:
        assert "Vclk_low clk_low 0 pwl(0 0 1e-10 0 2e-10 {vdd} 1e-09 {vdd} 1.1e-09 0)" in lines
        assert "Vclk_high clk_high 0 pwl(0 0 1e-09 0 1.1e-09 {vdd})" in lines
    assert seu.STORE + seu.RAMP < seu.CLOSE and seu.CLOSE + seu.RAMP < seu.MOVE
    for number, result in enumerate(report.flop_strikes):
        copy, lines = result.copy, decks[number // seu.FLOP_DECK]
        line = next(line for line in lines if line.startswith(copy.instance + " "))
        assert line.split() == [copy.instance, f"clk_{copy.phase}", f"data{copy.value}", "0", "0", "vdd", "vdd",
                                f"c{copy.index}_out", "DFFDICE_1"]
    hold_deck = model.decks[0][1]
    assert sum(" clk_low data" in line for line in hold_deck.splitlines()) == 2
    assert sum(" clk_high data" in line for line in hold_deck.splitlines()) == 2


def test_upset_of_the_flip_flop_counts_in_its_own_figure(tmp_path):
    qcrit = plain_qcrit()
    qcrit[("DFFDICE_1", "ckb3", 0, "high")] = 70e-15          # below 2 Qcrit
    report = run_flop(tmp_path, Model(qcrit))
    found = figures(seu.report_lines(report, VDD))
    assert (found["dff_upsets"], found["dice_upsets"]) == (1, 0)
    assert any(line.startswith("strike DFFDICE_1 ckb3 holding 0 with CLK high, up at 2 Qcrit") and "upset" in line
               for line in seu.report_lines(report, VDD))


def test_upset_of_the_dice_does_not_count_on_the_flip_flop(tmp_path):
    qcrit = plain_qcrit()
    qcrit[("DLXDICE_1", "dn", 0)] = 70e-15
    found = figures(seu.report_lines(run_flop(tmp_path, Model(qcrit)), VDD))
    assert (found["dff_upsets"], found["dice_upsets"]) == (0, 1)


@pytest.mark.parametrize("share, upset", [(seu.SETTLED * 1.001, True), (seu.SETTLED * 0.999, False)])
def test_output_of_the_flip_flop_is_judged_at_a_tenth_of_the_supply(tmp_path, share, upset):
    class Drifting(Model):
        def copy_lines(self, copy):
            lines = super().copy_lines(copy)
            if copy.strike is not None and (copy.target.name, copy.strike.net, copy.value, copy.phase) == (
                    "DFFDICE_1", "s1", 0, "low"):
                number = copy.watched().index("q")
                lines = [f"RESULT {copy.index} n{number}_end {share * VDD:.6g}" if line.startswith(
                    f"RESULT {copy.index} n{number}_end ") else line for line in lines]
            return lines
    report = run_flop(tmp_path, Drifting(plain_qcrit()))
    assert report.flop_upsets == int(upset)


def test_flip_flop_storage_strike_that_stays_on_its_side_counts_as_undisturbed(tmp_path):
    moves = {("DFFDICE_1", "m2", 1, "low"): 100e-15,          # above 2 Qcrit
             ("DFFDICE_1", "db", 1, "low"): 100e-15}          # not a storage node
    report = run_flop(tmp_path, Model(plain_qcrit(), moves))
    found = figures(seu.report_lines(report, VDD))
    assert found["dff_storage_strikes_undisturbed"] == 1
    assert (found["storage_strikes_undisturbed"], found["dff_upsets"]) == (0, 0)


def test_flip_flop_storage_node_merged_onto_another_is_counted(tmp_path):
    report = run_flop(tmp_path, Model(plain_qcrit()), flop_netlist(tmp_path, "S3", "S1"))
    lines = seu.report_lines(report, VDD)
    assert report.flop.missing == ("S3",)
    assert figures(lines)["dff_storage_strikes_undisturbed"] == seu.FLOP_NODE_STRIKES == 4
    assert figures(lines)["dff_strikes"] == (len(FLOP_NETS) - 1) * 4
    assert not any(result.copy.strike.net == "s3" for result in report.flop_strikes)
    assert any("DFFDICE_1 has no net S3" in line for line in lines)


def test_flip_flop_missing_from_the_netlist_is_an_error(tmp_path):
    with pytest.raises(UpsetError, match="DFFDICE_1 is not in the netlist"):
        run_flop(tmp_path, Model(plain_qcrit()), netlist_file(tmp_path))


def test_latch_given_as_the_flip_flop_is_an_error(tmp_path):
    netlist = netlist_file(tmp_path, CELLS_TEXT, "cells.spice")
    with pytest.raises(UpsetError, match="DLXDICE_1 has no flip-flop function"):
        seu.study(settings(tmp_path, netlist), *REFERENCE, *DICE, cells=CELLS, simulate=Model(plain_qcrit()),
                  flop_name="DLXDICE_1", flop_storage=DICE[1])


def test_flip_flop_that_loses_its_value_with_no_strike_is_an_error(tmp_path):
    model = leaky(lambda copy: (copy.target.name, copy.value, copy.phase) == ("DFFDICE_1", 0, "high"), "s3")
    with pytest.raises(UpsetError, match="s3 holding 0 with CLK high moves to 1.200 V with no strike"):
        run_flop(tmp_path, model)


def test_flip_flop_with_the_wrong_output_before_the_strike_is_an_error(tmp_path):
    class Inverted(Model):
        def copy_lines(self, copy):
            lines = super().copy_lines(copy)
            if copy.strike is None and (copy.target.name, copy.value, copy.phase) == ("DFFDICE_1", 1, "low"):
                number = copy.watched().index("q")
                pattern = rf"^(RESULT {copy.index} n{number}_(end|before)) \S+$"
                lines = [re.sub(pattern, r"\1 0", line) for line in lines]
            return lines
    with pytest.raises(UpsetError, match="DFFDICE_1 Q is 0 with 1 stored and CLK low"):
        run_flop(tmp_path, Inverted(plain_qcrit()))


@pytest.mark.parametrize("dice, flop", [(1.005, 1.0101), (1.0101, 1.005)])
def test_worst_charge_error_takes_in_the_flip_flop_in_both_orders(tmp_path, dice, flop):
    report = run_flop(tmp_path, Model(plain_qcrit(), cell_scales={"DLXDICE_1": dice, "DFFDICE_1": flop}))
    assert report.charge_error * 100 == pytest.approx(1.01, abs=1e-6)


@pytest.mark.parametrize("garble, message", [("RESULT 0 n0_end", "cannot read"),
                                             ("RESULT 0 peak nan", "no finite value"),
                                             ("RESULT 0 n1_end 3.3", "twice")])
def test_garbled_flip_flop_output_is_an_error(tmp_path, garble, message):
    with pytest.raises(UpsetError, match=message):
        run_flop(tmp_path, Model(plain_qcrit(), garble=garble, only="_dff"))


def test_unfinished_flip_flop_output_is_an_error(tmp_path):
    with pytest.raises(UpsetError, match="no SEU_DONE line"):
        run_flop(tmp_path, Model(plain_qcrit(), unfinished=True, only="_dff"))


def test_missing_flip_flop_value_is_an_error(tmp_path):
    class Short(Model):
        def copy_lines(self, copy):
            lines = super().copy_lines(copy)
            if copy.phase == "high" and copy.strike is not None and copy.strike.net == "b4" and copy.value == 1:
                lines = [line for line in lines if " peak " not in line]
            return lines
    with pytest.raises(UpsetError, match=r"no peak for copy \d+"):
        run_flop(tmp_path, Short(plain_qcrit()))


@pytest.mark.parametrize("text", ["DFFDICE_1", "DFFDICE_1:M1"])
def test_flip_flop_without_two_storage_nodes_fails(capsys, text):
    arguments = ["--reference", "LATCH_REF:X1,X2", "--dice", "DLXDICE_1:X1,X2,X3,X4", "--flop", text]
    assert seu.main(arguments, environment={}) == 1
    assert "is not CELL:NODE,NODE" in capsys.readouterr().err


def test_rows_of_the_flip_flop_name_its_figures_and_corners():
    config = tomllib.loads(CONFIG.read_text())
    rows = {row["name"]: row for row in config["spec"]}
    for name, figure in (("dff_hold", "seu.dff_upsets"),
                         ("dff_storage_strikes", "seu.dff_storage_strikes_undisturbed")):
        assert (rows[name]["figure"], rows[name]["max"], rows[name]["corners"]) == (figure, 0, ["tt", "ss"])
    bench = next(bench for bench in config["bench"] if bench["name"] == "seu")
    assert f"--flop {FLOP[0]}:{','.join(FLOP[1])}" in bench["command"]
    assert "DFFDICE_1" in bench["cell"]


# ---- bracket and bisection -------------------------------------------------------------------------------------

def test_upper_end_that_does_not_upset_gives_no_value(tmp_path):
    qcrit = plain_qcrit(fc_x2_0=seu.UPPER * 1.5)
    with pytest.raises(UpsetError, match="upper end .* does not upset"):
        run(tmp_path, Model(qcrit))


def test_lower_end_that_upsets_gives_no_value(tmp_path):
    qcrit = plain_qcrit(fc_x1_1=seu.LOWER / 2)
    with pytest.raises(UpsetError, match="lower end .* upsets"):
        run(tmp_path, Model(qcrit))


def test_bisection_stops_at_its_round_count(tmp_path):
    target = seu.target(seu.parse_netlist(LATCHES_TEXT), CELLS, *REFERENCE, merged_allowed=False)
    model = Model(plain_qcrit())
    runner = seu.Runner(settings(tmp_path), model)
    helds = seu.hold(runner, (target,), VDD)
    searches = [seu.Search(target, "x1", 1, seu.LOWER, seu.UPPER)]
    with pytest.raises(UpsetError, match="undecided after 3 rounds"):
        seu.run_searches(runner, searches, helds, VDD, "qcrit", rounds=3)
    assert len(model.decks) == 1 + 1 + 3


def test_bisection_brackets_the_critical_charge_to_its_tolerance(tmp_path):
    report = run(tmp_path, Model(plain_qcrit()))
    for search in report.searches:
        truth = plain_qcrit()[("LATCH_REF", search.net, search.value)]
        assert search.lower < truth <= search.upper
        assert search.upper / search.lower <= 1 + seu.TOLERANCE


@pytest.mark.parametrize("first, second", [(40e-15, 45e-15), (45e-15, 40e-15)])
def test_least_of_two_unequal_nodes_in_both_orders(tmp_path, first, second):
    report = run(tmp_path, Model(plain_qcrit(fc_x1_1=first, fc_x2_0=second)))
    assert report.qcrit == pytest.approx(min(first, second), rel=seu.TOLERANCE)
    chosen = ("x1", 1) if first < second else ("x2", 0)
    assert (report.estimate.net, report.estimate.value) == chosen


def test_least_keeps_the_first_on_a_tie():
    target = seu.target(seu.parse_netlist(LATCHES_TEXT), CELLS, *REFERENCE, merged_allowed=False)
    one, two = seu.Search(target, "x1", 1, 1e-15, 2e-15), seu.Search(target, "x2", 0, 1e-15, 2e-15)
    assert seu.least([one, two]) is one
    assert seu.least([two, one]) is two


# ---- polarity --------------------------------------------------------------------------------------------------

def test_strike_of_the_wrong_polarity_finds_no_critical_charge(tmp_path, monkeypatch):
    def reversed_strike(held, net, charge):
        return seu.Strike(net, charge, down=not held.levels[net])
    monkeypatch.setattr(seu, "strike_of", reversed_strike)
    with pytest.raises(UpsetError, match="does not upset"):
        run(tmp_path, Model(plain_qcrit()))


def test_storage_strike_that_stays_on_its_side_counts_as_undisturbed(tmp_path):
    qcrit = plain_qcrit()
    moves = {("DLXDICE_1", "x2", 1): 100e-15}     # above 2 Qcrit, below 3 Qcrit
    report = run(tmp_path, Model(qcrit, moves))
    assert report.undisturbed == 1
    assert report.upsets == 0


def test_wrong_sign_of_the_integrated_charge_is_a_large_error(tmp_path):
    report = run(tmp_path, Model(plain_qcrit(), charge_scale=-1.0))
    assert report.charge_error == pytest.approx(2.0)


@pytest.mark.parametrize("scale, error_pct", [(1.0, 0.0), (1.0101, 1.01), (0.9899, 1.01)])
def test_integrated_charge_error_is_the_worst_of_every_strike(tmp_path, scale, error_pct):
    report = run(tmp_path, Model(plain_qcrit(), charge_scale=scale))
    assert report.charge_error * 100 == pytest.approx(error_pct, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_charge_error_of_two_unequal_strikes_in_both_orders(order):
    target = seu.target(seu.parse_netlist(LATCHES_TEXT), CELLS, *REFERENCE, merged_allowed=False)
    results = [seu.Outcome(seu.Copy(0, target, 1, seu.Strike("x1", 40e-15, True)), False, True, 0.5, charge, ())
               for charge in (40.2e-15, 39.4e-15)][::order]
    assert seu.worst_charge_error(results) == pytest.approx(0.015)


# ---- second calculations ---------------------------------------------------------------------------------------

def test_estimate_is_c_vdd_plus_i_tf(tmp_path):
    report = run(tmp_path, Model(plain_qcrit(), capacitance=5e-15, current=100e-6))
    assert report.estimate.charge(VDD) == pytest.approx(5e-15 * VDD + 100e-6 * seu.FALL)


@pytest.mark.parametrize("ratio, inside", [(0.7499, False), (0.75, True), (1.0, True), (1.4, True),
                                           (1.4001, False), (0.5, False), (2.0, False)])
def test_estimate_window(ratio, inside):
    assert seu.within(ratio) is inside


def test_rows_of_the_second_calculations_hold_the_bench_limits():
    rows = {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}
    assert (rows["qcrit_estimate"]["min"], rows["qcrit_estimate"]["max"]) == seu.WINDOW
    assert rows["strike_charge"]["max"] == pytest.approx(seu.CHARGE_ERROR * 100)


def test_half_and_double_the_critical_charge_fall_outside_the_window(tmp_path):
    report = run(tmp_path, Model(plain_qcrit(), capacitance=5.5e-15, current=128.6e-6))
    ratio = seu.estimate_ratio(report.qcrit, report.estimate, VDD)
    assert seu.within(ratio)
    assert not seu.within(ratio / 2.0)
    assert not seu.within(ratio * 2.0)


def test_restoring_transistor_of_a_node_at_one_is_its_pull_up(tmp_path):
    target = seu.target(seu.parse_netlist(LATCHES_TEXT), CELLS, *REFERENCE, merged_allowed=False)
    levels = HELD_ONE["LATCH_REF"] | {"vpwr": 1, "vgnd": 0, "gate": 0, "d": 0}
    device = seu.restoring(target, "x1", levels)
    assert (device.kind, device.width, device.length) == ("p", 0.8, 0.5)
    device = seu.restoring(target, "x2", levels)
    assert (device.kind, device.width) == ("n", 0.75)


def test_restoring_transistors_in_parallel_add_their_widths():
    text = ("* two fingers\n.subckt LATCH_REF D GATE VGND VPWR Q\n"
            "X0 x1 x2 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5\n"
            "X1 VPWR x2 x1 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5\n"
            "X2 x1 x2 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5\n"
            "X3 x2 x1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5\n"
            "X4 Q x2 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5\n"
            "X5 x1 GATE D VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5\n.ends\n")
    target = seu.target(seu.parse_netlist(text), CELLS, *REFERENCE, merged_allowed=False)
    device = seu.restoring(target, "x1", {"x1": 1, "x2": 0, "vpwr": 1, "vgnd": 0})
    assert device.width == pytest.approx(1.6)
    with pytest.raises(UpsetError, match="no n-channel transistor"):
        seu.restoring(target, "x1", {"x1": 0, "x2": 0, "vpwr": 1, "vgnd": 0})


def test_restoring_transistor_of_two_in_parallel_by_m():
    text = LATCHES_TEXT.replace("XMU1 X1 X2 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5",
                                "XMU1 X1 X2 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5 m=2")
    target = seu.target(seu.parse_netlist(text), CELLS, *REFERENCE, merged_allowed=False)
    assert seu.restoring(target, "x1", {"x1": 1, "x2": 0, "vpwr": 1, "vgnd": 0}).width == pytest.approx(1.6)


# ---- merged and missing nets -----------------------------------------------------------------------------------

def merged_netlist(tmp_path):
    head, _, dice = LATCHES_TEXT.partition(".SUBCKT DLXDICE_1")
    return netlist_file(tmp_path, head + ".SUBCKT DLXDICE_1" + re.sub(r"\bX3\b", "X1", dice), "merged.spice")


def test_storage_node_merged_onto_another_is_counted_and_every_figure_printed(tmp_path):
    model = Model(plain_qcrit())
    report = run(tmp_path, model, merged_netlist(tmp_path))
    lines = seu.report_lines(report, VDD)
    assert report.missing == ("X3",)
    assert report.undisturbed == 4
    assert not any(result.copy.strike.net == "x3" for result in report.strikes)
    assert sum(result.copy.strike.net == "x1" for result in report.strikes) == 4
    assert any("has no net X3" in line for line in lines)
    assert set(figures(lines)) >= {"qcrit_fc", "strike_over_qcrit", "dice_upsets", "storage_strikes_undisturbed",
                                   "qcrit_estimate_ratio", "strike_charge_error_pct"}


def test_missing_storage_node_of_the_plain_latch_is_an_error(tmp_path):
    head, _, rest = LATCHES_TEXT.partition(".SUBCKT DLXDICE_1")
    path = netlist_file(tmp_path, re.sub(r"\bX2\b", "X1", head) + ".SUBCKT DLXDICE_1" + rest)
    with pytest.raises(UpsetError, match="LATCH_REF has no storage node X2"):
        run(tmp_path, Model(plain_qcrit()), path)


def test_missing_port_is_an_error(tmp_path):
    path = netlist_file(tmp_path, LATCHES_TEXT.replace(".SUBCKT DLXDICE_1 D GATE VGND VNB VPB VPWR Q",
                                                       ".SUBCKT DLXDICE_1 D GATE VGND VNB VPB VPWR"))
    with pytest.raises(UpsetError, match="DLXDICE_1 in the netlist has no port Q"):
        run(tmp_path, Model(plain_qcrit()), path)


def test_missing_cell_is_an_error(tmp_path):
    path = netlist_file(tmp_path, LATCHES_TEXT.partition(".SUBCKT DLXDICE_1")[0])
    with pytest.raises(UpsetError, match="DLXDICE_1 is not in the netlist"):
        run(tmp_path, Model(plain_qcrit()), path)


def test_unlabelled_inner_net_is_an_error(tmp_path):
    path = netlist_file(tmp_path, re.sub(r"\bDB\b", "a_120_340#", LATCHES_TEXT))
    with pytest.raises(UpsetError, match="carries no label"):
        run(tmp_path, Model(plain_qcrit()), path)


@pytest.mark.parametrize("line", ["X9 x1 x2 sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5",
                                  "X9 x1 x2 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75",
                                  "M9 x1 x2 VGND VGND nmos",
                                  "Cw99 x1 1e-15"])
def test_garbled_netlist_line_is_an_error(line):
    text = LATCHES_TEXT.replace(".ENDS", line + "\n.ENDS", 1)
    with pytest.raises(UpsetError):
        seu.parse_netlist(text)


def test_netlist_with_an_unclosed_subcircuit_is_an_error():
    with pytest.raises(UpsetError, match="no .ends"):
        seu.parse_netlist(LATCHES_TEXT[:LATCHES_TEXT.rindex(".ENDS")])


def test_cell_that_loses_its_value_with_no_strike_is_an_error(tmp_path):
    model = leaky(lambda copy: copy.target.name == "DLXDICE_1" and copy.value == 1, "x1")
    with pytest.raises(UpsetError, match="x1 holding 1 moves to 1.200 V with no strike"):
        run(tmp_path, model)


# ---- ngspice output --------------------------------------------------------------------------------------------

def test_unfinished_ngspice_output_is_an_error(tmp_path):
    with pytest.raises(UpsetError, match="no SEU_DONE line"):
        run(tmp_path, Model(plain_qcrit(), unfinished=True))


@pytest.mark.parametrize("garble, message", [("RESULT 0 n0_end", "cannot read"),
                                             ("RESULT 0 n0_end 3.3V", "cannot read"),
                                             ("RESULT 0 n0_end nan", "no finite value"),
                                             ("RESULT 0 n1_end 3.3", "twice")])
def test_garbled_ngspice_output_is_an_error(tmp_path, garble, message):
    with pytest.raises(UpsetError, match=message):
        run(tmp_path, Model(plain_qcrit(), garble=garble))


def test_missing_value_in_the_ngspice_output_is_an_error():
    text = "RESULT 0 peak 1.0\n" + seu.CLOSING + "\n"
    with pytest.raises(UpsetError, match="no charge for copy 0"):
        seu.parse_output(text, {0: {"peak", "charge"}})


def test_net_at_neither_rail_before_the_strike_is_an_error(tmp_path):
    class Floating(Model):
        def copy_lines(self, copy):
            lines = super().copy_lines(copy)
            return [re.sub(r"(n\d+_before) 0$", r"\1 1.6", line) for line in lines]
    with pytest.raises(UpsetError, match="at neither rail"):
        run(tmp_path, Floating(plain_qcrit()))


def test_missing_environment_fails(capsys):
    code = seu.main(["--reference", "LATCH_REF:X1,X2", "--dice", "DLXDICE_1:X1,X2,X3,X4"], environment={})
    assert code == 1
    assert "not set" in capsys.readouterr().err


@pytest.mark.parametrize("vdd, message", [("3.3V", "is not a number"), ("-3.3", "not a positive voltage")])
def test_garbled_supply_voltage_fails(tmp_path, capsys, vdd, message):
    environment = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": "25", "SIGNOFF_PROCESS": "tt"}
    code = seu.main(["--reference", "LATCH_REF:X1,X2", "--dice", "DLXDICE_1:X1,X2,X3,X4"], environment=environment)
    assert code == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("text", ["LATCH_REF", "LATCH_REF:X1", ":X1,X2"])
def test_cell_without_two_storage_nodes_fails(capsys, text):
    assert seu.main(["--reference", text, "--dice", "DLXDICE_1:X1,X2,X3,X4"], environment={}) == 1
    assert "is not CELL:NODE,NODE" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    environment = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "none"),
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3",
                   "SIGNOFF_TEMP": "25", "SIGNOFF_PROCESS": "tt"}
    (tmp_path / "header.spice").write_text("* header\n")
    code = seu.main(["--reference", "LATCH_REF:X1,X2", "--dice", "DLXDICE_1:X1,X2,X3,X4"], environment=environment)
    assert code == 1
    assert "no such file" in capsys.readouterr().err


# ---- margin study ----------------------------------------------------------------------------------------------

def test_margin_study_bisects_the_nets_that_upset_below_its_top(tmp_path):
    qcrit = plain_qcrit()
    qcrit[("DLXDICE_1", "dn", 1)] = 400e-15
    report = run(tmp_path, Model(qcrit), margin=True)
    lines = [line for line in report.lines if line.startswith("margin")]
    assert "margin least: DLXDICE_1 dn holding 1 upsets at" in lines[-1]
    least = float(re.search(r"upsets at ([0-9.]+) Qcrit", lines[-1]).group(1))
    assert least == pytest.approx(400e-15 / report.qcrit, rel=0.02)
    assert sum("holds at 100 Qcrit" in line for line in lines) == 11


@pytest.mark.parametrize("first, second", [(300e-15, 500e-15), (500e-15, 300e-15)])
def test_margin_least_of_two_unequal_nets_in_both_orders(tmp_path, first, second):
    qcrit = plain_qcrit()
    qcrit[("DLXDICE_1", "x1", 0)], qcrit[("DLXDICE_1", "x4", 1)] = first, second
    report = run(tmp_path, Model(qcrit), margin=True)
    weakest = "x1 holding 0" if first < second else "x4 holding 1"
    assert f"margin least: DLXDICE_1 {weakest} upsets at" in report.lines[-2]


def test_margin_study_counts_nets_that_upset_at_its_floor(tmp_path):
    qcrit = plain_qcrit()
    qcrit[("DLXDICE_1", "db", 1)] = 60e-15
    report = run(tmp_path, Model(qcrit), margin=True)
    assert "margin DLXDICE_1 db holding 1: upsets at 2 Qcrit, below the study" in report.lines
    assert report.lines[-2] == "margin least: below 2 Qcrit, with 1 strikes upsetting there"


def test_margin_study_with_no_upset_says_so(tmp_path):
    report = run(tmp_path, Model(plain_qcrit()), margin=True)
    assert report.lines[-2] == "margin least: every net holds at 100 Qcrit"


# ---- ngspice ---------------------------------------------------------------------------------------------------

def kit_header(folder):
    lines = ["* tt", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {PDK}/continuous/{name}.spice" for name in
              ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet",
               "models_bjt", "models_diodes", "models_resistors", "models_capacitors")]
    lines += [f".include {PDK}/corners/tt.spice", f".include {PDK}/corners/tt/specialized_cells.spice",
              f".include {PDK}/rescap/res_typical__cap_typical.spice",
              f".include {PDK}/rescap/res_typical__cap_typical__lin.spice", ".temp 25", f".param vdd={VDD}"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_plain_latch_schematic_in_ngspice(tmp_path):
    """Half and twice a charge near the critical one of X1 holding 1, and the integral of each strike."""
    target = seu.target(seu.parse_netlist(LATCHES_TEXT), CELLS, *REFERENCE, merged_allowed=False)
    header = kit_header(tmp_path)
    runner = seu.Runner(seu.Settings(header, netlist_file(tmp_path), tmp_path / "run", "tt", VDD, 25, "tt"))
    helds = seu.hold(runner, (target,), VDD)
    assert helds[("LATCH_REF", 1)].levels == {"x1": 1, "x2": 0, "db": 0, "dn": 1, "q": 1}
    held = helds[("LATCH_REF", 1)]
    copies = [seu.Copy(0, target, 1, seu.strike_of(held, "x1", 20e-15)),
              seu.Copy(1, target, 1, seu.strike_of(held, "x1", 80e-15))]
    values = runner("check", copies)
    low, high = (seu.outcome(copy, held, values, VDD) for copy in copies)
    assert not low.upset and high.upset
    assert high.moved
    assert low.charge_error < seu.CHARGE_ERROR and high.charge_error < seu.CHARGE_ERROR


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_flip_flop_schematic_holds_in_both_phases_in_ngspice(tmp_path):
    """Both values in both clock phases with no strike, all in one run."""
    text = flattened(FLOP_SCHEMATIC.read_text())
    target = seu.target(seu.parse_netlist(text), CELLS, *FLOP, merged_allowed=False, kind="flip-flop")
    netlist = netlist_file(tmp_path, text, "flop.spice")
    runner = seu.Runner(seu.Settings(kit_header(tmp_path), netlist, tmp_path / "run", "tt", VDD, 25, "tt"))
    helds = seu.hold(runner, (target,), VDD)
    assert runner.runs == 1
    for value, phase in itertools.product((0, 1), seu.PHASES):
        expected = {net: flop_level(net, value, phase) for net in [*FLOP_NETS, "q"]}
        assert helds[("DFFDICE_1", value, phase)].levels == expected
