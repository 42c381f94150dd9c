# ---------------------------------------------------------------------------------------------------------------
# test_majority.py                      MAJ3_1 generator
# ---------------------------------------------------------------------------------------------------------------

import pytest

from woks import rules as rule_table
from woks import template as row_template
from woks.cells.majority import SITES, majority
from woks.layout import region

RULES = rule_table.load()
TEMPLATE = row_template.load(rules=RULES)
DRAWING = majority(RULES, TEMPLATE)
SIGNALS = ("A", "B", "C", "X")


def test_outline_and_devices():
    assert DRAWING.bbox("boundary").width == pytest.approx(TEMPLATE.width(SITES))
    diff = DRAWING.bbox("diff")
    assert diff.x0 >= TEMPLATE.side_margin - 1e-9
    assert diff.x1 <= TEMPLATE.width(SITES) - TEMPLATE.side_margin + 1e-9
    assert len(DRAWING.boxes("poly")) >= 12


def landings(net):
    """Pin boxes a via can land on: 0.26 um wide and centred on a site."""
    width = RULES.via_size + 2 * RULES.met1_via_enclosure
    return [pin.box for pin in DRAWING.pins if pin.net == net and pin.box.width == pytest.approx(width)]


@pytest.mark.parametrize("net", SIGNALS)
def test_each_pin_has_a_landing_on_a_site_centre(net):
    boxes = landings(net)
    assert boxes, net
    reach = RULES.via_size / 2 + RULES.met1_via_enclosure_end
    for box in boxes:
        site = (box.cx - TEMPLATE.mcon_offset) / TEMPLATE.site_width
        assert site == pytest.approx(round(site), abs=1e-6)
        tracks = round((box.height - 2 * reach) / TEMPLATE.met1_pitch) + 1
        assert 1 <= tracks <= 3


def test_pins_keep_met1_spacing_from_other_nets():
    spacing = round(RULES.met1_spacing / 0.001)
    met1 = region(boxes=DRAWING.boxes("met1"))
    for net in SIGNALS:
        own = met1.interacting(region(boxes=[pin.box for pin in DRAWING.pins if pin.net == net]))
        others = met1 - own
        assert own.separation_check(others, spacing).is_empty(), net
