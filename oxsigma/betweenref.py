"""Raw references at points between the grid points of a written Liberty's delay LVF tables.

A timer reads every `ocv_*` table bilinearly in slew and load. At a fixed list of
points inside the grid cells of an arc's LVF index, the bilinear value of the
written `ocv_std_dev_cell_*` table and of the early and late `ocv_sigma_cell_*`
tables, read from the Liberty file as OpenSTA reads them, is compared with the
raw standard deviation and the raw early and late sigma, (mean - q0.135%) / 3
and (q99.865% - mean) / 3, of a reference run at that point (the specification,
section 6: 10% relative, the worst error). The reference runs the way (side
state and input edge) of greatest nominal delay at the point, in sub-decks with
their own seeds (those of the sigma proof), and its first sub-decks run again at
a quarter of its step, as the sigma proof's do: a statistic that moves by more
than a third of the bound there leaves its row undecided. A reference smaller
than the size that the sigma proof's rule asks of its own raw samples leaves its
row undersized. An undecided or undersized row is a miss, and so is every row of
a point whose delay LVF tables the Liberty leaves out (its raw reference still
runs, so that the report gives what a written table would have to meet).

The report names the Liberty file and its digest, so that a report of another
Liberty is refused.
"""

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import decks
from . import kit as kitmod
from . import montecarlo
from . import proof
from . import reference
from . import stats
from . import tables as tablemod

BOUND = reference.BOUND
STATISTICS = ("std", "early", "late")
# the written table of each statistic: (Liberty group prefix, sigma_type)
WRITTEN = {"std": ("ocv_std_dev_", None), "early": ("ocv_sigma_", "early"), "late": ("ocv_sigma_", "late")}
# bootstrap resamples of a raw statistic's standard error, on a fixed seed
RESAMPLES = 200
BOOTSTRAP_SEED = 7


class BetweenReferenceError(ValueError):
    pass


KEYS = {"cell", "related", "output", "edge", "slew", "load", "samples"}


def load_points(path):
    """Points {cell, related, output, edge, slew (ns), load (pF), samples[, share]}; a garbled one is an error."""
    try:
        points = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BetweenReferenceError(f"cannot read the points {path}: {error}") from None
    if not isinstance(points, list) or not points:
        raise BetweenReferenceError(f"{path} holds no list of points")
    for point in points:
        if not isinstance(point, dict) or not KEYS <= set(point) or set(point) - KEYS - {"share"}:
            raise BetweenReferenceError(f"garbled point {point}")
        if point["edge"] not in ("rise", "fall"):
            raise BetweenReferenceError(f"garbled point {point}: edge is rise or fall")
        numbers = [point["slew"], point["load"]]
        if not all(isinstance(x, (int, float)) and not isinstance(x, bool) and x > 0 for x in numbers):
            raise BetweenReferenceError(f"garbled point {point}: slew and load are positive numbers")
        samples = point["samples"]
        if not (isinstance(samples, int) and not isinstance(samples, bool) and samples >= 2):
            raise BetweenReferenceError(f"garbled point {point}: samples is a whole number of at least 2")
        share = point.get("share", decks.STEP_SHARE_MONTECARLO)
        if not (isinstance(share, int) and not isinstance(share, bool) and share >= decks.STEP_SHARE_MONTECARLO):
            raise BetweenReferenceError(f"garbled point {point}: share is a whole number of steps a transition, at "
                                        f"least {decks.STEP_SHARE_MONTECARLO}")
    return points


def written(found, point):
    """The bilinear value (ns) of each written statistic of the point's delay table at its slew and load, with
    the grid cell that holds the point; a missing table, or a point outside the table's index, is an error."""
    key = proof.point_key(point)
    if key not in found:
        raise BetweenReferenceError(f"the Liberty has no timing group {key}")
    values, cells = {}, set()
    for statistic, (prefix, sigma_type) in WRITTEN.items():
        name = (f"{prefix}cell_{point['edge']}", sigma_type)
        if name not in found[key]:
            raise BetweenReferenceError(f"{key}: the Liberty has no table {name[0]}"
                                        + (f" of sigma_type {sigma_type}" if sigma_type else ""))
        slews, loads, table = found[key][name]
        slew, load = float(point["slew"]), float(point["load"])
        if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
            raise BetweenReferenceError(f"{key} {name[0]}: slew {slew:g} and load {load:g} lie outside its index")
        rows = [[float(x) for x in row] for row in np.asarray(table, dtype=float).reshape(len(slews), len(loads))]
        values[statistic] = tablemod.bilinear(slews, loads, rows, slew, load)
        cells.add((cell_of(slews, slew), cell_of(loads, load)))
    if len(cells) != 1:
        raise BetweenReferenceError(f"{key}: the LVF tables of the {point['edge']} delay have other indexes")
    return values, cells.pop()


def written_or_absent(found, point):
    """written(), or (None, None) where the Liberty leaves out every delay LVF table of the point's edge and keeps
    its nominal delay table, whose index must hold the point. Some of the tables without the others is an error."""
    key = proof.point_key(point)
    tables = found.get(key, {})
    names = [(f"{prefix}cell_{point['edge']}", sigma_type) for prefix, sigma_type in WRITTEN.values()]
    if key in found and not any(name in tables for name in names):
        nominal = (f"cell_{point['edge']}", None)
        if nominal not in tables:
            raise BetweenReferenceError(f"{key}: the Liberty has neither the {point['edge']} delay's LVF tables nor "
                                        "its nominal table")
        slews, loads, _ = tables[nominal]
        cell_of(slews, float(point["slew"]))
        cell_of(loads, float(point["load"]))
        return None, None
    return written(found, point)


def cell_of(index, value):
    """The interval of the index that holds the value, the last one holding its end."""
    for k in range(len(index) - 1):
        if index[k] <= value <= index[k + 1]:
            return k
    raise BetweenReferenceError(f"{value:g} lies outside the index {index}")


def bootstrap_errors(values, resamples=RESAMPLES, seed=BOOTSTRAP_SEED):
    """Bootstrap standard error of each raw statistic."""
    values = np.asarray(values, dtype=float)
    draws = np.random.default_rng(seed)
    found = {statistic: [] for statistic in STATISTICS}
    for _ in range(resamples):
        again = reference.raw_statistics(values[draws.integers(0, values.size, values.size)])
        for statistic in STATISTICS:
            found[statistic].append(again[statistic])
    return {statistic: float(np.std(found[statistic], ddof=1)) for statistic in STATISTICS}


def required(values):
    """The reference size that the sigma proof's rule asks of these raw samples, for each statistic."""
    centred = np.asarray(values, dtype=float) - np.mean(values)
    kurtosis = float(np.mean(centred ** 4) / np.mean(centred ** 2) ** 2)
    early = reference.quantile_size(values, stats.QUANTILES[0])
    late = reference.quantile_size(values, stats.QUANTILES[1])
    return {"std": reference.std_size(kurtosis), "early": early, "late": late}


def judge(statistic, value, raw, move, count, asked):
    """One row: the written value against the raw one, within BOUND relative, decided at a quarter of the step
    and of the size its rule asks."""
    error, within = reference.compare(value, raw) if value is not None else (None, False)
    decided = abs(move) <= reference.OWN_ERROR
    undersized = count < asked
    return {"statistic": statistic, "written": value, "raw": raw, "error": error, "step_move": move,
            "decided": decided, "required": asked, "undersized": undersized, "absent": value is None,
            "within": bool(within and decided and not undersized)}


@dataclass
class Result:
    point: dict
    rows: list = field(default_factory=list)

    @property
    def misses(self):
        return [row for row in self.rows if not row["within"]]


def prove(engine, kit, point, found):
    """The point's rows: its written values against a raw reference run at the point."""
    full = kit.full_name(point["cell"])
    cell, netlist, grids, _ = montecarlo.describe(kit, engine.corner, full)
    arc = reference.arc_of(cell, point)
    values, grid_cell = written_or_absent(found, point)
    slew, load = float(point["slew"]), float(point["load"])
    place = decks.Point(0, slew, load, engine.corner.temp, engine.corner.vdd)
    where = f"{full} {arc.key} {point['edge']} delay at slew {slew:g}, load {load:g}"
    benches = [decks.bench_for(cell, arc, kit.full_name, k, grids) for k in range(len(arc.states))]
    nominals = {k: engine.nominal(bench, [place], netlist) for k, bench in enumerate(benches)}
    knowns = [{(slew, load): nominals[k][0]} for k in range(len(benches))]
    combined = montecarlo.combine(montecarlo.ways_of(benches), knowns, (slew, load))
    state, number = combined[point["edge"]]["ways"]["delay"]
    bench = benches[state]
    share = point.get("share", decks.STEP_SHARE_MONTECARLO)
    count = int(point["samples"])
    delays, moves = raw_run(engine, bench, place, {arc.output: nominals[state]}, netlist, number, count, share,
                            where)
    result = Result(dict(point, where=where, arc=arc.key, way=[state, number],
                         grid_cell=list(grid_cell) if grid_cell is not None else None,
                         share=share, step_samples=reference.step_samples(count, len(bench.devices)),
                         nominal=nominals[state][0][number]["delay"] * 1e9,
                         raw_mean=reference.raw_statistics(delays)["mean"]))
    result.rows = rows_of(values, delays, moves)
    return result


def raw_run(engine, bench, place, nominal, netlist, number, count, share, where):
    """Raw delays (ns) of one way at one point, in sub-decks with the reference seeds, and the move of each raw
    statistic of their first sub-decks when those run again at a quarter of the step. `nominal` holds the nominal
    results by output and point index."""
    first = reference.step_samples(count, len(bench.devices))
    output = next(iter(nominal))
    runs = {}
    for label, samples, step in (("reference", count, share), ("finer", first, share * montecarlo.FINER_STEP)):
        samples_found, failed, probes = engine.watched(bench, [place], nominal, netlist, [place.load],
                                                       samples=samples, seed=reference.REFERENCE_SEED,
                                                       numbers=(number,), share=step)
        if failed[0]:
            raise BetweenReferenceError(f"{where}: {failed[0]} reference samples failed at share {step}")
        runs[label] = (samples_found[output][0][number], probes)
    for k, printed in runs["finer"][1].items():
        if runs["reference"][1].get(k) != printed:
            raise BetweenReferenceError(f"{where}: sub-deck {k} drew other mismatch samples at a quarter of the step")
    delays = np.array([runs["reference"][0][k]["delay"] for k in range(count)]) * 1e9
    coarse = reference.raw_statistics(delays[:first])
    fine = reference.raw_statistics(np.array([runs["finer"][0][k]["delay"] for k in range(first)]) * 1e9)
    return delays, {statistic: fine[statistic] / coarse[statistic] - 1 for statistic in STATISTICS}


def rows_of(values, delays, moves):
    """The rows of written values (None where the tables are absent) against raw delays (ns), with the moves at a
    quarter of the step and the raw standard errors."""
    raw = reference.raw_statistics(delays)
    errors = bootstrap_errors(delays)
    asked = required(delays)
    rows = []
    for statistic in STATISTICS:
        row = judge(statistic, values[statistic] if values else None, raw[statistic], moves[statistic], delays.size,
                    asked[statistic])
        row["raw_error"] = errors[statistic]
        rows.append(row)
    return rows


def summary(corner, lib, results, note, seconds, core_seconds):
    return {"generated_by": note, "corner": corner.name, "liberty": str(lib), "liberty_sha256": kitmod.file_digest(lib),
            "bound": BOUND, "seconds": round(seconds, 1), "ngspice_core_seconds": round(core_seconds, 1),
            "points": [{"point": result.point, "rows": result.rows} for result in results]}


def markdown(data):
    lines = ["# Raw references between grid points", "", data["generated_by"], "",
             f"The written delay LVF tables of `{data['liberty']}` at {data['corner']}, read bilinearly at each point, "
             "against raw samples of a reference run there, the standard deviation and (mean - q0.135%) / 3 and "
             f"(q99.865% - mean) / 3, within {100 * data['bound']:g}% relative. A statistic that moves by more than "
             f"{100 * reference.OWN_ERROR:.1f}% at a quarter of the reference's step is undecided, and a reference "
             "smaller than its rule asks is undersized; both miss, and so does a point whose delay LVF tables the Liberty "
             "leaves out (absent). The raw standard errors are by bootstrap.", "",
             "| point | grid cell | statistic | written (ns) | raw (ns) | raw standard error (ns) | error | move at a "
             "quarter of the step | samples (rule) | verdict |", "|---|---|---|---|---|---|---|---|---|---|"]
    for entry in data["points"]:
        point = entry["point"]
        for row in entry["rows"]:
            verdict = ("within" if row["within"] else "absent" if row.get("absent") else "undecided"
                       if not row["decided"] else "undersized" if row["undersized"] else "miss")
            shown = "absent" if row.get("absent") else f"{row['written']:.6f}"
            error = "-" if row.get("absent") else f"{100 * row['error']:+.1f}%"
            lines.append(f"| {point['where']} | {point['grid_cell'] or 'nominal only'} | {row['statistic']} | "
                         f"{shown} | {row['raw']:.6f} | {row['raw_error']:.6f} | {error} | "
                         f"{100 * row['step_move']:+.2f}% | {point['samples']} ({row['required']}) | {verdict} |")
    lines += ["", f"The references took {data['ngspice_core_seconds']:.0f} ngspice core-seconds when they ran "
              f"({data['seconds']:.0f} s).", ""]
    return "\n".join(lines)


def read_report(path, lib):
    """The rows of a committed report of this Liberty file; a report of another file, or a garbled one, fails."""
    try:
        data = json.loads(Path(path).read_text())
        digest, points = data["liberty_sha256"], data["points"]
        rows = [(entry["point"], row) for entry in points for row in entry["rows"]]
        for _, row in rows:
            for name in ("statistic", "written", "raw", "error", "within", "decided", "undersized"):
                row[name]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BetweenReferenceError(f"cannot read the report {path}: {error}") from None
    if digest != kitmod.file_digest(lib):
        raise BetweenReferenceError(f"{path} judged another Liberty than {lib}: run its references again")
    if not rows:
        raise BetweenReferenceError(f"{path} holds no row")
    return rows


def result_lines(results):
    """One line per compared statistic, as prove-between prints them."""
    return [f"{'ok  ' if row['within'] else 'MISS'} {result.point['where']} {row['statistic']}: "
            + (f"no written table against {row['raw']:.6f} ns" if row.get("absent") else
               f"written {row['written']:.6f} ns against {row['raw']:.6f} ns")
            + f" of {result.point['samples']} raw samples ("
            + ("" if row.get("absent") else f"{100 * row['error']:+.1f}%, ")
            + f"{100 * row['step_move']:+.2f}% at a quarter of the step, the rule asks {row['required']} samples)"
            for result in results for row in result.rows]
