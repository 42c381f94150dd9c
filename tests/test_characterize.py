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
from woks.characterize.jobs import CharacterizeError, Corner, Edge, Leakage, Opening, Point, Timing
from woks.characterize.liberty import ArcView, CellView, LibertyError, PinView
from woks.characterize.measure import MeasureError, Waveforms

CASES = Path(__file__).parent / "cases" / "characterize"
VDD   = 3.3
NS    = 1e-9
TT    = Corner("tt", "tt", 3.3, 25)

INV  = logic.Cell("INV_1", inputs=("A",), outputs={"Y": "!A"})
MAJ3 = logic.Cell("MAJ3_1", inputs=("A", "B", "C"), outputs={"X": "A&B | A&C | B&C"})
DICE = logic.Cell("DLXDICE_1", inputs=("D", "GATE"), outputs={"Q": "IQ"}, latch=logic.Latch("GATE", "D", "IQ"))
DICE_DATA, DICE_ENABLE = DICE.arcs()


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


def test_stop_time_written_twice_with_the_same_voltages_is_read_once():
    # the last row repeats the stop time with v(y) 0.9 uV away, inside the 1 uV allowed
    waves = measure.read_wrdata(CASES / "wrdata_stop_twice.txt")
    assert list(waves.time) == [0.0, 1e-10, 2e-10]
    assert waves["v(y)"][-1] == pytest.approx(0.1)


@pytest.mark.parametrize("name, message", [("missing.txt", "cannot read"),
                                           ("wrdata_empty.txt", "empty"),
                                           ("wrdata_header.txt", "does not start with time"),
                                           ("wrdata_short_row.txt", "line 3: 2 fields for 3 vectors"),
                                           ("wrdata_not_a_number.txt", "line 3: not a number"),
                                           ("wrdata_time_stalls.txt", "time does not increase"),
                                           ("wrdata_time_repeats.txt", "time does not increase"),
                                           ("wrdata_stop_twice_moved.txt", "time does not increase"),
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


# ---- latch openings --------------------------------------------------------------------------------------------

def opening_job(netlist="dlxdice_1.spice", points=(POINT,)):
    return Opening(DICE, DICE_ENABLE, tuple(points), CASES / netlist)


def level_at(plan, pin, moment):
    values = plan.waveforms[pin]
    return numpy.interp(moment, values[0::2], values[1::2])


def test_openings_find_the_other_value_stored():
    plan = jobs.schedule(opening_job(), POINT, VDD)
    ramp = 0.1 * NS
    (first_state, first, first_stop), (second_state, second, second_stop) = plan.openings
    (close_1, hold_1), (close_2, hold_2) = plan.closings

    # the latch starts open with D = 1, so the opening with D = 0 finds 1 stored, and the next one 0
    assert (first_state, second_state) == ((("D", 0),), (("D", 1),))
    assert (level_at(plan, "GATE", 0.0), level_at(plan, "D", 0.0)) == (VDD, VDD)

    # close, hold, move the data sharply, wait SETUP, open with the table's ramp
    assert close_1 == jobs.START and close_2 == near(first_stop)
    for close, hold, opening, data in ((close_1, hold_1, first, 0.0), (close_2, hold_2, second, VDD)):
        assert hold - close == near(ramp + jobs.HOLD)
        assert level_at(plan, "GATE", close + ramp) == 0.0
        assert level_at(plan, "D", hold) != data
        assert level_at(plan, "D", hold + measure.ramp_time(jobs.SHARP) * 1.001) == pytest.approx(data, abs=1e-9)
        assert opening - hold == near(jobs.SETUP)
        assert level_at(plan, "GATE", opening) == 0.0
        assert level_at(plan, "GATE", opening + ramp) == VDD
    assert first_stop - first == near(jobs.window(POINT, 1.0))
    assert second_stop - second == near(jobs.window(POINT, 1.0))
    assert plan.end == near(second_stop + jobs.TAIL)


def test_openings_that_do_not_chain_fail():
    arc = logic.Arc("GATE", "Q", "negative_unate", ((("D", 0),), (("D", 0),)), ("negative_unate",) * 2, "rising_edge")
    job = Opening(DICE, arc, (POINT,), CASES / "dlxdice_1.spice")
    with pytest.raises(CharacterizeError, match="does not find the other value stored"):
        jobs.schedule(job, POINT, VDD)


def test_opening_deck_sets_both_inputs_for_every_point():
    points = [POINT, Point(3 * NS, 0.15e-12, 6, 6)]
    lines = jobs.opening_deck(opening_job(points=points), TT).splitlines()

    assert "xdut d gate vgnd vnb vpb vpwr q DLXDICE_1" in lines
    assert len([line for line in lines if line.startswith("alter @vin_gate[pwl]")]) == 2
    assert len([line for line in lines if line.startswith("alter @vin_d[pwl]")]) == 2
    assert len([line for line in lines if line.startswith("tran ")]) == 2
    assert "wrdata point001.txt v(d) v(gate) v(q) i(vpwr) i(vpb) i(vin_gate)" in lines
    assert lines[-4:] == ["echo CHAR_DONE", "quit", ".endc", ".end"]


@pytest.mark.parametrize("make, job", [
    (jobs.opening_deck, opening_job("inv_1.spice")),
    (jobs.timing_deck, Timing(DICE, DICE_DATA, DICE_DATA.states[0], (POINT,), CASES / "inv_1.spice")),
    (jobs.leakage_deck, Leakage((DICE,), {"DLXDICE_1": CASES / "inv_1.spice"}))], ids=["opening", "data", "leakage"])
def test_netlist_without_the_latch_fails(make, job):
    with pytest.raises(CharacterizeError, match="no subcircuit DLXDICE_1"):
        make(job, TT)


# Latch waveforms drawn around the openings of POINT (ramp 0.1 ns). Q falls 300 ps after the first opening's 50 %
# point with a 0.2 ns ramp and rises 250 ps after the second's with a 0.3 ns ramp. The supply draws a triangle on
# the rise, and the enable's source a triangle on each of its edges.
OPEN_FALL, OPEN_RISE = 300e-12, 250e-12


def latch_waveforms(final_share=0.0, early=False):
    plan = jobs.schedule(opening_job(), POINT, VDD)
    ramp, end = 0.1 * NS, plan.end
    (_, first, _), (_, second, second_stop) = plan.openings
    fall_middle = first + ramp / 2 + OPEN_FALL
    if early:
        fall_middle = plan.closings[0][1] + 0.5 * NS
    rise_middle = second + ramp / 2 + OPEN_RISE
    rise_start, rise_end = rise_middle - RISE_RAMP / 2, rise_middle + RISE_RAMP / 2
    top = VDD * (1 - final_share)
    output = [(0.0, VDD), (fall_middle - FALL_RAMP / 2, VDD), (fall_middle + FALL_RAMP / 2, 0.0),
              (rise_start, 0.0), (rise_end, top), (end, top)]
    supply = [(0.0, 0.0), (rise_start, 0.0), (rise_middle, -SUPPLY_PEAK), (rise_end, 0.0), (end, 0.0)]
    source = [(0.0, 0.0)]
    for close, _ in plan.closings:
        source += [(close, 0.0), (close + ramp / 2, INPUT_PEAK_FALL), (close + ramp, 0.0)]
    for _, opening, _ in plan.openings:
        source += [(opening, 0.0), (opening + ramp / 2, -INPUT_PEAK_RISE), (opening + ramp, 0.0)]
    source = sorted(source) + [(end, 0.0)]

    breaks = [point for shape in (output, supply, source) for point, _ in shape]
    breaks += plan.waveforms["D"][0::2] + plan.waveforms["GATE"][0::2]
    time = numpy.unique(numpy.concatenate((numpy.linspace(0.0, end, 8001), breaks)))
    vectors = {"v(d)":        piecewise(time, list(zip(plan.waveforms["D"][0::2], plan.waveforms["D"][1::2]))),
               "v(gate)":     piecewise(time, list(zip(plan.waveforms["GATE"][0::2], plan.waveforms["GATE"][1::2]))),
               "v(q)":        piecewise(time, output),
               "i(vpwr)":     piecewise(time, supply) - LEAK,
               "i(vpb)":      numpy.full_like(time, -WELL_LEAK),
               "i(vin_gate)": piecewise(time, source)}
    return Waveforms(time, vectors)


def test_openings_give_the_drawn_figures():
    plan = jobs.schedule(opening_job(), POINT, VDD)
    (_, first, first_stop), (_, second, second_stop) = plan.openings
    (fall, rise), charges = jobs.measure_opening(latch_waveforms(), opening_job(), POINT, VDD)

    assert (fall.input_rising, fall.output_rising, fall.state) == (True, False, (("D", 0),))
    assert fall.delay == near(OPEN_FALL)
    assert fall.slew == near(0.6 * FALL_RAMP)
    assert fall.energy == near(VDD * (LEAK + WELL_LEAK) * (first_stop - first))
    assert fall.charge == near(INPUT_PEAK_RISE * 0.05 * NS)
    assert fall.length == near(first_stop - first)

    assert (rise.input_rising, rise.output_rising, rise.state) == (True, True, (("D", 1),))
    assert rise.delay == near(OPEN_RISE)
    assert rise.slew == near(0.6 * RISE_RAMP)
    assert rise.energy == near(VDD * (SUPPLY_PEAK * RISE_RAMP / 2 + (LEAK + WELL_LEAK) * (second_stop - second)))
    assert charges == [("GATE", False, near(-INPUT_PEAK_FALL * 0.05 * NS))] * 2


def test_opening_within_the_settled_share_passes():
    [_, rise], _ = jobs.measure_opening(latch_waveforms(final_share=0.019), opening_job(), POINT, VDD)
    assert rise.delay > 0


def test_opening_just_past_the_settled_share_fails():
    with pytest.raises(MeasureError, match="not settled to 3.3 V"):
        jobs.measure_opening(latch_waveforms(final_share=0.021), opening_job(), POINT, VDD)


def test_output_that_moves_with_the_data_rather_than_the_enable_fails():
    with pytest.raises(MeasureError, match="before the opening with .*D.*0"):
        jobs.measure_opening(latch_waveforms(early=True), opening_job(), POINT, VDD)


# ---- latch views -----------------------------------------------------------------------------------------------

DICE_LEAKAGE = {"DLXDICE_1": [1e-9 * (number + 1) for number in range(6)]}


def latch_timing(leave_out=None):
    """A data job with GATE at 1, made up as in slow_state_delay, and an opening job whose Q rises 0.1 ns sooner
    than it falls."""
    points = grid_points()
    timing = synthetic_timing(logic.Cell("DLXDICE_1", inputs=("D", "GATE"), outputs={"Q": "D & GATE"}),
                              slow_state_delay)
    [(job, results)] = [(job, results) for job, results in timing if job.arc.input == "D"]
    timing = [(Timing(DICE, DICE_DATA, DICE_DATA.states[0], job.points, job.netlist), results)]

    opening = Opening(DICE, DICE_ENABLE, points, CASES / "dlxdice_1.spice")
    results = []
    for point in points:
        edges = []
        for state, rising in zip(DICE_ENABLE.states, (False, True)):
            if state == leave_out:
                continue
            charge = (6.6e-15 if rising else 4.95e-15) if (point.row, point.column) == (3, 3) else 1e-15
            delay = ((0.25 if rising else 0.35) + 0.01 * point.row + 0.001 * point.column) * NS
            edges.append(Edge(True, rising, delay, 50e-12, 0.3e-12 if rising else 0.05e-12, charge, 2 * NS, state))
        closings = [-3.3e-15, -1.65e-15] if (point.row, point.column) == (3, 3) else [-1e-15, -1e-15]
        results.append((edges, [("GATE", False, charge) for charge in closings]))
    return timing + [(opening, results)]


@pytest.mark.parametrize("reverse", [False, True], ids=["data_first", "opening_first"])
def test_latch_view_takes_each_opening_edge_from_its_state(reverse):
    timing = latch_timing()
    if reverse:
        timing.reverse()
    view = run.cell_view(DICE, timing, DICE_LEAKAGE, TT, 46.8864)

    assert view.latch == ("IQ", "IQ_N", "D", "GATE")
    assert [(pin.name, pin.direction, pin.clock) for pin in view.pins] == [
        ("D", "input", "false"), ("GATE", "input", "true"), ("Q", "output", "")]
    output = view.pins[2]
    assert output.function == "IQ"
    assert [(arc.related, arc.sense, arc.kind) for arc in output.arcs] == [
        ("D", "positive_unate", "combinational"), ("GATE", "non_unate", "rising_edge")]
    data, opening = output.arcs
    for row in range(7):
        for column in range(7):
            assert opening.cell_rise.values[row][column] == pytest.approx(0.25 + 0.01 * row + 0.001 * column)
            assert opening.cell_fall.values[row][column] == pytest.approx(0.35 + 0.01 * row + 0.001 * column)
    assert data.cell_rise.values[2][5] == pytest.approx(0.2 + 0.02 + 0.005)
    assert [when for when, _ in view.leakage] == ["!D&!GATE&!Q", "!D&!GATE&Q", "!D&GATE&!Q", "D&!GATE&!Q",
                                                  "D&!GATE&Q", "D&GATE&Q"]


def test_latch_enable_capacitance_from_openings_and_closings():
    view = run.cell_view(DICE, latch_timing(), DICE_LEAKAGE, TT, 46.8864)
    gate = view.pins[1]
    # the larger opening charge, 6.6 fC, and the larger closing charge, 3.3 fC, over 3.3 V
    assert (gate.rise_capacitance, gate.fall_capacitance) == (pytest.approx(0.002), pytest.approx(0.001))


def test_latch_opening_energy_loses_the_leakage_of_its_own_state():
    # at (3, 3): rise with D = 1 (D&GATE&Q leaks 6 nW), fall with D = 0 (!D&GATE&!Q leaks 3 nW), 2 ns windows
    view = run.cell_view(DICE, latch_timing(), DICE_LEAKAGE, TT, 46.8864)
    opening = view.pins[2].arcs[1]
    assert opening.rise_power.values[3][3] == pytest.approx(0.3 - 0.012e-3 - 0.01 * 3.3 ** 2)
    assert opening.fall_power.values[3][3] == pytest.approx(0.05 - 0.006e-3)


@pytest.mark.parametrize("leave_out", [(("D", 0),), (("D", 1),)], ids=["D0", "D1"])
def test_latch_missing_an_opening_state_fails(leave_out):
    with pytest.raises(CharacterizeError, match="GATE to Q: side states"):
        run.cell_view(DICE, latch_timing(leave_out), DICE_LEAKAGE, TT, 46.8864)


def test_cell_without_liberty_is_not_characterised(tmp_path):
    cells = {"LATCH_REF": logic.Cell("LATCH_REF", inputs=("D", "GATE"), outputs={"Q": "IQ"},
                                     latch=logic.Latch("GATE", "D", "IQ"), liberty=False)}
    with pytest.raises(CharacterizeError, match="no Liberty view"):
        run.characterize(["LATCH_REF"], [TT], tmp_path, tmp_path, tmp_path, tmp_path, 1, cells)


def test_latch_jobs_and_leakage_of_their_own():
    netlists = {cell.name: CASES / "inv_1.spice" for cell in (INV, DICE)}
    work = run.plan([INV, DICE], netlists, TT)
    leakage = [job for job in work if isinstance(job, Leakage)]
    assert [[cell.name for cell in job.cells] for job in leakage] == [["INV_1"], ["DLXDICE_1"]]
    assert [run.folder_name(job) for job in leakage] == ["leakage", "leakage-DLXDICE_1"]
    assert [type(job).__name__ for job in work if getattr(job, "cell", None) is DICE] == ["Job", "Job", "Job",
                                                                                         "Timing", "Opening"]
    assert run.folder_name([job for job in work if isinstance(job, Opening)][0]) == "DLXDICE_1-GATE-Q-D0D1-00"
    searches = work[:3]
    assert [job.kind for job in searches] == ["setup", "hold", "width_high"]
    assert run.folder_name(searches[0]) == "constraints-DLXDICE_1-setup"


# ---- latch leakage ---------------------------------------------------------------------------------------------

def replay(plan, vdd, cell):
    """Inputs and stored value at each read time, from the PWL values taken step by step."""
    waveforms, reads = plan
    times = sorted({moment for values in waveforms.values() for moment in values[0::2]} | set(reads))
    stored, found = None, []
    for moment in times:
        levels = {pin: int(numpy.interp(moment, values[0::2], values[1::2]) > vdd / 2)
                  for pin, values in waveforms.items()}
        if levels[cell.latch.enable]:
            stored = levels[cell.latch.data_in]
        if moment in reads:
            found.append({**levels, cell.latch.state: stored})
    return found


def test_latch_leakage_plan_reads_every_state_settled():
    plan = jobs.latch_leakage_plan(DICE, VDD)
    assert replay(plan, VDD, DICE) == list(DICE.states())

    waveforms, reads = plan
    edges = [moment for values in waveforms.values() for moment in values[0::2][1:-1]]
    for moment in reads:
        assert moment - max(edge for edge in edges if edge < moment) >= jobs.LEAK_HOLD


def test_leakage_deck_keeps_latches_out_of_the_operating_points():
    job = Leakage((INV, DICE), {"INV_1": CASES / "inv_1.spice", "DLXDICE_1": CASES / "dlxdice_1.spice"})
    lines = jobs.leakage_deck(job, TT).splitlines()
    _, reads = jobs.latch_leakage_plan(DICE, VDD)

    assert [line for line in lines if line.startswith("vdlxdice_1_d ")][0].startswith("vdlxdice_1_d dlxdice_1_d 0 pwl(")
    assert lines.index("option method=gear") > max(index for index, line in enumerate(lines) if line == "op")
    assert not any("alter vdlxdice_1" in line for line in lines)
    for number, moment in enumerate(reads):
        assert f"meas tran leak_dlxdice_1_{number} find power_dlxdice_1 at={moment:.12g}" in lines
        assert f"echo LEAKAGE DLXDICE_1 {number} $&leak_dlxdice_1_{number}" in lines


def test_latch_leakage_log_is_read():
    job = Leakage((DICE,), {"DLXDICE_1": CASES / "dlxdice_1.spice"})
    text = jobs.check_output((CASES / "leakage_latch_good.log").read_text(), 0)
    assert jobs.read_leakage(text, job, "test") == {"DLXDICE_1": [4.76299e-11, 1.18525e-10, 4.76305e-11,
                                                                  9.49382e-11, 7.12224e-11, 7.12224e-11]}


@pytest.mark.parametrize("name, message", [("leakage_latch_missing.log", "no leakage for DLXDICE_1 state 4"),
                                           ("leakage_latch_not_finite.log", "no finite number"),
                                           ("leakage_latch_garbled.log", "holds no number"),
                                           ("leakage_latch_unfinished.log", "no CHAR_DONE")])
def test_incomplete_latch_leakage_log_fails(name, message):
    job = Leakage((DICE,), {"DLXDICE_1": CASES / "dlxdice_1.spice"})
    with pytest.raises(CharacterizeError, match=message):
        jobs.read_leakage(jobs.check_output((CASES / name).read_text(), 0), job, "test")


# ---- latch in ngspice ------------------------------------------------------------------------------------------

def test_latch_opens_in_ngspice_with_the_output_at_the_other_rail_first(tmp_path, quick_models):
    points = (Point(0.2 * NS, 0.01e-12, 3, 3), Point(3 * NS, 0.0005e-12, 6, 0))
    [(fall, rise), _], [(slow_fall, slow_rise), _] = jobs.run_opening(opening_job(points=points), TT, tmp_path)

    assert (fall.output_rising, rise.output_rising) == (False, True)
    for edge in (fall, rise):
        assert 0.2 * NS < edge.delay < 0.5 * NS
    # a 3 ns ramp reaches the opening threshold later than a 0.2 ns one, beyond its own 50 % point
    assert slow_fall.delay > fall.delay and slow_rise.delay > rise.delay


def test_latch_leakage_agrees_with_an_operating_point_while_open(tmp_path, quick_models):
    latched = jobs.run_leakage(Leakage((DICE,), {"DLXDICE_1": CASES / "dlxdice_1.spice"}), TT, tmp_path / "latch")
    plain = logic.Cell("DLXDICE_1", inputs=("D", "GATE"), outputs={"Q": "D"})
    operating = jobs.run_leakage(Leakage((plain,), {"DLXDICE_1": CASES / "dlxdice_1.spice"}), TT, tmp_path / "op")

    states = list(DICE.states())
    for inputs, value in zip(plain.states(), operating["DLXDICE_1"]):
        if inputs["GATE"]:
            number = states.index(DICE.settled(inputs))
            assert latched["DLXDICE_1"][number] == pytest.approx(value, rel=1e-3)
    # with the latch closed, the stored value changes the leakage
    values = dict(zip(map(DICE.when, states), latched["DLXDICE_1"]))
    assert values["D&!GATE&!Q"] != pytest.approx(values["D&!GATE&Q"], rel=0.05)


def test_latch_liberty_round_trip():
    view = run.cell_view(DICE, latch_timing(), DICE_LEAKAGE, TT, 46.8864)
    cell = liberty.read(liberty_text([inverter_view(), view])).one("cell", "DLXDICE_1")
    latch = cell.one("latch")
    pin = cell.one("pin", "Q")

    assert latch.names == ["IQ", "IQ_N"]
    assert (latch.value("data_in"), latch.value("enable")) == ("D", "GATE")
    assert (cell.one("pin", "D").value("clock"), cell.one("pin", "GATE").value("clock")) == ("false", "true")
    assert pin.value("function") == "IQ"
    assert [(timing.value("related_pin"), timing.value("timing_sense"), timing.value("timing_type"))
            for timing in pin.find("timing")] == [("D", "positive_unate", "combinational"),
                                                  ("GATE", "non_unate", "rising_edge")]
    assert [group.value("related_pin") for group in pin.find("internal_power")] == ["D", "GATE"]
    assert [group.value("when") for group in cell.find("leakage_power")] == [when for when, _ in view.leakage]
    read = pin.find("timing")[1].table("cell_fall").values
    assert numpy.allclose(read, view.pins[2].arcs[1].cell_fall.values, rtol=1e-6, atol=0)


def test_combinational_cell_text_has_no_latch_or_clock():
    text = liberty_text([inverter_view()])
    assert "clock" not in text and "latch" not in text
    assert text.count('timing_type : "combinational";') == 1


# ---- flip-flop clock edges -------------------------------------------------------------------------------------

FLOP = logic.Cell("DFFDICE_1", inputs=("CLK", "D"), outputs={"Q": "IQ"}, flop=logic.Flop("CLK", "D", "IQ"))
[FLOP_CLOCK] = FLOP.arcs()
SCHEMATIC = Path(__file__).parent.parent / "cdl" / "DFFDICE_1.cdl"


def flop_job(netlist=SCHEMATIC, points=(POINT,)):
    return Opening(FLOP, FLOP_CLOCK, tuple(points), netlist)


def test_flop_edges_find_the_other_value_stored():
    plan = jobs.schedule(flop_job(), POINT, VDD)
    ramp, length = 0.1 * NS, jobs.window(POINT, 1.0)
    (first_state, first, first_stop), (second_state, second, second_stop) = plan.openings

    # the clock starts low with D = 1 and stores it at START, so the edge with D = 0 finds 1 stored, and the next 0
    assert (first_state, second_state) == ((("D", 0),), (("D", 1),))
    assert (level_at(plan, "CLK", 0.0), level_at(plan, "D", 0.0)) == (0.0, VDD)
    assert level_at(plan, "CLK", jobs.START + ramp) == VDD

    # D moves at the table's slew once Q has settled, the clock falls HOLD later and rises SETUP after its fall
    assert plan.moves == [("D", False, near(jobs.START + length), near(jobs.START + length + ramp + jobs.HOLD)),
                          ("D", True, near(first_stop), near(first_stop + ramp + jobs.HOLD))]
    for (_, _, move, moved), (fall, fall_end), opening in zip(plan.moves, plan.closings, (first, second)):
        assert fall == near(moved)
        assert fall_end - fall == near(ramp + jobs.SETUP)
        assert level_at(plan, "CLK", fall) == VDD and level_at(plan, "CLK", fall + ramp) == 0.0
        assert opening == near(fall_end)
        assert level_at(plan, "CLK", opening) == 0.0 and level_at(plan, "CLK", opening + ramp) == VDD
        assert opening - (move + ramp) >= 4 * NS
    assert (level_at(plan, "D", first), level_at(plan, "D", second)) == (0.0, VDD)
    assert first_stop - first == near(length)
    assert second_stop - second == near(length)
    assert plan.end == near(second_stop + jobs.TAIL)


def test_flop_edges_that_do_not_chain_fail():
    arc = logic.Arc("CLK", "Q", "negative_unate", ((("D", 0),), (("D", 0),)), ("negative_unate",) * 2, "rising_edge")
    with pytest.raises(CharacterizeError, match="does not find the other value stored"):
        jobs.schedule(Opening(FLOP, arc, (POINT,), SCHEMATIC), POINT, VDD)


def test_flop_deck_sets_both_inputs_and_writes_both_currents():
    points = [POINT, Point(3 * NS, 0.15e-12, 6, 6)]
    lines = jobs.opening_deck(flop_job(points=points), TT).splitlines()

    assert lines[0] == "* DFFDICE_1 CLK to Q opening at tt"
    assert "xdut clk d vgnd vnb vpb vpwr q DFFDICE_1" in lines
    assert len([line for line in lines if line.startswith("alter @vin_clk[pwl]")]) == 2
    assert len([line for line in lines if line.startswith("alter @vin_d[pwl]")]) == 2
    assert "wrdata point001.txt v(clk) v(d) v(q) i(vpwr) i(vpb) i(vin_clk) i(vin_d)" in lines
    assert lines[-4:] == ["echo CHAR_DONE", "quit", ".endc", ".end"]


def test_netlist_without_the_flop_fails():
    with pytest.raises(CharacterizeError, match="no subcircuit DFFDICE_1"):
        jobs.opening_deck(flop_job(CASES / "dlxdice_1.spice"), TT)


# Flip-flop waveforms drawn around the clock edges of POINT, with the latch's delays and ramps: Q falls OPEN_FALL
# after the first measured edge's 50 % point and rises OPEN_RISE after the second's. The clock's source draws a
# triangle on each of its edges and D's source one on each of its moves.
DATA_PEAK_RISE, DATA_PEAK_FALL = 0.2e-3, 0.25e-3


def flop_waveforms(final_share=0.0, early=False):
    plan = jobs.schedule(flop_job(), POINT, VDD)
    ramp, end = 0.1 * NS, plan.end
    (_, first, _), (_, second, _) = plan.openings
    fall_middle = first + ramp / 2 + OPEN_FALL
    if early:
        fall_middle = plan.moves[0][2] + 0.5 * NS
    rise_middle = second + ramp / 2 + OPEN_RISE
    rise_start, rise_end = rise_middle - RISE_RAMP / 2, rise_middle + RISE_RAMP / 2
    top = VDD * (1 - final_share)
    output = [(0.0, VDD), (fall_middle - FALL_RAMP / 2, VDD), (fall_middle + FALL_RAMP / 2, 0.0),
              (rise_start, 0.0), (rise_end, top), (end, top)]
    supply = [(0.0, 0.0), (rise_start, 0.0), (rise_middle, -SUPPLY_PEAK), (rise_end, 0.0), (end, 0.0)]

    def triangles(edges):
        shape = [(0.0, 0.0)]
        for start, peak in edges:
            shape += [(start, 0.0), (start + ramp / 2, peak), (start + ramp, 0.0)]
        return sorted(shape) + [(end, 0.0)]

    clock = triangles([(jobs.START, -INPUT_PEAK_RISE)] + [(fall, INPUT_PEAK_FALL) for fall, _ in plan.closings]
                      + [(opening, -INPUT_PEAK_RISE) for _, opening, _ in plan.openings])
    data = triangles([(start, -DATA_PEAK_RISE if rising else DATA_PEAK_FALL) for _, rising, start, _ in plan.moves])

    breaks = [point for shape in (output, supply, clock, data) for point, _ in shape]
    breaks += plan.waveforms["D"][0::2] + plan.waveforms["CLK"][0::2]
    time = numpy.unique(numpy.concatenate((numpy.linspace(0.0, end, 8001), breaks)))
    vectors = {"v(clk)":     piecewise(time, list(zip(plan.waveforms["CLK"][0::2], plan.waveforms["CLK"][1::2]))),
               "v(d)":       piecewise(time, list(zip(plan.waveforms["D"][0::2], plan.waveforms["D"][1::2]))),
               "v(q)":       piecewise(time, output),
               "i(vpwr)":    piecewise(time, supply) - LEAK,
               "i(vpb)":     numpy.full_like(time, -WELL_LEAK),
               "i(vin_clk)": piecewise(time, clock),
               "i(vin_d)":   piecewise(time, data)}
    return Waveforms(time, vectors)


def test_flop_edges_give_the_drawn_figures():
    plan = jobs.schedule(flop_job(), POINT, VDD)
    (_, first, first_stop), (_, second, second_stop) = plan.openings
    (fall, rise), charges = jobs.measure_opening(flop_waveforms(), flop_job(), POINT, VDD)

    assert (fall.input_rising, fall.output_rising, fall.state) == (True, False, (("D", 0),))
    assert fall.delay == near(OPEN_FALL)
    assert fall.slew == near(0.6 * FALL_RAMP)
    assert fall.energy == near(VDD * (LEAK + WELL_LEAK) * (first_stop - first))
    assert fall.charge == near(INPUT_PEAK_RISE * 0.05 * NS)

    assert (rise.input_rising, rise.output_rising, rise.state) == (True, True, (("D", 1),))
    assert rise.delay == near(OPEN_RISE)
    assert rise.slew == near(0.6 * RISE_RAMP)
    assert rise.energy == near(VDD * (SUPPLY_PEAK * RISE_RAMP / 2 + (LEAK + WELL_LEAK) * (second_stop - second)))

    # the clock's two falls, then D falling and rising; the edge that stores the first value counts for nothing
    assert charges == [("CLK", False, near(-INPUT_PEAK_FALL * 0.05 * NS))] * 2 + [
        ("D", False, near(-DATA_PEAK_FALL * 0.05 * NS)), ("D", True, near(DATA_PEAK_RISE * 0.05 * NS))]


def test_flop_edge_within_the_settled_share_passes():
    [_, rise], _ = jobs.measure_opening(flop_waveforms(final_share=0.019), flop_job(), POINT, VDD)
    assert rise.delay > 0


def test_flop_edge_just_past_the_settled_share_fails():
    with pytest.raises(MeasureError, match="not settled to 3.3 V"):
        jobs.measure_opening(flop_waveforms(final_share=0.021), flop_job(), POINT, VDD)


def test_flop_output_that_follows_the_data_rather_than_the_clock_fails():
    with pytest.raises(MeasureError, match="before the opening with .*D.*0"):
        jobs.measure_opening(flop_waveforms(early=True), flop_job(), POINT, VDD)


def test_flop_waveforms_without_the_data_current_fail():
    waves = flop_waveforms()
    del waves.vectors["i(vin_d)"]
    with pytest.raises(MeasureError, match=r"no vector i\(vin_d\)"):
        jobs.measure_opening(waves, flop_job(), POINT, VDD)


# ---- flip-flop views -------------------------------------------------------------------------------------------

FLOP_LEAKAGE = {"DFFDICE_1": [1e-9 * (number + 1) for number in range(8)]}


def flop_timing(leave_out=None, reverse=False, data=True):
    """One clock job whose Q rises 0.1 ns sooner than it falls. At (3, 3) the clock's source gives 6.6 fC on the
    edge that raises Q and 4.95 fC on the other, 3.3 fC and 1.65 fC on its two falls, and D's source 4.95 fC on its
    fall and 3.3 fC on its rise. `reverse` turns the order of the edges and the falls round."""
    points = grid_points()
    results = []
    for point in points:
        at = (point.row, point.column) == (3, 3)
        edges = []
        for state, rising in zip(FLOP_CLOCK.states, (False, True)):
            if state == leave_out:
                continue
            charge = (6.6e-15 if rising else 4.95e-15) if at else 1e-15
            delay = ((0.25 if rising else 0.35) + 0.01 * point.row + 0.001 * point.column) * NS
            edges.append(Edge(True, rising, delay, 50e-12, 0.3e-12 if rising else 0.05e-12, charge, 2 * NS, state))
        falls = [-3.3e-15, -1.65e-15] if at else [-1e-15, -1e-15]
        moves = [("CLK", False, charge) for charge in falls]
        if data:
            moves += [("D", False, -4.95e-15 if at else -1e-15), ("D", True, 3.3e-15 if at else 1e-15)]
        if reverse:
            edges.reverse()
            moves.reverse()
        results.append((edges, moves))
    return [(Opening(FLOP, FLOP_CLOCK, points, SCHEMATIC), results)]


@pytest.mark.parametrize("reverse", [False, True], ids=["fall_first", "rise_first"])
def test_flop_view_takes_each_clock_edge_from_its_state(reverse):
    view = run.cell_view(FLOP, flop_timing(reverse=reverse), FLOP_LEAKAGE, TT, 93.7728)

    assert (view.flop, view.latch) == (("IQ", "IQ_N", "D", "CLK"), ())
    assert [(pin.name, pin.direction, pin.clock) for pin in view.pins] == [
        ("CLK", "input", "true"), ("D", "input", "false"), ("Q", "output", "")]
    output = view.pins[2]
    assert output.function == "IQ"
    [arc] = output.arcs
    assert (arc.related, arc.sense, arc.kind) == ("CLK", "non_unate", "rising_edge")
    for row in range(7):
        for column in range(7):
            assert arc.cell_rise.values[row][column] == pytest.approx(0.25 + 0.01 * row + 0.001 * column)
            assert arc.cell_fall.values[row][column] == pytest.approx(0.35 + 0.01 * row + 0.001 * column)
    assert [when for when, _ in view.leakage] == ["!CLK&!D&!Q", "!CLK&!D&Q", "!CLK&D&!Q", "!CLK&D&Q",
                                                  "CLK&!D&!Q", "CLK&!D&Q", "CLK&D&!Q", "CLK&D&Q"]


@pytest.mark.parametrize("reverse", [False, True], ids=["fall_first", "rise_first"])
def test_flop_capacitance_takes_the_largest_charge_of_each_pin_and_edge(reverse):
    view = run.cell_view(FLOP, flop_timing(reverse=reverse), FLOP_LEAKAGE, TT, 93.7728)
    clock, data = view.pins[0], view.pins[1]
    # the larger edge charge, 6.6 fC, and the larger fall charge, 3.3 fC, over 3.3 V
    assert (clock.rise_capacitance, clock.fall_capacitance) == (pytest.approx(0.002), pytest.approx(0.001))
    assert (data.rise_capacitance, data.fall_capacitance) == (pytest.approx(0.001), pytest.approx(0.0015))
    assert data.capacitance == pytest.approx(0.00125)


def test_flop_without_data_moves_has_no_data_capacitance():
    with pytest.raises(CharacterizeError, match="DFFDICE_1 D: no capacitance point measured"):
        run.cell_view(FLOP, flop_timing(data=False), FLOP_LEAKAGE, TT, 93.7728)


def test_flop_edge_energy_loses_the_leakage_of_the_value_just_stored():
    # at (3, 3): rise with D = 1 (CLK&D&Q leaks 8 nW), fall with D = 0 (CLK&!D&!Q leaks 5 nW), 2 ns windows
    view = run.cell_view(FLOP, flop_timing(), FLOP_LEAKAGE, TT, 93.7728)
    [arc] = view.pins[2].arcs
    assert arc.rise_power.values[3][3] == pytest.approx(0.3 - 0.016e-3 - 0.01 * 3.3 ** 2)
    assert arc.fall_power.values[3][3] == pytest.approx(0.05 - 0.010e-3)


@pytest.mark.parametrize("leave_out", [(("D", 0),), (("D", 1),)], ids=["D0", "D1"])
def test_flop_missing_a_clock_edge_state_fails(leave_out):
    with pytest.raises(CharacterizeError, match="CLK to Q: side states"):
        run.cell_view(FLOP, flop_timing(leave_out), FLOP_LEAKAGE, TT, 93.7728)


def test_each_sequential_cell_has_a_leakage_job_of_its_own():
    netlists = {cell.name: CASES / "inv_1.spice" for cell in (INV, DICE, FLOP)}
    work = run.plan([INV, DICE, FLOP], netlists, TT)
    leakage = [job for job in work if isinstance(job, Leakage)]
    assert [[cell.name for cell in job.cells] for job in leakage] == [["INV_1"], ["DLXDICE_1"], ["DFFDICE_1"]]
    assert [run.folder_name(job) for job in leakage] == ["leakage", "leakage-DLXDICE_1", "leakage-DFFDICE_1"]
    *searches, clock = [job for job in work if getattr(job, "cell", None) is FLOP]
    assert (type(clock).__name__, run.folder_name(clock)) == ("Opening", "DFFDICE_1-CLK-Q-D0D1-00")
    assert [job.kind for job in searches] == ["setup", "hold", "width_high", "width_low"]


def test_flop_liberty_round_trip():
    view = run.cell_view(FLOP, flop_timing(), FLOP_LEAKAGE, TT, 93.7728)
    cell = liberty.read(liberty_text([inverter_view(), view])).one("cell", "DFFDICE_1")
    flop = cell.one("ff")
    pin = cell.one("pin", "Q")
    timing = pin.one("timing")

    assert flop.names == ["IQ", "IQ_N"]
    assert (flop.value("next_state"), flop.value("clocked_on")) == ("D", "CLK")
    assert cell.find("latch") == []
    assert (cell.one("pin", "CLK").value("clock"), cell.one("pin", "D").value("clock")) == ("true", "false")
    assert pin.value("function") == "IQ"
    assert (timing.value("related_pin"), timing.value("timing_sense"), timing.value("timing_type")) == (
        "CLK", "non_unate", "rising_edge")
    assert pin.one("internal_power").value("related_pin") == "CLK"
    assert [group.value("when") for group in cell.find("leakage_power")] == [when for when, _ in view.leakage]
    assert numpy.allclose(timing.table("cell_rise").values, view.pins[2].arcs[0].cell_rise.values, rtol=1e-6, atol=0)


def test_latch_text_has_no_flip_flop():
    view = run.cell_view(DICE, latch_timing(), DICE_LEAKAGE, TT, 46.8864)
    text = liberty_text([view])
    assert "latch (" in text and "ff (" not in text and "clocked_on" not in text


# ---- flip-flop leakage -----------------------------------------------------------------------------------------

def flop_replay(plan, vdd, cell):
    """Inputs and stored value at each read time. D is stored where the clock has risen, and must have been steady
    for SETUP by then."""
    waveforms, reads = plan
    clock, data = cell.flop.clocked_on, cell.flop.next_state
    times = sorted({moment for values in waveforms.values() for moment in values[0::2]} | set(reads))
    stored, found, before, moved = None, [], None, 0.0
    for moment in times:
        levels = {pin: int(numpy.interp(moment, values[0::2], values[1::2]) > vdd / 2)
                  for pin, values in waveforms.items()}
        if before and levels[data] != before[data]:
            moved = moment
        if before and levels[clock] and not before[clock]:
            assert moment - moved >= jobs.SETUP * (1 - 1e-9), f"D moved {moment - moved:g} s before CLK rose"
            stored = levels[data]
        if moment in reads:
            found.append({**levels, cell.flop.state: stored})
        before = levels
    return found


def test_flop_leakage_plan_clocks_every_value_in_and_reads_it_settled():
    plan = jobs.flop_leakage_plan(FLOP, VDD)
    assert flop_replay(plan, VDD, FLOP) == list(FLOP.states())

    waveforms, reads = plan
    edges = [moment for values in waveforms.values() for moment in values[0::2][1:-1]]
    for moment in reads:
        assert moment - max(edge for edge in edges if edge < moment) >= jobs.LEAK_HOLD


def test_flop_replay_finds_data_that_moves_with_the_clock():
    waveforms, reads = jobs.flop_leakage_plan(FLOP, VDD)
    clock = waveforms["CLK"]
    rise = next(index for index in range(2, len(clock), 2) if clock[index + 1] > clock[index - 1])
    moved = {**waveforms, "D": [0.0, VDD, clock[rise - 2], VDD, clock[rise], 0.0, reads[-1], 0.0]}
    with pytest.raises(AssertionError, match="D moved 0 s before CLK rose"):
        flop_replay((moved, reads), VDD, FLOP)


def test_leakage_deck_walks_the_flop_through_its_states():
    job = Leakage((FLOP,), {"DFFDICE_1": SCHEMATIC})
    lines = jobs.leakage_deck(job, TT).splitlines()
    waveforms, reads = jobs.flop_leakage_plan(FLOP, VDD)

    values = " ".join(f"{value:.12g}" for value in waveforms["CLK"])
    assert f"vdffdice_1_clk dffdice_1_clk 0 pwl({values})" in lines
    assert "xdffdice_1 dffdice_1_clk dffdice_1_d dffdice_1_vgnd dffdice_1_vnb dffdice_1_vpb dffdice_1_vpwr " \
           "dffdice_1_q DFFDICE_1" in lines
    assert "op" not in lines and "option method=gear" in lines
    assert len(reads) == 8
    for number, moment in enumerate(reads):
        assert f"meas tran leak_dffdice_1_{number} find power_dffdice_1 at={moment:.12g}" in lines


def test_flop_leakage_log_is_read():
    job = Leakage((FLOP,), {"DFFDICE_1": SCHEMATIC})
    text = jobs.check_output((CASES / "leakage_flop_good.log").read_text(), 0)
    assert jobs.read_leakage(text, job, "test") == {"DFFDICE_1": [1.42555e-10, 2.13445e-10, 1.8986e-10, 1.66141e-10,
                                                                  9.53725e-11, 1.66261e-10, 1.42676e-10, 1.18957e-10]}


def test_flop_leakage_log_missing_a_state_fails():
    job = Leakage((FLOP,), {"DFFDICE_1": SCHEMATIC})
    text = jobs.check_output((CASES / "leakage_flop_missing.log").read_text(), 0)
    with pytest.raises(CharacterizeError, match="no leakage for DFFDICE_1 state 6"):
        jobs.read_leakage(text, job, "test")


# ---- flip-flop in ngspice --------------------------------------------------------------------------------------

def test_flop_clock_edges_in_ngspice_with_the_output_at_the_other_rail_first(tmp_path, quick_models):
    points = (Point(0.2 * NS, 0.01e-12, 3, 3), Point(3 * NS, 0.0005e-12, 6, 0))
    [(fall, rise), charges], [(slow_fall, slow_rise), _] = jobs.run_opening(flop_job(points=points), TT, tmp_path)

    assert (fall.output_rising, rise.output_rising) == (False, True)
    for edge in (fall, rise):
        assert 0.2 * NS < edge.delay < 0.5 * NS
    assert slow_fall.delay > fall.delay and slow_rise.delay > rise.delay
    assert [(pin, rising) for pin, rising, _ in charges] == [("CLK", False), ("CLK", False), ("D", False), ("D", True)]
    for _, _, charge in charges:
        assert 5e-15 * VDD < abs(charge) < 30e-15 * VDD


def test_flop_leakage_in_ngspice_depends_on_the_stored_value(tmp_path, quick_models):
    found = jobs.run_leakage(Leakage((FLOP,), {"DFFDICE_1": SCHEMATIC}), TT, tmp_path)
    values = dict(zip(map(FLOP.when, FLOP.states()), found["DFFDICE_1"]))
    assert all(0 < value < 1e-9 for value in values.values())
    assert values["!CLK&!D&!Q"] != pytest.approx(values["!CLK&!D&Q"], rel=0.05)
    assert values["CLK&D&!Q"] != pytest.approx(values["CLK&D&Q"], rel=0.05)
