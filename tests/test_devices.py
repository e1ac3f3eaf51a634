import copy
import math
import re
import shutil

import numpy as np
import pytest

from conftest import ROOT, bench_summary
from glimmerdelay import arcs, devices, nldm, report, settings, spice, variation
from glimmerdelay.devices import DeviceError, DeviceType

CONFIG = settings.read(ROOT / "config" / "devices.toml", "devices")
NFET = DeviceType("n_X", "nmos_x", 1, "X")
PFET = DeviceType("p_X", "pmos_x", -1, "X")


# INTERPOLATION
# Axes of unequal steps and a table whose corners all differ. A function of at most second order in each axis,
# with cross terms, is reproduced exactly by the three-point slopes.
AXES = [np.array([0.0, 1.0, 2.5, 3.0, 5.0]), np.array([-1.0, 0.0, 0.5, 2.0, 3.0]), np.array([1.0, 2.0, 4.0, 5.0])]


def quadratic(x, y, z):
    return 1 + 2 * x - y + 0.5 * x * y + x**2 - 0.3 * y**2 + z * x - 0.2 * z**2 + 0.1 * x * y * z


def quadratic_slopes(x, y, z):
    return (2 + 0.5 * y + 2 * x + z + 0.1 * y * z, -1 + 0.5 * x - 0.6 * y + 0.1 * x * z, x - 0.4 * z + 0.1 * x * y)


VALUES = quadratic(*np.meshgrid(*AXES, indexing="ij"))


def test_table_corners_all_differ():
    corners = [VALUES[i, j, k] for i in (0, -1) for j in (0, -1) for k in (0, -1)]
    assert len(set(np.round(corners, 9))) == 8


@pytest.mark.parametrize("point", [
    (0.3, 2.9, 4.5),       # last interval of the second and third axes
    (4.9, -0.5, 1.5),      # last interval of the first axis
    (2.7, 0.1, 3.0),
    (1.1, 1.0, 2.0),       # on a node of the second and third axes only
])
def test_interpolation_off_the_grid_is_exact_for_a_quadratic(point):
    x, y, z = (np.array(value) for value in point)
    value, slopes = devices.interpolate(AXES, VALUES, [x, y, z], slopes=(0, 1, 2))
    assert value == pytest.approx(quadratic(x, y, z), abs=1e-12)
    for found, expected in zip(slopes, quadratic_slopes(x, y, z)):
        assert found == pytest.approx(expected, abs=1e-9)


def test_interpolation_by_hand_on_a_cubic_in_one_axis():
    grid = np.array([0.0, 1.0, 2.0, 3.0])
    values = grid**3
    # Node slopes from parabolas: 0 -> -2, 1 -> 4, 2 -> 13, 3 -> 25. Hermite on [2, 3] at t = 0.5:
    # (8 + 27) / 2 + (13 - 25) / 8 = 16.0
    value, (slope,) = devices.interpolate([grid], values, [np.array(2.5)], slopes=(0,))
    assert value == pytest.approx(16.0, abs=1e-12)
    # slope at t = 0.5: 1.5 (27 - 8) - 0.25 (13 + 25) = 19.0
    assert slope == pytest.approx(19.0, abs=1e-12)


def test_slopes_are_analytic_and_continuous_across_nodes():
    rng = np.random.default_rng(3)
    values = rng.normal(size=tuple(len(a) for a in AXES))
    step = 1e-6
    for node in AXES[0][1:-1]:
        left = devices.interpolate(AXES, values, [np.array(node - 1e-9), np.array(0.7), np.array(2.2)], slopes=(0,))
        right = devices.interpolate(AXES, values, [np.array(node + 1e-9), np.array(0.7), np.array(2.2)], slopes=(0,))
        assert left[0] == pytest.approx(right[0], abs=1e-6)
        assert left[1][0] == pytest.approx(right[1][0], abs=1e-5)
    point = [np.array(1.7), np.array(0.3), np.array(4.6)]
    _, slopes = devices.interpolate(AXES, values, point, slopes=(0, 1, 2))
    for dimension in range(3):
        up = [p + (step if k == dimension else 0) for k, p in enumerate(point)]
        down = [p - (step if k == dimension else 0) for k, p in enumerate(point)]
        numeric = (devices.interpolate(AXES, values, up)[0] - devices.interpolate(AXES, values, down)[0]) / (2 * step)
        assert slopes[dimension] == pytest.approx(numeric, abs=1e-6)


def test_axis_too_short_for_a_cubic_fails():
    with pytest.raises(DeviceError, match="too short"):
        devices.weights(np.array([0.0, 1.0, 2.0]), np.array(0.5))


def test_axis_needs_a_whole_number_of_steps():
    assert list(devices.axis(-0.2, 0.9, 0.01))[-1] == 0.9
    assert len(devices.axis(0.0, 0.9, 0.01)) == 91
    with pytest.raises(DeviceError, match="whole number"):
        devices.axis(0.0, 0.905, 0.01)
    with pytest.raises(DeviceError, match="above 0"):
        devices.axis(0.0, 0.9, 0.0)


# TABLE
def synthetic(vgs, vds, length, temp=25.0):
    """A symmetric device of the charge-sheet form Id = F(Vgs) - F(Vgd), scaled by length, so that exchanging
    source and drain holds for it as for BSIM-CMG.

    Its terminal currents add gate tunnelling to source and drain, odd in the gate voltage over each, and GIDL
    from drain and source into the bulk, which sets in as the gate falls 0.6 V below either. The four sum to 0.
    """
    slope = 2 * 1.3 * devices.thermal_voltage(temp)
    scale = 1e-6 * 20e-9 / length
    vgd = vgs - vds

    def tunnel(v):
        return 2e-14 * scale * 1e6 * np.sinh(v / 0.25)

    def gidl(v):
        return 5e-13 * (length / 20e-9)**2 * np.log1p(np.exp((v - 0.6) / 0.08))**2

    def sheet(v):
        return scale * np.log1p(np.exp((v - 0.3) / slope))**2

    def sheet_slope(v):
        x = (v - 0.3) / slope
        return scale * 2 * np.log1p(np.exp(x)) / (1 + np.exp(-x)) / slope

    def charge(a, b):
        return -1e-17 * (0.6 * a + 0.4 * b + 0.05 * a * b)

    qs, qd = charge(vgs, vgd), charge(vgd, vgs)
    channel = sheet(vgs) - sheet(vgd)
    return {"id": channel, "gds": sheet_slope(vgs), "qg": -(qs + qd), "qd": qd, "qs": qs,
            "i_d": channel - tunnel(vgd) + gidl(-vgd), "i_g": tunnel(vgs) + tunnel(vgd),
            "i_s": -channel - tunnel(vgs) + gidl(-vgs), "i_b": -gidl(-vgd) - gidl(-vgs)}


def channel_only(sweep):
    """A sweep whose terminal currents are the channel current alone, for tests of the channel part."""
    return {**sweep, "i_d": sweep["id"], "i_g": np.zeros_like(sweep["id"]), "i_s": -sweep["id"],
            "i_b": np.zeros_like(sweep["id"])}


def synthetic_sweep(gate, drain, length, temp=25.0):
    """The synthetic device on a table grid of midpoint gate u and drain w, as the table deck sweeps it."""
    u, w = np.meshgrid(gate, drain, indexing="ij")
    found = synthetic(u + w / 2, w, length, temp)
    found["gds"] = np.broadcast_to(synthetic(gate, 0.0, length, temp)["gds"][:, None], u.shape).copy()
    return found


def synthetic_table(kind=NFET):
    gate, drain = devices.axis(-1.1, 1.1, 0.01), devices.axis(0.0, 0.9, 0.01)
    lengths = np.array([19e-9, 20e-9, 21e-9, 22e-9])
    return devices.table_from_sweeps(kind, 25.0, gate, drain, lengths,
                                     [synthetic_sweep(gate, drain, length) for length in lengths])


@pytest.fixture(scope="module")
def table():
    return synthetic_table()


def test_table_keeps_relative_accuracy_in_subthreshold(table):
    gate, drain = np.array([-0.155, 0.105, 0.555]), np.array([0.005, 0.445, 0.895])
    found = table.evaluate(gate[:, None], drain[None, :], 20.5e-9)
    expected = synthetic(gate[:, None], drain[None, :], 20.5e-9)["id"]
    assert np.max(np.abs(found["id"] / expected - 1)) < 1e-3


def test_exchange_of_source_and_drain(table):
    vgs, vds = np.array([0.31, 0.12]), np.array([-0.07, -0.33])
    reverse = table.evaluate(vgs, vds, 20.5e-9)
    forward = table.evaluate(vgs - vds, -vds, 20.5e-9)
    assert np.all(reverse["id"] < 0)
    assert reverse["id"] == pytest.approx(-forward["id"], rel=1e-12)
    assert reverse["qd"] == pytest.approx(forward["qs"], rel=1e-12)
    assert reverse["qs"] == pytest.approx(forward["qd"], rel=1e-12)
    assert reverse["qg"] == pytest.approx(forward["qg"], rel=1e-12)


@pytest.mark.parametrize("kind", [NFET, PFET], ids=["nfet", "pfet"])
@pytest.mark.parametrize("vds", [0.23, -0.17])
def test_slopes_follow_the_chain_rule(kind, vds):
    found_table = synthetic_table(kind)
    sign = kind.polarity
    vgs, step = sign * 0.41, 1e-6
    vds = sign * vds
    found = found_table.evaluate(vgs, vds, 20.5e-9)
    for name in ("id",) + devices.CHARGES:
        up, down = found_table.evaluate(vgs + step, vds, 20.5e-9), found_table.evaluate(vgs - step, vds, 20.5e-9)
        assert found[f"d{name}_dvgs"] == pytest.approx((up[name] - down[name]) / (2 * step), rel=1e-4, abs=1e-24)
        up, down = found_table.evaluate(vgs, vds + step, 20.5e-9), found_table.evaluate(vgs, vds - step, 20.5e-9)
        assert found[f"d{name}_dvds"] == pytest.approx((up[name] - down[name]) / (2 * step), rel=1e-4, abs=1e-24)


def test_pfet_reads_the_table_at_negated_voltages():
    nfet, pfet = synthetic_table(NFET), synthetic_table(PFET)
    n = nfet.evaluate(0.4, 0.3, 20e-9)
    p = pfet.evaluate(-0.4, -0.3, 20e-9)
    assert p["id"] == pytest.approx(-n["id"], rel=1e-12)
    assert p["qg"] == pytest.approx(-n["qg"], rel=1e-12)


@pytest.mark.parametrize("vgs, vds, length", [
    (1.105, 0.0, 20e-9), (-0.95, 0.31, 20e-9), (0.4, 0.905, 20e-9), (0.4, 0.3, 22.1e-9), (0.4, 0.3, 18.9e-9),
    (0.9, -0.42, 20e-9),   # a midpoint gate of 1.11 V with source and drain exchanged
])
def test_point_outside_the_table_fails(table, vgs, vds, length):
    with pytest.raises(DeviceError, match="outside the table"):
        table.evaluate(vgs, vds, length)


def test_table_round_trip(table, tmp_path):
    table.save(tmp_path / "device.npz")
    again = devices.Table.load(tmp_path / "device.npz")
    assert again.evaluate(0.3, 0.2, 20.5e-9)["id"] == table.evaluate(0.3, 0.2, 20.5e-9)["id"]
    assert [p.name for p in tmp_path.iterdir()] == ["device.npz"]


@pytest.mark.parametrize("content", [b"", b"garbage", None])
def test_damaged_table_file_fails(tmp_path, content):
    path = tmp_path / "device.npz"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(DeviceError, match="cannot read the device table"):
        devices.Table.load(path)


def test_outside_point_is_named_by_the_callers_bias(table):
    with pytest.raises(DeviceError, match=r"Vgs 0\.9000 V, Vds -0\.4200 V, L 20\.000 nm, which is a midpoint gate "
                                          r"of 1\.1100 V"):
        table.evaluate(np.array([0.3, 0.9]), np.array([0.1, -0.42]), 20e-9)


def test_lengths_in_a_batch_match_single_calls(table):
    lengths = np.array([[19.5e-9, 20.5e-9], [21.5e-9, 19.2e-9]])
    batch = table.evaluate(0.3, -0.2, lengths)
    for index in np.ndindex(lengths.shape):
        single = table.evaluate(0.3, -0.2, lengths[index])
        for name in ("id", "qd", "did_dvds"):
            assert batch[name][index] == pytest.approx(float(single[name]), rel=1e-12)


def test_mirrored_column_keeps_the_exchange():
    """For a symmetric device the charges and current are C1 across Vds = 0 through the mirrored column."""
    gate, drain = devices.axis(-1.1, 1.1, 0.01), devices.axis(0.0, 0.9, 0.01)
    u, w = np.meshgrid(gate, drain, indexing="ij")
    vt = devices.thermal_voltage(25.0)
    centre = 1e-17 * (u + 0.2 * u**2)
    sweep = {"id": 1e-6 * np.exp(u / 0.1) * 2 * np.sinh(w / (2 * vt)) * np.exp(-w / (2 * vt)),
             "gds": np.broadcast_to(1e-6 * np.exp(gate / 0.1)[:, None] / vt, u.shape).copy(),
             "qg": -2 * centre - 1e-18 * w**2, "qd": centre - 3e-18 * w, "qs": centre + 3e-18 * w}
    lengths = np.array([19e-9, 20e-9, 21e-9, 22e-9])
    symmetric = devices.table_from_sweeps(NFET, 25.0, gate, drain, lengths, [channel_only(sweep)] * 4)
    left, right = symmetric.evaluate(0.27, -1e-12, 20e-9), symmetric.evaluate(0.27, 1e-12, 20e-9)
    for name in ("did_dvds", "did_dvgs", "dqg_dvds", "dqd_dvds", "dqs_dvds", "dqd_dvgs"):
        assert left[name] == pytest.approx(right[name], rel=1e-6), name


def test_table_refuses_a_current_that_is_not_positive():
    gate, drain = devices.axis(-1.1, 1.1, 0.01), devices.axis(0.0, 0.9, 0.01)
    sweep = synthetic_sweep(gate, drain, 20e-9)
    sweep["id"][40, 30] = -1e-12
    lengths = np.array([19e-9, 20e-9, 21e-9, 22e-9])
    with pytest.raises(DeviceError, match="not positive"):
        devices.table_from_sweeps(NFET, 25.0, gate, drain, lengths, [sweep] * 4)


# TERMINAL CURRENTS
# A small table of the synthetic device on coarse axes; its last intervals are u 0.55 to 0.60 V, w 0.45 to
# 0.50 V and L 21 to 22 nm.
SMALL_GATE, SMALL_DRAIN = devices.axis(-0.5, 0.6, 0.05), devices.axis(0.0, 0.5, 0.05)
SMALL_LENGTHS = np.array([19e-9, 20e-9, 21e-9, 22e-9])
CURRENTS = devices.TERMINAL_CURRENTS


def small_table(kind=NFET, edit=None):
    found = [synthetic_sweep(SMALL_GATE, SMALL_DRAIN, length) for length in SMALL_LENGTHS]
    for sweep in found:
        (edit or (lambda sweep: None))(sweep)
    return devices.table_from_sweeps(kind, 25.0, SMALL_GATE, SMALL_DRAIN, SMALL_LENGTHS, found)


def test_small_table_corners_all_differ():
    held = small_table().terminal
    for name, values in held.items():
        corners = [values[i, j, k] for i in (0, -1) for j in (0, -1) for k in (0, -1)]
        apart = [abs(a - b) / max(abs(a), abs(b)) for n, a in enumerate(corners) for b in corners[n + 1:]]
        assert min(apart) > 1e-6, name


def test_table_gives_back_the_swept_terminal_currents_at_its_nodes():
    table = small_table()
    u, w = np.meshgrid(SMALL_GATE, SMALL_DRAIN, indexing="ij")
    found = table.evaluate(u + w / 2, w, SMALL_LENGTHS[2])
    expected = synthetic(u + w / 2, w, SMALL_LENGTHS[2])
    for name in CURRENTS:
        assert np.allclose(found[name], expected[name], rtol=1e-9, atol=1e-24), name


# (u, Vds, L) in the nfet sense: off the grid in every axis, in the last interval of each axis, and at negative
# Vds, where the table is read with source and drain exchanged
@pytest.mark.parametrize("u, vds, length", [
    (0.137, 0.213, 20.37e-9),
    (-0.212, 0.071, 19.43e-9),     # subthreshold, where the rest of i_d and i_s is as large as the channel
    (0.583, 0.113, 20.6e-9),       # last interval of the gate axis
    (0.113, 0.483, 20.6e-9),       # last interval of the drain axis
    (0.113, 0.213, 21.8e-9),       # last interval of the length axis
    (0.063, -0.237, 20.37e-9),
    (-0.17, -0.47, 21.9e-9),       # reversed, in the last interval of the drain and length axes
    (0.213, -0.012, 19.6e-9),
])
@pytest.mark.parametrize("kind", [NFET, PFET], ids=["nfet", "pfet"])
def test_terminal_current_slopes_are_the_derivatives_of_the_interpolant(kind, u, vds, length):
    table, sign, step = small_table(kind), kind.polarity, 1e-6
    vgs = sign * (u + vds / 2)
    vds = sign * vds
    found = table.evaluate(vgs, vds, length)
    for name in CURRENTS:
        for slope, (dg, dd) in ((f"d{name}_dvgs", (step, 0.0)), (f"d{name}_dvds", (0.0, step))):
            # Five-point difference, whose error of order step^4 lies far below the bound
            at = [table.evaluate(vgs + k * dg, vds + k * dd, length)[name] for k in (-2, -1, 1, 2)]
            numeric = (at[0] - 8 * at[1] + 8 * at[2] - at[3]) / (12 * step)
            assert found[slope] == pytest.approx(numeric, rel=1e-6, abs=1e-24), (slope, float(found[slope]), numeric)


def test_drain_and_source_currents_trade_places_when_source_and_drain_exchange():
    table = small_table()
    vgs, vds = np.array([0.31, 0.12, -0.05]), np.array([-0.07, -0.33, -0.41])
    reverse, forward = table.evaluate(vgs, vds, 20.5e-9), table.evaluate(vgs - vds, -vds, 20.5e-9)
    for name, exchanged in (("i_d", "i_s"), ("i_s", "i_d"), ("i_g", "i_g"), ("i_b", "i_b")):
        assert reverse[name] == pytest.approx(forward[exchanged], rel=1e-12), name
        # I(Vgs, Vds) = I'(Vgs - Vds, -Vds), so dI/dVgs = dI'/dVgs and dI/dVds = -(dI'/dVgs + dI'/dVds)
        assert reverse[f"d{name}_dvgs"] == pytest.approx(forward[f"d{exchanged}_dvgs"], rel=1e-9), name
        assert reverse[f"d{name}_dvds"] == pytest.approx(-(forward[f"d{exchanged}_dvgs"]
                                                           + forward[f"d{exchanged}_dvds"]), rel=1e-9), name
    assert np.all(reverse["i_d"] < 0) and np.all(reverse["i_s"] > 0)


def test_terminal_currents_are_c1_across_zero_drain_voltage():
    table = small_table()
    for vgs in (-0.2, 0.1, 0.4):
        left, right = table.evaluate(vgs, -1e-15, 20.5e-9), table.evaluate(vgs, 1e-15, 20.5e-9)
        for name in CURRENTS:
            # Each side carried to Vds = 0 along its own slope
            at_zero = left[name] + 1e-15 * left[f"d{name}_dvds"], right[name] - 1e-15 * right[f"d{name}_dvds"]
            assert at_zero[0] == pytest.approx(at_zero[1], rel=1e-9, abs=1e-26), (vgs, name)
            # The slopes themselves move by up to 2e-18 A/V over the 2e-15 V between the points
            for slope in (f"d{name}_dvgs", f"d{name}_dvds"):
                assert left[slope] == pytest.approx(right[slope], rel=1e-6, abs=1e-17), (vgs, slope)


def test_pfet_terminal_currents_have_the_real_signs():
    nfet, pfet = small_table(NFET), small_table(PFET)
    # On: current leaves the pfet's drain and enters its source; the gate sits below source and drain
    n, p = nfet.evaluate(0.4, 0.3, 20.5e-9), pfet.evaluate(-0.4, -0.3, 20.5e-9)
    assert p["i_d"] < 0 and p["i_s"] > 0 and p["i_g"] < 0
    # Off, with the gate 0.65 V above the drain: GIDL enters at the bulk and leaves at the drain
    off = pfet.evaluate(0.2, -0.45, 20.5e-9)
    assert off["i_b"] > 1e-13 and off["i_d"] < 0
    for name in CURRENTS:
        assert p[name] == pytest.approx(-n[name], rel=1e-12), name
        for slope in (f"d{name}_dvgs", f"d{name}_dvds"):
            assert p[slope] == pytest.approx(n[slope], rel=1e-12), slope


# Playback of the fine synthetic table against the synthetic device itself, half a step off the grid, forward
PLAYBACK_GATE, PLAYBACK_DRAIN = np.arange(-0.495, 0.9, 0.01)[:, None], np.arange(0.005, 0.9, 0.01)[None, :]
FLOOR = CONFIG["playback"]["current_floor_fa"] * 1e-15


def fine_table(edit):
    gate, drain = devices.axis(-1.1, 1.1, 0.01), devices.axis(0.0, 0.9, 0.01)
    lengths = np.array([19e-9, 20e-9, 21e-9, 22e-9])
    found = [synthetic_sweep(gate, drain, length) for length in lengths]
    for sweep in found:
        edit(sweep)
    return devices.table_from_sweeps(NFET, 25.0, gate, drain, lengths, found)


def bulk_into_source(sweep):
    sweep["i_s"] = sweep["i_s"] + sweep["i_b"]
    sweep["i_b"] = np.zeros_like(sweep["i_b"])


def gate_doubled(sweep):
    sweep["i_g"] = 2 * sweep["i_g"]


@pytest.mark.parametrize("edit, wrong", [(lambda sweep: None, ()), (bulk_into_source, ("i_s", "i_b")),
                                         (gate_doubled, ("i_g",))], ids=["right", "bulk_into_source", "gate_doubled"])
def test_playback_catches_a_terminal_current_put_wrong(edit, wrong):
    table, points = fine_table(edit), {}
    errors = devices.playback_errors(table, NFET, PLAYBACK_GATE, PLAYBACK_DRAIN, 20.5e-9,
                                     synthetic(PLAYBACK_GATE, PLAYBACK_DRAIN, 20.5e-9), 1, FLOOR, points)
    # A wrong source current also reaches the drain current next to Vds = 0, through the mirrored column
    bound = CONFIG["playback"]["current_percent"] / 100
    for name in wrong:
        assert errors[name] > bound, (name, errors[name])
    if not wrong:
        assert max(errors[name] for name in CURRENTS) < bound / 10, errors
    figures = clean_figures()
    figures[2]["n_X"].update({name: round(100 * errors[name], 4) for name in CURRENTS}, points=points)
    found = devices.misses(CONFIG, *figures)
    assert set(wrong) <= {re.search(r"terminal current (i_\w)", miss)[1] for miss in found}
    assert bool(found) == bool(wrong) and all("Vgs" in miss and "Vds" in miss for miss in found)


def test_table_file_without_terminal_currents_is_refused(tmp_path):
    path = tmp_path / "device.npz"
    small_table().save(path)
    with np.load(path) as data:
        old = {key: data[key] for key in data.files if not key.startswith("r_") and key != "reference"}
    np.savez(path, **old)
    with pytest.raises(DeviceError) as caught:
        devices.Table.load(path)
    assert str(path) in str(caught.value) and "build the device tables again" in str(caught.value)


def test_saved_table_gives_the_same_terminal_currents(tmp_path):
    table = small_table()
    table.save(tmp_path / "device.npz")
    again, before = devices.Table.load(tmp_path / "device.npz").evaluate(0.3, -0.2, 20.5e-9), \
        table.evaluate(0.3, -0.2, 20.5e-9)
    for name in CURRENTS:
        assert again[name] == before[name] and again[f"d{name}_dvds"] == before[f"d{name}_dvds"], name


# SWEEP OUTPUT
def sweep_values(kind, gate, drain, count=1):
    """Rows of a sweep file: ids, qg, qd, qs, gds, the model's four terminal currents and the four source
    currents of each device, numbered 1 to 13."""
    rows = []
    for d in drain:
        for g in gate:
            rows.append([kind.polarity * g, kind.polarity * d] + list(np.arange(1.0, 14.0)) * count)
    return {"sweep.txt": np.array(rows)}


def test_sweep_rows_are_read_gate_inner():
    gate, drain = np.array([0.0, 0.1, 0.2]), np.array([0.0, 0.5])
    found = devices.sweeps(PFET, sweep_values(PFET, gate, drain, count=2), 2, gate, drain)[1]
    assert found["id"].shape == (3, 2)
    assert np.all(found["id"] == -1.0) and np.all(found["gds"] == 5.0)
    for k, name in enumerate(("i_d", "i_g", "i_s", "i_b", "meter_d", "meter_g", "meter_s", "meter_b"), 6):
        assert np.all(found[name] == -k), name


def test_sweep_with_other_axes_fails():
    gate, drain = np.array([0.0, 0.1, 0.2]), np.array([0.0, 0.5])
    values = sweep_values(NFET, gate, drain)
    with pytest.raises(DeviceError, match="not the asked axes"):
        devices.sweeps(NFET, values, 1, drain, gate)
    with pytest.raises(DeviceError, match="not the asked axes"):
        devices.sweeps(PFET, values, 1, gate, drain)


@pytest.mark.parametrize("text, match", [
    (None, "no readable"),
    ("", "empty"),
    (" v-sweep v(d) @n1[qg]\n 0 0 1\n", "columns"),
    (" v-sweep v(d) @n1[ids]\n 0 0 1\n 0 0\n", "not a table of numbers"),
    (" v-sweep v(d) @n1[ids]\n 0 0 1\n 0 0 x\n", "not a table of numbers"),
    (" v-sweep v(d) @n1[ids]\n 0 0\n 0 0\n", "rows hold 2 values"),
    (" v-sweep v(d) @n1[ids]\n 0 0 1\n", "1 rows, expected 2"),
    (" v-sweep v(d) @n1[ids]\n 0 0 1\n 0 0 nan\n", "not finite"),
])
def test_garbled_data_file_fails(tmp_path, text, match):
    if text is not None:
        (tmp_path / "sweep.txt").write_text(text)
    with pytest.raises(spice.SpiceError, match=match):
        spice.read_data(tmp_path, "sweep.txt", ["v(d)", "@n1[ids]"], 2)


@pytest.mark.parametrize("model, sign, bulk", [("nmos_rvt", 1, "s"), ("pmos_rvt", -1, "s"), ("nmos_rvt", 1, "d")])
def test_sweep_gives_four_terminal_currents_that_sum_to_zero(kit, tmp_path, model, sign, bulk):
    """A small sweep of the deck: the model's four terminal currents sum to 0, carry the channel current at
    drain and source, and agree with the zero-volt sources' readings to within the solver's current tolerance."""
    kind = DeviceType("x", model, sign, "R")
    gate, drain = np.array([-0.3, 0.0, 0.3, 0.6]), np.array([0.2, 0.7]) * (1 if bulk == "s" else -1)
    runner = spice.Runner(tmp_path, kit.osdi(), {"sweep": 1}, workers=1)
    job = devices.sweep_job(kind, kit.models("TT"), 25.0, [(20e-9, 1, bulk)], gate, drain, "x/sweep", share=0.0)
    found = devices.sweeps(kind, runner.run("sweep", [job])[0], 1, gate, drain)[0]
    currents = [found[name] for name in devices.TERMINAL_CURRENTS]
    assert np.all(np.abs(sum(currents)) <= 1e-8 * np.max(np.abs(currents), axis=0)), sum(currents)
    # Forward, ids flows into the drain and out of the source; exchanged, BSIM-CMG prints it the other way
    flip = 1 if bulk == "s" else -1
    on = np.abs(found["id"]) > 1e-7
    assert np.allclose(found["i_d"][on], flip * found["id"][on], rtol=1e-3)
    assert np.allclose(found["i_s"][on], -flip * found["id"][on], rtol=1e-3)
    for name in devices.TERMINALS:
        assert np.allclose(found[f"meter_{name}"], found[f"i_{name}"], rtol=1e-3, atol=2e-12), name


# THRESHOLD METHODS
def square_law(gate, start=0.2, peak=0.45, gain=1e-4, fall=5e-5):
    """Zero below start, square law to the peak of gm, then gm falling linearly."""
    current = np.where(gate < start, 0.0, gain * (gate - start)**2)
    after = gain * (peak - start)**2 + 2 * gain * (peak - start) * (gate - peak) - fall * (gate - peak)**2
    return np.where(gate > peak, after, current)


def test_max_gm_threshold_by_hand():
    gate = devices.axis(0.0, 0.9, 0.001)
    # gm peaks at 0.45 V with Id = c (0.25)^2 and gm = 2 c 0.25, so Vg - Id / gm = 0.325 V, less Vds / 2
    assert devices.max_gm_threshold(gate, square_law(gate), 0.05) == pytest.approx(0.30, abs=1e-3)


@pytest.mark.parametrize("first, second", [(2e-4, 1e-4), (1e-4, 2e-4)])
def test_max_gm_takes_the_larger_of_two_peaks(first, second):
    gate = devices.axis(0.0, 0.9, 0.001)
    gm = first * np.exp(-((gate - 0.25) / 0.05)**2) + second * np.exp(-((gate - 0.65) / 0.05)**2)
    current = np.concatenate([[0.0], np.cumsum((gm[1:] + gm[:-1]) / 2 * 0.001)])
    peak = 0.25 if first > second else 0.65
    expected = peak - np.interp(peak, gate, current) / max(first, second)
    assert devices.max_gm_threshold(gate, current, 0.0) == pytest.approx(expected, abs=1e-3)


def test_max_gm_peak_at_the_end_fails():
    gate = devices.axis(0.0, 0.9, 0.001)
    with pytest.raises(DeviceError, match="end of the sweep"):
        devices.max_gm_threshold(gate, gate**3, 0.05)


@pytest.mark.parametrize("current", [np.array([1.0, 2.0]), np.full(10, np.nan)])
def test_max_gm_refuses_a_short_or_garbled_curve(current):
    with pytest.raises(DeviceError, match="at least 5 finite"):
        devices.max_gm_threshold(np.arange(len(current)) * 0.1, current, 0.05)


def test_constant_current_threshold_by_hand():
    gate = devices.axis(0.0, 0.9, 0.01)
    current = 1e-9 * np.exp(gate / 0.03)            # reaches 352.5 nA at 0.03 ln(352.5) = 0.17599 V
    assert devices.constant_current_threshold(gate, current, 352.5e-9) == pytest.approx(0.03 * math.log(352.5),
                                                                                          abs=1e-9)


@pytest.mark.parametrize("criterion, match", [(1e5, "never reaches"), (1e-12, "already exceeds"), (0.0, "above 0")])
def test_constant_current_outside_the_curve_fails(criterion, match):
    gate = devices.axis(0.0, 0.9, 0.01)
    with pytest.raises(DeviceError, match=match):
        devices.constant_current_threshold(gate, 1e-9 * np.exp(gate / 0.03), criterion)


# MISSES
def clean_figures():
    found = {"n_X": {"max_gm_linear": 0.30, "constant_current_linear": 0.31, "constant_current_saturated": 0.29,
                     "model_linear": 0.35}}
    shifted = {"n_X": {key: value + 0.03 for key, value in found["n_X"].items()}}
    playback = {"n_X": {"current": 0.5, "qg": 0.5, "qd": 0.5, "qs": 0.5,
                        **{name: 0.5 for name in devices.TERMINAL_CURRENTS}}}
    scaling = {"n_X": {"current": 0.5, "qg": 0.5, "qd": 0.5, "qs": 0.5}}
    return found, shifted, playback, scaling


def test_clean_figures_have_no_miss():
    assert devices.misses(CONFIG, *clean_figures()) == []


# The constant-current threshold of 0.31 V lies within a third of the model's vth M for M from 0.2325 V
# (threshold above M) to 0.465 V (threshold below M).
@pytest.mark.parametrize("edit, match", [
    (lambda f, s, p, c: p["n_X"].update(current=1.0001), "table current"),
    (lambda f, s, p, c: p["n_X"].update(qd=1.0001), "table qd"),
    (lambda f, s, p, c: p["n_X"].update(i_b=1.0001), "terminal current i_b is 1.0001%"),
    (lambda f, s, p, c: c["n_X"].update(qs=1.0001), "qs departs"),
    (lambda f, s, p, c: s["n_X"].update(max_gm_linear=0.30 + 0.031001), "max_gm_linear threshold"),
    (lambda f, s, p, c: s["n_X"].update(constant_current_saturated=0.29 + 0.028999), "constant_current_saturated"),
    (lambda f, s, p, c: f["n_X"].update(model_linear=0.232499), "from the model's vth"),
    (lambda f, s, p, c: f["n_X"].update(model_linear=0.465001), "from the model's vth"),
])
def test_figure_just_past_its_bound_is_a_miss(edit, match):
    figures = clean_figures()
    edit(*figures)
    found = devices.misses(CONFIG, *figures)
    assert len(found) == 1 and match in found[0]


@pytest.mark.parametrize("edit", [
    lambda f, s, p, c: p["n_X"].update(current=0.9999),
    lambda f, s, p, c: p["n_X"].update(i_g=0.9999),
    lambda f, s, p, c: s["n_X"].update(max_gm_linear=0.30 + 0.030999),
    lambda f, s, p, c: f["n_X"].update(model_linear=0.232501),
    lambda f, s, p, c: f["n_X"].update(model_linear=0.464999),
])
def test_figure_just_inside_its_bound_is_no_miss(edit):
    figures = clean_figures()
    edit(*figures)
    assert devices.misses(CONFIG, *figures) == []


@pytest.mark.parametrize("edit, match", [
    (lambda f, s, p, c: p["n_X"].update(current=math.nan), "table current"),
    (lambda f, s, p, c: p["n_X"].update(qg=math.nan), "table qg"),
    (lambda f, s, p, c: p["n_X"].update(qd=math.nan), "table qd"),
    (lambda f, s, p, c: p["n_X"].update(qs=math.nan), "table qs"),
    *((lambda f, s, p, c, name=name: p["n_X"].update({name: math.nan}), f"terminal current {name} ")
      for name in devices.TERMINAL_CURRENTS),
    (lambda f, s, p, c: c["n_X"].update(current=math.nan), "current departs"),
    (lambda f, s, p, c: c["n_X"].update(qg=math.nan), "qg departs"),
    (lambda f, s, p, c: s["n_X"].update(max_gm_linear=math.nan), "max_gm_linear threshold"),
    (lambda f, s, p, c: s["n_X"].update(constant_current_saturated=math.nan), "constant_current_saturated"),
    (lambda f, s, p, c: f["n_X"].update(model_linear=math.nan), "from the model's vth"),
])
def test_nan_figure_is_a_miss(edit, match):
    figures = clean_figures()
    edit(*figures)
    found = devices.misses(CONFIG, *figures)
    assert len(found) == 1 and match in found[0]


def test_nan_threshold_misses_its_shift_and_the_model_vth():
    figures = clean_figures()
    figures[0]["n_X"]["constant_current_linear"] = math.nan
    found = devices.misses(CONFIG, *figures)
    assert len(found) == 2
    assert "constant_current_linear threshold" in found[0] and "from the model's vth" in found[1]


@pytest.mark.parametrize("first, second, expected", [
    (0.2, 0.7, 0.7), (0.7, 0.2, 0.7), (math.nan, 0.7, math.nan), (0.7, math.nan, math.nan),
])
def test_worse_of_two_errors_keeps_a_nan(first, second, expected):
    assert devices.worse(first, second) == pytest.approx(expected, nan_ok=True)


@pytest.mark.parametrize("broken", [1, 2])
def test_nan_in_any_fin_count_reaches_the_scaling_error(broken):
    gate, drain = devices.axis(-0.2, 0.9, 0.05), devices.axis(0.0, 0.9, 0.05)
    fins = [1, 2, 3]
    found = [{name: count * value for name, value in synthetic_sweep(gate, drain, 20e-9).items()} for count in fins]
    found[broken]["id"][5, 5] = math.nan
    found[3 - broken]["id"][5, 5] *= 1.5
    errors = devices.scaling_errors(found, fins)
    assert math.isnan(errors["current"])
    assert errors["qg"] == pytest.approx(0.0, abs=1e-12)


# THRESHOLD CRITERION
def test_constant_current_is_100_na_times_fin_width_over_length():
    # 100 nA x 70.5 nm / 20 nm
    assert devices.criterion(CONFIG) == pytest.approx(352.5e-9, rel=1e-12)
    longer = copy.deepcopy(CONFIG)
    longer["length_nm"] = 40.0
    assert devices.criterion(longer) == pytest.approx(devices.criterion(CONFIG) / 2, rel=1e-12)


def card_parameter(models_text, model, name):
    """Value of a parameter on the one card of a model, read from its .model line and its + lines."""
    cards, card = [], None
    for line in models_text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".model":
            card = [line] if words[1] == model else None
            if card:
                cards.append(card)
        elif line.lstrip().startswith("+"):
            if card is not None:
                card.append(line.lstrip()[1:])
        elif words and not words[0].startswith("*"):
            card = None
    assert len(cards) == 1, f"{len(cards)} cards of {model}"
    text = " ".join(re.sub(r"\s\$.*$", "", part) for part in cards[0])
    values = re.findall(rf"(?<![\w.]){name}\s*=\s*([^\s=]+)", text, re.I)
    assert len(values) == 1, f"{model} gives {name} {len(values)} times"
    return variation.spice_number(values[0])


def test_fin_width_is_2_hfin_plus_tfin_of_every_model_card(kit):
    text = open(kit.models(CONFIG["process"])).read()
    models = [kind.model for kind in devices.types(kit, kit.models(CONFIG["process"]), CONFIG["flavours"])]
    assert len(models) == 6
    for model in models:
        width = 2 * card_parameter(text, model, "hfin") + card_parameter(text, model, "tfin")
        assert CONFIG["threshold"]["fin_width_nm"] == pytest.approx(width * 1e9, rel=1e-9), model


@pytest.mark.parametrize("text", ["", ".model nmos_x bsimcmg_va type = 1\n+tfin = 6.5e-009\n",
                                  ".model nmos_x bsimcmg_va type = 1\n+hfin = 3.2e-008 tfin = 6.5e-009\n"
                                  "+hfin = 3.3e-008\n"])
def test_card_without_one_hfin_fails(text):
    with pytest.raises(AssertionError):
        card_parameter(text, "nmos_x", "hfin")


def test_card_parameter_stops_at_the_next_card():
    text = (".model nmos_x bsimcmg_va type = 1\n+hfin = 3.2e-008 $ fin height\n* note\n+tfin = 6.5e-009\n"
            ".model pmos_x bsimcmg_va type = -1\n+hfin = 9e-008 tfin = 7e-009\n")
    assert card_parameter(text, "nmos_x", "hfin") == pytest.approx(32e-9)
    assert card_parameter(text, "nmos_x", "tfin") == pytest.approx(6.5e-9)
    assert card_parameter(text, "pmos_x", "hfin") == pytest.approx(90e-9)


def test_report_gives_the_configured_criterion():
    assert report.criterion_text(CONFIG, "config/devices.toml") == (
        "The constant current is 352.5 nA a fin, which is 100 nA times W/L with the effective fin width 2 hfin + "
        "tfin (70.5 nm) of the model cards over L = 20 nm (`config/devices.toml`).")
    changed = copy.deepcopy(CONFIG)
    changed["length_nm"], changed["threshold"]["fin_width_nm"] = 25.0, 60.0
    text = report.criterion_text(changed, "other.toml")
    assert "240 nA a fin" in text and "(60 nm)" in text and "L = 25 nm" in text and "(`other.toml`)" in text


# SETTINGS THE BENCH REFUSES
def edited_config(edits):
    config = copy.deepcopy(CONFIG)
    for key, value in edits.items():
        *outer, last = key.split(".")
        table = config
        for part in outer:
            table = table[part]
        table[last] = value
    return config


@pytest.mark.parametrize("edits, named, match", [
    ({"flavours": ["R", "XL"]}, "flavours[1]", "kit asap7 has no flavour 'XL'"),
    ({"process": "XX"}, "process", "no file matches"),
    ({"table.drain": [0.01, 1.20]}, "table.drain", "must start at 0 V"),
    ({"table.drain": [0.0, 0.2], "table.step": 0.1}, "table.drain", "holds 3 points, fewer than the 4 of a cubic"),
    ({"table.step": 0.013}, "table.gate", "not a whole number of 0.013 V steps"),
    ({"table.length_sigmas": [-50, -1, 0, 6]}, "table.length_sigmas", "at or below 0"),
    ({"playback.length_sigmas": [0.5, 6.5]}, "playback.length_sigmas", "[6.5] lie outside the table's -6 to 6"),
    ({"playback.drain": 1.25}, "playback.drain", "1.25 V lies past table.drain"),
    ({"playback.edge_drain": 1.21}, "playback.edge_drain", "1.21 V lies past table.drain"),
    ({"playback.gate": [-0.51, 0.90]}, "playback.gate", "midpoint gate of -1.11 to 0.9 V, outside table.gate"),
    ({"playback.reverse_gate": [-0.90, 0.51]}, "playback.reverse_gate",
     "midpoint gate of -0.9 to 1.11 V, outside table.gate"),
    ({"playback.reverse_gate": [-0.904, 0.50]}, "playback.reverse_gate", "not a whole number of 0.01 V steps"),
    ({"playback.edge_drain": 0.005}, "playback.edge_drain", "not a whole number of 0.01 V steps"),
    ({"curves.gate_step": 0.0007}, "curves.gate", "not a whole number of 0.0007 V steps"),
    ({"scaling.step": 0.07}, "scaling.step", "-1.1 to 1.1 V is not a whole number of 0.07 V steps"),
])
def test_bench_settings_error_names_the_file_and_the_key(kit, edits, named, match):
    with pytest.raises(DeviceError) as caught:
        devices.Bench(edited_config(edits), kit, None, variation.load(), "config/devices.toml")
    assert str(caught.value).startswith(f"config/devices.toml: {named}: ") and match in str(caught.value)


def test_bench_settings_error_without_a_path_names_the_device_settings(kit):
    with pytest.raises(DeviceError) as caught:
        devices.Bench(edited_config({"flavours": ["R", "L", "M"]}), kit, None, variation.load())
    assert str(caught.value).startswith("the device settings: flavours[2]: kit asap7 has no flavour 'M'")


# BENCH RUNS
@pytest.fixture(scope="module")
def summary():
    return bench_summary(CONFIG["build"], "the device bench")


def test_playback_of_every_table_within_bounds(summary):
    assert set(summary["playback"]) == {"n_R", "p_R", "n_L", "p_L", "n_SL", "p_SL"}
    for name, errors in summary["playback"].items():
        assert errors["current"] <= CONFIG["playback"]["current_percent"], name
        for charge in devices.CHARGES:
            assert errors[charge] <= CONFIG["playback"]["charge_percent"], (name, charge)


BULK_KINK = pytest.mark.xfail(strict=True, reason="the nfets' bulk current misses 1% at 13 to 17 fA, where the "
                              "model's GIDL bulk current switches within four 10 mV steps: n_R 15.5%, n_L 17.1%, "
                              "n_SL 18.6%; listed as glimmer:devices:playback/n_*/i_b")


@BULK_KINK
def test_playback_of_the_terminal_currents_within_bounds(summary):
    for name, errors in summary["playback"].items():
        for current in devices.TERMINAL_CURRENTS:
            assert errors[current] <= CONFIG["playback"]["current_percent"], \
                (name, current, errors[current], errors["points"][current])


def test_current_and_charge_scale_with_nfin(summary):
    assert len(summary["scaling"]) == 6
    for name, errors in summary["scaling"].items():
        assert max(errors.values()) <= 1.0, name


def test_threshold_against_the_model_vth_catches_a_factor_of_two_or_a_sign(summary):
    assert set(summary["thresholds"]) == {"n_R", "p_R", "n_L", "p_L", "n_SL", "p_SL"}
    for name, values in summary["thresholds"].items():
        found, model = values["constant_current_linear"], values["model_linear"]
        bound = model / CONFIG["threshold"]["model_divisor"]
        assert abs(found - model) < bound, name
        for wrong in (2 * found, found / 2, -found):
            assert not abs(wrong - model) < bound, (name, wrong)


@BULK_KINK
def test_bench_has_no_miss(summary):
    assert summary["misses"] == []


@pytest.fixture(scope="module")
def bench(kit):
    runner = spice.Runner(ROOT / CONFIG["build"], kit.osdi(), CONFIG["budget"], workers=2)
    return devices.Bench(CONFIG, kit, runner, variation.load())


def test_threshold_shift_of_30_mv_moves_each_extracted_threshold(bench):
    nominal = bench.thresholds(bench.curves())
    shifted = bench.thresholds(bench.curves(0.030))
    for name in ("n_R", "p_R"):
        for method in devices.METHODS:
            moved = (shifted[name][method] - nominal[name][method]) * 1e3
            assert moved == pytest.approx(30.0, abs=1.0), \
                f"{name}: threshold shift of +30 mV moved {method} by {moved:.2f} mV"


def test_reverse_current_sign_against_the_source_current(kit, tmp_path):
    """With the drain below the source, BSIM-CMG prints the exchanged channel current, so Id into the drain is -ids."""
    models = kit.models("TT")
    deck = (f"* reverse current\n.include {models}\n.temp 25\nvdrain d 0 -0.2\nvgate g 0 0.5\n"
            "n1 d g 0 d nmos_rvt L=2e-08 nfin=1\n.control\nop\nprint @n1[ids] i(vdrain)\n.endc\n.end\n")
    runner = spice.Runner(tmp_path, kit.osdi(), {"sign": 1}, workers=1)
    values = runner.run("sign", [spice.Job("sign", lambda scale: deck, ["@n1[ids]", "i(vdrain)"], retry=False)])[0]
    # The source vdrain carries the current that leaves the device's drain, so Id into the drain is -i(vdrain)
    assert values["@n1[ids]"] > 1e-6
    assert -values["i(vdrain)"] == pytest.approx(-values["@n1[ids]"], rel=1e-3)


def fall_slowdown_by_hand(table, vdd, length, shift):
    """Slowdown of an inverter fall whose pull-down is two equal devices, one of them with its threshold shifted.

    With the input at VDD the fall delay is close to C times the integral of dV / Id from VDD / 2 to VDD, so the
    slowdown is that integral with one device shifted over the integral with neither, less 1.
    """
    output = np.linspace(vdd / 2, vdd, 2001)
    nominal = table.evaluate(vdd, output, length, temp=25.0)["id"]
    shifted = table.evaluate(vdd - shift, output, length, temp=25.0)["id"]
    return float(np.trapezoid(1 / (nominal + shifted), output) / np.trapezoid(1 / (2 * nominal), output) - 1)


def test_threshold_shift_of_3_sigma_on_one_pull_down_slows_the_fall_at_0p35_v(kit, grids, built):
    cell = kit.cell("INVx2", "R")
    scheme = variation.load()
    corner = nldm.Corner("tt_0p35v", "TT", 0.35, 25.0, {"*": (400.0, 100.0)})
    runner = spice.Runner(ROOT / CONFIG["build"], kit.osdi(), {"inverter": 2}, workers=2)
    characteriser = nldm.Characteriser(kit, corner, runner, grids)
    arc = arcs.derive(cell.function, cell.inputs)[0]
    state = arc.states[0]
    netlist = kit.netlist(cell)
    pull_down = [device for device in variation.devices(netlist) if device.model == "nmos_rvt"]
    assert len(pull_down) == 2
    assert len({(device.length, device.nfin) for device in pull_down}) == 1
    device = pull_down[0]
    shift = 3 * variation.sigma_vth(scheme, device.model, device.nfin)
    shifted = variation.apply(netlist, {device.name: variation.Draw(shift, 0.0)},
                              variation.polarities(open(kit.models("TT")).read()))
    jobs = []
    for text in (netlist, shifted):
        job = characteriser.arc_job(cell, arc, state, 20.0, 2.88)
        job.files = {"cell.sp": text}
        jobs.append(job)
    nominal, slowed = (characteriser.measured(values, cell, state, 2.88) for values in runner.run("inverter", jobs))

    # The bound lies halfway, on a log scale, between the hand slowdown of the drawn shift and those of half and
    # twice that shift, so a factor of 2 in the shift falls outside it.
    by_hand = {factor: fall_slowdown_by_hand(built["n_R"], corner.vdd, device.length, factor * shift)
               for factor in (0.5, 1, 2)}
    low, high = math.sqrt(by_hand[0.5] * by_hand[1]), math.sqrt(by_hand[1] * by_hand[2])
    assert by_hand[0.5] < low < by_hand[1] < high < by_hand[2]
    slowdown = slowed["cell_fall"] / nominal["cell_fall"] - 1
    assert low <= slowdown <= high, \
        f"threshold shift of +3 sigma on {device.name} slowed the fall by {100 * slowdown:.1f}% " \
        f"({nominal['cell_fall']:.2f} to {slowed['cell_fall']:.2f} ps), against {100 * by_hand[1]:.1f}% by hand " \
        f"and a bound of {100 * low:.1f}% to {100 * high:.1f}%"
    assert slowed["cell_rise"] == pytest.approx(nominal["cell_rise"], rel=0.02)


def test_fall_slowdown_by_hand_of_a_subthreshold_pair():
    """Two devices of Id = I0 exp(Vgs / (n vt)) (1 - exp(-Vds / vt)): the slowdown is 2 / (1 + exp(-shift / (n vt)))
    less 1, at any VDD."""
    gate, drain = devices.axis(-1.1, 1.1, 0.01), devices.axis(0.0, 0.9, 0.01)
    vt = devices.thermal_voltage(25.0)
    u, w = np.meshgrid(gate, drain, indexing="ij")
    sweep = {"id": 1e-9 * np.exp((u + w / 2) / (1.3 * vt)) * -np.expm1(-w / vt),
             "gds": np.broadcast_to(1e-9 * np.exp(gate / (1.3 * vt))[:, None] / vt, u.shape).copy(),
             **{name: np.zeros_like(u) for name in devices.CHARGES}}
    lengths = np.array([19e-9, 20e-9, 21e-9, 22e-9])
    table = devices.table_from_sweeps(NFET, 25.0, gate, drain, lengths, [channel_only(sweep)] * 4)
    shift = 0.0433
    expected = 2 / (1 + math.exp(-shift / (1.3 * vt))) - 1
    assert fall_slowdown_by_hand(table, 0.35, 20e-9, shift) == pytest.approx(expected, rel=1e-4)


def test_source_bulk_voltage_stays_within_the_playback_bounds(kit, tmp_path):
    """The tables hold devices with the bulk on the source. A stacked device has its source 0.3 V above its bulk,
    and must still meet the playback bounds."""
    biases = [(0.35, 0.35), (0.70, 0.05), (0.20, 0.70), (0.00, 0.70)]
    lines, names = [], []
    for model, sign in (("nmos_rvt", 1), ("pmos_rvt", -1)):
        for index, (vgs, vds) in enumerate(biases):
            for lift in (0.0, 0.3):
                label = f"{model[0]}{index}{'s' if lift else 'b'}"
                lines += [f"vs{label} s{label} 0 {sign * lift:g}", f"vd{label} d{label} 0 {sign * (vds + lift):g}",
                          f"vg{label} g{label} 0 {sign * (vgs + lift):g}",
                          f"n{label} d{label} g{label} s{label} 0 {model} L=2e-08 nfin=1"]
                names += [f"@n{label}[{name}]" for name in ("ids",) + devices.CHARGES]
    models = kit.models("TT")
    deck = (f"* source above bulk\n.include {models}\n.temp 25\n" + "\n".join(lines)
            + "\n.control\nset numdgt=15\nop\n" + "\n".join(f"print {name}" for name in names) + "\n.endc\n.end\n")
    runner = spice.Runner(tmp_path, kit.osdi(), {"bulk": 1}, workers=1)
    values = runner.run("bulk", [spice.Job("bulk", lambda scale: deck, names, retry=False)])[0]

    bounds = CONFIG["playback"]
    for model in ("n", "p"):
        for name, bound in (("ids", bounds["current_percent"]), *((q, bounds["charge_percent"])
                                                                   for q in devices.CHARGES)):
            tied = np.array([values[f"@n{model}{index}b[{name}]"] for index in range(len(biases))])
            lifted = np.array([values[f"@n{model}{index}s[{name}]"] for index in range(len(biases))])
            scale = np.abs(tied) if name == "ids" else np.max(np.abs(tied))
            assert np.all(np.abs(lifted - tied) / scale <= bound / 100), (model, name, lifted / tied - 1)


def test_drain_terminal_current_exceeds_the_channel_current_below_the_floor(kit, tmp_path):
    """Near -0.24 V gate the channel current of nmos_rvt stops falling, below the playback floor, and the drain
    terminal current, which also carries the gate and junction leakage, is larger than it."""
    points = [(vgs, vds) for vds in (0.005, 0.755) for vgs in (-0.40, -0.24)]
    lines, names = [], []
    for index, (vgs, vds) in enumerate(points):
        lines += [f"vd{index} d{index} 0 {vds:g}", f"vg{index} g{index} 0 {vgs:g}",
                  f"n{index} d{index} g{index} 0 0 nmos_rvt L=2e-08 nfin=1"]
        names += [f"@n{index}[ids]", f"i(vd{index})"]
    models = kit.models("TT")
    deck = (f"* terminal against channel current\n.include {models}\n.temp 25\n" + "\n".join(lines)
            + "\n.control\nset numdgt=15\nop\n" + "\n".join(f"print {name}" for name in names) + "\n.endc\n.end\n")
    runner = spice.Runner(tmp_path, kit.osdi(), {"terminal": 1}, workers=1)
    values = runner.run("terminal", [spice.Job("terminal", lambda scale: deck, names, retry=False)])[0]

    channel = np.array([values[f"@n{index}[ids]"] for index in range(len(points))])
    terminal = np.array([-values[f"i(vd{index})"] for index in range(len(points))])
    assert np.all(channel < CONFIG["playback"]["current_floor_fa"] * 1e-15), channel
    # Over 0.16 V any subthreshold slope below 0.5 V a decade would more than halve the current
    for deep, near in ((0, 1), (2, 3)):
        assert channel[deep] > channel[near] / 2, channel
    assert np.all(terminal > channel), terminal / channel


# BUILT TABLES
@pytest.fixture(scope="module")
def built(summary):
    return {name: devices.Table.load(ROOT / path) for name, path in summary["tables"].items()}


def test_every_bias_of_a_cell_near_its_rails_lies_inside_the_tables(built):
    """Nodes within 0.10 V of the rails at 0.70 V, and a gate shifted by up to 0.20 V either way."""
    levels = np.linspace(-0.1, 0.8, 10)
    gate, source, drain = np.meshgrid(levels, levels, levels, indexing="ij")
    for name, table in built.items():
        for shift in (-0.2, 0.0, 0.2):
            found = table.evaluate(gate - source + shift, drain - source, 20e-9)
            assert np.all(np.isfinite(found["id"])), name


def test_stacked_device_bias_of_an_xor2_lies_inside_the_table(built):
    # XOR2xp5_R NM2 at 61.6 ps of the B falling edge: Vg -0.001 V, Vs 0.412 V, Vd 0.315 V
    found = built["n_R"].evaluate(-0.413, -0.097, 20e-9)
    assert found["id"] < 0


def test_lengths_span_six_sigma_of_the_draws(built):
    sigma = variation.load().sigma_l_nm * 1e-9
    for table in built.values():
        assert table.lengths[0] == pytest.approx(20e-9 - 6 * sigma)
        assert table.lengths[-1] == pytest.approx(20e-9 + 6 * sigma)
        table.evaluate(0.3, 0.2, 20e-9 + 6 * sigma)
        with pytest.raises(DeviceError, match="outside the table"):
            table.evaluate(0.3, 0.2, 20e-9 + 6.01 * sigma)


@pytest.mark.parametrize("vgs", [-0.6, 0.05, 0.25, 0.6])
def test_built_tables_are_c1_across_zero_drain_voltage(built, vgs):
    for name, table in built.items():
        sign = table.polarity
        left, right = table.evaluate(sign * vgs, -sign * 1e-15, 20e-9), table.evaluate(sign * vgs, sign * 1e-15, 20e-9)
        # gm is zero at Vds = 0 and a capacitance can pass through zero, so each is held to an absolute bound too
        for quantity, floor in (("did_dvds", 0.0), ("did_dvgs", 1e-15), ("dqg_dvds", 1e-24), ("dqd_dvds", 1e-24),
                                ("dqs_dvds", 1e-24), ("dqg_dvgs", 1e-24)):
            assert left[quantity] == pytest.approx(right[quantity], rel=1e-6, abs=floor), (name, quantity)


@pytest.mark.parametrize("vgs", [-0.6, 0.05, 0.25, 0.6])
def test_built_terminal_currents_are_c1_across_zero_drain_voltage(built, vgs):
    for name, table in built.items():
        sign = table.polarity
        left, right = table.evaluate(sign * vgs, -sign * 1e-15, 20e-9), table.evaluate(sign * vgs, sign * 1e-15, 20e-9)
        for current in devices.TERMINAL_CURRENTS:
            at_zero = (left[current] + sign * 1e-15 * left[f"d{current}_dvds"],
                       right[current] - sign * 1e-15 * right[f"d{current}_dvds"])
            assert at_zero[0] == pytest.approx(at_zero[1], rel=1e-9, abs=1e-26), (name, current)
            for slope in (f"d{current}_dvgs", f"d{current}_dvds"):
                assert left[slope] == pytest.approx(right[slope], rel=1e-6, abs=1e-17), (name, slope)


def test_built_terminal_currents_sum_to_zero_at_the_nodes(built):
    """At nodes of the table each current is the swept one, and the model's four sum to 0."""
    for name, table in built.items():
        sign = table.polarity
        u, w = np.meshgrid(table.gate[::20], table.drain[2::20], indexing="ij")
        found = table.evaluate(sign * (u + w / 2), sign * w, table.lengths[3])
        currents = [found[current] for current in devices.TERMINAL_CURRENTS]
        assert np.all(np.abs(sum(currents)) <= 1e-7 * np.max(np.abs(currents), axis=0) + 1e-20), name


# Terminal currents of nmos_rvt at Vgs 0 V, Vds 0.70 V, L 20 nm, nfin 1, 25 C, source and bulk at 0 V, from an
# ngspice op with zero-volt sources on the terminals as first measured: into the drain, gate, source and bulk
BY_HAND_PA = {"i_d": 16.48, "i_g": -0.34, "i_s": -10.25, "i_b": -6.04}


def test_table_terminal_currents_against_ngspice_at_zero_gate(kit, built, tmp_path):
    """The hand check: the n_R table's four terminal currents against an ngspice op of the same point, read by
    zero-volt sources and as the model's own terminal currents. The drain source sits at 0.70 V, where the
    model's 1 mOhm drain resistance rounds its reading, so of the four only its reading misses the sum to 0."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, and the hand check of the terminal currents needs it")
    names = ["i(vmd)", "i(vmg)", "i(vms)", "i(vmb)"] + [f"@n1[{name}]" for name in ("ideff", "igtot", "iseff", "isub")]
    deck = (f"* terminal currents\n.include {kit.models('TT')}\n.temp 25\nvdrain d 0 0.7\nvgate g 0 0\n"
            "vmd d dx 0\nvmg g gx 0\nvms 0 sx 0\nvmb 0 bx 0\nn1 dx gx sx bx nmos_rvt L=2e-08 nfin=1\n"
            ".control\nset numdgt=10\nop\n" + "".join(f"print {name}\n" for name in names) + ".endc\n.end\n")
    runner = spice.Runner(tmp_path, kit.osdi(), {"terminal": 1}, workers=1)
    values = runner.run("terminal", [spice.Job("terminal", lambda scale: deck, names, retry=False)])[0]
    meter = dict(zip(devices.TERMINAL_CURRENTS, (values[name] for name in names[:4])))
    model = dict(zip(devices.TERMINAL_CURRENTS, (values[name] for name in names[4:])))
    table = built["n_R"].evaluate(0.0, 0.7, 20e-9)
    bound = CONFIG["playback"]["current_percent"] / 100
    figures = {name: (float(table[name]) * 1e12, model[name] * 1e12, meter[name] * 1e12) for name in meter}
    for name, (found, by_model, by_meter) in figures.items():
        assert by_meter == pytest.approx(BY_HAND_PA[name], abs=0.005), (name, figures)
        assert found == pytest.approx(by_model, rel=bound), (name, figures)
        assert found == pytest.approx(by_meter, rel=bound), (name, figures)
    # The model's four sum to 0; the sources' readings miss by what the drain reading lacks
    assert abs(sum(model.values())) < 1e-6 * max(abs(value) for value in model.values()), model
    assert model["i_d"] - meter["i_d"] == pytest.approx(-sum(meter.values()), rel=1e-3), (model, meter)
    assert table["i_d"] > 1.6 * table["id"]


def test_device_biases_of_a_fast_xor2_arc_lie_inside_the_tables(kit, grids, built, tmp_path):
    """XOR2xp5_R at 0.70 V, the library's first slew and the cell's first load: stack nodes leave the rails."""
    cell = kit.cell("XOR2xp5", "R")
    corner = nldm.Corner("tt_0p70v", "TT", 0.70, 25.0, {"*": (60.0, 40.0)})
    runner = spice.Runner(tmp_path, kit.osdi(), {"arc": 1}, workers=1)
    characteriser = nldm.Characteriser(kit, corner, runner, grids)
    arc = next(arc for arc in arcs.derive(cell.function, cell.inputs) if arc.pin == "A")
    state = next(state for state in arc.states if dict(state.values)["B"] == 0)
    job = characteriser.arc_job(cell, arc, state, 2.8581, 0.18)

    ports = {port: port.lower() for port in kit.ports(cell.name, cell.flavour)}
    found = variation.devices(job.files["cell.sp"])
    nodes = sorted({node for device in found for node in (device.gate, device.drain, device.source)})
    vectors = [f"v({ports.get(node, 'xcell.' + node.lower())})" for node in nodes]
    lines = []
    for line in job.make(1.0).splitlines():
        lines.append(line)
        if line.startswith(".control"):
            lines += ["set wr_singlescale", "set wr_vecnames"]
        if line.startswith("tran "):
            lines.append(f"wrdata nodes_{len([l for l in lines if l.startswith('tran ')])}.txt {' '.join(vectors)}")
    deck = "\n".join(lines) + "\n"
    probe = spice.Job("xor2", lambda scale: deck, job.expected, files=job.files, retry=False,
                      data={"nodes_1.txt": (vectors, None), "nodes_2.txt": (vectors, None)})
    values = runner.run("arc", [probe])[0]

    widest = 0.0
    for name in ("nodes_1.txt", "nodes_2.txt"):
        table = values[name]
        voltage = {node: table[:, index + 1] for index, node in enumerate(nodes)}
        for device in found:
            kind = "n_R" if device.model == "nmos_rvt" else "p_R"
            vgs = voltage[device.gate] - voltage[device.source]
            vds = voltage[device.drain] - voltage[device.source]
            widest = max(widest, float(np.max(np.abs(vds))))
            for shift in (-0.2, 0.0, 0.2):
                built[kind].evaluate(vgs + shift, vds, 20e-9)
    assert widest > 0.9


@pytest.mark.parametrize("point", [(np.nan, 0.3, 20e-9), (0.3, np.nan, 20e-9), (0.3, 0.3, np.nan)])
def test_non_finite_bias_is_refused(table, point):
    with pytest.raises(DeviceError, match="outside the table"):
        table.evaluate(*point)


def test_table_refuses_another_temperature(table):
    table.evaluate(0.3, 0.3, 20e-9, temp=25.0)
    for temp in (25.02, 24.98, 85.0):
        with pytest.raises(DeviceError, match="the table is at 25 C"):
            table.evaluate(0.3, 0.3, 20e-9, temp=temp)
