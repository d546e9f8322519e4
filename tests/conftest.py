import os
import shutil
from pathlib import Path

import pytest

from oxsigma import kit as kitmod

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def kit():
    return kitmod.open_kit("sky130hd")


@pytest.fixture(scope="session")
def corner(kit):
    return kitmod.corner("tt_025C_1v80", kit)


@pytest.fixture(scope="session")
def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; these tests simulate and cannot run without it")
    os.environ.setdefault("OMP_NUM_THREADS", "1")
