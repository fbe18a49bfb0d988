"""The flip-flop characterizer (erla.char.seq, issue 7): its search, its capture criterion (SPEC S-5:
CLK->Q pushed out 10 % above settled, or Q fails to capture) just past its limit on both sides,
the pulse-width floor, the flip-flop definitions as data, and the leakage states' Q check.
The committed Liberty against a regeneration: tests/test_char.py; the kit's flip-flop
reproduced: tests/test_calibration.py; every entry re-simulated by a separate bench:
tests/test_indep_seq.py."""
from __future__ import annotations

import pytest

from erla import build, char, extract, spec
from erla.char import leakage, seq

CONV = spec.conventions()


# ---------------------------------------------------------------- the search
@pytest.mark.parametrize("edge", [-0.2537e-9, 0.0, 0.0123e-9, 0.4e-9, 1.7e-9])
@pytest.mark.parametrize("guess", [-0.3e-9, 0.1e-9, 2.0e-9])
def test_search_finds_the_edge_to_1ps(edge, guess):
    x, n = seq.search(lambda v: v >= edge, guess)
    assert edge <= x <= edge + seq.RESOLUTION
    assert n < 40


def test_search_warm_start_costs_few_trials():
    edge = 0.1e-9
    _, cold = seq.search(lambda v: v >= edge, 1.5e-9)
    _, warm = seq.search(lambda v: v >= edge, edge + 3e-12)
    assert warm <= 8 and warm < cold


def test_search_floor():
    assert seq.search(lambda v: True, 0.0, floor=0.3e-9)[0] == 0.3e-9
    x, _ = seq.search(lambda v: v >= 0.45e-9, 0.0, floor=0.3e-9)
    assert 0.45e-9 <= x <= 0.45e-9 + seq.RESOLUTION


def test_search_raises_when_nothing_passes_or_all_pass():
    with pytest.raises(char.CharError, match="no passing value"):
        seq.search(lambda v: False, 0.0)
    with pytest.raises(char.CharError, match="still passing"):
        seq.search(lambda v: True, 0.0)


# ---------------------------------------------------------------- the S-5 criterion, just past
@pytest.mark.parametrize("new", [0, 1])
def test_capture_criterion_just_past_each_side(new):
    vdd, settled = 1.2, 0.3e-9
    rail = vdd if new else 0.0
    limit = (1 + seq.PUSH) * settled
    # the criterion is the spec file's (held to SPEC.md S-5 by tests/test_spec.py), not a copy
    assert seq.PUSH == CONV["constraint_pushout"] and seq.RESOLUTION == round(CONV["constraint_resolution"] * 1e-9, 15)
    assert seq.captures(limit * (1 - 1e-3), rail, settled, new, vdd)
    assert not seq.captures(limit * (1 + 1e-3), rail, settled, new, vdd)     # pushed out: fails
    assert not seq.captures(None, rail, settled, new, vdd)                   # no transition
    off = seq.Q_TOL * vdd
    toward = -1 if new else 1
    assert seq.captures(settled, rail + toward * off * 0.99, settled, new, vdd)
    assert not seq.captures(settled, rail + toward * off * 1.01, settled, new, vdd)   # not at the rail


LINEAR = {"rise": ([0.0, 0.5e-10, 1e-10], [0.0, 0.5, 1.0]), "fall": ([0.0, 0.5e-10, 1e-10], [1.0, 0.5, 0.0])}


def test_pulse_floor_is_one_full_edge():
    """The narrowest pulse tried is one full linear edge of the slew (0-100 % = slew / 0.6); on
    linear edges that is exactly the full-swing pulse."""
    e = seq.Edges(LINEAR, CONV["slew_lower"], CONV["slew_upper"])
    s = 0.5e-9
    assert seq.pulse_floor(s, CONV["slew_lower"], CONV["slew_upper"]) == pytest.approx(s / 0.6, rel=1e-12)
    for a, b in ((e(True, s), e(False, s)), (e(False, s), e(True, s))):
        assert seq.pulse_width(a, b, 1.0) == pytest.approx(s / 0.6, rel=1e-9)


@pytest.mark.parametrize("frac", [0.7, 0.9, 1.0, 1.5])
def test_pulse_has_the_width_asked(frac):
    """A pulse of width w (50 % -> 50 %) drawn as a PWL: its two 50 % crossings are w apart,
    whether it reaches the rail (frac >= 1) or is cut where its edges meet (peak below it)."""
    e = seq.Edges(LINEAR, CONV["slew_lower"], CONV["slew_upper"])
    s = 0.5e-9
    for up in (True, False):
        e1, e2 = e(up, s), e(not up, s)
        w = frac * seq.pulse_width(e1, e2, 1.0)
        a, gap, b = seq.pulse(e1, e2, w)
        t50a = a.crossing(0.5)
        t50b = gap + b.crossing(0.5)
        assert t50b - t50a == pytest.approx(w, rel=1e-6)
        peak = a.v[-1] if up else 1 - a.v[-1]
        assert peak == pytest.approx(min(1.0, 0.5 + 0.5 * frac), abs=1e-6)


def test_warm_start_extrapolates_the_row():
    assert seq.warm_start([], 1.0, 0.1) == 0.1
    assert seq.warm_start([(0.0, 0.2)], 1.0, 0.1) == 0.2
    assert seq.warm_start([(0.0, 0.2), (1.0, 0.1)], 3.0, 0.0) == pytest.approx(-0.1)


# ---------------------------------------------------------------- definitions as data
def test_tgff_definition_from_cell_toml():
    cd = char.cell_def("erla_tgff_1")
    assert char.is_ff(cd)
    assert (cd.clock, cd.data, cd.output, cd.next_state, cd.clocked_on) == ("CLK", "D", "Q", "D", "CLK")
    assert cd.ties == {} and set(cd.inputs) == {"D", "CLK"}
    probes = build.definition("erla_tgff_1")["probes"]
    assert set(cd.nodeset) <= set(probes) | {"Q"}
    nodes = seq.bench_nodes(cd)            # on the bench: internal nodes in the instance, Q its net
    assert "q" in nodes and "xdut.m" in nodes and nodes["xdut.mb"] == "(clk&IQ | !clk&d)"


def test_nodeset_states_are_consistent():
    """In every (CLK, D, IQ) state each inverter pair of the TGFF's nodeset is complementary and
    Q = IQ (the nodeset follows the hand schematic's node roles)."""
    cd = char.cell_def("erla_tgff_1")
    for clk in (0, 1):
        for d in (0, 1):
            for iq in (0, 1):
                v = {n: char.evaluate(f, {"CLK": clk, "D": d, "IQ": iq}) for n, f in cd.nodeset.items()}
                assert v["Q"] == bool(iq) and v["s"] == bool(iq) and v["sb"] != v["s"]
                assert v["mb"] != v["m"] and v["db"] != bool(d) and v["cki"] == bool(clk)
                assert v["mb"] == (bool(iq) if clk else bool(d))


def test_kit_flipflop_definition_ties_reset_high():
    cd = char.cell_def("sg13g2_dfrbpq_1")
    assert cd.ties == {"RESET_B": 1} and cd.output == "Q" and cd.clock == "CLK"


def test_flipflop_without_nodeset_is_refused(tmp_path, monkeypatch):
    d = build.definition("erla_tgff_1")
    d.pop("nodeset")
    with pytest.raises(char.CharError, match="no nodeset"):
        char.cells._ff_def("x", d, "cell.toml", 1)
    d["ff"] = {"clocked_on": "!CLK", "next_state": "D"}
    with pytest.raises(char.CharError, match="rising-edge"):
        char.cells._ff_def("x", d, "cell.toml", 1)


# ---------------------------------------------------------------- leakage: Q checked in each state
@pytest.fixture(scope="module")
def tgff_tt(cell_gds, tmp_path_factory):
    root = tmp_path_factory.mktemp("ffleak")
    net = extract.extract(cell_gds["erla_tgff_1"], "erla_tgff_1", "tt", root / "x")
    x = extract.instance_line("Xdut", net, "erla_tgff_1", {"CLK": "clk", "D": "d", "Q": "q",
                                                           "VDD": "vdd", "VSS": "vss"})
    c = char.Corner.from_spec("tt")
    return {"root": str(root), "netlist": str(net), "xdut": x, "clk": "clk", "data": "d", "out": "q",
            "corner": {"name": "tt", "vdd": c.vdd, "params": c.sim_params()}, "ties": {}}


def _nodeset(cd, swap=False):
    ns = seq.bench_nodes(cd)
    if swap:         # every stored node inverted: the operating point of the other state
        ns = {k: f.replace("IQ", "!IQ") for k, f in ns.items()}
    return ns


@pytest.mark.parametrize("iq", [0, 1])
def test_leakage_state_reads_q_back(tgff_tt, iq):
    cd = char.cell_def("erla_tgff_1")
    r = leakage.ff_leak_job(dict(tgff_tt, kind="ff_leak", state={"clk": 0, "d": 1 - iq}, iq=iq,
                                 nodeset=_nodeset(cd), tag=f"ok{iq}"))
    vdd = tgff_tt["corner"]["vdd"]
    assert abs(r["vq"] - (vdd if iq else 0.0)) < 0.01 * vdd and r["power"] > 0


def test_leakage_state_with_a_wrong_nodeset_is_refused(tgff_tt):
    """A nodeset that stores the other value lands in the other state: Q does not read back
    the state's value, and the run says so (never a leakage figure of the wrong state)."""
    cd = char.cell_def("erla_tgff_1")
    with pytest.raises(char.CharError, match="Q = .* not the stored 1"):
        leakage.ff_leak_job(dict(tgff_tt, kind="ff_leak", state={"clk": 0, "d": 0}, iq=1,
                                 nodeset=_nodeset(cd, swap=True), tag="bad"))


# ---------------------------------------------------------------- the committed tables make sense
@pytest.fixture(scope="module", params=spec.corners())
def ff_lib(request):
    from erla import liberty
    return request.param, liberty.flat(liberty.read(spec.ROOT / "lib" / spec.corner(request.param)["lib"],
                                                    cells=["erla_tgff_1"]))


def test_switching_costs_more_than_clocking(ff_lib):
    """Q's internal energy (the CLK edge that switches Q) exceeds the CLK pin's energy of the same
    edge with Q held, at every CLK slew (the figure load's column), and every energy is positive."""
    _, f = ff_lib
    j = list(f["erla_tgff_1/Q/internal_power[CLK]/rise_power/index_2"]).index(CONV["figure_load"])
    for edge in ("rise_power", "fall_power"):
        q = f[f"erla_tgff_1/Q/internal_power[CLK]/{edge}"][:, j]
        for when in ("D&Q", "!D&!Q"):
            ck = f[f"erla_tgff_1/CLK/internal_power[,{when}]/{edge}"][0]
            assert (ck > 0).all() and (q > ck).all(), (edge, when, q, ck)
    for when in ("CLK", "!CLK"):
        for edge in ("rise_power", "fall_power"):
            assert (f[f"erla_tgff_1/D/internal_power[,{when}]/{edge}"] > 0).all()
    # D moving while the master is transparent (CLK low) costs more than while it holds
    assert (f["erla_tgff_1/D/internal_power[,!CLK]/rise_power"] > f["erla_tgff_1/D/internal_power[,CLK]/rise_power"]).all()


def test_clk_to_q_grows_with_slew_and_load(ff_lib):
    _, f = ff_lib
    for g in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        t = f[f"erla_tgff_1/Q/timing[CLK,rising_edge]/{g}"]
        assert (t[:, 1:] > t[:, :-1]).all(), g          # more load: slower
        if g.startswith("cell_"):                        # slowest clock: later than the fastest
            assert (t[-1] > t[0]).all(), g               # (Q's transition is the output stage's own)


def test_setup_plus_hold_is_a_positive_window(ff_lib):
    """At every (D slew, CLK slew) point the setup + hold window of each D edge is positive (a
    negative window would mean the flip-flop captures a D that never stood at the edge)."""
    _, f = ff_lib
    for g in ("rise_constraint", "fall_constraint"):
        s = f[f"erla_tgff_1/D/timing[CLK,setup_rising]/{g}"]
        h = f[f"erla_tgff_1/D/timing[CLK,hold_rising]/{g}"]
        assert (s + h > 0).all(), (g, s + h)


def test_min_pulse_width_not_under_the_floor(ff_lib):
    """No min_pulse_width entry is narrower than one full edge of its slew (seq.pulse_floor), and
    it grows with the slew."""
    _, f = ff_lib
    for g in ("rise_constraint", "fall_constraint"):
        v = f[f"erla_tgff_1/CLK/timing[CLK,min_pulse_width]/{g}"][0]
        floor = [seq.pulse_floor(x, CONV["slew_lower"], CONV["slew_upper"]) for x in CONV["constraint_slews"]]
        assert (v[1:] > v[:-1]).all() and all(a >= b - 1e-9 for a, b in zip(v, floor)), (g, v)
