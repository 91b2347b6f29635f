import pytest

from ivdex.liberty import function
from ivdex.liberty.function import FunctionError


def truth(text, names):
    tree = function.parse(text)
    return [function.evaluate(tree, state) for state in function.states(names)]


def test_operators_and_precedence():
    assert truth("!A", ["A"]) == [True, False]
    assert truth("A & B | C", ["A", "B", "C"]) == truth("(A & B) | C", ["A", "B", "C"])
    assert truth("A | B & C", ["A", "B", "C"]) == truth("A | (B & C)", ["A", "B", "C"])
    assert truth("!(A & B)", ["A", "B"]) == [True, True, True, False]
    assert truth("A ^ B", ["A", "B"]) == [False, True, True, False]
    assert truth("1", []) == [True]


@pytest.mark.parametrize("text", ["", "A &", "(A", "A)", "A $ B", "& A", "A B", "!"])
def test_garbled_function_fails(text):
    with pytest.raises(FunctionError):
        function.parse(text)


def test_missing_input_value_fails():
    with pytest.raises(FunctionError, match="no value for input B"):
        function.evaluate(function.parse("A & B"), {"A": 1})


def test_inverter_has_one_negative_arc():
    assert function.sensitising(function.parse("!A"), "A", ["A"]) == [({}, "negative_unate")]


def test_nand_arc_needs_the_other_input_high():
    assert function.sensitising(function.parse("!(A & B)"), "A", ["A", "B"]) == [({"B": 1}, "negative_unate")]


def test_xor_arc_has_both_senses():
    found = function.sensitising(function.parse("A ^ B"), "A", ["A", "B"])
    assert found == [({"B": 0}, "positive_unate"), ({"B": 1}, "negative_unate")]


def test_when_and_verilog_text():
    assert function.when({"B": 1, "A": 0}) == "!A&B"
    assert function.verilog(function.parse("!(A & B) | C")) == "(~(A & B) | C)"
