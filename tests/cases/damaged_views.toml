# Damaged copies that the view checks must catch (SPEC S-6.7, S-6.9), made at test time from the
# real, freshly generated views; nothing damaged is ever committed. Lengths in µm.
# Owner: erla/lef.py, erla/verilog.py, erla/funcsim.py, erla/original.py tests.

# ---- LEF against GDS (tests/test_lef.py) --------------------------------------------------
[lef_pin_moved]
# every RECT of one PIN moved by (dx, dy): the named case first, then just past the limit on each
# side for every pin of every cell (5 nm, one manufacturing grid step), then an exact copy.
cell = "erla_inv_1"
pin = "A"
dx = 0.1
dy = 0.0
limit_moves = [[0.005, 0.0], [-0.005, 0.0], [0.0, 0.005], [0.0, -0.005]]
exact = [0.0, 0.0]               # must pass

# text edits of the LEF: [old, new] replaced once inside MACRO `cell`; each must fail the check
[lef_edits]
cell = "erla_inv_1"
edits = [
  ["SIZE 1.44 BY 3.78", "SIZE 1.445 BY 3.78"],          # size 5 nm wider than the prBoundary
  ["SIZE 1.44 BY 3.78", "SIZE 1.44 BY 3.775"],          # size 5 nm lower
  ["ORIGIN 0 0", "ORIGIN 0.005 0"],                     # origin off the GDS origin
  ["ORIGIN 0 0", "ORIGIN 0 -0.005"],
  ["FOREIGN erla_inv_1 0 0", "FOREIGN erla_inv_1x 0 0"], # FOREIGN not the GDS cell name
  ["DIRECTION INPUT", "DIRECTION OUTPUT"],              # pin direction against cell.toml
  ["RECT 0 -0.22 1.44 0.22 ;", "RECT 0 -0.22 1.435 0.22 ;"],  # VSS rail 5 nm short of the edge
]

# the GDS damaged instead: each must fail the check of the committed LEF
[lef_gds]
cell = "erla_inv_1"
rename_to = "erla_inv_1_x"       # GDS cell name no longer the MACRO name
shift = [0.005, 0.0]             # whole cell moved 5 nm: origin no longer at the LEF origin

# ---- originality (tests/test_original.py) -------------------------------------------------
[original]
kit_cell = "sg13g2_inv_1"        # copied from the kit GDS at test time (never committed) ...
as_name = "erla_inv_1"           # ... under an ERLA name: must be reported equal (as drawn and mirrored)
moves = [[0.005, 0.0], [0.0, 0.005], [-0.005, 0.0], [0.0, -0.005]]   # one shape moved: must be different
layers = ["Activ", "GatPoly", "Metal1"]   # every drawn shape of these layers is moved in turn
# the kit cell copied with its prBoundary padded by `sites` sites (spec site_width) on `side`:
# "right" keeps the shapes where they were, "left" moves them right, away from the origin;
# `mirror` (FN/FS/S) places the copy so first. Each must be reported equal to kit_cell.
padded = [
  { sites = 1, side = "right" },
  { sites = 3, side = "right" },
  { sites = 1, side = "left" },
  { sites = 2, side = "left" },
  { sites = 2, side = "left", mirror = "FN" },
  { sites = 1, side = "right", mirror = "S" },
]

# ---- Verilog delays against the Liberty (tests/test_verilog.py) ----------------------------
[liberty_delay]
# every value of one table of the cell's Liberty scaled; the committed Verilog must then fail
# its check. 0.5 is the S-6.7 case; 1.001 / 0.999 sit just past the limit (the delays must be equal).
cells = ["erla_inv_1", "erla_inv_4"]
tables = ["cell_rise", "cell_fall"]
factors = [0.5, 2.0, 1.001, 0.999]
corners = ["tt", "slow"]

# ---- functional check after extraction (tests/test_funcsim.py) -----------------------------
[funcsim_netlist]
# the extracted netlist damaged (erla.funcsim.damaged); each must fail at every corner, on the
# comparison, with the wrong value `reason` names ('*' stands for the measured voltage)
cell = "erla_inv_1"
cases = [
  # output node cut from the devices: Y stays low
  { op = "cut_node", node = "Y", reason = "vector 1 {'A': 0} (t = 3 ns): Y extracted = * V (0), Verilog model = 1" },
  # input node cut from the gates: Y stays low
  { op = "cut_node", node = "A", reason = "vector 1 {'A': 0} (t = 3 ns): Y extracted = * V (0), Verilog model = 1" },
  # input and output swapped: Y floats between the levels
  { op = "swap_ports", a = "A", b = "Y", reason = "vector 0 {'A': 1} (t = 1 ns): Y extracted = * V (x), Verilog model = 0" },
  # pull-down gone: Y stays high, only the A = 1 vectors wrong
  { op = "remove_devices", model = "sg13_lv_nmos", reason = "vector 0 {'A': 1} (t = 1 ns): Y extracted = * V (1), Verilog model = 0" },
  # pull-up gone: Y stays low, only the A = 0 vectors wrong
  { op = "remove_devices", model = "sg13_lv_pmos", reason = "vector 1 {'A': 0} (t = 3 ns): Y extracted = * V (0), Verilog model = 1" },
]

[funcsim_model]
# the Verilog model damaged instead (the expected values must come from simulating it): every
# vector wrong, the model now saying what A says
cell = "erla_inv_1"
replace = ["not (Y, A);", "buf (Y, A);"]
reason = "vector 0 {'A': 1} (t = 1 ns): Y extracted = * V (0), Verilog model = 1"

# damaged layouts: the cases of tests/cases/damaged_layout.toml with a `function` reason

# ---- independent simulation of every Liberty entry type (tests/test_indep.py) --------------
# Owner: erla/indep.py. Each damaged copy is made at test time from the committed Liberty
# (lib/<corner lib>), written out and read back, then compared with the independent simulation
# of erla_inv_1 at that corner: every one must fail the comparison. Entry names: a timing or power
# table (cell_rise ... fall_power), a pin capacitance (capacitance, rise_capacitance,
# fall_capacitance), "leakage[<when>]", cell_leakage_power, "max_transition[<pin>]",
# max_capacitance. Ops:
#   scale       every value of the entry x factor
#   scale_point one table value x factor, at index point (slew ns, load pF)
#   flip        table reversed along both indices (the entry read at the opposite corner: min for max)
#   transpose   table transposed (slew and load indices exchanged)
#   to_first    a limit set to the first point of its index (min for max)
#   swap        entries a and b exchanged (rise/fall swapped; leakage: the two `when` labels)
[indep_views]
cell = "erla_inv_1"
corners = ["tt", "slow"]
gate_eps = 1e-3              # relative: values at (1 +- (resim_rel + eps)) x the Liberty must fail
gate_eps_abs = 1e-5          # ns: values at +-(resim_abs + eps) from the Liberty must fail

# S-6.7 "a Liberty delay halved": the re-simulated arc's delay, at the figure point
halved = { op = "scale_point", entry = "cell_rise", slew = 0.0966, load = 0.0234, factor = 0.5 }

# a factor of 2 (each way), min for max, and swaps that erla_inv_1 itself tells apart
catch = [
  { op = "scale", entry = "cell_rise", factor = 2.0 },
  { op = "scale", entry = "cell_rise", factor = 0.5 },
  { op = "scale", entry = "cell_fall", factor = 2.0 },
  { op = "scale", entry = "cell_fall", factor = 0.5 },
  { op = "scale", entry = "rise_transition", factor = 2.0 },
  { op = "scale", entry = "rise_transition", factor = 0.5 },
  { op = "scale", entry = "fall_transition", factor = 2.0 },
  { op = "scale", entry = "fall_transition", factor = 0.5 },
  { op = "scale", entry = "rise_power", factor = 2.0 },
  { op = "scale", entry = "rise_power", factor = 0.5 },
  { op = "scale", entry = "fall_power", factor = 2.0 },
  { op = "scale", entry = "fall_power", factor = 0.5 },
  { op = "scale", entry = "capacitance", factor = 2.0 },
  { op = "scale", entry = "capacitance", factor = 0.5 },
  { op = "scale", entry = "rise_capacitance", factor = 2.0 },
  { op = "scale", entry = "rise_capacitance", factor = 0.5 },
  { op = "scale", entry = "fall_capacitance", factor = 2.0 },
  { op = "scale", entry = "fall_capacitance", factor = 0.5 },
  { op = "scale", entry = "leakage[A&!Y]", factor = 2.0 },
  { op = "scale", entry = "leakage[A&!Y]", factor = 0.5 },
  { op = "scale", entry = "leakage[!A&Y]", factor = 2.0 },
  { op = "scale", entry = "leakage[!A&Y]", factor = 0.5 },
  { op = "scale", entry = "cell_leakage_power", factor = 2.0 },
  { op = "scale", entry = "cell_leakage_power", factor = 0.5 },
  { op = "scale", entry = "max_transition[A]", factor = 2.0 },
  { op = "scale", entry = "max_transition[A]", factor = 0.5 },
  { op = "scale", entry = "max_transition[Y]", factor = 2.0 },
  { op = "scale", entry = "max_transition[Y]", factor = 0.5 },
  { op = "scale", entry = "max_capacitance", factor = 2.0 },
  { op = "scale", entry = "max_capacitance", factor = 0.5 },
  { op = "flip", entry = "cell_rise" },
  { op = "flip", entry = "cell_fall" },
  { op = "flip", entry = "rise_transition" },
  { op = "flip", entry = "fall_transition" },
  { op = "flip", entry = "rise_power" },
  { op = "flip", entry = "fall_power" },
  { op = "transpose", entry = "cell_rise" },
  { op = "transpose", entry = "rise_power" },
  { op = "to_first", entry = "max_transition[A]" },
  { op = "to_first", entry = "max_transition[Y]" },
  { op = "to_first", entry = "max_capacitance" },
  { op = "swap", a = "leakage[A&!Y]", b = "leakage[!A&Y]" },
  { op = "swap", a = "rise_transition", b = "fall_transition" },
]

# Rise/fall swaps shown on a deliberately skewed inverter: erla_inv_1's generator drawn with a
# much weaker PMOS (its rise and fall entries differ by 8 % to x5), characterized by erla.char at
# the independent bench's table points only, at one corner; every swap must fail there.
[indep_views.skewed]
nmos_w = 0.74
pmos_w = 0.30
corner = "tt"
swaps = [
  ["cell_rise", "cell_fall"],
  ["rise_transition", "fall_transition"],
  ["rise_power", "fall_power"],
  ["rise_capacitance", "fall_capacitance"],
  ["leakage[A&!Y]", "leakage[!A&Y]"],
]
