"""The figure table: each ERLA cell beside the kit cell it is compared with, from our own runs.

ERLA values come from our Liberty files (lib/); the kit cell is measured by the same
characterizer on its own layout (read from the kit GDS, Magic extraction of the same style,
same corner conditions), and the kit's Liberty value is printed beside it for reference.
Figure point (SPEC S-5): input slew 0.0966 ns, load 0.0234 pF for drive 1, the load x k for drive k.
`python3 -m erla.figures` prints the table, writes reports/figures.md and refreshes README.md.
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
    """Our characterizer at the figure point on a cell's layout (ERLA's or the kit's)."""
    data = char.characterize(name, gds, corner_names, char.Options(points=[figure_point(name)]),
                             run_root=run_root)
    return {c: data_figures(d, name) for c, d in data.items()}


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


ROWS = [("area", "area (µm²)", "{:.4g}"), ("cell_rise", "delay rise (ps)", "{:.1f}"),
        ("cell_fall", "delay fall (ps)", "{:.1f}"), ("rise_transition", "transition rise (ps)", "{:.1f}"),
        ("fall_transition", "transition fall (ps)", "{:.1f}"), ("cin", "input cap (fF)", "{:.3f}"),
        ("leakage", "leakage (pW)", "{:.4g}")]


def table(cell: str) -> str:
    d = build.definition(cell)
    other = d["compare"]
    cs = corners()
    ours = {c: lib_figures(liberty.read(ROOT / "lib" / corner(c)["lib"], cells=[cell]), cell) for c in cs}
    kit_gds = extract.kit_cell_gds(other, build_dir() / "figures")
    theirs = measured_figures(other, kit_gds, cs, build_dir() / "figures" / other)
    kitlib = {c: kit_lib_figures(other, c) for c in cs}
    slew, load = figure_point(cell)
    lines = [f"#### `{cell}` beside `{other}`",
             "",
             f"Figure point: input slew {slew} ns, load {load} pF (drive {char.cell_def(cell).drive}); "
             "Magic extraction (tt `ngspice()`, slow `ngspice(hrhc)`); ERLA from `lib/`, the kit cell "
             "measured by the same characterizer on its own layout; kit Liberty in brackets "
             "(typ is 25 °C there).",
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


def refresh_readme(text: str) -> None:
    if not README.exists():
        return
    r = README.read_text()
    if BEGIN in r and END in r:
        head, rest = r.split(BEGIN, 1)
        _, tail = rest.split(END, 1)
        README.write_text(f"{head}{BEGIN}\n{text}{END}{tail}")


@kit.cli
def main(argv=None) -> int:
    body = "\n".join(table(c) for c in build.combinational_cells())
    REPORT.parent.mkdir(exist_ok=True)
    REPORT.write_text("# ERLA figure table\n\nGenerated by `python3 -m erla.figures` (`make figures`).\n\n" + body)
    refresh_readme(body)
    print(body)
    return 0


if __name__ == "__main__":
    sys.exit(main())
