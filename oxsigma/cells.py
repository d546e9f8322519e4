"""Cell logic from the transistor netlist.

A static CMOS cell is evaluated at switch level for every input vector: a
node is 1 when a path of conducting transistors joins it to the supply and 0
when one joins it to ground. Internal nodes that drive gates (the inverted
select of a multiplexer) are settled first, stage by stage, until no node
changes. The truth table gives the function string, the timing sense of every
arc and every side state that sensitises it, and the function is cross-checked
against the function string of the kit's Liberty.
"""

import itertools
import re
from dataclasses import dataclass, field

SUPPLY = ("VPWR", "VPB")
GROUND = ("VGND", "VNB")


class CellError(ValueError):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    # instance parameters as written (w, l, mult)
    params: dict = field(default_factory=dict)

    @property
    def kind(self):
        if "nfet" in self.model:
            return "n"
        if "pfet" in self.model:
            return "p"
        raise CellError(f"device {self.name} has model {self.model}, neither nfet nor pfet")


@dataclass
class State:
    """Levels of the side inputs under which the related pin switches the output."""
    side: dict
    # output edge for each input edge
    edges: dict


# the arc kinds of a command line or a reference point, and their Liberty timing_type
KINDS = {"combinational": "combinational", "enable": "three_state_enable", "disable": "three_state_disable"}


@dataclass
class Arc:
    related: str
    output: str
    sense: str
    # every sensitising side state, in the order of the truth table
    states: list
    # Liberty's timing_type: combinational, three_state_enable or three_state_disable
    kind: str = "combinational"

    @property
    def key(self):
        suffix = {"combinational": "", "three_state_enable": ":enable", "three_state_disable": ":disable"}
        return f"{self.related}->{self.output}{suffix[self.kind]}"


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    inputs: list
    outputs: list
    table: dict

    def value(self, output, vector):
        """1, 0, or None where the output floats (a three-state output whose driver is off)."""
        return self.table[tuple(vector[pin] for pin in self.inputs)][output]

    def three_state(self, output):
        return any(outs[output] is None for outs in self.table.values())


def parse_subckt(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    header = lines[0].split()
    if header[0].lower() != ".subckt":
        raise CellError("netlist text does not start with .subckt")
    name, ports = header[1], header[2:]
    devices = []
    for line in lines[1:]:
        words = line.split()
        if words[0].lower() == ".ends":
            break
        if words[0][0] not in "Xx":
            raise CellError(f"{name}: unexpected netlist line '{line}'")
        nodes = words[1:5]
        model = words[5]
        params = {}
        for word in words[6:]:
            key, equals, value = word.partition("=")
            if not equals or not value:
                raise CellError(f"{name}: cannot read parameter '{word}' of {words[0]}")
            params[key.lower()] = value
        devices.append(Device(words[0], *nodes, model, params))
    return name, ports, devices


def _conducts(device, levels):
    gate = levels.get(device.gate)
    if gate is None:
        return False
    return gate == (1 if device.kind == "n" else 0)


def _reaches(start, targets, devices, levels):
    seen = {start}
    todo = [start]
    while todo:
        node = todo.pop()
        if node in targets:
            return True
        for device in devices:
            if not _conducts(device, levels):
                continue
            for a, b in ((device.drain, device.source), (device.source, device.drain)):
                if a == node and b not in seen:
                    seen.add(b)
                    todo.append(b)
    return False


def _settle(devices, node, levels):
    """1 or 0 where conducting devices join the node to one rail only, None where to neither."""
    up = _reaches(node, set(SUPPLY), devices, levels)
    down = _reaches(node, set(GROUND), devices, levels)
    if up and down:
        return "fight"
    return 1 if up else (0 if down else None)


def evaluate(devices, inputs, outputs, vector):
    levels = dict(zip(inputs, vector))
    levels.update({pin: 1 for pin in SUPPLY})
    levels.update({pin: 0 for pin in GROUND})
    # internal nodes that drive gates take their level before the nodes they drive
    internal = sorted({d.gate for d in devices} - set(levels) - set(outputs))
    for _ in range(len(internal) + 1):
        changed = False
        for node in internal:
            level = _settle(devices, node, levels)
            if level in (0, 1) and levels.get(node) != level:
                levels[node] = level
                changed = True
        if not changed:
            break
    result = {}
    for node in internal + list(outputs):
        level = _settle(devices, node, levels)
        # an output may float (a three-state output, None); an internal node that drives gates may not
        if level not in (0, 1) and not (node in outputs and level is None):
            state = "fight" if level == "fight" else "float"
            raise CellError(f"{'output' if node in outputs else 'node'} {node} would {state} at "
                            f"{dict(zip(inputs, vector))}")
        if node in outputs:
            result[node] = level
    return result


def from_netlist(text):
    name, ports, devices = parse_subckt(text)
    gates = {d.gate for d in devices}
    inputs = [p for p in ports if p in gates and p not in SUPPLY + GROUND]
    outputs = [p for p in ports if p not in inputs and p not in SUPPLY + GROUND]
    if not inputs or not outputs:
        raise CellError(f"{name}: no inputs or no outputs found")
    table = {}
    for vector in itertools.product((0, 1), repeat=len(inputs)):
        table[vector] = evaluate(devices, inputs, outputs, vector)
    for output in outputs:
        # an output that floats somewhere is three-state only if it is driven to both levels elsewhere
        levels = {outs[output] for outs in table.values()}
        if None in levels and not {0, 1} <= levels:
            vector = next(v for v, outs in sorted(table.items()) if outs[output] is None)
            raise CellError(f"output {output} would float at {dict(zip(inputs, vector))}, and it is not driven "
                            "to both levels elsewhere, as a three-state output is")
    return Cell(name, ports, devices, inputs, outputs, table)


def sensitising_states(cell, pin, output):
    """Every side state under which `pin` switches `output`, each with its output edge per input edge."""
    others = [p for p in cell.inputs if p != pin]
    states = []
    for side in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, side))
        low = cell.value(output, {**state, pin: 0})
        high = cell.value(output, {**state, pin: 1})
        if low is not None and high is not None and low != high:
            edges = {"rise": "rise", "fall": "fall"} if high > low else {"rise": "fall", "fall": "rise"}
            states.append(State(state, edges))
    return states


def three_state_states(cell, pin, output):
    """Side states under which `pin` turns a three-state output's driver on and off.

    Returns the enable states and the disable states. An enable state maps the input edge that
    turns the driver on to the edge Z then makes from the opposite rail; a disable state maps the
    edge that turns it off to Liberty's name for it: 'rise' for 0 to Z and 'fall' for 1 to Z.
    """
    others = [p for p in cell.inputs if p != pin]
    enable, disable = [], []
    for side in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, side))
        low = cell.value(output, {**state, pin: 0})
        high = cell.value(output, {**state, pin: 1})
        if (low is None) == (high is None):
            continue
        driven_edge, driven = ("fall", low) if high is None else ("rise", high)
        other_edge = "rise" if driven_edge == "fall" else "fall"
        enable.append(State(state, {driven_edge: "rise" if driven else "fall"}))
        disable.append(State(state, {other_edge: "fall" if driven else "rise"}))
    return enable, disable


def check_state(cell, pin, output, side):
    """A side state given from outside must tie every other input and sensitise the arc."""
    others = sorted(p for p in cell.inputs if p != pin)
    if sorted(side) != others:
        raise CellError(f"{cell.name} {pin}->{output}: side state {side} does not tie exactly the inputs {others}")
    for state in sensitising_states(cell, pin, output):
        if state.side == dict(side):
            return state
    raise CellError(f"{cell.name} {pin}->{output}: side state {side} does not sensitise the arc")


def arcs(cell):
    """Every arc with its sense and sensitising side states; non_unate where the states give both senses."""
    found = []
    for output in cell.outputs:
        for pin in cell.inputs:
            states = sensitising_states(cell, pin, output)
            if not states:
                continue
            rising = any(s.edges["rise"] == "rise" for s in states)
            falling = any(s.edges["rise"] == "fall" for s in states)
            sense = "non_unate" if rising and falling else ("positive_unate" if rising else "negative_unate")
            found.append(Arc(pin, output, sense, states))
        if not cell.three_state(output):
            continue
        for pin in cell.inputs:
            enable, disable = three_state_states(cell, pin, output)
            for kind, states in (("three_state_enable", enable), ("three_state_disable", disable)):
                if not states:
                    continue
                edges = {edge for s in states for edge in s.edges}
                if len(edges) != 1:
                    raise CellError(f"{cell.name}: {pin} gives {output} a {kind} on both of its edges")
                # the sense of a three-state arc is that of the input edge (the kit's convention)
                sense = "positive_unate" if edges == {"rise"} else "negative_unate"
                found.append(Arc(pin, output, sense, states, kind))
    return found


def _minterms(cell, output, want):
    return [vector for vector, outs in sorted(cell.table.items()) if outs[output] == want]


def _sop(inputs, terms, free=()):
    """Sum of products covering `terms`, free to cover the vectors in `free` (where the output floats)."""
    if not terms:
        return None
    # merge implicants one variable at a time (Quine-McCluskey), enough for a few inputs
    current = {tuple(t) for t in terms} | {tuple(t) for t in free}
    primes = set()
    while current:
        merged = set()
        used = set()
        for a, b in itertools.combinations(sorted(current, key=str), 2):
            diff = [i for i in range(len(a)) if a[i] != b[i]]
            if len(diff) == 1 and "-" not in (a[diff[0]], b[diff[0]]):
                joined = list(a)
                joined[diff[0]] = "-"
                merged.add(tuple(joined))
                used.update((a, b))
        primes |= current - used
        current = merged
    # cover greedily, then keep a fixed order
    def covers(prime, term):
        return all(p == "-" or p == t for p, t in zip(prime, term))
    chosen = []
    remaining = [tuple(t) for t in terms]
    while remaining:
        best = max(sorted(primes, key=str), key=lambda p: sum(covers(p, t) for t in remaining))
        chosen.append(best)
        remaining = [t for t in remaining if not covers(best, t)]
    products = []
    for prime in sorted(chosen, key=str):
        literals = [name if bit == 1 else f"!{name}" for name, bit in zip(inputs, prime) if bit != "-"]
        products.append("&".join(literals) if literals else "1")
    return products


def function_string(cell, output):
    """The output's function where it is driven; vectors where it floats are free."""
    floating = _minterms(cell, output, None)
    ones = _sop(cell.inputs, _minterms(cell, output, 1), floating)
    zeros = _sop(cell.inputs, _minterms(cell, output, 0), floating)
    if ones is None:
        return "0"
    if zeros is None:
        return "1"
    plain = "|".join(f"({p})" if "&" in p and len(ones) > 1 else p for p in ones)
    inverted = "!(" + "|".join(f"({p})" if "&" in p and len(zeros) > 1 else p for p in zeros) + ")"
    if len(zeros) == 1 and "&" not in zeros[0] and not zeros[0].startswith("!"):
        inverted = f"!{zeros[0]}"
    text = plain if len(plain) <= len(inverted) else inverted
    return f"({text})"


_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[()!&|^*+']|[01])")


def evaluate_function(text, levels):
    """Evaluate a Liberty function string ('!', '&', '*', '|', '+', '^', postfix "'")."""
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise CellError(f"cannot read function '{text}' at '{text[position:]}'")
        tokens.append(match.group(1))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    tokens.append(None)
    index = 0

    def peek():
        return tokens[index]

    def take():
        nonlocal index
        index += 1
        return tokens[index - 1]

    def primary():
        token = take()
        if token == "!":
            value = 1 - primary()
        elif token == "(":
            value = expr_or()
            if take() != ")":
                raise CellError(f"unbalanced '(' in function '{text}'")
        elif token in ("0", "1"):
            value = int(token)
        elif token and token[0].isalpha() or token and token[0] == "_":
            if token not in levels:
                raise CellError(f"function '{text}' names unknown pin {token}")
            value = levels[token]
        else:
            raise CellError(f"unexpected '{token}' in function '{text}'")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def term():
        value = primary()
        while True:
            if peek() in ("&", "*"):
                take()
                value &= primary()
            elif peek() is not None and (peek() in ("!", "(") or peek()[0].isalnum()):
                value &= primary()
            else:
                return value

    def expr_xor():
        value = term()
        while peek() == "^":
            take()
            value ^= term()
        return value

    def expr_or():
        value = expr_xor()
        while peek() in ("|", "+"):
            take()
            value |= expr_xor()
        return value

    result = expr_or()
    if peek() is not None:
        raise CellError(f"trailing '{peek()}' in function '{text}'")
    return result


def three_state_string(cell, output):
    """Liberty's three_state condition: where the output floats."""
    return _sop_string(_sop(cell.inputs, _minterms(cell, output, None)))


def _sop_string(products):
    text = "|".join(f"({p})" if "&" in p and len(products) > 1 else p for p in products)
    return f"({text})"


def check_three_state(cell, output, text):
    for vector, outs in cell.table.items():
        levels = dict(zip(cell.inputs, vector))
        if evaluate_function(text, levels) != (outs[output] is None):
            raise CellError(f"{cell.name}.{output}: three_state '{text}' disagrees with the netlist at {levels}")


def check_function(cell, output, text):
    """The function must agree wherever the output is driven."""
    for vector, outs in cell.table.items():
        levels = dict(zip(cell.inputs, vector))
        if outs[output] is None:
            continue
        if evaluate_function(text, levels) != outs[output]:
            raise CellError(f"{cell.name}.{output}: function '{text}' disagrees with the netlist at {levels}")
