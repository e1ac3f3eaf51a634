import pytest

from conftest import ROOT
from glimmerdelay import spice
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
