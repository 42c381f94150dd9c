# ---------------------------------------------------------------------------------------------------------------
# test_hardening.py                     cost of the DICE latch over the plain latch
# ---------------------------------------------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest

from woks import hardening, logic
from woks.characterize.jobs import CharacterizeError, Corner, Edge

ROOT      = Path(__file__).parent.parent
EXTRACTED = ROOT / "build" / "extracted"
LIBERTY   = ROOT / "lib" / "woks__tt_025C_3v30.lib"
CELLS     = logic.load()
TT        = Corner("tt", "tt", 3.3, 25)


def edge(output_rising, delay_ps=500.0, energy_fj=400.0, length_ns=2.0, input_rising=True, state=None):
    return Edge(input_rising, output_rising, delay_ps * 1e-12, 100e-12, energy_fj * 1e-15, 0.0, length_ns * 1e-9,
                state)


# DLXDICE_1 leaks 60 pW in each of its six states
LEAKAGE = {"DLXDICE_1": [60e-12] * 6}


def figures(data_edges, write_edges, tmp_path):
    items = hardening.work(CELLS["DLXDICE_1"], tmp_path / "DLXDICE_1.spice", TT, tmp_path)
    return hardening.cost(CELLS["DLXDICE_1"], TT, 46.886, items,
                          [LEAKAGE, [data_edges], [(write_edges, [])]])


def writes(rise_fj=450.0, fall_fj=380.0):
    return [edge(True, energy_fj=rise_fj, state=(("D", 1),)), edge(False, energy_fj=fall_fj, state=(("D", 0),))]


def test_cost_takes_each_edge_by_the_sense_of_q(tmp_path):
    found = figures([edge(True, 503.0), edge(False, 604.0, input_rising=False)], writes(), tmp_path)
    assert (found.data_rise, found.data_fall) == (pytest.approx(503e-12), pytest.approx(604e-12))
    assert found.leakage == pytest.approx(60e-12)


def test_energy_per_write_is_the_liberty_internal_energy(tmp_path):
    found = figures([edge(True), edge(False, input_rising=False)], writes(), tmp_path)
    load_energy = hardening.POINT.load * 3.3 ** 2
    leak = 60e-12 * 2e-9
    assert found.write == pytest.approx((450e-15 - load_energy - leak + 380e-15 - leak) / 2)


def test_data_arc_that_switches_q_one_way_is_an_error(tmp_path):
    with pytest.raises(CharacterizeError, match="both ways"):
        figures([edge(True), edge(True, input_rising=False)], writes(), tmp_path)


def test_one_opening_is_an_error(tmp_path):
    with pytest.raises(CharacterizeError, match="1 openings measured"):
        figures([edge(True), edge(False, input_rising=False)], writes()[:1], tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_ratios_keep_the_hardened_cell_over_the_plain_one(order):
    plain = hardening.Cost("LATCH_REF", "tt", 60.0, 400e-12, 500e-12, 200e-15, 50e-12)
    hardened = hardening.Cost("DLXDICE_1", "tt", 45.0, 500e-12, 600e-12, 400e-15, 75e-12)
    line, = hardening.ratio_lines([plain, hardened][::order], "LATCH_REF", "DLXDICE_1")
    assert line == ("tt DLXDICE_1 over LATCH_REF: area 0.750, D to Q 1.250 / 1.200, energy per write 2.000, "
                    "leakage 1.500")


def test_ratio_without_the_plain_cell_is_an_error():
    hardened = hardening.Cost("DLXDICE_1", "tt", 45.0, 500e-12, 600e-12, 400e-15, 75e-12)
    with pytest.raises(CharacterizeError, match="both LATCH_REF and DLXDICE_1"):
        hardening.ratio_lines([hardened], "LATCH_REF", "DLXDICE_1")


def test_missing_netlist_is_an_error(tmp_path):
    with pytest.raises(CharacterizeError, match="no extracted netlist"):
        hardening.compare(["LATCH_REF", "DLXDICE_1"], [TT], tmp_path, tmp_path, tmp_path / "work", 1)


def test_cell_that_is_not_a_latch_is_an_error(tmp_path):
    with pytest.raises(CharacterizeError, match="INV_1 is not a latch"):
        hardening.compare(["INV_1", "DLXDICE_1"], [TT], tmp_path, tmp_path, tmp_path / "work", 1)


def test_one_cell_fails(capsys):
    assert hardening.main(["DLXDICE_1"]) == 1
    assert "plain latch and the hardened one" in capsys.readouterr().err


def liberty_delays(cell, related):
    """cell_rise and cell_fall of the Liberty at 0.2 ns and 10 fF, the fourth row and column of its tables."""
    text = LIBERTY.read_text()
    block = text[text.index(f'cell ("{cell}")'):]
    block = block[block.index(f'related_pin : "{related}"'):]
    found = {}
    for name in ("cell_rise", "cell_fall"):
        table = re.search(name + r"\s*\([^)]*\)\s*\{.*?values\s*\((.*?)\);", block, re.S).group(1)
        rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', table)]
        found[name] = rows[3][3] * 1e-9
    return found


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_dice_data_delay_is_the_liberty_figure(tmp_path):
    netlist = EXTRACTED / "DLXDICE_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make first")
    items = hardening.work(CELLS["DLXDICE_1"], netlist, TT, tmp_path)[:2]
    leakage, data = hardening.run.run_all(items, 2)
    edges = {item.output_rising: item.delay for item in data[0]}
    expected = liberty_delays("DLXDICE_1", "D")
    assert edges[True] == pytest.approx(expected["cell_rise"], rel=0.005)
    assert edges[False] == pytest.approx(expected["cell_fall"], rel=0.005)
