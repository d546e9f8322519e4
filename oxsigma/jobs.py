"""Deck jobs: a cache look-up, else one single-threaded ngspice run in its own folder."""

import os
import shutil
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import cache as cachemod
from . import kit as kitmod
from . import measure
from . import ngspice

MEGABYTES_PER_DEVICE = 0.68
MEGABYTES_PER_RUN = 400


@dataclass
class Job:
    label: str
    deck: str
    netlist: str
    # names that ngspice's own `meas` must print, and what is measured from the raw files
    expected: list
    devices: int
    measures: list = field(default_factory=list)


class Runner:
    def __init__(self, build, models, workers=None, offline=False):
        self.build = Path(build)
        self.cache = cachemod.Cache(self.build / "cache")
        self.models = Path(models)
        self.workers = workers
        self.offline = offline
        self.simulated = 0
        self.cached = 0
        # ngspice seconds of the decks simulated here, and of every deck used (cached ones at their first run)
        self.seconds = 0.0
        self.used_seconds = 0.0
        self._included = None

    def included(self):
        """Digests of the model files, read once a run: the kit does not change under a run."""
        if self._included is None:
            self._included = [kitmod.file_digest(p) for p in kitmod.include_closure(self.models)]
        return self._included

    def key(self, job):
        # the cell netlist is written beside the deck, so its text stands for its digest
        return cachemod.key_from_digests(job.deck + "\n" + job.netlist + "\n" + measure.METHOD, self.included())

    def pool_size(self, jobs):
        if self.workers:
            return self.workers
        cores = len(os.sched_getaffinity(0))
        largest = max(job.devices for job in jobs) * MEGABYTES_PER_DEVICE + MEGABYTES_PER_RUN
        return max(1, min(cores, int(_available_megabytes() // largest), len(jobs)))

    def run(self, jobs):
        """Results of every job, in order; cached entries are not simulated again."""
        keys = [self.key(job) for job in jobs]
        results = [self.cache.get(key) for key in keys]
        todo = [i for i, result in enumerate(results) if result is None]
        self.cached += len(jobs) - len(todo)
        if todo and self.offline:
            missing = ", ".join(jobs[i].label for i in todo[:5])
            raise ngspice.NgspiceError(f"{len(todo)} decks are not in the cache ({missing}) "
                                       "and this step must not simulate")
        if todo:
            size = self.pool_size([jobs[i] for i in todo])
            arguments = [(jobs[i], keys[i], str(self.build)) for i in todo]
            if size == 1:
                done = [_simulate(*a) for a in arguments]
            else:
                with ProcessPoolExecutor(max_workers=size) as pool:
                    done = list(pool.map(_simulate, *zip(*arguments)))
            for i, entry in zip(todo, done):
                self.cache.put(keys[i], entry)
                results[i] = entry
                self.seconds += entry["seconds"]
            self.simulated += len(todo)
        self.used_seconds += sum(entry.get("seconds", 0.0) for entry in results)
        return results


def _simulate(job, key, build):
    folder = Path(build) / "runs" / key[:16]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "cell.sp").write_text(job.netlist)
    started = time.time()
    result = ngspice.run(job.deck, folder, job.expected)
    values, failed = measure.measure(folder, job.measures)
    result.values.update(values)
    return {"label": job.label, "values": result.values, "failed": sorted(result.failed + failed),
            "probes": result.probes, "seconds": round(time.time() - started, 1)}


def _available_megabytes():
    try:
        for line in Path("/proc/meminfo").read_text().splitlines():
            if line.startswith("MemAvailable:"):
                return int(line.split()[1]) / 1024
    except OSError:
        pass
    return 4096
