import re
from dataclasses import dataclass, field
from pathlib import Path

from . import variation
from .variation import SCALES, VariationError

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)$", re.I)


class NetlistError(Exception):
    pass


def value(text, where):
    """A SPICE number with its scale suffix (20n, 0.7, 1.5meg); trailing unit letters after the suffix are
    ignored as SPICE does (10pF), and anything else is an error that names where it stands."""
    match = NUMBER.match(text.strip())
    if not match or (not match.group(2) and match.group(3).lower().startswith("e")):
        raise NetlistError(f"{where}: '{text}' is not a number")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALES.get(suffix, 1.0)


# ELEMENTS
@dataclass
class Source:
    name: str
    positive: str
    negative: str
    dc: float
    pwl: list                   # [(time, volts)] or None for a DC source
    where: str


@dataclass
class Passive:
    kind: str                   # r or c
    name: str
    nodes: tuple
    value: float
    where: str


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    length: float               # metres
    fins: int
    where: str


@dataclass
class Command:
    words: list                 # lower case, with the original text kept for meas lines
    text: str
    where: str


@dataclass
class Deck:
    title: str
    temp: float
    models: dict                # model name -> (file, where)
    sources: list = field(default_factory=list)
    passives: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    commands: list = field(default_factory=list)

    def source(self, name):
        for source in self.sources:
            if source.name == name:
                return source
        raise NetlistError(f"the deck has no voltage source {name}")


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list                 # (text, where)
    where: str


GROUND = "0"
DEVICE_KEYS = {"l", "nfin"}


class Rewritten(str):
    """Text of a job's file rewritten from a file of the kit, holding the kit file and the line of it on which each
    of its own lines starts. Any edit of the text gives a plain str, which is named by its own lines again."""

    def __new__(cls, text, source, numbers):
        made = super().__new__(cls, text)
        made.source = str(source)
        made.numbers = tuple(numbers)
        if len(made.numbers) != len(made.splitlines()):
            raise ValueError(f"{len(made.numbers)} line numbers of {source} for {len(made.splitlines())} lines")
        return made

    def __getnewargs__(self):
        return str(self), self.source, self.numbers


# READING
def logical_lines(text, name, first=1):
    """(text, where) of each line with + continuations joined, comments and blank lines dropped.

    The lines of a Rewritten text are named by its kit file and the kit line on which each starts.
    """
    def place(number):
        if isinstance(text, Rewritten):
            return f"{text.source}:{text.numbers[number - first]}"
        return f"{name}:{number}"

    found = []
    for number, raw in enumerate(text.splitlines(), first):
        line = raw.rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise NetlistError(f"{place(number)}: a continuation line with nothing before it")
            previous, where = found[-1]
            found[-1] = (previous + " " + stripped[1:].strip(), where)
            continue
        found.append((stripped, place(number)))
    return found


def include_path(words, where):
    if len(words) != 2:
        raise NetlistError(f"{where}: .include takes one file name")
    return words[1].strip("'\"")


def read(text, name="deck.sp", files=None, folder=None):
    """Deck of rendered text, reading .include files from the job's own files by name or from disk by path."""
    files = files or {}
    folder = Path(folder) if folder else None
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise NetlistError(f"{name}:1: the deck has no title line")
    title = lines[0].strip()
    deck = Deck(title, 27.0, {})
    subcircuits = {}
    top = []
    gathered = []

    def gather(body, label, first, depth):
        if depth > 8:
            raise NetlistError(f"{label}: includes nest deeper than 8 files")
        for line, where in logical_lines(body, label, first):
            words = line.split()
            keyword = words[0].lower()
            if keyword in (".include", ".inc"):
                wanted = include_path(words, where)
                if wanted in files:
                    gather(files[wanted], wanted, 1, depth + 1)
                    continue
                path = Path(wanted) if Path(wanted).is_absolute() or folder is None else folder / wanted
                try:
                    included = path.read_text()
                except (OSError, UnicodeDecodeError) as error:
                    raise NetlistError(f"{where}: cannot read the included file {wanted} "
                                       f"({getattr(error, 'strerror', None) or error})") from None
                gather(included, str(path), 1, depth + 1)
                continue
            gathered.append((line, where))

    gather("\n".join(lines[1:]), name, 2, 0)

    # CARDS
    control = False
    subcircuit = None
    for line, where in gathered:
        words = line.split()
        keyword = words[0].lower()
        if control:
            if keyword == ".endc":
                control = False
            else:
                deck.commands.append(Command([word.lower() for word in words], line, where))
            continue
        if keyword == ".control":
            control = True
        elif keyword == ".end":
            break
        elif keyword == ".subckt":
            if subcircuit is not None:
                raise NetlistError(f"{where}: .subckt inside the subcircuit {subcircuit.name}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            subcircuit = Subcircuit(words[1].lower(), [port.lower() for port in words[2:]], [], where)
        elif keyword == ".ends":
            if subcircuit is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            if subcircuit.name in subcircuits:
                raise NetlistError(f"{where}: subcircuit {subcircuit.name} is defined twice")
            subcircuits[subcircuit.name] = subcircuit
            subcircuit = None
        elif keyword == ".model":
            if len(words) < 3:
                raise NetlistError(f"{where}: .model needs a name and a type")
            deck.models[words[1].lower()] = where
        elif keyword == ".temp":
            if len(words) != 2:
                raise NetlistError(f"{where}: .temp takes one value")
            deck.temp = value(words[1], where)
        elif keyword.startswith("."):
            raise NetlistError(f"{where}: the solver does not take the card {words[0]}")
        elif subcircuit is not None:
            subcircuit.lines.append((line, where))
        else:
            top.append((line, where))
    if control:
        raise NetlistError(f"{name}: .control without .endc")
    if subcircuit is not None:
        raise NetlistError(f"{subcircuit.where}: subcircuit {subcircuit.name} has no .ends")

    for line, where in top:
        element(deck, line, where, "", {}, subcircuits, 0)
    for device in deck.devices:
        if device.model not in deck.models:
            raise NetlistError(f"{device.where}: model {device.model} is not defined in the deck or its includes")
    names = [item.name for group in (deck.sources, deck.passives, deck.devices) for item in group]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise NetlistError(f"{name}: elements {', '.join(doubled)} are defined twice")
    return deck


def element(deck, line, where, prefix, ports, subcircuits, depth):
    """Add one element line to the deck, flattening subcircuit calls with names prefixed by the instance path."""
    words = line.replace("(", " ( ").replace(")", " ) ").split()
    name = prefix + words[0].lower()
    kind = words[0][0].lower()

    def node(word):
        word = word.lower()
        if word in (GROUND, "gnd"):
            return GROUND
        return ports.get(word, prefix + word)

    if kind in "rc":
        if len(words) != 4:
            raise NetlistError(f"{where}: {words[0]} needs two nodes and a value")
        amount = value(words[3], where)
        if not amount > 0:
            raise NetlistError(f"{where}: {words[0]} has the value {words[3]}, which must be above 0")
        deck.passives.append(Passive(kind, name, (node(words[1]), node(words[2])), amount, where))
    elif kind == "v":
        deck.sources.append(source(words, name, node, where))
    elif kind == "n":
        for word in words[6:]:
            key, equals, _ = word.partition("=")
            if not equals or key.lower() not in DEVICE_KEYS:
                raise NetlistError(f"{where}: {words[0]} has the parameter '{word}'; the solver takes l and nfin")
        try:
            found, _ = variation.parse_device(line)
        except VariationError as error:
            raise NetlistError(f"{where}: {error}") from None
        nodes = (node(word) for word in (found.drain, found.gate, found.source, found.bulk))
        deck.devices.append(Device(name, *nodes, found.model.lower(), found.length, found.nfin, where))
    elif kind == "x":
        if depth >= 8:
            raise NetlistError(f"{where}: subcircuits nest deeper than 8 levels")
        called = words[-1].lower()
        if called not in subcircuits:
            raise NetlistError(f"{where}: subcircuit {words[-1]} is not defined")
        definition = subcircuits[called]
        connections = [node(word) for word in words[1:-1]]
        if len(connections) != len(definition.ports):
            raise NetlistError(f"{where}: {words[0]} connects {len(connections)} nodes to the "
                               f"{len(definition.ports)} ports of {definition.name}")
        inner = dict(zip(definition.ports, connections))
        for text, inner_where in definition.lines:
            element(deck, text, inner_where, name + ".", inner, subcircuits, depth + 1)
    else:
        raise NetlistError(f"{where}: the solver does not take the element {words[0]} (R, C, V, N and X only)")


def source(words, name, node, where):
    """V element with a DC value or a PWL list, as 'v1 a 0 0.7', 'v1 a 0 dc 0.7' or 'v1 a 0 pwl(0 0 1n 0.7)'."""
    if len(words) < 4:
        raise NetlistError(f"{where}: {words[0]} needs two nodes and a value")
    rest = words[3:]
    if rest[0].lower() == "dc":
        rest = rest[1:]
    if len(rest) == 1:
        return Source(name, node(words[1]), node(words[2]), value(rest[0], where), None, where)
    if rest[0].lower() == "pwl" and len(rest) >= 3 and rest[1] == "(" and rest[-1] == ")":
        points = pwl([word for word in rest[2:-1]], where)
        return Source(name, node(words[1]), node(words[2]), points[0][1], points, where)
    raise NetlistError(f"{where}: {words[0]} must hold a DC value or pwl(...), not '{' '.join(words[3:])}'")


def pwl(words, where):
    """Time and value pairs of a PWL list, in strictly increasing time from 0."""
    numbers = [value(word.strip(","), where) for word in words if word.strip(",")]
    if len(numbers) < 2 or len(numbers) % 2:
        raise NetlistError(f"{where}: a PWL list needs pairs of time and value")
    points = list(zip(numbers[0::2], numbers[1::2]))
    times = [time for time, _ in points]
    if times[0] != 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise NetlistError(f"{where}: PWL times must start at 0 and increase")
    return points
