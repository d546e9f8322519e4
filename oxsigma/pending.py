"""Checks on signoff/pending: every row readable, no accuracy gate on it, every left-out cell and arc on it."""

import fnmatch
import re

from . import omission

# checks whose miss can never be pending: the kit median, the arcs against ngspice, and the own proofs
ACCURACY_CHECKS = {"reference", "arcs", "writer", "sampling", "surrogate_mean", "surrogate_sigma", "path", "yield"}

_ROW = re.compile(r"^(\S+)\s+(\S.*)$")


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
        cell, arc, _ = omission.read_key(entry)
        # a left-out cell fails signoff's presence item; a left-out arc or table is the project's own row
        wanted = f"omitted:{corner}:{omission.row_name(entry)}" if arc else f"{name}:liberty:{cell}/{corner}/present"
        # signoff allows * in a row's NAME
        if not any(fnmatch.fnmatchcase(wanted, key) if "*" in key.split(":")[0] else wanted == key for key in keys):
            problems.append(f"{entry} was left out of the {corner} Liberty but {wanted} is not pending")
    return problems


def read_omitted(path):
    return list(read_omitted_reasons(path))


def read_omitted_reasons(path):
    """The left-out names of a .omitted list, each with its reason, in order."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise PendingError(f"cannot read {path}: {error}") from None
    found = {}
    for line in lines:
        if not line.strip():
            continue
        name, _, reason = line.partition("\t")
        try:
            omission.read_key(name)
        except omission.OmissionError:
            reason = ""
        if not reason or name in found:
            raise PendingError(f"{path}: garbled line '{line}'")
        found[name] = reason
    return found
