"""Batch ngspice runs and the parsing of what they print."""

import functools
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

STARTUP = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class NgspiceError(RuntimeError):
    pass


@functools.lru_cache(maxsize=None)
def version():
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    run = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    for line in run.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* \n")
    raise NgspiceError(f"cannot read the ngspice version from: {run.stdout!r}")


@dataclass
class Result:
    values: dict = field(default_factory=dict)
    failed: list = field(default_factory=list)
    probes: dict = field(default_factory=dict)


_VALUE = re.compile(r"^(\w+)\s+=\s+([-+0-9.eE]+)")
_PROBE = re.compile(r"^@([\w.]+)\[(\w+)\]\s+=\s+([-+0-9.eE]+)\s*$")
_PROBE_NAME = re.compile(r"^@([\w.]+)\[(\w+)\]")
_MEAS_FAIL = re.compile(r"^\s*meas\s+\w+\s+(\w+)\s.*failed!", re.I)
_HARD = re.compile(r"(^error|^\s*error:|timestep too small|singular matrix|no such vector|"
                   r"unknown subckt|could not find|aborted|fatal)", re.I)


def parse_output(text, expected=None):
    """Measured values, failed measures and device probes from ngspice's output.

    A failed `meas` makes a failed sample; every other error voids the run. A
    device probe whose value cannot be read is kept as None, so that its sample fails.
    With `expected`, a name that is neither measured nor reported failed is an error.
    """
    result = Result()
    errors = []
    lines = text.splitlines()
    for number, line in enumerate(lines):
        probe = _PROBE.match(line)
        if probe:
            try:
                result.probes[f"{probe.group(1)}[{probe.group(2)}]"] = float(probe.group(3))
            except ValueError:
                result.probes[f"{probe.group(1)}[{probe.group(2)}]"] = None
            continue
        named = _PROBE_NAME.match(line)
        if named:
            result.probes[f"{named.group(1)}[{named.group(2)}]"] = None
            continue
        value = _VALUE.match(line)
        if value:
            result.values[value.group(1)] = float(value.group(2))
            continue
        failed = _MEAS_FAIL.match(line)
        if failed:
            result.failed.append(failed.group(1))
            continue
        if line.startswith("Error: measure"):
            # its 'failed!' line follows
            continue
        if _HARD.search(line):
            errors.append(f"line {number + 1}: {line.strip()}")
    if errors:
        raise NgspiceError("ngspice reported errors:\n" + "\n".join(errors[:10]))
    if expected is not None:
        missing = [name for name in expected if name not in result.values and name not in result.failed]
        if missing:
            raise NgspiceError(f"ngspice printed no value and no failure for {len(missing)} measures, "
                               f"first {missing[:5]}")
    return result


def run(deck_text, folder, expected=None):
    """Run one deck in its own folder with the project's start-up file."""
    folder = Path(folder)
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(STARTUP)
    (folder / "deck.sp").write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=_environment(folder))
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise NgspiceError(f"ngspice exited {done.returncode} on {folder}/deck.sp; see ngspice.log")
    return parse_output(done.stdout + "\n" + done.stderr, expected)


def _environment(folder):
    environment = dict(os.environ)
    # ngspice reads .spiceinit from HOME as well as from the current folder
    environment["HOME"] = str(folder)
    return environment
