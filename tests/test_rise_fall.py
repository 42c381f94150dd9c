# ---------------------------------------------------------------------------------------------------------------
# test_rise_fall.py                     rise/fall ratio bench
# ---------------------------------------------------------------------------------------------------------------

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from woks import logic, rise_fall, tools
from woks.rise_fall import Case, Edge, Measured, RiseFallError

from bench_header import signoff_header

ROOT      = Path(__file__).parent.parent
CASES     = ROOT / "tests" / "cases" / "rise_fall"
EXTRACTED = ROOT / "build" / "extracted" / "INV_1.spice"

CELLS = logic.load()
INV_CASE = Case(1, "INV_1", "A", "Y", (), 1, 0)
STAND_IN  = ROOT / "tests" / "cases" / "characterize" / "dlxdice_1.spice"
DICE_PORTS = {"INV_1": ("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
              "DLXDICE_1": ("D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q")}


# -- helpers ----------------------------------------------------------------------------------------------------

def result(rise_ps, fall_ps, cell="INV_1", output="Y", index=1, case=None):
    case = case or Case(index, cell, "A", output, (), 1, 0)
    return Measured(case, Edge(rise_ps * 1e-12, 60e-12, 220e-12, "fall"),
                    Edge(fall_ps * 1e-12, 57e-12, 240e-12, "rise"))


def figures(lines):
    found = {}
    for line in lines:
        if "=" in line:
            name, value = line.split("=")
            found[name.strip()] = float(value)
    return found


def environment(header, netlist, folder, corner="tt", vdd=3.3, temp=25):
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
            "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp),
            "SIGNOFF_PROCESS": corner}


# -- worst ratio ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["low_first", "high_first"])
def test_ratio_below_one_beats_a_nearer_one_above(order):
    candidates = [result(70, 100, index=1), result(130, 100, index=2)]
    picked = rise_fall.farthest([candidates[i] for i in order])
    assert picked.ratio == pytest.approx(0.7)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["low_first", "high_first"])
def test_ratio_above_one_beats_a_nearer_one_below(order):
    candidates = [result(80, 100, index=1), result(130, 100, index=2)]
    picked = rise_fall.farthest([candidates[i] for i in order])
    assert picked.ratio == pytest.approx(1.3)


@pytest.mark.parametrize("rise, fall", [(79.99, 100), (125.01, 100)], ids=["below_0.8", "above_1.25"])
def test_ratio_past_a_limit_is_printed_as_measured(rise, fall):
    lines = rise_fall.report_lines([result(rise, fall)])
    assert figures(lines) == {"INV_1_Y_ratio": pytest.approx(rise / fall, abs=1e-6)}


def test_each_output_keeps_its_own_worst():
    lines = rise_fall.report_lines([result(92, 100, "INV_1", "Y", 1), result(100, 120, "BUF_2", "X", 2),
                                    result(110, 100, "INV_1", "Y", 3)])
    assert figures(lines) == {"INV_1_Y_ratio": pytest.approx(1.1), "BUF_2_X_ratio": pytest.approx(100 / 120)}


@pytest.mark.parametrize("rise, fall, imbalance", [(120, 100, 20.0), (100, 120, -20.0)])
def test_clock_buffer_imbalance_is_rise_minus_fall(rise, fall, imbalance):
    lines = rise_fall.report_lines([result(rise, fall, "CLKBUF_4", "X")])
    assert figures(lines)["CLKBUF_4_X_imbalance_ps"] == pytest.approx(imbalance)


def test_arc_lines_carry_no_figure():
    lines = rise_fall.report_lines([result(120, 100)])
    assert [line for line in lines if "=" in line] == ["INV_1_Y_ratio = 1.200000"]
    assert "arc INV_1 A->Y side - rise 120.0 ps fall 100.0 ps ratio 1.2000" in lines


def test_a_delay_that_is_not_positive_fails():
    with pytest.raises(RiseFallError, match="no ratio"):
        rise_fall.report_lines([result(-5, 100)])


# -- netlist ----------------------------------------------------------------------------------------------------

def test_ports_over_continuation_lines():
    ports = rise_fall.subcircuits((CASES / "continued.spice").read_text())
    assert ports == {"MAJ3_1": ("A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X"),
                     "INV_1": ("A", "VGND", "VNB", "VPB", "VPWR", "Y")}


def test_netlist_without_inv_1_fails():
    ports = rise_fall.subcircuits((CASES / "no_driver.spice").read_text())
    with pytest.raises(RiseFallError, match="INV_1.*not in the netlist"):
        rise_fall.cases(CELLS, ports)


def test_cell_without_a_function_fails():
    ports = rise_fall.subcircuits((CASES / "unknown_cell.spice").read_text())
    with pytest.raises(RiseFallError, match="NOR2_1"):
        rise_fall.cases(CELLS, ports)


def test_cell_missing_a_pin_fails():
    ports = {"INV_1": ("A", "VGND", "VNB", "VPB", "VPWR")}
    with pytest.raises(RiseFallError, match="no port Y"):
        rise_fall.cases(CELLS, ports)


def test_side_inputs_and_senses_of_a_majority_gate():
    cells = {**CELLS, "MAJ3_1": logic.Cell("MAJ3_1", inputs=("A", "B", "C"),
                                           outputs={"X": "(A&B)|(B&C)|(A&C)"})}
    ports = rise_fall.subcircuits((CASES / "continued.spice").read_text())
    found = [case for case in rise_fall.cases(cells, ports) if case.cell == "MAJ3_1"]
    assert [(case.input, case.side) for case in found] == [
        ("A", (("B", 0), ("C", 1))), ("A", (("B", 1), ("C", 0))),
        ("B", (("A", 0), ("C", 1))), ("B", (("A", 1), ("C", 0))),
        ("C", (("A", 0), ("B", 1))), ("C", (("A", 1), ("B", 0)))]
    assert all((case.after_fall, case.after_rise) == (0, 1) for case in found)

    lines = rise_fall.circuit(found[0], ports)
    assert "Vc1_side_B c1_side_B 0 0" in lines
    assert "Vc1_side_C c1_side_C 0 {vdd}" in lines
    assert "Xc1_dut c1_pin c1_side_B c1_side_C 0 0 vdd vdd c1_out MAJ3_1" in lines


def test_inverter_output_rises_when_its_input_falls():
    text = "\n".join(rise_fall.measures(INV_CASE, 3.3))
    assert "meas tran c1_fall_delay trig v(c1_pin) val=1.65 td=1e-09 fall=1 targ v(c1_out) val=1.65 td=1e-09 " \
           "rise=1" in text
    assert "meas tran c1_rise_input_slew trig v(c1_pin) val=0.66 td=6e-09 rise=1 targ v(c1_pin) val=2.64 " \
           "td=6e-09 rise=1" in text


# -- ngspice output ---------------------------------------------------------------------------------------------

def test_complete_output_is_read():
    values = rise_fall.parse_output((CASES / "good.log").read_text(), [INV_CASE])
    [measured] = rise_fall.measured(values, [INV_CASE], 3.3)
    assert measured.rise.delay == pytest.approx(165.278e-12)
    assert measured.rise.input_edge == "fall"
    assert measured.fall.input_slew == pytest.approx(57.4944e-12)


@pytest.mark.parametrize("name, message", [("missing.log", "no rise_delay"),
                                           ("failed_measure.log", "cannot read"),
                                           ("garbled.log", "cannot read"),
                                           ("unfinished.log", "did not finish"),
                                           ("twice.log", "twice")])
def test_incomplete_output_fails(name, message):
    with pytest.raises(RiseFallError, match=message):
        rise_fall.parse_output((CASES / name).read_text(), [INV_CASE])


def test_output_settled_at_the_wrong_level_fails():
    values = rise_fall.parse_output((CASES / "wrong_sense.log").read_text(), [INV_CASE])
    with pytest.raises(RiseFallError, match="sits at"):
        rise_fall.measured(values, [INV_CASE], 3.3)


def test_supply_other_than_the_corner_fails():
    values = rise_fall.parse_output((CASES / "good.log").read_text(), [INV_CASE])
    with pytest.raises(RiseFallError, match="VDD"):
        rise_fall.measured(values, [INV_CASE], 3.0)


# -- bench runs -------------------------------------------------------------------------------------------------

def test_missing_environment_fails(capsys):
    assert rise_fall.main({}) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_failed_ngspice_run_fails(tmp_path, capsys):
    folder = tmp_path / "run"
    settings = environment(CASES / "no_models.spice", CASES / "inv_1.spice", folder)
    assert rise_fall.main(settings) == 1
    assert "ngspice exit status" in capsys.readouterr().err
    assert not (folder / rise_fall.REPORT).exists()


def plain_measure(folder, header, cells, deck, names):
    """Figures named `names` from a separate deck written with .meas lines, run beside the given cell netlists."""
    folder.mkdir()
    shutil.copy(header, folder / "header.spice")
    for name, netlist in cells.items():
        shutil.copy(netlist, folder / f"{name}.spice")
    shutil.copy(CASES / deck, folder / deck)
    (folder / ".spiceinit").write_text(tools.SPICEINIT)
    process = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                             timeout=rise_fall.TIMEOUT)
    assert process.returncode == 0, process.stdout + process.stderr
    found = dict(re.findall(r"^\s*(\w+)\s*=\s*(\S+)", process.stdout, re.MULTILINE))
    assert set(names) <= set(found), process.stdout
    return {name: float(found[name]) for name in names}


def test_extracted_inverter_agrees_with_a_plain_measure(tmp_path, capsys):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make and signoff extract signoff/woks.toml INV_1"
    assert rise_fall.subcircuits(EXTRACTED.read_text())["INV_1"] == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    header = signoff_header(tmp_path)

    folder = tmp_path / "bench"
    assert rise_fall.main(environment(header, EXTRACTED, folder)) == 0
    printed = figures(capsys.readouterr().out.splitlines())
    report = json.loads((folder / rise_fall.REPORT).read_text())
    [arc] = report["arcs"]

    plain = plain_measure(tmp_path / "plain", header, {"INV_1": EXTRACTED}, "inv_1_meas.sp",
                          ("tplh", "tphl", "slew_a_fall", "slew_a_rise", "slew_y_rise", "slew_y_fall"))
    assert printed["INV_1_Y_ratio"] == pytest.approx(plain["tplh"] / plain["tphl"], rel=0.01)
    assert (arc["rise"]["input_edge"], arc["fall"]["input_edge"]) == ("fall", "rise")
    for edge, delay, input_slew, output_slew in (("rise", "tplh", "slew_a_fall", "slew_y_rise"),
                                                 ("fall", "tphl", "slew_a_rise", "slew_y_fall")):
        assert arc[edge]["delay_ps"] == pytest.approx(plain[delay] * 1e12, rel=0.01)
        assert arc[edge]["input_slew_ps"] == pytest.approx(plain[input_slew] * 1e12, rel=0.01)
        assert arc[edge]["output_slew_ps"] == pytest.approx(plain[output_slew] * 1e12, rel=0.01)
    assert report["corner"] == "tt" and report["vdd"] == 3.3


# -- latch ------------------------------------------------------------------------------------------------------

def latch_cases():
    return rise_fall.cases(CELLS, DICE_PORTS)


def test_latch_has_a_data_case_and_an_opening_case():
    inverter, data, opening = latch_cases()
    assert (data.cell, data.input, data.output, data.side, data.kind) == (
        "DLXDICE_1", "D", "Q", (("GATE", 1),), "combinational")
    assert (data.after_fall, data.after_rise) == (0, 1)
    assert (opening.input, opening.kind, opening.side, opening.rising) == (
        "GATE", "rising_edge", (("D", 0), ("D", 1)), (False, True))
    assert opening.side_text == "D:0 for fall, D:1 for rise"


def test_openings_wait_for_the_data_and_each_window_ends_at_a_closing():
    _, data, opening = latch_cases()
    first, half, stop = rise_fall.FIRST, rise_fall.HALF, rise_fall.STOP
    assert data.windows() == (("fall", "fall", first, first + half, 0), ("rise", "rise", first + half, stop, 1))
    (fall_key, fall_edge, fall_start, fall_end, fall_level), rise = opening.windows()
    assert (fall_key, fall_edge, fall_level) == ("fall", "rise", 0)
    assert fall_start == pytest.approx(rise_fall.FIRST + rise_fall.CLOSED + rise_fall.LEAD)
    assert fall_end == pytest.approx(fall_start + rise_fall.HALF)
    assert rise[:2] == ("rise", "rise") and rise[4] == 1
    assert rise[2] == pytest.approx(fall_end + rise_fall.CLOSED + rise_fall.LEAD)
    assert opening.stop() == pytest.approx(21e-9)


def test_opening_sources_close_move_the_data_and_open():
    _, _, opening = latch_cases()
    lines = rise_fall.circuit(opening, DICE_PORTS)
    assert "Vc3 c3_source 0 pwl(0 0 1e-09 0 1.1e-09 {vdd} 6e-09 {vdd} 6.1e-09 0 1.1e-08 0 1.11e-08 {vdd} " \
           "1.6e-08 {vdd} 1.61e-08 0)" in lines
    assert "Vc3_side_D c3_side_D 0 pwl(0 {vdd} 2e-09 {vdd} 2.1e-09 0 1.2e-08 0 1.21e-08 {vdd})" in lines
    assert "Xc3_dut c3_side_D c3_pin 0 0 vdd vdd c3_out DLXDICE_1" in lines

    text = "\n".join(rise_fall.measures(opening, 3.3))
    assert "meas tran c3_fall_delay trig v(c3_pin) val=1.65 td=6e-09 rise=1 targ v(c3_out) val=1.65 td=6e-09 " \
           "fall=1" in text
    assert "meas tran c3_rise_delay trig v(c3_pin) val=1.65 td=1.6e-08 rise=1 targ v(c3_out) val=1.65 " \
           "td=1.6e-08 rise=1" in text
    assert "meas tran c3_rise_level find v(c3_out) at=2.1e-08" in text


def test_deck_runs_until_the_last_window_ends():
    inverter, _, opening = latch_cases()
    header, netlist = Path("header.spice"), Path("netlist.spice")
    assert "tran 1e-11 1.1e-08 0 1e-11" in rise_fall.deck("tt", 3.3, header, netlist, [inverter], DICE_PORTS)
    assert "tran 1e-11 2.1e-08 0 1e-11" in rise_fall.deck("tt", 3.3, header, netlist, [inverter, opening],
                                                           DICE_PORTS)


def test_latch_output_is_read():
    all_cases = latch_cases()
    values = rise_fall.parse_output((CASES / "latch_good.log").read_text(), all_cases)
    _, data, opening = rise_fall.measured(values, all_cases, 3.3)
    assert (data.rise.delay, data.fall.delay) == (pytest.approx(481.257e-12), pytest.approx(515.55e-12))
    assert (opening.rise.delay, opening.fall.delay) == (pytest.approx(365.383e-12), pytest.approx(315.875e-12))
    assert (opening.rise.input_edge, opening.fall.input_edge) == ("rise", "rise")


@pytest.mark.parametrize("name, message", [("latch_unfinished.log", "did not finish"),
                                           ("latch_failed_measure.log", "cannot read")])
def test_incomplete_latch_output_fails(name, message):
    with pytest.raises(RiseFallError, match=message):
        rise_fall.parse_output((CASES / name).read_text(), latch_cases())


def test_latch_left_at_the_wrong_level_after_an_opening_fails():
    values = rise_fall.parse_output((CASES / "latch_wrong_level.log").read_text(), latch_cases())
    with pytest.raises(RiseFallError, match="Q sits at 3.300 V after its GATE rises with side D:0 for fall"):
        rise_fall.measured(values, latch_cases(), 3.3)


@pytest.mark.parametrize("share, passes", [(0.0997, True), (0.1003, False)], ids=["within", "just_past"])
def test_opening_level_at_the_settled_limit(share, passes):
    all_cases = latch_cases()
    values = rise_fall.parse_output((CASES / "latch_good.log").read_text(), all_cases)
    values[(3, "fall_level")] = share * 3.3
    if passes:
        assert rise_fall.measured(values, all_cases, 3.3)[2].fall.delay > 0
    else:
        with pytest.raises(RiseFallError, match="sits at 0.331 V"):
            rise_fall.measured(values, all_cases, 3.3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["data_first", "opening_first"])
@pytest.mark.parametrize("data, opening, expected", [((90, 100), (120, 100), 1.2), ((80, 100), (110, 100), 0.8)],
                         ids=["opening_farther", "data_farther"])
def test_latch_ratio_is_the_farther_of_its_two_arcs(order, data, opening, expected):
    _, data_case, opening_case = latch_cases()
    candidates = [result(*data, case=data_case), result(*opening, case=opening_case)]
    lines = rise_fall.report_lines([candidates[i] for i in order])
    assert figures(lines) == {"DLXDICE_1_Q_ratio": pytest.approx(expected)}
    arc = "GATE->Q rising_edge side D:0 for fall, D:1 for rise" if expected == 1.2 else "D->Q side GATE:1"
    assert any(line.startswith(f"worst of DLXDICE_1 Q: arc DLXDICE_1 {arc} ") for line in lines)


def test_latch_record_gives_each_opening_its_data():
    _, data_case, opening_case = latch_cases()
    settings = rise_fall.Settings(Path("h"), Path("n"), Path("f"), "tt", 3.3, 25, "tt")
    data, opening = rise_fall.record([result(90, 100, case=data_case), result(120, 100, case=opening_case)],
                                     settings)["arcs"]
    assert (data["timing_type"], data["side"]) == ("combinational", {"GATE": 1})
    assert (opening["timing_type"], opening["side"]) == ("rising_edge", {})
    assert (opening["rise"]["side"], opening["fall"]["side"]) == ({"D": 1}, {"D": 0})


def test_latch_missing_a_port_fails():
    ports = {**DICE_PORTS, "DLXDICE_1": ("D", "VGND", "VNB", "VPB", "VPWR", "Q")}
    with pytest.raises(RiseFallError, match="DLXDICE_1 in the netlist has no port GATE"):
        rise_fall.cases(CELLS, ports)


def test_netlist_without_the_latch_gives_no_latch_figure():
    # sign-off then finds no DLXDICE_1_Q_ratio, and its specification row fails
    found = rise_fall.cases(CELLS, {"INV_1": DICE_PORTS["INV_1"]})
    assert [case.cell for case in found] == ["INV_1"]


def test_latch_bench_agrees_with_a_plain_measure(tmp_path, capsys):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make and signoff extract signoff/woks.toml INV_1"
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(EXTRACTED.read_text() + STAND_IN.read_text())
    header = signoff_header(tmp_path)

    folder = tmp_path / "bench"
    assert rise_fall.main(environment(header, netlist, folder)) == 0
    printed = figures(capsys.readouterr().out.splitlines())
    _, data, opening = json.loads((folder / rise_fall.REPORT).read_text())["arcs"]

    cells = {"INV_1": EXTRACTED, "DLXDICE_1": STAND_IN}
    plain = plain_measure(tmp_path / "plain", header, cells, "dlxdice_1_meas.sp",
                          ("d_tplh", "d_tphl", "g_tplh", "g_tphl", "gq_before_fall", "gq_before_rise"))
    # the latch holds the other value up to each opening
    assert (plain["gq_before_fall"], plain["gq_before_rise"]) == (pytest.approx(3.3), pytest.approx(0, abs=1e-3))
    for arc, rise, fall in ((data, "d_tplh", "d_tphl"), (opening, "g_tplh", "g_tphl")):
        assert arc["rise"]["delay_ps"] == pytest.approx(plain[rise] * 1e12, rel=0.01)
        assert arc["fall"]["delay_ps"] == pytest.approx(plain[fall] * 1e12, rel=0.01)
    ratios = [plain["d_tplh"] / plain["d_tphl"], plain["g_tplh"] / plain["g_tphl"]]
    assert printed["DLXDICE_1_Q_ratio"] == pytest.approx(max(ratios, key=rise_fall.distance), rel=0.01)


# -- flip-flop --------------------------------------------------------------------------------------------------

SCHEMATIC  = ROOT / "cdl" / "DFFDICE_1.cdl"
FLOP_PORTS = {"INV_1": ("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
              "DFFDICE_1": ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")}


def flop_cases():
    return rise_fall.cases(CELLS, FLOP_PORTS)


def test_flop_has_one_clock_edge_case():
    inverter, clock = flop_cases()
    assert (clock.cell, clock.input, clock.output, clock.kind, clock.flop) == (
        "DFFDICE_1", "CLK", "Q", "rising_edge", True)
    assert (clock.side, clock.rising) == ((("D", 0), ("D", 1)), (False, True))
    assert clock.side_text == "D:0 for fall, D:1 for rise"
    assert not inverter.flop and not latch_cases()[2].flop


def test_flop_clock_first_stores_the_other_value():
    _, clock = flop_cases()
    (fall_key, fall_edge, fall_start, fall_end, fall_level), rise = clock.windows()
    first_fall = rise_fall.FIRST + rise_fall.PRIMED
    assert (fall_key, fall_edge, fall_level) == ("fall", "rise", 0)
    assert fall_start == pytest.approx(first_fall + rise_fall.CLOSED + rise_fall.LEAD)
    assert fall_end == pytest.approx(fall_start + rise_fall.HALF)
    assert rise[:2] == ("rise", "rise") and rise[4] == 1
    assert rise[2] == pytest.approx(fall_end + rise_fall.CLOSED + rise_fall.LEAD)
    assert clock.stop() == pytest.approx(23e-9)


def pwl_points(line):
    values = line.split("pwl(")[1].rstrip(")").split()
    return [(float(moment), level) for moment, level in zip(values[0::2], values[1::2])]


def test_flop_sources_store_first_then_clock_each_value_in():
    _, clock = flop_cases()
    lines = rise_fall.circuit(clock, FLOP_PORTS)
    assert "Vc2 c2_source 0 pwl(0 {vdd} 1e-09 {vdd} 1.1e-09 0 3e-09 0 3.1e-09 {vdd} 8e-09 {vdd} 8.1e-09 0 " \
           "1.3e-08 0 1.31e-08 {vdd} 1.8e-08 {vdd} 1.81e-08 0)" in lines
    assert "Vc2_side_D c2_side_D 0 pwl(0 {vdd} 4e-09 {vdd} 4.1e-09 0 1.4e-08 0 1.41e-08 {vdd})" in lines
    assert "Xc2_dut c2_pin c2_side_D 0 0 vdd vdd c2_out DFFDICE_1" in lines

    # D is steady for LEAD less one ramp before each measured edge, far beyond the setup time
    [data] = [line for line in lines if line.startswith("Vc2_side_D")]
    moves = [moment for moment, _ in pwl_points(data)[2::2]]
    for (_, _, start, _, _), moved in zip(clock.windows(), moves):
        assert start - moved == pytest.approx(rise_fall.LEAD - rise_fall.RAMP)


def test_flop_measures_trigger_on_the_rising_clock():
    _, clock = flop_cases()
    text = "\n".join(rise_fall.measures(clock, 3.3))
    assert "meas tran c2_fall_delay trig v(c2_pin) val=1.65 td=8e-09 rise=1 targ v(c2_out) val=1.65 td=8e-09 " \
           "fall=1" in text
    assert "meas tran c2_rise_delay trig v(c2_pin) val=1.65 td=1.8e-08 rise=1 targ v(c2_out) val=1.65 " \
           "td=1.8e-08 rise=1" in text
    assert "meas tran c2_rise_level find v(c2_out) at=2.3e-08" in text


def test_deck_runs_until_the_flop_window_ends():
    inverter, clock = flop_cases()
    _, _, opening = latch_cases()
    header, netlist = Path("header.spice"), Path("netlist.spice")
    assert "tran 1e-11 2.3e-08 0 1e-11" in rise_fall.deck("tt", 3.3, header, netlist, [inverter, clock], FLOP_PORTS)
    ports = {**DICE_PORTS, **FLOP_PORTS}
    assert "tran 1e-11 2.3e-08 0 1e-11" in rise_fall.deck("tt", 3.3, header, netlist, [opening, clock], ports)


def test_flop_output_is_read():
    all_cases = flop_cases()
    values = rise_fall.parse_output((CASES / "flop_good.log").read_text(), all_cases)
    _, clock = rise_fall.measured(values, all_cases, 3.3)
    assert (clock.rise.delay, clock.fall.delay) == (pytest.approx(434.137e-12), pytest.approx(374.544e-12))
    assert (clock.rise.input_edge, clock.fall.input_edge) == ("rise", "rise")
    assert clock.ratio == pytest.approx(434.137 / 374.544)


@pytest.mark.parametrize("name, message", [("flop_unfinished.log", "did not finish"),
                                           ("flop_failed_measure.log", "cannot read")])
def test_incomplete_flop_output_fails(name, message):
    with pytest.raises(RiseFallError, match=message):
        rise_fall.parse_output((CASES / name).read_text(), flop_cases())


def test_flop_left_at_the_wrong_level_after_a_clock_edge_fails():
    values = rise_fall.parse_output((CASES / "flop_wrong_level.log").read_text(), flop_cases())
    with pytest.raises(RiseFallError, match="Q sits at 3.300 V after its CLK rises with side D:0 for fall"):
        rise_fall.measured(values, flop_cases(), 3.3)


@pytest.mark.parametrize("share, passes", [(0.9003, True), (0.8997, False)], ids=["within", "just_past"])
def test_flop_level_at_the_settled_limit(share, passes):
    all_cases = flop_cases()
    values = rise_fall.parse_output((CASES / "flop_good.log").read_text(), all_cases)
    values[(2, "rise_level")] = share * 3.3
    if passes:
        assert rise_fall.measured(values, all_cases, 3.3)[1].rise.delay > 0
    else:
        with pytest.raises(RiseFallError, match="sits at 2.969 V"):
            rise_fall.measured(values, all_cases, 3.3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["inverter_first", "flop_first"])
def test_flop_ratio_is_its_own_output_figure(order):
    inverter, clock = flop_cases()
    candidates = [result(100, 110, case=inverter), result(130, 100, case=clock)]
    lines = rise_fall.report_lines([candidates[i] for i in order])
    assert figures(lines) == {"INV_1_Y_ratio": pytest.approx(100 / 110), "DFFDICE_1_Q_ratio": pytest.approx(1.3)}
    assert any(line.startswith("worst of DFFDICE_1 Q: arc DFFDICE_1 CLK->Q rising_edge side D:0 for fall, "
                               "D:1 for rise ") for line in lines)


def test_flop_record_gives_each_clock_edge_its_data():
    _, clock = flop_cases()
    settings = rise_fall.Settings(Path("h"), Path("n"), Path("f"), "tt", 3.3, 25, "tt")
    [found] = rise_fall.record([result(120, 100, case=clock)], settings)["arcs"]
    assert (found["cell"], found["input"], found["timing_type"], found["side"]) == (
        "DFFDICE_1", "CLK", "rising_edge", {})
    assert (found["rise"]["side"], found["fall"]["side"]) == ({"D": 1}, {"D": 0})


def test_flop_missing_its_clock_port_fails():
    ports = {**FLOP_PORTS, "DFFDICE_1": ("D", "VGND", "VNB", "VPB", "VPWR", "Q")}
    with pytest.raises(RiseFallError, match="DFFDICE_1 in the netlist has no port CLK"):
        rise_fall.cases(CELLS, ports)


def test_flop_bench_agrees_with_a_plain_measure(tmp_path, capsys):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make and signoff extract signoff/woks.toml INV_1"
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(EXTRACTED.read_text() + SCHEMATIC.read_text())
    header = signoff_header(tmp_path)

    folder = tmp_path / "bench"
    assert rise_fall.main(environment(header, netlist, folder)) == 0
    printed = figures(capsys.readouterr().out.splitlines())
    _, clock = json.loads((folder / rise_fall.REPORT).read_text())["arcs"]

    cells = {"INV_1": EXTRACTED, "DFFDICE_1": SCHEMATIC}
    plain = plain_measure(tmp_path / "plain", header, cells, "dffdice_1_meas.sp",
                          ("tplh", "tphl", "q_before_fall", "q_before_rise"))
    # the flip-flop holds the other value up to each measured edge
    assert (plain["q_before_fall"], plain["q_before_rise"]) == (pytest.approx(3.3), pytest.approx(0, abs=1e-3))
    assert clock["rise"]["delay_ps"] == pytest.approx(plain["tplh"] * 1e12, rel=0.01)
    assert clock["fall"]["delay_ps"] == pytest.approx(plain["tphl"] * 1e12, rel=0.01)
    assert printed["DFFDICE_1_Q_ratio"] == pytest.approx(plain["tplh"] / plain["tphl"], rel=0.01)
