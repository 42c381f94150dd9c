# ---------------------------------------------------------------------------------------------------------------
# test_dice.py                          DLXDICE_1, LATCH_REF and the strip builder
# ---------------------------------------------------------------------------------------------------------------

from dataclasses import replace

import pytest

from woks import rules as rule_table
from woks import template as row_template
from woks.cells import dice
from woks.cells.strips import PStrip, Route, StripError, draw
from woks.checks import separation
from woks.layout import Drawing, region, write_gds

RULES = rule_table.load()
TEMPLATE = row_template.load(rules=RULES)
CELLS = {"DLXDICE_1": dice.dlxdice(RULES, TEMPLATE), "LATCH_REF": dice.latch_ref(RULES, TEMPLATE),
         "DFFDICE_1": dice.dffdice(RULES, TEMPLATE)}
SIGNALS = {"DLXDICE_1": ("D", "GATE", "Q"), "LATCH_REF": ("D", "GATE", "Q"), "DFFDICE_1": ("CLK", "D", "Q")}
PINS = [(cell, net) for cell, nets in SIGNALS.items() for net in nets]


# ---- outline ---------------------------------------------------------------------------------------------------

def test_dlxdice_width():
    outline = CELLS["DLXDICE_1"].bbox("boundary")
    assert outline.width == pytest.approx(TEMPLATE.width(dice.DLXDICE_SITES))
    assert dice.DLXDICE_SITES <= TEMPLATE.max_sites


def test_dffdice_width():
    outline = CELLS["DFFDICE_1"].bbox("boundary")
    assert outline.width == pytest.approx(TEMPLATE.width(dice.DFFDICE_SITES))
    assert dice.DFFDICE_SITES <= TEMPLATE.max_sites


def test_latch_ref_has_taps_at_both_ends():
    drawing = CELLS["LATCH_REF"]
    width = drawing.bbox("boundary").width
    taps = sorted(box.cx for box in drawing.boxes("tap"))
    assert len(taps) == 4
    assert taps[0] < 2.4 and taps[-1] > width - 2.4
    assert not {"VPB", "VNB"} & {label.text for label in drawing.labels}


# ---- pins and labels -------------------------------------------------------------------------------------------

@pytest.mark.parametrize("cell, net", PINS)
def test_pin_lands_on_a_site_centre(cell, net):
    width = RULES.via_size + 2 * RULES.met1_via_enclosure
    reach = RULES.via_size / 2 + RULES.met1_via_enclosure_end
    boxes = [pin.box for pin in CELLS[cell].pins if pin.net == net and pin.box.width == pytest.approx(width)
             and pin.box.height > 2 * reach]
    assert boxes
    for box in boxes:
        site = (box.cx - TEMPLATE.mcon_offset) / TEMPLATE.site_width
        assert site == pytest.approx(round(site), abs=1e-6)
        tracks = round((box.height - 2 * reach) / TEMPLATE.met1_pitch) + 1
        assert 1 <= tracks <= 3


@pytest.mark.parametrize("cell", CELLS)
def test_pins_keep_met1_spacing(cell):
    drawing = CELLS[cell]
    spacing = round(RULES.met1_spacing / 0.001)
    met1 = region(boxes=drawing.boxes("met1"))
    for net in SIGNALS[cell]:
        own = met1.interacting(region(boxes=[pin.box for pin in drawing.pins if pin.net == net]))
        assert own.separation_check(met1 - own, spacing).is_empty(), net


@pytest.mark.parametrize("cell, nets", [("DLXDICE_1", ("X1", "X2", "X3", "X4", "DB", "DN")),
                                        ("LATCH_REF", ("X1", "X2", "DB", "DN")),
                                        ("DFFDICE_1", ("M1", "M2", "M3", "M4", "S1", "S2", "S3", "S4",
                                                       "CKB1", "CKB2", "CKB3", "CKB4", "B1", "B2", "B3", "B4",
                                                       "DB", "DN"))])
def test_struck_nets_are_labelled(cell, nets):
    labels = {label.text for label in CELLS[cell].labels if label.layer == "li1"}
    assert set(nets) <= labels


# ---- node separation against the drawn coordinates -------------------------------------------------------------

def test_closest_pair_is_a_pull_up_over_the_opposite_node(tmp_path):
    # X1's pull-up sits at the top of the p band over the n drain of X3
    pull_up_bottom = TEMPLATE.pdiff_top - dice.DLXDICE.p_strips[2].width
    n_top = TEMPLATE.ndiff_bottom + dice.DLXDICE.n_width
    drawn = pull_up_bottom - n_top
    assert drawn == pytest.approx(2.035, abs=1e-9)

    path = tmp_path / "DLXDICE_1.gds"
    write_gds(CELLS["DLXDICE_1"], "DLXDICE_1", path)
    report = separation.measure(path, "DLXDICE_1", [("X1", "X2", "X3", "X4")])
    pairs = {pair.name: pair for pair in report.pairs}
    assert pairs["X1-X3"].distance_um == pytest.approx(drawn, abs=1e-9)
    assert (pairs["X1-X3"].first_kind, pairs["X1-X3"].second_kind) == ("p", "n")
    assert report.least.distance_um == pytest.approx(drawn, abs=1e-9)


# ---- strip builder refusals ------------------------------------------------------------------------------------

def attempt(spec):
    drawing = Drawing()
    draw(spec, RULES, TEMPLATE, drawing, TEMPLATE.side_margin)


def test_builder_draws_the_cell_as_given():
    attempt(dice.DLXDICE)


def test_gate_count_must_fit_the_n_columns():
    with pytest.raises(StripError, match="need"):
        attempt(replace(dice.DLXDICE, gates=dice.DLXDICE.gates[:-1]))


def test_p_strip_past_the_columns():
    strips = dice.DLXDICE.p_strips[:-1] + (PStrip(13, ("VPWR", "X2", "X2"), 0.8),)
    with pytest.raises(StripError, match="runs past"):
        attempt(replace(dice.DLXDICE, p_strips=strips))


def test_p_strips_too_close():
    # strip A ends on column 1, so a strip from column 1 lands on it
    strips = (dice.DLXDICE.p_strips[0], PStrip(1, ("VPWR", "DB"), 0.8)) + dice.DLXDICE.p_strips[2:]
    with pytest.raises(StripError):
        attempt(replace(dice.DLXDICE, p_strips=strips))


def test_route_to_a_gate_of_another_net():
    routes = dice.DLXDICE.routes + (Route("X1", 5, ("g0",)),)
    with pytest.raises(StripError, match="g0 is not a gate of X1"):
        attempt(replace(dice.DLXDICE, routes=routes))


def test_li1_clash_is_refused():
    # X4's pull-up drain sits over X2's n drain, so X2 cannot climb to track 7 in that column
    routes = dice.DLXDICE.routes + (Route("X2", 7, ("n9",)),)
    with pytest.raises(StripError, match="li.3"):
        attempt(replace(dice.DLXDICE, routes=routes))


def test_met1_clash_is_refused():
    routes = dice.DLXDICE.routes + (Route("DB", 5, ("n2", "n4")),)
    with pytest.raises(StripError, match="met1.2"):
        attempt(replace(dice.DLXDICE, routes=routes))


def test_supply_on_the_wrong_band():
    nets = ("VPWR",) + dice.DLXDICE.n_nets[1:]
    with pytest.raises(StripError, match="VPWR on n"):
        attempt(replace(dice.DLXDICE, n_nets=nets))


def test_route_that_joins_nothing():
    routes = dice.DLXDICE.routes + (Route("DB", 9, ("n2",)),)
    with pytest.raises(StripError, match="joins nothing"):
        attempt(replace(dice.DLXDICE, routes=routes))


# ---- several n strips and met2 routes --------------------------------------------------------------------------

def test_flop_draws_three_n_strips():
    drawing = CELLS["DFFDICE_1"]
    n_strips = [box for box in drawing.boxes("diff") if box.y1 < TEMPLATE.nwell_bottom]
    assert len(n_strips) == 3
    gaps = sorted(right.x0 - left.x1 for left, right in zip(sorted(n_strips, key=lambda box: box.x0),
                                                            sorted(n_strips, key=lambda box: box.x0)[1:]))
    assert gaps == pytest.approx(sorted(gap for _, gap in dice.DFFDICE.breaks))


def test_strip_breaks_must_rise():
    with pytest.raises(StripError, match="must rise"):
        attempt(replace(dice.DFFDICE, breaks=tuple(reversed(dice.DFFDICE.breaks))))


def test_strips_closer_than_diffusion_spacing():
    first, gap = dice.DFFDICE.breaks[0]
    breaks = ((first, RULES.diff_spacing - 0.005),) + dice.DFFDICE.breaks[1:]
    with pytest.raises(StripError, match="apart"):
        attempt(replace(dice.DFFDICE, breaks=breaks))


def test_p_strip_across_a_break():
    first = dice.DFFDICE.breaks[0][0]
    strips = dice.DFFDICE.p_strips + (PStrip(first - 1, ("VPWR", "DB", "VPWR"), 0.8),)
    with pytest.raises(StripError, match="spans two n strips"):
        attempt(replace(dice.DFFDICE, p_strips=strips))


def test_met2_route_lands_through_vias():
    drawing = CELLS["DFFDICE_1"]
    met2_routes = [route for route in dice.DFFDICE.routes if route.layer == "met2"]
    assert len(drawing.boxes("via")) == sum(len(route.ends) for route in met2_routes)
    for box in drawing.boxes("via"):
        assert box.width == pytest.approx(RULES.via_size)


def test_pin_on_a_met2_route_is_refused():
    routes = tuple(Route(route.net, route.track, route.ends, "met2") if route.net == "D" else route
                   for route in dice.DLXDICE.routes)
    with pytest.raises(StripError, match="has no met1 route"):
        attempt(replace(dice.DLXDICE, routes=routes))


@pytest.mark.parametrize("net", SIGNALS["DFFDICE_1"])
def test_flop_pins_leave_a_met2_corridor(net):
    # the block's router leaves each pin on met2 straight up or down, so no met2 of the cell may lie within
    # 0.45 um of the pin between its tracks and one edge of the cell
    drawing = CELLS["DFFDICE_1"]
    pin = next(pin for pin in dice.DFFDICE.pins if pin.net == net)
    x = TEMPLATE.mcon_offset + pin.site * TEMPLATE.site_width
    low = TEMPLATE.met1_offset + pin.first * TEMPLATE.met1_pitch
    high = TEMPLATE.met1_offset + pin.last * TEMPLATE.met1_pitch
    met2 = [box for box in drawing.boxes("met2") if box.x0 < x + 0.45 and box.x1 > x - 0.45]
    up = not any(box.y1 > low - 0.2 for box in met2)
    down = not any(box.y0 < high + 0.2 for box in met2)
    assert up or down
