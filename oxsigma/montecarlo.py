"""Nominal and Monte Carlo runs of one cell at one corner.

Each arc is a bench (the switching pin, the side levels, the output). Its
nominal deck runs first, with a generous window, and again with the window and
step that the architecture's rule gives from the nominal delay and transition.
The Monte Carlo decks then run the grid in rows of one slew, each with the same
seeds and instances, so every row sees exactly the same mismatch samples. A
point whose samples do not all cross is run once more with a window four times
longer; a point that still has a failed sample gets no value.
"""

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
    charge: dict = field(default_factory=dict)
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

    def refine(self, bench, grid, netlist):
        """Add index points until every nominal table holds between its points.

        At the middle of every index interval (on each axis, and at the centre
        of every cell) the nominal run is compared with the bilinear value of
        the table. Where it misses REFINE_MARGIN of the arc bound (5% or 2 ps),
        the interval is split, for at most REFINE_ROUNDS rounds.
        """
        slews, loads = list(grid.slews), list(grid.loads)
        known = self._at(bench, [(s, l) for s in slews for l in loads], netlist, charge={middle_pair(slews, loads)})
        record = []
        for round_number in range(REFINE_ROUNDS + 1):
            split_slews, split_loads, worst = self._between(bench, slews, loads, known, netlist)
            record.append({"round": round_number, "slews": len(slews), "loads": len(loads),
                           "worst_share_of_bound": worst, "split_slews": split_slews, "split_loads": split_loads})
            if not split_slews and not split_loads:
                break
            if round_number == REFINE_ROUNDS:
                break
            slews = sorted(set(slews) | {_middle(slews, i) for i in split_slews})
            loads = sorted(set(loads) | {_middle(loads, j) for j in split_loads})
            new = [(s, l) for s in slews for l in loads if (s, l) not in known]
            known.update(self._at(bench, new, netlist, known))
        return slews, loads, known, record

    def _between(self, bench, slews, loads, known, netlist):
        probes = between_probes(slews, loads)
        simulated = self._at(bench, list(probes), netlist, known)
        scores = {pair: max(_miss(known, slews, loads, simulated[pair], pair, number, quantity)
                            for number in (1, 2) for quantity in ("delay", "transition"))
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

    def _fill(self, arc_data, arc, points, nominal, samples, failed, unread):
        """Nominal values, samples (ns) and failed counts of the given points, into the arc's arrays."""
        shape = (len(arc_data.slews), len(arc_data.loads))
        for number in (1, 2):
            edge = arc.edges["rise" if number == 1 else "fall"]
            if edge not in arc_data.delay:
                for table in (arc_data.nominal_delay, arc_data.nominal_transition, arc_data.offset):
                    table[edge] = np.full(shape, np.nan)
                arc_data.delay[edge] = np.full(shape + (self.samples,), np.nan)
                arc_data.transition[edge] = np.full(shape + (self.samples,), np.nan)
                arc_data.failed[edge] = np.zeros(shape, dtype=int)
            for point in points:
                i, j = divmod(point.index, len(arc_data.loads))
                arc_data.nominal_delay[edge][i, j] = nominal[point.index][number]["delay"] * 1e9
                arc_data.nominal_transition[edge][i, j] = nominal[point.index][number]["transition"] * 1e9
                arc_data.offset[edge][i, j] = nominal[point.index][number]["offset"] * 1e9
                arc_data.failed[edge][i, j] = failed[point.index] + unread
                arc_data.delay[edge][i, j] = np.nan
                arc_data.transition[edge][i, j] = np.nan
                for sample, read in samples[point.index][number].items():
                    arc_data.delay[edge][i, j, sample] = read["delay"] * 1e9
                    arc_data.transition[edge][i, j, sample] = read["transition"] * 1e9

    def cell(self, cell_name):
        full = self.kit.full_name(cell_name)
        cell, netlist, grids, functions = describe(self.kit, self.corner, full)
        data = CellData(full, kitmod.cell_area(self.kit, full), cell.inputs, cell.outputs, functions, [])
        device_shifts = self.device_shifts(cell)
        for arc in cellmod.arcs(cell):
            grid = grids.get((arc.related, arc.output))
            if grid is None:
                raise CharacteriseError(f"{full}: the kit's Liberty has no grid for arc {arc.key}")
            bench = decks.bench_for(cell, arc, self.kit.full_name)
            fine_slews, fine_loads, known, record = self.refine(bench, grid, netlist)
            # the Monte Carlo runs keep the kit's index; only the nominal tables need the finer one
            slews, loads = list(grid.slews), list(grid.loads)
            points = [decks.Point(i * len(loads) + j, s, l, self.corner.temp, self.corner.vdd)
                      for i, s in enumerate(slews) for j, l in enumerate(loads)]
            nominal = {p.index: known[(p.slew, p.load)] for p in points}
            samples, failed, probes = self.montecarlo(bench, points, nominal, netlist, loads)
            arc_data = ArcData(full, arc.related, arc.output, arc.sense, arc.side, slews, loads)
            arc_data.refinement = record
            arc_data.nldm_slews, arc_data.nldm_loads = fine_slews, fine_loads
            for number in (1, 2):
                out_edge = arc.edges["rise" if number == 1 else "fall"]
                for quantity, target in (("delay", arc_data.nldm_delay), ("transition", arc_data.nldm_transition)):
                    target[out_edge] = np.array(_table(known, fine_slews, fine_loads, number, quantity)) * 1e9
            arc_data.devices = [name for name, _ in bench.devices]
            arc_data.shifts, arc_data.shift_failures = threshold_shifts(
                bench, device_shifts, probes, subdeck_counts(self.samples, len(bench.devices)), self.seed)
            unread = int(np.sum(np.any(np.isnan(arc_data.shifts), axis=1)))
            self._fill(arc_data, arc, points, nominal, samples, failed, unread)
            arc_data.statistics = liberty.arc_statistics(arc_data)

            # a point whose fit leaves too much unexplained runs again with a finer step
            poor = sorted({place for table in arc_data.statistics.values() for place, found in table.items()
                           if found is not None and found.poor_fit})
            if poor:
                again = [points[i * len(loads) + j] for i, j in poor]
                samples, failed, rerun = self.montecarlo(bench, again, nominal, netlist,
                                                         sorted({p.load for p in again}),
                                                         share=decks.STEP_SHARE_MONTECARLO * FINER_STEP)
                if any(rerun[k] != probes[k] for k in rerun):
                    raise CharacteriseError(f"{full} {arc.key}: the finer runs drew other mismatch samples")
                self._fill(arc_data, arc, again, nominal, samples, failed, unread)
                arc_data.finer = poor
                for (edge, quantity), table in arc_data.statistics.items():
                    for i, j in poor:
                        failed_here = arc_data.failed[edge][i, j]
                        table[(i, j)] = None if failed_here else liberty.point_stats(arc_data, edge, quantity, i, j)
            arc_data.charge = known[middle_pair(slews, loads)]["charge"]
            data.arcs.append(arc_data)
        data.capacitance = capacitances(data, self.corner.vdd)
        return data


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
    """Input pin capacitance (pF) by charge over swing, at the middle point of the pin's grid."""
    found = {}
    for arc in data.arcs:
        if arc.related in found:
            continue
        charge = arc.charge
        try:
            found[arc.related] = charge_capacitance(charge[1], charge[2], vdd)
        except CharacteriseError as error:
            raise CharacteriseError(f"{data.name}.{arc.related}: {error}") from None
    return found
