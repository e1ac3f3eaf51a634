import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT
from glimmerdelay import cli, devices, dma, flow, pending, variation
from glimmerdelay import settings as settings_module
from glimmerdelay.kit import KitError
from glimmerdelay.settings import ConfigError

SMALL = ROOT / "tests" / "cases" / "small"
CELL = "INVx2_ASAP7_75t_R"


# SMALL BUILDS
@pytest.fixture(scope="module")
def small(tmp_path_factory, kit):
    """Settings folder with coarse grids and a linked copy of the kit's models, and one build of INVx2_R in it."""
    folder = tmp_path_factory.mktemp("small")
    settings = folder / "settings"
    shutil.copytree(SMALL, settings)
    models = folder / "models"
    models.mkdir()
    source = Path(kit.models("TT")).parent
    for path in source.iterdir():
        (models / path.name).symlink_to(path)
    text = (ROOT / "config" / "kit.toml").read_text()
    text = text.replace('models = "$PDK_ROOT/asap7/models/ngspice/7nm_{process}.pm"',
                        f'models = "{models}/7nm_{{process}}.pm"')
    assert str(models) in text
    (settings / "kit.toml").write_text(text)
    first = build_config(folder, "probe", ["INVx2_R"])
    done = glimmer("library", "--config", first, "--settings", settings)
    assert done.returncode == 0, done.stderr
    return {"folder": folder, "settings": settings, "models": models, "config": first}


def build_config(folder, name, cells, build="build", budget="small", extra=""):
    path = folder / f"{name}.toml"
    listed = ", ".join(f'"{cell}"' for cell in cells)
    path.write_text(f'kit = "asap7"\ncells = [{listed}]\ncorners = ["tt_0p70v"]\nbuild = "{folder / build}"\n'
                    f'budget = "{budget}"\n{extra}')
    return path


def glimmer(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "glimmerdelay", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, env={**os.environ, **(environment or {})}, timeout=900)


def liberty_of(small, build="build"):
    return (small["folder"] / build / "lib" / "tt_0p70v" / "glimmerdelay_tt_0p70v.lib").read_text()


def test_budget_is_found_for_any_configuration_name(small):
    summary = json.loads((small["folder"] / "build" / "summary.json").read_text())
    assert summary["budget_name"] == "small" and summary["budget"]["tables/tt_0p70v"] == 40
    assert list(summary["corners"]["tt_0p70v"]["cells"]) == [CELL]


def test_two_builds_on_one_folder_write_the_same_liberty(small):
    config = build_config(small["folder"], "twin", ["INVx2_R"], build="twin")
    processes = [subprocess.Popen([sys.executable, "-m", "glimmerdelay", "library", "--config", str(config),
                                   "--settings", str(small["settings"])], cwd=ROOT, stdout=subprocess.PIPE,
                                  stderr=subprocess.PIPE, text=True) for _ in range(2)]
    outputs = [process.communicate(timeout=900) for process in processes]
    assert [process.returncode for process in processes] == [0, 0], outputs
    assert liberty_of(small, "twin").replace(str(config), "") == liberty_of(small).replace(str(small["config"]), "")
    runs = small["folder"] / "twin" / "runs"
    left = [path.name for path in runs.rglob("*") if path.is_dir() and "." in path.name]
    assert left == [], left


def test_replaced_model_file_is_simulated_again_and_fails(small):
    """A model file replaced after a build must not be served from the cache, nor its old summary read."""
    config = build_config(small["folder"], "stale", ["INVx2_R"], build="stale")
    done = glimmer("library", "--config", config, "--settings", small["settings"])
    assert done.returncode == 0, done.stderr
    before = liberty_of(small, "stale")
    model = small["models"] / "7nm_TT.pm"
    target = model.resolve()
    model.unlink()
    model.write_text("garbage that ngspice cannot read\n+ more\n")
    try:
        failed = glimmer("library", "--config", config, "--settings", small["settings"])
    finally:
        model.unlink()
        model.symlink_to(target)
    assert failed.returncode == 2
    assert "ngspice" in failed.stderr and "Traceback" not in failed.stderr
    assert liberty_of(small, "stale") == before
    assert not (small["folder"] / "stale" / "summary.json").exists()
    assert glimmer("pending", "--build", small["folder"] / "stale").returncode == 2


def test_missing_drive_is_printed_and_reported(small, tmp_path):
    config = build_config(small["folder"], "nearest", ["INVx2p5_R"])
    done = glimmer("library", "--config", config, "--settings", small["settings"])
    assert done.returncode == 0, done.stderr
    assert "INVx2p5 is not in the kit; the nearest drive INVx2 stands in" in done.stderr
    summary = json.loads((small["folder"] / "build" / "summary.json").read_text())
    assert summary["substitutions"] == ["INVx2p5 is not in the kit; the nearest drive INVx2 stands in"]
    out = tmp_path / "report.md"
    flow.write_report(small["folder"] / "build", signoff_report(tmp_path, [CELL]), out)
    text = out.read_text()
    assert "- INVx2p5 is not in the kit; the nearest drive INVx2 stands in" in text


# CONFIGURATION ERRORS
@pytest.mark.parametrize("extra, message", [
    ('celss = ["NAND2xp5_L"]\n', "celss is not a known key"),
    ("", None),
])
def test_unknown_key_stops_the_build_before_any_run(small, tmp_path, extra, message):
    config = build_config(tmp_path, "typo", ["INVx2_R"], build="typo", extra=extra)
    done = glimmer("library", "--config", config, "--settings", small["settings"])
    if message is None:
        assert done.returncode == 0, done.stderr
        return
    assert done.returncode == 2 and message in done.stderr and "Traceback" not in done.stderr
    assert not (tmp_path / "typo").exists()


def test_empty_corner_list_keeps_the_old_summary(small):
    summary = small["folder"] / "build" / "summary.json"
    before = summary.read_text()
    config = small["folder"] / "empty.toml"
    config.write_text(small["config"].read_text().replace('corners = ["tt_0p70v"]', "corners = []"))
    done = glimmer("library", "--config", config, "--settings", small["settings"])
    assert done.returncode == 2 and "corners must not be empty" in done.stderr
    assert summary.read_text() == before


@pytest.mark.parametrize("vdd, runs", [("0.0", False), ("-0.1", False)])
def test_supply_at_or_below_zero_fails_before_any_run(small, tmp_path, vdd, runs):
    settings = tmp_path / "settings"
    shutil.copytree(small["settings"], settings)
    corners = settings / "corners.toml"
    corners.write_text(corners.read_text().replace("vdd = 0.70", f"vdd = {vdd}"))
    config = build_config(tmp_path, "zero", ["INVx2_R"], build="zero")
    done = glimmer("library", "--config", config, "--settings", settings)
    assert done.returncode == 2 and "tt_0p70v.vdd must be above 0" in done.stderr
    assert (tmp_path / "zero" / "runs").exists() == runs


def test_unknown_budget_is_named(small, tmp_path):
    config = build_config(tmp_path, "nobudget", ["INVx2_R"], build="nobudget", budget="huge")
    done = glimmer("library", "--config", config, "--settings", small["settings"])
    assert done.returncode == 2 and "budget huge is not in" in done.stderr


@pytest.mark.parametrize("text", ["abc", "-1", "0", "1.5", "", " "])
def test_bad_worker_count_is_an_error(text):
    with pytest.raises(ConfigError, match="whole number of at least 1"):
        cli.workers(text, "GLIMMER_WORKERS")


@pytest.mark.parametrize("text, count", [("1", 1), ("12", 12)])
def test_worker_count(text, count):
    assert cli.workers(text, "--workers") == count


@pytest.mark.parametrize("arguments, environment", [
    (["--workers", "-1"], {}),
    (["--workers", "abc"], {}),
    ([], {"GLIMMER_WORKERS": "abc"}),
    ([], {"GLIMMER_WORKERS": "-1"}),
])
def test_bad_worker_count_from_the_command_line(arguments, environment):
    done = glimmer("library", "--config", ROOT / "config" / "ci.toml", *arguments, environment=environment)
    assert done.returncode == 2
    assert "not a whole number of at least 1" in done.stderr and "Traceback" not in done.stderr


# BUDGET
def summary_with(tmp_path, needed, budget=100):
    build = tmp_path / "build"
    build.mkdir(exist_ok=True)
    summary = json.loads((ROOT / "tests" / "cases" / "summary.json").read_text())
    summary["runs_needed"]["tables/tt_0p70v"] = needed
    summary["budget"]["tables/tt_0p70v"] = budget
    (build / "summary.json").write_text(json.dumps(summary))
    return build


@pytest.mark.parametrize("needed, over", [(100, []), (101, ["tables/tt_0p70v"])])
def test_bench_names_a_step_just_past_its_budget(tmp_path, needed, over):
    assert flow.bench(summary_with(tmp_path, needed)) == over


@pytest.mark.parametrize("key", ["runs_simulated", "step_seconds", "budget"])
def test_bench_refuses_a_step_without_its_figures(tmp_path, key):
    build = summary_with(tmp_path, 10)
    summary = json.loads((build / "summary.json").read_text())
    del summary[key]["tables/tt_0p70v"]
    (build / "summary.json").write_text(json.dumps(summary))
    with pytest.raises(ConfigError, match="step tables/tt_0p70v"):
        flow.bench(build)


def test_runner_refuses_a_step_just_past_its_budget(kit, tmp_path):
    from glimmerdelay.spice import BudgetError, Job, Runner
    runner = Runner(tmp_path, kit.osdi(), {"tables": 2}, workers=1)
    job = Job("never run", lambda scale: "* never\n.end\n", ["x"])
    with pytest.raises(BudgetError, match="3 ngspice runs, over its budget of 2"):
        runner.run("tables", [job, job, job])
    assert runner.simulated.get("tables", 0) == 0


# REPORT
def signoff_report(folder, cells):
    items = []
    for cell in cells:
        items.append({"name": f"{cell}/tt_0p70v/delay/A-Y/fall", "status": "pass", "table_ps": 10.3,
                      "ngspice_ps": [10.0, 10.1]})
        items.append({"name": f"{cell}/tt_0p70v/slew/A-Y/fall", "status": "pass", "table_ps": 19.0,
                      "ngspice_ps": [20.0, 20.0]})
        items.append({"name": f"{cell}/tt_0p70v/leakage/A", "status": "pass"})
    path = folder / "report.json"
    path.write_text(json.dumps({"name": "probe", "verdict": "PASS", "figures": {},
                                "checks": {"arcs": {"items": items}}}))
    return path


def report_build(tmp_path, change=None):
    build = tmp_path / "build"
    build.mkdir(exist_ok=True)
    summary = json.loads((ROOT / "tests" / "cases" / "summary.json").read_text())
    if change:
        change(summary)
    (build / "summary.json").write_text(json.dumps(summary))
    return build


def test_report_errors_are_distance_to_the_range_of_runs(tmp_path):
    out = tmp_path / "report.md"
    flow.write_report(report_build(tmp_path), signoff_report(tmp_path, [CELL]), out)
    row = next(line for line in out.read_text().splitlines() if line.startswith(f"| {CELL}"))
    cells = [cell.strip() for cell in row.split("|")[1:-1]]
    assert cells[1] == "2" and cells[2] == "1"
    assert float(cells[3]) == pytest.approx(100 * 0.2 / 10.1, abs=0.01)
    assert float(cells[4]) == pytest.approx(-5.0, abs=0.01)
    assert float(cells[5]) == pytest.approx(100 * 1.0 / 2.0, abs=1)
    text = out.read_text()
    assert "The bound is 5% or 2 ps" in text and "distance from the table to the range" in text


def test_report_bound_follows_the_grids(tmp_path):
    settings = tmp_path / "settings"
    shutil.copytree(SMALL, settings)
    grids = settings / "grids.toml"
    grids.write_text(grids.read_text().replace("[arc]\npercent = 5.0\nps = 2.0", "[arc]\npercent = 4.0\nps = 1.5"))
    out = tmp_path / "report.md"
    build = report_build(tmp_path, lambda summary: summary.update(settings=str(settings)))
    flow.write_report(build, signoff_report(tmp_path, [CELL]), out)
    assert "The bound is 4% or 1.5 ps" in out.read_text()


def test_report_refuses_a_cell_that_signoff_did_not_report(tmp_path):
    with pytest.raises(ConfigError, match=f"no arcs item of {CELL}"):
        flow.write_report(report_build(tmp_path), signoff_report(tmp_path, ["NAND2xp5_ASAP7_75t_L"]),
                         tmp_path / "report.md")
    assert not (tmp_path / "report.md").exists()


@pytest.mark.parametrize("key", ["runs_needed", "runs_simulated", "step_seconds", "budget"])
def test_report_refuses_a_missing_run_count_or_time(tmp_path, key):
    build = report_build(tmp_path, lambda summary: summary[key].pop("tables/tt_0p70v"))
    with pytest.raises(ConfigError, match="step tables/tt_0p70v"):
        flow.write_report(build, signoff_report(tmp_path, [CELL]), tmp_path / "report.md")


@pytest.mark.parametrize("text", ["", "{\"name\": ", "[]"])
def test_report_refuses_a_garbled_signoff_report(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(ConfigError):
        flow.write_report(report_build(tmp_path), path, tmp_path / "report.md")


# VERILOG
def test_verilog_holds_only_the_arcs_of_the_liberty(tmp_path):
    def drop(summary):
        entry = summary["corners"]["tt_0p70v"]["cells"][CELL]
        entry["dropped"] = ["A"]
        entry["specify"]["delays"] = {}
    build = report_build(tmp_path, drop)
    written = flow.write_verilog(build, "tt_0p70v", tmp_path / "verilog")
    assert [path.name for path in written] == [f"{CELL}.v"]
    text = written[0].read_text()
    assert "(A => Y)" not in text and "assign Y = ~A;" in text


# DEVICE BENCH
DEVICES = ROOT / "tests" / "cases" / "devices" / "small.toml"
REPORT_FILES = ["bench.md", "bench_idvd.png", "bench_idvg.png"]


@pytest.fixture(scope="module")
def device_settings(tmp_path_factory):
    """Settings folder with the kit and the variation scheme of config/."""
    folder = tmp_path_factory.mktemp("device_settings")
    for name in ("kit.toml", "variation.toml"):
        shutil.copy(ROOT / "config" / name, folder / name)
    return folder


def devices_config(folder, old="", new=""):
    """Copy of the small bench configuration that builds into folder/build."""
    text = DEVICES.read_text().replace('build = "build/devices_small"', f'build = "{folder / "build"}"')
    assert str(folder / "build") in text and old in text
    path = folder / "devices.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def stopped(done, message):
    return (done.returncode == 2 and message in done.stderr and len(done.stderr.splitlines()) == 1
            and "Traceback" not in done.stderr)


@pytest.mark.parametrize("old, new, message", [
    ("step = 0.025", "step = 0.025 V", "not valid TOML"),
    ('flavours = ["R"]', 'flavours = ["R"]\nflavour = ["L"]', "flavour is not a known key"),
    ("[table]", "[table]\nstepp = 0.05", "table.stepp is not a known key"),
])
def test_bad_device_config_is_named_and_runs_nothing(device_settings, tmp_path, old, new, message):
    config = devices_config(tmp_path, old, new)
    done = glimmer("devices", "--config", config, "--settings", device_settings)
    assert stopped(done, message), done.stderr
    assert f"{config}: " in done.stderr
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("old, new, message", [
    ("drain = [0.0, 1.20]", "drain = [0.01, 1.20]", "table.drain: must start at 0 V"),
    ("length_sigmas = [0.5, 2.5]", "length_sigmas = [0.5, 3.5]", "lie outside the table"),
    ("reverse_gate = [-0.90, 0.50]", "reverse_gate = [-0.904, 0.50]", "playback.reverse_gate: -0.904 to 0.5 V is not a whole number of 0.025 V steps"),
    ("drain = 1.20\n", "drain = 1.25\n", "lies past table.drain"),
    ("gate = [-0.50, 0.90]", "gate = [-0.55, 0.90]", "outside table.gate"),
])
def test_device_settings_that_a_later_step_would_refuse_stop_before_any_run(device_settings, tmp_path, old, new,
                                                                           message):
    config = devices_config(tmp_path, old, new)
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "summary.json").write_text("{}")
    done = glimmer("devices", "--config", config, "--settings", device_settings)
    assert stopped(done, message), done.stderr
    assert not (tmp_path / "build" / "runs").exists()
    assert (tmp_path / "build" / "summary.json").read_text() == "{}"


@pytest.mark.parametrize("old, new, message", [
    ("tables = 2", "tables = 1", "budget.tables: is 1, but the bench needs 2 ngspice runs"),
    ("playback = 6", "playback = 5", "budget.playback: is 5, but the bench needs 6 ngspice runs"),
    ("curves = 4", "curves = 3", "budget.curves: is 3, but the bench needs 4 ngspice runs"),
])
def test_device_budget_past_its_count_stops_before_any_run_and_keeps_the_summary(device_settings, tmp_path, old,
                                                                                  new, message):
    config = devices_config(tmp_path, old, new)
    summary = earlier_summary(tmp_path)
    done = glimmer("devices", "--config", config, "--settings", device_settings)
    assert stopped(done, f"{config}: {message}"), done.stderr
    assert summary.read_text() == EARLIER
    assert not (tmp_path / "build" / "runs").exists()


def test_unknown_kit_stops_the_device_bench(device_settings, tmp_path):
    config = devices_config(tmp_path, 'kit = "asap7"', 'kit = "nokit"')
    done = glimmer("devices", "--config", config, "--settings", device_settings)
    assert stopped(done, "kit 'nokit' is not on this machine"), done.stderr
    assert not (tmp_path / "build").exists()


def test_missing_variation_file_is_named(tmp_path):
    settings = tmp_path / "settings"
    settings.mkdir()
    shutil.copy(ROOT / "config" / "kit.toml", settings / "kit.toml")
    done = glimmer("devices", "--config", devices_config(tmp_path), "--settings", settings)
    assert stopped(done, f"{settings / 'variation.toml'}: file not found"), done.stderr
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("arguments, environment", [
    (["--workers", "0"], {}),
    ([], {"GLIMMER_WORKERS": "0"}),
])
def test_no_workers_stops_the_device_bench(device_settings, tmp_path, arguments, environment):
    done = glimmer("devices", "--config", devices_config(tmp_path), "--settings", device_settings, *arguments,
                   environment=environment)
    assert stopped(done, "not a whole number of at least 1"), done.stderr
    assert not (tmp_path / "build").exists()


@pytest.fixture(scope="module")
def small_bench(tmp_path_factory, device_settings):
    """One run of the small bench with its report, 12 ngspice runs."""
    folder = tmp_path_factory.mktemp("small_bench")
    config = devices_config(folder)
    report = folder / REPORT_FILES[0]
    done = glimmer("devices", "--config", config, "--settings", device_settings, "--report", report)
    summary_path = folder / "build" / "summary.json"
    summary = json.loads(summary_path.read_text()) if summary_path.is_file() else None
    return {"folder": folder, "done": done, "summary": summary, "report": report}


@pytest.mark.xfail(strict=True, reason="the 25 mV tables of the small bench miss 1% on terminal currents (n_R i_g "
                                      "1.3%, i_b 16.6%; p_R i_g 4.0%, i_s 1.5%, i_b 5.5%); glimmer:devices:small_bench")
def test_small_bench_passes(small_bench):
    done = small_bench["done"]
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Traceback" not in done.stderr
    assert small_bench["summary"]["misses"] == []
    assert json.loads(done.stdout.splitlines()[-1])["misses"] == 0


def test_small_bench_summary(small_bench):
    summary = small_bench["summary"]
    assert list(summary["thresholds"]) == ["n_R", "p_R"]
    for values in summary["thresholds"].values():
        assert set(values) == {*devices.METHODS, "model_linear"}
        assert all(0.1 < value < 0.5 for value in values.values())
    assert summary["types"]["p_R"] == {"model": "pmos_rvt", "polarity": -1, "flavour": "R"}
    assert summary["runs_needed"] == {"tables": 2, "playback": 6, "scaling": 2, "curves": 4}
    for name in ("nmos_rvt", "pmos_rvt"):
        assert (small_bench["folder"] / "build" / "tables" / f"{name}.npz").is_file()


def test_small_bench_report_and_plots(small_bench):
    folder = small_bench["folder"]
    assert sorted(path.name for path in folder.iterdir()) == REPORT_FILES + ["build", "devices.toml"]
    assert small_bench["summary"]["command"].endswith(f"--report {small_bench['report']}")
    text = small_bench["report"].read_text()
    assert "| n_R | nmos_rvt |" in text and "| p_R | pmos_rvt |" in text
    assert "![Id-Vg](bench_idvg.png)" in text and "![Id-Vd](bench_idvd.png)" in text
    for name in REPORT_FILES[1:]:
        assert (folder / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    left = [path for path in (folder / "build").rglob("*") if ".part" in path.name]
    assert left == []


# MATRIX ARRAY
DMA = ROOT / "tests" / "cases" / "dma" / "small.toml"
DMA_BUILD = 'build = "build/test_dma_small"'
DMA_KEYS = {"config", "settings", "command", "bench", "runs", "switches", "resistors", "printed_uniform_percent",
            "misses", "runs_needed", "runs_simulated", "step_seconds", "workers", "wall_seconds", "commit"}
EARLIER = '{"earlier": true}'


def config_copy(source, line, folder, name, old="", new=""):
    """Copy of a bench configuration as folder/name, with its build line replaced by folder/build and one edit."""
    text = source.read_text().replace(line, f'build = "{folder / "build"}"')
    assert str(folder / "build") in text and old in text
    path = folder / name
    path.write_text(text.replace(old, new, 1))
    return path


def dma_config(folder, old="", new=""):
    """Copy of the small matrix-array configuration that builds into folder/build."""
    return config_copy(DMA, DMA_BUILD, folder, "dma.toml", old, new)


def earlier_summary(folder):
    path = folder / "build" / "summary.json"
    path.parent.mkdir(parents=True)
    path.write_text(EARLIER)
    return path


def dma_bench(kit, path):
    return dma.Bench(settings_module.read(path, "dma"), kit, None, variation.load())


def test_small_dma_case_holds_its_bounds():
    assert flow.dma_bounds(DMA)[1], f"{DMA} does not hold its bounds: run dma-bounds on it with --write"


# Each case gives an edit, the text its message must hold, and the key the message should name
BAD_DMA = {
    "spaced-size": ('arrays = ["3x4", "4x3"]', 'arrays = ["7 x 13", "4x3"]',
                    "array size '7 x 13' is not written rows x columns", "estimators.arrays"),
    "size-without-columns": ('[switches]\narray = "3x4"', '[switches]\narray = "7x"',
                             "array size '7x' is not written rows x columns", "switches.array"),
    "one-row": ('[hand]\narray = "4x3"', '[hand]\narray = "1x13"',
                "array n must be a whole number of at least 2, not 1", "hand.array"),
    "hand-array-missing": ('[hand]\narray = "4x3"\n', "[hand]\n", "hand.array is missing", "hand.array"),
    "resistors-array-missing": ('[resistors]\narray = "3x4"\n', "[resistors]\n", "resistors.array is missing",
                                "resistors.array"),
    "spread-60": ("spread_percent = [30.0]", "spread_percent = [30.0, 60.0]",
                  "a resistor spread of 60% puts the half-width", "resistors.spread_percent"),
    "hand-spread-57.74": ("spread_percent = 30.0", "spread_percent = 57.74",
                          "a resistor spread of 57.74% puts the half-width", "hand.spread_percent"),
    "unknown-flavour": ('kinds = ["p_SL"]', 'kinds = ["p_XYZ"]', "kit asap7 has no flavour 'XYZ'", "switches.kinds"),
    "unknown-polarity": ('[estimators]\narrays = ["3x4", "4x3"]\ndut = "n_R"',
                         '[estimators]\narrays = ["3x4", "4x3"]\ndut = "q_R"',
                         "device type 'q_R' is not written n_ or p_ and a flavour", "estimators.dut"),
    "array-without-bounds": ('arrays = ["3x4", "4x3"]', 'arrays = ["3x4", "4x3", "5x5"]',
                             "no bounds for the 5x5 array", None),
    "stale-bounds": ("quantile = 99.9", "quantile = 50", "the recorded bounds are not those of bounds_run",
                     "bounds"),
    "budget": ("dma = 8", "dma = 7", "is 7, but the bench needs 8 ngspice runs", "budget.dma"),
    "gate-5V": ("gate = [0.70, 0.80]", "gate = [0.70, 0.80, 5.0]",
                "5 V lies outside the gate axis of the device tables, -1.1 to 1.1 V", "estimators.gate[2]"),
    "gate-past-the-table": ("gate = 0.80", "gate = 1.11", "1.11 V lies outside the gate axis", "hand.gate"),
    "switch-on-2V": ("on = 1.0", "on = 2.0", "2 V lies outside the gate axis", "switch.on"),
    "dc-span": ("dc_mv = 1.0", "dc_mv = 1201.0", "1.201 V lies past the drain axis", "measure.dc_mv"),
    "devices-missing": ('devices = "config/devices.toml"', 'devices = "config/nodevices.toml"',
                        "config/nodevices.toml: file not found", "devices"),
}


def stops_before_any_run(folder, command, config, message):
    """A bench over an earlier summary in folder/build that stops with message, runs nothing and keeps it."""
    summary = earlier_summary(folder)
    done = glimmer(command, "--config", config, "--workers", 2)
    assert stopped(done, message), done.stderr
    assert not (folder / "build" / "runs").exists()
    assert summary.read_text() == EARLIER


@pytest.mark.parametrize("old, new, message, key", list(BAD_DMA.values()), ids=list(BAD_DMA))
def test_bad_dma_config_stops_before_any_run_and_keeps_the_summary(tmp_path, old, new, message, key):
    stops_before_any_run(tmp_path, "dma", dma_config(tmp_path, old, new), message)


@pytest.mark.parametrize("old, new, message, key", [
    pytest.param(*case, id=name)
    for name, case in BAD_DMA.items() if case[3]])
def test_bad_dma_config_names_its_key(tmp_path, old, new, message, key):
    with pytest.raises((ConfigError, KitError, dma.DmaError), match=re.escape(message)) as caught:
        flow.build_dma(dma_config(tmp_path, old, new), 2)
    assert key in str(caught.value)


def test_dma_array_without_bounds_names_the_file_to_update(tmp_path):
    config = dma_config(tmp_path, 'arrays = ["3x4", "4x3"]', 'arrays = ["3x4", "4x3", "5x5"]')
    with pytest.raises(dma.DmaError, match="no bounds for the 5x5 array") as caught:
        flow.build_dma(config, 2)
    assert f"--config {config}" in str(caught.value)


@pytest.mark.parametrize("old, new", [("spread_percent = [30.0]", "spread_percent = [30.0, 57.73]"),
                                      ("spread_percent = 30.0", "spread_percent = 57.73")])
def test_resistor_spread_just_inside_the_positive_limit_is_taken(kit, tmp_path, old, new):
    def config(spread):
        path = dma_config(tmp_path, old, new.replace("57.73", spread))
        path.write_text(path.read_text().replace("dma = 8", "dma = 9"))
        return path

    assert dma_bench(kit, config("57.73")).cases()
    with pytest.raises(dma.DmaError, match="57.74%"):
        dma_bench(kit, config("57.74"))


def test_estimator_array_written_twice_is_refused(kit, tmp_path):
    config = dma_config(tmp_path, 'arrays = ["3x4", "4x3"]', 'arrays = ["3x4", "4x3", "03x4"]')
    with pytest.raises(dma.DmaError):
        dma_bench(kit, config)


def test_unknown_kit_stops_the_dma_bench(tmp_path):
    config = dma_config(tmp_path, 'kit = "asap7"', 'kit = "nokit"')
    done = glimmer("dma", "--config", config, "--workers", 2)
    assert stopped(done, "kit 'nokit' is not on this machine"), done.stderr
    assert not (tmp_path / "build").exists()


def test_missing_dma_config_is_named(tmp_path):
    done = glimmer("dma", "--config", tmp_path / "dma.toml", "--workers", 2)
    assert stopped(done, f"{tmp_path / 'dma.toml'}: file not found"), done.stderr


@pytest.mark.parametrize("arguments, environment", [(["--workers", "0"], {}), ([], {"GLIMMER_WORKERS": "0"})])
def test_no_workers_stops_the_dma_bench(tmp_path, arguments, environment):
    done = glimmer("dma", "--config", dma_config(tmp_path), *arguments, environment=environment)
    assert stopped(done, "not a whole number of at least 1"), done.stderr
    assert not (tmp_path / "build").exists()


def test_dma_build_folder_that_cannot_be_written_is_named_with_its_own_exit_code(tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("a file where the build folder must go\n")
    config = dma_config(tmp_path, f'build = "{tmp_path / "build"}"', f'build = "{blocker / "build"}"')
    done = glimmer("dma", "--config", config, "--workers", 2)
    assert done.returncode == cli.WRITE_FAILED == 3, done.stderr
    assert "Traceback" not in done.stderr and str(blocker) in done.stderr, done.stderr
    assert blocker.read_text() == "a file where the build folder must go\n"


def test_dma_gate_just_inside_the_tables_is_taken(kit, tmp_path):
    assert dma_bench(kit, dma_config(tmp_path, "gate = 0.80", "gate = 1.10")).cases()


def test_dma_without_the_sigma_of_its_dut_model_stops_before_any_run_and_keeps_the_summary(tmp_path):
    folder = tmp_path / "settings"
    folder.mkdir()
    shutil.copy(ROOT / "config" / "kit.toml", folder / "kit.toml")
    text = (ROOT / "config" / "variation.toml").read_text()
    (folder / "variation.toml").write_text(text.replace("nmos_rvt = 25.0\n", ""))
    config = dma_config(tmp_path)
    summary = earlier_summary(tmp_path)
    done = glimmer("dma", "--config", config, "--workers", 2, "--settings", folder)
    assert stopped(done, "estimators.dut: ") and "nmos_rvt" in done.stderr, done.stderr
    assert str(config) in done.stderr
    assert summary.read_text() == EARLIER
    assert not (tmp_path / "build" / "runs").exists()


def test_dma_misses_are_printed_and_their_summary_kept(tmp_path):
    config = dma_config(tmp_path, "ratio = 100.0", "ratio = 1e6")
    done = glimmer("dma", "--config", config, "--workers", 2)
    assert done.returncode == 1 and "Traceback" not in done.stderr, done.stderr
    misses = json.loads((tmp_path / "build" / "summary.json").read_text())["misses"]
    assert [miss.split(": ", 1)[1].split(" ratio")[0] for miss in misses] == ["switch on", "switch off"]
    lines = done.stdout.splitlines()
    assert lines[:-1] == [f"dma: {miss}" for miss in misses]
    assert json.loads(lines[-1])["misses"] == 2


# SMALL MATRIX-ARRAY RUN
@pytest.fixture(scope="module")
def small_dma(tmp_path_factory):
    """One run of the small configuration with its report, over a stand-in summary of an earlier run."""
    folder = tmp_path_factory.mktemp("small_dma")
    build = ROOT / settings_module.read(DMA, "dma")["build"]
    build.mkdir(parents=True, exist_ok=True)
    (build / "summary.json").write_text(EARLIER)
    report = folder / "dma.md"
    done = glimmer("dma", "--config", DMA.relative_to(ROOT), "--workers", 2, "--report", report)
    path = build / "summary.json"
    return {"done": done, "build": build, "report": report, "text": path.read_text() if path.is_file() else None}


def test_small_dma_passes(small_dma):
    done = small_dma["done"]
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Traceback" not in done.stderr
    figures = json.loads(done.stdout.splitlines()[-1])
    assert figures["runs_needed"] == {"dma": 8} and figures["misses"] == 0


def test_small_dma_summary(small_dma):
    summary = json.loads(small_dma["text"])
    assert set(summary) == DMA_KEYS
    assert summary["config"] == "tests/cases/dma/small.toml" and summary["settings"] == "config"
    assert summary["misses"] == []
    assert summary["runs_needed"] == {"dma": 8} and summary["workers"] == 2
    groups = [run["group"] for run in summary["runs"]]
    assert [groups.count(name) for name in ("estimators", "switches", "resistors", "hand")] == [4, 2, 2, 2]
    assert summary["printed_uniform_percent"] == {"3x4": 37.5, "4x3": pytest.approx(22.2222)}
    assert [row["switch"] for row in summary["switches"]] == ["p_SL"]
    assert [(row["mean_ohm"], row["spread_percent"]) for row in summary["resistors"]] == [(100.0, 30.0)]


def test_small_dma_replaces_the_earlier_summary_whole(small_dma):
    assert "earlier" not in json.loads(small_dma["text"])
    left = [path for path in small_dma["build"].rglob("*") if ".part" in path.name]
    assert left == []


def test_small_dma_report_names_the_command(small_dma):
    command = json.loads(small_dma["text"])["command"]
    assert command == f"python3 -m glimmerdelay dma --config tests/cases/dma/small.toml --report {small_dma['report']}"
    lines = small_dma["report"].read_text().splitlines()
    assert lines[0] == f"<!-- Generated by {command}; do not edit. -->"
    assert lines[-3:] == ["## Misses", "", "None."]


# ESTIMATOR BOUNDS
def test_dma_bounds_write_replaces_only_what_follows_the_marker(tmp_path):
    config = dma_config(tmp_path, "draws = 2000", "draws = 1000")
    before = config.read_text()
    head, old = before.split("# BOUNDS\n")
    done = glimmer("dma-bounds", "--config", config, "--write")
    assert done.returncode == 0 and done.stderr == "", done.stderr
    assert done.stdout.startswith(f"# BOUNDS\n# Written by python3 -m glimmerdelay dma-bounds --config {config} "
                                  "--write.")
    after = config.read_text()
    assert after == head + done.stdout and after.split("# BOUNDS\n")[1] != old
    again = glimmer("dma-bounds", "--config", config)
    assert again.returncode == 0 and again.stderr == "", again.stderr
    assert again.stdout == done.stdout and config.read_text() == after


def test_dma_bounds_on_a_stale_file_exits_1_and_changes_nothing(tmp_path):
    config = dma_config(tmp_path, "draws = 2000", "draws = 1000")
    before = config.read_text()
    done = glimmer("dma-bounds", "--config", config)
    assert done.returncode == 1
    assert done.stderr == f"dma-bounds: {config} does not hold these bounds; run with --write\n"
    assert done.stdout.startswith("# BOUNDS\n") and config.read_text() == before


def test_dma_bounds_of_a_copied_current_file_are_current(tmp_path):
    done = glimmer("dma-bounds", "--config", dma_config(tmp_path))
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("arguments", [[], ["--write"]])
def test_dma_bounds_without_the_marker_is_an_error(tmp_path, arguments):
    config = dma_config(tmp_path, "# BOUNDS\n", "")
    before = config.read_text()
    done = glimmer("dma-bounds", "--config", config, *arguments)
    assert stopped(done, "have no line '# BOUNDS'"), done.stderr
    assert config.read_text() == before


def test_dma_bounds_without_the_marker_names_the_file(tmp_path):
    config = dma_config(tmp_path, "# BOUNDS\n", "")
    done = glimmer("dma-bounds", "--config", config)
    assert done.returncode == 2 and str(config) in done.stderr, done.stderr


def test_dma_bounds_refuses_a_bad_file_by_name(tmp_path):
    config = dma_config(tmp_path, "quantile = 99.9", "quantile = 100")
    done = glimmer("dma-bounds", "--config", config, "--write")
    assert stopped(done, f"{config}: bounds_run.quantile must be below 100, not 100"), done.stderr


def test_dma_bounds_table_above_the_marker_is_a_named_error(tmp_path):
    text = dma_config(tmp_path).read_text()
    head, tail = text.split("# BOUNDS\n")
    tables = tail[tail.index("[bounds."):]
    config = tmp_path / "dma.toml"
    config.write_text(head + tables + "\n# BOUNDS\n")
    before = config.read_text()
    done = glimmer("dma-bounds", "--config", config, "--write")
    assert stopped(done, str(config)), done.stderr
    assert config.read_text() == before


# LISTED MISSES OF THE DEVICE BENCH
BULK_MISS = ("n_R: table terminal current i_b is 15.504% off ngspice at a playback point of at least 10 fA, "
             "above 1%")
GATE_MISS = "p_R: table terminal current i_g is 1.2% off ngspice at a playback point of at least 10 fA, above 1%"


def pending_file(tmp_path, *keys):
    path = tmp_path / "pending"
    path.write_text("".join(f"{key} the bulk current switches within four table steps\n" for key in keys))
    return path


def test_a_listed_terminal_current_miss_does_not_fail_the_bench(tmp_path):
    path = pending_file(tmp_path, "glimmer:devices:playback/n_R/i_b")
    assert flow.listed_misses([BULK_MISS, GATE_MISS], path) == [BULK_MISS]


@pytest.mark.parametrize("key", ["glimmer:devices:playback/n_R/i_g", "glimmer:devices:playback/p_R/i_b"])
def test_a_miss_under_another_key_stays_a_miss(tmp_path, key):
    path = pending_file(tmp_path, key, "glimmer:devices:playback/n_R/i_b")
    with pytest.raises(ConfigError, match=f"lists {key}, which the device bench no longer misses"):
        flow.listed_misses([BULK_MISS], path)


def test_only_terminal_current_misses_can_be_listed(tmp_path):
    path = pending_file(tmp_path, "glimmer:devices:playback/n_R/current")
    with pytest.raises(ConfigError, match="no longer misses"):
        flow.listed_misses(["n_R: table current is 2% off ngspice at a playback point of at least 10 fA, above 1%"],
                          path)


def test_a_garbled_pending_list_fails_the_listing(tmp_path):
    path = tmp_path / "pending"
    path.write_text("glimmer:devices:playback/n_R/i_b\n")
    with pytest.raises(pending.PendingError):
        flow.listed_misses([BULK_MISS], path)


def test_a_row_without_its_miss_is_kept_for_other_bench_settings(tmp_path):
    path = pending_file(tmp_path, "glimmer:devices:playback/n_R/i_b", "glimmer:devices:playback/p_R/i_b")
    assert flow.listed_misses([BULK_MISS], path, stale=False) == [BULK_MISS]


# SOLVER REPORT
THROUGHPUT = {"command": "python3 -m glimmerdelay throughput --config config/throughput.toml",
              "cell": "INVx2_ASAP7_75t_R", "arc": "A to Y", "corner": "tt_0p50v",
              "commit": {"commit": "abc1234", "changed": []},
              "figures": {"nominal": {"points": 20, "ngspice_per_point": 0.5, "solver_per_point": 2.0, "ratio": 0.25,
                                      "worst_percent": 0.4},
                          "batch": {"points": 200, "ngspice_per_point": 0.6, "solver_per_point": 0.2, "ratio": 3.0,
                                    "worst_percent": 0.9}}}


def test_solver_report_gives_seconds_per_point_and_their_ratio(tmp_path):
    speed = tmp_path / "speed.json"
    speed.write_text(json.dumps(THROUGHPUT))
    out = tmp_path / "report.md"
    build = report_build(tmp_path, lambda summary: summary.update(solver="config/solver.toml"))
    flow.write_report(build, signoff_report(tmp_path, [CELL]), out, speed=speed)
    text = out.read_text()
    assert "| 200 | one batch | 0.600 | 0.200 | 3.00 | 0.90 |" in text
    assert "| 20 | one run at a time | 0.500 | 2.000 | 0.25 | 0.40 |" in text
    assert "Solver runs needed" in text and "at commit abc1234" in text
    assert "Built by the own solver with the settings `config/solver.toml`" in text


@pytest.mark.parametrize("drop", ["figures", "commit", "command"])
def test_a_garbled_throughput_summary_writes_no_report(tmp_path, drop):
    speed = tmp_path / "speed.json"
    speed.write_text(json.dumps({key: value for key, value in THROUGHPUT.items() if key != drop}))
    out = tmp_path / "report.md"
    with pytest.raises(ConfigError, match="not a throughput summary"):
        flow.write_report(report_build(tmp_path), signoff_report(tmp_path, [CELL]), out, speed=speed)
    assert not out.exists()


# SLEW INDEX OF EACH FLAVOUR
def test_each_flavour_at_0p30v_has_an_index_over_its_own_output_slews(small, tmp_path):
    """SL's output slews at 0.30 V lie far below R's, so one index for both would start below SL's and spend R's
    points where no R cell drives; each flavour gets its own index, which covers that flavour's slews."""
    settings = tmp_path / "settings"
    shutil.copytree(small["settings"], settings)
    shutil.copy(ROOT / "config" / "waveforms.toml", settings / "waveforms.toml")
    with open(settings / "corners.toml", "a") as handle:
        handle.write('\n[tt_0p30v]\nprocess = "TT"\nvdd = 0.30\ntemp = 25\nscaled_from = "tt_0p70v"\n'
                     'steps_per_window = 800.0\nabstol = 1e-10\n')
    config = build_config(tmp_path, "low", ["INVx2_R", "INVx2_SL"], build="low")
    config.write_text(config.read_text().replace('"tt_0p70v"', '"tt_0p30v"'))
    done = glimmer("library", "--config", config, "--settings", settings)
    assert done.returncode == 0, done.stderr
    corner = json.loads((tmp_path / "low" / "summary.json").read_text())["corners"]["tt_0p30v"]
    for flavour, name in (("R", CELL), ("SL", "INVx2_ASAP7_75t_SL")):
        coverage = corner["coverage"][flavour]
        slews = corner["cells"][name]["slews"]
        assert coverage["inside"] and slews[0] <= coverage["smallest"] and slews[-1] >= coverage["largest"]
    assert corner["slews"]["SL"][0] < corner["slews"]["R"][0] / 2
    assert corner["slews"]["SL"][-1] < corner["slews"]["R"][-1] / 2


# ALL-CORNER REPORT
def corners_build(tmp_path, change=None):
    def add(summary):
        corner = summary["corners"]["tt_0p70v"]
        corner["windows"] = {"*": [60.0, 40.0]}
        corner["steps_per_window"], corner["abstol"] = 400.0, 1e-10
        corner["driver"] = {"command": "c", "commit": "x", "stage_ps": {"R": 19.7, "L": 16.1, "SL": 14.0},
                            "slew_ps": 22.1, "departure": {"rise": 0.03, "fall": 0.02},
                            "points": [[0.0, 0.0], [0.5, 0.1], [1.0, 0.5], [1.5, 0.9], [3.0, 1.0]]}
        summary["commit"] = {"commit": "abc1234", "changed": []}
        if change:
            change(summary)
    return report_build(tmp_path, add)


def test_corners_report_sets_the_waveform_build_beside_the_ramp_build(tmp_path):
    (tmp_path / "tt_0p70v").mkdir()
    signoff_report(tmp_path / "tt_0p70v", [CELL])
    out = tmp_path / "low.md"
    flow.write_corners_report(corners_build(tmp_path), str(tmp_path / "tt_{supply}" / "report.json"),
                              ROOT / "reports" / "library_0p70v_ramp.md", out)
    text = out.read_text()
    assert "| straight ramp | 48fb1fd, from reports/library_0p70v_ramp.md | 2.155 | 37 |" in text
    assert "| tt_0p70v | 22.1 | 0.500 | -0.450 | 0.030, 0.020 | 19.7, 16.1, 14 | 60, 60, 60 | 400.0 | 1e-10 |" in text
    assert out.with_name("low_waveforms.png").is_file()


@pytest.mark.parametrize("drop", ["driver", "windows"])
def test_corners_report_refuses_a_build_that_recorded_no_waveform(tmp_path, drop):
    (tmp_path / "tt_0p70v").mkdir()
    signoff_report(tmp_path / "tt_0p70v", [CELL])
    build = corners_build(tmp_path, lambda summary: summary["corners"]["tt_0p70v"].pop(drop))
    with pytest.raises(ConfigError, match="records no driver waveform"):
        flow.write_corners_report(build, str(tmp_path / "tt_{supply}" / "report.json"),
                                  ROOT / "reports" / "library_0p70v_ramp.md", tmp_path / "low.md")
    assert not (tmp_path / "low.md").exists()


def test_corners_report_refuses_a_missing_signoff_report(tmp_path):
    with pytest.raises(ConfigError, match="run signoff for corner tt_0p70v"):
        flow.write_corners_report(corners_build(tmp_path), str(tmp_path / "tt_{supply}" / "report.json"),
                                  ROOT / "reports" / "library_0p70v_ramp.md", tmp_path / "low.md")


@pytest.mark.parametrize("text, says", [
    ("# Library\n\nBuilt at commit 48fb1fd.\n", "no kit median"),
    ("- kit_median_error_tt_0p70v_plain_pct: 2.155\nBuilt at commit 48fb1fd.\n| INVx2_ASAP7_75t_R | 8 | 1 | -0.41 | "
     "-1.24 | many | 14 | 14 |\n", "cannot read the share"),
])
def test_a_garbled_ramp_report_is_an_error(tmp_path, text, says):
    path = tmp_path / "ramp.md"
    path.write_text(text)
    with pytest.raises(ConfigError, match=says):
        flow.ramp_figures(path)


def test_ramp_figures_take_the_largest_share_in_either_order(tmp_path):
    rows = ["| INVx2_ASAP7_75t_R | 8 | 1 | -0.41 | -1.24 | 25 | 14 | 14 |",
            "| NAND2xp5_ASAP7_75t_SL | 8 | 1 | -0.41 | -1.24 | 31 | 14 | 14 |"]
    for order in (rows, rows[::-1]):
        path = tmp_path / "ramp.md"
        path.write_text("- kit_median_error_tt_0p70v_plain_pct: 2.155\nBuilt at commit 48fb1fd.\n" + "\n".join(order))
        assert flow.ramp_figures(path) == {"median": 2.155, "share": 31.0, "commit": "48fb1fd", "cells": 2}
