"""Kept faults (issue 13): a deliberate bug as a patch, applied to a fresh copy of the project,
and the one test that must fail under it. A test helper (tests/test_kept_faults.py runs it);
not a test.

A case is a toml in tests/cases/faults/ with the keys
  patch  = "<name>.patch"   a unified diff against the project root (``patch -p1``), its first
                            lines (before the diff) saying that it is a deliberate test bug
  test   = "<pytest node id>" the test that must fail under the patch
  reason = "<fnmatch pattern>" one line of that test's output must match it (it names the fault)
  what   = "<one line>"

``run_case`` copies the project (every file git knows or would add: tracked and untracked, not
ignored, so no build/ output) into a fresh temporary folder, puts a symlink to the shared folder
beside the copy (the code finds SPEC.md as ../shared from the project root: erla.specmd), applies
the patch with ``patch -p1 --batch --forward`` and runs ``python3 -m pytest -q -x <test>`` in the
copy with PDK=ihp-sg13g2 and ERLA_JOBS=1 (one simulation worker per copy). A patch that does
not apply cleanly (a rejected hunk; no fuzz is allowed) raises ``FaultError``: never a pass.
Returns (failed, output), failed meaning pytest's exit code 1 (a test failed): 0 is a pass, and
every other code (collection error, unknown node id, no test run, interrupted) raises
``FaultError`` too, since it proves nothing about the test.
"""
from __future__ import annotations

import fnmatch
import os
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent          # the project tree the copy is made of
CASES = ROOT / "tests" / "cases" / "faults"
SHARED = ROOT.parent / "shared"
KIT = "ihp-sg13g2"
KEYS = {"patch", "test", "reason", "what"}
TIMEOUT = 900                                          # s, one patched test run at most


class FaultError(RuntimeError):
    """A kept-fault case that cannot run: bad toml, patch not applying, pytest not running the test."""


def cases() -> list[Path]:
    return sorted(CASES.glob("*.toml"))


def load(toml: Path) -> dict:
    """A case's keys (exactly KEYS), the patch path resolved beside the toml."""
    case = tomllib.loads(Path(toml).read_text())
    if set(case) != KEYS:
        raise FaultError(f"{toml.name}: keys {sorted(case)}, want {sorted(KEYS)}")
    case["patch_path"] = Path(toml).parent / case["patch"]
    if not case["patch_path"].is_file():
        raise FaultError(f"{toml.name}: no patch file {case['patch_path']}")
    return case


def project_files(root: Path = ROOT) -> list[str]:
    """The project's files as git sees them: tracked and untracked-not-ignored, that exist."""
    out = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                         cwd=root, capture_output=True, check=True).stdout.decode()
    return sorted({f for f in out.split("\0") if f and (root / f).is_file()})


def copy_tree(dst: Path, root: Path = ROOT) -> Path:
    """The project copied to dst/<root name>, with dst/shared -> the shared folder. Returns the copy."""
    proj = dst / root.name
    for f in project_files(root):
        t = proj / f
        t.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(root / f, t)
    (dst / "shared").symlink_to(SHARED.resolve(), target_is_directory=True)
    return proj


def apply_patch(proj: Path, patch: Path) -> str:
    """Apply `patch` in proj (patch -p1, no fuzz: every context line must match; a hunk may sit
    at another line); FaultError unless every hunk applies."""
    r = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                        "-i", str(patch)], cwd=proj, capture_output=True, text=True)
    out = r.stdout + r.stderr
    if r.returncode != 0 or "FAILED" in out or list(proj.rglob("*.rej")):
        raise FaultError(f"patch {patch.name} does not apply (exit {r.returncode}):\n{out}")
    if not out.strip().startswith("patching file"):
        raise FaultError(f"patch {patch.name}: nothing patched:\n{out}")
    return out


def run_case(toml: Path, keep: bool = False) -> tuple[bool, str]:
    """Copy, patch, run the case's test. Returns (failed, output) (see the module doc)."""
    case = load(toml)
    tmp = Path(tempfile.mkdtemp(prefix=f"kept_fault_{Path(toml).stem}_"))
    try:
        proj = copy_tree(tmp)
        patched = apply_patch(proj, case["patch_path"])
        # one simulation worker per copy: WORKERS copies at once stay within WORKERS cores' worth
        env = dict(os.environ, PDK=KIT, PYTHONDONTWRITEBYTECODE="1", ERLA_JOBS="1")
        env.pop("ERLA_SPEC_MD", None)
        try:
            r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider",
                                case["test"]], cwd=proj, env=env, capture_output=True, text=True,
                               timeout=TIMEOUT)
        except subprocess.TimeoutExpired as e:
            raise FaultError(f"{toml.name}: {case['test']} ran over {TIMEOUT} s") from e
        out = f"$ patch -p1 < {case['patch']}\n{patched}\n$ pytest -q -x {case['test']}\n" + r.stdout + r.stderr
        if r.returncode not in (0, 1):
            raise FaultError(f"{toml.name}: pytest exit {r.returncode} (the test did not run):\n{out}")
        return r.returncode == 1, out
    finally:
        if not keep:
            shutil.rmtree(tmp, ignore_errors=True)


def reason_lines(output: str, pattern: str) -> list[str]:
    """The output lines that match the case's `reason` (fnmatch, whole line; '*' wildcards)."""
    return [ln for ln in output.splitlines() if fnmatch.fnmatchcase(ln, pattern)]


def first_line(patch: Path) -> str:
    return Path(patch).read_text().splitlines()[0] if Path(patch).read_text() else ""


if __name__ == "__main__":              # python3 tests/kept_faults.py [name ...]: run cases, print
    names = sys.argv[1:]
    for t in cases():
        if names and t.stem not in names:
            continue
        c = load(t)
        failed, out = run_case(t)
        hits = reason_lines(out, c["reason"])
        print(f"{t.stem}: {c['test']} {'FAILED' if failed else 'passed'} under the patch; "
              f"reason {'found: ' + hits[0].strip() if hits else 'NOT found'}")
