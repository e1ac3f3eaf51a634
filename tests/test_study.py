import io
import json
import math
import re
from contextlib import redirect_stderr

import numpy as np
import pytest

from conftest import ROOT, bench_summary
from glimmerdelay import devices, dma, report, settings, spice, variation
from test_cli import EARLIER, config_copy, glimmer, stopped, stops_before_any_run

STUDY = ROOT / "tests" / "cases" / "dma" / "study.toml"
STUDY_BUILD = 'build = "build/test_dma_study"'
CONFIG = settings.read(STUDY, "study")
DEVICES = settings.read(ROOT / "config" / "devices.toml", "devices")


def study_config(folder, old="", new=""):
    """Copy of the small study configuration that builds into folder/build."""
    return config_copy(STUDY, STUDY_BUILD, folder, "study.toml", old, new)


# HAND VALUE OF THE RESISTOR CHANGE
def two_by_two(values):
    return np.array(values, float).reshape(2, 2)


def test_hand_change_of_a_two_by_two_array_by_hand():
    # Residuals of a 2 x 2 layout are +-r with r = (a - b - c + d) / 4. gds 1, 3, 3, 1 mS has g0 = 2 mS and
    # d = -0.5, 0.5, 0.5, -0.5, so r = -0.5. Resistors 110, 100, 100, 90 Ohm on 100 Ohm give e = 0.1, 0, 0, -0.1
    # and r = 0. With x = 0.2 the change is 1 / 1.2 - 1 = -16.667%.
    found = dma.hand_change(two_by_two([1e-3, 3e-3, 3e-3, 1e-3]), two_by_two([110, 100, 100, 90]), 100.0,
                            0.5, 0.45)
    assert found["g0_r"] == 0.2
    assert found["hand_percent"] == pytest.approx(-16.6667, abs=1e-4)
    assert found["measured_percent"] == pytest.approx(-10.0)
    assert found["difference_points"] == pytest.approx(6.6667, abs=1e-4)


def test_hand_change_takes_the_covariance_of_dut_and_resistor():
    # e residual of +-0.05 in the same pattern as d: var(d) = 4 x 0.25, var(e) = 4 x 0.0025, cov = 4 x 0.025.
    # sqrt(1 + (0.04 x 0.0025 - 0.4 x 0.025) / 0.25) / 1.2 - 1 = sqrt(0.9604) / 1.2 - 1 = -18.333%
    gds = two_by_two([1e-3, 3e-3, 3e-3, 1e-3])
    together = dma.hand_change(gds, two_by_two([95, 105, 105, 95]), 100.0, 1.0, 1.0)
    against = dma.hand_change(gds, two_by_two([105, 95, 95, 105]), 100.0, 1.0, 1.0)
    assert together["hand_percent"] == pytest.approx(-18.3333, abs=1e-4)
    assert against["hand_percent"] == pytest.approx(100 * (math.sqrt(1.0404) / 1.2 - 1), abs=1e-4)


def test_resistors_in_kilohm_move_the_hand_change_far_past_its_bound():
    gds = 2e-4 * (1 + 0.0114 * variation.generator(1, "study-hand").standard_normal((21, 21)))
    resistance = 100.0 * (1 + 0.3 * math.sqrt(3) * variation.generator(1, "study-r").uniform(-1, 1, (21, 21)))
    right = dma.hand_change(gds, resistance, 100.0, 1.0, 1.0)
    wrong = dma.hand_change(gds, 1e3 * resistance, 1e5, 1.0, 1.0)
    assert abs(wrong["hand_percent"] - right["hand_percent"]) > 100


# MISSES OF THE TWO CHECKED POINTS
LIMITS = {"table_check": {"percent": 2.0}}


def checked(**values):
    found = {"label": "study/21x21/p_R/0.2V/ideal", "mean_percent": 0.0, "relative_percent": 0.0,
             "largest_percent": 0.0}
    return {**found, **values}


def hand(difference=0.0, limit=1.0):
    return {"label": "study/21x21/n_SL/0.8V/ideal/100ohm30pct", "measured_percent": 12.0, "hand_percent": 12.0,
            "difference_points": difference, "bound_points": limit}


@pytest.mark.parametrize("name", ["mean", "relative", "largest"])
@pytest.mark.parametrize("value, missed", [(1.9999, False), (-1.9999, False), (2.0001, True), (-2.0001, True),
                                           (None, True), (math.nan, True), (math.inf, True)])
def test_table_check_is_missed_just_past_its_bound(name, value, missed):
    found = dma.study_misses(LIMITS, checked(**{f"{name}_percent": value}), hand())
    assert len(found) == missed
    if missed:
        assert "device table" in found[0] and "above 2%" in found[0]


@pytest.mark.parametrize("difference, missed", [(1.0891, False), (-1.0891, False), (1.0893, True), (-1.0893, True),
                                                (None, True), (math.nan, True)])
def test_hand_check_is_missed_just_past_its_bound(difference, missed):
    found = dma.study_misses(LIMITS, checked(), hand(difference, 1.0892))
    assert len(found) == missed


def test_hand_check_without_a_bound_is_a_miss():
    found = dma.study_misses(LIMITS, checked(), hand(0.0, None))
    assert found == ["study/21x21/n_SL/0.8V/ideal/100ohm30pct: the resistors change the estimated relative deviation "
                     "by 12.0% against 12.0% by hand, 0.0 points apart, outside the bound of None points"]


# SECOND SIMULATION OF THE POPULATION
@pytest.fixture(scope="module")
def table():
    summary = bench_summary(DEVICES["build"], "the device bench")
    return devices.Table.load(ROOT / summary["tables"]["p_R"])


@pytest.fixture(scope="module")
def draws():
    array = dma.size("21x21")
    found = dma.draws(variation.load(), array, "pmos_rvt", 1)
    names = [[dma.dut_name(row, column) for column in range(1, 22)] for row in range(1, 22)]
    shift = np.array([[found[name].dvth for name in row] for row in names])
    length = 20e-9 + np.array([[found[name].dl for name in row] for row in names])
    return shift, length


def tabled(table, draws, sign=1, gate=0.20):
    shift, length = draws
    return table.evaluate(-(gate - sign * shift), 0.0, length)["did_dvds"]


def test_table_figures_of_the_table_itself_are_zero(table, draws):
    found = dma.table_figures(table, -1, 0.20, draws[0], draws[1], tabled(table, draws), "label")
    assert found["mean_percent"] == found["relative_percent"] == found["largest_percent"] == 0.0
    assert found["table_relative"] == pytest.approx(0.9187, abs=1e-3)


@pytest.mark.parametrize("first, second, largest", [(1.5, 0.6, 50.0), (0.6, 1.5, 50.0), (1.5, 0.4, -60.0),
                                                    (0.4, 1.5, -60.0)])
def test_table_figures_name_the_dut_furthest_off_in_either_order(table, draws, first, second, largest):
    gds = tabled(table, draws)
    gds[3, 4] *= first
    gds[17, 2] *= second
    found = dma.table_figures(table, -1, 0.20, draws[0], draws[1], gds, "label")
    assert found["largest_percent"] == pytest.approx(largest)


def test_table_check_catches_twice_the_gds_and_a_shift_of_the_wrong_sense(table, draws):
    twice = dma.table_figures(table, -1, 0.20, draws[0], draws[1], 2 * tabled(table, draws), "label")
    swapped = dma.table_figures(table, -1, 0.20, draws[0], draws[1], tabled(table, draws, -1), "label")
    assert twice["mean_percent"] == pytest.approx(100.0)
    assert abs(swapped["largest_percent"]) > 100
    assert len(dma.study_misses(LIMITS, twice, hand())) >= 2
    assert any("furthest" in miss for miss in dma.study_misses(LIMITS, swapped, hand()))


def test_table_figures_refuse_a_point_off_the_table(table, draws):
    with pytest.raises(devices.DeviceError, match="outside the table"):
        dma.table_figures(table, -1, 1.5, draws[0], draws[1], tabled(table, draws), "label")


# TREND SENTENCES
def trend_summary(plain, loaded):
    gates = [0.20, 0.50, 0.80]
    runs = []
    for values, mean in ((plain, 0.0), (loaded, 100.0)):
        for gate, value in zip(gates, values):
            runs.append({"dut": "n_R", "gate": gate, "switch": None, "mean_ohm": mean,
                         "spread_percent": 30.0 if mean else 0.0, "estimate": {"relative": value},
                         "g0_r": 0.0187 if mean else 0.0, "population_relative": value})
    return {"study": {"duts": ["n_R"], "gate": gates, "mean_ohm": [100.0], "spread_percent": [30.0]}, "runs": runs}


def test_trend_of_an_estimate_that_falls_at_every_step():
    line, = report.trend_lines(trend_summary([0.8, 0.1, 0.02], [0.8, 0.099, 0.0205]))
    assert "without resistors the estimate falls at every step, from 0.8000 at 0.20 V to 0.0200 at 0.80 V" in line
    assert "the estimate is lowest at the top of the sweep" in line
    assert "+0.00% at 0.20 V and by +2.50% at 0.80 V, where g0 R is 0.0187" in line


@pytest.mark.parametrize("loaded, lowest", [([0.8, 0.02, 0.03], "0.50 V (0.0200) and rises to 0.0300"),
                                            ([0.8, 0.03, 0.02], "the top of the sweep")])
def test_trend_names_the_lowest_point_in_either_order(loaded, lowest):
    line, = report.trend_lines(trend_summary([0.8, 0.1, 0.02], loaded))
    assert f"lowest at {lowest}" in line


@pytest.mark.parametrize("plain, rises", [([0.8, 0.9, 0.02], "0.20 to 0.50 V"), ([0.8, 0.1, 0.2], "0.50 to 0.80 V")])
def test_trend_names_each_rise_without_resistors(plain, rises):
    line, = report.trend_lines(trend_summary(plain, [0.8, 0.1, 0.02]))
    assert f"the estimate rises from {rises}," in line


def test_trend_without_an_estimate_states_none():
    summary = trend_summary([0.8, 0.1, 0.02], [0.8, 0.1, 0.02])
    summary["runs"][1]["estimate"] = None
    assert report.trend_lines(summary) == ["- n_R: some runs gave no estimate, so no trend is stated."]


def two_types(first, second):
    """Summary of n_R and p_R, each with the plain and loaded estimates given, and g0 R of 0.02 and 0.01."""
    summary = trend_summary(*first)
    other = trend_summary(*second)
    for run in other["runs"]:
        run["dut"] = "p_R"
        run["g0_r"] = 0.01 if run["mean_ohm"] else 0.0
    summary["runs"] += other["runs"]
    summary["study"]["duts"] = ["n_R", "p_R"]
    return summary


@pytest.mark.parametrize("order", [0, 1])
def test_comparison_sorts_raised_and_lowered_types_in_either_order(order):
    cases = [([0.8, 0.1, 0.02], [0.8, 0.1, 0.021]), ([0.8, 0.1, 0.03], [0.8, 0.1, 0.029])]
    names = ["n_R", "p_R"]
    if order:
        cases.reverse()
    first = report.comparison_lines(two_types(*cases))[0]
    raised, lowered = names if not order else names[::-1]
    assert first == f"- At 0.80 V, 100 Ohm 30% raises the estimate of {raised} and lowers that of {lowered}."


def test_comparison_names_a_type_whose_estimate_rises_at_the_top():
    lines = report.comparison_lines(two_types(([0.8, 0.1, 0.02], [0.8, 0.01, 0.03]),
                                              ([0.8, 0.1, 0.02], [0.8, 0.1, 0.02])))
    assert lines[1] == "- With these resistors the estimate rises towards the top of the sweep for n_R, as the paper finds."
    none = report.comparison_lines(two_types(([0.8, 0.1, 0.02],) * 2, ([0.8, 0.1, 0.02],) * 2))
    assert "is not reproduced here" in none[1]


@pytest.mark.parametrize("order", [0, 1])
def test_comparison_takes_the_largest_floor_in_either_order(order):
    # Floors are g0 R x 30%: 0.0187 x 0.3 for n_R and 0.01 x 0.3 for p_R
    cases = [([0.8, 0.1, 0.002], [0.8, 0.1, 0.002]), ([0.8, 0.1, 0.02], [0.8, 0.1, 0.02])]
    if order:
        cases.reverse()
    summary = two_types(*cases)
    if order:
        for run in summary["runs"]:
            if run["mean_ohm"]:
                run["g0_r"] = {"n_R": 0.01, "p_R": 0.0187}[run["dut"]]
    last = report.comparison_lines(summary)[-1]
    name = "p_R" if order else "n_R"
    assert last.startswith(f"- The largest floor x p at 0.80 V is 0.0056 ({name}), against a DUT s of 0.0020")
    assert last.endswith("The floor is at or above s there.")


def spread_summary(low, high):
    """n_R at 0.80 V with 100 Ohm at 10 and 30% giving the estimates low and high."""
    summary = trend_summary([0.8, 0.1, 0.02], [0.8, 0.1, high])
    summary["study"]["spread_percent"] = [10.0, 30.0]
    summary["runs"].append({**summary["runs"][-1], "spread_percent": 10.0, "estimate": {"relative": low}})
    return summary


@pytest.mark.parametrize("low, high, names", [(0.019, 0.021, "n_R"), (0.021, 0.019, "no DUT type"),
                                              (0.02, 0.02, "no DUT type")])
def test_comparison_orders_the_spreads_in_either_order(low, high, names):
    lines = report.comparison_lines(spread_summary(low, high))
    assert f"- At 0.80 V the estimate grows with the spread at every mean for {names}. The paper" in lines[2]


def test_comparison_of_one_spread_and_one_mean_states_no_order():
    lines = report.comparison_lines(trend_summary([0.8, 0.1, 0.02], [0.8, 0.1, 0.021]))
    assert len(lines) == 3 and not any("grows with" in line for line in lines)


# PROGRESS
@pytest.mark.parametrize("count, shown", [(25, [3, 5, 8, 10, 13, 15, 18, 20, 23, 25]), (3, [1, 2, 3]), (1, [1])])
def test_progress_is_printed_at_each_tenth_and_at_the_last_run(tmp_path, count, shown):
    runner = spice.Runner(tmp_path, "osdi", {"study": 10})
    runner.needed["study"] = count
    stream = io.StringIO()
    with redirect_stderr(stream):
        for done in range(1, count + 1):
            runner.report("study", done, count)
    assert stream.getvalue().splitlines() == [f"glimmerdelay: study: {done} of {count} runs" for done in shown]


def test_progress_of_a_second_call_counts_on_from_the_first(tmp_path):
    runner = spice.Runner(tmp_path, "osdi", {"tables": 100})
    stream = io.StringIO()
    with redirect_stderr(stream):
        for count in (2, 3):
            runner.needed["tables"] = runner.needed.get("tables", 0) + count
            for done in range(1, count + 1):
                runner.report("tables", done, count)
    assert stream.getvalue().splitlines() == [f"glimmerdelay: tables: {done} of {needed} runs"
                                              for done, needed in ((1, 2), (2, 2), (3, 5), (4, 5), (5, 5))]


# BAD SETTINGS
BAD_STUDY = {
    "table-dut": ('[table_check]\ndut = "p_R"', '[table_check]\ndut = "n_L"', "table_check.dut: n_L is not one of duts"),
    "table-gate": ("gate = 0.20\npercent", "gate = 0.30\npercent", "table_check.gate: 0.3 V is not one of gate"),
    "hand-case": ("mean_ohm = 100.0\nspread", "mean_ohm = 70.0\nspread", "70 Ohm at 30% is not a resistor case"),
    "hand-dut": ('[hand]\ndut = "n_R"', '[hand]\ndut = "n_SL"', "hand.dut: n_SL is not one of duts"),
    "budget": ("study = 16", "study = 15", "budget.study: is 15, but the study needs 16 ngspice runs"),
    "gate-past-the-table": ("gate = [0.20, 0.80]", "gate = [0.20, 0.80, 1.11]",
                            "gate[2]: 1.11 V lies outside the gate axis of the device tables, -1.1 to 1.1 V"),
    "spread-60": ("spread_percent = [30.0]", "spread_percent = [30.0, 60.0]",
                  "a resistor spread of 60% puts the half-width"),
    "unknown-flavour": ('duts = ["n_R", "p_R"]', 'duts = ["n_R", "p_R", "n_XYZ"]', "kit asap7 has no flavour 'XYZ'"),
    "unknown-polarity": ('switches = ["p_SL"]', 'switches = ["q_SL"]',
                         "switches[0]: device type 'q_SL' is not written n_ or p_"),
    "bench-missing": ('bench = "tests/cases/dma/small.toml"', 'bench = "tests/cases/dma/nobench.toml"',
                      "tests/cases/dma/nobench.toml: file not found"),
    "unknown-key": ("[hand]\n", "[hand]\npoints = 1.0\n", "hand.points is not a known key"),
    "array-without-bounds": ('array = "3x4"', 'array = "5x5"',
                             "array: the hand point is bound by the residual bound of the 5x5 array, which "
                             "tests/cases/dma/small.toml does not hold"),
}


@pytest.mark.parametrize("old, new, message", list(BAD_STUDY.values()), ids=list(BAD_STUDY))
def test_bad_study_config_stops_before_any_run_and_keeps_the_summary(tmp_path, old, new, message):
    stops_before_any_run(tmp_path, "dma-study", study_config(tmp_path, old, new), message)


def test_study_without_the_device_tables_stops_before_any_run(tmp_path):
    bench = (ROOT / "tests" / "cases" / "dma" / "small.toml").read_text()
    devices_text = (ROOT / "config" / "devices.toml").read_text()
    (tmp_path / "devices.toml").write_text(devices_text.replace('build = "build/devices"',
                                                                f'build = "{tmp_path / "nodevices"}"'))
    (tmp_path / "bench.toml").write_text(bench.replace('devices = "config/devices.toml"',
                                                       f'devices = "{tmp_path / "devices.toml"}"'))
    config = study_config(tmp_path, 'bench = "tests/cases/dma/small.toml"', f'bench = "{tmp_path / "bench.toml"}"')
    stops_before_any_run(tmp_path, "dma-study", config, f"{tmp_path / 'nodevices' / 'summary.json'} is missing; "
                                                        "run python3 -m glimmerdelay devices")


# REPORT COMMAND
@pytest.mark.parametrize("arguments, message", [
    (["--study", "build/ci_study", "--build", "build/ci"], "either --study or --build with --signoff, not both"),
    (["--build", "build/ci"], "report needs --build with --signoff for a library, or --study"),
    ([], "report needs --build with --signoff"),
])
def test_report_refuses_a_mixed_or_missing_source(tmp_path, arguments, message):
    done = glimmer("report", *arguments, "--out", tmp_path / "report.md")
    assert stopped(done, message), done.stderr
    assert not (tmp_path / "report.md").exists()


def test_report_of_a_missing_study_names_the_summary(tmp_path):
    done = glimmer("report", "--study", tmp_path / "nostudy", "--out", tmp_path / "report.md")
    assert stopped(done, f"{tmp_path / 'nostudy' / 'summary.json'} is missing; run python3 -m glimmerdelay "
                         "dma-study first"), done.stderr


@pytest.mark.parametrize("text, message", [("{", "cannot be read"), ("[]", "is not a JSON object"),
                                           ('{"command": "x"}', "has no study, bench")])
def test_report_of_a_garbled_study_is_refused(tmp_path, text, message):
    (tmp_path / "summary.json").write_text(text)
    done = glimmer("report", "--study", tmp_path, "--out", tmp_path / "report.md")
    assert stopped(done, message), done.stderr
    assert not (tmp_path / "report.md").exists()


# SMALL STUDY RUN
@pytest.fixture(scope="module")
def small_study(tmp_path_factory):
    """One run of the small study over a stand-in summary of an earlier one, and its report."""
    folder = tmp_path_factory.mktemp("small_study")
    build = ROOT / CONFIG["build"]
    build.mkdir(parents=True, exist_ok=True)
    (build / "summary.json").write_text(EARLIER)
    done = glimmer("dma-study", "--config", STUDY.relative_to(ROOT), "--workers", 2)
    written = glimmer("report", "--study", build.relative_to(ROOT), "--out", folder / "dma_study.md")
    path = build / "summary.json"
    return {"done": done, "written": written, "folder": folder, "build": build,
            "summary": json.loads(path.read_text()) if path.is_file() else None}


def test_small_study_passes_and_prints_its_progress(small_study):
    done = small_study["done"]
    assert done.returncode == 0, done.stdout + done.stderr
    assert json.loads(done.stdout.splitlines()[-1])["runs_needed"] == {"study": 16}
    assert done.stderr.splitlines()[-1] == "glimmerdelay: study: 16 of 16 runs"


def test_small_study_summary(small_study):
    summary = small_study["summary"]
    assert summary["misses"] == [] and summary["command"] == ("python3 -m glimmerdelay dma-study --config "
                                                              "tests/cases/dma/study.toml")
    assert len(summary["runs"]) == 16 and len(summary["switches"]) == 4 and len(summary["resistors"]) == 8
    assert {run["dut"] for run in summary["runs"]} == {"n_R", "p_R"}
    assert summary["table_check"]["label"] == "study/3x4/p_R/0.2V/ideal"
    assert summary["hand"]["label"] == "study/3x4/n_R/0.8V/ideal/100ohm30pct"
    left = [path for path in small_study["build"].rglob("*") if ".part" in path.name]
    assert left == []


def test_small_study_report_and_plots(small_study):
    written = small_study["written"]
    assert written.returncode == 0, written.stderr
    folder = small_study["folder"]
    assert written.stdout.split() == [str(folder / name) for name in ("dma_study.md", "dma_study_R.png")]
    lines = (folder / "dma_study.md").read_text().splitlines()
    assert lines[0] == (f"<!-- Generated by python3 -m glimmerdelay report --study build/test_dma_study --out "
                        f"{folder / 'dma_study.md'}; do not edit. -->")
    assert "No run of the study missed a gate." in lines
    assert "![Relative deviation of the R flavour against Vg](dma_study_R.png)" in lines
    assert (folder / "dma_study_R.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert not [path for path in folder.iterdir() if ".part" in path.name]


def test_small_study_marks_the_rows_above_the_estimator_limit(small_study):
    text = (small_study["folder"] / "dma_study.md").read_text()
    low = [line for line in text.splitlines() if line.startswith("| 0.20 *")]
    high = [line for line in text.splitlines() if re.match(r"\| 0\.80 \|", line)]
    assert len(low) == 2 and len(high) >= 2


def test_report_of_a_study_short_of_a_run_changes_no_file(small_study, tmp_path):
    summary = dict(small_study["summary"])
    summary["runs"] = summary["runs"][1:]
    (tmp_path / "summary.json").write_text(json.dumps(summary))
    out = tmp_path / "report"
    out.mkdir()
    for name in ("dma_study.md", "dma_study_R.png"):
        (out / name).write_text("earlier")
    done = glimmer("report", "--study", tmp_path, "--out", out / "dma_study.md")
    assert stopped(done, "does not hold a whole study (KeyError"), done.stderr
    assert sorted(path.name for path in out.iterdir()) == ["dma_study.md", "dma_study_R.png"]
    assert all(path.read_text() == "earlier" for path in out.iterdir())


def test_device_table_of_another_model_is_refused_before_any_run(kit):
    bench = dma.Bench(settings.read(ROOT / CONFIG["bench"], "dma"), kit, None, variation.load(),
                      "tests/cases/dma/small.toml", [("duts[1]", "p_R")])
    study = dma.Study(CONFIG, bench, "tests/cases/dma/study.toml")
    summary = bench_summary(DEVICES["build"], "the device bench")
    study.check_table(devices.Table.load(ROOT / summary["tables"]["p_R"]))
    with pytest.raises(dma.DmaError, match="study.toml: table_check: the device table holds nmos_rvt, not pmos_rvt"):
        study.check_table(devices.Table.load(ROOT / summary["tables"]["n_R"]))
