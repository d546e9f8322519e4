"""Checks on signoff/pending: every row readable, no accuracy gate on it, every left-out cell and arc on it."""

import fnmatch
import re

# checks whose miss can never be pending: the kit median, the arcs against ngspice, and the own proofs
ACCURACY_CHECKS = {"reference", "arcs", "writer", "sampling", "surrogate_mean", "surrogate_sigma", "path", "yield"}

_ROW = re.compile(r"^(\S+)\s+(\S.*)$")
# an arc's key: related pin, output and, for a three-state arc, its kind
ARC = r"\w+->\w+(:enable|:disable)?"
# an output edge's LVF tables left out of an arc that is kept
TABLE = ARC + r"/(rise|fall)_(delay|transition)"


class PendingError(ValueError):
    pass


def read(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise PendingError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        match = _ROW.match(line)
        if not match or ":" not in match.group(1):
            raise PendingError(f"{path}:{number}: a row is a NAME:CHECK key and a reason, not '{line}'")
        rows.append((match.group(1), match.group(2)))
    return rows


def check(rows, omitted_cells, corner, name="oxsigma"):
    """Problems of the rows against one configuration's .omitted list; `name` is the configuration's name."""
    problems = []
    keys = {key for key, _ in rows}
    for key, _ in rows:
        parts = key.split(":")
        if len(parts) >= 2 and parts[1] in ACCURACY_CHECKS:
            problems.append(f"{key}: an accuracy gate can never be pending")
    for entry in omitted_cells:
        cell, _, arc = entry.partition(" ")
        # a left-out cell fails signoff's presence item; a left-out arc is the project's own row
        wanted = f"omitted:{corner}:{cell}/{arc}" if arc else f"{name}:liberty:{cell}/{corner}/present"
        # signoff allows * in a row's NAME
        if not any(fnmatch.fnmatchcase(wanted, key) if "*" in key.split(":")[0] else wanted == key for key in keys):
            problems.append(f"{entry} was left out of the {corner} Liberty but {wanted} is not pending")
    return problems


def read_omitted(path):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PendingError(f"cannot read {path}: {error}") from None
    cells = []
    for line in lines:
        if not line.strip():
            continue
        name, _, reason = line.partition("\t")
        cell, _, arc = name.partition(" ")
        if not cell.startswith("sky130_") or not reason or (arc and not (re.fullmatch(ARC, arc)
                                                                         or re.fullmatch(TABLE, arc))):
            raise PendingError(f"{path}: garbled line '{line}'")
        cells.append(name)
    return cells
