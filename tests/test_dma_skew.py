import math

import numpy as np
import pytest

from conftest import ROOT, bench_summary
from glimmerdelay import devices, dma, settings, variation

CONFIG = settings.read(ROOT / "config" / "dma.toml", "dma")
DEVICES = settings.read(ROOT / "config" / "devices.toml", "devices")
ARRAY = dma.size("21x21")
GATE = 0.50         # V
COUNT = 10000       # realisations
CHUNK = 500         # realisations per table look-up, which keeps the stencil near 30 MB
ALLOWANCE = 3       # binomial standard errors on a miss share


# TABLE GDS
@pytest.fixture(scope="module")
def table():
    summary = bench_summary(DEVICES["build"], "the device bench")
    return devices.Table.load(ROOT / summary["tables"][CONFIG["estimators"]["dut"]])


@pytest.fixture(scope="module")
def bench():
    summary = bench_summary(CONFIG["build"], "the matrix-array bench")
    return next(run for run in summary["runs"] if run["group"] == "estimators" and run["array"] == ARRAY.name
                and run["gate"] == GATE)


def gds(table, gate, length):
    """gds at Vds = 0 from the table's w = 0 column, which holds ln(gds vt), over length and gate only."""
    column = list(table.drain).index(0.0)
    log, _ = devices.interpolate([table.lengths, table.gate], table.log_current[:, :, column], [length, gate])
    return np.exp(log) / devices.thermal_voltage(table.temp)


# REALISATIONS
def measure(g):
    on, off = dma.conductances(g)
    known = dma.population(g)
    found = dma.errors(dma.estimate(on, off, ARRAY), known)
    return {"mean": known.mean, "relative": known.relative, **{name: found[name] for name in dma.BOUNDED}}


def joined(parts):
    return {key: np.concatenate([part[key] for part in parts]) for key in parts[0]}


@pytest.fixture(scope="module")
def realisations(table):
    """Arrays of DUTs drawn as the variation scheme draws them: the gate sees Vg - dVth and L is 20 nm + dL."""
    scheme = variation.load()
    threshold = variation.sigma_vth(scheme, table.model, CONFIG["dut_nfin"])
    spread = scheme.sigma_l_nm * 1e-9
    nominal = CONFIG["length_nm"] * 1e-9
    source = variation.generator(scheme.seed, f"dma-skew/{ARRAY.name}/{GATE:g}V")
    parts = []
    for start in range(0, COUNT, CHUNK):
        draws = source.standard_normal((min(CHUNK, COUNT - start), ARRAY.n, ARRAY.m, 2))
        length = nominal + spread * draws[..., 1]
        assert table.lengths[0] <= length.min() and length.max() <= table.lengths[-1]
        parts.append(measure(gds(table, GATE - threshold * draws[..., 0], length)))
    return joined(parts)


def misses(found):
    """Share of the realisations past each bound, over those whose relative deviation lies within the table, and
    the share that lies past it."""
    bounded = found["relative"] <= CONFIG["bounds"][ARRAY.name]["relative"][-1]
    shares = {}
    for name in dma.BOUNDED:
        limits = np.array([dma.bound(CONFIG["bounds"], ARRAY.name, relative, name)
                           for relative in found["relative"][bounded]])
        shares[name] = float(np.mean(100 * np.abs(found[name][bounded]) > limits))
    return shares, float(np.mean(~bounded))


def allowed():
    share = 1 - CONFIG["bounds_run"]["quantile"] / 100
    return share + ALLOWANCE * math.sqrt(share * (1 - share) / COUNT)


def percentiles(found):
    quantile = CONFIG["bounds_run"]["quantile"]
    return {name: round(float(np.percentile(100 * np.abs(found[name]), quantile)), 3) for name in dma.BOUNDED}


# AGAINST NGSPICE
def test_table_gds_of_the_bench_draws_against_the_printed_population(table, bench):
    """The bench's own DUT draws looked up in the table give back the population of its printed gds, and the same
    draws with the threshold shift of the wrong sign do not."""
    found = dma.draws(variation.load(), ARRAY, table.model, CONFIG["dut_nfin"])
    shifts = [[found[dma.dut_name(row, column)] for column in range(1, ARRAY.m + 1)]
              for row in range(1, ARRAY.n + 1)]
    gate = GATE - np.array([[shift.dvth for shift in row] for row in shifts])
    length = CONFIG["length_nm"] * 1e-9 + np.array([[shift.dl for shift in row] for row in shifts])
    slope = table.evaluate(gate, 0.0, length)["did_dvds"]
    assert gds(table, gate, length) == pytest.approx(slope, rel=1e-9)
    known = dma.population(slope)
    assert known.mean == pytest.approx(bench["population_mean"], rel=5e-4)
    assert known.relative == pytest.approx(bench["population_relative"], rel=5e-4)

    # Wrong sign of the shift
    flipped = dma.population(gds(table, 2 * GATE - gate, length))
    assert flipped.mean != pytest.approx(bench["population_mean"], rel=5e-4)
    assert flipped.relative != pytest.approx(bench["population_relative"], rel=5e-4)


def test_bench_population_lies_among_the_realisations(realisations, bench):
    """The bench array is one more realisation with draws of its own names, so its mean and relative deviation
    must lie within four standard deviations of the realisations' (a chance of 6 in 100,000 to fall outside)."""
    for key, printed in (("mean", "population_mean"), ("relative", "population_relative")):
        values = realisations[key]
        assert abs(bench[printed] - values.mean()) < 4 * values.std(), (key, bench[printed], values.mean())


# BOUNDS
def test_bounds_hold_over_normal_draws_of_the_realisations_deviation(realisations):
    """The same measure on normal branch conductances meets the bounds, so a miss below comes from the gds. About
    2% of these draws lie past the tabulated deviations, as many as of the realisations, and go unbounded."""
    relative = float(np.median(realisations["relative"]))
    source = variation.generator(variation.load().seed, f"dma-skew/{ARRAY.name}/normal")
    parts = []
    for start in range(0, COUNT, CHUNK):
        draws = source.standard_normal((min(CHUNK, COUNT - start), ARRAY.n, ARRAY.m))
        parts.append(measure(realisations["mean"].mean() * (1 + relative * draws)))
    shares, _ = misses(joined(parts))
    for name, share in shares.items():
        assert share <= allowed(), (name, share)


# Listed in signoff/pending as glimmer:dma:bound_skew
@pytest.mark.xfail(strict=True, reason="21x21 n_R at 0.50 V over 10,000 realisations: sigma error 6.39% and "
                                       "residual error 5.25% at the 99.9th percentile against bounds of 4.58% and "
                                       "3.36%, missed by 3.0% and 7.1% of the realisations within the table")
def test_bounds_hold_over_realisations_of_single_fin_gds(realisations):
    shares, past = misses(realisations)
    assert all(share <= allowed() for share in shares.values()), \
        (f"99.9th percentiles {percentiles(realisations)}%, miss shares {shares}, {past:.2%} of the realisations past "
         f"the tabulated deviations")
