"""Exact proof of the Liberty writer.

At a fixed list of the kit's grid points, every table that the writer gives
an arc is read back with liberty-parser and compared with the statistic
recomputed here from the cached samples. A point names its position in the
kit's own index, and the proof finds it in the arc's LVF index (the kit's
points and those that its rounds added) and in its nominal index. The mapping
from statistic to Liberty group is written out again in this module on
purpose, so that an error in the writer's own mapping (an exchanged early and
late sigma, a doubled value) shows.
"""

import json

from liberty.parser import parse_liberty

from . import liberty as writer
from . import montecarlo
from . import omission
from . import stats


class ProofError(ValueError):
    pass


POINT_KEYS = {"cell", "related", "output", "kit_index"}


def load_points(path):
    try:
        points = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ProofError(f"cannot read the proof points {path}: {error}") from None
    if not isinstance(points, list) or not points:
        raise ProofError(f"{path}: the proof points must be a list of at least one point, not {points!r}")
    for point in points:
        keys = set(point) if isinstance(point, dict) else set()
        if "index" in keys:
            raise ProofError(f"proof point {point} names a position in the LVF index ('index'), which its rounds "
                             "can move; name the kit's position with 'kit_index'")
        index = point.get("kit_index") if keys else None
        if not POINT_KEYS <= keys or keys - POINT_KEYS - {"timing_type"} \
                or not isinstance(index, list) or len(index) != 2 \
                or not all(isinstance(k, int) and not isinstance(k, bool) for k in index) \
                or point.get("timing_type", "combinational") not in ("combinational", "three_state_enable",
                                                                      "three_state_disable"):
            raise ProofError(f"garbled proof point {point}")
    return points


def kit_index(arc):
    """The kit's own slews and loads of an arc (montecarlo.ArcData.kit_grid)."""
    try:
        return montecarlo.ArcData.kit_grid(arc)
    except montecarlo.CharacteriseError as error:
        raise ProofError(str(error)) from None


def kit_place(arc, i, j):
    """(row, column) of the kit's point [i, j] in the arc's LVF index and in its nominal index. A point outside the
    kit's index, or one that either index lacks, fails."""
    slews, loads = kit_index(arc)
    if not (0 <= i < len(slews) and 0 <= j < len(loads)):
        raise ProofError(f"{arc.cell} {arc.key} at kit point [{i}, {j}]: the point lies outside the kit's index of "
                         f"{len(slews)} x {len(loads)} points")
    slew, load = slews[i], loads[j]
    lvf = (montecarlo.position(arc.slews, slew), montecarlo.position(arc.loads, load))
    nominal = (montecarlo.position(arc.nldm_slews, slew), montecarlo.position(arc.nldm_loads, load))
    lacking = []
    for name, (row, column) in (("LVF", lvf), ("nominal", nominal)):
        missing = ([f"slew {slew:g}"] if row is None else []) + ([f"load {load:g}"] if column is None else [])
        if missing:
            lacking.append(f"the {name} index lacks {' and '.join(missing)}")
    if lacking:
        raise ProofError(f"{arc.cell} {arc.key} at kit point [{i}, {j}]: {', and '.join(lacking)}")
    return lvf, nominal


def expected_values(arc, i, j):
    """Every table value at the kit's point [i, j] of the arc, keyed by (group, sigma_type), with the point's
    slew and load."""
    (row, column), place = kit_place(arc, i, j)
    found = {}
    for edge in ("rise", "fall"):
        kinds = []
        if (edge, "delay") in arc.tables:
            kinds.append((f"cell_{edge}", arc.nldm_delay[edge][place],
                          stats.point_stats(arc.delay[edge][row, column], arc.shifts,
                                            arc.nominal_delay[edge][row, column], arc.offset[edge][row, column],
                                            terms=_terms(arc, edge, "delay"))))
        if (edge, "transition") in arc.tables:
            kinds.append((f"{edge}_transition", arc.nldm_transition[edge][place],
                          stats.point_stats(arc.transition[edge][row, column], arc.shifts,
                                            arc.nominal_transition[edge][row, column], 0.0,
                                            terms=_terms(arc, edge, "transition"))))
        for group, nominal, point in kinds:
            found[(group, None)] = nominal
            found[(f"ocv_sigma_{group}", "early")] = point.fitted.early
            found[(f"ocv_sigma_{group}", "late")] = point.fitted.late
            found[(f"ocv_mean_shift_{group}", None)] = point.fitted.mean - point.nominal
            found[(f"ocv_std_dev_{group}", None)] = point.fitted.std
            found[(f"ocv_skewness_{group}", None)] = point.fitted.skewness
    return (arc.slews[row], arc.loads[column]), found


def _terms(arc, edge, quantity):
    """The terms that the characterisation chose for the table (design review DR28); a table without them fails."""
    found = (getattr(arc, "terms", None) or {}).get((edge, quantity))
    if found is None:
        raise ProofError(f"{arc.cell} {arc.key} {edge} {quantity}: the characterisation chose no terms for the table")
    return found


def _group_of(edge, quantity):
    """The Liberty group of an output edge's table: cell_rise, fall_transition and so on."""
    return f"cell_{edge}" if quantity == "delay" else f"{edge}_transition"


def _strip(value):
    return str(value).strip().strip('"')


def _floats(group, name):
    try:
        return [float(x) for x in group.get_array(name).flatten()]
    except Exception as error:
        raise ProofError(f"cannot read {name} of {group.group_name}: {error}") from None


def read_tables(path):
    """Tables of a written Liberty: {(cell, related, output, timing_type): {(group, sigma_type): array}}."""
    try:
        library = parse_liberty(path.read_text())
    except OSError as error:
        raise ProofError(f"cannot read {path}: {error}") from None
    except Exception as error:
        raise ProofError(f"liberty-parser cannot read {path}: {error}") from None
    found = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                kind = _strip(timing["timing_type"]) if timing.get("timing_type") is not None else "combinational"
                key = (_strip(cell.args[0]), _strip(timing["related_pin"]), _strip(pin.args[0]), kind)
                tables = found.setdefault(key, {})
                for group in timing.groups:
                    if group.group_name not in TABLE_GROUPS:
                        raise ProofError(f"{key}: group {group.group_name} is not a table this writer writes")
                    sigma_type = group.get("sigma_type")
                    name = (group.group_name, _strip(sigma_type) if sigma_type is not None else None)
                    if name in tables:
                        raise ProofError(f"{key}: table {name} is written twice")
                    tables[name] = (_floats(group, "index_1"), _floats(group, "index_2"), group.get_array("values"))
    return found


TABLE_GROUPS = {f"{prefix}{group}" for group in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
                for prefix in ("", "ocv_sigma_", "ocv_mean_shift_", "ocv_std_dev_", "ocv_skewness_")}


def point_key(point):
    """(cell, related, output, timing_type) of a proof point; timing_type is combinational unless it names one."""
    cell = point["cell"] if point["cell"].startswith("sky130_") else f"sky130_fd_sc_hd__{point['cell']}"
    return (cell, point["related"], point["output"], point.get("timing_type", "combinational"))


def widest_split(cells, points, left_out=()):
    """The proved point whose early and late sigma differ most, and that relative difference. Points of an arc or
    cell that the left-out list or the committed LVF index leaves out and the tables of a left-out LVF table,
    which the Liberty does not hold, and points that prove_writer reported as failures (outside the kit's index,
    or lacking from the arc's own) are passed over."""
    arcs = {(cell.name, arc.related, arc.output, arc.kind): arc for cell, _ in cells for arc in cell.arcs}
    cells_out, arcs_out, tables_out = _left_out(left_out)
    best = (None, -1.0)
    for point in points:
        cell = point["cell"] if point["cell"].startswith("sky130_") else f"sky130_fd_sc_hd__{point['cell']}"
        arc = arcs[point_key(point)]
        if cell in cells_out or (cell, arc.key) in arcs_out or _left_out_between(arc):
            continue
        try:
            _, expected = expected_values(arc, *point["kit_index"])
        except ProofError:
            continue
        out = _tables_left_out(tables_out, cell, arc.key)
        for (group, sigma_type), value in expected.items():
            if sigma_type != "late" or any(group.endswith(table) for table in out):
                continue
            early = expected[(group, "early")]
            split = (value - early) / early
            if split > best[1]:
                best = (f"{cell} {point['related']}->{point['output']} {group} at kit point {point['kit_index']}",
                        split)
    return best


def _tables_left_out(tables_out, cell, arc_key):
    """The nominal group names (cell_fall, fall_transition) of one arc's left-out LVF tables."""
    return {_group_of(edge, quantity) for owner, within, edge, quantity in tables_out if (owner, within) == (cell, arc_key)}


def _left_out_between(arc):
    """Why the committed LVF index leaves the arc out, or None where it does not."""
    record = getattr(arc, "between", None) or {}
    if not record.get("failed"):
        return None
    return f"{record.get('headline') or 'left out between grid points'} ({'; '.join(record['failed'])})"


def _left_out(names):
    """Cells, arcs and (cell, arc, edge, quantity) tables of the left-out names."""
    cells, arcs, tables = set(), set(), set()
    for name in names:
        try:
            cell, arc, table = omission.read_key(name)
        except omission.OmissionError as error:
            raise ProofError(f"cannot read the left-out list: {error}") from None
        if arc is None:
            cells.add(cell)
        elif table is None:
            arcs.add((cell, arc))
        else:
            tables.add((cell, arc, *table))
    return cells, arcs, tables


def prove_writer(path, cells, points, left_out=()):
    """Failures (text lines), the number of values compared with the written tables, and the number of absences
    checked.

    A point on an arc that `left_out` names ("CELL RELATED->OUTPUT", or a whole cell) must find no timing group
    for it in the Liberty, and an output edge's LVF tables that it names ("CELL ARC/EDGE_QUANTITY") must be
    absent. Such a check counts as an absence, not as a compared value, and a proof that compares no value fails.
    A point on an arc that the committed LVF index leaves out (its outcome, or no entry for it) fails unless
    `left_out` names the arc or its cell.
    """
    tables = read_tables(path)
    arcs = {(cell.name, arc.related, arc.output, arc.kind): arc for cell, _ in cells for arc in cell.arcs}
    cells_out, arcs_out, tables_out = _left_out(left_out)
    failures = []
    compared = absent = 0
    for point in points:
        key = point_key(point)
        cell = key[0]
        if key not in arcs:
            raise ProofError(f"proof point {point} names an arc that was not characterised")
        arc = arcs[key]
        i, j = point["kit_index"]
        # a left-out arc's point must still lie on the kit's index, so that a stale point cannot pass
        try:
            kit_place(arc, i, j)
        except ProofError as error:
            failures.append(str(error))
            continue
        if cell in cells_out or (cell, arc.key) in arcs_out:
            absent += 1
            if key in tables:
                failures.append(f"{key}: left out, but the Liberty still has its timing group")
            continue
        # an arc that the committed LVF index leaves out must be absent and named in the left-out list
        failed = _left_out_between(arcs[key])
        if failed:
            absent += 1
            where = "the Liberty still has its timing group" if key in tables else "the left-out list does not name it"
            failures.append(f"{key}: {failed}, but {where}")
            continue
        if key not in tables:
            failures.append(f"{key}: no timing group in {path}")
            continue
        try:
            (slew, load), expected = expected_values(arc, i, j)
        except ProofError as error:
            failures.append(str(error))
            continue
        # an output edge's LVF tables that the run left out must be absent
        out = _tables_left_out(tables_out, cell, arc.key)
        for name, value in expected.items():
            group = name[0]
            if group.startswith("ocv_") and any(group.endswith(table) for table in out):
                absent += 1
                if name in tables[key]:
                    failures.append(f"{key} {name}: left out between grid points, but the Liberty still has it")
                continue
            if name not in tables[key]:
                failures.append(f"{key} {name}: table missing")
                continue
            slews, loads, values = tables[key][name]
            row, column = montecarlo.position(slews, slew), montecarlo.position(loads, load)
            if row is None or column is None:
                failures.append(f"{key} {name}: the written index lacks slew {slew:g}, load {load:g}")
                continue
            compared += 1
            written = float(values[row, column])
            # the printed value is rounded to DIGITS decimals; allow that and the float error of reading it
            if abs(written - value) > writer.PRECISION * (1 + 1e-6) + 1e-15:
                failures.append(f"{key} {name} at kit point [{i}, {j}]: written {written:.8f}, samples give "
                                f"{value:.8f}")
    if not compared:
        failures.append(f"no value was compared at the {len(points)} proof points ({absent} absences checked)")
    return failures, compared, absent
