"""Exact proof of the Liberty writer.

At a fixed list of grid points, every table that the writer gives an arc is
read back with liberty-parser and compared with the statistic recomputed here
from the cached samples. The mapping from statistic to Liberty group is
written out again in this module on purpose, so that an error in the writer's
own mapping (an exchanged early and late sigma, a doubled value) shows.
"""

import json

from liberty.parser import parse_liberty

from . import liberty as writer
from . import omission
from . import stats


class ProofError(ValueError):
    pass


def load_points(path):
    try:
        points = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ProofError(f"cannot read the proof points {path}: {error}") from None
    for point in points:
        keys = set(point)
        if not {"cell", "related", "output", "index"} <= keys or keys - {"cell", "related", "output", "index",
                                                                          "timing_type"} \
                or len(point["index"]) != 2 \
                or point.get("timing_type", "combinational") not in ("combinational", "three_state_enable",
                                                                      "three_state_disable"):
            raise ProofError(f"garbled proof point {point}")
    return points


def _position(index, value):
    for k, entry in enumerate(index):
        if abs(entry - value) <= 1e-9 * max(1.0, abs(value)):
            return k
    return None


def added_points(arc):
    """The slews and loads that the rounds of the arc's LVF index added to the kit's points."""
    rounds = (getattr(arc, "between", None) or {}).get("rounds") or []
    return ([float(v) for added in rounds for v in added["slews"]],
            [float(v) for added in rounds for v in added["loads"]])


def nominal_place(arc, i, j):
    """(row, column) of the arc's LVF point (i, j) in its nominal tables, or None where the LVF index's rounds added
    the point and the nominal index lacks it. A point of the kit's index that the nominal index lacks fails."""
    if not (0 <= i < len(arc.slews) and 0 <= j < len(arc.loads)):
        raise ProofError(f"{arc.cell} {arc.key} at [{i}, {j}]: the point lies outside the arc's LVF index of "
                         f"{len(arc.slews)} x {len(arc.loads)} points")
    fine_i, fine_j = _position(arc.nldm_slews, arc.slews[i]), _position(arc.nldm_loads, arc.loads[j])
    if fine_i is not None and fine_j is not None:
        return fine_i, fine_j
    slews, loads = added_points(arc)
    lacking = []
    if fine_i is None and _position(slews, arc.slews[i]) is None:
        lacking.append(f"slew {arc.slews[i]:g}")
    if fine_j is None and _position(loads, arc.loads[j]) is None:
        lacking.append(f"load {arc.loads[j]:g}")
    if lacking:
        raise ProofError(f"{arc.cell} {arc.key} at [{i}, {j}]: the nominal index lacks {' and '.join(lacking)}, "
                         "which no round of the LVF index added")
    return None


def expected_values(arc, i, j):
    """Every table value of one point of the arc's LVF index, keyed by (group, sigma_type). A point that the LVF
    index's rounds added between the kit's points has no nominal value of its own unless the nominal index holds
    it too."""
    found = {}
    place = nominal_place(arc, i, j)
    for edge in ("rise", "fall"):
        kinds = []
        if (edge, "delay") in arc.tables:
            kinds.append((f"cell_{edge}", arc.nldm_delay[edge][place] if place is not None else None,
                          stats.point_stats(arc.delay[edge][i, j], arc.shifts, arc.nominal_delay[edge][i, j],
                                            arc.offset[edge][i, j], terms=_terms(arc, edge, "delay"))))
        if (edge, "transition") in arc.tables:
            kinds.append((f"{edge}_transition", arc.nldm_transition[edge][place] if place is not None else None,
                          stats.point_stats(arc.transition[edge][i, j], arc.shifts,
                                            arc.nominal_transition[edge][i, j], 0.0,
                                            terms=_terms(arc, edge, "transition"))))
        for group, nominal, point in kinds:
            if place is not None:
                found[(group, None)] = nominal
            found[(f"ocv_sigma_{group}", "early")] = point.fitted.early
            found[(f"ocv_sigma_{group}", "late")] = point.fitted.late
            found[(f"ocv_mean_shift_{group}", None)] = point.fitted.mean - point.nominal
            found[(f"ocv_std_dev_{group}", None)] = point.fitted.std
            found[(f"ocv_skewness_{group}", None)] = point.fitted.skewness
    return found


def _terms(arc, edge, quantity):
    """The terms that the characterisation chose for the table (design review DR28); a table without them fails."""
    found = (getattr(arc, "terms", None) or {}).get((edge, quantity))
    if found is None:
        raise ProofError(f"{arc.cell} {arc.key} {edge} {quantity}: the characterisation chose no terms for the table")
    return found


def nominal_groups(arc):
    """The nominal groups of an arc: cell_rise, rise_transition and so on."""
    return [_group_of(edge, quantity) for edge, quantity in arc.tables]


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
    which the Liberty does not hold, and points that prove_writer reported as failures (outside the arc's index)
    are passed over."""
    arcs = {(cell.name, arc.related, arc.output, arc.kind): arc for cell, _ in cells for arc in cell.arcs}
    cells_out, arcs_out, tables_out = _left_out(left_out)
    best = (None, -1.0)
    for point in points:
        cell = point["cell"] if point["cell"].startswith("sky130_") else f"sky130_fd_sc_hd__{point['cell']}"
        arc = arcs[point_key(point)]
        if cell in cells_out or (cell, arc.key) in arcs_out or _left_out_between(arc):
            continue
        try:
            expected = expected_values(arc, *point["index"])
        except ProofError:
            continue
        out = _tables_left_out(tables_out, cell, arc.key)
        for (group, sigma_type), value in expected.items():
            if sigma_type != "late" or any(group.endswith(table) for table in out):
                continue
            early = expected[(group, "early")]
            split = (value - early) / early
            if split > best[1]:
                best = (f"{cell} {point['related']}->{point['output']} {group} at {point['index']}", split)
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
    """Failures (text lines), the number of values compared, and the values not compared with their reason.

    A point on an arc that `left_out` names ("CELL RELATED->OUTPUT", or a whole cell) must find no timing group
    for it in the Liberty, and an output edge's LVF tables that it names ("CELL ARC/EDGE_QUANTITY") must be
    absent. A point on an arc that the committed LVF index leaves out (its outcome, or no entry for it) fails
    unless `left_out` names the arc or its cell. Only the nominal values of points that the LVF index's rounds
    added go uncompared.
    """
    tables = read_tables(path)
    arcs = {(cell.name, arc.related, arc.output, arc.kind): arc for cell, _ in cells for arc in cell.arcs}
    cells_out, arcs_out, tables_out = _left_out(left_out)
    failures = []
    checked = 0
    uncompared = []
    for point in points:
        key = point_key(point)
        cell = key[0]
        if key not in arcs:
            raise ProofError(f"proof point {point} names an arc that was not characterised")
        if cell in cells_out or (cell, arcs[key].key) in arcs_out:
            checked += 1
            if key in tables:
                failures.append(f"{key}: left out, but the Liberty still has its timing group")
            continue
        # an arc that the committed LVF index leaves out must be absent and named in the left-out list
        failed = _left_out_between(arcs[key])
        if failed:
            checked += 1
            where = "the Liberty still has its timing group" if key in tables else "the left-out list does not name it"
            failures.append(f"{key}: {failed}, but {where}")
            continue
        if key not in tables:
            failures.append(f"{key}: no timing group in {path}")
            continue
        i, j = point["index"]
        arc = arcs[key]
        try:
            expected = expected_values(arc, i, j)
        except ProofError as error:
            failures.append(str(error))
            continue
        uncompared += [f"{key} {group} at [{i}, {j}]: a point that the LVF index's rounds added, which the nominal "
                       "index does not hold" for group in nominal_groups(arc) if (group, None) not in expected]
        # an output edge's LVF tables that the run left out must be absent
        out = _tables_left_out(tables_out, cell, arc.key)
        for name, value in expected.items():
            group = name[0]
            if group.startswith("ocv_") and any(group.endswith(table) for table in out):
                checked += 1
                if name in tables[key]:
                    failures.append(f"{key} {name}: left out between grid points, but the Liberty still has it")
                continue
            checked += 1
            if name not in tables[key]:
                failures.append(f"{key} {name}: table missing")
                continue
            slews, loads, values = tables[key][name]
            row, column = _position(slews, arc.slews[i]), _position(loads, arc.loads[j])
            if row is None or column is None:
                failures.append(f"{key} {name}: the index lacks slew {arc.slews[i]:g}, load {arc.loads[j]:g}")
                continue
            written = float(values[row, column])
            # the printed value is rounded to DIGITS decimals; allow that and the float error of reading it
            if abs(written - value) > writer.PRECISION * (1 + 1e-6) + 1e-15:
                failures.append(f"{key} {name} at [{i}, {j}]: written {written:.8f}, samples give {value:.8f}")
    return failures, checked, uncompared
