"""yosys maps flip-flops onto erla_tgff_1 (issue 7 item 5): `dfflibmap -liberty <typ lib>`
turns every `$_DFF_P_` of an RTL shift register into an erla_tgff_1 clocked straight from the
clock port, and leaves no `$_DFF_` cell.

The Liberty is the committed typ file once the characterizer has written erla_tgff_1 into lib/;
until then the committed cells plus the synthetic flip-flop of tests/synthetic_ff.py (MADE-UP
numbers) in tmp_path (synthetic_ff.ff_liberty). Negative cases: the same Liberty with its ff
clocked on "!CLK" does not take a `$_DFF_P_` as it is (yosys puts an inverter on the clock),
and without its ff group nothing can take it (yosys stops).
"""
from __future__ import annotations

import re
import subprocess

from erla import kit
from synthetic_ff import FF, ff_liberty

BITS = 3
RTL = f"""module shift (input clk, input d, output reg q0, output reg q1, output reg q2);
  always @(posedge clk) begin q0 <= d; q1 <= q0; q2 <= q1; end
endmodule
"""


def yosys_map(lib, tmp_path) -> tuple[int, str, str]:
    """(return code, mapped netlist text or '', log) of dfflibmap on the shift register. The
    script asserts that the elaborated RTL holds BITS $_DFF_P_ cells before mapping."""
    (tmp_path / "shift.v").write_text(RTL)
    out = tmp_path / "mapped.v"
    out.unlink(missing_ok=True)
    script = tmp_path / "map.ys"
    script.write_text(f"read_verilog {tmp_path / 'shift.v'}\nhierarchy -top shift\nproc\nopt_clean\n"
                      f"techmap\nopt_clean\nselect -assert-count {BITS} t:$_DFF_P_\n"
                      f"dfflibmap -liberty {lib}\nopt_clean\nwrite_verilog -noattr -noexpr {out}\n")
    log = tmp_path / "yosys.log"
    p = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(script)], env=kit.env(),
                       capture_output=True, text=True, timeout=120, cwd=tmp_path)
    text = log.read_text() if log.is_file() else ""
    return p.returncode, out.read_text() if out.is_file() else "", text + p.stdout + p.stderr


def instances(netlist: str) -> list[tuple[str, str, dict]]:
    """(master, name, {pin: net}) of every cell instance of yosys's write_verilog -noexpr."""
    out = []
    for m in re.finditer(r"(?m)^\s*(\\?\S+)\s+(\S+)\s*\(\s*(\.[^;]*?)\);", netlist):
        pins = dict(re.findall(r"\.(\w+)\(([^()]*)\)", m.group(3)))
        out.append((m.group(1).lstrip("\\"), m.group(2), pins))
    return out


def test_dfflibmap_maps_dff_p_onto_erla_tgff_1(tmp_path):
    rc, netlist, log = yosys_map(ff_liberty("tt", tmp_path), tmp_path)
    assert rc == 0 and netlist, log
    cells = instances(netlist)
    flops = [pins for master, _, pins in cells if master == FF]
    assert len(flops) == BITS and len(cells) == BITS, cells
    assert "$_DFF_" not in netlist and "$_NOT_" not in netlist, netlist
    assert all(p["CLK"] == "clk" for p in flops), flops
    assert sorted((p["D"], p["Q"]) for p in flops) == sorted([("d", "q0"), ("q0", "q1"), ("q1", "q2")])


def test_falling_edge_ff_does_not_take_dff_p(tmp_path):
    """Just past: the same Liberty with the ff clocked on "!CLK". yosys still builds the
    register from it, but only with an inverter ($_NOT_ of clk) before every CLK pin: no
    $_DFF_P_ became the cell as it is."""
    text = ff_liberty("tt", tmp_path).read_text()
    assert text.count('clocked_on : "CLK";') == 1
    lib = tmp_path / "negedge.lib"
    lib.write_text(text.replace('clocked_on : "CLK";', 'clocked_on : "!CLK";'))
    rc, netlist, log = yosys_map(lib, tmp_path)
    assert rc == 0 and netlist, log
    cells = instances(netlist)
    flops = [pins for master, _, pins in cells if master == FF]
    inverted = {pins["Y"] for master, _, pins in cells if master == "$_NOT_" and pins["A"] == "clk"}
    assert len(flops) == BITS and "$_DFF_" not in netlist, netlist
    assert all(p["CLK"] != "clk" and p["CLK"] in inverted for p in flops), netlist


def test_liberty_without_ff_group_maps_nothing(tmp_path):
    """Just past: the flip-flop's ff group taken out, no cell of the Liberty can be a $_DFF_P_:
    yosys stops and says so."""
    text = ff_liberty("tt", tmp_path).read_text()
    m = re.search(r"\n\s*ff \(IQ,IQN\) \{[^{}]*\}", text)
    assert m and text.count("ff (IQ,IQN)") == 1
    lib = tmp_path / "noff.lib"
    lib.write_text(text[:m.start()] + text[m.end():])
    rc, netlist, log = yosys_map(lib, tmp_path)
    assert rc != 0 and netlist == "", log
    assert re.search(r"type \$_DFF_P_\) cannot be legalized", log), log
