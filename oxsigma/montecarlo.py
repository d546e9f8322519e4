"""Nominal and Monte Carlo runs of one cell at one corner.

Each arc is a bench (the switching pin, the side levels, the output). Its
nominal deck runs first, with a generous window, and again with the window and
step that the architecture's rule gives from the nominal delay and transition.
The Monte Carlo decks then run the grid in rows of one slew, each with the same
seeds and instances, so every row sees exactly the same mismatch samples. A
point whose samples do not all cross is run once more with a window four times
longer; a point that still has a failed sample gets no value.
"""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from . import cells as cellmod
from . import decks
from . import jobs
from . import kit as kitmod
from . import liberty
from . import libread
from . import mismatch
from . import tables

SAMPLES = 200
# the tables of an arc: output edge and quantity
TABLES = (("rise", "delay"), ("rise", "transition"), ("fall", "delay"), ("fall", "transition"))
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
    # statistics of every table and point, and the points that ran again with a finer step
    statistics: dict = field(default_factory=dict)
    finer: list = field(default_factory=list)
    refinement: list = field(default_factory=list)
    # the NLDM tables, on the kit's index with the intervals that refine() split
    nldm_slews: list = field(default_factory=list)
    nldm_loads: list = field(default_factory=list)
    nldm_delay: dict = field(default_factory=dict)
    nldm_transition: dict = field(default_factory=dict)
    # every sensitising side state, and per table (output edge, quantity) the way (state, input edge number)
    # of greatest nominal value at each Monte Carlo point (keyed by (i, j)) and at each point of the nominal
    # index (rows of slews)
    states: list = field(default_factory=list)
    choice: dict = field(default_factory=dict)
    nldm_choice: dict = field(default_factory=dict)

    @property
    def key(self):
        return f"{self.related}->{self.output}"

    def points(self):
        return [(i, j) for i in range(len(self.slews)) for j in range(len(self.loads))]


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
    grids, shipped_functions = libread.read_cell(kit.liberty(corner.grid_source), full)
    functions = {}
    for output in cell.outputs:
        text = cellmod.function_string(cell, output)
        cellmod.check_function(cell, output, text)
        if output not in shipped_functions:
            raise CharacteriseError(f"{full}: the kit's Liberty has no function for {output}")
        cellmod.check_function(cell, output, shipped_functions[output])
        functions[output] = text
    return cell, netlist, grids, functions


class Characteriser:
    def __init__(self, kit, corner, runner, header, samples=SAMPLES, seed=BASE_SEED):
        self.kit = kit
        self.corner = corner
        self.runner = runner
        self.thresholds = decks.Thresholds.from_header(header)
        self.samples = samples
        self.seed = seed

    def _job(self, bench, label, deck, count, points, netlist, timings, charge=()):
        expected = [name for point in points if point.index in charge for name in decks.charge_names(point.index)]
        measures = decks.deck_measurements(bench, points, timings, self.thresholds, count)
        devices = decks.device_count(bench, count)
        found = decks.count_devices(deck, netlist)
        if found != devices:
            raise decks.DeckError(f"{label}: the deck holds {found} devices, but {count} instances of the "
                                  f"netlist's {len(bench.devices)} devices make {devices}")
        return jobs.Job(label, deck, netlist, expected, devices, measures)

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
        timings = {p.index: decks.first_guess(p, self.thresholds) for p in points}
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
            deck = decks.render_nominal(bench, chunk, timings, self.thresholds, str(self.kit.models),
                                        self.corner.process, "cell.sp", charge)
            jobs_.append(self._job(bench, f"{bench.cell} {bench.vector} {what}", deck, 1, chunk, netlist, timings,
                                   charge))
        merged = {"label": f"{bench.cell} {bench.vector} {what}", "values": {}, "failed": [], "probes": {}}
        for entry in self.runner.run(jobs_):
            merged["values"].update(entry["values"])
            merged["failed"] += entry["failed"]
        return merged

    def _nominal_read(self, entry, point, edges, charge):
        found = self._read(entry["values"], point, edges, 0)
        if point.index in charge:
            found["charge"] = {n: entry["values"][f"p{point.index}_q{n}"] for n in (1, 2)}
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

    def refine(self, benches, grid, netlist):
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
            split_slews, split_loads, worst = self._between(benches, ways, slews, loads, knowns, netlist)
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

    def _between(self, benches, ways, slews, loads, knowns, netlist):
        probes = between_probes(slews, loads)
        simulated = _each(lambda pair: self._at(pair[0], list(probes), netlist, pair[1]), list(zip(benches, knowns)))
        table = {(s, l): combine(ways, knowns, (s, l)) for s in slews for l in loads}
        scores = {pair: max(_miss(table, slews, loads, combine(ways, simulated, pair), pair, edge, quantity)
                            for edge in ("rise", "fall") for quantity in ("delay", "transition"))
                  for pair in probes}
        split_slews, split_loads = choose_splits(slews, loads, probes, scores)
        return split_slews, split_loads, max(scores.values()) * REFINE_MARGIN

    def _plan(self, point, found, share):
        return decks.planned(point, self.thresholds, {n: found[n]["delay"] for n in (1, 2)},
                             {n: found[n]["transition"] * self.thresholds.derate for n in (1, 2)}, share)

    def _inside(self, entry, point, edges, index):
        """Both output crossings of one instance were measured, inside their edge's run."""
        for number, edge in edges.items():
            crossing = entry["values"].get(f"p{point.index}_c{number}_{index}")
            if crossing is None or f"p{point.index}_t{number}_{index}" not in entry["values"]:
                return False
            if not edge.start <= crossing <= edge.stop:
                return False
        return True

    def _read(self, values, point, edges, index):
        out = {}
        for number, edge in edges.items():
            offset = self.thresholds.input_crossing(decks.EDGES[number], edge.ramp)
            crossing = values[f"p{point.index}_c{number}_{index}"]
            out[number] = {
                "delay": crossing - edge.start - offset,
                "offset": offset,
                "transition": values[f"p{point.index}_t{number}_{index}"] / self.thresholds.derate,
            }
        return out

    # Monte Carlo

    def montecarlo(self, bench, points, nominal, netlist, loads, samples=None, seed=None, numbers=(1, 2),
                   share=decks.STEP_SHARE_MONTECARLO):
        """Samples of every point (keyed by point index and input edge number), failed counts and device probes.

        `samples` instances are split into sub-decks of at most MAX_DEVICES devices, whose seeds
        follow `seed`. Only the input edges in `numbers` are run.
        """
        total = samples or self.samples
        seed = self.seed if seed is None else seed
        per_deck = min(total, decks.MAX_DEVICES // len(bench.devices))
        counts = subdeck_counts(total, len(bench.devices))
        timings = {p.index: {n: e for n, e in self._plan(p, nominal[p.index], share).items()
                             if n in numbers} for p in points}
        rows = [[p for p in points if p.load == load] for load in loads]
        found = {p.index: {n: {} for n in numbers} for p in points}
        failed = {p.index: 0 for p in points}
        probes = {}
        retry = []
        jobs_, where = [], []
        for k, count in enumerate(counts):
            for row in rows:
                jobs_.append(self._mc_job(bench, row, timings, netlist, seed + k, count))
                where.append((k, count, row))
        self._collect(jobs_, where, timings, found, probes, retry, per_deck, seed)
        if retry:
            longer = {p.index: {n: e.scaled(RETRY_WINDOW) for n, e in timings[p.index].items()}
                      for _, _, p in retry}
            jobs_, where = [], []
            for k, count in enumerate(counts):
                for load in loads:
                    row = sorted({p for kk, _, p in retry if kk == k and p.load == load}, key=lambda p: p.index)
                    if row:
                        jobs_.append(self._mc_job(bench, row, longer, netlist, seed + k, count, retry=True))
                        where.append((k, count, row))
            still = []
            self._collect(jobs_, where, longer, found, probes, still, per_deck, seed)
            for _, _, point in still:
                failed[point.index] += 1
        return found, failed, probes

    def _mc_job(self, bench, row, timings, netlist, seed, count, retry=False):
        deck = decks.render_montecarlo(bench, row, timings, self.thresholds, str(self.kit.models),
                                       self.corner.mismatch_section, "cell.sp", seed, count)
        label = f"{bench.cell} {bench.vector} seed {seed} load {row[0].load:g}" + (" longer window" if retry else "")
        return self._job(bench, label, deck, count, row, netlist, timings)

    def _collect(self, jobs_, where, timings, samples, probes, retry, per_deck, seed):
        entries = self.runner.run(jobs_)
        for entry, (k, count, row) in zip(entries, where):
            seen = probes.setdefault(k, entry["probes"])
            if seen != entry["probes"]:
                raise CharacteriseError(f"decks of seed {seed + k} drew different mismatch samples "
                                        f"({entry['label']})")
            for point in row:
                for index in range(count):
                    if not self._inside(entry, point, timings[point.index], index):
                        retry.append((k, index, point))
                        continue
                    read = self._read(entry["values"], point, timings[point.index], index)
                    for number, value in read.items():
                        samples[point.index][number][k * per_deck + index] = value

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

    def _runs(self, benches, choice, points, nominals, netlist, places, columns, share=decks.STEP_SHARE_MONTECARLO):
        """Monte Carlo runs of the chosen ways at the given places, grouped by bench and the input edges needed.

        Returns {(state, number): (samples, failed)} and the probes, which every bench must share."""
        needed = {}
        for i, j in places:
            for table in TABLES:
                state, number = choice[table][(i, j)]
                needed.setdefault((i, j, state), set()).add(number)
        groups = {}
        for (i, j, state), numbers in needed.items():
            groups.setdefault((state, tuple(sorted(numbers))), []).append(points[i * columns + j])
        found, probes = {}, None
        for (state, numbers), group in sorted(groups.items()):
            group = sorted(group, key=lambda p: p.index)
            samples, failed, drawn = self.montecarlo(benches[state], group, nominals[state], netlist,
                                                     sorted({p.load for p in group}), numbers=numbers, share=share)
            if probes is None:
                probes = drawn
            elif any(drawn[k] != probes[k] for k in drawn if k in probes):
                raise CharacteriseError(f"{benches[state].cell}: the benches of side state {benches[state].vector} "
                                        "drew other mismatch samples than the arc's other benches")
            else:
                probes.update({k: v for k, v in drawn.items() if k not in probes})
            # a way can run in several groups (with one input edge at some points and both at others)
            for number in numbers:
                merged_samples, merged_failed = found.setdefault((state, number), ({}, {}))
                for point in group:
                    merged_samples[point.index] = samples[point.index]
                    merged_failed[point.index] = failed[point.index]
        return found, probes

    def cell(self, cell_name, arcs=None):
        """A characterised cell: every arc, or only those whose keys ('A->Y') are in `arcs`."""
        full = self.kit.full_name(cell_name)
        cell, netlist, grids, functions = describe(self.kit, self.corner, full)
        data = CellData(full, kitmod.cell_area(self.kit, full), cell.inputs, cell.outputs, functions, [])
        device_shifts = self.device_shifts(cell)
        found = cellmod.arcs(cell)
        for arc in found:
            if (arc.related, arc.output) not in grids:
                raise CharacteriseError(f"{full}: the kit's Liberty has no grid for arc {arc.key}")
        if arcs is not None:
            unknown = sorted(set(arcs) - {arc.key for arc in found})
            if unknown:
                raise CharacteriseError(f"{full} has no arc {', '.join(unknown)}")
            found = [arc for arc in found if arc.key in arcs]
        # arcs run side by side in threads, which share the runner's pool of ngspice workers
        with ThreadPoolExecutor(max_workers=max(1, len(found))) as pool:
            data.arcs = list(pool.map(lambda arc: self.arc(cell, arc, grids[(arc.related, arc.output)], netlist,
                                                           device_shifts), found))
        # every pin's capacitance, from one-point nominal runs of each of its first arc's side states at the
        # middle of that arc's grid, so that a run of some arcs only measures it as a run of all arcs does
        firsts = {}
        for arc in cellmod.arcs(cell):
            firsts.setdefault(arc.related, arc)
        runs = [(pin, arc, k) for pin, arc in firsts.items() for k in range(len(arc.states))]

        def charge(run):
            pin, arc, k = run
            grid = grids[(arc.related, arc.output)]
            middle = middle_pair(list(grid.slews), list(grid.loads))
            bench = decks.bench_for(cell, arc, self.kit.full_name, k)
            return self._at(bench, [middle], netlist, charge={middle})[middle]["charge"]

        found_charges = _each(charge, runs)
        for pin in firsts:
            data.charges[pin] = largest_charge([c for (p, _, _), c in zip(runs, found_charges) if p == pin])
        data.capacitance = capacitances(data, self.corner.vdd)
        return data

    def arc(self, cell, arc, grid, netlist, device_shifts):
        """One arc: nominal runs of every sensitising way, the slowest way per point and table, and the Monte
        Carlo runs of the chosen ways."""
        full = self.kit.full_name(cell.name)
        benches = [decks.bench_for(cell, arc, self.kit.full_name, k) for k in range(len(arc.states))]
        ways = ways_of(benches)
        fine_slews, fine_loads, knowns, record = self.refine(benches, grid, netlist)
        # the Monte Carlo runs keep the kit's index; only the nominal tables need the finer one
        slews, loads = list(grid.slews), list(grid.loads)
        points = [decks.Point(i * len(loads) + j, s, l, self.corner.temp, self.corner.vdd)
                  for i, s in enumerate(slews) for j, l in enumerate(loads)]
        nominals = [{p.index: known[(p.slew, p.load)] for p in points} for known in knowns]
        choice = {table: {} for table in TABLES}
        for i, j in ((i, j) for i in range(len(slews)) for j in range(len(loads))):
            combined = combine(ways, knowns, (slews[i], loads[j]))
            for edge, quantity in TABLES:
                choice[(edge, quantity)][(i, j)] = combined[edge]["ways"][quantity]
        places = [(i, j) for i in range(len(slews)) for j in range(len(loads))]
        runs, probes = self._runs(benches, choice, points, nominals, netlist, places, len(loads))
        arc_data = ArcData(full, arc.related, arc.output, arc.sense, arc.states[0].side, slews, loads)
        arc_data.states = [dict(state.side) for state in arc.states]
        arc_data.choice = choice
        arc_data.refinement = record
        arc_data.nldm_slews, arc_data.nldm_loads = fine_slews, fine_loads
        fine = {(s, l): combine(ways, knowns, (s, l)) for s in fine_slews for l in fine_loads}
        for edge in ("rise", "fall"):
            for quantity, target in (("delay", arc_data.nldm_delay), ("transition", arc_data.nldm_transition)):
                target[edge] = np.array(_table(fine, fine_slews, fine_loads, edge, quantity)) * 1e9
                arc_data.nldm_choice[(edge, quantity)] = [[fine[(s, l)][edge]["ways"][quantity] for l in fine_loads]
                                                          for s in fine_slews]
        arc_data.devices = [name for name, _ in benches[0].devices]
        arc_data.shifts, arc_data.shift_failures = threshold_shifts(
            benches[0], device_shifts, probes, subdeck_counts(self.samples, len(benches[0].devices)), self.seed)
        unread = int(np.sum(np.any(np.isnan(arc_data.shifts), axis=1)))
        self._fill_chosen(arc_data, choice, points, nominals, runs, places, unread)
        arc_data.statistics = liberty.arc_statistics(arc_data)

        # a point whose fit leaves too much unexplained runs again with a finer step
        poor = sorted({place for table in arc_data.statistics.values() for place, found in table.items()
                       if found is not None and found.poor_fit})
        if poor:
            runs, rerun = self._runs(benches, choice, points, nominals, netlist, poor, len(loads),
                                     share=decks.STEP_SHARE_MONTECARLO * FINER_STEP)
            if any(rerun[k] != probes[k] for k in rerun):
                raise CharacteriseError(f"{full} {arc.key}: the finer runs drew other mismatch samples")
            self._fill_chosen(arc_data, choice, points, nominals, runs, poor, unread)
            arc_data.finer = poor
            for (edge, quantity), table in arc_data.statistics.items():
                for i, j in poor:
                    failed_here = arc_data.failed[edge][i, j]
                    table[(i, j)] = None if failed_here else liberty.point_stats(arc_data, edge, quantity, i, j)
        return arc_data

    def _fill_chosen(self, arc_data, choice, points, nominals, runs, places, unread):
        for edge in arc_data.failed:
            for i, j in places:
                arc_data.failed[edge][i, j] = 0
        for edge, quantity in TABLES:
            by_way = {}
            for place in places:
                by_way.setdefault(choice[(edge, quantity)][place], []).append(place)
            for (state, number), chosen in sorted(by_way.items()):
                samples, failed = runs[(state, number)]
                at = [points[i * len(arc_data.loads) + j] for i, j in chosen]
                self._fill(arc_data, edge, quantity, number, at, nominals[state], samples, failed, unread)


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
        for number in (1, 2):
            ways[bench.output_edge(number)].append((k, number))
    return ways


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


def misses(data):
    """Why a characterised cell must stay out of the Liberty: failed samples, or a table that misses between points."""
    reasons = []
    for arc in data.arcs:
        if arc.shift_failures:
            reasons.append(f"{arc.key}: {len(arc.shift_failures)} threshold shifts not read, first "
                           f"{arc.shift_failures[0]}")
        for edge in ("rise", "fall"):
            points = int((arc.failed[edge] > 0).sum())
            if points:
                reasons.append(f"{arc.key} {edge}: {points} points with failed samples")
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


def _middle(index, i):
    # rounded as the Liberty writer prints an index, so the table holds the simulated point
    return round((index[i] + index[i + 1]) / 2, liberty.DIGITS)


def _table(known, slews, loads, number, quantity):
    return [[known[(s, l)][number][quantity] for l in loads] for s in slews]


def _estimate(known, slew, load):
    slews = sorted({s for s, _ in known})
    loads = sorted({l for _, l in known})
    return {n: {q: tables.bilinear(slews, loads, _table(known, slews, loads, n, q), slew, load)
                for q in ("delay", "transition")} for n in (1, 2)}


def _miss(known, slews, loads, simulated, pair, number, quantity):
    """How far the bilinear value misses the simulated one, as a share of REFINE_MARGIN times the bound."""
    table = tables.bilinear(slews, loads, _table(known, slews, loads, number, quantity), *pair)
    value = simulated[number][quantity]
    bound = max(ARC_BOUND_SHARE * abs(value), ARC_BOUND_SECONDS)
    return abs(table - value) / (REFINE_MARGIN * bound)


def charge_capacitance(charge_rise, charge_fall, vdd):
    """Capacitance (pF) from the integral of the source current over each input edge (C) and the swing."""
    # the source's current flows out of the circuit, so the charge it delivers is minus its integral
    rise = -charge_rise / vdd * 1e12
    fall = charge_fall / vdd * 1e12
    if not (rise > 0 and fall > 0):
        raise CharacteriseError(f"charge over swing is not positive ({rise:g} pF rising, {fall:g} pF falling)")
    return {"rise": rise, "fall": fall}


def middle_pair(slews, loads):
    """The (slew, load) of the grid's middle point, where the input charge is integrated."""
    return slews[len(slews) // 2], loads[len(loads) // 2]


def capacitances(data, vdd):
    """Input pin capacitance (pF) by charge over swing, from the charges at the middle point of the pin's grid."""
    found = {}
    for pin, charge in data.charges.items():
        try:
            found[pin] = charge_capacitance(charge[1], charge[2], vdd)
        except CharacteriseError as error:
            raise CharacteriseError(f"{data.name}.{pin}: {error}") from None
    missing = sorted(set(data.inputs) - set(found))
    if missing:
        raise CharacteriseError(f"{data.name}: no capacitance measured for {', '.join(missing)}")
    return found
