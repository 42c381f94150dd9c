# ---------------------------------------------------------------------------------------------------------------
# test_arrangements.py                  junction arrangements found in a placed block
# ---------------------------------------------------------------------------------------------------------------

from decimal import Decimal
from pathlib import Path

import pytest

from woks import arrangements, logic
from woks.arrangements import ArrangementError, Block, Instance, Row, Segment


CASES = Path(__file__).parent / "cases" / "arrangements"
LEF   = CASES / "cells.lef"


def run(capsys, name, lefs=(LEF,), template=None):
    extra = ["--template", str(CASES / template)] if template else []
    code = arrangements.main([str(CASES / name), "--lef", *map(str, lefs), *extra])
    return code, capsys.readouterr().out.splitlines()


def read(name):
    return arrangements.read_block(CASES / name, [LEF], logic.load())


# -- a block holding all three ----------------------------------------------------------------------------------

# Worked out by hand from block.def: rows of 20 sites from x = 1.920 um, so every row ends at 11.520 um, and INV_1
# is 3 sites (1.440 um) wide.
EXPECTED = [
    "ends    ROW_0 FS y 4.070 x 1.920-11.520  left tap_0_left TAP  right tap_0_right TAP",
    "ends    ROW_1 N y 8.140 x 1.920-11.520  left tap_1_left TAP  right tap_1_right TAP",
    "ends    ROW_2 FS y 12.210 x 1.920-11.520  left tap_2_left TAP  right tap_2_right TAP",
    "taps    ROW_0 FS y 4.070  TAP x 1.920 9.120  segments 10",
    "taps    ROW_1 N y 8.140  TAP x 1.920 9.120  segments 10",
    "taps    ROW_2 FS y 12.210  TAP x 1.920 9.120  segments 10",
    "taps    longest 10 sites, ROW_0 x 4.320-9.120, limit 57",
    "rail    VGND y 8.140  ROW_0 FS under ROW_1 N  tap_0_left TAP x 1.920-4.320 under tap_1_left TAP x 1.920-4.320",
    "rail    VPWR y 12.210  ROW_1 N under ROW_2 FS  tap_1_left TAP x 1.920-4.320 under tap_2_left TAP x 1.920-4.320",
    "corner  VGND y 8.140 x 5.760  u0 INV_1 ROW_0 FS x 4.320-5.760  u2 INV_1 ROW_1 N x 5.760-7.200",
    "corner  VGND y 8.140 x 7.200  u1 INV_1 ROW_0 S x 7.200-8.640  u2 INV_1 ROW_1 N x 5.760-7.200",
    "arrangements: PASS",
]


def test_block_holds_all_three(capsys):
    assert run(capsys, "block.def") == (0, EXPECTED)


def test_two_orders_give_the_same_report(capsys):
    assert run(capsys, "shuffled.def") == run(capsys, "block.def")


# -- each one missing -------------------------------------------------------------------------------------------

@pytest.mark.parametrize("name, reason", [
    ("no_end.def",        "row ROW_2 has no cell at its right end; row ROW_2 does not end with TAP"),
    ("no_vgnd.def",       "no rows share a VGND rail; no logic cells meet corner to corner across VGND"),
    ("no_vpwr.def",       "no rows share a VPWR rail"),
    ("no_corner.def",     "no logic cells meet corner to corner across VGND"),
    ("overlap.def",       "no logic cells meet corner to corner across VGND"),
    ("apart.def",         "no logic cells meet corner to corner across VGND"),
    ("filler_corner.def", "no logic cells meet corner to corner across VGND"),
])
def test_missing_arrangement_fails(capsys, name, reason):
    code, lines = run(capsys, name)
    assert code == 1
    assert lines[-1] == f"arrangements: FAIL {reason}"


def test_corner_across_vpwr_does_not_count():
    block = read("no_corner.def")
    below = next(instance for instance in block.instances["ROW_1"] if instance.name == "u2")
    above = next(instance for instance in block.instances["ROW_2"] if instance.name == "u3")
    assert below.right == above.x
    assert arrangements.corners(block) == []


def test_row_end_one_site_short(capsys):
    code, lines = run(capsys, "no_end.def")
    assert "ends    ROW_2 FS y 12.210 x 1.920-11.520  left tap_2_left TAP  right none" in lines
    assert code == 1


# -- inputs that cannot be read ---------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("garbled.def",         "line 10: component u0: expected PLACED ( x y ) orientation"),
    ("unknown_master.def",  "line 10: component u0: master NOCELL has no SIZE in the LEF files"),
    ("unplaced.def",        "line 10: component u0 is UNPLACED, not PLACED or FIXED"),
    ("no_rows.def",         "no rows"),
    ("row_orientation.def", "line 6: row ROW_0 has orientation E, not one of N/FS/S/FN"),
    ("truncated.def",       "line 8: section COMPONENTS has no END COMPONENTS"),
    ("count.def",           "line 8: COMPONENTS 4 holds 3 components"),
    ("off_row.def",         "line 10: component u0 lies on no row"),
    ("flipped_cell.def",    "line 10: component u0 is FS in N row ROW_0"),
    ("outside_die.def",     "line 6: row ROW_0 lies outside DIEAREA"),
    ("missing.def",         "cannot read"),
])
def test_unreadable_def_fails(capsys, name, message):
    code, lines = run(capsys, name)
    assert code == 2
    assert len(lines) == 1
    assert lines[0].startswith(f"arrangements: FAIL {CASES / name}: {message}")


def test_readable_small_def_only_misses_arrangements(capsys):
    code, lines = run(capsys, "small.def")
    assert code == 1
    assert lines[-1].startswith("arrangements: FAIL no rows share a VGND rail")


def test_garbled_lef_fails(capsys):
    code, lines = run(capsys, "block.def", [CASES / "garbled_size.lef"])
    assert code == 2
    assert lines == [f"arrangements: FAIL {CASES / 'garbled_size.lef'}: line 14: "
                     "MACRO INV_1: cannot parse SIZE 1.440 4.070"]


def test_missing_lef_fails(capsys):
    code, lines = run(capsys, "block.def", [LEF, CASES / "missing.lef"])
    assert code == 2
    assert lines[0].startswith(f"arrangements: FAIL {CASES / 'missing.lef'}: cannot read")


def test_size_off_the_grid_fails():
    assert arrangements.to_units(Decimal("1.440"), 1000, "INV_1") == 1440
    with pytest.raises(ArrangementError, match="off the DEF grid"):
        arrangements.to_units(Decimal("1.4405"), 1000, "INV_1")


# -- geometry at the limits -------------------------------------------------------------------------------------

LOWER = Row("LOWER", 0, 0, 9600, 4070, "FS")
UPPER = Row("UPPER", 0, 4070, 9600, 4070, "N")


def cell(name, x, row, width=1440, logic=True):
    return Instance(name, "INV_1", x, row.y, x + width, row.orientation, row.name, logic)


def block(lower, upper, rows=(LOWER, UPPER)):
    return Block(1000, list(rows), {rows[0].name: lower, rows[1].name: upper})


@pytest.mark.parametrize("offset, count", [(-1, 0), (0, 1), (1, 0)], ids=["overlap", "corner", "apart"])
def test_corner_needs_exact_touch(offset, count):
    left = block([cell("a", 1000, LOWER)], [cell("b", 2440 + offset, UPPER)])
    right = block([cell("a", 2440 + offset, LOWER)], [cell("b", 1000, UPPER)])
    assert len(arrangements.corners(left)) == count
    assert len(arrangements.corners(right)) == count


def test_rows_a_unit_apart_share_no_rail():
    gap = Row("UPPER", 0, 4071, 9600, 4070, "N")
    assert arrangements.rail_pairs(block([cell("a", 0, LOWER)], [cell("b", 0, gap)], (LOWER, gap))) == []
    assert arrangements.shared_rail(LOWER, UPPER) == "VGND"
    assert arrangements.shared_rail(Row("LOWER", 0, 0, 9600, 4070, "N"), Row("UPPER", 0, 4070, 9600, 4070, "S")) \
        == "VPWR"
    assert arrangements.shared_rail(Row("LOWER", 0, 0, 9600, 4070, "N"), UPPER) is None


@pytest.mark.parametrize("order", [1, -1], ids=["left_first", "right_first"])
def test_facing_pair_is_the_leftmost_in_either_order(order):
    lower = [cell("a", 4800, LOWER), cell("c", 480, LOWER)][::order]
    upper = [cell("b", 5280, UPPER), cell("d", 960, UPPER)][::order]
    rail, _, _, below, above = arrangements.rail_pairs(block(lower, upper))[0]
    assert (rail, below.name, above.name) == ("VGND", "c", "d")


@pytest.mark.parametrize("order", [1, -1], ids=["first", "second"])
def test_row_end_picks_one_cell_in_either_order(order):
    lower = [cell("tap_b", 0, LOWER), cell("tap_a", 0, LOWER), cell("tap_c", 8160, LOWER)][::order]
    (row, left, right), = arrangements.row_ends(Block(1000, [LOWER], {"LOWER": lower}))
    assert (left.name, right.name) == ("tap_a", "tap_c")


def test_corners_sorted_in_either_order():
    lower = [cell("a", 1000, LOWER), cell("c", 6000, LOWER)]
    upper = [cell("b", 2440, UPPER), cell("d", 7440, UPPER)]
    forward = arrangements.corners(block(lower, upper))
    backward = arrangements.corners(block(lower[::-1], upper[::-1]))
    assert forward == backward
    assert [(x, below.name, above.name) for _, x, below, above in forward] == [(2440, "a", "b"), (7440, "c", "d")]


# -- taps along the rows ----------------------------------------------------------------------------------------

# Rows of 130 sites from x = 1.920 um with TAPs (5 sites) at sites 0, 63 and 125, which leaves 58 and 57 sites;
# ROW_1 of segment_58.def has its middle TAP one site further left (57 and 58).
def test_segment_of_max_sites_passes(capsys):
    code, lines = run(capsys, "segment_58.def", template="template_58.toml")
    assert "taps    ROW_0 FS y 4.070  TAP x 1.920 32.160 61.920  segments 58 57" in lines
    assert "taps    ROW_1 N y 8.140  TAP x 1.920 31.680 61.920  segments 57 58" in lines
    assert "taps    longest 58 sites, ROW_0 x 4.320-32.160, limit 58" in lines
    assert (code, lines[-1]) == (0, "arrangements: PASS")


@pytest.mark.parametrize("name, reason", [
    ("segment_59_first.def", "row ROW_1: 59 sites between TAPs at x 4.320-32.640, over 58"),
    ("segment_59_last.def",  "row ROW_1: 59 sites between TAPs at x 33.600-61.920, over 58"),
    ("logic_start.def",      "row ROW_1 does not start with TAP"),
    ("logic_end.def",        "row ROW_2 does not end with TAP"),
    ("empty_row.def",        "row ROW_2 has no cell at its left end; row ROW_2 has no cell at its right end; "
                             "row ROW_2 does not start with TAP; row ROW_2 does not end with TAP; "
                             "no rows share a VPWR rail"),
])
def test_tap_rows_fail(capsys, name, reason):
    code, lines = run(capsys, name, template="template_58.toml")
    assert code == 1
    assert lines[-1] == f"arrangements: FAIL {reason}"


@pytest.mark.parametrize("name, longest", [
    ("segment_59_first.def", "taps    longest 59 sites, ROW_1 x 4.320-32.640, limit 58"),
    ("segment_59_last.def",  "taps    longest 59 sites, ROW_1 x 33.600-61.920, limit 58"),
])
def test_longest_segment_in_either_place(capsys, name, longest):
    assert longest in run(capsys, name, template="template_58.toml")[1]


@pytest.mark.parametrize("template", ["template_57.toml", None])
def test_limit_comes_from_the_template(capsys, template):
    code, lines = run(capsys, "segment_58.def", template=template)
    assert code == 1
    assert lines[-1] == ("arrangements: FAIL row ROW_0: 58 sites between TAPs at x 4.320-32.160, over 57; "
                         "row ROW_1: 58 sites between TAPs at x 34.080-61.920, over 57; "
                         "row ROW_2: 58 sites between TAPs at x 4.320-32.160, over 57")


def test_project_template_allows_57_sites():
    assert arrangements.read_max_sites() == 57


# Rows of 129 sites with TAPs at sites 0, 62 and 124, the block flow's pitch
def test_segments_of_the_block_pitch_pass(capsys):
    code, lines = run(capsys, "segment_57.def")
    assert "taps    ROW_0 FS y 4.070  TAP x 1.920 31.680 61.440  segments 57 57" in lines
    assert "taps    longest 57 sites, ROW_0 x 4.320-31.680, limit 57" in lines
    assert (code, lines[-1]) == (0, "arrangements: PASS")


@pytest.mark.parametrize("name, message", [
    ("no_rows.def",     "no rows"),
    ("garbled_row.def", "line 7: row y 'N' is not an integer"),
    ("garbled.def",     "line 10: component u0: expected PLACED ( x y ) orientation"),
])
def test_unreadable_def_fails_the_tap_check(capsys, name, message):
    code, lines = run(capsys, name)
    assert code == 2
    assert lines == [f"arrangements: FAIL {CASES / name}: {message}"]


@pytest.mark.parametrize("template, message", [
    ("template_no_limit.toml",   "[row] max_sites is None, not a positive whole number"),
    ("template_text_limit.toml", "[row] max_sites is '58', not a positive whole number"),
    ("template_garbled.toml",    "cannot read"),
    ("missing.toml",             "cannot read"),
])
def test_bad_template_fails(capsys, template, message):
    code, lines = run(capsys, "segment_58.def", template=template)
    assert code == 2
    assert len(lines) == 1
    assert lines[0].startswith(f"arrangements: FAIL {CASES / template}: {message}")


def segment(row, x, sites, width=None):
    return Segment(row, x, x + (width if width is not None else 480 * sites), sites)


@pytest.mark.parametrize("order", [1, -1], ids=["longer_first", "longer_last"])
def test_longest_segment_in_either_order(order):
    segments = [segment("ROW_0", 2400, 58), segment("ROW_0", 32640, 57)][::order]
    assert arrangements.longest(segments).sites == 58


def test_longest_segment_keeps_the_first_of_equals():
    segments = [segment("ROW_0", 2400, 58), segment("ROW_1", 2400, 58), segment("ROW_1", 32640, None, 28000)]
    assert arrangements.longest(segments).row == "ROW_0"
    assert arrangements.longest([segment("ROW_0", 2400, None, 28000)]) is None


def tap(name, x):
    return Instance(name, "TAP", x, 0, x + 2400, "N", "ROW_0", False, True)


def test_tap_off_the_site_grid_fails():
    row = Row("ROW_0", 0, 0, 9599, 4070, "N", 480)
    lines, missing = arrangements.report(Block(1000, [row], {"ROW_0": [tap("a", 0), tap("b", 7199)]}), 58)
    assert "taps    ROW_0 N y 0.000  TAP x 0.000 7.199  segments ?" in lines
    assert "taps    longest none, limit 58" in lines
    assert "row ROW_0: the gap between TAPs at x 2.400-7.199 is not a whole number of sites" in missing


def test_overlapping_taps_fail():
    row = Row("ROW_0", 0, 0, 9600, 4070, "N", 480)
    taps = [tap("a", 0), tap("b", 1920), tap("c", 7200)]
    lines, missing = arrangements.report(Block(1000, [row], {"ROW_0": taps}), 58)
    assert "taps    ROW_0 N y 0.000  TAP x 0.000 1.920 7.200  segments -1 6" in lines
    assert "row ROW_0: TAPs overlap at x 1.920-2.400" in missing
