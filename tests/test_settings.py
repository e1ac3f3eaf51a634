import copy
import re

import pytest

from conftest import ROOT
from glimmerdelay import settings
from glimmerdelay.settings import ConfigError

CASES = ROOT / "tests" / "cases" / "settings"
KINDS = {"ci": "build", "library": "build", "corners": "corners", "grids": "grids", "budget": "budget", "kit": "kit",
         "variation": "variation", "devices": "devices", "dma": "dma"}
DROP = object()


def good(name):
    return settings.read(CASES / f"{name}.toml", KINDS[name])


def edited(name, key, value):
    data = copy.deepcopy(good(name))
    *outer, last = key.split(".")
    table = data
    for part in outer:
        table = table[part]
    if value is DROP:
        del table[last]
    else:
        table[last] = value
    return data


def refused(name, data, match):
    path = f"config/{name}.toml"
    with pytest.raises(ConfigError, match=match) as caught:
        settings.check(data, KINDS[name], path)
    assert str(caught.value).startswith(f"{path}: ")


# GOOD FILES
@pytest.mark.parametrize("name", list(KINDS))
def test_good_file_passes_unchanged(name):
    data = good(name)
    assert data
    assert settings.check(copy.deepcopy(data), KINDS[name], "x.toml") == data


def test_flavours_may_be_left_out():
    data = edited("library", "flavours", DROP)
    assert settings.check(data, "build", "library.toml") == data


def test_dma_bounds_may_be_left_out():
    data = edited("dma", "bounds", DROP)
    assert settings.check(data, "dma", "dma.toml") == data


# UNKNOWN KEYS
@pytest.mark.parametrize("name, key", [
    ("ci", "celss"),
    ("library", "flavour"),
    ("grids", "slew.ratoi"),
    ("grids", "transient.rail"),
    ("corners", "tt_0p70v.vdd_v"),
    ("budget", "ci.second_pass"),
    ("kit", "asap7.modles"),
    ("variation", "sede"),
    ("variation", "length.sigma"),
    ("devices", "flavour"),
    ("devices", "table.stepp"),
    ("devices", "budget.tabels"),
    ("devices", "curves.family_steps"),
    ("dma", "estimator"),
    ("dma", "nfin"),
    ("dma", "measure.ideal_ohms"),
    ("dma", "switch.nfins"),
    ("dma", "estimators.array"),
    ("dma", "resistors.spread"),
    ("dma", "hand.ppb"),
    ("dma", "budget.dmas"),
    ("dma", "bounds_run.draw"),
    ("dma", "bounds.21x21.g0"),
])
def test_unknown_key_fails(name, key):
    refused(name, edited(name, key, 1), re.escape(f"{key} is not a known key"))


def test_unknown_key_suggests_the_near_one():
    refused("ci", edited("ci", "celss", ["INVx2_R"]), r"celss is not a known key \(did you mean cells\?\)")


def test_unknown_device_table_key_suggests_the_near_one():
    refused("devices", edited("devices", "budget.tabels", 6),
            r"budget\.tabels is not a known key \(did you mean tables\?\)")


@pytest.mark.parametrize("key, near", [("estimator", "estimators"), ("switches.kind", "kinds"),
                                       ("bounds_run.quantiles", "quantile")])
def test_unknown_dma_key_suggests_the_near_one(key, near):
    refused("dma", edited("dma", key, 1), re.escape(f"{key} is not a known key (did you mean {near}?)"))


def test_unknown_top_level_table_in_grids_fails():
    refused("grids", edited("grids", "slews", {"ratio": 2.0}), "slews is not a known key")


# MISSING KEYS
def test_missing_key_names_file_and_dotted_key():
    with pytest.raises(ConfigError) as caught:
        settings.check(edited("corners", "tt_0p70v.vdd", DROP), "corners", "corners.toml")
    assert str(caught.value) == "corners.toml: tt_0p70v.vdd is missing"


@pytest.mark.parametrize("name, key", [
    ("ci", "budget"),
    ("ci", "cells"),
    ("grids", "transient"),
    ("grids", "slew.widen_rounds"),
    ("grids", "slew.last_rounds"),
    ("grids", "transition.share"),
    ("grids", "arc.ps"),
    ("budget", "library.leakage"),
    ("kit", "asap7.functions"),
    ("kit", "asap7.suffix"),
    ("variation", "seed"),
    ("variation", "sigma_vth_mv_per_fin"),
    ("variation", "length"),
    ("variation", "length.sigma_nm"),
    ("devices", "kit"),
    ("devices", "flavours"),
    ("devices", "threshold.model_divisor"),
    ("devices", "playback"),
    ("devices", "table.length_sigmas"),
    ("devices", "curves.family_step"),
    ("devices", "scaling.nfin"),
    ("devices", "shift.tolerance_mv"),
    ("devices", "budget.scaling"),
    ("dma", "kit"),
    ("dma", "devices"),
    ("dma", "dut_nfin"),
    ("dma", "measure"),
    ("dma", "measure.ideal_ohm"),
    ("dma", "measure.dc_ppm"),
    ("dma", "measure.network_ppm"),
    ("dma", "switch.ratio"),
    ("dma", "estimators.arrays"),
    ("dma", "estimators.relative_most"),
    ("dma", "switches.array"),
    ("dma", "switches.kinds"),
    ("dma", "resistors.array"),
    ("dma", "resistors.spread_percent"),
    ("dma", "hand.array"),
    ("dma", "hand.ppm"),
    ("dma", "budget.dma"),
    ("dma", "bounds_run"),
    ("dma", "bounds_run.quantile"),
    ("dma", "bounds.7x13.sigma_p95_percent"),
    ("dma", "bounds.13x7.interaction_percent"),
])
def test_missing_key_fails(name, key):
    refused(name, edited(name, key, DROP), re.escape(f"{key} is missing"))


# EMPTY TABLES AND LISTS
@pytest.mark.parametrize("name, key", [
    ("ci", "cells"),
    ("ci", "corners"),
    ("library", "flavours"),
    ("grids", "loads"),
    ("grids", "slew.probe_ps"),
    ("devices", "flavours"),
    ("devices", "playback.length_sigmas"),
    ("dma", "estimators.arrays"),
    ("dma", "estimators.gate"),
    ("dma", "switches.kinds"),
    ("dma", "resistors.mean_ohm"),
    ("dma", "resistors.spread_percent"),
    ("dma", "bounds_run.relative"),
    ("dma", "bounds.21x21.g0_percent"),
])
def test_empty_list_fails(name, key):
    refused(name, edited(name, key, []), re.escape(f"{key} must not be empty"))


@pytest.mark.parametrize("name, noun", [("corners", "corner"), ("budget", "budget"), ("kit", "kit")])
def test_file_without_entries_fails(name, noun):
    refused(name, {}, f"the file defines no {noun}")


@pytest.mark.parametrize("key", ["asap7.flavours", "asap7.functions"])
def test_empty_kit_table_fails(key):
    refused("kit", edited("kit", key, {}), re.escape(f"{key} defines no"))


def test_dma_bounds_without_an_array_fail():
    refused("dma", edited("dma", "bounds", {}), "bounds defines no array")


def test_empty_sigma_table_fails():
    refused("variation", edited("variation", "sigma_vth_mv_per_fin", {}), "sigma_vth_mv_per_fin defines no model")


@pytest.mark.parametrize("name, key", [("ci", "kit"), ("ci", "build"), ("ci", "budget"), ("corners", "tt_0p70v.process"),
                                       ("kit", "asap7.lef"), ("kit", "asap7.flavours.R"), ("devices", "kit"),
                                       ("devices", "process"), ("devices", "build"), ("dma", "build"),
                                       ("dma", "estimators.dut"), ("dma", "switches.array"), ("dma", "hand.array")])
def test_empty_string_fails(name, key):
    refused(name, edited(name, key, ""), re.escape(f"{key} must not be empty"))


@pytest.mark.parametrize("key", ["cells", "corners"])
def test_empty_name_in_a_list_fails(key):
    refused("ci", edited("ci", key, ["INVx2_R", ""]), re.escape(f"{key}[1] must not be empty"))


# DUPLICATES
@pytest.mark.parametrize("name, key, value", [
    ("ci", "cells", ["INVx2_R", "NAND2xp5_L", "INVx2_R"]),
    ("ci", "corners", ["tt_0p70v", "tt_0p70v"]),
    ("library", "flavours", ["R", "L", "R"]),
    ("devices", "flavours", ["R", "SL", "R"]),
    ("dma", "estimators.arrays", ["7x13", "13x7", "7x13"]),
    ("dma", "switches.kinds", ["p_SL", "p_SL"]),
])
def test_duplicate_entry_fails(name, key, value):
    refused(name, edited(name, key, value), f'{key} lists "{value[0]}" twice')


# LIMITS
# Each limit has a value just past it, which fails, and one just inside, which passes.
LIMITS = [
    ("corners", "tt_0p70v.vdd", 0, False),
    ("corners", "tt_0p70v.vdd", -0.1, False),
    ("corners", "tt_0p70v.vdd", 1e-3, True),
    ("corners", "tt_0p70v.temp", -273.15, False),
    ("corners", "tt_0p70v.temp", -273.14, True),
    ("corners", "tt_0p70v.temp", -40, True),
    ("corners", "tt_0p70v.window_ps", 0, False),
    ("corners", "tt_0p70v.window_ps", 1e-3, True),
    ("corners", "tt_0p70v.window_ps_per_ff", -1e-3, False),
    ("corners", "tt_0p70v.window_ps_per_ff", 0, True),
    ("grids", "loads", [0.0, 0.36], False),
    ("grids", "loads", [1e-3, 0.36], True),
    ("grids", "loads", [0.72, 0.36], False),
    ("grids", "loads", [0.36, 0.72], True),
    ("grids", "loads", [0.36, 0.36], False),
    ("grids", "loads", [5.76], False),
    ("grids", "loads", [5.76, 11.52], True),
    ("grids", "loads", [0.36, 0.72, 0.5], False),
    ("grids", "slew.probe_ps", [5.0, 0.0], False),
    ("grids", "slew.probe_ps", [1e-3], True),
    ("grids", "slew.probe_window_ps", 0, False),
    ("grids", "slew.probe_window_ps", 1e-3, True),
    ("grids", "slew.ratio", 1, False),
    ("grids", "slew.ratio", 1.001, True),
    ("grids", "slew.below", 0, False),
    ("grids", "slew.below", 1e-3, True),
    ("grids", "slew.below", 1, True),
    ("grids", "slew.below", 1.001, False),
    ("grids", "slew.above", 0.999, False),
    ("grids", "slew.above", 1, True),
    ("grids", "slew.last_rounds", 0, False),
    ("grids", "slew.last_rounds", 1, True),
    ("grids", "slew.last_rounds", 1.5, False),
    ("grids", "transition", {"share": [0.1, 0.5]}, True),
    ("grids", "transition", {"share": [0.0, 1.0]}, True),
    ("grids", "transition", {"share": [0.5, 0.1]}, False),
    ("grids", "transition", {"share": [-0.01, 0.5]}, False),
    ("grids", "transition", {"share": [0.1, 1.01]}, False),
    ("grids", "transition", {"share": [0.1, 0.5, 0.9]}, False),
    ("grids", "transition", {"share": [0.1, 0.5], "derate": 0.4}, False),
    ("grids", "slew.widen_rounds", -1, False),
    ("grids", "slew.widen_rounds", 0, True),
    ("grids", "slew.widen_rounds", 1.5, False),
    ("grids", "slew.widen_rounds", 1.0, False),
    ("grids", "refine.percent", 0, False),
    ("grids", "refine.percent", 1e-3, True),
    ("grids", "refine.ps", 0, False),
    ("grids", "refine.rounds", -1, False),
    ("grids", "refine.rounds", 0, True),
    ("grids", "arc.percent", 0, False),
    ("grids", "arc.ps", 0, False),
    ("grids", "arc.ps", 1e-3, True),
    ("grids", "transient.settle_ps", 0, False),
    ("grids", "transient.steps_per_ramp", 0, False),
    ("grids", "transient.steps_per_window", 0, False),
    ("grids", "transient.rail_share", 0, False),
    ("grids", "transient.rail_share", 1e-3, True),
    ("grids", "transient.rail_share", 1, False),
    ("grids", "transient.rail_share", 0.999, True),
    ("budget", "ci.tables", -1, False),
    ("budget", "ci.tables", 0, True),
    ("budget", "ci.tables", 2.5, False),
    ("budget", "library.second", 20.0, False),
    ("variation", "seed", -1, False),
    ("variation", "seed", 0, True),
    ("variation", "seed", 1.5, False),
    ("variation", "sigma_vth_mv_per_fin.nmos_rvt", 0, False),
    ("variation", "sigma_vth_mv_per_fin.nmos_rvt", -1e-3, False),
    ("variation", "sigma_vth_mv_per_fin.pmos_slvt", -25.0, False),
    ("variation", "sigma_vth_mv_per_fin.nmos_rvt", 1e-3, True),
    ("variation", "length.sigma_nm", 0, False),
    ("variation", "length.sigma_nm", -1e-3, False),
    ("variation", "length.sigma_nm", 1e-3, True),
    ("devices", "temp", -273.15, False),
    ("devices", "temp", -273.14, True),
    ("devices", "length_nm", 0, False),
    ("devices", "length_nm", 1e-3, True),
    ("devices", "table.step", 0, False),
    ("devices", "table.step", 1e-3, True),
    ("devices", "table.gate", [0.9], False),
    ("devices", "table.gate", [-0.2, 0.35, 0.9], False),
    ("devices", "table.gate", [0.9, -0.2], False),
    ("devices", "table.gate", [-0.2, -0.2], False),
    ("devices", "table.gate", [-0.2, -0.19], True),
    ("devices", "table.drain", [-1e-3, 0.9], False),
    ("devices", "table.drain", [0.0, 0.9], True),
    ("devices", "table.drain", [0.0], False),
    ("devices", "table.drain", [0.0, 0.45, 0.9], False),
    ("devices", "table.drain", [0.9, 0.0], False),
    ("devices", "table.length_sigmas", [-1, 0, 1], False),
    ("devices", "table.length_sigmas", [-1, 0, 1, 2], True),
    ("devices", "table.length_sigmas", [-1, 0, 2, 1], False),
    ("devices", "curves.linear", 0, False),
    ("devices", "curves.linear", 1e-3, True),
    ("devices", "curves.gate", [0.9], False),
    ("devices", "curves.gate", [0.9, -0.2], False),
    ("devices", "curves.gate_step", 0, False),
    ("devices", "curves.gate_step", 1e-3, True),
    ("devices", "curves.drain", [-1e-3, 0.9], False),
    ("devices", "curves.drain", [0.0, 0.9], True),
    ("devices", "curves.drain_step", 0, False),
    ("devices", "curves.family", [0.0, 0.7], False),
    ("devices", "curves.family", [1e-3, 0.7], True),
    ("devices", "curves.family", [0.1, 0.4, 0.7], False),
    ("devices", "curves.family_step", 0, False),
    ("devices", "threshold.current_na", 0, False),
    ("devices", "threshold.current_na", 1e-3, True),
    ("devices", "threshold.model_divisor", 2.999, False),
    ("devices", "threshold.model_divisor", 3, True),
    ("devices", "playback.length_sigmas", [2.5, 0.5], False),
    ("devices", "playback.length_sigmas", [0.5], True),
    ("devices", "playback.drain", 0, False),
    ("devices", "playback.drain", 1e-3, True),
    ("devices", "playback.edge_drain", 0, False),
    ("devices", "playback.reverse_gate", [0.65, -0.9], False),
    ("devices", "playback.current_floor_fa", 0, False),
    ("devices", "playback.current_floor_fa", 1e-3, True),
    ("devices", "playback.current_percent", 0, False),
    ("devices", "playback.charge_percent", 0, False),
    ("devices", "playback.charge_percent", 1e-3, True),
    ("devices", "scaling.nfin", [0, 2], False),
    ("devices", "scaling.nfin", [1, 2], True),
    ("devices", "scaling.nfin", [1.5, 2], False),
    ("devices", "scaling.nfin", [1], False),
    ("devices", "scaling.nfin", [2, 1], False),
    ("devices", "scaling.nfin", [1, 1], False),
    ("devices", "scaling.step", 0, False),
    ("devices", "scaling.percent", 0, False),
    ("devices", "shift.mv", 0, False),
    ("devices", "shift.tolerance_mv", 0, False),
    ("devices", "shift.tolerance_mv", 1e-3, True),
    ("devices", "budget.tables", -1, False),
    ("devices", "budget.tables", 0, True),
    ("devices", "budget.curves", 1.5, False),
    ("dma", "temp", -273.15, False),
    ("dma", "temp", -273.14, True),
    ("dma", "length_nm", 0, False),
    ("dma", "length_nm", 1e-3, True),
    ("dma", "dut_nfin", 0, False),
    ("dma", "dut_nfin", 1, True),
    ("dma", "dut_nfin", 1.5, False),
    ("dma", "measure.frequency_hz", 0, False),
    ("dma", "measure.frequency_hz", 1e-3, True),
    ("dma", "measure.ideal_ohm", [0, 1e12], False),
    ("dma", "measure.ideal_ohm", [1e-6, 1e12], True),
    ("dma", "measure.ideal_ohm", [1e12, 1e-3], False),
    ("dma", "measure.ideal_ohm", [1e-3, 1e-3], False),
    ("dma", "measure.ideal_ohm", [1e-3, 1.001e-3], True),
    ("dma", "measure.ideal_ohm", [1e-3], False),
    ("dma", "measure.ideal_ohm", [1e-3, 1.0, 1e12], False),
    ("dma", "measure.dc_mv", 0, False),
    ("dma", "measure.dc_mv", 1e-3, True),
    ("dma", "measure.dc_ppm", 0, False),
    ("dma", "measure.dc_ppm", 1e-3, True),
    ("dma", "measure.dc_difference_percent", 0, False),
    ("dma", "measure.dc_difference_percent", 1e-3, True),
    ("dma", "measure.network_ppm", 0, False),
    ("dma", "measure.network_ppm", 1e-3, True),
    ("dma", "switch.nfin", 0, False),
    ("dma", "switch.nfin", 1, True),
    ("dma", "switch.nfin", 140.0, False),
    ("dma", "switch.ratio", 1, False),
    ("dma", "switch.ratio", 1.001, True),
    ("dma", "estimators.gate", [0.0, 0.5], False),
    ("dma", "estimators.gate", [1e-3, 0.5], True),
    ("dma", "estimators.gate", [0.6, 0.5], False),
    ("dma", "estimators.gate", [0.5, 0.5], False),
    ("dma", "estimators.gate", [0.5, 0.6], True),
    ("dma", "estimators.relative_most", 0, False),
    ("dma", "estimators.relative_most", 1e-3, True),
    ("dma", "switches.gate", [0.8, 0.2], False),
    ("dma", "switches.gate", [0.2, 0.8], True),
    ("dma", "resistors.gate", [-0.8], False),
    ("dma", "resistors.mean_ohm", [0.0, 100.0], False),
    ("dma", "resistors.mean_ohm", [1e-3, 100.0], True),
    ("dma", "resistors.mean_ohm", [100.0, 70.0], False),
    ("dma", "resistors.mean_ohm", [70.0, 100.0], True),
    ("dma", "resistors.spread_percent", [-0.1, 10.0], False),
    ("dma", "resistors.spread_percent", [0.0, 10.0], True),
    ("dma", "resistors.spread_percent", [10.0, 100.1], False),
    ("dma", "resistors.spread_percent", [10.0, 100.0], True),
    ("dma", "resistors.spread_percent", [20.0, 10.0], False),
    ("dma", "resistors.spread_percent", [10.0, 10.0], False),
    ("dma", "hand.gate", 0, False),
    ("dma", "hand.gate", 1e-3, True),
    ("dma", "hand.mean_ohm", 0, False),
    ("dma", "hand.mean_ohm", 1e-3, True),
    ("dma", "hand.spread_percent", -0.1, False),
    ("dma", "hand.spread_percent", 0, True),
    ("dma", "hand.spread_percent", 100.1, False),
    ("dma", "hand.spread_percent", 100, True),
    ("dma", "hand.ppm", 0, False),
    ("dma", "hand.ppm", 1e-3, True),
    ("dma", "budget.dma", -1, False),
    ("dma", "budget.dma", 0, True),
    ("dma", "budget.dma", 40.0, False),
    ("dma", "bounds_run.seed", -1, False),
    ("dma", "bounds_run.seed", 0, True),
    ("dma", "bounds_run.draws", 1, False),
    ("dma", "bounds_run.draws", 2, True),
    ("dma", "bounds_run.draws", 10000.0, False),
    ("dma", "bounds_run.quantile", 49.9, False),
    ("dma", "bounds_run.quantile", 50, True),
    ("dma", "bounds_run.quantile", 100, False),
    ("dma", "bounds_run.quantile", 99.99, True),
    ("dma", "bounds_run.relative", [0.0, 0.1], False),
    ("dma", "bounds_run.relative", [1e-3, 0.1], True),
    ("dma", "bounds_run.relative", [0.05, 0.2], False),
    ("dma", "bounds_run.relative", [0.05, 0.1999], True),
    ("dma", "bounds_run.relative", [0.1, 0.05], False),
    ("dma", "bounds.21x21.relative", [0.0, 0.05, 0.1], False),
    ("dma", "bounds.21x21.relative", [0.025, 0.05, 0.2], False),
    ("dma", "bounds.21x21.relative", [0.025, 0.05, 0.1999], True),
    ("dma", "bounds.21x21.relative", [0.05, 0.025, 0.1], False),
    ("dma", "bounds.21x21.g0_percent", [-1e-4, 0.0147, 0.0573], False),
    ("dma", "bounds.21x21.g0_percent", [0.0, 0.0147, 0.0573], True),
    ("dma", "bounds.13x7.sigma_p95_percent", [7.188, -7.3461, 7.7609], False),
    ("dma", "bounds.13x7.interaction_p95_percent", [-1e-4, 1.0, 2.0], False),
]


@pytest.mark.parametrize("name, key, value, passes", LIMITS)
def test_limit(name, key, value, passes):
    data = edited(name, key, value)
    if passes:
        assert settings.check(data, KINDS[name], f"{name}.toml") == data
    else:
        refused(name, data, re.escape(key))


@pytest.mark.parametrize("key, value, message", [
    ("table.gate", [0.9], "table.gate must hold at least 2 entries, not 1"),
    ("table.gate", [-0.2, 0.35, 0.9], "table.gate must hold at most 2 entries, not 3"),
    ("table.gate", [0.9, -0.2], "table.gate must increase strictly, but -0.2 follows 0.9"),
    ("table.drain", [-0.01, 0.9], "table.drain[0] must be at least 0, not -0.01"),
    ("scaling.nfin", [0, 2], "scaling.nfin[0] must be at least 1, not 0"),
    ("scaling.nfin", [1.5, 2], "scaling.nfin[0] must be a whole number, not 1.5"),
])
def test_device_range_message(key, value, message):
    with pytest.raises(ConfigError) as caught:
        settings.check(edited("devices", key, value), "devices", "devices.toml")
    assert str(caught.value) == f"devices.toml: {message}"


# WRONG TYPES
@pytest.mark.parametrize("name, key, value", [
    ("corners", "tt_0p70v.vdd", True),
    ("corners", "tt_0p70v.temp", False),
    ("corners", "tt_0p70v.vdd", "0.70"),
    ("corners", "tt_0p70v.vdd", float("inf")),
    ("corners", "tt_0p70v.temp", float("nan")),
    ("corners", "tt_0p70v.process", 1),
    ("grids", "slew.widen_rounds", True),
    ("grids", "loads", [0.36, True]),
    ("grids", "loads", 0.36),
    ("grids", "slew", 2.0),
    ("budget", "ci.tables", False),
    ("budget", "ci", 40),
    ("ci", "cells", "INVx2_R"),
    ("ci", "cells", ["INVx2_R", 2]),
    ("ci", "kit", ["asap7"]),
    ("kit", "asap7.flavours", "RVT"),
    ("kit", "asap7.functions.INV", True),
    ("variation", "seed", True),
    ("variation", "seed", "1"),
    ("variation", "seed", 1.0),
    ("variation", "sigma_vth_mv_per_fin.nmos_rvt", "25 mV"),
    ("variation", "sigma_vth_mv_per_fin.nmos_rvt", False),
    ("variation", "sigma_vth_mv_per_fin.nmos_rvt", float("nan")),
    ("variation", "sigma_vth_mv_per_fin.nmos_rvt", {"value": 25.0}),
    ("variation", "sigma_vth_mv_per_fin", 25.0),
    ("variation", "length", 0.5),
    ("variation", "length.sigma_nm", [0.5]),
    ("variation", "length.sigma_nm", float("inf")),
    ("devices", "kit", 7),
    ("devices", "flavours", "R"),
    ("devices", "flavours", ["R", 1]),
    ("devices", "temp", "25 C"),
    ("devices", "temp", True),
    ("devices", "length_nm", [20.0]),
    ("devices", "table", 0.01),
    ("devices", "table.gate", "-0.2 to 0.9"),
    ("devices", "table.gate", [-0.2, "0.9"]),
    ("devices", "table.step", float("nan")),
    ("devices", "curves.family", 0.7),
    ("devices", "scaling.nfin", [1, True]),
    ("devices", "budget.tables", 6.0),
    ("devices", "budget", 6),
    ("dma", "kit", ["asap7"]),
    ("dma", "temp", "25 C"),
    ("dma", "dut_nfin", True),
    ("dma", "measure", 1.0),
    ("dma", "measure.ideal_ohm", 1e-3),
    ("dma", "measure.ideal_ohm", [1e-3, "1e12"]),
    ("dma", "measure.frequency_hz", float("inf")),
    ("dma", "switch.on", "1.0 V"),
    ("dma", "switch.off", float("nan")),
    ("dma", "estimators.arrays", "7x13"),
    ("dma", "estimators.arrays", ["7x13", 21]),
    ("dma", "estimators.dut", 1),
    ("dma", "estimators.gate", 0.8),
    ("dma", "switches.array", ["21x21"]),
    ("dma", "switches.kinds", "p_SL"),
    ("dma", "resistors.spread_percent", 30.0),
    ("dma", "resistors.mean_ohm", [70.0, "100 Ohm"]),
    ("dma", "hand.gate", "0.8"),
    ("dma", "hand.spread_percent", [30.0]),
    ("dma", "budget.dma", True),
    ("dma", "budget", 40),
    ("dma", "bounds_run.seed", 1.0),
    ("dma", "bounds_run.draws", True),
    ("dma", "bounds", 1),
    ("dma", "bounds.21x21", [0.025]),
    ("dma", "bounds.21x21.relative", 0.025),
])
def test_wrong_type_fails(name, key, value):
    refused(name, edited(name, key, value), re.escape(key) + r".* must be")


@pytest.mark.parametrize("key, value, message", [
    ("resistors.spread_percent", [10.0, 100.1], "resistors.spread_percent[1] must be at most 100, not 100.1"),
    ("hand.spread_percent", -0.1, "hand.spread_percent must be at least 0, not -0.1"),
    ("measure.ideal_ohm", [1e12, 1e-3], "measure.ideal_ohm must increase strictly, but 0.001 follows 1000000000000.0"),
    ("bounds_run.quantile", 100, "bounds_run.quantile must be below 100, not 100"),
    ("bounds_run.relative", [0.05, 0.2], "bounds_run.relative[1] must be below 0.2, not 0.2"),
])
def test_dma_limit_message(key, value, message):
    with pytest.raises(ConfigError) as caught:
        settings.check(edited("dma", key, value), "dma", "dma.toml")
    assert str(caught.value) == f"dma.toml: {message}"


# A bound is read from its table by position, so a table whose lists differ in length is garbled.
@pytest.mark.parametrize("key", ["g0_percent", "sigma_p95_percent"])
def test_dma_bounds_lists_of_unequal_length_fail(key):
    data = edited("dma", f"bounds.7x13.{key}", good("dma")["bounds"]["7x13"][key][:2])
    refused("dma", data, re.escape(f"bounds.7x13.{key}"))


def test_bool_message_says_true():
    refused("corners", edited("corners", "tt_0p70v.vdd", True), "must be a number, not true")


# FILES
def test_garbled_file_names_the_path():
    path = CASES / "garbled.toml"
    with pytest.raises(ConfigError, match=re.escape(f"{path}: not valid TOML")):
        settings.read(path, "corners")


def test_garbled_variation_file_names_the_path(tmp_path):
    path = tmp_path / "variation.toml"
    path.write_text((CASES / "variation.toml").read_text().replace("sigma_nm = 0.5", "sigma_nm = 0.5 nm"))
    with pytest.raises(ConfigError, match=re.escape(f"{path}: not valid TOML")):
        settings.read(path, "variation")


def test_missing_file_names_the_path(tmp_path):
    path = tmp_path / "corners.toml"
    with pytest.raises(ConfigError, match=re.escape(f"{path}: file not found")):
        settings.read(path, "corners")


def test_folder_instead_of_file_fails(tmp_path):
    with pytest.raises(ConfigError, match=re.escape(str(tmp_path))):
        settings.read(tmp_path, "corners")


def test_file_read_is_checked(tmp_path):
    path = tmp_path / "ci.toml"
    path.write_text((CASES / "ci.toml").read_text().replace("cells", "celss"))
    with pytest.raises(ConfigError, match=re.escape(f"{path}: celss is not a known key")):
        settings.read(path, "build")


def test_unknown_kind_is_refused():
    with pytest.raises(ValueError, match="nokind"):
        settings.check({}, "nokind", "x.toml")
