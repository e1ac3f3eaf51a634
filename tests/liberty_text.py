import re
from dataclasses import dataclass, field

TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))')


@dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)     # name -> value text, or list of argument lists
    groups: list = field(default_factory=list)

    def find(self, kind, argument=None):
        return [group for group in self.groups
                if group.kind == kind and (argument is None or argument in group.arguments)]

    def walk(self, kind):
        for group in self.groups:
            if group.kind == kind:
                yield group
            yield from group.walk(kind)


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    found = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise ValueError(f"cannot read Liberty at '{text[position:position + 40]}'")
            break
        position = match.end()
        value = next(part for part in match.groups() if part is not None)
        found.append(value)
    return found


def parse(text):
    """Liberty text as a tree of groups, independent of indentation and line breaks."""
    stream = tokens(text)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(stream):
            raise ValueError(f"Liberty ends early, expected {expected or 'more'}")
        value = stream[position]
        if expected is not None and value != expected:
            raise ValueError(f"expected '{expected}' in Liberty, found '{value}'")
        position += 1
        return value

    def arguments():
        values = []
        take("(")
        while stream[position] != ")":
            value = take()
            if value != ",":
                values.append(value.strip('"'))
        take(")")
        return values

    def body(group):
        while stream[position] != "}":
            name = take()
            if stream[position] == ":":
                take(":")
                value = take()
                take(";")
                group.attributes[name] = value.strip('"')
            elif stream[position] == "(":
                values = arguments()
                if stream[position] == "{":
                    take("{")
                    inner = Group(name, values)
                    body(inner)
                    take("}")
                    group.groups.append(inner)
                else:
                    take(";")
                    group.attributes.setdefault(name, []).append(values)
            else:
                raise ValueError(f"unexpected '{stream[position]}' after '{name}' in Liberty")

    name = take()
    top = Group(name, arguments())
    take("{")
    body(top)
    take("}")
    return top


def table(group):
    """Rows of a table group's values as lists of floats."""
    return [[float(value) for value in row.split(",")] for row in group.attributes["values"][0]]
