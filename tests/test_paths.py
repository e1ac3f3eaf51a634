import json
import math
import re
import shutil
import tomllib

import pytest

from conftest import ROOT, bench_summary
from glimmerdelay import flow, libread, logic, nldm, paths, settings
from glimmerdelay.paths import PathError, Timed
from glimmerdelay.settings import ConfigError
from glimmerdelay.spice import Job, MeasureMissing, Runner

CASES = ROOT / "tests" / "cases" / "paths"
NETLIST = ROOT / "tests" / "cases" / "logic" / "sensor_logic.v"    # the netlist Yosys maps in make ci-paths
MAP = ROOT / "synth" / "map.tcl"
SENSOR = ["vote[1]", "u1/A", "u1/Y", "u3/A", "u3/Y", "u4/B", "u4/Y", "u5/B", "u5/Y", "u21/B", "u21/Y",
          "u22/A", "u22/Y", "u23/B", "u23/Y", "u24/A", "u24/Y", "alarm"]
STAGE_INSTANCES = ["u1", "u3", "u4", "u5", "u21", "u22", "u23", "u24"]


@pytest.fixture(scope="module")
def liberty(ci_build):
    return ROOT / ci_build["corners"]["tt_0p70v"]["liberty"]


@pytest.fixture(scope="module")
def sensor(liberty):
    cells = paths.library_cells(libread.read(liberty.read_text(), liberty.name))
    netlist = logic.read_verilog(NETLIST.read_text(), cells, NETLIST.name)
    return netlist, logic.sensitise(netlist, SENSOR)


def report(tmp_path, change):
    found = json.loads((CASES / "report.json").read_text())
    change(found)
    path = tmp_path / "worst.json"
    path.write_text(json.dumps(found))
    return path


def step(found, number, **fields):
    found["checks"][0]["source_path"][number].update(fields)


# REPORTS
def test_read_report_gives_pins_and_arrivals_in_ps():
    timed = paths.read_report(CASES / "report.json")
    assert [(path.start, path.end) for path in timed] == [("a", "y"), ("b", "y")]
    assert timed[0].pins == ["a", "u1/A", "u1/Y", "u2/B", "u2/Y", "y"]
    assert timed[0].arrivals == pytest.approx([0.0, 0.0, 12.5, 12.5, 30.0, 30.0])
    assert timed[1].arrivals == pytest.approx([0.0, 0.0, 15.0, 15.0])


def test_read_report_of_opensta_sample():
    timed, = paths.read_report(CASES / "state_rise.json")
    assert timed.pins == SENSOR
    assert timed.arrivals[-1] == pytest.approx(83.85)
    assert sum(paths.stage_delays(timed)) == pytest.approx(timed.arrivals[-1])


def test_read_report_missing_file(tmp_path):
    with pytest.raises(PathError, match="worst.json is missing; OpenSTA wrote no report"):
        paths.read_report(tmp_path / "worst.json")


def test_read_report_not_json(tmp_path):
    path = tmp_path / "worst.json"
    path.write_text('{"checks": [')
    with pytest.raises(PathError, match="worst.json cannot be read"):
        paths.read_report(path)


def test_read_report_not_json_does_not_claim_no_report(tmp_path):
    path = tmp_path / "worst.json"
    path.write_text('{"checks": [')
    with pytest.raises(PathError) as failure:
        paths.read_report(path)
    assert "wrote no report" not in str(failure.value)


def test_read_report_refuses_no_paths(tmp_path):
    with pytest.raises(PathError):
        paths.read_report(report(tmp_path, lambda found: found.update(checks=[])))


def no_pin(found):
    del found["checks"][0]["source_path"][2]["pin"]


def rename_start(found):
    found["checks"][0]["startpoint"] = "b"


def rename_end(found):
    found["checks"][1]["endpoint"] = "u2/Y"


@pytest.mark.parametrize("change, message", [
    (lambda found: found.pop("checks"), "no list of checks"),
    (lambda found: found.update(checks={"startpoint": "a"}), "no list of checks"),
    (lambda found: found["checks"][1].update(source_path=found["checks"][1]["source_path"][:1]),
     "path 2 has no source_path of two pins or more"),
    (no_pin, "path 1: step 3 has no pin name"),
    (lambda found: step(found, 2, arrival="1.25e-11"), "pin u1/Y has arrival '1.25e-11', not a number"),
    (lambda found: step(found, 2, arrival=float("nan")), "pin u1/Y has arrival nan, not a number"),
    (lambda found: step(found, 2, arrival=True), "pin u1/Y has arrival True, not a number"),
    (rename_start, "path 1: startpoint 'b' is not its first pin a"),
    (rename_end, "path 2: endpoint 'u2/Y' is not its last pin y"),
    (lambda found: step(found, 0, arrival=2e-18), "arrival at a is 2e-06 ps, not 0"),
    (lambda found: step(found, 3, arrival=1.25e-11 - 2e-18), "path 1: arrival falls at u2/B"),
], ids=["no checks", "checks not a list", "one pin", "no pin", "string arrival", "nan arrival", "bool arrival",
        "startpoint", "endpoint", "first arrival", "falling arrival"])
def test_read_report_refuses(tmp_path, change, message):
    with pytest.raises(PathError, match=re.escape(message)):
        paths.read_report(report(tmp_path, change))


@pytest.mark.parametrize("change", [
    lambda found: step(found, 0, arrival=5e-19),
    lambda found: step(found, 3, arrival=1.25e-11 - 5e-19),
], ids=["first arrival", "falling arrival"])
def test_read_report_takes_rounding_within_tolerance(tmp_path, change):
    timed = paths.read_report(report(tmp_path, change))
    assert timed[0].arrivals[-1] == pytest.approx(30.0)


# STAGE DELAYS
def test_stage_delays_sum_to_the_arrival():
    timed = Timed("a", "y", ["a", "u1/A", "u1/Y", "u2/B", "u2/Y", "y"], [0.0, 0.0, 12.5, 12.5, 30.0, 30.0])
    delays = paths.stage_delays(timed)
    assert delays == pytest.approx([12.5, 17.5])
    assert sum(delays) == pytest.approx(timed.arrivals[-1])


def test_stage_delays_refuse_a_net_that_adds_delay():
    timed = Timed("a", "y", ["a", "u1/A", "u1/Y", "u2/B", "u2/Y", "y"], [0.0, 1.0, 11.0, 12.0, 30.0, 30.5])
    with pytest.raises(PathError, match="the net from a to u1/A adds 1 ps"):
        paths.stage_delays(timed)


@pytest.mark.parametrize("pins, message", [
    (["a", "u1/A", "u1/Y", "u2/B", "y"], "path a to y has 3 instance pins, not pairs"),
    (["a", "u1/A", "u2/Y", "y"], "u1/A and u2/Y are not one instance"),
    (["a", "A", "Y", "y"], "A and Y are not one instance"),
], ids=["odd count", "two instances", "no instance"])
def test_stage_delays_refuses(pins, message):
    with pytest.raises(PathError, match=message):
        paths.stage_delays(Timed("a", "y", pins, [0.0] * len(pins)))


# GATE
def cases(*errors):
    return [{"name": f"case {number}", "error": error} for number, error in enumerate(errors)]


def test_judge_passes_within_the_bound():
    gate = paths.judge(cases(0.0999, -0.0999, 0.1, -0.1, 0.02), 0.1)
    assert gate["pass"] and gate["bound"] == 0.1


@pytest.mark.parametrize("error", [0.1 + 1e-9, -0.1 - 1e-9])
def test_judge_fails_just_past_the_bound(error):
    gate = paths.judge(cases(0.01, error), 0.1)
    assert not gate["pass"]
    assert gate["worst"] == error and gate["case"] == "case 1"


@pytest.mark.parametrize("errors, case", [((-0.08, 0.05), "case 0"), ((0.05, -0.08), "case 1")])
def test_judge_worst_is_largest_magnitude(errors, case):
    gate = paths.judge(cases(*errors), 0.1)
    assert gate["worst"] == -0.08 and gate["case"] == case and gate["pass"]


def test_judge_without_cases():
    with pytest.raises(PathError, match="no timed path to judge"):
        paths.judge([], 0.1)


def test_judge_refuses_nan_error():
    with pytest.raises(PathError):
        paths.judge(cases(0.01, math.nan), 0.1)


# INDEX POINTS
@pytest.mark.parametrize("factor", [1.019, 0.981])
def test_off_index_refuses_a_value_near_a_point(factor):
    with pytest.raises(ConfigError, match="tt_0p70v: input transition .* within 2% of the index point 23.5903"):
        paths.off_index([30.0, 23.5903 * factor], [12.2859, 23.5903, 45.2957], 0.02, "input transition", "tt_0p70v")


@pytest.mark.parametrize("factor", [1.021, 0.979])
def test_off_index_takes_a_value_just_clear_of_a_point(factor):
    paths.off_index([23.5903 * factor], [12.2859, 23.5903, 45.2957], 0.02, "input transition", "tt_0p70v")


def test_index_values_of_every_table():
    text = """
    lu_table_template (delay_template) {
      variable_1 : input_net_transition;
      variable_2 : total_output_net_capacitance;
      index_1 ("1, 2");
      index_2 ("1, 2");
    }
    cell_rise (delay_template) {
      index_1 ("3.3324, 6.3986, 12.2859");
      index_2 ("0.72, 1.44");
      values ("1, 2", "3, 4", "5, 6");
    }
    rise_transition (delay_template) {
      index_1 ( "6.3986,23.5903" );
      index_2 ("0.72, 2.88");
      values ("1, 2", "3, 4");
    }
    """
    assert paths.index_values(text) == ([1.0, 2.0, 3.3324, 6.3986, 12.2859, 23.5903], [0.72, 1.0, 1.44, 2.0, 2.88])


def test_index_values_refuses_a_garbled_number():
    with pytest.raises(PathError, match=r"cannot read index_2 \('0.72, 1..44'\)"):
        paths.index_values('index_1 ("1, 2");\nindex_2 ("0.72, 1..44");')


def test_index_values_refuses_nan():
    with pytest.raises(PathError):
        paths.index_values('index_1 ("1, nan");')


# STATE COPY
def test_state_copy_renames_the_path_instances(liberty, sensor, tmp_path):
    netlist, found = sensor
    library, design = paths.state_copy(liberty, NETLIST, found, tmp_path, "rise")
    assert (library.name, design.name) == ("state_rise.lib", "state_rise.v")

    names = {stage.instance: libread.state_name(stage.cell, stage.input, stage.side) for stage in found.stages}
    assert sorted(names, key=paths.natural) == STAGE_INSTANCES
    copied = logic.read_verilog(design.read_text(), paths.library_cells(libread.read(library.read_text(), "copy")),
                                design.name)
    for name, instance in netlist.instances.items():
        assert copied.instances[name].cell == names.get(name, instance.cell)
        assert copied.instances[name].connections == instance.connections

    cells = libread.read(library.read_text(), library.name)
    assert set(names.values()) == {"INVx2_ASAP7_75t_R__A", "NAND2xp5_ASAP7_75t_L__A_B1",
                                   "NAND2xp5_ASAP7_75t_L__B_A1"}
    assert set(names.values()) <= set(cells)
    assert set(libread.read(liberty.read_text(), liberty.name)) <= set(cells)


@pytest.mark.parametrize("old, new, count", [
    (" u21 (", " u21x (", 0),
    ("endmodule", "  INVx2_ASAP7_75t_R u21 (\n    .A(_20_),\n    .Y(_26_)\n  );\nendmodule", 2),
], ids=["missing", "twice"])
def test_state_copy_refuses_an_instance_not_found_once(liberty, sensor, tmp_path, old, new, count):
    text = NETLIST.read_text()
    assert old in text
    netlist_path = tmp_path / "mapped.v"
    netlist_path.write_text(text.replace(old, new))
    with pytest.raises(PathError, match=f"instance u21 found {count} times"):
        paths.state_copy(liberty, netlist_path, sensor[1], tmp_path, "rise")


# TOOLS
def test_map_design_without_yosys(liberty, tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(PathError, match="yosys is not on PATH; mapping of .* needs it"):
        paths.map_design(liberty, ROOT / "synth" / "sensor_logic.v", "sensor_logic", MAP, tmp_path / "mapping")


def test_run_sta_without_sta(liberty, tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(PathError, match="sta is not on PATH; OpenSTA on .* needs it"):
        paths.run_sta(ROOT / "sta" / "time_path.tcl", liberty, NETLIST, "sensor_logic", 42.0, 1.3,
                      tmp_path / "worst.json")


def test_map_design_leaves_no_generic_cell(liberty, tmp_path):
    # The library has no flip-flop, so the register stays a Yosys cell
    with pytest.raises(PathError, match=r"yosys exit 1: .*selection is not empty"):
        paths.map_design(liberty, CASES / "flop.v", "flop", MAP, tmp_path)
    assert not (tmp_path / "mapped.v").exists()


def test_map_design_on_two_cell_library(tmp_path):
    # ABC refuses a library of two cell classes before it maps anything
    with pytest.raises(PathError, match="yosys exit 1"):
        paths.map_design(CASES / "two_cells.lib", ROOT / "synth" / "sensor_logic.v", "sensor_logic", MAP, tmp_path)


def test_map_design_fails_on_a_yosys_warning(liberty, tmp_path):
    with pytest.raises(PathError, match=r"Yosys warns: Warning: Wire undriven\.\\floating is used but has no driver"):
        paths.map_design(liberty, CASES / "undriven.v", "undriven", MAP, tmp_path)


# NGSPICE DECK
@pytest.fixture(scope="module")
def path_share(kit):
    header = kit.header("R")
    return dict(nldm.thresholds(header), derate=header["slew_derate_from_library"])


@pytest.fixture(scope="module")
def path_corner():
    return nldm.Corner("tt_0p70v", "TT", 0.70, 25.0, {"*": (60.0, 40.0)}, waveform=[[0, 0], [1.25, 1]], abstol=1e-10)


@pytest.mark.parametrize("start_edge", ["rise", "fall"])
def test_path_job_deck(kit, path_corner, path_share, sensor, start_edge):
    netlist, found = sensor
    job = paths.path_job(kit, path_corner, path_share, netlist, found, SENSOR, start_edge, 42.0, 1.3, 80.0, 4000,
                         0.02)
    deck = job.make(1.0)
    lines = deck.splitlines()
    node = paths.node

    instance_lines = [line for line in lines if line.startswith("xu")]
    assert len(instance_lines) == len(netlist.instances)
    for name, instance in netlist.instances.items():
        line, = [line for line in instance_lines if line.split()[0] == f"x{name}"]
        nets = {"VSS": "vss", "VDD": "vdd", **{pin: node(net) for pin, net in instance.connections.items()}}
        ports = kit.ports(instance.cell, instance.cell.rpartition("_")[2])
        assert line.split()[1:] == [nets[port] for port in ports] + [instance.cell]

    for pin, level in found.vector.items():
        assert f"vside_{node(pin)} {node(pin)} 0 {0.7 * level:g}" in lines
    assert all(f"cload_{node(net)} {node(net)} 0 1.3f" in lines for net in netlist.outputs)

    edges = found.edges(start_edge)
    assert edges[0] == start_edge and len(edges) == len(found.nets) == 9
    for number, (net, edge) in enumerate(zip(found.nets, edges)):
        assert f"meas tran cross_{number} when v({node(net)})=0.35 {edge}=1" in lines
    assert (f"meas tran path_delay trig v(w_vote_1_) val=0.35 {start_edge}=1 targ v(w_alarm) val=0.35 "
            f"{edges[-1]}=1") in lines
    assert job.expected == ["path_delay", "level_end", "start"] + [f"cross_{number}" for number in range(9)]

    assert ".options abstol=1e-10 noopiter" in lines

    # The ramp is 42 ps from 10% to 90%, so 52.5 ps from rail to rail
    source, = [line for line in lines if line.startswith("vin ")]
    assert source.startswith("vin w_vote_1_ 0 pwl(")
    values = [float(value) for value in source.split("pwl(")[1].rstrip(")").split()]
    times, volts = values[0::2], values[1::2]
    rails = (0.0, 0.7) if start_edge == "rise" else (0.7, 0.0)
    assert (volts[0], volts[-1]) == rails
    assert times == sorted(times)
    assert times[-1] - times[1] == pytest.approx(52.5e-12)


@pytest.mark.parametrize("start_edge, rail, short", [("rise", 0.7, "0.6859 V at the end, short of 0.7 V"),
                                                     ("fall", 0.0, "0.0141 V at the end, short of 0 V")])
def test_path_job_checks_the_end_level(kit, path_corner, path_share, sensor, start_edge, rail, short):
    netlist, found = sensor
    job = paths.path_job(kit, path_corner, path_share, netlist, found, SENSOR, start_edge, 42.0, 1.3, 80.0, 4000,
                         0.02)
    inward = -1 if rail else 1
    job.check({"level_end": rail + inward * 0.0139})
    with pytest.raises(MeasureMissing, match=f"alarm is {short}"):
        job.check({"level_end": rail + inward * 0.0141})


# KIT CELLS
@pytest.mark.parametrize("name, flavour", [("NAND2xp5_ASAP7_75t_SL", "SL"), ("NAND2xp5_ASAP7_75t_L", "L"),
                                           ("INVx2_ASAP7_75t_R", "R")])
def test_kit_cell_flavour(kit, name, flavour):
    cell = paths.kit_cell(kit, name)
    assert (cell.name, cell.flavour) == (name, flavour)


def test_kit_cell_unknown_suffix(kit):
    with pytest.raises(PathError, match="NAND2xp5_ASAP7_75t_X is no cell of kit asap7"):
        paths.kit_cell(kit, "NAND2xp5_ASAP7_75t_X")


def test_kit_cell_refuses_a_stand_in_drive(kit):
    with pytest.raises(PathError):
        paths.kit_cell(kit, "NAND2x7_ASAP7_75t_L")


# CI BENCH
@pytest.mark.parametrize("build", ["build/ci/paths", "build/ci_low/paths"])
def test_ci_bench_stage_sums(build):
    """Stage delays of each ngspice run summed against its path delay, and OpenSTA's against its arrival."""
    summary = bench_summary(build, "make ci-paths")
    for corner, figures in summary["corners"].items():
        assert figures["cases"], f"{corner} has no case"
        for case in figures["cases"]:
            where = f"{corner}, {case['name']}"
            assert case["spice_stage_sum_ps"] == pytest.approx(case["spice_ps"], rel=0.005), where
            assert case["sta_stage_sum_ps"] == pytest.approx(case["gated_ps"], abs=0.1), where
        for case in figures["chain_cases"]:
            where = f"{corner}, {case['chain']} {case['name']}"
            assert case["spice_from_start_ps"] == pytest.approx(case["spice_ps"], rel=0.005), where
            assert case["sta_stage_sum_ps"] == pytest.approx(case["gated_ps"], abs=0.1 * len(case["stages"])), where


def test_ci_bench_times_the_three_function_chain_at_0p35v():
    """The 0.35 V CI corner holds the R cells of the three-function chain but not the six functions of the others."""
    figures = bench_summary("build/ci_low/paths", "make ci-paths")["corners"]["tt_0p35v"]
    assert sorted((case["chain"], case["flavour"], case["edge"], case["wire_ff"]) for case in figures["chain_cases"]) == [
        ("chain_three", "R", edge, wire) for edge in ("fall", "rise") for wire in (0.0, 0.3)]
    assert sorted((entry["chain"], entry["flavour"]) for entry in figures["chains_absent"]) == [
        ("chain", "L"), ("chain", "R"), ("chain", "SL"), ("chain_mixed", "R/SL/L")]


def test_between_takes_the_geometric_midpoint_of_the_points_around():
    index = [1.0, 4.0, 16.0]
    assert paths.between(5.0, index, "input transition", "tt_0p70v") == pytest.approx(8.0)
    assert paths.between(3.9, index, "input transition", "tt_0p70v") == pytest.approx(2.0)
    assert paths.between(4.0, index, "input transition", "tt_0p70v") == pytest.approx(8.0)


@pytest.mark.parametrize("value, midpoint", [
    (15.4, math.sqrt(10.0 * 15.3)),     # the pair around is 15.3 to 15.6, nearer its lower point
    (15.59, math.sqrt(15.6 * 20.0)),    # nearer its upper point
    (22.0, math.sqrt(20.0 * 40.0)),     # the last interval
])
def test_between_passes_over_a_pair_too_close_for_a_clear_midpoint(value, midpoint):
    index = [10.0, 15.3, 15.6, 20.0, 40.0]
    found = paths.between(value, index, "input transition", "tt_0p70v", 0.02)
    assert found == pytest.approx(midpoint)
    paths.off_index([found], index, 0.02, "input transition", "tt_0p70v")


def test_between_takes_a_pair_just_wide_enough():
    # The midpoint of 1 and 1.0405 lies 2.0% above 1 and 1.97% below 1.0405, so only the second pair is too close
    assert paths.between(1.02, [1.0, 1.0405, 2.0], "input transition", "tt_0p70v", 0.02) == pytest.approx(
        math.sqrt(1.0405 * 2.0))
    assert paths.between(1.02, [1.0, 1.0420, 2.0], "input transition", "tt_0p70v", 0.02) == pytest.approx(
        math.sqrt(1.0420))


def test_between_refuses_an_index_of_close_points_only():
    with pytest.raises(ConfigError, match="no two neighbouring index points lie far enough apart"):
        paths.between(1.01, [1.0, 1.02, 1.04], "input transition", "tt_0p70v", 0.02)


@pytest.mark.parametrize("value", [0.99, 16.0, 16.01])
def test_between_refuses_a_value_outside_the_index(value):
    with pytest.raises(ConfigError, match="tt_0p70v: input transition .* lies outside the index of 1 to 16"):
        paths.between(value, [1.0, 4.0, 16.0], "input transition", "tt_0p70v")


# SET-ASIDE OF A MISSED CORNER
@pytest.mark.parametrize("passes", [True, False])
def test_a_corner_whose_paths_miss_has_its_liberty_set_aside(monkeypatch, passes):
    build = ROOT / "build" / "test_paths_aside"
    shutil.rmtree(build, ignore_errors=True)
    (build / "lib").mkdir(parents=True)
    liberty = build / "lib" / "glimmerdelay_tt_0p70v.lib"
    liberty.write_text("library (glimmerdelay_tt_0p70v) {\n}\n")
    summary = json.loads((ROOT / "tests" / "cases" / "summary.json").read_text())
    summary["corners"]["tt_0p70v"]["liberty"] = str(liberty.relative_to(ROOT))
    (build / "summary.json").write_text(json.dumps(summary))

    def judged(bench_settings, spot, driver_slew, entry, kit, runner, folder, rail_share):
        return {"liberty": entry["liberty"], "cases": [{"name": "rise", "error": 0.08}]}

    def chained(bench_settings, chains, spot, entry, kit, runner, folder, rail_share):
        return {"chain_cases": [{"name": "chain rise", "error": 0.08 if passes else -0.12}], "chains_absent": []}

    monkeypatch.setattr(paths, "run_corner", judged)
    monkeypatch.setattr(paths, "run_chains", chained)
    try:
        result = paths.bench(ROOT / "config" / "paths.toml", "build/test_paths_aside")
        aside = liberty.with_name(liberty.name + ".path_miss")
        assert liberty.is_file() == passes and aside.is_file() != passes
        assert result["set_aside"] == ([] if passes else [str(aside.relative_to(ROOT))])
        assert json.loads((build / "paths" / "summary.json").read_text())["set_aside"] == result["set_aside"]
    finally:
        shutil.rmtree(build, ignore_errors=True)


# CHAINS
SMALL_LIBERTY = ROOT / "tests" / "cases" / "libread" / "small.lib"
START = "INVx1_ASAP7_75t_R"     # rise_transition 61.1, 62.1 / 63.1, 64.1 over 5, 50 ps and 1, 10 fF


def test_flavoured_names_every_cell_and_no_keyword():
    text = (ROOT / "synth" / "chain.v").read_text()
    renamed = paths.flavoured(text, "_ASAP7_75t_SL")
    assert "module chain (in, hi, lo, out);" in renamed and "    input in;" in renamed
    assert "    INVx2_ASAP7_75t_SL    s1  (.A(in),  .Y(n1));" in renamed
    instances = [match.group(2) for match in paths.INSTANCE.finditer(renamed) if match.group(2) not in paths.KEYWORDS]
    assert len(instances) == 32 and all(name.endswith("_ASAP7_75t_SL") for name in instances)


def test_flavoured_refuses_a_netlist_without_an_instance():
    with pytest.raises(PathError, match="no cell instance"):
        paths.flavoured("module chain (in, out);\n    input in;\n    output out;\nendmodule\n", "_ASAP7_75t_R")


# MIXED CHAIN
CHAINS = ROOT / "tests" / "cases" / "chains"
CASE = {"hi": 1, "lo": 0}
MIXED = {
    "s1": "R", "s2": "SL", "s3": "L", "s4": "R", "s5": "SL", "s6": "L", "s7": "R", "s8": "SL", "s9": "L",
    "s10": "R", "s11": "SL", "s12": "L", "s13": "R",
    "x2": "L", "x3": "R", "x4": "SL", "x5": "L", "x6": "R", "x8": "L", "x9": "R", "x10": "SL", "x11": "L", "x12": "R",
    **{name: "SL" for name in ("f1i", "f2i", "f3i", "g1i", "g2i", "g3i", "h1i", "h2i", "h3i")},
}


def cell_flavours(text):
    """Flavour of each instance of a flavoured chain netlist, by its cell's suffix."""
    found = {}
    for match in paths.INSTANCE.finditer(text):
        if match.group(2) not in paths.KEYWORDS:
            found[match.group(4)] = match.group(2).rpartition("_")[2]
    return found


def test_turn_gives_every_instance_of_the_chain_its_flavour(kit):
    text = paths.turned((ROOT / "synth" / "chain.v").read_text(), ["R", "SL", "L"], kit, CASE, "chain.v")
    assert cell_flavours(text) == MIXED
    assert "    MAJIxp5_ASAP7_75t_SL  h1i (.A(hi), .B(n7), .C(lo), .Y(h1));" in text


@pytest.mark.parametrize("netlist", ["chain.v", "chain_three.v"])
@pytest.mark.parametrize("flavour", ["R", "L", "SL"])
def test_turn_of_one_flavour_is_the_flavoured_chain(kit, netlist, flavour):
    text = (ROOT / "synth" / netlist).read_text()
    assert paths.turned(text, [flavour], kit, CASE, netlist) == paths.flavoured(text, kit.suffix(flavour))


def test_check_turn_refuses_a_timed_stage_of_another_flavour(kit):
    cells = {"s1": "INVx2", "s2": "NAND2xp5", "s3": "NOR3xp33", "s4": "AOI21xp5"}
    stages = [logic.Stage(name, f"{cell}_ASAP7_75t_{MIXED[name]}", "A", "Y", {}, True) for name, cell in cells.items()]
    paths.check_turn(stages, ["R", "SL", "L"], kit, "chain.v")
    stages[2].cell = "NOR3xp33_ASAP7_75t_SL"
    message = "chain.v: stage 3, s3, is a NOR3xp33_ASAP7_75t_SL, not of the turn's flavour L"
    with pytest.raises(PathError, match=re.escape(message)):
        paths.check_turn(stages, ["R", "SL", "L"], kit, "chain.v")


@pytest.mark.parametrize("netlist, message", [
    ("two_inputs.v", "s2 has 2 inputs that the case does not hold (A, B), so the path through it is not known"),
    ("off_path.v", "x1 is off the path and on no net of it"),
    ("off_net.v", "x2 is off the path and takes e1, which is no net of the path"),
    ("two_nets.v", "x1 is off the path and on the nets of stages 1 and 2"),
    ("no_path.v", "the case holds every input of s2, so no path reaches in"),
])
def test_turn_refuses_a_chain_it_cannot_trace(kit, netlist, message):
    with pytest.raises(PathError, match=re.escape(message)):
        paths.turned((CHAINS / netlist).read_text(), ["R", "SL", "L"], kit, CASE, netlist)


def test_turn_refuses_a_loop_and_names_its_instances(kit):
    with pytest.raises(PathError, match="loop.v:12: combinational loop through") as failure:
        paths.turned((CHAINS / "loop.v").read_text(), ["R", "SL"], kit, CASE, "loop.v")
    assert "s2" in str(failure.value) and "s3" in str(failure.value)


@pytest.mark.parametrize("case, message", [
    ({"hi": 1, "lo": 0, "en": 1}, "the case holds en, which is no input of chain"),
    ({"hi": 1}, "a chain has one input besides its case, not 2 (in, lo)"),
])
def test_turn_refuses_a_case_that_leaves_no_single_input(kit, case, message):
    with pytest.raises(PathError, match=re.escape(message)):
        paths.turned((ROOT / "synth" / "chain.v").read_text(), ["R"], kit, case, "chain.v")


def test_turn_refuses_a_cell_without_logic_in_the_kit(kit):
    text = (ROOT / "synth" / "chain.v").read_text().replace("INVx2    s13", "BUFx2    s13")
    with pytest.raises(PathError, match="cell BUFx2 has no logic in kit asap7"):
        paths.turned(text, ["R"], kit, CASE, "chain.v")


def test_turn_refuses_an_empty_turn(kit):
    with pytest.raises(PathError, match="the turn names no flavour"):
        paths.turned((ROOT / "synth" / "chain.v").read_text(), [], kit, CASE, "chain.v")


def paths_settings(change):
    with open(ROOT / "config" / "paths.toml", "rb") as handle:
        data = tomllib.load(handle)
    change(data["chains"]["chain_mixed"])
    return data


@pytest.mark.parametrize("change, message", [
    (lambda chain: chain.update(turn=[]), "chains.chain_mixed.turn must not be empty"),
    (lambda chain: chain.update(flavours=["R"]), "chains.chain_mixed gives flavours and turn; exactly one of them"),
    (lambda chain: chain.pop("turn"), "chains.chain_mixed gives none of flavours, turn; exactly one is needed"),
    (lambda chain: chain.update(turn="R"), "chains.chain_mixed.turn must be a list, not \"R\""),
], ids=["empty", "both", "neither", "not a list"])
def test_chain_settings_refuse_a_turn(change, message):
    with pytest.raises(ConfigError, match=re.escape(f"paths.toml: {message}")):
        settings.check(paths_settings(change), "paths", "paths.toml")


@pytest.mark.parametrize("name, key, value, message", [
    ("chain_mixed", "turn", ["R", "XL", "L"], 'chains.chain_mixed.turn[1] is "XL", which is no flavour of kit asap7'),
    ("chain", "flavours", ["R", "LVT"], 'chains.chain.flavours[1] is "LVT", which is no flavour of kit asap7'),
])
def test_chain_flavours_must_be_the_kit_s(kit, name, key, value, message):
    chains = settings.read(ROOT / "config" / "paths.toml", "paths")["chains"]
    chains[name][key] = value
    with pytest.raises(ConfigError, match=re.escape(f"paths.toml: {message} (has R, L, SL)")):
        paths.check_flavours(chains, kit, "paths.toml")


def test_chain_runs_count_the_turn_as_one_flavour(kit):
    chains = settings.read(ROOT / "config" / "paths.toml", "paths")["chains"]
    paths.check_flavours(chains, kit, "paths.toml")
    assert [paths.chain_flavours(chain) for chain in chains.values()] == [["R", "L", "SL"], ["R"], ["R/SL/L"]]
    assert paths.chain_runs(chains) == (3 + 1 + 1) * 2 * 2


def test_mixed_chain_of_cells_the_library_lacks_is_not_run(kit, liberty, tmp_path):
    bench_settings = settings.read(ROOT / "config" / "paths.toml", "paths")
    share = paths.liberty_share(liberty.read_text(), liberty.name)
    found = paths.run_chain(bench_settings, bench_settings["chains"]["chain_mixed"], "R/SL/L", None,
                            {"liberty": str(liberty)}, kit, share, tmp_path, 0.02)
    assert found == {"missing": ["AOI21xp5_ASAP7_75t_L", "AOI21xp5_ASAP7_75t_R", "INVx2_ASAP7_75t_SL",
                                 "MAJIxp5_ASAP7_75t_L", "MAJIxp5_ASAP7_75t_R", "MAJIxp5_ASAP7_75t_SL",
                                 "NAND2xp5_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_SL", "NOR3xp33_ASAP7_75t_L"]}


@pytest.mark.parametrize("slew, load, value", [
    (20.0, 4.0, 61.1 + (63.1 - 61.1) / 3 + (62.1 - 61.1) / 3),     # off the grid in both axes, one interval each
    (50.0, 10.0, 64.1),                                             # the far corner
    (2.0, 4.0, 61.1 + (62.1 - 61.1) / 3),                           # below the first slew, held at it
    (20.0, 30.0, 62.1 + (64.1 - 62.1) / 3),                         # past the last load, held at it
])
def test_start_transition_by_hand(slew, load, value):
    found, read_slew, read_load = paths.start_transition(SMALL_LIBERTY.read_text(), "small.lib", START,
                                                         {"slew_ps": slew, "load_ff": load}, "rise")
    assert found == pytest.approx(value)
    assert (read_slew, read_load) == (min(max(slew, 5.0), 50.0), min(max(load, 1.0), 10.0))


def test_start_transition_of_a_cell_the_library_lacks():
    with pytest.raises(PathError, match="INVx2_ASAP7_75t_SL is not in the library"):
        paths.start_transition(SMALL_LIBERTY.read_text(), "small.lib", "INVx2_ASAP7_75t_SL",
                               {"slew_ps": 20.0, "load_ff": 4.0}, "fall")


@pytest.mark.parametrize("start_edge", ["rise", "fall"])
def test_chain_deck_has_wires_and_a_ramp(kit, path_corner, path_share, sensor, start_edge):
    netlist, found = sensor
    wires = {"_01_": 0.3, "alarm": 0.3, "_02_": 0.0}
    job = paths.path_job(kit, path_corner, path_share, netlist, found, SENSOR, start_edge, 42.0, 1.3, 80.0, 4000,
                         0.02, wires=wires, ramp=True)
    lines = job.make(1.0).splitlines()
    assert "cwire_w__01_ w__01_ 0 0.3f" in lines and "cwire_w_alarm w_alarm 0 0.3f" in lines
    assert not any(line.startswith("cwire_w__02_ ") for line in lines)
    assert "cload_w_alarm w_alarm 0 1.3f" in lines

    # A straight ramp of 42 ps from 10% to 90% is 52.5 ps from rail to rail, with no point between
    source, = [line for line in lines if line.startswith("vin ")]
    values = [float(value) for value in source.split("pwl(")[1].rstrip(")").split()]
    times, volts = values[0::2], values[1::2]
    assert len(times) == 3 and times[-1] - times[1] == pytest.approx(52.5e-12)


def test_chain_deck_refuses_a_wire_on_no_net(kit, path_corner, path_share, sensor):
    netlist, found = sensor
    with pytest.raises(PathError, match="wire load on n99, which is no net of the design"):
        paths.path_job(kit, path_corner, path_share, netlist, found, SENSOR, "rise", 42.0, 1.3, 80.0, 4000, 0.02,
                       wires={"n99": 0.3})


def test_chain_figures_start_at_the_from_stage():
    case = {"stages": [{"sta_ps": 10.0}, {"sta_ps": 20.0}, {"sta_ps": 30.0}], "from_stage": 1, "gated_ps": 55.0}
    values = {"cross_0": 0.0, "cross_1": 12e-12, "cross_2": 33e-12, "cross_3": 62e-12, "path_delay": 62.3e-12}
    paths.chain_figures(case, values)
    assert case["spice_ps"] == pytest.approx(50.0)
    assert case["spice_from_start_ps"] == pytest.approx(50.3)
    assert [stage["spice_ps"] for stage in case["stages"]] == pytest.approx([12.0, 21.0, 29.0])
    assert case["sta_stage_sum_ps"] == pytest.approx(50.0)
    assert case["error"] == pytest.approx(0.1)


def test_chain_of_cells_the_library_lacks_is_not_run(kit, liberty, tmp_path):
    bench_settings = settings.read(ROOT / "config" / "paths.toml", "paths")
    chain = bench_settings["chains"]["chain"]
    share = paths.liberty_share(liberty.read_text(), liberty.name)
    found = paths.run_chain(bench_settings, chain, "SL", None, {"liberty": str(liberty)}, kit, share, tmp_path, 0.02)
    assert found == {"missing": [f"{name}_ASAP7_75t_SL" for name in ("AOI21xp5", "INVx2", "MAJIxp5", "NAND2xp5",
                                                                      "NOR3xp33")]}


def test_wire_load_on_a_net_slows_the_path_in_opensta(liberty, sensor, tmp_path):
    """The same path with 5 fF on one of its nets arrives later, so the wire setting reaches OpenSTA."""
    _, found = sensor
    arrivals = []
    for wires in ({}, {"_01_": 5.0}):
        report_path = tmp_path / f"wire_{len(wires)}.json"
        paths.run_sta(ROOT / "sta" / "time_path.tcl", liberty, NETLIST, "sensor_logic", 42.0, 1.3, report_path,
                      case=found.vector, pins=SENSOR, edges=("rise", found.edges("rise")[-1]), wires=wires)
        timed, = paths.read_report(report_path)
        arrivals.append(timed.arrivals[-1])
    assert arrivals[1] > arrivals[0] + 1.0


# REPORT OF A SET-ASIDE CORNER
@pytest.fixture
def aside_build():
    build = ROOT / "build" / "test_paths_report_aside"
    shutil.rmtree(build, ignore_errors=True)
    (build / "lib").mkdir(parents=True)
    (build / "paths").mkdir()
    aside = build / "lib" / "glimmerdelay_tt_0p70v.lib.path_miss"
    aside.write_text("library (glimmerdelay_tt_0p70v) {\n}\n")
    summary = json.loads((ROOT / "tests" / "cases" / "summary.json").read_text())
    summary["corners"]["tt_0p70v"]["liberty"] = str((build / "lib" / "glimmerdelay_tt_0p70v.lib").relative_to(ROOT))
    (build / "summary.json").write_text(json.dumps(summary))
    gate = {"worst": -0.1078, "case": "chain SL rise, no wire", "bound": 0.1, "pass": False}
    bench = {"corners": {"tt_0p70v": {"gate": gate}}, "set_aside": [str(aside.relative_to(ROOT))]}
    (build / "paths" / "summary.json").write_text(json.dumps(bench))
    yield build
    shutil.rmtree(build, ignore_errors=True)


def test_report_of_a_set_aside_corner_gives_the_bench_s_error(aside_build, tmp_path):
    out = flow.write_report(aside_build.relative_to(ROOT), tmp_path / "absent.json", tmp_path / "report.md",
                            corner_name="tt_0p70v")
    text = out.read_text()
    assert "set aside" in text and "-10.78% (chain SL rise, no wire) against its bound of 10%" in text


def test_set_aside_corner_that_the_bench_does_not_name_fails(aside_build):
    bench_path = aside_build / "paths" / "summary.json"
    bench = json.loads(bench_path.read_text())
    bench["set_aside"] = []
    bench_path.write_text(json.dumps(bench))
    entry = json.loads((aside_build / "summary.json").read_text())["corners"]["tt_0p70v"]
    with pytest.raises(ConfigError, match="does not set it aside"):
        flow.set_aside(aside_build.relative_to(ROOT), "tt_0p70v", entry)


def test_corner_in_place_is_not_set_aside(aside_build):
    (aside_build / "lib" / "glimmerdelay_tt_0p70v.lib").write_text("library (glimmerdelay_tt_0p70v) {\n}\n")
    entry = json.loads((aside_build / "summary.json").read_text())["corners"]["tt_0p70v"]
    assert flow.set_aside(aside_build.relative_to(ROOT), "tt_0p70v", entry) is None


# OPERATING POINT
@pytest.mark.parametrize("corner, delay_ps", [("tt_0p40v", 498.365), ("tt_0p70v", 102.372)])
def test_decks_whose_first_newton_solve_failed_find_their_operating_point(kit, tmp_path, corner, delay_ps):
    """Two sensor decks of the bench, run with the options of decks/path.sp: at 0.40 V as the bench wrote it before
    its options took noopiter, and at 0.70 V with a nodeset of every net's logic level. Without noopiter ngspice
    stops at the operating point of both."""
    folder = ROOT / "tests" / "cases" / "path_operating_point" / corner
    template = (ROOT / "decks" / "path.sp").read_text()
    options, = [line for line in template.splitlines() if line.startswith(".options")]
    lines = []
    for line in (folder / "deck.sp").read_text().splitlines():
        if line.startswith(".include") and line != ".include cells.sp":
            line = f".include {kit.models('TT')}"
        elif line.startswith(".options"):
            line = options.format(abstol="1e-10")
        lines.append(line)
    assert sum(line.startswith(".options") for line in lines) == 1
    text = "\n".join(lines) + "\n"
    runner = Runner(tmp_path, kit.osdi(), {"operating_point": 1}, workers=1)
    value, = runner.run("operating_point", [Job(corner, lambda scale: text, ["path_delay"],
                                                {"cells.sp": (folder / "cells.sp").read_text()}, retry=False)])
    assert value["path_delay"] * 1e12 == pytest.approx(delay_ps, rel=1e-4)
