"""Command line: characterise cells at a corner, and prove the written Liberty against the cache."""

import argparse
import dataclasses
import json
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import between as betweenmod
from . import betweenref
from . import cache as cachemod
from . import cells as cellmod
from . import decks
from . import gridref
from . import jobs
from . import ngspice
from . import omission
from . import pending
from . import kit as kitmod
from . import libread
from . import liberty
from . import limits as limitmod
from . import montecarlo
from . import proof
from . import quadrature
from . import reference
from . import report
from . import stats


def _revision():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
        # the written Liberty and reports are this command's output, not its code
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!liberty",
                                ":!reports"], capture_output=True, text=True)
    except OSError:
        return "unknown commit"
    if done.returncode != 0:
        return "unknown commit"
    return done.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def _memo(build):
    stats.MEMO = stats.Memo(Path(build) / "cache" / "statistics")


class UsageError(ValueError):
    pass


KINDS = cellmod.KINDS


def cell_specs(items):
    """(cell, arc selections or None) of each '--cells' item: CELL for every arc, CELL:ARC[,ARC] for some.

    An ARC is PIN for every arc from the pin, PIN/OUTPUT for those to one output, and PIN/OUTPUT/KIND
    for one timing type (combinational, enable or disable)."""
    found = []
    for item in items:
        name, colon, pins = item.partition(":")
        chosen = [pin for pin in pins.split(",") if pin] if colon else None
        if not name or (colon and not chosen):
            raise UsageError(f"cannot read the cell '{item}': give CELL or CELL:PIN[/OUTPUT[/KIND]][,...]")
        for pin in chosen or []:
            parts = pin.split("/")
            if len(parts) > 3 or not all(parts) or (len(parts) == 3 and parts[2] not in KINDS):
                raise UsageError(f"cannot read the cell '{item}': give CELL or CELL:PIN[/OUTPUT[/KIND]][,...], "
                                 f"KIND one of {', '.join(KINDS)}")
        found.append((name, chosen))
    return found


def _selects(selection, arc):
    parts = selection.split("/")
    return (arc.related == parts[0] and (len(parts) < 2 or arc.output == parts[1])
            and (len(parts) < 3 or arc.kind == KINDS[parts[2]]))


def characterise_cell(engine, name, pins):
    """One cell, every arc or the arcs that the selections name."""
    if pins is None:
        return engine.cell(name)
    full = engine.kit.full_name(name)
    cell, _, _, _ = montecarlo.describe(engine.kit, engine.corner, full)
    arcs = cellmod.arcs(cell)
    unknown = [selection for selection in pins if not any(_selects(selection, arc) for arc in arcs)]
    if unknown:
        raise montecarlo.CharacteriseError(f"{full} has no arc from {', '.join(unknown)}")
    return engine.cell(name, arcs=[arc.key for arc in arcs if any(_selects(selection, arc) for selection in pins)])


def settled_tables(left_out, transition_misses):
    """Why a table's LVF is left out before its step check: its arc missed a raw reference, or its class missed a
    transition reference at this corner (a transition table). None where it is not."""
    def settled(arc, table):
        if (arc.cell, arc.key) in left_out:
            return f"the arc missed its raw reference: {left_out[(arc.cell, arc.key)]}"
        missed = transition_misses.get(limitmod.class_of(arc.cell), [])
        if table[1] == "transition" and missed:
            return "a transition reference of the cell's class missed at this corner (" + "; ".join(missed) + ")"
        return None
    return settled


def table_shares(arcs):
    """The step share that each characterised table runs at, at a point of the kit's index, as reference.misses_of
    asks for it: given a cell (short or full name), an arc key, an output edge, a quantity and a kit index, the
    share, or None where this run did not characterise the arc."""
    found = {(arc.cell.split("__")[-1], arc.key): arc for arc in arcs}

    def share_of(cell, key, edge, quantity, index):
        arc = found.get((cell.split("__")[-1], key))
        return None if arc is None else arc.share_at_kit((edge, quantity), index)
    return share_of


def characterise(kit, corner, specs, build, workers=None, offline=False, limits=None, between=None, reports=()):
    """The characterised cells, what is left out of their Liberty, and the arcs that missed a raw reference.

    The references' misses leave tables out before the step check (settled_tables). Once every table's step is
    known, raw figures coarser than their table are stale misses too (reference.stale_reason), so an arc whose
    delay table was refined past its reference's step is left out until that reference runs again."""
    _memo(build)
    header = libread.read_header(kit.liberty(corner.grid_source))
    runner = jobs.Runner(build, kit.models, workers=workers, offline=offline)
    engine = montecarlo.Characteriser(kit, corner, runner, header)
    engine.lvf = betweenmod.stage(between) if between is not None else None
    engine.settled = settled_tables(reference_misses(reports, kit), limitmod.transition_misses_of(reports, kit))
    # cells run side by side in threads that share the runner's pool of ngspice workers
    try:
        with ThreadPoolExecutor(max_workers=max(1, len(specs))) as pool:
            done = list(pool.map(lambda spec: characterise_cell(engine, *spec), specs))
    finally:
        runner.close()
    share_of = table_shares([arc for data in done for arc in data.arcs])
    left_out = reference_misses(reports, kit, share_of, corner.name)
    transition_misses = limitmod.transition_misses_of(reports, kit, share_of, corner.name)
    if limits:
        # the fits and centres were judged at the limits read before the run; a limit that stale raw figures
        # lower would have judged them too leniently
        after = limitmod.class_limits([Path(path) for path in reports], corner.name, share_of)
        lowered = [name for name in limits if after[name].value < limits[name].value]
        if lowered:
            raise montecarlo.CharacteriseError(
                f"the residual limit of the {', '.join(lowered)} class falls once stale raw figures count as "
                f"misses ({'; '.join(after[name].reason for name in lowered)}): run the stale references again "
                "at their tables' step first")
    cells, omitted = [], {}
    for data in done:
        statistics = {arc.key: arc.statistics for arc in data.arcs}
        limit = limits[limitmod.class_of(data.name)].value if limits else limitmod.START
        missed = transition_misses.get(limitmod.class_of(data.name), [])
        for arc in data.arcs:
            arc.left_out_lvf = lvf_left_out(arc, statistics[arc.key], limit, missed)
        omitted.update(arc_omissions(data, statistics, limit))
        cells.append((data, statistics))
    return header, cells, omitted, runner, left_out


def between_setting(arguments, kit, limits, reports, corner):
    """How the run treats its LVF tables between grid points, from its options, or None.

    --lvf-index-out checks every grid cell of every arc that is not left out already and refines the LVF index;
    --lvf-index replays a committed index, and --centres checks its listed cells. An arc that missed a raw
    reference, or whose reference is stale at the step that its tables now run at, runs no check."""
    if arguments.lvf_index_out and (arguments.lvf_index or arguments.centres):
        raise UsageError("--lvf-index-out builds its own LVF index and checks every grid cell: give it without "
                         "--lvf-index and --centres")
    if arguments.centres and not arguments.lvf_index:
        raise UsageError("--centres checks grid cells of the committed LVF index: give --lvf-index too")
    if not (arguments.lvf_index_out or arguments.lvf_index):
        return None

    def limit(cell_name):
        return limits[limitmod.class_of(cell_name)].value if limits else limitmod.START

    def skip(cell_name, outputs, arcs):
        found = {}
        for arc in arcs:
            data = montecarlo.CellData(cell_name, 0.0, [], [], {}, [arc])
            # a transition table's miss leaves out its LVF tables, not the arc (design review DR29)
            reasons = montecarlo.misses(data) + poor_fits(data, {arc.key: arc.statistics}, limit(cell_name),
                                                          quantities=("delay",))
            left_out = reference_misses(reports, kit, table_shares([arc]), corner)
            if (cell_name, arc.key) in left_out:
                reasons.append(f"the arc missed its raw reference: {left_out[(cell_name, arc.key)]}")
            if reasons:
                found[arc.key] = "; ".join(reasons)
        # an arc that the committed LVF index has no entry for is left out by between.apply, so it times no output
        lacking = {arc.key for arc in arcs
                   if setting.index is not None and f"{cell_name} {arc.key}" not in setting.index}
        # an output whose combinational arcs are all left out takes its cell out (written_arcs)
        timed = {arc.output for arc in arcs
                 if arc.kind == "combinational" and arc.key not in found and arc.key not in lacking}
        lost = sorted(set(outputs) - timed)
        if lost:
            for arc in arcs:
                found.setdefault(arc.key, f"the cell is left out: no combinational arc to {', '.join(lost)} is kept")
        return found

    def margin(cell_name):
        return limits[limitmod.class_of(cell_name)].estimator if limits else None

    setting = betweenmod.Setting(limit=limit, margin=margin, skip=skip)
    if arguments.lvf_index_out:
        setting.check = "all"
    else:
        setting.index = betweenmod.read_index(Path(arguments.lvf_index))
        if arguments.centres:
            setting.check = "listed"
            setting.centres = betweenmod.read_centres(Path(arguments.centres), kit)
    return setting


def lvf_left_out(arc, statistics, limit=limitmod.START, transition_misses=()):
    """The LVF tables of an arc to leave out with its nominal tables kept, {"EDGE QUANTITY": [reasons]}.

    A table that misses between grid points (oxsigma.between), a transition table whose step check failed
    (montecarlo.step_check) or one of whose points has a fit past its class's residual limit, and every transition table of an arc whose class missed a transition
    reference at this corner (`transition_misses`, the misses' descriptions): one transition miss says that the
    estimator cannot be trusted for that kind of table in that class (design review DR29). A delay table that
    still misses between grid points where its refinement stopped is left out so too (design review B-3), but a
    delay point that fails or whose fit is past the limit leaves out the whole arc (arc_omissions)."""
    found = {}
    for name, lines in sorted(((arc.between or {}).get("left_out_tables") or {}).items()):
        found.setdefault(name, []).append(f"they miss between grid points ({'; '.join(lines)})")
    for edge, quantity in arc.tables:
        if quantity != "transition":
            continue
        name = omission.table_name(edge, quantity)
        record = (getattr(arc, "step_checks", None) or {}).get((edge, quantity))
        if record and record.get("outcome") == "failed":
            found.setdefault(name, []).append(f"the step check failed ({record['reason']})")
        poor = _poor_points(arc.key, edge, quantity, statistics.get((edge, quantity), {}), limit)
        if poor:
            found.setdefault(name, []).append("fit residuals past the class's limit (" + "; ".join(poor) + ")")
        if transition_misses:
            found.setdefault(name, []).append("a transition reference of the cell's class missed at this corner ("
                                              + "; ".join(transition_misses) + ")")
    return found


def arc_omissions(data, statistics, limit=limitmod.START):
    """What of a cell to leave out: an arc ('CELL ARC') with a failed point or a delay fit past the residual limit
    of the cell's class, and the LVF tables of a kept arc ('CELL ARC/EDGE_QUANTITY') that lvf_left_out names in
    the arc's `left_out_lvf` (or, where that is not set, that miss between grid points)."""
    found = {}
    for arc in data.arcs:
        alone = dataclasses.replace(data, arcs=[arc])
        reasons = montecarlo.misses(alone) + poor_fits(alone, statistics, limit, quantities=("delay",))
        if reasons:
            found[f"{data.name} {arc.key}"] = "; ".join(reasons)
            continue
        tables = getattr(arc, "left_out_lvf", None)
        if tables is None:
            tables = lvf_left_out(arc, {}, limit)
        for name, lines in sorted(tables.items()):
            found[omission.key(data.name, arc.key, omission.read_table_name(name))] = (
                f"the LVF tables of the {name} are left out, its nominal table kept: {'; '.join(lines)}")
    return found


def written_arcs(cell, left_out, omitted):
    """The arcs of a cell that go into the Liberty, or None where the cell must stay out.

    An output is timed through its combinational arcs, and a three-state arc alone does not time its data,
    so a cell stays out once every combinational arc of one of its outputs is left out."""
    arcs = [arc for arc in cell.arcs
            if (cell.name, arc.key) not in left_out and f"{cell.name} {arc.key}" not in omitted]
    if {arc.output for arc in arcs if arc.kind == "combinational"} != set(cell.outputs):
        return None
    return arcs


def leave_out(cells, left_out, omitted):
    """The cells and arcs that the Liberty holds, with what raw references left out added to `omitted`.

    `left_out` holds the arcs that missed a raw reference, keyed by (cell, arc). Only arcs that this run
    characterised are entered: a miss of an arc outside the run is no omission of its Liberty. The entries of
    the LVF tables of an arc or cell that is left out whole go, since its own entry stands for them."""
    written = []
    for cell, statistics in cells:
        kept = written_arcs(cell, left_out, omitted)
        missed = [arc.key for arc in cell.arcs if (cell.name, arc.key) in left_out]
        gone = [arc.key for arc in cell.arcs if kept is None or arc.key not in {other.key for other in kept}]
        for name in [name for name in omitted if any(name.startswith(f"{cell.name} {key}/") for key in gone)]:
            del omitted[name]
        if kept is None:
            # the reasons of arcs that a raw reference left out, since the cell's entry stands for them
            reasons = [f"{key} missed its raw reference: {left_out[(cell.name, key)]}" for key in missed]
            omitted[cell.name] = "every combinational arc of an output was left out" + (
                f" ({'; '.join(reasons)})" if reasons else "")
            continue
        for key in missed:
            name, text = f"{cell.name} {key}", f"the arc missed its raw reference: {left_out[(cell.name, key)]}"
            omitted[name] = f"{omitted[name]}; {text}" if name in omitted else text
        written.append((dataclasses.replace(cell, arcs=kept), statistics))
    return written


def poor_fits(data, statistics, limit=limitmod.START, quantities=("delay", "transition")):
    """Points of the given quantities' tables whose fit leaves more than `limit` of the fitted standard deviation,
    with both figures."""
    reasons = []
    for arc in data.arcs:
        for (edge, quantity), table in statistics[arc.key].items():
            if quantity in quantities:
                reasons += _poor_points(arc.key, edge, quantity, table, limit)
    return reasons


def _poor_points(key, edge, quantity, table, limit):
    return [f"{key} {edge} {quantity} at [{i}, {j}]: fit residual {point.fit.residual:.3g} ns against a fitted "
            f"standard deviation of {point.fitted.std:.3g} ns (share {point.residual_share:.3f}, limit {limit:.3f})"
            for (i, j), point in sorted(table.items()) if point is not None and limitmod.over(point, limit)]


def reference_misses(paths, kit, share_of=None, corner=None):
    """The arcs that missed a delay reference in the sigma proofs' reports, keyed by (cell, arc), every report's
    reasons joined; given the run's table steps, stale raw figures at `corner` count (reference.misses_of)."""
    left_out = {}
    for path in paths:
        for key, reason in reference.misses_of(Path(path), kit, share_of=share_of, corner=corner).items():
            left_out[key] = f"{left_out[key]}; {reason}" if key in left_out else reason
    return left_out


def command_characterise(arguments):
    kit = kitmod.open_kit(arguments.kit)
    corner = kitmod.corner(arguments.corner, kit)
    build = Path(arguments.build)
    started = time.time()
    # the commit of the code that runs, not of whatever the tree holds when it ends
    revision = _revision()
    specs = cell_specs(arguments.cells)
    # the class limits first, so that a bad report fails before anything runs
    limits = limitmod.class_limits([Path(path) for path in arguments.sigma_report or []], corner.name)
    # a delay reference's miss leaves its arc out; a transition reference's miss leaves out the transition LVF
    # tables of its class (design review DR29)
    reports = arguments.sigma_report or []
    between = between_setting(arguments, kit, limits, reports, corner.name)
    header, cells, omitted, runner, left_out = characterise(kit, corner, specs, build, arguments.jobs,
                                                            offline=arguments.offline, limits=limits,
                                                            between=between, reports=reports)
    flags = " --bootstrap" if arguments.bootstrap else ""
    if arguments.sigma_report:
        flags += f" --sigma-report {' '.join(arguments.sigma_report)}"
    if arguments.out:
        flags += f" --out {arguments.out}"
    if arguments.reports:
        flags += f" --reports {arguments.reports}"
    for option in ("lvf_index", "lvf_index_out", "centres"):
        if getattr(arguments, option):
            flags += f" --{option.replace('_', '-')} {getattr(arguments, option)}"
    note = (f"Generated by 'oxsigma characterise --kit {arguments.kit} --corner {corner.name} --cells "
            f"{' '.join(arguments.cells)}{flags}' at commit {revision}, from {montecarlo.SAMPLES}-sample "
            f"ngspice Monte Carlo runs (seed {montecarlo.BASE_SEED}) and nominal runs; do not edit")
    written = leave_out(cells, left_out, omitted)
    out = Path(arguments.out or build / "lib") / f"{corner.name}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    liberty.write(out, corner, header, written, note)
    omitted_file = out.with_suffix(".omitted")
    omitted_file.write_text("".join(f"{name}\t{reason}\n" for name, reason in omitted.items()))
    half_widths = report.bootstraps(cells) if arguments.bootstrap else None
    data = report.summary(corner, cells, omitted, note, half_widths, runner.used_seconds, runner.used_by_cell,
                          limits, runner.used_by_stage)
    report.write(Path(arguments.reports or build / "reports"), data)
    if arguments.lvf_index_out:
        records = {f"{cell.name} {arc.key}": arc.between for cell, _ in cells for arc in cell.arcs}
        betweenmod.write_index(Path(arguments.lvf_index_out), records, note)
    print(f"wrote {out} with {len(written)} cells ({runner.simulated} decks simulated, {runner.cached} cached, "
          f"{time.time() - started:.0f} s)")
    for name, reason in omitted.items():
        print(f"left out {name}: {reason}")
    if between is not None and between.check == "listed":
        records = {f"{cell.name} {arc.key}": arc.between for cell, _ in cells for arc in cell.arcs}
        lines, passed = betweenmod.listed_verdict(records, between.centres or {})
        for line in lines:
            print(line)
        if not passed:
            return 1
    return 0


def command_prove_writer(arguments):
    kit = kitmod.open_kit(arguments.kit)
    corner = kitmod.corner(arguments.corner, kit)
    header = libread.read_header(kit.liberty(corner.grid_source))
    _memo(arguments.build)
    engine = montecarlo.Characteriser(kit, corner, jobs.Runner(Path(arguments.build), kit.models, offline=True), header)
    # the step check leaves out the tables that the characterisation's sigma proofs left out, as it did there
    reports = arguments.sigma_report or []
    engine.settled = settled_tables(reference_misses(reports, kit), limitmod.transition_misses_of(reports, kit))
    left_out = pending.read_omitted(Path(arguments.omitted)) if arguments.omitted else []
    if arguments.lvf_index:
        # the LVF tables on the committed index that the characterisation used, from the cache; an arc or cell
        # that it left out wrote no LVF table, so its added points were not run
        def skip(cell_name, outputs, arcs):
            return {arc.key: "left out" for arc in arcs
                    if cell_name in left_out or f"{cell_name} {arc.key}" in left_out}
        engine.lvf = betweenmod.stage(betweenmod.Setting(index=betweenmod.read_index(Path(arguments.lvf_index)),
                                                         skip=skip))
    # the proof recomputes the statistics of its own points only
    cells = [(characterise_cell(engine, name, pins), None) for name, pins in cell_specs(arguments.cells)]
    points = proof.load_points(Path(arguments.points))
    failures, compared, absent = proof.prove_writer(Path(arguments.lib), cells, points, left_out)
    where, split = proof.widest_split(cells, points, left_out)
    print(f"widest early/late split among the proved points: {100 * split:.1f}% ({where})")
    for line in failures[:40]:
        print(line)
    if failures:
        print(f"writer proof FAILED: {len(failures)} failures, {compared} values compared and {absent} absences "
              "of left-out arcs and tables checked")
        return 1
    print(f"writer proof passed: {compared} values equal the cached samples' statistics within "
          f"{liberty.PRECISION:g} ns, and {absent} left-out arcs and tables are absent")
    return 0


def step_plan(result, raw=None):
    """The step check's runs of a planned point, described, and their price in core-seconds at the reference's
    step and at a quarter of it (None without a report's raw figures to price them by)."""
    runs = ", ".join(f"side state {run['state']} input edges {'/'.join(map(str, run['numbers']))}: "
                     f"{run['samples']} samples in {run['subdecks']} sub-deck{'s' * (run['subdecks'] != 1)}"
                     for run in result.step_runs)
    if raw is None:
        return (f"step check reruns the reference's own first sub-decks at a quarter of the step ({runs})", None)
    if raw.rate is None:
        return (f"step check runs at the reference's step and at a quarter of it ({runs}); {raw.path} names no run "
                "that simulated its raw figures, so no price", None)
    kept = [run for run in result.step_runs if "rerun" not in run]
    coarse, fine = reference.step_price(raw, max(run["samples"] for run in kept)) if kept else (0.0, 0.0)
    text = (f"step check runs at the reference's step and at a quarter of it ({runs}), at most {coarse:.0f} and "
            f"{fine:.0f} core-seconds, an upper bound from the {raw.simulated_seconds:.0f} core-seconds of the "
            f"{raw.samples} raw samples of {raw.path}")
    for run in result.step_runs:
        if "rerun" not in run:
            continue
        again = run["rerun"]
        if again["raw_share"] is None:
            text += f"; side state {run['state']} runs its whole reference again, with no price"
            return text, None
        scale = again["share"] / again["raw_share"]
        whole, _ = reference.step_price(raw, again["samples"], scale)
        first, check = reference.step_price(raw, run["samples"], scale)
        coarse, fine = coarse + whole, fine + check
        text += (f"; side state {run['state']} runs its whole reference of {again['samples']} samples again at share "
                 f"{again['share']} ({again['subdecks']} sub-decks), at most {whole:.0f} core-seconds, and its step "
                 f"check at a quarter of that step, at most {check:.0f}")
    return text, (coarse, fine)


def _first_samples(results):
    counts = sorted({row["step_samples"] for result in results for row in result.rows})
    return f"{counts[0]}" if len(counts) == 1 else f"{counts[0]} to {counts[-1]}"


def _simulating(arguments):
    """The kit, corner, build folder, Liberty header and a runner of a command that simulates."""
    kit = kitmod.open_kit(arguments.kit)
    corner = kitmod.corner(arguments.corner, kit)
    build = Path(arguments.build)
    _memo(build)
    header = libread.read_header(kit.liberty(corner.grid_source))
    return kit, corner, build, header, jobs.Runner(build, kit.models, workers=arguments.jobs)


def command_prove_sigma(arguments):
    kit, corner, build, header, runner = _simulating(arguments)
    raw = reference.read_raw(Path(arguments.raw_from)) if arguments.raw_from else None
    rerun = tuple(arguments.rerun or ())
    if rerun and raw is None:
        raise UsageError("--rerun runs again the stale or undecided tables of the report that --raw-from reads")
    reports = arguments.sigma_report or []
    # the verdicts that this run gives again do not settle their own tables before it
    delay_reports = [path for path in reports if not ("delay" in rerun and Path(path) == raw.path)]
    transition_reports = [path for path in reports if not ("transition" in rerun and Path(path) == raw.path)]
    prover = reference.Prover(kit, corner, runner, header, raw,
                              settled_tables(reference_misses(delay_reports, kit),
                                             limitmod.transition_misses_of(transition_reports, kit)), rerun)
    points = reference.load_points(Path(arguments.points))
    if not points:
        raise UsageError(f"{arguments.points} holds no reference point")
    if arguments.cell_class:
        if arguments.cell_class not in limitmod.CLASSES:
            raise UsageError(f"no cell class '{arguments.cell_class}': give one of {', '.join(limitmod.CLASSES)}")
        foreign = [point["cell"] for point in points if limitmod.class_of(point["cell"]) != arguments.cell_class]
        if foreign:
            raise UsageError(f"{arguments.points} holds points of {', '.join(sorted(set(foreign)))}, which are not "
                             f"of the {arguments.cell_class} class")
    if raw:
        # every point's raw figures before anything runs
        for point in points:
            raw.rows_for(point, corner)
    revision = _revision()
    if arguments.plan:
        samples, seconds, unpriced, again = 0, [0.0, 0.0], 0, 0
        for point in points:
            result = prover.prove(point, plan=True)
            label = (f"{point['cell']} {point['related']}->{point['output']} {point['index']} "
                     f"{point.get('vdd', corner.vdd):g} V")
            for row in result.rows:
                print(f"{label} {row['edge']} {row['quantity']} {point['check']}: the rule asks for "
                      f"{row['required']} samples, the points give {point['samples']}")
            text, price = step_plan(result, raw)
            print(f"{label}: {text}")
            samples += sum(run["samples"] for run in result.step_runs)
            again += sum(run["rerun"]["samples"] for run in result.step_runs if "rerun" in run)
            if price:
                seconds = [total + part for total, part in zip(seconds, price)]
            else:
                unpriced += 1
        if raw:
            whole = f", and {again} samples of whole references run again" if again else ""
            priced = (f"at most {seconds[0]:.0f} and {seconds[1]:.0f} core-seconds "
                      f"({sum(seconds) / 3600:.2f} core-hours), an upper bound"
                      + (f", for the {len(points) - unpriced} points that have a price" if unpriced else ""))
            print(f"step check in total: {samples} samples at each of the two steps{whole}, "
                  + (priced if unpriced < len(points) else f"no price for any of the {len(points)} points"))
        else:
            print(f"step check in total: {samples} samples rerun at a quarter of the step")
        return 0
    started = time.time()
    results = [prover.prove(point) for point in points]
    flags = f" --class {arguments.cell_class}" if arguments.cell_class else ""
    if arguments.name:
        flags += f" --name {arguments.name}"
    if raw:
        flags += f" --raw-from {arguments.raw_from}"
    if rerun:
        flags += f" --rerun {' '.join(rerun)}"
    if reports:
        flags += f" --sigma-report {' '.join(reports)}"
    note = (f"Generated by 'oxsigma prove-sigma --kit {arguments.kit} --corner {corner.name} --points "
            f"{arguments.points}{flags}' at commit {revision}")
    if raw:
        note += (f", with the raw reference figures read from {raw.path} ({raw.run.removesuffix('; do not edit')}) "
                 f"and only the first {_first_samples(results)} samples of each point simulated, at the reference's "
                 "step and at a quarter of it")
    data = report.sigma_summary(corner, results, note + "; do not edit", time.time() - started, runner,
                                arguments.cell_class, raw)
    report.write_sigma(build / "reports", arguments.name or f"{corner.name}_sigma", data)
    for result in results:
        for row in result.rows:
            moved = f"{100 * row['step_move']:+.2f}%"
            step = (f"; undecided: the statistic moved {moved} at a quarter of the step" if row["undecided"]
                    else f", {moved} at a quarter of the step")
            if row.get("undersized"):
                step += f"; {row['undersized']}"
            print(f"{'ok  ' if row['within'] else 'MISS'} {result.point['where']} {row['edge']} {row['quantity']} "
                  f"{row['statistic']}: {row['estimate']:.5g} ns against {row['reference']:.5g} ns of "
                  f"{row['reference_samples']} raw samples ({100 * row['error']:+.1f}%{step})")
    for result in results:
        for row in result.moments:
            print(f"{'ok  ' if row['within'] else 'MISS'} {result.point['where']} {row['edge']} {row['quantity']} "
                  f"{row['moment'].replace('_', ' ')}: {row['estimate']:.4g} against {row['raw']:.4g} of "
                  f"{row['raw_samples']} raw samples (bound {row['bound']:.3g}"
                  f"{', resolves a factor of 2' if row['resolves'] else ''})")
    rows = [row for result in results for row in result.rows]
    moments = [row for result in results for row in result.moments]
    beyond = [row for row in rows if not row["within"] and row["decided"] and not row.get("undersized")]
    undecided = [row for row in rows if row["undecided"]]
    undersized = [row for row in rows if row.get("undersized")]
    missed = [row for row in moments if not row["within"]]
    # a moment that no point resolves has not been held against the raw samples tightly enough to catch a
    # factor of 2 anywhere, so the proof cannot pass
    unresolved = [name for name in reference.MOMENTS if not any(row["resolves"] for row in moments
                                                                 if row["moment"] == name)]
    if beyond or undecided or undersized or missed or unresolved:
        parts = [f"{len(beyond)} values miss their raw reference by more than {100 * reference.BOUND:g}%",
                 f"{len(undecided)} are undecided, their statistic moving by more than "
                 f"{100 * reference.OWN_ERROR:.1f}% at a quarter of the step",
                 f"{len(undersized)} have a reference smaller than their rule asks or are stale",
                 f"{len(missed)} mean shifts or skewnesses miss their raw samples"]
        if unresolved:
            parts.append(f"no point resolves a factor of 2 in the {' or the '.join(unresolved)}")
        print("sigma proof FAILED: " + ", ".join(parts))
        return 1
    print(f"sigma proof passed: {len(rows)} values within {100 * reference.BOUND:g}% of their raw references, "
          f"each moving by at most {100 * reference.OWN_ERROR:.1f}% at a quarter of the step, and {len(moments)} "
          "mean shifts and skewnesses within their bounds, resolved to a factor of 2 in "
          + " and ".join(f"{sum(row['resolves'] for row in moments if row['moment'] == name)} tables "
                         f"({name.replace('_', ' ')})" for name in reference.MOMENTS))
    return 0


def command_prove_between(arguments):
    """Raw references at points between the grid points of a written Liberty's delay LVF tables."""
    kit, corner, build, header, runner = _simulating(arguments)
    lib = Path(arguments.lib)
    points = betweenref.load_points(Path(arguments.points))
    found = proof.read_tables(lib)
    # every point's written values before anything runs
    for point in points:
        betweenref.written_or_absent(found, point)
    engine = montecarlo.Characteriser(kit, corner, runner, header)
    started = time.time()
    results = [betweenref.prove(engine, kit, point, found) for point in points]
    runner.close()
    note = (f"Generated by 'oxsigma prove-between --kit {arguments.kit} --corner {corner.name} --lib {arguments.lib} "
            f"--points {arguments.points} --name {arguments.name}' at commit {_revision()}; do not edit")
    data = betweenref.summary(corner, lib, results, note, time.time() - started, runner.seconds)
    folder = Path(arguments.reports) if arguments.reports else build / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{arguments.name}.json").write_text(json.dumps(data, indent=1) + "\n")
    (folder / f"{arguments.name}.md").write_text(betweenref.markdown(data))
    print("\n".join(betweenref.result_lines(results)))
    misses = [row for result in results for row in result.misses]
    print(f"between-points references: {len(misses)} of {sum(len(r.rows) for r in results)} values miss, are "
          f"undecided or undersized; report in {folder / arguments.name}.md")
    return 1 if misses else 0


def command_index_outcomes(arguments):
    """Give a committed LVF index the outcome of every arc, from the report and left-out list that the run which
    wrote the index wrote beside it, for an index whose run's cache is not at hand."""
    path = Path(arguments.lvf_index)
    index = betweenmod.read_index(path, outcomes=False)
    try:
        note = json.loads(path.read_text())["generated_by"]
        text = Path(arguments.report).read_text()
    except (OSError, ValueError, KeyError) as error:
        raise UsageError(f"cannot read the index's note or the report: {error}") from None
    omitted = pending.read_omitted_reasons(Path(arguments.omitted))
    found = betweenmod.outcomes_from_report(index, note, text, omitted)
    records = {key: {"base_slews": entry["slews"], "base_loads": entry["loads"], "rounds": entry["rounds"],
                     "left_out_tables": entry["left_out_tables"], "outcome": found[key]}
               for key, entry in index.items()}
    by = (f"Outcomes added by 'oxsigma index-outcomes --lvf-index {arguments.lvf_index} --report {arguments.report} "
          f"--omitted {arguments.omitted}' at commit {_revision()}, from the report and left-out list that the run "
          "above wrote, because its cache was not at hand; do not edit")
    betweenmod.write_index(path, records, note, outcomes_by=by)
    counts = {}
    for outcome in found.values():
        counts[outcome["status"]] = counts.get(outcome["status"], 0) + 1
    print(f"wrote the outcomes of {len(found)} arcs into {path}: "
          + ", ".join(f"{count} {status}" for status, count in sorted(counts.items())))
    return 0


def command_check_pending(arguments):
    rows = pending.read(Path(arguments.pending))
    omitted = pending.read_omitted_reasons(Path(arguments.omitted))
    corner = Path(arguments.omitted).stem
    problems = pending.check(rows, omitted, corner, arguments.name)
    for line in problems:
        print(line)
    if problems:
        print(f"pending check FAILED: {len(problems)} problems in {arguments.pending}")
        return 1
    print(f"pending check passed: {len(rows)} rows, none an accuracy gate, every left-out cell and arc listed, "
          "each left-out arc or table with its reason")
    return 0


def command_grid_reference(arguments):
    kit, corner, build, header, runner = _simulating(arguments)
    points = gridref.load_points(Path(arguments.points))
    revision = _revision()
    engine = montecarlo.Characteriser(kit, corner, runner, header)
    # the release before: every table at the first step, as a run whose step check leaves each one out
    first = montecarlo.Characteriser(kit, corner, runner, header)
    first.settled = lambda arc, table: "the estimator of the release before"
    try:
        arcs = [next((a for a in found.cell(arguments.cell, arcs=[arguments.arc]).arcs if a.key == arguments.arc),
                     None) for found in (engine, first)]
        if arcs[0] is None:
            raise UsageError(f"{arguments.cell} has no arc {arguments.arc}")

        def one(point):
            condition = gridref.condition(corner, point.get("vdd"), point.get("temp"))
            here = montecarlo.Characteriser(kit, condition, jobs.Staged(runner, "grid"), header)
            found = gridref.run_point(here, arguments.cell, arguments.arc, tuple(point["index"]), arguments.share)
            at = montecarlo.Characteriser(kit, condition, runner, header)
            return found, gridref.estimates(at, arguments.cell, arguments.arc, point["index"],
                                            *(arcs if condition is corner else (None, None)))

        with ThreadPoolExecutor(max_workers=len(points)) as pool:
            done = list(pool.map(one, points))
    finally:
        runner.close()
    note = (f"Generated by 'oxsigma grid-reference --kit {arguments.kit} --corner {corner.name} --cell "
            f"{arguments.cell} --arc {arguments.arc} --points {arguments.points} --share {arguments.share}"
            f"{' --name ' + arguments.name if arguments.name else ''}' at commit {revision}; do not edit")
    data = {"corner": corner.name, "cell": kit.full_name(arguments.cell), "arc": arguments.arc, "run": note,
            "count": gridref.COUNT, "share": arguments.share,
            "rows": gridref.to_json([p for p, _ in done], [e for _, e in done]),
            "core_seconds": runner.used_by_stage.get((kit.full_name(arguments.cell), "grid"), 0.0)}
    folder = Path(arguments.reports or build / "reports")
    folder.mkdir(parents=True, exist_ok=True)
    name = arguments.name or f"{corner.name}_grid_{arguments.cell}"
    (folder / f"{name}.json").write_text(json.dumps(data, indent=1) + "\n")
    (folder / f"{name}.md").write_text(gridref.markdown(data))
    undecided = [row for row in data["rows"] if not row["decided"]]
    for row in data["rows"]:
        new = row["errors"].get("new", {})
        print(f"{row['index']} {row['vdd']:g} V {row['edge']} {row['quantity']}: new estimator "
              + ", ".join(f"{kind} {100 * error:+.1f}%" for kind, error in new.items())
              + ("" if row["decided"] else " (grid undecided at a quarter step)"))
    print(f"wrote {folder / name}.md ({data['core_seconds']:.0f} core-seconds)")
    if undecided:
        print(f"grid reference: {len(undecided)} tables moved by more than {100 * gridref.STEP_BOUND:g}% at a "
              "quarter step, so they decide nothing")
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="oxsigma")
    commands = parser.add_subparsers(dest="command", required=True)
    place = argparse.ArgumentParser(add_help=False)
    place.add_argument("--kit", default="sky130hd")
    place.add_argument("--corner", required=True)
    place.add_argument("--build", default="build")
    common = argparse.ArgumentParser(add_help=False, parents=[place])
    common.add_argument("--cells", nargs="+", required=True,
                        help="CELL for every arc of a cell, CELL:PIN[,PIN] for the arcs from some pins")
    run = commands.add_parser("characterise", parents=[common], help="simulate and write one corner's Liberty")
    run.add_argument("--jobs", type=int, default=None, help="ngspice workers (default: by cores and memory)")
    run.add_argument("--offline", action="store_true", help="use the cache only and fail where a run is missing")
    run.add_argument("--bootstrap", action="store_true",
                     help="bootstrap the estimator at 16 fixed points per arc for the report")
    run.add_argument("--sigma-report", nargs="+", default=None,
                     help="sigma proofs' JSON reports; every arc with a miss in one is left out of the Liberty")
    run.add_argument("--out", default=None, help="folder of the Liberty file and its .omitted list (default: BUILD/lib)")
    run.add_argument("--reports", default=None, help="folder of the short reports (default: BUILD/reports)")
    run.add_argument("--lvf-index-out", default=None,
                     help="check every grid cell between its points, refine each arc's LVF index where one misses, "
                          "and write the index here")
    run.add_argument("--lvf-index", default=None, help="build the LVF tables on this committed LVF index")
    run.add_argument("--centres", default=None,
                     help="check these grid cells of the committed LVF index (JSON list of {cell, arc, cell_index}) "
                          "and fail on a miss")
    run.set_defaults(handler=command_characterise)
    prove = commands.add_parser("prove-writer", parents=[common],
                                help="compare a written Liberty with statistics recomputed from the cache")
    prove.add_argument("--lib", required=True)
    prove.add_argument("--points", required=True,
                       help="JSON list of points {cell, related, output, kit_index: [i, j]}, at the kit's own index")
    prove.add_argument("--lvf-index", default=None, help="the committed LVF index that the Liberty was built on")
    prove.add_argument("--omitted", default=None,
                       help="the .omitted list that characterise wrote: its arcs must be absent from the Liberty")
    prove.add_argument("--sigma-report", nargs="+", default=None,
                       help="the sigma proofs' JSON reports that characterise was given")
    prove.set_defaults(handler=command_prove_writer)
    sigma = commands.add_parser("prove-sigma", parents=[place],
                                help="compare the 200-sample sigma statistics with raw references")
    sigma.add_argument("--points", required=True)
    sigma.add_argument("--name", default=None, help="report name (default: CORNER_sigma)")
    sigma.add_argument("--class", dest="cell_class", default=None,
                       help="the cell class whose residual limit the report sets; every point must be of it")
    sigma.add_argument("--jobs", type=int, default=None)
    sigma.add_argument("--plan", action="store_true",
                       help="print the reference size that each point's rule asks for and the step check's runs, "
                            "and run no reference")
    sigma.add_argument("--raw-from", default=None,
                       help="a committed sigma proof's JSON report whose raw reference figures are reused: only the "
                            "step check's first samples are simulated, at the reference's step and at a quarter of it")
    sigma.add_argument("--sigma-report", nargs="+", default=None,
                       help="the sigma proofs' JSON reports that the Liberty run was given: a point at the corner is "
                            "proved on that run's statistics, its step check leaving out the tables that they leave out")
    sigma.add_argument("--rerun", nargs="+", choices=reference.QUANTITIES, default=None,
                       help="with --raw-from, run the whole reference again, at the step that its table now runs at, "
                            "for every table of these quantities whose raw figures are stale or undecided, with the "
                            "other tables of its side state")
    sigma.set_defaults(handler=command_prove_sigma)
    between = commands.add_parser("prove-between", parents=[place],
                                  help="raw references at points between the grid points of a written Liberty's "
                                       "delay LVF tables, against their bilinear values")
    between.add_argument("--lib", required=True)
    between.add_argument("--points", required=True,
                         help="JSON list of {cell, related, output, edge, slew, load, samples[, share]}")
    between.add_argument("--name", required=True, help="report name")
    between.add_argument("--reports", default=None, help="folder of the report (default: BUILD/reports)")
    between.add_argument("--jobs", type=int, default=None)
    between.set_defaults(handler=command_prove_between)
    outcomes = commands.add_parser("index-outcomes",
                                   help="give a committed LVF index its outcomes from the report and .omitted list "
                                        "of the run that wrote it")
    outcomes.add_argument("--lvf-index", required=True)
    outcomes.add_argument("--report", required=True, help="the corner report (markdown) of the run that wrote it")
    outcomes.add_argument("--omitted", required=True, help="the .omitted list of the run that wrote it")
    outcomes.set_defaults(handler=command_index_outcomes)
    grid = commands.add_parser("grid-reference", parents=[place],
                               help="a two-device cell's directed-run reference on a grid of both shifts, against "
                                    "the estimator")
    grid.add_argument("--cell", required=True)
    grid.add_argument("--arc", required=True, help="the arc's key, A->Y say")
    grid.add_argument("--points", required=True, help="JSON list of {\"index\": [i, j]}, with vdd and temp off the corner")
    grid.add_argument("--share", type=int, required=True, help="transitions a step of the grid's runs")
    grid.add_argument("--name", default=None)
    grid.add_argument("--reports", default=None, help="folder of the report (default: BUILD/reports)")
    grid.add_argument("--jobs", type=int, default=None)
    grid.set_defaults(handler=command_grid_reference)
    rows = commands.add_parser("check-pending", help="check signoff/pending against the rules of the project")
    rows.add_argument("pending")
    rows.add_argument("--omitted", required=True, help="the .omitted list that characterise wrote")
    rows.add_argument("--name", default="oxsigma", help="the name of the signoff configuration that judges that Liberty")
    rows.set_defaults(handler=command_check_pending)
    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (kitmod.KitError, libread.LibertyReadError, proof.ProofError, pending.PendingError,
            cachemod.CacheError, ngspice.NgspiceError, montecarlo.CharacteriseError, reference.ReferenceError,
            stats.StatsError, UsageError, cellmod.CellError, decks.DeckError, limitmod.LimitError,
            betweenmod.BetweenError, betweenref.BetweenReferenceError, omission.OmissionError, gridref.GridError,
            quadrature.QuadratureError) as error:
        print(f"oxsigma: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
