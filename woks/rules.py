# ---------------------------------------------------------------------------------------------------------------
# rules.py                              rule table loader and checks
# ---------------------------------------------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

GRID = 0.005
DEFAULT_PATH = Path(__file__).with_name("rules.toml")

FIELDS = {"value", "rule", "exhibit", "grid", "klayout", "own", "unchecked"}
OWN_CHECKS = {"npc"}

# ---- rows the primitives and template read ---------------------------------------------------------------------

REQUIRED = (
    "diff_width", "fet_width", "diff_spacing", "diff_tap_spacing", "ndiff_ptap_spacing", "nwell_diff_ptap_spacing",
    "tap_width", "tap_area", "ndiff_nwell_spacing", "ptap_nwell_spacing", "nwell_pdiff_enclosure",
    "nwell_ntap_enclosure",
    "thin_diff_spacing", "thin_gate_length", "thin_nwell_pdiff_enclosure",
    "thin_nwell_ntap_enclosure",
    "poly_width", "gate_length", "poly_spacing", "poly_diff_spacing", "diff_gate_extension",
    "poly_gate_extension",
    "licon_size", "licon_spacing", "diff_licon_enclosure", "diff_licon_enclosure_end", "tap_licon_enclosure_end",
    "poly_licon_enclosure", "poly_licon_enclosure_end", "licon_gate_spacing", "poly_licon_diff_spacing",
    "poly_licon_pdiff_spacing", "npc_licon_enclosure", "npc_diff_licon_spacing",
    "li_width", "li_spacing", "li_licon_enclosure_end", "li_area", "mcon_size", "mcon_spacing",
    "met1_mcon_enclosure", "met1_mcon_enclosure_end",
    "met1_width", "met1_spacing", "met1_area", "via_size", "via_spacing", "met1_via_enclosure",
    "met1_via_enclosure_end", "met2_width", "met2_spacing", "met2_via_enclosure", "met2_via_enclosure_end",
    "met2_area",
    "nwell_width", "nwell_spacing", "hv_nwell_spacing", "hvi_width", "hvi_spacing", "hvntm_width",
    "hvntm_spacing", "hvntm_ndiff_enclosure", "hvntm_ptap_spacing", "implant_width", "implant_spacing",
    "implant_diff_enclosure", "npc_width", "npc_spacing",
)


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name:    str
    value:   float
    rule:    str
    exhibit: str
    grid:    bool = True
    klayout: str = ""         # the deck's category, for a row that Magic cannot check
    own:     str = ""         # the project's own check, where neither deck has the rule
    unchecked: str = ""       # why no deck and no own check can judge the row


class Rules:
    def __init__(self, rows):
        self.rows = dict(rows)

    def __getattr__(self, name):
        rows = self.__dict__.get("rows", {})
        if name in rows:
            return rows[name].value
        raise AttributeError(name)

    def __getitem__(self, name):
        return self.rows[name]

    def replaced(self, name, value):
        if name not in self.rows:
            raise RuleError(f"{name}: no such row")
        rows = dict(self.rows)
        old = rows[name]
        rows[name] = Row(name, value, old.rule, old.exhibit, old.grid, old.klayout, old.own, old.unchecked)
        return Rules(rows)


def on_grid(value, grid=GRID):
    steps = value / grid
    return math.isclose(steps, round(steps), abs_tol=1e-6)


def parse(text, source="rules.toml"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{source}: does not parse: {error}") from error

    rows = {}
    for name, fields in data.items():
        if name not in REQUIRED:
            raise RuleError(f"{source}: [{name}] is not a known rule row")
        if not isinstance(fields, dict):
            raise RuleError(f"{source}: [{name}] is not a table")
        unknown = set(fields) - FIELDS
        if unknown:
            raise RuleError(f"{source}: [{name}] has unknown field {', '.join(sorted(unknown))}")
        for field in ("value", "rule", "exhibit"):
            if field not in fields:
                raise RuleError(f"{source}: [{name}] has no {field}")

        value = fields["value"]
        grid = fields.get("grid", True)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleError(f"{source}: [{name}] value {value!r} is not a number")
        if not isinstance(grid, bool):
            raise RuleError(f"{source}: [{name}] grid {grid!r} is not true or false")
        if value <= 0:
            raise RuleError(f"{source}: [{name}] value {value} is not positive")
        if grid and not on_grid(value):
            raise RuleError(f"{source}: [{name}] value {value} is off the {GRID} um grid")
        if not isinstance(fields["rule"], str) or not fields["rule"]:
            raise RuleError(f"{source}: [{name}] rule is empty")
        judges = [field for field in ("klayout", "own", "unchecked") if field in fields]
        for field in judges:
            if not isinstance(fields[field], str) or not fields[field].strip():
                raise RuleError(f"{source}: [{name}] {field} is empty")
        if len(judges) > 1:
            raise RuleError(f"{source}: [{name}] has more than one of {', '.join(judges)}")
        if fields.get("own", "npc") not in OWN_CHECKS:
            raise RuleError(f"{source}: [{name}] own check {fields['own']!r} is not one of {sorted(OWN_CHECKS)}")
        rows[name] = Row(name, float(value), fields["rule"], str(fields["exhibit"]), grid,
                         fields.get("klayout", ""), fields.get("own", ""), fields.get("unchecked", ""))

    missing = [name for name in REQUIRED if name not in rows]
    if missing:
        raise RuleError(f"{source}: missing row {', '.join(missing)}")
    return Rules(rows)


def load(path=DEFAULT_PATH):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"{path}: cannot be read: {error.strerror}") from error
    return parse(text, str(path))
