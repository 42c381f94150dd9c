# ---------------------------------------------------------------------------------------------------------------
# test_separation.py                    DICE drain separation on small layouts
# ---------------------------------------------------------------------------------------------------------------

import math

import gdstk
import klayout.db as db
import pytest

from woks.checks import separation
from woks.checks.separation import SeparationError
from woks.layout import LABELS, LAYERS, PINS, Box, Drawing, Terminal


DICE      = [("X1", "X2", "X3", "X4")]
SIDE      = 0.6
FAR       = 20.0


# ---- drawing --------------------------------------------------------------------------------------------------

def drain(drawing, name, x, y, width=SIDE, height=SIDE, label="li1"):
    """Square diffusion island with licon and li1, labelled at its centre."""
    drawing.rect("diff", x, y, x + width, y + height)
    cx, cy = x + width / 2, y + height / 2
    contact = Box(cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    drawing.add("licon", contact)
    drawing.add("li1", contact.grown(0.08))
    if name and label == "li1":
        drawing.label("li1", name, cx, cy)
    return contact


def far_nodes(drawing, names, start=0):
    """Islands for the given nodes, each far from every other shape."""
    for index, name in enumerate(names):
        drain(drawing, name, FAR * (index + 1 + start), FAR)


def save(drawing, tmp_path, name="DICE_TEST", extra=()):
    path = tmp_path / "cell.gds"
    cell = drawing.to_cell(name)
    cell.add(*extra)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def two_pairs(gap_12, gap_34):
    # Offset the second island of each pair, so that the closest points are a corner and an edge.
    drawing = Drawing()
    drain(drawing, "X1", 0, 0)
    drain(drawing, "X2", SIDE + gap_12, 0.25)
    drain(drawing, "X3", 0, 10)
    drain(drawing, "X4", SIDE + gap_34, 9.75)
    return drawing


def run(capsys, *argv):
    status = separation.main([str(argument) for argument in argv])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def pair(report, first, second):
    return next(item for item in report.pairs if (item.first, item.second) == (first, second))


# ---- limit ----------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("gap, status", [(1.995, 1), (2.000, 0)])
def test_limit(tmp_path, capsys, gap, status):
    path = save(two_pairs(gap, 6.0), tmp_path)

    report = separation.measure(path, "DICE_TEST", DICE)
    assert report.least.name == "X1-X2"
    assert report.least.distance_um == pytest.approx(gap, abs=1e-9)
    assert report.below(2.0) == bool(status)

    code, out, _ = run(capsys, path, "--cell", "DICE_TEST", "--dice", "X1,X2,X3,X4", "--min", "2.0")
    assert code == status
    lines = out.splitlines()
    assert f"min_pair_distance_um = {gap:.3f}" in lines
    assert ("FAIL" in out) == bool(status)


def test_without_min_measures_only(tmp_path, capsys):
    path = save(two_pairs(1.0, 6.0), tmp_path)
    code, out, _ = run(capsys, path, "--cell", "DICE_TEST", "--dice", "X1,X2,X3,X4")
    assert code == 0
    lines = out.splitlines()
    assert len(lines) == 8
    assert lines[-2].split() == ["least", "X1-X2", "1.000", "um"]
    assert lines[-1] == "min_pair_distance_um = 1.000"


# ---- least pair -----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("gaps, least", [((2.2, 2.5), "X1-X2"), ((2.5, 2.2), "X3-X4")])
def test_least_in_both_orders(tmp_path, gaps, least):
    path = save(two_pairs(*gaps), tmp_path)
    report = separation.measure(path, "DICE_TEST", DICE)
    assert [item.name for item in report.pairs] == ["X1-X2", "X1-X3", "X1-X4", "X2-X3", "X2-X4", "X3-X4"]
    assert pair(report, "X1", "X2").distance_um == pytest.approx(gaps[0], abs=1e-9)
    assert pair(report, "X3", "X4").distance_um == pytest.approx(gaps[1], abs=1e-9)
    assert report.least.name == least
    assert report.least.distance_um == pytest.approx(2.2, abs=1e-9)


@pytest.mark.parametrize("first", [0, 1])
def test_least_island_of_a_group(tmp_path, first):
    # X1 owns two islands, and the nearer one must win whichever is drawn first.
    drawing = Drawing()
    islands = [(0, 0), (0, 5)]
    if first:
        islands.reverse()
    for x, y in islands:
        drain(drawing, "X1", x, y)
    drain(drawing, "X2", SIDE + 2.4, 0)
    drain(drawing, "X2", SIDE + 2.1, 5)
    far_nodes(drawing, ["X3", "X4"])
    report = separation.measure(save(drawing, tmp_path), "DICE_TEST", DICE)
    assert report.least.name == "X1-X2"
    assert report.least.distance_um == pytest.approx(2.1, abs=1e-9)


@pytest.mark.parametrize("dx, dy", [(1.5, 2.0), (1.2, 1.7)])
def test_diagonal(tmp_path, dx, dy):
    drawing = Drawing()
    drain(drawing, "X1", 0, 0)
    drain(drawing, "X2", SIDE + dx, SIDE + dy)
    far_nodes(drawing, ["X3", "X4"])
    report = separation.measure(save(drawing, tmp_path), "DICE_TEST", DICE)
    assert report.least.name == "X1-X2"
    assert report.least.distance_um == pytest.approx(math.hypot(dx, dy), abs=1e-9)


def test_only_inside_one_dice(tmp_path, capsys):
    drawing = Drawing()
    drain(drawing, "M1", 0, 0)
    drain(drawing, "S1", SIDE + 0.5, 0)
    far_nodes(drawing, ["M2", "M3", "M4", "S2", "S3", "S4"])
    drain(drawing, "S3", SIDE + 0.5 + SIDE + 3.0, 0)
    path = save(drawing, tmp_path)

    report = separation.measure(path, "DICE_TEST", [("M1", "M2", "M3", "M4"), ("S1", "S2", "S3", "S4")])
    assert len(report.pairs) == 12
    assert report.least.name == "S1-S3"
    assert report.least.distance_um == pytest.approx(3.0, abs=1e-9)

    code, out, _ = run(capsys, path, "--cell", "DICE_TEST", "--dice", "M1,M2,M3,M4", "--dice", "S1,S2,S3,S4")
    assert code == 0
    assert "min_pair_distance_um = 3.000" in out.splitlines()


def test_polygon_distance():
    across = db.Polygon(db.Box(0, 400, 2000, 600))
    down = db.Polygon(db.Box(900, 0, 1100, 1000))
    assert separation.polygon_distance(across, down) == 0
    assert separation.polygon_distance(db.Polygon(db.Box(0, 0, 100, 100)), down) == 800 ** 2
    slanted = db.Polygon([db.Point(300, 0), db.Point(300, 300), db.Point(0, 300)])
    assert separation.polygon_distance(db.Polygon(db.Box(0, 0, 100, 100)), slanted) == 5000


# ---- islands and nets -----------------------------------------------------------------------------------------

def test_gate_splits_a_strip(tmp_path):
    drawing = Drawing()
    drawing.rect("diff", 0, 0, 1.7, 0.6)
    drawing.rect("poly", 0.6, -0.15, 1.1, 0.75)
    for name, x in (("X1", 0.215), ("X2", 1.315)):
        drawing.rect("licon", x, 0.215, x + 0.17, 0.385)
        drawing.rect("li1", x - 0.08, 0.135, x + 0.25, 0.465)
        drawing.label("li1", name, x + 0.085, 0.3)
    far_nodes(drawing, ["X3", "X4"])
    report = separation.measure(save(drawing, tmp_path), "DICE_TEST", DICE)
    assert report.least.name == "X1-X2"
    assert not report.least.shared
    assert report.least.distance_um == pytest.approx(0.5, abs=1e-9)


def test_shorted_pair(tmp_path, capsys):
    drawing = two_pairs(3.0, 3.0)
    drawing.rect("li1", 0.2, 0.3, SIDE + 3.0 + 0.4, 0.6)
    path = save(drawing, tmp_path)

    report = separation.measure(path, "DICE_TEST", DICE)
    assert report.least.name == "X1-X2"
    assert report.least.shared
    assert report.least.distance_um == 0

    code, out, _ = run(capsys, path, "--cell", "DICE_TEST", "--dice", "X1,X2,X3,X4")
    assert code == 0
    assert "X1 and X2 share a net" in out
    assert "min_pair_distance_um = 0.000" in out.splitlines()


@pytest.mark.parametrize("pin", [False, True])
def test_label_on_met1(tmp_path, pin):
    drawing = Drawing()
    contact = drain(drawing, "X1", 0, 0, label=None)
    drawing.add("mcon", contact)
    # The pin shape alone reaches the label, as a pin drawn past the end of its met1.
    top = Box(contact.x0 - 0.06, 3.5, contact.x1 + 0.06, 4.0)
    drawing.rect("met1", contact.x0 - 0.06, contact.y0 - 0.06, contact.x1 + 0.06, 3.6 if pin else 4.0)
    if pin:
        drawing.pins.append(Terminal("met1", top, "X1"))
    drawing.label("met1", "X1", top.cx, 3.9)
    drain(drawing, "X2", SIDE + 2.3, 0)
    # An unlabelled li1 island under the met1 label must not take the name.
    drain(drawing, None, top.cx - SIDE / 2, 3.45)
    far_nodes(drawing, ["X3", "X4"])

    report = separation.measure(save(drawing, tmp_path), "DICE_TEST", DICE)
    least = report.least
    assert (least.name, least.first_net, least.second_net) == ("X1-X2", "X1", "X2")
    assert least.distance_um == pytest.approx(2.3, abs=1e-9)


def test_label_through_met2(tmp_path):
    drawing = Drawing()
    contact = drain(drawing, "X1", 0, 0, label=None)
    drawing.add("mcon", contact)
    drawing.add("met1", contact.grown(0.06))
    drawing.add("via", contact)
    drawing.rect("met2", contact.x0 - 0.1, contact.y0 - 0.1, 6.0, contact.y1 + 0.1)
    drawing.label("met2", "X1", 5.9, contact.cy)
    drain(drawing, "X2", SIDE + 2.05, 0)
    far_nodes(drawing, ["X3", "X4"])
    report = separation.measure(save(drawing, tmp_path), "DICE_TEST", DICE)
    assert report.least.name == "X1-X2"
    assert report.least.distance_um == pytest.approx(2.05, abs=1e-9)


def test_gate_contact_joins_nets(tmp_path):
    # X2's li1 reaches its island only through a poly line and two poly licons.
    drawing = Drawing()
    drain(drawing, "X1", 0, 0)
    contact = drain(drawing, None, SIDE + 2.2, 0)
    drawing.rect("poly", contact.x0 - 0.05, 2.0, contact.x1 + 0.05, 4.0)
    for y in (2.1, 3.7):
        drawing.rect("licon", contact.x0, y, contact.x1, y + 0.17)
        drawing.rect("li1", contact.x0 - 0.08, y - 0.08, contact.x1 + 0.08, y + 0.25)
    drawing.rect("li1", contact.x0 - 0.08, contact.y0 - 0.08, contact.x1 + 0.08, 2.35)
    drawing.label("li1", "X2", contact.cx, 3.8)
    far_nodes(drawing, ["X3", "X4"])
    report = separation.measure(save(drawing, tmp_path), "DICE_TEST", DICE)
    assert report.least.name == "X1-X2"
    assert report.least.distance_um == pytest.approx(2.2, abs=1e-9)


def test_diffusion_kinds(tmp_path):
    drawing = two_pairs(2.5, 3.0)
    drawing.rect("nsdm", -0.2, -0.2, SIDE + 0.2, SIDE + 0.2)
    drawing.rect("psdm", SIDE + 2.3, -0.2, SIDE + 2.5 + SIDE + 0.2, SIDE + 0.2)
    drawing.rect("nwell", SIDE + 2.0, -0.5, SIDE + 2.5 + SIDE + 0.5, SIDE + 0.5)
    drawing.rect("nwell", SIDE + 2.5, 9.5, SIDE + 3.0 + SIDE + 0.5, 10 + SIDE + 0.5)
    report = separation.measure(save(drawing, tmp_path), "DICE_TEST", DICE)
    kinds = pair(report, "X1", "X2")
    assert (kinds.first_kind, kinds.second_kind) == ("n", "p")
    kinds = pair(report, "X3", "X4")
    assert (kinds.first_kind, kinds.second_kind) == ("n", "p")
    assert "n/p  X1 to X2" in pair(report, "X1", "X2").line()


def test_unknown_kind_without_implants(tmp_path):
    report = separation.measure(save(two_pairs(2.5, 3.0), tmp_path), "DICE_TEST", DICE)
    assert (report.least.first_kind, report.least.second_kind) == ("?", "?")


def test_islands_in_a_subcell(tmp_path):
    leaf = gdstk.Cell("LEAF")
    leaf.add(gdstk.rectangle((0, 0), (SIDE, SIDE), *LAYERS["diff"]))
    leaf.add(gdstk.rectangle((0.215, 0.215), (0.385, 0.385), *LAYERS["licon"]))
    leaf.add(gdstk.rectangle((0.135, 0.135), (0.465, 0.465), *LAYERS["li1"]))
    leaf.add(gdstk.Label("X4", (0.3, 0.3), layer=LABELS["li1"][0], texttype=LABELS["li1"][1]))
    top = gdstk.Cell("DICE_TEST")
    top.add(gdstk.Reference(leaf, (0, 0)), gdstk.Reference(leaf, (SIDE + 2.25, 0)))
    for name, x in (("X1", 0.3), ("X2", SIDE + 2.25 + 0.3)):
        top.add(gdstk.Label(name, (x, 0.3), layer=LABELS["li1"][0], texttype=LABELS["li1"][1]))
    drawing = Drawing()
    far_nodes(drawing, ["X3", "X4"])
    top.add(*drawing.to_cell("FAR").get_polygons(), *drawing.to_cell("FAR").get_labels())
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, leaf)
    path = tmp_path / "cell.gds"
    library.write_gds(str(path))

    report = separation.measure(path, "DICE_TEST", DICE)
    assert report.least.name == "X1-X2"
    assert report.least.distance_um == pytest.approx(2.25, abs=1e-9)


# ---- clock groups ---------------------------------------------------------------------------------------------

def clock_cell(tmp_path):
    drawing = Drawing()
    drain(drawing, "X3", 0, 0)
    drain(drawing, "CKB_1", SIDE + 1.0, 0)
    drain(drawing, "X1", 0, 6.0)
    drain(drawing, "X2", 8.0, 6.0)
    drain(drawing, "X4", 8.0, 0)
    return save(drawing, tmp_path)


def test_clock_group(tmp_path, capsys):
    path = clock_cell(tmp_path)

    report = separation.measure(path, "DICE_TEST", DICE, clocks={"X1": ["CKB_1"]})
    least = report.least
    assert (least.name, least.first_net, least.second_net) == ("X1-X3", "CKB_1", "X3")
    assert least.distance_um == pytest.approx(1.0, abs=1e-9)

    plain = separation.measure(path, "DICE_TEST", DICE)
    assert plain.least.distance_um > 5.0

    code, out, _ = run(capsys, path, "--cell", "DICE_TEST", "--dice", "X1,X2,X3,X4",
                       "--clock", "X1=CKB_1", "--min", "2.0")
    assert code == 1
    assert "min_pair_distance_um = 1.000" in out.splitlines()
    assert "X1-X3" in out.splitlines()[-1]


def test_clock_of_unknown_node(tmp_path, capsys):
    code, _, err = run(capsys, clock_cell(tmp_path), "--cell", "DICE_TEST", "--dice", "X1,X2,X3,X4",
                       "--clock", "Q=CKB_1")
    assert code == 1
    assert "clock group Q" in err


# ---- errors ---------------------------------------------------------------------------------------------------

def complete(tmp_path):
    return save(two_pairs(3.0, 3.0), tmp_path)


def fails(capsys, path, dice, match, clocks=(), cell="DICE_TEST"):
    with pytest.raises(SeparationError, match=match):
        separation.measure(path, cell, [tuple(dice.split(","))],
                           {node: [net] for node, net in (entry.split("=") for entry in clocks)})
    argv = [path, "--cell", cell, "--dice", dice]
    for entry in clocks:
        argv += ["--clock", entry]
    code, out, err = run(capsys, *argv)
    assert code == 1
    assert "min_pair_distance_um" not in out
    assert err.startswith("separation: error:")
    return err


def test_node_without_label(tmp_path, capsys):
    drawing = two_pairs(3.0, 3.0)
    drawing.labels = [label for label in drawing.labels if label.text != "X3"]
    err = fails(capsys, save(drawing, tmp_path), "X1,X2,X3,X4", "no label X3")
    assert "X3" in err


def test_clock_without_label(tmp_path, capsys):
    fails(capsys, complete(tmp_path), "X1,X2,X3,X4", "no label CKB_1", clocks=["X1=CKB_1"])


def test_label_without_diffusion(tmp_path, capsys):
    drawing = two_pairs(3.0, 3.0)
    drawing.rect("li1", 0, 5, 1, 6)
    drawing.label("li1", "CKB_1", 0.5, 5.5)
    fails(capsys, save(drawing, tmp_path), "X1,X2,X3,X4", "label CKB_1 .* no source/drain diffusion",
          clocks=["X1=CKB_1"])


@pytest.mark.parametrize("datatype", [LABELS["met1"], PINS["met1"]])
def test_label_on_no_shape(tmp_path, capsys, datatype):
    drawing = two_pairs(3.0, 3.0)
    drawing.labels = [label for label in drawing.labels if label.text != "X4"]
    text = gdstk.Label("X4", (50, 50), layer=datatype[0], texttype=datatype[1])
    fails(capsys, save(drawing, tmp_path, extra=[text]), "X1,X2,X3,X4", "label X4 on met1 .* on no met1 shape")


def test_garbled_gds(tmp_path, capsys):
    path = tmp_path / "cell.gds"
    path.write_bytes(bytes(range(256)) * 4)
    fails(capsys, path, "X1,X2,X3,X4", "cannot read layout")


def test_truncated_gds(tmp_path, capsys):
    path = complete(tmp_path)
    path.write_bytes(path.read_bytes()[:200])
    fails(capsys, path, "X1,X2,X3,X4", "cannot read layout")


def test_missing_file(tmp_path, capsys):
    fails(capsys, tmp_path / "none.gds", "X1,X2,X3,X4", "none.gds: no such file")


def test_missing_cell(tmp_path, capsys):
    fails(capsys, complete(tmp_path), "X1,X2,X3,X4", "no cell DLXDICE_1", cell="DLXDICE_1")


@pytest.mark.parametrize("dice", ["X1,X2,X3", "X1,X2,X3,X4,X5"])
def test_dice_of_wrong_size(tmp_path, capsys, dice):
    fails(capsys, complete(tmp_path), dice, "a DICE has four nodes")


@pytest.mark.parametrize("dice, clocks", [("X1,X2,X3,X1", ()), ("X1,X2,X3,X4", ("X1=X2",))])
def test_name_used_twice(tmp_path, capsys, dice, clocks):
    fails(capsys, complete(tmp_path), dice, "used twice", clocks=clocks)


def test_empty_name(tmp_path, capsys):
    fails(capsys, complete(tmp_path), "X1,,X3,X4", "empty net name")


def test_no_diffusion(tmp_path, capsys):
    drawing = Drawing()
    for index, name in enumerate(DICE[0]):
        drawing.rect("li1", 3 * index, 0, 3 * index + 1, 1)
        drawing.label("li1", name, 3 * index + 0.5, 0.5)
    fails(capsys, save(drawing, tmp_path), "X1,X2,X3,X4", "cell DICE_TEST has no diffusion")


def test_bad_arguments(tmp_path, capsys):
    path = complete(tmp_path)
    assert run(capsys, path, "--dice", "X1,X2,X3,X4")[0] == 1
    assert run(capsys, path, "--cell", "DICE_TEST", "--dice", "X1,X2,X3,X4", "--clock", "CKB_1")[0] == 1
    code, _, err = run(capsys, path, "--cell", "DICE_TEST", "--dice", "X1,X2,X3,X4", "--min", "nan")
    assert code == 1
    assert "--min" in err


# ---- extracted netlist ----------------------------------------------------------------------------------------

NETLIST = """* DICE_TEST, extracted by Magic
.subckt DICE_TEST VGND VPWR
X0 VGND x2 X1 VGND sky130_fd_pr__nfet_g5v0d10v5 ad=0.2 pd=1.9 as=0.2 ps=1.9 w=0.75 l=0.5
X1 x3 X4 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5
Cw0 X1 VGND 1.2e-16
.ends DICE_TEST
"""


def netlist(tmp_path, text=NETLIST):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_netlist_holds_every_node(tmp_path, capsys):
    code, out, _ = run(capsys, complete(tmp_path), "--cell", "DICE_TEST", "--dice", "X1,X2,X3,X4",
                       "--netlist", netlist(tmp_path))
    assert code == 0
    assert out.splitlines()[-1].startswith("min_pair_distance_um = ")


@pytest.mark.parametrize("text, match", [
    (NETLIST.replace("x3 X4", "x5 X4"), "has no net X3"),
    (NETLIST.replace("DICE_TEST", "OTHER"), "no subcircuit DICE_TEST"),
    (NETLIST.replace(".ends DICE_TEST\n", ""), "has no .ends"),
    (NETLIST.replace(" w=0.8 l=0.5", "\n+ w=0.8 l=0.5"), "continuation line"),
    (NETLIST + NETLIST, "defined twice"),
])
def test_netlist_faults(tmp_path, capsys, text, match):
    code, out, err = run(capsys, complete(tmp_path), "--cell", "DICE_TEST", "--dice", "X1,X2,X3,X4",
                         "--netlist", netlist(tmp_path, text))
    assert code == 1
    assert "min_pair_distance_um" not in out
    assert match in err


def test_netlist_missing(tmp_path, capsys):
    code, _, err = run(capsys, complete(tmp_path), "--cell", "DICE_TEST", "--dice", "X1,X2,X3,X4",
                       "--netlist", tmp_path / "none.spice")
    assert code == 1
    assert "cannot read netlist" in err


# ---- several cells --------------------------------------------------------------------------------------------

def save_as(drawing, tmp_path, name):
    path = tmp_path / f"{name}.gds"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(drawing.to_cell(name))
    library.write_gds(str(path))
    return path


@pytest.mark.parametrize("gaps, least", [((2.2, 2.5), "LATCH X1-X2"), ((2.5, 2.2), "FLOP X1-X2")])
def test_least_over_cells_in_both_orders(tmp_path, capsys, gaps, least):
    save_as(two_pairs(gaps[0], 6.0), tmp_path, "LATCH")
    save_as(two_pairs(gaps[1], 6.0), tmp_path, "FLOP")
    code, out, _ = run(capsys, tmp_path / "{cell}.gds", "--dice", "LATCH:X1,X2,X3,X4",
                       "--dice", "FLOP:X1,X2,X3,X4", "--min", "2.0")
    assert code == 0
    lines = out.splitlines()
    assert len(lines) == 14
    assert lines[0].split()[:2] == ["LATCH", "X1-X2"]
    assert lines[6].split()[:2] == ["FLOP", "X1-X2"]
    assert " ".join(lines[-2].split()[1:3]) == least
    assert lines[-1] == "min_pair_distance_um = 2.200"


def test_one_cell_of_several_fails(tmp_path, capsys):
    save_as(two_pairs(2.5, 6.0), tmp_path, "LATCH")
    save_as(two_pairs(1.99, 6.0), tmp_path, "FLOP")
    code, out, _ = run(capsys, tmp_path / "{cell}.gds", "--dice", "LATCH:X1,X2,X3,X4",
                       "--dice", "FLOP:X1,X2,X3,X4", "--min", "2.0")
    assert code == 1
    assert "FAIL: FLOP X1-X2 at 1.990 um" in out


def test_clock_group_of_a_named_cell(tmp_path, capsys):
    drawing = two_pairs(6.0, 6.0)
    drain(drawing, "CKB_1", 2 * SIDE + 6.0 + 0.9, 0.25)
    save_as(drawing, tmp_path, "FLOP")
    save_as(two_pairs(6.0, 6.0), tmp_path, "LATCH")
    argv = [tmp_path / "{cell}.gds", "--dice", "LATCH:X1,X2,X3,X4", "--dice", "FLOP:X1,X2,X3,X4"]
    code, out, _ = run(capsys, *argv, "--clock", "FLOP:X1=CKB_1")
    assert code == 0
    assert out.splitlines()[-1] == "min_pair_distance_um = 0.900"
    code, out, _ = run(capsys, *argv, "--clock", "LATCH:X1=CKB_1")
    assert code == 1


@pytest.mark.parametrize("argv, match", [
    (["--dice", "LATCH:X1,X2,X3,X4", "--dice", "FLOP:X1,X2,X3,X4"], "holding {cell}"),
    (["--dice", "X1,X2,X3,X4"], "no cell given"),
    (["--dice", "LATCH:X1,X2,X3,X4", "--clock", "FLOP:X1=CKB_1"], "has no DICE"),
])
def test_cell_arguments(tmp_path, capsys, argv, match):
    path = save_as(two_pairs(6.0, 6.0), tmp_path, "LATCH")
    code, out, err = run(capsys, path, *argv)
    assert code == 1
    assert match in err
    assert "min_pair_distance_um" not in out


def test_missing_layout_of_one_cell(tmp_path, capsys):
    save_as(two_pairs(6.0, 6.0), tmp_path, "LATCH")
    code, _, err = run(capsys, tmp_path / "{cell}.gds", "--dice", "LATCH:X1,X2,X3,X4", "--dice", "FLOP:X1,X2,X3,X4")
    assert code == 1
    assert "FLOP.gds: no such file" in err
