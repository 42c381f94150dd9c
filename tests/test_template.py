# ---------------------------------------------------------------------------------------------------------------
# test_template.py                      row template limits and frame
# ---------------------------------------------------------------------------------------------------------------

import pytest

from woks import rules as rule_table
from woks import template as row_template
from woks.template import TemplateError, frame

RULES = rule_table.load()
TEXT = row_template.DEFAULT_PATH.read_text()


def with_value(tmp_path, key, value):
    lines = []
    for line in TEXT.splitlines():
        name = line.split("=")[0].strip()
        lines.append(f"{key:<13} = {value}" if name == key else line)
    path = tmp_path / "template.toml"
    path.write_text("\n".join(lines) + "\n")
    return row_template.load(path, rules=RULES)


def test_template_loads():
    template = row_template.load(rules=RULES)
    assert template.height == pytest.approx(11 * template.met1_pitch)
    assert template.li_margin == pytest.approx(0.255)


# key, value at the limit, value just past it, message
LIMITS = [
    ("ndiff_top",     1.000, 1.005, "diff/tap.9"),
    ("pdiff_bottom",  1.670, 1.665, "diff/tap.17"),
    ("side_margin",   0.150, 0.145, "diff/tap.15a"),
    ("ndiff_bottom",  0.245, 0.240, "Magic's rebuilt hvntm"),
    ("pdiff_top",     3.835, 3.840, "poly.2"),
    ("side_overhang", 0.180, 0.175, "diff/tap.17"),
    ("hvntm_top",     1.185, 1.180, "hvntm.3"),
]


@pytest.mark.parametrize("key,limit,past,message", LIMITS)
def test_each_limit(tmp_path, key, limit, past, message):
    with_value(tmp_path, key, limit)
    with pytest.raises(TemplateError, match=message):
        with_value(tmp_path, key, past)


def test_height_off_the_pitch_fails(tmp_path):
    with pytest.raises(TemplateError, match="11 met1 pitches"):
        with_value(tmp_path, "height", 4.075)


def test_garbled_or_missing_template_fails(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text(TEXT[: len(TEXT) // 3] + "\n[[[\n")
    with pytest.raises(TemplateError):
        row_template.load(path, rules=RULES)
    with pytest.raises(TemplateError):
        row_template.load(tmp_path / "none.toml", rules=RULES)


def test_frame_spans_the_cell():
    template = row_template.load(rules=RULES)
    drawing = frame(template, template.width(2))
    assert drawing.bbox("boundary").width == pytest.approx(0.96)
    nsdm, psdm = drawing.boxes("nsdm")[0], drawing.boxes("psdm")[0]
    assert nsdm.y1 == pytest.approx(psdm.y0)
    assert drawing.boxes("nwell")[0].x0 == pytest.approx(-template.side_overhang)
    with pytest.raises(TemplateError, match="whole number of sites"):
        frame(template, 1.0)
    with pytest.raises(TemplateError, match="kind"):
        frame(template, 0.96, kind="nokit")


def test_frame_width_limit():
    template = row_template.load(rules=RULES)
    assert frame(template, template.width(57)).bbox("boundary").x1 == pytest.approx(27.36)
    with pytest.raises(TemplateError, match="58 sites"):
        frame(template, template.width(58))


def test_every_row_cell_within_the_width_limit():
    from woks.cells import GENERATORS, build

    template = row_template.load(rules=RULES)
    for name in GENERATORS:
        drawing = build(name, RULES, template)
        outline = drawing.bbox("boundary")
        if outline is None:
            continue
        assert round(outline.width / template.site_width) <= template.max_sites, name
