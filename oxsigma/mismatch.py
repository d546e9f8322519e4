"""Threshold-shift spread of the kit's transistors, from the model files and from ngspice.

Each continuous model of the kit draws one mismatch variable, the threshold
shift `delvto`, with AGAUSS. We read the `.lib` section and the files it
includes, evaluate a device's delvto with each random draw set in turn, and so
get its nominal value and standard deviation without simulating. A calibration
draw of many single-device instances in ngspice checks that figure against what
the simulator itself draws.
"""

import ast
import contextlib
import functools
import math
import numbers
import re
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import decks, ngspice

CALIBRATION_BOUND = 0.015
CALIBRATION_COUNT = 20000
# clear of the Monte Carlo decks' seeds, which start at 11
CALIBRATION_SEED = 5000
CALIBRATION_WORKERS = 2
CALIBRATION_VDD = 1.8
LINEARITY = 1e-9
# a draw whose change of delvto is below this share of the largest change or value does not move it
UNMOVED = 1e-12


class MismatchError(ValueError):
    pass


@dataclass(frozen=True)
class Shift:
    model: str
    nominal: float
    sigma: float


@dataclass(frozen=True)
class Calibration:
    model: str
    mean: float
    std: float
    count: int
    seeds: tuple
    seconds: tuple


# reading the files

@dataclass
class _Subckt:
    name: str
    where: str
    defaults: dict = field(default_factory=dict)
    params: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)


@dataclass
class _File:
    body: list = field(default_factory=list)
    sections: dict = field(default_factory=dict)


_ASSIGNMENT = re.compile(r"([a-z_]\w*)\s*=(?!=)", re.I)


def _depth(text):
    return text.count("{") + text.count("(") - text.count("}") - text.count(")")


def _assignments(text):
    """The words before the first `name = value`, and every assignment after them at bracket depth 0."""
    starts = []
    depth = 0
    position = 0
    for match in _ASSIGNMENT.finditer(text):
        depth += _depth(text[position:match.start()])
        position = match.start()
        if depth == 0 and (match.start() == 0 or text[match.start() - 1] in " \t,"):
            starts.append(match)
    if not starts:
        return text.strip(), []
    found = []
    for match, following in zip(starts, starts[1:] + [None]):
        end = following.start() if following else len(text)
        found.append((match.group(1).lower(), text[match.end():end].strip()))
    return text[:starts[0].start()].strip(), found


def _logical_lines(path):
    """(line number, text) of every statement, with `+` lines joined and comments dropped."""
    lines = []
    in_model = False
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = raw.split(";", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            # .model cards are the bulk of the files and hold nothing we evaluate
            if lines and not in_model:
                lines[-1][1] += " " + text[1:]
            continue
        in_model = text[:6].lower() == ".model"
        lines.append([number, text])
    return lines


def _path_word(word):
    return word.strip("\"'")


def _parsed(path_text):
    path = Path(path_text)
    if not path.is_file():
        raise MismatchError(f"model file {path} is missing")
    status = path.stat()
    return _parsed_version(path_text, status.st_mtime_ns, status.st_size)


# keyed by the file's time and size as well, so a file rewritten under a running process is read again
@functools.lru_cache(maxsize=None)
def _parsed_version(path_text, modified, size):
    path = Path(path_text)
    parsed = _File()
    statements = parsed.body
    subckt = None
    for number, text in _logical_lines(path):
        where = f"{path}:{number}"
        words = text.split()
        command = words[0].lower()
        if command == ".lib" and len(words) == 2:
            statements = parsed.sections.setdefault(words[1].lower(), [])
        elif command == ".lib":
            statements.append(("lib", path.parent / _path_word(words[1]), words[2].lower(), where))
        elif command == ".endl":
            statements = parsed.body
        elif command in (".include", ".inc") and len(words) > 1:
            statements.append(("include", path.parent / _path_word(words[1]), None, where))
        elif command == ".subckt":
            prefix, defaults = _assignments(text)
            header = [w for w in prefix.split() if w.lower() != "params:"]
            if len(header) < 2:
                raise MismatchError(f"{where}: cannot read the subcircuit header '{text}'")
            subckt = _Subckt(header[1].lower(), where, dict(defaults))
            statements.append(("subckt", subckt, None, where))
        elif command == ".ends":
            subckt = None
        elif command == ".param":
            _, assigned = _assignments(text[len(words[0]):])
            for name, value in assigned:
                if subckt is not None:
                    subckt.params[name] = (value, where)
                else:
                    statements.append(("param", name, value, where))
        elif subckt is not None and command[0] == "m":
            _, assigned = _assignments(text)
            subckt.devices.append((command, dict(assigned), where))
    return parsed


@dataclass
class _Library:
    section: str
    params: dict
    subckts: dict


def _walk(statements, library, stack):
    for kind, first, second, where in statements:
        if kind == "param":
            # a later definition wins, as in ngspice
            library.params[first] = (second, where)
        elif kind == "subckt":
            library.subckts.setdefault(first.name, []).append(first)
        else:
            target = str(Path(first).resolve())
            if target in stack:
                raise MismatchError(f"{where}: {target} includes itself")
            if not Path(target).is_file():
                raise MismatchError(f"{where}: included file {target} is missing")
            parsed = _parsed(target)
            if kind == "include":
                _walk(parsed.body, library, stack + (target,))
            elif second not in parsed.sections:
                raise MismatchError(f"{where}: {target} has no section '{second}'")
            else:
                _walk(parsed.sections[second], library, stack + (target,))


def _library(models_text, section):
    parsed = _parsed(models_text)
    if section not in parsed.sections:
        raise MismatchError(f"{models_text} has no section '{section}'; its sections are "
                            f"{', '.join(sorted(parsed.sections))}")
    library = _Library(section, {}, {})
    _walk(parsed.sections[section], library, (models_text,))
    return library


# expressions

_SUFFIXES = (("meg", 1e6), ("mil", 25.4e-6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6),
             ("m", 1e-3), ("k", 1e3), ("g", 1e9), ("t", 1e12))
_TOKEN = re.compile(r"(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?P<suffix>[a-z]*)"
                    r"|(?P<name>[a-z_]\w*)|(?P<operator>\*\*|[-+*/^(),])|(?P<space>\s+)")
_FUNCTIONS = {
    "sqrt": (1, math.sqrt), "exp": (1, math.exp), "log": (1, math.log), "abs": (1, abs),
    "pow": (2, math.pow), "min": (None, min), "max": (None, max),
}
_RANDOM = {"agauss": lambda nom, var, sig, g: nom + var / sig * g,
           "gauss": lambda nom, var, sig, g: nom + nom * var / sig * g}
_OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
              ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


def _scaled(number, suffix):
    for letters, factor in _SUFFIXES:
        if suffix.startswith(letters):
            return float(number) * factor
    return float(number)


@functools.lru_cache(maxsize=None)
def _compile(text):
    """The expression as a Python syntax tree, its names prefixed so that none is a keyword."""
    source = text.lower().replace("{", "(").replace("}", ")")
    quoted = source.split("'")
    if len(quoted) % 2 == 0:
        raise MismatchError(f"unbalanced quotes in '{text}'")
    source = "".join(part if i % 2 == 0 else f"({part})" for i, part in enumerate(quoted))
    pieces = []
    position = 0
    tokens = list(_TOKEN.finditer(source))
    for index, token in enumerate(tokens):
        if token.start() != position:
            break
        position = token.end()
        if token.group("number"):
            pieces.append(repr(_scaled(token.group("number"), token.group("suffix"))))
        elif token.group("name"):
            following = next((t for t in tokens[index + 1:] if not t.group("space")), None)
            calls = following is not None and following.group(0) == "("
            pieces.append(("f_" if calls else "v_") + token.group("name"))
        elif token.group("operator"):
            pieces.append("**" if token.group(0) == "^" else token.group(0))
        else:
            pieces.append(" ")
    if position != len(source):
        raise MismatchError(f"cannot read '{text}' at '{source[position:position + 20]}'")
    try:
        tree = ast.parse("".join(pieces).strip(), mode="eval")
    except SyntaxError as error:
        raise MismatchError(f"cannot read '{text}': {error.msg}") from None
    site = 0
    for node in ast.walk(tree):
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id[2:] in _RANDOM:
            node.site = site
            site += 1
    return tree


class _Scope:
    """Definitions (name to text and where it was read) and the scope to look further in."""

    def __init__(self, label, definitions, parent=None):
        self.label = label
        self.definitions = definitions
        self.parent = parent

    def owner(self, name):
        scope = self
        while scope is not None and name not in scope.definitions:
            scope = scope.parent
        return scope


class _Evaluation:
    """One evaluation with fixed standard normal draws; call sites not in `draws` draw 0."""

    def __init__(self, draws):
        self.draws = draws
        self.known = {}
        self.active = []
        self.sites = []

    def value(self, scope, name):
        owner = scope.owner(name)
        if owner is None:
            chain = " <- ".join(reversed(self.active)) or "the expression"
            raise MismatchError(f"parameter '{name}' is not defined (needed by {chain})")
        key = (owner.label, name)
        if key in self.known:
            return self.known[key]
        if name in self.active:
            raise MismatchError(f"parameter '{name}' is defined in terms of itself")
        text, where, home = owner.definitions[name]
        self.active.append(name)
        try:
            found = self.expression(text, home or owner, key, where)
        finally:
            self.active.pop()
        self.known[key] = found
        return found

    def expression(self, text, scope, key, where):
        try:
            return self._node(_compile(text).body, scope, key)
        except MismatchError as error:
            raise MismatchError(f"{where}: {error}") from None
        except (ArithmeticError, ValueError, TypeError) as error:
            raise MismatchError(f"{where}: cannot evaluate '{text}': {error}") from None

    def _node(self, node, scope, key):
        if isinstance(node, ast.Constant) and isinstance(node.value, float):
            return node.value
        if isinstance(node, ast.Name) and node.id.startswith("v_"):
            return self.value(scope, node.id[2:])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = self._node(node.operand, scope, key)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            left, right = self._node(node.left, scope, key), self._node(node.right, scope, key)
            return _OPERATORS[type(node.op)](left, right)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            name = node.func.id[2:]
            arguments = [self._node(argument, scope, key) for argument in node.args]
            if name in _RANDOM:
                if len(arguments) != 3:
                    raise MismatchError(f"{name} takes 3 arguments, not {len(arguments)}")
                site = key + (node.site,)
                self.sites.append(site)
                return _RANDOM[name](*arguments, self.draws.get(site, 0.0))
            if name in _FUNCTIONS:
                count, function = _FUNCTIONS[name]
                if count is not None and len(arguments) != count:
                    raise MismatchError(f"{name} takes {count} arguments, not {len(arguments)}")
                return float(function(*arguments))
            raise MismatchError(f"unknown function '{name}'")
        raise MismatchError(f"unsupported expression '{ast.unparse(node)}'")


def _resolved(models_path):
    return str(Path(models_path).resolve())


def _instance(library, model, params):
    """The scope of one instance's device line, whose `delvto` is the kit's expression."""
    found = library.subckts.get(model.lower(), [])
    if not found:
        raise MismatchError(f"model '{model}' has no subcircuit in section '{library.section}'")
    if len(found) > 1:
        places = ", ".join(s.where for s in found)
        raise MismatchError(f"model '{model}' is defined {len(found)} times in section '{library.section}' "
                            f"({places})")
    subckt = found[0]
    shifted = [(assigned["delvto"], where) for _, assigned, where in subckt.devices if "delvto" in assigned]
    if len(shifted) != 1:
        raise MismatchError(f"model '{model}' ({subckt.where}) has {len(shifted)} devices with a delvto, "
                            "where exactly one is expected")
    top = _Scope("global", {name: (text, where, None) for name, (text, where) in library.params.items()})
    definitions = {name: (text, where, None) for name, (text, where) in subckt.params.items()}
    definitions.update({name: (text, subckt.where, None) for name, text in subckt.defaults.items()})
    for name, value in params.items():
        name = name.lower()
        if name not in definitions:
            raise MismatchError(f"model '{model}' has no parameter '{name}'")
        text = value if isinstance(value, str) else repr(float(value))
        definitions[name] = (text, "the instance", top)
    instance = _Scope("instance", definitions, top)
    return _Scope("device", {"delvto": shifted[0] + (None,)}, instance)


def _delvto(scope, draws):
    evaluation = _Evaluation(draws)
    return evaluation.value(scope, "delvto"), evaluation.sites


def device_shift(models_path, section, model, params):
    """Nominal delvto and its standard deviation (V) of one instance of a kit transistor.

    Each random call site in turn draws +1 with the others at 0. Exactly one may move
    delvto, and it must do so linearly, so the change is the standard deviation.
    """
    library = _library(_resolved(models_path), section.lower())
    scope = _instance(library, model, params)
    nominal, sites = _delvto(scope, {})
    changes = {site: _delvto(scope, {site: 1.0})[0] - nominal for site in dict.fromkeys(sites)}
    scale = max([abs(nominal)] + [abs(change) for change in changes.values()])
    moving = [site for site, change in changes.items() if abs(change) > UNMOVED * scale]
    if len(moving) != 1:
        raise MismatchError(f"model '{model}': {len(moving)} random draws move delvto, where exactly one "
                            "is expected")
    site = moving[0]
    up = changes[site]
    down = _delvto(scope, {site: -1.0})[0] - nominal
    if abs(up + down) > LINEARITY * abs(up):
        raise MismatchError(f"model '{model}': delvto is not linear in its draw "
                            f"({up:.6g} up, {down:.6g} down)")
    return Shift(model, nominal, abs(up))


# calibration draw

def probe_name(index, model):
    return f"m.x{index}.m{model.lower()}[delvto]"


def render_calibration(models_path, section, model, params, seed, count):
    if count > decks.MAX_DEVICES:
        raise MismatchError(f"{count} devices are over the cap of {decks.MAX_DEVICES} a deck")
    # both kinds conduct from vpwr to ground with the gate at the drain
    if "pfet" in model.lower():
        drain, source = "0", "vpwr"
    elif "nfet" in model.lower():
        drain, source = "vpwr", "0"
    else:
        raise MismatchError(f"model '{model}' is neither an nfet nor a pfet")
    values = " ".join(f"{name.lower()}={value}" for name, value in params.items())
    instances = "\n".join(f"x{i} {drain} {drain} {source} {source} {model} {values}" for i in range(count))
    probes = decks.print_commands([probe_name(i, model) for i in range(count)])
    return decks.template("calibration").substitute(
        model=model, count=count, models=models_path, section=section, seed=seed, vdd=f"{CALIBRATION_VDD:g}",
        instances=instances, probes=probes)


def read_shifts(probes, model, count):
    """The printed delvto of every instance of a calibration deck, in instance order."""
    printed = [key for key in probes if key.endswith("[delvto]")]
    if len(printed) != count:
        raise MismatchError(f"the deck printed {len(printed)} threshold shifts for {count} instances")
    values = []
    for index in range(count):
        key = probe_name(index, model)
        if key not in probes:
            raise MismatchError(f"the deck printed no threshold shift {key}")
        value = probes[key]
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise MismatchError(f"threshold shift {key} is not a number: {value!r}")
        values.append(float(value))
    return values


def _run_deck(deck, folder):
    started = time.time()
    result = ngspice.run(deck, folder)
    return result.probes, time.time() - started


def calibrate(models_path, section, model, params, count=CALIBRATION_COUNT, first_seed=CALIBRATION_SEED,
              folder=None, workers=CALIBRATION_WORKERS):
    """Mean and sample standard deviation of delvto over `count` instances drawn by ngspice.

    The instances are split into decks of at most MAX_DEVICES, each with its own seed
    counting up from `first_seed`, and at most `workers` decks run at a time.
    """
    if count < 2:
        raise MismatchError(f"a calibration draw needs at least 2 instances, not {count}")
    sizes = [min(decks.MAX_DEVICES, count - start) for start in range(0, count, decks.MAX_DEVICES)]
    seeds = [first_seed + k for k in range(len(sizes))]
    texts = [render_calibration(str(models_path), section, model, params, seed, size)
             for seed, size in zip(seeds, sizes)]
    place = tempfile.TemporaryDirectory() if folder is None else contextlib.nullcontext(folder)
    with place as base:
        folders = [Path(base) / f"{model.lower()}_seed{seed}" for seed in seeds]
        with ProcessPoolExecutor(max_workers=max(1, min(workers, len(texts)))) as pool:
            done = list(pool.map(_run_deck, texts, folders))
    values = []
    for (probes, _), size, seed in zip(done, sizes, seeds):
        try:
            values += read_shifts(probes, model, size)
        except MismatchError as error:
            raise MismatchError(f"calibration deck of seed {seed}: {error}") from None
    drawn = np.array(values)
    return Calibration(model, float(drawn.mean()), float(drawn.std(ddof=1)), len(values), tuple(seeds),
                       tuple(seconds for _, seconds in done))


def check_calibration(expected_sigma, sample_std, bound=CALIBRATION_BOUND):
    """Relative error of the drawn standard deviation against the kit-expression sigma."""
    if not expected_sigma > 0:
        raise MismatchError(f"expected sigma {expected_sigma} is not positive")
    error = sample_std / expected_sigma - 1.0
    if abs(error) > bound:
        raise MismatchError(f"the calibration draw's standard deviation {sample_std:.6g} V is "
                            f"{100 * error:+.2f}% off the kit-expression sigma {expected_sigma:.6g} V, "
                            f"beyond {100 * bound:g}%")
    return error
