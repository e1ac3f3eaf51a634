import math

import numpy as np
import pytest

from conftest import ROOT, bench_summary
from glimmerdelay import dma, flow, settings, spice, variation
from glimmerdelay.dma import Array, DmaError

CONFIG = settings.read(ROOT / "config" / "dma.toml", "dma")


def nodal(g, matrix):
    """Conductance between the terminals of an array by nodal analysis, a second route to the closed forms.

    Node 0 is the left terminal, node 1 the right one, and each row has its own internal nodes. In the matrix
    state the internal nodes of one column boundary are joined into one node.
    """
    n, m = g.shape
    index = {}

    def node(row, boundary):
        if boundary == 0:
            return 0
        if boundary == m:
            return 1
        key = (0 if matrix else row, boundary)
        return index.setdefault(key, 2 + len(index))

    edges = [(node(row, column), node(row, column + 1), g[row, column]) for row in range(n) for column in range(m)]
    size = 2 + len(index)
    laplacian = np.zeros((size, size))
    for a, b, value in edges:
        laplacian[a, a] += value
        laplacian[b, b] += value
        laplacian[a, b] -= value
        laplacian[b, a] -= value
    # Left terminal at 1 V, right at 0 V: solve the internal nodes, then take the current out of the left one
    inner = laplacian[2:, 2:]
    voltages = np.linalg.solve(inner, -laplacian[2:, 0])
    return laplacian[0, 0] + laplacian[0, 2:] @ voltages


# EXACT NETWORK
def test_conductances_by_hand_on_a_two_by_three_array():
    g = np.array([[1.0, 2.0, 4.0], [3.0, 5.0, 6.0]])
    on, off = dma.conductances(g)
    # Matrix state: columns 4, 7 and 10 in series. Parallel state: rows 1/(1 + 1/2 + 1/4) and 1/(1/3 + 1/5 + 1/6)
    assert on == pytest.approx(1 / (1 / 4 + 1 / 7 + 1 / 10), rel=1e-12)
    assert off == pytest.approx(4 / 7 + 1 / (1 / 3 + 1 / 5 + 1 / 6), rel=1e-12)


def test_conductances_against_nodal_analysis():
    g = variation.generator(5, "nodal").uniform(0.5, 2.0, (5, 4))
    on, off = dma.conductances(g)
    assert on == pytest.approx(nodal(g, True), rel=1e-12)
    assert off == pytest.approx(nodal(g, False), rel=1e-12)


@pytest.mark.parametrize("g", [np.ones((1, 3)), np.ones(4), np.array([[1.0, 0.0], [1.0, 1.0]]),
                               np.array([[1.0, math.nan], [1.0, 1.0]])])
def test_conductances_refuse_a_short_or_bad_array(g):
    with pytest.raises(DmaError):
        dma.conductances(g)


def test_branches_put_the_resistor_in_series():
    assert dma.branches(np.array([1e-4]), np.array([100.0]))[0] == pytest.approx(1 / (1e4 + 100), rel=1e-12)
    assert dma.branches(np.array([2e-4])) == pytest.approx([2e-4])


# ESTIMATORS
@pytest.mark.parametrize("n, m", [(21, 21), (7, 13), (13, 7)])
def test_uniform_array_gives_g0_exactly_and_the_printed_form_high(n, m):
    g0 = 3e-5
    on, off = dma.conductances(np.full((n, m), g0))
    found = dma.estimate(on, off, Array(n, m))
    assert found.g0 == pytest.approx(g0, rel=1e-12)
    assert found.sigma == pytest.approx(0.0, abs=1e-6 * g0)
    assert found.printed_g0 / g0 == pytest.approx((n - 1 / m) / (n - 1), rel=1e-12)


def test_printed_form_is_4p8_percent_high_on_21_by_21():
    assert 100 * dma.printed_uniform(Array(21, 21)) == pytest.approx(4.7619, abs=1e-4)


def test_expansion_is_second_order():
    """G_on and G_off against their second-order expansions: the residual falls at least six times when s halves,
    as a third-order remainder does, where a wrong second-order term would leave a fall of four."""
    n, m = 7, 13
    pattern = variation.generator(2, "expansion").standard_normal((n, m))
    residuals = []
    for s in (0.02, 0.01):
        d = s * pattern
        on, off = dma.conductances(1 + d)
        mean = d.mean()
        squares = (d**2).mean()
        rows = (d.mean(axis=1) ** 2).mean()
        columns = (d.mean(axis=0) ** 2).mean()
        expanded_on = n / m * (1 + mean - columns + mean**2)
        expanded_off = n / m * (1 + mean - squares + rows)
        residuals.append((abs(on - expanded_on), abs(off - expanded_off)))
    for coarse, fine in zip(*residuals):
        assert coarse / fine > 6


# Listed in signoff/pending: this draw of the 13 x 7 array is past the 99.9th percentile of its sigma error
OUTLIER = pytest.mark.xfail(strict=True, reason="sigma error -15.9% against a bound of 14.1%; 4 in 10,000 draws "
                                                "go that far")


@pytest.mark.parametrize("n, m, name", [(n, m, name) for n, m in ((21, 21), (7, 13)) for name in dma.BOUNDED]
                         + [(13, 7, "g0"), pytest.param(13, 7, "sigma", marks=OUTLIER), (13, 7, "interaction")])
def test_estimators_on_the_exact_network_within_the_recorded_bounds(n, m, name):
    array = Array(n, m)
    g = 2e-4 * (1 + 0.05 * variation.generator(9, f"exact/{array.name}").standard_normal((n, m)))
    on, off = dma.conductances(g)
    found = dma.errors(dma.estimate(on, off, array), dma.population(g))
    limit = dma.bound(CONFIG["bounds"], array.name, 0.05, name)
    assert abs(100 * found[name]) <= limit, f"{name} error {100 * found[name]:+.3f}% against a bound of {limit}%"


def test_estimators_by_hand_on_a_two_by_three_array():
    """G_on = 140/69 and G_off = 2 from the conductances of the hand test of the exact network, then
    g0 = 3 (2 G_on - G_off) / 2 = 71/23 and sigma^2 = 9 g0 (G_on - G_off) / 2 = 639/1587."""
    g = np.array([[1.0, 2.0, 4.0], [3.0, 5.0, 6.0]])
    on, off = dma.conductances(g)
    assert (on, off) == (pytest.approx(140 / 69, rel=1e-12), pytest.approx(2.0, rel=1e-12))
    found = dma.estimate(on, off, Array(2, 3))
    assert found.g0 == pytest.approx(71 / 23, rel=1e-12)
    assert found.sigma == pytest.approx(math.sqrt(639 / 1587), rel=1e-12)
    # The printed equation (1): (m n G_on - G_off) / (n (n - 1)) = (840/69 - 2) / 2
    assert found.printed_g0 == pytest.approx((840 / 69 - 2) / 2, rel=1e-12)


@pytest.mark.parametrize("text", CONFIG["estimators"]["arrays"])
@pytest.mark.parametrize("relative", [0.025, 0.05])
def test_mean_g0_error_over_the_bound_draws_is_zero(text, relative):
    """The g0 estimator is exact to second order, so its error is odd in the deviations and its mean over normal
    draws vanishes up to an s^4 term. At s = 0.1 that term is already seven standard errors of 10,000 draws on
    21x21, so only the two smaller deviations are taken. An estimator that drops G_off is off by
    -s^2 (m - 1) / (n m) on average, hundreds of standard errors here."""
    run = CONFIG["bounds_run"]
    errors = dma.error_draws(dma.size(text), relative, run["draws"], run["seed"])["g0"]
    standard = errors.std(ddof=1) / math.sqrt(len(errors))
    assert abs(errors.mean()) < 4 * standard, f"mean g0 error {errors.mean():.3e}, standard error {standard:.3e}"


def test_exchanged_m_and_n_fail_on_a_non_square_array_only():
    g = np.full((7, 13), 1e-4)
    on, off = dma.conductances(g)
    assert dma.estimate(on, off, Array(7, 13)).g0 == pytest.approx(1e-4, rel=1e-12)
    assert dma.estimate(on, off, Array(13, 7)).g0 == pytest.approx(1e-4 * 49 / 169, rel=1e-12)
    square = dma.conductances(np.full((21, 21), 1e-4))
    assert dma.estimate(*square, Array(21, 21)).g0 == pytest.approx(1e-4, rel=1e-12)


@pytest.mark.parametrize("on, off", [(1.0, 1.1), (math.nan, 1.0), (1.0, 0.0), (math.inf, 1.0)])
def test_estimate_refuses_what_gives_no_deviation(on, off):
    with pytest.raises(DmaError):
        dma.estimate(on, off, Array(7, 13))


def test_population_uses_the_sample_deviation():
    found = dma.population(np.array([[1.0, 2.0], [3.0, 4.0]]))
    assert found.mean == 2.5
    assert found.sigma == pytest.approx(math.sqrt(5 / 3), rel=1e-12)
    # Rows and columns explain this array whole, so nothing is left for the residual
    assert found.interaction == pytest.approx(0.0, abs=1e-12)


def test_residual_deviation_by_hand():
    # Row means 2.2 and 2.8, column means 1.5, 3.5 and 2.5, grand mean 2.5. The residuals are 0.4, -0.2, -0.2
    # in the first row and their negatives in the second, over (n - 1)(m - 1) = 2 degrees of freedom.
    g = np.array([[1.6, 3.0, 2.0], [1.4, 4.0, 3.0]])
    assert dma.population(g).interaction == pytest.approx(math.sqrt((2 * 0.4**2 + 4 * 0.2**2) / 2), rel=1e-12)


def test_estimate_sees_the_residual_and_not_a_column_gradient():
    base = 1 + 0.02 * variation.generator(4, "gradient").standard_normal((7, 13))
    graded = base * (1 + 0.05 * np.linspace(-1, 1, 13))[None, :]
    for g in (base, graded):
        on, off = dma.conductances(g)
        found = dma.errors(dma.estimate(on, off, Array(7, 13)), dma.population(g))
        assert abs(found["interaction"]) < 0.02
    on, off = dma.conductances(graded)
    assert dma.errors(dma.estimate(on, off, Array(7, 13)), dma.population(graded))["sigma"] < -0.4


def test_terminal_weighting_cancels_a_shunt_along_a_chain():
    """One chain of 21 unit conductances with a shunt of 1e-4 to ground at every inner node, solved by nodes."""
    m, shunt = 21, 1e-4
    size = m - 1
    laplacian = np.zeros((size, size))
    for node in range(size):
        laplacian[node, node] = 2 + shunt
        if node:
            laplacian[node, node - 1] = laplacian[node - 1, node] = -1
    voltages = np.linalg.solve(laplacian, np.eye(size)[0])
    left, right = 1 - voltages[0], voltages[-1]
    true = 1 / m
    assert abs(left - true) > 30 * abs((left + 2 * right) / 3 - true)
    assert abs(right - true) > 15 * abs((left + 2 * right) / 3 - true)


# BOUNDS
def test_recorded_bounds_are_those_of_the_command():
    _, current = flow.dma_bounds(ROOT / "config" / "dma.toml")
    assert current, "config/dma.toml does not hold the bounds that dma-bounds computes; run it with --write"


def test_bounds_match_the_planning_figures():
    """The planning figures at s = 0.1 and the 95th percentile come from the architecture's section on the device
    matrix array, not from this code, so a fault that reaches both the estimator and the bounds written from it
    still fails here. They are a g0 error below 0.1% and a sigma error of about 3% for 21x21, and about 8.5% in
    sigma for 7x13, taken here within 10%. No planning figure is given for the g0 error of 7x13 or for 13x7."""
    def at(name, key):
        table = CONFIG["bounds"][name]
        return table[key][table["relative"].index(0.1)]

    assert at("21x21", "g0_p95_percent") < 0.1
    assert 2.7 < at("21x21", "sigma_p95_percent") < 3.3
    assert 7.65 < at("7x13", "sigma_p95_percent") < 9.35


@pytest.mark.parametrize("relative, expected", [(0.01, 1.0), (0.025, 1.0), (0.0251, 3.0), (0.07, 3.0), (0.1, 3.0)])
def test_bound_is_the_largest_up_to_the_next_tabulated_deviation(relative, expected):
    bounds = {"7x13": {"relative": [0.025, 0.05, 0.1], "g0_percent": [1.0, 3.0, 2.0], "sigma_percent": [5, 6, 7]}}
    assert dma.bound(bounds, "7x13", relative, "g0") == expected
    reversed_order = {"7x13": dict(bounds["7x13"], g0_percent=[3.0, 1.0, 2.0])}
    assert dma.bound(reversed_order, "7x13", relative, "g0") == 3.0


def test_bound_past_the_table_is_none():
    bounds = {"7x13": {"relative": [0.05, 0.1], "g0_percent": [1.0, 2.0], "sigma_percent": [5, 6]}}
    assert dma.bound(bounds, "7x13", 0.1001, "sigma") is None
    with pytest.raises(DmaError):
        dma.bound(bounds, "21x21", 0.01, "g0")


@pytest.mark.parametrize("relative", [0.0, -0.1, 0.2, math.nan])
def test_bounds_refuse_a_deviation_outside_the_drawn_range(relative):
    with pytest.raises(DmaError):
        dma.error_draws(Array(3, 3), relative, 10, 1)


def test_bounds_refuse_a_quantile_outside_range():
    for quantile in (49.9, 100):
        with pytest.raises(DmaError):
            dma.bounds(Array(3, 3), 0.05, 10, 1, quantile)


def test_with_bounds_needs_the_marker():
    assert dma.with_bounds("a = 1\n# BOUNDS\nold\n", "new\n") == "a = 1\nnew\n"
    with pytest.raises(DmaError):
        dma.with_bounds("a = 1\n", "new\n")


# GATES
def estimator_run(**changes):
    run = {"label": "estimators/7x13/n_R/0.8V/ideal", "group": "estimators", "array": "7x13", "switch": None,
           "varied": True, "spread_percent": 0.0, "population_relative": 0.04, "estimate": {"g0": 1.0},
           "dc_on_ppm": 10.0, "dc_off_ppm": -10.0, "error_percent": {"g0": 0.01, "sigma": 2.0, "interaction": 0.1},
           "g_on": 1.0, "g_off": 0.9, "dc_difference_percent": 0.01, "network_on_ppm": 5.0, "network_off_ppm": -5.0}
    run.update(changes)
    return run


def switch_run(**changes):
    ratio = CONFIG["switch"]["ratio"]
    run = {"label": "switches/x", "group": "switches", "switch": CONFIG["switches"]["kinds"][0], "varied": True,
           "spread_percent": 0.0, "ratio_on": ratio, "ratio_off": ratio * 10}
    run.update(changes)
    return run


def hand_run(**changes):
    limit = CONFIG["hand"]["ppm"]
    run = {"label": "hand/x", "group": "hand", "switch": None, "varied": False, "spread_percent": 0.0,
           "hand_on_ppm": limit, "hand_off_ppm": -limit, "network_on_ppm": 0.0, "network_off_ppm": 0.0,
           "dc_on_ppm": 1.0, "dc_off_ppm": 1.0}
    run.update(changes)
    return run


def test_clean_runs_have_no_miss():
    assert dma.misses(CONFIG, [estimator_run(), switch_run(), hand_run()]) == []


@pytest.mark.parametrize("name", ["g0", "sigma", "interaction"])
@pytest.mark.parametrize("sign", [1, -1])
def test_error_just_past_its_bound_is_a_miss(name, sign):
    limit = dma.bound(CONFIG["bounds"], "7x13", 0.04, name)
    errors = {"g0": 0.0, "sigma": 0.0, "interaction": 0.0}
    errors[name] = sign * limit * 0.999
    assert dma.misses(CONFIG, [estimator_run(error_percent=dict(errors))]) == []
    errors[name] = sign * limit * 1.001
    found = dma.misses(CONFIG, [estimator_run(error_percent=dict(errors))])
    assert len(found) == 1 and f"{name} error" in found[0]


def test_population_past_the_small_deviation_limit_is_a_miss():
    most = CONFIG["estimators"]["relative_most"]
    assert dma.misses(CONFIG, [estimator_run(population_relative=most)]) == []
    found = dma.misses(CONFIG, [estimator_run(population_relative=most * 1.001)])
    assert len(found) == 1 and "population relative deviation" in found[0]


@pytest.mark.parametrize("key, limit", [("dc_on_ppm", "dc_ppm"), ("dc_off_ppm", "dc_ppm"),
                                        ("dc_difference_percent", "dc_difference_percent"),
                                        ("network_on_ppm", "network_ppm"), ("network_off_ppm", "network_ppm")])
def test_dc_and_network_checks_just_past_their_bounds_are_misses(key, limit):
    limit = CONFIG["measure"][limit]
    run = hand_run if key.startswith("dc_o") else estimator_run
    assert dma.misses(CONFIG, [run(**{key: -limit})]) == []
    assert len(dma.misses(CONFIG, [run(**{key: limit * 1.001})])) == 1
    assert len(dma.misses(CONFIG, [run(**{key: -limit * 1.001})])) == 1


@pytest.mark.parametrize("state", ["on", "off"])
def test_dc_check_of_an_estimator_run_is_held_to_its_g0_bound(state):
    """A DC check that agrees with AC only to the 1000 ppm of dc_ppm could not back a g0 figure bound at a few
    tens of ppm."""
    limit = 1e4 * dma.bound(CONFIG["bounds"], "7x13", 0.04, "g0")
    assert limit < CONFIG["measure"]["dc_ppm"]
    assert dma.misses(CONFIG, [estimator_run(**{f"dc_{state}_ppm": -limit * 0.999})]) == []
    found = dma.misses(CONFIG, [estimator_run(**{f"dc_{state}_ppm": limit * 1.001})])
    assert len(found) == 1 and "g0 bound" in found[0]


def test_dc_g_on_at_or_below_dc_g_off_is_a_miss():
    """21x21 at 0.80 V: G_on - G_off is about 330 ppm of G, so a DC G_on 500 ppm low puts it below G_off."""
    found = dma.misses(CONFIG, [estimator_run(dc_difference_percent=-100 * 500 / 330)])
    assert any("at or below G_off" in line for line in found)
    assert any("G_on - G_off of the DC check" in line for line in found)
    assert any("at or below G_off" in line for line in dma.misses(CONFIG, [estimator_run(dc_difference_percent=-100)]))


def test_dc_difference_missing_from_a_varied_run_is_a_miss():
    assert len(dma.misses(CONFIG, [estimator_run(dc_difference_percent=None)])) == 1
    assert len(dma.misses(CONFIG, [{key: value for key, value in estimator_run().items()
                                    if key != "dc_difference_percent"}])) == 1


def test_dc_difference_does_not_gate_a_uniform_run():
    assert dma.misses(CONFIG, [hand_run()]) == []


@pytest.mark.parametrize("run, key", [
    (estimator_run, "dc_on_ppm"), (estimator_run, "dc_off_ppm"), (estimator_run, "dc_difference_percent"),
    (estimator_run, "network_on_ppm"), (estimator_run, "network_off_ppm"), (estimator_run, "population_relative"),
    (hand_run, "hand_on_ppm"), (hand_run, "hand_off_ppm"), (hand_run, "dc_on_ppm"), (hand_run, "network_off_ppm"),
    (switch_run, "ratio_on"), (switch_run, "ratio_off"),
])
def test_nan_figure_is_a_miss(run, key):
    assert dma.misses(CONFIG, [run(**{key: math.nan})])


@pytest.mark.parametrize("name", ["g0", "sigma", "interaction"])
def test_nan_error_is_a_miss(name):
    errors = {"g0": 0.0, "sigma": 0.0, "interaction": 0.0, name: math.nan}
    assert dma.misses(CONFIG, [estimator_run(error_percent=errors)])


def test_switch_ratio_just_below_its_bound_is_a_miss():
    ratio = CONFIG["switch"]["ratio"]
    assert dma.misses(CONFIG, [switch_run()]) == []
    for state in ("on", "off"):
        assert len(dma.misses(CONFIG, [switch_run(**{f"ratio_{state}": ratio * 0.999})])) == 1


def test_hand_value_just_past_its_bound_is_a_miss():
    limit = CONFIG["hand"]["ppm"]
    assert len(dma.misses(CONFIG, [hand_run(hand_off_ppm=-limit * 1.001)])) == 1
    assert len(dma.misses(CONFIG, [hand_run(hand_on_ppm=limit * 1.001)])) == 1


def test_hand_value_missing_from_the_uniform_run_is_a_miss():
    assert len(dma.misses(CONFIG, [hand_run(hand_on_ppm=None)])) == 1


# RESISTORS
def test_resistors_are_uniform_with_the_asked_deviation():
    array = Array(21, 21)
    found = dma.resistances(1, array, 100.0, 0.3)
    assert found.shape == (21, 21)
    assert found.mean() == pytest.approx(100.0, rel=0.02)
    assert found.std() == pytest.approx(30.0, rel=0.1)
    half = math.sqrt(3) * 30.0
    assert found.min() >= 100 - half and found.max() <= 100 + half


def test_resistor_cases_scale_the_same_draws():
    array = Array(7, 13)
    narrow, wide = dma.resistances(1, array, 70.0, 0.1), dma.resistances(1, array, 100.0, 0.3)
    assert (narrow / 70 - 1) * 3 == pytest.approx(wide / 100 - 1, abs=1e-12)
    assert (dma.resistances(1, array, 100.0, 0.0) == 100.0).all()


@pytest.mark.parametrize("spread", [-0.001, 1.001, 0.5774, math.nan, True])
def test_resistor_spread_outside_range_fails(spread):
    with pytest.raises(DmaError):
        dma.resistances(1, Array(3, 3), 100.0, spread)


def test_resistor_spread_just_inside_the_positive_limit_passes():
    found = dma.resistances(1, Array(5, 5), 100.0, 0.5773)
    assert (found > 0).all()


@pytest.mark.parametrize("mean", [0.0, -70.0, math.inf])
def test_resistor_mean_must_be_positive(mean):
    with pytest.raises(DmaError):
        dma.resistances(1, Array(3, 3), mean, 0.1)


# ARRAY SIZES
@pytest.mark.parametrize("text, n, m", [("21x21", 21, 21), ("7x13", 7, 13), ("13x7", 13, 7), ("2x2", 2, 2)])
def test_size_reads_rows_by_columns(text, n, m):
    array = dma.size(text)
    assert (array.n, array.m, array.name) == (n, m, text)


@pytest.mark.parametrize("text", ["7x", "x13", "7 x 13", "7X13", "7x13x2", "1x13", "7x1", "0x5", "7.5x3", "", None,
                                  713])
def test_garbled_or_missing_size_fails(text):
    with pytest.raises(DmaError):
        dma.size(text)


# NETLIST
def test_netlist_of_an_array_with_resistors_and_ideal_switches():
    array = Array(3, 4)
    text = dma.netlist(array, "nmos_rvt", 1, 2e-8, np.full((3, 4), 100.0))
    lines = text.splitlines()
    duts = [line for line in lines if line.startswith("N")]
    assert len(duts) == 12
    assert len([line for line in lines if line.startswith("RD")]) == 12
    assert len([line for line in lines if line.startswith("RS")]) == (3 - 1) * (4 - 1)
    assert "RD2_1 a d2_1 100" in lines
    assert "N2_1 d2_1 g c2_1 0 nmos_rvt L=2e-08 nfin=1" in lines
    assert "N2_4 d2_4 g b 0 nmos_rvt L=2e-08 nfin=1" in lines
    assert "RS1_3 c1_3 c2_3 {rswitch}" in lines


def test_netlist_with_real_switches_and_no_resistors():
    array = Array(2, 3)
    switch = dma.Switch("pmos_slvt", 140, -1.0, 0.2)
    lines = dma.netlist(array, "nmos_rvt", 1, 2e-8, switch=switch).splitlines()
    assert "N1_1 a g c1_1 0 nmos_rvt L=2e-08 nfin=1" in lines
    assert "NS1_2 c1_2 s c2_2 0 pmos_slvt L=2e-08 nfin=140" in lines
    assert len([line for line in lines if line.startswith("NS")]) == 2


def test_netlist_refuses_resistors_of_another_shape():
    with pytest.raises(DmaError):
        dma.netlist(Array(3, 4), "nmos_rvt", 1, 2e-8, np.full((4, 3), 100.0))


def test_every_dut_draw_has_its_own_name():
    scheme = variation.load()
    found = dma.draws(scheme, Array(21, 21), "nmos_rvt", 1)
    assert len(found) == 441
    assert len({(draw.dvth, draw.dl) for draw in found.values()}) == 441


# READING A RUN
def values(array, **changes):
    found = {dma.gds_name(row, column): 1e-4 for row in range(1, array.n + 1) for column in range(1, array.m + 1)}
    found.update(g_on=1.0, g_on_right=1.0, g_off=0.9, g_off_right=0.9, centre_on=0.0, centre_off=0.0)
    found.update(changes)
    return found


def test_read_takes_the_dc_check_as_a_central_difference():
    array = Array(2, 2)
    point = dma.read(values(array, forward_on=2e-3, reverse_on=-1e-3, forward_off=1e-3, reverse_off=-1e-3),
                     array, 1e-3)
    assert point.dc_on == pytest.approx(1.5, rel=1e-12)
    assert point.dc_off == pytest.approx(1.0, rel=1e-12)


def test_read_weights_the_terminal_conductances():
    array = Array(2, 2)
    point = dma.read(values(array, g_on=1.3, g_on_right=1.0, g_off=0.6, g_off_right=0.9), array)
    assert (point.on, point.off) == (pytest.approx(1.1), pytest.approx(0.8))
    assert (point.on_left, point.on_right, point.off_left, point.off_right) == (1.3, 1.0, 0.6, 0.9)


@pytest.mark.parametrize("value", [0.0, -1e-4, math.nan])
def test_read_refuses_a_gds_that_is_not_positive(value):
    array = Array(2, 2)
    with pytest.raises(DmaError):
        dma.read(values(array, **{dma.gds_name(2, 1): value}), array)


@pytest.mark.parametrize("name", ["g_on", "g_off_right", "centre_on", "forward_off", "switch_on"])
@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_read_refuses_any_value_that_is_not_finite_and_names_the_run(name, value):
    array = Array(2, 2)
    found = values(array, forward_on=1e-3, reverse_on=-1e-3, forward_off=1e-3, reverse_off=-1e-3, switch_on=1.0)
    dma.read(found, array, 1e-3, "estimators/2x2")
    with pytest.raises(DmaError, match=f"estimators/2x2: .*not finite for {name}"):
        dma.read(dict(found, **{name: value}), array, 1e-3, "estimators/2x2")


def test_failed_ac_run_is_an_error(kit, tmp_path):
    array = Array(2, 2)
    text = dma.netlist(array, "nmos_nokit", 1, 2e-8)
    job = dma.job("nokit", kit.models("TT"), 25.0, array, text, 0.5, None, (1e-3, 1e12), 1.0)
    runner = spice.Runner(tmp_path, kit.osdi(), {"dma": 1}, workers=1)
    with pytest.raises(spice.SpiceError):
        runner.run("dma", [job])


# BENCH RUNS
@pytest.fixture(scope="module")
def summary():
    return bench_summary(CONFIG["build"], "the matrix-array bench")


def test_bench_has_no_miss(summary):
    assert summary["misses"] == []


def test_estimator_points_cover_every_array_at_a_small_deviation(summary):
    runs = [run for run in summary["runs"] if run["group"] == "estimators"]
    assert {run["array"] for run in runs} == {"21x21", "7x13", "13x7"}
    for run in runs:
        assert run["population_relative"] <= CONFIG["estimators"]["relative_most"], run["label"]


@pytest.mark.parametrize("array", ["7x13", "13x7", "21x21"])
def test_g0_of_an_array_against_the_known_population(summary, array):
    """Estimates made again from the runs' G_on and G_off, so that a change to the estimators reaches them."""
    shape = dma.size(array)
    runs = [run for run in summary["runs"] if run["group"] == "estimators" and run["array"] == array]
    assert runs
    for run in runs:
        found = dma.estimate(run["g_on"], run["g_off"], shape)
        error = 100 * (found.g0 / run["population_mean"] - 1)
        limit = dma.bound(CONFIG["bounds"], array, run["population_relative"], "g0")
        assert abs(error) <= limit, f"{run['label']}: g0 error {error:+.4f}% against the known population, " \
                                    f"bound {limit}%"


def test_dc_check_agrees_with_ac_on_every_ideal_run(summary):
    checked = [run for run in summary["runs"] if "dc_on_ppm" in run]
    assert len(checked) == len([run for run in summary["runs"] if run["switch"] is None])
    for run in checked:
        assert abs(run["dc_on_ppm"]) <= CONFIG["measure"]["dc_ppm"]
        assert abs(run["dc_off_ppm"]) <= CONFIG["measure"]["dc_ppm"]


def test_ac_conductance_against_the_network_of_the_printed_gds(summary):
    """The printed gds rebuilt into the network gives back G_on and G_off, so gds and G agree in scale and sense."""
    for run in summary["runs"]:
        if run["switch"] is None:
            assert abs(run["network_on_ppm"]) < 100 and abs(run["network_off_ppm"]) < 100, run["label"]


def test_switch_comparison_at_both_gate_voltages(summary):
    rows = {(row["switch"], row["gate"]) for row in summary["switches"]}
    assert rows == {(kind, gate) for kind in CONFIG["switches"]["kinds"] for gate in CONFIG["switches"]["gate"]}


@pytest.fixture(scope="module")
def bench(kit):
    runner = spice.Runner(ROOT / CONFIG["build"], kit.osdi(), {"dma": 4}, workers=2)
    return dma.Bench(CONFIG, kit, runner, variation.load())


def test_g_off_of_a_uniform_array_with_100_ohm_resistors_against_the_hand_value(bench):
    case = next(case for case in bench.cases() if case.group == "hand" and not case.spread)
    assert case.mean_ohm == 100.0 and not case.varied
    point = dma.read(bench.runner.run("dma", [bench.job(case)])[0], case.array, 1e-3)
    g = float(point.gds.mean())
    n, m = case.array.n, case.array.m
    hand = n / (m * (1 / g + 100.0))
    assert point.off == pytest.approx(hand, rel=1e-4), \
        f"G_off {point.off:.6e} S against the hand value {hand:.6e} S with 100 Ohm resistors"
    assert point.on == pytest.approx(1 / (m / (n / (1 / g + 100.0))), rel=1e-4)
    # Without the resistors G_off would be 1.9% higher, more than a hundred times the tolerance
    assert n * g / m > hand * 1.01


def test_switch_figures_against_one_switch_by_hand(kit, summary, tmp_path):
    """The study switch's printed gds against the AC current of one lone switch, and the centre node's drift at
    0.20 V against a ladder worked by hand from that switch's gate current."""
    kind = CONFIG["switches"]["kinds"][0]
    assert kind == "p_SL"
    fins, on = CONFIG["switch"]["nfin"], -CONFIG["switch"]["on"]
    deck = (f"* one switch\n.include {kit.models('TT')}\n.temp 25\nvgate s 0 {on}\nvdrain d 0 dc 0 ac 1\n"
            f"n1 d s 0 0 pmos_slvt L=2e-08 nfin={fins}\n.control\nop\nlet gate = -i(vgate)\nprint gate\n"
            "ac lin 1 1 1\nlet conductance = -real(i(vdrain))\nprint conductance\n.endc\n.end\n")
    runner = spice.Runner(tmp_path, kit.osdi(), {"switch": 1}, workers=1)
    lone = runner.run("switch", [spice.Job("switch", lambda scale: deck, ["gate", "conductance"], retry=False)])[0]
    rows = {row["gate"]: row for row in summary["switches"] if row["switch"] == kind}
    runs = {run["label"]: run for run in summary["runs"]}
    high = runs[rows[max(rows)]["label"]]
    assert high["switch_on"] == pytest.approx(lone["conductance"], rel=1e-3)

    # Each boundary of the matrix state takes the gate current of n - 1 switches, and the m groups of n DUTs form
    # a ladder grounded at both ends, so boundary k sits at I k (m - k) / (2 G) with G the conductance of a group.
    low = runs[rows[min(rows)]["label"]]
    array = dma.size(low["array"])
    current = (array.n - 1) * lone["gate"]
    group = array.n * low["population_mean"]
    boundary = array.m // 2
    hand = current * boundary * (array.m - boundary) / (2 * group)
    assert lone["gate"] < 0 and low["centre_on_mv"] < 0
    assert low["centre_on_mv"] * 1e-3 == pytest.approx(hand, rel=0.3), (low["centre_on_mv"], hand * 1e3)


def test_study_switch_on_the_strongest_duts_comes_within_2_percent_of_ideal(kit):
    """n_SL DUTs at 0.80 V are the strongest of the study, where the switch's gate shunt and finite on-state
    gds weigh most."""
    runner = spice.Runner(ROOT / CONFIG["build"], kit.osdi(), {"dma": 4}, workers=2)
    bench = dma.Bench(CONFIG, kit, runner, variation.load())
    study = CONFIG["switches"]["kinds"][0]
    cases = [dma.Case("switches", dma.size("21x21"), "n_SL", gate, switch) for gate in (0.20, 0.80)
             for switch in (None, study)]
    found = [dma.read(values, case.array) for case, values in zip(cases, runner.run("dma", map(bench.job, cases)))]
    for ideal, real in (found[:2], found[2:]):
        reference = dma.estimate(ideal.on, ideal.off, Array(21, 21)).sigma
        assert dma.estimate(real.on, real.off, Array(21, 21)).sigma == pytest.approx(reference, rel=0.02)


def degrees_of_freedom_taken_as_m_n(run):
    """Residual error of a run had the variance estimator divided by m n in place of (m - 1)(n - 1), and its bound."""
    shape = dma.size(run["array"])
    scale = math.sqrt((shape.m - 1) * (shape.n - 1) / (shape.m * shape.n))
    error = 100 * ((1 + run["error_percent"]["interaction"] / 100) * scale - 1)
    return error, dma.bound(CONFIG["bounds"], run["array"], run["population_relative"], "interaction")


# Listed in signoff/pending: at 0.50 V on 21x21 the estimator is already 2.4% high against the residual, and the
# bound there is that of s = 0.1, so the 4.8% shift of this fault lands at -2.5%, inside it
@pytest.mark.xfail(strict=True, reason="21x21 at 0.50 V: -2.46% against a bound of 3.36%")
def test_residual_bound_catches_the_degrees_of_freedom_taken_as_m_n_on_every_run(summary):
    for run in summary["runs"]:
        if run["group"] == "estimators":
            error, limit = degrees_of_freedom_taken_as_m_n(run)
            assert abs(error) > limit, run["label"]


def test_residual_bound_catches_the_degrees_of_freedom_taken_as_m_n_on_most_runs(summary):
    found = [degrees_of_freedom_taken_as_m_n(run) for run in summary["runs"] if run["group"] == "estimators"]
    caught = [error for error, limit in found if abs(error) > limit]
    assert len(caught) >= len(found) - 1
