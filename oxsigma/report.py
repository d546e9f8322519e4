"""Short reports of what a characterisation run and a sigma proof measured."""

import json

import numpy as np

from . import between as betweenmod
from . import decks
from . import liberty
from . import limits as limitmod
from . import montecarlo
from . import omission
from . import reference
from . import stats

KINDS = ("std", "early", "late")
QUANTITIES = ("delay", "transition")


def bootstrap_indices(count, picks=4):
    """Evenly spread indices of one axis, the first and the last included."""
    return sorted({int(round(k)) for k in np.linspace(0, count - 1, picks)})


def bootstrap_points(arc):
    """The 16 fixed points per arc of the library run's bootstrap (4 slews by 4 loads of the kit's grid)."""
    return [(i, j) for i in bootstrap_indices(len(arc.slews)) for j in bootstrap_indices(len(arc.loads))]


def bootstraps(cells):
    """Relative 95% half-widths at the fixed points of every arc, keyed by (cell, arc, edge, quantity, i, j)."""
    found = {}
    for cell, statistics in cells:
        for arc in cell.arcs:
            for (edge, quantity), table in statistics[arc.key].items():
                for i, j in bootstrap_points(arc):
                    if table[(i, j)] is None:
                        continue
                    point = liberty.point_stats(arc, edge, quantity, i, j, with_bootstrap=True)
                    found[(cell.name, arc.key, edge, quantity, i, j)] = point.half_width
    return found


def _percentiles(widths):
    """95th percentile of the half-width per table kind, and how many points exceed the bound."""
    kinds = {}
    for (quantity, kind), values in widths.items():
        if values:
            kinds[f"{quantity}_{kind}"] = {"p95": float(np.percentile(values, 95)), "points": len(values),
                                           "over_10pct": int(np.sum(np.asarray(values) > 0.10))}
    return kinds


def way_name(arc, way):
    """A chosen way as text: the side levels and the input edge, as 'A0=1 A1=0, S fall'."""
    state, number = way
    side = " ".join(f"{pin}={level}" for pin, level in sorted(arc.states[state].items()))
    return f"{side + ', ' if side else ''}{arc.related} {'rise' if number == 1 else 'fall'}"


def side_state_record(arc):
    """Per table, the way chosen at each Monte Carlo point (rows of slews), and how many points took each."""
    found = {}
    for table in arc.tables:
        edge, quantity = table
        grid = [[way_name(arc, arc.choice[table][(i, j)]) for j in range(len(arc.loads))]
                for i in range(len(arc.slews))]
        counts, fine = {}, {}
        for row in grid:
            for name in row:
                counts[name] = counts.get(name, 0) + 1
        for row in arc.nldm_choice.get(table, []):
            for way in row:
                name = way_name(arc, way)
                fine[name] = fine.get(name, 0) + 1
        found[f"{edge} {quantity}"] = {"grid": grid, "counts": counts, "nominal_index_counts": fine}
    return found


def summary(corner, cells, omitted, run_note, half_widths=None, core_seconds=None, by_cell=None, limits=None,
            by_stage=None):
    arcs = []
    coefficients = []
    for cell, statistics in cells:
        limit = limits[limitmod.class_of(cell.name)].value if limits else limitmod.START
        for arc in cell.arcs:
            middle = (len(arc.slews) // 2, len(arc.loads) // 2)
            for edge, quantity in arc.tables:
                table = statistics[arc.key][(edge, quantity)]
                points = [p for p in table.values() if p is not None]
                if not points:
                    continue
                split = [abs(p.fitted.late - p.fitted.early) / p.fitted.early for p in points]
                shares = [p.residual_share for p in points]
                row = {
                    "cell": cell.name, "arc": arc.key, "edge": edge, "quantity": quantity,
                    "points": len(points),
                    "failed_points": int(np.sum(arc.failed[edge] > 0)),
                    "failed_samples": int(np.sum(arc.failed[edge])),
                    "nominal_min_ns": min(p.nominal for p in points),
                    "nominal_max_ns": max(p.nominal for p in points),
                    "std_min_ns": min(p.fitted.std for p in points),
                    "std_max_ns": max(p.fitted.std for p in points),
                    "early_late_split_max": max(split),
                    "residual_share_max": max(shares),
                    "residual_share": [[None if table[(i, j)] is None else table[(i, j)].residual_share
                                        for j in range(len(arc.loads))] for i in range(len(arc.slews))],
                    "residual_limit": limit,
                    "residual_over_limit": sum(limitmod.over(p, limit) for p in points),
                    "higher_term_points": sum(len(p.fit.terms) > len(arc.devices) for p in points),
                    # fitted coefficients, the constant included, against the samples that carry them
                    "fit_terms_max": max(len(p.fit.terms) + 1 for p in points),
                    "samples": int(max(p.fit.count for p in points)),
                    "sample_fit_std_worst": max(abs(p.sample_std / p.fitted.std - 1) for p in points),
                    "sample_fit_mean_worst": max(abs(p.sample_mean - p.fitted.mean) / p.fitted.std
                                                 for p in points),
                    "sample_fit_skewness_worst": max(abs(p.sample_skewness - p.fitted.skewness)
                                                     for p in points),
                }
                if quantity == "delay":
                    ratios = [p.sigma_over_mean for p in points if p.fitted.mean > 0]
                    row["sigma_over_mean_min"] = min(ratios) if ratios else None
                    row["sigma_over_mean_max"] = max(ratios) if ratios else None
                    row["negative_nominal_points"] = sum(p.nominal <= 0 for p in points)
                arcs.append(row)
                centre = table.get(middle)
                if centre is not None:
                    coefficients.append({"cell": cell.name, "arc": arc.key, "edge": edge, "quantity": quantity,
                                         "slew": arc.slews[middle[0]], "load": arc.loads[middle[1]],
                                         "linear": dict(zip(arc.devices, centre.fit.linear))})
    capacitance = {f"{cell.name}.{pin}": value for cell, _ in cells for pin, value in cell.capacitance.items()}
    outputs = {f"{cell.name}.{pin}": value for cell, _ in cells for pin, value in cell.output_capacitance.items()}
    side_states = {f"{cell.name} {arc.key}": side_state_record(arc) for cell, _ in cells for arc in cell.arcs
                   if len(arc.states) > 1 or arc.sense == "non_unate"}
    refinement = {f"{cell.name} {arc.key}": arc.refinement for cell, _ in cells for arc in cell.arcs}
    between = {f"{cell.name} {arc.key}": betweenmod.summary(arc.between, arc.slews, arc.loads)
               for cell, _ in cells for arc in cell.arcs if arc.between is not None}
    step_checks = [dict(record, cell=cell.name, arc=arc.key, edge=edge, quantity=quantity,
                        share=arc.table_share.get((edge, quantity), decks.STEP_SHARE_MONTECARLO))
                   for cell, _ in cells for arc in cell.arcs
                   for (edge, quantity), record in sorted(arc.step_checks.items())]
    data = {
        "corner": corner.name,
        "run": run_note,
        "term_rule": stats.TERM_RULE,
        "arcs": arcs,
        "coefficients": coefficients,
        "omitted": omitted,
        "capacitance_pf": capacitance,
        "output_capacitance_pf": outputs,
        "refinement": refinement,
        "between": between,
        "step_checks": step_checks,
        "hinge_rule": stats.HINGE_RULE,
        "ngspice_core_seconds_between_by_cell": {cell: seconds for (cell, stage), seconds in (by_stage or {}).items()
                                                 if stage == "between"},
        "side_states": side_states,
        "ngspice_core_seconds_used": core_seconds,
        "ngspice_core_seconds_by_cell": by_cell,
        "limits": {name: {"limit": limit.value, "reason": limit.reason, "estimator": limit.estimator,
                          "estimator_reason": limit.estimator_reason,
                          "references": [{"where": r.where, "edge": r.edge, "quantity": r.quantity,
                                          "residual_share": r.share, "errors": r.errors, "within": r.within}
                                         for r in limit.references]}
                   for name, limit in (limits or {}).items()},
    }
    if half_widths is not None:
        widths = {(q, k): [] for q in QUANTITIES for k in KINDS}
        for (_, _, _, quantity, _, _), found in half_widths.items():
            for kind in KINDS:
                widths[(quantity, kind)].append(found[kind])
        data["bootstrap"] = _percentiles(widths)
    return data


def markdown(data):
    lines = [f"# Characterisation of {data['corner']}", "", data["run"], ""]
    lines += ["Each grid point's statistics come from a least-squares fit of ln(t + offset) as a polynomial in the "
              "standardized threshold shifts of the cell's devices, evaluated on a fixed set of "
              f"{stats.DRAWS:,} standard normal draws. The terms are linear in every device, with the "
              f"{data['term_rule']}. They are chosen once per table (an arc's output edge and quantity): the devices "
              "are ranked once by the size of their linear coefficient averaged over the table's points, the rule "
              "runs at every point of the table with that ranking, and every point, centre and added index point of "
              "the table is fitted with every term that any of its points keeps (design review DR28). A point whose "
              f"rms fit residual exceeds {stats.RESIDUAL_SHARE:g} of its "
              "fitted standard deviation runs again with a step four times finer, and fails where it then exceeds "
              "its cell class's limit (below).", ""]
    lines += ["| cell | arc | edge | quantity | nominal (ns) | std (ns) | sigma/mean | early/late split | "
              "worst residual / std | points with higher terms | fit terms of the table | worst sample / fitted std | "
              "failed points |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in data["arcs"]:
        ratio = ""
        if row.get("sigma_over_mean_min") is not None:
            ratio = f"{row['sigma_over_mean_min']:.3f} to {row['sigma_over_mean_max']:.3f}"
        lines.append(f"| {row['cell']} | {row['arc']} | {row['edge']} | {row['quantity']} | "
                     f"{row['nominal_min_ns']:.4f} to {row['nominal_max_ns']:.4f} | "
                     f"{row['std_min_ns']:.5f} to {row['std_max_ns']:.5f} | {ratio} | "
                     f"{100 * row['early_late_split_max']:.1f}% | {row['residual_share_max']:.3f} | "
                     f"{row['higher_term_points']} of {row['points']} | "
                     f"{row['fit_terms_max']} of {row['samples']} samples | "
                     f"{100 * row['sample_fit_std_worst']:.1f}% | {row['failed_points']} |")
    if data.get("limits"):
        lines += ["", "Residual limit of each cell class at this corner. Every class starts at "
                  f"{stats.RESIDUAL_SHARE:g}, and its limit rises to the highest residual share among its raw "
                  "references at this corner only when every value that they compare is within 10%:", "",
                  "| class | limit | references at this corner | reason |", "|---|---|---|---|"]
        for name, limit in data["limits"].items():
            lines.append(f"| {name} | {limit['limit']:.3f} | {len(limit['references'])} tables | {limit['reason']} |")
        lines += ["", "Bound of each cell class's delay sigma tables between grid points at this corner: 10% less the "
                  "estimator's measured error, the largest sigma error of the class's delay references here that "
                  "hold:", "", "| class | estimator error | bound between grid points | reason |", "|---|---|---|---|"]
        for name, limit in data["limits"].items():
            error = limit.get("estimator")
            lines.append(f"| {name} | {_percent(error)} | "
                         f"{_percent(None if error is None else betweenmod.SIGMA_BOUND - error)} | "
                         f"{limit.get('estimator_reason', '')} |")
        lines += ["", "| class | reference point | table | residual / std | errors |", "|---|---|---|---|---|"]
        for name, limit in data["limits"].items():
            for found in limit["references"]:
                errors = ", ".join(f"{kind} {100 * error:+.1f}%" for kind, error in found["errors"].items())
                lines.append(f"| {name} | {found['where']} | {found['edge']} {found['quantity']} | "
                             f"{found['residual_share']:.3f} | {errors}{'' if found['within'] else ' (miss)'} |")
    lines += ["", "Linear coefficient of ln(t + offset) in each device's standardized threshold shift, at the "
              "middle point of the kit's grid:", "", "| cell | arc | edge | quantity | coefficients |",
              "|---|---|---|---|---|"]
    for row in data["coefficients"]:
        text = ", ".join(f"{name} {value:+.4f}" for name, value in row["linear"].items())
        lines.append(f"| {row['cell']} | {row['arc']} | {row['edge']} | {row['quantity']} | {text} |")
    if "bootstrap" in data:
        lines += ["", f"Bootstrap of the estimator ({stats.BOOTSTRAP_RESAMPLES} resamples of the 200 pairs, each "
                  f"refitted and evaluated on {stats.BOOTSTRAP_DRAWS:,} fixed draws) at 16 fixed points per arc. The "
                  "95th percentile of the relative 95% half-width, per table kind:", "",
                  "| quantity | estimator | 95th percentile | points | points above 10% |", "|---|---|---|---|---|"]
        for name, value in data["bootstrap"].items():
            quantity, kind = name.split("_")
            lines.append(f"| {quantity} | {kind} | {100 * value['p95']:.2f}% | {value['points']} | "
                         f"{value['over_10pct']} |")
    else:
        lines += ["", "This run did not bootstrap the estimator. The sigma proof's report gives the bootstrap at its "
                  "reference points."]
    lines += ["", "Index of the nominal tables of each arc. It starts from the kit's grid, and an interval is split "
              "where a nominal run at its middle misses the table's bilinear value by 80% of the arc bound "
              "(5% or 2 ps). The worst miss is that of the last round's probes, as a share of the bound. The LVF "
              "tables have an index of their own (below).", "",
              "| arc | rounds | slews x loads | worst miss between points |", "|---|---|---|---|"]
    for name, record in data["refinement"].items():
        last = record[-1]
        lines.append(f"| {name} | {len(record)} | {last['slews']} x {last['loads']} | "
                     f"{100 * last['worst_share_of_bound']:.0f}% |")
    lines += _step_markdown(data)
    lines += _between_markdown(data)
    if data.get("side_states"):
        lines += ["", "Side states. Where several side states (or both input edges) sensitise an arc, every way runs "
                  "nominally at every point. Each delay table, with its LVF tables, takes the way of greatest "
                  "nominal delay, and each transition table, with its LVF tables, the way of greatest nominal "
                  "transition; only the chosen ways run with mismatch. The way chosen at each point of the kit's "
                  "grid (rows: slews, columns: loads), and how many points of the nominal tables' index took each "
                  "way:"]
        for name, record in data["side_states"].items():
            for table, found in record.items():
                counts = ", ".join(f"{way}: {count}" for way, count in sorted(found["counts"].items()))
                fine = ", ".join(f"{way}: {count}" for way, count in sorted(found["nominal_index_counts"].items()))
                lines += ["", f"{name}, output {table} (Monte Carlo points {counts}; nominal index {fine}):", ""]
                columns = len(found["grid"][0])
                lines += ["| slew \\ load | " + " | ".join(str(j) for j in range(columns)) + " |",
                          "|---" * (columns + 1) + "|"]
                for i, row in enumerate(found["grid"]):
                    lines.append(f"| {i} | " + " | ".join(row) + " |")
    lines += ["", "Input pin capacitance (pF): the charge that the input source delivers from the start of its ramp "
              "to the input's delay threshold, over the source's change of voltage in that time, the largest over "
              "the side states of the pin's first arc, at the middle point of its grid:", "",
              "| pin | rise | fall |", "|---|---|---|"]
    for pin, value in data["capacitance_pf"].items():
        lines.append(f"| {pin} | {value['rise']:.6f} | {value['fall']:.6f} |")
    if data.get("output_capacitance_pf"):
        lines += ["", "Three-state output capacitance with the driver off (pF), the charge over the whole edge and its "
                  "window over the full swing, with the source on the output, the largest over the input levels that "
                  "turn the driver off, at the middle point of the output's first grid. The Liberty's capacitance is "
                  "the larger edge:", "",
                  "| pin | rise | fall |", "|---|---|---|"]
        for pin, value in data["output_capacitance_pf"].items():
            lines.append(f"| {pin} | {value['rise']:.6f} | {value['fall']:.6f} |")
    if data.get("ngspice_core_seconds_used") is not None:
        lines += ["", f"The decks of this run took {data['ngspice_core_seconds_used']:.0f} ngspice core-seconds when "
                  "they ran."]
        if data.get("ngspice_core_seconds_by_cell"):
            lines += ["", "| cell | ngspice core-seconds |", "|---|---|"]
            lines += [f"| {cell} | {seconds:.0f} |" for cell, seconds in data["ngspice_core_seconds_by_cell"].items()]
    if data["omitted"]:
        lines += ["", "Left out of the Liberty file:", ""]
        lines += [f"- {name}: {reason}" for name, reason in data["omitted"].items()]
    return "\n".join(lines) + "\n"


def _step_markdown(data):
    """The step by spread: every table checked and not checked, with its smallest relative spread."""
    rows = data.get("step_checks")
    if rows is None:
        return ["", "This run's report holds no step checks."]
    lines = ["", "Step by spread. At every point of a table whose fitted standard deviation is below "
             f"{100 * montecarlo.SPREAD_SHARE:g}% of its nominal value, the {montecarlo.TAIL_SAMPLES} samples "
             "of lowest and of highest fitted value rerun in a directed deck with a quarter of the step. Where any "
             "of them moves, against their mean move, by more than "
             f"{montecarlo.TAIL_MOVE:g} of the fitted standard deviation, the whole table runs again at the quarter "
             f"step, at most {montecarlo.STEP_REFINEMENTS} times. Both steps run the tail samples alone in directed "
             "decks, so the move is the step's. The share is transitions a step, and 'apart' the largest distance "
             "of a tail sample at its own step from its Monte Carlo value, whose deck held every sample.", "",
             "| cell | arc | table | smallest std / nominal | at | points checked | outcome | final share | "
             "largest tail move / std by round |",
             "|---|---|---|---|---|---|---|---|---|"]
    counts = {}
    for row in rows:
        counts[row["outcome"]] = counts.get(row["outcome"], 0) + 1
        spread = "none" if row["spread"] is None else f"{100 * row['spread']:.2f}%"
        moves = ", ".join(f"{r['move']:.3f} at {r['at']}, share {r['share']} (apart {1e3 * r['reproduced']:.2g} ps)"
                          for r in row["rounds"]) or "not run"
        outcome = row["outcome"] + (f" ({row['reason']})" if row.get("reason") else "")
        lines.append(f"| {row['cell']} | {row['arc']} | {row['edge']} {row['quantity']} | {spread} | "
                     f"{row['place']} | {len(row.get('checked', []))} | {outcome} | {row['share']} | {moves} |")
    lines += ["", "Tables by outcome: " + ", ".join(f"{name} {count}" for name, count in sorted(counts.items())) + "."]
    return lines


def _percent(value):
    return "" if value is None else f"{100 * value:.1f}%"


def _share(value):
    return "" if value is None else f"{value:.2f}"


STATISTICS = {"std": "the standard deviation", "early": "early sigma", "late": "late sigma"}


def largest_straddling(every):
    """The (arc, item) of largest sigma error in size among straddling items."""
    return max(every, key=lambda entry: entry[1]["worst_sigma"])


def between_result(record):
    """What the check between grid points found for one arc, as the report's table says it."""
    if record["failed"]:
        if record.get("index_outcome") == betweenmod.NO_ENTRY:
            return "left out: the committed LVF index has no entry for it"
        if record.get("index_outcome") in (betweenmod.FAILED, betweenmod.NOT_CHECKED):
            return f"left out: the committed LVF index's outcome is '{record['index_outcome']}'"
        return "left out"
    if record["skipped"]:
        return "not checked: " + record["skipped"]
    if not record.get("checked"):
        result = "not checked in this run"
        if record.get("index_outcome"):
            result += f" (the committed LVF index's outcome: {record['index_outcome']})"
    elif record["listed"]:
        result = "holds in the listed cells"
    elif any(omission.read_table_name(name)[1] == "delay" for name in record.get("left_out_tables") or {}):
        result = betweenmod.DELAY_STOPPED
    else:
        result = "delay holds"
    if record.get("left_out_tables"):
        result += "; LVF left out: " + ", ".join(sorted(record["left_out_tables"]))
    return result


def _between_markdown(data):
    found = data.get("between") or {}
    if not found:
        return ["", "This run did not check its LVF tables between grid points."]
    lines = ["", "LVF tables between grid points. In each grid cell of an arc's LVF index whose four corners share "
             "one way, a delay table is checked at the point of a lattice of quarter intervals where a scan of "
             "directed decks (each device's threshold at +1 and -1 sigma) puts the bilinear value of its "
             "first-order sigma furthest off. A transition table, or a cell that straddles a change of way, is "
             "checked at the cell's centre (the geometric mean of its two slews and of its two loads). A Monte "
             "Carlo run there on the Liberty runs' seeds gives the direct statistics, which are compared with the "
             "bilinear value of the written tables: a delay table's standard deviation, early and late sigma "
             "within its class's bound (above), a transition table's within 10% relative, and the mean (NLDM "
             "value plus mean shift) within 5% or 2 ps. Where a delay table misses in a cell whose four corners "
             "share one way, Monte Carlo runs on the cell's edges at the checked point's slew and load tell along "
             "which axis the miss lies, and the middle of the cell's interval on that axis, or on both, joins the "
             f"arc's LVF index, for at most {betweenmod.ROUNDS} rounds and at most {betweenmod.POINT_FACTOR} times "
             "the kit's points. An output edge's transition tables that miss at a centre of the final index have "
             "their LVF tables left out, and so do its delay tables that still miss there once the rounds or the "
             "point budget stop the refinement, each with its nominal table kept. A delay miss there that is within "
             f"{100 * betweenmod.SIGMA_BOUND:g}% but past the class's bound is first decided by a raw reference of "
             f"at least {betweenmod.RAW_SAMPLES} samples at the point, and one that holds within "
             f"{100 * betweenmod.SIGMA_BOUND:g}% of it no longer counts. "
             "Sigma error is the largest of the three sigmas' relative errors over the cells whose corners share a "
             "way. The mean's error is given as a share of its bound. 'Before' is the first check (every cell of "
             "the kit's index, or the listed cells), 'after' the cells of the final index.", "",
             "| arc | quantity | cells before | sigma worst / median before | mean worst before (share of bound) | "
             "cells after | sigma worst / median after | mean worst after (share of bound) | LVF index | "
             "added slews, loads | result |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, record in found.items():
        result = between_result(record)
        if not record["tables"]:
            lines.append(f"| {name} | | | | | | | | {record['slews']} x {record['loads']} | "
                         f"{record['added_slews']}, {record['added_loads']} | {result} |")
            continue
        for quantity, figures in record["tables"].items():
            before, after = figures["before"] or {}, figures["after"] or {}
            lines.append(
                f"| {name} | {quantity} | {before.get('centres', 0)} ({before.get('misses', 0)} miss) | "
                f"{_percent(before.get('sigma_worst'))} / {_percent(before.get('sigma_median'))} | "
                f"{_share(before.get('mean_worst'))} | {after.get('centres', 0)} ({after.get('misses', 0)} miss) | "
                f"{_percent(after.get('sigma_worst'))} / {_percent(after.get('sigma_median'))} | "
                f"{_share(after.get('mean_worst'))} | {record['slews']} x {record['loads']} | "
                f"{record['added_slews']}, {record['added_loads']} | {result} |")
    edges = [(name, edge, figures) for name, record in found.items()
             for edge, figures in sorted((record.get("delay_after") or {}).items()) if figures]
    if edges:
        lines += ["", "Each output edge's delay table at the checks of the final index's cells: worst and median "
                  "sigma error, misses (and of them those that a raw reference held), and whether its LVF tables are "
                  "written:", "",
                  "| arc | delay table | checks | sigma worst / median | misses (held by a raw reference) | LVF |",
                  "|---|---|---|---|---|---|"]
        for name, edge, figures in edges:
            table = omission.table_name(edge, "delay")
            out = table in (found[name].get("left_out_tables") or {}) or bool(found[name]["failed"])
            lines.append(f"| {name} | {table} | {figures['centres']} | {_percent(figures['sigma_worst'])} / "
                         f"{_percent(figures['sigma_median'])} | {figures['misses']} ({figures.get('raw_within', 0)}) "
                         f"| {'left out' if out else 'written'} |")
    missed = [(name, line) for name, record in found.items() for line in record.get("delay_misses") or []]
    if missed:
        lines += ["", "Every delay check that missed, in any round, with the plain 200-sample standard deviation at "
                  "the point beside the bilinear value of its four corners' plain values, so that a miss in the "
                  "samples can be told from a miss in the fit, and the raw reference that decided it where one ran:",
                  ""]
        lines += [f"- {name}: {line}" for name, line in missed]
    failed = [(name, record) for name, record in found.items() if record["failed"]]
    if failed:
        lines += ["", "Arcs whose LVF tables miss between grid points, with every check that misses (or, for an "
                  "arc that the committed LVF index leaves out, the reasons of the run that wrote it, and for one "
                  "that it has no entry for, that reason):", ""]
        for name, record in failed:
            lines.append(f"- {name}: {'; '.join(record['failed'])}")
    every = [(name, item) for name, record in found.items() for item in record["straddling"]]
    straddling = [(name, item) for name, item in every if item["missed"]]
    if every:
        name, worst = largest_straddling(every)
        kind = worst["worst_kind"]
        own = next(entry for entry in worst["ways"] if entry["way"] == worst["centre_way"])
        lines += ["", f"{len(every)} cell centres and tables straddle a change of the chosen way (never refined, "
                  f"design review DR25), {len(straddling)} of them past a bound. The largest sigma error is that of "
                  f"{STATISTICS[kind]}, {100 * own['errors'][kind]:+.1f}% ({name}, {worst['edge']} {worst['quantity']} "
                  f"at cell {worst['cell']}). Those past a bound, with the bilinear value beside each way's direct "
                  "value at the centre; the error named is that against the way of larger nominal value there:", "",
                  "| arc | cell | table | statistic | bilinear (ns) | ways' direct values (ns) | error |",
                  "|---|---|---|---|---|---|---|"]
        for name, item in straddling:
            for kind in ("std", "early", "late", "mean"):
                values = ", ".join(f"{entry['way']}: {entry['direct'][kind]:.6f}" for entry in item["ways"])
                own = next(entry for entry in item["ways"] if entry["way"] == item["centre_way"])
                error = (f"{100 * own['errors'][kind]:+.1f}%" if kind != "mean"
                         else f"{1e3 * own['mean_error']:+.2f} ps")
                lines.append(f"| {name} | {item['cell']} | {item['edge']} {item['quantity']} | {kind} | "
                             f"{item['bilinear'][kind]:.6f} | {values} | {error} |")
    seconds = data.get("ngspice_core_seconds_between_by_cell") or {}
    if seconds:
        lines += ["", "ngspice core-seconds of the runs between grid points (scans, checks and added points):", "",
                  "| cell | core-seconds |", "|---|---|"]
        lines += [f"| {cell} | {value:.0f} |" for cell, value in seconds.items()]
    return lines


def write(folder, data):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{data['corner']}.json").write_text(json.dumps(data, indent=1, default=float) + "\n")
    (folder / f"{data['corner']}.md").write_text(markdown(data))


# sigma proof

def sigma_summary(corner, results, run_note, seconds, runner, cell_class=None, raw=None):
    """The sigma proof's report. With `raw` (the RawFigures whose raw figures the run read) the report names it,
    and its core-seconds are those of this run's own decks."""
    points = []
    widths = {(q, k): [] for q in QUANTITIES for k in KINDS}
    worst = {}
    largest_move = None
    for result in results:
        points.append({"point": result.point, "rows": result.rows, "moments": result.moments,
                       "coefficients": result.coefficients, "step_runs": result.step_runs})
        for row in result.rows:
            widths[(row["quantity"], row["statistic"])].append(row["half_width"])
            key = f"{row['statistic']} against {row['reference_samples']} samples"
            place = f"{result.point['where']} {row['edge']} {row['quantity']}"
            if key not in worst or abs(row["error"]) > abs(worst[key]["error"]):
                worst[key] = {"error": row["error"], "where": place}
            if largest_move is None or abs(row["step_move"]) > abs(largest_move["move"]):
                largest_move = {"move": row["step_move"], "statistic": row["statistic"], "where": place}
    found = {"corner": corner.name, "class": cell_class, "run": run_note, "term_rule": stats.TERM_RULE,
             "points": points,
             "worst": worst, "largest_step_move": largest_move, "bootstrap": _percentiles(widths),
             "seconds": seconds, "decks_simulated": runner.simulated, "decks_cached": runner.cached,
             "ngspice_core_seconds": runner.seconds, "ngspice_core_seconds_used": runner.used_seconds}
    if raw is not None:
        found["raw_from"] = {"path": str(raw.path), "run": raw.run,
                             "ngspice_core_seconds_used": raw.core_seconds}
    return found


def sigma_markdown(data):
    title = f"# Sigma proof at {data['corner']}" + (f", {data['class']} class" if data.get("class") else "")
    lines = [title, "", data["run"], ""]
    lines += ["Each 200-sample statistic is compared with the same statistic of a raw reference drawn from "
              "sub-decks with their own seeds. The estimate is the polynomial in the drawn threshold shifts, "
              f"linear in every device with the {data['term_rule']}. The first release's log-normal estimator is "
              "given beside it on the same 200 samples. The bootstrap half-width is relative to the estimate "
              f"({stats.BOOTSTRAP_RESAMPLES} resamples, {stats.BOOTSTRAP_DRAWS:,} draws).", ""]
    samples = sorted({row["step_samples"] for point in data["points"] for row in point["rows"]})
    counted = f"{samples[0]}" if len(samples) == 1 else f"{samples[0]} to {samples[-1]}"
    lines += [f"Each point's first {counted} raw samples (the reference's own first sub-decks, with the same seeds) "
              "were simulated again at a quarter of the reference's step. The column \"move at a quarter step\" "
              "gives how far each compared statistic of those samples moved. A reference whose statistic moved by "
              f"more than {100 * reference.OWN_ERROR:.1f}% (a third of the {100 * reference.BOUND:g}% bound) cannot "
              "decide at its own step, and its value counts as a miss, marked undecided.", ""]
    if data.get("raw_from"):
        raw = data["raw_from"]
        lines += [f"The raw reference figures were read from {raw['path']} ({_run_of(raw['run'])}) and were not "
                  f"simulated again. Only the first {counted} samples of each point were simulated, once at the "
                  "reference's step and once at a quarter of it. The estimates were computed as in a full run.", ""]
    lines += ["| point | edge | quantity | statistic | reference (ns) | samples | estimate (ns) | error | "
              "move at a quarter step | linear terms only | log-normal | bootstrap half-width | residual / std | "
              "reference size the rule asks |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for point in data["points"]:
        for row in point["rows"]:
            mark = "" if row["within"] else " (miss)"
            if row.get("undersized"):
                mark = f" (miss: {row['undersized']})"
            moved = f"{100 * row['step_move']:+.2f}%" + (" (undecided)" if not row["decided"] else "")
            lines.append(f"| {point['point']['where']} | {row['edge']} | {row['quantity']} | {row['statistic']} | "
                         f"{row['reference']:.5g} | {row['reference_samples']} | {row['estimate']:.5g} | "
                         f"{100 * row['error']:+.1f}%{mark} | {moved} | {100 * row['linear_error']:+.1f}% | "
                         f"{100 * row['lognormal_error']:+.1f}% | {100 * row['half_width']:.2f}% | "
                         f"{row['residual_share']:.3f} | {row['required']} |")
    lines += ["", f"The mean shift (mean minus the nominal run's value) and the skewness of each table are compared "
              "with the raw samples at the reference's step: the whole reference where it was simulated, or its "
              "first sub-decks where the raw figures came from an earlier report. An estimate within "
              f"{reference.MOMENT_SIGMAS} joint standard errors of the raw value passes (the raw values' errors those "
              "of as many samples of the written distribution, by the delta method, and the estimate's from its own "
              "bootstrap). "
              "A check resolves a factor of 2 where the raw value lies more than twice its bound from zero.", "",
              "Mean shifts are in ns and skewness has no unit.", "",
              "| point | edge | quantity | moment | raw samples | raw | estimate | difference | bound | "
              "resolves a factor of 2 |", "|---|---|---|---|---|---|---|---|---|---|"]
    for point in data["points"]:
        for row in point.get("moments", []):
            mark = "" if row["within"] else " (miss)"
            lines.append(f"| {point['point']['where']} | {row['edge']} | {row['quantity']} | {row['moment']} | "
                         f"{row['raw_samples']} | {row['raw']:.4g} | {row['estimate']:.4g} | "
                         f"{row['estimate'] - row['raw']:+.3g}{mark} | {row['bound']:.3g} | "
                         f"{'yes' if row['resolves'] else 'no'} |")
    resolved = {moment: sum(row["resolves"] for point in data["points"] for row in point.get("moments", [])
                            if row["moment"] == moment) for moment in ("mean_shift", "skewness")}
    lines += ["", f"Tables that resolve a factor of 2: {resolved['mean_shift']} in the mean shift and "
                  f"{resolved['skewness']} in the skewness."]
    lines += ["", "Worst error of each kind of check:", "", "| check | worst error | where |", "|---|---|---|"]
    for name, found in data["worst"].items():
        lines.append(f"| {name} | {100 * found['error']:+.1f}% | {found['where']} |")
    largest = data["largest_step_move"]
    lines += ["", f"The largest move at a quarter of the step was {100 * largest['move']:+.2f}%, of the "
                  f"{largest['statistic']} at {largest['where']}."]
    lines += ["", "95th percentile of the bootstrap half-width at these points, per table kind:", "",
              "| quantity | estimator | 95th percentile | values |", "|---|---|---|---|"]
    for name, value in data["bootstrap"].items():
        quantity, kind = name.split("_")
        lines.append(f"| {quantity} | {kind} | {100 * value['p95']:.2f}% | {value['points']} |")
    lines += ["", "Linear coefficients of ln(t + offset) per device at each point:", "",
              "| point | table | coefficients |", "|---|---|---|"]
    for point in data["points"]:
        for table, found in point["coefficients"].items():
            text = ", ".join(f"{name} {value:+.4f}" for name, value in found.items())
            lines.append(f"| {point['point']['where']} | {table} | {text} |")
    lines += ["", f"{data['decks_simulated']} decks were simulated ({data['ngspice_core_seconds']:.0f} ngspice "
              f"core-seconds) and {data['decks_cached']} taken from the cache, in {data['seconds']:.0f} s. Every deck "
              f"used took {data['ngspice_core_seconds_used']:.0f} ngspice core-seconds "
              f"({data['ngspice_core_seconds_used'] / 3600:.2f} core-hours) when it ran."]
    return "\n".join(lines) + "\n"


def _run_of(note):
    """A report's run note without its closing request."""
    return note.removesuffix("; do not edit")


def write_sigma(folder, name, data):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.json").write_text(json.dumps(data, indent=1, default=float) + "\n")
    (folder / f"{name}.md").write_text(sigma_markdown(data))
