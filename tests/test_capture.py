# ---------------------------------------------------------------------------------------------------------------
# test_capture.py                       flip-flop capture bench
# ---------------------------------------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from woks import capture
from woks.capture import CaptureError

from bench_header import signoff_header

ROOT      = Path(__file__).parent.parent
CASES     = ROOT / "tests" / "cases" / "capture"
SCHEMATIC = ROOT / "cdl" / "DFFDICE_1.cdl"
VDD       = 3.3
SLEW      = 0.5e-9
NODES     = (*capture.MASTER, *capture.SLAVE)


# ---- helpers ---------------------------------------------------------------------------------------------------

@pytest.fixture
def short(monkeypatch):
    """The log cases hold two edges, a capture of 1 and then of 0."""
    monkeypatch.setattr(capture, "SEQUENCE", (1, 0))


def read(name, vdd=VDD):
    return capture.parse_output((CASES / name).read_text(), SLEW, vdd)


def judged(name, vdd=VDD):
    return capture.judge(read(name, vdd), SLEW, vdd)


def figures(lines):
    found = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def rails(slew=SLEW, vdd=VDD):
    """Values of a clean run of the bench's own sequence, every node at its rail."""
    values = {(0, "supply"): vdd, (0, "slew"): slew}
    for number in range(len(capture.SEQUENCE)):
        for key, _, held, _, _, _ in capture.checks(number, slew):
            values[(number, key)] = held * vdd
    for number, _ in capture.transitions():
        values[(number, "delay")] = 500e-12
    return values


def environment(header, netlist, folder, corner="tt", vdd=VDD, temp=25):
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
            "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp),
            "SIGNOFF_PROCESS": corner}


# ---- stimulus --------------------------------------------------------------------------------------------------

def test_sequence_covers_both_values_both_transitions_and_a_held_edge():
    sequence = capture.SEQUENCE
    assert sequence.count(0) >= 2 and sequence.count(1) >= 2
    assert {rising for _, rising in capture.transitions()} == {True, False}
    assert any(value == previous for previous, value in zip(sequence, sequence[1:]))


@pytest.mark.parametrize("slew", capture.SLEWS)
def test_data_moves_in_the_high_phase_away_from_every_clock_ramp(slew):
    half = capture.ramp(slew) / 2
    for number in range(len(capture.SEQUENCE) - 1):
        opened, closed = capture.high_phase(number, slew)
        moment = capture.edge(number) + capture.MOVE
        assert opened + 1e-9 < moment and moment + capture.DATA_RAMP + 1e-9 < closed
        assert closed == pytest.approx(capture.edge(number) + capture.PERIOD / 2 - half)


@pytest.mark.parametrize("slew", capture.SLEWS)
def test_nodes_are_read_after_the_rising_ramp_and_before_the_next(slew):
    for number in range(len(capture.SEQUENCE)):
        last = capture.before(number, slew)
        assert capture.edge(number) + capture.ramp(slew) / 2 < capture.edge(number) + capture.SETTLE < last
        assert last < capture.edge(number + 1) - capture.ramp(slew) / 2
    assert capture.stop(0.5e-9) == pytest.approx(capture.edge(len(capture.SEQUENCE)) - capture.ramp(0.5e-9) / 2)


def test_clock_ramps_are_straight_and_centred_on_each_edge():
    points = capture.clock_points(0.6e-9)
    assert points[:5] == [(0.0, "0"), (pytest.approx(4.5e-9), "0"), (pytest.approx(5.5e-9), "{vdd}"),
                          (pytest.approx(9.5e-9), "{vdd}"), (pytest.approx(10.5e-9), "0")]


def test_data_moves_only_where_the_sequence_changes(monkeypatch):
    monkeypatch.setattr(capture, "SEQUENCE", (0, 1, 1, 0))
    assert capture.data_points() == [(0.0, "0"), (pytest.approx(7.5e-9), "0"), (pytest.approx(7.6e-9), "{vdd}"),
                                     (pytest.approx(27.5e-9), "{vdd}"), (pytest.approx(27.6e-9), "0")]


def test_deck_drives_the_ports_in_netlist_order_with_a_fixed_step():
    ports = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")
    text = capture.deck("tt", VDD, Path("header.spice"), Path("netlist.spice"), ports, 0.1e-9)
    lines = text.splitlines()
    assert lines[0] == "* DFFDICE_1 capture at a CLK slew of 0.1 ns, corner tt"
    assert "Xdut clk d 0 0 vdd vdd q DFFDICE_1" in lines
    assert "Cload q 0 1e-14" in lines
    assert f"tran 1e-11 {capture.stop(0.1e-9):.6g} 0 1e-11" in lines
    assert "meas tran e1_s3_extreme min v(xdut.s3) from=1.9e-08 to=2.49067e-08" in lines
    assert "meas tran e1_m2_extreme max v(xdut.m2) from=1.50833e-08 to=1.99167e-08" in lines
    assert "meas tran e1_q_before find v(q) at=2.49067e-08" in lines
    assert lines[-4:] == ['echo "CAPTURE_DONE"', "quit", ".endc", ".end"]


def test_master_is_read_ahead_of_the_next_edge_with_the_next_value(short):
    found = {key: held for key, _, held, _, _, _ in capture.checks(0, SLEW)}
    assert (found["m1_after"], found["m1_before"], found["m1_extreme"]) == (1, 0, 1)
    assert (found["s1_after"], found["s1_before"], found["s1_extreme"]) == (1, 1, 1)
    assert (found["q_after"], found["q_before"]) == (1, 1)
    assert (found["m2_after"], found["m2_before"], found["s2_before"]) == (0, 1, 0)


# ---- netlist ---------------------------------------------------------------------------------------------------

def test_schematic_holds_every_storage_node():
    ports, nets = capture.cell_nets(SCHEMATIC.read_text())
    assert ports == ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")
    capture.check_cell(ports, nets)


def test_lower_case_nets_of_an_extracted_netlist_are_found():
    text = re.sub(r"\b([MS][1-4])\b", lambda match: match.group(1).lower(), SCHEMATIC.read_text())
    capture.check_cell(*capture.cell_nets(text))


@pytest.mark.parametrize("node", NODES)
def test_netlist_without_a_storage_node_fails(node):
    text = re.sub(rf"\b{node}\b", "N9", SCHEMATIC.read_text())
    with pytest.raises(CaptureError, match=f"no storage node {node},"):
        capture.check_cell(*capture.cell_nets(text))


def test_netlist_without_the_flip_flop_fails():
    with pytest.raises(CaptureError, match="DFFDICE_1 is not in the netlist"):
        capture.cell_nets(SCHEMATIC.read_text().replace("DFFDICE_1", "DLXDICE_1"))


def test_flip_flop_without_an_end_fails():
    with pytest.raises(CaptureError, match="no .ends"):
        capture.cell_nets(SCHEMATIC.read_text().replace(".ENDS", ""))


@pytest.mark.parametrize("ports, message", [
    (("CLK", "D", "VGND", "VNB", "VPB", "VPWR"), "no port Q"),
    (("CLK", "D", "RESET", "VGND", "VNB", "VPB", "VPWR", "Q"), "port RESET is neither")])
def test_flip_flop_with_other_ports_fails(ports, message):
    nets = {node.lower() for node in NODES}
    with pytest.raises(CaptureError, match=message):
        capture.check_cell(ports, nets)


def test_bench_refuses_to_run_without_a_storage_node(tmp_path, capsys):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(re.sub(r"\bS4\b", "N9", SCHEMATIC.read_text()))
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    folder = tmp_path / "run"
    assert capture.main(environment(header, netlist, folder)) == 1
    assert "no storage node S4" in capsys.readouterr().err
    assert not folder.exists()


# ---- ngspice output --------------------------------------------------------------------------------------------

def test_complete_output_is_read(short):
    result = judged("good.log")
    assert [(capture.value, capture.failed) for capture in result.captures] == [(1, False), (0, False)]
    assert result.fall == pytest.approx(589.807e-12)
    assert result.rise is None


def test_node_that_flips_and_is_pulled_back_fails(short):
    first, second = judged("pulled_back.log").captures
    assert first.wrong == [("s3_extreme", pytest.approx(1.18234), 1)]
    assert not second.failed


def test_value_leaking_through_the_slave_while_the_clock_is_low_fails(short):
    first, _ = judged("leak.log").captures
    assert [key for key, _, _ in first.wrong] == ["s2_before", "s2_extreme", "s4_before", "q_before"]


@pytest.mark.parametrize("name, failed", [("just_inside.log", (False, False)),
                                          ("just_beyond_high.log", (True, False)),
                                          ("just_beyond_low.log", (False, True))])
def test_node_at_the_rail_limits(short, name, failed):
    assert tuple(capture.failed for capture in judged(name).captures) == failed


@pytest.mark.parametrize("name, message", [("missing.log", "no s4_before for edge 1"),
                                           ("garbled.log", "cannot read"),
                                           ("failed_measure.log", "cannot read"),
                                           ("unfinished.log", "did not finish")])
def test_incomplete_output_fails(short, name, message):
    with pytest.raises(CaptureError, match=message):
        read(name)


def test_empty_output_fails(short):
    with pytest.raises(CaptureError, match="did not finish"):
        capture.parse_output("", SLEW, VDD)


def test_supply_other_than_the_corner_fails(short):
    with pytest.raises(CaptureError, match="VDD 3.3 V, the corner is at 3 V"):
        capture.judge(read("good.log", 3.0), SLEW, 3.0)


@pytest.mark.parametrize("share, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)],
                         ids=["slow_within", "slow_past", "fast_within", "fast_past"])
def test_clock_slew_at_its_limit(short, share, passes):
    values = read("good.log")
    values[(0, "slew")] = share * SLEW
    if passes:
        assert capture.judge(values, SLEW, VDD).fall > 0
    else:
        with pytest.raises(CaptureError, match="the bench asked for 500.0 ps"):
            capture.judge(values, SLEW, VDD)


# ---- delays and figures ----------------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(400e-12, 450e-12), (450e-12, 400e-12)], ids=["later_greater", "first_greater"])
def test_each_delay_is_the_greatest_of_its_edges(order):
    rises = [number for number, rising in capture.transitions() if rising]
    falls = [number for number, rising in capture.transitions() if not rising]
    assert len(rises) == 2 and len(falls) == 2
    values = rails()
    for number, delay in zip(rises, order):
        values[(number, "delay")] = delay
    for number, delay in zip(falls, order):
        values[(number, "delay")] = delay - 100e-12
    result = capture.judge(values, SLEW, VDD)
    assert (result.rise, result.fall) == (pytest.approx(450e-12), pytest.approx(350e-12))


def test_failures_are_counted_over_every_slew():
    results = []
    for slew in capture.SLEWS:
        values = rails(slew)
        if slew == 0.5e-9:
            values[(2, "s1_after")] = VDD
            values[(2, "s1_before")] = VDD
            values[(4, "m4_extreme")] = 0.5
        if slew == 1.5e-9:
            values[(1, "q_after")] = 0.0
        results.append(capture.judge(values, slew, VDD))
    lines = capture.report_lines(results)
    found = figures(lines)
    assert (found["capture_failures"], found["captures"]) == (3, 3 * len(capture.SEQUENCE))
    assert found["clk_q_rise_ps_slew_0p1"] == pytest.approx(500.0)
    assert set(found) == {"capture_failures", "captures"} | {
        f"clk_q_{edge}_ps_slew_{label}" for edge in ("rise", "fall") for label in ("0p1", "0p5", "1p5")}
    assert "capture slew 1.5 ns edge 1 D 1: wrong q_after 0.000 V (must be 1)" in lines


# ---- bench runs ------------------------------------------------------------------------------------------------

def test_missing_environment_fails(capsys):
    assert capture.main({}) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_failed_ngspice_run_fails(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    assert capture.main(environment(header, SCHEMATIC, tmp_path / "run")) == 1
    assert "ngspice exit status" in capsys.readouterr().err


def test_schematic_captures_at_every_slew(tmp_path, capsys):
    header = signoff_header(tmp_path)
    assert capture.main(environment(header, SCHEMATIC, tmp_path / "run")) == 0
    found = figures(capsys.readouterr().out.splitlines())
    assert (found["capture_failures"], found["captures"]) == (0, 3 * len(capture.SEQUENCE))
    for label in ("0p1", "0p5", "1p5"):
        assert 100 < found[f"clk_q_rise_ps_slew_{label}"] < 2000
        assert 100 < found[f"clk_q_fall_ps_slew_{label}"] < 2000
