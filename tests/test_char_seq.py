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


# ---------------------------------------------------------------- the assembly, on unequal made-up runs
# erla.char.seq's results of one corner made up (no simulation; MADE-UP numbers, each telling its
# own key apart) and assembled into the Liberty by the characterizer's own _assemble, written and
# read back: each entry must land where the Liberty's own template and `when` say it belongs.
def _made_up_results(cd, n: str) -> dict:
    slews, loads, cs = char.index_slews(), char.index_loads(cd.drive), CONV["constraint_slews"]
    res = {}
    for s in slews:
        for ld in loads:
            res[("clkq", n, s, ld)] = {"d_rise": 1e-10 + s * 1e-10 + ld * 1e-9, "d_fall": 2e-10 + s * 1e-10,
                                       "s_rise": 3e-11 + ld * 1e-9, "s_fall": 4e-11 + ld * 1e-9,
                                       "e_rise": 1e-14 + ld * 1e-13, "e_fall": 2e-14 + ld * 1e-13}
    for pin in ("clk", "data"):
        for level in (0, 1):
            for k, s in enumerate(slews):
                # runs of one pin: capacitances spread over 1.0 .. 2.2 fF, in no sorted order
                spread = ((3 * k + 5 * level) % 7) * 0.2e-15
                res[("pin", n, pin, level, s)] = {
                    "e_rise": (1.0 + level + 0.01 * s) * 1e-14, "e_fall": (3.0 + level + 0.01 * s) * 1e-14,
                    "cin_rise": 1.0e-15 + spread, "cin_fall": 1.1e-15 + spread}
    for what in ("mpw_high", "mpw_low"):
        for s in cs:
            res[("mpw", n, what, s)] = {"value": (1 + (what == "mpw_low")) * 1e-10 + s * 1e-9}
    for what in ("setup", "hold"):
        for d_rising in (True, False):
            for ds in cs:
                res[("con", n, what, d_rising, ds)] = {"values": {
                    c * 1e-9: {"value": con_value(what, d_rising, ds, c) * 1e-9} for c in cs}}
    for ck in (0, 1):
        for dv in (0, 1):
            for iq in (0, 1):
                res[("leak", n, ck, dv, iq)] = {"power": (50 + 4 * ck + 2 * dv + iq) * 1e-12}
    return res


def con_value(what: str, d_rising: bool, d_slew: float, clk_slew: float) -> float:
    """ns: the made-up setup/hold value of a (D slew, CLK slew) point: far from symmetric (D slew x
    0.25, CLK slew x -0.1), so a table read along the wrong index is off by up to 0.8 ns."""
    return (0.1 if what == "setup" else -0.05) + 0.01 * d_rising + 0.25 * d_slew - 0.1 * clk_slew


@pytest.fixture(scope="module")
def assembled():
    """The made-up runs assembled by seq._assemble, written as a Liberty and read back (flat)."""
    from erla import liberty
    cd = char.cell_def("erla_tgff_1")
    n = "tt"
    res = _made_up_results(cd, n)
    c = char.Corner.from_spec(n)
    data = seq._assemble(cd, n, c, 10.0, res, char.index_slews(), char.index_loads(cd.drive),
                         list(CONV["constraint_slews"]), char.Options())
    text = liberty.write_library(data)
    return cd, res, liberty.flat(liberty.parse(text))


def test_assembled_capacitance_ranges_are_min_max(assembled):
    """rise/fall_capacitance_range = (the least, the largest) of the pin's runs (Liberty: min, max),
    with the mean between them; the runs are unequal and in no sorted order."""
    cd, res, f = assembled
    for pin, key in ((cd.clock, "clk"), (cd.data, "data")):
        for edge in ("rise", "fall"):
            vals = [r[f"cin_{edge}"] * 1e12 for k, r in res.items() if k[0] == "pin" and k[2] == key]
            lo, hi = min(vals), max(vals)
            assert hi > 1.5 * lo
            rng = tuple(float(x) for x in f[f"erla_tgff_1/{pin}/{edge}_capacitance_range"])
            assert rng == pytest.approx((lo, hi), rel=1e-4), \
                f"{pin} {edge}_capacitance_range {rng} is not (min, max) of its runs ({lo:.5g}, {hi:.5g})"
            assert rng[0] < f[f"erla_tgff_1/{pin}/{edge}_capacitance"] < rng[1]


def test_assembled_clock_arc_is_non_unate_like_the_kit(assembled):
    """The CLK->Q arc's timing_sense is that of the kit's sg13g2_dfrbpq_1 CLK->Q (rising_edge) arc:
    non_unate (Q rises or falls on the same CLK edge, by D)."""
    from erla import kit, liberty
    _, _, f = assembled
    theirs = liberty.flat(liberty.read(kit.path("lib_typ"), cells=["sg13g2_dfrbpq_1"]), cells=["sg13g2_dfrbpq_1"])
    want = theirs["sg13g2_dfrbpq_1/Q/timing[CLK,rising_edge]/timing_sense"]
    got = f["erla_tgff_1/Q/timing[CLK,rising_edge]/timing_sense"]
    assert want == "non_unate"
    assert got == want, f"CLK->Q timing_sense {got}, the kit's sg13g2_dfrbpq_1 CLK->Q arc is {want}"


@pytest.mark.parametrize("what, ttype", [("setup", "setup_rising"), ("hold", "hold_rising")])
def test_assembled_constraint_tables_follow_their_template(assembled, what, ttype):
    """Each setup/hold value sits where the Liberty's own template puts its point: the template's
    variable_1 is the constrained pin's (D) transition, variable_2 the related pin's (CLK); every
    off-diagonal point is checked against the run made at that (D slew, CLK slew)."""
    _, _, f = assembled
    assert f["library/lu_table_template[CONSTRAINT_4x4]/variable_1"] == "constrained_pin_transition"
    assert f["library/lu_table_template[CONSTRAINT_4x4]/variable_2"] == "related_pin_transition"
    for d_rising, g in ((True, "rise_constraint"), (False, "fall_constraint")):
        k = f"erla_tgff_1/D/timing[CLK,{ttype}]/{g}"
        assert f[f"{k}/template"] == "CONSTRAINT_4x4"
        t, i1, i2 = f[k], f[f"{k}/index_1"], f[f"{k}/index_2"]
        for a, d_slew in enumerate(i1):
            for b, clk_slew in enumerate(i2):
                want = con_value(what, d_rising, d_slew, clk_slew)
                assert t[a, b] == pytest.approx(want, abs=1e-5), \
                    f"{ttype} {g} at (D {d_slew}, CLK {clk_slew}) = {t[a, b]:.5g}, the run there gave {want:.5g}"


class _FakeCapture:
    """seq._capture without a simulation: capturing v passes for a pulse of at least need[v] (s)."""

    def __init__(self, need: dict):
        self.need, self.calls = need, 0

    def __call__(self, job, E, what, d_rising, d_slew, clk_slew, x, tag, settled=None):
        self.calls += 1
        v = int(d_rising)
        vdd = job["corner"]["vdd"]
        rail = vdd if v else 0.0
        if x is None or x >= self.need[v]:
            return 0.2e-9, rail
        return None, vdd - rail


@pytest.mark.parametrize("need1, need0", [(0.30e-9, 0.25e-9), (0.25e-9, 0.30e-9)],
                         ids=["1_needs_more", "0_needs_more"])
@pytest.mark.parametrize("what", ["mpw_high", "mpw_low"])
def test_min_pulse_width_is_the_worse_capture(monkeypatch, what, need1, need0):
    """seq.mpw_job on unequal captures, in both orders: the pulse the Liberty allows must capture
    either value, so min_pulse_width is the larger of the two (never the smaller)."""
    fake = _FakeCapture({1: need1, 0: need0})
    monkeypatch.setattr(seq, "_capture", fake)
    job = {"shape": LINEAR, "lo": CONV["slew_lower"], "hi": CONV["slew_upper"], "what": what,
           "slew": 0.0186e-9, "fig": CONV["figure_slew"] * 1e-9, "tag": "fake",
           "corner": {"name": "tt", "vdd": 1.2}}
    r = seq.mpw_job(job)
    assert fake.calls > 4
    for v, need in ((1, need1), (0, need0)):
        assert need <= r[v] <= need + seq.RESOLUTION, (v, r)
    worse = max(need1, need0)
    assert worse <= r["value"] <= worse + seq.RESOLUTION, \
        (f"{what}: min_pulse_width {r['value'] * 1e9:.4f} ns with capturing 1 needing {need1 * 1e9:.3f} ns "
         f"and 0 needing {need0 * 1e9:.3f} ns: not the worse (larger) of the two")


def test_committed_ranges_and_sense(ff_lib):
    """The committed Liberty, against facts that do not come from the characterizer: each input's
    *_capacitance_range is (min, max) holding the pin's mean, and the CLK->Q arc is non_unate like
    the kit's sg13g2_dfrbpq_1 CLK->Q arc."""
    corner, f = ff_lib
    for pin in ("CLK", "D"):
        for edge in ("rise", "fall"):
            lo, hi = f[f"erla_tgff_1/{pin}/{edge}_capacitance_range"]
            assert lo < f[f"erla_tgff_1/{pin}/{edge}_capacitance"] < hi, (corner, pin, edge, lo, hi)
    assert f["erla_tgff_1/Q/timing[CLK,rising_edge]/timing_sense"] == "non_unate"


def test_assembled_clock_power_when_follows_d(assembled):
    """The CLK pin's runs with D held at 1 (Q = 1: seq.pin_power_job holds D at the job's level)
    are written under when "D&Q", those with D at 0 under "!D&!Q" (made-up energies: the D = 1
    runs cost 2e-2 pJ more on the rising edge)."""
    _, res, f = assembled
    for level, when in ((1, "D&Q"), (0, "!D&!Q")):
        want = [res[("pin", "tt", "clk", level, s)]["e_rise"] * 1e12 for s in char.index_slews()]
        got = f[f"erla_tgff_1/CLK/internal_power[,{when}]/rise_power"][0]
        assert got == pytest.approx(want, rel=1e-4), \
            f"CLK internal_power when {when}: {got}, the D = {level} runs {want}"
