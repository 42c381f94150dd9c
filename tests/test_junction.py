# ---------------------------------------------------------------------------------------------------------------
# test_junction.py                      junction row, results of both decks, verdict
# ---------------------------------------------------------------------------------------------------------------

import shutil
from pathlib import Path

import gdstk
import pytest

from woks import junction
from woks.deck import Marker
from woks.drc import Finding, Report
from woks.junction import JunctionError, Result


ROOT  = Path(__file__).parent.parent
GDS   = ROOT / "build" / "gds"

WIDTHS = {"INV_1": 1.44, "TAP": 2.4, "FILL1": 0.48, "FILL4": 1.92}


# -- helpers ----------------------------------------------------------------------------------------------------

def write_cells(folder, widths=WIDTHS, height=junction.HEIGHT):
    """Bare cells holding an outline and a VPWR label on the top edge."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, width in widths.items():
        library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        cell = library.new_cell(name)
        cell.add(gdstk.rectangle((0, 0), (width, height), layer=235, datatype=4))
        cell.add(gdstk.Label("VPWR", (width / 2, height), layer=68, texttype=5))
        library.write_gds(str(folder / f"{name}.gds"))
    return folder


# -- results of both decks --------------------------------------------------------------------------------------

LI   = Marker("li.1", (1.0, 0.0, 1.1, 2.0))
M1   = Marker("m1.1", (0.0, 0.0, 0.1, 2.0))
M1_B = Marker("m1.1", (5.0, 0.0, 5.1, 2.0))


@pytest.mark.parametrize("markers", [[LI, M1, M1_B], [M1_B, M1, LI]], ids=["li_first", "m1_first"])
def test_klayout_result_ranks_the_most_frequent_rule_first(markers):
    result = junction.klayout_result(markers)
    assert result.tool == "klayout"
    assert result.count == 3
    assert result.names == ["m1.1", "li.1"]
    assert not result.passed


def test_klayout_result_without_markers_passes():
    assert junction.klayout_result([]) == Result("klayout", 0, [])


TAP_17 = Finding("diff/tap.17", "N-well overlap of P-Diffusion < 0.33um (diff/tap.17)",
                 ((0.0, 0.0, 1.0, 1.0), (2.0, 0.0, 3.0, 1.0), (4.0, 0.0, 5.0, 1.0)))
LU_3   = Finding("LU.3", "P-diff distance to N-tap must be < 15.0um (LU.3)", ((0.0, 2.0, 1.0, 3.0),))


@pytest.mark.parametrize("findings", [[TAP_17, LU_3], [LU_3, TAP_17]], ids=["tap_first", "lu_first"])
def test_magic_result_ranks_rules_by_boxes(findings):
    result = junction.magic_result(Report("JUNCTION", 2, findings))
    assert result == Result("magic", 2, ["diff/tap.17", "LU.3"])
    assert "diff/tap.17, LU.3" in result.line()


def test_magic_result_keeps_the_total():
    assert junction.magic_result(Report("JUNCTION", 0, [])).passed
    assert junction.magic_result(Report("JUNCTION", 7, [LU_3])).count == 7


# -- verdict ----------------------------------------------------------------------------------------------------

CLEAN = [Result("klayout", 0), Result("magic", 0)]


def test_verdict_passes_only_when_both_clean():
    assert junction.verdict(CLEAN, {}) == (0, "junction: PASS")


def test_verdict_violation_exits_one():
    code, line = junction.verdict([Result("klayout", 0), Result("magic", 5, ["diff/tap.17"])], {})
    assert code == 1
    assert line == "junction: FAIL magic 5 violations"


def test_verdict_error_outranks_violation():
    code, line = junction.verdict([Result("magic", 5, ["diff/tap.17"])], {"klayout": "exit status 1"})
    assert code == 2
    assert line.startswith("junction: FAIL klayout: exit status 1")


def test_verdict_tool_that_never_ran_is_an_error():
    code, line = junction.verdict([Result("klayout", 0)], {})
    assert code == 2
    assert "magic: did not run" in line


# -- building the row -------------------------------------------------------------------------------------------

def test_row_abuts_and_shares_rails(tmp_path):
    gds = junction.build_row(write_cells(tmp_path / "gds"), tmp_path / "out" / "junction.gds")
    tops = gdstk.read_gds(str(gds)).top_level()
    assert [cell.name for cell in tops] == ["JUNCTION"]

    outlines = sorted(tuple(round(value, 3) for corner in polygon.bounding_box() for value in corner)
                      for polygon in tops[0].get_polygons(layer=235, datatype=4))
    width = sum(WIDTHS[name] for name in junction.ROW)
    test_row = [box for box in outlines if box[0] < width]
    assert len(test_row) == 3 * len(junction.ROW)
    for bottom in (-4.07, 0.0, 4.07):
        row = sorted(box for box in test_row if box[1] == bottom)
        assert [box[0] for box in row[1:]] == [box[2] for box in row[:-1]]
        assert (row[0][0], round(row[-1][2], 3)) == (0.0, round(width, 3))

    # diagonal pair sharing VGND
    start = round(width + junction.DIAGONAL_GAP, 3)
    for bottom in (-4.07, 0.0):
        row = sorted(box for box in outlines if box[0] >= start and box[1] == bottom)
        assert [box[0] for box in row[1:]] == [box[2] for box in row[:-1]]
        assert (row[0][0], row[-1][2]) == (start, round(start + junction.DIAGONAL_SITES * junction.SITE, 3))

    rails = sorted({round(label.origin[1], 3) for label in tops[0].labels if label.text == "VPWR"})
    assert rails == [-4.07, 4.07]


def test_row_rejects_missing_outline(tmp_path):
    folder = write_cells(tmp_path / "gds")
    library = gdstk.Library("TAP", unit=1e-6, precision=1e-9)
    library.new_cell("TAP").add(gdstk.rectangle((0, 0), (2.4, 4.07), layer=68, datatype=20))
    library.write_gds(str(folder / "TAP.gds"))
    with pytest.raises(JunctionError, match="outline"):
        junction.build_row(folder, tmp_path / "junction.gds")


def test_cli_without_tools_exits_two(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    code = junction.main(["--gds", str(write_cells(tmp_path / "gds")), "--out", str(tmp_path / "out")])
    lines = capsys.readouterr().out.splitlines()
    assert code == 2
    assert lines[-1].startswith("junction: FAIL")
    assert "klayout: klayout is not on PATH" in lines[-1]
    assert "magic: magic is not on PATH" in lines[-1]


# -- real cells through both decks ------------------------------------------------------------------------------

def test_real_row_runs_both_decks(tmp_path, capsys):
    for name in dict.fromkeys(junction.ROW):
        assert (GDS / f"{name}.gds").is_file(), f"no {GDS / name}.gds: run make gds"
    for tool in junction.TOOLS:
        assert shutil.which(tool), f"{tool} is not on PATH"

    # Whether the row is clean belongs to the cells, so only ask that both decks ran and were read.
    code = junction.main(["--gds", str(GDS), "--out", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert code in (0, 1), lines
    assert lines[0].startswith("klayout: ") and "violations" in lines[0]
    assert lines[1].startswith("magic: ") and "violations" in lines[1]
    assert (tmp_path / "klayout.lyrdb").is_file()
    assert (tmp_path / "magic.log").is_file()
