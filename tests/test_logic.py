# ---------------------------------------------------------------------------------------------------------------
# test_logic.py                         cell functions, arcs and library.toml
# ---------------------------------------------------------------------------------------------------------------

import itertools
from pathlib import Path

import pytest

from woks import logic
from woks.logic import Cell, Function, LogicError

CASES = Path(__file__).parent / "cases" / "characterize"


def truth_table(text, names, reference):
    function = Function(text)
    for values in itertools.product((0, 1), repeat=len(names)):
        state = dict(zip(names, values))
        assert function(state) == bool(reference(*values)), (text, state)


# ---- functions -------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("text, reference", [
    ("!A & B ^ C | D",    lambda a, b, c, d: (((not a) and b) != c) or d),
    ("A | B ^ C & D",     lambda a, b, c, d: a or (b != (c and d))),
    ("A ^ B & C | D",     lambda a, b, c, d: (a != (b and c)) or d),
    ("!(A | B) & C ^ D",  lambda a, b, c, d: ((not (a or b)) and c) != d),
    ("(A | B) & (C ^ D)", lambda a, b, c, d: (a or b) and (c != d)),
    ("!!A & !B | !(C)",   lambda a, b, c, d: (a and not b) or not c),
    ("A&B|C&D",           lambda a, b, c, d: (a and b) or (c and d))],
    ids=["not_and_xor_or", "or_xor_and", "xor_and_or", "not_group", "groups", "double_not", "no_spaces"])
def test_precedence_is_not_and_xor_or(text, reference):
    truth_table(text, ("A", "B", "C", "D"), reference)


def test_constants():
    truth_table("A & 1", ("A",), lambda a: a)
    truth_table("A | 0", ("A",), lambda a: a)
    truth_table("A & 0 | !0", ("A",), lambda a: True)
    assert Function("A & 1 | B0").names == ["A", "B0"]


def test_names_and_liberty_text():
    function = Function("!(B | A) & C_1")
    assert function.names == ["A", "B", "C_1"]
    assert function.liberty() == "(!(B | A) & C_1)"


@pytest.mark.parametrize("text, message", [("A % B", "unknown symbol '%'"),
                                           ("A + B", "unknown symbol '\\+'"),
                                           ("(A & B", "missing '\\)'"),
                                           ("A & B)", "unexpected '\\)'"),
                                           ("A B", "unexpected 'B'"),
                                           ("A & | B", "operand expected"),
                                           ("", "empty function")],
                         ids=["percent", "plus", "unclosed", "unopened", "two_names", "missing_operand", "empty"])
def test_malformed_function_fails(text, message):
    with pytest.raises(LogicError, match=message):
        Function(text)


def test_blank_function_fails():
    with pytest.raises(LogicError):
        Function("   ")


def test_trailing_space_is_ignored():
    truth_table("A & B ", ("A", "B"), lambda a, b: a and b)


def test_evaluation_without_a_value_fails():
    with pytest.raises(LogicError, match="no value for B"):
        Function("A & B")({"A": 1})


# ---- arcs ------------------------------------------------------------------------------------------------------

def test_inverter_has_one_negative_unate_arc():
    [arc] = logic.load()["INV_1"].arcs()
    assert (arc.input, arc.output, arc.sense) == ("A", "Y", "negative_unate")
    assert arc.states == ((),)
    assert arc.senses == ("negative_unate",)


def test_majority_arcs_have_two_side_states_each():
    cell = Cell("MAJ3_1", inputs=("A", "B", "C"), outputs={"X": "A&B | A&C | B&C"})
    arcs = cell.arcs()
    assert [(arc.input, arc.sense) for arc in arcs] == [("A", "positive_unate"), ("B", "positive_unate"),
                                                        ("C", "positive_unate")]
    assert arcs[0].states == ((("B", 0), ("C", 1)), (("B", 1), ("C", 0)))
    assert arcs[1].states == ((("A", 0), ("C", 1)), (("A", 1), ("C", 0)))
    assert arcs[2].states == ((("A", 0), ("B", 1)), (("A", 1), ("B", 0)))
    assert all(arc.senses == ("positive_unate", "positive_unate") for arc in arcs)


def test_xor_arcs_are_non_unate():
    cell = Cell("XOR2_1", inputs=("A", "B"), outputs={"X": "A ^ B"})
    arcs = cell.arcs()
    assert [(arc.input, arc.sense) for arc in arcs] == [("A", "non_unate"), ("B", "non_unate")]
    assert arcs[0].states == ((("B", 0),), (("B", 1),))
    assert arcs[0].senses == ("positive_unate", "negative_unate")


def test_input_that_cannot_change_the_output_has_no_arc():
    cell = Cell("AO_1", inputs=("A", "B"), outputs={"X": "A | A & B"})
    assert [arc.input for arc in cell.arcs()] == ["A"]


def test_combinational_arcs_are_of_type_combinational():
    cells = logic.load()
    assert {arc.kind for name in ("INV_1", "MAJ3_1") for arc in cells[name].arcs()} == {"combinational"}


def test_states_count_with_the_first_input_most_significant():
    cell = Cell("NAND2_1", inputs=("A", "B"), outputs={"Y": "!(A & B)"})
    assert list(cell.states()) == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]


# ---- latches ---------------------------------------------------------------------------------------------------

LATCHES = logic.load(CASES / "library_latch.toml")


def test_latch_data_arc_is_taken_open():
    data, enable = LATCHES["DLX_1"].arcs()
    assert (data.input, data.output, data.sense, data.kind) == ("D", "Q", "positive_unate", "combinational")
    assert data.states == ((("GATE", 1),),)
    assert data.senses == ("positive_unate",)
    assert (enable.input, enable.output, enable.sense, enable.kind) == ("GATE", "Q", "non_unate", "rising_edge")
    assert enable.states == ((("D", 0),), (("D", 1),))
    assert enable.senses == ("negative_unate", "positive_unate")


def test_inverted_latch_output_swaps_the_senses():
    data, enable = LATCHES["DLXN_1"].arcs()
    assert (data.output, data.sense) == ("Q_N", "negative_unate")
    assert enable.senses == ("positive_unate", "negative_unate")
    assert LATCHES["DLXN_1"].when({"D": 1, "GATE": 1, "IQ": 1}) == "D&GATE&!Q_N"


def test_latch_states_are_the_six_reachable_ones():
    cell = LATCHES["DLX_1"]
    assert [cell.when(state) for state in cell.states()] == [
        "!D&!GATE&!Q", "!D&!GATE&Q", "!D&GATE&!Q", "D&!GATE&!Q", "D&!GATE&Q", "D&GATE&Q"]
    assert all(state["IQ"] == state["D"] for state in cell.states() if state["GATE"])


def test_open_latch_takes_its_data_and_a_closed_one_keeps_its_value():
    cell = LATCHES["DLX_1"]
    assert cell.settled({"D": 1, "GATE": 1}, stored=0) == {"D": 1, "GATE": 1, "IQ": 1}
    assert cell.settled({"D": 1, "GATE": 0}, stored=0) == {"D": 1, "GATE": 0, "IQ": 0}
    with pytest.raises(LogicError, match="stored value is not known"):
        cell.settled({"D": 1, "GATE": 0})


def test_latch_without_liberty():
    cell = LATCHES["DLX_REF"]
    assert (cell.liberty, cell.supplies) == (False, ("VGND", "VPWR"))
    assert LATCHES["DLX_1"].liberty


# ---- flip-flops -----------------------------------------------------------------------------------------------

FLOPS = logic.load(CASES / "library_flop.toml")


def test_flop_has_one_clock_arc_and_no_data_arc():
    [arc] = FLOPS["DFF_1"].arcs()
    assert (arc.input, arc.output, arc.sense, arc.kind) == ("CLK", "Q", "non_unate", "rising_edge")
    assert arc.states == ((("D", 0),), (("D", 1),))
    assert arc.senses == ("negative_unate", "positive_unate")


def test_inverted_flop_output_swaps_the_senses():
    [arc] = FLOPS["DFFN_1"].arcs()
    assert (arc.output, arc.senses) == ("Q_N", ("positive_unate", "negative_unate"))
    assert FLOPS["DFFN_1"].when({"CLK": 1, "D": 0, "IQ": 1}) == "CLK&!D&!Q_N"


def test_flop_holds_either_value_in_every_input_state():
    cell = FLOPS["DFF_1"]
    assert [cell.when(state) for state in cell.states()] == [
        "!CLK&!D&!Q", "!CLK&!D&Q", "!CLK&D&!Q", "!CLK&D&Q", "CLK&!D&!Q", "CLK&!D&Q", "CLK&D&!Q", "CLK&D&Q"]


def test_flop_stores_its_data_only_on_a_rising_clock():
    cell = FLOPS["DFF_1"]
    assert cell.settled({"CLK": 1, "D": 1}, stored=0, edge="CLK") == {"CLK": 1, "D": 1, "IQ": 1}
    assert cell.settled({"CLK": 1, "D": 0}, edge="CLK") == {"CLK": 1, "D": 0, "IQ": 0}
    assert cell.settled({"CLK": 1, "D": 1}, stored=0) == {"CLK": 1, "D": 1, "IQ": 0}
    assert cell.settled({"CLK": 0, "D": 1}, stored=0, edge="D") == {"CLK": 0, "D": 1, "IQ": 0}
    with pytest.raises(LogicError, match="has not been clocked"):
        cell.settled({"CLK": 1, "D": 1})
    with pytest.raises(LogicError, match="clock CLK has risen but is given as 0"):
        cell.settled({"CLK": 0, "D": 1}, edge="CLK")


def test_storage_of_each_kind():
    assert FLOPS["DFF_1"].storage == logic.Flop("CLK", "D", "IQ")
    assert (FLOPS["DFF_1"].storage.clock, FLOPS["DFF_1"].storage.data) == ("CLK", "D")
    assert (LATCHES["DLX_1"].storage.clock, LATCHES["DLX_1"].storage.data) == ("GATE", "D")
    assert FLOPS["DFF_1"].latch is None and LATCHES["DLX_1"].flop is None
    assert logic.load()["INV_1"].storage is None


def test_single_name_function_has_no_parentheses_in_liberty():
    assert Function("IQ").liberty() == "IQ"
    assert Function("!IQ").liberty() == "(!IQ)"


# ---- library.toml ----------------------------------------------------------------------------------------------

def test_library_is_loaded():
    cells = logic.load(CASES / "library_good.toml")
    assert list(cells) == ["INV_1", "MAJ3_1", "XOR2_2", "TAP"]
    assert cells["XOR2_2"].drive == 2.0
    assert cells["INV_1"].supplies == ("VGND", "VNB", "VPB", "VPWR")
    assert (cells["TAP"].role, cells["TAP"].supplies) == ("tap", ("VGND", "VPWR"))


def test_project_library_holds_the_drawn_cells():
    cells = logic.load()
    assert {name: cell.role for name, cell in cells.items()} == {"INV_1": "logic", "MAJ3_1": "logic",
                                                                "DLXDICE_1": "logic", "LATCH_REF": "logic",
                                                                "DFFDICE_1": "logic", "TAP": "tap",
                                                                "FILL1": "filler", "FILL4": "filler"}
    for name in ("DLXDICE_1", "LATCH_REF"):
        assert cells[name].latch == logic.Latch("GATE", "D", "IQ")
        assert [(arc.input, arc.kind) for arc in cells[name].arcs()] == [("D", "combinational"),
                                                                         ("GATE", "rising_edge")]
    assert (cells["DLXDICE_1"].supplies, cells["DLXDICE_1"].liberty) == (logic.SUPPLIES, True)
    assert (cells["LATCH_REF"].supplies, cells["LATCH_REF"].liberty) == (("VGND", "VPWR"), False)
    flop = cells["DFFDICE_1"]
    assert (flop.inputs, flop.outputs, flop.flop, flop.latch) == (("CLK", "D"), {"Q": "IQ"},
                                                                   logic.Flop("CLK", "D", "IQ"), None)
    assert [(arc.input, arc.kind) for arc in flop.arcs()] == [("CLK", "rising_edge")]
    assert (flop.supplies, flop.liberty) == (logic.SUPPLIES, True)
    majority = cells["MAJ3_1"].function("X")
    for a in (0, 1):
        for b in (0, 1):
            for c in (0, 1):
                assert majority({"A": a, "B": b, "C": c}) == int(a + b + c >= 2)


@pytest.mark.parametrize("name, message", [
    ("library_unknown_input.toml", r"X uses unknown inputs \['B'\]"),
    ("library_unknown_key.toml", r"unknown keys \['width'\]"),
    ("library_tap_with_pin.toml", "is a tap and has signal pins"),
    ("library_latch_unknown_key.toml", r"latch has unknown keys \['clear'\]"),
    ("library_latch_no_enable.toml", "latch has no enable"),
    ("library_latch_enable_not_input.toml", "latch enable 'CLK' is not an input"),
    ("library_latch_same_pin.toml", "enable and data_in are both D"),
    ("library_latch_state_is_pin.toml", "latch state Q is also the name of a pin"),
    ("library_latch_unknown_state.toml", r"Q uses unknown inputs \['IQX'\]"),
    ("library_latch_filler.toml", "is a filler and has a latch"),
    ("library_latch_not_table.toml", "latch must be a table"),
    ("library_liberty_not_bool.toml", "liberty must be true or false"),
    ("library_ff_unknown_key.toml", r"ff has unknown keys \['clear'\]"),
    ("library_ff_no_clock.toml", "ff has no clocked_on"),
    ("library_ff_clock_not_input.toml", "ff clocked_on 'CK' is not an input"),
    ("library_ff_data_not_input.toml", "ff next_state 'Q' is not an input"),
    ("library_ff_same_pin.toml", "ff clocked_on and next_state are both CLK"),
    ("library_ff_state_is_pin.toml", "ff state Q is also the name of a pin"),
    ("library_ff_inverse_is_pin.toml", "ff state IQ is also the name of a pin"),
    ("library_ff_state_not_name.toml", "ff state 'I Q' is not a name"),
    ("library_ff_unknown_state.toml", r"Q uses unknown inputs \['IQX'\]"),
    ("library_ff_filler.toml", "is a filler and has a flip-flop"),
    ("library_ff_not_table.toml", "ff must be a table"),
    ("library_ff_and_latch.toml", "has both a latch and a flip-flop"),
    ("library_nodes_not_state.toml", "storage node X2 holds 'Q', neither IQ nor IQ_N"),
    ("library_nodes_without_storage.toml", "has storage nodes but no latch or flip-flop"),
    ("library_nodes_not_table.toml", "nodes must be a table"),
    ("library_nodes_bad_name.toml", "storage node 'M 1' is not a name"),
    ("missing.toml", "No such file")])
def test_bad_library_fails(name, message):
    with pytest.raises(LogicError, match=message):
        logic.load(CASES / name)


def test_unknown_supply_fails():
    with pytest.raises(LogicError, match="VDD"):
        logic.load(CASES / "library_unknown_supply.toml")


def test_storage_nodes_of_the_dice_cells_hold_the_value_or_its_inverse():
    cells = logic.load()
    assert cells["DLXDICE_1"].nodes == {"X1": "IQ", "X2": "IQ_N", "X3": "IQ", "X4": "IQ_N"}
    assert sorted(cells["DFFDICE_1"].nodes) == ["M1", "M2", "M3", "M4", "S1", "S2", "S3", "S4"]
    assert cells["INV_1"].nodes == {}
