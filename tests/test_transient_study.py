import pytest

from glimmerdelay import flow
from glimmerdelay.settings import ConfigError

TOLERANCE = {"percent": 5.0, "ps": 2.0}
REFERENCE = {"job": "tt_0p30v/INVx2_ASAP7_75t_R/A/none/100ps/1fF", "delay_a": 100.0, "delay_b": 200.0,
             "slew_a": 10.0, "slew_b": 400.0}


def figures(*candidates):
    found = {"reference": {"runs": [dict(REFERENCE)]}}
    for index, change in enumerate(candidates, 1):
        found[f"candidate{index}"] = {"runs": [{**REFERENCE, **change}]}
    return found


def choose(found, share=0.1):
    return flow.choose_transient(found, [name for name in found if name != "reference"], TOLERANCE, share)


def test_a_candidate_just_within_the_share_is_chosen():
    """A tenth of the bound of a 200 ps delay is 1 ps."""
    found = figures({"delay_b": 200.99})
    assert choose(found) == "candidate1"
    assert found["candidate1"]["worst_share"] == pytest.approx(0.099)


def test_a_candidate_just_past_the_share_is_not_chosen():
    found = figures({"delay_b": 201.01}, {"delay_b": 200.5})
    assert choose(found) == "candidate2"
    assert found["candidate1"]["worst_share"] == pytest.approx(0.101)


def test_the_floor_of_the_bound_holds_for_a_small_slew():
    """A 10 ps slew is judged against 2 ps, not 0.5 ps."""
    found = figures({"slew_a": 10.19})
    assert choose(found) == "candidate1"
    assert found["candidate1"]["worst_share"] == pytest.approx(0.095)


@pytest.mark.parametrize("delay_a, slew_b, share", [(100.75, 402.0, 0.15), (100.25, 403.0, 0.15),
                                                      (100.0, 400.0, 0.0)])
def test_the_worst_figure_of_a_run_counts_whichever_it_is(delay_a, slew_b, share):
    """The bound is 5 ps of delay_a and 20 ps of slew_b: the larger share counts, whichever figure holds it."""
    found = figures({"delay_a": delay_a, "slew_b": slew_b})
    choose(found)
    assert found["candidate1"]["worst_share"] == pytest.approx(share)


@pytest.mark.parametrize("first, second", [({"delay_a": 100.75}, {"slew_b": 401.0}),
                                           ({"slew_b": 401.0}, {"delay_a": 100.75})])
def test_the_worst_run_of_a_candidate_counts_in_either_order(first, second):
    """Two runs of one candidate: 0.15 of the bound in the run with delay_a off, 0.05 in the other."""
    found = figures({})
    found["reference"]["runs"].append({**REFERENCE, "job": REFERENCE["job"].replace("1fF", "2fF")})
    found["candidate1"]["runs"] = [{**REFERENCE, **first},
                                   {**REFERENCE, **second, "job": REFERENCE["job"].replace("1fF", "2fF")}]
    assert choose(found) is None
    assert found["candidate1"]["worst_share"] == pytest.approx(0.15)


def test_the_first_passing_candidate_wins_over_a_closer_later_one():
    found = figures({"delay_a": 100.4}, {"delay_a": 100.0})
    assert choose(found) == "candidate1"


def test_a_failed_candidate_is_not_chosen():
    found = figures({}, {})
    found["candidate1"]["runs"] = [{"job": REFERENCE["job"], "failed": "ngspice hung past 300 s"}]
    assert choose(found) == "candidate2"
    assert found["candidate1"]["worst_share"] is None


def test_a_failed_reference_is_an_error():
    found = figures({})
    found["reference"]["runs"] = [{"job": REFERENCE["job"], "failed": "no value for delay_a"}]
    with pytest.raises(ConfigError, match="reference run of .* failed"):
        choose(found)


def test_a_candidate_of_other_points_is_an_error():
    found = figures({"job": "tt_0p30v/INVx2_ASAP7_75t_R/A/none/200ps/1fF"})
    with pytest.raises(ConfigError, match="did not run the reference's points"):
        choose(found)


def test_no_candidate_within_the_share_chooses_none():
    assert choose(figures({"delay_a": 103.0})) is None
