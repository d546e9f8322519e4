"""Crossings measured from raw files, against waveforms whose crossing times are known."""

import math

import numpy as np
import pytest

from oxsigma import measure, ngspice

RC = 1e-9
STEP = 0.02e-9

RC_DECK = f"""* RC charge and discharge for the crossing measurement
v1 a 0 pulse(0 1 0 1p 1p 10n 40n)
r1 a b 1k
c1 b 0 1p
.control
set filetype=binary
tran {STEP:g} 20n 0 {STEP:g}
write rc.raw
.endc
.end
"""


@pytest.fixture(scope="module")
def rc_wave(tmp_path_factory, needs_ngspice):
    folder = tmp_path_factory.mktemp("rc")
    ngspice.run(RC_DECK, folder)
    return folder, measure.read_raw(folder / "rc.raw")


def test_an_rc_crossing_agrees_with_the_hand_calculation(rc_wave):
    _, wave = rc_wave
    time, values = wave["time"], wave["v(b)"]
    # v = 1 - exp(-t / RC) crosses 0.5 at RC ln 2 and 0.8 at RC ln 5
    cubic = measure.crossing_time(time, values, 0.5, "rise", 0.0)
    assert cubic == pytest.approx(RC * math.log(2), rel=2e-3)
    rise = measure.crossing_time(time, values, 0.8, "rise", 0.0) - measure.crossing_time(time, values, 0.2, "rise", 0.0)
    assert rise == pytest.approx(RC * math.log(4), rel=5e-3)
    # the discharge after 10 ns falls through 0.5 one RC ln 2 later
    fall = measure.crossing_time(time, values, 0.5, "fall", 5e-9)
    assert fall - 10e-9 == pytest.approx(RC * math.log(2), rel=5e-3)


def test_the_cubic_beats_the_line_between_coarse_samples():
    time = np.linspace(0.0, 10.0, 11)
    values = 1 - np.exp(-time / 3.0)
    exact = 3.0 * math.log(2)
    cubic = measure.crossing_time(time, values, 0.5, "rise", 0.0)
    i = int(np.searchsorted(values, 0.5))
    line = time[i - 1] + (0.5 - values[i - 1]) / (values[i] - values[i - 1]) * (time[i] - time[i - 1])
    assert abs(cubic - exact) < abs(line - exact) / 10


@pytest.mark.parametrize("direction, level, expected", [("rise", 0.5, 1.5), ("fall", 0.5, 5.5)])
def test_the_direction_picks_its_own_crossing(direction, level, expected):
    time = np.arange(0.0, 10.0, 0.25)
    values = np.interp(time, [0, 1, 2, 5, 6, 10], [0, 0, 1, 1, 0, 0])
    assert measure.crossing_time(time, values, level, direction, 0.0) == pytest.approx(expected, abs=1e-9)


def test_a_crossing_before_the_start_or_none_at_all_is_not_found():
    time = np.arange(0.0, 10.0, 0.25)
    values = np.interp(time, [0, 1, 2, 10], [0, 0, 1, 1])
    assert measure.crossing_time(time, values, 0.5, "rise", 3.0) is None
    assert measure.crossing_time(time, values, 0.5, "fall", 0.0) is None


def test_a_transition_not_found_is_a_failed_measure(rc_wave, tmp_path):
    folder, _ = rc_wave
    raw = (folder / "rc.raw").read_bytes()
    (tmp_path / "rc.raw").write_bytes(raw)
    found, failed = measure.measure(tmp_path, [
        measure.Crossing("half", "rc.raw", "v(b)", 0.5, "rise", 0.0),
        measure.Transition("slew", "rc.raw", "v(b)", 0.2, 0.8, "rise", 0.0),
        measure.Crossing("never", "rc.raw", "v(b)", 1.5, "rise", 0.0)])
    assert set(found) == {"half", "slew"} and failed == ["never"]
    assert not (tmp_path / "rc.raw").exists()


def test_a_missing_or_garbled_raw_file_fails(rc_wave, tmp_path):
    folder, _ = rc_wave
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "none.raw")
    (tmp_path / "text.raw").write_text("Title: not binary\nVariables:\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "text.raw")
    raw = (folder / "rc.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(raw[:len(raw) // 2])
    with pytest.raises(measure.MeasureError, match="fewer than"):
        measure.read_raw(tmp_path / "short.raw")
    (tmp_path / "rc.raw").write_bytes(raw)
    with pytest.raises(measure.MeasureError, match="no vector"):
        measure.measure(tmp_path, [measure.Crossing("x", "rc.raw", "v(zz)", 0.5, "rise", 0.0)])
