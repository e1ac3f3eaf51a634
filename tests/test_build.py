import re

import pytest

from conftest import ROOT


def liberty_text(ci_build):
    corner = ci_build["corners"]["tt_0p70v"]
    return (ROOT / corner["liberty"]).read_text()


def test_every_output_slew_lies_inside_every_input_index(ci_build):
    """A cell driven by any cell of its own Liberty is read inside its table."""
    for corner in ci_build["corners"].values():
        coverage = corner["coverage"]
        assert coverage["inside"]
        for name, cell in corner["cells"].items():
            assert cell["slews"][0] <= coverage["smallest"], name
            assert cell["slews"][-1] >= coverage["largest"], name


def test_first_index_lies_below_the_smallest_output_slew(ci_build):
    for corner in ci_build["corners"].values():
        assert corner["slews"][0] < corner["coverage"]["smallest"]
        assert corner["slews"][-1] > corner["coverage"]["largest"]


def test_header_matches_the_kit(ci_build, kit):
    text = liberty_text(ci_build)
    header = kit.header("R")
    for key in ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall", "input_threshold_pct_rise",
                "output_threshold_pct_fall", "slew_derate_from_library"):
        assert re.search(rf"^\s*{key} : {header[key]:g};", text, re.M), key
    assert 'time_unit : "1ps";' in text and "capacitive_load_unit (1, ff);" in text
    assert "nom_voltage : 0.7;" in text and "nom_temperature : 25;" in text


def test_max_capacitance_is_the_last_load(ci_build):
    text = liberty_text(ci_build)
    for name, cell in ci_build["corners"]["tt_0p70v"]["cells"].items():
        group = text[text.index(f"cell ({name})"):]
        found = float(re.search(r"max_capacitance : (\S+);", group).group(1))
        assert found == pytest.approx(cell["loads"][-1]), name


def test_run_counts_stay_within_budget(ci_build):
    import tomllib
    with open(ROOT / "config" / "budget.toml", "rb") as handle:
        budget = tomllib.load(handle)["ci"]
    for step, count in ci_build["runs_needed"].items():
        assert count <= budget[step], step
