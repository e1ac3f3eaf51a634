import math
import numbers
import re
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import settings

CONFIG = Path(__file__).resolve().parent.parent / "config"

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.I)
PARAMETER = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([^\s=]+)")


class VariationError(Exception):
    pass


# SCHEME
@dataclass(frozen=True)
class Scheme:
    seed: int
    sigma_vth_mv: dict  # model name -> sigma of one fin in mV
    sigma_l_nm: float
    path: str = ""      # file the values came from, for messages

    def __post_init__(self):
        where = self.path or "variation scheme"
        if not whole(self.seed) or self.seed < 0:
            raise VariationError(f"{where}: seed must be a whole number of at least 0, not {self.seed!r}")
        if not isinstance(self.sigma_vth_mv, dict) or not self.sigma_vth_mv:
            raise VariationError(f"{where}: sigma_vth_mv_per_fin must give a sigma for at least one model")
        for model, sigma in self.sigma_vth_mv.items():
            if not positive(sigma):
                raise VariationError(f"{where}: sigma_vth_mv_per_fin.{model} must be above 0, not {sigma!r}")
        if not positive(self.sigma_l_nm):
            raise VariationError(f"{where}: length.sigma_nm must be above 0, not {self.sigma_l_nm!r}")


def load(path=CONFIG / "variation.toml"):
    data = settings.read(path, "variation")
    sigmas = {model: float(value) for model, value in data["sigma_vth_mv_per_fin"].items()}
    return Scheme(data["seed"], sigmas, float(data["length"]["sigma_nm"]), str(path))


def whole(value):
    return isinstance(value, numbers.Integral) and not isinstance(value, bool)


def positive(value):
    return (isinstance(value, numbers.Real) and not isinstance(value, bool)
            and math.isfinite(value) and value > 0)


# DRAWS
@dataclass(frozen=True)
class Draw:
    dvth: float  # V
    dl: float    # m


def generator(seed, name):
    if not whole(seed) or seed < 0:
        raise VariationError(f"seed must be a whole number of at least 0, not {seed!r}")
    return np.random.Generator(np.random.PCG64([seed, zlib.crc32(name.encode("utf-8"))]))


def sigma_vth(scheme, model, nfin):
    """Threshold sigma in volts of a device of nfin fins."""
    if model not in scheme.sigma_vth_mv:
        raise VariationError(f"{scheme.path or 'variation scheme'}: sigma_vth_mv_per_fin has no entry for model "
                             f"{model} (it gives {', '.join(scheme.sigma_vth_mv)})")
    if not whole(nfin) or nfin < 1:
        raise VariationError(f"nfin must be a whole number of at least 1, not {nfin!r}")
    return scheme.sigma_vth_mv[model] * 1e-3 / math.sqrt(nfin)


def draw(scheme, name, model, nfin):
    sigma = sigma_vth(scheme, model, nfin)
    first, second = generator(scheme.seed, name).standard_normal(2)
    return Draw(float(sigma * first), float(scheme.sigma_l_nm * 1e-9 * second))


def draw_name(device_name, index, instance=""):
    """Name such as x3/M2/17 for device NM2 of instance x3 in sample 17."""
    if not isinstance(device_name, str) or device_name[:1] not in ("N", "n") or len(device_name) < 2:
        raise VariationError(f"device name '{device_name}' does not start with N")
    if not whole(index) or index < 0:
        raise VariationError(f"sample index must be a whole number of at least 0, not {index!r}")
    parts = [instance] if instance else []
    return "/".join(parts + [device_name[1:], str(index)])


def distinct(names):
    """Refuse a set of draw names in which two share a CRC32 and so would share a draw.

    A 32-bit checksum collides among a few times 10^5 names (x0/M4/2019 and x21/M0/14 do), so every run that
    draws for many instances and samples checks its names here.
    """
    seen = {}
    for name in names:
        checksum = zlib.crc32(name.encode("utf-8"))
        other = seen.setdefault(checksum, name)
        if other != name:
            raise VariationError(f"draw names {other} and {name} share the CRC32 {checksum:08x}, so they would "
                                 f"share a draw")


def sample(scheme, netlist, index, instance=""):
    found = devices(netlist)
    names = [draw_name(device.name, index, instance) for device in found]
    distinct(names)
    return {device.name: draw(scheme, name, device.model, device.nfin) for device, name in zip(found, names)}


# NETLIST DEVICES
@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    length: float  # m
    nfin: int


@dataclass(frozen=True)
class Spans:
    gate: tuple
    length: tuple


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALES[match.group(2).lower()] if match.group(2) else float(match.group(1))


def parse_device(line):
    """Device of one N line, with the character spans of its gate node and its L value."""
    shown = line.strip()
    first = PARAMETER.search(line)
    start = first.start() if first else len(line)
    words = list(re.finditer(r"\S+", line[:start]))
    if len(words) != 6:
        raise VariationError(f"device line '{shown}' must give a name, four nodes and a model before its "
                             f"parameters, not {len(words)} words")
    rest = line[start:]
    if PARAMETER.sub("", rest).strip():
        raise VariationError(f"device line '{shown}' has parameters that cannot be read")

    found = {}
    for match in PARAMETER.finditer(rest):
        key = match.group(1).lower()
        if key in found:
            raise VariationError(f"device line '{shown}' gives {match.group(1)} twice")
        found[key] = (match.group(2), (start + match.start(2), start + match.end(2)))
    for key, label in (("l", "L"), ("nfin", "nfin")):
        if key not in found:
            raise VariationError(f"device line '{shown}' has no {label}")

    values = {}
    for key, label in (("l", "L"), ("nfin", "nfin")):
        try:
            values[key] = spice_number(found[key][0])
        except ValueError:
            raise VariationError(f"device line '{shown}': {label}={found[key][0]} is not a number") from None
    if not values["l"] > 0:
        raise VariationError(f"device line '{shown}': L must be above 0")
    if not (values["nfin"] >= 1 and values["nfin"].is_integer()):
        raise VariationError(f"device line '{shown}': nfin must be a whole number of at least 1")

    name, drain, gate, source, bulk, model = (word.group(0) for word in words)
    device = Device(name, drain, gate, source, bulk, model, values["l"], int(values["nfin"]))
    return device, Spans(words[2].span(), found["l"][1])


def device_lines(netlist):
    """Index, device and spans of every N line, in order."""
    found = []
    seen = set()
    for number, line in enumerate(netlist.splitlines(keepends=True)):
        if line[:1] not in ("N", "n"):
            continue
        device, spans = parse_device(line)
        # SPICE names are case-insensitive, so NM0 and nm0 are one device.
        if device.name.lower() in seen:
            raise VariationError(f"device {device.name} appears twice in the netlist")
        seen.add(device.name.lower())
        found.append((number, device, spans))
    return found


def devices(netlist):
    return [device for _, device, _ in device_lines(netlist)]


# MODEL POLARITY
def polarities(models_text):
    """Type of every .model card, +1 for an nfet and -1 for a pfet."""
    cards = []
    card = None
    for line in models_text.splitlines():
        stripped = line.strip()
        if re.match(r"\.model\s", stripped, re.I):
            card = [stripped]
            cards.append(card)
        elif stripped.startswith("+"):
            if card is not None:
                card.append(stripped[1:])
        elif stripped and not stripped.startswith("*"):
            card = None

    found = {}
    for card in cards:
        text = " ".join(re.sub(r"\s\$.*$", "", part) for part in card)
        words = text.split()
        if len(words) < 2:
            raise VariationError(f"model card '{card[0]}' has no name")
        name = words[1]
        match = re.search(r"(?<![\w.])type\s*=\s*([^\s=]+)", text, re.I)
        if not match:
            raise VariationError(f"model {name} has no type parameter")
        try:
            value = spice_number(match.group(1))
        except ValueError:
            value = None
        if value not in (1, -1):
            raise VariationError(f"model {name} has type = {match.group(1)}, not 1 or -1")
        if name in found and found[name] != int(value):
            raise VariationError(f"model {name} is given both type = 1 and type = -1")
        found[name] = int(value)
    return found


# APPLIED NETLIST
def apply(netlist, shifts, polarity):
    """Netlist with a series gate source and a new L on every device named in shifts."""
    located = device_lines(netlist)
    known = {device.name for _, device, _ in located}
    strangers = [name for name in shifts if name not in known]
    if strangers:
        raise VariationError(f"no device {', '.join(strangers)} in the netlist (it has {', '.join(sorted(known))})")

    # ngspice folds names to lower case, so new names are checked against every word of the text in lower case.
    taken = {word.lower() for word in re.findall(r"[^\s=()]+", netlist)}
    lines = netlist.splitlines(keepends=True)
    for number, device, spans in reversed(located):
        if device.name not in shifts:
            continue
        shift = shifts[device.name]
        if device.model not in polarity:
            raise VariationError(f"device {device.name}: model {device.model} has no type "
                                 f"(types are known for {', '.join(polarity) or 'no model'})")
        sign = polarity[device.model]
        if sign not in (1, -1):
            raise VariationError(f"model {device.model} has polarity {sign!r}, not 1 or -1")
        length = device.length + shift.dl
        if not length > 0:
            raise VariationError(f"device {device.name}: L of {device.length:g} m shifted by {shift.dl:g} m "
                                 f"is not above 0")

        node = fresh(f"vth_{device.name}", taken)
        source = fresh(f"Vvth_{device.name}", taken)
        line = lines[number]
        body = line.rstrip("\r\n")
        ending = line[len(body):]
        (gate_start, gate_end), (length_start, length_end) = spans.gate, spans.length
        body = (body[:gate_start] + node + body[gate_end:length_start]
                + format(length, ".10g") + body[length_end:])

        # The source drops sign * dvth from the old gate node to the new one.
        # An nfet gate is lowered by dvth and a pfet gate is raised by it.
        added = f"{source} {device.gate} {node} DC {format(sign * shift.dvth, '.10g')}"
        lines[number] = body + (ending or "\n") + added + ending
    return "".join(lines)


def fresh(base, taken):
    name = base
    count = 0
    while name.lower() in taken:
        count += 1
        name = f"{base}_{count}"
    taken.add(name.lower())
    return name
