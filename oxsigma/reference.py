"""Sigma proof against the raw samples of larger runs.

At a fixed list of points, the 200-sample statistics (the Liberty run's own at
its corner, or a run with the same seeds at another supply and temperature)
are compared with the raw standard deviation or the raw 0.135% and 99.865%
quantiles of a reference drawn from sub-decks with their own seeds. Each
reference's size is checked against what the point's fitted distribution asks
for, so that the reference's own standard error is at most a third of the bound.
The reference's first sub-decks, about 2000 samples, run again at a quarter of
its step, and a compared statistic that moves by more than that third leaves the
reference undecided, which fails. A run can take the raw figures of a committed
report instead of its full reference and then simulates only those first
sub-decks, at both steps.
"""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells as cellmod
from . import decks
from . import kit as kitmod
from . import montecarlo
from . import stats

BOUND = 0.10
OWN_ERROR = BOUND / 3
# first seed of the reference sub-decks; the Liberty runs use 11 onwards and the calibration 5000 onwards
REFERENCE_SEED = 100_000
# the samples of every reference point that run again at a quarter of its step
STEP_SAMPLES = 2000
# the moment check: a written mean shift or skewness within this many joint standard errors of the raw samples'
# value, and no check on fewer samples
MOMENT_SIGMAS = 3
MOMENT_LEAST = 100
CHECKS = ("std", "quantiles")
QUANTITIES = ("delay", "transition")
KINDS = cellmod.KINDS


class ReferenceError(ValueError):
    pass


def load_points(path):
    try:
        points = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReferenceError(f"cannot read the reference points {path}: {error}") from None
    wanted = {"cell", "related", "output", "index", "check", "samples"}
    for point in points:
        keys = set(point)
        if not wanted <= keys or keys - wanted - {"vdd", "temp", "tables", "kind", "share"}:
            raise ReferenceError(f"garbled reference point {point}")
        share = point.get("share", decks.STEP_SHARE_MONTECARLO)
        if not (isinstance(share, int) and not isinstance(share, bool) and share >= decks.STEP_SHARE_MONTECARLO):
            raise ReferenceError(f"garbled reference point {point}: share is a whole number of steps a transition, "
                                 f"at least {decks.STEP_SHARE_MONTECARLO}")
        if point["check"] not in CHECKS or len(point["index"]) != 2 or int(point["samples"]) < 2:
            raise ReferenceError(f"garbled reference point {point}")
        if point.get("kind", "combinational") not in KINDS:
            raise ReferenceError(f"garbled reference point {point}: kind is one of {', '.join(KINDS)}")
        kind = KINDS[point.get("kind", "combinational")]
        for table in point.get("tables", []):
            if (len(table) != 2 or table[0] not in ("rise", "fall") or table[1] not in QUANTITIES
                    or tuple(table) not in montecarlo.tables_of(kind)):
                raise ReferenceError(f"garbled table {table} of reference point {point}")
    return points


def tables_of(point):
    """The (output edge, quantity) tables that a point compares, every one of its arc's unless it names some."""
    named = point.get("tables")
    if not named:
        return list(montecarlo.tables_of(KINDS[point.get("kind", "combinational")]))
    return [tuple(table) for table in named]


def arc_of(cell, point):
    """The arc of the cell that a reference point names, by pins and kind, or an error."""
    kind = KINDS[point.get("kind", "combinational")]
    for arc in cellmod.arcs(cell):
        if (arc.related, arc.output, arc.kind) == (point["related"], point["output"], kind):
            return arc
    raise ReferenceError(f"{cell.name} has no {kind} arc {point['related']}->{point['output']}")


def companions(cell, arc, grids):
    """The other arcs whose Liberty runs watch the same decks as this arc's: the combinational arcs of the same
    input pin whose index has the same slews and as many loads (oxsigma.montecarlo.share_groups)."""
    if arc.kind != "combinational":
        return []
    own = grids[montecarlo.grid_key(arc)]
    found = []
    for other in cellmod.arcs(cell):
        if other.kind != "combinational" or other.related != arc.related or other.output == arc.output:
            continue
        grid = grids[montecarlo.grid_key(other)]
        if list(grid.slews) == list(own.slews) and len(grid.loads) == len(own.loads):
            found.append(other)
    return found


def std_size(kurtosis, own_error=OWN_ERROR):
    """Samples whose standard deviation has a relative standard error of own_error, for this kurtosis."""
    if not kurtosis >= 1:
        raise ReferenceError(f"kurtosis {kurtosis} is not a kurtosis")
    return math.ceil((kurtosis - 1) / (4 * own_error ** 2))


def quantile_size(values, probability, own_error=OWN_ERROR):
    """Samples whose 3-sigma statistic at `probability` has a relative standard error of own_error.

    The quantile's standard error is sqrt(p (1 - p) / n) / f(q), with the density f taken
    from the fitted distribution's values around q, and the mean's sigma / sqrt(n) is added to it.
    """
    values = np.asarray(values, dtype=float)
    # a narrow secant: the density changes fast in the tail
    spread = min(probability, 1 - probability) / 20
    low, centre, high = np.quantile(values, [probability - spread, probability, probability + spread])
    if not high > low:
        raise ReferenceError("the fitted distribution has no density at its quantile")
    density = 2 * spread / (high - low)
    distance = abs(centre - np.mean(values))
    numerator = math.sqrt(probability * (1 - probability)) / density + np.std(values)
    return math.ceil((numerator / (own_error * distance)) ** 2)


def required_size(point_stats, check, dimensions):
    """What the rule asks of a reference for one table at one point, from its 200-sample fit."""
    if check == "std":
        return std_size(point_stats.fitted.kurtosis)
    values = stats.evaluate(point_stats.fit, stats.standard_draws(dimensions))
    return max(quantile_size(values, p) for p in stats.QUANTILES)


def check_size(samples, required, where):
    if samples < required:
        raise ReferenceError(f"{where}: a reference of {samples} samples is smaller than the {required} "
                             f"that its rule asks for")


def raw_statistics(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ReferenceError("the reference samples are missing or not numbers")
    mean = float(np.mean(values))
    low, high = np.quantile(values, stats.QUANTILES)
    return {"count": int(values.size), "mean": mean, "std": float(np.std(values, ddof=1)),
            "early": (mean - float(low)) / 3, "late": (float(high) - mean) / 3}


def judge_moment(estimate, raw, raw_error, estimate_error):
    """An estimated moment against the raw samples' value, within MOMENT_SIGMAS of their joint standard error.

    The check resolves a factor of 2 where the raw value is more than twice that bound away from zero, so that a
    halved or doubled estimate misses; a swapped sign then misses as well."""
    values = (estimate, raw, raw_error, estimate_error)
    if not all(math.isfinite(value) for value in values) or raw_error <= 0 or estimate_error < 0:
        raise ReferenceError(f"a moment of {estimate} against {raw} with standard errors {raw_error} and "
                             f"{estimate_error} cannot be judged")
    estimate, raw, raw_error, estimate_error = (float(value) for value in values)
    bound = MOMENT_SIGMAS * math.hypot(raw_error, estimate_error)
    return {"estimate": estimate, "raw": raw, "raw_error": raw_error, "estimate_error": estimate_error,
            "bound": bound, "within": bool(abs(estimate - raw) <= bound), "resolves": bool(abs(raw) > 2 * bound)}


def raw_moments(values):
    """Mean and skewness of a reference's raw samples, and their count."""
    values = np.asarray(values, dtype=float) if values is not None else np.array([])
    if values.ndim != 1 or values.size < MOMENT_LEAST or not np.all(np.isfinite(values)):
        raise ReferenceError(f"the moment check needs at least {MOMENT_LEAST} raw samples, and the reference holds "
                             f"{values.size if values.ndim == 1 else 'no list of'} usable ones")
    mean, _, skewness = stats.sample_moments(values)
    return mean, skewness, values.size


def null_errors(draws, count):
    """Standard errors of the mean and of the skewness of `count` samples of the distribution that `draws` stand
    for, by the delta method on its central moments up to the sixth.

    The check asks whether the raw samples could come from the written distribution, so their errors are those of
    that distribution. A bootstrap of the raw samples themselves reads its tail from the samples and comes out
    low for a skewed one: at inv_1's rise delay at 0.6 V (skewness 0.89), 23,000 raw samples bootstrapped to
    0.022, where sets of 23,000 from a log-normal of that skewness spread by 0.029.
    """
    values = np.asarray(draws, dtype=float)
    centred = values - np.mean(values)
    m2, m3, m4, m5, m6 = (float(np.mean(centred ** k)) for k in range(2, 7))
    if not m2 > 0 or count < 2:
        raise ReferenceError("the written distribution has no spread, so no standard error of its moments")
    third = m6 - m3 * m3 - 6 * m4 * m2 + 9 * m2 ** 3
    variance = (third / m2 ** 3 - 3 * m3 * (m5 - 4 * m3 * m2) / m2 ** 4 + 2.25 * m3 * m3 * (m4 - m2 * m2) / m2 ** 5)
    return math.sqrt(m2 / count), math.sqrt(max(variance, 0.0) / count)


def moment_rows(edge, quantity, new, nominal, resampled, raw_values, dimensions):
    """The mean shift (mean minus the nominal run's value) and the skewness that the Liberty writes for one
    table, each judged against the reference's raw samples at the same point. The raw values' errors are those
    of as many samples of the written distribution (null_errors), and the estimate's own error is the spread of
    its bootstrap resamples."""
    mean, skewness, count = raw_moments(raw_values)
    mean_error, skewness_error = null_errors(stats.evaluate(new.fit, stats.standard_draws(dimensions)), count)
    rows = []
    for moment, estimate, raw, raw_error, spread in (
            ("mean_shift", new.fitted.mean - nominal, mean - nominal, mean_error,
             [found.mean for found in resampled]),
            ("skewness", new.fitted.skewness, skewness, skewness_error, [found.skewness for found in resampled])):
        row = judge_moment(estimate, raw, raw_error, float(np.std(spread, ddof=1)))
        rows.append(dict(row, edge=edge, quantity=quantity, moment=moment, raw_samples=count))
    return rows


def step_samples(count, devices):
    """The samples of the reference's first whole sub-decks that hold STEP_SAMPLES, at most the reference's count.

    The sub-decks are those that the engine's watched() splits `count` samples into, so a run of this many samples
    with the reference's seed draws exactly the reference's first samples.
    """
    per_deck = min(count, decks.MAX_DEVICES // devices)
    if per_deck < 1:
        raise ReferenceError(f"{count} samples of {devices} devices fit no sub-deck of {decks.MAX_DEVICES} devices")
    return min(count, per_deck * math.ceil(STEP_SAMPLES / per_deck))


def step_move(coarse, fine):
    """Relative move of a raw statistic from the reference's step to a quarter of it, and whether the reference
    decides, which it does where the move is at most its own error."""
    if not coarse > 0 or not fine > 0:
        raise ReferenceError(f"a statistic of {coarse} at the reference's step and {fine} at a quarter of it "
                             "is not positive")
    move = fine / coarse - 1
    return move, abs(move) <= OWN_ERROR


def step_verdict(row):
    """None where a report row's reference decided at a quarter of its step, else why it did not.

    A row without a step move has no finer-step samples and is undecided. A move and a decision that disagree
    are a garbled row (ValueError).
    """
    if "step_move" not in row:
        return "no finer-step samples"
    move = float(row["step_move"])
    decided = row["decided"]
    if not math.isfinite(move) or not isinstance(decided, bool) or decided != (abs(move) <= OWN_ERROR):
        raise ValueError(f"step move {row['step_move']!r} and decision {decided!r} disagree")
    return None if decided else f"moved {100 * move:+.2f}% at a quarter of its step"


def compare(estimate, reference, bound=BOUND):
    """Relative error of an estimate against its reference, and whether it is within the bound."""
    if not reference > 0:
        raise ReferenceError(f"reference value {reference} is not positive")
    error = estimate / reference - 1
    return error, abs(error) <= bound


@dataclass
class Result:
    point: dict
    rows: list = field(default_factory=list)
    coefficients: dict = field(default_factory=dict)
    # the step check's runs: side state, input edges, samples and sub-decks
    step_runs: list = field(default_factory=list)
    # the mean shift and skewness of each table against the raw samples (moment_rows)
    moments: list = field(default_factory=list)

    @property
    def misses(self):
        return [row for row in self.rows if not row["within"]] + [row for row in self.moments if not row["within"]]


def _place(point, corner):
    """Where a reference point lies: cell, pins, kind, index, supply and temperature (the corner's by default)."""
    return (point["cell"].split("__")[-1], point["related"], point["output"], point.get("kind", "combinational"),
            [int(k) for k in point["index"]], float(point.get("vdd", corner.vdd)),
            float(point.get("temp", corner.temp)))


def _named(point, corner):
    cell, related, output, kind, index, vdd, temp = _place(point, corner)
    return f"{cell} {related}->{output} ({kind}) at {index}, {vdd:g} V, {temp:g} C"


def _kinds(point):
    return ("std",) if point["check"] == "std" else ("early", "late")


# the words of a report's run note whose raw figures were read from an earlier report
RAW_NOTE = "with the raw reference figures read from"


@dataclass
class RawFigures:
    """The raw reference figures of a committed sigma proof's report, for a run that does not simulate them again."""
    path: object
    corner: str
    run: str
    core_seconds: float
    points: list

    # the core-seconds of the run that simulated the raw figures, where the report names that run (its own, or
    # the full run that a --raw-from report read them from), else None
    simulated_seconds: float = None

    @property
    def samples(self):
        """The report's raw samples: the sum of its points' sample counts."""
        return sum(int(found["point"]["samples"]) for found in self.points)

    @property
    def rate(self):
        """Core-seconds a raw sample of the run that simulated these figures, an upper bound of a sample's own
        cost since that run's decks also held its estimates and nominal runs; None where no report names it."""
        if self.simulated_seconds is None or not self.samples > 0:
            return None
        return self.simulated_seconds / self.samples

    def rows_for(self, point, corner):
        """Each compared (edge, quantity, statistic) of the point: its raw figure, sample count and the way
        (side state, input edge) its reference ran. A point or row that the report lacks is an error."""
        if self.corner != corner.name:
            raise ReferenceError(f"{self.path} is a sigma proof of {self.corner}, not of {corner.name}")
        place = _place(point, corner)
        matched = [found for found in self.points if _place(found["point"], corner) == place]
        if not matched:
            raise ReferenceError(f"{self.path} holds no point {_named(point, corner)}, so it has no raw figures "
                                 "for it")
        rows = {}
        for found in matched:
            for row in found["rows"]:
                key = (row["edge"], row["quantity"], row["statistic"])
                if key in rows:
                    raise ReferenceError(f"{self.path} holds two {key[2]} rows of the {key[0]} {key[1]} at "
                                         f"{_named(point, corner)}")
                rows[key] = (row, found["point"])
        figures = {}
        for edge, quantity in tables_of(point):
            for kind in _kinds(point):
                if (edge, quantity, kind) not in rows:
                    raise ReferenceError(f"{self.path} holds no {kind} row of the {edge} {quantity} at "
                                         f"{_named(point, corner)}")
                row, owner = rows[(edge, quantity, kind)]
                if row["reference_samples"] != int(point["samples"]):
                    raise ReferenceError(f"{self.path} has {row['reference_samples']} raw samples for the {kind} of "
                                         f"the {edge} {quantity} at {_named(point, corner)}, where the point asks "
                                         f"{point['samples']}")
                way = owner["ways"].get(f"{edge} {quantity}")
                if not isinstance(way, list) or len(way) != 2:
                    raise ReferenceError(f"{self.path} names no way of the {edge} {quantity} at "
                                         f"{_named(point, corner)}")
                figures[(edge, quantity, kind)] = {"reference": row["reference"],
                                                   "reference_samples": row["reference_samples"], "way": tuple(way),
                                                   "step_share": raw_step_share(row),
                                                   "step_move": row.get("step_move")}
        return figures


def read_raw(path):
    """The raw figures of a sigma proof's report. A missing or garbled report is an error."""
    try:
        data = json.loads(path.read_text())
        figures = RawFigures(path, data["corner"], data["run"], float(data["ngspice_core_seconds_used"]),
                             data["points"])
        # a report whose raw figures came from another report names that run's cost only if that run
        # simulated them itself
        source = data.get("raw_from")
        if source is None:
            figures.simulated_seconds = figures.core_seconds
        elif RAW_NOTE not in source["run"]:
            figures.simulated_seconds = float(source["ngspice_core_seconds_used"])
        if not isinstance(figures.corner, str) or not isinstance(figures.run, str) or not figures.run:
            raise ValueError("no corner or run note")
        if not (math.isfinite(figures.core_seconds) and figures.core_seconds >= 0):
            raise ValueError(f"core-seconds {figures.core_seconds}")
        if not isinstance(figures.points, list) or not figures.points:
            raise ValueError("no points")
        for found in figures.points:
            where = found["point"]
            if not (all(isinstance(where[key], str) for key in ("cell", "related", "output"))
                    and isinstance(where["samples"], int) and where["samples"] >= 2 and len(where["index"]) == 2
                    and isinstance(where["ways"], dict)):
                raise ValueError(f"point {where}")
            for row in found["rows"]:
                value = row["reference"]
                if not (row["edge"] in ("rise", "fall") and row["quantity"] in QUANTITIES
                        and row["statistic"] in ("std", "early", "late")
                        and isinstance(value, (int, float)) and not isinstance(value, bool)
                        and math.isfinite(value) and value > 0
                        and isinstance(row["reference_samples"], int)):
                    raise ValueError(f"row {row}")
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise ReferenceError(f"cannot read the raw figures of {path}: {error}") from None
    return figures


def step_price(figures, samples, scale=1):
    """Core-seconds of a point's step check priced from the run that simulated the report's raw figures: its
    core-seconds over its raw samples, times the samples for the run at the reference's step and times
    FINER_STEP as much for the quarter step, each `scale` times finer than the raw figures' step.

    An upper bound, because that run's core-seconds also hold its estimate and nominal decks and a step n times
    finer takes at most n times as many time points.
    """
    if figures.rate is None:
        raise ReferenceError(f"{figures.path} names no run that simulated its raw figures, so it prices no run")
    return figures.rate * samples * scale, figures.rate * samples * scale * montecarlo.FINER_STEP


def _condition(corner, point):
    vdd = float(point.get("vdd", corner.vdd))
    temp = float(point.get("temp", corner.temp))
    if vdd == corner.vdd and temp == corner.temp:
        return corner
    name = f"{corner.process}_{temp:g}C_{vdd:g}V"
    return kitmod.Corner(name, corner.process, vdd, temp, False)


class Prover:
    """Proves reference points at a corner. With `raw` (the RawFigures of a committed report) each point's raw
    figures are read from that report, and only the step check's first sub-decks are simulated, at both steps."""

    def __init__(self, kit, corner, runner, header, raw=None, settled=None, rerun=()):
        self.kit = kit
        self.corner = corner
        self.runner = runner
        self.header = header
        self.raw = raw
        # the tables whose LVF the Liberty run left out before their step check (montecarlo.Characteriser.settled),
        # so that a point at the corner is proved on the statistics that the Liberty run made
        self.settled = settled
        # with raw figures, the quantities whose stale or undecided tables run their whole reference again, at
        # the step that their table runs at
        self.rerun = tuple(rerun)
        if self.rerun and raw is None:
            raise ReferenceError("only raw figures read from a report can be run again")
        self._cells = {}

    def _corner_arc(self, engine, cell_name, arc, sharing):
        # the arc with those that share its runs, whose decks are then those of a characterisation of every arc
        keys = tuple(sorted([arc.key] + [other.key for other in sharing]))
        if (cell_name, keys) not in self._cells:
            self._cells[(cell_name, keys)] = engine.cell(cell_name, arcs=list(keys))
        for data in self._cells[(cell_name, keys)].arcs:
            if data.key == arc.key:
                return data
        raise ReferenceError(f"{cell_name} has no arc {arc.key}")

    def prove(self, point, plan=False):
        """The point's comparisons, or with `plan` only the reference size its rule asks for and the step check's
        runs (no reference run)."""
        figures = self.raw.rows_for(point, self.corner) if self.raw else None
        condition = _condition(self.corner, point)
        engine = montecarlo.Characteriser(self.kit, condition, self.runner, self.header)
        engine.settled = self.settled
        full = self.kit.full_name(point["cell"])
        cell, netlist, grids, _ = montecarlo.describe(self.kit, condition, full)
        arc = arc_of(cell, point)
        sharing = companions(cell, arc, grids)
        benches = [decks.bench_for(cell, arc, self.kit.full_name, k, grids) for k in range(len(arc.states))]
        grid = grids[montecarlo.grid_key(arc)]
        i, j = point["index"]
        if not (0 <= i < len(grid.slews) and 0 <= j < len(grid.loads)):
            raise ReferenceError(f"{full} {arc.key}: index {point['index']} lies outside its "
                                 f"{len(grid.slews)} x {len(grid.loads)} grid")
        slew, load = grid.slews[i], grid.loads[j]
        place = decks.Point(0, slew, load, condition.temp, condition.vdd)
        where = f"{full} {arc.key} at {condition.vdd:g} V, {condition.temp:g} C, slew {slew:g}, load {load:g}"
        device_shifts = engine.device_shifts(cell)
        tables = tables_of(point)

        # the 200-sample statistics that the Liberty holds, or would hold at this condition, and the way
        # (side state, input edge) of each table there
        nominals = {}
        if condition is self.corner:
            data = self._corner_arc(engine, full, arc, sharing)
            if any(data.failed[edge][i, j] for edge in data.failed) or data.shift_failures:
                raise ReferenceError(f"{where}: the Liberty run has failed samples at this point")
            choice = {table: tuple(data.choice[table][(i, j)]) for table in tables}
            # the reference runs with the step that the Liberty's samples of this point had, each table's own
            # where the step check refined it (design review DR32)
            shares = {table: data.share_at(table, (i, j)) for table in tables}
            estimates = {(edge, quantity): (_values(data, edge, quantity, i, j), data.shifts,
                                            _nominal(data, edge, quantity, i, j), _offset(data, edge, quantity, i, j))
                         for edge, quantity in tables}
            # the point is fitted with its table's terms, as the Liberty's value is (design review DR28)
            terms = {}
            for table in tables:
                if table not in data.terms:
                    raise ReferenceError(f"{where} {table[0]} {table[1]}: the Liberty run chose no terms for the table")
                terms[table] = data.terms[table]
        else:
            nominals = {k: engine.nominal(bench, [place], netlist) for k, bench in enumerate(benches)}
            knowns = [{(slew, load): nominals[k][0]} for k in range(len(benches))]
            combined = montecarlo.combine(montecarlo.ways_of(benches), knowns, (slew, load))
            choice = {(edge, quantity): combined[edge]["ways"][quantity] for edge, quantity in tables}
            share = decks.STEP_SHARE_MONTECARLO
            # no table is built at this condition, so the point's terms are its own, with the hinge stage on
            # transitions as a table's
            estimates = self._estimates(engine, benches, choice, place, nominals, netlist, tables, device_shifts,
                                        share, where)
            terms = own_terms(estimates)
            # as in a characterisation, a fit that leaves too much unexplained runs again with a finer step
            if any(stats.point_stats(*found, terms=terms[key]).poor_fit for key, found in estimates.items()):
                share *= montecarlo.FINER_STEP
                estimates = self._estimates(engine, benches, choice, place, nominals, netlist, tables,
                                            device_shifts, share, where)
                terms = own_terms(estimates)
            shares = {table: share for table in tables}
        # a point may ask its reference to run finer than its table, where the reference at the table's own step
        # moved too much at a quarter of it to decide; raw figures coarser than that are then stale as well
        shares = {table: max(found, point.get("share", found)) for table, found in shares.items()}

        def way_share(state, numbers):
            # a way runs once for all its tables, with the finest step of any of them
            return max(shares[table] for number in numbers for table in _tables_of_way(choice, tables, (state, number)))

        # raw figures taken at a coarser step than the table's own (design review DR32) are another reference:
        # their values are misses with the reason, and the reference must run again
        stale = {}
        if figures:
            for (edge, quantity, _), figure in figures.items():
                reason = stale_reason(figure["step_share"], shares[(edge, quantity)], self.raw.path)
                if reason:
                    stale[(edge, quantity)] = reason
                if figure["way"] != tuple(choice[(edge, quantity)]):
                    raise ReferenceError(f"{where} {edge} {quantity}: the reference of {self.raw.path} ran side state "
                                         f"and input edge {list(figure['way'])}, where this run chooses "
                                         f"{list(choice[(edge, quantity)])}")
        # the runs of the point, a side state with its input edges each: every way without raw figures runs its
        # whole reference afresh, and with `rerun` so does the input edge of a table of those quantities whose raw
        # figures are stale or undecided, in a run of its own, while the side state's other input edges keep
        # their raw figures
        def again(table):
            return table[1] in self.rerun and (table in stale or not _committed_decided(
                [figures[(table[0], table[1], kind)] for kind in _kinds(point)]))

        groups, fresh = [], set()
        for state, numbers in _groups(choice, tables):
            if not figures:
                groups.append((state, numbers))
                fresh.add((state, numbers))
                continue
            renewed = tuple(number for number in numbers
                            if any(again(table) for table in _tables_of_way(choice, tables, (state, number))))
            kept = tuple(number for number in numbers if number not in renewed)
            for part in (renewed, kept):
                if part:
                    groups.append((state, part))
            if renewed:
                fresh.add((state, renewed))
        for state, numbers in fresh:
            for number in numbers:
                for table in _tables_of_way(choice, tables, (state, number)):
                    stale.pop(table, None)

        # sizes first, so that a reference too small for its rule is refused before it runs
        fitted = {}
        asked = {}
        for key, (values, shifts, nominal_value, offset) in estimates.items():
            fitted[key] = stats.point_stats(values, shifts, nominal_value, offset, terms=terms.get(key))
            asked[key] = required_size(fitted[key], point["check"], shifts.shape[1])
        count = int(point["samples"])
        step_runs = []
        for state, numbers in groups:
            devices = len(benches[state].devices)
            first = step_samples(count, devices)
            run = {"state": state, "numbers": list(numbers), "samples": first,
                   "subdecks": len(montecarlo.subdeck_counts(first, devices))}
            if (state, numbers) in fresh and figures:
                shares_of = {figures[(edge, quantity, kind)]["step_share"] for number in numbers
                             for edge, quantity in _tables_of_way(choice, tables, (state, number))
                             for kind in _kinds(point)}
                own = shares_of.pop() if len(shares_of) == 1 else None
                run["rerun"] = {"samples": count, "subdecks": len(montecarlo.subdeck_counts(count, devices)),
                                "share": way_share(state, numbers),
                                "raw_share": own // montecarlo.FINER_STEP if isinstance(own, int) else None}
            step_runs.append(run)
        if plan:
            return Result(dict(point, where=where), [{"edge": edge, "quantity": quantity, "required": size}
                                                     for (edge, quantity), size in asked.items()],
                          step_runs=step_runs)
        # a committed reference is what it is: where the estimator now asks for more samples than it holds, its
        # values are misses with the reason, never a pass, and the rest of the report is still written
        undersized = dict(stale)
        for key, size in asked.items():
            if key in stale:
                continue
            if self.raw and count < size and not any(choice[key][0] == state and choice[key][1] in numbers
                                                     for state, numbers in fresh):
                undersized[key] = f"the reference of {count} samples is smaller than the {size} that its rule asks for"
                continue
            check_size(count, size, f"{where} {key[0]} {key[1]}")

        raw, coarse, fine, finer = {}, {}, {}, {}
        for (state, numbers), planned in zip(groups, step_runs):
            if (state, numbers) in fresh:
                share = way_share(state, numbers)
            else:
                # raw figures keep the step that they ran at, and so does their step check; a point that asks
                # another step for them is refused
                kept = [figures[(edge, quantity, kind)] for number in numbers
                        for edge, quantity in _tables_of_way(choice, tables, (state, number)) for kind in _kinds(point)]
                share = raw_share(kept, f"{where} side state {state}")
                if "share" in point:
                    check_share(point["share"], kept, f"{where} side state {state}")
            finer[state, numbers] = share * montecarlo.FINER_STEP
            if state not in nominals:
                nominals[state] = engine.nominal(benches[state], [place], netlist)
            # the bench watches every output that the Liberty run of this side state watched, so the reference
            # runs with the same step and window rule as the samples it judges
            bench, watched = benches[state], {arc.output: nominals[state]}
            if condition is self.corner:
                others = []
                for other in sharing:
                    for k, state_other in enumerate(other.states):
                        if state_other.side == arc.states[state].side:
                            other_bench = decks.bench_for(cell, other, self.kit.full_name, k, grids)
                            other_grid = grids[montecarlo.grid_key(other)]
                            other_place = decks.Point(0, slew, other_grid.loads[j], condition.temp, condition.vdd)
                            watched[other.output] = engine.nominal(other_bench, [other_place], netlist)
                            others.append((other_bench.output, other_bench.edges))
                bench = bench.with_others(others)
            first = planned["samples"]

            # the full reference, or with raw figures only its first sub-decks, at the reference's step
            found, failed, probes = engine.watched(bench, [place], watched, netlist, [load],
                                                   samples=count if (state, numbers) in fresh else first,
                                                   seed=REFERENCE_SEED, numbers=numbers, share=share)
            if failed[0]:
                raise ReferenceError(f"{where}: {failed[0]} reference samples failed")

            # step check: the same first sub-decks at a quarter of the step
            rerun, failed, finer_probes = engine.watched(bench, [place], watched, netlist, [load], samples=first,
                                                         seed=REFERENCE_SEED, numbers=numbers,
                                                         share=finer[state, numbers])
            if failed[0]:
                raise ReferenceError(f"{where}: {failed[0]} reference samples failed at a quarter of the step")
            for k, printed in finer_probes.items():
                if probes.get(k) != printed:
                    raise ReferenceError(f"{where}: sub-deck {k} of seed {REFERENCE_SEED + k} drew other mismatch "
                                         "samples at a quarter of the step")
            for number in numbers:
                raw[(state, number)] = found[arc.output][0][number]
                coarse[(state, number)] = [found[arc.output][0][number][k] for k in range(first)]
                fine[(state, number)] = [rerun[arc.output][0][number][k] for k in range(first)]

        result = Result(dict(point, where=where, condition=condition.name, arc=arc.key,
                             ways={f"{edge} {quantity}": list(way) for (edge, quantity), way in choice.items()}),
                        step_runs=step_runs)
        for state, numbers in groups:
            for number in numbers:
                # the raw samples at the reference's step: the whole reference, or with raw figures its first
                # sub-decks, which the moment check reads
                samples = raw[(state, number)] if (state, numbers) in fresh else coarse[(state, number)]
                for edge, quantity in _tables_of_way(choice, tables, (state, number)):
                    values = np.array([samples[k][quantity] for k in range(len(samples))]) * 1e9
                    if (state, numbers) in fresh:
                        reference = raw_statistics(values)
                        reference["step_share"] = finer[state, numbers]
                    else:
                        reference = {kind: figures[(edge, quantity, kind)]["reference"] for kind in _kinds(point)}
                        reference["count"] = count
                        # the step check of the run that simulated these raw figures, which stays theirs, and
                        # its verdicts: an undecided committed row stays undecided until it runs again
                        reference["step_share"] = figures[(edge, quantity, _kinds(point)[0])]["step_share"]
                        reference["committed_moves"] = {kind: figures[(edge, quantity, kind)]["step_move"]
                                                        for kind in _kinds(point)}
                    step = [raw_statistics(np.array([sample[quantity] for sample in run[(state, number)]]) * 1e9)
                            for run in (coarse, fine)]
                    self._compare(result, point, edge, quantity, estimates[(edge, quantity)],
                                  fitted[(edge, quantity)], reference, benches[state], step, finer[state, numbers],
                                  terms.get((edge, quantity)), undersized.get((edge, quantity)), values)
        return result

    @staticmethod
    def _compare(result, point, edge, quantity, estimate, new, raw, bench, step, finer, terms=None, undersized=None,
                 raw_values=None):
        values, shifts, nominal, offset = estimate
        old = stats.lognormal_moments(*stats.lognormal_fit(values, offset), offset)
        linear = stats.fitted_moments(stats.fit(values, shifts, offset, stats.linear_terms(shifts.shape[1])),
                                      shifts.shape[1])
        centre, resampled = stats.bootstrap_moments(values, shifts, offset, terms=terms)
        widths = stats.half_widths(centre, resampled)
        result.moments += moment_rows(edge, quantity, new, nominal, resampled, raw_values, shifts.shape[1])
        coarse, fine = step
        for kind in _kinds(point):
            error, within = compare(getattr(new.fitted, kind), raw[kind])
            move, decided = step_move(coarse[kind], fine[kind])
            committed = (raw.get("committed_moves") or {}).get(kind)
            rerun_move = move
            if committed is not None and abs(committed) > abs(move):
                move, decided = committed, abs(committed) <= OWN_ERROR
            result.rows.append({
                "edge": edge, "quantity": quantity, "statistic": kind, "reference": raw[kind],
                "reference_samples": raw["count"], "estimate": getattr(new.fitted, kind), "error": error,
                "within": within and decided and not undersized, "undersized": undersized,
                "step_move": move, "step_samples": coarse["count"],
                "step_share": finer, "raw_step_share": raw.get("step_share", finer),
                "step_coarse": coarse[kind], "step_fine": fine[kind], "decided": decided,
                "undecided": not decided,
                "rerun_step_move": rerun_move, "committed_step_move": committed,
                "lognormal": old[kind], "lognormal_error": old[kind] / raw[kind] - 1,
                "linear_error": getattr(linear, kind) / raw[kind] - 1,
                "sample": float(np.std(values, ddof=1)) if kind == "std" else None,
                "half_width": widths[kind], "residual_share": new.residual_share,
                "terms": len(new.fit.terms),
                "required": required_size(new, point["check"], shifts.shape[1]),
                "kurtosis": new.fitted.kurtosis, "skewness": new.fitted.skewness})
        result.coefficients[f"{edge} {quantity}"] = dict(zip(data_devices(bench), new.fit.linear))

    def _estimates(self, engine, benches, choice, place, nominals, netlist, tables, device_shifts, share, where):
        """The 200 samples of each table at a point off the corner, with the seeds of the Liberty runs."""
        estimates = {}
        shifts = None
        for state, numbers in _groups(choice, tables):
            bench = benches[state]
            found, failed, probes = engine.montecarlo(bench, [place], nominals[state], netlist, [place.load],
                                                      numbers=numbers, share=share)
            if failed[0]:
                raise ReferenceError(f"{where}: {failed[0]} of the 200 samples failed")
            drawn, unread = montecarlo.threshold_shifts(
                bench, device_shifts, probes, montecarlo.subdeck_counts(engine.samples, len(bench.devices)),
                engine.seed)
            if unread:
                raise ReferenceError(f"{where}: threshold shifts not read, first {unread[0]}")
            if shifts is not None and not np.array_equal(drawn, shifts):
                raise ReferenceError(f"{where}: the benches of two side states drew other mismatch samples")
            shifts = drawn
            for number in numbers:
                for edge, quantity in _tables_of_way(choice, tables, (state, number)):
                    values = np.array([found[0][number][k][quantity] for k in range(engine.samples)]) * 1e9
                    offset = found[0][number][0]["offset"] * 1e9 if quantity == "delay" else 0.0
                    estimates[(edge, quantity)] = (values, shifts, nominals[state][0][number][quantity] * 1e9,
                                                   offset)
        return estimates


def stale_reason(raw_step_share, table_share, path):
    """Why raw figures whose step check ran at `raw_step_share` cannot judge a table of `table_share`: their step
    (a quarter of the check's) is coarser than the table's. None where they can."""
    asked = table_share * montecarlo.FINER_STEP
    if isinstance(raw_step_share, int) and not isinstance(raw_step_share, bool) and raw_step_share >= asked:
        return None
    return (f"the raw figures of {path} ran their step check at share {raw_step_share}, where this run's table "
            f"asks at least {asked}, so they must be simulated again")


def raw_share(figures, where):
    """The step share of the runs that made a way's raw figures: the step check's share (a quarter of their
    step) over FINER_STEP. Figures that name no share, or disagree, cannot have their step check run again at
    their own step, so they are refused."""
    shares = {figure["step_share"] for figure in figures}
    if len(shares) != 1:
        raise ReferenceError(f"{where}: the raw figures of one way ran their step checks at shares "
                             f"{sorted(map(str, shares))}, so no one step is theirs")
    found = shares.pop()
    if not (isinstance(found, int) and not isinstance(found, bool) and found % montecarlo.FINER_STEP == 0
            and found > 0):
        raise ReferenceError(f"{where}: the raw figures name no step check share ({found!r}), so their step check "
                             "cannot run at their own step; their reference must be simulated again")
    return found // montecarlo.FINER_STEP


def check_share(asked, figures, where):
    """Refuse a step check of raw figures at any share but their own (raw_share)."""
    own = raw_share(figures, where)
    if asked != own:
        raise ReferenceError(f"{where}: a step check asked at share {asked}, where the raw figures ran at share "
                             f"{own}")
    return own


def _committed_decided(figures):
    """Whether every committed row of a table decided at a quarter of its step."""
    return all(figure["step_move"] is not None and abs(figure["step_move"]) <= OWN_ERROR for figure in figures)


def own_terms(estimates):
    """Terms of each table at a point of no table: its own, chosen as a one-point table's."""
    return {(edge, quantity): stats.table_terms(shifts, [(values, offset)], hinges=quantity == "transition")
            for (edge, quantity), (values, shifts, _, offset) in estimates.items()}


def _groups(choice, tables):
    """(state, input edge numbers) to run for the tables' ways, in a fixed order."""
    wanted = {}
    for table in tables:
        state, number = choice[table]
        wanted.setdefault(state, set()).add(number)
    return [(state, tuple(sorted(numbers))) for state, numbers in sorted(wanted.items())]


def _tables_of_way(choice, tables, way):
    """The tables whose chosen way is `way`, in the order (rise, fall) then (delay, transition) of the way's edge."""
    return [(edge, quantity) for edge in ("rise", "fall") for quantity in QUANTITIES
            if (edge, quantity) in tables and tuple(choice[(edge, quantity)]) == tuple(way)]


def raw_step_share(row):
    """The share at which a report row's raw figures ran their step check, or None where the row names none."""
    return row.get("raw_step_share", row.get("step_share"))


def row_reasons(row, where, path, share=None):
    """Why one row of a sigma proof's report is a miss, or [] where it is not: a value past the bound, a reference
    smaller than its rule asks, one undecided at a quarter of its step or without finer-step samples, and, given
    the step share that the row's table now runs at (`share`), raw figures coarser than that table (stale)."""
    reasons = []
    verdict = step_verdict(row)
    value = f"{row['statistic']} of the {row['edge']} {row['quantity']} at {where}"
    if not row["within"] or verdict is not None:
        if row.get("undersized"):
            reasons.append(f"{value}: {row['undersized']} ({path})")
        elif verdict is None:
            reasons.append(f"{value} is {100 * row['error']:+.1f}% off {row['reference_samples']} raw samples "
                           f"({path})")
        elif "step_move" in row:
            reasons.append(f"undecided: {value} {verdict} ({path})")
        else:
            reasons.append(f"undecided: {verdict} for the {value} ({path})")
    # prove-sigma --raw-from writes a stale row as undersized with this same reason
    if share is not None and not (row.get("undersized") or "").startswith("the raw figures of"):
        stale = stale_reason(raw_step_share(row), share, path)
        if stale:
            reasons.append(f"stale: {value}: {stale}")
    return reasons


MOMENTS = ("mean_shift", "skewness")


def moment_reasons(point, where, path):
    """Why the mean shift or skewness of each table of a report's point misses, keyed by (edge, quantity): a
    moment outside its bound, or a table without both moment rows (a report written before the moment check),
    which is no pass."""
    found = {}
    tables = {(row["edge"], row["quantity"]) for row in point["rows"]}
    moments = point.get("moments")
    for edge, quantity in sorted(tables):
        mine = {row["moment"]: row for row in moments or [] if (row["edge"], row["quantity"]) == (edge, quantity)}
        if set(mine) != set(MOMENTS):
            found.setdefault((edge, quantity), []).append(
                f"no moment check of the {edge} {quantity} at {where} ({path})")
            continue
        for moment, row in sorted(mine.items()):
            if not isinstance(row["within"], bool):
                raise ValueError(f"moment row {row}")
            if not row["within"]:
                found.setdefault((edge, quantity), []).append(
                    f"{moment.replace('_', ' ')} of the {edge} {quantity} at {where} is {row['estimate']:.4g} against "
                    f"{row['raw']:.4g} of {row['raw_samples']} raw samples, past its bound of {row['bound']:.3g} "
                    f"({path})")
    return found


def misses_of(path, kit, quantities=("delay",), share_of=None, corner=None):
    """Arcs that missed a raw reference on a table of the given quantities in a sigma proof's report, keyed by
    (cell, arc), with the measured errors. By default the delay tables: a delay miss leaves its arc out, where a
    transition miss leaves out its class's transition LVF tables (limits.transition_misses_of, design review DR29).

    A row whose reference is undecided at a quarter of its step, or that has no finer-step samples, is a miss.
    Given `share_of` (cell, arc, edge, quantity, kit index -> the step share that the table runs at in this run,
    or None where the run did not characterise it), a row at `corner` whose raw figures are coarser than its
    table now runs is a miss too (stale_reason): it must be simulated again at the table's step.
    """
    try:
        data = json.loads(path.read_text())
        found = {}
        for point in data["points"]:
            where = point["point"]
            for row in point["rows"]:
                if row["quantity"] not in QUANTITIES:
                    raise ValueError(f"a row of quantity {row['quantity']!r}")
                if row["quantity"] not in quantities:
                    continue
                key = (kit.full_name(where["cell"]), where["arc"])
                share = None
                if share_of is not None and where["condition"] == corner:
                    share = share_of(key[0], key[1], row["edge"], row["quantity"], tuple(where["index"]))
                reasons = row_reasons(row, where["where"].split(" at ", 1)[1], path, share)
                if reasons:
                    found.setdefault(key, []).extend(reasons)
            for (_, quantity), reasons in moment_reasons(point, where["where"].split(" at ", 1)[1], path).items():
                if quantity in quantities:
                    found.setdefault((kit.full_name(where["cell"]), where["arc"]), []).extend(reasons)
    except (OSError, ValueError, KeyError, TypeError, IndexError) as error:
        raise ReferenceError(f"cannot read the sigma proof's report {path}: {error}") from None
    return {key: "; ".join(reasons) for key, reasons in found.items()}


def data_devices(bench):
    return [name for name, _ in bench.devices]


def _values(arc, edge, quantity, i, j):
    return (arc.delay if quantity == "delay" else arc.transition)[edge][i, j]


def _nominal(arc, edge, quantity, i, j):
    return (arc.nominal_delay if quantity == "delay" else arc.nominal_transition)[edge][i, j]


def _offset(arc, edge, quantity, i, j):
    return arc.offset[edge][i, j] if quantity == "delay" else 0.0
