import argparse
import json
import math
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from . import kit as kit_module
from . import liberty, nldm, pending
from .spice import Runner, SpiceError

ROOT = Path(__file__).resolve().parent.parent


class ConfigError(Exception):
    pass


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"configuration {path} is missing")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from error


def requests(settings):
    """(request, flavour) pairs from either cells with flavours, or cells named REQUEST_FLAVOUR."""
    if "flavours" in settings:
        return [(cell, flavour) for flavour in settings["flavours"] for cell in settings["cells"]]
    pairs = []
    for entry in settings["cells"]:
        request, _, flavour = entry.rpartition("_")
        if not request or not flavour:
            raise ConfigError(f"cell '{entry}' must be written REQUEST_FLAVOUR, such as INVx2_R")
        pairs.append((request, flavour))
    return pairs


def corner(name, config):
    corners = read_toml(config / "corners.toml")
    if name not in corners:
        raise ConfigError(f"corner {name} is not in corners.toml (has {', '.join(corners)})")
    entry = corners[name]
    return nldm.Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                       float(entry["window_ps"]), float(entry["window_ps_per_ff"]))


def build_library(config_path, workers=None, config=ROOT / "config"):
    settings = read_toml(config_path)
    profile = Path(config_path).stem
    grids = read_toml(config / "grids.toml")
    budgets = read_toml(config / "budget.toml")
    if profile not in budgets:
        raise ConfigError(f"budget.toml has no budget for {profile}")
    kit = kit_module.load(settings["kit"], config)
    cells = [kit.cell(request, flavour) for request, flavour in requests(settings)]
    headers = {cell.flavour: kit.header(cell.flavour) for cell in cells}
    first = next(iter(headers.values()))
    for flavour, values in headers.items():
        if values != first:
            raise kit_module.KitError(f"shipped Liberty header of flavour {flavour} differs from the others")
    build = ROOT / settings["build"]
    command = f"python3 -m glimmerdelay library --config {Path(config_path).as_posix()}"
    summary = {"config": str(config_path), "command": command, "corners": {}}
    runner = Runner(build, kit.osdi(), budgets[profile], workers=workers)
    started = time.time()
    for corner_name in settings["corners"]:
        spot = corner(corner_name, config)
        characteriser = nldm.Characteriser(kit, spot, runner, grids)
        smallest, largest = characteriser.prepass(cells)
        slews = characteriser.slew_index(smallest, largest)
        results = characteriser.characterise(cells, slews)
        coverage = index_coverage(results)
        for _ in range(grids["slew"]["widen_rounds"]):
            if coverage["inside"]:
                break
            slews = characteriser.slew_index(min(smallest, coverage["smallest"]), max(largest, coverage["largest"]))
            results = characteriser.characterise(cells, slews)
            coverage = index_coverage(results)
        if not coverage["inside"]:
            raise nldm.CharacterisationError(
                f"{corner_name}: output slews {coverage['smallest']:.3g} to {coverage['largest']:.3g} ps "
                f"lie outside an input index of {coverage['first']:.3g} to {coverage['last']:.3g} ps")
        characteriser.leakage(results)
        name = f"glimmerdelay_{corner_name}"
        path = build / "lib" / corner_name / f"{name}.lib"
        areas = {cell.name: kit.area(cell) for cell in cells}
        liberty.write(path, name, spot, first, results, areas, command)
        summary["corners"][corner_name] = corner_summary(results, slews, grids["loads"], coverage, path)
    summary["runs_needed"] = runner.needed
    summary["runs_simulated"] = runner.simulated
    summary["step_seconds"] = runner.seconds
    summary["budget"] = budgets[profile]
    summary["workers"] = runner.workers
    summary["wall_seconds"] = round(time.time() - started, 1)
    summary["substitutions"] = [cell.note for cell in cells if cell.note]
    summary["commit"] = git_state()
    (build / "summary.json").write_text(json.dumps(summary, indent=1))
    return summary


def git_state():
    """Commit of the working tree and the paths that differ from it, or None outside a checkout."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                                 text=True, check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError):
        return None
    return {"commit": commit, "changed": sorted(line[3:] for line in changed)}


def index_coverage(results):
    """Every output slew of every table against every cell's input index."""
    smallest = min(float(getattr(t, k).min()) for r in results for t in r.tables.values()
                   for k in ("rise_transition", "fall_transition"))
    largest = max(float(getattr(t, k).max()) for r in results for t in r.tables.values()
                  for k in ("rise_transition", "fall_transition"))
    first = max(r.slews[0] for r in results)
    last = min(r.slews[-1] for r in results)
    return {"smallest": smallest, "largest": largest, "first": first, "last": last,
            "inside": first <= smallest and largest <= last}


def specify_delays(result, slew=20.0, load_index=3):
    """Rise and fall delay of each pin at the input index nearest 20 ps and the fourth load of the cell."""
    i = min(range(len(result.slews)), key=lambda k: abs(math.log(result.slews[k] / slew)))
    j = result.loads.index(result.loads_start[load_index])
    delays = {}
    for arc in result.arcs:
        tables = result.tables[(arc.pin, arc.states[0].label())] if len(arc.states) == 1 else result.default(arc.pin)
        delays[arc.pin] = (round(float(tables.cell_rise[i, j]), 3), round(float(tables.cell_fall[i, j]), 3))
    return {"slew": result.slews[i], "load": result.loads[j], "delays": delays}


def corner_summary(results, slews, loads, coverage, path):
    cells = {}
    for result in results:
        worst = {}
        for (pin, state), tables in result.tables.items():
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
            "specify": specify_delays(result),
        }
    return {"liberty": str(path.relative_to(ROOT)), "slews": slews, "loads": loads,
            "coverage": coverage, "cells": cells}


def write_verilog(build, corner_name, config=ROOT / "config"):
    build = Path(build)
    """Verilog of every cell in a build, with specify delays from its tables at one corner."""
    summary_path = ROOT / build / "summary.json"
    if not summary_path.is_file():
        raise ConfigError(f"{summary_path} is missing; build the library first")
    summary = json.loads(summary_path.read_text())
    if corner_name not in summary["corners"]:
        raise ConfigError(f"{summary_path} has no corner {corner_name}")
    settings = read_toml(summary["config"])
    kit = kit_module.load(settings["kit"], config)
    command = f"python3 -m glimmerdelay verilog --build {build.as_posix()} --corner {corner_name}"
    written = []
    for request, flavour in requests(settings):
        cell = kit.cell(request, flavour)
        entry = summary["corners"][corner_name]["cells"].get(cell.name)
        if entry is None:
            raise ConfigError(f"{cell.name} is not in {summary_path}")
        path = ROOT / "verilog" / f"{cell.name}.v"
        path.write_text(liberty.verilog(cell, entry["specify"]["delays"], command))
        written.append(path)
    return written


def arc_errors(report, tolerance):
    """Worst delay and slew error of each cell from signoff's arcs items, in percent of ngspice."""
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


def write_report(build, signoff_report, out):
    summary_path = ROOT / build / "summary.json"
    for path in (summary_path, Path(signoff_report)):
        if not path.is_file():
            raise ConfigError(f"{path} is missing")
    summary = json.loads(summary_path.read_text())
    report = json.loads(Path(signoff_report).read_text())
    if "arcs" not in report.get("checks", {}):
        raise ConfigError(f"{signoff_report} has no arcs check")
    worst = arc_errors(report, read_toml(ROOT / "config" / "grids.toml")["arc"])
    state = summary.get("commit")
    if state is None:
        built = "The commit of the build was not recorded."
    elif state["changed"]:
        built = f"Built at commit {state['commit']}, with uncommitted changes in {', '.join(state['changed'])}."
    else:
        built = f"Built at commit {state['commit']}."
    lines = [
        f"# Library at {', '.join(summary['corners'])}",
        "",
        f"Made by `{summary['command']}` and `signoff run {report.get('name')}`. {built}",
        "This file is written by `python3 -m glimmerdelay report`.",
        "",
        f"Verdict of signoff: **{report['verdict']}**.",
        "",
    ]
    for name, value in sorted(report.get("figures", {}).items()):
        lines.append(f"- {name}: {value:.3f}")
    lines += ["", "Errors are of the table against signoff's own ngspice runs. The bound is 5% or 2 ps, whichever is "
              "larger, so a small delay can be more than 5% off and pass; the last error column gives the largest "
              "share of that bound used by any item of the cell.",
              "", "| Cell | Items | Worst delay error (%) | Worst slew error (%) | Largest share of the bound (%) | "
              "Slew points | Load points |", "|---|---|---|---|---|---|---|"]
    for corner in summary["corners"].values():
        for cell, entry in corner["cells"].items():
            errors = worst.get(cell, {"delay": math.nan, "slew": math.nan, "items": 0, "share": math.nan})
            lines.append(f"| {cell} | {errors['items']} | {errors['delay']:+.2f} | {errors['slew']:+.2f} | "
                         f"{errors['share']:.0f} | {len(entry['slews'])} | {len(entry['loads'])} |")
    lines += ["", "| Step | ngspice runs needed | Simulated | Budget | Wall seconds |", "|---|---|---|---|---|"]
    for step, count in summary["runs_needed"].items():
        lines.append(f"| {step} | {count} | {summary['runs_simulated'].get(step, 0)} | {summary['budget'][step]} | "
                     f"{summary['step_seconds'].get(step, 0)} |")
    lines += ["", "A run that was needed but not simulated was read from the deck cache, filled by an earlier build or by "
              "a centre that refinement later made a grid point.",
              "", f"Wall time of the characterisation: {summary['wall_seconds']} s on {summary['workers']} workers."]
    misses = [(cell, miss) for corner in summary["corners"].values() for cell, entry in corner["cells"].items()
              for miss in entry["misses"]]
    lines.append("")
    if misses:
        lines.append("Arcs left out of the Liberty (centre misses over 5% or 2 ps):")
        lines += [f"- {cell}: {miss}" for cell, miss in misses]
    else:
        lines.append("No arc missed 5% or 2 ps at any cell centre, so none was left out.")
    Path(out).write_text("\n".join(lines) + "\n")


def bench(build):
    summary_path = ROOT / build / "summary.json"
    if not summary_path.is_file():
        raise ConfigError(f"{summary_path} is missing; build the library first")
    summary = json.loads(summary_path.read_text())
    print(f"{'step':12} {'needed':>8} {'simulated':>10} {'budget':>8} {'seconds':>9}")
    over = []
    for step, count in summary["runs_needed"].items():
        print(f"{step:12} {count:8d} {summary['runs_simulated'].get(step, 0):10d} {summary['budget'][step]:8d} "
              f"{summary['step_seconds'].get(step, 0):9.1f}")
        if count > summary["budget"][step]:
            over.append(step)
    return over


def main(argv=None):
    parser = argparse.ArgumentParser(prog="glimmerdelay")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("library", help="characterise cells and write one Liberty per corner")
    build.add_argument("--config", required=True)
    build.add_argument("--workers", type=int, default=int(os.environ.get("GLIMMER_WORKERS", "0")) or None)
    models = commands.add_parser("verilog", help="write the Verilog model of every cell of a build")
    models.add_argument("--build", required=True)
    models.add_argument("--corner", default="tt_0p70v")
    report = commands.add_parser("report", help="short report of a library and its signoff run")
    report.add_argument("--build", required=True)
    report.add_argument("--signoff", required=True)
    report.add_argument("--out", required=True)
    timing = commands.add_parser("bench", help="ngspice runs and seconds of each step of a build")
    timing.add_argument("--build", required=True)
    check = commands.add_parser("pending", help="check signoff/pending against a build")
    check.add_argument("--build", required=True)
    check.add_argument("--list", default=str(ROOT / "signoff" / "pending"))
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "library":
            summary = build_library(arguments.config, arguments.workers)
            print(json.dumps({"runs_needed": summary["runs_needed"], "runs_simulated": summary["runs_simulated"],
                              "wall_seconds": summary["wall_seconds"]}))
        elif arguments.command == "verilog":
            for path in write_verilog(arguments.build, arguments.corner):
                print(path.relative_to(ROOT))
        elif arguments.command == "report":
            write_report(arguments.build, arguments.signoff, arguments.out)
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
    except (ConfigError, kit_module.KitError, nldm.CharacterisationError, liberty.LibertyError,
            pending.PendingError, SpiceError) as error:
        print(f"glimmerdelay: {error}", file=sys.stderr)
        return 2
    return 0
