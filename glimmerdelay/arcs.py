import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(.))")


class FunctionError(Exception):
    pass


def parse_function(text):
    """Boolean function with ! & | ^ and parentheses, as a callable of a dict of pin values."""
    tokens = []
    for match in TOKEN.finditer(text.strip()):
        name, symbol = match.groups()
        if name:
            tokens.append(("pin", name))
        elif symbol in "!&|^()":
            tokens.append((symbol, symbol))
        elif symbol.strip():
            raise FunctionError(f"'{text}': unexpected '{symbol}'")
    position = 0

    def peek():
        return tokens[position][0] if position < len(tokens) else None

    def take(kind):
        nonlocal position
        if peek() != kind:
            found = tokens[position][1] if position < len(tokens) else "end"
            raise FunctionError(f"'{text}': expected {kind}, found {found}")
        position += 1
        return tokens[position - 1][1]

    # GRAMMAR: or > xor > and > not
    def expression():
        node = exclusive()
        while peek() == "|":
            take("|")
            node = ("or", node, exclusive())
        return node

    def exclusive():
        node = conjunction()
        while peek() == "^":
            take("^")
            node = ("xor", node, conjunction())
        return node

    def conjunction():
        node = unary()
        while peek() == "&":
            take("&")
            node = ("and", node, unary())
        return node

    def unary():
        if peek() == "!":
            take("!")
            return ("not", unary())
        if peek() == "(":
            take("(")
            node = expression()
            take(")")
            return node
        return ("pin", take("pin"))

    if not tokens:
        raise FunctionError("empty function")
    tree = expression()
    if position != len(tokens):
        raise FunctionError(f"'{text}': unexpected {tokens[position][1]}")

    def evaluate(node, values):
        kind = node[0]
        if kind == "pin":
            if node[1] not in values:
                raise FunctionError(f"'{text}': no value for pin {node[1]}")
            return bool(values[node[1]])
        if kind == "not":
            return not evaluate(node[1], values)
        left, right = evaluate(node[1], values), evaluate(node[2], values)
        return {"and": left and right, "or": left or right, "xor": left != right}[kind]

    return lambda values: evaluate(tree, values)


@dataclass(frozen=True)
class SideState:
    values: tuple       # ((pin, 0 or 1), ...)
    positive: bool      # output moves with the input

    def when(self):
        return " & ".join(pin if level else f"!{pin}" for pin, level in self.values)

    def sdf_cond(self):
        return " && ".join(f"{pin} == 1'b{level}" for pin, level in self.values)

    def label(self):
        return "".join(f"{pin}{level}" for pin, level in self.values) or "none"


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    states: tuple

    @property
    def sense(self):
        senses = {state.positive for state in self.states}
        if senses == {True}:
            return "positive_unate"
        if senses == {False}:
            return "negative_unate"
        return "non_unate"


def derive(function, inputs, output="Y"):
    """Arcs by the Boolean difference: side states where the output follows the input."""
    logic = parse_function(function)
    arcs = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        states = []
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            low = logic({**side, pin: 0})
            high = logic({**side, pin: 1})
            if low != high:
                states.append(SideState(tuple(zip(others, levels)), high))
        if not states:
            raise FunctionError(f"output {output} of '{function}' does not depend on {pin}")
        arcs.append(Arc(pin, output, tuple(states)))
    return arcs


def input_states(inputs):
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]
