# ---------------------------------------------------------------------------------------------------------------
# test_junction.py                      junction row, report parsers, verdict
# ---------------------------------------------------------------------------------------------------------------

import shutil
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import gdstk
import pytest

from woks import junction
from woks.junction import JunctionError, Result


CASES = Path(__file__).parent / "cases" / "junction"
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


def magic_case(name):
    return junction.parse_magic_log((CASES / name).read_text())


def reversed_items(source, target):
    tree = ElementTree.parse(source)
    items = tree.getroot().find("items")
    members = list(items)
    for item in members:
        items.remove(item)
    items.extend(reversed(members))
    tree.write(target, encoding="utf-8", xml_declaration=True)
    return target


# -- magic log --------------------------------------------------------------------------------------------------

def test_magic_clean_log_passes():
    result = magic_case("magic_clean.log")
    assert result.passed
    assert result.count == 0
    assert result.names == []


def test_magic_violations_fail_with_rule_names():
    result = magic_case("magic_violations.log")
    assert not result.passed
    assert result.count == 7
    assert result.names == ["diff/tap.17", "LU.3"]
    assert "diff/tap.17, LU.3" in result.line()


@pytest.mark.parametrize("name, message", [
    ("magic_no_total.log",       "TOTAL"),
    ("magic_crashed.log",        "JUNCTION_DONE"),
    ("magic_garbled_total.log",  "TOTAL=abc"),
])
def test_magic_broken_logs_raise(name, message):
    with pytest.raises(JunctionError, match=message):
        magic_case(name)


def test_magic_tcl_error_is_reported():
    with pytest.raises(JunctionError, match="DRC style is drc\\(fast\\)"):
        junction.parse_magic_log("STYLE drc(fast)\nError: DRC style is drc(fast), not drc(full)\n")


def test_rule_name_is_last_parentheses():
    assert junction.rule_name("All nwells must contain metal-connected N+ taps (nwell.4)") == "nwell.4"
    assert junction.rule_name("Diffusion (any) spacing < 0.27um (diff/tap.3)") == "diff/tap.3"
    assert junction.rule_name("no rule given") == "no rule given"


# -- klayout report ---------------------------------------------------------------------------------------------

def test_klayout_clean_report_passes():
    result = junction.parse_lyrdb(CASES / "klayout_clean.lyrdb")
    assert result.passed
    assert result.count == 0


@pytest.mark.parametrize("reverse", [False, True], ids=["li_first", "m1_first"])
def test_klayout_report_lists_both_rules(tmp_path, reverse):
    path = CASES / "klayout_two_rules.lyrdb"
    if reverse:
        path = reversed_items(path, tmp_path / "reversed.lyrdb")

    result = junction.parse_lyrdb(path)
    assert result.count == 2
    assert sorted(result.names) == ["li.1", "m1.1"]
    assert not result.passed


def test_klayout_missing_report_raises(tmp_path):
    with pytest.raises(JunctionError, match="no report"):
        junction.parse_lyrdb(tmp_path / "junction.lyrdb")


@pytest.mark.parametrize("text", [None, "klayout: DRC aborted\n"], ids=["truncated", "plain_text"])
def test_klayout_unreadable_report_raises(tmp_path, text):
    path = CASES / "klayout_truncated.lyrdb"
    if text is not None:
        path = tmp_path / "junction.lyrdb"
        path.write_text(text)
    with pytest.raises(JunctionError, match="cannot parse"):
        junction.parse_lyrdb(path)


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


# -- running a tool ---------------------------------------------------------------------------------------------

def test_run_missing_tool_raises(tmp_path):
    with pytest.raises(JunctionError, match="not on PATH"):
        junction.run(["nokit-drc"], tmp_path / "tool.log", tmp_path)


def test_run_nonzero_exit_raises(tmp_path):
    with pytest.raises(JunctionError, match="exit status 1"):
        junction.run(["false"], tmp_path / "tool.log", tmp_path)


def test_run_time_out_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(junction, "TIMEOUT", 0.2)
    with pytest.raises(JunctionError, match="timed out"):
        junction.run(["sleep", "5"], tmp_path / "tool.log", tmp_path)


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
    assert "klayout is not on PATH" in lines[-1]


# -- real cells through both decks ------------------------------------------------------------------------------

def real_tools_reason():
    if not (GDS / "INV_1.gds").is_file():
        return f"no {GDS / 'INV_1.gds'}: run python3 -m woks.build gds"
    missing = [tool for tool in junction.TOOLS if shutil.which(tool) is None]
    if missing:
        return f"not on PATH: {', '.join(missing)}"
    return ""


@pytest.mark.skipif(bool(real_tools_reason()), reason=real_tools_reason() or "tools present")
def test_real_row_runs_both_decks(tmp_path, capsys):
    # Whether the row is clean belongs to the cells, so only ask that both decks ran and were read.
    code = junction.main(["--gds", str(GDS), "--out", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert code in (0, 1), lines
    assert lines[0].startswith("klayout: ") and "violations" in lines[0]
    assert lines[1].startswith("magic: ") and "violations" in lines[1]
    assert (tmp_path / "junction.lyrdb").is_file()
