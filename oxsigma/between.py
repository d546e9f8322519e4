"""LVF tables between their grid points: the check inside every grid cell and the LVF index refined where one misses.

A timer reads every `ocv_*` table bilinearly. A delay table is checked in each grid
cell of an arc's LVF index whose four corners share one way (side state and input
edge) at the point where a scan of directed decks (oxsigma.scan) puts the bilinear
value furthest off, and a transition table, or a cell whose corners take more than
one way, at the cell's centre (the geometric mean of its two slews and of its two
loads). A Monte Carlo run there on the Liberty runs' own seeds gives the 200-sample
statistics of the cell's way, and they are compared with the bilinear value of the
written tables. Both sides use the same mismatch samples, so the difference is the
interpolation's error. The estimator's own error at the grid points comes on top of
it, so a delay table's standard deviation and early and late sigma must hold within
10% less the largest error that the raw references of the cell's class measured at
the corner, and a transition table's within 10%. The mean (the NLDM value plus the
mean shift) must hold within 5% or 2 ps, whichever is larger.

Where a delay table misses and the four corners of its cell share one way,
Monte Carlo runs on the cell's edges at the checked point's slew and load tell
along which axis the miss lies, and the middle of the cell's interval on that
axis (or on both) joins the arc's LVF index, for at most ROUNDS rounds. A cell
whose corners take more than one way straddles a change of the chosen way, which
no added point removes (design review DR25): its centre runs every one of those
ways and is reported, never refined. Once the rounds or the point budget stop the
refinement, a delay miss within SIGMA_BOUND but past its class's bound is decided
by a raw reference at its point, and a delay table that still misses has its LVF
tables left out. An arc whose delay check cannot be decided (a failed sample or
scan, a fit past its class's residual limit, no measured estimator error) is left
out. A transition table that misses at a centre of the final index has its LVF
tables left out and its nominal table kept: where the transition's sensitivity to
a threshold changes sign, its sigma has a narrow valley that added points do not
close (design review B-1).

The library run records each arc's added points by round, with the outcome of
its check (the LVF index). A run given that index replays the rounds of every
arc that passed there, so that its decks are those of the library run, and
checks only a fixed list of grid cells (design review DR26). An arc that failed
there, or that the library run did not check, is left out again (DR31), and so
is an arc that the index has no entry for.
"""

import json
import math
from dataclasses import dataclass, field, replace

import numpy as np

from . import betweenref
from . import decks
from . import liberty
from . import montecarlo
from . import omission
from . import reference
from . import scan as scanmod
from . import stats
from . import tables as tablemod

SIGMA_BOUND = 0.10
MEAN_SHARE = 0.05
# ns
MEAN_SECONDS = 0.002
ROUNDS = 4
SIGMAS = ("std", "early", "late")
# the tables whose misses add points to the LVF index; a transition table that misses is left out instead
REFINED = ("delay",)
# an arc's LVF index holds at most this many times the points of the kit's index, so that the library run of a
# corner keeps within its three hours (design review B-2): a round that would pass it is not run
POINT_FACTOR = 10
# raw samples of a reference that decides a delay check past its class's bound and within SIGMA_BOUND once the
# refinement has stopped, the largest it grows to where its rule asks more, and the most checks of one table that
# are decided so
RAW_SAMPLES = 16_000
RAW_LARGEST = 64_000
RAW_CHECKS = 8
# lattice points of a scan in one directed deck, and points of a Monte Carlo run between grid points in one deck
SCAN_POINTS = 8
CHECK_POINTS = 16
MODES = ("all", "listed")
# what judge() gives a record
JUDGED = ("errors", "mean_score", "mean_error", "worst_sigma", "worst_kind", "missed", "bound")


class BetweenError(ValueError):
    pass


def centre(low, high):
    """The geometric mean of two index points, rounded as the writer prints an index."""
    if not (low > 0 and high > low):
        raise BetweenError(f"no centre between {low} and {high}")
    return round(math.sqrt(low * high), liberty.DIGITS)


def cells_of(slews, loads):
    """Every grid cell as (i, j, slew low, slew high, load low, load high)."""
    return [(i, j, slews[i], slews[i + 1], loads[j], loads[j + 1])
            for i in range(len(slews) - 1) for j in range(len(loads) - 1)]


def sigma_errors(bilinear, direct):
    """Relative error of each bilinear sigma against the direct one; a direct value that is not positive
    cannot be compared."""
    found = {}
    for kind in SIGMAS:
        if not direct[kind] > 0:
            raise BetweenError(f"the direct {kind} is {direct[kind]}, not a positive sigma")
        found[kind] = bilinear[kind] / direct[kind] - 1
    return found


def mean_score(bilinear_mean, direct_mean):
    """The mean's error over its bound (5% of the direct mean or 2 ps, whichever is larger): above 1 misses."""
    bound = max(MEAN_SHARE * abs(direct_mean), MEAN_SECONDS)
    return (bilinear_mean - direct_mean) / bound


def judge(bilinear, direct, bound=SIGMA_BOUND):
    """Errors of one table at one point, and whether it misses: sigmas by `bound` relative, the mean by
    mean_score. `bilinear` and `direct` hold std, early, late and mean (ns)."""
    errors = sigma_errors(bilinear, direct)
    score = mean_score(bilinear["mean"], direct["mean"])
    missed = any(abs(errors[kind]) > bound for kind in SIGMAS) or abs(score) > 1
    # the sigma of largest error in size, whichever its sign
    kind = max(SIGMAS, key=lambda kind: abs(errors[kind]))
    return {"errors": errors, "mean_score": score, "mean_error": bilinear["mean"] - direct["mean"],
            "worst_sigma": abs(errors[kind]), "worst_kind": kind, "missed": missed, "bound": bound}


def delay_bound(margin):
    """The bound of a delay sigma table between grid points: SIGMA_BOUND less the estimator's measured error at
    the grid points of the cell's class, so that the two together stay within SIGMA_BOUND of raw samples."""
    if margin is None:
        raise BetweenError("the cell's class has no measured estimator error at this corner (no raw reference of "
                           "its delay tables held there), so no bound between grid points is left for its delay "
                           "tables")
    if not 0 <= margin < SIGMA_BOUND:
        raise BetweenError(f"the estimator's measured error of {100 * margin:.2f}% leaves no bound between grid "
                           f"points within {100 * SIGMA_BOUND:g}%")
    return SIGMA_BOUND - margin


def shared_way(ways):
    """The one way of a cell's four corners, or None where they take more than one."""
    found = {tuple(way) for way in ways}
    return found.pop() if len(found) == 1 else None


def additions(misses):
    """The slews and loads that missed checks add to the index, in order. Each miss gives the slews and loads
    that it asks for (asked_for)."""
    return sorted({slew for slews, _ in misses for slew in slews}), sorted({load for _, loads in misses
                                                                           for load in loads})


def asked_for(item):
    """The slews and loads that one missed check asks the index for: a scanned delay check the middle of its
    cell's slew interval, of its load interval or of both, along the axes of its Monte Carlo miss (miss_axes) where
    they were found and else as its scan's split says, and any other check its own point."""
    scanned = item.get("scan")
    if not scanned or "split" not in scanned:
        return [item["point"][0]], [item["point"][1]]
    axes = item.get("axes") or {"slew": ["slew"], "load": ["load"], "both": ["slew", "load"]}[scanned["split"]]
    middle = scanmod.PARTS // 2
    slews = [scanmod.lattice(*item["slews"])[middle]] if "slew" in axes else []
    loads = [scanmod.lattice(*item["loads"])[middle]] if "load" in axes else []
    return slews, loads


def edge_points(item):
    """The points on the edges of a delay check's cell that tell along which axis its miss lies, as (axis, pair):
    at the check's slew on the two load edges, where the bilinear value is the slew's linear interpolation, and
    at its load on the two slew edges. A check point on an edge of its cell gives none."""
    (s, l), (s0, s1), (l0, l1) = item["point"], item["slews"], item["loads"]
    if not (s0 < s < s1 and l0 < l < l1):
        return []
    return [("slew", (s, l0)), ("slew", (s, l1)), ("load", (s0, l)), ("load", (s1, l))]


def miss_axes(item):
    """The axes along which a missed delay check's Monte Carlo miss lies, from its cell's edge points (follow): a
    check point on a slew edge of its cell misses along the load, one on a load edge along the slew, and one
    inside the cell along the single axis whose edge points miss by more than half their bound, else along both.
    An edge point that could not be judged counts as a miss."""
    (s, l), (s0, s1), (l0, l1) = item["point"], item["slews"], item["loads"]
    inside = (s0 < s < s1, l0 < l < l1)
    if not any(inside):
        raise BetweenError(f"the check point ({s:g}, {l:g}) is a corner of its cell")
    if not inside[0]:
        return ["load"]
    if not inside[1]:
        return ["slew"]
    edges = item.get("edges")
    if not edges or {entry["axis"] for entry in edges} != {"slew", "load"}:
        raise BetweenError("the check has no Monte Carlo runs on its cell's edges")
    over = sorted({entry["axis"] for entry in edges if entry.get("score") is None or entry["score"] > 0.5})
    return over if len(over) == 1 else ["slew", "load"]


@dataclass
class Place:
    """One table at one (slew, load): its way, nominal value and offset (ns), samples (ns) and failed count, and
    the terms of its table (the arc's, chosen once for the table on the kit's index: design review DR28)."""
    way: tuple
    nominal: float
    offset: float
    values: np.ndarray
    failed: int
    finer: bool = False
    _stats: object = None
    terms: tuple = None

    def statistics(self, shifts):
        if self.failed:
            return None
        if self._stats is None:
            if self.terms is None:
                raise BetweenError("a place between grid points has no table terms to fit with")
            self._stats = stats.point_stats(self.values, shifts, self.nominal, self.offset, terms=self.terms)
        return self._stats


def direct_values(point):
    return {"std": point.fitted.std, "early": point.fitted.early, "late": point.fitted.late,
            "mean": point.fitted.mean}


@dataclass
class Grid:
    """An arc's LVF index and the places of every table on it."""
    slews: list
    loads: list
    places: dict = field(default_factory=dict)

    def table(self, table, shifts, pick):
        rows = []
        for s in self.slews:
            row = []
            for l in self.loads:
                point = self.places[table][(s, l)].statistics(shifts)
                if point is None:
                    return None
                row.append(pick(point))
            rows.append(row)
        return rows

    def bilinear(self, table, shifts, slew, load, nldm):
        """The bilinear value of every LVF statistic of one table at (slew, load), as a timer reads it, and the
        mean as the NLDM value plus the mean shift; None where a place has no statistics."""
        found = {}
        for kind in SIGMAS:
            values = self.table(table, shifts, lambda p, kind=kind: getattr(p.fitted, kind))
            if values is None:
                return None
            found[kind] = tablemod.bilinear(self.slews, self.loads, values, slew, load)
        shift = self.table(table, shifts, lambda p: p.mean_shift)
        found["mean"] = tablemod.bilinear(*nldm, slew, load) + tablemod.bilinear(self.slews, self.loads, shift,
                                                                                   slew, load)
        return found


def from_arc(arc):
    """The grid of an arc characterised on the kit's index."""
    grid = Grid(list(arc.slews), list(arc.loads))
    for edge, quantity in arc.tables:
        values = arc.delay if quantity == "delay" else arc.transition
        nominals = arc.nominal_delay if quantity == "delay" else arc.nominal_transition
        table = {}
        for i, s in enumerate(arc.slews):
            for j, l in enumerate(arc.loads):
                offset = float(arc.offset[edge][i, j]) if quantity == "delay" else 0.0
                table[(s, l)] = Place(tuple(arc.choice[(edge, quantity)][(i, j)]), float(nominals[edge][i, j]),
                                      offset, values[edge][i, j].copy(), int(arc.failed[edge][i, j]),
                                      (i, j) in arc.finer, terms=arc.terms.get((edge, quantity)))
        grid.places[(edge, quantity)] = table
    return grid


def to_arc(arc, grid, record):
    """The arc with its LVF tables on the grid's index, the places' statistics and the between-points record."""
    shape = (len(grid.slews), len(grid.loads))
    delay, transition, nominal_delay, nominal_transition, offset, failed = {}, {}, {}, {}, {}, {}
    choice, finer = {}, set()
    for edge, quantity in arc.tables:
        values = np.full(shape + (arc.shifts.shape[0],), np.nan)
        nominal = np.full(shape, np.nan)
        table_choice = {}
        for i, s in enumerate(grid.slews):
            for j, l in enumerate(grid.loads):
                place = grid.places[(edge, quantity)][(s, l)]
                values[i, j] = place.values
                nominal[i, j] = place.nominal
                table_choice[(i, j)] = place.way
                if place.finer:
                    finer.add((i, j))
                failed.setdefault(edge, np.zeros(shape, dtype=int))
                failed[edge][i, j] = max(failed[edge][i, j], place.failed)
                if quantity == "delay":
                    offset.setdefault(edge, np.full(shape, np.nan))[i, j] = place.offset
        (delay if quantity == "delay" else transition)[edge] = values
        (nominal_delay if quantity == "delay" else nominal_transition)[edge] = nominal
        choice[(edge, quantity)] = table_choice
    for edge in delay:
        transition.setdefault(edge, np.full(delay[edge].shape, np.nan))
        nominal_transition.setdefault(edge, np.full(shape, np.nan))
    updated = replace(arc, slews=list(grid.slews), loads=list(grid.loads), delay=delay, transition=transition,
                      nominal_delay=nominal_delay, nominal_transition=nominal_transition, offset=offset,
                      failed=failed, choice=choice, finer=sorted(finer), between=record)
    updated.statistics = {}
    for edge, quantity in arc.tables:
        table = {}
        for i, s in enumerate(grid.slews):
            for j, l in enumerate(grid.loads):
                table[(i, j)] = grid.places[(edge, quantity)][(s, l)].statistics(arc.shifts)
        updated.statistics[(edge, quantity)] = table
    return updated


@dataclass
class Setting:
    """How a run treats its LVF tables between grid points.

    index: the committed LVF index ({"CELL ARC": {"slews", "loads", "rounds"}}), whose rounds are replayed;
    check: "all" (every centre of every arc that is not left out already, refining up to ROUNDS rounds) or
    "listed" (the centres in `centres` only, no refinement) or None; centres: {"CELL ARC": [(i, j), ...]};
    limit: the residual limit of a cell's class, given the cell's name; margin: the estimator's measured error
    of a cell's class at the corner (limits.Limit.estimator), given the cell's name, or None where none is
    measured; skip: why arcs are left out already, given the cell's name, its outputs and its arcs, as
    {arc key: reason}.
    """
    index: dict = None
    check: str = None
    centres: dict = None
    limit: object = None
    margin: object = None
    skip: object = None


PASSED, FAILED, NOT_CHECKED = "passed", "failed", "not checked"
# a record's index outcome where the committed LVF index has no entry for its arc, never written to an index
NO_ENTRY = "no entry"
# the report's result of an arc kept with a delay table's LVF tables left out where its refinement stopped
DELAY_STOPPED = "delay missed where its refinement stopped"


def outcome(record):
    """The outcome of one arc's check in a run that checked every centre, as the LVF index carries it: passed,
    failed with its reasons, or not checked with the reason. A record that holds neither a check nor a reason
    has no outcome."""
    if record.get("skipped"):
        return {"status": NOT_CHECKED, "reason": record["skipped"]}
    if record.get("failed"):
        return {"status": FAILED, "reasons": list(record["failed"])}
    if record.get("checks"):
        return {"status": PASSED}
    raise BetweenError("the record holds no check of its own and no reason why, so it has no outcome")


def read_outcome(key, found):
    """An index entry's outcome, checked; an entry without one fails."""
    if found is None:
        raise BetweenError(f"{key}: the LVF index entry carries no outcome of the run that wrote it, so nothing "
                           "says whether its LVF tables held between grid points")
    status = found.get("status") if isinstance(found, dict) else None
    if status == PASSED and set(found) == {"status"}:
        return found
    if status == FAILED and set(found) == {"status", "reasons"} and isinstance(found["reasons"], list) \
            and found["reasons"] and all(isinstance(line, str) and line for line in found["reasons"]):
        return found
    if status == NOT_CHECKED and set(found) == {"status", "reason"} and isinstance(found["reason"], str) \
            and found["reason"]:
        return found
    raise BetweenError(f"{key}: garbled outcome {found}")


def read_index(path, outcomes=True):
    """The arcs of a committed LVF index. Every entry must carry its outcome unless `outcomes` is false (an index
    that is being given its outcomes)."""
    try:
        data = json.loads(path.read_text())
        arcs = data["arcs"]
        if not isinstance(arcs, dict) or not arcs:
            raise BetweenError("it holds no arc")
        for key, entry in arcs.items():
            for axis in ("slews", "loads"):
                if not all(isinstance(v, (int, float)) for v in entry[axis]):
                    raise BetweenError(f"{key}: {axis} are not numbers")
            if not all(isinstance(name, str) and isinstance(reasons, list)
                       for name, reasons in entry["left_out_tables"].items()):
                raise BetweenError(f"{key}: garbled left-out tables")
            for name in entry["left_out_tables"]:
                omission.read_table_name(name)
            for added in entry["rounds"]:
                if set(added) != {"slews", "loads"}:
                    raise BetweenError(f"{key}: a round names {sorted(added)}, not slews and loads")
                for axis in ("slews", "loads"):
                    if not all(isinstance(v, (int, float)) for v in added[axis]):
                        raise BetweenError(f"{key}: added {axis} are not numbers")
            if outcomes or "outcome" in entry:
                read_outcome(key, entry.get("outcome"))
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise BetweenError(f"cannot read the LVF index {path}: {error}") from None
    return arcs


def _report_rows(text):
    """The between-points table of a corner report: {"CELL ARC": [result of each row]}, and the failed arcs'
    reasons: {"CELL ARC": [reason, ...]}."""
    lines = text.splitlines()
    # reports written before the check moved off the centres head the table with 'centres before'
    heads = [k for k, line in enumerate(lines)
             if line.startswith(("| arc | quantity | cells before |", "| arc | quantity | centres before |"))]
    if len(heads) != 1:
        raise BetweenError(f"the report has {len(heads)} tables of the LVF tables between grid points, not one")
    rows = {}
    for line in lines[heads[0] + 2:]:
        if not line.startswith("|"):
            break
        columns = [column.strip() for column in line.strip().strip("|").split("|")]
        if len(columns) != 11 or not columns[0] or not columns[-1]:
            raise BetweenError(f"cannot read the report's row '{line}'")
        rows.setdefault(columns[0], []).append(columns[-1])
    failed = {}
    starts = [k for k, line in enumerate(lines) if line.startswith("Arcs whose LVF tables miss between grid points")]
    if len(starts) > 1:
        raise BetweenError("the report lists the failed arcs twice")
    for line in lines[starts[0] + 2:] if starts else []:
        if not line.startswith("- "):
            break
        name, colon, reasons = line[2:].partition(": ")
        if not colon or not reasons or name in failed:
            raise BetweenError(f"cannot read the report's failed arc '{line}'")
        failed[name] = _reasons(reasons)
    return rows, failed


def _reasons(text):
    """A failed arc's reasons as the report joins them ('; '). A delay centre's reason holds its plain
    figures and its raw reference's after a '; ' of their own (plain_text, raw_text), so those parts go back onto
    the reason before them."""
    found = []
    for part in text.split("; "):
        if part.startswith((PLAIN, RAW)) and found:
            found[-1] += "; " + part
        else:
            found.append(part)
    return found


def outcomes_from_report(index, note, report_text, omitted):
    """The outcome of every arc of an LVF index without outcomes, read from the corner report and the left-out
    list (name to reason) that the run which wrote the index wrote beside it. Every arc must have one result in
    the report, and the left-out list must agree with it."""
    generated = [line for line in report_text.splitlines() if line.startswith("Generated by ")]
    if generated != [note]:
        raise BetweenError("the report was not written by the run that wrote the LVF index")
    rows, failed = _report_rows(report_text)
    if set(rows) != set(index):
        raise BetweenError(f"the report's arcs differ from the LVF index's: only in the report "
                           f"{sorted(set(rows) - set(index))}, only in the index {sorted(set(index) - set(rows))}")
    if set(failed) - set(rows):
        raise BetweenError(f"the report lists failed arcs that its table lacks: {sorted(set(failed) - set(rows))}")
    found = {}
    for key, results in sorted(rows.items()):
        if len(set(results)) != 1:
            raise BetweenError(f"{key}: the report's rows give different results ({results})")
        result = results[0]
        cell, arc, _ = omission.read_key(key)
        entry = index[key]
        if result == "left out":
            if key not in failed:
                raise BetweenError(f"{key}: left out, but the report lists no reason")
            joined = "; ".join(failed[key])
            if joined not in omitted.get(key, ""):
                raise BetweenError(f"{key}: the left-out list does not give the report's reasons")
            found[key] = {"status": FAILED, "reasons": failed[key]}
            continue
        if key in failed:
            raise BetweenError(f"{key}: listed as failed, but its result is '{result}'")
        if result.startswith("not checked: "):
            if key not in omitted and cell not in omitted:
                raise BetweenError(f"{key}: not checked, but the left-out list names neither the arc nor its cell")
            found[key] = {"status": NOT_CHECKED, "reason": result[len("not checked: "):]}
            continue
        held, _, tables = result.partition("; LVF left out: ")
        if held not in ("delay holds", DELAY_STOPPED):
            raise BetweenError(f"{key}: cannot read the result '{result}'")
        named = sorted(tables.split(", ")) if tables else []
        if named != sorted(entry["left_out_tables"]):
            raise BetweenError(f"{key}: the report leaves out {named}, the LVF index {sorted(entry['left_out_tables'])}")
        for name in named:
            if omission.key(cell, arc, omission.read_table_name(name)) not in omitted:
                raise BetweenError(f"{key}: the {name} LVF tables are left out, but the left-out list lacks them")
        if key in omitted:
            raise BetweenError(f"{key}: its delay held, but the left-out list names the arc")
        found[key] = {"status": PASSED}
    return found


def read_centres(path, kit):
    """A fixed list of centres: [{"cell", "arc", "cell_index": [i, j]}], i and j counted from the end where
    negative. Keyed by 'FULLCELL ARC'."""
    try:
        items = json.loads(path.read_text())
        if not isinstance(items, list) or not items:
            raise BetweenError(f"{items!r} lists no centre")
        found = {}
        for item in items:
            if set(item) != {"cell", "arc", "cell_index"} or len(item["cell_index"]) != 2:
                raise BetweenError(f"garbled centre {item}")
            i, j = item["cell_index"]
            if not (isinstance(i, int) and isinstance(j, int)):
                raise BetweenError(f"garbled centre {item}")
            found.setdefault(f"{kit.full_name(item['cell'])} {item['arc']}", []).append((i, j))
    except (OSError, ValueError, TypeError, AttributeError) as error:
        raise BetweenError(f"cannot read the centres {path}: {error}") from None
    return found


def write_index(path, records, note, outcomes_by=None):
    """Each arc's LVF index with the outcome of its check. `outcomes_by` says how the outcomes were added, where a
    command other than the run that checked the centres added them."""
    arcs = {}
    for key, record in sorted(records.items()):
        try:
            found = record.get("outcome") or outcome(record)
        except BetweenError as error:
            raise BetweenError(f"{key}: {error}") from None
        arcs[key] = {"slews": record["base_slews"], "loads": record["base_loads"], "rounds": record["rounds"],
                     "left_out_tables": record.get("left_out_tables", {}), "outcome": read_outcome(key, found)}
    data = {"generated_by": note}
    if outcomes_by:
        data["outcomes_by"] = outcomes_by
    data["arcs"] = arcs
    path.write_text(json.dumps(data, indent=1) + "\n")


class Checker:
    """The runs of one arc between its grid points, through the characteriser's nominal and Monte Carlo runs."""

    def __init__(self, engine, plan, arc, netlist, device_shifts, key, margin=None):
        self.engine = engine
        self.plan = plan
        self.arc = arc
        self.netlist = netlist
        self.device_shifts = device_shifts
        self.key = key
        # the estimator's measured error of the cell's class at the corner, or None where none is measured
        self.margin = margin
        self.nominals = [dict() for _ in plan.benches]
        self.scanned = {}

    def scan(self, wanted):
        """The first-order delay sigma (ns) of (pair, way) items from directed decks (oxsigma.scan), or None
        where an instance failed. Each side state runs its own nominal runs at the pairs, planned from the arc's
        nominal index, and its pairs in decks of SCAN_POINTS points side by side."""
        by_state = {}
        for pair, (state, number) in wanted:
            if (pair, (state, number)) not in self.scanned:
                by_state.setdefault(state, {}).setdefault(pair, set()).add(number)
        for state in sorted(by_state):
            bench = self.plan.benches[state]
            pairs = sorted(by_state[state])
            numbers = tuple(sorted({n for ns in by_state[state].values() for n in ns}))
            nominal = self.engine._at(bench, pairs, self.netlist, self.plan.knowns[state])
            shifts = scanmod.rows(len(bench.devices))

            def run(chunk):
                points = [decks.Point(k, s, l, self.engine.corner.temp, self.engine.corner.vdd)
                          for k, (s, l) in enumerate(chunk)]
                found, failed, _ = self.engine.watched(
                    bench, points, {bench.output: {p.index: nominal[pair] for p, pair in zip(points, chunk)}},
                    self.netlist, sorted({l for _, l in chunk}), numbers=numbers, shifts=shifts)
                values = {}
                for p, pair in zip(points, chunk):
                    for number in numbers:
                        if failed[p.index]:
                            values[(pair, (state, number))] = None
                            continue
                        delays = [found[bench.output][p.index][number][k]["delay"] * 1e9
                                  for k in range(shifts.shape[0])]
                        values[(pair, (state, number))] = scanmod.first_order(delays)
                return values

            chunks = [pairs[k:k + SCAN_POINTS] for k in range(0, len(pairs), SCAN_POINTS)]
            for values in montecarlo._each(run, chunks):
                self.scanned.update(values)
        return {item: self.scanned[item] for item in wanted}

    def _nominal(self, pairs, fresh=False):
        """Nominal results of every way at the pairs, planned from the arc's nominal index. With `fresh`, every
        pair runs, known or not, so that the decks of added points do not depend on the centres run before."""
        todo = list(pairs) if fresh else [pair for pair in pairs if pair not in self.nominals[0]]
        if todo:
            found = montecarlo._each(lambda k: self.engine._at(self.plan.benches[k], todo, self.netlist,
                                                               self.plan.knowns[k]), list(range(len(self.plan.benches))))
            for k, results in enumerate(found):
                self.nominals[k].update(results)

    def samples(self, wanted, share=decks.STEP_SHARE_MONTECARLO):
        """Samples (ns) and failed counts of (pair, way, quantity) items: {(pair, way): (runs, failed)}, run by
        side state with the input edges each needs, on the Liberty runs' seeds."""
        self._nominal(sorted({pair for pair, _ in wanted}))
        by_state = {}
        for pair, (state, number) in wanted:
            by_state.setdefault(state, {}).setdefault(pair, set()).add(number)
        found = {}
        for state in sorted(by_state):
            numbers = tuple(sorted({n for ns in by_state[state].values() for n in ns}))
            pairs = sorted(by_state[state])
            bench = self.plan.benches[state]

            def run(chunk):
                points = [decks.Point(k, s, l, self.engine.corner.temp, self.engine.corner.vdd)
                          for k, (s, l) in enumerate(chunk)]
                nominal = {p.index: self.nominals[state][pair] for p, pair in zip(points, chunk)}
                runs, failed, probes = self.engine.montecarlo(bench, points, nominal, self.netlist,
                                                              sorted({l for _, l in chunk}), numbers=numbers,
                                                              share=share)
                drawn, unread = montecarlo.threshold_shifts(
                    bench, self.device_shifts, probes,
                    montecarlo.subdeck_counts(self.engine.samples, len(bench.devices)), self.engine.seed)
                if not np.array_equal(drawn, self.arc.shifts, equal_nan=True):
                    raise montecarlo.CharacteriseError(f"{self.key}: the runs between grid points drew other "
                                                       "mismatch samples than the Liberty runs")
                return {(pair, (state, number)): (runs[p.index][number], failed[p.index] + len(unread))
                        for p, pair in zip(points, chunk) for number in numbers}

            # the points run in decks of CHECK_POINTS side by side, each deck on the Liberty runs' seeds
            chunks = [pairs[k:k + CHECK_POINTS] for k in range(0, len(pairs), CHECK_POINTS)]
            for part in montecarlo._each(run, chunks):
                found.update(part)
        return found

    def place(self, pair, way, quantity, run):
        samples, failed = run
        count = self.engine.samples
        values = np.full(count, np.nan)
        for sample, read in samples.items():
            values[sample] = read[quantity] * 1e9
        result = self.nominals[way[0]][pair][way[1]]
        offset = result["offset"] * 1e9 if quantity == "delay" else 0.0
        return Place(tuple(way), result[quantity] * 1e9, offset, values, failed)

    def places(self, wanted, limit):
        """Places of (pair, way, table) items, each run with its table's step (montecarlo.step_check), and again
        with a finer step where its fit is poor."""
        def share(table, poor=False):
            own = self.arc.table_share.get(table, decks.STEP_SHARE_MONTECARLO)
            return max(own, decks.STEP_SHARE_MONTECARLO * montecarlo.FINER_STEP) if poor else own

        def run(items, poor=False):
            by_share = {}
            for pair, way, table in items:
                by_share.setdefault(share(table, poor), set()).add((pair, way))
            return {step: self.samples(needed, step) for step, needed in sorted(by_share.items())}

        runs = run(wanted)
        found = {}
        for pair, way, (edge, quantity) in wanted:
            found[(pair, way, (edge, quantity))] = self.place(pair, way, quantity,
                                                              runs[share((edge, quantity))][(pair, way)])
            found[(pair, way, (edge, quantity))].terms = self.arc.terms.get((edge, quantity))
        poor = {(pair, way) for (pair, way, _), place in found.items()
                if place.statistics(self.arc.shifts) is not None and place.statistics(self.arc.shifts).poor_fit}
        if poor:
            again = [(pair, way, table) for pair, way, table in wanted if (pair, way) in poor]
            runs = run(again, poor=True)
            for pair, way, table in again:
                place = self.place(pair, way, table[1], runs[share(table, poor=True)][(pair, way)])
                place.finer = True
                place.terms = self.arc.terms.get(table)
                found[(pair, way, table)] = place
        return found

    def raw(self, pair, way, table, written):
        """A raw reference of the way's delay at the pair against the written (bilinear) std, early and late sigma
        (ns): RAW_SAMPLES in sub-decks with the reference seeds at the table's own step, and more, up to
        RAW_LARGEST, where the rule of its raw samples asks more. Returns {"samples", "rows"} (betweenref.judge)."""
        self._nominal([pair])
        state, number = way
        bench = self.plan.benches[state]
        place = decks.Point(0, pair[0], pair[1], self.engine.corner.temp, self.engine.corner.vdd)
        share = self.arc.table_share.get(table, decks.STEP_SHARE_MONTECARLO)
        where = f"{self.key} {table[0]} delay at slew {pair[0]:g}, load {pair[1]:g}"
        count = RAW_SAMPLES
        while True:
            nominal = {bench.output: {0: self.nominals[state][pair]}}
            delays, moves = betweenref.raw_run(self.engine, bench, place, nominal, self.netlist, number, count, share,
                                               where)
            rows = betweenref.rows_of(written, delays, moves)
            asked = max(row["required"] for row in rows)
            if asked <= count or count >= RAW_LARGEST:
                return {"samples": count, "rows": rows}
            count = min(RAW_LARGEST, 1000 * math.ceil(asked / 1000))

    def extend(self, grid, slews, loads, limit):
        """Add slews and loads to the grid: every new point runs every way nominally and its slowest way with
        mismatch, as the kit's points did."""
        grid.slews = sorted(set(grid.slews) | set(slews))
        grid.loads = sorted(set(grid.loads) | set(loads))
        first = next(iter(grid.places.values()))
        new = [(s, l) for s in grid.slews for l in grid.loads if (s, l) not in first]
        if not new:
            return
        self._nominal(new, fresh=True)
        wanted = []
        for pair in new:
            combined = montecarlo.combine(self.plan.ways, self.nominals, pair)
            for edge, quantity in self.arc.tables:
                wanted.append((pair, tuple(combined[edge]["ways"][quantity]), (edge, quantity)))
        for (pair, way, table), place in self.places(wanted, limit).items():
            grid.places[table][pair] = place


def _nldm(arc, edge, quantity):
    nominal = arc.nldm_delay if quantity == "delay" else arc.nldm_transition
    return arc.nldm_slews, arc.nldm_loads, nominal[edge].tolist()


def check_cells(checker, grid, cells, limit):
    """Check every table of the given cells: a delay table whose cell's corners share one way at the lattice
    point of its cell's scan where the bilinear value is furthest off (oxsigma.scan), within the bound that the
    class's estimator error leaves (delay_bound), and a transition table, or a cell that straddles a change of
    way, at the cell's centre within SIGMA_BOUND. Returns the records of each cell and table."""
    arc = checker.arc
    # a delay table's bound, or why it has none, in which case it runs neither scan nor Monte Carlo
    try:
        delay, no_bound = delay_bound(checker.margin), None
    except BetweenError as error:
        delay, no_bound = None, str(error)
    plan, scans = [], []
    for i, j, s0, s1, l0, l1 in cells:
        for table in arc.tables:
            corners = [grid.places[table][(s, l)].way for s in (s0, s1) for l in (l0, l1)]
            way = shared_way(corners)
            ways = [way] if way is not None else sorted({tuple(w) for w in corners})
            scanned = table[1] in REFINED and way is not None and delay is not None
            if scanned:
                axes = (scanmod.lattice(s0, s1), scanmod.lattice(l0, l1))
                scans += [((s, l), way) for s in axes[0] for l in axes[1]]
            plan.append([i, j, s0, s1, l0, l1, table, way, ways, axes if scanned else None])
    sigma = checker.scan(sorted(set(scans))) if scans else {}
    wanted, steps = [], []
    for i, j, s0, s1, l0, l1, table, way, ways, axes in plan:
        pair, found = (centre(s0, s1), centre(l0, l1)), None
        reason = no_bound if table[1] in REFINED else None
        if axes is not None:
            lost = [point for point in ((s, l) for s in axes[0] for l in axes[1]) if sigma[(point, way)] is None]
            if lost:
                reason = f"the scan failed at {len(lost)} of its {len(axes[0]) * len(axes[1])} lattice points"
            else:
                values = {point: sigma[(point, way)] for point in ((s, l) for s in axes[0] for l in axes[1])}
                s, l, error = scanmod.peak(axes[0], axes[1], values)
                pair, found = (s, l), {"point": [s, l], "first_order_error": error}
                found["split"], found["predicted"] = scanmod.split(axes[0], axes[1], values, delay)
        if reason is None:
            wanted += [(pair, w, table) for w in ways]
        steps.append((i, j, s0, s1, l0, l1, pair, table, way, ways, found, reason))
    places = checker.places(wanted, limit) if wanted else {}
    records = []
    for i, j, s0, s1, l0, l1, pair, table, way, ways, found, reason in steps:
        edge, quantity = table
        record = {"cell": [i, j], "slews": [s0, s1], "loads": [l0, l1], "point": list(pair),
                  "edge": edge, "quantity": quantity, "straddles": way is None, "ways": [], "undecided": reason,
                  "scan": found}
        if reason is not None:
            records.append(record)
            continue
        bound = delay if quantity in REFINED else SIGMA_BOUND
        bilinear = grid.bilinear(table, arc.shifts, *pair, _nldm(arc, edge, quantity))
        if bilinear is None:
            record["undecided"] = "a corner of the cell has no statistics (failed samples)"
            records.append(record)
            continue
        record["bilinear"] = bilinear
        # the plain 200-sample standard deviation beside the fitted one, so that a miss in the samples can be told
        # from a miss in the fit
        plain = grid.table(table, arc.shifts, lambda p: p.sample_std)
        record["plain_bilinear_std"] = tablemod.bilinear(grid.slews, grid.loads, plain, *pair)
        for w in ways:
            place = places[(pair, w, table)]
            entry = {"way": list(w), "finer": place.finer}
            point = place.statistics(arc.shifts)
            if point is None:
                record["undecided"] = f"{place.failed} samples failed at the point"
            elif point.residual_share > limit:
                record["undecided"] = (f"the point's fit leaves {point.residual_share:.3f} of its standard deviation, "
                                       f"past the class's limit of {limit:.3f}")
            else:
                entry["direct"] = direct_values(point)
                entry["residual_share"] = point.residual_share
                entry["plain_std"] = point.sample_std
                try:
                    entry.update(judge(bilinear, entry["direct"], bound))
                except BetweenError as error:
                    record["undecided"] = str(error)
            record["ways"].append(entry)
        if record["undecided"] is None and not record["straddles"]:
            record.update({k: record["ways"][0][k] for k in JUDGED + ("plain_std",)})
        elif record["undecided"] is None:
            # the way that the method would choose at the centre: the slowest by nominal value
            own = checker.nominals
            values = [(w, own[w[0]][pair][w[1]][quantity]) for w in ways]
            chosen = max(values, key=lambda item: item[1])[0]
            record["centre_way"] = list(chosen)
            mine = next(entry for entry in record["ways"] if entry["way"] == list(chosen))
            record.update({k: mine[k] for k in JUDGED + ("plain_std",)})
        records.append(record)
    return records


def cell_key(record):
    return (*record["slews"], *record["loads"])


def _bad(item):
    """A decided miss of a cell whose corners share a way, unless a raw reference at the point held it within
    SIGMA_BOUND (decide), or a check that cannot be decided."""
    return bool(item["undecided"]) or (item["missed"] and not item["straddles"] and not item.get("raw_within"))


def follow(checker, grid, items, limit):
    """Run the Monte Carlo points on the edges of each missed delay check's cell (edge_points) on the Liberty
    runs' seeds, judge the bilinear value there against the check's bound, and give each item the axes of its
    miss (miss_axes). An edge point's score is its worst sigma error over the bound, or its mean's share of its
    bound where that is larger."""
    arc = checker.arc
    wanted = sorted({(pair, tuple(item["ways"][0]["way"]), (item["edge"], item["quantity"]))
                     for item in items for _, pair in edge_points(item)})
    places = checker.places(wanted, limit) if wanted else {}
    for item in items:
        table, way = (item["edge"], item["quantity"]), tuple(item["ways"][0]["way"])
        item["edges"] = []
        for axis, pair in edge_points(item):
            entry = {"axis": axis, "point": list(pair), "score": None}
            point = places[(pair, way, table)].statistics(arc.shifts)
            if point is None:
                entry["undecided"] = "failed samples"
            elif point.residual_share > limit:
                entry["undecided"] = f"a fit that leaves {point.residual_share:.3f} of its standard deviation"
            else:
                bilinear = grid.bilinear(table, arc.shifts, *pair, _nldm(arc, *table))
                judged = judge(bilinear, direct_values(point), item["bound"])
                entry.update(errors=judged["errors"], mean_score=judged["mean_score"],
                             score=max(judged["worst_sigma"] / item["bound"], abs(judged["mean_score"])))
            item["edges"].append(entry)
        item["axes"] = miss_axes(item)


def decide(checker, grid, checks):
    """Decide with a raw reference each miss of a delay table of the final index that is past its class's bound
    but within SIGMA_BOUND, its mean within its own bound, where no miss of that table is worse and it has at
    most RAW_CHECKS of them. A miss whose standard deviation and early and late sigma all hold within SIGMA_BOUND
    of the raw reference, decided at a quarter of its step and at the size that its rule asks, no longer counts
    (raw_within)."""
    final = {(s0, s1, l0, l1) for _, _, s0, s1, l0, l1 in cells_of(grid.slews, grid.loads)}
    latest = {}
    for item in checks:
        latest[(cell_key(item), item["edge"], item["quantity"])] = item
    by_table = {}
    for (key, edge, quantity), item in latest.items():
        if key in final and quantity in REFINED and _bad(item):
            by_table.setdefault((edge, quantity), []).append(item)
    for table, items in sorted(by_table.items()):
        if len(items) > RAW_CHECKS or any(item["undecided"] or item["straddles"] or item["worst_sigma"] > SIGMA_BOUND
                                          or abs(item["mean_score"]) > 1 for item in items):
            continue
        for item in sorted(items, key=lambda item: item["cell"]):
            try:
                found = checker.raw(tuple(item["point"]), tuple(item["ways"][0]["way"]), table, item["bilinear"])
            except (betweenref.BetweenReferenceError, reference.ReferenceError) as error:
                # a reference that cannot run leaves its miss standing, and the table out with the reason
                found = {"samples": None, "rows": [], "failed": str(error)}
            item["raw"] = found
            item["raw_within"] = bool(found["rows"]) and all(row["within"] for row in found["rows"])


def refine(checker, grid, limit, rounds=ROUNDS):
    """Check every centre of the grid, adding the slew and load of each centre that a table misses for up to
    `rounds` rounds, within the point budget (a transition table's only where its LVF is not left out already,
    and the delay tables' first where the budget does not hold both). Returns the grid and the record.

    A delay centre that cannot be decided fails the arc. A table that misses at a check of the final index, or
    a transition table that cannot be decided there, has its LVF tables left out with its nominal table kept: a
    transition table's because added points do not close the valley where its sensitivity changes sign (design
    review B-1), a delay table's once the last round or the point budget stops the refinement (design review
    B-3), with the reason that stopped it, unless a raw reference decides each of its misses within SIGMA_BOUND
    (decide). A delay miss before the last round is split along the axes of its Monte Carlo miss (follow).
    """
    record = {"base_slews": list(grid.slews), "base_loads": list(grid.loads), "rounds": [], "checks": [],
              "failed": None, "left_out_tables": {}}
    checked = set()
    # why the refinement stopped with delay misses left
    stopped = None
    for number in range(rounds + 1):
        todo = [c for c in cells_of(grid.slews, grid.loads) if (c[2], c[3], c[4], c[5]) not in checked]
        found = check_cells(checker, grid, todo, limit)
        for item in found:
            item["round"] = number
            checked.add(cell_key(item))
        record["checks"] += found
        delay = [item for item in found if item["quantity"] in REFINED]
        undecided = [item for item in delay if item["undecided"]]
        if undecided:
            record["failed"] = [_describe(item) for item in undecided]
            break
        bad = [item for item in delay if _bad(item)]
        if bad and number < rounds:
            follow(checker, grid, [item for item in bad if item.get("scan") and not item["straddles"]], limit)
        misses = [asked_for(item) for item in bad]
        # a transition table's decided misses refine the index too, unless its LVF is left out already
        settled = getattr(getattr(checker, "engine", None), "settled", None)
        moving = [asked_for(item) for item in found
                  if item["quantity"] not in REFINED and not item["undecided"] and item.get("missed")
                  and not item.get("straddles")
                  and not (settled and settled(checker.arc, (item["edge"], item["quantity"])))]
        if not misses and not moving:
            break
        if number == rounds:
            if misses:
                stopped = f"after {rounds} rounds of LVF index refinement"
            break
        budget = POINT_FACTOR * len(record["base_slews"]) * len(record["base_loads"])
        chosen = None
        # every miss's point where the budget holds them, else the delay misses' alone
        for wanted in (misses + moving, misses):
            if not wanted:
                continue
            slews, loads = additions(wanted)
            size = (len(set(grid.slews) | set(slews)), len(set(grid.loads) | set(loads)))
            if size[0] * size[1] <= budget:
                chosen = (slews, loads)
                break
            if wanted is misses and misses:
                stopped = (f"round {number + 1} would take the LVF index to {size[0]} x {size[1]} points, past "
                           f"{budget:g} ({POINT_FACTOR:g} times the kit's)")
        if chosen is None:
            break
        slews, loads = chosen
        record["rounds"].append({"slews": slews, "loads": loads})
        checker.extend(grid, slews, loads, limit)
    if stopped:
        decide(checker, grid, record["checks"])
    record["stopped"] = stopped
    record["left_out_tables"] = left_out_tables(record["checks"], grid.slews, grid.loads, stopped)
    return grid, record


def left_out_tables(checks, slews, loads, stopped=None):
    """Tables that miss at a check of the final index, and transition tables that cannot be decided there:
    {"EDGE QUANTITY": every such check described}. Delay tables are named only given `stopped`, why the
    refinement stopped with delay misses left, which starts each one's list; an undecided delay check fails the
    arc instead (refine)."""
    final = {(s0, s1, l0, l1) for _, _, s0, s1, l0, l1 in cells_of(slews, loads)}
    latest = {}
    for item in checks:
        latest[(cell_key(item), item["edge"], item["quantity"])] = item
    found = {}
    for (key, edge, quantity), item in sorted(latest.items(), key=lambda entry: entry[1]["cell"]):
        if key not in final:
            continue
        if quantity not in REFINED and _bad(item):
            found.setdefault(omission.table_name(edge, quantity), []).append(_describe(item))
        elif quantity in REFINED and stopped and not item["undecided"] and _bad(item):
            found.setdefault(omission.table_name(edge, quantity), [stopped]).append(_describe(item))
    return found


def replay(checker, arc, entry, limit):
    """The arc on a committed LVF index whose run passed it: its rounds' points run as that run ran them, and the
    transition tables that it left out are left out again."""
    found = read_outcome(checker.key, entry.get("outcome"))
    if found["status"] != PASSED:
        raise BetweenError(f"{checker.key}: the committed LVF index's outcome is '{found['status']}', not passed")
    grid = from_arc(arc)
    _same_start(checker.key, grid, entry)
    for added in entry["rounds"]:
        checker.extend(grid, [float(v) for v in added["slews"]], [float(v) for v in added["loads"]], limit)
    return grid, _replayed(entry, found)


def left_out_by_index(key, arc, entry):
    """The record of an arc that the committed LVF index's run failed or did not check, or None where it passed.
    Such an arc is left out with that run's reasons and runs no added point: nothing says that its LVF tables hold
    between grid points."""
    found = read_outcome(key, entry.get("outcome"))
    if found["status"] == PASSED:
        return None
    _same_start(key, from_arc(arc), entry)
    record = _replayed(entry, found)
    if found["status"] == FAILED:
        record["failed"] = list(found["reasons"])
        record["headline"] = (f"the LVF tables missed between grid points in the run that wrote the LVF index, with "
                              f"{len(entry['rounds'])} rounds of LVF index refinement")
    else:
        record["failed"] = [found["reason"]]
        record["headline"] = ("the run that wrote the LVF index did not check its LVF tables between grid points, "
                              "because it left the arc out already")
    return record


def lacking(key, grid):
    """The record of an arc on the kit's grid that the committed LVF index has no entry for. Such an arc is left
    out and runs no added point or centre: nothing says that its LVF tables hold between grid points."""
    return {"base_slews": list(grid.slews), "base_loads": list(grid.loads), "rounds": [], "checks": [],
            "failed": [f"the committed LVF index has no entry for {key}, so nothing says that its LVF tables hold "
                       "between grid points"],
            "left_out_tables": {}, "headline": "left out without a check between grid points",
            "index_outcome": {"status": NO_ENTRY}}


def _same_start(key, grid, entry):
    if [float(v) for v in entry["slews"]] != grid.slews or [float(v) for v in entry["loads"]] != grid.loads:
        raise BetweenError(f"{key}: the committed LVF index starts from another grid than the kit's")


def _replayed(entry, found):
    return {"base_slews": list(entry["slews"]), "base_loads": list(entry["loads"]),
            "rounds": [dict(added) for added in entry["rounds"]], "checks": [], "failed": None,
            "left_out_tables": {name: list(reasons) for name, reasons in entry["left_out_tables"].items()},
            "index_outcome": found}


def check_listed(checker, grid, record, listed, limit):
    """Check the listed cells of the grid (i and j counted from the end where negative); any miss fails."""
    count_s, count_l = len(grid.slews) - 1, len(grid.loads) - 1
    cells = []
    for i, j in listed:
        ii, jj = (i + count_s if i < 0 else i), (j + count_l if j < 0 else j)
        if not (0 <= ii < count_s and 0 <= jj < count_l):
            raise BetweenError(f"{checker.key}: no grid cell [{i}, {j}] in its {count_s} x {count_l} cells")
        cells.append((ii, jj, grid.slews[ii], grid.slews[ii + 1], grid.loads[jj], grid.loads[jj + 1]))
    found = check_cells(checker, grid, cells, limit)
    for item in found:
        item["round"] = "listed"
    record["checks"] += found
    # a table whose LVF tables the committed index leaves out is reported, not judged
    written = [item for item in found if _written(item, record)]
    bad = [item for item in written if _bad(item)]
    if bad:
        record["failed"] = [_describe(item) for item in bad]
    record["listed"] = True
    return record


def _written(item, record):
    return omission.table_name(item["edge"], item["quantity"]) not in record.get("left_out_tables", {})


def _describe(item):
    index = "the listed cell" if item.get("round") == "listed" else f"round {item.get('round', 0)}'s cell"
    at = "the scan's worst point" if item.get("scan") else "the centre"
    where = (f"{item['edge']} {item['quantity']} at {at} of {index} {item['cell']} (slew {item['point'][0]:g}, "
             f"load {item['point'][1]:g})")
    if item["undecided"]:
        return f"{where}: undecided, {item['undecided']}"
    errors = ", ".join(f"{kind} {100 * item['errors'][kind]:+.1f}%" for kind in SIGMAS)
    text = (f"{where}: bilinear against direct {errors}, mean {1e3 * item['mean_error']:+.2f} ps "
            f"({abs(item['mean_score']):.2f} of its bound)")
    return text + plain_text(item) + raw_text(item)


PLAIN = "plain 200-sample std "
RAW = "raw reference of "


def raw_text(item):
    """A raw reference's figures where one decided the check, or ''."""
    found = item.get("raw")
    if not found:
        return ""
    if found.get("failed"):
        return f"; {RAW}the point could not run ({found['failed']}), not within {100 * SIGMA_BOUND:g}%"
    rows = ", ".join(f"{row['statistic']} {100 * row['error']:+.1f}%"
                     + ("" if row["decided"] else " (undecided)") + (" (undersized)" if row["undersized"] else "")
                     for row in found["rows"])
    verdict = "within" if item.get("raw_within") else "not within"
    return f"; {RAW}{found['samples']} samples against the bilinear value {rows}, {verdict} {100 * SIGMA_BOUND:g}%"


def plain_text(item):
    """For a delay centre, its plain 200-sample standard deviation against the bilinear value of its corners'
    plain values, or '' where the record lacks them (a record of a run before they were kept)."""
    if item["quantity"] != "delay" or item.get("plain_std") is None or item.get("plain_bilinear_std") is None:
        return ""
    error = item["plain_bilinear_std"] / item["plain_std"] - 1
    return (f"; {PLAIN}{item['plain_std']:.6f} ns at the point against "
            f"{item['plain_bilinear_std']:.6f} ns bilinear of its corners' ({100 * error:+.1f}%)")


def apply(engine, cell_name, plan, arc, netlist, device_shifts, setting, reason=None):
    """The arc after the between-points treatment that the setting asks for.

    `reason` says why the arc is left out already (its own failed points or fits, a raw reference, its cell).
    Such an arc writes no LVF table, so neither its centres nor a committed index's added points are run: it
    keeps the kit's index and the record says why. An arc that the committed index has no entry for is left out
    the same way, whatever the reason, and its record fails so that the run leaves it out.
    """
    key = f"{cell_name} {arc.key}"
    limit = setting.limit(cell_name) if setting.limit else stats.RESIDUAL_SHARE
    if setting.check == "all" and setting.index is not None:
        raise BetweenError("a run that checks every centre builds its own LVF index")
    grid = from_arc(arc)
    record = {"base_slews": list(grid.slews), "base_loads": list(grid.loads), "rounds": [], "checks": [],
              "failed": None, "left_out_tables": {}}
    listed = (setting.centres or {}).get(key, []) if setting.check == "listed" else []
    if setting.index is not None and key not in setting.index:
        record = lacking(key, grid)
        record["listed"] = bool(listed)
        if reason:
            record["skipped"] = reason
        return to_arc(arc, grid, record)
    if reason:
        record["skipped"] = reason
        record["listed"] = bool(listed)
        return to_arc(arc, grid, record)
    if setting.index is not None:
        out = left_out_by_index(key, arc, setting.index[key])
        if out is not None:
            # reported with its listed centres, not checked
            out["listed"] = bool(listed)
            return to_arc(arc, grid, out)
    checker = Checker(engine, plan, arc, netlist, device_shifts, key,
                      setting.margin(cell_name) if setting.margin else None)
    if setting.index is not None:
        grid, record = replay(checker, arc, setting.index[key], limit)
    if setting.check == "all":
        grid, record = refine(checker, grid, limit)
    elif listed:
        check_listed(checker, grid, record, listed, limit)
    return to_arc(arc, grid, record)


def listed_verdict(records, centres):
    """What a run that checks listed centres prints, and whether it passed.

    `records` holds the between-points record of every arc that the run characterised, by "CELL ARC", and
    `centres` the listed centres by the same key. A listed arc that the run did not characterise or that the
    committed LVF index has no entry for, a miss or a centre that cannot be decided fails. An arc that is left
    out already, by this run or by the committed LVF index's outcome, is reported and not judged. Only decided
    records of written tables whose cell does not straddle a change of way count, and a run that counts none
    fails.
    """
    lines, misses = [], []
    decided = straddling = unwritten = 0
    for key in sorted(key for key, cells in centres.items() if cells):
        record = records.get(key)
        if record is None:
            misses.append(f"{key}: the listed centres name an arc that this run did not characterise")
            continue
        if (record.get("index_outcome") or {}).get("status") == NO_ENTRY:
            misses.append(f"{key}: the listed centres name an arc that the committed LVF index lacks, so none of "
                          "them can be checked")
            continue
        if record.get("skipped"):
            lines.append(f"not checked between grid points: {key}, left out already ({record['skipped']})")
            continue
        if (record.get("index_outcome") or {}).get("status") in (FAILED, NOT_CHECKED):
            lines.append(f"not checked between grid points: {key}, left out by the committed LVF index "
                         f"({'; '.join(record['failed'])})")
            continue
        listed = [item for item in record.get("checks", []) if item.get("round") == "listed"]
        if not listed:
            misses.append(f"{key}: no listed centre of it was checked")
        misses += [f"{key}: {line}" for line in record.get("failed") or []]
        for item in listed:
            if not _written(item, record):
                unwritten += 1
            elif item["straddles"]:
                straddling += 1
            elif not item["undecided"]:
                decided += 1
    lines += [f"MISS between grid points: {line}" for line in misses]
    if misses:
        lines.append(f"between-points check FAILED: {len(misses)} listed arcs or centres miss or cannot be decided")
        return lines, False
    if not decided:
        lines.append("between-points check FAILED: the listed centres decided no written table")
        return lines, False
    lines.append(f"between-points check passed: {decided} written tables decided at the listed centres, each within "
                 f"its bounds ({straddling} straddling a change of way and {unwritten} of left-out LVF tables "
                 "reported, not judged)")
    return lines, True


def stage(setting):
    """The characteriser's treatment of a cell's arcs between grid points under `setting`: every arc that its
    `skip` leaves out already keeps the kit's index, and every other arc is replayed, checked or refined."""
    def treat(engine, cell_name, plans, data, netlist, device_shifts):
        skipped = setting.skip(cell_name, data.outputs, data.arcs) if setting.skip else {}
        return montecarlo._each(lambda arc: apply(engine, cell_name, plans[arc.key], arc, netlist, device_shifts,
                                                  setting, skipped.get(arc.key)), data.arcs)
    return treat


def _figures(records):
    """Worst and median error of sigma (the largest of std, early and late, relative) and of the mean (over the
    direct mean) among decided, unstraddled records; None where there are none."""
    decided = [r for r in records if not r["undecided"] and not r["straddles"]]
    if not decided:
        return None
    sigma = [r["worst_sigma"] for r in decided]
    # the mean's error as a share of its bound (5% of the direct mean or 2 ps)
    mean = [abs(r["mean_score"]) for r in decided]
    return {"centres": len(decided), "sigma_worst": max(sigma), "sigma_median": float(np.median(sigma)),
            "mean_worst": max(mean), "mean_median": float(np.median(mean)),
            "misses": sum(r["missed"] for r in decided),
            "raw_within": sum(bool(r["missed"] and r.get("raw_within")) for r in decided)}


def summary(record, slews, loads):
    """What the check of one arc found: per quantity, the figures of the first check (the kit's index) and of
    the cells of the final index, the points added, the straddling cells and why it failed or was skipped."""
    found = {"rounds": record.get("rounds", []), "slews": len(slews), "loads": len(loads),
             "added_slews": len(slews) - len(record.get("base_slews", slews)),
             "added_loads": len(loads) - len(record.get("base_loads", loads)),
             "failed": record.get("failed"), "skipped": record.get("skipped"), "listed": record.get("listed", False),
             "left_out_tables": record.get("left_out_tables", {}), "headline": record.get("headline"),
             "index_outcome": (record.get("index_outcome") or {}).get("status"),
             "checked": bool(record.get("checks")), "tables": {}, "straddling": []}
    checks = record.get("checks", [])
    latest = {}
    for item in checks:
        latest[(cell_key(item), item["edge"], item["quantity"])] = item
    final = {(s0, s1, l0, l1) for _, _, s0, s1, l0, l1 in cells_of(slews, loads)}
    for quantity in ("delay", "transition"):
        before = [r for r in checks if r["quantity"] == quantity and r["round"] in (0, "listed")]
        after = [r for (key, _, q), r in latest.items() if q == quantity and key in final]
        if before:
            found["tables"][quantity] = {"before": _figures(before), "after": _figures(after)}
        if quantity == "delay":
            # each output edge's delay table apart, at the cells of the final index
            found["delay_after"] = {edge: _figures([r for r in after if r["edge"] == edge])
                                    for edge in sorted({r["edge"] for r in after})}
    # every delay centre that missed, in any round, with its plain 200-sample figures beside the fitted ones
    found["delay_misses"] = [_describe(item) for item in checks
                             if item["quantity"] == "delay" and not item["undecided"] and not item["straddles"]
                             and item["missed"]]
    for item in checks:
        if item["straddles"] and not item["undecided"]:
            found["straddling"].append({
                "cell": item["cell"], "point": item["point"], "edge": item["edge"], "quantity": item["quantity"],
                "bilinear": item["bilinear"], "centre_way": item["centre_way"],
                "ways": [{"way": entry["way"], "direct": entry["direct"], "errors": entry["errors"],
                          "mean_error": entry["mean_error"]} for entry in item["ways"]],
                "worst_sigma": item["worst_sigma"], "worst_kind": item["worst_kind"], "missed": item["missed"]})
    return found
