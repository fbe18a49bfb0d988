"""The S-7 figure tables: each ERLA flip-flop beside the kit's sg13g2_dfrbp_1 at each corner point,
their ratio, and the S2CFF paper's 45 nm gains (printed, never a pass mark).

    python3 -m erla.ffbench.report              (tt and slow: reports/ffbench.json, figures.md, README.md)
    python3 -m erla.ffbench.report --sweep      (SPEC S-4's sweep temperatures: reports/temp_sweep.json, .md)
    ... --render                                (the tables again from the committed JSON, no simulation)

The JSON files hold every figure at full precision (what CI compares the regenerated figures
with); the Markdown tables are rendered from them (what CI compares with the JSON, exactly).

The paper's gains are read from its text at run time, line by line (``paper_gains``), each with
the figure its text discusses (the table cites the paper by that figure, never by line).
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from pathlib import Path

from .. import kit, spec
from ..figures import README, REPORT, S7_BEGIN, S7_END, replace_block
from .deck import Point, pb
from .dut import BenchError, names, sizes_text
from .figures import measure
from .leakage import STATES
from .vmin import PATTERN, limit_text

PAPER = spec.ROOT.parent / "shared" / "reference" / "s2cff-paper.txt"
BEGIN, END = S7_BEGIN, S7_END
SWEEP = spec.ROOT / "reports" / "temp_sweep.md"
FIGURES = spec.ROOT / "reports" / "ffbench.json"       # the CI points' figures, full precision
TITLE = "the S2CFF paper"

# (figure key, pattern over one line of the paper's text, how the gain reads)
GAINS = {
    "clock_power": (r"clock power \(defined as [^)]*\) reduction of (\d+)% at (\S+) compared to TGFF",
                    "−{0} % at {1}"),
    "activity_power": (r"provides (\d+)% and (\d+)% improvement in total sequential power at (\S+) and (\S+?),",
                       "−{0} % at {2}, −{1} % at {3}"),
    "active_energy": (r"Active energy consumption is also reduced by (\d+)% and (\d+)% \((\S+) and (\S+),",
                      "−{0} % at {2}, −{1} % at {3}"),
    "leakage": (r"has (\d+)% lower leakage power than the TGFF at ([\d.]+V)\.", "−{0} % at {1}"),
    "setup_clkq": (r"has ([\d.]+)% faster 'setup time \+ C-Q delay' at (\S+) vs\. the TGFF", "{0} % faster at {1}"),
    "hold": (r"reduction \(([\d.]+) \\times\) in hold time at the 3σ value at ([\d.]+V)", "{0}× smaller (3σ) at {1}"),
}


def paper_gains(path: Path = PAPER) -> dict:
    """{figure: (numbers, text, line number, figure discussed)} from the paper's text; a gain not
    found raises (the reference copy is unchanged, so a miss is this parser's)."""
    if not path.is_file():
        raise BenchError(f"no paper text at {path}")
    lines = path.read_text().splitlines()
    out = {}
    for key, (pat, fmt) in GAINS.items():
        hits = [(k + 1, m) for k, ln in enumerate(lines) for m in [re.search(pat, ln)] if m]
        if len(hits) != 1:
            raise BenchError(f"{TITLE}: {len(hits)} lines state the {key} gain (pattern {pat!r})")
        n, m = hits[0]
        fig = re.findall(r"Fig(?:ure|\.) (27\.8\.\d)", lines[n - 1][:m.end()])
        out[key] = (m.groups(), fmt.format(*m.groups()), n, fig[-1] if fig else None)
    return out


def gain_cell(g: dict, key: str) -> str:
    if key not in g:
        return "—"
    _, text, _, fig = g[key]
    return f"{text} (text on Fig. {fig})" if fig else text


# ---------------------------------------------------------------- the table
def _ps(x: float) -> str:
    return f"{x * 1e12:.1f}"


def _uw(x: float) -> str:
    return f"{x * 1e6:.4g}"


def _pw(x: float) -> str:
    return f"{x * 1e12:.4g}"


def _edge(e: str) -> str:
    return {"rise": "D rise", "fall": "D fall"}[e]


# (label, value of a figures dict, text of it, paper gain key) in table order
def rows() -> list[tuple]:
    r = [("clock power, 0 % activity, D = 0 (µW)", lambda f: f["clock_power_d0"], _uw, "clock_power"),
         ("clock power, 0 % activity, D = 1 (µW)", lambda f: f["clock_power_d1"], _uw, None),
         ("total power, 20 % activity (µW)", lambda f: f["activity_power"], _uw, "activity_power"),
         ("energy per cycle, 20 % activity (fJ)", lambda f: f["activity_power"] / (pb()["clock_mhz"] * 1e6),
          lambda x: f"{x * 1e15:.4g}", "active_energy"),
         ("C-Q rise (ps)", lambda f: f["clkq_rise"], _ps, None),
         ("C-Q fall (ps)", lambda f: f["clkq_fall"], _ps, None)]
    for key, label, gain in (("setup_clkq", "setup + C-Q", "setup_clkq"), ("setup", "setup", None),
                             ("hold", "hold", "hold")):
        r += [(f"{label}, D rise (ps)", lambda f, k=key: f[f"{k}_rise"], _ps, None),
              (f"{label}, D fall (ps)", lambda f, k=key: f[f"{k}_fall"], _ps, None),
              (f"{label}, worst (ps)", lambda f, k=key: f[f"{k}_worst"],
               None, gain, key)]
    r.append(("leakage, mean of the 8 states (pW)", lambda f: f["leakage"], _pw, "leakage"))
    r += [(f"leakage, state {_generic(s)} (pW)", lambda f, s=s: f["leakage_states"][_when(f, s)], _pw, None)
          for s in STATES]
    r += [("Vmin, 16-bit pattern at 1 MHz (mV)", lambda f: f["vmin"], lambda x: f"{x * 1e3:.0f}", None),
          ("what limits Vmin: at Vmin − 10 mV, the first wrong sample", lambda f: f["vmin_limit"], limit_text, None),
          ("clock slew at the DUT pins, rise (ps)", lambda f: f["clk_slew_rise"], _ps, None),
          ("clock slew at the DUT pins, fall (ps)", lambda f: f["clk_slew_fall"], _ps, None)]
    return r


def _when(f: dict, state: tuple) -> str:
    """The figures' key of a state: the when of its pins in the DUT's own names."""
    keys = list(f["leakage_states"])
    want = [("" if v else "!") for v in state]
    for k in keys:
        lits = k.split("&")
        if [("!" if x.startswith("!") else "") for x in lits] == want:
            return k
    raise BenchError(f"no leakage state {state} in {keys}")


def _generic(state: tuple) -> str:
    return "&".join(("" if v else "!") + n for v, n in zip(state, ("CLK", "D", "Q")))


def cell_text(f: dict, row: tuple) -> str:
    v = row[1](f)
    if row[2] is None:                       # a worst: the value and the edge it is
        return f"{_ps(v)} ({_edge(f['worst'][row[4]])})"
    return row[2](v)


def table(figs: dict, point: Point, ours: str, other: str, gains: dict) -> str:
    """One corner point: `ours` beside `other` (figures dicts by DUT), ratio, the paper's gain."""
    a, b = figs[ours], figs[other]
    lines = [f"#### {point.corner} at {point.temp:g} °C, VDD {point.vdd:g} V (`{point.models}`): "
             f"`{ours}` beside `{other}`",
             "",
             f"S-7 bench: one `erla_inv_4` (Magic-extracted) driven by an ideal {pb()['clock_mhz']:g} MHz clock of "
             f"{pb()['clock_slew'] * 1e3:g} ps slew drives the clock pins of {pb()['duts']} DUTs; each Q loaded by "
             f"{pb()['q_load'] * 1e3:g} fF, D from ideal sources of {pb()['d_slew'] * 1e3:g} ps slew. Extractor: "
             f"{a['extractor']} for the DUTs and the buffer. Power = mean VDD × I(VDD) of buffer + DUTs over "
             f"{pb()['cycles']} cycles after {pb()['warmup']} warm-up cycles, ÷ {pb()['duts']}. Setup and hold: "
             "SPEC S-5 (C-Q pushed out 10 % above settled, or no capture), to 1 ps. Leakage: one DUT, one "
             "operating point per state. Sizes: "
             + "; ".join(f"`{n}` {sizes_text(figs[n]['sizes'])}" for n in (ours, other))
             + f"; buffer `erla_inv_4` {sizes_text(a['buffer_sizes'])}.",
             "",
             f"| figure | `{ours}` | `{other}` | ratio | {TITLE}: S2CFF vs TGFF (45 nm; printed, never a pass mark) |",
             "|---|---|---|---|---|"]
    for row in rows():
        va, vb = row[1](a), row[1](b)
        num = all(isinstance(x, (int, float)) for x in (va, vb))
        ratio = f"{va / vb:.3f}" if num and vb and va / vb > 0 else "—"
        lines.append(f"| {row[0]} | {cell_text(a, row)} | {cell_text(b, row)} | {ratio} | "
                     f"{gain_cell(gains, row[3]) if row[3] else '—'} |")
    return "\n".join(lines) + "\n"


def figures_text(f: dict) -> str:
    """One DUT at one point, every figure (the CLI's print)."""
    p = Point(f["corner"], f["temp"], f["vdd"])
    out = [f"{f['dut']} at {p.label()} ({f['extractor']}):"]
    for row in rows():
        out.append(f"  {row[0]:<44} {cell_text(f, row)}")
    return "\n".join(out)


def run_note(points: list[Point]) -> str:
    return ("Made by `python3 -m erla.ffbench.report" + (" --sweep" if points and points[0].temp != Point.of(points[0].corner).temp else "")
            + "` (ngspice-45 with the kit's PSP models on Magic extractions; corner points: "
            + ", ".join(p.label() for p in points) + f"; Vmin pattern {''.join(map(str, PATTERN))} at "
            f"{pb()['vmin_clock_mhz']:g} MHz after a leading cycle that stores its first bit's complement, D moving "
            f"at the clock's falling edge, Q judged at mid-cycle within {pb()['vmin_q_tol'] * 100:g} % of VDD of "
            "its rail; what limits Vmin: too slow when Q reaches the right rail later in the cycle, before the "
            "next capture edge).\n")


def compared() -> tuple[list[str], str]:
    """(the ERLA DUTs, the kit cell they are set beside: spec kit.compare_cell)."""
    other = spec.spec()["kit"]["compare_cell"]
    return [n for n in names() if n != other], other


def render(figs: dict, points: list[Point]) -> str:
    """The tables of every ERLA DUT beside the kit cell at each point, from measured figures
    {(dut, point tag): figures}."""
    ours, other = compared()
    gains = paper_gains()
    out = [table({n: figs[(n, p.tag())] for n in (o, other)}, p, o, other, gains) for p in points for o in ours]
    return run_note(points) + "\n" + "\n".join(out)


def tables(points: list[Point], jobs: int | None = None) -> dict:
    ours, other = compared()
    return measure(ours + [other], points, jobs=jobs)


def save(figs: dict, points: list[Point], path: Path) -> None:
    """The figures as committed (JSON beside the tables they are rendered into): every figure at
    full precision, the tasks' wall times left out."""
    data = {"points": [[p.corner, p.temp, p.vdd] for p in points],
            "figures": {f"{d}|{t}": {k: v for k, v in f.items() if k != "seconds"} for (d, t), f in figs.items()}}
    path.write_text(json.dumps(data, indent=1, ensure_ascii=False, default=float) + "\n")


def load(path: Path) -> tuple[dict, list[Point]]:
    """(figures {(dut, point tag): figures}, points) of a committed JSON."""
    if not path.is_file():
        raise BenchError(f"no committed S-7 figures at {path}")
    data = json.loads(path.read_text())
    figs = {tuple(k.split("|", 1)): v for k, v in data["figures"].items()}
    return figs, [Point(c, float(t), float(v)) for c, t, v in data["points"]]


def sweep_points(corners: list[str] | None = None, temps: list[float] | None = None) -> list[Point]:
    ts = spec.spec()["temp_sweep"]
    return [Point.of(c, t) for c in (corners or list(ts)) for t in (temps or ts[c])]


SWEEP_HEAD = ("# ERLA temperature sweep (SPEC S-4, S-7)\n\nThe S-7 bench at the sweep's corner points "
              "(`make temp-sweep`): each corner's models, supply and extraction style at the sweep "
              "temperatures. Every figure at full precision: `temp_sweep.json` beside this file.\n\n")


def write_sweep(figs: dict, points: list[Point], out: Path) -> str:
    body = render(figs, points)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(SWEEP_HEAD + f"{BEGIN}\n{body}{END}\n")
    return body


def write_tables(figs: dict, points: list[Point]) -> str:
    body = render(figs, points)
    for p in (REPORT, README):
        text = p.read_text()
        if BEGIN not in text:
            text = text.rstrip("\n") + f"\n\n{BEGIN}\n{END}\n"
        p.write_text(replace_block(text, BEGIN, END, body))
    return body


@kit.cli
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--sweep", action="store_true", help="the temperature sweep (SPEC S-4) into reports/temp_sweep.md")
    ap.add_argument("--corners", nargs="+", default=None)
    ap.add_argument("--temps", nargs="+", type=float, default=None, help="with --sweep: instead of SPEC S-4's")
    ap.add_argument("--out", default=None, help="with --sweep: write here instead of reports/temp_sweep.md")
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--render", action="store_true", help="no simulation: the tables from the committed JSON")
    a = ap.parse_args(argv)
    kit.kit_dir()
    t0 = time.monotonic()
    if a.sweep:
        out = Path(a.out) if a.out else SWEEP
        js = out.with_suffix(".json")
        if a.render:
            figs, pts = load(js)
        else:
            pts = sweep_points(a.corners, a.temps)
            figs = tables(pts, a.jobs)
            save(figs, pts, js)
        body = write_sweep(figs, pts, out)
    else:
        if a.render:
            figs, pts = load(FIGURES)
        else:
            pts = [Point.of(c) for c in (a.corners or spec.corners())]
            figs = tables(pts, a.jobs)
            save(figs, pts, FIGURES)
        body = write_tables(figs, pts)
    print(body)
    print(f"benchmark: S-7 tables in {time.monotonic() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
