"""CI's own job control: the tests that run beside the main job never outlive a failed run."""

import os
import shutil
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def _stub(path, text):
    path.write_text("#!/usr/bin/env bash\n" + text)
    path.chmod(0o755)


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    # a zombie has ended and waits to be reaped
    try:
        return Path(f"/proc/{pid}/stat").read_text().split(") ")[1].split()[0] != "Z"
    except OSError:
        return False


def test_a_failed_characterisation_leaves_no_process_of_the_test_job(tmp_path):
    # a copy of .ci/run in a tree whose characterisation fails once the tests have started; the tests start a
    # process of their own and then wait, as pytest waits on its ngspice runs
    tree = tmp_path / "tree"
    (tree / ".ci").mkdir(parents=True)
    shutil.copy(ROOT / ".ci" / "run", tree / ".ci" / "run")
    (tree / "scripts").mkdir()
    pids = tree / "build" / "test-pids"
    _stub(tree / "scripts" / "setup", "exit 0\n")
    _stub(tree / "scripts" / "test", f"sleep 300 &\necho \"$$ $!\" > {pids}\nwait\n")
    _stub(tree / "scripts" / "characterise",
          f"for n in $(seq 100); do [ -s {pids} ] && break; sleep 0.1; done\necho 'characterise: made to fail'\n"
          "exit 3\n")
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ("apt-get", "ngspice", "sta", "yosys", "signoff", "git"):
        _stub(tools / name, "exit 0\n")
    # the stubs come first; the system's own commands follow
    environment = {"PATH": f"{tools}:/usr/bin:/bin", "HOME": str(tmp_path)}
    done = subprocess.run([str(tree / ".ci" / "run")], cwd=tree, env=environment, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode != 0, done.stdout + done.stderr
    assert "characterise: made to fail" in done.stdout
    assert pids.read_text().split(), "the test job never started"
    started = [int(pid) for pid in pids.read_text().split()]
    deadline = time.monotonic() + 10
    while any(_alive(pid) for pid in started) and time.monotonic() < deadline:
        time.sleep(0.1)
    left = [pid for pid in started if _alive(pid)]
    for pid in left:
        os.kill(pid, 9)
    assert not left, f"processes {left} of the test job outlived .ci/run"
