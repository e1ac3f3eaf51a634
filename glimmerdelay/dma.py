import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import devices, settings, variation
from .kit import KitError
from .spice import Job, render

ROOT = Path(__file__).resolve().parent.parent
SIZE = re.compile(r"([1-9]\d*)x([1-9]\d*)")
UNIFORM_WIDTH = math.sqrt(3.0)     # half-width of a uniform distribution over its standard deviation


class DmaError(Exception):
    pass


# ARRAY SIZE
@dataclass(frozen=True)
class Array:
    n: int      # chains in parallel, the rows
    m: int      # DUTs in series in each chain, the columns

    def __post_init__(self):
        for name, value in (("n", self.n), ("m", self.m)):
            if isinstance(value, bool) or not isinstance(value, int) or value < 2:
                raise DmaError(f"array {name} must be a whole number of at least 2, not {value!r}")

    @property
    def name(self):
        return f"{self.n}x{self.m}"


def size(text):
    """Array of a size written rows x columns, such as 7x13 for 7 chains of 13 DUTs."""
    match = SIZE.fullmatch(text) if isinstance(text, str) else None
    if not match:
        raise DmaError(f"array size {text!r} is not written rows x columns, such as 7x13")
    return Array(int(match.group(1)), int(match.group(2)))


# EXACT NETWORK
def conductances(g):
    """G_on and G_off of an array of branch conductances g[n, m] joined by ideal switches.

    In the matrix state each column is one parallel group and the m groups are in series. In the parallel state
    each row is a chain of m in series and the n chains are in parallel.
    """
    g = np.asarray(g, float)
    if g.ndim < 2 or min(g.shape[-2:]) < 2:
        raise DmaError(f"conductances of shape {g.shape} are not an array of at least 2 x 2")
    if not (np.isfinite(g).all() and (g > 0).all()):
        raise DmaError("every branch conductance must be finite and above 0")
    on = 1.0 / (1.0 / g.sum(axis=-2)).sum(axis=-1)
    off = (1.0 / (1.0 / g).sum(axis=-1)).sum(axis=-1)
    return on, off


def branches(gds, resistance=None):
    """Conductance of each DUT with its series resistor."""
    gds = np.asarray(gds, float)
    if resistance is None:
        return gds
    return 1.0 / (1.0 / gds + np.asarray(resistance, float))


# ESTIMATORS
@dataclass(frozen=True)
class Estimate:
    g0: float
    sigma: float
    printed_g0: float       # the printed equation (1), which lacks the factor m on G_off


def estimate(on, off, array):
    """Mean and standard deviation of the branch conductances from G_on and G_off, to second order."""
    n, m = array.n, array.m
    if not (np.all(np.isfinite(on)) and np.all(np.isfinite(off)) and np.all(off > 0)):
        raise DmaError(f"G_on {on} and G_off {off} must be finite, with G_off above 0")
    if np.any(on < off):
        raise DmaError(f"G_on {on} lies below G_off {off}, which gives no standard deviation")
    g0 = m * (n * on - off) / (n * (n - 1))
    sigma = np.sqrt(m**2 * g0 * (on - off) / ((m - 1) * (n - 1)))
    return Estimate(g0, sigma, printed(on, off, array))


def printed(on, off, array):
    """g0 of the printed equation (1)."""
    n, m = array.n, array.m
    return (m * n * on - off) / (n * (n - 1))


@dataclass(frozen=True)
class Population:
    mean: float
    sigma: float            # sample standard deviation, with n m - 1 degrees of freedom
    interaction: float      # residual of rows and columns, with (n - 1)(m - 1) degrees of freedom

    @property
    def relative(self):
        return self.sigma / self.mean


def population(g):
    """Mean, sample deviation and residual deviation of a two-way layout of the conductances g[..., n, m]."""
    g = np.asarray(g, float)
    n, m = g.shape[-2:]
    flat = g.reshape(g.shape[:-2] + (-1,))
    interaction = np.sqrt((residual(g)**2).sum(axis=(-2, -1)) / ((n - 1) * (m - 1)))
    return Population(flat.mean(axis=-1), flat.std(axis=-1, ddof=1), interaction)


def residual(values):
    """Values of two-way layouts [..., n, m] less their row and column means, plus their grand mean."""
    values = np.asarray(values, float)
    return (values - values.mean(axis=-1, keepdims=True) - values.mean(axis=-2, keepdims=True)
            + values.mean(axis=(-2, -1), keepdims=True))


def errors(found, known):
    """Relative errors of an estimate against the known population: g0 against its mean, sigma against its
    sample deviation and against its residual deviation, which is what the estimator sees."""
    return {"g0": found.g0 / known.mean - 1.0, "sigma": found.sigma / known.sigma - 1.0,
            "interaction": found.sigma / known.interaction - 1.0,
            "printed_g0": found.printed_g0 / known.mean - 1.0}


# BOUNDS
def error_draws(array, relative, draws, seed):
    """Estimator errors on the exact network over draws of normal branch conductances g0 (1 + relative z)."""
    problem = settings.problem(relative, settings.DRAWN_RELATIVE)
    if problem:
        raise DmaError(f"relative deviation {relative!r} {problem}, where no drawn branch conductance reaches 0")
    if isinstance(draws, bool) or not isinstance(draws, int) or draws < 2:
        raise DmaError(f"draws must be a whole number of at least 2, not {draws!r}")
    source = variation.generator(seed, f"bounds/{array.name}/{relative!r}")
    g = 1.0 + relative * source.standard_normal((draws, array.n, array.m))
    on, off = conductances(g)
    return errors(estimate(on, off, array), population(g))


BOUNDED = ("g0", "sigma", "interaction")


def bounds(array, relative, draws, seed, quantile):
    """Percentile of the absolute errors in percent, and their 95th percentiles."""
    problem = settings.problem(quantile, settings.QUANTILE)
    if problem:
        raise DmaError(f"quantile {quantile!r} {problem}")
    found = {}
    for name, values in error_draws(array, relative, draws, seed).items():
        if name in BOUNDED:
            found[f"{name}_percent"] = float(np.percentile(100 * np.abs(values), quantile))
            found[f"{name}_p95_percent"] = float(np.percentile(100 * np.abs(values), 95))
    return found


# SERIES RESISTORS
def resistances(seed, array, mean, spread):
    """Drain-side resistors of mean ohms, uniform with a standard deviation of spread times the mean.

    Each position has its own draw u in [-1, 1], so cases of other means and spreads scale the same draws.
    """
    if isinstance(mean, bool) or not isinstance(mean, (int, float)) or not mean > 0 or not math.isfinite(mean):
        raise DmaError(f"resistor mean {mean!r} must be a finite number of ohms above 0")
    if isinstance(spread, bool) or not isinstance(spread, (int, float)):
        raise DmaError(f"resistor spread {spread!r} must be a number")
    problem = settings.problem(100 * spread, settings.SPREAD_PERCENT)
    if problem:
        raise DmaError(f"resistor spread in percent of the mean {problem}")
    if UNIFORM_WIDTH * spread >= 1:
        raise DmaError(f"a resistor spread of {100 * spread:g}% puts the half-width sqrt(3) x {100 * spread:g}% "
                       f"at or past the mean, so resistors would reach 0 Ohm or below")
    names = resistor_names(array)
    variation.distinct(names)
    draws = np.array([variation.generator(seed, name).uniform(-1.0, 1.0) for name in names])
    return mean * (1.0 + UNIFORM_WIDTH * spread * draws.reshape(array.n, array.m))


# DRAW NAMES
def resistor_names(array):
    return [f"dma{array.name}/R{row}_{column}" for row in range(1, array.n + 1) for column in range(1, array.m + 1)]


def dut_name(row, column):
    return f"N{row}_{column}"


def dut_names(array):
    """Draw name of every DUT device, such as dma7x13/3_4/0 for N3_4."""
    return {dut_name(row, column): variation.draw_name(dut_name(row, column), 0, f"dma{array.name}")
            for row in range(1, array.n + 1) for column in range(1, array.m + 1)}


def draws(scheme, array, model, nfin):
    """Threshold and length draw of every DUT; DUT and resistor names of the array share no CRC32."""
    names = dut_names(array)
    variation.distinct(list(names.values()) + resistor_names(array))
    return {device: variation.draw(scheme, name, model, nfin) for device, name in names.items()}


# NETLIST
@dataclass(frozen=True)
class Switch:
    model: str
    nfin: int
    on: float       # gate voltage, V
    off: float


def node(array, row, boundary):
    """Column boundary 0 is the left terminal and boundary m the right one, common to every row."""
    if boundary == 0:
        return "a"
    if boundary == array.m:
        return "b"
    return f"c{row}_{boundary}"


def netlist(array, model, nfin, length, resistance=None, switch=None):
    """Array of DUTs gated by node g, with drain-side resistors where given, and connecting transistors on
    gate node s where a switch is given, else ideal switches of value rswitch."""
    if resistance is not None and np.shape(resistance) != (array.n, array.m):
        raise DmaError(f"resistors of shape {np.shape(resistance)} do not fit the {array.name} array")
    lines = []
    for row in range(1, array.n + 1):
        for column in range(1, array.m + 1):
            left, right = node(array, row, column - 1), node(array, row, column)
            drain = left
            if resistance is not None:
                drain = f"d{row}_{column}"
                lines.append(f"RD{row}_{column} {left} {drain} {resistance[row - 1][column - 1]:.9g}")
            lines.append(f"{dut_name(row, column)} {drain} g {right} 0 {model} L={length:.9g} nfin={nfin}")
    for row in range(1, array.n):
        for boundary in range(1, array.m):
            upper, lower = node(array, row, boundary), node(array, row + 1, boundary)
            if switch is None:
                lines.append(f"RS{row}_{boundary} {upper} {lower} {{rswitch}}")
            else:
                lines.append(f"NS{row}_{boundary} {upper} s {lower} 0 {switch.model} L={length:.9g} "
                             f"nfin={switch.nfin}")
    return "\n".join(lines) + "\n"


def gds_name(row, column):
    return f"@{dut_name(row, column).lower()}[gds]"


SWITCH_PROBE = "@ns1_1[gds]"
VALUES = ("g_on", "g_on_right", "g_off", "g_off_right", "centre_on", "centre_off")
CHECK = ("forward_on", "reverse_on", "forward_off", "reverse_off")


def check_lines(state, span):
    """DC terminal currents with span volts across the array, left terminal high and then low."""
    half = f"{span / 2:.9g}"
    lines = []
    for name, left, right in (("forward", half, f"-{half}"), ("reverse", f"-{half}", half)):
        lines += [f"alter vleft dc = {left}", f"alter vright dc = {right}", "op",
                  f"let {name}_{state} = -i(vleft)", f"print {name}_{state}"]
    return "\n".join(lines + ["alter vleft dc = 0", "alter vright dc = 0"])


def job(label, models, temp, array, text, gate, switch, ideal, frequency, span=None):
    """One run of an array at gate voltage gate (signed for the DUT type): G_on and G_off from AC, the
    operating-point gds of every DUT and the voltage of a node near the centre, with real switches the gds of
    one switch in each state, and where span is given the DC terminal currents of the check."""
    names = [gds_name(row, column) for row in range(1, array.n + 1) for column in range(1, array.m + 1)]
    prints = "\n".join("print " + " ".join(names[start:start + array.m]) for start in range(0, len(names), array.m))
    expected = names + list(VALUES)
    if switch is None:
        fields = {"on": "0", "open": f"alterparam rswitch = {ideal[1]:.9g}\nreset", "probe": "", "probe_open": ""}
        saved = names
    else:
        fields = {"on": f"{switch.on:.9g}", "open": f"alter vswitch dc = {switch.off:.9g}",
                  "probe": f"let switch_on = {SWITCH_PROBE}\nprint switch_on",
                  "probe_open": f"let switch_off = {SWITCH_PROBE}\nprint switch_off"}
        saved = names + [SWITCH_PROBE]
        expected += ["switch_on", "switch_off"]
    if span is None:
        fields.update(check_on="", check_off="")
    else:
        fields.update(check_on=check_lines("on", span), check_off=check_lines("off", span))
        expected += list(CHECK)
    deck = render("dma.sp", label=label, models=models, temp=f"{temp:.9g}", closed=f"{ideal[0]:.9g}",
                  gate=f"{gate:.9g}", frequency=f"{frequency:.9g}", saved=" ".join(saved), gds=prints,
                  centre=f"v({node(array, array.n // 2 + 1, array.m // 2)})", **fields)
    return Job(label, lambda scale: deck, expected, files={"array.sp": text}, retry=False)


@dataclass
class Point:
    """G_on and G_off are (G_left + 2 G_right) / 3. A shunt to AC ground from an internal node at the share V of
    the drive adds g V^2 to the left current and takes g V (1 - V) from the right one, and that weighting cancels
    both over a linear profile of V."""
    on: float
    off: float
    on_left: float
    on_right: float
    off_left: float
    off_right: float
    dc_on: float | None             # from the DC check, where the run made one
    dc_off: float | None
    gds: np.ndarray                 # [n, m]
    centre_on: float                # V
    centre_off: float
    switch_on: float | None = None
    switch_off: float | None = None


def read(values, array, span=None, run=None):
    """Point of one run's values; a value that is not finite, or a gds not above 0, raises naming the run."""
    where = run or array.name
    unread = sorted(name for name, value in values.items() if not math.isfinite(value))
    if unread:
        raise DmaError(f"{where}: the run gave a value that is not finite for {', '.join(unread)}")
    gds = np.array([[values[gds_name(row, column)] for column in range(1, array.m + 1)]
                    for row in range(1, array.n + 1)])
    if not (gds > 0).all():
        raise DmaError(f"{where}: a DUT gds is not above 0")
    dc_on = dc_off = None
    if span is not None:
        dc_on = (values["forward_on"] - values["reverse_on"]) / (2 * span)
        dc_off = (values["forward_off"] - values["reverse_off"]) / (2 * span)
    on = (values["g_on"] + 2 * values["g_on_right"]) / 3
    off = (values["g_off"] + 2 * values["g_off_right"]) / 3
    return Point(on, off, values["g_on"], values["g_on_right"], values["g_off"], values["g_off_right"], dc_on,
                 dc_off, gds, values["centre_on"], values["centre_off"], values.get("switch_on"),
                 values.get("switch_off"))


# BENCH
@dataclass(frozen=True)
class Case:
    """One ngspice run of the bench: an array of one DUT type at one gate voltage."""
    group: str              # estimators, switches, resistors or hand
    array: Array
    dut: str                # device type such as n_R
    gate: float             # V, magnitude
    switch: str | None      # device type of real switches, None for ideal ones
    mean_ohm: float = 0.0   # series resistors, 0 for none
    spread: float = 0.0
    varied: bool = True     # DUTs carry the variation scheme's draws

    @property
    def run(self):
        """Name of the ngspice run, the same for cases of two groups that need the same run."""
        parts = [self.array.name, self.dut, f"{self.gate:g}V", self.switch or "ideal"]
        if self.mean_ohm:
            parts.append(f"{self.mean_ohm:g}ohm{100 * self.spread:g}pct")
        if not self.varied:
            parts.append("uniform")
        return "/".join(parts)

    @property
    def label(self):
        return f"{self.group}/{self.run}"


def percent(value):
    return round(100 * float(value), 4)


def significant(value, digits=4):
    """A ratio to its leading digits, so that a small one keeps them."""
    return float(f"{float(value):.{digits}g}")


class Bench:
    """Runs of the matrix array: estimators against the known population, switches, resistors and hand values."""

    def __init__(self, config, kit, runner, scheme, path="the matrix-array settings", others=(), others_path=None):
        """others holds (key, device type) pairs of a study beside the bench's own, such as ("duts[1]", "n_L"),
        and others_path the file they come from."""
        self.config = config
        self.runner = runner
        self.scheme = scheme
        self.path = str(path)
        self.models = kit.models(config["process"])
        self.temp = float(config["temp"])
        self.length = config["length_nm"] * 1e-9
        others_path = str(others_path or path)
        named = named_types(config, self.path) + checked_types(others, others_path)
        sources = [self.path] * (len(named) - len(others)) + [others_path] * len(others)
        for (key, name), source in zip(named, sources):
            try:
                kit.device_model(name[0], name[2:])
            except KitError as error:
                raise DmaError(f"{source}: {key} {name}: {error}") from None
        flavours = sorted({name[2:] for _, name in named})
        self.types = {kind.name: kind for kind in devices.types(kit, self.models, flavours)}
        self.check()

    def fail(self, key, error):
        raise DmaError(f"{self.path}: {key}: {error}") from None

    def check(self):
        """Refuse settings that only a later step would find wrong, before any ngspice run."""
        config = self.config
        keys = [(f"estimators.arrays[{index}]", text) for index, text in enumerate(config["estimators"]["arrays"])]
        keys += [(f"{group}.array", config[group]["array"]) for group in ("switches", "resistors", "hand")]
        sizes = {}
        for key, text in keys:
            try:
                sizes[key] = size(text)
            except DmaError as error:
                self.fail(key, error)
        estimated = [sizes[key] for key, _ in keys[:len(config["estimators"]["arrays"])]]
        if len({array.name for array in estimated}) < len(estimated):
            self.fail("estimators.arrays", "names one array size twice")
        bounds = config.get("bounds", {})
        for array in estimated:
            if array.name not in bounds:
                self.fail("bounds", f"no bounds for the {array.name} array: run python3 -m glimmerdelay "
                                    f"dma-bounds --config {self.path} --write")
        if recorded(config) != bounds:
            self.fail("bounds", f"the recorded bounds are not those of bounds_run and estimators.arrays: run "
                                f"python3 -m glimmerdelay dma-bounds --config {self.path} --write")
        for mean in config["resistors"]["mean_ohm"]:
            for spread in config["resistors"]["spread_percent"]:
                try:
                    resistances(0, Array(2, 2), mean, spread / 100)
                except DmaError as error:
                    self.fail("resistors.spread_percent", error)
        try:
            resistances(0, Array(2, 2), config["hand"]["mean_ohm"], config["hand"]["spread_percent"] / 100)
        except DmaError as error:
            self.fail("hand.spread_percent", error)
        self.check_voltages()

        # Draws and run count
        for group in ("estimators", "switches", "resistors"):
            try:
                variation.sigma_vth(self.scheme, self.types[config[group]["dut"]].model, config["dut_nfin"])
            except variation.VariationError as error:
                self.fail(f"{group}.dut", error)
        needed = len({case.run for case in self.cases()})
        if needed > config["budget"]["dma"]:
            self.fail("budget.dma", f"is {config['budget']['dma']}, but the bench needs {needed} ngspice runs")

    def check_voltages(self):
        """Every DUT and switch sits at Vds = 0, where the midpoint gate of the device tables is Vgs, so each gate
        voltage must lie on the tables' gate axis and the DC check's span on their drain axis."""
        config = self.config
        table = self.device_table()
        low, high = table["gate"]
        voltages = [(f"{group}.gate[{index}]", gate) for group in ("estimators", "switches", "resistors")
                    for index, gate in enumerate(config[group]["gate"])]
        voltages += [("hand.gate", config["hand"]["gate"]), ("switch.on", config["switch"]["on"]),
                     ("switch.off", config["switch"]["off"])]
        for key, voltage in voltages:
            if not low <= voltage <= high:
                self.fail(key, f"{voltage:g} V lies outside the gate axis of the device tables, {low:g} to "
                               f"{high:g} V (table.gate of {config['devices']})")
        span = config["measure"]["dc_mv"] * 1e-3
        if not span <= table["drain"][1]:
            self.fail("measure.dc_mv", f"{span:g} V lies past the drain axis of the device tables, up to "
                                       f"{table['drain'][1]:g} V (table.drain of {config['devices']})")

    def device_table(self):
        """Table settings of the device bench that the settings name under devices."""
        try:
            return settings.read(ROOT / self.config["devices"], "devices")["table"]
        except settings.ConfigError as error:
            self.fail("devices", error)

    def cases(self):
        config = self.config
        found = []
        for text in config["estimators"]["arrays"]:
            for gate in config["estimators"]["gate"]:
                found.append(Case("estimators", size(text), config["estimators"]["dut"], gate, None))
        switches = config["switches"]
        for gate in switches["gate"]:
            for kind in [None] + switches["kinds"]:
                found.append(Case("switches", size(switches["array"]), switches["dut"], gate, kind))
        resistors = config["resistors"]
        for gate in resistors["gate"]:
            found.append(Case("resistors", size(resistors["array"]), resistors["dut"], gate, None))
            for mean in resistors["mean_ohm"]:
                for spread in resistors["spread_percent"]:
                    found.append(Case("resistors", size(resistors["array"]), resistors["dut"], gate, None, mean,
                                      spread / 100))
        hand = config["hand"]
        for spread in (0.0, hand["spread_percent"] / 100):
            found.append(Case("hand", size(hand["array"]), hand["dut"], hand["gate"], None, hand["mean_ohm"],
                              spread, varied=False))
        return found

    def resistance(self, case):
        if not case.mean_ohm:
            return None
        return resistances(self.scheme.seed, case.array, case.mean_ohm, case.spread)

    def job(self, case):
        kind = self.types[case.dut]
        measure = self.config["measure"]
        switch = None
        if case.switch is not None:
            model = self.types[case.switch]
            setting = self.config["switch"]
            switch = Switch(model.model, setting["nfin"], model.polarity * setting["on"],
                            model.polarity * setting["off"])
        nfin = self.config["dut_nfin"]
        text = netlist(case.array, kind.model, nfin, self.length, self.resistance(case), switch)
        if case.varied:
            text = variation.apply(text, draws(self.scheme, case.array, kind.model, nfin),
                                   {kind.model: kind.polarity})
        span = measure["dc_mv"] * 1e-3 if switch is None else None
        return job(case.run, self.models, self.temp, case.array, text, kind.polarity * case.gate, switch,
                   measure["ideal_ohm"], measure["frequency_hz"], span)

    def run(self):
        """Every case with its point, from one ngspice run for each distinct run name."""
        cases = self.cases()
        distinct = list({case.run: case for case in cases}.values())
        values = dict(zip((case.run for case in distinct), self.runner.run("dma", map(self.job, distinct))))
        span = self.config["measure"]["dc_mv"] * 1e-3
        return [(case, read(values[case.run], case.array, span if case.switch is None else None, case.label))
                for case in cases]


    # FIGURES
    def figures(self, case, point):
        """Population, estimate and errors of one run, in the units of the report."""
        resistance = self.resistance(case)
        known = population(point.gds)
        branch = population(branches(point.gds, resistance))
        found = {"label": case.label, "group": case.group, "array": case.array.name, "dut": case.dut,
                 "gate": case.gate, "switch": case.switch, "mean_ohm": case.mean_ohm,
                 "spread_percent": percent(case.spread), "varied": case.varied,
                 "g_on": point.on, "g_off": point.off, "population_mean": float(known.mean),
                 "population_relative": float(known.relative), "branch_relative": float(branch.relative),
                 "centre_on_mv": round(1e3 * point.centre_on, 6), "centre_off_mv": round(1e3 * point.centre_off, 6)}

        # Terminal currents: the difference of left and right in percent of G_on - G_off
        difference = point.on - point.off
        if difference > 0:
            found["shunt_on_percent"] = percent((point.on_left - point.on_right) / difference)
            found["shunt_off_percent"] = percent((point.off_left - point.off_right) / difference)

        # DC check against the left terminal's AC conductance, in G and in G_on - G_off
        if point.dc_on is not None:
            found["dc_on_ppm"] = round(1e6 * (point.dc_on / point.on_left - 1), 3)
            found["dc_off_ppm"] = round(1e6 * (point.dc_off / point.off_left - 1), 3)
            if case.varied and point.on_left > point.off_left:
                found["dc_difference_percent"] = percent((point.dc_on - point.dc_off)
                                                         / (point.on_left - point.off_left) - 1)
            elif case.varied:
                found["dc_difference_percent"] = None

        if case.switch is None:
            on, off = conductances(branches(point.gds, resistance))
            found["network_on_ppm"] = round(1e6 * (point.on / on - 1), 3)
            found["network_off_ppm"] = round(1e6 * (point.off / off - 1), 3)
        else:
            found["switch_on"], found["switch_off"] = point.switch_on, point.switch_off
            found["ratio_on"] = significant(point.switch_on / known.mean)
            found["ratio_off"] = significant(known.mean / point.switch_off)
            found["ratio_on_strongest"] = significant(point.switch_on / float(point.gds.max()))
            found["ratio_off_weakest"] = significant(float(point.gds.min()) / point.switch_off)
        if case.group == "hand" and not case.spread:
            on, off = hand_values(case.array, point.gds, case.mean_ohm)
            found["hand_on_ppm"] = round(1e6 * (point.on / on - 1), 3)
            found["hand_off_ppm"] = round(1e6 * (point.off / off - 1), 3)
        if point.on < point.off:
            found["estimate"] = None
            return found
        estimated = estimate(point.on, point.off, case.array)
        found["estimate"] = {"g0": float(estimated.g0), "sigma": float(estimated.sigma),
                             "relative": float(estimated.sigma / estimated.g0),
                             "printed_g0": float(estimated.printed_g0)}
        if not case.varied:
            return found
        found["error_percent"] = {name: percent(value) for name, value in errors(estimated, known).items()}
        if resistance is not None:
            found["branch_error_percent"] = {name: percent(value)
                                             for name, value in errors(estimated, branch).items()}
        return found

    def summary(self, results):
        """Figures of every run, the switch and resistor comparisons against ideal runs, and the misses."""
        runs = [self.figures(case, point) for case, point in results]
        ideal = {(run["group"], run["array"], run["dut"], run["gate"]): run for run in runs
                 if run["switch"] is None and not run["mean_ohm"] and run["varied"]}
        switches = []
        for run in runs:
            if run["group"] == "switches" and run["switch"] is not None:
                switches.append(compare(run, ideal[("switches", run["array"], run["dut"], run["gate"])]))
        resistors = []
        for run in runs:
            if run["group"] == "resistors" and run["mean_ohm"]:
                resistors.append(compare(run, ideal[("resistors", run["array"], run["dut"], run["gate"])]))
        return {"runs": runs, "switches": switches, "resistors": resistors,
                "printed_uniform_percent": {text: percent(printed_uniform(size(text)))
                                            for text in self.config["estimators"]["arrays"]},
                "misses": misses(self.config, runs)}


def compare(run, reference):
    """Differences of a run from the ideal run without resistors at the same array, DUT type and gate voltage."""
    found = {"label": run["label"], "reference": reference["label"],
             "g_on_percent": percent(run["g_on"] / reference["g_on"] - 1),
             "g_off_percent": percent(run["g_off"] / reference["g_off"] - 1),
             "population_mean_percent": percent(run["population_mean"] / reference["population_mean"] - 1)}
    for key in ("dut", "switch", "mean_ohm", "spread_percent", "gate", "ratio_on", "ratio_off", "ratio_on_strongest",
                "ratio_off_weakest", "centre_on_mv", "centre_off_mv", "shunt_on_percent", "branch_relative",
                "population_relative"):
        if key in run:
            found[key] = run[key]
    if run["estimate"] is None or reference["estimate"] is None:
        found["sigma_percent"] = found["g0_percent"] = None
        return found
    for name in ("sigma", "g0", "relative"):
        found[f"{name}_percent"] = percent(run["estimate"][name] / reference["estimate"][name] - 1)
    found["relative"] = run["estimate"]["relative"]
    return found


def hand_values(array, gds, ohms):
    """G_on and G_off of a uniform array with resistors of ohms: m groups of n branches in series, and n chains of
    m branches in parallel. Both are n / (m (1/g + R))."""
    g = float(np.mean(gds))
    if np.ptp(gds) > 1e-6 * g:
        raise DmaError(f"DUT gds spans {np.ptp(gds):.3e} S in an array meant to be uniform")
    branch = 1.0 / (1.0 / g + ohms)
    on = 1.0 / (array.m / (array.n * branch))
    off = array.n / (array.m * (1.0 / g + ohms))
    return on, off


def printed_uniform(array):
    """Error of the printed equation (1) on a uniform array, g0 (n - 1/m) / (n - 1) against g0."""
    on, off = conductances(np.ones((array.n, array.m)))
    return printed(on, off, array) - 1.0


def bound(bounds, array, relative, name):
    """Bound in percent: the largest of the tabulated bounds up to the smallest tabulated relative deviation at or
    above the population's own, since a percentile of draws need not grow with the deviation."""
    if array not in bounds:
        raise DmaError(f"no bounds for the {array} array")
    table = bounds[array]
    for index, tabulated in enumerate(table["relative"]):
        if relative <= tabulated:
            return max(table[f"{name}_percent"][:index + 1])
    return None


def past(value, limit):
    """A figure outside its bound; a missing or non-finite figure is always outside."""
    return value is None or not abs(value) <= limit


def short(value, limit):
    """A ratio below its least value; a missing or non-finite ratio is always below."""
    return value is None or not value >= limit


def misses(config, runs):
    """Every gated figure of the runs that is out of its bound, as readable lines."""
    found = []
    measure, most = config["measure"], config["estimators"]["relative_most"]
    for run in runs:
        label = run["label"]
        ideal = run["switch"] is None

        # DC check and network of every run with ideal switches
        for state in ("on", "off"):
            key = f"dc_{state}_ppm"
            if ideal and past(run.get(key), measure["dc_ppm"]):
                found.append(f"{label}: DC check of G_{state} differs from AC by {run.get(key)} ppm, "
                             f"above {measure['dc_ppm']:g} ppm")
            key = f"network_{state}_ppm"
            if ideal and past(run.get(key), measure["network_ppm"]):
                found.append(f"{label}: G_{state} differs from the network of its branches by {run.get(key)} ppm, "
                             f"above {measure['network_ppm']:g} ppm")
        if ideal and run["varied"]:
            difference = run.get("dc_difference_percent")
            if difference is not None and not difference > -100:
                found.append(f"{label}: the DC check puts G_on at or below G_off")
            if past(difference, measure["dc_difference_percent"]):
                found.append(f"{label}: G_on - G_off of the DC check differs from AC by {difference}%, above "
                             f"{measure['dc_difference_percent']:g}%")

        # Estimators against the known population
        if run["group"] == "estimators":
            relative = run["population_relative"]
            if not relative <= most:
                found.append(f"{label}: population relative deviation {relative:.4f} is above the {most:g} of "
                             f"the estimator test")
            elif run["estimate"] is None:
                found.append(f"{label}: G_on {run['g_on']:.6e} lies below G_off {run['g_off']:.6e}")
            else:
                for name in BOUNDED:
                    limit = bound(config["bounds"], run["array"], relative, name)
                    error = run["error_percent"][name]
                    if limit is None or past(error, limit):
                        found.append(f"{label}: {name} error {error:+.4f}% against the known population is "
                                     f"outside the bound of {limit}%")

                # A DC check looser than the g0 bound could not back the g0 figure
                limit = bound(config["bounds"], run["array"], relative, "g0")
                for state in ("on", "off"):
                    error = run.get(f"dc_{state}_ppm")
                    if limit is not None and past(error, 1e4 * limit):
                        found.append(f"{label}: DC check of G_{state} differs from AC by {error} ppm, above the "
                                     f"g0 bound of {1e4 * limit:g} ppm")

        # Hand values and the study switch
        if run["group"] == "hand" and not run["spread_percent"]:
            for state in ("on", "off"):
                error = run.get(f"hand_{state}_ppm")
                if past(error, config["hand"]["ppm"]):
                    found.append(f"{label}: G_{state} differs from its hand value by {error} ppm, above "
                                 f"{config['hand']['ppm']:g} ppm")
        if run["switch"] == config["switches"]["kinds"][0]:
            ratio = config["switch"]["ratio"]
            for state in ("on", "off"):
                if short(run.get(f"ratio_{state}"), ratio):
                    found.append(f"{label}: switch {state} ratio {run.get(f'ratio_{state}')} to the mean DUT is "
                                 f"below {ratio:g}")
    return found


def named_types(config, path):
    """Key and name of every device type of the settings, each written n_ or p_ and a flavour."""
    found = [(f"{group}.dut", config[group]["dut"]) for group in ("estimators", "switches", "resistors", "hand")]
    found += [(f"switches.kinds[{index}]", kind) for index, kind in enumerate(config["switches"]["kinds"])]
    return checked_types(found, path)


def checked_types(found, path):
    found = list(found)
    for key, name in found:
        if not re.fullmatch(r"[np]_\w+", name):
            raise DmaError(f"{path}: {key}: device type {name!r} is not written n_ or p_ and a flavour, such as n_R")
    return found


# BOUNDS SECTION OF THE SETTINGS
MARKER = "# BOUNDS"


def recorded(config):
    """Bounds as dma-bounds writes them for the settings, read back as the settings file holds them."""
    return tomllib.loads(bounds_text(config, "dma-bounds"))["bounds"]


def bounds_text(config, command):
    """TOML of the estimator bounds of every estimator array at every relative deviation of bounds_run."""
    run = config["bounds_run"]
    lines = [MARKER, f"# Written by {command}.", "# Every line below is replaced on each run.", ""]
    for text in config["estimators"]["arrays"]:
        array = size(text)
        found = [bounds(array, relative, run["draws"], run["seed"], run["quantile"]) for relative in run["relative"]]
        lines.append(f'[bounds."{array.name}"]')
        lines.append(f"relative = [{', '.join(format(value, 'g') for value in run['relative'])}]")
        for key in [f"{name}_percent" for name in BOUNDED] + [f"{name}_p95_percent" for name in BOUNDED]:
            lines.append(f"{key} = [{', '.join(format(round(entry[key], 4), 'g') for entry in found)}]")
        lines.append("")
    return "\n".join(lines)


def with_bounds(text, block):
    """Settings text with everything after its BOUNDS line replaced by block."""
    lines = text.splitlines(keepends=True)
    for index, line in enumerate(lines):
        if line.rstrip() == MARKER:
            return "".join(lines[:index]) + block
    raise DmaError(f"the settings have no line '{MARKER}' after which the bounds are written")


# GATE-VOLTAGE STUDY
class Study:
    """Relative deviation against gate voltage on one array for several DUT types, with ideal and real switches,
    without and with drain-side resistors, beside the known population of every run."""

    def __init__(self, config, bench, path="the study settings"):
        self.config = config
        self.bench = bench
        self.path = str(path)
        self.check()

    def fail(self, key, error):
        raise DmaError(f"{self.path}: {key}: {error}") from None

    def check(self):
        """Refuse settings that only a later step would find wrong, before any ngspice run."""
        config = self.config
        try:
            self.array = size(config["array"])
        except DmaError as error:
            self.fail("array", error)
        for index, name in enumerate(config["duts"]):
            try:
                variation.sigma_vth(self.bench.scheme, self.bench.types[name].model, self.bench.config["dut_nfin"])
            except variation.VariationError as error:
                self.fail(f"duts[{index}]", error)
        for mean in config["mean_ohm"]:
            for spread in config["spread_percent"]:
                try:
                    resistances(0, Array(2, 2), mean, spread / 100)
                except DmaError as error:
                    self.fail("spread_percent", error)
        table = self.bench.device_table()
        low, high = table["gate"]
        for index, gate in enumerate(config["gate"]):
            if not low <= gate <= high:
                self.fail(f"gate[{index}]", f"{gate:g} V lies outside the gate axis of the device tables, {low:g} "
                                            f"to {high:g} V (table.gate of {self.bench.config['devices']})")

        # Both checked points must be runs of the study
        for group in ("table_check", "hand"):
            point = config[group]
            if point["dut"] not in config["duts"]:
                self.fail(f"{group}.dut", f"{point['dut']} is not one of duts")
            if point["gate"] not in config["gate"]:
                self.fail(f"{group}.gate", f"{point['gate']:g} V is not one of gate")
        hand = config["hand"]
        if hand["mean_ohm"] not in config["mean_ohm"] or hand["spread_percent"] not in config["spread_percent"]:
            self.fail("hand", f"{hand['mean_ohm']:g} Ohm at {hand['spread_percent']:g}% is not a resistor case "
                              f"of the study")
        if self.array.name not in self.bench.config.get("bounds", {}):
            self.fail("array", f"the hand point is bound by the residual bound of the {self.array.name} array, "
                               f"which {self.bench.path} does not hold")

        needed = len({case.run for case in self.cases()})
        if needed > config["budget"]["study"]:
            self.fail("budget.study", f"is {config['budget']['study']}, but the study needs {needed} ngspice runs")

    def resistor_cases(self):
        """(mean ohms, spread) of each case, the first without resistors."""
        return [(0.0, 0.0)] + [(mean, spread / 100) for mean in self.config["mean_ohm"]
                               for spread in self.config["spread_percent"]]

    def cases(self):
        return [Case("study", self.array, dut, gate, switch, mean, spread)
                for dut in self.config["duts"] for gate in self.config["gate"]
                for switch in [None] + self.config["switches"] for mean, spread in self.resistor_cases()]

    def run(self):
        """Every case with its point; runs with ideal switches make the DC check."""
        cases = self.cases()
        span = self.bench.config["measure"]["dc_mv"] * 1e-3
        values = self.bench.runner.run("study", map(self.bench.job, cases))
        return [(case, read(found, case.array, span if case.switch is None else None, case.label))
                for case, found in zip(cases, values)]

    # FIGURES
    def summary(self, results, table):
        """Figures of every run, the switch and resistor changes, the two checked points and the misses."""
        runs = [self.bench.figures(case, point) for case, point in results]
        for run in runs:
            run["g0_r"] = significant(run["population_mean"] * run["mean_ohm"]) if run["mean_ohm"] else 0.0
        plain = {(run["dut"], run["gate"], run["switch"]): run for run in runs if not run["mean_ohm"]}
        switches = [compare(run, plain[(run["dut"], run["gate"], None)]) for run in runs
                    if run["switch"] is not None and not run["mean_ohm"]]
        resistors = [compare(run, plain[(run["dut"], run["gate"], run["switch"])]) for run in runs
                     if run["mean_ohm"]]
        points = {case.run: point for case, point in results}
        checked = self.table_point(points, table)
        hand = self.hand_point(runs, points)
        return {"runs": runs, "switches": switches, "resistors": resistors, "table_check": checked, "hand": hand,
                "misses": misses(self.bench.config, runs) + study_misses(self.config, checked, hand)}

    def check_table(self, table):
        """Refuse a device table of another model than the checked point's DUT, before any run."""
        model = self.bench.types[self.config["table_check"]["dut"]].model
        if table.model != model:
            self.fail("table_check", f"the device table holds {table.model}, not {model}")

    def table_point(self, points, table):
        """Population of the checked point from the device table at each DUT's own draw, against the run's."""
        point = self.config["table_check"]
        case = Case("study", self.array, point["dut"], point["gate"], None)
        kind = self.bench.types[case.dut]
        found = draws(self.bench.scheme, self.array, kind.model, self.bench.config["dut_nfin"])
        grid = [[found[dut_name(row, column)] for column in range(1, self.array.m + 1)]
                for row in range(1, self.array.n + 1)]
        shift = np.array([[draw.dvth for draw in row] for row in grid])
        length = self.bench.length + np.array([[draw.dl for draw in row] for row in grid])
        return table_figures(table, kind.polarity, case.gate, shift, length, points[case.run].gds, case.label)

    def hand_point(self, runs, points):
        """Change of the estimated relative deviation by the resistors of the hand point, against the first-order
        change of the residual deviation that the estimator sees."""
        point = self.config["hand"]
        spread = point["spread_percent"] / 100
        plain = Case("study", self.array, point["dut"], point["gate"], None)
        loaded = Case("study", self.array, point["dut"], point["gate"], None, point["mean_ohm"], spread)
        found = {run["label"]: run for run in runs}
        before, after = found[plain.label], found[loaded.label]
        if before["estimate"] is None or after["estimate"] is None:
            raise DmaError(f"{after['label']}: the hand point has no estimate")
        limit = bound(self.bench.config["bounds"], self.array.name, before["population_relative"], "interaction")
        return {**hand_change(points[loaded.run].gds, self.bench.resistance(loaded), point["mean_ohm"],
                              before["estimate"]["relative"], after["estimate"]["relative"]),
                "label": after["label"], "reference": before["label"], "dut_relative": before["population_relative"],
                "bound_points": None if limit is None else round(2 * limit, 4)}


def hand_change(gds, resistance, ohms, before, after):
    """First order: a branch g / (1 + g R) with g = g0 (1 + d) and R = R0 (1 + e) deviates from its mean by
    (d - x e) / (1 + x) with x = g0 R0, so the resistors change the residual deviation by
    sqrt(1 + (x^2 var(e) - 2 x cov(d, e)) / var(d)) / (1 + x) - 1, all over the residuals of rows and columns.
    The estimate changes from before to after."""
    gds = np.asarray(gds, float)
    mean = float(gds.mean())
    deviation, share = residual(gds / mean - 1), residual(np.asarray(resistance, float) / ohms - 1)
    product = mean * ohms
    spread, cross = float((deviation**2).sum()), float((deviation * share).sum())
    expected = math.sqrt(1 + (product**2 * float((share**2).sum()) - 2 * product * cross) / spread) / (1 + product)
    measured = after / before
    return {"g0_r": significant(product), "hand_percent": percent(expected - 1),
            "measured_percent": percent(measured - 1), "difference_points": round(100 * (measured - expected), 4)}


def table_figures(table, polarity, gate, shift, length, gds, label):
    """Mean and relative deviation of the gds at Vds = 0 from the table, at Vgs = Vg - dVth in the DUT's sense
    and its drawn length, against those of the printed gds."""
    found = table.evaluate(polarity * (gate - np.asarray(shift)), 0.0, length)["did_dvds"]
    tabled, printed_population = population(found), population(gds)
    each = (np.asarray(gds) / found - 1).ravel()
    return {"label": label, "dut_model": table.model, "gate": gate,
            "largest_percent": percent(each[np.argmax(np.abs(each))]),
            "table_mean": float(tabled.mean), "run_mean": float(printed_population.mean),
            "table_relative": float(tabled.relative), "run_relative": float(printed_population.relative),
            "mean_percent": percent(printed_population.mean / tabled.mean - 1),
            "relative_percent": percent(printed_population.relative / tabled.relative - 1)}


def study_misses(config, checked, hand):
    found = []
    limit = config["table_check"]["percent"]
    for name, text in (("mean", "the population mean of"), ("relative", "the population relative deviation of"),
                       ("largest", "the DUT furthest from the device table in")):
        value = checked.get(f"{name}_percent")
        if past(value, limit):
            found.append(f"{checked['label']}: {text} the printed gds differs from the device table by {value}%, "
                         f"above {limit:g}%")
    limit = hand.get("bound_points")
    value = hand.get("difference_points")
    if limit is None or past(value, limit):
        found.append(f"{hand['label']}: the resistors change the estimated relative deviation by "
                     f"{hand.get('measured_percent')}% against {hand.get('hand_percent')}% by hand, "
                     f"{value} points apart, outside the bound of {limit} points")
    return found
