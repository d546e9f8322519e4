"""The runner prints one line per finished deck: decks done and left, and core-seconds so far."""

import io

import pytest

from oxsigma import jobs


def test_one_progress_line_per_finished_deck(tmp_path, kit, monkeypatch):
    seconds = iter([2.5, 4.0, 1.5])

    def fake(job, key, build):
        return {"label": job.label, "values": {}, "failed": [], "probes": {}, "seconds": next(seconds)}

    monkeypatch.setattr(jobs, "_simulate", fake)
    stream = io.StringIO()
    runner = jobs.Runner(tmp_path, kit.models, workers=1, progress=stream)
    decks = [jobs.Job(f"sky130_fd_sc_hd__inv_1 deck {k}", f"* deck {k}\n.end\n", "", [], 2) for k in range(3)]
    runner.run(decks)
    lines = stream.getvalue().splitlines()
    assert lines == [
        "oxsigma: 1 decks done, 2 left, 2 core-s so far (sky130_fd_sc_hd__inv_1 deck 0, 2.5 s)",
        "oxsigma: 2 decks done, 1 left, 6 core-s so far (sky130_fd_sc_hd__inv_1 deck 1, 4.0 s)",
        "oxsigma: 3 decks done, 0 left, 8 core-s so far (sky130_fd_sc_hd__inv_1 deck 2, 1.5 s)"]
    assert runner.used_by_cell == {"sky130_fd_sc_hd__inv_1": pytest.approx(8.0)}
    # a second run of the same decks comes from the cache and prints nothing
    runner.run(decks)
    assert len(stream.getvalue().splitlines()) == 3
    assert runner.cached == 3
