import argparse
import json
import math
import os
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
from .files import WriteError, read_object, write_whole
from .settings import ConfigError
from .spice import Runner, SpiceError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config"
STEPS = ("prepass", "tables", "leakage")
WRITE_FAILED = 3        # exit code of a file or folder that cannot be written; 1 is a figure past its bound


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


def workers(text, source):
    """A count of parallel ngspice runs, a whole number of at least 1."""
    try:
        count = int(text)
    except (TypeError, ValueError):
        raise ConfigError(f"{source} is '{text}', not a whole number of at least 1") from None
    if count < 1 or str(count) != str(text).strip():
        raise ConfigError(f"{source} is '{text}', not a whole number of at least 1")
    return count


def shown(path):
    """A path relative to the project where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# BUILD
def build_library(config_path, worker_count=None, config=CONFIG):
    build_settings = settings.read(config_path, "build")
    grids = settings.read(Path(config) / "grids.toml", "grids")
    budgets = settings.read(Path(config) / "budget.toml", "budget")
    corners = settings.read(Path(config) / "corners.toml", "corners")
    if build_settings["budget"] not in budgets:
        raise ConfigError(f"{config_path}: budget {build_settings['budget']} is not in {Path(config) / 'budget.toml'} "
                          f"(has {', '.join(budgets)})")
    spots = []
    for name in build_settings["corners"]:
        if name not in corners:
            raise ConfigError(f"{config_path}: corner {name} is not in {Path(config) / 'corners.toml'} "
                              f"(has {', '.join(corners)})")
        entry = corners[name]
        spots.append(nldm.Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                 float(entry["window_ps"]), float(entry["window_ps_per_ff"])))

    kit = kit_module.load(build_settings["kit"], config)
    cells = [kit.cell(request, flavour) for request, flavour in requests(build_settings)]
    for cell in cells:
        if cell.note:
            print(f"glimmerdelay: {cell.note}", file=sys.stderr)
    names = [cell.name for cell in cells]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise ConfigError(f"{config_path}: {', '.join(doubled)} would be built twice")
    headers = {cell.flavour: kit.header(cell.flavour) for cell in cells}
    first = next(iter(headers.values()))
    for flavour, values in headers.items():
        if values != first:
            raise kit_module.KitError(f"shipped Liberty header of flavour {flavour} differs from the others")

    build = ROOT / build_settings["build"]
    command = f"python3 -m glimmerdelay library --config {Path(config_path).as_posix()}"
    if Path(config).resolve() != CONFIG:
        command += f" --settings {Path(config).as_posix()}"
    summary = {"config": shown(config_path), "settings": shown(config), "command": command, "corners": {}}

    # A summary of an earlier build would be read beside this build's Liberty if it stopped part way
    (build / "summary.json").unlink(missing_ok=True)
    source = f"{shown(Path(config) / 'budget.toml')}: {build_settings['budget']}"
    plain = "solver" in build_settings
    if plain:
        runner = solver_runner(ROOT / build_settings["solver"], build, spots, budgets[build_settings["budget"]],
                               worker_count, source)
        summary["solver"] = shown(ROOT / build_settings["solver"])
    else:
        runner = Runner(build, kit.osdi(), budgets[build_settings["budget"]], workers=worker_count, source=source)
    started, state = time.time(), git_state()
    for spot in spots:
        characteriser = nldm.Characteriser(kit, spot, runner, grids, plain=plain)
        results, slews, coverage = characteriser.tables(cells)
        characteriser.leakage(results)
        name = f"glimmerdelay_{spot.name}"
        path = build / "lib" / spot.name / f"{name}.lib"
        areas = {cell.name: kit.area(cell) for cell in cells}
        liberty.write(path, name, spot, first, results, areas, command)
        summary["corners"][spot.name] = corner_summary(results, slews, grids["loads"], coverage, path)
    summary["runs_needed"] = runner.needed
    summary["runs_simulated"] = runner.simulated
    summary["step_seconds"] = runner.seconds
    summary["budget_name"] = build_settings["budget"]
    summary["budget"] = budgets[build_settings["budget"]]
    summary["workers"] = runner.workers
    summary["wall_seconds"] = round(time.time() - started, 1)
    summary["substitutions"] = [cell.note for cell in cells if cell.note]
    summary["commit"] = state
    write_whole(build / "summary.json", json.dumps(summary, indent=1))
    return summary


def solver_setup(path, spots):
    """Limits, batch size, tables and table files of the device build that the solver settings name.

    The tables must be those of the process and temperature of every corner.
    """
    solver_settings = settings.read(path, "solver")
    devices_path = ROOT / solver_settings["devices"]
    device_settings = settings.read(devices_path, "devices")
    device_build = ROOT / device_settings["build"]
    found = read_object(device_build / "summary.json", ConfigError,
                        f"; run python3 -m glimmerdelay devices --config {shown(devices_path)} first")
    for spot in spots:
        if spot.process != device_settings["process"] or abs(spot.temp - device_settings["temp"]) > 0.01:
            raise ConfigError(f"{shown(path)}: corner {spot.name} is {spot.process} at {spot.temp:g} C, but the "
                              f"device tables of {shown(devices_path)} are {device_settings['process']} at "
                              f"{device_settings['temp']:g} C")
    paths = {}
    tables = {}
    for table_path in found.get("tables", {}).values():
        table = devices.Table.load(ROOT / table_path)
        paths[table.model] = ROOT / table_path
        tables[table.model] = table
    if not tables:
        raise ConfigError(f"{device_build / 'summary.json'} names no device table")
    return solver.Limits.from_settings(solver_settings["limits"]), solver_settings["batch"], tables, paths


def solver_runner(path, build, spots, budget, worker_count, source):
    limits, batch, tables, paths = solver_setup(path, spots)
    return solver.SolverRunner(build, tables, paths, limits, batch, budget, workers=worker_count, source=source)


def corner_of(corners, name, source):
    if name not in corners:
        raise ConfigError(f"{source}: corner {name} is not in corners.toml (has {', '.join(corners)})")
    entry = corners[name]
    return nldm.Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]), float(entry["window_ps"]),
                       float(entry["window_ps_per_ff"]))


def throughput(config_path, config=CONFIG):
    """Seconds per arc point of the solver against ngspice over the same points of one arc, one core each.

    ngspice runs every point in a fresh run folder one after another. The solver takes the nominal points one
    run at a time and the batch points as one batch, in this process.
    """
    speed = settings.read(config_path, "throughput")
    corners = settings.read(Path(config) / "corners.toml", "corners")
    grids = settings.read(Path(config) / "grids.toml", "grids")
    spot = corner_of(corners, speed["corner"], shown(config_path))
    limits, _, tables, _ = solver_setup(ROOT / speed["solver"], [spot])
    kit = kit_module.load(speed["kit"], config)
    (request, flavour), = requests({"cells": [speed["cell"]]})
    cell = kit.cell(request, flavour)
    arc = arcs_module.derive(cell.function, cell.inputs)[0]
    state = arc.states[0]
    characteriser = nldm.Characteriser(kit, spot, None, grids, plain=True)

    def points(key):
        slews = nldm.geometric(*speed[key]["slew_ps"], speed[key]["slew_ratio"])
        loads = nldm.geometric(*speed[key]["load_ff"], speed[key]["load_ratio"])
        return [(slew, load) for slew in slews for load in loads]

    build = ROOT / speed["build"]
    build.mkdir(parents=True, exist_ok=True)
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
               "cell": cell.name, "arc": f"{arc.pin} to {cell.output}", "corner": spot.name, "figures": figures,
               "commit": state_before}
    write_whole(build / "summary.json", json.dumps(summary, indent=1))
    return summary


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


def command_line(kind, config_path, config):
    """The command of a bench, with its settings folder where that is not config/."""
    command = f"python3 -m glimmerdelay {kind} --config {Path(config_path).as_posix()}"
    if Path(config).resolve() != CONFIG:
        command += f" --settings {Path(config).as_posix()}"
    return command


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
    (build / "summary.json").unlink(missing_ok=True)
    for kind in bench.types:
        tables[kind.name].save(build / "tables" / f"{kind.model}.npz")
    write_whole(build / "summary.json", json.dumps(summary, indent=1))
    if report:
        report_module.write_devices(report, summary, curves)
    return summary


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
    bench = dma.Bench(bench_settings, kit, runner, scheme, shown(bench_path), others)
    study = dma.Study(study_settings, bench, shown(config_path))
    table = study_table(bench_settings, study_settings["table_check"]["dut"])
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


def study_table(bench_settings, name):
    """Device table of one type from the device bench that the matrix-array settings name."""
    devices_path = ROOT / bench_settings["devices"]
    build = ROOT / settings.read(devices_path, "devices")["build"]
    summary = read_object(build / "summary.json", ConfigError, f"; run python3 -m glimmerdelay devices --config "
                                                               f"{shown(devices_path)} first")
    path = summary.get("tables", {}).get(name)
    if not isinstance(path, str):
        raise ConfigError(f"{build / 'summary.json'} names no device table of {name}")
    return devices.Table.load(ROOT / path)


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


def corner_summary(results, slews, loads, coverage, path):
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
            "leakage": result.leakage,
            "misses": [miss["text"] for miss in result.misses],
            "dropped": result.dropped,
            "refinement_left": [miss["text"] for miss in result.refinement],
            "largest": worst,
            "specify": nldm.specify_delays(result),
        }
    return {"liberty": shown(path), "slews": slews, "loads": loads, "coverage": coverage, "cells": cells}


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
    for request, flavour in requests(build_settings):
        cell = kit.cell(request, flavour)
        entry = summary["corners"][corner_name]["cells"].get(cell.name)
        if entry is None:
            raise ConfigError(f"{cell.name} is not in {summary_path}")
        path = Path(folder) / f"{cell.name}.v"
        write_whole(path, liberty.verilog(cell, entry["specify"]["delays"], command))
        written.append(path)
    return written


# REPORT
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
        share = 100.0 * abs(table - nearest) / max(tolerance["percent"] / 100 * abs(nearest), tolerance["ps"])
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
                 f"{speed['cell']} {speed['arc']} at {speed['corner']}. ngspice ran each point in a fresh run folder "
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


def write_report(build, signoff_report, out, config=CONFIG, speed=None):
    summary = read_summary(build)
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
        f"# Library at {', '.join(summary['corners'])}",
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
    for corner in summary["corners"].values():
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
    for step in STEPS:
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
    misses = [(cell, miss) for corner in summary["corners"].values() for cell, entry in corner["cells"].items()
              for miss in entry["misses"]]
    lines.append("")
    if misses:
        lines.append(f"Arcs left out of the Liberty (centre misses over {bound}):")
        lines += [f"- {cell}: {miss}" for cell, miss in misses]
    else:
        lines.append(f"No arc missed {bound} at any cell centre, so none was left out.")
    if speed is not None:
        lines += throughput_lines(speed)
    write_whole(out, "\n".join(lines) + "\n")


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="glimmerdelay")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("library", help="characterise cells and write one Liberty per corner")
    build.add_argument("--config", required=True)
    build.add_argument("--workers", help="parallel ngspice runs (default GLIMMER_WORKERS, else one per core)")
    build.add_argument("--settings", default=str(CONFIG), help="folder of kit, corners, grids and budget (config/)")
    models = commands.add_parser("verilog", help="write the Verilog model of every cell of a build")
    models.add_argument("--build", required=True)
    models.add_argument("--corner", default="tt_0p70v")
    models.add_argument("--out", default=str(ROOT / "verilog"), help="folder of the Verilog models (verilog/)")
    report = commands.add_parser("report", help="short report of a library and its signoff run, or of the "
                                                "matrix-array study with its plots")
    report.add_argument("--build", help="library build, with --signoff")
    report.add_argument("--signoff", help="signoff report.json of that build")
    report.add_argument("--throughput", help="throughput summary of the solver, for a solver-built library")
    report.add_argument("--study", help="build folder of dma-study")
    report.add_argument("--out", required=True)
    bench_command = commands.add_parser("devices", help="device sweeps, look-up tables and thresholds")
    bench_command.add_argument("--config", required=True)
    bench_command.add_argument("--workers", help="parallel ngspice runs (default GLIMMER_WORKERS, else one per core)")
    bench_command.add_argument("--settings", default=str(CONFIG), help="folder of kit.toml and variation.toml")
    bench_command.add_argument("--report", help="write the device report and its plots here")
    array = commands.add_parser("dma", help="device matrix array: estimators, switches, resistors and hand values")
    array.add_argument("--config", required=True)
    array.add_argument("--workers", help="parallel ngspice runs (default GLIMMER_WORKERS, else one per core)")
    array.add_argument("--settings", default=str(CONFIG), help="folder of kit.toml and variation.toml")
    array.add_argument("--report", help="write the matrix-array report here")
    study = commands.add_parser("dma-study", help="matrix-array relative deviation against gate voltage, with and "
                                                  "without resistors, for glimmerdelay report --study")
    study.add_argument("--config", required=True)
    study.add_argument("--workers", help="parallel ngspice runs (default GLIMMER_WORKERS, else one per core)")
    study.add_argument("--settings", default=str(CONFIG), help="folder of kit.toml and variation.toml")
    limits = commands.add_parser("dma-bounds", help="estimator error bounds of the matrix array from exact-network "
                                                    "draws")
    limits.add_argument("--config", required=True)
    limits.add_argument("--write", action="store_true", help="replace the bounds in the configuration file")
    speed = commands.add_parser("throughput", help="solver seconds per arc point against ngspice, one core each")
    speed.add_argument("--config", required=True)
    timing = commands.add_parser("bench", help="ngspice runs and seconds of each step of a build")
    timing.add_argument("--build", required=True)
    check = commands.add_parser("pending", help="check signoff/pending against a build")
    check.add_argument("--build", required=True)
    check.add_argument("--list", default=str(ROOT / "signoff" / "pending"))
    arguments = parser.parse_args(argv)
    try:
        count = None
        if arguments.command in ("library", "devices", "dma", "dma-study"):
            if arguments.workers is not None:
                count = workers(arguments.workers, "--workers")
            elif "GLIMMER_WORKERS" in os.environ:
                count = workers(os.environ["GLIMMER_WORKERS"], "GLIMMER_WORKERS")
        if arguments.command in ("devices", "dma"):
            build = build_devices if arguments.command == "devices" else build_dma
            summary = build(arguments.config, count, arguments.report, Path(arguments.settings))
            own = Path(arguments.config).resolve() == (CONFIG / "devices.toml").resolve()
            listed = listed_misses(summary["misses"], stale=own) if arguments.command == "devices" else []
            for miss in summary["misses"]:
                print(f"{arguments.command}: {'listed in signoff/pending: ' if miss in listed else ''}{miss}")
            print(json.dumps({"runs_needed": summary["runs_needed"], "wall_seconds": summary["wall_seconds"],
                              "misses": len(summary["misses"]), "listed": len(listed)}))
            if len(listed) < len(summary["misses"]):
                return 1
        elif arguments.command == "dma-study":
            summary = build_study(arguments.config, count, Path(arguments.settings))
            for miss in summary["misses"]:
                print(f"dma-study: {miss}")
            print(json.dumps({"runs_needed": summary["runs_needed"], "runs_simulated": summary["runs_simulated"],
                              "wall_seconds": summary["wall_seconds"], "misses": len(summary["misses"])}))
            if summary["misses"]:
                return 1
        elif arguments.command == "dma-bounds":
            block, current = dma_bounds(arguments.config, arguments.write)
            print(block, end="")
            if not current and not arguments.write:
                print(f"dma-bounds: {arguments.config} does not hold these bounds; run with --write", file=sys.stderr)
                return 1
        elif arguments.command == "library":
            summary = build_library(arguments.config, count, Path(arguments.settings))
            print(json.dumps({"runs_needed": summary["runs_needed"], "runs_simulated": summary["runs_simulated"],
                              "wall_seconds": summary["wall_seconds"]}))
        elif arguments.command == "throughput":
            summary = throughput(arguments.config)
            print(json.dumps(summary["figures"]))
        elif arguments.command == "verilog":
            for path in write_verilog(arguments.build, arguments.corner, arguments.out):
                print(shown(path))
        elif arguments.command == "report":
            if arguments.study is not None:
                if arguments.build is not None or arguments.signoff is not None:
                    raise ConfigError("report takes either --study or --build with --signoff, not both")
                for path in write_study_report(arguments.study, arguments.out):
                    print(shown(path))
            elif arguments.build is None or arguments.signoff is None:
                raise ConfigError("report needs --build with --signoff for a library, or --study for the "
                                  "matrix-array study")
            else:
                write_report(arguments.build, arguments.signoff, arguments.out, speed=arguments.throughput)
        elif arguments.command == "bench":
            over = bench(arguments.build)
            if over:
                print(f"bench: over budget: {', '.join(over)}")
                return 1
        elif arguments.command == "pending":
            problems = pending.check_build(Path(arguments.list), ROOT / arguments.build)
            for problem in problems:
                print(f"pending: {problem}")
            if problems:
                return 1
            print("pending: every miss of the build is listed, and no listed arc of it passes")
    except WriteError as error:
        print(f"glimmerdelay: {error}", file=sys.stderr)
        return WRITE_FAILED
    except (ConfigError, kit_module.KitError, nldm.CharacterisationError, liberty.LibertyError,
            pending.PendingError, SpiceError, devices.DeviceError, variation.VariationError,
            dma.DmaError, netlist.NetlistError, solver.SolverError) as error:
        print(f"glimmerdelay: {error}", file=sys.stderr)
        return 2
    return 0
