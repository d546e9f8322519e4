"""Residual limits of the cell classes, set by the raw references of the sigma proof.

A grid point's fit fails where its rms residual exceeds its class's limit, as a share of the fitted standard
deviation. Every class starts at a tenth. At a corner, the limit rises to the largest residual share among the
class's references there, but only when every value that every one of them compares is within the bound and
decided at a quarter of its reference's step. The residual share does not order the errors, so one miss keeps the
whole class at a tenth.
"""

import json
from dataclasses import dataclass, field
from pathlib import Path

from . import reference as referencemod
from . import stats

START = stats.RESIDUAL_SHARE
CLASSES = {
    "inverter": ("inv_1",),
    "NOR/AOI": ("nor2_2", "a21oi_2"),
    "MUX": ("mux2i_1",),
    "adder": ("fa_1",),
    "three-state": ("ebufn_8",),
}


class LimitError(ValueError):
    pass


def class_of(cell):
    """The class of a cell, by its short or full name."""
    short = cell.split("__")[-1]
    for name, members in CLASSES.items():
        if short in members:
            return name
    raise LimitError(f"{cell} belongs to no cell class ({', '.join(CLASSES)})")


@dataclass
class Reference:
    """One table compared at one reference point: its residual share and the errors of its statistics."""
    cell: str
    arc: str
    condition: str
    where: str
    edge: str
    quantity: str
    share: float
    errors: dict
    within: bool
    # why a compared value's reference did not decide at a quarter of its step, or is stale
    undecided: list = field(default_factory=list)
    # why its mean shift or skewness misses (reference.moment_reasons)
    moments: list = field(default_factory=list)


@dataclass
class Limit:
    name: str
    value: float = START
    references: list = field(default_factory=list)
    reason: str = ""
    # the largest relative error of a delay sigma among the class's references at the corner that hold, or None
    estimator: float = None
    estimator_reason: str = ""


def estimator_error(references):
    """The estimator's measured error of a class at a corner: the largest relative error, in size, of any sigma
    of a delay table among its references there that hold (every value within the bound and decided), with its
    reason; None where no such reference is held. A reference that misses leaves its arc out, so its error
    bounds no written table."""
    held = [reference for reference in references if reference.quantity == "delay" and reference.within]
    if not held:
        return None, "no raw reference of a delay table held at this corner"
    for reference in held:
        if not reference.errors:
            raise LimitError(f"the reference at {reference.where} {reference.edge} delay compares no sigma")
    worst = max(held, key=lambda r: max(abs(e) for e in r.errors.values()))
    kind = max(worst.errors, key=lambda k: abs(worst.errors[k]))
    error = abs(worst.errors[kind])
    return error, (f"{100 * error:.2f}%, the {kind} of the {worst.edge} delay at {worst.where}, the largest of "
                   f"{len(held)} held delay references")


def read_report(path, share_of=None):
    """The class, corner and compared tables of a sigma proof's report.

    A report that is missing or garbled, that names no class, or that holds a point of another class is an error.
    A row undecided at a quarter of its reference's step, or without finer-step samples, is not within, nor,
    given `share_of` (reference.misses_of), is a row at the report's corner whose raw figures are coarser than the
    step that its table runs at.
    """
    try:
        data = json.loads(path.read_text())
        name = data["class"]
        if name not in CLASSES:
            raise LimitError(f"the sigma proof's report {path} names no cell class (class {name!r})")
        found = []
        for point in data["points"]:
            where = point["point"]
            if class_of(where["cell"]) != name:
                raise LimitError(f"the {name} class's sigma proof report {path} holds a point of "
                                 f"{where['cell']}, of the {class_of(where['cell'])} class")
            tables = {}
            for row in point["rows"]:
                share = float(row["residual_share"])
                error = float(row["error"])
                if not (share >= 0 and abs(error) < float("inf")) or not isinstance(row["within"], bool):
                    raise LimitError(f"garbled row {row} in the sigma proof's report {path}")
                tables.setdefault((row["edge"], row["quantity"]), []).append(row)
            if not tables:
                raise LimitError(f"the sigma proof's report {path} compares nothing at {where['where']}")
            moments = referencemod.moment_reasons(point, where["where"], path)
            for (edge, quantity), rows in tables.items():
                undecided = []
                share = None
                if share_of is not None and where["condition"] == data["corner"]:
                    share = share_of(where["cell"], where["arc"], edge, quantity, tuple(where["index"]))
                for row in rows:
                    verdict = referencemod.step_verdict(row)
                    if verdict and "step_move" in row:
                        undecided.append(f"undecided: {row['statistic']} {verdict}")
                    elif verdict:
                        undecided.append(f"undecided: {verdict} for {row['statistic']}")
                    stale = referencemod.stale_reason(referencemod.raw_step_share(row), share, path) \
                        if share is not None else None
                    if stale:
                        undecided.append(f"stale: {row['statistic']}: {stale}")
                missed = moments.get((edge, quantity), [])
                found.append(Reference(where["cell"], where["arc"], where["condition"], where["where"], edge,
                                       quantity, max(float(row["residual_share"]) for row in rows),
                                       {row["statistic"]: float(row["error"]) for row in rows},
                                       all(row["within"] for row in rows) and not undecided and not missed,
                                       undecided, missed))
        corner = data["corner"]
    except OSError as error:
        raise LimitError(f"cannot read the sigma proof's report {path}: {error}") from None
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        if isinstance(error, LimitError):
            raise
        raise LimitError(f"garbled sigma proof report {path}: {error!r}") from None
    if not found:
        raise LimitError(f"the sigma proof's report {path} holds no reference point")
    return name, corner, found


def class_limits(paths, corner, share_of=None):
    """The residual limit of every class at a corner, from the references that the reports hold there, with
    stale raw figures counted as misses where `share_of` gives the run's table steps."""
    gathered = {name: [] for name in CLASSES}
    for path in paths:
        name, _, found = read_report(path, share_of)
        gathered[name] += [reference for reference in found if reference.condition == corner]
    limits = {}
    for name, references in gathered.items():
        limit = Limit(name, START, references)
        limit.estimator, limit.estimator_reason = estimator_error(references)
        misses = [reference for reference in references if not reference.within]
        if not references:
            limit.reason = "no raw reference at this corner"
        elif misses:
            parts = []
            # a reference whose values all hold and whose only miss is a moment has no worst value to name
            decided = [reference for reference in misses if not reference.undecided
                       and not (reference.moments
                                and all(abs(e) <= referencemod.BOUND for e in reference.errors.values()))]
            if decided:
                worst = max(decided, key=lambda r: max(abs(e) for e in r.errors.values()))
                error = max(worst.errors.values(), key=abs)
                parts.append(f"worst {100 * error:+.1f}% at {worst.where} {worst.edge} {worst.quantity}")
            undecided = [reference for reference in misses if reference.undecided]
            if undecided:
                first = undecided[0]
                parts.append(f"{len(undecided)} undecided, first {first.undecided[0]} at {first.where} {first.edge} "
                             f"{first.quantity}")
            moments = [reference for reference in misses if reference.moments]
            if moments:
                parts.append(f"{len(moments)} with a moment miss, first {moments[0].moments[0]}")
            limit.reason = f"{len(misses)} of {len(references)} referenced tables miss, " + ", ".join(parts)
        else:
            highest = max(references, key=lambda r: r.share)
            limit.value = max(START, highest.share)
            limit.reason = (f"every value of {len(references)} referenced tables within the bound, the highest "
                            f"residual share {highest.share:.3f} at {highest.where} {highest.edge} "
                            f"{highest.quantity}")
        limits[name] = limit
    return limits


def transition_misses_of(paths, kit, share_of=None, corner=None):
    """The transition misses of the sigma proofs' reports, keyed by cell class: one miss leaves out the transition
    LVF tables of every arc of its class, whose delay LVF and nominal tables stay (design review DR29). A miss at
    any condition of a class's report counts, and so do stale raw figures at `corner` (reference.misses_of)."""
    found = {}
    for path in paths:
        for (cell, _), reason in referencemod.misses_of(Path(path), kit, ("transition",), share_of, corner).items():
            found.setdefault(class_of(cell), []).append(reason)
    return found


def over(point, limit):
    """The point's fit leaves more than the limit's share of its fitted standard deviation unexplained."""
    return point.residual_share > limit
