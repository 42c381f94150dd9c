# ---------------------------------------------------------------------------------------------------------------
# test_constraints.py                   constraint search, pass rule, views and sweep
# ---------------------------------------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy
import pytest

from woks import logic, verilog
from woks.characterize import constraints, grid, liberty, measure, run, sweep
from woks.characterize.bisect import BisectError, bisect
from woks.characterize.constraints import Check, ConstraintError, Verdict
from woks.characterize.jobs import CharacterizeError, Corner
from woks.characterize.liberty import CellView, LibertyError, PinView
from woks.characterize.measure import Waveforms
from woks.characterize.session import Session, SessionError, problems
from woks.characterize.sweep import SweepError

CASES = Path(__file__).parent / "cases" / "constraints"
VDD   = 3.3
NS    = 1e-9
PS    = 1e-12
TT    = Corner("tt", "tt", 3.3, 25)

LATCH = logic.Cell("DLXDICE_1", inputs=("D", "GATE"), outputs={"Q": "IQ"}, latch=logic.Latch("GATE", "D", "IQ"),
                   nodes={"X1": "IQ", "X2": "IQ_N", "X3": "IQ", "X4": "IQ_N"})
FLOP  = logic.Cell("DFFDICE_1", inputs=("CLK", "D"), outputs={"Q": "IQ"}, flop=logic.Flop("CLK", "D", "IQ"),
                   nodes={"M1": "IQ", "M2": "IQ_N", "S1": "IQ", "S2": "IQ_N"})
SLEW  = 0.2 * NS
THREE = (0.01, 0.2, 1.2)       # a small index for the tests of the search and the views, ns


# ---- helpers ---------------------------------------------------------------------------------------------------

def crossings(points, level, rising):
    """Times at which a PWL list (time, value, ...) passes `level` in one direction."""
    times, values = points[0::2], points[1::2]
    found = []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def waveforms(check, plan, nodes=None, output=None):
    """Transient of a cell that ends holding `check.value`, sampled every picosecond around the closing edge.

    `nodes` maps a node to a list of (time, level) corners, and `output` gives Q's corners; by default every node
    sits at its new level and Q crosses VDD/2 1 ns after the trigger.
    """
    time = numpy.arange(0.0, plan.end, 1 * PS)
    levels = constraints.levels(check.cell, check.value)
    vectors = {}
    for pin in check.cell.inputs:
        points = plan.waveforms[pin]
        vectors[f"v({pin.lower()})"] = numpy.interp(time, points[0::2], points[1::2])
    for node, level in levels.items():
        corners = (nodes or {}).get(node, [(0.0, level)])
        if node == "Q" and output is not None:
            corners = output
        elif node == "Q" and plan.trigger is not None:
            corners = q_at(plan, 1 * NS, level)
        moments, values = zip(*corners)
        vectors[constraints.probe(check.cell, node)] = numpy.interp(time, moments, numpy.array(values) * VDD)
    return Waveforms(time, vectors)


def q_at(plan, delay, level):
    """Q corners that cross VDD/2 `delay` after the trigger, towards `level`."""
    moment = plan.trigger[2] + delay
    return [(0.0, 1 - level), (moment - 50 * PS, 1 - level), (moment + 50 * PS, level)]


def stepped(boundaries, calls=None):
    """A stand-in for the simulator: a check passes from the boundary of its (clock slew, data slew) upwards,
    and the delay at the passing end is 400 ps."""
    def simulate(check, constraint, reference):
        if calls is not None:
            calls.append((check.clock_slew, check.data_slew, constraint, reference))
        passed = constraint >= boundaries[(round(check.clock_slew * 1e12), round(check.data_slew * 1e12))]
        return Verdict(passed, 400 * PS if check.delayed else None)
    return simulate


def grid_of(values, slews=THREE):
    """Boundaries by (clock slew, data slew) in ps from rows of values."""
    return {(round(slews[row] * 1e3), round(slews[column] * 1e3)): value
            for row, line in enumerate(values) for column, value in enumerate(line)}


def last_ramp_end(plan):
    """Where the last corner of any input's ramps lies before the transient's end."""
    return max(max(time for time in points[0::2] if time < plan.end) for points in plan.waveforms.values())


# ---- stimulus --------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", [LATCH, FLOP], ids=["latch", "flop"])
@pytest.mark.parametrize("constraint", [300, -200])
def test_setup_moves_the_data_that_long_before_the_closing_edge(cell, constraint):
    check = Check(cell, "setup", 1, SLEW, 0.5 * NS)
    plan = constraints.stimulus(check, constraint * PS, VDD)
    clock_rising = bool(cell.flop)
    closing = crossings(plan.waveforms[cell.storage.clock], VDD / 2, clock_rising)[-1]
    moved = crossings(plan.waveforms["D"], VDD / 2, True)
    assert closing == pytest.approx(plan.closing, abs=1e-15)
    assert len(moved) == 1
    assert plan.closing - moved[0] == pytest.approx(constraint * PS, abs=1e-15)
    assert plan.judge == pytest.approx(last_ramp_end(plan) + constraints.JUDGE)


@pytest.mark.parametrize("kind, constraint, last", [("setup", 300, "CLK"), ("setup", -200, "D"), ("hold", -400, "CLK"),
                                                    ("hold", 150, "D"), ("width_high", 500, "CLK")])
def test_trial_is_judged_two_nanoseconds_after_its_last_ramp_ends(kind, constraint, last):
    check = Check(FLOP, kind, 1, 3.0 * NS if last == "CLK" else SLEW, 3.0 * NS if last == "D" else SLEW)
    plan = constraints.stimulus(check, constraint * PS, VDD)
    points = plan.waveforms[last]
    ended = max(time for time in points[0::2] if time < plan.end)
    assert ended == pytest.approx(last_ramp_end(plan))
    assert plan.judge == pytest.approx(ended + constraints.JUDGE)
    assert ended - plan.closing >= measure.ramp_time(3.0 * NS) / 2 - 1e-15
    later = constraints.stimulus(check, constraint * PS, VDD, settle=6 * NS)
    assert later.judge == pytest.approx(ended + 6 * NS)


@pytest.mark.parametrize("cell", [LATCH, FLOP], ids=["latch", "flop"])
@pytest.mark.parametrize("constraint", [150, -400])
def test_hold_takes_the_new_value_away_that_long_after_the_closing_edge(cell, constraint):
    check = Check(cell, "hold", 1, SLEW, SLEW)
    plan = constraints.stimulus(check, constraint * PS, VDD)
    away = crossings(plan.waveforms["D"], VDD / 2, False)
    assert away[-1] - plan.closing == pytest.approx(constraint * PS, abs=1e-15)
    if cell.flop:
        arrived = crossings(plan.waveforms["D"], VDD / 2, True)
        assert plan.closing - arrived[0] >= constraints.LONG * PS


@pytest.mark.parametrize("kind, rising", [("width_high", True), ("width_low", False)])
@pytest.mark.parametrize("width", [500, 200])
def test_pulse_has_its_width_between_its_50_percent_points(kind, rising, width):
    check = Check(FLOP, kind, 1, SLEW, constraints.SHARP)
    plan = constraints.stimulus(check, width * PS, VDD)
    points = plan.waveforms["CLK"]
    first, second = crossings(points, VDD / 2, rising)[-1], crossings(points, VDD / 2, not rising)[-1]
    assert second - first == pytest.approx(width * PS, abs=1e-15)
    assert plan.closing == pytest.approx(second, abs=1e-15)


def test_pulse_narrower_than_its_ramp_turns_back_short_of_the_rail():
    plan = constraints.stimulus(Check(LATCH, "width_high", 1, SLEW, constraints.SHARP), 100 * PS, VDD)
    ramp = measure.ramp_time(SLEW)
    peak = max(plan.waveforms["GATE"][1::2][2:])
    assert peak == pytest.approx(VDD * (100 * PS + ramp) / 2 / ramp)
    nothing = constraints.stimulus(Check(LATCH, "width_high", 1, SLEW, constraints.SHARP), 0, VDD)
    assert max(nothing.waveforms["GATE"][1::2][2:]) == pytest.approx(VDD / 2)


def test_negative_pulse_width_fails():
    with pytest.raises(ConstraintError, match="negative"):
        constraints.stimulus(Check(LATCH, "width_high", 1, SLEW, constraints.SHARP), -1 * PS, VDD)


def test_latch_has_no_low_pulse_width():
    with pytest.raises(ConstraintError, match="no width_low"):
        constraints.stimulus(Check(LATCH, "width_low", 1, SLEW, constraints.SHARP), 300 * PS, VDD)


@pytest.mark.parametrize("cell", [LATCH, FLOP], ids=["latch", "flop"])
@pytest.mark.parametrize("kind", constraints.KINDS)
def test_time_never_runs_back_at_either_end_of_a_bracket(cell, kind):
    if kind not in constraints.kinds(cell):
        return
    for clock, data in zip(constraints.CLOCK_SLEWS, constraints.DATA_SLEWS * 2):
        check = Check(cell, kind, 0, clock * NS, data * NS)
        for constraint in (check.passing, check.failing):
            plan = constraints.stimulus(check, constraint * PS, VDD)
            for points in plan.waveforms.values():
                times = points[0::2]
                assert all(later >= earlier for earlier, later in zip(times, times[1:]))
                # no source ends exactly where the transient does, which stalls ngspice's step there
                assert times[-1] > plan.end
            # nor a whole number of maximum steps after the last ramp's corner
            steps = (plan.end - last_ramp_end(plan)) / constraints.MAX_STEP
            assert steps % 1 == pytest.approx(0.5)


# ---- pass rule -------------------------------------------------------------------------------------------------

def test_every_node_at_its_new_level_and_q_on_time_passes():
    check = Check(FLOP, "setup", 1, SLEW, SLEW)
    plan = constraints.stimulus(check, 500 * PS, VDD)
    verdict = constraints.judge(waveforms(check, plan), check, plan, VDD, 1 * NS)
    assert verdict.passed and verdict.delay == pytest.approx(1 * NS, abs=1 * PS)


def test_storage_node_that_flips_and_is_pulled_back_within_2_ns_fails():
    check = Check(LATCH, "setup", 1, SLEW, SLEW)
    plan = constraints.stimulus(check, 200 * PS, VDD)
    # X2 is written to 0 at the closing edge and pulled back to 1 a nanosecond later, Q still on time
    pulled = [(0.0, 1), (plan.closing, 1), (plan.closing + 100 * PS, 0), (plan.closing + 1 * NS, 0),
              (plan.closing + 1.2 * NS, 1)]
    verdict = constraints.judge(waveforms(check, plan, {"X2": pulled}), check, plan, VDD, 1 * NS)
    assert not verdict.passed
    assert verdict.wrong == ["X2 at 3.300 V"]


def test_node_just_inside_its_rail_passes_and_just_outside_fails():
    check = Check(FLOP, "hold", 0, SLEW, SLEW)
    plan = constraints.stimulus(check, 0, VDD)
    inside = constraints.judge(waveforms(check, plan, {"M1": [(0.0, 0.09)]}), check, plan, VDD, 1 * NS)
    outside = constraints.judge(waveforms(check, plan, {"M1": [(0.0, 0.11)]}), check, plan, VDD, 1 * NS)
    assert inside.passed and not outside.passed


@pytest.mark.parametrize("late, passed", [(1.09, True), (1.11, False)])
def test_q_pushed_out_past_ten_percent_fails(late, passed):
    check = Check(FLOP, "setup", 0, SLEW, SLEW)
    plan = constraints.stimulus(check, 500 * PS, VDD)
    reference = 400 * PS
    waves = waveforms(check, plan, output=q_at(plan, late * reference, 0))
    verdict = constraints.judge(waves, check, plan, VDD, reference)
    assert verdict.passed is passed
    assert verdict.delay == pytest.approx(late * reference, abs=0.5 * PS)


def test_delay_is_taken_from_the_edge_under_test_and_not_the_one_that_stored_the_old_value():
    # with a 1.2 ns clock slew the ramp under test starts soon after the sharp edge that stored the old value
    check = Check(FLOP, "setup", 1, 1.2 * NS, constraints.SHARP)
    plan = constraints.stimulus(check, 0, VDD)
    earlier = crossings(plan.waveforms["CLK"], VDD / 2, True)
    assert len(earlier) == 2 and plan.closing - earlier[0] < measure.ramp_time(1.2 * NS)
    verdict = constraints.judge(waveforms(check, plan), check, plan, VDD, 1 * NS)
    assert verdict.delay == pytest.approx(1 * NS, abs=1 * PS)


def test_latch_setup_delay_is_taken_from_the_data_edge():
    check = Check(LATCH, "setup", 1, SLEW, SLEW)
    plan = constraints.stimulus(check, 300 * PS, VDD)
    assert plan.trigger[0] == "D" and plan.trigger[2] == pytest.approx(plan.closing - 300 * PS)


def test_latch_hold_is_judged_on_the_levels_and_a_steady_q():
    check = Check(LATCH, "hold", 1, SLEW, SLEW)
    plan = constraints.stimulus(check, -100 * PS, VDD)
    assert plan.trigger is None and not check.delayed
    assert plan.watch == pytest.approx(plan.closing - measure.ramp_time(SLEW) / 2)
    assert constraints.judge(waveforms(check, plan), check, plan, VDD, None).passed


@pytest.mark.parametrize("dip, moment, passed", [(0.09, "after", True), (0.11, "after", False),
                                                 (0.5, "before", True)])
def test_latch_hold_whose_q_dips_past_ten_percent_after_the_closing_ramp_starts_fails(dip, moment, passed):
    check = Check(LATCH, "hold", 1, SLEW, SLEW)
    plan = constraints.stimulus(check, -100 * PS, VDD)
    middle = plan.watch + (200 * PS if moment == "after" else -200 * PS)
    glitch = [(0.0, 1), (middle - 50 * PS, 1), (middle, 1 - dip), (middle + 50 * PS, 1)]
    verdict = constraints.judge(waveforms(check, plan, output=glitch), check, plan, VDD, None)
    assert verdict.passed is passed
    if not passed:
        assert verdict.wrong == [f"Q strays to {VDD * (1 - dip):.3f} V"]


def test_q_that_never_crosses_fails():
    check = Check(FLOP, "width_low", 1, SLEW, constraints.SHARP)
    plan = constraints.stimulus(check, 500 * PS, VDD)
    verdict = constraints.judge(waveforms(check, plan, output=[(0.0, 0)]), check, plan, VDD, 400 * PS)
    assert not verdict.passed and "does not reach VDD/2" in verdict.wrong[-1]


def test_cell_without_storage_nodes_fails():
    plain = logic.Cell("DLXDICE_1", inputs=("D", "GATE"), outputs={"Q": "IQ"}, latch=logic.Latch("GATE", "D", "IQ"))
    with pytest.raises(ConstraintError, match="names no storage nodes"):
        constraints.levels(plain, 1)


# ---- waveform files --------------------------------------------------------------------------------------------

def written(tmp_path, check, plan, drop=None, stop=None, garble=False):
    waves = waveforms(check, plan)
    names = [name for name in constraints.vectors(check.cell) if name != drop]
    end = len(waves.time) if stop is None else int(numpy.searchsorted(waves.time, stop))
    lines = [" ".join(["time", *names])]
    for index in range(0, end, 10):
        lines.append(" ".join(f"{value:.6e}" for value in
                              [waves.time[index], *(waves.vectors[name][index] for name in names)]))
    if garble:
        lines[5] = lines[5].replace("e", "x", 1)
    path = tmp_path / "run.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_written_waveforms_are_judged(tmp_path):
    check = Check(FLOP, "setup", 1, SLEW, SLEW)
    plan = constraints.stimulus(check, 500 * PS, VDD)
    assert constraints.read(written(tmp_path, check, plan), check, plan, VDD, 1 * NS).passed


@pytest.mark.parametrize("fault, message", [("missing", "cannot read"), ("garbled", "not a number"),
                                            ("vector", "has no v\\(xdut.s2\\)"), ("short", "ends at")])
def test_missing_or_garbled_waveform_file_fails(tmp_path, fault, message):
    check = Check(FLOP, "setup", 1, SLEW, SLEW)
    plan = constraints.stimulus(check, 500 * PS, VDD)
    if fault == "missing":
        path = tmp_path / "none.txt"
    else:
        path = written(tmp_path, check, plan, drop="v(xdut.s2)" if fault == "vector" else None,
                       stop=plan.judge - 1 * NS if fault == "short" else None, garble=fault == "garbled")
    with pytest.raises(ConstraintError, match=message):
        constraints.read(path, check, plan, VDD, 1 * NS)


# ---- search ----------------------------------------------------------------------------------------------------

def test_search_finds_the_least_passing_picosecond():
    boundaries = grid_of([[437] * 3] * 3)
    point = constraints.search(stepped(boundaries), Check(FLOP, "setup", 1, SLEW, SLEW))
    assert (point.value, point.failing) == (437, 436)


@pytest.mark.parametrize("guess", [None, 300, 437, 600, -1500])
def test_search_gives_the_same_value_from_any_start(guess):
    boundaries = grid_of([[437] * 3] * 3)
    point = constraints.search(stepped(boundaries), Check(FLOP, "setup", 1, SLEW, SLEW), guess)
    assert point.value == 437


def test_every_search_step_uses_the_delay_of_the_passing_end():
    calls = []
    check = Check(FLOP, "hold", 0, SLEW, SLEW)
    constraints.search(stepped(grid_of([[-250] * 3] * 3), calls), check)
    assert calls[0] == (SLEW, SLEW, check.passing, None)
    assert all(reference == 400 * PS for _, _, _, reference in calls[1:])


@pytest.mark.parametrize("values", [[[330, 378, 631], [416, 463, 717], [1083, 1120, 1331]],
                                    [[1331, 1120, 1083], [717, 463, 416], [631, 378, 330]]],
                         ids=["rising", "falling"])
def test_unequal_neighbouring_points_in_both_orders_give_the_same_table(values):
    boundaries = grid_of(values)
    points = constraints.table(stepped(boundaries), FLOP, "setup", 1, THREE, THREE, bends=False)
    found = [[points[(row, column)].value for column in range(3)] for row in range(3)]
    assert found == values
    cold = [[constraints.search(stepped(boundaries), Check(FLOP, "setup", 1, row * NS, column * NS)).value
             for column in THREE] for row in THREE]
    assert cold == values


def test_table_starts_each_point_from_its_neighbour():
    calls = []
    constraints.table(stepped(grid_of([[500, 520, 540], [560, 580, 600], [620, 640, 660]]), calls), FLOP,
                      "setup", 1, THREE, THREE, bends=False)
    second = [call for call in calls if (call[0], call[1]) == (0.01 * NS, 0.2 * NS)]
    # after the passing end, the first step lies on the passing side of the first point's 500 ps
    assert second[1][2] == 500 + constraints.WIDTH
    assert len(second) < len([call for call in calls if (call[0], call[1]) == (0.01 * NS, 0.01 * NS)])


@pytest.mark.parametrize("found, previous, position, expected", [
    ({(0, 0): 330}, (0, 0), (0, 1), 330),
    ({(0, 0): 330, (0, 1): 378}, (0, 1), (0, 2), 378 + round(48 * 1.0 / 0.19)),
    ({(0, 0): 330, (0, 1): 378, (0, 2): 631, (1, 2): 717}, (1, 2), (1, 1), 717 + 378 - 631),
    ({(0, 0): 330, (0, 1): 378, (1, 1): 463}, (0, 0), (1, 0), 330 + 463 - 378),
    ({(0, 0): 231, (1, 0): 374}, (1, 0), (2, 0), 374 + round(143 * 1.0 / 0.19))],
    ids=["neighbour", "line", "row_before", "column_beside", "pulse_line"])
def test_each_search_starts_from_its_neighbour_moved_by_the_step_beside_it(found, previous, position, expected):
    assert constraints.start(found, (THREE, THREE), previous, position) == expected


def test_start_scales_a_line_by_the_slews_of_its_own_axis():
    found = {(0, 0): 300, (0, 1): 400}
    # a step of 100 ps over the data's 0.01 to 0.2 ns, carried on to 1.2 ns of the data's index
    assert constraints.start(found, ((0.01, 0.5, 3.0), (0.01, 0.2, 1.2)), (0, 1), (0, 2)) == 400 + round(100 / 0.19)
    found = {(0, 0): 300, (1, 0): 400}
    assert constraints.start(found, ((0.01, 0.5, 3.0), (0.01, 0.2, 1.2)), (1, 0), (2, 0)) == 400 + round(
        100 * 2.5 / 0.49)


def test_table_runs_over_the_clock_index_by_rows_and_the_data_index_by_columns():
    clock, data = (0.01, 0.4, 3.0), (0.01, 3.0)
    boundaries = {(round(row * 1e3), round(column * 1e3)): 100 * number + 10 * other
                  for number, row in enumerate(clock) for other, column in enumerate(data)}
    points = constraints.table(stepped(boundaries), FLOP, "setup", 1, clock, data, bends=False)
    assert {position: point.value for position, point in points.items()} == {
        (0, 0): 0, (0, 1): 10, (1, 0): 100, (1, 1): 110, (2, 0): 200, (2, 1): 210}
    assert points[(2, 1)].check.clock_slew == pytest.approx(3.0 * NS)
    assert points[(2, 1)].check.data_slew == pytest.approx(3.0 * NS)


def smooth(function, calls=None):
    """A stand-in for the simulator whose check passes from ceil(function(clock ns, data ns)) ps upwards."""
    def simulate(check, constraint, reference):
        if calls is not None:
            calls.append((check.clock_slew, check.data_slew, constraint))
        need = math.ceil(function(check.clock_slew * 1e9, check.data_slew * 1e9) - 1e-9)
        return Verdict(constraint >= need, 400 * PS if check.delayed else None)
    return simulate


def read_at(points, rows, columns, clock, data):
    """The table's entry as a timer reads it, in ps."""
    values = tuple(tuple(points[(row, column)].entry for column in range(len(columns))) for row in range(len(rows)))
    return grid.Table(rows, columns, values).extended(clock, data)


def test_constraint_that_bends_down_between_entries_raises_them_to_meet_it_halfway():
    rows, columns = (0.01, 0.2, 1.2, 3.0), (0.01, 0.2, 3.0)

    def bending(clock, data):
        return 400 + 300 * math.sqrt(clock) + 200 * math.sqrt(data)

    points = constraints.table(smooth(bending), FLOP, "setup", 1, rows, columns)
    # every interval's middle, on the 0.2 ns row and column, now reads at or above the constraint
    for low, high in zip(rows, rows[1:]):
        middle = (low + high) / 2
        assert read_at(points, rows, columns, middle, 0.2) >= math.ceil(bending(middle, 0.2) - 1e-9)
    for low, high in zip(columns, columns[1:]):
        middle = (low + high) / 2
        assert read_at(points, rows, columns, 0.2, middle) >= math.ceil(bending(0.2, middle) - 1e-9)
    assert points[(0, 0)].value == math.ceil(bending(0.01, 0.01) - 1e-9)
    assert all(point.allowance > 0 for point in points.values())


def test_constraint_that_bends_up_keeps_its_entries():
    points = constraints.table(smooth(lambda clock, data: 400 + 50 * clock ** 2 + 30 * data ** 2), FLOP, "hold",
                               0, THREE, THREE)
    assert all(point.allowance == 0 for point in points.values())
    assert points[(2, 2)].entry == points[(2, 2)].value


@pytest.mark.parametrize("need, line, expected", [(500, 500.0, 0), (500, 499.5, 1), (500, 499.0, 1),
                                                  (500, 498.9, 2), (500, 510.0, 0)])
def test_shortfall_is_rounded_up_to_a_whole_picosecond(need, line, expected):
    simulate = smooth(lambda clock, data: need)
    assert constraints.shortfall(simulate, Check(FLOP, "setup", 1, SLEW, SLEW), line) == expected


@pytest.mark.parametrize("clock", [[3, 7], [7, 3]], ids=["rising", "falling"])
def test_entry_between_two_intervals_takes_the_greater_shortfall_in_either_order(clock):
    check = Check(FLOP, "setup", 1, SLEW, SLEW)
    points = {(row, column): constraints.Point(check, 500, 499, None, 1) for row in range(3) for column in range(2)}
    bends = {(number, column): clock[number] for number in range(2) for column in range(2)}
    constraints.allow(points, (bends, {(row, 0): 2 for row in range(3)}))
    assert [points[(row, 0)].allowance for row in range(3)] == [clock[0] + 2, 7 + 2, clock[1] + 2]
    assert points[(1, 1)].entry == 500 + 7 + 2


@pytest.mark.parametrize("cell, kind, measured", [(FLOP, "setup", 2 + 2), (LATCH, "setup", 2 + 2),
                                                  (LATCH, "hold", 3 * 2 + 3 * 2)])
def test_latch_hold_measures_its_bends_in_every_row_and_column(cell, kind, measured):
    calls = []
    constraints.table(smooth(lambda clock, data: -400 - 300 * math.sqrt(clock) - 200 * math.sqrt(data), calls),
                      cell, kind, 0, THREE, THREE)
    entries = {(round(slew * 1e3), round(other * 1e3)) for slew in THREE for other in THREE}
    halfway = {(round(call[0] * 1e12), round(call[1] * 1e12)) for call in calls} - entries
    assert len(halfway) == measured


def test_bend_of_one_column_raises_that_column_alone_in_a_latch_hold():
    # the hold bends down along the clock only where the data is slow
    def bending(clock, data):
        return -500 - 100 * clock + (60 * math.sqrt(clock) if data > 1 else 0)

    points = constraints.table(smooth(bending), LATCH, "hold", 0, THREE, THREE)
    # a straight column can still fall half a picosecond short between entries rounded up to whole ones
    assert all(points[(row, 0)].allowance <= 1 for row in range(3))
    assert points[(1, 2)].allowance > 3
    rows = columns = THREE
    assert read_at(points, rows, columns, 0.7, 1.2) >= math.ceil(bending(0.7, 1.2) - 1e-9)


def test_pulse_width_has_clock_bends_only():
    calls = []
    points = constraints.table(smooth(lambda clock, data: 200 + 300 * math.sqrt(clock), calls), LATCH,
                               "width_high", 1, THREE)
    middles = {round(call[0] * 1e12) for call in calls} - {round(slew * 1e3) for slew in THREE}
    assert middles == {105, 700}
    assert all(call[1] == pytest.approx(constraints.SHARP) for call in calls)
    assert points[(1, 0)].allowance > 0


def test_index_without_the_bend_slew_fails():
    with pytest.raises(ConstraintError, match="no entry at 0.2 ns"):
        constraints.table(smooth(lambda clock, data: 500), FLOP, "setup", 1, (0.01, 0.3, 1.2), THREE)


def test_pulse_width_table_has_one_column():
    boundaries = {(round(slew * 1e3), round(constraints.SHARP * 1e12)): 300 for slew in constraints.CLOCK_SLEWS}
    points = constraints.table(stepped(boundaries), LATCH, "width_high", 1, bends=False)
    assert sorted(points) == [(row, 0) for row in range(len(constraints.CLOCK_SLEWS))]


def test_passing_end_that_fails_is_an_error():
    with pytest.raises(ConstraintError, match="passing end"):
        constraints.search(stepped(grid_of([[10000] * 3] * 3)), Check(FLOP, "setup", 1, SLEW, SLEW))


@pytest.mark.parametrize("guess", [None, 0])
def test_failing_end_that_passes_is_an_error(guess):
    with pytest.raises(ConstraintError, match="failing end"):
        constraints.search(stepped(grid_of([[-10000] * 3] * 3)), Check(FLOP, "setup", 1, SLEW, SLEW), guess)


def test_bracket_whose_ends_do_not_differ_is_an_error():
    with pytest.raises(BisectError, match="no width"):
        bisect(lambda point: point > 3, 5, 5, 1, 40, on_grid=True)


def test_bracket_off_the_grid_is_an_error():
    with pytest.raises(BisectError, match="off the 1 grid"):
        bisect(lambda point: point > 3, 10, 0.5, 1, 40, on_grid=True)


def test_passing_end_without_a_delay_is_an_error():
    def simulate(check, constraint, reference):
        return Verdict(True, None)
    with pytest.raises(ConstraintError, match="no delay"):
        constraints.search(simulate, Check(FLOP, "setup", 1, SLEW, SLEW))


def test_search_that_cannot_decide_within_its_limit_fails(monkeypatch):
    monkeypatch.setattr(constraints, "LIMIT", 5)
    with pytest.raises(ConstraintError, match="undecided"):
        constraints.search(stepped(grid_of([[437] * 3] * 3)), Check(FLOP, "setup", 1, SLEW, SLEW))


# ---- Liberty and Verilog views ---------------------------------------------------------------------------------

def point_table(offset, columns=3, rows=3):
    check = Check(FLOP, "setup", 1, SLEW, SLEW)
    return {(row, column): constraints.Point(check, offset + 10 * row + column, 0, None, 1)
            for row in range(rows) for column in range(columns)}


def searched(cell, rows=3, columns=3):
    found = {"setup": {1: point_table(500, columns, rows), 0: point_table(600, columns, rows)},
             "hold": {0: point_table(-300, columns, rows), 1: point_table(-400, columns, rows)},
             "width_high": {0: point_table(200, 1, rows), 1: point_table(250, 1, rows)}}
    if cell.flop:
        found["width_low"] = {0: point_table(350, 1, rows), 1: point_table(300, 1, rows)}
    return found


def views(cell, clock=THREE, data=THREE, limit=0.0):
    view = CellView(cell.name, 10.0, logic.SUPPLIES)
    view.pins = [PinView(pin, "input", max_transition=limit) for pin in cell.inputs]
    return run.constraint_views(cell, view, searched(cell, len(clock), len(data)), clock, data)


def test_setup_rise_is_the_data_rising_into_a_one_and_hold_rise_the_data_leaving_a_zero():
    pins = {pin.name: pin for pin in views(FLOP).pins}
    setup, hold = pins["D"].constraints
    assert (setup.kind, hold.kind) == ("setup_rising", "hold_rising")
    assert setup.rise.values[0][0] == pytest.approx(0.5) and setup.fall.values[0][0] == pytest.approx(0.6)
    assert hold.rise.values[0][0] == pytest.approx(-0.3) and hold.fall.values[0][0] == pytest.approx(-0.4)
    assert setup.rise.values[1][2] == pytest.approx(0.512)


def test_latch_closes_on_the_falling_enable_and_has_no_low_width():
    pins = {pin.name: pin for pin in views(LATCH).pins}
    assert [item.kind for item in pins["D"].constraints] == ["setup_falling", "hold_falling"]
    [width] = pins["GATE"].constraints
    assert width.kind == "min_pulse_width" and width.fall is None


@pytest.mark.parametrize("high", [(200, 250), (250, 200)])
def test_pulse_width_is_the_greater_of_both_values_in_either_order(high):
    found = searched(FLOP)
    found["width_high"] = {0: point_table(high[0], 1), 1: point_table(high[1], 1)}
    view = CellView(FLOP.name, 10.0, logic.SUPPLIES, pins=[PinView(pin, "input") for pin in FLOP.inputs])
    width = {pin.name: pin for pin in run.constraint_views(FLOP, view, found, THREE, THREE).pins}["CLK"]
    width = width.constraints[0]
    assert width.rise.values == pytest.approx((0.25, 0.26, 0.27))
    assert width.fall.values == pytest.approx((0.35, 0.36, 0.37))


def test_missing_constraint_kind_or_value_or_point_fails():
    found = searched(FLOP)
    del found["width_low"]
    with pytest.raises(CharacterizeError, match="needed"):
        run.constraint_views(FLOP, CellView(FLOP.name, 10.0, logic.SUPPLIES), found)
    found = searched(FLOP)
    del found["hold"][1]
    with pytest.raises(CharacterizeError, match="0 and 1 needed"):
        run.constraint_views(FLOP, CellView(FLOP.name, 10.0, logic.SUPPLIES), found)
    table = point_table(500)
    del table[(2, 1)]
    with pytest.raises(CharacterizeError, match="do not fill"):
        run.constraint_table(table, THREE, THREE)
    with pytest.raises(CharacterizeError, match="the data index has 4"):
        run.constraint_table(point_table(500), THREE, (0.01, 0.2, 1.2, 3.0))


@pytest.mark.parametrize("limit, fails", [(1.2, False), (1.21, True)])
def test_tables_that_end_below_the_pins_max_transition_fail(limit, fails):
    if not fails:
        views(FLOP, limit=limit)
        return
    with pytest.raises(CharacterizeError, match="below the pin's max_transition of 1.21 ns"):
        views(FLOP, limit=limit)


def test_characteriser_indices_reach_the_max_transition_of_the_pins():
    assert constraints.CLOCK_SLEWS[-1] == constraints.DATA_SLEWS[-1] == grid.SLEWS[-1]


def library_text(cell, clock=THREE, data=THREE):
    view = views(cell, clock, data)
    view.pins.append(PinView("Q", "output", function="IQ"))
    return liberty.write("woks__tt_025C_3v30", TT, [view], (0.01, 3.0), (0.001, 0.1), "test library",
                         (clock, data))


def test_library_with_a_table_off_its_constraint_index_fails():
    view = views(FLOP)
    with pytest.raises(LibertyError, match="the library's are"):
        liberty.write("woks__tt_025C_3v30", TT, [view], (0.01, 3.0), (0.001, 0.1), "test library",
                      (THREE, (0.01, 0.2, 3.0)))


def test_templates_are_named_by_the_sizes_of_the_two_indices():
    text = library_text(FLOP, (0.01, 0.2, 1.2, 3.0), (0.01, 3.0))
    assert 'lu_table_template ("constraint_4x2")' in text and 'lu_table_template ("width_4")' in text
    assert 'rise_constraint ("constraint_4x2")' in text and 'rise_constraint ("width_4")' in text


def test_constraint_groups_survive_a_round_trip():
    library = liberty.read(library_text(FLOP))
    pin = library.one("cell", "DFFDICE_1").one("pin", "D")
    setup = [group for group in pin.find("timing") if group.attributes["timing_type"] == "setup_rising"][0]
    assert setup.attributes["related_pin"] == "CLK"
    table = setup.table("rise_constraint")
    assert table.index_1 == THREE and table.values[2][1] == pytest.approx(0.521)
    clock = library.one("cell", "DFFDICE_1").one("pin", "CLK")
    width = clock.one("timing")
    assert width.curve("fall_constraint").values == pytest.approx((0.35, 0.36, 0.37))


def test_library_with_constraints_and_no_index_fails():
    with pytest.raises(LibertyError, match="no index"):
        liberty.write("woks__tt_025C_3v30", TT, [views(FLOP)], (0.01, 3.0), (0.001, 0.1), "test library")


def test_curve_with_two_rows_fails():
    text = library_text(LATCH).replace('values ("0.25, 0.26, 0.27");', 'values ("0.25, 0.26, 0.27", "1, 2, 3");')
    width = liberty.read(text).one("cell", "DLXDICE_1").one("pin", "GATE").one("timing")
    with pytest.raises(LibertyError, match="2 rows"):
        width.curve("rise_constraint")


def test_verilog_checks_take_the_entries_at_a_fifth_of_a_nanosecond():
    lines = verilog.timing_checks(liberty.read(library_text(FLOP)), FLOP)
    assert lines == ["        $setup(posedge D, posedge CLK, 0.511);",
                     "        $setup(negedge D, posedge CLK, 0.611);",
                     "        $hold(posedge CLK, posedge D, -0.289);",
                     "        $hold(posedge CLK, negedge D, -0.389);",
                     "        $width(posedge CLK, 0.260);",
                     "        $width(negedge CLK, 0.360);"]


def test_latch_checks_are_against_the_falling_enable():
    lines = verilog.timing_checks(liberty.read(library_text(LATCH)), LATCH)
    assert lines[0] == "        $setup(posedge D, negedge GATE, 0.511);"
    assert lines[2] == "        $hold(negedge GATE, posedge D, -0.289);"
    assert lines[-1] == "        $width(posedge GATE, 0.260);"


def test_verilog_checks_from_tables_without_a_fifth_of_a_nanosecond_fail():
    text = library_text(FLOP, (0.01, 0.3, 1.2))
    with pytest.raises(verilog.VerilogError, match="no entry at 0.2 ns"):
        verilog.timing_checks(liberty.read(text), FLOP)


def test_verilog_checks_without_a_hold_group_fail():
    text = library_text(FLOP).replace('timing_type : "hold_rising";', 'timing_type : "hold_falling";')
    with pytest.raises(LibertyError, match="0 hold_rising groups from CLK"):
        verilog.timing_checks(liberty.read(text), FLOP)


# ---- sweep -----------------------------------------------------------------------------------------------------

def test_sweep_boundary_is_the_first_of_the_passing_run():
    assert sweep.boundary([0, 5, 10, 15, 20], [False, False, True, True, True]) == 10


@pytest.mark.parametrize("outcomes, expected", [([False, True, False, True, True], 15),
                                                ([False, False, True, False, True], 20)])
def test_sweep_boundary_of_a_pass_between_fails_in_both_orders(outcomes, expected):
    assert sweep.boundary([0, 5, 10, 15, 20], outcomes) == expected


@pytest.mark.parametrize("outcomes, message", [([True, True, True], "short end"),
                                               ([False, False, False], "long end"),
                                               ([False, True], "2 outcomes for 3")])
def test_sweep_that_brackets_nothing_fails(outcomes, message):
    with pytest.raises(SweepError, match=message):
        sweep.boundary([0, 5, 10], outcomes)


@pytest.mark.parametrize("offset, agrees", [(10, True), (11, False), (-10, True), (-11, False)])
def test_sweep_agreement_just_past_ten_picoseconds_fails(offset, agrees):
    values = list(range(400, 520, 1))
    found = sweep.Sweep(Check(FLOP, "setup", 1, SLEW, SLEW), 450, values,
                        [value >= 450 + offset for value in values])
    assert found.agrees is agrees


def full_library_text(cell):
    return library_text(cell, constraints.CLOCK_SLEWS, constraints.DATA_SLEWS)


def test_sweep_reads_its_entry_from_the_liberty_file():
    library = liberty.read(full_library_text(FLOP))
    # the entry at 0.2 ns on both pins, the third row and the second column
    assert sweep.table_value(library, FLOP, "setup", 1) == 521
    assert sweep.table_value(library, FLOP, "hold", 1) == -379
    sweeps = sweep.sweeps_of(library, FLOP)
    assert sweeps[0].values[0] <= 521 - sweep.SPAN and sweeps[0].values[-1] >= 521 + sweep.SPAN
    assert all(later - earlier == sweep.STEP for earlier, later in zip(sweeps[0].values, sweeps[0].values[1:]))


def test_sweep_without_the_setup_group_fails():
    text = full_library_text(FLOP).replace('timing_type : "setup_rising";', 'timing_type : "setup_falling";')
    with pytest.raises(SweepError, match="0 setup_rising groups from CLK"):
        sweep.table_value(liberty.read(text), FLOP, "setup", 1)


@pytest.mark.parametrize("kind, value, expected", [("setup", 1, "rise"), ("setup", 0, "fall"),
                                                   ("hold", 0, "rise"), ("hold", 1, "fall")])
def test_rise_constraint_is_the_data_rising_into_a_setup_and_out_of_a_hold(kind, value, expected):
    assert constraints.side(kind, value) == expected


def test_sweep_of_a_library_on_other_indices_fails():
    text = library_text(FLOP)
    with pytest.raises(SweepError, match="the search used"):
        sweep.table_value(liberty.read(text), FLOP, "setup", 1)


def test_sweep_of_a_garbled_liberty_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.lib"
    path.write_text(full_library_text(FLOP)[:-40])
    assert sweep.main(["DFFDICE_1", "--lib", str(path)]) == 1
    assert "sweep:" in capsys.readouterr().err


# ---- ngspice ---------------------------------------------------------------------------------------------------

DIVIDER = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.end\n"


def test_session_answers_each_command_in_turn(tmp_path):
    with Session(DIVIDER, tmp_path, "divider", 60, "/opt/pdk") as session:
        session.run(["op"])
        assert "v(b) = 5.0000000000e-01" in session.run(["print v(b)"])
        assert "v(b) = 7.5000000000e-01" in session.run(["alter r2 = 3k", "op", "print v(b)"])


@pytest.mark.parametrize("command, message", [("notacommand", "no such command"),
                                              ("echo Error: on a line of its own", "Error: on a line"),
                                              ("echo tran simulation(s) aborted", "aborted")])
def test_session_error_is_raised(tmp_path, command, message):
    with Session(DIVIDER, tmp_path, "divider", 60, "/opt/pdk") as session:
        with pytest.raises(SessionError, match=message):
            session.run([command])


STALL = 'doAnalyses: TRAN:  Timestep too small; time = 3.85e-09, timestep = 1.25e-23: trouble with node "vin_d#branch"'


@pytest.mark.parametrize("lines, after, wrong", [
    (["Reference value :  0.00000e+00" + STALL, "tran simulation(s) aborted"], 3.828e-9, 0),
    ([STALL, "tran simulation(s) aborted"], 3.86e-9, 2),
    ([STALL, "tran simulation(s) aborted"], None, 2),
    (["tran simulation(s) aborted"], 3.828e-9, 1),
    ([STALL, "tran simulation(s) aborted", "Error: no such vector v(q)"], 3.828e-9, 1),
    (["No. of Data Rows : 406"], None, 0)],
    ids=["past_the_judging_time", "before_it", "no_time_given", "abort_without_a_step", "other_error", "clean"])
def test_only_an_abort_on_the_last_step_past_the_judging_time_is_no_error(lines, after, wrong):
    assert len(problems(lines, after)) == wrong


def test_batch_log_with_an_error_in_one_transient_fails():
    library = liberty.read(full_library_text(FLOP))
    runs = sweep.plans(sweep.sweeps_of(library, FLOP), VDD)
    mark, done = constraints.MARK, constraints.DONE
    clean = "\n".join(f"No. of Data Rows : 400\n{mark} {number}" for number in range(len(runs))) + f"\n{done}"
    constraints.batch_log(clean, runs)
    with pytest.raises(ConstraintError, match="holds 3 transients"):
        constraints.batch_log("\n".join(f"{mark} {number}" for number in range(3)) + f"\n{done}", runs)
    broken = clean.replace(f"{mark} 5", f"Error: bad PWL\n{mark} 5")
    with pytest.raises(ConstraintError, match="Error: bad PWL"):
        constraints.batch_log(broken, runs)
    with pytest.raises(ConstraintError, match="did not finish"):
        constraints.batch_log(clean.replace(done, ""), runs)


def test_batch_deck_runs_each_transient_and_marks_it():
    library = liberty.read(full_library_text(FLOP))
    runs = sweep.plans(sweep.sweeps_of(library, FLOP), VDD)
    text = constraints.batch("* title\nv1 a 0 1\n.end\n", runs)
    assert text.count("\ntran ") == len(runs) and text.count(f"echo {constraints.MARK} ") == len(runs)
    assert text.rstrip().endswith(f"echo {constraints.DONE}\nquit\n.endc\n.end")
    assert text.count(".end\n") == 1


def test_session_that_ends_early_is_an_error(tmp_path):
    session = Session(DIVIDER, tmp_path, "divider", 60, "/opt/pdk")
    with pytest.raises(SessionError, match="ended before"):
        session.run(["quit"])


def test_session_that_times_out_is_an_error(tmp_path):
    session = Session(DIVIDER.replace(".end", "c1 b 0 1n\n.end"), tmp_path, "divider", 60, "/opt/pdk")
    session.timeout = 0.2
    with pytest.raises(SessionError, match="within 0.2 s"):
        session.run(["tran 1p 1"])


def test_latch_setup_in_ngspice_passes_long_and_fails_short(tmp_path, quick_models):
    cell = logic.load()["DLXDICE_1"]
    simulator = constraints.Simulator(cell, CASES.parent / "characterize" / "dlxdice_1.spice", TT, tmp_path)
    try:
        check = Check(cell, "setup", 0, SLEW, SLEW)
        long = simulator(check, check.passing, None)
        short = simulator(check, 0, long.delay)
        point = constraints.search(simulator, check, guess=500)
    finally:
        simulator.close()
    assert long.passed and 0.3 * NS < long.delay < 1 * NS
    assert not short.passed
    assert 100 < point.value < 1000 and point.value - point.failing == 1
