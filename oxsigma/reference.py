"""Sigma proof against the raw samples of larger runs.

At a fixed list of points, the 200-sample statistics (the Liberty run's own at
its corner, or a run with the same seeds at another supply and temperature)
are compared with the raw standard deviation or the raw 0.135% and 99.865%
quantiles of a reference drawn from sub-decks with their own seeds. Each
reference's size is checked against what the point's fitted distribution asks
for, so that the reference's own standard error is at most a third of the bound.
"""

import json
import math
from dataclasses import dataclass, field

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
        if not wanted <= keys or keys - wanted - {"vdd", "temp", "tables", "kind"}:
            raise ReferenceError(f"garbled reference point {point}")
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

    @property
    def misses(self):
        return [row for row in self.rows if not row["within"]]


def _condition(corner, point):
    vdd = float(point.get("vdd", corner.vdd))
    temp = float(point.get("temp", corner.temp))
    if vdd == corner.vdd and temp == corner.temp:
        return corner
    name = f"{corner.process}_{temp:g}C_{vdd:g}V"
    return kitmod.Corner(name, corner.process, vdd, temp, False)


class Prover:
    def __init__(self, kit, corner, runner, header):
        self.kit = kit
        self.corner = corner
        self.runner = runner
        self.header = header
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
        """The point's comparisons, or with `plan` only the reference size its rule asks for (no reference run)."""
        condition = _condition(self.corner, point)
        engine = montecarlo.Characteriser(self.kit, condition, self.runner, self.header)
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
            # the reference runs with the step that the Liberty's samples of this point had
            share = decks.STEP_SHARE_MONTECARLO * (montecarlo.FINER_STEP if (i, j) in data.finer else 1)
            estimates = {(edge, quantity): (_values(data, edge, quantity, i, j), data.shifts,
                                            _nominal(data, edge, quantity, i, j), _offset(data, edge, quantity, i, j))
                         for edge, quantity in tables}
        else:
            nominals = {k: engine.nominal(bench, [place], netlist) for k, bench in enumerate(benches)}
            knowns = [{(slew, load): nominals[k][0]} for k in range(len(benches))]
            combined = montecarlo.combine(montecarlo.ways_of(benches), knowns, (slew, load))
            choice = {(edge, quantity): combined[edge]["ways"][quantity] for edge, quantity in tables}
            share = decks.STEP_SHARE_MONTECARLO
            estimates = self._estimates(engine, benches, choice, place, nominals, netlist, tables, device_shifts,
                                        share, where)
            # as in a characterisation, a fit that leaves too much unexplained runs again with a finer step
            if any(stats.point_stats(*found).poor_fit for found in estimates.values()):
                share *= montecarlo.FINER_STEP
                estimates = self._estimates(engine, benches, choice, place, nominals, netlist, tables,
                                            device_shifts, share, where)

        # sizes first, so that a reference too small for its rule is refused before it runs
        fitted = {}
        asked = {}
        for key, (values, shifts, nominal_value, offset) in estimates.items():
            fitted[key] = stats.point_stats(values, shifts, nominal_value, offset)
            asked[key] = required_size(fitted[key], point["check"], shifts.shape[1])
        if plan:
            return Result(dict(point, where=where), [{"edge": edge, "quantity": quantity, "required": size}
                                                     for (edge, quantity), size in asked.items()])
        for key, size in asked.items():
            check_size(int(point["samples"]), size, f"{where} {key[0]} {key[1]}")

        count = int(point["samples"])
        raw = {}
        for state, numbers in _groups(choice, tables):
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
            found, failed, _ = engine.watched(bench, [place], watched, netlist, [load], samples=count,
                                              seed=REFERENCE_SEED, numbers=numbers, share=share)
            if failed[0]:
                raise ReferenceError(f"{where}: {failed[0]} reference samples failed")
            for number in numbers:
                raw[(state, number)] = found[arc.output][0][number]

        result = Result(dict(point, where=where, condition=condition.name, arc=arc.key,
                             ways={f"{edge} {quantity}": list(way) for (edge, quantity), way in choice.items()}))
        for state, numbers in _groups(choice, tables):
            for number in numbers:
                for edge, quantity in _tables_of_way(choice, tables, (state, number)):
                    reference = raw_statistics(np.array([raw[(state, number)][k][quantity]
                                                         for k in range(count)]) * 1e9)
                    self._compare(result, point, edge, quantity, estimates[(edge, quantity)],
                                  fitted[(edge, quantity)], reference, benches[state])
        return result

    @staticmethod
    def _compare(result, point, edge, quantity, estimate, new, raw, bench):
        values, shifts, _, offset = estimate
        old = stats.lognormal_moments(*stats.lognormal_fit(values, offset), offset)
        linear = stats.fitted_moments(stats.fit(values, shifts, offset, stats.linear_terms(shifts.shape[1])),
                                      shifts.shape[1])
        widths = stats.bootstrap(values, shifts, offset)
        kinds = ("std",) if point["check"] == "std" else ("early", "late")
        for kind in kinds:
            error, within = compare(getattr(new.fitted, kind), raw[kind])
            result.rows.append({
                "edge": edge, "quantity": quantity, "statistic": kind, "reference": raw[kind],
                "reference_samples": raw["count"], "estimate": getattr(new.fitted, kind), "error": error,
                "within": within, "lognormal": old[kind], "lognormal_error": old[kind] / raw[kind] - 1,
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


def misses_of(path, kit):
    """Arcs that missed a raw reference in a sigma proof's report, keyed by (cell, arc), with the measured errors."""
    try:
        data = json.loads(path.read_text())
        found = {}
        for point in data["points"]:
            where = point["point"]
            for row in point["rows"]:
                if row["within"]:
                    continue
                key = (kit.full_name(where["cell"]), where["arc"])
                found.setdefault(key, []).append(
                    f"{row['statistic']} of the {row['edge']} {row['quantity']} at {where['where'].split(' at ', 1)[1]} "
                    f"is {100 * row['error']:+.1f}% off {row['reference_samples']} raw samples ({path})")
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
