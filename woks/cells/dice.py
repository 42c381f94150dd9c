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
