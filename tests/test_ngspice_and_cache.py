import json

import pytest

from oxsigma import cache as cachemod
from oxsigma import ngspice

GOOD = """
p0_c1_0             =  3.026687e-11
p0_t1_0             =  4.486669e-12 targ=  3.2e-11 trig=  2.7e-11
Error: measure  p0_c2_0  when(WHEN) : out of interval
 meas tran p0_c2_0 when v(y0)=0.9 rise=1 failed!
@m.x0.x0.msky130_fd_pr__nfet_01v8[delvto] = -3.24029e-02
"""


def test_values_failures_and_probes_are_read():
    result = ngspice.parse_output(GOOD, expected=["p0_c1_0", "p0_t1_0", "p0_c2_0"])
    assert result.values == {"p0_c1_0": 3.026687e-11, "p0_t1_0": 4.486669e-12}
    assert result.failed == ["p0_c2_0"]
    assert result.probes == {"m.x0.x0.msky130_fd_pr__nfet_01v8[delvto]": -3.24029e-02}


def test_a_missing_measurement_fails():
    with pytest.raises(ngspice.NgspiceError, match="no value and no failure"):
        ngspice.parse_output(GOOD, expected=["p0_c1_0", "p0_t2_0"])


@pytest.mark.parametrize("line", ["Error: unknown subckt: x0 in out sky130_fd_sc_hd__inv_9",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-10",
                                  "Error on line 12: garbled"])
def test_an_ngspice_error_voids_the_run(line):
    with pytest.raises(ngspice.NgspiceError):
        ngspice.parse_output(GOOD + line + "\n")


def test_cache_key_follows_the_deck_and_every_included_file(tmp_path):
    included = tmp_path / "models.spice"
    included.write_text("* models\n.param a=1\n")
    other = tmp_path / "cell.sp"
    other.write_text(".subckt x a b\n.ends\n")
    first = cachemod.key("deck", [included, other])
    assert cachemod.key("deck", [included, other]) == first
    assert cachemod.key("deck ", [included, other]) != first
    included.write_text("* models\n.param a=2\n")
    assert cachemod.key("deck", [included, other]) != first


def test_a_garbled_cache_entry_fails(tmp_path):
    store = cachemod.Cache(tmp_path)
    store.put("ab" * 32, {"values": {}, "failed": [], "probes": {}})
    assert store.get("ab" * 32) == {"values": {}, "failed": [], "probes": {}}
    store.path("cd" * 32).parent.mkdir(parents=True, exist_ok=True)
    store.path("cd" * 32).write_text("{not json")
    with pytest.raises(cachemod.CacheError):
        store.get("cd" * 32)
    store.path("ef" * 32).parent.mkdir(parents=True, exist_ok=True)
    store.path("ef" * 32).write_text(json.dumps({"values": {}}))
    with pytest.raises(cachemod.CacheError):
        store.get("ef" * 32)
