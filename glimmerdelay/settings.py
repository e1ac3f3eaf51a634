import difflib
import json
import math
import operator
import re
import tomllib
from dataclasses import dataclass


class ConfigError(Exception):
    pass


# SPECIFICATIONS
# A plain dict is a table of exactly those keys. Every List and Each must hold at least one entry.

@dataclass(frozen=True)
class Text:
    """Non-empty string."""


@dataclass(frozen=True)
class Number:
    gt: float | None = None
    ge: float | None = None
    lt: float | None = None
    le: float | None = None
    whole: bool = False


@dataclass(frozen=True)
class List:
    item: object
    unique: bool = False
    increasing: bool = False
    least: int = 1
    most: int | None = None


@dataclass(frozen=True)
class Each:
    """Table of one or more entries under names of the user's choice."""
    item: object
    noun: str


@dataclass(frozen=True)
class Optional:
    spec: object


@dataclass(frozen=True)
class Either:
    """Table that gives exactly one of the keys in choice, each of them Optional in the table."""
    table: dict
    choice: tuple


@dataclass(frozen=True)
class Matched:
    """Table whose lists all hold as many entries as the list under key by, read side by side."""
    table: dict
    by: str


TEXT = Text()
POSITIVE = Number(gt=0)
COUNT = Number(ge=0, whole=True)
NAMES = List(TEXT, unique=True)
RANGE = List(Number(), increasing=True, least=2, most=2)

# Matrix-array limits, shared with dma.py
DRAWN_RELATIVE = Number(gt=0, lt=0.2)       # no drawn branch conductance reaches 0
QUANTILE = Number(ge=50, lt=100)
SPREAD_PERCENT = Number(ge=0, le=100)

LIMITS = (("gt", "above", operator.gt), ("ge", "at least", operator.ge),
          ("lt", "below", operator.lt), ("le", "at most", operator.le))

# SCHEMAS
SCHEMAS = {
    "build": {
        "kit": TEXT,
        "cells": NAMES,
        "flavours": Optional(NAMES),
        "corners": NAMES,
        "added": Optional(Each(NAMES, "corner")),
        "build": TEXT,
        "budget": TEXT,
        "solver": Optional(TEXT),
    },
    "solver": {
        "devices": TEXT,
        "batch": Number(ge=1, whole=True),
        "limits": {
            "steps_per_window": Number(ge=1, whole=True),
            "steps_per_edge": Number(ge=1, whole=True),
            "newton": Number(ge=1, whole=True),
            "halvings": COUNT,
            "lte_mv": POSITIVE,
            "rejections": COUNT,
            "vntol_uv": POSITIVE,
            "reltol": POSITIVE,
            "limit_volts": POSITIVE,
            "source_steps": Number(ge=1, whole=True),
        },
    },
    "transient_study": {
        "kit": TEXT,
        "build": TEXT,
        "hung_seconds": POSITIVE,
        "share": Number(gt=0, le=1),
        "reference": {"steps_per_window": POSITIVE, "abstol": POSITIVE},
        "candidates": List({"steps_per_window": POSITIVE, "abstol": POSITIVE}),
        "point": List({"cell": TEXT, "pin": TEXT, "stages": POSITIVE, "load_ff": POSITIVE}),
    },
    "throughput": {
        "kit": TEXT,
        "solver": TEXT,
        "cell": TEXT,
        "corner": TEXT,
        "build": TEXT,
        **{key: {"slew_ps": RANGE, "slew_ratio": Number(gt=1), "load_ff": RANGE, "load_ratio": Number(gt=1)}
           for key in ("nominal", "batch")},
    },
    "corners": Each({
        "process": TEXT,
        "vdd": POSITIVE,
        "temp": Number(gt=-273.15),
        "window_ps": Optional(POSITIVE),
        "window_ps_per_ff": Optional(Number(ge=0)),
        "scaled_from": Optional(TEXT),
        "abstol": Optional(POSITIVE),
        "steps_per_window": Optional(POSITIVE),
    }, "corner"),
    "grids": {
        "loads": List(POSITIVE, increasing=True, least=2),
        "slew": {
            "probe_ps": List(POSITIVE),
            "probe_window_ps": POSITIVE,
            "ratio": Number(gt=1),
            "below": Number(gt=0, le=1),
            "above": Number(ge=1),
            "last_rounds": Number(ge=1, whole=True),
            "widen_rounds": COUNT,
        },
        "refine": {"percent": POSITIVE, "ps": POSITIVE, "rounds": COUNT},
        "arc": {"percent": POSITIVE, "ps": POSITIVE},
        "waveform": Optional({
            "kit": TEXT,
            "flavour": TEXT,
            "flavours": NAMES,
            "shape_load_ff": POSITIVE,
            "build": TEXT,
            "guess_stage_ps": POSITIVE,
            "coarse_steps_per_stage": POSITIVE,
            "steps_per_stage": POSITIVE,
            "stages_per_edge": POSITIVE,
            "start_stages": POSITIVE,
            "abstol": POSITIVE,
        }),
        "transition": Optional({
            "share": List(Number(ge=0, le=1), increasing=True, least=2, most=2),
        }),
        "transient": {
            "settle_ps": POSITIVE,
            "steps_per_ramp": POSITIVE,
            "steps_per_window": POSITIVE,
            "rail_share": Number(gt=0, lt=1),
        },
    },
    "paths": {
        "kit": TEXT,
        "design": TEXT,
        "top": TEXT,
        "map_script": TEXT,
        "sta_script": TEXT,
        "transitions": List(POSITIVE, increasing=True, least=2, most=2),
        "loads_ff": List(POSITIVE, increasing=True, least=2, most=2),
        "off_index": Number(gt=0, lt=0.5),
        "candidates": Number(ge=1, whole=True),
        "steps_per_path": Number(ge=100, whole=True),
        "bound": Number(gt=0, lt=1),
        "runs": Number(ge=1, whole=True),
        "chains": Optional(Each(Either({
            "netlist": TEXT,
            "top": TEXT,
            "flavours": Optional(NAMES),
            "turn": Optional(List(TEXT)),
            "case": Each(Number(ge=0, le=1, whole=True), "side input"),
            "start": {"cell": TEXT, "slew_ps": POSITIVE, "load_ff": POSITIVE},
            "wires_ff": List(Number(ge=0), unique=True),
            "load_ff": POSITIVE,
            "from_stage": Number(ge=1, whole=True),
        }, ("flavours", "turn")), "chain")),
    },
    "budget": Each({step: COUNT for step in ("prepass", "tables", "capacitance", "leakage", "second")},
                   "budget"),
    "kit": Each({
        **{key: TEXT for key in ("models", "osdi", "netlist", "plain_netlist", "liberty", "lef", "suffix")},
        "device": Optional(TEXT),
        "flavours": Each(TEXT, "flavour"),
        "functions": Each(TEXT, "function"),
    }, "kit"),
    "devices": {
        "kit": TEXT,
        "process": TEXT,
        "temp": Number(gt=-273.15),
        "flavours": NAMES,
        "length_nm": POSITIVE,
        "build": TEXT,
        "table": {
            "gate": RANGE,
            "drain": List(Number(ge=0), increasing=True, least=2, most=2),
            "step": POSITIVE,
            "length_sigmas": List(Number(), increasing=True, least=4),
        },
        "curves": {
            "linear": POSITIVE,
            "saturated": POSITIVE,
            "gate": RANGE,
            "gate_step": POSITIVE,
            "drain": List(Number(ge=0), increasing=True, least=2, most=2),
            "drain_step": POSITIVE,
            "family": List(POSITIVE, increasing=True, least=2, most=2),
            "family_step": POSITIVE,
        },
        "threshold": {"current_na": POSITIVE, "fin_width_nm": POSITIVE, "model_divisor": Number(ge=3)},
        "playback": {
            "length_sigmas": List(Number(), increasing=True),
            "gate": RANGE,
            "reverse_gate": RANGE,
            "drain": POSITIVE,
            "edge_drain": POSITIVE,
            "current_percent": POSITIVE,
            "current_floor_fa": POSITIVE,
            "charge_percent": POSITIVE,
        },
        "scaling": {"nfin": List(Number(ge=1, whole=True), increasing=True, least=2), "step": POSITIVE,
                    "percent": POSITIVE},
        "shift": {"mv": POSITIVE, "tolerance_mv": POSITIVE},
        "budget": {step: COUNT for step in ("tables", "curves", "playback", "scaling")},
    },
    "dma": {
        "kit": TEXT,
        "devices": TEXT,
        "process": TEXT,
        "temp": Number(gt=-273.15),
        "length_nm": POSITIVE,
        "dut_nfin": Number(ge=1, whole=True),
        "build": TEXT,
        "measure": {
            "frequency_hz": POSITIVE,
            "ideal_ohm": List(POSITIVE, increasing=True, least=2, most=2),
            "dc_mv": POSITIVE,
            "dc_ppm": POSITIVE,
            "dc_difference_percent": POSITIVE,
            "network_ppm": POSITIVE,
        },
        "switch": {"nfin": Number(ge=1, whole=True), "on": Number(), "off": Number(), "ratio": Number(gt=1)},
        "estimators": {"arrays": NAMES, "dut": TEXT, "gate": List(POSITIVE, increasing=True),
                       "relative_most": POSITIVE},
        "switches": {"array": TEXT, "dut": TEXT, "gate": List(POSITIVE, increasing=True), "kinds": NAMES},
        "resistors": {
            "array": TEXT,
            "dut": TEXT,
            "gate": List(POSITIVE, increasing=True),
            "mean_ohm": List(POSITIVE, increasing=True),
            "spread_percent": List(SPREAD_PERCENT, increasing=True),
        },
        "hand": {"array": TEXT, "dut": TEXT, "gate": POSITIVE, "mean_ohm": POSITIVE,
                 "spread_percent": SPREAD_PERCENT, "ppm": POSITIVE},
        "budget": {"dma": COUNT},
        "bounds_run": {
            "seed": COUNT,
            "draws": Number(ge=2, whole=True),
            "quantile": QUANTILE,
            "relative": List(DRAWN_RELATIVE, increasing=True),
        },
        "bounds": Optional(Each(Matched({
            "relative": List(DRAWN_RELATIVE, increasing=True),
            **{f"{name}_percent": List(Number(ge=0))
               for name in ("g0", "sigma", "interaction", "g0_p95", "sigma_p95", "interaction_p95")},
        }, "relative"), "array")),
    },
    "study": {
        "bench": TEXT,
        "build": TEXT,
        "array": TEXT,
        "duts": NAMES,
        "gate": List(POSITIVE, increasing=True),
        "switches": NAMES,
        "mean_ohm": List(POSITIVE, increasing=True),
        "spread_percent": List(SPREAD_PERCENT, increasing=True),
        "table_check": {"dut": TEXT, "gate": POSITIVE, "percent": POSITIVE},
        "hand": {"dut": TEXT, "gate": POSITIVE, "mean_ohm": POSITIVE, "spread_percent": SPREAD_PERCENT},
        "budget": {"study": COUNT},
    },
    "variation": {
        "seed": COUNT,
        "sigma_vth_mv_per_fin": Each(POSITIVE, "model"),
        "length": {"sigma_nm": POSITIVE},
    },
}


def read(path, kind):
    """Read a TOML file of the build and check it against the schema of its kind."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise ConfigError(f"{path}: file not found") from None
    except OSError as error:
        raise ConfigError(f"{path}: cannot be read ({error.strerror})") from None
    except ValueError as error:
        raise ConfigError(f"{path}: not valid TOML ({error})") from None
    return check(data, kind, path)


def problem(value, spec):
    """Why a value fails a specification, or None where it holds."""
    try:
        walk(value, spec, "", "value")
    except ConfigError as error:
        return str(error).removeprefix("value: the file ")
    return None


def check(data, kind, path):
    """Check parsed TOML against the schema of its kind and return it unchanged."""
    if kind not in SCHEMAS:
        raise ValueError(f"unknown kind of configuration '{kind}', expected one of {', '.join(SCHEMAS)}")
    walk(data, SCHEMAS[kind], "", path)
    return data


def walk(value, spec, where, path):
    def fail(text):
        raise ConfigError(f"{path}: {where or 'the file'} {text}")

    if isinstance(spec, dict):
        if not isinstance(value, dict):
            fail(f"must be a table, not {shown(value)}")
        for key in value:
            if key not in spec:
                near = difflib.get_close_matches(str(key), list(spec), n=1)
                hint = f" (did you mean {near[0]}?)" if near else ""
                raise ConfigError(f"{path}: {joined(where, key)} is not a known key{hint}")
        for key, inner in spec.items():
            optional = isinstance(inner, Optional)
            if key not in value:
                if optional:
                    continue
                raise ConfigError(f"{path}: {joined(where, key)} is missing")
            walk(value[key], inner.spec if optional else inner, joined(where, key), path)

    elif isinstance(spec, Matched):
        walk(value, spec.table, where, path)
        count = len(value[spec.by])
        for key, item in value.items():
            if len(item) != count:
                raise ConfigError(f"{path}: {joined(where, key)} holds {len(item)} entries, but "
                                  f"{joined(where, spec.by)} holds {count}")

    elif isinstance(spec, Either):
        walk(value, spec.table, where, path)
        given = [key for key in spec.choice if key in value]
        if not given:
            fail(f"gives none of {', '.join(spec.choice)}; exactly one is needed")
        if len(given) > 1:
            fail(f"gives {' and '.join(given)}; exactly one of them is allowed")

    elif isinstance(spec, Each):
        if not isinstance(value, dict):
            fail(f"must be a table, not {shown(value)}")
        if not value:
            fail(f"defines no {spec.noun}")
        for key, inner in value.items():
            walk(inner, spec.item, joined(where, key), path)

    elif isinstance(spec, List):
        if not isinstance(value, list):
            fail(f"must be a list, not {shown(value)}")
        if not value:
            fail("must not be empty")
        if len(value) < spec.least:
            fail(f"must hold at least {spec.least} entries, not {len(value)}")
        if spec.most is not None and len(value) > spec.most:
            fail(f"must hold at most {spec.most} entries, not {len(value)}")
        for index, item in enumerate(value):
            walk(item, spec.item, f"{where}[{index}]", path)
        if spec.unique:
            for index, item in enumerate(value):
                if item in value[:index]:
                    fail(f"lists {shown(item)} twice")
        if spec.increasing:
            for index in range(1, len(value)):
                if value[index] <= value[index - 1]:
                    fail(f"must increase strictly, but {shown(value[index])} follows {shown(value[index - 1])}")

    elif isinstance(spec, Text):
        if not isinstance(value, str):
            fail(f"must be a string, not {shown(value)}")
        if not value.strip():
            fail("must not be empty")

    elif isinstance(spec, Number):
        # A TOML boolean arrives as a Python bool, which is also an int, so it is refused here by name.
        if spec.whole:
            if isinstance(value, bool) or not isinstance(value, int):
                fail(f"must be a whole number, not {shown(value)}")
        elif isinstance(value, bool) or not isinstance(value, (int, float)):
            fail(f"must be a number, not {shown(value)}")
        if not math.isfinite(value):
            fail(f"must be a finite number, not {shown(value)}")
        for name, words, holds in LIMITS:
            bound = getattr(spec, name)
            if bound is not None and not holds(value, bound):
                fail(f"must be {words} {shown(bound)}, not {shown(value)}")

    else:
        raise TypeError(f"no check for specification {spec!r}")


# MESSAGES
def joined(where, key):
    key = str(key)
    if not re.fullmatch(r"[A-Za-z0-9_-]+", key):
        key = json.dumps(key)
    return f"{where}.{key}" if where else key


def shown(value):
    """Value as it would be written in TOML."""
    if isinstance(value, dict):
        return "a table"
    if isinstance(value, list):
        return "a list"
    if isinstance(value, float) and not math.isfinite(value):
        return str(value)
    try:
        return json.dumps(value)
    except TypeError:
        return str(value)
