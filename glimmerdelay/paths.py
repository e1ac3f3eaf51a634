import json
import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from . import flow, libread, logic, nldm, settings
from . import kit as kit_module
from . import waveform as waveform_module
from .files import read_object, write_whole
from .liberty import LibertyError
from .nldm import fmt
from .flow import CONFIG, ROOT, shown
from .settings import ConfigError
from .spice import Job, MeasureMissing, Runner, render

TOOL_SECONDS = 300          # stops a hung Yosys or OpenSTA only; reaching it is a failure
EDGES = ("rise", "fall")
INDEX = re.compile(r'\bindex_([12])\s*\(\s*"([^"]*)"\s*\)')
YOSYS_WARNING = re.compile(r"^Warning:", re.M)
STA_PROBLEM = re.compile(r"^(Warning|Error)\b.*$", re.M)


class PathError(Exception):
    pass


@dataclass
class Timed:
    start: str
    end: str
    pins: list
    arrivals: list          # ps, one a pin


# TOOLS
def tool(command, environment, folder, what):
    """Output of Yosys or OpenSTA run in folder; a missing tool, a non-zero exit or a hang is an error."""
    if shutil.which(command[0]) is None:
        raise PathError(f"{command[0]} is not on PATH; {what} needs it")
    try:
        process = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                 timeout=TOOL_SECONDS, env={**os.environ, **environment})
    except subprocess.TimeoutExpired:
        raise PathError(f"{what}: {command[0]} hung past {TOOL_SECONDS} s") from None
    output = process.stdout + process.stderr
    write_whole(Path(folder) / f"{command[0]}.out", output)
    if process.returncode != 0:
        tail = " | ".join(output.strip().splitlines()[-3:])
        raise PathError(f"{what}: {command[0]} exit {process.returncode}: {tail}")
    return output


# MAPPING
def map_design(liberty_path, design, top, script, folder):
    """Mapped netlist of the design on one Liberty, and ABC's notes.

    Yosys's own warnings fail the mapping, and so does any cell that is not in the library. ABC's notes are
    kept in the result, because ABC warns of every library without a buffer cell.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist, stat, log = folder / "mapped.v", folder / "stat.txt", folder / "yosys.log"
    for path in (netlist, stat, log):
        path.unlink(missing_ok=True)
    environment = {"LIBERTY": str(liberty_path), "DESIGN": str(design), "TOP": top, "NETLIST": str(netlist),
                   "STAT": str(stat)}
    what = f"mapping of {shown(design)} on {shown(liberty_path)}"
    tool(["yosys", "-q", "-l", str(log), "-c", str(script)], environment, folder, what)
    if not log.is_file() or not netlist.is_file():
        raise PathError(f"{what}: Yosys wrote no {'log' if not log.is_file() else 'netlist'}")
    text = log.read_text()
    warnings = [line for line in text.splitlines() if YOSYS_WARNING.match(line)]
    if warnings:
        raise PathError(f"{what}: Yosys warns: {warnings[0]}")
    notes = sorted({line.strip() for line in text.splitlines() if line.startswith("ABC: Warning")})
    return netlist, notes


def library_cells(cells):
    """Logic of each library cell, in the form the netlist reader takes."""
    return {name: {"function": cell.function, "output": cell.output, "inputs": list(cell.inputs)}
            for name, cell in cells.items()}


def count_cells(netlist):
    found = {}
    for instance in netlist.instances.values():
        found[instance.cell] = found.get(instance.cell, 0) + 1
    return dict(sorted(found.items()))


# STA
def run_sta(script, liberty_path, netlist_path, top, transition, load, report, case=None, pins=None, edges=None,
            count=1, wires=None):
    """OpenSTA's JSON report of the worst paths of each output edge, or of one path under case analysis.

    Reports of an earlier run are removed first, so a run that writes none leaves nothing to be read.
    """
    for path in (Path(report), Path(f"{report}.rise"), Path(f"{report}.fall")):
        path.unlink(missing_ok=True)
    environment = {
        "LIBERTY": str(liberty_path), "NETLIST": str(netlist_path), "TOP": top, "TRANSITION": f"{transition:.6g}",
        "LOAD": f"{load:.6g}", "REPORT": str(report), "COUNT": str(count),
        "CASE": " ".join(f"{pin}={level}" for pin, level in sorted((case or {}).items())),
        "PINS": " ".join(pins or []), "EDGES": " ".join(edges or []),
        "WIRES": " ".join(f"{net}={load:.6g}" for net, load in sorted((wires or {}).items())),
    }
    what = f"OpenSTA on {shown(netlist_path)} with {shown(liberty_path)}"
    output = tool(["sta", "-no_init", "-no_splash", "-exit", str(script)], environment, Path(report).parent, what)
    problem = STA_PROBLEM.search(output)
    if problem:
        raise PathError(f"{what}: {problem.group(0).strip()}")


def read_report(path):
    """Paths of an OpenSTA report_checks -format json file, each with its pins and arrivals in ps."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path} is missing; OpenSTA wrote no report")
    found = read_object(path, PathError)
    if not isinstance(found.get("checks"), list):
        raise PathError(f"{path}: no list of checks")
    if not found["checks"]:
        raise PathError(f"{path}: OpenSTA reports no path")
    timed = []
    for number, check in enumerate(found["checks"], 1):
        where = f"{path}: path {number}"
        steps = check.get("source_path") if isinstance(check, dict) else None
        if not isinstance(steps, list) or len(steps) < 2:
            raise PathError(f"{where} has no source_path of two pins or more")
        pins, arrivals = [], []
        for index, step in enumerate(steps, 1):
            if not isinstance(step, dict) or not isinstance(step.get("pin"), str):
                raise PathError(f"{where}: step {index} has no pin name")
            arrival = step.get("arrival")
            if isinstance(arrival, bool) or not isinstance(arrival, (int, float)) or not math.isfinite(arrival):
                raise PathError(f"{where}: pin {step['pin']} has arrival {arrival!r}, not a number")
            pins.append(step["pin"])
            arrivals.append(arrival * 1e12)
        if check.get("startpoint") != pins[0]:
            raise PathError(f"{where}: startpoint {check.get('startpoint')!r} is not its first pin {pins[0]}")
        if check.get("endpoint") != pins[-1]:
            raise PathError(f"{where}: endpoint {check.get('endpoint')!r} is not its last pin {pins[-1]}")
        if abs(arrivals[0]) > 1e-6:
            raise PathError(f"{where}: arrival at {pins[0]} is {arrivals[0]:g} ps, not 0")
        for pin, earlier, later in zip(pins[1:], arrivals, arrivals[1:]):
            if later < earlier - 1e-6:
                raise PathError(f"{where}: arrival falls at {pin}")
        timed.append(Timed(pins[0], pins[-1], pins, arrivals))
    return timed


def stage_delays(timed):
    """Delay of each instance on an OpenSTA path, from its input pin's arrival to its output pin's.

    The mapped netlist has no wires, so a net adds no delay, and one that does is an error.
    """
    inner = timed.pins[1:-1]
    if len(inner) % 2:
        raise PathError(f"path {timed.start} to {timed.end} has {len(inner)} instance pins, not pairs")
    for k in range(0, len(timed.pins), 2):
        if abs(timed.arrivals[k + 1] - timed.arrivals[k]) > 1e-6:
            raise PathError(f"path {timed.start} to {timed.end}: the net from {timed.pins[k]} to {timed.pins[k + 1]} "
                            f"adds {timed.arrivals[k + 1] - timed.arrivals[k]:g} ps")
    delays = []
    for k in range(0, len(inner), 2):
        first, second = inner[k].rpartition("/")[0], inner[k + 1].rpartition("/")[0]
        if not first or first != second:
            raise PathError(f"path {timed.start} to {timed.end}: {inner[k]} and {inner[k + 1]} are not one instance")
        delays.append(timed.arrivals[k + 2] - timed.arrivals[k + 1])
    return delays


# LIBERTY
def index_values(text, source="Liberty"):
    """Every input transition (index_1) and load (index_2) of a Liberty's tables."""
    found = {"1": set(), "2": set()}
    for axis, values in INDEX.findall(text):
        try:
            points = [float(value) for value in values.split(",")]
        except ValueError:
            raise PathError(f"{source}: cannot read index_{axis} ('{values[:40]}')") from None
        if not all(math.isfinite(point) and point > 0 for point in points):
            raise PathError(f"{source}: index_{axis} ('{values[:40]}') holds a point that is not a positive number")
        found[axis].update(points)
    if not found["1"] or not found["2"]:
        raise PathError(f"{source}: no table index of transitions and loads")
    return sorted(found["1"]), sorted(found["2"])


def between(value, index, what, corner, share=0.0):
    """Geometric midpoint of two neighbouring index points, the place farthest from both in a table read: of the pair
    around the value, or of the pair nearest it whose midpoint lies more than share from both.

    The index is every table's points together, so two cells can put points a few percent apart.
    """
    if not index[0] <= value < index[-1]:
        raise ConfigError(f"{corner}: {what} {value:.4g} lies outside the index of {index[0]:g} to {index[-1]:g}")
    clear = [(lower, upper) for lower, upper in zip(index, index[1:])
             if math.sqrt(lower * upper) - lower > share * lower and upper - math.sqrt(lower * upper) > share * upper]
    if not clear:
        raise ConfigError(f"{corner}: no two neighbouring index points lie far enough apart for a {what} "
                          f"{100 * share:g}% clear of both")

    def distance(pair):
        lower, upper = pair
        if lower <= value < upper:
            return 0, 0.0
        return 1, min(abs(math.log(value / lower)), abs(math.log(value / upper)))

    lower, upper = min(clear, key=distance)
    return math.sqrt(lower * upper)


def off_index(values, index, share, what, corner):
    """Values kept at least share away from every index point, and inside the index, so the tables are read between
    points."""
    for value in values:
        if not index[0] < value < index[-1]:
            raise ConfigError(f"{corner}: {what} {value:.4g} lies outside the index of {index[0]:g} to {index[-1]:g}")
        near = [point for point in index if abs(value - point) <= share * point]
        if near:
            raise ConfigError(f"{corner}: {what} {value:.4g} lies within {100 * share:g}% of the index point "
                              f"{near[0]:g}; choose another")


def state_copy(liberty_path, netlist_path, found, folder, edge):
    """Library and netlist in which every path instance has a cell of its own with only its true timing group."""
    text = Path(liberty_path).read_text()
    picks, renamed = {}, {}
    for stage in found.stages:
        name = libread.state_name(stage.cell, stage.input, stage.side)
        picks[name] = (stage.cell, stage.input, stage.side)
        renamed[stage.instance] = name
    copy = libread.state_copy(text, picks, shown(liberty_path))
    netlist = Path(netlist_path).read_text()
    cells = {stage.instance: stage.cell for stage in found.stages}
    for instance, name in renamed.items():
        pattern = re.compile(rf"^(\s*)(\S+)(\s+{re.escape(instance)}\s*\()", re.M)
        lines = pattern.findall(netlist)
        if len(lines) != 1:
            raise PathError(f"{shown(netlist_path)}: instance {instance} found {len(lines)} times")
        if lines[0][1] != cells[instance]:
            raise PathError(f"{shown(netlist_path)}: instance {instance} is a {lines[0][1]}, not {cells[instance]}")
        netlist = pattern.sub(lambda match: match.group(1) + name + match.group(3), netlist)
    library, design = Path(folder) / f"state_{edge}.lib", Path(folder) / f"state_{edge}.v"
    write_whole(library, copy)
    write_whole(design, netlist)
    return library, design


def liberty_share(text, source):
    """Delay and slew thresholds as shares of the swing, and the slew derate, from a Liberty's own header."""
    library, _ = libread.library_of(text, source)
    header = {}
    for key in nldm.THRESHOLD_KEYS + ("slew_derate_from_library",):
        if key not in library.attributes:
            raise PathError(f"{source}: the library header has no {key}")
        try:
            header[key] = float(library.attributes[key])
        except ValueError:
            raise PathError(f"{source}: {key} is {library.attributes[key]!r}, not a number") from None
    try:
        return dict(nldm.thresholds(header), derate=header["slew_derate_from_library"])
    except nldm.CharacterisationError as error:
        raise PathError(f"{source}: {error}") from None


# NGSPICE
def node(net):
    return "w_" + re.sub(r"[^A-Za-z0-9_]", "_", net)


def path_job(kit, corner, share, netlist, found, pins, start_edge, transition, load, estimate, steps, rail_share,
             wires=None, ramp=False):
    """One ngspice run of the whole mapped netlist with the path's start driven and its side inputs held.

    The start is the corner's driver waveform between the library's slew thresholds, or a straight ramp whose
    10-90% time is the transition. Each net of wires carries a capacitor beside its pins.
    """
    if found.start != pins[0] or set(found.vector) != set(netlist.inputs) - {pins[0]}:
        raise PathError(f"the vector of the path from {pins[0]} does not hold every other input of the design")
    nodes = {}
    for net in set(netlist.inputs) | set(netlist.outputs) | {
            net for instance in netlist.instances.values() for net in instance.connections.values()}:
        name = node(net)
        if name in nodes.values():
            raise PathError(f"nets {net} and {next(k for k, v in nodes.items() if v == name)} share the node {name}")
        nodes[net] = name
    start, end = pins[0], pins[-1]
    vdd = corner.vdd
    lower, upper = share["slew_lower_threshold_pct_rise"], share["slew_upper_threshold_pct_rise"]
    rising = start_edge == "rise"
    if ramp:
        points = waveform_module.scaled(nldm.RAMP, transition, 0.1, 0.9)
    else:
        points = waveform_module.scaled(corner.waveform, transition * share["derate"],
                                        lower if rising else round(1.0 - upper, 9),
                                        upper if rising else round(1.0 - lower, 9))
    length = points[-1][0]
    t_start = 0.1 * estimate
    sides = "\n".join(f"vside_{nodes[pin]} {nodes[pin]} 0 {level * vdd:g}" for pin, level in sorted(found.vector.items()))
    cells, lines = {}, []
    for name, instance in sorted(netlist.instances.items(), key=lambda item: natural(item[0])):
        cell = cells.setdefault(instance.cell, kit_cell(kit, instance.cell))
        ports = []
        for port in kit.ports(cell.name, cell.flavour):
            if port.lower() in ("vdd", "vss"):
                ports.append(port.lower())
            elif port in instance.connections:
                ports.append(nodes[instance.connections[port]])
            else:
                raise PathError(f"{cell.name}: kit port {port} is not a pin of instance {name}")
        lines.append(f"x{name} {' '.join(ports)} {cell.name}")
    loads = "\n".join(f"cload_{nodes[net]} {nodes[net]} 0 {load:g}f" for net in netlist.outputs)
    for net, wire in sorted((wires or {}).items()):
        if net not in nodes:
            raise PathError(f"wire load on {net}, which is no net of the design")
        if wire > 0:
            loads += f"\ncwire_{nodes[net]} {nodes[net]} 0 {wire:g}f"
    nets = list(found.nets)
    edges = found.edges(start_edge)
    crossings = "\n".join(f"meas tran cross_{k} when v({nodes[net]})={vdd * share['input_threshold_pct_rise']:.6g} "
                          f"{edge}=1" for k, (net, edge) in enumerate(zip(nets, edges)))
    label = f"{corner.name}/{start}->{end}/{start_edge}/{transition:.4g}ps/{load:g}fF"
    if wires:
        label += "/wire " + "_".join(sorted({f"{wire:g}fF" for wire in wires.values()}))
    first = length + estimate
    step = first / steps

    def make(scale):
        return render(
            # A corner without its own abstol keeps ngspice's default
            "path.sp", label=label, models=kit.models(corner.process), temp=corner.temp, abstol=f"{corner.abstol or 1e-12:g}",
            vdd=vdd, sides=sides, start=nodes[start],
            pwl=nldm.pwl_text(waveform_module.pwl(points, vdd, t_start, rising)),
            instances="\n".join(lines), loads=loads, step=fmt(step), t_stop=fmt(t_start + length + 2 * estimate * scale),
            t_check=fmt(t_start + length + 2 * estimate * scale - 2 * step),
            v_mid=fmt(vdd * share["input_threshold_pct_rise"]), start_edge=start_edge, end=nodes[end],
            end_edge=edges[-1], crossings=crossings, t_start_s=fmt(t_start * 1e-12),
        )

    def check(values):
        rail = vdd if edges[-1] == "rise" else 0.0
        if abs(values["level_end"] - rail) > rail_share * vdd:
            raise MeasureMissing(f"{label}: {end} is {values['level_end']:.4f} V at the end, short of {rail:g} V")

    expected = ["path_delay", "level_end", "start"] + [f"cross_{k}" for k in range(len(nets))]
    text = "\n".join(kit.netlist(cell) for cell in cells.values())
    return Job(label, make, expected, {"cells.sp": text}, check=check)


def kit_cell(kit, name):
    """The kit cell of a library cell name, such as NAND2xp5_ASAP7_75t_L; a drive the kit lacks is an error, because
    ngspice would simulate another cell than OpenSTA times."""
    for flavour in sorted(kit.flavours, key=len, reverse=True):
        suffix = kit.settings["suffix"].format(flavour=flavour)
        if name.endswith(suffix):
            try:
                cell = kit.cell(name[:-len(suffix)], flavour)
            except kit_module.KitError as error:
                raise PathError(f"{name}: {error}") from None
            if cell.name != name:
                raise PathError(f"{name} is not in kit {kit.name}, whose nearest cell is {cell.name}")
            return cell
    raise PathError(f"{name} is no cell of kit {kit.name}")


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


# GATE
def judge(cases, bound):
    """Worst error of a corner's cases, and whether every one lies within the bound."""
    if not cases:
        raise PathError("no timed path to judge")
    strange = [case["name"] for case in cases if not math.isfinite(case["error"])]
    if strange:
        raise PathError(f"the error of {strange[0]} is not a number")
    worst = max(cases, key=lambda case: abs(case["error"]))
    return {"worst": worst["error"], "case": worst["name"], "bound": bound,
            "pass": all(abs(case["error"]) <= bound for case in cases)}


# BENCH
def sensitised_path(candidates, netlist, edge):
    """The worst of OpenSTA's paths that some vector sensitises, with the false paths passed over."""
    false = []
    for timed in candidates:
        found = logic.sensitise(netlist, timed.pins)
        if found is None:
            false.append(" ".join(timed.pins))
            continue
        return timed, found, found.start_edge(edge), false
    raise PathError(f"none of OpenSTA's {len(candidates)} worst paths to a {edge} is sensitised by any vector")


def run_corner(bench_settings, spot, driver_slew, entry, kit, runner, folder, rail_share):
    """Mapping, STA and ngspice of one corner, with each case's figures."""
    folder = Path(folder)
    liberty_path = ROOT / entry["liberty"]
    if not liberty_path.is_file():
        raise PathError(f"{shown(liberty_path)} is missing; build the library first")
    design, script = ROOT / bench_settings["design"], ROOT / bench_settings["sta_script"]
    netlist_path, notes = map_design(liberty_path, design, bench_settings["top"], ROOT / bench_settings["map_script"],
                                     folder / "mapping")
    text = liberty_path.read_text()
    cells = libread.read(text, shown(liberty_path))
    netlist = logic.read_verilog(netlist_path.read_text(), library_cells(cells), shown(netlist_path))

    share = liberty_share(text, shown(liberty_path))
    slews, loads = index_values(text, shown(liberty_path))
    transitions = [between(factor * driver_slew, slews, "input transition", spot.name, bench_settings["off_index"])
                   for factor in bench_settings["transitions"]]
    off_index(transitions, slews, bench_settings["off_index"], "input transition", spot.name)
    off_index(bench_settings["loads_ff"], loads, bench_settings["off_index"], "output load", spot.name)

    cases, jobs = [], []
    for transition in transitions:
        for load in bench_settings["loads_ff"]:
            where = folder / f"{transition:.4g}ps_{load:g}fF"
            where.mkdir(parents=True, exist_ok=True)
            run_sta(script, liberty_path, netlist_path, bench_settings["top"], transition, load, where / "worst.json",
                    count=bench_settings["candidates"])
            for edge in EDGES:
                candidates = read_report(where / f"worst.json.{edge}")
                timed, found, start_edge, false = sensitised_path(candidates, netlist, edge)
                edges = (start_edge, edge)
                # As written, OpenSTA takes each driver's slew over every group of the pin, true or not
                run_sta(script, liberty_path, netlist_path, bench_settings["top"], transition, load,
                        where / f"written_{edge}.json", case=found.vector, pins=timed.pins, edges=edges)
                library, design_copy = state_copy(liberty_path, netlist_path, found, where, edge)
                run_sta(script, library, design_copy, bench_settings["top"], transition, load,
                        where / f"state_{edge}.json", case=found.vector, pins=timed.pins, edges=edges)
                written, = one_path(where / f"written_{edge}.json", timed.pins)
                gated, = one_path(where / f"state_{edge}.json", timed.pins)
                estimate = max(written.arrivals[-1], gated.arrivals[-1])
                jobs.append(path_job(kit, spot, share, netlist, found, timed.pins, start_edge, transition, load,
                                     estimate, bench_settings["steps_per_path"], rail_share))
                cases.append({
                    "name": f"{edge} at {transition:.4g} ps and {load:g} fF", "edge": edge, "start_edge": start_edge,
                    "transition_ps": round(transition, 4), "load_ff": load, "pins": timed.pins, "false_paths": false,
                    "vector": found.vector, "listed_ps": round(timed.arrivals[-1], 3),
                    "written_ps": round(written.arrivals[-1], 3), "gated_ps": round(gated.arrivals[-1], 3),
                    "stages": [{"instance": stage.instance, "cell": stage.cell, "pin": stage.input, "side": stage.side,
                                "sta_ps": round(delay, 3)}
                               for stage, delay in zip(found.stages, stage_delays(gated))],
                    "sta_stage_sum_ps": round(sum(stage_delays(gated)), 3),
                })
    results = runner.run(f"paths/{spot.name}", jobs)
    for case, values in zip(cases, results):
        crossings = [values[f"cross_{k}"] * 1e12 for k in range(len(case["stages"]) + 1)]
        spice_ps = values["path_delay"] * 1e12
        case["spice_ps"] = round(spice_ps, 3)
        case["spice_stage_sum_ps"] = round(crossings[-1] - crossings[0], 3)
        for stage, before, after in zip(case["stages"], crossings, crossings[1:]):
            stage["spice_ps"] = round(after - before, 3)
        case["error"] = (case["gated_ps"] - spice_ps) / spice_ps
    return {"liberty": shown(liberty_path), "netlist": shown(netlist_path), "cells": count_cells(netlist),
            "abc_notes": notes, "transitions_ps": [round(value, 4) for value in transitions],
            "loads_ff": bench_settings["loads_ff"], "cases": cases}


# CHAINS
INSTANCE = re.compile(r"^(\s*)([A-Za-z_][A-Za-z0-9_]*)(\s+([A-Za-z_][A-Za-z0-9_]*)\s*\()", re.M)
KEYWORDS = {"module", "input", "output", "wire", "endmodule", "assign", "inout"}


def suffixed(text, suffix_of):
    """A chain netlist whose cells are written by base name (INVx2), with a suffix on each cell by its instance name,
    and the instance names in the order of the text."""
    names = []

    def rename(match):
        if match.group(2) in KEYWORDS:
            return match.group(0)
        names.append(match.group(4))
        return f"{match.group(1)}{match.group(2)}{suffix_of(match.group(4))}{match.group(3)}"

    renamed = INSTANCE.sub(rename, text)
    if not names:
        raise PathError("the chain netlist has no cell instance")
    return renamed, names


def flavoured(text, suffix):
    """A chain netlist whose cells are written by base name (INVx2), with the flavour's suffix on every cell."""
    return suffixed(text, lambda instance: suffix)[0]


def path_stages(netlist, case, source):
    """Instances of a chain's path from its input port to its output port, traced back from the output through the
    one input pin of each stage that the case does not hold."""
    held = sorted(set(case) - set(netlist.inputs))
    if held:
        raise PathError(f"{source}: the case holds {held[0]}, which is no input of {netlist.module}")
    starts = [net for net in netlist.inputs if net not in case]
    if len(starts) != 1:
        raise PathError(f"{source}: a chain has one input besides its case, not {len(starts)} "
                        f"({', '.join(starts) or 'none'})")
    if len(netlist.outputs) != 1:
        raise PathError(f"{source}: a chain has one output, not {len(netlist.outputs)}")
    start, = starts
    net, stages = netlist.outputs[0], []
    while net != start:
        instance = netlist.instances[netlist.driver[net]]
        free = [pin for pin in netlist.cells[instance.cell].inputs if instance.connections[pin] not in case]
        if not free:
            raise PathError(f"{source}: the case holds every input of {instance.name}, so no path reaches {start}")
        if len(free) > 1:
            raise PathError(f"{source}: {instance.name} has {len(free)} inputs that the case does not hold "
                            f"({', '.join(free)}), so the path through it is not known")
        stages.append(instance.name)
        net = instance.connections[free[0]]
    return stages[::-1]


def turn_flavours(netlist, turn, case, source):
    """Flavour of every instance of a chain in turn: stage k of the path takes turn[(k - 1) % len(turn)], and an
    instance off the path takes the flavour of the stage after its input net's driver."""
    if not turn:
        raise PathError(f"{source}: the turn names no flavour")
    stages = path_stages(netlist, case, source)
    place = {next(net for net in netlist.inputs if net not in case): 0}
    for k, name in enumerate(stages, 1):
        instance = netlist.instances[name]
        place[instance.connections[netlist.cells[instance.cell].output]] = k
    flavours = {name: turn[(k - 1) % len(turn)] for k, name in enumerate(stages, 1)}
    for name, instance in netlist.instances.items():
        if name in flavours:
            continue
        nets = {instance.connections[pin] for pin in netlist.cells[instance.cell].inputs} - set(case)
        strange = sorted(nets - set(place))
        if strange:
            raise PathError(f"{source}: {name} is off the path and takes {strange[0]}, which is no net of the path")
        places = sorted({place[net] for net in nets})
        if not places:
            raise PathError(f"{source}: {name} is off the path and on no net of it, so its flavour is not known")
        if len(places) > 1:
            raise PathError(f"{source}: {name} is off the path and on the nets of stages {places[0]} and {places[1]}, "
                            f"so its flavour is not known")
        flavours[name] = turn[places[0] % len(turn)]
    return flavours


def turned(text, turn, kit, case, source):
    """A chain netlist whose cells are written by base name, with each instance in its flavour of the turn."""
    cells = {}
    for match in INSTANCE.finditer(text):
        base = match.group(2)
        if base in KEYWORDS or base in cells:
            continue
        try:
            function_name, _ = kit_module.split_name(base)
        except kit_module.KitError as error:
            raise PathError(f"{source}: {error}") from None
        if function_name not in kit.functions:
            raise PathError(f"{source}: cell {base} has no logic in kit {kit.name}")
        function = kit.functions[function_name]
        cells[base] = {"function": function, "output": "Y", "inputs": kit_module.pins_of(function)}
    try:
        netlist = logic.read_verilog(text, cells, source)
    except logic.NetlistError as error:
        raise PathError(str(error)) from None
    flavours = turn_flavours(netlist, turn, case, source)

    def suffix_of(instance):
        if instance not in flavours:
            raise PathError(f"{source}: {instance} is not an instance of the netlist as read")
        return kit.suffix(flavours[instance])

    renamed, names = suffixed(text, suffix_of)
    if sorted(names) != sorted(netlist.instances):
        raise PathError(f"{source}: the netlist holds {len(netlist.instances)} instances but {len(names)} cell "
                        f"lines were renamed")
    return renamed


def check_turn(stages, turn, kit, what):
    """Each stage of a timed path, counted from the chain's input port, is of its flavour in the turn."""
    for k, stage in enumerate(stages, 1):
        wanted = turn[(k - 1) % len(turn)]
        if kit_cell(kit, stage.cell).flavour != wanted:
            raise PathError(f"{what}: stage {k}, {stage.instance}, is a {stage.cell}, not of the turn's flavour "
                            f"{wanted}")


def chain_flavours(chain):
    """Flavours a chain is built in, a turn counting as one and named by its flavours (R/SL/L)."""
    return ["/".join(chain["turn"])] if "turn" in chain else list(chain["flavours"])


def chain_runs(chains):
    """ngspice runs of every chain at one corner: each flavour, or the turn, for both edges and every wire load."""
    return sum(len(chain_flavours(chain)) * len(EDGES) * len(chain["wires_ff"]) for chain in chains.values())


def check_flavours(chains, kit, source):
    """Every flavour of every chain is one of the kit's."""
    for name, chain in chains.items():
        key = "turn" if "turn" in chain else "flavours"
        for index, flavour in enumerate(chain[key]):
            if flavour not in kit.flavours:
                raise ConfigError(f"{source}: chains.{name}.{key}[{index}] is {settings.shown(flavour)}, which is no "
                                  f"flavour of kit {kit.name} (has {', '.join(kit.flavours)})")


def start_transition(text, source, cell, start, edge):
    """Output transition of a cell at the start's slew and load, each held inside the table's index, and the slew
    and load that were read."""
    try:
        slews, loads, values = libread.table(text, source, cell, "A", f"{edge}_transition")
    except LibertyError as error:
        raise PathError(str(error)) from None
    slew = min(max(start["slew_ps"], slews[0]), slews[-1])
    load = min(max(start["load_ff"], loads[0]), loads[-1])
    return nldm.interpolate(values, slews, loads, slew, load), slew, load


def run_chain(bench_settings, chain, flavour, spot, entry, kit, share, folder, rail_share):
    """Cases of a chain in one flavour, or in its turn, at one corner with their ngspice jobs, or the chain cells that
    the corner's Liberty lacks.

    The chain is timed from the output of its from_stage to its end, so the start's own edge is left out.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    liberty_path = ROOT / entry["liberty"]
    text = liberty_path.read_text()
    cells = libread.read(text, shown(liberty_path))
    source = ROOT / chain["netlist"]
    if not source.is_file():
        raise PathError(f"{shown(source)} is missing")
    if "turn" in chain:
        design = turned(source.read_text(), chain["turn"], kit, chain["case"], shown(source))
        first = chain["turn"][0]
    else:
        design = flavoured(source.read_text(), kit.suffix(flavour))
        first = flavour
    used = sorted({match.group(2) for match in INSTANCE.finditer(design) if match.group(2) not in KEYWORDS})
    for name in used:
        kit_cell(kit, name)
    missing = [name for name in used if name not in cells]
    if missing:
        return {"missing": missing}
    netlist_path = folder / "chain.v"
    write_whole(netlist_path, design)
    netlist = logic.read_verilog(design, library_cells(cells), shown(netlist_path))
    if len(netlist.outputs) != 1:
        raise PathError(f"{shown(source)}: a chain has one output, not {len(netlist.outputs)}")
    script, top = ROOT / bench_settings["sta_script"], chain["top"]
    start_cell = chain["start"]["cell"] + kit.suffix(first)

    cases, jobs = [], []
    for wire in chain["wires_ff"]:
        for edge in EDGES:
            where = folder / f"{wire:g}fF_{edge}"
            where.mkdir(parents=True, exist_ok=True)
            transition, slew, load = start_transition(text, shown(liberty_path), start_cell, chain["start"], edge)
            # Every driven net with a pin or port on it carries the wire; an open output does not
            wires = {net: wire for net in netlist.driver if net in netlist.loads or net in netlist.outputs} \
                if wire > 0 else {}
            run_sta(script, liberty_path, netlist_path, top, transition, chain["load_ff"], where / "worst.json",
                    case=chain["case"], wires=wires)
            candidates = read_report(where / f"worst.json.{edge}")
            timed, found, start_edge, false = sensitised_path(candidates, netlist, edge)
            if found.vector != chain["case"]:
                raise PathError(f"{shown(source)}: the path to {edge} is sensitised by {found.vector}, not by the "
                                f"chain's case {chain['case']}")
            if start_edge != edge:
                raise PathError(f"{shown(source)}: the chain's output does not follow its input's edge")
            if "turn" in chain:
                check_turn(found.stages, chain["turn"], kit, f"{shown(source)}: OpenSTA's path to {edge}")
            edges = (start_edge, edge)
            run_sta(script, liberty_path, netlist_path, top, transition, chain["load_ff"], where / "written.json",
                    case=found.vector, pins=timed.pins, edges=edges, wires=wires)
            library, design_copy = state_copy(liberty_path, netlist_path, found, where, edge)
            run_sta(script, library, design_copy, top, transition, chain["load_ff"], where / "state.json",
                    case=found.vector, pins=timed.pins, edges=edges, wires=wires)
            written, = one_path(where / "written.json", timed.pins)
            gated, = one_path(where / "state.json", timed.pins)
            first = 2 * chain["from_stage"]
            if not 0 < first < len(timed.pins) - 1:
                raise PathError(f"{shown(source)}: from_stage {chain['from_stage']} is not a stage of the path")
            estimate = max(written.arrivals[-1], gated.arrivals[-1])
            jobs.append(path_job(kit, spot, share, netlist, found, timed.pins, start_edge, transition,
                                 chain["load_ff"], estimate, bench_settings["steps_per_path"], rail_share,
                                 wires=wires, ramp=True))
            cases.append({
                "name": f"{flavour} {edge}, {'wire ' + format(wire, 'g') + ' fF' if wire else 'no wire'}",
                "edge": edge, "start_edge": start_edge, "flavour": flavour, "wire_ff": wire,
                "transition_ps": round(transition, 4), "transition_read_at": [slew, load],
                "load_ff": chain["load_ff"], "pins": timed.pins, "false_paths": false, "vector": found.vector,
                "from_pin": timed.pins[first],
                "written_ps": round(written.arrivals[-1] - written.arrivals[first], 3),
                "gated_ps": round(gated.arrivals[-1] - gated.arrivals[first], 3),
                "stages": [{"instance": stage.instance, "cell": stage.cell, "pin": stage.input, "side": stage.side,
                            "sta_ps": round(delay, 3)}
                           for stage, delay in zip(found.stages, stage_delays(gated))],
                "from_stage": chain["from_stage"],
            })
    return {"cases": cases, "jobs": jobs}


def run_chains(bench_settings, chains, spot, entry, kit, runner, folder, rail_share):
    """Every chain of every flavour at one corner, with the chains that the corner's Liberty cannot build."""
    liberty_path = ROOT / entry["liberty"]
    share = liberty_share(liberty_path.read_text(), shown(liberty_path))
    cases, jobs, absent = [], [], []
    for name, chain in chains.items():
        for flavour in chain_flavours(chain):
            found = run_chain(bench_settings, chain, flavour, spot, entry, kit, share,
                              Path(folder) / f"{name}_{flavour.replace('/', '_')}", rail_share)
            if "missing" in found:
                absent.append({"chain": name, "flavour": flavour, "missing": found["missing"]})
                continue
            for case in found["cases"]:
                case["chain"] = name
                case["name"] = f"{name} {case['name']}"
            cases += found["cases"]
            jobs += found["jobs"]
    if jobs:
        for case, values in zip(cases, runner.run(f"chains/{spot.name}", jobs)):
            chain_figures(case, values)
    return {"chain_cases": cases, "chains_absent": absent}


def chain_figures(case, values):
    """ngspice's figures of a chain case, from the from_stage output's 50% crossing to the end's."""
    crossings = [values[f"cross_{k}"] * 1e12 for k in range(len(case["stages"]) + 1)]
    first = case["from_stage"]
    spice_ps = crossings[-1] - crossings[first]
    case["spice_ps"] = round(spice_ps, 3)
    for stage, before, after in zip(case["stages"], crossings, crossings[1:]):
        stage["spice_ps"] = round(after - before, 3)
    case["sta_stage_sum_ps"] = round(sum(stage["sta_ps"] for stage in case["stages"][first:]), 3)
    case["spice_stage_sum_ps"] = round(sum(stage["spice_ps"] for stage in case["stages"][first:]), 3)
    # The path measure from the start port, less the stages before the first, is a second reading of the chain
    case["spice_from_start_ps"] = round(values["path_delay"] * 1e12 - (crossings[first] - crossings[0]), 3)
    case["error"] = (case["gated_ps"] - spice_ps) / spice_ps
    return case


def one_path(path, pins):
    timed = read_report(path)
    if len(timed) != 1:
        raise PathError(f"{shown(path)}: {len(timed)} paths where one was asked for")
    if timed[0].pins != list(pins):
        raise PathError(f"{shown(path)}: OpenSTA timed {' '.join(timed[0].pins)}, not the path asked for")
    return timed


def bench(config_path, build, corner_names=None, worker_count=None, config=CONFIG):
    """Timed paths of every corner of a library build, or of the corners named, gated against ngspice.

    A corner whose paths miss the bound has its Liberty set aside, so no later step reads it as written.
    """
    config = Path(config)
    bench_settings = settings.read(config_path, "paths")
    summary = flow.read_summary(build)
    names = list(corner_names or summary["corners"])
    strange = [name for name in names if name not in summary["corners"]]
    if strange:
        raise ConfigError(f"--corner: {strange[0]} is not a corner of {build} (has {', '.join(summary['corners'])})")
    corners = settings.read(config / "corners.toml", "corners")
    rail_share = settings.read(config / "grids.toml", "grids")["transient"]["rail_share"]
    waveforms = flow.read_waveforms(config / "waveforms.toml")
    kit = kit_module.load(bench_settings["kit"], config)
    folder = ROOT / build / "paths"
    chains = bench_settings.get("chains", {})
    check_flavours(chains, kit, shown(config_path))
    runs = chain_runs(chains)
    budget = {f"paths/{name}": bench_settings["runs"] for name in names}
    budget.update({f"chains/{name}": runs for name in names if runs})
    runner = Runner(folder, kit.osdi(), budget, workers=worker_count, source=f"{shown(config_path)}: runs")
    command = f"python3 -m glimmerdelay paths --config {Path(config_path).as_posix()} --build {Path(build).as_posix()}"
    if corner_names:
        command += "".join(f" --corner {name}" for name in corner_names)
    if config.resolve() != CONFIG:
        command += f" --settings {config.as_posix()}"
    started, state = time.time(), flow.git_state()
    result = {"config": shown(config_path), "build": str(build), "command": command, "commit": state,
              "library_command": summary["command"], "library_commit": summary.get("commit"), "corners": {}}
    for name in names:
        spot = flow.corner_of(corners, name, config_path, config / "corners.toml", config / "waveforms.toml")
        figures = run_corner(bench_settings, spot, waveforms[name]["slew_ps"], summary["corners"][name], kit, runner,
                             folder / name, rail_share)
        figures.update(run_chains(bench_settings, chains, spot, summary["corners"][name], kit, runner,
                                  folder / name / "chains", rail_share))
        cases = figures["cases"] + figures["chain_cases"]
        figures["gate"] = judge(cases, bench_settings["bound"])
        result["corners"][name] = figures
    result["set_aside"] = []
    for name, figures in result["corners"].items():
        if not figures["gate"]["pass"]:
            liberty_path = ROOT / figures["liberty"]
            aside = liberty_path.with_name(liberty_path.name + ".path_miss")
            os.replace(liberty_path, aside)
            result["set_aside"].append(shown(aside))
    result["runs_needed"] = runner.needed
    result["runs_simulated"] = runner.simulated
    result["step_seconds"] = runner.seconds
    result["wall_seconds"] = round(time.time() - started, 1)
    write_whole(folder / "summary.json", json.dumps(result, indent=1))
    return result


# REPORT
def write_report(result, out):
    """Markdown report of a bench: each case's figures, the worst case stage by stage, and each mapping."""
    commit = result["commit"]
    made = (f"{commit['commit']}{' with changes to ' + ', '.join(commit['changed']) if commit['changed'] else ''}"
            if commit else "outside git")
    library = result["library_commit"]
    lines = [
        "# Timed paths against ngspice", "",
        f"Made by `{result['command']}` at {made}, on the Liberty of `{result['library_command']}` "
        f"(built at {library['commit'] if library else 'outside git'}), in {result['wall_seconds']:g} s.", "",
        "OpenSTA times the worst sensitised path of each output edge on a copy of the library in which every path "
        "instance keeps only the timing group that its side inputs make true. That arrival is gated against "
        f"ngspice on the whole mapped netlist, within {100 * next(iter(result['corners'].values()))['gate']['bound']:g}%. "
        "OpenSTA's arrival on the library as written, with the same case analysis, is given beside it as an upper "
        "bound.", "",
        "| Corner | Edge | Transition (ps) | Load (fF) | Stages | OpenSTA (ps) | As written (ps) | ngspice (ps) | Error |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, figures in result["corners"].items():
        for case in figures["cases"]:
            lines.append(f"| {name} | {case['edge']} | {case['transition_ps']:.4g} | {case['load_ff']:g} | "
                         f"{len(case['stages'])} | {case['gated_ps']:.2f} | {case['written_ps']:.2f} | "
                         f"{case['spice_ps']:.2f} | {100 * case['error']:+.2f}% |")
    lines += ["", "| Corner | Worst error | Verdict | Cells | Mapping |", "|---|---|---|---|---|"]
    for name, figures in result["corners"].items():
        gate = figures["gate"]
        count = sum(figures["cells"].values())
        mix = ", ".join(f"{number} {cell}" for cell, number in figures["cells"].items())
        lines.append(f"| {name} | {100 * gate['worst']:+.2f}% ({gate['case']}) | "
                     f"{'pass' if gate['pass'] else 'miss, Liberty set aside'} | {count} | {mix} |")
    chained = [(name, case) for name, figures in result["corners"].items() for case in figures.get("chain_cases", [])]
    if chained:
        lines += ["", "## Chains", "",
                  "Each chain is timed from its first stage's output to its end, with its side inputs held, a wire "
                  "load on every driven net with a pin and a straight ramp at its start, and gated like the paths "
                  "above.", "",
                  "| Corner | Chain | Flavour | Edge | Wire (fF) | Start (ps) | Stages | OpenSTA (ps) | As written (ps) | "
                  "ngspice (ps) | Error |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for name, case in chained:
            lines.append(f"| {name} | {case['chain']} | {case['flavour']} | {case['edge']} | {case['wire_ff']:g} | "
                         f"{case['transition_ps']:.4g} | {len(case['stages']) - case['from_stage']} | "
                         f"{case['gated_ps']:.2f} | {case['written_ps']:.2f} | {case['spice_ps']:.2f} | "
                         f"{100 * case['error']:+.2f}% |")
    absent = [(name, entry) for name, figures in result["corners"].items() for entry in figures.get("chains_absent", [])]
    if absent:
        lines += ["", "Chains not run, because the corner's Liberty lacks their cells: " + "; ".join(
            f"{entry['chain']} {entry['flavour']} at {name} ({', '.join(entry['missing'])})" for name, entry in absent)
            + "."]
    for name, figures in result["corners"].items():
        worst = max(figures["cases"], key=lambda case: abs(case["error"]))
        vector = " ".join(f"{pin}={level}" for pin, level in sorted(worst["vector"].items()))
        lines += ["", f"## {name}, worst case: {worst['name']}", "",
                  f"Path from {worst['pins'][0]} ({worst['start_edge']}) to {worst['pins'][-1]} ({worst['edge']}), "
                  f"with {vector}. Stage delays of OpenSTA sum to {worst['sta_stage_sum_ps']:.2f} ps and those of "
                  f"ngspice to {worst['spice_stage_sum_ps']:.2f} ps.", "",
                  "| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |",
                  "|---|---|---|---|---|---|---|"]
        for stage in worst["stages"]:
            side = " ".join(f"{pin}={level}" for pin, level in sorted(stage["side"].items())) or "none"
            lines.append(f"| {stage['instance']} | {stage['cell']} | {stage['pin']} | {side} | {stage['sta_ps']:.2f} | "
                         f"{stage['spice_ps']:.2f} | {stage['sta_ps'] - stage['spice_ps']:+.2f} |")
        chain_cases = figures.get("chain_cases", [])
        if chain_cases:
            worst = max(chain_cases, key=lambda case: abs(case["error"]))
            lines += ["", f"## {name}, worst chain case: {worst['name']}", "",
                      f"Timed from {worst['from_pin']}. Stage delays of OpenSTA sum to {worst['sta_stage_sum_ps']:.2f} ps "
                      f"and those of ngspice to {worst['spice_stage_sum_ps']:.2f} ps.", "",
                      "| Instance | Cell | Pin | Side inputs | OpenSTA (ps) | ngspice (ps) | Difference |",
                      "|---|---|---|---|---|---|---|"]
            for stage in worst["stages"][worst["from_stage"]:]:
                side = " ".join(f"{pin}={level}" for pin, level in sorted(stage["side"].items())) or "none"
                lines.append(f"| {stage['instance']} | {stage['cell']} | {stage['pin']} | {side} | "
                             f"{stage['sta_ps']:.2f} | {stage['spice_ps']:.2f} | {stage['sta_ps'] - stage['spice_ps']:+.2f} |")
        skipped = sorted({path for case in figures["cases"] for path in case["false_paths"]})
        if skipped:
            lines += ["", f"False paths passed over at {name}: " + "; ".join(skipped) + "."]
        if figures["abc_notes"]:
            lines += ["", f"ABC's notes on the library: " + " ".join(figures["abc_notes"])]
    write_whole(out, "\n".join(lines) + "\n")
    return Path(out)
