"""Checks on signoff/pending: every row readable, no accuracy gate on it, every left-out cell and arc on it, and
the row of a left-out arc or table quoting the reason that its .omitted list gives."""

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


def check(rows, omitted, corner, name="oxsigma"):
    """Problems of the rows against one configuration's .omitted list, given as {left-out name: reason}; `name` is
    the configuration's name. A row that stands for a left-out arc or table must quote its reason."""
    problems = []
    keys = {key for key, _ in rows}
    for key, _ in rows:
        parts = key.split(":")
        if len(parts) >= 2 and parts[1] in ACCURACY_CHECKS:
            problems.append(f"{key}: an accuracy gate can never be pending")
    for entry, reason in omitted.items():
        cell, arc, _ = omission.read_key(entry)
        # a left-out cell fails signoff's presence item; a left-out arc or table is the project's own row
        wanted = f"omitted:{corner}:{omission.row_name(entry)}" if arc else f"{name}:liberty:{cell}/{corner}/present"
        if not any(_stands_for(key, wanted) for key in keys):
            problems.append(f"{entry} was left out of the {corner} Liberty but {wanted} is not pending")
            continue
        if not arc:
            continue
        for key, text in rows:
            difference = quoted(text, reason) if _stands_for(key, wanted) else None
            if difference:
                problems.append(f"{key}: {difference}")
    return problems


def _stands_for(key, wanted):
    # signoff allows * in a row's NAME
    return fnmatch.fnmatchcase(wanted, key) if "*" in key.split(":")[0] else wanted == key


def quoted(text, reason):
    """Why a row's text does not quote a left-out reason, or None. A note after a space may follow the reason."""
    if text.startswith(reason) and (len(text) == len(reason) or text[len(reason)].isspace()):
        return None
    at = next((k for k, (a, b) in enumerate(zip(text, reason)) if a != b), min(len(text), len(reason)))
    if at == len(text):
        return (f"the reason ends at character {at}, before the .omitted reason does ({len(reason)} characters), "
                f"which goes on '{_near(reason, at)}'")
    if at == len(reason):
        return (f"the reason goes on at character {at} without a space after the .omitted reason: "
                f"'{_near(text, at)}'")
    return (f"the reason differs from the .omitted reason at character {at}: '{_near(text, at)}' against "
            f"'{_near(reason, at)}'")


def _near(text, at, width=40):
    start = max(0, at - width)
    return ("..." if start else "") + text[start:at + width] + ("..." if at + width < len(text) else "")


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
