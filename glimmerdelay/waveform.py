import fcntl
import json
import math
import re
import tomllib
from pathlib import Path

import numpy as np

from .files import read_object, write_whole
from .spice import Job, MeasureMissing, render

STAGES = 6                  # the fifth stage's input is taken, so the fifth stage has its own load after it
PROBE = 4                   # node n4, the output of the fourth stage and the input of the fifth
COPIES = 3                  # copies beside the next stage: a fanout of four
LEVELS = (0.002, 0.005, 0.01, 0.02, 0.035, 0.05, 0.075) + tuple(round(0.1 + 0.05 * k, 3) for k in range(17)) \
    + (0.925, 0.95, 0.965, 0.98, 0.99, 0.995, 0.998)
DIGITS = 4


class WaveformError(Exception):
    pass


# CHAIN DECK
def stage_lines(cell, ports, load_ff=None):
    """Instance lines of the chain, with ports connected by name from the subcircuit's port list.

    Without load_ff each stage drives the next and three copies of itself, and the last drives four copies. With
    load_ff each stage drives a capacitor of that many fF alone, and an ideal copy of its output drives the next
    stage, so every edge is that of a stage into a capacitor.
    """
    lines = []
    for stage in range(1, STAGES + 1):
        if load_ff is None:
            copies = COPIES if stage < STAGES else COPIES + 1
            names = [(f"xs{stage}", f"n{stage - 1}", f"n{stage}")] + [
                (f"xl{stage}_{copy}", f"n{stage - 1}", f"m{stage}_{copy}") for copy in range(copies)]
        else:
            lines.append(f"e{stage - 1} p{stage - 1} 0 n{stage - 1} 0 1")
            names = [(f"xs{stage}", f"p{stage - 1}", f"n{stage}")]
        for name, source, output in names:
            nodes = {"vss": "vss", "vdd": "vdd", "a": source, "y": output}
            missing = [port for port in ports if port.lower() not in nodes]
            if missing:
                raise WaveformError(f"{cell}: port {missing[0]} is not one of an inverter's VSS, VDD, A and Y")
            lines.append(f"{name} {' '.join(nodes[port.lower()] for port in ports)} {cell}")
        if load_ff is not None:
            lines.append(f"c{stage} n{stage} 0 {load_ff:g}f")
    return "\n".join(lines)


def chain_job(kit, corner, flavour, stage_ps, start_ps, steps_per_stage, stages_per_edge, abstol, load_ff=None):
    """One run of the chain, rising and then falling, with a window and step scaled from an estimate of a stage.

    With load_ff the stages drive capacitors of that load and not each other (stage_lines).
    """
    cell = kit.cell("INVx2", flavour)
    ports = kit.ports(cell.name, flavour)
    step = stage_ps / steps_per_stage
    settle = 2.0 * stage_ps
    edge = stages_per_edge * stage_ps + start_ps
    t_rise = settle
    t_fall = t_rise + edge
    label = f"{corner.name}/{cell.name}/{start_ps:g}ps" + ("" if load_ff is None else f"/{load_ff:g}fF")

    def make(scale):
        length = edge * scale
        return render(
            "chain.sp", label=label, models=kit.models(corner.process), temp=corner.temp, vdd=corner.vdd, abstol=abstol,
            t_rise=fmt(t_rise), t_rise_end=fmt(t_rise + start_ps), t_fall=fmt(t_rise + length),
            t_fall_end=fmt(t_rise + length + start_ps), t_stop=fmt(t_rise + 2 * length),
            t_check=fmt(t_rise + 2 * length - 2 * step), step=fmt(step),
            stages=stage_lines(cell.name, ports, load_ff), probe=PROBE, next=PROBE + 1, v_mid=fmt(corner.vdd / 2),
        )

    def check(values):
        for name, rail in (("level_rise", corner.vdd), ("level_fall", 0.0)):
            if abs(values[name] - rail) > 0.01 * corner.vdd:
                raise MeasureMissing(f"{label}: {name} is {values[name]:.4f} V, not settled at {rail:g} V")

    expected = ["stage_rise", "stage_fall", "level_rise", "level_fall"]
    return Job(label, make, expected, {"cell.sp": kit.netlist(cell)}, check=check,
               data={"edge.txt": ([f"v(n{PROBE})"], None)})


def fmt(number):
    return f"{number:.6g}"


# EDGES
def edge_times(times, volts, vdd, rising):
    """Time at which an edge first reaches each of LEVELS, as a share of the swing covered.

    The running greatest share is taken, so the early Miller dip against the edge and the late kick from the
    next stage are passed over.
    """
    times = np.asarray(times, float)
    share = np.asarray(volts, float) / vdd
    if not rising:
        share = 1.0 - share
    reach = np.maximum.accumulate(share)
    if reach[-1] < LEVELS[-1]:
        raise WaveformError(f"the edge reaches {100 * reach[-1]:.2f}% of the swing, short of {100 * LEVELS[-1]:g}%")
    found = []
    for level in LEVELS:
        k = int(np.argmax(reach >= level))
        if k == 0:
            raise WaveformError(f"the edge starts at {100 * share[0]:.2f}% of the swing, past {100 * level:g}%")
        low, high = reach[k - 1], reach[k]
        found.append(float(times[k - 1] + (level - low) / (high - low) * (times[k] - times[k - 1])))
    if any(b <= a for a, b in zip(found, found[1:])):
        raise WaveformError("two levels of the edge are reached at one time; the run's step is too coarse")
    return found


def normalised(found, lower=0.1, upper=0.9):
    """Times of an edge's levels in units of its lower-to-upper time, from its lower crossing."""
    start = found[LEVELS.index(lower)]
    unit = found[LEVELS.index(upper)] - start
    return [(time - start) / unit for time in found]


def shape(rise, fall):
    """Average of the normalised rising and falling edges as (time, share) points from (0, 0) to (last, 1).

    The first and last levels stand for 0 and 1, because the tails never end. The departure of an edge is its
    largest distance in share of swing from the average at the average's own times.
    """
    rise, fall = normalised(rise), normalised(fall)
    average = [(a + b) / 2 for a, b in zip(rise, fall)]
    origin = average[0]
    shares = [0.0] + list(LEVELS[1:-1]) + [1.0]
    points = [[round(time - origin, DIGITS), share] for time, share in zip(average, shares)]
    departures = {}
    for name, edge in (("rise", rise), ("fall", fall)):
        levels = np.interp(average, edge, LEVELS)
        departures[name] = round(float(np.max(np.abs(levels - np.array(LEVELS)))), DIGITS)
    return check_points(points, "waveform"), departures


# THE LIST
def check_points(points, where):
    """A waveform list of [time, share] pairs from [0, 0] to a last share of 1, rising strictly in both."""
    if not isinstance(points, list) or len(points) < 2:
        raise WaveformError(f"{where}: a waveform is a list of at least two [time, share] pairs")
    pairs = []
    for index, point in enumerate(points):
        if not (isinstance(point, (list, tuple)) and len(point) == 2
                and all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in point)):
            raise WaveformError(f"{where}: point {index + 1} is {point!r}, not a [time, share] pair of numbers")
        time, share = float(point[0]), float(point[1])
        if not (math.isfinite(time) and math.isfinite(share)):
            raise WaveformError(f"{where}: point {index + 1} is not finite")
        pairs.append([time, share])
    if pairs[0] != [0.0, 0.0]:
        raise WaveformError(f"{where}: the first point is {pairs[0]}, not [0, 0]")
    if pairs[-1][1] != 1.0:
        raise WaveformError(f"{where}: the last share is {pairs[-1][1]:g}, not 1")
    for index in range(1, len(pairs)):
        if pairs[index][0] <= pairs[index - 1][0] or pairs[index][1] <= pairs[index - 1][1]:
            raise WaveformError(f"{where}: point {index + 1} {pairs[index]} does not rise in time and share "
                                f"from {pairs[index - 1]}")
    return [[time, share] for time, share in pairs]


def crossing(points, share):
    times, shares = zip(*points)
    return float(np.interp(share, shares, times))


def scaled(points, slew_ps, lower, upper):
    """Times in ps of a waveform whose time from the lower to the upper share is slew_ps."""
    unit = slew_ps / (crossing(points, upper) - crossing(points, lower))
    return [(time * unit, share) for time, share in points]


def pwl(points, vdd, start_ps, rising):
    """PWL pairs in seconds and volts of an edge that leaves its rail at start_ps, with a hold at 0 first."""
    pairs = [(0.0, 0.0 if rising else vdd)]
    for time, share in points:
        pairs.append(((start_ps + time) * 1e-12, vdd * share if rising else vdd * (1.0 - share)))
    return pairs


# WAVEFORM FILE
def read(path):
    """Corners of the waveform file, each with its points checked."""
    path = Path(path)
    found = read_object(path, WaveformError, "; run python3 -m glimmerdelay waveform --corner NAME", tomllib.loads)
    return checked(found, path)


def checked(found, path):
    for name, entry in found.items():
        if not isinstance(entry, dict):
            raise WaveformError(f"{path}: {name} is not a table of a corner")
        for key in ("command", "points", "stage_ps", "slew_ps", "departure"):
            if key not in entry:
                raise WaveformError(f"{path}: corner {name} has no {key}")
        check_points(entry["points"], f"{path}: corner {name}")
        stages = entry["stage_ps"]
        if not isinstance(stages, dict) or not stages or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0
                for value in stages.values()):
            raise WaveformError(f"{path}: corner {name} stage_ps must give a positive time for each flavour")
    return found


def corner_text(name, entry):
    stages = ", ".join(f"{flavour} = {value}" for flavour, value in entry["stage_ps"].items())
    departure = ", ".join(f"{edge} = {value}" for edge, value in entry["departure"].items())
    rows = ",\n".join(f"  [{time}, {share}]" for time, share in entry["points"])
    return (f"[{name}]\n"
            f"command = {json.dumps(entry['command'])}\n"
            f"commit = {json.dumps(entry.get('commit', 'not recorded'))}\n"
            f"stage_ps = {{ {stages} }}       # fanout-of-four stage delay of each flavour's INVx2\n"
            f"slew_ps = {entry['slew_ps']}                # 10-90% time of the fifth stage's input, rise and fall mean\n"
            f"departure = {{ {departure} }}   # largest share of swing between an edge and the average\n"
            f"points = [\n{rows},\n]\n")


def write(path, name, entry):
    """The waveform file with one corner written again and the others kept as they were.

    A lock file beside it keeps two commands from reading the same old file and each dropping the other's corner.
    """
    path = Path(path)
    with open(path.with_name(f".{path.name}.lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        replace(path, name, entry)


def replace(path, name, entry):
    """Every corner written again from its values, and the text checked before it replaces the file."""
    corners = read(path) if path.exists() else {}
    corners[name] = entry
    body = "\n".join(corner_text(corner, corners[corner]) for corner in sorted(corners, key=lambda c: -float_of(c)))
    head = ("# Driver waveforms, one a corner: the input edge of the fifth stage of an INVx2_L chain whose stages each\n"
            "# drive a capacitor, time in units of its 10-90% time and share of swing, rise and fall averaged. Stage\n"
            "# delays and slew are those of chains of fanout four. Written by python3 -m glimmerdelay waveform; each\n"
            "# corner names the command and commit that wrote it.\n\n")
    text = head + body
    try:
        again = checked(tomllib.loads(text), path)
    except tomllib.TOMLDecodeError as error:
        raise WaveformError(f"{path}: the corner {name} would not read back ({error}); the file is unchanged") from None
    if again[name]["points"] != [list(point) for point in entry["points"]]:
        raise WaveformError(f"{path}: the points of corner {name} would not read back; the file is unchanged")
    write_whole(path, text)


def float_of(corner):
    match = re.search(r"(\d+)p(\d+)v", corner)
    return float(f"{match.group(1)}.{match.group(2)}") if match else 0.0


# SIGNOFF CONFIGURATIONS
HEADER = re.compile(r"^\s*\[\[?\s*[A-Za-z_][\w.\-]*\s*\]\]?\s*(#.*)?$")
MODELS = re.compile(r"^\s*\[\s*models\s*\]\s*(#.*)?$")
WAVEFORM = re.compile(r"^\s*waveform\s*=")
NOTE = "# Written by "


def declare(folder, name, points, command):
    """The waveform declared in each signoff configuration whose one corner is this corner; the paths written.

    Each file's new text must read back with the new list and every other value as it was before it is written.
    """
    written = []
    points = [list(point) for point in points]
    for path in sorted(Path(folder).glob("*.toml")):
        try:
            text = path.read_text()
            found = tomllib.loads(text)
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise WaveformError(f"{path} cannot be read ({error})") from None
        if [corner.get("name") for corner in found.get("corner", [])] != [name]:
            continue
        new = declared(text, points, f"{NOTE}{command}, from its corner in the waveform file")
        try:
            again = tomllib.loads(new)
        except tomllib.TOMLDecodeError as error:
            raise WaveformError(f"{path}: the waveform would not read back ({error}); the file is unchanged") from None
        before = {**found, "models": {key: value for key, value in found.get("models", {}).items()
                                      if key != "waveform"}}
        after = {**again, "models": {key: value for key, value in again.get("models", {}).items()
                                     if key != "waveform"}}
        if again.get("models", {}).get("waveform") != points or before != after:
            raise WaveformError(f"{path}: the waveform would not read back alone; the file is unchanged")
        write_whole(path, new)
        written.append(path)
    return written


def declared(text, points, note):
    """Configuration text with its [models] waveform, and the note above it, replaced or added."""
    lines = text.splitlines()
    line = f"waveform = {points}"
    start = next((index for index, text in enumerate(lines) if MODELS.match(text)), None)
    if start is None:
        return "\n".join(lines + ["", "[models]", note, line]) + "\n"
    end = next((index for index in range(start + 1, len(lines)) if HEADER.match(lines[index])), len(lines))
    kept = []
    index = start + 1
    while index < end:
        if lines[index].startswith(NOTE):
            index += 1
            continue
        if WAVEFORM.match(lines[index]):
            depth = lines[index].count("[") - lines[index].count("]")
            index += 1
            while depth > 0 and index < end:
                depth += lines[index].count("[") - lines[index].count("]")
                index += 1
            continue
        kept.append(lines[index])
        index += 1
    return "\n".join(lines[:start + 1] + [note, line] + kept + lines[end:]) + "\n"
