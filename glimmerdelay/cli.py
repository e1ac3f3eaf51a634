import argparse
import json
import os
import sys
from pathlib import Path

from . import devices, dma, flow, liberty, logic, netlist, nldm, paths, pending, solver, variation, waveform
from . import kit as kit_module
from .files import WriteError
from .flow import CONFIG, ROOT
from .settings import ConfigError
from .spice import SpiceError

WRITE_FAILED = 3        # exit code of a file or folder that cannot be written; 1 is a figure past its bound
INTERRUPTED = 130       # SIGINT, as a shell gives it


def workers(text, source):
    """A count of parallel ngspice runs, a whole number of at least 1."""
    try:
        count = int(text)
    except (TypeError, ValueError):
        raise ConfigError(f"{source} is '{text}', not a whole number of at least 1") from None
    if count < 1 or str(count) != str(text).strip():
        raise ConfigError(f"{source} is '{text}', not a whole number of at least 1")
    return count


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
    edge = commands.add_parser("waveform", help="driver waveform of a corner from an INVx2_L chain, into "
                                                "config/waveforms.toml")
    edge.add_argument("--corner", required=True)
    edge.add_argument("--workers", help="parallel ngspice runs (default GLIMMER_WORKERS, else one per core)")
    edge.add_argument("--settings", default=str(CONFIG), help="folder of kit, corners, grids and waveforms (config/)")
    edge.add_argument("--signoff", help="folder of the signoff configurations that declare the waveform (signoff/ "
                                        "with the default settings, else none)")
    study_steps = commands.add_parser("transient-study", help="arc errors at candidate steps and abstol of a corner "
                                                             "against a reference run")
    study_steps.add_argument("--config", required=True)
    study_steps.add_argument("--corner", required=True)
    study_steps.add_argument("--workers", help="parallel ngspice runs (default GLIMMER_WORKERS, else one per core)")
    study_steps.add_argument("--settings", default=str(CONFIG), help="folder of kit, corners, grids and waveforms")
    timed = commands.add_parser("paths", help="timed paths of a library build through OpenSTA, against ngspice on the "
                                              "whole mapped netlist")
    timed.add_argument("--config", required=True)
    timed.add_argument("--build", required=True)
    timed.add_argument("--corner", action="append", help="a corner of the build (default every corner); repeatable")
    timed.add_argument("--workers", help="parallel ngspice runs (default GLIMMER_WORKERS, else one per core)")
    timed.add_argument("--settings", default=str(CONFIG), help="folder of kit, corners and waveforms (config/)")
    timed.add_argument("--report", help="write the path report here")
    report = commands.add_parser("report", help="short report of a library and its signoff run, or of the "
                                                "matrix-array study with its plots")
    report.add_argument("--build", help="library build, with --signoff")
    report.add_argument("--signoff", help="signoff report.json of that build")
    report.add_argument("--throughput", help="throughput summary of the solver, for a solver-built library")
    report.add_argument("--study", help="build folder of dma-study")
    report.add_argument("--corner", help="corner of a build that holds several")
    report.add_argument("--corners", help="library build whose every corner is reported, with --signoff as a pattern "
                                          "with {supply} and --before")
    report.add_argument("--before", help="library report of 0.70 V built with a straight ramp")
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
        if arguments.command in ("library", "devices", "dma", "dma-study", "waveform", "transient-study", "paths"):
            if arguments.workers is not None:
                count = workers(arguments.workers, "--workers")
            elif "GLIMMER_WORKERS" in os.environ:
                count = workers(os.environ["GLIMMER_WORKERS"], "GLIMMER_WORKERS")
        if arguments.command in ("devices", "dma"):
            build = flow.build_devices if arguments.command == "devices" else flow.build_dma
            summary = build(arguments.config, count, arguments.report, Path(arguments.settings))
            own = Path(arguments.config).resolve() == (CONFIG / "devices.toml").resolve()
            listed = flow.listed_misses(summary["misses"], stale=own) if arguments.command == "devices" else []
            for miss in summary["misses"]:
                print(f"{arguments.command}: {'listed in signoff/pending: ' if miss in listed else ''}{miss}")
            print(json.dumps({"runs_needed": summary["runs_needed"], "wall_seconds": summary["wall_seconds"],
                              "misses": len(summary["misses"]), "listed": len(listed)}))
            if len(listed) < len(summary["misses"]):
                return 1
        elif arguments.command == "dma-study":
            summary = flow.build_study(arguments.config, count, Path(arguments.settings))
            for miss in summary["misses"]:
                print(f"dma-study: {miss}")
            print(json.dumps({"runs_needed": summary["runs_needed"], "runs_simulated": summary["runs_simulated"],
                              "wall_seconds": summary["wall_seconds"], "misses": len(summary["misses"])}))
            if summary["misses"]:
                return 1
        elif arguments.command == "dma-bounds":
            block, current = flow.dma_bounds(arguments.config, arguments.write)
            print(block, end="")
            if not current and not arguments.write:
                print(f"dma-bounds: {arguments.config} does not hold these bounds; run with --write", file=sys.stderr)
                return 1
        elif arguments.command == "library":
            summary = flow.build_library(arguments.config, count, Path(arguments.settings))
            print(json.dumps({"runs_needed": summary["runs_needed"], "runs_simulated": summary["runs_simulated"],
                              "wall_seconds": summary["wall_seconds"]}))
        elif arguments.command == "waveform":
            entry = flow.build_waveform(arguments.corner, count, Path(arguments.settings),
                                        Path(arguments.signoff) if arguments.signoff else None)
            print(json.dumps({"corner": arguments.corner, "stage_ps": entry["stage_ps"], "slew_ps": entry["slew_ps"],
                              "departure": entry["departure"]}))
        elif arguments.command == "transient-study":
            summary = flow.transient_study(arguments.config, arguments.corner, count, Path(arguments.settings))
            for name, figures in summary["figures"].items():
                worst = figures.get("worst_share")
                failed = sum("failed" in outcome for outcome in figures["runs"])
                print(f"transient-study: {name}: {figures['steps_per_window']:g} steps a window, abstol "
                      f"{figures['abstol']:g}, {figures['seconds']} s, "
                      + ("reference" if name == "reference" else f"{failed} failed" if worst is None
                         else f"worst {100 * worst:.1f}% of the bound"))
            print(f"transient-study: chosen {summary['chosen']}")
            if summary["chosen"] is None:
                return 1
        elif arguments.command == "paths":
            result = paths.bench(arguments.config, arguments.build, arguments.corner, count, Path(arguments.settings))
            if arguments.report:
                print(flow.shown(paths.write_report(result, arguments.report)))
            for name, figures in result["corners"].items():
                gate = figures["gate"]
                print(f"paths: {name}: worst {100 * gate['worst']:+.2f}% ({gate['case']}) against the bound of "
                      f"{100 * gate['bound']:g}%: {'pass' if gate['pass'] else 'miss'}")
            for aside in result["set_aside"]:
                print(f"paths: set aside {aside}, whose paths miss; the corner stays out of the written libraries")
            if result["set_aside"]:
                return 1
        elif arguments.command == "throughput":
            summary = flow.throughput(arguments.config)
            print(json.dumps(summary["figures"]))
        elif arguments.command == "verilog":
            for path in flow.write_verilog(arguments.build, arguments.corner, arguments.out):
                print(flow.shown(path))
        elif arguments.command == "report":
            if arguments.corners is not None:
                if arguments.signoff is None or arguments.before is None or arguments.build is not None:
                    raise ConfigError("report --corners needs --signoff with {supply} and --before, and no --build")
                for path in flow.write_corners_report(arguments.corners, arguments.signoff, arguments.before,
                                                      arguments.out):
                    print(flow.shown(path))
            elif arguments.study is not None:
                if arguments.build is not None or arguments.signoff is not None:
                    raise ConfigError("report takes either --study or --build with --signoff, not both")
                for path in flow.write_study_report(arguments.study, arguments.out):
                    print(flow.shown(path))
            elif arguments.build is None or arguments.signoff is None:
                raise ConfigError("report needs --build with --signoff for a library, or --study for the "
                                  "matrix-array study")
            else:
                flow.write_report(arguments.build, arguments.signoff, arguments.out, speed=arguments.throughput,
                                  corner_name=arguments.corner)
        elif arguments.command == "bench":
            over = flow.bench(arguments.build)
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
    except KeyboardInterrupt:
        print("glimmerdelay: interrupted; every finished run is kept in the build's run cache and is read from "
              "there by the next build", file=sys.stderr)
        return INTERRUPTED
    except WriteError as error:
        print(f"glimmerdelay: {error}", file=sys.stderr)
        return WRITE_FAILED
    except (ConfigError, kit_module.KitError, nldm.CharacterisationError, liberty.LibertyError,
            pending.PendingError, SpiceError, devices.DeviceError, variation.VariationError,
            dma.DmaError, netlist.NetlistError, solver.SolverError, waveform.WaveformError, paths.PathError,
            logic.NetlistError) as error:
        print(f"glimmerdelay: {error}", file=sys.stderr)
        return 2
    return 0
