import numpy as np
import pytest

from conftest import ROOT
from glimmerdelay import arcs, nldm
from glimmerdelay import kit as kit_module
from glimmerdelay.kit import Cell

SLEWS = [2.0, 4.0, 8.0, 16.0, 32.0]
LOADS = [0.36, 0.72, 1.44, 2.88]


# INDEX
def test_geometric_index_keeps_each_step_within_the_ratio():
    index = nldm.geometric(3.1, 577.0, 2.0)
    assert index[0] == pytest.approx(3.1) and index[-1] == pytest.approx(577.0)
    assert max(b / a for a, b in zip(index, index[1:])) <= 2.0 + 1e-6
    assert len(index) == 9


def test_geometric_index_just_past_a_power_of_two_adds_a_point():
    assert len(nldm.geometric(1.0, 256.0, 2.0)) == 9
    assert len(nldm.geometric(1.0, 256.5, 2.0)) == 10


@pytest.mark.parametrize("first, last, ratio", [(0.0, 10.0, 2.0), (10.0, 5.0, 2.0), (1.0, 10.0, 1.0)])
def test_geometric_index_refuses_bad_ranges(first, last, ratio):
    with pytest.raises(nldm.CharacterisationError):
        nldm.geometric(first, last, ratio)


def test_loads_scale_with_drive(grids, corner):
    characteriser = nldm.Characteriser.__new__(nldm.Characteriser)
    characteriser.grids = grids

    def cell(drive):
        return Cell("X", "INV", drive, "R", "!A", ["A"], "Y")
    assert characteriser.loads(cell("xp33"))[-1] == pytest.approx(23.04)
    assert characteriser.loads(cell("x1"))[0] == pytest.approx(0.36)
    assert characteriser.loads(cell("x2"))[-1] == pytest.approx(92.16)
    assert characteriser.loads(cell("x3"))[-1] == pytest.approx(92.16)


# REFINEMENT AXIS
def table_of(function):
    return np.array([[function(s, l) for l in LOADS] for s in SLEWS])


@pytest.mark.parametrize("i, j", [(0, 0), (3, 2), (2, 1)])
def test_curved_load_axis_alone_gets_a_point(i, j):
    table = table_of(lambda s, l: 3.0 * s + 40.0 * l * l)
    assert nldm.refine_axes(table, SLEWS, LOADS, i, j) == ["load"]


@pytest.mark.parametrize("i, j", [(0, 0), (3, 2)])
def test_curved_slew_axis_alone_gets_a_point(i, j):
    table = table_of(lambda s, l: 0.5 * s * s + 7.0 * l)
    assert nldm.refine_axes(table, SLEWS, LOADS, i, j) == ["slew"]


def test_both_axes_when_both_curve_alike():
    table = table_of(lambda s, l: (s / 16.0) ** 2 + (l / 1.44) ** 2)
    assert nldm.refine_axes(table, SLEWS, LOADS, 3, 2) == ["slew", "load"]


def test_two_point_axis_is_always_refined():
    table = table_of(lambda s, l: 3.0 * s + 2.0 * l)[:, :2]
    assert "load" in nldm.refine_axes(table, SLEWS, LOADS[:2], 1, 0)


# INTERPOLATION
GRID_SLEWS = [1.0, 2.0, 5.0]
GRID_LOADS = [10.0, 20.0, 40.0]
GRID = np.array([[1.0, 2.0, 4.0], [3.0, 7.0, 13.0], [5.0, 11.0, 29.0]])


@pytest.mark.parametrize("slew, load, value", [
    (4.0, 35.0, (7.0 * 1 * 1 + 13.0 * 1 * 3 + 11.0 * 2 * 1 + 29.0 * 2 * 3) / 12),   # last interval of both axes
    (1.5, 12.0, 0.5 * 0.8 * 1.0 + 0.5 * 0.2 * 2.0 + 0.5 * 0.8 * 3.0 + 0.5 * 0.2 * 7.0),
    (3.5, 10.0, 0.5 * 3.0 + 0.5 * 5.0),                                               # off grid in slew only
    (2.0, 30.0, 0.5 * 7.0 + 0.5 * 13.0),                                              # off grid in load only
    (5.0, 40.0, 29.0),
    (1.0, 10.0, 1.0),
])
def test_bilinear_value_by_hand_on_unequal_corners(slew, load, value):
    assert nldm.interpolate(GRID, GRID_SLEWS, GRID_LOADS, slew, load) == pytest.approx(value)


def test_cell_centre_is_the_mean_of_its_corners():
    centre = nldm.interpolate(GRID, GRID_SLEWS, GRID_LOADS, 3.5, 30.0)
    assert centre == pytest.approx((7.0 + 13.0 + 11.0 + 29.0) / 4)


@pytest.mark.parametrize("slew, load", [(0.99, 20.0), (5.01, 20.0), (2.0, 9.99), (2.0, 40.01)])
def test_point_outside_the_index_is_refused(slew, load):
    with pytest.raises(nldm.CharacterisationError, match="outside"):
        nldm.interpolate(GRID, GRID_SLEWS, GRID_LOADS, slew, load)


# THRESHOLDS AND RAMP
def header(**changes):
    values = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
              "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
              "slew_lower_threshold_pct_rise": 10.0, "slew_lower_threshold_pct_fall": 10.0,
              "slew_upper_threshold_pct_rise": 90.0, "slew_upper_threshold_pct_fall": 90.0}
    values.update(changes)
    return values


def test_ramp_spans_the_slew_thresholds():
    share = nldm.thresholds(header())
    assert nldm.ramp_ps(20.0, share, 1.0) == pytest.approx(25.0)


def test_derate_by_hand_on_a_header_at_20_80():
    """A library slew times the derate is the time between the slew thresholds, both ways."""
    derated = kit_module.parse_header((ROOT / "tests" / "cases" / "header_derate.lib").read_text())
    assert derated["slew_derate_from_library"] == 0.5
    share = nldm.thresholds(derated)
    assert nldm.ramp_ps(20.0, share, 0.5) == pytest.approx(20.0 * 0.5 / 0.6)
    assert nldm.transition_ps(10e-12, 0.5) == pytest.approx(20.0)
    assert nldm.transition_ps(10e-12, 1.0) == pytest.approx(10.0)


@pytest.mark.parametrize("key", ["input_threshold_pct_fall", "output_threshold_pct_rise",
                                 "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise"])
def test_unequal_delay_or_slew_thresholds_are_refused(key):
    with pytest.raises(nldm.CharacterisationError):
        nldm.thresholds(header(**{key: 40.0}))


# A waveform whose 10%, 30%, 70% and 90% points lie at 0.2, 0.4, 0.8 and 1.2 of its time
SKEWED = [[0.0, 0.0], [0.2, 0.1], [0.4, 0.3], [0.5, 0.5], [0.8, 0.7], [1.2, 0.9], [2.0, 1.0]]


def test_written_header_by_hand():
    written = nldm.written_header(header(slew_derate_from_library=1.0), {"share": [0.1, 0.9]}, SKEWED)
    assert written["slew_derate_from_library"] == pytest.approx(1.0)
    written = nldm.written_header(header(slew_derate_from_library=1.0), {"share": [0.3, 0.7]}, SKEWED)
    # 30% at 0.4 and 70% at 0.8 of the skewed waveform, whose 10-90% time is 1.0
    assert written["slew_derate_from_library"] == pytest.approx(0.4)
    for edge in ("rise", "fall"):
        assert (written[f"slew_lower_threshold_pct_{edge}"], written[f"slew_upper_threshold_pct_{edge}"]) == (30.0, 70.0)
    assert written["input_threshold_pct_rise"] == 50.0


@pytest.mark.parametrize("share", [[0.1, 0.5], [0.3, 0.8], [0.25, 0.7]])
def test_written_header_refuses_shares_off_the_middle(share):
    with pytest.raises(nldm.CharacterisationError, match="do not lie evenly about the middle"):
        nldm.written_header(header(slew_derate_from_library=1.0), {"share": share}, SKEWED)


def test_written_header_without_a_transition_setting_is_the_kit_s():
    kit_header = header(slew_derate_from_library=1.0)
    assert nldm.written_header(kit_header, None, SKEWED) == kit_header


@pytest.mark.parametrize("waveform, derate", [(SKEWED, 0.4), (nldm.RAMP, 0.5)])
def test_ramp_of_a_written_header_is_that_of_the_index_slew(waveform, derate):
    """With the written derate, an index slew is the 10-90% time of its edge, so the ramp is the slew over 0.8."""
    written = nldm.written_header(header(slew_derate_from_library=1.0), {"share": [0.3, 0.7]}, waveform)
    assert written["slew_derate_from_library"] == pytest.approx(derate)
    share = nldm.thresholds(written)
    assert nldm.ramp_ps(20.0, share, written["slew_derate_from_library"], waveform) == pytest.approx(25.0)


def test_ramp_of_a_shifted_derate_by_hand():
    # 20 ps at a derate of 0.6 is 12 ps from 30% to 70%, which the skewed waveform covers in 0.4 of its 10-90% time
    share = nldm.thresholds(header(**{f"slew_{level}_threshold_pct_{edge}": value for edge in ("rise", "fall")
                                      for level, value in (("lower", 30.0), ("upper", 70.0))}))
    assert nldm.ramp_ps(20.0, share, 0.6, SKEWED) == pytest.approx(12.0 / 0.4 / 0.8)


# FIGURES
def test_supply_energy_by_hand():
    value = {"start": 2e-11, "window_a": 1e-9, "window_b": 1e-9, "cross_a": 5e-10, "cross_b": 3e-10,
             "idle_a": -1e-7, "idle_b": -3e-7, "charge_vdd_a": -2e-15, "charge_vdd_b": -1e-15}
    leakage_a = 1e-7 * (5e-10 - 2e-11) + 3e-7 * (1.02e-9 - 5e-10)
    leakage_b = 3e-7 * (3e-10 - 2e-11) + 1e-7 * (1.02e-9 - 3e-10)
    assert nldm.supply_energy_fj(value, "a", 0.7) == pytest.approx((2e-15 - leakage_a) * 0.7e15)
    assert nldm.supply_energy_fj(value, "b", 0.7) == pytest.approx((1e-15 - leakage_b) * 0.7e15)


@pytest.mark.parametrize("threshold, swing", [((0.6, 0.5), (1.0, 0.9)), ((1.0, 0.9), (0.6, 0.5))])
def test_written_capacitance_is_the_mean_by_hand(threshold, swing):
    assert nldm.written_capacitance(threshold, swing, "case") == pytest.approx((0.8, 0.7))


@pytest.mark.parametrize("threshold, swing, edge", [
    ((float("nan"), 0.5), (1.0, 0.9), "rise"),
    ((0.6, 0.5), (1.0, float("inf")), "fall"),
    ((0.0, 0.5), (1.0, 0.9), "rise"),
    ((0.6, 0.5), (1.0, -0.9), "fall"),
])
def test_written_capacitance_refuses_garbled_charges(threshold, swing, edge):
    with pytest.raises(nldm.CharacterisationError, match=f"case: {edge} capacitance"):
        nldm.written_capacitance(threshold, swing, "case")


def test_capacitance_and_leakage_units():
    assert nldm.input_capacitance_ff(-0.7e-15, 0.7) == pytest.approx(1.0)
    assert nldm.leakage_pw(-1e-10, 0.7) == pytest.approx(70.0)


# DEFAULT GROUP
def default_of(first, second):
    arc = arcs.derive("A ^ B", ["A", "B"])[0]
    result = nldm.CellResult(Cell("X", "XOR2", "xp5", "SL", "A ^ B", ["A", "B"], "Y"), [arc], [1.0, 2.0], [1.0, 2.0])
    for state, values in zip(arc.states, (first, second)):
        result.tables[("A", state.label())] = nldm.ArcTables(*[np.array(v, dtype=float) for v in values])
    return result.default("A")


def tables(delay, transition):
    energy = [[0.0, 0.0], [0.0, 0.0]]
    return (delay, delay, transition, transition, energy, energy)


@pytest.mark.parametrize("order", [0, 1])
def test_default_takes_largest_delay_and_transition_in_either_order(order):
    slow = tables([[5.0, 9.0], [2.0, 4.0]], [[1.0, 8.0], [3.0, 3.0]])
    fast = tables([[4.0, 10.0], [3.0, 1.0]], [[2.0, 7.0], [1.0, 6.0]])
    pair = (slow, fast) if order == 0 else (fast, slow)
    merged = default_of(*pair)
    assert merged.cell_rise.tolist() == [[5.0, 10.0], [3.0, 4.0]]
    assert merged.rise_transition.tolist() == [[2.0, 8.0], [3.0, 6.0]]


# PIN CAPACITANCE BAND
@pytest.mark.parametrize("ratio, inside", [(0.499, False), (0.501, True), (1.049, True), (1.051, False)])
def test_capacitance_band_limits_on_either_edge(ratio, inside):
    for capacitance in ({"A": (ratio, 0.8)}, {"A": (0.8, ratio)}):
        problems = nldm.capacitance_problems("INVx2_ASAP7_75t_R", capacitance, {"A": (1.0, 1.0)}, "tt_0p70v")
        assert (problems == []) == inside, capacitance
        if not inside:
            assert "tt_0p70v/INVx2_ASAP7_75t_R/A" in problems[0] and "of the charge over the swing" in problems[0]


@pytest.mark.parametrize("capacitance, swing, message", [
    ({"A": (0.8, 0.8)}, {"B": (1.0, 1.0)}, "have a capacitance, but pins"),
    ({"A": (0.8, 0.8)}, {"A": (0.0, 1.0)}, "against a charge over the swing of 0"),
    ({"A": (float("nan"), 0.8)}, {"A": (1.0, 1.0)}, "rise capacitance nan"),
], ids=["other pins", "no swing charge", "nan"])
def test_capacitance_band_refuses_garbled_figures(capacitance, swing, message):
    with pytest.raises(nldm.CharacterisationError, match=message):
        nldm.capacitance_problems("INVx2_ASAP7_75t_R", capacitance, swing, "tt_0p70v")


# LAST INDEX AND STAGE SLEW
class SlewRunner:
    """Stands in for ngspice: each arc job is its input slew and load, and its output slew is rule(slew, load)."""

    def __init__(self, rule, derate):
        self.rule = rule
        self.derate = derate
        self.probes = []

    def run(self, step, jobs):
        self.probes.append([slew for slew, _ in jobs])
        return [{"slew_a": self.rule(slew, load) * self.derate * 1e-12,
                 "slew_b": self.rule(slew, load) * self.derate * 1e-12} for slew, load in jobs]


def probing(kit, grids, corner, rule, rounds=6):
    rules = {**grids, "slew": {**grids["slew"], "last_rounds": rounds}}
    characteriser = nldm.Characteriser(kit, corner, None, rules)
    characteriser.runner = SlewRunner(rule, characteriser.derate(kit.cell("INVx2", "R")))
    characteriser.arc_job = lambda cell, arc, state, slew, load: (slew, load)
    return characteriser


def test_last_index_is_probed_until_its_output_slews_lie_inside_it(kit, grids, corner):
    """Output slew of 100 ps plus 0.5 of the input at the largest load: each probe moves the last index out to
    1.25 times the slew found there, until the slew at the last index lies inside it."""
    characteriser = probing(kit, grids, corner, lambda slew, load: 100.0 + 0.5 * slew if load > 1 else 5.0)
    smallest, largest = characteriser.prepass([kit.cell("INVx2", "R")])["R"]
    last = characteriser.slew_index(smallest, largest)[-1]
    assert 100.0 + 0.5 * last <= last
    lasts = [probes[0] for probes in characteriser.runner.probes[1:]]
    assert lasts == sorted(lasts) and len(lasts) >= 2
    assert largest == pytest.approx(100.0 + 0.5 * lasts[-2], rel=1e-6)


def test_last_index_that_never_holds_its_output_slews_fails(kit, grids, corner):
    characteriser = probing(kit, grids, corner, lambda slew, load: 1.5 * slew + 10.0, rounds=3)
    with pytest.raises(nldm.CharacterisationError, match="flavour R still lay past it after 3 probes"):
        characteriser.prepass([kit.cell("INVx2", "R")])
    assert len(characteriser.runner.probes) == 1 + 3


def test_stage_slew_by_hand(kit, grids):
    corner = nldm.Corner("tt_0p30v", "TT", 0.30, 25.0, {"*": (60.0, 40.0)}, slew=120.0,
                         stages={"R": 500.0, "L": 120.0, "SL": 48.0})
    characteriser = nldm.Characteriser(kit, corner, None, grids)
    assert characteriser.stage_slew("SL") == pytest.approx(48.0)
    assert characteriser.stage_slew("R") == pytest.approx(500.0)


@pytest.mark.parametrize("slew, stages", [(None, {"R": 500.0, "L": 120.0}), (120.0, {"R": 500.0}),
                                          (120.0, {"L": 120.0})])
def test_stage_slew_without_its_figures_fails(kit, grids, slew, stages):
    corner = nldm.Corner("tt_0p30v", "TT", 0.30, 25.0, {"*": (60.0, 40.0)}, slew=slew, stages=stages)
    with pytest.raises(nldm.CharacterisationError, match="no fanout-of-four slew of flavour R"):
        nldm.Characteriser(kit, corner, None, grids).stage_slew("R")
