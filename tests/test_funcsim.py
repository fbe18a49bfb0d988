"""Functional check after extraction (SPEC S-6.4): ngspice on the extracted cell = Verilog model."""
from __future__ import annotations

import re
import tomllib

import pytest

import damage
import netlist_damage
from erla import build, funcsim
from erla import verilog as vmod
from erla.spec import ROOT

CASES = tomllib.loads((ROOT / "tests" / "cases" / "damaged_views.toml").read_text())
CORNERS = ["tt", "slow"]
LAYOUT_CASES = [c for c, r in damage.recipes().items() if "function" in r.get("reason", {})]
WRONG = re.compile(r"^vector (\d+) \{.*\} \(t = [^)]+\): (\w+) extracted = -?[\d.]+ V \(([01x])\), "
                   r"Verilog model = ([01])$")


def assert_named_catch(r: funcsim.FuncResult, reason: str) -> None:
    """The check ran to the end (every vector simulated on both sides) and failed on the
    comparison: every problem is a wrong value at a named vector, as the samples say, and one
    of them is the expected `reason`. A crash or an empty result fails here."""
    assert len(r.spice) == len(r.verilog) == len(r.vectors) == funcsim.N_VECTORS, r.problems
    assert r.problems, "no wrong value reported"
    for p in r.problems:
        m = WRONG.match(p)
        assert m, f"not a wrong logic value: {p}"
        k, out, got, want = int(m[1]), m[2], m[3], m[4]
        assert r.spice[k][out] == got != want == r.verilog[k][out], p
    assert damage.reported("\n".join(r.problems), reason), (reason, r.problems)


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    """Every ERLA cell checked at tt and slow from source (GDS -> Magic -> ngspice vs Icarus)."""
    root = tmp_path_factory.mktemp("funcsim")
    return {(n, c): funcsim.run(n, c, run_dir=root / n / c) for n in build.combinational_cells() for c in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_every_cell_matches_its_model(results, corner):
    for name in build.combinational_cells():
        r = results[(name, corner)]
        assert r.ok, r.problems
        outs = build.definition(name)["outputs"]
        assert len(r.vectors) == funcsim.N_VECTORS
        assert len(r.verilog) == len(r.spice) == funcsim.N_VECTORS
        # the model was simulated: every sample came back from vvp as a defined level
        assert all(s[o] in "01" for s in r.verilog for o in outs)


def test_stimulus_is_fixed_and_toggles():
    d = build.definition("erla_inv_1")
    a = funcsim.stimulus(d["inputs"])
    assert a == funcsim.stimulus(d["inputs"], funcsim.SEED)
    for p in d["inputs"]:
        vals = [v[p] for v in a]
        assert set(vals) == {0, 1}


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The extracted netlists of the damage cell at both corners."""
    from erla import extract
    cell = CASES["funcsim_netlist"]["cell"]
    root = tmp_path_factory.mktemp("extract")
    gds = build.build_gds(cell, root / f"{cell}.gds")
    return {c: extract.extract(gds, cell, c, root / c) for c in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("case", CASES["funcsim_netlist"]["cases"],
                         ids=lambda c: "-".join(str(v) for k, v in c.items() if k != "reason"))
def test_damaged_netlist_fails(extracted, tmp_path, corner, case):
    cell = CASES["funcsim_netlist"]["cell"]
    args = {k: v for k, v in case.items() if k not in ("op", "reason")}
    bad = tmp_path / "damaged.spice"
    bad.write_text(netlist_damage.damaged(extracted[corner].read_text(), cell, case["op"], **args))
    r = funcsim.run(cell, corner, netlist=bad, run_dir=tmp_path / "run")
    assert_named_catch(r, case["reason"])


def test_damaged_model_fails(extracted, tmp_path):
    """The expected values come from simulating the Verilog model: break it and the check fails."""
    c = CASES["funcsim_model"]
    text = vmod.VERILOG_PATH.read_text()
    assert c["replace"][0] in text
    model = tmp_path / "damaged.v"
    model.write_text(text.replace(*c["replace"]))
    r = funcsim.run(c["cell"], "tt", netlist=extracted["tt"], run_dir=tmp_path / "run", model=model)
    assert_named_catch(r, c["reason"])
    assert len(r.problems) == funcsim.N_VECTORS


@pytest.mark.parametrize("case", LAYOUT_CASES)
def test_damaged_layout_fails(tmp_path, case):
    """The damaged layouts of tests/cases/damaged_layout.toml with a `function` reason."""
    rec = damage.recipes()[case]
    gds = damage.make(case, tmp_path / f"{case}.gds")
    r = funcsim.run(rec["cell"], "tt", gds=gds, run_dir=tmp_path / "run")
    assert_named_catch(r, rec["reason"]["function"])


def test_a_crash_is_not_a_catch(tmp_path):
    """A netlist ngspice cannot run (a device of an unknown model) fails the check with an
    error, which the damaged-copy tests do not accept as a catch."""
    bad = tmp_path / "broken.spice"
    bad.write_text(".subckt erla_inv_1 A Y VDD VSS\nXM1 Y A VSS VSS no_such_model w=1u l=0.13u\n.ends\n")
    r = funcsim.run("erla_inv_1", "tt", netlist=bad, run_dir=tmp_path / "run")
    assert not r.ok and not r.spice and r.problems[0].startswith("SpiceError"), r.problems
    with pytest.raises(AssertionError):
        assert_named_catch(r, "Verilog model =")


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_logic_levels_fail_just_past_their_limits(vdd):
    """A sample is 1 at or above HIGH·VDD, 0 at or below LOW·VDD, and a failure in between:
    1 mV inside each limit fails, the limit itself passes."""
    hi, lo = funcsim.HIGH * vdd, funcsim.LOW * vdd
    assert funcsim.bit(hi, vdd) == "1" and funcsim.bit(hi - 1e-3, vdd) == "x"
    assert funcsim.bit(lo, vdd) == "0" and funcsim.bit(lo + 1e-3, vdd) == "x"
