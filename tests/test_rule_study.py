# ---------------------------------------------------------------------------------------------------------------
# test_rule_study.py                    rule study copies, judging and pending rows
# ---------------------------------------------------------------------------------------------------------------

import pytest

from woks import drc, rule_study
from woks import rules as rule_table
from woks.deck import Marker
from woks.exhibits import EXHIBITS, framed
from woks.rule_study import Copies, StudyError

RULES = rule_table.load()


def report(cell, *rules):
    findings = [drc.Finding(rule, f"message ({rule})", ((0, 0, 1, 1),)) for rule in rules]
    return drc.Report(cell, len(findings), findings)


def copies_of(row):
    copies = Copies()
    copies.drawn[row] = (f"{row}_nominal", f"{row}_shrunk")
    return copies


def magic_judge(row, nominal, shrunk, known=None):
    entry = RULES[row]
    magic = {f"{row}_nominal": nominal, f"{row}_shrunk": shrunk}
    return rule_study.judge(entry, copies_of(row), magic=magic, known=known or {entry.rule})


# ---- copies ----------------------------------------------------------------------------------------------------

def test_every_row_has_an_exhibit():
    assert set(EXHIBITS) == set(RULES.rows)


def test_grid_row_shrinks_one_step():
    shrunk = rule_study.shrunk_rules(RULES, "licon_size")
    assert shrunk.licon_size == pytest.approx(RULES.licon_size - 0.005)
    assert shrunk.licon_spacing == RULES.licon_spacing


def test_area_row_loses_one_step_of_length():
    nominal = EXHIBITS["li_area"].draw(RULES).boxes("li1")[0]
    shrunk = EXHIBITS["li_area"].draw(rule_study.shrunk_rules(RULES, "li_area")).boxes("li1")[0]
    assert nominal.height - shrunk.height == pytest.approx(0.005)
    assert nominal.width * nominal.height >= RULES.li_area - 1e-9
    assert shrunk.width * shrunk.height < RULES.li_area


def test_area_row_without_side_fails(monkeypatch):
    exhibit = EXHIBITS["met1_area"]
    monkeypatch.setitem(EXHIBITS, "met1_area", exhibit.__class__(exhibit.row, exhibit.oxide, exhibit.draw,
                                                                 exhibit.about, side=""))
    with pytest.raises(StudyError, match="fixed side"):
        rule_study.shrunk_rules(RULES, "met1_area")


def test_unchanged_copy_is_found():
    copies = rule_study.draw_copies(RULES)
    assert "diff_gate_extension" in copies.unchanged
    assert "licon_size" in copies.drawn
    assert {"frame_thick", "frame_thin"} <= set(copies.cells)


def test_frame_sits_left_of_the_exhibit():
    exhibit = EXHIBITS["licon_size"].draw(RULES)
    copy = framed(RULES, "thick", exhibit)
    taps = sorted(copy.boxes("tap"), key=lambda box: box.x0)
    assert taps[0].x1 < exhibit.bbox().x0
    assert copy.boxes("hvi")[-1].contains(copy.bbox("diff"))


def test_copy_too_large_for_the_deck_grid_fails(tmp_path):
    from woks.exhibits import wire

    limit = rule_study.PITCH - 2 * rule_study.MARGIN
    fits = {"fits": wire("met1", 0, 0, 0.14, limit)}
    places = rule_study.write_grid(fits, ["fits"], tmp_path / "fits.gds")
    assert places["fits"][3] - places["fits"][1] == pytest.approx(limit)
    wide = {"wide": wire("met1", 0, 0, 0.14, limit + 0.005)}
    with pytest.raises(StudyError, match="does not fit"):
        rule_study.write_grid(wide, ["wide"], tmp_path / "wide.gds")


# ---- judging ---------------------------------------------------------------------------------------------------

def test_magic_row_passes_when_shrunk_raises():
    outcome = magic_judge("licon_size", report("n"), report("s", "licon.1", "li.1"))
    assert outcome.passed
    assert (outcome.nominal, outcome.shrunk) == (0, 2)


def test_magic_row_with_a_dirty_nominal_copy_misses():
    outcome = magic_judge("licon_size", report("n", "nwell.1"), report("s", "licon.1"))
    assert not outcome.passed
    assert "not clean" in outcome.reason


def test_magic_row_raising_another_rule_misses():
    outcome = magic_judge("licon_size", report("n"), report("s", "licon.14"))
    assert not outcome.passed
    assert "does not raise licon.1" in outcome.reason


def test_joined_magic_rule_counts():
    outcome = magic_judge("via_spacing", report("n"), report("s", "via.2 - 2 * via.4a"))
    assert outcome.passed


def test_rule_missing_from_the_tech_file_misses():
    outcome = magic_judge("licon_size", report("n"), report("s", "licon.1"), known={"licon.2"})
    assert not outcome.passed
    assert "not a rule of the Magic tech file" in outcome.reason


def test_unchanged_and_undrawn_rows_miss():
    copies = Copies(unchanged={"diff_gate_extension"})
    outcome = rule_study.judge(RULES["diff_gate_extension"], copies, known={"poly.7"})
    assert not outcome.passed and "sets no drawn dimension" in outcome.reason
    outcome = rule_study.judge(RULES["tap_area"], Copies())
    assert not outcome.passed and "no primitive" in outcome.reason


def test_unchecked_row_misses_with_its_reason():
    outcome = rule_study.judge(RULES["hvntm_ndiff_enclosure"], Copies())
    assert not outcome.passed
    assert outcome.deck == "none"
    assert outcome.reason == RULES["hvntm_ndiff_enclosure"].unchecked


@pytest.mark.parametrize("markers, passed", [
    ([Marker("hvntm.1", (0, 0, 1, 1))], True),
    ([Marker("hvntm.2", (0, 0, 1, 1))], False),
    ([], False),
])
def test_deck_row(markers, passed):
    deck = {"hvntm_width_nominal": [], "hvntm_width_shrunk": markers}
    outcome = rule_study.judge(RULES["hvntm_width"], copies_of("hvntm_width"), deck=deck)
    assert outcome.deck == "KLayout"
    assert outcome.passed is passed


def test_own_check_row():
    own = {"npc_licon_enclosure_nominal": 0, "npc_licon_enclosure_shrunk": 1}
    assert rule_study.judge(RULES["npc_licon_enclosure"], copies_of("npc_licon_enclosure"), own=own).passed
    own = {"npc_licon_enclosure_nominal": 1, "npc_licon_enclosure_shrunk": 2}
    assert not rule_study.judge(RULES["npc_licon_enclosure"], copies_of("npc_licon_enclosure"), own=own).passed


def test_markers_are_placed_by_their_box():
    markers = [Marker("a", (0, 0, 1, 1)), Marker("b", (20, 20, 21, 21)), Marker("c", (5.9, 0, 6.5, 1))]
    assert [marker.rule for marker in rule_study.markers_in(markers, (2, 0, 5, 1))] == ["a", "c"]
    assert [marker.rule for marker in rule_study.markers_in(markers, (2, 0, 4.85, 1))] == ["a"]
    assert [marker.rule for marker in rule_study.markers_in(list(reversed(markers)), (2, 0, 5, 1))] == ["c", "a"]


# ---- pending rows ----------------------------------------------------------------------------------------------

def outcomes(**passed):
    return [rule_study.Outcome(row, 0.1, "x.1", "Magic", passed=value) for row, value in passed.items()]


def test_pending_agrees():
    assert rule_study.pending_mismatch(outcomes(a=True, b=False), {"b"}) == ([], [])


def test_pending_without_a_miss_and_with_a_pass():
    assert rule_study.pending_mismatch(outcomes(a=True, b=False), {"a"}) == (["b"], ["a"])
    assert rule_study.pending_mismatch(outcomes(b=False, a=True), {"a"}) == (["b"], ["a"])


def test_pending_row_of_no_rule_is_stale():
    assert rule_study.pending_mismatch(outcomes(a=True), {"nokit_row"}) == ([], ["nokit_row"])


def test_pending_rows_are_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("woks:routed  not yet\nrules:tap_area  no exhibit\n\nrules:npc_width  never drawn\n")
    assert rule_study.pending_rows(path) == {"tap_area", "npc_width"}
    with pytest.raises(StudyError, match="cannot be read"):
        rule_study.pending_rows(tmp_path / "none")


# ---- tech file and command line --------------------------------------------------------------------------------

def test_tech_file_rules_are_read():
    known = rule_study.magic_rules()
    assert {"licon.1", "diff/tap.17", "diff/tap.19", "nwell.8"} <= known
    assert "hvntm.6a" not in known


def test_missing_or_wrong_tech_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rule_study, "TECH", tmp_path / "none.tech")
    with pytest.raises(StudyError, match="cannot be read"):
        rule_study.magic_rules()
    wrong = tmp_path / "wrong.tech"
    wrong.write_text("tech\n  format 35\nend\n")
    monkeypatch.setattr(rule_study, "TECH", wrong)
    with pytest.raises(StudyError, match="no drc section"):
        rule_study.magic_rules()


def test_study_without_magic_exits_two(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    code = rule_study.main(["--out", str(tmp_path / "out"), "--report", str(tmp_path / "study.rst")])
    assert code == 2
    assert "magic is not on PATH" in capsys.readouterr().out
    assert not (tmp_path / "study.rst").exists()


def test_report_holds_every_row():
    results = outcomes(licon_size=True, tap_area=False)
    text = rule_study.rst(results, {"thick": 0, "thin": 0})
    assert "``licon_size``" in text and "``tap_area``" in text
    assert "Generated by ``make rules``" in text
    assert not any(line != line.rstrip() for line in text.splitlines())
