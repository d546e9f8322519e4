"""Nominal and Monte Carlo runs of one cell at one corner.

Each arc is a set of benches (the switching pin, the side levels, the outputs).
Their nominal decks run first, with a generous window, and again with the window
and step that the architecture's rule gives from the nominal delay and
transition. The Monte Carlo runs of a bench are split into sub-decks of at most
MAX_DEVICES devices, each with its own seed and every point of the bench, so
every point sees exactly the same mismatch samples. The arcs of one input pin
share their Monte Carlo runs. A point whose samples do not all cross is run once
more with a window four times longer; a point that still has a failed sample
gets no value.
"""

import copy
import dataclasses
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from . import cells as cellmod
from . import decks
from . import directed as directedmod
from . import jobs
from . import kit as kitmod
from . import liberty
from . import libread
from . import mismatch
from . import stats
from . import tables

SAMPLES = 200
# the tables of an arc: output edge and quantity
TABLES = (("rise", "delay"), ("rise", "transition"), ("fall", "delay"), ("fall", "transition"))
# a disable arc has delay tables only: its Z is released, not driven through a transition
DISABLE_TABLES = (("rise", "delay"), ("fall", "delay"))


def tables_of(kind):
    """The (output edge, quantity) tables of an arc of this Liberty timing_type."""
    return DISABLE_TABLES if kind == "three_state_disable" else TABLES


def grid_key(arc):
    """How the kit's Liberty keys the arc's timing group (oxsigma.libread.read_cell)."""
    return (arc.related, arc.output) if arc.kind == "combinational" else (arc.related, arc.output, arc.kind)
BASE_SEED = 11
RETRY_WINDOW = 4
NOMINAL_WIDENINGS = 6
NOMINAL_POINTS = 25
REFINE_ROUNDS = 3
# a point whose fit residual is over the limit runs again with a step this many times finer
FINER_STEP = 4
# an interval is split where the table misses this share of the arc bound between its points
REFINE_MARGIN = 0.8
ARC_BOUND_SHARE = 0.05
ARC_BOUND_SECONDS = 2e-12


# the step by spread (design review DR32): a table any of whose points has a fitted standard deviation below
# SPREAD_SHARE of its nominal value reruns the TAIL_SAMPLES samples of lowest and of highest fitted value at its
# point of smallest relative spread with a quarter of its step. Where any of them moves, against their mean move,
# by more than TAIL_MOVE of the fitted standard deviation, the whole table reruns at the quarter step, at most
# STEP_REFINEMENTS times, and a table that still moves fails.
SPREAD_SHARE = 0.03
TAIL_SAMPLES = 10
TAIL_MOVE = 0.1
STEP_REFINEMENTS = 2


class CharacteriseError(RuntimeError):
    pass


@dataclass
class ArcData:
    cell: str
    related: str
    output: str
    sense: str
    side: dict
    slews: list
    loads: list
    # per output edge ('rise'/'fall'): arrays over points
    nominal_delay: dict = field(default_factory=dict)
    nominal_transition: dict = field(default_factory=dict)
    offset: dict = field(default_factory=dict)
    delay: dict = field(default_factory=dict)
    transition: dict = field(default_factory=dict)
    failed: dict = field(default_factory=dict)
    # z of every sample (rows) and device (columns, in the order of `devices`); NaN where unread
    shifts: np.ndarray = None
    devices: list = field(default_factory=list)
    shift_failures: list = field(default_factory=list)
    # statistics of every table and point, the terms of each table (stats.table_terms), and the points that ran
    # again with a finer step
    statistics: dict = field(default_factory=dict)
    terms: dict = field(default_factory=dict)
    finer: list = field(default_factory=list)
    refinement: list = field(default_factory=list)
    # the NLDM tables, on the kit's index with the intervals that refine() split
    nldm_slews: list = field(default_factory=list)
    nldm_loads: list = field(default_factory=list)
    nldm_delay: dict = field(default_factory=dict)
    nldm_transition: dict = field(default_factory=dict)
    # the step share (transitions a step) of each table's samples where the step check refined it, and each
    # table's step check record (smallest relative spread, its point, the tail moves of every round, outcome)
    table_share: dict = field(default_factory=dict)
    step_checks: dict = field(default_factory=dict)
    # Liberty's timing_type of the arc
    kind: str = "combinational"
    # every sensitising side state, and per table (output edge, quantity) the way (state, input edge number)
    # of greatest nominal value at each Monte Carlo point (keyed by (i, j)) and at each point of the nominal
    # index (rows of slews)
    states: list = field(default_factory=list)
    choice: dict = field(default_factory=dict)
    nldm_choice: dict = field(default_factory=dict)
    # the between-points record (oxsigma.between): the LVF index's added points by round, the centres checked
    between: dict = None
    # the LVF tables that the run's own checks leave out with the arc kept, {"EDGE QUANTITY": [reasons]}
    # (oxsigma.cli.lvf_left_out: transition references and residuals, and misses between grid points)
    left_out_lvf: dict = None

    @property
    def key(self):
        suffix = {"combinational": "", "three_state_enable": ":enable", "three_state_disable": ":disable"}
        return f"{self.related}->{self.output}{suffix[self.kind]}"

    @property
    def tables(self):
        return tables_of(self.kind)

    def points(self):
        return [(i, j) for i in range(len(self.slews)) for j in range(len(self.loads))]

    def share_at(self, table, place):
        """Transitions a step of the samples of one table at one place (i, j)."""
        own = self.table_share.get(table, decks.STEP_SHARE_MONTECARLO)
        poor = decks.STEP_SHARE_MONTECARLO * FINER_STEP if place in self.finer else decks.STEP_SHARE_MONTECARLO
        return max(own, poor)

    def kit_grid(self):
        """The kit's own slews and loads of the arc: where its LVF index's rounds started, or its LVF index where it
        has no rounds."""
        record = self.between or {}
        if "base_slews" in record and "base_loads" in record:
            return [float(v) for v in record["base_slews"]], [float(v) for v in record["base_loads"]]
        if record.get("rounds"):
            raise CharacteriseError(f"{self.cell} {self.key}: its LVF index has rounds but no record of the kit's "
                                    "index")
        return list(self.slews), list(self.loads)

    def share_at_kit(self, table, index):
        """share_at() at a point of the kit's index, which the LVF index's added points may have moved."""
        slews, loads = self.kit_grid()
        i, j = index
        if not (0 <= i < len(slews) and 0 <= j < len(loads)):
            raise CharacteriseError(f"{self.cell} {self.key}: no point {list(index)} in the kit's index of "
                                    f"{len(slews)} x {len(loads)} points")
        place = (position(self.slews, slews[i]), position(self.loads, loads[j]))
        if None in place:
            raise CharacteriseError(f"{self.cell} {self.key}: the LVF index lacks the kit's point {list(index)}")
        return self.share_at(table, place)


@dataclass
class CellData:
    name: str
    area: float
    inputs: list
    outputs: list
    functions: dict
    arcs: list
    capacitance: dict = field(default_factory=dict)
    # input charges (C) of every input pin, keyed by pin and input edge number
    charges: dict = field(default_factory=dict)
    # three_state condition of every three-state output, and its capacitance (pF per edge) with the driver off
    three_states: dict = field(default_factory=dict)
    output_capacitance: dict = field(default_factory=dict)


def _points(grid, corner):
    points = []
    for i, slew in enumerate(grid.slews):
        for j, load in enumerate(grid.loads):
            points.append(decks.Point(i * len(grid.loads) + j, slew, load, corner.temp, corner.vdd))
    return points


def _edge_number(input_edge):
    return 1 if input_edge == "rise" else 2


def describe(kit, corner, cell_name):
    """Logic, arcs and grids of a cell, from its netlist and the kit's Liberty header."""
    full = kit.full_name(cell_name)
    netlist = kitmod.cell_subckt(kit, full)
    cell = cellmod.from_netlist(netlist)
    grids, shipped_functions, shipped_three_states = libread.read_cell(kit.liberty(corner.grid_source), full)
    functions = {}
    for output in cell.outputs:
        text = cellmod.function_string(cell, output)
        cellmod.check_function(cell, output, text)
        if output not in shipped_functions:
            raise CharacteriseError(f"{full}: the kit's Liberty has no function for {output}")
        cellmod.check_function(cell, output, shipped_functions[output])
        functions[output] = text
        if cell.three_state(output) != (output in shipped_three_states):
            raise CharacteriseError(f"{full}: {output} is {'' if cell.three_state(output) else 'not '}three-state "
                                    "in the netlist, but the kit's Liberty says otherwise")
        if cell.three_state(output):
            cellmod.check_three_state(cell, output, shipped_three_states[output])
    return cell, netlist, grids, functions


@dataclass
class Plan:
    """One arc before its Monte Carlo runs: its benches (one per side state), ways, nominal results keyed by
    (slew, load), refinement record and refined index, the kit's index with its points, the nominal results of
    those points per state, and the way chosen for each table at each point."""
    arc: object
    benches: list
    ways: dict
    knowns: list
    record: list
    fine_slews: list
    fine_loads: list
    slews: list
    loads: list
    points: list
    nominals: list
    choice: dict
    tables: tuple = TABLES


class Characteriser:
    def __init__(self, kit, corner, runner, header, samples=SAMPLES, seed=BASE_SEED):
        self.kit = kit
        self.corner = corner
        self.runner = runner
        self.thresholds = decks.Thresholds.from_header(header)
        self.samples = samples
        self.seed = seed
        # the caller's treatment of the LVF tables between grid points, or None: given this engine, the cell's
        # name, its plans by arc key, its data, netlist and device shifts, it returns the cell's arcs
        self.lvf = None
        # why a table's LVF is left out before the step check, given the arc's data and the table, or None
        self.settled = None

    def _job(self, bench, label, deck, count, points, netlist, timings, section, charge=(), directed=False):
        expected = [name for point in points if point.index in charge for name in decks.charge_names(point.index)]
        measures = decks.deck_measurements(bench, points, timings, self.thresholds, count)
        devices = decks.device_count(bench, count)
        found = decks.count_devices(deck, netlist)
        if found != devices:
            raise decks.DeckError(f"{label}: the deck holds {found} devices, but {count} instances of the "
                                  f"netlist's {len(bench.devices)} devices make {devices}")
        # the deck reads the subset of the kit's section that holds the bench's device models (oxsigma.models)
        path, digest = self.runner.subsets.get(section, sorted({model for _, model in bench.devices}), directed)
        return jobs.Job(label, deck, netlist, expected, devices, measures, str(path), digest)

    def device_shifts(self, cell):
        """Nominal threshold shift and its standard deviation (V) of every device, from the kit's models."""
        found = []
        for device in cell.devices:
            shift = mismatch.device_shift(self.kit.models, self.corner.mismatch_section, device.model,
                                          device.params)
            found.append((shift.nominal, shift.sigma))
        return found

    # nominal

    def nominal(self, bench, points, netlist, estimates=None, charge=()):
        """Mismatch-free delay and transition of every point, keyed by point index, and the input charge
        of the points in `charge`.

        Without estimates a first run with a generous window finds the delay and
        transition that size the final run. With estimates (interpolated from
        neighbouring points) the final run is planned from them directly, and a
        point that then does not cross goes the long way.
        """
        final = {}
        if estimates:
            planned = {p.index: self._plan(p, estimates[p.index], decks.STEP_SHARE_NOMINAL) for p in points}
            entry = self._nominal_run(bench, points, planned, netlist, "nominal from estimates", charge)
            for point in points:
                if self._inside(entry, point, planned[point.index], 0):
                    final[point.index] = self._nominal_read(entry, point, planned[point.index], charge)
            points = [p for p in points if p.index not in final]
            if not points:
                return final
        timings = {p.index: decks.first_guess(p, self.thresholds, bench.numbers) for p in points}
        values = {}
        todo = list(points)
        for widening in range(NOMINAL_WIDENINGS + 1):
            entry = self._nominal_run(bench, todo, timings, netlist, f"nominal guess {widening}")
            missing = [p for p in todo if not self._inside(entry, p, timings[p.index], 0)]
            for point in todo:
                if point not in missing:
                    values[point.index] = entry["values"]
            if not missing:
                break
            for point in missing:
                timings[point.index] = {n: e.widened(RETRY_WINDOW) for n, e in timings[point.index].items()}
            todo = missing
        else:
            raise CharacteriseError(f"{bench.cell} {bench.vector}: no output crossing at "
                                    f"{len(missing)} points after {NOMINAL_WIDENINGS} widenings")
        guess = {p.index: self._read(values[p.index], p, timings[p.index], 0) for p in points}
        planned = {p.index: self._plan(p, guess[p.index], decks.STEP_SHARE_NOMINAL) for p in points}
        entry = self._nominal_run(bench, points, planned, netlist, "nominal", charge)
        for point in points:
            if not self._inside(entry, point, planned[point.index], 0):
                raise CharacteriseError(f"{bench.cell} {bench.vector}: nominal run at slew {point.slew:g}, "
                                        f"load {point.load:g} does not cross in its planned window")
            final[point.index] = self._nominal_read(entry, point, planned[point.index], charge)
        return final

    def _nominal_run(self, bench, points, timings, netlist, what, charge=()):
        """One entry for all points, from decks of at most NOMINAL_POINTS points that run side by side."""
        jobs_ = []
        for start in range(0, len(points), NOMINAL_POINTS):
            chunk = points[start:start + NOMINAL_POINTS]
            deck = decks.render_nominal(bench, chunk, timings, self.thresholds, decks.MODELS,
                                        self.corner.process, "cell.sp", charge)
            jobs_.append(self._job(bench, f"{bench.cell} {bench.vector} {what}", deck, 1, chunk, netlist, timings,
                                   self.corner.process, charge))
        merged = {"label": f"{bench.cell} {bench.vector} {what}", "values": {}, "failed": [], "probes": {}}
        for entry in self.runner.run(jobs_):
            merged["values"].update(entry["values"])
            merged["failed"] += entry["failed"]
        return merged

    def _nominal_read(self, entry, point, edges, charge):
        found = self._read(entry["values"], point, edges, 0)
        if point.index in charge:
            found["charge"] = {n: entry["values"][f"p{point.index}_q{n}"] for n in edges}
        return found

    # index refinement

    def _at(self, bench, pairs, netlist, known=None, charge=()):
        """Nominal results keyed by (slew, load); with known results, new points are planned from them.

        The pairs in `charge` also integrate the input charge.
        """
        points = [decks.Point(k, s, l, self.corner.temp, self.corner.vdd) for k, (s, l) in enumerate(pairs)]
        estimates = None
        if known:
            estimates = {p.index: _estimate(known, p.slew, p.load) for p in points}
        with_charge = {p.index for p in points if (p.slew, p.load) in charge}
        found = self.nominal(bench, points, netlist, estimates, with_charge)
        return {(p.slew, p.load): found[p.index] for p in points}

    def refine(self, benches, grid, netlist, tables=TABLES):
        """Add index points until every nominal table holds between its points.

        The table of an output edge holds, at each point, the slowest of the
        arc's ways to that edge (side state and input edge). At the middle of
        every index interval (on each axis, and at the centre of every cell)
        the slowest way's nominal run is compared with the bilinear value of
        the table. Where it misses REFINE_MARGIN of the arc bound (5% or 2 ps),
        the interval is split, for at most REFINE_ROUNDS rounds. Returns the
        index, each bench's nominal results keyed by (slew, load), and the record.
        """
        slews, loads = list(grid.slews), list(grid.loads)
        pairs = [(s, l) for s in slews for l in loads]
        knowns = _each(lambda bench: self._at(bench, pairs, netlist), benches)
        ways = ways_of(benches)
        record = []
        for round_number in range(REFINE_ROUNDS + 1):
            split_slews, split_loads, worst = self._between(benches, ways, slews, loads, knowns, netlist, tables)
            record.append({"round": round_number, "slews": len(slews), "loads": len(loads),
                           "worst_share_of_bound": worst, "split_slews": split_slews, "split_loads": split_loads})
            if not split_slews and not split_loads:
                break
            if round_number == REFINE_ROUNDS:
                break
            slews = sorted(set(slews) | {_middle(slews, i) for i in split_slews})
            loads = sorted(set(loads) | {_middle(loads, j) for j in split_loads})
            def extend(bench, known):
                new = [(s, l) for s in slews for l in loads if (s, l) not in known]
                known.update(self._at(bench, new, netlist, known))
            _each(lambda pair: extend(*pair), list(zip(benches, knowns)))
        return slews, loads, knowns, record

    def _between(self, benches, ways, slews, loads, knowns, netlist, tables):
        probes = between_probes(slews, loads)
        simulated = _each(lambda pair: self._at(pair[0], list(probes), netlist, pair[1]), list(zip(benches, knowns)))
        table = {(s, l): combine(ways, knowns, (s, l)) for s in slews for l in loads}
        scores = {pair: max(_miss(table, slews, loads, combine(ways, simulated, pair), pair, edge, quantity)
                            for edge, quantity in tables)
                  for pair in probes}
        split_slews, split_loads = choose_splits(slews, loads, probes, scores)
        return split_slews, split_loads, max(scores.values()) * REFINE_MARGIN

    def _plan(self, point, found, share):
        numbers = [n for n in found if n != "charge"]
        return decks.planned(point, self.thresholds, {n: found[n]["delay"] for n in numbers},
                             {n: found[n]["transition"] * self.thresholds.derate for n in numbers}, share)

    def _inside(self, entry, point, edges, index, k=0):
        """Every output crossing of one instance (of watched output k) was measured, inside its edge's run."""
        for number, edge in edges.items():
            crossing = entry["values"].get(decks.crossing_name(point.index, number, index, k))
            if crossing is None or decks.transition_name(point.index, number, index, k) not in entry["values"]:
                return False
            if not edge.start <= crossing <= edge.stop:
                return False
        return True

    def _read(self, values, point, edges, index, k=0):
        out = {}
        for number, edge in edges.items():
            offset = self.thresholds.input_crossing(decks.EDGES[number], edge.ramp)
            crossing = values[decks.crossing_name(point.index, number, index, k)]
            out[number] = {
                "delay": crossing - edge.start - offset,
                "offset": offset,
                "transition": values[decks.transition_name(point.index, number, index, k)] / self.thresholds.derate,
            }
        return out

    # Monte Carlo

    def montecarlo(self, bench, points, nominal, netlist, loads, samples=None, seed=None, numbers=(1, 2),
                   share=decks.STEP_SHARE_MONTECARLO):
        """Samples of every point (keyed by point index and input edge number), failed counts and device probes.

        `samples` instances are split into sub-decks of at most MAX_DEVICES devices, whose seeds
        follow `seed`. Only the input edges in `numbers` are run.
        """
        found, failed, probes = self.watched(bench, points, {bench.output: nominal}, netlist, loads, samples, seed,
                                             numbers, share)
        return found[bench.output], failed, probes

    def watched(self, bench, points, nominals, netlist, loads, samples=None, seed=None, numbers=(1, 2),
                share=decks.STEP_SHARE_MONTECARLO, shifts=None):
        """As montecarlo(), for every output the bench watches: `nominals` and the samples are keyed by output.

        Each point's run of an input edge takes the finest step and the longest window that any
        watched output's nominal values ask for. A sample that fails on one output fails the point.
        Given `shifts` (standardized threshold shifts, a row a sample and a column a device), the decks are
        directed: each instance takes its row's shifts, and nothing is drawn.
        """
        if shifts is not None:
            shifts = np.asarray(shifts, dtype=float)
            if shifts.ndim != 2 or shifts.shape[1] != len(bench.devices) or not shifts.shape[0]:
                raise CharacteriseError(f"{bench.cell}: directed shifts of shape {shifts.shape} do not give each "
                                        f"of {len(bench.devices)} devices a column")
        total = shifts.shape[0] if shifts is not None else samples or self.samples
        seed = self.seed if seed is None else seed
        per_deck = min(total, decks.MAX_DEVICES // len(bench.devices))
        counts = subdeck_counts(total, len(bench.devices))
        outputs = [output for output, _ in bench.watched]
        timings = {}
        for p in points:
            plans = [{n: e for n, e in self._plan(p, nominals[output][p.index], share).items() if n in numbers}
                     for output in outputs]
            timings[p.index] = decks.joined(plans)
        # one deck a sub-deck, its points in order of load
        rows = [sorted(points, key=lambda p: (p.load, p.index))]
        found = {output: {p.index: {n: {} for n in numbers} for p in points} for output in outputs}
        failed = {p.index: 0 for p in points}
        probes = {}
        retry = []
        jobs_, where = [], []
        def job(row, timings_, k, count, retry=False):
            if shifts is None:
                return self._mc_job(bench, row, timings_, netlist, seed + k, count, retry)
            return self._directed_job(bench, row, timings_, netlist, shifts[k * per_deck:k * per_deck + count], k,
                                      retry)

        for k, count in enumerate(counts):
            for row in rows:
                jobs_.append(job(row, timings, k, count))
                where.append((k, count, row))
        self._collect(bench, jobs_, where, timings, found, probes, retry, per_deck, seed)
        if retry:
            longer = {p.index: {n: e.scaled(RETRY_WINDOW) for n, e in timings[p.index].items()}
                      for _, _, p in retry}
            jobs_, where = [], []
            for k, count in enumerate(counts):
                row = sorted({p for kk, _, p in retry if kk == k}, key=lambda p: (p.load, p.index))
                if row:
                    jobs_.append(job(row, longer, k, count, retry=True))
                    where.append((k, count, row))
            still = []
            self._collect(bench, jobs_, where, longer, found, probes, still, per_deck, seed)
            for _, _, point in still:
                failed[point.index] += 1
        return found, failed, probes

    def _mc_job(self, bench, row, timings, netlist, seed, count, retry=False):
        deck = decks.render_montecarlo(bench, row, timings, self.thresholds, decks.MODELS,
                                       self.corner.mismatch_section, "cell.sp", seed, count)
        watched = "".join(f"+{output}" for output, _ in bench.others)
        label = (f"{bench.cell} {bench.vector}{watched} seed {seed}, {len(row)} points"
                 + (" longer window" if retry else ""))
        return self._job(bench, label, deck, count, row, netlist, timings, self.corner.mismatch_section)

    def _directed_job(self, bench, row, timings, netlist, shifts, part, retry=False):
        names = [name for name, _ in bench.devices]
        words = [directedmod.instance_words(names, line) for line in shifts]
        deck = decks.render_montecarlo(bench, row, timings, self.thresholds, decks.MODELS,
                                       self.corner.mismatch_section, "cell.sp", part, len(shifts),
                                       words)
        watched = "".join(f"+{output}" for output, _ in bench.others)
        label = (f"{bench.cell} {bench.vector}{watched} directed part {part}, {len(row)} points"
                 + (" longer window" if retry else ""))
        return self._job(bench, label, deck, len(shifts), row, directedmod.netlist_text(netlist, names), timings,
                         self.corner.mismatch_section, directed=True)

    def _collect(self, bench, jobs_, where, timings, samples, probes, retry, per_deck, seed):
        entries = self.runner.run(jobs_)
        outputs = [output for output, _ in bench.watched]
        for entry, (k, count, row) in zip(entries, where):
            seen = probes.setdefault(k, entry["probes"])
            if seen != entry["probes"]:
                raise CharacteriseError(f"decks of seed {seed + k} drew different mismatch samples "
                                        f"({entry['label']})")
            for point in row:
                for index in range(count):
                    if not all(self._inside(entry, point, timings[point.index], index, w)
                               for w in range(len(outputs))):
                        retry.append((k, index, point))
                        continue
                    for w, output in enumerate(outputs):
                        read = self._read(entry["values"], point, timings[point.index], index, w)
                        for number, value in read.items():
                            samples[output][point.index][number][k * per_deck + index] = value

    # a whole cell

    def _fill(self, arc_data, edge, quantity, number, points, nominal, samples, failed, unread):
        """Nominal values, samples (ns) and failed counts of one table (output edge and quantity) at the given
        points, from the runs of the input edge `number` of the way chosen there. Failed counts of an edge
        are the largest of its two tables'."""
        shape = (len(arc_data.slews), len(arc_data.loads))
        if edge not in arc_data.delay:
            for table in (arc_data.nominal_delay, arc_data.nominal_transition, arc_data.offset):
                table[edge] = np.full(shape, np.nan)
            arc_data.delay[edge] = np.full(shape + (self.samples,), np.nan)
            arc_data.transition[edge] = np.full(shape + (self.samples,), np.nan)
            arc_data.failed[edge] = np.zeros(shape, dtype=int)
        values = arc_data.delay if quantity == "delay" else arc_data.transition
        nominals = arc_data.nominal_delay if quantity == "delay" else arc_data.nominal_transition
        for point in points:
            i, j = divmod(point.index, len(arc_data.loads))
            nominals[edge][i, j] = nominal[point.index][number][quantity] * 1e9
            if quantity == "delay":
                arc_data.offset[edge][i, j] = nominal[point.index][number]["offset"] * 1e9
            arc_data.failed[edge][i, j] = max(arc_data.failed[edge][i, j], failed[point.index] + unread)
            values[edge][i, j] = np.nan
            for sample, read in samples[point.index][number].items():
                values[edge][i, j, sample] = read[quantity] * 1e9

    def _runs(self, benches, choice, points, nominals, netlist, places, columns, share=decks.STEP_SHARE_MONTECARLO,
              tables=TABLES):
        """Monte Carlo runs of one arc's chosen ways at the given places, grouped by bench and the input edges
        needed. Returns {(state, number): (samples, failed)} and the probes, which every bench must share."""
        member = Plan(None, benches, None, None, [], [], [], [], [], points, nominals, choice, tables)
        found, probes, ids = self._shared([member], netlist, places, columns, share)
        return {(k, number): found[(ids[0][k], number, 0)] for k in range(len(benches)) for number in (1, 2)
                if (ids[0][k], number, 0) in found}, probes

    def _shared(self, plans, netlist, places, columns, share):
        """Monte Carlo runs of the chosen ways of several arcs of one input pin. Each side state's runs watch
        every output of those arcs that the state switches, so that the arcs share samples and decks.

        Returns {(state, number, member): (samples, failed)} over the group's side states, the probes, and
        for each member the group's state of each of its own states."""
        ids = state_ids(plans)
        needed = {}
        for plan, mine in zip(plans, ids):
            for i, j in places:
                for table in plan.tables:
                    state, number = plan.choice[table][(i, j)]
                    needed.setdefault((i, j, mine[state]), set()).add(number)
        groups = {}
        for (i, j, state), numbers in needed.items():
            groups.setdefault((state, tuple(sorted(numbers))), []).append(i * columns + j)
        found, probes = {}, None
        for (state, numbers), indexes in sorted(groups.items()):
            bench, nominals, holders = state_bench(plans, ids, state)
            first, k = holders[0]
            group = sorted((plans[first].points[index] for index in set(indexes)), key=lambda p: p.index)
            loads = sorted({p.load for p in group})
            if bench.others:
                samples, failed, drawn = self.watched(bench, group, nominals, netlist, loads, numbers=numbers,
                                                      share=share)
            else:
                primary, failed, drawn = self.montecarlo(bench, group, plans[first].nominals[k], netlist, loads,
                                                         numbers=numbers, share=share)
                samples = {bench.output: primary}
            if probes is None:
                probes = drawn
            elif any(drawn[key] != probes[key] for key in drawn if key in probes):
                raise CharacteriseError(f"{bench.cell}: the benches of side state {bench.vector} "
                                        "drew other mismatch samples than the arc's other benches")
            else:
                probes.update({key: value for key, value in drawn.items() if key not in probes})
            # a way can run in several groups (with one input edge at some points and both at others)
            for number in numbers:
                for m, kk in holders:
                    output = plans[m].benches[kk].output
                    merged_samples, merged_failed = found.setdefault((state, number, m), ({}, {}))
                    for point in group:
                        merged_samples[point.index] = samples[output][point.index]
                        merged_failed[point.index] = failed[point.index]
        return found, probes, ids

    def plan(self, cell, arc, grids, netlist):
        """An arc's nominal runs of every sensitising way, its refined index and the way of each table at
        each point of the kit's index, before any Monte Carlo run."""
        grid = grids[grid_key(arc)]
        tables = tables_of(arc.kind)
        benches = [decks.bench_for(cell, arc, self.kit.full_name, k, grids) for k in range(len(arc.states))]
        ways = ways_of(benches)
        fine_slews, fine_loads, knowns, record = self.refine(benches, grid, netlist, tables)
        # the Monte Carlo runs keep the kit's index; only the nominal tables need the finer one
        slews, loads = list(grid.slews), list(grid.loads)
        points = [decks.Point(i * len(loads) + j, s, l, self.corner.temp, self.corner.vdd)
                  for i, s in enumerate(slews) for j, l in enumerate(loads)]
        nominals = [{p.index: known[(p.slew, p.load)] for p in points} for known in knowns]
        choice = {table: {} for table in tables}
        for i, j in ((i, j) for i in range(len(slews)) for j in range(len(loads))):
            combined = combine(ways, knowns, (slews[i], loads[j]))
            for edge, quantity in tables:
                choice[(edge, quantity)][(i, j)] = combined[edge]["ways"][quantity]
        return Plan(arc, benches, ways, knowns, record, fine_slews, fine_loads, slews, loads, points, nominals,
                    choice, tables)

    def group(self, plans, netlist, device_shifts):
        """The Monte Carlo runs and statistics of the arcs of one input pin, which share their runs."""
        full = plans[0].benches[0].cell
        columns = len(plans[0].loads)
        places = [(i, j) for i in range(len(plans[0].slews)) for j in range(columns)]
        runs, probes, ids = self._shared(plans, netlist, places, columns, decks.STEP_SHARE_MONTECARLO)
        found = []
        for m, plan in enumerate(plans):
            arc = plan.arc
            arc_data = ArcData(full, arc.related, arc.output, arc.sense, arc.states[0].side, plan.slews, plan.loads)
            arc_data.kind = arc.kind
            arc_data.states = [dict(state.side) for state in arc.states]
            arc_data.choice = plan.choice
            arc_data.refinement = plan.record
            arc_data.nldm_slews, arc_data.nldm_loads = plan.fine_slews, plan.fine_loads
            fine = {(s, l): combine(plan.ways, plan.knowns, (s, l)) for s in plan.fine_slews for l in plan.fine_loads}
            for edge, quantity in plan.tables:
                target = arc_data.nldm_delay if quantity == "delay" else arc_data.nldm_transition
                target[edge] = np.array(_table(fine, plan.fine_slews, plan.fine_loads, edge, quantity)) * 1e9
                arc_data.nldm_choice[(edge, quantity)] = [[fine[(s, l)][edge]["ways"][quantity]
                                                           for l in plan.fine_loads] for s in plan.fine_slews]
            bench = plan.benches[0]
            arc_data.devices = [name for name, _ in bench.devices]
            arc_data.shifts, arc_data.shift_failures = threshold_shifts(
                bench, device_shifts, probes, subdeck_counts(self.samples, len(bench.devices)), self.seed)
            unread = int(np.sum(np.any(np.isnan(arc_data.shifts), axis=1)))
            self._fill_chosen(arc_data, plan, runs, ids[m], m, places, unread)
            arc_data.statistics = liberty.arc_statistics(arc_data)
            found.append((arc_data, unread))

        # a point whose fit leaves too much unexplained, in any arc of the group, runs again with a finer step
        poor = sorted({place for arc_data, _ in found for table in arc_data.statistics.values()
                       for place, point in table.items() if point is not None and point.poor_fit})
        if poor:
            runs, rerun, ids = self._shared(plans, netlist, poor, columns, decks.STEP_SHARE_MONTECARLO * FINER_STEP)
            if any(rerun[k] != probes[k] for k in rerun):
                raise CharacteriseError(f"{full} {plans[0].arc.related}: the finer runs drew other mismatch samples")
            for m, (plan, (arc_data, unread)) in enumerate(zip(plans, found)):
                self._fill_chosen(arc_data, plan, runs, ids[m], m, poor, unread)
                arc_data.finer = poor
                # the table's terms are chosen again from its final samples, and every point is fitted with them
                arc_data.statistics = liberty.arc_statistics(arc_data)
        self.step_check(plans, found, probes, netlist, columns, places)
        return [arc_data for arc_data, _ in found]

    # the step by spread

    def tail_move(self, plans, member, arc_data, table, place, share, netlist):
        """The largest move of a table's tail samples at `place` from `share` (its samples' own) to a quarter of
        that step, against their mean move, over the point's fitted standard deviation, how many were rerun, and
        how far the run at `share` lies from their Monte Carlo values (ns).

        Both runs are directed decks of the tail samples alone, on the bench that the Monte Carlo runs used
        (watching every output of the group that shares the side state), so the move is the step's alone. The
        Monte Carlo values are not the coarse side: with 200 instances in a deck the simulator takes other time
        points than with 20, which moved inv_1's fall transition at [2, 1] by 6.7e-6 ns at a tenth of the
        transition."""
        plan = plans[member]
        point_stats = arc_data.statistics[table][place]
        edge, quantity = table
        i, j = place
        values = (arc_data.delay if quantity == "delay" else arc_data.transition)[edge][i, j]
        chosen = tail_samples(point_stats.fit, arc_data.shifts, values)
        state, number = plan.choice[table][place]
        ids = state_ids(plans)
        bench, nominals, _ = state_bench(plans, ids, ids[member][state])
        output = plan.benches[state].output
        point = plan.points[i * len(arc_data.loads) + j]
        runs = {}
        for factor in (1, FINER_STEP):
            found, failed, _ = self.watched(bench, [point], nominals, netlist, [point.load], numbers=(number,),
                                            share=share * factor, shifts=arc_data.shifts[chosen])
            if failed[point.index]:
                raise CharacteriseError(f"{arc_data.cell} {arc_data.key} {edge} {quantity} at {list(place)}: "
                                        f"{failed[point.index]} tail samples failed at share {share * factor}")
            runs[factor] = np.array([found[output][point.index][number][k][quantity]
                                     for k in range(len(chosen))]) * 1e9
        apart = float(np.max(np.abs(runs[1] - values[chosen])))
        return relative_tail_move(runs[1], runs[FINER_STEP], point_stats.fitted.std), len(chosen), apart

    def step_check(self, plans, found, probes, netlist, columns, places):
        """Each table's step set by its measured spread (design review DR32), recorded in `step_checks`.

        Every point whose fitted spread is below SPREAD_SHARE of its nominal value is checked, not only the
        point of least spread: at inv_1's rise transition the tails moved by 0.45 of the standard deviation at
        [2, 0] between a tenth and a fortieth of the transition, and by 0.06 at [3, 1], the point of least
        spread. A table whose LVF tables the run leaves out already (`self.settled`) is not checked."""
        open_tables = []
        for member, (plan, (arc_data, unread)) in enumerate(zip(plans, found)):
            for table in plan.tables:
                spreads = spreads_of(arc_data.statistics[table])
                record = {"spread": spreads[0][0] if spreads else None,
                          "place": list(spreads[0][1]) if spreads else None,
                          "checked": [list(place) for spread, place in spreads if spread < SPREAD_SHARE],
                          "rounds": []}
                arc_data.step_checks[table] = record
                settled = self.settled(arc_data, table) if self.settled else None
                if not spreads:
                    record["outcome"] = "failed"
                    record["reason"] = "no point of the table has statistics, so it has no tail samples"
                elif not record["checked"]:
                    record["outcome"] = "not checked"
                elif settled:
                    record["outcome"] = "not checked"
                    record["reason"] = f"left out already: {settled}"
                    record["checked"] = []
                else:
                    open_tables.append((member, arc_data, unread, table))
        for refinement in range(STEP_REFINEMENTS + 1):
            if not open_tables:
                break
            rerun = []
            work = [(item, tuple(place)) for item in open_tables for place in item[1].step_checks[item[3]]["checked"]]

            def check(job):
                (member, arc_data, _, table), place = job
                share = arc_data.share_at(table, place)
                return (share,) + self.tail_move(plans, member, arc_data, table, place, share, netlist)

            moves = _each(check, work)
            for item in open_tables:
                member, arc_data, unread, table = item
                mine = [(found_move, place) for (other, place), found_move in zip(work, moves) if other is item]
                (share, move, count, apart), place = max(mine, key=lambda pair: (pair[0][1], pair[1]))
                record = arc_data.step_checks[table]
                record["rounds"].append({"share": share, "move": move, "at": list(place), "points": len(mine),
                                         "samples": count, "reproduced": max(found[3] for found, _ in mine)})
                if move <= TAIL_MOVE:
                    record["outcome"] = "passed" if refinement == 0 else "refined"
                elif refinement == STEP_REFINEMENTS:
                    record["outcome"] = "failed"
                    record["reason"] = (f"its tail samples still move by {move:.3f} of the fitted standard deviation "
                                        f"at {list(place)} at a quarter of share {share} after {STEP_REFINEMENTS} "
                                        "refinements")
                else:
                    rerun.append(item)
            if rerun:
                _each(lambda item: self.refine_table(plans, item[0], item[1], item[2], item[3], places, columns,
                                                     probes, netlist), rerun)
            for arc_data in {id(a): a for _, a, _, _ in rerun}.values():
                self.restatistics(arc_data)
            open_tables = rerun

    def refine_table(self, plans, member, arc_data, unread, table, places, columns, probes, netlist):
        """Run one table's every place again at a quarter of its step. The group's other plans run no table,
        but their outputs are still watched, so each edge keeps the window and step rule of the first runs."""
        share = next_share(arc_data, table)
        alone = [dataclasses.replace(plan, tables=(table,) if m == member else ()) for m, plan in enumerate(plans)]
        runs, drawn, ids = self._shared(alone, netlist, places, columns, share)
        if any(drawn[k] != probes[k] for k in drawn):
            raise CharacteriseError(f"{arc_data.cell} {arc_data.key}: the runs of a refined table drew other "
                                    "mismatch samples")
        self._fill_chosen(arc_data, alone[member], runs, ids[member], member, places, unread, reset=False)
        arc_data.table_share[table] = share

    @staticmethod
    def restatistics(arc_data):
        arc_data.statistics = liberty.arc_statistics(arc_data)

    def cell(self, cell_name, arcs=None):
        """A characterised cell: every arc, or only those whose keys ('A->Y') are in `arcs`."""
        full = self.kit.full_name(cell_name)
        cell, netlist, grids, functions = describe(self.kit, self.corner, full)
        data = CellData(full, kitmod.cell_area(self.kit, full), cell.inputs, cell.outputs, functions, [])
        data.three_states = {output: cellmod.three_state_string(cell, output) for output in cell.outputs
                             if cell.three_state(output)}
        device_shifts = self.device_shifts(cell)
        found = cellmod.arcs(cell)
        for arc in found:
            if grid_key(arc) not in grids:
                raise CharacteriseError(f"{full}: the kit's Liberty has no grid for arc {arc.key}")
        if arcs is not None:
            unknown = sorted(set(arcs) - {arc.key for arc in found})
            if unknown:
                raise CharacteriseError(f"{full} has no arc {', '.join(unknown)}")
            found = [arc for arc in found if arc.key in arcs]
        # arcs run side by side in threads, which share the runner's pool of ngspice workers; the
        # combinational arcs of one input pin then share their Monte Carlo runs
        plans = _each(lambda arc: self.plan(cell, arc, grids, netlist), found) if found else []
        groups = share_groups(plans)
        done = _each(lambda group: self.group(group, netlist, device_shifts), groups) if groups else []
        by_key = {arc_data.key: arc_data for arcs_ in done for arc_data in arcs_}
        data.arcs = [by_key[arc.key] for arc in found]
        if self.lvf is not None:
            # the LVF index, replayed or checked at grid-cell centres; its runs count apart in the runner's cost
            tagged = copy.copy(self)
            tagged.runner = jobs.Staged(self.runner, "between")
            data.arcs = self.lvf(tagged, full, {plan.arc.key: plan for plan in plans}, data, netlist, device_shifts)
        # every pin's capacitance, from one-point nominal runs of each of its first combinational arc's side
        # states at the middle of that arc's grid, so that a run of some arcs only measures it as a run of all
        # arcs does; a pin with three-state arcs only takes its first arc's side states on a charge bench
        firsts = {}
        for arc in cellmod.arcs(cell):
            if arc.kind == "combinational":
                firsts.setdefault(arc.related, arc)
        for arc in cellmod.arcs(cell):
            firsts.setdefault(arc.related, arc)
        runs = [(pin, arc, k) for pin, arc in firsts.items() for k in range(len(arc.states))]

        def charge(run):
            pin, arc, k = run
            grid = grids[grid_key(arc)]
            middle = middle_pair(list(grid.slews), list(grid.loads))
            if arc.kind != "combinational":
                return self.charge(charge_bench(cell, pin, arc.states[k].side, self.kit.full_name), middle,
                                   netlist)
            bench = decks.bench_for(cell, arc, self.kit.full_name, k, grids)
            return self._at(bench, [middle], netlist, charge={middle})[middle]["charge"]

        # a three-state output's capacitance with its driver off, driven by the source itself
        outputs = []
        for output in data.three_states:
            arc = next(a for a in cellmod.arcs(cell) if a.output == output)
            grid = grids[grid_key(arc)]
            for side in floating_states(cell, output):
                outputs.append((output, side, middle_pair(list(grid.slews), list(grid.loads))))

        found_charges = _each(charge, runs) if runs else []
        output_charges = _each(lambda run: self.charge(charge_bench(cell, run[0], run[1], self.kit.full_name),
                                                       run[2], netlist), outputs) if outputs else []
        for pin in firsts:
            data.charges[pin] = largest_charge([c for (p, _, _), c in zip(runs, found_charges) if p == pin])
        data.capacitance = capacitances(data, input_swings(self.thresholds, self.corner.vdd))
        for output in data.three_states:
            largest = largest_charge([c for (o, _, _), c in zip(outputs, output_charges) if o == output])
            try:
                data.output_capacitance[output] = charge_capacitance(largest[1], largest[2], self.corner.vdd,
                                                                     self.corner.vdd)
            except CharacteriseError as error:
                raise CharacteriseError(f"{full}.{output} with its driver off: {error}") from None
        return data

    def charge(self, bench, pair, netlist):
        """Charge drawn from the source over each edge's charge window (`decks.charge_window`) of a charge
        bench at (slew, load), with the window of a first guess: nothing is measured that could size it."""
        point = decks.Point(0, pair[0], pair[1], self.corner.temp, self.corner.vdd)
        timings = {0: decks.first_guess(point, self.thresholds)}
        deck = decks.render_nominal(bench, [point], timings, self.thresholds, decks.MODELS, self.corner.process,
                                    "cell.sp", charge={0})
        job = self._job(bench, f"{bench.cell} {bench.vector} charge", deck, 1, [point], netlist, timings,
                        self.corner.process, charge={0})
        entry, = self.runner.run([job])
        missing = [name for name in decks.charge_names(0) if name not in entry["values"]]
        if missing:
            raise CharacteriseError(f"{bench.cell} {bench.vector}: no charge measured ({', '.join(missing)})")
        return {n: entry["values"][f"p0_q{n}"] for n in (1, 2)}

    def _fill_chosen(self, arc_data, plan, runs, ids, member, places, unread, reset=True):
        if reset:
            for edge in arc_data.failed:
                for i, j in places:
                    arc_data.failed[edge][i, j] = 0
        for edge, quantity in plan.tables:
            by_way = {}
            for place in places:
                by_way.setdefault(plan.choice[(edge, quantity)][place], []).append(place)
            for (state, number), chosen in sorted(by_way.items()):
                samples, failed = runs[(ids[state], number, member)]
                at = [plan.points[i * len(arc_data.loads) + j] for i, j in chosen]
                self._fill(arc_data, edge, quantity, number, at, plan.nominals[state], samples, failed, unread)

def state_ids(plans):
    """For each plan of a group, the group's number of each of its side states."""
    states, ids = [], []
    for plan in plans:
        mine = []
        for bench in plan.benches:
            if bench.side not in states:
                states.append(bench.side)
            mine.append(states.index(bench.side))
        ids.append(mine)
    return ids


def state_bench(plans, ids, state):
    """The bench of one of the group's side states, watching every output of the plans that hold it, their
    nominal results by output, and the (plan, own state) of each holder."""
    holders = [(m, mine.index(state)) for m, mine in enumerate(ids) if state in mine]
    first, k = holders[0]
    bench = plans[first].benches[k].with_others(
        [(plans[m].benches[kk].output, plans[m].benches[kk].edges) for m, kk in holders[1:]])
    nominals = {plans[m].benches[kk].output: plans[m].nominals[kk] for m, kk in holders}
    return bench, nominals, holders


def _each(work, items):
    """work(item) for every item, side by side in threads that share the runner's pool; results in order."""
    if len(items) == 1:
        return [work(items[0])]
    with ThreadPoolExecutor(max_workers=len(items)) as pool:
        return list(pool.map(work, items))


def largest_charge(charges):
    """The charge of the largest capacitance on each input edge, among the states' charges (C).

    The source delivers -charge on a rising input (number 1) and +charge on a falling one (2).
    """
    return {1: min(c[1] for c in charges), 2: max(c[2] for c in charges)}


def ways_of(benches):
    """For each output edge, the (state, input edge number) pairs that end in it, in state order."""
    ways = {"rise": [], "fall": []}
    for k, bench in enumerate(benches):
        for number in bench.numbers:
            ways[bench.output_edge(number)].append((k, number))
    return ways


def share_groups(plans):
    """Plans that share their Monte Carlo runs: the combinational arcs of one input pin whose index has the
    same slews and as many loads; every other plan alone. In the order of the plans."""
    groups = []
    for plan in plans:
        for group in groups:
            first = group[0]
            if (plan.arc.kind == "combinational" and first.arc.kind == "combinational"
                    and plan.arc.related == first.arc.related and plan.slews == first.slews
                    and len(plan.loads) == len(first.loads)):
                group.append(plan)
                break
        else:
            groups.append([plan])
    return groups


def charge_bench(cell, pin, side, kit_name_of):
    """A bench that only integrates the charge that the source drives into `pin`, with the others tied."""
    devices = tuple((d.name.lower(), d.model) for d in cell.devices)
    return decks.Bench(kit_name_of(cell.name), tuple(cell.ports), pin, pin if pin in cell.outputs else cell.outputs[0],
                       tuple(sorted(side.items())), (("fall", "fall"), ("rise", "rise")), devices, tuple(cell.inputs),
                       "charge")


def floating_states(cell, output):
    """Every input vector under which a three-state output floats, as side levels of every input."""
    found = []
    for vector, outs in sorted(cell.table.items()):
        if outs[output] is None:
            found.append(dict(zip(cell.inputs, vector)))
    return found


def slowest(candidates):
    """The way of greatest nominal value (a delay or a transition) among (way, value) pairs; the first of
    equal ones."""
    if not candidates:
        raise CharacteriseError("no sensitising way to choose the slowest from")
    best_way, best_delay = candidates[0]
    for way, delay in candidates:
        if not np.isfinite(delay):
            raise CharacteriseError(f"way {way} has no nominal value ({delay})")
        if delay > best_delay:
            best_way, best_delay = way, delay
    return best_way


def combine(ways, knowns, pair):
    """At one (slew, load), per output edge: the greatest nominal delay and the greatest nominal transition
    among the ways to that edge, each with its way (the delay's offset is that of the delay's way)."""
    found = {}
    for edge, options in ways.items():
        chosen = {quantity: slowest([(w, knowns[w[0]][pair][w[1]][quantity]) for w in options])
                  for quantity in ("delay", "transition")}
        delay, transition = (knowns[chosen[q][0]][pair][chosen[q][1]] for q in ("delay", "transition"))
        found[edge] = {"delay": delay["delay"], "offset": delay["offset"], "transition": transition["transition"],
                       "ways": chosen}
    return found


def subdeck_counts(samples, devices):
    """Instances of each sub-deck: as many as MAX_DEVICES allows, the last one with the rest."""
    per_deck = min(samples, decks.MAX_DEVICES // devices)
    return [min(per_deck, samples - k * per_deck) for k in range(-(-samples // per_deck))]


def threshold_shifts(bench, device_shifts, probes, counts, seed):
    """z of every sample and device, and what could not be read.

    A missing or unreadable threshold shift leaves NaN in its sample's row, so the sample
    fails its points. A deck that printed shifts of devices the netlist does not have is an error.
    """
    per_deck = counts[0]
    shifts = np.full((sum(counts), len(bench.devices)), np.nan)
    unread = []
    for k, count in enumerate(counts):
        printed = probes.get(k, {})
        wanted = {}
        for index in range(count):
            for column, (name, model) in enumerate(bench.devices):
                wanted[decks.probe_name(index, name, model)] = (index, column)
        foreign = sorted(key for key in printed if key.endswith("[delvto]") and key not in wanted)
        if foreign:
            raise CharacteriseError(f"{bench.cell} {bench.vector} seed {seed + k}: the deck printed threshold "
                                    f"shifts of {len(foreign)} devices that {count} instances of the netlist's "
                                    f"{len(bench.devices)} devices do not have, first {foreign[0]}")
        for key, (index, column) in wanted.items():
            value = printed.get(key)
            if value is None:
                state = "missing" if key not in printed else "unreadable"
                unread.append(f"seed {seed + k} {key} {state}")
                continue
            nominal, sigma = device_shifts[column]
            shifts[k * per_deck + index, column] = (value - nominal) / sigma
    return shifts, unread


def next_share(arc_data, table):
    """The step share of a table's next refinement, refused past STEP_REFINEMENTS refinements."""
    share = arc_data.table_share.get(table, decks.STEP_SHARE_MONTECARLO)
    if share >= decks.STEP_SHARE_MONTECARLO * FINER_STEP ** STEP_REFINEMENTS:
        raise CharacteriseError(f"{arc_data.cell} {arc_data.key} {table[0]} {table[1]}: its step was refined "
                                f"{STEP_REFINEMENTS} times already (share {share}), and no further refinement runs")
    return share * FINER_STEP


def spreads_of(table):
    """(fitted standard deviation over the size of the nominal value, place) of every point of the table that
    has statistics, least first."""
    found = [(point.fitted.std / abs(point.nominal), place) for place, point in sorted(table.items())
             if point is not None and point.nominal != 0]
    return sorted(found, key=lambda item: item[0])


def tail_samples(fitted, shifts, values, count=TAIL_SAMPLES):
    """Indices of the `count` samples of lowest and the `count` of highest fitted value, among those measured."""
    usable = np.flatnonzero(np.isfinite(values) & np.all(np.isfinite(shifts), axis=1))
    if usable.size < 2 * count:
        raise CharacteriseError(f"{usable.size} measured samples, where the step check needs {2 * count} tail "
                                "samples")
    predicted = stats.predict(fitted, np.asarray(shifts)[usable])
    order = np.argsort(predicted, kind="stable")
    return np.concatenate([usable[order[:count]], usable[order[-count:]]])


def relative_tail_move(coarse, fine, std):
    """The largest move of the tail samples from `coarse` to `fine`, against their mean move, over `std`."""
    coarse, fine = np.asarray(coarse, dtype=float), np.asarray(fine, dtype=float)
    if coarse.shape != fine.shape or not coarse.size:
        raise CharacteriseError(f"tail samples of shapes {coarse.shape} and {fine.shape} do not pair up")
    if not (np.all(np.isfinite(coarse)) and np.all(np.isfinite(fine))):
        raise CharacteriseError("a tail sample is missing or not a number")
    if not std > 0:
        raise CharacteriseError(f"a fitted standard deviation of {std} cannot scale the tail moves")
    moves = fine - coarse
    return float(np.max(np.abs(moves - moves.mean())) / std)


def misses(data):
    """Why a characterised cell must stay out of the Liberty: failed samples, or a table that misses between points."""
    reasons = []
    for arc in data.arcs:
        if arc.shift_failures:
            reasons.append(f"{arc.key}: {len(arc.shift_failures)} threshold shifts not read, first "
                           f"{arc.shift_failures[0]}")
        for edge in sorted(arc.failed, reverse=True):
            points = int((arc.failed[edge] > 0).sum())
            if points:
                reasons.append(f"{arc.key} {edge}: {points} points with failed samples")
        failed_between = (arc.between or {}).get("failed")
        if failed_between:
            rounds = len(arc.between["rounds"])
            headline = arc.between.get("headline") or (f"the LVF tables miss between grid points with {rounds} "
                                                       "rounds of LVF index refinement")
            reasons.append(f"{arc.key}: {headline} ({'; '.join(failed_between)})")
        for (edge, quantity), record in sorted(arc.step_checks.items()):
            if quantity == "delay" and record.get("outcome") == "failed":
                reasons.append(f"{arc.key} {edge} delay: the step check failed ({record['reason']})")
        worst = arc.refinement[-1]["worst_share_of_bound"] if arc.refinement else None
        if worst is None or worst > 1.0:
            found = "no refinement record" if worst is None else f"{100 * worst:.0f}% of the arc bound"
            reasons.append(f"{arc.key}: the nominal tables miss between points ({found}) after "
                           f"{REFINE_ROUNDS} rounds of refinement")
    return reasons


def between_probes(slews, loads):
    """Middle of every slew interval at every load, of every load interval at every slew, and every centre."""
    probes = {}
    for i in range(len(slews) - 1):
        for j in range(len(loads)):
            probes[(_middle(slews, i), loads[j])] = ("slew", i, None)
    for i in range(len(slews)):
        for j in range(len(loads) - 1):
            probes[(slews[i], _middle(loads, j))] = ("load", None, j)
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            probes[(_middle(slews, i), _middle(loads, j))] = ("centre", i, j)
    return probes


def choose_splits(slews, loads, probes, scores):
    """Intervals to split where a probe scores above 1; a centre splits the axis whose edges miss more."""
    split_slews, split_loads = set(), set()
    for pair, (kind, i, j) in probes.items():
        if scores[pair] <= 1:
            continue
        if kind == "slew":
            split_slews.add(i)
        elif kind == "load":
            split_loads.add(j)
        else:
            along_slew = max(scores[(_middle(slews, i), loads[j])], scores[(_middle(slews, i), loads[j + 1])])
            along_load = max(scores[(slews[i], _middle(loads, j))], scores[(slews[i + 1], _middle(loads, j))])
            if along_slew >= along_load:
                split_slews.add(i)
            if along_load >= along_slew:
                split_loads.add(j)
    return sorted(split_slews), sorted(split_loads)


def position(index, value):
    """Where `value` stands in an index, to a part in 1e9, or None."""
    for k, entry in enumerate(index):
        if abs(entry - value) <= 1e-9 * max(1.0, abs(value)):
            return k
    return None


def _middle(index, i):
    # rounded as the Liberty writer prints an index, so the table holds the simulated point
    return round((index[i] + index[i + 1]) / 2, liberty.DIGITS)


def _table(known, slews, loads, number, quantity):
    return [[known[(s, l)][number][quantity] for l in loads] for s in slews]


def _estimate(known, slew, load):
    slews = sorted({s for s, _ in known})
    loads = sorted({l for _, l in known})
    numbers = [n for n in known[(slews[0], loads[0])] if n != "charge"]
    return {n: {q: tables.bilinear(slews, loads, _table(known, slews, loads, n, q), slew, load)
                for q in ("delay", "transition")} for n in numbers}


def _miss(known, slews, loads, simulated, pair, number, quantity):
    """How far the bilinear value misses the simulated one, as a share of REFINE_MARGIN times the bound."""
    table = tables.bilinear(slews, loads, _table(known, slews, loads, number, quantity), *pair)
    value = simulated[number][quantity]
    bound = max(ARC_BOUND_SHARE * abs(value), ARC_BOUND_SECONDS)
    return abs(table - value) / (REFINE_MARGIN * bound)


def charge_capacitance(charge_rise, charge_fall, swing_rise, swing_fall):
    """Capacitance (pF) from the integral of the source current over each input edge's charge window (C) and
    the source's change of voltage over that window (V)."""
    # the source's current flows out of the circuit, so the charge it delivers is minus its integral
    rise = -charge_rise / swing_rise * 1e12
    fall = charge_fall / swing_fall * 1e12
    if not (rise > 0 and fall > 0):
        raise CharacteriseError(f"charge over swing is not positive ({rise:g} pF rising, {fall:g} pF falling)")
    return {"rise": rise, "fall": fall}


def middle_pair(slews, loads):
    """The (slew, load) of the grid's middle point, where the input charge is integrated."""
    return slews[len(slews) // 2], loads[len(loads) // 2]


def input_swings(thresholds, vdd):
    """The input source's change of voltage (V) over an input pin's charge window, by input edge number."""
    return {number: decks.input_swing(number, thresholds, vdd) for number in (1, 2)}


def capacitances(data, swings):
    """Input pin capacitance (pF), the charge to the input's delay threshold over the swing to it
    (`input_swings`), from the charges at the middle point of the pin's grid."""
    found = {}
    for pin, charge in data.charges.items():
        try:
            found[pin] = charge_capacitance(charge[1], charge[2], swings[1], swings[2])
        except CharacteriseError as error:
            raise CharacteriseError(f"{data.name}.{pin}: {error}") from None
    missing = sorted(set(data.inputs) - set(found))
    if missing:
        raise CharacteriseError(f"{data.name}: no capacitance measured for {', '.join(missing)}")
    return found
