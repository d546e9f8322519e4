"""Liberty writer: nominal NLDM tables and LVF moment and sigma tables, one file per corner."""

import math

import numpy as np

from . import omission
from . import stats

DIGITS = 8
PRECISION = 0.5 * 10 ** -DIGITS

DELAY_GROUPS = {"rise": "cell_rise", "fall": "cell_fall"}
TRANSITION_GROUPS = {"rise": "rise_transition", "fall": "fall_transition"}


def number(value):
    if not math.isfinite(value):
        raise ValueError(f"cannot write {value} into a Liberty table")
    text = f"{value:.{DIGITS}f}"
    return "0." + "0" * DIGITS if text == "-0." + "0" * DIGITS else text


def choose_table_terms(arc):
    """Choose each table's terms once, from every point of the arc's index that has all its samples, into
    `arc.terms` (stats.table_terms). A table none of whose points has its samples keeps no terms."""
    arc.terms = {}
    for edge, quantity in arc.tables:
        points = [(_values(arc, edge, quantity, i, j), _offset(arc, edge, quantity, i, j))
                  for i, j in arc.points() if not arc.failed[edge][i, j]]
        if points:
            # a transition can fold over in the shifts, which its table's hinge terms follow (design review DR33)
            arc.terms[(edge, quantity)] = stats.table_terms(arc.shifts, points, hinges=quantity == "transition")
    return arc.terms


def arc_statistics(arc):
    """Per output edge and quantity ('delay', 'transition'): a PointStats for every grid point, None where it
    failed, every point fitted with its table's terms, chosen here once for the table."""
    choose_table_terms(arc)
    found = {}
    for edge, quantity in arc.tables:
        table = {}
        for i, j in arc.points():
            table[(i, j)] = None if arc.failed[edge][i, j] else point_stats(arc, edge, quantity, i, j)
        found[(edge, quantity)] = table
    return found


def _values(arc, edge, quantity, i, j):
    return (arc.delay if quantity == "delay" else arc.transition)[edge][i, j]


def _offset(arc, edge, quantity, i, j):
    return float(arc.offset[edge][i, j]) if quantity == "delay" else 0.0


def point_stats(arc, edge, quantity, i, j, with_bootstrap=False):
    """One point's statistics, fitted with its table's terms (arc.terms, chosen by choose_table_terms)."""
    terms = (getattr(arc, "terms", None) or {}).get((edge, quantity))
    if terms is None:
        raise stats.StatsError(f"{arc.key} {edge} {quantity}: the table's terms were not chosen")
    nominal = arc.nominal_delay if quantity == "delay" else arc.nominal_transition
    return stats.point_stats(_values(arc, edge, quantity, i, j), arc.shifts, nominal[edge][i, j],
                             _offset(arc, edge, quantity, i, j), with_bootstrap, terms)


def template_name(slews, loads):
    return f"del_1_{len(slews)}_{len(loads)}"


def tables(arc, statistics):
    """Every table of an arc, as (group, sigma_type or None, slews, loads, grid of values).

    The nominal tables use the refined index; the LVF tables use the arc's LVF index, that of its Monte Carlo
    runs. An output edge's LVF tables that the between-points check left out (oxsigma.between) are not written.
    """
    shape = (len(arc.slews), len(arc.loads))
    found = []
    left_out = left_out_tables(arc)

    def grid(edge, quantity, pick):
        values = np.empty(shape)
        for (i, j), point in statistics[(edge, quantity)].items():
            values[i, j] = pick(point)
        return values

    for edge in ("rise", "fall"):
        for quantity, groups, nominal in (("delay", DELAY_GROUPS, arc.nldm_delay),
                                          ("transition", TRANSITION_GROUPS, arc.nldm_transition)):
            if (edge, quantity) not in arc.tables:
                continue
            group = groups[edge]
            lvf = (arc.slews, arc.loads)
            found.append((group, None, arc.nldm_slews, arc.nldm_loads, nominal[edge]))
            if (edge, quantity) in left_out:
                continue
            found.append((f"ocv_sigma_{group}", "early", *lvf, grid(edge, quantity, lambda p: p.fitted.early)))
            found.append((f"ocv_sigma_{group}", "late", *lvf, grid(edge, quantity, lambda p: p.fitted.late)))
            found.append((f"ocv_mean_shift_{group}", None, *lvf, grid(edge, quantity, lambda p: p.mean_shift)))
            found.append((f"ocv_std_dev_{group}", None, *lvf, grid(edge, quantity, lambda p: p.fitted.std)))
            found.append((f"ocv_skewness_{group}", None, *lvf, grid(edge, quantity, lambda p: p.fitted.skewness)))
    return found


def left_out_tables(arc):
    """The (output edge, quantity) tables of an arc whose LVF tables are left out: those that miss between grid
    points, and those that the run's own checks left out (`left_out_lvf`: transition references and residuals)."""
    names = set((getattr(arc, "between", None) or {}).get("left_out_tables") or {})
    names |= set(getattr(arc, "left_out_lvf", None) or {})
    return {omission.read_table_name(name) for name in names}


def _index(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


def _table(lines, indent, group, template, sigma_type, slews, loads, values):
    pad = " " * indent
    lines.append(f"{pad}{group} (\"{template}\") {{")
    if sigma_type:
        lines.append(f"{pad}  sigma_type : \"{sigma_type}\";")
    lines.append(f"{pad}  index_1 ({_index(slews)});")
    lines.append(f"{pad}  index_2 ({_index(loads)});")
    rows = [_index(row) for row in values]
    lines.append(f"{pad}  values ( \\")
    for k, row in enumerate(rows):
        last = k == len(rows) - 1
        lines.append(f"{pad}    {row}" + (");" if last else ", \\"))
    lines.append(f"{pad}}}")


class WriterError(ValueError):
    pass


def write(path, corner, header, cells, run_note):
    """Write the Liberty file of one corner. Cells hold their arcs; a cell with a failed point is not given.

    A three-state output must come with its capacitance measured with the driver off."""
    for cell, _ in cells:
        for output in cell.three_states:
            if output not in cell.output_capacitance:
                raise WriterError(f"{cell.name}.{output} is three-state, but no capacitance with its driver off "
                                  "was measured")
    lines = [f"/* {run_note} */",
             f"library (\"oxsigma_sky130_fd_sc_hd__{corner.name}\") {{",
             "  technology (cmos);",
             "  delay_model : table_lookup;",
             f"  time_unit : \"{header.time_unit}\";",
             f"  voltage_unit : \"{header.voltage_unit}\";",
             f"  current_unit : \"{header.current_unit}\";",
             f"  leakage_power_unit : \"{header.leakage_power_unit}\";",
             f"  pulling_resistance_unit : \"{header.pulling_resistance_unit}\";",
             f"  capacitive_load_unit ({header.capacitive_load_unit[0]:g}, {header.capacitive_load_unit[1]});"]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : {header.input_threshold[edge]:g};",
                  f"  output_threshold_pct_{edge} : {header.output_threshold[edge]:g};",
                  f"  slew_lower_threshold_pct_{edge} : {header.slew_lower[edge]:g};",
                  f"  slew_upper_threshold_pct_{edge} : {header.slew_upper[edge]:g};"]
    lines += [f"  slew_derate_from_library : {header.slew_derate:g};",
              "  nom_process : 1;",
              f"  nom_temperature : {corner.temp:g};",
              f"  nom_voltage : {corner.vdd:g};",
              f"  voltage_map (VPWR, {corner.vdd:g});",
              f"  voltage_map (VPB, {corner.vdd:g});",
              "  voltage_map (VGND, 0);",
              "  voltage_map (VNB, 0);",
              f"  default_operating_conditions : \"{corner.name}\";",
              f"  operating_conditions (\"{corner.name}\") {{",
              "    process : 1;",
              f"    voltage : {corner.vdd:g};",
              f"    temperature : {corner.temp:g};",
              "  }"]
    # every table gives its own index, so a template only names the variables and the sizes
    templates = {}
    for cell, _ in cells:
        for arc in cell.arcs:
            for slews, loads in ((arc.slews, arc.loads), (arc.nldm_slews, arc.nldm_loads)):
                templates[template_name(slews, loads)] = (len(slews), len(loads))
    for name, (rows, columns) in sorted(templates.items()):
        lines += [f"  lu_table_template (\"{name}\") {{",
                  "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  f"    index_1 (\"{', '.join(str(k + 1) for k in range(rows))}\");",
                  f"    index_2 (\"{', '.join(str(k + 1) for k in range(columns))}\");",
                  "  }"]
    for cell, statistics in cells:
        _cell(lines, cell, statistics, corner)
    lines.append("}")
    path.write_text("\n".join(lines) + "\n")


def _cell(lines, cell, statistics, corner):
    lines.append(f"  cell (\"{cell.name}\") {{")
    lines.append(f"    area : {cell.area:g};")
    for pin, kind in (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")):
        lines.append(f"    pg_pin (\"{pin}\") {{")
        lines.append(f"      pg_type : {kind};")
        lines.append(f"      voltage_name : \"{pin}\";")
        lines.append("    }")
    for pin in cell.inputs:
        capacitance = cell.capacitance[pin]
        lines += [f"    pin (\"{pin}\") {{",
                  "      direction : input;",
                  f"      capacitance : {number(max(capacitance['rise'], capacitance['fall']))};",
                  f"      rise_capacitance : {number(capacitance['rise'])};",
                  f"      fall_capacitance : {number(capacitance['fall'])};",
                  "      related_power_pin : \"VPWR\";",
                  "      related_ground_pin : \"VGND\";",
                  "    }"]
    for output in cell.outputs:
        arcs = [arc for arc in cell.arcs if arc.output == output]
        lines += [f"    pin (\"{output}\") {{",
                  "      direction : output;",
                  f"      function : \"{cell.functions[output]}\";"]
        if output in cell.three_states:
            capacitance = cell.output_capacitance[output]
            lines += [f"      three_state : \"{cell.three_states[output]}\";",
                      f"      capacitance : {number(max(capacitance['rise'], capacitance['fall']))};"]
        lines += ["      related_power_pin : \"VPWR\";",
                  "      related_ground_pin : \"VGND\";"]
        if arcs:
            lines.append(f"      max_capacitance : {number(max(arcs[0].loads))};")
        for arc in arcs:
            lines += ["      timing () {",
                      f"        related_pin : \"{arc.related}\";",
                      f"        timing_sense : {arc.sense};",
                      f"        timing_type : {arc.kind};"]
            for group, sigma_type, slews, loads, values in tables(arc, statistics[arc.key]):
                _table(lines, 8, group, template_name(slews, loads), sigma_type, slews, loads, values)
            if arc.kind == "three_state_disable":
                # a released Z makes no transition, and OpenSTA warns on a disable arc without these
                for group in TRANSITION_GROUPS.values():
                    lines += [f"        {group} (\"scalar\") {{", "          values (\"0\");", "        }"]
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
