# ---------------------------------------------------------------------------------------------------------------
# test_characterize.py                  measurements, grid, search, decks and Liberty
# ---------------------------------------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy
import pytest

from woks import logic
from woks.characterize import grid, jobs, liberty, measure, run
from woks.characterize.bisect import BisectError, bisect
from woks.characterize.grid import GridError, Table
from woks.characterize.jobs import CharacterizeError, Corner, Edge, Point, Timing
from woks.characterize.liberty import ArcView, CellView, LibertyError, PinView
from woks.characterize.measure import MeasureError, Waveforms

CASES = Path(__file__).parent / "cases" / "characterize"
VDD   = 3.3
NS    = 1e-9
TT    = Corner("tt", "tt", 3.3, 25)

INV  = logic.Cell("INV_1", inputs=("A",), outputs={"Y": "!A"})
MAJ3 = logic.Cell("MAJ3_1", inputs=("A", "B", "C"), outputs={"X": "A&B | A&C | B&C"})


# ---- helpers ---------------------------------------------------------------------------------------------------

def near(expected, rel=1e-9):
    """Relative match only, because pytest.approx's default 1e-12 absolute margin exceeds a charge in coulombs."""
    return pytest.approx(expected, rel=rel, abs=0)


def ramp(rising):
    """0 to VDD (or back) over 1 ns, sampled every 0.1 ns."""
    time = numpy.linspace(0.0, 1.0 * NS, 11)
    values = numpy.linspace(0.0, VDD, 11)
    return time, values if rising else values[::-1]


def piecewise(time, corners):
    points, levels = zip(*corners)
    return numpy.interp(time, points, levels)


def grid_points(drive=1.0):
    slews, loads = grid.indices(drive)
    return tuple(Point(slew * NS, load * 1e-12, row, column)
                 for row, slew in enumerate(slews) for column, load in enumerate(loads))


def counted(boundary, passes_below=True):
    """Step test with a boundary, recording every call with its outcome."""
    calls = []

    def test(point):
        outcome = point < boundary if passes_below else point > boundary
        calls.append((point, outcome))
        return outcome
    return test, calls


def synthetic_timing(cell, delay, charge=None, energy=None, leave_out=()):
    """Timing results for every arc and side state of `cell`, made up entry by entry.

    delay(arc, state number, point, output rising) is in seconds, charge(state number, input rising, point) in
    coulombs and energy(output rising) in joules.
    """
    charge = charge or (lambda number, rising, point: 1e-15 if rising else -1e-15)
    energy = energy or (lambda rising: 0.0)
    timing = []
    for arc in cell.arcs():
        for number, state in enumerate(arc.states):
            if (arc.input, number) in leave_out:
                continue
            points = grid_points(cell.drive)
            job = Timing(cell, arc, state, points, CASES / "inv_1.spice")
            results = []
            for point in points:
                edges = []
                for input_rising in (True, False):
                    output_rising = input_rising != (arc.senses[number] == "negative_unate")
                    edges.append(Edge(input_rising, output_rising, delay(arc, number, point, output_rising),
                                      50e-12, energy(output_rising), charge(number, input_rising, point), 2 * NS))
                results.append(edges)
            timing.append((job, results))
    return timing


def table(offset, drive=1.0):
    """A 7x7 table whose entries name their row and column (offset + row/10 + column/100)."""
    slews, loads = grid.indices(drive)
    return Table(slews, loads, tuple(tuple(round(offset + row / 10 + column / 100, 6) for column in range(len(loads)))
                                     for row in range(len(slews))))


def inverter_view():
    arc = ArcView("A", "negative_unate", cell_rise=table(1), cell_fall=table(2), rise_transition=table(3),
                  fall_transition=table(4), rise_power=table(5), fall_power=table(-6))
    pin = PinView("Y", "output", function="(!A)", max_capacitance=0.15, arcs=[arc])
    return CellView("INV_1", 5.8608, logic.SUPPLIES, leakage=[("!A", 1.5), ("A", 2.5)], pins=[pin])


def liberty_text(views=None):
    slews, loads = grid.indices(1)
    return liberty.write("woks__tt_025C_3v30", TT, views or [inverter_view()], slews, loads, "test library")


# ---- crossings -------------------------------------------------------------------------------------------------

# 1.2 V lies between the samples at 0.99 V and 1.32 V of a 3.3 V/ns ramp, 1.2/3.3 ns into it.
LEVEL    = 1.2
AT_RISE  = LEVEL / VDD * NS
AT_FALL  = (VDD - LEVEL) / VDD * NS


@pytest.mark.parametrize("rising, expected", [(True, AT_RISE), (False, AT_FALL)], ids=["rising", "falling"])
def test_crossing_is_interpolated_between_samples(rising, expected):
    time, values = ramp(rising)
    assert measure.crossing(time, values, LEVEL, rising) == near(expected)


@pytest.mark.parametrize("rising, moment", [(True, AT_RISE), (False, AT_FALL)], ids=["rising", "falling"])
def test_crossing_respects_start(rising, moment):
    time, values = ramp(rising)
    assert measure.crossing(time, values, LEVEL, rising, start=moment - 1e-15) == near(moment)
    with pytest.raises(MeasureError, match="no .* crossing"):
        measure.crossing(time, values, LEVEL, rising, start=moment + 1e-15)


@pytest.mark.parametrize("rising, moment", [(True, AT_RISE), (False, AT_FALL)], ids=["rising", "falling"])
def test_crossing_respects_stop(rising, moment):
    time, values = ramp(rising)
    assert measure.crossing(time, values, LEVEL, rising, stop=moment + 1e-15) == near(moment)
    with pytest.raises(MeasureError, match="no .* crossing"):
        measure.crossing(time, values, LEVEL, rising, stop=moment - 1e-15)


def test_crossing_in_the_other_direction_is_not_found():
    time, values = ramp(True)
    with pytest.raises(MeasureError, match="no falling crossing"):
        measure.crossing(time, values, LEVEL, False)


# ---- delay and slew --------------------------------------------------------------------------------------------

def test_delay_of_two_ramps():
    time = numpy.linspace(0.0, 2 * NS, 201)
    source = piecewise(time, [(0, 0), (0.2 * NS, 0), (0.4 * NS, VDD)])                   # 50 % at 0.3 ns
    target = piecewise(time, [(0, VDD), (0.5 * NS, VDD), (0.9 * NS, 0)])                 # 50 % at 0.7 ns
    assert measure.delay(time, source, target, VDD, True, False, 0.0, 2 * NS) == near(0.4 * NS)


def test_output_crossing_first_gives_a_negative_delay():
    time = numpy.linspace(0.0, 2 * NS, 201)
    source = piecewise(time, [(0, 0), (0.6 * NS, 0), (1.0 * NS, VDD)])                   # 50 % at 0.8 ns
    target = piecewise(time, [(0, 0), (0.2 * NS, 0), (0.6 * NS, VDD)])                   # 50 % at 0.4 ns
    assert measure.delay(time, source, target, VDD, True, True, 0.0, 2 * NS) == near(-0.4 * NS)


@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
def test_slew_is_the_20_to_80_percent_time(rising):
    time = numpy.linspace(0.0, 1 * NS, 101)
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    values = piecewise(time, [(0, low), (0.2 * NS, low), (0.7 * NS, high), (1 * NS, high)])
    assert measure.slew(time, values, VDD, rising, 0.0, 1 * NS) == near(0.6 * 0.5 * NS)


# ---- integrals -------------------------------------------------------------------------------------------------

def test_integral_of_a_constant_over_a_window_between_samples():
    time = numpy.linspace(0.0, 1 * NS, 11)
    assert measure.integral(time, numpy.full(11, 2.0), 0.25 * NS, 0.75 * NS) == near(1.0 * NS)


def test_integral_of_a_ramp_over_a_window_between_samples():
    # 3.3 V/ns from 0.25 to 0.75 ns: 3.3 * (0.75^2 - 0.25^2) / 2 = 0.825 V ns
    time, values = ramp(True)
    assert measure.integral(time, values, 0.25 * NS, 0.75 * NS) == near(0.825 * NS)


@pytest.mark.parametrize("start, stop", [(0.5 * NS, 1.1 * NS), (-0.1 * NS, 0.5 * NS), (0.5 * NS, 0.5 * NS)],
                         ids=["past_the_end", "before_the_start", "empty"])
def test_integral_outside_the_simulation_fails(start, stop):
    time, values = ramp(True)
    with pytest.raises(MeasureError, match="outside"):
        measure.integral(time, values, start, stop)


# ---- settling --------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("high", [True, False], ids=["high", "low"])
def test_output_within_settled_share_passes(high):
    final = VDD * (1 - 0.019) if high else VDD * 0.019
    measure.settled(numpy.array([0.0, NS]), numpy.full(2, final), VDD, high, NS)


@pytest.mark.parametrize("high", [True, False], ids=["high", "low"])
def test_output_just_past_settled_share_fails(high):
    final = VDD * (1 - 0.021) if high else VDD * 0.021
    with pytest.raises(MeasureError, match="not settled"):
        measure.settled(numpy.array([0.0, NS]), numpy.full(2, final), VDD, high, NS)


def test_ramp_time_of_a_slew():
    assert measure.ramp_time(0.06 * NS) == near(0.1 * NS)
    with pytest.raises(MeasureError, match="not positive"):
        measure.ramp_time(0.0)


# ---- wrdata files ----------------------------------------------------------------------------------------------

def test_wrdata_file_is_read():
    waves = measure.read_wrdata(CASES / "wrdata_good.txt")
    assert list(waves.time) == [0.0, 1e-10, 2e-10]
    assert list(waves["V(A)"]) == [0.0, 1.65, 3.3]
    assert list(waves["v(y)"]) == [3.3, 3.2, 0.1]
    with pytest.raises(MeasureError, match="no vector"):
        waves["i(vpwr)"]


@pytest.mark.parametrize("name, message", [("missing.txt", "cannot read"),
                                           ("wrdata_empty.txt", "empty"),
                                           ("wrdata_header.txt", "does not start with time"),
                                           ("wrdata_short_row.txt", "line 3: 2 fields for 3 vectors"),
                                           ("wrdata_not_a_number.txt", "line 3: not a number"),
                                           ("wrdata_time_stalls.txt", "time does not increase"),
                                           ("wrdata_not_finite.txt", "not finite")])
def test_bad_wrdata_file_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(CASES / name)


# ---- grid ------------------------------------------------------------------------------------------------------

def test_loads_scale_with_drive_and_slews_do_not():
    slews, loads = grid.indices(1)
    assert slews == (0.01, 0.03, 0.08, 0.2, 0.5, 1.2, 3.0)
    assert loads == (0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15)

    slews, loads = grid.indices(4)
    assert slews == (0.01, 0.03, 0.08, 0.2, 0.5, 1.2, 3.0)
    assert loads == (0.002, 0.006, 0.016, 0.04, 0.1, 0.24, 0.6)


def test_drive_of_zero_fails():
    with pytest.raises(GridError, match="not positive"):
        grid.indices(0)


SMALL = Table((0.1, 0.3, 1.0), (0.01, 0.02, 0.05), ((1.0, 2.0, 4.0),
                                                    (3.0, 5.0, 9.0),
                                                    (6.0, 7.0, 20.0)))


def test_lookup_at_a_grid_point_gives_the_entry():
    assert SMALL.lookup(0.3, 0.02) == 5.0
    assert SMALL.lookup(0.1, 0.01) == 1.0


def test_lookup_between_points_is_bilinear():
    # slew 0.2 is halfway from row 0 to row 1, load 0.035 halfway from column 1 to column 2
    # row 0: (2 + 4) / 2 = 3, row 1: (5 + 9) / 2 = 7, then (3 + 7) / 2 = 5
    assert SMALL.lookup(0.2, 0.035) == pytest.approx(5.0)
    # slew 0.825 is three quarters from row 1 to row 2 at column 0: 3 + 0.75 * 3 = 5.25
    assert SMALL.lookup(0.825, 0.01) == pytest.approx(5.25)


def test_lookup_at_the_last_index_gives_the_corner():
    assert table(1).lookup(3.0, 0.15) == pytest.approx(1.66)
    assert table(1).lookup(3.0, 0.0005) == pytest.approx(1.6)


@pytest.mark.parametrize("slew, load", [(3.0000001, 0.15), (3.0, 0.15 * (1 + 1e-9)),
                                        (0.01 * (1 - 1e-9), 0.0005), (0.01, 0.0005 * (1 - 1e-9))],
                         ids=["slew_past_end", "load_past_end", "slew_below_start", "load_below_start"])
def test_lookup_outside_the_table_fails(slew, load):
    with pytest.raises(GridError, match="outside"):
        table(1).lookup(slew, load)


@pytest.mark.parametrize("index_1, index_2, values, message", [
    ((0.1, 0.1), (0.01, 0.02), ((1, 2), (3, 4)), "index_1 .* does not increase"),
    ((0.1, 0.2), (0.02, 0.01), ((1, 2), (3, 4)), "index_2 .* does not increase"),
    ((0.1, 0.2), (0.01, 0.02), ((1, 2),), "does not fit"),
    ((0.1, 0.2), (0.01, 0.02), ((1, 2), (3,)), "does not fit")],
    ids=["flat_index_1", "falling_index_2", "missing_row", "short_row"])
def test_malformed_table_fails(index_1, index_2, values, message):
    with pytest.raises(GridError, match=message):
        Table(index_1, index_2, values)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["first_second", "second_first"])
def test_worst_takes_the_greater_entry_in_either_order(order):
    index_1, index_2 = (0.1, 0.2), (0.01, 0.02)
    tables = [Table(index_1, index_2, ((1.0, 5.0), (3.0, -2.0))),
              Table(index_1, index_2, ((2.0, 4.0), (3.0, -1.0)))]
    assert grid.worst(tables[i] for i in order).values == ((2.0, 5.0), (3.0, -1.0))


def test_worst_of_tables_on_different_indices_fails():
    tables = [Table((0.1, 0.2), (0.01, 0.02), ((1, 2), (3, 4))), Table((0.1, 0.3), (0.01, 0.02), ((1, 2), (3, 4)))]
    with pytest.raises(GridError, match="different indices"):
        grid.worst(tables)


# ---- bisection -------------------------------------------------------------------------------------------------

BOUNDARY   = 0.37
RESOLUTION = 1e-3


def assert_brackets_boundary(result, calls, passes_below=True):
    assert abs(result.failing - result.value) <= RESOLUTION
    assert (result.value < BOUNDARY <= result.failing) if passes_below else (result.failing <= BOUNDARY < result.value)
    assert (result.value, True) in calls and (result.failing, False) in calls
    assert result.steps == len(calls)


@pytest.mark.parametrize("passing, failing, passes_below", [(0.0, 1.0, True), (1.0, 0.0, False)],
                         ids=["passing_below", "passing_above"])
def test_cold_search_finds_the_boundary(passing, failing, passes_below):
    test, calls = counted(BOUNDARY, passes_below)
    result = bisect(test, passing, failing, RESOLUTION, 40)
    assert_brackets_boundary(result, calls, passes_below)
    assert calls[:2] == [(passing, True), (failing, False)]
    assert len(calls) == 2 + math.ceil(math.log2(1 / RESOLUTION))


def test_failing_passing_end_stops_at_once():
    test, calls = counted(-1.0)
    with pytest.raises(BisectError, match="passing end 0.0 fails"):
        bisect(test, 0.0, 1.0, RESOLUTION, 40)
    assert calls == [(0.0, False)]


def test_passing_failing_end_stops_at_once():
    test, calls = counted(2.0)
    with pytest.raises(BisectError, match="failing end 1.0 passes"):
        bisect(test, 0.0, 1.0, RESOLUTION, 40)
    assert calls == [(0.0, True), (1.0, True)]


@pytest.mark.parametrize("boundary, calls_made", [(-1.0, [(0.4, False), (0.2, False), (0.0, False)]),
                                                  (2.0, [(0.4, True), (0.6, True), (0.8, True), (1.0, True)])],
                         ids=["passing_end_fails", "failing_end_passes"])
def test_warm_start_stops_at_a_wrong_end(boundary, calls_made):
    test, calls = counted(boundary)
    with pytest.raises(BisectError, match="end .* (fails|passes)"):
        bisect(test, 0.0, 1.0, RESOLUTION, 40, guess=0.5, width=0.1)
    assert calls == calls_made


def test_limit_short_of_the_resolution_fails():
    test, calls = counted(BOUNDARY)
    with pytest.raises(BisectError, match="undecided after 8"):
        bisect(test, 0.0, 1.0, RESOLUTION, 8)
    assert len(calls) == 8


def test_warm_start_uses_fewer_calls_for_the_same_boundary():
    test, cold_calls = counted(BOUNDARY)
    cold = bisect(test, 0.0, 1.0, RESOLUTION, 40)
    test, warm_calls = counted(BOUNDARY)
    warm = bisect(test, 0.0, 1.0, RESOLUTION, 40, guess=0.372, width=0.01)

    assert_brackets_boundary(warm, warm_calls)
    assert warm.steps < cold.steps
    assert warm.value == pytest.approx(cold.value, abs=RESOLUTION)


@pytest.mark.parametrize("guess", [0.45, 0.30], ids=["pass_side_fails", "fail_side_passes"])
def test_warm_start_on_a_wrong_bracket_widens(guess):
    test, calls = counted(BOUNDARY)
    result = bisect(test, 0.0, 1.0, RESOLUTION, 40, guess=guess, width=0.01)
    assert_brackets_boundary(result, calls)

    # once a pass and a fail are known, every call halves a tested pair
    passed, failed = set(), set()
    for point, outcome in calls:
        if passed and failed:
            assert any(point == (good + bad) / 2 for good in passed for bad in failed), point
        (passed if outcome else failed).add(point)


def test_outcome_that_is_not_a_bool_fails():
    with pytest.raises(BisectError, match="not a pass or a fail"):
        bisect(lambda point: 1, 0.0, 1.0, RESOLUTION, 40)


# ---- corners and netlists --------------------------------------------------------------------------------------

@pytest.mark.parametrize("corner, name", [(Corner("tt", "tt", 3.3, 25), "tt_025C_3v30"),
                                          (Corner("ss", "ss", 3.0, 100), "ss_100C_3v00"),
                                          (Corner("cold", "ff", 3.6, -40), "ff_n40C_3v60")])
def test_liberty_name_of_a_corner(corner, name):
    assert corner.library == name


def test_ports_over_continuation_lines():
    assert jobs.ports(CASES / "continued.spice", "MAJ3_1") == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert jobs.ports(CASES / "continued.spice", "INV_1") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_ports_end_at_a_parameter_list():
    assert jobs.ports(CASES / "parameters.spice", "INV_1") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


@pytest.mark.parametrize("name, message", [("inv_1.spice", "no subcircuit NAND2_1"),
                                           ("missing.spice", "cannot read")])
def test_netlist_without_the_cell_fails(name, message):
    with pytest.raises(CharacterizeError, match=message):
        jobs.ports(CASES / name, "NAND2_1")


# ---- ngspice output --------------------------------------------------------------------------------------------

def test_finished_output_passes():
    text = (CASES / "ngspice_good.log").read_text()
    assert jobs.check_output(text, 3) == text


@pytest.mark.parametrize("name, message", [("ngspice_unfinished.log", "no CHAR_DONE"),
                                           ("ngspice_missing_point.log", r"points \[1\] did not finish"),
                                           ("ngspice_error.log", "Error: no such vector")])
def test_unfinished_output_fails(name, message):
    with pytest.raises(CharacterizeError, match=message):
        jobs.check_output((CASES / name).read_text(), 3)


# ---- timing decks ----------------------------------------------------------------------------------------------

POINT = Point(0.06 * NS, 0.004e-12, 2, 2)


def test_second_window_starts_where_the_first_ends():
    waveform, windows, end = jobs.edges(POINT, 1.0, VDD)
    times, levels = waveform[0::2], waveform[1::2]
    (first_start, first_stop), (second_start, second_stop) = windows

    assert first_stop == second_start
    assert first_start == jobs.START
    assert end == near(second_stop + jobs.TAIL)
    assert levels == [0.0, 0.0, VDD, VDD, 0.0, 0.0]
    assert times[1] == first_start and times[3] == second_start
    assert times[2] - times[1] == near(0.1 * NS)
    assert times[4] - times[3] == near(0.1 * NS)


def inverter_job(netlist="inv_1.spice", points=(POINT,)):
    [arc] = INV.arcs()
    return Timing(INV, arc, (), tuple(points), CASES / netlist)


def test_timing_deck_holds_one_transient_per_point():
    points = [Point(0.06 * NS, 0.004e-12, 2, 2), Point(0.2 * NS, 0.01e-12, 3, 3), Point(3 * NS, 0.15e-12, 6, 6)]
    lines = jobs.timing_deck(inverter_job(points=points), TT).splitlines()

    assert lines[0] == "* INV_1 A to Y at tt"
    assert "xdut a vgnd vnb vpb vpwr y INV_1" in lines
    assert len([line for line in lines if line.startswith("tran ")]) == 3
    assert [line for line in lines if line.startswith("echo ")] == [
        "echo POINT_DONE 0", "echo POINT_DONE 1", "echo POINT_DONE 2", "echo CHAR_DONE"]
    assert "alter cload_y = 1e-14" in lines

    waveform, _, _ = jobs.edges(points[1], 1.0, VDD)
    assert f"alter @vin_a[pwl] = [ {' '.join(f'{value:.12g}' for value in waveform)} ]" in lines
    assert lines[-4:] == ["echo CHAR_DONE", "quit", ".endc", ".end"]


def test_port_that_is_neither_supply_nor_pin_fails():
    with pytest.raises(CharacterizeError, match="port SUB is neither"):
        jobs.timing_deck(inverter_job("extra_port.spice"), TT)


# ---- measurement of one point ----------------------------------------------------------------------------------

# Inverter waveforms drawn by hand around the input edges of POINT (ramp 0.1 ns). The output falls 60 ps after the
# input rises with a 0.2 ns ramp, and rises 200 ps after it falls with a 0.3 ns ramp. Supply and input currents are
# triangles, so each charge is half the peak times the base.
FALL_DELAY, FALL_RAMP = 60e-12, 0.2 * NS
RISE_DELAY, RISE_RAMP = 200e-12, 0.3 * NS
SUPPLY_PEAK, LEAK     = 2e-3, 1e-6                # A, VPWR
WELL_LEAK             = 0.2e-6                    # A, VPB
INPUT_PEAK_RISE       = 0.4e-3
INPUT_PEAK_FALL       = 0.3e-3


def inverter_waveforms(inverting=True, starts_low=False):
    waveform, ((first, second), _), end = jobs.edges(POINT, 1.0, VDD)
    ramp = 0.1 * NS
    fall_middle = first + ramp / 2 + FALL_DELAY
    rise_middle = second + ramp / 2 + RISE_DELAY
    rise_start, rise_end = rise_middle - RISE_RAMP / 2, rise_middle + RISE_RAMP / 2
    output = [(0.0, VDD), (fall_middle - FALL_RAMP / 2, VDD), (fall_middle + FALL_RAMP / 2, 0.0),
              (rise_start, 0.0), (rise_end, VDD), (end, VDD)]
    if not inverting:
        output = [(point, VDD - level) for point, level in output]
    if starts_low:
        output = [(point, 0.0) for point, _ in output[:3]] + output[3:]
    supply = [(0.0, 0.0), (rise_start, 0.0), (rise_middle, -SUPPLY_PEAK), (rise_end, 0.0), (end, 0.0)]
    source = [(0.0, 0.0), (first, 0.0), (first + ramp / 2, -INPUT_PEAK_RISE), (first + ramp, 0.0),
              (second, 0.0), (second + ramp / 2, INPUT_PEAK_FALL), (second + ramp, 0.0), (end, 0.0)]

    # every corner of every shape is a sample, so interpolation between samples is exact
    breaks = [point for shape in (output, supply, source) for point, _ in shape] + waveform[0::2]
    time = numpy.unique(numpy.concatenate((numpy.linspace(0.0, end, 4001), breaks)))
    vectors = {"v(a)":     piecewise(time, list(zip(waveform[0::2], waveform[1::2]))),
               "v(y)":     piecewise(time, output),
               "i(vpwr)":  piecewise(time, supply) - LEAK,
               "i(vpb)":   numpy.full_like(time, -WELL_LEAK),
               "i(vin_a)": piecewise(time, source)}
    return Waveforms(time, vectors)


def test_inverter_point_gives_the_drawn_figures():
    _, ((first, second), (_, end)), _ = jobs.edges(POINT, 1.0, VDD)
    fall, rise = jobs.measure_point(inverter_waveforms(), inverter_job(), POINT, VDD)

    assert (fall.input_rising, fall.output_rising) == (True, False)
    assert fall.delay == near(FALL_DELAY)
    assert fall.slew == near(0.6 * FALL_RAMP)
    assert fall.energy == near(VDD * (LEAK + WELL_LEAK) * (second - first))
    assert fall.charge == near(INPUT_PEAK_RISE * 0.05 * NS)
    assert fall.length == near(second - first)

    assert (rise.input_rising, rise.output_rising) == (False, True)
    assert rise.delay == near(RISE_DELAY)
    assert rise.slew == near(0.6 * RISE_RAMP)
    assert rise.energy == near(VDD * (SUPPLY_PEAK * RISE_RAMP / 2 + (LEAK + WELL_LEAK) * (end - second)))
    assert rise.charge == near(-INPUT_PEAK_FALL * 0.05 * NS)


def test_non_inverting_output_on_an_inverting_arc_fails():
    with pytest.raises(MeasureError, match="not settled to 0 V"):
        jobs.measure_point(inverter_waveforms(inverting=False), inverter_job(), POINT, VDD)


def test_output_already_low_before_the_rising_input_fails():
    with pytest.raises(MeasureError, match="no falling crossing"):
        jobs.measure_point(inverter_waveforms(starts_low=True), inverter_job(), POINT, VDD)


# ---- cell views ------------------------------------------------------------------------------------------------

def slow_state_delay(arc, number, point, output_rising):
    """The first side state is slower at even entries, the second at odd ones."""
    base = (0.2 if output_rising else 0.3) + 0.01 * point.row + 0.001 * point.column
    extra = 0.1 if (point.row + point.column + number) % 2 == 0 else 0.0
    return (base + extra) * NS


MAJ3_LEAKAGE = {"MAJ3_1": [1e-9 * (number + 1) for number in range(8)]}


@pytest.mark.parametrize("reverse", [False, True], ids=["states_in_order", "states_reversed"])
def test_cell_view_takes_the_slower_state_entry_by_entry(reverse):
    timing = synthetic_timing(MAJ3, slow_state_delay)
    if reverse:
        timing.reverse()
    view = run.cell_view(MAJ3, timing, MAJ3_LEAKAGE, TT, 10.0)

    [output] = [pin for pin in view.pins if pin.direction == "output"]
    assert [(arc.related, arc.sense) for arc in output.arcs] == [("A", "positive_unate"), ("B", "positive_unate"),
                                                                 ("C", "positive_unate")]
    for arc in output.arcs:
        for row in range(7):
            for column in range(7):
                assert arc.cell_rise.values[row][column] == pytest.approx(0.3 + 0.01 * row + 0.001 * column)
                assert arc.cell_fall.values[row][column] == pytest.approx(0.4 + 0.01 * row + 0.001 * column)


@pytest.mark.parametrize("leave_out", [("B", 1), ("C", 0)], ids=["B_second_state", "C_first_state"])
def test_missing_side_state_fails(leave_out):
    timing = synthetic_timing(MAJ3, slow_state_delay, leave_out=[leave_out])
    with pytest.raises(CharacterizeError, match=f"{leave_out[0]} to X: side states"):
        run.cell_view(MAJ3, timing, MAJ3_LEAKAGE, TT, 10.0)


def test_missing_table_entry_fails():
    timing = synthetic_timing(MAJ3, slow_state_delay)
    job, results = timing[1]
    keep = [index for index, point in enumerate(job.points) if (point.row, point.column) != (2, 4)]
    job = Timing(job.cell, job.arc, job.state, tuple(job.points[index] for index in keep), job.netlist)
    timing[1] = (job, [results[index] for index in keep])
    with pytest.raises(CharacterizeError, match="entry 2,4 not measured"):
        run.cell_view(MAJ3, timing, MAJ3_LEAKAGE, TT, 10.0)


def capacitance_charge(number, input_rising, point):
    """At 0.2 ns and 0.01 pF, 6.6 fC rising and 3.3 fC falling in the first state, 4.95 fC each way in the second."""
    if (point.row, point.column) != (3, 3):
        return 1e-12 if input_rising else -1e-12
    rising, falling = ((6.6e-15, 3.3e-15), (4.95e-15, 4.95e-15))[number]
    return rising if input_rising else -falling


@pytest.mark.parametrize("reverse", [False, True], ids=["states_in_order", "states_reversed"])
def test_input_capacitance_is_charge_over_vdd(reverse):
    timing = synthetic_timing(MAJ3, slow_state_delay, charge=capacitance_charge)
    if reverse:
        timing.reverse()
    view = run.cell_view(MAJ3, timing, MAJ3_LEAKAGE, TT, 10.0)

    for pin in [pin for pin in view.pins if pin.direction == "input"]:
        assert pin.rise_capacitance == pytest.approx(0.002)
        assert pin.fall_capacitance == pytest.approx(0.0015)
        assert pin.capacitance == pytest.approx(0.00175)


def test_rise_energy_loses_the_load_charge_and_fall_energy_does_not():
    # at (3, 3) the load is 0.01 pF, so C * VDD^2 = 0.1089 pJ, and each window is 2 ns long
    # rise (input falls, A = 0 leaks 1 uW): 0.3 - 0.002 - 0.1089 = 0.1891 pJ
    # fall (input rises, A = 1 leaks 3 uW): 0.05 - 0.006 = 0.044 pJ
    timing = synthetic_timing(INV, slow_state_delay, energy=lambda rising: 0.3e-12 if rising else 0.05e-12)
    view = run.cell_view(INV, timing, {"INV_1": [1e-6, 3e-6]}, TT, 5.8608)

    [arc] = view.pins[1].arcs
    assert arc.rise_power.values[3][3] == pytest.approx(0.1891)
    assert arc.fall_power.values[3][3] == pytest.approx(0.044)
    assert arc.rise_power.values[3][6] == pytest.approx(0.3 - 0.002 - 0.15 * 3.3 ** 2)
    assert view.leakage == [("!A", pytest.approx(1000.0)), ("A", pytest.approx(3000.0))]


# ---- corners and areas -----------------------------------------------------------------------------------------

def test_corners_are_read():
    assert [corner.library for corner in run.corners(CASES / "limits_corners.toml")] == ["tt_025C_3v30",
                                                                                          "ff_n40C_3v60"]


@pytest.mark.parametrize("name, message", [("missing.toml", "No such file"),
                                           ("limits_no_corner.toml", "names no corner")])
def test_limits_without_corners_fail(name, message):
    with pytest.raises(CharacterizeError, match=message):
        run.corners(CASES / name)


def test_area_from_lef():
    assert run.area(CASES / "inv_1.lef") == pytest.approx(1.44 * 4.07)
    with pytest.raises(CharacterizeError, match="no SIZE line"):
        run.area(CASES / "no_size.lef")
    with pytest.raises(CharacterizeError, match="cannot read"):
        run.area(CASES / "missing.lef")


# ---- Liberty ---------------------------------------------------------------------------------------------------

def test_liberty_round_trip():
    view = inverter_view()
    library = liberty.read(liberty_text([view]))
    cell = library.one("cell", "INV_1")
    pin = cell.one("pin", "Y")
    timing = pin.one("timing")
    power = pin.one("internal_power")
    arc = view.pins[0].arcs[0]

    assert library.names == ["woks__tt_025C_3v30"]
    assert library.one("operating_conditions").names == ["tt_025C_3v30"]
    assert cell.value("area") == "5.8608"
    assert cell.value("cell_leakage_power") == "2"
    assert (pin.value("function"), timing.value("related_pin"), timing.value("timing_sense")) == (
        "(!A)", "A", "negative_unate")
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert timing.table(kind) == getattr(arc, kind)
    for kind in ("rise_power", "fall_power"):
        assert power.table(kind) == getattr(arc, kind)


def test_truncated_liberty_fails():
    text = liberty_text()
    for end in (len(text) // 4, len(text) // 2, len(text) - 3):
        with pytest.raises(LibertyError):
            liberty.read(text[:end])


def test_liberty_missing_a_semicolon_fails():
    text = liberty_text().replace('time_unit : "1ns";', 'time_unit : "1ns"', 1)
    with pytest.raises(LibertyError, match="expected ';'"):
        liberty.read(text)


def test_liberty_not_starting_with_library_fails():
    text = liberty_text().replace('library ("woks', 'cell ("woks', 1)
    with pytest.raises(LibertyError, match="does not start with a library"):
        liberty.read(text)


def test_liberty_table_with_a_non_number_fails():
    text = liberty_text().replace('values ("1, 1.01,', 'values ("1, 1.O1,', 1)
    timing = liberty.read(text).one("cell", "INV_1").one("pin", "Y").one("timing")
    with pytest.raises(LibertyError, match="table cell_rise"):
        timing.table("cell_rise")
