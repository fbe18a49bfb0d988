# Damaged layouts that sign-off and the lab graders must catch (SPEC S-6.7, S-6.9; issue 2 item 12).
# Each is made at test time from the freshly generated reference (tests/damage.py); nothing damaged
# is committed. A catch is a named catch:
#   catch          the sign-off check that must fail (tests/test_signoff.py); "none": the case sits
#                  just inside the limit and must pass DRC and LVS;
#   reason         per check, the fault its report must name: the DRC rule hit, the LVS verdict
#                  line, the wrong logic value ('*' stands for any text, e.g. a voltage). The keys
#                  are rows of the grader of the cell's lab (lab 1: drc, abutment, lvs, function;
#                  lab 2: also function_tt, function_slow, hold, width): each of those rows must be
#                  measured (no error), lose its points and name the fault in its detail
#                  (tests/test_graders.py); `function` is also checked by tests/test_funcsim.py;
#   grader_errors  grader rows that cannot be measured on the copy (no output edge to time): they
#                  are error rows, score 0 and never count as a catch.

[m1_space_under]
# a legal Metal1 bar beside pin Y, 5 nm closer than M1.b
cell = "erla_inv_1"
op = "bar_beside_pin"
pin = "Y"
gap_rule = "M1.b"
gap_delta = -0.005
catch = "drc"
reason = { drc = "M1.b", abutment = "M1.b" }

[m1_space_at_rule]
# the same bar exactly at M1.b: clean
cell = "erla_inv_1"
op = "bar_beside_pin"
pin = "Y"
gap_rule = "M1.b"
gap_delta = 0.0
catch = "none"

[only_contact_removed]
# the input's single Cont on GatPoly removed: A no longer reaches the gate
cell = "erla_inv_1"
op = "remove_cont_on"
layer = "GatPoly"
catch = "lvs"
# A floats: Y stays low ('*' stands for the measured voltage)
reason = { lvs = "Netlists don't match", function = "vector 1 {'A': 0} (t = 3 ns): Y extracted = * V (0), Verilog model = 1" }
grader_errors = ["delay"]       # no output edge to time

[labels_swapped]
# pins A and Y swap their labels (and pin boxes)
cell = "erla_inv_1"
op = "swap_pins"
pins = ["A", "Y"]
catch = "lvs"
# A drives the drains, Y is the floating gate: Y reads between the levels
reason = { lvs = "Netlists don't match", function = "vector 0 {'A': 1} (t = 1 ns): Y extracted = * V (x), Verilog model = 0" }
grader_errors = ["delay"]       # no output edge to time

# ---- the same damage on erla_inv_4 (lab 1's second cell) ----------------------------------
[inv4_m1_space_under]
# a Metal1 bar beside pin Y, 5 nm closer than M1.b. The cell is dense: between pin Y and the
# next source strap there is no room for a free bar, so the bar is drawn at the NMOS source strap's
# height (yc) and widens that strap toward Y.
cell = "erla_inv_4"
op = "bar_beside_pin"
pin = "Y"
gap_rule = "M1.b"
gap_delta = -0.005
yc = 0.87
catch = "drc"
reason = { drc = "M1.b", abutment = "M1.b" }

[inv4_m1_space_at_rule]
# the same bar exactly at M1.b: clean
cell = "erla_inv_4"
op = "bar_beside_pin"
pin = "Y"
gap_rule = "M1.b"
gap_delta = 0.0
yc = 0.87
catch = "none"

[inv4_only_contact_removed]
# the input's single Cont on GatPoly (the bar joining the four gates) removed
cell = "erla_inv_4"
op = "remove_cont_on"
layer = "GatPoly"
catch = "lvs"
# A floats: Y stays low ('*' stands for the measured voltage)
reason = { lvs = "Netlists don't match", function = "vector 1 {'A': 0} (t = 3 ns): Y extracted = * V (0), Verilog model = 1" }
grader_errors = ["delay"]       # no output edge to time

[inv4_labels_swapped]
# pins A and Y swap their labels
cell = "erla_inv_4"
op = "swap_pins"
pins = ["A", "Y"]
catch = "lvs"
# A drives the drains, Y is the floating gate: Y reads between the levels
reason = { lvs = "Netlists don't match", function = "vector 0 {'A': 1} (t = 1 ns): Y extracted = * V (x), Verilog model = 0" }
grader_errors = ["delay"]       # no output edge to time

# ---- lab 2: the flip-flop erla_tgff_1 (SPEC S-9: TGFF with its clock inverter cut; D and CLK
# swapped; an inner node cut, S-6.7). The cut sites are the generator's named CUTS (a layer and
# its boxes). function_tt / function_slow name the first wrong Q sample of erla.seqsim's capture
# test (cycle, sample time, the read level, the model's value; '*' for the volts), hold the
# first hold window Q leaves (slow).
[tgff_clock_inverter_cut]
# the clock inverter's output cut off the ckb network (its one Cont onto the ckb GatPoly track):
# the master and slave clock gates fed by ckb float, the second inverter (cki) too
cell = "erla_tgff_1"
op = "cut_site"
site = "ckb_driver"
catch = "lvs"
# Q never follows D: it sticks at a value that the floating ckb network decides (seen stuck high
# and stuck low at slow, from one extraction to the next), so the reasons name a wrong sample and
# a hold miss without the stuck value or the rail it leaves
reason = { lvs = "Netlists don't match", function_tt = "cycle * (t = * ns): Q extracted = * V (*), Verilog model = *", function_slow = "cycle * (t = * ns): Q extracted = * V (*), Verilog model = *", hold = "hold * (*): Q * = * V at t = * ns, must stay within * V of * V (Verilog model = *)" }

[tgff_d_clk_swapped]
# pins D and CLK swap their labels (and pin boxes): the wiring is swapped with them, the data
# input clocks the flip-flop and the clock is its data
cell = "erla_tgff_1"
op = "swap_pins"
pins = ["D", "CLK"]
catch = "lvs"
reason = { lvs = "Netlists don't match", function_tt = "cycle 2 (t = 6.95 ns): Q extracted = * V (1), Verilog model = 0", function_slow = "cycle 0 (t = 2.95 ns): Q extracted = * V (0), Verilog model = 1", hold = "hold clk_high_1 (CLK high, master stores 1; *): Q min = * V at t = * ns, must stay within * V of VDD *" }

[tgff_master_node_cut]
# the master storage node m opened: the master inverter's gate (M13/M14) loses m (its two Cont)
cell = "erla_tgff_1"
op = "cut_site"
site = "master_node"
catch = "lvs"
# mb no longer follows m: Q sticks at the value the floating gate decides (seen low), so the
# reasons name a wrong sample and a hold miss without the stuck value or the rail it leaves
reason = { lvs = "Netlists don't match", function_tt = "cycle * (t = * ns): Q extracted = * V (*), Verilog model = *", function_slow = "cycle * (t = * ns): Q extracted = * V (*), Verilog model = *", hold = "hold * (*): Q * = * V at t = * ns, must stay within * V of * V (Verilog model = *)" }

[tgff_width_22]
# the reference redrawn in a template 22 sites wide (damage.reframe: devices and wiring in place,
# the new sites empty): at lab 2's width limit, clean in DRC and LVS, passes the width gate
cell = "erla_tgff_1"
op = "reframe"
sites = 22
catch = "none"

[tgff_width_23]
# the same 23 sites wide, one site past the limit: every other row passes (template, DRC, LVS,
# function, hold), only the width gate fails
cell = "erla_tgff_1"
op = "reframe"
sites = 23
catch = "none"
reason = { width = "prBoundary 11.04 µm wide = 23 sites of 0.48 µm" }
