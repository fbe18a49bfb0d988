"""OpenSTA reads both ERLA Liberty files without a warning (issue 2 item 9), and the check
would see one: a Liberty with an undefined template is flagged.

Flip-flops (issue 7 item 3): a Liberty holding erla_tgff_1 is read without a warning, and
OpenSTA times it as the Verilog model's specify block says: at CLK slew = D slew = figure_slew
and Q load = figure_load, its CLK->Q delays, setup and hold (D rising and falling) and minimum
pulse widths (high and low) are the numbers erla.verilog writes. The Liberty is the committed one
once the characterizer has written the cell into lib/; until then the committed one plus the
synthetic flip-flop of tests/synthetic_ff.py (MADE-UP numbers) written to tmp_path.
"""
from __future__ import annotations

import re
import subprocess

import pytest

from erla import build, kit, liberty, spec
from erla import verilog as vmod
from erla.spec import ROOT, corner, corners
from synthetic_ff import FF, ff_liberty


def sta_run(tcl_text: str, tmp_path, name: str = "run.tcl") -> str:
    tcl = tmp_path / name
    tcl.write_text(tcl_text)
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], env=kit.env(),
                       capture_output=True, text=True, timeout=120)
    return p.stdout + p.stderr


def sta_read(lib, tmp_path) -> str:
    return sta_run(f"read_liberty {lib}\nputs \"cells: [llength [get_lib_cells */*]]\"\n", tmp_path, "read.tcl")


@pytest.mark.parametrize("name", corners())
def test_opensta_reads_our_liberty_without_warnings(name, tmp_path):
    out = sta_read(ROOT / "lib" / corner(name)["lib"], tmp_path)
    assert "cells: " in out and "cells: 0" not in out, out
    assert "Warning" not in out and "Error" not in out, out


def test_the_check_sees_a_warning(tmp_path):
    text = (ROOT / "lib" / corner("tt")["lib"]).read_text()
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace("TIMING_DELAY_7x7ds1", "TIMING_DELAY_NOSUCH", 1))
    out = sta_read(bad, tmp_path)
    assert "Warning" in out or "Error" in out, out


# ----------------------------------------------------------------------------- flip-flops
@pytest.mark.parametrize("name", corners())
def test_opensta_reads_a_flipflop_liberty_without_warnings(name, tmp_path):
    lib = ff_liberty(name, tmp_path)
    out = sta_read(lib, tmp_path)
    n = len(liberty.parse(lib.read_text()).sub("cell"))
    assert f"cells: {n}" in out and n >= 3, out
    assert "Warning" not in out and "Error" not in out, out


def _sta_timing(lib, tmp_path, high: float) -> str:
    """OpenSTA's reports for one flip-flop between ports (d -> D, clk -> CLK, Q -> q): every
    input and the clock at figure_slew, q loaded by figure_load x drive, the clock high for
    `high` ns of a 2 ns period (the shorter phase is the pulse-width check reported)."""
    c = spec.conventions()
    slew = c["figure_slew"]
    _, load = vmod.figure_point(FF, build.definition(FF))
    (tmp_path / "top.v").write_text(f"module top (clk, d, q);\n  input clk, d; output q;\n"
                                    f"  {FF} f1 (.CLK(clk), .D(d), .Q(q));\nendmodule\n")
    r = "-digits 6"
    return sta_run(f"""read_liberty {lib}
read_verilog {tmp_path / 'top.v'}
link_design top
create_clock -name clk -period 2 -waveform {{0 {high}}} [get_ports clk]
set_input_transition {slew} [all_inputs]
set_clock_transition {slew} [get_clocks clk]
set_input_delay 0 -clock clk [get_ports d]
set_output_delay 0 -clock clk [get_ports q]
set_load {load} [get_ports q]
report_checks -path_delay max -rise_to [get_pins f1/D] {r}
report_checks -path_delay max -fall_to [get_pins f1/D] {r}
report_checks -path_delay min -rise_to [get_pins f1/D] {r}
report_checks -path_delay min -fall_to [get_pins f1/D] {r}
report_checks -path_delay max -from [get_pins f1/CLK] -rise_to [get_ports q] {r}
report_checks -path_delay max -from [get_pins f1/CLK] -fall_to [get_ports q] {r}
report_check_types -min_pulse_width -verbose {r}
""", tmp_path, f"timing_{high}.tcl")


def _sta_numbers(out: str) -> dict:
    """{(specify key, part): value} read from _sta_timing's reports, in their order."""
    # the required time moves by -setup (setup check) and by +hold (hold check)
    setup = [-float(x) for x in re.findall(r"(-?[\d.]+)\s+-?[\d.]+\s+library setup time", out)]
    hold = [float(x) for x in re.findall(r"(-?[\d.]+)\s+-?[\d.]+\s+library hold time", out)]
    q = re.findall(r"(-?[\d.]+)\s+-?[\d.]+\s+([v^]) f1/Q \(", out)
    width = re.findall(r"([\d.]+)\s+required pulse width \((high|low)\)", out)
    assert len(setup) == len(hold) == len(q) == 2 and len(width) == 1, out
    sh = lambda e: ("$setuphold", "posedge", "CLK", e, "D")       # noqa: E731
    path = ("path", "posedge", "CLK", "Q", "D", "")
    edge = {"high": "posedge", "low": "negedge"}
    return {(sh("posedge"), "setup"): setup[0], (sh("negedge"), "setup"): setup[1],
            (sh("posedge"), "hold"): hold[0], (sh("negedge"), "hold"): hold[1],
            (path, {"^": "rise", "v": "fall"}[q[0][1]]): float(q[0][0]),
            (path, {"^": "rise", "v": "fall"}[q[1][1]]): float(q[1][0]),
            (("$width", edge[width[0][1]], "CLK"), "width"): float(width[0][0])}


def _mismatches(libs: dict, lib_path, name: str, tmp_path) -> list[str]:
    """Each number OpenSTA reports off its specify value in corner `name` (both phases of the
    clock, so both pulse widths): '<key> <part>: STA x, Verilog y'."""
    want = vmod.wanted_specify(FF, build.definition(FF), libs)
    got = {}
    for high in (0.3, 1.7):
        out = _sta_timing(lib_path, tmp_path, high)
        assert "Warning" not in out and "Error" not in out, out
        got.update(_sta_numbers(out))
    assert set(got) == {(k, p) for k, parts in want.items() for p in parts}
    return [f"{vmod.describe(k)} {p}: STA {v}, Verilog {vmod.specify_value(want[k][p][name][0])}"
            for (k, p), v in sorted(got.items()) if abs(v - vmod.specify_value(want[k][p][name][0])) > 1e-6]


@pytest.mark.parametrize("name", corners())
def test_opensta_times_the_flipflop_as_the_verilog_model(name, tmp_path):
    """CLK->Q rise and fall, setup and hold for D rising and falling, high and low pulse width:
    OpenSTA's numbers (6 decimals) are the Verilog model's for that corner."""
    paths = {c: ff_liberty(c, tmp_path) for c in corners()}
    libs = {c: liberty.parse(p.read_text()) for c, p in paths.items()}
    assert _mismatches(libs, paths[name], name, tmp_path) == []


def test_sta_timing_sees_setup_swapped_with_hold(tmp_path):
    """The comparison above can fail: a Liberty with setup and hold swapped gives OpenSTA setup
    and hold numbers that differ from the Verilog model's (made from the unswapped Liberty)."""
    paths = {c: ff_liberty(c, tmp_path) for c in corners()}
    libs = {c: liberty.parse(p.read_text()) for c, p in paths.items()}
    text = paths["tt"].read_text()
    swapped = re.sub(r"setup_rising|hold_rising", lambda m: {"setup_rising": "hold_rising",
                                                             "hold_rising": "setup_rising"}[m.group(0)], text)
    bad = tmp_path / "swapped.lib"
    bad.write_text(swapped)
    got = _mismatches(libs, bad, "tt", tmp_path)
    assert sorted({line.split(":")[0] for line in got}) == [
        "$setuphold (posedge CLK, negedge D) hold", "$setuphold (posedge CLK, negedge D) setup",
        "$setuphold (posedge CLK, posedge D) hold", "$setuphold (posedge CLK, posedge D) setup"], got
