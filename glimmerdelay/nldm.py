import math
from dataclasses import dataclass, field

import numpy as np

from . import arcs as arcs_module
from . import kit as kit_module
from . import waveform as waveform_module
from .spice import Job, MeasureMissing, render

class CharacterisationError(Exception):
    pass


RAMP = [[0.0, 0.0], [1.0, 1.0]]


class FunctionalFailure(CharacterisationError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    windows: dict                       # flavour -> (window_ps, window_ps_per_ff)
    waveform: list = field(default_factory=lambda: [list(point) for point in RAMP])
    abstol: float | None = None         # ngspice's default where None
    steps_per_window: float | None = None
    slew: float | None = None           # ps, 10-90% time of the driver waveform's own chain
    stages: dict = field(default_factory=dict)      # flavour -> fanout-of-four stage delay in ps

    def window(self, flavour):
        """Window and window per fF of a flavour; a window under "*" serves every flavour."""
        if flavour not in self.windows and "*" in self.windows:
            return self.windows["*"]
        if flavour not in self.windows:
            raise CharacterisationError(f"corner {self.name} has no transient window for flavour {flavour} "
                                        f"(has {', '.join(self.windows)})")
        return self.windows[flavour]


@dataclass
class ArcTables:
    """Tables of one arc at one side state, indexed [slew, load]."""
    cell_rise: np.ndarray
    cell_fall: np.ndarray
    rise_transition: np.ndarray
    fall_transition: np.ndarray
    rise_energy: np.ndarray
    fall_energy: np.ndarray


@dataclass
class CellResult:
    cell: object
    arcs: list
    slews: list
    loads: list
    loads_start: list = field(default_factory=list)
    tables: dict = field(default_factory=dict)          # (pin, state label) -> ArcTables
    capacitance: dict = field(default_factory=dict)     # pin -> (rise, fall) in fF, written (written_capacitance)
    threshold_capacitance: dict = field(default_factory=dict)   # pin -> (rise, fall) in fF, to the delay threshold
    swing_capacitance: dict = field(default_factory=dict)   # pin -> (rise, fall) in fF, over the whole swing
    leakage: dict = field(default_factory=dict)         # when -> pW
    misses: list = field(default_factory=list)          # (pin, quantity, slew, load, error text)
    refinement: list = field(default_factory=list)      # half-tolerance misses left after the last round
    dropped: list = field(default_factory=list)         # pins left out of the Liberty

    def default(self, pin):
        """Largest delay and largest transition over the side states at each point, and their mean energy.

        The transition of the slowest-delay state would jump where two states cross (XOR2xp5 A to Y
        near 330 ps input at 0.36 fF), which no table between points can follow.
        """
        arc = next(a for a in self.arcs if a.pin == pin)
        stack = [self.tables[(pin, state.label())] for state in arc.states]
        merged = {}
        for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
            merged[delay] = np.array([getattr(t, delay) for t in stack]).max(axis=0)
            merged[transition] = np.array([getattr(t, transition) for t in stack]).max(axis=0)
        energies = {name: np.array([getattr(t, name) for t in stack]).mean(axis=0) for name in ("rise_energy", "fall_energy")}
        return ArcTables(merged["cell_rise"], merged["cell_fall"], merged["rise_transition"],
                         merged["fall_transition"], energies["rise_energy"], energies["fall_energy"])


THRESHOLD_KEYS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                  "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                  "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")


def thresholds(header):
    """Delay and slew levels as shares of the swing, from the library header."""
    share = {key: header[key] / 100.0 for key in header if key.endswith(("_rise", "_fall")) and "pct" in key}
    if abs(share["input_threshold_pct_rise"] - share["input_threshold_pct_fall"]) > 1e-9:
        raise CharacterisationError("rise and fall input thresholds differ; the deck measures one level")
    if abs(share["output_threshold_pct_rise"] - share["output_threshold_pct_fall"]) > 1e-9:
        raise CharacterisationError("rise and fall output thresholds differ; the deck measures one level")
    if abs(share["input_threshold_pct_rise"] - share["output_threshold_pct_rise"]) > 1e-9:
        raise CharacterisationError("input and output delay thresholds differ; the deck measures one level")
    for level in ("lower", "upper"):
        if abs(share[f"slew_{level}_threshold_pct_rise"] - share[f"slew_{level}_threshold_pct_fall"]) > 1e-9:
            raise CharacterisationError(f"rise and fall {level} slew thresholds differ; the deck ramps both edges alike")
    return share


def written_header(kit_header, transition, waveform):
    """Header of a written Liberty: the kit's, or with transitions measured between the shares of the swing that
    transition gives and a derate that makes a library transition the 10-90% time of an edge of the corner's
    driver waveform.

    A net of real receivers follows a capacitor of their charge up to the delay threshold, and falls behind it once
    their Miller charge flows, which is mostly near the end of the edge.
    """
    if transition is None:
        return dict(kit_header)
    lower, upper = transition["share"]
    # One derate serves both edges only where a fall covers the same shares of its swing as a rise
    if abs(lower + upper - 1.0) > 1e-9:
        raise CharacterisationError(f"transition shares {lower:g} and {upper:g} do not lie evenly about the middle "
                                    f"of the swing, so a rise and a fall would need derates of their own")
    span = waveform_module.crossing(waveform, 0.9) - waveform_module.crossing(waveform, 0.1)
    header = dict(kit_header)
    for edge in ("rise", "fall"):
        header[f"slew_lower_threshold_pct_{edge}"] = round(100 * lower, 6)
        header[f"slew_upper_threshold_pct_{edge}"] = round(100 * upper, 6)
    # Rounded as the Liberty writes it, so the tables are measured with the written value
    header["slew_derate_from_library"] = float(
        f"{(waveform_module.crossing(waveform, upper) - waveform_module.crossing(waveform, lower)) / span:.6g}")
    thresholds(header)
    return header


def ramp_ps(slew, share, derate, waveform=RAMP):
    """Full 0 to 100% length of the straight ramp whose 10-90% time is that of the input edge of an index slew.

    Liberty's slew_derate_from_library scales a library transition to the time between the slew thresholds, so
    the edge's threshold-to-threshold time is the slew times the derate, and its 10-90% time follows from the
    waveform's shape.
    """
    lower, upper = share["slew_lower_threshold_pct_rise"], share["slew_upper_threshold_pct_rise"]
    span = waveform_module.crossing(waveform, upper) - waveform_module.crossing(waveform, lower)
    edge = slew * derate * (waveform_module.crossing(waveform, 0.9) - waveform_module.crossing(waveform, 0.1)) / span
    return edge / 0.8


def transition_ps(seconds, derate):
    """Library transition of a measured threshold-to-threshold time."""
    return ps(seconds) / derate


def window_ps(corner, flavour, slew_ramp, load):
    base, per_ff = corner.window(flavour)
    return 2.0 * slew_ramp + base + per_ff * load


class Characteriser:
    def __init__(self, kit, corner, runner, grids, plain=False):
        self.kit = kit
        self.plain = plain          # the .cdl netlists, which the own solver reads
        self.corner = corner
        self.runner = runner
        self.grids = grids
        self.timing = grids["transient"]
        self.models = kit.models(corner.process)

    # DECKS
    def header(self, cell):
        """Header of the Liberty that the cell's tables go into, whose thresholds and derate the decks take."""
        return written_header(self.kit.header(cell.flavour), self.grids.get("transition"), self.corner.waveform)

    def derate(self, cell):
        return self.header(cell)["slew_derate_from_library"]

    def ports(self, cell):
        return " ".join(port.lower() for port in self.kit.ports(cell.name, cell.flavour, self.plain))

    def arc_job(self, cell, arc, state, slew, load):
        header = self.header(cell)
        share = thresholds(header)
        vdd = self.corner.vdd
        lower, upper = share["slew_lower_threshold_pct_rise"], share["slew_upper_threshold_pct_rise"]
        ramp = ramp_ps(slew, share, header["slew_derate_from_library"], self.corner.waveform)
        # A falling input covers the shares from 1 - upper to 1 - lower between its slew thresholds
        length = slew * header["slew_derate_from_library"]
        rising = waveform_module.scaled(self.corner.waveform, length, lower, upper)
        falling = waveform_module.scaled(self.corner.waveform, length, round(1.0 - upper, 9), round(1.0 - lower, 9))
        low, high = lower * vdd, upper * vdd
        edge_a, edge_b = ("rise", "fall") if state.positive else ("fall", "rise")
        sides = "\n".join(f"vside_{pin.lower()} {pin.lower()} 0 {level * vdd}" for pin, level in state.values)
        label = f"{self.corner.name}/{cell.name}/{arc.pin}/{state.label()}/{slew:g}ps/{load:g}fF"
        steps = self.corner.steps_per_window or self.timing["steps_per_window"]
        # abstol is ngspice's, and the own solver refuses an .options card
        options = f".options abstol={self.corner.abstol:g}" if self.corner.abstol and not self.plain else ""

        def make(scale):
            window = window_ps(self.corner, cell.flavour, ramp, load) * scale
            t_start = self.timing["settle_ps"]
            t_end = t_start + max(rising[-1][0], falling[-1][0])
            t_last = t_end + window
            # A retry keeps the step of its first window, because ngspice takes exactly this largest step on these
            # decks, and a longer one leaves a fast output edge after a slow input with too few points
            first = window_ps(self.corner, cell.flavour, ramp, load)
            step = min(ramp / self.timing["steps_per_ramp"], first / steps)
            return render(
                "arc.sp", label=label, models=self.models, temp=self.corner.temp, vdd=vdd, options=options,
                sides=sides, pin=arc.pin.lower(), cell=cell.name, ports=self.ports(cell), load=load,
                rise_pwl=pwl_text(waveform_module.pwl(rising, vdd, t_start, True)),
                fall_pwl=pwl_text(waveform_module.pwl(falling, vdd, t_start, False)),
                t_start=fmt(t_start), t_last=fmt(t_last), t_stop=fmt(t_last + 1.0),
                t_idle=fmt(t_start / 2), step=fmt(step),
                t_start_s=fmt(t_start * 1e-12), window_s=fmt((t_last - t_start) * 1e-12),
                v_mid=fmt(share["input_threshold_pct_rise"] * vdd), edge_a=edge_a, edge_b=edge_b,
                v_a_from=fmt(low if edge_a == "rise" else high), v_a_to=fmt(high if edge_a == "rise" else low),
                v_b_from=fmt(low if edge_b == "rise" else high), v_b_to=fmt(high if edge_b == "rise" else low),
            )

        def check(values):
            rail_a = vdd if edge_a == "rise" else 0.0
            for name, rail in (("level_start", vdd - rail_a), ("level_a", rail_a), ("level_b_start", rail_a),
                               ("level_b", vdd - rail_a)):
                if abs(values[name] - rail) > self.timing["rail_share"] * vdd:
                    raise MeasureMissing(f"{label}: the output is {values[name]:.4f} V at {name}, short of the rail at "
                                         f"{rail:g} V")

        expected = [f"{kind}_{edge}" for kind in ("delay", "slew", "charge_vdd", "charge_in", "idle", "cross", "window")
                    for edge in "ab"]
        expected += ["level_start", "level_a", "level_b_start", "level_b", "start"]
        return Job(label, make, expected, {"cell.sp": self.kit.netlist(cell, self.plain)}, check=check)

    def leakage_job(self, cell, inputs, prints=()):
        vdd = self.corner.vdd
        sources = "\n".join(f"vin_{pin.lower()} {pin.lower()} 0 {level * vdd}" for pin, level in inputs.items())
        label = f"{cell.name}/" + "".join(f"{pin}{level}" for pin, level in inputs.items())
        text = render("leakage.sp", label=label, models=self.models, temp=self.corner.temp, vdd=vdd,
                      inputs=sources, cell=cell.name, ports=self.ports(cell),
                      prints="\n".join(f"print {name}" for name in prints))
        expected = ["i(vdd)"] + [name.lower() for name in prints]
        return Job(label, lambda scale: text, expected, {"cell.sp": self.kit.netlist(cell, self.plain)}, retry=False)

    # PRE-PASS
    def step(self, kind):
        """Runner step of a kind of run at this corner, so budgets, progress and run folders go by corner."""
        return f"{kind}/{self.corner.name}"

    def prepass(self, cells):
        """Smallest and largest output slew of each flavour at its cells' smallest and largest load.

        Each flavour is probed at two slews scaled by its own window, and then at its candidate last index until the
        output slews there lie inside it, at most last_rounds times.
        """
        rule = self.grids["slew"]
        arcs = [(cell, arc, state) for cell in cells for arc in arcs_module.derive(cell.function, cell.inputs)
                for state in arc.states]
        jobs = []
        for cell, arc, state in arcs:
            loads = self.loads(cell)
            base = self.corner.window(cell.flavour)[0]
            for slew in (probe * base / rule["probe_window_ps"] for probe in rule["probe_ps"]):
                for load in (loads[0], loads[-1]):
                    jobs.append((load == loads[0], cell, self.arc_job(cell, arc, state, slew, load)))
        results = self.runner.run(self.step("prepass"), [job for _, _, job in jobs])
        found = {}
        for (first, cell, _), values in zip(jobs, results):
            for key in ("slew_a", "slew_b"):
                found.setdefault(cell.flavour, []).append((first, transition_ps(values[key], self.derate(cell))))
        ends = {flavour: (min(slew for first, slew in slews if first), max(slew for first, slew in slews if not first))
                for flavour, slews in found.items()}

        # Output slew at the largest load still grows with the input slew, so the last index moves out until the
        # output slews that it gives lie inside it
        open_flavours = set(ends)
        for _ in range(rule["last_rounds"]):
            lasts = {flavour: self.slew_index(*ends[flavour])[-1] for flavour in open_flavours}
            probed = [(cell, arc, state) for cell, arc, state in arcs if cell.flavour in open_flavours]
            results = self.runner.run(self.step("prepass"), [
                self.arc_job(cell, arc, state, lasts[cell.flavour], self.loads(cell)[-1]) for cell, arc, state in probed])
            largest = {}
            for (cell, _, _), values in zip(probed, results):
                slews = [transition_ps(values[key], self.derate(cell)) for key in ("slew_a", "slew_b")]
                largest[cell.flavour] = max([largest.get(cell.flavour, 0.0)] + slews)
            for flavour, found in largest.items():
                if found <= lasts[flavour]:
                    open_flavours.discard(flavour)
                else:
                    ends[flavour] = (ends[flavour][0], max(ends[flavour][1], found))
            if not open_flavours:
                return ends
        outside = ", ".join(sorted(open_flavours))
        raise CharacterisationError(f"{self.corner.name}: output slews at the last input index of flavour {outside} "
                                    f"still lay past it after {rule['last_rounds']} probes")

    def slew_index(self, smallest, largest):
        rule = self.grids["slew"]
        first = smallest * rule["below"]
        last = largest * rule["above"]
        return geometric(first, last, rule["ratio"])

    # TABLES
    def characterise(self, cells, indices):
        """Tables of the cells, each starting from the input index of its flavour and refined at cell centres."""
        results = [CellResult(cell, arcs_module.derive(cell.function, cell.inputs), list(indices[cell.flavour]),
                              self.loads(cell), self.loads(cell)) for cell in cells]
        runs = {}
        rounds = self.grids["refine"]["rounds"]
        for round_index in range(rounds + 1):
            self.run_points(results, runs, grid=True)
            self.run_points(results, runs, grid=False)
            grew = False
            for result in results:
                self.fill(result, runs)
                misses = self.centre_misses(result, runs, self.grids["refine"])
                if not misses:
                    continue
                if round_index == rounds:
                    result.refinement = misses
                    continue
                slews, loads = set(result.slews), set(result.loads)
                for miss in misses:
                    for axis in refine_axes(miss["table"], result.slews, result.loads, miss["i"], miss["j"]):
                        if axis == "slew":
                            slews.add(round((result.slews[miss["i"]] + result.slews[miss["i"] + 1]) / 2, 4))
                        else:
                            loads.add(round((result.loads[miss["j"]] + result.loads[miss["j"] + 1]) / 2, 4))
                result.slews, result.loads = sorted(slews), sorted(loads)
                grew = True
            if not grew:
                break
        for result in results:
            result.misses = self.centre_misses(result, runs, self.grids["arc"])
            result.dropped = sorted({miss["pin"] for miss in result.misses})
            self.swing_capacitance(result, runs)
        return results

    def tables(self, cells):
        """Tables of every cell on an input index of its flavour that spans every output slew of that flavour.

        Each flavour's index is set from the pre-pass and widened to its tables' own output slews at most
        widen_rounds times, after which an output slew outside it is an error.
        """
        ends = self.prepass(cells)
        indices = {flavour: self.slew_index(*pair) for flavour, pair in ends.items()}
        results = self.characterise(cells, indices)
        coverage = flavour_coverage(results)
        for _ in range(self.grids["slew"]["widen_rounds"]):
            outside = [flavour for flavour, figures in coverage.items() if not figures["inside"]]
            if not outside:
                break
            for flavour in outside:
                smallest, largest = ends[flavour]
                indices[flavour] = self.slew_index(min(smallest, coverage[flavour]["smallest"]),
                                                   max(largest, coverage[flavour]["largest"]))
            kept = [result for result in results if result.cell.flavour not in outside]
            again = self.characterise([cell for cell in cells if cell.flavour in outside], indices)
            order = {cell.name: index for index, cell in enumerate(cells)}
            results = sorted(kept + again, key=lambda result: order[result.cell.name])
            coverage = flavour_coverage(results)
        for flavour, figures in coverage.items():
            if not figures["inside"]:
                raise CharacterisationError(
                    f"{self.corner.name}: output slews of flavour {flavour} {figures['smallest']:.3g} to "
                    f"{figures['largest']:.3g} ps lie outside its input index of {figures['first']:.3g} to "
                    f"{figures['last']:.3g} ps")
        self.capacitance(results)
        return results, indices, coverage

    def loads(self, cell):
        """The x1 load index, halved for drives below x1 and doubled for each doubling above."""
        drive = kit_module.drive_number(cell.drive)
        scale = 0.5 if drive < 1 else 2.0 ** math.floor(math.log2(drive))
        return [round(load * scale, 4) for load in self.grids["loads"]]

    def points(self, result, grid):
        if grid:
            return [(s, l) for s in result.slews for l in result.loads]
        return [((a + b) / 2, (c + d) / 2) for a, b in zip(result.slews, result.slews[1:])
                for c, d in zip(result.loads, result.loads[1:])]

    def run_points(self, results, runs, grid):
        wanted = []
        for result in results:
            for arc in result.arcs:
                for state in arc.states:
                    for slew, load in self.points(result, grid):
                        key = run_key(result, arc, state, slew, load)
                        if key not in runs:
                            wanted.append((key, self.arc_job(result.cell, arc, state, slew, load)))
        values = self.runner.run(self.step("tables"), [job for _, job in wanted])
        for (key, _), value in zip(wanted, values):
            runs[key] = value

    def measured(self, value, cell, state, load=0.0):
        """Delay, transition and internal energy of the output rise and fall from one run."""
        vdd = self.corner.vdd
        derate = self.derate(cell)
        rise, fall = ("a", "b") if state.positive else ("b", "a")
        levels = {"a": (value["level_start"], value["level_a"]), "b": (value["level_b_start"], value["level_b"])}
        begin, end = levels[rise]
        return {
            "cell_rise": ps(value[f"delay_{rise}"]), "cell_fall": ps(value[f"delay_{fall}"]),
            "rise_transition": transition_ps(value[f"slew_{rise}"], derate),
            "fall_transition": transition_ps(value[f"slew_{fall}"], derate),
            "rise_energy": supply_energy_fj(value, rise, vdd) - load * vdd * (end - begin),
            "fall_energy": supply_energy_fj(value, fall, vdd),
        }

    def fill(self, result, runs):
        for arc in result.arcs:
            for state in arc.states:
                shape = (len(result.slews), len(result.loads))
                arrays = {name: np.zeros(shape) for name in ArcTables.__dataclass_fields__}
                for i, slew in enumerate(result.slews):
                    for j, load in enumerate(result.loads):
                        key = run_key(result, arc, state, slew, load)
                        figures = self.measured(runs[key], result.cell, state, load)
                        for name in arrays:
                            arrays[name][i, j] = figures[name]
                result.tables[(arc.pin, state.label())] = ArcTables(**arrays)

    def centre_misses(self, result, runs, tolerance):
        """Bilinear value at every cell centre against the run there, per side state and default group."""
        misses = []
        for arc in result.arcs:
            groups = [(state.label(), result.tables[(arc.pin, state.label())], [state]) for state in arc.states]
            if len(arc.states) > 1:
                groups.append(("default", result.default(arc.pin), list(arc.states)))
            for label, tables, states in groups:
                for i in range(len(result.slews) - 1):
                    for j in range(len(result.loads) - 1):
                        slew = (result.slews[i] + result.slews[i + 1]) / 2
                        load = (result.loads[j] + result.loads[j + 1]) / 2
                        centre = [self.measured(runs[run_key(result, arc, state, slew, load)], result.cell, state)
                                  for state in states]
                        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                            table = getattr(tables, name)
                            bilinear = interpolate(table, result.slews, result.loads, slew, load)
                            run = max(figures[name] for figures in centre)
                            error = bilinear - run
                            if abs(error) > bound(run, tolerance):
                                misses.append({
                                    "pin": arc.pin, "name": name, "i": i, "j": j, "table": table,
                                    "text": f"{arc.pin} {label} {name} at {slew:.4g} ps, {load:.4g} fF: table "
                                            f"{bilinear:.3f} ps, run {run:.3f} ps ({100 * error / run:+.1f}%)",
                                })
        return misses

    # PIN CAPACITANCE
    def swing_capacitance(self, result, runs):
        """Charge over the whole swing at the second slew and the first load, averaged over side states.

        It is reported beside the written capacitance, and is what signoff compares.
        """
        slew, load = result.slews[min(1, len(result.slews) - 1)], result.loads[0]
        for arc in result.arcs:
            rises, falls = [], []
            for state in arc.states:
                value = runs[run_key(result, arc, state, slew, load)]
                rises.append(input_capacitance_ff(value["charge_in_a"], self.corner.vdd))
                falls.append(input_capacitance_ff(value["charge_in_b"], self.corner.vdd))
            result.swing_capacitance[arc.pin] = (float(np.mean(rises)), float(np.mean(falls)))

    def stage_slew(self, flavour):
        """Fanout-of-four slew of a flavour at the corner: the driver waveform's slew scaled by the flavour's stage
        delay against that of the waveform's own chain."""
        rule = self.grids.get("waveform")
        if rule is None or self.corner.slew is None or flavour not in self.corner.stages \
                or rule["flavour"] not in self.corner.stages:
            raise CharacterisationError(f"{self.corner.name}: no fanout-of-four slew of flavour {flavour}, which the "
                                        f"pin capacitance needs; run python3 -m glimmerdelay waveform --corner "
                                        f"{self.corner.name}")
        return self.corner.slew * self.corner.stages[flavour] / self.corner.stages[rule["flavour"]]

    def capacitance(self, results):
        """Charge up to the input's delay threshold over the threshold voltage, averaged over side states, and the
        written capacitance from it and the charge over the swing (written_capacitance).

        The input is driven at the fanout-of-four slew of the cell's flavour, the edge that a net of a few receivers
        of that flavour carries, and the output carries the first load. Neither moves when refinement adds index
        points.
        """
        wanted = []
        for result in results:
            slew, load = round(self.stage_slew(result.cell.flavour), 4), result.loads[0]
            for arc in result.arcs:
                for state in arc.states:
                    wanted.append((result, arc, self.capacitance_job(result.cell, arc, state, slew, load)))
        values = self.runner.run(self.step("capacitance"), [job for _, _, job in wanted])
        found = {}
        for (result, arc, _), value in zip(wanted, values):
            found.setdefault((result.cell.name, arc.pin), []).append(value)
        for result in results:
            share = thresholds(self.header(result.cell))["input_threshold_pct_rise"]
            for arc in result.arcs:
                states = found[(result.cell.name, arc.pin)]
                rise = [threshold_capacitance_ff(value["charge_a"], self.corner.vdd, share) for value in states]
                fall = [threshold_capacitance_ff(value["charge_b"], self.corner.vdd, share) for value in states]
                result.threshold_capacitance[arc.pin] = (float(np.mean(rise)), float(np.mean(fall)))
                result.capacitance[arc.pin] = written_capacitance(
                    result.threshold_capacitance[arc.pin], result.swing_capacitance[arc.pin],
                    f"{self.corner.name}/{result.cell.name}/{arc.pin}")

    def capacitance_job(self, cell, arc, state, slew, load):
        header = self.header(cell)
        share = thresholds(header)
        vdd = self.corner.vdd
        lower, upper = share["slew_lower_threshold_pct_rise"], share["slew_upper_threshold_pct_rise"]
        length = slew * header["slew_derate_from_library"]
        ramp = ramp_ps(slew, share, header["slew_derate_from_library"], self.corner.waveform)
        rising = waveform_module.scaled(self.corner.waveform, length, lower, upper)
        falling = waveform_module.scaled(self.corner.waveform, length, round(1.0 - upper, 9), round(1.0 - lower, 9))
        # Both edges reach the threshold at one time when it lies midway, as the deck takes
        middle = share["input_threshold_pct_rise"]
        if abs(middle - 0.5) > 1e-9 or abs(share["input_threshold_pct_fall"] - 0.5) > 1e-9:
            raise CharacterisationError(f"{cell.name}: input thresholds of {100 * middle:g}% are not midway; the pin "
                                        f"capacitance deck takes both edges to one time")
        t_start = self.timing["settle_ps"]
        t_half = t_start + waveform_module.crossing(rising, middle)
        t_fall = t_start + waveform_module.crossing(falling, middle)
        if abs(t_half - t_fall) > 1e-6 * max(t_half, 1.0):
            raise CharacterisationError(f"{cell.name}: rising and falling inputs reach {100 * middle:g}% at "
                                        f"{t_half:.4g} and {t_fall:.4g} ps")
        sides = "\n".join(f"vside_{pin.lower()} {pin.lower()} 0 {level * vdd}" for pin, level in state.values)
        label = f"{self.corner.name}/{cell.name}/{arc.pin}/{state.label()}/{slew:g}ps/{load:g}fF"
        options = f".options abstol={self.corner.abstol:g}" if self.corner.abstol and not self.plain else ""
        step = ramp / self.timing["steps_per_ramp"]
        text = render(
            "pin_capacitance.sp", label=label, models=self.models, temp=self.corner.temp, vdd=vdd, options=options,
            sides=sides, pin=arc.pin.lower(), cell=cell.name, ports=self.ports(cell), load=load,
            rise_pwl=pwl_text(waveform_module.pwl(rising, vdd, t_start, True)),
            fall_pwl=pwl_text(waveform_module.pwl(falling, vdd, t_start, False)),
            t_start=fmt(t_start), t_half=fmt(t_half), t_stop=fmt(t_half + 4 * step), step=fmt(step),
        )
        return Job(label, lambda scale: text, ["charge_a", "charge_b"], {"cell.sp": self.kit.netlist(cell, self.plain)},
                   retry=False)

    # LEAKAGE
    def leakage(self, results):
        wanted = []
        for result in results:
            for inputs in arcs_module.input_states(result.cell.inputs):
                wanted.append((result, inputs, self.leakage_job(result.cell, inputs)))
        values = self.runner.run(self.step("leakage"), [job for _, _, job in wanted])
        for (result, inputs, _), value in zip(wanted, values):
            when = " & ".join((pin if level else f"!{pin}") for pin, level in inputs.items())
            result.leakage[when] = leakage_pw(value["i(vdd)"], self.corner.vdd)


def flavour_coverage(results):
    """Index coverage of each flavour's cells, by flavour."""
    flavours = {}
    for result in results:
        flavours.setdefault(result.cell.flavour, []).append(result)
    return {flavour: index_coverage(members) for flavour, members in flavours.items()}


def index_coverage(results):
    """Every output slew of every table against every cell's input index."""
    transitions = [getattr(tables, kind) for result in results for tables in result.tables.values()
                   for kind in ("rise_transition", "fall_transition")]
    if not transitions:
        raise CharacterisationError("no table to read output slews from")
    smallest = min(float(table.min()) for table in transitions)
    largest = max(float(table.max()) for table in transitions)
    first = max(result.slews[0] for result in results)
    last = min(result.slews[-1] for result in results)
    return {"smallest": smallest, "largest": largest, "first": first, "last": last,
            "inside": first <= smallest and largest <= last}


def specify_delays(result, slew=20.0, load_index=3):
    """Rise and fall delay of each arc the Liberty holds, at the input index nearest 20 ps and the cell's fourth load."""
    i = min(range(len(result.slews)), key=lambda k: abs(math.log(result.slews[k] / slew)))
    j = result.loads.index(result.loads_start[min(load_index, len(result.loads_start) - 1)])
    delays = {}
    for arc in result.arcs:
        if arc.pin in result.dropped:
            continue
        tables = result.tables[(arc.pin, arc.states[0].label())] if len(arc.states) == 1 else result.default(arc.pin)
        delays[arc.pin] = (round(float(tables.cell_rise[i, j]), 3), round(float(tables.cell_fall[i, j]), 3))
    return {"slew": result.slews[i], "load": result.loads[j], "delays": delays}


# FIGURES
def bound(value, tolerance):
    """Arc bound at a value: its percentage or the floor in ps, whichever is larger."""
    return max(tolerance["percent"] / 100 * abs(value), tolerance["ps"])


def run_key(result, arc, state, slew, load):
    return (result.cell.name, arc.pin, state.label(), round(slew, 6), round(load, 6))


def ps(seconds):
    return seconds * 1e12


def fmt(number):
    return f"{number:.6g}"


def pwl_text(pairs):
    return " ".join(f"{fmt(time)} {fmt(volts)}" for time, volts in pairs)


def supply_energy_fj(value, edge, vdd):
    """Energy the supply gives over one edge's window beyond leakage, in fJ.

    Leakage is that of the operating point before the edge up to the output's 50% crossing, and of
    the state after it from there on, which is the other analysis's operating point. The current at
    the end of a window still carries settling charge, so it never stands for leakage.
    """
    other = "b" if edge == "a" else "a"
    start = value["start"]
    end = start + value[f"window_{edge}"]
    crossing = min(max(value[f"cross_{edge}"], start), end)
    before, after = -value[f"idle_{edge}"], -value[f"idle_{other}"]
    leakage = before * (crossing - start) + after * (end - crossing)
    return (-value[f"charge_vdd_{edge}"] - leakage) * vdd * 1e15


def input_capacitance_ff(charge, vdd):
    return abs(charge) / vdd * 1e15


def threshold_capacitance_ff(charge, vdd, share):
    """Capacitance that draws this charge by the time its node reaches share of VDD."""
    return abs(charge) / (share * vdd) * 1e15


def written_capacitance(threshold, swing, where):
    """Written (rise, fall) capacitance: the mean of the charge up to the delay threshold and over the swing.

    A net of real receivers takes their charge up to the delay threshold by the time its driver's delay ends, and
    their Miller charge after it, mostly near the end of the edge. NLDM reads one capacitance for both the delay
    and the transition that the net passes on: the first charge alone gives the delay and a transition that is
    fast, the second alone a slow delay and nearly the transition. The mean sets their errors against each other.
    """
    written = []
    for edge, first, whole in zip(("rise", "fall"), threshold, swing):
        if not (math.isfinite(first) and math.isfinite(whole) and first > 0 and whole > 0):
            raise CharacterisationError(f"{where}: {edge} capacitance {first} to the delay threshold against a "
                                        f"charge over the swing of {whole}")
        written.append((first + whole) / 2)
    return tuple(written)


# Charge up to the delay threshold against the charge over the swing. Up to the delay threshold a gate draws at least
# its charge without Miller, which is at least half the charge over the swing, since the Miller charge of the
# gate-drain capacitance is at most that capacitance times the swing again. It draws no more than the whole charge,
# with a margin for the gate capacitance that is larger near the threshold than over the swing.
CAPACITANCE_BAND = (0.5, 1.05)


def capacitance_problems(cell, capacitance, swing, corner):
    """Pins whose rise or fall charge up to the delay threshold lies outside CAPACITANCE_BAND of the charge over the
    swing."""
    problems = []
    if set(capacitance) != set(swing):
        raise CharacterisationError(f"{corner}/{cell}: pins {sorted(capacitance)} have a capacitance, but pins "
                                    f"{sorted(swing)} a charge over the swing")
    for pin in capacitance:
        for edge, written, whole in zip(("rise", "fall"), capacitance[pin], swing[pin]):
            if not (math.isfinite(written) and math.isfinite(whole) and whole > 0):
                raise CharacterisationError(f"{corner}/{cell}/{pin}: {edge} capacitance {written} against a charge "
                                            f"over the swing of {whole}")
            ratio = written / whole
            if not CAPACITANCE_BAND[0] <= ratio <= CAPACITANCE_BAND[1]:
                problems.append(f"{corner}/{cell}/{pin}: {edge} capacitance {written:.4g} fF is {ratio:.3f} of the "
                                f"charge over the swing ({whole:.4g} fF), outside {CAPACITANCE_BAND[0]:g} to "
                                f"{CAPACITANCE_BAND[1]:g}")
    return problems


def leakage_pw(current, vdd):
    return -current * vdd * 1e12


def interpolate(table, slews, loads, slew, load):
    """Bilinear value of a table at a point inside its index, as a timing tool reads it."""
    table = np.asarray(table, dtype=float)
    if table.shape != (len(slews), len(loads)):
        raise CharacterisationError(f"table of shape {table.shape} for a {len(slews)} x {len(loads)} index")
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise CharacterisationError(f"{slew:g} ps, {load:g} fF lies outside the index")
    i = min(int(np.searchsorted(slews, slew, side="right")) - 1, len(slews) - 2)
    j = min(int(np.searchsorted(loads, load, side="right")) - 1, len(loads) - 2)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return float((1 - u) * (1 - v) * table[i, j] + (1 - u) * v * table[i, j + 1]
                 + u * (1 - v) * table[i + 1, j] + u * v * table[i + 1, j + 1])


def refine_axes(table, slews, loads, i, j):
    """Axes whose midpoint error, from the second divided difference times h squared over 4, is large.

    A function linear in one axis has a raw second difference on a geometric grid but no divided
    one, so only the curved axis gets a point.
    """
    def estimate(axis):
        points = slews if axis == "slew" else loads
        index = i if axis == "slew" else j
        if len(points) < 3:
            return math.inf
        start = min(max(index - 1, 0), len(points) - 3)
        x = points[start:start + 3]
        width = points[index + 1] - points[index]
        worst = 0.0
        for other in ((j, j + 1) if axis == "slew" else (i, i + 1)):
            f = [table[start + k, other] if axis == "slew" else table[other, start + k] for k in range(3)]
            divided = ((f[2] - f[1]) / (x[2] - x[1]) - (f[1] - f[0]) / (x[1] - x[0])) / (x[2] - x[0])
            worst = max(worst, abs(divided) * width * width / 4)
        return worst

    errors = {"slew": estimate("slew"), "load": estimate("load")}
    largest = max(errors.values())
    return [axis for axis, error in errors.items() if error >= largest / 2]


def geometric(first, last, ratio):
    if not (0 < first < last) or ratio <= 1:
        raise CharacterisationError(f"cannot spread an index from {first} to {last} with ratio {ratio}")
    count = max(2, math.ceil(math.log(last / first) / math.log(ratio) - 1e-9) + 1)
    return [round(first * (last / first) ** (k / (count - 1)), 4) for k in range(count)]
