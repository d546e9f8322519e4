"""Timed paths of inv_1 and nor2_2: OpenSTA on the committed Liberty against an ngspice transient of the same
netlists, within the specification's 10% for a whole path. The written input pin capacitance is OpenSTA's only
model of each pin, so it shows here most from a slow input."""

import re
import shutil
import subprocess

import pytest

from oxsigma import kit as kitmod
from oxsigma import ngspice

from conftest import ROOT

LIBRARY = ROOT / "liberty" / "tt_025C_1v80.lib"
BOUND = 0.10
STEP = 0.2e-12
VDD = 1.8
# (cell, switching pin, pin tied low) in path order
STAGES = (("inv_1", "A", None), ("nor2_2", "A", "B"), ("inv_1", "A", None), ("nor2_2", "B", "A"))
PORTS = {"inv_1": ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), "nor2_2": ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")}
# (cells, input slew in ns, output load in pF, input edge): the slow end of the index, where a pin capacitance
# that holds too much charge moves a driver's delay the most, and a fast input beside it
CASES = [(cells, slew, load, edge)
         for cells in (2, 3, 4) for slew in (1.5, 0.05) for edge in ("rise", "fall") for load in (0.0005,)]
CASES += [(2, 1.5, 0.002, "rise"), (3, 1.5, 0.002, "rise"), (2, 1.0, 0.0005, "rise"), (3, 1.0, 0.0005, "rise"),
          (2, 0.65, 0.0005, "rise"), (4, 0.01, 0.0005, "rise")]


def verilog(cells):
    lines = ["module path (in, out);", "  input in;", "  output out;"]
    nets = ["in"] + [f"n{k}" for k in range(1, cells)] + ["out"]
    lines += [f"  wire {net};" for net in nets[1:-1]]
    for k, (cell, pin, low) in enumerate(STAGES[:cells]):
        connections = [f".{pin}({nets[k]})", f".Y({nets[k + 1]})"] + ([f".{low}(1'b0)"] if low else [])
        lines.append(f"  sky130_fd_sc_hd__{cell} u{k} ({', '.join(connections)});")
    return "\n".join(lines + ["endmodule", ""])


def sta_script(library, netlist, slew, load, edge):
    return "\n".join([f"read_liberty {library}", f"read_verilog {netlist}", "link_design path",
                      f"set_input_transition {slew} [get_ports in]", f"set_load {load} [get_ports out]",
                      f"report_checks -unconstrained -{edge}_from [get_ports in] -to [get_ports out] -digits 4", ""])


ARRIVAL = re.compile(r"^\s*(-?[0-9.]+)\s+data arrival time\s*$")


def arrival(report):
    """The path's data arrival time (ns) from OpenSTA's report_checks; none, or two, is an error."""
    found = [float(match.group(1)) for line in report.splitlines() if (match := ARRIVAL.match(line))]
    if len(found) != 1:
        raise ValueError(f"the report holds {len(found)} data arrival times, not one:\n{report}")
    return found[0]


def opensta(tmp_path, cells, slew, load, edge):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH; the timed path cannot be timed")
    (tmp_path / "path.v").write_text(verilog(cells))
    (tmp_path / "path.tcl").write_text(sta_script(LIBRARY, tmp_path / "path.v", slew, load, edge))
    done = subprocess.run(["sta", "-no_init", "-exit", str(tmp_path / "path.tcl")], capture_output=True, text=True,
                          cwd=tmp_path)
    report = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"warning|error", report, re.I):
        raise AssertionError(f"OpenSTA did not time the path cleanly:\n{report}")
    return arrival(report)


def output_edge(cells, edge):
    # every stage inverts
    return edge if cells % 2 == 0 else {"rise": "fall", "fall": "rise"}[edge]


def spice_deck(kit, cells, slew, load, edge):
    ramp = slew * 1e-9 / 0.6
    start = 0.1e-9
    low, high = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    nets = ["in"] + [f"n{k}" for k in range(1, cells)] + ["out"]
    lines = [f"* timed path of {cells} cells, {edge} input of {slew} ns, {load} pF", f'.lib "{kit.models}" tt',
             ".include cells.sp", ".option temp=25", f"vdd vpwr 0 {VDD}",
             f"vin in 0 pwl(0 {low} {start:.6e} {low} {start + ramp:.6e} {high} 1 {high})"]
    for k, (cell, pin, tied) in enumerate(STAGES[:cells]):
        level = {pin: nets[k], "Y": nets[k + 1], "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
        if tied:
            level[tied] = "0"
        lines.append(f"x{k} {' '.join(level[port] for port in PORTS[cell])} sky130_fd_sc_hd__{cell}")
    lines += [f"cload out 0 {load * 1e-12:.6e}", ".control",
              f"tran {STEP:.3e} {start + ramp + 3e-9:.6e} 0 {STEP:.3e}",
              f"meas tran path trig v(in) val={VDD / 2} {edge}=1 targ v(out) val={VDD / 2} "
              f"{output_edge(cells, edge)}=1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transistor_level(kit, tmp_path, cells, slew, load, edge):
    run = tmp_path / "spice"
    run.mkdir()
    (run / "cells.sp").write_text("\n".join(kitmod.cell_subckt(kit, kit.full_name(c)) for c in ("inv_1", "nor2_2")))
    result = ngspice.run(spice_deck(kit, cells, slew, load, edge), run, expected=["path"])
    if result.failed or "path" not in result.values:
        raise AssertionError(f"ngspice measured no path delay ({result.failed})")
    return result.values["path"] * 1e9


@pytest.mark.parametrize("cells, slew, load, edge", CASES)
def test_a_timed_path_is_within_its_bound_of_ngspice(kit, tmp_path, needs_ngspice, cells, slew, load, edge):
    timed = opensta(tmp_path, cells, slew, load, edge)
    simulated = transistor_level(kit, tmp_path, cells, slew, load, edge)
    error = timed / simulated - 1
    assert abs(error) <= BOUND, (f"{cells} cells, {slew} ns {edge} input, {load} pF: OpenSTA {timed * 1e3:.2f} ps, "
                                 f"ngspice {simulated * 1e3:.2f} ps, error {error:+.1%}")


def test_the_arrival_reader_takes_the_one_arrival_line():
    assert arrival("  0.1631   data arrival time\n") == pytest.approx(0.1631)


@pytest.mark.parametrize("report", ["", "  data arrival time\n", "  0.1 data arrival time\n  0.2 data arrival time\n",
                                    "  0.1x   data arrival time\n"])
def test_a_report_without_one_arrival_fails(report):
    with pytest.raises(ValueError):
        arrival(report)


def test_the_ramp_and_the_edges_of_the_deck(kit):
    deck = spice_deck(kit, 3, 1.5, 0.0005, "rise")
    # an ideal ramp whose 20-80% time is the slew runs 0-100% in slew / 0.6
    assert "pwl(0 0.0 1.000000e-10 0.0 2.600000e-09 1.8 1 1.8)" in deck
    assert "rise=1 targ v(out) val=0.9 fall=1" in deck
    assert "x1 n1 0 0 0 vpwr vpwr n2 sky130_fd_sc_hd__nor2_2" in deck
