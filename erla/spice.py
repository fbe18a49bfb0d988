"""ngspice runner and parser (KIT-NOTES "ngspice with the kit models").

A bench is a template in benches/<name>.cir (``string.Template``, ``${name}`` fields, SI units).
``run_bench`` renders it, writes it into the caller's run folder beside a copy of the kit's
``.spiceinit`` (plus ``set num_threads=1``), runs ``ngspice -b`` with PDK=ihp-sg13g2 and
OMP_NUM_THREADS=1, and returns the ``.meas`` results as floats -- or raises SpiceError.

Checks on every transient run:
- every ``.meas`` in the deck must come out as a number (a failed or missing one raises);
- ngspice-45 may abort near tstop with "Timestep too small", or stop early with the data simply
  ending: a bench that has a ``tstop`` field carries a ``tlast`` measure (``MAX`` of a node whose
  voltage equals time in ns); when the run aborted or ``tlast`` differs from tstop, the deck is
  rendered again with tstop nudged by +0.1 % (up to NUDGES times) before giving up.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path
from string import Template

from . import kit, spec

BENCHES = spec.ROOT / "benches"
NUDGES = 3                  # reruns with a nudged tstop before giving up
NUDGE = 1e-3                # relative tstop nudge per rerun
NGSPICE_TIMEOUT_S = 600

_MEAS_DEF = re.compile(r"(?im)^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)")
_MEAS_OUT = re.compile(r"(?m)^\s*(\w+)\s+=\s+([-+0-9.eE]+)(?:\s|$)")
_FAILED = re.compile(r"(?im)^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*failed!")


class SpiceError(RuntimeError):
    """ngspice failed, or a measure is missing or failed."""


def models_lib() -> Path:
    """The kit's corner library for the low-voltage MOS models."""
    return kit.path("ngspice_models") / "cornerMOSlv.lib"


def bench_text(name: str) -> str:
    p = BENCHES / f"{name}.cir"
    if not p.is_file():
        raise SpiceError(f"no bench template {p}")
    return p.read_text()


def render(name: str, params: dict) -> str:
    """Fill benches/<name>.cir; a field left without a value raises KeyError."""
    return Template(bench_text(name)).substitute(params)


def fmt(x: float) -> str:
    """A number for a deck: plain SI, 9 significant digits (stable text)."""
    return f"{x:.9g}"


def prepare_dir(run_dir) -> Path:
    """Make the run folder and put the kit's .spiceinit (single-threaded) in it."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    init = run_dir / ".spiceinit"
    if not init.exists():
        text = kit.path("spiceinit").read_text()
        init.write_text(text.rstrip("\n") + "\nset num_threads=1\n")
    return run_dir


def parse(output: str, names, optional=()) -> dict:
    """Measures `names` from ngspice's output; raises SpiceError if one failed or is absent.
    A name in `optional` that failed (e.g. a crossing that a failing trial never makes) comes
    back as None; absent from the output altogether, it still raises."""
    failed = {m.lower() for m in _FAILED.findall(output)}
    got = {k.lower(): float(v) for k, v in _MEAS_OUT.findall(output)}
    opt = {n.lower() for n in optional}
    out = {}
    for n in names:
        key = n.lower()
        if key in failed and key in opt:
            out[n] = None
            continue
        if key in failed:
            raise SpiceError(f"measure {n} failed")
        if key not in got:
            raise SpiceError(f"measure {n} missing from ngspice output")
        out[n] = got[key]
    return out


def meas_names(deck: str) -> list[str]:
    return _MEAS_DEF.findall(deck)


def run_deck(deck: str, run_dir, stem: str = "deck") -> str:
    """Run one deck text in run_dir with ngspice -b; returns stdout+stderr (raises on no run)."""
    run_dir = prepare_dir(run_dir)
    cir = run_dir / f"{stem}.cir"
    cir.write_text(deck)
    if shutil.which("ngspice") is None:
        raise SpiceError("the 'ngspice' program is not on PATH")
    try:
        p = subprocess.run(["ngspice", "-b", cir.name], cwd=run_dir, env=kit.env(),
                           stdin=subprocess.DEVNULL, capture_output=True, text=True,
                           timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran over {NGSPICE_TIMEOUT_S} s on {cir}") from None
    out = p.stdout + "\n" + p.stderr
    (run_dir / f"{stem}.log").write_text(out)
    if p.returncode != 0 and "Timestep too small" not in out:
        tail = "\n".join(out.strip().splitlines()[-12:])
        raise SpiceError(f"ngspice exit {p.returncode} on {cir}:\n{tail}")
    return out


def _aborted(out: str) -> bool:
    return "Timestep too small" in out or "simulation(s) aborted" in out


def run_bench(name: str, params: dict, run_dir, stem: str | None = None, optional=()) -> dict:
    """Render benches/<name>.cir with params, run it, return {measure: float} (SI units).

    A bench with a ``tstop`` field must measure ``tlast`` (ns) and is rerun with a nudged tstop
    when ngspice aborts with "Timestep too small" or its last time point is not tstop.
    `optional`: measures that may fail (returned as None; see ``parse``).
    """
    stem = stem or name
    params = dict(params)
    tstop0 = params.get("tstop")
    tries = NUDGES + 1 if tstop0 is not None else 1
    why = ""
    for k in range(tries):
        if tstop0 is not None:
            tstop = float(tstop0) * (1 + NUDGE * k)
            params["tstop"] = fmt(tstop)
            params["tstop_ns"] = fmt(tstop * 1e9)
        deck = render(name, params)
        names = meas_names(deck)
        if tstop0 is not None and "tlast" not in names:
            raise SpiceError(f"bench {name} has a tstop but no 'tlast' measure (MAX of a node "
                             "whose voltage is time in ns) to check its last time point")
        out = run_deck(deck, run_dir, stem)
        if tstop0 is None:
            return parse(out, names, optional)
        if _aborted(out):
            why = "ngspice: Timestep too small"
            continue
        res = parse(out, names, optional)
        if abs(res["tlast"] - tstop * 1e9) > 1e-6 * tstop * 1e9:
            why = f"last time point {res['tlast']} ns is not tstop {tstop * 1e9} ns"
            continue
        return res
    raise SpiceError(f"{name} in {run_dir}: {why} after {tries} runs with nudged tstop")
