import errno
import hashlib
import json
import os
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import ROOT
from glimmerdelay import files, spice
from glimmerdelay.spice import BudgetError, Job, MeasureMissing, Runner, SpiceError

RC = (ROOT / "tests" / "cases" / "rc_step.sp").read_text()


def rc_job(capacitance, stop_ns, scales=None, check=None):
    def make(scale):
        if scales is not None:
            scales.append(scale)
        return RC.format(label="rc", capacitance=capacitance, stop=stop_ns * scale)
    return Job(f"rc/{capacitance}", make, ["crossing"], check=check)


@pytest.fixture
def small_runner(kit, tmp_path):
    return Runner(tmp_path, kit.osdi(), {"unit": 3}, workers=1)


# PARSING
def test_values_are_read():
    output = "crossing            =  1.693e-09\nother = 3\n"
    assert spice.parse(output, ["crossing"], "run") == {"crossing": 1.693e-09}


def test_error_line_fails():
    with pytest.raises(SpiceError, match="ngspice error"):
        spice.parse("Error: unknown subckt: xbad\ncrossing = 1\n", ["crossing"], "run")


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-22: trouble with node y",
    "run simulation(s) aborted",
])
def test_aborted_analysis_fails(line):
    with pytest.raises(SpiceError, match="ngspice error"):
        spice.parse(f"{line}\ncrossing = 1\n", ["crossing"], "run")


def test_failed_measure_is_missing():
    output = "Error: measure  crossing  when(WHEN) : out of interval\n .meas tran crossing failed!\n"
    with pytest.raises(MeasureMissing, match="crossing"):
        spice.parse(output, ["crossing"], "run")


def test_missing_value_is_missing():
    with pytest.raises(MeasureMissing, match="crossing"):
        spice.parse("nothing here\n", ["crossing"], "run")


def test_unparsed_expected_line_fails():
    with pytest.raises(SpiceError, match="cannot read crossing"):
        spice.parse("crossing = not-a-number\n", ["crossing"], "run")


# TEMPLATES
def test_template_fields_must_match():
    with pytest.raises(SpiceError, match="missing"):
        spice.render("leakage.sp", label="x")


def test_template_without_title_fails(tmp_path, monkeypatch):
    (tmp_path / "untitled.sp").write_text("r1 a 0 1k\n.end\n")
    monkeypatch.setattr(spice, "DECKS", tmp_path)
    with pytest.raises(SpiceError, match="title"):
        spice.render("untitled.sp")


def test_missing_template_fails():
    with pytest.raises(SpiceError, match="missing"):
        spice.render("absent.sp")


# RUNS
def test_run_and_cache(small_runner):
    first, = small_runner.run("unit", [rc_job(1000, 5)])
    assert first["crossing"] == pytest.approx(1.0e-9 + 0.693e-6 * 1e-3, rel=0.02)
    second, = small_runner.run("unit", [rc_job(1000, 5)])
    assert second == first
    assert small_runner.simulated["unit"] == 1


def test_measure_retried_once_with_a_longer_window(small_runner):
    scales = []
    value, = small_runner.run("unit", [rc_job(1000, 1.3, scales)])
    assert scales == [1.0, spice.RETRY_WINDOW]
    assert value["crossing"] > 1.3e-9


def test_measure_that_never_triggers_fails(small_runner):
    scales = []
    with pytest.raises(MeasureMissing, match="crossing"):
        small_runner.run("unit", [rc_job(1e9, 1.3, scales)])
    assert scales == [1.0, spice.RETRY_WINDOW]


def test_check_failure_is_retried(small_runner):
    calls = []

    def check(values):
        calls.append(values)
        if len(calls) == 1:
            raise MeasureMissing("not settled")
    small_runner.run("unit", [rc_job(1000, 5, check=check)])
    assert len(calls) == 2


def test_nonzero_exit_fails(kit, tmp_path):
    runner = Runner(tmp_path, kit.osdi(), {"unit": 1}, workers=1)
    job = Job("bad", lambda scale: "* bad\nxbad a b nosuch\n.op\n.end\n", ["x"])
    with pytest.raises(SpiceError, match="bad|exit"):
        runner.run("unit", [job])


def test_missing_ngspice_fails(kit, tmp_path):
    runner = Runner(tmp_path, kit.osdi(), {"unit": 1}, executable="ngspice-absent")
    with pytest.raises(SpiceError, match="not on PATH"):
        runner.run("unit", [rc_job(1000, 5)])


def test_budget_is_a_count(small_runner):
    small_runner.run("unit", [rc_job(1000, 5), rc_job(2000, 5)])
    with pytest.raises(BudgetError, match="4 ngspice runs, over its budget of 3"):
        small_runner.run("unit", [rc_job(3000, 5), rc_job(4000, 5)])


def test_step_without_budget_fails(small_runner):
    with pytest.raises(BudgetError, match="no run budget"):
        small_runner.run("other", [rc_job(1000, 5)])


# CACHE KEY
INCLUDED = (ROOT / "tests" / "cases" / "rc_include.sp").read_text()


def included_job(values):
    return Job("rc/included", lambda scale: INCLUDED.format(label="rc", values=values), ["crossing"], retry=False)


def test_changed_include_content_is_simulated_again(small_runner, tmp_path):
    values = tmp_path / "values.inc"
    values.write_text(".param cload=1000f\n")
    first, = small_runner.run("unit", [included_job(values)])
    values.write_text(".param cload=2000f\n")
    second, = small_runner.run("unit", [included_job(values)])
    assert small_runner.simulated["unit"] == 2
    assert second["crossing"] - 1e-9 == pytest.approx(2 * (first["crossing"] - 1e-9), rel=0.03)


def test_unreadable_include_fails_after_a_cached_run(small_runner, tmp_path):
    """The stale-result case: a model file replaced after a build must be read again, not served from the cache."""
    values = tmp_path / "values.inc"
    values.write_text(".param cload=1000f\n")
    small_runner.run("unit", [included_job(values)])
    values.write_text("garbage \x01 that is no model\n+ more\n")
    with pytest.raises(SpiceError, match="exit|error"):
        small_runner.run("unit", [included_job(values)])


def test_nested_include_is_part_of_the_key(small_runner, tmp_path):
    inner = tmp_path / "inner.inc"
    inner.write_text(".param cload=1000f\n")
    outer = tmp_path / "outer.inc"
    outer.write_text(f".include {inner}\n")
    job = included_job(outer)
    before = small_runner.key(job.make(1.0), job)
    inner.write_text(".param cload=1500f\n")
    assert small_runner.key(job.make(1.0), job) != before


def test_missing_include_fails_before_any_run(small_runner, tmp_path):
    with pytest.raises(SpiceError, match="absent.inc"):
        small_runner.run("unit", [included_job(tmp_path / "absent.inc")])
    assert small_runner.simulated.get("unit", 0) == 0


def test_relative_include_outside_the_job_fails(small_runner):
    with pytest.raises(SpiceError, match="neither a file of the job"):
        small_runner.run("unit", [included_job("values.inc")])


def test_osdi_content_and_simulator_are_part_of_the_key(kit, tmp_path):
    osdi = tmp_path / "bsimcmg.osdi"
    osdi.write_bytes(Path(kit.osdi()).read_bytes())
    runner = Runner(tmp_path / "build", str(osdi), {"unit": 1}, workers=1)
    job = rc_job(1000, 5)
    first = runner.key(job.make(1.0), job)
    with open(osdi, "ab") as handle:
        handle.write(b"\0")
    second = runner.key(job.make(1.0), job)
    runner.simulator = ("ngspice-0 : another version", runner.simulator[1])
    third = runner.key(job.make(1.0), job)
    assert len({first, second, third}) == 3


def test_check_holds_on_a_cache_hit(small_runner):
    small_runner.run("unit", [rc_job(1000, 5)])
    calls = []

    def check(values):
        calls.append(values)
        if len(calls) == 1:
            raise MeasureMissing("not settled")
    scales = []
    small_runner.run("unit", [rc_job(1000, 5, scales, check=check)])
    assert scales == [1.0, spice.RETRY_WINDOW]
    assert len(calls) == 2
    assert small_runner.simulated["unit"] == 2


# TORN AND CONCURRENT RESULTS
def result_folder(runner, job):
    return runner.build / "runs" / "unit" / runner.key(job.make(1.0), job)[:20]


@pytest.mark.parametrize("damage", ["cut", "empty", "absent", "list"])
def test_damaged_cached_result_is_simulated_again(small_runner, damage):
    job = rc_job(1000, 5)
    first, = small_runner.run("unit", [job])
    done = result_folder(small_runner, job) / "values.json"
    text = done.read_text()
    if damage == "cut":
        done.write_text(text[:len(text) // 2])
    elif damage == "empty":
        done.write_text("")
    elif damage == "absent":
        done.unlink()
    else:
        done.write_text("[1.0]")
    second, = small_runner.run("unit", [job])
    assert second == first
    assert small_runner.simulated["unit"] == 2
    assert json.loads(done.read_text()) == first


def test_failed_run_leaves_no_result_in_place(kit, tmp_path):
    runner = Runner(tmp_path, kit.osdi(), {"unit": 1}, workers=1)
    job = Job("bad", lambda scale: "* bad\nxbad a b nosuch\n.op\n.end\n", ["x"], retry=False)
    with pytest.raises(SpiceError, match=r"\.part"):
        runner.run("unit", [job])
    assert not result_folder(runner, job).exists()


def test_two_runners_on_one_folder_agree(kit, tmp_path):
    jobs = [rc_job(capacitance, 5) for capacitance in (500, 1000, 1500, 2000)]
    runners = [Runner(tmp_path, kit.osdi(), {"unit": 4}, workers=4) for _ in range(2)]
    start = threading.Barrier(2)

    def build(runner):
        start.wait()
        return runner.run("unit", jobs)
    with ThreadPoolExecutor(2) as pool:
        first, second = pool.map(build, runners)
    assert first == second
    folders = sorted(path.name for path in (tmp_path / "runs" / "unit").iterdir())
    assert len(folders) == 4 and not any("." in name for name in folders)


# FINDINGS OF THE CACHE REVIEW
LIBRARY = (ROOT / "tests" / "cases" / "rc_library.sp").read_text()


def test_library_sections_that_call_one_another_are_keyed(small_runner, tmp_path):
    library = tmp_path / "rc_sections.lib"
    library.write_text((ROOT / "tests" / "cases" / "rc_sections.lib").read_text())
    job = Job("rc/library", lambda scale: LIBRARY.format(label="rc", library=library), ["crossing"], retry=False)
    first, = small_runner.run("unit", [job])
    assert first["crossing"] == pytest.approx(1.005e-9 + 0.693e-9, rel=0.03)
    library.write_text(library.read_text().replace(".param rvalue=1k", ".param rvalue=2k"))
    second, = small_runner.run("unit", [job])
    assert small_runner.simulated["unit"] == 2
    assert second["crossing"] - 1.005e-9 == pytest.approx(2 * (first["crossing"] - 1.005e-9), rel=0.03)


@pytest.mark.parametrize("line, name", [
    (".include /models/a.pm", "/models/a.pm"),
    (".incl /models/a.pm", "/models/a.pm"),
    (".inc '/models/a.pm'", "/models/a.pm"),
    (".include /models/a.pm ; the kit's models", "/models/a.pm"),
    (".lib /models/a.lib tt", "/models/a.lib"),
    (".LIB \"/models/a.lib\" ff", "/models/a.lib"),
    (".lib tt", None),
    ("* .include /models/a.pm", None),
])
def test_include_names_follow_ngspice(line, name):
    assert spice.include_names(line + "\n") == ([name] if name else [])


def test_simulator_variables_are_part_of_the_key(kit, tmp_path, monkeypatch):
    job = rc_job(1000, 5)
    plain = Runner(tmp_path, kit.osdi(), {"unit": 1}, workers=1).key(job.make(1.0), job)
    monkeypatch.setenv("NGSPICE_MEAS_PRECISION", "2")
    coarse = Runner(tmp_path, kit.osdi(), {"unit": 1}, workers=1).key(job.make(1.0), job)
    assert plain != coarse


def test_cached_output_is_parsed_again(small_runner):
    job = rc_job(1000, 5)
    small_runner.run("unit", [job])
    output = result_folder(small_runner, job) / "output.txt"
    output.write_text("doAnalyses: TRAN:  Timestep too small\n" + output.read_text())
    with pytest.raises(SpiceError, match="Timestep too small"):
        small_runner.run("unit", [job])


def test_first_failure_cancels_the_runs_not_started(kit, tmp_path):
    """A run already started when the failure is seen may finish; none queued behind it starts."""
    runner = Runner(tmp_path, kit.osdi(), {"unit": 9}, workers=1)
    bad = Job("bad", lambda scale: "* bad\nxbad a b nosuch\n.op\n.end\n", ["x"], retry=False)
    with pytest.raises(SpiceError, match="exit"):
        runner.run("unit", [bad] + [rc_job(1000 * count, 5) for count in range(1, 9)])
    assert runner.simulated["unit"] <= 2


def test_failed_write_names_the_file(tmp_path, monkeypatch):
    def full(handle):
        raise OSError(errno.ENOSPC, "No space left on device")
    monkeypatch.setattr(files.os, "fsync", full)
    with pytest.raises(files.WriteError, match="values.json: No space left"):
        files.write_whole(tmp_path / "values.json", "{}")
    assert list(tmp_path.iterdir()) == []


def test_job_without_data_keeps_the_key_it_had_before_data_files(small_runner):
    job = rc_job(1e-12, 50)
    deck = job.make(1.0)
    before = hashlib.sha256(json.dumps([
        deck, sorted(job.files.items()), small_runner.includes(deck, job.files), small_runner.osdi,
        small_runner.digest(small_runner.osdi), small_runner.identity(), job.expected,
    ]).encode()).hexdigest()
    assert small_runner.key(deck, job) == before
    job.data = {"sweep.txt": (["v(d)"], 3)}
    assert small_runner.key(deck, job) != before


# VALUES THAT ARE NOT FINITE
@pytest.mark.parametrize("printed", ["nan", "inf", "-inf", "1e999"])
def test_value_that_is_not_finite_fails(printed):
    with pytest.raises(SpiceError, match=rf"^runs/dma/abc: g_on is {re.escape(printed)}, not a finite number"):
        spice.parse(f"g_on = {printed}\n", ["g_on"], "runs/dma/abc")


def test_large_finite_value_is_read():
    assert spice.parse("g_on = 1e300\n", ["g_on"], "run") == {"g_on": 1e300}


def test_cached_value_that_is_not_finite_fails(small_runner):
    job = rc_job(1000, 5)
    small_runner.run("unit", [job])
    output = result_folder(small_runner, job) / "output.txt"
    output.write_text(re.sub(r"crossing\s*=\s*\S+", "crossing = nan", output.read_text()))
    with pytest.raises(SpiceError, match="crossing is nan"):
        small_runner.run("unit", [job])


# FOLDERS THAT CANNOT BE WRITTEN
@pytest.mark.parametrize("blocked, reason", [("build", "Not a directory"), ("build/runs/unit", "File exists")])
def test_file_in_place_of_a_folder_fails_to_write(kit, tmp_path, blocked, reason):
    (tmp_path / blocked).parent.mkdir(parents=True, exist_ok=True)
    (tmp_path / blocked).write_text("")
    runner = Runner(tmp_path / "build", kit.osdi(), {"unit": 1}, workers=1)
    with pytest.raises(files.WriteError, match=f"{re.escape(str(tmp_path))}/build/runs/unit: {reason}"):
        runner.run("unit", [rc_job(1000, 5)])


def test_refused_run_folder_fails_to_write(small_runner, monkeypatch):
    def refused(**options):
        raise PermissionError(errno.EPERM, "Operation not permitted", options["dir"])
    monkeypatch.setattr(spice.tempfile, "mkdtemp", refused)
    with pytest.raises(files.WriteError, match="cannot make .*/runs/unit: Operation not permitted"):
        small_runner.run("unit", [rc_job(1000, 5)])


def test_refused_rename_into_place_fails_to_write(small_runner, monkeypatch):
    def refused(source, target):
        raise PermissionError(errno.EPERM, "Operation not permitted", str(source), str(target))
    monkeypatch.setattr(spice.os, "rename", refused)
    with pytest.raises(files.WriteError, match=r"\.part to .*/runs/unit/[0-9a-f]{20}: Operation not permitted"):
        small_runner.run("unit", [rc_job(1000, 5)])


# FOLDERS LEFT BY KILLED BUILDS
def ended_pid():
    process = subprocess.Popen(["true"])
    process.wait()
    return process.pid


def ended_part(runner):
    folder = runner.build / "runs" / "unit" / f"{'0' * 20}.{spice.HOST}.{ended_pid()}.k2j3h4g5.part"
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text("* deck\n")
    return folder


def test_part_folders_of_ended_builds_are_removed(kit, tmp_path):
    step = tmp_path / "runs" / "unit"
    bad = Job("bad", lambda scale: "* bad\nxbad a b nosuch\n.op\n.end\n", ["x"], retry=False)
    first = Runner(tmp_path, kit.osdi(), {"unit": 2}, workers=1)
    first.run("unit", [rc_job(1000, 5)])
    with pytest.raises(SpiceError, match="exit"):
        first.run("unit", [bad])
    own, = step.glob("*.part")
    assert spice.PART.match(own.name).groups() == (spice.HOST, str(os.getpid()))

    second = Runner(tmp_path, kit.osdi(), {"unit": 1}, workers=1)
    ended = ended_part(second)
    kept = [own, step / f"{'0' * 20}.not-{spice.HOST}.{ended_pid()}.e5f6g7h8.part", step / f"{'0' * 20}.x1y2z3w4.part"]
    for folder in kept[1:]:
        folder.mkdir()
    (step / "notes.txt").write_text("kept\n")
    second.run("unit", [rc_job(2000, 5)])
    assert not ended.exists()
    assert all(folder.is_dir() for folder in kept) and (step / "notes.txt").is_file()
    assert len([folder for folder in step.iterdir() if "." not in folder.name]) == 2


def test_part_folder_that_cannot_be_removed_fails(small_runner, monkeypatch):
    ended = ended_part(small_runner)

    def refused(path, **options):
        raise PermissionError(errno.EPERM, "Operation not permitted", str(path))
    monkeypatch.setattr(spice.shutil, "rmtree", refused)
    with pytest.raises(files.WriteError, match=f"cannot remove {re.escape(str(ended))}: Operation not permitted"):
        small_runner.run("unit", [rc_job(1000, 5)])


def test_part_folder_removed_meanwhile_by_another_build_is_no_failure(small_runner, monkeypatch):
    ended = ended_part(small_runner)
    remove = shutil.rmtree

    def raced(path, **options):
        remove(path)
        remove(path, **options)
    monkeypatch.setattr(spice.shutil, "rmtree", raced)
    value, = small_runner.run("unit", [rc_job(1000, 5)])
    assert value["crossing"] > 1e-9 and not ended.exists()
