# Damaged netlists of the flip-flop that erla/seqsim.py must catch (SPEC S-6.7, S-6.9), made at
# test time from the fresh Magic extraction of the cell built from source (each corner's own
# style); nothing damaged is committed. `ops` are erla.seqsim.DAMAGE operations applied in order
# (the node names are the layout's labelled nets: ckb cki db m mb s sb, and the pins).
# `reason`: a line the check's problems must hold ('*' stands for any text, e.g. a voltage);
# tests/test_seqsim.py also checks every problem is a wrong value at a named cycle or window.
cell = "erla_tgff_1"

# ---- capture test (tt and slow) --------------------------------------------------------------
[[capture]]
# the output stage fed from the master latch (m) instead of the slave (sb): Q follows D while
# CLK is low, so just before edge k+1 it shows the D of cycle k+1: one cycle early
name = "q_from_master"
ops = [{ op = "regate", node = "Q", old = "sb", new = "m" }]
reason = "cycle 1 (t = 4.95 ns): Q extracted = * V (0), Verilog model = 1"
next_cycle = true               # every wrong sample holds the next cycle's D

[[capture]]
# D and CLK exchanged inside the cell (ports keep their names): the D input drives the clock
name = "d_clk_swapped"
ops = [{ op = "swap_ports", a = "D", b = "CLK" }]
reason = "cycle 2 (t = 6.95 ns): Q extracted = * V (1), Verilog model = 0"

# ---- hold test (slow, 125 °C, 2 µs windows) ---------------------------------------------------
# A storage node made dynamic (its keeper's feedback devices removed) and leaky (`leak` ohms to a
# rail): it keeps its value over a clock cycle, so the capture test passes, but droops within the
# 2 µs window, so only the hold test can catch it. `control` (where a case has one) is the intact
# cell with the same leak: its keeper holds, so it must pass (the catch is the keeper, not the resistor).
[[hold]]
name = "slave_dynamic"
ops = [{ op = "remove_gated", gate = "sb", unless = "Q" }, { op = "leak", node = "s", to = "VSS", ohms = 1e7 }]
reason = "hold clk_low_1 (CLK low, slave stores 1; * ns): Q min = * V at t = * ns, must stay within 0.108 V of VDD 1.08 V (Verilog model = 1)"
control = [{ op = "leak", node = "s", to = "VSS", ohms = 1e7 }]

[[hold]]
name = "master_dynamic"
ops = [{ op = "remove_gated", gate = "mb" }, { op = "leak", node = "m", to = "VDD", ohms = 1e7 }]
reason = "hold clk_high_1 (CLK high, master stores 1; * ns): Q min = * V at t = * ns, must stay within 0.108 V of VDD 1.08 V (Verilog model = 1)"
control = [{ op = "leak", node = "m", to = "VDD", ohms = 1e7 }]

[[hold]]
# The same dynamic slave with a 40x weaker leak (4e8 ohms): measured at slow on the reference's
# ngspice(hrhc) extraction, Q leaves the 10 % band 1.48 µs into the 2 µs clk_low_1 window
# (0.52 µs before its end), so a window of 1.48 µs or less misses it; the reason pins the
# window's full span. No control of its own: slave_dynamic's control keeps the same node (keeper
# in place) against the stronger 1e7 leak.
name = "slave_dynamic_slow_leak"
ops = [{ op = "remove_gated", gate = "sb", unless = "Q" }, { op = "leak", node = "s", to = "VSS", ohms = 4e8 }]
reason = "hold clk_low_1 (CLK low, slave stores 1; 2001.0 .. 4001.0 ns): Q min = * V at t = * ns, must stay within 0.108 V of VDD 1.08 V (Verilog model = 1)"
