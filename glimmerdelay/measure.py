import math
import re
import struct
from dataclasses import dataclass

import numpy

VECTOR = re.compile(r"^([vi])\(([^\s(),=]+)\)$", re.I)
COUNT = re.compile(r"^[1-9]\d*$")
NUMBER = re.compile(r"^(-?)(\d*)(?:\.(\d*))?(?:e([+-]?\d+)|(meg|mil|[tgkmunpfa])?[a-z]*)$", re.I)
SCALES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "mil": -6, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}
SENSES = ("rise", "fall", "cross")
CLOSE_ULPS = 100            # ngspice's AlmostEqualUlps limit for time steps and window edges


class MeasureError(Exception):
    pass


@dataclass
class Waveform:
    time: numpy.ndarray
    vectors: dict


@dataclass
class Crossing:
    vector: str
    level: float
    sense: str                  # rise, fall or cross
    count: int | None           # None for last
    delay: float = 0.0          # td
    start: float = 0.0          # from
    stop: float | None = None   # to


@dataclass
class Measure:
    name: str
    kind: str                   # trig, when, find, integ or avg
    where: str
    crossings: tuple = ()       # trig and targ, or the one of when
    vector: str = ""
    at: float = 0.0
    start: float = 0.0
    stop: float | None = None


# PARSING

def parse(text, where):
    words = text.split()
    if len(words) < 5 or words[0].lower() != "meas":
        raise MeasureError(f"{where}: not a meas line: '{text.strip()}'")
    if words[1].lower() != "tran":
        raise MeasureError(f"{where}: analysis '{words[1]}' is not supported, only tran")
    name, kind, rest = words[2].lower(), words[3].lower(), words[4:]

    if kind == "trig":
        lower = [word.lower() for word in rest]
        if lower.count("targ") != 1:
            raise MeasureError(f"{where}: trig needs exactly one targ")
        split = lower.index("targ")
        trig = clause(rest[:split], ("val", "td", "from", "to"), where, "trig")
        targ = clause(rest[split + 1:], ("val", "from", "to"), where, "targ")

        # A clause without from (or with from=0) takes the from of the other clause, as in ngspice
        if trig.start == 0:
            trig.start = targ.start
        elif targ.start == 0:
            targ.start = trig.start
        return Measure(name, kind, where, crossings=(trig, targ))

    if kind == "when":
        vector, equals, level = rest[0].partition("=")
        if not equals:
            raise MeasureError(f"{where}: when needs v(NODE)=VALUE, not '{rest[0]}'")
        item = clause([vector, f"val={level}"] + rest[1:], ("val", "from", "to"), where, "when")
        item.level = number(level, where, netlist=True)
        return Measure(name, kind, where, crossings=(item,))

    if kind in ("find", "integ", "avg"):
        vector = vector_name(rest[0], where)
        keys = ("at",) if kind == "find" else ("from", "to")
        pairs = settings(rest[1:], keys, where, kind)
        missing = [key for key in keys if key not in pairs]
        if missing:
            raise MeasureError(f"{where}: {kind} needs {' and '.join(key + '=' for key in missing)}")
        if kind == "find":
            return Measure(name, kind, where, vector=vector, at=time_value(pairs["at"], where))
        start, stop = window(pairs, where)
        return Measure(name, kind, where, vector=vector, start=start, stop=stop)

    raise MeasureError(f"{where}: unknown meas function '{words[3]}'")


def clause(words, keys, where, label):
    if not words:
        raise MeasureError(f"{where}: {label} names no vector")
    vector = vector_name(words[0], where)
    pairs = settings(words[1:], keys + SENSES, where, label)
    if "val" not in pairs:
        raise MeasureError(f"{where}: {label} needs val=")
    senses = [sense for sense in SENSES if sense in pairs]
    if len(senses) != 1:
        raise MeasureError(f"{where}: {label} needs exactly one of rise=, fall= and cross=")
    sense = senses[0]
    count = pairs[sense].lower()
    if count != "last" and not COUNT.match(count):
        raise MeasureError(f"{where}: {label} {sense}={pairs[sense]} is neither a count from 1 nor last")
    start, stop = window(pairs, where)
    return Crossing(vector, number(pairs["val"], where), sense, None if count == "last" else int(count),
                    time_value(pairs.get("td", "0"), where), start, stop)


def settings(words, keys, where, label):
    pairs = {}
    for word in words:
        key, equals, text = word.partition("=")
        key = key.lower()
        if not equals or not text:
            raise MeasureError(f"{where}: {label} expects key=value, not '{word}'")
        if key not in keys:
            raise MeasureError(f"{where}: {label} does not take '{key}'")
        if key in pairs:
            raise MeasureError(f"{where}: {label} gives {key}= twice")
        pairs[key] = text
    return pairs


def window(pairs, where):
    start = time_value(pairs.get("from", "0"), where)
    stop = time_value(pairs["to"], where) if "to" in pairs else None

    # A zero or reversed window is refused, because ngspice reads to=0 as no upper limit
    if stop is not None and stop <= start:
        raise MeasureError(f"{where}: to={pairs['to']} is not after from={pairs.get('from', '0')}")
    return start, stop


def vector_name(text, where):
    if not VECTOR.match(text):
        raise MeasureError(f"{where}: '{text}' is not a vector such as v(y) or i(vdd)")
    return text.lower()


def number(text, where, netlist=False):
    """A number rounded exactly as ngspice rounds it, so that a sample equal to it compares as in ngspice.
    The level of when goes through the netlist reader, which joins all digits before one power of ten."""
    match = NUMBER.match(text)
    if not match or not (match.group(2) or match.group(3)):
        raise MeasureError(f"{where}: '{text}' is not a number")

    # ngspice evaluates a value holding a sign (1e-12, -0.1) as an expression and puts it back with 7 digits
    if "-" in text or "+" in text:
        match = NUMBER.match("%e" % reading(match, False))
    return reading(match, netlist)


def reading(match, netlist):
    sign, whole, fraction, exponent, scale = match.groups()
    scale = (scale or "").lower()
    power = int(exponent) if exponent else SCALES.get(scale, 0)
    factor = 25.4 if scale == "mil" else 1.0
    if netlist:
        result = digits(whole + (fraction or ""), netlist) * factor * 10.0 ** (power - len(fraction or ""))
    else:
        mantissa = digits(whole, netlist)
        if fraction is not None:
            mantissa += digits(fraction, netlist) * 10.0 ** -len(fraction)
        mantissa *= factor
        result = mantissa * 10.0 ** power if power else mantissa
    return -result if sign == "-" else result


def digits(text, netlist):
    total = 0.0
    for digit in text:
        # The netlist reader adds the character code and then takes off that of '0', which rounds apart
        # from the plain sum beyond 15 digits
        total = (10.0 * total + ord(digit)) - ord("0") if netlist else total * 10.0 + int(digit)
    return total


def time_value(text, where):
    time = number(text, where)
    if time < 0:
        raise MeasureError(f"{where}: time {text} is negative")
    return time


# EVALUATION

def evaluate(measure, waveform, steps=False):
    """The measure's value on a waveform, or None where it does not trigger. With steps, integ takes each sample as
    the mean over the step that ends at it, which is what backward Euler's source currents are."""
    time = numpy.asarray(waveform.time, dtype=float)
    if measure.kind in ("trig", "when"):
        found = [crossing(item, time, series(measure, waveform, item.vector)) for item in measure.crossings]
        if any(math.isnan(item) for item in found):
            return None
        return found[0] if measure.kind == "when" else found[1] - found[0]

    values = series(measure, waveform, measure.vector)
    if measure.kind == "find":
        result = sample(time, values, measure.at)
    elif measure.kind == "integ" and steps:
        result = step_integral(time, values, measure.start, measure.stop)
    elif measure.kind == "integ":
        result = integral(time, values, measure.start, measure.stop)
    else:
        result = average(time, values, measure.start, measure.stop)
    return None if math.isnan(result) else result


def series(measure, waveform, name):
    if name not in waveform.vectors:
        raise MeasureError(f"{measure.where}: the waveform has no vector {name}")
    values = numpy.asarray(waveform.vectors[name], dtype=float)
    if values.shape != numpy.shape(waveform.time):
        raise MeasureError(f"{measure.where}: {name} and time differ in length")
    return values


def bounds(time, start, stop):
    low = int(numpy.searchsorted(time, start, side="left"))
    high = len(time) if stop is None else int(numpy.searchsorted(time, stop, side="right"))
    return low, high


def divide(numerator, denominator):
    with numpy.errstate(divide="ignore", invalid="ignore"):
        return float(numpy.float64(numerator) / numpy.float64(denominator))


def crossing(item, time, values):
    low, high = bounds(time, max(item.delay, item.start), item.stop)
    times, levels = time[low:high].tolist(), values[low:high].tolist()
    level = item.level
    counts = dict.fromkeys(SENSES, 0)
    found = math.nan
    above = False

    for index in range(1, len(times)):
        current, previous = levels[index], levels[index - 1]

        # ngspice counts a crossing between the first two samples of the window but never records it as
        # the last one, and a count reached there takes its time from the next pair of samples
        if index == 1:
            above = current >= level
            if above and previous < level:
                counts["rise"] = counts["cross"] = 1
            elif not above and previous >= level:
                counts["fall"] = counts["cross"] = 1
            continue

        # A sample exactly at the level ends a rise or a fall
        sense = None
        if not above and current >= level:
            above, sense = True, "rise"
        elif above and current <= level:
            above, sense = False, "fall"
        if sense:
            counts[sense] += 1
            counts["cross"] += 1

        reached = item.count is not None and counts[item.sense] == item.count
        latest = item.count is None and sense and item.sense in (sense, "cross")
        if reached or latest:
            found = times[index - 1] + divide((level - previous) * (times[index] - times[index - 1]),
                                              current - previous)
            if reached:
                return found
    return found


def sample(time, values, at):
    index = max(int(numpy.searchsorted(time, at, side="left")), 1)
    if index >= len(time) or time[index - 1] > at:
        return math.nan
    return float(values[index - 1]) + divide((at - time[index - 1]) * (values[index] - values[index - 1]),
                                             time[index] - time[index - 1])


def interpolate(time, values, index, at):
    slope = float(values[index] - values[index - 1]) / float(time[index] - time[index - 1])
    return slope * at + (float(values[index - 1]) - slope * float(time[index - 1]))


def close(first, second):
    if first == second:
        return True
    ordered = []
    for value in (first, second):
        bits = struct.unpack("<q", struct.pack("<d", value))[0]
        ordered.append(bits if bits >= 0 else -(1 << 63) - bits)
    return abs(ordered[0] - ordered[1]) <= CLOSE_ULPS


def integral(time, values, start, stop):
    low, high = bounds(time, start, stop)
    xs, ys = time[low:high].tolist(), values[low:high].tolist()

    # Window edges
    if xs and start != 0 and low > 0 and not close(xs[0], start):
        xs[0], ys[0] = start, interpolate(time, values, low, start)
    if stop is not None and 0 < high < len(time):
        if close(time[high], stop):
            xs.append(float(time[high]))
            ys.append(float(values[high]))
        else:
            xs.append(stop)
            ys.append(interpolate(time, values, high, stop))

    # ngspice applies Simpson's 3/8 and 1/3 rules over runs of equal steps and the trapezoid elsewhere
    ys += [0.0, 0.0, 0.0]
    widths = [xs[index + 1] - xs[index] for index in range(len(xs) - 1)] + [0.0, 0.0]
    eighths = thirds = trapezoids = 0.0
    index = 0
    while index < len(xs) - 1:
        width = widths[index]
        if close(width, widths[index + 1]) and close(width, widths[index + 2]):
            eighths += 3 * width * (ys[index] + 3 * (ys[index + 1] + ys[index + 2]) + ys[index + 3]) / 8.0
            index += 3
        elif close(width, widths[index + 1]):
            thirds += width * (ys[index] + 4 * ys[index + 1] + ys[index + 2]) / 3.0
            index += 2
        else:
            trapezoids += width * (ys[index] + ys[index + 1]) / 2
            index += 1
    return eighths + thirds + trapezoids


def step_integral(time, values, start, stop):
    # Each step adds its closing sample times the part of it that lies inside the window
    edges = numpy.clip(time, start, time[-1] if stop is None else stop)
    return float(numpy.sum(values[1:] * numpy.diff(edges)))


def average(time, values, start, stop):
    low, high = bounds(time, start, stop)
    if low >= high:
        return 0.0
    times, levels = time[low:high].tolist(), values[low:high].tolist()
    area = sum(0.5 * (levels[index] + levels[index - 1]) * (times[index] - times[index - 1])
               for index in range(1, len(times)))
    span = sum(times[index] - times[index - 1] for index in range(1, len(times)))
    return divide(area, span)
