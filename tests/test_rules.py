# ---------------------------------------------------------------------------------------------------------------
# test_rules.py                         rule table loader
# ---------------------------------------------------------------------------------------------------------------

import pytest

from woks import rules
from woks.rules import RuleError

TABLE = rules.DEFAULT_PATH.read_text()


def edited(old, new):
    assert old in TABLE
    return TABLE.replace(old, new, 1)


def test_table_loads():
    table = rules.parse(TABLE)
    assert table.licon_size == 0.17
    assert table["gate_length"].rule == "poly.13"
    assert set(table.rows) == set(rules.REQUIRED)


def test_every_row_names_rule_and_exhibit():
    table = rules.load()
    for row in table.rows.values():
        assert row.rule and "." in row.rule
        assert row.exhibit


def test_unknown_row_fails():
    with pytest.raises(RuleError, match=r"\[poly_overlap\] is not a known rule row"):
        rules.parse(TABLE + '\n[poly_overlap]\nvalue = 0.1\nrule = "poly.9"\nexhibit = "Fet"\n')


def test_unknown_field_fails():
    with pytest.raises(RuleError, match=r"\[licon_size\] has unknown field unit"):
        rules.parse(edited('[licon_size]\n', '[licon_size]\nunit = "um"\n'))


def test_missing_row_fails():
    start = TABLE.index("[licon_spacing]")
    end = TABLE.index("[diff_licon_enclosure]")
    with pytest.raises(RuleError, match="missing row licon_spacing"):
        rules.parse(TABLE[:start] + TABLE[end:])


def test_missing_value_fails():
    with pytest.raises(RuleError, match=r"\[licon_size\] has no value"):
        rules.parse(edited("[licon_size]\nvalue   = 0.17\n", "[licon_size]\n"))


def test_value_just_off_grid_fails():
    with pytest.raises(RuleError, match=r"\[licon_size\] value 0.171 is off the 0.005 um grid"):
        rules.parse(edited("value   = 0.17\nrule    = \"licon.1\"", "value   = 0.171\nrule    = \"licon.1\""))


def test_value_one_step_off_is_on_grid():
    table = rules.parse(edited("value   = 0.17\nrule    = \"licon.1\"", "value   = 0.165\nrule    = \"licon.1\""))
    assert table.licon_size == 0.165


def test_negative_and_zero_values_fail():
    for value in ("-0.005", "0"):
        with pytest.raises(RuleError, match=r"\[licon_size\] value .* is not positive"):
            rules.parse(edited("value   = 0.17\nrule    = \"licon.1\"", f"value   = {value}\nrule    = \"licon.1\""))


def test_text_value_fails():
    with pytest.raises(RuleError, match="is not a number"):
        rules.parse(edited("value   = 0.17\nrule    = \"licon.1\"", "value   = \"0.17\"\nrule    = \"licon.1\""))


def test_garbled_table_fails():
    with pytest.raises(RuleError, match="does not parse"):
        rules.parse(TABLE[: len(TABLE) // 2] + "\n[[[\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuleError, match="cannot be read"):
        rules.load(tmp_path / "rules.toml")


def test_replaced_changes_one_row():
    table = rules.load()
    shrunk = table.replaced("licon_spacing", 0.165)
    assert shrunk.licon_spacing == 0.165
    assert table.licon_spacing == 0.17
    with pytest.raises(RuleError):
        table.replaced("nokit_rule", 0.1)
