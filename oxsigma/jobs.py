"""Deck jobs: a cache look-up, else one single-threaded ngspice run in its own folder.

One pool of worker processes serves every caller, so the arcs and cells that a
characterisation runs side by side (in threads) keep every worker busy. Each
finished deck prints one progress line to standard error.
"""

import multiprocessing
import os
import shutil
import sys
import threading
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import cache as cachemod
from . import decks
from . import kit as kitmod
from . import measure
from . import models as modelsmod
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
    # the model subset (oxsigma.models) copied beside the deck as models.sp, and its digest; None where the
    # deck names the kit's library itself
    models: str = None
    models_digest: str = ""


class Runner:
    def __init__(self, build, models, workers=None, offline=False, progress=sys.stderr):
        self.build = Path(build)
        self.cache = cachemod.Cache(self.build / "cache")
        self.models = Path(models)
        self.subsets = modelsmod.Store(self.models, self.build / "models")
        self.workers = workers
        self.offline = offline
        self.progress = progress
        self.simulated = 0
        self.cached = 0
        # ngspice seconds of the decks simulated here, and of every deck used (cached ones at their first run)
        self.seconds = 0.0
        self.used_seconds = 0.0
        self.submitted = 0
        # ngspice seconds of every deck used, by the cell that the label names first, and by cell and stage
        self.used_by_cell = {}
        self.used_by_stage = {}
        self._included = None
        self._pool = None
        self._lock = threading.Lock()

    def included(self):
        """Digests of the model files, read once a run: the kit does not change under a run."""
        with self._lock:
            if self._included is None:
                self._included = [kitmod.file_digest(p) for p in kitmod.include_closure(self.models)]
            return self._included

    def key(self, job):
        # the cell netlist is written beside the deck, so its text stands for its digest
        return cachemod.key_from_digests(job.deck + "\n" + job.netlist + "\n" + measure.METHOD + "\n"
                                         + job.models_digest, self.included())

    def pool_size(self):
        """The workers given, else the cores, as far as free memory holds decks of MAX_DEVICES devices."""
        if self.workers:
            return self.workers
        cores = len(os.sched_getaffinity(0))
        largest = decks.MAX_DEVICES * MEGABYTES_PER_DEVICE + MEGABYTES_PER_RUN
        return max(1, min(cores, int(_available_megabytes() // largest)))

    def _executor(self):
        with self._lock:
            if self._pool is None and self.pool_size() > 1:
                # forkserver: the callers are threads, and forking a threaded process can hang
                self._pool = ProcessPoolExecutor(max_workers=self.pool_size(),
                                                 mp_context=multiprocessing.get_context("forkserver"))
            return self._pool

    def close(self):
        if self._pool is not None:
            self._pool.shutdown()
            self._pool = None

    def _finished(self, entry):
        with self._lock:
            self.simulated += 1
            self.seconds += entry["seconds"]
            line = (f"oxsigma: {self.simulated} decks done, {self.submitted - self.simulated} left, "
                    f"{self.seconds:.0f} core-s so far ({entry['label']}, {entry['seconds']:.1f} s)")
        if self.progress is not None:
            print(line, file=self.progress, flush=True)

    def run(self, jobs, stage="characterise"):
        """Results of every job, in order; cached entries are not simulated again. Callers may be threads."""
        keys = [self.key(job) for job in jobs]
        results = [self.cache.get(key) for key in keys]
        todo = [i for i, result in enumerate(results) if result is None]
        with self._lock:
            self.cached += len(jobs) - len(todo)
        if todo and self.offline:
            missing = ", ".join(jobs[i].label for i in todo[:5])
            raise ngspice.NgspiceError(f"{len(todo)} decks are not in the cache ({missing}) "
                                       "and this step must not simulate")
        if todo:
            with self._lock:
                self.submitted += len(todo)
            pool = self._executor()
            if pool is None:
                for i in todo:
                    results[i] = _simulate(jobs[i], keys[i], str(self.build))
                    self.cache.put(keys[i], results[i])
                    self._finished(results[i])
            else:
                futures = {pool.submit(_simulate, jobs[i], keys[i], str(self.build)): i for i in todo}
                # each deck is cached and reported as it finishes, not in the order it was given
                for future in as_completed(futures):
                    i = futures[future]
                    results[i] = future.result()
                    self.cache.put(keys[i], results[i])
                    self._finished(results[i])
        with self._lock:
            for job, entry in zip(jobs, results):
                cell = job.label.split()[0]
                self.used_by_cell[cell] = self.used_by_cell.get(cell, 0.0) + entry.get("seconds", 0.0)
                self.used_by_stage[(cell, stage)] = self.used_by_stage.get((cell, stage), 0.0) + entry.get("seconds", 0.0)
                self.used_seconds += entry.get("seconds", 0.0)
        return results


class Staged:
    """A runner whose decks count under a stage of their own (oxsigma.between's runs, say)."""

    def __init__(self, runner, stage):
        self.runner = runner
        self.stage = stage

    @property
    def subsets(self):
        return self.runner.subsets

    def run(self, jobs):
        return self.runner.run(jobs, self.stage)


def _simulate(job, key, build):
    folder = Path(build) / "runs" / key[:16]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "cell.sp").write_text(job.netlist)
    if job.models:
        shutil.copyfile(job.models, folder / "models.sp")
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
