"""Unit tests of the characterization path: SPICE parser and runner checks, the driver-waveform
stretcher, internal energy, and each cell's committed Liberty against its
regeneration (the writer/reader and the gate itself: tests/test_liberty.py)."""
from __future__ import annotations

import functools

import numpy as np
import pytest

import shared_cases
from erla import build, char, extract, liberty, spec, spice

ROOT = spec.ROOT
CONV = spec.conventions()
LO, HI, MID = CONV["slew_lower"], CONV["slew_upper"], CONV["delay_threshold"]


# ---------------------------------------------------------------- parser
NG_OUT = """
  Measurements for Transient Analysis

tlast               =  2.642442e+00 at=  2.642442e-09
d1                  =  1.184100e-10 targ=  2.9e-10 trig=  1.7e-10
s1                  =  -9.004200e-11
"""


def test_parse_returns_numbers():
    m = spice.parse(NG_OUT, ["tlast", "d1", "s1"])
    assert m == {"tlast": 2.642442, "d1": 1.1841e-10, "s1": -9.0042e-11}


def test_parse_raises_on_missing_measure():
    with pytest.raises(spice.SpiceError, match="d2 missing"):
        spice.parse(NG_OUT, ["d1", "d2"])


def test_parse_raises_on_failed_measure():
    out = NG_OUT + ("Error: measure  y2b  find(AT) : out of interval\n"
                    " .meas tran y2b find v(y) at=1.08932449e-08 failed!\n")
    with pytest.raises(spice.SpiceError, match="y2b failed"):
        spice.parse(out, ["d1", "y2b"])


def test_meas_names_from_deck():
    deck = ".meas tran d1 TRIG v(a) VAL=0.6 RISE=1\n.MEAS dc ivdd FIND i(vvdd) AT=0\nmeas tran tlast MAX v(t)\n"
    assert spice.meas_names(deck) == ["d1", "ivdd", "tlast"]


def _fake_runs(monkeypatch, outputs):
    """Make run_deck hand back the given outputs in turn; record the decks it got."""
    decks = []

    def fake(deck, run_dir, stem="deck"):
        decks.append(deck)
        return outputs[len(decks) - 1]
    monkeypatch.setattr(spice, "run_deck", fake)
    monkeypatch.setattr(spice, "render", lambda name, p: f"* tstop={p['tstop']}\n.meas tran tlast MAX v(t)\n")
    return decks


def test_runner_reruns_with_nudged_tstop_on_timestep_too_small(monkeypatch, tmp_path):
    decks = _fake_runs(monkeypatch, ["doAnalyses: Timestep too small\n",
                                     f"tlast = {1e-9 * (1 + spice.NUDGE) * 1e9:.9e}\n"])
    m = spice.run_bench("any", {"tstop": 1e-9}, tmp_path)
    assert len(decks) == 2
    assert float(decks[1].split("tstop=")[1].split()[0]) == pytest.approx(1e-9 * (1 + spice.NUDGE))
    assert m["tlast"] == pytest.approx(1.001)


def test_runner_checks_last_time_point(monkeypatch, tmp_path):
    # the data end early every time (no error message): must rerun, then raise
    _fake_runs(monkeypatch, ["tlast = 0.5\n"] * (spice.NUDGES + 1))
    with pytest.raises(spice.SpiceError, match="last time point"):
        spice.run_bench("any", {"tstop": 1e-9}, tmp_path)


# ---------------------------------------------------------------- waveform stretcher
def _synthetic_edge(rising: bool):
    """A driver-like edge: slow start, Miller dip below the rail, exponential tail."""
    t = np.linspace(0, 1e-9, 20001)
    x = np.clip((t - 0.1e-9) / 0.15e-9, 0, None)
    u = 1 - np.exp(-x ** 1.6) - 0.01 * np.exp(-((t - 0.08e-9) / 0.02e-9) ** 2)
    v = u if rising else 1 - u
    return t, 1.2 * v


def _pwl_slew(pts, vdd, rising):
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts]) / vdd
    if not rising:
        v = 1 - v
    return np.interp(HI, v, t) - np.interp(LO, v, t), np.interp(MID, v, t)


@pytest.mark.parametrize("rising", [True, False])
def test_stretched_pwl_has_requested_slew(rising):
    t, v = _synthetic_edge(rising)
    shape = char.shape_from_wave(t, v, 1.2, rising)
    for slew_ns in CONV["index_slews"]:
        sh = char.stretch(shape, slew_ns * 1e-9, LO, HI)
        pts = char.pwl_edges([(0.2e-9, sh)], 1.2, v0=0.0 if rising else 1.0)
        got, _ = _pwl_slew(pts, 1.2, rising)
        assert got == pytest.approx(slew_ns * 1e-9, rel=0.01)
        assert all(b[0] > a[0] for a, b in zip(pts[1:], pts[2:]))     # time increases
        assert min(p[1] for p in pts) >= 0 and max(p[1] for p in pts) <= 1.2   # within the rails


def test_driver_shape_from_kit_buffer_stretches_to_slew(tmp_path):
    """The real buf_1 edges (tt corner) stretched to each index slew: 20-80 % within 1 %."""
    c = char.Corner.from_spec("tt")
    job = {"kind": "driver", "root": str(tmp_path), "corner": {"name": "tt", "vdd": c.vdd,
           "params": c.sim_params()}, "slew": CONV["figure_slew"] * 1e-9,
           "load": CONV["figure_load"] * 1e-12, "hold": 3e-9, "lo": LO, "hi": HI}
    sh = char._run(job)
    for edge, rising in (("rise", True), ("fall", False)):
        shape = char.Shape(np.array(sh[edge][0]), np.array(sh[edge][1]))
        assert np.all(np.diff(shape.t) > 0)
        for slew_ns in CONV["index_slews"]:
            pts = char.pwl_edges([(0.1e-9, char.stretch(shape, slew_ns * 1e-9, LO, HI))], c.vdd,
                                 v0=0.0 if rising else 1.0)
            got, t50 = _pwl_slew(pts, c.vdd, rising)
            assert got == pytest.approx(slew_ns * 1e-9, rel=0.01)
            assert char.pwl_crossing(pts, MID * c.vdd, rising) == pytest.approx(t50, rel=1e-9)


# ---------------------------------------------------------------- functions
def test_function_evaluation_and_sense():
    assert char.evaluate("!A", {"A": 0}) and not char.evaluate("!(A)", {"A": 1})
    assert char.evaluate("A&!B | C", {"A": 1, "B": 0, "C": 0})
    assert not char.evaluate("(A^B)", {"A": 1, "B": 1})
    inv = char.CellDef("x", ("A",), {"Y": "!A"})
    buf = char.CellDef("x", ("A",), {"X": "A"})
    assert char.unateness(inv, "Y", "A") == "negative_unate"
    assert char.unateness(buf, "X", "A") == "positive_unate"


def test_erla_inv_1_definition():
    cd = char.cell_def("erla_inv_1")
    assert cd.inputs == ("A",) and cd.outputs == ("Y",)
    assert char.unateness(cd, "Y", "A") == "negative_unate"


def test_instance_connects_ports_by_name(tmp_path):
    net = tmp_path / "c.spice"
    net.write_text(".subckt c Y A VSS VDD\n.ends\n")
    line = extract.instance_line("X1", net, "c", {"A": "in", "Y": "out", "VDD": "vdd", "VSS": "gnd"})
    assert line == "X1 out in gnd vdd c"
    with pytest.raises(extract.ExtractError, match="no net"):
        extract.instance_line("X1", net, "c", {"A": "in", "Y": "out", "VDD": "vdd"})


def test_extract_unknown_cell_raises(tmp_path):
    gds = extract.kit_cell_gds("sg13g2_inv_1", tmp_path)
    with pytest.raises(extract.ExtractError, match="no_such_cell"):
        extract.extract(gds, "no_such_cell", "tt", tmp_path / "x")


# ---------------------------------------------------------------- internal energy (S-5)
def _arc_job(netlist, xdut, corner, shape, slew_ns, load_pf, root):
    c = {"name": corner.name, "vdd": corner.vdd, "params": corner.sim_params()}
    return {"kind": "arc", "root": str(root), "corner": c, "shape": shape, "slew": slew_ns * 1e-9,
            "load": load_pf, "lo": LO, "hi": HI, "mid": MID, "out_edges": ("FALL", "RISE"),
            "netlist": str(netlist), "xdut": xdut, "pin": "a", "out": "y", "tag": "e"}


def test_internal_energy_formula(monkeypatch, tmp_path):
    """E_int = 1/2*VDD*(Q_VDD + Q_VSS) - 1/2*C_L*VDD*|dV_out| on each edge, from made-up charges:
    edge 1 output falls (load charge C_L*V through VSS), edge 2 rises (through VDD)."""
    vdd, cl = 1.2, 0.02                              # V, pF
    qload = cl * 1e-12 * vdd
    a1, b1, a2, b2 = 0.3e-15, 0.9e-15, 1.1e-15, 0.2e-15   # C: non-load charge of each supply
    meas = {"tlast": 0.0, "d1": 1e-10, "s1": 1e-10, "d2": 1e-10, "s2": 1e-10,
            "q1": -a1, "qs1": b1 + qload, "q2": -(a2 + qload), "qs2": b2,   # i(vvdd) < 0 delivering
            "y1a": vdd, "y1b": 0.0, "y2a": 0.0, "y2b": vdd, "qin1": -1e-15, "qin2": 1e-15}
    monkeypatch.setattr(spice, "run_bench", lambda *a, **k: dict(meas))
    c = char.Corner("tt", "mos_tt", vdd, 27.0, "ngspice()", "x.lib")
    shape = {"rise": ([0.0, 1e-10], [0.0, 1.0]), "fall": ([0.0, 1e-10], [1.0, 0.0])}
    r = char.arc_job(dict(_arc_job("x.spice", "Xdut", c, shape, 0.1, cl, tmp_path),
                          corner={"name": "tt", "vdd": vdd, "params": {}}))
    assert r["e1"] == pytest.approx(0.5 * vdd * (a1 + b1), rel=1e-12)
    assert r["e2"] == pytest.approx(0.5 * vdd * (a2 + b2), rel=1e-12)


@pytest.fixture(scope="module")
def inv_tt(tmp_path_factory):
    """erla_inv_1 built now, Magic-extracted at tt, with the tt driver shape."""
    from erla import build
    root = tmp_path_factory.mktemp("eint")
    gds = build.build_gds("erla_inv_1", root / "erla_inv_1.gds")
    net = extract.extract(gds, "erla_inv_1", "tt", root / "x")
    x = extract.instance_line("Xdut", net, "erla_inv_1", {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "vss"})
    c = char.Corner.from_spec("tt")
    shape = char._run({"kind": "driver", "root": str(root), "corner": {"name": "tt", "vdd": c.vdd,
                       "params": c.sim_params()}, "slew": CONV["figure_slew"] * 1e-9,
                       "load": CONV["figure_load"] * 1e-12, "hold": 3e-9, "lo": LO, "hi": HI})
    return net, x, c, shape, root


@pytest.mark.parametrize("slew, load", [(CONV["figure_slew"], CONV["figure_load"]),
                                        (CONV["index_slews"][0], CONV["index_loads"][0]),
                                        (CONV["index_slews"][-1], CONV["index_loads"][-1])])
def test_internal_energy_sums_to_supply_energy_less_load_cv2(inv_tt, slew, load):
    """Simulated on erla_inv_1: rise + fall = VDD energy of the whole cycle - C_L*VDD^2, and each
    edge is non-negative. Slack 0.005 fJ: the last time step of the run (outside the windows) and
    leakage; the identity held within 0.001 fJ when written."""
    net, x, c, shape, root = inv_tt
    r = char.arc_job(_arc_job(net, x, c, shape, slew, load, root))
    total = r["e_vdd1"] + r["e_vdd2"]                     # J, VDD energy of the whole cycle
    assert r["e1"] + r["e2"] == pytest.approx(total - load * 1e-12 * c.vdd ** 2, abs=5e-18)
    assert r["e1"] >= 0 and r["e2"] >= 0


def test_committed_internal_power_non_negative():
    """Every rise_power / fall_power entry of erla_inv_1 in the committed libraries is >= 0 and
    the two edges are alike (an inverter: within a factor 1.5 of each other)."""
    for n in spec.corners():
        f = liberty.flat(liberty.read(ROOT / "lib" / spec.corner(n)["lib"]))
        rp = f["erla_inv_1/Y/internal_power[A]/rise_power"]
        fp = f["erla_inv_1/Y/internal_power[A]/fall_power"]
        assert (rp >= 0).all() and (fp >= 0).all(), n
        assert (rp / fp < 1.5).all() and (fp / rp < 1.5).all(), n


# ---------------------------------------------------------------- committed Liberty (S-6.5)
@functools.cache
def regenerated(cell: str) -> dict:
    """`cell` rebuilt from source now and re-characterized at every corner (once per session):
    ({corner: the regenerated Liberty, written out and read back (erla.liberty Group)},
    {corner: characterize's library-data dict})."""
    root = spec.build_dir() / "char" / "regen" / cell
    gds = build.build_gds(cell, root / f"{cell}.gds")
    data = char.characterize(cell, gds, spec.corners(), run_root=root)
    return {n: liberty.parse(liberty.write_library(data[n])) for n in spec.corners()}, data


@pytest.mark.parametrize("cell", build.cell_names())
def test_committed_liberty_matches_regeneration(cell):
    """Each cell rebuilt from source now, re-characterized at every corner (the flip-flop too:
    its full tables, erla.char.seq): the committed lib/ files' header and the cell's entry equal
    the regenerated ones (text and indices exactly, every measured value within 1 % or 0.5 ps;
    erla.liberty.compare)."""
    bad = char.compare_committed(cell, regenerated(cell)[1], ROOT / "lib")
    assert set(bad) == set(spec.corners())
    assert all(not rows for rows in bad.values()), bad


# ---------------------------------------------------------------- the issue 34 and 35 cases
# Benches written apart from the project give erla_tgff_1's Q transitions at the smallest load
# over the CLK slew index (c-ff-qtran: the time step must follow Q's own edge) and CLK->Q delays
# off the tables' diagonal (c-clkq-offdiag: a table with its axes exchanged reads otherwise).
# Each point's entry of the committed Liberty and of the regenerated one is compared with them.
QTRAN, OFFDIAG = shared_cases.load("c-ff-qtran"), shared_cases.load("c-clkq-offdiag")
FF = "erla_tgff_1"
ARC = f"{FF}/Q/timing[CLK,rising_edge]"


def table_entry(flat: dict, table: str, slew: float, load: float) -> float:
    """The entry of `table` (cell_rise, rise_transition, ...) of erla_tgff_1's CLK->Q arc at the
    index point (CLK slew ns, load pF); a point off the indices, or a missing table, raises."""
    v, i1, i2 = (flat[f"{ARC}/{table}{k}"] for k in ("", "/index_1", "/index_2"))
    i = [k for k, x in enumerate(i1) if abs(x - slew) <= 1e-9]
    j = [k for k, x in enumerate(i2) if abs(x - load) <= 1e-9]
    if len(i) != 1 or len(j) != 1:
        raise KeyError(f"({slew}, {load}) is not an index point of {table}: {list(i1)} x {list(i2)}")
    return float(v[i[0], j[0]])


def case_misses(flats: dict, case: dict, tables: dict) -> list[str]:
    """Every (point, table) of a case whose Liberty entry lies off the case's value: `flats`
    {corner: liberty.flat}, `tables` {table: (the case's key, unit to ns)}; the tolerance is the
    case's tolerance_ps (absolute) or tolerance_rel (relative)."""
    out = []
    for name, pt in sorted(case["point"].items()):
        for table, (key, unit) in tables.items():
            got, want = table_entry(flats[pt["corner"]], table, pt["clk_slew_ns"], pt["load_pF"]), pt[key] * unit
            tol = case["tolerance_ps"] * 1e-3 if "tolerance_ps" in case else case["tolerance_rel"] * abs(want)
            if not abs(got - want) <= tol + 1e-12:
                out.append(f"{name} {table}: Liberty {got * 1e3:.1f} ps, the case {want * 1e3:.1f} ps")
    return out


QTRAN_TABLES = {"rise_transition": ("rise_transition_ps", 1e-3), "fall_transition": ("fall_transition_ps", 1e-3)}
OFFDIAG_TABLES = {"cell_rise": ("cell_rise_ps", 1e-3), "cell_fall": ("cell_fall_ps", 1e-3)}
CASES = {"c-ff-qtran": (QTRAN, QTRAN_TABLES), "c-clkq-offdiag": (OFFDIAG, OFFDIAG_TABLES)}


def committed_flats() -> dict:
    return {n: liberty.flat(liberty.read(ROOT / "lib" / spec.corner(n)["lib"]), cells=[FF])
            for n in spec.corners()}


@pytest.mark.parametrize("case", sorted(CASES))
def test_case_committed_liberty(case):
    """Each point of the case on the committed Liberty: within the case's tolerance."""
    c, tables = CASES[case]
    assert case_misses(committed_flats(), c, tables) == []


@pytest.mark.parametrize("case", sorted(CASES))
def test_case_regenerated_liberty(case):
    """Each point of the case on the Liberty regenerated now (the regeneration above)."""
    c, tables = CASES[case]
    flats = {n: liberty.flat(g, cells=[FF]) for n, g in regenerated(FF)[0].items()}
    assert case_misses(flats, c, tables) == []


def test_case_comparison_fails_just_past_its_tolerance():
    """Planted on the committed Liberty, one point at a time: an entry moved just past the
    case's tolerance (either side) fails on that point alone; one moved just inside passes; the
    CLK->Q tables with their axes exchanged fail at the off-diagonal points; a point off the
    indices raises."""
    import copy
    base = committed_flats()
    for case, (c, tables) in CASES.items():
        name, pt = sorted(c["point"].items())[-1]
        table, (key, unit) = next(iter(tables.items()))
        want = pt[key] * unit
        tol = c["tolerance_ps"] * 1e-3 if "tolerance_ps" in c else c["tolerance_rel"] * want
        for sign in (1, -1):
            for k, expect in ((1.001, [f"{name} {table}"]), (0.999, [])):
                f = copy.deepcopy(base)
                v, i1, i2 = (f[pt["corner"]][f"{ARC}/{table}{s}"] for s in ("", "/index_1", "/index_2"))
                i, j = list(i1).index(pt["clk_slew_ns"]), list(i2).index(pt["load_pF"])
                v[i, j] = want + sign * k * tol
                got = [m.split(":")[0] for m in case_misses(f, c, tables) if m.startswith(f"{name} {table}:")]
                assert got == expect, (case, sign, k, got)
    f = copy.deepcopy(base)
    for n in f:
        for t in ("cell_rise", "cell_fall"):
            f[n][f"{ARC}/{t}"] = f[n][f"{ARC}/{t}"].T.copy()
    bad = case_misses(f, OFFDIAG, OFFDIAG_TABLES)
    assert {m.split(":")[0] for m in bad} == {f"{p} {t}" for p in OFFDIAG["point"] for t in OFFDIAG_TABLES}, bad
    with pytest.raises(KeyError):
        table_entry(base["tt"], "cell_rise", 0.5, 0.001)
