"""Rendering of the SPICE decks from the templates in oxsigma/decks.

One deck runs one cell under one input vector. Its `.control` block loops over
grid points and their temperatures. For each point it runs one `tran` per input
edge (the input ramp starting from a settled state) and writes the outputs to a
raw file, from which oxsigma.measure takes each instance's output crossing and
transition.
"""

from dataclasses import dataclass, replace
from pathlib import Path
from string import Template

import numpy as np

from . import measure

TEMPLATES = Path(__file__).parent / "decks"
MAX_DEVICES = 2000
# the model subset that a job copies beside its deck (oxsigma.models)
MODELS = "models.sp"
EDGES = {1: "rise", 2: "fall"}

# the time step is a share of the edge's nominal output transition; the window rule
STEP_SHARE_MONTECARLO = 10
STEP_SHARE_NOMINAL = 40
WINDOW_DELAYS = 20
WINDOW_TRANSITIONS = 5
GUESS_STEPS = 4000


class DeckError(ValueError):
    pass


def template(name):
    return Template((TEMPLATES / f"{name}.sp").read_text())


@dataclass(frozen=True)
class Thresholds:
    input: dict
    output: dict
    lower: dict
    upper: dict
    derate: float

    @classmethod
    def from_header(cls, header):
        return cls(header.input_threshold, header.output_threshold, header.slew_lower,
                   header.slew_upper, header.slew_derate)

    def ramp(self, slew_ns):
        """Full 0-100% time (s) of the straight input ramp whose threshold time is derate * slew."""
        span = (self.upper["rise"] - self.lower["rise"]) / 100.0
        return slew_ns * 1e-9 * self.derate / span

    def input_crossing(self, edge, ramp):
        """Time from the start of the ramp to the input threshold."""
        share = self.input[edge] / 100.0
        return ramp * (share if edge == "rise" else 1.0 - share)


@dataclass(frozen=True)
class Point:
    index: int
    slew: float
    load: float
    temp: float
    vdd: float


@dataclass(frozen=True)
class Edge:
    """One input edge's run (seconds): settled until start, the ramp, then the window."""
    start: float
    ramp: float
    window: float
    step: float

    @property
    def stop(self):
        return self.start + self.ramp + self.window

    def scaled(self, factor):
        return Edge(self.start, self.ramp, self.window * factor, self.step)

    def widened(self, factor):
        """A guess run's longer window, whose step grows with it so that it keeps GUESS_STEPS steps at most."""
        window = self.window * factor
        return Edge(self.start, self.ramp, window, max(self.step, window / GUESS_STEPS))


def _start(ramp, step):
    return ramp / 10 + 10 * step


def first_guess(point, thresholds, numbers=(1, 2)):
    """The input edges' runs before anything is known of the cell."""
    ramp = thresholds.ramp(point.slew)
    window = 1e-9 + 100e-9 * point.load * (1.8 / point.vdd) ** 2
    step = min(ramp / STEP_SHARE_NOMINAL, window / GUESS_STEPS)
    edge = Edge(_start(ramp, step), ramp, window, step)
    return {number: edge for number in numbers}


def planned(point, thresholds, delays, transitions, share):
    """Each edge's window from the end of its ramp, by the nominal delay and transition (seconds)."""
    ramp = thresholds.ramp(point.slew)
    found = {}
    for number in sorted(delays):
        delay, transition = delays[number], transitions[number]
        if not transition > 0:
            raise DeckError(f"point {point.index}: nominal transition {transition} is not positive")
        window = WINDOW_DELAYS * abs(delay) + WINDOW_TRANSITIONS * transition
        step = transition / share
        found[number] = Edge(_start(ramp, step), ramp, window, step)
    return found


def joined(plans):
    """One run per input edge that serves several outputs' plans: the finest step and the longest window."""
    found = {}
    for number in sorted(plans[0]):
        edges = [plan[number] for plan in plans]
        step = min(edge.step for edge in edges)
        ramp = edges[0].ramp
        found[number] = Edge(_start(ramp, step), ramp, max(edge.window for edge in edges), step)
    return found


@dataclass(frozen=True)
class Bench:
    """A cell under one input vector: which pin switches, the side levels, the outputs watched.

    `edges` maps each input edge that the bench runs to the output edge it gives. A
    combinational bench runs both input edges; an enable bench runs the edge that turns a
    three-state driver on, with Z held at the opposite rail by a switch that opens before
    the edge; a disable bench runs the edge that turns it off, with Z pulled toward the
    opposite rail through the resistor of the pull template. `others` are further outputs
    measured in the same runs, each with its edges, so that the arcs of one input pin share
    their samples. `companions` are the cell's other outputs with their own load index: each
    carries the load at the same place of its index as the primary output's load in its index.
    """
    cell: str
    ports: tuple
    related: str
    output: str
    side: tuple
    edges: tuple
    devices: tuple
    # the cell's input pins: each is the switching pin or a tied side pin, never left open
    inputs: tuple = ()
    kind: str = "combinational"
    others: tuple = ()
    # the primary output's load index, and (output, its load index) of every other output of the cell
    loads: tuple = ()
    companions: tuple = ()

    @property
    def vector(self):
        sides = "".join(f"_{pin}{level}" for pin, level in self.side)
        kind = "" if self.kind == "combinational" else f"_{self.kind}"
        return f"{self.related}{sides}{kind}"

    @property
    def watched(self):
        """(output, edges) of every measured output, the primary first."""
        return ((self.output, self.edges),) + tuple(self.others)

    @property
    def numbers(self):
        return tuple(sorted(NUMBERS[edge] for edge, _ in self.edges))

    def output_edge(self, number, output=None):
        for name, edges in self.watched:
            if output in (None, name):
                return dict(edges)[EDGES[number]]
        raise DeckError(f"{self.cell} vector {self.vector} does not watch {output}")

    def with_others(self, others):
        return replace(self, others=tuple(others))

    def load_of(self, output, load):
        """The load (pF) that `output` carries where the primary output carries `load`."""
        if output == self.output:
            return load
        index = dict(self.companions)[output]
        if not self.loads[0] <= load <= self.loads[-1]:
            raise DeckError(f"{self.cell}: load {load:g} pF lies outside {self.output}'s index, so {output} has "
                            "no load of its own there")
        return float(np.interp(load, self.loads, index))


NUMBERS = {"rise": 1, "fall": 2}
# a charge bench measures only the charge drawn from the source, on an input or, with the driver off, on
# a three-state output that the source drives itself
KINDS = ("combinational", "enable", "disable", "charge")
# the disable delay runs to this change of Z from its driven level, as a share of the supply
DISABLE_CHANGE = 0.10
# a disable run's planning transition, which sizes its step and window and is never written: the time from
# the delay's change to this change of Z. The run stops once Z is DISABLE_DONE of the supply from the rail it
# was driven to, because against the pull resistor a driven Z sits about a tenth of the supply from its rail.
DISABLE_PLANNING = 0.20
DISABLE_DONE = 0.45


def bench_for(cell, arc, kit_name_of, state=0, grids=None):
    """The bench of one of the arc's sensitising side states (the first by default).

    With `grids` (keyed as the kit's Liberty: (related, output) for combinational arcs), the
    cell's other outputs carry loads from their own index."""
    devices = tuple((d.name.lower(), d.model) for d in cell.devices)
    chosen = arc.states[state]
    kind = {"combinational": "combinational", "three_state_enable": "enable",
            "three_state_disable": "disable"}[arc.kind]
    loads, companions = (), ()
    others = [o for o in cell.outputs if o != arc.output]
    if others and grids is not None:
        own = grids[(arc.related, arc.output) if kind == "combinational" else (arc.related, arc.output, arc.kind)]
        loads = tuple(own.loads)
        found = []
        for output in others:
            if (arc.related, output) not in grids:
                raise DeckError(f"{cell.name}: no load index for {output}, which {arc.key}'s decks load")
            found.append((output, tuple(grids[(arc.related, output)].loads)))
        companions = tuple(found)
    return Bench(kit_name_of(cell.name), tuple(cell.ports), arc.related, arc.output,
                 tuple(sorted(chosen.side.items())), tuple(sorted(chosen.edges.items())), devices,
                 tuple(cell.inputs), kind, (), loads, companions)


def output_node(bench, output, index):
    if output == bench.output:
        return f"y{index}"
    return f"y{index}_{output.lower()}"


def _node(bench, port, index):
    side = dict(bench.side)
    if port == bench.related:
        return "in"
    if port in side:
        return "vpwr" if side[port] else "0"
    if port in bench.inputs:
        raise DeckError(f"{bench.cell} vector {bench.vector}: input {port} is neither the switching pin nor "
                        "tied to a rail, and a deck never leaves a side pin open")
    if port in ("VGND", "VNB"):
        return "0"
    if port in ("VPWR", "VPB"):
        return "vpwr"
    if port == bench.output or port in dict(bench.companions):
        return output_node(bench, port, index)
    return f"n{index}_{port.lower()}"


def load_lines(bench, index, load):
    """The load capacitors of one instance at the primary output's load (pF)."""
    lines = [f"c{index} y{index} 0 {load * 1e-12:.6e}"]
    for output, _ in bench.companions:
        lines.append(f"c{index}_{output.lower()} {output_node(bench, output, index)} 0 "
                     f"{bench.load_of(output, load) * 1e-12:.6e}")
    return lines


def load_alters(bench, count, load):
    lines = []
    for index in range(count):
        lines.append(f"alter c{index} = {load * 1e-12:.6e}")
        for output, _ in bench.companions:
            lines.append(f"alter c{index}_{output.lower()} = {bench.load_of(output, load) * 1e-12:.6e}")
    return lines


def hold_rail(bench):
    """The rail that an enable bench holds Z at, and a disable bench pulls it toward: opposite the edge's end."""
    (_, out), = bench.edges
    if bench.kind == "enable":
        return "0" if out == "rise" else "vpwr"
    # a disable bench: 'fall' is 1 to Z, so Z is pulled toward ground
    return "0" if out == "fall" else "vpwr"


def fixture(bench):
    """What a three-state bench adds to the deck: the hold switch's control and model, or the pull resistor."""
    if bench.kind == "enable":
        return template("hold").substitute()
    if bench.kind == "disable":
        return template("pull").substitute()
    return ""


def instances(bench, count, load=None, words=None):
    """Instance lines; the load (pF) is fixed here, or altered per point when it is None. `words` gives each
    instance's parameters (a directed deck's shifts)."""
    lines = []
    for index in range(count):
        nodes = " ".join(_node(bench, port, index) for port in bench.ports)
        lines.append(f"x{index} {nodes} {bench.cell}" + (f" {words[index]}" if words else ""))
        if bench.output != bench.related:
            # a bench that drives the output itself (its capacitance) has no load there
            lines += load_lines(bench, index, load if load is not None else 0.001)
        if bench.kind == "enable":
            lines.append(f"s{index} y{index} {hold_rail(bench)} hold 0 hold_switch")
        elif bench.kind == "disable":
            lines.append(f"rpull{index} y{index} {hold_rail(bench)} {{pull_ohms}}")
    return "\n".join(lines)


SAVE_ARGUMENTS = 50
PRINT_ARGUMENTS = 100


def saved(bench, count):
    if bench.kind == "charge":
        return ["i(vin)"]
    names = [f"v({output_node(bench, output, index)})" for index in range(count) for output, _ in bench.watched]
    return names + ["i(vin)"] + [f"v(done_e{number})" for number in bench.numbers]


def saves(bench, count):
    # only the outputs, the source current and the done nodes are kept, because every `meas` searches them
    return ".save " + " ".join(saved(bench, count))


def save_commands(bench, count):
    """The same list as `save` commands, which every edge gives again after its `delete all`.

    `delete all` clears the saves along with the previous edge's stop condition, and
    ngspice then keeps every node, which made each `meas` several times slower. One
    `save` command takes a limited number of arguments, so the list is split.
    """
    names = saved(bench, count)
    return "\n".join("save " + " ".join(names[k:k + SAVE_ARGUMENTS]) for k in range(0, len(names), SAVE_ARGUMENTS))


def _done_test(bench, out, thresholds):
    """The condition on an output's voltage once it has switched in direction `out`."""
    if bench.kind == "disable":
        return f"<{1 - DISABLE_DONE:.6g}*v(vpwr)" if out == "fall" else f">{DISABLE_DONE:.6g}*v(vpwr)"
    if out == "rise":
        high = (thresholds.upper["rise"] + (100.0 - thresholds.upper["rise"]) / 2) / 100.0
        return f">{high:.6g}*v(vpwr)"
    low = thresholds.lower["fall"] / 2 / 100.0
    return f"<{low:.6g}*v(vpwr)"


def done_sources(bench, count, thresholds):
    """Per input edge, a node that goes to 1 once every watched output of every instance has switched.

    A combinational or enable output has switched once it passed its far slew threshold by half the
    remaining swing, a disabled one once it is DISABLE_DONE of the supply from the rail it was driven to. Each `tran` stops there
    (`stop when`), so the rest of the window is simulated only while some sample has not switched yet.
    """
    lines = []
    for number in bench.numbers:
        terms = [f"(v({output_node(bench, output, index)}){_done_test(bench, dict(edges)[EDGES[number]], thresholds)})"
                 for index in range(count) for output, edges in bench.watched]
        lines.append(f"bdone_e{number} done_e{number} 0 v = " + terms[0])
        for start in range(1, len(terms), 8):
            lines.append("+ *" + "*".join(terms[start:start + 8]))
    return "\n".join(lines)


def device_count(bench, count):
    return len(bench.devices) * count


def charge_names(point_index):
    return [f"p{point_index}_q1", f"p{point_index}_q2"]


def _source(edge, vdd, number):
    low, high = (0.0, vdd) if number == 1 else (vdd, 0.0)
    corners = [(0.0, low), (edge.start, low), (edge.start + edge.ramp, high), (edge.stop, high)]
    return " ".join(f"{time:.9e} {value:.6g}" for time, value in corners)


def release_time(edge):
    """When an enable bench's hold switch opens: halfway to the start of the input ramp."""
    return edge.start / 2


def _hold(edge):
    # the switch conducts while its control is 1 V; it is opened within a hundredth of the time before release
    release = release_time(edge)
    corners = [(0.0, 1.0), (release * 0.99, 1.0), (release, 0.0), (edge.stop, 0.0)]
    return "alter @vhold[pwl] = [ " + " ".join(f"{time:.9e} {value:g}" for time, value in corners) + " ]"


def raw_name(point, number):
    return f"p{point.index}_e{number}.raw"


def crossing_name(point_index, number, index, k=0):
    """The measure of output k's crossing (its delay) of instance `index` in input edge `number`."""
    return f"p{point_index}_c{number}_{index}" + (f"_o{k}" if k else "")


def transition_name(point_index, number, index, k=0):
    return f"p{point_index}_t{number}_{index}" + (f"_o{k}" if k else "")


def measurements(bench, point, number, edge, thresholds, count):
    """Each instance's output crossings and transitions in one edge's run, measured from its raw file."""
    found = []
    raw = raw_name(point, number)
    for k, (output, edges) in enumerate(bench.watched):
        out = dict(edges)[EDGES[number]]
        for index in range(count):
            node = f"v({output_node(bench, output, index)})"
            crossing, transition = crossing_name(point.index, number, index, k), \
                transition_name(point.index, number, index, k)
            if bench.kind == "disable":
                change = DISABLE_CHANGE * point.vdd
                found.append(measure.Departure(crossing, raw, node, change, out, edge.start))
                found.append(measure.Departure(transition, raw, node, change, out, edge.start,
                                               DISABLE_PLANNING * point.vdd))
                continue
            level = point.vdd * thresholds.output[out] / 100.0
            low = point.vdd * thresholds.lower[out] / 100.0
            high = point.vdd * thresholds.upper[out] / 100.0
            first, second = (low, high) if out == "rise" else (high, low)
            found.append(measure.Crossing(crossing, raw, node, level, out, edge.start))
            found.append(measure.Transition(transition, raw, node, first, second, out, edge.start))
    return found


def deck_measurements(bench, points, timings, thresholds, count):
    if bench.kind == "charge":
        return []
    return [item for point in points for number, edge in sorted(timings[point.index].items())
            for item in measurements(bench, point, number, edge, thresholds, count)]


def drives_output(bench):
    """Whether the bench's source drives the output itself (a three-state output with its driver off)."""
    return bench.related == bench.output


def charge_window(bench, number, edge, thresholds):
    """The times (s) between which the source current is integrated on input edge `number`.

    On an input pin: from the start of the ramp to the input's delay threshold, where a driver's delay ends,
    so that the charge counts none of what the cell's own switching couples back afterwards. On an output
    that the source drives with its driver off: the whole edge with its window."""
    if drives_output(bench):
        return edge.start, edge.stop
    return edge.start, edge.start + thresholds.input_crossing(EDGES[number], edge.ramp)


def input_swing(number, thresholds, vdd):
    """The change of an input source's voltage (V) from the start of its ramp to the input's delay threshold,
    on input edge `number`."""
    share = thresholds.input[EDGES[number]] / 100.0
    return vdd * (share if EDGES[number] == "rise" else 1.0 - share)


def _charge(bench, point, number, edge, thresholds, with_charge):
    if not with_charge:
        return ""
    start, stop = charge_window(bench, number, edge, thresholds)
    return f"meas tran p{point.index}_q{number} integ i(vin) from={start:.6e} to={stop:.6e}"


def point_block(bench, point, edges, thresholds, count, with_charge=False, alter_loads=True):
    loads = ""
    if alter_loads and bench.output != bench.related:
        loads = "\n".join(load_alters(bench, count, point.load))
    runs = []
    for number, edge in sorted(edges.items()):
        runs.append(template("edge").substitute(
            edge=EDGES[number], source=_source(edge, point.vdd, number),
            saves=save_commands(bench, count),
            stop_when="* the full window, for the charge" if with_charge or bench.kind == "charge"
            else f"stop when v(done_e{number}) > 0.5",
            hold=_hold(edge) if bench.kind == "enable" else "* no hold switch",
            step=f"{edge.step:.6e}",
            stop=f"{edge.stop:.6e}",
            raw=raw_name(point, number),
            measures=_charge(bench, point, number, edge, thresholds, with_charge)))
    return template("point").substitute(
        index=point.index, slew=f"{point.slew:g}", load=f"{point.load:g}", temp=f"{point.temp:g}",
        vdd=f"{point.vdd:g}", loads=loads, edges="\n".join(runs))


def probe_name(index, name, model):
    """How ngspice names the threshold shift of device `name` in instance `index`."""
    return f"m.x{index}.{name}.m{model.lower()}[delvto]"


def print_commands(names):
    # one `print` of many values costs far less than one per value
    return "\n".join("print " + " ".join(f"@{name}" for name in names[k:k + PRINT_ARGUMENTS])
                     for k in range(0, len(names), PRINT_ARGUMENTS))


def probes(bench, count):
    return print_commands([probe_name(index, name, model) for index in range(count) for name, model in bench.devices])


def render_montecarlo(bench, points, timings, thresholds, models, section, netlist, seed, count, words=None):
    """A deck of every point of one sub-deck; the load capacitors are altered where the load changes.

    With `words` (each instance's parameters) it is a directed deck, whose instances take the threshold shifts
    given to them (oxsigma.directed), and `seed` only names it."""
    if device_count(bench, count) > MAX_DEVICES:
        raise DeckError(f"{bench.cell}: {count} instances hold {device_count(bench, count)} devices, "
                        f"over the cap of {MAX_DEVICES}")
    blocks = []
    for k, point in enumerate(points):
        changed = k > 0 and point.load != points[k - 1].load
        blocks.append(point_block(bench, point, timings[point.index], thresholds, count, alter_loads=changed))
    return template("directed" if words else "montecarlo").substitute(
        cell=bench.cell, vector=bench.vector, seed=seed, count=count, models=models, section=section,
        netlist=netlist, temp=f"{points[0].temp:g}", vdd=f"{points[0].vdd:g}", load=f"{points[0].load:g}",
        fixture=fixture(bench), instances=instances(bench, count, points[0].load, words),
        done=done_sources(bench, count, thresholds), saves=saves(bench, count), points="\n".join(blocks),
        probes=probes(bench, count))


def render_nominal(bench, points, timings, thresholds, models, section, netlist, charge=()):
    """One instance without mismatch. Points in `charge` run their whole window to integrate the input charge."""
    blocks = "\n".join(point_block(bench, p, timings[p.index], thresholds, 1, with_charge=p.index in charge)
                       for p in points)
    return template("nominal").substitute(
        cell=bench.cell, vector=bench.vector, models=models, section=section, netlist=netlist,
        temp=f"{points[0].temp:g}", vdd=f"{points[0].vdd:g}", fixture=fixture(bench), instances=instances(bench, 1),
        done=done_sources(bench, 1, thresholds) if bench.kind != "charge" else "",
        saves=saves(bench, 1), points=blocks)


def count_devices(deck_text, netlist_text):
    """Transistors of a rendered deck: its subcircuit instances times the devices of their subcircuit."""
    per_cell = {}
    current = None
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            per_cell[current] = 0
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "XxMm":
            per_cell[current] += 1
    total = 0
    for line in deck_text.split(".control")[0].splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            # the subcircuit's name is the last word that sets no parameter
            name = [word for word in words if "=" not in word][-1].lower()
            if name not in per_cell:
                raise DeckError(f"deck instantiates {name}, which the netlist does not define")
            total += per_cell[name]
        elif words and words[0][0] in "Mm":
            total += 1
    return total

