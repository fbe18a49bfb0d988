"""The figure table: each ERLA cell beside the kit cell it is compared with, from our own runs.

ERLA values come from our Liberty files (lib/); the kit cell is measured by the same
characterizer on its own layout (read from the kit GDS, Magic extraction of the same style,
same corner conditions), and the kit's Liberty value is printed beside it for reference. The
input capacitance is compared like with like (issue 28): both cells measured by the
characterizer at the figure point (ERLA on its built GDS); ERLA's Liberty pin capacitance, the
mean over the 49 table points, is another average and is only quoted.
Figure point (SPEC S-5): input slew 0.0966 ns, load 0.0234 pF for drive 1, the load x k for drive k.
Flip-flops: their Liberty figures (CLK->Q, setup, hold, CLK capacitance, leakage) beside the kit's
sg13g2_dfrbpq_1 from its Liberty (``ff_table``), and our characterizer's reading of that kit cell
beside the kit's own numbers (``calib_table``, from erla.char.calib.calibrate_ff).
`python3 -m erla.figures` prints the tables, writes reports/figures.md and refreshes README.md
(each table between its markers).
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

from . import build, char, extract, kit, liberty
from .char import figure_point
from .spec import ROOT, build_dir, corner, corners

REPORT = ROOT / "reports" / "figures.md"
README = ROOT / "README.md"
BEGIN, END = "<!-- figures:begin -->", "<!-- figures:end -->"


def _at(tab, i, j) -> float:
    return float(np.asarray(tab)[i, j])


def _pos(index, x: float, what: str) -> int:
    """Position of x in an index (exact up to rounding), else an error: never a nearest point."""
    for k, y in enumerate(index):
        if abs(y - x) <= 1e-9 * max(1.0, abs(x)):
            return k
    raise ValueError(f"{what} {x} is not a point of the index {list(index)}")


def lib_figures(lib: liberty.Group, cell: str) -> dict:
    """Figures of `cell` from a parsed Liberty: delays/transitions at the figure point of its
    drive (ns), pin capacitance (fF), leakage (pW), area (µm²)."""
    slew, load = figure_point(cell)
    f = liberty.flat(lib)
    out = {"area": f[f"{cell}/area"], "leakage": f.get(f"{cell}/cell_leakage_power")}
    caps = [v for k, v in f.items() if k.startswith(f"{cell}/") and k.endswith("/capacitance")]
    out["cin"] = caps[0] * 1e3 if caps else None
    c = next(x for x in lib.sub("cell") if x.args[0] == cell)
    i = _pos(lib_index(c, 1), slew, f"{cell}: figure slew")
    j = _pos(lib_index(c, 2), load, f"{cell}: figure load")
    for key, v in f.items():
        grp = key.rsplit("/", 1)[-1]
        if key.startswith(f"{cell}/") and "/timing[" in key and grp in liberty.TABLE_GROUPS:
            out[grp] = _at(v, i, j)
    return out


def lib_index(cell: liberty.Group, n: int) -> list[float]:
    for p in cell.sub("pin"):
        for t in p.sub("timing"):
            for g in t.groups:
                if g.get(f"index_{n}") is not None:
                    return liberty.floats(g.get(f"index_{n}"))
    raise ValueError(f"no index_{n} in cell {cell.args[0]}")


def kit_lib_figures(name: str, corner_name: str) -> dict:
    path = kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib" / corner(corner_name)["kit_lib"]
    return lib_figures(liberty.read(path, cells=[name]), name)


def measured_figures(name: str, gds: Path, corner_names: list[str], run_root: Path) -> dict:
    """Our characterizer at the figure point on a cell's layout (ERLA's or the kit's); "cin" is
    the pin capacitance of that one point."""
    data = char.characterize(name, gds, corner_names, char.Options(points=[figure_point(name)]),
                             run_root=run_root)
    return {c: data_figures(d, name) for c, d in data.items()}


def cin_at(name: str, gds: Path, corner_names: list[str], run_root: Path, point: tuple | None = None) -> dict:
    """{corner: fF}: the pin capacitance of a run of the characterizer at one (slew ns, load pF)
    point alone (default: the figure point; the kit cell's row is read from such a run too)."""
    pt = tuple(point) if point else figure_point(name)
    data = char.characterize(name, gds, corner_names, char.Options(points=[pt], leakage=False), run_root=run_root)
    return {c: d["cells"][name]["pins"][char.cell_def(name).inputs[0]]["capacitance"] * 1e3 for c, d in data.items()}


def data_figures(lib: dict, cell: str) -> dict:
    """The same figures as lib_figures, from erla.char's library data (tables may be partial)."""
    slew, load = figure_point(cell)
    c = lib["cells"][cell]
    i = _pos(c.get("slews", lib["slews"]), slew, f"{cell}: figure slew")
    j = _pos(c.get("loads", lib["loads"]), load, f"{cell}: figure load")
    out = {"area": c["area"], "leakage": c.get("cell_leakage_power")}
    for p in c["pins"].values():
        if p["direction"] == "input":
            out["cin"] = p["capacitance"] * 1e3
        for t in p.get("timing", []):
            out.update({g: tab[i][j] for g, tab in t["tables"].items()})
    return out


# (key, label, format). The input cap compares like with like: both cells measured by the
# characterizer at the figure point ("cin" of a run of that one point). ERLA's Liberty pin
# capacitance is the mean over the 49 table points, another average: it is not set beside a
# one-point value (issue 28).
ROWS = [("area", "area (µm²)", "{:.4g}"), ("cell_rise", "delay rise (ps)", "{:.1f}"),
        ("cell_fall", "delay fall (ps)", "{:.1f}"), ("rise_transition", "transition rise (ps)", "{:.1f}"),
        ("fall_transition", "transition fall (ps)", "{:.1f}"),
        ("cin", "input cap at the figure point (fF)", "{:.3f}"), ("leakage", "leakage (pW)", "{:.4g}")]


def table(cell: str) -> str:
    d = build.definition(cell)
    other = d["compare"]
    cs = corners()
    ours = {c: lib_figures(liberty.read(ROOT / "lib" / corner(c)["lib"], cells=[cell]), cell) for c in cs}
    lib_cin = {c: ours[c]["cin"] for c in cs}
    gds = build.gds_path(cell) if build.gds_path(cell).is_file() else build.build_gds(cell)
    fig = cin_at(cell, gds, cs, build_dir() / "figures" / cell)
    kit_gds = extract.kit_cell_gds(other, build_dir() / "figures")
    theirs = measured_figures(other, kit_gds, cs, build_dir() / "figures" / other)
    kitlib = {c: kit_lib_figures(other, c) for c in cs}
    for c in cs:
        ours[c]["cin"] = fig[c]
    slew, load = figure_point(cell)
    lines = [f"#### `{cell}` beside `{other}`",
             "",
             f"Figure point: input slew {slew} ns, load {load} pF (drive {char.cell_def(cell).drive}); "
             "Magic extraction (tt `ngspice()`, slow `ngspice(hrhc)`); ERLA from `lib/`, the kit cell "
             "measured by the same characterizer on its own layout; kit Liberty in brackets "
             "(typ is 25 °C there). Input cap: both cells measured by the same characterizer at the "
             "figure point (charge drawn from the pin from the start of its edge to its 50 % crossing, "
             "over VDD/2; mean of the rising and the falling edge); ERLA's Liberty pin capacitance is "
             "the mean over the 49 table points, another average ("
             + ", ".join(f"{c} {lib_cin[c]:.3f} fF" for c in cs) + "), so it is not set beside these.",
             "",
             "| figure | corner | " + f"`{cell}` | `{other}` (ours) [kit lib] | ratio |",
             "|---|---|---|---|---|"]
    for key, label, fmt in ROWS:
        for c in (cs if key != "area" else cs[:1]):
            scale = 1e3 if key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition") else 1
            a, b, k = (x[c].get(key) for x in (ours, theirs, kitlib))
            if a is None or b is None:
                continue
            a, b = a * scale, b * scale
            ks = "" if k is None else f" [{fmt.format(k * scale)}]"
            lines.append(f"| {label} | {c if key != 'area' else '—'} | {fmt.format(a)} | {fmt.format(b)}{ks} "
                         f"| {a / b:.3f} |")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- flip-flops (issue 7)
FF_BEGIN, FF_END = "<!-- ff-lib:begin -->", "<!-- ff-lib:end -->"
CALIB_BEGIN, CALIB_END = "<!-- calib-ff:begin -->", "<!-- calib-ff:end -->"
# (label, flat-key tail under the cell, which index point, format, scale)
FF_ROWS = [("CLK→Q rise (ps)", "Q/timing[CLK,rising_edge]/cell_rise", "fig", "{:.1f}", 1e3),
           ("CLK→Q fall (ps)", "Q/timing[CLK,rising_edge]/cell_fall", "fig", "{:.1f}", 1e3),
           ("setup, D rise (ps)", "D/timing[CLK,setup_rising]/rise_constraint", "con", "{:.1f}", 1e3),
           ("setup, D fall (ps)", "D/timing[CLK,setup_rising]/fall_constraint", "con", "{:.1f}", 1e3),
           ("hold, D rise (ps)", "D/timing[CLK,hold_rising]/rise_constraint", "con", "{:.1f}", 1e3),
           ("hold, D fall (ps)", "D/timing[CLK,hold_rising]/fall_constraint", "con", "{:.1f}", 1e3),
           ("CLK capacitance (fF)", "CLK/capacitance", None, "{:.3f}", 1e3),
           ("leakage, mean of the states (pW)", "cell_leakage_power", None, "{:.4g}", 1)]


def ff_figures(flat: dict, cell: str) -> dict:
    """The FF_ROWS figures of `cell` from a flat Liberty (ours or the kit's): CLK->Q at the figure
    point (CLK slew 0.0966 ns, load 0.0234 pF x drive), setup and hold at the first constraint
    index point (D and CLK slew 0.0186 ns: the 4x4 index holds no 0.0966)."""
    slew, load = figure_point(cell)
    out = {}
    for label, key, where, _, scale in FF_ROWS:
        v = flat[f"{cell}/{key}"]
        if where == "fig":
            i = _pos(flat[f"{cell}/{key}/index_1"], slew, f"{cell}: figure slew")
            j = _pos(flat[f"{cell}/{key}/index_2"], load, f"{cell}: figure load")
            v = v[i, j]
        elif where == "con":
            v = v[0, 0]
        out[label] = float(v) * scale
    return out


def ff_table(cell: str) -> str:
    """`cell`'s Liberty figures (lib/) beside the kit's sg13g2_dfrbpq_1 (its own Liberty)."""
    other = char.calib.CALIB_FF_CELL
    cs = corners()
    ours = {c: ff_figures(liberty.flat(liberty.read(ROOT / "lib" / corner(c)["lib"], cells=[cell])), cell)
            for c in cs}
    theirs = {c: ff_figures(liberty.flat(liberty.read(
        kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib" / corner(c)["kit_lib"], cells=[other])), other)
        for c in cs}
    lines = [f"#### `{cell}` beside `{other}` (each from its own Liberty)",
             "",
             "CLK→Q at CLK slew 0.0966 ns, load 0.0234 pF; setup and hold at D and CLK slew 0.0186 ns "
             "(criterion SPEC S-5: CLK→Q pushed out 10 % above settled, or Q fails to capture; found "
             "to 1 ps; ours with Q loaded by 0.0648 pF). ERLA: Magic extraction (tt `ngspice()` 27 °C, slow `ngspice(hrhc)` 125 °C); "
             "the kit: its Liberty (typ at 25 °C; its leakage mean includes the RESET_B = 0 states).",
             "",
             f"| figure | corner | `{cell}` | `{other}` [kit lib] | ratio |",
             "|---|---|---|---|---|"]
    for label, _, _, fmt, _ in FF_ROWS:
        for c in cs:
            a, b = ours[c][label], theirs[c][label]
            ratio = f"{a / b:.3f}" if b and (a / b) > 0 else "—"
            lines.append(f"| {label} | {c} | {fmt.format(a)} | {fmt.format(b)} | {ratio} |")
    return "\n".join(lines) + "\n"


def calib_table(rows: list[dict]) -> str:
    """erla.char.calib.calibrate_ff's rows: our characterizer on the kit's flip-flop beside the
    kit's own Liberty, each with its gate."""
    if not rows:
        return ""
    r0 = rows[0]
    lines = [f"#### Our characterizer on `{r0['cell']}` beside the kit's Liberty",
             "",
             f"Netlist: {r0['netlist']}; each corner at its kit Liberty's temperature; setup and hold "
             f"criterion: {next((r['criterion'] for r in rows if r['criterion']), '')}. Times in ps, "
             "capacitance in fF, leakage in pW (the kit counts gate leakage of inputs held high).",
             "",
             "| figure | corner | point (ns, pF) | ours | kit lib | ours / kit | ours − kit | gate |",
             "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        scale = 1 if r["group"].startswith("leakage") else 1e3
        pt = "—" if r["point"] is None else ", ".join(f"{x:g}" for x in r["point"])
        lines.append(f"| {r['group']} | {r['corner']} | {pt} | {r['ours'] * scale:.4g} | "
                     f"{r['kit'] * scale:.4g} | {r['ratio']:.3f} | {r['diff'] * scale:+.3g} | "
                     f"{r['gate']} {'met' if r['ok'] else '**missed**'} |")
    return "\n".join(lines) + "\n"


def replace_block(text: str, begin: str, end: str, body: str) -> str:
    """`text` with what stands between the markers `begin` and `end` replaced by body."""
    if begin not in text or end not in text:
        raise ValueError(f"no {begin} ... {end} block")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return f"{head}{begin}\n{body}{end}{tail}"


def refresh_readme(text: str, begin: str = BEGIN, end: str = END) -> None:
    if not README.exists():
        return
    r = README.read_text()
    if begin in r and end in r:
        README.write_text(replace_block(r, begin, end, text))


# the S-7 bench's tables (erla.ffbench.report writes them; kept here when the rest is rewritten)
S7_BEGIN, S7_END = "<!-- s7:begin -->", "<!-- s7:end -->"


@kit.cli
def main(argv=None) -> int:
    body = "\n".join(table(c) for c in build.combinational_cells())
    ff = "\n".join(ff_table(c) for c in build.sequential_cells())
    calib = calib_table(char.calib.calibrate_ff())
    REPORT.parent.mkdir(exist_ok=True)
    old = REPORT.read_text() if REPORT.is_file() else ""
    s7 = old.split(S7_BEGIN, 1)[1].split(S7_END, 1)[0].removeprefix("\n") if S7_BEGIN in old and S7_END in old else ""
    REPORT.write_text("# ERLA figure table\n\nGenerated by `python3 -m erla.figures` and, for the S-7 bench, "
                      "`python3 -m erla.ffbench.report` (`make figures`).\n\n"
                      + "\n\n".join(f"{b}\n{t}{e}" for b, t, e in ((BEGIN, body, END), (FF_BEGIN, ff, FF_END),
                                                                   (CALIB_BEGIN, calib, CALIB_END),
                                                                   (S7_BEGIN, s7, S7_END))) + "\n")
    for b, t, e in ((BEGIN, body, END), (FF_BEGIN, ff, FF_END), (CALIB_BEGIN, calib, CALIB_END)):
        refresh_readme(t, b, e)
    print(body + "\n" + ff + "\n" + calib)
    return 0


if __name__ == "__main__":
    sys.exit(main())
