import shutil
import subprocess

import pytest

from conftest import ROOT
from glimmerdelay import libread
from glimmerdelay.liberty import LibertyError

SMALL = ROOT / "tests" / "cases" / "libread" / "small.lib"
CI = ROOT / "lib" / "ci" / "glimmerdelay_tt_0p70v.lib"
MAJ = "MAJIxp5_ASAP7_75t_R"
INV = "INVx1_ASAP7_75t_R"


@pytest.fixture(scope="module")
def small():
    return SMALL.read_text()


def garbled(text, old, new):
    assert text.count(old) >= 1, f"case text holds no {old!r}"
    return text.replace(old, new, 1)


def cell_rise(text, group):
    """First cell_rise entry of a group, which tells the groups of the case library apart."""
    body = text[slice(*group.span)]
    return body.split('cell_rise (delay_2x2)')[1].split('"')[1].split(",")[0]


# READING
def test_read_finds_cells_pins_and_exact_spans(small):
    cells = libread.read(small, "small.lib")
    assert list(cells) == [MAJ, INV]
    cell = cells[MAJ]
    assert cell.inputs == ["A", "B", "C"] and cell.output == "Y"
    assert cell.function == "!((A & B) | (A & C) | (B & C))"
    assert [(group.related_pin, group.when) for group in cell.groups] == [
        ("A", "!B & C"), ("A", "B & !C"), ("A", None), ("B", None), ("C", None)]
    assert [cell_rise(small, group) for group in cell.groups] == ["11.0", "21.0", "31.0", "41.0", "51.0"]
    for group in cell.groups:
        assert small[group.span[0]:group.span[0] + 9] == "timing ()" and small[group.span[1] - 1] == "}"
    body = small[slice(*cells[INV].span)]
    assert body.startswith(f"cell ({INV}) {{") and body.endswith("}\n    }\n  }")


def test_read_ci_library():
    cells = libread.read(CI.read_text(), str(CI))
    assert len(cells) == 3
    xor = cells["XOR2xp5_ASAP7_75t_SL"]
    assert xor.inputs == ["A", "B"]
    assert [(group.related_pin, group.when) for group in xor.groups] == [
        ("A", "!B"), ("A", "B"), ("A", None), ("B", "!A"), ("B", "A"), ("B", None)]


@pytest.mark.parametrize("old, new, message", [
    ("    }\n  }\n  cell (INV", "    }\n  cell (INV", "not closed"),
    ("  }\n}\n", "  }\n}\n}\n", "closes no group"),
    ('"1ps";', '"1ps;', "string opened at line"),
    ("/* default group", "/ * default group", "line 59: / is followed by neither"),
    ("slowest of the two } */", "slowest of the two }", "comment opened at line 59"),
    ("library (libread_tt_0p70v)", "librarx (libread_tt_0p70v)", "0 library groups"),
    ('related_pin : "B";', "", "MAJIxp5_ASAP7_75t_R: timing group at line 69 has no related_pin"),
    ('related_pin : "C";', 'related_pin : "D";', "related_pin D is not an input"),
    ('      function : "!A";\n', "", "output pin Y has no function"),
    ("    pin (Y) {\n      direction : output;\n      function : \"!A\";",
     "    pin (Y) {\n      direction : input;\n      function : \"!A\";", "INVx1_ASAP7_75t_R has 0 output pins"),
    ("capacitance : 0.5;\n", "capacitance : 0.5;\n    }\n    pin (Z) {\n      direction : output;\n", "has 2 output pins"),
    ('when : "B & !C"', 'when : "B & !D"', "names D, not an input"),
    ('when : "B & !C"', 'when : "B & & C"', "when"),
    ("area : 0.04374;", "area : 0.04374", "is not a value ended by ';'"),
])
def test_garbled_library_is_refused(small, old, new, message):
    with pytest.raises(LibertyError, match=f"small.lib.*{message}"):
        libread.read(garbled(small, old, new), "small.lib")


# STATE COPIES
def test_copy_keeps_the_one_true_group_in_both_orders(small):
    picks = {"MAJ_A_B0_C1": (MAJ, "A", {"B": 0, "C": 1}), "MAJ_A_B1_C0": (MAJ, "A", {"B": 1, "C": 0})}
    for order in (list(picks), list(reversed(picks))):
        out = libread.state_copy(small, {name: picks[name] for name in order}, "small.lib")
        cells = libread.read(out, "out.lib")
        assert list(cells) == [MAJ, INV] + order
        assert [(group.when, cell_rise(out, group)) for group in cells["MAJ_A_B0_C1"].groups] == [("!B & C", "11.0")]
        assert [(group.when, cell_rise(out, group)) for group in cells["MAJ_A_B1_C0"].groups] == [("B & !C", "21.0")]
        assert len(cells[MAJ].groups) == 5


def test_copy_of_single_group_cell_keeps_that_group(small):
    out = libread.state_copy(small, {"INV_A": (INV, "A", {})}, "small.lib")
    groups = libread.read(out, "out.lib")["INV_A"].groups
    assert [(group.related_pin, group.when, cell_rise(out, group)) for group in groups] == [("A", None, "61.0")]


def test_copy_leaves_the_original_text_whole_and_reads_in_opensta(small, tmp_path):
    name = libread.state_name(MAJ, "A", {"C": 0, "B": 1})
    assert name == "MAJIxp5_ASAP7_75t_R__A_B1_C0"
    out = libread.state_copy(small, {name: (MAJ, "A", {"B": 1, "C": 0}), "INV_A": (INV, "A", {})}, "small.lib")
    insert = small.rindex("}")
    added = len(out) - len(small)
    assert out[:insert] == small[:insert] and out[insert + added:] == small[insert:]
    before, after = libread.read(small, "small.lib"), libread.read(out, "out.lib")
    for cell in before:
        assert after[cell] == before[cell]

    library = tmp_path / "out.lib"
    library.write_text(out)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\nreport_lib_cell libread_tt_0p70v/{name}\n")
    assert shutil.which("sta"), "sta is not on PATH"
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=60)
    report = run.stdout + run.stderr
    assert run.returncode == 0 and "Warning" not in report and "Error" not in report, report
    assert report.count("A -> Y") == 1 and "B -> Y" not in report


def test_copy_of_ci_xor_for_a_with_b_high_keeps_when_b():
    text = CI.read_text()
    name = libread.state_name("XOR2xp5_ASAP7_75t_SL", "A", {"B": 1})
    assert name == "XOR2xp5_ASAP7_75t_SL__A_B1"
    out = libread.state_copy(text, {name: ("XOR2xp5_ASAP7_75t_SL", "A", {"B": 1})}, str(CI))
    groups = libread.read(out, "out.lib")[name].groups
    assert [(group.related_pin, group.when) for group in groups] == [("A", "B")]
    source = libread.read(text, str(CI))["XOR2xp5_ASAP7_75t_SL"].groups[1]
    assert out[slice(*groups[0].span)] == text[slice(*source.span)]


@pytest.mark.parametrize("picks, message", [
    ({"X": ("nokit_CELL", "A", {})}, "no cell nokit_CELL"),
    ({"X": (MAJ, "D", {"B": 0, "C": 1})}, "D is not an input"),
    ({"X": (MAJ, "A", {"B": 0, "C": 0})}, "0 timing groups .* true"),
    ({"X": (MAJ, "A", {"B": 0})}, "no level for C"),
    ({"X": (MAJ, "A", {"B": 0, "C": 2})}, "C=2 is not a 0/1 level"),
    ({"X": (MAJ, "A", {"A": 0, "B": 0, "C": 1})}, "side A=0"),
    ({INV: (MAJ, "A", {"B": 0, "C": 1})}, "already a cell"),
    ({"MAJ-A": (MAJ, "A", {"B": 0, "C": 1})}, "not a plain identifier"),
])
def test_bad_pick_is_refused(small, picks, message):
    with pytest.raises(LibertyError, match=f"small.lib: state copy .*{message}"):
        libread.state_copy(small, picks, "small.lib")


def test_two_true_groups_are_refused(small):
    text = garbled(small, 'when : "B & !C"', 'when : "!B & C"')
    with pytest.raises(LibertyError, match="2 timing groups .* true"):
        libread.state_copy(text, {"X": (MAJ, "A", {"B": 0, "C": 1})}, "small.lib")


def test_two_groups_without_when_are_refused(small):
    text = garbled(small, 'related_pin : "C";', 'related_pin : "B";')
    with pytest.raises(LibertyError, match="2 timing groups for B without when"):
        libread.state_copy(text, {"X": (MAJ, "B", {})}, "small.lib")


def test_state_name_refuses_a_level_past_one():
    with pytest.raises(LibertyError, match="not a plain identifier of 0/1 levels"):
        libread.state_name(MAJ, "A", {"B": 2})


# TABLES
def test_table_of_a_template_index(small):
    slews, loads, values = libread.table(small, "small.lib", INV, "A", "rise_transition")
    assert (slews, loads) == ([5.0, 50.0], [1.0, 10.0])
    assert values == [[61.1, 62.1], [63.1, 64.1]]


def test_table_takes_the_group_without_when(small):
    _, _, values = libread.table(small, "small.lib", MAJ, "A", "fall_transition")
    assert values[0][0] == 31.3


def test_table_of_its_own_index():
    text = CI.read_text()
    slews, loads, values = libread.table(text, str(CI), "INVx2_ASAP7_75t_R", "A", "rise_transition")
    assert len(values) == len(slews) and all(len(row) == len(loads) for row in values)
    assert slews == sorted(slews) and loads[0] == 0.72
    assert values[0][0] < values[0][-1] and values[0][0] < values[-1][0]


@pytest.mark.parametrize("cell, pin, kind, message", [
    ("NAND2x1_ASAP7_75t_R", "A", "rise_transition", "is not in the library"),
    (MAJ, "D", "rise_transition", "0 timing groups of pin D without when"),
    (INV, "A", "ocv_sigma_cell_rise", "has 0 ocv_sigma_cell_rise tables"),
])
def test_table_that_is_not_there(small, cell, pin, kind, message):
    with pytest.raises(LibertyError, match=message):
        libread.table(small, "small.lib", cell, pin, kind)


@pytest.mark.parametrize("old, new, message", [
    ('values ("61.1, 62.1", "63.1, 64.1")', 'values ("61.1, 62.1", "63.1")', "holds 3 values for a 2 x 2 index"),
    ('values ("61.1, 62.1", "63.1, 64.1")', 'values ("61.1, 6x.1", "63.1, 64.1")', "not a number"),
    ('values ("61.1, 62.1", "63.1, 64.1")', 'index_3 ("1")', "has no values"),
    ('    index_2 ("1, 10");\n', "", "has no index_2, nor a template"),
])
def test_garbled_table_is_refused(small, old, new, message):
    with pytest.raises(LibertyError, match=message):
        libread.table(garbled(small, old, new), "small.lib", INV, "A", "rise_transition")
