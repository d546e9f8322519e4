"""Which cells of a written Liberty file Yosys's ABC may map onto.

A cell with a left-out arc (an input that is the related pin of no timing group of some output) stops
ABC's Liberty mapper, so synth/map.tcl passes it to abc as -dont_use. ABC also refuses a library whose
whole single-output cells form fewer than three function classes, and its mappers fail unless one of
those classes is a two-input AND or OR in some polarity. A Liberty short of that keeps the abc -g NOR
stand-in.

    build/venv/bin/python -m oxsigma.mapping LIB
"""

import re
import sys
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from liberty.parser import parse_liberty

from .libread import LibertyReadError


@dataclass
class Cell:
    name: str
    inputs: list
    functions: dict
    three_state: bool = False
    missing: list = field(default_factory=list)

    @property
    def whole(self):
        return not self.missing

    @property
    def single_output(self):
        return len(self.functions) == 1 and not self.three_state and None not in self.functions.values()


@dataclass
class Plan:
    mapper: str
    cells: list
    whole: list
    dont_use: list
    classes: int
    two_input: list


def _text(value):
    return str(value).strip().strip('"')


def _cell(group):
    name = _text(group.args[0])
    inputs, functions, related = [], {}, {}
    three_state = False
    for pin in group.get_groups("pin"):
        direction = pin.get("direction")
        if direction is None:
            raise LibertyReadError(f"{name}: pin {_text(pin.args[0])} has no direction")
        for pin_name in (_text(arg) for arg in pin.args):
            if _text(direction) == "input":
                inputs.append(pin_name)
            elif _text(direction) in ("output", "inout"):
                function = pin.get("function")
                functions[pin_name] = None if function is None else _text(function)
                three_state |= pin.get("three_state") is not None
                related[pin_name] = {related_pin for timing in pin.get_groups("timing")
                                     for related_pin in _text(timing.get("related_pin", "")).split()}
    if not functions:
        raise LibertyReadError(f"{name} has no output pin")
    missing = [(pin, output) for output in functions for pin in inputs if pin not in related[output]]
    return Cell(name, inputs, functions, three_state, missing)


def read_cells(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyReadError(f"cannot read {path}: {error}") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyReadError(f"liberty-parser cannot read {path}: {error}") from None
    groups = library.get_groups("cell")
    if not groups:
        raise LibertyReadError(f"{path} has no cell group")
    return [_cell(group) for group in groups]


# Liberty function strings
def _tokens(function):
    tokens = re.findall(r"[A-Za-z_][\w\[\]]*|[01]|[!'&*|+^()]|\s+|.", function)
    for token in tokens:
        if token.strip() and not re.fullmatch(r"[A-Za-z_][\w\[\]]*|[01]|[!'&*|+^()]", token):
            raise LibertyReadError(f"function {function!r} has the character {token!r}")
    return tokens


def truth_table(function, inputs):
    """The output for every assignment of the inputs, the first input being the most significant bit.

    Precedence is that of Liberty: ! and ' first, then ^, then & (or a space), then |.
    """
    tokens = _tokens(function)
    position = 0

    def peek():
        while position < len(tokens) and not tokens[position].strip():
            advance()
        return tokens[position] if position < len(tokens) else None

    def advance():
        nonlocal position
        position += 1

    def factor():
        token = peek()
        if token == "!":
            advance()
            inner = factor()
            node = lambda values: not inner(values)
        elif token == "(":
            advance()
            node = either()
            if peek() != ")":
                raise LibertyReadError(f"function {function!r} has an unclosed parenthesis")
            advance()
        elif token in ("0", "1"):
            advance()
            node = lambda values, constant=token == "1": constant
        elif token is not None and re.fullmatch(r"[A-Za-z_][\w\[\]]*", token):
            if token not in inputs:
                raise LibertyReadError(f"function {function!r} names {token}, which is no input")
            advance()
            node = lambda values, name=token: values[name]
        else:
            raise LibertyReadError(f"function {function!r} cannot be read at {token!r}")
        while position < len(tokens) and tokens[position] == "'":
            advance()
            node = lambda values, inner=node: not inner(values)
        return node

    def exclusive():
        node = factor()
        while peek() == "^":
            advance()
            left, right = node, factor()
            node = lambda values, left=left, right=right: left(values) != right(values)
        return node

    def both():
        node = exclusive()
        while True:
            explicit = peek() in ("&", "*")
            if not explicit and (peek() is None or peek() in ("|", "+", ")")):
                return node
            if explicit:
                advance()
            left, right = node, exclusive()
            node = lambda values, left=left, right=right: left(values) and right(values)

    def either():
        node = both()
        while peek() in ("|", "+"):
            advance()
            left, right = node, both()
            node = lambda values, left=left, right=right: left(values) or right(values)
        return node

    root = either()
    if peek() is not None:
        raise LibertyReadError(f"function {function!r} has {peek()!r} left over")
    return tuple(bool(root(dict(zip(inputs, bits)))) for bits in product((False, True), repeat=len(inputs)))


def plan(path):
    cells = read_cells(path)
    whole = [cell for cell in cells if cell.whole and cell.single_output]
    tables = {cell.name: truth_table(next(iter(cell.functions.values())), cell.inputs) for cell in whole}
    two_input = [cell.name for cell in whole if len(cell.inputs) == 2 and sum(tables[cell.name]) in (1, 3)]
    classes = len(set(tables.values()))
    mapper = "liberty" if classes >= 3 and two_input else "stand-in"
    return Plan(mapper, [cell.name for cell in cells], [cell.name for cell in whole],
                [cell.name for cell in cells if not cell.whole], classes, two_input)


def plan_text(result):
    lines = [f"mapper {result.mapper}", f"classes {result.classes}"]
    lines += [" ".join([key, *getattr(result, key)]) for key in ("cells", "whole", "dont_use", "two_input")]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m oxsigma.mapping LIB", file=sys.stderr)
        return 2
    try:
        print(plan_text(plan(argv[0])), end="")
    except LibertyReadError as error:
        print(f"mapping: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
