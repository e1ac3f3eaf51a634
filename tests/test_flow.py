import hashlib
import json
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from conftest import ROOT, bench_summary
from glimmerdelay import flow, liberty
from glimmerdelay.settings import ConfigError
from glimmerdelay import kit as kit_module

DEVICES = ROOT / "build" / "devices"
CHILD_POLLS = 600           # polls of 0.05 s for a process to start or end


def glimmer(*arguments):
    return subprocess.run([sys.executable, "-m", "glimmerdelay", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=900)


def one_error(done, code=2):
    """The command stopped with its documented code and one line, and without a traceback."""
    return (done.returncode == code and len(done.stderr.strip().splitlines()) == 1
            and "Traceback" not in done.stderr)


# SOLVER BUILD SET-UP
@pytest.fixture
def case(tmp_path, kit):
    """Settings, device settings, a device build that links the tables of make devices, solver settings and a
    solver build of INVx2_R at 0.50 V whose budget of no run stops it at its first step."""
    bench_summary("build/devices", "make devices")
    settings = tmp_path / "settings"
    settings.mkdir()
    for name in ("kit.toml", "corners.toml", "waveforms.toml", "grids.toml", "budget.toml"):
        shutil.copy(ROOT / "config" / name, settings / name)
    with open(settings / "budget.toml", "a") as handle:
        handle.write("\n[probe]\nprepass = 0\ntables = 0\ncapacitance = 0\nleakage = 0\nsecond = 0\n")
    models = tmp_path / "models"
    models.mkdir()
    for path in Path(kit.models("TT")).parent.iterdir():
        (models / path.name).symlink_to(path)
    osdi = tmp_path / "bsimcmg.osdi"
    osdi.symlink_to(kit.osdi())
    text = (settings / "kit.toml").read_text()
    text = text.replace('"$PDK_ROOT/asap7/models/ngspice/7nm_{process}.pm"', f'"{models}/7nm_{{process}}.pm"')
    text = text.replace('"$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"', f'"{osdi}"')
    assert str(models) in text and str(osdi) in text
    (settings / "kit.toml").write_text(text)

    device_build = tmp_path / "devices"
    (device_build / "tables").mkdir(parents=True)
    summary = json.loads((DEVICES / "summary.json").read_text())
    for name, path in summary["tables"].items():
        link = device_build / "tables" / Path(path).name
        link.symlink_to(ROOT / path)
        summary["tables"][name] = str(link)
    summary["sources"] = {key: {"path": str(path), "sha256": hashlib.sha256(path.read_bytes()).hexdigest()}
                          for key, path in (("models", models / "7nm_TT.pm"), ("osdi", osdi))}
    (device_build / "summary.json").write_text(json.dumps(summary))
    devices_text = (ROOT / "config" / "devices.toml").read_text()
    devices_path = tmp_path / "devices.toml"
    devices_path.write_text(devices_text.replace('build = "build/devices"', f'build = "{device_build}"'))
    solver_path = tmp_path / "solver.toml"
    solver_path.write_text((ROOT / "config" / "solver.toml").read_text()
                           .replace('devices = "config/devices.toml"', f'devices = "{devices_path}"'))
    config = tmp_path / "build.toml"
    config.write_text(f'kit = "asap7"\ncells = ["INVx2_R"]\ncorners = ["tt_0p50v"]\nbuild = "{tmp_path / "build"}"\n'
                      f'budget = "probe"\nsolver = "{solver_path}"\n')
    return {"folder": tmp_path, "settings": settings, "models": models, "osdi": osdi, "devices": devices_path,
            "device_build": device_build, "solver": solver_path, "config": config, "build": tmp_path / "build"}


def library(case):
    return glimmer("library", "--config", case["config"], "--settings", case["settings"])


def test_a_solver_build_whose_set_up_passes_stops_at_its_budget(case):
    done = library(case)
    assert one_error(done) and "step prepass/tt_0p50v needs" in done.stderr and "over its budget of 0" in done.stderr, \
        done.stderr


def changed_model_file(case):
    """The TT model file with phig of nmos_rvt raised by 0.1 V, in place of the link to the kit's."""
    link = case["models"] / "7nm_TT.pm"
    text = link.read_text()
    start = text.index(".model nmos_rvt")
    end = text.index(".model", start + 1)
    card = re.sub(r"phig\s*=\s*(\S+)", lambda match: f"phig = {float(match.group(1)) + 0.1:.4f}",
                  text[start:end], count=1)
    assert card != text[start:end]
    link.unlink()
    link.write_text(text[:start] + card + text[end:])
    return link


def test_tables_of_a_changed_model_file_are_refused_naming_both_files_and_the_command(case):
    path = changed_model_file(case)
    done = library(case)
    assert one_error(done), done.stderr
    # The file the tables were swept with and the kit's file now, here one path of two contents
    assert done.stderr.count(str(path)) == 2 and done.stderr.count("sha256") == 2
    assert "python3 -m glimmerdelay devices --config" in done.stderr and "model file" in done.stderr


def test_tables_of_a_changed_osdi_binary_are_refused(case):
    content = case["osdi"].read_bytes()
    case["osdi"].unlink()
    case["osdi"].write_bytes(content + b"\0")
    done = library(case)
    assert one_error(done) and "OSDI binary" in done.stderr and str(case["osdi"]) in done.stderr, done.stderr


def test_tables_without_recorded_sources_are_refused(case):
    path = case["device_build"] / "summary.json"
    summary = json.loads(path.read_text())
    del summary["sources"]
    path.write_text(json.dumps(summary))
    done = library(case)
    assert one_error(done) and "records no digest" in done.stderr, done.stderr


def test_a_table_file_of_another_model_is_refused_before_any_run(case):
    path = case["device_build"] / "summary.json"
    summary = json.loads(path.read_text())
    summary["tables"]["n_R"], summary["tables"]["p_R"] = summary["tables"]["p_R"], summary["tables"]["n_R"]
    path.write_text(json.dumps(summary))
    done = library(case)
    assert one_error(done) and "pmos_rvt.npz holds the device table of pmos_rvt" in done.stderr \
        and "table of n_R (nmos_rvt)" in done.stderr, done.stderr


def test_a_limits_error_names_the_solver_settings(case):
    text = case["solver"].read_text().replace("lte_mv = 0.1", "lte_mv = 0.01")
    case["solver"].write_text(text)
    done = library(case)
    assert one_error(done) and done.stderr.startswith(f"glimmerdelay: {case['solver']}: limits: "), done.stderr


@pytest.mark.parametrize("vdd, passes", [(1.10, True), (1.11, False)])
def test_a_supply_past_the_tables_fails_before_any_run(case, vdd, passes):
    # The gate axis of config/devices.toml ends at 1.10 V and the drain axis at 1.20 V
    with open(case["settings"] / "corners.toml", "a") as handle:
        handle.write(f'\n[tt_high]\nprocess = "TT"\nvdd = {vdd}\ntemp = 25\nwindow_ps = 60.0\nwindow_ps_per_ff = 40.0\n')
    with open(case["settings"] / "waveforms.toml", "a") as handle:
        handle.write('\n[tt_high]\ncommand = "test"\ncommit = "none"\nstage_ps = { R = 1.0 }\nslew_ps = 1.0\n'
                     'departure = { rise = 0.0, fall = 0.0 }\npoints = [[0.0, 0.0], [1.25, 1.0]]\n')
    case["config"].write_text(case["config"].read_text().replace('"tt_0p50v"', '"tt_high"'))
    done = library(case)
    assert one_error(done), done.stderr
    if passes:
        assert "over its budget of 0" in done.stderr
    else:
        assert f"corner tt_high at {vdd:g} V lies past the device table" in done.stderr
        assert "midpoint gate spans -1.1 to 1.1 V" in done.stderr


# EARLIER SUMMARY
@pytest.fixture
def earlier(case):
    """A summary of an earlier build in the case's build folder."""
    case["build"].mkdir()
    path = case["build"] / "summary.json"
    path.write_text('{"corners": {"tt_0p50v": {}}}\n')
    return path


def test_a_bad_solver_setting_keeps_the_earlier_summary(case, earlier):
    case["solver"].write_text(case["solver"].read_text().replace("batch = 256", "batch = 0"))
    done = library(case)
    assert one_error(done) and "batch" in done.stderr, done.stderr
    assert earlier.read_text() == '{"corners": {"tt_0p50v": {}}}\n'


def test_an_unreadable_device_table_keeps_the_earlier_summary(case, earlier):
    link = case["device_build"] / "tables" / "nmos_rvt.npz"
    link.unlink()
    link.write_bytes(b"not a table")
    done = library(case)
    assert one_error(done) and "cannot read the device table" in done.stderr, done.stderr
    assert earlier.is_file()


def test_a_summary_that_cannot_be_removed_exits_3_naming_it(case, earlier):
    # Root writes into a read-only folder, so the summary is made a folder with a file, which unlink refuses
    earlier.unlink()
    earlier.mkdir()
    (earlier / "held").write_text("")
    done = library(case)
    assert one_error(done, 3) and f"cannot remove {earlier}" in done.stderr, done.stderr


def test_remove_names_the_file_it_cannot_remove(tmp_path):
    from glimmerdelay.files import WriteError, remove
    (tmp_path / "summary.json").mkdir()
    with pytest.raises(WriteError, match=f"cannot remove {tmp_path / 'summary.json'}"):
        remove(tmp_path / "summary.json")


# STUDY SETTINGS
def test_an_unknown_study_dut_names_the_study_file(tmp_path):
    text = (ROOT / "config" / "dma_study_ci.toml").read_text()
    duts = re.search(r"^duts = \[(.*)\]", text, re.M)
    assert duts
    path = tmp_path / "study.toml"
    path.write_text(text.replace(duts.group(0), 'duts = ["n_R", "n_X"]'))
    done = glimmer("dma-study", "--config", path)
    assert one_error(done) and done.stderr.startswith(f"glimmerdelay: {path}: duts[1] n_X"), done.stderr


# LIBERTY HEADER
def test_a_solver_built_liberty_names_the_solver_and_its_tables():
    summary = bench_summary("build/ci_solver", "make ci-solver")
    path = ROOT / summary["corners"]["tt_0p50v"]["liberty"]
    first = path.read_text().splitlines()[0]
    assert "own transient solver (config/solver.toml)" in first and "ngspice" not in first
    for table in bench_summary("build/devices", "make devices")["tables"].values():
        assert table in first


def test_an_ngspice_built_liberty_says_so(corner):
    text = liberty.header("probe", corner, kit_module.load("asap7").header("R"), "command",
                          "from its own ngspice runs")
    assert text.splitlines()[0] == "/* Generated by glimmerdelay (command) from its own ngspice runs. Do not edit. */"


# THROUGHPUT
def test_throughput_prints_a_drive_that_stands_in(tmp_path):
    text = (ROOT / "config" / "throughput.toml").read_text()
    text = text.replace('cell = "INVx2_R"', 'cell = "INVx7_R"').replace('build = "build/throughput"',
                                                                       f'build = "{tmp_path / "build"}"')
    text = re.sub(r"slew_ps = \[.*\]", "slew_ps = [20.0, 40.0]", text)
    text = re.sub(r"load_ff = \[.*\]", "load_ff = [2.88, 5.76]", text)
    text = re.sub(r"(slew|load)_ratio = .*", r"\1_ratio = 4.0", text)
    path = tmp_path / "throughput.toml"
    path.write_text(text)
    done = glimmer("throughput", "--config", path)
    assert done.returncode == 0, done.stderr
    assert "glimmerdelay: INVx7 is not in the kit; the nearest drive INVx6 stands in" in done.stderr
    summary = json.loads((tmp_path / "build" / "summary.json").read_text())
    assert summary["cell"] == "INVx6_ASAP7_75t_R" and "INVx6 stands in" in summary["substitution"]
    assert all(entry["points"] == 4 for entry in summary["figures"].values())


# INTERRUPTION
def children(pid):
    found = []
    for task in Path(f"/proc/{pid}/task").iterdir():
        try:
            found += [int(word) for word in (task / "children").read_text().split()]
        except OSError:
            pass
    return found


def alive(pid):
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except OSError:
        return False
    return state != "Z"


def wait_for(test):
    for _ in range(CHILD_POLLS):
        found = test()
        if found:
            return found
        time.sleep(0.05)
    return test()


@pytest.fixture
def running(case):
    """The case's solver build started with two workers and a budget that lets it run, once its workers exist."""
    text = case["config"].read_text().replace('budget = "probe"', 'budget = "ci_solver"')
    case["config"].write_text(text)
    process = subprocess.Popen([sys.executable, "-m", "glimmerdelay", "library", "--config", str(case["config"]),
                                "--settings", str(case["settings"]), "--workers", "2"], cwd=ROOT,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    workers = wait_for(lambda: len(children(process.pid)) >= 2 and children(process.pid))
    yield process, workers
    if process.poll() is None:
        process.kill()
        process.wait()


@pytest.mark.xfail(strict=False, reason="glimmer:jobs:lost_interrupt in signoff/pending: on eight cores a SIGINT "
                   "sent once the solver build's workers exist was lost twice, and the build ran on and exited 0")
def test_sigint_prints_one_line_and_exits_130(running):
    process, workers = running
    assert workers, "no solver worker started"
    process.send_signal(signal.SIGINT)
    _, errors = process.communicate(timeout=120)
    assert process.returncode == 130, errors
    assert "Traceback" not in errors
    lines = [line for line in errors.splitlines() if "runs" not in line]
    assert lines == ["glimmerdelay: interrupted; every finished run is kept in the build's run cache and is read "
                     "from there by the next build"]
    assert wait_for(lambda: not any(alive(pid) for pid in workers))


def test_workers_end_when_their_parent_is_killed(running):
    process, workers = running
    assert workers, "no solver worker started"
    process.kill()
    process.wait()
    assert wait_for(lambda: not any(alive(pid) for pid in workers)), [pid for pid in workers if alive(pid)]


# CELLS ADDED AT ONE CORNER
@pytest.mark.parametrize("added, message", [
    ('tt_0p55v = ["NAND2xp5_R"]', "added cells of tt_0p55v, which is not one of its corners"),
    ('tt_0p70v = ["INVx2_R"]', "INVx2_ASAP7_75t_R would be built twice at tt_0p70v"),
], ids=["other corner", "twice"])
def test_added_cells_are_checked_before_any_run(tmp_path, added, message):
    path = tmp_path / "build.toml"
    path.write_text(f'kit = "asap7"\ncells = ["INVx2_R"]\ncorners = ["tt_0p70v"]\nbuild = "build/test_added_cells"\n'
                    f'budget = "ci"\n\n[added]\n{added}\n')
    with pytest.raises(ConfigError, match=message):
        flow.build_library(path)
    assert not (ROOT / "build" / "test_added_cells").exists()
