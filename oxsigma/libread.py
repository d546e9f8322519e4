"""Header, thresholds and index grids of the kit's Liberty, read with liberty-parser.

Only the header and the index vectors are taken. The shipped file is cut into
its header and the one cell group we need before parsing, because parsing the
whole 170,000-line file takes far longer than the rest of a run.
"""

import re
from dataclasses import dataclass

from liberty.parser import parse_liberty


class LibertyReadError(ValueError):
    pass


@dataclass
class Header:
    time_unit: str
    voltage_unit: str
    current_unit: str
    capacitive_load_unit: tuple
    leakage_power_unit: str
    pulling_resistance_unit: str
    input_threshold: dict
    output_threshold: dict
    slew_lower: dict
    slew_upper: dict
    slew_derate: float
    voltage_map: list


@dataclass
class Grid:
    template: str
    slews: list
    loads: list
    variables: tuple


def _strip(value):
    return str(value).strip().strip('"')


def _cell_start(text):
    match = re.search(r"^\s*cell\s*\(", text, re.M)
    if not match:
        raise LibertyReadError("no cell group found")
    return match.start()


def _group_text(text, keyword, name):
    match = re.search(rf"^\s*{keyword}\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{", text, re.M)
    if not match:
        return None
    depth = 0
    for position in range(match.end() - 1, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[match.start():position + 1]
    raise LibertyReadError(f"group {keyword}({name}) is not closed")


def _parse(path, cell=None):
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyReadError(f"cannot read {path}: {error}") from None
    head = text[:_cell_start(text)]
    body = ""
    if cell is not None:
        body = _group_text(text, "cell", cell)
        if body is None:
            raise LibertyReadError(f"{path} has no cell {cell}")
    try:
        return parse_liberty(head + body + "\n}\n")
    except Exception as error:
        raise LibertyReadError(f"liberty-parser cannot read {path}: {error}") from None


def _pair(library, stem):
    return {edge: float(library[f"{stem}_{edge}"]) for edge in ("rise", "fall")}


def read_header(path):
    library = _parse(path)
    try:
        load_unit = library.get_attributes("capacitive_load_unit")[0]
        header = Header(
            time_unit=_strip(library["time_unit"]),
            voltage_unit=_strip(library["voltage_unit"]),
            current_unit=_strip(library["current_unit"]),
            capacitive_load_unit=(float(load_unit[0]), _strip(load_unit[1])),
            leakage_power_unit=_strip(library["leakage_power_unit"]),
            pulling_resistance_unit=_strip(library["pulling_resistance_unit"]),
            input_threshold=_pair(library, "input_threshold_pct"),
            output_threshold=_pair(library, "output_threshold_pct"),
            slew_lower=_pair(library, "slew_lower_threshold_pct"),
            slew_upper=_pair(library, "slew_upper_threshold_pct"),
            slew_derate=float(library["slew_derate_from_library"]),
            voltage_map=[(_strip(a[0]), float(a[1])) for a in library.get_attributes("voltage_map")],
        )
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise LibertyReadError(f"{path}: header attribute missing or garbled ({error})") from None
    if header.time_unit != "1ns" or header.capacitive_load_unit != (1.0, "pf"):
        raise LibertyReadError(f"{path}: units {header.time_unit} and {header.capacitive_load_unit} "
                               "are not the ns and pF that this tool writes")
    return header


def _floats(group, name):
    try:
        values = group.get_array(name)
    except Exception as error:
        raise LibertyReadError(f"cannot read {name} of {group.group_name}: {error}") from None
    return [float(x) for x in values.flatten()]


def read_cell(path, cell):
    """The index grid of every timing group's delay tables, each output's function string, and each
    three-state output's three_state condition.

    Grids are keyed by (related pin, output) for combinational groups and by (related pin, output,
    timing_type) for three_state_enable and three_state_disable. A scalar table has no grid.
    """
    library = _parse(path, cell)
    group = library.get_groups("cell", cell)
    if not group:
        raise LibertyReadError(f"{path} has no cell {cell}")
    group = group[0]
    templates = {}
    for template in library.get_groups("lu_table_template"):
        variables = (_strip(template["variable_1"]), _strip(template["variable_2"]))
        templates[_strip(template.args[0])] = variables
    grids = {}
    functions = {}
    three_states = {}
    for pin in group.get_groups("pin"):
        name = _strip(pin.args[0])
        if pin.get("function") is not None:
            functions[name] = _strip(pin["function"])
        if pin.get("three_state") is not None:
            three_states[name] = _strip(pin["three_state"])
        for timing in pin.get_groups("timing"):
            related = _strip(timing["related_pin"])
            timing_type = _strip(timing["timing_type"]) if timing.get("timing_type") is not None else "combinational"
            found = None
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                for table in timing.get_groups(kind):
                    template = _strip(table.args[0])
                    if template == "scalar":
                        continue
                    grid = Grid(template, _floats(table, "index_1"), _floats(table, "index_2"),
                                templates.get(template))
                    if found is None:
                        found = grid
                    elif (grid.slews, grid.loads) != (found.slews, found.loads):
                        raise LibertyReadError(f"{cell} {related}->{name}: tables of one arc differ in index")
            if found is None:
                raise LibertyReadError(f"{cell} {related}->{name}: no delay table")
            if found.variables != ("input_net_transition", "total_output_net_capacitance"):
                raise LibertyReadError(f"{cell}: template {found.template} has variables {found.variables}")
            if timing_type == "combinational":
                grids[(related, name)] = found
            elif timing_type in ("three_state_enable", "three_state_disable"):
                grids[(related, name, timing_type)] = found
            else:
                raise LibertyReadError(f"{cell} {related}->{name}: timing_type {timing_type} is not read here")
    return grids, functions, three_states
