"""Names of what a run leaves out of its Liberty: a cell ("CELL"), an arc ("CELL ARC") or the LVF tables of one
output edge of a kept arc ("CELL ARC/EDGE_QUANTITY"), and the LVF index's name of such a table ("EDGE QUANTITY")."""

import re

EDGES = ("rise", "fall")
QUANTITIES = ("delay", "transition")
# an arc's key: related pin, output and, for a three-state arc, its kind
ARC = r"\w+->\w+(?::enable|:disable)?"
_KEY = re.compile(r"(sky130_\w+)(?: (" + ARC + r")(?:/(" + "|".join(EDGES) + r")_(" + "|".join(QUANTITIES) + r"))?)?")


class OmissionError(ValueError):
    pass


def table_name(edge, quantity):
    """The LVF index's name of an output edge's table: 'fall transition'."""
    if edge not in EDGES or quantity not in QUANTITIES:
        raise OmissionError(f"no table {edge} {quantity}")
    return f"{edge} {quantity}"


def read_table_name(name):
    """(edge, quantity) of an LVF index's table name."""
    parts = name.split(" ") if isinstance(name, str) else []
    if len(parts) != 2 or parts[0] not in EDGES or parts[1] not in QUANTITIES:
        raise OmissionError(f"'{name}' names no output edge's table")
    return parts[0], parts[1]


def key(cell, arc=None, table=None):
    """The name of a left-out cell, arc, or (with `table` as (edge, quantity)) an arc's LVF tables."""
    if table is not None and arc is None:
        raise OmissionError(f"{cell}: a table is left out of an arc")
    name = cell if arc is None else f"{cell} {arc}"
    if table is not None:
        edge, quantity = table
        table_name(edge, quantity)
        name += f"/{edge}_{quantity}"
    read_key(name)
    return name


def read_key(name):
    """(cell, arc or None, (edge, quantity) or None) of a left-out name."""
    match = _KEY.fullmatch(name) if isinstance(name, str) else None
    if not match:
        raise OmissionError(f"'{name}' names no left-out cell, arc or table")
    cell, arc, edge, quantity = match.groups()
    return cell, arc, (edge, quantity) if edge else None


def row_name(name):
    """A left-out name as a row of the pending list spells it: CELL/ARC[/EDGE_QUANTITY]."""
    read_key(name)
    return name.replace(" ", "/", 1)
