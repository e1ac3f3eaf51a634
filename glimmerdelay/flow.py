import concurrent.futures
import dataclasses
import hashlib
import json
import math
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from pathlib import Path

from . import kit as kit_module
from . import arcs as arcs_module
from . import devices, dma, liberty, netlist, nldm, pending, settings, solver, spice, variation
from . import report as report_module
from . import waveform as waveform_module
from .files import WriteError, read_object, remove, write_whole
from .settings import ConfigError
from .spice import Runner

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config"
STEPS = ("prepass", "tables", "capacitance", "leakage")


# COMMON
def shown(path):
    """A path relative to the project where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def requests(build_settings):
    """(request, flavour) pairs from either cells with flavours, or cells named REQUEST_FLAVOUR."""
    if "flavours" in build_settings:
        return [(cell, flavour) for flavour in build_settings["flavours"] for cell in build_settings["cells"]]
    pairs = []
    for entry in build_settings["cells"]:
        request, _, flavour = entry.rpartition("_")
        if not request or not flavour:
            raise ConfigError(f"cell '{entry}' must be written REQUEST_FLAVOUR, such as INVx2_R")
        pairs.append((request, flavour))
    return pairs


def command_line(kind, config_path, config):
    """The command of a bench, with its settings folder where that is not config/."""
    command = f"python3 -m glimmerdelay {kind} --config {Path(config_path).as_posix()}"
    if Path(config).resolve() != CONFIG:
        command += f" --settings {Path(config).as_posix()}"
    return command


def git_state():
    """Commit of the working tree and the paths that differ from it, or None outside a checkout. Builds take it
    as they start, because the code that a build runs is the code it started with."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                                 text=True, check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError):
        return None
    return {"commit": commit, "changed": sorted(line[3:] for line in changed)}


# DEVICE BENCH
def bench_setup(kind, config_path, worker_count, report, config):
    """Settings, kit, variation scheme, build folder, command line and runner of a device or matrix-array bench."""
    bench_settings = settings.read(config_path, kind)
    kit = kit_module.load(bench_settings["kit"], config)
    scheme = variation.load(Path(config) / "variation.toml")
    build = ROOT / bench_settings["build"]
    command = command_line(kind, config_path, config)
    if report:
        command += f" --report {Path(report).as_posix()}"
    runner = Runner(build, kit.osdi(), bench_settings["budget"], workers=worker_count,
                    source=f"{shown(config_path)}: budget")
    return bench_settings, kit, scheme, build, command, runner


def build_devices(config_path, worker_count=None, report=None, config=CONFIG):
    """Device bench of a configuration: tables under its build folder, a summary, and the report where asked."""
    bench_settings, kit, scheme, build, command, runner = bench_setup("devices", config_path, worker_count, report,
                                                                      config)
    bench = devices.Bench(bench_settings, kit, runner, scheme, shown(config_path))
    sources = kit_sources(kit, bench_settings["process"])
    started, state = time.time(), git_state()
    tables = bench.tables()
    playback = bench.playback(tables)
    scaling = bench.scaling()
    curves = bench.curves()
    found = bench.thresholds(curves)
    shifted = bench.thresholds(bench.curves(bench_settings["shift"]["mv"] * 1e-3))
    summary = {
        "config": shown(config_path), "settings": shown(config), "bench": bench_settings, "command": command,
        "sigma_l_nm": scheme.sigma_l_nm,
        "types": {kind.name: {"model": kind.model, "polarity": kind.polarity, "flavour": kind.flavour}
                  for kind in bench.types},
        "tables": {kind.name: shown(build / "tables" / f"{kind.model}.npz") for kind in bench.types},
        "sources": sources,
        "thresholds": found,
        "shift_mv": {name: {method: round((shifted[name][method] - values[method]) * 1e3, 4)
                            for method in devices.METHODS} for name, values in found.items()},
        "playback": playback,
        "scaling": scaling,
        "misses": devices.misses(bench_settings, found, shifted, playback, scaling),
        "runs_needed": runner.needed,
        "runs_simulated": runner.simulated,
        "step_seconds": runner.seconds,
        "workers": runner.workers,
        "wall_seconds": round(time.time() - started, 1),
        "commit": state,
    }

    # Tables are written only once every run has passed, and the summary that names them goes while they are
    # replaced, so an earlier build stays whole until this one is.
    remove(build / "summary.json")
    for kind in bench.types:
        tables[kind.name].save(build / "tables" / f"{kind.model}.npz")
    write_whole(build / "summary.json", json.dumps(summary, indent=1))
    if report:
        report_module.write_devices(report, summary, curves)
    return summary


def file_digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise ConfigError(f"cannot read {path}: {error.strerror or error}") from None


def kit_sources(kit, process):
    """Path and content digest of the model file and the OSDI binary that the device sweeps read."""
    return {key: {"path": path, "sha256": file_digest(path)}
            for key, path in (("models", kit.models(process)), ("osdi", kit.osdi()))}


def device_tables(devices_path, config=CONFIG):
    """Settings, type models, tables and table files of the device build of a device settings file.

    The tables are refused where the model file or the OSDI binary they were swept with is no longer the kit's,
    and where a table file holds another model than the type the summary names it for.
    """
    device_settings = settings.read(devices_path, "devices")
    summary_path = ROOT / device_settings["build"] / "summary.json"
    again = f"python3 -m glimmerdelay devices --config {shown(devices_path)}"
    found = read_object(summary_path, ConfigError, f"; run {again} first")
    kit = kit_module.load(device_settings["kit"], config)
    recorded = found.get("sources")
    if not isinstance(recorded, dict):
        raise ConfigError(f"{shown(summary_path)} records no digest of the model file and OSDI binary that its "
                          f"tables were swept with; run {again} to make new tables")
    for key, noun, path in (("models", "model file", kit.models(device_settings["process"])),
                            ("osdi", "OSDI binary", kit.osdi())):
        entry = recorded.get(key)
        then = entry.get("sha256") if isinstance(entry, dict) else None
        now = file_digest(path)
        if then != now:
            swept = entry.get("path") if isinstance(entry, dict) else "an unrecorded file"
            raise ConfigError(f"the device tables of {shown(summary_path)} were swept with the {noun} {swept} "
                              f"(sha256 {str(then)[:12]}), and the kit's {noun} {path} now differs from it "
                              f"(sha256 {now[:12]}); run {again} to make new tables")
    types, named = found.get("types"), found.get("tables")
    if not isinstance(types, dict) or not isinstance(named, dict) or not named:
        raise ConfigError(f"{shown(summary_path)} names no device table; run {again}")
    models, tables, paths = {}, {}, {}
    for name, table_path in named.items():
        entry = types.get(name)
        model = entry.get("model") if isinstance(entry, dict) else None
        table = devices.Table.load(ROOT / table_path)
        if table.model != model:
            raise ConfigError(f"{table_path} holds the device table of {table.model}, but {shown(summary_path)} "
                              f"names it the table of {name} ({model}); run {again}")
        models[name], tables[model], paths[model] = model, table, ROOT / table_path
    return device_settings, models, tables, paths


TERMINAL_MISS = re.compile(r"^(\w+): table terminal current (i_[dgsb]) is ")


def listed_misses(misses, path=ROOT / "signoff" / "pending", stale=True):
    """Terminal-current playback misses of the device bench that stand in the pending list by their own key,
    glimmer:devices:playback/TYPE/CURRENT. Every other miss of the bench fails it. With stale, so does such a
    row whose miss is gone, because the row must then be removed; only the project's own bench settings say
    that, since another settings file makes other tables."""
    keys = {key for key, _ in pending.read(path) if key.startswith("glimmer:devices:playback/")}
    found, seen = [], set()
    for miss in misses:
        match = TERMINAL_MISS.match(miss)
        key = match and f"glimmer:devices:playback/{match.group(1)}/{match.group(2)}"
        if key in keys:
            found.append(miss)
            seen.add(key)
    gone = sorted(keys - seen)
    if stale and gone:
        raise ConfigError(f"{shown(path)} lists {', '.join(gone)}, which the device bench no longer misses; "
                          f"remove the rows")
    return found


# MATRIX ARRAY
def build_dma(config_path, worker_count=None, report=None, config=CONFIG):
    """Matrix-array runs of a configuration: a summary under its build folder, and the report where asked."""
    dma_settings, kit, scheme, build, command, runner = bench_setup("dma", config_path, worker_count, report, config)
    bench = dma.Bench(dma_settings, kit, runner, scheme, shown(config_path))
    started, state = time.time(), git_state()
    summary = {"config": shown(config_path), "settings": shown(config), "command": command, "bench": dma_settings,
               **bench.summary(bench.run()),
               "runs_needed": runner.needed, "runs_simulated": runner.simulated, "step_seconds": runner.seconds,
               "workers": runner.workers, "wall_seconds": round(time.time() - started, 1), "commit": state}
    write_whole(build / "summary.json", json.dumps(summary, indent=1))
    if report:
        report_module.write_dma(report, summary)
    return summary


def dma_bounds(config_path, write=False):
    """Bounds text of a matrix-array configuration, written into it where asked; True where the file holds them."""
    # The bounds already in the file are left out of the check, so a file whose bounds are stale or of an older
    # form can still be written afresh.
    try:
        text = Path(config_path).read_text()
    except FileNotFoundError:
        raise ConfigError(f"{config_path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ConfigError(f"{config_path}: cannot be read ({error})") from None
    try:
        head = dma.with_bounds(text, "")
        dma_settings = settings.check(tomllib.loads(head), "dma", config_path)
        command = f"python3 -m glimmerdelay dma-bounds --config {shown(config_path)} --write"
        block = dma.bounds_text(dma_settings, command)
        updated = head + block
        current = tomllib.loads(text).get("bounds") == tomllib.loads(updated)["bounds"]
    except dma.DmaError as error:
        raise ConfigError(f"{config_path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{config_path}: not valid TOML with its bounds ({error})") from None
    if write and updated != text:
        settings.check(tomllib.loads(updated), "dma", config_path)
        write_whole(config_path, updated)
    return block, current


def study_table(bench_settings, name, config=CONFIG):
    """Device table of one type from the device bench that the matrix-array settings name."""
    devices_path = ROOT / bench_settings["devices"]
    _, models, tables, _ = device_tables(devices_path, config)
    if name not in models:
        raise ConfigError(f"the device build of {shown(devices_path)} has no table of {name}")
    return tables[models[name]]


def build_study(config_path, worker_count=None, config=CONFIG):
    """Gate-voltage study of the matrix array: a summary under its build folder, for glimmerdelay report."""
    study_settings = settings.read(config_path, "study")
    bench_path = ROOT / study_settings["bench"]
    bench_settings = settings.read(bench_path, "dma")
    kit = kit_module.load(bench_settings["kit"], config)
    scheme = variation.load(Path(config) / "variation.toml")
    build = ROOT / study_settings["build"]
    command = command_line("dma-study", config_path, config)
    runner = Runner(build, kit.osdi(), study_settings["budget"], workers=worker_count,
                    source=f"{shown(config_path)}: budget")
    others = [(f"duts[{index}]", name) for index, name in enumerate(study_settings["duts"])]
    others += [(f"switches[{index}]", name) for index, name in enumerate(study_settings["switches"])]
    bench = dma.Bench(bench_settings, kit, runner, scheme, shown(bench_path), others, shown(config_path))
    study = dma.Study(study_settings, bench, shown(config_path))
    table = study_table(bench_settings, study_settings["table_check"]["dut"], config)
    study.check_table(table)
    started, state = time.time(), git_state()
    summary = {"config": shown(config_path), "settings": shown(config), "command": command, "study": study_settings,
               "bench": bench_settings, "bench_config": shown(bench_path),
               "types": {name: {"model": kind.model, "polarity": kind.polarity, "flavour": kind.flavour}
                         for name, kind in bench.types.items()},
               **study.summary(study.run(), table),
               "runs_needed": runner.needed, "runs_simulated": runner.simulated, "step_seconds": runner.seconds,
               "workers": runner.workers, "wall_seconds": round(time.time() - started, 1), "commit": state}
    write_whole(build / "summary.json", json.dumps(summary, indent=1))
    return summary


# LIBRARY
def corner_of(corners, name, source, corners_path="corners.toml", waveforms_path=None):
    """A corner with its windows and driver waveform.

    A corner gives its transient window itself, or is scaled_from another corner that does: each flavour's
    window is then that corner's times the ratio of the flavour's stage delays at the two corners, from the
    waveform file. Without waveforms_path the corner keeps a straight ramp and needs a window of its own.
    """
    if name not in corners:
        raise ConfigError(f"{source}: corner {name} is not in {corners_path} (has {', '.join(corners)})")
    entry = corners[name]
    own = [key for key in ("window_ps", "window_ps_per_ff") if key in entry]
    if "scaled_from" in entry and own:
        raise ConfigError(f"{corners_path}: corner {name} has both scaled_from and {own[0]}")
    if "scaled_from" not in entry and len(own) != 2:
        raise ConfigError(f"{corners_path}: corner {name} needs window_ps and window_ps_per_ff, or scaled_from")
    found = read_waveforms(waveforms_path) if waveforms_path is not None else None
    if "scaled_from" in entry:
        reference = entry["scaled_from"]
        if reference not in corners or any(key not in corners[reference] for key in ("window_ps", "window_ps_per_ff")):
            raise ConfigError(f"{corners_path}: corner {name} is scaled_from {reference}, which is not a corner with "
                              f"a window of its own")
        if found is None:
            raise ConfigError(f"{corners_path}: corner {name} is scaled by stage delays, which need the waveform file")
        stages = {}
        for corner in (name, reference):
            stages[corner] = waveform_entry(found, corner, waveforms_path)["stage_ps"]
        flavours = [flavour for flavour in stages[name] if flavour in stages[reference]]
        if not flavours:
            raise ConfigError(f"{shown(waveforms_path)}: corners {name} and {reference} share no flavour")
        windows = {flavour: (corners[reference]["window_ps"] * stages[name][flavour] / stages[reference][flavour],
                             corners[reference]["window_ps_per_ff"] * stages[name][flavour] / stages[reference][flavour])
                   for flavour in flavours}
    else:
        windows = {"*": (float(entry["window_ps"]), float(entry["window_ps_per_ff"]))}
    edge = waveform_entry(found, name, waveforms_path) if found is not None else None
    points = edge["points"] if edge else nldm.RAMP
    return nldm.Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]), windows,
                       [list(point) for point in points], entry.get("abstol"), entry.get("steps_per_window"),
                       edge["slew_ps"] if edge else None, dict(edge["stage_ps"]) if edge else {})


def read_waveforms(path):
    try:
        return waveform_module.read(path)
    except waveform_module.WaveformError as error:
        raise ConfigError(str(error)) from None


def waveform_entry(found, name, path):
    if name not in found:
        raise ConfigError(f"{shown(path)} has no driver waveform of corner {name}; run python3 -m glimmerdelay "
                          f"waveform --corner {name}")
    return found[name]


def solver_setup(path, spots, config=CONFIG):
    """Limits, batch size, tables and table files of the device build that the solver settings name.

    The tables must be those of the process and temperature of every corner, swept from the kit's present model
    file and OSDI binary, and must reach every corner's supply on their gate and drain axes.
    """
    solver_settings = settings.read(path, "solver")
    try:
        limits = solver.Limits.from_settings(solver_settings["limits"])
    except solver.SolverError as error:
        raise ConfigError(f"{shown(path)}: {error}") from None
    devices_path = ROOT / solver_settings["devices"]
    device_settings, _, tables, paths = device_tables(devices_path, config)
    for spot in spots:
        if spot.process != device_settings["process"] or abs(spot.temp - device_settings["temp"]) > 0.01:
            raise ConfigError(f"{shown(path)}: corner {spot.name} is {spot.process} at {spot.temp:g} C, but the "
                              f"device tables of {shown(devices_path)} are {device_settings['process']} at "
                              f"{device_settings['temp']:g} C")
        # Nodes between the rails give a midpoint gate within +-VDD and |Vds| up to VDD
        for model, table in tables.items():
            if spot.vdd > min(table.gate[-1], -table.gate[0], table.drain[-1]):
                raise ConfigError(f"corner {spot.name} at {spot.vdd:g} V lies past the device table "
                                  f"{shown(paths[model])}, whose midpoint gate spans {table.gate[0]:g} to "
                                  f"{table.gate[-1]:g} V and |Vds| reaches {table.drain[-1]:g} V; widen [table] of "
                                  f"{shown(devices_path)}")
    return limits, solver_settings["batch"], tables, paths


def build_library(config_path, worker_count=None, config=CONFIG):
    build_settings = settings.read(config_path, "build")
    grids = settings.read(Path(config) / "grids.toml", "grids")
    budgets = settings.read(Path(config) / "budget.toml", "budget")
    corners = settings.read(Path(config) / "corners.toml", "corners")
    if build_settings["budget"] not in budgets:
        raise ConfigError(f"{config_path}: budget {build_settings['budget']} is not in {Path(config) / 'budget.toml'} "
                          f"(has {', '.join(budgets)})")
    spots = [corner_of(corners, name, config_path, Path(config) / "corners.toml", Path(config) / "waveforms.toml")
             for name in build_settings["corners"]]
    edges = read_waveforms(Path(config) / "waveforms.toml")

    kit = kit_module.load(build_settings["kit"], config)
    cells = [kit.cell(request, flavour) for request, flavour in requests(build_settings)]
    added = build_settings.get("added", {})
    strange = [name for name in added if name not in build_settings["corners"]]
    if strange:
        raise ConfigError(f"{config_path}: added cells of {strange[0]}, which is not one of its corners")
    # Cells added at one corner come after the common ones, so every corner's Liberty begins alike
    corner_cells = {spot.name: cells + [kit.cell(request, flavour)
                                        for request, flavour in requests({"cells": added.get(spot.name, [])})]
                    for spot in spots}
    every = {cell.name: cell for group in corner_cells.values() for cell in group}
    for cell in every.values():
        if cell.note:
            print(f"glimmerdelay: {cell.note}", file=sys.stderr)
    for spot in spots:
        names = [cell.name for cell in corner_cells[spot.name]]
        doubled = sorted({name for name in names if names.count(name) > 1})
        if doubled:
            raise ConfigError(f"{config_path}: {', '.join(doubled)} would be built twice at {spot.name}")
    headers = {cell.flavour: kit.header(cell.flavour) for cell in every.values()}
    first = next(iter(headers.values()))
    for flavour, values in headers.items():
        if values != first:
            raise kit_module.KitError(f"shipped Liberty header of flavour {flavour} differs from the others")

    build = ROOT / build_settings["build"]
    command = f"python3 -m glimmerdelay library --config {Path(config_path).as_posix()}"
    if Path(config).resolve() != CONFIG:
        command += f" --settings {Path(config).as_posix()}"
    summary = {"config": shown(config_path), "settings": shown(config), "command": command, "corners": {}}

    source = f"{shown(Path(config) / 'budget.toml')}: {build_settings['budget']}"
    # Each step's budget holds at every corner by itself
    budget = {f"{step}/{spot.name}": count for step, count in budgets[build_settings["budget"]].items()
              for spot in spots}
    plain = "solver" in build_settings
    if plain:
        solver_path = ROOT / build_settings["solver"]
        limits, batch, tables, paths = solver_setup(solver_path, spots, config)
        runner = solver.SolverRunner(build, tables, paths, limits, batch, budget, workers=worker_count,
                                     source=source)
        summary["solver"] = shown(solver_path)
        origin = (f"by its own transient solver ({shown(solver_path)}) on the device tables "
                  f"{', '.join(shown(path) for _, path in sorted(paths.items()))}")
    else:
        runner = Runner(build, kit.osdi(), budget, workers=worker_count, source=source)
        origin = "from its own ngspice runs"

    # A summary of an earlier build would be read beside this build's Liberty if it stopped part way. It goes
    # only once settings, tables and runner are ready, so bad input leaves an earlier build whole.
    remove(build / "summary.json")
    started, state = time.time(), git_state()
    for spot in spots:
        characteriser = nldm.Characteriser(kit, spot, runner, grids, plain=plain)
        results, slews, coverage = characteriser.tables(corner_cells[spot.name])
        characteriser.leakage(results)
        name = f"glimmerdelay_{spot.name}"
        path = build / "lib" / spot.name / f"{name}.lib"
        areas = {cell.name: kit.area(cell) for cell in corner_cells[spot.name]}
        header = nldm.written_header(first, grids.get("transition"), spot.waveform)
        liberty.write(path, name, spot, header, results, areas, command, origin)
        summary["corners"][spot.name] = corner_summary(results, slews, grids["loads"], coverage, path, spot)
        summary["corners"][spot.name]["driver"] = edges[spot.name]
        summary["corners"][spot.name]["capacitance_slews"] = {flavour: round(characteriser.stage_slew(flavour), 4)
                                                             for flavour in slews}
        summary["corners"][spot.name]["transition"] = {key: header[key] for key in nldm.THRESHOLD_KEYS[4:]
                                                       + ("slew_derate_from_library",)}
    summary["runs_needed"] = runner.needed
    summary["runs_simulated"] = runner.simulated
    summary["step_seconds"] = runner.seconds
    summary["budget_name"] = build_settings["budget"]
    summary["budget"] = budget
    summary["workers"] = runner.workers
    summary["wall_seconds"] = round(time.time() - started, 1)
    summary["substitutions"] = [cell.note for cell in every.values() if cell.note]
    summary["commit"] = state
    write_whole(build / "summary.json", json.dumps(summary, indent=1))
    return summary


def corner_summary(results, slews, loads, coverage, path, spot):
    cells = {}
    for result in results:
        worst = {}
        for tables in result.tables.values():
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                worst[kind] = max(worst.get(kind, 0.0), float(getattr(tables, kind).max()))
        cells[result.cell.name] = {
            "requested": result.cell.requested,
            "slews": result.slews,
            "loads": result.loads,
            "arcs": [{"pin": arc.pin, "sense": arc.sense, "states": [s.label() for s in arc.states]} for arc in result.arcs],
            "capacitance": result.capacitance,
            "threshold_capacitance": result.threshold_capacitance,
            "swing_capacitance": result.swing_capacitance,
            "leakage": result.leakage,
            "misses": [miss["text"] for miss in result.misses],
            "dropped": result.dropped,
            "refinement_left": [miss["text"] for miss in result.refinement],
            "largest": worst,
            "specify": nldm.specify_delays(result),
        }
    return {"liberty": shown(path), "slews": slews, "loads": loads, "coverage": coverage, "cells": cells,
            "vdd": spot.vdd, "windows": {flavour: list(pair) for flavour, pair in spot.windows.items()},
            "abstol": spot.abstol, "steps_per_window": spot.steps_per_window}


def read_summary(build):
    path = ROOT / build / "summary.json"
    summary = read_object(path, ConfigError, "; build the library first")
    if not summary.get("corners"):
        raise ConfigError(f"{path} holds no corner; build the library again")
    for key in ("config", "command", "runs_needed", "runs_simulated", "step_seconds", "budget", "workers",
                "wall_seconds", "substitutions"):
        if key not in summary:
            raise ConfigError(f"{path} has no {key}; build the library again")
    return summary


# DRIVER WAVEFORM
def build_waveform(corner_name, worker_count=None, config=CONFIG, signoff_folder=None):
    """Driver waveform and stage delays of a corner, written into the corner's entry of the waveform file.

    A coarse run of each chain on a guessed stage delay sizes a fine run on the measured one. The stage delays and
    the slew come from chains of fanout four, one a flavour. The waveform is the input edge of the fifth stage of a
    chain of the waveform's flavour whose stages each drive a capacitor of shape_load_ff: the edge of a stage into a
    capacitor, which is what a library transition measures.
    """
    config = Path(config)
    corners = settings.read(config / "corners.toml", "corners")
    grids = settings.read(config / "grids.toml", "grids")
    if "waveform" not in grids:
        raise ConfigError(f"{shown(config / 'grids.toml')} has no [waveform] table of chain settings")
    rule = grids["waveform"]
    # The chain needs no arc window, so a corner scaled by these very stage delays is read without one
    if corner_name not in corners:
        raise ConfigError(f"--corner: corner {corner_name} is not in {config / 'corners.toml'} (has "
                          f"{', '.join(corners)})")
    entry = corners[corner_name]
    spot = nldm.Corner(corner_name, entry["process"], float(entry["vdd"]), float(entry["temp"]), {})
    kit = kit_module.load(rule["kit"], config)
    flavours = list(rule["flavours"])
    if rule["flavour"] not in flavours:
        raise ConfigError(f"{shown(config / 'grids.toml')}: waveform flavour {rule['flavour']} is not in its flavours")
    path = config / "waveforms.toml"
    if path.exists():
        read_waveforms(path)
    build = ROOT / rule["build"]
    # Each step runs every flavour's chain of fanout four and the loaded chain of the waveform's flavour
    chains = [(flavour, None) for flavour in flavours] + [(rule["flavour"], float(rule["shape_load_ff"]))]
    runner = Runner(build, kit.osdi(), {f"{step}/{spot.name}": len(chains) for step in ("coarse", "fine")},
                    workers=worker_count, source=f"{shown(config / 'grids.toml')}: waveform")
    started, state = time.time(), git_state()

    def jobs(stages, steps, start):
        return [waveform_module.chain_job(kit, spot, flavour, stage, start * stage, steps, rule["stages_per_edge"],
                                          rule["abstol"], load) for (flavour, load), stage in zip(chains, stages)]

    coarse = runner.run(f"coarse/{spot.name}", jobs([rule["guess_stage_ps"]] * len(chains),
                                                    rule["coarse_steps_per_stage"], rule["start_stages"]))
    stages = [(values["stage_rise"] + values["stage_fall"]) / 2 * 1e12 for values in coarse]
    chosen = jobs(stages, rule["steps_per_stage"], rule["start_stages"])
    fine = runner.run(f"fine/{spot.name}", chosen)
    edges = []
    for job, values in zip(chosen, fine):
        times, volts = values["edge.txt"][:, 0], values["edge.txt"][:, 1]
        half = (times[-1] + times[0]) / 2
        try:
            rise = waveform_module.edge_times(times[times < half], volts[times < half], spot.vdd, True)
            fall = waveform_module.edge_times(times[times >= half], volts[times >= half], spot.vdd, False)
        except waveform_module.WaveformError as error:
            raise waveform_module.WaveformError(f"{job.name}: {error}") from None
        edges.append((rise, fall))
    points, departure = waveform_module.shape(*edges[-1])
    rise, fall = edges[flavours.index(rule["flavour"])]
    lower, upper = waveform_module.LEVELS.index(0.1), waveform_module.LEVELS.index(0.9)
    slew = ((rise[upper] - rise[lower]) + (fall[upper] - fall[lower])) / 2 * 1e12
    command = f"python3 -m glimmerdelay waveform --corner {corner_name}"
    if config.resolve() != CONFIG:
        command += f" --settings {config.as_posix()}"
    entry = {
        "command": command,
        # The file that this command writes is no change to the code that made it
        "commit": state["commit"] + (" with changes" if set(state["changed"]) - {shown(path)} else "")
        if state else "outside git",
        "stage_ps": {flavour: round((values["stage_rise"] + values["stage_fall"]) / 2 * 1e12, 3)
                     for flavour, values in zip(flavours, fine)},
        "slew_ps": round(slew, 3),
        "departure": departure,
        "points": points,
    }
    waveform_module.write(path, corner_name, entry)
    # Another settings folder declares nowhere unless it names its signoff folder, so it never rewrites the project's
    if signoff_folder is None and config.resolve() == CONFIG:
        signoff_folder = ROOT / "signoff"
    declared = waveform_module.declare(signoff_folder, corner_name, points, command) if signoff_folder else []
    summary = {"corner": corner_name, "entry": entry, "declared": [shown(path) for path in declared],
               "runs_needed": runner.needed,
               "runs_simulated": runner.simulated, "step_seconds": runner.seconds,
               "wall_seconds": round(time.time() - started, 1),
               "edges": {flavour if load is None else f"{flavour} into {load:g} fF": {"rise": rise_times,
                                                                                        "fall": fall_times}
                         for (flavour, load), (rise_times, fall_times) in zip(chains, edges)}}
    write_whole(build / f"{corner_name}.json", json.dumps(summary, indent=1))
    return entry


# TRANSIENT SETTINGS
def transient_study(config_path, corner_name, worker_count=None, config=CONFIG):
    """Delay and slew of hard arc points at each candidate step and abstol against a reference run of the corner.

    A candidate's error is its worst distance from the reference as a share of the arc bound. A run that stalls
    past the study's hung limit, or fails after the one retry in a longer window that every arc run has, marks its
    candidate failed, and the study goes on.
    """
    config = Path(config)
    study = settings.read(config_path, "transient_study")
    corners = settings.read(config / "corners.toml", "corners")
    grids = settings.read(config / "grids.toml", "grids")
    spot = corner_of(corners, corner_name, "--corner", config / "corners.toml", config / "waveforms.toml")
    stages = waveform_entry(read_waveforms(config / "waveforms.toml"), corner_name,
                            config / "waveforms.toml")["stage_ps"]
    kit = kit_module.load(study["kit"], config)
    settings_list = [("reference", study["reference"])] + [(f"candidate{index}", entry) for index, entry
                                                            in enumerate(study["candidates"], 1)]
    build = ROOT / study["build"]
    points = []
    for point in study["point"]:
        (request, flavour), = requests({"cells": [point["cell"]]})
        cell = kit.cell(request, flavour)
        if flavour not in stages:
            raise ConfigError(f"{shown(config_path)}: the waveform file has no stage delay of flavour {flavour}")
        arcs = [arc for arc in arcs_module.derive(cell.function, cell.inputs) if arc.pin == point["pin"]]
        if not arcs:
            raise ConfigError(f"{shown(config_path)}: {cell.name} has no arc from pin {point['pin']}")
        for state in arcs[0].states:
            points.append((cell, arcs[0], state, point["stages"] * stages[flavour], point["load_ff"]))
    runner = Runner(build, kit.osdi(), {f"{name}/{corner_name}": len(points) for name, _ in settings_list},
                    workers=worker_count, source=shown(config_path), hung_seconds=study["hung_seconds"])
    started, state = time.time(), git_state()
    figures = {}
    for name, entry in settings_list:
        corner = dataclasses.replace(spot, abstol=entry["abstol"], steps_per_window=entry["steps_per_window"])
        characteriser = nldm.Characteriser(kit, corner, runner, grids)
        jobs = [characteriser.arc_job(cell, arc, side, slew, load) for cell, arc, side, slew, load in points]
        step = f"{name}/{corner_name}"
        runner.admit(step, jobs)
        begun = time.time()
        outcomes = []
        with concurrent.futures.ThreadPoolExecutor(runner.workers) as pool:
            for job, future in zip(jobs, [pool.submit(runner.one, step, job) for job in jobs]):
                try:
                    values = future.result()
                except spice.SpiceError as error:
                    outcomes.append({"job": job.name, "failed": str(error)})
                else:
                    outcomes.append({"job": job.name, **{key: values[key] * 1e12 for key in
                                                         ("delay_a", "delay_b", "slew_a", "slew_b")}})
                runner.report(step, len(outcomes), len(jobs))
        figures[name] = {**entry, "seconds": round(time.time() - begun, 1), "runs": outcomes}
    chosen = choose_transient(figures, [name for name, _ in settings_list[1:]], grids["arc"], study["share"])
    summary = {"command": f"python3 -m glimmerdelay transient-study --config {Path(config_path).as_posix()} "
                          f"--corner {corner_name}",
               "corner": corner_name, "share": study["share"], "figures": figures,
               "chosen": chosen, "commit": state,
               "wall_seconds": round(time.time() - started, 1)}
    write_whole(build / f"{corner_name}.json", json.dumps(summary, indent=1))
    return summary


def choose_transient(figures, names, tolerance, share):
    """The first candidate whose worst error against the reference is within share of the arc bound.

    Each candidate gains worst_share, or None where one of its runs failed. A failed reference run is an error.
    """
    reference = figures["reference"]["runs"]
    failed = [outcome for outcome in reference if "failed" in outcome]
    if failed:
        raise ConfigError(f"the reference run of {failed[0]['job']} failed: {failed[0]['failed']}")
    chosen = None
    for name in names:
        runs = figures[name]["runs"]
        if len(runs) != len(reference) or any(a["job"].split("/", 1)[1] != b["job"].split("/", 1)[1]
                                              for a, b in zip(runs, reference)):
            raise ConfigError(f"candidate {name} did not run the reference's points")
        worst = 0.0
        for outcome, expected in zip(runs, reference):
            if "failed" in outcome:
                worst = None
                break
            for key in ("delay_a", "delay_b", "slew_a", "slew_b"):
                worst = max(worst, abs(outcome[key] - expected[key]) / nldm.bound(expected[key], tolerance))
        figures[name]["worst_share"] = worst
        if chosen is None and worst is not None and worst <= share:
            chosen = name
    return chosen


# SOLVER THROUGHPUT
def throughput(config_path, config=CONFIG):
    """Seconds per arc point of the solver against ngspice over the same points of one arc, one core each.

    ngspice runs every point in a fresh run folder one after another. The solver takes the nominal points one
    run at a time and the batch points as one batch, in this process.
    """
    speed = settings.read(config_path, "throughput")
    corners = settings.read(Path(config) / "corners.toml", "corners")
    grids = settings.read(Path(config) / "grids.toml", "grids")
    spot = corner_of(corners, speed["corner"], shown(config_path), Path(config) / "corners.toml",
                     Path(config) / "waveforms.toml")
    limits, _, tables, _ = solver_setup(ROOT / speed["solver"], [spot], config)
    kit = kit_module.load(speed["kit"], config)
    (request, flavour), = requests({"cells": [speed["cell"]]})
    cell = kit.cell(request, flavour)
    if cell.note:
        print(f"glimmerdelay: {cell.note}", file=sys.stderr)
    arc = arcs_module.derive(cell.function, cell.inputs)[0]
    state = arc.states[0]
    characteriser = nldm.Characteriser(kit, spot, None, grids, plain=True)

    def points(key):
        slews = nldm.geometric(*speed[key]["slew_ps"], speed[key]["slew_ratio"])
        loads = nldm.geometric(*speed[key]["load_ff"], speed[key]["load_ratio"])
        return [(slew, load) for slew in slews for load in loads]

    build = ROOT / speed["build"]
    try:
        build.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise WriteError(f"cannot make {build}: {error.strerror or error}") from None
    state_before = git_state()
    figures = {}
    for key in ("nominal", "batch"):
        chosen = points(key)
        jobs = [characteriser.arc_job(cell, arc, state, slew, load) for slew, load in chosen]
        folder = Path(tempfile.mkdtemp(prefix=f"{key}.", dir=build))
        try:
            runner = Runner(folder, kit.osdi(), {"tables": len(jobs)}, workers=1)
            started = time.perf_counter()
            expected = runner.run("tables", jobs)
            spice_seconds = time.perf_counter() - started
        finally:
            shutil.rmtree(folder, ignore_errors=True)
        decks = [netlist.read(job.make(1.0), "deck.sp", job.files) for job in jobs]
        labels = [job.name for job in jobs]
        started = time.perf_counter()
        if key == "nominal":
            outputs = [solver.solve([deck], tables, limits, [label])[0] for deck, label in zip(decks, labels)]
        else:
            outputs = solver.solve(decks, tables, limits, labels)
        solver_seconds = time.perf_counter() - started
        worst = 0.0
        for job, output, reference in zip(jobs, outputs, expected):
            found = spice.parse(output, job.expected, job.name)
            for name in ("delay_a", "delay_b", "slew_a", "slew_b"):
                worst = max(worst, abs(found[name] / reference[name] - 1))
        figures[key] = {"points": len(jobs), "ngspice_seconds": round(spice_seconds, 2),
                        "solver_seconds": round(solver_seconds, 2),
                        "ngspice_per_point": spice_seconds / len(jobs), "solver_per_point": solver_seconds / len(jobs),
                        "ratio": spice_seconds / solver_seconds, "worst_percent": round(100 * worst, 3)}
    summary = {"config": shown(config_path), "command": command_line("throughput", config_path, config),
               "cell": cell.name, "requested": speed["cell"], "substitution": cell.note, "arc": f"{arc.pin} to {cell.output}",
               "corner": spot.name, "figures": figures,
               "commit": state_before}
    write_whole(build / "summary.json", json.dumps(summary, indent=1))
    return summary


# VERILOG
def write_verilog(build, corner_name, folder=ROOT / "verilog"):
    """Verilog of every cell in a build, with specify delays from its tables at one corner."""
    build = Path(build)
    summary = read_summary(build)
    summary_path = ROOT / build / "summary.json"
    if corner_name not in summary["corners"]:
        raise ConfigError(f"{summary_path} has no corner {corner_name}")
    config = ROOT / summary.get("settings", str(CONFIG))
    build_settings = settings.read(ROOT / summary["config"], "build")
    kit = kit_module.load(build_settings["kit"], config)
    command = f"python3 -m glimmerdelay verilog --build {build.as_posix()} --corner {corner_name}"
    if Path(folder).resolve() != (ROOT / "verilog").resolve():
        command += f" --out {shown(folder)}"
    written = []
    added = requests({"cells": build_settings.get("added", {}).get(corner_name, [])})
    for request, flavour in requests(build_settings) + added:
        cell = kit.cell(request, flavour)
        entry = summary["corners"][corner_name]["cells"].get(cell.name)
        if entry is None:
            raise ConfigError(f"{cell.name} is not in {summary_path}")
        path = Path(folder) / f"{cell.name}.v"
        write_whole(path, liberty.verilog(cell, entry["specify"]["delays"], command))
        written.append(path)
    return written


# REPORTS
def arc_errors(report, tolerance):
    """Worst delay and slew error of each cell from signoff's arcs items, in percent of ngspice.

    An item carries the range of signoff's runs over the side states its group allows, and its error
    is the distance from the table to that range.
    """
    worst = {}
    for item in report["checks"]["arcs"]["items"]:
        if "table_ps" not in item:
            continue
        cell, _, kind = item["name"].split("/")[:3]
        low, high = min(item["ngspice_ps"]), max(item["ngspice_ps"])
        table = item["table_ps"]
        nearest = min(max(table, low), high)
        error = 100.0 * (table - nearest) / nearest if nearest else math.inf
        share = 100.0 * abs(table - nearest) / nldm.bound(nearest, tolerance)
        entry = worst.setdefault(cell, {"delay": 0.0, "slew": 0.0, "items": 0, "share": 0.0})
        entry["items"] += 1
        entry["share"] = max(entry["share"], share)
        if abs(error) > abs(entry[kind]):
            entry[kind] = error
    return worst


def throughput_lines(path):
    """The solver's seconds per arc point against ngspice's, from a throughput summary."""
    speed = read_object(path, ConfigError, "; run python3 -m glimmerdelay throughput first")
    try:
        figures = speed["figures"]
        state = speed["commit"]
        lines = ["", "## Solver throughput", "",
                 f"Measured by `{speed['command']}` {'at commit ' + state['commit'] if state else 'outside git'}"
                 f"{' with changes to ' + ', '.join(state['changed']) if state and state['changed'] else ''}, on "
                 f"{speed['cell']} {speed['arc']} at {speed['corner']}"
                 f"{' (' + speed['substitution'] + ')' if speed.get('substitution') else ''}. ngspice ran each point "
                 "in a fresh run folder "
                 "one after another, and the solver took the nominal points one run at a time and the batch points "
                 "as one batch, each on one core. The worst error is that of the solver's delays and slews against "
                 "those ngspice runs. Throughput is a figure, not a gate.", "",
                 "| Points | Solved as | ngspice s per point | Solver s per point | ngspice over solver | "
                 "Worst error (%) |", "|---|---|---|---|---|---|"]
        for key, shape in (("nominal", "one run at a time"), ("batch", "one batch")):
            entry = figures[key]
            lines.append(f"| {entry['points']} | {shape} | {entry['ngspice_per_point']:.3f} | "
                         f"{entry['solver_per_point']:.3f} | {entry['ratio']:.2f} | {entry['worst_percent']:.2f} |")
    except (KeyError, TypeError) as error:
        raise ConfigError(f"{path}: not a throughput summary ({error})") from None
    return lines


def set_aside(build, corner_name, entry):
    """The timed-path bench's gate of a corner whose Liberty it set aside, or None where the Liberty is in place."""
    liberty_path = ROOT / entry["liberty"]
    aside = liberty_path.with_name(liberty_path.name + ".path_miss")
    if liberty_path.is_file() or not aside.is_file():
        return None
    bench_path = ROOT / build / "paths" / "summary.json"
    bench = read_object(bench_path, ConfigError, f"; {shown(aside)} is set aside, but no bench summary says why")
    figures = bench.get("corners", {}).get(corner_name)
    if not isinstance(figures, dict) or shown(aside) not in bench.get("set_aside", []):
        raise ConfigError(f"{shown(aside)} is set aside, but {shown(bench_path)} does not set it aside")
    return figures["gate"]


def write_set_aside(build, summary, corner_name, gate, out):
    """Short report of a corner whose Liberty the timed-path bench set aside, so signoff judged no table of it."""
    lines = [f"# Library at {corner_name}", "",
             f"Made by `{summary['command']}`. This file is written by `python3 -m glimmerdelay report`.", "",
             f"The Liberty of this corner is set aside: the timed-path bench of `{Path(build).as_posix()}` measured "
             f"{100 * gate['worst']:+.2f}% ({gate['case']}) against its bound of {100 * gate['bound']:g}%, so the "
             "file carries the suffix `.path_miss`, and signoff judged no table of it. The bench's report gives "
             "every case."]
    write_whole(out, "\n".join(lines) + "\n")
    return Path(out)


def write_report(build, signoff_report, out, config=CONFIG, speed=None, corner_name=None):
    """Short report of one corner of a build against its signoff run; the only corner where corner_name is None."""
    summary = read_summary(build)
    if corner_name is None:
        if len(summary["corners"]) != 1:
            raise ConfigError(f"{ROOT / build / 'summary.json'} holds corners {', '.join(summary['corners'])}; "
                              f"name one with --corner")
        corner_name = next(iter(summary["corners"]))
    if corner_name not in summary["corners"]:
        raise ConfigError(f"{ROOT / build / 'summary.json'} has no corner {corner_name} (has "
                          f"{', '.join(summary['corners'])})")
    gate = set_aside(build, corner_name, summary["corners"][corner_name])
    if gate is not None:
        return write_set_aside(build, summary, corner_name, gate, out)
    report = read_object(signoff_report, ConfigError)
    if "arcs" not in report.get("checks", {}) or "verdict" not in report:
        raise ConfigError(f"{signoff_report} has no verdict or no arcs check")
    tolerance = settings.read(ROOT / summary.get("settings", config) / "grids.toml", "grids")["arc"]
    worst = arc_errors(report, tolerance)
    state = summary.get("commit")
    if state is None:
        built = "The commit of the build was not recorded."
    elif state["changed"]:
        built = f"Built at commit {state['commit']}, with uncommitted changes in {', '.join(state['changed'])}."
    else:
        built = f"Built at commit {state['commit']}."
    bound = f"{tolerance['percent']:g}% or {tolerance['ps']:g} ps"
    lines = [
        f"# Library at {corner_name}",
        "",
        f"Made by `{summary['command']}` and `signoff run {report.get('name')}`. {built}",
        "This file is written by `python3 -m glimmerdelay report`.",
        "",
        f"Verdict of signoff: **{report['verdict']}**.",
        "",
    ]
    if "solver" in summary:
        lines[4:4] = [f"Built by the own solver with the settings `{summary['solver']}`, on the device tables and "
                      "the plain netlists, so no figure of this Liberty comes from an ngspice run.", ""]
    for name, value in sorted(report.get("figures", {}).items()):
        lines.append(f"- {name}: {value:.3f}")
    lines += ["", f"Errors are of the table against signoff's own ngspice runs. The bound is {bound}, whichever is "
              "larger, so a small delay can be more than the percentage off and pass. The last error column gives "
              "the largest share of that bound used by any item of the cell. A group that allows several side "
              "states is run by signoff in each of them, and its error is the distance from the table to the range "
              "of those runs, which is zero inside it. The States column gives the most side states of any arc of the cell.",
              "", "| Cell | Items | States | Worst delay error (%) | Worst slew error (%) | "
              "Largest share of the bound (%) | Slew points | Load points |", "|---|---|---|---|---|---|---|---|"]
    for corner in [summary["corners"][corner_name]]:
        for cell, entry in corner["cells"].items():
            if cell not in worst:
                raise ConfigError(f"{signoff_report} has no arcs item of {cell}")
            errors = worst[cell]
            states = max(len(arc["states"]) for arc in entry["arcs"])
            lines.append(f"| {cell} | {errors['items']} | {states} | {errors['delay']:+.2f} | "
                         f"{errors['slew']:+.2f} | {errors['share']:.0f} | {len(entry['slews'])} | "
                         f"{len(entry['loads'])} |")
    noun = "Solver" if "solver" in summary else "ngspice"
    lines += ["", f"| Step | {noun} runs needed | Simulated | Budget | Wall seconds |", "|---|---|---|---|---|"]
    for step in (f"{kind}/{corner_name}" for kind in STEPS):
        figures = [summary[key].get(step) for key in ("runs_needed", "runs_simulated", "budget", "step_seconds")]
        if any(figure is None for figure in figures):
            raise ConfigError(f"{ROOT / build / 'summary.json'} has no run count, budget or time of step {step}")
        lines.append("| " + " | ".join([step] + [str(figure) for figure in figures]) + " |")
    lines += ["", "A run that was needed but not simulated was read from the deck cache, filled by an earlier build or by "
              "a centre that refinement later made a grid point.",
              "", f"Wall time of the characterisation: {summary['wall_seconds']} s on {summary['workers']} workers."]
    lines.append("")
    if summary["substitutions"]:
        lines.append("Requested drives that the kit lacks, and the cells built in their place:")
        lines += [f"- {note}" for note in summary["substitutions"]]
    else:
        lines.append("Every requested drive is in the kit, so no cell stands in for another.")
    misses = [(cell, miss) for cell, entry in summary["corners"][corner_name]["cells"].items()
              for miss in entry["misses"]]
    lines.append("")
    if misses:
        lines.append(f"Arcs left out of the Liberty (centre misses over {bound}):")
        lines += [f"- {cell}: {miss}" for cell, miss in misses]
    else:
        lines.append(f"No arc missed {bound} at any cell centre, so none was left out.")
    if speed is not None:
        lines += throughput_lines(speed)
    cells = summary["corners"][corner_name]["cells"]
    problems, ratios = [], []
    for cell, entry in cells.items():
        for key in ("swing_capacitance", "threshold_capacitance"):
            if key not in entry:
                raise ConfigError(f"{ROOT / build / 'summary.json'}: {cell} has no {key}; build it again")
        problems += nldm.capacitance_problems(cell, entry["threshold_capacitance"], entry["swing_capacitance"],
                                              corner_name)
        ratios += [first / whole for pin in entry["threshold_capacitance"]
                   for first, whole in zip(entry["threshold_capacitance"][pin], entry["swing_capacitance"][pin])]
    entry = summary["corners"][corner_name]
    for key in ("capacitance_slews", "transition"):
        if key not in entry:
            raise ConfigError(f"{ROOT / build / 'summary.json'}: {corner_name} has no {key}; build it again")
    edges = ", ".join(f"{flavour} {slew:.4g} ps" for flavour, slew in sorted(entry["capacitance_slews"].items()))
    transition = entry["transition"]
    lines.append("")
    lines.append(f"Transitions are measured from {transition['slew_lower_threshold_pct_rise']:g} to "
                 f"{transition['slew_upper_threshold_pct_rise']:g}% of the swing with a derate of "
                 f"{transition['slew_derate_from_library']:g}. The charge up to the input's delay threshold from an "
                 f"edge of the flavour's fanout-of-four slew ({edges}) is {min(ratios):.3f} to {max(ratios):.3f} of "
                 f"the charge over the swing. The written pin capacitance is the mean of the two, which signoff "
                 f"does not compare.")
    lines += [f"- outside {nldm.CAPACITANCE_BAND[0]:g} to {nldm.CAPACITANCE_BAND[1]:g}: {problem}" for problem in problems]
    write_whole(out, "\n".join(lines) + "\n")
    if problems:
        raise ConfigError(f"{out}: {len(problems)} pin capacitances lie outside their band, the first {problems[0]}")


def ramp_figures(path):
    """Kit median and the largest share of the bound of a library report, with the commit it names."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ConfigError(f"cannot read the earlier report {path}: {error.strerror or error}") from None
    median = re.search(r"^- kit_median_error_\w+_pct: ([-\d.]+)$", text, re.M)
    commit = re.search(r"Built at commit (\w+)", text)
    shares = []
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0].endswith(("_R", "_L", "_SL")):
            try:
                shares.append(float(cells[5]))
            except ValueError:
                raise ConfigError(f"{path}: cannot read the share of the bound in '{line.strip()}'") from None
    if median is None or commit is None or not shares:
        raise ConfigError(f"{path} holds no kit median, commit or cell row of a library report")
    return {"median": float(median.group(1)), "share": max(shares), "commit": commit.group(1), "cells": len(shares)}


def write_corners_report(build, signoff_pattern, before, out, config=CONFIG):
    """Every corner of a build against its own signoff run, the kit median at 0.70 V before and after the driver
    waveform, and the waveforms with a plot beside the report.

    signoff_pattern names each corner's report.json with {supply} for the part of the corner's name after its
    process, such as 0p35v.
    """
    summary = read_summary(build)
    tolerance = settings.read(ROOT / summary.get("settings", config) / "grids.toml", "grids")["arc"]
    ramp = ramp_figures(before)
    waveforms = {}
    for corner, entry in summary["corners"].items():
        if "driver" not in entry or "windows" not in entry:
            raise ConfigError(f"{ROOT / build / 'summary.json'}: corner {corner} records no driver waveform or "
                              f"window; build the library again")
        waveforms[corner] = entry["driver"]
    reports, aside = {}, {}
    for corner in summary["corners"]:
        gate = set_aside(build, corner, summary["corners"][corner])
        if gate is not None:
            aside[corner] = gate
            reports[corner] = (None, None, {})
            continue
        path = Path(signoff_pattern.format(supply=corner.split("_", 1)[1]))
        report = read_object(path, ConfigError, f"; run signoff for corner {corner}")
        if "arcs" not in report.get("checks", {}) or "verdict" not in report:
            raise ConfigError(f"{path} has no verdict or no arcs check")
        worst = arc_errors(report, tolerance)
        if not worst:
            raise ConfigError(f"{path}: signoff judged no arc of corner {corner}")
        reports[corner] = (path, report, worst)
    state = summary.get("commit")
    built = (f"Built at commit {state['commit']}" + (f", with uncommitted changes in {', '.join(state['changed'])}"
                                                      if state["changed"] else "") + "." if state
             else "The commit of the build was not recorded.")
    out = Path(out)
    plot = out.with_name(f"{out.stem}_waveforms.png")
    command = (f"python3 -m glimmerdelay report --corners {Path(build).as_posix()} --signoff '{signoff_pattern}' "
               f"--before {Path(before).as_posix()} --out {out.as_posix()}")
    bound = f"{tolerance['percent']:g}% or {tolerance['ps']:g} ps"
    lines = [f"# Library at every corner", "",
             f"Made by `{summary['command']}` and one `signoff run` a corner, on {summary['workers']} workers. {built} "
             f"This file is written by `{command}`.", "",
             "| Corner | Verdict of signoff | Cells | Largest share of the bound (%) | Table runs needed | "
             "Simulated | Seconds of all steps |", "|---|---|---|---|---|---|---|"]
    for corner, (path, report, worst) in reports.items():
        steps = [f"{kind}/{corner}" for kind in STEPS]
        if any(step not in summary[key] for step in steps for key in ("runs_needed", "runs_simulated", "step_seconds")):
            raise ConfigError(f"{ROOT / build / 'summary.json'} has no run count or time of a step of {corner}")
        needed = summary["runs_needed"][f"tables/{corner}"]
        simulated = summary["runs_simulated"][f"tables/{corner}"]
        seconds = sum(summary["step_seconds"][step] for step in steps)
        if corner in aside:
            lines.append(f"| {corner} | set aside by the timed-path bench ({100 * aside[corner]['worst']:+.2f}%, "
                         f"{aside[corner]['case']}), not signed off | {len(summary['corners'][corner]['cells'])} | "
                         f"none | {needed} | {simulated} | {seconds:.0f} |")
            continue
        largest = max(entry["share"] for entry in worst.values())
        lines.append(f"| {corner} | {report['verdict']} | {len(summary['corners'][corner]['cells'])} | "
                     f"{largest:.0f} | {needed} | {simulated} | {seconds:.0f} |")
    lines += ["", "Simulated counts the table runs that this build ran, and the seconds are this build's own. A run that "
              "was needed but not simulated was read from the run cache, filled by an earlier build.",
              "", f"The share of the bound is the table's distance from signoff's own ngspice runs over the bound of "
              f"{bound}, whichever is larger, as in each corner's own report. Each cell's largest share at each "
              "corner follows, with the pins left out of a corner's Liberty where any were.", "",
              "| Cell | " + " | ".join(reports) + " |", "|---|" + "---|" * len(reports)]
    cells = list(next(iter(summary["corners"].values()))["cells"])
    for cell in cells:
        row = []
        for corner, (_, _, worst) in reports.items():
            entry = summary["corners"][corner]["cells"].get(cell)
            if entry is None:
                row.append("not built")
            elif corner in aside:
                row.append("set aside")
            elif cell not in worst:
                row.append("not judged")
            else:
                dropped = f", {', '.join(entry['dropped'])} left out" if entry["dropped"] else ""
                row.append(f"{worst[cell]['share']:.0f}{dropped}")
        lines.append(f"| {cell} | " + " | ".join(row) + " |")
    after = reports.get("tt_0p70v")
    if after is not None:
        median = after[1].get("figures", {}).get("kit_median_error_tt_0p70v_plain_pct")
        largest = max(entry["share"] for entry in after[2].values())
        lines += ["", "## Kit median at 0.70 V", "",
                  "| Input edge | Build | Kit median error (%) | Largest share of the bound (%) |", "|---|---|---|---|",
                  f"| straight ramp | {ramp['commit']}, from {shown(before)} | {ramp['median']:.3f} | "
                  f"{ramp['share']:.0f} |",
                  f"| driver waveform | {state['commit'] if state else 'not recorded'} | "
                  f"{'not reported' if median is None else f'{median:.3f}'} | {largest:.0f} |"]
    lines += ["", "## Driver waveforms", "",
              f"![driver waveforms]({plot.name})", "",
              "The waveform of each corner is the input edge of the fifth stage of an INVx2_L fanout-of-four chain, "
              "from `config/waveforms.toml`. The 50% point and the 1% point are given from the 10% point in 10-90% "
              "times (a straight ramp has 0.5 and -0.11). The departure is each edge's largest distance from the "
              "average in share of swing.", "",
              "| Corner | 10-90% time (ps) | 50% point | 1% point | Departure of rise, fall | Stage delay R, L, SL "
              "(ps) | Window at 0 fF R, L, SL (ps) | Steps a window | abstol |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in summary["corners"]:
        entry = waveforms[corner]
        start = waveform_module.crossing(entry["points"], 0.1)
        middle = waveform_module.crossing(entry["points"], 0.5) - start
        early = waveform_module.crossing(entry["points"], 0.01) - start
        stages = ", ".join(f"{entry['stage_ps'][flavour]:g}" for flavour in ("R", "L", "SL"))
        windows = summary["corners"][corner]["windows"]
        window = ", ".join(f"{windows[flavour][0]:.0f}" if flavour in windows else
                           f"{windows['*'][0]:.0f}" if "*" in windows else "none" for flavour in ("R", "L", "SL"))
        figures = summary["corners"][corner]
        lines.append(f"| {corner} | {entry['slew_ps']:g} | {middle:.3f} | {early:.3f} | "
                     f"{entry['departure']['rise']:.3f}, {entry['departure']['fall']:.3f} | {stages} | {window} | "
                     f"{figures['steps_per_window'] or 'grids default'} | {figures['abstol'] or 'ngspice default'} |")
    report_module.waveform_plot(waveforms, plot, command)
    write_whole(out, "\n".join(lines) + "\n")
    return [out, plot]


STUDY_KEYS = ("command", "study", "bench", "types", "runs", "switches", "resistors", "table_check", "hand", "misses",
              "runs_needed", "runs_simulated", "step_seconds", "workers", "wall_seconds", "commit")


def write_study_report(build, out):
    """Study report and its plots from the summary of a dma-study build."""
    path = Path(build) / "summary.json"
    summary = read_object(path, ConfigError, "; run python3 -m glimmerdelay dma-study first")
    missing = [key for key in STUDY_KEYS if key not in summary]
    if missing:
        raise ConfigError(f"{path} has no {', '.join(missing)}; run python3 -m glimmerdelay dma-study again")
    summary["report_command"] = (f"python3 -m glimmerdelay report --study {Path(build).as_posix()} "
                                 f"--out {Path(out).as_posix()}")
    try:
        return report_module.write_study(out, summary)
    except (KeyError, TypeError, ValueError) as error:
        raise ConfigError(f"{path} does not hold a whole study ({type(error).__name__}: {error}); run "
                          f"python3 -m glimmerdelay dma-study again") from None


def bench(build):
    """Runs and seconds of each step of a build; the steps whose count is over their budget."""
    summary = read_summary(build)
    print(f"{'step':12} {'needed':>8} {'simulated':>10} {'budget':>8} {'seconds':>9}")
    over = []
    for step, count in summary["runs_needed"].items():
        if step not in summary["budget"] or step not in summary["runs_simulated"] or step not in summary["step_seconds"]:
            raise ConfigError(f"{ROOT / build / 'summary.json'} has no budget, simulated count or time of step {step}")
        print(f"{step:12} {count:8d} {summary['runs_simulated'][step]:10d} {summary['budget'][step]:8d} "
              f"{summary['step_seconds'][step]:9.1f}")
        if count > summary["budget"][step]:
            over.append(step)
    return over
