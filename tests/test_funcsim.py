"""Functional check after extraction (SPEC S-6.4): ngspice on the extracted cell = Verilog model."""
from __future__ import annotations

import tomllib

import pytest

from erla import build, damage, funcsim
from erla import verilog as vmod
from erla.spec import ROOT

CASES = tomllib.loads((ROOT / "tests" / "cases" / "damaged_views.toml").read_text())
CORNERS = ["tt", "slow"]


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    """Every ERLA cell checked at tt and slow from source (GDS -> Magic -> ngspice vs Icarus)."""
    root = tmp_path_factory.mktemp("funcsim")
    return {(n, c): funcsim.run(n, c, run_dir=root / n / c) for n in build.cell_names() for c in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_every_cell_matches_its_model(results, corner):
    for name in build.cell_names():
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
@pytest.mark.parametrize("case", CASES["funcsim_netlist"]["cases"], ids=lambda c: "-".join(map(str, c.values())))
def test_damaged_netlist_fails(extracted, tmp_path, corner, case):
    cell = CASES["funcsim_netlist"]["cell"]
    args = {k: v for k, v in case.items() if k != "op"}
    bad = tmp_path / "damaged.spice"
    bad.write_text(funcsim.damaged(extracted[corner].read_text(), cell, case["op"], **args))
    r = funcsim.run(cell, corner, netlist=bad, run_dir=tmp_path / "run")
    assert not r.ok
    assert r.spice, r.problems          # it failed on the comparison, not on a crash


def test_damaged_model_fails(extracted, tmp_path):
    """The expected values come from simulating the Verilog model: break it and the check fails."""
    c = CASES["funcsim_model"]
    text = vmod.VERILOG_PATH.read_text()
    assert c["replace"][0] in text
    model = tmp_path / "damaged.v"
    model.write_text(text.replace(*c["replace"]))
    r = funcsim.run(c["cell"], "tt", netlist=extracted["tt"], run_dir=tmp_path / "run", model=model)
    assert not r.ok and len(r.problems) == funcsim.N_VECTORS


@pytest.mark.parametrize("case", CASES["funcsim_layout"]["cases"])
def test_damaged_layout_fails(tmp_path, case):
    cell = damage.recipes()[case]["cell"]
    gds = damage.make(case, tmp_path / f"{case}.gds")
    r = funcsim.run(cell, "tt", gds=gds, run_dir=tmp_path / "run")
    assert not r.ok, case


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_logic_levels_fail_just_past_their_limits(vdd):
    """A sample is 1 at or above HIGH·VDD, 0 at or below LOW·VDD, and a failure in between:
    1 mV inside each limit fails, the limit itself passes."""
    hi, lo = funcsim.HIGH * vdd, funcsim.LOW * vdd
    assert funcsim.bit(hi, vdd) == "1" and funcsim.bit(hi - 1e-3, vdd) == "x"
    assert funcsim.bit(lo, vdd) == "0" and funcsim.bit(lo + 1e-3, vdd) == "x"
