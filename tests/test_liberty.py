import re

import numpy as np
import pytest

import liberty_text
from conftest import ROOT
from glimmerdelay import arcs, liberty, nldm
from glimmerdelay.kit import Cell


def test_table_shape_must_match_its_index():
    with pytest.raises(liberty.LibertyError, match="shape"):
        liberty.table("cell_rise", "t", [1.0, 2.0], [1.0, 2.0, 3.0], np.zeros((2, 2)), 0)


def test_table_refuses_values_that_are_not_finite():
    with pytest.raises(liberty.LibertyError, match="finite"):
        liberty.table("cell_rise", "t", [1.0, 2.0], [1.0, 2.0], np.array([[1.0, np.nan], [2.0, 3.0]]), 0)


def test_table_rows_follow_index_1():
    text = liberty.table("cell_rise", "t", [1.0, 2.0], [5.0, 6.0, 7.0], [[1, 2, 3], [4, 5, 6]], 0)
    assert '"1, 2, 3"' in text and '"4, 5, 6"' in text
    assert 'index_1 ("1, 2")' in text and 'index_2 ("5, 6, 7")' in text


def result_of_xor():
    cell = Cell("XOR2xp5_ASAP7_75t_SL", "XOR2", "xp5", "SL", "A ^ B", ["A", "B"], "Y")
    found = arcs.derive(cell.function, cell.inputs)
    result = nldm.CellResult(cell, found, [2.0, 4.0, 8.0], [0.5, 1.0])
    for arc in found:
        for number, state in enumerate(arc.states):
            values = np.arange(6, dtype=float).reshape(3, 2) + 10 * number + 1
            result.tables[(arc.pin, state.label())] = nldm.ArcTables(values, values + 1, values + 2, values + 3,
                                                                       values / 10, values / 20)
    result.capacitance = {"A": (0.9, 1.0), "B": (0.8, 0.85)}
    result.leakage = {"!A & !B": 10.0, "A & B": 20.0}
    return result


def test_cell_has_its_own_template_of_its_own_index():
    result = result_of_xor()
    text = liberty.templates(result) + "\n" + liberty.cell_group(result, 0.1312)
    templates = dict(re.findall(r"lu_table_template \((\S+)\) \{.*?index_1 \(\"([^\"]*)\"\)", text, re.S))
    assert templates == {"delay_XOR2xp5_ASAP7_75t_SL": "2, 4, 8"}
    for template, index in re.findall(r"cell_rise \((\S+)\) \{\s*index_1 \(\"([^\"]*)\"\)", text):
        assert templates[template] == index


def test_multi_state_arc_has_when_groups_and_a_default():
    result = result_of_xor()
    text = liberty.cell_group(result, 0.1312)
    assert text.count('related_pin : "A"') == 3 + 3
    assert text.count("internal_power ()") == 6
    assert 'when : "!B"' in text and 'sdf_cond : "B == 1\'b1"' in text
    assert text.count("timing_sense : non_unate") == 2
    assert "cell_leakage_power : 15" in text
    assert "max_capacitance : 1" in text


def output_groups(text, kind):
    library = liberty_text.parse("library (probe) {\n" + text + "\n}\n")
    cell, = library.find("cell")
    output, = cell.find("pin", "Y")
    return output.find(kind)


def test_dropped_pin_has_no_timing_and_no_power():
    result = result_of_xor()
    result.dropped = ["B"]
    text = liberty.cell_group(result, 0.1312)
    for kind in ("timing", "internal_power"):
        groups = output_groups(text, kind)
        assert len(groups) == 3, kind
        assert {group.attributes["related_pin"] for group in groups} == {"A"}, kind


def test_pin_that_is_not_dropped_keeps_its_groups():
    text = liberty.cell_group(result_of_xor(), 0.1312)
    related = [group.attributes["related_pin"] for group in output_groups(text, "timing")]
    assert sorted(related) == ["A", "A", "A", "B", "B", "B"]


def test_verilog_model_leaves_out_a_dropped_arc():
    cell = Cell("NAND2xp5_ASAP7_75t_L", "NAND2", "xp5", "L", "!(A & B)", ["A", "B"], "Y")
    text = liberty.verilog(cell, {"A": (16.5, 13.5)}, "test")
    assert "(A => Y) = (16.5, 13.5);" in text and "(B => Y)" not in text
    with pytest.raises(liberty.LibertyError, match="no input C"):
        liberty.verilog(cell, {"C": (1.0, 1.0)}, "test")


def test_verilog_model_has_a_delay_for_each_pin():
    cell = Cell("NAND2xp5_ASAP7_75t_L", "NAND2", "xp5", "L", "!(A & B)", ["A", "B"], "Y")
    text = liberty.verilog(cell, {"A": (16.5, 13.5), "B": (15.9, 14.8)}, "test")
    assert "assign Y = ~(A & B);" in text
    assert "(A => Y) = (16.5, 13.5);" in text and "(B => Y) = (15.9, 14.8);" in text


def test_committed_verilog_covers_the_library():
    names = sorted(path.stem for path in (ROOT / "verilog").glob("*.v"))
    assert len(names) == 18
    for path in (ROOT / "verilog").glob("*.v"):
        text = path.read_text()
        assert text.startswith("// Functional model of ") and "specify" in text
