"""LVS that checks the port order and the sizes (erla/lvs.py), and one interface order in every view.

(a) Every view lists the cell's declared interface (cell.toml `ports`) in that order: the hand
    schematic's .SUBCKT and *.PININFO lines, the committed LEF's PINs, each committed Liberty's
    pg_pins and pins, the committed Verilog module's ports. A copy of each view with two pins
    exchanged is named by the check.
(b) Damaged copies of every cell's hand schematic (recipes: tests/cases/lvs_schematic_damage.toml)
    run through erla.lvs.run against the cell's own GDS: two signal ports swapped on the .SUBCKT
    line, VDD/VSS swapped there, one device's W and one device's L just past the setup's tolerance
    on each side (fail, the reason named) and just inside it (match). Each copy differs from the
    hand schematic in one line and the GDS is the reference's, built afresh (its DRC and its
    function after extraction run on these same bytes in test_signoff.py, test_funcsim.py and
    test_seqsim.py), so the fault is in the schematic only.
(c) The checks that cannot run raise: a reference without the top's .SUBCKT, a cell without
    ports, a garbled .lvsdb.
"""
from __future__ import annotations

import fnmatch
import hashlib
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from erla import build, lvs
from erla.spec import ROOT

CASES = tomllib.loads((ROOT / "tests" / "cases" / "lvs_schematic_damage.toml").read_text())["case"]
SI = {"u": 1e-6, "n": 1e-9, "p": 1e-12}


def _si(v: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)([unp]?)", v)
    if m is None:
        raise ValueError(f"not a size: {v}")
    return float(m.group(1)) * SI.get(m.group(2), 1.0)


def _reported(text: str, reason: str) -> bool:
    return any(fnmatch.fnmatchcase(line, f"*{reason}*") for line in text.splitlines())


# ----------------------------------------------------------------------------- (a) views
def views_order(cell: str, lef_text: str, lib_texts: dict, verilog_text: str, cdl_text: str) -> dict:
    """{view: the port names it lists for `cell`, in its order} (signal and supply pins as the view has them)."""
    out = {}
    sub = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", cdl_text)
    out["CDL .SUBCKT"] = sub.group(1).split() if sub else []
    info = re.search(r"(?im)^\*\.PININFO\s+(.*)$", cdl_text[sub.end():] if sub else "")
    out["CDL *.PININFO"] = [t.split(":")[0] for t in info.group(1).split()] if info else []
    mac = re.search(rf"(?ms)^MACRO {cell}\n(.*?)^END {cell}\b", lef_text)
    out["LEF"] = re.findall(r"(?m)^  PIN (\S+)", mac.group(1)) if mac else []
    for tag, text in lib_texts.items():
        m = re.search(rf"(?m)^\s*cell\s*\(\s*\"?{cell}\"?\s*\)", text)
        body = text[m.end():] if m else ""
        nxt = re.search(r"(?m)^\s*cell\s*\(", body)
        body = body[:nxt.start()] if nxt else body
        out[f"Liberty {tag}"] = (re.findall(r"(?m)^\s*pg_pin\s*\(\s*\"?(\w+)\"?\s*\)", body)
                                 + re.findall(r"(?m)^\s*pin\s*\(\s*\"?(\w+)\"?\s*\)", body))
    mod = re.search(rf"(?m)^module {cell} \(([^)]*)\);", verilog_text)
    out["Verilog"] = [p.strip() for p in mod.group(1).split(",")] if mod else []
    return out


def order_problems(cell: str, views: dict) -> list[str]:
    """The views whose order is not the declared one: the supplies after the signal pins where
    the view lists them (CDL, LEF); Liberty lists its pg_pins first; Verilog has no supplies."""
    ports = build.ports(cell)
    sig = [p for p in ports if p not in build.SUPPLIES]
    sup = [p for p in ports if p in build.SUPPLIES]
    want = {"CDL .SUBCKT": ports, "CDL *.PININFO": ports, "LEF": ports, "Verilog": sig}
    out = []
    for view, got in views.items():
        w = want.get(view, sup + sig)           # Liberty: pg_pins, then pins
        if got != w:
            out.append(f"{cell}: {view} lists {' '.join(got) or 'nothing'}, declared {' '.join(w)}")
    return out


@pytest.fixture(scope="module")
def view_texts() -> dict:
    libs = {p.stem: p.read_text() for p in sorted((ROOT / "lib").glob("*.lib"))}
    assert len(libs) == 2, libs.keys()
    return {"lef": (ROOT / "lef" / "erla_stdcell.lef").read_text(), "libs": libs,
            "verilog": (ROOT / "verilog" / "erla_stdcell.v").read_text()}


@pytest.mark.parametrize("cell", build.cell_names())
def test_every_view_lists_the_declared_order(view_texts, cell):
    v = views_order(cell, view_texts["lef"], view_texts["libs"], view_texts["verilog"],
                    build.schematic(cell).read_text())
    assert all(v.values()), v                     # each view found the cell
    assert order_problems(cell, v) == [], v


def _swap_first(text: str, a: str, b: str, pattern: str) -> str:
    """`text` with the first match of `pattern` (a line listing a and b) having a and b exchanged."""
    m = re.search(pattern, text)
    line = m.group(0)
    new = re.sub(rf"\b({a}|{b})\b", lambda t: b if t.group(0) == a else a, line)
    assert new != line
    return text[:m.start()] + new + text[m.end():]


@pytest.mark.parametrize("view", ["cdl", "lef", "liberty", "verilog"])
def test_order_check_names_one_view_with_two_pins_swapped(view_texts, view):
    """One view of one cell with its first two signal pins exchanged; every other view and cell
    right: the check names exactly that view."""
    cell = "erla_tgff_1"
    a, b = [p for p in build.ports(cell) if p not in build.SUPPLIES][:2]
    cdl = build.schematic(cell).read_text()
    lef, libs, ver = view_texts["lef"], dict(view_texts["libs"]), view_texts["verilog"]
    if view == "cdl":
        cdl = _swap_first(cdl, a, b, rf"(?m)^\.SUBCKT {cell} .*$")
    elif view == "lef":
        m = re.search(rf"(?ms)^MACRO {cell}\n.*?^END {cell}\b", lef)
        body = m.group(0).replace(f"  PIN {a}\n", "  PIN @@\n").replace(f"  PIN {b}\n", f"  PIN {a}\n")
        body = body.replace("  PIN @@\n", f"  PIN {b}\n")
        lef = lef[:m.start()] + body + lef[m.end():]
    elif view == "liberty":
        tag = sorted(libs)[0]
        t = libs[tag]
        m = re.search(rf"(?m)^\s*cell\s*\(\s*\"?{cell}\"?\s*\)", t)
        head, body = t[:m.end()], t[m.end():]
        body = re.sub(rf"(?m)^(\s*pin\s*\(\s*\"?)({a}|{b})(\"?\s*\))",
                      lambda x: x.group(1) + (b if x.group(2) == a else a) + x.group(3), body, count=2)
        libs[tag] = head + body
    else:
        ver = _swap_first(ver, a, b, rf"(?m)^module {cell} \(.*$")
    probs = [p for c in build.cell_names()
             for p in order_problems(c, views_order(c, lef, libs, ver, cdl if c == cell else
                                                    build.schematic(c).read_text()))]
    names = {"cdl": "CDL .SUBCKT", "lef": "LEF", "liberty": "Liberty", "verilog": "Verilog"}
    assert len(probs) == 1 and probs[0].startswith(f"{cell}: {names[view]}"), probs


def test_port_order_is_the_cells_interface():
    """cell.toml ports: each input, output and supply once, or the definition raises."""
    d = dict(build.definition("erla_tgff_1"))
    assert build.port_order(d) == ["Q", "CLK", "D", "VDD", "VSS"]
    for bad in (None, ["Q", "CLK", "VDD", "VSS"], ["Q", "CLK", "D", "D", "VDD", "VSS"],
                ["Q", "CLK", "D", "X", "VDD", "VSS"], ["Q", "CLK", "D", "VDD"]):
        dd = {k: v for k, v in d.items() if k != "ports"} if bad is None else {**d, "ports": bad}
        with pytest.raises(ValueError, match="ports"):
            build.port_order(dd)


# ----------------------------------------------------------------------------- (b) damaged schematics
def _device(cdl: str) -> tuple[int, list[str]]:
    """(line index, tokens) of the first MOS line with no parallel twin (same model and terminals)."""
    lines = cdl.splitlines()
    devs = [(i, l.split()) for i, l in enumerate(lines) if re.match(r"(?i)M\S+\s", l)]
    for i, t in devs:
        key = (t[5], frozenset((t[1], t[3])), t[2], t[4])
        twins = [j for j, u in devs if j != i and (u[5], frozenset((u[1], u[3])), u[2], u[4]) == key]
        if not twins:
            return i, t
    raise AssertionError("no MOS line without a parallel twin")


def damaged_schematic(cell: str, case: dict) -> tuple[str, dict]:
    """The hand schematic with `case` applied, and the names the case's reason uses."""
    text = build.schematic(cell).read_text()
    lines = text.splitlines()
    ports = build.ports(cell)
    names = {"cell": cell, "ports": " ".join(ports)}
    if case["op"] == "swap_ports":
        pair = ([p for p in ports if p not in build.SUPPLIES][:2] if case["which"] == "signal"
                else list(build.SUPPLIES))
        i = next(k for k, l in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{cell}\s", l))
        t = lines[i].split()
        a, b = t.index(pair[0]), t.index(pair[1])
        t[a], t[b] = t[b], t[a]
        lines[i] = " ".join(t)
        names["got"] = " ".join(t[2:])
    else:
        i, t = _device(text)
        k = next(j for j, tok in enumerate(t) if tok.lower().startswith(case["param"] + "="))
        v = _si(t[k].split("=", 1)[1])
        new = v * (1 + case["rel"] * lvs.SIZE_TOLERANCE)
        t[k] = f"{case['param']}={new * 1e9:.10g}n"
        lines[i] = " ".join(t)
        # the compare sees m parallel copies as one device of m x W (KIT-NOTES, LVS)
        m = next((float(tok[2:]) for tok in t if tok.lower().startswith("m=")), 1.0)
        shown = new * m if case["param"] == "w" else new
        names.update(device=t[0], param=case["param"].upper(), value=f"{shown * 1e6:.12g}")
    return "\n".join(lines) + "\n", names


CASE_IDS = [(c, k["name"]) for c in build.cell_names() for k in CASES]


@pytest.fixture(scope="module")
def lvs_runs(cell_gds, run_root) -> dict:
    """Every (cell, case) through erla.lvs.run at once, in a pool of ERLA_JOBS workers."""
    from erla.char import jobs_default
    root = run_root / "lvs_schematic_damage"

    def one(key):
        cell, name = key
        case = next(k for k in CASES if k["name"] == name)
        text, names = damaged_schematic(cell, case)
        d = root / cell / name
        d.mkdir(parents=True, exist_ok=True)
        cdl = d / f"{cell}.cdl"
        cdl.write_text(text)
        return key, (lvs.run(cell_gds[cell], cdl, d / "run", cell), names, text)

    with ThreadPoolExecutor(max_workers=max(1, jobs_default())) as ex:
        return dict(ex.map(one, CASE_IDS))


@pytest.mark.parametrize("cell,name", CASE_IDS)
def test_damaged_schematic(lvs_runs, cell_gds, cell, name):
    res, names, text = lvs_runs[(cell, name)]
    case = next(k for k in CASES if k["name"] == name)
    hand = build.schematic(cell).read_text().splitlines()
    diff = [i for i, (a, b) in enumerate(zip(hand, text.splitlines())) if a != b]
    assert len(diff) == 1 and len(hand) == len(text.splitlines()), diff     # one line changed
    assert res.gds == Path(cell_gds[cell]).resolve()                       # the reference layout
    assert hashlib.sha256(res.gds.read_bytes()).digest() == hashlib.sha256(
        build.build_gds(cell, Path(res.log).parent.parent / "check.gds").read_bytes()).digest()
    report = "\n".join(res.problems)
    if not case["catch"]:
        assert res.clean and res.problems == [], report
        return
    assert not res.clean
    reason = case["reason"].format(**names)
    assert _reported(report, reason), (reason, report)
    if case["op"] == "swap_ports":
        # the kit's deck alone passes it (KIT-NOTES, LVS): ERLA's port-order check is what fails
        assert res.match and not res.port_mismatch and res.port_order, report
    else:
        assert not res.match and not res.port_order, report


def test_size_cases_straddle_the_tolerance():
    """The recipe's size cases: each of W and L, each side, one just past (|rel| > 1) and one
    just inside (|rel| < 1), within 25 % of the tolerance."""
    got = {(k["param"], k["rel"] > 0, abs(k["rel"]) > 1): k["catch"] for k in CASES if k["op"] == "size"}
    assert len(got) == 8 and all(got[(p, s, past)] == past for p, s, past in got)
    assert all(0.75 <= abs(k["rel"]) <= 1.25 for k in CASES if k["op"] == "size")


# ----------------------------------------------------------------------------- (c) cannot run
def test_port_order_check_reads_the_subckt_line(tmp_path):
    f = tmp_path / "x.cdl"
    f.write_text(".SUBCKT erla_inv_1 Y A\n+ VDD VSS\nMN1 Y A VSS VSS sg13_lv_nmos w=740n l=130n\n.ENDS\n")
    assert lvs.subckt_ports(f, "erla_inv_1") == ["Y", "A", "VDD", "VSS"]
    assert lvs.port_order_problem(f, "erla_inv_1", ["Y", "A", "VDD", "VSS"]) == ""
    p = lvs.port_order_problem(f, "erla_inv_1", ["A", "Y", "VDD", "VSS"])
    assert "lists Y A VDD VSS" in p and "declares A Y VDD VSS" in p
    f.write_text(".SUBCKT erla_inv_2 Y A VDD VSS\n.ENDS\n")
    with pytest.raises(lvs.LvsError, match="0 .SUBCKT erla_inv_1 lines"):
        lvs.subckt_ports(f, "erla_inv_1")


def test_lvs_refuses_a_circuit_without_a_declared_interface(cell_gds, tmp_path):
    with pytest.raises(lvs.LvsError, match="no declared interface"):
        lvs.run(cell_gds["erla_inv_1"], build.schematic("erla_inv_1"), tmp_path / "r", "not_a_cell")
    d = {k: v for k, v in build.definition("erla_inv_1").items() if k != "ports"}
    with pytest.raises(ValueError, match="no ports list"):
        build.port_order(d)


def test_garbled_lvsdb_raises(tmp_path):
    f = tmp_path / "x.lvsdb"
    f.write_text("#%lvsdb-klayout\nJ(\n X(c\n  D(1 nmos E(W 1)\n )\n")
    with pytest.raises(lvs.LvsError, match="unclosed"):
        lvs.device_mismatches(f, "c")
    f.write_text("#%lvsdb-klayout\nJ(\n X(c)\n)\nZ(\n X(other OTHER 1)\n)\n")
    with pytest.raises(lvs.LvsError, match="no cross-reference of circuit c"):
        lvs.device_mismatches(f, "c")
    f.write_text("#%lvsdb-klayout\nJ( X(c) ))\n")
    with pytest.raises(lvs.LvsError, match="closes nothing"):
        lvs.device_mismatches(f, "c")
