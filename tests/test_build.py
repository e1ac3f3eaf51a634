import re
import tomllib

import numpy as np
import pytest

import liberty_text
from conftest import ROOT, bench_summary
from glimmerdelay import kit as kit_module
from glimmerdelay import nldm


def built_liberty(ci_build):
    corner = ci_build["corners"]["tt_0p70v"]
    return (ROOT / corner["liberty"]).read_text()


def test_every_output_slew_lies_inside_every_input_index(ci_build):
    """A cell driven by any cell of its own flavour is read inside its table."""
    for corner in ci_build["corners"].values():
        for name, cell in corner["cells"].items():
            coverage = corner["coverage"][name.rsplit("_", 1)[1]]
            assert coverage["inside"]
            assert cell["slews"][0] <= coverage["smallest"], name
            assert cell["slews"][-1] >= coverage["largest"], name


def test_first_index_lies_below_the_smallest_output_slew(ci_build):
    for corner in ci_build["corners"].values():
        for flavour, slews in corner["slews"].items():
            assert slews[0] < corner["coverage"][flavour]["smallest"]
            assert slews[-1] > corner["coverage"][flavour]["largest"]


def test_header_takes_the_kit_s_delay_thresholds_and_the_transition_shares(ci_build, kit, grids):
    text = built_liberty(ci_build)
    header = kit.header("R")
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall"):
        assert re.search(rf"^\s*{key} : {header[key]:g};", text, re.M), key
    lower, upper = grids["transition"]["share"]
    for key, value in (("slew_lower_threshold_pct_rise", lower), ("slew_upper_threshold_pct_rise", upper),
                       ("slew_lower_threshold_pct_fall", lower), ("slew_upper_threshold_pct_fall", upper)):
        assert re.search(rf"^\s*{key} : {100 * value:g};", text, re.M), key
    assert 'time_unit : "1ps";' in text and "capacitive_load_unit (1, ff);" in text
    assert "nom_voltage : 0.7;" in text and "nom_temperature : 25;" in text


CI_BUILDS = (("build/ci", "make ci-library"), ("build/ci_low", "make ci-low"), ("build/ci_solver", "make ci-solver"))


def written_liberties():
    """The committed Liberty samples and every corner's Liberty of the CI builds."""
    paths = sorted((ROOT / "lib").glob("**/*.lib"))
    for build, command in CI_BUILDS:
        paths += [ROOT / corner["liberty"] for corner in bench_summary(build, command)["corners"].values()]
    return paths


def test_every_written_liberty_is_read():
    paths = written_liberties()
    assert len(paths) >= 1 + 1 + 3 + 1
    for path in paths:
        assert path.is_file(), path
        kit_module.parse_header(path.read_text(), path)


def test_written_header_is_the_kit_s(kit):
    """Delay and slew thresholds, derate and units of every written Liberty are those of each flavour's shipped TT
    Liberty, so a timing run that reads both holds one definition of a slew."""
    off = []
    for path in written_liberties():
        written = kit_module.parse_header(path.read_text(), path)
        for flavour in ("R", "L", "SL"):
            off += [f"{path.relative_to(ROOT)} against {flavour}: {key} {mine} for {theirs}"
                    for key, mine, theirs in kit_module.header_differences(written, kit.header(flavour))]
    assert not off, "\n".join(off)


def test_derate_by_hand_from_the_waveform_file(ci_build, grids):
    """The derate is the share of the 0.70 V waveform's 10-90% time between the transition's shares, read here by
    straight-line interpolation of the file's points: 1 at shares of 10 and 90%."""
    points = tomllib.loads((ROOT / "config" / "waveforms.toml").read_text())["tt_0p70v"]["points"]
    times, shares = [point[0] for point in points], [point[1] for point in points]
    lower, upper = grids["transition"]["share"]
    hand = (np.interp(upper, shares, times) - np.interp(lower, shares, times)) / \
        (np.interp(0.9, shares, times) - np.interp(0.1, shares, times))
    written = float(re.search(r"^\s*slew_derate_from_library : (\S+);", built_liberty(ci_build), re.M).group(1))
    assert written == pytest.approx(hand, abs=1e-5)
    assert written == 1.0


def test_max_capacitance_is_the_last_load(ci_build):
    text = built_liberty(ci_build)
    for name, cell in ci_build["corners"]["tt_0p70v"]["cells"].items():
        group = text[text.index(f"cell ({name})"):]
        found = float(re.search(r"max_capacitance : (\S+);", group).group(1))
        assert found == pytest.approx(cell["loads"][-1]), name


def timing_groups(text, cell):
    """(related pin, when or None, {table: values}) of each timing group of one cell in a written Liberty."""
    library = liberty_text.parse(text)
    found, = library.find("cell", cell)
    groups = []
    for timing in found.walk("timing"):
        tables = {kind: liberty_text.table(timing.find(kind)[0])
                  for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        groups.append((timing.attributes["related_pin"], timing.attributes.get("when"), tables))
    return groups


def test_default_group_is_the_slowest_state_at_every_point(ci_build):
    text = built_liberty(ci_build)
    for name in ci_build["corners"]["tt_0p70v"]["cells"]:
        groups = timing_groups(text, name)
        for pin in {pin for pin, _, _ in groups}:
            states = [tables for p, when, tables in groups if p == pin and when is not None]
            default = [tables for p, when, tables in groups if p == pin and when is None]
            assert len(default) == 1, f"{name} {pin} has {len(default)} groups without when"
            if not states:
                continue
            for kind, table in default[0].items():
                for i, row in enumerate(table):
                    for j, value in enumerate(row):
                        slowest = max(state[kind][i][j] for state in states)
                        assert value == pytest.approx(slowest, rel=1e-5), (
                            f"default group of {name} {pin} {kind}[{i}][{j}] is {value}, not the slowest side state's {slowest}")


@pytest.mark.parametrize("build", ["build/ci", "build/ci_low", "build/ci_solver"])
def test_capacitance_band_of_every_pin_of_the_ci_builds(build):
    """Each charge up to the delay threshold lies between half and all of the charge over the swing
    (nldm.CAPACITANCE_BAND), and the written capacitance is the mean of the two."""
    summary = bench_summary(build, "make test")
    problems = []
    for corner, figures in summary["corners"].items():
        for cell, entry in figures["cells"].items():
            problems += nldm.capacitance_problems(cell, entry["threshold_capacitance"], entry["swing_capacitance"],
                                                  corner)
            for pin, written in entry["capacitance"].items():
                for edge in range(2):
                    mean = (entry["threshold_capacitance"][pin][edge] + entry["swing_capacitance"][pin][edge]) / 2
                    assert written[edge] == pytest.approx(mean, rel=1e-12), f"{corner}/{cell}/{pin}"
    assert not problems, problems[0]
