# ---------------------------------------------------------------------------------------------------------------
# test_arrangements.py                  junction arrangements found in a placed block
# ---------------------------------------------------------------------------------------------------------------

from decimal import Decimal
from pathlib import Path

import pytest

from woks import arrangements, logic
from woks.arrangements import ArrangementError, Block, Instance, Row


CASES = Path(__file__).parent / "cases" / "arrangements"
LEF   = CASES / "cells.lef"


def run(capsys, name, lefs=(LEF,)):
    code = arrangements.main([str(CASES / name), "--lef", *map(str, lefs)])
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
    ("no_end.def",        "row ROW_2 has no cell at its right end"),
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
