# ---------------------------------------------------------------------------------------------------------------
# test_placed.py                        cells from lclayout placements
# ---------------------------------------------------------------------------------------------------------------

import json

import pytest

from woks import rules as rule_table
from woks import template as row_template
from woks.cells.placed import PLACEMENTS, PlacementError, load, placed_cell

RULES = rule_table.load()
TEMPLATE = row_template.load(rules=RULES)


def test_inv_1_contacts_fill_every_column():
    drawing = placed_cell("INV_1", RULES, TEMPLATE)
    data = load("INV_1")
    single = [shape for shape in data["shapes"] if shape["layer"] in ("licon.ndiff", "licon.pdiff")]
    assert len(single) == 4
    assert len(drawing.boxes("licon")) > 2 * len(single)


def test_inv_1_pins_sit_on_tracks():
    drawing = placed_cell("INV_1", RULES, TEMPLATE)
    labelled = {label.text for label in drawing.labels}
    assert {"A", "Y", "VPWR", "VGND"} <= labelled
    for pin in drawing.pins:
        if pin.net in ("A", "Y") and pin.box.width == pytest.approx(0.26):
            steps = (pin.box.cx - TEMPLATE.mcon_offset) / TEMPLATE.site_width
            assert steps == pytest.approx(round(steps))
            assert pin.box.y0 >= TEMPLATE.met1_margin


def test_missing_placement_fails(tmp_path):
    with pytest.raises(PlacementError):
        load("INV_1", tmp_path)


def test_garbled_placement_fails(tmp_path):
    text = (PLACEMENTS / "INV_1.json").read_text()
    (tmp_path / "INV_1.json").write_text(text[: len(text) // 2])
    with pytest.raises(PlacementError):
        load("INV_1", tmp_path)


def test_placement_without_shapes_or_of_another_cell_fails(tmp_path):
    data = json.loads((PLACEMENTS / "INV_1.json").read_text())
    del data["shapes"]
    (tmp_path / "INV_1.json").write_text(json.dumps(data))
    with pytest.raises(PlacementError, match="no shapes"):
        load("INV_1", tmp_path)

    data = json.loads((PLACEMENTS / "INV_1.json").read_text())
    data["cell"] = "NAND2_1"
    (tmp_path / "INV_1.json").write_text(json.dumps(data))
    with pytest.raises(PlacementError, match="holds NAND2_1"):
        load("INV_1", tmp_path)


def test_pin_without_met1_fails(tmp_path):
    data = json.loads((PLACEMENTS / "INV_1.json").read_text())
    data["pins"]["A"] = [0.0, 2.5]
    (tmp_path / "INV_1.json").write_text(json.dumps(data))
    with pytest.raises(PlacementError, match="pin A has no met1"):
        placed_cell("INV_1", RULES, TEMPLATE, tmp_path)
