# ---------------------------------------------------------------------------------------------------------------
# test_npc.py                           npc enclosure check on small layouts
# ---------------------------------------------------------------------------------------------------------------

import random

import klayout.db as db
import pytest

from woks.checks import npc


LICON     = (0.0, 0.0, 0.17, 0.17)
NPC_EXACT = (-0.1, -0.1, 0.27, 0.27)
POLY_PAD  = (-0.05, -0.05, 0.22, 0.22)


# -- helpers ----------------------------------------------------------------------------------------------------

def write_gds(path, shapes, name="INV_1"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def shifted(box, dx):
    left, bottom, right, top = box
    return (left + dx, bottom, right + dx, top)


def contact_cell(path, npc_box=NPC_EXACT):
    shapes = {npc.POLY: [POLY_PAD], npc.LICON1: [LICON]}
    if npc_box:
        shapes[npc.NPC] = [npc_box]
    return write_gds(path, shapes)


# -- enclosure --------------------------------------------------------------------------------------------------

def test_exact_enclosure_passes(tmp_path):
    result = npc.check(contact_cell(tmp_path / "a.gds"))
    assert (result.cell, result.poly_licons, result.failing, result.passed) == ("INV_1", 1, [], True)


@pytest.mark.parametrize("side", range(4))
def test_short_side_fails(tmp_path, side):
    box = list(NPC_EXACT)
    box[side] += 0.005 if side < 2 else -0.005
    result = npc.check(contact_cell(tmp_path / "a.gds", tuple(box)))
    assert not result.passed
    assert result.failing == [LICON]
    assert npc.check(tmp_path / "a.gds", enclosure_um=0.095).passed


def test_missing_npc_fails(tmp_path):
    result = npc.check(contact_cell(tmp_path / "a.gds", npc_box=None))
    assert (result.poly_licons, result.failing, result.passed) == (1, [LICON], False)


@pytest.mark.parametrize("short", [0, 1])
def test_one_short_of_two(tmp_path, short):
    npcs = [shifted(NPC_EXACT, 0.6 * i) for i in range(2)]
    npcs[short] = npcs[short][:3] + (npcs[short][3] - 0.005,)
    shapes = {
        npc.POLY:   [(-0.05, -0.05, 0.82, 0.22)],
        npc.LICON1: [shifted(LICON, 0.6 * i) for i in range(2)],
        npc.NPC:    npcs,
    }
    if short:
        shapes = {layer: boxes[::-1] for layer, boxes in shapes.items()}
    result = npc.check(write_gds(tmp_path / "a.gds", shapes))
    assert result.poly_licons == 2
    assert result.failing == [shifted(LICON, 0.6 * short)]


def test_hierarchy_is_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("INV_1")
    child = layout.create_cell("contact")
    child.shapes(layout.layer(*npc.POLY)).insert(db.DBox(*POLY_PAD))
    child.shapes(layout.layer(*npc.LICON1)).insert(db.DBox(*LICON))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(1.0, 0.5)))
    top.shapes(layout.layer(*npc.NPC)).insert(db.DBox(*NPC_EXACT))
    layout.write(str(tmp_path / "a.gds"))
    result = npc.check(tmp_path / "a.gds")
    assert result.failing == [(1.0, 0.5, 1.17, 0.67)]


# -- selection --------------------------------------------------------------------------------------------------

def test_diffusion_licon_ignored(tmp_path):
    far = shifted(LICON, 2.0)
    shapes = {
        npc.POLY:   [POLY_PAD],
        npc.DIFF:   [(1.9, -0.1, 2.3, 0.3)],
        npc.LICON1: [LICON, far],
        npc.NPC:    [NPC_EXACT],
    }
    result = npc.check(write_gds(tmp_path / "a.gds", shapes))
    assert (result.poly_licons, result.passed) == (1, True)


def test_tap_cell_has_no_poly_licon(tmp_path):
    shapes = {npc.TAP: [(-0.1, -0.1, 0.27, 0.27)], npc.LICON1: [LICON]}
    result = npc.check(write_gds(tmp_path / "tap.gds", shapes, name="TAP_1"))
    assert (result.poly_licons, result.passed) == (0, True)
    assert "no poly licon" in result.line()


# -- errors -----------------------------------------------------------------------------------------------------

def missing(tmp_path):
    return tmp_path / "missing.gds"


def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(130).randbytes(512))
    return path


@pytest.mark.parametrize("make", [missing, garbled])
def test_unreadable_input(tmp_path, capsys, make):
    path = make(tmp_path)
    with pytest.raises(npc.CheckError):
        npc.check(path)
    assert npc.main([str(path)]) == 2
    assert str(path) in capsys.readouterr().err


@pytest.mark.parametrize("count", [0, 2])
def test_top_cell_count(tmp_path, count):
    layout = db.Layout()
    for i in range(count):
        layout.create_cell(f"TOP{i}")
    layout.write(str(tmp_path / "a.gds"))
    with pytest.raises(npc.CheckError, match="top cell"):
        npc.check(tmp_path / "a.gds")


# -- command line -----------------------------------------------------------------------------------------------

def test_cli_exit_codes(tmp_path, capsys):
    good = contact_cell(tmp_path / "good.gds")
    bad = contact_cell(tmp_path / "bad.gds", npc_box=None)
    assert npc.main([str(good)]) == 0
    assert npc.main([str(good), str(bad)]) == 1
    assert npc.main([str(bad), "--enclosure", "0"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "INV_1  poly_licons=1  failing=0  PASS"
    assert lines[-1] == "npc: 1 files, 1 failing"
