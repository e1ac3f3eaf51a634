import re
from dataclasses import dataclass, field

from .arcs import FunctionError, parse_function
from .liberty import LibertyError

WORD = re.compile(r'(?:[^\s{}();:,"\\/]|/(?!\*)|\\(?!\r?\n))+')
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


@dataclass
class Group:
    kind: str
    arguments: list
    start: int
    argument_spans: list = field(default_factory=list)
    end: int = -1
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)     # name -> arguments of a statement such as index_1 ("...");
    groups: list = field(default_factory=list)

    def find(self, kind):
        return [group for group in self.groups if group.kind == kind]


@dataclass
class TimingGroup:
    related_pin: str
    when: str | None
    span: tuple


@dataclass
class Cell:
    name: str
    inputs: list
    output: str
    function: str
    groups: list
    span: tuple
    name_span: tuple


def line_of(text, position):
    return text.count("\n", 0, position) + 1


# SCANNER
def scan(text, source):
    tokens = []
    position = 0
    while position < len(text):
        char = text[position]
        if char.isspace():
            position += 1
        elif char == "\\" and re.match(r"\\\r?\n", text[position:position + 3]):
            position = text.index("\n", position) + 1
        elif text.startswith("/*", position):
            end = text.find("*/", position + 2)
            if end < 0:
                raise LibertyError(f"{source}: comment opened at line {line_of(text, position)} is not closed")
            position = end + 2
        elif char == '"':
            end = position + 1
            while end < len(text) and text[end] != '"':
                end += 2 if text[end] == "\\" else 1
            if end >= len(text):
                raise LibertyError(f"{source}: string opened at line {line_of(text, position)} is not closed")
            tokens.append(("string", text[position + 1:end], position, end + 1))
            position = end + 1
        elif char in "{}();:,":
            tokens.append((char, char, position, position + 1))
            position += 1
        else:
            match = WORD.match(text, position)
            if not match:
                raise LibertyError(f"{source}: line {line_of(text, position)}: unexpected '{char}'")
            tokens.append(("word", match.group(), position, match.end()))
            position = match.end()
    return tokens


# PARSER
def parse(text, source):
    tokens = scan(text, source)
    root = Group("", [], 0)
    stack = [root]
    index = 0

    def fail(message, position):
        raise LibertyError(f"{source}: line {line_of(text, position)}: {message}")

    def kind_at(offset):
        return tokens[offset][0] if offset < len(tokens) else "end of text"

    while index < len(tokens):
        kind, name, start, end = tokens[index]
        if kind == "}":
            if len(stack) == 1:
                fail("'}' closes no group", start)
            stack.pop().end = end
            index += 1
            continue
        if kind not in ("word", "string"):
            fail(f"unexpected '{name}'", start)
        index += 1
        if kind_at(index) == ":":
            index += 1
            words = []
            while kind_at(index) in ("word", "string"):
                words.append(tokens[index][1])
                index += 1
            if not words or kind_at(index) != ";":
                fail(f"attribute {name} is not a value ended by ';'", start)
            stack[-1].attributes[name] = " ".join(words)
            index += 1
        elif kind_at(index) == "(":
            group = Group(name, [], start)
            index += 1
            while kind_at(index) in ("word", "string", ","):
                if tokens[index][0] != ",":
                    group.arguments.append(tokens[index][1])
                    group.argument_spans.append(tokens[index][2:])
                index += 1
            if kind_at(index) != ")":
                fail(f"{name} has no ')'", start)
            index += 1
            if kind_at(index) == "{":
                stack[-1].groups.append(group)
                stack.append(group)
            elif kind_at(index) == ";":
                stack[-1].complex[name] = group.arguments
            else:
                fail(f"{name} (...) is followed by neither '{{' nor ';'", start)
            index += 1
        else:
            fail(f"{name} is followed by neither ':' nor '('", start)
    if len(stack) > 1:
        fail(f"group {stack[-1].kind} ({', '.join(stack[-1].arguments)}) is not closed", stack[-1].start)
    return root


# CELLS
def pins_named(when):
    return set(IDENTIFIER.findall(when))


def cell_of(group, text, source):
    if len(group.arguments) != 1:
        raise LibertyError(f"{source}: cell group with arguments ({', '.join(group.arguments)})")
    name = group.arguments[0]
    inputs, outputs = [], []
    for pin in group.find("pin"):
        direction = pin.attributes.get("direction")
        if len(pin.arguments) != 1 or direction not in ("input", "output"):
            raise LibertyError(f"{source}: cell {name}: pin ({', '.join(pin.arguments)}) "
                               f"has direction {direction}, expected one pin of direction input or output")
        (inputs if direction == "input" else outputs).append(pin)
    if len(outputs) != 1:
        raise LibertyError(f"{source}: cell {name} has {len(outputs)} output pins, expected 1")
    output = outputs[0]
    if "function" not in output.attributes:
        raise LibertyError(f"{source}: cell {name}: output pin {output.arguments[0]} has no function")
    names = [pin.arguments[0] for pin in inputs]
    timing = []
    for entry in output.find("timing"):
        related = entry.attributes.get("related_pin")
        where = f"{source}: cell {name}: timing group at line {line_of(text, entry.start)}"
        if related is None:
            raise LibertyError(f"{where} has no related_pin")
        if related not in names:
            raise LibertyError(f"{where}: related_pin {related} is not an input of the cell")
        when = entry.attributes.get("when")
        if when is not None:
            try:
                parse_function(when)
            except FunctionError as error:
                raise LibertyError(f"{where}: when {error}") from None
            unknown = pins_named(when) - set(names)
            if unknown:
                raise LibertyError(f"{where}: when '{when}' names {', '.join(sorted(unknown))}, not an input")
        timing.append(TimingGroup(related, when, (entry.start, entry.end)))
    return Cell(name, names, output.arguments[0], output.attributes["function"], timing,
                (group.start, group.end), group.argument_spans[0])


def library_of(text, source):
    libraries = parse(text, source).find("library")
    if len(libraries) != 1:
        raise LibertyError(f"{source}: {len(libraries)} library groups, expected 1")
    cells = {}
    for group in libraries[0].find("cell"):
        cell = cell_of(group, text, source)
        if cell.name in cells:
            raise LibertyError(f"{source}: cell {cell.name} is defined twice")
        cells[cell.name] = cell
    return libraries[0], cells


def read(text, source):
    return library_of(text, source)[1]


# TABLES
def numbers(arguments, what):
    try:
        values = [float(part) for argument in arguments for part in argument.split(",") if part.strip()]
    except ValueError:
        raise LibertyError(f"{what} holds a value that is not a number") from None
    if not values:
        raise LibertyError(f"{what} holds no value")
    return values


def table(text, source, cell_name, related, kind):
    """Input transitions, loads and values of one table of the timing group of a related pin without when."""
    library, cells = library_of(text, source)
    where = f"{source}: cell {cell_name}"
    if cell_name not in cells:
        raise LibertyError(f"{where} is not in the library")
    group = next(group for group in library.find("cell") if group.arguments == [cell_name])
    output = next(pin for pin in group.find("pin") if pin.attributes.get("direction") == "output")
    found = [entry for entry in output.find("timing")
             if entry.attributes.get("related_pin") == related and "when" not in entry.attributes]
    if len(found) != 1:
        raise LibertyError(f"{where}: {len(found)} timing groups of pin {related} without when, expected 1")
    tables = found[0].find(kind)
    if len(tables) != 1:
        raise LibertyError(f"{where}: pin {related} has {len(tables)} {kind} tables, expected 1")
    what = f"{where}: {kind} of pin {related}"
    if "values" not in tables[0].complex:
        raise LibertyError(f"{what} has no values")
    # A table without an index of its own takes its template's
    templates = [entry for entry in library.find("lu_table_template") if entry.arguments == tables[0].arguments]
    index = {}
    for key in ("index_1", "index_2"):
        if key in tables[0].complex:
            index[key] = numbers(tables[0].complex[key], f"{what}: {key}")
        elif len(templates) == 1 and key in templates[0].complex:
            index[key] = numbers(templates[0].complex[key], f"{what}: {key} of template {templates[0].arguments[0]}")
        else:
            raise LibertyError(f"{what} has no {key}, nor a template that gives one")
    slews, loads = index["index_1"], index["index_2"]
    values = numbers(tables[0].complex["values"], f"{what}: values")
    if len(values) != len(slews) * len(loads):
        raise LibertyError(f"{what} holds {len(values)} values for a {len(slews)} x {len(loads)} index")
    return slews, loads, [values[row * len(loads):(row + 1) * len(loads)] for row in range(len(slews))]


# STATE COPIES
def state_name(cell, pin, side):
    levels = "".join(f"_{other}{side[other]}" for other in sorted(side))
    name = f"{cell}__{pin}{levels}"
    if any(side[other] not in (0, 1) for other in side) or IDENTIFIER.fullmatch(name) is None:
        raise LibertyError(f"state name for cell {cell}, pin {pin}, side {side}: not a plain identifier of 0/1 levels")
    return name


def kept_group(cell, pin, side, where):
    if pin not in cell.inputs:
        raise LibertyError(f"{where}: {pin} is not an input of cell {cell.name}")
    for other, level in side.items():
        if other == pin or other not in cell.inputs or level not in (0, 1):
            raise LibertyError(f"{where}: side {other}={level} is not a 0/1 level of another input of {cell.name}")
    groups = [group for group in cell.groups if group.related_pin == pin]
    conditional = [group for group in groups if group.when is not None]
    if not conditional:
        if len(groups) != 1:
            raise LibertyError(f"{where}: cell {cell.name} has {len(groups)} timing groups for {pin} without when, "
                               "expected 1")
        return groups[0]
    true = []
    for group in conditional:
        missing = pins_named(group.when) - set(side)
        if missing:
            raise LibertyError(f"{where}: side has no level for {', '.join(sorted(missing))}, "
                               f"which when '{group.when}' names")
        if parse_function(group.when)(side):
            true.append(group)
    if len(true) != 1:
        whens = ", ".join(f"'{group.when}'" for group in true) or "none"
        raise LibertyError(f"{where}: {len(true)} timing groups of {cell.name} for {pin} are true under side {side} "
                           f"({whens}), expected 1")
    return true[0]


def line_span(text, start, end):
    """Widen a span to whole lines when only blanks share them, so a removal leaves no empty line."""
    head = text.rfind("\n", 0, start) + 1
    if text[head:start].strip():
        head = start
    tail = text.find("\n", end)
    tail = len(text) if tail < 0 else tail + 1
    if text[end:tail].strip():
        tail = end
    return head, tail


def state_copy(text, picks, source):
    library, cells = library_of(text, source)
    copies = []
    for new_name, (cell_name, pin, side) in picks.items():
        where = f"{source}: state copy {new_name}"
        if IDENTIFIER.fullmatch(new_name) is None:
            raise LibertyError(f"{where}: name is not a plain identifier")
        if new_name in cells:
            raise LibertyError(f"{where}: name is already a cell of the library")
        if cell_name not in cells:
            raise LibertyError(f"{where}: no cell {cell_name} in the library")
        cell = cells[cell_name]
        kept = kept_group(cell, pin, side, where)

        # REMOVE OTHER GROUPS
        start, end = cell.span
        removals = [cell.name_span] + [line_span(text, *group.span) for group in cell.groups if group is not kept]
        pieces, position = [], start
        for first, last in sorted(removals):
            pieces.append(text[position:first])
            if (first, last) == cell.name_span:
                pieces.append(new_name)
            position = last
        pieces.append(text[position:end])
        indent = text[text.rfind("\n", 0, start) + 1:start]
        copies.append((indent if not indent.strip() else "") + "".join(pieces) + "\n")

    # INSERT BEFORE LIBRARY CLOSE
    close = library.end - 1
    head = text.rfind("\n", 0, close) + 1
    insert = head if not text[head:close].strip() else close
    lead = "" if insert == head else "\n"
    return text[:insert] + lead + "".join(copies) + text[insert:]
