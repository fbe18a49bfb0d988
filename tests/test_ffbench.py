"""The S-7 flip-flop bench (erla.ffbench, issue 8): the committed tables are what the bench gives
now, every figure the issue names is there, the searches take the least or the greatest value
they are said to, each judged sample has its limit tried just inside and just outside, the
bench's inputs are SPEC.md's, and a bench input that is missing or garbled stops it.

The bench itself runs once per session (the ``ffbench_figures`` fixture of conftest.py, both DUTs
at tt and slow); the search and judging functions are also tried on planted inputs (a waveform,
a list of trials, a pass/fail rule) where the answer is known.
"""
from __future__ import annotations

import copy
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import shared_cases
from erla import build, liberty, spec, specmd
from erla.ffbench import deck, dut, figures, power, report, timing, vmin
from erla.ffbench.deck import Point
from erla.ffbench.dut import BenchError

ROOT = spec.ROOT
POINTS = [Point.of(c) for c in spec.corners()]
GATES = spec.spec()["gates"]


# ---------------------------------------------------------------- the committed figures and tables
TIMES = ["clkq_rise", "clkq_fall", "clk_slew_rise", "clk_slew_fall", "clk_delay"] + \
    [f"{k}_{e}" for k in figures.TWO_EDGE if k != "clkq" for e in ("rise", "fall", "worst")] + ["clkq_worst"]
OTHERS = ["clock_power_d0", "clock_power_d1", "activity_power", "leakage", "vmin", "vmin_fail"]


def values(f: dict) -> dict:
    """Every compared figure of one figures dict: key -> value (SI); leakage states by their when."""
    out = {k: f[k] for k in TIMES + OTHERS}
    out.update({f"leakage[{w}]": v for w, v in f["leakage_states"].items()})
    return out


def mismatches(got: dict, want: dict) -> list[tuple]:
    """Figures of `got` ({(dut, point tag): figures}) off the regenerated `want`: a time by more
    than the Liberty gate (1 %, or 0.5 ps, whichever is larger), any other figure by more than
    1 %; a worst naming another edge; what limits Vmin (its supply, pattern edge, DUT, direction,
    kind) another; a DUT, point or figure missing. Each names (dut, point, key)."""
    bad = [(k, "missing") for k in want if k not in got] + [(k, "extra") for k in got if k not in want]
    if not want:
        bad.append(("no figures", "regenerated"))
    for k in want:
        if k not in got:
            continue
        try:
            g, w = values(got[k]), values(want[k])
        except KeyError as e:
            bad.append((k, f"no {e}"))
            continue
        bad += [(*k, x, "missing") for x in w if x not in g]
        for x in w:
            if x not in g:
                continue
            allowed = GATES["lib_rel"] * abs(w[x])
            if x in TIMES:
                allowed = max(allowed, GATES["lib_abs"] * 1e-9)
            if not abs(g[x] - w[x]) <= allowed:                    # NaN is a mismatch too
                bad.append((*k, x, f"{g[x]!r} != {w[x]!r}"))
        if got[k].get("worst") != want[k].get("worst"):
            bad.append((*k, "worst", f"{got[k].get('worst')} != {want[k].get('worst')}"))
        gl, wl = got[k].get("vmin_limit"), want[k].get("vmin_limit")
        keys = ("vdd", "edge", "dut", "from", "to", "kind")
        if not isinstance(gl, dict) or any(gl.get(x) != wl.get(x) for x in keys):
            bad.append((*k, "vmin_limit", f"{gl} != {wl}"))
    return bad


def block(text: str) -> str:
    if report.BEGIN not in text or report.END not in text:
        raise AssertionError("no S-7 block")
    inner = text.split(report.BEGIN, 1)[1].split(report.END, 1)[0]
    return inner[1:] if inner.startswith("\n") else inner


@pytest.fixture(scope="module")
def committed():
    return report.load(report.FIGURES)


def test_committed_figures_are_current(ffbench_figures, committed):
    """Every figure of reports/ffbench.json (both DUTs, tt and slow) lies within 1 % (or 0.5 ps
    for times) of what the bench gives now, and every worst names the same edge."""
    figs, pts = committed
    assert pts == POINTS
    print(report.render(ffbench_figures, POINTS))
    assert mismatches(figs, ffbench_figures) == []


@pytest.mark.parametrize("where", ["README", "report"])
def test_committed_tables_are_the_json_rendered(committed, where):
    """The tables in README.md and reports/figures.md are reports/ffbench.json rendered, exactly."""
    text = (report.README if where == "README" else report.REPORT).read_text()
    assert block(text) == report.render(*committed)


def _planted(figs: dict, dut_: str, corner: str, key: str, move) -> dict:
    out = copy.deepcopy(figs)
    f = out[(dut_, Point.of(corner).tag())]
    if key.startswith("leakage["):
        w = key[8:-1]
        f["leakage_states"][w] = move(f["leakage_states"][w])
    else:
        f[key] = move(f[key])
    return out


def _flip(w: dict) -> dict:
    return {**w, "hold": "rise" if w["hold"] == "fall" else "fall"}


# (DUT, corner, figure, change, caught?) -- one figure moved, every other as measured: each side of
# each kind of limit (a long time: 1 % rules; a short one: 0.5 ps rules; a power, a leakage state,
# Vmin, a worst's edge, what limits Vmin: its kind or edge another, where a Q voltage moved is not)
JUST_PAST = [
    ("erla_tgff_1", "slow", "clkq_rise", lambda v: v * 1.0102, True),
    ("erla_tgff_1", "slow", "clkq_rise", lambda v: v * 0.9898, True),
    ("erla_tgff_1", "slow", "clkq_rise", lambda v: v * 1.0098, False),
    ("sg13g2_dfrbp_1", "tt", "clkq_fall", lambda v: v * 0.9898, True),
    ("erla_tgff_1", "tt", "hold_fall", lambda v: v + 0.51e-12, True),
    ("erla_tgff_1", "tt", "hold_fall", lambda v: v - 0.51e-12, True),
    ("erla_tgff_1", "tt", "hold_fall", lambda v: v + 0.49e-12, False),
    ("erla_tgff_1", "tt", "clock_power_d0", lambda v: v * 1.0101, True),
    ("erla_tgff_1", "tt", "clock_power_d0", lambda v: v * 0.9899, True),
    ("erla_tgff_1", "tt", "clock_power_d0", lambda v: v * 1.0099, False),
    ("sg13g2_dfrbp_1", "slow", "activity_power", lambda v: v * 1.0101, True),
    ("erla_tgff_1", "slow", "leakage", lambda v: v * 0.9899, True),
    ("sg13g2_dfrbp_1", "tt", "leakage[CLK&D&!Q]", lambda v: v * 1.0101, True),
    ("erla_tgff_1", "tt", "vmin", lambda v: v + 0.01, True),
    ("sg13g2_dfrbp_1", "slow", "vmin", lambda v: v - 0.01, True),
    ("erla_tgff_1", "tt", "worst", _flip, True),
    ("erla_tgff_1", "slow", "setup_clkq_worst", lambda v: float("nan"), True),
    ("erla_tgff_1", "slow", "vmin_limit", lambda v: {**v, "kind": "not captured" if v["kind"] != "not captured" else "too slow"}, True),
    ("sg13g2_dfrbp_1", "tt", "vmin_limit", lambda v: {**v, "edge": v["edge"] + 1}, True),
    ("sg13g2_dfrbp_1", "slow", "vmin_limit", lambda v: {**v, "q_sample": v["q_sample"] + 1e-3}, False),
]


@pytest.mark.parametrize("case", JUST_PAST, ids=lambda c: f"{c[0]}-{c[1]}-{c[2]}")
def test_figure_check_just_past_one_item(committed, case):
    figs, _ = committed
    d, corner, key, move, caught = case
    bad = mismatches(_planted(figs, d, corner, key, move), figs)
    if caught:
        assert [b[:3] for b in bad] == [(d, Point.of(corner).tag(), key)], bad
    else:
        assert bad == []


def test_figure_check_fails_without_its_input(committed, tmp_path):
    figs, _ = committed
    with pytest.raises(AssertionError, match="no S-7 block"):
        block("# a README without the S-7 table\n")
    assert mismatches({}, figs)                                    # every DUT-point missing
    assert mismatches(figs, {}) == [(k, "extra") for k in figs] + [("no figures", "regenerated")]
    k = next(iter(figs))
    cut = copy.deepcopy(figs)
    del cut[k]["vmin"]
    assert mismatches(cut, figs) == [(k, "no 'vmin'")]
    with pytest.raises(BenchError, match="no committed S-7 figures"):
        report.load(tmp_path / "none.json")


def cells(text: str) -> dict:
    """{(point heading, figure label): (ERLA cell, kit cell)} of every row of rendered tables."""
    out, head = {}, None
    for ln in text.splitlines():
        if ln.startswith("#### "):
            head = ln[5:].split(":")[0].strip()
        elif ln.startswith("| ") and not ln.startswith("| figure") and head:
            parts = [p.strip() for p in ln.strip().strip("|").split("|")]
            out[(head, parts[0])] = (parts[1], parts[2])
    return out


ISSUE_ROWS = ["clock power, 0 % activity, D = 0 (µW)", "clock power, 0 % activity, D = 1 (µW)",
              "total power, 20 % activity (µW)", "C-Q rise (ps)", "C-Q fall (ps)",
              "setup + C-Q, D rise (ps)", "setup + C-Q, D fall (ps)", "setup + C-Q, worst (ps)",
              "setup, D rise (ps)", "setup, D fall (ps)", "setup, worst (ps)",
              "hold, D rise (ps)", "hold, D fall (ps)", "hold, worst (ps)",
              "leakage, mean of the 8 states (pW)", "Vmin, 16-bit pattern at 1 MHz (mV)"] + \
    [f"leakage, state {report._generic(s)} (pW)" for s in [(c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)]]


@pytest.mark.parametrize("where", ["README", "report"])
def test_table_states_the_issue_figures(where):
    """Both DUTs at tt and slow, every figure of the issue, the extractor, VDD, temperature and
    sizes of each point, the paper's gains beside the rows they belong to."""
    text = block((report.README if where == "README" else report.REPORT).read_text())
    c = cells(text)
    heads = sorted({h for h, _ in c})
    assert len(heads) == len(POINTS), heads
    for p in POINTS:
        h = next(x for x in heads if x.startswith(f"{p.corner} at {p.temp:g} °C, VDD {p.vdd:g} V"))
        for label in ISSUE_ROWS:
            assert (h, label) in c, (h, label)
    for words in ["`erla_tgff_1` beside `sg13g2_dfrbp_1`", "Magic ngspice()", "Magic ngspice(hrhc)",
                  "24 devices", "34 devices", "gates on CLK", "−41 % at 1V/1GHz", "15.5 % faster",
                  "−35 % at 1.0V", "3.4× smaller (3σ) at 0.32V", "python3 -m erla.ffbench.report"]:
        assert words in text, words


# ---------------------------------------------------------------- the paper's gains
def spec_gains() -> dict:
    t = " ".join(specmd.sections(specmd.path().read_text())["S-7"].split())
    m = re.search(r"clock power −(\d+) % at (\S+) V/(\S+) GHz; total power at 20 % activity −(\d+) % at "
                  r"([\d.]+) V and −(\d+) % at ([\d.]+) V; active energy −(\d+) %/−(\d+) %; leakage −(\d+) %; "
                  r"setup \+ C-Q ([\d.]+) % faster; hold 3σ ([\d.]+)× smaller at ([\d.]+) V", t)
    assert m, "SPEC.md S-7 no longer states the paper's gains as this test reads them"
    g = m.groups()
    return {"clock_power": [g[0]], "activity_power": [g[3], g[5]], "active_energy": [g[7], g[8]],
            "leakage": [g[9]], "setup_clkq": [g[10]], "hold": [g[11]], "hold_v": g[12]}


def test_paper_gains_are_the_ones_spec_names():
    got, want = report.paper_gains(), spec_gains()
    for key in ("clock_power", "activity_power", "active_energy", "leakage", "setup_clkq", "hold"):
        nums = [x for x in got[key][0] if re.fullmatch(r"[\d.]+", x)]
        assert [float(x) for x in nums] == [float(x) for x in want[key]], (key, got[key], want[key])
    assert got["hold"][0][1] == f"{want['hold_v']}V"
    assert got["clock_power"][3] == "27.8.5" and got["hold"][3] == "27.8.3"


@pytest.mark.parametrize("how", ["removed", "twice"])
def test_paper_gain_not_found_once_stops(tmp_path, how):
    text = report.PAPER.read_text()
    sentence = "The S²CFF has 35% lower leakage power than the TGFF at 1.0V."
    assert sentence in text
    p = tmp_path / "paper.txt"
    p.write_text(text.replace(sentence, "") if how == "removed" else text + "\n" + sentence + "\n")
    with pytest.raises(BenchError, match="leakage gain"):
        report.paper_gains(p)
    with pytest.raises(BenchError, match="no paper text"):
        report.paper_gains(tmp_path / "missing.txt")


# ---------------------------------------------------------------- worst, least, greatest
@pytest.mark.parametrize("order", ["rise larger", "fall larger"])
def test_worst_is_the_larger_in_both_orders(order):
    a, b = (2e-12, 1e-12) if order == "rise larger" else (1e-12, 2e-12)
    assert figures.worst({"rise": a, "fall": b}) == (("rise", a) if a > b else ("fall", b))
    assert figures.worst({"fall": b, "rise": a}) == (("rise", a) if a > b else ("fall", b))
    parts = [{f"{k}_rise": a, f"{k}_fall": b} for k in figures.TWO_EDGE] + \
            [{"leakage_state": ("!CLK&!D&!Q", 1.0)}, {"leakage_state": ("CLK&D&Q", 3.0)}]
    f = figures.assemble("erla_tgff_1", POINTS[0], parts, {}, {})
    for k in figures.TWO_EDGE:
        assert f[f"{k}_worst"] == max(a, b) and f["worst"][k] == ("rise" if a > b else "fall")
    assert f["leakage"] == 2.0


def _fake_capture(x0: float, dq=None, n_trials=None):
    """A capture_run stand-in: a trial passes when x >= x0 (s); D->Q = dq(x) where captured."""
    calls = []

    def run(b, kind, new, xs, delay, tag):
        calls.append(list(xs))
        ref = {"cq": 100e-12, "q_end": new, "delay": 0.0, "x": None}
        out = [ref]
        for x in xs:
            ok = x >= x0
            d = dq(x) if dq else None
            cap = ok if dq is None else d is not None
            out.append({"x": x, "passed": ok, "captured": cap, "cq": 100e-12 if cap else None,
                        "dq": d, "tq": None, "q_end": new})
        return out
    return run, calls


class _B:
    n = 10


@pytest.mark.parametrize("x0", [37.43219e-12, -123.4567e-12, 0.9e-9])
def test_boundary_finds_the_least_passing_offset(monkeypatch, x0):
    run, calls = _fake_capture(x0)
    monkeypatch.setattr(timing, "capture_run", run)
    r = timing.boundary(_B(), "setup", 1, "t")
    assert 0 <= r["value"] - x0 <= timing.RESOLUTION and r["fail"] < x0 <= r["value"]
    assert r["runs"] <= 8, r["runs"]


def test_bracket_takes_the_largest_fail_below_every_pass():
    def tr(pairs):
        return [{"x": x * 1e-12, "passed": p} for x, p in pairs]
    assert timing.bracket(tr([(1, False), (2, False), (3, True), (4, True)])) == (2e-12, 3e-12)
    # one trial out of order: a pass below a fail is not the boundary (every larger x must pass)
    assert timing.bracket(tr([(1, False), (2, True), (3, False), (4, True), (5, True)])) == (3e-12, 4e-12)
    assert timing.bracket(tr([(4, True), (3, False), (2, True), (1, False), (5, True)])) == (3e-12, 4e-12)
    assert timing.bracket(tr([(1, True), (2, True)])) == (None, 1e-12)
    assert timing.bracket(tr([(1, False), (2, False)])) == (2e-12, None)


@pytest.mark.parametrize("xmin", [55.5e-12, 80.25e-12])
def test_setup_clkq_is_the_least_d_to_q(monkeypatch, xmin):
    """D->Q = a parabola around xmin over the captured range: the least value and where, not the
    greatest (a search taking max would land at an end of the range)."""
    fail = 40e-12

    def dq(x):
        return None if x <= fail else 300e-12 + 1e9 * (x - xmin) ** 2
    run, _ = _fake_capture(fail, dq)
    monkeypatch.setattr(timing, "capture_run", run)
    setup = {"trials": [run(None, "setup", 1, [30e-12, 45e-12, 100e-12, 200e-12], 0, "s")],
             "value": 60e-12, "settled_cq": 300e-12, "fail": 59e-12, "delay": 0.0}
    r = timing.setup_clkq(_B(), 1, setup, "dq")
    assert abs(r["x"] - xmin) <= timing.RESOLUTION
    assert r["value"] == pytest.approx(300e-12, abs=1e-15)


def _planted_trial(first: float, whole: float, seen: list):
    """A trial stand-in: the first PREFIX edges pass from `first` V up, the whole pattern from
    `whole` V up (a later edge failing in between)."""
    def trial(b, v, whole_run=True):
        seen.append((round(v, 6), whole_run))
        lim = {"vdd": v, "edge": 1 if v < first else vmin.PREFIX + 3, "dut": 0, "from": 1, "to": 0,
               "kind": "too slow"}
        if v < first:
            return vmin.Trial(v, [f"fails early at {v}"], lim)
        if not whole_run:
            return vmin.Trial(v, partial=True)
        return vmin.Trial(v) if v >= whole else vmin.Trial(v, [f"fails late at {v}"], lim)
    return trial


@pytest.mark.parametrize("first,whole,want", [(0.3345, 0.3345, 0.34), (0.3355, 0.3355, 0.34), (0.3305, 0.3305, 0.34),
                                              (0.8, 0.8, 0.8), (0.3305, 0.4305, 0.44), (0.2005, 0.9005, 0.91)])
def test_vmin_is_the_least_passing_grid_point(monkeypatch, first, whole, want):
    """The least supply that passes the whole pattern, wherever the first PREFIX edges start to
    pass below it; it passes a whole run, 10 mV below fails, both simulated."""
    seen = []
    monkeypatch.setattr(vmin, "trial", _planted_trial(first, whole, seen))
    b = deck.Bench(None, Point("tt", 27.0, 1.2), Path("x"), Path("y"), Path("z"))
    r = vmin.measure(b)
    assert r["vmin"] == want and r["vmin_fail"] == round(want - 0.01, 6)
    assert (want, True) in seen and round(want - 0.01, 6) in {v for v, _ in seen}   # both ends simulated
    assert r["vmin_limit"]["vdd"] == round(want - 0.01, 6)       # the limit is the one at Vmin - 10 mV
    assert sum(w for _, w in seen) <= (3 if first == whole else 12), seen   # whole runs: nominal, floor, Vmin


def _vmin_wave(tmp_path, vdd: float, planted: dict, n: int = 10) -> deck.Wave:
    """A Vmin run's waveforms on a 1 ns grid: the DUT clock high for half a period after each
    capture edge, every DUT's Q at the rail of the bit its last capture edge took (10 ns after
    it), from the leading cycle's complement; `planted` {(pattern edge, DUT): how} changes that
    DUT's Q over that edge's cycle: "not captured" (it keeps the stored bit), "too slow" (it
    reaches the new bit 5 ns after the mid-cycle sample), "state lost" (it reaches the new bit,
    then the other rail a quarter period after the edge), or a voltage held over the cycle."""
    T = vmin.period()
    t = np.arange(0.0, vmin.cycle_end(len(vmin.PATTERN) - 1) + 0.5e-9, 1e-9)
    clk = np.zeros_like(t)
    for k in range(-1, len(vmin.PATTERN)):
        clk[(t >= vmin.capture_edge(k)) & (t < vmin.capture_edge(k) + T / 2)] = vdd
    cols = [t, clk]
    for i in range(n):
        q = np.full_like(t, vmin.before(0) * vdd)
        for k, bit in enumerate(vmin.PATTERN):
            c0, c1 = vmin.capture_edge(k), vmin.cycle_end(k)
            cyc = (t >= c0 + 10e-9) & (t < c1 + 10e-9)
            how = planted.get((k, i))
            q[cyc] = bit * vdd
            if how == "not captured":
                q[cyc] = vmin.before(k) * vdd
            elif how == "too slow":
                q[cyc & (t < vmin.sample_time(k) + 5e-9)] = vmin.before(k) * vdd
            elif how == "state lost":
                q[cyc & (t >= c0 + T / 4)] = (1 - bit) * vdd
            elif how is not None:
                q[cyc] = how
        cols.append(q)
    p = tmp_path / f"vmin_{len(planted)}_{abs(hash(tuple(sorted(planted.items(), key=repr))))}.dat"
    np.savetxt(p, np.column_stack(cols), header=" ".join(["time", "v(clk)"] + [f"v(q{i})" for i in range(n)]),
               comments=" ")
    return deck.Wave(p)


@pytest.mark.parametrize("wrong_at", [1, 3, 9, None])
def test_vmin_trial_judges_every_edge(monkeypatch, tmp_path, wrong_at):
    """A trial runs the leading cycle and the first PREFIX pattern edges, and the whole pattern
    only when they pass; a wrong sample at any edge fails it (in the short run or in the whole
    one), none passes."""
    vdd, runs = 0.33, []
    w = _vmin_wave(tmp_path, vdd, {} if wrong_at is None else {(wrong_at, 4): vdd * 0.5})

    def fake_run(b, st, tstop, tstep, tag):
        runs.append((tag, tstop))
        return w, {}
    monkeypatch.setattr(vmin, "run", fake_run)
    b = deck.Bench(None, Point("tt", 27.0, 1.2), Path("x"), Path("y"), Path("z"))
    got = vmin.trial(b, vdd)
    short = wrong_at is not None and wrong_at < vmin.PREFIX
    assert len(runs) == (1 if short else 2), runs
    assert runs[0][1] == vmin.cycle_end(vmin.PREFIX - 1)          # each run goes to its last cycle's end
    assert runs[-1][1] == (vmin.cycle_end(vmin.PREFIX - 1) if short else vmin.cycle_end(len(vmin.PATTERN) - 1))
    assert got.wrong == ([] if wrong_at is None else
                         [f"edge {wrong_at}: DUT 4 Q = 165.0 mV, captured {vmin.PATTERN[wrong_at]}"])
    assert (got.limit is None) == (wrong_at is None)


def test_vmin_without_a_bracket_stops(monkeypatch):
    b = deck.Bench(None, Point("tt", 27.0, 1.2), Path("x"), Path("y"), Path("z"))
    monkeypatch.setattr(vmin, "trial", lambda b, v, whole=True: vmin.Trial(v, ["wrong"]))
    with pytest.raises(BenchError, match="nominal"):
        vmin.measure(b)
    monkeypatch.setattr(vmin, "trial", lambda b, v, whole=True: vmin.Trial(v, partial=not whole))
    with pytest.raises(BenchError, match="lowest supply tried"):
        vmin.measure(b)


def test_vmin_stimulus_is_spec_s7():
    """SPEC S-7's Vmin stimulus (its words read from SPEC.md): a leading capture of the first
    bit's complement, then the 16 bits, one per 1 µs period; D moving at the clock's falling edge
    (its 50 % point on the clock source's rising 50 % point), half a period after one capture edge
    and half a period before the next; Q judged at mid-cycle, after the capture edge and before
    the clock or D moves, for the 16 pattern bits only."""
    md = specmd.read()["power_bench"]
    assert md["vmin_d_edge"] == "falling" and md["vmin_q_tol"] == vmin.q_tol()
    assert len(vmin.PATTERN) == md["vmin_bits"]
    T = vmin.period()
    assert T == pytest.approx(1e-6 / md["vmin_clock_mhz"])
    st = vmin.stimulus()
    edges = st.clock_edges()
    assert len(edges) == len(vmin.PATTERN) + 1 == st.cycles
    assert edges[0] == vmin.capture_edge(-1) and edges[1:] == [vmin.capture_edge(k) for k in range(16)]
    ((v0, ev),) = st.d
    assert v0 == 1 - vmin.PATTERN[0]
    rising_src = [t + T / 2 for t in edges]                        # the source's rising 50 %: DUT clock falls
    assert [t for t, _ in ev] == pytest.approx(rising_src[:-1])
    assert [b for _, b in ev] == vmin.PATTERN
    for k in range(16):
        assert vmin.capture_edge(k) - ev[k][0] == pytest.approx(T / 2)     # setup: half a period
        assert ev[k][0] - vmin.capture_edge(k - 1) == pytest.approx(T / 2)  # hold of the one before
        r = deck.ramp(md["clock_slew"] * 1e-9)
        assert vmin.capture_edge(k) < vmin.sample_time(k) <= vmin.capture_edge(k) + T / 2 - r / 2
        if k < 15:
            assert vmin.sample_time(k) < ev[k + 1][0] - deck.ramp(md["d_slew"] * 1e-9) / 2


def test_vmin_d_edge_other_than_spec_s7s_stops(monkeypatch):
    pb = dict(deck.pb(), vmin_d_edge="rising")
    monkeypatch.setattr(vmin, "pb", lambda: pb)
    with pytest.raises(BenchError, match="'rising' edge is not built"):
        vmin.stimulus()


@pytest.mark.parametrize("how", vmin.KINDS)
@pytest.mark.parametrize("k", [0, 1, 6])
def test_vmin_limit_names_the_kind(tmp_path, how, k):
    """Each way a sample goes wrong, planted at a 0 -> 1 and a 1 -> 0 capture (edges 0, 1, 6), is
    named with its edge and direction; "too slow" with when Q reached the rail."""
    vdd = 0.3
    w = _vmin_wave(tmp_path, vdd, {(k, 2): how})
    t = vmin.judge_trial(w, 10, vdd)
    assert t.wrong and t.wrong[0].startswith(f"edge {k}: DUT 2 ")
    lim = t.limit
    assert (lim["edge"], lim["dut"], lim["from"], lim["to"], lim["kind"]) == \
        (k, 2, vmin.before(k), vmin.PATTERN[k], how)
    if how == "too slow":
        want = vmin.sample_time(k) + 5e-9 - vmin.capture_edge(k)
        assert lim["t_rail"] == pytest.approx(want, abs=1.5e-9)
    assert lim["t_clock_fall"] == pytest.approx(vmin.period() / 2, abs=1.5e-9)
    assert how in vmin.limit_text(lim)


@pytest.mark.parametrize("order", ["lower DUT later", "lower DUT earlier"])
def test_vmin_limit_is_the_first_wrong_sample(tmp_path, order):
    """The limit is the earliest wrong sample (the least edge), whichever DUT holds it; of two at
    one edge, the lower DUT (planted at captures that change Q: 1 -> 0 at edges 5 and 11, 0 -> 1 at 6)."""
    vdd = 0.3
    planted = {(11, 1): "not captured", (5, 7): "too slow"} if order == "lower DUT later" else \
        {(5, 1): "too slow", (11, 7): "not captured"}
    t = vmin.judge_trial(_vmin_wave(tmp_path, vdd, planted), 10, vdd)
    first = min(planted)
    assert (t.limit["edge"], t.limit["dut"], t.limit["kind"]) == (*first, planted[first])
    assert len(t.wrong) == 2
    t = vmin.judge_trial(_vmin_wave(tmp_path, vdd, {(6, 8): "not captured", (6, 3): "not captured"}), 10, vdd)
    assert (t.limit["edge"], t.limit["dut"]) == (6, 3)


def test_vmin_limit_needs_its_whole_cycle(tmp_path):
    """A run that ends before the failing edge's cycle does cannot say what limits it: an error."""
    vdd = 0.3
    w = _vmin_wave(tmp_path, vdd, {(15, 0): "not captured"})
    keep = w.t <= vmin.sample_time(15) + 10e-9
    w.t = w.t[keep]
    w.cols = {k: v[keep] for k, v in w.cols.items()}
    with pytest.raises(BenchError, match="before edge 15's cycle ends"):
        vmin.judge_trial(w, 10, vdd)


# ---------------------------------------------------------------- judging samples, just past
class FakeWave:
    """Q of every DUT at a bit's rail, one sample moved."""

    def __init__(self, bits, t0, T, vdd, n, moved=None):
        self.bits, self.t0, self.T, self.vdd, self.n, self.moved = bits, t0, T, vdd, n, moved or {}

    def at(self, node, t):
        i = int(node[1:])
        k = int(round((t - self.t0) / self.T - 0.5 + 0.2))
        v = self.bits[k] * self.vdd
        return self.moved.get((k, i), v)


@pytest.mark.parametrize("frac,caught", [(0.1005, True), (0.0995, False)])
@pytest.mark.parametrize("bit_side", ["low", "high"])
def test_power_run_q_check_one_sample_just_past(frac, caught, bit_side):
    bs = power.bits(True)
    vdd, n = 1.2, 10
    k = next(j for j in range(spec.spec()["power_bench"]["warmup"], len(bs)) if bs[j] == (1 if bit_side == "high" else 0))
    q = frac * vdd if bit_side == "low" else vdd * (1 - frac)
    w = FakeWave(bs, power.T0, power.period(), vdd, n, {(k, 7): q})
    b = deck.Bench(None, Point("tt", 27.0, vdd), Path("x"), Path("y"), Path("z"))
    probs = power.check_q(b, w, bs)
    assert probs == ([f"edge {k}: DUT 7 Q = {q:.3f} V, captured {bs[k]}"] if caught else [])


@pytest.mark.parametrize("frac,caught", [(0.1005, True), (0.0995, False)])
@pytest.mark.parametrize("k", [9, 15])
def test_vmin_judge_one_sample_just_past(tmp_path, frac, caught, k):
    """A Q sample just outside its 10 % band is wrong, just inside is right (a 1 and a 0 sample)."""
    vdd = 0.33
    q = vdd * (1 - frac) if vmin.PATTERN[k] else vdd * frac
    w = _vmin_wave(tmp_path, vdd, {(k, 3): q})
    got = vmin.judge(w, 10, vdd)
    assert [x[2] for x in got] == ([f"edge {k}: DUT 3 Q = {q * 1e3:.1f} mV, captured {vmin.PATTERN[k]}"]
                                   if caught else [])


def test_wave_crossings_and_slew(tmp_path):
    p = tmp_path / "w.dat"
    t = np.linspace(0, 1e-9, 101)
    v = np.clip((t - 0.2e-9) / 0.5e-9, 0, 1) * 1.2
    np.savetxt(p, np.c_[t, v], header="time v(a)", comments=" ")
    w = deck.Wave(p)
    assert w.crossings("a", 0.6, True) == pytest.approx([0.45e-9])
    assert w.crossings("a", 0.6, False) == []
    assert w.slew("a", 1.2, True, 0, 1e-9) == pytest.approx(0.3e-9)
    with pytest.raises(BenchError, match="no waveform of b"):
        w.v("b")
    p.write_text("time v(a)\n0 0 0\n")
    with pytest.raises((BenchError, ValueError)):
        deck.Wave(p)


def test_run_that_stops_early_is_not_a_result(monkeypatch, tmp_path):
    """A run whose waveform ends before tstop is rerun with a nudged tstop, then raises."""
    d = dut.dut("erla_tgff_1")
    net = tmp_path / "dut.spice"
    net.write_text(".subckt erla_tgff_1 VSS VDD CLK D Q\n.ends\n")
    buf = tmp_path / "buf.spice"
    buf.write_text(".subckt erla_inv_4 VSS VDD A Y\n.ends\n")
    b = deck.Bench(d, POINTS[0], net, buf, tmp_path)
    tries = []

    def fake(text, run_dir, stem):
        tries.append(stem)
        (Path(run_dir) / f"{stem}.dat").write_text("time v(clk)\n0 0\n1e-9 0\n")
        return "ok"
    monkeypatch.setattr(deck.spice, "run_deck", fake)
    st = power.stimulus(power.bits(False, 0))
    with pytest.raises(BenchError, match="last time point"):
        deck.run(b, st, 5e-9, 10e-12, "short")
    assert len(tries) == deck.NUDGES + 1


# ---------------------------------------------------------------- the bench's inputs
def test_deck_carries_spec_md_numbers(tmp_path):
    """The rendered deck holds SPEC.md S-7's numbers (read from SPEC.md itself): ten DUTs on one
    buffer, 3 fF per Q, a 500 MHz clock of 0.0966 ns slew, D edges of 0.0966 ns slew."""
    md = specmd.read()["power_bench"]
    d = dut.dut("sg13g2_dfrbp_1")
    net = tmp_path / "dut.spice"
    net.write_text(".subckt sg13g2_dfrbp_1 CLK VSS D Q_N Q RESET_B VDD\n.ends\n")
    buf = tmp_path / "buf.spice"
    buf.write_text(".subckt erla_inv_4 VSS VDD A Y\n.ends\n")
    b = deck.Bench(d, POINTS[0], net, buf, tmp_path)
    st = power.stimulus(power.bits(True))
    text = deck.deck(b, st, 1e-9, 1e-12, [], ["v(clk)"], "w.dat", "test")
    xd = re.findall(r"(?m)^Xdut\d+ .*$", text)
    assert len(xd) == md["duts"] and all(" vdd " in x and x.endswith("sg13g2_dfrbp_1") for x in xd)
    assert all(re.search(r"x\d+_q_n", x) for x in xd)                       # Q_N open, its own net
    assert len(re.findall(rf"(?m)^Cq\d+ q\d+ 0 {md['q_load'] * 1e-12:.9g}$", text)) == md["duts"]
    assert re.search(r"(?m)^Xbuf ck_src clk vdd vss|^Xbuf vss vdd ck_src clk", text), "buffer A/Y"
    ck = [float(x) for x in re.search(r"(?m)^Vck ck_src 0 PWL\((.*)\)$", text).group(1).split()]
    t, v = ck[0::2], ck[1::2]
    falls = [t[i] for i in range(1, len(t)) if v[i - 1] > v[i]]
    assert np.diff(falls) == pytest.approx(1e-6 / md["clock_mhz"])
    edge = t[2] - t[1]
    assert edge * 0.6 == pytest.approx(md["clock_slew"] * 1e-9)              # 20-80 % of the ramp
    dd = [float(x) for x in re.search(r"(?m)^Vd0 d0 0 PWL\((.*)\)$", text).group(1).split()]
    assert (dd[4] - dd[2]) * 0.6 == pytest.approx(md["d_slew"] * 1e-9)


def test_activity_window_holds_the_spec_pattern_once():
    md = specmd.read()["power_bench"]
    bs = power.bits(True)
    w0, n = md["warmup"], md["cycles"]
    assert len(bs) == w0 + n and bs[w0:] == md["activity_pattern"]
    assert sum(a != b for a, b in zip(bs[w0 - 1:-1], bs[w0:])) == 4
    a, z = power.window()
    assert z - a == pytest.approx(n / (md["clock_mhz"] * 1e6))
    assert power.bits(False, 1) == [1] * (w0 + n)


@pytest.mark.parametrize("garble,why", [
    ({"ties": '{ RESET_B = "VDDX" }'}, "ties must name VDD or VSS"),
    ({"layout": '"gds"'}, "layout is 'erla' or 'kit'"),
])
def test_garbled_dut_data_stops(monkeypatch, tmp_path, garble, why):
    text = dut.DUTS_FILE.read_text()
    for k, v in garble.items():
        text = re.sub(rf"(?m)^(\[dut\.sg13g2_dfrbp_1\][\s\S]*?^){k} = .*$", rf"\g<1>{k} = {v}", text, count=1)
    p = tmp_path / "duts.toml"
    p.write_text(text)
    monkeypatch.setattr(dut, "DUTS_FILE", p)
    with pytest.raises(BenchError, match=re.escape(why)):
        dut.dut("sg13g2_dfrbp_1")


def test_unknown_dut_and_missing_data_stop(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match="not a DUT"):
        dut.dut("sg13g2_dfrbp_2")
    monkeypatch.setattr(dut, "DUTS_FILE", tmp_path / "none.toml")
    with pytest.raises(FileNotFoundError):
        dut.dut("erla_tgff_1")


def test_a_port_the_data_does_not_name_stops(tmp_path):
    """An extracted port that is neither clock, data, output, tie, open output nor supply has no
    net: the instance line refuses it (never a floating pin)."""
    from erla import extract
    net = tmp_path / "dut.spice"
    net.write_text(".subckt sg13g2_dfrbp_1 CLK VSS D Q_N Q RESET_B VDD SCE\n.ends\n")
    d = dut.dut("sg13g2_dfrbp_1")
    with pytest.raises(extract.ExtractError, match="SCE"):
        extract.instance_line("X", net, d.name, d.nets("clk", "d", "q", "x"))


def test_erla_dut_pins_come_from_cell_toml():
    for name in build.sequential_cells():
        d, cd = dut.dut(name), build.definition(name)
        assert (d.clock, d.data, d.output) == (cd["ff"]["clocked_on"], cd["ff"]["next_state"], cd["outputs"][0])
    assert set(build.sequential_cells()) <= set(dut.names())


# ---------------------------------------------------------------- the bench beside the Liberty
@pytest.mark.parametrize("corner", spec.corners())
def test_tgff_leakage_states_equal_its_liberty(ffbench_figures, corner):
    """Two benches, one definition: the S-7 bench's per-state leakage of erla_tgff_1 equals the
    committed Liberty's leakage_power of the same state (both Magic extraction, the same corner)
    within the Liberty gate (1 %)."""
    p = Point.of(corner)
    f = ffbench_figures[("erla_tgff_1", p.tag())]
    flat = liberty.flat(liberty.read(ROOT / "lib" / spec.corner(corner)["lib"], cells=["erla_tgff_1"]))
    lib = {k.split("[", 1)[1].rstrip("]"): v for k, v in flat.items()
           if k.startswith("erla_tgff_1/leakage_power[") and k.endswith("]")}
    assert len(lib) == 8 == len(f["leakage_states"]), (lib, f["leakage_states"])
    for when, w in f["leakage_states"].items():
        assert when in lib, (when, list(lib))
        assert w * 1e12 == pytest.approx(lib[when], rel=GATES["lib_rel"]), when


# ---------------------------------------------------------------- make temp-sweep
SWEEP_JSON = report.SWEEP.with_suffix(".json")


def test_committed_sweep_holds_every_point():
    """reports/temp_sweep.json holds both DUTs at every point of SPEC S-4's sweep, and
    reports/temp_sweep.md is it rendered, every issue row at every point."""
    figs, pts = report.load(SWEEP_JSON)
    ts = spec.spec()["temp_sweep"]
    want = [Point.of(c, t) for c, temps in ts.items() for t in temps]
    assert pts == want
    assert set(figs) == {(d, p.tag()) for d in dut.names() for p in want}
    text = block(report.SWEEP.read_text())
    assert text == report.render(figs, pts)
    c = cells(text)
    for p in want:
        h = [x for x, _ in c if x.startswith(f"{p.corner} at {p.temp:g} °C, VDD {p.vdd:g} V")]
        assert h and all((h[0], label) in c for label in ISSUE_ROWS), p


def test_make_temp_sweep_at_one_temperature(tmp_path):
    """`make temp-sweep` at one sweep point (tt, -40 °C) writes its JSON and table, and every
    figure is the committed sweep's for the point (within the Liberty gate)."""
    ts = spec.spec()["temp_sweep"]
    p = Point.of("tt", ts["tt"][0])
    out = tmp_path / "sweep.md"
    r = subprocess.run(["make", "-s", "temp-sweep", f"SWEEP_CORNERS={p.corner}", f"SWEEP_TEMPS={p.temp:g}",
                        f"SWEEP_OUT={out}"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-3000:]
    got, pts = report.load(out.with_suffix(".json"))
    assert pts == [p] and block(out.read_text()) == report.render(got, pts)
    committed, _ = report.load(SWEEP_JSON)
    assert mismatches({k: v for k, v in committed.items() if k[1] == p.tag()}, got) == []


# ---------------------------------------------------------------- the issue 26 case (c-s7-vmin)
# A bench written apart from the project (SPEC S-7's Vmin words: a leading cycle, D at the clock's
# falling edge) gives single-supply verdicts, the Vmin of each DUT at tt and slow, and what limits
# it. Its points run through this bench; its table is compared with the committed figures.
VMIN_CASE = shared_cases.load("c-s7-vmin")
LIMITER_MISS = re.compile(r"`\[limiter\] (\w+)\.(\w+)` (edge|direction|kind)\b")


@pytest.mark.parametrize("name", sorted(VMIN_CASE["point"]))
def test_case_vmin_point(cell_gds, run_root, name):
    """Each single-supply point of the case: every DUT captures every bit ("pass"), or some sample
    is wrong and the first one is the case's (pattern bit, direction, kind)."""
    pt = VMIN_CASE["point"][name]
    d, p = dut.dut(pt["dut"]), Point.of(pt["corner"])
    root = run_root / "case_vmin" / name
    b = deck.Bench(d, p, dut.netlist(d, p.corner, root / "extract"), dut.buffer_netlist(p.corner, root / "extract"),
                   root / "run")
    (root / "run").mkdir(parents=True, exist_ok=True)
    t = vmin.trial(b, pt["vdd"])
    print(f"{name}: {pt['dut']} {pt['corner']} {pt['vdd']:g} V: {'fails' if t else 'passes'} "
          f"{t.wrong[:2]} {vmin.limit_text(t.limit) if t.limit else ''}")
    assert pt["expect"] in ("pass", "fail"), pt
    if pt["expect"] == "pass":
        assert not t, f"{name}: wrong samples at {pt['vdd']:g} V: {t.wrong[:3]}"
        return
    assert t, f"{name}: every sample right at {pt['vdd']:g} V, the case says it fails"
    want = shared_cases.limit(pt["first_miss"])
    got = {k: t.limit[k] for k in ("edge", "from", "to", "kind")}
    assert got == {k: want[k] for k in got}, (vmin.limit_text(t.limit), pt["first_miss"])


LIMITER_ROWS = sorted((n, c) for n, by in VMIN_CASE.get("limiter", {}).items() for c in by)


@pytest.mark.parametrize("name,corner", LIMITER_ROWS, ids=[f"{n}-{c}" for n, c in LIMITER_ROWS])
def test_case_vmin_limiter_run(cell_gds, run_root, name, corner):
    """Each limiter row of the case run through this bench at the row's own supply (its Vmin -
    10 mV): the run fails, and its first wrong sample has the case's pattern bit, direction and
    kind, but where UNMET.md lists it as not met (then it must still differ). The trial stops at
    the short first run when a sample of the pattern's first PREFIX bits is wrong, so a row whose
    bit lies there costs one short transient."""
    text = VMIN_CASE["limiter"][name][corner]
    want = shared_cases.limit(text)
    assert want["mv"] is not None, f"{name}.{corner}: the row names no supply: {text!r}"
    d, p = dut.dut(name), Point.of(corner)
    root = run_root / "case_vmin_limiter" / f"{name}_{corner}"
    b = deck.Bench(d, p, dut.netlist(d, p.corner, root / "extract"), dut.buffer_netlist(p.corner, root / "extract"),
                   root / "run")
    (root / "run").mkdir(parents=True, exist_ok=True)
    t = vmin.trial(b, want["mv"] * 1e-3)
    print(f"{name} {corner}: ours {vmin.limit_text(t.limit) if t else 'passes'}; the case {text!r}")
    assert t, f"{name} {corner}: every sample right at {want['mv']} mV, the case says {text!r}"
    listed = {w for n, c, w in _limiter_misses() if (n, c) == (name, corner)}
    assert _differs(t.limit, want) == listed, (
        f"{name} {corner}: ours {vmin.limit_text(t.limit)!r}, the case {text!r}; differing "
        f"{sorted(_differs(t.limit, want))}, listed in UNMET.md {sorted(listed)}")


LIMIT_PARTS = (("edge", ("edge",)), ("direction", ("from", "to")), ("kind", ("kind",)))


def _differs(got: dict, want: dict) -> set:
    """Which parts of a limit ("edge", "direction", "kind") differ between ours and the case's."""
    return {what for what, keys in LIMIT_PARTS if any(got[k] != want[k] for k in keys)}


def test_limit_comparison_names_each_part():
    """The limiter comparison names exactly the part that differs: the next pattern bit, the
    other direction, each other kind, and two parts at once; an equal limit differs in none."""
    base = {"edge": 1, "from": 1, "to": 0, "kind": "too slow"}
    assert _differs(base, dict(base)) == set()
    assert _differs(base, dict(base, edge=2)) == {"edge"}
    assert _differs(base, dict(base, edge=0)) == {"edge"}
    assert _differs(base, dict(base, **{"from": 0, "to": 1})) == {"direction"}
    assert _differs(base, dict(base, to=1)) == {"direction"}
    for k in shared_cases.KINDS:
        assert _differs(base, dict(base, kind=k)) == ({"kind"} if k != base["kind"] else set())
    assert _differs(base, dict(base, edge=3, kind="not captured")) == {"edge", "kind"}


def _limiter_misses() -> set:
    """(DUT, corner, what) of the case's limiter rows that UNMET.md lists as not met."""
    return {m.groups() for m in LIMITER_MISS.finditer((ROOT / "UNMET.md").read_text())}


def test_case_vmin_table(committed):
    """Every Vmin of the case within its tolerance of the committed figure, and what limits it
    (at Vmin - 10 mV: the pattern bit, the direction, the kind) the case's, but where UNMET.md
    lists it as not met; a listed miss that now agrees is stale and fails too."""
    figs, _ = committed
    tol = VMIN_CASE["vmin"]["tolerance_mV"]
    off = []
    for name, by_corner in VMIN_CASE["vmin"].items():
        if name == "tolerance_mV":
            continue
        for corner, mv in by_corner.items():
            got = figs[(name, Point.of(corner).tag())]["vmin"] * 1e3
            if not abs(got - mv) <= tol + 1e-6:
                off.append(f"{name} {corner}: Vmin {got:.0f} mV, the case {mv} mV (± {tol} mV)")
    assert not off, off
    listed, misses = _limiter_misses(), set()
    for name, by_corner in VMIN_CASE.get("limiter", {}).items():
        for corner, text in by_corner.items():
            want = shared_cases.limit(text)
            got = figs[(name, Point.of(corner).tag())]["vmin_limit"]
            if want["mv"] is not None:
                assert round(got["vdd"] * 1e3) == want["mv"], (name, corner, got["vdd"], text)
            for what in _differs(got, want):
                misses.add((name, corner, what))
                print(f"{name} {corner} {what}: ours {vmin.limit_text(got)!r}; the case {text!r}")
    assert misses <= listed, f"not met and not listed in UNMET.md: {sorted(misses - listed)}"
    assert listed <= misses, f"UNMET.md lists limiter rows that now agree: {sorted(listed - misses)}"


def test_case_limit_sentences_are_read():
    """The case reader takes the bit, direction and kind of a limit sentence, and refuses one it
    cannot read (never a pass on an unread text)."""
    got = shared_cases.limit("300 mV: first wrong sample at the third pattern bit (0 → 0), Q leaves 0: state lost")
    assert got == {"edge": 2, "from": 0, "to": 0, "kind": "state lost", "mv": 300}
    for bad in ("the first bit (0 -> 1): not captured", "the second pattern bit: too slow",
                "the first pattern bit (0 -> 1): slow", "the first pattern bit (0 -> 1): too slow, not captured"):
        with pytest.raises(shared_cases.CaseError):
            shared_cases.limit(bad)
