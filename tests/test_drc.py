# ---------------------------------------------------------------------------------------------------------------
# test_drc.py                           Magic batch runner, log parser, fix order
# ---------------------------------------------------------------------------------------------------------------

import shutil
from pathlib import Path

import gdstk
import pytest

from woks import drc
from woks.drc import DrcError, Finding, Report


CASES    = Path(__file__).parent / "cases" / "drc"
FIXTURES = Path(__file__).parent / "fixtures"
UNIT     = 0.005          # um per Magic internal unit on sky130A
MET1     = (68, 20)

# narrow met1 strip of the real run, 0.04 um under met1.1
NARROW   = (3.0, 1.0, 3.1, 3.0)
MET1_MIN = 0.14


def case(name):
    return (CASES / name).read_text()


def finding(message):
    return Finding(drc.rule_of(message), message, ())


def write_gds(path):
    library = gdstk.Library("tiny", unit=1e-6, precision=1e-9)
    library.new_cell("CLEAN").add(gdstk.rectangle((0, 0), (1, 1), layer=MET1[0], datatype=MET1[1]))
    x0, y0, x1, y1 = NARROW
    library.new_cell("NARROW").add(gdstk.rectangle((x0, y0), (x1, y1), layer=MET1[0], datatype=MET1[1]))
    library.write_gds(str(path))
    return path


# ---- tutorial example ------------------------------------------------------------------------------------------

def test_tutorial_example_gives_two_spacing_findings():
    lines = (FIXTURES / "tutorial_drc_example.txt").read_text().splitlines()
    total, findings = drc.parse_findings(lines, UNIT, source="tutorial")

    assert total == 2
    assert [item.rule for item in findings] == ["met1.2", "met1.3b"]
    assert [item.kind for item in findings] == ["spacing", "spacing"]

    # {2020 0 2028 2000} is 10.1 to 10.14 um by 0 to 10 um at 0.005 um a unit
    assert findings[0].boxes == ((10.1, 0.0, 10.14, 10.0), (9.96, 0.0, 10.0, 10.0))
    assert findings[1].boxes == ((10.1, 0.0, 10.28, 10.0), (9.82, 0.0, 10.0, 10.0))


# ---- logs of drc.tcl -------------------------------------------------------------------------------------------

def test_clean_cell_passes():
    reports = drc.parse_log(case("clean.log"), ["TAP"])
    assert list(reports) == ["TAP"]
    assert reports["TAP"].passed
    assert reports["TAP"].total == 0
    assert reports["TAP"].findings == []


def test_findings_keep_rules_kinds_and_boxes():
    reports = drc.parse_log(case("findings.log"), ["INV_1", "TAP", "FAR"])
    inverter = reports["INV_1"]

    assert not inverter.passed
    assert inverter.total == 3
    assert [item.rule for item in inverter.findings] == ["nwell.4", "LU.3", "LU.2"]
    assert {item.kind for item in inverter.findings} == {"missing layer"}
    assert inverter.findings[0].boxes == ((-0.19, 1.34, 1.63, 4.26),)
    assert inverter.findings[1].boxes == ((0.185, 1.72, 0.47, 3.82), (0.97, 1.72, 1.255, 3.82))
    assert inverter.rule_names() == ["LU.2", "LU.3", "nwell.4"]
    assert reports["TAP"].passed


def test_far_box_is_exact_in_single_precision_scale():
    # SCALE 0.004999999888241291 times 1000020 units is 5000.0999 um unless the scale is rounded
    (finding_far,) = drc.parse_log(case("findings.log"), ["INV_1", "TAP", "FAR"])["FAR"].findings
    assert finding_far.boxes == ((5000.1, 5000.0, 5000.14, 5002.0),)


@pytest.mark.parametrize("name, cells, message", [
    ("garbled_boxes.log", ["FAR"],            r"cannot read boxes '\{1000020 1000000 1000028'"),
    ("no_total.log",      ["INV_1"],          r"INV_1: expected a TOTAL line"),
    ("no_end.log",        ["INV_1", "TAP"],   r"cell INV_1 has no END line"),
    ("missing_cell.log",  ["INV_1", "TAP"],   r"no report for TAP"),
    ("twice.log",         ["TAP"],            r"cell TAP is reported twice"),
    ("wrong_style.log",   ["TAP"],            r"Error: DRC style is drc\(fast\), not drc\(full\)"),
    ("no_scale.log",      ["TAP"],            r"cannot read the scale from \[\]"),
], ids=["garbled_boxes", "no_total", "no_end", "missing_cell", "twice", "wrong_style", "no_scale"])
def test_broken_log_raises(name, cells, message):
    with pytest.raises(DrcError, match=message):
        drc.parse_log(case(name), cells)


def test_crashed_run_without_error_line_raises():
    with pytest.raises(DrcError, match=r"no WOKS_DRC_DONE line, the run did not finish$"):
        drc.parse_log(case("crashed.log"), ["INV_1", "TAP"])


def test_crashed_run_names_its_error_line():
    with pytest.raises(DrcError, match=r"did not finish: Error: cell TAP was not read$"):
        drc.parse_log(case("crashed_error.log"), ["INV_1", "TAP"])


def test_wrong_style_with_closing_line_raises():
    text = case("clean.log").replace("STYLE drc(full)", "STYLE drc(fast)")
    with pytest.raises(DrcError, match=r"DRC style \['drc\(fast\)'\], not drc\(full\)"):
        drc.parse_log(text, ["TAP"])


def test_cell_not_asked_for_raises():
    with pytest.raises(DrcError, match="not asked for: FAR"):
        drc.parse_log(case("findings.log"), ["INV_1", "TAP"])


@pytest.mark.parametrize("scale, believable", [
    ("0.0005",  False),
    ("0.0006",  True),
    ("0.049",   True),
    ("0.05",    False),
])
def test_scale_limits(scale, believable):
    text = case("clean.log").replace("SCALE 0.004999999888241291", f"SCALE {scale}")
    if believable:
        assert drc.parse_log(text, ["TAP"])["TAP"].passed
    else:
        with pytest.raises(DrcError, match="not believable"):
            drc.parse_log(text, ["TAP"])


@pytest.mark.parametrize("scale", ["abc", "0.005\nSCALE 0.005"], ids=["garbled", "twice"])
def test_unreadable_scale_raises(scale):
    text = case("clean.log").replace("SCALE 0.004999999888241291", f"SCALE {scale}")
    with pytest.raises(DrcError, match="cannot read the scale"):
        drc.parse_log(text, ["TAP"])


# ---- findings of one cell --------------------------------------------------------------------------------------

WIDTH_LINES = ["Metal1 width < 0.14um (met1.1)", "{20 0 28 400}"]


@pytest.mark.parametrize("lines, message", [
    ([],                                          "no TOTAL line"),
    (["TOTAL=abc"],                               "cannot read TOTAL=abc"),
    (["TOTAL="],                                  "cannot read TOTAL="),
    (["TOTAL=0"] + WIDTH_LINES,                   "TOTAL=0 but findings listed for met1.1"),
    (["TOTAL=1", "No errors found."],             "TOTAL=1 but Magic listed no errors"),
    (["TOTAL=2"],                                 "TOTAL=2 but no finding listed"),
    (["TOTAL=1", WIDTH_LINES[0]],                 "has no line of boxes after it"),
    (["TOTAL=1", WIDTH_LINES[1], WIDTH_LINES[0]], "expected a message"),
    (["TOTAL=1", "Metal1 width < 0.14um", WIDTH_LINES[1]], "no rule name"),
], ids=["empty", "garbled_total", "empty_total", "zero_with_findings", "total_without_findings",
        "no_findings", "no_boxes", "boxes_first", "no_rule"])
def test_broken_findings_raise(lines, message):
    with pytest.raises(DrcError, match=message):
        drc.parse_findings(lines, UNIT)


def test_rule_is_last_parentheses():
    assert drc.rule_of("Diffusion (any) spacing < 0.27um (diff/tap.3)") == "diff/tap.3"
    assert drc.rule_of("MV N-diode spacing < 0.3um (hvntm.2 + 2 * hvntm.3)") == "hvntm.2 + 2 * hvntm.3"
    for message in ("no rule given", "Metal1 width < 0.14um ()"):
        with pytest.raises(DrcError, match="no rule name"):
            drc.rule_of(message)


@pytest.mark.parametrize("rule, names", [
    ("met1.3b",                      ("met1.3b",)),
    ("hvntm.2 + 2 * hvntm.3",        ("hvntm.2", "hvntm.3")),
    ("via.1a + 2 * via.4a",          ("via.1a", "via.4a")),
    ("met4.3 - via3.4",              ("met4.3", "via3.4")),
    ("rpm.3 + rpm.9 + hvntm.3",      ("rpm.3", "rpm.9", "hvntm.3")),
    ("diff/tap.20 + diff/tap.17,19", ("diff/tap.20", "diff/tap.17", "diff/tap.19")),
    ("nwell.5a, 7",                  ("nwell.5a", "nwell.7")),
    ("P+ poly.1a",                   ("poly.1a",)),
    ("denmos/depmos.2",              ("denmos/depmos.2",)),
    ("li.c1",                        ("li.c1",)),
    ("LU.2.1",                       ("LU.2.1",)),
])
def test_joined_rule_names_split(rule, names):
    assert Finding(rule, f"message ({rule})", ()).rules == names


def test_report_raises_each_joined_rule_only():
    joined = finding("MV N-diode spacing < 0.3um (hvntm.2 + 2 * hvntm.3)")
    deep = finding("N-diff distance to P-tap in deep nwell.must be < 15.0um (LU.2.1)")
    report = Report("CELL", 2, [joined, deep])
    assert report.raised("hvntm.2") and report.raised("hvntm.3") and report.raised("LU.2.1")
    assert not report.raised("hvntm.1")
    assert not report.raised("LU.2")


# ---- classes and fix order -------------------------------------------------------------------------------------

MISSING   = finding("All nwells must contain metal-connected N+ taps (nwell.4)")
ENCLOSURE = finding("N-well overlap of P-Diffusion < 0.18um (diff/tap.8)")
SPACING   = finding("Metal1 spacing < 0.14um (met1.2)")
WIDTH     = finding("Metal1 width < 0.14um (met1.1)")
OTHER     = finding("Only 90 degree angles permitted on poly (x.2)")


@pytest.mark.parametrize("message, kind", [
    (MISSING.message,                                          "missing layer"),
    ("P-diff distance to N-tap must be < 15.0um (LU.3)",       "missing layer"),
    (ENCLOSURE.message,                                        "enclosure"),
    ("Metal3 must surround MiM cap by 0.14um (capm.3)",        "enclosure"),
    ("Local interconnect overlap of diffusion contact < 0.08um in one direction (li.5)", "enclosure"),
    (SPACING.message,                                          "spacing"),
    ("Metal1 > 3um spacing to unrelated m1 < 0.28um (met1.3b)", "spacing"),
    (WIDTH.message,                                            "width"),
    ("Metal1 minimum area < 0.083um^2 (met1.6)",               "width"),
    (OTHER.message,                                            "other"),
    ("No bends in transistors (poly.11)",                      "other"),
])
def test_each_class(message, kind):
    assert drc.classify(message) == kind


@pytest.mark.parametrize("findings", [[WIDTH, SPACING], [SPACING, WIDTH]], ids=["width_first", "spacing_first"])
def test_two_classes_sort_the_same_in_both_orders(findings):
    assert drc.fix_order(findings) == [SPACING, WIDTH]


@pytest.mark.parametrize("findings", [[OTHER, WIDTH, SPACING, ENCLOSURE, MISSING],
                                      [MISSING, ENCLOSURE, SPACING, WIDTH, OTHER]], ids=["reversed", "in_order"])
def test_fix_order_is_missing_layer_enclosure_spacing_width(findings):
    assert [item.kind for item in drc.fix_order(findings)] == list(drc.FIX_ORDER)


@pytest.mark.parametrize("reverse", [False, True])
def test_one_class_sorts_by_rule(reverse):
    findings = [finding("Metal2 spacing < 0.14um (met2.2)"), SPACING]
    if reverse:
        findings.reverse()
    assert [item.rule for item in drc.fix_order(findings)] == ["met1.2", "met2.2"]


def test_report_lines_follow_fix_order():
    lines = Report("CELL", 2, [WIDTH, MISSING]).lines()
    assert lines[0] == "CELL: TOTAL=2"
    assert lines[1].split()[:3] == ["missing", "layer", "nwell.4"]
    assert lines[2].split()[:2] == ["width", "met1.1"]


# ---- script ----------------------------------------------------------------------------------------------------

def test_script_fills_every_field(tmp_path):
    text = drc.script(tmp_path / "tiny.gds", ["CLEAN", "NARROW"])
    assert "@" not in text
    assert f"gds read {{{(tmp_path / 'tiny.gds').resolve()}}}" in text
    assert "foreach cell {CLEAN NARROW}" in text
    assert "drc style drc(full)" in text
    assert 'puts "WOKS_DRC_DONE"' in text


@pytest.mark.parametrize("cell", ["A B", "A}", "1A", "", "A;quit"])
def test_script_rejects_cell_names_magic_cannot_take(tmp_path, cell):
    with pytest.raises(DrcError, match="cannot be passed to Magic"):
        drc.script(tmp_path / "tiny.gds", [cell])


def test_script_rejects_path_with_brace(tmp_path):
    with pytest.raises(DrcError, match="cannot be passed to Magic"):
        drc.script(tmp_path / "a}b" / "tiny.gds", ["CLEAN"])


# ---- running Magic ---------------------------------------------------------------------------------------------

def test_run_without_magic_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(DrcError, match="magic is not on PATH"):
        drc.run(write_gds(tmp_path / "tiny.gds"), ["CLEAN"], tmp_path / "out")


def test_run_missing_gds_raises(tmp_path):
    with pytest.raises(DrcError, match="tiny.gds: no such file"):
        drc.run(tmp_path / "tiny.gds", ["CLEAN"], tmp_path / "out")


def test_run_missing_magicrc_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(drc, "PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(DrcError, match="sky130A.magicrc: no such file"):
        drc.run(write_gds(tmp_path / "tiny.gds"), ["CLEAN"], tmp_path / "out")


def test_real_magic_finds_the_narrow_strip(tmp_path):
    assert shutil.which("magic"), "magic is not on PATH"
    reports = drc.run(write_gds(tmp_path / "tiny.gds"), ["CLEAN", "NARROW"], tmp_path / "out")

    assert reports["CLEAN"].passed
    assert reports["CLEAN"].findings == []

    narrow = reports["NARROW"]
    assert narrow.total == 1
    (width,) = narrow.findings
    assert (width.rule, width.kind) == ("met1.1", "width")

    # Magic marks the band from the drawn right edge to where a 0.14 um strip would end
    x0, y0, x1, y1 = NARROW
    assert width.boxes == ((x1, y0, round(x0 + MET1_MIN, 4), y1),)
    assert (tmp_path / "out" / "drc.log").is_file()


def test_real_magic_missing_cell_raises(tmp_path):
    with pytest.raises(DrcError, match="Error: cell ABSENT was not read"):
        drc.run(write_gds(tmp_path / "tiny.gds"), ["CLEAN", "ABSENT"], tmp_path / "out")


def test_real_magic_time_out_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(drc, "TIMEOUT", 0.01)
    with pytest.raises(DrcError, match="timed out"):
        drc.run(write_gds(tmp_path / "tiny.gds"), ["CLEAN"], tmp_path / "out")


def test_cli_exit_status(tmp_path, capsys):
    gds = write_gds(tmp_path / "tiny.gds")
    assert drc.main([str(gds), "CLEAN", "NARROW", "--out", str(tmp_path / "out")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "CLEAN: TOTAL=0"
    assert lines[-1] == "drc: FAIL NARROW"

    assert drc.main([str(tmp_path / "none.gds"), "CLEAN", "--out", str(tmp_path / "out")]) == 2
    assert capsys.readouterr().out.startswith("drc: error: ")
