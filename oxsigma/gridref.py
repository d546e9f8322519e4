"""Directed-run reference of a two-device cell: its delay and transition on a grid of both threshold shifts.

Each grid node is one instance of a directed deck, so the whole grid runs in one or two decks a point. The
grid's statistics (oxsigma.quadrature) are exact for the simulator at that step up to the grid's
interpolation, with no sampling error, so they judge the estimator at the same point. The grid runs again at
a quarter of its step, and a statistic that moves by more than STEP_BOUND leaves the point undecided.
"""

import json
from dataclasses import dataclass

import numpy as np

from . import cells as cellmod
from . import decks
from . import kit as kitmod
from . import liberty
from . import montecarlo
from . import quadrature
from . import stats

COUNT = 33
STEP_BOUND = 0.01
QUANTITIES = ("delay", "transition")


class GridError(ValueError):
    pass


@dataclass
class GridPoint:
    cell: str
    arc: str
    index: tuple
    slew: float
    load: float
    vdd: float
    temp: float
    share: int
    # per (output edge, quantity): nominal (ns), step (ps), moments at the step and at a quarter of it
    figures: dict


def condition(corner, vdd=None, temp=None):
    vdd = corner.vdd if vdd is None else float(vdd)
    temp = corner.temp if temp is None else float(temp)
    if vdd == corner.vdd and temp == corner.temp:
        return corner
    return kitmod.Corner(f"{corner.process}_{temp:g}C_{vdd:g}V", corner.process, vdd, temp, False)


def grid_shifts(count=COUNT):
    """Rows (first device's shift, second device's shift) of the grid, the second varying fastest."""
    shift = quadrature.axis(count)
    first, second = np.meshgrid(shift, shift, indexing="ij")
    return shift, np.column_stack([first.ravel(), second.ravel()])


def run_point(engine, cell_name, arc_key, index, share, count=COUNT):
    """One grid point's figures at `share` (transitions a step) and at four times `share`."""
    kit = engine.kit
    full = kit.full_name(cell_name)
    cell, netlist, grids, _ = montecarlo.describe(kit, engine.corner, full)
    arcs = [arc for arc in cellmod.arcs(cell) if arc.key == arc_key]
    if not arcs:
        raise GridError(f"{full} has no arc {arc_key}")
    arc = arcs[0]
    if len(arc.states) != 1:
        raise GridError(f"{full} {arc_key} has {len(arc.states)} side states, where a grid reference takes one")
    bench = decks.bench_for(cell, arc, kit.full_name, 0, grids)
    if len(bench.devices) != 2:
        raise GridError(f"{full} has {len(bench.devices)} devices, where a grid reference takes two")
    grid = grids[montecarlo.grid_key(arc)]
    i, j = index
    point = decks.Point(0, grid.slews[i], grid.loads[j], engine.corner.temp, engine.corner.vdd)
    nominal = engine.nominal(bench, [point], netlist)
    shift, rows = grid_shifts(count)
    figures = {}
    runs = {}
    for factor in (1, montecarlo.FINER_STEP):
        found, failed, _ = engine.watched(bench, [point], {bench.output: nominal}, netlist, [point.load],
                                          shifts=rows, share=share * factor)
        if failed[0]:
            raise GridError(f"{full} {arc_key} at {index}: {failed[0]} grid nodes did not cross at share "
                            f"{share * factor}")
        runs[factor] = found[bench.output][0]
    for number in bench.numbers:
        edge = bench.output_edge(number)
        for quantity in QUANTITIES:
            moments = {}
            for factor, found in runs.items():
                values = np.array([found[number][k][quantity] for k in range(rows.shape[0])]) * 1e9
                moments[factor] = quadrature.moments(shift, shift, values.reshape(count, count))
            nominal_value = nominal[0][number][quantity] * 1e9
            transition = nominal[0][number]["transition"] * engine.thresholds.derate
            figures[(edge, quantity)] = {
                "nominal": nominal_value,
                "step_ps": transition / share * 1e12,
                "at_step": moments[1],
                "at_quarter_step": moments[montecarlo.FINER_STEP],
                "move": quadrature.moved(moments[1], moments[montecarlo.FINER_STEP]),
            }
    return GridPoint(full, arc_key, tuple(index), point.slew, point.load, point.vdd, point.temp, share, figures)


def load_points(path):
    """Grid points: {"index": [i, j]} with an optional "vdd" and "temp" off the corner."""
    try:
        points = json.loads(open(path).read())
        for point in points:
            i, j = point["index"]
            if not (isinstance(i, int) and isinstance(j, int)):
                raise ValueError(f"index {point['index']}")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise GridError(f"cannot read the grid points {path}: {error}") from None
    if not points:
        raise GridError(f"{path} holds no grid point")
    return points


def _moments(values, shifts, nominal, offset, terms):
    return stats.point_stats(values, shifts, nominal, offset, terms=terms).fitted


def estimates(engine, cell_name, arc_key, index, arc=None, first=None):
    """The 200-sample estimator at a point, as the Liberty holds it ('new') and as the release before held it
    ('old': no hinge terms, every table at the first step), per (output edge, quantity). At the corner they come
    from the characterised arc `arc` and from `first`, the same arc characterised with no step check, each with
    its tables' terms; elsewhere from 200 samples on the Liberty runs' seeds with the point's own terms."""
    found = {}
    if arc is not None:
        i, j = index
        for edge, quantity in arc.tables:
            table = (edge, quantity)
            new = arc.statistics[table][(i, j)]
            if new is None:
                raise GridError(f"{arc.cell} {arc.key} {edge} {quantity} at {list(index)} has no statistics")
            points = [(liberty._values(first, edge, quantity, a, b), liberty._offset(first, edge, quantity, a, b))
                      for a, b in first.points() if not first.failed[edge][a, b]]
            terms = stats.table_terms(first.shifts, points)
            old = _moments(liberty._values(first, edge, quantity, i, j), first.shifts, new.nominal,
                           liberty._offset(first, edge, quantity, i, j), terms)
            found[table] = {"new": new.fitted, "old": old, "share": arc.share_at(table, (i, j))}
        return found
    kit = engine.kit
    full = kit.full_name(cell_name)
    cell, netlist, grids, _ = montecarlo.describe(kit, engine.corner, full)
    chosen = next(a for a in cellmod.arcs(cell) if a.key == arc_key)
    bench = decks.bench_for(cell, chosen, kit.full_name, 0, grids)
    grid = grids[montecarlo.grid_key(chosen)]
    point = decks.Point(0, grid.slews[index[0]], grid.loads[index[1]], engine.corner.temp, engine.corner.vdd)
    nominal = engine.nominal(bench, [point], netlist)
    drawn, failed, probes = engine.montecarlo(bench, [point], nominal, netlist, [point.load])
    if failed[0]:
        raise GridError(f"{full} {arc_key} at {list(index)}: {failed[0]} samples failed")
    shifts, unread = montecarlo.threshold_shifts(bench, engine.device_shifts(cell), probes,
                                                 montecarlo.subdeck_counts(engine.samples, len(bench.devices)),
                                                 engine.seed)
    if unread:
        raise GridError(f"{full} {arc_key} at {list(index)}: {len(unread)} threshold shifts not read")
    for number in bench.numbers:
        edge = bench.output_edge(number)
        for quantity in QUANTITIES:
            values = np.array([drawn[0][number][k][quantity] for k in range(engine.samples)]) * 1e9
            offset = nominal[0][number]["offset"] * 1e9 if quantity == "delay" else 0.0
            value = nominal[0][number][quantity] * 1e9
            new_terms = stats.table_terms(shifts, [(values, offset)], hinges=quantity == "transition")
            old_terms = stats.table_terms(shifts, [(values, offset)])
            found[(edge, quantity)] = {"new": _moments(values, shifts, value, offset, new_terms),
                                       "old": _moments(values, shifts, value, offset, old_terms),
                                       "share": decks.STEP_SHARE_MONTECARLO}
    return found


def decided(figure, bound=STEP_BOUND):
    return all(abs(move) <= bound for move in figure["move"].values())


def _figures(moments):
    return dict(vars(moments), early=moments.early, late=moments.late)


def to_json(points, found=None):
    """Rows of every point and table; with `found` (estimates() of each point, in order) the estimator's figures
    and their errors against the grid at its step."""
    rows = []
    for n, point in enumerate(points):
        for (edge, quantity), figure in sorted(point.figures.items()):
            estimate = found[n][(edge, quantity)] if found else None
            errors = {}
            if estimate:
                for which in ("old", "new"):
                    if estimate[which] is not None:
                        errors[which] = {kind: getattr(estimate[which], kind) / getattr(figure["at_step"], kind) - 1
                                         for kind in ("std", "early", "late")}
            rows.append({
                "estimate": None if not estimate else {
                    which: None if estimate[which] is None else _figures(estimate[which]) for which in ("old", "new")},
                "estimate_share": None if not estimate else estimate["share"], "errors": errors,
                "cell": point.cell, "arc": point.arc, "index": list(point.index), "slew": point.slew,
                "load": point.load, "vdd": point.vdd, "temp": point.temp, "share": point.share, "edge": edge,
                "quantity": quantity, "nominal": figure["nominal"], "step_ps": figure["step_ps"],
                "at_step": _figures(figure["at_step"]), "at_quarter_step": _figures(figure["at_quarter_step"]),
                "move": figure["move"], "decided": decided(figure)})
    return rows


def read_json(path):
    try:
        rows = json.loads(open(path).read())["rows"]
        for row in rows:
            for name in ("cell", "arc", "index", "edge", "quantity", "at_step", "at_quarter_step", "decided"):
                if name not in row:
                    raise KeyError(name)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise GridError(f"cannot read the grid reference {path}: {error}") from None
    return rows


def markdown(data):
    lines = [f"# Directed-run reference of {data['cell']} {data['arc']} at {data['corner']}", "", data["run"], ""]
    lines += [f"Each point ran a {data['count']} by {data['count']} grid of the two devices' standardized threshold "
              f"shifts from -{quadrature.REACH:g} to {quadrature.REACH:g} sigma in directed decks (the kit's mismatch "
              "draw of each device replaced by the given shift), at the share given (transitions a step) and at four "
              "times that share. The grid's values are interpolated bilinearly and integrated under the kit's "
              f"standard normal inputs on a {quadrature.MESH} by {quadrature.MESH} mesh. A statistic that moves by "
              f"more than {100 * STEP_BOUND:g}% at the quarter step leaves the point undecided. The estimator is the "
              "200-sample polynomial in the drawn shifts: 'old' with the terms per table and no hinge terms at the "
              "first step, 'new' as the Liberty now holds it (hinge terms on transitions, the table's step set by "
              "its spread). Errors are against the grid at its own step.", ""]
    lines += ["| point | table | step (ps) | grid std / early / late (ns) | move at a quarter step | "
              "old: std / early / late | new: std / early / late | estimator share |",
              "|---|---|---|---|---|---|---|---|"]
    for row in data["rows"]:
        where = f"{row['index']} at {row['vdd']:g} V, {row['temp']:g} C (slew {row['slew']:g}, load {row['load']:g})"
        grid = row["at_step"]
        moves = " / ".join(f"{100 * row['move'][kind]:+.2f}%" for kind in ("std", "early", "late"))
        if not row["decided"]:
            moves += " (undecided)"
        errors = []
        for which in ("old", "new"):
            found = row["errors"].get(which)
            errors.append("not held" if found is None else
                          " / ".join(f"{100 * found[kind]:+.1f}%" for kind in ("std", "early", "late")))
        lines.append(f"| {where} | {row['edge']} {row['quantity']} | {row['step_ps']:.3g} | "
                     f"{grid['std']:.4g} / {grid['early']:.4g} / {grid['late']:.4g} | {moves} | {errors[0]} | "
                     f"{errors[1]} | {row['estimate_share']} |")
    lines += ["", f"The grids' directed decks and their nominal runs took {data['core_seconds']:.0f} ngspice "
              f"core-seconds ({data['core_seconds'] / 3600:.2f} core-hours), counted as each deck first ran, "
              "cached ones included. The estimator's own runs are not counted."]
    return "\n".join(lines) + "\n"
