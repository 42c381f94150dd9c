# ---------------------------------------------------------------------------------------------------------------
# test_crosscheck.py                    second calculations of library figures
# ---------------------------------------------------------------------------------------------------------------

import json

import pytest

from woks import crosscheck
from woks.characterize import liberty
from woks.characterize.grid import Table
from woks.characterize.jobs import Corner
from woks.crosscheck import CrossCheckError

CORNER = Corner("tt", "tt", 3.3, 25)
SLEWS = (0.01, 0.1, 1.0)
LOADS = (0.001, 0.01, 0.1)
CHARGE = LOADS[-1] * CORNER.vdd ** 2           # pJ at the largest load


# ---- library of one inverter -----------------------------------------------------------------------------------

def table(value):
    return Table(SLEWS, LOADS, tuple(tuple(value(slew, load) for load in LOADS) for slew in SLEWS))


def library(rise_energy=0.04 * CHARGE, fall_energy=-0.005 * CHARGE, capacitance=0.005, rise_scale=1.0):
    """Liberty text of INV_1 with delays linear in slew and load, rise slower than fall."""
    arc = liberty.ArcView(
        "A", "negative_unate",
        cell_rise=table(lambda slew, load: rise_scale * (0.02 + 0.3 * slew + 8.0 * load)),
        cell_fall=table(lambda slew, load: 0.02 + 0.2 * slew + 5.0 * load),
        rise_transition=table(lambda slew, load: 0.03 + 0.1 * slew + 10.0 * load),
        fall_transition=table(lambda slew, load: 0.03 + 0.1 * slew + 6.0 * load),
        rise_power=table(lambda slew, load: rise_energy),
        fall_power=table(lambda slew, load: fall_energy))
    cell = liberty.CellView("INV_1", 5.86, ("VGND", "VNB", "VPB", "VPWR"), leakage=[("!A", 0.01), ("A", 0.02)])
    cell.pins = [liberty.PinView("A", "input", capacitance=capacitance, rise_capacitance=capacitance,
                                 fall_capacitance=capacitance, max_transition=SLEWS[-1]),
                 liberty.PinView("Y", "output", function="(!A)", max_capacitance=LOADS[-1], arcs=[arc])]
    return liberty.read(liberty.write("test", CORNER, [cell], SLEWS, LOADS, "test library"))


def report(rise_delay, fall_delay, rise_slew=None, fall_slew=None, input_slew=50.0):
    """Bench report of INV_1 in ps at the given input slew and a load of four 5 fF inputs (0.02 pF)."""
    rise_slew = rise_slew if rise_slew is not None else (0.03 + 0.1 * input_slew / 1000 + 10.0 * 0.02) * 1000
    fall_slew = fall_slew if fall_slew is not None else (0.03 + 0.1 * input_slew / 1000 + 6.0 * 0.02) * 1000
    return {"corner": "tt", "arcs": [{
        "cell": "INV_1", "input": "A", "output": "Y", "side": {},
        "rise": {"delay_ps": rise_delay, "input_edge": "fall", "input_slew_ps": input_slew,
                 "output_slew_ps": rise_slew},
        "fall": {"delay_ps": fall_delay, "input_edge": "rise", "input_slew_ps": input_slew,
                 "output_slew_ps": fall_slew}}]}


RISE = (0.02 + 0.3 * 0.05 + 8.0 * 0.02) * 1000        # ps, the table at 50 ps and 0.02 pF
FALL = (0.02 + 0.2 * 0.05 + 5.0 * 0.02) * 1000


# ---- energy ----------------------------------------------------------------------------------------------------

def verdicts(comparisons):
    return [comparison.passed for comparison in comparisons]


def test_energy_of_a_plain_inverter_agrees():
    assert verdicts(crosscheck.energy(library())) == [True, True]


@pytest.mark.parametrize("share, passed", [(0.0999, True), (0.1001, False), (-0.0001, False), (0.0, True)])
def test_rise_energy_share_at_its_limits(share, passed):
    assert crosscheck.energy(library(rise_energy=share * CHARGE))[0].passed is passed


@pytest.mark.parametrize("share, passed", [(0.0999, True), (0.1001, False), (-0.0999, True), (-0.1001, False)])
def test_fall_energy_share_at_its_limits(share, passed):
    assert crosscheck.energy(library(fall_energy=share * CHARGE))[1].passed is passed


def test_doubled_energy_fails():
    assert verdicts(crosscheck.energy(library(rise_energy=1.04 * CHARGE))) == [False, True]


def test_load_taken_on_the_wrong_edge_fails():
    # rise keeps the load's charge and fall loses it
    assert verdicts(crosscheck.energy(library(rise_energy=1.0 * CHARGE, fall_energy=-1.0 * CHARGE))) == [False, False]


def test_library_without_power_fails():
    text = liberty.write("test", CORNER, [liberty.CellView("INV_1", 1.0, ("VGND", "VPWR"))], SLEWS, LOADS, "x")
    with pytest.raises(liberty.LibertyError):
        crosscheck.energy(liberty.read(text))


# ---- delays ----------------------------------------------------------------------------------------------------

def test_bench_at_the_table_agrees():
    comparisons = crosscheck.delays(library(), report(RISE, FALL))
    assert len(comparisons) == 4
    assert all(comparison.passed for comparison in comparisons)
    assert [round(comparison.ratio, 6) for comparison in comparisons] == [1.0] * 4


@pytest.mark.parametrize("scale, passed", [(1.2499, True), (1.2501, False), (0.7501, True), (0.7499, False)])
def test_delay_tolerance_at_its_limits(scale, passed):
    comparisons = crosscheck.delays(library(), report(RISE * scale, FALL))
    assert comparisons[0].passed is passed
    assert comparisons[2].passed


def test_half_and_double_delay_fail():
    for scale in (0.5, 2.0):
        comparisons = crosscheck.delays(library(), report(RISE, FALL * scale))
        assert not comparisons[2].passed


def test_swapped_edges_fail_where_the_table_tells_them_apart():
    # the table's rise is 195 ps and its fall 130 ps at this point
    comparisons = crosscheck.delays(library(), report(FALL, RISE))
    assert not comparisons[0].passed and not comparisons[2].passed


def test_slew_past_its_tolerance_fails():
    table_slew = (0.03 + 0.1 * 0.05 + 10.0 * 0.02) * 1000
    assert not crosscheck.delays(library(), report(RISE, FALL, rise_slew=table_slew * 1.26))[1].passed
    assert crosscheck.delays(library(), report(RISE, FALL, rise_slew=table_slew * 1.24))[1].passed


def test_input_slew_past_the_table_fails():
    with pytest.raises(CrossCheckError, match="outside"):
        crosscheck.delays(library(), report(RISE, FALL, input_slew=1000.001))


def test_load_past_the_table_fails():
    with pytest.raises(CrossCheckError, match="outside"):
        crosscheck.delays(library(capacitance=0.0251), report(RISE, FALL))


def test_report_without_arcs_fails():
    with pytest.raises(CrossCheckError, match="no arcs"):
        crosscheck.delays(library(), {"corner": "tt", "arcs": []})


def test_report_entry_without_a_delay_fails():
    broken = report(RISE, FALL)
    del broken["arcs"][0]["fall"]["delay_ps"]
    with pytest.raises(CrossCheckError, match="lacks"):
        crosscheck.delays(library(), broken)


def test_report_of_an_unknown_arc_fails():
    broken = report(RISE, FALL)
    broken["arcs"][0]["input"] = "B"
    with pytest.raises(CrossCheckError, match="timing groups"):
        crosscheck.delays(library(), broken)


# ---- command line ----------------------------------------------------------------------------------------------

def write_inputs(tmp_path, bench):
    lib_path = tmp_path / "test.lib"
    lib_path.write_text(liberty.write("test", CORNER, [], SLEWS, LOADS, "x"))
    bench_path = tmp_path / "rise_fall.json"
    bench_path.write_text(bench)
    return lib_path, bench_path


def test_missing_bench_report_fails(tmp_path, capsys):
    lib_path, _ = write_inputs(tmp_path, "{}")
    assert crosscheck.main(["--lib", str(lib_path), "--bench", str(tmp_path / "none.json")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_bench_report_fails(tmp_path, capsys):
    lib_path, bench_path = write_inputs(tmp_path, '{"arcs": [')
    assert crosscheck.main(["--lib", str(lib_path), "--bench", str(bench_path)]) == 1


def test_missing_library_fails(tmp_path, capsys):
    _, bench_path = write_inputs(tmp_path, json.dumps(report(RISE, FALL)))
    assert crosscheck.main(["--lib", str(tmp_path / "none.lib"), "--bench", str(bench_path)]) == 1
