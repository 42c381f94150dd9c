# ---------------------------------------------------------------------------------------------------------------
# test_sizing.py                        width ratio sweep, balance and second run
# ---------------------------------------------------------------------------------------------------------------

from decimal import Decimal
from pathlib import Path

import pytest

from woks import sizing
from woks.sizing import Comparison, Point, SizingError, Sweep

ROOT  = Path(__file__).parent.parent
BENCH = ROOT / "benches" / "sizing.sp"

WIDTHS = (1.0, 1.5, 2.0, 2.5, 3.0)


# -- helpers ----------------------------------------------------------------------------------------------------

def linear(widths=WIDTHS, crossing=1.8, slope=50e-12):
    """Points whose tplh - tphl falls through zero at `crossing` um."""
    return tuple(Point(width, 150e-12 - slope * (width - crossing) / 2, 150e-12 + slope * (width - crossing) / 2)
                 for width in widths)


def log(points, supply=3.3, closing=True, extra=()):
    lines = ["Circuit: * pull-up to pull-down width ratio", f"SUPPLY {supply}"]
    lines += [f"POINT {point.width} {point.tplh:.6E} {point.tphl:.6E}" for point in points]
    lines += list(extra)
    if closing:
        lines.append(sizing.CLOSING)
    return "\n".join(lines) + "\n"


def sweep_of(points, corner="tt"):
    return Sweep(corner, sizing.CORNERS[corner][1], tuple(points), sizing.balance(points))


def measures(balanced=(141e-12, 141e-12), first=(162e-12, 110e-12), skip=()):
    values = {"tplh_balanced": balanced[0], "tphl_balanced": balanced[1],
              "tplh_first": first[0], "tphl_first": first[1]}
    return "\n".join(f"{name:<20}=  {value:.6e} targ=  1e-09 trig=  1e-09"
                     for name, value in values.items() if name not in skip) + "\n"


# ---- balance ---------------------------------------------------------------------------------------------------

def test_balance_at_known_crossing():
    found = sizing.balance(linear(crossing=1.8))
    assert found.width == pytest.approx(1.8)
    assert (found.below.width, found.above.width) == (1.5, 2.0)
    assert found.tplh == pytest.approx(150e-12)
    assert found.tphl == pytest.approx(150e-12)
    assert found.ratio == pytest.approx(1.8 / 0.75)


def test_balance_in_first_pair():
    found = sizing.balance(linear(crossing=1.1))
    assert (found.below.width, found.above.width) == (1.0, 1.5)
    assert found.width == pytest.approx(1.1)


def test_balance_in_last_pair():
    found = sizing.balance(linear(crossing=2.9))
    assert (found.below.width, found.above.width) == (2.5, 3.0)
    assert found.width == pytest.approx(2.9)


def test_balance_on_a_sweep_point():
    found = sizing.balance(linear(crossing=2.0))
    assert found.width == 2.0
    assert found.tplh == found.tphl


def test_balance_uses_unequal_skews_on_each_side():
    points = (Point(1.0, 130e-12, 100e-12), Point(2.0, 110e-12, 120e-12))
    assert sizing.balance(points).width == pytest.approx(1.75)


def test_rise_slower_over_whole_sweep_fails():
    with pytest.raises(SizingError, match="outside the sweep"):
        sizing.balance(linear(crossing=3.2))


def test_rise_faster_over_whole_sweep_fails():
    with pytest.raises(SizingError, match="outside the sweep"):
        sizing.balance(linear(crossing=0.8))


def test_balance_just_past_the_last_point_fails():
    with pytest.raises(SizingError, match="outside the sweep"):
        sizing.balance(linear(crossing=3.001))


def test_two_sign_changes_fail():
    points = (Point(1.0, 160e-12, 120e-12), Point(2.0, 120e-12, 140e-12), Point(3.0, 150e-12, 140e-12),
              Point(4.0, 130e-12, 160e-12))
    with pytest.raises(SizingError, match="3 times"):
        sizing.balance(points)


def test_rising_through_zero_fails():
    with pytest.raises(SizingError, match="swapped"):
        sizing.balance(linear(crossing=1.8, slope=-50e-12))


def test_one_point_fails():
    with pytest.raises(SizingError, match="cannot bracket"):
        sizing.balance(linear(widths=(1.0,)))


def test_delays_between_points():
    tplh, tphl = sizing.at_width(linear(crossing=1.8), 1.8)
    assert tplh == pytest.approx(150e-12)
    assert tphl == pytest.approx(150e-12)
    with pytest.raises(SizingError, match="outside"):
        sizing.at_width(linear(), 3.1)


# ---- output ----------------------------------------------------------------------------------------------------

def test_output_is_read():
    points = linear()
    found = sizing.parse_output(log(points), WIDTHS, 3.3)
    assert [point.width for point in found] == list(WIDTHS)
    assert found[0].tplh == pytest.approx(points[0].tplh)
    assert found[0].tphl == pytest.approx(points[0].tphl)


def test_garbled_line_fails():
    text = log(linear()).replace("POINT 1.5 ", "POINT 1.5 1.2x-10 ")
    with pytest.raises(SizingError, match="cannot read 'POINT 1.5"):
        sizing.parse_output(text, WIDTHS, 3.3)


def test_point_without_a_delay_fails():
    lines = ["POINT 2.0  1.400000E-10" if line.startswith("POINT 2.0 ") else line
             for line in log(linear()).splitlines()]
    text = "\n".join(lines)
    with pytest.raises(SizingError, match="cannot read 'POINT 2.0"):
        sizing.parse_output(text, WIDTHS, 3.3)


def test_missing_point_fails():
    points = [point for point in linear() if point.width != 2.5]
    with pytest.raises(SizingError, match=r"missing \[2.5\]"):
        sizing.parse_output(log(points), WIDTHS, 3.3)


def test_extra_point_fails():
    points = linear(widths=WIDTHS + (3.5,))
    with pytest.raises(SizingError, match="expected"):
        sizing.parse_output(log(points), WIDTHS, 3.3)


def test_missing_closing_line_fails():
    with pytest.raises(SizingError, match=sizing.CLOSING):
        sizing.parse_output(log(linear(), closing=False), WIDTHS, 3.3)


def test_missing_supply_fails():
    text = log(linear()).replace("SUPPLY 3.3\n", "")
    with pytest.raises(SizingError, match="SUPPLY"):
        sizing.parse_output(text, WIDTHS, 3.3)


def test_other_supply_fails():
    with pytest.raises(SizingError, match="ran at 3.3 V, expected 3.0 V"):
        sizing.parse_output(log(linear()), WIDTHS, 3.0)


def test_ngspice_error_fails():
    text = log(linear(), extra=["Error: measure  tplh  trig(TRIG) : out of interval"])
    with pytest.raises(SizingError, match="Error: measure"):
        sizing.parse_output(text, WIDTHS, 3.3)


def test_negative_delay_fails():
    points = list(linear())
    points[1] = Point(1.5, -1e-12, 150e-12)
    with pytest.raises(SizingError, match="positive"):
        sizing.parse_output(log(points), WIDTHS, 3.3)


# ---- bench -----------------------------------------------------------------------------------------------------

def test_bench_starts_with_its_title_line():
    first = BENCH.read_text().splitlines()[0]
    assert first.startswith("*") and "ratio" in first


def test_bench_sweep():
    widths = sizing.sweep_widths(BENCH.read_text())
    assert len(widths) >= 15
    assert widths[0] <= 1.2 and widths[-1] >= 3.6
    assert all(round(later - earlier, 6) == 0.1 for earlier, later in zip(widths, widths[1:]))


def test_bench_for_each_corner():
    text = BENCH.read_text()
    typical = sizing.corner_deck(text, "tt")
    slow = sizing.corner_deck(text, "ss")
    assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt" in typical.splitlines()
    assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss" in slow.splitlines()
    assert ".temp 100" in slow.splitlines() and ".param supply=3.0" in slow.splitlines()
    assert ".temp 25" in typical.splitlines() and ".param supply=3.3" in typical.splitlines()
    assert sizing.sweep_widths(slow) == sizing.sweep_widths(text)


def test_unknown_corner_fails():
    with pytest.raises(SizingError, match="unknown corner"):
        sizing.corner_deck(BENCH.read_text(), "ff")


def test_bench_without_models_fails():
    text = "\n".join(line for line in BENCH.read_text().splitlines() if not line.startswith(".lib"))
    with pytest.raises(SizingError, match=r"0 \.lib line"):
        sizing.corner_deck(text, "tt")


def test_bench_with_two_temperatures_fails():
    text = BENCH.read_text().replace(".temp 25", ".temp 25\n.temp 27")
    with pytest.raises(SizingError, match=r"2 \.temp line"):
        sizing.corner_deck(text, "ss")


def test_bench_with_other_n_width_fails():
    text = BENCH.read_text().replace("wn=0.75", "wn=1.5")
    with pytest.raises(SizingError, match="wn=1.5"):
        sizing.corner_deck(text, "tt")


def test_bench_without_sweep_fails():
    text = BENCH.read_text().replace("foreach width", "foreach size")
    with pytest.raises(SizingError, match="0 'foreach width'"):
        sizing.sweep_widths(text)


def test_falling_sweep_fails():
    with pytest.raises(SizingError, match="does not rise"):
        sizing.sweep_widths("foreach width 1.2 1.4 1.3\n")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SizingError, match="ngspice is not on PATH"):
        sizing.run_sweep("tt", BENCH.read_text(), tmp_path / "run")


def test_failing_ngspice_fails(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho SIZING_DONE\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(SizingError, match="exit status 1"):
        sizing.run_sweep("tt", BENCH.read_text(), tmp_path / "run")


# ---- row ratio -------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, expected", [(2.789, "2.80"), (2.8249, "2.80"), (2.825, "2.85"), (2.7749, "2.75"),
                                             (2.775, "2.80")])
def test_row_ratio_rounds_to_a_twentieth(ratio, expected):
    assert sizing.row_ratio(ratio) == Decimal(expected)


@pytest.mark.parametrize("ratio, expected", [("2.80", "2.100"), ("2.85", "2.140"), ("2.75", "2.065")])
def test_row_width_on_grid(ratio, expected):
    assert sizing.row_width(Decimal(ratio)) == Decimal(expected)


# ---- second run ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("check, agrees", [(101.9, True), (102.1, False), (98.1, True), (97.9, False)])
def test_second_run_tolerance(check, agrees):
    assert Comparison("tplh", 2.0, 100e-12, check * 1e-12).agrees is agrees


def test_second_run_compares_balance_and_first_point():
    sweep = sweep_of(linear(crossing=1.8))
    found = sizing.parse_check(measures(balanced=(150e-12, 150e-12), first=(sweep.points[0].tplh,
                                                                            sweep.points[0].tphl)))
    items = sizing.compare(sweep, found, 1.8)
    assert [(item.name, item.width) for item in items] == [("tplh", 1.8), ("tphl", 1.8), ("tplh", 1.0),
                                                           ("tphl", 1.0)]
    assert all(item.agrees for item in items)


def test_second_run_catches_swapped_edges():
    sweep = sweep_of(linear(crossing=1.8))
    first = sweep.points[0]
    found = sizing.parse_check(measures(balanced=(150e-12, 150e-12), first=(first.tphl, first.tplh)))
    items = sizing.compare(sweep, found, 1.8)
    assert [item.agrees for item in items] == [True, True, False, False]


def test_second_run_missing_measure_fails():
    with pytest.raises(SizingError, match="tphl_first"):
        sizing.parse_check(measures(skip=("tphl_first",)))


def test_second_run_error_fails():
    with pytest.raises(SizingError, match="Error"):
        sizing.parse_check("Error: no such vector a_first\n" + measures())


def test_second_run_deck_sizes():
    text = sizing.check_deck((2.0917, 1.2), models_path="models.lib")
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert '.lib "models.lib" tt' in lines
    pull_up = [line for line in lines if line.startswith("XPdut_balanced")][0]
    assert "w=2.0917" in pull_up and "ad=0.596134" in pull_up and "pd=4.753400" in pull_up
    pull_down = [line for line in lines if line.startswith("XNdut_first")][0]
    assert "w=0.7500" in pull_down and "ad=0.213750" in pull_down and "pd=2.070000" in pull_down
    assert sum(line.startswith("XN") for line in lines) == 12


# ---- report ----------------------------------------------------------------------------------------------------

def test_report_names_its_generator_and_the_row_ratio():
    sweeps = {"tt": sweep_of(linear(crossing=2.09)), "ss": sweep_of(linear(crossing=2.03), "ss")}
    items = (Comparison("tplh", 2.09, 150e-12, 150e-12), Comparison("tphl", 2.09, 150e-12, 155e-12))
    text = sizing.rst(sweeps, items)
    assert "Generated by" in "\n".join(text.splitlines()[:3])
    assert sizing.COMMAND in text.splitlines()[1]
    assert "Row ratio Wp / Wn  2.80" in text
    assert "Wp (um)            2.100" in text
    assert "FAIL" in text
    assert text == sizing.rst(sweeps, items)


# ---- real bench ------------------------------------------------------------------------------------------------

def test_real_bench_at_tt(tmp_path):
    sweep = sizing.run_sweep("tt", BENCH.read_text(), tmp_path)
    assert len(sweep.points) == len(sizing.sweep_widths(BENCH.read_text()))
    assert sweep.points[0].tplh > sweep.points[0].tphl
    assert 2.5 <= sweep.balance.ratio <= 3.1
