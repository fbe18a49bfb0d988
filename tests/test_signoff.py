"""Sign-off of every ERLA cell (SPEC S-6.2, S-6.3, S-6.7): the kit's DRC on each cell alone,
on an abutment array beside kit cells and on the PCell grid, every rule of the kit's decks run;
strict-port LVS against the hand schematic; the damaged copies of tests/cases/damaged_layout.toml
caught by the named check; the front-end copies of tests/cases/damaged_feol.toml and of the
issue 27 case caught by their rule (and their twins at the rule clean); the abutment array read
back and checked by the sign-off's gate before its DRC (erla.signoff.abutment_drc; the checks of
the check: tests/test_arrays.py), and the issue 33 case's copy clean alone and caught in the
sign-off's array by exactly its rule.

Every DRC and LVS run of this file is started at once by the fixture ``runs``, in a pool of
ERLA_JOBS threads (each run is one kit process, DRC with --mp=1); each test waits for its own
run's result and judges that alone (a run that raises fails only its own test)."""
from __future__ import annotations

from concurrent.futures import Future, ThreadPoolExecutor

import re

import pytest

import damage
import shared_cases
from erla import arrays, build, drc, lvs, signoff
from erla.char import jobs_default


@pytest.fixture(scope="module")
def runs(cell_gds, run_root):
    """{key: Future of the run's result}: ("drc", cell), ("drc", top of the abutment array and of
    the PCell grid), ("lvs", cell), ("damaged", case, "drc" | "lvs"), ("abut_case", copy, "alone"
    | "array"). The layouts are written here, in order; the kit runs go to the pool, the longest
    (the PCell grid) first. The abutment arrays go through the sign-off's gate
    (erla.signoff.abutment_drc: the array read back and checked, then the DRC)."""
    grid, grid_top = arrays.build_pcell_grid(out=run_root / "gds" / "erla_pcell_grid.gds")
    arr, arr_top = arrays.build_array(out=run_root / "gds" / "erla_abut.gds")
    todo = [(("drc", "pcell_grid"), drc.run, (grid, run_root / "drc" / grid_top, grid_top)),
            (("drc", "abutment_array"), signoff.abutment_drc, (arr, run_root / "drc" / arr_top, arr_top))]
    todo += abut_case_runs(run_root)
    for name in build.cell_names():
        todo.append((("drc", name), drc.run, (cell_gds[name], run_root / "drc" / name)))
        todo.append((("lvs", name), lvs.run, (cell_gds[name], build.schematic(name), run_root / "lvs" / name)))
    feol = damage.make_side_by_side(list(damage.recipes(damage.FEOL)), run_root / "gds" / "feol_damaged.gds",
                                    damage.FEOL, FEOL_TOP)
    todo.append((("drc", FEOL_TOP), drc.run, (feol, run_root / "drc" / FEOL_TOP, FEOL_TOP)))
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
FEOL_TOP = "erla_feol_damaged"  # the front-end damaged copies side by side (tests/cases/damaged_feol.toml)


@pytest.mark.parametrize("name", build.cell_names())
def test_drc_cell_alone(runs, name):
    """Clean, with every rule of the kit's decks run (erla.drc raises otherwise): each rule
    family by name."""
    res = runs[("drc", name)].result()
    assert set(res.families) == set(drc.TABLE_FAMILIES) | set(drc.EXTRA_DECKS), res.families
    assert res.clean, res.rules


def test_drc_abutment_array(runs):
    """The sign-off's array through its gate: read back, it holds everything (else the gate
    raises naming what it lacks, tests/test_arrays.py), and the DRC is clean."""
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
    from erla import drc
    calls = []
    crashed = ("ERROR | sg13g2_maximal generated an exception: Command 'klayout -b -r ...' "
               "returned non-zero exit status 11.\n")

    def fake(cmd, cwd, timeout):
        calls.append(cmd)
        return 0, crashed
    monkeypatch.setattr(drc, "_call", fake)
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"")
    with pytest.raises(RuntimeError, match="sg13g2_maximal generated an exception"):
        drc.run(gds, tmp_path / "drc")
    assert len(calls) == drc.CRASH_RETRIES + 1


def test_drc_run_that_hangs_is_an_error_not_a_verdict(monkeypatch, tmp_path):
    """A run_drc.py run over its time limit (a KLayout deck that spins, as seen once) is killed
    and run again with the same limit, and after CRASH_RETRIES more raises saying so: never a
    verdict. (The runs the pool started end first, as above.)"""
    for f in _RUNNING:
        f.exception()
    from erla import drc
    calls = []

    def fake(cmd, cwd, timeout):
        calls.append(timeout)
        return None, "deep mode is enabled for sg13g2_maximal runset.\n"
    monkeypatch.setattr(drc, "_call", fake)
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"")
    with pytest.raises(drc.DrcError, match="ran over 600 s and was killed"):
        drc.run(gds, tmp_path / "drc")
    assert calls == [drc.DRC_TIMEOUT_S] * (drc.CRASH_RETRIES + 1) and drc.DRC_TIMEOUT_S == 600
    calls.clear()
    with pytest.raises(drc.DrcError, match="ran over 5 s"):
        drc.run(gds, tmp_path / "drc", timeout=5)
    assert calls == [5] * (drc.CRASH_RETRIES + 1)


def test_drc_call_kills_the_whole_group_over_its_limit(tmp_path):
    """erla.drc._call over its limit returns no exit code and kills the command's whole process
    group, the grandchild too (run_drc.py starts KLayout in processes of its own); within its
    limit it returns the exit code and the output."""
    import os
    import time
    from erla import drc
    pid_file = tmp_path / "pid"
    t0 = time.monotonic()
    rc, out = drc._call(["sh", "-c", f"sleep 60 & echo $! > {pid_file}; echo started; wait"], tmp_path, 1)
    assert rc is None and "started" in out and time.monotonic() - t0 < 30
    pid = int(pid_file.read_text())
    for _ in range(50):
        try:
            os.kill(pid, 0)
        except ProcessLookupError:
            break
        time.sleep(0.1)
    else:
        raise AssertionError(f"the grandchild {pid} still runs")
    assert drc._call(["sh", "-c", "echo done; exit 3"], tmp_path, 10) == (3, "done\n")


# ---------------------------------------------------------------- front end (issue 27)
FEOL_CASES = damage.recipes(damage.FEOL)


@pytest.mark.parametrize("case", list(FEOL_CASES))
def test_feol_damaged_copy_is_caught(runs, case):
    """Each front-end copy of tests/cases/damaged_feol.toml (one run of the kit's DRC over all of
    them side by side): a copy just past its rule has items of that rule in its own cell and of no
    other; a copy exactly at the rule has none."""
    rec = FEOL_CASES[case]
    res = runs[("drc", FEOL_TOP)].result()
    got = res.by_cell.get(case, {})
    if rec["delta"] < 0:
        assert set(got) == {rec["rule"]}, f"{case}: {got} (want {rec['rule']} alone)"
    else:
        assert got == {}, f"{case}: {got}"
    assert set(res.by_cell) <= set(FEOL_CASES), f"items outside the copies: {res.by_cell}"


def test_feol_copies_span_both_decks_and_sides():
    """The front-end copies cover the main deck's FEOL tables and the maximal deck, each rule
    just past (delta -5 nm) and, where the reference is not itself exactly at the rule, exactly
    at it."""
    recs = FEOL_CASES.values()
    assert {r["deck"] for r in recs} == {"feol", "maximal"}
    for rule in {r["rule"] for r in recs}:
        ds = {r["delta"] for r in recs if r["rule"] == rule}
        at_ref = any(r.get("reference_at_rule") for r in recs if r["rule"] == rule)
        assert -0.005 in ds and (0.0 in ds or at_ref), (rule, ds)
    for name in ("feol", "maximal"):
        rules = {r.name for r in drc.deck_rules() if r.family == name}
        assert {r["rule"] for r in recs if r["deck"] == name} <= rules


@pytest.mark.parametrize("case", [c for c, r in FEOL_CASES.items() if r.get("reference_at_rule")])
def test_feol_reference_sits_at_the_rule(cell_gds, case):
    """Where a copy has no "at" twin, the reference itself is exactly at the rule (so that its
    own clean DRC, test_drc_cell_alone, is the twin)."""
    import klayout.db as kdb
    from erla import kit
    rec = FEOL_CASES[case]
    ly = kdb.Layout()
    ly.read(str(cell_gds[rec["cell"]]))
    gap = damage.edge_gap(ly.top_cell(), rec["layer"], rec["at"], rec["side"], rec["ref_layer"])
    assert gap == pytest.approx(kit.rule(rec["rule"]), abs=1e-6), (case, gap)


# The issue 27 case (c-drc-feol): two copies of erla_inv_1 with one extra GatPoly box beside the
# gate, written apart from the project with the kit's verdicts; each run through the DRC gate
# alone, its top cell the cell, in a pool of its own (so that it runs without the other runs).
DRC_CASE = shared_cases.load("c-drc-feol")


@pytest.fixture(scope="module")
def case_drc(run_root):
    ex = ThreadPoolExecutor(max_workers=max(1, jobs_default()))
    futs = {}
    for name, rec in DRC_CASE["copy"].items():
        gds = damage.make(name, run_root / "case_drc" / f"{name}.gds", rec=shared_cases.feol_copy(rec))
        futs[name] = ex.submit(drc.run, gds, run_root / "case_drc" / f"drc_{name}")
    yield futs
    ex.shutdown(wait=True, cancel_futures=True)


@pytest.mark.parametrize("name", sorted(DRC_CASE["copy"]))
def test_case_drc_feol(case_drc, name):
    """The case's verdicts: "fail" with exactly its rules and item counts, "pass" clean; the run
    with every rule of the kit's decks (a run without the front-end rules raises in erla.drc)."""
    rec = DRC_CASE["copy"][name]
    res = case_drc[name].result()
    print(f"{name}: {res.violations} items {res.rules}; {res.ran_text()}")
    assert set(res.families) == set(drc.TABLE_FAMILIES) | set(drc.EXTRA_DECKS)
    if rec["expect"] == "pass":
        assert res.clean, res.rules
    else:
        assert rec["expect"] == "fail", rec
        assert not res.clean and res.rules == dict(rec["expect_rules"]), res.rules


def test_case_drc_category_counts(case_drc):
    """The case's category counts: a run with every deck lists the full count."""
    res = case_drc[sorted(DRC_CASE["copy"])[0]].result()
    assert res.categories == DRC_CASE["deck"]["full_categories"], res.categories


# ---------------------------------------------------------------- every rule ran: the check itself
def _clean_categories(runs) -> list:
    res = runs[("drc", "erla_inv_1")].result()
    cats, _, _ = drc._parse_lyrdb(res.lyrdb)
    return cats


@pytest.mark.parametrize("family", list(drc.TABLE_FAMILIES) + list(drc.EXTRA_DECKS))
def test_a_family_not_run_is_no_verdict(runs, family):
    """A clean run's categories with one rule family's taken out (the rest all there) raise,
    naming that family alone; with one rule's categories taken out, that rule. (A rule written
    with #{...} stands for several categories and counts as run when one of them is there.)"""
    cats = _clean_categories(runs)
    rules = drc.deck_rules()
    of = {c: {i for i, r in enumerate(rules) if r.stands_for(c)} for c in cats}   # category -> its rules
    fam = {i for i, r in enumerate(rules) if r.family == family}
    gone = {c for c in cats if of[c] and of[c] <= fam}                 # the family's own categories
    with pytest.raises(drc.DrcError) as e:
        drc.check_every_rule_ran([c for c in cats if c not in gone], "planted")
    assert f"{family}: " in str(e.value)
    assert not any(f"{f}: " in str(e.value) for f in drc.families_ran(cats) if f != family), str(e.value)
    mine = {i: [c for c in cats if i in of[c]] for i in fam}
    one = next(i for i in sorted(fam) if rules[i].name not in drc.DATA_DEPENDENT and mine[i]
               and all(of[c] == {i} for c in mine[i]))                  # a rule no other rule shares a category with
    left = [c for c in cats if of[c] != {one}]
    with pytest.raises(drc.DrcError, match=re.escape(f"{rules[one].name} in {rules[one].deck}")):
        drc.check_every_rule_ran(left, "planted")
    assert drc.check_every_rule_ran(cats, "planted")[family] == len(fam) - sum(
        rules[i].name in drc.DATA_DEPENDENT for i in fam)


def test_data_dependent_rules_are_the_decks_and_absent_on_a_cell(runs):
    """The exempt rules are rules of the kit's decks, and no cell's run lists them (else the
    exemption is not needed and must go)."""
    cats = _clean_categories(runs)
    names = {r.name for r in drc.deck_rules()}
    for rule in drc.DATA_DEPENDENT:
        assert rule in names, rule
        assert rule not in cats, f"{rule} ran on a cell: not data dependent"


@pytest.mark.parametrize("garble", ["family folder missing", "deck without a rule", "maximal deck missing"])
def test_garbled_decks_stop(tmp_path, garble):
    """Decks the check cannot read are an error, never an empty list of rules to check."""
    import shutil
    from erla import kit
    src = kit.path("run_drc").parent / "rule_decks"
    dst = tmp_path / "rule_decks"
    shutil.copytree(src, dst)
    if garble == "family folder missing":
        shutil.rmtree(dst / "feol")
        why = "no feol table"
    elif garble == "deck without a rule":
        (dst / "pin" / "7_4_pin.drc").write_text("# nothing\n")
        why = "no rule output read"
    else:
        (dst / "sg13g2_maximal.drc").unlink()
        why = "lack"
    with pytest.raises(drc.DrcError, match=why):
        drc.deck_rules(dst)


def test_lyrdb_item_without_category_stops(tmp_path):
    p = tmp_path / "x_full.lyrdb"
    p.write_text("<report-database><categories><category><name>M1.b</name></category></categories>"
                 "<items><item><cell>c</cell></item></items></report-database>")
    with pytest.raises(drc.DrcError, match="an item without a category"):
        drc._parse_lyrdb(p)


# ---------------------------------------------------------------- abutment (issue 33)
# The issue 33 case (c-abut-array, part [copy]): erla_inv_1 with one floating Metal1 box near its
# left edge, clean alone, caught only by abutment (mirrored beside itself the two boxes stand
# 0.04 µm apart). Each copy runs once alone (the cell-alone gate, erla.drc.run) and once in the
# sign-off's abutment array (every ERLA cell, the copy read from its GDS in place of the
# generator's cell) through the sign-off's gate; both in the pool of ``runs``. The lab grader's
# abutment row on the same copy is tests/test_graders.py's.
ABUT_CASE = shared_cases.load("c-abut-array")


def abut_case_runs(run_root) -> list:
    """(key, function, args) of the kit runs of every copy of the case: alone and in the array."""
    todo = []
    for name, rec in ABUT_CASE["copy"].items():
        d = run_root / "abut_case"
        gds = damage.make(name, d / name / f"{rec['cell']}.gds", rec=shared_cases.box_copy(rec))
        arr, top = arrays.build_array(out=d / f"{name}_abut.gds", top=f"erla_abut_{name}", sources={rec["cell"]: gds})
        todo.append((("abut_case", name, "alone"), drc.run, (gds, d / f"drc_{name}")))
        todo.append((("abut_case", name, "array"), signoff.abutment_drc, (arr, d / f"drc_{name}_abut", top)))
    return todo


@pytest.mark.parametrize("name", sorted(ABUT_CASE["copy"]))
def test_case_abut_cell_alone(runs, name):
    """The copy alone: as the case expects ("pass": 0 items), every rule of the kit's decks run."""
    rec = ABUT_CASE["copy"][name]
    res = runs[("abut_case", name, "alone")].result()
    print(f"{name} alone: {res.violations} items {res.rules}; {res.ran_text()}")
    assert set(res.families) == set(drc.TABLE_FAMILIES) | set(drc.EXTRA_DECKS)
    assert rec["expect_cell_alone"] == "pass" and res.clean and res.violations == 0, res.rules


@pytest.mark.parametrize("name", sorted(ABUT_CASE["copy"]))
def test_case_abut_signoff_array(runs, name):
    """The copy in the sign-off's abutment array: the array holds everything (the gate read it
    back), and the DRC fails with exactly the case's rules."""
    rec = ABUT_CASE["copy"][name]
    res = runs[("abut_case", name, "array")].result()
    print(f"{name} in the sign-off's array: {res.violations} items {res.rules}")
    assert set(res.families) == set(drc.TABLE_FAMILIES) | set(drc.EXTRA_DECKS)
    assert rec["expect_abutment"] == "fail" and not res.clean
    assert set(res.rules) == set(rec["expect_abutment_rules"]), res.rules
