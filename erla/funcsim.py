"""Functional check after extraction (SPEC S-6.4): ngspice on the extracted cell = Verilog model.

    python3 -m erla.funcsim [--corners tt slow] [--seed N] [--vectors N] [cell ...]
        builds each cell's GDS, extracts it, simulates both views, prints a table; exit 1 on a miss.

Per cell and spec corner (models, VDD, temperature and Magic style from spec/erla.toml):
1. The GDS is built (or given) and extracted with Magic in the corner's style (erla.extract);
   the subckt is connected by port name.
2. Stimulus: ``N_VECTORS`` input vectors from ``random.Random(seed)`` (default ``SEED``), one
   bit per input per vector, drawn in cell.toml input order. Vector k is applied at k * PERIOD.
   A stimulus in which some input never changes is refused (it would not test that input).
3. SPICE (benches/funcsim/vectors.cir, run by erla.spice): one PWL source per input, linear edges
   whose 20-80 % time is the spec figure slew (0-100 % = slew / 0.6); each output loaded by the
   figure load x drive; every output is sampled at k * PERIOD + PERIOD / 2. A sample reads 1 at
   or above HIGH x VDD, 0 at or below LOW x VDD, anything between is X (a miss).
4. Verilog: a testbench (benches/funcsim/tb.v) drives the module of verilog/erla_stdcell.v with
   the same vectors at the same times and prints every output at the same sample times. It is
   compiled by Icarus (``iverilog -gspecify``) with the corner's delay slot (tt -> typ,
   slow -> max: the min:typ:max slots of erla/verilog.py) and run by ``vvp``. The expected values
   come only from that simulation.
5. Every sample of every output must be equal (and neither X).

Run folders: build/funcsim/<cell>/<corner>/ (GDS, extraction, deck, testbench, logs).
"""
from __future__ import annotations

import argparse
import random
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import build, icarus, kit, spec, spice
from . import extract as ex
from . import verilog as vmod

SEED = 20250416            # the fixed seed of the stimulus
N_VECTORS = 16
PERIOD = 2e-9              # s per vector
TSTEP = 5e-12              # max time step (KIT-NOTES: 5 ps)
HIGH, LOW = 0.9, 0.1       # logic thresholds, fractions of VDD
TB_TEMPLATE = spice.BENCHES / "funcsim" / "tb.v"
BENCH = "funcsim/vectors"


class FuncsimError(RuntimeError):
    pass


@dataclass
class FuncResult:
    cell: str
    corner: str
    vectors: list = field(default_factory=list)      # [{input: 0/1}]
    volts: list = field(default_factory=list)        # [{output: V}] at each sample time
    spice: list = field(default_factory=list)        # [{output: '0'/'1'/'x'}]
    verilog: list = field(default_factory=list)      # [{output: '0'/'1'/'x'/'z'}]
    problems: list = field(default_factory=list)     # why the check fails ([] = pass)
    seconds: float = 0.0

    @property
    def ok(self) -> bool:
        return not self.problems


# ----------------------------------------------------------------------------- stimulus
def stimulus(inputs: list, seed: int = SEED, n: int = N_VECTORS) -> list[dict]:
    rng = random.Random(seed)
    return [{p: rng.randint(0, 1) for p in inputs} for _ in range(n)]


def sample_times(n: int, period: float = PERIOD) -> list[float]:
    return [k * period + period / 2 for k in range(n)]


def pwl(values: list[int], vdd: float, period: float, tedge: float) -> str:
    pts = [(0.0, values[0] * vdd)]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = k * period
            pts += [(t, values[k - 1] * vdd), (t + tedge, values[k] * vdd)]
    lines, cur = [], []
    for t, v in pts:
        cur.append(f"{spice.fmt(t)} {spice.fmt(v)}")
        if len(cur) == 6:
            lines.append(" ".join(cur))
            cur = []
    if cur:
        lines.append(" ".join(cur))
    return "PWL(" + "\n+ ".join(lines) + ")"


def bit(v: float, vdd: float) -> str:
    if v >= HIGH * vdd:
        return "1"
    if v <= LOW * vdd:
        return "0"
    return "x"


# ----------------------------------------------------------------------------- SPICE side
def spice_samples(cell: str, netlist: Path, corner: str, vectors: list[dict], run_dir: Path,
                  definition: dict | None = None) -> list[dict]:
    """Output voltages {out: V} at every sample time, from ngspice on `netlist`."""
    d = definition or build.definition(cell)
    c = spec.corner(corner)
    vdd = float(c["vdd"])
    conv = spec.conventions()
    tedge = conv["figure_slew"] * 1e-9 / (conv["slew_upper"] - conv["slew_lower"])   # s
    _, load = vmod.figure_point(cell, d)
    inputs, outputs = list(d["inputs"]), list(d["outputs"])
    nets = {p: p for p in inputs + outputs}
    nets.update({"VDD": "vdd", "VSS": "vss"})
    n = len(vectors)
    tstop = n * PERIOD
    sources = "\n".join(f"V{p} {p} 0 " + pwl([v[p] for v in vectors], vdd, PERIOD, tedge) for p in inputs)
    loads = "\n".join(f"C{p} {p} 0 {spice.fmt(load * 1e-12)}" for p in outputs)
    meas = "\n".join(f".meas tran s_{p}_{k} FIND v({p}) AT={spice.fmt(t)}"
                     for k, t in enumerate(sample_times(n)) for p in outputs)
    params = {"models_lib": str(spice.models_lib()), "models": c["models"],
              "dut_netlist": str(Path(netlist).resolve()), "temp": spice.fmt(c["temp"]),
              "vdd": spice.fmt(vdd), "sources": sources, "loads": loads, "measures": meas,
              "xdut": ex.instance_line("Xdut", netlist, cell, nets),
              "tstep": spice.fmt(TSTEP), "tstop": tstop, "period": spice.fmt(PERIOD),
              "tedge": spice.fmt(tedge), "cload": spice.fmt(load * 1e-12)}
    res = spice.run_bench(BENCH, params, run_dir, stem="funcsim")
    return [{p: res[f"s_{p}_{k}"] for p in outputs} for k in range(n)]


# ----------------------------------------------------------------------------- Verilog side
def testbench(cell: str, vectors: list[dict], model: Path, definition: dict | None = None) -> str:
    d = definition or build.definition(cell)
    inputs, outputs = list(d["inputs"]), list(d["outputs"])
    half = PERIOD / 2 * 1e9
    decls = [f"\treg {', '.join(inputs)};", f"\twire {', '.join(outputs)};"]
    conns = ", ".join(f".{p}({p})" for p in outputs + inputs)
    steps = []
    for k, v in enumerate(vectors):
        steps.append("\t\t" + " ".join(f"{p} = 1'b{v[p]};" for p in inputs))
        shows = " ".join(f"{p}=%b" for p in outputs)
        steps.append(f'\t\t#{half:g} $display("S {k} {shows}", {", ".join(outputs)});')
        steps.append(f"\t\t#{half:g};")
    return Template(TB_TEMPLATE.read_text()).substitute(
        cell=cell, model=str(model), decls="\n".join(decls), conns=conns, steps="\n".join(steps))


def verilog_samples(cell: str, vectors: list[dict], corner: str, run_dir: Path,
                    model: Path = vmod.VERILOG_PATH, definition: dict | None = None) -> list[dict]:
    """Output values {out: '0'/'1'/'x'/'z'} at every sample time, from Icarus on the model."""
    d = definition or build.definition(cell)
    out = icarus.run(testbench(cell, vectors, model, d), model, "erla_funcsim_tb", corner, run_dir)
    got: dict = {}
    for m in re.finditer(r"(?m)^S (\d+) (.*)$", out):
        got[int(m.group(1))] = dict(kv.split("=") for kv in m.group(2).split())
    if sorted(got) != list(range(len(vectors))):
        raise FuncsimError(f"vvp printed samples {sorted(got)}, expected 0..{len(vectors) - 1}")
    return [{o: got[k][o].lower() for o in d["outputs"]} for k in range(len(vectors))]


# ----------------------------------------------------------------------------- the check
def run_dir_for(cell: str, corner: str) -> Path:
    return spec.build_dir() / "funcsim" / cell / corner


def run(cell: str, corner: str, gds=None, netlist=None, run_dir=None, seed: int = SEED,
        n: int = N_VECTORS, model: Path = vmod.VERILOG_PATH) -> FuncResult:
    """The functional check of `cell` at spec corner `corner`.

    gds: the layout to extract (default: the cell built from source into the run folder);
    netlist: an extracted netlist to use instead of extracting (e.g. a damaged one).
    A failed extraction or simulation is a failed check (its reason in ``problems``)."""
    t0 = time.monotonic()
    run_dir = Path(run_dir) if run_dir else run_dir_for(cell, corner)
    run_dir.mkdir(parents=True, exist_ok=True)
    d = build.definition(cell)
    r = FuncResult(cell, corner, stimulus(list(d["inputs"]), seed, n))
    for p in d["inputs"]:
        if len({v[p] for v in r.vectors}) < 2:
            r.problems.append(f"stimulus (seed {seed}, {n} vectors) never changes input {p}")
    vdd = float(spec.corner(corner)["vdd"])
    try:
        if netlist is None:
            gds = gds or build.build_gds(cell, run_dir / f"{cell}.gds")
            netlist = ex.extract(gds, cell, corner, run_dir / "extract")
        ports = ex.subckt_ports(netlist, cell)
        extra = sorted({q.upper() for q in ports} - {q.upper() for q in list(d["inputs"]) + list(d["outputs"]) + ["VDD", "VSS"]})
        if extra:
            raise FuncsimError(f"extracted {cell} has ports {extra} the cell does not declare")
        r.volts = spice_samples(cell, Path(netlist), corner, r.vectors, run_dir / "spice", d)
        r.spice = [{o: bit(v, vdd) for o, v in s.items()} for s in r.volts]
        r.verilog = verilog_samples(cell, r.vectors, corner, run_dir / "verilog", model, d)
    except (ex.ExtractError, spice.SpiceError, FuncsimError, icarus.IcarusError) as e:
        r.problems.append(f"{type(e).__name__}: {e}")
        r.seconds = time.monotonic() - t0
        return r
    for k, t in enumerate(sample_times(n)):
        for o in d["outputs"]:
            s, v = r.spice[k][o], r.verilog[k][o]
            if v not in ("0", "1"):
                r.problems.append(f"vector {k} (t = {t * 1e9:g} ns): Verilog {o} = {v}")
            elif s != v:
                r.problems.append(f"vector {k} {r.vectors[k]} (t = {t * 1e9:g} ns): {o} extracted = "
                                  f"{r.volts[k][o]:.4f} V ({s}), Verilog model = {v}")
    r.seconds = time.monotonic() - t0
    return r


# ----------------------------------------------------------------------------- CLI
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corners", nargs="*", default=["tt", "slow"])
    ap.add_argument("--seed", type=int, default=SEED)
    ap.add_argument("--vectors", type=int, default=N_VECTORS)
    a = ap.parse_args(argv)
    bad = 0
    try:
        kit.kit_dir()
        for name in a.cells or build.combinational_cells():
            for c in a.corners:
                r = run(name, c, seed=a.seed, n=a.vectors)
                outs = build.definition(name)["outputs"]
                print(f"{name} {c}: {'pass' if r.ok else 'FAIL'} ({len(r.vectors)} vectors, seed {a.seed}, "
                      f"{r.seconds:.1f} s)")
                for k, v in enumerate(r.vectors):
                    if r.volts:
                        print("  " + " ".join(f"{p}={x}" for p, x in v.items()) + "  "
                              + " ".join(f"{o}: {r.volts[k][o]:.3f} V ({r.spice[k][o]}) model {r.verilog[k][o]}"
                                         for o in outs))
                for p in r.problems:
                    print("  !", p)
                bad += not r.ok
    except kit.NoKit as e:
        print(e, file=sys.stderr)
        return 2
    print("funcsim:", "FAIL" if bad else "pass")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
