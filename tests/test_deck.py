# ---------------------------------------------------------------------------------------------------------------
# test_deck.py                          KLayout deck runner and marker places
# ---------------------------------------------------------------------------------------------------------------

import shutil
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import gdstk
import pytest

from woks import deck
from woks.deck import DeckError, Marker


CASES = Path(__file__).parent / "cases" / "deck"
MET1  = (68, 20)

# met1 strip 0.1 um wide, under the 0.14 um of m1.1
STRIP = (2.0, 1.0, 2.1, 3.0)


def write_gds(path, rectangles):
    library = gdstk.Library("tiny", unit=1e-6, precision=1e-9)
    cell = library.new_cell("TOP")
    for (x0, y0, x1, y1), (layer, datatype) in rectangles:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


def with_value(tmp_path, value):
    text = (CASES / "unreadable_value.lyrdb").read_text()
    path = tmp_path / "report.lyrdb"
    path.write_text(text.replace("label: ('VPWR',r0 1,4.07)", value))
    return path


def reversed_items(source, target):
    tree = ElementTree.parse(source)
    items = tree.getroot().find("items")
    members = list(items)
    for item in members:
        items.remove(item)
    items.extend(reversed(members))
    tree.write(target, encoding="utf-8", xml_declaration=True)
    return target


# ---- report ----------------------------------------------------------------------------------------------------

def test_clean_report_has_no_markers():
    assert deck.parse_lyrdb(CASES / "clean.lyrdb") == []
    assert deck.parse_lyrdb(CASES / "clean.lyrdb", top="JUNCTION") == []


def test_each_value_form_gives_its_box():
    markers = deck.parse_lyrdb(CASES / "forms.lyrdb", top="TOP")
    assert markers == [
        Marker("li.1",      (10.0, 0.0, 10.1, 3.0)),         # edge-pair with a bar
        Marker("m1.2",      (21.0, 0.0, 21.1, 1.0)),         # symmetric edge-pair with a slash
        Marker("m1.6",      (40.0, 0.0, 40.2, 0.2)),         # polygon
        Marker("difftap.1", (50.1, 0.0, 50.1, 1.0)),         # edge
        Marker("nwell.9",   (60.0, 0.0, 63.0, 3.0)),         # polygon with a hole
        Marker("m1.1",      (-71.25, -1.5, -70.0, 2.0)),     # box
        Marker("m1.2",      (79.9, 0.0, 80.0, 3.0)),         # two values
    ]


@pytest.mark.parametrize("reverse", [False, True], ids=["li_first", "m1_first"])
def test_two_rules_in_both_orders(tmp_path, reverse):
    path = CASES / "two_rules.lyrdb"
    if reverse:
        path = reversed_items(path, tmp_path / "reversed.lyrdb")

    markers = deck.parse_lyrdb(path)
    assert sorted(markers, key=lambda marker: marker.rule) == [Marker("li.1", (1.0, 0.0, 1.1, 2.0)),
                                                               Marker("m1.1", (0.0, 0.0, 0.1, 2.0))]


@pytest.mark.parametrize("value", [
    "polygon: (3,1;0,4;-2,0;1,-5;2,2)",
    "polygon: (2,2;1,-5;-2,0;0,4;3,1)",
    "box: (-2,-5;3,4)",
], ids=["polygon", "polygon_reversed", "box"])
def test_box_takes_extremes_in_any_order(tmp_path, value):
    (marker,) = deck.parse_lyrdb(with_value(tmp_path, value))
    assert marker.box == (-2.0, -5.0, 3.0, 4.0)


@pytest.mark.parametrize("first, second", [
    ("edge: (0,0;1,1)",  "edge: (5,-2;6,3)"),
    ("edge: (5,-2;6,3)", "edge: (0,0;1,1)"),
], ids=["near_first", "far_first"])
def test_values_of_one_item_unite_in_both_orders(tmp_path, first, second):
    (marker,) = deck.parse_lyrdb(with_value(tmp_path, f"{first}</value>\n    <value>{second}"))
    assert marker.box == (0.0, -2.0, 6.0, 3.0)


def test_exponent_is_read(tmp_path):
    (marker,) = deck.parse_lyrdb(with_value(tmp_path, "edge: (1e-05,-2.5E+01;0.5,0)"))
    assert marker.box == (1e-05, -25.0, 0.5, 0.0)


# ---- broken reports --------------------------------------------------------------------------------------------

def test_missing_report_raises(tmp_path):
    with pytest.raises(DeckError, match="no report"):
        deck.parse_lyrdb(tmp_path / "deck.lyrdb")


@pytest.mark.parametrize("text", [None, "klayout: DRC aborted\n"], ids=["truncated", "plain_text"])
def test_unreadable_report_raises(tmp_path, text):
    path = CASES / "truncated.lyrdb"
    if text is not None:
        path = tmp_path / "deck.lyrdb"
        path.write_text(text)
    with pytest.raises(DeckError, match="cannot parse"):
        deck.parse_lyrdb(path)


def test_other_xml_raises(tmp_path):
    path = tmp_path / "deck.lyrdb"
    path.write_text('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n</report-database>\n')
    with pytest.raises(DeckError, match="is not a report database"):
        deck.parse_lyrdb(path)


@pytest.mark.parametrize("name, message", [
    ("no_category.lyrdb",      "has an item without a category"),
    ("no_value.lyrdb",         "marker for li.1 has no value"),
    ("unreadable_value.lyrdb", r"m1.1: cannot read value 'label: \('VPWR',r0 1,4.07\)'"),
    ("subcell.lyrdb",          "marker for m1.1 lies in cell 'NARROW', not in the top cell 'TOP'"),
])
def test_broken_item_raises(name, message):
    with pytest.raises(DeckError, match=message):
        deck.parse_lyrdb(CASES / name)


@pytest.mark.parametrize("value", [
    "polygon: ()",
    "polygon: (40,0;40;40.2,0.2)",
    "edge-pair: (10,0;10,3)",
    "edge-pair: (10,0;10,3)|(10.1,3;10.1,0",
    "edge: (50.1,1)",
    "edge: (a,0;1,1)",
    "box: (1,2;3,4;5,6)",
    "float: 1.5",
    "text: hello",
    "path: (0,0;1,0) w=0.2 bx=0 ex=0 r=false",
    "",
])
def test_unreadable_value_raises(tmp_path, value):
    with pytest.raises(DeckError, match="cannot read value"):
        deck.parse_lyrdb(with_value(tmp_path, value))


def test_report_without_top_cell_raises(tmp_path):
    path = tmp_path / "deck.lyrdb"
    path.write_text((CASES / "two_rules.lyrdb").read_text().replace(" <top-cell>JUNCTION</top-cell>\n", ""))
    with pytest.raises(DeckError, match="names no top cell"):
        deck.parse_lyrdb(path)


def test_report_on_another_cell_raises():
    with pytest.raises(DeckError, match="reports on cell 'JUNCTION', not TOP"):
        deck.parse_lyrdb(CASES / "two_rules.lyrdb", top="TOP")


# ---- running KLayout -------------------------------------------------------------------------------------------

def test_run_without_klayout_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(DeckError, match="klayout is not on PATH"):
        deck.run(write_gds(tmp_path / "tiny.gds", [(STRIP, MET1)]), "TOP", tmp_path / "out")


def test_run_missing_gds_raises(tmp_path):
    with pytest.raises(DeckError, match="tiny.gds: no such file"):
        deck.run(tmp_path / "tiny.gds", "TOP", tmp_path / "out")


def test_run_missing_deck_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(DeckError, match="sky130A_mr.drc: no such file"):
        deck.run(write_gds(tmp_path / "tiny.gds", [(STRIP, MET1)]), "TOP", tmp_path / "out")


def test_real_klayout_marks_the_narrow_strip(tmp_path):
    assert shutil.which("klayout"), "klayout is not on PATH"
    gds = write_gds(tmp_path / "tiny.gds", [(STRIP, MET1)])
    markers = deck.run(gds, "TOP", tmp_path / "out")

    # the width marker is the edge pair of the two long sides, so its box is the drawn strip
    assert [marker.rule for marker in markers] == ["m1.1"]
    assert markers[0].box == pytest.approx(STRIP, abs=1e-6)
    assert (tmp_path / "out" / "deck.lyrdb").is_file()
    assert (tmp_path / "out" / "deck.log").read_text().startswith("klayout -b -r ")


def test_real_klayout_exit_status_raises(tmp_path):
    gds = tmp_path / "tiny.gds"
    gds.write_text("not a GDS file\n")
    with pytest.raises(DeckError, match="KLayout exit status 1"):
        deck.run(gds, "TOP", tmp_path / "out")


def test_real_klayout_without_report_raises(tmp_path, monkeypatch):
    # a deck that writes nothing, so KLayout exits 0 and leaves no report
    empty = tmp_path / "empty.drc"
    empty.write_text('puts "no checks"\n')
    monkeypatch.setattr(deck, "DECK", str(empty))
    stale = tmp_path / "out" / "deck.lyrdb"
    stale.parent.mkdir()
    stale.write_text((CASES / "clean.lyrdb").read_text())

    with pytest.raises(DeckError, match="no report"):
        deck.run(write_gds(tmp_path / "tiny.gds", [(STRIP, MET1)]), "TOP", tmp_path / "out")


def test_real_klayout_time_out_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "TIMEOUT", 0.01)
    with pytest.raises(DeckError, match="timed out"):
        deck.run(write_gds(tmp_path / "tiny.gds", [(STRIP, MET1)]), "TOP", tmp_path / "out")
