"""Block spine erla_block (SPEC S-2 lab 6, S-6.8, S-8): flow, timing at both corners, DRC, LVS,
the SDC/derates/limits/corner-RC comparison with spec/erla.toml, and the nokit stop.

The block flow runs once per session (fixture ``block``); NUM_CORES from $ERLA_CORES (default 4).
Every damaged case is made here at test time from the real inputs; nothing damaged is committed.
"""
from __future__ import annotations

import copy
import dataclasses
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from erla import block, drc, kit, liberty
from erla.char import jobs_default
from erla.spec import ROOT, spec

B = spec()["block"]

# One step just past each S-8 value, by kind of quantity: 1 ps, 0.1 fF, a derate of 0.001
# (0.95 -> 0.949 / 0.951), one fanout.
STEP = {
    "clock_period": 0.001, "clock_transition": 0.001, "clock_uncertainty": 0.001,
    "input_delay": 0.001, "output_delay": 0.001, "input_transition": 0.001,
    "max_transition": 0.001,
    "output_load": 0.0001, "max_capacitance": 0.0001,
    "derate_early": 0.001, "derate_late": 0.001,
    "max_fanout": 1,
}
NUMERIC = sorted(STEP)


# ----------------------------------------------------------------------------- the one flow run
@pytest.fixture(scope="session")
def block_run(cell_gds):
    """erla_block through flow, STA (tt, slow), DRC and LVS, once, on the ERLA cells built afresh
    from source (fixture cell_gds); failures are reported by the tests."""
    return block.run(check=False)


def test_row_cell_without_liberty_stops_before_the_flow(cell_gds, tmp_path):
    """Views whose typ Liberty lacks erla_tgff_1 (its cell block cut out of a copy): the runner
    stops naming the cell and the file, before any flow work. The slow Liberty is checked alike."""
    views = block.default_views()
    text = views.typ_lib.read_text()
    m = re.search(r"(?m)^\s*cell\s*\(\s*\"?erla_tgff_1\"?\s*\)\s*\{", text)
    if m:
        depth, i = 0, m.end() - 1
        while True:
            depth += text[i] == "{"
            depth -= text[i] == "}"
            i += 1
            if depth == 0:
                break
        text = text[:m.start()] + text[i:]
    cut = tmp_path / views.typ_lib.name
    cut.write_text(text)
    bad = dataclasses.replace(views, typ_lib=cut)
    assert block.missing_liberty(bad) == [f"{FLOP} ({cut})"]
    assert block.missing_liberty(dataclasses.replace(views, slow_lib=cut)) == [f"{FLOP} ({cut})"]
    with pytest.raises(block.BlockError, match=rf"without Liberty.*{FLOP} \({re.escape(str(cut))}\)"):
        block.run(views=bad, work=tmp_path / "w")
    assert not (tmp_path / "w").exists()


def test_block_flow_ran(block_run):
    r = block_run
    assert Path(r["gds"]).is_file() and Path(r["odb"]).is_file()
    assert set(block.FLOW_STAGES) <= set(r["stage_seconds"])
    print(block.summary(r))


# hand-instantiated ERLA cells of erla_block.v: a pair of erla_inv_1 after each of the 8 shift
# stages, a pair of erla_inv_4 on q; the flip-flop erla_tgff_1 comes from yosys (DFF_LIB_FILE)
INSTANCES = {"erla_inv_1": 16, "erla_inv_4": 2}
FLOP = "erla_tgff_1"
RTL_FLOPS = 8 + 4          # shift register + counter


def test_every_erla_instance_kept(block_run):
    """Every hand-instantiated ERLA cell (16 erla_inv_1, 2 erla_inv_4) survives to the routed
    netlist (none removed), and every ERLA row cell is used (the flip-flop by mapping)."""
    assert set(INSTANCES) | {FLOP} == set(block.row_cells())
    final_v = Path(block_run["odb"]).with_suffix(".v").read_text()
    src = block.VERILOG.read_text()
    assert not re.search(rf"^\s*{FLOP}\s", src, re.M), "the flip-flops must come from yosys, not by hand"
    for cell, n in INSTANCES.items():
        assert re.search(rf"^\s*{cell}\s+u_", src, re.M), cell
        insts = re.findall(rf"^\s*{cell}\s+(\S+)", final_v, re.M)
        assert len(insts) == n, (cell, insts)
        assert block_run["placement"]["erla_masters"].get(cell) == n, block_run["placement"]
    assert block_run["placement"]["erla_masters"].get(FLOP) == RTL_FLOPS, block_run["placement"]
    assert block_run["placement"]["erla_instances"] == sum(INSTANCES.values()) + RTL_FLOPS


# ----------------------------------------------------------------------------- flip-flops: erla_tgff_1 only
def test_rtl_has_twelve_plain_flip_flops(tmp_path):
    """yosys elaborates the RTL into 12 plain posedge flip-flop bits ($dff; the synchronous reset
    and the enable are logic in front of D): no asynchronous reset, no latch anywhere."""
    assert block.rtl_flops(work=tmp_path) == {"$dff": RTL_FLOPS}


def test_kit_sequential_cells_come_from_its_liberty():
    """The kit's sequential cells are those with an ff/latch group in its Liberty: its D
    flip-flops and latches are in, its delay cells (sg13g2_dlygate*, named like latches) are not."""
    seq = block.kit_sequential_cells()
    lib = liberty.read(kit.path("lib_typ"))
    names = {c.args[0] for c in lib.sub("cell")}
    for c in lib.sub("cell"):
        if c.sub("ff") or c.sub("latch"):
            assert c.args[0] in seq
    assert all(n in names for n in seq)
    assert any(c.sub("latch") for c in lib.sub("cell") if c.args[0] in seq)
    dly = [n for n in names if n.startswith("sg13g2_dly")]
    assert dly and not set(dly) & set(seq)


@pytest.mark.parametrize("stage", ["1_2_yosys.v", "6_final.v"])
def test_no_kit_flip_flop_left(block_run, stage):
    """After synthesis and in the routed netlist: no kit sequential cell (from the kit Liberty's
    ff/latch groups), and as many erla_tgff_1 as the RTL has flip-flop bits (12)."""
    cells = block.netlist_instances(Path(block_run["odb"]).parent / stage)
    seq = block.kit_sequential_cells()
    assert not {m: n for m, n in cells.items() if m in seq}, cells
    assert cells.get(FLOP) == RTL_FLOPS == sum(block_run["rtl_flops"].values()), cells
    assert block.flop_problems(cells, block_run["rtl_flops"], seq) == []
    assert block_run["cells"] == block.netlist_instances(Path(block_run["odb"]).with_suffix(".v"))


def test_flop_gate_just_past_each_limit():
    """The flip-flop gate passes the exact counts and fails one kit flop more, one erla_tgff_1
    fewer or more, an asynchronous-reset or latch bit in the RTL, and an RTL without flip-flops."""
    seq = block.kit_sequential_cells()
    good = {FLOP: RTL_FLOPS, "erla_inv_1": 16, "sg13g2_nor2b_1": 8}
    rtl = {"$dff": RTL_FLOPS}
    assert block.flop_problems(good, rtl, seq) == []
    for kit_flop in (seq[0], seq[-1]):
        assert block.flop_problems({**good, kit_flop: 1}, rtl, seq)
    for n in (RTL_FLOPS - 1, RTL_FLOPS + 1):
        assert block.flop_problems({**good, FLOP: n}, rtl, seq)
    assert block.flop_problems(good, {"$dff": RTL_FLOPS - 1, "$adff": 1}, seq)
    assert block.flop_problems(good, {"$dff": RTL_FLOPS - 1, "$dlatch": 1}, seq)
    assert block.flop_problems({**good, FLOP: 0}, {}, seq)


def test_async_reset_in_rtl_is_caught(tmp_path):
    """The counter's reset made asynchronous in a copy of the RTL: yosys gives $adff bits and the
    gate names them."""
    src = block.VERILOG.read_text()
    old = "always @(posedge clk)\n        if (rst)\n            cnt"
    assert src.count(old) == 1
    bad = tmp_path / "erla_block.v"
    bad.write_text(src.replace(old, "always @(posedge clk or posedge rst)\n        if (rst)\n            cnt"))
    rtl = block.rtl_flops(bad, work=tmp_path / "y")
    assert rtl == {"$dff": 8, "$adff": 4}, rtl
    errs = block.flop_problems({FLOP: RTL_FLOPS}, rtl, block.kit_sequential_cells())
    assert any("$adff" in e for e in errs), errs


@pytest.mark.parametrize("corner", list(B["corner_rc"]))
def test_timing_met(block_run, corner):
    """Setup and hold met at the corner on OpenRCX parasitics of the corner's RC rules; limits kept."""
    r = block_run["sta"][corner]
    print(f"{corner}: setup WS {r['setup_ws']} ns, hold WS {r['hold_ws']} ns ({r['rc']} RC)")
    assert r["rc"] == B["corner_rc"][corner]
    assert Path(r["rc_rules"]).name == f"{kit.KIT_NAME}.{B['corner_rc'][corner]}.magic.rules"
    # every flip-flop's D (no reset pin: no recovery/removal check) and every output bit
    assert r["endpoints"] == RTL_FLOPS + len(block.port_bits(block.OUTPUTS))
    assert r["unannotated_drivers"] == 0
    assert Path(r["spef"]).stat().st_size > 0
    assert block.timing_problems(r) == []
    assert r["setup_ws"] >= 0 and r["hold_ws"] >= 0
    # each printed slack is its own analysis's worst, as the reports of that run list them
    out = Path(r["log"]).parent
    assert r["hold_ws"] == pytest.approx(_worst_slack(out / f"hold_{corner}.rpt"), abs=1e-4), r
    assert r["setup_ws"] == pytest.approx(_worst_slack(out / f"setup_{corner}.rpt"), abs=1e-4), r


def _worst_slack(rpt: Path) -> float:
    """The least slack of an OpenSTA report_checks report (one path per group)."""
    vals = [float(x) for x in re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", rpt.read_text(), re.M)]
    assert vals, f"no slack line in {rpt}"
    return min(vals)


# A routed design of kit cells only (two kit flip-flops with a buffer between them, its pins on
# the die's edge), small enough to make in seconds: the sign-off script run on it must print each
# slack from its own analysis. Its setup slack lies far from its hold slack.
_TINY_V = """module tiny (clk, rb, d, q);
  input clk, rb, d;
  output q;
  wire n1, n2;
  sg13g2_dfrbpq_1 f1 (.CLK(clk), .D(d), .RESET_B(rb), .Q(n1));
  sg13g2_buf_1 b1 (.A(n1), .X(n2));
  sg13g2_dfrbpq_1 f2 (.CLK(clk), .D(n2), .RESET_B(rb), .Q(q));
endmodule
"""
_TINY_SDC = """create_clock -name clk -period 2.0 [get_ports clk]
set_input_delay 0.4 -clock clk [get_ports {d rb}]
set_output_delay 0.4 -clock clk [get_ports q]
"""
_TINY_TCL = """read_lef {tech_lef}
read_lef {cell_lef}
read_liberty {lib}
read_verilog tiny.v
link_design tiny
initialize_floorplan -die_area {{0 0 80 20}} -core_area {{2 2 78 18}} -site CoreSite
make_tracks
place_pins -hor_layers Metal3 -ver_layers Metal2
foreach {{i x}} {{f1 4.32 b1 28.32 f2 52.32}} {{ place_inst -name $i -origin [list $x 3.78] -status PLACED }}
set_routing_layers -signal Metal2-Metal4
global_route
detailed_route -verbose 0
write_db tiny.odb
"""
_REF_TCL = """read_db tiny.odb
read_liberty {lib}
read_sdc tiny.sdc
set_propagated_clock [all_clocks]
read_spef {spef}
report_worst_slack -min -digits 4
report_worst_slack -max -digits 4
"""


def test_sta_script_reads_each_slack_from_its_analysis(tmp_path):
    """block/erla_block/sta.tcl, through block.run_sta, on a small routed design of kit cells (tt
    Liberty, nom RC): its setup_ws and hold_ws are the worst slacks of the setup (max) and the hold
    (min) analyses, as OpenSTA's report_worst_slack gives them in a separate run on the same
    database and parasitics, and as its own reports list them; the two differ by far more than the
    4 digits printed, so one read from the other analysis is caught."""
    import subprocess
    lib = kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib" / spec()["corners"]["tt"]["kit_lib"]
    (tmp_path / "tiny.v").write_text(_TINY_V)
    (tmp_path / "tiny.sdc").write_text(_TINY_SDC)
    (tmp_path / "make.tcl").write_text(_TINY_TCL.format(tech_lef=kit.path("tech_lef"), cell_lef=kit.path("stdcell_lef"),
                                                         lib=lib))
    mk = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "make.tcl"], cwd=tmp_path, env=kit.env(),
                        capture_output=True, text=True, timeout=300)
    assert mk.returncode == 0 and (tmp_path / "tiny.odb").is_file(), mk.stdout[-3000:] + mk.stderr[-3000:]
    rc = B["corner_rc"]["tt"]
    setup = {"tt": {"libs": [lib], "rc": rc, "rc_rules": kit.path("openrcx") / f"{kit.KIT_NAME}.{rc}.magic.rules"}}
    out = tmp_path / "sta"
    r = block.run_sta(tmp_path / "tiny.odb", tmp_path / "tiny.sdc", "tt", setup, out)
    (tmp_path / "ref.tcl").write_text(_REF_TCL.format(lib=lib, spef=r["spef"]))
    ref = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "ref.tcl"], cwd=tmp_path, env=kit.env(),
                         capture_output=True, text=True, timeout=300)
    worst = dict(re.findall(r"^worst slack (min|max) (-?\d+\.\d+)", ref.stdout, re.M))
    assert ref.returncode == 0 and set(worst) == {"min", "max"}, ref.stdout[-3000:] + ref.stderr[-3000:]
    hold, setup_ = float(worst["min"]), float(worst["max"])
    print(f"sta.tcl: setup_ws {r['setup_ws']} hold_ws {r['hold_ws']}; report_worst_slack: max {setup_} min {hold}")
    assert abs(setup_ - hold) > 0.1
    assert r["hold_ws"] == pytest.approx(hold, abs=1e-4), \
        f"tt: hold_ws {r['hold_ws']} ns from sta.tcl, the hold analysis (report_worst_slack -min) gives {hold} ns"
    assert r["setup_ws"] == pytest.approx(setup_, abs=1e-4), \
        f"tt: setup_ws {r['setup_ws']} ns from sta.tcl, the setup analysis (report_worst_slack -max) gives {setup_} ns"
    assert _worst_slack(out / "hold_tt.rpt") == pytest.approx(hold, abs=1e-4)
    assert _worst_slack(out / "setup_tt.rpt") == pytest.approx(setup_, abs=1e-4)


@pytest.mark.parametrize("corner", list(B["corner_rc"]))
def test_opensta_read_our_sdc_as_spec(block_run, corner):
    """What OpenSTA understood of the SDC (its write_sdc after read_sdc) equals the spec."""
    text = Path(block_run["sta"][corner]["read_back_sdc"]).read_text()
    assert block.compare_sdc(block.parse_sdc(text)) == []


def test_drc_clean(block_run):
    """Clean, every rule family of the kit's decks run (erla.drc raises when a rule did not)."""
    d = block_run["drc"]
    assert set(d["families"]) == set(drc.TABLE_FAMILIES) | set(drc.EXTRA_DECKS), d["families"]
    assert d["exit"] == 0 and d["violations"] == 0, d
    # the maximal deck (extra rules) ran too
    text = Path(d["lyrdb"]).read_text()
    for rule in ("Gat.c", "M1.d", "NW.c", "pSD.i", "LU.a"):
        assert f"<name>{rule}</name>" in text, f"{rule} not checked"


def test_lvs_match(block_run):
    l = block_run["lvs"]
    assert l["match"], l
    assert not l["port_mismatch"]


def test_no_problems(block_run):
    assert block_run["problems"] == []


# ----------------------------------------------------------------------------- LVS and DRC catch damage
def _swap_d_rst(t: str) -> str:
    """d and rst swapped in the body of erla_block's .SUBCKT (its header keeps its port order)."""
    m = re.search(r"^\.SUBCKT erla_block .*?^\.ENDS", t, re.M | re.S)
    lines = m.group(0).splitlines()
    n = 1
    while n < len(lines) and lines[n].startswith("+"):
        n += 1                      # the .SUBCKT header keeps its port order
    body = "\n".join(lines[n:])
    body = re.sub(r"(?<=\s)d(?=\s)", "@@D@@", body)
    body = re.sub(r"(?<=\s)rst(?=\s)", "d", body)
    body = body.replace("@@D@@", "rst")
    return t.replace(m.group(0), "\n".join(lines[:n]) + "\n" + body)


def _cut(cell: str, device: str):
    """One device's line removed from `cell`'s .SUBCKT."""
    def edit(t: str) -> str:
        m = re.search(rf"^\.SUBCKT {cell} .*?^\.ENDS", t, re.M | re.S)
        sub = m.group(0)
        new = "\n".join(l for l in sub.splitlines() if not (device in l and not l.startswith("*")))
        assert new != sub
        return t.replace(sub, new)
    return edit


CUTS = [("erla_inv_1", "sg13_lv_pmos"), (FLOP, "M19 ")]


@pytest.fixture(scope="module")
def damaged_lvs(block_run, tmp_path_factory) -> dict:
    """The damaged copies of the block's LVS reference, each compared with the merged GDS, the
    runs side by side in a pool of ERLA_JOBS threads: {name: (reference text, damaged text, verdict)}."""
    src = Path(block_run["lvs"]["netlist"])
    text = src.read_text()
    root = tmp_path_factory.mktemp("block_damaged_lvs")
    edits = {"swapped": _swap_d_rst, **{f"cut_{c}_{d.strip()}": _cut(c, d) for c, d in CUTS}}
    bad = {}
    for name, edit in edits.items():
        bad[name] = root / f"{name}.cdl"
        bad[name].write_text(edit(text))

    def one(name):
        return block.lvs_compare(Path(block_run["gds"]), bad[name], root / f"lvs_{name}")
    with ThreadPoolExecutor(max_workers=max(1, jobs_default())) as ex:
        verdicts = dict(zip(edits, ex.map(one, edits)))
    return {n: (text, bad[n].read_text(), verdicts[n]) for n in edits}


def test_lvs_catches_swapped_inputs(damaged_lvs):
    """d and rst swapped in the reference: the verdict must be a mismatch (exit code is 0 anyway)."""
    ref, bad, r = damaged_lvs["swapped"]
    assert bad != ref
    assert not r["match"], r


@pytest.mark.parametrize("cell,device", CUTS)
def test_lvs_checks_inside_the_erla_cell(damaged_lvs, cell, device):
    """One device removed from an ERLA cell's CDL (erla_inv_1's PMOS; erla_tgff_1's slave-keeper
    PMOS M19): LVS compares the cells' devices, so it must mismatch."""
    ref, bad, r = damaged_lvs[f"cut_{cell}_{device.strip()}"]
    assert bad != ref
    assert not r["match"], r


def test_drc_catches_spacing(tmp_path):
    """Two Metal1 boxes one grid step (5 nm) closer than M1.b in a cell named like the block:
    run_drc must report it; the same boxes at exactly M1.b pass."""
    space = kit.rule("M1.b")
    grid = 0.005
    gdss = {}
    for name, gap in (("short", space - grid), ("exact", space)):
        ly = db.Layout()
        ly.dbu = 0.001
        top = ly.create_cell(block.BLOCK)
        m1 = ly.layer(*kit.layer("Metal1"))
        top.shapes(m1).insert(db.DBox(0, 0, 1.0, 1.0))
        top.shapes(m1).insert(db.DBox(1.0 + gap, 0, 2.0 + gap, 1.0))
        gdss[name] = tmp_path / f"{name}.gds"
        ly.write(str(gdss[name]))
    with ThreadPoolExecutor(max_workers=max(1, min(2, jobs_default()))) as ex:       # the two runs side by side
        results = dict(zip(gdss, ex.map(lambda n: block.run_drc(gdss[n], tmp_path / f"drc_{n}", cores=1), gdss)))
    assert not results["short"]["clean"] and results["short"]["violations"] >= 1
    assert "M1.b" in results["short"]["rules_hit"], results["short"]
    assert results["exact"]["clean"], results["exact"]


# ----------------------------------------------------------------------------- SDC against the spec
def test_verilog_ports():
    src = block.VERILOG.read_text()

    def decl(kind):
        return tuple(n + w.replace(" ", "") for w, n in
                     re.findall(rf"{kind}\s+wire\s+(\[\s*\d+\s*:\s*\d+\s*\]\s*)?(\w+)", src))
    ins, outs = decl("input"), decl("output")
    assert ins == block.INPUTS and outs == block.OUTPUTS
    assert block.port_bits(["count[3:0]"]) == {f"count[{i}]" for i in range(4)}
    assert B["clock_port"] in ins and re.search(rf"module\s+{B['name']}\b", src)


def test_generated_sdc_matches_spec():
    assert block.compare_sdc(block.parse_sdc(block.sdc_text())) == []


def test_sdc_numbers_come_from_the_spec_file():
    """Every S-8 value appears in the SDC as the spec file states it (changing the spec changes it)."""
    text = block.sdc_text()
    for key in NUMERIC:
        assert re.search(rf"(?<![\d.]){re.escape(block._num(B[key]))}(?![\d])", text), key
    b2 = dict(B, clock_period=B["clock_period"] * 2)
    assert block.compare_sdc(block.parse_sdc(block.sdc_text(b2))) != []


def _nudged(key, sign):
    b = dict(B)
    b[key] = B[key] + sign * STEP[key]
    return b


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("key", NUMERIC)
def test_sdc_just_past_each_value_fails(key, sign):
    """An SDC with one value one step off (1 ps, 0.1 fF, derate 0.001, one fanout) is reported,
    and for that item only."""
    errs = block.compare_sdc(block.parse_sdc(block.sdc_text(_nudged(key, sign))))
    assert errs, f"{key} {sign:+d} step not caught"
    keys = {e.split(":", 1)[0] for e in errs}
    # the clock's own port transition comes from clock_transition too
    allowed = {key, "clock_port_transition"} if key == "clock_transition" else {key}
    assert keys == allowed, errs


@pytest.mark.parametrize("case", [
    "clock_on_d", "no_net_derate", "no_cell_derate", "cell_derate_0.949", "rst_en_no_input_delay",
    "output_delay_other_clock", "no_max_fanout", "hold_uncertainty_off",
])
def test_sdc_structural_damage_fails(case):
    t = block.sdc_text()
    clk = B["clock_port"]
    if case == "clock_on_d":
        t = t.replace(f"[get_ports {clk}]\n", "[get_ports d]\n", 1)
    elif case == "no_net_derate":
        t = "\n".join(l for l in t.splitlines() if "-net_delay" not in l)
    elif case == "no_cell_derate":
        t = "\n".join(l for l in t.splitlines() if "-cell_delay" not in l)
    elif case == "cell_derate_0.949":
        t = t.replace(f"-early -cell_delay {block._num(B['derate_early'])}", "-early -cell_delay 0.949")
    elif case == "rst_en_no_input_delay":
        t = t.replace(f"set_input_delay {block._num(B['input_delay'])} -clock {clk} [all_inputs -no_clocks]",
                      f"set_input_delay {block._num(B['input_delay'])} -clock {clk} [get_ports d]")
    elif case == "output_delay_other_clock":
        t = t.replace(f"set_output_delay {block._num(B['output_delay'])} -clock {clk}",
                      f"set_output_delay {block._num(B['output_delay'])} -clock vclk")
    elif case == "no_max_fanout":
        t = "\n".join(l for l in t.splitlines() if not l.startswith("set_max_fanout"))
    elif case == "hold_uncertainty_off":
        t += f"set_clock_uncertainty -hold {B['clock_uncertainty'] + 0.001} [get_clocks {clk}]\n"
    assert t != block.sdc_text()
    assert block.compare_sdc(block.parse_sdc(t)), case


@pytest.mark.parametrize("port", ["count[0]", "count[3]", "q"])
def test_opensta_read_back_missing_one_output_bit_fails(block_run, port):
    """OpenSTA writes the count bus bit by bit: its SDC with one bit's output delay or load left
    out is caught, naming that bit; the whole read-back passes."""
    text = Path(block_run["sta"]["tt"]["read_back_sdc"]).read_text()
    assert block.compare_sdc(block.parse_sdc(text)) == []
    for cmd, key in (("set_output_delay", "output_delay"), ("set_load", "output_load")):
        lines = [l for l in text.splitlines() if l.startswith(cmd) and l.endswith(f"[get_ports {{{port}}}]")]
        assert len(lines) == 1, (cmd, port, lines)
        errs = block.compare_sdc(block.parse_sdc(text.replace(lines[0] + "\n", "")))
        assert errs == [f"{key}: ports {[port]} not covered"], errs


@pytest.mark.parametrize("key", ["clock_period", "derate_early", "derate_late", "max_capacitance",
                                 "max_fanout", "output_load", "input_delay"])
def test_opensta_read_back_of_damage_fails(block_run, tmp_path, key):
    """The damaged SDC read by OpenSTA and written back is still caught (units, rounding)."""
    res = Path(block_run["odb"]).parent
    libs = block_run["sta"]["tt"]["libs"]
    good = block.sta_read_back(block.sdc_text(), res / "6_final.v", libs, tmp_path / "good")
    assert block.compare_sdc(block.parse_sdc(good)) == []
    bad = block.sta_read_back(block.sdc_text(_nudged(key, -1)), res / "6_final.v", libs, tmp_path / "bad")
    assert block.compare_sdc(block.parse_sdc(bad)), f"{key}: OpenSTA's copy not caught"


# ----------------------------------------------------------------------------- corners and RC
def test_corner_rc_pairs_match_spec():
    assert block.compare_corners(block.corner_setup()) == []
    assert set(block.corner_setup()) == {"tt", "slow"}


@pytest.mark.parametrize("damage", ["rc_swapped", "lib_swapped", "corner_missing", "min_rules",
                                    "spec_inconsistent"])
def test_corner_rc_damage_fails(damage):
    setup = copy.deepcopy(block.corner_setup())
    s = copy.deepcopy(spec())
    if damage == "rc_swapped":
        setup["tt"]["rc_rules"], setup["slow"]["rc_rules"] = setup["slow"]["rc_rules"], setup["tt"]["rc_rules"]
    elif damage == "lib_swapped":
        setup["tt"]["libs"], setup["slow"]["libs"] = setup["slow"]["libs"], setup["tt"]["libs"]
    elif damage == "corner_missing":
        del setup["slow"]
    elif damage == "min_rules":
        setup["slow"]["rc_rules"] = Path(str(setup["slow"]["rc_rules"]).replace(".max.", ".min."))
    elif damage == "spec_inconsistent":
        s["corners"]["slow"]["block_rc"] = "nom"
    assert block.compare_corners(setup, s), damage


@pytest.mark.parametrize("field,value,ok", [
    ("setup_ws", 0.0, True), ("setup_ws", -0.0001, False),
    ("hold_ws", 0.0, True), ("hold_ws", -0.0001, False),
    ("max_slew_violations", 1, False), ("max_cap_violations", 1, False),
    ("max_fanout_violations", 1, False), ("unannotated_drivers", 1, False), ("endpoints", 0, False),
])
def test_timing_gate_limits(field, value, ok):
    r = {"corner": "tt", "setup_ws": 0.5, "hold_ws": 0.1, "max_slew_violations": 0,
         "max_cap_violations": 0, "max_fanout_violations": 0, "unannotated_drivers": 0, "endpoints": 9}
    r[field] = value
    assert (block.timing_problems(r) == []) == ok


def test_config_mk_value_lines_have_no_comments():
    for line in block.CONFIG_MK.read_text().splitlines():
        if "=" in line and not line.lstrip().startswith("#"):
            assert "#" not in line, line


# ----------------------------------------------------------------------------- nokit
# (test names and their tmp_path folders do not hold the word the message must hold)
def test_runner_without_kit_stops(monkeypatch, tmp_path):
    assert "nokit" not in str(tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.NoKit, match="^nokit: "):
        block.run(work=tmp_path / "w")
    assert not (tmp_path / "w").exists()


def test_runner_with_unknown_kit_stops(monkeypatch, tmp_path):
    assert "nokit" not in str(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.NoKit, match="^nokit: "):
        block.run(work=tmp_path / "w")


# ----------------------------------------------------------------------------- OpenSTA's SDC against SPEC.md itself
@pytest.mark.parametrize("corner", list(B["corner_rc"]))
def test_opensta_read_back_equals_specmd(block_run, corner, tmp_path):
    """What OpenSTA understood of the block SDC (its write_sdc after read_sdc, at this corner)
    equals SPEC.md S-8 as erla.specmd parses it, not the spec file's copy; the corner times on
    SPEC.md's RC. Against a SPEC.md copy with the clock period changed (the case in
    tests/cases/spec_mutations.toml) the same read-back is caught, naming clock_period."""
    import tomllib

    from erla import specmd
    md = specmd.read()
    assert set(block_run["sta"]) == set(md["block"]["corner_rc"])
    r = block_run["sta"][corner]
    assert r["rc"] == md["block"]["corner_rc"][corner]
    parsed = block.parse_sdc(Path(r["read_back_sdc"]).read_text())
    assert block.compare_sdc(parsed, b=md["block"]) == []
    with open(ROOT / "tests" / "cases" / "spec_mutations.toml", "rb") as f:
        case = next(c for c in tomllib.load(f)["specmd"] if c["key"] == "block.clock_period")
    text = specmd.path().read_text(encoding="utf-8")
    assert text.count(case["text_old"]) == 1
    changed = tmp_path / "SPEC.md"
    changed.write_text(text.replace(case["text_old"], case["text_new"]), encoding="utf-8")
    errs = block.compare_sdc(parsed, b=specmd.read(changed)["block"])
    assert {e.split(":", 1)[0] for e in errs} == {case["sdc_key"]}, errs
