import itertools
import re
from dataclasses import dataclass
from graphlib import CycleError, TopologicalSorter

from .arcs import FunctionError, parse_function

TOKEN = re.compile(r"""(?P<space>\s+)|(?P<comment>//[^\n]*|/\*.*?\*/)
    |(?P<constant>\d*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)|(?P<number>\d+)
    |(?P<name>[A-Za-z_][A-Za-z0-9_$]*)|(?P<escaped>\\\S+)|(?P<symbol>[()\[\]:;,.{}#=])|(?P<other>.)""",
                   re.X | re.S)
LIMIT = 20                      # other inputs that sensitise will enumerate


class NetlistError(Exception):
    pass


@dataclass
class Cell:
    inputs: tuple
    output: str
    rows: tuple                 # input levels for which the output is 1


@dataclass
class Instance:
    name: str
    cell: str
    connections: dict           # pin -> net
    line: int


@dataclass
class Netlist:
    source: str
    module: str
    inputs: list                # bit names in declaration order
    outputs: list
    instances: dict             # name -> Instance
    cells: dict                 # cell name -> Cell, for the cells in use
    driver: dict                # net -> instance name; primary inputs are absent
    loads: dict                 # net -> [(instance name, pin)]
    order: list                 # instance names, each after the drivers of its inputs


@dataclass
class Stage:
    instance: str
    cell: str
    input: str
    output: str
    side: dict                  # other input pin -> level
    inverting: bool


@dataclass
class Sensitised:
    start: str
    vector: dict                # every other primary input -> level
    stages: tuple
    nets: tuple                 # start net, then the output net of each stage
    levels: tuple               # level of each path net with the start at 0

    def edges(self, start_edge):
        """Edge of every path net, start net first, for a rise or fall at the start."""
        if start_edge not in ("rise", "fall"):
            raise NetlistError(f"path from {self.start}: start edge '{start_edge}' is not rise or fall")
        return ["rise" if (level == 0) == (start_edge == "rise") else "fall" for level in self.levels]

    def start_edge(self, output_edge):
        """The start edge that moves the last path net in the given direction."""
        if output_edge not in ("rise", "fall"):
            raise NetlistError(f"path from {self.start}: output edge '{output_edge}' is not rise or fall")
        return "rise" if self.edges("rise")[-1] == output_edge else "fall"


def cell_model(name, description, source):
    for key in ("function", "output", "inputs"):
        if key not in description:
            raise NetlistError(f"{source}: cell {name} has no {key} in its description")
    inputs = tuple(description["inputs"])
    try:
        function = parse_function(description["function"])
        rows = tuple(levels for levels in itertools.product((0, 1), repeat=len(inputs))
                     if function(dict(zip(inputs, levels))))
    except FunctionError as error:
        raise NetlistError(f"{source}: cell {name}: {error}") from None
    return Cell(inputs, description["output"], rows)


def tokens(text, source):
    found, line = [], 1
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "other":
            raise NetlistError(f"{source}:{line}: unexpected '{match.group()}'")
        if kind not in ("space", "comment"):
            found.append((kind, match.group(), line))
        line += match.group().count("\n")
    found.append(("end", "end of file", max(1, len(text.splitlines()))))
    return found


def read_verilog(text, cells, source):
    """One flat module of named cell instances, as Yosys writes it after mapping."""
    stream = tokens(text, source)
    position = 0

    def fail(message, line=None):
        raise NetlistError(f"{source}:{line or stream[position][2]}: {message}")

    def peek():
        return stream[position][1]

    def take(kind=None, text=None):
        nonlocal position
        token = stream[position]
        if token[0] == "escaped":
            fail(f"escaped identifier {token[1]} is not supported")
        if (kind and token[0] != kind) or (text and token[1] != text):
            fail(f"expected {text or kind}, found '{token[1]}'")
        position += 1
        return token[1]

    def names(closing):
        found = [take("name")]
        while peek() == ",":
            take(text=",")
            found.append(take("name"))
        take(text=closing)
        return found

    def reference(instance, pin):
        kind, word, _ = stream[position]
        if kind in ("constant", "number"):
            fail(f"constant {word} on pin {pin} of {instance}")
        if word == "{":
            fail(f"concatenation on pin {pin} of {instance}")
        name = take("name")
        if name not in declared:
            fail(f"net {name} is not declared")
        if peek() != "[":
            if declared[name] != [name]:
                fail(f"bus {name} on pin {pin} of {instance} needs a bit select")
            return name
        take(text="[")
        bit = f"{name}[{take('number')}]"
        take(text="]")
        if bit not in declared[name]:
            fail(f"net {name} has no bit {bit}")
        return bit

    # MODULE HEADER
    if peek() != "module":
        fail("no module")
    take(text="module")
    module = take("name")
    take(text="(")
    ports = names(")")
    take(text=";")
    if len(set(ports)) != len(ports):
        fail(f"module {module} lists a port twice")

    # DECLARATIONS AND INSTANCES
    declared, directions, wires, lines = {}, {}, set(), {}
    inputs, outputs, instances, models = [], [], {}, {}
    while peek() != "endmodule":
        line = stream[position][2]
        keyword = take("name")
        if keyword in ("input", "output", "wire"):
            indices = None
            if peek() == "[":
                take(text="[")
                first = int(take("number"))
                take(text=":")
                last = int(take("number"))
                take(text="]")
                step = 1 if last >= first else -1
                indices = range(first, last + step, step)
            for name in names(";"):
                bits = [name] if indices is None else [f"{name}[{index}]" for index in indices]
                if name in declared and declared[name] != bits:
                    fail(f"net {name} is declared with two widths", line)
                if keyword == "wire":
                    if name in wires:
                        fail(f"wire {name} is declared twice", line)
                    wires.add(name)
                else:
                    if name in directions:
                        fail(f"port {name} is declared twice", line)
                    if name not in ports:
                        fail(f"{keyword} {name} is not in the port list of {module}", line)
                    directions[name] = keyword
                    (inputs if keyword == "input" else outputs).extend(bits)
                    lines.update(dict.fromkeys(bits, line))
                declared[name] = bits
        elif keyword in ("assign", "module", "inout"):
            fail(f"'{keyword}' is not supported", line)
        else:
            if keyword not in cells:
                fail(f"unknown cell {keyword}", line)
            if keyword not in models:
                models[keyword] = cell_model(keyword, cells[keyword], source)
            model = models[keyword]
            name = take("name")
            if name in instances:
                fail(f"instance {name} is declared twice", line)
            take(text="(")
            connections = {}
            while peek() != ")":
                if peek() != ".":
                    fail(f"positional connection on {name}; only named connections are read")
                take(text=".")
                pin = take("name")
                take(text="(")
                if peek() == ")":
                    fail(f"pin {pin} of {name} is unconnected")
                if pin not in model.inputs and pin != model.output:
                    fail(f"cell {keyword} has no pin {pin}")
                if pin in connections:
                    fail(f"pin {pin} of {name} is connected twice")
                connections[pin] = reference(name, pin)
                take(text=")")
                if peek() != ")":
                    take(text=",")
            take(text=")")
            take(text=";")
            for pin in (*model.inputs, model.output):
                if pin not in connections:
                    fail(f"pin {pin} of {name} is unconnected", line)
            instances[name] = Instance(name, keyword, connections, line)
    take(text="endmodule")
    if peek() == "module":
        fail("a second module; exactly one is read")
    if stream[position][0] != "end":
        fail(f"unexpected '{peek()}' after endmodule")
    for port in ports:
        if port not in directions:
            fail(f"port {port} of {module} has no input or output declaration", stream[position][2])

    # DRIVERS AND LOADS
    driver, loads = {}, {}
    for instance in instances.values():
        net = instance.connections[models[instance.cell].output]
        if net in inputs:
            fail(f"{instance.name} drives primary input {net}", instance.line)
        if net in driver:
            fail(f"net {net} is driven by both {driver[net]} and {instance.name}", instance.line)
        driver[net] = instance.name
    for instance in instances.values():
        for pin in models[instance.cell].inputs:
            net = instance.connections[pin]
            if net not in driver and net not in inputs:
                fail(f"net {net} on {instance.name}/{pin} has no driver", instance.line)
            loads.setdefault(net, []).append((instance.name, pin))
    for net in outputs:
        if net not in driver:
            fail(f"output {net} has no driver", lines[net])

    # EVALUATION ORDER
    graph = {name: sorted({driver[net] for pin, net in instance.connections.items()
                           if pin != models[instance.cell].output and net in driver})
             for name, instance in instances.items()}
    try:
        order = list(TopologicalSorter(graph).static_order())
    except CycleError as error:
        loop = error.args[1][:-1]
        fail(f"combinational loop through {', '.join(loop)}", instances[loop[0]].line)
    return Netlist(source, module, inputs, outputs, instances, models, driver, loads, order)


def simulate(netlist, words, full):
    """Every net as a bit word, one bit a vector, from the words of the primary inputs."""
    levels = dict(words)
    for name in netlist.order:
        instance = netlist.instances[name]
        cell = netlist.cells[instance.cell]
        pins = [levels[instance.connections[pin]] for pin in cell.inputs]
        word = 0
        for row in cell.rows:
            term = full
            for level, value in zip(row, pins):
                term &= value if level else full ^ value
            word |= term
        levels[instance.connections[cell.output]] = word
    return levels


def evaluate(netlist, values):
    """Level of every driven or input net for one level on every primary input."""
    for name in netlist.inputs:
        if name not in values:
            raise NetlistError(f"{netlist.source}: no value for input {name}")
        if values[name] not in (0, 1) or isinstance(values[name], str):
            raise NetlistError(f"{netlist.source}: input {name} is {values[name]!r}, not 0 or 1")
    for name in values:
        if name not in netlist.inputs:
            raise NetlistError(f"{netlist.source}: {name} is not a primary input")
    return simulate(netlist, {name: int(values[name]) for name in netlist.inputs}, 1)


def walk(netlist, path):
    source = netlist.source
    if not path or not all(isinstance(pin, str) for pin in path):
        raise NetlistError(f"{source}: a path is a list of pin names, not {path!r}")
    start = path[0]
    if start not in netlist.inputs:
        raise NetlistError(f"{source}: path pin {start} is not a primary input")
    net, nets, stages, position = start, [start], [], 1
    while position < len(path) and "/" in path[position]:
        text = path[position]
        name, _, pin = text.rpartition("/")
        if name not in netlist.instances:
            raise NetlistError(f"{source}: path pin {text} names no instance of {netlist.module}")
        instance = netlist.instances[name]
        cell = netlist.cells[instance.cell]
        if pin not in cell.inputs:
            raise NetlistError(f"{source}: path pin {text} is not an input pin of {instance.cell}")
        if instance.connections[pin] != net:
            raise NetlistError(f"{source}: path pin {text} is on net {instance.connections[pin]}, not on {net}")
        output = f"{name}/{cell.output}"
        if position + 1 >= len(path) or path[position + 1] != output:
            found = path[position + 1] if position + 1 < len(path) else "the end of the path"
            raise NetlistError(f"{source}: path pin {found} is not {output}, which must follow {text}")
        net = instance.connections[cell.output]
        nets.append(net)
        stages.append((name, pin))
        position += 2
    if not stages:
        found = path[1] if len(path) > 1 else "the end of the path"
        raise NetlistError(f"{source}: path pin {found} is not an instance input pin on {start}")
    rest = path[position:]
    if rest and rest[0] != net:
        raise NetlistError(f"{source}: path pin {rest[0]} is not net {net}, which {path[position - 1]} drives")
    if len(rest) > 1:
        raise NetlistError(f"{source}: path pin {rest[1]} follows the path end {rest[0]}")
    if net not in netlist.outputs:
        raise NetlistError(f"{source}: path pin {path[-1]} is on net {net}, which is not a primary output")
    return start, stages, nets


def sensitise(netlist, path):
    """The first vector on the other primary inputs, sorted by name with the first as the most significant
    digit and counted up from all zeros, under which a start transition moves every path net and no side
    pin of a path instance; None for a false path."""
    start, stages, nets = walk(netlist, path)
    others = sorted(name for name in netlist.inputs if name != start)
    if len(others) > LIMIT:
        raise NetlistError(f"{netlist.source}: {len(others)} primary inputs besides {start}, "
                           f"more than the {LIMIT} that a sensitising search enumerates")

    # ALL VECTORS AT ONCE
    # Bit i of every word is vector i, so two passes of simulate cover the whole enumeration.
    count = 1 << len(others)
    full = (1 << count) - 1
    words = {start: 0}
    for position, name in enumerate(others):
        block = 1 << (len(others) - position)
        half = block >> 1
        words[name] = (((1 << half) - 1) << half) * (full // ((1 << block) - 1))
    low = simulate(netlist, words, full)
    high = simulate(netlist, {**words, start: full}, full)
    passing = full
    for net in nets:
        passing &= low[net] ^ high[net]
    for name, pin in stages:
        instance = netlist.instances[name]
        for side in netlist.cells[instance.cell].inputs:
            if side != pin:
                net = instance.connections[side]
                passing &= full ^ (low[net] ^ high[net])
    if not passing:
        return None

    # FIRST PASSING VECTOR
    index = (passing & -passing).bit_length() - 1
    vector = {name: index >> (len(others) - 1 - position) & 1 for position, name in enumerate(others)}
    low = evaluate(netlist, {**vector, start: 0})
    found = []
    for name, pin in stages:
        instance = netlist.instances[name]
        cell = netlist.cells[instance.cell]
        side = {other: low[instance.connections[other]] for other in cell.inputs if other != pin}
        inverting = low[instance.connections[pin]] != low[instance.connections[cell.output]]
        found.append(Stage(name, instance.cell, pin, cell.output, side, inverting))
    return Sensitised(start, vector, tuple(found), tuple(nets), tuple(low[net] for net in nets))
