import itertools
import time

import pytest

from conftest import ROOT
from glimmerdelay import logic
from glimmerdelay.logic import NetlistError

CASES = ROOT / "tests" / "cases" / "logic"
FUNCTIONS = {
    "INVx2": ("!A", ["A"]),
    "NAND2xp5": ("!(A & B)", ["A", "B"]),
    "XOR2xp5": ("A ^ B", ["A", "B"]),
    "MAJIxp5": ("!((A & B) | (A & C) | (B & C))", ["A", "B", "C"]),
}
CELLS = {f"{name}_ASAP7_75t_{flavour}": {"function": function, "output": "Y", "inputs": inputs}
         for name, (function, inputs) in FUNCTIONS.items() for flavour in ("R", "L", "SL")}
SENSOR = ["vote[1]", "u1/A", "u1/Y", "u3/A", "u3/Y", "u4/B", "u4/Y", "u5/B", "u5/Y", "agree"]


def read(name, text=None):
    return logic.read_verilog(text if text is not None else (CASES / name).read_text(), CELLS, name)


def brute(netlist, path, start, stages, nets):
    others = sorted(name for name in netlist.inputs if name != start)
    for levels in itertools.product((0, 1), repeat=len(others)):
        vector = dict(zip(others, levels))
        low = logic.evaluate(netlist, {**vector, start: 0})
        high = logic.evaluate(netlist, {**vector, start: 1})
        sides = [netlist.instances[name].connections[pin] for name, pin in stages]
        if all(low[net] != high[net] for net in nets) and all(low[net] == high[net] for net in sides):
            return vector
    return None


def paths(netlist, net, prefix, stages, nets):
    if net in netlist.outputs:
        yield prefix + [net], stages, nets
    for name, pin in netlist.loads.get(net, []):
        instance = netlist.instances[name]
        cell = netlist.cells[instance.cell]
        output = instance.connections[cell.output]
        sides = [(name, other) for other in cell.inputs if other != pin]
        yield from paths(netlist, output, prefix + [f"{name}/{pin}", f"{name}/{cell.output}"],
                         stages + sides, nets + [output])


# READING
def test_yosys_netlist_ports_and_instances():
    # Yosys wrote this netlist from a small design
    netlist = read("sensor_logic.v")
    assert netlist.module == "sensor_logic"
    assert netlist.inputs == ["vote[2]", "vote[1]", "vote[0]", "word[3]", "word[2]", "word[1]", "word[0]",
                              "level[2]", "level[1]", "level[0]"]
    assert netlist.outputs == ["agree", "parity", "alarm"]
    assert len(netlist.instances) == 29
    assert netlist.instances["u25"].cell == "XOR2xp5_ASAP7_75t_SL"
    assert netlist.instances["u25"].connections == {"A": "word[3]", "B": "word[0]", "Y": "_23_"}
    assert netlist.driver["agree"] == "u5"
    assert sorted(netlist.loads["agree"]) == [("u21", "B"), ("u28", "B")]
    order = netlist.order
    assert all(order.index(netlist.driver[net]) < order.index(name)
               for name, instance in netlist.instances.items()
               for net in instance.connections.values() if net in netlist.driver and net != instance.connections["Y"])


def test_evaluate_matches_the_design_function():
    netlist = read("reconvergent.v")
    for a, b, c, d in itertools.product((0, 1), repeat=4):
        levels = logic.evaluate(netlist, {"a": a, "b": b, "c": c, "d": d})
        assert levels["y"] == (d & a & (b | (1 - c)))
        assert levels["n2"] == 1 - c
    sensor = read("sensor_logic.v")
    for votes in itertools.product((0, 1), repeat=3):
        values = dict.fromkeys(sensor.inputs, 0) | dict(zip(["vote[2]", "vote[1]", "vote[0]"], votes))
        assert logic.evaluate(sensor, values)["agree"] == int(sum(votes) >= 2)


# SENSITISING
def test_reconvergent_fanout_skips_to_a_later_vector():
    # vectors count up over (b, c, d). b=0 blocks u1. b=1 with c=0 makes n3 = !a, so u4/B toggles.
    # b=1, c=1, d=0 holds n3 at 1 but d=0 blocks u5. The first passing vector is b=1, c=1, d=1.
    netlist = read("reconvergent.v")
    found = logic.sensitise(netlist, ["a", "u1/A", "u1/Y", "u4/A", "u4/Y", "u5/A", "u5/Y", "u6/A", "u6/Y", "y"])
    assert found.vector == {"b": 1, "c": 1, "d": 1}
    assert [stage.instance for stage in found.stages] == ["u1", "u4", "u5", "u6"]
    assert [stage.side for stage in found.stages] == [{"B": 1}, {"B": 1}, {"B": 1}, {}]
    assert [stage.inverting for stage in found.stages] == [True, True, True, True]
    assert found.nets == ("a", "n1", "n4", "n5", "y")
    assert found.edges("rise") == ["rise", "fall", "rise", "fall", "rise"]
    assert found.edges("fall") == ["fall", "rise", "fall", "rise", "fall"]
    assert found.start_edge("rise") == "rise" and found.start_edge("fall") == "fall"


def test_false_paths_return_none():
    netlist = read("false_path.v")
    # u3/B is !a through u1, so it toggles with every vector
    assert logic.sensitise(netlist, ["a", "u2/A", "u2/Y", "u3/A", "u3/Y", "y"]) is None
    # u2 needs b=1 and u5 needs !b=1, so one of them always blocks
    assert logic.sensitise(netlist, ["a", "u2/A", "u2/Y", "u5/A", "u5/Y", "z"]) is None
    # the route through u1 passes with b=0, which holds u3/A at 1
    found = logic.sensitise(netlist, ["a", "u1/A", "u1/Y", "u3/B", "u3/Y", "y"])
    assert found.vector == {"b": 0}
    assert [stage.side for stage in found.stages] == [{}, {"A": 1}]
    assert found.edges("rise") == ["rise", "fall", "rise"]
    # c reaches u2 on both A (through u1) and C
    assert logic.sensitise(read("xor_side.v"), ["c", "u1/B", "u1/Y", "u2/A", "u2/Y", "w"]) is None


def test_xor_sense_follows_the_side_value():
    netlist = read("xor_side.v")
    # to y alone the first vector b=0, c=0 passes and u1 follows a
    for path in (["a", "u1/A", "u1/Y", "y"], ["a", "u1/A", "u1/Y"]):
        found = logic.sensitise(netlist, path)
        assert found.vector == {"b": 0, "c": 0}
        assert found.stages[0].side == {"B": 0} and found.stages[0].inverting is False
        assert found.edges("rise") == ["rise", "rise"] and found.edges("fall") == ["fall", "fall"]

    # through u2 the majority gate needs B != C, so c=1 and u1 inverts
    found = logic.sensitise(netlist, ["a", "u1/A", "u1/Y", "u2/A", "u2/Y", "w"])
    assert found.vector == {"b": 0, "c": 1}
    assert [(stage.side, stage.inverting) for stage in found.stages] == [({"B": 1}, True), ({"B": 0, "C": 1}, True)]
    assert found.edges("rise") == ["rise", "fall", "rise"]

    # from b: (a, c) = (0, 0) and (0, 1) give u2/A equal to u2/C, (1, 0) passes
    found = logic.sensitise(netlist, ["b", "u2/B", "u2/Y", "w"])
    assert found.vector == {"a": 1, "c": 0}
    assert found.edges("rise") == ["rise", "fall"]
    assert found.start_edge("rise") == "fall" and found.start_edge("fall") == "rise"


def test_yosys_netlist_path():
    netlist = read("sensor_logic.v")
    found = logic.sensitise(netlist, SENSOR)
    # u3 needs !vote[2]=1 and u4 needs vote[0]=1; every other input stays at 0
    assert found.vector == dict.fromkeys(["level[0]", "level[1]", "level[2]", "vote[2]", "word[0]", "word[1]",
                                          "word[2]", "word[3]"], 0) | {"vote[0]": 1}
    assert [stage.side for stage in found.stages] == [{}, {"B": 1}, {"A": 1}, {"A": 1}]
    assert found.edges("rise") == ["rise", "fall", "rise", "fall", "rise"]


@pytest.mark.parametrize("name, total, false", [("sensor_logic.v", 29, 0), ("reconvergent.v", 5, 0),
                                                 ("false_path.v", 6, 4), ("xor_side.v", 6, 2)])
def test_every_path_agrees_with_one_vector_at_a_time(name, total, false):
    netlist = read(name)
    checked = []
    for start in netlist.inputs:
        for path, stages, nets in paths(netlist, start, [start], [], [start]):
            found = logic.sensitise(netlist, path)
            expected = brute(netlist, path, start, stages, nets)
            assert (found and found.vector) == expected, path
            checked.append(expected is None)
    assert len(checked) == total and sum(checked) == false


def test_input_limit():
    netlist = read("wide20.v")
    path = ["a"] + [pin for index in range(20) for pin in (f"u{index}/A", f"u{index}/Y")] + ["u20/A", "u20/Y", "y"]
    began = time.perf_counter()
    found = logic.sensitise(netlist, path)
    assert time.perf_counter() - began < 20
    assert found.vector == {f"side[{index}]": 1 for index in range(20)}
    with pytest.raises(NetlistError, match=r"wide21\.v: 21 primary inputs besides a, more than the 20"):
        logic.sensitise(read("wide21.v"), ["a", "u0/A", "u0/Y"] + [pin for index in range(1, 21)
                                           for pin in (f"u{index}/A", f"u{index}/Y")] + ["u21/A", "u21/Y", "y"])


# ERRORS
BASE = (CASES / "reconvergent.v").read_text()
GARBLED = [
    ("assign", ("endmodule", "  assign y = n5;\nendmodule"), r":23: 'assign' is not supported"),
    ("constant", (".B(d)", ".B(1'h0)"), r":19: constant 1'h0 on pin B of u5"),
    ("number", (".B(d)", ".B(0)"), r":19: constant 0 on pin B of u5"),
    ("concatenation", (".B(d)", ".B({d})"), r":19: concatenation on pin B of u5"),
    ("positional", ("u6 (.A(n5), .Y(y))", "u6 (n5, y)"), r":22: positional connection on u6"),
    ("unknown cell", ("INVx2_ASAP7_75t_R u6", "BUFx2_ASAP7_75t_R u6"), r":22: unknown cell BUFx2_ASAP7_75t_R"),
    ("unknown pin", (".B(d)", ".C(d)"), r":19: cell NAND2xp5_ASAP7_75t_R has no pin C"),
    ("empty pin", (".B(d)", ".B()"), r":19: pin B of u5 is unconnected"),
    ("missing pin", ("    .B(d),\n", ""), r":17: pin B of u5 is unconnected"),
    ("double driver", (".A(n5), .Y(y)", ".A(n5), .Y(n4)"), r":22: net n4 is driven by both u4 and u6"),
    ("input driven", (".A(n5), .Y(y)", ".A(n5), .Y(d)"), r":22: u6 drives primary input d"),
    ("undriven read", ("  NAND2xp5_ASAP7_75t_R u3 (.A(a), .B(n2), .Y(n3));\n", ""),
     r":15: net n3 on u4/B has no driver"),
    ("undriven output", ("  INVx2_ASAP7_75t_R u6 (.A(n5), .Y(y));\n", ""), r":7: output y has no driver"),
    ("undeclared", (".B(d)", ".B(e)"), r":19: net e is not declared"),
    ("loop", (".B(b)", ".B(n5)"), r":13: combinational loop through u1, u4, u5$"),
    ("second module", ("endmodule", "endmodule\nmodule other(p);\n  input p;\nendmodule"), r":24: a second module"),
    ("escaped", (".B(d)", ".B(\\d )"), r":19: escaped identifier \\d is not supported"),
    ("character", (".B(d)", ".B(d@)"), r":19: unexpected '@'"),
    ("bit of scalar", (".B(d)", ".B(d[0])"), r":19: net d has no bit d\[0\]"),
    ("not a port", ("  output y;", "  output y;\n  output q;"), r":8: output q is not in the port list"),
    ("no direction", ("d, y)", "d, y, q)"), r":23: port q of reconvergent has no input or output"),
]


@pytest.mark.parametrize("replacement, pattern", [case[1:] for case in GARBLED], ids=[case[0] for case in GARBLED])
def test_garbled_netlist(replacement, pattern):
    old, new = replacement
    assert BASE.count(old) == 1
    with pytest.raises(NetlistError, match="^reconvergent\\.v" + pattern):
        read("reconvergent.v", BASE.replace(old, new))


def test_empty_netlist_and_bad_cell_description():
    with pytest.raises(NetlistError, match=r"^empty\.v:1: no module"):
        logic.read_verilog("// nothing\n", CELLS, "empty.v")
    cells = dict(CELLS, INVx2_ASAP7_75t_R={"function": "!Z", "output": "Y", "inputs": ["A"]})
    with pytest.raises(NetlistError, match=r"^reconvergent\.v: cell INVx2_ASAP7_75t_R: .*no value for pin Z"):
        logic.read_verilog(BASE, cells, "reconvergent.v")
    cells = dict(CELLS, INVx2_ASAP7_75t_R={"function": "!A", "inputs": ["A"]})
    with pytest.raises(NetlistError, match=r"^reconvergent\.v: cell INVx2_ASAP7_75t_R has no output"):
        logic.read_verilog(BASE, cells, "reconvergent.v")


BAD_PATHS = [
    (["n1", "u4/A", "u4/Y"], r"path pin n1 is not a primary input"),
    (["a", "u9/A", "u9/Y", "y"], r"path pin u9/A names no instance"),
    (["a", "u1/C", "u1/Y", "y"], r"path pin u1/C is not an input pin of NAND2xp5_ASAP7_75t_R"),
    (["a", "u1/Y", "y"], r"path pin u1/Y is not an input pin"),
    (["a", "u1/A", "u1/Y", "u5/A", "u5/Y", "u6/A", "u6/Y", "y"], r"path pin u5/A is on net n4, not on n1"),
    (["a", "u1/A", "u1/B"], r"path pin u1/B is not u1/Y"),
    (["a", "u1/A"], r"path pin the end of the path is not u1/Y"),
    (["a", "u1/A", "u1/Y"], r"path pin u1/Y is on net n1, which is not a primary output"),
    (["a", "u1/A", "u1/Y", "n1"], r"path pin n1 is on net n1, which is not a primary output"),
    (["a", "u1/A", "u1/Y", "u4/A", "u4/Y", "u5/A", "u5/Y", "u6/A", "u6/Y", "d"], r"path pin d is not net y"),
    (["a", "u1/A", "u1/Y", "u4/A", "u4/Y", "u5/A", "u5/Y", "u6/A", "u6/Y", "y", "y"],
     r"path pin y follows the path end y"),
    (["a", "y"], r"path pin y is not an instance input pin on a"),
    ([], r"a path is a list of pin names"),
]


@pytest.mark.parametrize("path, pattern", BAD_PATHS)
def test_path_that_does_not_fit(path, pattern):
    with pytest.raises(NetlistError, match="^reconvergent\\.v: " + pattern):
        logic.sensitise(read("reconvergent.v"), path)


def test_evaluate_input_values():
    netlist = read("reconvergent.v")
    with pytest.raises(NetlistError, match=r"^reconvergent\.v: no value for input d"):
        logic.evaluate(netlist, {"a": 0, "b": 0, "c": 0})
    with pytest.raises(NetlistError, match=r"^reconvergent\.v: e is not a primary input"):
        logic.evaluate(netlist, {"a": 0, "b": 0, "c": 0, "d": 0, "e": 1})
    with pytest.raises(NetlistError, match=r"^reconvergent\.v: input c is 2, not 0 or 1"):
        logic.evaluate(netlist, {"a": 0, "b": 0, "c": 2, "d": 0})
    with pytest.raises(NetlistError, match=r"^reconvergent\.v: input c is '1', not 0 or 1"):
        logic.evaluate(netlist, {"a": 0, "b": 0, "c": "1", "d": 0})


def test_edge_names():
    found = logic.sensitise(read("xor_side.v"), ["a", "u1/A", "u1/Y", "y"])
    with pytest.raises(NetlistError, match=r"start edge 'up' is not rise or fall"):
        found.edges("up")
    with pytest.raises(NetlistError, match=r"output edge 'high' is not rise or fall"):
        found.start_edge("high")
    assert found.start_edge("rise") == "rise" and found.start_edge("fall") == "fall"
