"""Rendering of the SPICE decks from the templates in oxsigma/decks.

One deck runs one cell under one input vector. Its `.control` block loops over
grid points and their temperatures. For each point it runs one `tran` per input
edge (the input ramp starting from a settled state) and writes the outputs to a
raw file, from which oxsigma.measure takes each instance's output crossing and
transition.
"""

from dataclasses import dataclass
from pathlib import Path
from string import Template

from . import measure

TEMPLATES = Path(__file__).parent / "decks"
MAX_DEVICES = 2000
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


def first_guess(point, thresholds):
    """Both edges of a nominal run before anything is known of the cell."""
    ramp = thresholds.ramp(point.slew)
    window = 1e-9 + 100e-9 * point.load * (1.8 / point.vdd) ** 2
    step = min(ramp / STEP_SHARE_NOMINAL, window / GUESS_STEPS)
    edge = Edge(_start(ramp, step), ramp, window, step)
    return {1: edge, 2: edge}


def planned(point, thresholds, delays, transitions, share):
    """Each edge's window from the end of its ramp, by the nominal delay and transition (seconds)."""
    ramp = thresholds.ramp(point.slew)
    found = {}
    for number in (1, 2):
        delay, transition = delays[number], transitions[number]
        if not transition > 0:
            raise DeckError(f"point {point.index}: nominal transition {transition} is not positive")
        window = WINDOW_DELAYS * abs(delay) + WINDOW_TRANSITIONS * transition
        step = transition / share
        found[number] = Edge(_start(ramp, step), ramp, window, step)
    return found


@dataclass(frozen=True)
class Bench:
    """A cell under one input vector: which pin switches, the side levels, the output watched."""
    cell: str
    ports: tuple
    related: str
    output: str
    side: tuple
    edges: tuple
    devices: tuple
    # the cell's input pins: each is the switching pin or a tied side pin, never left open
    inputs: tuple = ()

    @property
    def vector(self):
        sides = "".join(f"_{pin}{level}" for pin, level in self.side)
        return f"{self.related}{sides}"

    def output_edge(self, number):
        return dict(self.edges)[EDGES[number]]


def bench_for(cell, arc, kit_name_of, state=0):
    """The bench of one of the arc's sensitising side states (the first by default)."""
    devices = tuple((d.name.lower(), d.model) for d in cell.devices)
    chosen = arc.states[state]
    return Bench(kit_name_of(cell.name), tuple(cell.ports), arc.related, arc.output,
                 tuple(sorted(chosen.side.items())), tuple(sorted(chosen.edges.items())), devices,
                 tuple(cell.inputs))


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
    if port == bench.output:
        return f"y{index}"
    return f"n{index}_{port.lower()}"


def instances(bench, count, load=None):
    """Instance lines; the load (pF) is fixed here, or altered per point when it is None."""
    value = f"{load * 1e-12:.6e}" if load is not None else "1f"
    lines = []
    for index in range(count):
        nodes = " ".join(_node(bench, port, index) for port in bench.ports)
        lines.append(f"x{index} {nodes} {bench.cell}")
        lines.append(f"c{index} y{index} 0 {value}")
    return "\n".join(lines)


SAVE_ARGUMENTS = 50
PRINT_ARGUMENTS = 100


def saved(count):
    return [f"v(y{index})" for index in range(count)] + ["i(vin)", "v(done_rise)", "v(done_fall)"]


def saves(count):
    # only the outputs, the source current and the done nodes are kept, because every `meas` searches them
    return ".save " + " ".join(saved(count))


def save_commands(count):
    """The same list as `save` commands, which every edge gives again after its `delete all`.

    `delete all` clears the saves along with the previous edge's stop condition, and
    ngspice then keeps every node, which made each `meas` several times slower. One
    `save` command takes a limited number of arguments, so the list is split.
    """
    names = saved(count)
    return "\n".join("save " + " ".join(names[k:k + SAVE_ARGUMENTS]) for k in range(0, len(names), SAVE_ARGUMENTS))


def done_sources(count, thresholds):
    """Nodes that go to 1 once every output has passed its far slew threshold by half the remaining swing.

    Each `tran` stops there (`stop when`), so the rest of the window is simulated
    only while some sample has not switched yet.
    """
    high = (thresholds.upper["rise"] + (100.0 - thresholds.upper["rise"]) / 2) / 100.0
    low = thresholds.lower["fall"] / 2 / 100.0
    lines = []
    for name, test in (("rise", f">{high:.6g}*v(vpwr)"), ("fall", f"<{low:.6g}*v(vpwr)")):
        terms = [f"(v(y{index}){test})" for index in range(count)]
        lines.append(f"bdone_{name} done_{name} 0 v = " + terms[0])
        for start in range(1, count, 8):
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


def raw_name(point, number):
    return f"p{point.index}_e{number}.raw"


def measurements(bench, point, number, edge, thresholds, count):
    """Each instance's output crossing and transition in one edge's run, measured from its raw file."""
    found = []
    out = bench.output_edge(number)
    level = point.vdd * thresholds.output[out] / 100.0
    low = point.vdd * thresholds.lower[out] / 100.0
    high = point.vdd * thresholds.upper[out] / 100.0
    first, second = (low, high) if out == "rise" else (high, low)
    raw = raw_name(point, number)
    for index in range(count):
        node = f"v(y{index})"
        found.append(measure.Crossing(f"p{point.index}_c{number}_{index}", raw, node, level, out, edge.start))
        found.append(measure.Transition(f"p{point.index}_t{number}_{index}", raw, node, first, second, out,
                                        edge.start))
    return found


def deck_measurements(bench, points, timings, thresholds, count):
    return [item for point in points for number, edge in sorted(timings[point.index].items())
            for item in measurements(bench, point, number, edge, thresholds, count)]


def _charge(point, number, edge, with_charge):
    if not with_charge:
        return ""
    return f"meas tran p{point.index}_q{number} integ i(vin) from={edge.start:.6e} to={edge.stop:.6e}"


def point_block(bench, point, edges, thresholds, count, with_charge=False, alter_loads=True):
    loads = ""
    if alter_loads:
        loads = "\n".join(f"alter c{index} = {point.load * 1e-12:.6e}" for index in range(count))
    runs = []
    for number, edge in sorted(edges.items()):
        runs.append(template("edge").substitute(
            edge=EDGES[number], source=_source(edge, point.vdd, number),
            saves=save_commands(count),
            stop_when="* the full window, for the charge" if with_charge
            else f"stop when v(done_{bench.output_edge(number)}) > 0.5",
            step=f"{edge.step:.6e}",
            stop=f"{edge.stop:.6e}",
            raw=raw_name(point, number),
            measures=_charge(point, number, edge, with_charge)))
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


def render_montecarlo(bench, points, timings, thresholds, models, section, netlist, seed, count):
    """A deck of one load: altering hundreds of capacitors per point costs more than the runs."""
    if device_count(bench, count) > MAX_DEVICES:
        raise DeckError(f"{bench.cell}: {count} instances hold {device_count(bench, count)} devices, "
                        f"over the cap of {MAX_DEVICES}")
    loads = {p.load for p in points}
    if len(loads) != 1:
        raise DeckError(f"a Monte Carlo deck takes points of one load, not {sorted(loads)}")
    blocks = "\n".join(point_block(bench, p, timings[p.index], thresholds, count, alter_loads=False)
                       for p in points)
    return template("montecarlo").substitute(
        cell=bench.cell, vector=bench.vector, seed=seed, count=count, models=models, section=section,
        netlist=netlist, temp=f"{points[0].temp:g}", vdd=f"{points[0].vdd:g}", load=f"{points[0].load:g}",
        instances=instances(bench, count, points[0].load), done=done_sources(count, thresholds),
        saves=saves(count), points=blocks,
        probes=probes(bench, count))


def render_nominal(bench, points, timings, thresholds, models, section, netlist, charge=()):
    """One instance without mismatch. Points in `charge` run their whole window to integrate the input charge."""
    blocks = "\n".join(point_block(bench, p, timings[p.index], thresholds, 1, with_charge=p.index in charge)
                       for p in points)
    return template("nominal").substitute(
        cell=bench.cell, vector=bench.vector, models=models, section=section, netlist=netlist,
        temp=f"{points[0].temp:g}", vdd=f"{points[0].vdd:g}", instances=instances(bench, 1),
        done=done_sources(1, thresholds), saves=saves(1), points=blocks)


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
            name = words[-1].lower()
            if name not in per_cell:
                raise DeckError(f"deck instantiates {name}, which the netlist does not define")
            total += per_cell[name]
        elif words and words[0][0] in "Mm":
            total += 1
    return total

