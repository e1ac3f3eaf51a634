import functools
import math
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import variation
from .files import write_with
from .kit import KitError
from .spice import Job, render

BOLTZMANN_OVER_CHARGE = 8.617333262e-5     # V/K
CHARGES = ("qg", "qd", "qs")

# Terminal currents, each the current into that terminal, with the share of the channel current it carries
TERMINALS = ("d", "g", "s", "b")
TERMINAL_CURRENTS = tuple(f"i_{name}" for name in TERMINALS)
CHANNEL_SHARE = {"d": 1.0, "g": 0.0, "s": -1.0, "b": 0.0}
EXCHANGED = {"d": "s", "g": "g", "s": "d", "b": "b"}
REFERENCE_CURRENT = 1e-13       # A, below which the rest of a terminal current is held linearly


class DeviceError(Exception):
    pass


@dataclass(frozen=True)
class DeviceType:
    name: str           # n_R
    model: str          # nmos_rvt
    polarity: int       # +1 nfet, -1 pfet
    flavour: str


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


def axis(first, last, step):
    """Points from first to last in equal steps; the span must hold a whole number of steps."""
    if not step > 0:
        raise DeviceError(f"step {step:g} V must be above 0")
    count = (last - first) / step
    if count < 1 or abs(count - round(count)) > 1e-6:
        raise DeviceError(f"{first:g} to {last:g} V is not a whole number of {step:g} V steps")
    return np.round(first + step * np.arange(round(count) + 1), 9)


def types(kit, models_path, flavours):
    """The n and p device types of each flavour, with their polarity from the model cards."""
    polarity = variation.polarities(Path(models_path).read_text())
    found = []
    for flavour in flavours:
        for letter, sign in (("n", 1), ("p", -1)):
            model = kit.device_model(letter, flavour)
            if model not in polarity:
                raise DeviceError(f"{models_path} has no model {model} for the {letter}fet of flavour {flavour}")
            if polarity[model] != sign:
                raise DeviceError(f"{models_path}: {model} has type {polarity[model]}, expected {sign}")
            found.append(DeviceType(f"{letter}_{flavour}", model, sign, flavour))
    return found


# C1 CUBIC WEIGHTS
HERMITE = {}                    # grid bytes -> first node and 4 x 4 basis matrix of each interval


def hermite(grid):
    """First of the four nodes of each interval, and the matrix that takes the cubic Hermite basis at t to the
    weights of those nodes, with the node slopes of the three-point parabolas scaled by the interval width."""
    key = grid.tobytes()
    if key in HERMITE:
        return HERMITE[key]
    count = len(grid)
    starts = np.clip(np.arange(count - 1) - 1, 0, count - 4)
    matrices = np.zeros((count - 1, 4, 4))

    def slope(k, start):
        first = min(max(k - 1, 0), count - 3)
        a, b, c = grid[first], grid[first + 1], grid[first + 2]
        at = grid[k]
        row = np.zeros(4)
        for offset, coefficient in ((0, (2 * at - b - c) / ((a - b) * (a - c))),
                                    (1, (2 * at - a - c) / ((b - a) * (b - c))),
                                    (2, (2 * at - a - b) / ((c - a) * (c - b)))):
            row[first + offset - start] += coefficient
        return row

    for interval, start in enumerate(starts):
        width = grid[interval + 1] - grid[interval]
        matrices[interval, 0, interval - start] = 1.0
        matrices[interval, 1] = width * slope(interval, start)
        matrices[interval, 2, interval + 1 - start] = 1.0
        matrices[interval, 3] = width * slope(interval + 1, start)
    HERMITE[key] = (starts, matrices)
    return starts, matrices


def weights(grid, x):
    """Start of four nodes and the weights of value and slope at x of a cubic Hermite with three-point node slopes.

    Each node slope is the slope of the parabola through the node and its neighbours (one-sided at the ends),
    so neighbouring intervals share value and slope at every node and the interpolant is C1.
    """
    grid = np.asarray(grid, float)
    x = np.asarray(x, float)
    count = len(grid)
    if count < 4:
        raise DeviceError(f"an axis of {count} points is too short for cubic interpolation (at least 4)")
    interval = np.clip(np.searchsorted(grid, x, side="right") - 1, 0, count - 2)
    starts, matrices = hermite(grid)
    width = grid[interval + 1] - grid[interval]
    t = (x - grid[interval]) / width
    square, cube = t * t, t * t * t
    basis = np.stack((2 * cube - 3 * square + 1, cube - 2 * square + t, -2 * cube + 3 * square, cube - square), -1)
    slope = np.stack((6 * square - 6 * t, 3 * square - 4 * t + 1, 6 * t - 6 * square, 3 * square - 2 * t), -1)
    matrix = matrices[interval]
    value = np.einsum("...k,...kj->...j", basis, matrix)
    derivative = np.einsum("...k,...kj->...j", slope, matrix) / width[..., None]
    return starts[interval], value, derivative


@dataclass
class Stencil:
    """Flat table indices and per-axis weights of a set of points, shared by every table on the same axes."""
    index: np.ndarray             # [points..., 4 ** rank] into the flattened table
    values: list                  # per axis [points..., 4]
    slopes: list


def stencil(axes, points):
    return combine([weights(grid, point) for grid, point in zip(axes, points)], [len(grid) for grid in axes])


def combine(found, sizes):
    """Stencil of the per-axis weights of a set of points on a table of those sizes."""
    shape = np.broadcast_shapes(*(start.shape for start, _, _ in found))
    strides = [int(np.prod(sizes[dimension + 1:])) for dimension in range(len(sizes))]
    index = np.zeros(shape + (1,), dtype=np.int64)
    for (start, _, _), stride in zip(found, strides):
        corner = np.broadcast_to(start, shape)[..., None] + np.arange(4)
        index = (index[..., :, None] + stride * corner[..., None, :]).reshape(shape + (-1,))
    return Stencil(index, [np.broadcast_to(value, shape + (4,)) for _, value, _ in found],
                   [np.broadcast_to(slope, shape + (4,)) for _, _, slope in found])


def apply(found, values, slopes=()):
    """Value of a table at a stencil's points, and its slopes along the asked axes."""
    block = values.ravel()[found.index]
    rank = len(found.values)

    def contract(derived):
        result = block
        for dimension in reversed(range(rank)):
            factor = found.slopes[dimension] if dimension == derived else found.values[dimension]
            rows = result.reshape(result.shape[:-1] + (-1, 4))
            result = np.einsum("...ij,...j->...i", rows, factor)
            if not dimension:
                result = result[..., 0]
        return result

    return contract(None), [contract(dimension) for dimension in slopes]


def apply_stack(found, stack, slopes=()):
    """Values of tables stacked along a last axis, [..., quantity], at a stencil's points, with their slopes.

    The weights of the 4 ** rank nodes are formed whole for the value and each slope, so that one batched
    matrix product serves every quantity.
    """
    block = stack.reshape(-1, stack.shape[-1])[found.index]
    rank = len(found.values)
    shape = found.index.shape[:-1]

    def tensor(derived):
        result = np.ones(shape + (1,))
        for dimension in range(rank):
            factor = found.slopes[dimension] if dimension == derived else found.values[dimension]
            result = (result[..., :, None] * factor[..., None, :]).reshape(shape + (-1,))
        return result

    forms = np.stack([tensor(None)] + [tensor(dimension) for dimension in slopes], axis=-2)
    found_values = np.matmul(forms, block)
    return found_values[..., 0, :], [found_values[..., k, :] for k in range(1, 1 + len(slopes))]


def interpolate(axes, values, points, slopes=()):
    """Tensor-product C1 cubic of a table at points (one array an axis), with the slopes along the asked axes."""
    return apply(stencil(axes, points), values, slopes)


# LOOK-UP TABLE
@dataclass
class Table:
    """Channel current, terminal currents and terminal charges of one device type at nfin = 1, over length,
    gate and drain, with the bulk on the lower of source and drain.

    Voltages, currents and charges are held in the nfet sense: a pfet is tabled at -Vgs and -Vds, with -I and
    -Q, so both polarities share one code path. The gate axis is the midpoint gate voltage u = Vgs - Vds / 2,
    which exchanging source and drain leaves unchanged, and the drain axis is w = |Vds|. The table holds
    w >= 0 and one mirrored column at w = -step, made from the exchange, so the slopes at w = 0 are central
    differences and every quantity is C1 across Vds = 0.

    The channel current Id (BSIM-CMG's ids) is held as ln(Id / (1 - exp(-w / vt))), which is smooth through
    w = 0, where it is ln(gds vt), and keeps subthreshold points at their relative accuracy.

    Each terminal current I_x (x = d, g, s, b: BSIM-CMG's ideff, igtot, iseff and isub, the current into that
    terminal) is held as r_x = asinh((I_x - c_x Id) / reference), with c_x = +1, 0, -1, 0 and reference 1e-13 A.
    I_x - c_x Id is the rest of the terminal current beyond its share of the channel current: gate tunnelling,
    GIDL and junction current. Where the rest is far above the reference, r_x is close to a signed logarithm, so
    it keeps its relative accuracy over the nine decades up to the largest currents; below the reference r_x is
    linear in it, so it passes smoothly through zero, where a logarithm would need a step. The mirrored column
    takes r_d from r_s and r_s from r_d, like qd and qs, and r_g and r_b from the first drain step.
    """
    model: str
    polarity: int
    temp: float
    gate: np.ndarray              # midpoint gate voltage u
    drain: np.ndarray             # w, starting with the mirrored column
    lengths: np.ndarray           # metres
    log_current: np.ndarray       # [length, gate, drain]
    charges: dict                 # qg, qd, qs -> [length, gate, drain], coulomb
    terminal: dict                # d, g, s, b -> r_x [length, gate, drain]
    reference: float = REFERENCE_CURRENT    # A

    def axes(self):
        return [self.lengths, self.gate, self.drain]

    def inside(self, gate, drain, length, vgs, vds):
        # A NaN fails every comparison, so non-finite points are named outside explicitly
        outside = ((gate < self.gate[0] - 1e-9) | (gate > self.gate[-1] + 1e-9) | (drain > self.drain[-1] + 1e-9)
                   | (length < self.lengths[0] * (1 - 1e-9)) | (length > self.lengths[-1] * (1 + 1e-9))
                   | ~np.isfinite(gate) | ~np.isfinite(drain) | ~np.isfinite(length))
        if np.any(outside):
            where = tuple(np.argwhere(outside)[0])
            point = [float(np.broadcast_to(value, outside.shape)[where]) for value in (vgs, vds, length, gate)]
            raise DeviceError(f"{self.model}: {int(outside.sum())} points lie outside the table, the first at "
                              f"Vgs {point[0]:.4f} V, Vds {point[1]:.4f} V, L {point[2] * 1e9:.3f} nm, which is a "
                              f"midpoint gate of {point[3]:.4f} V in the nfet sense (table: midpoint gate "
                              f"{self.gate[0]:g} to {self.gate[-1]:g} V, |Vds| up to {self.drain[-1]:g} V, "
                              f"L {self.lengths[0] * 1e9:g} to {self.lengths[-1] * 1e9:g} nm)")

    @functools.cached_property
    def stacked(self):
        """Every held quantity side by side, [length, gate, drain, quantity], so that one gather serves all."""
        return np.stack([self.log_current] + [self.charges[name] for name in CHARGES]
                        + [self.terminal[name] for name in TERMINALS], axis=-1)

    def forward(self, gate, drain, length):
        """Current, charges and their slopes in u and w, at w >= 0 in the nfet sense."""
        vt = thermal_voltage(self.temp)
        found = [weights(grid, point) for grid, point in zip(self.axes(), (length, gate, drain))]
        values, (by_gate, by_drain) = apply_stack(combine(found, [len(grid) for grid in self.axes()]), self.stacked,
                                                  slopes=(1, 2))
        log, log_gate, log_drain = values[..., 0], by_gate[..., 0], by_drain[..., 0]
        scale = np.exp(log)
        factor = -np.expm1(-drain / vt)
        current = scale * factor
        result = {"id": current, "id_u": current * log_gate,
                  "id_w": current * log_drain + scale * np.exp(-drain / vt) / vt}
        for k, name in enumerate(CHARGES, 1):
            result[name], result[f"{name}_u"], result[f"{name}_w"] = values[..., k], by_gate[..., k], by_drain[..., k]

        # I_x = c_x Id + reference sinh(r_x)
        for k, name in enumerate(TERMINALS, 1 + len(CHARGES)):
            held, held_gate, held_drain = values[..., k], by_gate[..., k], by_drain[..., k]
            share, bend = CHANNEL_SHARE[name], self.reference * np.cosh(held)
            result[f"i_{name}"] = share * current + self.reference * np.sinh(held)
            result[f"i_{name}_u"] = share * result["id_u"] + bend * held_gate
            result[f"i_{name}_w"] = share * result["id_w"] + bend * held_drain
        return result

    def evaluate(self, vgs, vds, length, temp=None):
        """Currents, terminal charges and their slopes in Vgs and Vds at any sign of Vds, in real polarity.

        Keys: "id" the channel current into the drain, "i_d", "i_g", "i_s", "i_b" the current into each terminal
        (amperes), "qg", "qd", "qs" (coulomb), and for each of them "d<key>_dvgs" and "d<key>_dvds", such as
        "did_dvds" or "di_b_dvgs": the analytic slopes of the interpolant. With u = Vgs - Vds / 2, the slope in
        Vgs is the slope in u, and the slope in Vds is -1/2 of it plus the slope in w. Negative Vds in the nfet
        sense exchanges source and drain: u stays, w = -Vds, the channel current changes sign, and qd and qs,
        and i_d and i_s, change places.
        """
        if temp is not None and abs(temp - self.temp) > 0.01:
            raise DeviceError(f"{self.model}: the table is at {self.temp:g} C, not at the {temp:g} C asked")
        sign = self.polarity
        vgs, vds, length = np.broadcast_arrays(np.asarray(vgs, float), np.asarray(vds, float),
                                               np.asarray(length, float))
        gate, drain = sign * vgs - sign * vds / 2, sign * vds
        reverse = drain < 0
        width = np.abs(drain)
        self.inside(gate, width, length, vgs, vds)
        found = self.forward(gate, width, length)

        # Forward: d/dVgs = d/du, d/dVds = -d/du / 2 + d/dw. Reverse: w = -Vds, so d/dVds = -d/du / 2 - d/dw.
        result = {"id": np.where(reverse, -found["id"], found["id"]),
                  "did_dvgs": np.where(reverse, -found["id_u"], found["id_u"]),
                  "did_dvds": np.where(reverse, 0.5 * found["id_u"] + found["id_w"],
                                       -0.5 * found["id_u"] + found["id_w"])}
        pairs = [("qg", "qg"), ("qd", "qs"), ("qs", "qd")]
        pairs += [(f"i_{name}", f"i_{EXCHANGED[name]}") for name in TERMINALS]
        for name, exchanged in pairs:
            source = {key: np.where(reverse, found[f"{exchanged}{key}"], found[f"{name}{key}"])
                      for key in ("", "_u", "_w")}
            result[name] = source[""]
            result[f"d{name}_dvgs"] = source["_u"]
            result[f"d{name}_dvds"] = -0.5 * source["_u"] + np.where(reverse, -source["_w"], source["_w"])

        # A pfet reads the nfet-sense table at -V with currents and charges negated, so its slopes keep their sign
        if sign < 0:
            for name in ("id",) + CHARGES + tuple(f"i_{name}" for name in TERMINALS):
                result[name] = -result[name]
        return result

    def save(self, path):
        def write(temporary):
            np.savez(temporary, model=self.model, polarity=self.polarity, temp=self.temp, gate=self.gate,
                     drain=self.drain, lengths=self.lengths, log_current=self.log_current,
                     reference=self.reference,
                     **{name: self.charges[name] for name in CHARGES},
                     **{f"r_{name}": self.terminal[name] for name in TERMINALS})

        # The suffix ends in .npz, because numpy adds one to any other name
        return write_with(path, write, suffix=".part.npz")

    @classmethod
    def load(cls, path):
        try:
            with np.load(path) as data:
                terminal = [f"r_{name}" for name in TERMINALS] + ["reference"]
                if "log_current" in data.files and not set(terminal) <= set(data.files):
                    raise DeviceError(f"the device table {path} holds no terminal currents, an older form: build "
                                      f"the device tables again (python3 -m glimmerdelay devices)")
                return cls(str(data["model"]), int(data["polarity"]), float(data["temp"]), data["gate"],
                           data["drain"], data["lengths"], data["log_current"],
                           {name: data[name] for name in CHARGES},
                           {name: data[f"r_{name}"] for name in TERMINALS}, float(data["reference"]))
        except (OSError, KeyError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise DeviceError(f"cannot read the device table {path}: {error}") from None


def table_from_sweeps(device_type, temp, gate, drain, lengths, sweeps, reference=REFERENCE_CURRENT):
    """Table from one sweep per length over the midpoint gate u and w >= 0, each a dict of [u, w] arrays.

    The mirrored column at w = -step follows from the exchange of source and drain: qg, r_g and r_b stay, qd
    and qs change places, r_d and r_s change places, and ln(Id / (1 - exp(-w / vt))) falls by step / vt.
    """
    vt = thermal_voltage(temp)
    if drain[0] != 0:
        raise DeviceError(f"{device_type.model}: the drain axis must start at 0 V, not {drain[0]}")
    step = drain[1] - drain[0]
    shape = (len(lengths), len(gate), len(drain) + 1)
    log_current = np.empty(shape)
    charges = {name: np.empty(shape) for name in CHARGES}
    terminal = {name: np.empty(shape) for name in TERMINALS}
    for index, sweep in enumerate(sweeps):
        current = sweep["id"]
        if np.any(current[:, 1:] <= 0) or np.any(sweep["gds"][:, 0] <= 0):
            bad = int(np.sum(current[:, 1:] <= 0) + np.sum(sweep["gds"][:, 0] <= 0))
            raise DeviceError(f"{device_type.model} at L {lengths[index] * 1e9:g} nm: the channel current is not "
                              f"positive at Vds > 0, or gds is not positive at Vds = 0, at {bad} points")
        log_current[index, :, 1] = np.log(sweep["gds"][:, 0] * vt)
        log_current[index, :, 2:] = np.log(current[:, 1:] / -np.expm1(-drain[1:] / vt))
        log_current[index, :, 0] = log_current[index, :, 2] - step / vt
        for name, mirror in (("qg", "qg"), ("qd", "qs"), ("qs", "qd")):
            charges[name][index, :, 1:] = sweep[name]
            charges[name][index, :, 0] = sweep[mirror][:, 1]

        # The channel current as the table gives it at its nodes (ids at w > 0, 0 at w = 0), so that the nodes
        # give back the swept terminal currents
        channel = np.exp(log_current[index, :, 1:]) * -np.expm1(-drain / vt)
        for name in TERMINALS:
            rest = sweep[f"i_{name}"] - CHANNEL_SHARE[name] * channel
            terminal[name][index, :, 1:] = np.arcsinh(rest / reference)
        for name in TERMINALS:
            terminal[name][index, :, 0] = terminal[EXCHANGED[name]][index, :, 2]
    return Table(device_type.model, device_type.polarity, float(temp), np.asarray(gate, float),
                 np.concatenate([[-step], np.asarray(drain, float)]), np.asarray(lengths, float), log_current,
                 charges, terminal, float(reference))


# DECKS
def number(value):
    return f"{value:.9g}"


def sweep_text(sign, points):
    return f"{number(sign * points[0])} {number(sign * points[-1])} {number(sign * (points[1] - points[0]))}"


SWEPT = ("ids",) + CHARGES + ("gds",)
TERMINAL_VECTORS = {"d": "ideff", "g": "igtot", "s": "iseff", "b": "isub"}      # BSIM-CMG's terminal currents


def sweep_job(device_type, models, temp, instances, gate, drain, label, share=0.5):
    """Two-dimensional sweep of devices side by side, each instance (length in metres, nfin, bulk on 's' or 'd').

    With share 0.5 the gate axis is the midpoint gate voltage of a table, and with share 0 it is Vgs. Each device
    n<k> reaches its drain, gate, source and bulk through zero-volt sources vd<k>, vg<k>, vs<k> and vb<k>, and
    the deck saves their currents and the model's own terminal currents ideff, igtot, iseff and isub (see
    decks/device_sweep.sp for why the tables take the latter).
    """
    lines = []
    vectors = ["v(d)"]
    for index, (length, fins, bulk) in enumerate(instances, 1):
        lines += [f"vd{index} d d{index} 0", f"vg{index} g g{index} 0", f"vs{index} 0 s{index} 0",
                  f"vb{index} {dict(s='0', d='d')[bulk]} b{index} 0",
                  f"n{index} d{index} g{index} s{index} b{index} {device_type.model} L={number(length)} nfin={fins}"]
        vectors += [f"@n{index}[{name}]" for name in SWEPT + tuple(TERMINAL_VECTORS[name] for name in TERMINALS)]
        vectors += [f"i(v{name}{index})" for name in TERMINALS]
    text = render("device_sweep.sp", label=label, models=models, temp=number(temp), devices="\n".join(lines),
                  vectors=" ".join(vectors), share=number(share), gate=sweep_text(device_type.polarity, gate),
                  drain=sweep_text(device_type.polarity, drain))
    return Job(label, lambda scale: text, [], retry=False, data={"sweep.txt": (vectors, len(gate) * len(drain))})


def sweeps(device_type, values, count, gate, drain):
    """Arrays [gate, drain] in the nfet sense of each device of a sweep run, checked against the asked axes.

    Keys: id (BSIM-CMG's ids), qg, qd, qs, gds; i_d, i_g, i_s, i_b, the current into each terminal as the model
    gives it (ideff, igtot, iseff, isub); and meter_d, meter_g, meter_s, meter_b, the same currents read by the
    zero-volt sources on the terminals.
    """
    sign = device_type.polarity
    table = values["sweep.txt"].reshape(len(drain), len(gate), -1).transpose(1, 0, 2)
    if not (np.allclose(sign * table[:, :, 0], gate[:, None], atol=1e-9)
            and np.allclose(sign * table[:, :, 1], drain[None, :], atol=1e-9)):
        raise DeviceError(f"{device_type.model}: the swept voltages are not the asked axes")
    names = (("id",) + CHARGES + ("gds",) + tuple(f"i_{name}" for name in TERMINALS)
             + tuple(f"meter_{name}" for name in TERMINALS))
    found = []
    for index in range(count):
        columns = table[:, :, 2 + len(names) * index: 2 + len(names) * (index + 1)]
        found.append({name: (columns[:, :, k] if name == "gds" else sign * columns[:, :, k])
                      for k, name in enumerate(names)})
    return found


def device_netlist(device_type, length, shift=0.0):
    """Subcircuit dut of one single-fin device, its gate shifted by the variation scheme."""
    text = f".subckt dut d g s b\nN1 d g s b {device_type.model} L={number(length)} nfin=1\n.ends\n"
    if shift:
        text = variation.apply(text, {"N1": variation.Draw(shift, 0.0)}, {device_type.model: device_type.polarity})
    return text


CURRENT = "@n.xdut.n1[ids]"
THRESHOLD = "@n.xdut.n1[vth]"


def curve_axes(curves):
    """Gate points of the Id-Vg curves, and drain points and gate voltages of the Id-Vd family."""
    found = []
    for key in ("gate", "drain", "family"):
        try:
            found.append(axis(*curves[key], curves[f"{key}_step"]))
        except DeviceError as error:
            raise DeviceError(f"curves.{key}: {error}") from None
    return tuple(found)


def curves_job(device_type, models, temp, length, curves, shift=0.0):
    """Id-Vg at the linear and saturated drain voltages, the Id-Vd family and the model's own threshold."""
    sign = device_type.polarity
    gate, drain, family = curve_axes(curves)
    label = f"{device_type.name}/curves/{shift * 1e3:+g}mV"
    text = render("device_curves.sp", label=label, models=models, temp=number(temp),
                  linear=number(sign * curves["linear"]), saturated=number(sign * curves["saturated"]),
                  gate=sweep_text(sign, gate), drain=sweep_text(sign, drain), family=sweep_text(sign, family),
                  current=CURRENT, threshold=THRESHOLD)
    data = {"idvg_linear.txt": ([CURRENT], len(gate)), "idvg_saturated.txt": ([CURRENT], len(gate)),
            "idvd.txt": (["v(g)", CURRENT], len(drain) * len(family))}
    files = {"device.sp": device_netlist(device_type, length, shift)}
    return Job(label, lambda scale: text, [THRESHOLD], files=files, retry=False, data=data)


@dataclass
class Curves:
    gate: np.ndarray
    linear: np.ndarray            # Id at the linear drain voltage, nfet sense
    saturated: np.ndarray
    drain: np.ndarray
    family: np.ndarray
    output: np.ndarray            # [family gate, drain]
    model_threshold: float        # BSIM-CMG vth at the linear drain voltage, nfet sense


def read_curves(device_type, values, curves):
    sign = device_type.polarity
    gate, drain, family = curve_axes(curves)
    linear, saturated = values["idvg_linear.txt"], values["idvg_saturated.txt"]
    for table in (linear, saturated):
        if not np.allclose(sign * table[:, 0], gate, atol=1e-9):
            raise DeviceError(f"{device_type.model}: the Id-Vg gate voltages are not the asked axis")
    output = values["idvd.txt"].reshape(len(family), len(drain), 3)
    if not (np.allclose(sign * output[:, :, 0], drain[None, :], atol=1e-9)
            and np.allclose(sign * output[:, :, 1], family[:, None], atol=1e-9)):
        raise DeviceError(f"{device_type.model}: the Id-Vd voltages are not the asked axes")
    return Curves(gate, sign * linear[:, 1], sign * saturated[:, 1], drain, family, sign * output[:, :, 2],
                  sign * values[THRESHOLD.lower()])


# THRESHOLDS
def max_gm_threshold(gate, current, drain_voltage):
    """Linear extrapolation at the transconductance peak: Vg - Id / gm there, less half the drain voltage.

    The peak is refined by a parabola through the largest numerical gm and its two neighbours. A peak at
    either end of the sweep is refused, because the extrapolation would then rest on a clipped curve.
    """
    gate, current = np.asarray(gate, float), np.asarray(current, float)
    if len(gate) < 5 or len(gate) != len(current) or not np.all(np.isfinite(current)):
        raise DeviceError("an Id-Vg curve for the gm method needs at least 5 finite points")
    gm = np.gradient(current, gate)
    peak = int(np.argmax(gm))
    if peak < 2 or peak > len(gate) - 3:
        raise DeviceError(f"the transconductance peak lies at the end of the sweep ({gate[peak]:.3f} V)")
    left, middle, right = gm[peak - 1: peak + 2]
    bend = left - 2 * middle + right
    offset = 0.5 * (left - right) / bend if bend < 0 else 0.0
    step = gate[peak + 1] - gate[peak]
    at = gate[peak] + offset * step
    gm_peak = middle - 0.25 * (left - right) * offset
    current_peak = np.interp(at, gate, current)
    return float(at - current_peak / gm_peak - drain_voltage / 2)


def constant_current_threshold(gate, current, criterion):
    """Gate voltage where Id first reaches the criterion, interpolated in ln(Id) between sweep points."""
    gate, current = np.asarray(gate, float), np.asarray(current, float)
    if len(gate) < 2 or len(gate) != len(current) or not np.all(np.isfinite(current)):
        raise DeviceError("an Id-Vg curve for the constant-current method needs finite points")
    if not criterion > 0:
        raise DeviceError(f"the constant current must be above 0, not {criterion}")
    above = np.nonzero(current >= criterion)[0]
    if len(above) == 0 or above[0] == 0:
        where = "never reaches" if len(above) == 0 else "already exceeds at the first point"
        raise DeviceError(f"the Id-Vg curve {where} {criterion:.4g} A")
    index = int(above[0])
    low, high = current[index - 1], current[index]
    if low <= 0:
        raise DeviceError(f"the Id-Vg curve is not positive below {gate[index]:.3f} V")
    share = math.log(criterion / low) / math.log(high / low)
    return float(gate[index - 1] + share * (gate[index] - gate[index - 1]))


# BENCH
class Bench:
    """Sweeps, tables, playback, nfin scaling and thresholds of every device type of a configuration."""

    def __init__(self, config, kit, runner, scheme, path="the device settings"):
        self.config = config
        self.runner = runner
        self.scheme = scheme
        self.path = str(path)
        try:
            self.models = kit.models(config["process"])
        except KitError as error:
            self.fail("process", error)
        self.temp = float(config["temp"])
        self.types = []
        for index, flavour in enumerate(config["flavours"]):
            try:
                self.types += types(kit, self.models, [flavour])
            except (KitError, DeviceError) as error:
                self.fail(f"flavours[{index}]", error)
        self.nominal = config["length_nm"] * 1e-9
        self.check()

    def fail(self, key, problem):
        raise DeviceError(f"{self.path}: {key}: {problem}") from None

    def axis(self, key, first, last, step):
        try:
            return axis(first, last, step)
        except DeviceError as error:
            self.fail(key, error)

    def check(self):
        """Refuse settings that only a later step would find wrong, before any ngspice run."""
        table, playback = self.config["table"], self.config["playback"]
        if table["drain"][0] != 0:
            self.fail("table.drain", f"must start at 0 V, not {table['drain'][0]:g} V")
        for key, value in zip(("table.gate", "table.drain"), self.table_axes()):
            if len(value) < 4:
                self.fail(key, f"holds {len(value)} points, fewer than the 4 of a cubic")
        first, last = min(table["length_sigmas"]), max(table["length_sigmas"])
        outside = [sigma for sigma in playback["length_sigmas"] if not first <= sigma <= last]
        if outside:
            self.fail("playback.length_sigmas", f"{outside} lie outside the table's {first:g} to {last:g}")
        if min(self.lengths(table["length_sigmas"])) <= 0:
            self.fail("table.length_sigmas", "reach a gate length at or below 0")

        # Midpoint gate of the playback points: Vgs - Vds / 2 forward, Vgs + |Vds| / 2 reversed
        reach = playback["drain"]
        for key in ("drain", "edge_drain"):
            if playback[key] > table["drain"][1]:
                self.fail(f"playback.{key}", f"{playback[key]:g} V lies past table.drain")
        spans = (("playback.gate", playback["gate"][0] - reach / 2, playback["gate"][1]),
                 ("playback.reverse_gate", playback["reverse_gate"][0], playback["reverse_gate"][1] + reach / 2))
        for key, low, high in spans:
            if low < table["gate"][0] or high > table["gate"][1]:
                self.fail(key, f"playback points reach a midpoint gate of {low:g} to {high:g} V, outside "
                               f"table.gate")
        self.playback_axes()
        try:
            curve_axes(self.config["curves"])
        except DeviceError as error:
            raise DeviceError(f"{self.path}: {error}") from None
        self.scaling_axes()

        # Runs of each step: one a type, three playback sets, and the curves with and without the shift
        count = len(self.types)
        needed = {"tables": count, "playback": 3 * count, "scaling": count, "curves": 2 * count}
        for step, runs in needed.items():
            if runs > self.config["budget"][step]:
                self.fail(f"budget.{step}", f"is {self.config['budget'][step]}, but the bench needs {runs} ngspice "
                                            f"runs")

    def lengths(self, sigmas):
        return np.array([self.nominal + sigma * self.scheme.sigma_l_nm * 1e-9 for sigma in sigmas])

    def table_axes(self):
        table = self.config["table"]
        return (self.axis("table.gate", *table["gate"], table["step"]),
                self.axis("table.drain", *table["drain"], table["step"]))

    # TABLES
    def tables(self):
        gate, drain = self.table_axes()
        lengths = self.lengths(self.config["table"]["length_sigmas"])
        jobs = [sweep_job(kind, self.models, self.temp, [(length, 1, "s") for length in lengths], gate, drain,
                          f"{kind.name}/table") for kind in self.types]
        found = {}
        for kind, values in zip(self.types, self.runner.run("tables", jobs)):
            table = table_from_sweeps(kind, self.temp, gate, drain, lengths, sweeps(kind, values, len(lengths), gate,
                                                                                     drain))
            found[kind.name] = table
        return found

    # PLAYBACK
    def playback_axes(self):
        """Vgs and Vds half a table step off the grid, forward and with the drain below the source, and the
        midpoint gate across the table at small Vds."""
        step, playback = self.config["table"]["step"], self.config["playback"]

        def between(key, first, last):
            self.axis(key, first, last, step)
            return self.axis(key, first + step / 2, last - step / 2, step)

        drain = between("playback.drain", 0.0, playback["drain"])
        forward = (between("playback.gate", *playback["gate"]), drain)
        reverse = (between("playback.reverse_gate", *playback["reverse_gate"]), -drain)
        edge = (between("table.gate", *self.config["table"]["gate"]),
                between("playback.edge_drain", 0.0, playback["edge_drain"]))
        return forward, reverse, edge

    def playback(self, tables):
        """Largest error of each table against fresh sweeps off its grid: in Vgs and Vds forward and with source and
        drain exchanged, and over the midpoint gate at small drain voltage across the whole gate axis."""
        sets = self.playback_axes()
        lengths = self.lengths(self.config["playback"]["length_sigmas"])
        floor = self.config["playback"]["current_floor_fa"] * 1e-15
        shapes = (("playback", "s", 0.0, 1), ("playback_reverse", "d", 0.0, -1), ("playback_edge", "s", 0.5, 1))
        jobs = [sweep_job(kind, self.models, self.temp, [(length, 1, bulk) for length in lengths], gate, drain,
                          f"{kind.name}/{label}", share=share)
                for kind in self.types for (gate, drain), (label, bulk, share, _) in zip(sets, shapes)]
        values = iter(self.runner.run("playback", jobs))
        errors = {}
        for kind in self.types:
            worst, points = {}, {}
            for (gate, drain), (_, _, share, flip) in zip(sets, shapes):
                found = sweeps(kind, next(values), len(lengths), gate, drain)
                for length, sweep in zip(lengths, found):
                    vgs = gate[:, None] + share * drain[None, :]
                    at = {}
                    for name, error in playback_errors(tables[kind.name], kind, vgs, drain[None, :], length, sweep,
                                                       flip, floor, at).items():
                        if name not in worst or not error <= worst[name]:
                            points[name] = at.get(name)
                        worst[name] = worse(worst.get(name, 0.0), error)
            # Errors in percent, but the absolute errors below the floor in fA
            errors[kind.name] = {name: round(value if name.endswith("_fa") else 100 * value, 4)
                                 for name, value in worst.items()}
            errors[kind.name]["points"] = {name: point for name, point in points.items() if point}
        return errors

    # NFIN SCALING
    def scaling_axes(self):
        table, step = self.config["table"], self.config["scaling"]["step"]
        return (self.axis("scaling.step", *table["gate"], step), self.axis("scaling.step", *table["drain"], step))

    def scaling(self):
        gate, drain = self.scaling_axes()
        fins = self.config["scaling"]["nfin"]
        jobs = [sweep_job(kind, self.models, self.temp, [(self.nominal, count, "s") for count in fins], gate, drain,
                          f"{kind.name}/nfin") for kind in self.types]
        errors = {}
        for kind, values in zip(self.types, self.runner.run("scaling", jobs)):
            errors[kind.name] = {name: round(100 * value, 4)
                                 for name, value in scaling_errors(sweeps(kind, values, len(fins), gate, drain),
                                                                   fins).items()}
        return errors

    # THRESHOLDS
    def curves(self, shift=0.0):
        jobs = [curves_job(kind, self.models, self.temp, self.nominal, self.config["curves"], shift)
                for kind in self.types]
        return {kind.name: read_curves(kind, values, self.config["curves"])
                for kind, values in zip(self.types, self.runner.run("curves", jobs))}

    def thresholds(self, curves):
        return {name: thresholds(found, self.config) for name, found in curves.items()}


def worse(first, second):
    """The larger of two errors, NaN where either is NaN."""
    return float(np.maximum(first, second))


def playback_errors(table, kind, gate, drain, length, found, flip, floor, points=None):
    """At Vgs and Vds arrays of the sweep's [gate, drain] shape, in the nfet sense: relative error of the channel
    current at and above the floor current and the same below it; of each terminal current i_d, i_g, i_s, i_b
    the relative error at and above the floor and the absolute error in fA below it (key <name>_below_floor_fa,
    since a terminal current passes through zero, where a relative error means nothing); charge error over the
    largest charge of the sweep; and, where the sweep has them, the largest relative gap at and above the floor
    between the zero-volt sources' readings and the model's terminal currents (meter_gap, reported only).

    With source and drain exchanged (flip -1), BSIM-CMG prints the channel current of the exchanged device,
    so the current into the drain is its negative. The terminal currents are read at the terminals and need
    no flip. Where points is a dict, it receives for each current the point of its largest error at and above
    the floor, in real polarity.
    """
    sign = kind.polarity
    gate, drain = np.broadcast_arrays(gate, drain)
    predicted = table.evaluate(sign * gate, sign * drain, length)
    errors = {}
    for name, key, expected in (("current", "id", flip * found["id"]),
                                *((name, name, found[name]) for name in TERMINAL_CURRENTS)):
        value = sign * predicted[key]
        above = np.abs(expected) >= floor
        with np.errstate(divide="ignore", invalid="ignore"):
            error = np.abs(value - expected) / np.abs(expected)
        errors[name] = float(np.max(error[above], initial=0.0))
        if name == "current":
            errors["current_below_floor"] = float(np.max(error[~above], initial=0.0))
        else:
            errors[f"{name}_below_floor_fa"] = float(np.max(np.abs(value - expected)[~above], initial=0.0)) * 1e15
        if points is not None and np.any(above):
            where = np.unravel_index(np.argmax(np.where(above, np.nan_to_num(error, nan=np.inf), -1.0)),
                                     error.shape)
            points[name] = {"vgs": round(float(sign * gate[where]), 6), "vds": round(float(sign * drain[where]), 6),
                            "length_nm": round(float(np.broadcast_to(length, error.shape)[where]) * 1e9, 4),
                            "table": float(sign * value[where]), "ngspice": float(sign * expected[where])}
    for name in CHARGES:
        errors[name] = float(np.max(np.abs(sign * predicted[name] - found[name])) / np.max(np.abs(found[name])))

    # How far the zero-volt sources' readings lie from the model's terminal currents that the table holds
    if all(f"meter_{name}" in found for name in TERMINALS):
        gap = 0.0
        for name in TERMINALS:
            model, meter = found[f"i_{name}"], found[f"meter_{name}"]
            above = np.abs(model) >= floor
            gap = worse(gap, np.max(np.abs(meter[above] - model[above]) / np.abs(model[above]), initial=0.0))
        errors["meter_gap"] = gap
    return errors


def scaling_errors(found, fins):
    """Largest departure of current and charges from proportion to nfin, against the first count."""
    base, first = found[0], fins[0]
    errors = {"current": 0.0, **{name: 0.0 for name in CHARGES}}
    for count, sweep in zip(fins[1:], found[1:]):
        ratio = first / count
        current = sweep["id"][:, 1:] * ratio / base["id"][:, 1:]
        errors["current"] = worse(errors["current"], np.max(np.abs(current - 1)))
        for name in CHARGES:
            spread = np.max(np.abs(base[name]))
            errors[name] = worse(errors[name], np.max(np.abs(sweep[name] * ratio - base[name])) / spread)
    return errors


def criterion(config):
    """Constant current of one fin in amperes: the current per W/L times the fin width over the gate length."""
    threshold = config["threshold"]
    return threshold["current_na"] * 1e-9 * threshold["fin_width_nm"] / config["length_nm"]


def thresholds(curves, config):
    """Thresholds of one device in the nfet sense by each method, in volts."""
    current = criterion(config)
    return {
        "max_gm_linear": max_gm_threshold(curves.gate, curves.linear, config["curves"]["linear"]),
        "constant_current_linear": constant_current_threshold(curves.gate, curves.linear, current),
        "constant_current_saturated": constant_current_threshold(curves.gate, curves.saturated, current),
        "model_linear": curves.model_threshold,
    }


# MISSES
METHODS = ("max_gm_linear", "constant_current_linear", "constant_current_saturated")


def misses(config, found, shifted, playback, scaling):
    """Every figure of the bench past its bound, as text naming the device type.

    Each gate is written so that a NaN figure fails it.
    """
    problems = []
    bounds = config["playback"]
    for name, errors in playback.items():
        if not errors["current"] <= bounds["current_percent"]:
            problems.append(f"{name}: table current is {errors['current']:g}% off ngspice at a playback point "
                            f"of at least {bounds['current_floor_fa']:g} fA, above {bounds['current_percent']:g}%")
        for current in TERMINAL_CURRENTS:
            if not errors[current] <= bounds["current_percent"]:
                point = errors.get("points", {}).get(current)
                at = (f" (Vgs {point['vgs']:g} V, Vds {point['vds']:g} V, L {point['length_nm']:g} nm: "
                      f"{point['table']:.4g} A against {point['ngspice']:.4g} A)") if point else ""
                problems.append(f"{name}: table terminal current {current} is {errors[current]:g}% off ngspice at "
                                f"a playback point of at least {bounds['current_floor_fa']:g} fA{at}, above "
                                f"{bounds['current_percent']:g}%")
        for charge in CHARGES:
            if not errors[charge] <= bounds["charge_percent"]:
                problems.append(f"{name}: table {charge} is {errors[charge]:g}% off ngspice at a playback point, "
                                f"above {bounds['charge_percent']:g}%")
    for name, errors in scaling.items():
        for quantity, error in errors.items():
            if not error <= config["scaling"]["percent"]:
                problems.append(f"{name}: {quantity} departs {error:g}% from proportion to nfin, "
                                f"above {config['scaling']['percent']:g}%")
    shift, divisor = config["shift"], config["threshold"]["model_divisor"]
    for name, values in found.items():
        for method in METHODS:
            moved = (shifted[name][method] - values[method]) * 1e3
            if not abs(moved - shift["mv"]) <= shift["tolerance_mv"]:
                problems.append(f"{name}: a {shift['mv']:g} mV shift moves the {method} threshold by "
                                f"{moved:.2f} mV")

        # Strictly inside, so that with a divisor of 3 twice, half and the negative of a passing threshold fail
        threshold, model = values["constant_current_linear"], values["model_linear"]
        if not abs(threshold - model) < model / divisor:
            problems.append(f"{name}: constant-current threshold {threshold:.4f} V is "
                            f"{(threshold - model) * 1e3:.1f} mV from the model's vth {model:.4f} V, not within "
                            f"the model's vth over {divisor:g}")
    return problems
