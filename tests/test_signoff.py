"""Sign-off of every ERLA cell (SPEC S-6.2, S-6.3, S-6.7): the kit's DRC on each cell alone,
on an abutment array beside kit cells and on the PCell grid; strict-port LVS against the hand
schematic; and the damaged copies of tests/cases/damaged_layout.toml caught by the named check.

Every DRC and LVS run of this file is started at once by the fixture ``runs``, in a pool of
ERLA_JOBS threads (each run is one kit process, DRC with --mp=1); each test waits for its own
run's result and judges that alone (a run that raises fails only its own test)."""
from __future__ import annotations

from concurrent.futures import Future, ThreadPoolExecutor

import pytest

import damage
from erla import arrays, build, drc, lvs
from erla.char import jobs_default


@pytest.fixture(scope="module")
def runs(cell_gds, run_root):
    """{key: Future of the run's result}: ("drc", cell), ("drc", top of the abutment array and of
    the PCell grid), ("lvs", cell), ("damaged", case, "drc" | "lvs"). The layouts are written
    here, in order; the kit runs go to the pool, the longest (the PCell grid) first."""
    grid, grid_top = arrays.build_pcell_grid(out=run_root / "gds" / "erla_pcell_grid.gds")
    arr, arr_top = arrays.build_array(out=run_root / "gds" / "erla_abut.gds")
    todo = [(("drc", "pcell_grid"), drc.run, (grid, run_root / "drc" / grid_top, grid_top)),
            (("drc", "abutment_array"), drc.run, (arr, run_root / "drc" / arr_top, arr_top))]
    for name in build.cell_names():
        todo.append((("drc", name), drc.run, (cell_gds[name], run_root / "drc" / name)))
        todo.append((("lvs", name), lvs.run, (cell_gds[name], build.schematic(name), run_root / "lvs" / name)))
    for case, rec in damage.recipes().items():
        gds = damage.make(case, run_root / "damaged" / f"{case}.gds")
        if rec["catch"] in ("drc", "none"):
            todo.append((("damaged", case, "drc"), drc.run, (gds, run_root / "damaged" / f"drc_{case}")))
        if rec["catch"] in ("lvs", "none"):
            todo.append((("damaged", case, "lvs"), lvs.run,
                         (gds, build.schematic(rec["cell"]), run_root / "damaged" / f"lvs_{case}")))
    ex = ThreadPoolExecutor(max_workers=max(1, jobs_default()))
    futures: dict[tuple, Future] = {key: ex.submit(fn, *args) for key, fn, args in todo}
    _RUNNING.extend(futures.values())
    yield futures
    ex.shutdown(wait=True, cancel_futures=True)


_RUNNING: list = []             # the futures of the pool, once started


@pytest.mark.parametrize("name", build.cell_names())
def test_drc_cell_alone(runs, name):
    res = runs[("drc", name)].result()
    assert res.categories > 50, "the rule decks did not all run"
    assert res.clean, res.rules


def test_drc_abutment_array(runs):
    res = runs[("drc", "abutment_array")].result()
    assert res.clean, res.rules


def test_drc_pcell_grid(runs):
    res = runs[("drc", "pcell_grid")].result()
    assert res.clean, res.rules


@pytest.mark.parametrize("step, ok", [(0.255, True), (0.250, False)])
def test_chain_refuses_a_cont_to_gate_pitch_under_the_rule(step, ok):
    """pcells.chain draws a Cont column 0.255 µm from a gate (Cnt.a/2 + Cnt.f + L/2) and refuses
    one 5 nm closer, naming the columns; the DRC of the PCell grid proves the smallest pitches."""
    from erla import pcells
    from erla.geom import new_layout
    ly = new_layout()
    c = ly.create_cell("t")
    cols = [("c", 0.45, "all"), ("g", round(0.45 + step, 3)), ("c", round(0.45 + 2 * step, 3), "all")]
    if ok:
        assert len(pcells.chain(c, "nmos", 0.7, 0.42, cols).gates) == 1
    else:
        with pytest.raises(ValueError, match="closer than"):
            pcells.chain(c, "nmos", 0.7, 0.42, cols)


@pytest.mark.parametrize("name", build.cell_names())
def test_lvs_matches_hand_schematic(runs, name):
    res = runs[("lvs", name)].result()
    assert res.clean, res.log


@pytest.mark.parametrize("case", list(damage.recipes()))
def test_damaged_copy_is_caught(runs, case):
    """Each damaged copy fails its named check, which names the fault: DRC the rule, LVS the
    verdict line of its log. A case just inside the limit passes both. A tool that crashes or
    reports nothing raises in erla.drc / erla.lvs, and so fails this test (never a catch)."""
    rec = damage.recipes()[case]
    if rec["catch"] in ("drc", "none"):
        res = runs[("damaged", case, "drc")].result()
        if rec["catch"] == "none":
            assert res.clean, res.rules
        else:
            assert not res.clean and rec["reason"]["drc"] in res.rules, res.rules
    if rec["catch"] in ("lvs", "none"):
        res = runs[("damaged", case, "lvs")].result()
        text = res.log.read_text(errors="replace")
        if rec["catch"] == "none":
            assert res.clean and lvs.MATCH in text, res.log
        else:
            assert not res.clean and damage.reported(text, rec["reason"]["lvs"]), res.log


def test_drc_deck_crash_is_an_error_not_a_verdict(monkeypatch, tmp_path):
    """A rule deck whose KLayout crashed (run_drc.py logs it and still exits 0, its rules missing
    from the merged database) is run again, and after CRASH_RETRIES more crashes raises naming the
    crash: never a clean verdict. The runs the pool started end first: the fake below replaces
    subprocess.run for every thread."""
    for f in _RUNNING:
        f.exception()
    import subprocess as sp
    from erla import drc
    calls = []
    crashed = ("ERROR | sg13g2_maximal generated an exception: Command 'klayout -b -r ...' "
               "returned non-zero exit status 11.\n")

    def fake(cmd, **kw):
        calls.append(cmd)
        return sp.CompletedProcess(cmd, 0, stdout=crashed, stderr="")
    monkeypatch.setattr(drc.subprocess, "run", fake)
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"")
    with pytest.raises(RuntimeError, match="sg13g2_maximal generated an exception"):
        drc.run(gds, tmp_path / "drc")
    assert len(calls) == drc.CRASH_RETRIES + 1
