"""Icarus Verilog for the function checks (erla.funcsim, erla.seqsim): compile a testbench with
a cell model and run it, returning what it printed.

    run(tb_text, model, top, corner, run_dir) -> stdout of vvp

The corner picks the model's delay slot (tt -> typ, slow -> max: the min:typ:max slots of
erla/verilog.py) through ``iverilog -gspecify -T<slot>``. Logs go to the run folder.
"""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

from . import verilog as vmod

TIMEOUT_S = 120


class IcarusError(RuntimeError):
    """Icarus is missing, or did not compile or run the testbench."""


def delay_slot(corner: str) -> str:
    """iverilog -T value for a corner: the min:typ:max slot erla/verilog.py gives that corner."""
    slots = ("min", "typ", "max")
    hits = [slots[i] for i, c in enumerate(vmod.MTM) if c == corner]
    if not hits:
        raise IcarusError(f"corner {corner} has no min:typ:max slot in the Verilog model")
    return "typ" if "typ" in hits else hits[-1]


def run(tb_text: str, model: Path, top: str, corner: str, run_dir: Path) -> str:
    """Write tb.v into run_dir, compile it with `model` (top module `top`), run it; vvp's stdout."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise IcarusError(f"the '{tool}' program is not on PATH")
    model = Path(model).resolve()
    if not model.is_file():
        raise IcarusError(f"no Verilog model {model} (python3 -m erla.verilog)")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    tb = run_dir / "tb.v"
    tb.write_text(tb_text)
    exe = run_dir / "tb.vvp"
    cmd = ["iverilog", "-gspecify", f"-T{delay_slot(corner)}", "-s", top, "-o", str(exe), str(tb), str(model)]
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=TIMEOUT_S)
    (run_dir / "iverilog.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise IcarusError(f"iverilog failed ({p.returncode}): {(p.stdout + p.stderr).strip()[-800:]}")
    p = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, timeout=TIMEOUT_S, cwd=run_dir)
    (run_dir / "vvp.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise IcarusError(f"vvp failed ({p.returncode}): {(p.stdout + p.stderr).strip()[-800:]}")
    return p.stdout
