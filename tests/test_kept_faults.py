"""Kept faults (issue 13): each deliberate bug of tests/cases/faults/*.toml, applied as a patch to a
fresh copy of the project (tests/kept_faults.py), makes its named test FAIL, and that test's
output names the fault (a line matching the case's `reason`). A patch that does not apply, or a
test that does not run, fails here (never a skip). That the same test passes on the unpatched
tree is the normal suite's job (the test is one of it).

The patched copies run in the background, at most WORKERS at once (each test waits for its own).
"""
from __future__ import annotations

import concurrent.futures as cf

import pytest

import kept_faults as kf

CASES = kf.cases()
WORKERS = 3                      # patched copies at once (the machine's cores are shared)


def test_there_are_kept_faults():
    assert CASES, f"no case in {kf.CASES}"


@pytest.fixture(scope="module")
def runs(request):
    """name -> Future of kf.run_case, submitted for the cases this session runs, in order."""
    wanted = []
    for item in request.session.items:
        if item.originalname == "test_patched_copy_fails" and item.callspec.params["toml"] not in wanted:
            wanted.append(item.callspec.params["toml"])
    with cf.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        yield {t.stem: pool.submit(kf.run_case, t) for t in wanted}


def test_every_patch_says_it_is_a_deliberate_bug():
    """Every patch in the folder (with or without its toml) opens with "Deliberate test bug", and
    every patch has its toml."""
    patches = sorted(kf.CASES.glob("*.patch"))
    named = {kf.load(t)["patch"] for t in CASES}
    assert patches
    for p in patches:
        assert kf.first_line(p).startswith("Deliberate test bug"), (p.name, kf.first_line(p))
        assert p.name in named, f"{p.name}: no toml names it"


@pytest.mark.parametrize("toml", CASES, ids=lambda p: p.stem)
def test_case_is_well_formed(toml):
    """Keys patch/test/reason/what; the patch beside it, first line "Deliberate test bug";
    the test's file exists in the project; the reason is a pattern, not a catch-all."""
    case = kf.load(toml)
    assert kf.first_line(case["patch_path"]).startswith("Deliberate test bug"), kf.first_line(case["patch_path"])
    f = case["test"].split("::")[0]
    assert "::" in case["test"] and (kf.ROOT / f).is_file(), case["test"]
    assert len(case["reason"].replace("*", "").strip()) >= 8, case["reason"]
    assert case["what"].strip() and "\n" not in case["what"]


@pytest.mark.parametrize("toml", CASES, ids=lambda p: p.stem)
def test_patched_copy_fails(runs, toml):
    case = kf.load(toml)
    failed, out = runs[toml.stem].result()
    tail = "\n".join(out.splitlines()[-60:])
    print(f"{toml.stem}: {case['what']}\n{tail}")
    assert failed, f"{toml.stem}: {case['test']} PASSED under the deliberate bug\n{tail}"
    assert any(ln.startswith(f"FAILED {case['test']}") for ln in out.splitlines()), \
        f"{toml.stem}: no 'FAILED {case['test']}' line\n{tail}"
    hits = kf.reason_lines(out, case["reason"])
    assert hits, f"{toml.stem}: the failure does not name the fault (no line matches {case['reason']!r})\n{tail}"
    print(f"{toml.stem}: reason line: {hits[0].strip()}")
