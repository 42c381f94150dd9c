# ---------------------------------------------------------------------------------------------------------------
# lef.py                                site and cell LEF writer
# ---------------------------------------------------------------------------------------------------------------

from .layout import Box, box_of, region

HEADER = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'

CLASSES = {"TAP": "CORE WELLTAP", "FILL1": "CORE SPACER", "FILL4": "CORE SPACER", "LATCH_REF": "BLOCK"}
DIRECTIONS = {"A": "INPUT", "B": "INPUT", "C": "INPUT", "D": "INPUT", "GATE": "INPUT", "CLK": "INPUT",
              "Y": "OUTPUT", "X": "OUTPUT", "Q": "OUTPUT", "HI": "OUTPUT", "LO": "OUTPUT"}
SUPPLIES = {"VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}


def _number(value):
    return f"{value:.3f}"


def _rect(box):
    return f"RECT {_number(box.x0)} {_number(box.y0)} {_number(box.x1)} {_number(box.y1)} ;"


def _rectangles(polygons):
    """Manhattan polygons cut into rectangles for RECT statements."""
    return [box_of(piece.bbox()) for polygon in region(polygons).each()
            for piece in polygon.decompose_trapezoids()]


def site_text(template):
    return (HEADER + f"\nSITE {template.site}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {_number(template.site_width)} BY {_number(template.height)} ;\nEND {template.site}\n"
            "\nEND LIBRARY\n")


def cell_text(name, drawing, template):
    outline = drawing.bbox("boundary")
    kind = CLASSES.get(name, "CORE")
    lines = [HEADER, f"MACRO {name}", f"  CLASS {kind} ;", f"  FOREIGN {name} ;",
             "  ORIGIN 0.000 0.000 ;", f"  SIZE {_number(outline.width)} BY {_number(outline.height)} ;",
             "  SYMMETRY X Y ;"]
    if kind != "BLOCK":
        lines.append(f"  SITE {template.site} ;")

    # pins in name order, supplies with their wells
    pins = {}
    for pin in drawing.pins:
        pins.setdefault(pin.net, []).append((pin.layer, pin.box))
    labels = {label.text for label in drawing.labels}
    if "VPB" in labels:
        pins["VPB"] = [("nwell", box) for box in drawing.boxes("nwell")]
    if "VNB" in labels:
        pins["VNB"] = [("pwell", Box(0, 0, outline.width, template.nwell_bottom))]

    for net in sorted(pins):
        direction = "INOUT" if net in SUPPLIES else DIRECTIONS.get(net, "INOUT")
        use = SUPPLIES.get(net, "SIGNAL")
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if net in ("VPWR", "VGND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer in sorted({layer for layer, _ in pins[net]}):
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        {_rect(box)}" for item_layer, box in pins[net] if item_layer == layer]
        lines += ["    END", f"  END {net}"]

    # everything else on li1, met1 and met2
    pin_boxes = [box for pin in drawing.pins for box in [pin.box] if pin.layer == "met1"]
    obstructions = []
    for layer in ("li1", "met1", "met2"):
        boxes = drawing.boxes(layer) + _rectangles(drawing.polygons.get(layer, []))
        boxes = [box for box in boxes if layer != "met1" or not any(pin.contains(box) for pin in pin_boxes)]
        if boxes:
            obstructions.append(f"      LAYER {layer} ;")
            obstructions += [f"        {_rect(box)}" for box in sorted(set(boxes), key=lambda b: (b.y0, b.x0, b.y1, b.x1))]
    if obstructions:
        lines += ["  OBS"] + obstructions + ["  END"]
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_site_lef(template, path):
    path.write_text(site_text(template))


def write_cell_lef(name, drawing, template, path):
    path.write_text(cell_text(name, drawing, template))
