# ---------------------------------------------------------------------------------------------------------------
# dice.py                               DLXDICE_1 and LATCH_REF from the primitives
# ---------------------------------------------------------------------------------------------------------------

from ..template import frame
from .strips import PStrip, Pin, Route, Strips, draw
from .tap import tap

# ---- DLXDICE_1 -------------------------------------------------------------------------------------------------

# One n strip of 14 gates holds the four storage columns X1, X3, X2 and X4, each 2.84 um (four gates) from the
# next, with the data inverters and the Q inverter between them. Every storage gate is one poly column through
# both bands: gate X2 pulls X1 down and X3 up, and so on round the ring. Each pull-up is 0.8 um wide at the top of
# the p band, so its drain lies 2.035 um above the n drain of the node below it (X3 under X1, X2 under X4).
#
#   n   VGND X1 DB VGND DB X3 VGND Q VGND X2 DN VGND DN X4 VGND
#   gate   X2 GATE DN  DN GATE X4  X2 X2  X3 GATE D   D GATE X1
#   p   X3 VPWR | DB VPWR DB | X1 VPWR Q VPWR X4 | DN VPWR DN | VPWR X2
DLXDICE = Strips(
    name     = "DLXDICE_1",
    n_nets   = ("VGND", "X1", "DB", "VGND", "DB", "X3", "VGND", "Q", "VGND", "X2", "DN", "VGND", "DN", "X4", "VGND"),
    gates    = ("X2", "GATE", "DN", "DN", "GATE", "X4", "X2", "X2", "X3", "GATE", "D", "D", "GATE", "X1"),
    p_strips = (PStrip(0,  ("X3", "VPWR"), 0.8),
                PStrip(2,  ("DB", "VPWR", "DB"), 2.1),
                PStrip(5,  ("X1", "VPWR", "Q", "VPWR", "X4"), 0.8),
                PStrip(10, ("DN", "VPWR", "DN"), 2.1),
                PStrip(13, ("VPWR", "X2"), 0.8)),
    routes   = (Route("X2",   1, ("g0", "g6", "g7", "n9")),
                Route("DN",   2, ("g2", "g3", "n10", "n12")),
                Route("GATE", 3, ("g1", "g4", "g9", "g12")),
                Route("X3",   4, ("p0", "n5", "g8")),
                Route("X1",   5, ("n1", "p5", "g13")),
                Route("DB",   6, ("n2", "n4")),
                Route("X4",   6, ("g5", "n13", "p9")),
                Route("X2",   7, ("g7", "p14")),
                Route("GATE", 8, ("g1",)),
                Route("Q",    8, ("n7",)),
                Route("D",    8, ("g10", "g11"))),
    pins     = (Pin("GATE", 2, 7, 9, 8),
                Pin("Q",    11, 7, 9, 8),
                Pin("D",    18, 8, 9, 8)),
    labels   = ("X1", "X2", "X3", "X4", "DB", "DN"),
)
DLXDICE_SITES = 24


def dlxdice(rules, template):
    drawing = frame(template, template.width(DLXDICE_SITES))
    draw(DLXDICE, rules, template, drawing, template.side_margin)
    _fits(drawing, template, 0, template.width(DLXDICE_SITES))
    return drawing


# ---- DFFDICE_1 -------------------------------------------------------------------------------------------------

# Three n strips, 0.5 um apart so that drains of two groups facing across a break stay 2.0 um apart. Each strip ends
# in the drains of clock inverters CKBi. The master's data inverters sit between the two nodes that they write, and
# each slave node lies beside its own buffer and pass device. The pull-ups of one DICE share p strips with the
# drains of the other, and the nets that cross the cell (CLK, D, DN and parts of both rings) run on met2. Each pin
# keeps a met2-free corridor to one edge of the cell, so that the block's router can reach it on met2.
#
#   n   CKB1 VGND M1 DB VGND DB M3 VGND Q VGND B4 S4 VGND | CKB3 VGND S3 B3 VGND M4 DN VGND DN M2 VGND B1 S1 VGND |
#       CKB2 VGND S2 B2 VGND CKB4
#   gate  CLK M2 CKB1 DN DN CKB3 M4 S2 S2 M1 CLK S1 | CLK S4 CLK M4 M1 CKB4 D D CKB2 M3 M2 CLK S2 | CLK S3 CLK M3 CLK
DFFDICE = Strips(
    name     = "DFFDICE_1",
    n_nets   = ("CKB1", "VGND", "M1", "DB", "VGND", "DB", "M3", "VGND", "Q", "VGND", "B4", "S4", "VGND", "CKB3", "VGND", "S3", "B3", "VGND", "M4", "DN", "VGND", "DN", "M2", "VGND", "B1", "S1", "VGND", "CKB2", "VGND", "S2", "B2", "VGND", "CKB4"),
    gates    = ("CLK", "M2", "CKB1", "DN", "DN", "CKB3", "M4", "S2", "S2", "M1", "CLK", "S1", "CLK", "S4", "CLK", "M4", "M1", "CKB4", "D", "D", "CKB2", "M3", "M2", "CLK", "S2", "CLK", "S3", "CLK", "M3", "CLK"),
    breaks   = ((12, 0.5), (25, 0.5)),
    p_strips = (PStrip(0,  ("CKB1", "VPWR", "B1"), 0.8),
                PStrip(3,  ("DB", "VPWR", "DB"), 2.1),
                PStrip(6,  ("B3", "VPWR", "Q", "VPWR", "M2"), 0.8),
                PStrip(11, ("S2", "VPWR"), 0.8),
                PStrip(12, ("CKB3", "VPWR", "S1"), 0.8),
                PStrip(15, ("M1", "VPWR", "B4"), 0.8),
                PStrip(18, ("DN", "VPWR", "DN"), 2.1),
                PStrip(21, ("B2", "VPWR", "M3"), 0.8),
                PStrip(24, ("S3", "VPWR"), 0.8),
                PStrip(25, ("CKB2", "VPWR", "S4"), 0.8),
                PStrip(28, ("M4", "VPWR", "CKB4"), 0.8)),
    routes   = (Route("CLK",  1, ("g0", "g10", "g12", "g14"), "met2"),
                Route("D",    1, ("g18", "g19"), "met2"),
                Route("D",    1, ("g18",)),
                Route("M1",   1, ("n2", "g9")),
                Route("M4",   1, ("g15", "n18"), "met2"),
                Route("DB",   2, ("n3", "n5")),
                Route("M3",   2, ("n6", "g28"), "met2"),
                Route("S1",   2, ("g11", "n25")),
                Route("B1",   3, ("p2", "n24"), "met2"),
                Route("B4",   3, ("n10", "p18")),
                Route("S3",   3, ("p25", "g26")),
                Route("M2",   4, ("p10", "n22", "g22")),
                Route("S2",   4, ("g7", "g24", "n29"), "met2"),
                Route("B2",   5, ("p22", "n30")),
                Route("B3",   5, ("p6", "n16")),
                Route("DN",   5, ("g3", "g4", "n19"), "met2"),
                Route("DN",   5, ("n19", "n21")),
                Route("M2",   6, ("g1", "p10")),
                Route("S3",   6, ("n15", "p25")),
                Route("S4",   6, ("n11", "p29"), "met2"),
                Route("CKB4", 7, ("g17", "n32"), "met2"),
                Route("M1",   7, ("g9", "p16", "g16"), "met2"),
                Route("M3",   7, ("g21", "p24", "g28")),
                Route("Q",    7, ("n8",)),
                Route("S4",   7, ("n11", "g13")),
                Route("CKB1", 8, ("n0", "g2"), "met2"),
                Route("CKB3", 8, ("g5", "n13"), "met2"),
                Route("CLK",  8, ("g14", "g23", "g25", "g27", "g29")),
                Route("S2",   8, ("g7", "g8", "p11")),
                Route("CKB2", 9, ("g20", "n27")),
                Route("CLK",  9, ("g0",)),
                Route("M4",   9, ("g6", "g15", "p30"), "met2"),
                Route("S1",   9, ("g11", "p15"))),
    pins     = (Pin("CLK", 7,  8, 9, 9),
                Pin("D",   51, 1, 2, 1),
                Pin("Q",   6,  7, 8, 7)),
    labels   = ("M1", "M2", "M3", "M4", "S1", "S2", "S3", "S4", "CKB1", "CKB2", "CKB3", "CKB4",
                "B1", "B2", "B3", "B4", "DB", "DN"),
)
DFFDICE_SITES = 54


def dffdice(rules, template):
    drawing = frame(template, template.width(DFFDICE_SITES))
    draw(DFFDICE, rules, template, drawing, template.side_margin)
    _fits(drawing, template, 0, template.width(DFFDICE_SITES))
    return drawing


# ---- LATCH_REF -------------------------------------------------------------------------------------------------

# The same write path, output stage and device sizes with one cross-coupled pair, between two TAPs of its own so
# that its wells are tied inside.
#
#   n   DB VGND DB X1 VGND Q VGND X2 DN VGND DN
#   gate  DN DN GATE X2 X2 X2  X1 GATE D  D
#   p   DB VPWR DB | X1 VPWR Q VPWR X2 | DN VPWR DN
LATCH_REF = Strips(
    name     = "LATCH_REF",
    n_nets   = ("DB", "VGND", "DB", "X1", "VGND", "Q", "VGND", "X2", "DN", "VGND", "DN"),
    gates    = ("DN", "DN", "GATE", "X2", "X2", "X2", "X1", "GATE", "D", "D"),
    p_strips = (PStrip(0, ("DB", "VPWR", "DB"), 2.1),
                PStrip(3, ("X1", "VPWR", "Q", "VPWR", "X2"), 0.8),
                PStrip(8, ("DN", "VPWR", "DN"), 2.1)),
    routes   = (Route("X2",   1, ("g3", "g4", "g5", "n7")),
                Route("DN",   2, ("g0", "g1", "n8", "n10")),
                Route("GATE", 3, ("g2", "g7")),
                Route("X1",   4, ("n3", "g6")),
                Route("DB",   5, ("n0", "n2")),
                Route("GATE", 8, ("g2",)),
                Route("Q",    8, ("n5",)),
                Route("D",    8, ("g8", "g9"))),
    pins     = (Pin("GATE", 9, 7, 9, 8),
                Pin("Q",    13, 7, 9, 8),
                Pin("D",    19, 7, 9, 8)),
    labels   = ("X1", "X2", "DB", "DN"),
)
LATCH_REF_SITES = 20


def latch_ref(rules, template):
    tap_width = template.width(template.section("tap")["sites"])
    core = template.width(LATCH_REF_SITES)
    drawing = tap(rules, template)
    drawing.merge(frame(template, core), tap_width, 0)
    drawing.merge(tap(rules, template), tap_width + core, 0)
    draw(LATCH_REF, rules, template, drawing, tap_width + template.side_margin)
    _fits(drawing, template, tap_width, tap_width + core)

    # the taps tie the wells to the rails, so the wells carry no names of their own
    drawing.labels = [label for label in drawing.labels if label.text not in ("VPB", "VNB")]
    return drawing


def _fits(drawing, template, x0, x1):
    diff = [box for box in drawing.boxes("diff") if box.x0 >= x0 - 1e-9]
    if max(box.x1 for box in diff) > x1 - template.side_margin + 1e-9:
        raise ValueError(f"devices run past {x1 - template.side_margin:.3f} um")
