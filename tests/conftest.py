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


def passing_moments(rows):
    """Moment rows within their bound for every table that `rows` compare, as a report since the moment check
    holds them."""
    tables = sorted({(row["edge"], row["quantity"]) for row in rows})
    return [{"edge": edge, "quantity": quantity, "moment": moment, "estimate": 0.0101, "raw": 0.0100,
             "raw_error": 0.001, "estimate_error": 0.0005, "bound": 0.0034, "within": True, "resolves": False,
             "raw_samples": 2000} for edge, quantity in tables for moment in ("mean_shift", "skewness")]
