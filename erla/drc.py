"""Kit DRC: run_drc.py --no_density (all rule decks, extra rules included) and its verdict.

run_drc.py exits 1 on violations. The verdict here is read from both the exit code and the
result database (<stem>_<top>_full.lyrdb): its <item> count, and its <category> entries, which
prove the rules really ran.

A deck whose KLayout process crashed is reported by run_drc.py only in its log ("... generated an
exception: ... returned non-zero exit status"; seen: KLayout 0.30.8 with signal 11 in a worker
thread of the maximal deck on a routed block, once in several runs), while its exit code stays 0
and the merged database simply lacks that deck's rules. Such a run is never a verdict: it is run
again, at most CRASH_RETRIES times, and then raises naming the deck.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

CRASH_RETRIES = 2
_CRASH = re.compile(r"(\S+) generated an exception|returned non-zero exit status|Signal number")


@dataclass
class DrcResult:
    gds: Path
    top: str
    violations: int
    categories: int
    rules: dict = field(default_factory=dict)   # rule name -> count
    returncode: int = 0
    lyrdb: Path | None = None
    log: Path | None = None
    seconds: float = 0.0

    @property
    def clean(self) -> bool:
        return self.violations == 0 and self.categories > 0 and self.returncode == 0


def _parse_lyrdb(path: Path) -> tuple[int, int, dict]:
    text = path.read_text()
    cats = re.findall(r"<category>\s*<name>([^<]+)</name>", text)
    counts: dict = {}
    for m in re.finditer(r"<item>.*?<category>'?([^<']+)'?</category>", text, re.S):
        counts[m.group(1)] = counts.get(m.group(1), 0) + 1
    return sum(counts.values()), len(cats), counts


def run(gds: Path, run_dir: Path, top: str | None = None, mp: int = 1,
        timeout: float | None = None) -> DrcResult:
    """Run the kit's DRC on `gds` (its top cell, or `top`) in `run_dir` with `mp` processes
    (1 is fastest for a cell; a block wants more)."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    kit.kit_dir()                      # no kit: stop (nokit) before wiping run_dir
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [kit.python_exe(), str(kit.path("run_drc")), f"--path={gds}", f"--run_dir={run_dir}",
           "--no_density", f"--mp={mp}"]
    if top:
        cmd.append(f"--topcell={top}")
    t0 = time.monotonic()
    for attempt in range(CRASH_RETRIES + 1):
        if attempt:
            shutil.rmtree(run_dir)
            run_dir.mkdir(parents=True)
        p = subprocess.run(cmd, cwd=run_dir, env=kit.env(), capture_output=True, text=True,
                           timeout=timeout)
        log = run_dir / "run_drc.stdout.log"
        log.write_text(p.stdout + p.stderr)
        crash = _CRASH.search(p.stdout + p.stderr)
        if crash is None:
            break
    else:
        raise RuntimeError(f"DRC: a rule deck crashed in each of {CRASH_RETRIES + 1} runs "
                           f"({crash.group(0)}); see {log}")
    dbs = sorted(run_dir.glob("*_full.lyrdb"))
    if not dbs:
        raise RuntimeError(f"DRC wrote no *_full.lyrdb in {run_dir} (exit {p.returncode}):\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
    n, cats, counts = _parse_lyrdb(dbs[0])
    if cats == 0:
        raise RuntimeError(f"DRC result {dbs[0]} has no rule categories: the rules did not run")
    if p.returncode not in (0, 1) or (p.returncode == 1) != (n > 0):
        raise RuntimeError(f"DRC exit {p.returncode} disagrees with {n} items in {dbs[0]}")
    return DrcResult(gds, top or "", n, cats, counts, p.returncode, dbs[0], log, time.monotonic() - t0)


@kit.cli
def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="Kit DRC on one GDS")
    ap.add_argument("gds")
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--top")
    a = ap.parse_args(argv)
    res = run(Path(a.gds), Path(a.run_dir), a.top)
    print(f"DRC {a.gds}: {res.violations} violations {res.rules or ''}")
    return 0 if res.clean else 1


if __name__ == "__main__":
    sys.exit(main())
