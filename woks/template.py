# ---------------------------------------------------------------------------------------------------------------
# template.py                           woks3v3 row frame for every cell
# ---------------------------------------------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .layout import Box, Drawing

DEFAULT_PATH = Path(__file__).with_name("template.toml")

# Magic rebuilds hvntm from the n diffusion (grown by hvntm.3) and closes gaps under 0.69 um before it checks
# hvntm.2, so a gap it leaves open is at least 0.69 um wide in x or y.
MAGIC_HVNTM_CLOSE = 0.69


class TemplateError(ValueError):
    pass


@dataclass(frozen=True)
class Template:
    data: dict

    def __getattr__(self, name):
        for section in self.data.values():
            if name in section:
                return section[name]
        raise AttributeError(name)

    def section(self, name):
        return self.data[name]

    @property
    def li_margin(self):
        """Closest non-rail li1 may come to a row edge."""
        return self.li1_width / 2 + self.rules.li_spacing

    @property
    def met1_margin(self):
        return self.met1_width / 2 + self.rules.met1_spacing

    def width(self, sites):
        return round(sites * self.site_width, 3)

    def rail_mcon_xs(self, width):
        count = int(round((width - self.mcon_offset) / self.mcon_pitch - 0.5)) + 1
        return [round(self.mcon_offset + index * self.mcon_pitch, 3) for index in range(count)
                if self.mcon_offset + index * self.mcon_pitch < width]

    def pin_landing(self, x, y_first, y_last):
        """A signal pin's met1 over tracks y_first to y_last at x, where a via lands on any of them."""
        from .layout import Box

        rules = self.rules
        half = rules.via_size / 2 + rules.met1_via_enclosure
        reach = rules.via_size / 2 + rules.met1_via_enclosure_end
        return Box(x - half, y_first - reach, x + half, y_last + reach)

    def met1_tracks(self, y0, y1):
        tracks, y = [], self.met1_offset
        while y < y1:
            if y > y0:
                tracks.append(round(y, 3))
            y += self.met1_pitch
        return tracks


def load(path=DEFAULT_PATH, rules=None):
    from .rules import load as load_rules

    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TemplateError(f"{path}: {error}") from error
    template = Template(data)
    object.__setattr__(template, "rules", rules or load_rules())
    check(template)
    return template


def check(template):
    height, pitch = template.height, template.met1_pitch
    if abs(height - 11 * pitch) > 1e-6:
        raise TemplateError(f"row height {height} is not 11 met1 pitches of {pitch}")
    rules = template.rules
    bands = template.section("bands")
    if bands["nwell_bottom"] - bands["ndiff_top"] < rules.ndiff_nwell_spacing - 1e-9:
        raise TemplateError("n diffusion band is closer to nwell than diff/tap.9 allows")
    if bands["pdiff_bottom"] - bands["nwell_bottom"] < rules.nwell_pdiff_enclosure - 1e-9:
        raise TemplateError("p diffusion band is closer to the nwell edge than diff/tap.17 allows")
    if 2 * bands["ndiff_bottom"] < rules.diff_spacing - 1e-9:
        raise TemplateError("n diffusion of rows that share VGND would break diff/tap.15a")
    if 2 * bands["side_margin"] < rules.diff_spacing - 1e-9:
        raise TemplateError("side margin would break diff/tap.15a between abutted cells")
    if bands["ndiff_bottom"] - rules.poly_gate_extension < rules.poly_spacing / 2 - 1e-9:
        raise TemplateError("gate ends of rows that share VGND would break poly.2")
    if bands["side_margin"] + template.side_overhang < rules.nwell_pdiff_enclosure - 1e-9:
        raise TemplateError("p diffusion of a cell at a row end would break diff/tap.17")
    if template.height - bands["pdiff_top"] - rules.poly_gate_extension < rules.poly_spacing / 2 - 1e-9:
        raise TemplateError("gate ends of rows that share VPWR would break poly.2")
    # Magic's hvntm of two rows that share VGND must not leave a diagonal gap between 0.69 and 0.7 um
    gap = 2 * (bands["ndiff_bottom"] - rules.hvntm_ndiff_enclosure)
    if gap > 0 and gap * gap + MAGIC_HVNTM_CLOSE ** 2 < rules.hvntm_spacing ** 2 - 1e-9:
        raise TemplateError("Magic's rebuilt hvntm of rows that share VGND would break hvntm.2 at a corner")
    if 2 * bands["nwell_bottom"] < rules.hv_nwell_spacing - 1e-9:
        raise TemplateError("nwells of rows that share VGND would break nwell.8")
    if template.hvntm_top - bands["ndiff_top"] < rules.hvntm_ndiff_enclosure - 1e-9:
        raise TemplateError("hvntm ends closer to the n diffusion band than hvntm.3 allows")


# ---- frame -----------------------------------------------------------------------------------------------------

def frame(template, width, kind="logic"):
    """Rails, wells, marker, implants and boundary of a cell `width` um wide."""
    if kind not in ("logic", "tap"):
        raise TemplateError(f"frame kind {kind!r} is not logic or tap")
    sites = width / template.site_width
    if abs(sites - round(sites)) > 1e-6:
        raise TemplateError(f"cell width {width} is not a whole number of sites")
    if round(sites) > template.max_sites:
        raise TemplateError(f"cell of {round(sites)} sites is wider than the {template.max_sites} sites "
                            "that TAPs on both sides reach")

    height = template.height
    drawing = Drawing()
    drawing.add("boundary", Box(0, 0, width, height))

    # supply rails
    half_met1, half_li = template.met1_width / 2, template.li1_width / 2
    mcon = template.rules.mcon_size / 2
    for name, y in (("VGND", 0.0), ("VPWR", height)):
        rail = Box(0, y - half_met1, width, y + half_met1)
        drawing.add("met1", rail)
        drawing.add("li1", Box(0, y - half_li, width, y + half_li))
        for x in template.rail_mcon_xs(width):
            drawing.add("mcon", Box(x - mcon, y - mcon, x + mcon, y + mcon))
        drawing.pins.append(_rail_pin(name, rail))
        drawing.label("met1", name, template.mcon_offset, y)

    # wells and marker
    # nwell and hvi reach past the side edges, so a cell at a row end still encloses its p diffusion
    overhang = template.side_overhang
    drawing.add("nwell", Box(-overhang, template.nwell_bottom, width + overhang, template.nwell_top))
    drawing.add("hvi", Box(-overhang, template.hvi_bottom, width + overhang, template.hvi_top))
    if kind == "logic":
        drawing.label("nwell", "VPB", width / 2, (template.nwell_bottom + height) / 2)
        drawing.label("pwell", "VNB", width / 2, template.nwell_bottom / 2)

    # implants and tip implant
    layers = template.section("layers")
    bottom, top = layers["hvntm_bottom"], layers["hvntm_top"]
    if kind == "logic":
        split = layers["implant_split"]
        drawing.add("nsdm", Box(0, 0, width, split))
        drawing.add("psdm", Box(0, split, width, height))
        drawing.add("hvntm", Box(0, bottom, width, top))
    else:
        # the substrate tap sits in a notch of hvntm, walled by strips of full width
        tap = template.section("tap")
        strip, floor = tap["hvntm_strip"], tap["hvntm_floor"]
        drawing.add("hvntm", Box(0, bottom, width, floor))
        drawing.add("hvntm", Box(0, floor, strip, top))
        drawing.add("hvntm", Box(width - strip, floor, width, top))
    return drawing


def _rail_pin(name, box):
    from .layout import Terminal

    return Terminal("met1", box, name)
