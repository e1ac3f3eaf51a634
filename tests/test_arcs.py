import pytest

from glimmerdelay import arcs
from glimmerdelay.arcs import FunctionError

FUNCTIONS = {
    "INV": ("!A", ["A"]),
    "NAND2": ("!(A & B)", ["A", "B"]),
    "NOR3": ("!(A | B | C)", ["A", "B", "C"]),
    "AOI21": ("!((A1 & A2) | B)", ["A1", "A2", "B"]),
    "XOR2": ("A ^ B", ["A", "B"]),
    "MAJI": ("!((A & B) | (A & C) | (B & C))", ["A", "B", "C"]),
}


def states(name):
    function, inputs = FUNCTIONS[name]
    return {arc.pin: arc for arc in arcs.derive(function, inputs)}


@pytest.mark.parametrize("name", ["INV", "NAND2", "NOR3"])
def test_single_side_state_and_negative(name):
    for arc in states(name).values():
        assert len(arc.states) == 1
        assert arc.sense == "negative_unate"


def test_nand_side_input_is_high_and_nor_low():
    assert states("NAND2")["A"].states[0].values == (("B", 1),)
    assert states("NOR3")["B"].states[0].values == (("A", 0), ("C", 0))


def test_aoi21():
    found = states("AOI21")
    assert len(found["A1"].states) == 1 and found["A1"].states[0].values == (("A2", 1), ("B", 0))
    assert len(found["A2"].states) == 1
    assert [s.values for s in found["B"].states] == [(("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))]
    assert all(arc.sense == "negative_unate" for arc in found.values())


def test_xor2_is_non_unate_with_two_states():
    for arc in states("XOR2").values():
        assert len(arc.states) == 2
        assert arc.sense == "non_unate"
        assert {s.positive for s in arc.states} == {True, False}


def test_maji_two_states_per_pin():
    for arc in states("MAJI").values():
        assert len(arc.states) == 2
        assert arc.sense == "negative_unate"


def test_when_and_sdf_cond():
    state = states("AOI21")["B"].states[1]
    assert state.when() == "!A1 & A2"
    assert state.sdf_cond() == "A1 == 1'b0 && A2 == 1'b1"


@pytest.mark.parametrize("text", ["A &", "A $ B", "(A | B", "", "A B", "!(A))"])
def test_garbled_function_is_an_error(text):
    with pytest.raises(FunctionError):
        arcs.derive(text, ["A", "B"])


def test_pin_without_influence_is_an_error():
    with pytest.raises(FunctionError, match="does not depend on B"):
        arcs.derive("A | (B & !B)", ["A", "B"])


def test_precedence():
    logic = arcs.parse_function("A | B & C ^ D")
    assert logic({"A": 0, "B": 1, "C": 1, "D": 1}) is False
    assert logic({"A": 1, "B": 0, "C": 0, "D": 0}) is True
