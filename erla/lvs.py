"""Kit LVS: run_lvs.py in strict-port mode against a hand schematic, and its verdict.

run_lvs.py exits 0 on a match and on a mismatch alike, so the verdict is read from its log
(`Congratulations! Netlists match.` / `Netlists don't match`) and port errors from the .lvsdb.
"""
from __future__ import annotations

import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import kit

MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"


@dataclass
class LvsResult:
    gds: Path
    top: str
    match: bool
    port_mismatch: bool
    log: Path
    seconds: float = 0.0

    @property
    def clean(self) -> bool:
        return self.match and not self.port_mismatch


def run(gds: Path, netlist: Path, run_dir: Path, top: str | None = None, deep: bool = False,
        implicit_nets: str | None = None, timeout: float | None = None) -> LvsResult:
    gds, netlist, run_dir = Path(gds).resolve(), Path(netlist).resolve(), Path(run_dir).resolve()
    kit.kit_dir()                      # no kit: stop (nokit) before wiping run_dir
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [kit.python_exe(), str(kit.path("run_lvs")), f"--layout={gds}", f"--netlist={netlist}",
           f"--run_dir={run_dir}"]
    if top:
        cmd.append(f"--topcell={top}")
    if deep:
        cmd.append("--run_mode=deep")
    if implicit_nets:
        cmd.append(f"--implicit_nets={implicit_nets}")
    t0 = time.monotonic()
    p = subprocess.run(cmd, cwd=run_dir, env=kit.env(), capture_output=True, text=True, timeout=timeout)
    (run_dir / "run_lvs.stdout.log").write_text(p.stdout + p.stderr)
    log = run_dir / f"{gds.stem}.log"
    if not log.exists():
        raise RuntimeError(f"LVS wrote no {log.name} (exit {p.returncode}):\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
    text = log.read_text(errors="replace")
    if MATCH not in text and MISMATCH not in text:
        raise RuntimeError(f"LVS log {log} has no verdict:\n{text[-2000:]}")
    port = any("Port mismatch" in f.read_text(errors="replace") for f in run_dir.glob("*.lvsdb"))
    return LvsResult(gds, top or "", MATCH in text and MISMATCH not in text, port, log, time.monotonic() - t0)


@kit.cli
def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="Kit LVS of one GDS against a hand schematic")
    ap.add_argument("gds")
    ap.add_argument("netlist")
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--top")
    a = ap.parse_args(argv)
    res = run(Path(a.gds), Path(a.netlist), Path(a.run_dir), a.top)
    print(f"LVS {a.gds}: {'match' if res.clean else 'MISMATCH'}{' (port mismatch)' if res.port_mismatch else ''}")
    return 0 if res.clean else 1


if __name__ == "__main__":
    sys.exit(main())
