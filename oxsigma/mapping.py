"""Which cells of a written Liberty file Yosys's ABC may map onto.

A cell with a left-out arc (an input that is the related pin of no timing group of some output) stops
ABC's Liberty mapper, so synth/map.tcl passes it to abc as -dont_use. ABC also refuses a library whose
whole single-output cells form fewer than three function classes, and its mappers fail unless one of
those classes is a two-input AND or OR in some polarity. Without a whole inverter its classic mapper returns a
netlist that does not compute the design (synth/equiv.tcl proves each netlist against synth/small.v). A
Liberty short of any of that keeps the abc -g NOR stand-in: ABC maps onto its own NOR and NOT gates, and a
techmap written from the plan names them by cells of the Liberty. A NOR is nor2_2, or mux2i_1 with S and A1 on one input and A0 on the other (Y = !(S ? A1 : A0)
= !(a | b)); a NOT is inv_1, or the NOR cell with every input tied. A whole cell is taken before one with a
left-out arc.

    build/venv/bin/python -m oxsigma.mapping LIB [TECHMAP]   the plan, and the stand-in's techmap to TECHMAP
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
    nor: str = ""
    inverter: str = ""


class MappingError(ValueError):
    pass


PREFIX = "sky130_fd_sc_hd__"
# the stand-in's NOR and NOT, each cell with its pins' connections to the gate's inputs A and B and output Y
NOR_CELLS = {
    PREFIX + "nor2_2": ".A(A), .B(B), .Y(Y)",
    PREFIX + "mux2i_1": ".A0(B), .A1(A), .S(A), .Y(Y)",
}
NOT_CELLS = {
    PREFIX + "inv_1": ".A(A), .Y(Y)",
}
# a NOR cell as a NOT, every input tied to A
TIED = {
    PREFIX + "nor2_2": ".A(A), .B(A), .Y(Y)",
    PREFIX + "mux2i_1": ".A0(A), .A1(A), .S(A), .Y(Y)",
}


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
    inverters = [cell.name for cell in whole if tables[cell.name] == (True, False)]
    mapper = "liberty" if classes >= 3 and two_input and inverters else "stand-in"
    result = Plan(mapper, [cell.name for cell in cells], [cell.name for cell in whole],
                  [cell.name for cell in cells if not cell.whole], classes, two_input)
    if mapper == "stand-in":
        result.nor, result.inverter = stand_in(cells)
    return result


def stand_in(cells):
    """The cells that name the stand-in's NOR and NOT: whole ones first, then ones with a left-out arc."""
    by_name = {cell.name: cell for cell in cells}

    def first(names, whole):
        return next((name for name in names if name in by_name and (by_name[name].whole or not whole)), "")

    nor = first(NOR_CELLS, True) or first(NOR_CELLS, False)
    if not nor:
        raise MappingError(f"the Liberty has none of {', '.join(NOR_CELLS)}, so the abc -g NOR stand-in has no "
                           f"cell for its NOR gate")
    inverter = first(NOT_CELLS, True) or (nor if by_name[nor].whole else "") or first(NOT_CELLS, False) or nor
    return nor, inverter


def techmap_text(result):
    """Yosys techmap of the stand-in's NOR and NOT gates onto the plan's cells."""
    if not result.nor:
        raise MappingError("the plan has no stand-in")
    inverter = NOT_CELLS[result.inverter] if result.inverter in NOT_CELLS else TIED[result.inverter]
    return (f"// Generated by 'python -m oxsigma.mapping': the abc -g NOR stand-in's gates onto {result.nor} and "
            f"{result.inverter}{' (inputs tied)' if result.inverter == result.nor else ''}; do not edit\n"
            f"module \\$_NOR_ (input A, input B, output Y);\n"
            f"    {result.nor} _TECHMAP_REPLACE_ ({NOR_CELLS[result.nor]});\nendmodule\n\n"
            f"module \\$_NOT_ (input A, output Y);\n"
            f"    {result.inverter} _TECHMAP_REPLACE_ ({inverter});\nendmodule\n")


def plan_text(result):
    lines = [f"mapper {result.mapper}", f"classes {result.classes}"]
    lines += [" ".join([key, *getattr(result, key)]) for key in ("cells", "whole", "dont_use", "two_input")]
    lines += [f"nor {result.nor}".rstrip(), f"not {result.inverter}".rstrip()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python -m oxsigma.mapping LIB [TECHMAP]", file=sys.stderr)
        return 2
    try:
        result = plan(argv[0])
        if len(argv) == 2 and result.mapper == "stand-in":
            Path(argv[1]).write_text(techmap_text(result))
        print(plan_text(result), end="")
    except (LibertyReadError, MappingError, OSError) as error:
        print(f"mapping: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
