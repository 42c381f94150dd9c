# ---------------------------------------------------------------------------------------------------------------
# test_tutorial.py                      tutorial inverter and its threshold
# ---------------------------------------------------------------------------------------------------------------

import json

import klayout.db as kdb
import pytest

from woks import build, drc, threshold
from woks import rules as rule_table
from woks.cells.tutorial import inverter
from woks.layout import LABELS, LAYERS
from woks.threshold import TOLERANCE, Fit, ThresholdError

RULES = rule_table.load()
CELL = "INV_TUTORIAL"

# spec.switching_threshold_tt18 of `signoff run signoff/tutorial_inverter.toml`
SIMULATED_TT18 = 0.49923


# -- helpers ----------------------------------------------------------------------------------------------------

class Layout:
    """Merged layers and labels of one GDS top cell, in um."""

    def __init__(self, path):
        self.layout = kdb.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.top_cell()

    def region(self, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return kdb.Region()
        return kdb.Region(self.cell.begin_shapes_rec(index)).merged()

    def boxes(self, layer):
        scale = self.layout.dbu
        return [[value * scale for value in (polygon.bbox().left, polygon.bbox().bottom, polygon.bbox().right,
                                             polygon.bbox().top)] for polygon in self.region(layer).each()]

    def labels(self, layer):
        index = self.layout.find_layer(*LABELS[layer])
        found = {}
        if index is None:
            return found
        for shape in self.cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = shape.text_pos
        return found


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    assert build.main(["--out", str(out), "gds", CELL]) == 0
    return out / "gds" / f"{CELL}.gds"


@pytest.fixture(scope="module")
def layout(built):
    return Layout(built)


def devices(layout):
    """(n, p) gate regions, told apart by the nwell."""
    gates = (layout.region("poly") & layout.region("diff")).merged()
    nwell = layout.region("nwell")
    p = gates.inside(nwell)
    n = gates.outside(nwell)
    assert n.count() == 1 and p.count() == 1
    return n, p


def size_um(region, layout):
    box = region.bbox()
    return box.width() * layout.layout.dbu, box.height() * layout.layout.dbu


# -- geometry ---------------------------------------------------------------------------------------------------

def test_gates_have_the_tutorial_sizes(layout):
    n, p = devices(layout)
    n_length, n_width = size_um(n, layout)
    p_length, p_width = size_um(p, layout)
    assert (n_length, n_width) == pytest.approx((0.15, 1.0))
    assert (p_length, p_width) == pytest.approx((0.15, 3.5))


def test_p_device_stacked_above_n_device(layout):
    n, p = devices(layout)
    assert p.bbox().bottom > n.bbox().top
    assert p.bbox().center().x == n.bbox().center().x


def test_one_poly_shape_runs_through_both_diffusions(layout):
    poly = layout.region("poly")
    diffusions = layout.region("diff")
    assert diffusions.count() == 2
    crossing = [polygon for polygon in poly.each()
                if kdb.Region(polygon).interacting(diffusions).count() == 1
                and (kdb.Region(polygon) & diffusions).merged().count() == 2]
    assert len(crossing) == 1
    assert poly.count() == 1
    assert (diffusions - poly).count() == 4


def test_gate_contact_lies_between_the_devices(layout):
    n, p = devices(layout)
    poly_contacts = layout.region("licon") & layout.region("poly")
    assert poly_contacts.count() == 1
    contact = poly_contacts.bbox()
    assert n.bbox().top < contact.bottom and contact.top < p.bbox().bottom
    margin = round(RULES.npc_licon_enclosure / layout.layout.dbu)
    assert contact.enlarged(margin).inside(layout.region("npc").bbox())


def test_taps_sit_left_of_both_devices(layout):
    taps = layout.boxes("tap")
    diffusions = layout.boxes("diff")
    assert len(taps) == 2
    left_edge = min(box[0] for box in diffusions)
    for tap in taps:
        assert tap[2] <= left_edge - RULES.diff_tap_spacing + 1e-9

    # one tap in the nwell, one in the substrate, each contacted
    nwell = layout.region("nwell")
    tap_region = layout.region("tap")
    assert tap_region.inside(nwell).count() == 1
    assert tap_region.outside(nwell).count() == 1
    assert tap_region.interacting(layout.region("licon")).count() == 2


def test_four_ports_labelled_on_li1(layout):
    labels = layout.labels("li1")
    assert set(labels) == {"IN", "OUT", "VDD", "VSS"}
    li1 = layout.region("li1")
    for name, point in labels.items():
        assert li1.interacting(kdb.Region(kdb.Box(point, point).enlarged(1))).count() == 1, name
    assert layout.labels("met1") == {}


def test_ports_sit_on_their_nets(layout):
    labels = layout.labels("li1")
    li1 = layout.region("li1")

    def piece(name):
        point = labels[name]
        return li1.interacting(kdb.Region(kdb.Box(point, point).enlarged(1)))

    n, p = devices(layout)
    nwell = layout.region("nwell")
    taps = layout.region("tap")
    assert piece("VSS").interacting(taps.outside(nwell)).count() == 1
    assert piece("VDD").interacting(taps.inside(nwell)).count() == 1
    assert piece("IN").interacting(layout.region("licon") & layout.region("poly")).count() == 1
    assert (piece("OUT") & layout.region("diff")).merged().count() == 2
    assert len({str(piece(name)) for name in labels}) == 4


def test_layout_follows_the_rule_table():
    wider = RULES.replaced("diff_tap_spacing", RULES.diff_tap_spacing + 0.05)
    base, moved = inverter(RULES), inverter(wider)
    assert moved.bbox("tap").x1 == pytest.approx(base.bbox("tap").x1 - 0.05)

    # past this the well tap's nwell would stand apart from the p device's
    apart_taps = RULES.replaced("diff_tap_spacing", RULES.thin_nwell_pdiff_enclosure
                                + RULES.thin_nwell_ntap_enclosure + 0.005)
    with pytest.raises(ValueError, match="nwells"):
        inverter(apart_taps)

    apart = RULES.replaced("poly_licon_pdiff_spacing", RULES.poly_licon_pdiff_spacing + 0.2)
    assert max(box.y0 for box in inverter(apart).boxes("diff")) > max(box.y0 for box in base.boxes("diff"))


def test_magic_full_rules_find_nothing(built, tmp_path):
    reports = drc.run(built, [CELL], tmp_path)
    assert reports[CELL].total == 0, "\n".join(reports[CELL].lines())


# -- square law -------------------------------------------------------------------------------------------------

def test_square_law_recovers_its_parameters():
    threshold_v, factor = 0.55, 2.0e-3
    points = [(gate, factor / 2 * (gate - threshold_v) ** 2) for gate in (0.8, 0.9, 1.0)]
    fit = threshold.square_law(points)
    assert fit.threshold == pytest.approx(threshold_v)
    assert fit.factor == pytest.approx(factor)


@pytest.mark.parametrize("points", [
    [(0.9, 1e-5)],
    [(0.9, 1e-5), (0.9, 2e-5)],
    [(0.8, 2e-5), (0.9, 1e-5)],
    [(0.8, 0.0), (0.9, 1e-5)],
    [(0.8, float("nan")), (0.9, 1e-5)],
], ids=["one_point", "one_gate_voltage", "falling", "zero_current", "nan"])
def test_square_law_refuses_unusable_points(points):
    with pytest.raises(ThresholdError):
        threshold.square_law(points)


def test_balanced_devices_switch_at_half_supply():
    device = Fit(0.5, 1e-3)
    assert threshold.switching_point(1.8, device, device) == pytest.approx(0.9)


@pytest.mark.parametrize("stronger", ["n", "p"])
def test_stronger_device_pulls_the_threshold_its_way(stronger):
    weak, strong = Fit(0.5, 1e-3), Fit(0.5, 4e-3)
    n, p = (strong, weak) if stronger == "n" else (weak, strong)
    vm = threshold.switching_point(1.8, n, p)
    assert (vm < 0.9) if stronger == "n" else (vm > 0.9)


# -- tolerance --------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1], ids=["hand_high", "hand_low"])
def test_tolerance_edges(sign):
    simulated = 0.5
    assert threshold.within(simulated + sign * (TOLERANCE - 0.0005), simulated)
    assert not threshold.within(simulated + sign * (TOLERANCE + 0.0005), simulated)


# -- ngspice output ---------------------------------------------------------------------------------------------

GATES = [0.72, 0.9]
GOOD = "POINT 0.72 3.25E-06 3.46E-06\nPOINT 0.9 3.27E-05 3.19E-05\nTHRESHOLD_DONE\n"


def test_ngspice_output_is_read():
    n_points, p_points = threshold.parse_output(GOOD, GATES)
    assert n_points == [(0.72, 3.25e-06), (0.9, 3.27e-05)]
    assert p_points == [(0.72, 3.46e-06), (0.9, 3.19e-05)]


@pytest.mark.parametrize("text, message", [
    ("", "THRESHOLD_DONE"),
    ("POINT 0.72 3.25E-06 3.46E-06\n", "THRESHOLD_DONE"),
    (GOOD.replace("3.27E-05", "3.27E-0x"), "cannot read"),
    (GOOD.replace("3.27E-05 3.19E-05", "3.27E-05"), "cannot read"),
    ("POINT 0.72 3.25E-06 3.46E-06\nTHRESHOLD_DONE\n", "expected"),
    (GOOD.replace("POINT 0.9", "POINT 0.95"), "expected"),
], ids=["empty", "no_closing", "garbled_number", "short_line", "missing_point", "wrong_gate"])
def test_bad_ngspice_output_fails(text, message):
    with pytest.raises(ThresholdError, match=message):
        threshold.parse_output(text, GATES)


def test_ngspice_error_fails(tmp_path):
    text = threshold.deck("tt18").replace(f"{threshold.N_MODEL} w", "nokit w")
    with pytest.raises(ThresholdError, match="exit status"):
        threshold.run_ngspice(text, tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ThresholdError, match="not on PATH"):
        threshold.run_ngspice(threshold.deck("tt18"), tmp_path)


def test_missing_models_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(threshold, "PDK_ROOT", str(tmp_path))
    with pytest.raises(ThresholdError, match="no such file"):
        threshold.estimate("tt18")


def test_unknown_corner_fails():
    with pytest.raises(ThresholdError, match="unknown corner"):
        threshold.estimate("nokit")


# -- sign-off report --------------------------------------------------------------------------------------------

def write_report(folder, figures):
    path = folder / "report.json"
    path.write_text(json.dumps({"name": "tutorial_inverter", "verdict": "PASS", "figures": figures}))
    return path


def test_report_figure_is_read(tmp_path):
    path = write_report(tmp_path, {"spec.switching_threshold": 0.525, threshold.REPORT_KEY: SIMULATED_TT18})
    assert threshold.simulated_share(path) == SIMULATED_TT18


@pytest.mark.parametrize("content", [
    None,
    "{\"figures\": {",
    json.dumps({"verdict": "PASS"}),
    json.dumps({"figures": {"spec.switching_threshold": 0.525}}),
    json.dumps({"figures": {threshold.REPORT_KEY: "0.5"}}),
    json.dumps({"figures": {threshold.REPORT_KEY: None}}),
], ids=["missing", "garbled", "no_figures", "no_tt18_figure", "text_figure", "null_figure"])
def test_bad_report_fails(tmp_path, content):
    path = tmp_path / "report.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(ThresholdError):
        threshold.simulated_share(path)
    assert threshold.main(["--report", str(path), "--out", str(tmp_path)]) == 2


# -- hand calculation against the simulation --------------------------------------------------------------------

@pytest.fixture(scope="module")
def tt18(tmp_path_factory):
    return threshold.estimate("tt18", out_dir=tmp_path_factory.mktemp("tt18"))


@pytest.fixture(scope="module")
def swapped(tmp_path_factory):
    return threshold.estimate("tt18", n_width=3.5, p_width=1.0, out_dir=tmp_path_factory.mktemp("swapped"))


def test_hand_threshold_meets_the_simulation(tt18):
    assert 0.3 < tt18.n.threshold < 0.9 and 0.3 < tt18.p.threshold < 0.9
    assert threshold.within(tt18.share, SIMULATED_TT18)


def test_factor_of_two_in_beta_ratio_falls_outside(tt18):
    for scale in (2.0, 0.5):
        p = Fit(tt18.p.threshold, tt18.p.factor * scale)
        share = threshold.switching_point(tt18.vdd, tt18.n, p) / tt18.vdd
        # about 0.024 of VDD either way
        assert abs(share - SIMULATED_TT18) > 2 * TOLERANCE, scale


def test_swapped_widths_fall_outside(swapped):
    # Wn 3.5 um and Wp 1.0 um give about 0.414 of VDD, 0.085 below the simulated 0.499
    assert swapped.share == pytest.approx(0.414, abs=0.01)
    assert SIMULATED_TT18 - swapped.share > 8 * TOLERANCE
    assert not threshold.within(swapped.share, SIMULATED_TT18)


@pytest.mark.parametrize("offset, code", [
    (TOLERANCE - 0.0005, 0), (TOLERANCE + 0.0005, 1), (-TOLERANCE + 0.0005, 0), (-TOLERANCE - 0.0005, 1),
], ids=["inside_high", "past_high", "inside_low", "past_low"])
def test_command_judges_the_report(tmp_path, monkeypatch, tt18, offset, code):
    monkeypatch.setattr(threshold, "estimate", lambda *args, **kwargs: tt18)
    path = write_report(tmp_path, {threshold.REPORT_KEY: tt18.share + offset})
    assert threshold.main(["--report", str(path), "--out", str(tmp_path)]) == code


def test_command_fails_for_swapped_widths(tmp_path, capsys):
    path = write_report(tmp_path, {threshold.REPORT_KEY: SIMULATED_TT18})
    code = threshold.main(["--report", str(path), "--n-width", "3.5", "--p-width", "1.0", "--out", str(tmp_path)])
    assert code == 1
    assert "threshold: FAIL" in capsys.readouterr().out


def test_report_is_read_at_tt18_only(tmp_path):
    path = write_report(tmp_path, {threshold.REPORT_KEY: SIMULATED_TT18})
    assert threshold.main(["--report", str(path), "--corner", "ss18", "--out", str(tmp_path)]) == 2
