"""Sequential check after extraction (SPEC S-6.4) of the flip-flops: ngspice = Verilog model.

The long simulations (the reference at each corner, the hand schematic, every damaged netlist,
layout and model) run side by side in a pool (fixture ``sims``); each test reads its own."""
from __future__ import annotations

import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import damage
import netlist_damage
from erla import build, seqsim, spec, spice
from erla import verilog as vmod
from erla.char import jobs_default
from erla.spec import ROOT

CASES = tomllib.loads((ROOT / "tests" / "cases" / "seqsim_damaged.toml").read_text())
CELL = CASES["cell"]
CORNERS = ["tt", "slow"]
WRONG = re.compile(r"^cycle (\d+) \(t = ([\d.]+) ns\): (\w+) extracted = (-?[\d.]+) V \(([01x])\), "
                   r"Verilog model = ([01])$")
HOLD = re.compile(r"^hold (\w+) \((CLK (?:high|low)), (?:master|slave) stores ([01]); ([\d.]+) \.\. ([\d.]+) ns\): "
                  r"(\w+) (min|max) = (-?[\d.]+) V at t = ([\d.]+) ns, must stay within ([\d.]+) V of "
                  r"(VDD|VSS) (-?[\d.]+) V \(Verilog model = ([01])\)$")
# the layout damage recipes (tests/cases/damaged_layout.toml) of the flip-flops with a function reason
LAYOUT_CASES = [(c, corner) for c, r in damage.recipes().items()
                if r["cell"] in build.sequential_cells()
                for corner in CORNERS if f"function_{corner}" in r.get("reason", {})]


def assert_ran(r: seqsim.SeqResult, hold: bool) -> None:
    """Both views were simulated to the end: every cycle sampled on both sides, and (at a hold
    corner) every hold window measured."""
    n = len(r.d)
    assert n == seqsim.N_CYCLES and len(r.volts) == len(r.spice) == len(r.verilog) == n, r.problems
    assert all(v in "01" for v in r.verilog), r.verilog
    if hold:
        assert [w.name for w in r.holds] == ["clk_high_1", "clk_low_1", "clk_high_0", "clk_low_0"], r.problems
        assert all(not math.isnan(x) for w in r.holds for x in (w.qmin, w.qmax, w.tmin, w.tmax))
    else:
        assert r.holds == []


def assert_named_catch(r: seqsim.SeqResult, reason: str, hold: bool) -> None:
    """The check ran to the end and failed on its comparisons alone: every problem is a wrong
    value at a named cycle (as the samples say) or a hold window whose measured Q left its rail
    (as the window's measures say), and one of them is `reason`. A crash fails here."""
    assert_ran(r, hold)
    assert r.problems, "no miss reported"
    wins = {w.name: w for w in r.holds}
    for p in r.problems:
        m, h = WRONG.match(p), HOLD.match(p)
        assert m or h, f"not a wrong value or a hold miss: {p}"
        if m:
            k = int(m[1])
            assert abs(float(m[2]) - seqsim.edge_time(k + 1) * 1e9 + seqsim.SAMPLE_LEAD * 1e9) < 1e-6, p
            assert r.spice[k] == m[5] != m[6] == r.verilog[k], p
        else:
            w = wins[h[1]]
            v = w.qmin if h[7] == "min" else w.qmax
            assert abs(v - float(h[8])) < 1e-4 and abs(v - float(h[12])) > float(h[10]), p
            assert w.stored == int(h[3]) == int(h[13]), p
    assert damage.reported("\n".join(r.problems), reason), (reason, r.problems)


def apply_ops(text: str, ops: list) -> str:
    for o in ops:
        text = netlist_damage.damaged(text, CELL, o["op"], **{k: v for k, v in o.items() if k != "op"})
    return text


# ----------------------------------------------------------------------------- the simulations
@pytest.fixture(scope="module")
def seq_root(tmp_path_factory) -> Path:
    return tmp_path_factory.mktemp("seqsim")


@pytest.fixture(scope="module")
def sims(seq_root):
    """Every long simulation of this file, started at once in a pool of ERLA_JOBS threads (each a
    seqsim.run: Magic, ngspice with one thread, Icarus): {key: Future of its SeqResult}. The
    reference runs are submitted first; the runs on a damaged copy of a reference's extraction
    wait for it inside their job. Each test judges its own run's result alone."""
    root = seq_root
    ex = ThreadPoolExecutor(max_workers=max(1, jobs_default()))
    f = {}
    for c in CORNERS:            # the flip-flop built from source, extracted in each corner's style
        f[("reference", c)] = ex.submit(seqsim.run, CELL, c, run_dir=root / c)

    def on_reference(corner: str, ops: list, d: Path, **kw):
        f[("reference", corner)].result()
        net = d / "damaged.spice"
        d.mkdir(parents=True, exist_ok=True)
        net.write_text(apply_ops(reference_netlist(root, corner).read_text(), ops))
        return seqsim.run(CELL, corner, netlist=net, run_dir=d / "run", **kw)

    def layout(case: str, corner: str, d: Path):
        gds = damage.make(case, d / f"{case}.gds")
        return seqsim.run(damage.recipes()[case]["cell"], corner, gds=gds, run_dir=d / "run", hold=False)

    def negedge_model(d: Path):
        f[("reference", "tt")].result()
        d.mkdir(parents=True, exist_ok=True)
        model = d / "negedge.v"
        dfn = build.definition(CELL)
        model.write_text(vmod.ff_module_text(CELL, {**dfn, "ff": {**dfn["ff"], "clocked_on": "!CLK"}}))
        return seqsim.run(CELL, "tt", netlist=reference_netlist(root, "tt"), run_dir=d / "run", model=model)

    f["schematic"] = ex.submit(seqsim.run, CELL, "tt", run_dir=root / "schematic", schematic=True)
    for case in CASES["hold"]:
        f[("hold", case["name"])] = ex.submit(on_reference, "slow", case["ops"], root / "hold" / case["name"])
        if "control" in case:
            f[("control", case["name"])] = ex.submit(on_reference, "slow", case["control"], root / "control" / case["name"])
    for case in CASES["capture"]:
        for c in CORNERS:
            f[("capture", case["name"], c)] = ex.submit(on_reference, c, case["ops"], root / "capture" / case["name"] / c,
                                                        hold=False)
    for case, c in LAYOUT_CASES:
        f[("layout", case, c)] = ex.submit(layout, case, c, root / "layout" / case / c)
    f["negedge_model"] = ex.submit(negedge_model, root / "negedge_model")
    _RUNNING.extend(f.values())
    yield f
    ex.shutdown(wait=True, cancel_futures=True)


_RUNNING: list = []             # the futures of the pool, once started


def reference_netlist(root: Path, corner: str) -> Path:
    return root / corner / "extract" / f"{CELL}.spice"


@pytest.fixture(scope="module")
def reference(sims, seq_root):
    """The flip-flop built from source, extracted in each corner's style and checked (the hold
    tests at slow): {corner: (result, extracted netlist)}."""
    return {c: (sims[("reference", c)].result(), reference_netlist(seq_root, c)) for c in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_reference_matches_its_model(reference, corner):
    r, net = reference[corner]
    assert r.ok, r.problems
    assert r.dut.startswith("Magic ") and net.is_file(), r.dut
    assert_ran(r, hold=corner in seqsim.HOLD_CORNERS)
    # the sequence really is the model's: Q after edge k is the D captured at edge k
    assert r.verilog == [str(b) for b in r.d]


def test_reference_holds_at_slow(reference):
    """At slow (125 °C), Q stays within 10 % of VDD of its rail in all four hold windows, and the
    model gives the stored value in each."""
    r, _ = reference["slow"]
    assert r.ok, r.problems
    vdd = 1.08
    for w in r.holds:
        assert w.expected == str(w.stored)
        rail = vdd * w.stored
        assert abs(w.qmin - rail) <= 0.1 * vdd and abs(w.qmax - rail) <= 0.1 * vdd, w
        assert w.t1 - w.t0 >= seqsim.HOLD_TIME - seqsim.HOLD_SETTLE


def test_schematic_passes(sims):
    """The bench on the hand schematic (CDL converted for ngspice) passes too."""
    r = sims["schematic"].result()
    assert r.ok, r.problems
    assert r.dut.startswith("hand schematic")
    assert_ran(r, hold=False)


# ----------------------------------------------------------------------------- damaged netlists
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("case", CASES["capture"], ids=lambda c: c["name"])
def test_damaged_netlist_fails_capture(sims, corner, case):
    r = sims[("capture", case["name"], corner)].result()
    assert_named_catch(r, case["reason"], hold=False)
    if case.get("next_cycle"):
        # the wrong cycle: every miss shows the D of the next cycle
        for p in r.problems:
            k = int(WRONG.match(p)[1])
            assert k + 1 < len(r.d) and r.spice[k] == str(r.d[k + 1]) != str(r.d[k]), p


@pytest.mark.parametrize("case", CASES["hold"], ids=lambda c: c["name"])
def test_damaged_netlist_fails_hold(sims, case):
    """A dynamic, leaky storage node passes the capture test and fails the hold test."""
    r = sims[("hold", case["name"])].result()
    assert_named_catch(r, case["reason"], hold=True)
    assert all(HOLD.match(p) for p in r.problems), "the capture test saw it too: not a hold case"


@pytest.mark.parametrize("case", [c for c in CASES["hold"] if "control" in c], ids=lambda c: c["name"])
def test_leak_with_keeper_passes(sims, case):
    """The control: the same leak with the keeper in place is held (the hold catch above is the
    missing keeper, not the resistor)."""
    r = sims[("control", case["name"])].result()
    assert r.ok, r.problems
    assert_ran(r, hold=True)


@pytest.mark.parametrize("case,corner", LAYOUT_CASES, ids=[f"{c}-{k}" for c, k in LAYOUT_CASES])
def test_damaged_layout_fails(sims, case, corner):
    """The flip-flop's damaged layouts of tests/cases/damaged_layout.toml with a function reason
    (the capture test, as the lab-2 grader's function rows run it)."""
    rec = damage.recipes()[case]
    reason = rec["reason"][f"function_{corner}"]
    r = sims[("layout", case, corner)].result()
    assert reason != "TODO", f"{case}: fill reason.function_{corner} from: {r.problems[:1]}"
    assert_named_catch(r, reason, hold=False)


def test_damaged_model_fails(sims):
    """The expected values come from simulating the Verilog model: a falling-edge model (the
    cell.toml ff group with clocked_on = "!CLK") fails the check with the wrong values named."""
    r = sims["negedge_model"].result()
    # the falling edge half a period later takes the same D: the model agrees except where D
    # moved before that edge, i.e. where the next cycle's D differs
    assert_named_catch(r, "Q extracted = * V (*), Verilog model = *", hold=False)
    want = {k for k in range(len(r.d) - 1) if r.d[k + 1] != r.d[k]}
    assert {int(WRONG.match(p)[1]) for p in r.problems} == want


def test_a_crash_is_not_a_catch(tmp_path):
    """A netlist ngspice cannot run (a device of an unknown model) fails the check with an error,
    which the damaged-copy tests do not accept as a catch."""
    bad = tmp_path / "broken.spice"
    bad.write_text(f".subckt {CELL} D CLK Q VDD VSS\nXM1 Q D VSS VSS no_such_model w=1u l=0.13u\n.ends\n")
    r = seqsim.run(CELL, "tt", netlist=bad, run_dir=tmp_path / "run")
    assert not r.ok and not r.spice and r.problems[0].startswith("SpiceError"), r.problems
    with pytest.raises(AssertionError):
        assert_named_catch(r, "Verilog model =", hold=False)


# ----------------------------------------------------------------------------- stimulus, model, levels
def test_stimulus_is_fixed_and_balanced():
    bits = seqsim.d_bits()
    assert bits == seqsim.d_bits(seqsim.SEED, seqsim.N_CYCLES) and len(bits) == seqsim.N_CYCLES >= 32
    counts = seqsim.pair_counts(bits)
    assert set(counts) == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert min(counts.values()) >= seqsim.MIN_EACH == 4
    assert seqsim.stimulus_problems(bits, seqsim.SEED) == []


def test_stimulus_timing():
    """CLK 500 MHz; D moves 0.5 ns after each rising edge; Q sampled 50 ps before the next."""
    bits = seqsim.d_bits()
    st = seqsim.capture_stimulus("CLK", "D", bits)
    v0, ck = st.inputs["CLK"]
    rises = [t for t, v in ck if v == 1]
    assert v0 == 0 and all(abs(b - a - 2e-9) < 1e-15 for a, b in zip(rises, rises[1:]))
    d0, dv = st.inputs["D"]
    assert d0 == bits[0]
    for t, v in dv:
        k = round((t - seqsim.D_OFFSET - seqsim.T0) / seqsim.PERIOD)
        assert abs(t - rises[k] - 0.5e-9) < 1e-15 and v == bits[k + 1]
    assert [round((s - r) * 1e12) for s, r in zip(st.samples, rises)] == [1950] * len(bits)


def test_balance_gate_just_past():
    """Each (stored, D) pair captured 4 times passes; one pair 3 times (the last 1 -> 0 capture
    left out) is refused, naming that pair and its count."""
    at = [0, 0, 1, 1] * 4 + [0]
    assert seqsim.pair_counts(at) == {(0, 0): 4, (0, 1): 4, (1, 1): 4, (1, 0): 4}
    assert seqsim.stimulus_problems(at, 1) == []
    past = seqsim.stimulus_problems(at[:-1], 1)
    assert len(past) == 1 and "captures D = 0 with the flip-flop holding 1 only 3 times" in past[0], past


@pytest.mark.parametrize("n,just", [(8, "short"), (14, "unlucky")])
def test_unbalanced_stimulus_refused(tmp_path, n, just):
    """A stimulus that captures some (stored, D) pair fewer than 4 times is refused by name."""
    bits = seqsim.d_bits(seqsim.SEED, n)
    counts = seqsim.pair_counts(bits)
    assert min(counts.values()) < seqsim.MIN_EACH, counts
    r = seqsim.run(CELL, "tt", run_dir=tmp_path, schematic=True, n=n)
    assert not r.ok and any(re.match(r"stimulus \(seed \d+, \d+ cycles\) captures D = [01] with the "
                                     r"flip-flop holding [01] only [0-3] times", p) for p in r.problems), r.problems


def test_first_state_is_unknown_in_the_model(tmp_path):
    """Before the first rising edge the model's Q is x (no reset): seqsim never samples there."""
    d = build.definition(CELL)
    st = seqsim.Stimulus({"CLK": (0, [(1e-9, 1)]), "D": (1, [])}, [0.5e-9, 1.5e-9], 2e-9)
    got = seqsim.verilog_samples(CELL, st, "Q", "tt", tmp_path, vmod.VERILOG_PATH, d)
    assert got == ["x", "1"]
    assert seqsim.capture_stimulus("CLK", "D", seqsim.d_bits()).samples[0] > seqsim.T0


@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_hold_levels_fail_just_past_their_limits(vdd, stored):
    """Q within 0.1 VDD of its rail passes at the limit and fails 1 mV past it, on both sides."""
    rail, tol = vdd * stored, 0.1 * vdd

    def probs(qmin, qmax):
        w = seqsim.Hold("clk_low_1", 0, stored, "CLK low, slave stores 1", 0.0, 2e-6,
                        qmin=qmin, qmax=qmax, tmin=1e-6, tmax=1e-6)
        return seqsim.hold_problems(w, str(stored), str(stored), "Q", vdd)

    assert probs(rail - tol + 1e-9, rail + tol - 1e-9) == []
    assert len(probs(rail - tol - 1e-3, rail)) == 1 and len(probs(rail, rail + tol + 1e-3)) == 1
    # the model must give the stored value at both ends of the window
    w = seqsim.Hold("x", 1, stored, "", 0.0, 1.0, qmin=rail, qmax=rail, tmin=0, tmax=0)
    assert seqsim.hold_problems(w, str(1 - stored), str(1 - stored), "Q", vdd)


def test_cdl_conversion():
    """CDL M lines -> X calls of the kit subckts with W/L in SI; other element lines refused."""
    text = (".SUBCKT c A Y VDD VSS\n*.PININFO A:I\nM1 Y A VSS VSS sg13_lv_nmos w=420n l=130n\n"
            "M2 Y A VDD VDD sg13_lv_pmos\n+ w=1.12u l=0.13u m=2\n.ENDS\n")
    out = seqsim.cdl_to_spice(text)
    assert "XM1 Y A VSS VSS sg13_lv_nmos w=4.2e-07 l=1.3e-07" in out
    assert "XM2 Y A VDD VDD sg13_lv_pmos w=1.12e-06 l=1.3e-07 m=2" in out
    assert seqsim.si("0.66") == 0.66 and seqsim.si("1meg") == 1e6
    for bad in ("R1 A Y 1k\n", "M1 Y A VSS sg13_lv_nmos w=1u\n", "M1 Y A VSS VSS sg13_lv_nmos w=\n"):
        with pytest.raises(seqsim.SeqsimError):
            seqsim.cdl_to_spice(bad)
    # the hand schematic converts with all its devices
    conv = seqsim.cdl_to_spice(build.schematic(CELL).read_text())
    assert len(re.findall(r"(?m)^XM\d+ ", conv)) == 24


# ----------------------------------------------------------------------------- the bench's own timing
# Unit-level checks of the sample instants, the mid-rail reading and the hold windows: the kept
# faults of tests/cases/faults/seqsim_*.toml each make one of these fail, by name.
LAB2_README = ROOT / "labs" / "lab2_tgff" / "README.md"


def lab2_hold_time() -> float:
    """The hold window (s) that lab 2's grader states in its hold row ("CLK stopped high and then
    low for N µs each"). SPEC.md states no hold window (S-2: lab 4 "static hold as lab 2")."""
    m = re.findall(r"CLK stopped high and then low for (\d+(?:\.\d+)?) µs each", LAB2_README.read_text())
    assert len(m) == 1, f"lab 2's README states no single hold window ({m})"
    return float(m[0]) * 1e-6


def hold_deck(tmp_path) -> tuple[str, list]:
    """The hold deck as seqsim renders it for ngspice (its first run: tstop not nudged; the hand
    schematic as DUT, slow), and its windows."""
    d = build.definition(CELL)
    clk, data, out = seqsim.pins(CELL, d)
    net = seqsim.schematic_netlist(CELL, tmp_path)
    stim, wins = seqsim.hold_stimulus(clk, data)
    p = seqsim.hold_params(CELL, net, "slow", stim, wins, out, d)
    p.update(tstop=spice.fmt(stim.tstop), tstop_ns=spice.fmt(stim.tstop * 1e9))
    return spice.render(seqsim.HOLD_BENCH, p), wins


def deck_pwl(deck: str, pin: str) -> list[tuple[float, float]]:
    """The (t s, V) corners of the deck's PWL source of `pin`."""
    m = re.search(rf"(?ms)^V{pin} {pin} 0 PWL\((.*?)\)", deck)
    assert m, f"the deck has no PWL source for {pin}"
    x = [float(v) for v in re.sub(r"\n\+", " ", m[1]).split()]
    return list(zip(x[0::2], x[1::2]))


def pwl_at(pts: list, t: float) -> float:
    """The PWL's value at time t (linear between corners)."""
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return pts[-1][1]


def ramp_starts(pts: list) -> list[tuple[float, float]]:
    """(start time, level after) of every ramp of a PWL."""
    return [(t0, v1) for (t0, v0), (_, v1) in zip(pts, pts[1:]) if v1 != v0]


def test_samples_lie_inside_their_cycles():
    """Every capture sample lies inside its own cycle: after rising CLK edge k starts, before edge
    k+1 starts. The product refuses (SampleTimeError) a sample instant at or before its own edge,
    or at or after the next; 1 ps inside either end passes."""
    st = seqsim.capture_stimulus("CLK", "D", seqsim.d_bits())
    rises = [t for t, v in st.inputs["CLK"][1] if v == 1] + [st.tstop]
    for k, s in enumerate(st.samples):
        assert rises[k] < s < rises[k + 1], f"cycle {k}: sample at {s * 1e9} ns outside its cycle"
    ps = 1e-12
    rises = [1e-9, 3e-9, 5e-9]
    seqsim.check_samples(rises, [3e-9 - ps, 5e-9 - ps, 7e-9 - ps], 7e-9)
    seqsim.check_samples(rises, [1e-9 + ps, 3e-9 + ps, 5e-9 + ps], 7e-9)
    with pytest.raises(seqsim.SampleTimeError, match=r"cycle 1: Q sampled at t = 3.0000 ns, not after its own "
                                                     r"rising CLK edge at 3.0000 ns"):
        seqsim.check_samples(rises, [2.95e-9, 3e-9, 6.95e-9], 7e-9)
    for k in range(3):
        late = [3e-9 - ps, 5e-9 - ps, 7e-9 - ps]
        late[k] += ps
        with pytest.raises(seqsim.SampleTimeError, match=rf"cycle {k}: Q sampled at t = .* ns, not before the "
                                                         r"next rising CLK edge at"):
            seqsim.check_samples(rises, late, 7e-9)
    with pytest.raises(seqsim.SampleTimeError, match="2 sample instants for 3 rising CLK edges"):
        seqsim.check_samples(rises, [2e-9, 4e-9], 7e-9)


def test_a_late_sample_is_refused_by_name(tmp_path, monkeypatch):
    """run() with the samples 50 ps after the next edge starts (SAMPLE_LEAD negated for this test)
    fails with SampleTimeError naming the first one, before anything is simulated (no SPICE
    measure error). The runs the pool started end first: the module constant is changed for
    every thread."""
    for f in _RUNNING:
        f.exception()
    monkeypatch.setattr(seqsim, "SAMPLE_LEAD", -seqsim.SAMPLE_LEAD)
    r = seqsim.run(CELL, "tt", run_dir=tmp_path, schematic=True, hold=False)
    assert r.problems == ["SampleTimeError: cycle 0: Q sampled at t = 3.0500 ns, not before the next "
                          "rising CLK edge at 3.0000 ns"] and not r.volts, r.problems


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_mid_rail_sample_is_a_miss(vdd):
    """A Q sample reads 1 at or above 0.9 VDD and 0 at or below 0.1 VDD; between, it is x and a
    miss against either model value: at the limits it passes, 1 mV past them (and at mid-rail) it
    is a named miss."""
    t = [seqsim.edge_time(1) - seqsim.SAMPLE_LEAD]
    for want, v in (("1", 0.9 * vdd + 1e-9), ("0", 0.1 * vdd - 1e-9)):
        assert seqsim.capture_problems(t, [v], [want], "Q", vdd) == ([want], []), (vdd, v)
    for v in (0.5 * vdd, 0.9 * vdd - 1e-3, 0.1 * vdd + 1e-3):
        for want in "01":
            bits, P = seqsim.capture_problems(t, [v], [want], "Q", vdd)
            assert bits == ["x"] and len(P) == 1, \
                (f"a mid-rail (x) Q sample ({v:.4f} V at VDD {vdd} V, between 10 % and 90 %) is not a miss "
                 f"against the model's {want}: {P}")
            m = WRONG.match(P[0])
            assert m and (m[1], m[2], m[5], m[6]) == ("0", "2.95", "x", want), P
    # the model's own x is a miss too, whatever the voltage
    assert seqsim.capture_problems(t, [vdd], ["x"], "Q", vdd)[1] == ["cycle 0 (t = 2.95 ns): Verilog Q = x"]


def test_hold_windows_last_as_lab2_states(tmp_path):
    """The hold transient stops CLK high, then low, for the window lab 2's grader states, each
    time: in hold_windows() and in the deck ngspice gets (its CLK source, its tstop and each
    window's MIN/MAX measure span). A CLK-high window is measured from HOLD_SETTLE after its
    capturing edge, a CLK-low one from its falling edge; both end where the next edge starts."""
    want = lab2_hold_time()
    ps = 1e-12
    ck, _, wins = seqsim.hold_windows()
    assert [w.name for w in wins] == ["clk_high_1", "clk_low_1", "clk_high_0", "clk_low_0"]
    for w in wins:
        lead = seqsim.HOLD_SETTLE if w.clk else 0.0
        assert abs(w.t1 - w.t0 + lead - want) < ps, \
            (f"hold window {w.name} lasts {(w.t1 - w.t0 + lead) * 1e6:.4g} µs with CLK stopped "
             f"{'high' if w.clk else 'low'}; lab 2 states {want * 1e6:g} µs each")
    deck, _ = hold_deck(tmp_path)
    starts = ramp_starts(deck_pwl(deck, "CLK"))
    tstop = float(re.search(r"(?m)^\.tran \S+ (\S+) 0 \S+$", deck)[1])
    assert [v > 0 for _, v in starts] == [True, False, True, False], starts
    stops = [b - a for a, b in zip([t for t, _ in starts], [t for t, _ in starts[1:]] + [tstop])]
    assert all(abs(x - want) < ps for x in stops), \
        f"the hold deck stops CLK for {[round(x * 1e6, 4) for x in stops]} µs; lab 2 states {want * 1e6:g} µs each"
    for w, (t, _) in zip(wins, starts):
        span = re.findall(rf"(?m)^\.meas tran {w.name}_(?:min|max|tmin|tmax) \w+ v\(Q\) "
                          r"FROM=(\S+) TO=(\S+)$", deck)
        assert len(span) == 4 and len(set(span)) == 1, span
        a, b = (float(x) for x in span[0])
        assert abs(a - t - (seqsim.HOLD_SETTLE if w.clk else 0.0)) < ps and abs(b - t - want) < ps, \
            f"hold window {w.name} is measured over {a * 1e9:.1f} .. {b * 1e9:.1f} ns, CLK stopped at {t * 1e9:.1f} ns"


def test_hold_d_opposite_in_every_window(tmp_path):
    """In every hold window D stands at the opposite of the stored value (the off transmission
    gate then sees the opposite level across it), from HOLD_DMOVE into the window (after its
    ramp) to HOLD_DMOVE before its end: in hold_stimulus() and in the deck's D source."""
    stim, wins = seqsim.hold_stimulus("CLK", "D")
    d0, dv = stim.inputs["D"]
    deck, _ = hold_deck(tmp_path)
    pts = deck_pwl(deck, "D")
    vdd = float(spec.corner("slow")["vdd"])
    tedge = max(b[0] - a[0] for a, b in zip(pts, pts[1:]) if a[1] != b[1])
    assert tedge < seqsim.HOLD_DMOVE
    for w in wins:
        a, b = w.t0 + seqsim.HOLD_DMOVE, w.t1 - seqsim.HOLD_DMOVE
        fs = 1e-15
        level = ([d0] + [v for t, v in sorted(dv) if t <= a + fs])[-1]
        inside = [(t * 1e9, v) for t, v in dv if a + fs < t < b - fs]
        assert level == 1 - w.stored and not inside, \
            (f"hold window {w.name} (stores {w.stored}): D = {level} from {a * 1e9:.1f} ns, then {inside}; "
             f"D must stand at the opposite value {1 - w.stored} until {b * 1e9:.1f} ns")
        # the deck: D at the opposite rail from the end of that ramp to b (ends and every corner between)
        got = [pwl_at(pts, t) for t in [a + tedge, b] + [t for t, _ in pts if a + tedge < t < b]]
        assert all(abs(v - (1 - w.stored) * vdd) < 1e-6 for v in got), \
            (f"hold window {w.name} (stores {w.stored}): the deck's D source is at {sorted(set(got))} V "
             f"between {(a + tedge) * 1e9:.1f} and {b * 1e9:.1f} ns, not at the opposite rail")
