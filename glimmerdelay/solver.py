import copy
import ctypes
import hashlib
import json
import math
import multiprocessing
import os
import shutil
import signal
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, netlist, spice
from .files import write_whole
from .devices import DeviceError
from .netlist import GROUND, NetlistError

TERMINALS = ("d", "g", "s", "b")
PR_SET_PDEATHSIG = 1        # prctl option of linux/prctl.h
SHORTEST = 40               # halvings of the window step below which a run fails, whatever shortened it


class SolverError(Exception):
    pass


@dataclass(frozen=True)
class Limits:
    steps_per_window: int       # least steps over a transient's stop time
    steps_per_edge: int         # least steps over the 10-90% time of a moving source
    newton: int                 # iterations before a step is halved
    halvings: int               # halvings of one step before the run fails
    lte_volts: float            # local truncation error bound of a step at any node not driven by a source
    rejections: int             # steps refused for their truncation error, in a row, before the run fails
    vntol: float                # Newton converges when no node moves more than vntol + reltol |v|
    reltol: float
    limit_volts: float          # largest node change of one Newton iteration
    source_steps: int           # supply ramp of the operating point, halved at most `halvings` times a stage

    @classmethod
    def from_settings(cls, values):
        """Limits of the solver settings. Newton's tolerance at 1 V must lie a decade below the truncation-error
        bound, because the error estimate reads the difference of successive solutions, and a looser Newton
        turns it into noise that shortens the step without end."""
        found = cls(int(values["steps_per_window"]), int(values["steps_per_edge"]), int(values["newton"]),
                    int(values["halvings"]), values["lte_mv"] * 1e-3, int(values["rejections"]),
                    values["vntol_uv"] * 1e-6, float(values["reltol"]), float(values["limit_volts"]),
                    int(values["source_steps"]))
        if not found.vntol + found.reltol * 1.0 <= found.lte_volts / 10:
            raise SolverError(f"limits: vntol_uv + reltol at 1 V is {(found.vntol + found.reltol) * 1e3:.4g} mV, "
                              f"above a tenth of lte_mv ({found.lte_volts * 1e3:g} mV)")
        return found


# CIRCUIT
class Circuit:
    """The matrices of a batch of decks that share one topology, with values that may differ run by run.

    Unknowns are the node voltages and then one branch current a voltage source (current into its positive
    terminal, as ngspice's i(v)). Index `ground` of a voltage vector is the ground node, held at 0 V.
    """

    def __init__(self, decks, tables):
        first = decks[0]
        self.decks = decks
        self.runs = len(decks)
        names = []
        for item in first.sources:
            names += [item.positive, item.negative]
        for item in first.passives:
            names += list(item.nodes)
        for item in first.devices:
            names += [item.drain, item.gate, item.source, item.bulk]
        self.nodes = list(dict.fromkeys(name for name in names if name != GROUND))
        self.index = {name: k for k, name in enumerate(self.nodes)}
        self.ground = len(self.nodes)
        self.index[GROUND] = self.ground
        self.sources = [item.name for item in first.sources]
        self.size = len(self.nodes) + len(self.sources)
        nodes = len(self.nodes) + 1

        # Linear parts, run by run
        self.conductance = np.zeros((self.runs, nodes, nodes))
        self.capacitance = np.zeros((self.runs, nodes, nodes))
        for run, deck in enumerate(decks):
            for item in deck.passives:
                a, b = (self.index[node] for node in item.nodes)
                target = self.conductance if item.kind == "r" else self.capacitance
                amount = 1.0 / item.value if item.kind == "r" else item.value
                target[run, a, a] += amount
                target[run, b, b] += amount
                target[run, a, b] -= amount
                target[run, b, a] -= amount
        self.incidence = np.zeros((nodes, len(self.sources)))
        for k, item in enumerate(first.sources):
            self.incidence[self.index[item.positive], k] += 1.0
            self.incidence[self.index[item.negative], k] -= 1.0
        self.driven = sorted({self.index[item.positive] for item in first.sources if item.negative == GROUND}
                             | {self.index[item.negative] for item in first.sources if item.positive == GROUND})

        # Node row that each source alone drives against ground, with the sign of its current there
        rows = [(self.index[item.positive], 1.0) if item.negative == GROUND else
                (self.index[item.negative], -1.0) if item.positive == GROUND else (None, 0.0) for item in first.sources]
        used = [row for row, _ in rows]
        self.source_rows = None
        if None not in used and len(set(used)) == len(used) and not set(used) & {self.ground}:
            self.source_rows = (np.array(used, int), np.array([sign for _, sign in rows]))
        self.free = [k for k in range(len(self.nodes)) if k not in self.driven]

        # Devices, one group a model
        self.groups = []
        for model in dict.fromkeys(item.model for item in first.devices):
            members = [k for k, item in enumerate(first.devices) if item.model == model]
            if model not in tables:
                raise SolverError(f"{first.devices[members[0]].where}: no device table of model {model}")
            terminals = np.array([[self.index[getattr(first.devices[k], name)]
                                   for name in ("drain", "gate", "source", "bulk")] for k in members])
            fins = np.array([first.devices[k].fins for k in members], float)
            lengths = np.array([[deck.devices[k].length for k in members] for deck in decks])
            self.groups.append(Group(model, tables[model], terminals, fins, lengths, nodes))
        for deck in decks:
            for group in self.groups:
                if abs(deck.temp - group.table.temp) > 0.01:
                    raise SolverError(f"the deck is at {deck.temp:g} C and the device tables at "
                                      f"{group.table.temp:g} C")

    def voltages(self, x):
        return np.concatenate([x[:, :len(self.nodes)], np.zeros((len(x), 1))], axis=1)

    def charges(self, x, runs):
        """Device charges at a solution, [runs, node]."""
        voltages = self.voltages(x)
        total = np.zeros_like(voltages)
        for group in self.groups:
            total += group.stamp(voltages, runs, static=False)[0]
        return total

    def system(self, x, runs, levels, previous, step):
        """Residual, Jacobian, device charge per node and its slopes at x for the runs asked; with step None the
        DC system, without charges."""
        count = len(runs)
        nodes = len(self.nodes) + 1
        voltages = self.voltages(x)
        branches = x[:, len(self.nodes):]
        residual_nodes = np.einsum("rij,rj->ri", self.conductance[runs], voltages) + branches @ self.incidence.T
        jacobian_nodes = self.conductance[runs].copy()
        charge_nodes = np.zeros_like(voltages)
        charge_slopes = None
        if step is not None:
            charge_slopes = np.zeros_like(jacobian_nodes)
            stored, charge_previous = previous
            residual_nodes += np.einsum("rij,rj->ri", self.capacitance[runs],
                                        voltages - self.voltages(stored)) / step[:, None]
            jacobian_nodes += self.capacitance[runs] / step[:, None, None]
            residual_nodes -= charge_previous / step[:, None]
        for group in self.groups:
            current, slope = group.stamp(voltages, runs, static=True)
            residual_nodes += current
            jacobian_nodes += slope
            if step is not None:
                charge, charge_slope = group.stamp(voltages, runs, static=False)
                charge_nodes += charge
                charge_slopes += charge_slope
                residual_nodes += charge / step[:, None]
                jacobian_nodes += charge_slope / step[:, None, None]

        # Ground row and column go; the sources close the system
        keep = len(self.nodes)
        residual = np.concatenate([residual_nodes[:, :keep],
                                   voltages @ self.incidence - levels], axis=1)
        jacobian = np.zeros((count, self.size, self.size))
        jacobian[:, :keep, :keep] = jacobian_nodes[:, :keep, :keep]
        jacobian[:, :keep, keep:] = self.incidence[:keep]
        jacobian[:, keep:, :keep] = self.incidence[:keep].T
        return residual, jacobian, charge_nodes, charge_slopes


class Group:
    """Devices of one model: terminal currents and charges from the table, scaled by nfin, scattered to nodes."""

    def __init__(self, model, table, terminals, fins, lengths, nodes):
        self.model = model
        self.table = table
        self.terminals = terminals          # [device, 4] node index of d, g, s, b
        self.fins = fins
        self.lengths = lengths              # [run, device]
        self.nodes = nodes
        count = len(terminals)
        self.scatter = np.zeros((count * 4, nodes))
        self.scatter[np.arange(count * 4), terminals.ravel()] = 1.0
        pairs = terminals[:, :, None] * nodes + terminals[:, None, :]
        self.scatter_pairs = np.zeros((count * 16, nodes * nodes))
        self.scatter_pairs[np.arange(count * 16), pairs.ravel()] = 1.0
        self.cache = None

    def bias(self, voltages):
        drain, gate, source = (voltages[:, self.terminals[:, k]] for k in range(3))
        return gate - source, drain - source

    def evaluate(self, voltages, runs):
        vgs, vds = self.bias(voltages)
        key = (vgs.tobytes(), vds.tobytes(), np.asarray(runs).tobytes())
        if self.cache is not None and self.cache[0] == key:
            return self.cache[1]
        found = self.table.evaluate(vgs, vds, self.lengths[runs])
        self.cache = (key, found)
        return found

    def stamp(self, voltages, runs, static):
        """Currents into the device terminals (static) or terminal charges, per node, and their node slopes."""
        found = self.evaluate(voltages, runs)
        if static:
            names = [f"i_{terminal}" for terminal in TERMINALS]
            values = [found[name] for name in names]
            by_gate = [found[f"di_{terminal}_dvgs"] for terminal in TERMINALS]
            by_drain = [found[f"di_{terminal}_dvds"] for terminal in TERMINALS]
        else:
            values = [found["qd"], found["qg"], found["qs"]]
            values.append(-(values[0] + values[1] + values[2]))
            by_gate = [found["dqd_dvgs"], found["dqg_dvgs"], found["dqs_dvgs"]]
            by_gate.append(-(by_gate[0] + by_gate[1] + by_gate[2]))
            by_drain = [found["dqd_dvds"], found["dqg_dvds"], found["dqs_dvds"]]
            by_drain.append(-(by_drain[0] + by_drain[1] + by_drain[2]))
        value = np.stack(values, axis=-1) * self.fins[None, :, None]                # [run, device, terminal]
        gate, drain = (np.stack(part, axis=-1) * self.fins[None, :, None] for part in (by_gate, by_drain))

        # Slopes by terminal voltage: Vgs = Vg - Vs and Vds = Vd - Vs, no bulk dependence
        slope = np.zeros(value.shape + (4,))
        slope[..., 0] = drain
        slope[..., 1] = gate
        slope[..., 2] = -(gate + drain)
        runs = len(value)
        per_node = value.reshape(runs, -1) @ self.scatter
        per_pair = (slope.reshape(runs, -1) @ self.scatter_pairs).reshape(runs, self.nodes, self.nodes)
        return per_node, per_pair

    def outside(self, voltages):
        """Runs whose devices reach past the table, by the same transform as the table's own check."""
        vgs, vds = self.bias(voltages)
        sign = self.table.polarity
        gate, width = sign * (vgs - vds / 2), np.abs(vds)
        reach = ((gate < self.table.gate[0]) | (gate > self.table.gate[-1]) | (width > self.table.drain[-1])
                 | ~np.isfinite(gate) | ~np.isfinite(width))
        return reach.any(axis=1)


# SOURCES
def level(source, time):
    if source.pwl is None:
        return np.full_like(np.asarray(time, float), source.dc)
    times, values = zip(*source.pwl)
    return np.interp(time, times, values)


def edges(source):
    """(start, end, 10-90% time) of each stretch of a PWL source where it moves in one sense."""
    if source.pwl is None:
        return []
    found = []
    points = source.pwl
    k = 0
    while k < len(points) - 1:
        if points[k + 1][1] == points[k][1]:
            k += 1
            continue
        sense = math.copysign(1.0, points[k + 1][1] - points[k][1])
        end = k + 1
        while end < len(points) - 1 and math.copysign(1.0, points[end + 1][1] - points[end][1]) == sense \
                and points[end + 1][1] != points[end][1]:
            end += 1
        times = [time for time, _ in points[k:end + 1]]
        values = [sense * level for _, level in points[k:end + 1]]
        low, high = values[0], values[-1]
        first = np.interp(low + 0.1 * (high - low), values, times)
        last = np.interp(low + 0.9 * (high - low), values, times)
        found.append((times[0], times[-1], last - first))
        k = end
    return found


# NEWTON
def newton(circuit, limits, x, runs, levels, previous, step):
    """Newton on the runs asked from x; the solution, a mask of the runs that converged, and their device charges.

    The charges handed on are those of the last residual carried to the updated voltages by their slopes, so
    that voltages and charges belong to one point to second order in the last update. Without that, each step
    would carry the last update into the next as a charge step, and the truncation-error estimate would read
    it as error at any step length.
    """
    x = x.copy()
    charges = np.zeros((len(runs), len(circuit.nodes) + 1))
    converged = np.zeros(len(runs), bool)
    reasons = [""] * len(runs)
    active = np.arange(len(runs))
    nodes = len(circuit.nodes)
    for _ in range(limits.newton):
        if not len(active):
            break
        subset = runs[active]
        reached = np.zeros(len(active), bool)
        for group in circuit.groups:
            reached |= group.outside(circuit.voltages(x[active]))
        if reached.any():
            # A point past the table fails the step of that run alone
            for run in active[reached]:
                reasons[run] = ", with a device bias outside its table"
            active = active[~reached]
            if not len(active):
                break
            subset = runs[active]
        stepping = None if step is None else step[active]
        held = None if previous is None else (previous[0][active], previous[1][active])
        residual, jacobian, charge, charge_slope = circuit.system(x[active], subset, levels[active], held, stepping)
        try:
            change = np.linalg.solve(jacobian, -residual[..., None])[..., 0]
        except np.linalg.LinAlgError:
            change = np.stack([singular_solve(j, -r) for j, r in zip(jacobian, residual)])
        moved = np.abs(change[:, :nodes]).max(axis=1) if nodes else np.zeros(len(active))
        scale = np.minimum(1.0, limits.limit_volts / np.maximum(moved, 1e-300))
        applied = change * scale[:, None]
        x[active] += applied
        if charge_slope is not None:
            voltages = np.concatenate([applied[:, :nodes], np.zeros((len(active), 1))], axis=1)
            charges[active] = charge + np.einsum("rij,rj->ri", charge_slope, voltages)
        size = np.abs(x[active, :nodes]).max(axis=1) if nodes else np.zeros(len(active))
        done = (scale == 1.0) & (moved <= limits.vntol + limits.reltol * size) & np.isfinite(moved)
        converged[active[done]] = True
        for run in active[~np.isfinite(moved)]:
            reasons[run] = ", with a singular matrix (a floating node or a loop of sources)"
        active = active[~done & np.isfinite(moved)]
    return x, converged, charges, reasons


def singular_solve(jacobian, residual):
    try:
        return np.linalg.solve(jacobian, residual)
    except np.linalg.LinAlgError:
        return np.full_like(residual, np.nan)


# OPERATING POINT
def operating_point(circuit, limits, time, label):
    """DC solution of every run at the source levels of that time, reached by ramping the sources up from 0 V."""
    runs = np.arange(circuit.runs)
    target = np.stack([[level(source, time[run]) for source in deck.sources]
                       for run, deck in enumerate(circuit.decks)]).astype(float)
    x = np.zeros((circuit.runs, circuit.size))
    share = np.zeros(circuit.runs)
    stride = np.full(circuit.runs, 1.0 / limits.source_steps)
    halvings = np.zeros(circuit.runs, int)
    while (share < 1.0).any():
        pending = np.nonzero(share < 1.0)[0]
        trial = np.minimum(1.0, share[pending] + stride[pending])
        solved, converged, _, reasons = newton(circuit, limits, x[pending], runs[pending],
                                               target[pending] * trial[:, None], None, None)
        for k, run in enumerate(pending):
            if converged[k]:
                x[run], share[run] = solved[k], trial[k]
                halvings[run] = 0
            else:
                halvings[run] += 1
                stride[run] /= 2
                if halvings[run] > limits.halvings:
                    raise SolverError(f"{label(run)}: the operating point does not converge with the sources at "
                                      f"{100 * trial[k]:.3g}% after {limits.halvings} halvings of the ramp"
                                      f"{reasons[k]}")
    return x


# TRANSIENT
@dataclass
class Trace:
    times: list
    points: list


def measure_times(commands):
    """Window edges, delays and find times of the meas lines that follow a tran, up to the next analysis.

    The steps land on them, because ngspice's avg takes no point between samples and a window of fewer than
    two samples fails it.
    """
    times = set()
    for command in commands:
        if command.words[0] in ("tran", "op"):
            break
        if command.words[0] != "meas":
            continue
        try:
            found = measure.parse(command.text, command.where)
        except measure.MeasureError as error:
            raise SolverError(str(error)) from None
        times |= {found.at, found.start, found.stop}
        for crossing in found.crossings:
            times |= {crossing.start, crossing.stop, crossing.delay}
    return sorted(time for time in times if time)


def transient(circuit, limits, stops, label, scale=1.0, marks=None):
    """Backward Euler on every run from its operating point at 0 to its stop time.

    The step of a run is at most its stop time over steps_per_window, taken at the first window: a retry
    whose window is `scale` times longer keeps that step and takes more of them. The deck's own step and
    largest step are ngspice's and are not read.
    """
    runs = circuit.runs
    decks = circuit.decks
    x = operating_point(circuit, limits, np.zeros(runs), label)
    traces = [Trace([0.0], [x[run].copy()]) for run in range(runs)]
    charge = circuit.charges(x, np.arange(runs))
    largest = stops / (scale * limits.steps_per_window)
    marks = marks or [[] for _ in decks]
    breakpoints = [sorted({time for source in deck.sources if source.pwl for time, _ in source.pwl
                           if 0 < time < stops[run]} | {time for time in marks[run] if 0 < time < stops[run]}
                          | {stops[run]}) for run, deck in enumerate(decks)]
    moving = [[edge for source in deck.sources for edge in edges(source)] for deck in decks]
    time = np.zeros(runs)
    step = largest / 16
    last_step = np.full(runs, np.nan)
    last_slope = np.full((runs, circuit.size), np.nan)
    halvings = np.zeros(runs, int)
    rejections = np.zeros(runs, int)
    done = np.zeros(runs, bool)
    steps = np.zeros(runs, int)
    while not done.all():
        live = np.nonzero(~done)[0]

        # Step of each run: its own bound, the input edges and the next breakpoint
        trial = np.empty(len(live))
        for k, run in enumerate(live):
            bound = largest[run]
            for start, end, rise in moving[run]:
                if start - 1e-18 <= time[run] < end - 1e-18:
                    bound = min(bound, rise / limits.steps_per_edge)
            step[run] = min(step[run], bound)
            gap = next(point for point in breakpoints[run] if point > time[run] + 1e-18) - time[run]
            trial[k] = min(step[run], gap)
            if trial[k] < gap < 1.5 * trial[k]:
                trial[k] = gap / 2
            if trial[k] < largest[run] * 2.0 ** -SHORTEST and gap > trial[k]:
                raise SolverError(f"{label(run)}: the step fell to {trial[k]:.3g} s at {time[run] * 1e12:.4g} ps, "
                                  f"{SHORTEST} halvings below the window step")
        at = time[live] + trial
        levels = np.stack([[level(source, at[k]) for source in decks[run].sources]
                           for k, run in enumerate(live)]).astype(float)
        # Newton starts from the last slope carried over the step, where that moves no node past limit_volts
        guess = x[live].copy()
        known = np.isfinite(last_step[live])
        if known.any():
            ahead = guess[known] + last_slope[live[known]] * trial[known, None]
            moved = np.abs(ahead - guess[known])[:, :len(circuit.nodes)].max(axis=1, initial=0.0)
            near = moved <= limits.limit_volts
            guess[np.nonzero(known)[0][near]] = ahead[near]
        solved, converged, reached, reasons = newton(circuit, limits, guess, live, levels, (x[live], charge[live]),
                                                     trial)

        # Newton failures halve their step
        for k in np.nonzero(~converged)[0]:
            run = live[k]
            halvings[run] += 1
            if halvings[run] > limits.halvings:
                raise SolverError(f"{label(run)}: Newton does not converge at {time[run] * 1e12:.4g} ps after "
                                  f"{limits.halvings} halvings of the step (last {trial[k] * 1e12:.4g} ps)"
                                  f"{reasons[k]}")
            step[run] = trial[k] / 2

        # Truncation error of the converged steps, at the nodes no source drives
        good = np.nonzero(converged)[0]
        if not len(good):
            continue
        runs_good = live[good]
        slope = (solved[good] - x[runs_good]) / trial[good, None]
        free = circuit.free
        error = np.zeros(len(good))
        known = np.isfinite(last_step[runs_good])
        if free and known.any():
            change = np.abs(slope[:, free] - last_slope[runs_good][:, free]).max(axis=1)
            error = np.where(known, trial[good] ** 2 / (trial[good] + np.nan_to_num(last_step[runs_good]))
                             * change, 0.0)
        for k, run in enumerate(runs_good):
            ratio = error[k] / limits.lte_volts
            if ratio > 1.0:
                rejections[run] += 1
                if rejections[run] > limits.rejections:
                    raise SolverError(f"{label(run)}: the truncation error stays above {limits.lte_volts * 1e3:g} mV "
                                      f"at {time[run] * 1e12:.4g} ps after {limits.rejections} shorter steps")
                step[run] = trial[good[k]] * max(0.2, 0.9 / math.sqrt(ratio))
                continue
            x[run] = solved[good[k]]
            charge[run] = reached[good[k]]
            time[run] = at[good[k]]
            last_step[run] = trial[good[k]]
            last_slope[run] = slope[k]
            halvings[run] = 0
            rejections[run] = 0
            steps[run] += 1
            grow = 2.0 if ratio <= 0 else min(2.0, 0.9 / math.sqrt(ratio))
            step[run] = max(trial[good[k]], step[run]) * grow
            traces[run].times.append(time[run])
            traces[run].points.append(x[run].copy())
            if time[run] >= stops[run] * (1 - 1e-12):
                done[run] = True
    return traces, steps


def waveform(circuit, trace):
    points = np.array(trace.points)
    vectors = {f"v({name})": points[:, k] for k, name in enumerate(circuit.nodes)}
    vectors.update({f"i({name})": points[:, len(circuit.nodes) + k] for k, name in enumerate(circuit.sources)})
    return measure.Waveform(np.array(trace.times), vectors)


# CONTROL
def signature(deck):
    """What must agree for decks to be solved as one batch: elements, nodes, models and the command sequence."""
    return (tuple((item.name, item.positive, item.negative, item.pwl is None) for item in deck.sources),
            tuple((item.kind, item.name, item.nodes) for item in deck.passives),
            tuple((item.name, item.drain, item.gate, item.source, item.bulk, item.model, item.fins)
                  for item in deck.devices),
            tuple(command_kind(command) for command in deck.commands), deck.temp)


def command_kind(command):
    """A command without its values: the analysis, the measure's name or the altered source."""
    words = command.words
    if words[0] == "meas" and len(words) > 2:
        return tuple(words[:3])
    if words[0] in ("alter", "print"):
        return tuple(words[:2])
    return words[0],


def alter(deck, command):
    """alter @NAME[pwl] = [ t v ... ], which replaces the list of one PWL source."""
    words = command.text.replace("[", " [ ").replace("]", " ] ").replace("=", " = ").split()
    shape = len(words) >= 8 and words[1].startswith("@") and words[2] == "[" and words[3].lower() == "pwl" \
        and words[4] == "]" and words[5] == "=" and words[6] == "[" and words[-1] == "]"
    if not shape:
        raise SolverError(f"{command.where}: the solver takes alter only as alter @source[pwl] = [ t v ... ]")
    try:
        target = deck.source(words[1][1:].lower())
        if target.pwl is None:
            raise SolverError(f"{command.where}: {target.name} is not a PWL source")
        target.pwl = netlist.pwl(words[7:-1], command.where)
    except NetlistError as error:
        raise SolverError(str(error)) from None


def solve(decks, tables, limits, labels, scale=1.0):
    """Run the control commands of a batch of decks of one topology; ngspice-style output text of each.

    A deck retried with a window `scale` times longer keeps the step of its first window.
    """
    if len({signature(deck) for deck in decks}) != 1:
        raise SolverError("the decks of one batch differ in topology or commands")

    # alter changes the sources, so the caller's decks are left as they came
    decks = copy.deepcopy(decks)
    circuit = Circuit(decks, tables)
    outputs = [[] for _ in decks]
    analysis = None
    results = [None] * len(decks)

    def label(run):
        return labels[run]

    for index, command in enumerate(decks[0].commands):
        name = command.words[0]
        if name == "tran":
            stops = []
            for deck in decks:
                words, where = deck.commands[index].words, deck.commands[index].where
                if len(words) not in (3, 4, 5):
                    raise SolverError(f"{where}: tran takes step, stop, start and largest step")
                if len(words) >= 4 and netlist.value(words[3], where) != 0:
                    raise SolverError(f"{where}: the solver takes tran from 0 only")
                stops.append(netlist.value(words[2], where))
                if not 0 < stops[-1]:
                    raise SolverError(f"{where}: tran needs a stop time above 0")
            marks = [measure_times(deck.commands[index + 1:]) for deck in decks]
            traces, _ = transient(circuit, limits, np.array(stops), label, scale, marks)
            results = [waveform(circuit, trace) for trace in traces]
            analysis = "tran"
        elif name == "op":
            if len(command.words) != 1:
                raise SolverError(f"{command.where}: op takes no argument")
            x = operating_point(circuit, limits, np.zeros(len(decks)), label)
            results = [waveform(circuit, Trace([0.0], [row])) for row in x]
            analysis = "op"
        elif name == "meas":
            if analysis != "tran":
                raise SolverError(f"{command.where}: meas needs a tran before it")
            for run, deck in enumerate(decks):
                try:
                    found = measure.parse(deck.commands[index].text, deck.commands[index].where)
                    amount = measure.evaluate(found, results[run], steps=True)
                except measure.MeasureError as error:
                    raise SolverError(str(error)) from None
                outputs[run].append(failure(found.name) if amount is None
                                    else f"{found.name} = {amount:.9e}")
        elif name == "alter":
            for deck in decks:
                alter(deck, deck.commands[index])
        elif name == "echo":
            for run, deck in enumerate(decks):
                outputs[run].append(deck.commands[index].text.split(None, 1)[1] if len(command.words) > 1 else "")
        elif name == "print":
            if analysis != "op":
                raise SolverError(f"{command.where}: the solver prints vectors of an op analysis only")
            for run, deck in enumerate(decks):
                for vector in deck.commands[index].words[1:]:
                    if vector not in results[run].vectors:
                        raise SolverError(f"{deck.commands[index].where}: no vector {vector}")
                    outputs[run].append(f"{vector} = {results[run].vectors[vector][0]:.9e}")
        else:
            raise SolverError(f"{command.where}: the solver does not take the command {command.words[0]}")
    return ["\n".join(lines) + "\n" for lines in outputs]


def failure(name):
    return f"Error: measure {name} failed"


# BACKEND
SOURCES = ("solver.py", "netlist.py", "measure.py", "devices.py")
TABLES = {}                     # model -> Table, set before the worker processes fork


def solve_batch(decks, labels, limits, scale):
    """One batch in a worker process: the output text of each run, or the failure with the run it names."""
    try:
        return solve(decks, TABLES, limits, labels, scale), None
    except (SolverError, DeviceError, NetlistError) as error:
        return None, str(error)


class SolverRunner(spice.Runner):
    """The characteriser's runs solved by the own solver on the device tables, in batches of one topology.

    Each run keeps the folder, cache and output of an ngspice run, so the measurement, parsing, retry and
    budget are those of the ngspice backend. The cache key holds the deck, its files and includes, the solver's
    source, its limits and the device tables.
    """

    noun = "solver"

    def __init__(self, build, tables, table_paths, limits, batch, budget, workers=None, source=None):
        super().__init__(build, None, budget, workers=workers, executable=sys.executable, source=source)
        self.tables = tables
        self.table_paths = dict(table_paths)
        self.limits = limits
        self.batch = batch
        self.solver_identity = None

    def check_tool(self):
        return None

    def identity(self):
        with self.lock:
            if self.solver_identity is None:
                folder = Path(__file__).resolve().parent
                self.solver_identity = ([(name, self.digest(folder / name)) for name in SOURCES]
                                        + [(model, self.digest(path)) for model, path in sorted(self.table_paths.items())]
                                        + [repr(self.limits)])
            return self.solver_identity

    def key(self, deck, job):
        parts = [deck, sorted(job.files.items()), self.includes(deck, job.files), self.identity(), job.expected]
        if job.data:
            parts.append(sorted(job.data.items()))
        return hashlib.sha256(json.dumps(parts).encode()).hexdigest()

    def run(self, step, jobs):
        jobs = list(jobs)
        self.admit(step, jobs)
        started = time.time()
        try:
            results = [None] * len(jobs)
            self.call = [0, len(jobs)]
            again = self.attempts(step, jobs, range(len(jobs)), 1.0, results)
            if again:
                self.call = [0, len(again)]
                self.attempts(step, jobs, again, spice.RETRY_WINDOW, results)
            return results
        finally:
            self.seconds[step] = round(self.seconds.get(step, 0.0) + time.time() - started, 1)

    def attempts(self, step, jobs, indices, scale, results):
        """Solve the jobs asked at one window scale; the jobs whose measures missed and may retry come back."""
        retry = []
        wanted = []
        for index in indices:
            job = jobs[index]
            deck = job.make(scale)
            folder = self.build / "runs" / step / self.key(deck, job)[:20]
            if self.cached(folder, job) is not None:
                try:
                    values = self.reread(folder, job)
                    if values is not None:
                        if job.check is not None:
                            job.check(values)
                        results[index] = values
                        self.tick(step)
                        continue
                except spice.MeasureMissing as error:
                    if job.retry and scale == 1.0:
                        retry.append(index)
                        continue
                    if job.retry:
                        raise spice.extended(job, error) from None
                    raise
            wanted.append((index, deck, folder))

        # Parse, group by topology and solve
        groups = {}
        for index, deck, folder in wanted:
            job = jobs[index]
            work = self.workspace(folder, deck, job)
            try:
                parsed = netlist.read(deck, "deck.sp", job.files, work)
            except NetlistError as error:
                # An error in a file rewritten from the kit names the kit file, so the run folder follows it
                kit_files = tuple(f"{text.source}:" for text in job.files.values()
                                  if isinstance(text, netlist.Rewritten))
                if str(error).startswith(kit_files):
                    raise spice.SpiceError(f"{error} (run folder {work})") from None
                raise spice.SpiceError(f"{work}: {error}") from None
            groups.setdefault(signature(parsed), []).append((index, parsed, folder, work))
        batches = []
        for members in groups.values():
            count = max(1, math.ceil(len(members) / self.batch))
            size = math.ceil(len(members) / count)
            batches += [members[k:k + size] for k in range(0, len(members), size)]
        with ProcessPoolExecutor(self.workers, mp_context=multiprocessing.get_context("fork"),
                                 initializer=install, initargs=(self.tables, os.getpid())) as pool:
            try:
                futures = {pool.submit(solve_batch, [parsed for _, parsed, _, _ in batch],
                                       [jobs[index].name for index, _, _, _ in batch], self.limits, scale): batch
                           for batch in batches}
                for future in as_completed(futures):
                    batch = futures[future]
                    outputs, problem = future.result()
                    if problem is not None:
                        raise spice.SpiceError(f"{batch[0][3].parent}: solver batch of {len(batch)} runs from "
                                               f"{jobs[batch[0][0]].name} failed: {problem}")
                    for (index, _, folder, work), output in zip(batch, outputs):
                        job = jobs[index]
                        write_whole(work / "output.txt", output)
                        with self.lock:
                            self.simulated[step] = self.simulated.get(step, 0) + 1
                        try:
                            values = spice.parse(output, job.expected, work)
                            if job.check is not None:
                                job.check(values)
                        except spice.MeasureMissing as error:
                            if job.retry and scale == 1.0:
                                retry.append(index)
                                shutil.rmtree(work, ignore_errors=True)
                                continue
                            if job.retry:
                                raise spice.extended(job, error) from None
                            raise
                        write_whole(work / "values.json", json.dumps(values))
                        self.settle(work, folder, job)
                        results[index] = values
                        self.tick(step)
            except BaseException:
                stop(pool)
                raise
        return retry

    def tick(self, step):
        self.call[0] += 1
        self.report(step, self.call[0], self.call[1])


def install(tables, parent):
    """Worker start: the tables, no SIGINT of its own, and an end with the process that started it."""
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    if sys.platform.startswith("linux"):
        ctypes.CDLL(None, use_errno=True).prctl(PR_SET_PDEATHSIG, signal.SIGTERM)
    # The parent may have ended before the signal was asked for
    if os.getppid() != parent:
        os._exit(1)
    TABLES.clear()
    TABLES.update(tables)


def stop(pool):
    """Cancel the batches that wait and end the workers at once, because a running batch can take minutes."""
    pool.shutdown(wait=False, cancel_futures=True)
    for child in multiprocessing.active_children():
        child.terminate()
