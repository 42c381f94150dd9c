# ---------------------------------------------------------------------------------------------------------------
# test_primitives.py                    via stacks, FETs and taps
# ---------------------------------------------------------------------------------------------------------------

import math

import pytest

from woks import rules as rule_table
from woks.layout import Box
from woks.primitives import Fet, PrimitiveError, Tap, ViaStack, cut_count

RULES = rule_table.load()
STEP = 0.005


def formula(length, enclosure, size, spacing):
    return math.floor((length - 2 * enclosure + spacing) / (size + spacing) + 1e-9)


# ---- cut counts ------------------------------------------------------------------------------------------------

CASES = [
    # bottom, top,   cut,     size,             spacing,             enclosure along x,             along y
    ("poly", "li1",  "licon", RULES.licon_size, RULES.licon_spacing, RULES.poly_licon_enclosure,     RULES.poly_licon_enclosure_end),
    ("li1",  "met1", "mcon",  RULES.mcon_size,  RULES.mcon_spacing,  0.0,                            0.0),
    ("met1", "met2", "via",   RULES.via_size,   RULES.via_spacing,   RULES.met1_via_enclosure,       RULES.met1_via_enclosure_end),
]


@pytest.mark.parametrize("bottom,top,cut,size,spacing,enclosure_x,enclosure_y", CASES)
@pytest.mark.parametrize("count", [1, 2, 3, 5])
def test_cut_count_steps(bottom, top, cut, size, spacing, enclosure_x, enclosure_y, count):
    for axis, enclosure in (("x", enclosure_x), ("y", enclosure_y)):
        step = round(2 * enclosure + count * (size + spacing) - spacing, 3)
        for length, expected in ((step - STEP, count - 1), (step, count)):
            assert formula(length, enclosure, size, spacing) == expected
            if expected == 0:
                with pytest.raises(PrimitiveError, match="no .* fits"):
                    stack_along(bottom, top, axis, length)
                continue
            stack = stack_along(bottom, top, axis, length)
            columns, rows = stack.cuts[cut]
            assert (columns if axis == "x" else rows) == expected
            assert len(stack.boxes(cut)) == columns * rows


def stack_along(bottom, top, axis, length):
    other = 2.0
    box = Box(0, 0, length, other) if axis == "x" else Box(0, 0, other, length)
    return ViaStack(RULES, bottom, top, box, direction="y")


def test_cut_count_matches_formula_directly():
    assert cut_count(0.27, 0.05, 0.17, 0.17) == 1
    assert cut_count(0.265, 0.05, 0.17, 0.17) == 0
    assert cut_count(0.61, 0.05, 0.17, 0.17) == 2


def test_cuts_stay_inside_box_with_enclosure():
    box = Box(0, 0, 1.0, 0.5)
    stack = ViaStack(RULES, "poly", "li1", box, direction="y")
    for cut in stack.boxes("licon"):
        assert cut.x0 >= box.x0 + RULES.poly_licon_enclosure - 1e-9
        assert cut.y0 >= box.y0 + RULES.poly_licon_enclosure_end - 1e-9
        assert box.x1 - cut.x1 >= RULES.poly_licon_enclosure - 1e-9


def test_poly_stack_draws_npc_around_contacts():
    stack = ViaStack(RULES, "poly", "li1", Box(0, 0, 0.5, 0.33), direction="y")
    npc = stack.boxes("npc")[0]
    for cut in stack.boxes("licon"):
        assert npc.contains(cut.grown(RULES.npc_licon_enclosure))


def test_bad_stacks_fail():
    with pytest.raises(PrimitiveError):
        ViaStack(RULES, "met1", "li1", Box(0, 0, 1, 1))
    with pytest.raises(PrimitiveError):
        ViaStack(RULES, "li1", "met1", Box(0, 0, 1, 1), direction="z")


# ---- FETs ------------------------------------------------------------------------------------------------------

def gate_area(drawing):
    area = 0.0
    for poly in drawing.boxes("poly"):
        for diff in drawing.boxes("diff"):
            width = min(poly.x1, diff.x1) - max(poly.x0, diff.x0)
            height = min(poly.y1, diff.y1) - max(poly.y0, diff.y0)
            if width > 0 and height > 0:
                area += width * height
    return area


@pytest.mark.parametrize("shared", [True, False])
@pytest.mark.parametrize("fingers", [1, 2, 3, 4])
def test_finger_count_and_width(fingers, shared):
    fet = Fet(RULES, "nfet_g5v0d10v5", 0.75, 0.5, fingers=fingers, shared=shared)
    gates = [name for name in fet.terminals if name.startswith("g") and name[1:].isdigit()]
    columns = [name for name in fet.terminals if name.startswith("sd")]
    assert len(gates) == fingers
    assert len(columns) == (fingers + 1 if shared else 2 * fingers)
    assert fet.info.total_width == pytest.approx(0.75 * fingers)
    assert gate_area(fet) / 0.5 == pytest.approx(0.75 * fingers)


def test_one_finger_short_is_seen():
    two = Fet(RULES, "pfet_g5v0d10v5", 1.05, 0.5, fingers=2)
    one = Fet(RULES, "pfet_g5v0d10v5", 1.05, 0.5, fingers=1)
    assert gate_area(two) / 0.5 == pytest.approx(2.1)
    assert gate_area(one) / 0.5 == pytest.approx(1.05)


def test_pfet_draws_nwell_and_nfet_draws_hvntm():
    pfet = Fet(RULES, "pfet_g5v0d10v5", 1.0)
    nfet = Fet(RULES, "nfet_g5v0d10v5", 1.0)
    assert pfet.boxes("nwell") and not pfet.boxes("hvntm")
    assert nfet.boxes("hvntm") and not nfet.boxes("nwell")
    diff = nfet.bbox("diff")
    assert nfet.boxes("hvntm")[0].contains(diff.grown(RULES.hvntm_ndiff_enclosure))


def test_gate_contact_keeps_licon_off_diffusion():
    for device, spacing in (("nfet_g5v0d10v5", RULES.poly_licon_diff_spacing),
                            ("pfet_g5v0d10v5", RULES.poly_licon_pdiff_spacing)):
        fet = Fet(RULES, device, 0.75, gate_side="top")
        diff = fet.bbox("diff")
        poly_licons = [cut for cut in fet.boxes("licon") if cut.y0 > diff.y1]
        assert len(poly_licons) == 1
        assert poly_licons[0].y0 - diff.y1 == pytest.approx(spacing)


def test_fet_limits():
    with pytest.raises(PrimitiveError, match="below the 0.5 um minimum"):
        Fet(RULES, "nfet_g5v0d10v5", 1.0, length=0.495)
    Fet(RULES, "nfet_g5v0d10v5", 1.0, length=0.5)
    with pytest.raises(PrimitiveError, match="below the 0.42 um minimum"):
        Fet(RULES, "nfet_g5v0d10v5", 0.415)
    Fet(RULES, "nfet_g5v0d10v5", 0.42)
    with pytest.raises(PrimitiveError, match="unknown device"):
        Fet(RULES, "nokit_nfet", 1.0)
    with pytest.raises(PrimitiveError, match="fingers"):
        Fet(RULES, "nfet_g5v0d10v5", 1.0, fingers=0)


def test_thin_oxide_limits():
    with pytest.raises(PrimitiveError, match="below the 0.15 um minimum"):
        Fet(RULES, "nfet_01v8", 1.0, length=0.145)
    assert Fet(RULES, "nfet_01v8", 1.0).boxes("poly")[0].width == pytest.approx(0.15)
    with pytest.raises(PrimitiveError, match="below the 0.42 um minimum"):
        Fet(RULES, "pfet_01v8", 0.415)
    Fet(RULES, "pfet_01v8", 0.42)
    with pytest.raises(PrimitiveError, match="below the 0.5 um minimum"):
        Fet(RULES, "pfet_g5v0d10v5", 1.0, length=0.15)


def test_thin_oxide_wells():
    pfet = Fet(RULES, "pfet_01v8", 3.5)
    nfet = Fet(RULES, "nfet_01v8", 1.0)
    assert not pfet.boxes("hvi") and not nfet.boxes("hvi") and not nfet.boxes("hvntm")
    diff = pfet.bbox("diff")
    nwell = pfet.boxes("nwell")[0]
    assert nwell.x0 == pytest.approx(diff.x0 - RULES.thin_nwell_pdiff_enclosure)
    assert nwell.y1 == pytest.approx(diff.y1 + RULES.thin_nwell_pdiff_enclosure)
    thick = Fet(RULES, "pfet_g5v0d10v5", 3.5)
    assert thick.bbox("diff").x0 - thick.boxes("nwell")[0].x0 == pytest.approx(RULES.nwell_pdiff_enclosure)


def test_thin_split_fingers_use_thin_spacing():
    fet = Fet(RULES, "nfet_01v8", 1.0, fingers=2, shared=False)
    first, second = sorted(fet.boxes("diff"), key=lambda box: box.x0)
    assert second.x0 - first.x1 == pytest.approx(RULES.thin_diff_spacing)
    thick = Fet(RULES, "nfet_g5v0d10v5", 1.0, fingers=2, shared=False)
    first, second = sorted(thick.boxes("diff"), key=lambda box: box.x0)
    assert second.x0 - first.x1 == pytest.approx(RULES.diff_spacing)


# ---- taps ------------------------------------------------------------------------------------------------------

def test_tap_contacts_and_area():
    tap = Tap(RULES, "p", 0.63, 0.25)
    assert len(tap.boxes("licon")) >= 1
    assert tap.boxes("psdm")
    with pytest.raises(PrimitiveError, match="area"):
        Tap(RULES, "n", 0.415, 0.165)
    with pytest.raises(PrimitiveError, match="kind"):
        Tap(RULES, "x", 1, 1)


def test_thin_well_tap():
    tap = Tap(RULES, "n", 0.63, 0.41, oxide="thin")
    assert not tap.boxes("hvi")
    nwell, diff = tap.boxes("nwell")[0], tap.bbox("tap")
    assert diff.x0 - nwell.x0 == pytest.approx(RULES.thin_nwell_ntap_enclosure)
    with pytest.raises(PrimitiveError, match="oxide"):
        Tap(RULES, "n", 0.63, 0.41, oxide="nokit")
